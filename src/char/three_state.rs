use super::arcs::{ArcJob, edge_levels, every_state, side_sources};
use crate::liberty::table::Table;
use super::capacitance::{ChargeWindow, capacitance_agrees};
use super::{ArcKind, ArcModel, Bench, CellSetup, Edge, EdgeTables, PinCap, num};
use crate::function::{Sense, SideState, TruthTable};
use crate::runner::{Job, Measurements, Runner};
use crate::template::{self, Values};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

// A disable arc ends when the driver current into a mid-rail source has fallen to this share of
// its enabled value. A pull resistor would time its own RC, and a driven output already sits
// more than 10 % from the rail.
pub const DISABLE_FRACTION: f64 = 0.1;
// The turn-off must be over within this time after the input ramp ends.
const DISABLE_SETTLE_S: f64 = 1e-9;
const DISABLE_STEP_S: f64 = 1e-12;
// second bench: a switched pull to mid-rail, in place well before the input moves
const PULL_OHMS: f64 = 500.0;
const PULL_INPUT_DELAY_S: f64 = 100e-12;
const PULL_SWITCH_S: f64 = 20e-12;
// The two disable benches see the driver at different output voltages, so they must agree within
// 10 % or 2 ps, which still tells a factor of 2 apart.
pub const DISABLE_CROSS_CHECK: f64 = 0.1;
pub const DISABLE_CROSS_CHECK_S: f64 = 2e-12;
const DRIVER_OFF_DELAY_S: f64 = 20e-12;

/// The input that turns a three-state output's driver off, and the level that does it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ThreeState {
    pub pin: String,
    pub off_high: bool,
}

impl ThreeState {
    /// `PIN` turns the driver off when high, `!PIN` when low.
    pub fn parse(text: &str, inputs: &[String]) -> Result<ThreeState> {
        let text = text.trim();
        let (pin, off_high) = match text.strip_prefix('!') {
            Some(pin) => (pin.trim(), false),
            None => (text, true),
        };
        if !inputs.iter().any(|input| input == pin) {
            bail!("three-state condition '{text}' does not name one input of the cell");
        }
        Ok(ThreeState { pin: pin.to_string(), off_high })
    }

    pub fn liberty(&self) -> String {
        if self.off_high { self.pin.clone() } else { format!("!{}", self.pin) }
    }

    pub fn enabling_edge(&self) -> Edge {
        if self.off_high { Edge::Fall } else { Edge::Rise }
    }

    pub fn enable_sense(&self) -> Sense {
        if self.off_high { Sense::Negative } else { Sense::Positive }
    }

    /// A side state with this pin added at the level that leaves the driver on, pins in `order`.
    pub fn held_on(&self, state: &SideState, order: &[String]) -> SideState {
        with_level(state, &self.pin, !self.off_high, order)
    }
}

fn with_level(state: &SideState, pin: &str, high: bool, order: &[String]) -> SideState {
    let mut levels = state.levels.clone();
    levels.retain(|(name, _)| name != pin);
    levels.push((pin.to_string(), high));
    levels.sort_by_key(|(name, _)| order.iter().position(|other| other == name).unwrap_or(usize::MAX));
    SideState { levels }
}

/// Bench load of an output whose own driver-off capacitance OpenSTA adds to the net load, so
/// that the kit's index (total net load) is met on the bench. Both in library units.
pub fn bench_load(index: f64, offset: f64) -> Result<f64> {
    if !(offset.is_finite() && offset >= 0.0) {
        bail!("output capacitance {offset} to take off the load is not a finite positive number");
    }
    let load = index - offset;
    if load.is_nan() || load <= 0.0 {
        bail!("load index {index} less the output's own capacitance {offset} leaves no load for the bench");
    }
    Ok(load)
}

/// The load index of a cell with a three-state output: the kit's external loads (its index less
/// its own output capacitance) plus our driver-off capacitance of the output, which OpenSTA adds
/// to the net load. Returns the index and our capacitance, both in library units.
pub fn own_load_index(cell: &CellSetup, measured: &BTreeMap<String, PinCap>) -> Result<(Vec<f64>, f64)> {
    if cell.outputs.iter().any(|output| !cell.three_state.contains_key(output)) || cell.three_state.len() != 1 {
        bail!("{}: one load index serves every output, so a cell must have exactly one output and it three-state", cell.name);
    }
    let output = &cell.outputs[0];
    let cap = measured.get(output).with_context(|| format!("{output} has no driver-off capacitance"))?;
    let own = (cap.rise + cap.fall) / 2.0;
    let kit = *cell.kit_output_capacitance.get(output).with_context(|| format!("the kit gives no capacitance of {output}"))?;
    let mut loads = Vec::new();
    for index in &cell.axes.loads {
        let external = bench_load(*index, kit).with_context(|| format!("kit load index of {}", cell.name))?;
        loads.push(external + own);
    }
    Ok((loads, own))
}

