pub mod deck;
pub mod netlist;
pub mod sta;
pub mod table;

use crate::char::{Corner, Edge};
use crate::kit::Kit;
use crate::runner::Runner;
use anyhow::{Context, Result, bail, ensure};
use rayon::prelude::*;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub struct Request {
    pub table: PathBuf,
    /// the wire table whose fit wires give each layer's line
    pub wires: PathBuf,
    pub liberty: PathBuf,
    /// the kit's own library of the corner, timed on the same paths against the same ngspice runs
    /// and reported beside the Liberty, not held to the bound
    pub kit_liberty: PathBuf,
    pub corner: Corner,
    pub out: PathBuf,
    /// the command line and the commit, as the report names them
    pub command: String,
    pub commit: String,
}

/// One start edge of one path: the arrival at the path end and at each stage's input pin
/// (stage 1 to the last cell), in seconds, OpenSTA's and ngspice's, and OpenSTA's arrival at the
/// path end on the kit's library.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeFigures {
    pub start: Edge,
    pub sta: f64,
    pub spice: f64,
    pub kit: f64,
    pub sta_pins: Vec<f64>,
    pub spice_pins: Vec<f64>,
}

impl EdgeFigures {
    pub fn error(&self) -> f64 {
        (self.sta - self.spice) / self.spice
    }

    pub fn kit_error(&self) -> f64 {
        (self.kit - self.spice) / self.spice
    }

    /// Relative error of the delay of each stage, cell and wire, from its input pin to the next
    /// stage's, with the stage's output edge.
    pub fn stage_errors(&self) -> Vec<(Edge, f64)> {
        (1..self.sta_pins.len())
            .map(|stage| {
                let sta = self.sta_pins[stage] - self.sta_pins[stage - 1];
                let spice = self.spice_pins[stage] - self.spice_pins[stage - 1];
                (deck::edge_after(self.start, stage + 1), (sta - spice) / spice)
            })
            .collect()
    }
}

pub struct PathResult {
    pub case: table::PathCase,
    pub edges: Vec<EdgeFigures>,
}

/// The arrivals of one start edge from both tools, every pin of the path present in each.
fn figures(case: &table::PathCase, start: Edge, sta: &sta::Arrivals, spice: &crate::runner::Measurements, time_unit_s: f64, kit: (&sta::Arrivals, f64)) -> Result<EdgeFigures> {
    ensure!(sta.start == start && kit.0.start == start, "OpenSTA's report of the {} start edge is of the other edge", start.word());
    let mut sta_pins = Vec::new();
    let mut spice_pins = Vec::new();
    for stage in 1..=case.stages + 1 {
        let pin = format!("{}/{}", netlist::instance(stage), case.input);
        sta_pins.push(sta.pins.get(&pin).with_context(|| format!("OpenSTA's path misses pin {pin}"))? * time_unit_s);
        spice_pins.push(spice[&deck::pin_arrival_name(stage, start)]);
    }
    let end = sta.pins.get(netlist::OUTPUT).with_context(|| format!("OpenSTA's path misses port {}", netlist::OUTPUT))?;
    let kit_end = kit.0.pins.get(netlist::OUTPUT).with_context(|| format!("OpenSTA's path on the kit's library misses port {}", netlist::OUTPUT))?;
    Ok(EdgeFigures { start, sta: end * time_unit_s, spice: spice[&deck::arrival_name(start)], kit: kit_end * kit.1, sta_pins, spice_pins })
}

