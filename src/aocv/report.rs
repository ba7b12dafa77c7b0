use super::fit::{DepthStats, SigmaFit};
use super::{Bounded, Chain};
use crate::wires::fit::Line;
use std::fmt::Write;

/// What the fit and the depth 3 and 12 check of one cell found.
pub struct Outcome {
    pub cell: String,
    pub samples: usize,
    /// per input edge, rise then fall
    pub fit_stats: [Vec<DepthStats>; 2],
    pub mean_fit: [Line; 2],
    pub sigma_fit: [SigmaFit; 2],
    /// OpenSTA's nominal delay of each depth from 1 to 16, per input edge
    pub sta: [Vec<f64>; 2],
    /// OpenSTA's and ngspice's nominal delay of depth 1, per input edge
    pub depth_one: [(f64, f64); 2],
    pub early: Vec<f64>,
    pub late: Vec<f64>,
    pub checks: Vec<Bounded>,
    pub monte_carlo_seconds: f64,
    pub jobs: usize,
}

/// The run that wrote the report.
pub struct Run<'a> {
    pub command: &'a str,
    pub commit: &'a str,
    pub corner: &'a str,
}

const EDGES: [&str; 2] = ["rise", "fall"];

fn ps(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

fn held(outcome: &super::Outcome) -> String {
    if outcome.stage_cell.ties.is_empty() {
        return "none".to_string();
    }
    outcome.stage_cell.ties.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(", ")
}

/// A table of paths against ngspice's 3-sigma delays.
fn bound_table(text: &mut String, rows: &[Bounded], label: impl Fn(&Bounded) -> String) {
    text.push_str(
        "| path | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |\n\
         |---|---|---|---|---|---|---|---|---|\n",
    );
    for row in rows {
        let low = row.stats.mean - 3.0 * row.stats.sigma;
        let high = row.stats.mean + 3.0 * row.stats.sigma;
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:+.1} % | {} | {} | {:+.1} % | {} |",
            label(row),
            row.edge.word(),
            ps(low),
            ps(row.early),
            (row.early / low - 1.0) * 100.0,
            ps(high),
            ps(row.late),
            (row.late / high - 1.0) * 100.0,
            if row.error.is_none() { "within" } else { "miss" }
        );
    }
}

fn depth_label(row: &Bounded) -> String {
    format!("depth {}", row.depth)
}

fn branch_label(row: &Bounded) -> String {
    match row.chain {
        Chain::Short => format!("short, depth {}", row.depth),
        Chain::Long => format!("long, depth {}", row.depth),
        _ => format!("depth {}", row.depth),
    }
}

pub fn render(run: &Run, outcomes: &[super::Outcome], listed: &[String]) -> String {
    let samples = outcomes.first().map(|outcome| outcome.report.samples).unwrap_or(0);
    let mut text = format!(
        "# AOCV\n\nWritten by `{}` at commit {}, at {}. Each stage of a chain is a cell driving the full RC network of the met2_200 \
         wire to the next stage, and a tap after stage N sees the load of the last stage of a chain of depth N. The fit chain of 16 \
         stages is tapped after stages 1, 2, 4, 8 and 16, and the check chain of 12 after every stage. Both sit in one deck, driven \
         by one ramp, and each of {samples} Monte Carlo samples times every tap from a rising and a falling input. The late derate \
         at depth N is (mean + 3 sigma + 2.5 SE) over OpenSTA's nominal delay of the same path, and the early one (mean - 3 sigma \
         - 2.5 SE), where mean and sigma come from the fits below and SE is the standard error of mean plus 3 sigma from {samples} \
         samples. The derate of each depth is the worse of the two input edges, each depth holds the least early and greatest late \
         derate of every deeper one, and beyond 16 the value at 16 holds. The script derates each instance and net by the depth of \
         the shortest path through it.\n",
        run.command, run.commit, run.corner
    );

    // CELLS
    text.push_str("\n## Cells\n\nThe side inputs of each chained cell are held in the side state whose summed rise and fall delay of the chain input is the greatest at the chain's slew and load in the conditional Liberty. A cell that misses a check is left out of the derates and listed.\n\n| cell | chain input | side inputs | depth 3 and 12 check | derates |\n|---|---|---|---|---|\n");
    for outcome in outcomes {
        let verdict = if outcome.report.checks.iter().all(|row| row.error.is_none()) { "within" } else { "miss" };
        let written = if outcome.misses.is_empty() { "written" } else { "left out" };
        let _ = writeln!(text, "| {} | {} | {} | {verdict} | {written} |", outcome.report.cell, outcome.stage_cell.input, held(outcome));
    }

    for outcome in outcomes {
        cell_section(&mut text, outcome);
    }
    for outcome in outcomes {
        if let Some(cases) = &outcome.cases {
            cases_section(&mut text, &outcome.report.cell, cases);
        }
    }

    if !listed.is_empty() {
        text.push_str("\n## Listed misses\n\n");
        for line in listed {
            let _ = writeln!(text, "- {line}");
        }
    }

    // COST
    text.push_str("\n## Cost\n\n| cell | ngspice jobs | Monte Carlo ngspice seconds |\n|---|---|---|\n");
    for outcome in outcomes {
        let _ = writeln!(text, "| {} | {} | {:.0} |", outcome.report.cell, outcome.report.jobs, outcome.report.monte_carlo_seconds);
    }
    text
}

