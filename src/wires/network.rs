use serde::{Deserialize, Serialize};

/// A pin of a cell instance on a wire's net, and the node of the network it sits on.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Pin {
    pub instance: String,
    pub pin: String,
    pub node: usize,
    pub output: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Resistor {
    pub a: usize,
    pub b: usize,
    pub ohms: f64,
    /// drawn length along the wire, where the resistor is a piece of straight metal
    pub length_um: Option<f64>,
}

/// The extracted RC network of one wire's net: resistors between its nodes, capacitance from
/// nodes to ground, and coupling capacitance to other nets.
#[derive(Debug, Clone, PartialEq, Default, Serialize, Deserialize)]
pub struct Network {
    pub net: String,
    pub nodes: Vec<String>,
    pub driver: Option<Pin>,
    pub receivers: Vec<Pin>,
    pub resistors: Vec<Resistor>,
    /// node and farads
    pub grounded: Vec<(usize, f64)>,
    /// node, the other net's node name, and farads
    pub coupling: Vec<(usize, String, f64)>,
}

impl Network {
    pub fn total_capacitance(&self) -> f64 {
        self.grounded.iter().map(|(_, farads)| farads).sum::<f64>() + self.coupling.iter().map(|(_, _, farads)| farads).sum::<f64>()
    }

    pub fn total_resistance(&self) -> f64 {
        self.resistors.iter().map(|resistor| resistor.ohms).sum()
    }
}
