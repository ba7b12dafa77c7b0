use super::network::{Network, Resistor};
use anyhow::{Context, Result, bail};
use std::cmp::Ordering;
use std::collections::{BinaryHeap, HashSet};

/// Every resistor longer than `max_um` split into the fewest equal sections of at most `max_um`,
/// and at least `min_sections` sections in all on the network's longest resistor chain if asked
/// (`min_sections` above 1). That chain runs from the driver pin to the receiver pin farthest from
/// it along the wire, and its resistors are cut at the shorter of `max_um` and the chain length
/// over `min_sections`.
///
/// Each section's capacitance to ground is the resistor's share of the capacitance at its two
/// ends, in proportion to length, so the totals stay the same. A node's capacitance is shared
/// among the resistors that meet there by their lengths: at a node joined only to the split
/// resistor (pins do not count) the whole of it belongs to that resistor, and at a node shared
/// with other resistors the node keeps their part. The resistor's part at both ends is then
/// spread evenly along it, a half section at each end and a whole section at each new node,
/// whatever the split between the two ends was. A single resistor with half of its wire
/// capacitance C at each end thus becomes a uniform ladder of n sections, C/n at each inner node
/// and C/2n at each end. Coupling capacitors are shared and spread the same way, each keeping its
/// other net's node.
///
/// New nodes are named `<a>.<k>` after the resistor's first node `a`, numbered on from the last
/// number taken at that node and past any name the network already holds. The sections of a
/// resistor take its place in the resistor list, and new nodes go after the old ones, so pin
/// nodes keep their indices.
pub fn ladder(network: &Network, max_um: f64, min_sections: usize) -> Result<Network> {
    check(network)?;
    let net = &network.net;
    if network.resistors.is_empty() {
        bail!("net {net} has no resistors");
    }
    if !(max_um > 0.0 && max_um.is_finite()) {
        bail!("net {net}: section length {max_um} um is not a positive length");
    }
    // A via or contact has no length along the wire: it stays whole and takes no share of the
    // capacitance at its nodes.
    let lengths: Vec<f64> = network.resistors.iter().map(|resistor| resistor.length_um.unwrap_or(0.0)).collect();

    // SECTIONS OF EACH RESISTOR
    let mut limits = vec![max_um; lengths.len()];
    if min_sections > 1 {
        let (chain, chain_um) = longest_chain(network, &lengths)?;
        let limit = max_um.min(chain_um / min_sections as f64);
        for index in chain {
            limits[index] = limit;
        }
    }
    let sections: Vec<usize> = lengths.iter().zip(&limits).map(|(length, limit)| section_count(*length, *limit)).collect();

    // WIRE LENGTH AT EACH NODE
    let count = network.nodes.len();
    let mut length_at = vec![0.0; count];
    let mut kept_length_at = vec![0.0; count];
    for ((resistor, length), sections) in network.resistors.iter().zip(&lengths).zip(&sections) {
        for node in [resistor.a, resistor.b] {
            length_at[node] += length;
            if *sections == 1 {
                kept_length_at[node] += length;
            }
        }
    }

    // CAPACITANCE BY NODE AND KIND
    // Kind 0 is ground, kind k the coupling to others[k - 1].
    let mut others: Vec<String> = Vec::new();
    for (_, other, _) in &network.coupling {
        if !others.contains(other) {
            others.push(other.clone());
        }
    }
    let kinds = others.len() + 1;
    let mut before = vec![vec![0.0; kinds]; count];
    for (node, farads) in &network.grounded {
        before[*node][0] += farads;
    }
    for (node, other, farads) in &network.coupling {
        let kind = 1 + others.iter().position(|name| name == other).unwrap();
        before[*node][kind] += farads;
    }
    let mut after: Vec<Vec<f64>> = before
        .iter()
        .enumerate()
        .map(|(node, values)| {
            let kept = if length_at[node] > 0.0 { kept_length_at[node] / length_at[node] } else { 1.0 };
            values.iter().map(|farads| farads * kept).collect()
        })
        .collect();

    // SPLIT
    let mut nodes = network.nodes.clone();
    let mut taken: HashSet<String> = nodes.iter().cloned().collect();
    let mut next_number = vec![1usize; count];
    let mut resistors = Vec::with_capacity(sections.iter().sum());
    for ((resistor, length), n) in network.resistors.iter().zip(&lengths).zip(&sections) {
        let n = *n;
        if n == 1 {
            resistors.push(resistor.clone());
            continue;
        }
        let section: Vec<f64> = (0..kinds)
            .map(|kind| {
                let share_a = before[resistor.a][kind] * length / length_at[resistor.a];
                let share_b = before[resistor.b][kind] * length / length_at[resistor.b];
                (share_a + share_b) / n as f64
            })
            .collect();

        let mut section_nodes = vec![resistor.a];
        for _ in 1..n {
            let name = loop {
                let name = format!("{}.{}", network.nodes[resistor.a], next_number[resistor.a]);
                next_number[resistor.a] += 1;
                if !taken.contains(&name) {
                    break name;
                }
            };
            taken.insert(name.clone());
            nodes.push(name);
            after.push(section.clone());
            section_nodes.push(nodes.len() - 1);
        }
        section_nodes.push(resistor.b);

        for end in [resistor.a, resistor.b] {
            for (value, farads) in after[end].iter_mut().zip(&section) {
                *value += farads / 2.0;
            }
        }
        for pair in section_nodes.windows(2) {
            resistors.push(Resistor { a: pair[0], b: pair[1], ohms: resistor.ohms / n as f64, length_um: Some(length / n as f64) });
        }
    }

    // CAPACITOR LISTS
    let mut grounded = Vec::new();
    let mut coupling = Vec::new();
    for (node, values) in after.iter().enumerate() {
        if values[0] != 0.0 {
            grounded.push((node, values[0]));
        }
        for (other, farads) in others.iter().zip(&values[1..]) {
            if *farads != 0.0 {
                coupling.push((node, other.clone(), *farads));
            }
        }
    }

    Ok(Network {
        net: network.net.clone(),
        nodes,
        driver: network.driver.clone(),
        receivers: network.receivers.clone(),
        resistors,
        grounded,
        coupling,
    })
}

