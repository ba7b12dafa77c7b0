use super::read::{self, TimingGroup};
use super::table::interpolate;
use anyhow::{Context, Result, bail};
use std::path::Path;

/// How far OpenSTA's delay may lie from our lookup, in ns. OpenSTA keeps table values in single
/// precision and prints six digits, and the tables are written with seven.
pub const AGREEMENT_NS: f64 = 1e-5;

/// Least and greatest delay of each output edge over a pin's timing groups at one point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub rise: (f64, f64),
    pub fall: (f64, f64),
}

/// The spread that an analysis without case analysis sees: every group of the pin may time it,
/// whatever its sense or condition, so each output edge takes the least and greatest of them.
pub fn lookup(groups: &[TimingGroup], slew: f64, load: f64) -> Result<Spread> {
    if groups.is_empty() {
        bail!("no timing group to look up");
    }
    let mut rise = (f64::INFINITY, f64::NEG_INFINITY);
    let mut fall = (f64::INFINITY, f64::NEG_INFINITY);
    for group in groups {
        let up = interpolate(&group.cell_rise, slew, load)?;
        let down = interpolate(&group.cell_fall, slew, load)?;
        rise = (rise.0.min(up), rise.1.max(up));
        fall = (fall.0.min(down), fall.1.max(down));
    }
    Ok(Spread { rise, fall })
}

/// A point inside the tables of every group, in the middle of a middle interval of each axis,
/// so the lookup interpolates in both.
pub fn off_grid_point(groups: &[TimingGroup]) -> Result<(f64, f64)> {
    let Some(first) = groups.first() else { bail!("no timing group to look up") };
    let (slews, loads) = (&first.cell_rise.slews, &first.cell_rise.loads);
    if slews.len() < 2 || loads.len() < 2 {
        bail!("a table of {} by {} points has no interval in both axes", slews.len(), loads.len());
    }
    let middle = |axis: &[f64]| {
        let k = (axis.len() - 2) / 2;
        (axis[k] + axis[k + 1]) / 2.0
    };
    Ok((middle(slews), middle(loads)))
}

/// OpenSTA's spread against the lookup; any difference past the agreement fails.
pub fn compare(looked_up: &Spread, timed: &Spread) -> Result<()> {
    for (name, ours, theirs) in [
        ("least rise", looked_up.rise.0, timed.rise.0),
        ("greatest rise", looked_up.rise.1, timed.rise.1),
        ("least fall", looked_up.fall.0, timed.fall.0),
        ("greatest fall", looked_up.fall.1, timed.fall.1),
    ] {
        if !ours.is_finite() || !theirs.is_finite() || (ours - theirs).abs() > AGREEMENT_NS {
            bail!("{name} delay: OpenSTA gives {theirs:.6} ns where the tables give {ours:.6} ns");
        }
    }
    Ok(())
}

// OPENSTA

/// A one-cell netlist with a port on every pin of the cell, named as the pin in lower case.
pub fn one_cell_verilog(cell: &str, inputs: &[String], outputs: &[String]) -> String {
    let ports: Vec<String> = inputs.iter().chain(outputs).map(|pin| pin.to_lowercase()).collect();
    let connections: Vec<String> = inputs.iter().chain(outputs).map(|pin| format!(".{pin}({})", pin.to_lowercase())).collect();
    let mut text = format!("module one_cell ({});\n", ports.join(", "));
    let lower = |pins: &[String]| pins.iter().map(|pin| pin.to_lowercase()).collect::<Vec<_>>().join(", ");
    text.push_str(&format!("  input {};\n  output {};\n", lower(inputs), lower(outputs)));
    text.push_str(&format!("  {cell} u1 ({});\nendmodule\n", connections.join(", ")));
    text
}

/// An OpenSTA script that reports the least and greatest delay from the pin to each edge of the
/// output, each report after a line naming it.
pub fn script(liberty: &Path, verilog: &Path, pin: &str, output: &str, slew: f64, load: f64, case: &[(String, bool)]) -> String {
    let (pin, output) = (pin.to_lowercase(), output.to_lowercase());
    let mut lines = vec![
        format!("read_liberty {}", liberty.display()),
        format!("read_verilog {}", verilog.display()),
        "link_design one_cell".to_string(),
        format!("set_input_transition {slew} [get_ports {pin}]"),
        format!("set_load {load} [get_ports {output}]"),
    ];
    for (port, high) in case {
        lines.push(format!("set_case_analysis {} [get_ports {}]", if *high { 1 } else { 0 }, port.to_lowercase()));
    }
    for delay in ["min", "max"] {
        for edge in ["rise", "fall"] {
            lines.push(format!("puts \"report {delay} {edge}\""));
            lines.push(format!(
                "report_checks -from [get_ports {pin}] -{edge}_to [get_ports {output}] -path_delay {delay} -unconstrained -digits 6 -format end"
            ));
        }
    }
    lines.push("exit".to_string());
    lines.join("\n") + "\n"
}

