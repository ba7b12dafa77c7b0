use super::ladder::check;
use super::network::{Network, Pin};
use anyhow::{Context, Result, bail};
use std::collections::VecDeque;
use std::fmt::Write;

/// IEEE 1481 SPEF of one net: the header with *R_UNIT 1 OHM, *C_UNIT 1 FF, *T_UNIT 1 NS and
/// *L_UNIT 1 HENRY, a *NAME_MAP, *PORTS if the net has ports, and one *D_NET with its total
/// capacitance. *CONN names the driver (*I inst:pin O) and the receivers (*I inst:pin I), each
/// with its cell from `cells` (instance, cell) under *D. *CAP lists the grounded capacitors and
/// the coupling capacitors, which stay coupling, and *RES the resistors. Values are written in
/// ohms and femtofarads to nine significant digits.
///
/// *DATE is the fixed string "none", so two runs write the same file. Pin nodes take the pin's
/// name and the other nodes are numbered `net:1`, `net:2` ... in node order. A pin with an empty
/// instance is a port of the design: a driving port is an input (I) and a receiving port an
/// output (O). The other node of a coupling capacitor is written as the network holds it, already
/// in SPEF form (`inst:pin`, `net:k` or a port). A network without a driver or receiver pin
/// fails, as do two pins on one node, a node that no resistor path joins to the driver, and an
/// instance that `cells` does not name.
pub fn write(network: &Network, design: &str, cells: &[(String, String)]) -> Result<String> {
    write_nets(std::slice::from_ref(network), design, cells)
}

