use super::fit::{DepthStats, SigmaFit};
use crate::wires::fit::Line;
use std::fmt::Write;

/// One compared path of the check chain.
#[derive(Debug, Clone)]
pub struct CheckRow {
    pub depth: usize,
    pub edge: &'static str,
    pub stats: DepthStats,
    pub early: f64,
    pub late: f64,
    pub error: Option<String>,
}

/// Everything `sard aocv` found, for the report.
pub struct Outcome {
    pub command: String,
    pub commit: String,
    pub corner: String,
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
    pub checks: Vec<CheckRow>,
    pub monte_carlo_seconds: f64,
    pub jobs: usize,
}

const EDGES: [&str; 2] = ["rise", "fall"];

fn ps(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

pub fn render(outcome: &Outcome) -> String {
    let mut text = format!(
        "# AOCV\n\nWritten by `{}` at commit {}, at {}. Each stage of a chain is clkinv_8 driving the full RC network of the met2_200 \
         wire to the next stage, and a tap after stage N sees the load of the last stage of a chain of depth N. The fit chain of 16 \
         stages is tapped after stages 1, 2, 4, 8 and 16, and the check chain of 12 after stages 3 and 12. Both sit in one deck, \
         driven by one ramp, and each of {} Monte Carlo samples times every tap from a rising and a falling input. The late derate \
         at depth N is (mean + 3 sigma + 2.5 SE) over OpenSTA's nominal delay of the same path, and the early one (mean - 3 sigma \
         - 2.5 SE), where mean and sigma come from the fits below and SE is the standard error of mean plus 3 sigma from {} samples. \
         The derate of each depth is the worse of the two input edges, and beyond 16 the value at 16 holds.\n",
        outcome.command, outcome.commit, outcome.corner, outcome.samples, outcome.samples
    );

    // FIT
    text.push_str("\n## Fit depths\n\n| depth | input | mean (ps) | sigma (ps) | fitted mean (ps) | fitted sigma (ps) | OpenSTA nominal (ps) |\n|---|---|---|---|---|---|---|\n");
    for (edge, stats) in outcome.fit_stats.iter().enumerate() {
        for point in stats {
            let n = point.depth as f64;
            let sta = outcome.sta[edge].get(point.depth - 1).copied().unwrap_or(f64::NAN);
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} |",
                point.depth,
                EDGES[edge],
                ps(point.mean),
                ps(point.sigma),
                ps(outcome.mean_fit[edge].at(n)),
                ps(outcome.sigma_fit[edge].sigma(n)),
                ps(sta)
            );
        }
    }
    for (edge, name) in EDGES.iter().enumerate() {
        let _ = writeln!(
            text,
            "\nFrom a {name} input: mean = {:.3} ps N + {:.3} ps, and sigma^2 = a N + b N^2 with a = {:.4} ps^2 and b = {:.4} ps^2. OpenSTA's \
             nominal delay of depth 1 is {} ps against ngspice's {} ps.",
            outcome.mean_fit[edge].slope * 1e12,
            outcome.mean_fit[edge].intercept * 1e12,
            outcome.sigma_fit[edge].a * 1e24,
            outcome.sigma_fit[edge].b * 1e24,
            ps(outcome.depth_one[edge].0),
            ps(outcome.depth_one[edge].1)
        );
    }

    // DERATES
    text.push_str("\n## Derates\n\n| depth | early | late |\n|---|---|---|\n");
    for (index, (early, late)) in outcome.early.iter().zip(&outcome.late).enumerate() {
        let _ = writeln!(text, "| {} | {early:.4} | {late:.4} |", index + 1);
    }

    // CHECK
    text.push_str(
        "\n## Check in OpenSTA\n\nOpenSTA times the check chain with the derate script. The late arrival must be at least ngspice's mean plus \
         3 sigma and at most 10 % above it, and the early arrival at most the mean less 3 sigma and at most 10 % below it.\n\n\
         | depth | input | mean - 3 sigma (ps) | early arrival (ps) | early margin | mean + 3 sigma (ps) | late arrival (ps) | late margin | verdict |\n\
         |---|---|---|---|---|---|---|---|---|\n",
    );
    for row in &outcome.checks {
        let low = row.stats.mean - 3.0 * row.stats.sigma;
        let high = row.stats.mean + 3.0 * row.stats.sigma;
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:+.1} % | {} | {} | {:+.1} % | {} |",
            row.depth,
            row.edge,
            ps(low),
            ps(row.early),
            (row.early / low - 1.0) * 100.0,
            ps(high),
            ps(row.late),
            (row.late / high - 1.0) * 100.0,
            if row.error.is_none() { "within" } else { "miss" }
        );
    }
    for row in outcome.checks.iter().filter(|row| row.error.is_some()) {
        let _ = writeln!(text, "\n{}", row.error.as_ref().unwrap());
    }
    let _ = writeln!(text, "\n## Cost\n\nThe stage ran {} ngspice jobs, and the Monte Carlo took {:.0} ngspice seconds.", outcome.jobs, outcome.monte_carlo_seconds);
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn margins_are_against_the_three_sigma_delays() {
        let stats = DepthStats { depth: 3, mean: 300e-12, sigma: 10e-12, samples: 200 };
        let outcome = Outcome {
            command: "sard aocv".into(),
            commit: "abc".into(),
            corner: "tt_025C_1v80".into(),
            samples: 200,
            fit_stats: [vec![DepthStats { depth: 1, ..stats }], vec![]],
            mean_fit: [Line { slope: 100e-12, intercept: 0.0 }; 2],
            sigma_fit: [SigmaFit { a: 1e-22, b: 0.0 }; 2],
            sta: [vec![95e-12], vec![95e-12]],
            depth_one: [(95e-12, 96e-12); 2],
            early: vec![0.9],
            late: vec![1.1],
            checks: vec![CheckRow { depth: 3, edge: "rise", stats, early: 261e-12, late: 341e-12, error: None }],
            monte_carlo_seconds: 10.0,
            jobs: 9,
        };
        let text = render(&outcome);
        // 261 against 270 ps is -3.3 %, and 341 against 330 ps +3.3 %
        assert!(text.contains("| 3 | rise | 270.00 | 261.00 | -3.3 % | 330.00 | 341.00 | +3.3 % | within |"), "{text}");
        assert!(text.contains("| 1 | rise | 300.00 | 10.00 | 100.00 | 10.00 | 95.00 |"), "{text}");
    }
}
