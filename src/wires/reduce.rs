use super::network::Network;
use anyhow::{Context, Result, bail};
use nalgebra::{DMatrix, DVector};

/// The first three moments of a network's driving-point admittance, Y(s) = y1 s + y2 s^2 + y3 s^3
/// + ..., taken with coupling to ground: y1 is the total capacitance, y2 is negative and y3 positive.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Moments {
    pub y1: f64,
    pub y2: f64,
    pub y3: f64,
}

/// A pi model: `near` at the driver, `ohms` in series, `far` after it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pi {
    pub near: f64,
    pub ohms: f64,
    pub far: f64,
}

fn node_capacitance(network: &Network) -> Result<Vec<f64>> {
    let mut capacitance = vec![0.0; network.nodes.len()];
    let all = network.grounded.iter().copied().chain(network.coupling.iter().map(|(node, _, farads)| (*node, *farads)));
    for (node, farads) in all {
        if node >= capacitance.len() || !(farads >= 0.0) {
            bail!("net {}: a capacitor of {farads} F on node {node}", network.net);
        }
        capacitance[node] += farads;
    }
    Ok(capacitance)
}

/// The node voltages' first and second moments with the driver node held at a unit step: the
/// conductance matrix with the driver node grounded solves G v1 = -C v0 and G v2 = -C v1, v0 = 1.
/// The network may hold parallel paths, as the receiver's two via stacks do.
fn voltage_moments(network: &Network) -> Result<(Vec<f64>, Vec<f64>, Vec<f64>)> {
    let Some(driver) = &network.driver else { bail!("net {} has no driver pin", network.net) };
    let count = network.nodes.len();
    let capacitance = node_capacitance(network)?;
    let inner: Vec<usize> = (0..count).filter(|node| *node != driver.node).collect();
    if inner.is_empty() || driver.node >= count {
        bail!("net {} has no node beyond its driver pin", network.net);
    }
    let index = |node: usize| inner.iter().position(|other| *other == node);
    let mut conductance = DMatrix::<f64>::zeros(inner.len(), inner.len());
    for resistor in &network.resistors {
        if resistor.a >= count || resistor.b >= count || resistor.a == resistor.b || !(resistor.ohms > 0.0) {
            bail!("net {}: a resistor of {} ohm between nodes {} and {}", network.net, resistor.ohms, resistor.a, resistor.b);
        }
        let g = 1.0 / resistor.ohms;
        let (a, b) = (index(resistor.a), index(resistor.b));
        if let Some(a) = a {
            conductance[(a, a)] += g;
        }
        if let Some(b) = b {
            conductance[(b, b)] += g;
        }
        if let (Some(a), Some(b)) = (a, b) {
            conductance[(a, b)] -= g;
            conductance[(b, a)] -= g;
        }
    }
    let lu = conductance.lu();
    let solve = |previous: &[f64]| -> Result<Vec<f64>> {
        let right = DVector::from_iterator(inner.len(), inner.iter().map(|node| -capacitance[*node] * previous[*node]));
        let solved = lu.solve(&right).with_context(|| format!("net {}: a node is not reached from the driver", network.net))?;
        let mut full = vec![0.0; count];
        for (position, node) in inner.iter().enumerate() {
            full[*node] = solved[position];
        }
        if full.iter().any(|value| !value.is_finite()) {
            bail!("net {}: a node is not reached from the driver", network.net);
        }
        Ok(full)
    };
    let first = solve(&vec![1.0; count])?;
    let second = solve(&first)?;
    Ok((capacitance, first, second))
}

/// The Elmore delay from the driver pin to every node, the negated first voltage moment: on a
/// tree, the sum over the resistors of its path of the resistance times the capacitance beyond.
pub fn elmore(network: &Network) -> Result<Vec<f64>> {
    let (_, first, _) = voltage_moments(network)?;
    Ok(first.iter().map(|value| -value).collect())
}

/// The admittance moments: the current into the driver node is the sum of the capacitor currents,
/// so y1 = sum C, y2 = sum C v1 and y3 = sum C v2.
pub fn moments(network: &Network) -> Result<Moments> {
    let (capacitance, first, second) = voltage_moments(network)?;
    let y1: f64 = capacitance.iter().sum();
    let y2: f64 = capacitance.iter().zip(&first).map(|(c, v)| c * v).sum();
    let y3: f64 = capacitance.iter().zip(&second).map(|(c, v)| c * v).sum();
    if !(y1 > 0.0 && y2 < 0.0 && y3 > 0.0) {
        bail!("net {}: moments {y1:e}, {y2:e}, {y3:e} have no pi", network.net);
    }
    Ok(Moments { y1, y2, y3 })
}

/// The pi that matches the three moments: C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3.
pub fn pi(moments: &Moments) -> Result<Pi> {
    let Moments { y1, y2, y3 } = *moments;
    if !(y1 > 0.0 && y2 < 0.0 && y3 > 0.0) {
        bail!("moments {y1:e}, {y2:e}, {y3:e} have no pi");
    }
    let far = y2 * y2 / y3;
    Ok(Pi { near: y1 - far, ohms: -y3 * y3 / (y2 * y2 * y2), far })
}

