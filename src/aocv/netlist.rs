use super::depth::{Depths, Instance, Netlist, depths};
use crate::verilog::write as verilog;
use super::{Chain, Deck, INPUT, StageCell, WIRE};
use crate::wires::network::{Network, Pin};
use anyhow::{Context, Result, bail, ensure};
use std::path::Path;

/// The module of a deck's netlist, and the stem of its Verilog and SPEF.
pub fn top(deck: Deck) -> &'static str {
    match deck {
        Deck::Chains => "aocv_chains",
        Deck::Shared => "aocv_shared",
    }
}

pub fn stem(deck: Deck) -> &'static str {
    match deck {
        Deck::Chains => "chains",
        Deck::Shared => "shared",
    }
}

// NETLIST

/// The tapped pin of `depth`: the chain input of the stage after it.
pub fn tap_pin(chain: Chain, depth: usize, input: &str) -> String {
    format!("{}/{input}", chain.instance(depth + 1))
}

/// A deck's chains: stages 1 to `stages()` and the receiver of each chain are instances of the
/// stage cell, stage 1 fed by the input port and stage k driving net `net(k)` to stage k + 1, the
/// shared instance listed once. The receiver's output is joined to nothing, so OpenSTA ends each
/// chain's paths there and no port loads it. The side inputs are left open: OpenSTA times the
/// chain input's unconditional group, which is the greatest over the side states.
pub fn chains_netlist(stage_cell: &StageCell, chains: &[Chain]) -> Netlist {
    let mut instances = Vec::new();
    for chain in chains {
        for stage in (1..=chain.stages() + 1).filter(|stage| chain.lists(*stage)) {
            let input = if stage == 1 { INPUT.to_string() } else { chain.net(stage - 1) };
            let output = (stage <= chain.stages()).then(|| chain.net(stage));
            instances.push(Instance {
                name: chain.instance(stage),
                cell: stage_cell.name.clone(),
                inputs: vec![(stage_cell.input.clone(), input)],
                outputs: vec![(stage_cell.output.clone(), output)],
            });
        }
    }
    Netlist { inputs: vec![INPUT.to_string()], outputs: Vec::new(), instances }
}

/// Which pins of a deck's chains end paths besides the receivers' outputs.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Endpoints {
    /// the taps of each chain
    Taps,
    /// every measured stage, so that each stage output of the check chain is captured
    Measured,
}

/// The depth of each instance and net of a deck's chains by the shortest path through it: a
/// stage takes the depth of the first endpoint at or after it, and the stages after a chain's
/// last endpoint the depth of the receiver's output.
pub fn chain_depths(stage_cell: &StageCell, chains: &[Chain], endpoints: Endpoints) -> Result<Depths> {
    let pins: Vec<(String, String)> = chains
        .iter()
        .flat_map(|chain| {
            let depths = match endpoints {
                Endpoints::Taps => chain.taps(),
                Endpoints::Measured => chain.measured(),
            };
            depths.iter().map(move |depth| (chain.instance(depth + 1), stage_cell.input.clone()))
        })
        .collect();
    depths(&chains_netlist(stage_cell, chains), &pins)
}

// SPEF

/// The network of `WIRE` from the wire table `table`, stored by `sard wires` under `build`, as
/// its full RC ladder: sections of at most `SECTION_UM`, as the wire flow times it.
pub fn wire_ladder(build: &Path, table: &Path) -> Result<Network> {
    let table = crate::wires::layout::read_table(table)?;
    let wire = table.iter().find(|wire| wire.name == WIRE).with_context(|| format!("wire {WIRE} is not in the wire table"))?;
    let network = crate::wires::layout::stored_network(build, wire)?;
    crate::wires::ladder::ladder(&network, crate::wires::SECTION_UM, 1).with_context(|| format!("ladder of wire {WIRE}"))
}

