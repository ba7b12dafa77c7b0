pub mod capacitance;
pub mod lvs;
pub mod netlist;
pub mod tech;

use crate::kit::Kit;
use crate::template::{Values, render};
use anyhow::{Context, Result, bail, ensure};
use capacitance::{Correction, net_capacitance_totals, remove_double_count};
use lvs::{check_lvs_report, lvs_reference};
use netlist::{canonical_order, reorder_ports, subckt_text};
pub use netlist::subckt_ports;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use tech::{Source, Variant};

const TEMPLATE: &str = include_str!("../../templates/magic/extract.tcl");

#[derive(Debug, Clone, PartialEq)]
pub struct NetCapacitance {
    pub net: String,
    pub rc_ff: f64,       // after the substrate correction
    pub magic_rc_ff: f64, // as Magic wrote it
    pub conly_ff: f64,
}

#[derive(Debug, Clone)]
pub struct Extraction {
    pub cell: String,
    pub netlist: PathBuf, // the one characterised
    pub rc_netlist: PathBuf,
    pub magic_rc_netlist: PathBuf,
    pub conly_netlist: PathBuf,
    pub lvs_netlist: PathBuf,
    pub lvs_report: PathBuf,
    pub ports: Vec<String>, // kit CDL order
    pub magic_order: Vec<String>,
    pub corrections: Vec<Correction>,
    pub net_capacitance: Vec<NetCapacitance>,
}

/// Magic start-up file for a variant: the kit's own, or a copy that loads a technology
/// written under `build/extract/tech/` with the variant's classes of resistance at zero.
pub fn prepare_technology(kit: &Kit, build: &Path, variant: &Variant) -> Result<PathBuf> {
    if variant.dropped.is_empty() {
        return Ok(kit.magicrc());
    }
    let folder = build.join("extract").join("tech");
    fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let folder = fs::canonicalize(&folder)?;
    let kit_tech = fs::read_to_string(kit.magic_tech()).with_context(|| format!("reading {}", kit.magic_tech().display()))?;
    let origin = format!("the {} technology", kit.name);
    let technology = tech::technology_without(&kit_tech, &variant.dropped, &origin)
        .with_context(|| format!("writing the technology of variant {}", variant.name))?;
    let tech_path = folder.join(format!("{}.tech", variant.name));
    write_whole(&tech_path, &technology)?;

    let kit_rc = fs::read_to_string(kit.magicrc()).with_context(|| format!("reading {}", kit.magicrc().display()))?;
    let tech_text = tech_path.to_str().with_context(|| format!("{} is not UTF-8", tech_path.display()))?;
    let rc = tech::magicrc_with(&kit_rc, &kit.magic_tech_reference(), tech_text)
        .with_context(|| format!("in {}", kit.magicrc().display()))?;
    let rc_path = folder.join(format!("{}.magicrc", variant.name));
    write_whole(&rc_path, &rc)?;
    Ok(rc_path)
}

fn write_whole(path: &Path, text: &str) -> Result<()> {
    let temporary = path.with_extension("tmp");
    fs::write(&temporary, text).with_context(|| format!("writing {}", temporary.display()))?;
    fs::rename(&temporary, path).with_context(|| format!("renaming {}", temporary.display()))?;
    Ok(())
}

