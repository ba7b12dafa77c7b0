use super::{ArcSigma, BASE_SEED, BLOCK, Place};
use std::fmt::Write;

/// The POCV report of a run: every compared point, the common-shift checks, the sigma tables and
/// the cost of both methods.
pub fn render(arcs: &[ArcSigma], command: &str, commit: &str, corner: &str, samples: usize, sta: &[(String, [f64; 2])]) -> String {
    let mut text = format!(
        "# POCV\n\nWritten by `{command}` at commit {commit}, at {corner}. Sigma is the root sum of squares over the devices of the \
         delay change over plus and minus one standard deviation of `vth0` and of `toxe`, halved. The Monte Carlo draws {samples} \
         samples in blocks of {BLOCK} per ngspice process, sample k with `setseed` {BASE_SEED} + k and `mc_source` (the kit's \
         threshold draw of section tt_mm) and an oxide drawn for each device from the same seed. The paired sigma is the \
         sensitivity model evaluated on each sample's own draws, so the ratio of the Monte Carlo sigma to it carries almost no \
         sampling noise. The sensitivity sigma, read through its table, must be within 10 % or 0.5 ps of the Monte Carlo sigma \
         at each compared point.\n"
    );
    for arc in arcs {
        let _ = write!(
            text,
            "\n## {} {} to {} ({})\n\n{} devices, {} runs a sensitivity point. Sigma index: slews {} ns, loads {} pF.\n\n",
            arc.cell,
            arc.input,
            arc.output,
            arc.timing_sense,
            arc.devices,
            arc.sensitivity_runs,
            list(&arc.slews),
            list(&arc.loads)
        );
        for refinement in &arc.refinements {
            let _ = writeln!(text, "Sigma points were added around the point between the grid values, because {refinement}.\n");
        }
        text.push_str(
            "| point | slew (ns) | load (pF) | table | sensitivity (ps) | Monte Carlo (ps) | error | paired (ps) | Monte Carlo over paired | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n",
        );
        for comparison in &arc.comparisons {
            let place = match comparison.place {
                Place::Grid(i, j) => format!("{} ({i}, {j})", comparison.name),
                Place::Between => comparison.name.to_string(),
            };
            let _ = writeln!(
                text,
                "| {place} | {:.5} | {:.6} | {} | {:.3} | {:.3} | {:+.1} % | {:.3} | {:.3} | {} |",
                comparison.slew,
                comparison.load,
                comparison.figure,
                comparison.sensitivity * 1e12,
                comparison.monte_carlo * 1e12,
                (comparison.sensitivity - comparison.monte_carlo) / comparison.monte_carlo * 100.0,
                comparison.paired * 1e12,
                comparison.ratio(),
                if comparison.error.is_none() { "within" } else { "miss" }
            );
        }
        let worst = arc.shifts.iter().max_by(|a, b| shift_error(a).abs().total_cmp(&shift_error(b).abs()));
        let missed = arc.shifts.iter().filter(|shift| shift.error.is_some()).count();
        if let Some(worst) = worst {
            let _ = writeln!(
                text,
                "\nCommon shift: at each of the {} sigma points, the per-device swings of each delay, over the device type that drives its \
                 edge, add up to the swing of every device of that type moved together within 5 % in {} of {} cases. The largest difference \
                 is {} at point ({}, {}): {:.4} ps summed against {:.4} ps together ({:+.2} %).",
                arc.slews.len() * arc.loads.len(),
                arc.shifts.len() - missed,
                arc.shifts.len(),
                format_args!("{} of {}", worst.parameter, worst.figure),
                worst.point.0,
                worst.point.1,
                worst.summed * 1e12,
                worst.together * 1e12,
                shift_error(worst) * 100.0
            );
        }
        for (figure, values) in &arc.tables {
            let _ = writeln!(text, "\nSensitivity sigma of {figure} (ps), slew down, load across:\n\n| slew (ns) | {} |\n|---|{}", list(&arc.loads).replace(", ", " | "), "---|".repeat(arc.loads.len()));
            for (slew, row) in arc.slews.iter().zip(values) {
                let cells: Vec<String> = row.iter().map(|value| format!("{:.3}", value * 1e12)).collect();
                let _ = writeln!(text, "| {slew:.5} | {} |", cells.join(" | "));
            }
        }
        let _ = writeln!(
            text,
            "\nCost: the sensitivity runs at the four compared points took {:.0} ngspice seconds and the Monte Carlo at the same points \
             {:.0} seconds, a ratio of {:.2}. The whole sensitivity table took {:.0} seconds. Seconds are each job's own ngspice time, \
             taken when it ran, so a job from the cache keeps the time of the run that made it.",
            arc.compared_sensitivity_seconds,
            arc.monte_carlo_seconds,
            arc.compared_sensitivity_seconds / arc.monte_carlo_seconds,
            arc.sensitivity_seconds
        );
    }
    for (cell, path) in sta {
        let _ = writeln!(
            text,
            "\nOpenSTA read the POCV Liberty with no warning, and with `sta::set_pocv_mode normal` two {cell} in a row from a 0.1 ns \
             input slew into 0.01 pF have a path sigma of {:.3} ps from a rising and {:.3} ps from a falling input. Each stage's \
             sigma is our table read at OpenSTA's slew and load within 1 %, and the path sigma the root sum of squares of the stages.",
            path[0] * 1e3,
            path[1] * 1e3
        );
    }
    text
}

fn shift_error(shift: &super::Shift) -> f64 {
    (shift.summed - shift.together) / shift.together
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| format!("{value:.5}")).collect::<Vec<_>>().join(", ")
}