/// The wire network as net `net(k)` of `chain`: its driver pin becomes stage k's output and its
/// one receiver pin stage k + 1's chain input. Its coupling capacitance is written as capacitance
/// to ground, the nets it coupled to in the wire's own bench not being in the chains. A network
/// without one driver and one receiver pin fails.
pub fn chain_net(wire: &Network, chain: Chain, stage: usize, stage_cell: &StageCell) -> Result<Network> {
    ensure!(stage >= 1 && stage <= chain.stages(), "stage {stage} is not a driving stage of the {:?} chain", chain);
    let driver = wire.driver.as_ref().with_context(|| format!("wire {} has no driver pin", wire.net))?;
    let [receiver] = &wire.receivers[..] else { bail!("wire {} has {} receiver pins, not one", wire.net, wire.receivers.len()) };
    let mut net = crate::wires::fold_outside(wire, &[]);
    net.net = chain.net(stage);
    net.driver = Some(Pin { instance: chain.instance(stage), pin: stage_cell.output.clone(), node: driver.node, output: true });
    net.receivers = vec![Pin { instance: chain.instance(stage + 1), pin: stage_cell.input.clone(), node: receiver.node, output: false }];
    Ok(net)
}

/// The shared net: one copy of the wire to each path's second stage, the copies joined at the
/// driver's node, as the deck joins them.
pub fn shared_net(wire: &Network, chains: &[Chain], stage_cell: &StageCell) -> Result<Network> {
    let mut copies = chains.iter().map(|chain| chain_net(wire, *chain, 1, stage_cell));
    let mut net = copies.next().context("a shared net of no path")??;
    let driver = net.driver.as_ref().context("a shared net without a driver")?.node;
    for (chain, copy) in chains.iter().skip(1).zip(copies) {
        let copy = copy?;
        let offset = net.nodes.len();
        let node = |index: usize| if index == driver { driver } else if index < driver { offset + index } else { offset + index - 1 };
        net.nodes.extend(copy.nodes.iter().enumerate().filter(|(index, _)| *index != driver).map(|(_, name)| format!("{name}_{}", chain.prefix())));
        net.resistors.extend(copy.resistors.iter().map(|resistor| crate::wires::network::Resistor { a: node(resistor.a), b: node(resistor.b), ..resistor.clone() }));
        net.grounded.extend(copy.grounded.iter().map(|(index, farads)| (node(*index), *farads)));
        net.receivers.extend(copy.receivers.iter().map(|pin| Pin { node: node(pin.node), ..pin.clone() }));
    }
    Ok(net)
}

/// One SPEF of every wire net of a deck's chains, each a copy of `wire`.
pub fn chains_spef(wire: &Network, stage_cell: &StageCell, deck: Deck) -> Result<String> {
    let chains = deck.chains();
    let mut nets = Vec::new();
    let mut cells = Vec::new();
    for chain in chains {
        for stage in 1..=chain.stages() {
            if stage == 1 && chain.shares_first() {
                if chain.lists(1) {
                    nets.push(shared_net(wire, chains, stage_cell)?);
                }
            } else {
                nets.push(chain_net(wire, *chain, stage, stage_cell)?);
            }
        }
        for stage in (1..=chain.stages() + 1).filter(|stage| chain.lists(*stage)) {
            cells.push((chain.instance(stage), stage_cell.name.clone()));
        }
    }
    crate::wires::spef::write_nets(&nets, top(deck), &cells)
}

/// Writes a deck's Verilog and SPEF into `folder`, as `chains.v` and `chains.spef` or
/// `shared.v` and `shared.spef`.
pub fn write_chains(folder: &Path, wire: &Network, stage_cell: &StageCell, deck: Deck) -> Result<()> {
    std::fs::create_dir_all(folder)?;
    let stem = stem(deck);
    std::fs::write(folder.join(format!("{stem}.v")), verilog(&chains_netlist(stage_cell, deck.chains()), top(deck))?)?;
    std::fs::write(folder.join(format!("{stem}.spef")), chains_spef(wire, stage_cell, deck)?)?;
    Ok(())
}

#[cfg(test)]
pub mod testing {
    use super::*;
    use crate::wires::network::Resistor;

