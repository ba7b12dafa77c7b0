use super::library::{Library, Values};
use super::showmod::{Bin, SCALE, pick_bin};
use anyhow::{Context, Result, bail};
use std::fmt::Write;

/// The standard deviations of one device instance of a netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceSigma {
    pub instance: String,
    pub device: String,
    pub l: f64,
    pub w: f64,
    pub mult: f64,
    /// volts
    pub vth0: f64,
    /// in the unit of the kit's `deltox` line
    pub toxe: f64,
}

/// A device line of an extracted netlist: its name, subcircuit and numeric parameters.
pub fn device_line(line: &str) -> Option<(String, String, Vec<(String, f64)>)> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let first = words.first()?;
    if !first.starts_with(['X', 'x']) {
        return None;
    }
    let model_at = words.iter().position(|word| word.contains('='))?.checked_sub(1)?;
    let params = words[model_at + 1..]
        .iter()
        .filter_map(|word| word.split_once('='))
        .map(|(name, value)| (name.to_lowercase(), super::expr::number(value)))
        .map(|(name, value)| value.map(|value| (name, value)))
        .collect::<Option<Vec<_>>>()?;
    Some((first.to_string(), words[model_at].to_lowercase(), params))
}

/// The card that ngspice gives a device of this size: the bin rule over the device's cards.
pub fn sized_card<'a>(library: &'a Library, device: &str, params: &[(String, f64)]) -> Result<&'a super::library::Card> {
    let subckt = library.subckt(device).with_context(|| format!("the library has no device {device}"))?;
    let mut values = Values::new(library, Some(subckt));
    for (name, value) in params {
        values = values.with(name, *value);
    }
    let mut bins = Vec::new();
    for card in library.device_cards(device) {
        let limits = ["lmin", "lmax", "wmin", "wmax"].map(|name| card.params.iter().find(|param| param.name == name));
        let [Some(lmin), Some(lmax), Some(wmin), Some(wmax)] = limits else { continue };
        let limit = |param: &super::library::Param| values.evaluate(&param.value, &param.at);
        bins.push(Bin { device: device.to_string(), model: card.name.clone(), lmin: limit(lmin)?, lmax: limit(lmax)?, wmin: limit(wmin)?, wmax: limit(wmax)? });
    }
    let size = |name: &str| params.iter().find(|(key, _)| key == name).map(|(_, value)| *value * SCALE).with_context(|| format!("no {name}"));
    let bin = pick_bin(&bins, device, size("l")?, size("w")?).with_context(|| format!("device {device} has no card for its size"))?;
    Ok(library.device_cards(device).into_iter().find(|card| card.name == bin.model).unwrap())
}

/// The kit's threshold shift of one device with the normal variate of AGAUSS at `variate`: its
/// `delvto`, or where the device sets none (special_nfet_01v8 writes its mismatch into the card),
/// the `vth0` of the card the bin rule picks for its size.
fn threshold(library: &Library, device: &str, params: &[(String, f64)], variate: f64) -> Result<f64> {
    let subckt = library.subckt(device).with_context(|| format!("the library has no device {device}"))?;
    let instance = subckt.instances.first().with_context(|| format!("device {device} holds no instance"))?;
    let mut values = Values::new(library, Some(subckt)).with_variate(variate);
    for (name, value) in params {
        values = values.with(name, *value);
    }
    if let Some(line) = instance.params.iter().find(|param| param.name == "delvto") {
        return values.evaluate(&line.value, &line.at);
    }
    let card = sized_card(library, device, params)?;
    let vth0 = card.params.iter().find(|param| param.name == "vth0").with_context(|| format!("card {} gives no vth0", card.name))?;
    values.evaluate(&vth0.value, &vth0.at)
}

/// The nominal `delvto` of one device of the netlist, with the variate of AGAUSS at 0; none
/// where the device sets no `delvto`.
pub fn nominal_delvto(library: &Library, device: &str, params: &[(String, f64)]) -> Result<Option<f64>> {
    let subckt = library.subckt(device).with_context(|| format!("the library has no device {device}"))?;
    let instance = subckt.instances.first().with_context(|| format!("device {device} holds no instance"))?;
    if !instance.params.iter().any(|param| param.name == "delvto") {
        return Ok(None);
    }
    threshold(library, device, params, 0.0).map(Some)
}

