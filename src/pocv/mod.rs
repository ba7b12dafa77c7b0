pub mod bench;
pub mod command;
pub mod points;
pub mod report;
pub mod sigma;
pub mod sta;

use crate::cards::library::{Kind, Library};
use crate::char::{Bench, CellSetup, Edge};
use crate::liberty::table::Table;
use crate::function::SideState;
use crate::liberty::read::TimingGroup;
use crate::runner::{Job, Measurements, Runner};
use anyhow::{Context, Result, bail, ensure};
use bench::{Arc, Device, FIGURES, Point};
use std::collections::BTreeMap;

/// Sigma tables are 4 by 4, inside the range of the delay table.
pub const SIGMA_POINTS: usize = 4;
/// Monte Carlo: samples, the samples of one ngspice process, and the base seed.
pub const SAMPLES: usize = 200;
pub const BLOCK: usize = 25;
pub const BASE_SEED: u64 = 4001;

/// Where a compared point lies: on the sigma grid, or between its values.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Place {
    Grid(usize, usize),
    Between,
}

/// One compared point of one figure.
#[derive(Debug, Clone)]
pub struct Comparison {
    pub name: &'static str,
    pub place: Place,
    pub slew: f64,
    pub load: f64,
    pub figure: &'static str,
    /// the side state slowest at the point for this figure's edge
    pub state: String,
    pub sensitivity: f64,
    pub monte_carlo: f64,
    pub paired: f64,
    pub error: Option<String>,
}

impl Comparison {
    pub fn ratio(&self) -> f64 {
        self.monte_carlo / self.paired
    }

    pub fn describe(&self) -> String {
        format!(
            "{} at the {} point ({:.5} ns, {:.6} pF, state {}): sensitivity {:.3} ps, Monte Carlo {:.3} ps ({:+.1} %), paired {:.3} ps (ratio {:.3})",
            self.figure,
            self.name,
            self.slew,
            self.load,
            self.state,
            self.sensitivity * 1e12,
            self.monte_carlo * 1e12,
            (self.sensitivity - self.monte_carlo) / self.monte_carlo * 100.0,
            self.paired * 1e12,
            self.ratio()
        )
    }
}

/// The table of one figure read at the centre of a grid cell against a direct sensitivity run there.
#[derive(Debug, Clone)]
pub struct CentreCheck {
    pub slew: f64,
    pub load: f64,
    pub figure: &'static str,
    pub table: f64,
    pub direct: f64,
    pub error: Option<String>,
}

impl CentreCheck {
    pub fn describe(&self) -> String {
        format!(
            "{} at the centre ({:.5} ns, {:.6} pF): the table gives {:.3} ps and a direct run {:.3} ps ({:+.1} %)",
            self.figure,
            self.slew,
            self.load,
            self.table * 1e12,
            self.direct * 1e12,
            (self.table - self.direct) / self.direct * 100.0
        )
    }
}

impl CentreCheck {
    /// The error over the bound of 10 % or 0.5 ps, above 1 where the table misses.
    pub fn share_of_bound(&self) -> f64 {
        (self.table - self.direct).abs() / (sigma::RELATIVE_BOUND * self.direct.abs()).max(sigma::ABSOLUTE_BOUND_S)
    }
}

/// The centre furthest over its bound rather than the one of the largest relative error, so a
/// large share of a tenth of a picosecond cannot hide a miss of several; of equal shares the first.
pub fn worst_centre(checks: &[CentreCheck]) -> Option<&CentreCheck> {
    let mut worst: Option<&CentreCheck> = None;
    for check in checks {
        if worst.is_none_or(|found| check.share_of_bound() > found.share_of_bound()) {
            worst = Some(check);
        }
    }
    worst
}

/// The centre of every cell of a grid, where a bilinear reading lies furthest from the grid: the
/// middle of each slew interval against the middle of each load interval, as the grid refinement
/// takes them.
pub fn centres(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let (slew_middles, load_middles) = (crate::char::refine::midpoints(slews), crate::char::refine::midpoints(loads));
    slew_middles.iter().flat_map(|slew| load_middles.iter().map(move |load| (*slew, *load))).collect()
}

/// The common-shift figures of one delay at one sigma point.
#[derive(Debug, Clone)]
pub struct Shift {
    pub point: (usize, usize),
    pub figure: &'static str,
    pub parameter: &'static str,
    pub summed: f64,
    pub together: f64,
    pub error: Option<String>,
}

impl Shift {
    pub fn describe(&self) -> String {
        format!(
            "common shift of {} on {} at point ({}, {}), {:.4} ps summed against {:.4} ps together",
            self.parameter,
            self.figure,
            self.point.0,
            self.point.1,
            self.summed * 1e12,
            self.together * 1e12
        )
    }
}

/// One device's standard deviations in the model and over the Monte Carlo's drawn samples.
#[derive(Debug, Clone)]
pub struct DeviceDraw {
    pub instance: String,
    pub nmos: bool,
    /// volts
    pub vth_sigma: f64,
    pub drawn_vth_sigma: f64,
    /// metres
    pub tox_sigma: f64,
    pub drawn_tox_sigma: f64,
}

/// The drawn standard deviation of every device over one deck's samples.
pub fn device_draws(devices: &[Device], samples: &Samples) -> Result<Vec<DeviceDraw>> {
    let mut draws = Vec::new();
    for (index, device) in devices.iter().enumerate() {
        let shifts: Vec<f64> = samples.shifts.iter().map(|sample| sample[index]).collect();
        let oxides: Vec<f64> = samples.oxides.iter().map(|sample| sample[index]).collect();
        draws.push(DeviceDraw {
            instance: device.instance.clone(),
            nmos: device.nmos,
            vth_sigma: device.vth_sigma,
            drawn_vth_sigma: sigma::sample_sigma(&shifts)?,
            tox_sigma: device.tox_sigma,
            drawn_tox_sigma: sigma::sample_sigma(&oxides)?,
        });
    }
    Ok(draws)
}

/// Everything one arc's POCV run found.
pub struct ArcSigma {
    pub cell: String,
    pub input: String,
    pub output: String,
    pub timing_sense: String,
    pub class: &'static str,
    /// each side state and the number of sigma table entries of a delay edge taken from it
    pub states: Vec<(String, usize)>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// in seconds, `tables[figure][slew][load]`
    pub tables: BTreeMap<&'static str, Vec<Vec<f64>>>,
    pub comparisons: Vec<Comparison>,
    /// where the run asked for them, the table at the centre of every grid cell
    pub centre_checks: Vec<CentreCheck>,
    pub shifts: Vec<Shift>,
    /// each round of sigma points added around the point between, and why
    pub refinements: Vec<String>,
    pub devices: usize,
    pub sensitivity_runs: usize,
    pub sensitivity_seconds: f64,
    pub compared_sensitivity_seconds: f64,
    pub monte_carlo_seconds: f64,
}

impl ArcSigma {
    pub fn label(&self) -> String {
        format!("{} {} to {} ({})", self.cell, self.input, self.output, self.timing_sense)
    }

    pub fn accepted(&self) -> bool {
        self.comparisons.iter().all(|comparison| comparison.error.is_none())
            && self.shifts.iter().all(|shift| shift.error.is_none())
            && self.centre_checks.iter().all(|check| check.error.is_none())
    }
}

// DEVICES

/// The devices of a cell's netlist that the kit's mismatch section varies, with their sigmas, the
/// nominal threshold shift of section `nominal` and the oxide of the card each size takes.
pub fn devices(nominal: &Library, mismatch: &Library, netlist: &str) -> Result<Vec<Device>> {
    let sigmas = crate::cards::mismatch::device_sigmas(mismatch, netlist)?;
    let mut devices = Vec::new();
    for sigma in sigmas {
        let line = netlist
            .lines()
            .filter_map(crate::cards::mismatch::device_line)
            .find(|(instance, _, _)| *instance == sigma.instance)
            .context("a device without its line")?;
        let params = &line.2;
        let delvto = crate::cards::mismatch::nominal_delvto(nominal, &sigma.device, params)?
            .with_context(|| format!("{} ({}) sets no delvto, and its threshold is not varied by the benches yet", sigma.instance, sigma.device))?;
        let card = crate::cards::mismatch::sized_card(nominal, &sigma.device, params)?;
        let values = nominal.card_values(card)?;
        let tox = *values.get("toxe").or_else(|| values.get("tox")).with_context(|| format!("card {} gives no toxe", card.name))?;
        let wrapper = nominal.subckt(&sigma.device).context("a device without its subcircuit")?;
        let inner = wrapper.instances.first().with_context(|| format!("{} holds no device", sigma.device))?;
        ensure!(inner.name.to_ascii_lowercase().starts_with('m'), "{} holds {}, not a MOS device", sigma.device, inner.name);
        devices.push(Device {
            path: format!("m.xdut.{}.{}", sigma.instance.to_ascii_lowercase(), inner.name.to_ascii_lowercase()),
            instance: sigma.instance,
            nmos: card.kind == Kind::Nmos,
            delvto,
            device: sigma.device,
            vth_sigma: sigma.vth0,
            tox_sigma: sigma.toxe,
            tox,
        });
    }
    Ok(devices)
}

