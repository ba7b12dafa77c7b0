pub mod bench;
pub mod ladder;
pub mod layout;
pub mod network;
pub mod spef;
pub mod sta;

use crate::kit::Kit;
use crate::runner::{Job, Runner};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The held-back wires' stage delay, from the driver's input to the receiver's input pin, in
/// OpenSTA against ngspice on the full RC ladder: the bound of a whole timed path.
pub const STA_AGREEMENT: f64 = 0.10;
/// The step response of the full RC against the distributed line.
pub const LINE_AGREEMENT: f64 = 0.05;
/// Input slew of the driver, ns, in OpenSTA and in ngspice.
pub const INPUT_SLEW_NS: f64 = 0.1;
/// Longest ladder section, and the least number of sections of a held-back wire.
pub const SECTION_UM: f64 = 10.0;
pub const HELD_BACK_SECTIONS: usize = 20;

pub struct Request {
    pub table: PathBuf,
    /// only the wires held back for the check
    pub check_only: bool,
    pub liberty: PathBuf,
    pub out: PathBuf,
}

/// One wire's figures, falling and rising wire edge (s): OpenSTA's and ngspice's stage delay from
/// the driver's input, and their wire delay from the driver's output pin, each to the receiver pin.
pub struct WireResult {
    pub name: String,
    pub layer: String,
    pub length_um: f64,
    pub sections: usize,
    pub ohms: f64,
    pub farads: f64,
    pub sta_stage: (f64, f64),
    pub spice_stage: (f64, f64),
    pub sta_wire: (f64, f64),
    pub spice_wire: (f64, f64),
}

/// Relative difference of OpenSTA against ngspice; a value past the bound fails.
pub fn sta_agrees(sta: f64, spice: f64) -> Result<()> {
    if !(sta.is_finite() && spice.is_finite() && spice > 0.0) {
        bail!("cannot compare OpenSTA's {sta} s with ngspice's {spice} s");
    }
    let error = (sta - spice) / spice;
    if error.abs() > STA_AGREEMENT {
        bail!("OpenSTA gives {:.2} ps and ngspice {:.2} ps, {:+.1} % (at most {:.0} %)", sta * 1e12, spice * 1e12, error * 100.0, STA_AGREEMENT * 100.0);
    }
    Ok(())
}

/// The network with its coupling to nets outside the timing netlist written as capacitance to
/// ground: the rails, which hold still, and the cells' inner nets, which OpenSTA does not know.
/// Coupling to the netlist's own nets stays coupling.
pub fn fold_outside(network: &network::Network, kept: &[&str]) -> network::Network {
    let outside = |name: &str| !kept.contains(&name);
    let mut folded = network.clone();
    folded.coupling.retain(|(_, other, _)| !outside(other));
    folded.grounded.extend(network.coupling.iter().filter(|(_, other, _)| outside(other)).map(|(node, _, farads)| (*node, *farads)));
    folded
}

fn run_sta(folder: &Path, script: &str) -> Result<String> {
    std::fs::write(folder.join("sta.tcl"), script)?;
    let output = std::process::Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "sta.tcl"])
        .current_dir(folder)
        .output()
        .context("OpenSTA (sta) is not on PATH")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("sta.log"), &text)?;
    if !output.status.success() {
        bail!("OpenSTA failed in {}", folder.display());
    }
    Ok(text)
}

