use super::depth::Depths;
use anyhow::{Result, bail};
use std::fmt::Write;

/// The depths a derate is given for; a deeper instance or net takes the value at the last one.
pub const DEPTHS: usize = 16;

/// Early and late derate factors at depths 1 to `DEPTHS`, each indexed by depth - 1.
#[derive(Debug, Clone, PartialEq)]
pub struct Derates {
    pub early: Vec<f64>,
    pub late: Vec<f64>,
}

impl Derates {
    /// The same early and late factor at every depth.
    #[cfg(test)]
    pub fn flat(early: f64, late: f64) -> Derates {
        Derates { early: vec![early; DEPTHS], late: vec![late; DEPTHS] }
    }

    /// Early and late factors at `depth` (1 or more); past `DEPTHS` the values at `DEPTHS`.
    pub fn at(&self, depth: usize) -> Result<(f64, f64)> {
        self.check()?;
        if depth == 0 {
            bail!("depth 0 has no derate: a depth counts at least one stage");
        }
        let index = depth.min(DEPTHS) - 1;
        Ok((self.early[index], self.late[index]))
    }

    /// `DEPTHS` early and `DEPTHS` late factors, each finite and above zero.
    pub fn check(&self) -> Result<()> {
        for (side, values) in [("early", &self.early), ("late", &self.late)] {
            if values.len() != DEPTHS {
                bail!("{} {side} derates where depths 1 to {DEPTHS} need {DEPTHS}", values.len());
            }
            if let Some((index, value)) = values.iter().enumerate().find(|(_, value)| !(value.is_finite() && **value > 0.0)) {
                bail!("the {side} derate at depth {} is {value}, not a positive number", index + 1);
            }
        }
        Ok(())
    }
}

/// The Tcl script of derates: for each instance `set_timing_derate -early -cell_delay V
/// [get_cells {X}]` and the same with `-late`, and for each net `-net_delay` on `[get_nets {N}]`,
/// each option in a command of its own, V being the factor at the depth of the instance or net.
/// OpenSTA 3.1 applies `-net_delay` given on instances to their cell delays and refuses
/// `-cell_delay` and `-net_delay` together on instances, hence the separate commands on cells and
/// on nets. Instances and nets go in name order; values are written to nine significant digits.
/// A name holding a brace, a space or a backslash, which a Tcl brace word cannot hold as it is,
/// fails, as do derates that `Derates::check` refuses. The first line names the library that the
/// derates were fitted on, because they hold only for timing on it.
pub fn derate_script(depths: &Depths, derates: &Derates, library: &str) -> Result<String> {
    derates.check()?;
    let mut text = format!("# AOCV derates by depth, written by sard for timing on the Liberty {library}\n");
    for (kind, option, getter, members) in [("cells", "-cell_delay", "get_cells", &depths.instances), ("nets", "-net_delay", "get_nets", &depths.nets)] {
        writeln!(text, "# {kind}").unwrap();
        for (name, depth) in members {
            if name.is_empty() || name.contains(|c: char| c == '{' || c == '}' || c == '\\' || c.is_whitespace()) {
                bail!("the name '{name}' cannot be written in a Tcl brace word");
            }
            let (early, late) = derates.at(*depth)?;
            writeln!(text, "set_timing_derate -early {option} {} [{getter} {{{name}}}]", number(early)).unwrap();
            writeln!(text, "set_timing_derate -late {option} {} [{getter} {{{name}}}]", number(late)).unwrap();
        }
    }
    Ok(text)
}

/// Nine significant digits, without an exponent and without trailing zeros.
fn number(value: f64) -> String {
    let rounded: f64 = format!("{value:.8e}").parse().unwrap();
    format!("{rounded}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn derates() -> Derates {
        Derates { early: (1..=DEPTHS).map(|depth| 1.0 - depth as f64 / 100.0).collect(), late: (1..=DEPTHS).map(|depth| 1.0 + depth as f64 / 100.0).collect() }
    }

    fn depths() -> Depths {
        Depths {
            instances: BTreeMap::from([("c1".to_string(), 3), ("f17".to_string(), 17), ("f2".to_string(), 16)]),
            nets: BTreeMap::from([("cn1".to_string(), 3), ("fn9".to_string(), 1)]),
        }
    }

    #[test]
    fn each_instance_and_net_by_its_depth() {
        let text = derate_script(&depths(), &derates(), "sard_tt_025C_1v80_ramp").unwrap();
        assert!(text.starts_with("# AOCV derates by depth, written by sard for timing on the Liberty sard_tt_025C_1v80_ramp\n"), "{text}");
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with('#')).collect();
        assert_eq!(
            lines,
            [
                "set_timing_derate -early -cell_delay 0.97 [get_cells {c1}]",
                "set_timing_derate -late -cell_delay 1.03 [get_cells {c1}]",
                "set_timing_derate -early -cell_delay 0.84 [get_cells {f17}]",
                "set_timing_derate -late -cell_delay 1.16 [get_cells {f17}]",
                "set_timing_derate -early -cell_delay 0.84 [get_cells {f2}]",
                "set_timing_derate -late -cell_delay 1.16 [get_cells {f2}]",
                "set_timing_derate -early -net_delay 0.97 [get_nets {cn1}]",
                "set_timing_derate -late -net_delay 1.03 [get_nets {cn1}]",
                "set_timing_derate -early -net_delay 0.99 [get_nets {fn9}]",
                "set_timing_derate -late -net_delay 1.01 [get_nets {fn9}]",
            ]
        );
    }

    #[test]
    fn depths_past_the_last_take_its_value() {
        let derates = derates();
        assert_eq!(derates.at(1).unwrap(), (0.99, 1.01));
        assert_eq!(derates.at(15).unwrap(), (0.85, 1.15));
        assert_eq!(derates.at(16).unwrap(), (0.84, 1.16));
        assert_eq!(derates.at(17).unwrap(), (0.84, 1.16));
        assert!(derates.at(0).is_err());
    }

    #[test]
    fn garbled_derates_and_names_fail() {
        let fails = |change: &dyn Fn(&mut Derates), why: &str| {
            let mut derates = derates();
            change(&mut derates);
            assert!(derate_script(&depths(), &derates, "sard_tt_025C_1v80_ramp").is_err(), "{why}");
        };
        fails(&|derates| { derates.early.pop(); }, "15 early values");
        fails(&|derates| derates.late.push(1.2), "17 late values");
        fails(&|derates| derates.late[4] = f64::NAN, "NaN");
        fails(&|derates| derates.early[0] = 0.0, "zero");
        fails(&|derates| derates.early[0] = -0.9, "negative");
        fails(&|derates| derates.late[15] = f64::INFINITY, "infinite");
        assert!(derate_script(&depths(), &Derates::flat(0.9, 1.1), "sard_tt_025C_1v80_ramp").is_ok());
        for name in ["a b", "a}", "a{b", "a\\b", ""] {
            let mut depths = depths();
            depths.nets.insert(name.into(), 2);
            assert!(derate_script(&depths, &derates(), "sard_tt_025C_1v80_ramp").is_err(), "net '{name}'");
        }
    }
}