/// Every device of the netlist text that the library holds, with its sigma of `vth0` (the
/// kit's threshold shift at a variate of 1 less the same at 0, which keeps the kit's geometry factors)
/// and of `toxe` (`sw_mm_tox_lv / sqrt(l w mult)`, which the kit defines but its 1.8 V devices
/// leave commented out).
pub fn device_sigmas(library: &Library, netlist: &str) -> Result<Vec<DeviceSigma>> {
    let globals = Values::new(library, None);
    let tox = globals.get("sw_mm_tox_lv").context("the mismatch section gives no sw_mm_tox_lv")?;
    let mut sigmas = Vec::new();
    for line in netlist.lines() {
        let Some((instance, device, params)) = device_line(line) else { continue };
        if library.subckt(&device).is_none() {
            continue;
        }
        let get = |name: &str, default: Option<f64>| {
            params.iter().find(|(key, _)| key == name).map(|(_, value)| *value).or(default).with_context(|| format!("{instance} has no {name}"))
        };
        let (l, w, mult) = (get("l", None)?, get("w", None)?, get("mult", Some(1.0))?);
        if !(l > 0.0 && w > 0.0 && mult > 0.0) {
            bail!("{instance}: l, w and mult must be positive");
        }
        let vth0 = threshold(library, &device, &params, 1.0)? - threshold(library, &device, &params, 0.0)?;
        sigmas.push(DeviceSigma { instance, device, l, w, mult, vth0, toxe: tox / (l * w * mult).sqrt() });
    }
    if sigmas.is_empty() {
        bail!("the netlist holds no device of the library");
    }
    Ok(sigmas)
}

pub fn render(cell: &str, sigmas: &[DeviceSigma]) -> String {
    let mut text = format!("\n## {cell}\n\n| instance | device | l (um) | w (um) | mult | sigma vth0 (mV) | sigma toxe |\n|---|---|---|---|---|---|---|\n");
    for sigma in sigmas {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.3} | {:.4e} |",
            sigma.instance,
            sigma.device,
            sigma.l,
            sigma.w,
            sigma.mult,
            sigma.vth0 * 1e3,
            sigma.toxe
        );
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cards::library;

    #[test]
    fn device_lines_of_an_extracted_netlist() {
        let (name, device, params) = device_line("X0 a_640_369.t0 a_299_47.t3 a_556_369.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1024 pd=0.96 w=0.64 l=0.15").unwrap();
        assert_eq!((name.as_str(), device.as_str()), ("X0", "sky130_fd_pr__pfet_01v8_hvt"));
        assert_eq!(params.len(), 4);
        assert!(device_line("C0 a b 1f").is_none());
        assert!(device_line("X1 a b c d e w=0.6x1 l=0.15").is_none());
    }

    #[test]
    fn kit_nfet_vth0_sigma_by_hand() {
        let kit = crate::kit::Kit::from_env("sky130A").unwrap();
        let library = library::read(&kit.model_library(), "tt_mm").unwrap();
        let netlist = "X0 d g s VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n";
        let sigmas = device_sigmas(&library, netlist).unwrap();

        // 3.356e-3 / sqrt(0.15 * 0.65) = 10.748 mV, times the kit's geometry factors
        // (0.064/0.15 + 0.992) (0.245/0.65 + 0.965) (0.056/0.0975 + 0.999) = 2.99528, gives 32.193 mV
        assert!((sigmas[0].vth0 * 1e3 - 32.193).abs() < 0.01, "{:?}", sigmas[0]);
        let tox = Values::new(&library, None).get("sw_mm_tox_lv").unwrap();
        assert!((sigmas[0].toxe - tox / 0.0975f64.sqrt()).abs() < 1e-15);
    }

    #[test]
    fn special_nfet_mismatch_is_read_from_its_card() {
        let kit = crate::kit::Kit::from_env("sky130A").unwrap();
        let library = library::read(&kit.model_library(), "tt_mm").unwrap();
        let netlist = "X0 d g s VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n";
        let sigmas = device_sigmas(&library, netlist).unwrap();

        // its card writes vth0 with AGAUSS(0,1.0,1) times 3.356e-3 / sqrt(0.15 * 0.36) = 14.442 mV
        assert!((sigmas[0].vth0 * 1e3 - 14.442).abs() < 0.01, "{:?}", sigmas[0]);
    }

    #[test]
    fn the_typical_section_has_no_mismatch() {
        let kit = crate::kit::Kit::from_env("sky130A").unwrap();
        let library = library::read(&kit.model_library(), "tt").unwrap();
        let netlist = "X0 d g s VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
        assert_eq!(device_sigmas(&library, netlist).unwrap()[0].vth0, 0.0);
        assert!(device_sigmas(&library, "R1 a b 1k\n").is_err());
        assert!(device_sigmas(&library, "X0 d g s VNB sky130_fd_pr__nfet_01v8 w=0.65\n").is_err());
    }
}
