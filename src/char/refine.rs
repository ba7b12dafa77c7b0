use super::{ArcKind, ArcModel, CellModel};
use crate::liberty::table::{Table, check_axis, check_grid, check_table, interpolate};
use crate::liberty::read::Axes;
use anyhow::{Context, Result, bail};
use std::collections::BTreeSet;

// BOUNDS

/// Share of the direct value a centre may miss by.
pub const RELATIVE_BOUND: f64 = 0.05;
/// Error a centre may miss by in any case, in ns.
pub const ABSOLUTE_BOUND_NS: f64 = 0.002;

/// A point misses only when it is off by more than both bounds.
pub fn misses(direct: f64, interpolated: f64) -> Result<bool> {
    if !direct.is_finite() || !interpolated.is_finite() {
        bail!("cannot compare direct value {direct} with interpolated value {interpolated}");
    }
    Ok((direct - interpolated).abs() > bound(direct))
}

fn bound(direct: f64) -> f64 {
    (RELATIVE_BOUND * direct.abs()).max(ABSOLUTE_BOUND_NS)
}

fn relative_error(direct: f64, error: f64) -> f64 {
    if error == 0.0 { 0.0 } else { error / direct.abs() }
}

/// Arithmetic midpoints of consecutive axis points.
pub fn midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| (pair[0] + pair[1]) / 2.0).collect()
}

// DIRECT RUNS

/// Direct ngspice values of one table: the grid, the centres of its cells and the midpoints of
/// their edges.
#[derive(Debug, Clone, PartialEq)]
pub struct DirectRuns {
    grid: Table,
    centres: Vec<Vec<f64>>,    // [i][j] at mid slew i, mid load j
    slew_edges: Vec<Vec<f64>>, // [i][j] at mid slew i, grid load j
    load_edges: Vec<Vec<f64>>, // [i][j] at grid slew i, mid load j
}

impl DirectRuns {
    pub fn new(grid: Table, centres: Vec<Vec<f64>>, slew_edges: Vec<Vec<f64>>, load_edges: Vec<Vec<f64>>) -> Result<Self> {
        check_table(&grid)?;
        let slews = grid.slews.len();
        let loads = grid.loads.len();
        check_grid(&centres, slews - 1, loads - 1, "centre values")?;
        check_grid(&slew_edges, slews - 1, loads, "slew-edge values")?;
        check_grid(&load_edges, slews, loads - 1, "load-edge values")?;
        Ok(Self { grid, centres, slew_edges, load_edges })
    }

    #[cfg(test)]
    pub fn grid(&self) -> &Table {
        &self.grid
    }

    #[cfg(test)]
    pub fn centres(&self) -> &[Vec<f64>] {
        &self.centres
    }

    #[cfg(test)]
    pub fn slew_edges(&self) -> &[Vec<f64>] {
        &self.slew_edges
    }

    #[cfg(test)]
    pub fn load_edges(&self) -> &[Vec<f64>] {
        &self.load_edges
    }
}

// CENTRE ERRORS

/// The direct value at the centre of table cell (slew, load) against the grid's interpolation.
#[derive(Debug, Clone, PartialEq)]
pub struct CentreError {
    pub slew: usize, // slew interval
    pub load: usize, // load interval
    pub direct: f64,
    pub interpolated: f64,
    pub error: f64,    // |direct - interpolated|
    pub relative: f64, // error over |direct|, infinite when only direct is 0
    pub ratio: f64,    // error over the larger bound, above 1 when it misses
}

#[derive(Debug, Clone, PartialEq)]
pub struct CentreCheck {
    pub worst: CentreError,
    pub missing: Vec<CentreError>,
}

/// Worst and missing centres of one table. The worst is the centre furthest over its bound rather
/// than the largest relative error, so a large share of a few ps at a fast point cannot hide a
/// miss at a slow one. Ties keep the first in slew-major order.
pub fn centre_check(runs: &DirectRuns) -> Result<CentreCheck> {
    let grid = &runs.grid;
    let slews = midpoints(&grid.slews);
    let loads = midpoints(&grid.loads);

    let mut centres = Vec::with_capacity(slews.len() * loads.len());
    let mut missing = Vec::new();
    for (i, &slew) in slews.iter().enumerate() {
        for (j, &load) in loads.iter().enumerate() {
            let direct = runs.centres[i][j];
            let interpolated = interpolate(grid, slew, load)?;
            let error = (direct - interpolated).abs();
            let centre = CentreError {
                slew: i,
                load: j,
                direct,
                interpolated,
                error,
                relative: relative_error(direct, error),
                ratio: error / bound(direct),
            };
            if misses(direct, interpolated)? {
                missing.push(centre.clone());
            }
            centres.push(centre);
        }
    }

    let mut worst = &centres[0];
    for centre in &centres[1..] {
        if centre.ratio > worst.ratio {
            worst = centre;
        }
    }
    Ok(CentreCheck { worst: worst.clone(), missing })
}

// SPLITS