// POINTS

/// The sigma index: four points in equal ratios over the span of the delay table's axis.
pub fn sigma_axes(slews: &[f64], loads: &[f64]) -> Result<(Vec<f64>, Vec<f64>)> {
    let span = |axis: &[f64]| -> Result<Vec<f64>> {
        let (Some(first), Some(last)) = (axis.first(), axis.last()) else { bail!("an empty delay axis") };
        sigma::geometric_axis(*first, *last, SIGMA_POINTS)
    };
    Ok((span(slews)?, span(loads)?))
}

/// The compared points: the smallest, middle and largest of the sigma grid, and the middle of its
/// first or last interval in both axes.
pub fn compared_points(slews: &[f64], loads: &[f64], interval: Interval) -> Result<Vec<(&'static str, Place, f64, f64)>> {
    let (last_slew, last_load) = (slews.len() - 1, loads.len() - 1);
    let (middle_slew, middle_load) = (slews.len() / 2, loads.len() / 2);
    let between = |axis: &[f64]| match interval {
        Interval::First => sigma::first_interval_middle(axis),
        Interval::Last => sigma::last_interval_middle(axis),
    };
    Ok(vec![
        ("smallest", Place::Grid(0, 0), slews[0], loads[0]),
        ("middle", Place::Grid(middle_slew, middle_load), slews[middle_slew], loads[middle_load]),
        ("largest", Place::Grid(last_slew, last_load), slews[last_slew], loads[last_load]),
        ("between", Place::Between, between(slews)?, between(loads)?),
    ])
}

/// A timing group's table of one of `FIGURES`.
fn figure_table<'a>(group: &'a TimingGroup, figure: &str) -> Result<&'a Table> {
    let table = match figure {
        "cell_rise" => Some(&group.cell_rise),
        "cell_fall" => Some(&group.cell_fall),
        "rise_transition" => group.rise_transition.as_ref(),
        "fall_transition" => group.fall_transition.as_ref(),
        _ => None,
    };
    table.with_context(|| format!("the timing group of {} has no {figure}", group.related_pin))
}

/// The nominal figures of a timing group at one point, in seconds, `FIGURES` order.
fn nominal_at(group: &TimingGroup, slew: f64, load: f64, time_unit: f64) -> Result<[f64; 4]> {
    let mut found = [0.0; 4];
    for (slot, figure) in found.iter_mut().zip(FIGURES) {
        *slot = crate::liberty::table::interpolate(figure_table(group, figure)?, slew, load)? * time_unit;
    }
    Ok(found)
}

// ANALYSIS

/// The four figures of a run, in `FIGURES` order.
fn figures(values: &Measurements, tag: &str) -> Result<[f64; 4]> {
    let names = bench::measures(tag);
    let mut found = [0.0; 4];
    for (slot, name) in found.iter_mut().zip(&names) {
        *slot = *values.get(name).with_context(|| format!("measurement {name} is missing"))?;
    }
    Ok(found)
}

/// Per figure, each device's threshold and oxide swings at one point, and the swings of every
/// NMOS and every PMOS device moved together.
pub struct Swings {
    pub threshold: Vec<[f64; 4]>,
    pub oxide: Vec<[f64; 4]>,
    /// NMOS, then PMOS
    pub threshold_together: [[f64; 4]; 2],
    pub oxide_together: [[f64; 4]; 2],
}

pub fn swings(values: &Measurements, devices: &[Device], prefix: &str) -> Result<Swings> {
    let swing = |plus: &str, minus: &str| -> Result<[f64; 4]> {
        let (plus, minus) = (figures(values, &format!("{prefix}_{plus}"))?, figures(values, &format!("{prefix}_{minus}"))?);
        let mut out = [0.0; 4];
        for index in 0..4 {
            out[index] = sigma::Swing { plus: plus[index], minus: minus[index] }.half()?;
        }
        Ok(out)
    };
    let mut threshold = Vec::new();
    let mut oxide = Vec::new();
    for index in 0..devices.len() {
        threshold.push(swing(&format!("v{index}p"), &format!("v{index}m"))?);
        oxide.push(swing(&format!("t{index}p"), &format!("t{index}m"))?);
    }
    Ok(Swings {
        threshold,
        oxide,
        threshold_together: [swing("vnp", "vnm")?, swing("vpp", "vpm")?],
        oxide_together: [swing("tnp", "tnm")?, swing("tpp", "tpm")?],
    })
}

/// The sensitivity sigma of each figure.
pub fn sensitivity_sigmas(swings: &Swings) -> Result<[f64; 4]> {
    let mut out = [0.0; 4];
    for (figure, slot) in out.iter_mut().enumerate() {
        let terms: Vec<f64> = swings.threshold.iter().chain(&swings.oxide).map(|swing| swing[figure]).collect();
        *slot = sigma::sensitivity_sigma(&terms)?;
    }
    Ok(out)
}

/// Drawn threshold shifts and oxides of one sample, one a device.
fn draws(values: &Measurements, sample: usize, devices: usize) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut shifts = Vec::new();
    let mut oxides = Vec::new();
    for index in 0..devices {
        for (name, list) in [(format!("s{sample}_x{index}_dv"), &mut shifts), (format!("s{sample}_x{index}_tox"), &mut oxides)] {
            list.push(*values.get(&name).with_context(|| format!("sample {sample} printed no {name}"))?);
        }
    }
    Ok((shifts, oxides))
}

/// Sample, compared-point and figure values of a Monte Carlo run, and each sample's draws.
pub struct Samples {
    /// `values[point][figure][sample]`
    pub values: Vec<[Vec<f64>; 4]>,
    pub shifts: Vec<Vec<f64>>,
    pub oxides: Vec<Vec<f64>>,
}

pub fn samples(blocks: &[Measurements], points: usize, devices: usize, count: usize) -> Result<Samples> {
    let mut gathered = Samples { values: (0..points).map(|_| [Vec::new(), Vec::new(), Vec::new(), Vec::new()]).collect(), shifts: Vec::new(), oxides: Vec::new() };
    for sample in 0..count {
        let block = blocks.get(sample / BLOCK).with_context(|| format!("no block holds sample {sample}"))?;
        let (shifts, oxides) = draws(block, sample, devices)?;
        gathered.shifts.push(shifts);
        gathered.oxides.push(oxides);
        for point in 0..points {
            let found = figures(block, &format!("s{sample}_p{point}"))?;
            for (figure, value) in found.into_iter().enumerate() {
                ensure!(value.is_finite(), "sample {sample} gave {value} at point {point}");
                gathered.values[point][figure].push(value);
            }
        }
    }
    Ok(gathered)
}

/// The sigma of the linear model evaluated on the drawn deviations of every sample.
pub fn paired_sigma(swings: &Swings, devices: &[Device], samples: &Samples, figure: usize) -> Result<f64> {
    let mut changes = Vec::new();
    let threshold: Vec<f64> = swings.threshold.iter().map(|swing| swing[figure]).collect();
    let oxide: Vec<f64> = swings.oxide.iter().map(|swing| swing[figure]).collect();
    let vth_sigmas: Vec<f64> = devices.iter().map(|device| device.vth_sigma).collect();
    let tox_sigmas: Vec<f64> = devices.iter().map(|device| device.tox_sigma).collect();
    for (shifts, oxides) in samples.shifts.iter().zip(&samples.oxides) {
        let vth_deviations: Vec<f64> = shifts.iter().zip(devices).map(|(shift, device)| shift - device.delvto).collect();
        let tox_deviations: Vec<f64> = oxides.iter().zip(devices).map(|(oxide, device)| oxide - device.tox).collect();
        changes.push(sigma::paired_change(&threshold, &vth_sigmas, &vth_deviations)? + sigma::paired_change(&oxide, &tox_sigmas, &tox_deviations)?);
    }
    sigma::sample_sigma(&changes)
}

/// The common-shift check of both delays at one point: each delay's per-device swings of the
/// device type that drives its edge (PMOS pulling up on cell_rise, NMOS pulling down on
/// cell_fall), summed against every device of that type moved together. All devices together are
/// not checked, because at a slow input edge the two types cancel (toxe on cell_rise of clkinv_8
/// at 1.5 ns and 7 fF: -5.28 ps NMOS, +5.37 ps PMOS), and neither is the other type alone, whose
/// swings on that delay are a few femtoseconds; 5 % of either is below the swings' resolution.
pub fn common_shifts(swings: &Swings, devices: &[Device], point: (usize, usize)) -> Vec<Shift> {
    let mut shifts = Vec::new();
    for (figure, name, kind, nmos) in [(0, FIGURES[0], 1, false), (1, FIGURES[1], 0, true)] {
        if !devices.iter().any(|device| device.nmos == nmos) {
            continue;
        }
        let parameters = [("vth0", &swings.threshold, swings.threshold_together[kind]), ("toxe", &swings.oxide, swings.oxide_together[kind])];
        for (parameter, per_device, together) in parameters {
            let terms: Vec<f64> = per_device.iter().zip(devices).filter(|(_, device)| device.nmos == nmos).map(|(swing, _)| swing[figure]).collect();
            let error = sigma::common_shift_agrees(&terms, together[figure]).err().map(|error| error.to_string());
            let parameter = parameter_name(parameter, if nmos { "NMOS" } else { "PMOS" });
            shifts.push(Shift { point, figure: name, parameter, summed: terms.iter().sum(), together: together[figure], error });
        }
    }
    shifts
}

