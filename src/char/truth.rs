use super::{Bench, CellSetup, num};
use crate::function::TruthTable;
use crate::runner::{Job, Measurements};
use crate::template;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

impl<'a> Bench<'a> {
    pub fn truth_job(&self, cell: &CellSetup) -> Result<Job> {
        let mut values = self.header_values(cell)?;
        let inputs: Vec<String> =
            cell.inputs.iter().map(|pin| format!("v_{} {pin} 0 0", pin.to_lowercase())).collect();
        let mut vectors = Vec::new();
        let mut measures = Vec::new();
        for vector in 0..1usize << cell.inputs.len() {
            for (bit, pin) in cell.inputs.iter().enumerate() {
                let level = if vector & (1 << bit) != 0 { self.corner.vdd } else { 0.0 };
                vectors.push(format!("alter v_{} = {}", pin.to_lowercase(), num(level)));
            }
            vectors.push("op".to_string());
            for output in &cell.outputs {
                let name = format!("o_{}_{vector}", output.to_lowercase());
                vectors.push(format!("let {name} = v({output})"));
                vectors.push(format!("print {name}"));
                measures.push(name);
            }
        }
        values.insert("inputs", inputs.join("\n"));
        values.insert("vectors", vectors.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/truth.sp")?, &values)?;
        Ok(Job { name: format!("{}/truth", cell.name), deck, measures })
    }

    /// Logic levels from the truth-table run; a level between the rails is an error. A
    /// three-state output's function is taken over the vectors that leave its driver on, and the
    /// input that turns it off is not one of its inputs.
    pub fn truth_tables(&self, cell: &CellSetup, values: &Measurements) -> Result<BTreeMap<String, TruthTable>> {
        let mut tables = BTreeMap::new();
        for output in &cell.outputs {
            let condition = match cell.three_state.get(output) {
                Some(condition) => {
                    let bit = cell.inputs.iter().position(|pin| *pin == condition.pin);
                    let bit = bit.with_context(|| format!("{} turns {output} off but is not an input", condition.pin))?;
                    Some((bit, condition.off_high))
                }
                None => None,
            };
            let mut inputs = cell.inputs.clone();
            if let Some((bit, _)) = condition {
                inputs.remove(bit);
            }
            let mut bits = Vec::new();
            for vector in 0..1usize << cell.inputs.len() {
                if let Some((bit, off_high)) = condition
                    && (vector & (1 << bit) != 0) == off_high
                {
                    continue;
                }
                let name = format!("o_{}_{vector}", output.to_lowercase());
                let level = *values.get(&name).with_context(|| format!("truth table lacks {name}"))?;
                bits.push(logic_level(level, self.corner.vdd).with_context(|| format!("{} vector {vector}", cell.name))?);
            }
            tables.insert(output.clone(), TruthTable::new(inputs, bits)?);
        }
        Ok(tables)
    }

}


pub fn logic_level(volts: f64, vdd: f64) -> Result<bool> {
    if volts >= 0.9 * vdd {
        Ok(true)
    } else if volts <= 0.1 * vdd {
        Ok(false)
    } else {
        bail!("output settles at {volts:.3} V, between the rails")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::testing::{demo_cell, kit_header, typical};
    use std::path::Path;

    #[test]
    fn logic_levels_at_the_limits() {
        assert!(logic_level(1.63, 1.8).unwrap());
        assert!(logic_level(1.61, 1.8).is_err());
        assert!(!logic_level(0.17, 1.8).unwrap());
        assert!(logic_level(0.19, 1.8).is_err());
    }

    #[test]
    fn port_outside_the_cell_table_fails() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let mut cell = demo_cell(&["A", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A"]);
        assert!(bench.truth_job(&cell).is_err());

        // an output left idle, as the refinement of one output of two leaves the other, is not read
        cell.idle_outputs = vec!["C".into()];
        let job = bench.truth_job(&cell).unwrap();
        assert!(job.measures.iter().all(|name| name.starts_with("o_y_")), "{:?}", job.measures);
    }

    #[test]
    fn three_state_output_is_read_where_its_driver_is_on() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let mut cell = demo_cell(&["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], &["A", "TE_B"]);
        cell.outputs = vec!["Z".into()];

        // vectors 2 and 3 have TE_B high, where Z floats near mid-rail
        let values: Measurements =
            [("o_z_0", 0.0), ("o_z_1", 1.8), ("o_z_2", 0.9), ("o_z_3", 0.85)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        assert!(bench.truth_tables(&cell, &values).is_err(), "a floating level without a three-state condition");

        let condition = crate::char::ThreeState { pin: "TE_B".into(), off_high: true };
        cell.three_state = BTreeMap::from([("Z".to_string(), condition)]);
        let tables = bench.truth_tables(&cell, &values).unwrap();
        assert_eq!(tables["Z"], TruthTable::new(vec!["A".into()], vec![false, true]).unwrap());

        // driven low by !TE_B the rows swap
        let condition = crate::char::ThreeState { pin: "TE_B".into(), off_high: false };
        cell.three_state = BTreeMap::from([("Z".to_string(), condition)]);
        let values: Measurements =
            [("o_z_0", 0.9), ("o_z_1", 0.9), ("o_z_2", 1.8), ("o_z_3", 0.0)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        let tables = bench.truth_tables(&cell, &values).unwrap();
        assert_eq!(tables["Z"].outputs, vec![true, false]);

        let missing: Measurements = [("o_z_2", 1.8)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        assert!(bench.truth_tables(&cell, &missing).is_err());
    }
}
