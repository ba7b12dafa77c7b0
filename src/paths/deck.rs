use super::netlist::{INPUT, OUTPUT, PathCircuit, instance, net};
use crate::verilog::{HIGH, LOW};
use crate::char::{Corner, Edge};
use crate::liberty::read::Header;
use crate::liberty::waveform::InputEdges;
use crate::runner::Job;
use anyhow::{Result, bail, ensure};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Each start edge begins after this delay, seconds.
const START_S: f64 = 0.1e-9;
/// Each start edge runs for this many times OpenSTA's longer arrival after its source edge ends,
/// so a path up to half again as slow as OpenSTA's still settles ...
const SETTLE_FACTOR: f64 = 1.5;
/// ... rounded up to a whole number of these, so that a Liberty that moves OpenSTA's arrival a
/// little leaves the deck, and its cached result, as it was.
const SETTLE_GRID_S: f64 = 1e-9;
/// Largest time step. Against 2 ps it moves no path end of the table by more than 0.05 %.
pub const MAX_STEP_S: f64 = 4e-12;

/// The extracted netlist of the path's cell as the deck includes it, and its ports in order.
pub struct CellNetlist {
    pub path: String,
    pub ports: Vec<String>,
}

/// Every figure a path deck measures, for one start edge: the arrival at the path end and at the
/// input pin of each stage and of the last cell, from the 50 % point of the input port.
pub fn arrival_name(start: Edge) -> String {
    format!("arrival_{}", start.word())
}

pub fn pin_arrival_name(stage: usize, start: Edge) -> String {
    format!("at{stage}_{}", start.word())
}

/// The edge of a node that lies `inversions` inverting stages after the input port.
pub fn edge_after(start: Edge, inversions: usize) -> Edge {
    if inversions % 2 == 0 { start } else { start.opposite() }
}

fn threshold(header: &Header, edge: Edge, input: bool) -> f64 {
    match (edge, input) {
        (Edge::Rise, true) => header.input_threshold_pct_rise,
        (Edge::Fall, true) => header.input_threshold_pct_fall,
        (Edge::Rise, false) => header.output_threshold_pct_rise,
        (Edge::Fall, false) => header.output_threshold_pct_fall,
    }
}

/// The SPICE node of each (instance, pin) that sits on a ladder.
fn ladder_nodes(circuit: &PathCircuit) -> BTreeMap<(String, String), String> {
    let mut nodes = BTreeMap::new();
    for network in &circuit.nets {
        for pin in network.driver.iter().chain(&network.receivers) {
            nodes.insert((pin.instance.clone(), pin.pin.clone()), network.nodes[pin.node].clone());
        }
    }
    nodes
}

/// The input port's source of each start edge: the edge alone from `START_S`, scaled to the
/// supply, the rising one as a source and the falling one as ngspice's `alter` of it takes it.
pub fn source(edges: &InputEdges, vdd: f64) -> Result<(String, String)> {
    Ok((format!("vin {INPUT} 0 pwl({})", edges.edge_points(vdd, START_S, true)?), edges.edge_points(vdd, START_S, false)?))
}

