use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};

pub use crate::verilog::{Instance, Netlist};

/// The depth of each instance and of each net an instance drives.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Depths {
    pub instances: BTreeMap<String, usize>,
    pub nets: BTreeMap<String, usize>,
}

/// The depth of every instance: the number of cell stages of the shortest path through it from a
/// primary input to an endpoint. Endpoints are the primary outputs, the instance input pins
/// given as (instance, pin) in `endpoints`, and the output pins that drive nothing (where
/// OpenSTA ends an unconstrained path). The stages of a path are the instances it passes through
/// from input to output pin, so a path to an input pin does not count that pin's instance. A net
/// takes the depth of the instance that drives it; a net driven by no instance has none.
///
/// A loop of instances fails, as does an instance that no path from a primary input reaches or
/// from which no path reaches an endpoint, a net with two drivers, an endpoint pin that is not an
/// input pin of the netlist, and two instances of one name.
pub fn depths(netlist: &Netlist, endpoints: &[(String, String)]) -> Result<Depths> {
    let count = netlist.instances.len();
    let mut index_of: BTreeMap<&str, usize> = BTreeMap::new();
    for (index, instance) in netlist.instances.iter().enumerate() {
        if index_of.insert(&instance.name, index).is_some() {
            bail!("two instances are named {}", instance.name);
        }
    }
    let mut driver: BTreeMap<&str, usize> = BTreeMap::new();
    for (index, instance) in netlist.instances.iter().enumerate() {
        for (pin, net) in &instance.outputs {
            let Some(net) = net else { continue };
            if netlist.inputs.contains(net) {
                bail!("net {net} is a primary input and is driven by {}/{pin}", instance.name);
            }
            if let Some(other) = driver.insert(net, index) {
                bail!("net {net} is driven by both {} and {}", netlist.instances[other].name, instance.name);
            }
        }
    }
    let mut loads: BTreeMap<&str, Vec<(usize, &str)>> = BTreeMap::new();
    for (index, instance) in netlist.instances.iter().enumerate() {
        for (pin, net) in &instance.inputs {
            loads.entry(net.as_str()).or_default().push((index, pin.as_str()));
        }
    }
    let ends: BTreeSet<(&str, &str)> = endpoints.iter().map(|(instance, pin)| (instance.as_str(), pin.as_str())).collect();
    for (instance, pin) in &ends {
        let known = index_of.get(instance).is_some_and(|index| netlist.instances[*index].inputs.iter().any(|(name, _)| name == pin));
        if !known {
            bail!("endpoint {instance}/{pin} is not an input pin of the netlist");
        }
    }

    // the instances that each instance drives, and an order with every driver before its loads
    let fanout: Vec<Vec<usize>> = netlist
        .instances
        .iter()
        .map(|instance| {
            let mut next: Vec<usize> = instance
                .outputs
                .iter()
                .filter_map(|(_, net)| net.as_deref())
                .flat_map(|net| loads.get(net).into_iter().flatten().map(|(load, _)| *load))
                .collect();
            next.sort_unstable();
            next.dedup();
            next
        })
        .collect();
    let order = topological(netlist, &fanout)?;

    // stages from a primary input up to and through each instance
    const NONE: usize = usize::MAX;
    let mut up = vec![NONE; count];
    for &index in &order {
        let instance = &netlist.instances[index];
        let before = instance
            .inputs
            .iter()
            .map(|(_, net)| if netlist.inputs.contains(net) { 0 } else { driver.get(net.as_str()).map_or(NONE, |driver| up[*driver]) })
            .min()
            .unwrap_or(NONE);
        up[index] = if before == NONE { NONE } else { before + 1 };
    }
    // stages after each instance down to an endpoint
    let mut down = vec![NONE; count];
    for &index in order.iter().rev() {
        let instance = &netlist.instances[index];
        let mut least = NONE;
        for (_, net) in &instance.outputs {
            let Some(net) = net else {
                least = 0;
                continue;
            };
            let fed = loads.get(net.as_str()).map_or(&[][..], |fed| fed.as_slice());
            if netlist.outputs.contains(net) || fed.is_empty() {
                least = 0;
            }
            for (load, pin) in fed {
                if ends.contains(&(netlist.instances[*load].name.as_str(), *pin)) {
                    least = 0;
                } else if down[*load] != NONE {
                    least = least.min(down[*load] + 1);
                }
            }
        }
        down[index] = least;
    }

    let mut found = Depths::default();
    for (index, instance) in netlist.instances.iter().enumerate() {
        if up[index] == NONE {
            bail!("no path from a primary input reaches instance {}", instance.name);
        }
        if down[index] == NONE {
            bail!("no path from instance {} reaches an endpoint", instance.name);
        }
        let depth = up[index] + down[index];
        found.instances.insert(instance.name.clone(), depth);
        for net in instance.outputs.iter().filter_map(|(_, net)| net.as_ref()) {
            found.nets.insert(net.clone(), depth);
        }
    }
    Ok(found)
}

