use super::{ArcKind, Bench, CellSetup, Edge, EdgeTables, FIRST_ESTIMATE_S, INPUT_DELAY_S, Source, num};
use crate::liberty::table::Table;
use crate::function::{Sense, SideState, TruthTable};
use crate::runner::{Job, Measurements, Runner};
use crate::template::{self, Values};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

/// The points of a PWL source that holds `from` until the edge starts after `INPUT_DELAY_S`, moves
/// along the edge (seconds, share of the swing) and then holds `to`.
pub(super) fn source_points(edge: &[(f64, f64)], from: f64, to: f64) -> String {
    let mut points = vec![format!("0 {}", num(from))];
    points.extend(edge.iter().map(|(time, share)| format!("{} {}", num(INPUT_DELAY_S + time), num(from + share * (to - from)))));
    points.join(" ")
}

/// Indices of the five screening points: the four corners and the centre.
pub fn screen_points(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    let mut points = vec![(0, 0), (slews - 1, 0), (slews / 2, loads / 2), (0, loads - 1), (slews - 1, loads - 1)];
    points.dedup();
    points
}

/// Side states that are the slowest at one or more points; ties keep the first listed.
pub fn slowest_states(delays: &[(String, Vec<f64>)]) -> Result<Vec<String>> {
    let Some(first) = delays.first() else { bail!("no side state to choose from") };
    let points = first.1.len();
    if delays.iter().any(|(_, values)| values.len() != points) {
        bail!("side states were screened at different numbers of points");
    }
    let mut chosen: Vec<String> = Vec::new();
    for point in 0..points {
        let mut best = 0;
        for (index, (_, values)) in delays.iter().enumerate() {
            if !values[point].is_finite() {
                bail!("side state {} has no delay at screen point {point}", delays[index].0);
            }
            if values[point] > delays[best].1[point] {
                best = index;
            }
        }
        if !chosen.contains(&delays[best].0) {
            chosen.push(delays[best].0.clone());
        }
    }
    Ok(chosen)
}

/// Per point, the slowest delay over the candidates, with that candidate's transition.
pub fn slowest_per_point(candidates: &[(String, Table, Table)]) -> Result<EdgeTables> {
    let Some((_, first_delay, first_transition)) = candidates.first() else { bail!("no table to merge") };
    let mut delay = first_delay.clone();
    let mut transition = first_transition.clone();
    let mut states = vec![vec![candidates[0].0.clone(); delay.loads.len()]; delay.slews.len()];
    for (label, candidate_delay, candidate_transition) in &candidates[1..] {
        if candidate_delay.slews != delay.slews || candidate_delay.loads != delay.loads {
            bail!("side state {label} was run on another grid");
        }
        for i in 0..delay.slews.len() {
            for j in 0..delay.loads.len() {
                if candidate_delay.values[i][j] > delay.values[i][j] {
                    delay.values[i][j] = candidate_delay.values[i][j];
                    transition.values[i][j] = candidate_transition.values[i][j];
                    states[i][j] = label.clone();
                }
            }
        }
    }
    Ok(EdgeTables { delay, transition, states })
}

/// Name of a grid point of one input edge in measurement and variable names.
pub(super) fn point_id(edge: Edge, i: usize, j: usize) -> String {
    let letter = match edge {
        Edge::Rise => 'r',
        Edge::Fall => 'f',
    };
    format!("{letter}_{i}_{j}")
}

pub(super) fn edge_levels(edge: Edge, vdd: f64) -> (f64, f64) {
    match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    }
}

pub(crate) fn side_sources(state: &SideState, vdd: f64) -> String {
    state
        .levels
        .iter()
        .map(|(pin, high)| format!("v_{} {pin} 0 {}", pin.to_lowercase(), num(if *high { vdd } else { 0.0 })))
        .collect::<Vec<_>>()
        .join("\n")
}

pub(super) fn supplies(ports: &[String], vdd: f64) -> Result<(String, Vec<String>)> {
    let mut lines = Vec::new();
    let mut signals = Vec::new();
    for port in ports {
        match port.as_str() {
            "VPWR" | "VPB" => lines.push(format!("v{} {port} 0 {}", port.to_lowercase(), num(vdd))),
            "VGND" | "VNB" => lines.push(format!("v{} {port} 0 0", port.to_lowercase())),
            _ => signals.push(port.clone()),
        }
    }
    Ok((lines.join("\n"), signals))
}

