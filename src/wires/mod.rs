pub mod bench;
pub mod fit;
pub mod ladder;
pub mod layout;
pub mod network;
pub mod reduce;
pub mod report;
pub mod spef;
pub mod sta;

use crate::char::Corner;
use crate::kit::Kit;
use crate::runner::{Job, Runner};
use anyhow::{Context, Result, bail};
use bench::{CellNetlist, WireBench};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The held-back wires' stage delay, from the driver's input to the receiver's input pin, in
/// OpenSTA against ngspice on the full RC ladder: the bound of a whole timed path.
pub const STA_AGREEMENT: f64 = 0.10;
/// The step response of the full RC against the distributed line.
pub const LINE_AGREEMENT: f64 = 0.05;
/// The pi from the fit against the full ladder at the driver's output: 5 % or 2 ps.
pub const PI_RELATIVE: f64 = 0.05;
pub const PI_ABSOLUTE_S: f64 = 2e-12;
/// Input slew of the driver, ns, in OpenSTA and in ngspice.
pub const INPUT_SLEW_NS: f64 = 0.1;
/// Longest ladder section, and the least number of sections of a held-back wire.
pub const SECTION_UM: f64 = 10.0;
pub const HELD_BACK_SECTIONS: usize = 20;
/// The figures of the pi check, in the order of `bench::output_measures`.
pub const PI_FIGURES: [&str; 4] = ["delay falling", "delay rising", "slew falling", "slew rising"];

/// Which checks a run makes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Checks {
    /// OpenSTA's stage delay on the wire's SPEF against ngspice on its ladder
    pub stage: bool,
    /// the pi from the fit against the ladder at the driver's output
    pub pi: bool,
}

impl Checks {
    pub fn parse(names: &[String]) -> Result<Checks> {
        if names.is_empty() {
            bail!("no wire check named (known: stage, pi)");
        }
        let mut checks = Checks { stage: false, pi: false };
        for name in names {
            match name.as_str() {
                "stage" => checks.stage = true,
                "pi" => checks.pi = true,
                _ => bail!("unknown wire check '{name}' (known: stage, pi)"),
            }
        }
        Ok(checks)
    }
}