fn parameter_name(parameter: &str, kind: &str) -> &'static str {
    match (parameter, kind) {
        ("vth0", "NMOS") => "vth0 of the NMOS devices",
        ("vth0", _) => "vth0 of the PMOS devices",
        ("toxe", "NMOS") => "toxe of the NMOS devices",
        _ => "toxe of the PMOS devices",
    }
}

// PLANS

/// Where the point between grid values lies: the middle of the first or of the last interval of
/// both axes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Interval {
    First,
    Last,
}

/// One unconditional timing group of a cell, the side states of its sense, and the conditional
/// group of each state where there are several.
#[derive(Debug, Clone)]
pub struct GroupPlan {
    pub output: String,
    pub group: TimingGroup,
    /// `unate`, or `non-unate` for one sense group of a pin whose output follows it both ways
    pub class: &'static str,
    pub states: Vec<SideState>,
    /// in `states` order; empty for a single state
    pub conditions: Vec<TimingGroup>,
    pub interval: Interval,
}

impl GroupPlan {
    /// The state whose delay of the output edge (0 rising, 1 falling) is the greatest at a point,
    /// which is the state the unconditional table holds there. Of equal delays the first state
    /// is taken.
    pub fn slowest_state(&self, slew: f64, load: f64, edge: usize) -> Result<usize> {
        if self.states.len() == 1 {
            return Ok(0);
        }
        ensure!(self.conditions.len() == self.states.len(), "{} states of {} to {} but {} conditional groups", self.states.len(), self.group.related_pin, self.output, self.conditions.len());
        let mut slowest: Option<(usize, f64)> = None;
        for (index, condition) in self.conditions.iter().enumerate() {
            let table = if edge == 0 { &condition.cell_rise } else { &condition.cell_fall };
            let delay = crate::liberty::table::interpolate(table, slew, load)?;
            ensure!(delay.is_finite(), "the condition {} gives a delay of {delay}", self.states[index].label());
            if slowest.is_none_or(|(_, greatest)| delay > greatest) {
                slowest = Some((index, delay));
            }
        }
        Ok(slowest.context("a group without states")?.0)
    }

    /// The output edge of a rising input.
    pub fn first_edge(&self) -> Result<Edge> {
        match self.group.timing_sense.as_str() {
            "negative_unate" => Ok(Edge::Fall),
            "positive_unate" => Ok(Edge::Rise),
            other => bail!("a timing group of sense '{other}' has no POCV bench"),
        }
    }

    fn arc(&self, state: usize) -> Result<Arc> {
        Ok(Arc { input: self.group.related_pin.clone(), output: self.output.clone(), state: self.states[state].clone(), first: self.first_edge()? })
    }
}

/// The timing groups of a cell in the nominal Liberty, output by output and input by input, each
/// with the side states of its sense and, where there are several, their groups of the
/// conditional Liberty. The point between grid values alternates between the last and the first
/// interval from one group to the next.
pub fn plans(nominal: &crate::liberty::read::Group, conditional: Option<&crate::liberty::read::Group>, cell: &CellSetup) -> Result<Vec<GroupPlan>> {
    let mut plans = Vec::new();
    for output in &cell.outputs {
        let function = crate::liberty::read::pin_function(nominal, &cell.name, output)?;
        let truth = crate::function::truth_of(&function, &cell.inputs).with_context(|| format!("the function of {} pin {output}", cell.name))?;
        for input in &cell.inputs {
            let groups = crate::liberty::read::timing_groups(nominal, &cell.name, output, input)?;
            if groups.iter().any(|group| group.when.is_some()) {
                bail!("{} pin {output} from {input} has a conditional group in the nominal Liberty, whose sigma is not built", cell.name);
            }
            let senses = crate::char::groups::sense_groups(&truth, input)?;
            for group in &groups {
                let states = match group.timing_sense.as_str() {
                    "positive_unate" => senses.0.clone(),
                    "negative_unate" => senses.1.clone(),
                    other => bail!("{} pin {output} from {input} is {other}, not split into unate groups", cell.name),
                };
                ensure!(!states.is_empty(), "{} pin {output} from {input} has a {} group that no side state gives", cell.name, group.timing_sense);
                let mut conditions = Vec::new();
                if states.len() > 1 {
                    let library = conditional.with_context(|| format!("{} {input} to {output} has {} side states, and no conditional Liberty names the slowest", cell.name, states.len()))?;
                    let written = crate::liberty::read::timing_groups(library, &cell.name, output, input)?;
                    for state in &states {
                        let when = crate::char::groups::when(state);
                        let condition = written
                            .iter()
                            .find(|candidate| candidate.when.as_deref() == Some(when.as_str()) && candidate.timing_sense == group.timing_sense)
                            .with_context(|| format!("the conditional Liberty has no group of {} {input} to {output} when {when}", cell.name))?;
                        conditions.push(condition.clone());
                    }
                }
                let interval = if plans.len() % 2 == 0 { Interval::Last } else { Interval::First };
                let class = if groups.len() > 1 { "non-unate" } else { "unate" };
                plans.push(GroupPlan { output: output.clone(), group: group.clone(), class, states, conditions, interval });
            }
        }
    }
    ensure!(!plans.is_empty(), "{} has no timing group in the nominal Liberty", cell.name);
    Ok(plans)
}

// RUN

/// The threshold shift ngspice loaded a device with against the card reader's, within 1 uV.
pub fn loaded_shift_agrees(loaded: f64, reader: f64) -> Result<()> {
    ensure!(loaded.is_finite() && reader.is_finite(), "a threshold shift of {loaded} V against {reader} V");
    ensure!((loaded - reader).abs() <= 1e-6, "ngspice loaded delvto {loaded} V where the card reader gives {reader} V");
    Ok(())
}

/// The midpoints of the edges of grid cell (`slew`, `load`): the first two lie across its slew
/// interval at its two loads, the last two across its load interval at its two slews.
pub fn edge_midpoints(slews: &[f64], loads: &[f64], (slew, load): (usize, usize)) -> Result<[(f64, f64); 4]> {
    ensure!(slew + 1 < slews.len() && load + 1 < loads.len(), "no grid cell ({slew}, {load}) on {} by {} points", slews.len(), loads.len());
    let (slew_middle, load_middle) = ((slews[slew] + slews[slew + 1]) / 2.0, (loads[load] + loads[load + 1]) / 2.0);
    Ok([(slew_middle, loads[load]), (slew_middle, loads[load + 1]), (slews[slew], load_middle), (slews[slew + 1], load_middle)])
}

/// A grid cell whose centre missed its direct run, and whether a table read at the midpoint of
/// an edge across its slew interval, or across its load interval, missed too.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MissedCell {
    pub cell: (usize, usize),
    pub slew_edge: bool,
    pub load_edge: bool,
}

/// The axes split at the middle of every interval that a missed cell names: its slew interval
/// where an edge across it missed, its load interval where an edge across that missed, and both
/// where neither edge missed. An interval named by several cells is split once.
pub fn split_cells(slews: &[f64], loads: &[f64], missed: &[MissedCell]) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut slew_intervals: Vec<usize> = Vec::new();
    let mut load_intervals: Vec<usize> = Vec::new();
    for cell in missed {
        let (slew, load) = cell.cell;
        ensure!(slew + 1 < slews.len() && load + 1 < loads.len(), "no grid cell ({slew}, {load}) on {} by {} points", slews.len(), loads.len());
        let neither = !cell.slew_edge && !cell.load_edge;
        if (cell.slew_edge || neither) && !slew_intervals.contains(&slew) {
            slew_intervals.push(slew);
        }
        if (cell.load_edge || neither) && !load_intervals.contains(&load) {
            load_intervals.push(load);
        }
    }
    Ok((crate::char::refine::refined_axis(slews, &slew_intervals)?, crate::char::refine::refined_axis(loads, &load_intervals)?))
}

/// Two points that split the interval holding `value` in three equal ratios, so that `value`, at
/// the interval's geometric middle, falls between them and on neither.
pub fn split_around(axis: &[f64], value: f64) -> Result<Vec<f64>> {
    let interval = axis.windows(2).position(|pair| pair[0] < value && value < pair[1]).with_context(|| format!("{value} lies inside no interval of the axis"))?;
    let (low, high) = (axis[interval], axis[interval + 1]);
    let ratio = (high / low).powf(1.0 / 3.0);
    let mut refined = axis.to_vec();
    refined.insert(interval + 1, low * ratio * ratio);
    refined.insert(interval + 1, low * ratio);
    Ok(refined)
}