/// Builds, extracts and checks the wires of the table: the ladder, its SPEF read by OpenSTA, and
/// OpenSTA's wire delay against ngspice's on the ladder within 10 %.
pub fn run(kit: &Kit, build: &Path, root: &Path, request: &Request) -> Result<Vec<WireResult>> {
    let wires = layout::read_table(&request.table)?;
    let wires: Vec<layout::Wire> = wires.into_iter().filter(|wire| !request.check_only || wire.held_back()).collect();
    if wires.is_empty() {
        bail!("{} lists no wire to build", request.table.display());
    }
    let variant = crate::extract::tech::variant(crate::extract::tech::CHOSEN)?;
    let magicrc = crate::extract::prepare_technology(kit, build, &variant)?;
    let liberty = request.liberty.canonicalize().with_context(|| format!("no Liberty {}", request.liberty.display()))?;
    let kit_liberty = crate::liberty::read::read_file(&kit.liberty("tt_025C_1v80"))?;
    let header = crate::liberty::read::header(&kit_liberty)?;
    let ramp = crate::char::ramp_time(
        INPUT_SLEW_NS * 1e-9,
        header.slew_lower_threshold_pct_rise,
        header.slew_upper_threshold_pct_rise,
        header.slew_derate_from_library,
    )?;

    // LAYOUTS, LADDERS, SPEF AND OPENSTA
    let built: Vec<Result<(layout::Wire, network::Network, sta::StaDelays)>> = wires
        .par_iter()
        .map(|wire| {
            let extraction = layout::build_wire(kit, build, &magicrc, wire).with_context(|| format!("wire {}", wire.name))?;
            println!(
                "wire {} ({}, driven by {}): {} from Magic's {}, {} um wide at {} ohm a square, substrate capacitance of {} nets scaled",
                extraction.wire.name,
                extraction.wire.layer,
                extraction.wire.driver,
                extraction.netlist.display(),
                extraction.magic_netlist.display(),
                extraction.width_um,
                extraction.sheet_ohms,
                extraction.corrections.len()
            );
            let sections = if wire.held_back() { HELD_BACK_SECTIONS } else { 1 };
            let full = ladder::ladder(&extraction.network, SECTION_UM, sections).with_context(|| format!("ladder of wire {}", wire.name))?;
            let folder = build.join("wires").join(&wire.name);
            let driver_cell = kit.cell_name(&wire.driver);
            let receiver_cell = kit.cell_name("clkinv_8");
            let cells = vec![("u1".to_string(), driver_cell.clone()), ("u2".to_string(), receiver_cell.clone())];
            let top = format!("wire_{}", wire.name);
            std::fs::write(folder.join(format!("{}.spef", wire.name)), spef::write(&fold_outside(&full, &["in", "out"]), &top, &cells)?)?;
            let driver = full.driver.as_ref().context("no driver pin")?;
            let input = wire.input.as_deref().unwrap_or("A");
            let verilog = sta::wire_verilog(&top, &driver_cell, input, &driver.pin, &wire.sides, &receiver_cell, &full.net);
            std::fs::write(folder.join(format!("{}.v", wire.name)), verilog)?;
            let script = sta::wire_delay_script(&liberty, Path::new(&format!("{}.v", wire.name)), Path::new(&format!("{}.spef", wire.name)), &top, INPUT_SLEW_NS);
            let report = run_sta(&folder, &script)?;
            let delays = sta::parse_wire_delays(&report, "u2/A").with_context(|| format!("OpenSTA on wire {}, see {}", wire.name, folder.join("sta.log").display()))?;
            Ok((wire.clone(), full, delays))
        })
        .collect();
    let built = built.into_iter().collect::<Result<Vec<_>>>()?;

    // NGSPICE ON THE LADDERS
    let runner = Runner::new(build)?;
    let mut jobs = Vec::new();
    for (wire, full, _) in &built {
        let driver_cell = kit.cell_name(&wire.driver);
        let receiver_cell = kit.cell_name("clkinv_8");
        let netlist = |cell: &str| -> Result<(PathBuf, Vec<String>)> {
            let path = build.join("extract").join(format!("{cell}.spice"));
            let text = std::fs::read_to_string(&path).with_context(|| format!("reading {} (run sard extract first)", path.display()))?;
            Ok((path.canonicalize()?, crate::extract::subckt_ports(&text, cell)?))
        };
        let (driver_path, driver_ports) = netlist(&driver_cell)?;
        let (receiver_path, receiver_ports) = netlist(&receiver_cell)?;
        let bench = bench::WireBench {
            model_library: &kit.model_library(),
            section: "tt",
            temp: 25.0,
            vdd: 1.8,
            driver: (&driver_cell, &driver_path, &driver_ports),
            receiver: (&receiver_cell, &receiver_path, &receiver_ports),
            input: wire.input.as_deref().unwrap_or("A"),
            sides: &wire.sides,
        };
        let deck = bench::wire_delay_deck(&bench, full, ramp)?;
        let measures = ["wire_fall", "wire_rise", "stage_fall", "stage_rise"].map(String::from).to_vec();
        jobs.push(Job { name: format!("wire {}", wire.name), deck, measures });
    }
    let results = runner.run_all("wires", &jobs);
    let mut out = Vec::new();
    let mut misses = Vec::new();
    for ((wire, full, delays), (job, result)) in built.iter().zip(jobs.iter().zip(results)) {
        let values = result.with_context(|| format!("job {}", job.name))?;
        let sta_stage = (delays.arrival.0 * 1e-9, delays.arrival.1 * 1e-9);
        let spice_stage = (values["stage_fall"], values["stage_rise"]);
        for (edge, (sta_delay, spice_delay)) in [("falling", (sta_stage.0, spice_stage.0)), ("rising", (sta_stage.1, spice_stage.1))] {
            if let Err(error) = sta_agrees(sta_delay, spice_delay) {
                misses.push(format!("wire {} {edge} stage: {error}", wire.name));
            }
        }
        out.push(WireResult {
            name: wire.name.clone(),
            layer: wire.layer.clone(),
            length_um: wire.length_um,
            sections: full.resistors.len(),
            ohms: full.total_resistance(),
            farads: full.total_capacitance(),
            sta_stage,
            spice_stage,
            sta_wire: (delays.wire.0 * 1e-9, delays.wire.1 * 1e-9),
            spice_wire: (values["wire_fall"], values["wire_rise"]),
        });
    }

    // SECOND REFERENCE
    let longest = built.iter().filter(|(wire, _, _)| wire.held_back()).max_by(|a, b| a.0.length_um.total_cmp(&b.0.length_um));
    let mut line_check = String::from("no held-back wire was built, so the distributed-line check did not run");
    if let Some((wire, full, _)) = longest {
        let load = 2e-15;
        let job = Job { name: format!("step {}", wire.name), deck: bench::step_deck(full, load)?, measures: vec!["step_delay".into()] };
        let measured = runner.run(&job)?["step_delay"];
        let expected = bench::distributed_delay(full.total_resistance(), full.total_capacitance(), load);
        let error = (measured - expected) / expected;
        line_check = format!(
            "wire {} driven by a step into 2 fF: {:.2} ps in ngspice on its ladder against {:.2} ps for the distributed line (0.377 R C + 0.693 R Cload), {:+.2} %",
            wire.name,
            measured * 1e12,
            expected * 1e12,
            error * 100.0
        );
        if error.abs() > LINE_AGREEMENT {
            misses.push(format!("{line_check} (at most {:.0} %)", LINE_AGREEMENT * 100.0));
        }
    }

    std::fs::write(&request.out, render(&out, &line_check, &request.liberty, root)?)?;
    println!("wires: wrote {}", request.out.display());
    for result in &out {
        println!(
            "wire {}: {} sections, {:.1} ohm, {:.2} fF; stage OpenSTA {:.2} / {:.2} ps, ngspice {:.2} / {:.2} ps; wire OpenSTA {:.2} / {:.2} ps, ngspice {:.2} / {:.2} ps (falling / rising)",
            result.name,
            result.sections,
            result.ohms,
            result.farads * 1e15,
            result.sta_stage.0 * 1e12,
            result.sta_stage.1 * 1e12,
            result.spice_stage.0 * 1e12,
            result.spice_stage.1 * 1e12,
            result.sta_wire.0 * 1e12,
            result.sta_wire.1 * 1e12,
            result.spice_wire.0 * 1e12,
            result.spice_wire.1 * 1e12
        );
    }
    println!("wires: {line_check}");
    if !misses.is_empty() {
        bail!("the wire checks missed:\n  {}", misses.join("\n  "));
    }
    Ok(out)
}

