use crate::kit::Kit;
use crate::liberty_read::{self, PinCapacitance};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

const CSV_COLUMNS: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";
const BIN_WIDTH_PCT: f64 = 2.5;
const INNER_BINS: usize = 24; // -30 % to +30 %
const BAR_WIDTH: usize = 50;

// The CSV rounds every value to six significant digits, and the sign-off takes the kit value at our
// own axis points, which can lie a few ppm off the kit's. Either can move the median by up to about 1e-3 %.
const MEDIAN_TOLERANCE_PCT: f64 = 0.002;

// ERROR STATISTICS

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub count: usize,
    pub median_magnitude: f64,
    pub signed_median: f64,
    pub worst: f64,
    pub worst_at: String,
}

pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("the median of no values is undefined");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len().is_multiple_of(2) { Ok((sorted[middle - 1] + sorted[middle]) / 2.0) } else { Ok(sorted[middle]) }
}

/// Count, medians and the error of largest magnitude, the first one winning a tie.
pub fn summarise(errors: &[(f64, String)]) -> Result<Summary> {
    let Some((first, first_at)) = errors.first() else {
        bail!("there are no errors to summarise");
    };
    let (mut worst, mut worst_at) = (*first, first_at);
    for (error, at) in &errors[1..] {
        if error.abs() > worst.abs() {
            worst = *error;
            worst_at = at;
        }
    }
    let magnitudes: Vec<f64> = errors.iter().map(|(error, _)| error.abs()).collect();
    let signed: Vec<f64> = errors.iter().map(|(error, _)| *error).collect();
    Ok(Summary {
        count: errors.len(),
        median_magnitude: median(&magnitudes)?,
        signed_median: median(&signed)?,
        worst,
        worst_at: worst_at.clone(),
    })
}

fn finite(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|value| value.is_finite())
}

// KIT REFERENCE TABLE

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
            "rise_constraint" | "fall_constraint" if starts(&["setup_", "hold_", "recovery_", "removal_"]) => {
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
}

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

// SIGN-OFF REPORT

#[derive(Deserialize)]
struct ReportJson {
    name: String,
    version: String,
    verdict: String,
    figures: serde_json::Map<String, serde_json::Value>,
    checks: ChecksJson,
    inputs: BTreeMap<String, String>,
}

#[derive(Deserialize)]
struct ChecksJson {
    arcs: ArcsJson,
    #[serde(flatten)]
    others: BTreeMap<String, serde_json::Value>,
}

#[derive(Deserialize)]
struct ArcsJson {
    status: Option<String>,
    items: Vec<ItemJson>,
}

#[derive(Deserialize)]
struct ItemJson {
    name: String,
    table_ps: Option<f64>,
    ngspice_ps: Option<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Slew,
}

/// One table value that the sign-off compared with its own ngspice run.
#[derive(Debug, Clone, PartialEq)]
pub struct SpicePoint {
    pub cell: String,
    pub arc: String,
    pub quantity: Quantity,
    pub edge: String,
    pub point: String, // grid, between or bendN
    pub table_ps: f64,
    pub ngspice_ps: f64,
}

impl SpicePoint {
    pub fn error_pct(&self) -> f64 {
        (self.table_ps - self.ngspice_ps) / self.ngspice_ps * 100.0
    }
}

#[derive(Debug, Clone)]
pub struct SignoffRun {
    pub name: String,
    pub version: String,
    pub verdict: String,
    pub kit_median_pct: f64,
    pub inputs: BTreeMap<String, String>,
    pub points: Vec<SpicePoint>,
    /// checks whose status is "fail"
    pub failed: Vec<String>,
}

/// The slowest of the ngspice values, which the sign-off lists over the side states that the
/// arc allows; a table must hold the slowest one.
pub fn slowest(ngspice_ps: &[f64]) -> Option<f64> {
    ngspice_ps.iter().copied().fold(None, |best: Option<f64>, value| Some(best.map_or(value, |best| best.max(value))))
}

/// The ngspice value nearest the table: a slew table holds the slew of the side state whose
/// delay is the slowest, which need not be the largest slew.
pub fn nearest(table_ps: f64, ngspice_ps: &[f64]) -> Option<f64> {
    let mut found: Option<f64> = None;
    for &value in ngspice_ps {
        if found.is_none_or(|best| (value - table_ps).abs() < (best - table_ps).abs()) {
            found = Some(value);
        }
    }
    found
}

fn line_of(text: &str, needle: &str) -> Option<usize> {
    text.find(needle).map(|position| text[..position].matches('\n').count() + 1)
}

