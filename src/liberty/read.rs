use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;

use super::syntax::number;
pub use super::syntax::{Group, read_file};

// outside this module only tests parse text held in memory
#[cfg(test)]
pub use super::syntax::parse;

const SLEW_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

/// Units, thresholds and operating point read from a library header.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library: String,
    pub time_unit: String,
    pub time_unit_s: f64,
    pub voltage_unit: String,
    pub voltage_unit_v: f64,
    pub capacitive_load_unit: (f64, String),
    pub capacitance_unit_f: f64,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
}

/// Slew and load axes of a cell's delay tables, in library units.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Axes {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// Axes of a sequential cell's constraint tables, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintAxes {
    pub related: Vec<f64>,     // clock transition
    pub constrained: Vec<f64>, // data transition
    pub pulse: Vec<f64>,       // clock transition of min_pulse_width
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinCapacitance {
    pub capacitance: f64,
    pub rise: Option<f64>,
    pub fall: Option<f64>,
}

// HEADER

/// Value of a unit string such as "10ps" given the scale of each suffix.
fn scaled_unit(text: &str, suffixes: &[(&str, f64)]) -> Option<f64> {
    let suffix = text.trim_start_matches(|c: char| c.is_ascii_digit());
    let multiplier = match &text[..text.len() - suffix.len()] {
        "1" => 1.0,
        "10" => 10.0,
        "100" => 100.0,
        _ => return None,
    };
    suffixes
        .iter()
        .find(|(name, _)| *name == suffix)
        .map(|(_, scale)| multiplier * scale)
}

fn unit(library: &Group, name: &str, suffixes: &[(&str, f64)]) -> Result<(String, f64)> {
    let (text, line) = library.required(name)?;
    let scale = scaled_unit(text, suffixes).ok_or_else(|| {
        let known: Vec<&str> = suffixes.iter().map(|(suffix, _)| *suffix).collect();
        anyhow!(
            "line {line}: `{name}` is \"{text}\", not 1, 10 or 100 followed by one of {}",
            known.join(", ")
        )
    })?;
    Ok((text.to_string(), scale))
}

fn percent(library: &Group, name: &str) -> Result<f64> {
    let (value, line) = library.required_number(name)?;
    if !(0.0..=100.0).contains(&value) {
        bail!("line {line}: `{name}` is {value} %, outside 0 to 100 %");
    }
    Ok(value)
}

fn capacitive_load_unit(library: &Group) -> Result<(f64, String, f64)> {
    let name = "capacitive_load_unit";
    let (args, line) = library
        .complex_attribute(name)?
        .ok_or_else(|| anyhow!("{} has no `{name}` attribute", library.describe()))?;
    let [multiplier, suffix] = args else {
        bail!(
            "line {line}: `{name}` takes a number and pf or ff, not ({})",
            args.join(", ")
        );
    };
    let multiplier_value = number(multiplier, name, line)?;
    if multiplier_value <= 0.0 {
        bail!("line {line}: `{name}` multiplier {multiplier_value} is not positive");
    }
    let scale = match suffix.to_ascii_lowercase().as_str() {
        "pf" => 1e-12,
        "ff" => 1e-15,
        _ => bail!("line {line}: `{name}` unit is \"{suffix}\", not pf or ff"),
    };
    Ok((multiplier_value, suffix.clone(), multiplier_value * scale))
}

/// Units, thresholds and operating point of the library; every one must be given.
pub fn header(library: &Group) -> Result<Header> {
    if library.kind != "library" {
        bail!("expected a library group, found {}", library.describe());
    }

    // Units
    let (time_unit, time_unit_s) = unit(
        library,
        "time_unit",
        &[("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)],
    )?;
    let (voltage_unit, voltage_unit_v) =
        unit(library, "voltage_unit", &[("V", 1.0), ("mV", 1e-3)])?;
    let (current_unit, _) = unit(
        library,
        "current_unit",
        &[("A", 1.0), ("mA", 1e-3), ("uA", 1e-6)],
    )?;
    let (pulling_resistance_unit, _) = unit(
        library,
        "pulling_resistance_unit",
        &[("ohm", 1.0), ("kohm", 1e3)],
    )?;
    let power_suffixes = [
        ("W", 1.0),
        ("mW", 1e-3),
        ("uW", 1e-6),
        ("nW", 1e-9),
        ("pW", 1e-12),
        ("fW", 1e-15),
    ];
    let (leakage_power_unit, _) = unit(library, "leakage_power_unit", &power_suffixes)?;
    let (load_multiplier, load_suffix, capacitance_unit_f) = capacitive_load_unit(library)?;

    // Thresholds
    let input_threshold_pct_rise = percent(library, "input_threshold_pct_rise")?;
    let input_threshold_pct_fall = percent(library, "input_threshold_pct_fall")?;
    let output_threshold_pct_rise = percent(library, "output_threshold_pct_rise")?;
    let output_threshold_pct_fall = percent(library, "output_threshold_pct_fall")?;
    let slew_lower_threshold_pct_rise = percent(library, "slew_lower_threshold_pct_rise")?;
    let slew_lower_threshold_pct_fall = percent(library, "slew_lower_threshold_pct_fall")?;
    let slew_upper_threshold_pct_rise = percent(library, "slew_upper_threshold_pct_rise")?;
    let slew_upper_threshold_pct_fall = percent(library, "slew_upper_threshold_pct_fall")?;
    for (edge, lower, upper) in [
        (
            "rise",
            slew_lower_threshold_pct_rise,
            slew_upper_threshold_pct_rise,
        ),
        (
            "fall",
            slew_lower_threshold_pct_fall,
            slew_upper_threshold_pct_fall,
        ),
    ] {
        if lower >= upper {
            bail!(
                "{}: slew_lower_threshold_pct_{edge} ({lower} %) is not below slew_upper_threshold_pct_{edge} ({upper} %)",
                library.describe()
            );
        }
    }
    let (slew_derate_from_library, line) = library.required_number("slew_derate_from_library")?;
    if slew_derate_from_library <= 0.0 || slew_derate_from_library > 1.0 {
        bail!(
            "line {line}: `slew_derate_from_library` is {slew_derate_from_library}, outside (0, 1]"
        );
    }

    // Operating point
    let (nom_voltage, line) = library.required_number("nom_voltage")?;
    if nom_voltage <= 0.0 {
        bail!("line {line}: `nom_voltage` is {nom_voltage}, not positive");
    }
    let (nom_temperature, line) = library.required_number("nom_temperature")?;
    if nom_temperature <= -273.15 {
        bail!("line {line}: `nom_temperature` is {nom_temperature} C, at or below absolute zero");
    }
    let (nom_process, line) = library.required_number("nom_process")?;
    if nom_process <= 0.0 {
        bail!("line {line}: `nom_process` is {nom_process}, not positive");
    }

    Ok(Header {
        library: library.name().to_string(),
        time_unit,
        time_unit_s,
        voltage_unit,
        voltage_unit_v,
        capacitive_load_unit: (load_multiplier, load_suffix),
        capacitance_unit_f,
        current_unit,
        pulling_resistance_unit,
        leakage_power_unit,
        input_threshold_pct_rise,
        input_threshold_pct_fall,
        output_threshold_pct_rise,
        output_threshold_pct_fall,
        slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall,
        slew_derate_from_library,
        nom_voltage,
        nom_temperature,
        nom_process,
    })
}

// CELLS

fn find_cell<'a>(library: &'a Group, cell: &str) -> Result<&'a Group> {
    library
        .children("cell")
        .find(|group| group.name() == cell)
        .ok_or_else(|| anyhow!("library {} has no cell {cell}", library.name()))
}