/// One input edge under one side state, over a list of grid points.
#[derive(Clone)]
pub(super) struct ArcJob {
    pub input: String,
    pub output: String,
    pub state: SideState,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub kind: ArcKind,
    pub points: Vec<(usize, usize)>,
}

impl<'a> Bench<'a> {
    pub(crate) fn header_values(&self, cell: &CellSetup) -> Result<Values> {
        let (supply_lines, signals) = supplies(&cell.ports, self.corner.vdd)?;
        for signal in &signals {
            if !cell.inputs.contains(signal) && !cell.outputs.contains(signal) && !cell.idle_outputs.contains(signal) {
                bail!("port {signal} of {} is neither an input nor an output in its cell table", cell.name);
            }
        }
        Ok(Values::from([
            ("cell", cell.name.clone()),
            ("model_library", self.model_library.display().to_string()),
            ("section", self.corner.section.clone()),
            ("netlist", cell.netlist.display().to_string()),
            ("temp", format!("{}", self.corner.temp)),
            ("supplies", supply_lines),
            ("ports", cell.ports.join(" ")),
        ]))
    }

    pub(super) fn arc_values(&self, cell: &CellSetup, arc: &ArcJob) -> Result<Values> {
        let mut values = self.header_values(cell)?;
        values.insert("input", arc.input.clone());
        values.insert("output", arc.output.clone());
        values.insert("edge", arc.input_edge.word().to_string());
        values.insert("state", arc.state.label());
        values.insert("sides", side_sources(&arc.state, self.corner.vdd));
        Ok(values)
    }

    /// One deck for the segments of one input, output and side state, each an input edge.
    pub(super) fn arc_job(&self, cell: &CellSetup, segments: &[&ArcJob], label: &str) -> Result<Job> {
        let Some(first) = segments.first() else { bail!("an arc deck needs at least one input edge") };
        if segments.iter().any(|arc| {
            arc.input != first.input || arc.output != first.output || arc.state != first.state || arc.kind != first.kind
        }) {
            bail!("segments of one deck must share input, output, side state and arc kind");
        }
        let cell = &cell.for_output(&first.output);
        let mut values = self.arc_values(cell, first)?;
        let stanza = template::load(self.templates, "spice/arc_point.sp")?;
        let mut points = Vec::new();
        let mut measures = Vec::new();
        for arc in segments {
            self.arc_points(cell, arc, &stanza, &mut points, &mut measures)?;
        }
        let edges: Vec<&str> = segments.iter().map(|arc| arc.input_edge.word()).collect();
        let (from, _) = edge_levels(first.input_edge, self.corner.vdd);
        values.insert("edge", edges.join(" and "));
        values.insert("v_from", num(from));
        values.insert("first_estimate", num(FIRST_ESTIMATE_S));
        values.insert("points", points.join("\n"));

        // an output that is being enabled starts at the other rail
        let initial = match (first.kind, first.output_edge) {
            (ArcKind::Enable, Edge::Rise) => format!(".ic v({}) = 0", first.output),
            (ArcKind::Enable, Edge::Fall) => format!(".ic v({}) = {}", first.output, num(self.corner.vdd)),
            _ => String::new(),
        };
        values.insert("initial", initial);
        let deck = template::render(&template::load(self.templates, "spice/arc.sp")?, &values)?;
        let name = format!("{}/{}->{}/{}/{}/{label}", cell.name, first.input, first.output, edges.join("+"), first.state.label());
        Ok(Job { name, deck, measures })
    }

