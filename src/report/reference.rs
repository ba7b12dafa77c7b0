use super::signoff::SignoffRun;
use super::statistics::median;
use anyhow::{Context, Result, bail};
use std::path::Path;

pub const CSV_COLUMNS: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

// The CSV rounds every value to six significant digits, and the sign-off takes the kit value at our
// own axis points, which can lie a few ppm off the kit's. Either can move the median by up to about 1e-3 %.
pub const MEDIAN_TOLERANCE_PCT: f64 = 0.002;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcClass {
    CombinationalDelay,
    Transition,
    ThreeState,
    ClockToOutput,
    Constraint,
}

impl ArcClass {
    pub fn of(timing_type: &str, table: &str) -> Option<ArcClass> {
        let starts = |prefixes: &[&str]| prefixes.iter().any(|prefix| timing_type.starts_with(prefix));
        match table {
            "rise_transition" | "fall_transition" => Some(ArcClass::Transition),
            "cell_rise" | "cell_fall" if starts(&["combinational"]) => Some(ArcClass::CombinationalDelay),
            "cell_rise" | "cell_fall" if starts(&["three_state"]) => Some(ArcClass::ThreeState),
            "cell_rise" | "cell_fall" if matches!(timing_type, "rising_edge" | "falling_edge") => {
                Some(ArcClass::ClockToOutput)
            }
            "rise_constraint" | "fall_constraint"
                if starts(&["setup_", "hold_", "recovery_", "removal_"]) || timing_type == "min_pulse_width" =>
            {
                Some(ArcClass::Constraint)
            }
            _ => None,
        }
    }

    pub fn title(self) -> &'static str {
        match self {
            ArcClass::CombinationalDelay => "combinational delay",
            ArcClass::Transition => "transition",
            ArcClass::ThreeState => "three-state",
            ArcClass::ClockToOutput => "clock to output",
            ArcClass::Constraint => "constraint",
        }
    }
}

/// One table entry of ours next to the kit's value at the same point.
#[derive(Debug, Clone, PartialEq)]
pub struct KitEntry {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
    pub class: ArcClass,
}

impl KitEntry {
    pub fn error_pct(&self) -> f64 {
        (self.own_ps - self.kit_ps) / self.kit_ps * 100.0
    }

    pub fn difference_ps(&self) -> f64 {
        self.own_ps - self.kit_ps
    }

    pub fn is_constraint(&self) -> bool {
        self.class == ArcClass::Constraint
    }
}

fn finite(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|value| value.is_finite())
}

// READING

pub fn parse_reference(text: &str, file: &Path) -> Result<Vec<KitEntry>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim_end() == CSV_COLUMNS => {}
        Some((_, header)) => {
            bail!("{}, line 1: expected the columns {CSV_COLUMNS}, found \"{header}\"", file.display())
        }
        None => bail!("{} is empty", file.display()),
    }

    let mut entries = Vec::new();
    for (position, line) in lines {
        let at = format!("{}, line {}", file.display(), position + 1);
        let fields: Vec<&str> = line.trim_end().split(',').map(str::trim).collect();
        let [cell, arc, timing_type, table, index, own, kit] = fields[..] else {
            bail!("{at}: expected 7 columns, found {} (\"{line}\")", fields.len());
        };
        for (name, value) in [("cell", cell), ("arc", arc), ("timing_type", timing_type), ("table", table)] {
            if value.is_empty() {
                bail!("{at}: the {name} column is empty");
            }
        }
        let positions: Vec<&str> = index.split_whitespace().collect();
        if positions.is_empty() || positions.iter().any(|position| position.parse::<usize>().is_err()) {
            bail!("{at}: index \"{index}\" is not a list of grid positions");
        }
        let Some(own_ps) = finite(own) else {
            bail!("{at}: own_ps \"{own}\" is not a number");
        };
        let Some(kit_ps) = finite(kit) else {
            bail!("{at}: kit_ps \"{kit}\" is not a number");
        };
        if kit_ps == 0.0 {
            bail!("{at}: kit_ps is zero, so the relative error is undefined");
        }
        let Some(class) = ArcClass::of(timing_type, table) else {
            bail!("{at}: table {table} of timing_type {timing_type} belongs to no arc class");
        };
        entries.push(KitEntry {
            cell: cell.to_string(),
            arc: arc.to_string(),
            timing_type: timing_type.to_string(),
            table: table.to_string(),
            index: positions.join(" "),
            own_ps,
            kit_ps,
            class,
        });
    }
    if entries.is_empty() {
        bail!("{} has a header line but no entries", file.display());
    }
    Ok(entries)
}

