use super::reference::{KitEntry, MEDIAN_TOLERANCE_PCT, agreed_kit_median, read_reference};
use super::signoff::{SignoffRun, read_signoff};
use super::statistics::{Summary, summarise};
use super::{listed, shown};
use crate::extract::tech;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// One variant of the resistance study and the folder of its sign-off run.
#[derive(Debug, Clone)]
pub struct VariantRun {
    pub name: String,
    pub description: String,
    pub signoff: PathBuf,
}

impl VariantRun {
    pub fn report_json(&self) -> PathBuf {
        self.signoff.join("report.json")
    }

    pub fn reference_csv(&self, corner: &str) -> PathBuf {
        self.signoff.join("models").join(format!("reference.{corner}.csv"))
    }

    pub fn build_command(&self) -> String {
        format!("sard --build build/variants/{0} run --sample --with-left-out --variant {0}", self.name)
    }

    pub fn signoff_command(&self) -> String {
        format!("signoff run signoff/variants.toml -D variant={}", self.name)
    }

    fn liberty_input(&self, corner: &str) -> String {
        format!("build/variants/{}/lib/{corner}/sard_{corner}_ramp.lib", self.name)
    }
}

/// The named variants, each with `{variant}` in the folder pattern replaced by its name.
pub fn variant_runs(names: &[String], pattern: &str) -> Result<Vec<VariantRun>> {
    if !names.is_empty() && !pattern.contains("{variant}") {
        bail!("the sign-off folder pattern {pattern} has no {{variant}}, so every variant would be read from one folder");
    }
    let mut runs: Vec<VariantRun> = Vec::new();
    for name in names {
        if runs.iter().any(|run| run.name == *name) {
            bail!("variant {name} is named twice");
        }
        let variant = tech::variant(name)?;
        runs.push(VariantRun {
            name: variant.name,
            description: variant.description,
            signoff: PathBuf::from(pattern.replace("{variant}", name)),
        });
    }
    Ok(runs)
}

// EDGES

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn of(table: &str) -> Option<Edge> {
        match table {
            "cell_rise" | "rise_transition" => Some(Edge::Rise),
            "cell_fall" | "fall_transition" => Some(Edge::Fall),
            _ => None,
        }
    }
}

