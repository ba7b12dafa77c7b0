use super::depth::{Instance, Netlist};
use super::script::Derates;
use super::sta::{Design, Point, Query, Timing, parse_paths, sta_script};
use super::{INPUT_EDGES, InputEdge};
use anyhow::{Context, Result, ensure};
use std::collections::BTreeMap;
use std::path::Path;

/// Allowance for the six-digit rounding of the report, per arc summed and once more for the start
/// and end times.
const ROUNDING_NS: f64 = 1e-6;

const TIMINGS: [Timing; 2] = [Timing::Early, Timing::Late];

/// One endpoint's path from the input port on `edge`, retimed with the factor of its own depth;
/// arrivals in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct Retimed {
    pub endpoint: String,
    pub edge: InputEdge,
    pub timing: Timing,
    pub depth: usize,
    pub factor: f64,
    pub nominal_ns: f64,
    pub retimed_ns: f64,
}

// DEPTH

/// The netlist's instances by name.
fn index(netlist: &Netlist) -> BTreeMap<&str, &Instance> {
    netlist.instances.iter().map(|instance| (instance.name.as_str(), instance)).collect()
}

/// Where the path passes `endpoint`, which it must do exactly once.
fn endpoint_index(points: &[Point], endpoint: &str) -> Result<usize> {
    let mut found = points.iter().enumerate().filter(|(_, point)| point.pin == endpoint).map(|(index, _)| index);
    let index = found.next().with_context(|| format!("the path does not pass {endpoint}"))?;
    ensure!(found.next().is_none(), "the path passes {endpoint} more than once");
    Ok(index)
}

/// The cell stages of a reported path up to `endpoint`: the instance output pins it passes up to
/// and including the endpoint, so an endpoint on an output pin counts its own instance, as
/// `depth::depths` counts it. Every pin of the path must be a port or a pin of an instance of
/// `netlist`. A path that passes the endpoint other than once, or reaches it through no stage,
/// fails.
fn depth_in(points: &[Point], endpoint: &str, netlist: &Netlist, instances: &BTreeMap<&str, &Instance>) -> Result<usize> {
    let end = endpoint_index(points, endpoint)?;
    let mut depth = 0;
    for (index, point) in points.iter().enumerate() {
        let Some((name, pin)) = point.pin.rsplit_once('/') else {
            ensure!(netlist.inputs.contains(&point.pin) || netlist.outputs.contains(&point.pin), "the path passes {}, which is neither a port nor an instance pin", point.pin);
            continue;
        };
        let instance = instances.get(name).with_context(|| format!("the path passes {}, and {name} is not an instance of the netlist", point.pin))?;
        let output = instance.outputs.iter().any(|(output, _)| output == pin);
        ensure!(output || instance.inputs.iter().any(|(input, _)| input == pin), "instance {name} has no pin {pin}");
        if output && index <= end {
            depth += 1;
        }
    }
    ensure!(depth > 0, "the path reaches {endpoint} through no cell stage");
    Ok(depth)
}

// RETIMING

/// The arrival at `endpoint` with every arc delay up to and including it scaled by the `timing`
/// factor of the path's own depth (`Derates::at`). The arrival before the first pin, an input
/// external delay, is not scaled. The nominal arcs must add up to the endpoint's reported time
/// within the rounding of the report, or the report is taken as garbled and fails.
fn retime_in(points: &[Point], endpoint: &str, netlist: &Netlist, instances: &BTreeMap<&str, &Instance>, derates: &Derates, timing: Timing) -> Result<Retimed> {
    let depth = depth_in(points, endpoint, netlist, instances)?;
    let (early, late) = derates.at(depth)?;
    let factor = if timing == Timing::Early { early } else { late };
    let first = &points[0];
    ensure!(netlist.inputs.contains(&first.pin), "the path starts at {}, not at a primary input", first.pin);
    let edge = if first.rising { InputEdge::Rise } else { InputEdge::Fall };

    // arcs against the reported times
    let end = endpoint_index(points, endpoint)?;
    let start_ns = first.time_ns - first.delay_ns;
    let arcs_ns: f64 = points[..=end].iter().map(|point| point.delay_ns).sum();
    let nominal_ns = points[end].time_ns;
    let gap = start_ns + arcs_ns - nominal_ns;
    let allowed = ROUNDING_NS * (end + 2) as f64;
    ensure!(gap.abs() <= allowed, "the arcs up to {endpoint} add to {arcs_ns} ns after a start at {start_ns} ns, {gap:.3e} ns off its time {nominal_ns} ns");

    // Leave the input external delay unscaled because it is no arc of the design.
    Ok(Retimed { endpoint: endpoint.to_string(), edge, timing, depth, factor, nominal_ns, retimed_ns: start_ns + factor * arcs_ns })
}