    pub const FF: f64 = 1e-15;

    pub fn inverter() -> StageCell {
        StageCell { name: "sky130_fd_sc_hd__clkinv_8".into(), input: "A".into(), output: "Y".into(), ties: vec![] }
    }

    /// A made-up wire of two 300 ohm resistors from u1:Y to u2:A, 5, 20 and 5 fF to ground, and
    /// 1 fF to the wire bench's port `in` and 2 fF to VGND, which the chains write to ground.
    pub fn small_wire() -> Network {
        Network {
            net: "w".into(),
            nodes: vec!["w.0".into(), "w.1".into(), "w.2".into()],
            driver: Some(Pin { instance: "u1".into(), pin: "Y".into(), node: 0, output: true }),
            receivers: vec![Pin { instance: "u2".into(), pin: "A".into(), node: 2, output: false }],
            resistors: vec![Resistor { a: 0, b: 1, ohms: 300.0, length_um: Some(100.0) }, Resistor { a: 1, b: 2, ohms: 300.0, length_um: Some(100.0) }],
            grounded: vec![(0, 5.0 * FF), (1, 20.0 * FF), (2, 5.0 * FF)],
            coupling: vec![(1, "in".into(), 1.0 * FF), (1, "VGND".into(), 2.0 * FF)],
        }
    }
}

#[cfg(test)]
mod tests {
    use super::testing::{FF, inverter, small_wire};
    use super::*;
    use crate::aocv::{CHAINS, SHARED};

    #[test]
    fn verilog_of_both_chains() {
        let text = verilog(&chains_netlist(&inverter(), &CHAINS), top(Deck::Chains)).unwrap();
        assert!(text.starts_with("module aocv_chains (in);\n  input in;\n  wire fn1;\n"), "{text}");
        assert!(text.contains("\n  sky130_fd_sc_hd__clkinv_8 f1 (.A(in), .Y(fn1));\n"), "{text}");
        assert!(text.contains("\n  sky130_fd_sc_hd__clkinv_8 f16 (.A(fn15), .Y(fn16));\n"), "{text}");
        assert!(text.contains("\n  sky130_fd_sc_hd__clkinv_8 f17 (.A(fn16), .Y());\n"), "{text}");
        assert!(text.contains("\n  sky130_fd_sc_hd__clkinv_8 c1 (.A(in), .Y(cn1));\n"), "{text}");
        assert!(text.contains("\n  sky130_fd_sc_hd__clkinv_8 c13 (.A(cn12), .Y());\nendmodule\n"), "{text}");
        assert_eq!(text.matches("  wire ").count(), 28);
        assert_eq!(text.matches(" (.A(").count(), 30);
        assert!(verilog(&chains_netlist(&StageCell { name: "sky130 cell".into(), ..inverter() }, &CHAINS), "aocv_chains").is_err());
        assert!(verilog(&chains_netlist(&inverter(), &CHAINS), "1top").is_err());
        let shared = verilog(&chains_netlist(&inverter(), &SHARED), top(Deck::Shared)).unwrap();
        assert_eq!(shared.matches("(.A(sn1)").count(), 2, "{shared}");
        assert_eq!(shared.matches(" s1 (.A(in), .Y(sn1));").count(), 1, "{shared}");
        assert_eq!(shared.matches(" (.A(").count(), 1 + 2 + 16);
    }