pub struct Request {
    pub table: PathBuf,
    /// the fit wires and the held-back wires that the table puts in the CI sample
    pub sample: bool,
    /// networks kept by an earlier extraction instead of Magic
    pub stored: bool,
    /// check only these wires
    pub only: Vec<String>,
    pub checks: Checks,
    pub liberty: PathBuf,
    pub corner: Corner,
    pub out: PathBuf,
    /// the command line, as the report names it
    pub command: String,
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

/// The pi's and the full ladder's figures of one wire at one input slew, in `PI_FIGURES` order.
pub struct PiFigures {
    pub wire: String,
    pub slew_ns: f64,
    pub pi: [f64; 4],
    pub full: [f64; 4],
}

/// A wire and its full RC ladder.
pub struct Built {
    pub wire: layout::Wire,
    pub full: network::Network,
}

// CHECKS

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

/// The pi's delay or slew against the full ladder's, within 5 % or 2 ps, whichever is larger.
pub fn pi_agrees(pi: f64, full: f64) -> Result<()> {
    if !(pi.is_finite() && full.is_finite() && full > 0.0) {
        bail!("cannot compare the pi's {pi} s with the ladder's {full} s");
    }
    let bound = (PI_RELATIVE * full).max(PI_ABSOLUTE_S);
    if (pi - full).abs() > bound {
        bail!("the pi gives {:.2} ps and the full RC {:.2} ps, {:+.1} % (at most 5 % or 2 ps)", pi * 1e12, full * 1e12, (pi - full) / full * 100.0);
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

// SELECTION

/// The wires to build, in table order, and the names of the wires to check. Named wires are
/// checked alone; otherwise the CI sample checks its held-back wires, and a full run every wire.
/// A held-back wire brings the fit wires of its layer, which its pi is made from.
pub fn select(table: &[layout::Wire], sample: bool, only: &[String]) -> Result<(Vec<layout::Wire>, Vec<String>)> {
    for name in only {
        if !table.iter().any(|wire| &wire.name == name) {
            bail!("wire {name} is not in the table");
        }
    }
    let targets: Vec<String> = table
        .iter()
        .filter(|wire| if !only.is_empty() { only.contains(&wire.name) } else { !sample || wire.sample })
        .map(|wire| wire.name.clone())
        .collect();
    if targets.is_empty() {
        bail!("the table puts no wire in the CI sample");
    }
    let layers: Vec<&str> = table.iter().filter(|wire| wire.held_back() && targets.contains(&wire.name)).map(|wire| wire.layer.as_str()).collect();
    let built = table
        .iter()
        .filter(|wire| targets.contains(&wire.name) || (!wire.held_back() && layers.contains(&wire.layer.as_str())))
        .cloned()
        .collect();
    Ok((built, targets))
}

// BENCHES

/// A cell's extracted netlist under `build`, as the decks name it.
fn cell_netlist(runner: &Runner, build: &Path, cell: &str) -> Result<CellNetlist> {
    let path = build.join("extract").join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {} (run sard extract first)", path.display()))?;
    Ok(CellNetlist { cell: cell.to_string(), path: runner.deck_path(&path)?, ports: crate::extract::subckt_ports(&text, cell)? })
}

fn wire_bench<'a>(kit: &Kit, runner: &Runner, build: &Path, model_library: &'a Path, corner: &'a Corner, wire: &layout::Wire) -> Result<WireBench<'a>> {
    Ok(WireBench {
        model_library,
        corner,
        driver: cell_netlist(runner, build, &kit.cell_name(&wire.driver))?,
        receiver: cell_netlist(runner, build, &kit.cell_name(layout::RECEIVER))?,
        input: wire.input.clone().unwrap_or_else(|| "A".to_string()),
        sides: wire.sides.clone(),
    })
}

// STAGES

/// The layout, extraction and ladder of one wire, or its ladder from the network kept before.
fn build_one(kit: &Kit, build: &Path, magicrc: Option<&Path>, wire: &layout::Wire) -> Result<Built> {
    let network = match magicrc {
        Some(magicrc) => {
            let extraction = layout::build_wire(kit, build, magicrc, wire)?;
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
            extraction.network
        }
        None => layout::stored_network(build, wire)?,
    };
    let sections = if wire.held_back() { HELD_BACK_SECTIONS } else { 1 };
    let full = ladder::ladder(&network, SECTION_UM, sections).with_context(|| format!("ladder of wire {}", wire.name))?;
    Ok(Built { wire: wire.clone(), full })
}

/// OpenSTA on each wire's SPEF against ngspice on its ladder, from the driver's input.
fn stage_check(
    kit: &Kit,
    build: &Path,
    runner: &Runner,
    request: &Request,
    (library, header): (&crate::liberty::read::Group, &crate::liberty::read::Header),
    wires: &[&Built],
    misses: &mut Vec<String>,
) -> Result<Vec<WireResult>> {
    let liberty = request.liberty.canonicalize().with_context(|| format!("no Liberty {}", request.liberty.display()))?;
    let timed: Vec<Result<sta::StaDelays>> = wires
        .par_iter()
        .map(|built| {
            let (wire, full) = (&built.wire, &built.full);
            let folder = build.join("wires").join(&wire.name);
            std::fs::create_dir_all(&folder)?;
            let driver_cell = kit.cell_name(&wire.driver);
            let receiver_cell = kit.cell_name(layout::RECEIVER);
            let cells = vec![("u1".to_string(), driver_cell.clone()), ("u2".to_string(), receiver_cell.clone())];
            let top = format!("wire_{}", wire.name);
            std::fs::write(folder.join(format!("{}.spef", wire.name)), spef::write(&fold_outside(full, &["in", "out"]), &top, &cells)?)?;
            let driver = full.driver.as_ref().context("no driver pin")?;
            let input = wire.input.as_deref().unwrap_or("A");
            let verilog = sta::wire_verilog(&top, &driver_cell, input, &driver.pin, &wire.sides, &receiver_cell, &full.net);
            std::fs::write(folder.join(format!("{}.v", wire.name)), verilog)?;
            let script = sta::wire_delay_script(&liberty, Path::new(&format!("{}.v", wire.name)), Path::new(&format!("{}.spef", wire.name)), &top, INPUT_SLEW_NS);
            let report = crate::opensta::run(&folder, "sta", &script)?;
            sta::parse_wire_delays(&report, "u2/A").with_context(|| format!("OpenSTA on wire {}, see {}", wire.name, folder.join("sta.log").display()))
        })
        .collect();

    let model_library = kit.model_library();
    let mut jobs = Vec::new();
    for built in wires {
        let bench = wire_bench(kit, runner, build, &model_library, &request.corner, &built.wire)?;
        // the driver's input as the Liberty drives that pin's benches
        let (driver_cell, input) = (kit.cell_name(&built.wire.driver), built.wire.input.as_deref().unwrap_or("A"));
        let edges = crate::liberty::waveform::pin_edges(library, header, &driver_cell, input, INPUT_SLEW_NS * 1e-9 / header.time_unit_s)?;
        let deck = bench::wire_delay_deck(&bench, &built.full, &edges)?;
        let measures = ["wire_fall", "wire_rise", "stage_fall", "stage_rise"].map(String::from).to_vec();
        jobs.push(Job { name: format!("wire {}", built.wire.name), deck, measures });
    }
    let simulated = runner.run_all("wires", &jobs);
    let mut results = Vec::new();
    for ((built, delays), (job, values)) in wires.iter().zip(timed).zip(jobs.iter().zip(simulated)) {
        let (wire, full) = (&built.wire, &built.full);
        let delays = delays.with_context(|| format!("wire {}", wire.name))?;
        let values = values.with_context(|| format!("job {}", job.name))?;
        let sta_stage = (delays.arrival.0 * 1e-9, delays.arrival.1 * 1e-9);
        let spice_stage = (values["stage_fall"], values["stage_rise"]);
        for (edge, (sta_delay, spice_delay)) in [("falling", (sta_stage.0, spice_stage.0)), ("rising", (sta_stage.1, spice_stage.1))] {
            if let Err(error) = sta_agrees(sta_delay, spice_delay) {
                misses.push(format!("wire {} {edge} stage: {error}", wire.name));
            }
        }
        results.push(WireResult {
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
    Ok(results)
}

/// Resistance and capacitance against length for each layer, from the moments of the ladders of
/// its fit wires.
pub fn layer_fits(built: &[Built]) -> Result<Vec<fit::LayerFit>> {
    let mut fits = Vec::new();
    for layer in ["met1", "met2"] {
        let mut ohms = Vec::new();
        let mut farads = Vec::new();
        for Built { wire, full } in built.iter().filter(|built| built.wire.layer == layer && !built.wire.held_back()) {
            let (line_ohms, line_farads) = fit::line_values(&reduce::moments(full).with_context(|| format!("moments of wire {}", wire.name))?);
            ohms.push((wire.length_um, line_ohms));
            farads.push((wire.length_um, line_farads));
        }
        if ohms.is_empty() {
            continue;
        }
        fits.push(fit::LayerFit {
            layer: layer.to_string(),
            ohms: fit::fit_line(&ohms).with_context(|| format!("the {layer} resistance fit"))?,
            farads: fit::fit_line(&farads).with_context(|| format!("the {layer} capacitance fit"))?,
        });
    }
    Ok(fits)
}

/// The fit of each layer whose fit wires the last extraction kept, from their networks. A layer
/// with some of its fit wires kept and others not fails, because its fit would change.
pub fn stored_fits(build: &Path, table: &Path) -> Result<Vec<fit::LayerFit>> {
    let fit_wires: Vec<layout::Wire> = layout::read_table(table)?.into_iter().filter(|wire| !wire.held_back()).collect();
    let mut built = Vec::new();
    for layer in ["met1", "met2"] {
        let wires: Vec<&layout::Wire> = fit_wires.iter().filter(|wire| wire.layer == layer).collect();
        let kept: Vec<Result<network::Network>> = wires.iter().map(|wire| layout::stored_network(build, wire)).collect();
        if kept.iter().all(|network| network.is_err()) {
            continue;
        }
        for (wire, network) in wires.into_iter().zip(kept) {
            let network = network.with_context(|| format!("the {layer} fit lacks wire {}", wire.name))?;
            let full = ladder::ladder(&network, SECTION_UM, 1).with_context(|| format!("ladder of wire {}", wire.name))?;
            built.push(Built { wire: wire.clone(), full });
        }
    }
    layer_fits(&built)
}

/// The pi of each held-back wire from the fit against its own ladder, driven by the driver's
/// transistor netlist at the smallest, middle and largest slew of the driver's index.
fn pi_check(
    kit: &Kit,
    build: &Path,
    runner: &Runner,
    request: &Request,
    fits: &[fit::LayerFit],
    wires: &[&Built],
    misses: &mut Vec<String>,
) -> Result<(Vec<(String, reduce::Pi, f64)>, Vec<PiFigures>)> {
    let liberty = crate::liberty::read::read_file(&request.liberty)?;
    let header = crate::liberty::read::header(&liberty)?;
    let vdd = request.corner.vdd;
    let (low, high) = (header.slew_lower_threshold_pct_rise / 100.0 * vdd, header.slew_upper_threshold_pct_rise / 100.0 * vdd);
    let model_library = kit.model_library();
    let mut models = Vec::new();
    let mut jobs = Vec::new();
    let mut slews_of = Vec::new();
    for Built { wire, full } in wires {
        let Some(fitted) = fits.iter().find(|fitted| fitted.layer == wire.layer) else {
            bail!("no {} wire of the fit is built, so wire {} has no pi", wire.layer, wire.name);
        };
        let model = fitted.pi_at(wire.length_um)?;
        let receiver = full.receivers.first().context("a wire without its receiver pin")?;
        models.push((wire.name.clone(), model, reduce::elmore(full)?[receiver.node]));

        let index = crate::liberty::read::cell_axes(&liberty, &kit.cell_name(&wire.driver))?.slews;
        let slews = [index[0], index[index.len() / 2], index[index.len() - 1]];
        let ramps = slews
            .iter()
            .map(|slew| crate::char::ramp_time(slew * 1e-9, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise, header.slew_derate_from_library))
            .collect::<Result<Vec<f64>>>()?;
        let bench = wire_bench(kit, runner, build, &model_library, &request.corner, wire)?;
        for (kind, load) in [("pi", bench::pi_lines(&model, "drv", "rcv")?), ("full RC", bench::network_lines(full, "drv", "rcv")?)] {
            let title = format!("wire {}, {kind}, input slews {slews:?} ns", wire.name);
            let deck = bench::driver_output_deck(&bench, &load, &ramps, low, high, &title)?;
            let measures = (0..ramps.len()).flat_map(bench::output_measures).collect();
            jobs.push(Job { name: title, deck, measures });
        }
        slews_of.push((wire.name.clone(), slews));
    }
    let results = runner.run_all("pi", &jobs);
    let mut values = Vec::new();
    for (job, result) in jobs.iter().zip(results) {
        values.push(result.with_context(|| format!("job {}", job.name))?);
    }
    let derate = header.slew_derate_from_library;
    let mut figures = Vec::new();
    for ((name, slews), pair) in slews_of.iter().zip(values.chunks(2)) {
        for (index, slew) in slews.iter().enumerate() {
            let read = |values: &crate::runner::Measurements| {
                let [out_fall, out_rise, slew_fall, slew_rise] = bench::output_measures(index);
                [values[&out_fall], values[&out_rise], values[&slew_fall] / derate, values[&slew_rise] / derate]
            };
            let (pi, full) = (read(&pair[0]), read(&pair[1]));
            for (what, (pi_value, full_value)) in PI_FIGURES.iter().zip(pi.iter().zip(&full)) {
                if let Err(error) = pi_agrees(*pi_value, *full_value) {
                    misses.push(format!("wire {name} at {slew} ns, {what}: {error}"));
                }
            }
            figures.push(PiFigures { wire: name.clone(), slew_ns: *slew, pi, full });
        }
    }
    Ok((models, figures))
}

/// The longest held-back ladder driven by a step into 2 fF against the distributed line.
fn line_check(runner: &Runner, wires: &[&Built], misses: &mut Vec<String>) -> Result<String> {
    let Some(Built { wire, full }) = wires.iter().filter(|built| built.wire.held_back()).max_by(|a, b| a.wire.length_um.total_cmp(&b.wire.length_um)) else {
        return Ok("no held-back wire was checked, so the distributed-line check did not run".to_string());
    };
    let load = 2e-15;
    let job = Job { name: format!("step {}", wire.name), deck: bench::step_deck(full, load)?, measures: vec!["step_delay".into()] };
    let measured = runner.run(&job)?["step_delay"];
    let expected = bench::distributed_delay(full.total_resistance(), full.total_capacitance(), load);
    let error = (measured - expected) / expected;
    let text = format!(
        "wire {} driven by a step into 2 fF: {:.2} ps in ngspice on its ladder against {:.2} ps for the distributed line (0.377 R C + 0.693 R Cload), {:+.2} %",
        wire.name,
        measured * 1e12,
        expected * 1e12,
        error * 100.0
    );
    if error.abs() > LINE_AGREEMENT {
        misses.push(format!("{text} (at most {:.0} %)", LINE_AGREEMENT * 100.0));
    }
    Ok(text)
}

/// Builds the wires of the request, or reads their kept networks, and makes its checks: the
/// stage in OpenSTA on each wire's SPEF against ngspice, the fit, the pi of each held-back wire
/// against its ladder, and the distributed line.
pub fn run(kit: &Kit, build: &Path, root: &Path, request: &Request) -> Result<Vec<WireResult>> {
    let start = Instant::now();
    let table = layout::read_table(&request.table)?;
    let (wires, targets) = select(&table, request.sample, &request.only)?;
    let liberty = crate::liberty::read::read_file(&request.liberty)?;
    let header = crate::liberty::read::header(&liberty)?;
    let runner = Runner::new(build)?;
    let before = (runner.simulated.load(std::sync::atomic::Ordering::Relaxed), runner.cached.load(std::sync::atomic::Ordering::Relaxed));

    // NETWORKS AND LADDERS
    let magicrc = if request.stored {
        None
    } else {
        let variant = crate::extract::tech::variant(crate::extract::tech::CHOSEN)?;
        Some(crate::extract::prepare_technology(kit, build, &variant)?)
    };
    let built: Vec<Result<Built>> = wires.par_iter().map(|wire| build_one(kit, build, magicrc.as_deref(), wire).with_context(|| format!("wire {}", wire.name))).collect();
    let built = built.into_iter().collect::<Result<Vec<_>>>()?;
    let checked: Vec<&Built> = built.iter().filter(|built| targets.contains(&built.wire.name)).collect();
    let held_back: Vec<&Built> = checked.iter().copied().filter(|built| built.wire.held_back()).collect();
    println!(
        "wires: {} built ({}), {} checked",
        built.len(),
        if request.stored { "kept networks" } else { "Magic" },
        checked.len()
    );

    // CHECKS
    let mut misses = Vec::new();
    let results = if request.checks.stage { stage_check(kit, build, &runner, request, (&liberty, &header), &checked, &mut misses)? } else { Vec::new() };
    let fits = layer_fits(&built)?;
    for fitted in &fits {
        println!(
            "wires: {} fit {:.4} ohm/um + {:.2} ohm, {:.4} fF/um + {:.3} fF",
            fitted.layer,
            fitted.ohms.slope,
            fitted.ohms.intercept,
            fitted.farads.slope * 1e15,
            fitted.farads.intercept * 1e15
        );
    }
    let (models, figures) = if request.checks.pi { pi_check(kit, build, &runner, request, &fits, &held_back, &mut misses)? } else { (Vec::new(), Vec::new()) };
    let line = line_check(&runner, &held_back, &mut misses)?;

    // REPORT
    let mut text = report::render(&results, &line, &request.liberty, &request.command, root)?;
    text.push_str(&report::render_pi(&fits, &models, &figures));
    std::fs::write(&request.out, text)?;
    println!("wires: wrote {}", request.out.display());
    for result in &results {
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
    for figure in &figures {
        let errors: Vec<String> = figure.pi.iter().zip(&figure.full).map(|(pi, full)| format!("{:+.2} %", (pi - full) / full * 100.0)).collect();
        println!("wire {} pi at {} ns: {} ({})", figure.wire, figure.slew_ns, errors.join(", "), PI_FIGURES.join(", "));
    }
    println!("wires: {line}");
    let jobs = results.len() + 2 * models.len() + usize::from(!held_back.is_empty());
    crate::runner::report_stage("wires", &runner, jobs, start, before);
    if !misses.is_empty() {
        bail!("the wire checks missed:\n  {}", misses.join("\n  "));
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Vec<layout::Wire> {
        let wire = |name: &str, layer: &str, role: layout::Role, sample: bool| layout::Wire {
            name: name.into(),
            layer: layer.into(),
            length_um: 100.0,
            driver: "clkinv_8".into(),
            role,
            input: None,
            sides: Default::default(),
            sample,
        };
        vec![
            wire("m1_fit", "met1", layout::Role::Fit, false),
            wire("m2_fit", "met2", layout::Role::Fit, false),
            wire("m1_check", "met1", layout::Role::Check, false),
            wire("m2_check", "met2", layout::Role::Check, true),
        ]
    }

    fn names(wires: &[layout::Wire]) -> Vec<&str> {
        wires.iter().map(|wire| wire.name.as_str()).collect()
    }

    #[test]
    fn the_sample_builds_its_held_back_wires_and_the_fit_wires_of_their_layers() {
        let (built, targets) = select(&table(), true, &[]).unwrap();
        assert_eq!(names(&built), ["m2_fit", "m2_check"]);
        assert_eq!(targets, ["m2_check"]);

        let (built, targets) = select(&table(), false, &[]).unwrap();
        assert_eq!(names(&built), ["m1_fit", "m2_fit", "m1_check", "m2_check"]);
        assert_eq!(targets.len(), 4);

        // named wires, in either order, are checked alone
        for only in [vec!["m1_check".to_string(), "m2_fit".to_string()], vec!["m2_fit".to_string(), "m1_check".to_string()]] {
            let (built, targets) = select(&table(), true, &only).unwrap();
            assert_eq!(names(&built), ["m1_fit", "m2_fit", "m1_check"]);
            assert_eq!(targets, ["m2_fit", "m1_check"]);
        }
        assert!(select(&table(), false, &["m3_check".to_string()]).is_err());
        let unmarked: Vec<layout::Wire> = table().into_iter().map(|wire| layout::Wire { sample: false, ..wire }).collect();
        assert!(select(&unmarked, true, &[]).is_err());
    }

    #[test]
    fn checks_are_named() {
        assert_eq!(Checks::parse(&["pi".to_string()]).unwrap(), Checks { stage: false, pi: true });
        assert_eq!(Checks::parse(&["stage".to_string(), "pi".to_string()]).unwrap(), Checks { stage: true, pi: true });
        assert!(Checks::parse(&["elmore".to_string()]).is_err());
        assert!(Checks::parse(&[]).is_err());
    }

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
    fn pi_agreement_at_the_limits_in_both_directions() {
        // 5 % is the larger bound at 100 ps, 2 ps at 20 ps
        assert!(pi_agrees(104.9e-12, 100e-12).is_ok() && pi_agrees(95.1e-12, 100e-12).is_ok());
        assert!(pi_agrees(105.1e-12, 100e-12).is_err() && pi_agrees(94.9e-12, 100e-12).is_err());
        assert!(pi_agrees(21.9e-12, 20e-12).is_ok() && pi_agrees(18.1e-12, 20e-12).is_ok());
        assert!(pi_agrees(22.1e-12, 20e-12).is_err() && pi_agrees(17.9e-12, 20e-12).is_err());
        assert!(pi_agrees(f64::NAN, 20e-12).is_err());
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