/// The ngspice deck of a path: every cell from its extracted netlist, every ladder, the loads,
/// and one transient for each start edge, from the operating point before it, that runs for
/// `settle` after the edge starts.
pub fn deck(circuit: &PathCircuit, cell: &CellNetlist, model_library: &Path, corner: &Corner, header: &Header, edges: &InputEdges, settle: f64) -> Result<Job> {
    let case = &circuit.case;
    let ladders = ladder_nodes(circuit);
    let node_of = |instance: &str, pin: &str, net_name: &str| ladders.get(&(instance.to_string(), pin.to_string())).cloned().unwrap_or_else(|| net_name.to_string());
    let (rising, falling) = source(edges, corner.vdd)?;
    let wire = match case.wire()? {
        Some(wire) => format!("on {} {} um in {} sections", wire.layer, wire.length_um, wire.sections),
        None => "with no wire".to_string(),
    };
    let mut text = format!(
        "* sard timed path {}: {} {} stages {wire}, {} side receivers of {} fF each, end load {} fF\n\
         .lib \"{}\" {}\n.include \"{}\"\n.temp {}\n.option noinit\n.option klu\n\n* SUPPLIES AND INPUT\nvsupply vdd 0 {}\n{}\n\n* CELLS\n",
        case.name,
        case.stages,
        circuit.cell,
        case.side_receivers,
        case.side_load_ff,
        case.end_load_ff,
        model_library.display(),
        corner.section,
        cell.path,
        corner.temp,
        corner.vdd,
        rising,
    );
    for gate in &circuit.netlist.instances {
        let Some((input_pin, input_net)) = gate.inputs.first() else { bail!("instance {} has no input", gate.name) };
        let [(output_pin, Some(output_net))] = &gate.outputs[..] else { bail!("instance {} has no single joined output", gate.name) };
        let tied = |port: &str| gate.inputs[1..].iter().find(|(pin, _)| pin == port).map(|(_, net)| net.as_str());
        let nodes = cell
            .ports
            .iter()
            .map(|port| match port.as_str() {
                "VPWR" | "VPB" => Ok("vdd".to_string()),
                "VGND" | "VNB" => Ok("0".to_string()),
                _ if port == input_pin => Ok(node_of(&gate.name, input_pin, input_net)),
                _ if port == output_pin => Ok(node_of(&gate.name, output_pin, output_net)),
                _ => match tied(port) {
                    Some(HIGH) => Ok("vdd".to_string()),
                    Some(LOW) => Ok("0".to_string()),
                    _ => bail!("port {port} of {} is neither a rail, a tied side input nor the path's input or output", circuit.cell),
                },
            })
            .collect::<Result<Vec<_>>>()?;
        writeln!(text, "x{} {} {}", gate.name, nodes.join(" "), circuit.cell).unwrap();
    }

    // NETS AND LOADS
    text.push_str("\n* NETS\n");
    for network in &circuit.nets {
        for (index, resistor) in network.resistors.iter().enumerate() {
            writeln!(text, "r{}_{index} {} {} {:.9e}", network.net, network.nodes[resistor.a], network.nodes[resistor.b], resistor.ohms).unwrap();
        }
        for (index, (node, farads)) in network.grounded.iter().enumerate() {
            writeln!(text, "c{}_{index} {} 0 {farads:.9e}", network.net, network.nodes[*node]).unwrap();
        }
    }
    text.push_str("\n* LOADS\n");
    writeln!(text, "cload_{OUTPUT} {OUTPUT} 0 {:.9e}", case.end_load_ff * 1e-15).unwrap();
    for port in &circuit.side_ports {
        writeln!(text, "cload_{port} {port} 0 {:.9e}", case.side_load_ff * 1e-15).unwrap();
    }

    // RUN AND MEASURES
    // the falling start edge runs from its own operating point, so no internal node keeps a
    // charge that the rising one left
    let stop = START_S + settle;
    text.push_str("\n.control\n");
    let mut measures = Vec::new();
    for start in [Edge::Rise, Edge::Fall] {
        if start == Edge::Fall {
            writeln!(text, "alter @vin[pwl] = [ {falling} ]").unwrap();
        }
        writeln!(text, "tran {MAX_STEP_S:.3e} {stop:.9e} 0 {MAX_STEP_S:.3e}").unwrap();
        let trigger = format!("trig v({INPUT}) val={:.6} {}=1", threshold(header, start, true) / 100.0 * corner.vdd, start.word());
        let mut targets = Vec::new();
        for stage in 1..=case.stages + 1 {
            let node = node_of(&instance(stage), &case.input, &net(stage - 1));
            targets.push((pin_arrival_name(stage, start), node, edge_after(start, stage), true));
        }
        targets.push((arrival_name(start), OUTPUT.to_string(), edge_after(start, case.inversions()), false));
        for (name, node, edge, input) in targets {
            writeln!(text, "meas tran {name} {trigger} targ v({node}) val={:.6} {}=1", threshold(header, edge, input) / 100.0 * corner.vdd, edge.word()).unwrap();
            measures.push(name);
        }
    }
    text.push_str(".endc\n.end\n");
    Ok(Job { name: format!("path {}", case.name), deck: text, measures })
}