/// The `function` of an output pin of a cell.
pub fn pin_function(library: &Group, cell: &str, output: &str) -> Result<String> {
    let cell_group = find_cell(library, cell)?;
    let pin = cell_group
        .children("pin")
        .find(|pin| pin.args.iter().any(|name| name == output))
        .ok_or_else(|| anyhow!("cell {cell} has no pin {output}"))?;
    let (function, _) = pin.simple_attribute("function")?.ok_or_else(|| anyhow!("cell {cell} pin {output} has no function"))?;
    Ok(function.to_string())
}

fn collect_delay_tables<'a>(group: &'a Group, tables: &mut Vec<&'a Group>) {
    for child in &group.groups {
        match child.kind.as_str() {
            "pin" | "bus" | "bundle" | "timing" => collect_delay_tables(child, tables),
            "cell_rise" | "cell_fall" if group.kind == "timing" => tables.push(child),
            _ => {}
        }
    }
}

/// One index of a table, from the table itself or else from its template.
fn table_index(table: &Group, template: &Group, name: &str) -> Result<Vec<f64>> {
    let (args, line) = match table.complex_attribute(name)? {
        Some(found) => found,
        None => template.complex_attribute(name)?.ok_or_else(|| {
            anyhow!(
                "{} has no {name}, and neither has {}",
                table.describe(),
                template.describe()
            )
        })?,
    };
    let values = args
        .iter()
        .flat_map(|arg| arg.split(','))
        .map(|text| number(text, name, line))
        .collect::<Result<Vec<f64>>>()?;
    if values.is_empty() {
        bail!("line {line}: {name} is empty");
    }
    if let Some(pair) = values.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!(
            "line {line}: {name} is not strictly increasing ({} then {})",
            pair[0],
            pair[1]
        );
    }
    Ok(values)
}

fn table_axes(library: &Group, table: &Group) -> Result<Axes> {
    let template_name = table
        .args
        .first()
        .ok_or_else(|| anyhow!("{} names no template", table.describe()))?;
    let template = library
        .children("lu_table_template")
        .find(|group| group.name() == template_name)
        .ok_or_else(|| {
            anyhow!(
                "{} uses template {template_name}, which the library does not define",
                table.describe()
            )
        })?;
    let (variable_1, _) = template.required("variable_1")?;
    let (variable_2, _) = template.required("variable_2")?;
    let index_1 = table_index(table, template, "index_1")?;
    let index_2 = table_index(table, template, "index_2")?;
    match (variable_1, variable_2) {
        (SLEW_VARIABLE, LOAD_VARIABLE) => Ok(Axes {
            slews: index_1,
            loads: index_2,
        }),
        (LOAD_VARIABLE, SLEW_VARIABLE) => Ok(Axes {
            slews: index_2,
            loads: index_1,
        }),
        _ => bail!(
            "{} has variables {variable_1} and {variable_2}, not {SLEW_VARIABLE} and {LOAD_VARIABLE}",
            template.describe()
        ),
    }
}

// Q and Q_N (or SUM and COUT) have load axes of their own, so the one spanning all others is taken.
fn widest_axis(cell: &str, quantity: &str, axes: Vec<Vec<f64>>) -> Result<Vec<f64>> {
    let low = axes
        .iter()
        .map(|axis| axis[0])
        .fold(f64::INFINITY, f64::min);
    let high = axes
        .iter()
        .map(|axis| axis[axis.len() - 1])
        .fold(f64::NEG_INFINITY, f64::max);
    let mut spanning = axes
        .into_iter()
        .filter(|axis| axis[0] == low && axis[axis.len() - 1] == high);
    let chosen = spanning
        .next()
        .ok_or_else(|| anyhow!("cell {cell}: no delay table has a {quantity} axis from {low} to {high}, the span of all its tables"))?;
    if spanning.any(|axis| axis != chosen) {
        bail!(
            "cell {cell}: delay tables have different {quantity} axes over the same span {low} to {high}"
        );
    }
    Ok(chosen)
}

