use super::depth::Depths;
use super::netlist::{stem, tap_pin, top, write_chains};
use super::script::{Derates, derate_script};
use super::{Chain, Deck, INPUT, INPUT_EDGES, InputEdge, StageCell};
use crate::wires::network::Network;
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::path::Path;

/// The side of a timing analysis: early is OpenSTA's `-path_delay min`, late its `-path_delay
/// max`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Timing {
    Early,
    Late,
}

impl Timing {
    pub fn path_delay(self) -> &'static str {
        match self {
            Timing::Early => "min",
            Timing::Late => "max",
        }
    }
}

/// Arrivals (ns) at the taps of the chains from the input port, by chain, depth, input edge and
/// side.
pub type Arrivals = BTreeMap<(Chain, usize, InputEdge, Timing), f64>;

// OPENSTA

/// The files and input slew of one OpenSTA run, paths as the script names them.
#[derive(Debug, Clone)]
pub struct Design<'a> {
    pub liberty: &'a Path,
    pub verilog: &'a Path,
    pub spef: Option<&'a Path>,
    pub top: &'a str,
    pub input_slew_ns: f64,
}

/// One reported path: from the input port on `edge`, through pin `through`, on one side.
#[derive(Debug, Clone, PartialEq)]
pub struct Query {
    pub through: String,
    pub edge: InputEdge,
    pub timing: Timing,
}

impl Query {
    fn marker(&self) -> String {
        format!("sard-path {} {} {}", self.through, self.edge.word(), self.timing.path_delay())
    }
}

/// A pin of a reported path: its edge, the delay of the arc into it and its arrival, ns.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub pin: String,
    pub rising: bool,
    pub delay_ns: f64,
    pub time_ns: f64,
}

/// The OpenSTA script: `report_units`, so the parser can hold the report to ns; the Liberty,
/// Verilog and SPEF; the input slew on port `in`; the derate script sourced if given; then for
/// each query a marker line and `report_checks -unconstrained -path_delay min|max
/// -rise_from|-fall_from [get_ports in] -through [get_pins P] -fields {input_pins} -digits 6`,
/// which reports the one path of an inverter chain with every pin's arrival.
pub fn sta_script(design: &Design, derates: Option<&Path>, queries: &[Query]) -> String {
    let mut lines = vec![
        format!("read_liberty {{{}}}", design.liberty.display()),
        "report_units".to_string(),
        format!("read_verilog {{{}}}", design.verilog.display()),
        format!("link_design {}", design.top),
    ];
    if let Some(spef) = design.spef {
        lines.push(format!("read_spef {{{}}}", spef.display()));
    }
    lines.push(format!("set_input_transition {} [get_ports {INPUT}]", design.input_slew_ns));
    if let Some(derates) = derates {
        lines.push(format!("source {{{}}}", derates.display()));
    }
    for query in queries {
        lines.push(format!("puts \"{}\"", query.marker()));
        lines.push(format!(
            "report_checks -unconstrained -path_delay {} -{}_from [get_ports {INPUT}] -through [get_pins {{{}}}] -fields {{input_pins}} -digits 6",
            query.timing.path_delay(),
            query.edge.word(),
            query.through
        ));
    }
    lines.push("exit".to_string());
    lines.join("\n") + "\n"
}

/// The path of each query, in query order, from what OpenSTA printed for `sta_script`. Every
/// line must be one the parser knows: a warning or error, a time unit other than 1ns, a missing,
/// repeated or extra marker, a report without a path, a path that does not start at the input
/// port on the query's edge or miss the query's pin, and any unknown line fail.
pub fn parse_paths(report: &str, queries: &[Query]) -> Result<Vec<Vec<Point>>> {
    if let Some(line) = report.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("warning") || lower.contains("error")
    }) {
        bail!("OpenSTA complained: {}", line.trim());
    }
    let mut sections: Vec<(String, Vec<&str>)> = Vec::new();
    let mut units = 0;
    for line in report.lines() {
        if let Some(marker) = line.strip_prefix("sard-path ") {
            sections.push((marker.to_string(), Vec::new()));
        } else if let Some((_, lines)) = sections.last_mut() {
            lines.push(line);
        } else {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words[..] {
                ["time", unit] => {
                    ensure!(unit == "1ns", "OpenSTA reports time in {unit}, not 1ns");
                    units += 1;
                }
                [] | ["capacitance" | "resistance" | "voltage" | "current" | "power" | "distance", _] => {}
                _ => bail!("unparsed line before the first path: '{line}'"),
            }
        }
    }
    ensure!(units == 1, "the report holds {units} time units, not one");
    ensure!(sections.len() == queries.len(), "{} paths reported for {} queries", sections.len(), queries.len());
    let mut paths = Vec::new();
    for (query, (marker, lines)) in queries.iter().zip(&sections) {
        let expected = query.marker();
        ensure!(*marker == expected["sard-path ".len()..], "path '{marker}' where '{expected}' was due");
        let points = parse_path(lines, query).with_context(|| format!("the path of '{marker}'"))?;
        paths.push(points);
    }
    Ok(paths)
}

