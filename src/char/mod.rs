mod arcs;
mod capacitance;
pub mod groups;
pub mod refine;
pub mod run;
pub mod search;
mod sequential;
mod three_state;
mod truth;
pub mod waveform;

use crate::function::{Sense, SideState};
use crate::liberty::read::{Axes, ConstraintAxes, Header};
use crate::liberty::table::Table;
use crate::liberty::waveform::DriverWaveform;
use crate::function::TruthTable;
use crate::runner::{Job, Measurements, Runner};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub(crate) use arcs::side_sources;
use arcs::{ArcJob, candidate_label, grid_order, point_id, screen_points, slowest_per_point, slowest_states};
use groups::{Candidate, conditional_groups, sense_groups, unconditional_groups};
use capacitance::{ChargeWindow, PairMatch, capacitance_agrees, largest_per_pin};
#[cfg(test)]
pub use sequential::ConstraintKind;
pub use sequential::{ConstraintModel, criterion, FlipFlopModel, FlipFlopTable, PulseWidthModel};
pub use three_state::ThreeState;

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
    /// three-state outputs, each with the input that turns its driver off (`PIN` when high, `!PIN` when low)
    #[serde(default)]
    pub three_state: BTreeMap<String, String>,
    /// why the cell is left out of the written Liberty, with its measured error
    pub left_out: Option<String>,
    /// the state of a flip-flop
    pub ff: Option<FlipFlopTable>,
    /// axes of the refinement pass, each holding every point of the kit's
    pub slews: Option<Vec<f64>>,
    pub loads: Option<Vec<f64>>,
    /// load axis of each output, for a cell whose outputs have load axes of their own in the kit
    pub output_loads: Option<BTreeMap<String, Vec<f64>>>,
    pub constraint_related: Option<Vec<f64>>,
    pub constraint_constrained: Option<Vec<f64>>,
    pub pulse_slews: Option<Vec<f64>>,
}

impl CellTable {
    /// The refined axes where the table has them, else the kit's.
    pub fn axes(&self, kit: &Axes) -> Result<Axes> {
        Ok(Axes {
            slews: refined_or_kit(&self.cell, &self.slews, &kit.slews, "slew")?,
            loads: refined_or_kit(&self.cell, &self.loads, &kit.loads, "load")?,
        })
    }

    /// The load axis of each output, where the kit gives the outputs load axes of their own:
    /// refined where the table has it, else the kit's. Empty where the outputs share one axis.
    pub fn output_loads(&self, kit: &BTreeMap<String, Axes>) -> Result<BTreeMap<String, Vec<f64>>> {
        let mut kit_outputs = Vec::new();
        for output in &self.outputs {
            let axes = kit.get(output).with_context(|| format!("{}: the kit has no delay table of {output}", self.cell))?;
            kit_outputs.push((output, axes));
        }
        let Some((_, first)) = kit_outputs.first() else { bail!("{} has no output", self.cell) };
        if kit_outputs.iter().any(|(_, axes)| axes.slews != first.slews) {
            bail!("{}: the kit's outputs have slew axes of their own, and a cell shares one", self.cell);
        }
        let own = self.output_loads.clone().unwrap_or_default();
        if let Some(stray) = own.keys().find(|output| !self.outputs.contains(output)) {
            bail!("{}: the cell table gives a load axis of {stray}, which is not an output", self.cell);
        }
        if kit_outputs.iter().all(|(_, axes)| axes.loads == first.loads) {
            if !own.is_empty() {
                bail!("{}: the kit's outputs share one load axis, so the cell table gives loads, not output_loads", self.cell);
            }
            return Ok(BTreeMap::new());
        }
        if self.loads.is_some() {
            bail!("{}: the kit's outputs have load axes of their own, so the cell table gives output_loads, not loads", self.cell);
        }
        let mut loads = BTreeMap::new();
        for (output, axes) in kit_outputs {
            let what = format!("{output} load");
            loads.insert(output.clone(), refined_or_kit(&self.cell, &own.get(output).cloned(), &axes.loads, &what)?);
        }
        Ok(loads)
    }

    pub fn constraint_axes(&self, kit: &ConstraintAxes) -> Result<ConstraintAxes> {
        Ok(ConstraintAxes {
            related: refined_or_kit(&self.cell, &self.constraint_related, &kit.related, "constraint clock")?,
            constrained: refined_or_kit(&self.cell, &self.constraint_constrained, &kit.constrained, "constraint data")?,
            pulse: refined_or_kit(&self.cell, &self.pulse_slews, &kit.pulse, "pulse-width")?,
        })
    }