/// Fails unless the network has nodes, every node index is in range, every resistor joins two
/// different nodes with a finite positive resistance and, where it has one, length, and every
/// capacitor is finite and not negative.
pub fn check(network: &Network) -> Result<()> {
    let net = &network.net;
    let count = network.nodes.len();
    if count == 0 {
        bail!("net '{net}' has no nodes");
    }
    let in_range = |node: usize, what: &dyn Fn() -> String| -> Result<()> {
        if node >= count {
            bail!("net {net}: {} is on node {node}, but the net has {count} nodes", what());
        }
        Ok(())
    };

    for pin in network.driver.iter().chain(&network.receivers) {
        in_range(pin.node, &|| format!("pin {}:{}", pin.instance, pin.pin))?;
    }
    for (index, resistor) in network.resistors.iter().enumerate() {
        in_range(resistor.a, &|| format!("resistor {index}"))?;
        in_range(resistor.b, &|| format!("resistor {index}"))?;
        if resistor.a == resistor.b {
            bail!("net {net}: resistor {index} has both ends on node {}", network.nodes[resistor.a]);
        }
        if !(resistor.ohms > 0.0 && resistor.ohms.is_finite()) {
            bail!("net {net}: resistor {index} has {} ohm", resistor.ohms);
        }
        if let Some(length) = resistor.length_um
            && !(length > 0.0 && length.is_finite())
        {
            bail!("net {net}: resistor {index} is {length} um long");
        }
    }
    for (node, farads) in &network.grounded {
        in_range(*node, &|| "a grounded capacitor".to_string())?;
        if !(*farads >= 0.0 && farads.is_finite()) {
            bail!("net {net}: node {} has {farads:e} F to ground", network.nodes[*node]);
        }
    }
    for (node, other, farads) in &network.coupling {
        in_range(*node, &|| format!("the coupling capacitor to {other}"))?;
        if other.trim().is_empty() {
            bail!("net {net}: a coupling capacitor at node {} has no other node", network.nodes[*node]);
        }
        if !(*farads >= 0.0 && farads.is_finite()) {
            bail!("net {net}: node {} has {farads:e} F to {other}", network.nodes[*node]);
        }
    }
    Ok(())
}

