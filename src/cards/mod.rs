pub mod expr;
pub mod library;
pub mod mismatch;
pub mod rules;
pub mod showmod;

use anyhow::{Context, Result, bail};
use library::{Card, Kind, Library};
use rules::{Origin, Resolved};
use std::collections::BTreeMap;
use std::fmt::Write;

/// The values every card is reported with, under their BSIM4 names.
pub const REPORTED: [&str; 13] = ["vth0", "u0", "toxe", "lint", "wint", "cgso", "cgdo", "cjs", "tnom", "kt1", "kt2", "ute", "at"];

/// One MOS card with its level, version, bin and resolved values.
#[derive(Debug, Clone)]
pub struct CardReport {
    pub card: String,
    pub device: Option<String>,
    pub kind: Kind,
    pub level: u32,
    pub version: Option<f64>,
    pub bin: Option<[f64; 4]>,
    pub values: BTreeMap<String, Resolved>,
}

/// A card's given values under BSIM4 names; two spellings of one parameter on one card are an error.
pub fn given_values(library: &Library, card: &Card) -> Result<BTreeMap<String, f64>> {
    let mut given = BTreeMap::new();
    for (name, value) in library.card_values(card)? {
        let bsim4 = rules::bsim4_name(&name);
        if given.insert(bsim4.clone(), value).is_some() {
            bail!("{}: card {} gives {bsim4} twice", card.at, card.name);
        }
    }
    Ok(given)
}

pub fn report_card(library: &Library, card: &Card) -> Result<CardReport> {
    let mut given = given_values(library, card)?;
    // ngspice marks a PMOS card by its type, which the rules read as the flag pmos = 1
    if card.kind == Kind::Pmos {
        given.entry("pmos".to_string()).or_insert(1.0);
    }
    let level = rules::card_level(&given).with_context(|| format!("{}: card {}", card.at, card.name))?;
    let resolved = rules::resolve(level, &given).with_context(|| format!("{}: card {}", card.at, card.name))?;
    let mut values = BTreeMap::new();
    for name in REPORTED {
        let value = resolved.get(name).with_context(|| format!("{}: card {} resolves no {name}", card.at, card.name))?;
        values.insert(name.to_string(), value.clone());
    }
    let bin = match (given.get("lmin"), given.get("lmax"), given.get("wmin"), given.get("wmax")) {
        (Some(lmin), Some(lmax), Some(wmin), Some(wmax)) => Some([*lmin, *lmax, *wmin, *wmax]),
        (None, None, None, None) => None,
        _ => bail!("{}: card {} gives only some of lmin, lmax, wmin and wmax", card.at, card.name),
    };
    Ok(CardReport {
        card: card.name.clone(),
        device: card.subckt.clone(),
        kind: card.kind,
        level,
        version: given.get("version").copied(),
        bin,
        values,
    })
}

/// A card with its report, or the error that stops it (a card in a subcircuit that ngspice
/// never instantiates may use a parameter the section does not define).
pub struct Outcome {
    pub card: String,
    pub device: Option<String>,
    pub at: String,
    pub report: std::result::Result<CardReport, String>,
}

/// Every MOS card the library loads, in the order it loads them.
pub fn report_cards(library: &Library) -> Vec<Outcome> {
    library
        .cards
        .iter()
        .map(|card| Outcome {
            card: card.name.clone(),
            device: card.subckt.clone(),
            at: card.at.to_string(),
            report: report_card(library, card).map_err(|error| format!("{error:#}")),
        })
        .collect()
}

// REPORT