/// Rounds of points added around the point between while it misses its Monte Carlo, at most this
/// many, and then rounds of splitting the grid where a centre misses its direct run.
pub const BETWEEN_REFINEMENTS: usize = 2;
pub const CENTRE_REFINEMENTS: usize = 3;
/// Sensitivity points in one ngspice run, so the model library is loaded once for several.
pub const POINTS_PER_DECK: usize = 4;

/// What a cell's POCV run needs besides its plans.
pub struct CellRequest<'a> {
    pub bench: &'a Bench<'a>,
    pub cell: &'a CellSetup,
    pub devices: &'a [Device],
    pub mismatch_section: &'a str,
    pub samples: usize,
}

type Key = (usize, usize, u64, u64);

fn key(plan: usize, state: usize, slew: f64, load: f64) -> Key {
    (plan, state, slew.to_bits(), load.to_bits())
}

/// The sigma grid of one group as it stands, and whether its centres still need work.
struct Progress {
    slews: Vec<f64>,
    loads: Vec<f64>,
    compared: Vec<(&'static str, Place, f64, f64)>,
    refinements: Vec<String>,
    between_refinements: usize,
    centre_refinements: usize,
    /// the edge midpoints of the cells whose centres missed on the current grid
    edges: Vec<(f64, f64)>,
    settled: bool,
}

impl Progress {
    /// Every sigma point, the points between and listed, the centre of every grid cell and the
    /// edge midpoints asked for.
    fn points(&self) -> Vec<(f64, f64)> {
        let mut points: Vec<(f64, f64)> = self.slews.iter().flat_map(|slew| self.loads.iter().map(move |load| (*slew, *load))).collect();
        points.extend(self.compared.iter().filter(|(_, place, ..)| *place == Place::Between).map(|(_, _, slew, load)| (*slew, *load)));
        points.extend(centres(&self.slews, &self.loads));
        points.extend(self.edges.iter().copied());
        points
    }
}

/// The Monte Carlo samples of one transient: its deck's draws and its own figures.
struct Drawn<'a> {
    samples: &'a Samples,
    transient: usize,
}

