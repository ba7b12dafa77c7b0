use crate::pocv::sigma::sample_sigma;
use crate::wires::fit::{Line, fit_line};
use anyhow::{Context, Result, bail, ensure};
use nalgebra::{Matrix2, Vector2};

/// Standard errors added to mean plus 3 sigma at the confidence limit.
pub const CONFIDENCE_SE: f64 = 2.5;
/// Sigmas of the bound.
pub const SIGMAS: f64 = 3.0;
/// Derates hold at this depth beyond it.
pub const DEEPEST: usize = 16;
/// OpenSTA's derated arrival may lie this far outside ngspice's 3-sigma delay, and no further.
pub const BOUND_MARGIN: f64 = 0.10;

/// OpenSTA's nominal delay of one stage against ngspice's, so that a wrong SPEF or Liberty cannot
/// hide inside a derate.
pub const DEPTH_ONE_AGREEMENT: f64 = 0.05;

pub fn depth_one_agrees(sta: f64, spice: f64) -> Result<()> {
    ensure!(sta.is_finite() && spice.is_finite() && spice > 0.0, "cannot compare OpenSTA's {sta} s with ngspice's {spice} s");
    let error = (sta - spice) / spice;
    ensure!(error.abs() <= DEPTH_ONE_AGREEMENT, "OpenSTA gives {:.2} ps at depth 1 and ngspice {:.2} ps, {:+.1} % (at most 5 %)", sta * 1e12, spice * 1e12, error * 100.0);
    Ok(())
}

/// Mean and sigma of one depth's Monte Carlo delays, seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DepthStats {
    pub depth: usize,
    pub mean: f64,
    pub sigma: f64,
    pub samples: usize,
}

pub fn depth_stats(depth: usize, delays: &[f64]) -> Result<DepthStats> {
    ensure!(depth > 0, "a depth of 0");
    let sigma = sample_sigma(delays).with_context(|| format!("depth {depth}"))?;
    let mean = delays.iter().sum::<f64>() / delays.len() as f64;
    Ok(DepthStats { depth, mean, sigma, samples: delays.len() })
}

/// The variance growth with depth: `sigma_N^2 = a N + b N^2`, the first term from the stages'
/// own variation and the second from what they share.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SigmaFit {
    pub a: f64,
    pub b: f64,
}

impl SigmaFit {
    pub fn sigma(&self, depth: f64) -> f64 {
        (self.a * depth + self.b * depth * depth).max(0.0).sqrt()
    }
}

/// Least squares of the variances over the depths. A fit that gives no positive variance at some
/// depth up to `DEEPEST` fails.
pub fn fit_sigma(points: &[DepthStats]) -> Result<SigmaFit> {
    ensure!(points.len() >= 2, "a sigma fit needs two depths or more, not {}", points.len());
    let mut normal = Matrix2::zeros();
    let mut right = Vector2::zeros();
    for point in points {
        ensure!(point.sigma.is_finite() && point.sigma >= 0.0, "depth {} has a sigma of {}", point.depth, point.sigma);
        let n = point.depth as f64;
        let row = Vector2::new(n, n * n);
        normal += row * row.transpose();
        right += row * point.sigma * point.sigma;
    }
    let solved = normal.lu().solve(&right).context("the sigma fit has no solution")?;
    let fit = SigmaFit { a: solved[0], b: solved[1] };
    for depth in 1..=DEEPEST {
        let variance = fit.a * depth as f64 + fit.b * (depth * depth) as f64;
        if !(variance > 0.0) {
            bail!("the sigma fit a = {:e}, b = {:e} gives a variance of {variance:e} at depth {depth}", fit.a, fit.b);
        }
    }
    Ok(fit)
}

/// The mean as a straight line in depth.
pub fn fit_mean(points: &[DepthStats]) -> Result<Line> {
    let line = fit_line(&points.iter().map(|point| (point.depth as f64, point.mean)).collect::<Vec<_>>())?;
    ensure!(line.slope > 0.0, "the mean delay does not grow with depth (slope {:e} s)", line.slope);
    Ok(line)
}