pub fn parse_signoff(text: &str, file: &Path, corner: &str) -> Result<SignoffRun> {
    let report: ReportJson = serde_json::from_str(text).with_context(|| format!("parsing {}", file.display()))?;

    let figure = format!("kit_median_error_{corner}_extracted_pct");
    let Some(value) = report.figures.get(&figure) else {
        bail!("{} has no figures.{figure}", file.display());
    };
    let Some(kit_median_pct) = value.as_f64() else {
        bail!("{}: figures.{figure} is {value}, not a number", file.display());
    };

    let mut points = Vec::new();
    for item in &report.checks.arcs.items {
        let at = match line_of(text, &format!("\"{}\"", item.name)) {
            Some(line) => format!("{}, line {line}, arcs item {}", file.display(), item.name),
            None => format!("{}, arcs item {}", file.display(), item.name),
        };
        let (table_ps, ngspice_ps) = match (item.table_ps, &item.ngspice_ps) {
            (None, None) => continue,
            (Some(table_ps), Some(ngspice_ps)) => (table_ps, ngspice_ps),
            (Some(_), None) => bail!("{at}: table_ps is given without ngspice_ps"),
            (None, Some(_)) => bail!("{at}: ngspice_ps is given without table_ps"),
        };

        let parts: Vec<&str> = item.name.split('/').collect();
        let (cell, item_corner, quantity, arc, edge, point) = match parts[..] {
            [cell, item_corner, quantity, arc, edge] => (cell, item_corner, quantity, arc, edge, "grid"),
            [cell, item_corner, quantity, arc, edge, point] => (cell, item_corner, quantity, arc, edge, point),
            _ => bail!("{at}: the name is not CELL/CORNER/delay|slew/ARC/EDGE[/POINT]"),
        };
        if item_corner != corner {
            continue;
        }
        let quantity = match quantity {
            "delay" => Quantity::Delay,
            "slew" => Quantity::Slew,
            other => bail!("{at}: \"{other}\" is neither delay nor slew"),
        };
        if !matches!(edge, "rise" | "fall") {
            bail!("{at}: edge \"{edge}\" is neither rise nor fall");
        }
        let bend = point.strip_prefix("bend").is_some_and(|number| number.parse::<u32>().is_ok());
        if !(point == "grid" || point == "between" || bend) {
            bail!("{at}: point \"{point}\" is neither between nor bendN");
        }
        let chosen = match quantity {
            Quantity::Delay => slowest(ngspice_ps),
            Quantity::Slew => nearest(table_ps, ngspice_ps),
        };
        let Some(ngspice_ps) = chosen else {
            bail!("{at}: ngspice_ps is empty");
        };
        if ngspice_ps == 0.0 {
            bail!("{at}: ngspice_ps is zero, so the relative error is undefined");
        }
        points.push(SpicePoint {
            cell: cell.to_string(),
            arc: arc.to_string(),
            quantity,
            edge: edge.to_string(),
            point: point.to_string(),
            table_ps,
            ngspice_ps,
        });
    }
    if points.is_empty() {
        bail!("{}: checks.arcs has no item with table_ps and ngspice_ps for corner {corner}", file.display());
    }

    let mut failed: Vec<String> = report
        .checks
        .others
        .iter()
        .filter(|(_, check)| check.get("status").and_then(|status| status.as_str()) == Some("fail"))
        .map(|(name, _)| name.clone())
        .collect();
    if report.checks.arcs.status.as_deref() == Some("fail") {
        failed.push("arcs".into());
    }
    failed.sort();

    Ok(SignoffRun {
        failed,
        name: report.name,
        version: report.version,
        verdict: report.verdict,
        kit_median_pct,
        inputs: report.inputs,
        points,
    })
}

pub fn read_signoff(path: &Path, corner: &str) -> Result<SignoffRun> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_signoff(&text, path, corner)
}

// PIN CAPACITANCE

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

fn femtofarads_per_unit(library: &liberty_read::Group, file: &Path) -> Result<f64> {
    let header = liberty_read::header(library).with_context(|| format!("reading the header of {}", file.display()))?;
    Ok(header.capacitance_unit_f * 1e15)
}

// HISTOGRAM

fn histogram_limit() -> f64 {
    BIN_WIDTH_PCT * (INNER_BINS / 2) as f64
}

/// Bin 0 holds values below -30 %, the last bin +30 % and above. An edge value goes to the bin above it.
pub fn bin_of(value: f64) -> usize {
    let limit = histogram_limit();
    if value < -limit {
        0
    } else if value >= limit {
        INNER_BINS + 1
    } else {
        1 + (((value + limit) / BIN_WIDTH_PCT).floor() as usize).min(INNER_BINS - 1)
    }
}

pub fn histogram(values: &[f64]) -> Vec<usize> {
    let mut counts = vec![0; INNER_BINS + 2];
    for &value in values {
        counts[bin_of(value)] += 1;
    }
    counts
}

fn bin_label(bin: usize) -> String {
    let limit = histogram_limit();
    if bin == 0 {
        format!("below {:+.1}", -limit)
    } else if bin == INNER_BINS + 1 {
        format!("{limit:+.1} and above")
    } else {
        let low = -limit + (bin - 1) as f64 * BIN_WIDTH_PCT;
        format!("[{low:+.1}, {:+.1})", low + BIN_WIDTH_PCT)
    }
}

fn render_histogram(title: &str, values: &[f64]) -> String {
    let counts = histogram(values);
    let fullest = counts.iter().copied().max().unwrap_or(0);
    let mut text = format!("{title}, {} values\n", values.len());
    for (bin, &count) in counts.iter().enumerate() {
        let length = if fullest <= BAR_WIDTH { count } else { (count * BAR_WIDTH).div_ceil(fullest) };
        let bar = "#".repeat(length);
        writeln!(text, "{:>16} {bar} {count}", bin_label(bin)).unwrap();
    }
    text
}

