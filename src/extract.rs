use crate::kit::Kit;
use crate::template::{Values, render};
use anyhow::{Context, Result, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

const TEMPLATE: &str = include_str!("../templates/magic/extract.tcl");

/// Final verdict netgen prints for a clean comparison.
pub const UNIQUE_MATCH: &str = "Circuits match uniquely.";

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

pub fn extract_cell(kit: &Kit, cell: &str, build: &Path) -> Result<Extraction> {
    ensure!(
        !cell.is_empty() && cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
        "cell name '{cell}' is not a plain identifier"
    );
    let output = build.join("extract");
    let work = output.join(cell);

    // Clear the previous results first, so a failed run never leaves an old netlist behind.
    for suffix in ["spice", "magic_rc.spice", "conly.spice", "lvs.spice", "lvs.txt", "caps.csv"] {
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
    magic.args(["-dnull", "-noconsole", "-rcfile"]).arg(kit.magicrc()).arg("extract.tcl");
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
    let magic_rc_netlist = output.join(format!("{cell}.magic_rc.spice"));
    let magic_rc_body = reorder_ports(&rc_text, cell, &ports).context("in the Magic RC netlist")?;
    fs::write(&magic_rc_netlist, format!("{title} (RC as Magic wrote it, ports in CDL order)\n{magic_rc_body}"))?;
    let conly_netlist = output.join(format!("{cell}.conly.spice"));
    let conly_body = reorder_ports(&conly_text, cell, &ports).context("in the Magic C-only netlist")?;
    fs::write(&conly_netlist, format!("{title} (C only, ports in CDL order)\n{conly_body}"))?;
    let lvs_netlist = output.join(format!("{cell}.lvs.spice"));
    fs::write(&lvs_netlist, &lvs_text)?;

    // SUBSTRATE CORRECTION
    let (rc_body, corrections) = remove_double_count(&magic_rc_body, &conly_body, kit.substrate_net())
        .with_context(|| format!("correcting {}", magic_rc_netlist.display()))?;
    let mut rc_header = format!("{title} (RC, ports in CDL order)\n");
    for correction in &corrections {
        rc_header.push_str(&format!(
            "* Substrate capacitance of {} scaled by {:.6} so the net totals its C-only capacitance (extresist counts coupling twice)\n",
            correction.net, correction.factor
        ));
    }
    let rc_netlist = output.join(format!("{cell}.spice"));
    fs::write(&rc_netlist, format!("{rc_header}{rc_body}"))?;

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

// TOOLS

fn run_tool(command: &mut Command, work: &Path, log_name: &str) -> Result<()> {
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

fn tool_output(work: &Path, name: &str, log_name: &str) -> Result<String> {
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

// SPICE CARDS

struct Card {
    first_line: usize,
    last_line: usize,
    text: String,
}

/// Logical SPICE lines with `+` continuations joined. Comments and blank lines are dropped.
fn cards(text: &str) -> Result<Vec<Card>> {
    let mut cards: Vec<Card> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some(card) = cards.last_mut() else {
                bail!("line {}: continuation without a card to continue", index + 1);
            };
            card.text.push(' ');
            card.text.push_str(rest.trim());
            card.last_line = index;
        } else {
            cards.push(Card { first_line: index, last_line: index, text: trimmed.to_string() });
        }
    }
    Ok(cards)
}

fn is_subckt(token: &str) -> bool {
    token.eq_ignore_ascii_case(".subckt")
}

fn is_ends(token: &str) -> bool {
    token.eq_ignore_ascii_case(".ends")
}

fn header_ports<'a>(tokens: &[&'a str]) -> Vec<&'a str> {
    tokens[2..]
        .iter()
        .take_while(|token| !token.contains('=') && !token.eq_ignore_ascii_case("params:"))
        .copied()
        .collect()
}

fn find_header(cards: &[Card], cell: &str) -> Result<usize> {
    let mut found = None;
    for (index, card) in cards.iter().enumerate() {
        let tokens: Vec<&str> = card.text.split_whitespace().collect();
        if tokens.len() >= 2 && is_subckt(tokens[0]) && tokens[1] == cell {
            if found.is_some() {
                bail!("subcircuit {cell} is defined twice");
            }
            found = Some(index);
        }
    }
    found.with_context(|| format!("no subcircuit {cell}"))
}

/// Port order of `.subckt <cell>` in a SPICE or CDL text.
pub fn subckt_ports(text: &str, cell: &str) -> Result<Vec<String>> {
    let cards = cards(text)?;
    let header = find_header(&cards, cell)?;
    let tokens: Vec<&str> = cards[header].text.split_whitespace().collect();
    let ports: Vec<String> = header_ports(&tokens).iter().map(|port| port.to_string()).collect();
    ensure!(!ports.is_empty(), "subcircuit {cell} has no ports");
    Ok(ports)
}