/// Liberty's edge of a disable arc: `cell_rise` is the low output turning off (0 to Z) and
/// `cell_fall` the high one (1 to Z), as OpenSTA reads them.
pub fn disable_edge(high: bool) -> Edge {
    if high { Edge::Fall } else { Edge::Rise }
}

/// Disable delays of the mid-rail current bench and the pull bench must agree.
pub fn disable_benches_agree(current_s: f64, pull_s: f64) -> Result<()> {
    if !(current_s.is_finite() && pull_s.is_finite()) {
        bail!("disable delay is not a number (mid-rail current {current_s:e} s, pull {pull_s:e} s)");
    }
    let allowed = (DISABLE_CROSS_CHECK * current_s.abs().max(pull_s.abs())).max(DISABLE_CROSS_CHECK_S);
    if (current_s - pull_s).abs() > allowed {
        bail!(
            "disable delay {:.2} ps by the mid-rail current and {:.2} ps by the {PULL_OHMS} ohm pull differ by more than {:.2} ps",
            current_s * 1e12,
            pull_s * 1e12,
            allowed * 1e12
        );
    }
    Ok(())
}

/// The enabled current of a disable bench must flow out of the driver for a high output and into it
/// for a low one.
pub fn enabled_current_direction(current_a: f64, high: bool) -> Result<()> {
    if !current_a.is_finite() || current_a == 0.0 || (current_a > 0.0) != high {
        let level = if high { "high" } else { "low" };
        bail!("enabled current {current_a:e} A into the mid-rail source does not fit a {level} output");
    }
    Ok(())
}

pub(super) struct DriverOff {
    pub pins: BTreeMap<String, PinCap>,
    pub jobs: usize,
    pub notes: Vec<String>,
}

pub(super) struct Disable {
    pub arc: ArcModel,
    /// capacitance of the enable pin on its disabling edge, library units
    pub capacitance: f64,
    pub jobs: usize,
    pub notes: Vec<String>,
}