// WORKING TREE

fn git(root: &Path, args: &[&str]) -> Result<String> {
    let output = Command::new("git")
        .arg("-C")
        .arg(root)
        .args(args)
        .output()
        .with_context(|| format!("running git {}", args.join(" ")))?;
    if !output.status.success() {
        bail!("git {} failed: {}", args.join(" "), String::from_utf8_lossy(&output.stderr).trim());
    }
    Ok(String::from_utf8_lossy(&output.stdout).into_owned())
}

/// True when `git status --porcelain` lists a tracked file. Untracked and ignored files do not count.
pub fn has_tracked_changes(porcelain: &str) -> bool {
    porcelain.lines().any(|line| !line.is_empty() && !line.starts_with("??") && !line.starts_with("!!"))
}

pub fn working_tree_commit(root: &Path) -> Result<String> {
    let commit = git(root, &["rev-parse", "--short", "HEAD"])?.trim().to_string();
    let status = git(root, &["status", "--porcelain"])?;
    Ok(if has_tracked_changes(&status) { format!("{commit}-dirty") } else { commit })
}

// GATHERING

pub struct Sources {
    /// the command that built what the sign-off judged
    pub build_command: String,
    pub signoff: PathBuf,
    pub corner: String,
    pub own_liberty: PathBuf,
    pub kit_liberty: PathBuf,
}

impl Sources {
    pub fn report_json(&self) -> PathBuf {
        self.signoff.join("report.json")
    }

    pub fn reference_csv(&self) -> PathBuf {
        self.signoff.join("models").join(format!("reference.{}.csv", self.corner))
    }
}

pub struct Findings {
    pub run: SignoffRun,
    pub kit_entries: Vec<KitEntry>,
    pub pins: Vec<PinRow>,
}