/// Rewrite the `.subckt <cell>` header of a netlist into the given port order.
/// Every other line is passed through unchanged.
pub fn reorder_ports(netlist: &str, cell: &str, ports: &[String]) -> Result<String> {
    let cards = cards(netlist)?;
    let header = &cards[find_header(&cards, cell)?];
    let tokens: Vec<&str> = header.text.split_whitespace().collect();
    let present = header_ports(&tokens);
    let parameters = &tokens[2 + present.len()..];

    let wanted: BTreeSet<&str> = ports.iter().map(String::as_str).collect();
    let have: BTreeSet<&str> = present.iter().copied().collect();
    ensure!(wanted.len() == ports.len(), "port list {ports:?} repeats a port");
    ensure!(have.len() == present.len(), "subcircuit {cell} repeats a port: {present:?}");
    if wanted != have {
        let missing: Vec<&str> = wanted.difference(&have).copied().collect();
        let extra: Vec<&str> = have.difference(&wanted).copied().collect();
        bail!("ports of {cell} differ from the reference (missing {missing:?}, extra {extra:?})");
    }

    let mut line = format!("{} {cell} {}", tokens[0], ports.join(" "));
    for parameter in parameters {
        line.push(' ');
        line.push_str(parameter);
    }
    let lines: Vec<&str> = netlist.lines().collect();
    let mut result: Vec<&str> = Vec::with_capacity(lines.len());
    result.extend(&lines[..header.first_line]);
    result.push(&line);
    result.extend(&lines[header.last_line + 1..]);
    let mut text = result.join("\n");
    if netlist.ends_with('\n') {
        text.push('\n');
    }
    Ok(text)
}

// LVS

/// The subcircuit of `cell` from the kit CDL, preceded by every subcircuit it
/// instantiates, for netgen to compare against Magic's netlist.
///
/// Every `M` card is rewritten to an `X` card with the full model name
/// (nfet_01v8 becomes sky130_fd_pr__nfet_01v8). netgen reads the CDL's `M` cards as
/// native transistors with drain, gate, source and bulk pins, and these cannot be
/// equated with the four-pin placeholders that Magic's `X` cards create. With `X`
/// cards on both sides the kit setup's permutation and property rules apply to both.
pub fn lvs_reference(cdl: &str, cell: &str) -> Result<String> {
    let mut subckts: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut current: Option<(String, Vec<String>)> = None;
    for card in cards(cdl)? {
        let tokens: Vec<&str> = card.text.split_whitespace().collect();
        if is_subckt(tokens[0]) {
            ensure!(current.is_none(), "line {}: nested .SUBCKT", card.first_line + 1);
            ensure!(tokens.len() >= 2, "line {}: .SUBCKT without a name", card.first_line + 1);
            current = Some((tokens[1].to_string(), vec![card.text.clone()]));
        } else if is_ends(tokens[0]) {
            let Some((name, mut body)) = current.take() else {
                bail!("line {}: .ENDS outside a subcircuit", card.first_line + 1);
            };
            body.push(".ENDS".to_string());
            ensure!(!subckts.contains_key(&name), "subcircuit {name} is defined twice");
            subckts.insert(name, body);
        } else if let Some((_, body)) = current.as_mut() {
            body.push(device_card(&card.text).with_context(|| format!("CDL line {}", card.first_line + 1))?);
        }
    }
    ensure!(current.is_none(), "CDL ends inside a subcircuit");
    ensure!(subckts.contains_key(cell), "no subcircuit {cell}");

    let mut order = Vec::new();
    collect_subckts(cell, &subckts, &mut order, &mut Vec::new())?;
    let mut text = format!("* LVS reference for {cell}, rewritten from the kit CDL\n");
    for name in order {
        for line in &subckts[&name] {
            text.push_str(line);
            text.push('\n');
        }
    }
    Ok(text)
}

fn device_card(card: &str) -> Result<String> {
    if !card.starts_with(['M', 'm']) {
        return Ok(card.to_string());
    }
    let tokens: Vec<&str> = card.split_whitespace().collect();
    ensure!(tokens.len() >= 6 && !tokens[5].contains('='), "MOS card without four nodes and a model: '{card}'");
    let model = if tokens[5].starts_with("sky130_fd_pr__") {
        tokens[5].to_string()
    } else {
        format!("sky130_fd_pr__{}", tokens[5])
    };
    let mut line = format!("X{} {} {}", tokens[0], tokens[1..5].join(" "), model);
    for parameter in &tokens[6..] {
        line.push(' ');
        line.push_str(parameter);
    }
    Ok(line)
}

fn collect_subckts(
    name: &str,
    subckts: &BTreeMap<String, Vec<String>>,
    order: &mut Vec<String>,
    path: &mut Vec<String>,
) -> Result<()> {
    if order.iter().any(|done| done == name) {
        return Ok(());
    }
    ensure!(!path.iter().any(|open| open == name), "subcircuit {name} instantiates itself");
    path.push(name.to_string());
    for card in &subckts[name][1..] {
        if !card.starts_with(['X', 'x']) {
            continue;
        }
        let tokens: Vec<&str> = card.split_whitespace().collect();
        let child = match tokens.iter().position(|token| *token == "/") {
            Some(slash) => tokens.get(slash + 1).copied(),
            None => tokens.iter().rev().find(|token| !token.contains('=')).copied(),
        };
        if let Some(child) = child.filter(|child| subckts.contains_key(*child)) {
            collect_subckts(child, subckts, order, path)?;
        }
    }
    path.pop();
    order.push(name.to_string());
    Ok(())
}

/// Accept a netgen report only when its final verdict is exactly a unique match.
/// A match with symmetries, property errors, a pin mismatch or a report that stops
/// before the verdict is an error.
pub fn check_lvs_report(report: &str) -> Result<()> {
    let Some(position) = report.rfind("Final result:") else {
        bail!("netgen report has no final result, so netgen did not finish");
    };
    let verdict: Vec<&str> = report[position + "Final result:".len()..]
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && *line != ".")
        .collect();
    match verdict.as_slice() {
        [line] if *line == UNIQUE_MATCH => Ok(()),
        [] => bail!("netgen report ends without a verdict"),
        [first, ..] if first.starts_with("Circuits match with") => {
            bail!("netgen matched only up to symmetries: {}", verdict.join(" "))
        }
        _ => bail!("netgen verdict is not a unique match: {}", verdict.join(" ")),
    }
}

