use anyhow::{Context, Result, bail};
use serde::Deserialize;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Deserialize)]
struct ReportJson {
    name: String,
    version: String,
    verdict: String,
    // A cut-down report.json may leave not_run out. It is then read as empty, so a missing arcs
    // check still fails.
    #[serde(default)]
    not_run: Vec<String>,
    figures: serde_json::Map<String, serde_json::Value>,
    checks: ChecksJson,
    inputs: BTreeMap<String, String>,
}

#[derive(Deserialize)]
struct ChecksJson {
    arcs: Option<ArcsJson>,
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
    status: Option<String>,
    text: Option<String>,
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

/// Item kinds of check `arcs` that judge a constraint rather than a delay or slew.
pub const CONSTRAINT_KINDS: [&str; 5] = ["setup", "hold", "recovery", "removal", "pulse"];

/// One constraint item of check `arcs`, with its text as the sign-off wrote it.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintItem {
    pub cell: String,
    pub kind: String,
    pub arc: String,
    pub edge: String,
    pub status: String,
    pub text: String,
}

#[derive(Debug, Clone)]
pub struct SignoffRun {
    pub name: String,
    pub version: String,
    pub verdict: String,
    /// the figure name under which report.json gives the median
    pub kit_median_figure: String,
    pub kit_median_pct: f64,
    /// the figure name under which report.json would give the median over the constraints
    pub constraints_figure: String,
    pub constraints_pct: Option<f64>,
    pub inputs: BTreeMap<String, String>,
    /// the ngspice comparisons of check `arcs`, none when the run left that check out
    pub points: Option<Vec<SpicePoint>>,
    /// the constraint items of check `arcs`, none when the run left that check out
    pub constraint_items: Option<Vec<ConstraintItem>>,
    /// checks whose status is "fail"
    pub failed: Vec<String>,
    /// every check that report.json holds, which for a run with `--only` is the ones it ran
    pub checks: Vec<String>,
    /// checks that `--only` left out
    pub not_run: Vec<String>,
}

impl SignoffRun {
    pub fn is_whole(&self) -> bool {
        self.not_run.is_empty()
    }

    /// The one input in a folder `lib/CORNER`, which is the Liberty the run judged. A committed
    /// copy of it, recorded by check `rebuilt`, lies elsewhere and is not taken.
    pub fn liberty_input(&self, report_json: &Path, corner: &str) -> Result<&str> {
        let folder = Path::new("lib").join(corner);
        let found: Vec<&str> = self
            .inputs
            .keys()
            .filter(|path| {
                let path = Path::new(path.as_str());
                path.extension().is_some_and(|extension| extension == "lib")
                    && path.parent().is_some_and(|parent| parent.ends_with(&folder))
            })
            .map(String::as_str)
            .collect();
        match found[..] {
            [only] => Ok(only),
            [] => bail!("{} lists no Liberty input in a folder {}", report_json.display(), folder.display()),
            _ => bail!(
                "{} lists several Liberty inputs in a folder {} ({}), so the run's own cells cannot be told apart",
                report_json.display(),
                folder.display(),
                found.join(", ")
            ),
        }
    }
}

// NGSPICE VALUE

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

// READING

fn line_of(text: &str, needle: &str) -> Option<usize> {
    text.find(needle).map(|position| text[..position].matches('\n').count() + 1)
}

/// The sign-off names its median after the netlists it read: extracted where a cell's netlist
/// holds capacitors, plain where it holds none. A run with cells of both kinds gives two figures,
/// neither of which covers the whole reference file, so it is refused.
fn kit_median_figure(
    figures: &serde_json::Map<String, serde_json::Value>,
    file: &Path,
    corner: &str,
) -> Result<(String, f64)> {
    let [extracted, plain] = ["extracted", "plain"].map(|kind| format!("kit_median_error_{corner}_{kind}_pct"));
    let figure = match (figures.contains_key(&extracted), figures.contains_key(&plain)) {
        (true, false) => extracted,
        (false, true) => plain,
        (false, false) => bail!("{} has neither figures.{extracted} nor figures.{plain}", file.display()),
        (true, true) => bail!(
            "{} has both figures.{extracted} and figures.{plain}, so neither covers every entry of the reference file",
            file.display()
        ),
    };
    let value = &figures[&figure];
    let Some(median_pct) = value.as_f64() else {
        bail!("{}: figures.{figure} is {value}, not a number", file.display());
    };
    Ok((figure, median_pct))
}