fn sha256_hex(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Fails unless report.json recorded exactly the Liberty we are about to read.
fn check_liberty_hash(run: &SignoffRun, report_json: &Path, liberty: &Path) -> Result<()> {
    let bytes = std::fs::read(liberty).with_context(|| format!("reading {}", liberty.display()))?;
    let hash = sha256_hex(&bytes);
    // the path the sign-off recorded, else the one input of that file name
    let mut recorded: Vec<(&String, &String)> =
        run.inputs.iter().filter(|(path, _)| liberty.ends_with(Path::new(path))).collect();
    if recorded.is_empty() {
        let file_name = liberty.file_name();
        recorded = run.inputs.iter().filter(|(path, _)| Path::new(path).file_name() == file_name).collect();
    }
    match recorded[..] {
        [] => bail!("{} lists no input named like {}", report_json.display(), liberty.display()),
        [(_, recorded_hash)] if *recorded_hash == hash => Ok(()),
        [(path, recorded_hash)] => bail!(
            "{} has SHA-256 {hash}, but {} recorded {recorded_hash} for {path}, so the Liberty changed after the sign-off run",
            liberty.display(),
            report_json.display()
        ),
        _ => bail!("{} lists several inputs named like {}", report_json.display(), liberty.display()),
    }
}

pub fn gather(sources: &Sources) -> Result<Findings> {
    let report_json = sources.report_json();
    let run = read_signoff(&report_json, &sources.corner)?;
    let kit_entries = read_reference(&sources.reference_csv())?;
    check_liberty_hash(&run, &report_json, &sources.own_liberty)?;

    let own_library = liberty_read::read_file(&sources.own_liberty)?;
    let kit_library = liberty_read::read_file(&sources.kit_liberty)?;
    let own_scale = femtofarads_per_unit(&own_library, &sources.own_liberty)?;
    let kit_scale = femtofarads_per_unit(&kit_library, &sources.kit_liberty)?;
    let mut pins = Vec::new();
    for cell in own_library.children("cell") {
        let own = liberty_read::pin_capacitances(&own_library, cell.name())
            .with_context(|| format!("reading {}", sources.own_liberty.display()))?;
        let kit = liberty_read::pin_capacitances(&kit_library, cell.name())
            .with_context(|| format!("reading {}", sources.kit_liberty.display()))?;
        pins.extend(compare_pins(cell.name(), &own, own_scale, &kit, kit_scale)?);
    }
    if pins.is_empty() {
        bail!("{} has no pin with a capacitance", sources.own_liberty.display());
    }

    let own_median_pct = overall_kit_median(&kit_entries)?;
    if (own_median_pct - run.kit_median_pct).abs() > MEDIAN_TOLERANCE_PCT {
        bail!(
            "the median error over {} is {own_median_pct:.4} %, but {} gives {:.4} %",
            sources.reference_csv().display(),
            report_json.display(),
            run.kit_median_pct
        );
    }
    Ok(Findings { run, kit_entries, pins })
}

pub fn overall_kit_median(entries: &[KitEntry]) -> Result<f64> {
    let magnitudes: Vec<f64> = entries.iter().map(|entry| entry.error_pct().abs()).collect();
    median(&magnitudes)
}

// RENDERING

fn summaries<K: Ord>(rows: impl Iterator<Item = (K, f64, String)>) -> Result<Vec<(K, Summary)>> {
    let mut groups: BTreeMap<K, Vec<(f64, String)>> = BTreeMap::new();
    for (key, error, at) in rows {
        groups.entry(key).or_default().push((error, at));
    }
    groups.into_iter().map(|(key, errors)| Ok((key, summarise(&errors)?))).collect()
}

/// A relative path as given, an absolute one by its file name only.
fn shown(path: &Path) -> String {
    if path.is_absolute() {
        path.file_name().map_or_else(|| path.display().to_string(), |name| name.to_string_lossy().into_owned())
    } else {
        path.display().to_string()
    }
}

fn kit_sections(text: &mut String, entries: &[KitEntry]) -> Result<()> {
    let tables = summaries(entries.iter().map(|entry| {
        let key = (entry.cell.clone(), entry.arc.clone(), entry.timing_type.clone(), entry.table.clone());
        (key, entry.error_pct(), entry.index.clone())
    }))?;
    writeln!(text, "### Per table\n").unwrap();
    writeln!(text, "| Cell | Arc | Timing type | Table | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |").unwrap();
    writeln!(text, "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |").unwrap();
    for ((cell, arc, timing_type, table), summary) in &tables {
        writeln!(
            text,
            "| {cell} | {arc} | {timing_type} | {table} | {} | {:.2} | {:+.2} | {:+.2} | {} |",
            summary.count, summary.median_magnitude, summary.signed_median, summary.worst, summary.worst_at
        )
        .unwrap();
    }

    let cells = summaries(entries.iter().map(|entry| {
        let at = format!("{} {} {}", entry.arc, entry.table, entry.index);
        (entry.cell.clone(), entry.error_pct(), at)
    }))?;
    writeln!(text, "\n### Per cell\n").unwrap();
    writeln!(text, "| Cell | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |").unwrap();
    writeln!(text, "| --- | ---: | ---: | ---: | ---: | --- |").unwrap();
    for (cell, summary) in &cells {
        writeln!(
            text,
            "| {cell} | {} | {:.2} | {:+.2} | {:+.2} | {} |",
            summary.count, summary.median_magnitude, summary.signed_median, summary.worst, summary.worst_at
        )
        .unwrap();
    }

    let classes = summaries(entries.iter().map(|entry| {
        let at = format!("{} {} {} {}", entry.cell, entry.arc, entry.table, entry.index);
        (entry.class, entry.error_pct(), at)
    }))?;
    writeln!(text, "\n### Per arc class\n").unwrap();
    writeln!(text, "| Arc class | Entries | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at |")
        .unwrap();
    writeln!(text, "| --- | ---: | ---: | ---: | ---: | --- |").unwrap();
    for (class, summary) in &classes {
        writeln!(
            text,
            "| {} | {} | {:.2} | {:+.2} | {:+.2} | {} |",
            class.title(),
            summary.count,
            summary.median_magnitude,
            summary.signed_median,
            summary.worst,
            summary.worst_at
        )
        .unwrap();
    }
    Ok(())
}

fn spice_section(text: &mut String, points: &[SpicePoint]) -> Result<()> {
    let grid = points.iter().filter(|point| point.point == "grid").count();
    let between = points.iter().filter(|point| point.point == "between").count();
    let bends = points.len() - grid - between;
    let errors: Vec<f64> = points.iter().map(|point| point.error_pct().abs()).collect();
    writeln!(
        text,
        "The sign-off simulated {} points of our tables in its own ngspice runs (check `arcs` of report.json). \
         It chose the points itself: {grid} grid points (items without a suffix), {between} points between grid points \
         (`between`) and {bends} bend points (`bend1`, `bend2` and so on). \
         Where an item lists more than one ngspice value (one for each side state its arc allows), a delay is compared with the slowest, because the table must hold the slowest side state, and a slew with the nearest, because the table holds the slew of the state whose delay is the slowest. \
         The median error magnitude over all points is {:.3} %.\n",
        points.len(),
        median(&errors)?
    )
    .unwrap();

    let tables = summaries(points.iter().map(|point| {
        let key = (point.cell.clone(), point.arc.clone(), point.quantity, point.edge.clone());
        (key, point.error_pct(), point.point.clone())
    }))?;
    writeln!(text, "| Cell | Arc | Quantity | Edge | Points | Median magnitude (%) | Worst (%) | Worst at |").unwrap();
    writeln!(text, "| --- | --- | --- | --- | ---: | ---: | ---: | --- |").unwrap();
    for ((cell, arc, quantity, edge), summary) in &tables {
        let quantity = match quantity {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        };
        writeln!(
            text,
            "| {cell} | {arc} | {quantity} | {edge} | {} | {:.3} | {:+.3} | {} |",
            summary.count, summary.median_magnitude, summary.worst, summary.worst_at
        )
        .unwrap();
    }
    Ok(())
}

fn pin_section(text: &mut String, pins: &[PinRow]) {
    writeln!(
        text,
        "The sign-off compares pin capacitance with ngspice only roughly, so we compare ours with the kit's Liberty here.\n"
    )
    .unwrap();
    writeln!(text, "| Cell | Pin | Attribute | Ours (fF) | Kit (fF) | Error (%) |").unwrap();
    writeln!(text, "| --- | --- | --- | ---: | ---: | ---: |").unwrap();
    let value = |number: Option<f64>, precision: usize, sign: bool| match (number, sign) {
        (Some(number), true) => format!("{number:+.precision$}"),
        (Some(number), false) => format!("{number:.precision$}"),
        (None, _) => "not given".to_string(),
    };
    for row in pins {
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} |",
            row.cell,
            row.pin,
            row.attribute,
            value(row.own_ff, 3, false),
            value(row.kit_ff, 3, false),
            value(row.error_pct(), 2, true)
        )
        .unwrap();
    }
}