/// Slew and load axes of the cell's cell_rise and cell_fall tables.
pub fn cell_axes(library: &Group, cell: &str) -> Result<Axes> {
    let cell_group = find_cell(library, cell)?;
    let mut tables = Vec::new();
    collect_delay_tables(cell_group, &mut tables);
    if tables.is_empty() {
        bail!("cell {cell} has no cell_rise or cell_fall table");
    }

    let mut slews = Vec::new();
    let mut loads = Vec::new();
    for table in tables {
        let axes = table_axes(library, table).with_context(|| format!("cell {cell}"))?;
        slews.push(axes.slews);
        loads.push(axes.loads);
    }
    Ok(Axes {
        slews: widest_axis(cell, "slew", slews)?,
        loads: widest_axis(cell, "load", loads)?,
    })
}

/// Slew and load axes of the delay tables of each output of a cell, which may differ between
/// outputs (SUM and COUT of a full adder).
pub fn output_axes(library: &Group, cell: &str) -> Result<BTreeMap<String, Axes>> {
    let cell_group = find_cell(library, cell)?;
    let mut outputs = BTreeMap::new();
    for pin in cell_group.children("pin") {
        let mut tables = Vec::new();
        collect_delay_tables(pin, &mut tables);
        if tables.is_empty() {
            continue;
        }
        let mut slews = Vec::new();
        let mut loads = Vec::new();
        for table in tables {
            let axes = table_axes(library, table).with_context(|| format!("cell {cell} pin {}", pin.name()))?;
            slews.push(axes.slews);
            loads.push(axes.loads);
        }
        let name = format!("{cell} pin {}", pin.name());
        let axes = Axes { slews: widest_axis(&name, "slew", slews)?, loads: widest_axis(&name, "load", loads)? };
        for output in &pin.args {
            outputs.insert(output.clone(), axes.clone());
        }
    }
    if outputs.is_empty() {
        bail!("cell {cell} has no cell_rise or cell_fall table");
    }
    Ok(outputs)
}

// TIMING GROUPS

/// The delay tables of one timing group of an output, with its sense and condition.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub cell_rise: crate::liberty::table::Table,
    pub cell_fall: crate::liberty::table::Table,
    /// absent in a group that times no transition, such as a three-state disable
    pub rise_transition: Option<crate::liberty::table::Table>,
    pub fall_transition: Option<crate::liberty::table::Table>,
}

fn table_values(library: &Group, table: &Group) -> Result<crate::liberty::table::Table> {
    let axes = table_axes(library, table)?;
    let (rows, line) = table.complex_attribute("values")?.ok_or_else(|| anyhow!("{} has no values", table.describe()))?;
    let values = rows
        .iter()
        .map(|row| row.split(',').map(|text| number(text, "values", line)).collect::<Result<Vec<f64>>>())
        .collect::<Result<Vec<Vec<f64>>>>()?;
    if values.len() != axes.slews.len() || values.iter().any(|row| row.len() != axes.loads.len()) {
        bail!("line {line}: {} holds {} rows where its index needs {} of {}", table.describe(), values.len(), axes.slews.len(), axes.loads.len());
    }
    Ok(crate::liberty::table::Table { slews: axes.slews, loads: axes.loads, values })
}

/// Every combinational timing group of an output that is related to one pin.
pub fn timing_groups(library: &Group, cell: &str, output: &str, related_pin: &str) -> Result<Vec<TimingGroup>> {
    let cell_group = find_cell(library, cell)?;
    let pin = cell_group
        .children("pin")
        .find(|pin| pin.args.iter().any(|name| name == output))
        .ok_or_else(|| anyhow!("cell {cell} has no pin {output}"))?;
    let mut groups = Vec::new();
    for timing in pin.children("timing") {
        let (related, _) = timing.required("related_pin")?;
        if related != related_pin {
            continue;
        }
        let timing_type = timing.simple_attribute("timing_type")?.map_or("combinational", |(value, _)| value);
        if timing_type != "combinational" {
            continue;
        }
        let (timing_sense, _) = timing.required("timing_sense")?;
        let table = |kind: &str| -> Result<crate::liberty::table::Table> {
            let mut found = timing.children(kind);
            let table = found.next().ok_or_else(|| anyhow!("{} has no {kind}", timing.describe()))?;
            if found.next().is_some() {
                bail!("{} has two {kind} tables", timing.describe());
            }
            table_values(library, table).with_context(|| format!("cell {cell} pin {output}"))
        };
        groups.push(TimingGroup {
            related_pin: related.to_string(),
            timing_sense: timing_sense.to_string(),
            when: timing.simple_attribute("when")?.map(|(value, _)| value.to_string()),
            cell_rise: table("cell_rise")?,
            cell_fall: table("cell_fall")?,
            rise_transition: if timing.children("rise_transition").next().is_some() { Some(table("rise_transition")?) } else { None },
            fall_transition: if timing.children("fall_transition").next().is_some() { Some(table("fall_transition")?) } else { None },
        });
    }
    if groups.is_empty() {
        bail!("cell {cell} has no combinational timing group from {related_pin} to {output}");
    }
    Ok(groups)
}

const RELATED_VARIABLE: &str = "related_pin_transition";
const CONSTRAINED_VARIABLE: &str = "constrained_pin_transition";

