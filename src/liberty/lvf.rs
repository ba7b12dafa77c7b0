use super::syntax::{Group, parse};
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::fmt::Write;

/// The LVF tables of Liberty, one each for the delay and transition tables of a timing group.
pub const SIGMA_TABLES: [(&str, &str); 4] = [
    ("cell_rise", "ocv_sigma_cell_rise"),
    ("cell_fall", "ocv_sigma_cell_fall"),
    ("rise_transition", "ocv_sigma_rise_transition"),
    ("fall_transition", "ocv_sigma_fall_transition"),
];

/// Sigma tables of one timing group, in library units, with their own index.
#[derive(Debug, Clone, PartialEq)]
pub struct GroupSigma {
    pub pin: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// by the nominal table's name: `cell_rise` and so on
    pub tables: BTreeMap<String, Vec<Vec<f64>>>,
}

fn numbers(values: &[f64]) -> String {
    values.iter().map(|value| format!("{value:.7}")).collect::<Vec<_>>().join(", ")
}

/// The sigma template of a cell's `index`th index, in the order its groups first give them.
fn template_name(cell: &str, index: usize) -> String {
    let short = cell.rsplit("__").next().unwrap_or(cell);
    if index == 0 { format!("sigma_{short}") } else { format!("sigma_{short}_{index}") }
}

/// The distinct indices of a cell's sigma groups, in the order they first appear.
fn template_indices(sigmas: &[GroupSigma]) -> Vec<(Vec<f64>, Vec<f64>)> {
    let mut indices: Vec<(Vec<f64>, Vec<f64>)> = Vec::new();
    for sigma in sigmas {
        if !indices.iter().any(|(slews, loads)| *slews == sigma.slews && *loads == sigma.loads) {
            indices.push((sigma.slews.clone(), sigma.loads.clone()));
        }
    }
    indices
}

/// The line after the closing brace of the group that opens on line `start` (0-based).
fn group_end(lines: &[&str], start: usize) -> Result<usize> {
    let mut depth = 0i64;
    let mut opened = false;
    for (index, line) in lines.iter().enumerate().skip(start) {
        let mut quoted = false;
        for character in line.chars() {
            match character {
                '"' => quoted = !quoted,
                '{' if !quoted => {
                    depth += 1;
                    opened = true;
                }
                '}' if !quoted => depth -= 1,
                _ => {}
            }
        }
        if opened && depth == 0 {
            return Ok(index + 1);
        }
    }
    bail!("the group opening on line {} never closes", start + 1)
}

fn sigma_text(sigma: &GroupSigma, template: &str, indent: &str) -> Result<String> {
    let mut text = String::new();
    for (nominal, lvf) in SIGMA_TABLES {
        let values = sigma.tables.get(nominal).with_context(|| format!("pin {} from {} has no sigma for {nominal}", sigma.pin, sigma.related_pin))?;
        ensure!(
            values.len() == sigma.slews.len() && values.iter().all(|row| row.len() == sigma.loads.len()),
            "the {lvf} table of pin {} is not {} by {}",
            sigma.pin,
            sigma.slews.len(),
            sigma.loads.len()
        );
        ensure!(values.iter().flatten().all(|value| value.is_finite() && *value >= 0.0), "the {lvf} table of pin {} holds a value that is no sigma", sigma.pin);
        let rows: Vec<String> = values.iter().map(|row| format!("\"{}\"", numbers(row))).collect();
        let _ = write!(
            text,
            "{indent}{lvf} (\"{template}\") {{\n{indent}  sigma_type : \"early_and_late\";\n{indent}  index_1 (\"{}\");\n{indent}  index_2 (\"{}\");\n{indent}  values ({});\n{indent}}}\n",
            numbers(&sigma.slews),
            numbers(&sigma.loads),
            rows.join(", \\\n")
        );
    }
    Ok(text)
}