/// The instances with each before all it drives; a loop fails, naming an instance on it.
fn topological(netlist: &Netlist, fanout: &[Vec<usize>]) -> Result<Vec<usize>> {
    let count = fanout.len();
    let mut fed_by = vec![0usize; count];
    for next in fanout.iter().flatten() {
        fed_by[*next] += 1;
    }
    let mut ready: Vec<usize> = (0..count).filter(|index| fed_by[*index] == 0).collect();
    let mut order = Vec::with_capacity(count);
    while let Some(index) = ready.pop() {
        order.push(index);
        for next in &fanout[index] {
            fed_by[*next] -= 1;
            if fed_by[*next] == 0 {
                ready.push(*next);
            }
        }
    }
    if order.len() < count {
        let on_loop = (0..count).find(|index| fed_by[*index] > 0).context("a loop without an instance")?;
        bail!("the netlist has a loop through instance {}", netlist.instances[on_loop].name);
    }
    Ok(order)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter(name: &str, input: &str, output: Option<&str>) -> Instance {
        Instance {
            name: name.into(),
            cell: "sky130_fd_sc_hd__clkinv_8".into(),
            inputs: vec![("A".into(), input.into())],
            outputs: vec![("Y".into(), output.map(String::from))],
        }
    }

    /// u0 drives output a through u1 (a path of 2 stages) and output b through a chain of 15
    /// inverters v1..v15 (16 stages); the branch to b is listed first or second.
    fn fork(short_first: bool) -> Netlist {
        let mut short = vec![inverter("u1", "x", Some("a"))];
        let mut long = Vec::new();
        for k in 1..=15 {
            let input = if k == 1 { "x".to_string() } else { format!("y{}", k - 1) };
            let output = if k == 15 { "b".to_string() } else { format!("y{k}") };
            long.push(inverter(&format!("v{k}"), &input, Some(&output)));
        }
        let mut instances = vec![inverter("u0", "in", Some("x"))];
        if short_first {
            instances.append(&mut short);
            instances.append(&mut long);
        } else {
            instances.append(&mut long);
            instances.append(&mut short);
        }
        Netlist { inputs: vec!["in".into()], outputs: vec!["a".into(), "b".into()], instances }
    }

    #[test]
    fn the_shortest_path_through_each_instance() {
        for short_first in [true, false] {
            let found = depths(&fork(short_first), &[]).unwrap();
            assert_eq!(found.instances["u0"], 2, "short branch first: {short_first}");
            assert_eq!(found.instances["u1"], 2);
            for k in 1..=15 {
                assert_eq!(found.instances[&format!("v{k}")], 16);
            }
            assert_eq!(found.nets["x"], 2);
            assert_eq!(found.nets["y3"], 16);
            assert_eq!(found.nets["b"], 16);
            assert!(!found.nets.contains_key("in"));
        }
    }

    #[test]
    fn tapped_pins_and_dangling_outputs_end_paths() {
        // in -> s1 -> s2 -> s3 -> s4, s4/Y joined to nothing; s3/A is tapped, so s1 and s2 sit on
        // a path of 2 stages and s3 and s4 on the path of 4 that ends at s4/Y
        let chain = Netlist {
            inputs: vec!["in".into()],
            outputs: vec![],
            instances: vec![inverter("s1", "in", Some("n1")), inverter("s2", "n1", Some("n2")), inverter("s3", "n2", Some("n3")), inverter("s4", "n3", None)],
        };
        let found = depths(&chain, &[("s3".into(), "A".into())]).unwrap();
        assert_eq!(found.instances.values().copied().collect::<Vec<_>>(), [2, 2, 4, 4]);
        assert_eq!(found.nets["n2"], 2);
        assert_eq!(found.nets["n3"], 4);
        let found = depths(&chain, &[]).unwrap();
        assert_eq!(found.instances.values().copied().collect::<Vec<_>>(), [4, 4, 4, 4]);
        // an output joined to a net that nothing loads ends a path as well
        let mut loose = chain.clone();
        loose.instances[3].outputs[0].1 = Some("n4".into());
        assert_eq!(depths(&loose, &[]).unwrap().instances["s1"], 4);
    }

    #[test]
    fn loops_and_unreached_instances_fail() {
        let mut looped = fork(true);
        // v15 drives b and feeds v1 back through a second input
        looped.instances.iter_mut().find(|instance| instance.name == "v1").unwrap().inputs.push(("B".into(), "b".into()));
        let error = depths(&looped, &[]).unwrap_err().to_string();
        assert!(error.contains("loop"), "{error}");

        let mut floating = fork(true);
        floating.instances.push(inverter("w1", "nowhere", Some("a2")));
        floating.outputs.push("a2".into());
        let error = depths(&floating, &[]).unwrap_err().to_string();
        assert!(error.contains("w1") && error.contains("primary input"), "{error}");

        // an instance whose output feeds only an instance that ends nowhere
        let mut stuck = fork(true);
        stuck.instances.push(inverter("w2", "x", Some("z")));
        stuck.instances.push(Instance { name: "w3".into(), cell: "c".into(), inputs: vec![("A".into(), "z".into())], outputs: vec![] });
        let error = depths(&stuck, &[]).unwrap_err().to_string();
        assert!(error.contains("endpoint"), "{error}");

        let mut twice = fork(true);
        twice.instances.push(inverter("u1", "x", Some("c")));
        assert!(depths(&twice, &[]).is_err(), "two instances named u1");
        let mut two_drivers = fork(true);
        two_drivers.instances.push(inverter("w4", "x", Some("a")));
        assert!(depths(&two_drivers, &[]).is_err(), "net a with two drivers");
        assert!(depths(&fork(true), &[("u1".into(), "Y".into())]).is_err(), "an output pin as endpoint");
        assert!(depths(&fork(true), &[("u9".into(), "A".into())]).is_err(), "an unknown instance as endpoint");
    }
}
