use anyhow::{Context, Result, bail};
use std::path::Path;

/// One row of `signoff/pending`: a key and its reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

/// Accuracy gates: the sign-off's reference and arcs checks, and our own gates on the kit
/// median, unseen points and timed paths. None may stand on the pending list.
const ACCURACY_GATES: [&str; 5] = ["reference", "arcs", "kit-median", "unseen-points", "timed-paths"];

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows: Vec<Row> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = line.split_once(char::is_whitespace) else {
            bail!("line {}: row '{line}' has no reason", number + 1);
        };
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("line {}: row '{key}' has no reason", number + 1);
        }
        if key.split(':').any(|part| part.is_empty()) || !key.contains(':') {
            bail!("line {}: key '{key}' is not of the form PART:ITEM", number + 1);
        }
        if rows.iter().any(|row| row.key == key) {
            bail!("line {}: key '{key}' is listed twice", number + 1);
        }
        if key.split(':').skip(1).any(|part| ACCURACY_GATES.contains(&part)) {
            bail!("line {}: '{key}' is an accuracy gate, which can never be pending", number + 1);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text).with_context(|| format!("in {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_are_read() {
        let rows = parse("# open items\nitem3:wires  the wire stage is not built\n\nfault:spef-kilohm  needs the SPEF writer\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].key, "fault:spef-kilohm");
        assert_eq!(rows[1].reason, "needs the SPEF writer");
    }

    #[test]
    fn row_without_reason_fails() {
        assert!(parse("item3:wires\n").is_err());
        assert!(parse("item3:wires   \n").is_err());
    }

    #[test]
    fn garbled_key_fails() {
        assert!(parse("wires not built\n").is_err());
        assert!(parse("item3::wires not built\n").is_err());
    }

    #[test]
    fn duplicate_key_fails() {
        assert!(parse("item3:wires a\nitem3:wires b\n").is_err());
    }

    #[test]
    fn accuracy_gate_cannot_be_pending() {
        assert!(parse("sample:reference median is 11 %\n").is_err());
        assert!(parse("sample:arcs:sky130_fd_sc_hd__a221oi_2/tt_025C_1v80/delay/A1-Y/fall 6 %\n").is_err());
        assert!(parse("item3:unseen-points pi model misses\n").is_err());
        assert!(parse("item5:timed-paths depth 12 misses\n").is_err());
        assert!(parse("item1:kit-median a221oi_2 at 12 %\n").is_err());
        assert!(parse("reference:wires a part named like a gate is not a gate\n").is_ok());
    }
}

/// A test case that misses stays in as a listed miss. While it misses, signoff/pending must hold
/// its row, and once it passes, the row must go.
#[cfg(test)]
pub fn check_listed_miss(key: &str, passed: bool, figure: &str) {
    let rows = read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
    let listed = rows.iter().any(|row| row.key == key);
    match (passed, listed) {
        (true, true) => panic!("{key} passes now ({figure}), so its row must leave signoff/pending"),
        (false, false) => panic!("{key} misses ({figure}) and has no row in signoff/pending"),
        (false, true) => println!("listed miss {key}: {figure}"),
        (true, false) => {}
    }
}