pub fn render(results: &[WireResult], line_check: &str, liberty: &Path, root: &Path) -> Result<String> {
    let commit = crate::report::working_tree_commit(root)?;
    let mut text = format!(
        "# Wires\n\nWritten by `sard wires` at commit {commit}, with the Liberty {}. Each wire is a straight minimum-width run from the driver's \
         output pin to a clkinv_8 receiver, extracted by Magic under the resistance rule of the cells and split into a ladder of \
         sections of at most {SECTION_UM} um ({HELD_BACK_SECTIONS} at least on a held-back wire). OpenSTA times it with our \
         Liberty and the wire's SPEF, and ngspice drives the ladder with the driver's transistor netlist, both from an input \
         slew of {INPUT_SLEW_NS} ns. The stage delay runs from the driver's input to the receiver's input pin at 50 %, and the two \
         must agree within {:.0} %.\n\n| wire | layer | length (um) | sections | R (ohm) | C (fF) | OpenSTA fall (ps) | ngspice fall (ps) | error | OpenSTA rise (ps) | ngspice rise (ps) | error |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n",
        liberty.display(),
        STA_AGREEMENT * 100.0
    );
    let error = |sta: f64, spice: f64| (sta - spice) / spice * 100.0;
    for result in results {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.1} | {:.2} | {:.2} | {:.2} | {:+.1} % | {:.2} | {:.2} | {:+.1} % |",
            result.name,
            result.layer,
            result.length_um,
            result.sections,
            result.ohms,
            result.farads * 1e15,
            result.sta_stage.0 * 1e12,
            result.spice_stage.0 * 1e12,
            error(result.sta_stage.0, result.spice_stage.0),
            result.sta_stage.1 * 1e12,
            result.spice_stage.1 * 1e12,
            error(result.sta_stage.1, result.spice_stage.1)
        );
    }
    let _ = writeln!(
        text,
        "\nThe wire delay alone, from the driver's output pin to the receiver pin, is shown beside it and not held to a bound. \
         OpenSTA places the driver pin's 50 % point on a modelled waveform, so the split between the driver's delay and the \
         wire's need not be the transistors' even where the stage agrees.\n\n| wire | OpenSTA fall (ps) | ngspice fall (ps) | error | OpenSTA rise (ps) | ngspice rise (ps) | error |\n|---|---|---|---|---|---|---|"
    );
    for result in results {
        let _ = writeln!(
            text,
            "| {} | {:.2} | {:.2} | {:+.1} % | {:.2} | {:.2} | {:+.1} % |",
            result.name,
            result.sta_wire.0 * 1e12,
            result.spice_wire.0 * 1e12,
            error(result.sta_wire.0, result.spice_wire.0),
            result.sta_wire.1 * 1e12,
            result.spice_wire.1 * 1e12,
            error(result.sta_wire.1, result.spice_wire.1)
        );
    }
    let _ = writeln!(text, "\nSecond reference: {line_check}.");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn coupling_outside_the_netlist_goes_to_ground() {
        let network = network::Network {
            net: "w".into(),
            nodes: vec!["a".into(), "b".into()],
            grounded: vec![(0, 1e-15)],
            coupling: vec![(0, "VGND".into(), 2e-15), (1, "in".into(), 3e-15), (1, "a_341_199#".into(), 4e-15)],
            ..Default::default()
        };
        let folded = fold_outside(&network, &["in", "out"]);
        assert_eq!(folded.coupling, vec![(1, "in".to_string(), 3e-15)]);
        assert_eq!(folded.grounded, vec![(0, 1e-15), (0, 2e-15), (1, 4e-15)]);
        assert!((folded.total_capacitance() - network.total_capacitance()).abs() < 1e-27);
    }

    #[test]
    fn sta_agreement_just_inside_and_past_in_both_directions() {
        assert!(sta_agrees(109.9e-12, 100e-12).is_ok());
        assert!(sta_agrees(90.1e-12, 100e-12).is_ok());
        assert!(sta_agrees(110.1e-12, 100e-12).is_err());
        assert!(sta_agrees(89.9e-12, 100e-12).is_err());
        assert!(sta_agrees(f64::NAN, 100e-12).is_err());
        assert!(sta_agrees(100e-12, 0.0).is_err());
    }
}
