use super::table::{PathCase, Wire};
use crate::verilog::{HIGH, Instance, LOW, Netlist};
use crate::wires::fit::LayerFit;
use crate::wires::network::{Network, Pin, Resistor};
use anyhow::{Context, Result, ensure};

pub const INPUT: &str = "in";
pub const OUTPUT: &str = "out";
/// Each side receiver sits on the far end of its net through this resistance, so that every pin
/// has a node of its own in the SPEF.
pub const JOIN_OHMS: f64 = 1e-3;

/// A path as both tools see it: the gate-level netlist, and the ladder of each stage's output net
/// in stage order, none where the path has no wire. Instance `u0` is the pre-driver, `u1` to `uN` the stages and `uN+1` the last
/// cell; `sK_J` is side receiver J of stage K, whose output is the port `yK_J`.
#[derive(Debug, Clone)]
pub struct PathCircuit {
    pub case: PathCase,
    pub cell: String,
    pub netlist: Netlist,
    pub nets: Vec<Network>,
    pub side_ports: Vec<String>,
}

pub fn instance(stage: usize) -> String {
    format!("u{stage}")
}

/// The net that stage k drives; net 0 joins the pre-driver to stage 1 with no wire.
pub fn net(stage: usize) -> String {
    format!("n{stage}")
}

fn side(stage: usize, receiver: usize) -> (String, String) {
    (format!("s{stage}_{receiver}"), format!("y{stage}_{receiver}"))
}

/// The uniform ladder of one stage's net: `sections` equal resistors, the capacitance shared as a
/// half section at each end and a whole one at each inner node, the next stage's input on the
/// far node and each side receiver joined to it.
pub fn ladder(case: &PathCase, wire: &Wire, fit: &LayerFit, stage: usize) -> Result<Network> {
    ensure!(fit.layer == wire.layer, "path {} runs on {}, not on the {} fit", case.name, wire.layer, fit.layer);
    let (ohms, farads) = (fit.ohms.at(wire.length_um), fit.farads.at(wire.length_um));
    ensure!(ohms > 0.0 && farads > 0.0, "the {} fit gives {ohms} ohm and {farads} F at {} um", fit.layer, wire.length_um);
    let sections = wire.sections;
    let name = net(stage);
    let mut network = Network { net: name.clone(), ..Default::default() };
    network.nodes = (0..=sections).map(|node| format!("{name}_{node}")).collect();
    for node in 0..sections {
        network.resistors.push(Resistor { a: node, b: node + 1, ohms: ohms / sections as f64, length_um: Some(wire.length_um / sections as f64) });
    }
    for node in 0..=sections {
        let share = if node == 0 || node == sections { 0.5 } else { 1.0 };
        network.grounded.push((node, share * farads / sections as f64));
    }
    network.driver = Some(Pin { instance: instance(stage), pin: case.output.clone(), node: 0, output: true });
    network.receivers.push(Pin { instance: instance(stage + 1), pin: case.input.clone(), node: sections, output: false });
    for receiver in 1..=case.side_receivers {
        let node = network.nodes.len();
        network.nodes.push(format!("{name}_j{receiver}"));
        network.resistors.push(Resistor { a: sections, b: node, ohms: JOIN_OHMS, length_um: None });
        network.receivers.push(Pin { instance: side(stage, receiver).0, pin: case.input.clone(), node, output: false });
    }
    Ok(network)
}

