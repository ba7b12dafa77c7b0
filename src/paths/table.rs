use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

/// The wire of every stage of a path.
#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub layer: String,
    pub length_um: f64,
    pub sections: usize,
}

/// One timed path: a pre-driver of the stage cell from the input port, then `stages` cells, each
/// driving a uniform ladder of the fitted wire line (or, with no layer given, no wire) to the next
/// cell and to `side_receivers` more cells at its far end, and a last cell whose output is the
/// path end. Every cell's other inputs are tied to the levels of `sides`.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathCase {
    pub name: String,
    /// short cell name of every cell of the path
    pub cell: String,
    pub input: String,
    pub output: String,
    /// the level of each other input of the cell
    #[serde(default)]
    pub sides: BTreeMap<String, bool>,
    pub stages: usize,
    #[serde(default)]
    pub layer: Option<String>,
    #[serde(default)]
    pub length_um: Option<f64>,
    #[serde(default)]
    pub sections: Option<usize>,
    #[serde(default)]
    pub side_receivers: usize,
    /// load on the output of each side receiver
    #[serde(default)]
    pub side_load_ff: f64,
    /// load on the path end
    pub end_load_ff: f64,
    /// slew at the input port, between the library's slew thresholds
    pub input_slew_ns: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    path: Vec<PathCase>,
}

fn plain(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

impl PathCase {
    pub fn check(&self) -> Result<()> {
        ensure!(plain(&self.name), "path name '{}' is not a plain identifier", self.name);
        for (what, name) in [("cell", &self.cell), ("input", &self.input), ("output", &self.output)] {
            ensure!(plain(name), "path {}: {what} '{name}' is not a plain identifier", self.name);
        }
        for pin in self.sides.keys() {
            ensure!(plain(pin) && *pin != self.input && *pin != self.output, "path {}: side input '{pin}'", self.name);
        }
        ensure!(self.stages >= 1, "path {} has no stage", self.name);
        if let Some(wire) = self.wire()? {
            ensure!(wire.sections >= 1, "path {}: a ladder needs at least one section", self.name);
            ensure!(wire.layer == "met1" || wire.layer == "met2", "path {}: layer {} is neither met1 nor met2", self.name, wire.layer);
            ensure!(wire.length_um > 0.0 && wire.length_um.is_finite(), "path {}: wire length {} um", self.name, wire.length_um);
        }
        for (what, value) in [("side load", self.side_load_ff), ("end load", self.end_load_ff)] {
            ensure!(value >= 0.0 && value.is_finite(), "path {}: {what} {value} fF", self.name);
        }
        ensure!(self.input_slew_ns > 0.0 && self.input_slew_ns.is_finite(), "path {}: input slew {} ns", self.name, self.input_slew_ns);
        Ok(())
    }

    /// The wire of each stage, or none when the path gives no layer, length or sections; a path
    /// that gives some of them and not all fails.
    pub fn wire(&self) -> Result<Option<Wire>> {
        match (&self.layer, self.length_um, self.sections) {
            (Some(layer), Some(length_um), Some(sections)) => Ok(Some(Wire { layer: layer.clone(), length_um, sections })),
            (None, None, None) => Ok(None),
            _ => bail!("path {} gives some of layer, length_um and sections, and not all", self.name),
        }
    }

    /// Cell stages from the input port to the path end, the pre-driver and the last cell included.
    pub fn inversions(&self) -> usize {
        self.stages + 2
    }
}

pub fn parse(text: &str) -> Result<Vec<PathCase>> {
    let file: File = toml::from_str(text).context("garbled path table")?;
    if file.path.is_empty() {
        bail!("the path table holds no path");
    }
    for (index, case) in file.path.iter().enumerate() {
        case.check()?;
        if file.path[..index].iter().any(|other| other.name == case.name) {
            bail!("path {} is given twice", case.name);
        }
    }
    Ok(file.path)
}

pub fn read(path: &Path) -> Result<Vec<PathCase>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("no path table {}", path.display()))?;
    parse(&text).with_context(|| format!("path table {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const ONE: &str = "[[path]]\nname = \"fanout\"\ncell = \"clkinv_8\"\ninput = \"A\"\noutput = \"Y\"\nsides = { B = true }\nstages = 4\nlayer = \"met1\"\n\
                       length_um = 100.0\nsections = 20\nside_receivers = 3\nside_load_ff = 5.0\nend_load_ff = 0.5\ninput_slew_ns = 0.1\n";

    #[test]
    fn a_path_with_side_receivers() {
        let cases = parse(ONE).unwrap();
        assert_eq!(cases.len(), 1);
        assert_eq!((cases[0].stages, cases[0].side_receivers, cases[0].sections), (4, 3, Some(20)));
        assert_eq!(cases[0].inversions(), 6);
        assert_eq!(cases[0].sides["B"], true);
        let bare = ONE.replace("layer = \"met1\"\n", "").replace("length_um = 100.0\n", "").replace("sections = 20\n", "");
        assert_eq!(parse(&bare).unwrap()[0].wire().unwrap(), None);
    }

    #[test]
    fn a_garbled_or_impossible_table_fails() {
        assert!(parse("").is_err());
        assert!(parse(&ONE.replace("stages = 4", "stages = 0")).is_err());
        assert!(parse(&ONE.replace("sections = 20", "sections = 0")).is_err());
        assert!(parse(&ONE.replace("sections = 20\n", "")).is_err());
        assert!(parse(&ONE.replace("sides = { B = true }", "sides = { A = true }")).is_err());
        assert!(parse(&ONE.replace("met1", "met3")).is_err());
        assert!(parse(&ONE.replace("length_um = 100.0", "length_um = -1.0")).is_err());
        assert!(parse(&ONE.replace("side_load_ff = 5.0", "side_load_ff = -5.0")).is_err());
        assert!(parse(&ONE.replace("input_slew_ns = 0.1", "input_slew_ns = 0.0")).is_err());
        assert!(parse(&ONE.replace("\"fanout\"", "\"fan out\"")).is_err());
        assert!(parse(&ONE.replace("input_slew_ns = 0.1\n", "")).is_err());
        assert!(parse(&format!("{ONE}colour = 1\n")).is_err());
        assert!(parse(&format!("{ONE}\n{ONE}")).is_err());
    }
}