/// Index of one constraint table by template variable, from the table or its template.
fn constraint_index(library: &Group, table: &Group, variable: &str) -> Result<Vec<f64>> {
    let template_name = table.args.first().ok_or_else(|| anyhow!("{} names no template", table.describe()))?;
    let template = library
        .children("lu_table_template")
        .find(|group| group.name() == template_name)
        .ok_or_else(|| anyhow!("{} uses template {template_name}, which the library does not define", table.describe()))?;
    for (key, index) in [("variable_1", "index_1"), ("variable_2", "index_2")] {
        if let Some((name, _)) = template.simple_attribute(key)?
            && name == variable
        {
            return table_index(table, template, index);
        }
    }
    bail!("{} has no variable {variable}", template.describe())
}

/// Clock and data transition axes of the setup and hold tables of a cell, and the clock axis of
/// its min_pulse_width tables; every table of a kind must agree.
pub fn constraint_axes(library: &Group, cell: &str) -> Result<ConstraintAxes> {
    let cell_group = find_cell(library, cell)?;
    let mut related: Vec<Vec<f64>> = Vec::new();
    let mut constrained: Vec<Vec<f64>> = Vec::new();
    let mut pulse: Vec<Vec<f64>> = Vec::new();
    for pin in cell_group.children("pin") {
        for timing in pin.children("timing") {
            let Some((timing_type, _)) = timing.simple_attribute("timing_type")? else { continue };
            for table in timing.groups.iter().filter(|group| group.kind == "rise_constraint" || group.kind == "fall_constraint") {
                match timing_type {
                    "setup_rising" | "hold_rising" => {
                        related.push(constraint_index(library, table, RELATED_VARIABLE).with_context(|| format!("cell {cell}"))?);
                        constrained.push(constraint_index(library, table, CONSTRAINED_VARIABLE).with_context(|| format!("cell {cell}"))?);
                    }
                    "min_pulse_width" => {
                        pulse.push(constraint_index(library, table, RELATED_VARIABLE).with_context(|| format!("cell {cell}"))?);
                    }
                    _ => {}
                }
            }
        }
    }
    let one = |axes: Vec<Vec<f64>>, what: &str| -> Result<Vec<f64>> {
        let Some(first) = axes.first() else { bail!("cell {cell} has no {what} table") };
        if axes.iter().any(|axis| axis != first) {
            bail!("cell {cell}: {what} tables have different axes");
        }
        Ok(first.clone())
    };
    Ok(ConstraintAxes {
        related: one(related, "setup or hold")?,
        constrained: one(constrained, "setup or hold")?,
        pulse: one(pulse, "min_pulse_width")?,
    })
}

