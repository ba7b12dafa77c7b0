use super::arcs::{
    ArcJob, estimate_reference, every_state, grid_order, point_id, screen_points, side_sources,
    slowest_per_point, slowest_states,
};
use super::capacitance::capacitance_agrees;
use super::truth::logic_level;
use super::{
    ArcKind, ArcModel, Bench, CellModel, CellSetup, Edge, FIRST_ESTIMATE_S, PinCap, Table, num,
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

type ConstraintValues = BTreeMap<(String, ConstraintKind, Edge), Vec<(String, Vec<Vec<f64>>)>>;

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
         min_pulse_width is found the same way on the width of the clock pulse, and a pulse with a flat top \
         of 1 ps is the shortest run.",
        PUSH_OUT * 100.0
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

/// Per point, the largest constraint over side states.
pub fn largest_per_point(candidates: &[(String, Vec<Vec<f64>>)]) -> Result<(Vec<Vec<f64>>, Vec<Vec<String>>)> {
    let Some((first_label, first)) = candidates.first() else { bail!("no constraint to merge") };
    let mut values = first.clone();
    let mut labels: Vec<Vec<String>> = first.iter().map(|row| vec![first_label.clone(); row.len()]).collect();
    for (label, candidate) in &candidates[1..] {
        if candidate.len() != values.len() || candidate.iter().zip(&values).any(|(a, b)| a.len() != b.len()) {
            bail!("side state {label} was run on another grid");
        }
        for (i, row) in candidate.iter().enumerate() {
            for (j, value) in row.iter().enumerate() {
                if !value.is_finite() {
                    bail!("side state {label} has no constraint at point {i}, {j}");
                }
                if *value > values[i][j] {
                    values[i][j] = *value;
                    labels[i][j] = label.clone();
                }
            }
        }
    }
    Ok((values, labels))
}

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

    /// One constraint deck: the bisection at every clock and data slew of the table.
    fn constraint_job(
        &self,
        cell: &CellSetup,
        ff: &FlipFlopTable,
        case: &ConstraintCase,
        axes: &ConstraintAxes,
        search: &Search,
    ) -> Result<Job> {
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
        for (i, clock_slew) in axes.related.iter().enumerate() {
            for (j, data_slew) in axes.constrained.iter().enumerate() {
                let clock_ramp = self.ramp_of(*clock_slew, Edge::Rise)?;
                let data_ramp = self.ramp_of(*data_slew, case.edge)?;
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
                let id = format!("{i}_{j}");
                let mut values = Values::from([
                    ("id", id.clone()),
                    ("clock_slew", num(clock_slew * self.header.time_unit_s)),
                    ("data_slew", num(data_slew * self.header.time_unit_s)),
                    ("window", num(times.window)),
                    ("vdd", num(vdd)),
                    ("start", num(START_S)),
                    ("clock_ramp", num(clock_ramp)),
                    ("high", num(times.high)),
                    ("hi", num(times.window)),
                    ("data_alter", data_alter),
                    ("step", num(times.stop / 2000.0)),
                    ("max_step", num(times.stop * BISECTION_MAX_STEP)),
                    ("stop", num(times.stop)),
                    ("output", case.output.clone()),
                    ("measured_start", num(times.measured_start)),
                    ("clock", ff.clocked_on.clone()),
                    ("clock_level", num(rise_fraction * vdd)),
                    ("output_level", num(output_level)),
                    ("output_edge", output_edge.word().to_string()),
                ]);
                match search {
                    Search::Bisection => {
                        values.insert("lo", num(-times.window));
                        values.insert("judge", self.judge(&ff.clocked_on, &case.output, case.stored, times.measured_start, output_edge));
                        values.insert("steps", BISECTION_STEPS.to_string());
                        for kind in ["end", "pre", "ref", "low", "c"] {
                            measures.push(format!("{kind}_{id}"));
                        }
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

    /// One pulse-width deck: a clock pulse of either level clocking a data change in, at every
    /// clock slew of the table.
    fn pulse_job(&self, cell: &CellSetup, ff: &FlipFlopTable, high: bool, case: &ConstraintCase, axes: &ConstraintAxes) -> Result<Job> {
        let vdd = self.corner.vdd;
        let (rise_fraction, _) = self.fractions();
        let (old, new, output_edge) = case.levels();
        let (output_level, _, _) = self.output_levels(output_edge);
        let data_ramp = self.ramp_of(cell.axes.slews[0], case.edge)?;
        let stanza = template::load(self.templates, "spice/pulse_width_point.sp")?;
        let mut stanzas = Vec::new();
        let mut measures = Vec::new();
        for (i, slew) in axes.pulse.iter().enumerate() {
            let ramp = self.ramp_of(*slew, Edge::Rise)?;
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
            let id = format!("{i}");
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
                    ("hi", num(window)),
                    ("lo", num(SHORTEST_FLAT_S)),
                    ("pulse_alter", pulse_alter),
                    ("step", num(stop / 2000.0)),
                    ("max_step", num(stop * BISECTION_MAX_STEP)),
                    ("stop", num(stop)),
                    ("output", case.output.clone()),
                    ("measured_start", num(measured_start)),
                    ("clock", ff.clocked_on.clone()),
                    ("clock_level", num(rise_fraction * vdd)),
                    ("output_level", num(output_level)),
                    ("output_edge", output_edge.word().to_string()),
                    ("judge", self.judge(&ff.clocked_on, &case.output, case.stored, measured_start, output_edge)),
                    ("steps", BISECTION_STEPS.to_string()),
                ]),
            )?);
            for kind in ["end", "pre", "ref", "low", "c"] {
                measures.push(format!("{kind}_{id}"));
            }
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

    /// The constraint and pulse-width decks of one set of axes, constraints first.
    fn constraint_jobs(
        &self,
        cell: &CellSetup,
        ff: &FlipFlopTable,
        cases: &[ConstraintCase],
        pulse_cases: &[&ConstraintCase],
        axes: &ConstraintAxes,
    ) -> Result<Vec<Job>> {
        let mut jobs = Vec::new();
        for case in cases {
            jobs.push(self.constraint_job(cell, ff, case, axes, &Search::Bisection)?);
        }
        for high in [true, false] {
            for case in pulse_cases {
                jobs.push(self.pulse_job(cell, ff, high, case, axes)?);
            }
        }
        Ok(jobs)
    }

    /// Setup, hold and pulse-width tables from the results of `constraint_jobs`, in its order;
    /// each table holds the largest value over side states.
    #[allow(clippy::too_many_arguments)]
    fn constraint_models(
        &self,
        cell: &CellSetup,
        ff: &FlipFlopTable,
        data_pins: &[String],
        cases: &[ConstraintCase],
        pulse_cases: &[&ConstraintCase],
        axes: &ConstraintAxes,
        next_result: &mut dyn FnMut() -> Result<Measurements>,
        notes: &mut Vec<String>,
    ) -> Result<(Vec<ConstraintModel>, PulseWidthModel, ConstraintValues)> {
        let vdd = self.corner.vdd;
        let unit_t = self.header.time_unit_s;
        let mut constraint_values: ConstraintValues = BTreeMap::new();
        for case in cases {
            let values = next_result()?;
            let what = format!("{} {} {} of {}, data {}", cell.name, case.pin, case.edge.word(), case.kind.word(), case.state.label());
            let mut grid = vec![vec![0.0; axes.constrained.len()]; axes.related.len()];
            for (i, row) in grid.iter_mut().enumerate() {
                for (j, value) in row.iter_mut().enumerate() {
                    let id = format!("{i}_{j}");
                    stored(values[&format!("pre_{id}")], vdd, !case.stored, &format!("{what} at point {id}, before the clock edge"))?;
                    stored(values[&format!("end_{id}")], vdd, case.stored, &format!("{what} at point {id}, with the data a window away"))?;
                    if values[&format!("low_{id}")] != 0.0 {
                        bail!("{what} at point {id}: the flip-flop still works with the data a whole window on the wrong side");
                    }
                    *value = values[&format!("c_{id}")] / unit_t;
                }
            }
            constraint_values.entry((case.pin.clone(), case.kind, case.edge)).or_default().push((case.state.label(), grid));
        }
        let mut constraints = Vec::new();
        for pin in data_pins {
            for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
                let mut tables = Vec::new();
                for edge in [Edge::Rise, Edge::Fall] {
                    let candidates = constraint_values.get(&(pin.clone(), kind, edge)).context("a constraint was not run")?;
                    let (values, labels) = largest_per_point(candidates)?;
                    notes.push(format!("{pin} {} {}: side state per point {:?}", kind.word(), edge.word(), labels));
                    tables.push(Table { slews: axes.related.clone(), loads: axes.constrained.clone(), values });
                }
                let fall = tables.pop().unwrap();
                let rise = tables.pop().unwrap();
                constraints.push(ConstraintModel { pin: pin.clone(), related: ff.clocked_on.clone(), kind, rise, fall });
            }
        }

        // PULSE WIDTHS
        let (rise_fraction, fall_fraction) = self.fractions();
        let mut widths = [vec![0.0f64; axes.pulse.len()], vec![0.0f64; axes.pulse.len()]];
        for (index, high) in [true, false].into_iter().enumerate() {
            for case in pulse_cases {
                let values = next_result()?;
                let polarity = if high { "high" } else { "low" };
                for (i, slew) in axes.pulse.iter().enumerate() {
                    let what = format!("{} {polarity} pulse of {} at clock slew {slew}", cell.name, ff.clocked_on);
                    stored(values[&format!("pre_{i}")], vdd, !case.stored, &format!("{what}, before the pulse"))?;
                    stored(values[&format!("end_{i}")], vdd, case.stored, &format!("{what}, after a wide pulse"))?;
                    let ramp = self.ramp_of(*slew, Edge::Rise)?;
                    let flat = if values[&format!("low_{i}")] != 0.0 {
                        notes.push(format!("{what}: a pulse with a flat top of 1 ps works, so the width is that pulse's"));
                        SHORTEST_FLAT_S
                    } else {
                        values[&format!("c_{i}")]
                    };
                    let width = pulse_width(high, flat, ramp, rise_fraction, fall_fraction) / unit_t;
                    widths[index][i] = widths[index][i].max(width);
                }
            }
        }
        let [high, low] = widths;
        let pulse = PulseWidthModel { clock: ff.clocked_on.clone(), slews: axes.pulse.clone(), high, low };
        Ok((constraints, pulse, constraint_values))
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
        let data_pins: Vec<String> = cell.inputs.iter().filter(|pin| **pin != ff.clocked_on).cloned().collect();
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
        let cases = plan_constraints(ff, &next)?;
        let screen = screen_points(cell.axes.slews.len(), cell.axes.loads.len());
        let pulse_cases: Vec<&ConstraintCase> = {
            let first = &data_pins[0];
            let mut chosen: Vec<&ConstraintCase> = Vec::new();
            for case in cases.iter().filter(|case| &case.pin == first && case.kind == ConstraintKind::Setup) {
                if !chosen.iter().any(|other| other.stored == case.stored) {
                    chosen.push(case);
                }
            }
            chosen
        };

        let mut jobs = Vec::new();
        for arc in &clock_arcs {
            jobs.push(self.clock_arc_job(cell, ff, arc, &screen, "screen")?);
        }
        jobs.extend(self.constraint_jobs(cell, ff, &cases, &pulse_cases, axes)?);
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
        let (constraints, pulse, constraint_values) =
            self.constraint_models(cell, ff, &data_pins, &cases, &pulse_cases, axes, &mut next_result, &mut notes)?;

        // SECOND MEASURE OF ONE SETUP AND ONE HOLD
        let first_pin = &data_pins[0];
        let corner_axes = ConstraintAxes {
            related: vec![axes.related[0]],
            constrained: vec![axes.constrained[0]],
            pulse: axes.pulse.clone(),
        };
        let mut sweeps = Vec::new();
        for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
            let candidates = &constraint_values[&(first_pin.clone(), kind, Edge::Rise)];
            let (values, labels) = largest_per_point(candidates)?;
            let case = cases
                .iter()
                .find(|case| &case.pin == first_pin && case.kind == kind && case.edge == Edge::Rise && case.state.label() == labels[0][0])
                .context("no case for the second measure")?;
            let bisection = values[0][0] * unit_t;
            sweeps.push((case, bisection, self.constraint_job(cell, ff, case, &corner_axes, &Search::Sweep(sweep_arrivals(bisection)))?));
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
            segments.push((arc, charge / ramps[index], ramps[index]));
            figures.push((edge, charge / vdd, charge / ramps[index]));
        }
        let borrowed: Vec<(&ArcJob, f64, f64)> = segments.iter().map(|(arc, current, ramp)| (arc, *current, *ramp)).collect();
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
        for (index, probe) in cell.constraint_probes.iter().enumerate() {
            let probe_jobs_list = self.constraint_jobs(cell, ff, &cases, &pulse_cases, probe)?;
            let results = runner.run_all(&format!("constraint probe {index}"), &probe_jobs_list);
            let mut results =
                probe_jobs_list.iter().zip(results).map(|(job, result)| result.with_context(|| format!("job {}", job.name)));
            let mut next_probe = || -> Result<Measurements> { results.next().context("a job has no result")? };
            let mut probe_notes = Vec::new();
            let (probed, probed_pulse, _) =
                self.constraint_models(cell, ff, &data_pins, &cases, &pulse_cases, probe, &mut next_probe, &mut probe_notes)?;
            constraint_probes.push((probed, probed_pulse));
            probe_jobs += probe_jobs_list.len();
        }

        let functions = ff.outputs.iter().map(|(output, state)| (output.clone(), state.clone())).collect();
        Ok(CellModel {
            name: cell.name.clone(),
            inputs: cell.inputs.clone(),
            outputs: cell.outputs.clone(),
            functions,
            capacitance,
            arcs,
            axes: cell.axes.clone(),
            jobs: 2 + jobs.len() + sweep_jobs.len() + full_jobs + probe_jobs,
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
        let bench = Bench { templates: root, model_library: "models.lib".into(), header: &header, corner: &corner };
        let (ff, next) = scan_flop();
        let cell = flop_cell();
        let cases = plan_constraints(&ff, &next).unwrap();
        let case = cases.iter().find(|c| c.pin == pin && c.kind == kind && c.edge == edge).unwrap();
        bench.constraint_job(&cell, &ff, case, cell.constraint_axes.as_ref().unwrap(), search).unwrap()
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
        assert_eq!(job.measures.len(), 4 * 5);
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
        assert!(job.deck.contains(&format!("set c = {}", num(-times.window))));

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
        let bench = Bench { templates: root, model_library: "models.lib".into(), header: &header, corner: &corner };
        let (ff, next) = scan_flop();
        let cell = flop_cell();
        let cases = plan_constraints(&ff, &next).unwrap();
        let case = cases.iter().find(|c| c.pin == "D" && c.kind == ConstraintKind::Setup).unwrap();
        let axes = cell.constraint_axes.as_ref().unwrap();
        let high = bench.pulse_job(&cell, &ff, true, case, axes).unwrap();
        let low = bench.pulse_job(&cell, &ff, false, case, axes).unwrap();
        assert!(high.deck.contains("CLK high pulse") && low.deck.contains("CLK low pulse"));
        assert!(low.deck.contains("let tdip = ") && !high.deck.contains("tdip"));
        assert!(low.deck.contains("$&tdip 1.666666667e-11 1.666666667e-11 $c 100 200 ]"), "{}", low.deck);
        assert!(low.deck.contains("[ 0 -1.800000000e0 "));

        // ngspice reads a pulse width of 0 as the whole run, so the shortest pulse has a 1 ps top
        assert!(high.deck.contains("set c = 1.000000000e-12") && low.deck.contains("set lo = 1.000000000e-12"));
        assert!(!high.deck.contains("set c = 0.0"));
        assert_eq!(high.measures.len(), 2 * 5);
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
    fn largest_per_point_in_both_orders() {
        let a = ("a".to_string(), vec![vec![0.10, -0.20]]);
        let b = ("b".to_string(), vec![vec![0.12, -0.25]]);
        for pair in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let (values, labels) = largest_per_point(&pair).unwrap();
            assert_eq!(values, vec![vec![0.12, -0.20]]);
            assert_eq!(labels, vec![vec!["b".to_string(), "a".to_string()]]);
        }
        let short = ("c".to_string(), vec![vec![0.1]]);
        assert!(largest_per_point(&[a.clone(), short]).is_err());
        let missing = ("d".to_string(), vec![vec![f64::NAN, 0.0]]);
        assert!(largest_per_point(&[a, missing]).is_err());
        assert!(largest_per_point(&[]).is_err());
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