    pub fn three_state_conditions(&self) -> Result<BTreeMap<String, ThreeState>> {
        let mut conditions = BTreeMap::new();
        for (output, text) in &self.three_state {
            if !self.outputs.contains(output) {
                bail!("{}: three-state output {output} is not an output", self.cell);
            }
            let condition = ThreeState::parse(text, &self.inputs).with_context(|| format!("{} output {output}", self.cell))?;
            conditions.insert(output.clone(), condition);
        }
        Ok(conditions)
    }
}

/// What a bench needs to know of one cell.
#[derive(Debug, Clone, Default)]
pub struct CellSetup {
    pub name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// the extracted netlist as decks include it, from `Runner::deck_path` or absolute
    pub netlist: PathBuf,
    /// the slews, and the loads of every output that has no load axis of its own
    pub axes: Axes,
    /// load axis of each output that has its own
    pub output_loads: BTreeMap<String, Vec<f64>>,
    /// outputs of the netlist that this setup leaves unloaded and untimed
    pub idle_outputs: Vec<String>,
    /// inputs whose every side state is run on the full grid and written as a conditional group
    pub conditional_inputs: Vec<String>,
    pub three_state: BTreeMap<String, ThreeState>,
    /// driver-off capacitance of an output, taken off its bench load (library units)
    pub load_offsets: BTreeMap<String, f64>,
    /// the kit's capacitance of each three-state output, which its load index includes
    pub kit_output_capacitance: BTreeMap<String, f64>,
    pub ff: Option<FlipFlopTable>,
    pub constraint_axes: Option<ConstraintAxes>,
    /// the kit's constraint axes, whose points refined axes hold: they are searched over the whole
    /// window first, and their tables guide the search of the other points
    pub kit_constraint_axes: Option<ConstraintAxes>,
    /// other grids on which every delay arc is run again, for the refinement pass
    pub probes: Vec<Axes>,
    /// the same for the constraint and pulse-width tables of a flip-flop
    pub constraint_probes: Vec<ConstraintAxes>,
    /// what the earlier passes of a refinement found for the constraints of a flip-flop
    pub constraint_seed: Option<search::ConstraintSeed>,
}

impl CellSetup {
    /// The grid of one output.
    pub fn output_axes(&self, output: &str) -> Axes {
        match self.output_loads.get(output) {
            Some(loads) => Axes { slews: self.axes.slews.clone(), loads: loads.clone() },
            None => self.axes.clone(),
        }
    }

    /// The setup as the benches of one output see it, with that output's loads on `axes`.
    fn for_output(&self, output: &str) -> CellSetup {
        CellSetup { axes: self.output_axes(output), output_loads: BTreeMap::new(), ..self.clone() }
    }

    /// Bench load of an output at load index `j`, in farads.
    fn bench_load(&self, output: &str, j: usize, unit_f: f64) -> Result<f64> {
        let offset = self.load_offsets.get(output).copied().unwrap_or(0.0);
        Ok(three_state::bench_load(self.axes.loads[j], offset)? * unit_f)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcKind {
    Combinational,
    Enable,
    Disable,
    RisingEdge,
}

impl ArcKind {
    pub fn liberty(self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::Enable => "three_state_enable",
            ArcKind::Disable => "three_state_disable",
            ArcKind::RisingEdge => "rising_edge",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub(crate) fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub(crate) fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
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
    pub kind: ArcKind,
    pub sense: Sense,
    pub rise: EdgeTables,
    pub fall: EdgeTables,
}

/// A timing group that holds under one side state, written with `when` and `sdf_cond`.
#[derive(Debug, Clone)]
pub struct Conditional {
    pub state: SideState,
    pub arc: ArcModel,
}

#[derive(Debug, Clone)]
pub struct PinCap {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, Default)]
pub struct CellModel {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub functions: BTreeMap<String, String>,
    /// Liberty `three_state` condition of each three-state output
    pub three_state: BTreeMap<String, String>,
    pub capacitance: BTreeMap<String, PinCap>,
    /// driver-off capacitance of each three-state output
    pub output_capacitance: BTreeMap<String, PinCap>,
    /// unconditional timing groups
    pub arcs: Vec<ArcModel>,
    /// one group for each side state of the pins that were run in every state
    pub conditional: Vec<Conditional>,
    pub axes: Axes,
    /// load axis of each output that has its own
    pub output_loads: BTreeMap<String, Vec<f64>>,
    pub jobs: usize,
    pub notes: Vec<String>,
    pub ff: Option<FlipFlopModel>,
    pub constraints: Vec<ConstraintModel>,
    pub pulse_width: Option<PulseWidthModel>,
    /// the delay arcs on each probe grid, in the order of `arcs`
    pub probes: Vec<Vec<ArcModel>>,
    /// the constraints and pulse widths on each constraint probe grid
    pub constraint_probes: Vec<(Vec<ConstraintModel>, PulseWidthModel)>,
    /// every direct constraint value of this run and of the passes before it
    pub constraint_record: Option<search::ConstraintRecord>,
    /// transients of the constraint and pulse searches of this run
    pub constraint_runs: usize,
}

pub struct Bench<'a> {
    pub templates: &'a Path,
    pub model_library: PathBuf,
    pub header: &'a Header,
    pub corner: &'a Corner,
    /// with a driver waveform, each point of an arc deck is also run from it
    pub waveform: Option<&'a DriverWaveform>,
    /// the input source whose runs a model is built from
    pub source: Source,
    /// the cell whose output edges are the driver waveform, which drives each pin in the
    /// matched-pair bench of the product library's pin capacitance
    pub generator: Option<&'a CellSetup>,
}

/// The input source of a library's benches: a straight ramp, as the kit declares its own, or the
/// driver waveform.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    Ramp,
    Waveform,
}