/// The sign-off's median over the constraints, which it gives without judging it.
fn constraints_figure(
    figures: &serde_json::Map<String, serde_json::Value>,
    file: &Path,
    corner: &str,
) -> Result<(String, Option<f64>)> {
    let figure = format!("kit_median_error_{corner}_constraints_pct");
    let median_pct = match figures.get(&figure) {
        None => None,
        Some(value) => match value.as_f64() {
            Some(median_pct) => Some(median_pct),
            None => bail!("{}: figures.{figure} is {value}, not a number", file.display()),
        },
    };
    Ok((figure, median_pct))
}

pub fn parse_signoff(text: &str, file: &Path, corner: &str) -> Result<SignoffRun> {
    let report: ReportJson = serde_json::from_str(text).with_context(|| format!("parsing {}", file.display()))?;
    let (kit_median_figure, kit_median_pct) = kit_median_figure(&report.figures, file, corner)?;
    let (constraints_figure, constraints_pct) = constraints_figure(&report.figures, file, corner)?;

    if report.verdict == "PARTIAL" && report.not_run.is_empty() {
        bail!("{}: the verdict is PARTIAL, but not_run lists no check", file.display());
    }
    let arcs_left_out = report.not_run.iter().any(|check| check == "arcs");
    let (points, constraint_items) = match (&report.checks.arcs, arcs_left_out) {
        (Some(arcs), false) => {
            (Some(spice_points(text, file, corner, arcs)?), Some(constraint_items(text, file, corner, arcs)?))
        }
        (None, true) => (None, None),
        (None, false) => bail!("{}: checks has no arcs, and not_run does not list it", file.display()),
        (Some(_), true) => bail!("{}: not_run lists arcs, but checks holds it", file.display()),
    };

    let mut failed: Vec<String> = report
        .checks
        .others
        .iter()
        .filter(|(_, check)| check.get("status").and_then(|status| status.as_str()) == Some("fail"))
        .map(|(name, _)| name.clone())
        .collect();
    if report.checks.arcs.as_ref().is_some_and(|arcs| arcs.status.as_deref() == Some("fail")) {
        failed.push("arcs".into());
    }
    failed.sort();

    let mut checks: Vec<String> = report.checks.others.keys().cloned().collect();
    if report.checks.arcs.is_some() {
        checks.push("arcs".into());
    }
    checks.sort();

    Ok(SignoffRun {
        failed,
        checks,
        not_run: report.not_run,
        name: report.name,
        version: report.version,
        verdict: report.verdict,
        kit_median_figure,
        kit_median_pct,
        constraints_figure,
        constraints_pct,
        inputs: report.inputs,
        points,
        constraint_items,
    })
}

fn item_place(text: &str, file: &Path, name: &str) -> String {
    match line_of(text, &format!("\"{name}\"")) {
        Some(line) => format!("{}, line {line}, arcs item {name}", file.display()),
        None => format!("{}, arcs item {name}", file.display()),
    }
}