/// Standard error of mean plus 3 sigma from `samples` normal samples.
pub fn confidence_se(sigma: f64, samples: usize) -> Result<f64> {
    ensure!(samples >= 2 && sigma.is_finite() && sigma >= 0.0, "no standard error from {samples} samples of sigma {sigma}");
    let n = samples as f64;
    Ok((sigma * sigma / n + SIGMAS * SIGMAS * sigma * sigma / (2.0 * (n - 1.0))).sqrt())
}

/// The early and late derates of one depth: ngspice's fitted mean less or plus 3 sigma and 2.5
/// standard errors, over OpenSTA's nominal delay of the same path.
pub fn derates(mean: f64, sigma: f64, samples: usize, sta: f64) -> Result<(f64, f64)> {
    ensure!(sta.is_finite() && sta > 0.0, "OpenSTA's nominal delay is {sta} s");
    ensure!(mean.is_finite() && mean > 0.0, "a mean delay of {mean} s");
    let spread = SIGMAS * sigma + CONFIDENCE_SE * confidence_se(sigma, samples)?;
    let early = (mean - spread) / sta;
    ensure!(early > 0.0, "the early derate {early} is not positive");
    Ok((early, (mean + spread) / sta))
}

/// The derates of every depth from 1 to `DEEPEST`, the worse of the two input edges (the
/// greater late and the smaller early one), held by `envelope`. `sta[edge][depth - 1]` is
/// OpenSTA's nominal delay.
pub fn derate_table(mean: &[Line; 2], sigma: &[SigmaFit; 2], samples: usize, sta: &[Vec<f64>; 2]) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut early = Vec::new();
    let mut late = Vec::new();
    for depth in 1..=DEEPEST {
        let mut pair = (f64::INFINITY, f64::NEG_INFINITY);
        for edge in 0..2 {
            let delay = *sta[edge].get(depth - 1).with_context(|| format!("no OpenSTA delay at depth {depth}"))?;
            let n = depth as f64;
            let (low, high) = derates(mean[edge].at(n), sigma[edge].sigma(n), samples, delay).with_context(|| format!("depth {depth}"))?;
            pair = (pair.0.min(low), pair.1.max(high));
        }
        early.push(pair.0);
        late.push(pair.1);
    }
    Ok(envelope(&early, &late))
}

/// Each instance is derated by the depth of the shortest path through it, which is safe only
/// where a shallower depth is derated at least as far as every deeper one. So each depth takes
/// the least early and the greatest late derate of itself and every deeper depth.
pub fn envelope(early: &[f64], late: &[f64]) -> (Vec<f64>, Vec<f64>) {
    let mut held_early = early.to_vec();
    let mut held_late = late.to_vec();
    for index in (0..early.len().saturating_sub(1)).rev() {
        held_early[index] = held_early[index].min(held_early[index + 1]);
    }
    for index in (0..late.len().saturating_sub(1)).rev() {
        held_late[index] = held_late[index].max(held_late[index + 1]);
    }
    (held_early, held_late)
}

