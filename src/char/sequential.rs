use super::arcs::{
    ArcJob, estimate_reference, every_state, grid_order, point_id, screen_points, side_sources,
    slowest_per_point, slowest_states,
};
use super::capacitance::{ChargeWindow, capacitance_agrees};
use super::search::{
    CaseKey, ConstraintRecord, ConstraintSeed, Outcome, PulseKey, PulseValue, SearchWindow, Start,
    search_measures, search_outcome,
};
use super::truth::logic_level;
use crate::liberty::table::{Table, interpolate_axis};
use super::{
    ArcKind, ArcModel, Bench, CellModel, CellSetup, Edge, FIRST_ESTIMATE_S, PinCap, num,
};
use crate::function::{Sense, SideState, TruthTable, truth_of};
use crate::liberty::read::ConstraintAxes;
use crate::runner::{Job, Measurements, Runner};
use crate::template::{self, Values};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;

/// A setup or hold point passes while the clock-to-output delay stays within this share above
/// its delay with the data a whole window away.
pub const PUSH_OUT: f64 = 0.10;
pub const BISECTION_STEPS: usize = 12;

// Largest time step of a bisection run, as a share of the run. Against 1/2000 it moved the hold
// limit of SCE rising (D high, SCD low, smallest slews) by 0.7 ps, under the 1.1 ps the bisection
// resolves there, and took a third of the time.
const BISECTION_MAX_STEP: f64 = 1.0 / 400.0;

const START_S: f64 = 0.1e-9;
// ngspice reads a pulse width of 0 as the whole run, so the shortest pulse has a 1 ps top.
const SHORTEST_FLAT_S: f64 = 1e-12;

/// The state of a flip-flop, from `cells/CELL.toml`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlipFlopTable {
    pub state: String,
    pub state_inverse: String,
    pub clocked_on: String,
    pub next_state: String,
    /// each output with the state it follows (`state` or `state_inverse`)
    pub outputs: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum ConstraintKind {
    Setup,
    Hold,
}

impl ConstraintKind {
    pub fn liberty(self) -> &'static str {
        match self {
            ConstraintKind::Setup => "setup_rising",
            ConstraintKind::Hold => "hold_rising",
        }
    }

    fn word(self) -> &'static str {
        match self {
            ConstraintKind::Setup => "setup",
            ConstraintKind::Hold => "hold",
        }
    }
}

/// Setup or hold of one data pin: `slews` of each table is the clock transition, `loads` the
/// data transition.
#[derive(Debug, Clone)]
pub struct ConstraintModel {
    pub pin: String,
    pub related: String,
    pub kind: ConstraintKind,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Debug, Clone)]
pub struct PulseWidthModel {
    pub clock: String,
    pub slews: Vec<f64>,
    pub high: Vec<f64>,
    pub low: Vec<f64>,
}

#[derive(Debug, Clone, Default)]
pub struct FlipFlopModel {
    pub state: String,
    pub state_inverse: String,
    pub clocked_on: String,
    pub next_state: String,
}

/// How a constraint bench moves the data: a bisection to the push-out limit, or a plain sweep of
/// arrivals (seconds) for the second measure.
pub enum Search {
    Bisection,
    Sweep(Vec<f64>),
}

/// Words for the Liberty comment and the report.
pub fn criterion() -> String {
    format!(
        "Setup and hold are the least data arrival, found by {BISECTION_STEPS} bisection steps over a window \
         of 1 ns plus both ramps on either side of the clock edge, at which the flip-flop stores the clocked value \
         with a clock-to-output delay at most {:.0} % above its delay with the data a whole window away, \
         the output loaded by the first load of its index. \
         A point between the kit's index values starts instead from a window of {:.0} ps about the value that the \
         table interpolates there, widened until it brackets the limit and bisected to the same resolution. \
         min_pulse_width is found the same way on the width of the clock pulse, and a pulse with a flat top \
         of 1 ps is the shortest run.",
        PUSH_OUT * 100.0,
        super::search::NARROW_WINDOW_S * 1e12
    )
}

// TIMELINES

/// Times of a constraint bench (seconds). The clock's loading edge stores the old value, the
/// measured edge crosses its threshold at `clock_cross`, and the data crosses at
/// `clock_cross - c` (setup) or `clock_cross + c` (hold), with `c` inside plus or minus `window`.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintTimeline {
    pub window: f64,
    pub prepare: f64,
    pub clock_cross: f64,
    pub measured_start: f64,
    pub period: f64,
    pub high: f64,
    pub stop: f64,
}

pub fn constraint_timeline(clock_ramp: f64, data_ramp: f64, clock_fraction: f64) -> ConstraintTimeline {
    let window = 1e-9 + clock_ramp + data_ramp;
    let prepare = START_S + clock_ramp + 1e-9;
    let clock_cross = prepare + data_ramp + 0.5e-9 + window + data_ramp;
    let measured_start = clock_cross - clock_fraction * clock_ramp;
    let period = measured_start - START_S;
    ConstraintTimeline {
        window,
        prepare,
        clock_cross,
        measured_start,
        period,
        high: (period - 2.0 * clock_ramp) / 2.0,
        stop: measured_start + clock_ramp + 3e-9,
    }
}

/// Time from the start of a ramp to its crossing of the input threshold.
fn crossing(edge: Edge, ramp: f64, rise_fraction: f64, fall_fraction: f64) -> f64 {
    match edge {
        Edge::Rise => rise_fraction * ramp,
        Edge::Fall => (1.0 - fall_fraction) * ramp,
    }
}

/// Width of a clock pulse between its threshold crossings, from its flat top and ramp.
pub fn pulse_width(high: bool, flat: f64, ramp: f64, rise_fraction: f64, fall_fraction: f64) -> f64 {
    if high {
        ramp + flat + crossing(Edge::Fall, ramp, rise_fraction, fall_fraction) - crossing(Edge::Rise, ramp, rise_fraction, fall_fraction)
    } else {
        ramp + flat + crossing(Edge::Rise, ramp, rise_fraction, fall_fraction) - crossing(Edge::Fall, ramp, rise_fraction, fall_fraction)
    }
}

/// A stored level read from the end of a run, within 10 % of its rail.
fn stored(volts: f64, vdd: f64, expected: bool, what: &str) -> Result<()> {
    let level = logic_level(volts, vdd).with_context(|| format!("{what}: output at {volts:.3} V"))?;
    if level != expected {
        bail!("{what}: the output holds {} where the next state gives {}", level as u8, expected as u8);
    }
    Ok(())
}

// SECOND MEASURE

/// Steps of the sweep that checks a bisection, and how far the two may differ.
pub const SWEEP_STEP_S: f64 = 1e-12;
pub const SWEEP_POINTS: usize = 9;
pub const SWEEP_AGREEMENT_S: f64 = 2e-12;

/// Arrivals of a sweep centred on a bisection's result.
pub fn sweep_arrivals(centre: f64) -> Vec<f64> {
    let half = (SWEEP_POINTS / 2) as f64;
    (0..SWEEP_POINTS).map(|k| centre + (k as f64 - half) * SWEEP_STEP_S).collect()
}

/// The push-out limit read from a sweep of rising arrivals: each with its delay, or none where
/// the flip-flop stored the wrong level. Between a pushed-out and a passing arrival the delay is
/// taken as straight.
pub fn sweep_limit(arrivals: &[f64], delays: &[Option<f64>], reference: f64) -> Result<f64> {
    if arrivals.len() != delays.len() || arrivals.len() < 2 {
        bail!("a sweep needs at least two arrivals, each with its delay");
    }
    if arrivals.windows(2).any(|pair| !(pair[1] > pair[0])) || !(reference > 0.0) {
        bail!("the arrivals of a sweep must rise and its reference delay be positive");
    }
    let limit = (1.0 + PUSH_OUT) * reference;
    let passes: Vec<bool> = delays.iter().map(|delay| delay.is_some_and(|delay| delay <= limit)).collect();
    let Some(first) = passes.iter().position(|pass| *pass) else { bail!("no arrival of the sweep passes") };
    if first == 0 {
        bail!("the first arrival of the sweep already passes, so the limit lies below it");
    }
    if passes[first..].iter().any(|pass| !pass) {
        bail!("the sweep passes and then fails again");
    }
    Ok(match delays[first - 1] {
        Some(late) => {
            let early = delays[first].unwrap();
            arrivals[first - 1] + (late - limit) / (late - early) * (arrivals[first] - arrivals[first - 1])
        }
        None => arrivals[first],
    })
}

/// A bisection's result against the sweep's.
pub fn sweep_agrees(bisection: f64, sweep: f64) -> Result<()> {
    if !((bisection - sweep).abs() <= SWEEP_AGREEMENT_S) {
        bail!(
            "the bisection gives {:.2} ps and the sweep {:.2} ps, more than {:.0} ps apart",
            bisection * 1e12,
            sweep * 1e12,
            SWEEP_AGREEMENT_S * 1e12
        );
    }
    Ok(())
}

// PLANS

/// One data vector clocked in after a loading vector that stores the other value.
#[derive(Debug, Clone, PartialEq)]
pub struct ClockArc {
    pub output: String,
    pub loading: SideState,
    pub data: SideState,
    pub output_edge: Edge,
}

/// One constraint bench: a data pin's edge under one side state.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintCase {
    pub pin: String,
    pub kind: ConstraintKind,
    pub edge: Edge,
    pub state: SideState,
    pub output: String,
    /// level stored by the measured clock edge
    pub stored: bool,
}

impl ConstraintCase {
    /// The pin's level before and after its edge, and the edge of the output.
    fn levels(&self) -> (bool, bool, Edge) {
        let output_edge = if self.stored { Edge::Rise } else { Edge::Fall };
        (self.edge == Edge::Fall, self.edge == Edge::Rise, output_edge)
    }
}

fn state_of(inputs: &[String], vector: usize) -> SideState {
    SideState { levels: inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), vector & (1 << bit) != 0)).collect() }
}

#[cfg(test)]
fn vector_of(inputs: &[String], levels: &[(String, bool)]) -> Result<usize> {
    let mut vector = 0;
    for (bit, pin) in inputs.iter().enumerate() {
        let Some((_, high)) = levels.iter().find(|(name, _)| name == pin) else { bail!("no level for {pin}") };
        if *high {
            vector |= 1 << bit;
        }
    }
    Ok(vector)
}

/// Level of an output after the state takes `next`.
fn output_level(ff: &FlipFlopTable, output: &str, next: bool) -> Result<bool> {
    match ff.outputs.get(output) {
        Some(state) if *state == ff.state => Ok(next),
        Some(state) if *state == ff.state_inverse => Ok(!next),
        Some(other) => bail!("output {output} follows {other}, which is neither {} nor {}", ff.state, ff.state_inverse),
        None => bail!("output {output} is not listed under ff.outputs"),
    }
}

