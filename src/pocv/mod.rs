pub mod bench;
pub mod report;
pub mod sigma;
pub mod sta;

use crate::cards::library::{Kind, Library};
use crate::char::{Bench, CellSetup, Edge, Table};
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
    pub sensitivity: f64,
    pub monte_carlo: f64,
    pub paired: f64,
    pub error: Option<String>,
}

impl Comparison {
    pub fn ratio(&self) -> f64 {
        self.monte_carlo / self.paired
    }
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

/// Everything one arc's POCV run found.
pub struct ArcSigma {
    pub cell: String,
    pub input: String,
    pub output: String,
    pub timing_sense: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// in seconds, `tables[figure][slew][load]`
    pub tables: BTreeMap<&'static str, Vec<Vec<f64>>>,
    pub comparisons: Vec<Comparison>,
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
    pub fn accepted(&self) -> bool {
        self.comparisons.iter().all(|comparison| comparison.error.is_none()) && self.shifts.iter().all(|shift| shift.error.is_none())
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
/// last interval in both axes.
pub fn compared_points(slews: &[f64], loads: &[f64]) -> Result<Vec<(&'static str, Place, f64, f64)>> {
    let (last, middle) = (slews.len() - 1, slews.len() / 2);
    ensure!(loads.len() == slews.len(), "the sigma grid is not square");
    Ok(vec![
        ("smallest", Place::Grid(0, 0), slews[0], loads[0]),
        ("middle", Place::Grid(middle, middle), slews[middle], loads[middle]),
        ("largest", Place::Grid(last, last), slews[last], loads[last]),
        ("between", Place::Between, sigma::last_interval_middle(slews)?, sigma::last_interval_middle(loads)?),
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
        *slot = crate::char::refine::interpolate(figure_table(group, figure)?, slew, load)? * time_unit;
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

// RUN

pub struct ArcRequest<'a> {
    pub bench: &'a Bench<'a>,
    pub cell: &'a CellSetup,
    pub group: &'a TimingGroup,
    pub output: String,
    pub state: SideState,
    pub devices: &'a [Device],
    pub mismatch_section: &'a str,
    pub samples: usize,
}

fn seconds(values: &Measurements) -> f64 {
    values.get(crate::runner::SECONDS).copied().unwrap_or(0.0)
}

/// The sensitivity of every sigma point and of the point between, each from its own deck.
struct Grid {
    slews: Vec<f64>,
    loads: Vec<f64>,
    /// the run of each point, row by row, then of the point between
    order: Vec<usize>,
    tables: BTreeMap<&'static str, Vec<Vec<f64>>>,
}

impl Grid {
    fn at(&self, slew: f64, load: f64) -> Option<usize> {
        let i = self.slews.iter().position(|value| *value == slew)?;
        let j = self.loads.iter().position(|value| *value == load)?;
        Some(i * self.loads.len() + j)
    }

    fn table(&self, figure: &str) -> Table {
        Table { slews: self.slews.clone(), loads: self.loads.clone(), values: self.tables[figure].clone() }
    }
}

/// The threshold shift ngspice loaded a device with against the card reader's, within 1 uV.
pub fn loaded_shift_agrees(loaded: f64, reader: f64) -> Result<()> {
    ensure!(loaded.is_finite() && reader.is_finite(), "a threshold shift of {loaded} V against {reader} V");
    ensure!((loaded - reader).abs() <= 1e-6, "ngspice loaded delvto {loaded} V where the card reader gives {reader} V");
    Ok(())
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

/// Sigma points added around a missed point between the grid values, and the same point
/// compared again, at most this many times.
pub const REFINEMENTS: usize = 2;
/// Sensitivity points in one ngspice run, so the model library is loaded once for several.
pub const POINTS_PER_DECK: usize = 4;

/// Monte Carlo at the four compared points, then the sensitivity of every sigma point, with
/// points added around the point between while it misses, and the comparison.
pub fn arc_sigma(runner: &Runner, request: &ArcRequest) -> Result<ArcSigma> {
    let ArcRequest { bench, cell, group, devices, .. } = *request;
    ensure!(request.samples >= 2 && request.samples % BLOCK == 0, "{} samples do not fill blocks of {BLOCK}", request.samples);
    let (time_unit, load_unit) = (bench.header.time_unit_s, bench.header.capacitance_unit_f);
    let first = match group.timing_sense.as_str() {
        "negative_unate" => Edge::Fall,
        "positive_unate" => Edge::Rise,
        other => bail!("a timing group of sense '{other}' has no POCV bench yet"),
    };
    let arc = Arc { input: group.related_pin.clone(), output: request.output.clone(), state: request.state.clone(), first };
    let (mut slews, mut loads) = sigma_axes(&group.cell_rise.slews, &group.cell_rise.loads)?;
    let compared = compared_points(&slews, &loads)?;
    let (_, _, between_slew, between_load) = compared[3];
    let point = |slew: f64, load: f64| -> Result<Point> {
        Ok(Point { slew: slew * time_unit, load: load * load_unit, estimate: nominal_at(group, slew, load, time_unit)? })
    };

    // MONTE CARLO
    let points: Vec<Point> = compared.iter().map(|(_, _, slew, load)| point(*slew, *load)).collect::<Result<_>>()?;
    let mut blocks = Vec::new();
    for first in (0..request.samples).step_by(BLOCK) {
        blocks.push(bench::monte_carlo_job(bench, cell, devices, &arc, &points, request.mismatch_section, BASE_SEED, first, BLOCK)?);
    }
    let results = runner.run_all("Monte Carlo", &blocks);
    let mut block_values = Vec::new();
    for (job, result) in blocks.iter().zip(results) {
        block_values.push(result.with_context(|| format!("job {}", job.name))?);
    }
    let drawn = samples(&block_values, points.len(), devices.len(), request.samples)?;
    let monte_carlo: Vec<[f64; 4]> = (0..points.len())
        .map(|index| -> Result<[f64; 4]> {
            let mut sigmas = [0.0; 4];
            for (figure, slot) in sigmas.iter_mut().enumerate() {
                *slot = sigma::sample_sigma(&drawn.values[index][figure])?;
            }
            Ok(sigmas)
        })
        .collect::<Result<_>>()?;

    // SENSITIVITY
    let mut known: Vec<((u64, u64), Swings, f64)> = Vec::new();
    let key = |slew: f64, load: f64| (slew.to_bits(), load.to_bits());
    let mut refinements = Vec::new();
    let grid = loop {
        let mut wanted: Vec<(f64, f64)> = Vec::new();
        for slew in &slews {
            for load in &loads {
                wanted.push((*slew, *load));
            }
        }
        wanted.push((between_slew, between_load));
        let new: Vec<(f64, f64)> = wanted.iter().copied().filter(|(slew, load)| !known.iter().any(|(at, _, _)| *at == key(*slew, *load))).collect();
        let mut jobs: Vec<(Job, Vec<(f64, f64)>)> = Vec::new();
        for chunk in new.chunks(POINTS_PER_DECK) {
            let points = chunk.iter().enumerate().map(|(index, (slew, load))| Ok((format!("a{index}"), point(*slew, *load)?))).collect::<Result<Vec<_>>>()?;
            let label = chunk.iter().map(|(slew, load)| format!("({slew:.5} ns, {load:.6} pF)")).collect::<Vec<_>>().join(", ");
            jobs.push((bench::sensitivity_job(bench, cell, devices, &arc, &points, &label)?, chunk.to_vec()));
        }
        let job_list: Vec<Job> = jobs.iter().map(|(job, _)| job.clone()).collect();
        let results = runner.run_all("sensitivity", &job_list);
        for ((job, chunk), result) in jobs.iter().zip(results) {
            let found = result.with_context(|| format!("job {}", job.name))?;
            for (index, device) in devices.iter().enumerate() {
                let name = format!("n_x{index}_dv");
                let loaded = *found.get(&name).with_context(|| format!("measurement {name} is missing"))?;
                loaded_shift_agrees(loaded, device.delvto).with_context(|| format!("{} of {}", device.instance, cell.name))?;
            }
            let share = seconds(&found) / chunk.len() as f64;
            for (index, (slew, load)) in chunk.iter().enumerate() {
                known.push((key(*slew, *load), swings(&found, devices, &format!("a{index}"))?, share));
            }
        }
        let find = |slew: f64, load: f64| known.iter().position(|(at, _, _)| *at == key(slew, load)).context("a sigma point without its run");
        let mut tables: BTreeMap<&'static str, Vec<Vec<f64>>> = FIGURES.iter().map(|figure| (*figure, vec![vec![0.0; loads.len()]; slews.len()])).collect();
        let mut order = Vec::new();
        for (i, slew) in slews.iter().enumerate() {
            for (j, load) in loads.iter().enumerate() {
                let at = find(*slew, *load)?;
                for (figure, value) in FIGURES.iter().zip(sensitivity_sigmas(&known[at].1)?) {
                    tables.get_mut(figure).unwrap()[i][j] = value;
                }
                order.push(at);
            }
        }
        order.push(find(between_slew, between_load)?);
        let grid = Grid { slews: slews.clone(), loads: loads.clone(), order, tables };
        let missed: Vec<&str> = FIGURES
            .iter()
            .enumerate()
            .filter(|(figure, name)| {
                crate::char::refine::interpolate(&grid.table(name), between_slew, between_load)
                    .map(|value| sigma::sigma_agrees(value, monte_carlo[3][*figure]).is_err())
                    .unwrap_or(true)
            })
            .map(|(_, name)| *name)
            .collect();
        if missed.is_empty() || refinements.len() == REFINEMENTS {
            break grid;
        }
        refinements.push(format!("the {} by {} table missed there in {}", slews.len(), loads.len(), missed.join(", ")));
        slews = split_around(&slews, between_slew)?;
        loads = split_around(&loads, between_load)?;
    };

    // COMPARISON
    let run_of = |at: usize| &known[grid.order[at]];
    let mut comparisons = Vec::new();
    let mut shifts = Vec::new();
    for i in 0..grid.slews.len() {
        for j in 0..grid.loads.len() {
            shifts.extend(common_shifts(&run_of(i * grid.loads.len() + j).1, devices, (i, j)));
        }
    }
    let mut compared_seconds = 0.0;
    for (index, (name, place, slew, load)) in compared.iter().enumerate() {
        let at = match place {
            Place::Grid(..) => grid.at(*slew, *load).context("a compared point left the sigma grid")?,
            Place::Between => grid.order.len() - 1,
        };
        compared_seconds += run_of(at).2;
        let place = match place {
            Place::Grid(..) => Place::Grid(at / grid.loads.len(), at % grid.loads.len()),
            Place::Between => Place::Between,
        };
        for (figure_index, figure) in FIGURES.iter().enumerate() {
            let sensitivity = crate::char::refine::interpolate(&grid.table(figure), *slew, *load)?;
            let paired = paired_sigma(&run_of(at).1, devices, &drawn, figure_index)?;
            let monte_carlo = monte_carlo[index][figure_index];
            let error = sigma::sigma_agrees(sensitivity, monte_carlo).err().map(|error| error.to_string());
            comparisons.push(Comparison { name, place, slew: *slew, load: *load, figure, sensitivity, monte_carlo, paired, error });
        }
    }
    Ok(ArcSigma {
        cell: cell.name.clone(),
        input: arc.input,
        output: arc.output,
        timing_sense: group.timing_sense.clone(),
        sensitivity_seconds: known.iter().map(|(_, _, seconds)| seconds).sum(),
        slews: grid.slews,
        loads: grid.loads,
        tables: grid.tables,
        comparisons,
        shifts,
        refinements,
        devices: devices.len(),
        sensitivity_runs: bench::sensitivity_tags(devices.len()).len(),
        compared_sensitivity_seconds: compared_seconds,
        monte_carlo_seconds: block_values.iter().map(seconds).sum(),
    })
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
        let points = compared_points(&slews, &loads).unwrap();
        assert_eq!(points.iter().map(|point| point.1).collect::<Vec<_>>(), [Place::Grid(0, 0), Place::Grid(2, 2), Place::Grid(3, 3), Place::Between]);
        assert_eq!((points[2].2, points[2].3), (1.5, 1.3815));
        assert!(points[3].2 > slews[2] && points[3].2 < slews[3] && points[3].3 > loads[2] && points[3].3 < loads[3]);
        assert!(sigma_axes(&[], &[0.1, 1.0]).is_err());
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
    pub pocv_liberty: &'a std::path::Path,
    pub report: &'a std::path::Path,
    pub pending: &'a std::path::Path,
    pub samples: usize,
    pub command: String,
    pub commit: String,
    pub sta_folder: &'a std::path::Path,
}

/// Sigma of every timing group of the cells, the POCV Liberty of the cells whose every group is
/// accepted, its file check and OpenSTA's reading of it, and the report. Any comparison or
/// common shift that misses fails the run after the report is written.
pub fn run(runner: &Runner, nominal: &Library, mismatch: &Library, cells: &[CellRun], request: &Request) -> Result<()> {
    let bench = request.bench;
    let header = bench.header;
    let liberty = crate::liberty::read::read_file(request.nominal_liberty)?;
    let mut arcs = Vec::new();
    let mut misses = Vec::new();
    for cell in cells {
        let devices = devices(nominal, mismatch, &cell.netlist).with_context(|| format!("devices of {}", cell.setup.name))?;
        println!("pocv {}: {} devices, {} runs a sensitivity point", cell.setup.name, devices.len(), bench::sensitivity_tags(devices.len()).len());
        ensure!(cell.setup.inputs.len() == 1, "{} has side inputs, whose sigma is not built yet", cell.setup.name);
        let mut groups = Vec::new();
        for output in &cell.setup.outputs {
            for group in crate::liberty::read::timing_groups(&liberty, &cell.setup.name, output, &cell.setup.inputs[0])? {
                ensure!(group.when.is_none(), "{} has a conditional group, whose sigma is not built yet", cell.setup.name);
                groups.push((output.clone(), group));
            }
        }
        for (output, group) in &groups {
            let arc_request = ArcRequest {
                bench,
                cell: cell.setup,
                group,
                output: output.clone(),
                state: SideState { levels: Vec::new() },
                devices: &devices,
                mismatch_section: &format!("{}_mm", bench.corner.section),
                samples: request.samples,
            };
            let found = arc_sigma(runner, &arc_request).with_context(|| format!("{} {} to {output}", cell.setup.name, group.related_pin))?;
            for comparison in &found.comparisons {
                println!(
                    "pocv {} {} to {} {} at {}: sensitivity {:.3} ps, Monte Carlo {:.3} ps, paired {:.3} ps{}",
                    found.cell,
                    found.input,
                    found.output,
                    comparison.figure,
                    comparison.name,
                    comparison.sensitivity * 1e12,
                    comparison.monte_carlo * 1e12,
                    comparison.paired * 1e12,
                    comparison.error.as_ref().map(|error| format!(": {error}")).unwrap_or_default()
                );
                if let Some(error) = &comparison.error {
                    misses.push(format!("{} {} to {} {} at the {} point: {error}", found.cell, found.input, found.output, comparison.figure, comparison.name));
                }
            }
            for shift in found.shifts.iter().filter(|shift| shift.error.is_some()) {
                misses.push(format!(
                    "{} {} to {} common shift of {} on {} at point ({}, {}): {}",
                    found.cell,
                    found.input,
                    found.output,
                    shift.parameter,
                    shift.figure,
                    shift.point.0,
                    shift.point.1,
                    shift.error.as_ref().unwrap()
                ));
            }
            arcs.push(found);
        }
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
    for name in &left_out {
        let key = format!("item4:pocv:cell:{}", name.rsplit("__").next().unwrap_or(name));
        if !pending.iter().any(|row| row.key == key) {
            misses.push(format!("{name} misses and is left out of the POCV Liberty, but {} has no row {key}", request.pending.display()));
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
        for arc in arcs.iter().filter(|arc| accepted.contains_key(&arc.cell)) {
            let table = |figure: &str| Table {
                slews: arc.slews.clone(),
                loads: arc.loads.clone(),
                values: arc.tables[figure].iter().map(|row| row.iter().map(|value| value / header.time_unit_s).collect()).collect(),
            };
            let path = sta::run(request.sta_folder, request.pocv_liberty, &arc.cell, &arc.input, &arc.output, &table("cell_rise"), &table("cell_fall"))
                .with_context(|| format!("OpenSTA in POCV mode on two {}", arc.cell))?;
            println!("pocv: OpenSTA path sigma of two {} in a row: {:.4} ps rising, {:.4} ps falling", arc.cell, path[0] * 1e3, path[1] * 1e3);
            sta.push((arc.cell.clone(), path));
        }
    } else {
        println!("pocv: no cell has accepted sigma tables, so no POCV Liberty is written");
    }

    // REPORT
    let text = report::render(&arcs, &request.command, &request.commit, &bench.corner.name, request.samples, &sta);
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
    if !misses.is_empty() {
        bail!("the POCV checks missed:\n  {}", misses.join("\n  "));
    }
    Ok(())
}
