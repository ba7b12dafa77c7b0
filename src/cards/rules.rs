use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::f64::consts::PI;

// CONSTANTS
// ngspice's own values (b3temp.c, b4v5temp.c). Its gamma and doping factors differ from the
// manual's formulas with physical constants by 0.1 to 0.3 %, and the card tests hold us to 0.1 %
// of ngspice, so its figures are used throughout.
const BOLTZMANN_OVER_Q: f64 = 8.617087e-5;
const EPSOX_BSIM3: f64 = 3.453133e-11;
const EPS0_BSIM4: f64 = 8.85418e-12;
const GAMMA_FACTOR: f64 = 5.753e-12;
const VBX_FACTOR: f64 = 7.7348e-4;
const NCH_FROM_GAMMA1_BSIM3: f64 = 3.021e22;
const NDEP_FROM_GAMMA1_BSIM4: f64 = 3.01248e22;
const CELSIUS_TO_KELVIN: f64 = 273.15;

/// Relative bound within which a resolved value must match its reference.
pub const AGREEMENT: f64 = 1e-3;

/// The values `resolve` reports for every card.
#[cfg(test)]
pub const REPORTED: [&str; 15] =
    ["vth0", "u0", "toxe", "lint", "wint", "cgso", "cgdo", "cjs", "tnom", "kt1", "kt2", "ute", "at", "phi_s", "cf"];