/// Times every path of the table in OpenSTA on the Liberty and its SPEF, and in ngspice on the
/// extracted cells and the same ladders; each path end must agree within the bound of a whole
/// timed path.
pub fn run(kit: &Kit, build: &Path, request: &Request) -> Result<Vec<PathResult>> {
    let start = Instant::now();
    let cases = table::read(&request.table)?;
    let library = crate::liberty::read::read_file(&request.liberty)?;
    let header = crate::liberty::read::header(&library)?;
    let liberty = request.liberty.canonicalize().with_context(|| format!("no Liberty {}", request.liberty.display()))?;
    let kit_library = crate::liberty::read::read_file(&request.kit_liberty)?;
    let kit_header = crate::liberty::read::header(&kit_library)?;
    let fits = if cases.iter().any(|case| case.layer.is_some()) { crate::wires::stored_fits(build, &request.wires)? } else { Vec::new() };
    let runner = Runner::new(build)?;
    let before = (runner.simulated.load(std::sync::atomic::Ordering::Relaxed), runner.cached.load(std::sync::atomic::Ordering::Relaxed));

    // OPENSTA
    let timed: Vec<Result<(netlist::PathCircuit, [sta::Arrivals; 2], [sta::Arrivals; 2])>> = cases
        .par_iter()
        .map(|case| {
            let fit = match case.wire()? {
                Some(wire) => Some(fits.iter().find(|fit| fit.layer == wire.layer).with_context(|| format!("no {} wire of the fit is built", wire.layer))?),
                None => None,
            };
            let cell = kit.cell_name(&case.cell);
            let groups = crate::liberty::read::timing_groups(&library, &cell, &case.output, &case.input)?;
            ensure!(
                groups.len() == 1 && groups[0].timing_sense == "negative_unate",
                "path {}: {} {} to {} is not one negative unate group, and a path alternates its edges",
                case.name,
                cell,
                case.input,
                case.output
            );
            let circuit = netlist::circuit(case, &cell, fit)?;
            let spef = !circuit.nets.is_empty();
            let folder = build.join("paths").join(&case.name);
            std::fs::create_dir_all(&folder)?;
            std::fs::write(folder.join(format!("{}.v", case.name)), crate::verilog::write(&circuit.netlist, &case.name)?)?;
            let cells: Vec<(String, String)> = circuit.netlist.instances.iter().map(|instance| (instance.name.clone(), cell.clone())).collect();
            if spef {
                std::fs::write(folder.join(format!("{}.spef", case.name)), crate::wires::spef::write_nets(&circuit.nets, &case.name, &cells)?)?;
            }
            let timing = |liberty: &Path, header: &crate::liberty::read::Header, name: &str| -> Result<[sta::Arrivals; 2]> {
                let unit_f = header.capacitance_unit_f;
                let script = sta::script(
                    liberty,
                    &case.name,
                    spef,
                    case.input_slew_ns * 1e-9 / header.time_unit_s,
                    case.end_load_ff * 1e-15 / unit_f,
                    case.side_load_ff * 1e-15 / unit_f,
                    &circuit.side_ports,
                );
                let report = crate::opensta::run(&folder, name, &script)?;
                sta::parse(&report).with_context(|| format!("OpenSTA on path {}, see {}", case.name, folder.join(format!("{name}.log")).display()))
            };
            let arrivals = timing(&liberty, &header, "sta")?;
            let kit_arrivals = timing(&request.kit_liberty, &kit_header, "sta_kit")?;
            Ok((circuit, arrivals, kit_arrivals))
        })
        .collect();
    let timed = timed.into_iter().collect::<Result<Vec<_>>>()?;

    // NGSPICE
    let model_library = kit.model_library();
    let mut jobs = Vec::new();
    for (circuit, arrivals, _) in &timed {
        let path = build.join("extract").join(format!("{}.spice", circuit.cell));
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {} (run sard extract first)", path.display()))?;
        let cell = deck::CellNetlist { path: runner.deck_path(&path)?, ports: crate::extract::subckt_ports(&text, &circuit.cell)? };
        let slew = circuit.case.input_slew_ns * 1e-9 / header.time_unit_s;
        // the port drives the path's first pin as the Liberty drives that pin's benches
        let edges = crate::liberty::waveform::pin_edges(&library, &header, &circuit.cell, &circuit.case.input, slew).context("the input edges of a path")?;
        let longest = arrivals.iter().map(|arrival| arrival.pins[netlist::OUTPUT]).fold(0.0, f64::max) * header.time_unit_s;
        let settle = deck::settle_time(&edges, longest)?;
        jobs.push(deck::deck(circuit, &cell, &model_library, &request.corner, &header, &edges, settle)?);
    }
    let simulated = runner.run_all("paths", &jobs);

    // CHECK
    let mut results = Vec::new();
    let mut misses = Vec::new();
    for ((circuit, arrivals, kit_arrivals), (job, values)) in timed.iter().zip(jobs.iter().zip(simulated)) {
        let values = values.with_context(|| format!("job {}", job.name))?;
        let mut edges = Vec::new();
        for ((arrival, kit_arrival), start) in arrivals.iter().zip(kit_arrivals).zip([Edge::Rise, Edge::Fall]) {
            let figures = figures(&circuit.case, start, arrival, &values, header.time_unit_s, (kit_arrival, kit_header.time_unit_s))?;
            if let Err(error) = crate::wires::sta_agrees(figures.sta, figures.spice) {
                misses.push(format!("path {} from a {} input: {error}", circuit.case.name, if start == Edge::Rise { "rising" } else { "falling" }));
            }
            edges.push(figures);
        }
        results.push(PathResult { case: circuit.case.clone(), edges });
    }

    // REPORT
    std::fs::write(&request.out, render(&results, &request.liberty, &request.kit_liberty, &request.command, &request.commit))?;
    println!("paths: wrote {}", request.out.display());
    for result in &results {
        for figures in &result.edges {
            println!(
                "path {} from a {} input: OpenSTA {:.2} ps, ngspice {:.2} ps, {:+.2} %; on the kit's library {:.2} ps, {:+.2} %",
                result.case.name,
                if figures.start == Edge::Rise { "rising" } else { "falling" },
                figures.sta * 1e12,
                figures.spice * 1e12,
                figures.error() * 100.0,
                figures.kit * 1e12,
                figures.kit_error() * 100.0
            );
        }
    }
    crate::runner::report_stage("paths", &runner, jobs.len(), start, before);
    if !misses.is_empty() {
        bail!("the timed paths missed:\n  {}", misses.join("\n  "));
    }
    Ok(results)
}

