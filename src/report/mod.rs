mod constraints;
pub mod histogram;
mod pins;
mod reference;
mod signoff;
mod statistics;
mod variants;

#[cfg(test)]
mod fixtures;

use crate::kit::Kit;
use crate::liberty;
use anyhow::{Context, Result, bail};
use histogram::{BAR_WIDTH, PERCENT_BINS, PICOSECOND_BINS};
use pins::{PinRow, compare_pins, femtofarads_per_unit};
use reference::{ArcClass, KitEntry, MEDIAN_TOLERANCE_PCT, agreed_kit_median, overall_kit_median, read_reference};
use signoff::{Quantity, SignoffRun, SpicePoint, check_liberty_hash, read_signoff};
use statistics::{Summary, median, summarise};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use variants::{VariantFindings, VariantRun};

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
    /// the output folder of each sign-off run
    pub signoff: Vec<PathBuf>,
    pub corner: String,
    /// where the Liberty files that the runs recorded are read; none reads each at the path it recorded
    pub liberty_folder: Option<PathBuf>,
    pub kit_liberty: PathBuf,
    pub variants: Vec<VariantRun>,
}

pub fn report_json(folder: &Path) -> PathBuf {
    folder.join("report.json")
}

pub fn reference_csv(folder: &Path, corner: &str) -> PathBuf {
    folder.join("models").join(format!("reference.{corner}.csv"))
}

/// One sign-off run with its own Liberty and reference file.
pub struct RunFindings {
    pub folder: PathBuf,
    pub run: SignoffRun,
    /// the Liberty input as report.json records it
    pub liberty_input: String,
    pub cells: Vec<String>,
    pub kit_entries: Vec<KitEntry>,
    pub kit_median_pct: f64,
}

pub struct Findings {
    pub runs: Vec<RunFindings>,
    /// the entries of every run's reference file
    pub kit_entries: Vec<KitEntry>,
    pub pins: Vec<PinRow>,
    pub variants: Vec<VariantFindings>,
}

struct KitLibrary<'a> {
    file: &'a Path,
    library: liberty::read::Group,
    scale: f64,
}

fn gather_run(sources: &Sources, folder: &Path, kit: &KitLibrary) -> Result<(RunFindings, Vec<PinRow>)> {
    let corner = &sources.corner;
    let report_json = report_json(folder);
    let csv = reference_csv(folder, corner);
    let run = read_signoff(&report_json, corner)?;
    let kit_entries = read_reference(&csv)?;
    let kit_median_pct = agreed_kit_median(&kit_entries, &csv, &run, &report_json)?;

    let liberty_input = run.liberty_input(&report_json, corner)?.to_string();
    let file_name = Path::new(&liberty_input)
        .file_name()
        .with_context(|| format!("{}: the Liberty input {liberty_input} has no file name", report_json.display()))?;
    let own_liberty = match &sources.liberty_folder {
        Some(folder) => folder.join(file_name),
        None => PathBuf::from(&liberty_input),
    };
    check_liberty_hash(&run, &report_json, &own_liberty)?;

    let own_library = liberty::read::read_file(&own_liberty)?;
    let own_scale = femtofarads_per_unit(&own_library, &own_liberty)?;
    let mut cells = Vec::new();
    let mut pins = Vec::new();
    for cell in own_library.children("cell") {
        let own = liberty::read::pin_capacitances(&own_library, cell.name())
            .with_context(|| format!("reading {}", own_liberty.display()))?;
        let theirs = liberty::read::pin_capacitances(&kit.library, cell.name())
            .with_context(|| format!("reading {}", kit.file.display()))?;
        pins.extend(compare_pins(cell.name(), &own, own_scale, &theirs, kit.scale)?);
        cells.push(cell.name().to_string());
    }
    if pins.is_empty() {
        bail!("{} has no pin with a capacitance", own_liberty.display());
    }
    if let Some(entry) = kit_entries.iter().find(|entry| !cells.contains(&entry.cell)) {
        bail!("{} holds cell {}, which {} does not", csv.display(), entry.cell, own_liberty.display());
    }

    let found = RunFindings { folder: folder.to_path_buf(), run, liberty_input, cells, kit_entries, kit_median_pct };
    Ok((found, pins))
}