impl<'a> Bench<'a> {
    /// Capacitance of every input but the enable pins, and of every three-state output, with all
    /// three-state drivers off: charge over swing at the centre slew, largest over side states.
    pub(super) fn driver_off_capacitance(&self, runner: &Runner, cell: &CellSetup) -> Result<DriverOff> {
        let enables: Vec<&ThreeState> = cell.three_state.values().collect();
        let is_enable = |pin: &String| enables.iter().any(|condition| &condition.pin == pin);
        let mut pins: Vec<String> = cell.inputs.iter().filter(|pin| !is_enable(pin)).cloned().collect();
        pins.extend(cell.outputs.iter().filter(|output| cell.three_state.contains_key(*output)).cloned());

        let mut jobs = Vec::new();
        let mut owners: Vec<(String, SideState, [f64; 2])> = Vec::new();
        for pin in &pins {
            let others: Vec<String> = cell.inputs.iter().filter(|other| *other != pin && !is_enable(other)).cloned().collect();
            let free = TruthTable::new(others.clone(), vec![false; 1 << others.len()])?;
            for (state, _) in every_state(&free) {
                let mut held = state;
                for condition in &enables {
                    held = with_level(&held, &condition.pin, condition.off_high, &cell.inputs);
                }
                let (job, ramps) = self.charge_job(cell, pin, &held, "driver-off")?;
                jobs.push(job);
                owners.push((pin.clone(), held, ramps));
            }
        }

        let results = runner.run_all("driver-off", &jobs);
        let unit = self.header.capacitance_unit_f;
        let mut measured: BTreeMap<String, PinCap> = BTreeMap::new();
        let mut charges: Vec<Measurements> = Vec::new();
        for ((job, result), (pin, _, _)) in jobs.iter().zip(results).zip(&owners) {
            let values = result.with_context(|| format!("driver-off job {}", job.name))?;
            let entry = measured.entry(pin.clone()).or_insert(PinCap { rise: 0.0, fall: 0.0 });
            entry.rise = entry.rise.max(values["q_rise"].abs() / self.corner.vdd / unit);
            entry.fall = entry.fall.max(values["q_fall"].abs() / self.corner.vdd / unit);
            charges.push(values);
        }

        // second measure: a constant current into each pin, in the first side state, both edges
        let mut checks = Vec::new();
        let mut checked = Vec::new();
        for ((pin, held, ramps), values) in owners.iter().zip(&charges) {
            if checked.iter().any(|(other, ..): &(String, String, Vec<(Edge, f64, f64)>)| other == pin) {
                continue;
            }
            let mut segments = Vec::new();
            let mut figures = Vec::new();
            for (index, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
                let charge = values[&format!("q_{}", edge.word())].abs();
                let arc = ArcJob {
                    input: pin.clone(),
                    output: pin.clone(),
                    state: held.clone(),
                    input_edge: edge,
                    output_edge: edge,
                    kind: ArcKind::Combinational,
                    points: Vec::new(),
                };
                segments.push((arc, charge / ramps[index], ChargeWindow::whole(ramps[index])));
                figures.push((edge, charge / self.corner.vdd, charge / ramps[index]));
            }
            let borrowed: Vec<(&ArcJob, f64, ChargeWindow)> = segments.iter().map(|(arc, current, window)| (arc, *current, *window)).collect();
            checks.push(self.capacitance_job(cell, &borrowed, false)?);
            checked.push((pin.clone(), held.label(), figures));
        }
        let results = runner.run_all("driver-off-check", &checks);
        let mut notes = Vec::new();
        for ((job, result), (pin, state, figures)) in checks.iter().zip(results).zip(&checked) {
            let values = result.with_context(|| format!("capacitance job {}", job.name))?;
            for (edge, by_charge, current) in figures {
                let word = edge.word();
                let swing = values[&format!("cap_{word}_end")] - values[&format!("cap_{word}_start")];
                let by_current = current * swing / self.corner.vdd;
                capacitance_agrees(*by_charge, by_current).with_context(|| format!("{} pin {pin} {word}, driver off", cell.name))?;
                notes.push(format!(
                    "pin {pin} {word} driver-off capacitance {:.3} fF by charge over swing, {:.3} fF by constant current (side state {state})",
                    by_charge * 1e15,
                    by_current * 1e15
                ));
            }
        }
        Ok(DriverOff { pins: measured, jobs: jobs.len() + checks.len(), notes })
    }