/// Monte Carlo at the four compared points of every group, then the sensitivity of every sigma
/// point, each from the side state that is slowest there, with points added around the point
/// between of each group while it misses, and the comparison.
/// The listed points of each group (library units) are compared beside its own.
pub fn cell_sigma(runner: &Runner, request: &CellRequest, plans: &[GroupPlan], listed: &[Vec<(f64, f64)>]) -> Result<(Vec<ArcSigma>, Vec<DeviceDraw>)> {
    ensure!(listed.len() == plans.len(), "listed points for {} groups of {}", listed.len(), plans.len());
    let CellRequest { bench, cell, devices, .. } = *request;
    crate::runner::fills_blocks(request.samples, BLOCK)?;
    let (time_unit, load_unit) = (bench.header.time_unit_s, bench.header.capacitance_unit_f);
    let point = |plan: &GroupPlan, slew: f64, load: f64| -> Result<Point> {
        Ok(Point { slew: slew * time_unit, load: load * load_unit, estimate: nominal_at(&plan.group, slew, load, time_unit)? })
    };
    let mut progress = Vec::new();
    for plan in plans {
        let (slews, loads) = sigma_axes(&plan.group.cell_rise.slews, &plan.group.cell_rise.loads)?;
        let mut compared = compared_points(&slews, &loads, plan.interval)?;
        compared.extend(listed[progress.len()].iter().map(|(slew, load)| ("listed", Place::Between, *slew, *load)));
        progress.push(Progress { slews, loads, compared, refinements: Vec::new(), between_refinements: 0, centre_refinements: 0, edges: Vec::new(), settled: false });
    }

    // MONTE CARLO
    // one deck for each input and side state, timing every group and point that takes it
    let mut decks: Vec<(String, SideState, Vec<(Arc, Point)>)> = Vec::new();
    let mut transient_of: BTreeMap<(usize, usize, usize), (usize, usize)> = BTreeMap::new();
    for (index, plan) in plans.iter().enumerate() {
        for (k, (_, _, slew, load)) in progress[index].compared.iter().enumerate() {
            for edge in 0..2 {
                let state = plan.slowest_state(*slew, *load, edge)?;
                if transient_of.contains_key(&(index, k, state)) {
                    continue;
                }
                let arc = plan.arc(state)?;
                let deck = match decks.iter().position(|(input, side, _)| *input == arc.input && *side == arc.state) {
                    Some(deck) => deck,
                    None => {
                        decks.push((arc.input.clone(), arc.state.clone(), Vec::new()));
                        decks.len() - 1
                    }
                };
                decks[deck].2.push((arc, point(plan, *slew, *load)?));
                transient_of.insert((index, k, state), (deck, decks[deck].2.len() - 1));
            }
        }
    }
    let mut blocks: Vec<(usize, Job)> = Vec::new();
    for (deck, (_, _, transients)) in decks.iter().enumerate() {
        for first in (0..request.samples).step_by(BLOCK) {
            blocks.push((deck, bench::monte_carlo_job(bench, cell, devices, transients, request.mismatch_section, BASE_SEED, first, BLOCK)?));
        }
    }
    let mut block_values: Vec<Vec<Measurements>> = vec![Vec::new(); decks.len()];
    let mut deck_seconds = vec![0.0; decks.len()];
    let jobs: Vec<Job> = blocks.iter().map(|(_, job)| job.clone()).collect();
    for ((deck, job), result) in blocks.iter().zip(runner.run_all("Monte Carlo", &jobs)) {
        let values = result.with_context(|| format!("job {}", job.name))?;
        deck_seconds[*deck] += crate::runner::job_seconds(&values);
        block_values[*deck].push(values);
    }
    let drawn: Vec<Samples> = decks
        .iter()
        .zip(&block_values)
        .map(|((_, _, transients), values)| samples(values, transients.len(), devices.len(), request.samples))
        .collect::<Result<_>>()?;
    let draws_of = |plan: usize, k: usize, state: usize| -> Result<Drawn> {
        let (deck, transient) = *transient_of.get(&(plan, k, state)).context("a compared point without its Monte Carlo transient")?;
        Ok(Drawn { samples: &drawn[deck], transient })
    };
    let monte_carlo = |plan: usize, k: usize, state: usize, figure: usize| -> Result<f64> {
        let found = draws_of(plan, k, state)?;
        sigma::sample_sigma(&found.samples.values[found.transient][figure])
    };

    // SENSITIVITY
    let mut known: BTreeMap<Key, (Swings, f64)> = BTreeMap::new();
    loop {
        let mut jobs: Vec<(Job, Vec<Key>)> = Vec::new();
        for (index, plan) in plans.iter().enumerate() {
            if progress[index].settled {
                continue;
            }
            let mut wanted: Vec<Vec<(f64, f64)>> = vec![Vec::new(); plan.states.len()];
            for (slew, load) in progress[index].points() {
                for edge in 0..2 {
                    let state = plan.slowest_state(slew, load, edge)?;
                    if !known.contains_key(&key(index, state, slew, load)) && !wanted[state].contains(&(slew, load)) {
                        wanted[state].push((slew, load));
                    }
                }
            }
            for (state, points) in wanted.iter().enumerate() {
                let arc = plan.arc(state)?;
                for chunk in points.chunks(POINTS_PER_DECK) {
                    let tagged = chunk.iter().enumerate().map(|(at, (slew, load))| Ok((format!("a{at}"), point(plan, *slew, *load)?))).collect::<Result<Vec<_>>>()?;
                    let label = chunk.iter().map(|(slew, load)| format!("({slew:.5} ns, {load:.6} pF)")).collect::<Vec<_>>().join(", ");
                    let keys = chunk.iter().map(|(slew, load)| key(index, state, *slew, *load)).collect();
                    jobs.push((bench::sensitivity_job(bench, cell, devices, &arc, &tagged, &label)?, keys));
                }
            }
        }
        let list: Vec<Job> = jobs.iter().map(|(job, _)| job.clone()).collect();
        for ((job, keys), result) in jobs.iter().zip(runner.run_all("sensitivity", &list)) {
            let found = result.with_context(|| format!("job {}", job.name))?;
            for (index, device) in devices.iter().enumerate() {
                let name = format!("n_x{index}_dv");
                let loaded = *found.get(&name).with_context(|| format!("measurement {name} is missing"))?;
                loaded_shift_agrees(loaded, device.delvto).with_context(|| format!("{} of {}", device.instance, cell.name))?;
            }
            let share = crate::runner::job_seconds(&found) / keys.len() as f64;
            for (at, key) in keys.iter().enumerate() {
                known.insert(*key, (swings(&found, devices, &format!("a{at}"))?, share));
            }
        }

        // each unsettled group's point between against its Monte Carlo, and points added around
        // it while it misses; then its centres against their direct runs, the cells that miss
        // having their edge midpoints run, and the intervals along which an edge misses split
        let mut open = false;
        for (index, plan) in plans.iter().enumerate() {
            if progress[index].settled {
                continue;
            }
            let grid = group_grid(plan, index, &progress[index], &known)?;
            let (_, _, slew, load) = progress[index].compared[3];
            let mut missed = Vec::new();
            for (figure, name) in FIGURES.iter().enumerate() {
                let state = plan.slowest_state(slew, load, figure % 2)?;
                let value = crate::liberty::table::interpolate(&grid.table(name), slew, load)?;
                if sigma::sigma_agrees(value, monte_carlo(index, 3, state, figure)?).is_err() {
                    missed.push(*name);
                }
            }
            if !missed.is_empty() && progress[index].between_refinements < BETWEEN_REFINEMENTS {
                let current = &mut progress[index];
                current.refinements.push(format!(
                    "the {} by {} table missed the Monte Carlo at the point between in {}, so two points were added to each axis around it",
                    current.slews.len(),
                    current.loads.len(),
                    missed.join(", ")
                ));
                current.slews = split_around(&current.slews, slew)?;
                current.loads = split_around(&current.loads, load)?;
                current.between_refinements += 1;
                current.edges.clear();
                open = true;
                continue;
            }
            let current = &progress[index];
            let misses_at = |slew: f64, load: f64| table_misses(plan, index, &grid, &known, slew, load);
            let mut missed_cells = Vec::new();
            let mut words = Vec::new();
            for (i, slew) in crate::char::refine::midpoints(&current.slews).into_iter().enumerate() {
                for (j, load) in crate::char::refine::midpoints(&current.loads).into_iter().enumerate() {
                    let figures = misses_at(slew, load)?;
                    if !figures.is_empty() {
                        missed_cells.push((i, j));
                        words.push(format!("{} at ({slew:.5} ns, {load:.6} pF)", figures.join(" and ")));
                    }
                }
            }
            if missed_cells.is_empty() || current.centre_refinements == CENTRE_REFINEMENTS {
                progress[index].settled = true;
                continue;
            }
            let mut edges = Vec::new();
            for cell in &missed_cells {
                edges.extend(edge_midpoints(&current.slews, &current.loads, *cell)?);
            }
            if edges.iter().any(|(slew, load)| (0..2).any(|edge| plan.slowest_state(*slew, *load, edge).map_or(true, |state| !known.contains_key(&key(index, state, *slew, *load))))) {
                progress[index].edges = edges;
                open = true;
                continue;
            }
            let mut found = Vec::new();
            for cell in &missed_cells {
                let [first, second, third, fourth] = edge_midpoints(&current.slews, &current.loads, *cell)?;
                let slew_edge = !misses_at(first.0, first.1)?.is_empty() || !misses_at(second.0, second.1)?.is_empty();
                let load_edge = !misses_at(third.0, third.1)?.is_empty() || !misses_at(fourth.0, fourth.1)?.is_empty();
                found.push(MissedCell { cell: *cell, slew_edge, load_edge });
            }
            let (slews, loads) = split_cells(&current.slews, &current.loads, &found)?;
            let current = &mut progress[index];
            current.refinements.push(format!(
                "the {} by {} table missed its direct runs at {} of its {} centres ({}), so it was split there to {} by {}",
                current.slews.len(),
                current.loads.len(),
                missed_cells.len(),
                (current.slews.len() - 1) * (current.loads.len() - 1),
                words.join(", "),
                slews.len(),
                loads.len()
            ));
            current.slews = slews;
            current.loads = loads;
            current.centre_refinements += 1;
            current.edges.clear();
            open = true;
        }
        if !open {
            break;
        }
    }

    // COMPARISON
    let mut found = Vec::new();
    for (index, plan) in plans.iter().enumerate() {
        let current = &progress[index];
        let grid = group_grid(plan, index, current, &known)?;
        let mut shifts = Vec::new();
        for (i, slew) in current.slews.iter().enumerate() {
            for (j, load) in current.loads.iter().enumerate() {
                for edge in 0..2 {
                    let state = plan.slowest_state(*slew, *load, edge)?;
                    let run = &known[&key(index, state, *slew, *load)].0;
                    shifts.extend(common_shifts(run, devices, (i, j)).into_iter().filter(|shift| shift.figure == FIGURES[edge]));
                }
            }
        }
        let mut comparisons = Vec::new();
        let mut compared_seconds = 0.0;
        for (k, (name, place, slew, load)) in current.compared.iter().enumerate() {
            let place = match place {
                Place::Grid(..) => {
                    let i = current.slews.iter().position(|value| value == slew).context("a compared point left the sigma grid")?;
                    let j = current.loads.iter().position(|value| value == load).context("a compared point left the sigma grid")?;
                    Place::Grid(i, j)
                }
                Place::Between => Place::Between,
            };
            let mut used = Vec::new();
            for (figure_index, figure) in FIGURES.iter().enumerate() {
                let state = plan.slowest_state(*slew, *load, figure_index % 2)?;
                let (run, share) = &known[&key(index, state, *slew, *load)];
                if !used.contains(&state) {
                    used.push(state);
                    compared_seconds += share;
                }
                let sensitivity = crate::liberty::table::interpolate(&grid.table(figure), *slew, *load)?;
                let draws = draws_of(index, k, state)?;
                let paired = paired_sigma(run, devices, draws.samples, figure_index)?;
                let monte_carlo = monte_carlo(index, k, state, figure_index)?;
                let error = sigma::sigma_agrees(sensitivity, monte_carlo).err().map(|error| error.to_string());
                comparisons.push(Comparison { name, place, slew: *slew, load: *load, figure, state: plan.states[state].label(), sensitivity, monte_carlo, paired, error });
            }
        }

        let mut centre_checks = Vec::new();
        for (slew, load) in centres(&current.slews, &current.loads) {
            for (figure_index, figure) in FIGURES.iter().enumerate() {
                let (table, direct) = table_and_direct(plan, index, &grid, &known, (slew, load), figure_index)?;
                let error = sigma::sigma_agrees(table, direct).is_err().then(|| "the table misses the direct run by more than 10 % and 0.5 ps".to_string());
                centre_checks.push(CentreCheck { slew, load, figure, table, direct, error });
            }
        }

        // the Monte Carlo seconds of a shared deck go to its transients in equal parts
        let mut monte_carlo_seconds = 0.0;
        for ((plan_index, _, _), (deck, _)) in &transient_of {
            if *plan_index == index {
                monte_carlo_seconds += deck_seconds[*deck] / decks[*deck].2.len() as f64;
            }
        }
        let mut uses: BTreeMap<String, usize> = BTreeMap::new();
        for slew in &current.slews {
            for load in &current.loads {
                for edge in 0..2 {
                    *uses.entry(plan.states[plan.slowest_state(*slew, *load, edge)?].label()).or_default() += 1;
                }
            }
        }
        found.push(ArcSigma {
            cell: cell.name.clone(),
            input: plan.group.related_pin.clone(),
            output: plan.output.clone(),
            timing_sense: plan.group.timing_sense.clone(),
            class: plan.class,
            states: uses.into_iter().collect(),
            sensitivity_seconds: known.iter().filter(|(at, _)| at.0 == index).map(|(_, (_, seconds))| seconds).sum(),
            slews: current.slews.clone(),
            loads: current.loads.clone(),
            tables: grid.tables,
            comparisons,
            centre_checks,
            shifts,
            refinements: current.refinements.clone(),
            devices: devices.len(),
            sensitivity_runs: bench::sensitivity_tags(devices.len()).len(),
            compared_sensitivity_seconds: compared_seconds,
            monte_carlo_seconds,
        });
    }
    // every deck of a cell draws the same samples, so the first one speaks for all
    let first = drawn.first().context("a cell without a Monte Carlo deck")?;
    Ok((found, device_draws(devices, first)?))
}

/// The figures whose table, read at a point, misses the direct sensitivity run there by more than
/// 10 % and 0.5 ps.
fn table_misses(plan: &GroupPlan, index: usize, grid: &GroupGrid, known: &BTreeMap<Key, (Swings, f64)>, slew: f64, load: f64) -> Result<Vec<&'static str>> {
    let mut missed = Vec::new();
    for (figure_index, figure) in FIGURES.iter().enumerate() {
        let (table, direct) = table_and_direct(plan, index, grid, known, (slew, load), figure_index)?;
        if sigma::sigma_agrees(table, direct).is_err() {
            missed.push(*figure);
        }
    }
    Ok(missed)
}

/// One figure of a group's table read at a point, and the direct sensitivity run there in the
/// state slowest at the point for the figure's edge.
fn table_and_direct(plan: &GroupPlan, index: usize, grid: &GroupGrid, known: &BTreeMap<Key, (Swings, f64)>, (slew, load): (f64, f64), figure_index: usize) -> Result<(f64, f64)> {
    let state = plan.slowest_state(slew, load, figure_index % 2)?;
    let (run, _) = known.get(&key(index, state, slew, load)).with_context(|| format!("no direct run at ({slew} ns, {load} pF)"))?;
    let direct = sensitivity_sigmas(run)?[figure_index];
    let table = crate::liberty::table::interpolate(&grid.table(FIGURES[figure_index]), slew, load)?;
    Ok((table, direct))
}

/// The sigma tables of one group on its current grid, each figure from the state slowest there.
struct GroupGrid {
    slews: Vec<f64>,
    loads: Vec<f64>,
    tables: BTreeMap<&'static str, Vec<Vec<f64>>>,
}

