use crate::char::groups::{sdf_cond, when};
use crate::char::{ArcModel, CellModel, Corner};
use crate::liberty::table::Table;
use crate::function::SideState;
use crate::liberty::read::Header;
use crate::liberty::waveform::{self, DriverWaveform};
use std::fmt::Write;

/// Cell area and the written models of one corner.
pub struct LibraryModel<'a> {
    pub name: String,
    pub header: &'a Header,
    pub corner: &'a Corner,
    pub cells: Vec<(&'a CellModel, f64)>,
    pub comment: String,
    /// also write each cell's groups with `when` and `sdf_cond`
    pub conditional: bool,
    /// the driver waveform of every bench, named by every input pin
    pub waveform: Option<&'a DriverWaveform>,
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

// An output with a load axis of its own has a template of its own.
fn output_template(cell: &CellModel, output: &str) -> String {
    if cell.output_loads.contains_key(output) {
        format!("{}_{output}", template_name(&cell.name))
    } else {
        template_name(&cell.name)
    }
}

fn write_template(out: &mut String, name: &str, slews: &[f64], loads: &[f64]) {
    let _ = writeln!(out, "  lu_table_template (\"{name}\") {{");
    let _ = writeln!(out, "    variable_1 : input_net_transition;");
    let _ = writeln!(out, "    variable_2 : total_output_net_capacitance;");
    let _ = writeln!(out, "    index_1 (\"{}\");", list(slews));
    let _ = writeln!(out, "    index_2 (\"{}\");", list(loads));
    let _ = writeln!(out, "  }}");
}

fn write_group(out: &mut String, template: &str, arc: &ArcModel, state: Option<&SideState>) {
    let _ = writeln!(out, "      timing () {{");
    let _ = writeln!(out, "        related_pin : \"{}\";", arc.input);
    let _ = writeln!(out, "        timing_sense : \"{}\";", arc.sense.liberty());
    let _ = writeln!(out, "        timing_type : \"{}\";", arc.kind.liberty());
    if let Some(state) = state {
        let _ = writeln!(out, "        when : \"{}\";", when(state));
        let _ = writeln!(out, "        sdf_cond : \"{}\";", sdf_cond(state));
    }
    write_table(out, "cell_rise", template, &arc.rise.delay);
    write_table(out, "rise_transition", template, &arc.rise.transition);
    write_table(out, "cell_fall", template, &arc.fall.delay);
    write_table(out, "fall_transition", template, &arc.fall.transition);
    let _ = writeln!(out, "      }}");
}

fn constraint_template(cell: &str) -> String {
    format!("constraint_{}", short_name(cell))
}

fn pulse_template(cell: &str) -> String {
    format!("pulse_{}", short_name(cell))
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
        if cell.output_loads.is_empty() {
            write_template(&mut out, &template_name(&cell.name), &cell.axes.slews, &cell.axes.loads);
        }
        for (output, loads) in &cell.output_loads {
            write_template(&mut out, &output_template(cell, output), &cell.axes.slews, loads);
        }
        if let Some(first) = cell.constraints.first() {
            let _ = writeln!(out, "  lu_table_template (\"{}\") {{", constraint_template(&cell.name));
            let _ = writeln!(out, "    variable_1 : related_pin_transition;");
            let _ = writeln!(out, "    variable_2 : constrained_pin_transition;");
            let _ = writeln!(out, "    index_1 (\"{}\");", list(&first.rise.slews));
            let _ = writeln!(out, "    index_2 (\"{}\");", list(&first.rise.loads));
            let _ = writeln!(out, "  }}");
        }
        if let Some(pulse) = &cell.pulse_width {
            let _ = writeln!(out, "  lu_table_template (\"{}\") {{", pulse_template(&cell.name));
            let _ = writeln!(out, "    variable_1 : related_pin_transition;");
            let _ = writeln!(out, "    index_1 (\"{}\");", list(&pulse.slews));
            let _ = writeln!(out, "  }}");
        }
    }

    if let Some(shape) = library.waveform {
        let mut slews: Vec<f64> = library.cells.iter().flat_map(|(cell, _)| cell.axes.slews.iter().copied()).collect();
        slews.sort_by(f64::total_cmp);
        slews.dedup();
        waveform::write(&mut out, shape, &slews, header.slew_derate_from_library);
    }

    // CELLS
    for (cell, area) in &library.cells {
        let _ = writeln!(out, "  cell (\"{}\") {{", cell.name);
        let _ = writeln!(out, "    area : {};", number(*area));
        for (rail, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
            let _ = writeln!(out, "    pg_pin (\"{rail}\") {{");
            let _ = writeln!(out, "      pg_type : \"{kind}\";");
            let _ = writeln!(out, "      voltage_name : \"{rail}\";");
            let _ = writeln!(out, "    }}");
        }
        if let Some(ff) = &cell.ff {
            let _ = writeln!(out, "    ff (\"{}\", \"{}\") {{", ff.state, ff.state_inverse);
            let _ = writeln!(out, "      clocked_on : \"{}\";", ff.clocked_on);
            let _ = writeln!(out, "      next_state : \"{}\";", ff.next_state);
            let _ = writeln!(out, "    }}");
        }
        for input in &cell.inputs {
            let cap = &cell.capacitance[input];
            let _ = writeln!(out, "    pin (\"{input}\") {{");
            let _ = writeln!(out, "      direction : \"input\";");
            if cell.ff.as_ref().is_some_and(|ff| &ff.clocked_on == input) {
                let _ = writeln!(out, "      clock : true;");
            }
            let _ = writeln!(out, "      related_power_pin : \"VPWR\";");
            let _ = writeln!(out, "      related_ground_pin : \"VGND\";");
            let _ = writeln!(out, "      capacitance : {};", number((cap.rise + cap.fall) / 2.0));
            let _ = writeln!(out, "      rise_capacitance : {};", number(cap.rise));
            let _ = writeln!(out, "      fall_capacitance : {};", number(cap.fall));
            let _ = writeln!(out, "      max_transition : {};", number(*cell.axes.slews.last().unwrap()));
            if library.waveform.is_some() {
                let _ = writeln!(out, "      driver_waveform_rise : \"{}\";", waveform::RISE_NAME);
                let _ = writeln!(out, "      driver_waveform_fall : \"{}\";", waveform::FALL_NAME);
            }
            if let Some(pulse) = cell.pulse_width.as_ref().filter(|pulse| &pulse.clock == input) {
                let template = pulse_template(&cell.name);
                let _ = writeln!(out, "      timing () {{");
                let _ = writeln!(out, "        related_pin : \"{input}\";");
                let _ = writeln!(out, "        timing_type : \"min_pulse_width\";");
                for (kind, values) in [("rise_constraint", &pulse.high), ("fall_constraint", &pulse.low)] {
                    let _ = writeln!(out, "        {kind} (\"{template}\") {{");
                    let _ = writeln!(out, "          index_1 (\"{}\");", list(&pulse.slews));
                    let _ = writeln!(out, "          values (\"{}\");", list(values));
                    let _ = writeln!(out, "        }}");
                }
                let _ = writeln!(out, "      }}");
            }
            for constraint in cell.constraints.iter().filter(|constraint| &constraint.pin == input) {
                let template = constraint_template(&cell.name);
                let _ = writeln!(out, "      timing () {{");
                let _ = writeln!(out, "        related_pin : \"{}\";", constraint.related);
                let _ = writeln!(out, "        timing_type : \"{}\";", constraint.kind.liberty());
                write_table(&mut out, "rise_constraint", &template, &constraint.rise);
                write_table(&mut out, "fall_constraint", &template, &constraint.fall);
                let _ = writeln!(out, "      }}");
            }
            let _ = writeln!(out, "    }}");
        }
        for output in &cell.outputs {
            let _ = writeln!(out, "    pin (\"{output}\") {{");
            let _ = writeln!(out, "      direction : \"output\";");
            let _ = writeln!(out, "      function : \"{}\";", cell.functions[output]);
            if let Some(condition) = cell.three_state.get(output) {
                let cap = &cell.output_capacitance[output];
                let _ = writeln!(out, "      three_state : \"{condition}\";");
                // one figure, because OpenSTA adds it to the net load and the tables were run so
                let _ = writeln!(out, "      capacitance : {};", number((cap.rise + cap.fall) / 2.0));
            }
            let _ = writeln!(out, "      related_power_pin : \"VPWR\";");
            let _ = writeln!(out, "      related_ground_pin : \"VGND\";");
            let loads = cell.output_loads.get(output).unwrap_or(&cell.axes.loads);
            let _ = writeln!(out, "      max_capacitance : {};", number(*loads.last().unwrap()));
            let template = output_template(cell, output);
            for arc in cell.arcs.iter().filter(|arc| &arc.output == output) {
                write_group(&mut out, &template, arc, None);
            }
            if library.conditional {
                for group in cell.conditional.iter().filter(|group| &group.arc.output == output) {
                    write_group(&mut out, &template, &group.arc, Some(&group.state));
                }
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
    use crate::char::{ArcKind, ArcModel, EdgeTables, PinCap};
    use crate::function::Sense;
    use crate::liberty::{self, read::Axes};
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
        let header = liberty::read::header(&liberty::read::parse(&header_text).unwrap()).unwrap();
        let corner = Corner { name: "tt_025C_1v80".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 };
        let cell = CellModel {
            name: "sky130_fd_sc_hd__demo_1".into(),
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            functions: BTreeMap::from([("Y".to_string(), "(!A)".to_string())]),
            three_state: BTreeMap::new(),
            output_capacitance: BTreeMap::new(),
            capacitance: BTreeMap::from([("A".to_string(), PinCap { rise: 0.0021, fall: 0.0019 })]),
            arcs: vec![ArcModel {
                input: "A".into(),
                output: "Y".into(),
                kind: ArcKind::Combinational,
                sense: Sense::Negative,
                rise: edge(0.2),
                fall: edge(0.5),
            }],
            axes: Axes { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01, 0.1] },
            jobs: 0,
            notes: vec![],
            ..Default::default()
        };
        let library = LibraryModel {
            name: "sard_test".into(),
            header: &header,
            corner: &corner,
            cells: vec![(&cell, 3.75)],
            comment: "made up for a test".into(),
            conditional: false,
            waveform: None,
        };
        let text = write(&library);
        let parsed = liberty::read::parse(&text).unwrap();
        let read_back = liberty::read::header(&parsed).unwrap();
        assert_eq!(read_back.library, "sard_test");
        assert_eq!(liberty::read::Header { library: header.library.clone(), ..read_back }, header);
        let axes = liberty::read::cell_axes(&parsed, "sky130_fd_sc_hd__demo_1").unwrap();
        assert_eq!(axes, cell.axes);
        let pins = liberty::read::pin_capacitances(&parsed, "sky130_fd_sc_hd__demo_1").unwrap();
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

    fn written(cell: &CellModel, area: f64) -> String {
        let (header, corner) = (crate::char::testing::kit_header(), crate::char::testing::typical());
        let library = LibraryModel {
            name: "sard_test".into(),
            header: &header,
            corner: &corner,
            cells: vec![(cell, area)],
            comment: "made up for a test".into(),
            conditional: false,
            waveform: None,
        };
        write(&library)
    }

    fn three_state_cell() -> CellModel {
        let arc = |input: &str, kind, sense, base| ArcModel {
            input: input.into(),
            output: "Z".into(),
            kind,
            sense,
            rise: edge(base),
            fall: edge(base + 0.25),
        };
        CellModel {
            name: "sky130_fd_sc_hd__demo_2".into(),
            inputs: vec!["A".into(), "TE_B".into()],
            outputs: vec!["Z".into()],
            functions: BTreeMap::from([("Z".to_string(), "(A)".to_string())]),
            three_state: BTreeMap::from([("Z".to_string(), "TE_B".to_string())]),
            capacitance: BTreeMap::from([
                ("A".to_string(), PinCap { rise: 0.0018, fall: 0.0017 }),
                ("TE_B".to_string(), PinCap { rise: 0.0044, fall: 0.0038 }),
            ]),
            output_capacitance: BTreeMap::from([("Z".to_string(), PinCap { rise: 0.0052, fall: 0.0048 })]),
            arcs: vec![
                arc("A", ArcKind::Combinational, Sense::Positive, 0.1),
                arc("TE_B", ArcKind::Enable, Sense::Negative, 0.2),
                arc("TE_B", ArcKind::Disable, Sense::Positive, 0.3),
            ],
            axes: Axes { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01, 0.1] },
            jobs: 0,
            notes: vec![],
            ..Default::default()
        }
    }

    #[test]
    fn three_state_cell_reads_back() {
        let text = written(&three_state_cell(), 11.26);
        let parsed = liberty::read::parse(&text).unwrap();
        let pins = liberty::read::pin_capacitances(&parsed, "sky130_fd_sc_hd__demo_2").unwrap();
        assert_eq!(pins["Z"].capacitance, 0.005);
        assert_eq!((pins["Z"].rise, pins["Z"].fall), (None, None));
        assert_eq!(pins["TE_B"].rise, Some(0.0044));

        let z = text.split("pin (\"Z\")").nth(1).unwrap();
        assert!(z.contains("three_state : \"TE_B\";"), "{z}");
        let timing: Vec<&str> = z.split("timing () {").skip(1).collect();
        assert_eq!(timing.len(), 3);
        assert!(timing[0].contains("timing_type : \"combinational\";") && timing[0].contains("\"positive_unate\""));
        assert!(timing[1].contains("timing_type : \"three_state_enable\";") && timing[1].contains("\"negative_unate\""));
        assert!(timing[2].contains("timing_type : \"three_state_disable\";") && timing[2].contains("\"positive_unate\""));
        assert!(timing[2].split("cell_fall").nth(1).unwrap().contains("\"0.5500000, 0.5600000, 0.5700000\""));
    }

    #[test]
    fn opensta_adds_the_three_state_pin_to_the_net_load() {
        let text = written(&three_state_cell(), 11.26);
        let folder = std::env::temp_dir().join(format!("sard-opensta-load-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("demo.lib"), text).unwrap();
        std::fs::write(
            folder.join("demo.v"),
            "module demo (a, te, z);\n  input a, te;\n  output z;\n  sky130_fd_sc_hd__demo_2 u1 (.A(a), .TE_B(te), .Z(z));\nendmodule\n",
        )
        .unwrap();
        std::fs::write(
            folder.join("load.tcl"),
            "read_liberty demo.lib\nread_verilog demo.v\nlink_design demo\nset_load 0.0005 [get_ports z]\nreport_net -digits 6 z\nexit\n",
        )
        .unwrap();
        let output = std::process::Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", "load.tcl"])
            .current_dir(&folder)
            .output()
            .expect("OpenSTA (sta) is on PATH");
        std::fs::remove_dir_all(&folder).unwrap();
        let text = String::from_utf8_lossy(&output.stdout);

        // 0.0005 pF of set_load plus the 0.005 pF of Z itself
        let line = text.lines().find(|line| line.trim_start().starts_with("Total capacitance:")).expect(&text);
        let values: Vec<f64> =
            line.split(':').nth(1).unwrap().trim().split('-').map(|value| value.trim().parse().unwrap()).collect();
        assert!(matches!(values.len(), 1 | 2), "{line}");
        assert!(values.iter().all(|value| (value - 0.0055).abs() < 1e-9), "{line}");
    }

    #[test]
    fn outputs_with_their_own_loads_get_their_own_templates() {
        let arc = |output: &str, loads: &[f64]| {
            let table = Table { slews: vec![0.01, 0.1], loads: loads.to_vec(), values: vec![vec![0.1, 0.2], vec![0.3, 0.4]] };
            let edge = EdgeTables { delay: table.clone(), transition: table, states: vec![] };
            ArcModel { input: "A".into(), output: output.into(), kind: ArcKind::Combinational, sense: Sense::Positive, rise: edge.clone(), fall: edge }
        };
        let cell = CellModel {
            name: "sky130_fd_sc_hd__demo_4".into(),
            inputs: vec!["A".into()],
            outputs: vec!["COUT".into(), "SUM".into()],
            functions: BTreeMap::from([("COUT".to_string(), "(A)".to_string()), ("SUM".to_string(), "(A)".to_string())]),
            capacitance: BTreeMap::from([("A".to_string(), PinCap { rise: 0.002, fall: 0.002 })]),
            arcs: vec![arc("COUT", &[0.001, 0.15]), arc("SUM", &[0.001, 0.16])],
            axes: Axes { slews: vec![0.01, 0.1], loads: vec![0.001, 0.15] },
            output_loads: BTreeMap::from([("COUT".to_string(), vec![0.001, 0.15]), ("SUM".to_string(), vec![0.001, 0.16])]),
            ..Default::default()
        };
        let text = written(&cell, 16.27);
        assert!(!text.contains("lu_table_template (\"delay_demo_4\")"), "{text}");
        let sum = text.split("pin (\"SUM\")").nth(1).unwrap();
        assert!(sum.contains("max_capacitance : 0.1600000;") && sum.contains("cell_rise (\"delay_demo_4_SUM\")"), "{sum}");
        let cout = text.split("pin (\"COUT\")").nth(1).unwrap().split("pin (\"SUM\")").next().unwrap();
        assert!(cout.contains("max_capacitance : 0.1500000;") && cout.contains("cell_rise (\"delay_demo_4_COUT\")"), "{cout}");

        // each template holds its own output's loads, as the kit's reader finds them
        let parsed = liberty::read::parse(&text).unwrap();
        let outputs = liberty::read::output_axes(&parsed, "sky130_fd_sc_hd__demo_4").unwrap();
        assert_eq!(outputs["SUM"].loads, vec![0.001, 0.16]);
        assert_eq!(outputs["COUT"].loads, vec![0.001, 0.15]);
        let template = text.split("lu_table_template (\"delay_demo_4_SUM\")").nth(1).unwrap();
        assert!(template.contains("index_2 (\"0.0010000, 0.1600000\");"), "{template}");
    }

    #[test]
    fn conditional_groups_are_written_only_in_the_conditional_library() {
        use crate::char::Conditional;
        use crate::function::SideState;
        let mut cell = three_state_cell();
        cell.three_state.clear();
        cell.output_capacitance.clear();
        cell.arcs.truncate(1);
        let state = SideState { levels: vec![("TE_B".into(), false)] };
        cell.conditional = vec![Conditional { state, arc: cell.arcs[0].clone() }];
        let nominal = written(&cell, 11.26);
        assert!(!nominal.contains("when") && !nominal.contains("sdf_cond"));
        assert_eq!(nominal.matches("timing () {").count(), 1);

        let (header, corner) = (crate::char::testing::kit_header(), crate::char::testing::typical());
        let library = LibraryModel {
            name: "sard_test_conditional".into(),
            header: &header,
            corner: &corner,
            cells: vec![(&cell, 11.26)],
            comment: "made up for a test".into(),
            conditional: true,
            waveform: None,
        };
        let text = write(&library);
        assert_eq!(text.matches("timing () {").count(), 2);
        let group = text.split("timing () {").nth(2).unwrap();
        assert!(group.contains("when : \"!TE_B\";") && group.contains("sdf_cond : \"TE_B==1'b0\";"), "{group}");
        assert!(group.find("when").unwrap() < group.find("cell_rise").unwrap());
    }

    fn flip_flop_cell() -> CellModel {
        use crate::char::{ConstraintKind, ConstraintModel, FlipFlopModel, PulseWidthModel};
        let constraint = |base: f64| Table {
            slews: vec![0.01, 0.5],
            loads: vec![0.01, 1.5],
            values: vec![vec![base + 0.10, base + 0.20], vec![base + 0.30, base + 0.40]],
        };
        CellModel {
            name: "sky130_fd_sc_hd__demo_3".into(),
            inputs: vec!["CLK".into(), "D".into()],
            outputs: vec!["Q".into()],
            functions: BTreeMap::from([("Q".to_string(), "IQ".to_string())]),
            capacitance: BTreeMap::from([
                ("CLK".to_string(), PinCap { rise: 0.0018, fall: 0.0017 }),
                ("D".to_string(), PinCap { rise: 0.0017, fall: 0.0016 }),
            ]),
            arcs: vec![ArcModel {
                input: "CLK".into(),
                output: "Q".into(),
                kind: ArcKind::RisingEdge,
                sense: Sense::NonUnate,
                rise: edge(0.3),
                fall: edge(0.35),
            }],
            axes: Axes { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01, 0.1] },
            ff: Some(FlipFlopModel {
                state: "IQ".into(),
                state_inverse: "IQ_N".into(),
                clocked_on: "CLK".into(),
                next_state: "D".into(),
            }),
            constraints: vec![
                ConstraintModel { pin: "D".into(), related: "CLK".into(), kind: ConstraintKind::Setup, rise: constraint(0.0), fall: constraint(1.0) },
                ConstraintModel { pin: "D".into(), related: "CLK".into(), kind: ConstraintKind::Hold, rise: constraint(-0.5), fall: constraint(-0.45) },
            ],
            pulse_width: Some(PulseWidthModel { clock: "CLK".into(), slews: vec![0.01, 0.5], high: vec![0.2, 0.8], low: vec![0.25, 0.85] }),
            ..Default::default()
        }
    }

    fn run_sta(folder: &std::path::Path, script: &str) -> String {
        std::fs::write(folder.join("run.tcl"), script).unwrap();
        let output = std::process::Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", "run.tcl"])
            .current_dir(folder)
            .output()
            .expect("OpenSTA (sta) is on PATH");
        format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
    }

    #[test]
    fn opensta_reads_setup_by_clock_then_data_transition() {
        let text = written(&flip_flop_cell(), 20.0);
        assert!(text.contains("ff (\"IQ\", \"IQ_N\") {"), "{text}");
        assert!(text.contains("clock : true;"));
        let folder = std::env::temp_dir().join(format!("sard-opensta-setup-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("demo.lib"), &text).unwrap();
        std::fs::write(
            folder.join("demo.v"),
            "module demo (clk, d, q);\n  input clk, d;\n  output q;\n  sky130_fd_sc_hd__demo_3 u1 (.CLK(clk), .D(d), .Q(q));\nendmodule\n",
        )
        .unwrap();
        let setup = |edge: &str| {
            run_sta(
                &folder,
                &format!(
                    "read_liberty demo.lib\nread_verilog demo.v\nlink_design demo\ncreate_clock -name clk -period 10 [get_ports clk]\n\
                     set_clock_transition 0.5 [get_clocks clk]\nset_input_transition 0.01 [get_ports d]\n\
                     set_input_delay 1 -clock clk [get_ports d]\nreport_checks -{edge}_to [get_pins u1/D] -digits 4\nexit\n"
                ),
            )
        };
        let rise = setup("rise");
        let fall = setup("fall");
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(!rise.to_lowercase().contains("warning"), "{rise}");

        // clock 0.5 ns and data 0.01 ns: row 1, column 0 of each table
        let library_setup = |report: &str| -> f64 {
            let line = report.lines().find(|line| line.contains("library setup time")).expect(report);
            line.split_whitespace().next().unwrap().parse().unwrap()
        };
        assert!((library_setup(&rise) + 0.30).abs() < 1e-4, "{rise}");
        assert!((library_setup(&fall) + 1.30).abs() < 1e-4, "{fall}");
    }
}