pub fn read_reference(path: &Path) -> Result<Vec<KitEntry>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_reference(&text, path)
}

// MEDIAN AGAINST THE SIGN-OFF

/// The median error magnitude over delays and slews; the sign-off gives constraints a figure of their own.
pub fn overall_kit_median(entries: &[KitEntry]) -> Result<f64> {
    let magnitudes: Vec<f64> =
        entries.iter().filter(|entry| !entry.is_constraint()).map(|entry| entry.error_pct().abs()).collect();
    median(&magnitudes)
}

/// The median error magnitude over the constraints, none when the file holds no constraint.
pub fn constraint_kit_median(entries: &[KitEntry]) -> Result<Option<f64>> {
    let magnitudes: Vec<f64> =
        entries.iter().filter(|entry| entry.is_constraint()).map(|entry| entry.error_pct().abs()).collect();
    if magnitudes.is_empty() {
        return Ok(None);
    }
    Ok(Some(median(&magnitudes)?))
}

/// The median error magnitude over the reference file, failing unless report.json gives the same.
pub fn agreed_kit_median(entries: &[KitEntry], csv: &Path, run: &SignoffRun, report_json: &Path) -> Result<f64> {
    let own_median_pct = overall_kit_median(entries)?;
    if (own_median_pct - run.kit_median_pct).abs() > MEDIAN_TOLERANCE_PCT {
        bail!(
            "the median error over {} is {own_median_pct:.4} %, but {} gives {:.4} % ({})",
            csv.display(),
            report_json.display(),
            run.kit_median_pct,
            run.kit_median_figure
        );
    }
    Ok(own_median_pct)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::report::fixtures::{fixture_csv, fixture_json};
    use crate::report::signoff::parse_signoff;

    fn csv_error(text: &str) -> String {
        format!("{:#}", parse_reference(text, Path::new("made_up.csv")).unwrap_err())
    }

    #[test]
    fn csv_row_by_hand() {
        let text = format!("{CSV_COLUMNS}\nsky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 0,19.9346,19.244\n");
        let entries = parse_reference(&text, Path::new("made_up.csv")).unwrap();
        assert_eq!(entries.len(), 1);
        assert_eq!(entries[0].class, ArcClass::CombinationalDelay);
        assert_eq!(entries[0].index, "0 0");
        // (19.9346 - 19.244) / 19.244 = 0.6906 / 19.244
        assert!((entries[0].error_pct() - 3.588651).abs() < 1e-6, "{}", entries[0].error_pct());
    }

    #[test]
    fn fixture_median_reproduces_the_signoff_figure() {
        let entries = parse_reference(&fixture_csv(), Path::new("reference.tt_025C_1v80.csv")).unwrap();
        assert_eq!(entries.len(), 196);
        let own = overall_kit_median(&entries).unwrap();
        let run = parse_signoff(&fixture_json(), Path::new("report.json"), "tt_025C_1v80").unwrap();
        assert_eq!(run.kit_median_pct, 3.590008870694433);
        assert_eq!(format!("{own:.2}"), "3.59");
        assert!((own - run.kit_median_pct).abs() < MEDIAN_TOLERANCE_PCT, "{own}");
        let agreed = agreed_kit_median(&entries, Path::new("made_up.csv"), &run, Path::new("report.json")).unwrap();
        assert_eq!(agreed, own);
    }

    #[test]
    fn constraints_stay_out_of_the_delay_median() {
        let rows = [
            "sky130_fd_sc_hd__demo_3,CLK-Q,rising_edge,cell_rise,0 0,110,100",
            "sky130_fd_sc_hd__demo_3,CLK-Q,rising_edge,cell_fall,0 0,102,100",
            "sky130_fd_sc_hd__demo_3,CLK-Q,rising_edge,rise_transition,0 0,104,100",
            "sky130_fd_sc_hd__demo_3,CLK-D,setup_rising,rise_constraint,0 0,150,100",
            "sky130_fd_sc_hd__demo_3,CLK-D,hold_rising,rise_constraint,0 0,190,100",
            "sky130_fd_sc_hd__demo_3,CLK-CLK,min_pulse_width,fall_constraint,0,170,100",
        ];
        let text = format!("{CSV_COLUMNS}\n{}\n", rows.join("\n"));
        let entries = parse_reference(&text, Path::new("made_up.csv")).unwrap();
        assert_eq!(entries.iter().filter(|entry| entry.class == ArcClass::Constraint).count(), 3);
        // 10, 2 and 4 % give a median of 4 %; with the constraints it would be 30 %
        assert!((overall_kit_median(&entries).unwrap() - 4.0).abs() < 1e-9);
        // 50, 90 and 70 % give 70 %
        assert!((constraint_kit_median(&entries).unwrap().unwrap() - 70.0).abs() < 1e-9);
        assert_eq!(constraint_kit_median(&entries[..3]).unwrap(), None);
        assert_eq!(entries[4].difference_ps(), 90.0);
    }

    #[test]
    fn arc_classes() {
        for (timing_type, table, class) in [
            ("combinational", "cell_rise", Some(ArcClass::CombinationalDelay)),
            ("combinational_fall", "cell_fall", Some(ArcClass::CombinationalDelay)),
            ("combinational", "fall_transition", Some(ArcClass::Transition)),
            ("rising_edge", "rise_transition", Some(ArcClass::Transition)),
            ("three_state_enable", "cell_rise", Some(ArcClass::ThreeState)),
            ("three_state_enable", "cell_fall", Some(ArcClass::ThreeState)),
            ("three_state_disable", "cell_rise", Some(ArcClass::ThreeState)),
            ("three_state_disable", "cell_fall", Some(ArcClass::ThreeState)),
            ("three_state_enable", "rise_transition", Some(ArcClass::Transition)),
            ("three_state_disable", "fall_transition", Some(ArcClass::Transition)),
            ("three_state_disable", "rise_constraint", None),
            ("falling_edge", "cell_fall", Some(ArcClass::ClockToOutput)),
            ("setup_rising", "rise_constraint", Some(ArcClass::Constraint)),
            ("removal_falling", "fall_constraint", Some(ArcClass::Constraint)),
            ("min_pulse_width", "rise_constraint", Some(ArcClass::Constraint)),
            ("min_pulse_width", "cell_rise", None),
            ("preset", "cell_fall", None),
            ("combinational", "rise_constraint", None),
            ("combinational", "rise_power", None),
        ] {
            assert_eq!(ArcClass::of(timing_type, table), class, "{timing_type} {table}");
        }
    }

    #[test]
    fn garbled_csv_fails_with_its_line() {
        let good = "sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 0,19.9346,19.244";
        let cases = [
            ("sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 1,21.1615", "7 columns"),
            ("sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 1,21.1615,20.6098,1", "7 columns"),
            ("", "7 columns"),
            ("sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 1,21.16x5,20.6098", "own_ps"),
            ("sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 1,21.1615,NaN", "kit_ps"),
            ("sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 1,21.1615,0", "zero"),
            ("sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 x,21.1615,20.6098", "index"),
            ("sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,,21.1615,20.6098", "index"),
            (",A-Y,combinational,cell_fall,0 1,21.1615,20.6098", "cell column"),
            ("sky130_fd_sc_hd__clkinv_8,A-Y,preset,cell_fall,0 1,21.1615,20.6098", "no arc class"),
        ];
        for (line, expected) in cases {
            let message = csv_error(&format!("{CSV_COLUMNS}\n{good}\n{line}\n{good}\n"));
            assert!(message.contains("made_up.csv, line 3") && message.contains(expected), "{line}: {message}");
        }
    }

    #[test]
    fn empty_or_headless_csv_fails() {
        assert!(csv_error("").contains("made_up.csv is empty"));
        assert!(csv_error(&format!("{CSV_COLUMNS}\n")).contains("no entries"));
        assert!(csv_error("cell,arc,table,index,own_ps,kit_ps\n").contains("line 1"));
    }
}