#[derive(Default)]
struct EdgeErrors {
    rise: Vec<(f64, String)>,
    fall: Vec<(f64, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellEdges {
    pub cell: String,
    pub both: Summary,
    pub rise: Summary,
    pub fall: Summary,
}

// ONE VARIANT

#[derive(Debug, Clone)]
pub struct VariantFindings {
    pub run: VariantRun,
    pub verdict: String,
    pub failed: Vec<String>,
    pub figure: String,
    pub overall: Summary,
    pub cells: Vec<CellEdges>,
}

/// Fails unless report.json came from the sign-off configuration and build folder that the
/// report names for this variant.
fn check_origin(run: &VariantRun, signoff: &SignoffRun, report_json: &Path, corner: &str) -> Result<()> {
    let expected = format!("variants-{}", run.name);
    if signoff.name != expected {
        bail!(
            "{} is of the sign-off run {}, not {expected}, so `{}` did not make it",
            report_json.display(),
            signoff.name,
            run.signoff_command()
        );
    }
    let liberty = run.liberty_input(corner);
    if !signoff.inputs.contains_key(&liberty) {
        bail!(
            "{} lists no input {liberty}, so it did not judge what `{}` built",
            report_json.display(),
            run.build_command()
        );
    }
    Ok(())
}

pub fn study(run: &VariantRun, signoff: &SignoffRun, entries: &[KitEntry], corner: &str) -> Result<VariantFindings> {
    let report_json = run.report_json();
    let csv = run.reference_csv(corner);
    check_origin(run, signoff, &report_json, corner)?;

    let mut overall = Vec::new();
    let mut cells: BTreeMap<&str, EdgeErrors> = BTreeMap::new();
    for entry in entries {
        let at = format!("{} {} {} {}", entry.cell, entry.arc, entry.table, entry.index);
        let Some(edge) = Edge::of(&entry.table) else {
            bail!(
                "{}: table {} ({at}) is neither a rise table (cell_rise, rise_transition) \
                 nor a fall table (cell_fall, fall_transition)",
                csv.display(),
                entry.table
            );
        };
        let error = entry.error_pct();
        overall.push((error, at.clone()));
        let errors = cells.entry(&entry.cell).or_default();
        match edge {
            Edge::Rise => errors.rise.push((error, at)),
            Edge::Fall => errors.fall.push((error, at)),
        }
    }
    agreed_kit_median(entries, &csv, signoff, &report_json)?;

    let mut edges = Vec::new();
    for (cell, errors) in cells {
        let edge = |errors: &[(f64, String)], name: &str| {
            summarise(errors).with_context(|| format!("{}: cell {cell} has no {name} entry", csv.display()))
        };
        let both: Vec<(f64, String)> = errors.rise.iter().chain(&errors.fall).cloned().collect();
        edges.push(CellEdges {
            cell: cell.to_string(),
            both: summarise(&both)?,
            rise: edge(&errors.rise, "rise")?,
            fall: edge(&errors.fall, "fall")?,
        });
    }
    Ok(VariantFindings {
        run: run.clone(),
        verdict: signoff.verdict.clone(),
        failed: signoff.failed.clone(),
        figure: signoff.kit_median_figure.clone(),
        overall: summarise(&overall)?,
        cells: edges,
    })
}

fn gather_one(run: &VariantRun, corner: &str) -> Result<VariantFindings> {
    let signoff = read_signoff(&run.report_json(), corner)?;
    let entries = read_reference(&run.reference_csv(corner))?;
    study(run, &signoff, &entries, corner)
}

pub fn gather(runs: &[VariantRun], corner: &str) -> Result<Vec<VariantFindings>> {
    runs.iter().map(|run| gather_one(run, corner).with_context(|| format!("netlist variant {}", run.name))).collect()
}

// VARIANT TABLES

pub fn render_section(text: &mut String, findings: &[VariantFindings], corner: &str, commit: &str) {
    let mut figures: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for variant in findings {
        figures.entry(&variant.figure).or_default().push(&variant.run.name);
    }
    let figures: Vec<String> =
        figures.iter().map(|(figure, names)| format!("as `{figure}` for {}", listed(names))).collect();

    writeln!(
        text,
        "The resistance study characterises the sample cells once for each way of writing their netlists, \
         and each resulting Liberty is signed off on its own. \
         For every variant the report read the report.json and the reference CSV of its run, and nothing else, \
         so the variant Liberty files and netlists were not read here and their hashes were not checked. \
         report.json gives the median error magnitude {}. \
         The median over each CSV was compared with that figure, and a difference above {MEDIAN_TOLERANCE_PCT} % \
         stops the report. \
         Rise entries come from the `cell_rise` and `rise_transition` tables and fall entries from `cell_fall` \
         and `fall_transition`. \
         The working tree was at {commit} when the report was written. report.json does not record the commit \
         of its own run.\n",
        figures.join(", and ")
    )
    .unwrap();

    writeln!(text, "| Variant | Commands | Files read |\n| --- | --- | --- |").unwrap();
    for variant in findings {
        let run = &variant.run;
        writeln!(
            text,
            "| {} | `{}`, then `{}` | {}, {} |",
            run.name,
            run.build_command(),
            run.signoff_command(),
            shown(&run.report_json()),
            shown(&run.reference_csv(corner))
        )
        .unwrap();
    }

    writeln!(text, "\n### Per variant\n").unwrap();
    writeln!(text, "| Variant | Netlist | Sign-off verdict | Entries | Median magnitude (%) | Signed median (%) |").unwrap();
    writeln!(text, "| --- | --- | --- | ---: | ---: | ---: |").unwrap();
    for variant in findings {
        let verdict = if variant.failed.is_empty() {
            variant.verdict.clone()
        } else {
            format!("{} (failed checks: {})", variant.verdict, variant.failed.join(", "))
        };
        writeln!(
            text,
            "| {} | {} | {verdict} | {} | {:.2} | {:+.2} |",
            variant.run.name,
            variant.run.description,
            variant.overall.count,
            variant.overall.median_magnitude,
            variant.overall.signed_median
        )
        .unwrap();
    }

    writeln!(text, "\n### Per variant and cell\n").unwrap();
    writeln!(
        text,
        "| Variant | Cell | Entries | Median magnitude (%) | Signed median (%) \
         | Rise entries | Rise median magnitude (%) | Rise signed median (%) \
         | Fall entries | Fall median magnitude (%) | Fall signed median (%) |"
    )
    .unwrap();
    writeln!(text, "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |").unwrap();
    for variant in findings {
        for cell in &variant.cells {
            writeln!(
                text,
                "| {} | {} | {} | {:.2} | {:+.2} | {} | {:.2} | {:+.2} | {} | {:.2} | {:+.2} |",
                variant.run.name,
                cell.cell,
                cell.both.count,
                cell.both.median_magnitude,
                cell.both.signed_median,
                cell.rise.count,
                cell.rise.median_magnitude,
                cell.rise.signed_median,
                cell.fall.count,
                cell.fall.median_magnitude,
                cell.fall.signed_median
            )
            .unwrap();
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::report::fixtures::cases;
    use crate::report::reference::{CSV_COLUMNS, parse_reference};
    use crate::report::signoff::parse_signoff;

    const CORNER: &str = "tt_025C_1v80";

    fn runs(names: &[&str]) -> Result<Vec<VariantRun>> {
        let names: Vec<String> = names.iter().map(|name| name.to_string()).collect();
        variant_runs(&names, cases().join("variants/variants-{variant}").to_str().unwrap())
    }

    fn case(name: &str) -> (VariantRun, SignoffRun, Vec<KitEntry>) {
        let run = runs(&[name]).unwrap().remove(0);
        let signoff = read_signoff(&run.report_json(), CORNER).unwrap();
        let entries = read_reference(&run.reference_csv(CORNER)).unwrap();
        (run, signoff, entries)
    }

    fn error(result: Result<VariantFindings>) -> String {
        format!("{:#}", result.err().unwrap())
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-9
    }

    // Every kit value in the cases is 100 ps, so an error in percent is own_ps - 100.
    // clkinv_8 rise +4 -10 +1, fall -3 +6; a221oi_2 lists fall first: fall +20 -5 -8, rise -2 +7 -15 +3.
    fn assert_interconnect_medians(findings: &VariantFindings) {
        assert_eq!(findings.overall.count, 12);
        // magnitudes 1 2 3 3 4 5 | 6 7 8 10 15 20, signed -15 -10 -8 -5 -3 -2 | +1 +3 +4 +6 +7 +20
        assert!(close(findings.overall.median_magnitude, 5.5), "{:?}", findings.overall);
        assert!(close(findings.overall.signed_median, -0.5), "{:?}", findings.overall);

        let [a221oi, clkinv] = &findings.cells[..] else { panic!("{:?}", findings.cells) };
        assert_eq!(a221oi.cell, "sky130_fd_sc_hd__a221oi_2");
        assert_eq!(clkinv.cell, "sky130_fd_sc_hd__clkinv_8");
        let medians = |summary: &Summary| (summary.count, summary.median_magnitude, summary.signed_median);
        for (summary, (count, magnitude, signed)) in [
            (&clkinv.both, (5, 4.0, 1.0)),
            (&a221oi.both, (7, 7.0, -2.0)),
            (&clkinv.rise, (3, 4.0, 1.0)),
            (&clkinv.fall, (2, 4.5, 1.5)),
            (&a221oi.fall, (3, 8.0, -5.0)),
            (&a221oi.rise, (4, 5.0, 0.5)),
        ] {
            let found = medians(summary);
            assert!(found.0 == count && close(found.1, magnitude) && close(found.2, signed), "{found:?}");
        }
    }

    #[test]
    fn rise_and_fall_medians_of_a_small_csv() {
        let (run, signoff, entries) = case("interconnect");
        let findings = study(&run, &signoff, &entries, CORNER).unwrap();
        assert_interconnect_medians(&findings);
        assert_eq!((findings.verdict.as_str(), findings.failed.len()), ("PASS", 0));
        assert_eq!(findings.figure, "kit_median_error_tt_025C_1v80_extracted_pct");

        let reversed: Vec<KitEntry> = entries.iter().rev().cloned().collect();
        assert_interconnect_medians(&study(&run, &signoff, &reversed, CORNER).unwrap());
    }

    #[test]
    fn even_count_takes_the_mean_of_the_middle_two() {
        let (run, signoff, entries) = case("kit-plain");
        let findings = study(&run, &signoff, &entries, CORNER).unwrap();
        // magnitudes 10 20 | 25 30, signed -20 +10 | +25 +30
        assert_eq!(findings.overall.count, 4);
        assert!(close(findings.overall.median_magnitude, 22.5), "{:?}", findings.overall);
        assert!(close(findings.overall.signed_median, 17.5), "{:?}", findings.overall);
    }

    #[test]
    fn table_of_neither_edge_fails() {
        let (run, signoff, entries) = case("interconnect");
        let setup = format!("{CSV_COLUMNS}\nsky130_fd_sc_hd__clkinv_8,CLK-A,setup_rising,rise_constraint,0 0,100,100\n");
        let mut with_setup = entries.clone();
        with_setup.extend(parse_reference(&setup, Path::new("made_up.csv")).unwrap());
        let message = error(study(&run, &signoff, &with_setup, CORNER));
        assert!(message.contains("table rise_constraint") && message.contains("CLK-A"), "{message}");
    }

    #[test]
    fn cell_without_one_edge_fails() {
        let (run, mut signoff, entries) = case("kit-plain");
        let rise_only: Vec<KitEntry> = entries.into_iter().filter(|entry| entry.table != "cell_fall").collect();
        signoff.kit_median_pct = 25.0;
        let message = error(study(&run, &signoff, &rise_only, CORNER));
        assert!(message.contains("sky130_fd_sc_hd__clkinv_8 has no fall entry"), "{message}");
    }

    #[test]
    fn missing_report_json_or_csv_fails() {
        let [all, no_wells] = &runs(&["all", "no-wells"]).unwrap()[..] else { panic!() };
        let message = error(gather_one(all, CORNER));
        assert!(message.contains("variants-all/models/reference.tt_025C_1v80.csv"), "{message}");
        let message = error(gather_one(no_wells, CORNER));
        assert!(message.contains("variants-no-wells/report.json"), "{message}");

        let message = format!("{:#}", gather(&runs(&["interconnect", "no-wells"]).unwrap(), CORNER).unwrap_err());
        assert!(message.contains("netlist variant no-wells"), "{message}");
    }

    #[test]
    fn median_tolerance_edges() {
        let (run, mut signoff, entries) = case("interconnect");
        for (offset, passes) in [(0.0019, true), (-0.0019, true), (0.0021, false), (-0.0021, false)] {
            signoff.kit_median_pct = 5.5 + offset;
            let result = study(&run, &signoff, &entries, CORNER);
            match passes {
                true => assert!(result.is_ok(), "{offset}: {}", error(result)),
                false => assert!(error(result).contains("is 5.5000 %, but"), "{offset}"),
            }
        }
    }

    #[test]
    fn either_figure_name_is_read() {
        let (_, extracted, _) = case("interconnect");
        assert_eq!(extracted.kit_median_figure, "kit_median_error_tt_025C_1v80_extracted_pct");
        assert_eq!(extracted.kit_median_pct, 5.5);
        let (run, plain, entries) = case("kit-plain");
        assert_eq!(plain.kit_median_figure, "kit_median_error_tt_025C_1v80_plain_pct");
        assert_eq!(plain.kit_median_pct, 22.5);
        assert_eq!(study(&run, &plain, &entries, CORNER).unwrap().figure, plain.kit_median_figure);

        let text = std::fs::read_to_string(run.report_json()).unwrap();
        let neither = text.replace("_plain_pct", "_constraints_pct");
        let message = format!("{:#}", parse_signoff(&neither, Path::new("made_up.json"), CORNER).unwrap_err());
        assert!(message.contains("neither"), "{message}");
    }

    #[test]
    fn run_of_another_variant_or_build_fails() {
        let (run, mut signoff, entries) = case("interconnect");
        signoff.name = "variants-all".into();
        assert!(error(study(&run, &signoff, &entries, CORNER)).contains("not variants-interconnect"));

        let (run, mut signoff, entries) = case("interconnect");
        signoff.inputs.retain(|path, _| !path.ends_with(".lib"));
        let message = error(study(&run, &signoff, &entries, CORNER));
        assert!(message.contains("lists no input build/variants/interconnect/lib"), "{message}");
    }

    #[test]
    fn variant_names_and_folder_pattern() {
        let found = runs(&["no-diffusion", "c-only"]).unwrap();
        assert!(found[0].signoff.ends_with("variants/variants-no-diffusion"));
        assert_eq!(found[1].description, "Magic's capacitance, no resistance");
        assert!(format!("{:#}", runs(&["thick-metal"]).unwrap_err()).contains("unknown netlist variant"));
        assert!(runs(&["all", "all"]).unwrap_err().to_string().contains("named twice"));
        let names = vec!["all".to_string()];
        assert!(variant_runs(&names, "build/signoff/variants").unwrap_err().to_string().contains("{variant}"));
        assert!(variant_runs(&[], "build/signoff/variants").unwrap().is_empty());
    }
}