    /// Control stanzas of one input edge, each point's stop time bounded by an earlier point.
    pub(super) fn arc_points(
        &self,
        cell: &CellSetup,
        arc: &ArcJob,
        stanza: &str,
        points: &mut Vec<String>,
        measures: &mut Vec<String>,
    ) -> Result<()> {
        let header = self.header;
        let vdd = self.corner.vdd;
        let (from, to) = edge_levels(arc.input_edge, vdd);
        let (output_level, slew_start, slew_end) = self.output_levels(arc.output_edge);

        for (index, &(i, j)) in arc.points.iter().enumerate() {
            let slew = cell.axes.slews[i] * header.time_unit_s;
            let load = cell.bench_load(&arc.output, j, header.capacitance_unit_f)?;
            let id = point_id(arc.input_edge, i, j);
            for source in self.sources() {
                let prefix = source.prefix();
                let (reference, load_ratio) = match estimate_reference(&arc.points[..index], (i, j)) {
                    Some((ri, rj)) => {
                        (format!("est_{prefix}{}", point_id(arc.input_edge, ri, rj)), cell.axes.loads[j] / cell.axes.loads[rj])
                    }
                    None => ("est_first".to_string(), cell.axes.loads[j] / cell.axes.loads[0]),
                };
                let edge = self.input_edge(cell, i, arc.input_edge, source)?;
                let length = edge.last().map_or(0.0, |point| point.0);
                let window = self.charge_window(cell, i, arc.input_edge, source)?;
                let point = Values::from([
                    ("id", id.clone()),
                    ("prefix", prefix.to_string()),
                    ("source", match source {
                        Source::Ramp => "ramp".to_string(),
                        Source::Waveform => "driver waveform".to_string(),
                    }),
                    ("slew", num(slew)),
                    ("load", num(load)),
                    ("source_points", source_points(&edge, from, to)),
                    ("delay", num(INPUT_DELAY_S)),
                    ("edge_length", num(length)),
                    ("charge_from", num(INPUT_DELAY_S + window.start_s)),
                    ("charge_to", num(INPUT_DELAY_S + window.end_s)),
                    ("load_ratio", num(load_ratio)),
                    ("reference", reference),
                    ("input", arc.input.clone()),
                    ("output", arc.output.clone()),
                    ("input_level", num(self.input_level(arc.input_edge))),
                    ("output_level", num(output_level)),
                    ("input_edge", arc.input_edge.word().to_string()),
                    ("output_edge", arc.output_edge.word().to_string()),
                    ("slew_start", num(slew_start)),
                    ("slew_end", num(slew_end)),
                ]);
                points.push(template::render(stanza, &point)?);
                for kind in ["d", "t", "q"] {
                    measures.push(format!("{prefix}{kind}_{id}"));
                }
            }
        }
        Ok(())
    }

    /// Runs the arcs in one deck for each input, output and side state; each arc gets its deck's values.
    pub(super) fn run_arcs(&self, runner: &Runner, cell: &CellSetup, arcs: &[ArcJob], label: &str) -> Result<(Vec<Measurements>, usize)> {
        let mut decks: Vec<Vec<usize>> = Vec::new();
        for (index, arc) in arcs.iter().enumerate() {
            let shared = decks.iter_mut().find(|members| {
                let other = &arcs[members[0]];
                other.input == arc.input && other.output == arc.output && other.state == arc.state && other.kind == arc.kind
            });
            match shared {
                Some(members) => members.push(index),
                None => decks.push(vec![index]),
            }
        }
        let jobs: Vec<Job> = decks
            .iter()
            .map(|members| {
                let segments: Vec<&ArcJob> = members.iter().map(|&index| &arcs[index]).collect();
                self.arc_job(cell, &segments, label)
            })
            .collect::<Result<_>>()?;
        let results = runner.run_all(label, &jobs);
        let mut values = vec![Measurements::new(); arcs.len()];
        for ((job, result), members) in jobs.iter().zip(results).zip(&decks) {
            let measured = result.with_context(|| format!("{label} job {}", job.name))?;
            for &index in members {
                values[index] = measured.clone();
            }
        }
        Ok((values, jobs.len()))
    }

    /// Every arc job of a cell, without points: each sensitizing side state and input edge of each
    /// input and output, with a three-state output's driver held on, and its enable arcs.
    pub(super) fn plan_arcs(&self, truth: &BTreeMap<String, TruthTable>, cell: &CellSetup) -> Result<Vec<ArcJob>> {
        let mut jobs = Vec::new();
        for output in &cell.outputs {
            let table = truth.get(output).with_context(|| format!("no truth table for {output}"))?;
            let condition = cell.three_state.get(output);
            for input in &cell.inputs {
                if let Some(condition) = condition
                    && condition.pin == *input
                {
                    for (state, high) in every_state(table) {
                        jobs.push(ArcJob {
                            input: input.clone(),
                            output: output.clone(),
                            state,
                            input_edge: condition.enabling_edge(),
                            output_edge: if high { Edge::Rise } else { Edge::Fall },
                            kind: ArcKind::Enable,
                            points: Vec::new(),
                        });
                    }
                    continue;
                }
                for (state, sense) in table.sensitizing(input)? {
                    let state = match condition {
                        Some(condition) => condition.held_on(&state, &cell.inputs),
                        None => state,
                    };
                    for input_edge in [Edge::Rise, Edge::Fall] {
                        let output_edge = if sense == Sense::Positive { input_edge } else { input_edge.opposite() };
                        jobs.push(ArcJob {
                            input: input.clone(),
                            output: output.clone(),
                            state: state.clone(),
                            input_edge,
                            output_edge,
                            kind: ArcKind::Combinational,
                            points: Vec::new(),
                        });
                    }
                }
            }
        }
        Ok(jobs)
    }
}