/// Extract one cell with the start-up file that `prepare_technology` gave for the variant.
pub fn extract_cell(kit: &Kit, cell: &str, build: &Path, variant: &Variant, magicrc: &Path) -> Result<Extraction> {
    ensure!(
        !cell.is_empty() && cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
        "cell name '{cell}' is not a plain identifier"
    );
    let output = build.join("extract");
    let work = output.join(cell);

    // Clear the previous results first, so a failed run never leaves an old netlist behind.
    for suffix in ["spice", "rc.spice", "magic_rc.spice", "conly.spice", "lvs.spice", "lvs.txt", "caps.csv"] {
        let old = output.join(format!("{cell}.{suffix}"));
        if old.exists() {
            fs::remove_file(&old).with_context(|| format!("removing {}", old.display()))?;
        }
    }
    if work.exists() {
        fs::remove_dir_all(&work).with_context(|| format!("clearing {}", work.display()))?;
    }
    fs::create_dir_all(work.join("ext")).with_context(|| format!("creating {}", work.display()))?;

    // REFERENCE FROM CDL
    let cdl_path = kit.cdl();
    let cdl = fs::read_to_string(&cdl_path).with_context(|| format!("reading {}", cdl_path.display()))?;
    let ports = subckt_ports(&cdl, cell).with_context(|| format!("in {}", cdl_path.display()))?;
    fs::write(work.join("reference.spice"), lvs_reference(&cdl, cell)?)?;

    // MAGIC
    let gds = kit.gds();
    let gds_text = gds.to_str().with_context(|| format!("{} is not UTF-8", gds.display()))?;
    ensure!(
        !gds_text.chars().any(|c| "\"$[]{}\\".contains(c)),
        "GDS path {gds_text} holds a character that Tcl would interpret"
    );
    let values = Values::from([("gds", gds_text.to_string()), ("cell", cell.to_string())]);
    let script = render(TEMPLATE, &values).context("rendering templates/magic/extract.tcl")?;
    fs::write(work.join("extract.tcl"), script)?;
    let mut magic = Command::new("magic");
    magic.args(["-dnull", "-noconsole", "-rcfile"]).arg(magicrc).arg("extract.tcl");
    magic.env("PDK_ROOT", kit.pdk_root());
    run_tool(&mut magic, &work, "magic.log")?;
    let lvs_text = tool_output(&work, "lvs.spice", "magic.log")?;
    let conly_text = tool_output(&work, "conly.spice", "magic.log")?;
    let rc_text = tool_output(&work, "rc.spice", "magic.log")?;

    // LVS
    let mut netgen = Command::new("netgen");
    netgen.env("PDK_ROOT", kit.pdk_root());
    netgen
        .args(["-batch", "lvs"])
        .arg(format!("lvs.spice {cell}"))
        .arg(format!("reference.spice {cell}"))
        .arg(kit.netgen_setup())
        .arg("lvs.txt");
    run_tool(&mut netgen, &work, "netgen.log")?;
    let report = tool_output(&work, "lvs.txt", "netgen.log")?;
    let lvs_report = output.join(format!("{cell}.lvs.txt"));
    fs::write(&lvs_report, &report)?;
    check_lvs_report(&report).with_context(|| format!("LVS of {cell}, see {}", lvs_report.display()))?;

    // NETLISTS IN CDL PORT ORDER
    let magic_order = subckt_ports(&rc_text, cell).context("in the Magic RC netlist")?;
    let title = format!("* Written by sard extract from the {} layout of {cell}", kit.name);
    let resistance = if variant.dropped.is_empty() {
        "every class of resistance".to_string()
    } else {
        let names: Vec<&str> = variant.dropped.iter().map(|class| class.name()).collect();
        format!("resistance of {} dropped", names.join(", "))
    };
    let magic_rc_netlist = output.join(format!("{cell}.magic_rc.spice"));
    let magic_rc_body = reorder_ports(&rc_text, cell, &ports).context("in the Magic RC netlist")?;
    fs::write(
        &magic_rc_netlist,
        format!("{title} (RC as Magic wrote it, {resistance}, ports in CDL order)\n{}", canonical_order(&magic_rc_body)?),
    )?;
    let conly_netlist = output.join(format!("{cell}.conly.spice"));
    let conly_body = canonical_order(&reorder_ports(&conly_text, cell, &ports).context("in the Magic C-only netlist")?)?;
    fs::write(&conly_netlist, format!("{title} (C only, ports in CDL order)\n{conly_body}"))?;
    let lvs_netlist = output.join(format!("{cell}.lvs.spice"));
    fs::write(&lvs_netlist, &lvs_text)?;

    // SUBSTRATE CORRECTION
    let (rc_body, corrections) = remove_double_count(&magic_rc_body, &conly_body, kit.substrate_net())
        .with_context(|| format!("correcting {}", magic_rc_netlist.display()))?;
    let rc_body = canonical_order(&rc_body)?;
    let mut rc_header = format!("{title} (RC, {resistance}, ports in CDL order)\n");
    for correction in &corrections {
        rc_header.push_str(&format!(
            "* Substrate capacitance of {} scaled by {:.6} so the net totals its C-only capacitance (extresist counts coupling twice)\n",
            correction.net, correction.factor
        ));
    }
    let rc_netlist = output.join(format!("{cell}.rc.spice"));
    fs::write(&rc_netlist, format!("{rc_header}{rc_body}"))?;

    // NETLIST OF THE VARIANT
    let variant_line = format!("* Netlist variant {}: {}\n", variant.name, variant.description);
    let netlist_text = match variant.source {
        Source::MagicRc => format!("{variant_line}{rc_header}{rc_body}"),
        Source::MagicConly => format!("{variant_line}{title} (C only, ports in CDL order)\n{conly_body}"),
        Source::KitPlain => {
            let spice_path = kit.spice();
            let spice = fs::read_to_string(&spice_path).with_context(|| format!("reading {}", spice_path.display()))?;
            let plain = subckt_text(&spice, cell).with_context(|| format!("in {}", spice_path.display()))?;
            let plain = reorder_ports(&plain, cell, &ports).with_context(|| format!("in {}", spice_path.display()))?;
            format!("{variant_line}* Written by sard extract from the {} SPICE netlist of {cell}, ports in CDL order\n{plain}", kit.name)
        }
    };
    let netlist = output.join(format!("{cell}.spice"));
    fs::write(&netlist, netlist_text)?;

    // CAPACITANCE PER PORT NET
    let rc_totals = net_capacitance_totals(&rc_body).context("in the corrected RC netlist")?;
    let magic_rc_totals = net_capacitance_totals(&rc_text).context("in the Magic RC netlist")?;
    let conly_totals = net_capacitance_totals(&conly_text).context("in the Magic C-only netlist")?;
    let mut net_capacitance = Vec::new();
    for net in &ports {
        let total = |totals: &BTreeMap<String, f64>, netlist: &str| {
            totals.get(net).copied().with_context(|| format!("{netlist} netlist of {cell} has no capacitor on {net}"))
        };
        net_capacitance.push(NetCapacitance {
            net: net.clone(),
            rc_ff: total(&rc_totals, "corrected RC")?,
            magic_rc_ff: total(&magic_rc_totals, "Magic RC")?,
            conly_ff: total(&conly_totals, "C-only")?,
        });
    }
    let mut csv = String::from("net,rc_ff,magic_rc_ff,conly_ff\n");
    for row in &net_capacitance {
        csv.push_str(&format!("{},{:.6},{:.6},{:.6}\n", row.net, row.rc_ff, row.magic_rc_ff, row.conly_ff));
    }
    fs::write(output.join(format!("{cell}.caps.csv")), csv)?;

    Ok(Extraction {
        cell: cell.to_string(),
        netlist,
        rc_netlist,
        magic_rc_netlist,
        conly_netlist,
        lvs_netlist,
        lvs_report,
        ports,
        magic_order,
        corrections,
        net_capacitance,
    })
}

