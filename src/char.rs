use crate::function::{Sense, SideState, TruthTable};
use crate::liberty_read::{Axes, Header};
use crate::runner::{Job, Measurements, Runner};
use crate::template::{self, Values};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// An operating corner: model section, supply and temperature.
#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
}

/// Our own description of a cell, from `cells/CELL.toml`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellTable {
    pub cell: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// why the cell is left out of the written Liberty, with its measured error
    pub left_out: Option<String>,
}

/// What a bench needs to know of one cell.
#[derive(Debug, Clone)]
pub struct CellSetup {
    pub name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub netlist: PathBuf,
    pub axes: Axes,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// A table in library units: `values[slew][load]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Delay and transition of one output edge of one arc.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeTables {
    pub delay: Table,
    pub transition: Table,
    /// side state (and input edge) that set each point
    pub states: Vec<Vec<String>>,
}

#[derive(Debug, Clone)]
pub struct ArcModel {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub rise: EdgeTables,
    pub fall: EdgeTables,
}

#[derive(Debug, Clone)]
pub struct PinCap {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone)]
pub struct CellModel {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub functions: BTreeMap<String, String>,
    pub capacitance: BTreeMap<String, PinCap>,
    pub arcs: Vec<ArcModel>,
    pub axes: Axes,
    pub jobs: usize,
    pub notes: Vec<String>,
}

pub struct Bench<'a> {
    pub templates: &'a Path,
    pub model_library: PathBuf,
    pub header: &'a Header,
    pub corner: &'a Corner,
}

const INPUT_DELAY_S: f64 = 20e-12;
const FIRST_ESTIMATE_S: f64 = 0.2e-9;

// The two measures of pin capacitance differ by the charge that flows after the swing, which the
// constant-current bench cannot see (3 to 6 % on clkinv_8, 15 to 17 % on a221oi_2 A1), so they
// must agree within 25 %.
pub const CROSS_CHECK_RATIO: f64 = 1.25;
// The current equals the ramp bench's charge over its ramp time, so the swing takes about one ramp.
const CROSS_CHECK_WINDOW: f64 = 4.0;

// ngspice number text, exact enough to round-trip the grid
fn num(value: f64) -> String {
    format!("{value:.9e}")
}

/// Rail-to-rail time of a straight ramp whose slew, between the library's thresholds, is `slew`.
pub fn ramp_time(slew: f64, lower_pct: f64, upper_pct: f64, derate: f64) -> Result<f64> {
    if !(0.0..100.0).contains(&lower_pct) || !(0.0..=100.0).contains(&upper_pct) || upper_pct <= lower_pct {
        bail!("slew thresholds {lower_pct} % to {upper_pct} % are not a rising pair inside 0 to 100 %");
    }
    if !(derate > 0.0 && derate <= 1.0) {
        bail!("slew derate {derate} is outside (0, 1]");
    }
    Ok(slew * derate / ((upper_pct - lower_pct) / 100.0))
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
fn point_id(edge: Edge, i: usize, j: usize) -> String {
    let letter = match edge {
        Edge::Rise => 'r',
        Edge::Fall => 'f',
    };
    format!("{letter}_{i}_{j}")
}

fn edge_levels(edge: Edge, vdd: f64) -> (f64, f64) {
    match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    }
}

fn side_sources(state: &SideState, vdd: f64) -> String {
    state
        .levels
        .iter()
        .map(|(pin, high)| format!("v_{} {pin} 0 {}", pin.to_lowercase(), num(if *high { vdd } else { 0.0 })))
        .collect::<Vec<_>>()
        .join("\n")
}