    #[test]
    fn depths_of_the_chains() {
        let found = chain_depths(&inverter(), &CHAINS, Endpoints::Taps).unwrap();
        let instance = |name: &str| found.instances[name];
        for (name, depth) in [("f1", 1), ("f2", 2), ("f3", 4), ("f4", 4), ("f5", 8), ("f8", 8), ("f9", 16), ("f16", 16), ("f17", 17)] {
            assert_eq!(instance(name), depth, "{name}");
        }
        for (name, depth) in [("c1", 3), ("c3", 3), ("c4", 12), ("c12", 12), ("c13", 13)] {
            assert_eq!(instance(name), depth, "{name}");
        }
        assert_eq!(found.instances.len(), 30);
        assert_eq!(found.nets.len(), 28);
        assert_eq!((found.nets["fn2"], found.nets["fn3"], found.nets["cn3"], found.nets["cn4"]), (2, 4, 3, 12));

        // every stage output of the check chain captured
        let tapped = chain_depths(&inverter(), &CHAINS, Endpoints::Measured).unwrap();
        for stage in 1..=12 {
            assert_eq!(tapped.instances[&format!("c{stage}")], stage);
        }
        assert_eq!(tapped.instances["f3"], 4, "the fit chain keeps its taps");

        // the shared instance takes the short path's depth
        let shared = chain_depths(&inverter(), &SHARED, Endpoints::Taps).unwrap();
        assert_eq!((shared.instances["s1"], shared.instances["a2"], shared.instances["b2"], shared.instances["b16"]), (2, 2, 16, 16));
        assert_eq!((shared.nets["sn1"], shared.nets["an2"], shared.nets["bn2"]), (2, 2, 16));
        assert_eq!(shared.instances.len(), 19);
    }

    #[test]
    fn each_chain_net_is_a_renamed_copy_of_the_wire() {
        let net = chain_net(&small_wire(), Chain::Fit, 5, &inverter()).unwrap();
        assert_eq!(net.net, "fn5");
        assert_eq!(net.driver, Some(Pin { instance: "f5".into(), pin: "Y".into(), node: 0, output: true }));
        assert_eq!(net.receivers, [Pin { instance: "f6".into(), pin: "A".into(), node: 2, output: false }]);
        assert!(net.coupling.is_empty());
        assert!((net.total_capacitance() / (33.0 * FF) - 1.0).abs() < 1e-12);
        assert!(chain_net(&small_wire(), Chain::Check, 13, &inverter()).is_err(), "the receiver drives no wire");
        assert!(chain_net(&small_wire(), Chain::Check, 0, &inverter()).is_err());
        let mut two = small_wire();
        two.receivers.push(Pin { instance: "u3".into(), pin: "A".into(), node: 1, output: false });
        assert!(chain_net(&two, Chain::Fit, 1, &inverter()).is_err());
        let mut none = small_wire();
        none.driver = None;
        assert!(chain_net(&none, Chain::Fit, 1, &inverter()).is_err());

        let spef = chains_spef(&small_wire(), &inverter(), Deck::Chains).unwrap();
        assert_eq!(spef.matches("*D_NET ").count(), 28);
        assert_eq!(spef.matches("*SPEF ").count(), 1);
        assert!(spef.contains("\n*D_NET *1 33\n*CONN\n*I *2:Y O *D sky130_fd_sc_hd__clkinv_8\n*I *3:A I *D sky130_fd_sc_hd__clkinv_8\n"), "{spef}");
        assert!(spef.contains("*NAME_MAP\n*1 fn1\n*2 f1\n*3 f2\n*4 fn2\n*5 f3\n"), "{spef}");

        // the shared net: two copies joined at the driver's node
        let shared = shared_net(&small_wire(), &SHARED, &inverter()).unwrap();
        assert_eq!(shared.nodes.len(), 5);
        assert!((shared.total_capacitance() / (66.0 * FF) - 1.0).abs() < 1e-12);
        assert_eq!(shared.resistors.len(), 4);
        assert_eq!((shared.resistors[2].a, shared.resistors[2].b, shared.resistors[3].a, shared.resistors[3].b), (0, 3, 3, 4));
        assert_eq!(shared.receivers.iter().map(|pin| (pin.instance.as_str(), pin.node)).collect::<Vec<_>>(), [("a2", 2), ("b2", 4)]);
        let spef = chains_spef(&small_wire(), &inverter(), Deck::Shared).unwrap();
        assert_eq!(spef.matches("*D_NET ").count(), 1 + 1 + 15);
        assert!(spef.contains("*D_NET *1 66\n"), "{spef}");
    }
}