/// The POCV Liberty: the nominal Liberty's text with only the named cells, each timing group of
/// theirs carrying the sigma tables given for it. Every
/// other line is the nominal one. Each table gives its own index, and each distinct index of a
/// cell has its template. A kept cell with a delay group that no sigma is given for
/// fails, because OpenSTA would take that arc as having no variation.
pub fn write(nominal: &str, name: &str, cells: &BTreeMap<String, Vec<GroupSigma>>) -> Result<String> {
    ensure!(!cells.is_empty(), "no cell has accepted sigma tables, so no POCV Liberty is written");
    let library = parse(nominal)?;
    let lines: Vec<&str> = nominal.lines().collect();
    let mut insert: BTreeMap<usize, String> = BTreeMap::new();
    let mut removed: Vec<(usize, usize)> = Vec::new();
    let mut first_cell = None;
    for cell in library.children("cell") {
        let start = cell.line - 1;
        first_cell.get_or_insert(start);
        let Some(sigmas) = cells.get(cell.name()) else {
            removed.push((start, group_end(&lines, start)?));
            continue;
        };
        let indices = template_indices(sigmas);
        let mut used = 0;
        for pin in cell.children("pin") {
            for timing in pin.children("timing") {
                let delay_tables: Vec<&Group> = timing.groups.iter().filter(|group| SIGMA_TABLES.iter().any(|(nominal, _)| *nominal == group.kind)).collect();
                let Some(first_table) = delay_tables.first() else { continue };
                let related = timing.simple_attribute("related_pin")?.map(|(value, _)| value).unwrap_or_default();
                let sense = timing.simple_attribute("timing_sense")?.map(|(value, _)| value).unwrap_or_default();
                ensure!(timing.simple_attribute("when")?.is_none(), "cell {}: pin {} from {related} is conditional, and conditional groups get no sigma yet", cell.name(), pin.name());
                let sigma = sigmas
                    .iter()
                    .find(|sigma| sigma.pin == pin.name() && sigma.related_pin == related && sigma.timing_sense == sense)
                    .with_context(|| format!("cell {}: no sigma is given for pin {} from {related} ({sense})", cell.name(), pin.name()))?;
                let indent: String = lines[first_table.line - 1].chars().take_while(|character| character.is_whitespace()).collect();
                let index = indices.iter().position(|(slews, loads)| *slews == sigma.slews && *loads == sigma.loads).context("a sigma group without its template")?;
                insert.entry(first_table.line - 1).or_default().push_str(&sigma_text(sigma, &template_name(cell.name(), index), &indent)?);
                used += 1;
            }
        }
        ensure!(used == sigmas.len(), "cell {}: {} sigma groups given, {used} timing groups found", cell.name(), sigmas.len());
    }
    for cell in cells.keys() {
        ensure!(library.children("cell").any(|group| group.name() == cell), "the nominal Liberty has no cell {cell}");
    }
    let first_cell = first_cell.context("the nominal Liberty has no cell")?;

    // TEMPLATES
    let mut templates = String::new();
    for (cell, sigmas) in cells {
        let _ = sigmas.first().with_context(|| format!("cell {cell} has no sigma group"))?;
        for (index, (slews, loads)) in template_indices(sigmas).iter().enumerate() {
            let _ = write!(
                templates,
                "  lu_table_template (\"{}\") {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}\n",
                template_name(cell, index),
                numbers(slews),
                numbers(loads)
            );
        }
    }
    insert.entry(first_cell).or_default().insert_str(0, &templates);

    // TEXT
    let mut text = String::new();
    for (index, line) in lines.iter().enumerate() {
        // the templates go before the first cell, which may be one that is left out
        if let Some(added) = insert.get(&index) {
            text.push_str(added);
        }
        if removed.iter().any(|(start, end)| (*start..*end).contains(&index)) {
            continue;
        }
        text.push_str(line);
        text.push('\n');
    }
    let nominal_name = library.name().to_string();
    ensure!(text.contains(&format!("library (\"{nominal_name}\")")), "the nominal Liberty names its library in a form not written here");
    Ok(text.replacen(&format!("library (\"{nominal_name}\")"), &format!("library (\"{name}\")"), 1))
}