fn supplies(ports: &[String], vdd: f64) -> Result<(String, Vec<String>)> {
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
struct ArcJob {
    input: String,
    output: String,
    state: SideState,
    input_edge: Edge,
    output_edge: Edge,
    points: Vec<(usize, usize)>,
}

impl<'a> Bench<'a> {
    fn header_values(&self, cell: &CellSetup) -> Result<Values> {
        let (supply_lines, signals) = supplies(&cell.ports, self.corner.vdd)?;
        for signal in &signals {
            if !cell.inputs.contains(signal) && !cell.outputs.contains(signal) {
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

    fn arc_values(&self, cell: &CellSetup, arc: &ArcJob) -> Result<Values> {
        let mut values = self.header_values(cell)?;
        values.insert("input", arc.input.clone());
        values.insert("output", arc.output.clone());
        values.insert("edge", arc.input_edge.word().to_string());
        values.insert("state", arc.state.label());
        values.insert("sides", side_sources(&arc.state, self.corner.vdd));
        Ok(values)
    }

    pub fn truth_job(&self, cell: &CellSetup) -> Result<Job> {
        let mut values = self.header_values(cell)?;
        let inputs: Vec<String> =
            cell.inputs.iter().map(|pin| format!("v_{} {pin} 0 0", pin.to_lowercase())).collect();
        let mut vectors = Vec::new();
        let mut measures = Vec::new();
        for vector in 0..1usize << cell.inputs.len() {
            for (bit, pin) in cell.inputs.iter().enumerate() {
                let level = if vector & (1 << bit) != 0 { self.corner.vdd } else { 0.0 };
                vectors.push(format!("alter v_{} = {}", pin.to_lowercase(), num(level)));
            }
            vectors.push("op".to_string());
            for output in &cell.outputs {
                let name = format!("o_{}_{vector}", output.to_lowercase());
                vectors.push(format!("let {name} = v({output})"));
                vectors.push(format!("print {name}"));
                measures.push(name);
            }
        }
        values.insert("inputs", inputs.join("\n"));
        values.insert("vectors", vectors.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/truth.sp")?, &values)?;
        Ok(Job { name: format!("{}/truth", cell.name), deck, measures })
    }

    /// Logic levels from the truth-table run; a level between the rails is an error.
    pub fn truth_tables(&self, cell: &CellSetup, values: &Measurements) -> Result<BTreeMap<String, TruthTable>> {
        let mut tables = BTreeMap::new();
        for output in &cell.outputs {
            let mut bits = Vec::new();
            for vector in 0..1usize << cell.inputs.len() {
                let name = format!("o_{}_{vector}", output.to_lowercase());
                let level = *values.get(&name).with_context(|| format!("truth table lacks {name}"))?;
                bits.push(logic_level(level, self.corner.vdd).with_context(|| format!("{} vector {vector}", cell.name))?);
            }
            tables.insert(output.clone(), TruthTable::new(cell.inputs.clone(), bits)?);
        }
        Ok(tables)
    }

    /// One deck for the segments of one input, output and side state, each an input edge.
    fn arc_job(&self, cell: &CellSetup, segments: &[&ArcJob], label: &str) -> Result<Job> {
        let Some(first) = segments.first() else { bail!("an arc deck needs at least one input edge") };
        if segments.iter().any(|arc| arc.input != first.input || arc.output != first.output || arc.state != first.state) {
            bail!("segments of one deck must share input, output and side state");
        }
        let mut values = self.arc_values(cell, first)?;
        let stanza = template::load(self.templates, "spice/arc_point.sp")?;
        let mut points = Vec::new();
        let mut measures = Vec::new();
        for arc in segments {
            self.arc_points(cell, arc, &stanza, &mut points, &mut measures)?;
        }
        let edges: Vec<&str> = segments.iter().map(|arc| arc.input_edge.word()).collect();
        let (from, to) = edge_levels(first.input_edge, self.corner.vdd);
        values.insert("edge", edges.join(" and "));
        values.insert("v_from", num(from));
        values.insert("v_to", num(to));
        values.insert("delay", num(INPUT_DELAY_S));
        values.insert("first_estimate", num(FIRST_ESTIMATE_S));
        values.insert("points", points.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/arc.sp")?, &values)?;
        let name = format!("{}/{}->{}/{}/{}/{label}", cell.name, first.input, first.output, edges.join("+"), first.state.label());
        Ok(Job { name, deck, measures })
    }

    /// Control stanzas of one input edge, each point's stop time bounded by an earlier point.
    fn arc_points(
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
        let (input_pct, lower, upper) = match arc.input_edge {
            Edge::Rise => (
                header.input_threshold_pct_rise,
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            ),
            Edge::Fall => (
                header.input_threshold_pct_fall,
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
            ),
        };
        let (output_pct, slew_start, slew_end) = match arc.output_edge {
            Edge::Rise => (
                header.output_threshold_pct_rise,
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            ),
            Edge::Fall => (
                header.output_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
                header.slew_lower_threshold_pct_fall,
            ),
        };

        for (index, &(i, j)) in arc.points.iter().enumerate() {
            let slew = cell.axes.slews[i] * header.time_unit_s;
            let load = cell.axes.loads[j] * header.capacitance_unit_f;
            let ramp = ramp_time(slew, lower, upper, header.slew_derate_from_library)?;
            let (reference, load_ratio) = match estimate_reference(&arc.points[..index], (i, j)) {
                Some((ri, rj)) => {
                    (format!("est_{}", point_id(arc.input_edge, ri, rj)), cell.axes.loads[j] / cell.axes.loads[rj])
                }
                None => ("est_first".to_string(), cell.axes.loads[j] / cell.axes.loads[0]),
            };
            let id = point_id(arc.input_edge, i, j);
            let point = Values::from([
                ("id", id.clone()),
                ("slew", num(slew)),
                ("load", num(load)),
                ("v_from", num(from)),
                ("v_to", num(to)),
                ("delay", num(INPUT_DELAY_S)),
                ("ramp", num(ramp)),
                ("load_ratio", num(load_ratio)),
                ("reference", reference),
                ("input", arc.input.clone()),
                ("output", arc.output.clone()),
                ("input_level", num(input_pct / 100.0 * vdd)),
                ("output_level", num(output_pct / 100.0 * vdd)),
                ("input_edge", arc.input_edge.word().to_string()),
                ("output_edge", arc.output_edge.word().to_string()),
                ("slew_start", num(slew_start / 100.0 * vdd)),
                ("slew_end", num(slew_end / 100.0 * vdd)),
            ]);
            points.push(template::render(stanza, &point)?);
            for kind in ["d", "t", "q"] {
                measures.push(format!("{kind}_{id}"));
            }
        }
        Ok(())
    }

    /// Runs the arcs in one deck for each input, output and side state; each arc gets its deck's values.
    fn run_arcs(&self, runner: &Runner, cell: &CellSetup, arcs: &[ArcJob], label: &str) -> Result<(Vec<Measurements>, usize)> {
        let mut decks: Vec<Vec<usize>> = Vec::new();
        for (index, arc) in arcs.iter().enumerate() {
            let shared = decks.iter_mut().find(|members| {
                let other = &arcs[members[0]];
                other.input == arc.input && other.output == arc.output && other.state == arc.state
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

    /// A second measure of pin capacitance: a constant current charges the input over its swing,
    /// with the same side state and load as the centre point of the arc bench. Each segment is an
    /// input edge with its current (A) and its ramp bench's ramp time (s); all share one deck.
    fn capacitance_job(&self, cell: &CellSetup, segments: &[(&ArcJob, f64, f64)]) -> Result<Job> {
        let Some((first, _, _)) = segments.first() else { bail!("a capacitance deck needs at least one input edge") };
        if segments.iter().any(|(arc, _, _)| arc.input != first.input || arc.state != first.state) {
            bail!("segments of one capacitance deck must share input and side state");
        }
        let vdd = self.corner.vdd;
        let mut values = self.arc_values(cell, first)?;
        let stanza = template::load(self.templates, "spice/capacitance_edge.sp")?;
        let mut edges = Vec::new();
        let mut measures = Vec::new();
        for (arc, current, ramp) in segments {
            let (v_from, signed, start, end) = match arc.input_edge {
                Edge::Rise => (0.0, *current, 0.001 * vdd, 0.999 * vdd),
                Edge::Fall => (vdd, -*current, 0.999 * vdd, 0.001 * vdd),
            };
            let edge = arc.input_edge.word().to_string();
            edges.push(template::render(
                &stanza,
                &Values::from([
                    ("edge", edge.clone()),
                    ("input", arc.input.clone()),
                    ("v_from", num(v_from)),
                    ("delay", num(INPUT_DELAY_S)),
                    ("delay_end", num(INPUT_DELAY_S + 1e-12)),
                    ("current", num(signed)),
                    ("step", num(ramp / 500.0)),
                    ("stop", num(INPUT_DELAY_S + CROSS_CHECK_WINDOW * ramp)),
                    ("level_start", num(start)),
                    ("level_end", num(end)),
                ]),
            )?);
            measures.push(format!("cap_{edge}_start"));
            measures.push(format!("cap_{edge}_end"));
        }
        let words: Vec<&str> = segments.iter().map(|(arc, _, _)| arc.input_edge.word()).collect();
        let load = cell.axes.loads[cell.axes.loads.len() / 2] * self.header.capacitance_unit_f;
        values.insert("edge", words.join(" and "));
        values.insert("load", num(load));
        values.insert("edges", edges.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/capacitance.sp")?, &values)?;
        let name = format!("{}/{}/{}/{}/capacitance", cell.name, first.input, words.join("+"), first.state.label());
        Ok(Job { name, deck, measures })
    }

    /// Every arc job of a cell for the given points, grouped by output edge.
    fn plan_arcs(&self, truth: &BTreeMap<String, TruthTable>, cell: &CellSetup) -> Result<Vec<ArcJob>> {
        let mut jobs = Vec::new();
        for output in &cell.outputs {
            let table = &truth[output];
            for input in &cell.inputs {
                let states = table.sensitizing(input)?;
                if states.is_empty() {
                    continue;
                }
                for (state, sense) in states {
                    for input_edge in [Edge::Rise, Edge::Fall] {
                        let output_edge = if sense == Sense::Positive { input_edge } else { input_edge.opposite() };
                        jobs.push(ArcJob {
                            input: input.clone(),
                            output: output.clone(),
                            state: state.clone(),
                            input_edge,
                            output_edge,
                            points: Vec::new(),
                        });
                    }
                }
            }
        }
        Ok(jobs)
    }

    /// Characterises one cell: truth table, screening, full grid, pin capacitance.
    pub fn characterise(&self, runner: &Runner, cell: &CellSetup) -> Result<CellModel> {
        let header = self.header;
        let truth_job = self.truth_job(cell)?;
        let truth_values = runner.run(&truth_job)?;
        let truth = self.truth_tables(cell, &truth_values)?;
        let mut functions = BTreeMap::new();
        for (output, table) in &truth {
            functions.insert(output.clone(), table.sum_of_products()?);
        }

        // SCREENING
        let slews = cell.axes.slews.len();
        let loads = cell.axes.loads.len();
        let screen = screen_points(slews, loads);
        let mut planned = self.plan_arcs(&truth, cell)?;
        for arc in &mut planned {
            arc.points = screen.clone();
        }
        let (screened, screen_jobs) = self.run_arcs(runner, cell, &planned, "screen")?;

        // pin capacitance: charge over swing at the centre point, largest over side states
        let mut capacitance: BTreeMap<String, PinCap> = BTreeMap::new();
        for (arc, values) in planned.iter().zip(&screened) {
            let charge = values[&format!("q_{}", point_id(arc.input_edge, slews / 2, loads / 2))].abs();
            let farads = charge / self.corner.vdd / header.capacitance_unit_f;
            let entry = capacitance.entry(arc.input.clone()).or_insert(PinCap { rise: 0.0, fall: 0.0 });
            match arc.input_edge {
                Edge::Rise => entry.rise = entry.rise.max(farads),
                Edge::Fall => entry.fall = entry.fall.max(farads),
            }
        }

        // second measure of capacitance on the first input, both edges, first side state, one deck
        let mut checks: Vec<(&ArcJob, f64, f64, f64)> = Vec::new();
        for (arc, values) in planned.iter().zip(&screened) {
            if arc.input != cell.inputs[0]
                || checks.iter().any(|(other, ..)| other.input_edge == arc.input_edge || other.state != arc.state)
            {
                continue;
            }
            let (i, j) = (slews / 2, loads / 2);
            let slew = cell.axes.slews[i] * header.time_unit_s;
            let (lower, upper) = match arc.input_edge {
                Edge::Rise => (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
                Edge::Fall => (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
            };
            let ramp = ramp_time(slew, lower, upper, header.slew_derate_from_library)?;
            let charge = values[&format!("q_{}", point_id(arc.input_edge, i, j))].abs();
            checks.push((arc, charge / self.corner.vdd, charge / ramp, ramp));
        }
        let segments: Vec<(&ArcJob, f64, f64)> = checks.iter().map(|&(arc, _, current, ramp)| (arc, current, ramp)).collect();
        let check_job = self.capacitance_job(cell, &segments)?;
        let check_values = runner.run(&check_job).with_context(|| format!("capacitance job {}", check_job.name))?;
        let mut notes = Vec::new();
        for (arc, by_charge, current, _) in &checks {
            let edge = arc.input_edge.word();
            let swing = check_values[&format!("cap_{edge}_end")] - check_values[&format!("cap_{edge}_start")];
            let by_current = current * swing / self.corner.vdd;
            capacitance_agrees(*by_charge, by_current)
                .with_context(|| format!("{} pin {} {edge}", cell.name, arc.input))?;
            notes.push(format!(
                "pin {} {edge} capacitance {:.3} fF by charge over swing, {:.3} fF by constant current",
                arc.input,
                by_charge * 1e15,
                by_current * 1e15
            ));
        }

        // choose the slowest states per (input, output, output edge)
        let mut groups: BTreeMap<(String, String, Edge), Vec<usize>> = BTreeMap::new();
        for (index, arc) in planned.iter().enumerate() {
            groups.entry((arc.input.clone(), arc.output.clone(), arc.output_edge)).or_default().push(index);
        }
        let mut full: Vec<ArcJob> = Vec::new();
        let mut full_keys: Vec<(String, String, Edge, String)> = Vec::new();
        for ((input, output, output_edge), members) in &groups {
            let delays: Vec<(String, Vec<f64>)> = members
                .iter()
                .map(|&index| {
                    let label = candidate_label(&planned[index]);
                    let edge = planned[index].input_edge;
                    let values =
                        screen.iter().map(|&(i, j)| screened[index][&format!("d_{}", point_id(edge, i, j))]).collect();
                    (label, values)
                })
                .collect();
            for label in slowest_states(&delays)? {
                let index = members.iter().copied().find(|&index| candidate_label(&planned[index]) == label).unwrap();
                let arc = &planned[index];
                full.push(ArcJob {
                    input: arc.input.clone(),
                    output: arc.output.clone(),
                    state: arc.state.clone(),
                    input_edge: arc.input_edge,
                    output_edge: arc.output_edge,
                    points: grid_order(slews, loads),
                });
                full_keys.push((input.clone(), output.clone(), *output_edge, label));
            }
        }

        // FULL GRID
        let (full_values, full_jobs) = self.run_arcs(runner, cell, &full, "grid")?;
        let mut candidates: BTreeMap<(String, String, Edge), Vec<(String, Table, Table)>> = BTreeMap::new();
        for ((arc, values), key) in full.iter().zip(&full_values).zip(&full_keys) {
            let (delay, transition) = self.tables(cell, values, arc.input_edge)?;
            candidates.entry((key.0.clone(), key.1.clone(), key.2)).or_default().push((key.3.clone(), delay, transition));
        }

        let mut arcs = Vec::new();
        for output in &cell.outputs {
            for input in &cell.inputs {
                let rise = candidates.get(&(input.clone(), output.clone(), Edge::Rise));
                let fall = candidates.get(&(input.clone(), output.clone(), Edge::Fall));
                match (rise, fall) {
                    (None, None) => continue,
                    (Some(rise), Some(fall)) => arcs.push(ArcModel {
                        input: input.clone(),
                        output: output.clone(),
                        sense: truth[output].sense(input)?,
                        rise: slowest_per_point(rise)?,
                        fall: slowest_per_point(fall)?,
                    }),
                    _ => bail!("arc {input} to {output} of {} has only one output edge", cell.name),
                }
            }
        }

        Ok(CellModel {
            name: cell.name.clone(),
            inputs: cell.inputs.clone(),
            outputs: cell.outputs.clone(),
            functions,
            capacitance,
            arcs,
            axes: cell.axes.clone(),
            jobs: 2 + screen_jobs + full_jobs,
            notes,
        })
    }

    fn tables(&self, cell: &CellSetup, values: &Measurements, edge: Edge) -> Result<(Table, Table)> {
        let header = self.header;
        let mut delay = vec![vec![0.0; cell.axes.loads.len()]; cell.axes.slews.len()];
        let mut transition = delay.clone();
        for i in 0..cell.axes.slews.len() {
            for j in 0..cell.axes.loads.len() {
                let id = point_id(edge, i, j);
                let d = values.get(&format!("d_{id}")).with_context(|| format!("no delay at point {id}"))?;
                let t = values.get(&format!("t_{id}")).with_context(|| format!("no transition at point {id}"))?;
                delay[i][j] = d / header.time_unit_s;
                transition[i][j] = t / header.slew_derate_from_library / header.time_unit_s;
            }
        }
        let table = |values| Table { slews: cell.axes.slews.clone(), loads: cell.axes.loads.clone(), values };
        Ok((table(delay), table(transition)))
    }
}

fn candidate_label(arc: &ArcJob) -> String {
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

/// Pin capacitance by charge over swing against the constant-current figure.
pub fn capacitance_agrees(charge_farads: f64, current_farads: f64) -> Result<()> {
    if !(charge_farads > 0.0 && current_farads > 0.0) {
        bail!("pin capacitance must be positive (charge {charge_farads:e} F, current bench {current_farads:e} F)");
    }
    let ratio = charge_farads / current_farads;
    if ratio > CROSS_CHECK_RATIO || ratio < 1.0 / CROSS_CHECK_RATIO {
        bail!(
            "pin capacitance {:.3} fF by charge over swing and {:.3} fF by constant current differ by a factor {ratio:.3}",
            charge_farads * 1e15,
            current_farads * 1e15
        );
    }
    Ok(())
}

/// Grid points load by load, slew ascending, so each point's stop time follows from the last.
pub fn grid_order(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    (0..loads).flat_map(|j| (0..slews).map(move |i| (i, j))).collect()
}

pub fn logic_level(volts: f64, vdd: f64) -> Result<bool> {
    if volts >= 0.9 * vdd {
        Ok(true)
    } else if volts <= 0.1 * vdd {
        Ok(false)
    } else {
        bail!("output settles at {volts:.3} V, between the rails")
    }
}

pub fn read_cell_table(path: &Path) -> Result<CellTable> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table { slews: vec![0.01, 0.1], loads: vec![0.001, 0.01], values }
    }

    #[test]
    fn ramp_of_100ps_at_20_80_is_166_7ps() {
        let ramp = ramp_time(100e-12, 20.0, 80.0, 1.0).unwrap();
        assert!((ramp - 166.667e-12).abs() < 0.01e-12, "{ramp}");
    }

    #[test]
    fn ramp_follows_derate_and_thresholds() {
        let ramp = ramp_time(100e-12, 10.0, 90.0, 0.5).unwrap();
        assert!((ramp - 62.5e-12).abs() < 0.01e-12);
    }

    #[test]
    fn ramp_rejects_bad_thresholds() {
        assert!(ramp_time(1e-10, 80.0, 20.0, 1.0).is_err());
        assert!(ramp_time(1e-10, 20.0, 100.5, 1.0).is_err());
        assert!(ramp_time(1e-10, 20.0, 80.0, 0.0).is_err());
        assert!(ramp_time(1e-10, 20.0, 80.0, 1.01).is_err());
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
    fn logic_levels_at_the_limits() {
        assert!(logic_level(1.63, 1.8).unwrap());
        assert!(logic_level(1.61, 1.8).is_err());
        assert!(!logic_level(0.17, 1.8).unwrap());
        assert!(logic_level(0.19, 1.8).is_err());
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
    fn capacitance_cross_check_limits_in_both_orders() {
        assert!(capacitance_agrees(24.2e-15, 21.5e-15).is_ok());
        assert!(capacitance_agrees(21.5e-15, 24.2e-15).is_ok());
        assert!(capacitance_agrees(12.6e-15, 10.0e-15).is_err());
        assert!(capacitance_agrees(10.0e-15, 12.6e-15).is_err());
        assert!(capacitance_agrees(12.4e-15, 10.0e-15).is_ok());
        assert!(capacitance_agrees(48.4e-15, 24.2e-15).is_err());
        assert!(capacitance_agrees(0.0, 24.2e-15).is_err());
        assert!(capacitance_agrees(f64::NAN, 24.2e-15).is_err());
    }

    #[test]
    fn grid_order_walks_loads_outer() {
        assert_eq!(grid_order(2, 2), vec![(0, 0), (1, 0), (0, 1), (1, 1)]);
    }

    fn kit_header() -> Header {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("tests/fixtures/kit_tt_header.lib")).unwrap();
        crate::liberty_read::header(&crate::liberty_read::parse(&text).unwrap()).unwrap()
    }

    fn demo_cell(ports: &[&str], inputs: &[&str]) -> CellSetup {
        CellSetup {
            name: "sky130_fd_sc_hd__demo_1".into(),
            ports: ports.iter().map(|s| s.to_string()).collect(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: vec!["Y".into()],
            netlist: "demo.spice".into(),
            axes: Axes { slews: vec![0.01, 0.1], loads: vec![0.001, 0.01] },
        }
    }

    fn typical() -> Corner {
        Corner { name: "tt_025C_1v80".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    #[test]
    fn arc_deck_follows_the_header() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench { templates: root, model_library: "models.lib".into(), header: &header, corner: &corner };
        let cell = demo_cell(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A", "B"]);
        let arc = ArcJob {
            input: "A".into(),
            output: "Y".into(),
            state: SideState { levels: vec![("B".into(), true)] },
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            points: vec![(0, 0), (1, 1)],
        };
        let job = bench.arc_job(&cell, &[&arc], "test").unwrap();
        let deck = &job.deck;

        // 100 ps between 20 and 80 % is a 166.7 ps ramp, the load is 10 fF
        assert!(deck.contains("alter @vin[pulse] = [ 0.000000000e0 1.800000000e0 2.000000000e-11 1.666666667e-10"), "{deck}");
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
        assert!(both.deck.contains("alter @vin[pulse] = [ 1.800000000e0 0.000000000e0"), "{}", both.deck);
        assert!(both.deck.contains("4 * 1.000000000e1 * $est_f_0_0"), "{}", both.deck);
        assert!(both.deck.contains(
            "meas tran t_f_1_1 trig v(Y) val=3.600000000e-1 rise=1 targ v(Y) val=1.440000000e0 rise=1"
        ));
        let other_state = ArcJob { state: SideState { levels: vec![("B".into(), false)] }, ..falling };
        assert!(bench.arc_job(&cell, &[&arc, &other_state], "test").is_err());
        assert!(bench.arc_job(&cell, &[], "test").is_err());
    }

    #[test]
    fn capacitance_deck_holds_both_edges() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench { templates: root, model_library: "models.lib".into(), header: &header, corner: &corner };
        let cell = demo_cell(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A", "B"]);
        let rising = ArcJob {
            input: "A".into(),
            output: "Y".into(),
            state: SideState { levels: vec![("B".into(), true)] },
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            points: vec![],
        };
        let falling = ArcJob { input_edge: Edge::Fall, output_edge: Edge::Rise, ..rising.clone() };
        let job = bench.capacitance_job(&cell, &[(&rising, 2e-4, 1e-10), (&falling, 1e-4, 1e-10)]).unwrap();
        let deck = &job.deck;

        // a falling input is discharged by a negative current from the upper rail
        assert!(deck.contains("alter @iin[pwl] = [ 0 0 2.000000000e-11 0 2.100000000e-11 2.000000000e-4 ]"), "{deck}");
        assert!(deck.contains("alter vbias = 1.800000000e0\nalter @iin[pwl] = [ 0 0 2.000000000e-11 0 2.100000000e-11 -1.000000000e-4 ]"), "{deck}");
        assert!(deck.contains("meas tran cap_fall_end when v(A)=1.800000000e-3 fall=1"), "{deck}");
        assert!(deck.contains("cload Y 0 1.000000000e-14"), "{deck}");
        assert_eq!(job.measures, ["cap_rise_start", "cap_rise_end", "cap_fall_start", "cap_fall_end"]);

        let other_state = ArcJob { state: SideState { levels: vec![("B".into(), false)] }, ..falling };
        assert!(bench.capacitance_job(&cell, &[(&rising, 2e-4, 1e-10), (&other_state, 1e-4, 1e-10)]).is_err());
        assert!(bench.capacitance_job(&cell, &[]).is_err());
    }

    #[test]
    fn port_outside_the_cell_table_fails() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench { templates: root, model_library: "models.lib".into(), header: &header, corner: &corner };
        let cell = demo_cell(&["A", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A"]);
        assert!(bench.truth_job(&cell).is_err());
    }

    #[test]
    fn cell_table_with_unknown_key_fails() {
        let text = "cell = \"x\"\ninputs = [\"A\"]\noutputs = [\"Y\"]\nextra = 1\n";
        assert!(toml::from_str::<CellTable>(text).is_err());
    }
}