/// The four delays of the script's reports, read from the endpoint line of each. A warning, an
/// error, a missing or a repeated report fails.
pub fn parse_reports(text: &str, output: &str) -> Result<Spread> {
    if let Some(line) = text.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("warning") || lower.contains("error")
    }) {
        bail!("OpenSTA complained: {}", line.trim());
    }
    let endpoint = format!("{} (output)", output.to_lowercase());
    let mut found: [[Option<f64>; 2]; 2] = [[None; 2]; 2];
    let mut current: Option<(usize, usize)> = None;
    for line in text.lines() {
        if let Some(name) = line.strip_prefix("report ") {
            let mut words = name.split_whitespace();
            let delay = match words.next() {
                Some("min") => 0,
                Some("max") => 1,
                _ => bail!("unread report line '{line}'"),
            };
            let edge = match words.next() {
                Some("rise") => 0,
                Some("fall") => 1,
                _ => bail!("unread report line '{line}'"),
            };
            current = Some((delay, edge));
            continue;
        }
        if !line.trim_start().starts_with(&endpoint) {
            continue;
        }
        let (delay, edge) = current.take().with_context(|| format!("endpoint line '{}' outside a named report", line.trim()))?;
        let words: Vec<&str> = line[line.find(&endpoint).unwrap() + endpoint.len()..].split_whitespace().collect();
        let actual = words.get(1).with_context(|| format!("no delay on '{}'", line.trim()))?;
        let value: f64 = actual.parse().with_context(|| format!("no number in '{}'", line.trim()))?;
        if found[edge][delay].replace(value).is_some() {
            bail!("two reports of one delay and edge");
        }
    }
    let get = |edge: usize, delay: usize| found[edge][delay].with_context(|| format!("no {} {} report", ["min", "max"][delay], ["rise", "fall"][edge]));
    Ok(Spread { rise: (get(0, 0)?, get(0, 1)?), fall: (get(1, 0)?, get(1, 1)?) })
}

/// What one library gives for one pin: its groups, the point and OpenSTA's delays there.
#[derive(Debug, Clone)]
pub struct PinCheck {
    pub groups: Vec<TimingGroup>,
    pub point: (f64, f64),
    pub timed: Spread,
}