impl GroupGrid {
    fn table(&self, figure: &str) -> Table {
        Table { slews: self.slews.clone(), loads: self.loads.clone(), values: self.tables[figure].clone() }
    }
}

fn group_grid(plan: &GroupPlan, index: usize, progress: &Progress, known: &BTreeMap<Key, (Swings, f64)>) -> Result<GroupGrid> {
    let mut tables: BTreeMap<&'static str, Vec<Vec<f64>>> = FIGURES.iter().map(|figure| (*figure, vec![vec![0.0; progress.loads.len()]; progress.slews.len()])).collect();
    for (i, slew) in progress.slews.iter().enumerate() {
        for (j, load) in progress.loads.iter().enumerate() {
            for (figure_index, figure) in FIGURES.iter().enumerate() {
                let state = plan.slowest_state(*slew, *load, figure_index % 2)?;
                let (run, _) = known.get(&key(index, state, *slew, *load)).context("a sigma point without its run")?;
                tables.get_mut(figure).unwrap()[i][j] = sensitivity_sigmas(run)?[figure_index];
            }
        }
    }
    Ok(GroupGrid { slews: progress.slews.clone(), loads: progress.loads.clone(), tables })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// One block of made-up Monte Carlo output: `count` samples of two devices at one point.
    fn block(count: usize) -> Measurements {
        let mut values = Measurements::new();
        for sample in 0..count {
            for device in 0..2 {
                values.insert(format!("s{sample}_x{device}_dv"), 0.001 * sample as f64);
                values.insert(format!("s{sample}_x{device}_tox"), 4.1e-9);
            }
            for name in bench::measures(&format!("s{sample}_p0")) {
                values.insert(name, 1e-11 + 1e-13 * sample as f64);
            }
        }
        values
    }

    #[test]
    fn a_short_block_a_lost_draw_or_a_non_finite_sample_fails() {
        let gathered = samples(&[block(BLOCK)], 1, 2, BLOCK).unwrap();
        assert_eq!((gathered.values[0][0].len(), gathered.shifts.len()), (BLOCK, BLOCK));

        // shifts of 0 to 24 mV have a sample standard deviation of sqrt(25 26 / 12) mV, and a
        // fixed oxide none
        let device = Device { instance: "X0".into(), device: "nfet".into(), path: "m.x0".into(), nmos: true, delvto: 0.0, vth_sigma: 0.007, tox_sigma: 4e-11, tox: 4.1e-9 };
        let draws = device_draws(&[device.clone(), device], &gathered).unwrap();
        assert!((draws[1].drawn_vth_sigma - 1e-3 * (25.0f64 * 26.0 / 12.0).sqrt()).abs() < 1e-12, "{draws:?}");
        assert!(draws[0].drawn_tox_sigma.abs() < 1e-20);
        assert!(samples(&[block(BLOCK - 1)], 1, 2, BLOCK).is_err());
        assert!(samples(&[block(BLOCK)], 1, 2, 2 * BLOCK).is_err());
        let mut lost = block(BLOCK);
        lost.remove("s7_x1_dv");
        assert!(samples(&[lost], 1, 2, BLOCK).is_err());
        let mut garbled = block(BLOCK);
        garbled.insert("s3_p0_dfall".into(), f64::NAN);
        assert!(samples(&[garbled], 1, 2, BLOCK).is_err());
    }

    #[test]
    fn loaded_shift_just_inside_and_past_in_both_directions() {
        assert!(loaded_shift_agrees(-0.014 + 0.9e-6, -0.014).is_ok() && loaded_shift_agrees(-0.014 - 0.9e-6, -0.014).is_ok());
        assert!(loaded_shift_agrees(-0.014 + 1.1e-6, -0.014).is_err() && loaded_shift_agrees(-0.014 - 1.1e-6, -0.014).is_err());
        assert!(loaded_shift_agrees(0.0, -0.014).is_err() && loaded_shift_agrees(f64::NAN, 0.0).is_err());
    }

    #[test]
    fn edges_of_a_cell_cross_its_slew_and_its_load_interval() {
        let (slews, loads) = ([0.25, 0.5, 1.5], [1.0, 3.0, 9.0]);
        assert_eq!(edge_midpoints(&slews, &loads, (1, 0)).unwrap(), [(1.0, 1.0), (1.0, 3.0), (0.5, 2.0), (1.5, 2.0)]);
        assert_eq!(edge_midpoints(&slews, &loads, (0, 1)).unwrap(), [(0.375, 3.0), (0.375, 9.0), (0.25, 6.0), (0.5, 6.0)]);
        // the last cell is (1, 1); a cell past it has no edges
        assert!(edge_midpoints(&slews, &loads, (1, 1)).is_ok());
        assert!(edge_midpoints(&slews, &loads, (2, 1)).is_err() && edge_midpoints(&slews, &loads, (1, 2)).is_err());
    }

    #[test]
    fn a_missed_cell_splits_the_interval_whose_edge_missed() {
        let (slews, loads) = ([0.25, 0.5, 1.5], [1.0, 3.0, 9.0]);
        let cell = |cell, slew_edge, load_edge| MissedCell { cell, slew_edge, load_edge };
        // along the slew axis only, along the load axis only, and both where no edge missed
        assert_eq!(split_cells(&slews, &loads, &[cell((1, 0), true, false)]).unwrap(), (vec![0.25, 0.5, 1.0, 1.5], loads.to_vec()));
        assert_eq!(split_cells(&slews, &loads, &[cell((1, 0), false, true)]).unwrap(), (slews.to_vec(), vec![1.0, 2.0, 3.0, 9.0]));
        assert_eq!(split_cells(&slews, &loads, &[cell((0, 1), false, false)]).unwrap(), (vec![0.25, 0.375, 0.5, 1.5], vec![1.0, 3.0, 6.0, 9.0]));
        assert_eq!(split_cells(&slews, &loads, &[cell((0, 1), true, true)]).unwrap(), (vec![0.25, 0.375, 0.5, 1.5], vec![1.0, 3.0, 6.0, 9.0]));
        // two cells of one slew interval split it once, in either order
        let two = [cell((1, 0), true, false), cell((1, 1), true, false)];
        let expected = (vec![0.25, 0.5, 1.0, 1.5], loads.to_vec());
        assert_eq!(split_cells(&slews, &loads, &two).unwrap(), expected);
        assert_eq!(split_cells(&slews, &loads, &[two[1], two[0]]).unwrap(), expected);
        // no miss leaves the grid, and a cell off the grid fails
        assert_eq!(split_cells(&slews, &loads, &[]).unwrap(), (slews.to_vec(), loads.to_vec()));
        assert!(split_cells(&slews, &loads, &[cell((2, 0), true, false)]).is_err());
    }

    #[test]
    fn points_go_around_the_point_between_and_never_on_it() {
        let axis = [0.01, 0.1, 1.0, 8.0];
        let middle = sigma::last_interval_middle(&axis).unwrap();
        let refined = split_around(&axis, middle).unwrap();
        assert_eq!(refined.len(), 6);
        assert!((refined[3] - 2.0).abs() < 1e-12 && (refined[4] - 4.0).abs() < 1e-12, "{refined:?}");
        assert!(refined[3] < middle && middle < refined[4]);
        assert!(split_around(&axis, 0.1).is_err() && split_around(&axis, 9.0).is_err());
    }

    #[test]
    fn compared_points_are_the_ends_the_middle_and_between() {
        let (slews, loads) = sigma_axes(&[0.01, 0.1, 1.5], &[0.0005, 1.3815]).unwrap();
        let points = compared_points(&slews, &loads, Interval::Last).unwrap();
        assert_eq!(points.iter().map(|point| point.1).collect::<Vec<_>>(), [Place::Grid(0, 0), Place::Grid(2, 2), Place::Grid(3, 3), Place::Between]);
        assert_eq!((points[2].2, points[2].3), (1.5, 1.3815));
        assert!(points[3].2 > slews[2] && points[3].2 < slews[3] && points[3].3 > loads[2] && points[3].3 < loads[3]);
        let first = compared_points(&slews, &loads, Interval::First).unwrap();
        assert!(first[3].2 > slews[0] && first[3].2 < slews[1] && first[3].3 > loads[0] && first[3].3 < loads[1], "{first:?}");
        assert_eq!(first[..3].iter().map(|point| (point.2, point.3)).collect::<Vec<_>>(), points[..3].iter().map(|point| (point.2, point.3)).collect::<Vec<_>>());
        assert!(sigma_axes(&[], &[0.1, 1.0]).is_err());
        // a grid that grew more points on one axis keeps its middle on each
        let uneven = compared_points(&[0.01, 0.1, 0.5, 1.5], &[0.0005, 0.01, 1.3815], Interval::Last).unwrap();
        assert_eq!(uneven[1].1, Place::Grid(2, 1));
        assert_eq!(uneven[2].1, Place::Grid(3, 2));
    }

    #[test]
    fn the_worst_centre_is_the_furthest_over_its_bound_in_either_order() {
        let check = |table: f64, direct: f64| CentreCheck { slew: 0.1, load: 0.01, figure: "cell_rise", table, direct, error: None };
        // +72.8 % of 0.118 ps is 0.17 of the 0.5 ps bound; 1 ps of 5 ps is 2 of its 0.5 ps bound,
        // and 1.1 ps of 20 ps is 0.55 of its 2 ps bound
        let checks = vec![check(0.204e-12, 0.118e-12), check(6e-12, 5e-12), check(21.1e-12, 20e-12)];
        assert!((checks[0].share_of_bound() - 0.172).abs() < 1e-9 && (checks[1].share_of_bound() - 2.0).abs() < 1e-9);
        assert_eq!(worst_centre(&checks).unwrap().direct, 5e-12);
        let reversed: Vec<CentreCheck> = checks.iter().rev().cloned().collect();
        assert_eq!(worst_centre(&reversed).unwrap().direct, 5e-12);
        // equal shares keep the first, and no centre gives none
        let equal = vec![check(6e-12, 5e-12), check(4e-12, 5e-12)];
        assert_eq!(worst_centre(&equal).unwrap().table, 6e-12);
        assert!(worst_centre(&[]).is_none());
    }

    #[test]
    fn centres_are_the_middles_of_every_cell() {
        let found = centres(&[0.0, 1.0, 3.0], &[10.0, 20.0]);
        assert_eq!(found, vec![(0.5, 15.0), (2.0, 15.0)]);
        assert!(centres(&[1.0], &[1.0, 2.0]).is_empty());
    }

    fn state(levels: &[(&str, bool)]) -> SideState {
        SideState { levels: levels.iter().map(|(pin, high)| (pin.to_string(), *high)).collect() }
    }

    /// A group whose four delay corners all differ, `offset` added to every value.
    fn group(when: Option<&str>, rise: f64, fall: f64) -> TimingGroup {
        let table = |offset: f64| Table { slews: vec![0.01, 1.5], loads: vec![0.001, 0.1], values: vec![vec![0.02 + offset, 0.31 + offset], vec![0.17 + offset, 0.52 + offset]] };
        TimingGroup {
            related_pin: "A1".into(),
            timing_sense: "negative_unate".into(),
            when: when.map(str::to_string),
            cell_rise: table(rise),
            cell_fall: table(fall),
            rise_transition: Some(table(0.0)),
            fall_transition: Some(table(0.0)),
        }
    }

    #[test]
    fn the_slowest_state_is_taken_per_edge_in_both_orders() {
        let states = vec![state(&[("B1", false)]), state(&[("B1", true)])];
        let mut conditions = vec![group(Some("!B1"), 0.004, 0.0), group(Some("B1"), 0.0, 0.003)];
        // the first state's rise is slower only where its table crosses the second's
        conditions[1].cell_rise.values[1][1] += 0.01;
        let mut plan = GroupPlan { output: "Y".into(), group: group(None, 0.004, 0.003), class: "unate", states, conditions, interval: Interval::Last };
        assert_eq!(plan.slowest_state(0.02, 0.002, 0).unwrap(), 0);
        assert_eq!(plan.slowest_state(1.4, 0.09, 0).unwrap(), 1);
        assert_eq!(plan.slowest_state(0.02, 0.002, 1).unwrap(), 1);
        plan.states.reverse();
        plan.conditions.reverse();
        assert_eq!(plan.slowest_state(0.02, 0.002, 0).unwrap(), 1);
        assert_eq!(plan.slowest_state(1.4, 0.09, 0).unwrap(), 0);
        assert_eq!(plan.slowest_state(0.02, 0.002, 1).unwrap(), 0);

        // a lost conditional group or a point off the table fails
        plan.conditions.pop();
        assert!(plan.slowest_state(0.02, 0.002, 0).is_err());
        plan.conditions.push(group(Some("B1"), 0.0, 0.0));
        assert!(plan.slowest_state(2.0, 0.002, 0).is_err());
        let single = GroupPlan { states: vec![state(&[])], conditions: Vec::new(), ..plan };
        assert_eq!(single.slowest_state(2.0, 0.002, 0).unwrap(), 0);
    }

    #[test]
    fn a_centre_just_inside_and_past_its_direct_run_in_both_directions() {
        let plan = GroupPlan { output: "Y".into(), group: group(None, 0.004, 0.003), class: "unate", states: vec![state(&[])], conditions: Vec::new(), interval: Interval::Last };
        let run = |sigma: f64| (Swings { threshold: vec![[sigma; 4]], oxide: vec![[0.0; 4]], threshold_together: [[0.0; 4]; 2], oxide_together: [[0.0; 4]; 2] }, 0.0);
        let (slews, loads) = (vec![0.1, 0.3], vec![0.01, 0.03]);
        // corners of 8, 9, 11 and 12 ps read 10 ps at the centre
        let corners = vec![vec![8e-12, 9e-12], vec![11e-12, 12e-12]];
        let grid = GroupGrid { slews: slews.clone(), loads: loads.clone(), tables: FIGURES.iter().map(|figure| (*figure, corners.clone())).collect() };
        let misses = |direct: Option<f64>| {
            let mut known = BTreeMap::new();
            if let Some(direct) = direct {
                known.insert(key(0, 0, 0.2, 0.02), run(direct));
            }
            table_misses(&plan, 0, &grid, &known, 0.2, 0.02).map(|missed| missed.len())
        };
        assert_eq!(misses(Some(9.1e-12)).unwrap(), 0);
        assert_eq!(misses(Some(9.09e-12)).unwrap(), 4);
        assert_eq!(misses(Some(11.1e-12)).unwrap(), 0);
        assert_eq!(misses(Some(11.12e-12)).unwrap(), 4);
        // a centre without its run, or with a run that is not a number, fails
        assert!(misses(None).is_err());
        assert!(misses(Some(f64::NAN)).is_err());
    }

    /// A timing group of Y from `pin` whose four corners all differ, `offset` added, under `when`.
    fn timing(pin: &str, when: Option<&str>, offset: f64) -> String {
        let values = format!("values (\"{}, {}\", \"{}, {}\");", 0.02 + offset, 0.31 + offset, 0.17 + offset, 0.52 + offset);
        let tables: String = FIGURES.iter().map(|figure| format!("        {figure} (\"delay\") {{ {values} }}\n")).collect();
        let when = when.map(|condition| format!("        when : \"{condition}\";\n")).unwrap_or_default();
        format!("      timing () {{\n        related_pin : \"{pin}\";\n        timing_sense : \"negative_unate\";\n{when}{tables}      }}\n")
    }

    /// An AOI whose groups are `groups`, of Y = !((A1 & A2) | B1).
    fn aoi(groups: &str) -> crate::liberty::read::Group {
        with_function("(!A1&!B1) | (!A2&!B1)", groups)
    }

    fn with_function(function: &str, groups: &str) -> crate::liberty::read::Group {
        let text = format!(
            "library (\"demo\") {{\n  lu_table_template (\"delay\") {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    \
             index_1 (\"0.01, 1.5\");\n    index_2 (\"0.001, 0.1\");\n  }}\n  cell (\"demo__a21oi\") {{\n    pin (\"Y\") {{\n      direction : \"output\";\n      \
             function : \"{function}\";\n{groups}    }}\n  }}\n}}\n"
        );
        crate::liberty::read::parse(&text).unwrap()
    }

    #[test]
    fn plans_take_the_side_states_and_their_conditions() {
        let cell = CellSetup { name: "demo__a21oi".into(), inputs: vec!["A1".into(), "A2".into(), "B1".into()], outputs: vec!["Y".into()], ..Default::default() };
        let unconditional = format!("{}{}{}", timing("A1", None, 0.0), timing("A2", None, 0.0), timing("B1", None, 0.0));
        let nominal = aoi(&unconditional);
        let conditions = [("!A1&!A2", 0.0), ("A1&!A2", 0.03), ("!A1&A2", 0.01)];
        let with = |list: &[(&str, f64)]| {
            let added: String = list.iter().map(|(when, offset)| timing("B1", Some(when), *offset)).collect();
            aoi(&format!("{added}{unconditional}"))
        };
        let found = plans(&nominal, Some(&with(&conditions)), &cell).unwrap();
        assert_eq!(found.len(), 3);
        assert_eq!((found[0].group.related_pin.as_str(), found[0].states.len(), found[0].interval), ("A1", 1, Interval::Last));
        assert_eq!(found[0].states[0].label(), "A2&!B1");
        assert_eq!((found[1].group.related_pin.as_str(), found[1].interval, found[1].class), ("A2", Interval::First, "unate"));

        // B1 switches Y under three states of A1 and A2, and the slowest condition names one
        assert_eq!((found[2].group.related_pin.as_str(), found[2].states.len(), found[2].interval), ("B1", 3, Interval::Last));
        let slowest = found[2].slowest_state(0.1, 0.01, 0).unwrap();
        assert_eq!(found[2].states[slowest].label(), "A1&!A2");

        // a lost condition, no conditional Liberty, a conditional group in the nominal Liberty,
        // or a garbled function fails
        assert!(plans(&nominal, Some(&with(&conditions[..2])), &cell).is_err());
        assert!(plans(&nominal, None, &cell).is_err());
        let conditional_nominal = aoi(&format!("{}{}{}", timing("A1", Some("A2&!B1"), 0.0), timing("A2", None, 0.0), timing("B1", None, 0.0)));
        assert!(plans(&conditional_nominal, Some(&with(&conditions)), &cell).is_err());
        let garbled = with_function("(!A1&!) | (!A2&!B1)", &unconditional);
        assert!(plans(&garbled, Some(&with(&conditions)), &cell).is_err());
    }
}