/// Capacitance of every pin that loads its net: inputs, inouts and three-state outputs.
pub fn pin_capacitances(library: &Group, cell: &str) -> Result<BTreeMap<String, PinCapacitance>> {
    let cell_group = find_cell(library, cell)?;
    if let Some(bus) = cell_group
        .groups
        .iter()
        .find(|group| group.kind == "bus" || group.kind == "bundle")
    {
        bail!(
            "cell {cell}: {} is not read (bus and bundle pins are not supported)",
            bus.describe()
        );
    }

    let mut pins = BTreeMap::new();
    for pin in cell_group.children("pin") {
        if pin.args.is_empty() {
            bail!("cell {cell}: {} has no name", pin.describe());
        }
        let (direction, line) = pin.required("direction")?;
        let three_state = pin.simple_attribute("three_state")?.is_some();
        let capacitance = pin.optional_number("capacitance")?;
        let capacitance = match (direction, capacitance) {
            ("output", _) if !three_state => continue,
            ("internal", None) => continue,
            ("input" | "inout" | "output" | "internal", Some(value)) => value,
            ("input" | "inout" | "output", None) => {
                bail!(
                    "cell {cell}: {} has no `capacitance` attribute",
                    pin.describe()
                )
            }
            (other, _) => bail!(
                "line {line}: pin direction \"{other}\" is not input, output, inout or internal"
            ),
        };
        let rise = pin.optional_number("rise_capacitance")?;
        let fall = pin.optional_number("fall_capacitance")?;
        for value in [Some(capacitance), rise, fall].into_iter().flatten() {
            if value < 0.0 {
                bail!(
                    "cell {cell}: {} has a negative capacitance ({value})",
                    pin.describe()
                );
            }
        }
        for name in &pin.args {
            let entry = PinCapacitance {
                capacitance,
                rise,
                fall,
            };
            if pins.insert(name.clone(), entry).is_some() {
                bail!("cell {cell}: pin {name} is described twice");
            }
        }
    }
    Ok(pins)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::{Path, PathBuf};
    use std::time::Instant;

    const KIT_HEADER: &str = include_str!("../../tests/fixtures/kit_tt_header.lib");
    const MADE_UP_CELL: &str = include_str!("../../tests/cases/liberty/made_up_cell.lib");
    const TEMPLATE_INDEX: &str = include_str!("../../tests/cases/liberty/template_index.lib");
    const TWO_OUTPUTS: &str = include_str!("../../tests/cases/liberty/two_outputs.lib");

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn edited(text: &str, from: &str, to: &str) -> String {
        assert!(text.contains(from), "test text has no \"{from}\"");
        text.replacen(from, to, 1)
    }

    fn header_error(text: &str) -> String {
        format!("{:#}", header(&parse(text).unwrap()).unwrap_err())
    }

    // HEADER

    #[test]
    fn kit_header_fixture_gives_kit_values() {
        let library = parse(KIT_HEADER).unwrap();
        let expected = Header {
            library: "sky130_fd_sc_hd__tt_025C_1v80".into(),
            time_unit: "1ns".into(),
            time_unit_s: 1e-9,
            voltage_unit: "1V".into(),
            voltage_unit_v: 1.0,
            capacitive_load_unit: (1.0, "pf".into()),
            capacitance_unit_f: 1e-12,
            current_unit: "1mA".into(),
            pulling_resistance_unit: "1kohm".into(),
            leakage_power_unit: "1nW".into(),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
            nom_voltage: 1.8,
            nom_temperature: 25.0,
            nom_process: 1.0,
        };
        assert_eq!(header(&library).unwrap(), expected);
    }

    #[test]
    fn made_up_header_reads_its_own_units() {
        let found = header(&read_file(&case("made_up_cell.lib")).unwrap()).unwrap();
        assert_eq!(found.library, "made_up_lib");
        assert_eq!(
            (found.time_unit.as_str(), found.time_unit_s),
            ("1ps", 1e-12)
        );
        assert_eq!(found.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(found.capacitance_unit_f, 1e-15);
        assert_eq!(
            (
                found.input_threshold_pct_rise,
                found.input_threshold_pct_fall
            ),
            (45.0, 55.0)
        );
        assert_eq!(
            (
                found.output_threshold_pct_rise,
                found.output_threshold_pct_fall
            ),
            (48.0, 52.0)
        );
        assert_eq!(
            (
                found.slew_lower_threshold_pct_rise,
                found.slew_lower_threshold_pct_fall
            ),
            (10.0, 15.0)
        );
        assert_eq!(
            (
                found.slew_upper_threshold_pct_rise,
                found.slew_upper_threshold_pct_fall
            ),
            (90.0, 85.0)
        );
        assert_eq!(found.slew_derate_from_library, 0.5);
        assert_eq!(
            (found.nom_voltage, found.nom_temperature, found.nom_process),
            (1.2, -40.0, 1.0)
        );
    }

    #[test]
    fn missing_header_attribute_fails() {
        let message = format!(
            "{:#}",
            header(&read_file(&case("missing_derate.lib")).unwrap()).unwrap_err()
        );
        assert!(message.contains("slew_derate_from_library"), "{message}");
        assert!(
            header_error(&edited(KIT_HEADER, "time_unit : \"1ns\";", "")).contains("time_unit")
        );
        let message = header_error(&edited(
            KIT_HEADER,
            "capacitive_load_unit(1.0000000000, \"pf\");",
            "",
        ));
        assert!(message.contains("capacitive_load_unit"), "{message}");
    }

    #[test]
    fn garbled_header_number_fails() {
        let message = format!(
            "{:#}",
            header(&read_file(&case("garbled_number.lib")).unwrap()).unwrap_err()
        );
        assert!(message.contains("input_threshold_pct_rise"), "{message}");
        assert!(message.contains("line 15"), "{message}");
        for garbled in ["5O.0", "\"\"", "abc", "nan", "inf"] {
            let text = edited(
                KIT_HEADER,
                "nom_voltage : 1.8000000000;",
                &format!("nom_voltage : {garbled};"),
            );
            let message = header_error(&text);
            assert!(
                message.contains("nom_voltage") && message.contains("line 152"),
                "{garbled}: {message}"
            );
        }
    }

    #[test]
    fn unit_strings_are_checked() {
        for (unit, seconds) in [
            ("1ps", 1e-12),
            ("10ps", 1e-11),
            ("100ps", 1e-10),
            ("1ns", 1e-9),
            ("1us", 1e-6),
        ] {
            let text = edited(
                KIT_HEADER,
                "time_unit : \"1ns\"",
                &format!("time_unit : \"{unit}\""),
            );
            let found = header(&parse(&text).unwrap()).unwrap();
            assert!(
                (found.time_unit_s - seconds).abs() < seconds * 1e-12,
                "{unit}"
            );
        }
        for unit in ["2ns", "1ms", "ns", "1 ns", "1000ps"] {
            let text = edited(
                KIT_HEADER,
                "time_unit : \"1ns\"",
                &format!("time_unit : \"{unit}\""),
            );
            assert!(header_error(&text).contains("time_unit"), "{unit}");
        }
        let text = edited(
            KIT_HEADER,
            "voltage_unit : \"1V\"",
            "voltage_unit : \"1mV\"",
        );
        assert_eq!(header(&parse(&text).unwrap()).unwrap().voltage_unit_v, 1e-3);
        let text = edited(
            KIT_HEADER,
            "current_unit : \"1mA\"",
            "current_unit : \"1mV\"",
        );
        assert!(header_error(&text).contains("current_unit"));
        let text = edited(
            KIT_HEADER,
            "leakage_power_unit : \"1nW\"",
            "leakage_power_unit : \"\"",
        );
        assert!(header_error(&text).contains("leakage_power_unit"));
    }

    #[test]
    fn capacitive_load_unit_is_checked() {
        let text = edited(
            KIT_HEADER,
            "capacitive_load_unit(1.0000000000, \"pf\")",
            "capacitive_load_unit(10, \"ff\")",
        );
        let found = header(&parse(&text).unwrap()).unwrap();
        assert_eq!(found.capacitive_load_unit, (10.0, "ff".to_string()));
        assert!((found.capacitance_unit_f - 1e-14).abs() < 1e-26);
        for garbled in [
            "(1.0, \"nf\")",
            "(1.O, \"pf\")",
            "(0, \"pf\")",
            "(\"pf\")",
            "(1.0, \"pf\", 2)",
        ] {
            let text = edited(KIT_HEADER, "(1.0000000000, \"pf\")", garbled);
            let message = header_error(&text);
            assert!(
                message.contains("capacitive_load_unit") && message.contains("line 20"),
                "{garbled}: {message}"
            );
        }
    }

    #[test]
    fn threshold_just_past_a_limit_fails() {
        let at_limit = edited(
            KIT_HEADER,
            "slew_upper_threshold_pct_rise :  80.00000000",
            "slew_upper_threshold_pct_rise : 100.0",
        );
        assert_eq!(
            header(&parse(&at_limit).unwrap())
                .unwrap()
                .slew_upper_threshold_pct_rise,
            100.0
        );
        let past = edited(
            KIT_HEADER,
            "slew_upper_threshold_pct_rise :  80.00000000",
            "slew_upper_threshold_pct_rise : 100.5",
        );
        assert!(header_error(&past).contains("slew_upper_threshold_pct_rise"));

        let at_limit = edited(
            KIT_HEADER,
            "input_threshold_pct_fall : 50.000000000",
            "input_threshold_pct_fall : 0.0",
        );
        assert_eq!(
            header(&parse(&at_limit).unwrap())
                .unwrap()
                .input_threshold_pct_fall,
            0.0
        );
        let past = edited(
            KIT_HEADER,
            "input_threshold_pct_fall : 50.000000000",
            "input_threshold_pct_fall : -0.5",
        );
        assert!(header_error(&past).contains("input_threshold_pct_fall"));
    }

    #[test]
    fn slew_lower_threshold_must_be_below_upper() {
        let equal = edited(
            KIT_HEADER,
            "slew_lower_threshold_pct_fall : 20.000000000",
            "slew_lower_threshold_pct_fall : 80.0",
        );
        assert!(header_error(&equal).contains("slew_lower_threshold_pct_fall"));
        let crossed = edited(
            KIT_HEADER,
            "slew_lower_threshold_pct_rise : 20.000000000",
            "slew_lower_threshold_pct_rise : 80.5",
        );
        assert!(header_error(&crossed).contains("slew_lower_threshold_pct_rise"));
        let just_below = edited(
            KIT_HEADER,
            "slew_lower_threshold_pct_rise : 20.000000000",
            "slew_lower_threshold_pct_rise : 79.5",
        );
        assert!(header(&parse(&just_below).unwrap()).is_ok());
    }

    #[test]
    fn derate_outside_zero_to_one_fails() {
        for (derate, valid) in [
            ("0.0", false),
            ("-0.1", false),
            ("0.001", true),
            ("1.0", true),
            ("1.001", false),
        ] {
            let text = edited(
                KIT_HEADER,
                "slew_derate_from_library : 1.0000000000",
                &format!("slew_derate_from_library : {derate}"),
            );
            let result = header(&parse(&text).unwrap());
            assert_eq!(result.is_ok(), valid, "{derate}: {result:?}");
        }
    }

    #[test]
    fn operating_point_limits() {
        for (from, to, valid) in [
            ("nom_voltage : 1.8000000000", "nom_voltage : 0.0", false),
            ("nom_voltage : 1.8000000000", "nom_voltage : 0.001", true),
            (
                "nom_temperature : 25.000000000",
                "nom_temperature : -273.15",
                false,
            ),
            (
                "nom_temperature : 25.000000000",
                "nom_temperature : -273.0",
                true,
            ),
            ("nom_process : 1.0000000000", "nom_process : 0.0", false),
            ("nom_process : 1.0000000000", "nom_process : 0.5", true),
        ] {
            let result = header(&parse(&edited(KIT_HEADER, from, to)).unwrap());
            assert_eq!(result.is_ok(), valid, "{to}: {result:?}");
        }
    }

    #[test]
    fn header_attribute_given_twice_fails() {
        let text = edited(
            KIT_HEADER,
            "nom_voltage : 1.8000000000;",
            "nom_voltage : 1.8;\n    nom_voltage : 1.6;",
        );
        assert!(header_error(&text).contains("nom_voltage"));
    }

    // AXES

    #[test]
    fn made_up_cell_axes_come_from_its_tables() {
        let library = parse(MADE_UP_CELL).unwrap();
        let axes = cell_axes(&library, "made_up_nand2").unwrap();
        assert_eq!(
            axes,
            Axes {
                slews: vec![5.0, 20.0, 80.0],
                loads: vec![0.5, 4.0, 30.0]
            }
        );
    }

    #[test]
    fn template_only_index_is_resolved() {
        let library = parse(TEMPLATE_INDEX).unwrap();
        let axes = cell_axes(&library, "made_up_inv").unwrap();
        assert_eq!(
            axes,
            Axes {
                slews: vec![5.0, 20.0, 80.0],
                loads: vec![0.5, 4.0, 30.0]
            }
        );
        let axes = cell_axes(&library, "made_up_inv_own_loads").unwrap();
        assert_eq!(
            axes,
            Axes {
                slews: vec![5.0, 20.0, 80.0],
                loads: vec![0.25, 2.0, 15.0]
            }
        );
    }

    #[test]
    fn swapped_template_variables_are_swapped() {
        let library = parse(TEMPLATE_INDEX).unwrap();
        let axes = cell_axes(&library, "made_up_buf").unwrap();
        assert_eq!(
            axes,
            Axes {
                slews: vec![10.0, 40.0, 160.0],
                loads: vec![1.0, 8.0, 60.0]
            }
        );
    }

    #[test]
    fn wrong_or_missing_template_fails() {
        let library = parse(TEMPLATE_INDEX).unwrap();
        let message = format!(
            "{:#}",
            cell_axes(&library, "made_up_latch_check").unwrap_err()
        );
        assert!(message.contains("related_pin_transition"), "{message}");
        let message = format!(
            "{:#}",
            cell_axes(&library, "made_up_undefined_template").unwrap_err()
        );
        assert!(message.contains("made_up_missing"), "{message}");
    }

    #[test]
    fn widest_axis_is_taken_in_either_order() {
        let library = parse(TWO_OUTPUTS).unwrap();
        for cell in ["made_up_ha_wide_first", "made_up_ha_wide_second"] {
            let axes = cell_axes(&library, cell).unwrap();
            assert_eq!(axes.loads, vec![0.5, 4.0, 60.0], "{cell}");
            assert_eq!(axes.slews, vec![5.0, 20.0, 80.0], "{cell}");
        }
    }

    #[test]
    fn each_output_keeps_its_own_load_axis() {
        let library = parse(TWO_OUTPUTS).unwrap();
        for (cell, cout, sum) in [("made_up_ha_wide_first", 60.0, 30.0), ("made_up_ha_wide_second", 30.0, 60.0)] {
            let outputs = output_axes(&library, cell).unwrap();
            assert_eq!(outputs.keys().collect::<Vec<_>>(), ["COUT", "SUM"]);
            assert_eq!(outputs["COUT"].loads, vec![0.5, 4.0, cout], "{cell}");
            assert_eq!(outputs["SUM"].loads, vec![0.5, 4.0, sum], "{cell}");
            assert_eq!(outputs["SUM"].slews, vec![5.0, 20.0, 80.0]);
        }
        // the crossed cell's outputs are read apart, where one axis for both fails
        let crossed = output_axes(&library, "made_up_crossed").unwrap();
        assert_eq!(crossed["SUM"].loads, vec![1.0, 8.0, 60.0]);
        assert!(output_axes(&library, "made_up_missing").is_err());
        let made_up = parse(MADE_UP_CELL).unwrap();
        assert!(output_axes(&made_up, "made_up_decap").is_err());
    }

    #[test]
    fn timing_groups_of_one_pin_with_their_tables() {
        let library = parse(TWO_OUTPUTS).unwrap();
        // these made-up groups have no timing_sense, which a group to look up must have
        assert!(timing_groups(&library, "made_up_ha_wide_first", "SUM", "A").is_err());
        let text = TWO_OUTPUTS.replacen("related_pin : \"A\";", "related_pin : \"A\";\n timing_sense : \"positive_unate\";", 2);
        let library = parse(&text).unwrap();
        assert!(timing_groups(&library, "made_up_ha_wide_first", "SUM", "A").is_err(), "a group without cell_fall");
        let text = text.replace(
            "                    values (\"13.0, 25.0, 120.0\", \\\n                            \"17.0, 30.0, 127.0\", \\\n                            \"34.0, 49.0, 151.0\");\n                }",
            "                    values (\"13.0, 25.0, 120.0\", \\\n                            \"17.0, 30.0, 127.0\", \\\n                            \"34.0, 49.0, 151.0\");\n                }\n                cell_fall (\"made_up_delay\") {\n                    index_1 (\"5.0, 20.0, 80.0\");\n                    index_2 (\"0.5, 4.0, 30.0\");\n                    values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\");\n                }",
        );
        let library = parse(&text).unwrap();
        let groups = timing_groups(&library, "made_up_ha_wide_first", "SUM", "A").unwrap();
        assert_eq!(groups.len(), 1);
        assert_eq!(groups[0].timing_sense, "positive_unate");
        assert_eq!(groups[0].when, None);
        assert_eq!(groups[0].cell_rise.values[2], vec![34.0, 49.0, 151.0]);
        assert_eq!(groups[0].cell_fall.loads, vec![0.5, 4.0, 30.0]);
        assert_eq!(groups[0].cell_fall.values[1], vec![4.0, 5.0, 6.0]);
        assert!(timing_groups(&library, "made_up_ha_wide_first", "SUM", "B").is_err());
        assert!(timing_groups(&library, "made_up_ha_wide_first", "CARRY", "A").is_err());

        // a row short of its index, and a garbled number
        let short = parse(&text.replace("\"4, 5, 6\"", "\"4, 5\"")).unwrap();
        assert!(timing_groups(&short, "made_up_ha_wide_first", "SUM", "A").is_err());
        let garbled = parse(&text.replace("\"4, 5, 6\"", "\"4, x, 6\"")).unwrap();
        assert!(timing_groups(&garbled, "made_up_ha_wide_first", "SUM", "A").is_err());
    }

    #[test]
    fn axes_that_do_not_nest_fail() {
        let library = parse(TWO_OUTPUTS).unwrap();
        for cell in ["made_up_crossed", "made_up_same_span"] {
            let message = cell_axes(&library, cell).unwrap_err().to_string();
            assert!(
                message.contains(cell) && message.contains("load"),
                "{message}"
            );
        }
    }

    #[test]
    fn unknown_cell_fails() {
        let library = parse(MADE_UP_CELL).unwrap();
        assert!(
            cell_axes(&library, "made_up_nor2")
                .unwrap_err()
                .to_string()
                .contains("made_up_nor2")
        );
        assert!(
            pin_capacitances(&library, "made_up_nor2")
                .unwrap_err()
                .to_string()
                .contains("made_up_nor2")
        );
    }

    #[test]
    fn cell_without_delay_tables_fails() {
        let library = parse(&edited(
            MADE_UP_CELL,
            "cell (\"made_up_tbuf\")",
            "cell (\"made_up_decap\") { area : 1.0; }\n    cell (\"made_up_tbuf\")",
        ))
        .unwrap();
        assert!(
            cell_axes(&library, "made_up_decap")
                .unwrap_err()
                .to_string()
                .contains("no cell_rise")
        );
    }

    #[test]
    fn axis_not_increasing_fails() {
        let cases = [
            ("0.5, 4.0, 30.0", "0.5, 4.0, 4.0", "line 57"),
            ("5.0, 20.0, 80.0", "20.0, 5.0, 80.0", "line 56"),
            ("0.5, 4.0, 30.0", "0.5, 4.O, 30.0", "line 57"),
        ];
        for (from, to, line) in cases {
            let library = parse(&edited(MADE_UP_CELL, from, to)).unwrap();
            let message = format!("{:#}", cell_axes(&library, "made_up_nand2").unwrap_err());
            assert!(message.contains(line), "{to}: {message}");
        }
        let library = parse(&edited(
            MADE_UP_CELL,
            "index_2 (\"0.5, 4.0, 30.0\");",
            "index_2 ();",
        ))
        .unwrap();
        let message = format!("{:#}", cell_axes(&library, "made_up_nand2").unwrap_err());
        assert!(message.contains("index_2 is empty"), "{message}");
    }

    // PINS

    #[test]
    fn pin_capacitances_of_made_up_cells() {
        let library = parse(MADE_UP_CELL).unwrap();
        let pins = pin_capacitances(&library, "made_up_nand2").unwrap();
        assert_eq!(pins.keys().collect::<Vec<_>>(), ["A", "B"]);
        assert_eq!(
            pins["A"],
            PinCapacitance {
                capacitance: 2.1,
                rise: Some(2.2),
                fall: Some(2.0)
            }
        );
        assert_eq!(
            pins["B"],
            PinCapacitance {
                capacitance: 2.3,
                rise: None,
                fall: None
            }
        );

        let pins = pin_capacitances(&library, "made_up_tbuf").unwrap();
        assert_eq!(pins.keys().collect::<Vec<_>>(), ["A", "TE_B", "Z"]);
        assert_eq!(
            pins["TE_B"],
            PinCapacitance {
                capacitance: 3.4,
                rise: Some(3.5),
                fall: Some(3.3)
            }
        );
        assert_eq!(
            pins["Z"],
            PinCapacitance {
                capacitance: 1.7,
                rise: None,
                fall: None
            }
        );
    }

    #[test]
    fn missing_or_garbled_pin_capacitance_fails() {
        let cases = [
            ("capacitance : 2.3;", "", "capacitance"),
            ("capacitance : 2.3;", "capacitance : 2..3;", "line 48"),
            (
                "rise_capacitance : 2.2;",
                "rise_capacitance : x;",
                "rise_capacitance",
            ),
            ("capacitance : 2.3;", "capacitance : -0.001;", "negative"),
            ("direction : input;", "", "direction"),
            ("direction : input;", "direction : sideways;", "sideways"),
            ("pin (\"B\")", "pin ()", "no name"),
        ];
        for (from, to, expected) in cases {
            let library = parse(&edited(MADE_UP_CELL, from, to)).unwrap();
            let message = format!(
                "{:#}",
                pin_capacitances(&library, "made_up_nand2").unwrap_err()
            );
            assert!(message.contains(expected), "{to}: {message}");
        }
        let library = parse(&edited(
            MADE_UP_CELL,
            "capacitance : 2.3;",
            "capacitance : 0.0;",
        ))
        .unwrap();
        assert_eq!(
            pin_capacitances(&library, "made_up_nand2").unwrap()["B"].capacitance,
            0.0
        );
        let library = parse(&edited(MADE_UP_CELL, "capacitance : 1.7;", "")).unwrap();
        assert!(
            pin_capacitances(&library, "made_up_tbuf")
                .unwrap_err()
                .to_string()
                .contains("capacitance")
        );
    }

    // KIT

    #[test]
    fn kit_liberty_axes_and_capacitances() {
        let kit = Kit::from_env("sky130A").unwrap();
        let start = Instant::now();
        let library = read_file(&kit.liberty("tt_025C_1v80")).unwrap();
        eprintln!(
            "parsed the tt_025C_1v80 Liberty in {:.2} s",
            start.elapsed().as_secs_f64()
        );

        let kit_header = header(&library).unwrap();
        assert_eq!(kit_header, header(&parse(KIT_HEADER).unwrap()).unwrap());

        for short in ["clkinv_8", "a221oi_2"] {
            let axes = cell_axes(&library, &kit.cell_name(short)).unwrap();
            assert_eq!(axes.slews.len(), 7, "{short}");
            assert_eq!((axes.slews[0], axes.slews[6]), (0.01, 1.5), "{short}");
            assert_eq!(axes.loads.len(), 7, "{short}");
        }

        // The delay tables end their load axis at 0.0961403 pF, the power tables of the same pin at 0.09614034 pF.
        let loads = cell_axes(&library, &kit.cell_name("a221oi_2"))
            .unwrap()
            .loads;
        assert_eq!((loads[0], loads[6]), (0.0005, 0.0961403));

        let pins = pin_capacitances(&library, &kit.cell_name("a221oi_2")).unwrap();
        assert_eq!(
            pins.keys().collect::<Vec<_>>(),
            ["A1", "A2", "B1", "B2", "C1"]
        );
        assert_eq!(
            pins["A1"],
            PinCapacitance {
                capacitance: 0.004306,
                rise: Some(0.004479),
                fall: Some(0.004132)
            }
        );

        // Every cell either has axes or has no delay table at all (decaps, diode, tie and spare cells).
        let mut without_tables = 0;
        for cell in library.children("cell") {
            if let Err(error) = cell_axes(&library, cell.name()) {
                assert!(error.to_string().contains("no cell_rise"), "{error:#}");
                without_tables += 1;
            }
            pin_capacitances(&library, cell.name()).unwrap();
        }
        assert_eq!(
            (library.children("cell").count(), without_tables),
            (428, 14)
        );
    }
}