/// Slew and load intervals to split for the missing centres of every table of one cell.
///
/// A missing cell splits its slew interval when the larger error of its two slew-edge midpoints
/// is at least the larger error of its two load-edge midpoints, and its load interval otherwise.
/// Equal edge errors, both zero included, split the slew interval. When the larger error of each
/// side misses the bound at its own midpoint, both intervals are split.
pub fn splits(tables: &[&DirectRuns]) -> Result<(Vec<usize>, Vec<usize>)> {
    let Some(first) = tables.first() else { bail!("no table to refine") };
    let mut slew_intervals = BTreeSet::new();
    let mut load_intervals = BTreeSet::new();
    for (index, runs) in tables.iter().enumerate() {
        let grid = &runs.grid;
        if grid.slews != first.grid.slews || grid.loads != first.grid.loads {
            bail!("table {index} has other axes than table 0, and one cell shares its refined axes over all tables");
        }
        let slews = midpoints(&grid.slews);
        let loads = midpoints(&grid.loads);

        for centre in centre_check(runs)?.missing {
            let (i, j) = (centre.slew, centre.load);
            let slew_edge = larger(
                edge_error(grid, runs.slew_edges[i][j], slews[i], grid.loads[j])?,
                edge_error(grid, runs.slew_edges[i][j + 1], slews[i], grid.loads[j + 1])?,
            );
            let load_edge = larger(
                edge_error(grid, runs.load_edges[i][j], grid.slews[i], loads[j])?,
                edge_error(grid, runs.load_edges[i + 1][j], grid.slews[i + 1], loads[j])?,
            );

            let both = slew_edge.misses && load_edge.misses;
            if both || slew_edge.error >= load_edge.error {
                slew_intervals.insert(i);
            }
            if both || slew_edge.error < load_edge.error {
                load_intervals.insert(j);
            }
        }
    }
    Ok((slew_intervals.into_iter().collect(), load_intervals.into_iter().collect()))
}

struct EdgeError {
    error: f64,
    misses: bool,
}

// An edge midpoint sits on a grid load or slew, where the bilinear lookup is linear along the edge.
fn edge_error(grid: &Table, direct: f64, slew: f64, load: f64) -> Result<EdgeError> {
    let interpolated = interpolate(grid, slew, load)?;
    Ok(EdgeError { error: (direct - interpolated).abs(), misses: misses(direct, interpolated)? })
}

// A side misses when either of its midpoints does, whichever has the larger error.
fn larger(first: EdgeError, second: EdgeError) -> EdgeError {
    EdgeError { error: first.error.max(second.error), misses: first.misses || second.misses }
}

/// The axis with the midpoint of each listed interval added.
pub fn refined_axis(axis: &[f64], intervals: &[usize]) -> Result<Vec<f64>> {
    check_axis(axis, "unrefined")?;
    let count = axis.len() - 1;
    for (k, &interval) in intervals.iter().enumerate() {
        if interval >= count {
            bail!("interval {interval} is out of range for an axis of {count} intervals");
        }
        if intervals[..k].contains(&interval) {
            bail!("interval {interval} is listed twice, and a pass splits an interval once");
        }
    }

    let mut refined = Vec::with_capacity(axis.len() + intervals.len());
    for (k, &point) in axis.iter().enumerate() {
        refined.push(point);
        if intervals.contains(&k) {
            refined.push((point + axis[k + 1]) / 2.0);
        }
    }

    // Adjacent floats have no midpoint between them, so a split this fine would repeat a point.
    check_axis(&refined, "refined")?;
    Ok(refined)
}

/// The axis with the midpoint of each listed interval added, and the given points inside it.
pub fn axis_with(axis: &[f64], intervals: &[usize], points: &[f64]) -> Result<Vec<f64>> {
    let mut refined = refined_axis(axis, intervals)?;
    for point in points {
        if !(*point > axis[0] && *point < axis[axis.len() - 1]) {
            bail!("point {point} is not inside the axis {} to {}", axis[0], axis[axis.len() - 1]);
        }
        if refined.contains(point) {
            bail!("point {point} is on the axis already");
        }
        refined.push(*point);
    }
    refined.sort_by(f64::total_cmp);
    check_axis(&refined, "refined")?;
    Ok(refined)
}

// PASSES

/// Passes that may add points to the axes of delay and transition tables.
pub const MAX_PASSES: usize = 3;
/// Passes that may add points to the constraint and pulse-width axes of a flip-flop.
pub const MAX_CONSTRAINT_PASSES: usize = 5;

