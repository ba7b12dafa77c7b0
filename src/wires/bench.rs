use super::network::Network;
use crate::liberty::waveform::InputEdges;
use anyhow::{Result, bail};
use std::fmt::Write;

/// SPICE lines of a network between the named nodes of its driver and receiver pins: each
/// resistor, each grounded capacitor, and each coupling capacitor to ground, because the other
/// nets of a wire layout are rails held by sources.
pub fn network_lines(network: &Network, driver_node: &str, receiver_node: &str) -> Result<String> {
    let (Some(driver), Some(receiver)) = (&network.driver, network.receivers.first()) else {
        bail!("net {} has no driver or no receiver pin", network.net);
    };
    let node = |index: usize| -> Result<String> {
        if index >= network.nodes.len() {
            bail!("net {}: node {index} is out of range", network.net);
        }
        Ok(if index == driver.node {
            driver_node.to_string()
        } else if index == receiver.node {
            receiver_node.to_string()
        } else {
            format!("w{index}")
        })
    };
    let mut text = String::new();
    for (index, resistor) in network.resistors.iter().enumerate() {
        if !(resistor.ohms > 0.0) {
            bail!("net {}: resistor {index} has {} ohm", network.net, resistor.ohms);
        }
        writeln!(text, "rw{index} {} {} {:.9e}", node(resistor.a)?, node(resistor.b)?, resistor.ohms).unwrap();
    }
    let capacitors = network.grounded.iter().map(|(index, farads)| (*index, *farads)).chain(network.coupling.iter().map(|(index, _, farads)| (*index, *farads)));
    for (count, (index, farads)) in capacitors.enumerate() {
        if !(farads >= 0.0) {
            bail!("net {}: a capacitor of {farads} F", network.net);
        }
        writeln!(text, "cw{count} {} 0 {farads:.9e}", node(index)?).unwrap();
    }
    Ok(text)
}

/// A cell's extracted netlist as a deck names it, and its ports in subcircuit order.
#[derive(Debug, Clone)]
pub struct CellNetlist {
    pub cell: String,
    pub path: String,
    pub ports: Vec<String>,
}

/// A driver and a receiver cell from their extracted netlists, on either side of a wire.
pub struct WireBench<'a> {
    pub model_library: &'a std::path::Path,
    pub corner: &'a crate::char::Corner,
    pub driver: CellNetlist,
    pub receiver: CellNetlist,
    /// the driver input that switches, and the level of each other input
    pub input: String,
    pub sides: std::collections::BTreeMap<String, bool>,
}

fn connections(
    ports: &[String],
    input: &str,
    output: &str,
    input_node: &str,
    output_node: &str,
    sides: &std::collections::BTreeMap<String, bool>,
) -> Result<String> {
    ports
        .iter()
        .map(|port| match port.as_str() {
            "VPWR" | "VPB" => Ok("vdd".to_string()),
            "VGND" | "VNB" => Ok("0".to_string()),
            _ if port == input => Ok(input_node.to_string()),
            _ if port == output => Ok(output_node.to_string()),
            _ => match sides.get(port) {
                Some(true) => Ok("vdd".to_string()),
                Some(false) => Ok("0".to_string()),
                None => bail!("port {port} is neither a rail, a held side input nor the wire's input or output"),
            },
        })
        .collect::<Result<Vec<_>>>()
        .map(|nodes| nodes.join(" "))
}

/// Input pulse width of the wire benches, long enough for the slowest edge to settle, and the
/// start of the rising edge.
const PULSE_WIDTH_S: f64 = 10e-9;
const SOURCE_DELAY_S: f64 = 0.1e-9;

/// Everything of a wire bench but its control block: models, netlists, supplies, the input
/// rising and falling again by `edges`, the driver on node `drv`, the load between `drv` and
/// `rcv`, and the receiver on `rcv`.
fn circuit_from(bench: &WireBench, title: &str, driver_output: &str, load: &str, edges: &InputEdges) -> Result<String> {
    let fall_start = SOURCE_DELAY_S + edges.rise.last().map_or(0.0, |point| point.0) + PULSE_WIDTH_S;
    circuit_with(bench, title, driver_output, load, &edges.pwl("vin", "in", bench.corner.vdd, SOURCE_DELAY_S, fall_start)?)
}