fn mean(values: &[f64]) -> Option<f64> {
    (!values.is_empty()).then(|| values.iter().sum::<f64>() / values.len() as f64)
}

fn percent(value: Option<f64>) -> String {
    value.map(|value| format!("{:+.1} %", value * 100.0)).unwrap_or_else(|| "none".to_string())
}

pub fn render(results: &[PathResult], liberty: &Path, kit_liberty: &Path, command: &str, commit: &str) -> String {
    let mut text = String::from("# Timed paths\n\n");
    let kit_file = kit_liberty.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    writeln!(
        text,
        "Written by `{command}` at commit {commit}. OpenSTA times each path on `{}` and its SPEF, and ngspice on the extracted cells and the same ladders. The figure is the arrival at the path end from the input port, and the bound is {:.0} % of ngspice's. A stage is a cell and the wire it drives, from its input pin to the next stage's, and its errors are the means over the stages after the first, by the stage's output edge. OpenSTA also times each path on the kit's own library, `{kit_file}`, against the same ngspice runs; its figures are given beside, and are not held to the bound.\n",
        liberty.display(),
        crate::wires::STA_AGREEMENT * 100.0
    )
    .unwrap();
    text.push_str("| path | stages | wire | side receivers | input | OpenSTA ps | ngspice ps | error | stage 1 | stages with a rising output | stages with a falling output | kit's library, OpenSTA ps | kit's library, error |\n");
    text.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    let mut kit_misses = Vec::new();
    for result in results {
        let case = &result.case;
        for figures in &result.edges {
            let stages = figures.stage_errors();
            let by_edge = |edge: Edge| mean(&stages.iter().skip(1).filter(|(output, _)| *output == edge).map(|(_, error)| *error).collect::<Vec<_>>());
            let input = if figures.start == Edge::Rise { "rising" } else { "falling" };
            writeln!(
                text,
                "| {} | {} | {} | {} of {} fF | {} | {:.2} | {:.2} | {:+.2} % | {} | {} | {} | {:.2} | {:+.2} % |",
                case.name,
                case.stages,
                match &case.wire().ok().flatten() {
                    Some(wire) => format!("{} {} um, {} sections", wire.layer, wire.length_um, wire.sections),
                    None => "none".to_string(),
                },
                case.side_receivers,
                case.side_load_ff,
                input,
                figures.sta * 1e12,
                figures.spice * 1e12,
                figures.error() * 100.0,
                percent(stages.first().map(|(_, error)| *error)),
                percent(by_edge(Edge::Rise)),
                percent(by_edge(Edge::Fall)),
                figures.kit * 1e12,
                figures.kit_error() * 100.0,
            )
            .unwrap();
            if crate::wires::sta_agrees(figures.kit, figures.spice).is_err() {
                kit_misses.push(format!("{} from a {input} input ({:+.2} %)", case.name, figures.kit_error() * 100.0));
            }
        }
    }
    if kit_misses.is_empty() {
        writeln!(text, "\nThe kit's library holds the bound on every path.").unwrap();
    } else {
        writeln!(text, "\nThe kit's library misses the bound on: {}.", kit_misses.join(", ")).unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures_of(sta_pins: Vec<f64>, spice_pins: Vec<f64>) -> EdgeFigures {
        EdgeFigures { start: Edge::Rise, sta: *sta_pins.last().unwrap(), spice: *spice_pins.last().unwrap(), kit: 1.2 * spice_pins.last().unwrap(), sta_pins, spice_pins }
    }

    #[test]
    fn stage_errors_take_each_stage_between_its_pins_with_its_output_edge() {
        // stage 1 is 10 % slow, stage 2 20 % fast; u1/A falls from a rising port, so stage 1 rises
        let figures = figures_of(vec![10e-12, 21e-12, 29e-12], vec![10e-12, 20e-12, 30e-12]);
        let errors = figures.stage_errors();
        assert_eq!(errors.len(), 2);
        assert_eq!(errors[0].0, Edge::Rise);
        assert!((errors[0].1 - 0.1).abs() < 1e-12);
        assert_eq!(errors[1].0, Edge::Fall);
        assert!((errors[1].1 + 0.2).abs() < 1e-12);
        assert!((figures.error() + 1.0 / 30.0).abs() < 1e-12);
    }

    #[test]
    fn figures_need_every_pin_from_both_tools() {
        let case = netlist::tests::case();
        let mut sta = sta::Arrivals { start: Edge::Rise, pins: Default::default() };
        let mut spice = crate::runner::Measurements::new();
        for stage in 1..=3 {
            sta.pins.insert(format!("u{stage}/A"), 0.1 * stage as f64);
            spice.insert(deck::pin_arrival_name(stage, Edge::Rise), 1e-10 * stage as f64);
        }
        spice.insert(deck::arrival_name(Edge::Rise), 4e-10);
        // the kit's library in picoseconds, 450 ps at the path end
        let mut kit = sta::Arrivals { start: Edge::Rise, pins: [("out".to_string(), 450.0)].into() };
        assert!(figures(&case, Edge::Rise, &sta, &spice, 1e-9, (&kit, 1e-12)).is_err());
        sta.pins.insert("out".into(), 0.4);
        let figures_rise = figures(&case, Edge::Rise, &sta, &spice, 1e-9, (&kit, 1e-12)).unwrap();
        assert!((figures_rise.sta - 4e-10).abs() < 1e-22 && (figures_rise.spice - 4e-10).abs() < 1e-22);
        assert!((figures_rise.kit - 4.5e-10).abs() < 1e-22 && (figures_rise.kit_error() - 0.125).abs() < 1e-12);
        assert!(figures(&case, Edge::Fall, &sta, &spice, 1e-9, (&kit, 1e-12)).is_err());
        kit.start = Edge::Fall;
        assert!(figures(&case, Edge::Rise, &sta, &spice, 1e-9, (&kit, 1e-12)).is_err());
        kit.start = Edge::Rise;
        kit.pins.clear();
        assert!(figures(&case, Edge::Rise, &sta, &spice, 1e-9, (&kit, 1e-12)).is_err());
        kit.pins.insert("out".into(), 450.0);
        sta.pins.remove("u2/A");
        assert!(figures(&case, Edge::Rise, &sta, &spice, 1e-9, (&kit, 1e-12)).is_err());
    }

    #[test]
    fn report_gives_each_start_edge_with_its_stage_means_and_the_kit_beside() {
        let result = PathResult { case: netlist::tests::case(), edges: vec![figures_of(vec![10e-12, 21e-12, 29e-12], vec![10e-12, 20e-12, 30e-12])] };
        let text = render(&[result], Path::new("build/lib/sard.lib"), Path::new("/kit/nokit_tt.lib"), "sard paths", "0000000");
        assert!(text.contains("Written by `sard paths` at commit 0000000."), "{text}");
        assert!(text.contains("on the kit's own library, `nokit_tt.lib`"), "{text}");
        assert!(text.contains("| demo | 2 | met1 100 um, 4 sections | 2 of 5 fF | rising | 29.00 | 30.00 | -3.33 % | +10.0 % | none | -20.0 % | 36.00 | +20.00 % |"), "{text}");
        assert!(text.contains("The kit's library misses the bound on: demo from a rising input (+20.00 %)."), "{text}");
        // just inside the bound on the kit's library
        let mut holding = figures_of(vec![10e-12, 21e-12, 29e-12], vec![10e-12, 20e-12, 30e-12]);
        holding.kit = 32.99e-12;
        let text = render(&[PathResult { case: netlist::tests::case(), edges: vec![holding] }], Path::new("a.lib"), Path::new("nokit.lib"), "sard paths", "0");
        assert!(text.contains("The kit's library holds the bound on every path."), "{text}");
        // just past the bound on the kit's library, on the fast side
        let mut missing = figures_of(vec![10e-12, 21e-12, 29e-12], vec![10e-12, 20e-12, 30e-12]);
        missing.kit = 26.99e-12;
        let text = render(&[PathResult { case: netlist::tests::case(), edges: vec![missing] }], Path::new("a.lib"), Path::new("nokit.lib"), "sard paths", "0");
        assert!(text.contains("The kit's library misses the bound on: demo from a rising input (-10.03 %)."), "{text}");
    }
}