/// Each set of shared axes with the judgement of one pass.
pub type Judged = Vec<(&'static str, Pass)>;

/// Runs passes until no centre misses, or until every set of axes whose centres still miss has
/// added points in as many passes as its limit allows. `run` characterises and judges pass k on
/// the axes of the state, and `grow` adds points to the listed sets of axes after it; the last
/// pass judges the last axes. Every judgement is returned in order.
pub fn run_passes<S>(
    state: &mut S,
    limits: &[(&str, usize)],
    mut run: impl FnMut(&mut S, usize) -> Result<Judged>,
    mut grow: impl FnMut(&mut S, &Judged, &[&'static str]) -> Result<()>,
) -> Result<Vec<Judged>> {
    let most = limits.iter().map(|(_, limit)| *limit).max().context("no set of axes has a pass limit")?;
    let mut passes = Vec::new();
    for pass in 1..=most + 1 {
        let judged = run(state, pass)?;
        let mut growing = Vec::new();
        for (name, judgement) in &judged {
            // the delay axes of an output with loads of its own take the limit of the delay axes
            let kind = name.split(' ').next().unwrap_or(name);
            let limit = limits.iter().find(|(group, _)| *group == kind).with_context(|| format!("no pass limit for the {name} axes"))?.1;
            if !judgement.done() && pass <= limit {
                growing.push(*name);
            }
        }
        if !growing.is_empty() {
            grow(state, &judged, &growing)?;
        }
        passes.push(judged);
        if growing.is_empty() {
            break;
        }
    }
    Ok(passes)
}

/// The grids a pass runs besides the table's own: cell centres, then the midpoints of the cell
/// edges along slew, then along load.
pub fn probe_axes(axes: &Axes) -> Vec<Axes> {
    let slews = midpoints(&axes.slews);
    let loads = midpoints(&axes.loads);
    vec![
        Axes { slews: slews.clone(), loads: loads.clone() },
        Axes { slews, loads: axes.loads.clone() },
        Axes { slews: axes.slews.clone(), loads },
    ]
}

fn arc_tables(arc: &ArcModel) -> [(&'static str, &Table); 4] {
    [
        ("cell_rise", &arc.rise.delay),
        ("rise_transition", &arc.rise.transition),
        ("cell_fall", &arc.fall.delay),
        ("fall_transition", &arc.fall.transition),
    ]
}

/// The tables of one set of shared axes with their direct runs, named by arc and table.
pub struct Group {
    pub name: &'static str,
    pub runs: Vec<(String, DirectRuns)>,
}

/// Every table of a model with its direct runs on the three probe grids: the delay and
/// transition tables, and for a flip-flop its constraint tables and its pulse widths, which
/// are judged as a table of two equal columns.
pub fn model_runs(model: &CellModel) -> Result<Vec<Group>> {
    if model.probes.len() != 3 {
        bail!("{} was run on {} probe grids, not 3", model.name, model.probes.len());
    }
    let gridded: Vec<&ArcModel> = model.arcs.iter().filter(|arc| arc.kind != ArcKind::Disable).collect();
    let mut runs = Vec::new();
    for (index, arc) in gridded.iter().enumerate() {
        let probed: Vec<&ArcModel> = model
            .probes
            .iter()
            .map(|probe| probe.get(index).context("a probe grid lacks an arc"))
            .collect::<Result<_>>()?;
        if probed.iter().any(|other| other.input != arc.input || other.output != arc.output || other.kind != arc.kind) {
            bail!("{}: the probe grids hold other arcs than the table", model.name);
        }
        for (position, (name, table)) in arc_tables(arc).into_iter().enumerate() {
            let values: Vec<Vec<Vec<f64>>> = probed.iter().map(|other| arc_tables(other)[position].1.values.clone()).collect();
            let [centres, slew_edges, load_edges]: [Vec<Vec<f64>>; 3] = values.try_into().unwrap();
            let label = format!("{} to {} {}", arc.input, arc.output, name);
            let direct = DirectRuns::new(table.clone(), centres, slew_edges, load_edges).with_context(|| format!("{} {label}", model.name))?;
            runs.push((label, direct));
        }
    }
    if gridded.len() != model.probes[0].len() {
        bail!("{}: the probe grids hold more arcs than the table", model.name);
    }
    let mut groups = vec![Group { name: "delay", runs }];
    if model.constraints.is_empty() && model.pulse_width.is_none() {
        return Ok(groups);
    }

    // CONSTRAINTS AND PULSE WIDTHS
    if model.constraint_probes.len() != 3 {
        bail!("{} was run on {} constraint probe grids, not 3", model.name, model.constraint_probes.len());
    }
    let mut constraint_runs = Vec::new();
    for (index, constraint) in model.constraints.iter().enumerate() {
        let probed: Vec<&super::ConstraintModel> = model
            .constraint_probes
            .iter()
            .map(|(probe, _)| probe.get(index).context("a constraint probe grid lacks a table"))
            .collect::<Result<_>>()?;
        for (name, table, pick) in [
            ("rise_constraint", &constraint.rise, (|c: &super::ConstraintModel| c.rise.values.clone()) as fn(&super::ConstraintModel) -> Vec<Vec<f64>>),
            ("fall_constraint", &constraint.fall, |c: &super::ConstraintModel| c.fall.values.clone()),
        ] {
            let label = format!("{} {} {}", constraint.pin, constraint.kind.liberty(), name);
            let direct = DirectRuns::new(table.clone(), pick(probed[0]), pick(probed[1]), pick(probed[2]))
                .with_context(|| format!("{} {label}", model.name))?;
            constraint_runs.push((label, direct));
        }
    }
    groups.push(Group { name: "constraint", runs: constraint_runs });

    let pulse = model.pulse_width.as_ref().context("a flip-flop model has no pulse widths")?;
    let column = |values: &[f64]| -> Vec<Vec<f64>> { values.iter().map(|value| vec![*value, *value]).collect() };
    let single = |values: &[f64]| -> Vec<Vec<f64>> { values.iter().map(|value| vec![*value]).collect() };
    let mut pulse_runs = Vec::new();
    for (name, pick) in [
        ("min_pulse_width high", (|p: &super::PulseWidthModel| p.high.clone()) as fn(&super::PulseWidthModel) -> Vec<f64>),
        ("min_pulse_width low", |p: &super::PulseWidthModel| p.low.clone()),
    ] {
        let grid = Table { slews: pulse.slews.clone(), loads: vec![0.0, 1.0], values: column(&pick(pulse)) };
        let probed: Vec<Vec<f64>> = model.constraint_probes.iter().map(|(_, probe)| pick(probe)).collect();
        let direct = DirectRuns::new(grid, single(&probed[0]), column(&probed[1]), single(&probed[2]))
            .with_context(|| format!("{} {name}", model.name))?;
        pulse_runs.push((format!("{} {name}", pulse.clock), direct));
    }
    groups.push(Group { name: "pulse", runs: pulse_runs });
    Ok(groups)
}

/// The constraint grids a pass runs: centres, then edges along the clock slew, then along the
/// data slew; the pulse-width axis takes its midpoints in the first two.
pub fn constraint_probe_axes(axes: &crate::liberty::read::ConstraintAxes) -> Vec<crate::liberty::read::ConstraintAxes> {
    use crate::liberty::read::ConstraintAxes;
    let related = midpoints(&axes.related);
    let constrained = midpoints(&axes.constrained);
    let pulse = midpoints(&axes.pulse);
    vec![
        ConstraintAxes { related: related.clone(), constrained: constrained.clone(), pulse: pulse.clone() },
        ConstraintAxes { related, constrained: axes.constrained.clone(), pulse },
        ConstraintAxes { related: axes.related.clone(), constrained, pulse: axes.pulse.clone() },
    ]
}

/// One pass over a cell: the worst centre over its tables, the number of centres that miss, and
/// the intervals to split.
#[derive(Debug, Clone)]
pub struct Pass {
    pub axes: Axes,
    pub worst: (String, CentreError),
    pub misses: Vec<(String, CentreError)>,
    pub slew_splits: Vec<usize>,
    pub load_splits: Vec<usize>,
}

pub fn judge_pass(axes: &Axes, runs: &[(String, DirectRuns)]) -> Result<Pass> {
    let mut worst: Option<(String, CentreError)> = None;
    let mut missing = Vec::new();
    for (label, direct) in runs {
        let check = centre_check(direct).with_context(|| label.clone())?;
        if worst.as_ref().is_none_or(|(_, current)| check.worst.ratio > current.ratio) {
            worst = Some((label.clone(), check.worst.clone()));
        }
        missing.extend(check.missing.into_iter().map(|miss| (label.clone(), miss)));
    }
    let worst = worst.context("no table to judge")?;
    let tables: Vec<&DirectRuns> = runs.iter().map(|(_, direct)| direct).collect();
    let (slew_splits, load_splits) = splits(&tables)?;
    Ok(Pass { axes: axes.clone(), worst, misses: missing, slew_splits, load_splits })
}

impl Pass {
    pub fn refined(&self) -> Result<Axes> {
        Ok(Axes {
            slews: refined_axis(&self.axes.slews, &self.slew_splits)?,
            loads: refined_axis(&self.axes.loads, &self.load_splits)?,
        })
    }

    pub fn done(&self) -> bool {
        self.slew_splits.is_empty() && self.load_splits.is_empty()
    }
}

// CELL TABLE

const AXES_NOTE: &str = "# the axes below are written by sard refine";
pub const AXIS_KEYS: [&str; 5] = ["slews", "loads", "constraint_related", "constraint_constrained", "pulse_slews"];

/// Load axes of an output of their own are written as `output_loads.PIN`.
pub fn output_loads_pin(name: &str) -> Option<&str> {
    let pin = name.strip_prefix("output_loads.")?;
    (!pin.is_empty() && pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')).then_some(pin)
}

// Every digit is kept, so the axes read back are the very values the refinement ran.
fn axis_line(name: &str, axis: &[f64]) -> String {
    let values: Vec<String> = axis.iter().map(|value| format!("{value:?}")).collect();
    format!("{name} = [{}]", values.join(", "))
}

/// The cell table's text with its refined axes replaced, kept ahead of its first section.
pub fn write_axes(text: &str, axes: &[(&str, &[f64])]) -> Result<String> {
    if let Some((name, _)) = axes.iter().find(|(name, _)| !AXIS_KEYS.contains(name) && output_loads_pin(name).is_none()) {
        bail!("{name} is not an axis of the cell table");
    }
    let is_axis = |line: &str| {
        AXIS_KEYS.iter().any(|key| line.starts_with(&format!("{key} = ")))
            || line.split_once(" = ").is_some_and(|(name, _)| output_loads_pin(name).is_some())
    };
    let lines: Vec<&str> = text.lines().filter(|line| *line != AXES_NOTE && !is_axis(line)).collect();
    let section = lines.iter().position(|line| line.trim_start().starts_with('[')).unwrap_or(lines.len());
    let mut head: Vec<String> = lines[..section].iter().map(|line| line.to_string()).collect();
    while head.last().is_some_and(|line| line.trim().is_empty()) {
        head.pop();
    }
    let mut out = head.join("\n");
    out.push_str(&format!("\n{AXES_NOTE}\n"));
    for (name, axis) in axes {
        out.push_str(&axis_line(name, axis));
        out.push('\n');
    }
    if section < lines.len() {
        out.push('\n');
        out.push_str(&lines[section..].join("\n"));
        out.push('\n');
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    // TABLE BUILDERS

    fn grid(slews: &[f64], loads: &[f64], f: impl Fn(f64, f64) -> f64) -> Table {
        Table {
            slews: slews.to_vec(),
            loads: loads.to_vec(),
            values: slews.iter().map(|&s| loads.iter().map(|&l| f(s, l)).collect()).collect(),
        }
    }

    fn sampled(xs: &[f64], ys: &[f64], f: &impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
        xs.iter().map(|&x| ys.iter().map(|&y| f(x, y)).collect()).collect()
    }

    /// Grid, centres and edges all run on the same function.
    fn runs(slews: &[f64], loads: &[f64], f: impl Fn(f64, f64) -> f64) -> DirectRuns {
        let mid_slews = midpoints(slews);
        let mid_loads = midpoints(loads);
        DirectRuns::new(
            grid(slews, loads, &f),
            sampled(&mid_slews, &mid_loads, &f),
            sampled(&mid_slews, loads, &f),
            sampled(slews, &mid_loads, &f),
        )
        .unwrap()
    }

    #[test]
    fn midpoints_of_an_axis() {
        assert_eq!(midpoints(&[1.0, 2.0, 4.0]), vec![1.5, 3.0]);
        assert!(midpoints(&[1.0]).is_empty());
    }

    // BOUNDS

    #[test]
    fn relative_bound_where_it_is_the_larger() {
        assert!(!misses(1.0, 1.0499).unwrap());
        assert!(misses(1.0, 1.0501).unwrap());
        assert!(!misses(1.0, 0.9501).unwrap());
        assert!(misses(1.0, 0.9499).unwrap());
    }

    #[test]
    fn absolute_bound_where_it_is_the_larger() {
        assert!(!misses(0.01, 0.0119).unwrap());
        assert!(misses(0.01, 0.0121).unwrap());
        assert!(!misses(0.01, 0.0081).unwrap());
        assert!(misses(0.01, 0.0079).unwrap());
    }

    #[test]
    fn relative_bound_on_a_negative_value() {
        assert!(!misses(-1.0, -1.0499).unwrap());
        assert!(misses(-1.0, -1.0501).unwrap());
    }

    #[test]
    fn misses_on_a_non_finite_value_fails() {
        assert!(misses(f64::NAN, 1.0).is_err());
        assert!(misses(1.0, f64::INFINITY).is_err());
    }

    // DIRECT RUNS

    #[test]
    fn direct_runs_of_a_wrong_shape_fail() {
        let good = runs(&[1.0, 2.0, 4.0], &[1.0, 3.0, 4.0], |s, l| s + l);
        let build = |centres: &[Vec<f64>], slew_edges: &[Vec<f64>], load_edges: &[Vec<f64>]| {
            DirectRuns::new(good.grid().clone(), centres.to_vec(), slew_edges.to_vec(), load_edges.to_vec())
        };
        assert!(build(good.centres(), good.slew_edges(), good.load_edges()).is_ok());
        assert!(build(&good.centres()[..1], good.slew_edges(), good.load_edges()).is_err());
        assert!(build(good.centres(), good.load_edges(), good.load_edges()).is_err());
        assert!(build(good.centres(), good.slew_edges(), good.slew_edges()).is_err());
        let mut short = good.centres().to_vec();
        short[1].pop();
        assert!(build(&short, good.slew_edges(), good.load_edges()).is_err());
    }

    #[test]
    fn direct_runs_with_a_nan_fail() {
        let good = runs(&[1.0, 2.0, 4.0], &[1.0, 3.0, 4.0], |s, l| s + l);
        let mut load_edges = good.load_edges().to_vec();
        load_edges[2][1] = f64::NAN;
        let built = DirectRuns::new(good.grid().clone(), good.centres().to_vec(), good.slew_edges().to_vec(), load_edges);
        assert!(built.is_err());
        let mut grid = good.grid().clone();
        grid.values[0][0] = f64::NAN;
        let built = DirectRuns::new(grid, good.centres().to_vec(), good.slew_edges().to_vec(), good.load_edges().to_vec());
        assert!(built.is_err());
    }

    // CENTRE ERRORS

    fn with_centre_errors(first: f64, second: f64) -> DirectRuns {
        let slews = [0.1, 0.3];
        let loads = [0.01, 0.02, 0.04];
        let f = |s: f64, l: f64| 0.05 + 0.4 * s + 2.0 * l;
        let mut centres = sampled(&midpoints(&slews), &midpoints(&loads), &f);
        centres[0][0] += first;
        centres[0][1] += second;
        let base = runs(&slews, &loads, f);
        DirectRuns::new(base.grid().clone(), centres, base.slew_edges().to_vec(), base.load_edges().to_vec()).unwrap()
    }

    #[test]
    fn worst_centre_is_the_larger_in_both_orders() {
        let check = centre_check(&with_centre_errors(0.005, -0.020)).unwrap();
        assert_eq!((check.worst.slew, check.worst.load), (0, 1));
        assert!((check.worst.error - 0.020).abs() < 1e-12);
        assert!((check.worst.relative - 0.020 / 0.17).abs() < 1e-9, "{}", check.worst.relative);
        assert_eq!(check.missing.len(), 1);
        assert_eq!(check.missing[0].load, 1);

        let check = centre_check(&with_centre_errors(-0.020, 0.005)).unwrap();
        assert_eq!((check.worst.slew, check.worst.load), (0, 0));
        assert!((check.worst.error - 0.020).abs() < 1e-12);
        assert_eq!(check.missing.len(), 1);
        assert_eq!(check.missing[0].load, 0);
    }

    #[test]
    fn bilinear_table_has_no_miss() {
        let table = runs(&[0.01, 0.1, 0.5, 1.5], &[0.0005, 0.005, 0.05], |s, l| 1.0 + 2.0 * s + 3.0 * l + 5.0 * s * l);
        let check = centre_check(&table).unwrap();
        assert!(check.missing.is_empty());
        assert!(check.worst.ratio < 1e-9);
        assert_eq!(splits(&[&table]).unwrap(), (vec![], vec![]));
    }

    // SPLITS

    #[test]
    fn curvature_along_slew_splits_slew_only() {
        let table = runs(&[0.0, 1.0, 2.0], &[0.0, 1.0, 2.0], |s, l| s * s + l);
        assert_eq!(centre_check(&table).unwrap().missing.len(), 4);
        assert_eq!(splits(&[&table]).unwrap(), (vec![0, 1], vec![]));
    }

    #[test]
    fn curvature_along_load_splits_load_only() {
        let table = runs(&[0.0, 1.0, 2.0], &[0.0, 1.0, 2.0], |s, l| s + l * l);
        assert_eq!(centre_check(&table).unwrap().missing.len(), 4);
        assert_eq!(splits(&[&table]).unwrap(), (vec![], vec![0, 1]));
    }

    #[test]
    fn both_edges_missing_split_both() {
        let table = runs(&[0.0, 2.0], &[0.0, 2.0], |s, l| s * s + l * l);
        assert_eq!(splits(&[&table]).unwrap(), (vec![0], vec![0]));
    }

    #[test]
    fn equal_edge_errors_split_slew() {
        // centre 2 off against a bound of 1.6, every edge 1 off against a bound above 1.5
        let table = runs(&[0.0, 2.0], &[0.0, 2.0], |s, l| 30.0 + s * s + l * l);
        assert_eq!(centre_check(&table).unwrap().missing.len(), 1);
        assert_eq!(splits(&[&table]).unwrap(), (vec![0], vec![]));
    }

    // A flat grid of 10 with its centre 2 off; no edge error reaches the bound of 0.5.
    fn flat(slew_edges: [f64; 2], load_edges: [f64; 2]) -> DirectRuns {
        let grid = grid(&[0.0, 2.0], &[0.0, 2.0], |_, _| 10.0);
        DirectRuns::new(
            grid,
            vec![vec![12.0]],
            vec![vec![10.0 + slew_edges[0], 10.0 + slew_edges[1]]],
            vec![vec![10.0 + load_edges[0]], vec![10.0 + load_edges[1]]],
        )
        .unwrap()
    }

    #[test]
    fn larger_slew_edge_counts_in_both_orders() {
        assert_eq!(splits(&[&flat([0.3, 0.0], [0.2, 0.0])]).unwrap(), (vec![0], vec![]));
        assert_eq!(splits(&[&flat([0.0, 0.3], [0.0, 0.2])]).unwrap(), (vec![0], vec![]));
    }

    #[test]
    fn larger_load_edge_counts_in_both_orders() {
        assert_eq!(splits(&[&flat([0.2, 0.0], [0.3, 0.0])]).unwrap(), (vec![], vec![0]));
        assert_eq!(splits(&[&flat([0.0, 0.2], [0.0, 0.3])]).unwrap(), (vec![], vec![0]));
    }

    #[test]
    fn splits_of_several_tables_are_merged() {
        let along_slew = runs(&[0.0, 1.0, 2.0], &[0.0, 1.0, 2.0], |s, l| s * s + l);
        let along_load = runs(&[0.0, 1.0, 2.0], &[0.0, 1.0, 2.0], |s, l| s + l * l);
        let again = along_slew.clone();
        assert_eq!(splits(&[&along_slew, &along_load, &again]).unwrap(), (vec![0, 1], vec![0, 1]));
    }

    #[test]
    fn splits_of_no_table_fails() {
        assert!(splits(&[]).is_err());
    }

    #[test]
    fn splits_over_other_axes_fail() {
        let first = runs(&[0.0, 1.0, 2.0], &[0.0, 1.0, 2.0], |s, l| s + l);
        let second = runs(&[0.0, 1.0, 2.0], &[0.0, 1.5, 2.0], |s, l| s + l);
        assert!(splits(&[&first, &second]).is_err());
    }

    // REFINED AXES

    #[test]
    fn refined_axis_takes_midpoints() {
        assert_eq!(refined_axis(&[1.0, 2.0, 4.0], &[1]).unwrap(), vec![1.0, 2.0, 3.0, 4.0]);
        assert_eq!(refined_axis(&[1.0, 2.0, 4.0], &[1, 0]).unwrap(), vec![1.0, 1.5, 2.0, 3.0, 4.0]);
        assert_eq!(refined_axis(&[1.0, 2.0, 4.0], &[]).unwrap(), vec![1.0, 2.0, 4.0]);
    }

    #[test]
    fn refined_axis_with_an_interval_out_of_range_fails() {
        assert!(refined_axis(&[1.0, 2.0, 4.0], &[2]).is_err());
    }

    #[test]
    fn refined_axis_with_a_repeated_interval_fails() {
        assert!(refined_axis(&[1.0, 2.0, 4.0], &[0, 0]).is_err());
    }

    #[test]
    fn refined_axis_of_a_garbled_axis_fails() {
        assert!(refined_axis(&[1.0], &[]).is_err());
        assert!(refined_axis(&[1.0, 4.0, 2.0], &[0]).is_err());
        assert!(refined_axis(&[1.0, f64::NAN], &[0]).is_err());
    }

    #[test]
    fn refined_axis_between_adjacent_floats_fails() {
        assert!(refined_axis(&[1.0, f64::from_bits(1.0f64.to_bits() + 1)], &[0]).is_err());
    }

    #[test]
    fn axis_with_points_inside() {
        assert_eq!(axis_with(&[0.01, 0.5, 1.5], &[1], &[0.12]).unwrap(), vec![0.01, 0.12, 0.5, 1.0, 1.5]);
        assert_eq!(axis_with(&[0.01, 0.5, 1.5], &[], &[0.3, 0.12]).unwrap(), vec![0.01, 0.12, 0.3, 0.5, 1.5]);
        assert!(axis_with(&[0.01, 0.5, 1.5], &[], &[0.5]).is_err());
        assert!(axis_with(&[0.01, 0.5, 1.5], &[0], &[0.255]).is_err());
        assert!(axis_with(&[0.01, 0.5, 1.5], &[], &[1.5]).is_err());
        assert!(axis_with(&[0.01, 0.5, 1.5], &[], &[0.001]).is_err());
        assert!(axis_with(&[0.01, 0.5, 1.5], &[], &[f64::NAN]).is_err());
    }

    // RUNS OF PASSES

    // Two sets of axes on made-up tables: s * s + l bends along slew, and each halving of an
    // interval quarters its centre error.
    struct Made {
        delay: Axes,
        constraint: Axes,
        runs: usize,
    }

    fn judged_made_up(made: &mut Made, _pass: usize) -> Result<Judged> {
        made.runs += 1;
        let f = |s: f64, l: f64| s * s + l;
        let delay = judge_pass(&made.delay, &[("delay".to_string(), runs(&made.delay.slews, &made.delay.loads, f))])?;
        let constraint =
            judge_pass(&made.constraint, &[("constraint".to_string(), runs(&made.constraint.slews, &made.constraint.loads, |s, l| 4.0 * f(s, l)))])?;
        Ok(vec![("delay", delay), ("constraint", constraint)])
    }

    fn grow_made_up(made: &mut Made, judged: &Judged, growing: &[&str]) -> Result<()> {
        for (name, pass) in judged.iter().filter(|(name, _)| growing.contains(name)) {
            match *name {
                "delay" => made.delay = pass.refined()?,
                _ => made.constraint = pass.refined()?,
            }
        }
        Ok(())
    }

    fn made_up() -> Made {
        let axes = Axes { slews: vec![0.0, 1.0, 2.0], loads: vec![0.0, 1.0, 2.0] };
        Made { delay: axes.clone(), constraint: Axes { slews: vec![0.0, 4.0, 8.0], ..axes }, runs: 0 }
    }

    #[test]
    fn passes_stop_early_when_no_centre_misses() {
        let mut made = made_up();
        let passes = run_passes(&mut made, &[("delay", 5), ("constraint", 5)], judged_made_up, grow_made_up).unwrap();
        let last = passes.last().unwrap();
        assert!(last.iter().all(|(_, pass)| pass.done() && pass.misses.is_empty()), "{last:?}");
        assert!(passes.len() < 6, "{} passes", passes.len());
        assert_eq!(made.runs, passes.len());
        // the first pass misses on both sets of axes
        assert!(passes[0].iter().all(|(_, pass)| !pass.misses.is_empty()));
    }

    #[test]
    fn passes_stop_at_the_limit_with_the_misses_listed() {
        let mut made = made_up();
        let passes = run_passes(&mut made, &[("delay", 1), ("constraint", 1)], judged_made_up, grow_made_up).unwrap();
        assert_eq!(passes.len(), 2);
        let (name, last) = &passes[1][1];
        assert_eq!(*name, "constraint");
        assert!(!last.misses.is_empty() && !last.done());
        assert_eq!(made.constraint.slews.len(), 5);
    }

    #[test]
    fn each_set_of_axes_keeps_its_own_limit() {
        let mut made = made_up();
        let passes = run_passes(&mut made, &[("delay", 1), ("constraint", 5)], judged_made_up, grow_made_up).unwrap();
        // the delay axes grow once and stay, the constraint axes go on until they pass
        assert_eq!(made.delay.slews.len(), 5);
        assert!(passes.len() > 2);
        let last = passes.last().unwrap();
        assert!(last[1].1.misses.is_empty());
        assert!(!last[0].1.misses.is_empty());
    }

    #[test]
    fn passes_without_a_limit_fail() {
        assert!(run_passes(&mut made_up(), &[], judged_made_up, grow_made_up).is_err());
        assert!(run_passes(&mut made_up(), &[("delay", 3)], judged_made_up, grow_made_up).is_err());
    }

    #[test]
    fn axes_go_ahead_of_the_first_section_and_read_back() {
        let text = "cell = \"x\"\ninputs = [\"A\"]\noutputs = [\"Y\"]\n\n[ff]\nstate = \"IQ\"\n";
        let axes = Axes { slews: vec![0.01, 0.255, 0.5], loads: vec![0.0005, 0.00125] };
        let written = write_axes(text, &[("slews", &axes.slews), ("loads", &axes.loads)]).unwrap();
        let value: toml::Value = toml::from_str(&written).unwrap();
        let slews: Vec<f64> = value["slews"].as_array().unwrap().iter().map(|v| v.as_float().unwrap()).collect();
        assert_eq!(slews, axes.slews);
        assert_eq!(value["ff"]["state"].as_str(), Some("IQ"));

        // writing again replaces the axes and keeps one note
        let again = write_axes(&written, &[("slews", &[0.01, 0.5]), ("loads", &[0.0005, 0.001]), ("pulse_slews", &[0.01, 1.5])]).unwrap();
        assert!(again.contains("pulse_slews = [0.01, 1.5]"), "{again}");
        assert!(write_axes(text, &[("slew", &[0.01, 0.5])]).is_err());
        assert_eq!(again.matches(AXES_NOTE).count(), 1);
        assert_eq!(again.lines().filter(|line| line.starts_with("slews = ")).count(), 1);
        assert!(again.contains("loads = [0.0005, 0.001]"), "{again}");

        // a midpoint keeps every digit
        let midpoint = (0.00187299 + 0.00701621) / 2.0;
        let exact = write_axes(text, &[("loads", &[0.00187299, midpoint])]).unwrap();
        let value: toml::Value = toml::from_str(&exact).unwrap();
        assert_eq!(value["loads"][1].as_float(), Some(midpoint));
    }

    #[test]
    fn load_axes_of_each_output_are_written_and_read_back() {
        let text = "cell = \"x\"\ninputs = [\"A\"]\noutputs = [\"COUT\", \"SUM\"]\nloads = [0.0005, 0.1]\n";
        let written = write_axes(text, &[("slews", &[0.01, 1.5]), ("output_loads.COUT", &[0.0005, 0.15]), ("output_loads.SUM", &[0.0005, 0.16])]).unwrap();
        assert!(!written.contains("loads = [0.0005, 0.1]"), "{written}");
        let value: toml::Value = toml::from_str(&written).unwrap();
        assert_eq!(value["output_loads"]["SUM"][1].as_float(), Some(0.16));
        assert_eq!(value["output_loads"]["COUT"][1].as_float(), Some(0.15));

        // writing again replaces them, and a garbled name fails
        let again = write_axes(&written, &[("output_loads.SUM", &[0.0005, 0.17])]).unwrap();
        assert_eq!(again.matches("output_loads.").count(), 1, "{again}");
        assert!(again.contains("output_loads.SUM = [0.0005, 0.17]"));
        for garbled in ["output_loads.", "output_loads.S M", "output_load.SUM"] {
            assert!(write_axes(text, &[(garbled, &[0.0005, 0.1])]).is_err(), "{garbled}");
        }
    }

    #[test]
    fn probes_are_centres_then_slew_edges_then_load_edges() {
        let axes = Axes { slews: vec![0.0, 1.0, 3.0], loads: vec![0.0, 2.0] };
        let probes = probe_axes(&axes);
        assert_eq!(probes[0], Axes { slews: vec![0.5, 2.0], loads: vec![1.0] });
        assert_eq!(probes[1], Axes { slews: vec![0.5, 2.0], loads: vec![0.0, 2.0] });
        assert_eq!(probes[2], Axes { slews: vec![0.0, 1.0, 3.0], loads: vec![1.0] });
    }

    // PASSES AND MODELS

    #[test]
    fn judge_pass_takes_the_worst_table_in_both_orders() {
        let axes = Axes { slews: vec![0.0, 1.0, 2.0], loads: vec![0.0, 1.0, 2.0] };
        let gentle = ("gentle".to_string(), runs(&axes.slews, &axes.loads, |s, l| 0.1 * s * s + l));
        let steep = ("steep".to_string(), runs(&axes.slews, &axes.loads, |s, l| s * s + l));
        for pair in [vec![gentle.clone(), steep.clone()], vec![steep.clone(), gentle.clone()]] {
            let pass = judge_pass(&axes, &pair).unwrap();
            assert_eq!(pass.worst.0, "steep");
            assert!(!pass.done());
            assert_eq!(pass.refined().unwrap().slews, vec![0.0, 0.5, 1.0, 1.5, 2.0]);
            assert_eq!(pass.refined().unwrap().loads, axes.loads);
        }
        assert!(judge_pass(&axes, &[]).is_err());
    }

    fn made_up_arc(slews: &[f64], loads: &[f64], f: &impl Fn(f64, f64) -> f64) -> ArcModel {
        use crate::char::EdgeTables;
        use crate::function::Sense;
        let table = |offset: f64| grid(slews, loads, |s, l| f(s, l) + offset);
        let edge = |offset: f64| EdgeTables { delay: table(offset), transition: table(offset + 1.0), states: vec![] };
        ArcModel { input: "A".into(), output: "Y".into(), kind: ArcKind::Combinational, sense: Sense::Negative, rise: edge(0.0), fall: edge(2.0) }
    }

    #[test]
    fn model_runs_pair_each_table_with_its_probes() {
        let axes = Axes { slews: vec![0.0, 1.0, 2.0], loads: vec![0.0, 1.0] };
        let f = |s: f64, l: f64| s * s + l;
        let probes: Vec<Vec<ArcModel>> =
            probe_axes(&axes).iter().map(|probe| vec![made_up_arc(&probe.slews, &probe.loads, &f)]).collect();
        let model = CellModel { name: "sky130_fd_sc_hd__demo_1".into(), arcs: vec![made_up_arc(&axes.slews, &axes.loads, &f)], probes, ..Default::default() };
        let groups = model_runs(&model).unwrap();
        assert_eq!(groups.len(), 1);
        let labels: Vec<&str> = groups[0].runs.iter().map(|(label, _)| label.as_str()).collect();
        assert_eq!(labels, ["A to Y cell_rise", "A to Y rise_transition", "A to Y cell_fall", "A to Y fall_transition"]);

        // cell (0, 0) misses most against its bound: at s = 0.5, l = 0.5 it is 0.25 + 0.5 direct
        // against 0.5 + 0.5 interpolated
        let check = centre_check(&groups[0].runs[0].1).unwrap();
        assert_eq!((check.worst.slew, check.worst.load), (0, 0));
        assert!((check.worst.direct - 0.75).abs() < 1e-12 && (check.worst.interpolated - 1.0).abs() < 1e-12);

        // a model with two probe grids, or a probe lacking the arc, fails
        let mut short = model.clone();
        short.probes.pop();
        assert!(model_runs(&short).is_err());
        let mut empty = model.clone();
        empty.probes[1].clear();
        assert!(model_runs(&empty).is_err());
    }

    #[test]
    fn pulse_widths_are_judged_as_two_equal_columns() {
        use crate::char::PulseWidthModel;
        use crate::liberty::read::ConstraintAxes;
        let axes = ConstraintAxes { related: vec![0.01, 1.5], constrained: vec![0.01, 1.5], pulse: vec![0.01, 0.5, 1.5] };
        let width = |s: f64| 0.16f64.max(s / 0.6);
        let pulse = |slews: &[f64]| PulseWidthModel {
            clock: "CLK".into(),
            slews: slews.to_vec(),
            high: slews.iter().map(|s| width(*s)).collect(),
            low: slews.iter().map(|s| width(*s) + 0.07).collect(),
        };
        let constraint = |axes: &ConstraintAxes| crate::char::ConstraintModel {
            pin: "D".into(),
            related: "CLK".into(),
            kind: crate::char::ConstraintKind::Setup,
            rise: grid(&axes.related, &axes.constrained, |c, d| 0.1 + 0.05 * c + 0.2 * d),
            fall: grid(&axes.related, &axes.constrained, |c, d| 0.2 + 0.05 * c + 0.3 * d),
        };
        let f = |s: f64, l: f64| s + l;
        let delay = Axes { slews: vec![0.0, 1.0], loads: vec![0.0, 1.0] };
        let model = CellModel {
            name: "sky130_fd_sc_hd__demo_3".into(),
            arcs: vec![made_up_arc(&delay.slews, &delay.loads, &f)],
            probes: probe_axes(&delay).iter().map(|probe| vec![made_up_arc(&probe.slews, &probe.loads, &f)]).collect(),
            constraints: vec![constraint(&axes)],
            pulse_width: Some(pulse(&axes.pulse)),
            constraint_probes: constraint_probe_axes(&axes).iter().map(|probe| (vec![constraint(probe)], pulse(&probe.pulse))).collect(),
            ..Default::default()
        };
        let groups = model_runs(&model).unwrap();
        let names: Vec<&str> = groups.iter().map(|group| group.name).collect();
        assert_eq!(names, ["delay", "constraint", "pulse"]);
        assert!(judge_pass(&delay, &groups[0].runs).unwrap().done());
        assert!(judge_pass(&Axes { slews: axes.related.clone(), loads: axes.constrained.clone() }, &groups[1].runs).unwrap().done());

        // the first interval of the pulse axis bends at 0.096 ns: 0.425 direct against 0.497 interpolated
        let pulse_axes = Axes { slews: axes.pulse.clone(), loads: vec![0.0, 1.0] };
        let pass = judge_pass(&pulse_axes, &groups[2].runs).unwrap();
        assert_eq!((pass.slew_splits.clone(), pass.load_splits.clone()), (vec![0], vec![]));
        assert!((pass.worst.1.direct - 0.425).abs() < 1e-9 && (pass.worst.1.interpolated - 0.49667).abs() < 1e-4, "{:?}", pass.worst);
    }
}
