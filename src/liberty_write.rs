use crate::char::{CellModel, Corner, Table};
use crate::liberty_read::Header;
use std::fmt::Write;

/// Cell area and the written models of one corner.
pub struct LibraryModel<'a> {
    pub name: String,
    pub header: &'a Header,
    pub corner: &'a Corner,
    pub cells: Vec<(&'a CellModel, f64)>,
    pub comment: String,
}

fn number(value: f64) -> String {
    format!("{value:.7}")
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

fn short_name(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

fn template_name(cell: &str) -> String {
    format!("delay_{}", short_name(cell))
}

fn write_table(out: &mut String, kind: &str, template: &str, table: &Table) {
    let _ = writeln!(out, "        {kind} (\"{template}\") {{");
    let _ = writeln!(out, "          index_1 (\"{}\");", list(&table.slews));
    let _ = writeln!(out, "          index_2 (\"{}\");", list(&table.loads));
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row))).collect();
    let _ = writeln!(out, "          values ( \\\n            {} );", rows.join(", \\\n            "));
    let _ = writeln!(out, "        }}");
}

pub fn write(library: &LibraryModel) -> String {
    let header = library.header;
    let corner = library.corner;
    let mut out = String::new();
    let _ = writeln!(out, "/* {} */", library.comment);
    let _ = writeln!(out, "library (\"{}\") {{", library.name);

    // UNITS AND THRESHOLDS
    let _ = writeln!(out, "  technology (\"cmos\");");
    let _ = writeln!(out, "  delay_model : \"table_lookup\";");
    let _ = writeln!(out, "  time_unit : \"{}\";", header.time_unit);
    let _ = writeln!(out, "  voltage_unit : \"{}\";", header.voltage_unit);
    let _ = writeln!(out, "  current_unit : \"{}\";", header.current_unit);
    let _ = writeln!(out, "  pulling_resistance_unit : \"{}\";", header.pulling_resistance_unit);
    let _ = writeln!(out, "  leakage_power_unit : \"{}\";", header.leakage_power_unit);
    let _ = writeln!(
        out,
        "  capacitive_load_unit ({}, \"{}\");",
        header.capacitive_load_unit.0, header.capacitive_load_unit.1
    );
    for (name, value) in [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
    ] {
        let _ = writeln!(out, "  {name} : {value};");
    }
    let _ = writeln!(out, "  default_max_transition : {};", number(max_slew(library)));
    let _ = writeln!(out, "  nom_process : 1.0;");
    let _ = writeln!(out, "  nom_voltage : {};", corner.vdd);
    let _ = writeln!(out, "  nom_temperature : {};", corner.temp);
    let _ = writeln!(out, "  default_operating_conditions : \"{}\";", corner.name);
    let _ = writeln!(out, "  operating_conditions (\"{}\") {{", corner.name);
    let _ = writeln!(out, "    process : 1.0;");
    let _ = writeln!(out, "    voltage : {};", corner.vdd);
    let _ = writeln!(out, "    temperature : {};", corner.temp);
    let _ = writeln!(out, "  }}");
    for (rail, volts) in [("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)] {
        let _ = writeln!(out, "  voltage_map (\"{rail}\", {volts});");
    }

    // TEMPLATES
    for (cell, _) in &library.cells {
        let _ = writeln!(out, "  lu_table_template (\"{}\") {{", template_name(&cell.name));
        let _ = writeln!(out, "    variable_1 : input_net_transition;");
        let _ = writeln!(out, "    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(&cell.axes.slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", list(&cell.axes.loads));
        let _ = writeln!(out, "  }}");
    }

    // CELLS
    for (cell, area) in &library.cells {
        let template = template_name(&cell.name);
        let _ = writeln!(out, "  cell (\"{}\") {{", cell.name);
        let _ = writeln!(out, "    area : {};", number(*area));
        for (rail, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
            let _ = writeln!(out, "    pg_pin (\"{rail}\") {{");
            let _ = writeln!(out, "      pg_type : \"{kind}\";");
            let _ = writeln!(out, "      voltage_name : \"{rail}\";");
            let _ = writeln!(out, "    }}");
        }
        for input in &cell.inputs {
            let cap = &cell.capacitance[input];
            let _ = writeln!(out, "    pin (\"{input}\") {{");
            let _ = writeln!(out, "      direction : \"input\";");
            let _ = writeln!(out, "      related_power_pin : \"VPWR\";");
            let _ = writeln!(out, "      related_ground_pin : \"VGND\";");
            let _ = writeln!(out, "      capacitance : {};", number((cap.rise + cap.fall) / 2.0));
            let _ = writeln!(out, "      rise_capacitance : {};", number(cap.rise));
            let _ = writeln!(out, "      fall_capacitance : {};", number(cap.fall));
            let _ = writeln!(out, "      max_transition : {};", number(*cell.axes.slews.last().unwrap()));
            let _ = writeln!(out, "    }}");
        }
        for output in &cell.outputs {
            let _ = writeln!(out, "    pin (\"{output}\") {{");
            let _ = writeln!(out, "      direction : \"output\";");
            let _ = writeln!(out, "      function : \"{}\";", cell.functions[output]);
            let _ = writeln!(out, "      related_power_pin : \"VPWR\";");
            let _ = writeln!(out, "      related_ground_pin : \"VGND\";");
            let _ = writeln!(out, "      max_capacitance : {};", number(*cell.axes.loads.last().unwrap()));
            for arc in cell.arcs.iter().filter(|arc| &arc.output == output) {
                let _ = writeln!(out, "      timing () {{");
                let _ = writeln!(out, "        related_pin : \"{}\";", arc.input);
                let _ = writeln!(out, "        timing_sense : \"{}\";", arc.sense.liberty());
                let _ = writeln!(out, "        timing_type : \"combinational\";");
                write_table(&mut out, "cell_rise", &template, &arc.rise.delay);
                write_table(&mut out, "rise_transition", &template, &arc.rise.transition);
                write_table(&mut out, "cell_fall", &template, &arc.fall.delay);
                write_table(&mut out, "fall_transition", &template, &arc.fall.transition);
                let _ = writeln!(out, "      }}");
            }
            let _ = writeln!(out, "    }}");
        }
        let _ = writeln!(out, "  }}");
    }
    let _ = writeln!(out, "}}");
    out
}

fn max_slew(library: &LibraryModel) -> f64 {
    library
        .cells
        .iter()
        .filter_map(|(cell, _)| cell.axes.slews.last().copied())
        .fold(0.0, f64::max)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::{ArcModel, EdgeTables, PinCap};
    use crate::function::Sense;
    use crate::liberty_read::{self, Axes};
    use std::collections::BTreeMap;

    fn table(base: f64) -> Table {
        Table {
            slews: vec![0.01, 0.1, 1.0],
            loads: vec![0.001, 0.01, 0.1],
            values: (0..3).map(|i| (0..3).map(|j| base + i as f64 * 0.1 + j as f64 * 0.01).collect()).collect(),
        }
    }

    fn edge(base: f64) -> EdgeTables {
        EdgeTables { delay: table(base), transition: table(base + 1.0), states: vec![] }
    }

    #[test]
    fn written_library_reads_back() {
        let header_text = std::fs::read_to_string(
            std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit_tt_header.lib"),
        )
        .unwrap();
        let header = liberty_read::header(&liberty_read::parse(&header_text).unwrap()).unwrap();
        let corner = Corner { name: "tt_025C_1v80".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 };
        let cell = CellModel {
            name: "sky130_fd_sc_hd__demo_1".into(),
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            functions: BTreeMap::from([("Y".to_string(), "(!A)".to_string())]),
            capacitance: BTreeMap::from([("A".to_string(), PinCap { rise: 0.0021, fall: 0.0019 })]),
            arcs: vec![ArcModel {
                input: "A".into(),
                output: "Y".into(),
                sense: Sense::Negative,
                rise: edge(0.2),
                fall: edge(0.5),
            }],
            axes: Axes { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01, 0.1] },
            jobs: 0,
            notes: vec![],
        };
        let library = LibraryModel {
            name: "sard_test".into(),
            header: &header,
            corner: &corner,
            cells: vec![(&cell, 3.75)],
            comment: "made up for a test".into(),
        };
        let text = write(&library);
        let parsed = liberty_read::parse(&text).unwrap();
        let read_back = liberty_read::header(&parsed).unwrap();
        assert_eq!(read_back.library, "sard_test");
        assert_eq!(liberty_read::Header { library: header.library.clone(), ..read_back }, header);
        let axes = liberty_read::cell_axes(&parsed, "sky130_fd_sc_hd__demo_1").unwrap();
        assert_eq!(axes, cell.axes);
        let pins = liberty_read::pin_capacitances(&parsed, "sky130_fd_sc_hd__demo_1").unwrap();
        assert_eq!(pins["A"].rise, Some(0.0021));
        assert_eq!(pins["A"].fall, Some(0.0019));
        assert_eq!(pins["A"].capacitance, 0.002);

        // the rise table holds the rise values, and its last row and column are in place
        let rise = text.split("cell_rise").nth(1).unwrap();
        assert!(rise.contains("\"0.4000000, 0.4100000, 0.4200000\" );"), "{rise}");
        let fall = text.split("cell_fall").nth(1).unwrap();
        assert!(fall.contains("\"0.5000000, 0.5100000, 0.5200000\""), "{fall}");
        assert!(text.contains("timing_sense : \"negative_unate\";"));
        assert!(text.contains("area : 3.7500000;"));
    }
}