// CAPACITANCE

/// Sum in fF of every capacitor touching each net. Split nodes (`Y.n3`, `Y.t7`)
/// count on their net. A capacitor adds its value once to each distinct net it
/// touches, and the SPICE ground node 0 is not a net.
pub fn net_capacitance_totals(netlist_text: &str) -> Result<BTreeMap<String, f64>> {
    let mut totals: BTreeMap<String, f64> = BTreeMap::new();
    for card in cards(netlist_text)? {
        if !card.text.starts_with(['C', 'c']) {
            continue;
        }
        let tokens: Vec<&str> = card.text.split_whitespace().collect();
        let line = card.first_line + 1;
        ensure!(tokens.len() >= 4, "line {line}: capacitor card '{}' is too short", card.text);
        if let Some(extra) = tokens[4..].iter().find(|token| !token.contains('=')) {
            bail!("line {line}: unexpected '{extra}' on capacitor card '{}'", card.text);
        }
        let value = femtofarads(tokens[3]).with_context(|| format!("line {line}: '{}'", card.text))?;
        let first = net_of(tokens[1]);
        let second = net_of(tokens[2]);
        for net in [Some(first), (second != first).then_some(second)].into_iter().flatten() {
            if net != "0" {
                *totals.entry(net.to_string()).or_insert(0.0) += value;
            }
        }
    }
    Ok(totals)
}

/// Net of a Magic node name, without the `.t<n>` or `.n<n>` split suffix.
fn net_of(node: &str) -> &str {
    if let Some((net, suffix)) = node.rsplit_once('.') {
        let mut chars = suffix.chars();
        let kind = chars.next();
        let digits = chars.as_str();
        let numbered = !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit());
        if matches!(kind, Some('t' | 'n')) && numbered && !net.is_empty() {
            return net;
        }
    }
    node
}

/// A SPICE capacitance value in fF. Accepts a plain number in farads or a number
/// with one scale letter (f, p, n, u, m, k, any case).
pub fn femtofarads(token: &str) -> Result<f64> {
    let (number, scale) = match token.chars().last() {
        Some(last) if last.is_ascii_alphabetic() => {
            let scale = match last.to_ascii_lowercase() {
                'f' => 1.0,
                'p' => 1e3,
                'n' => 1e6,
                'u' => 1e9,
                'm' => 1e12,
                'k' => 1e18,
                _ => bail!("value '{token}' has an unknown scale letter"),
            };
            (&token[..token.len() - 1], scale)
        }
        _ => (token, 1e15),
    };
    let value: f64 = number.parse().with_context(|| format!("value '{token}' is not a number"))?;
    ensure!(value.is_finite(), "value '{token}' is not finite");
    Ok(value * scale)
}

// SUBSTRATE CORRECTION

/// Agreement asked of the RC against the C-only figures: 1 % or 0.01 fF, whichever is larger.
const RELATIVE_TOLERANCE: f64 = 0.01;
const ABSOLUTE_TOLERANCE_FF: f64 = 0.01;

/// Scaling applied to the substrate capacitors of one net, with the figures it came from.
#[derive(Debug, Clone, PartialEq)]
pub struct Correction {
    pub net: String,
    pub conly_ground_ff: f64,
    pub rc_ground_ff: f64,
    pub factor: f64,
    pub coupling_rc_ff: f64,
    pub coupling_conly_ff: f64,
}

/// Remove from an extresist netlist the coupling capacitance that Magic also adds
/// to the substrate capacitance of both nets (Magic issue #550). The substrate
/// capacitors of every net are scaled so that they sum to the net's substrate
/// capacitance in the C-only netlist, and the coupling capacitors are left as they
/// are. Only the value fields of the scaled capacitor lines change.
///
/// Fails without changing anything when the two netlists do not fit that picture:
/// a net on one side only, a net with substrate capacitors on one side only, an RC
/// substrate capacitance below the C-only one, a coupling total that differs by more
/// than the tolerance, or a capacitor within one net.
const MAXIMUM_FACTOR: f64 = 1.1;