/// Every input vector of a function as a side state, with the output level it gives.
pub(super) fn every_state(table: &TruthTable) -> Vec<(SideState, bool)> {
    (0..table.outputs.len())
        .map(|vector| {
            let levels =
                table.inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), vector & (1 << bit) != 0)).collect();
            (SideState { levels }, table.outputs[vector])
        })
        .collect()
}

/// The screened candidates of one arc and output edge must be every side state and input edge
/// that gives that edge, so that the slowest is taken over all of them. The expected set is read
/// from the truth table's vector pairs, apart from the planning that made the candidates.
pub(super) fn all_candidates_screened(
    table: &TruthTable,
    cell: &CellSetup,
    input: &str,
    output: &str,
    kind: ArcKind,
    output_edge: Edge,
    screened: &[String],
) -> Result<()> {
    let condition = cell.three_state.get(output);
    let mut expected = Vec::new();
    match kind {
        ArcKind::Combinational => {
            let Some(bit) = table.inputs.iter().position(|pin| pin == input) else {
                bail!("{input} is not an input of the function of {output}");
            };
            for vector in (0..table.outputs.len()).filter(|vector| vector & (1 << bit) == 0) {
                let (low, high) = (table.outputs[vector], table.outputs[vector | (1 << bit)]);
                if low == high {
                    continue;
                }
                let levels = table
                    .inputs
                    .iter()
                    .enumerate()
                    .filter(|(index, _)| *index != bit)
                    .map(|(index, pin)| (pin.clone(), vector & (1 << index) != 0))
                    .collect();
                let mut state = SideState { levels };
                if let Some(condition) = condition {
                    state = condition.held_on(&state, &cell.inputs);
                }
                let on_rise = if high { Edge::Rise } else { Edge::Fall };
                for (input_edge, edge) in [(Edge::Rise, on_rise), (Edge::Fall, on_rise.opposite())] {
                    if edge == output_edge {
                        expected.push(format!("{} input {}", state.label(), input_edge.word()));
                    }
                }
            }
        }
        ArcKind::RisingEdge => bail!("clock-to-output arcs are screened by the flip-flop benches"),
        ArcKind::Enable | ArcKind::Disable => {
            let Some(condition) = condition else { bail!("{output} has no three-state condition") };
            let input_edge = match kind {
                ArcKind::Enable => condition.enabling_edge(),
                _ => condition.enabling_edge().opposite(),
            };
            let wanted = (output_edge == Edge::Rise) == (kind == ArcKind::Enable);
            for (state, high) in every_state(table) {
                if high == wanted {
                    expected.push(format!("{} input {}", state.label(), input_edge.word()));
                }
            }
        }
    }
    let mut expected_sorted = expected.clone();
    expected_sorted.sort();
    let mut screened_sorted = screened.to_vec();
    screened_sorted.sort();
    if expected_sorted != screened_sorted {
        let missing: Vec<&String> = expected.iter().filter(|label| !screened.contains(label)).collect();
        let extra: Vec<&String> = screened.iter().filter(|label| !expected.contains(label)).collect();
        bail!(
            "{input} to {output} {} {}: side states missing {missing:?}, not expected {extra:?}",
            kind.liberty(),
            output_edge.word()
        );
    }
    Ok(())
}

pub(super) fn candidate_label(arc: &ArcJob) -> String {
    format!("{} input {}", arc.state.label(), arc.input_edge.word())
}