pub fn render(findings: &Findings, sources: &Sources, commit: &str) -> Result<String> {
    let run = &findings.run;
    let corner = &sources.corner;
    let kit_file = shown(Path::new(sources.kit_liberty.file_name().unwrap_or_default()));
    let mut text = String::new();

    writeln!(text, "# Extraction report\n").unwrap();
    writeln!(
        text,
        "We compare the delay and transition tables of our Liberty for {corner} with the kit's {kit_file} \
         and with ngspice runs of the sign-off on our extracted netlists, and our pin capacitances with the kit's. \
         An error is (ours - reference) / reference in percent. \
         This file is written by `sard report` from the sign-off's report.json and reference CSV of the run below.\n"
    )
    .unwrap();

    writeln!(text, "## Run\n").unwrap();
    writeln!(text, "| Item | Value |\n| --- | --- |").unwrap();
    writeln!(text, "| Sign-off configuration | {}, version {} |", run.name, run.version).unwrap();
    let failed = if run.failed.is_empty() { "none".to_string() } else { run.failed.join(", ") };
    writeln!(text, "| Sign-off verdict | {} (failed checks: {failed}) |", run.verdict).unwrap();
    writeln!(text, "| Corner | {corner} |").unwrap();
    writeln!(text, "| Working tree | {commit} |").unwrap();
    writeln!(text, "| Commands | `{}`, then `signoff run signoff/{}.toml` |\n", sources.build_command, run.name).unwrap();
    writeln!(
        text,
        "The sign-off recorded these inputs, and {} still has the SHA-256 recorded for it.\n",
        shown(&sources.own_liberty)
    )
    .unwrap();
    writeln!(text, "| Input | SHA-256 (first 12 digits) |\n| --- | --- |").unwrap();
    for (path, hash) in &run.inputs {
        writeln!(text, "| {} | {} |", shown(Path::new(path)), &hash[..hash.len().min(12)]).unwrap();
    }

    writeln!(text, "\n## Against the kit\n").unwrap();
    writeln!(
        text,
        "The sign-off wrote every entry of our tables next to the kit's value at the same slew and load to {}. \
         Over its {} entries the median error magnitude is {:.3} %, and report.json gives {:.3} % \
         (`kit_median_error_{corner}_extracted_pct`). The file holds rounded values, so the two can differ \
         by up to {MEDIAN_TOLERANCE_PCT} %, and a larger difference stops the report. \
         A grid position such as `1 2` counts from 0 along index_1 (input transition) and then index_2 (output load).\n",
        shown(&sources.reference_csv()),
        findings.kit_entries.len(),
        overall_kit_median(&findings.kit_entries)?,
        run.kit_median_pct
    )
    .unwrap();
    kit_sections(&mut text, &findings.kit_entries)?;

    writeln!(text, "\n## Against ngspice\n").unwrap();
    spice_section(&mut text, &run.points)?;

    writeln!(text, "\n## Pin capacitance\n").unwrap();
    pin_section(&mut text, &findings.pins);

    writeln!(text, "\n## Error histograms\n").unwrap();
    writeln!(
        text,
        "These are the errors against the kit. The bins are {BIN_WIDTH_PCT} % wide from {:+.0} % to {:+.0} %, \
         a value on an edge is counted in the bin above it, and the two outer bins hold everything beyond. \
         No bar is longer than {BAR_WIDTH} characters, and the count follows each bar. \
         No picture was made.\n",
        -histogram_limit(),
        histogram_limit()
    )
    .unwrap();
    let mut classes: BTreeMap<ArcClass, Vec<f64>> = BTreeMap::new();
    for entry in &findings.kit_entries {
        classes.entry(entry.class).or_default().push(entry.error_pct());
    }
    let mut blocks: Vec<String> = classes
        .iter()
        .map(|(class, errors)| render_histogram(&format!("Error of {}", class.title()), errors))
        .collect();
    let pin_errors: Vec<f64> = findings.pins.iter().filter_map(PinRow::error_pct).collect();
    blocks.push(render_histogram("Error of pin capacitance", &pin_errors));
    for block in blocks {
        writeln!(text, "```\n{block}```\n").unwrap();
    }
    Ok(text.trim_end().to_string() + "\n")
}

// ENTRY

