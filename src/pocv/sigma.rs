use anyhow::{Result, bail, ensure};

/// The sensitivity sigma against the Monte Carlo sigma: 10 % or 0.5 ps, whichever is larger.
pub const RELATIVE_BOUND: f64 = 0.10;
pub const ABSOLUTE_BOUND_S: f64 = 0.5e-12;
/// The sum of the per-device sensitivities against a shift of every device together.
pub const COMMON_SHIFT_BOUND: f64 = 0.05;

/// One device's delay change over plus and minus one standard deviation of a parameter, halved:
/// the secant sensitivity times the standard deviation, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Swing {
    pub plus: f64,
    pub minus: f64,
}

impl Swing {
    pub fn half(&self) -> Result<f64> {
        ensure!(self.plus.is_finite() && self.minus.is_finite(), "a perturbed run gave {} and {}", self.plus, self.minus);
        Ok((self.plus - self.minus) / 2.0)
    }
}

/// Root sum of squares of the per-device terms.
pub fn sensitivity_sigma(terms: &[f64]) -> Result<f64> {
    ensure!(!terms.is_empty(), "no device term to combine");
    ensure!(terms.iter().all(|term| term.is_finite()), "a device term is not a number");
    Ok(terms.iter().map(|term| term * term).sum::<f64>().sqrt())
}

/// Standard deviation of the samples, with n - 1.
pub fn sample_sigma(samples: &[f64]) -> Result<f64> {
    ensure!(samples.len() >= 2, "a sigma needs two samples or more, not {}", samples.len());
    ensure!(samples.iter().all(|sample| sample.is_finite()), "a sample is not a number");
    let mean = samples.iter().sum::<f64>() / samples.len() as f64;
    let square = samples.iter().map(|sample| (sample - mean).powi(2)).sum::<f64>();
    Ok((square / (samples.len() - 1) as f64).sqrt())
}

/// The sensitivity sigma within 10 % or 0.5 ps of the Monte Carlo sigma; a miss is an error
/// that gives both figures.
pub fn sigma_agrees(sensitivity: f64, monte_carlo: f64) -> Result<()> {
    if !(sensitivity.is_finite() && monte_carlo.is_finite() && sensitivity >= 0.0 && monte_carlo > 0.0) {
        bail!("cannot compare a sensitivity sigma of {sensitivity} s with a Monte Carlo sigma of {monte_carlo} s");
    }
    let bound = (RELATIVE_BOUND * monte_carlo).max(ABSOLUTE_BOUND_S);
    if (sensitivity - monte_carlo).abs() > bound {
        bail!(
            "sensitivity sigma {:.3} ps against Monte Carlo {:.3} ps, {:+.1} % (at most 10 % or 0.5 ps)",
            sensitivity * 1e12,
            monte_carlo * 1e12,
            (sensitivity - monte_carlo) / monte_carlo * 100.0
        );
    }
    Ok(())
}

/// The sum of the per-device swings against the swing of every device moved together, within 5 %.
pub fn common_shift_agrees(per_device: &[f64], together: f64) -> Result<()> {
    ensure!(!per_device.is_empty(), "no device swing to add up");
    let sum: f64 = per_device.iter().sum();
    if !(sum.is_finite() && together.is_finite() && together != 0.0) {
        bail!("cannot compare the summed swing {sum} s with the common one {together} s");
    }
    let error = (sum - together) / together;
    if error.abs() > COMMON_SHIFT_BOUND {
        bail!(
            "per-device swings add up to {:.4} ps where every device moved together gives {:.4} ps, {:+.1} % (at most 5 %)",
            sum * 1e12,
            together * 1e12,
            error * 100.0
        );
    }
    Ok(())
}

/// The linear model's delay change for one drawn sample: each device's swing over its standard
/// deviation times the drawn deviation.
pub fn paired_change(swings: &[f64], sigmas: &[f64], deviations: &[f64]) -> Result<f64> {
    ensure!(swings.len() == sigmas.len() && sigmas.len() == deviations.len(), "swings, sigmas and deviations differ in count");
    let mut change = 0.0;
    for ((swing, sigma), deviation) in swings.iter().zip(sigmas).zip(deviations) {
        ensure!(*sigma > 0.0 && deviation.is_finite() && swing.is_finite(), "a device has sigma {sigma}, deviation {deviation} and swing {swing}");
        change += swing / sigma * deviation;
    }
    Ok(change)
}

/// `count` points from `low` to `high` in equal ratios.
pub fn geometric_axis(low: f64, high: f64, count: usize) -> Result<Vec<f64>> {
    ensure!(low > 0.0 && high > low && count >= 2, "no geometric axis of {count} points from {low} to {high}");
    let ratio = (high / low).powf(1.0 / (count - 1) as f64);
    let mut axis: Vec<f64> = (0..count).map(|index| low * ratio.powi(index as i32)).collect();
    axis[count - 1] = high;
    Ok(axis)
}

/// The geometric middle of the last interval of an axis.
pub fn last_interval_middle(axis: &[f64]) -> Result<f64> {
    let [.., before, last] = axis else { bail!("an axis of {} points has no interval", axis.len()) };
    ensure!(*before > 0.0 && last > before, "the last interval {before} to {last} is not a rising positive pair");
    Ok((before * last).sqrt())
}