/// `NAME: DESCRIPTION` from the first line that `extract_cell` writes into every netlist.
pub fn netlist_variant(text: &str) -> Result<&str> {
    let first = text.lines().next().unwrap_or_default();
    let variant = first.strip_prefix("* Netlist variant ").with_context(|| format!("the netlist does not begin with its variant: '{first}'"))?;
    ensure!(variant.contains(": ") && !variant.starts_with(':'), "garbled netlist variant line '{first}'");
    Ok(variant)
}

/// The one variant that every (netlist, variant) pair names; a library is never written from a mix.
pub fn common_variant(netlists: &[(String, String)]) -> Result<&str> {
    let Some((first, variant)) = netlists.first() else {
        bail!("no netlist to take the variant from");
    };
    if let Some((other, its)) = netlists.iter().find(|(_, its)| its != variant) {
        bail!("{other} is of netlist variant '{its}', but {first} is of '{variant}'");
    }
    Ok(variant)
}

// TOOLS

pub(crate) fn run_tool(command: &mut Command, work: &Path, log_name: &str) -> Result<()> {
    let program = command.get_program().to_string_lossy().into_owned();
    let log_path = work.join(log_name);
    let log = fs::File::create(&log_path)?;
    let status = command
        .current_dir(work)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .with_context(|| format!("could not start {program}"))?;
    if !status.success() {
        bail!("{program} failed ({status}) in {}\n{}", work.display(), log_tail(&log_path));
    }
    Ok(())
}