/// The earlier point whose delay and transition bound this point's stop time: no larger in
/// slew or load, largest load first, then largest slew.
pub fn estimate_reference(earlier: &[(usize, usize)], point: (usize, usize)) -> Option<(usize, usize)> {
    earlier
        .iter()
        .filter(|(i, j)| *i <= point.0 && *j <= point.1)
        .max_by_key(|(i, j)| (*j, *i))
        .copied()
}

/// Grid points load by load, slew ascending, so each point's stop time follows from the last.
pub fn grid_order(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    (0..loads).flat_map(|j| (0..slews).map(move |i| (i, j))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::testing::{demo_arc, demo_cell, kit_header, typical};
    use std::path::Path;

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table { slews: vec![0.01, 0.1], loads: vec![0.001, 0.01], values }
    }

    #[test]
    fn screen_points_are_corners_and_centre() {
        assert_eq!(screen_points(7, 7), vec![(0, 0), (6, 0), (3, 3), (0, 6), (6, 6)]);
    }

    #[test]
    fn slowest_state_in_both_orders() {
        let a = ("a".to_string(), vec![1.0, 5.0, 1.0, 1.0, 1.0]);
        let b = ("b".to_string(), vec![2.0, 4.0, 2.0, 2.0, 2.0]);
        assert_eq!(slowest_states(&[a.clone(), b.clone()]).unwrap(), vec!["b", "a"]);
        assert_eq!(slowest_states(&[b, a]).unwrap(), vec!["b", "a"]);
    }

    #[test]
    fn one_state_slowest_everywhere_is_alone() {
        let a = ("a".to_string(), vec![1.0; 5]);
        let b = ("b".to_string(), vec![1.5; 5]);
        assert_eq!(slowest_states(&[a, b]).unwrap(), vec!["b"]);
    }

    #[test]
    fn missing_or_garbled_screen_fails() {
        assert!(slowest_states(&[]).is_err());
        let a = ("a".to_string(), vec![1.0; 5]);
        let short = ("b".to_string(), vec![1.0; 4]);
        assert!(slowest_states(&[a.clone(), short]).is_err());
        let nan = ("c".to_string(), vec![f64::NAN; 5]);
        assert!(slowest_states(&[a, nan]).is_err());
    }

    #[test]
    fn slowest_per_point_in_both_orders() {
        let a = ("a".to_string(), table(vec![vec![1.0, 4.0], vec![3.0, 2.0]]), table(vec![vec![10.0, 40.0], vec![30.0, 20.0]]));
        let b = ("b".to_string(), table(vec![vec![2.0, 3.0], vec![1.0, 5.0]]), table(vec![vec![20.0, 30.0], vec![10.0, 50.0]]));
        for order in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let merged = slowest_per_point(&order).unwrap();
            assert_eq!(merged.delay.values, vec![vec![2.0, 4.0], vec![3.0, 5.0]]);
            assert_eq!(merged.transition.values, vec![vec![20.0, 40.0], vec![30.0, 50.0]]);
            assert_eq!(merged.states, vec![vec!["b", "a"], vec!["a", "b"]]);
        }
    }

    #[test]
    fn merge_on_other_grid_fails() {
        let a = ("a".to_string(), table(vec![vec![1.0, 1.0], vec![1.0, 1.0]]), table(vec![vec![1.0, 1.0], vec![1.0, 1.0]]));
        let mut other = a.clone();
        other.0 = "b".into();
        other.1.loads = vec![0.001, 0.02];
        assert!(slowest_per_point(&[a, other]).is_err());
        assert!(slowest_per_point(&[]).is_err());
    }

    #[test]
    fn stop_time_reference_is_the_nearest_smaller_point() {
        let screen = screen_points(7, 7);
        assert_eq!(estimate_reference(&screen[..0], (0, 0)), None);
        assert_eq!(estimate_reference(&screen[..1], (6, 0)), Some((0, 0)));
        assert_eq!(estimate_reference(&screen[..2], (3, 3)), Some((0, 0)));
        assert_eq!(estimate_reference(&screen[..3], (0, 6)), Some((0, 0)));
        assert_eq!(estimate_reference(&screen[..4], (6, 6)), Some((0, 6)));
        let grid = grid_order(3, 3);
        assert_eq!(estimate_reference(&grid[..4], (1, 1)), Some((0, 1)));
        assert_eq!(estimate_reference(&grid[..3], (0, 1)), Some((0, 0)));
    }

    #[test]
    fn grid_order_walks_loads_outer() {
        assert_eq!(grid_order(2, 2), vec![(0, 0), (1, 0), (0, 1), (1, 1)]);
    }

    #[test]
    fn arc_deck_follows_the_header() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let cell = demo_cell(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A", "B"]);
        let arc = demo_arc(vec![(0, 0), (1, 1)]);
        let job = bench.arc_job(&cell, &[&arc], "test").unwrap();
        let deck = &job.deck;

        // 100 ps between 20 and 80 % is a 166.7 ps ramp, the load is 10 fF
        assert!(deck.contains("alter @vin[pwl] = [ 0 0.000000000e0 2.000000000e-11 0.000000000e0 1.866666667e-10 1.800000000e0 ]"), "{deck}");
        assert!(deck.contains("alter cload = 1.000000000e-14"), "{deck}");
        assert!(deck.contains("v_b B 0 1.800000000e0"), "{deck}");
        assert!(deck.contains("vvpwr VPWR 0 1.800000000e0") && deck.contains("vvgnd VGND 0 0"), "{deck}");
        assert!(deck.contains("xdut A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__demo_1"), "{deck}");
        assert!(deck.contains(
            "meas tran d_r_1_1 trig v(A) val=9.000000000e-1 rise=1 targ v(Y) val=9.000000000e-1 fall=1"
        ));
        // a falling output is timed from 80 % down to 20 %
        assert!(deck.contains(
            "meas tran t_r_1_1 trig v(Y) val=1.440000000e0 fall=1 targ v(Y) val=3.600000000e-1 fall=1"
        ));
        // the second point's stop time scales the first point's estimate by the load ratio
        assert!(deck.contains("4 * 1.000000000e1 * $est_r_0_0"), "{deck}");
        assert_eq!(job.measures, ["d_r_0_0", "t_r_0_0", "q_r_0_0", "d_r_1_1", "t_r_1_1", "q_r_1_1"]);

        // both input edges share one deck, each edge with its own stop-time chain
        let falling = ArcJob { input_edge: Edge::Fall, output_edge: Edge::Rise, ..arc.clone() };
        let both = bench.arc_job(&cell, &[&arc, &falling], "test").unwrap();
        assert_eq!(both.measures.len(), 12);
        assert!(both.deck.contains("alter @vin[pwl] = [ 0 1.800000000e0 2.000000000e-11 1.800000000e0 1.866666667e-10 0.000000000e0 ]"), "{}", both.deck);
        assert!(both.deck.contains("4 * 1.000000000e1 * $est_f_0_0"), "{}", both.deck);
        assert!(both.deck.contains(
            "meas tran t_f_1_1 trig v(Y) val=3.600000000e-1 rise=1 targ v(Y) val=1.440000000e0 rise=1"
        ));
        let other_state = ArcJob { state: SideState { levels: vec![("B".into(), false)] }, ..falling };
        assert!(bench.arc_job(&cell, &[&arc, &other_state], "test").is_err());
        assert!(bench.arc_job(&cell, &[], "test").is_err());
    }

    #[test]
    fn a_deck_with_a_driver_waveform_runs_each_point_from_both_sources() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        // a made-up edge whose 20 to 80 % time is one slew, with a tail to 2.5 slews
        let shares = [0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0];
        let times = [0.0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.95, 1.1, 1.3, 1.7, 2.5];
        let shape = crate::liberty::waveform::EdgeShape::new(shares.iter().copied().zip(times).collect()).unwrap();
        let waveform = crate::liberty::waveform::DriverWaveform { rise: shape.clone(), fall: shape };
        let bench = Bench { waveform: Some(&waveform), ..Bench::new(root, "models.lib".into(), &header, &corner) };
        let cell = demo_cell(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A", "B"]);
        let job = bench.arc_job(&cell, &[&demo_arc(vec![(0, 0), (1, 1)])], "test").unwrap();
        assert_eq!(
            job.measures,
            ["d_r_0_0", "t_r_0_0", "q_r_0_0", "wd_r_0_0", "wt_r_0_0", "wq_r_0_0", "d_r_1_1", "t_r_1_1", "q_r_1_1", "wd_r_1_1", "wt_r_1_1", "wq_r_1_1"]
        );
        // at 100 ps the edge ends 250 ps after it starts, and its charge is taken between the slew
        // thresholds, 30 and 130 ps after it starts; the ramp's is taken over its whole swing
        assert!(job.deck.contains(" 2.700000000e-10 1.800000000e0 ]"), "{}", job.deck);
        assert!(job.deck.contains("meas tran wq_r_1_1 integ i(vin) from=5.000000000e-11 to=1.500000000e-10"), "{}", job.deck);
        assert!(job.deck.contains("meas tran q_r_1_1 integ i(vin) from=2.000000000e-11 to=1.866666667e-10"), "{}", job.deck);
        // each source keeps its own stop-time chain
        assert!(job.deck.contains("4 * 1.000000000e1 * $est_wr_0_0"), "{}", job.deck);
        assert!(job.deck.contains("4 * 1.000000000e1 * $est_r_0_0"), "{}", job.deck);
        assert!(job.deck.contains("set est_wr_1_1 = "), "{}", job.deck);
    }


    fn mux() -> TruthTable {
        let inputs: Vec<String> = ["A0", "A1", "S"].iter().map(|pin| pin.to_string()).collect();
        let outputs = (0..8usize)
            .map(|vector| {
                let level = |bit: usize| vector & (1 << bit) != 0;
                if level(2) { !level(1) } else { !level(0) }
            })
            .collect();
        TruthTable::new(inputs, outputs).unwrap()
    }

    #[test]
    fn non_unate_edge_takes_the_slowest_state_and_input_edge_in_both_orders() {
        // S to Y of a mux: Y rises on S falling with A0 low and A1 high, and on S rising with A0 high and A1 low
        let falling = ("!A0&A1 input fall".to_string(), table(vec![vec![3.0, 1.0], vec![2.0, 6.0]]), table(vec![vec![30.0, 10.0], vec![20.0, 60.0]]));
        let rising = ("A0&!A1 input rise".to_string(), table(vec![vec![2.0, 4.0], vec![5.0, 1.0]]), table(vec![vec![20.0, 40.0], vec![50.0, 10.0]]));
        for order in [vec![falling.clone(), rising.clone()], vec![rising.clone(), falling.clone()]] {
            let merged = slowest_per_point(&order).unwrap();
            assert_eq!(merged.delay.values, vec![vec![3.0, 4.0], vec![5.0, 6.0]]);
            assert_eq!(merged.transition.values, vec![vec![30.0, 40.0], vec![50.0, 60.0]]);
            assert_eq!(merged.states[0], vec!["!A0&A1 input fall", "A0&!A1 input rise"]);
        }
    }

    #[test]
    fn every_sensitizing_state_of_a_non_unate_arc_is_screened() {
        let cell = demo_cell(&["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A0", "A1", "S"]);
        let mux = mux();
        let rise = ["!A0&A1 input fall".to_string(), "A0&!A1 input rise".to_string()];
        all_candidates_screened(&mux, &cell, "S", "Y", ArcKind::Combinational, Edge::Rise, &rise).unwrap();
        let reversed = [rise[1].clone(), rise[0].clone()];
        all_candidates_screened(&mux, &cell, "S", "Y", ArcKind::Combinational, Edge::Rise, &reversed).unwrap();

        // a missing side state, a wrong input edge and an extra state all fail
        assert!(all_candidates_screened(&mux, &cell, "S", "Y", ArcKind::Combinational, Edge::Rise, &rise[..1]).is_err());
        let wrong_edge = ["!A0&A1 input rise".to_string(), "A0&!A1 input rise".to_string()];
        assert!(all_candidates_screened(&mux, &cell, "S", "Y", ArcKind::Combinational, Edge::Rise, &wrong_edge).is_err());
        let extra = [rise[0].clone(), rise[1].clone(), "A0&A1 input rise".to_string()];
        assert!(all_candidates_screened(&mux, &cell, "S", "Y", ArcKind::Combinational, Edge::Rise, &extra).is_err());

        // A0 is negative unate: Y falls only on A0 rising, with S low and either A1
        let fall = ["!A1&!S input rise".to_string(), "A1&!S input rise".to_string()];
        all_candidates_screened(&mux, &cell, "A0", "Y", ArcKind::Combinational, Edge::Fall, &fall).unwrap();
    }

    #[test]
    fn three_state_arcs_are_planned_with_the_driver_held() {
        let (header, corner) = (kit_header(), typical());
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let mut cell = demo_cell(&["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], &["A", "TE_B"]);
        cell.outputs = vec!["Z".into()];
        let condition = super::super::ThreeState { pin: "TE_B".into(), off_high: true };
        cell.three_state = BTreeMap::from([("Z".to_string(), condition)]);
        let buffer = TruthTable::new(vec!["A".into()], vec![false, true]).unwrap();
        let truth = BTreeMap::from([("Z".to_string(), buffer.clone())]);
        let planned = bench.plan_arcs(&truth, &cell).unwrap();
        let summary: Vec<String> = planned
            .iter()
            .map(|arc| format!("{} {} {} {} {:?}", arc.input, arc.state.label(), arc.input_edge.word(), arc.output_edge.word(), arc.kind))
            .collect();
        assert_eq!(
            summary,
            [
                "A !TE_B rise rise Combinational",
                "A !TE_B fall fall Combinational",
                "TE_B !A fall fall Enable",
                "TE_B A fall rise Enable"
            ]
        );

        // the enable deck starts the output at the other rail, the combinational deck does not
        let enable = ArcJob { points: vec![(0, 0)], ..planned[3].clone() };
        let deck = bench.arc_job(&cell, &[&enable], "test").unwrap().deck;
        assert!(deck.contains(".ic v(Z) = 0\n"), "{deck}");
        let enable_low = ArcJob { points: vec![(0, 0)], ..planned[2].clone() };
        assert!(bench.arc_job(&cell, &[&enable_low], "test").unwrap().deck.contains(".ic v(Z) = 1.800000000e0"));
        let combinational = ArcJob { points: vec![(0, 0)], ..planned[0].clone() };
        assert!(!bench.arc_job(&cell, &[&combinational], "test").unwrap().deck.contains(".ic"));
        assert!(bench.arc_job(&cell, &[&combinational, &enable], "test").is_err());

        let rise = ["A input fall".to_string()];
        all_candidates_screened(&buffer, &cell, "TE_B", "Z", ArcKind::Enable, Edge::Rise, &rise).unwrap();
        assert!(all_candidates_screened(&buffer, &cell, "TE_B", "Z", ArcKind::Enable, Edge::Fall, &rise).is_err());
        let disable_rise = ["!A input rise".to_string()];
        all_candidates_screened(&buffer, &cell, "TE_B", "Z", ArcKind::Disable, Edge::Rise, &disable_rise).unwrap();
    }

    #[test]
    fn planned_screen_of_a_full_adder_covers_every_state_and_a_dropped_one_fails() {
        let (header, corner) = (kit_header(), typical());
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let mut cell = demo_cell(&["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"], &["A", "B", "CIN"]);
        cell.outputs = vec!["COUT".into(), "SUM".into()];
        let inputs: Vec<String> = cell.inputs.clone();
        let ones = |vector: usize| (vector & 1) + (vector >> 1 & 1) + (vector >> 2 & 1);
        let carry = TruthTable::new(inputs.clone(), (0..8).map(|vector| ones(vector) >= 2).collect()).unwrap();
        let sum = TruthTable::new(inputs, (0..8).map(|vector| ones(vector) % 2 == 1).collect()).unwrap();
        let truth = BTreeMap::from([("COUT".to_string(), carry), ("SUM".to_string(), sum)]);
        let planned = bench.plan_arcs(&truth, &cell).unwrap();
        assert_eq!(planned.len(), 3 * 2 * 2 + 3 * 4 * 2);

        let mut groups: BTreeMap<(String, String, Edge), Vec<String>> = BTreeMap::new();
        for arc in &planned {
            groups.entry((arc.input.clone(), arc.output.clone(), arc.output_edge)).or_default().push(candidate_label(arc));
        }
        assert_eq!(groups.len(), 12);
        for ((input, output, edge), labels) in &groups {
            let table = &truth[output];
            all_candidates_screened(table, &cell, input, output, ArcKind::Combinational, *edge, labels).unwrap();
            for dropped in 0..labels.len() {
                let mut fewer = labels.clone();
                fewer.remove(dropped);
                assert!(all_candidates_screened(table, &cell, input, output, ArcKind::Combinational, *edge, &fewer).is_err());
            }
        }
        // SUM rises on A rising with B and CIN equal, and on A falling with them apart
        assert_eq!(groups[&("A".to_string(), "SUM".to_string(), Edge::Rise)].len(), 4);
    }
}