fn origin_text(origin: &Origin) -> String {
    match origin {
        Origin::Given => "given".to_string(),
        Origin::Default => "default".to_string(),
        Origin::Computed(rule) => format!("computed: {rule}"),
    }
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// The full card table, one row a card, the rule of every computed value, and the cards that
/// do not evaluate with their errors.
pub fn render(outcomes: &[Outcome], source: &str) -> String {
    let reports: Vec<&CardReport> = outcomes.iter().filter_map(|outcome| outcome.report.as_ref().ok()).collect();
    let mut text = String::new();
    let _ = writeln!(text, "# Model cards\n");
    let _ = writeln!(
        text,
        "Written by `sard cards` from {source}. Each MOS card the section loads is listed with its level, version \
         and bin (lmin, lmax, wmin, wmax in metres), and its values under BSIM4 names in the units ngspice uses \
         internally. A value is given on the card, the model's default, or computed by the rule named below the table.\n"
    );
    let _ = writeln!(text, "| card | device | type | level | version | bin | {} |", REPORTED.join(" | "));
    let _ = writeln!(text, "|{}", "---|".repeat(6 + REPORTED.len()));
    for report in &reports {
        let bin = report.bin.map(|[a, b, c, d]| format!("{} {} {} {}", number(a), number(b), number(c), number(d))).unwrap_or_default();
        let cells: Vec<String> = REPORTED
            .iter()
            .map(|name| {
                let value = &report.values[*name];
                let mark = match value.origin {
                    Origin::Given => "",
                    Origin::Default => " (d)",
                    Origin::Computed(_) => " (c)",
                };
                format!("{}{mark}", number(value.value))
            })
            .collect();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {bin} | {} |",
            report.card,
            report.device.as_deref().unwrap_or(""),
            if report.kind == Kind::Nmos { "nmos" } else { "pmos" },
            report.level,
            report.version.map(|v| v.to_string()).unwrap_or_default(),
            cells.join(" | ")
        );
    }
    let mut rules: BTreeMap<String, usize> = BTreeMap::new();
    for report in &reports {
        for (name, value) in &report.values {
            if !matches!(value.origin, Origin::Given) {
                *rules.entry(format!("{name}: {}", origin_text(&value.origin))).or_default() += 1;
            }
        }
    }
    let _ = writeln!(text, "\n(d) marks a default and (c) a computed value.\n");
    if rules.is_empty() {
        let _ = writeln!(text, "Every reported value is given on its card.");
    } else {
        let _ = writeln!(text, "| value and rule | cards |\n|---|---|");
        for (rule, count) in rules {
            let _ = writeln!(text, "| {rule} | {count} |");
        }
    }
    let failed: Vec<&Outcome> = outcomes.iter().filter(|outcome| outcome.report.is_err()).collect();
    let _ = writeln!(text, "\n## Cards that do not evaluate\n");
    if failed.is_empty() {
        let _ = writeln!(text, "Every card evaluates.");
    } else {
        let _ = writeln!(text, "| card | device | at | error |\n|---|---|---|---|");
        for outcome in failed {
            let error = outcome.report.as_ref().err().unwrap().replace('\n', " ").replace('|', "/");
            let _ = writeln!(text, "| {} | {} | {} | {error} |", outcome.card, outcome.device.as_deref().unwrap_or(""), outcome.at);
        }
    }
    text
}

/// Counts by level and by origin of each reported value, and the cards that do not evaluate.
pub fn summary(outcomes: &[Outcome], source: &str) -> String {
    let reports: Vec<&CardReport> = outcomes.iter().filter_map(|outcome| outcome.report.as_ref().ok()).collect();
    let mut text = String::new();
    let _ = writeln!(text, "# Model cards\n");
    let _ = writeln!(
        text,
        "Written by `sard cards` from {source}. The section loads {} MOS cards, {} of which do not evaluate \
         (listed with their errors in the full report, `build/reports/cards.md`).\n",
        outcomes.len(),
        outcomes.len() - reports.len()
    );
    let mut levels: BTreeMap<u32, usize> = BTreeMap::new();
    for report in &reports {
        *levels.entry(report.level).or_default() += 1;
    }
    let _ = writeln!(text, "| level | cards |\n|---|---|");
    for (level, count) in &levels {
        let _ = writeln!(text, "| {level} | {count} |");
    }
    let _ = writeln!(text, "\n| value | given | default | computed |\n|---|---|---|---|");
    for name in REPORTED {
        let mut counts = [0usize; 3];
        for report in &reports {
            counts[match report.values[name].origin {
                Origin::Given => 0,
                Origin::Default => 1,
                Origin::Computed(_) => 2,
            }] += 1;
        }
        let _ = writeln!(text, "| {name} | {} | {} | {} |", counts[0], counts[1], counts[2]);
    }
    text
}

// SHOWMOD

