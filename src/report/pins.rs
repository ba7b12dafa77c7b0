use crate::liberty::{self, read::PinCapacitance};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct PinRow {
    pub cell: String,
    pub pin: String,
    pub attribute: &'static str,
    pub own_ff: Option<f64>,
    pub kit_ff: Option<f64>,
}

impl PinRow {
    pub fn error_pct(&self) -> Option<f64> {
        Some((self.own_ff? - self.kit_ff?) / self.kit_ff? * 100.0)
    }
}

/// Rows for every pin and attribute given in either library, capacitances in fF.
pub fn compare_pins(
    cell: &str,
    own: &BTreeMap<String, PinCapacitance>,
    own_scale: f64,
    kit: &BTreeMap<String, PinCapacitance>,
    kit_scale: f64,
) -> Result<Vec<PinRow>> {
    let own_only: Vec<&str> = own.keys().filter(|pin| !kit.contains_key(*pin)).map(String::as_str).collect();
    let kit_only: Vec<&str> = kit.keys().filter(|pin| !own.contains_key(*pin)).map(String::as_str).collect();
    if !own_only.is_empty() || !kit_only.is_empty() {
        bail!("cell {cell}: pins differ from the kit (only ours: {own_only:?}, only the kit's: {kit_only:?})");
    }

    let mut rows = Vec::new();
    for (pin, ours) in own {
        let theirs = &kit[pin];
        let pairs = [
            ("capacitance", Some(ours.capacitance), Some(theirs.capacitance)),
            ("rise_capacitance", ours.rise, theirs.rise),
            ("fall_capacitance", ours.fall, theirs.fall),
        ];
        for (attribute, own_value, kit_value) in pairs {
            if own_value.is_none() && kit_value.is_none() {
                continue;
            }
            if kit_value == Some(0.0) {
                bail!("cell {cell}: the kit gives pin {pin} a {attribute} of zero, so the relative error is undefined");
            }
            rows.push(PinRow {
                cell: cell.to_string(),
                pin: pin.clone(),
                attribute,
                own_ff: own_value.map(|value| value * own_scale),
                kit_ff: kit_value.map(|value| value * kit_scale),
            });
        }
    }
    Ok(rows)
}

pub fn femtofarads_per_unit(library: &liberty::read::Group, file: &Path) -> Result<f64> {
    let header = liberty::read::header(library).with_context(|| format!("reading the header of {}", file.display()))?;
    Ok(header.capacitance_unit_f * 1e15)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(entries: &[(&str, f64, Option<f64>, Option<f64>)]) -> BTreeMap<String, PinCapacitance> {
        entries
            .iter()
            .map(|(name, capacitance, rise, fall)| {
                (name.to_string(), PinCapacitance { capacitance: *capacitance, rise: *rise, fall: *fall })
            })
            .collect()
    }

    #[test]
    fn pin_rows_in_femtofarads() {
        let own = pins(&[("A", 0.0242242, Some(0.0242272), None)]);
        let kit = pins(&[("A", 0.020211, Some(0.021581), None)]);
        let rows = compare_pins("made_up_inv", &own, 1000.0, &kit, 1000.0).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].attribute, "capacitance");
        assert!((rows[0].own_ff.unwrap() - 24.2242).abs() < 1e-9);
        assert!((rows[0].error_pct().unwrap() - (24.2242 - 20.211) / 20.211 * 100.0).abs() < 1e-9);

        let own = pins(&[("A", 0.02, Some(0.021), Some(0.019))]);
        let rows = compare_pins("made_up_inv", &own, 1000.0, &kit, 1000.0).unwrap();
        assert_eq!(rows.len(), 3);
        assert_eq!((rows[2].kit_ff, rows[2].error_pct()), (None, None));
    }

    #[test]
    fn pin_mismatch_or_zero_kit_value_fails() {
        let own = pins(&[("A", 0.02, None, None), ("B", 0.02, None, None)]);
        let kit = pins(&[("A", 0.02, None, None), ("C", 0.02, None, None)]);
        let message = compare_pins("made_up_nand2", &own, 1000.0, &kit, 1000.0).unwrap_err().to_string();
        assert!(message.contains("[\"B\"]") && message.contains("[\"C\"]"), "{message}");

        let own = pins(&[("A", 0.02, None, None)]);
        let kit = pins(&[("A", 0.0, None, None)]);
        let message = compare_pins("made_up_inv", &own, 1000.0, &kit, 1000.0).unwrap_err().to_string();
        assert!(message.contains("zero"), "{message}");
    }
}