/// OpenSTA's derated arrivals against ngspice's 3-sigma delays of the same path: the late one at
/// least mean plus 3 sigma and at most 10 % above it, the early one at most mean less 3 sigma
/// and at most 10 % below it.
pub fn bound_check(late: f64, early: f64, stats: &DepthStats) -> Result<()> {
    ensure!(late.is_finite() && early.is_finite(), "OpenSTA's arrivals are {late} and {early} s");
    let high = stats.mean + SIGMAS * stats.sigma;
    let low = stats.mean - SIGMAS * stats.sigma;
    let mut misses = Vec::new();
    if late < high {
        misses.push(format!("the late arrival {:.2} ps is below mean plus 3 sigma, {:.2} ps", late * 1e12, high * 1e12));
    }
    if late > high * (1.0 + BOUND_MARGIN) {
        misses.push(format!("the late arrival {:.2} ps is {:+.1} % above mean plus 3 sigma, {:.2} ps (at most 10 %)", late * 1e12, (late / high - 1.0) * 100.0, high * 1e12));
    }
    if early > low {
        misses.push(format!("the early arrival {:.2} ps is above mean less 3 sigma, {:.2} ps", early * 1e12, low * 1e12));
    }
    if early < low * (1.0 - BOUND_MARGIN) {
        misses.push(format!("the early arrival {:.2} ps is {:+.1} % below mean less 3 sigma, {:.2} ps (at most 10 %)", early * 1e12, (early / low - 1.0) * 100.0, low * 1e12));
    }
    if !misses.is_empty() {
        bail!("depth {}: {}", stats.depth, misses.join("; "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn stats(depth: usize, mean: f64, sigma: f64) -> DepthStats {
        DepthStats { depth, mean, sigma, samples: 200 }
    }

    #[test]
    fn the_sigma_fit_finds_a_known_a_and_b_in_both_orders() {
        let (a, b) = (4e-25, 3e-26);
        let mut points: Vec<DepthStats> = [1, 2, 4, 8, 16].iter().map(|&n| stats(n, 1e-11 * n as f64, (a * n as f64 + b * (n * n) as f64).sqrt())).collect();
        let fit = fit_sigma(&points).unwrap();
        assert!((fit.a - a).abs() < 1e-6 * a && (fit.b - b).abs() < 1e-6 * b, "{fit:?}");
        points.reverse();
        assert_eq!(fit_sigma(&points).unwrap(), fit);
        assert!((fit.sigma(3.0) - (3.0 * a + 9.0 * b).sqrt()).abs() < 1e-18);

        // one depth, a lost sigma, or variance that turns negative before depth 16 fails
        assert!(fit_sigma(&points[..1]).is_err());
        points[2].sigma = f64::NAN;
        assert!(fit_sigma(&points).is_err());
        let shrinking: Vec<DepthStats> = [1, 2, 4, 8].iter().map(|&n| stats(n, 1e-11, ((2e-24 * n as f64 - 2e-25 * (n * n) as f64).max(1e-30)).sqrt())).collect();
        assert!(fit_sigma(&shrinking).is_err());
    }

    #[test]
    fn the_mean_fit_is_a_line_and_must_grow() {
        let points: Vec<DepthStats> = [1, 2, 4, 8, 16].iter().map(|&n| stats(n, 2e-12 + 7e-11 * n as f64, 1e-12)).collect();
        let line = fit_mean(&points).unwrap();
        assert!((line.at(12.0) - (2e-12 + 7e-11 * 12.0)).abs() < 1e-20);
        let falling: Vec<DepthStats> = points.iter().map(|point| DepthStats { mean: 1e-9 - point.mean, ..*point }).collect();
        assert!(fit_mean(&falling).is_err());
    }

    #[test]
    fn derates_by_hand_at_one_depth() {
        // sigma 10 ps over 200 samples: SE = 10 sqrt(1/200 + 9/398) = 1.66172 ps, so the spread
        // is 30 + 2.5 x 1.66172 = 34.1543 ps around a 500 ps mean, over a 480 ps nominal delay
        let se = confidence_se(10e-12, 200).unwrap();
        assert!((se - 1.66172e-12).abs() < 1e-17, "{se}");
        let (early, late) = derates(500e-12, 10e-12, 200, 480e-12).unwrap();
        assert!((late - 534.1543e-12 / 480e-12).abs() < 1e-6 && (early - 465.8457e-12 / 480e-12).abs() < 1e-6, "{early} {late}");
        assert!(derates(500e-12, 10e-12, 200, 0.0).is_err() && derates(500e-12, 10e-12, 1, 480e-12).is_err() && derates(50e-12, 30e-12, 200, 480e-12).is_err());
    }

    #[test]
    fn the_table_takes_the_worse_edge_in_both_orders_and_holds_beyond_sixteen() {
        let mean = [Line { slope: 100e-12, intercept: 0.0 }, Line { slope: 110e-12, intercept: 0.0 }];
        let sigma = [SigmaFit { a: 1e-24, b: 0.0 }, SigmaFit { a: 4e-24, b: 0.0 }];
        let sta = [(1..=16).map(|n| 105e-12 * n as f64).collect::<Vec<_>>(), (1..=16).map(|n| 105e-12 * n as f64).collect::<Vec<_>>()];
        let (early, late) = derate_table(&mean, &sigma, 200, &sta).unwrap();
        assert_eq!((early.len(), late.len()), (16, 16));
        // the faster edge gives the early derate and the slower one the late derate
        let (rise_early, _) = derates(100e-12, 1e-12, 200, 105e-12).unwrap();
        let (_, fall_late) = derates(110e-12, 2e-12, 200, 105e-12).unwrap();
        assert!((early[0] - rise_early).abs() < 1e-12 && (late[0] - fall_late).abs() < 1e-12, "{early:?} {late:?}");
        let swapped = derate_table(&[mean[1], mean[0]], &[sigma[1], sigma[0]], 200, &sta).unwrap();
        assert_eq!(swapped, (early, late));
        assert!(derate_table(&mean, &sigma, 200, &[sta[0][..12].to_vec(), sta[1].clone()]).is_err());
    }

    #[test]
    fn the_envelope_holds_each_depth_to_every_deeper_one() {
        // a late derate that grows with depth and an early one that dips
        let (early, late) = envelope(&[0.94, 0.88, 0.93, 0.95], &[1.05, 1.03, 1.11, 1.10]);
        assert_eq!(early, [0.88, 0.88, 0.93, 0.95]);
        assert_eq!(late, [1.11, 1.11, 1.11, 1.10]);
        let (early, late) = envelope(&[0.95, 0.93, 0.88, 0.94], &[1.10, 1.11, 1.03, 1.05]);
        assert_eq!(early, [0.88, 0.88, 0.88, 0.94]);
        assert_eq!(late, [1.11, 1.11, 1.05, 1.05]);
        assert_eq!(envelope(&[], &[]), (vec![], vec![]));
    }

    #[test]
    fn depth_one_just_inside_and_past_in_both_directions() {
        assert!(depth_one_agrees(104.9e-12, 100e-12).is_ok() && depth_one_agrees(95.1e-12, 100e-12).is_ok());
        assert!(depth_one_agrees(105.1e-12, 100e-12).is_err() && depth_one_agrees(94.9e-12, 100e-12).is_err());
        assert!(depth_one_agrees(100e-12, 0.0).is_err() && depth_one_agrees(f64::NAN, 100e-12).is_err());
    }

    #[test]
    fn bound_just_inside_and_past_each_limit() {
        // mean 1000 ps, sigma 20 ps: late from 1060 to 1166 ps, early from 846 to 940 ps
        let depth = stats(12, 1000e-12, 20e-12);
        assert!(bound_check(1060.1e-12, 939.9e-12, &depth).is_ok());
        assert!(bound_check(1165.9e-12, 846.1e-12, &depth).is_ok());
        assert!(bound_check(1059.9e-12, 900e-12, &depth).is_err());
        assert!(bound_check(1166.1e-12, 900e-12, &depth).is_err());
        assert!(bound_check(1100e-12, 940.1e-12, &depth).is_err());
        assert!(bound_check(1100e-12, 845.9e-12, &depth).is_err());
        assert!(bound_check(f64::NAN, 900e-12, &depth).is_err());
        // early and late exchanged miss
        assert!(bound_check(900e-12, 1100e-12, &depth).is_err());
    }
}