/// The moments of a uniform distributed line of total resistance and capacitance.
pub fn uniform_moments(ohms: f64, farads: f64) -> Moments {
    Moments { y1: farads, y2: -ohms * farads * farads / 3.0, y3: 2.0 * ohms * ohms * farads.powi(3) / 15.0 }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::wires::network::{Pin, Resistor};

    fn ladder(ohms: &[f64], farads: &[f64]) -> Network {
        Network {
            net: "w".into(),
            nodes: (0..farads.len()).map(|index| format!("n{index}")).collect(),
            driver: Some(Pin { instance: "u1".into(), pin: "Y".into(), node: 0, output: true }),
            receivers: vec![Pin { instance: "u2".into(), pin: "A".into(), node: farads.len() - 1, output: false }],
            resistors: ohms.iter().enumerate().map(|(index, ohms)| Resistor { a: index, b: index + 1, ohms: *ohms, length_um: None }).collect(),
            grounded: farads.iter().enumerate().map(|(index, farads)| (index, *farads)).collect(),
            coupling: vec![],
        }
    }

    fn uniform(sections: usize, ohms: f64, farads: f64) -> Network {
        let share = farads / sections as f64;
        let caps: Vec<f64> = (0..=sections).map(|index| if index == 0 || index == sections { share / 2.0 } else { share }).collect();
        ladder(&vec![ohms / sections as f64; sections], &caps)
    }

    fn close(a: f64, b: f64, relative: f64) -> bool {
        ((a - b) / b).abs() <= relative
    }

    #[test]
    fn two_sections_by_hand() {
        // driver node C0 = 1 fF, R1 = 100 ohm, C1 = 2 fF, R2 = 300 ohm, C2 = 4 fF
        // T1 = 100 (2 + 4) fF = 600e-15 s, T2 = 600e-15 + 300 * 4e-15 = 1800e-15 s
        // y1 = 7 fF; y2 = -(2e-15 * 600e-15 + 4e-15 * 1800e-15) = -8.4e-27
        // U1 = 100 * (2e-15 * 600e-15 + 4e-15 * 1800e-15) = 8.4e-25, U2 = 8.4e-25 + 300 * 7.2e-27 = 3.0e-24
        // y3 = 2e-15 * 8.4e-25 + 4e-15 * 3.0e-24 = 1.368e-38
        let network = ladder(&[100.0, 300.0], &[1e-15, 2e-15, 4e-15]);
        let m = moments(&network).unwrap();
        assert!(close(m.y1, 7e-15, 1e-9) && close(m.y2, -8.4e-27, 1e-9) && close(m.y3, 1.368e-38, 1e-9), "{m:?}");
        let delays = elmore(&network).unwrap();
        assert!(close(delays[1], 600e-15, 1e-9) && close(delays[2], 1800e-15, 1e-9));
    }

    #[test]
    fn the_pi_of_one_lumped_rc_is_that_rc() {
        let network = ladder(&[250.0], &[0.0, 10e-15]);
        let model = pi(&moments(&network).unwrap()).unwrap();
        assert!(model.near.abs() < 1e-27 && close(model.ohms, 250.0, 1e-9) && close(model.far, 10e-15, 1e-9), "{model:?}");
    }

    #[test]
    fn a_long_uniform_ladder_approaches_the_line() {
        let model = pi(&moments(&uniform(400, 1000.0, 100e-15)).unwrap()).unwrap();
        assert!(close(model.ohms, 480.0, 0.01) && close(model.near, 100e-15 / 6.0, 0.01) && close(model.far, 500e-15 / 6.0, 0.01), "{model:?}");
        let line = pi(&uniform_moments(1000.0, 100e-15)).unwrap();
        assert!(close(line.ohms, 480.0, 1e-9) && close(line.far, 500e-15 / 6.0, 1e-9));
    }

    #[test]
    fn elmore_of_a_uniform_ladder_with_a_load() {
        // R C / 2 + R Cload for 1000 ohm, 100 fF and 20 fF at the far end: 50 + 20 = 70 ps
        let mut network = uniform(400, 1000.0, 100e-15);
        network.grounded.push((400, 20e-15));
        assert!(close(elmore(&network).unwrap()[400], 70e-12, 1e-3));
    }

    #[test]
    fn parallel_paths_lost_nodes_and_garbled_values() {
        // two 200 ohm stacks side by side are one 100 ohm resistor
        let mut parallel = ladder(&[200.0], &[0.0, 10e-15]);
        parallel.resistors.push(Resistor { a: 0, b: 1, ohms: 200.0, length_um: None });
        assert!(close(pi(&moments(&parallel).unwrap()).unwrap().ohms, 100.0, 1e-9));
        assert!(moments(&ladder(&[], &[1e-15])).is_err());
        let mut lost = ladder(&[100.0, 300.0], &[1e-15, 2e-15, 4e-15]);
        lost.resistors.pop();
        assert!(moments(&lost).is_err());
        let mut garbled = ladder(&[100.0, 300.0], &[1e-15, 2e-15, 4e-15]);
        garbled.grounded[1].1 = f64::NAN;
        assert!(moments(&garbled).is_err());
        assert!(pi(&Moments { y1: 1e-15, y2: 1e-27, y3: 1e-38 }).is_err());
    }
}