/// Every data vector, for each output, after the first vector that stores the other level.
pub fn plan_clock_arcs(ff: &FlipFlopTable, next: &TruthTable) -> Result<Vec<ClockArc>> {
    let mut arcs = Vec::new();
    for output in ff.outputs.keys() {
        for vector in 0..next.outputs.len() {
            let value = next.outputs[vector];
            let Some(loading) = (0..next.outputs.len()).find(|&other| next.outputs[other] != value) else {
                bail!("the next state {} is constant", ff.next_state);
            };
            let level = output_level(ff, output, value)?;
            arcs.push(ClockArc {
                output: output.clone(),
                loading: state_of(&next.inputs, loading),
                data: state_of(&next.inputs, vector),
                output_edge: if level { Edge::Rise } else { Edge::Fall },
            });
        }
    }
    Ok(arcs)
}

/// Every data pin, kind, edge and side state under which the pin sets the next state.
pub fn plan_constraints(ff: &FlipFlopTable, next: &TruthTable) -> Result<Vec<ConstraintCase>> {
    let output = ff.outputs.keys().next().context("the flip-flop has no output")?.clone();
    let mut cases = Vec::new();
    for pin in &next.inputs {
        let states = next.sensitizing(pin)?;
        if states.is_empty() {
            bail!("the next state does not depend on {pin}");
        }
        for (state, sense) in states {
            for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
                for edge in [Edge::Rise, Edge::Fall] {
                    let after = edge == Edge::Rise;
                    let kept = match kind {
                        ConstraintKind::Setup => after,
                        ConstraintKind::Hold => !after,
                    };
                    let next_value = (sense == Sense::Positive) == kept;
                    cases.push(ConstraintCase {
                        pin: pin.clone(),
                        kind,
                        edge,
                        state: state.clone(),
                        output: output.clone(),
                        stored: output_level(ff, &output, next_value)?,
                    });
                }
            }
        }
    }
    Ok(cases)
}

/// The data pins of a flip-flop and every constraint case of them.
fn constraint_plan(cell: &CellSetup, ff: &FlipFlopTable) -> Result<(Vec<String>, Vec<ConstraintCase>)> {
    let data_pins: Vec<String> = cell.inputs.iter().filter(|pin| **pin != ff.clocked_on).cloned().collect();
    let next = truth_of(&ff.next_state, &data_pins)?;
    let cases = plan_constraints(ff, &next)?;
    Ok((data_pins, cases))
}

pub(super) fn case_key(case: &ConstraintCase) -> CaseKey {
    (case.pin.clone(), case.kind, case.edge, case.state.label())
}

pub(super) fn pulse_key(high: bool, case: &ConstraintCase) -> PulseKey {
    (high, format!("{} {} {}", case.pin, case.edge.word(), case.state.label()))
}

/// Every constraint and pulse case of a flip-flop, and those that run: all of them, or the side
/// states that screening carried.
pub(super) struct RunPlan<'c> {
    all: Vec<&'c ConstraintCase>,
    /// setup cases of the first data pin, one for each stored level, which the clock pulses clock in
    all_pulses: Vec<&'c ConstraintCase>,
    constraints: Vec<&'c ConstraintCase>,
    pulses: Vec<(bool, &'c ConstraintCase)>,
}

impl<'c> RunPlan<'c> {
    pub(super) fn new(cases: &'c [ConstraintCase], seed: Option<&ConstraintSeed>) -> Result<RunPlan<'c>> {
        let first = &cases.first().context("a flip-flop without constraint cases")?.pin;
        let mut all_pulses: Vec<&ConstraintCase> = Vec::new();
        for case in cases.iter().filter(|case| &case.pin == first && case.kind == ConstraintKind::Setup) {
            if !all_pulses.iter().any(|other| other.stored == case.stored) {
                all_pulses.push(case);
            }
        }
        let all: Vec<&ConstraintCase> = cases.iter().collect();
        let every_pulse: Vec<(bool, &ConstraintCase)> =
            [true, false].into_iter().flat_map(|high| all_pulses.iter().map(move |case| (high, *case))).collect();
        let Some(carried) = seed.and_then(|seed| seed.carried.as_ref()) else {
            return Ok(RunPlan { constraints: all.clone(), pulses: every_pulse, all, all_pulses });
        };

        for key in &carried.constraints {
            if !all.iter().any(|case| &case_key(case) == key) {
                bail!("carried side state {key:?} is no constraint case of this flip-flop");
            }
        }
        for key in &carried.pulses {
            if !every_pulse.iter().any(|(high, case)| &pulse_key(*high, case) == key) {
                bail!("carried side state {key:?} is no pulse case of this flip-flop");
            }
        }
        let constraints: Vec<&ConstraintCase> = all.iter().copied().filter(|case| carried.constraints.contains(&case_key(case))).collect();
        let pulses: Vec<(bool, &ConstraintCase)> =
            every_pulse.iter().copied().filter(|(high, case)| carried.pulses.contains(&pulse_key(*high, case))).collect();
        for case in &all {
            if !constraints.iter().any(|run| run.pin == case.pin && run.kind == case.kind && run.edge == case.edge) {
                bail!("screening carried no side state of {} {} {}", case.pin, case.kind.word(), case.edge.word());
            }
        }
        for high in [true, false] {
            if !pulses.iter().any(|(polarity, _)| *polarity == high) {
                bail!("screening carried no case of the {} pulse", if high { "high" } else { "low" });
            }
        }
        Ok(RunPlan { all, all_pulses, constraints, pulses })
    }

    fn runs(&self, case: &ConstraintCase) -> bool {
        self.constraints.iter().any(|run| std::ptr::eq(*run, case))
    }
}

/// The largest recorded value of a table at one point, with the side state that sets it. Equal
/// values keep the first case. A case that runs must have a value there.
fn largest_recorded(members: &[&ConstraintCase], plan: &RunPlan, record: &ConstraintRecord, related: f64, constrained: f64) -> Result<(String, f64)> {
    let mut largest: Option<(String, f64)> = None;
    for case in members {
        match record.constraint(&case_key(case), related, constrained) {
            None if plan.runs(case) => {
                bail!("{} {} {}, data {}, has no value at {related}, {constrained}", case.pin, case.kind.word(), case.edge.word(), case.state.label())
            }
            None => {}
            Some(value) if largest.as_ref().is_none_or(|(_, best)| value > *best) => largest = Some((case.state.label(), value)),
            Some(_) => {}
        }
    }
    largest.with_context(|| format!("no side state has a constraint at {related}, {constrained}"))
}

/// One point of a constraint or pulse deck: clock slew, data slew (0 for a pulse), both in
/// library units, and where its search starts.
#[derive(Debug, Clone, PartialEq)]
pub struct SearchPoint {
    pub id: String,
    pub related: f64,
    pub constrained: f64,
    pub start: Start,
}

#[derive(Debug, Clone, Copy)]
enum Owner<'c> {
    Constraint(&'c ConstraintCase),
    Pulse(bool, &'c ConstraintCase),
}

/// A constraint or pulse deck with the points it searches.
struct SearchJob<'c> {
    owner: Owner<'c>,
    points: Vec<SearchPoint>,
    job: Job,
}

#[derive(Debug, Clone, Copy, Default)]
struct SearchCount {
    decks: usize,
    points: usize,
    runs: usize, // transients, one reference for each point included
}

impl SearchCount {
    fn add(&mut self, other: &SearchCount) {
        self.decks += other.decks;
        self.points += other.points;
        self.runs += other.runs;
    }
}

/// Bisection steps on the clock slew of a pulse bend.
pub const BEND_STEPS: usize = 8;

// BENCHES

impl<'a> Bench<'a> {
    fn fractions(&self) -> (f64, f64) {
        (self.header.input_threshold_pct_rise / 100.0, self.header.input_threshold_pct_fall / 100.0)
    }