/// One `report_checks` path, held to its query.
fn parse_path(lines: &[&str], query: &Query) -> Result<Vec<Point>> {
    #[derive(PartialEq)]
    enum Part {
        Head,
        Points,
        Tail,
    }
    let mut part = Part::Head;
    let mut points: Vec<Point> = Vec::new();
    let mut start_edge = None;
    let (mut start, mut kind, mut arrival) = (false, false, None);
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match part {
            Part::Head => match words[..] {
                [] => {}
                ["Startpoint:", port, "(input", "port)"] if port == INPUT => start = true,
                ["Endpoint:", ..] => {}
                ["Path", "Group:", "unconstrained"] => {}
                ["Path", "Type:", path_type] => {
                    ensure!(path_type == query.timing.path_delay(), "a {path_type} path where {} was asked", query.timing.path_delay());
                    kind = true;
                }
                ["Delay", "Time", "Description"] => {}
                [dashes] if dashes.chars().all(|c| c == '-') => part = Part::Points,
                _ => bail!("unparsed line '{line}'"),
            },
            Part::Points => {
                let number = |word: &str| -> Result<f64> {
                    let value: f64 = word.parse().with_context(|| format!("no number in '{}'", line.trim()))?;
                    ensure!(value.is_finite(), "no finite number in '{}'", line.trim());
                    Ok(value)
                };
                match words[..] {
                    [delay, time, edge, "input", "external", "delay"] => {
                        ensure!(points.is_empty() && start_edge.is_none(), "an input external delay inside the path");
                        number(delay)?;
                        number(time)?;
                        start_edge = Some(edge_of(edge, line)?);
                    }
                    [time, "data", "arrival", "time"] => {
                        arrival = Some(number(time)?);
                        part = Part::Tail;
                    }
                    [delay, time, edge, pin, cell] if cell.starts_with('(') && cell.ends_with(')') => {
                        points.push(Point { pin: pin.to_string(), rising: edge_of(edge, line)?, delay_ns: number(delay)?, time_ns: number(time)? })
                    }
                    _ => bail!("unparsed line '{line}'"),
                }
            }
            Part::Tail => match words[..] {
                [] | ["(Path", "is", "unconstrained)"] => {}
                [dashes] if dashes.chars().all(|c| c == '-') => {}
                _ => bail!("unparsed line '{line}'"),
            },
        }
    }
    ensure!(start && kind, "no path from port {INPUT} was reported");
    let arrival = arrival.context("the path has no data arrival time")?;
    let rising = query.edge == InputEdge::Rise;
    ensure!(start_edge == Some(rising), "the path does not start on a {} input edge", query.edge.word());
    let first = points.first().context("the path has no pins")?;
    ensure!(first.pin == INPUT && first.rising == rising, "the path starts at {}, not at port {INPUT} on its {} edge", first.pin, query.edge.word());
    ensure!(points.iter().filter(|point| point.pin == query.through).count() == 1, "the path passes {} other than once", query.through);
    let last = points.last().unwrap();
    // both print one value to six digits
    ensure!((last.time_ns - arrival).abs() <= 1.5e-6, "the data arrival time {arrival} is not the last pin's {}", last.time_ns);
    Ok(points)
}

fn edge_of(word: &str, line: &str) -> Result<bool> {
    match word {
        "^" => Ok(true),
        "v" => Ok(false),
        _ => bail!("no edge in '{}'", line.trim()),
    }
}