/// Settling time of each start edge from OpenSTA's longer arrival.
pub fn settle_time(edges: &InputEdges, sta_arrival_s: f64) -> Result<f64> {
    ensure!(sta_arrival_s > 0.0 && sta_arrival_s.is_finite(), "an OpenSTA arrival of {sta_arrival_s} s");
    let settle = edges.length() + SETTLE_FACTOR * sta_arrival_s;
    Ok((settle / SETTLE_GRID_S).ceil() * SETTLE_GRID_S)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::paths::netlist::{circuit, tests as netlist_tests};

    fn header() -> Header {
        let text = std::fs::read_to_string("tests/cases/liberty/made_up_cell.lib").unwrap();
        crate::liberty::read::header(&crate::liberty::read::parse(&text).unwrap()).unwrap()
    }

    fn corner() -> Corner {
        Corner { name: "tt_025C_1v80".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    fn cell() -> CellNetlist {
        CellNetlist { path: "cell.spice".into(), ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec() }
    }

    #[test]
    fn deck_joins_each_cell_to_its_ladder_node_and_measures_every_pin() {
        let circuit = circuit(&netlist_tests::case(), "sky130_fd_sc_hd__clkinv_8", Some(&netlist_tests::fit())).unwrap();
        let edges = InputEdges { rise: vec![(0.0, 0.0), (0.1e-9, 1.0)], fall: vec![(0.0, 0.0), (0.1e-9, 1.0)] };
        let job = deck(&circuit, &cell(), Path::new("/kit/sky130.lib.spice"), &corner(), &header(), &edges, 2e-9).unwrap();
        let text = &job.deck;
        assert!(text.contains("\nxu0 in 0 0 vdd vdd n0 sky130_fd_sc_hd__clkinv_8\n"), "{text}");
        assert!(text.contains("\nxu1 n0 0 0 vdd vdd n1_0 sky130_fd_sc_hd__clkinv_8\n"), "{text}");
        assert!(text.contains("\nxu2 n1_4 0 0 vdd vdd n2_0 sky130_fd_sc_hd__clkinv_8\n"), "{text}");
        assert!(text.contains("\nxs1_2 n1_j2 0 0 vdd vdd y1_2 sky130_fd_sc_hd__clkinv_8\n"), "{text}");
        assert!(text.contains("\nxu3 n2_4 0 0 vdd vdd out sky130_fd_sc_hd__clkinv_8\n"), "{text}");
        assert!(text.contains("\ncload_y2_2 y2_2 0 5.000000000e-15\n"), "{text}");
        // the thresholds of the made-up library differ by edge and by input or output
        assert!(text.contains("meas tran at1_rise trig v(in) val=0.810000 rise=1 targ v(n0) val=0.990000 fall=1\n"), "{text}");
        assert!(text.contains("meas tran at3_fall trig v(in) val=0.990000 fall=1 targ v(n2_4) val=0.810000 rise=1\n"), "{text}");
        assert!(text.contains("meas tran arrival_fall trig v(in) val=0.990000 fall=1 targ v(out) val=0.936000 fall=1\n"), "{text}");
        assert_eq!(job.measures.len(), 2 * 4);
        // each start edge from its own operating point: the falling source replaces the rising one
        // between the two transients, ahead of the falling measures
        let run = "tran 4.000e-12 2.100000000e-9 0 4.000e-12\n";
        assert_eq!(text.matches(run).count(), 2, "{text}");
        assert!(text.contains("\nvin in 0 pwl(0 0.000000000e0 1.000000000e-10 0.000000000e0 2.000000000e-10 1.800000000e0)\n"), "{text}");
        let alter = text.find("alter @vin[pwl] = [ 0 1.800000000e0 1.000000000e-10 1.800000000e0 2.000000000e-10 0.000000000e0 ]\n").unwrap();
        assert!(text.rfind(run).unwrap() > alter && text.find("meas tran at1_fall").unwrap() > alter, "{text}");
        assert!(text.find("meas tran arrival_rise").unwrap() < alter, "{text}");
    }

    #[test]
    fn side_inputs_are_tied_to_their_rails_and_a_path_may_have_no_wire() {
        let case = crate::paths::table::PathCase {
            layer: None,
            length_um: None,
            sections: None,
            sides: [("B".to_string(), true), ("C".to_string(), false)].into(),
            ..netlist_tests::case()
        };
        let circuit = circuit(&case, "sky130_fd_sc_hd__demo_1", None).unwrap();
        let cell = CellNetlist { path: "cell.spice".into(), ports: ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec() };
        let edges = InputEdges { rise: vec![(0.0, 0.0), (0.1e-9, 1.0)], fall: vec![(0.0, 0.0), (0.1e-9, 1.0)] };
        let job = deck(&circuit, &cell, Path::new("/kit/sky130.lib.spice"), &corner(), &header(), &edges, 2e-9).unwrap();
        assert!(job.deck.contains("\nxu1 n0 vdd 0 0 0 vdd vdd n1 sky130_fd_sc_hd__demo_1\n"), "{}", job.deck);
        assert!(job.deck.contains("\nxs2_1 n2 vdd 0 0 0 vdd vdd y2_1 sky130_fd_sc_hd__demo_1\n"), "{}", job.deck);
        assert!(!job.deck.contains("rn1_"), "{}", job.deck);
        let mut untied = circuit.clone();
        untied.netlist.instances[1].inputs.truncate(2);
        assert!(deck(&untied, &cell, Path::new("/kit/sky130.lib.spice"), &corner(), &header(), &edges, 2e-9).is_err());
    }

    fn both(edge: &[(f64, f64)]) -> InputEdges {
        InputEdges { rise: edge.to_vec(), fall: edge.to_vec() }
    }

    #[test]
    fn each_start_edge_has_its_own_source_from_its_own_rail() {
        let edges = InputEdges { rise: vec![(0.0, 0.0), (10e-12, 0.25), (30e-12, 1.0)], fall: vec![(0.0, 0.0), (20e-12, 0.5), (30e-12, 1.0)] };
        let (rising, falling) = source(&edges, 2.0).unwrap();
        assert_eq!(rising, "vin in 0 pwl(0 0.000000000e0 1.000000000e-10 0.000000000e0 1.100000000e-10 5.000000000e-1 1.300000000e-10 2.000000000e0)");
        assert_eq!(falling, "0 2.000000000e0 1.000000000e-10 2.000000000e0 1.200000000e-10 1.000000000e0 1.300000000e-10 0.000000000e0");
    }

    #[test]
    fn a_garbled_edge_or_short_settling_fails() {
        assert!(source(&both(&[(0.0, 0.0)]), 1.8).is_err());
        assert!(source(&both(&[(1e-12, 0.0), (2e-11, 1.0)]), 1.8).is_err());
        assert!(source(&both(&[(0.0, 0.0), (2e-11, 0.9)]), 1.8).is_err());
        assert!(source(&both(&[(0.0, 0.0), (2e-11, 0.6), (2e-11, 1.0)]), 1.8).is_err());
        assert!(source(&both(&[(0.0, 0.0), (2e-11, 0.6), (1e-11, 0.5), (3e-11, 1.0)]), 1.8).is_err());
        let bad_fall = InputEdges { rise: vec![(0.0, 0.0), (1e-11, 1.0)], fall: vec![(0.0, 0.0), (1e-11, 0.5)] };
        assert!(source(&bad_fall, 1.8).is_err());
        let ramp = both(&[(0.0, 0.0), (1e-10, 1.0)]);
        assert!(settle_time(&ramp, f64::NAN).is_err());
        assert!((settle_time(&ramp, 1.9e-9).unwrap() - 3e-9).abs() < 1e-18);
        assert!((settle_time(&ramp, 2.0e-9).unwrap() - 4e-9).abs() < 1e-18);
    }

    #[test]
    fn edges_alternate_with_each_inversion() {
        assert_eq!(edge_after(Edge::Rise, 0), Edge::Rise);
        assert_eq!(edge_after(Edge::Rise, 3), Edge::Fall);
        assert_eq!(edge_after(Edge::Fall, 18), Edge::Fall);
        assert_eq!(edge_after(Edge::Fall, 1), Edge::Rise);
    }
}
