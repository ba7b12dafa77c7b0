mod histogram;
mod pins;
mod reference;
mod signoff;
mod statistics;
mod variants;

#[cfg(test)]
mod fixtures;

use crate::kit::Kit;
use crate::liberty_read;
use anyhow::{Context, Result, bail};
use histogram::{BAR_WIDTH, BIN_WIDTH_PCT, histogram_limit, render_histogram};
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
    pub signoff: PathBuf,
    pub corner: String,
    pub own_liberty: PathBuf,
    pub kit_liberty: PathBuf,
    pub variants: Vec<VariantRun>,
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
    pub variants: Vec<VariantFindings>,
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

    agreed_kit_median(&kit_entries, &sources.reference_csv(), &run, &report_json)?;
    let variants = variants::gather(&sources.variants, &sources.corner)?;
    Ok(Findings { run, kit_entries, pins, variants })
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
         (`{}`). The file holds rounded values, so the two can differ \
         by up to {MEDIAN_TOLERANCE_PCT} %, and a larger difference stops the report. \
         A grid position such as `1 2` counts from 0 along index_1 (input transition) and then index_2 (output load).\n",
        shown(&sources.reference_csv()),
        findings.kit_entries.len(),
        overall_kit_median(&findings.kit_entries)?,
        run.kit_median_pct,
        run.kit_median_figure
    )
    .unwrap();
    kit_sections(&mut text, &findings.kit_entries)?;

    if !findings.variants.is_empty() {
        writeln!(text, "\n## Netlist variants\n").unwrap();
        variants::render_section(&mut text, &findings.variants, corner, commit);
    }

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

/// What `sard report` was asked for. No variant names means no variant section.
pub struct Request {
    pub signoff: PathBuf,
    pub corner: String,
    pub out: PathBuf,
    /// the command that built what the sign-off judged
    pub built_by: String,
    pub variants: Vec<String>,
    /// the sign-off folder of a variant, with `{variant}` standing for its name
    pub variant_signoff: String,
}

pub fn run(root: &Path, kit: &Kit, build: &Path, request: &Request) -> Result<()> {
    let corner = &request.corner;
    let sources = Sources {
        build_command: request.built_by.clone(),
        signoff: request.signoff.clone(),
        corner: corner.clone(),
        own_liberty: build.join("lib").join(corner).join(format!("sard_{corner}.lib")),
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
    use fixtures::{cases, fixtures, own_liberty};

    fn fixture_sources(variants: &[&str]) -> Sources {
        let kit = Kit::from_env("sky130A").unwrap();
        let names: Vec<String> = variants.iter().map(|name| name.to_string()).collect();
        let pattern = cases().join("variants/variants-{variant}");
        Sources {
            build_command: "sard run --sample".into(),
            signoff: fixtures(),
            corner: "tt_025C_1v80".into(),
            own_liberty: own_liberty(),
            kit_liberty: kit.liberty("tt_025C_1v80"),
            variants: variants::variant_runs(&names, pattern.to_str().unwrap()).unwrap(),
        }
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
            "| Sign-off configuration | sample, version 1.6c |",
            "| Working tree | 0123abc-dirty |",
            "median error magnitude is 3.590 %, and report.json gives 3.590 %",
            "(`kit_median_error_tt_025C_1v80_extracted_pct`)",
            "| sky130_fd_sc_hd__clkinv_8 | 196 |",
            "| combinational delay | 98 |",
            "| transition | 98 |",
            "| sky130_fd_sc_hd__clkinv_8 | A | capacitance | 24.224 | 20.211 | +19.86 |",
            "Error of pin capacitance, 3 values",
        ] {
            assert!(text.contains(expected), "{expected}\n{text}");
        }
        assert!(!text.contains("## Netlist variants"), "{text}");
        assert!(!text.contains(&kit.root.display().to_string()) && !text.contains(env!("CARGO_MANIFEST_DIR")));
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
