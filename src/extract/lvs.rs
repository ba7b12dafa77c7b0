use super::netlist::{cards, is_ends, is_subckt};
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;

/// Final verdict netgen prints for a clean comparison.
pub const UNIQUE_MATCH: &str = "Circuits match uniquely.";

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::extract::case;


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
}