    fn ramp_of(&self, slew: f64, edge: Edge) -> Result<f64> {
        let header = self.header;
        let (lower, upper) = match edge {
            Edge::Rise => (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
            Edge::Fall => (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
        };
        super::ramp_time(slew * header.time_unit_s, lower, upper, header.slew_derate_from_library)
    }


    fn level(&self, high: bool) -> String {
        num(if high { self.corner.vdd } else { 0.0 })
    }

    /// Every data vector clocked in turn; the output after each edge must follow the next state.
    fn capture_job(&self, cell: &CellSetup, ff: &FlipFlopTable, next: &TruthTable) -> Result<Job> {
        let vdd = self.corner.vdd;
        let period = 3e-9;
        let clock_start = 1.5e-9;
        let clock_ramp = self.ramp_of(cell.axes.slews[0], Edge::Rise)?;
        let mut data = Vec::new();
        for (bit, pin) in next.inputs.iter().enumerate() {
            let mut points = vec!["0".to_string(), self.level(false)];
            for vector in 0..next.outputs.len() {
                let at = vector as f64 * period + 0.2e-9;
                points.push(format!("{} {}", num(at), self.level(vector > 0 && (vector - 1) & (1 << bit) != 0)));
                points.push(format!("{} {}", num(at + 20e-12), self.level(vector & (1 << bit) != 0)));
            }
            data.push(format!("v_{} {pin} 0 pwl({})", pin.to_lowercase(), points.join(" ")));
        }
        let mut reads = Vec::new();
        let mut measures = Vec::new();
        for vector in 0..next.outputs.len() {
            for output in ff.outputs.keys() {
                let name = format!("s_{}_{vector}", output.to_lowercase());
                let at = vector as f64 * period + 2.9e-9;
                reads.push(format!("meas tran {name} find v({output}) at={}", num(at)));
                measures.push(name);
            }
        }
        let load = cell.axes.loads[0] * self.header.capacitance_unit_f;
        let mut values = self.header_values(cell)?;
        values.insert("data", data.join("\n"));
        values.insert("clock", ff.clocked_on.clone());
        values.insert("vdd", num(vdd));
        values.insert("clock_start", num(clock_start));
        values.insert("clock_ramp", num(clock_ramp));
        values.insert("clock_high", num(1e-9));
        values.insert("period", num(period));
        values.insert(
            "loads",
            ff.outputs.keys().map(|output| format!("c_{} {output} 0 {}", output.to_lowercase(), num(load))).collect::<Vec<_>>().join("\n"),
        );
        let stop = next.outputs.len() as f64 * period;
        values.insert("step", num(stop / 4000.0));
        values.insert("stop", num(stop));
        values.insert("reads", reads.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/capture.sp")?, &values)?;
        Ok(Job { name: format!("{}/capture", cell.name), deck, measures })
    }

    /// One deck for a data vector clocked in after its loading vector, over a list of points.
    fn clock_arc_job(&self, cell: &CellSetup, ff: &FlipFlopTable, arc: &ClockArc, points: &[(usize, usize)], label: &str) -> Result<Job> {
        let vdd = self.corner.vdd;
        let (rise_fraction, _) = self.fractions();
        let data_ramp = self.ramp_of(cell.axes.slews[0], Edge::Rise)?;
        let stanza = template::load(self.templates, "spice/clock_arc_point.sp")?;
        let (output_level, slew_start, slew_end) = self.output_levels(arc.output_edge);

        let mut sources = Vec::new();
        let mut changing = Vec::new();
        for ((pin, from), (_, to)) in arc.loading.levels.iter().zip(&arc.data.levels) {
            let name = format!("v_{}", pin.to_lowercase());
            if from == to {
                sources.push(format!("{name} {pin} 0 {}", self.level(*to)));
            } else {
                sources.push(format!("{name} {pin} 0 pulse({} {} 1 10p 10p 100 200)", self.level(*from), self.level(*to)));
                changing.push((name, *from, *to));
            }
        }

        let mut stanzas = Vec::new();
        let mut measures = Vec::new();
        for (index, &(i, j)) in points.iter().enumerate() {
            let ramp = self.ramp_of(cell.axes.slews[i], Edge::Rise)?;
            let high = 1.5e-9;
            let period = 2.0 * ramp + high + 3e-9;
            let measured_start = START_S + period;
            let prepare = START_S + ramp + 0.5e-9;
            let alters: Vec<String> = changing
                .iter()
                .map(|(name, from, to)| {
                    format!(
                        "alter @{name}[pulse] = [ {} {} {} {} {} 100 200 ]",
                        self.level(*from),
                        self.level(*to),
                        num(prepare),
                        num(data_ramp),
                        num(data_ramp)
                    )
                })
                .collect();
            let (reference, load_ratio) = match estimate_reference(&points[..index], (i, j)) {
                Some((ri, rj)) => (format!("est_{}", point_id(Edge::Rise, ri, rj)), cell.axes.loads[j] / cell.axes.loads[rj]),
                None => ("est_first".to_string(), cell.axes.loads[j] / cell.axes.loads[0]),
            };
            let id = point_id(Edge::Rise, i, j);
            stanzas.push(template::render(
                &stanza,
                &Values::from([
                    ("id", id.clone()),
                    ("slew", num(cell.axes.slews[i] * self.header.time_unit_s)),
                    ("load", num(cell.axes.loads[j] * self.header.capacitance_unit_f)),
                    ("vdd", num(vdd)),
                    ("start", num(START_S)),
                    ("ramp", num(ramp)),
                    ("high", num(high)),
                    ("period", num(period)),
                    ("data_alters", alters.join("\n")),
                    ("measured_start", num(measured_start)),
                    ("load_ratio", num(load_ratio)),
                    ("reference", reference),
                    ("clock", ff.clocked_on.clone()),
                    ("clock_level", num(rise_fraction * vdd)),
                    ("output", arc.output.clone()),
                    ("output_level", num(output_level)),
                    ("output_edge", arc.output_edge.word().to_string()),
                    ("slew_start", num(slew_start)),
                    ("slew_end", num(slew_end)),
                ]),
            )?);
            for kind in ["d", "t", "end"] {
                measures.push(format!("{kind}_{id}"));
            }
        }

        let mut values = self.header_values(cell)?;
        values.insert("clock", ff.clocked_on.clone());
        values.insert("output", arc.output.clone());
        values.insert("output_edge", arc.output_edge.word().to_string());
        values.insert("state", arc.data.label());
        values.insert("loading", arc.loading.label());
        values.insert("data", sources.join("\n"));
        values.insert("vdd", num(vdd));
        values.insert("start", num(START_S));
        values.insert("first_estimate", num(FIRST_ESTIMATE_S));
        values.insert("points", stanzas.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/clock_arc.sp")?, &values)?;
        let name = format!("{}/{}->{}/{}/{}/{label}", cell.name, ff.clocked_on, arc.output, arc.output_edge.word(), arc.data.label());
        Ok(Job { name, deck, measures })
    }

    /// The clock-to-output delay of the measured clock edge.
    fn delay_meas(&self, name: &str, clock: &str, output: &str, measured_start: f64, output_edge: Edge) -> String {
        let vdd = self.corner.vdd;
        let (output_level, _, _) = self.output_levels(output_edge);
        format!(
            "meas tran {name} trig v({clock}) val={} td={} rise=1 targ v({output}) val={} td={} {}=1",
            num(self.fractions().0 * vdd),
            num(measured_start),
            num(output_level),
            num(measured_start),
            output_edge.word()
        )
    }

    /// The judging lines after one run of a bisection: the stored level, then the push-out.
    fn judge(&self, clock: &str, output: &str, stored: bool, measured_start: f64, output_edge: Edge) -> String {
        let vdd = self.corner.vdd;
        let compare = if stored { format!("> {}", num(0.9 * vdd)) } else { format!("< {}", num(0.1 * vdd)) };
        [
            format!("let qend = v({output})[length(time) - 1]"),
            "set ok = 0".to_string(),
            format!("if qend {compare}"),
            format!("  {}", self.delay_meas("dd", clock, output, measured_start, output_edge)),
            format!("  if dd <= {} * $ref", num(1.0 + PUSH_OUT)),
            "    set ok = 1".to_string(),
            "  end".to_string(),
            "end".to_string(),
        ]
        .join("\n")
    }

    /// One constraint deck: a search, or a sweep, at each of its points.
    fn constraint_job(&self, cell: &CellSetup, ff: &FlipFlopTable, case: &ConstraintCase, points: &[SearchPoint], search: &Search) -> Result<Job> {
        let vdd = self.corner.vdd;
        let (rise_fraction, fall_fraction) = self.fractions();
        let (old, new, output_edge) = case.levels();
        let (output_level, _, _) = self.output_levels(output_edge);
        let stanza = match search {
            Search::Bisection => template::load(self.templates, "spice/constraint_point.sp")?,
            Search::Sweep(_) => template::load(self.templates, "spice/constraint_sweep_point.sp")?,
        };
        let mut stanzas = Vec::new();
        let mut measures = Vec::new();
        for point in points {
            let clock_ramp = self.ramp_of(point.related, Edge::Rise)?;
            let data_ramp = self.ramp_of(point.constrained, case.edge)?;
            let times = constraint_timeline(clock_ramp, data_ramp, rise_fraction);
            let offset = crossing(case.edge, data_ramp, rise_fraction, fall_fraction);
            let data_alter = match case.kind {
                ConstraintKind::Setup => format!(
                    "let td = {} - $c - {}\nalter @vdata[pulse] = [ {} {} $&td {} {} 100 200 ]",
                    num(times.clock_cross),
                    num(offset),
                    self.level(old),
                    self.level(new),
                    num(data_ramp),
                    num(data_ramp)
                ),
                ConstraintKind::Hold => format!(
                    "let pw = {} + $c - {} - {} - {}\nalter @vdata[pulse] = [ {} {} {} {} {} $&pw 200 ]",
                    num(times.clock_cross),
                    num(offset),
                    num(times.prepare),
                    num(data_ramp),
                    self.level(new),
                    self.level(old),
                    num(times.prepare),
                    num(data_ramp),
                    num(data_ramp)
                ),
            };
            let transient = format!("tran {} {} 0 {}", num(times.stop / 2000.0), num(times.stop), num(times.stop * BISECTION_MAX_STEP));
            let id = point.id.clone();
            let mut values = Values::from([
                ("id", id.clone()),
                ("clock_slew", num(point.related * self.header.time_unit_s)),
                ("data_slew", num(point.constrained * self.header.time_unit_s)),
                ("window", num(times.window)),
                ("vdd", num(vdd)),
                ("start", num(START_S)),
                ("clock_ramp", num(clock_ramp)),
                ("high", num(times.high)),
                ("reference", num(times.window)),
                ("data_alter", data_alter.clone()),
                ("transient", transient.clone()),
                ("output", case.output.clone()),
                ("measured_start", num(times.measured_start)),
                ("clock", ff.clocked_on.clone()),
                ("clock_level", num(rise_fraction * vdd)),
                ("output_level", num(output_level)),
                ("output_edge", output_edge.word().to_string()),
            ]);
            match search {
                Search::Bisection => {
                    let window = SearchWindow::new(point.start, -times.window, times.window)?;
                    let judge = self.judge(&ff.clocked_on, &case.output, case.stored, times.measured_start, output_edge);
                    values.insert("search", window.render(self.templates, &id, &format!("{data_alter}\n{transient}"), &judge)?);
                    for kind in ["end", "pre", "ref"] {
                        measures.push(format!("{kind}_{id}"));
                    }
                    measures.extend(search_measures(&id));
                }
                Search::Sweep(arrivals) => {
                    let vdd_share = if case.stored { format!("> {}", num(0.9 * vdd)) } else { format!("< {}", num(0.1 * vdd)) };
                    values.insert("arrivals", arrivals.iter().map(|arrival| num(*arrival)).collect::<Vec<_>>().join(" "));
                    values.insert("compare", vdd_share);
                    values.insert("delay", self.delay_meas("dd", &ff.clocked_on, &case.output, times.measured_start, output_edge));
                    measures.push(format!("ref_{id}"));
                    for k in 0..arrivals.len() {
                        measures.push(format!("end_{id}_{k}"));
                        measures.push(format!("delay_{id}_{k}"));
                    }
                }
            }
            stanzas.push(template::render(&stanza, &values)?);
        }
        let mut values = self.header_values(cell)?;
        values.insert("kind", case.kind.word().to_string());
        values.insert("pin", case.pin.clone());
        values.insert("pin_edge", case.edge.word().to_string());
        values.insert("clock", ff.clocked_on.clone());
        values.insert("state", case.state.label());
        values.insert("sides", side_sources(&case.state, vdd));
        values.insert("output", case.output.clone());
        values.insert("load", num(cell.axes.loads[0] * self.header.capacitance_unit_f));
        values.insert("points", stanzas.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/constraint.sp")?, &values)?;
        let name = format!("{}/{}/{} {}/{}", cell.name, case.pin, case.kind.word(), case.edge.word(), case.state.label());
        Ok(Job { name, deck, measures })
    }

    /// One pulse-width deck: a clock pulse of either level clocking a data change in, searched on
    /// the flat top of the pulse at each clock slew of its points.
    fn pulse_job(&self, cell: &CellSetup, ff: &FlipFlopTable, high: bool, case: &ConstraintCase, points: &[SearchPoint]) -> Result<Job> {
        let vdd = self.corner.vdd;
        let (rise_fraction, _) = self.fractions();
        let (old, new, output_edge) = case.levels();
        let (output_level, _, _) = self.output_levels(output_edge);
        let data_ramp = self.ramp_of(cell.axes.slews[0], case.edge)?;
        let stanza = template::load(self.templates, "spice/pulse_width_point.sp")?;
        let mut stanzas = Vec::new();
        let mut measures = Vec::new();
        for point in points {
            let slew = point.related;
            let ramp = self.ramp_of(slew, Edge::Rise)?;
            let window = 1e-9 + 2.0 * ramp;
            let (loading_high, data_start, measured_start, pulse_alter, stop) = if high {
                let data_start = START_S + 2.0 * ramp + 1.5e-9;
                let measured_start = data_start + data_ramp + 1e-9;
                let alter = format!("alter @vpulse[pulse] = [ 0 {} {} {} {} $c 100 200 ]", num(vdd), num(measured_start), num(ramp), num(ramp));
                (1e-9, data_start, measured_start, alter, measured_start + 2.0 * ramp + window + 3e-9)
            } else {
                let data_start = START_S + ramp + 0.5e-9;
                let measured_start = data_start + data_ramp + 0.5e-9 + ramp + window;
                let alter = format!(
                    "let tdip = {} - {} - $c\nalter @vpulse[pulse] = [ 0 {} $&tdip {} {} $c 100 200 ]",
                    num(measured_start),
                    num(ramp),
                    num(-vdd),
                    num(ramp),
                    num(ramp)
                );
                (100.0, data_start, measured_start, alter, measured_start + ramp + 3e-9)
            };
            let transient = format!("tran {} {} 0 {}", num(stop / 2000.0), num(stop), num(stop * BISECTION_MAX_STEP));
            let id = point.id.clone();
            let search = SearchWindow::new(point.start, SHORTEST_FLAT_S, window)?;
            let judge = self.judge(&ff.clocked_on, &case.output, case.stored, measured_start, output_edge);
            stanzas.push(template::render(
                &stanza,
                &Values::from([
                    ("id", id.clone()),
                    ("clock_slew", num(slew * self.header.time_unit_s)),
                    ("window", num(window)),
                    ("vdd", num(vdd)),
                    ("start", num(START_S)),
                    ("clock_ramp", num(ramp)),
                    ("loading_high", num(loading_high)),
                    ("old", self.level(old)),
                    ("new", self.level(new)),
                    ("data_start", num(data_start)),
                    ("data_ramp", num(data_ramp)),
                    ("reference", num(window)),
                    ("pulse_alter", pulse_alter.clone()),
                    ("transient", transient.clone()),
                    ("output", case.output.clone()),
                    ("measured_start", num(measured_start)),
                    ("clock", ff.clocked_on.clone()),
                    ("clock_level", num(rise_fraction * vdd)),
                    ("output_level", num(output_level)),
                    ("output_edge", output_edge.word().to_string()),
                    ("search", search.render(self.templates, &id, &format!("{pulse_alter}\n{transient}"), &judge)?),
                ]),
            )?);
            for kind in ["end", "pre", "ref"] {
                measures.push(format!("{kind}_{id}"));
            }
            measures.extend(search_measures(&id));
        }
        let polarity = if high { "high" } else { "low" };
        let mut values = self.header_values(cell)?;
        values.insert("clock", ff.clocked_on.clone());
        values.insert("polarity", polarity.to_string());
        values.insert("output", case.output.clone());
        values.insert("output_edge", output_edge.word().to_string());
        values.insert("state", case.state.label());
        values.insert("sides", side_sources(&case.state, vdd));
        values.insert("pin", case.pin.clone());
        values.insert("load", num(cell.axes.loads[0] * self.header.capacitance_unit_f));
        values.insert("points", stanzas.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/pulse_width.sp")?, &values)?;
        let name = format!("{}/{}/{polarity} pulse/{} {}", cell.name, ff.clocked_on, case.pin, case.edge.word());
        Ok(Job { name, deck, measures })
    }

    /// Constraint and pulse-width decks for every point of `axes` that the record lacks, one deck
    /// for each case. A search starts from the case's table on the `guide` axes where given, and
    /// from the whole window otherwise.
    #[allow(clippy::too_many_arguments)]
    fn search_jobs<'c>(
        &self,
        cell: &CellSetup,
        ff: &FlipFlopTable,
        plan: &RunPlan<'c>,
        axes: &ConstraintAxes,
        record: &ConstraintRecord,
        guide: Option<&ConstraintAxes>,
    ) -> Result<Vec<SearchJob<'c>>> {
        let unit_t = self.header.time_unit_s;
        let mut jobs = Vec::new();
        for case in &plan.constraints {
            let key = case_key(case);
            let table = match guide {
                Some(guide) => Some(
                    record
                        .case_table(&key, &guide.related, &guide.constrained)
                        .with_context(|| format!("{} {key:?} has no table to start its searches from", cell.name))?,
                ),
                None => None,
            };
            let mut points = Vec::new();
            for (i, related) in axes.related.iter().enumerate() {
                for (j, constrained) in axes.constrained.iter().enumerate() {
                    if record.constraint(&key, *related, *constrained).is_some() {
                        continue;
                    }
                    let start = match &table {
                        Some(table) => Start::Near(crate::liberty::table::interpolate(table, *related, *constrained)? * unit_t),
                        None => Start::Whole,
                    };
                    points.push(SearchPoint { id: format!("{i}_{j}"), related: *related, constrained: *constrained, start });
                }
            }
            if !points.is_empty() {
                let job = self.constraint_job(cell, ff, case, &points, &Search::Bisection)?;
                jobs.push(SearchJob { owner: Owner::Constraint(case), points, job });
            }
        }
        for &(high, case) in &plan.pulses {
            let key = pulse_key(high, case);
            let flats = match guide {
                Some(guide) => Some((
                    guide.pulse.clone(),
                    record
                        .pulse_axis(&key, &guide.pulse)
                        .with_context(|| format!("{} {key:?} has no pulse widths to start its searches from", cell.name))?
                        .iter()
                        .map(|value| value.flat)
                        .collect::<Vec<f64>>(),
                )),
                None => None,
            };
            let mut points = Vec::new();
            for (i, slew) in axes.pulse.iter().enumerate() {
                if record.pulse(&key, *slew).is_some() {
                    continue;
                }
                let start = match &flats {
                    Some((slews, flats)) => Start::Near(interpolate_axis(slews, flats, *slew)?),
                    None => Start::Whole,
                };
                points.push(SearchPoint { id: format!("{i}"), related: *slew, constrained: 0.0, start });
            }
            if !points.is_empty() {
                let job = self.pulse_job(cell, ff, high, case, &points)?;
                jobs.push(SearchJob { owner: Owner::Pulse(high, case), points, job });
            }
        }
        Ok(jobs)
    }

    /// Reads the searches of one deck into the record.
    fn absorb(&self, cell: &CellSetup, ff: &FlipFlopTable, search: &SearchJob, values: &Measurements, record: &mut ConstraintRecord) -> Result<SearchCount> {
        let vdd = self.corner.vdd;
        let unit_t = self.header.time_unit_s;
        let (rise_fraction, fall_fraction) = self.fractions();
        let mut count = SearchCount::default();
        for point in &search.points {
            let id = &point.id;
            let (case, what) = match search.owner {
                Owner::Constraint(case) => (
                    case,
                    format!("{} {} {} of {}, data {}, at point {id}", cell.name, case.pin, case.edge.word(), case.kind.word(), case.state.label()),
                ),
                Owner::Pulse(high, case) => (
                    case,
                    format!("{} {} pulse of {} at clock slew {}", cell.name, if high { "high" } else { "low" }, ff.clocked_on, point.related),
                ),
            };
            let read = |name: &str| -> Result<f64> {
                values.get(&format!("{name}_{id}")).copied().with_context(|| format!("{what}: no {name}_{id}"))
            };
            stored(read("pre")?, vdd, !case.stored, &format!("{what}, before the clock edge"))?;
            stored(read("end")?, vdd, case.stored, &format!("{what}, with the data a whole window away"))?;
            let (outcome, judged) = search_outcome(values, id).with_context(|| what.clone())?;
            count.points += 1;
            count.runs += judged + 1;
            match search.owner {
                Owner::Constraint(case) => match outcome {
                    Outcome::FloorPasses => bail!("{what}: the flip-flop still works with the data a whole window on the wrong side"),
                    Outcome::Found(arrival) => record.insert_constraint(&case_key(case), point.related, point.constrained, arrival / unit_t)?,
                },
                Owner::Pulse(high, case) => {
                    let (flat, shortest) = match outcome {
                        Outcome::FloorPasses => (SHORTEST_FLAT_S, true),
                        Outcome::Found(flat) => (flat, false),
                    };
                    let ramp = self.ramp_of(point.related, Edge::Rise)?;
                    let width = pulse_width(high, flat, ramp, rise_fraction, fall_fraction) / unit_t;
                    record.insert_pulse(&pulse_key(high, case), point.related, PulseValue { flat, width, shortest })?;
                }
            }
        }
        Ok(count)
    }

    /// Runs the searches of every probe grid in one batch, skipping a deck that another probe
    /// grid already holds (the pulse axis of the centres is also that of the clock-slew edges).
    fn run_searches(&self, runner: &Runner, cell: &CellSetup, ff: &FlipFlopTable, label: &str, searches: Vec<SearchJob>, record: &mut ConstraintRecord) -> Result<SearchCount> {
        let mut unique: Vec<SearchJob> = Vec::new();
        for search in searches {
            if !unique.iter().any(|other| other.job.deck == search.job.deck) {
                unique.push(search);
            }
        }
        let jobs: Vec<Job> = unique.iter().map(|search| search.job.clone()).collect();
        let mut count = SearchCount { decks: jobs.len(), ..Default::default() };
        for (search, result) in unique.iter().zip(runner.run_all(label, &jobs)) {
            let values = result.with_context(|| format!("job {}", search.job.name))?;
            count.add(&self.absorb(cell, ff, search, &values, record)?);
        }
        Ok(count)
    }

    /// Setup, hold and pulse-width tables on `axes` from the record, each the largest over the
    /// side states that ran at each point. Every case of the plan must have run at every point.
    fn recorded_tables(
        &self,
        ff: &FlipFlopTable,
        data_pins: &[String],
        plan: &RunPlan,
        axes: &ConstraintAxes,
        record: &ConstraintRecord,
        notes: &mut Vec<String>,
    ) -> Result<(Vec<ConstraintModel>, PulseWidthModel)> {
        let mut constraints = Vec::new();
        for pin in data_pins {
            for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
                let mut tables = Vec::new();
                for edge in [Edge::Rise, Edge::Fall] {
                    let members: Vec<&ConstraintCase> =
                        plan.all.iter().copied().filter(|case| &case.pin == pin && case.kind == kind && case.edge == edge).collect();
                    let mut values = vec![vec![0.0; axes.constrained.len()]; axes.related.len()];
                    let mut labels = vec![vec![String::new(); axes.constrained.len()]; axes.related.len()];
                    for (i, related) in axes.related.iter().enumerate() {
                        for (j, constrained) in axes.constrained.iter().enumerate() {
                            let (label, value) = largest_recorded(&members, plan, record, *related, *constrained)?;
                            values[i][j] = value;
                            labels[i][j] = label;
                        }
                    }
                    notes.push(format!("{pin} {} {}: side state per point {:?}", kind.word(), edge.word(), labels));
                    tables.push(Table { slews: axes.related.clone(), loads: axes.constrained.clone(), values });
                }
                let fall = tables.pop().unwrap();
                let rise = tables.pop().unwrap();
                constraints.push(ConstraintModel { pin: pin.clone(), related: ff.clocked_on.clone(), kind, rise, fall });
            }
        }

        let mut widths = [vec![0.0f64; axes.pulse.len()], vec![0.0f64; axes.pulse.len()]];
        for (index, high) in [true, false].into_iter().enumerate() {
            for (i, slew) in axes.pulse.iter().enumerate() {
                let mut widest: Option<PulseValue> = None;
                for case in &plan.all_pulses {
                    let key = pulse_key(high, case);
                    let value = record.pulse(&key, *slew);
                    if value.is_none() && plan.pulses.iter().any(|(h, run)| *h == high && std::ptr::eq(*run, *case)) {
                        bail!("{key:?} did not run at clock slew {slew}");
                    }
                    if let Some(value) = value {
                        if widest.is_none_or(|best| value.width > best.width) {
                            widest = Some(value);
                        }
                    }
                }
                let widest = widest.with_context(|| format!("no pulse width at clock slew {slew}"))?;
                if widest.shortest {
                    notes.push(format!("{} pulse of {} at clock slew {slew}: a pulse with a flat top of 1 ps works, so the width is that pulse's", if high { "high" } else { "low" }, ff.clocked_on));
                }
                widths[index][i] = widest.width;
            }
        }
        let [high, low] = widths;
        Ok((constraints, PulseWidthModel { clock: ff.clocked_on.clone(), slews: axes.pulse.clone(), high, low }))
    }

    /// The clock slew inside (`below`, `above`) at which a pulse with the shortest flat top starts
    /// to work for every carried case of its polarity, for each request, by bisection on the clock
    /// slew. The slew returned is the upper end of the last interval, where that pulse works.
    pub fn shortest_pulse_bends(&self, runner: &Runner, cell: &CellSetup, requests: &[(bool, f64, f64)]) -> Result<Vec<f64>> {
        let ff = cell.ff.as_ref().context("only a flip-flop has pulse widths")?;
        let (_, all) = constraint_plan(cell, ff)?;
        let plan = RunPlan::new(&all, cell.constraint_seed.as_ref())?;
        let mut intervals: Vec<(f64, f64)> = Vec::new();
        for &(_, below, above) in requests {
            if !(below.is_finite() && above.is_finite() && below < above) {
                bail!("a pulse bend is searched between two rising clock slews, not {below} and {above}");
            }
            intervals.push((below, above));
        }
        for step in 0..BEND_STEPS {
            let mut searches = Vec::new();
            for (request, &(high, _, _)) in requests.iter().enumerate() {
                let (below, above) = intervals[request];
                let point = SearchPoint { id: "0".into(), related: (below + above) / 2.0, constrained: 0.0, start: Start::Floor };
                for &(polarity, case) in plan.pulses.iter().filter(|(polarity, _)| *polarity == high) {
                    let job = self.pulse_job(cell, ff, polarity, case, std::slice::from_ref(&point))?;
                    searches.push((request, SearchJob { owner: Owner::Pulse(polarity, case), points: vec![point.clone()], job }));
                }
            }
            let jobs: Vec<Job> = searches.iter().map(|(_, search)| search.job.clone()).collect();
            let mut works = vec![true; requests.len()];
            for ((request, search), result) in searches.iter().zip(runner.run_all(&format!("pulse bend {step}"), &jobs)) {
                let values = result.with_context(|| format!("job {}", search.job.name))?;
                let mut record = ConstraintRecord::default();
                self.absorb(cell, ff, search, &values, &mut record)?;
                let Owner::Pulse(high, case) = search.owner else { unreachable!() };
                works[*request] &= record.pulse(&pulse_key(high, case), search.points[0].related).context("no pulse was read")?.shortest;
            }
            for (request, interval) in intervals.iter_mut().enumerate() {
                let middle = (interval.0 + interval.1) / 2.0;
                if works[request] {
                    interval.1 = middle;
                } else {
                    interval.0 = middle;
                }
            }
        }
        Ok(intervals.iter().map(|interval| interval.1).collect())
    }
    /// Characterises a flip-flop: the next state checked, pin capacitance, clock-to-output arcs,
    /// setup and hold of every data pin, and the clock's pulse widths.
    pub(super) fn characterise_flip_flop(&self, runner: &Runner, cell: &CellSetup, ff: &FlipFlopTable) -> Result<CellModel> {
        let vdd = self.corner.vdd;
        let unit_t = self.header.time_unit_s;
        let axes = cell.constraint_axes.as_ref().context("a flip-flop needs constraint axes")?;
        if !cell.inputs.contains(&ff.clocked_on) {
            bail!("{} is clocked on {}, which is not an input", cell.name, ff.clocked_on);
        }
        if ff.outputs.keys().collect::<Vec<_>>() != cell.outputs.iter().collect::<Vec<_>>() {
            bail!("{}: ff.outputs must list exactly the outputs {}", cell.name, cell.outputs.join(", "));
        }
        let (data_pins, cases) = constraint_plan(cell, ff)?;
        let next = truth_of(&ff.next_state, &data_pins)?;
        let mut notes = Vec::new();

        // NEXT STATE
        let capture = runner.run(&self.capture_job(cell, ff, &next)?).context("capture job")?;
        for vector in 0..next.outputs.len() {
            for output in ff.outputs.keys() {
                let volts = capture[&format!("s_{}_{vector}", output.to_lowercase())];
                let expected = output_level(ff, output, next.outputs[vector])?;
                stored(volts, vdd, expected, &format!("{} {output} after clocking in {}", cell.name, state_of(&data_pins, vector).label()))?;
            }
        }
        notes.push(format!("next state {} holds for all {} data vectors", ff.next_state, next.outputs.len()));

        // PLANS
        let clock_arcs = plan_clock_arcs(ff, &next)?;
        let screen = screen_points(cell.axes.slews.len(), cell.axes.loads.len());
        let seed = cell.constraint_seed.as_ref();
        let plan = RunPlan::new(&cases, seed)?;
        let mut record = seed.map(|seed| seed.record.clone()).unwrap_or_default();

        // Without an earlier pass, the kit's points of refined axes are searched first, over the
        // whole window, and the other points start from their tables.
        let coarse = match (seed, &cell.kit_constraint_axes) {
            (None, Some(kit)) if kit != axes => Some(kit),
            _ => None,
        };
        let grid_searches = match coarse {
            Some(kit) => self.search_jobs(cell, ff, &plan, kit, &record, None)?,
            None => self.search_jobs(cell, ff, &plan, axes, &record, seed.and_then(|seed| seed.axes.as_ref()))?,
        };

        let mut jobs = Vec::new();
        for arc in &clock_arcs {
            jobs.push(self.clock_arc_job(cell, ff, arc, &screen, "screen")?);
        }
        jobs.extend(grid_searches.iter().map(|search| search.job.clone()));
        let mut charge_owners = Vec::new();
        for pin in &cell.inputs {
            let others: Vec<String> = cell.inputs.iter().filter(|other| *other != pin).cloned().collect();
            let free = TruthTable::new(others.clone(), vec![false; 1 << others.len()])?;
            for (state, _) in every_state(&free) {
                let (job, ramps) = self.charge_job(cell, pin, &state, "charge")?;
                jobs.push(job);
                charge_owners.push((pin.clone(), state, ramps));
            }
        }
        let results = runner.run_all("flip-flop", &jobs);
        let mut results = jobs.iter().zip(results).map(|(job, result)| result.with_context(|| format!("job {}", job.name)));
        let mut next_result = || -> Result<Measurements> { results.next().context("a job has no result")? };

        // SCREENING
        let mut screened = Vec::new();
        for arc in &clock_arcs {
            let values = next_result()?;
            self.check_clock_ends(cell, arc, &screen, &values)?;
            screened.push(values);
        }
        let mut full: Vec<&ClockArc> = Vec::new();
        for output in ff.outputs.keys() {
            for edge in [Edge::Rise, Edge::Fall] {
                let delays: Vec<(String, Vec<f64>)> = clock_arcs
                    .iter()
                    .zip(&screened)
                    .filter(|(arc, _)| &arc.output == output && arc.output_edge == edge)
                    .map(|(arc, values)| {
                        (arc.data.label(), screen.iter().map(|&(i, j)| values[&format!("d_{}", point_id(Edge::Rise, i, j))]).collect())
                    })
                    .collect();
                for label in slowest_states(&delays)? {
                    full.push(clock_arcs.iter().find(|arc| &arc.output == output && arc.output_edge == edge && arc.data.label() == label).unwrap());
                }
            }
        }

        // CONSTRAINTS
        let mut searched = SearchCount { decks: grid_searches.len(), ..Default::default() };
        for search in &grid_searches {
            let values = next_result()?;
            searched.add(&self.absorb(cell, ff, search, &values, &mut record)?);
        }
        let mut grid_jobs = 0;
        if let Some(kit) = coarse {
            let searches = self.search_jobs(cell, ff, &plan, axes, &record, Some(kit))?;
            let count = self.run_searches(runner, cell, ff, "constraint grid", searches, &mut record)?;
            grid_jobs = count.decks;
            searched.add(&count);
        }
        let (constraints, pulse) = self.recorded_tables(ff, &data_pins, &plan, axes, &record, &mut notes)?;

        // SECOND MEASURE OF ONE SETUP AND ONE HOLD
        let first_pin = &data_pins[0];
        let (related, constrained) = (axes.related[0], axes.constrained[0]);
        let corner = [SearchPoint { id: "0_0".into(), related, constrained, start: Start::Whole }];
        let mut sweeps = Vec::new();
        for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
            let members: Vec<&ConstraintCase> =
                plan.all.iter().copied().filter(|case| &case.pin == first_pin && case.kind == kind && case.edge == Edge::Rise).collect();
            let (label, value) = largest_recorded(&members, &plan, &record, related, constrained)?;
            let case = members.iter().find(|case| case.state.label() == label).context("no case for the second measure")?;
            let bisection = value * unit_t;
            sweeps.push((*case, bisection, self.constraint_job(cell, ff, case, &corner, &Search::Sweep(sweep_arrivals(bisection)))?));
        }
        let sweep_jobs: Vec<Job> = sweeps.iter().map(|(_, _, job)| job.clone()).collect();
        for ((case, bisection, job), result) in sweeps.iter().zip(runner.run_all("sweep", &sweep_jobs)) {
            let values = result.with_context(|| format!("job {}", job.name))?;
            let arrivals = sweep_arrivals(*bisection);
            let mut delays = Vec::new();
            for k in 0..arrivals.len() {
                let delay = values[&format!("delay_0_0_{k}")];
                let stored_right = logic_level(values[&format!("end_0_0_{k}")], vdd).ok() == Some(case.stored);
                delays.push(if stored_right && delay > 0.0 { Some(delay) } else { None });
            }
            let sweep = sweep_limit(&arrivals, &delays, values["ref_0_0"]).with_context(|| job.name.clone())?;
            sweep_agrees(*bisection, sweep).with_context(|| job.name.clone())?;
            notes.push(format!(
                "{} {} rise at the first slews: {:.2} ps by bisection, {:.2} ps by a sweep in {:.0} ps steps",
                case.pin,
                case.kind.word(),
                bisection * 1e12,
                sweep * 1e12,
                SWEEP_STEP_S * 1e12
            ));
        }

        // PIN CAPACITANCE
        let unit_c = self.header.capacitance_unit_f;
        let mut capacitance: BTreeMap<String, PinCap> = BTreeMap::new();
        let mut first_charge: Option<(String, SideState, [f64; 2], Measurements)> = None;
        for (pin, state, ramps) in &charge_owners {
            let values = next_result()?;
            let entry = capacitance.entry(pin.clone()).or_insert(PinCap { rise: 0.0, fall: 0.0 });
            entry.rise = entry.rise.max(values["q_rise"].abs() / vdd / unit_c);
            entry.fall = entry.fall.max(values["q_fall"].abs() / vdd / unit_c);
            if first_charge.is_none() {
                first_charge = Some((pin.clone(), state.clone(), *ramps, values));
            }
        }
        let (pin, state, ramps, charges) = first_charge.context("no pin was measured")?;
        let mut segments = Vec::new();
        let mut figures = Vec::new();
        for (index, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            let charge = charges[&format!("q_{}", edge.word())].abs();
            let arc = ArcJob {
                input: pin.clone(),
                output: cell.outputs[0].clone(),
                state: state.clone(),
                input_edge: edge,
                output_edge: edge,
                kind: ArcKind::Combinational,
                points: Vec::new(),
            };
            segments.push((arc, charge / ramps[index], ChargeWindow::whole(ramps[index])));
            figures.push((edge, charge / vdd, charge / ramps[index]));
        }
        let borrowed: Vec<(&ArcJob, f64, ChargeWindow)> = segments.iter().map(|(arc, current, window)| (arc, *current, *window)).collect();
        let check = runner.run(&self.capacitance_job(cell, &borrowed, true)?).context("capacitance check")?;
        for (edge, by_charge, current) in figures {
            let word = edge.word();
            let swing = check[&format!("cap_{word}_end")] - check[&format!("cap_{word}_start")];
            let by_current = current * swing / vdd;
            capacitance_agrees(by_charge, by_current).with_context(|| format!("{} pin {pin} {word}", cell.name))?;
            notes.push(format!(
                "pin {pin} {word} capacitance {:.3} fF by charge over swing, {:.3} fF by constant current (side state {})",
                by_charge * 1e15,
                by_current * 1e15,
                state.label()
            ));
        }

        // FULL GRID
        let (arcs, full_jobs) = self.clock_grid_arcs(runner, cell, ff, &full, &cell.axes, "clock grid")?;
        let mut probes = Vec::new();
        let mut probe_jobs = 0;
        for (index, axes) in cell.probes.iter().enumerate() {
            let (probed, count) = self.clock_grid_arcs(runner, cell, ff, &full, axes, &format!("clock probe {index}"))?;
            probes.push(probed);
            probe_jobs += count;
        }
        let mut constraint_probes = Vec::new();
        if !cell.constraint_probes.is_empty() {
            let mut probe_searches = Vec::new();
            for probe in &cell.constraint_probes {
                probe_searches.extend(self.search_jobs(cell, ff, &plan, probe, &record, Some(axes))?);
            }
            let count = self.run_searches(runner, cell, ff, "constraint probes", probe_searches, &mut record)?;
            probe_jobs += count.decks;
            searched.add(&count);
            for probe in &cell.constraint_probes {
                constraint_probes.push(self.recorded_tables(ff, &data_pins, &plan, probe, &record, &mut Vec::new())?);
            }
        }
        notes.push(format!(
            "constraint searches: {} points in {} decks, {} transients with their references",
            searched.points, searched.decks, searched.runs
        ));

        let functions = ff.outputs.iter().map(|(output, state)| (output.clone(), state.clone())).collect();
        Ok(CellModel {
            name: cell.name.clone(),
            inputs: cell.inputs.clone(),
            outputs: cell.outputs.clone(),
            functions,
            capacitance,
            arcs,
            axes: cell.axes.clone(),
            jobs: 2 + jobs.len() + grid_jobs + sweep_jobs.len() + full_jobs + probe_jobs,
            notes,
            ff: Some(FlipFlopModel {
                state: ff.state.clone(),
                state_inverse: ff.state_inverse.clone(),
                clocked_on: ff.clocked_on.clone(),
                next_state: ff.next_state.clone(),
            }),
            constraints,
            pulse_width: Some(pulse),
            probes,
            constraint_probes,
            constraint_record: Some(record),
            constraint_runs: searched.runs,
            ..Default::default()
        })
    }

    /// Runs the chosen data vectors of every clock-to-output arc on a grid, slowest at each point.
    fn clock_grid_arcs(
        &self,
        runner: &Runner,
        cell: &CellSetup,
        ff: &FlipFlopTable,
        full: &[&ClockArc],
        axes: &super::Axes,
        label: &str,
    ) -> Result<(Vec<ArcModel>, usize)> {
        let mut cell = cell.clone();
        cell.axes = axes.clone();
        let cell = &cell;
        let points = grid_order(axes.slews.len(), axes.loads.len());
        let jobs: Vec<Job> = full.iter().map(|arc| self.clock_arc_job(cell, ff, arc, &points, label)).collect::<Result<_>>()?;
        let results = runner.run_all(label, &jobs);
        let mut candidates: BTreeMap<(String, Edge), Vec<(String, Table, Table)>> = BTreeMap::new();
        for ((arc, job), result) in full.iter().zip(&jobs).zip(results) {
            let values = result.with_context(|| format!("job {}", job.name))?;
            self.check_clock_ends(cell, arc, &points, &values)?;
            let (delay, transition) = self.tables(cell, &values, Edge::Rise)?;
            candidates.entry((arc.output.clone(), arc.output_edge)).or_default().push((arc.data.label(), delay, transition));
        }
        let mut arcs = Vec::new();
        for output in &cell.outputs {
            let rise = candidates.get(&(output.clone(), Edge::Rise)).context("no rising clock-to-output table")?;
            let fall = candidates.get(&(output.clone(), Edge::Fall)).context("no falling clock-to-output table")?;
            arcs.push(ArcModel {
                input: ff.clocked_on.clone(),
                output: output.clone(),
                kind: ArcKind::RisingEdge,
                sense: Sense::NonUnate,
                rise: slowest_per_point(rise)?,
                fall: slowest_per_point(fall)?,
            });
        }
        Ok((arcs, jobs.len()))
    }

    fn check_clock_ends(&self, cell: &CellSetup, arc: &ClockArc, points: &[(usize, usize)], values: &Measurements) -> Result<()> {
        for &(i, j) in points {
            let id = point_id(Edge::Rise, i, j);
            stored(
                values[&format!("end_{id}")],
                self.corner.vdd,
                arc.output_edge == Edge::Rise,
                &format!("{} clocking in {} at point {id}", cell.name, arc.data.label()),
            )?;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scan_flop() -> (FlipFlopTable, TruthTable) {
        let ff = FlipFlopTable {
            state: "IQ".into(),
            state_inverse: "IQ_N".into(),
            clocked_on: "CLK".into(),
            next_state: "(D&!SCE)|(SCD&SCE)".into(),
            outputs: BTreeMap::from([("Q".to_string(), "IQ".to_string())]),
        };
        let pins: Vec<String> = ["D", "SCD", "SCE"].iter().map(|s| s.to_string()).collect();
        let next = truth_of(&ff.next_state, &pins).unwrap();
        (ff, next)
    }

    fn flop_bench() -> (crate::liberty::read::Header, super::super::Corner) {
        (crate::char::testing::kit_header(), crate::char::testing::typical())
    }

    fn flop_cell() -> CellSetup {
        let mut cell = crate::char::testing::demo_cell(&["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"], &["CLK", "D", "SCD", "SCE"]);
        cell.outputs = vec!["Q".into()];
        cell.constraint_axes = Some(ConstraintAxes { related: vec![0.01, 0.5], constrained: vec![0.01, 1.5], pulse: vec![0.01, 0.5] });
        cell
    }

    /// The deck of the first side state of one pin, kind and edge of the made-up scan flip-flop.
    fn flop_constraint_job(pin: &str, kind: ConstraintKind, edge: Edge, search: &Search) -> Job {
        let (header, corner) = flop_bench();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let (ff, next) = scan_flop();
        let cell = flop_cell();
        let cases = plan_constraints(&ff, &next).unwrap();
        let case = cases.iter().find(|c| c.pin == pin && c.kind == kind && c.edge == edge).unwrap();
        bench.constraint_job(&cell, &ff, case, &whole_grid(cell.constraint_axes.as_ref().unwrap()), search).unwrap()
    }

    fn whole_grid(axes: &ConstraintAxes) -> Vec<SearchPoint> {
        let mut points = Vec::new();
        for (i, related) in axes.related.iter().enumerate() {
            for (j, constrained) in axes.constrained.iter().enumerate() {
                points.push(SearchPoint { id: format!("{i}_{j}"), related: *related, constrained: *constrained, start: Start::Whole });
            }
        }
        points
    }

    fn whole_axis(axes: &ConstraintAxes) -> Vec<SearchPoint> {
        axes.pulse.iter().enumerate().map(|(i, slew)| SearchPoint { id: format!("{i}"), related: *slew, constrained: 0.0, start: Start::Whole }).collect()
    }

    #[test]
    fn hold_deck_stores_the_old_value_and_moves_the_second_data_edge() {
        let job = flop_constraint_job("D", ConstraintKind::Hold, Edge::Rise, &Search::Bisection);

        // D starts high, falls before the window and rises again at the clock plus c
        assert!(job.deck.contains("alter @vdata[pulse] = [ 1.800000000e0 0.000000000e0 "), "{}", job.deck);
        assert!(job.deck.contains("let pw = "));
        // Q stores the old low level, so it falls and ends low
        assert!(job.deck.contains("fall=1") && job.deck.contains("if qend < 1.800000000e-1"));
        assert_eq!(job.deck.matches("* point ").count(), 4);
        assert_eq!(job.measures.len(), 4 * 8);
        assert!(job.deck.contains(&format!("while $k < {BISECTION_STEPS}")));
    }

    #[test]
    fn setup_deck_moves_the_data_edge_before_the_clock() {
        let job = flop_constraint_job("SCE", ConstraintKind::Setup, Edge::Fall, &Search::Bisection);
        assert!(job.deck.contains("let td = "), "{}", job.deck);
        assert!(job.deck.contains("alter @vdata[pulse] = [ 1.800000000e0 0.000000000e0 $&td"));
        assert!(job.deck.contains("vdata SCE 0"));
        assert!(!job.deck.contains("v_sce"));

        // the first point's window is 1 ns plus both 16.7 ps ramps
        let times = constraint_timeline(1e-11 / 0.6, 1e-11 / 0.6, 0.5);
        assert!(job.deck.contains(&format!("set c = {}", num(times.window))));
        assert!(job.deck.contains(&format!("set lo = {}", num(-times.window))));
        assert!(job.deck.contains(&format!("set hi = {}", num(times.window))));

        // the second measure sweeps the same bench over even steps
        let sweep = flop_constraint_job("SCE", ConstraintKind::Setup, Edge::Fall, &Search::Sweep(sweep_arrivals(1e-10)));
        assert!(sweep.deck.contains("foreach c 9.600000000e-11 9.700000000e-11 "), "{}", sweep.deck);
        assert!(sweep.deck.contains("alter @vdata[pulse] = [ 1.800000000e0 0.000000000e0 $&td"));
        assert_eq!(sweep.measures.len(), 4 * (1 + 2 * SWEEP_POINTS));
    }

    #[test]
    fn pulse_decks_of_both_levels() {
        let (header, corner) = flop_bench();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let (ff, next) = scan_flop();
        let cell = flop_cell();
        let cases = plan_constraints(&ff, &next).unwrap();
        let case = cases.iter().find(|c| c.pin == "D" && c.kind == ConstraintKind::Setup).unwrap();
        let axes = cell.constraint_axes.as_ref().unwrap();
        let high = bench.pulse_job(&cell, &ff, true, case, &whole_axis(axes)).unwrap();
        let low = bench.pulse_job(&cell, &ff, false, case, &whole_axis(axes)).unwrap();
        assert!(high.deck.contains("CLK high pulse") && low.deck.contains("CLK low pulse"));
        assert!(low.deck.contains("let tdip = ") && !high.deck.contains("tdip"));
        assert!(low.deck.contains("$&tdip 1.666666667e-11 1.666666667e-11 $c 100 200 ]"), "{}", low.deck);
        assert!(low.deck.contains("[ 0 -1.800000000e0 "));

        // ngspice reads a pulse width of 0 as the whole run, so the shortest pulse has a 1 ps top
        assert!(high.deck.contains("set lo = 1.000000000e-12") && low.deck.contains("set lo = 1.000000000e-12"));
        assert!(!high.deck.contains("set c = 0.0") && !high.deck.contains("set lo = 0.0"));
        assert_eq!(high.measures.len(), 2 * 8);

        // a search from a guess starts from a 40 ps window about it
        let near = [SearchPoint { id: "0".into(), related: 0.01, constrained: 0.0, start: Start::Near(0.2e-9) }];
        let guessed = bench.pulse_job(&cell, &ff, true, case, &near).unwrap();
        assert!(guessed.deck.contains("set lo = 1.800000000e-10") && guessed.deck.contains("set hi = 2.200000000e-10"), "{}", guessed.deck);
        assert!(guessed.deck.contains("set hi_passes = 0"));
    }

    /// The hold of SCE rising on the extracted sdfxtp_1, where its table misses most, at the
    /// smallest and at the largest slews: searched from the whole window, and from guesses 30 ps
    /// off on either side, which must widen once.
    #[test]
    fn search_from_a_guess_on_sdfxtp_1_matches_the_whole_window() {
        let kit = crate::kit::Kit::from_env("sky130A").unwrap();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let build = std::env::temp_dir().join(format!("sard-sdfxtp-search-{}", std::process::id()));
        let variant = crate::extract::tech::variant(crate::extract::tech::CHOSEN).unwrap();
        let magicrc = crate::extract::prepare_technology(&kit, &build, &variant).unwrap();
        let name = kit.cell_name("sdfxtp_1");
        crate::extract::extract_cell(&kit, &name, &build, &variant, &magicrc).unwrap();
        let runner = Runner::new(&build).unwrap();
        let kit_liberty = crate::liberty::read::read_file(&kit.liberty("tt_025C_1v80")).unwrap();
        let header = crate::liberty::read::header(&kit_liberty).unwrap();
        let corner = crate::char::testing::typical();
        let table = crate::char::read_cell_table(&root.join("cells/sdfxtp_1.toml")).unwrap();
        let (mut cell, _) = crate::char::run::cell_setup(&build, &runner, &kit_liberty, &name, table).unwrap();
        cell.constraint_axes = Some(crate::liberty::read::constraint_axes(&kit_liberty, &name).unwrap());
        let bench = Bench::new(root, kit.model_library(), &header, &corner);
        let ff = cell.ff.clone().unwrap();
        let (_, cases) = constraint_plan(&cell, &ff).unwrap();
        let case = cases.iter().find(|c| c.pin == "SCE" && c.kind == ConstraintKind::Hold && c.edge == Edge::Rise).unwrap();
        let axes = cell.constraint_axes.clone().unwrap();
        let ends = [
            ("0_0", axes.related[0], axes.constrained[0], 30e-12),
            ("1_1", *axes.related.last().unwrap(), *axes.constrained.last().unwrap(), -30e-12),
        ];

        let whole: Vec<SearchPoint> =
            ends.iter().map(|(id, related, constrained, _)| SearchPoint { id: id.to_string(), related: *related, constrained: *constrained, start: Start::Whole }).collect();
        let whole_job = bench.constraint_job(&cell, &ff, case, &whole, &Search::Bisection).unwrap();
        let whole_values = runner.run(&whole_job).unwrap();
        let mut near = Vec::new();
        for (id, related, constrained, offset) in ends {
            let (Outcome::Found(arrival), _) = search_outcome(&whole_values, id).unwrap() else { panic!("the floor passes at {id}") };
            near.push(SearchPoint { id: id.to_string(), related, constrained, start: Start::Near(arrival + offset) });
        }
        let near_values = runner.run(&bench.constraint_job(&cell, &ff, case, &near, &Search::Bisection).unwrap()).unwrap();
        std::fs::remove_dir_all(&build).unwrap();

        for point in &near {
            let Start::Near(guess) = point.start else { unreachable!() };
            let times = constraint_timeline(bench.ramp_of(point.related, Edge::Rise).unwrap(), bench.ramp_of(point.constrained, Edge::Rise).unwrap(), bench.fractions().0);
            let resolution = SearchWindow::new(Start::Whole, -times.window, times.window).unwrap().resolution();
            let (Outcome::Found(by_whole), whole_runs) = search_outcome(&whole_values, &point.id).unwrap() else { unreachable!() };
            let (Outcome::Found(by_guess), guess_runs) = search_outcome(&near_values, &point.id).unwrap() else { unreachable!() };
            println!(
                "sdfxtp_1 SCE hold rise at {} and {}: {:.2} ps from the whole window in {whole_runs} runs, {:.2} ps from {:.2} ps in {guess_runs} runs, resolution {:.2} ps",
                point.related,
                point.constrained,
                by_whole * 1e12,
                by_guess * 1e12,
                guess * 1e12,
                resolution * 1e12
            );
            assert!((by_whole - by_guess).abs() <= resolution, "{by_whole} against {by_guess}");
            assert_eq!(near_values[&format!("widened_{}", point.id)], 1.0);
            assert!(guess_runs < whole_runs);
        }
    }

    #[test]
    fn searches_read_fail_on_a_missing_or_garbled_measurement() {
        let (header, corner) = flop_bench();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let (ff, next) = scan_flop();
        let cell = flop_cell();
        let cases = plan_constraints(&ff, &next).unwrap();
        let case = cases.iter().find(|c| c.pin == "D" && c.kind == ConstraintKind::Setup && c.edge == Edge::Rise).unwrap();
        let points = vec![SearchPoint { id: "0_0".into(), related: 0.01, constrained: 0.01, start: Start::Whole }];
        let job = bench.constraint_job(&cell, &ff, case, &points, &Search::Bisection).unwrap();
        let search = SearchJob { owner: Owner::Constraint(case), points, job };
        let good = Measurements::from([
            ("pre_0_0".to_string(), 0.0),
            ("end_0_0".to_string(), 1.8),
            ("ref_0_0".to_string(), 300e-12),
            ("c_0_0".to_string(), 52e-12),
            ("low_0_0".to_string(), 0.0),
            ("bracketed_0_0".to_string(), 1.0),
            ("widened_0_0".to_string(), 0.0),
            ("judged_0_0".to_string(), 13.0),
        ]);
        let mut record = ConstraintRecord::default();
        let count = bench.absorb(&cell, &ff, &search, &good, &mut record).unwrap();
        assert_eq!((count.points, count.runs), (1, 14));
        assert!((record.constraint(&case_key(case), 0.01, 0.01).unwrap() - 0.052).abs() < 1e-12);

        for name in ["pre_0_0", "end_0_0", "c_0_0", "bracketed_0_0"] {
            let mut missing = good.clone();
            missing.remove(name);
            assert!(bench.absorb(&cell, &ff, &search, &missing, &mut ConstraintRecord::default()).is_err(), "{name}");
        }
        let mut garbled = good.clone();
        garbled.insert("c_0_0".into(), f64::NAN);
        assert!(bench.absorb(&cell, &ff, &search, &garbled, &mut ConstraintRecord::default()).is_err());
        let mut wrong_level = good.clone();
        wrong_level.insert("end_0_0".into(), 0.0);
        assert!(bench.absorb(&cell, &ff, &search, &wrong_level, &mut ConstraintRecord::default()).is_err());
        let mut floor = good.clone();
        floor.insert("low_0_0".into(), 1.0);
        assert!(bench.absorb(&cell, &ff, &search, &floor, &mut ConstraintRecord::default()).is_err());
    }

    #[test]
    fn points_off_the_kit_grid_start_from_its_tables() {
        let (header, corner) = flop_bench();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let (ff, next) = scan_flop();
        let cell = flop_cell();
        let cases = plan_constraints(&ff, &next).unwrap();
        let plan = RunPlan::new(&cases, None).unwrap();
        let kit = cell.constraint_axes.clone().unwrap();
        let refined = ConstraintAxes { related: vec![0.01, 0.255, 0.5], constrained: vec![0.01, 1.5], pulse: vec![0.01, 0.1, 0.5] };

        // every case at the kit's points, its corners all different
        let mut record = ConstraintRecord::default();
        for case in &cases {
            for related in &kit.related {
                for constrained in &kit.constrained {
                    record.insert_constraint(&case_key(case), *related, *constrained, 0.1 + 0.2 * related + 0.05 * constrained).unwrap();
                }
            }
        }
        for (high, case) in &plan.pulses {
            for slew in &kit.pulse {
                record.insert_pulse(&pulse_key(*high, case), *slew, PulseValue { flat: 100e-12 + 0.2e-9 * slew, width: 0.3, shortest: false }).unwrap();
            }
        }
        let searches = bench.search_jobs(&cell, &ff, &plan, &refined, &record, Some(&kit)).unwrap();
        assert_eq!(searches.len(), cases.len() + plan.pulses.len());
        for search in &searches {
            match search.owner {
                Owner::Constraint(_) => {
                    // only the clock slew 0.255 is new, halfway between the kit's first two
                    assert_eq!(search.points.len(), 2);
                    let expected = (0.1 + 0.2 * 0.255 + 0.05 * search.points[1].constrained) * 1e-9;
                    let Start::Near(guess) = search.points[1].start else { panic!("{:?}", search.points[1]) };
                    assert!((guess - expected).abs() < 1e-18, "{guess} against {expected}");
                    assert_eq!(search.points[0].id, "1_0");
                }
                Owner::Pulse(..) => {
                    assert_eq!(search.points.len(), 1);
                    let Start::Near(guess) = search.points[0].start else { panic!() };
                    assert!((guess - (100e-12 + 0.2e-9 * 0.1)).abs() < 1e-18, "{guess}");
                }
            }
        }

        // without a record to guide them the searches fail
        assert!(bench.search_jobs(&cell, &ff, &plan, &refined, &ConstraintRecord::default(), Some(&kit)).is_err());
        // with the whole grid known, nothing runs
        let known = bench.search_jobs(&cell, &ff, &plan, &kit, &record, None).unwrap();
        assert!(known.is_empty());
    }

    #[test]
    fn pulse_bends_need_a_rising_interval() {
        let (header, corner) = flop_bench();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let mut cell = flop_cell();
        cell.ff = Some(scan_flop().0);
        let build = std::env::temp_dir().join(format!("sard-bends-{}", std::process::id()));
        let runner = Runner::new(&build).unwrap();
        assert!(bench.shortest_pulse_bends(&runner, &cell, &[(true, 0.5, 0.1)]).is_err());
        assert!(bench.shortest_pulse_bends(&runner, &cell, &[(false, f64::NAN, 0.1)]).is_err());
        assert_eq!(bench.shortest_pulse_bends(&runner, &cell, &[]).unwrap(), Vec::<f64>::new());
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn clock_arcs_load_the_other_level_first() {
        let (ff, next) = scan_flop();
        let arcs = plan_clock_arcs(&ff, &next).unwrap();
        assert_eq!(arcs.len(), 8);
        assert_eq!(arcs.iter().filter(|arc| arc.output_edge == Edge::Rise).count(), 4);
        for arc in &arcs {
            let loading = next.outputs[vector_of(&next.inputs, &arc.loading.levels).unwrap()];
            let data = next.outputs[vector_of(&next.inputs, &arc.data.levels).unwrap()];
            assert_ne!(loading, data, "{arc:?}");
            assert_eq!(data, arc.output_edge == Edge::Rise);
        }
    }

    #[test]
    fn inverted_output_falls_when_one_is_stored() {
        let (mut ff, next) = scan_flop();
        ff.outputs = BTreeMap::from([("Q_N".to_string(), "IQ_N".to_string())]);
        let arcs = plan_clock_arcs(&ff, &next).unwrap();
        let d_only = arcs.iter().find(|arc| arc.data.label() == "D&!SCD&!SCE").unwrap();
        assert_eq!(d_only.output_edge, Edge::Fall);
        ff.outputs = BTreeMap::from([("Q".to_string(), "IQ_X".to_string())]);
        assert!(plan_clock_arcs(&ff, &next).is_err());
    }

    #[test]
    fn constraint_cases_of_the_scan_flop() {
        let (ff, next) = scan_flop();
        let cases = plan_constraints(&ff, &next).unwrap();

        // two side states for each pin, two kinds, two edges
        assert_eq!(cases.len(), 3 * 2 * 2 * 2);
        let setup_d_rise: Vec<&ConstraintCase> =
            cases.iter().filter(|c| c.pin == "D" && c.kind == ConstraintKind::Setup && c.edge == Edge::Rise).collect();
        assert_eq!(setup_d_rise.len(), 2);
        assert!(setup_d_rise.iter().all(|c| c.stored && c.state.levels.contains(&("SCE".to_string(), false))));

        // hold keeps the value from before the edge
        let hold_d_rise = cases.iter().find(|c| c.pin == "D" && c.kind == ConstraintKind::Hold && c.edge == Edge::Rise).unwrap();
        assert!(!hold_d_rise.stored);

        // SCE rising selects SCD: with SCD low and D high the stored level falls
        let sce = cases
            .iter()
            .find(|c| c.pin == "SCE" && c.kind == ConstraintKind::Setup && c.edge == Edge::Rise && c.state.label() == "D&!SCD")
            .unwrap();
        assert!(!sce.stored);
    }

    #[test]
    fn a_pin_the_next_state_ignores_fails() {
        let (ff, _) = scan_flop();
        let pins: Vec<String> = ["D", "SCD", "SCE"].iter().map(|s| s.to_string()).collect();
        let next = truth_of("D", &pins).unwrap();
        assert!(plan_constraints(&ff, &next).is_err());
    }

    #[test]
    fn largest_recorded_in_both_orders() {
        let (ff, next) = scan_flop();
        let cases = plan_constraints(&ff, &next).unwrap();
        let members: Vec<&ConstraintCase> =
            cases.iter().filter(|c| c.pin == "D" && c.kind == ConstraintKind::Setup && c.edge == Edge::Rise).collect();
        assert_eq!(members.len(), 2);
        let plan = RunPlan::new(&cases, None).unwrap();
        for (first, second) in [(0.10, 0.12), (0.12, 0.10)] {
            let mut record = ConstraintRecord::default();
            record.insert_constraint(&case_key(members[0]), 0.01, 0.01, first).unwrap();
            record.insert_constraint(&case_key(members[1]), 0.01, 0.01, second).unwrap();
            let (label, value) = largest_recorded(&members, &plan, &record, 0.01, 0.01).unwrap();
            assert_eq!(value, 0.12);
            let widest = if first > second { members[0] } else { members[1] };
            assert_eq!(label, widest.state.label());
        }

        // a case that runs must have a value, one that screening dropped need not
        let mut record = ConstraintRecord::default();
        record.insert_constraint(&case_key(members[0]), 0.01, 0.01, 0.1).unwrap();
        assert!(largest_recorded(&members, &plan, &record, 0.01, 0.01).is_err());
        let carried = super::super::search::Carried {
            constraints: cases.iter().filter(|c| c.state.label() != members[1].state.label() || c.pin != "D").map(case_key).collect(),
            pulses: plan.pulses.iter().map(|(high, case)| pulse_key(*high, case)).collect(),
        };
        let seed = ConstraintSeed { carried: Some(carried), ..Default::default() };
        let screened = RunPlan::new(&cases, Some(&seed)).unwrap();
        assert_eq!(largest_recorded(&members, &screened, &record, 0.01, 0.01).unwrap().1, 0.1);
        assert!(largest_recorded(&members, &screened, &record, 0.5, 0.01).is_err());
    }

    #[test]
    fn screening_that_drops_a_whole_table_fails() {
        let (ff, next) = scan_flop();
        let cases = plan_constraints(&ff, &next).unwrap();
        let plan = RunPlan::new(&cases, None).unwrap();
        let pulses: std::collections::BTreeSet<PulseKey> = plan.pulses.iter().map(|(high, case)| pulse_key(*high, case)).collect();
        let without_d_setup_rise = super::super::search::Carried {
            constraints: cases.iter().filter(|c| !(c.pin == "D" && c.kind == ConstraintKind::Setup && c.edge == Edge::Rise)).map(case_key).collect(),
            pulses: pulses.clone(),
        };
        let seed = ConstraintSeed { carried: Some(without_d_setup_rise), ..Default::default() };
        assert!(RunPlan::new(&cases, Some(&seed)).is_err());

        let mut unknown = super::super::search::Carried { constraints: cases.iter().map(case_key).collect(), pulses };
        unknown.constraints.insert(("D".into(), ConstraintKind::Setup, Edge::Rise, "nokit".into()));
        let seed = ConstraintSeed { carried: Some(unknown), ..Default::default() };
        assert!(RunPlan::new(&cases, Some(&seed)).is_err());
    }

    #[test]
    fn constraint_window_fits_between_the_clock_edges() {
        for (clock_ramp, data_ramp) in [(16.7e-12, 16.7e-12), (2.5e-9, 16.7e-12), (16.7e-12, 2.5e-9), (2.5e-9, 2.5e-9)] {
            let times = constraint_timeline(clock_ramp, data_ramp, 0.5);

            // the earliest data edge starts after the preparing edge has ended
            let earliest = times.clock_cross - times.window - data_ramp;
            assert!(earliest >= times.prepare + data_ramp + 0.5e-9 - 1e-18, "{times:?}");
            assert!((times.measured_start + 0.5 * clock_ramp - times.clock_cross).abs() < 1e-18);
            // the loading pulse is high and then low for at least 0.5 ns each
            assert!(times.high > 0.5e-9, "{times:?}");
            assert!(times.period - times.high - 2.0 * clock_ramp > 0.5e-9, "{times:?}");
        }
    }

    #[test]
    fn hand_pulse_widths() {
        // 50 % thresholds: the width is the flat top plus one ramp
        assert!((pulse_width(true, 100e-12, 500e-12, 0.5, 0.5) - 600e-12).abs() < 1e-18);
        assert!((pulse_width(false, 100e-12, 500e-12, 0.5, 0.5) - 600e-12).abs() < 1e-18);

        // 30 % thresholds: a high pulse crosses at 0.3 ramps into its rise and 0.7 ramps into its
        // fall, a low pulse at 0.7 ramps into its fall and 0.3 ramps into its rise
        assert!((pulse_width(true, 50e-12, 1e-9, 0.3, 0.3) - 1.45e-9).abs() < 1e-18);
        assert!((pulse_width(false, 50e-12, 1e-9, 0.3, 0.3) - 0.65e-9).abs() < 1e-18);
    }

    #[test]
    fn sweep_limit_between_a_late_and_a_passing_arrival() {
        let arrivals = [10e-12, 11e-12, 12e-12, 13e-12];
        // reference 100 ps: the limit is 110 ps, crossed a quarter of the way from 11 to 12 ps
        let delays = [None, Some(112e-12), Some(104e-12), Some(101e-12)];
        let limit = sweep_limit(&arrivals, &delays, 100e-12).unwrap();
        assert!((limit - 11.25e-12).abs() < 1e-16, "{limit}");

        // a wrong level before the first pass gives that arrival
        let stored = [None, None, Some(104e-12), Some(101e-12)];
        assert!((sweep_limit(&arrivals, &stored, 100e-12).unwrap() - 12e-12).abs() < 1e-18);

        // just past and just inside the push-out at one arrival
        let edge = [None, Some(110.1e-12), Some(109.9e-12), Some(101e-12)];
        assert!((sweep_limit(&arrivals, &edge, 100e-12).unwrap() - 11.5e-12).abs() < 1e-15);
    }

    #[test]
    fn sweep_limit_fails_outside_the_sweep_or_when_garbled() {
        let arrivals = [10e-12, 11e-12, 12e-12];
        assert!(sweep_limit(&arrivals, &[Some(101e-12), Some(101e-12), Some(101e-12)], 100e-12).is_err());
        assert!(sweep_limit(&arrivals, &[None, None, Some(120e-12)], 100e-12).is_err());
        assert!(sweep_limit(&arrivals, &[None, Some(101e-12), Some(130e-12)], 100e-12).is_err());
        assert!(sweep_limit(&arrivals, &[None, Some(101e-12)], 100e-12).is_err());
        assert!(sweep_limit(&[12e-12, 11e-12, 10e-12], &[None, Some(101e-12), Some(101e-12)], 100e-12).is_err());
        assert!(sweep_limit(&arrivals, &[None, Some(101e-12), Some(101e-12)], f64::NAN).is_err());
    }

    #[test]
    fn sweep_agreement_just_inside_and_past_in_both_orders() {
        assert!(sweep_agrees(100e-12, 101.9e-12).is_ok());
        assert!(sweep_agrees(101.9e-12, 100e-12).is_ok());
        assert!(sweep_agrees(100e-12, 102.1e-12).is_err());
        assert!(sweep_agrees(102.1e-12, 100e-12).is_err());
        assert!(sweep_agrees(100e-12, f64::NAN).is_err());
    }

    #[test]
    fn sweep_arrivals_centre_on_the_bisection() {
        let arrivals = sweep_arrivals(50e-12);
        assert_eq!(arrivals.len(), SWEEP_POINTS);
        assert!((arrivals[SWEEP_POINTS / 2] - 50e-12).abs() < 1e-18);
        assert!((arrivals[1] - arrivals[0] - SWEEP_STEP_S).abs() < 1e-18);
    }

    #[test]
    fn stored_level_must_match() {
        assert!(stored(1.75, 1.8, true, "t").is_ok());
        assert!(stored(0.05, 1.8, true, "t").is_err());
        assert!(stored(1.75, 1.8, false, "t").is_err());
        assert!(stored(0.9, 1.8, true, "t").is_err());
    }
}