/// A query through each chain's receiver input, for each input edge and side: its path passes
/// every tap of the chain.
pub fn chain_queries(chains: &[Chain], timings: &[Timing], input: &str) -> Vec<Query> {
    let mut queries = Vec::new();
    for chain in chains {
        for edge in INPUT_EDGES {
            for timing in timings {
                queries.push(Query { through: tap_pin(*chain, chain.stages(), input), edge, timing: *timing });
            }
        }
    }
    queries
}

/// The arrival at every depth 1 to `stages()` of each queried chain: the time of the tapped pin on
/// its path, which must have turned its edge once at each stage before it.
pub fn chain_arrivals(report: &str, chains: &[Chain], timings: &[Timing], input: &str) -> Result<Arrivals> {
    let queries = chain_queries(chains, timings, input);
    let paths = parse_paths(report, &queries)?;
    let mut arrivals = Arrivals::new();
    for (query, points) in queries.iter().zip(paths) {
        let chain = *chains.iter().find(|chain| tap_pin(**chain, chain.stages(), input) == query.through).context("a query off the chains")?;
        for depth in 1..=chain.stages() {
            let pin = tap_pin(chain, depth, input);
            let mut found = points.iter().filter(|point| point.pin == pin);
            let point = found.next().with_context(|| format!("the path of {} lacks {pin}", query.through))?;
            ensure!(found.next().is_none(), "the path of {} passes {pin} twice", query.through);
            let rising = (query.edge == InputEdge::Rise) == (depth % 2 == 0);
            ensure!(point.rising == rising, "{pin} {} on a {} input edge after {depth} inverting stages", if point.rising { "rises" } else { "falls" }, query.edge.word());
            arrivals.insert((chain, depth, query.edge, query.timing), point.time_ns);
        }
    }
    Ok(arrivals)
}

fn design<'a>(liberty: &'a Path, verilog: &'a Path, spef: &'a Path, deck: Deck, input_slew_ns: f64) -> Design<'a> {
    Design { liberty, verilog, spef: Some(spef), top: top(deck), input_slew_ns }
}

/// OpenSTA's nominal arrival at every depth of a deck's chains, for a rising and a falling input
/// (late side only: without derates the early side is the same), run in `folder` with the deck's
/// netlist written there.
pub fn nominal(folder: &Path, liberty: &Path, wire: &Network, stage_cell: &StageCell, input_slew_ns: f64, deck: Deck) -> Result<Arrivals> {
    write_chains(folder, wire, stage_cell, deck)?;
    let liberty = liberty.canonicalize().with_context(|| format!("no Liberty {}", liberty.display()))?;
    let (verilog, spef) = (format!("{}.v", stem(deck)), format!("{}.spef", stem(deck)));
    let design = design(&liberty, Path::new(&verilog), Path::new(&spef), deck, input_slew_ns);
    let timings = [Timing::Late];
    let name = format!("{}-nominal", stem(deck));
    let report = crate::opensta::run(folder, &name, &sta_script(&design, None, &chain_queries(deck.chains(), &timings, &stage_cell.input)))?;
    chain_arrivals(&report, deck.chains(), &timings, &stage_cell.input).with_context(|| format!("see {}", folder.join(format!("{name}.log")).display()))
}

/// One derated OpenSTA run: its name, the file its derate script is written to, the deck and
/// the chains it reports, and the depths the script derates by.
pub struct Derated<'a> {
    pub name: &'a str,
    pub script: &'a str,
    pub deck: Deck,
    pub chains: &'a [Chain],
    pub depths: &'a Depths,
}