// OPENSTA

/// For each endpoint, input edge and side, the worst path from the input port through it: early
/// is OpenSTA's min path, late its max path.
pub fn endpoint_queries(endpoints: &[String]) -> Vec<Query> {
    let mut queries = Vec::new();
    for endpoint in endpoints {
        for edge in INPUT_EDGES {
            for timing in TIMINGS {
                queries.push(Query { through: endpoint.clone(), edge, timing });
            }
        }
    }
    queries
}

/// Runs OpenSTA on the nominal design, without derates, in `folder` as `NAME.tcl`, and retimes
/// the path of each of `endpoint_queries(endpoints)`, in that order.
pub fn retime_endpoints(folder: &Path, name: &str, design: &Design, netlist: &Netlist, endpoints: &[String], derates: &Derates) -> Result<Vec<Retimed>> {
    let queries = endpoint_queries(endpoints);
    let report = crate::opensta::run(folder, name, &sta_script(design, None, &queries))?;
    let log = folder.join(format!("{name}.log"));
    let paths = parse_paths(&report, &queries).with_context(|| format!("see {}", log.display()))?;
    let instances = index(netlist);
    let mut retimed = Vec::new();
    for (query, points) in queries.iter().zip(&paths) {
        let found = retime_in(points, &query.through, netlist, &instances, derates, query.timing)
            .with_context(|| format!("the {} path through {} from a {} input, see {}", query.timing.path_delay(), query.through, query.edge.word(), log.display()))?;
        ensure!(found.edge == query.edge, "the path through {} starts on the wrong edge", query.through);
        retimed.push(found);
    }
    Ok(retimed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::aocv::depth::Depths;
    use crate::aocv::script::{DEPTHS, derate_script};
    use crate::aocv::netlist::testing::{self, small_wire};
    use crate::aocv::netlist::{Endpoints, chain_depths, chains_netlist, write_chains};
    use crate::aocv::{CHAINS, Deck};
    use std::path::PathBuf;

    const CELL: &str = "sky130_fd_sc_hd__clkinv_8";

    const UNITS: &str = " time 1ns\n capacitance 1pF\n";

    /// A max path from a rising input through u1, u2 and u3, after an input external delay of
    /// 0.05 ns.
    const PATH: &str = "\
sard-path u3/A rise max
Startpoint: in (input port)
Endpoint: u3/Y (internal pin)
Path Group: unconstrained
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.050000    0.050000 ^ input external delay
   0.000000    0.050000 ^ in (in)
   0.000000    0.050000 ^ u1/A (sky130_fd_sc_hd__clkinv_8)
   0.058965    0.108965 v u1/Y (sky130_fd_sc_hd__clkinv_8)
   0.006000    0.114965 v u2/A (sky130_fd_sc_hd__clkinv_8)
   0.043833    0.158798 ^ u2/Y (sky130_fd_sc_hd__clkinv_8)
   0.000000    0.158798 ^ u3/A (sky130_fd_sc_hd__clkinv_8)
   0.022778    0.181576 v u3/Y (sky130_fd_sc_hd__clkinv_8)
               0.181576   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)
";

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn path_depth(points: &[Point], endpoint: &str, netlist: &Netlist) -> Result<usize> {
        depth_in(points, endpoint, netlist, &index(netlist))
    }

    fn retime(points: &[Point], endpoint: &str, netlist: &Netlist, derates: &Derates, timing: Timing) -> Result<Retimed> {
        retime_in(points, endpoint, netlist, &index(netlist), derates, timing)
    }

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("sard-aocv-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    fn inverter(name: &str, input: &str, output: Option<&str>) -> Instance {
        Instance { name: name.into(), cell: CELL.into(), inputs: vec![("A".into(), input.into())], outputs: vec![("Y".into(), output.map(String::from))] }
    }

    fn three_inverters() -> Netlist {
        Netlist {
            inputs: vec!["in".into()],
            outputs: Vec::new(),
            instances: vec![inverter("u1", "in", Some("w1")), inverter("u2", "w1", Some("w2")), inverter("u3", "w2", None)],
        }
    }

    /// Early 1 - 0.01 x depth and late 1 + 0.02 x depth.
    fn derates() -> Derates {
        Derates {
            early: (1..=DEPTHS).map(|depth| 1.0 - 0.01 * depth as f64).collect(),
            late: (1..=DEPTHS).map(|depth| 1.0 + 0.02 * depth as f64).collect(),
        }
    }

    fn points(timing: Timing) -> Vec<Point> {
        let text = PATH.replace("rise max", &format!("rise {}", timing.path_delay())).replace("Type: max", &format!("Type: {}", timing.path_delay()));
        let query = Query { through: "u3/A".into(), edge: InputEdge::Rise, timing };
        parse_paths(&format!("{UNITS}{text}"), &[query]).unwrap().remove(0)
    }

    /// Arcs to u3/A add to 0.108798 ns over 2 stages, to u3/Y 0.131576 ns over 3, each after the
    /// 0.05 ns input external delay.
    #[test]
    fn a_path_retimed_by_hand() {
        let netlist = three_inverters();
        for (endpoint, timing, depth, factor, arrival) in [
            ("u3/A", Timing::Late, 2, 1.04, 0.05 + 1.04 * 0.108798),
            ("u3/A", Timing::Early, 2, 0.98, 0.05 + 0.98 * 0.108798),
            ("u3/Y", Timing::Late, 3, 1.06, 0.05 + 1.06 * 0.131576),
            ("u3/Y", Timing::Early, 3, 0.97, 0.05 + 0.97 * 0.131576),
        ] {
            let found = retime(&points(timing), endpoint, &netlist, &derates(), timing).unwrap();
            assert_eq!((found.endpoint.as_str(), found.edge, found.timing, found.depth), (endpoint, InputEdge::Rise, timing, depth));
            assert_eq!(found.factor, factor);
            assert!((found.nominal_ns - if depth == 2 { 0.158798 } else { 0.181576 }).abs() < 1e-12);
            assert!((found.retimed_ns - arrival).abs() < 1e-9, "{endpoint} {timing:?}: {} ns against {arrival} ns", found.retimed_ns);
        }

        // a depth off by one, early and late swapped, or the external delay scaled would miss
        let late = retime(&points(Timing::Late), "u3/A", &netlist, &derates(), Timing::Late).unwrap().retimed_ns;
        assert!((late - 0.16314992).abs() < 1e-9);
        for wrong in [0.05 + 1.02 * 0.108798, 0.05 + 1.06 * 0.108798, 0.05 + 0.98 * 0.108798, 1.04 * 0.158798] {
            assert!((late - wrong).abs() > 1e-3, "{wrong}");
        }
    }

    #[test]
    fn depth_counts_the_stages_up_to_the_endpoint() {
        let netlist = three_inverters();
        let path = points(Timing::Late);
        assert_eq!(path_depth(&path, "u2/A", &netlist).unwrap(), 1);
        assert_eq!(path_depth(&path, "u3/A", &netlist).unwrap(), 2);
        assert_eq!(path_depth(&path, "u3/Y", &netlist).unwrap(), 3);

        assert!(path_depth(&path, "u4/A", &netlist).is_err(), "a path that misses the endpoint");
        let mut twice = path.clone();
        twice.insert(5, path[3].clone());
        assert!(path_depth(&twice, "u2/A", &netlist).is_err(), "a path that passes the endpoint twice");
        let mut unknown = path.clone();
        unknown[4].pin = "x2/Y".into();
        assert!(path_depth(&unknown, "u3/A", &netlist).is_err(), "an instance not in the netlist");
        let mut no_pin = path.clone();
        no_pin[4].pin = "u2/Z".into();
        assert!(path_depth(&no_pin, "u3/A", &netlist).is_err(), "a pin the instance lacks");
        assert!(path_depth(&path, "in", &netlist).is_err(), "the input port");
        assert!(path_depth(&path, "u1/A", &netlist).is_err(), "no stage before u1/A");
        assert!(retime(&path, "in", &netlist, &derates(), Timing::Late).is_err());
    }

    #[test]
    fn a_garbled_report_fails() {
        let netlist = three_inverters();
        let path = points(Timing::Late);
        let mut garbled = path.clone();
        garbled[4].delay_ns += 1e-4;
        assert!(retime(&garbled, "u3/A", &netlist, &derates(), Timing::Late).is_err(), "arcs 1e-4 ns over the endpoint time");
        let mut late = path.clone();
        late[5].time_ns += 1e-4;
        assert!(retime(&late, "u3/A", &netlist, &derates(), Timing::Late).is_err(), "an endpoint time 1e-4 ns past the arcs");
        let mut rounded = path.clone();
        rounded[5].time_ns += 3e-6;
        assert!(retime(&rounded, "u3/A", &netlist, &derates(), Timing::Late).is_ok(), "3e-6 ns over six arcs is rounding");
    }


    /// OpenSTA's arrival at `endpoint`, early and late for each input edge, with every instance
    /// and net of the chains derated by the factors of `depth`.
    fn derated_by_opensta(folder: &Path, design: &Design, endpoint: &str, depth: usize, derates: &Derates) -> Result<Vec<f64>> {
        let flat = chain_depths(&testing::inverter(), &CHAINS, Endpoints::Taps)?;
        let every = Depths {
            instances: flat.instances.keys().map(|name| (name.clone(), depth)).collect(),
            nets: flat.nets.keys().map(|name| (name.clone(), depth)).collect(),
        };
        let script = format!("depth{depth}.tcl");
        std::fs::write(folder.join(&script), derate_script(&every, derates, "sard_tt_025C_1v80_ramp")?)?;
        let queries = endpoint_queries(&[endpoint.to_string()]);
        let report = crate::opensta::run(folder, &format!("derated{depth}"), &sta_script(design, Some(Path::new(&script)), &queries))?;
        let paths = parse_paths(&report, &queries)?;
        paths.iter().map(|points| Ok(points[endpoint_index(points, endpoint)?].time_ns)).collect()
    }

    /// f2/A sits one stage from the input and c13/A twelve; each retimed arrival must be OpenSTA's
    /// own with the whole design derated by that depth's factors.
    #[test]
    fn retimed_arrivals_match_opensta_derated_by_the_endpoint_depth() {
        let folder = folder("paths");
        let derates = Derates {
            early: (1..=DEPTHS).map(|depth| 0.95 - 0.01 * depth as f64).collect(),
            late: (1..=DEPTHS).map(|depth| 1.05 + 0.015 * depth as f64).collect(),
        };
        let endpoints = ["f2/A".to_string(), "c13/A".to_string()];
        let liberty = root().join("lib/sard_tt_025C_1v80_ramp.lib");
        let design = Design { liberty: &liberty, verilog: Path::new("chains.v"), spef: Some(Path::new("chains.spef")), top: crate::aocv::netlist::top(Deck::Chains), input_slew_ns: 0.1 };
        let retimed = write_chains(&folder, &small_wire(), &testing::inverter(), Deck::Chains)
            .and_then(|_| retime_endpoints(&folder, "paths", &design, &chains_netlist(&testing::inverter(), &CHAINS), &endpoints, &derates));
        let by_opensta = [(&endpoints[0], 1), (&endpoints[1], 12)].map(|(endpoint, depth)| derated_by_opensta(&folder, &design, endpoint, depth, &derates));
        std::fs::remove_dir_all(&folder).unwrap();
        let retimed = retimed.unwrap();

        let queries = endpoint_queries(&endpoints);
        assert_eq!(retimed.len(), queries.len());
        let derated: Vec<f64> = by_opensta.into_iter().flat_map(|arrivals| arrivals.unwrap()).collect();
        for ((row, query), opensta) in retimed.iter().zip(&queries).zip(derated) {
            let depth = if query.through == "f2/A" { 1 } else { 12 };
            assert_eq!((row.endpoint.as_str(), row.edge, row.timing, row.depth), (query.through.as_str(), query.edge, query.timing, depth));
            let (early, late) = derates.at(depth).unwrap();
            let (next_early, next_late) = derates.at(depth + 1).unwrap();
            let (factor, next, other) = if row.timing == Timing::Early { (early, next_early, late) } else { (late, next_late, early) };
            assert_eq!(row.factor, factor);
            assert!(row.nominal_ns > 0.02, "{row:?}");
            assert!((row.retimed_ns - opensta).abs() < 2e-5, "{row:?}: OpenSTA {opensta} ns");
            // the next depth's factor or the other side's would miss by far more
            assert!((row.nominal_ns * next - opensta).abs() > 2e-4 && (row.nominal_ns * other - opensta).abs() > 2e-3, "{row:?}");
        }
    }
}