fn spice_points(text: &str, file: &Path, corner: &str, arcs: &ArcsJson) -> Result<Vec<SpicePoint>> {
    let mut points = Vec::new();
    for item in &arcs.items {
        let at = item_place(text, file, &item.name);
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
    Ok(points)
}

/// Every item of a constraint kind must name its cell, corner, kind, arc and edge, and carry a
/// status and a text. Another kind with fewer than three name parts is garbled as well.
fn constraint_items(text: &str, file: &Path, corner: &str, arcs: &ArcsJson) -> Result<Vec<ConstraintItem>> {
    let mut items = Vec::new();
    for item in &arcs.items {
        let at = item_place(text, file, &item.name);
        let parts: Vec<&str> = item.name.split('/').collect();
        let Some(&kind) = parts.get(2) else {
            bail!("{at}: the name is not CELL/CORNER/KIND followed by what the kind needs");
        };
        if !CONSTRAINT_KINDS.contains(&kind) {
            continue;
        }
        let [cell, item_corner, _, arc, edge] = parts[..] else {
            bail!("{at}: the name of a {kind} item is not CELL/CORNER/{kind}/ARC/EDGE");
        };
        if parts.iter().any(|part| part.trim().is_empty()) {
            bail!("{at}: the name has an empty part");
        }
        if item_corner != corner {
            continue;
        }
        if !matches!(edge, "rise" | "fall") {
            bail!("{at}: edge \"{edge}\" is neither rise nor fall");
        }
        let Some(status) = item.status.as_deref().filter(|status| !status.trim().is_empty()) else {
            bail!("{at}: the item has no status");
        };
        let Some(item_text) = item.text.as_deref().filter(|item_text| !item_text.trim().is_empty()) else {
            bail!("{at}: the item has no text");
        };
        items.push(ConstraintItem {
            cell: cell.to_string(),
            kind: kind.to_string(),
            arc: arc.to_string(),
            edge: edge.to_string(),
            status: status.to_string(),
            text: item_text.to_string(),
        });
    }
    Ok(items)
}

pub fn read_signoff(path: &Path, corner: &str) -> Result<SignoffRun> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_signoff(&text, path, corner)
}

// LIBERTY HASH