pub(crate) fn tool_output(work: &Path, name: &str, log_name: &str) -> Result<String> {
    let path = work.join(name);
    fs::read_to_string(&path)
        .with_context(|| format!("{} was not written\n{}", path.display(), log_tail(&work.join(log_name))))
}

fn log_tail(path: &Path) -> String {
    match fs::read_to_string(path) {
        Ok(text) => {
            let lines: Vec<&str> = text.lines().collect();
            let start = lines.len().saturating_sub(15);
            format!("last lines of {}:\n{}", path.display(), lines[start..].join("\n"))
        }
        Err(error) => format!("no log at {}: {error}", path.display()),
    }
}


#[cfg(test)]
mod hand_check;

#[cfg(test)]
fn case(name: &str) -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/extract").join(name);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use lvs::check_lvs_report;
    use netlist::subckt_ports;

    fn strings(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("sard-extract-{name}-{}", std::process::id()))
    }

    #[test]
    fn cell_name_with_tcl_characters_fails() {
        let kit = Kit::from_env("sky130A").unwrap();
        let build = scratch("badname");
        let chosen = tech::variant(tech::CHOSEN).unwrap();
        for cell in ["", "inv_1; quit", "inv_[1]", "../inv_1"] {
            assert!(extract_cell(&kit, cell, &build, &chosen, &kit.magicrc()).is_err(), "{cell}");
        }
        assert!(!build.exists());
    }

    #[test]
    fn variant_line_is_read_or_refused() {
        assert_eq!(netlist_variant("* Netlist variant c-only: no resistance\n.subckt a\n").unwrap(), "c-only: no resistance");
        for text in ["", ".subckt a\n", "* Netlist variant \n", "* Netlist variant : x\n", "* Netlist variant c-only\n"] {
            assert!(netlist_variant(text).is_err(), "{text}");
        }
    }

    #[test]
    fn mixed_variants_fail_in_either_order() {
        let pair = |path: &str, variant: &str| (path.to_string(), variant.to_string());
        let same = [pair("a.spice", "interconnect: x"), pair("b.spice", "interconnect: x")];
        assert_eq!(common_variant(&same).unwrap(), "interconnect: x");
        let mixed = [pair("a.spice", "interconnect: x"), pair("b.spice", "all: y")];
        let reversed = [mixed[1].clone(), mixed[0].clone()];
        for netlists in [&mixed[..], &reversed[..]] {
            let error = common_variant(netlists).unwrap_err();
            assert!(error.to_string().contains("is of netlist variant"), "{error:#}");
        }
        assert!(common_variant(&[]).is_err());
    }

    #[test]
    fn shipped_template_takes_gds_and_cell() {
        let values = Values::from([("gds", "lib.gds".to_string()), ("cell", "demo__inv_1".to_string())]);
        let script = render(TEMPLATE, &values).unwrap();
        assert!(script.contains("gds read \"lib.gds\""));
        assert!(script.contains("load demo__inv_1"));
    }

    // REAL RUNS

    #[test]
    fn clkinv_8_extracts_and_passes_lvs() {
        let kit = Kit::from_env("sky130A").unwrap();
        let build = scratch("clkinv");
        let cell = kit.cell_name("clkinv_8");
        let chosen = tech::variant(tech::CHOSEN).unwrap();
        let magicrc = prepare_technology(&kit, &build, &chosen).unwrap();
        assert!(magicrc.starts_with(fs::canonicalize(&build).unwrap()), "{}", magicrc.display());
        let extraction = extract_cell(&kit, &cell, &build, &chosen, &magicrc).unwrap();

        check_lvs_report(&fs::read_to_string(&extraction.lvs_report).unwrap()).unwrap();
        let expected = strings(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(extraction.ports, expected);
        let netlist = fs::read_to_string(&extraction.netlist).unwrap();
        let rc = fs::read_to_string(&extraction.rc_netlist).unwrap();
        assert!(netlist.starts_with("* Netlist variant interconnect"));
        assert!(netlist.ends_with(&rc), "the characterised netlist is not the corrected RC one");
        assert!(rc.starts_with("* Written by sard extract"));
        assert_eq!(subckt_ports(&netlist, &cell).unwrap(), expected);
        assert!(rc.lines().any(|line| line.starts_with('R')), "RC netlist has no resistors");
        assert_eq!(extraction.net_capacitance.len(), expected.len());

        // wells dropped: every device body is the port itself
        for card in rc.lines().filter(|line| line.starts_with('X')) {
            let body = card.split_whitespace().nth(4).unwrap();
            assert!(body == "VNB" || body == "VPB", "{card}");
        }

        let substrate_comments = rc.lines().filter(|line| line.starts_with("* Substrate capacitance of")).count();
        assert_eq!(substrate_comments, extraction.corrections.len());
        assert!(extraction.corrections.iter().all(|correction| correction.factor <= 1.0));
        for row in &extraction.net_capacitance {
            assert!((row.rc_ff - row.conly_ff).abs() <= 0.01 * row.conly_ff, "{row:?}");
        }
        let y = extraction.net_capacitance.iter().find(|row| row.net == "Y").unwrap();
        assert!(y.magic_rc_ff > 1.5 * y.conly_ff, "{y:?}");
        let magic_rc = fs::read_to_string(&extraction.magic_rc_netlist).unwrap();
        assert_eq!(subckt_ports(&magic_rc, &cell).unwrap(), expected);

        let lvs = fs::read_to_string(&extraction.lvs_netlist).unwrap();
        assert!(!lvs.lines().any(|line| line.starts_with(['R', 'C'])), "LVS netlist carries parasitics");
        let conly = fs::read_to_string(&extraction.conly_netlist).unwrap();
        assert!(conly.lines().any(|line| line.starts_with('C')));
        assert!(!conly.lines().any(|line| line.starts_with('R')));
        fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn two_extractions_of_one_cell_hash_alike() {
        let kit = Kit::from_env("sky130A").unwrap();
        let cell = kit.cell_name("a221oi_2");
        let chosen = tech::variant(tech::CHOSEN).unwrap();
        let mut texts = Vec::new();
        for run in ["first", "second"] {
            let build = scratch(&format!("hash-{run}"));
            let magicrc = prepare_technology(&kit, &build, &chosen).unwrap();
            let extraction = extract_cell(&kit, &cell, &build, &chosen, &magicrc).unwrap();
            texts.push(fs::read(&extraction.netlist).unwrap());
            fs::remove_dir_all(&build).unwrap();
        }
        assert!(texts[0] == texts[1], "two extractions of {cell} differ");
    }

    #[test]
    fn every_variant_writes_its_netlist() {
        let kit = Kit::from_env("sky130A").unwrap();
        let cell = kit.cell_name("clkinv_8");
        let build = scratch("variants");
        let mut resistors = BTreeMap::new();
        for variant in tech::variants() {
            let magicrc = prepare_technology(&kit, &build, &variant).unwrap();
            let extraction = extract_cell(&kit, &cell, &build, &variant, &magicrc).unwrap();
            let text = fs::read_to_string(&extraction.netlist).unwrap();
            assert!(text.starts_with(&format!("* Netlist variant {}:", variant.name)), "{text}");
            assert_eq!(subckt_ports(&text, &cell).unwrap(), extraction.ports);
            let count = |letter: char| text.lines().filter(|line| line.starts_with(letter)).count();
            resistors.insert(variant.name.clone(), count('R'));
            match variant.source {
                tech::Source::MagicRc => assert!(count('R') > 0 && count('C') > 0, "{}", variant.name),
                tech::Source::MagicConly => assert!(count('R') == 0 && count('C') > 0),
                tech::Source::KitPlain => assert!(count('R') == 0 && count('C') == 0 && count('X') > 0),
            }
        }
        let all = resistors["all"];
        for fewer in ["interconnect", "no-diffusion", "no-wells"] {
            assert!(resistors[fewer] < all, "{resistors:?}");
        }
        assert!(resistors["interconnect"] <= resistors["no-diffusion"], "{resistors:?}");
        fs::remove_dir_all(&build).unwrap();
    }
}
