use super::netlist::cards;
use anyhow::{Context, Result, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};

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
pub(super) fn net_of(node: &str) -> &str {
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
/// a net on one side only, an RC substrate capacitance that is none of the three
/// sums below, a coupling total in RC above the C-only one by more than the
/// tolerance, or a capacitor within one net.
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
        // Coupling to a net that extresist rebuilt from split nodes is dropped from the RC netlist
        // and survives only in the substrate capacitance, so it stays there as ground capacitance.
        if rc_net.coupling > conly_net.coupling && !agrees(rc_net.coupling, conly_net.coupling) {
            problems.push(format!(
                "net {net} has {:.5} fF of coupling in RC, more than the {:.5} fF in C-only",
                rc_net.coupling, conly_net.coupling
            ));
        }
        // Magic writes a kept net's substrate capacitance plus all its coupling, and a net that
        // extresist rebuilt with its coupling alone, having lost its own substrate part.
        let pictures = [conly_net.ground + conly_net.coupling, conly_net.coupling, conly_net.ground];
        if !pictures.iter().any(|&sum| agrees(rc_net.ground, sum)) {
            problems.push(format!(
                "net {net} has {:.5} fF to {substrate} in RC, which is neither its C-only substrate and coupling ({:.5} fF), its coupling ({:.5} fF) nor its substrate ({:.5} fF)",
                rc_net.ground, pictures[0], pictures[1], pictures[2]
            ));
            continue;
        }
        let target = conly_net.ground + (conly_net.coupling - rc_net.coupling).max(0.0);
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
    use crate::extract::case;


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

    /// Net Y couples to A. Y has its substrate capacitance on two nodes in RC, and A its own plus the C-only coupling.
    fn double_count_pair(rc_ground: f64, rc_coupling: f64, conly_ground: f64, conly_coupling: f64) -> (String, String) {
        let rc = format!(
            ".subckt demo A Y VNB\nC0 Y A {rc_coupling}f\nC1 Y.n1 VNB {}f\nC2 Y VNB {}f\nC3 A VNB {}f\n.ends\n",
            rc_ground / 2.0,
            rc_ground / 2.0,
            1.0 + conly_coupling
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
    fn substrate_just_past_each_picture_fails() {
        // Y has 2 fF of its own to the substrate and 1 fF of coupling in C-only, so Magic may write
        // 3 fF (kept net), 1 fF (rebuilt net) or 2 fF (no double count); each allows 1 %
        for (sum, passes) in [(3.025, true), (3.035, false), (2.965, false), (2.015, true), (2.025, false), (1.975, false)] {
            let (rc, conly) = double_count_pair(sum, 1.0, 2.0, 1.0);
            let result = remove_double_count(&rc, &conly, "VNB");
            assert_eq!(result.is_ok(), passes, "{sum}: {result:?}");
            if let Err(error) = result {
                assert!(error.to_string().contains("net Y has"), "{error:#}");
            }
        }

        // a rebuilt net: 0.01 fF absolute below 1 fF, both sides
        for (sum, passes) in [(1.009, true), (0.991, true), (1.011, false), (0.989, false)] {
            let (rc, conly) = double_count_pair(sum, 0.0, 2.0, 1.0);
            assert_eq!(remove_double_count(&rc, &conly, "VNB").is_ok(), passes, "{sum}");
        }
    }

    #[test]
    fn rebuilt_net_without_substrate_in_c_only_passes() {
        // measured on mux2i_1: a_204_297 has only coupling in C-only, and extresist rebuilt it with
        // that coupling as substrate capacitance; 0.01 fF either side is the limit
        let pair = |substrate: f64| {
            let rc = format!(".subckt demo A B VNB\nC0 A VNB 1.2f\nC1 B.n0 VNB {substrate}f\n.ends\n");
            let conly = ".subckt demo A B VNB\nC0 A B 0.2f\nC1 A VNB 1.0f\n.ends\n".to_string();
            (rc, conly)
        };
        for (substrate, passes) in [(0.2, true), (0.209, true), (0.191, true), (0.211, false), (0.189, false)] {
            let (rc, conly) = pair(substrate);
            let result = remove_double_count(&rc, &conly, "VNB");
            assert_eq!(result.is_ok(), passes, "{substrate}: {result:?}");
        }
        let (rc, conly) = pair(0.2);
        let (corrected, _) = remove_double_count(&rc, &conly, "VNB").unwrap();
        let totals = net_capacitance_totals(&corrected).unwrap();
        assert!((totals["B"] - 0.2).abs() < 1e-6 && (totals["A"] - 1.2).abs() < 1e-6, "{totals:?}");
    }

    #[test]
    fn rebuilt_net_gets_its_substrate_part_back() {
        // measured on mux2i_1: a_283_205 has 0.1196 fF to VNB and 0.8458 fF of coupling in C-only;
        // extresist rebuilt it with 0.8462 fF to VNB and no coupling
        let (rc, conly) = double_count_pair(0.8462, 0.0, 0.1196, 0.8458);
        let (corrected, corrections) = remove_double_count(&rc, &conly, "VNB").unwrap();
        let y = corrections.iter().find(|correction| correction.net == "Y").unwrap();
        assert!((y.factor - 0.9654 / 0.8462).abs() < 1e-6, "{y:?}");
        let totals = net_capacitance_totals(&corrected).unwrap();
        assert!((totals["Y"] - 0.9654).abs() < 1e-4, "{totals:?}");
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
            assert!(error.to_string().contains("net B has") && error.to_string().contains("which is neither"), "{error:#}");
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

}