// LIBRARY

/// What `sard pocv` needs of one cell.
pub struct CellRun<'a> {
    pub setup: &'a CellSetup,
    pub netlist: String,
}

pub struct Request<'a> {
    pub bench: &'a Bench<'a>,
    pub nominal_liberty: &'a std::path::Path,
    /// the conditional groups that name the slowest side state of a group over several
    pub conditional_liberty: Option<&'a std::path::Path>,
    pub pocv_liberty: &'a std::path::Path,
    pub report: &'a std::path::Path,
    pub pending: &'a std::path::Path,
    pub samples: usize,
    pub command: String,
    pub commit: String,
    pub sta_folder: &'a std::path::Path,
    /// points of the listed groups compared beside those that each group picks
    pub points: &'a [points::ListedPoint],
}

/// The open item of a cell left out of the POCV Liberty.
pub fn pending_key(cell: &str) -> String {
    format!("item4:pocv:cell:{}", cell.rsplit("__").next().unwrap_or(cell))
}

/// Sigma of every timing group of the cells, the POCV Liberty of the cells whose every group is
/// accepted, its file check and OpenSTA's reading of it, and the report. A cell that misses is
/// left out of the POCV Liberty and must have its open item, and a cell that passes must not;
/// either fault fails the run after the report is written.
pub fn run(runner: &Runner, nominal: &Library, mismatch: &Library, cells: &[CellRun], request: &Request) -> Result<()> {
    let bench = request.bench;
    let header = bench.header;
    let liberty = crate::liberty::read::read_file(request.nominal_liberty)?;
    let conditional = match request.conditional_liberty {
        Some(path) => Some(crate::liberty::read::read_file(path)?),
        None => None,
    };
    let mut arcs = Vec::new();
    let mut cell_draws = Vec::new();
    let mut misses = Vec::new();
    for cell in cells {
        let devices = devices(nominal, mismatch, &cell.netlist).with_context(|| format!("devices of {}", cell.setup.name))?;
        let plans = plans(&liberty, conditional.as_ref(), cell.setup)?;
        println!(
            "pocv {}: {} devices, {} runs a sensitivity point, {} timing groups, {} of them over several side states",
            cell.setup.name,
            devices.len(),
            bench::sensitivity_tags(devices.len()).len(),
            plans.len(),
            plans.iter().filter(|plan| plan.states.len() > 1).count()
        );
        let cell_request = CellRequest {
            bench,
            cell: cell.setup,
            devices: &devices,
            mismatch_section: &format!("{}_mm", bench.corner.section),
            samples: request.samples,
        };
        let listed = plans
            .iter()
            .map(|plan| points::of_group(request.points, &cell.setup.name, &plan.group.related_pin, &plan.output, &plan.group.cell_rise.slews, &plan.group.cell_rise.loads, header.time_unit_s, header.capacitance_unit_f))
            .collect::<Result<Vec<_>>>()?;
        let (found, draws) = cell_sigma(runner, &cell_request, &plans, &listed).with_context(|| format!("POCV of {}", cell.setup.name))?;
        cell_draws.push((cell.setup.name.clone(), draws));
        for arc in &found {
            for comparison in &arc.comparisons {
                let error = comparison.error.as_ref().map(|error| format!(": {error}")).unwrap_or_default();
                println!("pocv {} {}{error}", arc.label(), comparison.describe());
                if let Some(error) = &comparison.error {
                    misses.push((arc.cell.clone(), format!("{} {}: {error}", arc.label(), comparison.describe())));
                }
            }
            for check in arc.centre_checks.iter().filter(|check| check.error.is_some()) {
                misses.push((arc.cell.clone(), format!("{} {}: {}", arc.label(), check.describe(), check.error.as_ref().unwrap())));
            }
            for shift in arc.shifts.iter().filter(|shift| shift.error.is_some()) {
                misses.push((arc.cell.clone(), format!("{} {}: {}", arc.label(), shift.describe(), shift.error.as_ref().unwrap())));
            }
        }
        arcs.extend(found);
    }

    // POCV LIBERTY
    let mut accepted: BTreeMap<String, Vec<crate::liberty::lvf::GroupSigma>> = BTreeMap::new();
    let mut left_out = Vec::new();
    for cell in cells {
        let name = &cell.setup.name;
        let own: Vec<&ArcSigma> = arcs.iter().filter(|arc| &arc.cell == name).collect();
        if own.iter().any(|arc| !arc.accepted()) {
            left_out.push(name.clone());
            continue;
        }
        let groups = own
            .iter()
            .map(|arc| crate::liberty::lvf::GroupSigma {
                pin: arc.output.clone(),
                related_pin: arc.input.clone(),
                timing_sense: arc.timing_sense.clone(),
                slews: arc.slews.clone(),
                loads: arc.loads.clone(),
                tables: arc.tables.iter().map(|(figure, values)| (figure.to_string(), values.iter().map(|row| row.iter().map(|value| value / header.time_unit_s).collect()).collect())).collect(),
            })
            .collect();
        accepted.insert(name.clone(), groups);
    }
    let pending = crate::pending::read(request.pending)?;
    let mut unlisted = Vec::new();
    for (cell, miss) in &misses {
        let key = pending_key(cell);
        if !pending.iter().any(|row| row.key == key) {
            unlisted.push(format!("{miss}, and {} has no row {key}", request.pending.display()));
        }
    }
    for name in accepted.keys() {
        let key = pending_key(name);
        if pending.iter().any(|row| row.key == key) {
            unlisted.push(format!("{name} passed every comparison, but {} still lists {key}", request.pending.display()));
        }
    }
    let mut sta = Vec::new();
    if !accepted.is_empty() {
        let nominal_text = std::fs::read_to_string(request.nominal_liberty)?;
        let name = request.pocv_liberty.file_stem().and_then(|stem| stem.to_str()).context("a POCV Liberty path without a name")?;
        let text = crate::liberty::lvf::write(&nominal_text, name, &accepted)?;
        let run_cells: Vec<String> = cells.iter().map(|cell| cell.setup.name.clone()).collect();
        crate::liberty::lvf::check(&text, &run_cells, &left_out)?;
        let folder = request.pocv_liberty.parent().context("a POCV Liberty path without a folder")?;
        std::fs::create_dir_all(folder)?;
        let temporary = folder.join(format!(".{name}.lib.tmp"));
        std::fs::write(&temporary, &text)?;
        std::fs::rename(&temporary, request.pocv_liberty)?;
        println!("pocv: wrote {} with {}", request.pocv_liberty.display(), accepted.keys().cloned().collect::<Vec<_>>().join(", "));
        // a pin split into two unate groups gives OpenSTA two arcs, so only single groups are timed
        for arc in arcs.iter().filter(|arc| accepted.contains_key(&arc.cell) && arc.class == "unate") {
            let table = |figure: &str| Table {
                slews: arc.slews.clone(),
                loads: arc.loads.clone(),
                values: arc.tables[figure].iter().map(|row| row.iter().map(|value| value / header.time_unit_s).collect()).collect(),
            };
            let path = sta::run(request.sta_folder, request.pocv_liberty, &arc.cell, &arc.input, &arc.output, &table("cell_rise"), &table("cell_fall"))
                .with_context(|| format!("OpenSTA in POCV mode on two {}", arc.cell))?;
            let label = format!("{} {} to {}", arc.cell, arc.input, arc.output);
            println!("pocv: OpenSTA path sigma of two {label} in a row: {:.4} ps rising, {:.4} ps falling", path[0] * 1e3, path[1] * 1e3);
            sta.push((label, path));
        }
    } else {
        println!("pocv: no cell has accepted sigma tables, so no POCV Liberty is written");
    }

    // REPORT
    let text = report::render(&arcs, &cell_draws, &request.command, &request.commit, &bench.corner.name, request.samples, &sta);
    if let Some(folder) = request.report.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(request.report, text)?;
    println!("pocv: wrote {}", request.report.display());
    for arc in &arcs {
        println!(
            "pocv {} {} to {}: sensitivity {:.0} ngspice seconds ({:.0} at the compared points), Monte Carlo {:.0} seconds",
            arc.cell, arc.input, arc.output, arc.sensitivity_seconds, arc.compared_sensitivity_seconds, arc.monte_carlo_seconds
        );
    }
    for (_, miss) in &misses {
        println!("pocv: missed, and listed in {}: {miss}", request.pending.display());
    }
    if !unlisted.is_empty() {
        bail!("the POCV checks missed:\n  {}", unlisted.join("\n  "));
    }
    Ok(())
}