pub fn run(
    root: &Path,
    kit: &Kit,
    build: &Path,
    signoff: &Path,
    corner: &str,
    path: &Path,
    build_command: &str,
) -> Result<()> {
    let sources = Sources {
        build_command: build_command.to_string(),
        signoff: signoff.to_path_buf(),
        corner: corner.to_string(),
        own_liberty: build.join("lib").join(corner).join(format!("sard_{corner}.lib")),
        kit_liberty: kit.liberty(corner),
    };
    let findings = gather(&sources)?;
    let commit = working_tree_commit(root)?;
    let text = render(&findings, &sources, &commit)?;

    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))?;
    println!("wrote {} (text histograms, no picture)", path.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixtures() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/signoff")
    }

    fn own_liberty() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report/sard_tt_025C_1v80.lib")
    }

    fn fixture_json() -> String {
        std::fs::read_to_string(fixtures().join("report.json")).unwrap()
    }

    fn fixture_csv() -> String {
        std::fs::read_to_string(fixtures().join("models/reference.tt_025C_1v80.csv")).unwrap()
    }

    fn labelled(values: &[f64]) -> Vec<(f64, String)> {
        values.iter().enumerate().map(|(position, value)| (*value, format!("at {position}"))).collect()
    }

    fn csv_error(text: &str) -> String {
        format!("{:#}", parse_reference(text, Path::new("made_up.csv")).unwrap_err())
    }

    fn json_error(text: &str) -> String {
        format!("{:#}", parse_signoff(text, Path::new("made_up.json"), "tt_025C_1v80").unwrap_err())
    }

    fn edited_json(edit: impl FnOnce(&mut serde_json::Value)) -> String {
        let mut value: serde_json::Value = serde_json::from_str(&fixture_json()).unwrap();
        edit(&mut value);
        serde_json::to_string_pretty(&value).unwrap()
    }

    // STATISTICS

    #[test]
    fn medians_of_odd_even_and_single_counts() {
        assert_eq!(median(&[3.0, -1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert_eq!(median(&[7.5]).unwrap(), 7.5);
        assert!(median(&[]).is_err());
    }

    #[test]
    fn worst_is_found_in_either_order() {
        for values in [[3.0, -5.0], [-5.0, 3.0]] {
            let summary = summarise(&labelled(&values)).unwrap();
            assert_eq!(summary.worst, -5.0, "{values:?}");
        }
        for values in [[4.0, -4.5], [-4.5, 4.0]] {
            assert_eq!(summarise(&labelled(&values)).unwrap().worst, -4.5, "{values:?}");
        }
        let summary = summarise(&labelled(&[1.0, 6.0, -2.0])).unwrap();
        assert_eq!((summary.worst, summary.worst_at.as_str()), (6.0, "at 1"));
        let summary = summarise(&labelled(&[2.0, -2.0])).unwrap();
        assert_eq!((summary.worst, summary.worst_at.as_str()), (2.0, "at 0"));
    }

    #[test]
    fn summary_of_even_count_and_single_entry() {
        let summary = summarise(&labelled(&[-4.0, 1.0, -2.0, 3.0])).unwrap();
        assert_eq!(summary.count, 4);
        assert_eq!(summary.median_magnitude, 2.5);
        assert_eq!(summary.signed_median, -0.5);

        let summary = summarise(&labelled(&[-1.25])).unwrap();
        assert_eq!(
            summary,
            Summary { count: 1, median_magnitude: 1.25, signed_median: -1.25, worst: -1.25, worst_at: "at 0".into() }
        );
        assert!(summarise(&[]).is_err());
    }

    #[test]
    fn slowest_ngspice_value_in_either_order() {
        assert_eq!(slowest(&[9.0, 12.0]), Some(12.0));
        assert_eq!(slowest(&[12.0, 9.0]), Some(12.0));
        assert_eq!(slowest(&[-3.0, -7.5]), Some(-3.0));
        assert_eq!(slowest(&[-7.5, -3.0]), Some(-3.0));
        assert_eq!(slowest(&[10.5]), Some(10.5));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn nearest_ngspice_value_in_either_order() {
        assert_eq!(nearest(10.0, &[9.0, 12.0]), Some(9.0));
        assert_eq!(nearest(10.0, &[12.0, 9.0]), Some(9.0));
        assert_eq!(nearest(10.0, &[10.5, 7.5]), Some(10.5));
        assert_eq!(nearest(10.0, &[7.5, 10.5]), Some(10.5));
        assert_eq!(nearest(10.0, &[]), None);
    }

    // KIT REFERENCE TABLE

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
    }

    #[test]
    fn arc_classes() {
        for (timing_type, table, class) in [
            ("combinational", "cell_rise", Some(ArcClass::CombinationalDelay)),
            ("combinational_fall", "cell_fall", Some(ArcClass::CombinationalDelay)),
            ("combinational", "fall_transition", Some(ArcClass::Transition)),
            ("rising_edge", "rise_transition", Some(ArcClass::Transition)),
            ("three_state_enable", "cell_rise", Some(ArcClass::ThreeState)),
            ("falling_edge", "cell_fall", Some(ArcClass::ClockToOutput)),
            ("setup_rising", "rise_constraint", Some(ArcClass::Constraint)),
            ("removal_falling", "fall_constraint", Some(ArcClass::Constraint)),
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

    // SIGN-OFF REPORT

    #[test]
    fn fixture_arcs_items() {
        let run = parse_signoff(&fixture_json(), Path::new("report.json"), "tt_025C_1v80").unwrap();
        assert_eq!((run.name.as_str(), run.version.as_str(), run.verdict.as_str()), ("sample", "1.6c", "PASS"));
        assert_eq!(run.points.len(), 20);
        assert_eq!(run.points.iter().filter(|point| point.point == "grid").count(), 4);
        assert_eq!(run.points.iter().filter(|point| point.point == "between").count(), 4);

        let first = &run.points[0];
        assert_eq!(
            (first.cell.as_str(), first.arc.as_str(), first.quantity, first.edge.as_str(), first.point.as_str()),
            ("sky130_fd_sc_hd__clkinv_8", "A-Y", Quantity::Delay, "fall", "grid")
        );
        // (21.1615 - 21.167397981227516) / 21.167397981227516
        assert!((first.error_pct() + 0.027864).abs() < 1e-6, "{}", first.error_pct());

        let other_corner = parse_signoff(&fixture_json(), Path::new("report.json"), "ss_100C_1v60");
        assert!(format!("{:#}", other_corner.unwrap_err()).contains("kit_median_error_ss_100C_1v60"));
    }

    #[test]
    fn missing_or_garbled_report_json_fails() {
        let no_arcs = edited_json(|value| {
            value["checks"].as_object_mut().unwrap().remove("arcs");
        });
        assert!(json_error(&no_arcs).contains("missing field `arcs`"));

        let no_figure = edited_json(|value| {
            value["figures"].as_object_mut().unwrap().clear();
        });
        assert!(json_error(&no_figure).contains("kit_median_error_tt_025C_1v80_extracted_pct"));

        let no_ngspice = edited_json(|value| {
            value["checks"]["arcs"]["items"][1].as_object_mut().unwrap().remove("ngspice_ps");
        });
        let message = json_error(&no_ngspice);
        assert!(message.contains("made_up.json, line ") && message.contains("delay/A-Y/fall"), "{message}");

        let empty_ngspice = edited_json(|value| {
            value["checks"]["arcs"]["items"][1]["ngspice_ps"] = serde_json::json!([]);
        });
        assert!(json_error(&empty_ngspice).contains("ngspice_ps is empty"));

        let zero_ngspice = edited_json(|value| {
            value["checks"]["arcs"]["items"][1]["ngspice_ps"] = serde_json::json!([0.0]);
        });
        assert!(json_error(&zero_ngspice).contains("zero"));

        let bad_name = edited_json(|value| {
            value["checks"]["arcs"]["items"][1]["name"] =
                serde_json::json!("sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/power/A-Y/fall");
        });
        assert!(json_error(&bad_name).contains("neither delay nor slew"));

        let bad_point = edited_json(|value| {
            value["checks"]["arcs"]["items"][1]["name"] =
                serde_json::json!("sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/delay/A-Y/fall/bendy");
        });
        assert!(json_error(&bad_point).contains("bendy"));

        let garbled = fixture_json().replace("\"table_ps\": 21.1615", "\"table_ps\": 21.16.15");
        let message = json_error(&garbled);
        assert!(message.contains("made_up.json") && message.contains("line 23"), "{message}");

        assert!(json_error("").contains("made_up.json"));
    }

    #[test]
    fn missing_files_fail_with_their_names() {
        let missing = std::env::temp_dir().join("sard-report-no-signoff");
        let message = format!("{:#}", read_signoff(&missing.join("report.json"), "tt_025C_1v80").unwrap_err());
        assert!(message.contains("sard-report-no-signoff/report.json"), "{message}");
        let message = format!("{:#}", read_reference(&missing.join("reference.tt_025C_1v80.csv")).unwrap_err());
        assert!(message.contains("reference.tt_025C_1v80.csv"), "{message}");
    }

    #[test]
    fn recorded_path_wins_over_a_committed_copy_of_the_same_name() {
        let folder = std::env::temp_dir().join(format!("sard-report-paths-{}", std::process::id()));
        let built = folder.join("build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib");
        std::fs::create_dir_all(built.parent().unwrap()).unwrap();
        std::fs::write(&built, "library (x) { }\n").unwrap();
        let hash = sha256_hex(b"library (x) { }\n");
        let mut run = parse_signoff(&fixture_json(), Path::new("report.json"), "tt_025C_1v80").unwrap();
        for order in [["build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib", "lib/sard_tt_025C_1v80.lib"], [
            "lib/sard_tt_025C_1v80.lib",
            "build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib",
        ]] {
            run.inputs = BTreeMap::from([
                (order[0].to_string(), if order[0].starts_with("build") { hash.clone() } else { "0".repeat(64) }),
                (order[1].to_string(), if order[1].starts_with("build") { hash.clone() } else { "0".repeat(64) }),
            ]);
            check_liberty_hash(&run, Path::new("report.json"), &built).unwrap();
        }
        run.inputs = BTreeMap::from([
            ("lib/sard_tt_025C_1v80.lib".to_string(), hash.clone()),
            ("other/sard_tt_025C_1v80.lib".to_string(), hash),
        ]);
        assert!(check_liberty_hash(&run, Path::new("report.json"), &built).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn changed_liberty_fails_the_hash_check() {
        let run = parse_signoff(&fixture_json(), Path::new("report.json"), "tt_025C_1v80").unwrap();
        check_liberty_hash(&run, Path::new("report.json"), &own_liberty()).unwrap();

        let folder = std::env::temp_dir().join(format!("sard-report-hash-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let changed = folder.join("sard_tt_025C_1v80.lib");
        let text = std::fs::read_to_string(own_liberty()).unwrap();
        std::fs::write(&changed, text.replace("capacitance : 0.0242242;", "capacitance : 0.0242243;")).unwrap();
        let message = check_liberty_hash(&run, Path::new("report.json"), &changed).unwrap_err().to_string();
        assert!(message.contains("changed after the sign-off run"), "{message}");

        let renamed = folder.join("sard_ss_100C_1v60.lib");
        std::fs::write(&renamed, text).unwrap();
        let message = check_liberty_hash(&run, Path::new("report.json"), &renamed).unwrap_err().to_string();
        assert!(message.contains("lists no input"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // PIN CAPACITANCE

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

    // HISTOGRAM

    #[test]
    fn histogram_edges_and_outer_bins() {
        assert_eq!(bin_of(-30.0), 1);
        assert_eq!(bin_of(-30.0001), 0);
        assert_eq!(bin_of(-1000.0), 0);
        assert_eq!(bin_of(-2.5), 12);
        assert_eq!(bin_of(-0.0001), 12);
        assert_eq!(bin_of(0.0), 13);
        assert_eq!(bin_of(2.5), 14);
        assert_eq!(bin_of(29.9999), 24);
        assert_eq!(bin_of(30.0), 25);
        assert_eq!(bin_of(1000.0), 25);

        let counts = histogram(&[-31.0, -30.0, 0.0, 2.5, 2.4, 30.0, 45.0]);
        assert_eq!(counts.len(), 26);
        assert_eq!((counts[0], counts[1], counts[13], counts[14], counts[25]), (1, 1, 2, 1, 2));
        assert_eq!(counts.iter().sum::<usize>(), 7);

        assert_eq!(bin_label(0), "below -30.0");
        assert_eq!(bin_label(1), "[-30.0, -27.5)");
        assert_eq!(bin_label(13), "[+0.0, +2.5)");
        assert_eq!(bin_label(25), "+30.0 and above");
    }

    #[test]
    fn histogram_bars_are_scaled_to_the_fullest_bin() {
        let mut values = vec![1.0; 100];
        values.push(-10.0);
        let text = render_histogram("made up", &values);
        assert!(text.contains(&format!("{} 100\n", "#".repeat(BAR_WIDTH))), "{text}");
        assert!(text.contains("[-10.0, -7.5) # 1\n"), "{text}");
        assert!(text.contains("below -30.0  0\n"), "{text}");
        assert_eq!(text.lines().count(), 27);
    }

    // WORKING TREE

    #[test]
    fn only_tracked_changes_make_the_tree_dirty() {
        assert!(!has_tracked_changes(""));
        assert!(!has_tracked_changes("?? build/\n!! target/\n"));
        assert!(has_tracked_changes("?? build/\n M src/report.rs\n"));
        assert!(has_tracked_changes("A  doc/reports/extraction.md\n"));
    }

    // KIT

    #[test]
    fn fixture_report_against_the_kit() {
        let kit = Kit::from_env("sky130A").unwrap();
        let sources = Sources {
            build_command: "sard run --sample".into(),
            signoff: fixtures(),
            corner: "tt_025C_1v80".into(),
            own_liberty: own_liberty(),
            kit_liberty: kit.liberty("tt_025C_1v80"),
        };
        let findings = gather(&sources).unwrap();
        assert_eq!(findings.pins.len(), 3);
        let capacitance = &findings.pins[0];
        assert_eq!((capacitance.pin.as_str(), capacitance.attribute), ("A", "capacitance"));
        assert!((capacitance.kit_ff.unwrap() - 20.211).abs() < 1e-9);

        let text = render(&findings, &sources, "0123abc-dirty").unwrap();
        for expected in [
            "| Sign-off configuration | sample, version 1.6c |",
            "| Working tree | 0123abc-dirty |",
            "median error magnitude is 3.590 %, and report.json gives 3.590 %",
            "| sky130_fd_sc_hd__clkinv_8 | 196 |",
            "| combinational delay | 98 |",
            "| transition | 98 |",
            "| sky130_fd_sc_hd__clkinv_8 | A | capacitance | 24.224 | 20.211 | +19.86 |",
            "Error of pin capacitance, 3 values",
        ] {
            assert!(text.contains(expected), "{expected}\n{text}");
        }
        assert!(!text.contains(&kit.root.display().to_string()) && !text.contains(env!("CARGO_MANIFEST_DIR")));
    }
}