/// Several nets in one SPEF, as `write` writes one: one header, one *NAME_MAP that names each
/// net and then the instances and ports of its pins not named before, the *PORTS of every net,
/// and a *D_NET for each net in the order given. Two networks with one net name fail, as does an
/// empty list, and each net fails as in `write`.
pub fn write_nets(networks: &[Network], design: &str, cells: &[(String, String)]) -> Result<String> {
    if networks.is_empty() {
        bail!("no net to write");
    }
    if design.is_empty() || design.contains('"') {
        bail!("design name '{design}' cannot be written as a SPEF string");
    }
    let mut all_pins: Vec<Vec<&Pin>> = Vec::new();
    for (index, network) in networks.iter().enumerate() {
        if networks[..index].iter().any(|other| other.net == network.net) {
            bail!("net {} is given twice", network.net);
        }
        all_pins.push(checked_pins(network)?);
    }

    // NAME MAP
    let mut names: Vec<String> = Vec::new();
    for (network, pins) in networks.iter().zip(&all_pins) {
        if !names.contains(&network.net) {
            names.push(network.net.clone());
        }
        for pin in pins {
            let name = if pin.instance.is_empty() { &pin.pin } else { &pin.instance };
            if !names.contains(name) {
                names.push(name.clone());
            }
        }
    }
    let mapped = |name: &str| format!("*{}", names.iter().position(|known| known == name).unwrap() + 1);
    let pin_name = |pin: &Pin| {
        if pin.instance.is_empty() { mapped(&pin.pin) } else { format!("{}:{}", mapped(&pin.instance), escape(&pin.pin)) }
    };

    // HEADER
    let mut text = String::new();
    writeln!(text, "*SPEF \"IEEE 1481-1998\"").unwrap();
    writeln!(text, "*DESIGN \"{design}\"").unwrap();
    writeln!(text, "*DATE \"none\"").unwrap();
    writeln!(text, "*VENDOR \"sard\"").unwrap();
    writeln!(text, "*PROGRAM \"sard\"").unwrap();
    writeln!(text, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION")).unwrap();
    writeln!(text, "*DESIGN_FLOW \"PIN_CAP NONE\"").unwrap();
    writeln!(text, "*DIVIDER /").unwrap();
    writeln!(text, "*DELIMITER :").unwrap();
    writeln!(text, "*BUS_DELIMITER [ ]").unwrap();
    writeln!(text, "*T_UNIT 1 NS").unwrap();
    writeln!(text, "*C_UNIT 1 FF").unwrap();
    writeln!(text, "*R_UNIT 1 OHM").unwrap();
    writeln!(text, "*L_UNIT 1 HENRY").unwrap();

    writeln!(text, "\n*NAME_MAP").unwrap();
    for (index, name) in names.iter().enumerate() {
        writeln!(text, "*{} {}", index + 1, escape(name)).unwrap();
    }

    let ports: Vec<(&Pin, &str)> = all_pins
        .iter()
        .flat_map(|pins| pins.iter().enumerate().filter(|(_, pin)| pin.instance.is_empty()).map(|(index, pin)| (*pin, if index == 0 { "I" } else { "O" })))
        .collect();
    if !ports.is_empty() {
        writeln!(text, "\n*PORTS").unwrap();
        for (pin, direction) in &ports {
            writeln!(text, "{} {direction}", pin_name(pin)).unwrap();
        }
    }

    for (network, pins) in networks.iter().zip(&all_pins) {
        write_net(&mut text, network, pins, &mapped, &pin_name, cells)?;
    }
    Ok(text)
}

/// The driver and then the receivers of a network that `write` can write.
fn checked_pins(network: &Network) -> Result<Vec<&Pin>> {
    check(network)?;
    let net = &network.net;
    if net.is_empty() {
        bail!("the network has no net name");
    }
    let driver = network.driver.as_ref().with_context(|| format!("net {net} has no driver pin"))?;
    if network.receivers.is_empty() {
        bail!("net {net} has no receiver pin");
    }
    if !driver.instance.is_empty() && !driver.output {
        bail!("net {net}: driver {}:{} is not an output pin", driver.instance, driver.pin);
    }
    if let Some(receiver) = network.receivers.iter().find(|receiver| !receiver.instance.is_empty() && receiver.output) {
        bail!("net {net}: receiver {}:{} is an output pin", receiver.instance, receiver.pin);
    }
    let pins: Vec<&Pin> = std::iter::once(driver).chain(&network.receivers).collect();
    for (index, pin) in pins.iter().enumerate() {
        if let Some(other) = pins[..index].iter().find(|other| other.node == pin.node) {
            bail!("net {net}: pins {} and {} share node {}", pin_label(other), pin_label(pin), network.nodes[pin.node]);
        }
    }
    Ok(pins)
}

/// The *D_NET section of one net.
fn write_net(
    text: &mut String,
    network: &Network,
    pins: &[&Pin],
    mapped: &dyn Fn(&str) -> String,
    pin_name: &dyn Fn(&Pin) -> String,
    cells: &[(String, String)],
) -> Result<()> {
    let net = &network.net;
    let cell_of = |instance: &str| -> Result<&str> {
        let mut named = cells.iter().filter(|(name, _)| name == instance).map(|(_, cell)| cell.as_str());
        let cell = named.next().with_context(|| format!("net {net}: no cell is given for instance {instance}"))?;
        if let Some(other) = named.find(|other| *other != cell) {
            bail!("net {net}: instance {instance} is given as both {cell} and {other}");
        }
        Ok(cell)
    };

    // NODES IN USE
    let count = network.nodes.len();
    let mut used = vec![false; count];
    for pin in pins {
        used[pin.node] = true;
    }
    for resistor in &network.resistors {
        used[resistor.a] = true;
        used[resistor.b] = true;
    }
    for node in network.grounded.iter().map(|(node, _)| *node).chain(network.coupling.iter().map(|(node, _, _)| *node)) {
        used[node] = true;
    }
    let reached = reached_from(network, pins[0].node);
    if let Some(node) = (0..count).find(|node| used[*node] && !reached[*node]) {
        bail!("net {net}: no resistor path joins node {} to the driver", network.nodes[node]);
    }
    let mut node_names: Vec<String> = vec![String::new(); count];
    for pin in pins {
        node_names[pin.node] = pin_name(pin);
    }
    let mut inner = 0;
    for node in 0..count {
        if used[node] && node_names[node].is_empty() {
            inner += 1;
            node_names[node] = format!("{}:{inner}", mapped(net));
        }
    }

    // NET
    writeln!(text, "\n*D_NET {} {}", mapped(net), number(network.total_capacitance() * 1e15)).unwrap();
    writeln!(text, "*CONN").unwrap();
    for (index, pin) in pins.iter().enumerate() {
        if pin.instance.is_empty() {
            writeln!(text, "*P {} {}", pin_name(pin), if index == 0 { "I" } else { "O" }).unwrap();
        } else {
            let direction = if index == 0 { "O" } else { "I" };
            writeln!(text, "*I {} {direction} *D {}", pin_name(pin), cell_of(&pin.instance)?).unwrap();
        }
    }

    writeln!(text, "*CAP").unwrap();
    let mut grounded = vec![0.0; count];
    let mut listed = vec![false; count];
    for (node, farads) in &network.grounded {
        grounded[*node] += farads;
        listed[*node] = true;
    }
    let mut line = 0;
    for node in (0..count).filter(|node| listed[*node]) {
        line += 1;
        writeln!(text, "{line} {} {}", node_names[node], number(grounded[node] * 1e15)).unwrap();
    }
    for (node, other, farads) in &network.coupling {
        if other.contains(char::is_whitespace) {
            bail!("net {net}: coupling node '{other}' holds a space");
        }
        line += 1;
        writeln!(text, "{line} {} {other} {}", node_names[*node], number(farads * 1e15)).unwrap();
    }

    writeln!(text, "*RES").unwrap();
    for (index, resistor) in network.resistors.iter().enumerate() {
        writeln!(text, "{} {} {} {}", index + 1, node_names[resistor.a], node_names[resistor.b], number(resistor.ohms)).unwrap();
    }
    writeln!(text, "*END").unwrap();
    Ok(())
}

fn pin_label(pin: &Pin) -> String {
    if pin.instance.is_empty() { format!("port {}", pin.pin) } else { format!("{}:{}", pin.instance, pin.pin) }
}

/// Nine significant digits, without an exponent and without trailing zeros.
fn number(value: f64) -> String {
    let rounded: f64 = format!("{value:.8e}").parse().unwrap();
    format!("{rounded}")
}

/// A name with each SPEF special character escaped. The hierarchy divider and a closing bus
/// index stay as they are.
fn escape(name: &str) -> String {
    let stem_end = name
        .strip_suffix(']')
        .and_then(|head| head.rfind('['))
        .filter(|open| name[open + 1..name.len() - 1].chars().all(|c| c.is_ascii_digit()) && *open + 2 < name.len())
        .unwrap_or(name.len());
    let mut escaped = String::with_capacity(name.len());
    for c in name[..stem_end].chars() {
        if !(c.is_ascii_alphanumeric() || c == '_' || c == '/') {
            escaped.push('\\');
        }
        escaped.push(c);
    }
    escaped + &name[stem_end..]
}

fn reached_from(network: &Network, start: usize) -> Vec<bool> {
    let mut joined: Vec<Vec<usize>> = vec![Vec::new(); network.nodes.len()];
    for resistor in &network.resistors {
        joined[resistor.a].push(resistor.b);
        joined[resistor.b].push(resistor.a);
    }
    let mut reached = vec![false; network.nodes.len()];
    reached[start] = true;
    let mut queue = VecDeque::from([start]);
    while let Some(node) = queue.pop_front() {
        for next in &joined[node] {
            if !reached[*next] {
                reached[*next] = true;
                queue.push_back(*next);
            }
        }
    }
    reached
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::wires::network::Resistor;
    use std::path::{Path, PathBuf};

    const FF: f64 = 1e-15;

    fn pin(instance: &str, name: &str, node: usize, output: bool) -> Pin {
        Pin { instance: instance.into(), pin: name.into(), node, output }
    }

    /// u1:Y, two inner nodes and u2:A in a chain of 100, 250 and 400 ohm, every node with its own
    /// capacitance, and 0.5 fF from the second inner node to u2:X on net out.
    fn chain() -> Network {
        Network {
            net: "w".into(),
            nodes: vec!["n0".into(), "n1".into(), "n2".into(), "n3".into()],
            driver: Some(pin("u1", "Y", 0, true)),
            receivers: vec![pin("u2", "A", 3, false)],
            resistors: vec![
                Resistor { a: 0, b: 1, ohms: 100.0, length_um: Some(10.0) },
                Resistor { a: 1, b: 2, ohms: 250.0, length_um: Some(10.0) },
                Resistor { a: 2, b: 3, ohms: 400.0, length_um: Some(10.0) },
            ],
            grounded: vec![(0, 1.5 * FF), (1, 2.25 * FF), (2, 3.125 * FF), (3, 4.0 * FF)],
            coupling: vec![(2, "u2:X".into(), 0.5 * FF)],
        }
    }

    fn cells() -> Vec<(String, String)> {
        vec![("u1".into(), "sky130_fd_sc_hd__demo_inv".into()), ("u2".into(), "sky130_fd_sc_hd__demo_buf".into())]
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wires").join(name)
    }

    #[test]
    fn opensta_reads_back_each_resistance_and_the_total() {
        let network = chain();
        let spef = write(&network, "wire_demo", &cells()).unwrap();
        let folder = std::env::temp_dir().join(format!("sard-spef-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("wire_demo.spef"), &spef).unwrap();
        for name in ["demo_cells.lib", "demo_cells.sp", "demo_models.sp", "wire_demo.v"] {
            std::fs::copy(case(name), folder.join(name)).unwrap();
        }

        // write_path_spice prints every resistor and node capacitance of the net as read
        let script = "read_liberty demo_cells.lib\nread_verilog wire_demo.v\nlink_design wire_demo\nread_spef wire_demo.spef\n\
                      report_parasitic_annotation -report_unannotated\nreport_net -digits 6 w\n\
                      create_clock -name clk -period 10\nset_input_delay 0 -clock clk [get_ports in]\n\
                      set_output_delay 0 -clock clk [get_ports out]\nset_input_transition 0.05 [get_ports in]\n\
                      write_path_spice -path_args {-from in -to out} -spice_file path -lib_subckt_file demo_cells.sp \
                      -model_file demo_models.sp -power VPWR -ground VGND\n";
        std::fs::write(folder.join("run.tcl"), script).unwrap();
        let output = std::process::Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", "run.tcl"])
            .current_dir(&folder)
            .output();
        let deck = std::fs::read_to_string(folder.join("path_1.sp"));
        std::fs::remove_dir_all(&folder).unwrap();
        let output = output.expect("OpenSTA (sta) is on PATH");
        let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "{printed}");
        assert!(!printed.to_lowercase().contains("warning") && !printed.to_lowercase().contains("error"), "{printed}");
        let deck = deck.expect("write_path_spice wrote path_1.sp");

        // u1/Y is annotated, only the nets of in and out are not
        let unannotated: Vec<&str> =
            printed.lines().skip_while(|line| !line.contains("unannotated drivers")).skip(1).take_while(|line| line.starts_with(' ')).map(str::trim).collect();
        assert_eq!(unannotated, ["in", "u2/X"], "{printed}");

        // report_net gives pF
        let wire = printed.lines().find_map(|line| line.trim().strip_prefix("Wire capacitance:")).expect(&printed);
        let wire_ff: f64 = wire.trim().parse::<f64>().unwrap() * 1000.0;
        assert!((wire_ff / 11.375 - 1.0).abs() < 1e-3, "{wire_ff} fF\n{printed}");

        let section: Vec<Vec<&str>> = deck
            .lines()
            .skip_while(|line| *line != "* Net w")
            .take_while(|line| *line != ".ends")
            .map(|line| line.split_whitespace().collect())
            .collect();
        let value = |kind: char, a: &str, b: &str| -> f64 {
            let found: Vec<f64> = section
                .iter()
                .filter(|words| words.len() == 4 && words[0].starts_with(kind) && ((words[1] == a && words[2] == b) || (words[1] == b && words[2] == a)))
                .map(|words| words[3].parse().unwrap())
                .collect();
            assert_eq!(found.len(), 1, "{kind} {a} {b} in\n{deck}");
            found[0]
        };
        for (a, b, ohms) in [("u1/Y", "w:1", 100.0), ("w:1", "w:2", 250.0), ("w:2", "u2/A", 400.0)] {
            let read = value('R', a, b);
            assert!((read / ohms - 1.0).abs() < 1e-3, "{a} {b}: {read} ohm\n{deck}");
        }

        // the coupling capacitor comes back at w:2 as capacitance to ground
        for (node, femtofarads) in [("u1/Y", 1.5), ("w:1", 2.25), ("w:2", 3.625), ("u2/A", 4.0)] {
            let read = value('C', node, "0") / FF;
            assert!((read / femtofarads - 1.0).abs() < 1e-3, "{node}: {read} fF\n{deck}");
        }
        assert_eq!(section.iter().filter(|words| words.first().is_some_and(|word| word.starts_with('R'))).count(), 3, "{deck}");
    }

    #[test]
    fn values_are_in_ohms_and_femtofarads() {
        let mut network = chain();
        network.grounded[2].1 = 3.0 * FF;
        let text = write(&network, "wire_demo", &cells()).unwrap();
        assert!(text.contains("*R_UNIT 1 OHM\n") && text.contains("*C_UNIT 1 FF\n"), "{text}");
        assert!(text.contains("\n2 *1:1 *1:2 250\n"), "{text}");
        assert!(text.contains("\n3 *1:2 3\n"), "{text}");
        assert!(text.contains("\n5 *1:2 u2:X 0.5\n"), "{text}");
        assert!(text.contains("\n*D_NET *1 11.25\n"), "{text}");
        assert!(text.contains("*I *2:Y O *D sky130_fd_sc_hd__demo_inv\n*I *3:A I *D sky130_fd_sc_hd__demo_buf\n"), "{text}");
        assert!(text.contains("*DATE \"none\"\n"));
        assert_eq!(write(&network, "wire_demo", &cells()).unwrap(), text);

        assert_eq!(number(0.1 + 0.2), "0.3");
        assert_eq!(number(3e-15 * 1e15), "3");
        assert_eq!(number(123456789012.0), "123456789000");
    }

    #[test]
    fn ports_and_special_names() {
        let mut network = chain();
        network.net = "w[3]".into();
        network.driver = Some(pin("", "in", 0, false));
        network.receivers.push(pin("u.3", "A", 1, false));
        network.receivers[0].node = 2;
        network.resistors.pop();
        network.grounded.pop();
        let mut cells = cells();
        cells.push(("u.3".into(), "sky130_fd_sc_hd__demo_buf".into()));
        let text = write(&network, "wire_demo", &cells).unwrap();
        assert!(text.contains("*NAME_MAP\n*1 w[3]\n*2 in\n*3 u2\n*4 u\\.3\n"), "{text}");
        assert!(text.contains("*PORTS\n*2 I\n\n"), "{text}");
        assert!(text.contains("*CONN\n*P *2 I\n*I *3:A I *D sky130_fd_sc_hd__demo_buf\n*I *4:A I *D sky130_fd_sc_hd__demo_buf\n"), "{text}");
        assert!(text.contains("*RES\n1 *2 *4:A 100\n2 *4:A *3:A 250\n*END\n"), "{text}");
        assert!(!write(&chain(), "wire_demo", &cells).unwrap().contains("*PORTS"));
        assert_eq!(escape("a[b]"), "a\\[b\\]");
        assert_eq!(escape("x[]"), "x\\[\\]");
    }

    #[test]
    fn several_nets_in_one_file() {
        let first = chain();
        let mut second = chain();
        second.net = "v".into();
        second.driver = Some(pin("u2", "Y", 0, true));
        second.receivers = vec![pin("u3", "A", 3, false)];
        second.coupling.clear();
        let all = [cells(), vec![("u3".into(), "sky130_fd_sc_hd__demo_inv".into())]].concat();
        let text = write_nets(&[first.clone(), second.clone()], "wire_demo", &all).unwrap();
        assert_eq!(text.matches("*SPEF ").count(), 1);
        assert!(text.contains("*NAME_MAP\n*1 w\n*2 u1\n*3 u2\n*4 v\n*5 u3\n\n*D_NET *1 11.375\n"), "{text}");
        assert!(text.contains("*END\n\n*D_NET *4 10.875\n*CONN\n*I *3:Y O *D sky130_fd_sc_hd__demo_buf\n*I *5:A I *D sky130_fd_sc_hd__demo_inv\n"), "{text}");
        assert!(text.contains("\n3 *4:2 *5:A 400\n*END\n"), "{text}");
        assert!(text.ends_with("*END\n"));
        // one net written alone is what `write` writes
        assert_eq!(write_nets(std::slice::from_ref(&first), "wire_demo", &all).unwrap(), write(&first, "wire_demo", &all).unwrap());

        assert!(write_nets(&[], "wire_demo", &all).is_err(), "no net");
        assert!(write_nets(&[first.clone(), first.clone()], "wire_demo", &all).is_err(), "one net twice");
        let mut broken = second.clone();
        broken.resistors.remove(1);
        assert!(write_nets(&[first.clone(), broken], "wire_demo", &all).is_err(), "a receiver of the second net cut off");
        assert!(write_nets(&[first, second], "wire_demo", &cells()).is_err(), "no cell for u3");
    }

    #[test]
    fn garbled_networks_fail() {
        let fails = |change: &dyn Fn(&mut Network), why: &str| {
            let mut network = chain();
            change(&mut network);
            assert!(write(&network, "wire_demo", &cells()).is_err(), "{why}");
        };
        fails(&|network| network.driver = None, "no driver");
        fails(&|network| network.receivers.clear(), "no receiver");
        fails(&|network| network.resistors[1].ohms = f64::NAN, "NaN resistance");
        fails(&|network| network.grounded[1].1 = f64::NAN, "NaN capacitance");
        fails(&|network| network.coupling[0].2 = f64::INFINITY, "infinite coupling");
        fails(&|network| network.resistors[2].ohms = 0.0, "zero resistance");
        fails(&|network| network.resistors[2].b = 9, "node out of range");
        fails(&|network| network.receivers[0].node = 0, "receiver on the driver's node");
        fails(&|network| network.driver.as_mut().unwrap().output = false, "driver on an input pin");
        fails(&|network| network.receivers[0].output = true, "receiver on an output pin");
        fails(&|network| { network.resistors.remove(1); }, "a receiver cut off");
        fails(&|network| network.coupling[0].1 = "u2 X".into(), "a space in a coupling node");
        fails(&|network| network.net.clear(), "no net name");
        fails(&|network| *network = Network::default(), "empty network");

        assert!(write(&chain(), "wire_demo", &cells()[..1]).is_err(), "no cell for u2");
        let twice = [cells(), vec![("u2".into(), "sky130_fd_sc_hd__demo_inv".into())]].concat();
        assert!(write(&chain(), "wire_demo", &twice).is_err(), "two cells for u2");
        assert!(write(&chain(), "", &cells()).is_err(), "no design name");
        assert!(write(&chain(), "wire\"demo", &cells()).is_err(), "a quote in the design name");
    }
}