pub fn remove_double_count(rc_text: &str, conly_text: &str, substrate: &str) -> Result<(String, Vec<Correction>)> {
    let rc_capacitors = capacitors(rc_text).context("in the RC netlist")?;
    let conly_capacitors = capacitors(conly_text).context("in the C-only netlist")?;
    let rc = net_sums(&rc_capacitors, substrate).context("in the RC netlist")?;
    let conly = net_sums(&conly_capacitors, substrate).context("in the C-only netlist")?;

    // FACTORS AND GUARDS
    let mut problems = Vec::new();
    let mut corrections = Vec::new();
    let nets: BTreeSet<&String> = rc.keys().chain(conly.keys()).collect();
    for net in nets {
        let (Some(rc_net), Some(conly_net)) = (rc.get(net), conly.get(net)) else {
            let side = if rc.contains_key(net) { "RC" } else { "C-only" };
            problems.push(format!("net {net} has capacitors in the {side} netlist only"));
            continue;
        };
        if (rc_net.grounded > 0) != (conly_net.grounded > 0) {
            let side = if rc_net.grounded > 0 { "RC" } else { "C-only" };
            problems.push(format!("net {net} has capacitors to {substrate} in the {side} netlist only"));
            continue;
        }
        // Coupling to a net that extresist rebuilt from split nodes is dropped from the RC netlist
        // and survives only in the substrate capacitance, so it stays there as ground capacitance.
        if rc_net.coupling > conly_net.coupling && !agrees(rc_net.coupling, conly_net.coupling) {
            problems.push(format!(
                "net {net} has {:.5} fF of coupling in RC, more than the {:.5} fF in C-only",
                rc_net.coupling, conly_net.coupling
            ));
        }
        // A net that extresist rebuilt keeps only its coupling in the substrate capacitance, a few
        // percent short of its C-only total, so a small factor above 1 is allowed.
        let target = conly_net.ground + (conly_net.coupling - rc_net.coupling).max(0.0);
        if rc_net.ground * MAXIMUM_FACTOR < target {
            problems.push(format!(
                "net {net} has {:.5} fF to {substrate} in RC, more than {MAXIMUM_FACTOR} times short of the {:.5} fF its C-only total leaves",
                rc_net.ground, target
            ));
        }
        let factor = if rc_net.ground > 0.0 { target / rc_net.ground } else { 1.0 };
        corrections.push(Correction {
            net: net.clone(),
            conly_ground_ff: conly_net.ground,
            rc_ground_ff: rc_net.ground,
            factor,
            coupling_rc_ff: rc_net.coupling,
            coupling_conly_ff: conly_net.coupling,
        });
    }
    if !problems.is_empty() {
        bail!("RC netlist does not show the expected double count:\n{}", problems.join("\n"));
    }

    // REWRITE VALUES
    let factors: BTreeMap<&str, f64> =
        corrections.iter().map(|correction| (correction.net.as_str(), correction.factor)).collect();
    let mut lines: Vec<String> = rc_text.lines().map(str::to_string).collect();
    for capacitor in &rc_capacitors {
        let Some(net) = capacitor.grounded_net(substrate) else {
            continue;
        };
        ensure!(
            !capacitor.continued,
            "line {}: capacitor to {substrate} is continued over several lines",
            capacitor.line + 1
        );
        let line = &mut lines[capacitor.line];
        let mut tokens: Vec<&str> = line.split_whitespace().collect();
        let value = format_femtofarads(capacitor.value * factors[net]);
        tokens[3] = &value;
        *line = tokens.join(" ");
    }
    let mut corrected = lines.join("\n");
    if rc_text.ends_with('\n') {
        corrected.push('\n');
    }

    // TOTALS AFTER THE FIX
    let fixed = net_sums(&capacitors(&corrected)?, substrate).context("in the corrected RC netlist")?;
    let substrate_total = |sums: &BTreeMap<String, NetSums>| sums.values().map(|sums| sums.ground).sum::<f64>();
    let dropped: f64 = corrections
        .iter()
        .map(|correction| (correction.coupling_conly_ff - correction.coupling_rc_ff).max(0.0))
        .sum();
    let mut totals = vec![(substrate.to_string(), substrate_total(&fixed), substrate_total(&conly) + dropped)];
    for (net, sums) in &fixed {
        totals.push((net.clone(), sums.ground + sums.coupling, conly[net].ground + conly[net].coupling));
    }
    for (net, rc_total, conly_total) in totals {
        if !agrees(rc_total, conly_total) {
            problems.push(format!("net {net} totals {rc_total:.5} fF after the fix against {conly_total:.5} fF in C-only"));
        }
    }
    if !problems.is_empty() {
        bail!("corrected RC netlist does not match the C-only netlist:\n{}", problems.join("\n"));
    }
    Ok((corrected, corrections))
}

fn agrees(value: f64, reference: f64) -> bool {
    (value - reference).abs() <= (RELATIVE_TOLERANCE * reference.abs()).max(ABSOLUTE_TOLERANCE_FF)
}

/// Six significant digits in fF, in the plain `0.11308f` form Magic writes.
fn format_femtofarads(value: f64) -> String {
    let rounded: f64 = format!("{value:.5e}").parse().expect("a formatted float parses");
    format!("{rounded}f")
}

struct Capacitor {
    line: usize,
    continued: bool,
    nets: [String; 2],
    value: f64,
}

impl Capacitor {
    fn grounded_net(&self, substrate: &str) -> Option<&str> {
        match (self.nets[0].as_str(), self.nets[1].as_str()) {
            (net, other) | (other, net) if other == substrate && net != substrate => Some(net),
            _ => None,
        }
    }
}

