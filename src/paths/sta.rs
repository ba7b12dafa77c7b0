use super::netlist::{INPUT, OUTPUT};
use crate::char::Edge;
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::path::Path;

/// OpenSTA times the path from the input port to the path end, rising and then falling, with
/// every input pin and its slew in the report.
pub fn script(liberty: &Path, top: &str, spef: bool, input_slew: f64, end_load: f64, side_load: f64, side_ports: &[String]) -> String {
    let mut lines = vec![format!("read_liberty {}", liberty.display()), format!("read_verilog {top}.v"), format!("link_design {top}")];
    if spef {
        lines.push(format!("read_spef {top}.spef"));
    }
    lines.push(format!("set_input_transition {input_slew} [get_ports {INPUT}]"));
    lines.push(format!("set_load {end_load} [get_ports {OUTPUT}]"));
    if !side_ports.is_empty() {
        lines.push(format!("set_load {side_load} [get_ports {{{}}}]", side_ports.join(" ")));
    }
    for start in ["rise", "fall"] {
        lines.push(format!("report_checks -unconstrained -{start}_from [get_ports {INPUT}] -to [get_ports {OUTPUT}] -fields {{input_pins slew}} -digits 6"));
    }
    lines.push("exit".to_string());
    lines.join("\n") + "\n"
}

/// The arrival of every pin of one timed path, in library time units, by pin name (`u3/A`, or
/// the port name).
#[derive(Debug, Clone, PartialEq)]
pub struct Arrivals {
    pub start: Edge,
    pub pins: BTreeMap<String, f64>,
}

/// The two reports of `script`, the rising start first. A warning or error of OpenSTA, a report
/// that is missing or does not start at the input port with its edge, a pin listed twice and a
/// line that cannot be read all fail.
pub fn parse(text: &str) -> Result<[Arrivals; 2]> {
    if let Some(line) = text.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("warning") || lower.contains("error")
    }) {
        bail!("OpenSTA complained: {}", line.trim());
    }
    let reports: Vec<&str> = text.split("Startpoint:").skip(1).collect();
    ensure!(reports.len() == 2, "OpenSTA printed {} path reports, not 2", reports.len());
    let mut parsed = Vec::new();
    for (report, start) in reports.iter().zip([Edge::Rise, Edge::Fall]) {
        let mut pins = BTreeMap::new();
        let mut first = None;
        for line in report.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(at) = words.iter().position(|word| *word == "^" || *word == "v") else { continue };
            if words[at + 1..] == ["input", "external", "delay"] {
                continue;
            }
            ensure!(at >= 2 && words.len() > at + 1, "'{}' has no delay and time before its edge and no pin after it", line.trim());
            let time: f64 = words[at - 1].parse().with_context(|| format!("no arrival time in '{}'", line.trim()))?;
            let edge = if words[at] == "^" { Edge::Rise } else { Edge::Fall };
            let pin = words[at + 1].to_string();
            first.get_or_insert((pin.clone(), edge));
            if pins.insert(pin.clone(), time).is_some() {
                bail!("pin {pin} is listed twice in one path report");
            }
        }
        ensure!(first == Some((INPUT.to_string(), start)), "a path report starts at {first:?}, not at the {} edge of port {INPUT}", start.word());
        ensure!(pins.contains_key(OUTPUT), "a path report does not reach port {OUTPUT}");
        parsed.push(Arrivals { start, pins });
    }
    let [rise, fall]: [Arrivals; 2] = parsed.try_into().unwrap();
    Ok([rise, fall])
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = "\
Startpoint: in (input port)
Endpoint: out (output port)
Path Group: (none)
Path Type: max

     Slew      Delay       Time   Description
-----------------------------------------------------------------------------
            0.000000   0.000000 ^ input external delay
 0.100000   0.000000   0.000000 ^ in (in)
 0.100000   0.000000   0.000000 ^ u0/A (sky130_fd_sc_hd__clkinv_8)
 0.050000   0.040000   0.040000 v u0/Y (sky130_fd_sc_hd__clkinv_8)
 0.050000   0.000000   0.040000 v u1/A (sky130_fd_sc_hd__clkinv_8)
 0.030000   0.050000   0.090000 ^ out (out)
                       0.090000   data arrival time
Startpoint: in (input port)
Endpoint: out (output port)
            0.000000   0.000000 v input external delay
 0.100000   0.000000   0.000000 v in (in)
 0.100000   0.000000   0.000000 v u0/A (sky130_fd_sc_hd__clkinv_8)
 0.060000   0.030000   0.030000 ^ u0/Y (sky130_fd_sc_hd__clkinv_8)
 0.060000   0.000000   0.030000 ^ u1/A (sky130_fd_sc_hd__clkinv_8)
 0.040000   0.070000   0.100000 v out (out)
";

    #[test]
    fn arrivals_of_both_start_edges() {
        let [rise, fall] = parse(REPORT).unwrap();
        assert_eq!(rise.start, Edge::Rise);
        assert_eq!(rise.pins["u1/A"], 0.04);
        assert_eq!(rise.pins["out"], 0.09);
        assert_eq!(fall.pins["u1/A"], 0.03);
        assert_eq!(fall.pins["out"], 0.1);
    }

    #[test]
    fn a_warning_a_missing_report_or_a_garbled_line_fails() {
        assert!(parse(&format!("Warning: path.spef line 4, net n9 not found.\n{REPORT}")).is_err());
        let first: String = REPORT.split_inclusive('\n').take(13).collect();
        assert!(parse(&first).is_err());
        assert!(parse(&REPORT.replace("0.090000 ^ out", "0.09x ^ out")).is_err());
        assert!(parse(&REPORT.replace("^ u1/A (sky130_fd_sc_hd__clkinv_8)", "^")).is_err());
        assert!(parse(&REPORT.replace(" 0.100000   0.000000   0.000000 ^ u0/A", "0.000000 ^ u0/A")).is_err());
        // the reports in the wrong order, or a path that misses the end
        let swapped = REPORT.replace(" ^ in (in)", " # in (in)").replace(" v in (in)", " ^ in (in)").replace(" # in (in)", " v in (in)");
        assert!(parse(&swapped).is_err());
        assert!(parse(&REPORT.replace("v out (out)", "v u2/A (x)")).is_err());
        let twice = REPORT.replacen(" 0.030000   0.050000   0.090000 ^ out (out)", " 0.050000   0.000000   0.040000 v u1/A (c)\n 0.030000   0.050000   0.090000 ^ out (out)", 1);
        assert!(parse(&twice).is_err());
    }

    #[test]
    fn script_loads_the_end_and_every_side_port() {
        let text = script(Path::new("/lib/sard.lib"), "fanout", true, 0.1, 0.0005, 0.005, &["y1_1".into(), "y1_2".into()]);
        assert!(text.contains("\nread_spef fanout.spef\n"), "{text}");
        assert!(text.contains("\nset_load 0.005 [get_ports {y1_1 y1_2}]\n"), "{text}");
        assert!(text.contains("\nset_load 0.0005 [get_ports out]\n"), "{text}");
        assert!(text.contains("-fall_from [get_ports in] -to [get_ports out]"), "{text}");
        let bare = script(Path::new("/lib/sard.lib"), "chain", false, 0.1, 0.0005, 0.0, &[]);
        assert!(!bare.contains("get_ports {") && !bare.contains("read_spef"), "{bare}");
    }
}