impl Source {
    /// Prefix of the measurements of this source's runs in an arc deck.
    pub(crate) fn prefix(self) -> &'static str {
        match self {
            Source::Ramp => "",
            Source::Waveform => "w",
        }
    }
}

type ArcKey = (String, String, ArcKind, Edge);

/// The groups of one grid and the jobs they took.
struct GridArcs {
    arcs: Vec<ArcModel>,
    conditional: Vec<Conditional>,
    jobs: usize,
}

const INPUT_DELAY_S: f64 = 20e-12;
const FIRST_ESTIMATE_S: f64 = 0.2e-9;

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

impl<'a> Bench<'a> {
    /// Benches driven by a straight ramp alone.
    pub fn new(templates: &'a Path, model_library: PathBuf, header: &'a Header, corner: &'a Corner) -> Bench<'a> {
        Bench { templates, model_library, header, corner, waveform: None, source: Source::Ramp, generator: None }
    }

    /// The sources that an arc deck runs each point from.
    pub(crate) fn sources(&self) -> Vec<Source> {
        match self.waveform {
            Some(_) => vec![Source::Ramp, Source::Waveform],
            None => vec![Source::Ramp],
        }
    }

    /// Name of a measurement of the model's own source.
    fn measure(&self, kind: &str, id: &str) -> String {
        format!("{}{kind}_{id}", self.source.prefix())
    }

    /// An input edge at slew index `i` from one source: seconds from its start, share of swing.
    pub(crate) fn input_edge(&self, cell: &CellSetup, i: usize, edge: Edge, source: Source) -> Result<Vec<(f64, f64)>> {
        match source {
            Source::Ramp => Ok(vec![(0.0, 0.0), (self.input_ramp(cell, i, edge)?, 1.0)]),
            Source::Waveform => {
                let waveform = self.waveform.context("the driver waveform source has no waveform")?;
                let shape = match edge {
                    Edge::Rise => &waveform.rise,
                    Edge::Fall => &waveform.fall,
                };
                Ok(shape.scaled(cell.axes.slews[i] * self.header.time_unit_s * self.header.slew_derate_from_library))
            }
        }
    }

    /// Rail-to-rail time of an input edge at slew index `i`.
    fn input_ramp(&self, cell: &CellSetup, i: usize, edge: Edge) -> Result<f64> {
        let header = self.header;
        let (lower, upper) = match edge {
            Edge::Rise => (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
            Edge::Fall => (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
        };
        ramp_time(cell.axes.slews[i] * header.time_unit_s, lower, upper, header.slew_derate_from_library)
    }

    /// Voltage at which an input edge is timed.
    fn input_level(&self, edge: Edge) -> f64 {
        let pct = match edge {
            Edge::Rise => self.header.input_threshold_pct_rise,
            Edge::Fall => self.header.input_threshold_pct_fall,
        };
        pct / 100.0 * self.corner.vdd
    }

    /// Output threshold and slew thresholds of an output edge, in volts, the slew from its start.
    pub(crate) fn output_levels(&self, edge: Edge) -> (f64, f64, f64) {
        let (header, vdd) = (self.header, self.corner.vdd);
        let (level, start, end) = match edge {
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
        (level / 100.0 * vdd, start / 100.0 * vdd, end / 100.0 * vdd)
    }

    /// Characterises one cell: truth table, driver-off capacitance, screening, full grid, disable arcs.
    pub fn characterise(&self, runner: &Runner, cell: &CellSetup) -> Result<CellModel> {
        if self.source == Source::Waveform && (cell.ff.is_some() || !cell.three_state.is_empty()) {
            bail!("{}: the benches of flip-flops and three-state outputs take a straight ramp only", cell.name);
        }
        if let Some(ff) = &cell.ff {
            return self.characterise_flip_flop(runner, cell, ff);
        }
        if !cell.probes.is_empty() && !cell.three_state.is_empty() {
            bail!("{}: the refinement pass does not probe three-state cells", cell.name);
        }
        let header = self.header;
        let truth_job = self.truth_job(cell)?;
        let truth_values = runner.run(&truth_job)?;
        let truth = self.truth_tables(cell, &truth_values)?;
        let mut functions = BTreeMap::new();
        for (output, table) in &truth {
            functions.insert(output.clone(), table.sum_of_products()?);
        }
        let mut notes = Vec::new();
        let mut jobs = 2;

        // DRIVER-OFF CAPACITANCE
        let mut cell = cell.clone();
        let mut capacitance: BTreeMap<String, PinCap> = BTreeMap::new();
        let mut output_capacitance: BTreeMap<String, PinCap> = BTreeMap::new();
        if !cell.three_state.is_empty() {
            let measured = self.driver_off_capacitance(runner, &cell)?;
            jobs += measured.jobs;
            notes.extend(measured.notes);
            for (pin, cap) in measured.pins {
                notes.push(format!(
                    "pin {pin} driver-off capacitance {:.3} fF rising, {:.3} fF falling",
                    cap.rise * header.capacitance_unit_f * 1e15,
                    cap.fall * header.capacitance_unit_f * 1e15
                ));
                if cell.three_state.contains_key(&pin) {
                    output_capacitance.insert(pin, cap);
                } else {
                    capacitance.insert(pin, cap);
                }
            }
            let (loads, offset) = three_state::own_load_index(&cell, &output_capacitance)?;
            notes.push(format!(
                "load index of the three-state output: the kit's less its output capacitance, plus our own {:.4} fF",
                offset * header.capacitance_unit_f * 1e15
            ));
            cell.axes.loads = loads;
            for output in cell.three_state.keys() {
                cell.load_offsets.insert(output.clone(), offset);
            }
        }
        let driver_off: Vec<String> = capacitance.keys().cloned().collect();
        let cell = &cell;

        // SCREENING
        if !cell.probes.is_empty() && !cell.output_loads.is_empty() {
            bail!("{}: the refinement pass probes one output's loads at a time", cell.name);
        }
        let slews = cell.axes.slews.len();
        let loads_of = |output: &str| cell.output_axes(output).loads.len();
        let mut planned = self.plan_arcs(&truth, cell)?;
        for arc in &mut planned {
            arc.points = screen_points(slews, loads_of(&arc.output));
        }
        let (screened, screen_jobs) = self.run_arcs(runner, cell, &planned, "screen")?;
        jobs += screen_jobs;

        // pin capacitance: charge over the swing of its window at the centre point, in the side
        // state where it is largest
        let mut charges = Vec::new();
        for (arc, values) in planned.iter().zip(&screened) {
            if driver_off.contains(&arc.input) {
                charges.push(None);
                continue;
            }
            let charge = values[&self.measure("q", &point_id(arc.input_edge, slews / 2, loads_of(&arc.output) / 2))].abs();
            let window = self.charge_window(cell, slews / 2, arc.input_edge, self.source)?;
            charges.push(Some((arc.input.clone(), arc.input_edge, charge / window.swing(self.corner.vdd))));
        }
        let widest = largest_per_pin(&charges).with_context(|| cell.name.clone())?;
        // The ramp library keeps that charge. The product library takes, in the same side state,
        // the lumped load that gives the pin's driver the pin's own arrival at the pin, or the one
        // that gives the pin's cell the arrival at its output that the pin itself gives it,
        // whichever is larger.
        let mut by_pair = Vec::new();
        if self.source == Source::Waveform {
            let mut pair_jobs = Vec::new();
            for edge in [Edge::Rise, Edge::Fall] {
                let members: Vec<(usize, f64)> = widest.iter().filter(|((_, of), _)| *of == edge).map(|(_, &member)| member).collect();
                if members.is_empty() {
                    continue;
                }
                let mut benches = Vec::new();
                for &(index, farads) in &members {
                    let arc = &planned[index];
                    let id = point_id(arc.input_edge, slews / 2, loads_of(&arc.output) / 2);
                    let estimate = screened[index][&self.measure("d", &id)] + screened[index][&self.measure("t", &id)];
                    benches.push((arc, farads, estimate));
                }
                let (job, loads) = self.pair_job(cell, &benches)?;
                pair_jobs.push((job, loads, members));
            }
            let jobs_only: Vec<Job> = pair_jobs.iter().map(|(job, _, _)| job.clone()).collect();
            jobs += jobs_only.len();
            for ((job, loads, members), result) in pair_jobs.iter().zip(runner.run_all("pair", &jobs_only)) {
                let values = result.with_context(|| format!("pair job {}", job.name))?;
                for (b, (copies, &(index, _))) in loads.iter().zip(members).enumerate() {
                    let matched = PairMatch::of_bench(&values, b, copies)
                        .with_context(|| format!("{} pin {} {}", cell.name, planned[index].input, planned[index].input_edge.word()))?;
                    by_pair.push((index, matched));
                }
            }
        }
        for (&(ref pin, edge), &(index, farads)) in &widest {
            let matched = by_pair.iter().find(|(other, _)| *other == index).map(|(_, matched)| *matched);
            let chosen = matched.map_or(farads, |matched| matched.chosen()) / header.capacitance_unit_f;
            let entry = capacitance.entry(pin.clone()).or_insert(PinCap { rise: 0.0, fall: 0.0 });
            match edge {
                Edge::Rise => entry.rise = chosen,
                Edge::Fall => entry.fall = chosen,
            }
            if let Some(matched) = matched {
                notes.push(format!(
                    "pin {pin} {} capacitance {:.3} fF by matched pair, the larger of {:.3} fF at the pin and {:.3} fF at the cell's output, {:.3} fF by charge over the swing of its window (side state {})",
                    edge.word(),
                    matched.chosen() * 1e15,
                    matched.at_pin * 1e15,
                    matched.at_output * 1e15,
                    farads * 1e15,
                    planned[index].state.label()
                ));
            }
        }

        // second measure of capacitance on the first input, both edges, first side state, one deck
        let mut checks: Vec<(&ArcJob, f64, f64, ChargeWindow)> = Vec::new();
        for (arc, values) in planned.iter().zip(&screened) {
            if arc.input != cell.inputs[0]
                || checks.iter().any(|(other, ..)| other.input_edge == arc.input_edge || other.state != arc.state)
            {
                continue;
            }
            let (i, j) = (slews / 2, loads_of(&arc.output) / 2);
            let window = self.charge_window(cell, i, arc.input_edge, self.source)?;
            let charge = values[&self.measure("q", &point_id(arc.input_edge, i, j))].abs();
            checks.push((arc, charge / window.swing(self.corner.vdd), charge / window.time(), window));
        }
        let segments: Vec<(&ArcJob, f64, ChargeWindow)> = checks.iter().map(|&(arc, _, current, window)| (arc, current, window)).collect();
        let check_job = self.capacitance_job(cell, &segments, true)?;
        let check_values = runner.run(&check_job).with_context(|| format!("capacitance job {}", check_job.name))?;
        for (arc, by_charge, current, window) in &checks {
            let edge = arc.input_edge.word();
            let swing = check_values[&format!("cap_{edge}_end")] - check_values[&format!("cap_{edge}_start")];
            let by_current = current * swing / window.swing(self.corner.vdd);
            capacitance_agrees(*by_charge, by_current)
                .with_context(|| format!("{} pin {} {edge}", cell.name, arc.input))?;
            notes.push(format!(
                "pin {} {edge} capacitance {:.3} fF by charge over the swing of its window, {:.3} fF by constant current (side state {})",
                arc.input,
                by_charge * 1e15,
                by_current * 1e15,
                arc.state.label()
            ));
        }

        // choose the slowest states of each sense per arc and output edge, or every state of a
        // conditional pin
        let mut groups: BTreeMap<ArcKey, Vec<usize>> = BTreeMap::new();
        for (index, arc) in planned.iter().enumerate() {
            groups.entry((arc.input.clone(), arc.output.clone(), arc.kind, arc.output_edge)).or_default().push(index);
        }
        let mut full: Vec<ArcJob> = Vec::new();
        let mut full_keys: Vec<(ArcKey, String)> = Vec::new();
        for (key, members) in &groups {
            let delays: Vec<(String, Vec<f64>)> = members
                .iter()
                .map(|&index| {
                    let label = candidate_label(&planned[index]);
                    let edge = planned[index].input_edge;
                    // every source's delays, so that both libraries take the same states
                    let values = self
                        .sources()
                        .iter()
                        .flat_map(|source| planned[index].points.iter().map(move |&(i, j)| format!("{}d_{}", source.prefix(), point_id(edge, i, j))))
                        .map(|name| screened[index][&name])
                        .collect();
                    (label, values)
                })
                .collect();
            let screened_labels: Vec<String> = delays
                .iter()
                .filter(|(_, values)| values.iter().all(|value| value.is_finite()))
                .map(|(label, _)| label.clone())
                .collect();
            let table = truth.get(&key.1).with_context(|| format!("no truth table for {}", key.1))?;
            arcs::all_candidates_screened(table, cell, key.0.as_str(), key.1.as_str(), key.2, key.3, &screened_labels)?;
            let chosen: Vec<String> = if self.conditional_pin(cell, &truth, &key.0, &key.1, key.2)? {
                delays.iter().map(|(label, _)| label.clone()).collect()
            } else {
                let mut chosen = Vec::new();
                for sense in [Sense::Positive, Sense::Negative] {
                    let of_sense: Vec<(String, Vec<f64>)> = members
                        .iter()
                        .zip(&delays)
                        .filter(|(index, _)| (planned[**index].input_edge == planned[**index].output_edge) == (sense == Sense::Positive))
                        .map(|(_, delay)| delay.clone())
                        .collect();
                    if !of_sense.is_empty() {
                        chosen.extend(slowest_states(&of_sense)?);
                    }
                }
                chosen
            };
            for label in chosen {
                let index = members.iter().copied().find(|&index| candidate_label(&planned[index]) == label).unwrap();
                let axes = cell.output_axes(&key.1);
                full.push(ArcJob { points: grid_order(slews, axes.loads.len()), ..planned[index].clone() });
                full_keys.push((key.clone(), label));
            }
        }

        // FULL GRID
        let grid = self.grid_arcs(runner, cell, &truth, &full, &full_keys, &cell.axes, "grid")?;
        jobs += grid.jobs;
        let mut arcs = grid.arcs;
        let mut probes = Vec::new();
        for (index, axes) in cell.probes.iter().enumerate() {
            let probed = self.grid_arcs(runner, cell, &truth, &full, &full_keys, axes, &format!("probe {index}"))?;
            jobs += probed.jobs;
            probes.push(probed.arcs);
        }

        // DISABLE ARCS
        let mut three_state = BTreeMap::new();
        for (output, condition) in &cell.three_state {
            let disable = self.disable_arc(runner, cell, &truth[output], output, condition)?;
            jobs += disable.jobs;
            notes.extend(disable.notes);
            let entry = capacitance.entry(condition.pin.clone()).or_insert(PinCap { rise: 0.0, fall: 0.0 });
            match condition.enabling_edge().opposite() {
                Edge::Rise => entry.rise = entry.rise.max(disable.capacitance),
                Edge::Fall => entry.fall = entry.fall.max(disable.capacitance),
            }
            arcs.push(disable.arc);
            three_state.insert(output.clone(), condition.liberty());
        }

        Ok(CellModel {
            name: cell.name.clone(),
            inputs: cell.inputs.clone(),
            outputs: cell.outputs.clone(),
            functions,
            three_state,
            capacitance,
            output_capacitance,
            arcs,
            conditional: grid.conditional,
            axes: cell.axes.clone(),
            output_loads: cell.output_loads.clone(),
            jobs,
            notes,
            probes,
            ..Default::default()
        })
    }

    /// Whether every side state of an input and output is run on the full grid and written as a
    /// group of its own: a combinational arc of a listed input with more than one state, into an
    /// output that is not three-state.
    fn conditional_pin(&self, cell: &CellSetup, truth: &BTreeMap<String, TruthTable>, input: &str, output: &str, kind: ArcKind) -> Result<bool> {
        if kind != ArcKind::Combinational || !cell.conditional_inputs.iter().any(|pin| pin == input) || cell.three_state.contains_key(output) {
            return Ok(false);
        }
        let table = truth.get(output).with_context(|| format!("no truth table for {output}"))?;
        Ok(table.sensitizing(input)?.len() > 1)
    }

    /// Runs the chosen side states of every arc on a grid: the unconditional groups, each the
    /// slowest of its states at each point, and the groups of the conditional pins.
    fn grid_arcs(
        &self,
        runner: &Runner,
        cell: &CellSetup,
        truth: &BTreeMap<String, TruthTable>,
        full: &[ArcJob],
        full_keys: &[(ArcKey, String)],
        axes: &Axes,
        label: &str,
    ) -> Result<GridArcs> {
        let mut cell = cell.clone();
        cell.axes = axes.clone();
        let cell = &cell;
        let full: Vec<ArcJob> = full
            .iter()
            .map(|arc| {
                let output_axes = cell.output_axes(&arc.output);
                ArcJob { points: grid_order(output_axes.slews.len(), output_axes.loads.len()), ..arc.clone() }
            })
            .collect();
        let (full_values, jobs) = self.run_arcs(runner, cell, &full, label)?;
        let mut candidates: BTreeMap<ArcKey, Vec<Candidate>> = BTreeMap::new();
        for ((arc, values), (key, state)) in full.iter().zip(&full_values).zip(full_keys) {
            let (delay, transition) = self.tables(&cell.for_output(&arc.output), values, arc.input_edge)?;
            let candidate = Candidate { label: state.clone(), state: arc.state.clone(), input_edge: arc.input_edge, delay, transition };
            candidates.entry(key.clone()).or_default().push(candidate);
        }

        let mut arcs = Vec::new();
        let mut conditional = Vec::new();
        for output in &cell.outputs {
            for input in &cell.inputs {
                for kind in [ArcKind::Combinational, ArcKind::Enable] {
                    let rise = candidates.get(&(input.clone(), output.clone(), kind, Edge::Rise));
                    let fall = candidates.get(&(input.clone(), output.clone(), kind, Edge::Fall));
                    let (rise, fall) = match (rise, fall) {
                        (None, None) => continue,
                        (Some(rise), Some(fall)) => (rise, fall),
                        _ => bail!("arc {input} to {output} of {} has only one output edge", cell.name),
                    };
                    if kind == ArcKind::Enable {
                        let merge = |candidates: &[Candidate]| {
                            let tables: Vec<(String, Table, Table)> =
                                candidates.iter().map(|c| (c.label.clone(), c.delay.clone(), c.transition.clone())).collect();
                            slowest_per_point(&tables)
                        };
                        arcs.push(ArcModel {
                            input: input.clone(),
                            output: output.clone(),
                            kind,
                            sense: cell.three_state[output].enable_sense(),
                            rise: merge(rise)?,
                            fall: merge(fall)?,
                        });
                        continue;
                    }
                    let (positive, negative) = sense_groups(&truth[output], input)?;
                    let held = |states: Vec<SideState>| -> Vec<SideState> {
                        match cell.three_state.get(output) {
                            Some(condition) => states.iter().map(|state| condition.held_on(state, &cell.inputs)).collect(),
                            None => states,
                        }
                    };
                    let senses = (held(positive), held(negative));
                    let unconditional = unconditional_groups(input, output, &senses, rise, fall)
                        .with_context(|| format!("{} {input} to {output}", cell.name))?;
                    arcs.extend(unconditional);
                    if self.conditional_pin(cell, truth, input, output, kind)? {
                        conditional.extend(
                            conditional_groups(input, output, &senses, rise, fall).with_context(|| format!("{} {input} to {output}", cell.name))?,
                        );
                    }
                }
            }
        }
        Ok(GridArcs { arcs, conditional, jobs })
    }

    fn tables(&self, cell: &CellSetup, values: &Measurements, edge: Edge) -> Result<(Table, Table)> {
        let header = self.header;
        let mut delay = vec![vec![0.0; cell.axes.loads.len()]; cell.axes.slews.len()];
        let mut transition = delay.clone();
        for i in 0..cell.axes.slews.len() {
            for j in 0..cell.axes.loads.len() {
                let id = point_id(edge, i, j);
                let d = values.get(&self.measure("d", &id)).with_context(|| format!("no delay at point {id}"))?;
                let t = values.get(&self.measure("t", &id)).with_context(|| format!("no transition at point {id}"))?;
                delay[i][j] = d / header.time_unit_s;
                transition[i][j] = t / header.slew_derate_from_library / header.time_unit_s;
            }
        }
        let table = |values| Table { slews: cell.axes.slews.clone(), loads: cell.axes.loads.clone(), values };
        Ok((table(delay), table(transition)))
    }
}

/// A refined axis must rise and hold every point of the kit's axis.
fn refined_or_kit(cell: &str, own: &Option<Vec<f64>>, kit: &[f64], what: &str) -> Result<Vec<f64>> {
    let Some(own) = own else { return Ok(kit.to_vec()) };
    if own.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("{cell}: the {what} axis of the cell table is not strictly rising");
    }
    if let Some(missing) = kit.iter().find(|point| !own.iter().any(|value| (value - *point).abs() <= 1e-9 * point.abs())) {
        bail!("{cell}: the {what} axis of the cell table lacks the kit's point {missing}");
    }
    Ok(own.clone())
}

pub fn read_cell_table(path: &Path) -> Result<CellTable> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

#[cfg(test)]
pub(crate) mod testing {
    use super::*;

    pub fn kit_header() -> Header {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("tests/fixtures/kit_tt_header.lib")).unwrap();
        crate::liberty::read::header(&crate::liberty::read::parse(&text).unwrap()).unwrap()
    }

    pub fn demo_cell(ports: &[&str], inputs: &[&str]) -> CellSetup {
        CellSetup {
            name: "sky130_fd_sc_hd__demo_1".into(),
            ports: ports.iter().map(|s| s.to_string()).collect(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: vec!["Y".into()],
            netlist: "demo.spice".into(),
            axes: Axes { slews: vec![0.01, 0.1], loads: vec![0.001, 0.01] },
            ..Default::default()
        }
    }

    /// A rising on a demo cell's input A with B high, Y falling.
    pub(in crate::char) fn demo_arc(points: Vec<(usize, usize)>) -> ArcJob {
        ArcJob {
            input: "A".into(),
            output: "Y".into(),
            state: crate::function::SideState { levels: vec![("B".into(), true)] },
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            kind: ArcKind::Combinational,
            points,
        }
    }

    pub fn typical() -> Corner {
        Corner { name: "tt_025C_1v80".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

}

#[cfg(test)]
mod tests {
    use super::*;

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
    fn refined_axes_keep_the_kit_points() {
        let kit = Axes { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01] };
        let text = "cell = \"x\"\ninputs = [\"A\"]\noutputs = [\"Y\"]\n";
        let plain: CellTable = toml::from_str(text).unwrap();
        assert_eq!(plain.axes(&kit).unwrap(), kit);

        let refined: CellTable = toml::from_str(&format!("{text}slews = [0.01, 0.1, 0.55, 1.0]\n")).unwrap();
        assert_eq!(refined.axes(&kit).unwrap().slews, vec![0.01, 0.1, 0.55, 1.0]);
        assert_eq!(refined.axes(&kit).unwrap().loads, kit.loads);

        let lacking: CellTable = toml::from_str(&format!("{text}loads = [0.001, 0.005]\n")).unwrap();
        assert!(lacking.axes(&kit).is_err());
        let falling: CellTable = toml::from_str(&format!("{text}slews = [0.01, 0.1, 1.0, 0.55]\n")).unwrap();
        assert!(falling.axes(&kit).is_err());
    }

    #[test]
    fn outputs_with_load_axes_of_their_own_keep_them() {
        let axes = |loads: Vec<f64>| Axes { slews: vec![0.01, 1.5], loads };
        let own = BTreeMap::from([("COUT".to_string(), axes(vec![0.0005, 0.15])), ("SUM".to_string(), axes(vec![0.0005, 0.16]))]);
        let text = "cell = \"x\"\ninputs = [\"A\"]\noutputs = [\"COUT\", \"SUM\"]\n";
        let plain: CellTable = toml::from_str(text).unwrap();
        let loads = plain.output_loads(&own).unwrap();
        assert_eq!(loads["COUT"], vec![0.0005, 0.15]);
        assert_eq!(loads["SUM"], vec![0.0005, 0.16]);

        let refined: CellTable = toml::from_str(&format!("{text}output_loads.SUM = [0.0005, 0.08, 0.16]\n")).unwrap();
        let loads = refined.output_loads(&own).unwrap();
        assert_eq!(loads["SUM"], vec![0.0005, 0.08, 0.16]);
        assert_eq!(loads["COUT"], vec![0.0005, 0.15]);

        // one axis for both, an axis of no output, and one that drops a kit point fail
        let shared: CellTable = toml::from_str(&format!("{text}loads = [0.0005, 0.15]\n")).unwrap();
        assert!(shared.output_loads(&own).is_err());
        let stray: CellTable = toml::from_str(&format!("{text}output_loads.CARRY = [0.0005, 0.15]\n")).unwrap();
        assert!(stray.output_loads(&own).is_err());
        let lacking: CellTable = toml::from_str(&format!("{text}output_loads.SUM = [0.0005, 0.15]\n")).unwrap();
        assert!(lacking.output_loads(&own).is_err());

        // outputs that share the kit's axis have none of their own, and may not be given one
        let same = BTreeMap::from([("COUT".to_string(), axes(vec![0.0005, 0.15])), ("SUM".to_string(), axes(vec![0.0005, 0.15]))]);
        assert!(plain.output_loads(&same).unwrap().is_empty());
        assert!(refined.output_loads(&same).is_err());
        let other_slews = BTreeMap::from([("COUT".to_string(), axes(vec![0.0005, 0.15])), ("SUM".to_string(), Axes { slews: vec![0.01, 1.0], loads: vec![0.0005, 0.16] })]);
        assert!(plain.output_loads(&other_slews).is_err());
        assert!(plain.output_loads(&BTreeMap::from([("COUT".to_string(), axes(vec![0.0005, 0.15]))])).is_err());
    }

    #[test]
    fn each_output_is_benched_on_its_own_loads() {
        let mut cell = testing::demo_cell(&["A", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"], &["A"]);
        cell.outputs = vec!["COUT".into(), "SUM".into()];
        cell.output_loads = BTreeMap::from([("SUM".to_string(), vec![0.002, 0.02, 0.2])]);
        assert_eq!(cell.output_axes("SUM").loads, vec![0.002, 0.02, 0.2]);
        assert_eq!(cell.output_axes("COUT").loads, cell.axes.loads);
        let sum = cell.for_output("SUM");
        assert_eq!(sum.axes.loads, vec![0.002, 0.02, 0.2]);
        assert_eq!(sum.axes.slews, cell.axes.slews);
        assert!(sum.output_loads.is_empty());
        assert!((sum.bench_load("SUM", 2, 1e-12).unwrap() - 0.2e-12).abs() < 1e-24);
    }

    #[test]
    fn cell_table_with_unknown_key_fails() {
        let text = "cell = \"x\"\ninputs = [\"A\"]\noutputs = [\"Y\"]\nextra = 1\n";
        assert!(toml::from_str::<CellTable>(text).is_err());
    }
}
