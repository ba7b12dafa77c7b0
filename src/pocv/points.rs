use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;
use std::path::Path;

/// A point of a timing group at which its sigma tables are read and compared with the Monte
/// Carlo of the same point.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ListedPoint {
    /// short cell name
    pub cell: String,
    pub input: String,
    pub output: String,
    pub slew_ns: f64,
    pub load_pf: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    point: Vec<ListedPoint>,
}

pub fn parse(text: &str) -> Result<Vec<ListedPoint>> {
    let file: File = toml::from_str(text).context("garbled table of points")?;
    for (index, point) in file.point.iter().enumerate() {
        ensure!(point.slew_ns > 0.0 && point.slew_ns.is_finite(), "point {index} of {}: slew {} ns", point.cell, point.slew_ns);
        ensure!(point.load_pf > 0.0 && point.load_pf.is_finite(), "point {index} of {}: load {} pF", point.cell, point.load_pf);
        if file.point[..index].contains(point) {
            bail!("point {index} of {} is given twice", point.cell);
        }
    }
    Ok(file.point)
}

pub fn read(path: &Path) -> Result<Vec<ListedPoint>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("no table of points {}", path.display()))?;
    parse(&text).with_context(|| format!("table of points {}", path.display()))
}

/// The listed points of one timing group, in library units, each of which must lie inside the
/// group's delay table, because a sigma table is not read past its ends.
pub fn of_group(points: &[ListedPoint], cell: &str, input: &str, output: &str, slews: &[f64], loads: &[f64], time_unit_s: f64, load_unit_f: f64) -> Result<Vec<(f64, f64)>> {
    let short = cell.rsplit("__").next().unwrap_or(cell);
    let mut found = Vec::new();
    for point in points.iter().filter(|point| point.cell == short && point.input == input && point.output == output) {
        let (slew, load) = (point.slew_ns * 1e-9 / time_unit_s, point.load_pf * 1e-12 / load_unit_f);
        let inside = |value: f64, axis: &[f64]| axis.first().is_some_and(|first| value >= *first) && axis.last().is_some_and(|last| value <= *last);
        ensure!(inside(slew, slews) && inside(load, loads), "the point of {short} {input} to {output} at {} ns and {} pF lies outside its table", point.slew_ns, point.load_pf);
        found.push((slew, load));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    const ONE: &str = "[[point]]\ncell = \"clkinv_8\"\ninput = \"A\"\noutput = \"Y\"\nslew_ns = 0.15\nload_pf = 0.05\n";

    #[test]
    fn a_point_of_one_group_in_library_units() {
        let points = parse(ONE).unwrap();
        let found = of_group(&points, "sky130_fd_sc_hd__clkinv_8", "A", "Y", &[0.01, 1.5], &[0.0005, 1.38], 1e-9, 1e-12).unwrap();
        assert_eq!(found.len(), 1);
        assert!((found[0].0 - 0.15).abs() < 1e-12 && (found[0].1 - 0.05).abs() < 1e-12);
        assert!(of_group(&points, "sky130_fd_sc_hd__clkinv_8", "A", "Z", &[0.01, 1.5], &[0.0005, 1.38], 1e-9, 1e-12).unwrap().is_empty());
        assert!(of_group(&points, "sky130_fd_sc_hd__a221oi_2", "A", "Y", &[0.01, 1.5], &[0.0005, 1.38], 1e-9, 1e-12).unwrap().is_empty());
    }

    #[test]
    fn a_point_past_its_table_or_a_garbled_table_fails() {
        let points = parse(ONE).unwrap();
        assert!(of_group(&points, "sky130_fd_sc_hd__clkinv_8", "A", "Y", &[0.01, 0.1], &[0.0005, 1.38], 1e-9, 1e-12).is_err());
        // on the last slew of the table, and just past it
        assert!(of_group(&points, "sky130_fd_sc_hd__clkinv_8", "A", "Y", &[0.01, 0.150001], &[0.0005, 1.38], 1e-9, 1e-12).is_ok());
        assert!(of_group(&points, "sky130_fd_sc_hd__clkinv_8", "A", "Y", &[0.01, 0.149999], &[0.0005, 1.38], 1e-9, 1e-12).is_err());
        assert!(of_group(&points, "sky130_fd_sc_hd__clkinv_8", "A", "Y", &[0.01, 1.5], &[0.06, 1.38], 1e-9, 1e-12).is_err());
        assert!(parse(&ONE.replace("0.15", "-0.15")).is_err());
        assert!(parse(&ONE.replace("load_pf = 0.05\n", "")).is_err());
        assert!(parse(&format!("{ONE}{ONE}")).is_err());
        assert!(parse(&ONE.replace("slew_ns", "slew")).is_err());
    }
}
