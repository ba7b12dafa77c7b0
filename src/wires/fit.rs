use super::reduce::{Moments, Pi, pi, uniform_moments};
use anyhow::{Context, Result, bail};
use nalgebra::{DMatrix, DVector};

/// A straight line in length: value = slope * um + intercept.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub slope: f64,
    pub intercept: f64,
}

impl Line {
    pub fn at(&self, um: f64) -> f64 {
        self.slope * um + self.intercept
    }
}

/// Least squares over (length, value) points, keeping the intercept for the pins and via stacks.
pub fn fit_line(points: &[(f64, f64)]) -> Result<Line> {
    if points.iter().any(|(x, y)| !x.is_finite() || !y.is_finite()) {
        bail!("a fit point is not a number");
    }
    let mut lengths: Vec<f64> = points.iter().map(|(x, _)| *x).collect();
    lengths.sort_by(f64::total_cmp);
    lengths.dedup();
    if lengths.len() < 2 {
        bail!("a fit needs at least two lengths, not {}", lengths.len());
    }
    let design = DMatrix::from_fn(points.len(), 2, |row, column| if column == 0 { points[row].0 } else { 1.0 });
    let values = DVector::from_iterator(points.len(), points.iter().map(|(_, y)| *y));
    let solved = (design.transpose() * &design).lu().solve(&(design.transpose() * values)).context("the fit has no solution")?;
    Ok(Line { slope: solved[0], intercept: solved[1] })
}

/// The resistance and capacitance a ladder's moments give to the uniform line with the same first
/// two moments: C = y1, R = -3 y2 / y1^2.
pub fn line_values(moments: &Moments) -> (f64, f64) {
    (-3.0 * moments.y2 / (moments.y1 * moments.y1), moments.y1)
}

/// One layer's fit: resistance and capacitance against length.
#[derive(Debug, Clone, PartialEq)]
pub struct LayerFit {
    pub layer: String,
    pub ohms: Line,
    pub farads: Line,
}

impl LayerFit {
    /// The pi of a wire of this length, from the uniform line of the fitted values.
    pub fn pi_at(&self, um: f64) -> Result<Pi> {
        let (ohms, farads) = (self.ohms.at(um), self.farads.at(um));
        if !(ohms > 0.0 && farads > 0.0) {
            bail!("the {} fit gives {ohms} ohm and {farads} F at {um} um", self.layer);
        }
        pi(&uniform_moments(ohms, farads))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unequal_points_in_both_orders_give_one_line() {
        // 0.9 ohm/um and 12 ohm, with the middle point 1 ohm off either way
        let points = vec![(50.0, 57.0), (100.0, 103.0), (200.0, 192.0)];
        let forward = fit_line(&points).unwrap();
        let mut reversed = points.clone();
        reversed.reverse();
        let backward = fit_line(&reversed).unwrap();
        assert!((forward.slope - backward.slope).abs() < 1e-12 && (forward.intercept - backward.intercept).abs() < 1e-9);
        // by hand: mean x 116.667, mean y 117.333; slope = sum dx dy / sum dx^2 = 10483.33 / 11666.67
        // = 0.898571, intercept = 117.333 - 0.898571 * 116.667 = 12.5
        assert!((forward.slope - 0.898571).abs() < 1e-6 && (forward.intercept - 12.5).abs() < 1e-6, "{forward:?}");
        assert!((forward.at(116.666666667) - 117.333333333).abs() < 1e-6);
    }

    #[test]
    fn too_few_lengths_or_a_garbled_value_fail() {
        assert!(fit_line(&[(50.0, 1.0)]).is_err());
        assert!(fit_line(&[(50.0, 1.0), (50.0, 2.0)]).is_err());
        assert!(fit_line(&[(50.0, 1.0), (100.0, f64::NAN)]).is_err());
        assert!(fit_line(&[]).is_err());
    }

    #[test]
    fn the_line_values_of_a_uniform_line_are_its_own() {
        let (ohms, farads) = line_values(&uniform_moments(1000.0, 100e-15));
        assert!((ohms - 1000.0).abs() < 1e-9 && (farads - 100e-15).abs() < 1e-27);
        let fit = LayerFit { layer: "met1".into(), ohms: Line { slope: 1.0, intercept: 0.0 }, farads: Line { slope: 1e-16, intercept: 0.0 } };
        let model = fit.pi_at(1000.0).unwrap();
        assert!((model.ohms - 480.0).abs() < 1e-9);
        assert!(fit.pi_at(-5.0).is_err());
    }
}