/// Capacitor cards of a netlist, each node reduced to its net.
fn capacitors(text: &str) -> Result<Vec<Capacitor>> {
    let mut capacitors = Vec::new();
    let mut spellings: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for card in cards(text)? {
        if !card.text.starts_with(['C', 'c']) {
            continue;
        }
        let tokens: Vec<&str> = card.text.split_whitespace().collect();
        let line = card.first_line + 1;
        ensure!(tokens.len() == 4, "line {line}: capacitor card '{}' is not name, two nodes and a value", card.text);
        let value = femtofarads(tokens[3]).with_context(|| format!("line {line}: '{}'", card.text))?;
        let mut nets = [String::new(), String::new()];
        for (net, node) in nets.iter_mut().zip(&tokens[1..3]) {
            ensure!(*node != "0", "line {line}: capacitor '{}' goes to node 0", card.text);

            // The C-only netlist keeps Magic's generated names (a_27_297#), which extresist writes without the #.
            let spelled = net_of(node);
            *net = spelled.strip_suffix('#').unwrap_or(spelled).to_string();
            spellings.entry(net.clone()).or_default().insert(spelled.to_string());
        }
        ensure!(nets[0] != nets[1], "line {line}: capacitor '{}' lies within net {}", card.text, nets[0]);
        capacitors.push(Capacitor { line: card.first_line, continued: card.last_line != card.first_line, nets, value });
    }
    if let Some((net, names)) = spellings.iter().find(|(_, names)| names.len() > 1) {
        bail!("net {net} is spelled {names:?}");
    }
    Ok(capacitors)
}

#[derive(Default)]
struct NetSums {
    ground: f64,
    grounded: usize, // capacitors to the substrate
    coupling: f64,
}