/// OpenSTA's early and late arrivals at every depth of the run's chains, for a rising and a
/// falling input, with the derate script of `derates` by the run's depths sourced after reading
/// the design.
pub fn check(folder: &Path, liberty: &Path, wire: &Network, stage_cell: &StageCell, input_slew_ns: f64, run: &Derated, derates: &Derates) -> Result<Arrivals> {
    let Derated { name, script: script_name, deck, chains, depths } = *run;
    write_chains(folder, wire, stage_cell, deck)?;
    let library = liberty.file_stem().and_then(|stem| stem.to_str()).context("a Liberty path without a name")?;
    std::fs::write(folder.join(script_name), derate_script(depths, derates, library)?)?;
    let liberty = liberty.canonicalize().with_context(|| format!("no Liberty {}", liberty.display()))?;
    let (verilog, spef) = (format!("{}.v", stem(deck)), format!("{}.spef", stem(deck)));
    let design = design(&liberty, Path::new(&verilog), Path::new(&spef), deck, input_slew_ns);
    let timings = [Timing::Early, Timing::Late];
    let script = sta_script(&design, Some(Path::new(script_name)), &chain_queries(chains, &timings, &stage_cell.input));
    let report = crate::opensta::run(folder, name, &script)?;
    chain_arrivals(&report, chains, &timings, &stage_cell.input).with_context(|| format!("see {}", folder.join(format!("{name}.log")).display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fmt::Write;
    use std::path::PathBuf;

    use crate::aocv::CHAINS;
    use crate::aocv::netlist::testing::{inverter, small_wire};
    use crate::aocv::netlist::{Endpoints, chain_depths};

    const CELL: &str = "sky130_fd_sc_hd__clkinv_8";


    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn liberty() -> PathBuf {
        root().join("lib/sard_tt_025C_1v80_ramp.lib")
    }

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("sard-aocv-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }


    /// What OpenSTA printed for one query, as `sta_script` asks for it.
    const UNITS: &str = " time 1ns\n capacitance 1pF\n resistance 1kohm\n voltage 1v\n current 1mA\n power 1nW\n distance 1um\n";
    const PATH: &str = "\
sard-path u3/A rise max
Startpoint: in (input port)
Endpoint: u3/Y (internal pin)
Path Group: unconstrained
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 ^ input external delay
   0.000000    0.000000 ^ in (in)
   0.000000    0.000000 ^ u1/A (sky130_fd_sc_hd__clkinv_8)
   0.058965    0.058965 v u1/Y (sky130_fd_sc_hd__clkinv_8)
   0.006000    0.064965 v u2/A (sky130_fd_sc_hd__clkinv_8)
   0.043833    0.108798 ^ u2/Y (sky130_fd_sc_hd__clkinv_8)
   0.000000    0.108798 ^ u3/A (sky130_fd_sc_hd__clkinv_8)
   0.022778    0.131576 v u3/Y (sky130_fd_sc_hd__clkinv_8)
               0.131576   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)


";

    fn query(through: &str, edge: InputEdge, timing: Timing) -> Query {
        Query { through: through.into(), edge, timing }
    }

    #[test]
    fn a_reported_path_pin_by_pin() {
        let queries = [query("u3/A", InputEdge::Rise, Timing::Late)];
        let paths = parse_paths(&format!("{UNITS}{PATH}"), &queries).unwrap();
        let points = &paths[0];
        assert_eq!(points.iter().map(|point| point.pin.as_str()).collect::<Vec<_>>(), ["in", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y"]);
        assert_eq!(points[3], Point { pin: "u2/A".into(), rising: false, delay_ns: 0.006, time_ns: 0.064965 });
        assert!(points[4].rising);
    }

    #[test]
    fn garbled_or_missing_reports_fail() {
        let queries = [query("u3/A", InputEdge::Rise, Timing::Late)];
        let fails = |text: String, why: &str| assert!(parse_paths(&text, &queries).is_err(), "{why}");
        fails(format!("{UNITS}Warning 1: chains.spef line 9, pin f2/A not found.\n{PATH}"), "a warning");
        fails(PATH.to_string(), "no units");
        fails(format!("{}{PATH}", UNITS.replace("1ns", "1ps")), "picoseconds");
        fails(format!("{UNITS}{UNITS}{PATH}"), "units twice");
        fails(format!("{UNITS}read a file\n{PATH}"), "an unknown line before the paths");
        fails(UNITS.to_string(), "no path");
        fails(format!("{UNITS}{PATH}{PATH}"), "a path too many");
        fails(format!("{UNITS}sard-path u3/A rise max\nNo paths found.\n"), "no path found");
        fails(format!("{UNITS}{}", PATH.replace("u3/A rise max", "u3/A fall max")), "the marker of another query");
        fails(format!("{UNITS}{}", PATH.replace("Path Type: max", "Path Type: min")), "a min path for a max query");
        fails(format!("{UNITS}{}", PATH.replace("^ input external delay", "v input external delay")), "a falling start");
        fails(format!("{UNITS}{}", PATH.replace("^ in (in)", "v in (in)")), "a falling port");
        fails(format!("{UNITS}{}", PATH.replace("0.058965    0.058965", "0.058965    x")), "a garbled time");
        fails(format!("{UNITS}{}", PATH.replace("0.058965    0.058965", "0.058965    NaN")), "a time that is not finite");
        fails(format!("{UNITS}{}", PATH.replace("v u2/A", "~ u2/A")), "no edge");
        fails(format!("{UNITS}{}", PATH.replace("u3/A (", "u4/A (")), "the path misses u3/A");
        fails(format!("{UNITS}{}", PATH.replace("0.131576   data", "0.131578   data")), "an arrival 2e-6 ns from the last pin's");
        fails(format!("{UNITS}{}", PATH.replace("0.131576   data", "0.131574   data")), "an arrival 2e-6 ns below the last pin's");
        assert!(parse_paths(&format!("{UNITS}{}", PATH.replace("0.131576   data", "0.131577   data")), &queries).is_ok(), "1e-6 ns is rounding");
        fails(format!("{UNITS}{}", PATH.replace("               0.131576   data arrival time\n", "")), "no data arrival time");
        fails(format!("{UNITS}{}", PATH.replace("Path Group: unconstrained", "Path Group: clk")), "another path group");
        fails(format!("{UNITS}{}", PATH.replace("(Path is unconstrained)", "slack (MET)")), "an unknown line after the path");
        fails(format!("{UNITS}{}", PATH.replace("Startpoint: in (input port)", "Startpoint: u1 (internal pin)")), "another startpoint");
    }

    #[test]
    fn arrivals_of_each_depth_and_their_edges() {
        // made-up reports of the check chain, 0.1 ns a stage on a rising and 0.2 ns on a falling
        // input: depth k is the time at stage k + 1's A
        let chain = Chain::Check;
        let mut text = UNITS.to_string();
        let queries = chain_queries(&[chain], &[Timing::Late], "A");
        assert_eq!(queries.iter().map(Query::marker).collect::<Vec<_>>(), ["sard-path c13/A rise max", "sard-path c13/A fall max"]);
        for query in &queries {
            let rising = query.edge == InputEdge::Rise;
            writeln!(text, "{}\nStartpoint: in (input port)\nPath Type: max\n{}", query.marker(), "-".repeat(20)).unwrap();
            let edge = |rises: bool| if rises { "^" } else { "v" };
            writeln!(text, "   0.000000    0.000000 {} input external delay", edge(rising)).unwrap();
            writeln!(text, "   0.000000    0.000000 {} in (in)", edge(rising)).unwrap();
            let mut time = 0.0;
            for stage in 1..=chain.stages() + 1 {
                let rises_at_input = rising == (stage % 2 == 1);
                writeln!(text, "   0.010000 {time:10.6} {} c{stage}/A (cell)", edge(rises_at_input)).unwrap();
                time += if rising { 0.1 } else { 0.2 };
                writeln!(text, "   0.090000 {time:10.6} {} c{stage}/Y (cell)", edge(!rises_at_input)).unwrap();
            }
            writeln!(text, "            {time:10.6}   data arrival time").unwrap();
        }
        let arrivals = chain_arrivals(&text, &[chain], &[Timing::Late], "A").unwrap();
        assert_eq!(arrivals.len(), 2 * chain.stages());
        assert!((arrivals[&(chain, 3, InputEdge::Rise, Timing::Late)] - 0.3).abs() < 1e-9);
        assert!((arrivals[&(chain, 12, InputEdge::Fall, Timing::Late)] - 2.4).abs() < 1e-9);

        // c4/A rises after three inverters on a falling input: written falling, it fails
        let swapped = text.replacen("v c4/A", "^ c4/A", 1);
        assert_ne!(swapped, text);
        assert!(chain_arrivals(&swapped, &[chain], &[Timing::Late], "A").is_err());
        let missing = text.replacen("c7/A (cell)", "c7/B (cell)", 1);
        assert!(chain_arrivals(&missing, &[chain], &[Timing::Late], "A").is_err());
        assert!(chain_arrivals(&text, &[chain], &[Timing::Early], "A").is_err(), "max paths for a min query");
    }




    /// u1 into u2 over a wire; cells at depth 1 and the net at depth 2, whose factors are 1.1 and
    /// 1.3 early and late, so the derated arrival at u2/Y is 1.1 x (u1 + u2) + 1.3 x wire from
    /// the delays of the nominal run.
    #[test]
    fn derates_on_two_inverters_against_a_hand_calculation() {
        let folder = folder("two");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::copy(root().join("tests/cases/aocv/two_inverters.v"), folder.join("two_inverters.v")).unwrap();
        let cells = [("u1".to_string(), CELL.to_string()), ("u2".to_string(), CELL.to_string())];
        std::fs::write(folder.join("two.spef"), crate::wires::spef::write_nets(&[crate::wires::fold_outside(&small_wire(), &[])], "two_inverters", &cells).unwrap()).unwrap();
        let mut derates = Derates::flat(1.3, 1.3);
        derates.early[0] = 1.1;
        derates.late[0] = 1.1;
        let depths = Depths {
            instances: BTreeMap::from([("u1".to_string(), 1), ("u2".to_string(), 1)]),
            nets: BTreeMap::from([("w".to_string(), 2)]),
        };
        std::fs::write(folder.join("derates.tcl"), derate_script(&depths, &derates, "sard_tt_025C_1v80_ramp").unwrap()).unwrap();
        let liberty = liberty();
        let design = Design { liberty: &liberty, verilog: Path::new("two_inverters.v"), spef: Some(Path::new("two.spef")), top: "two_inverters", input_slew_ns: 0.1 };
        let queries: Vec<Query> =
            INPUT_EDGES.iter().flat_map(|edge| [Timing::Early, Timing::Late].map(|timing| query("u2/A", *edge, timing))).collect();
        let nominal = crate::opensta::run(&folder, "nominal", &sta_script(&design, None, &queries)).and_then(|text| parse_paths(&text, &queries));
        let derated = crate::opensta::run(&folder, "derated", &sta_script(&design, Some(Path::new("derates.tcl")), &queries)).and_then(|text| parse_paths(&text, &queries));
        let script = std::fs::read_to_string(folder.join("derated.tcl")).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        let (nominal, derated) = (nominal.unwrap(), derated.unwrap());
        assert!(script.contains("\nsource {derates.tcl}\nputs \"sard-path u2/A rise min\"\n"), "{script}");

        let delay = |points: &[Point], pin: &str| points.iter().find(|point| point.pin == pin).unwrap().delay_ns;
        for ((query, plain), timed) in queries.iter().zip(&nominal).zip(&derated) {
            let (u1, wire, u2) = (delay(plain, "u1/Y"), delay(plain, "u2/A"), delay(plain, "u2/Y"));
            // the wire's delay must differ enough from the cells' that factors swapped between
            // them would miss by far more than the rounding of six digits
            assert!(wire > 0.001 && u1 + u2 - wire > 0.05, "{query:?}: {u1} {wire} {u2}");
            let by_hand = 1.1 * (u1 + u2) + 1.3 * wire;
            let arrival = timed.last().unwrap().time_ns;
            assert!((arrival - by_hand).abs() < 5e-6, "{query:?}: OpenSTA {arrival} ns, by hand {by_hand} ns");
            assert!((arrival - (1.3 * (u1 + u2) + 1.1 * wire)).abs() > 0.01);
            assert!((delay(timed, "u2/A") - 1.3 * wire).abs() < 2e-6, "{query:?}");
        }
    }

    /// The chains' SPEF of a made-up wire: OpenSTA reads it without a word, annotates every
    /// driver but the input port and the receivers' open outputs, and the arrival grows with
    /// depth, the same on both chains up to the check chain's end.
    #[test]
    fn opensta_reads_the_chains_and_arrival_grows_with_depth() {
        let folder = folder("chains");
        let arrivals = nominal(&folder, &liberty(), &small_wire(), &inverter(), 0.1, Deck::Chains);
        let shared = nominal(&folder, &liberty(), &small_wire(), &inverter(), 0.1, Deck::Shared);
        let shared_annotation = crate::opensta::run(&folder, "shared-annotation", &"read_liberty {LIB}\nread_verilog shared.v\nlink_design aocv_shared\nread_spef shared.spef\nreport_parasitic_annotation -report_unannotated\n".replace("LIB", &liberty().display().to_string()));
        let script = "read_liberty {LIB}\nread_verilog chains.v\nlink_design aocv_chains\nread_spef chains.spef\nreport_parasitic_annotation -report_unannotated\n";
        let annotation = crate::opensta::run(&folder, "annotation", &script.replace("LIB", &liberty().display().to_string()));
        std::fs::remove_dir_all(&folder).unwrap();
        let (arrivals, annotation, shared, shared_annotation) = (arrivals.unwrap(), annotation.unwrap(), shared.unwrap(), shared_annotation.unwrap());
        assert!(shared_annotation.contains("Found 0 partially unannotated drivers."), "{shared_annotation}");
        assert!(!shared_annotation.to_lowercase().contains("warning"), "{shared_annotation}");
        // the shared instance drives twice the wire, so it is slower than a chain's first stage
        // and the same on both paths
        for edge in INPUT_EDGES {
            let first = arrivals[&(Chain::Fit, 1, edge, Timing::Late)];
            assert!(shared[&(Chain::Short, 1, edge, Timing::Late)] > first + 0.005, "{edge:?}");
            assert_eq!(shared[&(Chain::Short, 1, edge, Timing::Late)], shared[&(Chain::Long, 1, edge, Timing::Late)]);
            assert!(shared[&(Chain::Long, 16, edge, Timing::Late)] > shared[&(Chain::Short, 2, edge, Timing::Late)] + 0.5);
        }
        assert!(!annotation.to_lowercase().contains("warning") && !annotation.to_lowercase().contains("error"), "{annotation}");
        let unannotated: Vec<&str> =
            annotation.lines().skip_while(|line| !line.contains("unannotated drivers")).skip(1).take_while(|line| line.starts_with(' ')).map(str::trim).collect();
        assert_eq!(unannotated, ["in", "c13/Y", "f17/Y"], "{annotation}");
        assert!(annotation.contains("Found 0 partially unannotated drivers."), "{annotation}");

        assert_eq!(arrivals.len(), 2 * (16 + 12));
        for chain in CHAINS {
            for edge in INPUT_EDGES {
                let at = |depth: usize| arrivals[&(chain, depth, edge, Timing::Late)];
                assert!(at(1) > 0.0);
                for depth in 2..=chain.stages() {
                    assert!(at(depth) > at(depth - 1) + 0.01, "{chain:?} {edge:?} depth {depth}: {} after {}", at(depth), at(depth - 1));
                }
                for depth in 1..=Chain::Check.stages() {
                    assert_eq!(at(depth), arrivals[&(Chain::Check, depth, edge, Timing::Late)]);
                }
            }
        }
    }

    /// The check run with flat factors: every tap of the check chain, early and late, is the
    /// nominal arrival times its factor.
    #[test]
    fn the_check_scales_the_nominal_arrival() {
        let folder = folder("check");
        let plain = nominal(&folder, &liberty(), &small_wire(), &inverter(), 0.1, Deck::Chains);
        let depths = chain_depths(&inverter(), &CHAINS, Endpoints::Taps).unwrap();
        let run = Derated { name: "check", script: "derates.tcl", deck: Deck::Chains, chains: &[Chain::Check], depths: &depths };
        let checked = check(&folder, &liberty(), &small_wire(), &inverter(), 0.1, &run, &Derates::flat(0.9, 1.2));
        std::fs::remove_dir_all(&folder).unwrap();
        let (plain, checked) = (plain.unwrap(), checked.unwrap());
        assert_eq!(checked.len(), 12 * 2 * 2);
        for ((chain, depth, edge, timing), arrival) in &checked {
            assert_eq!(*chain, Chain::Check);
            let factor = if *timing == Timing::Early { 0.9 } else { 1.2 };
            let expected = factor * plain[&(*chain, *depth, *edge, Timing::Late)];
            assert!((arrival - expected).abs() < 2e-5, "{chain:?} {depth} {edge:?} {timing:?}: {arrival} against {expected}");
        }
        assert!(check(&folder, &root().join("no.lib"), &small_wire(), &inverter(), 0.1, &run, &Derates::flat(0.9, 1.2)).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }
}
