use anyhow::{Context, Result, bail};
use std::path::Path;

/// An OpenSTA script that times a driver, the wire and a receiver from the input port, rising and
/// then falling, so the receiver pin's delay column is the wire delay of each edge.
pub fn wire_delay_script(liberty: &Path, verilog: &Path, spef: &Path, top: &str, input_slew_ns: f64) -> String {
    [
        format!("read_liberty {}", liberty.display()),
        format!("read_verilog {}", verilog.display()),
        format!("link_design {top}"),
        format!("read_spef {}", spef.display()),
        format!("set_input_transition {input_slew_ns} [get_ports in]"),
        "report_checks -unconstrained -fields {input_pins slew} -digits 6 -rise_from [get_ports in]".to_string(),
        "report_checks -unconstrained -fields {input_pins slew} -digits 6 -fall_from [get_ports in]".to_string(),
        "exit".to_string(),
    ]
    .join("\n")
        + "\n"
}

/// The two cells and the wire between them as a Verilog netlist, the driver's side inputs tied
/// to constants.
pub fn wire_verilog(
    top: &str,
    driver_cell: &str,
    driver_in: &str,
    driver_out: &str,
    sides: &std::collections::BTreeMap<String, bool>,
    receiver_cell: &str,
    net: &str,
) -> String {
    let tied: String = sides.iter().map(|(pin, high)| format!(", .{pin}(1'b{})", if *high { 1 } else { 0 })).collect();
    format!(
        "module {top} (in, out);\n  input in;\n  output out;\n  wire {net};\n  {driver_cell} u1 (.{driver_in}(in){tied}, .{driver_out}({net}));\n  \
         {receiver_cell} u2 (.A({net}), .Y(out));\nendmodule\n"
    )
}

/// Delays (ns) of the falling and the rising wire edge at the receiver pin, read from its line of
/// the two reports: the wire delay (the delay column) and the arrival from the input port (the
/// time column). Any warning or error of OpenSTA fails.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StaDelays {
    pub wire: (f64, f64),
    pub arrival: (f64, f64),
}

pub fn parse_wire_delays(report: &str, receiver_pin: &str) -> Result<StaDelays> {
    if let Some(line) = report.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("warning") || lower.contains("error")
    }) {
        bail!("OpenSTA complained: {}", line.trim());
    }
    let mut falling = None;
    let mut rising = None;
    for line in report.lines().filter(|line| line.split_whitespace().any(|word| word == receiver_pin)) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let edge_at = words.iter().position(|word| *word == "^" || *word == "v").with_context(|| format!("no edge on '{}'", line.trim()))?;
        if edge_at < 3 {
            bail!("'{}' has no slew, delay and time before its edge", line.trim());
        }
        let number = |word: &str| -> Result<f64> { word.parse().with_context(|| format!("no number in '{}'", line.trim())) };
        let pair = (number(words[edge_at - 2])?, number(words[edge_at - 1])?);
        let slot = if words[edge_at] == "v" { &mut falling } else { &mut rising };
        if slot.replace(pair).is_some() {
            bail!("the reports hold two {} edges at {receiver_pin}", words[edge_at]);
        }
    }
    match (falling, rising) {
        (Some(falling), Some(rising)) => Ok(StaDelays { wire: (falling.0, rising.0), arrival: (falling.1, rising.1) }),
        _ => bail!("the reports lack a falling or a rising edge at {receiver_pin}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = "\
      Slew      Delay       Time   Description
-------------------------------------------------------------------------
   0.10000    0.00000    0.00000 ^ u1/A (sky130_fd_sc_hd__clkinv_8)
   0.27639    0.16124    0.16124 v u1/Y (sky130_fd_sc_hd__clkinv_8)
   0.46359    0.19211    0.35335 v u2/A (sky130_fd_sc_hd__clkinv_8)
   0.06290    0.09688    0.45023 ^ u2/Y (sky130_fd_sc_hd__clkinv_8)
      Slew      Delay       Time   Description
   0.10000    0.00000    0.00000 v u1/A (sky130_fd_sc_hd__clkinv_8)
   0.30000    0.14000    0.14000 ^ u1/Y (sky130_fd_sc_hd__clkinv_8)
   0.50000    0.21000    0.35000 ^ u2/A (sky130_fd_sc_hd__clkinv_8)
";

    #[test]
    fn receiver_delays_of_both_edges() {
        let delays = parse_wire_delays(REPORT, "u2/A").unwrap();
        assert_eq!(delays.wire, (0.19211, 0.21));
        assert_eq!(delays.arrival, (0.35335, 0.35));
    }

    #[test]
    fn a_missing_edge_or_a_warning_fails() {
        let one_edge: String = REPORT.lines().take(6).collect::<Vec<_>>().join("\n");
        assert!(parse_wire_delays(&one_edge, "u2/A").is_err());
        assert!(parse_wire_delays(&format!("Warning: demo.spef line 3, unknown\n{REPORT}"), "u2/A").is_err());
        assert!(parse_wire_delays(&REPORT.replace("0.19211", "x"), "u2/A").is_err());
        assert!(parse_wire_delays(REPORT, "u3/A").is_err());
        let twice = format!("{REPORT}   0.50000    0.22000    0.35000 ^ u2/A (sky130_fd_sc_hd__clkinv_8)\n");
        assert!(parse_wire_delays(&twice, "u2/A").is_err());
    }

    #[test]
    fn netlist_of_the_two_cells() {
        let sides = std::collections::BTreeMap::from([("A2".to_string(), true), ("C1".to_string(), false)]);
        let text = wire_verilog("wire_demo", "sky130_fd_sc_hd__a221oi_2", "A1", "Y", &sides, "sky130_fd_sc_hd__clkinv_8", "w");
        assert!(text.contains("sky130_fd_sc_hd__a221oi_2 u1 (.A1(in), .A2(1'b1), .C1(1'b0), .Y(w));"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__clkinv_8 u2 (.A(w), .Y(out));"));
    }
}