/// The geometric middle of the first interval of an axis.
pub fn first_interval_middle(axis: &[f64]) -> Result<f64> {
    let [first, second, ..] = axis else { bail!("an axis of {} points has no interval", axis.len()) };
    ensure!(*first > 0.0 && second > first, "the first interval {first} to {second} is not a rising positive pair");
    Ok((first * second).sqrt())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn three_devices_by_hand_in_both_orders() {
        // 3, 4 and 12 fs give 13 fs
        let forward = sensitivity_sigma(&[3e-15, 4e-15, 12e-15]).unwrap();
        let backward = sensitivity_sigma(&[12e-15, -4e-15, 3e-15]).unwrap();
        assert!((forward - 13e-15).abs() < 1e-27 && (backward - 13e-15).abs() < 1e-27);
        assert!(sensitivity_sigma(&[]).is_err());
        assert!(sensitivity_sigma(&[1e-15, f64::NAN]).is_err());
    }

    #[test]
    fn swing_is_half_the_secant() {
        assert!((Swing { plus: 10e-12, minus: 6e-12 }.half().unwrap() - 2e-12).abs() < 1e-24);
        assert!((Swing { plus: 6e-12, minus: 10e-12 }.half().unwrap() + 2e-12).abs() < 1e-24);
        assert!(Swing { plus: f64::NAN, minus: 1.0 }.half().is_err());
    }

    #[test]
    fn sample_sigma_by_hand() {
        // 2, 4, 4, 4, 5, 5, 7, 9: mean 5, squares 32, over 7
        let samples = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0];
        assert!((sample_sigma(&samples).unwrap() - (32.0f64 / 7.0).sqrt()).abs() < 1e-12);
        assert!(sample_sigma(&[1.0]).is_err());
        assert!(sample_sigma(&[1.0, f64::INFINITY]).is_err());
    }

    #[test]
    fn sigma_bound_just_inside_and_past_in_both_directions() {
        // 10 % is the larger bound at 10 ps, 0.5 ps at 2 ps
        assert!(sigma_agrees(10.99e-12, 10e-12).is_ok() && sigma_agrees(9.01e-12, 10e-12).is_ok());
        assert!(sigma_agrees(11.01e-12, 10e-12).is_err() && sigma_agrees(8.99e-12, 10e-12).is_err());
        assert!(sigma_agrees(2.49e-12, 2e-12).is_ok() && sigma_agrees(1.51e-12, 2e-12).is_ok());
        assert!(sigma_agrees(2.51e-12, 2e-12).is_err() && sigma_agrees(1.49e-12, 2e-12).is_err());
        assert!(sigma_agrees(f64::NAN, 2e-12).is_err() && sigma_agrees(1e-12, 0.0).is_err());
    }

    #[test]
    fn common_shift_just_inside_and_past_in_both_directions() {
        assert!(common_shift_agrees(&[0.5e-12, 0.549e-12], 1e-12).is_ok());
        assert!(common_shift_agrees(&[0.5e-12, 0.551e-12], 1e-12).is_err());
        assert!(common_shift_agrees(&[0.5e-12, 0.451e-12], 1e-12).is_ok());
        assert!(common_shift_agrees(&[0.5e-12, 0.449e-12], 1e-12).is_err());
        // one device type missing from the sum
        assert!(common_shift_agrees(&[0.1e-12], 1e-12).is_err());
        assert!(common_shift_agrees(&[], 1e-12).is_err() && common_shift_agrees(&[1e-12], 0.0).is_err());
    }

    #[test]
    fn paired_change_by_hand() {
        // swings of 2 and -1 ps at sigmas of 10 and 20 mV, drawn at 5 and 40 mV: 1 - 2 = -1 ps
        let change = paired_change(&[2e-12, -1e-12], &[0.01, 0.02], &[0.005, 0.04]).unwrap();
        assert!((change + 1e-12).abs() < 1e-24);
        assert!(paired_change(&[2e-12], &[0.01, 0.02], &[0.005, 0.04]).is_err());
        assert!(paired_change(&[2e-12], &[0.0], &[0.005]).is_err());
    }

    #[test]
    fn axes_and_the_last_interval() {
        let axis = geometric_axis(0.01, 1.5, 4).unwrap();
        assert!((axis[1] - 0.0531329).abs() < 1e-6 && (axis[2] - 0.282311).abs() < 1e-5 && axis[3] == 1.5);
        assert!((last_interval_middle(&axis).unwrap() - (0.2823108f64 * 1.5).sqrt()).abs() < 1e-5);
        assert!(geometric_axis(0.0, 1.0, 4).is_err() && geometric_axis(1.0, 1.0, 4).is_err());
        assert!(last_interval_middle(&[1.0]).is_err() && last_interval_middle(&[2.0, 1.0]).is_err());
        assert!((first_interval_middle(&axis).unwrap() - (0.01f64 * 0.0531329).sqrt()).abs() < 1e-6);
        assert!(first_interval_middle(&[1.0]).is_err() && first_interval_middle(&[2.0, 1.0, 3.0]).is_err());
    }
}