fn section_count(length: f64, limit: f64) -> usize {
    // Shave the ratio by a part in 10^9 so that a resistor of exactly the limit, or a whole
    // multiple of it, is not cut once more by rounding.
    ((length / limit) * (1.0 - 1e-9)).ceil().max(1.0) as usize
}

/// A node reached at a length along the wire, nearest first in a heap.
#[derive(PartialEq)]
struct Reach(f64, usize);

impl Eq for Reach {}

impl Ord for Reach {
    fn cmp(&self, other: &Self) -> Ordering {
        other.0.total_cmp(&self.0).then(other.1.cmp(&self.1))
    }
}

impl PartialOrd for Reach {
    fn partial_cmp(&self, other: &Self) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

/// The resistors on the shortest path from the driver pin to the receiver pin that lies farthest
/// along the wire, and the path's length.
fn longest_chain(network: &Network, lengths: &[f64]) -> Result<(Vec<usize>, f64)> {
    let net = &network.net;
    let driver = network.driver.as_ref().with_context(|| format!("net {net} has no driver pin to count sections from"))?;
    if network.receivers.is_empty() {
        bail!("net {net} has no receiver pin to count sections to");
    }

    let count = network.nodes.len();
    let mut joined: Vec<Vec<(usize, usize)>> = vec![Vec::new(); count];
    for (index, resistor) in network.resistors.iter().enumerate() {
        joined[resistor.a].push((index, resistor.b));
        joined[resistor.b].push((index, resistor.a));
    }

    let mut distance = vec![f64::INFINITY; count];
    let mut through: Vec<Option<usize>> = vec![None; count];
    let mut heap = BinaryHeap::from([Reach(0.0, driver.node)]);
    distance[driver.node] = 0.0;
    while let Some(Reach(length, node)) = heap.pop() {
        if length > distance[node] {
            continue;
        }
        for (index, next) in &joined[node] {
            let reached = length + lengths[*index];
            if reached < distance[*next] {
                distance[*next] = reached;
                through[*next] = Some(*index);
                heap.push(Reach(reached, *next));
            }
        }
    }

    let mut farthest = &network.receivers[0];
    for receiver in &network.receivers {
        if distance[receiver.node].is_infinite() {
            bail!("net {net}: no resistor path joins receiver {}:{} to the driver", receiver.instance, receiver.pin);
        }
        if distance[receiver.node] > distance[farthest.node] {
            farthest = receiver;
        }
    }
    let chain_um = distance[farthest.node];
    if chain_um == 0.0 {
        bail!("net {net}: receiver {}:{} sits on the driver's node", farthest.instance, farthest.pin);
    }

    let mut chain = Vec::new();
    let mut node = farthest.node;
    while let Some(index) = through[node] {
        chain.push(index);
        let resistor = &network.resistors[index];
        node = if resistor.a == node { resistor.b } else { resistor.a };
    }
    Ok((chain, chain_um))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::wires::network::Pin;

    const FF: f64 = 1e-15;

    fn pin(instance: &str, name: &str, node: usize, output: bool) -> Pin {
        Pin { instance: instance.into(), pin: name.into(), node, output }
    }

    fn resistor(a: usize, b: usize, ohms: f64, length_um: f64) -> Resistor {
        Resistor { a, b, ohms, length_um: Some(length_um) }
    }

    /// One straight run from u1:Y to u2:A, as extresist returns it, with its capacitance at the ends.
    fn straight(length_um: f64, ohms: f64, near: f64, far: f64) -> Network {
        Network {
            net: "w".into(),
            nodes: vec!["n0".into(), "n1".into()],
            driver: Some(pin("u1", "Y", 0, true)),
            receivers: vec![pin("u2", "A", 1, false)],
            resistors: vec![resistor(0, 1, ohms, length_um)],
            grounded: vec![(0, near), (1, far)],
            coupling: vec![],
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    fn grounded_at(network: &Network, node: usize) -> f64 {
        network.grounded.iter().filter(|(at, _)| *at == node).map(|(_, farads)| farads).sum()
    }

    #[test]
    fn twenty_five_um_becomes_three_sections() {
        let network = straight(25.0, 187.5, 1.25 * FF, 2.5 * FF);
        let split = ladder(&network, 10.0, 0).unwrap();
        assert_eq!(split.resistors.len(), 3);
        assert_eq!(split.nodes, ["n0", "n1", "n0.1", "n0.2"]);
        assert!(split.resistors.iter().all(|resistor| close(resistor.ohms, 62.5) && close(resistor.length_um.unwrap(), 25.0 / 3.0)));
        assert!(close(split.total_resistance(), 187.5));
        assert!(close(split.total_capacitance(), 3.75 * FF));

        // the sections run from the driver's node to the receiver's in order
        let ends: Vec<(usize, usize)> = split.resistors.iter().map(|resistor| (resistor.a, resistor.b)).collect();
        assert_eq!(ends, [(0, 2), (2, 3), (3, 1)]);
        assert_eq!((split.driver, split.receivers), (network.driver, network.receivers));
    }

    #[test]
    fn ten_um_stays_whole_and_ten_point_zero_one_splits_in_two() {
        let whole = straight(10.0, 75.0, FF, FF);
        assert_eq!(ladder(&whole, 10.0, 0).unwrap(), whole);
        let split = ladder(&straight(10.01, 75.0, FF, FF), 10.0, 0).unwrap();
        assert_eq!(split.resistors.len(), 2);
        assert!(close(split.resistors[0].ohms, 37.5));

        // a whole multiple of the limit is not cut once more by rounding
        assert_eq!(ladder(&straight(2.1, 1.0, FF, FF), 0.3, 0).unwrap().resistors.len(), 7);
        assert_eq!(ladder(&straight(30.0, 1.0, FF, FF), 10.0, 0).unwrap().resistors.len(), 3);
    }

    #[test]
    fn twenty_sections_asked_on_fifteen_um() {
        let split = ladder(&straight(15.0, 112.5, 1.5 * FF, 1.5 * FF), 10.0, 20).unwrap();
        assert_eq!(split.resistors.len(), 20);
        assert!(split.resistors.iter().all(|resistor| close(resistor.ohms, 5.625) && close(resistor.length_um.unwrap(), 0.75)));
        assert!(close(split.total_capacitance(), 3.0 * FF));

        // 25 um makes three sections of itself, and a fourth only when four are asked
        assert_eq!(ladder(&straight(25.0, 187.5, FF, FF), 10.0, 3).unwrap().resistors.len(), 3);
        assert_eq!(ladder(&straight(25.0, 187.5, FF, FF), 10.0, 4).unwrap().resistors.len(), 4);

        // min_sections of 0 or 1 asks for nothing more than the length rule
        assert_eq!(ladder(&straight(15.0, 112.5, FF, FF), 10.0, 1).unwrap().resistors.len(), 2);
        assert_eq!(ladder(&straight(15.0, 112.5, FF, FF), 10.0, 0).unwrap().resistors.len(), 2);
    }

    #[test]
    fn uniform_ladder_capacitance_by_hand() {
        // 3 fF on 30 um in three sections: 1 fF a section, 0.5 fF at each end
        let expected = [(0, 0.5), (1, 0.5), (2, 1.0), (3, 1.0)];
        for (near, far) in [(1.5, 1.5), (1.0, 2.0), (2.0, 1.0)] {
            let split = ladder(&straight(30.0, 225.0, near * FF, far * FF), 10.0, 0).unwrap();
            assert_eq!(split.grounded.len(), 4);
            for (node, femtofarads) in expected {
                assert!(close(grounded_at(&split, node), femtofarads * FF), "{near} and {far} fF: node {node} {:?}", split.grounded);
            }
        }
    }

    /// n0 (u1:Y) to n1 over 20 um, n1 to n2 (u2:A) over 5 um.
    fn junction() -> Network {
        Network {
            net: "w".into(),
            nodes: vec!["n0".into(), "n1".into(), "n2".into()],
            driver: Some(pin("u1", "Y", 0, true)),
            receivers: vec![pin("u2", "A", 2, false)],
            resistors: vec![resistor(0, 1, 150.0, 20.0), resistor(1, 2, 37.5, 5.0)],
            grounded: vec![(0, 1.0 * FF), (1, 2.5 * FF), (2, 0.25 * FF)],
            coupling: vec![(1, "agg:1".into(), 0.5 * FF), (2, "agg:2".into(), 0.125 * FF)],
        }
    }

    #[test]
    fn shared_node_keeps_the_part_of_its_other_resistor() {
        let split = ladder(&junction(), 10.0, 0).unwrap();
        assert_eq!(split.nodes, ["n0", "n1", "n2", "n0.1"]);

        // n1 holds 2.5 fF: 2 fF (20 of 25 um) goes to the split resistor, 0.5 fF stays.
        // The split resistor carries 1 + 2 = 3 fF, 1.5 fF a section.
        for (node, femtofarads) in [(0, 0.75), (1, 0.5 + 0.75), (2, 0.25), (3, 1.5)] {
            assert!(close(grounded_at(&split, node), femtofarads * FF), "node {node}: {:?}", split.grounded);
        }

        // 0.4 of the 0.5 fF to agg:1 spreads the same way, and agg:2 is untouched
        let coupled = |node: usize, other: &str| -> f64 {
            split.coupling.iter().filter(|(at, name, _)| *at == node && name == other).map(|(_, _, farads)| farads).sum()
        };
        for (node, femtofarads) in [(0, 0.1), (1, 0.1 + 0.1), (3, 0.2)] {
            assert!(close(coupled(node, "agg:1"), femtofarads * FF), "node {node}: {:?}", split.coupling);
        }
        assert!(close(coupled(2, "agg:2"), 0.125 * FF));
        assert_eq!(split.coupling.len(), 4);
        assert!(close(split.total_capacitance(), junction().total_capacitance()));
    }

    #[test]
    fn new_names_number_on_at_a_node_that_starts_two_resistors() {
        let mut network = junction();
        network.nodes[1] = "n0.3".into();
        network.resistors[1] = resistor(0, 2, 150.0, 20.0);
        let split = ladder(&network, 5.0, 0).unwrap();
        assert_eq!(split.nodes[3..], ["n0.1", "n0.2", "n0.4", "n0.5", "n0.6", "n0.7"]);
    }

    /// A driver at n0, a junction n1 4 um on, a receiver 6 um past it and another 2 um past it.
    fn two_receivers(far_first: bool) -> Network {
        let mut receivers = vec![pin("u2", "A", 2, false), pin("u3", "A", 3, false)];
        if !far_first {
            receivers.reverse();
        }
        Network {
            net: "w".into(),
            nodes: vec!["n0".into(), "n1".into(), "n2".into(), "n3".into()],
            driver: Some(pin("u1", "Y", 0, true)),
            receivers,
            resistors: vec![resistor(0, 1, 30.0, 4.0), resistor(1, 2, 45.0, 6.0), resistor(1, 3, 15.0, 2.0)],
            grounded: vec![(0, 0.5 * FF), (1, 1.0 * FF), (2, 0.75 * FF), (3, 0.25 * FF)],
            coupling: vec![],
        }
    }

    #[test]
    fn sections_are_counted_on_the_way_to_the_farthest_receiver_in_either_order() {
        for far_first in [true, false] {
            let split = ladder(&two_receivers(far_first), 10.0, 10).unwrap();
            let sections = |length: f64| split.resistors.iter().filter(|resistor| close(resistor.length_um.unwrap(), length)).count();

            // 10 um to u2 in 1 um sections, and the 2 um stub to u3 left whole
            assert_eq!(split.resistors.len(), 4 + 6 + 1, "far receiver first: {far_first}");
            assert_eq!(sections(1.0), 10);
            assert_eq!(sections(2.0), 1);
            assert!(close(split.total_capacitance(), 2.5 * FF));
        }

        // with the stub the longer branch, the chain runs to u3 instead
        let mut network = two_receivers(true);
        network.resistors[2].length_um = Some(16.0);
        let split = ladder(&network, 10.0, 10).unwrap();
        assert_eq!(split.resistors.len(), 2 + 1 + 8);
    }

    #[test]
    fn garbled_and_empty_networks_fail() {
        let good = junction();
        let fails = |change: &dyn Fn(&mut Network), why: &str| {
            let mut network = good.clone();
            change(&mut network);
            assert!(ladder(&network, 10.0, 20).is_err(), "{why}");
        };
        fails(&|network| network.resistors[0].length_um = Some(f64::NAN), "NaN length");
        fails(&|network| network.resistors[0].length_um = Some(-20.0), "negative length");
        fails(&|network| network.resistors[0].length_um = Some(0.0), "zero length");
        fails(&|network| network.resistors[1].ohms = f64::NAN, "NaN resistance");
        fails(&|network| network.resistors[1].ohms = -37.5, "negative resistance");
        fails(&|network| network.resistors[1].ohms = 0.0, "zero resistance");
        fails(&|network| network.resistors[1].b = 3, "resistor node out of range");
        fails(&|network| network.resistors[1].b = 1, "resistor on one node");
        fails(&|network| network.grounded[0].0 = 3, "capacitor node out of range");
        fails(&|network| network.grounded[0].1 = f64::NAN, "NaN capacitance");
        fails(&|network| network.grounded[0].1 = -FF, "negative capacitance");
        fails(&|network| network.coupling[0].2 = f64::NAN, "NaN coupling");
        fails(&|network| network.coupling[0].1 = String::new(), "coupling without its other node");
        fails(&|network| network.receivers[0].node = 7, "pin node out of range");
        fails(&|network| network.receivers[0].node = 0, "receiver on the driver's node");
        fails(&|network| network.driver = None, "sections asked without a driver");
        fails(&|network| network.receivers.clear(), "sections asked without a receiver");
        fails(&|network| network.resistors.truncate(1), "receiver cut off");
        fails(&|network| network.resistors.clear(), "no resistors");
        fails(&|network| *network = Network::default(), "empty network");

        assert!(ladder(&good, 0.0, 0).is_err());

        // a via has no length: it stays whole, and the totals stay the same
        let mut via = good.clone();
        via.resistors[0].length_um = None;
        let split = ladder(&via, 10.0, 1).unwrap();
        assert!(split.resistors.iter().any(|resistor| resistor.length_um.is_none() && resistor.ohms == via.resistors[0].ohms));
        assert!((split.total_resistance() - via.total_resistance()).abs() < 1e-9);
        assert!((split.total_capacitance() - via.total_capacitance()).abs() < 1e-24);
        assert!(ladder(&good, -10.0, 0).is_err());
        assert!(ladder(&good, f64::NAN, 0).is_err());
        assert!(ladder(&good, 10.0, 20).is_ok());
    }
}