/// Substrate and coupling capacitance of every net other than the substrate.
fn net_sums(capacitors: &[Capacitor], substrate: &str) -> Result<BTreeMap<String, NetSums>> {
    let mut sums: BTreeMap<String, NetSums> = BTreeMap::new();
    for capacitor in capacitors {
        if let Some(net) = capacitor.grounded_net(substrate) {
            let entry = sums.entry(net.to_string()).or_default();
            entry.ground += capacitor.value;
            entry.grounded += 1;
        } else {
            for net in &capacitor.nets {
                sums.entry(net.clone()).or_default().coupling += capacitor.value;
            }
        }
    }
    ensure!(sums.values().any(|net| net.grounded > 0), "no capacitor goes to the substrate net {substrate}");
    Ok(sums)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/extract").join(name);
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn strings(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    // PORT ORDER

    #[test]
    fn ports_follow_continuation_lines() {
        let text = case("ports.spice");
        assert_eq!(subckt_ports(&text, "demo__mux2_1").unwrap(), strings(&["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]));
    }

    #[test]
    fn subckt_keyword_is_case_insensitive() {
        let text = case("ports.spice");
        assert_eq!(subckt_ports(&text, "demo__inv_1").unwrap(), strings(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"]));
        assert_eq!(subckt_ports(&text, "demo__inv_2").unwrap(), strings(&["A", "Y", "VPWR", "VGND"]));
    }

    #[test]
    fn parameters_are_not_ports() {
        let text = case("ports.spice");
        assert_eq!(subckt_ports(&text, "demo__res_1").unwrap(), strings(&["P", "N"]));
    }

    #[test]
    fn cell_name_must_match_whole() {
        let text = case("ports.spice");
        assert_eq!(subckt_ports(&text, "demo__clkinv_16").unwrap(), strings(&["A", "Y"]));
        assert!(subckt_ports(&text, "demo__clkinv_1").is_err());
    }

    #[test]
    fn missing_cell_fails() {
        let text = case("ports.spice");
        let error = subckt_ports(&text, "demo__nand2_1").unwrap_err();
        assert!(error.to_string().contains("no subcircuit"), "{error:#}");
    }

    #[test]
    fn duplicate_definition_fails() {
        let text = ".subckt demo__inv_1 A Y\n.ends\n.SUBCKT demo__inv_1 A Y\n.ENDS\n";
        assert!(subckt_ports(text, "demo__inv_1").is_err());
    }

    #[test]
    fn magic_order_is_rewritten_into_cdl_order() {
        let netlist = case("magic_order.spice");
        let cdl_order = strings(&["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(
            subckt_ports(&netlist, "demo__a221oi_2").unwrap(),
            strings(&["VNB", "VPB", "VGND", "VPWR", "A2", "A1", "B1", "B2", "Y", "C1"])
        );

        let rewritten = reorder_ports(&netlist, "demo__a221oi_2", &cdl_order).unwrap();
        assert_eq!(subckt_ports(&rewritten, "demo__a221oi_2").unwrap(), cdl_order);
        let old: Vec<&str> = netlist.lines().collect();
        let new: Vec<&str> = rewritten.lines().collect();
        assert_eq!(new[2], ".subckt demo__a221oi_2 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y");
        assert_eq!(old[..2], new[..2]);
        assert_eq!(old[4..], new[3..]);
        assert!(rewritten.ends_with('\n'));
    }

    #[test]
    fn differing_port_set_fails() {
        let netlist = case("magic_order.spice");
        let missing = strings(&["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR"]);
        let extra = strings(&["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"]);
        let renamed = strings(&["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "X"]);
        let repeated = strings(&["A1", "A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        for ports in [missing, extra, renamed, repeated] {
            assert!(reorder_ports(&netlist, "demo__a221oi_2", &ports).is_err(), "{ports:?}");
        }
    }

    // CAPACITANCE

    #[test]
    fn capacitance_sums_by_hand() {
        let totals = net_capacitance_totals(&case("caps.spice")).unwrap();
        let expected = [("Y", 3.78), ("A", 1.202), ("VGND", 1002.0), ("VPWR", 1000.002), ("VNB", 0.7), ("n1", 0.25)];
        for (net, value) in expected {
            let total = totals[net];
            assert!((total - value).abs() < 1e-9, "{net}: {total} against {value}");
        }
        assert_eq!(totals.len(), expected.len(), "{totals:?}");
    }

    #[test]
    fn garbled_capacitance_fails() {
        for card in ["C1 A Y 0.1x", "C1 A Y f", "C1 A Y 1meg", "C1 A Y", "C1 A Y 1f 2f", "C1 A Y nan"] {
            let text = format!(".subckt demo A Y\n{card}\n.ends\n");
            assert!(net_capacitance_totals(&text).is_err(), "{card}");
        }
    }

    #[test]
    fn scale_letters() {
        let cases = [("1f", 1.0), ("2p", 2e3), ("3n", 3e6), ("4u", 4e9), ("5m", 5e12), ("6k", 6e18), ("7e-15", 7.0), ("0.25F", 0.25), ("1P", 1e3)];
        for (token, value) in cases {
            let parsed = femtofarads(token).unwrap();
            assert!((parsed - value).abs() <= 1e-9 * value, "{token}: {parsed}");
        }
    }

    #[test]
    fn split_nodes_belong_to_their_net() {
        assert_eq!(net_of("Y.n3"), "Y");
        assert_eq!(net_of("Y.t7"), "Y");
        assert_eq!(net_of("a_27_297.t12"), "a_27_297");
        assert_eq!(net_of("Y.x3"), "Y.x3");
        assert_eq!(net_of("Y.n"), "Y.n");
        assert_eq!(net_of("Y"), "Y");
    }

    // SUBSTRATE CORRECTION

    /// Net Y couples to A. Y has its substrate capacitance on two nodes in RC, and A its own plus the coupling.
    fn double_count_pair(rc_ground: f64, rc_coupling: f64, conly_ground: f64, conly_coupling: f64) -> (String, String) {
        let rc = format!(
            ".subckt demo A Y VNB\nC0 Y A {rc_coupling}f\nC1 Y.n1 VNB {}f\nC2 Y VNB {}f\nC3 A VNB {}f\n.ends\n",
            rc_ground / 2.0,
            rc_ground / 2.0,
            1.0 + rc_coupling
        );
        let conly = format!(".subckt demo A Y VNB\nC0 A Y {conly_coupling}f\nC1 Y VNB {conly_ground}f\nC2 A VNB 1.0f\n.ends\n");
        (rc, conly)
    }

    #[test]
    fn double_count_removed_by_hand() {
        let rc = case("double_rc.spice");
        let (corrected, corrections) = remove_double_count(&rc, &case("double_conly.spice"), "VNB").unwrap();

        let y = corrections.iter().find(|correction| correction.net == "Y").unwrap();
        assert!((y.factor - 2.0 / 3.0).abs() < 1e-12, "{y:?}");
        assert_eq!((y.rc_ground_ff, y.conly_ground_ff, y.coupling_rc_ff, y.coupling_conly_ff), (3.0, 2.0, 1.0, 1.0));
        let a = corrections.iter().find(|correction| correction.net == "A").unwrap();
        assert!((a.factor - 1.0 / 3.0).abs() < 1e-12, "{a:?}");
        assert_eq!(corrections.len(), 2);

        let old: Vec<&str> = rc.lines().collect();
        let new: Vec<&str> = corrected.lines().collect();
        assert_eq!(old.len(), new.len());
        assert_eq!(old[..8], new[..8]);
        assert_eq!(new[8..], ["C1 Y.n1 VNB 1.33333f", "C2 Y.t1 VNB 0.666667f", "C3 A VNB 0.25f", "C4 VNB A.t1 0.25f", ".ends"]);
        assert!(corrected.ends_with('\n'));

        let totals = net_capacitance_totals(&corrected).unwrap();
        assert!((totals["Y"] - 3.0).abs() < 1e-5, "{totals:?}");
        assert!((totals["A"] - 1.5).abs() < 1e-5, "{totals:?}");
        assert!((totals["VNB"] - 2.5).abs() < 1e-5, "{totals:?}");
    }

    #[test]
    fn uncounted_netlist_is_left_as_is() {
        let (rc, conly) = double_count_pair(2.0, 1.0, 2.0, 1.0);
        let rc = rc.replace("C3 A VNB 2f", "C3 A VNB 1f");
        let (corrected, corrections) = remove_double_count(&rc, &conly, "VNB").unwrap();
        assert!(corrections.iter().all(|correction| correction.factor == 1.0), "{corrections:?}");
        assert_eq!(corrected, rc);
    }

    #[test]
    fn coupling_tolerance_is_one_percent() {
        // less coupling in RC is coupling that extresist dropped, which stays as ground capacitance
        for (rc_coupling, passes) in [(10.05, true), (9.95, true), (10.15, false), (9.85, true)] {
            let (rc, conly) = double_count_pair(12.0, rc_coupling, 2.0, 10.0);
            let result = remove_double_count(&rc, &conly, "VNB");
            assert_eq!(result.is_ok(), passes, "{rc_coupling}: {result:?}");
            if let Err(error) = result {
                assert!(error.to_string().contains("net Y has"), "{error:#}");
            }
        }
    }

    #[test]
    fn small_coupling_tolerance_is_a_hundredth_femtofarad() {
        for (rc_coupling, passes) in [(0.105, true), (0.095, true), (0.115, false), (0.085, true)] {
            let (rc, conly) = double_count_pair(2.1, rc_coupling, 2.0, 0.1);
            assert_eq!(remove_double_count(&rc, &conly, "VNB").is_ok(), passes, "{rc_coupling}");
        }
    }

    #[test]
    fn dropped_coupling_stays_as_ground_capacitance() {
        let (rc, conly) = double_count_pair(12.0, 8.0, 2.0, 10.0);
        let (corrected, corrections) = remove_double_count(&rc, &conly, "VNB").unwrap();
        let y = corrections.iter().find(|correction| correction.net == "Y").unwrap();
        assert!((y.factor - 4.0 / 12.0).abs() < 1e-9, "{y:?}");
        let totals = net_capacitance_totals(&corrected).unwrap();
        assert!((totals["Y"] - 12.0).abs() < 1e-4, "{totals:?}");
    }

    #[test]
    fn tolerance_edges() {
        assert!(agrees(10.09, 10.0) && agrees(9.91, 10.0));
        assert!(!agrees(10.11, 10.0) && !agrees(9.89, 10.0));
        assert!(agrees(0.109, 0.1) && agrees(0.091, 0.1));
        assert!(!agrees(0.111, 0.1) && !agrees(0.089, 0.1));
    }

    #[test]
    fn factor_just_past_the_limit_fails() {
        let (rc, conly) = double_count_pair(1.8, 1.0, 2.0, 1.0);
        let error = remove_double_count(&rc, &conly, "VNB").unwrap_err();
        assert!(error.to_string().contains("net Y has 1.80000 fF to VNB in RC, more than 1.1 times short of the 2.00000 fF"), "{error:#}");

        let (rc, conly) = double_count_pair(1.85, 1.0, 2.0, 1.0);
        let (corrected, _) = remove_double_count(&rc, &conly, "VNB").unwrap();
        let totals = net_capacitance_totals(&corrected).unwrap();
        assert!((totals["Y"] - 3.0).abs() < 1e-4, "{totals:?}");
    }

    #[test]
    fn net_on_one_side_fails() {
        let (rc, conly) = double_count_pair(3.0, 1.0, 2.0, 1.0);
        let with_b = |text: &str| text.replace(".ends", "C9 B VNB 0.3f\n.ends");
        for (rc, conly, side) in [(with_b(&rc), conly.clone(), "RC"), (rc.clone(), with_b(&conly), "C-only")] {
            let error = remove_double_count(&rc, &conly, "VNB").unwrap_err();
            assert!(error.to_string().contains(&format!("net B has capacitors in the {side} netlist only")), "{error:#}");
        }
    }

    #[test]
    fn substrate_capacitance_on_one_side_fails() {
        let (rc, conly) = double_count_pair(3.0, 1.0, 2.0, 1.0);
        let coupled = |text: &str| text.replace(".ends", "C8 B A 0.2f\n.ends");
        let grounded = |text: &str| text.replace(".ends", "C8 B A 0.2f\nC9 B VNB 0.3f\n.ends");
        for (rc, conly) in [(grounded(&rc), coupled(&conly)), (coupled(&rc), grounded(&conly))] {
            let error = remove_double_count(&rc, &conly, "VNB").unwrap_err();
            assert!(error.to_string().contains("net B has capacitors to VNB in the"), "{error:#}");
        }
    }

    #[test]
    fn garbled_capacitor_fails() {
        let (rc, conly) = double_count_pair(3.0, 1.0, 2.0, 1.0);
        let cards = ["C9 Y VNB 0.1x", "C9 Y VNB", "C9 Y VNB 1f m=2", "C9 Y.n1 0 1f", "C9 Y.n1 Y.t2 0.1f", "C9 VNB.t1 VNB 0.1f"];
        for card in cards {
            let garbled = |text: &str| text.replace(".ends", &format!("{card}\n.ends"));
            assert!(remove_double_count(&garbled(&rc), &conly, "VNB").is_err(), "RC {card}");
            assert!(remove_double_count(&rc, &garbled(&conly), "VNB").is_err(), "C-only {card}");
        }
    }

    #[test]
    fn continued_substrate_capacitor_fails() {
        let (rc, conly) = double_count_pair(3.0, 1.0, 2.0, 1.0);
        let rc = rc.replace("C2 Y VNB 1.5f", "C2 Y VNB\n+ 1.5f");
        let error = remove_double_count(&rc, &conly, "VNB").unwrap_err();
        assert!(error.to_string().contains("continued"), "{error:#}");
    }

    #[test]
    fn missing_substrate_fails() {
        let (rc, conly) = double_count_pair(3.0, 1.0, 2.0, 1.0);
        assert!(remove_double_count(&rc, &conly, "VSUBS").is_err());
        assert!(remove_double_count(&rc, ".subckt demo A Y VNB\n.ends\n", "VNB").is_err());
    }

    #[test]
    fn generated_names_match_without_hash() {
        let rc = ".subckt demo A VNB\nC0 A a_27_297.n0 1f\nC1 a_27_297.n0 VNB 1.5f\nC2 a_27_297.t1 VNB 0.5f\nC3 A VNB 2f\n.ends\n";
        let conly = ".subckt demo A VNB\nC0 a_27_297# A 1f\nC1 a_27_297# VNB 1f\nC2 A VNB 1f\n.ends\n";
        let (corrected, corrections) = remove_double_count(rc, conly, "VNB").unwrap();
        assert_eq!(corrections[1].net, "a_27_297");
        assert!(corrected.contains("C1 a_27_297.n0 VNB 0.75f\nC2 a_27_297.t1 VNB 0.25f\nC3 A VNB 1f\n"), "{corrected}");

        let twice = ".subckt demo A VNB\nC0 a_27_297# A 1f\nC1 a_27_297 VNB 1f\nC2 A VNB 1f\n.ends\n";
        assert!(remove_double_count(rc, twice, "VNB").is_err());
    }

    #[test]
    fn values_keep_six_digits() {
        assert_eq!(format_femtofarads(0.11308), "0.11308f");
        assert_eq!(format_femtofarads(2.0 / 3.0), "0.666667f");
        assert_eq!(format_femtofarads(0.0052617049), "0.0052617f");
        assert_eq!(format_femtofarads(1234.5678), "1234.57f");
        assert_eq!(format_femtofarads(0.0), "0f");
    }

    // LVS VERDICT

    #[test]
    fn unique_match_passes() {
        check_lvs_report(&case("lvs_unique.txt")).unwrap();
    }

    #[test]
    fn mismatch_fails() {
        let error = check_lvs_report(&case("lvs_mismatch.txt")).unwrap_err();
        assert!(error.to_string().contains("do not match"), "{error:#}");
    }

    #[test]
    fn pin_mismatch_fails() {
        assert!(check_lvs_report(&case("lvs_pins.txt")).is_err());
    }

    #[test]
    fn symmetric_match_fails() {
        let error = check_lvs_report(&case("lvs_symmetries.txt")).unwrap_err();
        assert!(error.to_string().contains("symmetries"), "{error:#}");
    }

    #[test]
    fn property_errors_fail() {
        assert!(check_lvs_report(&case("lvs_properties.txt")).is_err());
    }

    #[test]
    fn report_without_verdict_fails() {
        assert!(check_lvs_report(&case("lvs_truncated.txt")).is_err());
        assert!(check_lvs_report("").is_err());
        assert!(check_lvs_report("Netlists match uniquely.\nFinal result:\n").is_err());
    }

    // REFERENCE AND TEMPLATE

    #[test]
    fn reference_uses_full_model_names_on_x_cards() {
        let text = lvs_reference(&case("reference.cdl"), "demo__inv_2").unwrap();
        let cards: Vec<&str> = text.lines().filter(|line| !line.starts_with('*')).collect();
        assert_eq!(
            cards,
            [
                ".SUBCKT demo__inv_2 A VGND VNB VPB VPWR Y",
                "XMMIN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1",
                "XMMIP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1",
                ".ENDS",
            ]
        );
    }

    #[test]
    fn reference_carries_instantiated_subcircuits_first() {
        let text = lvs_reference(&case("reference.cdl"), "demo__pair").unwrap();
        let inverter = text.find(".SUBCKT demo__inv_2").unwrap();
        let pair = text.find(".SUBCKT demo__pair").unwrap();
        assert!(inverter < pair);
        assert!(!text.contains("demo__spare"));
    }

    #[test]
    fn garbled_reference_cdl_fails() {
        let texts = [
            ".SUBCKT demo__inv_1 A Y\n.ENDS\n.SUBCKT demo__inv_1 A Y\n.ENDS\n",
            ".SUBCKT demo__inv_1 A Y\n.SUBCKT demo__inv_2 A Y\n.ENDS\n.ENDS\n",
            ".SUBCKT demo__inv_1 A Y\nMMIN0 Y A VGND nfet_01v8\n.ENDS\n",
            ".SUBCKT demo__inv_1 A Y\n.ENDS\n.ENDS\n",
            ".SUBCKT demo__inv_1 A Y\nMMIN0 Y A VGND VNB nfet_01v8 w=0.42\n",
        ];
        for text in texts {
            assert!(lvs_reference(text, "demo__inv_1").is_err(), "{text}");
        }
    }

    #[test]
    fn reference_of_missing_cell_fails() {
        assert!(lvs_reference(&case("reference.cdl"), "demo__inv_1").is_err());
    }

    #[test]
    fn cell_name_with_tcl_characters_fails() {
        let kit = Kit::from_env("sky130A").unwrap();
        let build = std::env::temp_dir().join(format!("sard-extract-badname-{}", std::process::id()));
        for cell in ["", "inv_1; quit", "inv_[1]", "../inv_1"] {
            assert!(extract_cell(&kit, cell, &build).is_err(), "{cell}");
        }
        assert!(!build.exists());
    }

    #[test]
    fn shipped_template_takes_gds_and_cell() {
        let values = Values::from([("gds", "lib.gds".to_string()), ("cell", "demo__inv_1".to_string())]);
        let script = render(TEMPLATE, &values).unwrap();
        assert!(script.contains("gds read \"lib.gds\""));
        assert!(script.contains("load demo__inv_1"));
    }

    // REAL RUN

    #[test]
    fn clkinv_8_extracts_and_passes_lvs() {
        let kit = Kit::from_env("sky130A").unwrap();
        let build = std::env::temp_dir().join(format!("sard-extract-test-{}", std::process::id()));
        let cell = kit.cell_name("clkinv_8");
        let extraction = extract_cell(&kit, &cell, &build).unwrap();

        check_lvs_report(&fs::read_to_string(&extraction.lvs_report).unwrap()).unwrap();
        let expected = strings(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(extraction.ports, expected);
        let rc = fs::read_to_string(&extraction.rc_netlist).unwrap();
        assert!(rc.starts_with("* Written by sard extract"));
        assert_eq!(subckt_ports(&rc, &cell).unwrap(), expected);
        assert!(rc.lines().any(|line| line.starts_with('R')), "RC netlist has no resistors");
        assert_eq!(extraction.net_capacitance.len(), expected.len());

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
}