fn circuit_with(bench: &WireBench, title: &str, driver_output: &str, load: &str, source: &str) -> Result<String> {
    let (driver, receiver) = (&bench.driver, &bench.receiver);
    let mut includes = format!(".include \"{}\"\n", driver.path);
    if receiver.path != driver.path {
        includes.push_str(&format!(".include \"{}\"\n", receiver.path));
    }
    Ok(format!(
        "* {title}\n.lib \"{library}\" {section}\n{includes}.temp {temp}\n.option noinit\n\n\
         vsupply vdd 0 {vdd}\n{source}\n\
         xdriver {driver_nodes} {driver_cell}\n{load}xreceiver {receiver_nodes} {receiver_cell}\n\n",
        library = bench.model_library.display(),
        section = bench.corner.section,
        temp = bench.corner.temp,
        vdd = bench.corner.vdd,
        driver_nodes = connections(&driver.ports, &bench.input, driver_output, "in", "drv", &bench.sides)?,
        driver_cell = driver.cell,
        receiver_nodes = connections(&receiver.ports, "A", "Y", "rcv", "out", &Default::default())?,
        receiver_cell = receiver.cell,
    ))
}

/// The same with a pulse whose edges are straight ramps of `ramp_s` from rail to rail, which a
/// deck can alter for each of its runs.
fn circuit(bench: &WireBench, title: &str, driver_output: &str, load: &str, ramp_s: f64) -> Result<String> {
    let pulse = format!("vin in 0 pulse(0 {} 0.1n {ramp_s:.9e} {ramp_s:.9e} {PULSE_WIDTH_S:.9e} 1)", bench.corner.vdd);
    circuit_with(bench, title, driver_output, load, &pulse)
}

/// Stop time of one input pulse of the wire benches.
fn stop_time(edges: &InputEdges) -> f64 {
    SOURCE_DELAY_S + 2.0 * edges.length() + 2.0 * PULSE_WIDTH_S
}

fn ramp_stop_time(ramp_s: f64) -> f64 {
    SOURCE_DELAY_S + 2.0 * ramp_s + 2.0 * PULSE_WIDTH_S
}

/// The driver cell, from its input ramp of `ramp_s` rising and then falling, driving the network
/// into the receiver's input; measures the 50 % delay from driver output to receiver input for the
/// falling and the rising wire edge (`wire_fall`, `wire_rise`, seconds), and from driver input to
/// receiver input for the same edges (`stage_fall`, `stage_rise`).
pub fn wire_delay_deck(bench: &WireBench, network: &Network, edges: &InputEdges) -> Result<String> {
    let (Some(driver), Some(receiver)) = (&network.driver, network.receivers.first()) else {
        bail!("net {} has no driver or no receiver pin", network.net);
    };
    let title = format!("sard wire bench: net {}, {} {} to {} {}", network.net, bench.driver.cell, driver.pin, bench.receiver.cell, receiver.pin);
    let mid = bench.corner.vdd / 2.0;
    let stop = stop_time(edges);
    let mut deck = circuit_from(bench, &title, &driver.pin, &network_lines(network, "drv", "rcv")?, edges)?;
    write!(
        deck,
        ".control\ntran {step:.9e} {stop:.9e} 0 {step:.9e}\n\
         meas tran wire_fall trig v(drv) val={mid} fall=1 targ v(rcv) val={mid} fall=1\n\
         meas tran wire_rise trig v(drv) val={mid} rise=1 targ v(rcv) val={mid} rise=1\n\
         meas tran stage_fall trig v(in) val={mid} rise=1 targ v(rcv) val={mid} fall=1\n\
         meas tran stage_rise trig v(in) val={mid} fall=1 targ v(rcv) val={mid} rise=1\n.endc\n.end\n",
        step = stop / 8000.0,
    )
    .unwrap();
    Ok(deck)
}