pub fn sha256_hex(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Fails unless report.json recorded exactly the Liberty we are about to read.
pub fn check_liberty_hash(run: &SignoffRun, report_json: &Path, liberty: &Path) -> Result<()> {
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::report::fixtures::{edited_json, fixture_json, flip_flop, own_liberty, three_state};
    use crate::report::reference::read_reference;

    fn json_error(text: &str) -> String {
        format!("{:#}", parse_signoff(text, Path::new("made_up.json"), "tt_025C_1v80").unwrap_err())
    }

    // NGSPICE VALUE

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

    // READING

    #[test]
    fn fixture_arcs_items() {
        let run = parse_signoff(&fixture_json(), Path::new("report.json"), "tt_025C_1v80").unwrap();
        assert_eq!((run.name.as_str(), run.version.as_str(), run.verdict.as_str()), ("sample", "1.6c", "PASS"));
        assert_eq!(run.kit_median_figure, "kit_median_error_tt_025C_1v80_extracted_pct");
        let points = run.points.unwrap();
        assert_eq!(points.len(), 20);
        assert_eq!(points.iter().filter(|point| point.point == "grid").count(), 4);
        assert_eq!(points.iter().filter(|point| point.point == "between").count(), 4);

        let first = &points[0];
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
    fn median_figure_of_either_netlist_kind() {
        let plain = edited_json(|value| {
            let figures = value["figures"].as_object_mut().unwrap();
            let median = figures.remove("kit_median_error_tt_025C_1v80_extracted_pct").unwrap();
            figures.insert("kit_median_error_tt_025C_1v80_plain_pct".into(), median);
        });
        let run = parse_signoff(&plain, Path::new("made_up.json"), "tt_025C_1v80").unwrap();
        assert_eq!(run.kit_median_figure, "kit_median_error_tt_025C_1v80_plain_pct");
        assert_eq!(run.kit_median_pct, 3.590008870694433);

        let both = edited_json(|value| {
            value["figures"]["kit_median_error_tt_025C_1v80_plain_pct"] = serde_json::json!(20.0);
        });
        assert!(json_error(&both).contains("has both"));

        let neither = edited_json(|value| {
            let figures = value["figures"].as_object_mut().unwrap();
            figures.remove("kit_median_error_tt_025C_1v80_extracted_pct").unwrap();
            figures.insert("kit_median_error_tt_025C_1v80_constraints_pct".into(), serde_json::json!(3.0));
        });
        let message = json_error(&neither);
        assert!(message.contains("neither") && message.contains("_plain_pct"), "{message}");

        let text = edited_json(|value| {
            value["figures"]["kit_median_error_tt_025C_1v80_extracted_pct"] = serde_json::json!("3.59");
        });
        assert!(json_error(&text).contains("not a number"));
    }

    #[test]
    fn missing_or_garbled_report_json_fails() {
        let no_arcs = edited_json(|value| {
            value["checks"].as_object_mut().unwrap().remove("arcs");
        });
        assert!(json_error(&no_arcs).contains("checks has no arcs, and not_run does not list it"));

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
    fn partial_run_without_arcs() {
        let path = three_state().join("report.json");
        let run = read_signoff(&path, "tt_025C_1v80").unwrap();
        assert_eq!((run.name.as_str(), run.verdict.as_str()), ("three_state", "PARTIAL"));
        assert!(run.points.is_none() && run.failed.is_empty() && !run.is_whole());
        assert_eq!(run.checks, ["liberty", "logic", "reference"]);
        assert!(run.not_run.contains(&"arcs".to_string()));
        assert_eq!(run.kit_median_pct, 5.0);

        let whole = parse_signoff(&fixture_json(), Path::new("report.json"), "tt_025C_1v80").unwrap();
        assert!(whole.is_whole() && whole.points.is_some());
        assert_eq!(whole.checks, ["arcs"]);
    }

    #[test]
    fn arcs_and_not_run_must_agree() {
        let text = std::fs::read_to_string(three_state().join("report.json")).unwrap();
        let mut value: serde_json::Value = serde_json::from_str(&text).unwrap();
        value["not_run"] = serde_json::json!(["lock", "spec"]);
        let message = json_error(&serde_json::to_string_pretty(&value).unwrap());
        assert!(message.contains("checks has no arcs, and not_run does not list it"), "{message}");

        value["not_run"] = serde_json::json!([]);
        let message = json_error(&serde_json::to_string_pretty(&value).unwrap());
        assert!(message.contains("the verdict is PARTIAL, but not_run lists no check"), "{message}");

        let listed_but_run = edited_json(|value| value["not_run"] = serde_json::json!(["arcs"]));
        assert!(json_error(&listed_but_run).contains("not_run lists arcs, but checks holds it"));
    }

    #[test]
    fn liberty_input_is_the_one_in_a_corner_folder() {
        let mut run = parse_signoff(&fixture_json(), Path::new("report.json"), "tt_025C_1v80").unwrap();
        let built = "build/lib/tt_025C_1v80/sard_tt_025C_1v80.lib";
        assert_eq!(run.liberty_input(Path::new("report.json"), "tt_025C_1v80").unwrap(), built);

        run.inputs.insert("lib/sard_tt_025C_1v80.lib".into(), "0".repeat(64));
        assert_eq!(run.liberty_input(Path::new("report.json"), "tt_025C_1v80").unwrap(), built);

        let message = run.liberty_input(Path::new("report.json"), "ss_100C_1v60").unwrap_err().to_string();
        assert!(message.contains("lists no Liberty input in a folder lib/ss_100C_1v60"), "{message}");

        run.inputs.insert("build/lib/tt_025C_1v80/sard_tt_025C_1v80_three_state.lib".into(), "0".repeat(64));
        let message = run.liberty_input(Path::new("report.json"), "tt_025C_1v80").unwrap_err().to_string();
        assert!(message.contains("several Liberty inputs") && message.contains("_three_state.lib"), "{message}");
    }

    #[test]
    fn missing_files_fail_with_their_names() {
        let missing = std::env::temp_dir().join("sard-report-no-signoff");
        let message = format!("{:#}", read_signoff(&missing.join("report.json"), "tt_025C_1v80").unwrap_err());
        assert!(message.contains("sard-report-no-signoff/report.json"), "{message}");
        let message = format!("{:#}", read_reference(&missing.join("reference.tt_025C_1v80.csv")).unwrap_err());
        assert!(message.contains("reference.tt_025C_1v80.csv"), "{message}");
    }

    // CONSTRAINT ITEMS

    fn flip_flop_json(edit: impl FnOnce(&mut serde_json::Value)) -> String {
        let text = std::fs::read_to_string(flip_flop().join("report.json")).unwrap();
        let mut value: serde_json::Value = serde_json::from_str(&text).unwrap();
        edit(&mut value);
        serde_json::to_string_pretty(&value).unwrap()
    }

    fn renamed_setup_item(name: &str) -> String {
        let name = name.to_string();
        flip_flop_json(move |value| value["checks"]["arcs"]["items"][3]["name"] = serde_json::json!(name))
    }

    #[test]
    fn flip_flop_constraint_items() {
        let run = parse_signoff(&flip_flop_json(|_| {}), Path::new("report.json"), "tt_025C_1v80").unwrap();
        assert_eq!(run.constraints_figure, "kit_median_error_tt_025C_1v80_constraints_pct");
        assert_eq!(run.constraints_pct, Some(17.5));
        assert_eq!(run.points.as_ref().unwrap().len(), 2);

        let items = run.constraint_items.unwrap();
        let named: Vec<(&str, &str, &str)> =
            items.iter().map(|item| (item.kind.as_str(), item.arc.as_str(), item.edge.as_str())).collect();
        assert_eq!(
            named,
            [
                ("setup", "CLK-D", "rise"),
                ("setup", "CLK-D", "fall"),
                ("hold", "CLK-D", "rise"),
                ("pulse", "CLK-CLK", "rise")
            ]
        );
        assert_eq!((items[2].cell.as_str(), items[2].status.as_str()), ("sky130_fd_sc_hd__sdfxtp_1", "pass"));
        assert_eq!(
            items[2].text,
            "the table gives -80 ps at slews CLK 10 ps, D 10 ps; the cell works at -76 ps and is disturbed at -104 ps"
        );

        let sample = parse_signoff(&fixture_json(), Path::new("report.json"), "tt_025C_1v80").unwrap();
        assert_eq!((sample.constraint_items, sample.constraints_pct), (Some(Vec::new()), None));
        let partial = read_signoff(&three_state().join("report.json"), "tt_025C_1v80").unwrap();
        assert!(partial.constraint_items.is_none());
    }

    #[test]
    fn constraint_items_of_another_corner_are_not_taken() {
        let text = renamed_setup_item("sky130_fd_sc_hd__sdfxtp_1/ss_100C_1v60/setup/CLK-D/rise");
        let run = parse_signoff(&text, Path::new("report.json"), "tt_025C_1v80").unwrap();
        let items = run.constraint_items.unwrap();
        assert_eq!(items.len(), 3);
        assert!(items.iter().all(|item| !(item.kind == "setup" && item.edge == "rise")), "{items:?}");
    }

    #[test]
    fn garbled_constraint_items_fail() {
        let cases = [
            ("sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/setup/CLK-D", "is not CELL/CORNER/setup/ARC/EDGE"),
            ("sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/setup/CLK-D/rise/between", "is not CELL/CORNER/setup/ARC/EDGE"),
            ("sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/setup", "is not CELL/CORNER/setup/ARC/EDGE"),
            ("sky130_fd_sc_hd__sdfxtp_1/setup", "is not CELL/CORNER/KIND"),
            ("sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/setup//rise", "empty part"),
            ("sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/hold/CLK-D/high", "neither rise nor fall"),
        ];
        for (name, expected) in cases {
            let message = json_error(&renamed_setup_item(name));
            assert!(message.contains("made_up.json, line ") && message.contains(expected), "{name}: {message}");
        }

        for (field, value) in [("text", serde_json::json!("")), ("status", serde_json::Value::Null)] {
            let text = flip_flop_json(|json| json["checks"]["arcs"]["items"][5][field] = value);
            let message = json_error(&text);
            assert!(message.contains("hold/CLK-D/rise") && message.contains(&format!("no {field}")), "{message}");
        }
        let without_text = flip_flop_json(|json| {
            json["checks"]["arcs"]["items"][6].as_object_mut().unwrap().remove("text");
        });
        assert!(json_error(&without_text).contains("the item has no text"));
    }

    #[test]
    fn constraints_figure_must_be_a_number() {
        let text = flip_flop_json(|value| {
            value["figures"]["kit_median_error_tt_025C_1v80_constraints_pct"] = serde_json::json!("17.5");
        });
        let message = json_error(&text);
        assert!(message.contains("kit_median_error_tt_025C_1v80_constraints_pct") && message.contains("not a number"));
    }

    // LIBERTY HASH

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
}