/// The circuit of a path; `fit` is the fitted line of the path's layer, and none where it has no
/// wire.
pub fn circuit(case: &PathCase, cell: &str, fit: Option<&LayerFit>) -> Result<PathCircuit> {
    let wire = case.wire()?;
    let gate = |name: String, input: String, output: String| {
        let mut inputs = vec![(case.input.clone(), input)];
        inputs.extend(case.sides.iter().map(|(pin, high)| (pin.clone(), if *high { HIGH } else { LOW }.to_string())));
        Instance { name, cell: cell.to_string(), inputs, outputs: vec![(case.output.clone(), Some(output))] }
    };
    let mut instances = vec![gate(instance(0), INPUT.to_string(), net(0))];
    let mut side_ports = Vec::new();
    let mut nets = Vec::new();
    for stage in 1..=case.stages {
        instances.push(gate(instance(stage), net(stage - 1), net(stage)));
        for receiver in 1..=case.side_receivers {
            let (name, port) = side(stage, receiver);
            instances.push(gate(name, net(stage), port.clone()));
            side_ports.push(port);
        }
        if let Some(wire) = &wire {
            let fit = fit.with_context(|| format!("path {} runs on {} and has no fit of it", case.name, wire.layer))?;
            nets.push(ladder(case, wire, fit, stage)?);
        }
    }
    instances.push(gate(instance(case.stages + 1), net(case.stages), OUTPUT.to_string()));
    let mut outputs = vec![OUTPUT.to_string()];
    outputs.extend(side_ports.iter().cloned());
    let netlist = Netlist { inputs: vec![INPUT.to_string()], outputs, instances };
    Ok(PathCircuit { case: case.clone(), cell: cell.to_string(), netlist, nets, side_ports })
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::wires::fit::Line;

    pub fn case() -> PathCase {
        PathCase {
            name: "demo".into(),
            cell: "clkinv_8".into(),
            input: "A".into(),
            output: "Y".into(),
            sides: Default::default(),
            stages: 2,
            layer: Some("met1".into()),
            length_um: Some(100.0),
            sections: Some(4),
            side_receivers: 2,
            side_load_ff: 5.0,
            end_load_ff: 0.5,
            input_slew_ns: 0.1,
        }
    }

    pub fn fit() -> LayerFit {
        LayerFit { layer: "met1".into(), ohms: Line { slope: 0.9, intercept: 30.0 }, farads: Line { slope: 0.1e-15, intercept: 5e-15 } }
    }

    #[test]
    fn ladder_totals_the_fitted_line_and_joins_each_receiver() {
        let network = ladder(&case(), &case().wire().unwrap().unwrap(), &fit(), 1).unwrap();
        let joins = 2.0 * JOIN_OHMS;
        assert!((network.total_resistance() - joins - 120.0).abs() < 1e-9);
        assert!((network.total_capacitance() - 15e-15).abs() < 1e-27);
        assert_eq!(network.grounded[0].1, network.grounded[4].1);
        assert!((network.grounded[1].1 - 2.0 * network.grounded[0].1).abs() < 1e-30);
        assert_eq!(network.receivers.len(), 3);
        assert_eq!((network.receivers[0].instance.as_str(), network.receivers[0].node), ("u2", 4));
        assert_eq!(network.receivers[2].instance, "s1_2");
        assert_eq!(network.resistors[5], Resistor { a: 4, b: 6, ohms: JOIN_OHMS, length_um: None });
        let spef = crate::wires::spef::write(&network, "demo", &[("u1".into(), "c".into()), ("u2".into(), "c".into()), ("s1_1".into(), "c".into()), ("s1_2".into(), "c".into())]);
        assert!(spef.is_ok(), "{spef:?}");
    }

    #[test]
    fn circuit_of_two_stages_with_side_receivers() {
        let circuit = circuit(&case(), "sky130_fd_sc_hd__clkinv_8", Some(&fit())).unwrap();
        let names: Vec<&str> = circuit.netlist.instances.iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(names, ["u0", "u1", "s1_1", "s1_2", "u2", "s2_1", "s2_2", "u3"]);
        assert_eq!(circuit.nets.len(), 2);
        assert_eq!(circuit.side_ports, ["y1_1", "y1_2", "y2_1", "y2_2"]);
        assert_eq!(circuit.netlist.instances[4].inputs, vec![("A".to_string(), "n1".to_string())]);
        assert_eq!(circuit.netlist.instances[7].outputs, vec![("Y".to_string(), Some("out".to_string()))]);
        let text = crate::verilog::write(&circuit.netlist, "demo").unwrap();
        assert!(text.starts_with("module demo (in, out, y1_1, y1_2, y2_1, y2_2);"), "{text}");
    }

    #[test]
    fn a_fit_of_another_layer_or_a_negative_line_fails() {
        let mut other = fit();
        other.layer = "met2".into();
        assert!(circuit(&case(), "c", Some(&other)).is_err());
        assert!(circuit(&case(), "c", None).is_err());
        let mut negative = fit();
        negative.ohms.intercept = -200.0;
        assert!(circuit(&case(), "c", Some(&negative)).is_err());
    }

    #[test]
    fn a_path_without_wires_ties_its_side_inputs() {
        let bare = PathCase { layer: None, length_um: None, sections: None, sides: [("B".to_string(), false)].into(), ..case() };
        let circuit = circuit(&bare, "sky130_fd_sc_hd__nand2_1", None).unwrap();
        assert!(circuit.nets.is_empty());
        assert_eq!(circuit.netlist.instances[1].inputs, vec![("A".to_string(), "n0".to_string()), ("B".to_string(), "1'b0".to_string())]);
    }
}