/// SPICE lines of a pi between the driver node and the receiver node.
pub fn pi_lines(model: &super::reduce::Pi, driver_node: &str, receiver_node: &str) -> Result<String> {
    if !(model.ohms > 0.0 && model.near >= 0.0 && model.far >= 0.0) {
        bail!("a pi of {} ohm, {} F and {} F", model.ohms, model.near, model.far);
    }
    Ok(format!(
        "cnear {driver_node} 0 {:.9e}\nrpi {driver_node} {receiver_node} {:.9e}\ncfar {receiver_node} 0 {:.9e}\n",
        model.near, model.ohms, model.far
    ))
}

/// Names of the four figures of the driver output deck at ramp `index`.
pub fn output_measures(index: usize) -> [String; 4] {
    ["out_fall", "out_rise", "slew_fall", "slew_rise"].map(|name| format!("{name}_{index}"))
}

/// The driver into `load` (SPICE lines between the nodes `drv` and `rcv`) and the receiver, once
/// for each input ramp of `ramps_s`, rising and then falling, in one ngspice run: the delay from
/// driver input to driver output and the output's transition between `slew_low` and `slew_high`
/// volts, all in seconds, named by `output_measures` of the ramp's index.
pub fn driver_output_deck(bench: &WireBench, load: &str, ramps_s: &[f64], slew_low: f64, slew_high: f64, title: &str) -> Result<String> {
    let Some(first) = ramps_s.first() else { bail!("a driver output deck without an input ramp") };
    let mid = bench.corner.vdd / 2.0;
    let mut deck = circuit(bench, &format!("sard pi bench: {title}"), "Y", load, *first)?;
    deck.push_str(".control\n");
    for (index, ramp) in ramps_s.iter().enumerate() {
        if !(*ramp > 0.0 && ramp.is_finite()) {
            bail!("input ramp {ramp} s is not a positive time");
        }
        let stop = ramp_stop_time(*ramp);
        let [out_fall, out_rise, slew_fall, slew_rise] = output_measures(index);
        write!(
            deck,
            "alter @vin[pulse] = [ 0 {vdd} 0.1n {ramp:.9e} {ramp:.9e} {PULSE_WIDTH_S:.9e} 1 ]\n\
             tran {step:.9e} {stop:.9e} 0 {step:.9e}\n\
             meas tran {out_fall} trig v(in) val={mid} rise=1 targ v(drv) val={mid} fall=1\n\
             meas tran {out_rise} trig v(in) val={mid} fall=1 targ v(drv) val={mid} rise=1\n\
             meas tran {slew_fall} trig v(drv) val={slew_high} fall=1 targ v(drv) val={slew_low} fall=1\n\
             meas tran {slew_rise} trig v(drv) val={slew_low} rise=1 targ v(drv) val={slew_high} rise=1\n",
            vdd = bench.corner.vdd,
            step = stop / 8000.0,
        )
        .unwrap();
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

/// The 50 % delay of a distributed line driven by a step, with a load at its far end.
pub fn distributed_delay(ohms: f64, farads: f64, load_farads: f64) -> f64 {
    0.377 * ohms * farads + 0.693 * ohms * load_farads
}

/// A deck that drives the network with a near-ideal step and times it to the far end under a
/// load capacitor.
pub fn step_deck(network: &Network, load_farads: f64) -> Result<String> {
    let lines = network_lines(network, "near", "far")?;
    let elmore = network.total_resistance() * (network.total_capacitance() + load_farads);
    let stop = 20.0 * elmore.max(1e-12);
    Ok(format!(
        "* sard step bench: net {}\nvstep near 0 pwl(0 0 1p 0 2p 1)\n{lines}cload far 0 {load_farads:.9e}\n\
         .control\ntran {:.9e} {:.9e} 0 {:.9e}\nmeas tran step_delay trig v(near) val=0.5 rise=1 targ v(far) val=0.5 rise=1\n.endc\n.end\n",
        network.net,
        stop / 4000.0,
        stop,
        stop / 4000.0
    ))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::wires::network::{Pin, Resistor};

    /// A uniform line of `sections` sections, its capacitance spread as a ladder.
    fn line(sections: usize, ohms: f64, farads: f64) -> Network {
        let nodes = (0..=sections).map(|index| format!("n{index}")).collect();
        let resistors = (0..sections).map(|index| Resistor { a: index, b: index + 1, ohms: ohms / sections as f64, length_um: None }).collect();
        let share = farads / sections as f64;
        let grounded = (0..=sections).map(|index| (index, if index == 0 || index == sections { share / 2.0 } else { share })).collect();
        Network {
            net: "w".into(),
            nodes,
            driver: Some(Pin { instance: "u1".into(), pin: "Y".into(), node: 0, output: true }),
            receivers: vec![Pin { instance: "u2".into(), pin: "A".into(), node: sections, output: false }],
            resistors,
            grounded,
            coupling: vec![],
        }
    }

    fn run(deck: &str) -> f64 {
        let folder = std::env::temp_dir().join(format!("sard-step-{}-{}", std::process::id(), deck.len()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().expect("ngspice is on PATH");
        std::fs::remove_dir_all(&folder).unwrap();
        let text = String::from_utf8_lossy(&output.stdout);
        crate::runner::parse_measurements(&text)["step_delay"]
    }

    #[test]
    fn a_fine_ladder_against_the_distributed_line() {
        // 1340 ohm and 300 fF, about a 1500 um met2 wire, into 20 fF: 0.377 R C + 0.693 R Cload
        // = 151.5 + 18.6 = 170.1 ps
        let network = line(100, 1340.0, 300e-15);
        let expected = distributed_delay(1340.0, 300e-15, 20e-15);
        assert!((expected - 170.13e-12).abs() < 0.1e-12, "{expected}");
        let measured = run(&step_deck(&network, 20e-15).unwrap());
        assert!(((measured - expected) / expected).abs() < 0.05, "{measured} against {expected}");

        // twice the resistance is far outside 5 %
        let doubled = run(&step_deck(&line(100, 2680.0, 300e-15), 20e-15).unwrap());
        assert!(((doubled - expected) / expected).abs() > 0.5);
    }

    #[test]
    fn one_resistor_is_no_distributed_line() {
        // the same totals as a single pi section time 0.693 R (C/2 + Cload) = 157.1 ps, 7.6 % off
        let measured = run(&step_deck(&line(1, 1340.0, 300e-15), 20e-15).unwrap());
        let expected = distributed_delay(1340.0, 300e-15, 20e-15);
        assert!(((measured - expected) / expected).abs() > 0.05, "{measured}");
    }

    #[test]
    fn side_inputs_are_tied_to_their_levels() {
        let ports: Vec<String> = ["A1", "A2", "B1", "VGND", "VPWR", "Y"].iter().map(|s| s.to_string()).collect();
        let sides = std::collections::BTreeMap::from([("A2".to_string(), true), ("B1".to_string(), false)]);
        assert_eq!(connections(&ports, "A1", "Y", "in", "drv", &sides).unwrap(), "in vdd 0 0 vdd drv");
        let short = std::collections::BTreeMap::from([("A2".to_string(), true)]);
        assert!(connections(&ports, "A1", "Y", "in", "drv", &short).is_err());
    }

    #[test]
    fn garbled_networks_fail() {
        let mut network = line(3, 300.0, 30e-15);
        network.driver = None;
        assert!(network_lines(&network, "a", "b").is_err());
        let mut network = line(3, 300.0, 30e-15);
        network.resistors[1].ohms = f64::NAN;
        assert!(network_lines(&network, "a", "b").is_err());
        let mut network = line(3, 300.0, 30e-15);
        network.grounded.push((9, 1e-15));
        assert!(network_lines(&network, "a", "b").is_err());
    }
}
