use anyhow::{Result, bail};

/// A table in library units: `values[slew][load]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

// INTERPOLATION

/// Bilinear on the index values, as OpenSTA reads a table, with no extrapolation.
pub fn interpolate(table: &Table, slew: f64, load: f64) -> Result<f64> {
    check_table(table)?;
    let i = interval(&table.slews, slew, "slew")?;
    let j = interval(&table.loads, load, "load")?;
    let ds = (slew - table.slews[i]) / (table.slews[i + 1] - table.slews[i]);
    let dl = (load - table.loads[j]) / (table.loads[j + 1] - table.loads[j]);
    let v = &table.values;
    Ok((1.0 - ds) * (1.0 - dl) * v[i][j]
        + ds * (1.0 - dl) * v[i + 1][j]
        + ds * dl * v[i + 1][j + 1]
        + (1.0 - ds) * dl * v[i][j + 1])
}

// An inner grid point starts the interval above it and the last point ends the last interval,
// which is where OpenSTA looks them up.
fn interval(axis: &[f64], value: f64, name: &str) -> Result<usize> {
    let last = axis.len() - 1;
    if !value.is_finite() || value < axis[0] || value > axis[last] {
        bail!("{name} {value} is outside the {name} axis {} to {}, and tables are not extrapolated", axis[0], axis[last]);
    }
    Ok(axis[1..last].partition_point(|&point| point <= value))
}

// CHECKS

pub fn check_table(table: &Table) -> Result<()> {
    check_axis(&table.slews, "slew")?;
    check_axis(&table.loads, "load")?;
    check_grid(&table.values, table.slews.len(), table.loads.len(), "table values")
}

pub fn check_axis(axis: &[f64], name: &str) -> Result<()> {
    if axis.len() < 2 {
        bail!("the {name} axis has {} points, and a table needs at least 2", axis.len());
    }
    if let Some(k) = axis.iter().position(|point| !point.is_finite()) {
        bail!("{name} index {k} is {}", axis[k]);
    }
    if let Some(k) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!("the {name} axis does not rise from index {k} ({}) to index {} ({})", axis[k], k + 1, axis[k + 1]);
    }
    Ok(())
}

pub fn check_grid(rows: &[Vec<f64>], count: usize, length: usize, name: &str) -> Result<()> {
    if rows.len() != count {
        bail!("{name} have {} rows, not {count}", rows.len());
    }
    for (i, row) in rows.iter().enumerate() {
        if row.len() != length {
            bail!("{name}: row {i} has {} values, not {length}", row.len());
        }
        if let Some(j) = row.iter().position(|value| !value.is_finite()) {
            bail!("{name}: value [{i}][{j}] is {}", row[j]);
        }
    }
    Ok(())
}

/// Linear interpolation along an axis, with no extrapolation.
pub fn interpolate_axis(axis: &[f64], values: &[f64], at: f64) -> Result<f64> {
    if axis.len() < 2 || axis.len() != values.len() {
        bail!("an axis of {} points with {} values cannot be interpolated", axis.len(), values.len());
    }
    let table = Table { slews: axis.to_vec(), loads: vec![0.0, 1.0], values: values.iter().map(|value| vec![*value, *value]).collect() };
    interpolate(&table, at, 0.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    // 1 + 2s + 3l + 5sl, with 1 added at the inner point (2, 3)
    fn bumped() -> Table {
        Table {
            slews: vec![1.0, 2.0, 4.0],
            loads: vec![1.0, 3.0, 4.0],
            values: vec![vec![11.0, 27.0, 35.0], vec![18.0, 45.0, 57.0], vec![32.0, 78.0, 101.0]],
        }
    }

    #[test]
    fn interpolation_in_first_intervals_of_both_axes() {
        // weights 0.75 0.25 on slew, 0.25 0.75 on load; 26.625 bilinear plus 0.1875 of the bump
        assert_eq!(interpolate(&bumped(), 1.25, 2.5).unwrap(), 26.8125);
    }

    #[test]
    fn interpolation_in_last_intervals_of_both_axes() {
        // weights 0.25 0.75 on slew, 0.75 0.25 on load; 74.625 bilinear plus 0.1875 of the bump
        assert_eq!(interpolate(&bumped(), 3.5, 3.25).unwrap(), 74.8125);
    }

    #[test]
    fn interpolation_is_exact_at_grid_points() {
        let table = bumped();
        for (i, &slew) in table.slews.iter().enumerate() {
            for (j, &load) in table.loads.iter().enumerate() {
                assert_eq!(interpolate(&table, slew, load).unwrap(), table.values[i][j]);
            }
        }
    }

    #[test]
    fn interpolation_outside_the_axes_fails() {
        let table = bumped();
        assert!(interpolate(&table, 0.99, 2.0).is_err());
        assert!(interpolate(&table, 4.01, 2.0).is_err());
        assert!(interpolate(&table, 2.0, 0.99).is_err());
        assert!(interpolate(&table, 2.0, 4.01).is_err());
        assert!(interpolate(&table, f64::NAN, 2.0).is_err());
    }

    #[test]
    fn interpolation_on_a_non_rising_axis_fails() {
        let mut table = bumped();
        table.slews = vec![1.0, 2.0, 2.0];
        assert!(interpolate(&table, 1.5, 2.0).is_err());
        table.slews = vec![1.0, 4.0, 2.0];
        assert!(interpolate(&table, 1.5, 2.0).is_err());
        let mut table = bumped();
        table.loads = vec![4.0, 3.0, 1.0];
        assert!(interpolate(&table, 1.5, 2.0).is_err());
    }

    #[test]
    fn interpolation_on_a_single_point_axis_fails() {
        let table = Table { slews: vec![1.0], loads: vec![1.0, 3.0], values: vec![vec![11.0, 27.0]] };
        assert!(interpolate(&table, 1.0, 2.0).is_err());
    }

    #[test]
    fn interpolation_on_a_wrong_shape_fails() {
        let mut table = bumped();
        table.values[1].pop();
        assert!(interpolate(&table, 1.5, 2.0).is_err());
        let mut table = bumped();
        table.values.pop();
        assert!(interpolate(&table, 1.5, 2.0).is_err());
    }

    #[test]
    fn interpolation_on_a_nan_fails() {
        let mut table = bumped();
        table.values[2][2] = f64::NAN;
        assert!(interpolate(&table, 1.5, 2.0).is_err());
        let mut table = bumped();
        table.loads[0] = f64::NAN;
        assert!(interpolate(&table, 1.5, 2.0).is_err());
    }

    #[test]
    fn interpolation_along_one_axis() {
        assert!((interpolate_axis(&[0.0, 1.0, 3.0], &[1.0, 2.0, 6.0], 2.0).unwrap() - 4.0).abs() < 1e-12);
        assert!((interpolate_axis(&[0.0, 1.0, 3.0], &[1.0, 2.0, 6.0], 0.25).unwrap() - 1.25).abs() < 1e-12);
        assert!(interpolate_axis(&[0.0, 1.0, 3.0], &[1.0, 2.0, 6.0], 3.5).is_err());
        assert!(interpolate_axis(&[0.0, 1.0], &[1.0], 0.5).is_err());
    }
}