pub fn gather(sources: &Sources) -> Result<Findings> {
    if sources.signoff.is_empty() {
        bail!("no sign-off run was given, so there is nothing to report");
    }
    for (position, folder) in sources.signoff.iter().enumerate() {
        if sources.signoff[..position].contains(folder) {
            bail!("sign-off run {} is named twice", folder.display());
        }
    }

    let library = liberty::read::read_file(&sources.kit_liberty)?;
    let scale = femtofarads_per_unit(&library, &sources.kit_liberty)?;
    let kit = KitLibrary { file: &sources.kit_liberty, library, scale };
    let mut runs = Vec::new();
    let mut pins = Vec::new();
    for folder in &sources.signoff {
        let (found, run_pins) =
            gather_run(sources, folder, &kit).with_context(|| format!("sign-off run {}", folder.display()))?;
        runs.push(found);
        pins.extend(run_pins);
    }

    // One run per cell
    let mut owners: BTreeMap<&str, &RunFindings> = BTreeMap::new();
    for found in &runs {
        for cell in &found.cells {
            if let Some(other) = owners.insert(cell, found) {
                bail!(
                    "cell {cell} is in the Liberty of both {} ({}) and {} ({}), so its entries would be counted twice",
                    other.folder.display(),
                    other.liberty_input,
                    found.folder.display(),
                    found.liberty_input
                );
            }
        }
    }

    let kit_entries = runs.iter().flat_map(|found| found.kit_entries.iter().cloned()).collect();
    let variants = variants::gather(&sources.variants, &sources.corner)?;
    Ok(Findings { runs, kit_entries, pins, variants })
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

/// Names joined as in a sentence: "a", "a and b", "a, b and c".
pub fn listed<S: AsRef<str>>(names: &[S]) -> String {
    let names: Vec<&str> = names.iter().map(AsRef::as_ref).collect();
    match &names[..] {
        [] => String::new(),
        [only] => only.to_string(),
        [first @ .., last] => format!("{} and {last}", first.join(", ")),
    }
}

fn signoff_command(run: &SignoffRun) -> String {
    if run.is_whole() {
        format!("signoff run signoff/{}.toml", run.name)
    } else {
        format!("signoff run signoff/{}.toml --only {}", run.name, run.checks.join(","))
    }
}

/// Delays and slews only, as in the sign-off's figure of the cell furthest from the kit.
fn cell_section(text: &mut String, entries: &[KitEntry]) -> Result<()> {
    let cells = summaries(entries.iter().filter(|entry| !entry.is_constraint()).map(|entry| {
        let at = format!("{} {} {}", entry.arc, entry.table, entry.index);
        (entry.cell.clone(), entry.error_pct(), at)
    }))?;
    writeln!(text, "\n### Per cell\n").unwrap();
    writeln!(
        text,
        "This table takes the delays and slews of each cell and leaves its constraints out, \
         as the sign-off does when it names the cell furthest from the kit.\n"
    )
    .unwrap();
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

    let mut constraint_only: Vec<&str> = entries
        .iter()
        .filter(|entry| !cells.iter().any(|(cell, _)| *cell == entry.cell))
        .map(|entry| entry.cell.as_str())
        .collect();
    constraint_only.sort();
    constraint_only.dedup();
    if !constraint_only.is_empty() {
        writeln!(text, "\n{} has constraint entries only, so it has no row here.", listed(&constraint_only)).unwrap();
    }
    Ok(())
}

/// One row for each table, its figures in `unit`.
fn table_summaries(text: &mut String, tables: &[((String, String, String, String), Summary)], unit: &str) {
    writeln!(
        text,
        "| Cell | Arc | Timing type | Table | Entries | Median magnitude ({unit}) | Signed median ({unit}) | Worst ({unit}) | Worst at |"
    )
    .unwrap();
    writeln!(text, "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |").unwrap();
    for ((cell, arc, timing_type, table), summary) in tables {
        writeln!(
            text,
            "| {cell} | {arc} | {timing_type} | {table} | {} | {:.2} | {:+.2} | {:+.2} | {} |",
            summary.count, summary.median_magnitude, summary.signed_median, summary.worst, summary.worst_at
        )
        .unwrap();
    }
}

fn kit_sections(text: &mut String, runs: &[RunFindings], entries: &[KitEntry]) -> Result<()> {
    let tables = summaries(entries.iter().map(|entry| {
        let key = (entry.cell.clone(), entry.arc.clone(), entry.timing_type.clone(), entry.table.clone());
        (key, entry.error_pct(), entry.index.clone())
    }))?;
    writeln!(text, "### Per table\n").unwrap();
    table_summaries(text, &tables, "%");

    cell_section(text, entries)?;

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

    constraints::kit_subsection(text, runs, entries)
}

fn spice_section(text: &mut String, runs: &[RunFindings]) -> Result<()> {
    for found in runs.iter().filter(|found| found.run.points.is_none()) {
        writeln!(
            text,
            "The sign-off run {} left check `arcs` out, so nothing of its cells ({}) was simulated again \
             in ngspice by the sign-off, and none of their values is counted in this section.\n",
            found.run.name,
            listed(&found.cells)
        )
        .unwrap();
    }
    let compared: Vec<&RunFindings> = runs.iter().filter(|found| found.run.points.is_some()).collect();
    if compared.is_empty() {
        writeln!(text, "No run compared a table value with ngspice.").unwrap();
        return Ok(());
    }
    let names: Vec<&str> = compared.iter().map(|found| found.run.name.as_str()).collect();
    let points: Vec<&SpicePoint> = compared.iter().flat_map(|found| found.run.points.iter().flatten()).collect();

    let grid = points.iter().filter(|point| point.point == "grid").count();
    let between = points.iter().filter(|point| point.point == "between").count();
    let bends = points.len() - grid - between;
    let errors: Vec<f64> = points.iter().map(|point| point.error_pct().abs()).collect();
    writeln!(
        text,
        "The sign-off simulated {} points of our tables in its own ngspice runs (check `arcs` of report.json of {}). \
         It chose the points itself: {grid} grid points (items without a suffix), {between} points between grid points \
         (`between`) and {bends} bend points (`bend1`, `bend2` and so on). \
         Where an item lists more than one ngspice value (one for each side state its arc allows), a delay is compared with the slowest, because the table must hold the slowest side state, and a slew with the nearest, because the table holds the slew of the state whose delay is the slowest. \
         The median error magnitude over all points is {:.3} %.\n",
        points.len(),
        listed(&names),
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
        "The sign-off compares pin capacitance with ngspice only roughly, so we compare ours with the kit's Liberty here, \
         for every cell of the runs' Liberty files.\n"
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
    let corner = &sources.corner;
    let kit_file = shown(Path::new(sources.kit_liberty.file_name().unwrap_or_default()));
    let mut text = String::new();

    writeln!(text, "# Extraction report\n").unwrap();
    writeln!(
        text,
        "We compare the delay, transition and constraint tables of our Liberty files for {corner} with the kit's {kit_file}, \
         the delay and transition tables with ngspice runs of the sign-off on our extracted netlists as well, \
         and our pin capacitances with the kit's. \
         An error is (ours - reference) / reference in percent. \
         This file is written by `sard report` from the report.json and reference CSV of each sign-off run below.\n"
    )
    .unwrap();

    // Runs and their inputs
    writeln!(text, "## Run\n").unwrap();
    writeln!(text, "| Item | Value |\n| --- | --- |").unwrap();
    writeln!(text, "| Corner | {corner} |").unwrap();
    writeln!(text, "| Working tree | {commit} |").unwrap();
    writeln!(text, "| Build command | `{}` |\n", sources.build_command).unwrap();
    writeln!(
        text,
        "Each sign-off run judged one Liberty of ours, and each Liberty still has the SHA-256 that its run recorded. \
         A run with `--only` is no sign-off, and its verdict is PARTIAL.\n"
    )
    .unwrap();
    writeln!(text, "| Configuration | Version | Verdict | Failed checks | Checks run | Command | Liberty |").unwrap();
    writeln!(text, "| --- | --- | --- | --- | --- | --- | --- |").unwrap();
    for found in &findings.runs {
        let run = &found.run;
        let failed = if run.failed.is_empty() { "none".to_string() } else { run.failed.join(", ") };
        let ran = if run.is_whole() { "all".to_string() } else { run.checks.join(", ") };
        writeln!(
            text,
            "| {} | {} | {} | {failed} | {ran} | `{}` | {} |",
            run.name,
            run.version,
            run.verdict,
            signoff_command(run),
            found.liberty_input
        )
        .unwrap();
    }
    writeln!(text, "\nThe runs recorded these inputs.\n").unwrap();
    writeln!(text, "| Run | Input | SHA-256 (first 12 digits) |\n| --- | --- | --- |").unwrap();
    for found in &findings.runs {
        for (path, hash) in &found.run.inputs {
            writeln!(text, "| {} | {} | {} |", found.run.name, shown(Path::new(path)), &hash[..hash.len().min(12)])
                .unwrap();
        }
    }

    // Median of each run
    writeln!(text, "\n## Against the kit\n").unwrap();
    writeln!(
        text,
        "The sign-off wrote every entry of our tables next to the kit's value at the same grid point \
         to the reference file of each run. \
         The median error magnitude over the delays and slews of each file is compared with the figure \
         that the run's report.json gives. \
         The file holds rounded values, so the two can differ by up to {MEDIAN_TOLERANCE_PCT} %, \
         and a larger difference stops the report.\n"
    )
    .unwrap();
    writeln!(text, "| Run | Reference file | Delays and slews | Median magnitude (%) | report.json (%) | Figure |")
        .unwrap();
    writeln!(text, "| --- | --- | ---: | ---: | ---: | --- |").unwrap();
    for found in &findings.runs {
        writeln!(
            text,
            "| {} | {} | {} | {:.3} | {:.3} | `{}` |",
            found.run.name,
            shown(&reference_csv(&found.folder, corner)),
            found.kit_entries.iter().filter(|entry| !entry.is_constraint()).count(),
            found.kit_median_pct,
            found.run.kit_median_pct,
            found.run.kit_median_figure
        )
        .unwrap();
    }
    let constraint_count = findings.kit_entries.iter().filter(|entry| entry.is_constraint()).count();
    let apart = if constraint_count == 0 {
        "None of them is a constraint.".to_string()
    } else {
        format!(
            "The {constraint_count} constraints are left out of that median and summarised apart, \
             in their own arc class and in ps under Constraints."
        )
    };
    writeln!(
        text,
        "\nThe tables below and the error histograms take the entries of all runs together, {} in all. \
         The median error magnitude over the {} delays and slews among them is {:.3} %. {apart} \
         A grid position such as `1 2` counts from 0 along index_1 and then index_2. \
         In a delay or slew table index_1 is the input transition and index_2 the output load, \
         in a constraint table index_1 is the clock transition and index_2 the data transition, \
         and a min_pulse_width table has index_1 only.\n",
        findings.kit_entries.len(),
        findings.kit_entries.len() - constraint_count,
        overall_kit_median(&findings.kit_entries)?
    )
    .unwrap();
    kit_sections(&mut text, &findings.runs, &findings.kit_entries)?;

    if !findings.variants.is_empty() {
        writeln!(text, "\n## Netlist variants\n").unwrap();
        variants::render_section(&mut text, &findings.variants, corner, commit);
    }

    writeln!(text, "\n## Against ngspice\n").unwrap();
    spice_section(&mut text, &findings.runs)?;

    writeln!(text, "\n## Constraints in the sign-off's runs\n").unwrap();
    constraints::signoff_section(&mut text, &findings.runs, corner);

    writeln!(text, "\n## Pin capacitance\n").unwrap();
    pin_section(&mut text, &findings.pins);

    writeln!(text, "\n## Error histograms\n").unwrap();
    let differences_ps: Vec<f64> =
        findings.kit_entries.iter().filter(|entry| entry.is_constraint()).map(KitEntry::difference_ps).collect();
    let picoseconds = if differences_ps.is_empty() {
        String::new()
    } else {
        format!(
            " The differences of the constraints are in ps, in bins {} ps wide from {:+.0} ps to {:+.0} ps.",
            PICOSECOND_BINS.width,
            -PICOSECOND_BINS.limit(),
            PICOSECOND_BINS.limit()
        )
    };
    writeln!(
        text,
        "These are the errors against the kit. The bins are {} % wide from {:+.0} % to {:+.0} %, \
         a value on an edge is counted in the bin above it, and the two outer bins hold everything beyond.{picoseconds} \
         No bar is longer than {BAR_WIDTH} characters, and the count follows each bar. \
         No picture was made.\n",
        PERCENT_BINS.width,
        -PERCENT_BINS.limit(),
        PERCENT_BINS.limit()
    )
    .unwrap();
    let mut classes: BTreeMap<ArcClass, Vec<f64>> = BTreeMap::new();
    for entry in &findings.kit_entries {
        classes.entry(entry.class).or_default().push(entry.error_pct());
    }
    let mut blocks: Vec<String> = classes
        .iter()
        .map(|(class, errors)| PERCENT_BINS.render(&format!("Error of {}", class.title()), errors))
        .collect();
    if !differences_ps.is_empty() {
        blocks.push(PICOSECOND_BINS.render("Difference of constraints in ps", &differences_ps));
    }
    let pin_errors: Vec<f64> = findings.pins.iter().filter_map(PinRow::error_pct).collect();
    blocks.push(PERCENT_BINS.render("Error of pin capacitance", &pin_errors));
    for block in blocks {
        writeln!(text, "```\n{block}```\n").unwrap();
    }
    Ok(text.trim_end().to_string() + "\n")
}

// ENTRY

/// What `sard report` was asked for. No variant names means no variant section.
pub struct Request {
    /// the output folder of each sign-off run, at least one
    pub signoff: Vec<PathBuf>,
    pub corner: String,
    pub out: PathBuf,
    /// the command that built what the sign-off judged
    pub built_by: String,
    pub variants: Vec<String>,
    /// the sign-off folder of a variant, with `{variant}` standing for its name
    pub variant_signoff: String,
}

pub fn run(root: &Path, kit: &Kit, request: &Request) -> Result<()> {
    let corner = &request.corner;
    let sources = Sources {
        build_command: request.built_by.clone(),
        signoff: request.signoff.clone(),
        corner: corner.clone(),
        liberty_folder: None,
        kit_liberty: kit.liberty(corner),
        variants: variants::variant_runs(&request.variants, &request.variant_signoff)?,
    };
    let findings = gather(&sources)?;
    let commit = working_tree_commit(root)?;
    let text = render(&findings, &sources, &commit)?;

    let path = &request.out;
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
    use fixtures::{cases, fixtures, flip_flop, scratch, three_state};

    const CORNER: &str = "tt_025C_1v80";

    fn sources(signoff: Vec<PathBuf>, variants: &[&str]) -> Sources {
        let kit = Kit::from_env("sky130A").unwrap();
        let names: Vec<String> = variants.iter().map(|name| name.to_string()).collect();
        let pattern = cases().join("variants/variants-{variant}");
        Sources {
            build_command: "sard run --sample".into(),
            signoff,
            corner: CORNER.into(),
            liberty_folder: Some(cases()),
            kit_liberty: kit.liberty(CORNER),
            variants: variants::variant_runs(&names, pattern.to_str().unwrap()).unwrap(),
        }
    }

    fn fixture_sources(variants: &[&str]) -> Sources {
        sources(vec![fixtures()], variants)
    }

    fn error(sources: &Sources) -> String {
        format!("{:#}", gather(sources).err().unwrap())
    }

    /// A copy of a run folder, its report.json edited.
    fn copied_run(from: &Path, name: &str, edit: impl FnOnce(&mut serde_json::Value)) -> PathBuf {
        let folder = scratch(name);
        let csv = reference_csv(from, CORNER);
        std::fs::copy(&csv, reference_csv(&folder, CORNER)).unwrap();
        let mut value: serde_json::Value =
            serde_json::from_str(&std::fs::read_to_string(report_json(from)).unwrap()).unwrap();
        edit(&mut value);
        std::fs::write(report_json(&folder), serde_json::to_string_pretty(&value).unwrap()).unwrap();
        folder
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
        let sources = fixture_sources(&[]);
        let findings = gather(&sources).unwrap();
        assert_eq!(findings.pins.len(), 3);
        let capacitance = &findings.pins[0];
        assert_eq!((capacitance.pin.as_str(), capacitance.attribute), ("A", "capacitance"));
        assert!((capacitance.kit_ff.unwrap() - 20.211).abs() < 1e-9);

        let text = render(&findings, &sources, "0123abc-dirty").unwrap();
        for expected in [
            "| sample | 1.6c | PASS | none | all | `signoff run signoff/sample.toml` \
             | build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib |",
            "| Working tree | 0123abc-dirty |",
            "| sample | reference.tt_025C_1v80.csv | 196 | 3.590 | 3.590 \
             | `kit_median_error_tt_025C_1v80_extracted_pct` |",
            "196 in all. The median error magnitude over the 196 delays and slews among them is 3.590 %. \
             None of them is a constraint.",
            "| sky130_fd_sc_hd__clkinv_8 | 196 |",
            "| combinational delay | 98 |",
            "| transition | 98 |",
            "| sky130_fd_sc_hd__clkinv_8 | A | capacitance | 24.224 | 20.211 | +19.86 |",
            "Error of pin capacitance, 3 values",
        ] {
            assert!(text.contains(expected), "{expected}\n{text}");
        }
        assert!(!text.contains("## Netlist variants") && !text.contains("left check `arcs` out"), "{text}");
        assert!(!text.contains(&kit.root.display().to_string()) && !text.contains(env!("CARGO_MANIFEST_DIR")));
    }

    // SEVERAL RUNS

    #[test]
    fn two_runs_one_of_them_partial() {
        let sources = sources(vec![fixtures(), three_state()], &[]);
        let findings = gather(&sources).unwrap();
        assert_eq!(findings.runs.len(), 2);
        let partial = &findings.runs[1];
        assert_eq!((partial.run.verdict.as_str(), partial.run.points.is_none()), ("PARTIAL", true));
        assert_eq!(partial.cells, ["sky130_fd_sc_hd__ebufn_2"]);
        assert_eq!(findings.kit_entries.len(), 196 + 6);
        let three_state_entries = findings.kit_entries.iter().filter(|entry| entry.class == ArcClass::ThreeState);
        assert_eq!(three_state_entries.count(), 2);

        // ebufn_2 errors +4 -2 -3 +10 -6 +8, so the median magnitude of its file is (4 + 6) / 2
        assert_eq!(partial.kit_median_pct, 5.0);
        let ebufn_pins: Vec<&PinRow> = findings.pins.iter().filter(|row| row.cell.ends_with("ebufn_2")).collect();
        let [a, ..] = &ebufn_pins[..] else { panic!("{:?}", findings.pins) };
        assert_eq!((a.pin.as_str(), a.attribute), ("A", "capacitance"));
        // (1.900 - 1.818) / 1.818
        assert!((a.error_pct().unwrap() - 4.510451).abs() < 1e-6, "{:?}", a.error_pct());
        let compared = findings.pins.iter().filter(|row| row.error_pct().is_some()).count();

        let union_median = overall_kit_median(&findings.kit_entries).unwrap();
        let text = render(&findings, &sources, "0123abc").unwrap();
        for expected in [
            "| sample | 1.6c | PASS | none | all | `signoff run signoff/sample.toml` \
             | build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib |",
            "| three_state | 1.6c | PARTIAL | none | liberty, logic, reference \
             | `signoff run signoff/three_state.toml --only liberty,logic,reference` \
             | build/lib/tt_025C_1v80/sard_tt_025C_1v80_three_state.lib |",
            "| three_state | build/lib/tt_025C_1v80/sard_tt_025C_1v80_three_state.lib | ",
            "| sample | reference.tt_025C_1v80.csv | 196 | 3.590 | 3.590 |",
            "| three_state | reference.tt_025C_1v80.csv | 6 | 5.000 | 5.000 \
             | `kit_median_error_tt_025C_1v80_extracted_pct` |",
            &format!(
                "202 in all. The median error magnitude over the 202 delays and slews among them is {union_median:.3} %."
            ),
            "| sky130_fd_sc_hd__clkinv_8 | 196 |",
            "| sky130_fd_sc_hd__ebufn_2 | 6 | 5.00 | +1.00 | +10.00 | TE_B-Z cell_fall 0 0 |",
            "| sky130_fd_sc_hd__ebufn_2 | TE_B-Z | three_state_disable | cell_rise | 1 | 8.00 | +8.00 | +8.00 | 1 0 |",
            "| combinational delay | 100 |",
            "| transition | 100 |",
            "| three-state | 2 | 9.00 | +9.00 | +10.00 | sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_fall 0 0 |",
            "The sign-off run three_state left check `arcs` out, so nothing of its cells (sky130_fd_sc_hd__ebufn_2) \
             was simulated again in ngspice by the sign-off",
            "The sign-off simulated 20 points of our tables in its own ngspice runs (check `arcs` of report.json of sample).",
            "| sky130_fd_sc_hd__ebufn_2 | A | capacitance | 1.900 | 1.818 | +4.51 |",
            "| sky130_fd_sc_hd__ebufn_2 | Z | capacitance | 2.800 | 2.754 | +1.67 |",
            "Error of three-state, 2 values",
            "Error of combinational delay, 100 values",
            &format!("Error of pin capacitance, {compared} values"),
        ] {
            assert!(text.contains(expected), "{expected}\n{text}");
        }
        assert!(!text.contains("| sky130_fd_sc_hd__ebufn_2 | A-Z | delay"), "{text}");
        assert!(!text.contains(env!("CARGO_MANIFEST_DIR")), "{text}");
    }

    #[test]
    fn no_run_with_arcs_gives_no_ngspice_table() {
        let sources = sources(vec![three_state()], &[]);
        let text = render(&gather(&sources).unwrap(), &sources, "0123abc").unwrap();
        let section = &text[text.find("## Against ngspice").unwrap()..text.find("## Pin capacitance").unwrap()];
        assert!(section.contains("No run compared a table value with ngspice."), "{section}");
        assert!(!section.contains("| Cell |") && !section.contains("median error magnitude"), "{section}");
    }

    #[test]
    fn runs_missing_or_named_twice_stop_the_report() {
        assert!(error(&sources(Vec::new(), &[])).contains("no sign-off run was given"));
        assert!(error(&sources(vec![fixtures(), fixtures()], &[])).contains("named twice"));

        let without_json = scratch("no-json");
        std::fs::copy(reference_csv(&three_state(), CORNER), reference_csv(&without_json, CORNER)).unwrap();
        let message = error(&sources(vec![fixtures(), without_json.clone()], &[]));
        let run = format!("sign-off run {}", without_json.display());
        let file = format!("reading {}", report_json(&without_json).display());
        assert!(message.contains(&run) && message.contains(&file), "{message}");
        std::fs::remove_dir_all(&without_json).unwrap();

        let without_csv = scratch("no-csv");
        std::fs::copy(report_json(&three_state()), report_json(&without_csv)).unwrap();
        let message = error(&sources(vec![fixtures(), without_csv.clone()], &[]));
        let expected = format!("reading {}", reference_csv(&without_csv, CORNER).display());
        assert!(message.contains(&expected), "{message}");
        std::fs::remove_dir_all(&without_csv).unwrap();
    }

    #[test]
    fn a_run_whose_median_disagrees_with_its_csv_stops_the_report() {
        let folder = copied_run(&three_state(), "median", |value| {
            value["figures"]["kit_median_error_tt_025C_1v80_extracted_pct"] = serde_json::json!(5.5);
        });
        let message = error(&sources(vec![fixtures(), folder.clone()], &[]));
        assert!(message.contains("sard-report-median") && message.contains("is 5.0000 %, but"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_run_with_another_liberty_hash_stops_the_report() {
        let folder = copied_run(&three_state(), "recorded-hash", |value| {
            value["inputs"]["build/lib/tt_025C_1v80/sard_tt_025C_1v80_three_state.lib"] =
                serde_json::json!("3".repeat(64));
        });
        let message = error(&sources(vec![fixtures(), folder.clone()], &[]));
        assert!(message.contains("sard-report-recorded-hash") && message.contains("changed after"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_cell_of_two_runs_stops_the_report() {
        let folder = copied_run(&fixtures(), "twice", |value| value["name"] = serde_json::json!("sample-again"));
        let message = error(&sources(vec![fixtures(), folder.clone()], &[]));
        assert!(message.contains("sky130_fd_sc_hd__clkinv_8") && message.contains("counted twice"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // CONSTRAINTS

    fn section<'a>(text: &'a str, title: &str, next: &str) -> &'a str {
        &text[text.find(title).unwrap()..text.find(next).unwrap()]
    }

    #[test]
    fn flip_flop_against_the_kit() {
        let sources = sources(vec![flip_flop()], &[]);
        let findings = gather(&sources).unwrap();
        assert_eq!(findings.kit_entries.len(), 13);
        let text = render(&findings, &sources, "0123abc").unwrap();
        for expected in [
            "| flip_flop | reference.tt_025C_1v80.csv | 5 | 3.000 | 3.000 | `kit_median_error_tt_025C_1v80_extracted_pct` |",
            "13 in all. The median error magnitude over the 5 delays and slews among them is 3.000 %. \
             The 8 constraints are left out of that median",
            "in a constraint table index_1 is the clock transition and index_2 the data transition, \
             and a min_pulse_width table has index_1 only.",
            "| constraint | 8 |",
            "| clock to output | 3 |",
            "| sky130_fd_sc_hd__sdfxtp_1 | CLK | capacitance | 1.800 | 1.776 | +1.35 |",
            "Difference of constraints in ps, 8 values",
            "[-20, -10) # 1\n       [-10, +0) ## 2\n",
            "[+20, +30) ## 2\n",
            "[+40, +50) # 1\n",
            "from -100 ps to +100 ps",
        ] {
            assert!(text.contains(expected), "{expected}\n{text}");
        }
    }

    #[test]
    fn per_cell_median_leaves_constraints_out() {
        let sources = sources(vec![flip_flop()], &[]);
        let text = render(&gather(&sources).unwrap(), &sources, "0123abc").unwrap();
        let cells = section(&text, "### Per cell", "### Per arc class");
        // delays and slews +2 +3 -2 +4 -5 %; with the constraints there would be 13 entries and a worst of -1700 %
        assert!(
            cells.contains("| sky130_fd_sc_hd__sdfxtp_1 | 5 | 3.00 | +2.00 | -5.00 | CLK-Q fall_transition 0 0 |"),
            "{cells}"
        );
        assert!(cells.contains("leaves its constraints out"), "{cells}");
        assert_eq!(cells.matches("| sky130_fd_sc_hd__").count(), 1, "{cells}");
    }

    #[test]
    fn a_cell_of_constraints_only_is_named_below_the_cell_table() {
        let rows = [
            "sky130_fd_sc_hd__demo_4,CLK-D,setup_rising,rise_constraint,0 0,150,100",
            "sky130_fd_sc_hd__demo_3,CLK-Q,rising_edge,cell_rise,0 0,110,100",
            "sky130_fd_sc_hd__demo_3,CLK-D,hold_rising,rise_constraint,0 0,190,100",
            "sky130_fd_sc_hd__demo_4,CLK-D,hold_rising,fall_constraint,0 0,150,100",
        ];
        let csv = format!("{}\n{}\n", reference::CSV_COLUMNS, rows.join("\n"));
        let entries = reference::parse_reference(&csv, Path::new("made_up.csv")).unwrap();
        let mut text = String::new();
        cell_section(&mut text, &entries).unwrap();
        assert!(
            text.contains("| sky130_fd_sc_hd__demo_3 | 1 | 10.00 | +10.00 | +10.00 | CLK-Q cell_rise 0 0 |"),
            "{text}"
        );
        assert!(
            text.contains("\nsky130_fd_sc_hd__demo_4 has constraint entries only, so it has no row here.\n"),
            "{text}"
        );
        assert!(!text.contains("| sky130_fd_sc_hd__demo_4 |"), "{text}");
    }

    #[test]
    fn constraint_differences_in_ps_by_hand() {
        let sources = sources(vec![flip_flop()], &[]);
        let text = render(&gather(&sources).unwrap(), &sources, "0123abc").unwrap();
        let constraints = section(&text, "### Constraints", "## Against ngspice");
        for expected in [
            // -20 ps
            "| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | fall_constraint | 1 | 20.00 | -20.00 | -20.00 | 0 |",
            // +10 ps
            "| sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK | min_pulse_width | rise_constraint | 1 | 10.00 | +10.00 | +10.00 | 0 |",
            // +20 ps at 0 0 first, then -10 ps
            "| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | hold_rising | rise_constraint | 2 | 15.00 | +5.00 | +20.00 | 0 0 |",
            // -10 ps, then +42.5 ps at 2 0 against a kit value of -2.5 ps
            "| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | fall_constraint | 2 | 26.25 | +16.25 | +42.50 | 2 0 |",
            // +20 ps and +30 ps
            "| sky130_fd_sc_hd__sdfxtp_1 | CLK-D | setup_rising | rise_constraint | 2 | 25.00 | +25.00 | +30.00 | 0 1 |",
            // 6.25, 6.67, 8, 15, 20, 20, 20 and 1700 % give (15 + 20) / 2
            "| flip_flop | 8 | 17.500 | 17.500 | `kit_median_error_tt_025C_1v80_constraints_pct` |",
        ] {
            assert!(constraints.contains(expected), "{expected}\n{constraints}");
        }
        assert_eq!(constraints.matches("| sky130_fd_sc_hd__sdfxtp_1 |").count(), 5, "{constraints}");
    }

    #[test]
    fn signoff_section_lists_exactly_the_constraint_items() {
        let sources = sources(vec![fixtures(), flip_flop()], &[]);
        let text = render(&gather(&sources).unwrap(), &sources, "0123abc").unwrap();
        let spice = text.find("## Against ngspice").unwrap();
        let items = section(&text, "## Constraints in the sign-off's runs", "## Pin capacitance");
        assert!(spice < text.find("## Constraints in the sign-off's runs").unwrap());

        let rows: Vec<&str> = items.lines().filter(|line| line.starts_with("| flip_flop |")).collect();
        assert_eq!(
            rows,
            [
                "| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | setup | CLK-D | rise | pass | \"the table gives 120 ps at slews CLK 10 ps, \
                 D 10 ps; the cell works at 126 ps and is disturbed at 84 ps\" |",
                "| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | setup | CLK-D | fall | pass | \"the table gives 150 ps at slews CLK 10 ps, \
                 D 10 ps; the cell works at 157.5 ps and is disturbed at 105 ps\" |",
                "| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | hold | CLK-D | rise | pass | \"the table gives -80 ps at slews CLK 10 ps, \
                 D 10 ps; the cell works at -76 ps and is disturbed at -104 ps\" |",
                "| flip_flop | sky130_fd_sc_hd__sdfxtp_1 | pulse | CLK-CLK | rise | pass | \"the table gives 160 ps at slews CLK 10 ps; \
                 the cell works at 168 ps and is disturbed at 112 ps\" |",
            ]
        );
        assert_eq!(items.lines().filter(|line| line.starts_with("| ")).count(), 2 + rows.len(), "{items}");
        for expected in [
            "These are the items of the kinds setup, hold, recovery, removal and pulse in check `arcs` of flip_flop, \
             for tt_025C_1v80.",
            "No item of these kinds is in check `arcs` of sample.",
            "compares these only roughly, and our own tighter check of the bisection is the sweep",
        ] {
            assert!(items.contains(expected), "{expected}\n{items}");
        }
        assert!(!items.contains("capacitance is") && !items.contains("ngspice"), "{items}");
    }

    #[test]
    fn runs_without_constraint_items() {
        let sources = sources(vec![fixtures(), three_state()], &[]);
        let text = render(&gather(&sources).unwrap(), &sources, "0123abc").unwrap();
        let items = section(&text, "## Constraints in the sign-off's runs", "## Pin capacitance");
        for expected in [
            "The sign-off run three_state left check `arcs` out, so it judged no constraint of its cells \
             (sky130_fd_sc_hd__ebufn_2).",
            "No run's check `arcs` holds an item of any of the kinds setup, hold, recovery, removal and pulse \
             for tt_025C_1v80.",
        ] {
            assert!(items.contains(expected), "{expected}\n{items}");
        }
        assert!(!items.contains("| Run |"), "{items}");

        let constraints = section(&text, "### Constraints", "## Against ngspice");
        for expected in [
            "No reference file holds a constraint entry.",
            "| sample | 0 | no entries | not given | `kit_median_error_tt_025C_1v80_constraints_pct` |",
            "| three_state | 0 | no entries | not given |",
        ] {
            assert!(constraints.contains(expected), "{expected}\n{constraints}");
        }
        assert!(!text.contains("Difference of constraints") && !text.contains("in ps, in bins"), "{text}");
    }

    #[test]
    fn a_garbled_constraint_item_stops_the_report() {
        let folder = copied_run(&flip_flop(), "garbled-item", |value| {
            value["checks"]["arcs"]["items"][5]["name"] =
                serde_json::json!("sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/hold/CLK-D");
        });
        let message = error(&sources(vec![folder.clone()], &[]));
        assert!(message.contains("sard-report-garbled-item"), "{message}");
        assert!(message.contains("hold/CLK-D") && message.contains("is not CELL/CORNER/hold/ARC/EDGE"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // NETLIST VARIANTS

    #[test]
    fn variant_section_follows_the_kit_section() {
        let sources = fixture_sources(&["interconnect", "kit-plain"]);
        let findings = gather(&sources).unwrap();
        let text = render(&findings, &sources, "0123abc").unwrap();
        let kit = text.find("## Against the kit").unwrap();
        let section = text.find("## Netlist variants").unwrap();
        let spice = text.find("## Against ngspice").unwrap();
        assert!(kit < section && section < spice, "{text}");

        for expected in [
            "The working tree was at 0123abc when the report was written.",
            "as `kit_median_error_tt_025C_1v80_extracted_pct` for interconnect, \
             and as `kit_median_error_tt_025C_1v80_plain_pct` for kit-plain.",
            "| interconnect | `sard --build build/variants/interconnect run --sample --with-left-out --variant interconnect`, \
             then `signoff run signoff/variants.toml -D variant=interconnect` |",
            "| interconnect | poly, local interconnect, metal and via resistance; no diffusion, diffusion contact or well \
             resistance | PASS | 12 | 5.50 | -0.50 |",
            "| kit-plain | the kit's SPICE netlist, no parasitics | FAIL (failed checks: reference) | 4 | 22.50 | +17.50 |",
            "| interconnect | sky130_fd_sc_hd__a221oi_2 | 7 | 7.00 | -2.00 | 4 | 5.00 | +0.50 | 3 | 8.00 | -5.00 |",
            "| interconnect | sky130_fd_sc_hd__clkinv_8 | 5 | 4.00 | +1.00 | 3 | 4.00 | +1.00 | 2 | 4.50 | +1.50 |",
            "| kit-plain | sky130_fd_sc_hd__a221oi_2 | 2 | 17.50 | +17.50 | 1 | 10.00 | +10.00 | 1 | 25.00 | +25.00 |",
            "| kit-plain | sky130_fd_sc_hd__clkinv_8 | 2 | 25.00 | +5.00 | 1 | 30.00 | +30.00 | 1 | 20.00 | -20.00 |",
        ] {
            assert!(text.contains(expected), "{expected}\n{text}");
        }
        assert!(!text.contains(env!("CARGO_MANIFEST_DIR")), "{text}");
    }

    #[test]
    fn a_variant_without_its_files_stops_the_report() {
        for (variant, missing) in [("all", "reference.tt_025C_1v80.csv"), ("no-wells", "report.json")] {
            let sources = fixture_sources(&["interconnect", variant]);
            let message = format!("{:#}", gather(&sources).err().unwrap());
            assert!(message.contains(&format!("netlist variant {variant}")) && message.contains(missing), "{message}");
        }
    }
}