/// Every delay and transition table of the file carries its sigma table, and every cell of the
/// run is in the file or listed as left out.
pub fn check(text: &str, run_cells: &[String], left_out: &[String]) -> Result<()> {
    let library = parse(text)?;
    let mut cells = 0;
    for cell in library.children("cell") {
        cells += 1;
        for pin in cell.children("pin") {
            for timing in pin.children("timing") {
                for (nominal, lvf) in SIGMA_TABLES {
                    let has_nominal = timing.children(nominal).next().is_some();
                    let sigma: Vec<&Group> = timing.children(lvf).collect();
                    if !has_nominal {
                        continue;
                    }
                    let [table] = sigma[..] else {
                        bail!("cell {} pin {}: {nominal} has {} {lvf} tables, not one", cell.name(), pin.name(), sigma.len());
                    };
                    let sigma_type = table.simple_attribute("sigma_type")?.map(|(value, _)| value);
                    ensure!(sigma_type == Some("early_and_late"), "cell {} pin {}: {lvf} has sigma_type {sigma_type:?}", cell.name(), pin.name());
                }
            }
        }
    }
    ensure!(cells > 0, "the POCV Liberty holds no cell");
    for cell in run_cells {
        let inside = library.children("cell").any(|group| group.name() == cell);
        ensure!(inside || left_out.contains(cell), "cell {cell} is neither in the POCV Liberty nor listed as left out");
        ensure!(!(inside && left_out.contains(cell)), "cell {cell} is in the POCV Liberty and also listed as left out");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NOMINAL: &str = "library (\"demo\") {
  delay_model : \"table_lookup\";
  lu_table_template (\"delay_inv\") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"0.01, 1.0\");
    index_2 (\"0.001, 0.1\");
  }
  cell (\"demo__inv\") {
    pin (\"Y\") {
      direction : \"output\";
      timing () {
        related_pin : \"A\";
        timing_sense : \"negative_unate\";
        cell_rise (\"delay_inv\") {
          values (\"0.1, 0.2\", \"0.3, 0.4\");
        }
        cell_fall (\"delay_inv\") {
          values (\"0.1, 0.2\", \"0.3, 0.4\");
        }
        rise_transition (\"delay_inv\") {
          values (\"0.1, 0.2\", \"0.3, 0.4\");
        }
        fall_transition (\"delay_inv\") {
          values (\"0.1, 0.2\", \"0.3, 0.4\");
        }
      }
    }
  }
  cell (\"demo__buf\") {
    pin (\"Y\") {
      direction : \"output\";
    }
  }
}
";

    fn sigma() -> GroupSigma {
        let values = vec![vec![0.001, 0.002], vec![0.003, 0.004]];
        GroupSigma {
            pin: "Y".into(),
            related_pin: "A".into(),
            timing_sense: "negative_unate".into(),
            slews: vec![0.01, 1.0],
            loads: vec![0.001, 0.1],
            tables: SIGMA_TABLES.iter().map(|(nominal, _)| (nominal.to_string(), values.clone())).collect(),
        }
    }

    #[test]
    fn kept_cells_get_their_tables_and_others_go() {
        let cells = BTreeMap::from([("demo__inv".to_string(), vec![sigma()])]);
        let text = write(NOMINAL, "demo_pocv", &cells).unwrap();
        assert!(text.starts_with("library (\"demo_pocv\")"));
        assert!(!text.contains("demo__buf"));
        assert_eq!(text.matches("sigma_type : \"early_and_late\"").count(), 4);
        assert!(text.contains("lu_table_template (\"sigma_inv\")"));
        check(&text, &["demo__inv".to_string(), "demo__buf".to_string()], &["demo__buf".to_string()]).unwrap();
    }

    #[test]
    fn templates_stay_when_the_first_cell_is_left_out() {
        let swapped = NOMINAL.replace("demo__inv", "demo__first").replace("demo__buf", "demo__inv").replace("demo__first", "demo__buf");
        let buffer_first = swapped.replacen("  cell (\"demo__inv\") {\n    pin (\"Y\") {\n      direction : \"output\";\n    }\n  }\n", "", 1);
        let inverter_last = buffer_first.replacen("  cell (\"demo__buf\")", "  cell (\"demo__inv\") {\n    pin (\"Y\") {\n      direction : \"output\";\n    }\n  }\n  cell (\"demo__buf\")", 1);
        let cells = BTreeMap::from([("demo__buf".to_string(), vec![sigma()])]);
        let text = write(&inverter_last, "demo_pocv", &cells).unwrap();
        assert!(!text.contains("demo__inv") && text.contains("lu_table_template (\"sigma_buf\")"), "{text}");
        check(&text, &["demo__buf".to_string(), "demo__inv".to_string()], &["demo__inv".to_string()]).unwrap();
    }

    #[test]
    fn each_index_of_a_cell_gets_its_template() {
        let tables: String = SIGMA_TABLES.iter().map(|(nominal, _)| format!("        {nominal} (\"delay_inv\") {{\n          values (\"0.1, 0.2\", \"0.3, 0.4\");\n        }}\n")).collect();
        let second = NOMINAL.replacen("      timing () {", &format!("      timing () {{\n        related_pin : \"B\";\n        timing_sense : \"negative_unate\";\n{tables}      }}\n      timing () {{"), 1);
        let mut other = sigma();
        other.related_pin = "B".into();
        other.loads = vec![0.002, 0.1];
        let text = write(&second, "demo_pocv", &BTreeMap::from([("demo__inv".to_string(), vec![sigma(), other.clone()])])).unwrap();
        assert!(text.contains("lu_table_template (\"sigma_inv\")") && text.contains("lu_table_template (\"sigma_inv_1\")"));
        assert!(text.contains("ocv_sigma_cell_rise (\"sigma_inv_1\")") && text.contains("index_2 (\"0.0020000, 0.1000000\")"));
        check(&text, &["demo__inv".to_string()], &[]).unwrap();

        // a group of the same index shares the template
        other.loads = vec![0.001, 0.1];
        let shared = write(&second, "demo_pocv", &BTreeMap::from([("demo__inv".to_string(), vec![sigma(), other])])).unwrap();
        assert!(!shared.contains("sigma_inv_1"));
    }

    #[test]
    fn a_missing_table_or_an_unlisted_cell_fails() {
        let cells = BTreeMap::from([("demo__inv".to_string(), vec![sigma()])]);
        let text = write(NOMINAL, "demo_pocv", &cells).unwrap();
        assert!(check(&text, &["demo__inv".to_string(), "demo__buf".to_string()], &[]).is_err());
        assert!(check(&text, &["demo__inv".to_string()], &["demo__inv".to_string()]).is_err());
        let cut = text.replacen("ocv_sigma_rise_transition", "ocv_sigma_none", 1);
        assert!(check(&cut, &["demo__inv".to_string()], &[]).is_err());
        let late = text.replacen("early_and_late", "late", 1);
        assert!(check(&late, &["demo__inv".to_string()], &[]).is_err());

        // a delay group without sigma, an empty file, a cell the nominal lacks
        let mut other = sigma();
        other.related_pin = "B".into();
        assert!(write(NOMINAL, "demo_pocv", &BTreeMap::from([("demo__inv".to_string(), vec![other])])).is_err());
        assert!(write(NOMINAL, "demo_pocv", &BTreeMap::new()).is_err());
        assert!(write(NOMINAL, "demo_pocv", &BTreeMap::from([("demo__nand".to_string(), vec![sigma()])])).is_err());
        let mut short = sigma();
        short.tables.remove("fall_transition");
        assert!(write(NOMINAL, "demo_pocv", &BTreeMap::from([("demo__inv".to_string(), vec![short])])).is_err());
    }
}
