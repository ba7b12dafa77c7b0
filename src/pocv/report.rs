use super::{FIGURES, ArcSigma, BASE_SEED, BLOCK, Comparison, DeviceDraw, Place};
use crate::report::histogram::Bins;
use std::fmt::Write;

/// Sigma errors in percent, -20 % to +20 % in steps of 5 %.
pub const ERROR_BINS: Bins = Bins { width: 5.0, inner: 8, decimals: 0 };

/// The table kinds of the report's classes: delay (`cell_rise`, `cell_fall`) or transition.
fn table_kind(figure: &str) -> &'static str {
    if figure.starts_with("cell_") { "delay" } else { "transition" }
}

/// The class of a compared figure: the arc's class and its table kind.
pub fn class_of(arc: &ArcSigma, comparison: &Comparison) -> String {
    format!("{} {}", arc.class, table_kind(comparison.figure))
}

/// Error of the sensitivity sigma against the Monte Carlo sigma, percent.
pub fn error_pct(comparison: &Comparison) -> f64 {
    (comparison.sensitivity - comparison.monte_carlo) / comparison.monte_carlo * 100.0
}

fn median(values: &mut [f64]) -> f64 {
    values.sort_by(f64::total_cmp);
    match values.len() {
        0 => f64::NAN,
        count if count % 2 == 1 => values[count / 2],
        count => 0.5 * (values[count / 2 - 1] + values[count / 2]),
    }
}

/// The classes present, in a fixed order.
fn classes(arcs: &[ArcSigma]) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for class in ["unate delay", "unate transition", "non-unate delay", "non-unate transition"] {
        if arcs.iter().any(|arc| arc.comparisons.iter().any(|comparison| class_of(arc, comparison) == class)) {
            found.push(class.to_string());
        }
    }
    found
}

fn compared<'a>(arcs: &'a [ArcSigma], class: &str) -> Vec<&'a Comparison> {
    arcs.iter().flat_map(|arc| arc.comparisons.iter().filter(move |comparison| class_of(arc, comparison) == class)).collect()
}

fn verdict(arc: &ArcSigma) -> &'static str {
    if arc.accepted() { "within" } else { "miss" }
}