    /// One disable deck: the output held at mid-rail, the enable pin turning the driver off at
    /// every slew of the grid.
    pub(super) fn disable_job(&self, cell: &CellSetup, output: &str, condition: &ThreeState, state: &SideState) -> Result<Job> {
        let vdd = self.corner.vdd;
        let input_edge = condition.enabling_edge().opposite();
        let (from, to) = edge_levels(input_edge, vdd);
        let stanza = template::load(self.templates, "spice/disable_point.sp")?;
        let mut points = Vec::new();
        let mut measures = Vec::new();
        for i in 0..cell.axes.slews.len() {
            let ramp = self.input_ramp(cell, i, input_edge)?;
            let stop = DRIVER_OFF_DELAY_S + ramp + DISABLE_SETTLE_S;
            let id = format!("{i}");
            points.push(template::render(
                &stanza,
                &Values::from([
                    ("id", id.clone()),
                    ("slew", num(cell.axes.slews[i] * self.header.time_unit_s)),
                    ("v_from", num(from)),
                    ("v_to", num(to)),
                    ("delay", num(DRIVER_OFF_DELAY_S)),
                    ("ramp", num(ramp)),
                    ("swing_end", num(DRIVER_OFF_DELAY_S + ramp)),
                    ("step", num((ramp / 100.0).min(DISABLE_STEP_S))),
                    ("stop", num(stop)),
                    ("fraction", num(DISABLE_FRACTION)),
                    ("upper", num(self.header.slew_upper_threshold_pct_fall / 100.0)),
                    ("lower", num(self.header.slew_lower_threshold_pct_fall / 100.0)),
                    ("input", condition.pin.clone()),
                    ("input_level", num(self.input_level(input_edge))),
                    ("input_edge", input_edge.word().to_string()),
                ]),
            )?);
            for kind in ["on", "d", "t", "q"] {
                measures.push(format!("{kind}_{id}"));
            }
        }
        let mut values = self.header_values(cell)?;
        values.insert("input", condition.pin.clone());
        values.insert("output", output.to_string());
        values.insert("edge", input_edge.word().to_string());
        values.insert("state", state.label());
        values.insert("sides", side_sources(state, vdd));
        values.insert("v_from", num(from));
        values.insert("v_to", num(to));
        values.insert("delay", num(DRIVER_OFF_DELAY_S));
        values.insert("mid", num(vdd / 2.0));
        values.insert("points", points.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/disable.sp")?, &values)?;
        let name = format!("{}/{}->{output}/{}/{}/disable", cell.name, condition.pin, input_edge.word(), state.label());
        Ok(Job { name, deck, measures })
    }

    /// The second disable bench: the output loaded with the smallest load and a 500 ohm pull to
    /// mid-rail switched in before the enable pin moves, timed to 10 % of the current the cell
    /// drives out of its output pin.
    pub(super) fn pull_job(
        &self,
        cell: &CellSetup,
        output: &str,
        condition: &ThreeState,
        state: &SideState,
    ) -> Result<Job> {
        let vdd = self.corner.vdd;
        let input_edge = condition.enabling_edge().opposite();
        let (from, to) = edge_levels(input_edge, vdd);
        let ramp = self.input_ramp(cell, 0, input_edge)?;
        let stop = PULL_INPUT_DELAY_S + ramp + DISABLE_SETTLE_S;
        let mut values = self.header_values(cell)?;
        values.insert("input", condition.pin.clone());
        values.insert("output", output.to_string());
        values.insert("state", state.label());
        values.insert("sides", side_sources(state, vdd));
        values.insert("v_from", num(from));
        values.insert("v_to", num(to));
        values.insert("delay", num(PULL_INPUT_DELAY_S));
        values.insert("ramp", num(ramp));
        values.insert("load", num(cell.bench_load(output, 0, self.header.capacitance_unit_f)?));
        values.insert("mid", num(vdd / 2.0));
        values.insert("switch_at", num(PULL_SWITCH_S));
        values.insert("resistance", num(PULL_OHMS));
        values.insert("step", num((ramp / 100.0).min(DISABLE_STEP_S)));
        values.insert("stop", num(stop));
        values.insert("fraction", num(DISABLE_FRACTION));
        values.insert("input_level", num(self.input_level(input_edge)));
        values.insert("input_edge", input_edge.word().to_string());
        let deck = template::render(&template::load(self.templates, "spice/disable_pull.sp")?, &values)?;
        let name = format!("{}/{}->{output}/{}/{}/disable-pull", cell.name, condition.pin, input_edge.word(), state.label());
        Ok(Job { name, deck, measures: vec!["driven".into(), "on_pull".into(), "d_pull".into()] })
    }

    /// The disable arc of one three-state output. A mid-rail source holds the output, so the
    /// delay does not depend on the load. The transition is the time the
    /// driver current takes to fall between the library's slew thresholds of its enabled value.
    pub(super) fn disable_arc(
        &self,
        runner: &Runner,
        cell: &CellSetup,
        table: &TruthTable,
        output: &str,
        condition: &ThreeState,
    ) -> Result<Disable> {
        let header = self.header;
        let states = every_state(table);
        let mut jobs = Vec::new();
        for (state, _) in &states {
            jobs.push(self.disable_job(cell, output, condition, state)?);
        }
        let results = runner.run_all("disable", &jobs);
        let mut measured: Vec<Measurements> = Vec::new();
        for (job, result) in jobs.iter().zip(results) {
            measured.push(result.with_context(|| format!("disable job {}", job.name))?);
        }

        let slews = cell.axes.slews.len();
        let centre = slews / 2;
        let mut capacitance: f64 = 0.0;
        let mut delays: BTreeMap<Edge, Vec<StateRows>> = BTreeMap::new();
        for ((state, high), values) in states.iter().zip(&measured) {
            let mut delay = Vec::new();
            let mut transition = Vec::new();
            for i in 0..slews {
                enabled_current_direction(values[&format!("on_{i}")], *high)
                    .with_context(|| format!("{} {} state {}", cell.name, output, state.label()))?;
                delay.push(values[&format!("d_{i}")] / header.time_unit_s);
                transition.push(values[&format!("t_{i}")] / header.slew_derate_from_library / header.time_unit_s);
            }
            capacitance = capacitance.max(values[&format!("q_{centre}")].abs() / self.corner.vdd / header.capacitance_unit_f);
            delays.entry(disable_edge(*high)).or_default().push((state.label(), delay, transition));
        }

        // the slowest state per slew, the same at every load
        let mut edge_tables = BTreeMap::new();
        let loads = cell.axes.loads.len();
        let across = |row: &[f64]| Table {
            slews: cell.axes.slews.clone(),
            loads: cell.axes.loads.clone(),
            values: row.iter().map(|value| vec![*value; loads]).collect(),
        };
        for edge in [Edge::Rise, Edge::Fall] {
            let Some(candidates) = delays.get(&edge) else {
                let level = if edge == Edge::Rise { "low" } else { "high" };
                bail!("{} {output}: no side state leaves the output {level} before it turns off", cell.name);
            };
            let (delay, transition, states) = slowest_per_slew(candidates)?;
            edge_tables.insert(
                edge,
                EdgeTables {
                    delay: across(&delay),
                    transition: across(&transition),
                    states: states.into_iter().map(|label| vec![label; loads]).collect(),
                },
            );
        }

        // second bench at the smallest slew and load, one state for each output level
        let mut notes = Vec::new();
        let mut pull_jobs = Vec::new();
        let mut pull_owners = Vec::new();
        for (index, (state, high)) in states.iter().enumerate() {
            if pull_owners.iter().any(|&other: &usize| states[other].1 == *high) {
                continue;
            }
            pull_jobs.push(self.pull_job(cell, output, condition, state)?);
            pull_owners.push(index);
        }
        let results = runner.run_all("disable-pull", &pull_jobs);
        for ((job, result), &index) in pull_jobs.iter().zip(results).zip(&pull_owners) {
            let values = result.with_context(|| format!("disable pull job {}", job.name))?;
            let (state, high) = &states[index];
            let driven = values["driven"];
            if (driven > self.corner.vdd / 2.0) != *high {
                bail!("{}: output driven to {driven:.3} V before turning off, on the wrong side of mid-rail", job.name);
            }
            enabled_current_direction(values["on_pull"], *high).with_context(|| job.name.clone())?;
            let current = measured[index]["d_0"];
            let pull = values["d_pull"];
            disable_benches_agree(current, pull).with_context(|| job.name.clone())?;
            notes.push(format!(
                "{output} disable {} to Z at the smallest slew (side state {}): {:.2} ps by the mid-rail current, {:.2} ps by the {PULL_OHMS} ohm pull",
                if *high { 1 } else { 0 },
                state.label(),
                current * 1e12,
                pull * 1e12
            ));
        }

        let rise = edge_tables.remove(&Edge::Rise).unwrap();
        let fall = edge_tables.remove(&Edge::Fall).unwrap();
        let sense = match condition.enable_sense() {
            Sense::Negative => Sense::Positive,
            _ => Sense::Negative,
        };
        Ok(Disable {
            arc: ArcModel { input: condition.pin.clone(), output: output.to_string(), kind: ArcKind::Disable, sense, rise, fall },
            capacitance,
            jobs: jobs.len() + pull_jobs.len(),
            notes,
        })
    }
}

/// A side state's label with its delay and transition at each slew.
pub type StateRows = (String, Vec<f64>, Vec<f64>);

/// Per slew, the slowest delay over the states, with that state's transition and label.
pub fn slowest_per_slew(candidates: &[StateRows]) -> Result<(Vec<f64>, Vec<f64>, Vec<String>)> {
    let Some((first_label, first_delay, first_transition)) = candidates.first() else { bail!("no side state to choose from") };
    let mut delay = first_delay.clone();
    let mut transition = first_transition.clone();
    let mut states = vec![first_label.clone(); first_delay.len()];
    for (label, row, transitions) in candidates {
        if row.len() != delay.len() || transitions.len() != delay.len() {
            bail!("side state {label} was run at another number of slews");
        }
        for (i, value) in row.iter().enumerate() {
            if !value.is_finite() || !transitions[i].is_finite() {
                bail!("side state {label} has no disable delay or transition at slew {i}");
            }
            if *value > delay[i] {
                delay[i] = *value;
                transition[i] = transitions[i];
                states[i] = label.clone();
            }
        }
    }
    Ok((delay, transition, states))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::testing::{demo_cell, kit_header, typical};
    use crate::char::ramp_time;
    use std::path::Path;

    fn pins(list: &[&str]) -> Vec<String> {
        list.iter().map(|pin| pin.to_string()).collect()
    }

    #[test]
    fn condition_names_one_input() {
        let inputs = pins(&["A", "TE_B"]);
        assert_eq!(ThreeState::parse("TE_B", &inputs).unwrap(), ThreeState { pin: "TE_B".into(), off_high: true });
        let low = ThreeState::parse("!TE_B", &inputs).unwrap();
        assert!(!low.off_high && low.liberty() == "!TE_B");
        assert_eq!(low.enabling_edge(), Edge::Rise);
        assert_eq!(ThreeState::parse("TE_B", &inputs).unwrap().enable_sense(), Sense::Negative);
        for garbled in ["TE", "", "!", "TE_B&A", "Z"] {
            assert!(ThreeState::parse(garbled, &inputs).is_err(), "{garbled}");
        }
    }

    #[test]
    fn held_on_keeps_pin_order() {
        let condition = ThreeState { pin: "TE_B".into(), off_high: true };
        let state = SideState { levels: vec![("A".into(), true)] };
        let held = condition.held_on(&state, &pins(&["A", "TE_B"]));
        assert_eq!(held.label(), "A&!TE_B");
        let held = condition.held_on(&state, &pins(&["TE_B", "A"]));
        assert_eq!(held.label(), "!TE_B&A");
    }

    #[test]
    fn bench_load_takes_off_the_output_capacitance() {
        // the kit's first load of ebufn_2 is 0.0005 pF outside the cell plus 0.0027537 pF of Z
        assert!((bench_load(0.0032537, 0.0027537).unwrap() - 0.0005).abs() < 1e-12);
        assert!(bench_load(0.0032537, 0.0032536).is_ok());
        assert!(bench_load(0.0032537, 0.0032537).is_err());
        assert!(bench_load(0.0032537, 0.0032538).is_err());
        assert!(bench_load(0.0032537, -1e-6).is_err());
        assert!(bench_load(0.0032537, f64::NAN).is_err());
        assert!(bench_load(f64::NAN, 0.0).is_err());
    }

    #[test]
    fn own_index_is_the_kit_external_load_plus_our_capacitance() {
        let mut cell = demo_cell(&["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], &["A", "TE_B"]);
        cell.outputs = vec!["Z".into()];
        cell.three_state = BTreeMap::from([("Z".to_string(), ThreeState { pin: "TE_B".into(), off_high: true })]);
        cell.axes.loads = vec![0.0032537, 0.00400938];
        let measured = BTreeMap::from([("Z".to_string(), PinCap { rise: 0.0052, fall: 0.0048 })]);
        assert!(own_load_index(&cell, &measured).is_err(), "no kit capacitance of Z");

        cell.kit_output_capacitance = BTreeMap::from([("Z".to_string(), 0.0027537)]);
        let (loads, own) = own_load_index(&cell, &measured).unwrap();
        assert!((own - 0.005).abs() < 1e-12);
        assert!((loads[0] - 0.0055).abs() < 1e-12 && (loads[1] - 0.0062556800).abs() < 1e-12, "{loads:?}");
        assert!(own_load_index(&cell, &BTreeMap::new()).is_err());

        cell.outputs.push("Y".into());
        assert!(own_load_index(&cell, &measured).is_err(), "a second output that is not three-state");
    }

    #[test]
    fn disable_benches_agree_at_the_limits_in_both_orders() {
        for (a, b, agree) in [(50e-12, 55.5e-12, true), (50e-12, 55.6e-12, false), (10e-12, 11.9e-12, true), (10e-12, 12.1e-12, false)] {
            assert_eq!(disable_benches_agree(a, b).is_ok(), agree, "{a} {b}");
            assert_eq!(disable_benches_agree(b, a).is_ok(), agree, "{b} {a}");
        }
        assert!(disable_benches_agree(f64::NAN, 50e-12).is_err());

    }

    #[test]
    fn disable_edges_follow_opensta() {
        assert_eq!(disable_edge(false), Edge::Rise);
        assert_eq!(disable_edge(true), Edge::Fall);
    }

    #[test]
    fn enabled_current_fits_the_output_level() {
        assert!(enabled_current_direction(1e-3, true).is_ok());
        assert!(enabled_current_direction(-1e-3, false).is_ok());
        assert!(enabled_current_direction(-1e-3, true).is_err());
        assert!(enabled_current_direction(1e-3, false).is_err());
        assert!(enabled_current_direction(0.0, true).is_err());
        assert!(enabled_current_direction(f64::NAN, false).is_err());
    }

    #[test]
    fn slowest_per_slew_in_both_orders() {
        let a = ("A".to_string(), vec![1.0, 5.0], vec![10.0, 50.0]);
        let b = ("!A".to_string(), vec![2.0, 4.0], vec![20.0, 40.0]);
        for order in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let (delay, transition, states) = slowest_per_slew(&order).unwrap();
            assert_eq!(delay, vec![2.0, 5.0]);
            assert_eq!(transition, vec![20.0, 50.0]);
            assert_eq!(states, vec!["!A", "A"]);
        }
        assert!(slowest_per_slew(&[]).is_err());
        assert!(slowest_per_slew(&[a.clone(), ("x".into(), vec![1.0], vec![1.0])]).is_err());
        assert!(slowest_per_slew(&[a, ("x".into(), vec![1.0, f64::NAN], vec![1.0, 1.0])]).is_err());
    }

    fn made_up_cell(name: &str) -> CellSetup {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut cell = demo_cell(&["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], &["A", "TE_B"]);
        cell.name = name.into();
        cell.outputs = vec!["Z".into()];
        cell.netlist = root.join("tests/cases/char/disable_cells.spice");
        cell
    }

    #[test]
    fn disable_delay_of_a_made_up_driver_against_its_formula() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench::new(root, root.join("tests/cases/char/no_models.lib"), &header, &corner);
        let condition = ThreeState { pin: "TE_B".into(), off_high: true };
        let state = SideState { levels: vec![("A".into(), true)] };
        let build = std::env::temp_dir().join(format!("sard-disable-{}", std::process::id()));
        let runner = Runner::new(&build).unwrap();

        // TE_B crosses 0.9 V at half the ramp, and the current is 10 % of 1 mA at 1.14 V (no floor)
        // or at 1.2 - 0.6 * 0.01 / 0.91 V (a floor at 9 %); it falls from 80 to 20 % between 0.72
        // and 1.08 V
        let cell = made_up_cell("made_up_ebuf_floor0");
        let measured = runner.run(&bench.disable_job(&cell, "Z", &condition, &state).unwrap()).unwrap();
        let cell_9 = made_up_cell("made_up_ebuf_floor9");
        let measured_9 = runner.run(&bench.disable_job(&cell_9, "Z", &condition, &state).unwrap()).unwrap();
        for (i, slew) in cell.axes.slews.iter().enumerate() {
            let ramp = ramp_time(slew * header.time_unit_s, 20.0, 80.0, 1.0).unwrap();
            let expected = ramp * (1.14 / 1.8 - 0.5);
            let delay = measured[&format!("d_{i}")];
            assert!((delay - expected).abs() < 0.01 * expected, "slew {slew}: {delay:e} against {expected:e}");
            let transition = measured[&format!("t_{i}")];
            assert!((transition - 0.2 * ramp).abs() < 0.01 * 0.2 * ramp, "slew {slew}: {transition:e}");
            assert!((measured[&format!("on_{i}")] - 1e-3).abs() < 1e-6);

            let expected_9 = ramp * ((1.2 - 0.6 * 0.01 / 0.91) / 1.8 - 0.5);
            let delay_9 = measured_9[&format!("d_{i}")];
            assert!((delay_9 - expected_9).abs() < 0.01 * expected_9, "slew {slew}: {delay_9:e} against {expected_9:e}");
        }

        // a current that stays at 11 % never reaches 10 %, so the job fails
        let cell_11 = made_up_cell("made_up_ebuf_floor11");
        let result = runner.run(&bench.disable_job(&cell_11, "Z", &condition, &state).unwrap());
        std::fs::remove_dir_all(&build).unwrap();
        assert!(result.is_err(), "{result:?}");
    }

    #[test]
    fn our_output_capacitance_against_the_kit_offset() {
        use crate::extract::{self, tech};
        use crate::kit::Kit;
        use crate::liberty::read;

        let kit = Kit::from_env("sky130A").unwrap();
        let name = kit.cell_name("ebufn_2");
        let build = std::env::temp_dir().join(format!("sard-offset-{}", std::process::id()));
        let chosen = tech::variant(tech::CHOSEN).unwrap();
        let magicrc = extract::prepare_technology(&kit, &build, &chosen).unwrap();
        let extraction = extract::extract_cell(&kit, &name, &build, &chosen, &magicrc).unwrap();

        // the kit indexes the tables of ebufn_2 by the load outside the cell plus Z's own capacitance
        let library = read::read_file(&kit.liberty("tt_025C_1v80")).unwrap();
        let axes = read::cell_axes(&library, &name).unwrap();
        let outside = read::cell_axes(&library, &kit.cell_name("clkinv_8")).unwrap().loads[0];
        let kit_offset = axes.loads[0] - outside;
        assert!((kit_offset - 0.0027537).abs() < 1e-9, "{kit_offset}");

        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (read::header(&library).unwrap(), typical());
        let bench = Bench::new(root, kit.model_library(), &header, &corner);
        let condition = ThreeState { pin: "TE_B".into(), off_high: true };
        let cell = CellSetup {
            name: name.clone(),
            ports: extraction.ports.clone(),
            inputs: vec!["A".into(), "TE_B".into()],
            outputs: vec!["Z".into()],
            netlist: extraction.netlist.clone(),
            axes,
            three_state: BTreeMap::from([("Z".to_string(), condition)]),
            ..Default::default()
        };
        let runner = Runner::new(&build).unwrap();
        let measured = bench.driver_off_capacitance(&runner, &cell).unwrap();
        std::fs::remove_dir_all(&build).unwrap();
        let z = &measured.pins["Z"];
        let own = (z.rise + z.fall) / 2.0;
        let error = (own - kit_offset) / kit_offset;
        let figure = format!("our Z capacitance {:.4} fF against the kit's offset {:.4} fF, {:+.1} %", own * 1e3, kit_offset * 1e3, error * 100.0);
        crate::pending::check_listed_miss("case:three-state-offset", error.abs() <= 0.1, &figure);
        assert!(measured.pins.contains_key("A") && !measured.pins.contains_key("TE_B"));
    }

    #[test]
    fn disable_tables_put_each_level_on_its_edge() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench::new(root, root.join("tests/cases/char/no_models.lib"), &header, &corner);
        let condition = ThreeState { pin: "TE_B".into(), off_high: true };
        let cell = made_up_cell("made_up_ebuf_both");
        let buffer = TruthTable::new(vec!["A".into()], vec![false, true]).unwrap();
        let build = std::env::temp_dir().join(format!("sard-disable-edges-{}", std::process::id()));
        let runner = Runner::new(&build).unwrap();
        let disable = bench.disable_arc(&runner, &cell, &buffer, "Z", &condition);
        std::fs::remove_dir_all(&build).unwrap();
        let disable = disable.unwrap();
        assert_eq!((disable.arc.kind, disable.arc.sense, disable.arc.input.as_str()), (ArcKind::Disable, Sense::Positive, "TE_B"));
        assert_eq!(disable.jobs, 4);

        // the sinking driver (A low) is off at 10 % when TE_B reaches 0.87 V, before the 50 % point,
        // and falls from 80 to 20 % between 0.66 and 0.84 V; the sourcing one (A high) as in the
        // test above
        for (i, slew) in cell.axes.slews.iter().enumerate() {
            let ramp = ramp_time(slew * header.time_unit_s, 20.0, 80.0, 1.0).unwrap();
            let unit = header.time_unit_s;
            let expected = [
                (&disable.arc.rise, ramp * (0.87 / 1.8 - 0.5), 0.1 * ramp),
                (&disable.arc.fall, ramp * (1.14 / 1.8 - 0.5), 0.2 * ramp),
            ];
            for (tables, delay, transition) in expected {
                for j in 0..cell.axes.loads.len() {
                    let got = tables.delay.values[i][j] * unit;
                    assert!((got - delay).abs() < 0.01 * delay.abs().max(1e-12), "slew {slew}: {got:e} against {delay:e}");
                    let got = tables.transition.values[i][j] * unit;
                    assert!((got - transition).abs() < 0.01 * transition, "slew {slew}: {got:e} against {transition:e}");
                }
            }
        }
        assert_eq!(disable.arc.rise.states[0][0], "!A");
        assert_eq!(disable.arc.fall.states[0][0], "A");
    }
}