fn cell_section(text: &mut String, outcome: &super::Outcome) {
    let report = &outcome.report;
    let _ = writeln!(text, "\n## {}\n\n### Fit depths\n", short(&report.cell));
    text.push_str("| depth | input | mean (ps) | sigma (ps) | fitted mean (ps) | fitted sigma (ps) | OpenSTA nominal (ps) |\n|---|---|---|---|---|---|---|\n");
    for (edge, stats) in report.fit_stats.iter().enumerate() {
        for point in stats {
            let n = point.depth as f64;
            let sta = report.sta[edge].get(point.depth - 1).copied().unwrap_or(f64::NAN);
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} |",
                point.depth,
                EDGES[edge],
                ps(point.mean),
                ps(point.sigma),
                ps(report.mean_fit[edge].at(n)),
                ps(report.sigma_fit[edge].sigma(n)),
                ps(sta)
            );
        }
    }
    for (edge, name) in EDGES.iter().enumerate() {
        let _ = writeln!(
            text,
            "\nFrom a {name} input: mean = {:.3} ps N + {:.3} ps, and sigma^2 = a N + b N^2 with a = {:.4} ps^2 and b = {:.4} ps^2. OpenSTA's \
             nominal delay of depth 1 is {} ps against ngspice's {} ps.",
            report.mean_fit[edge].slope * 1e12,
            report.mean_fit[edge].intercept * 1e12,
            report.sigma_fit[edge].a * 1e24,
            report.sigma_fit[edge].b * 1e24,
            ps(report.depth_one[edge].0),
            ps(report.depth_one[edge].1)
        );
    }

    text.push_str("\n### Derates\n\n| depth | early | late |\n|---|---|---|\n");
    for (index, (early, late)) in report.early.iter().zip(&report.late).enumerate() {
        let _ = writeln!(text, "| {} | {early:.4} | {late:.4} |", index + 1);
    }

    text.push_str(
        "\n### Check in OpenSTA\n\nOpenSTA times the check chain with the derate script, whose endpoints are the taps after stages 3 and \
         12. The late arrival must be at least ngspice's mean plus 3 sigma and at most 10 % above it, and the early arrival at most \
         the mean less 3 sigma and at most 10 % below it.\n\n",
    );
    bound_table(text, &report.checks, depth_label);
    for line in &outcome.misses {
        let _ = writeln!(text, "\n{line}");
    }
}

fn cases_section(text: &mut String, cell: &str, cases: &super::Cases) {
    if !cases.shared_script.is_empty() {
        let _ = writeln!(
            text,
            "\n## Shared instance\n\nOne {} (s1) drives a short path of 2 stages and a long path of 16, each over its own copy of the wire, \
             in a deck of its own with {} samples from its own seeds. The script gives each instance the depth of the shortest path \
             through it, so s1 takes depth {}. Both paths are held to the bound.\n",
            short(cell),
            cases.shared_script.first().map(|row| row.stats.samples).unwrap_or(0),
            cases.shared_depths.get("s1").copied().unwrap_or(0)
        );
        bound_table(text, &cases.shared_script, branch_label);
        text.push_str("\nWith s1 and its net derated by the longest path through them (depth 16), the short path comes out as follows.\n\n");
        bound_table(text, &cases.shared_longest, branch_label);
        if !cases.shared_paths.is_empty() {
            text.push_str("\nRetimed by `sard aocv --paths`, each endpoint's path takes the derate of its own depth.\n\n");
            bound_table(text, &cases.shared_paths, branch_label);
        }
    }

    if !cases.tapped_script.is_empty() {
        text.push_str(
            "\n## Tapped chain\n\nEvery stage output of the check chain is also captured, so stage k lies on a path of depth k and the \
             script derates it at depth k. The script's figures are reported at every endpoint. The depth 3 and 12 endpoints retimed \
             by their own paths are held to the bound, and the others are reported.\n\n",
        );
        bound_table(text, &cases.tapped_script, depth_label);
        if !cases.tapped_paths.is_empty() {
            text.push_str("\nRetimed by `sard aocv --paths`, the path to each endpoint takes the derate of its own depth.\n\n");
            bound_table(text, &cases.tapped_paths, depth_label);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::aocv::{InputEdge, StageCell};

    #[test]
    fn margins_are_against_the_three_sigma_delays() {
        let stats = DepthStats { depth: 3, mean: 300e-12, sigma: 10e-12, samples: 200 };
        let report = Outcome {
            cell: "clkinv_8".into(),
            samples: 200,
            fit_stats: [vec![DepthStats { depth: 1, ..stats }], vec![]],
            mean_fit: [Line { slope: 100e-12, intercept: 0.0 }; 2],
            sigma_fit: [SigmaFit { a: 1e-22, b: 0.0 }; 2],
            sta: [vec![95e-12], vec![95e-12]],
            depth_one: [(95e-12, 96e-12); 2],
            early: vec![0.9],
            late: vec![1.1],
            checks: vec![Bounded { chain: Chain::Check, depth: 3, edge: InputEdge::Rise, stats, early: 261e-12, late: 341e-12, error: None }],
            monte_carlo_seconds: 10.0,
            jobs: 9,
        };
        let stage_cell = StageCell { name: "sky130_fd_sc_hd__a221oi_2".into(), input: "A1".into(), output: "Y".into(), ties: vec![("A2".into(), true), ("B1".into(), false)] };
        let outcome = crate::aocv::Outcome { stage_cell, report, cases: None, misses: vec![] };
        let text = render(&Run { command: "sard aocv", commit: "abc", corner: "tt_025C_1v80" }, &[outcome], &[]);
        // 261 against 270 ps is -3.3 %, and 341 against 330 ps +3.3 %
        assert!(text.contains("| depth 3 | rise | 270.00 | 261.00 | -3.3 % | 330.00 | 341.00 | +3.3 % | within |"), "{text}");
        assert!(text.contains("| 1 | rise | 300.00 | 10.00 | 100.00 | 10.00 | 95.00 |"), "{text}");
        assert!(text.contains("| clkinv_8 | A1 | A2=1, B1=0 | within | written |"), "{text}");
    }
}