/// The POCV report of a run: the error distribution per arc class, every group's summary and
/// compared points, the misses, and the cost of both methods.
pub fn render(arcs: &[ArcSigma], draws: &[(String, Vec<DeviceDraw>)], command: &str, commit: &str, corner: &str, samples: usize, sta: &[(String, [f64; 2])]) -> String {
    let mut text = format!(
        "# POCV\n\nWritten by `{command}` at commit {commit}, at {corner}. Sigma is the root sum of squares over the devices of the \
         delay change over plus and minus one standard deviation of `vth0` and of `toxe`, halved. The Monte Carlo draws {samples} \
         samples in blocks of {BLOCK} per ngspice process, sample k with `setseed` {BASE_SEED} + k and `mc_source` (the kit's \
         threshold draw of section tt_mm) and an oxide drawn for each device from the same seed, for every cell. One deck holds \
         every transient of one input and side state, so each draw serves every arc measured under that state. The paired sigma \
         is the sensitivity model evaluated on each sample's own draws, so the ratio of the Monte Carlo sigma to it carries almost \
         no sampling noise. The sensitivity sigma, read through its table, must be within 10 % or 0.5 ps of the Monte Carlo sigma \
         at each compared point: the smallest, middle and largest point of the sigma grid, the middle of its last interval in \
         both axes for the first group of a cell, of its first interval for the second, and so on alternately, and each point \
         listed for the group in the table of points that the command names. The sigma grid starts as 4 by 4 points in equal \
         ratios over the span of the delay table's axes. Where the point between misses, two points are added to each axis at a \
         third and two thirds of the interval around it, at most twice. Then each table, read at the centre of every cell of its \
         grid, must be within 10 % or 0.5 ps of a direct sensitivity run there. Where a centre misses, the midpoints of the cell's four edges \
         are run too, and the cell's slew interval is split at its middle where a table read at an edge across it misses, its \
         load interval where an edge across that misses, and both where no edge misses, at most three times. The largest time \
         step of every run is 1/500 of the run or 1/20 of the point's smaller nominal output transition, whichever is less.\n\n\
         Where several side states sensitise a group, the unconditional table holds at each point the slowest of them, so each \
         sigma entry comes from the state whose delay of that output edge is the greatest there in the conditional Liberty, and \
         each compared point is simulated in that state.\n"
    );

    // CLASSES
    text.push_str("\n## Error per arc class\n\nError of the sensitivity sigma against the Monte Carlo sigma, in percent, over every compared point and table of the class.\n\n");
    let classes = classes(arcs);
    let _ = writeln!(text, "| error (%) | {} |\n|---|{}", classes.join(" | "), "---|".repeat(classes.len()));
    let errors: Vec<Vec<f64>> = classes.iter().map(|class| compared(arcs, class).iter().map(|comparison| error_pct(comparison)).collect()).collect();
    let counts: Vec<Vec<usize>> = errors.iter().map(|values| ERROR_BINS.counts(values)).collect();
    for bin in 0..ERROR_BINS.inner + 2 {
        let cells: Vec<String> = counts.iter().map(|count| count[bin].to_string()).collect();
        let _ = writeln!(text, "| {} | {} |", ERROR_BINS.label(bin), cells.join(" | "));
    }
    let row = |name: &str, values: Vec<String>| format!("| {name} | {} |\n", values.join(" | "));
    text.push_str(&row("compared", errors.iter().map(|values| values.len().to_string()).collect()));
    text.push_str(&row(
        "within the bound",
        classes.iter().map(|class| compared(arcs, class).iter().filter(|comparison| comparison.error.is_none()).count().to_string()).collect(),
    ));
    text.push_str(&row("median error (%)", errors.iter().map(|values| format!("{:+.1}", median(&mut values.clone()))).collect()));
    text.push_str(&row(
        "largest error (%)",
        errors.iter().map(|values| values.iter().copied().max_by(|a, b| a.abs().total_cmp(&b.abs())).map_or("none".to_string(), |value| format!("{value:+.1}"))).collect(),
    ));
    text.push_str(&row(
        "median Monte Carlo over paired",
        classes.iter().map(|class| format!("{:.3}", median(&mut compared(arcs, class).iter().map(|comparison| comparison.ratio()).collect::<Vec<_>>()))).collect(),
    ));

    // GROUPS
    text.push_str(
        "\n## Timing groups\n\n| cell | arc | sense | class | devices (runs a sigma point) | sigma grid | side states (delay entries) | largest error | paired ratios | common shifts within 5 % | verdict |\n\
         |---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for arc in arcs {
        let largest = arc.comparisons.iter().max_by(|a, b| error_pct(a).abs().total_cmp(&error_pct(b).abs()));
        let ratios: Vec<f64> = arc.comparisons.iter().map(Comparison::ratio).collect();
        let states: Vec<String> = arc.states.iter().map(|(state, count)| format!("{state} ({count})")).collect();
        let _ = writeln!(
            text,
            "| {} | {} to {} | {} | {} | {} ({}) | {} by {} | {} | {} | {:.2} to {:.2} | {} of {} | {} |",
            short(&arc.cell),
            arc.input,
            arc.output,
            arc.timing_sense,
            arc.class,
            arc.devices,
            arc.sensitivity_runs,
            arc.slews.len(),
            arc.loads.len(),
            states.join(", "),
            largest.map_or("none".to_string(), |comparison| format!("{:+.1} % ({} at {})", error_pct(comparison), comparison.figure, comparison.name)),
            ratios.iter().copied().fold(f64::INFINITY, f64::min),
            ratios.iter().copied().fold(f64::NEG_INFINITY, f64::max),
            arc.shifts.iter().filter(|shift| shift.error.is_none()).count(),
            arc.shifts.len(),
            verdict(arc)
        );
    }
    // CENTRES
    text.push_str(
        "\n## Between grid values\n\nEach table read at the centre of every cell of its grid against a direct sensitivity run \
         there, held to 10 % or 0.5 ps. The worst is the figure furthest over, or nearest to, that bound.\n\n| cell | arc | sense | centres | figures within | worst |\n|---|---|---|---|---|---|\n",
    );
    for arc in arcs.iter().filter(|arc| !arc.centre_checks.is_empty()) {
        let worst = super::worst_centre(&arc.centre_checks);
        let _ = writeln!(
            text,
            "| {} | {} to {} | {} | {} | {} of {} | {} |",
            short(&arc.cell),
            arc.input,
            arc.output,
            arc.timing_sense,
            arc.centre_checks.len() / FIGURES.len(),
            arc.centre_checks.iter().filter(|check| check.error.is_none()).count(),
            arc.centre_checks.len(),
            worst.map_or("none".to_string(), |check| check.describe())
        );
    }
    for arc in arcs.iter().filter(|arc| !arc.refinements.is_empty()) {
        let _ = writeln!(text, "\n{}: {}.", arc.label(), arc.refinements.join(", and then "));
    }

    // MISSES
    let misses: Vec<(&ArcSigma, &Comparison)> = arcs.iter().flat_map(|arc| arc.comparisons.iter().filter(|comparison| comparison.error.is_some()).map(move |comparison| (arc, comparison))).collect();
    let shift_misses: Vec<(&ArcSigma, &super::Shift)> = arcs.iter().flat_map(|arc| arc.shifts.iter().filter(|shift| shift.error.is_some()).map(move |shift| (arc, shift))).collect();
    let centre_misses: Vec<(&ArcSigma, &super::CentreCheck)> = arcs.iter().flat_map(|arc| arc.centre_checks.iter().filter(|check| check.error.is_some()).map(move |check| (arc, check))).collect();
    text.push_str("\n## Misses\n\n");
    if misses.is_empty() && shift_misses.is_empty() && centre_misses.is_empty() {
        text.push_str("Every compared point, every common shift and every centre is within its bound.\n");
    }
    for (arc, check) in &centre_misses {
        let _ = writeln!(text, "- {} {}.", arc.label(), check.describe());
    }
    for (arc, comparison) in &misses {
        let _ = writeln!(text, "- {} {}.", arc.label(), comparison.describe());
    }
    for (arc, shift) in &shift_misses {
        let _ = writeln!(text, "- {} {}.", arc.label(), shift.describe());
    }

    // DRAWS
    text.push_str(
        "\n## Drawn mismatch\n\nThe standard deviation of each device's drawn `delvto` and `toxe` over the samples, against the sigma that the \
         sensitivity runs take. Every deck of a cell draws the same samples, so a device drawn narrow or wide moves the Monte Carlo \
         sigma of every arc it drives, while the paired sigma follows it.\n\n| cell | device | type | vth0 sigma (mV) | drawn (mV) | drawn over model | toxe sigma (pm) | drawn (pm) | drawn over model |\n\
         |---|---|---|---|---|---|---|---|---|\n",
    );
    for (cell, devices) in draws {
        for device in devices {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.2} | {:.2} | {:.3} | {:.2} | {:.2} | {:.3} |",
                short(cell),
                device.instance,
                if device.nmos { "NMOS" } else { "PMOS" },
                device.vth_sigma * 1e3,
                device.drawn_vth_sigma * 1e3,
                device.drawn_vth_sigma / device.vth_sigma,
                device.tox_sigma * 1e12,
                device.drawn_tox_sigma * 1e12,
                device.drawn_tox_sigma / device.tox_sigma
            );
        }
    }

    // COST
    let sum = |value: fn(&ArcSigma) -> f64| arcs.iter().map(value).sum::<f64>();
    let (compared_seconds, monte_carlo_seconds, table_seconds) = (sum(|arc| arc.compared_sensitivity_seconds), sum(|arc| arc.monte_carlo_seconds), sum(|arc| arc.sensitivity_seconds));
    let _ = writeln!(
        text,
        "\n## Cost\n\nOver the {} timing groups, the sensitivity runs at the compared points took {compared_seconds:.0} ngspice seconds and the \
         Monte Carlo at the same points {monte_carlo_seconds:.0} seconds, a ratio of {:.2}. The whole sensitivity tables took {table_seconds:.0} \
         seconds. Seconds are each job's own ngspice time, taken when it ran, so a job from the cache keeps the time of the run that \
         made it, and a Monte Carlo deck shared by several transients is shared out equally among them.",
        arcs.len(),
        compared_seconds / monte_carlo_seconds
    );

    // OPENSTA
    for (arc, path) in sta {
        let _ = writeln!(
            text,
            "\nOpenSTA read the POCV Liberty with no warning, and with `sta::set_pocv_mode normal` two {arc} in a row from a 0.1 ns \
             input slew into 0.01 pF have a path sigma of {:.3} ps from a rising and {:.3} ps from a falling input. Each stage's \
             sigma is our table read at OpenSTA's slew and load within 1 %, and the path sigma the root sum of squares of the stages.",
            path[0] * 1e3,
            path[1] * 1e3
        );
    }

    // POINTS
    text.push_str(
        "\n## Compared points\n\n| cell | arc | point | slew (ns) | load (pF) | table | state | sensitivity (ps) | Monte Carlo (ps) | error | paired (ps) | Monte Carlo over paired | verdict |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for arc in arcs {
        for comparison in &arc.comparisons {
            let place = match comparison.place {
                Place::Grid(i, j) => format!("{} ({i}, {j})", comparison.name),
                Place::Between => comparison.name.to_string(),
            };
            let _ = writeln!(
                text,
                "| {} | {} to {} ({}) | {place} | {:.5} | {:.6} | {} | {} | {:.3} | {:.3} | {:+.1} % | {:.3} | {:.3} | {} |",
                short(&arc.cell),
                arc.input,
                arc.output,
                arc.timing_sense,
                comparison.slew,
                comparison.load,
                comparison.figure,
                comparison.state,
                comparison.sensitivity * 1e12,
                comparison.monte_carlo * 1e12,
                error_pct(comparison),
                comparison.paired * 1e12,
                comparison.ratio(),
                if comparison.error.is_none() { "within" } else { "miss" }
            );
        }
    }
    text
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn comparison(figure: &'static str, sensitivity: f64, monte_carlo: f64, error: Option<&str>) -> Comparison {
        Comparison {
            name: "middle",
            place: Place::Grid(2, 2),
            slew: 0.1,
            load: 0.01,
            figure,
            state: "none".into(),
            sensitivity,
            monte_carlo,
            paired: monte_carlo,
            error: error.map(str::to_string),
        }
    }

    fn arc(class: &'static str, comparisons: Vec<Comparison>) -> ArcSigma {
        ArcSigma {
            cell: "sky130_fd_sc_hd__demo".into(),
            input: "A".into(),
            output: "Y".into(),
            timing_sense: "negative_unate".into(),
            class,
            states: vec![("none".into(), 32)],
            slews: vec![0.01, 1.5],
            loads: vec![0.001, 0.1],
            tables: BTreeMap::new(),
            comparisons,
            centre_checks: Vec::new(),
            shifts: Vec::new(),
            refinements: Vec::new(),
            devices: 2,
            sensitivity_runs: 17,
            sensitivity_seconds: 40.0,
            compared_sensitivity_seconds: 10.0,
            monte_carlo_seconds: 20.0,
        }
    }

    #[test]
    fn errors_are_binned_per_class_and_misses_listed() {
        let arcs = vec![
            arc("unate", vec![comparison("cell_rise", 1.06e-12, 1.0e-12, None), comparison("rise_transition", 0.7e-12, 1.0e-12, Some("out"))]),
            arc("non-unate", vec![comparison("cell_fall", 0.96e-12, 1.0e-12, None)]),
        ];
        let draws = vec![("sky130_fd_sc_hd__demo".to_string(), vec![DeviceDraw { instance: "X0".into(), nmos: false, vth_sigma: 0.0142, drawn_vth_sigma: 0.0124, tox_sigma: 3.7e-11, drawn_tox_sigma: 3.8e-11 }])];
        let text = render(&arcs, &draws, "sard pocv demo", "abc", "tt_025C_1v80", 200, &[]);
        assert!(text.contains("| error (%) | unate delay | unate transition | non-unate delay |"), "{text}");
        // +6 % in the 5 to 10 bin, -30 % below -20, -4 % in -5 to 0
        assert!(text.contains("| [+5, +10) | 1 | 0 | 0 |") && text.contains("| below -20 | 0 | 1 | 0 |") && text.contains("| [-5, +0) | 0 | 0 | 1 |"), "{text}");
        assert!(text.contains("| within the bound | 1 | 0 | 1 |"), "{text}");
        assert!(text.contains("- sky130_fd_sc_hd__demo A to Y (negative_unate) rise_transition at the middle point") && text.contains("(-30.0 %)"), "{text}");
        assert!(text.contains("| demo | X0 | PMOS | 14.20 | 12.40 | 0.873 | 37.00 | 38.00 | 1.027 |"), "{text}");
        // 20 ngspice seconds of sensitivity against 40 of Monte Carlo over the two groups
        assert!(text.contains("a ratio of 0.50"), "{text}");
    }

    #[test]
    fn median_of_odd_and_even_counts_in_either_order() {
        assert_eq!(median(&mut [3.0, 1.0, 2.0]), 2.0);
        assert_eq!(median(&mut [1.0, 4.0, 2.0, 3.0]), 2.5);
        assert_eq!(median(&mut [4.0, 3.0, 2.0, 1.0]), 2.5);
        assert!(median(&mut []).is_nan());
    }
}