#[derive(Debug, Clone, PartialEq)]
pub enum Origin {
    Given,
    /// The model's default, where no rule computes the value.
    Default,
    /// Computed by the named rule.
    Computed(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resolved {
    pub value: f64,
    pub origin: Origin,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Family {
    /// Levels 8 and 49.
    Bsim3,
    /// Level 54.
    Bsim4,
}

// NAMES

/// The BSIM4 name of a BSIM3v3 parameter, lowercased. Names that BSIM4 shares are returned as they are.
pub fn bsim4_name(name: &str) -> String {
    let name = name.to_ascii_lowercase();
    let renamed = match name.as_str() {
        // BSIM3v3 Manual A.8 Tox and Nch, fREEDA TOXE and NDEP
        "tox" => "toxe",
        "nch" => "ndep",
        // A.2 Nlx and fREEDA LPE0, both the lateral non-uniform doping length (default 1.74e-7 m)
        "nlx" => "lpe0",
        // Junction parameters of A.2, A.3 and A.6. The fREEDA list has none, and the BSIM4 names
        // are those of ngspice's BSIM4 parameter table, where the drain side defaults to the source side.
        "cj" => "cjs",
        "cjsw" => "cjsws",
        "cjswg" => "cjswgs",
        "mj" => "mjs",
        "mjsw" => "mjsws",
        "mjswg" => "mjswgs",
        "pb" => "pbs",
        "pbsw" => "pbsws",
        "pbswg" => "pbswgs",
        "js" => "jss",
        "jsw" => "jsws",
        "nj" => "njs",
        "xti" => "xtis",
        // The manual prints CGS1, CGD1 and jssw (A.2, A.3), while ngspice reads cgsl, cgdl and jsw
        // and drops the manual's spellings with a warning. Both spellings are read as ngspice's.
        "cgs1" => "cgsl",
        "cgd1" => "cgdl",
        "jssw" => "jsws",
        // note ni-1 of A.10 writes Vtho, which ngspice accepts as vth0 in both models
        "vtho" => "vth0",
        _ => return name,
    };
    renamed.to_string()
}

// LEVELS

pub fn family(level: u32) -> Result<Family> {
    match level {
        8 | 49 => Ok(Family::Bsim3),
        54 => Ok(Family::Bsim4),
        _ => bail!("level {level} is not a BSIM3v3 (8, 49) or BSIM4 (54) card"),
    }
}

/// The level a card's values give. A card without one is an error, because ngspice would read it
/// as a level 1 MOSFET.
pub fn card_level(values: &BTreeMap<String, f64>) -> Result<u32> {
    let level = *values.get("level").context("card has no level")?;
    ensure!(level.fract() == 0.0 && level > 0.0, "card level {level} is not a whole number");
    let level = level as u32;
    family(level)?;
    Ok(level)
}

// RULES

struct Card {
    family: Family,
    polarity: f64,
    given: BTreeMap<String, f64>,
}

impl Card {
    fn get(&self, name: &str) -> Option<f64> {
        self.given.get(name).copied()
    }

    fn or(&self, name: &str, default: f64) -> f64 {
        self.get(name).unwrap_or(default)
    }

    fn rule(&self, bsim3: &str, bsim4: &str) -> Origin {
        Origin::Computed(match self.family {
            Family::Bsim3 => bsim3.to_string(),
            Family::Bsim4 => bsim4.to_string(),
        })
    }
}

fn plain(card: &Card, name: &str, default: f64) -> Resolved {
    match card.get(name) {
        Some(value) => Resolved { value, origin: Origin::Given },
        None => Resolved { value: default, origin: Origin::Default },
    }
}

/// Every name of `REPORTED` with its value in ngspice's internal units (V, m2/V/s, m, F/m, F/m2
/// for cjs, K for tnom) and where it came from. `given` holds the card's values as written, under
/// BSIM4 names. A pmos card carries ngspice's own `pmos` flag (`pmos = 1`), and any other card is
/// read as nmos.
pub fn resolve(level: u32, given: &BTreeMap<String, f64>) -> Result<BTreeMap<String, Resolved>> {
    let family = family(level)?;
    let mut values: BTreeMap<String, f64> = BTreeMap::new();
    for (name, &value) in given {
        ensure!(value.is_finite(), "{name} = {value} is not a number");
        let name = bsim4_name(name);
        if let Some(&other) = values.get(&name) {
            ensure!(other == value, "{name} is given twice, as {other} and {value}");
        }
        values.insert(name, value);
    }
    if let Some(&written) = values.get("level") {
        ensure!(written == level as f64, "card says level {written}, read as level {level}");
    }
    let pmos = values.get("pmos").is_some_and(|&flag| flag != 0.0);
    ensure!(!(pmos && values.get("nmos").is_some_and(|&flag| flag != 0.0)), "card is flagged both nmos and pmos");
    let card = Card { family, polarity: if pmos { -1.0 } else { 1.0 }, given: values };

    let mut resolved = BTreeMap::new();

    // TEMPERATURE AND OXIDE
    // tnom is written in degrees C and used in kelvin
    let tnom = match card.get("tnom") {
        Some(celsius) => Resolved { value: celsius + CELSIUS_TO_KELVIN, origin: Origin::Given },
        None => Resolved { value: 27.0 + CELSIUS_TO_KELVIN, origin: Origin::Default },
    };
    ensure!(tnom.value > 0.0, "tnom of {} K is not above absolute zero", tnom.value);
    let toxe = oxide(&card)?;
    let epsrox = card.or("epsrox", 3.9);
    ensure!(epsrox > 0.0, "epsrox = {epsrox} is not positive");
    let cox = match family {
        Family::Bsim3 => EPSOX_BSIM3 / toxe.value,
        Family::Bsim4 => epsrox * EPS0_BSIM4 / toxe.value,
    };

    // MOBILITY
    // a u0 above 1 is in cm2/V/s, and ngspice divides it by 1e4 to m2/V/s
    let u0 = match card.get("u0") {
        Some(written) if written > 1.0 => Resolved { value: written / 1e4, origin: Origin::Given },
        Some(written) => Resolved { value: written, origin: Origin::Given },
        None => Resolved { value: if pmos { 0.025 } else { 0.067 }, origin: Origin::Default },
    };

    // SURFACE POTENTIAL AND THRESHOLD
    let ndep = doping(&card, cox)?;
    let phi_s = surface_potential(&card, ndep, tnom.value)?;
    let vth0 = threshold(&card, phi_s.value, ndep, cox)?;

    // OVERLAP AND FRINGE
    let cgso = overlap(&card, "cgso", "cgsl", "nc-1", cox);
    let cgdo = overlap(&card, "cgdo", "cgdl", "nc-2", cox);
    let cf = fringe(&card, epsrox);

    resolved.insert("tnom".to_string(), tnom);
    resolved.insert("toxe".to_string(), toxe);
    resolved.insert("u0".to_string(), u0);
    resolved.insert("phi_s".to_string(), phi_s);
    resolved.insert("vth0".to_string(), vth0);
    resolved.insert("cgso".to_string(), cgso);
    resolved.insert("cgdo".to_string(), cgdo);
    resolved.insert("cf".to_string(), cf);

    // PLAIN DEFAULTS (A.2, A.3 and A.6, the same in BSIM4)
    resolved.insert("lint".to_string(), plain(&card, "lint", 0.0));
    resolved.insert("wint".to_string(), plain(&card, "wint", 0.0));
    resolved.insert("cjs".to_string(), plain(&card, "cjs", 5e-4));
    resolved.insert("kt1".to_string(), plain(&card, "kt1", -0.11));
    resolved.insert("kt2".to_string(), plain(&card, "kt2", 0.022));
    resolved.insert("ute".to_string(), plain(&card, "ute", -1.5));
    resolved.insert("at".to_string(), plain(&card, "at", 3.3e4));
    Ok(resolved)
}

/// Gate oxide thickness in m. BSIM3v3 defaults to 1.5e-8 (A.8) and BSIM4 to 3e-9 (fREEDA list),
/// and BSIM4 takes toxp + dtox where only toxp is given.
fn oxide(card: &Card) -> Result<Resolved> {
    let toxe = match (card.family, card.get("toxe"), card.get("toxp")) {
        (_, Some(value), _) => Resolved { value, origin: Origin::Given },
        (Family::Bsim3, None, _) => Resolved { value: 1.5e-8, origin: Origin::Default },
        (Family::Bsim4, None, Some(toxp)) => Resolved {
            value: toxp + card.or("dtox", 0.0),
            origin: Origin::Computed("BSIM4: toxp + dtox".to_string()),
        },
        (Family::Bsim4, None, None) => Resolved { value: 3e-9, origin: Origin::Default },
    };
    ensure!(toxe.value > 0.0, "oxide thickness {} m is not positive", toxe.value);
    Ok(toxe)
}

/// Channel doping in cm-3. ngspice divides a written nch or ndep above 1e20 by 1e6, reading it
/// as m-3. Without nch, a given gamma1 sets it (note ni-3), else the default 1.7e17 applies.
fn doping(card: &Card, cox: f64) -> Result<f64> {
    let ndep = match (card.get("ndep"), card.get("gamma1")) {
        (Some(written), _) if written > 1e20 => written * 1e-6,
        (Some(written), _) => written,
        (None, Some(gamma1)) => {
            let factor = match card.family {
                Family::Bsim3 => NCH_FROM_GAMMA1_BSIM3,
                Family::Bsim4 => NDEP_FROM_GAMMA1_BSIM4,
            };
            factor * (gamma1 * cox).powi(2)
        }
        (None, None) => 1.7e17,
    };
    ensure!(ndep > 0.0, "channel doping nch (ndep) = {ndep} cm-3 is not positive");
    Ok(ndep)
}

/// Surface potential in V with the intrinsic density at tnom (note ni-2). BSIM3v3 takes twice the
/// Fermi potential; BSIM4 takes it once, plus phin and 0.4 V.
fn surface_potential(card: &Card, ndep: f64, tnom: f64) -> Result<Resolved> {
    let vtm0 = BOLTZMANN_OVER_Q * tnom;
    let eg0 = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0);
    let ni = 1.45e10 * (tnom / 300.15).powf(1.5) * (21.5565981 - eg0 / (2.0 * vtm0)).exp();
    let fermi = vtm0 * (ndep / ni).ln();
    let phi_s = match card.family {
        Family::Bsim3 => 2.0 * fermi,
        Family::Bsim4 => fermi + card.or("phin", 0.0) + 0.4,
    };
    ensure!(phi_s > 0.0, "surface potential {phi_s} V is not positive (nch {ndep} cm-3 against ni {ni} cm-3)");
    Ok(Resolved {
        value: phi_s,
        origin: card.rule(
            "ni-2: 2 vtm0 ln(nch / ni), ni at tnom",
            "BSIM4: vtm0 ln(ndep / ni) + phin + 0.4, ni at tnom",
        ),
    })
}

/// vth0 by note ni-1. ngspice keeps a given vfb in the rule and applies the sign of a pmos card
/// to the whole sum.
fn threshold(card: &Card, phi: f64, ndep: f64, cox: f64) -> Result<Resolved> {
    if let Some(value) = card.get("vth0") {
        return Ok(Resolved { value, origin: Origin::Given });
    }
    let (k1, k1_rule) = match (card.get("k1"), card.get("k2")) {
        (Some(k1), _) => (k1, String::new()),
        (None, None) => (body_effect(card, phi, ndep, cox), ", k1 from gamma1 and gamma2 (ni-2)".to_string()),
        // ngspice would put in 0.53 with a warning, which neither document gives as a rule
        (None, Some(_)) => bail!("vth0 needs k1, and the card gives k2 without k1"),
    };
    let (vfb, vfb_rule) = match card.get("vfb") {
        Some(vfb) => (vfb, "vfb given".to_string()),
        None => (-1.0, "vfb = -1".to_string()),
    };
    let value = card.polarity * (vfb + phi + k1 * phi.sqrt());
    let sign = if card.polarity < 0.0 { ", negated for pmos" } else { "" };
    let body = format!("vfb + phi_s + k1 sqrt(phi_s), {vfb_rule}{k1_rule}{sign}");
    Ok(Resolved { value, origin: card.rule(&format!("ni-1: {body}"), &format!("BSIM4: {body}")) })
}

/// k1 when neither k1 nor k2 is given, from notes ni-2 and ni-4 to ni-6 as ngspice writes them.
/// nsub is used as written: ngspice converts no nsub from m-3.
fn body_effect(card: &Card, phi: f64, ndep: f64, cox: f64) -> f64 {
    let xt = card.or("xt", 1.55e-7);
    let vbm = -card.or("vbm", -3.0).abs();
    let vbx = -card.get("vbx").unwrap_or(phi - VBX_FACTOR * ndep * xt * xt).abs();
    let gamma1 = card.get("gamma1").unwrap_or(GAMMA_FACTOR * ndep.sqrt() / cox);
    let gamma2 = card.get("gamma2").unwrap_or(GAMMA_FACTOR * card.or("nsub", 6e16).sqrt() / cox);
    let k2 = (gamma1 - gamma2) * ((phi - vbx).sqrt() - phi.sqrt()) / (2.0 * ((phi * (phi - vbm)).sqrt() - phi) + vbm);
    gamma2 - 2.0 * k2 * (phi - vbm).sqrt()
}

/// cgso or cgdo in F/m (notes nc-1 and nc-2). Neither of ngspice's models clamps a negative
/// result. The BSIM3v3 rule keeps the manual's clamp at zero, which ngspice misses (a listed case
/// in signoff/pending), and the BSIM4 rule follows ngspice.
fn overlap(card: &Card, name: &str, lightly_doped: &str, note: &str, cox: f64) -> Resolved {
    if let Some(value) = card.get(name) {
        return Resolved { value, origin: Origin::Given };
    }
    let overlap = card.get(lightly_doped).unwrap_or(0.0);
    match card.get("dlc") {
        Some(dlc) if dlc > 0.0 => {
            let value = dlc * cox - overlap;
            match card.family {
                Family::Bsim3 => Resolved {
                    value: value.max(0.0),
                    origin: Origin::Computed(format!("{note}: dlc cox - {lightly_doped}, clamped at 0")),
                },
                Family::Bsim4 => Resolved {
                    value,
                    origin: Origin::Computed(format!("BSIM4: dlc coxe - {lightly_doped}, not clamped")),
                },
            }
        }
        _ => Resolved {
            value: 0.6 * card.or("xj", 1.5e-7) * cox,
            origin: card.rule(&format!("{note}: 0.6 xj cox"), "BSIM4: 0.6 xj coxe"),
        },
    }
}

/// Fringing capacitance in F/m (note nc-3). ngspice's BSIM4 computes it before it sets toxe from
/// toxp + dtox, so a card without toxe gets the fringe of the 3e-9 m default.
fn fringe(card: &Card, epsrox: f64) -> Resolved {
    if let Some(value) = card.get("cf") {
        return Resolved { value, origin: Origin::Given };
    }
    match card.family {
        Family::Bsim3 => {
            let tox = card.or("toxe", 1.5e-8);
            Resolved {
                value: 2.0 * EPSOX_BSIM3 / PI * (1.0 + 4e-7 / tox).ln(),
                origin: Origin::Computed("nc-3: 2 epsox / pi ln(1 + 4e-7 / tox)".to_string()),
            }
        }
        Family::Bsim4 => {
            let toxe = card.or("toxe", 3e-9);
            Resolved {
                value: 2.0 * epsrox * EPS0_BSIM4 / PI * (1.0 + 4e-7 / toxe).ln(),
                origin: Origin::Computed("BSIM4: 2 epsrox eps0 / pi ln(1 + 4e-7 / toxe)".to_string()),
            }
        }
    }
}

// COMPARISON

/// Our value against a reference, within 0.1 % of the reference.
pub fn agrees(reference: f64, ours: f64) -> Result<()> {
    ensure!(reference.is_finite() && ours.is_finite(), "cannot compare {ours} with {reference}");
    let difference = (ours - reference).abs();
    ensure!(
        difference <= AGREEMENT * reference.abs(),
        "{ours:e} differs from {reference:e} by {:.4} %, more than {} %",
        100.0 * difference / reference.abs(),
        100.0 * AGREEMENT
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    // PROJECT-WRITTEN CARDS

    struct TestCard {
        name: String,
        pmos: bool,
        path: PathBuf,
        text: String,
        values: BTreeMap<String, f64>,
    }

    fn read_card(file: &str) -> TestCard {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cards").join(file);
        let text = std::fs::read_to_string(&path).unwrap();
        let mut statement = String::new();
        for line in text.lines().map(str::trim) {
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            match line.strip_prefix('+') {
                Some(rest) => statement.push_str(&format!(" {rest}")),
                None => {
                    assert!(statement.is_empty(), "{file} holds more than one statement");
                    statement.push_str(line);
                }
            }
        }
        let spaced = statement.replace('=', " = ");
        let tokens: Vec<&str> = spaced.split_whitespace().collect();
        assert!(tokens.len() >= 3 && tokens[0].eq_ignore_ascii_case(".model"), "{file} is not a .model card");
        let pmos = tokens[2].eq_ignore_ascii_case("pmos");
        let mut values = BTreeMap::new();
        if pmos {
            values.insert("pmos".to_string(), 1.0);
        }
        for chunk in tokens[3..].chunks(3) {
            assert!(chunk.len() == 3 && chunk[1] == "=", "{file}: garbled parameter {chunk:?}");
            if chunk[0].eq_ignore_ascii_case("version") {
                continue;
            }
            let value: f64 = chunk[2].parse().unwrap_or_else(|_| panic!("{file}: {} is not a number", chunk[2]));
            values.insert(bsim4_name(chunk[0]), value);
        }
        TestCard { name: tokens[1].to_string(), pmos, path, text, values }
    }

    fn resolved(file: &str) -> BTreeMap<String, Resolved> {
        let card = read_card(file);
        resolve(card_level(&card.values).unwrap(), &card.values).unwrap()
    }

    fn given(values: &BTreeMap<String, Resolved>, name: &str, expected: f64) {
        assert_eq!(values[name].origin, Origin::Given, "{name}");
        agrees(expected, values[name].value).unwrap_or_else(|error| panic!("{name}: {error}"));
    }

    fn default(values: &BTreeMap<String, Resolved>, name: &str, expected: f64) {
        assert_eq!(values[name].origin, Origin::Default, "{name}");
        agrees(expected, values[name].value).unwrap_or_else(|error| panic!("{name}: {error}"));
    }

    fn computed(values: &BTreeMap<String, Resolved>, name: &str, expected: f64, rule: &str) {
        match &values[name].origin {
            Origin::Computed(text) => assert!(text.starts_with(rule), "{name}: rule '{text}', expected '{rule}'"),
            other => panic!("{name} is {other:?}, expected computed by {rule}"),
        }
        agrees(expected, values[name].value).unwrap_or_else(|error| panic!("{name}: {error}"));
    }

    // HAND CALCULATIONS
    // Each figure below was worked out apart from this code, to 4 significant digits. The
    // intermediate figures are rounded for reading; the last one comes from unrounded steps.
    // Constants as ngspice uses them: k/q = 8.617087e-5 V/K, epsox = 3.453133e-11 F/m (BSIM3),
    // eps0 = 8.85418e-12 F/m (BSIM4).

    #[test]
    fn vth0_level49_by_hand() {
        // tnom = 25 C = 298.15 K, vtm0 = 8.617087e-5 * 298.15 = 0.02569 V
        // Eg0 = 1.16 - 7.02e-4 * 298.15^2 / (298.15 + 1108) = 1.116 eV
        // ni = 1.45e10 * (298.15 / 300.15)^1.5 * exp(21.5566 - 1.116 / (2 * 0.02569)) = 1.229e10 cm-3
        // phi_s = 2 * 0.02569 * ln(2.4e17 / 1.229e10) = 0.8626 V
        // vth0 = -1 + 0.8626 + 0.6 * sqrt(0.8626) = 0.4198 V
        let values = resolved("vth0_level49.spice");
        computed(&values, "phi_s", 0.8626, "ni-2");
        computed(&values, "vth0", 0.4198, "ni-1: vfb + phi_s + k1 sqrt(phi_s), vfb = -1");
        given(&values, "tnom", 298.15);
        given(&values, "toxe", 9e-9);
        given(&values, "u0", 0.045);
        given(&values, "lint", 1e-8);
        given(&values, "wint", 5e-9);
    }

    #[test]
    fn vth0_gamma_level49_by_hand() {
        // tnom = 300.15 K: vtm0 = 0.02586 V, Eg0 = 1.115 eV, ni = 1.450e10 cm-3
        // phi_s = 2 * 0.02586 * ln(2.4e17 / 1.45e10) = 0.8598 V, cox = 3.453133e-11 / 9e-9 = 3.837e-3 F/m2
        // gamma1 = 5.753e-12 * sqrt(2.4e17) / 3.837e-3 = 0.7346, gamma2 = 5.753e-12 * sqrt(8e16) / 3.837e-3 = 0.4241
        // vbx = -(0.8598 - 7.7348e-4 * 2.4e17 * (1.55e-7)^2) = -3.600 V, vbm = -3 V
        // k2 = (0.7346 - 0.4241) (sqrt(0.8598 + 3.600) - sqrt(0.8598))
        //      / (2 (sqrt(0.8598 * 3.8598) - 0.8598) - 3) = -0.3417
        // k1 = 0.4241 - 2 * (-0.3417) * sqrt(0.8598 + 3) = 1.767
        // vth0 = -1 + 0.8598 + 1.767 * sqrt(0.8598) = 1.498 V
        let values = resolved("vth0_gamma_level49.spice");
        computed(&values, "phi_s", 0.8598, "ni-2");
        computed(&values, "vth0", 1.498, "ni-1: vfb + phi_s + k1 sqrt(phi_s), vfb = -1, k1 from gamma1 and gamma2");
    }

    #[test]
    fn vth0_pmos_level49_by_hand() {
        // tnom at its default, 27 C = 300.15 K: ni = 1.450e10 cm-3
        // phi_s = 2 * 0.02586 * ln(2.4e17 / 1.45e10) = 0.8598 V
        // vth0 = -(-1 + 0.8598 + 0.6 * sqrt(0.8598)) = -0.4162 V
        let values = resolved("vth0_pmos_level49.spice");
        default(&values, "tnom", 300.15);
        default(&values, "u0", 0.025);
        computed(&values, "phi_s", 0.8598, "ni-2");
        computed(&values, "vth0", -0.4162, "ni-1");
        assert!(matches!(&values["vth0"].origin, Origin::Computed(rule) if rule.ends_with("negated for pmos")));
    }

    #[test]
    fn phi_level49_by_hand() {
        // nch = 4e23 m-3 = 4e17 cm-3, tnom = 298.15 K: ni = 1.229e10 cm-3
        // phi_s = 2 * 0.02569 * ln(4e17 / 1.229e10) = 0.8888 V
        // vth0 = -0.9 + 0.8888 + 0 = -0.01117 V
        let values = resolved("phi_level49.spice");
        computed(&values, "phi_s", 0.8888, "ni-2");
        computed(&values, "vth0", -0.01117, "ni-1: vfb + phi_s + k1 sqrt(phi_s), vfb given");
    }

    #[test]
    fn phi_gamma1_level49_by_hand() {
        // cox = 3.837e-3 F/m2, nch = 3.021e22 * (0.8 * 3.837e-3)^2 = 2.846e17 cm-3
        // phi_s = 2 * 0.02569 * ln(2.846e17 / 1.229e10) = 0.8713 V
        // vth0 = -0.9 + 0.8713 = -0.02866 V
        let values = resolved("phi_gamma1_level49.spice");
        computed(&values, "phi_s", 0.8713, "ni-2");
        computed(&values, "vth0", -0.02866, "ni-1");
    }

    #[test]
    fn cgso_dlc_level49_by_hand() {
        // cox = 3.453133e-11 / 9e-9 = 3.837e-3 F/m2, dlc cox = 2e-8 * 3.837e-3 = 7.674e-11 F/m
        // cgso = 7.674e-11 - 5e-11 = 2.674e-11 F/m, cgdo = 7.674e-11 - 3e-11 = 4.674e-11 F/m
        let values = resolved("cgso_dlc_level49.spice");
        computed(&values, "cgso", 2.674e-11, "nc-1: dlc cox - cgsl");
        computed(&values, "cgdo", 4.674e-11, "nc-2: dlc cox - cgdl");
        given(&values, "vth0", 0.45);
    }

    #[test]
    fn cgso_xj_level49_by_hand() {
        // cgso = cgdo = 0.6 * 1.2e-7 * 3.837e-3 = 2.763e-10 F/m
        let values = resolved("cgso_xj_level49.spice");
        computed(&values, "cgso", 2.763e-10, "nc-1: 0.6 xj cox");
        computed(&values, "cgdo", 2.763e-10, "nc-2: 0.6 xj cox");
    }

    #[test]
    fn cgso_clamp_level49_by_hand() {
        // dlc cox = 7.674e-11 F/m, less cgsl 9e-11 is -1.326e-11 and less cgdl 1e-10 is -2.326e-11: both clamp to 0
        let values = resolved("cgso_clamp_level49.spice");
        computed(&values, "cgso", 0.0, "nc-1: dlc cox - cgsl, clamped at 0");
        computed(&values, "cgdo", 0.0, "nc-2: dlc cox - cgdl, clamped at 0");
    }

    #[test]
    fn cf_level49_by_hand() {
        // cf = 2 * 3.453133e-11 / pi * ln(1 + 4e-7 / 7e-9) = 2.198e-11 * 4.063 = 8.932e-11 F/m
        let values = resolved("cf_level49.spice");
        computed(&values, "cf", 8.932e-11, "nc-3");
    }

    #[test]
    fn u0_cm2_level49_by_hand() {
        // 450 cm2/V/s = 0.045 m2/V/s
        let values = resolved("u0_cm2_level49.spice");
        given(&values, "u0", 0.045);
    }

    #[test]
    fn defaults_level8_by_hand() {
        // tox = 1.5e-8 m (A.8), cox = 2.302e-3 F/m2, nch = 1.7e17 cm-3, tnom = 300.15 K
        // phi_s = 2 * 0.02586 * ln(1.7e17 / 1.45e10) = 0.8420 V
        // gamma1 = 5.753e-12 * sqrt(1.7e17) / 2.302e-3 = 1.030, gamma2 (nsub 6e16) = 0.6121
        // vbx = -(0.8420 - 7.7348e-4 * 1.7e17 * (1.55e-7)^2) = -2.317 V
        // k2 = (1.030 - 0.6121) (sqrt(3.159) - sqrt(0.8420)) / (2 (sqrt(0.8420 * 3.842) - 0.8420) - 3) = -0.3309
        // k1 = 0.6121 + 2 * 0.3309 * sqrt(3.842) = 1.909
        // vth0 = -1 + 0.8420 + 1.909 * sqrt(0.8420) = 1.594 V
        // cgso = cgdo = 0.6 * 1.5e-7 * 2.302e-3 = 2.072e-10 F/m
        // cf = 2 * 3.453133e-11 / pi * ln(1 + 4e-7 / 1.5e-8) = 7.299e-11 F/m
        let values = resolved("defaults_level8.spice");
        computed(&values, "vth0", 1.594, "ni-1");
        computed(&values, "phi_s", 0.8420, "ni-2");
        computed(&values, "cgso", 2.072e-10, "nc-1: 0.6 xj cox");
        computed(&values, "cgdo", 2.072e-10, "nc-2: 0.6 xj cox");
        computed(&values, "cf", 7.299e-11, "nc-3");
        default(&values, "toxe", 1.5e-8);
        default(&values, "u0", 0.067);
        default(&values, "tnom", 300.15);
        default(&values, "lint", 0.0);
        default(&values, "wint", 0.0);
        default(&values, "cjs", 5e-4);
        default(&values, "kt1", -0.11);
        default(&values, "kt2", 0.022);
        default(&values, "ute", -1.5);
        default(&values, "at", 3.3e4);
    }

    #[test]
    fn vth0_level54_by_hand() {
        // tnom = 30 C = 303.15 K: vtm0 = 0.02612 V, Eg0 = 1.114 eV, ni = 1.850e10 cm-3
        // phi_s = 0.02612 * ln(1.7e17 / 1.85e10) + 0 + 0.4 = 0.8188 V
        // vth0 = -1 + 0.8188 + 0.5409 * sqrt(0.8188) = 0.3083 V
        let values = resolved("vth0_level54.spice");
        computed(&values, "phi_s", 0.8188, "BSIM4: vtm0 ln(ndep / ni) + phin + 0.4");
        computed(&values, "vth0", 0.3083, "BSIM4: vfb + phi_s + k1 sqrt(phi_s), vfb = -1");
        given(&values, "tnom", 303.15);
        given(&values, "toxe", 4.148e-9);
        given(&values, "u0", 0.0318614);
        given(&values, "lint", 1.1932e-8);
        given(&values, "wint", 2.1859e-8);
        given(&values, "cgso", 2.449068e-10);
        given(&values, "cjs", 1.35e-3);
        given(&values, "kt1", -0.31303);
        given(&values, "kt2", -0.045313337);
        given(&values, "ute", -1.8134);
        given(&values, "at", 1.4e5);
        given(&values, "cf", 1.4067e-12);
    }

    #[test]
    fn phi_level54_by_hand() {
        // ndep = 1.7e23 m-3 = 1.7e17 cm-3, tnom = 303.15 K: ni = 1.850e10 cm-3
        // phi_s = 0.02612 * ln(1.7e17 / 1.85e10) + 0.05 + 0.4 = 0.8688 V
        // vth0 = -1 + 0.8688 = -0.1312 V
        let values = resolved("phi_level54.spice");
        computed(&values, "phi_s", 0.8688, "BSIM4");
        computed(&values, "vth0", -0.1312, "BSIM4");
    }

    #[test]
    fn cgso_dlc_level54_by_hand() {
        // coxe = 3.9 * 8.85418e-12 / 4.148e-9 = 8.325e-3 F/m2, dlc coxe = 9.879e-9 * 8.325e-3 = 8.224e-11 F/m
        // cgso = 8.224e-11 - 1e-11 = 7.224e-11 F/m, cgdo = 8.224e-11 - 2e-11 = 6.224e-11 F/m
        let values = resolved("cgso_dlc_level54.spice");
        computed(&values, "cgso", 7.224e-11, "BSIM4: dlc coxe - cgsl");
        computed(&values, "cgdo", 6.224e-11, "BSIM4: dlc coxe - cgdl");
    }

    #[test]
    fn cgso_xj_level54_by_hand() {
        // cgso = cgdo = 0.6 * 1.5e-7 * 8.325e-3 = 7.492e-10 F/m
        let values = resolved("cgso_xj_level54.spice");
        computed(&values, "cgso", 7.492e-10, "BSIM4: 0.6 xj coxe");
        computed(&values, "cgdo", 7.492e-10, "BSIM4: 0.6 xj coxe");
    }

    #[test]
    fn cgso_negative_level54_by_hand() {
        // cgso = 8.224e-11 - 1e-10 = -1.776e-11 F/m, cgdo = 8.224e-11 - 9e-11 = -7.759e-12 F/m, not clamped
        let values = resolved("cgso_negative_level54.spice");
        computed(&values, "cgso", -1.776e-11, "BSIM4: dlc coxe - cgsl, not clamped");
        computed(&values, "cgdo", -7.759e-12, "BSIM4: dlc coxe - cgdl, not clamped");
    }

    #[test]
    fn cf_level54_by_hand() {
        // cf = 2 * 3.9 * 8.85418e-12 / pi * ln(1 + 4e-7 / 4.148e-9) = 2.198e-11 * 4.579 = 1.007e-10 F/m
        let values = resolved("cf_level54.spice");
        computed(&values, "cf", 1.007e-10, "BSIM4: 2 epsrox eps0 / pi ln(1 + 4e-7 / toxe)");
    }

    #[test]
    fn toxp_level54_by_hand() {
        // toxe = 4e-9 + 1.48e-10 = 4.148e-9 m, coxe = 8.325e-3 F/m2
        // cgso = cgdo = 0.6 * 1.5e-7 * 8.325e-3 = 7.492e-10 F/m
        // cf with the 3e-9 m default: 2 * 3.9 * 8.85418e-12 / pi * ln(1 + 4e-7 / 3e-9) = 1.077e-10 F/m
        let values = resolved("toxp_level54.spice");
        computed(&values, "toxe", 4.148e-9, "BSIM4: toxp + dtox");
        computed(&values, "cgso", 7.492e-10, "BSIM4: 0.6 xj coxe");
        computed(&values, "cf", 1.077e-10, "BSIM4");
    }

    #[test]
    fn u0_cm2_level54_by_hand() {
        // 318.614 cm2/V/s = 0.0318614 m2/V/s
        let values = resolved("u0_cm2_level54.spice");
        given(&values, "u0", 0.0318614);
    }

    #[test]
    fn defaults_level54_by_hand() {
        // toxe = 3e-9 m, coxe = 3.9 * 8.85418e-12 / 3e-9 = 1.151e-2 F/m2, tnom = 300.15 K, ni = 1.450e10 cm-3
        // phi_s = 0.02586 * ln(1.7e17 / 1.45e10) + 0.4 = 0.8210 V
        // gamma1 = 5.753e-12 * sqrt(1.7e17) / 1.151e-2 = 0.2061, gamma2 (nsub 6e16) = 0.1224
        // vbx = -(0.8210 - 7.7348e-4 * 1.7e17 * (1.55e-7)^2) = -2.338 V
        // k2 = (0.2061 - 0.1224) (sqrt(3.159) - sqrt(0.8210)) / (2 (sqrt(0.8210 * 3.821) - 0.8210) - 3) = -0.06628
        // k1 = 0.1224 + 2 * 0.06628 * sqrt(3.821) = 0.3815
        // vth0 = -1 + 0.8210 + 0.3815 * sqrt(0.8210) = 0.1667 V
        // cgso = cgdo = 0.6 * 1.5e-7 * 1.151e-2 = 1.036e-9 F/m
        // cf = 2 * 3.9 * 8.85418e-12 / pi * ln(1 + 4e-7 / 3e-9) = 1.077e-10 F/m
        let values = resolved("defaults_level54.spice");
        computed(&values, "phi_s", 0.8210, "BSIM4");
        computed(&values, "vth0", 0.1667, "BSIM4: vfb + phi_s + k1 sqrt(phi_s), vfb = -1, k1 from gamma1 and gamma2");
        computed(&values, "cgso", 1.036e-9, "BSIM4: 0.6 xj coxe");
        computed(&values, "cgdo", 1.036e-9, "BSIM4: 0.6 xj coxe");
        computed(&values, "cf", 1.077e-10, "BSIM4");
        default(&values, "toxe", 3e-9);
        default(&values, "u0", 0.067);
        default(&values, "tnom", 300.15);
        default(&values, "cjs", 5e-4);
        default(&values, "kt1", -0.11);
        default(&values, "at", 3.3e4);
    }

    #[test]
    fn every_reported_value_is_there() {
        for file in ["vth0_level49.spice", "defaults_level54.spice"] {
            let values = resolved(file);
            let names: Vec<&str> = values.keys().map(String::as_str).collect();
            let mut expected = REPORTED.to_vec();
            expected.sort();
            assert_eq!(names, expected, "{file}");
        }
    }

    // NGSPICE
    // showmod prints what the card set and what the model computed for the whole card. A computed
    // vth0 and phi_s live in ngspice's size-dependent parameters, so they are read from the
    // operating-point vth of a 10 um by 10 um device at vbs = 0 and vds = 0.05 V, at tnom, on a
    // card whose other threshold terms are zero.

    struct Simulated {
        shown: BTreeMap<String, f64>,
        printed: BTreeMap<String, f64>,
    }

    const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

    fn simulate(card: &TestCard, extra_model: Option<(&str, String)>) -> Simulated {
        let folder = std::env::temp_dir().join(format!("sard-cards-{}-{}", card.name, std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(".spiceinit"), SPICEINIT).unwrap();
        let sign = if card.pmos { -1.0 } else { 1.0 };
        let celsius = card.values.get("tnom").copied().unwrap_or(27.0);
        let mut deck = format!("* card {} against ngspice\n.include {}\n", card.name, card.path.display());
        deck.push_str(&format!("m1 d g 0 0 {} l=10u w=10u\n", card.name));
        let mut prints = "@m1[vth] @m1[id]".to_string();
        if let Some((name, text)) = &extra_model {
            std::fs::write(folder.join("second.spice"), text).unwrap();
            deck.push_str(&format!(".include second.spice\nm2 d g 0 0 {name} l=10u w=10u\n"));
            prints.push_str(" @m2[id]");
        }
        deck.push_str(&format!("vd d 0 {}\nvg g 0 {}\n.temp {celsius}\n", 0.05 * sign, 1.0 * sign));
        deck.push_str(&format!(".control\nop\nshowmod m1\nprint {prints}\n.endc\n.end\n"));
        std::fs::write(folder.join("deck.sp"), &deck).unwrap();
        let output = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .expect("ngspice must be installed");
        std::fs::remove_dir_all(&folder).unwrap();
        let log = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "ngspice failed on {}:\n{log}", card.name);
        assert!(!log.contains("unrecognized parameter"), "ngspice dropped a parameter of {}:\n{log}", card.name);
        parse_output(&log, &card.name)
    }

    fn parse_output(log: &str, model: &str) -> Simulated {
        let mut shown = BTreeMap::new();
        let mut printed = BTreeMap::new();
        let mut in_model = false;
        for line in log.lines() {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            match tokens.as_slice() {
                [] => {}
                [vector, "=", value] if vector.starts_with('@') => {
                    printed.insert(vector.to_string(), value.parse().unwrap());
                }
                ["model", name] => in_model = name.eq_ignore_ascii_case(model),
                [name, value] if in_model => {
                    if let Ok(value) = value.parse::<f64>() {
                        shown.insert(name.to_string(), value);
                    }
                }
                // BSIM4 prints some unset parameters as "<<NAN, error = 7>>" inside its list
                [_, nan, ..] if nan.starts_with("<<") => {}
                _ => in_model = false,
            }
        }
        assert!(!shown.is_empty(), "showmod printed nothing for {model}:\n{log}");
        Simulated { shown, printed }
    }

    /// The card's text with one value rewritten and the model renamed.
    fn rewritten(card: &TestCard, name: &str, parameter: &str, value: f64) -> String {
        let mut found = false;
        let text = card
            .text
            .lines()
            .map(|line| {
                if line.trim_start().to_ascii_lowercase().starts_with(".model") {
                    return line.replacen(&card.name, name, 1);
                }
                let tokens: Vec<String> = line.split_whitespace().map(String::from).collect();
                let mut out = tokens.clone();
                for index in 0..tokens.len().saturating_sub(2) {
                    if tokens[index] == parameter && tokens[index + 1] == "=" {
                        out[index + 2] = format!("{value:e}");
                        found = true;
                    }
                }
                out.join(" ")
            })
            .collect::<Vec<_>>()
            .join("\n");
        assert!(found, "{} has no {parameter}", card.name);
        format!("{text}\n")
    }

    /// Compares every resolved value that ngspice shows, and returns the misses.
    fn against_ngspice(file: &str) -> Vec<String> {
        let card = read_card(file);
        let level = card_level(&card.values).unwrap();
        let family = family(level).unwrap();
        let values = resolve(level, &card.values).unwrap();
        let sign = if card.pmos { -1.0 } else { 1.0 };

        // a u0 written in cm2/V/s shows as written, so a second device with the converted value
        // must draw the same current
        let written_u0 = card.values.get("u0").copied();
        let second = written_u0.filter(|&u0| u0 > 1.0).map(|_| {
            let name = format!("{}_internal", card.name);
            let text = rewritten(&card, &name, "u0", values["u0"].value);
            (name, text)
        });
        let simulated = simulate(&card, second.as_ref().map(|(name, text)| (name.as_str(), text.clone())));

        let mut misses = Vec::new();
        let mut compare = |what: String, reference: f64, ours: f64| {
            let verdict = agrees(reference, ours);
            println!("{file}: {what}: ngspice {reference:e}, ours {ours:e}{}", if verdict.is_ok() { "" } else { "  MISS" });
            if let Err(error) = verdict {
                misses.push(format!("{what}: {error}"));
            }
        };

        for name in ["cgso", "cgdo", "cf", "toxe", "u0", "tnom", "lint", "wint", "cjs", "kt1", "kt2", "ute", "at"] {
            if name == "u0" && written_u0.is_some_and(|u0| u0 > 1.0) {
                continue;
            }
            let shown_name = match (family, name) {
                (Family::Bsim3, "toxe") => "tox",
                (Family::Bsim3, "cjs") => "cj",
                _ => name,
            };
            let shown = *simulated.shown.get(shown_name).unwrap_or_else(|| panic!("showmod has no {shown_name}"));
            compare(format!("showmod {shown_name}"), shown, values[name].value);
        }
        if let Some((_, _)) = &second {
            compare("current with u0 as written against u0 converted".to_string(), simulated.printed["@m2[id]"], simulated.printed["@m1[id]"]);
        }

        match &values["vth0"].origin {
            Origin::Given => compare("showmod vth0".to_string(), simulated.shown["vth0"], values["vth0"].value),
            _ => {
                let zeroed = |name: &str| card.values.get(name) == Some(&0.0);
                let threshold_terms = ["k3", "dvt0", "dvt0w", "eta0", "lpe0"].iter().all(|name| zeroed(name));
                let k2_out = zeroed("k2") || (!card.values.contains_key("k1") && !card.values.contains_key("k2"));
                assert!(threshold_terms && k2_out, "{file} computes vth0 but its other threshold terms are not zero");
                let vth = sign * simulated.printed["@m1[vth]"];
                compare("operating-point vth against vth0".to_string(), vth, values["vth0"].value);

                // with k1 given, vth = vfb + phi_s + k1 sqrt(phi_s) gives phi_s back
                if let Some(&k1) = card.values.get("k1") {
                    let vfb = card.values.get("vfb").copied().unwrap_or(-1.0);
                    let root = (-k1 + (k1 * k1 + 4.0 * (sign * vth - vfb)).sqrt()) / 2.0;
                    compare("phi_s from the operating-point vth".to_string(), root * root, values["phi_s"].value);
                }
            }
        }
        misses
    }

    fn matches_ngspice(file: &str) {
        let misses = against_ngspice(file);
        assert!(misses.is_empty(), "{file}:\n{}", misses.join("\n"));
    }

    #[test]
    fn vth0_level49_in_ngspice() {
        matches_ngspice("vth0_level49.spice");
    }

    #[test]
    fn vth0_gamma_level49_in_ngspice() {
        matches_ngspice("vth0_gamma_level49.spice");
    }

    #[test]
    fn vth0_pmos_level49_in_ngspice() {
        matches_ngspice("vth0_pmos_level49.spice");
    }

    #[test]
    fn phi_level49_in_ngspice() {
        matches_ngspice("phi_level49.spice");
    }

    #[test]
    fn phi_gamma1_level49_in_ngspice() {
        matches_ngspice("phi_gamma1_level49.spice");
    }

    #[test]
    fn cgso_dlc_level49_in_ngspice() {
        matches_ngspice("cgso_dlc_level49.spice");
    }

    #[test]
    fn cgso_xj_level49_in_ngspice() {
        matches_ngspice("cgso_xj_level49.spice");
    }

    #[test]
    fn cgso_clamp_level49_in_ngspice() {
        // ngspice's BSIM3 leaves dlc cox - cgsl unclamped, against notes nc-1 and nc-2
        let misses = against_ngspice("cgso_clamp_level49.spice");
        let figure = misses.join("; ");
        crate::pending::check_listed_miss("case:cards-cgso-clamp-level49", misses.is_empty(), &figure);
        assert!(misses.iter().all(|miss| miss.starts_with("showmod cgso") || miss.starts_with("showmod cgdo")), "{figure}");
    }

    #[test]
    fn cf_level49_in_ngspice() {
        matches_ngspice("cf_level49.spice");
    }

    #[test]
    fn u0_cm2_level49_in_ngspice() {
        matches_ngspice("u0_cm2_level49.spice");
    }

    #[test]
    fn defaults_level8_in_ngspice() {
        matches_ngspice("defaults_level8.spice");
    }

    #[test]
    fn vth0_level54_in_ngspice() {
        matches_ngspice("vth0_level54.spice");
    }

    #[test]
    fn phi_level54_in_ngspice() {
        matches_ngspice("phi_level54.spice");
    }

    #[test]
    fn cgso_dlc_level54_in_ngspice() {
        matches_ngspice("cgso_dlc_level54.spice");
    }

    #[test]
    fn cgso_xj_level54_in_ngspice() {
        matches_ngspice("cgso_xj_level54.spice");
    }

    #[test]
    fn cgso_negative_level54_in_ngspice() {
        matches_ngspice("cgso_negative_level54.spice");
    }

    #[test]
    fn cf_level54_in_ngspice() {
        matches_ngspice("cf_level54.spice");
    }

    #[test]
    fn toxp_level54_in_ngspice() {
        matches_ngspice("toxp_level54.spice");
    }

    #[test]
    fn u0_cm2_level54_in_ngspice() {
        matches_ngspice("u0_cm2_level54.spice");
    }

    #[test]
    fn defaults_level54_in_ngspice() {
        matches_ngspice("defaults_level54.spice");
    }

    // NAMES

    #[test]
    fn bsim3_names_map_to_bsim4() {
        let pairs = [
            ("tox", "toxe"),
            ("nch", "ndep"),
            ("cj", "cjs"),
            ("cjsw", "cjsws"),
            ("cjswg", "cjswgs"),
            ("mj", "mjs"),
            ("mjsw", "mjsws"),
            ("mjswg", "mjswgs"),
            ("pb", "pbs"),
            ("pbsw", "pbsws"),
            ("pbswg", "pbswgs"),
            ("js", "jss"),
            ("jsw", "jsws"),
            ("jssw", "jsws"),
            ("nlx", "lpe0"),
            ("nj", "njs"),
            ("xti", "xtis"),
            ("cgs1", "cgsl"),
            ("cgd1", "cgdl"),
            ("cgsl", "cgsl"),
            ("cgdl", "cgdl"),
            ("vtho", "vth0"),
            ("TOX", "toxe"),
            ("CGS1", "cgsl"),
            ("Vth0", "vth0"),
            ("k1", "k1"),
            ("U0", "u0"),
            ("dlc", "dlc"),
        ];
        for (bsim3, bsim4) in pairs {
            assert_eq!(bsim4_name(bsim3), bsim4, "{bsim3}");
        }
    }

    /// BSIM3 reads each manual name of the map, BSIM4 reads each mapped name with the same value,
    /// and ngspice drops the manual's spellings cgs1, cgd1 and jssw.
    #[test]
    fn mapped_names_are_read_by_ngspice() {
        let bsim3 = [
            ("tox", 9e-9),
            ("nch", 2.4e17),
            ("cj", 6e-4),
            ("cjsw", 4e-10),
            ("cjswg", 3e-10),
            ("mj", 0.4),
            ("mjsw", 0.3),
            ("mjswg", 0.2),
            ("pb", 0.9),
            ("pbsw", 0.8),
            ("pbswg", 0.7),
            ("js", 2e-4),
            ("jsw", 3e-12),
            ("nlx", 1e-7),
            ("nj", 1.1),
            ("xti", 2.5),
            ("cgsl", 1e-11),
            ("cgdl", 2e-11),
            ("vtho", 0.45),
        ];
        let card49: String = bsim3.iter().map(|(name, value)| format!("+ {name} = {value:e}\n")).collect();
        let card54: String = bsim3.iter().map(|(name, value)| format!("+ {} = {value:e}\n", bsim4_name(name))).collect();
        let deck = format!(
            "* mapped names\n.model m49 nmos level = 49 version = 3.3.0\n{card49}.model m54 nmos level = 54 version = 4.5\n{card54}\
             .model spelled nmos level = 49 version = 3.3.0 cgs1 = 1e-11 cgd1 = 1e-11 jssw = 1e-12\n\
             m1 d g 0 0 m49 l=10u w=10u\nm2 d g 0 0 m54 l=10u w=10u\nm3 d g 0 0 spelled l=10u w=10u\n\
             vd d 0 0.05\nvg g 0 1\n.control\nop\nshowmod m2\n.endc\n.end\n"
        );
        let folder = std::env::temp_dir().join(format!("sard-cards-names-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(".spiceinit"), SPICEINIT).unwrap();
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        let log = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));

        let dropped: Vec<&str> = log
            .lines()
            .filter_map(|line| line.trim().strip_prefix("unrecognized parameter ("))
            .filter_map(|rest| rest.split(')').next())
            .collect();
        assert_eq!(dropped, ["cgs1", "cgd1", "jssw"], "{log}");
        let shown = parse_output(&log, "m54").shown;
        for (name, value) in bsim3 {
            let mapped = bsim4_name(name);
            let shown = *shown.get(&mapped).unwrap_or_else(|| panic!("showmod has no {mapped}:\n{log}"));
            agrees(value, shown).unwrap_or_else(|error| panic!("{name} as {mapped}: {error}"));
        }
    }

    // GARBLED AND MISSING INPUT

    #[test]
    fn card_without_level_fails() {
        let card = read_card("no_level.spice");
        let error = card_level(&card.values).unwrap_err();
        assert!(error.to_string().contains("no level"), "{error}");
    }

    #[test]
    fn level_3_fails() {
        let card = read_card("level3.spice");
        assert!(card_level(&card.values).is_err());
        assert!(resolve(3, &card.values).is_err());
        assert!(resolve(1, &BTreeMap::new()).is_err());
    }

    #[test]
    fn levels_are_read() {
        for (level, expected) in [(8.0, 8), (49.0, 49), (54.0, 54)] {
            let values = BTreeMap::from([("level".to_string(), level)]);
            assert_eq!(card_level(&values).unwrap(), expected);
        }
        assert!(card_level(&BTreeMap::from([("level".to_string(), 49.5)])).is_err());
        assert!(resolve(49, &BTreeMap::from([("level".to_string(), 54.0)])).is_err());
    }

    #[test]
    fn missing_k1_fails_where_vth0_needs_it() {
        let card = read_card("k1_missing_level49.spice");
        let error = resolve(49, &card.values).unwrap_err();
        assert!(error.to_string().contains("k1"), "{error}");

        // the same card with vth0 given needs no k1
        let mut values = card.values.clone();
        values.insert("vth0".to_string(), 0.45);
        assert_eq!(resolve(49, &values).unwrap()["vth0"].origin, Origin::Given);
    }

    #[test]
    fn negative_or_zero_nch_fails() {
        for file in ["nch_negative_level49.spice", "nch_zero_level49.spice", "ndep_negative_level54.spice"] {
            let card = read_card(file);
            let error = resolve(card_level(&card.values).unwrap(), &card.values).unwrap_err();
            assert!(error.to_string().contains("not positive"), "{file}: {error}");
        }
    }

    #[test]
    fn garbled_values_fail() {
        let mut values = read_card("vth0_level49.spice").values;
        values.insert("k1".to_string(), f64::NAN);
        assert!(resolve(49, &values).is_err());

        // tox and toxe name the same value, so they must agree
        let mut values = BTreeMap::from([("tox".to_string(), 9e-9), ("toxe".to_string(), 8e-9)]);
        assert!(resolve(49, &values).is_err());
        values.insert("toxe".to_string(), 9e-9);
        assert!(resolve(49, &values).is_ok());

        assert!(resolve(49, &BTreeMap::from([("tox".to_string(), 0.0)])).is_err());
        assert!(resolve(49, &BTreeMap::from([("tnom".to_string(), -300.0)])).is_err());
        assert!(resolve(49, &BTreeMap::from([("nmos".to_string(), 1.0), ("pmos".to_string(), 1.0)])).is_err());
    }

    // AGREEMENT

    #[test]
    fn agreement_bound_is_one_in_a_thousand() {
        for (reference, ours) in [(1.0, 1.0009), (1.0, 0.9991), (1.0009, 1.0), (0.9991, 1.0), (-0.4162, -0.4166), (0.0, 0.0)] {
            assert!(agrees(reference, ours).is_ok(), "{reference} {ours}");
        }
        for (reference, ours) in [(1.0, 1.0011), (1.0, 0.9989), (1.0011, 1.0), (0.9989, 1.0), (-0.4162, -0.4167), (0.0, 1e-30)] {
            assert!(agrees(reference, ours).is_err(), "{reference} {ours}");
        }
        assert!(agrees(f64::NAN, 1.0).is_err());
        assert!(agrees(1.0, f64::NAN).is_err());
        assert!(agrees(f64::INFINITY, f64::INFINITY).is_err());
    }
}
