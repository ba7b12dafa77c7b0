use anyhow::{Context, Result, bail, ensure};
use super::capacitance::femtofarads;
use std::collections::BTreeSet;

pub(super) struct Card {
    pub first_line: usize,
    pub last_line: usize,
    pub text: String,
}

/// Logical SPICE lines with `+` continuations joined. Comments and blank lines are dropped.
pub(super) fn cards(text: &str) -> Result<Vec<Card>> {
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

pub(super) fn is_subckt(token: &str) -> bool {
    token.eq_ignore_ascii_case(".subckt")
}

pub(super) fn is_ends(token: &str) -> bool {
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


/// The lines of `.subckt <cell>` through its `.ends`, as they stand in the text.
pub fn subckt_text(text: &str, cell: &str) -> Result<String> {
    let cards = cards(text)?;
    let header = find_header(&cards, cell)?;
    let ends = cards[header + 1..]
        .iter()
        .position(|card| card.text.split_whitespace().next().is_some_and(is_ends))
        .map(|offset| header + 1 + offset)
        .with_context(|| format!("subcircuit {cell} has no .ends"))?;
    if let Some(nested) = cards[header + 1..ends].iter().find(|card| card.text.split_whitespace().next().is_some_and(is_subckt)) {
        bail!("line {}: a subcircuit starts inside {cell}", nested.first_line + 1);
    }
    let lines: Vec<&str> = text.lines().collect();
    let mut body = lines[cards[header].first_line..=cards[ends].last_line].join("\n");
    body.push('\n');
    Ok(body)
}

/// The netlist with its capacitor cards sorted and numbered in that order, each with its two
/// nodes in name order. Magic writes coupling capacitors in a different order from run to
/// run, and a fixed text keeps the deck hash, and with it the cache, from changing.
/// Capacitors keep the lines they held, so every other card stays where it was.
pub fn canonical_order(netlist: &str) -> Result<String> {
    let mut slots = Vec::new();
    let mut capacitors = Vec::new();
    for card in cards(netlist)? {
        if !card.text.starts_with(['C', 'c']) {
            continue;
        }
        let line = card.first_line + 1;
        ensure!(card.last_line == card.first_line, "line {line}: capacitor card is continued over several lines");
        let tokens: Vec<&str> = card.text.split_whitespace().collect();
        ensure!(tokens.len() == 4, "line {line}: capacitor card '{}' is not name, two nodes and a value", card.text);
        let farads = femtofarads(tokens[3]).with_context(|| format!("line {line}: '{}'", card.text))?;
        let (first, second) = if tokens[1] <= tokens[2] { (tokens[1], tokens[2]) } else { (tokens[2], tokens[1]) };
        slots.push(card.first_line);
        capacitors.push((first.to_string(), second.to_string(), farads, tokens[3].to_string()));
    }
    capacitors.sort_by(|a, b| (&a.0, &a.1).cmp(&(&b.0, &b.1)).then(a.2.total_cmp(&b.2)).then(a.3.cmp(&b.3)));

    let mut lines: Vec<String> = netlist.lines().map(str::to_string).collect();
    for (number, (slot, (first, second, _, value))) in slots.iter().zip(&capacitors).enumerate() {
        lines[*slot] = format!("C{number} {first} {second} {value}");
    }
    let mut text = lines.join("\n");
    if netlist.ends_with('\n') {
        text.push('\n');
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::extract::case;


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

    // CANONICAL ORDER

    #[test]
    fn capacitors_sort_and_renumber_in_place() {
        let one = ".subckt demo A Y VNB\nX0 Y A VNB nfet\nC0 Y A 0.2f\nR0 Y Y.n1 3.5\nC1 VNB A 0.1f\nC2 A VNB 0.05f\n.ends\n";
        let two = ".subckt demo A Y VNB\nX0 Y A VNB nfet\nC7 A VNB 0.05f\nR0 Y Y.n1 3.5\nC3 A Y 0.2f\nC5 A VNB 0.1f\n.ends\n";
        let expected = ".subckt demo A Y VNB\nX0 Y A VNB nfet\nC0 A VNB 0.05f\nR0 Y Y.n1 3.5\nC1 A VNB 0.1f\nC2 A Y 0.2f\n.ends\n";
        assert_eq!(canonical_order(one).unwrap(), expected);
        assert_eq!(canonical_order(two).unwrap(), expected);
        assert_eq!(canonical_order(expected).unwrap(), expected);
    }

    #[test]
    fn equal_nodes_order_by_value_not_text() {
        let text = "C0 A B 2e-15\nC1 A B 0.3f\nC2 B A 1f\n";
        assert_eq!(canonical_order(text).unwrap(), "C0 A B 0.3f\nC1 A B 1f\nC2 A B 2e-15\n");
    }

    #[test]
    fn garbled_capacitor_stops_the_ordering() {
        for card in ["C0 A B", "C0 A B 1x", "C0 A B 1f m=2", "C0 A B\n+ 1f"] {
            let text = format!(".subckt demo A B\n{card}\n.ends\n");
            assert!(canonical_order(&text).is_err(), "{card}");
        }
    }

    #[test]
    fn subckt_text_runs_to_its_ends() {
        let text = ".subckt a X\nR1 X 0 1\n.ends\n.subckt demo A Y\n+ VNB\nX0 Y A VNB nfet\n.ends demo\n.subckt b Z\n.ends\n";
        assert_eq!(subckt_text(text, "demo").unwrap(), ".subckt demo A Y\n+ VNB\nX0 Y A VNB nfet\n.ends demo\n");
        assert!(subckt_text(".subckt demo A\nX0 A nfet\n", "demo").is_err());
        assert!(subckt_text(".subckt demo A\n.subckt inner B\n.ends\n.ends\n", "demo").is_err());
        assert!(subckt_text(text, "nokit_cell").is_err());
    }
}
