use anyhow::{Result, ensure};
use std::fmt::Write;

/// A flat gate-level netlist: ports are nets of the same name, and each instance pin is joined
/// to one net.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Netlist {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// input pin and its net
    pub inputs: Vec<(String, String)>,
    /// output pin and its net; an output pin joined to no net has `None`
    pub outputs: Vec<(String, Option<String>)>,
}

/// Nets that tie an input pin to a constant level.
pub const LOW: &str = "1'b0";
pub const HIGH: &str = "1'b1";

/// Structural Verilog of a netlist: one module, its ports, a wire for every other net, and an
/// instance for each with its pins by name, a pin joined to no net left open and an input pin
/// tied to a constant by `LOW` or `HIGH`. A name that is not a plain Verilog identifier fails.
pub fn write(netlist: &Netlist, top: &str) -> Result<String> {
    let plain = |name: &str| -> Result<()> {
        let mut chars = name.chars();
        let first = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
        ensure!(first && chars.all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$'), "'{name}' is not a plain Verilog identifier");
        Ok(())
    };
    plain(top)?;
    let ports: Vec<&String> = netlist.inputs.iter().chain(&netlist.outputs).collect();
    let mut wires: Vec<&String> = Vec::new();
    for instance in &netlist.instances {
        plain(&instance.name)?;
        plain(&instance.cell)?;
        ensure!(
            !instance.outputs.iter().any(|(_, net)| net.as_deref().is_some_and(|net| net == LOW || net == HIGH)),
            "an output pin of {} is joined to a constant",
            instance.name
        );
        let nets = instance.inputs.iter().map(|(pin, net)| (pin, Some(net))).chain(instance.outputs.iter().map(|(pin, net)| (pin, net.as_ref())));
        for (pin, net) in nets {
            plain(pin)?;
            if let Some(net) = net {
                if net == LOW || net == HIGH {
                    continue;
                }
                plain(net)?;
                if !ports.contains(&net) && !wires.contains(&net) {
                    wires.push(net);
                }
            }
        }
    }
    for port in &ports {
        plain(port)?;
    }
    let names = |list: &[&String]| list.iter().map(|name| name.as_str()).collect::<Vec<_>>().join(", ");
    let mut text = String::new();
    writeln!(text, "module {top} ({});", names(&ports)).unwrap();
    for input in &netlist.inputs {
        writeln!(text, "  input {input};").unwrap();
    }
    for output in &netlist.outputs {
        writeln!(text, "  output {output};").unwrap();
    }
    for wire in &wires {
        writeln!(text, "  wire {wire};").unwrap();
    }
    for instance in &netlist.instances {
        let pins: Vec<String> = instance
            .inputs
            .iter()
            .map(|(pin, net)| format!(".{pin}({net})"))
            .chain(instance.outputs.iter().map(|(pin, net)| format!(".{pin}({})", net.as_deref().unwrap_or(""))))
            .collect();
        writeln!(text, "  {} {} ({});", instance.cell, instance.name, pins.join(", ")).unwrap();
    }
    writeln!(text, "endmodule").unwrap();
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair() -> Netlist {
        let inverter = |name: &str, input: &str, output: Option<&str>| Instance {
            name: name.into(),
            cell: "sky130_fd_sc_hd__clkinv_8".into(),
            inputs: vec![("A".into(), input.into())],
            outputs: vec![("Y".into(), output.map(String::from))],
        };
        Netlist { inputs: vec!["in".into()], outputs: vec!["out".into()], instances: vec![inverter("u1", "in", Some("n1")), inverter("u2", "n1", Some("out")), inverter("u3", "n1", None)] }
    }

    #[test]
    fn ports_wires_and_open_pins() {
        let text = write(&pair(), "pair").unwrap();
        assert_eq!(
            text,
            "module pair (in, out);\n  input in;\n  output out;\n  wire n1;\n  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));\n  \
             sky130_fd_sc_hd__clkinv_8 u2 (.A(n1), .Y(out));\n  sky130_fd_sc_hd__clkinv_8 u3 (.A(n1), .Y());\nendmodule\n"
        );
    }

    #[test]
    fn inputs_tied_to_constants_are_no_wires() {
        let mut netlist = pair();
        netlist.instances[1].inputs.push(("B".into(), HIGH.into()));
        netlist.instances[2].inputs.push(("B".into(), LOW.into()));
        let text = write(&netlist, "pair").unwrap();
        assert!(text.contains("u2 (.A(n1), .B(1'b1), .Y(out));"), "{text}");
        assert!(text.contains("u3 (.A(n1), .B(1'b0), .Y());"), "{text}");
        assert_eq!(text.matches("  wire ").count(), 1);
        netlist.instances[0].outputs[0].1 = Some(LOW.into());
        assert!(write(&netlist, "pair").is_err());
    }

    #[test]
    fn a_name_that_is_no_plain_identifier_fails() {
        assert!(write(&pair(), "1pair").is_err());
        let mut netlist = pair();
        netlist.instances[1].name = "u 2".into();
        assert!(write(&netlist, "pair").is_err());
        let mut netlist = pair();
        netlist.instances[0].outputs[0].1 = Some("n1[0]".into());
        assert!(write(&netlist, "pair").is_err());
    }
}