/// Times one pin of one cell of a written library in OpenSTA, with no case analysis, and holds
/// its least and greatest delays to a lookup of the pin's groups at a point between grid values.
pub fn check_pin(liberty: &Path, cell: &str, pin: &str, output: &str, folder: &Path) -> Result<PinCheck> {
    let library = read::read_file(liberty)?;
    let groups = read::timing_groups(&library, cell, output, pin)?;
    let inputs = read::pin_capacitances(&library, cell)?.into_keys().filter(|name| name != output).collect::<Vec<_>>();
    let point = off_grid_point(&groups)?;
    let looked_up = lookup(&groups, point.0, point.1)?;

    std::fs::create_dir_all(folder)?;
    let liberty = std::fs::canonicalize(liberty)?;
    std::fs::write(folder.join("one_cell.v"), one_cell_verilog(cell, &inputs, &[output.to_string()]))?;
    let text = crate::opensta::run(folder, "groups", &script(&liberty, Path::new("one_cell.v"), pin, output, point.0, point.1, &[]))?;
    let timed = parse_reports(&text, output).with_context(|| format!("reading {}", folder.join("groups.log").display()))?;
    compare(&looked_up, &timed).with_context(|| format!("{cell} {pin} to {output} in {}", liberty.display()))?;
    Ok(PinCheck { groups, point, timed })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::table::Table;

    fn table(base: f64) -> Table {
        Table {
            slews: vec![0.01, 0.1, 1.0],
            loads: vec![0.001, 0.01, 0.1],
            values: (0..3).map(|i| (0..3).map(|j| base + 0.1 * i as f64 + 0.01 * j as f64 + 0.001 * (i * j) as f64).collect()).collect(),
        }
    }

    fn group(sense: &str, rise: f64, fall: f64) -> TimingGroup {
        TimingGroup { related_pin: "S".into(), timing_sense: sense.into(), when: None, cell_rise: table(rise), cell_fall: table(fall), rise_transition: None, fall_transition: None }
    }

    #[test]
    fn point_lies_between_grid_values_of_both_axes() {
        let point = off_grid_point(&[group("positive_unate", 0.2, 0.3)]).unwrap();
        assert_eq!(point, (0.055, 0.0055));
        assert!(off_grid_point(&[]).is_err());
    }

    #[test]
    fn lookup_takes_the_least_and_greatest_group_in_both_orders() {
        let positive = group("positive_unate", 0.2, 0.5);
        let negative = group("negative_unate", 0.3, 0.4);
        for order in [vec![positive.clone(), negative.clone()], vec![negative.clone(), positive.clone()]] {
            let spread = lookup(&order, 0.055, 0.0055).unwrap();
            // 0.2 + 0.05 + 0.005 + 0.001 * 0.25, by hand
            assert!((spread.rise.0 - 0.25525).abs() < 1e-12, "{spread:?}");
            assert!((spread.rise.1 - 0.35525).abs() < 1e-12);
            assert!((spread.fall.0 - 0.45525).abs() < 1e-12);
            assert!((spread.fall.1 - 0.55525).abs() < 1e-12);
        }
        assert!(lookup(&[], 0.055, 0.0055).is_err());
        assert!(lookup(&[positive], 2.0, 0.0055).is_err());
    }

    #[test]
    fn agreement_just_past_its_bound_fails() {
        let ours = Spread { rise: (0.2, 0.3), fall: (0.4, 0.5) };
        compare(&ours, &Spread { rise: (0.2 + 0.9 * AGREEMENT_NS, 0.3), fall: (0.4, 0.5 - 0.9 * AGREEMENT_NS) }).unwrap();
        assert!(compare(&ours, &Spread { rise: (0.2 + 1.1 * AGREEMENT_NS, 0.3), ..ours }).is_err());
        assert!(compare(&ours, &Spread { fall: (0.4, 0.5 - 1.1 * AGREEMENT_NS), ..ours }).is_err());
        assert!(compare(&ours, &Spread { rise: (f64::NAN, 0.3), ..ours }).is_err());
        // least and greatest exchanged
        assert!(compare(&ours, &Spread { rise: (0.3, 0.2), ..ours }).is_err());
    }

    const REPORTS: &str = "\
report min rise
y (output)                                  -INF    0.255250         INF (MET)
report min fall
y (output)                                  -INF    0.455250         INF (MET)
report max rise
y (output)                                   INF    0.355250         INF (MET)
report max fall
y (output)                                   INF    0.555250         INF (MET)
";

    #[test]
    fn reports_are_read_by_name() {
        let spread = parse_reports(REPORTS, "Y").unwrap();
        assert_eq!(spread, Spread { rise: (0.25525, 0.35525), fall: (0.45525, 0.55525) });
    }

    #[test]
    fn a_missing_repeated_or_garbled_report_or_a_warning_fails() {
        let lines: Vec<&str> = REPORTS.lines().collect();
        assert!(parse_reports(&lines[..6].join("\n"), "Y").is_err());
        assert!(parse_reports(&format!("{REPORTS}{}\n", lines[1]), "Y").is_err());
        assert!(parse_reports(&REPORTS.replace("0.355250", "INF?"), "Y").is_err());
        assert!(parse_reports(&REPORTS.replace("report max fall", "report max level"), "Y").is_err());
        assert!(parse_reports(&format!("Warning: demo.lib line 12, unknown attribute\n{REPORTS}"), "Y").is_err());
        assert!(parse_reports(REPORTS, "Z").is_err());
    }

    // OPENSTA ON WRITTEN LIBRARIES

    use crate::char::{ArcKind, ArcModel, CellModel, Conditional, EdgeTables, PinCap};
    use crate::function::{Sense, SideState};
    use crate::liberty::write::{LibraryModel, write};
    use crate::liberty::read::Axes;
    use std::collections::BTreeMap;

    fn arc(input: &str, sense: Sense, rise: f64, fall: f64) -> ArcModel {
        let edge = |base: f64| EdgeTables { delay: table(base), transition: table(base / 2.0), states: vec![] };
        ArcModel { input: input.into(), output: "Y".into(), kind: ArcKind::Combinational, sense, rise: edge(rise), fall: edge(fall) }
    }

    fn made_up_cell(name: &str, inputs: &[&str], function: &str, arcs: Vec<ArcModel>, conditional: Vec<Conditional>) -> CellModel {
        CellModel {
            name: name.into(),
            inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
            outputs: vec!["Y".into()],
            functions: BTreeMap::from([("Y".to_string(), function.to_string())]),
            capacitance: inputs.iter().map(|pin| (pin.to_string(), PinCap { rise: 0.002, fall: 0.002 })).collect(),
            arcs,
            conditional,
            axes: Axes { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.01, 0.1] },
            ..Default::default()
        }
    }

    fn state(levels: &[(&str, bool)]) -> SideState {
        SideState { levels: levels.iter().map(|(pin, high)| (pin.to_string(), *high)).collect() }
    }

    /// Writes the nominal and the conditional library of one made-up cell into a folder of its own.
    fn libraries(cell: &CellModel, folder: &Path) -> [std::path::PathBuf; 2] {
        let (header, corner) = (crate::char::testing::kit_header(), crate::char::testing::typical());
        std::fs::create_dir_all(folder).unwrap();
        [false, true].map(|conditional| {
            let name = if conditional { "made_up_conditional" } else { "made_up" };
            let library = LibraryModel {
                name: name.into(),
                header: &header,
                corner: &corner,
                cells: vec![(cell, 5.0)],
                comment: "made up for a test".into(),
                conditional,
                waveform: None,
            };
            let path = folder.join(format!("{name}.lib"));
            std::fs::write(&path, write(&library)).unwrap();
            path
        })
    }

    // a mux whose select pin has a positive group under A0&!A1 and a negative one under !A0&A1
    fn made_up_mux() -> CellModel {
        let positive = arc("S", Sense::Positive, 0.2, 0.5);
        let negative = arc("S", Sense::Negative, 0.3, 0.4);
        let conditional = vec![
            Conditional { state: state(&[("A0", true), ("A1", false)]), arc: positive.clone() },
            Conditional { state: state(&[("A0", false), ("A1", true)]), arc: negative.clone() },
        ];
        let arcs = vec![arc("A0", Sense::Negative, 0.1, 0.1), arc("A1", Sense::Negative, 0.1, 0.1), positive, negative];
        made_up_cell("sky130_fd_sc_hd__demo_mux", &["A0", "A1", "S"], "(!A0&!S) | (!A1&S)", arcs, conditional)
    }

    #[test]
    fn opensta_times_a_split_select_pin_by_both_groups_in_both_libraries() {
        let folder = std::env::temp_dir().join(format!("sard-groups-mux-{}", std::process::id()));
        let cell = made_up_mux();
        let paths = libraries(&cell, &folder);
        let nominal = std::fs::read_to_string(&paths[0]).unwrap();
        assert!(!nominal.contains("when"), "the nominal library holds unconditional groups only");
        assert_eq!(nominal.matches("related_pin : \"S\"").count(), 2);
        let conditional = std::fs::read_to_string(&paths[1]).unwrap();
        assert!(conditional.contains("when : \"A0&!A1\";") && conditional.contains("sdf_cond : \"A0==1'b0 & A1==1'b1\";"));
        for path in &paths {
            let checked = check_pin(path, &cell.name, "S", "Y", &folder.join("run")).unwrap();
            // by hand at 0.055 ns and 0.0055 pF: each table is base + 0.05 + 0.005 + 0.00025
            assert_eq!(checked.point, (0.055, 0.0055));
            let spread = checked.timed;
            for (timed, hand) in [(spread.rise.0, 0.25525), (spread.rise.1, 0.35525), (spread.fall.0, 0.45525), (spread.fall.1, 0.55525)] {
                assert!((timed - hand).abs() < 2e-6, "{} gives {spread:?}", path.display());
            }
        }

        // one group of the slowest state for both senses cannot serve the early delay
        let mut slowest = cell.clone();
        slowest.arcs.truncate(2);
        slowest.arcs.push(ArcModel { sense: Sense::NonUnate, ..arc("S", Sense::NonUnate, 0.3, 0.5) });
        slowest.conditional.clear();
        let [path, _] = libraries(&slowest, &folder.join("slowest"));
        let checked = check_pin(&path, &cell.name, "S", "Y", &folder.join("run-slowest")).unwrap();
        assert!((checked.timed.rise.0 - 0.35525).abs() < 2e-6, "{:?}", checked.timed);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn aoi_states() -> [SideState; 3] {
        [
            state(&[("A2", true), ("B1", false), ("B2", false), ("C1", false)]),
            state(&[("A2", true), ("B1", false), ("B2", true), ("C1", false)]),
            state(&[("A2", true), ("B1", true), ("B2", false), ("C1", false)]),
        ]
    }

    /// OpenSTA's least and greatest delays of Y rising and falling from A1, under case analysis.
    fn timed_under(path: &Path, cell: &CellModel, folder: &Path, case: &[(&str, bool)]) -> Spread {
        let inputs: Vec<String> = cell.inputs.clone();
        std::fs::write(folder.join("one_cell.v"), one_cell_verilog(&cell.name, &inputs, &["Y".to_string()])).unwrap();
        let case: Vec<(String, bool)> = case.iter().map(|(pin, high)| (pin.to_string(), *high)).collect();
        std::fs::write(folder.join("case.tcl"), script(path, Path::new("one_cell.v"), "A1", "Y", 0.055, 0.0055, &case)).unwrap();
        let run = std::process::Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", "case.tcl"])
            .current_dir(folder)
            .output()
            .expect("OpenSTA (sta) is on PATH");
        let text = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
        parse_reports(&text, "Y").unwrap_or_else(|error| panic!("{error}: {text}"))
    }

    #[test]
    fn opensta_takes_conditional_groups_by_case_analysis() {
        let folder = std::env::temp_dir().join(format!("sard-groups-aoi-{}", std::process::id()));
        // each group's delay lies apart, so the report names the group: the states at 0.1, 0.3 and
        // 0.2, the unconditional group made up above them at 0.5
        let bases = [0.1, 0.3, 0.2];
        let conditional: Vec<Conditional> = aoi_states()
            .into_iter()
            .zip(bases)
            .map(|(state, base)| Conditional { state, arc: arc("A1", Sense::Negative, base, base + 1.0) })
            .collect();
        let mut arcs = vec![arc("A1", Sense::Negative, 0.5, 1.5)];
        arcs.extend(["A2", "B1", "B2", "C1"].iter().map(|pin| arc(pin, Sense::Negative, 0.1, 0.1)));
        let function = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
        let cell = made_up_cell("sky130_fd_sc_hd__demo_aoi", &["A1", "A2", "B1", "B2", "C1"], function, arcs, conditional);
        let [_, path] = libraries(&cell, &folder);
        let at = |base: f64| base + 0.05525;
        let near = |spread: Spread, rise: (f64, f64)| {
            let fall = (rise.0 + 1.0, rise.1 + 1.0);
            (spread.rise.0 - rise.0).abs() < 2e-6
                && (spread.rise.1 - rise.1).abs() < 2e-6
                && (spread.fall.0 - fall.0).abs() < 2e-6
                && (spread.fall.1 - fall.1).abs() < 2e-6
        };

        // without case analysis: the least and greatest of every group
        let spread = timed_under(&path, &cell, &folder, &[]);
        assert!(near(spread, (at(0.1), at(0.5))), "{spread:?}");

        // full case analysis: the state's own group, least and greatest alike
        for (state, base) in aoi_states().iter().zip(bases) {
            let case: Vec<(&str, bool)> = state.levels.iter().map(|(pin, high)| (pin.as_str(), *high)).collect();
            let spread = timed_under(&path, &cell, &folder, &case);
            assert!(near(spread, (at(base), at(base))), "{} gives {spread:?}", state.label());
        }

        // partial case analysis: the unconditional group for the greatest, and the least of the
        // states that the case still allows
        let spread = timed_under(&path, &cell, &folder, &[("A2", true), ("B1", true), ("C1", false)]);
        assert!(near(spread, (at(0.2), at(0.5))), "{spread:?}");
        let spread = timed_under(&path, &cell, &folder, &[("A2", true), ("C1", false)]);
        assert!(near(spread, (at(0.1), at(0.5))), "{spread:?}");
        let spread = timed_under(&path, &cell, &folder, &[("B2", true)]);
        assert!(near(spread, (at(0.3), at(0.5))), "{spread:?}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn netlist_and_script_of_one_cell() {
        let inputs: Vec<String> = ["A0", "A1", "S"].iter().map(|pin| pin.to_string()).collect();
        let text = one_cell_verilog("sky130_fd_sc_hd__mux2i_1", &inputs, &["Y".to_string()]);
        assert!(text.contains("module one_cell (a0, a1, s, y);"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__mux2i_1 u1 (.A0(a0), .A1(a1), .S(s), .Y(y));"), "{text}");
        let tcl = script(Path::new("x.lib"), Path::new("one_cell.v"), "S", "Y", 0.055, 0.0055, &[("A0".to_string(), true)]);
        assert!(tcl.contains("set_input_transition 0.055 [get_ports s]"), "{tcl}");
        assert!(tcl.contains("set_case_analysis 1 [get_ports a0]"), "{tcl}");
        assert!(tcl.contains("-fall_to [get_ports y] -path_delay max"), "{tcl}");
    }
}