/// Each bin's reported values against the ones showmod printed for its instance, within
/// `rules::AGREEMENT`. A computed vth0 is left to its own referee, because showmod prints the
/// model default there.
pub fn compare_showmod(reports: &[&CardReport], bins: &[showmod::Bin], shown: &showmod::Printed) -> Result<usize> {
    let mut compared = 0;
    for (index, bin) in bins.iter().enumerate() {
        let report = reports
            .iter()
            .find(|report| report.card == bin.model && report.device.as_deref() == Some(bin.device.as_str()))
            .with_context(|| format!("no report of card {} of {}", bin.model, bin.device))?;
        let instance = showmod::instance_name(index);
        let (model, values) = shown.get(&instance).with_context(|| format!("showmod printed no instance {instance}"))?;
        if !model.eq_ignore_ascii_case(&bin.model) {
            bail!("instance {instance} of {} took card {model}, not {}", bin.device, bin.model);
        }
        for name in REPORTED {
            let ours = &report.values[name];
            if name == "vth0" && matches!(ours.origin, Origin::Computed(_)) {
                continue;
            }
            let printed = values.get(name).with_context(|| format!("showmod printed no {name} for card {} of {}", bin.model, bin.device))?;
            rules::agrees(*printed, ours.value).with_context(|| format!("{name} of card {} of {}", bin.model, bin.device))?;
            compared += 1;
        }
    }
    Ok(compared)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn made_up(section: &str) -> Library {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cards/library/made_up.lib.spice");
        library::read(&path, section).unwrap()
    }

    #[test]
    fn made_up_cards_are_reported_as_given() {
        let outcomes = report_cards(&made_up("tt"));
        assert_eq!(outcomes.len(), 2);
        let report = outcomes[0].report.as_ref().unwrap();
        assert_eq!((report.level, report.version), (54, Some(4.5)));
        assert_eq!(report.bin, Some([1.45e-7, 1.005e-6, 3.6e-7, 1.01e-6]));
        assert_eq!(report.values["vth0"].origin, Origin::Given);
        assert!((report.values["vth0"].value - 0.5).abs() < 1e-12);
        let text = render(&outcomes, "a made-up library");
        assert!(text.contains("| made_up_model.1 | made_up_nfet | nmos | 54 | 4.5 |"), "{text}");
        assert!(text.contains("Every card evaluates."));
        assert!(summary(&outcomes, "a made-up library").contains("| 54 | 2 |"));
    }

    #[test]
    fn a_card_with_no_level_is_reported_as_an_error() {
        let outcomes = report_cards(&made_up("nolevel"));
        let error = outcomes[0].report.as_ref().unwrap_err();
        assert!(error.contains("has no level") && error.contains("nolevel.spice:1"), "{error}");
        let text = render(&outcomes, "a made-up library");
        assert!(text.contains("| no_level |  | "), "{text}");
        assert!(summary(&outcomes, "a made-up library").contains("1 of which do not evaluate"));
    }

    fn shown(values: &[(&str, f64)], model: &str) -> showmod::Printed {
        let values = values.iter().map(|(name, value)| (name.to_string(), *value)).collect();
        BTreeMap::from([(showmod::instance_name(0), (model.to_string(), values))])
    }

    #[test]
    fn showmod_comparison_just_inside_and_past_the_bound() {
        let library = made_up("tt");
        let outcomes = report_cards(&library);
        let report = outcomes[0].report.as_ref().unwrap();
        let bins = vec![showmod::Bin {
            device: "made_up_nfet".into(),
            model: "made_up_model.1".into(),
            lmin: 1.45e-7,
            lmax: 1.005e-6,
            wmin: 3.6e-7,
            wmax: 1.01e-6,
        }];
        let printed = |scale: f64| -> Vec<(&'static str, f64)> {
            REPORTED.iter().map(|name| (*name, report.values[*name].value * if *name == "vth0" { scale } else { 1.0 })).collect()
        };
        assert_eq!(compare_showmod(&[report], &bins, &shown(&printed(1.0009), "made_up_model.1")).unwrap(), REPORTED.len());
        assert!(compare_showmod(&[report], &bins, &shown(&printed(1.0011), "made_up_model.1")).is_err());
        assert!(compare_showmod(&[report], &bins, &shown(&printed(0.9989), "made_up_model.1")).is_err());

        // another card, a missing value or a missing instance fails
        assert!(compare_showmod(&[report], &bins, &shown(&printed(1.0), "made_up_model.2")).is_err());
        let mut lacking = printed(1.0);
        lacking.retain(|(name, _)| *name != "cjs");
        assert!(compare_showmod(&[report], &bins, &shown(&lacking, "made_up_model.1")).is_err());
        assert!(compare_showmod(&[report], &bins, &BTreeMap::new()).is_err());
    }

    #[test]
    fn a_sized_device_must_take_the_card_the_bin_rule_picks() {
        let sizes = vec![showmod::Sized { device: "made_up_nfet".into(), l: 0.15e-6, w: 1.0e-6 }];
        let expected = vec!["made_up_model.1".to_string()];
        let shown = |model: &str| -> showmod::Printed { BTreeMap::from([(showmod::instance_name(2), (model.to_string(), BTreeMap::new()))]) };
        assert!(compare_bins(2, &sizes, &expected, &shown("MADE_UP_MODEL.1")).is_ok());
        let error = format!("{:#}", compare_bins(2, &sizes, &expected, &shown("made_up_model.2")).unwrap_err());
        assert!(error.contains("took card made_up_model.2") && error.contains("w = 1.000 um"), "{error}");
        assert!(compare_bins(1, &sizes, &expected, &shown("made_up_model.1")).is_err());
        assert!(compare_bins(2, &sizes, &[], &shown("made_up_model.1")).is_err());
    }
}

/// The card showmod printed for each sized instance, which follows the bins' instances, against
/// the card the bin rule expects.
pub fn compare_bins(first: usize, sizes: &[showmod::Sized], expected: &[String], shown: &showmod::Printed) -> Result<()> {
    if sizes.len() != expected.len() {
        bail!("{} sizes but {} expected cards", sizes.len(), expected.len());
    }
    for (offset, (size, model)) in sizes.iter().zip(expected).enumerate() {
        let instance = showmod::instance_name(first + offset);
        let (printed, _) = shown.get(&instance).with_context(|| format!("showmod printed no instance {instance}"))?;
        if !printed.eq_ignore_ascii_case(model) {
            bail!(
                "{} at l = {:.3} um, w = {:.3} um took card {printed} in ngspice, and the bin rule picks {model}",
                size.device,
                size.l * 1e6,
                size.w * 1e6
            );
        }
    }
    Ok(())
}
