use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// One binned model card of a device subcircuit; limits in metres.
#[derive(Debug, Clone, PartialEq)]
pub struct Bin {
    pub device: String,
    /// as the card names it, e.g. nshort_model.12
    pub model: String,
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

/// The kit's `.option scale=1.0u`: netlist lengths and widths are microns, bin limits metres.
pub const SCALE: f64 = 1e-6;

/// The model parameters the deck asks showmod for, in the order it prints them.
/// BSIM4 has no `level` among its model parameters, so showmod prints `?????????` for it and
/// it is not asked.
pub const PARAMETERS: [&str; 18] = [
    "vth0", "u0", "toxe", "lint", "wint", "cgso", "cgdo", "cjs", "tnom", "kt1", "kt2", "ute", "at", "lmin", "lmax",
    "wmin", "wmax", "version",
];

const DECK_MARK: &str = "showmod_deck";
const INSTANCE_MARK: &str = "showmod_instance";
const NO_MATCH: &str = "No matching instances or models";

// showmod prints a model name in a field of 21 characters and cuts a longer one there
const NAME_FIELD: usize = 21;

// BIN RULE

/// ngspice's choice for a device of length l and width w (metres): of the device's bins that hold
/// the size, the last in the order given. A bin holds a size when min <= size < max, compared in
/// single precision; there is no tolerance beyond that rounding, so a size 0.5 nm outside every
/// bin, or on the max of the top bin, is refused. No bin is an error naming the size.
pub fn pick_bin<'a>(bins: &'a [Bin], device: &str, l: f64, w: f64) -> Result<&'a Bin> {
    ensure!(
        l.is_finite() && l > 0.0 && w.is_finite() && w > 0.0,
        "device {device} has no usable size (l = {l} m, w = {w} m)"
    );
    let kind: Vec<&Bin> = bins.iter().filter(|bin| bin.device.eq_ignore_ascii_case(device)).collect();
    ensure!(!kind.is_empty(), "no model bins for device {device}");

    let (length, width) = (binned(l), binned(w));
    kind.into_iter()
        .rev()
        .find(|bin| holds(bin.lmin, bin.lmax, length) && holds(bin.wmin, bin.wmax, width))
        .with_context(|| format!("no bin of {device} holds l = {} um, w = {} um", microns(l), microns(w)))
}

/// The size ngspice's bin search compares. In hsa mode ngspice 45 reads the netlist size in
/// microns and the scale as f32 and multiplies them in f32: an exact size on an edge whose
/// product rounds down (0.65 um is one) falls into the bin below.
fn binned(size: f64) -> f32 {
    microns(size) as f32 * SCALE as f32
}

fn holds(min: f64, max: f64, size: f32) -> bool {
    min as f32 <= size && size < max as f32
}

// microns as the netlist writes them, rid of the last-digit error of dividing by the scale
fn microns(size: f64) -> f64 {
    (size / SCALE * 1e9).round() / 1e9
}

/// A size inside a bin, in metres: the middle of its length range and of its width range,
/// each rounded to the nanometre.
pub fn inside(bin: &Bin) -> (f64, f64) {
    let middle = |low: f64, high: f64| ((low + high) / 2.0 * 1e9).round() / 1e9;
    (middle(bin.lmin, bin.lmax), middle(bin.wmin, bin.wmax))
}

// DECK

/// The subcircuit instance of the deck that holds the bin at this index of the list.
pub fn instance_name(index: usize) -> String {
    format!("x{}", index + 1)
}

struct Probe<'a> {
    device: &'a str,
    model: &'a str,
    length: f64,
    width: f64,
}

/// One deck: every bin instantiated once at `inside`, each through its device subcircuit, then
/// `showmod` of each internal instance, printed so `parse_showmod` can read it.
#[cfg(test)]
pub fn showmod_deck(bins: &[Bin], model_library: &Path, section: &str) -> String {
    showmod_deck_with(bins, &[], model_library, section).unwrap().0
}

/// A device at a size of its own, such as a size of an extracted netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Sized {
    pub device: String,
    pub l: f64,
    pub w: f64,
}

/// The deck of `showmod_deck` with one more instance for each sized device, after the bins', and
/// the card `pick_bin` expects each of those to take.
pub fn showmod_deck_with(bins: &[Bin], sizes: &[Sized], model_library: &Path, section: &str) -> Result<(String, Vec<String>)> {
    let mut probes: Vec<Probe> = bins
        .iter()
        .map(|bin| {
            let (length, width) = inside(bin);
            Probe { device: &bin.device, model: &bin.model, length, width }
        })
        .collect();
    let mut expected = Vec::new();
    for size in sizes {
        let bin = pick_bin(bins, &size.device, size.l, size.w)?;
        probes.push(Probe { device: &bin.device, model: &bin.model, length: size.l, width: size.w });
        expected.push(bin.model.clone());
    }
    Ok((deck(&probes, model_library, section), expected))
}

fn deck(probes: &[Probe], model_library: &Path, section: &str) -> String {
    let mut text = String::new();
    writeln!(text, "* model card of every bin").unwrap();
    writeln!(text, ".lib \"{}\" {section}", model_library.display()).unwrap();

    // instances
    for (index, probe) in probes.iter().enumerate() {
        writeln!(
            text,
            "{} d g 0 0 {} w={} l={}",
            instance_name(index).to_uppercase(),
            probe.device,
            micron_text(probe.width),
            micron_text(probe.length)
        )
        .unwrap();
    }
    writeln!(text, "vd d 0 0").unwrap();
    writeln!(text, "vg g 0 0").unwrap();

    // showmod per instance
    writeln!(text, ".control").unwrap();
    writeln!(text, "op").unwrap();
    writeln!(text, "echo {DECK_MARK} instances {}", probes.len()).unwrap();
    let asked = PARAMETERS.join(" ");
    for (index, probe) in probes.iter().enumerate() {
        let instance = instance_name(index);
        let device = probe.device.to_lowercase();
        writeln!(text, "echo {INSTANCE_MARK} {instance}").unwrap();
        writeln!(text, "showmod m.{instance}.m{device} : {asked}").unwrap();
        // a name showmod would cut is printed whole through the model vector; it exists only
        // if ngspice made this card for the instance
        let model = format!("{instance}:{}", probe.model.to_lowercase());
        if model.len() >= NAME_FIELD {
            writeln!(text, "print @{model}[lmin]").unwrap();
        }
    }
    writeln!(text, "echo {DECK_MARK} end").unwrap();
    writeln!(text, ".endc").unwrap();
    writeln!(text, ".end").unwrap();
    text
}

fn micron_text(size: f64) -> String {
    let nanometres = (size * 1e9).round() as i64;
    format!("{}.{:03}", nanometres / 1000, nanometres % 1000)
}

// OUTPUT

/// Model name and parameter values, per instance of the deck.
pub type Printed = BTreeMap<String, (String, BTreeMap<String, f64>)>;

#[derive(Default)]
struct Block {
    printed: Option<String>,
    whole: Option<String>,
    values: BTreeMap<String, f64>,
}

/// Model name and parameter values per instance from ngspice's standard output; an instance of
/// the deck that is missing from the output, or a line that cannot be read, is an error.
pub fn parse_showmod(text: &str) -> Result<Printed> {
    let mut lines = text.lines().enumerate();
    let count = loop {
        let Some((_, line)) = lines.next() else {
            bail!("no '{DECK_MARK} instances' line: not the output of a showmod deck")
        };
        if let Some(rest) = line.trim().strip_prefix(DECK_MARK) {
            let rest = rest.trim();
            let count = rest.strip_prefix("instances").map(str::trim).and_then(|n| n.parse::<usize>().ok());
            break count.with_context(|| format!("cannot read the count in '{}'", line.trim()))?;
        }
    };

    let mut found = BTreeMap::new();
    let mut current: Option<(String, Block)> = None;
    let mut ended = false;
    for (number, line) in lines {
        let at = number + 1;
        let trimmed = line.trim();
        if trimmed.is_empty() {
            continue;
        }
        if trimmed == format!("{DECK_MARK} end") {
            ended = true;
            break;
        }
        if let Some(instance) = trimmed.strip_prefix(INSTANCE_MARK) {
            if let Some((name, block)) = current.take() {
                finish(&mut found, name, block)?;
            }
            let instance = instance.trim().to_string();
            ensure!(!instance.is_empty() && !instance.contains(' '), "line {at}: cannot read '{trimmed}'");
            ensure!(!found.contains_key(&instance), "line {at}: instance {instance} appears twice");
            current = Some((instance, Block::default()));
            continue;
        }
        let Some((instance, block)) = current.as_mut() else {
            bail!("line {at}: '{trimmed}' before the first instance")
        };
        read_line(instance, block, trimmed).with_context(|| format!("line {at}: '{trimmed}'"))?;
    }
    ensure!(ended, "output ends before '{DECK_MARK} end': ngspice stopped or the text is cut");
    if let Some((name, block)) = current.take() {
        finish(&mut found, name, block)?;
    }

    for index in 0..count {
        let instance = instance_name(index);
        ensure!(found.contains_key(&instance), "instance {instance} of {count} is missing from the output");
    }
    ensure!(found.len() == count, "the output holds {} instances, the deck {count}", found.len());
    Ok(found)
}

fn read_line(instance: &str, block: &mut Block, line: &str) -> Result<()> {
    if line == NO_MATCH {
        bail!("ngspice has no device inside {instance}");
    }
    if line.ends_with(')') && line.contains(" models (") {
        return Ok(());
    }
    if let Some(vector) = line.strip_prefix('@') {
        let (name, value) = vector.split_once("[lmin] =").context("cannot read the print line")?;
        number(value.trim())?;
        ensure!(block.whole.is_none(), "second print line for {instance}");
        block.whole = Some(name.trim().to_string());
        return Ok(());
    }

    let words: Vec<&str> = line.split_whitespace().collect();
    let [name, value] = words[..] else { bail!("expected a name and one value") };
    if name == "model" {
        ensure!(block.printed.is_none(), "second model line for {instance}");
        block.printed = Some(value.to_string());
        return Ok(());
    }
    ensure!(PARAMETERS.contains(&name), "{name} is not a parameter the deck asks for");
    ensure!(!block.values.contains_key(name), "{name} appears twice for {instance}");
    block.values.insert(name.to_string(), number(value)?);
    Ok(())
}

fn number(text: &str) -> Result<f64> {
    let value: f64 = text.parse().with_context(|| format!("'{text}' is not a number"))?;
    ensure!(value.is_finite(), "'{text}' is not a finite number");
    Ok(value)
}

fn finish(found: &mut Printed, instance: String, block: Block) -> Result<()> {
    let printed = block.printed.with_context(|| format!("showmod printed no model name for {instance}"))?;
    let prefix = format!("{instance}:");
    ensure!(printed.starts_with(&prefix), "model {printed} of {instance} is not local to it");

    let model = match block.whole {
        Some(whole) => {
            ensure!(whole.starts_with(&printed), "print names model {whole} for {instance}, showmod {printed}");
            whole
        }
        None if printed.len() >= NAME_FIELD => {
            bail!("showmod cut the model name of {instance} at {printed} and no print line gives it whole")
        }
        None => printed,
    };

    for name in PARAMETERS {
        ensure!(block.values.contains_key(name), "showmod printed no {name} for {instance}");
    }
    found.insert(instance, (model[prefix.len()..].to_string(), block.values));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::collections::BTreeSet;
    use std::fs::File;
    use std::path::PathBuf;
    use std::process::Command;
    use std::time::{Duration, Instant};

    const FIXTURE: &str = "tests/fixtures/cards/showmod_tt.out";
    const FIXTURE_DECK: &str = "tests/fixtures/cards/showmod_tt.sp";
    const HVT: &str = "sky130_fd_pr__pfet_01v8_hvt";
    const SPECIAL: &str = "sky130_fd_pr__special_nfet_01v8";
    const TIME_LIMIT: Duration = Duration::from_secs(120);

    fn bin(model: &str, length: (f64, f64), width: (f64, f64)) -> Bin {
        Bin {
            device: "made_up_fet".to_string(),
            model: model.to_string(),
            lmin: length.0 * 1e-6,
            lmax: length.1 * 1e-6,
            wmin: width.0 * 1e-6,
            wmax: width.1 * 1e-6,
        }
    }

    fn picked(bins: &[Bin], l: f64, w: f64) -> Result<String> {
        pick_bin(bins, "made_up_fet", l * 1e-6, w * 1e-6).map(|bin| bin.model.clone())
    }

    // PICK BIN

    #[test]
    fn size_inside_takes_its_bin() {
        let bins = [bin("edge.1", (0.15, 1.0), (1.0, 2.0)), bin("edge.2", (0.15, 1.0), (0.5, 1.0))];
        assert_eq!(picked(&bins, 0.5, 1.5).unwrap(), "edge.1");
        assert_eq!(picked(&bins, 0.5, 0.75).unwrap(), "edge.2");
    }

    #[test]
    fn shared_edge_goes_to_the_bin_that_starts_there_in_either_order() {
        let above = bin("edge.1", (0.15, 1.0), (1.0, 2.0));
        let below = bin("edge.2", (0.15, 1.0), (0.5, 1.0));
        assert_eq!(picked(&[above.clone(), below.clone()], 0.5, 1.0).unwrap(), "edge.1");
        assert_eq!(picked(&[below, above], 0.5, 1.0).unwrap(), "edge.1");

        let longer = bin("edge.3", (0.5, 1.0), (1.0, 2.0));
        let shorter = bin("edge.4", (0.15, 0.5), (1.0, 2.0));
        assert_eq!(picked(&[longer.clone(), shorter.clone()], 0.5, 1.5).unwrap(), "edge.3");
        assert_eq!(picked(&[shorter, longer], 0.5, 1.5).unwrap(), "edge.3");
    }

    #[test]
    fn edge_that_rounds_down_goes_to_the_bin_below_in_either_order() {
        let above = bin("edge.1", (0.15, 1.0), (0.65, 2.0));
        let below = bin("edge.2", (0.15, 1.0), (0.5, 0.65));
        assert_eq!(picked(&[above.clone(), below.clone()], 0.5, 0.65).unwrap(), "edge.2");
        assert_eq!(picked(&[below, above.clone()], 0.5, 0.65).unwrap(), "edge.2");
        assert!(picked(&[above], 0.5, 0.65).is_err());
    }

    #[test]
    fn overlapping_bins_give_the_last_listed_in_either_order() {
        let wide = bin("edge.1", (0.15, 1.0), (1.0, 2.0));
        let narrow = bin("edge.2", (0.15, 1.0), (0.5, 1.5));
        assert_eq!(picked(&[wide.clone(), narrow.clone()], 0.5, 1.2).unwrap(), "edge.2");
        assert_eq!(picked(&[narrow, wide], 0.5, 1.2).unwrap(), "edge.1");
    }

    #[test]
    fn half_a_nanometre_past_an_outer_edge_is_refused() {
        let bins = [bin("edge.1", (0.15, 1.0), (0.5, 2.0))];
        assert_eq!(picked(&bins, 0.5, 0.5).unwrap(), "edge.1");
        assert!(picked(&bins, 0.5, 0.4995).is_err());
        assert!(picked(&bins, 0.5, 2.0005).is_err());
        assert!(picked(&bins, 0.1495, 1.0).is_err());
        assert!(picked(&bins, 1.0005, 1.0).is_err());
    }

    #[test]
    fn two_nanometres_past_an_outer_edge_is_refused() {
        let bins = [bin("edge.1", (0.15, 1.0), (0.5, 2.0))];
        assert!(picked(&bins, 0.5, 0.498).is_err());
        assert!(picked(&bins, 0.5, 2.002).is_err());
        assert!(picked(&bins, 0.148, 1.0).is_err());
        assert!(picked(&bins, 1.002, 1.0).is_err());
    }

    #[test]
    fn max_of_the_top_bin_is_refused() {
        let bins = [bin("edge.1", (0.15, 1.0), (0.5, 2.0))];
        assert_eq!(picked(&bins, 0.999, 1.999).unwrap(), "edge.1");
        assert!(picked(&bins, 0.5, 2.0).is_err());
        assert!(picked(&bins, 1.0, 1.0).is_err());
    }

    #[test]
    fn single_precision_rounding_is_the_only_tolerance() {
        let bins = [bin("edge.1", (0.15, 1.0), (0.5, 2.0))];
        assert_eq!(picked(&bins, 0.5, 0.49999999).unwrap(), "edge.1");
        assert!(picked(&bins, 0.5, 0.49999998).is_err());
        assert!(picked(&bins, 0.5, 1.99999999).is_err());
    }

    #[test]
    fn size_in_no_bin_is_an_error_naming_it() {
        let bins = [bin("edge.1", (0.15, 1.0), (1.0, 2.0)), bin("edge.2", (0.15, 1.0), (0.5, 1.0))];
        let error = picked(&bins, 0.5, 3.0).unwrap_err().to_string();
        assert!(error.contains("l = 0.5 um, w = 3 um"), "{error}");
        assert!(picked(&bins, 2.0, 1.5).is_err());
    }

    #[test]
    fn unknown_device_is_an_error() {
        let bins = [bin("edge.1", (0.15, 1.0), (1.0, 2.0))];
        let error = pick_bin(&bins, "nokit_fet", 0.5e-6, 1.5e-6).unwrap_err().to_string();
        assert!(error.contains("nokit_fet"), "{error}");
        assert!(pick_bin(&[], "made_up_fet", 0.5e-6, 1.5e-6).is_err());
    }

    #[test]
    fn size_that_is_not_a_length_is_an_error() {
        let bins = [bin("edge.1", (0.15, 1.0), (1.0, 2.0))];
        assert!(pick_bin(&bins, "made_up_fet", f64::NAN, 1.5e-6).is_err());
        assert!(pick_bin(&bins, "made_up_fet", 0.5e-6, -1.5e-6).is_err());
        assert!(pick_bin(&bins, "made_up_fet", 0.5e-6, 0.0).is_err());
    }

    // INSIDE

    #[test]
    fn inside_is_the_middle_of_each_range() {
        let (length, width) = inside(&bin("edge.1", (0.15, 0.18), (0.36, 0.39)));
        assert_eq!(micron_text(length), "0.165");
        assert_eq!(micron_text(width), "0.375");
    }

    #[test]
    fn inside_is_held_by_its_own_bin_only() {
        let bins = [
            bin("edge.1", (0.15, 0.18), (1.0, 3.0)),
            bin("edge.2", (0.15, 0.18), (0.55, 1.0)),
            bin("edge.3", (0.18, 0.25), (0.55, 1.0)),
            bin("edge.4", (8.0, 20.2), (7.0, 1010.0)),
            bin("edge.5", (0.15, 0.18), (0.36, 0.39)),
        ];
        for each in &bins {
            let (length, width) = inside(each);
            assert_eq!(pick_bin(&bins, "made_up_fet", length, width).unwrap().model, each.model);
        }
    }

    // DECK

    fn special_bins() -> Vec<Bin> {
        let mut bins = vec![bin("nshort_model.1", (0.15, 0.18), (1.0, 3.0))];
        bins[0].device = "sky130_fd_pr__nfet_01v8".to_string();
        let mut special = bin("sky130_fd_pr__special_nfet_01v8__model.0", (0.15, 0.18), (0.39, 0.42));
        special.device = SPECIAL.to_string();
        bins.push(special);
        bins
    }

    #[test]
    fn deck_holds_every_bin_once_and_asks_showmod_of_each() {
        let deck = showmod_deck(&special_bins(), Path::new("/made/up/sky130.lib.spice"), "tt");
        assert!(deck.contains(".lib \"/made/up/sky130.lib.spice\" tt\n"));
        assert!(deck.contains("X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2.000 l=0.165\n"));
        assert!(deck.contains("X2 d g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.405 l=0.165\n"));
        assert!(deck.contains("echo showmod_deck instances 2\n"));
        assert!(deck.contains("echo showmod_instance x1\nshowmod m.x1.msky130_fd_pr__nfet_01v8 : vth0 u0 "));
        assert!(deck.contains("echo showmod_instance x2\nshowmod m.x2.msky130_fd_pr__special_nfet_01v8 : vth0 "));
        assert!(deck.contains("echo showmod_deck end\n.endc\n.end\n"));
        assert_eq!(deck.matches("\nX").count(), 2);
    }

    #[test]
    fn deck_prints_whole_only_the_names_showmod_cuts() {
        let deck = showmod_deck(&special_bins(), Path::new("/made/up/sky130.lib.spice"), "tt");
        assert!(deck.contains("print @x2:sky130_fd_pr__special_nfet_01v8__model.0[lmin]\n"));
        assert_eq!(deck.matches("print @").count(), 1);
    }

    // PARSE SHOWMOD

    fn fixture() -> String {
        std::fs::read_to_string(FIXTURE).expect("the showmod fixture is committed")
    }

    fn instance_block(text: &str, instance: &str) -> String {
        let start = text.find(&format!("{INSTANCE_MARK} {instance}\n")).unwrap();
        let end = start + text[start..].find("\nshowmod_").unwrap() + 1;
        text[start..end].to_string()
    }

    #[test]
    fn fixture_gives_every_instance_with_its_values() {
        let found = parse_showmod(&fixture()).unwrap();
        assert_eq!(found.len(), 98);
        let hvt: Vec<_> = found.values().filter(|(model, _)| model.starts_with("phighvt_model.")).collect();
        assert_eq!(hvt.len(), 48);
        let (_, values) = found.values().find(|(model, _)| model == "phighvt_model.32").unwrap();
        assert_eq!(values["vth0"], -0.9605);
        assert_eq!(values["lmin"], 1.5e-7);
        assert_eq!(values["wmax"], 3e-6);
        assert_eq!(values["tnom"], 303.15);
        assert_eq!(values["version"], 4.5);
        assert!(found.values().all(|(_, values)| values.len() == PARAMETERS.len()));
    }

    #[test]
    fn fixture_keeps_whole_the_names_showmod_cut() {
        let found = parse_showmod(&fixture()).unwrap();
        let special: BTreeSet<&str> = found
            .values()
            .map(|(model, _)| model.as_str())
            .filter(|model| model.starts_with("sky130_fd_pr__special"))
            .collect();
        let expected = ["sky130_fd_pr__special_nfet_01v8__model.0", "sky130_fd_pr__special_nfet_01v8__model.1"];
        assert_eq!(special, BTreeSet::from(expected));
    }

    #[test]
    fn fixture_comes_from_the_deck_showmod_deck_writes() {
        let kit = Kit::from_env("sky130A").unwrap();
        let mut bins = Vec::new();
        for (device, file) in kit_files(&kit) {
            bins.extend(scan_bins(&file, device).unwrap());
        }
        let deck = showmod_deck(&bins, &kit.model_library(), "tt");
        assert_eq!(deck, std::fs::read_to_string(FIXTURE_DECK).unwrap());

        let found = parse_showmod(&fixture()).unwrap();
        for (index, each) in bins.iter().enumerate() {
            let (model, values) = &found[&instance_name(index)];
            assert_eq!(model, &each.model);
            for (name, limit) in [("lmin", each.lmin), ("lmax", each.lmax), ("wmin", each.wmin), ("wmax", each.wmax)] {
                assert!((values[name] / limit - 1.0).abs() < 1e-6, "{model} {name}");
            }
        }
    }

    #[test]
    fn garbled_value_fails() {
        let text = fixture();
        let block = instance_block(&text, "x1");
        let garbled = block.replacen("vth0 ", "vth0 x", 1);
        assert!(parse_showmod(&text.replacen(&block, &garbled, 1)).is_err());

        let not_a_number = block
            .lines()
            .map(|line| if line.trim_start().starts_with("u0 ") { "         u0 <<NAN, error = 7>>" } else { line })
            .collect::<Vec<_>>()
            .join("\n")
            + "\n";
        assert!(parse_showmod(&text.replacen(&block, &not_a_number, 1)).is_err());

        let nan = block
            .lines()
            .map(|line| if line.trim_start().starts_with("u0 ") { "         u0                   nan" } else { line })
            .collect::<Vec<_>>()
            .join("\n")
            + "\n";
        assert!(parse_showmod(&text.replacen(&block, &nan, 1)).is_err());
    }

    #[test]
    fn truncated_output_fails() {
        let text = fixture();
        assert!(parse_showmod(&text[..text.len() / 2]).is_err());
        let end = text.find("showmod_deck end").unwrap();
        assert!(parse_showmod(&text[..end]).is_err());
        assert!(parse_showmod("").is_err());
    }

    #[test]
    fn missing_instance_fails() {
        let text = fixture();
        let block = instance_block(&text, "x7");
        let error = parse_showmod(&text.replacen(&block, "", 1)).unwrap_err().to_string();
        assert!(error.contains("x7"), "{error}");
    }

    #[test]
    fn missing_parameter_fails() {
        let text = fixture();
        let block = instance_block(&text, "x3");
        let short: String = block
            .lines()
            .filter(|line| !line.trim_start().starts_with("cjs "))
            .map(|line| format!("{line}\n"))
            .collect();
        let error = parse_showmod(&text.replacen(&block, &short, 1)).unwrap_err().to_string();
        assert!(error.contains("cjs"), "{error}");
    }

    #[test]
    fn instance_ngspice_lacks_fails() {
        let text = fixture();
        let block = instance_block(&text, "x5");
        let lacking = format!("{INSTANCE_MARK} x5\n{NO_MATCH}\n");
        assert!(parse_showmod(&text.replacen(&block, &lacking, 1)).is_err());
    }

    #[test]
    fn cut_name_without_its_print_line_fails() {
        let text = fixture();
        let (instance, _) = parse_showmod(&text)
            .unwrap()
            .into_iter()
            .find(|(_, (model, _))| model.starts_with("sky130_fd_pr__special"))
            .unwrap();
        let block = instance_block(&text, &instance);
        let unprinted: String =
            block.lines().filter(|line| !line.starts_with('@')).map(|line| format!("{line}\n")).collect();
        assert_ne!(block, unprinted);
        assert!(parse_showmod(&text.replacen(&block, &unprinted, 1)).is_err());
    }

    #[test]
    fn model_of_another_instance_fails() {
        let text = fixture();
        let block = instance_block(&text, "x2");
        let moved = block.replacen("  x2:", "  x9:", 1);
        assert_ne!(block, moved);
        assert!(parse_showmod(&text.replacen(&block, &moved, 1)).is_err());
    }

    #[test]
    fn instance_twice_fails() {
        let text = fixture();
        let block = instance_block(&text, "x4");
        assert!(parse_showmod(&text.replacen(&block, &format!("{block}{block}"), 1)).is_err());
    }

    // NGSPICE

    fn kit_files(kit: &Kit) -> [(&'static str, PathBuf); 3] {
        let fets = kit.root.join("libs.tech/combined/continuous/models_fet.spice");
        let special = kit.root.join("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice");
        [("sky130_fd_pr__nfet_01v8", fets.clone()), (HVT, fets), (SPECIAL, special)]
    }

    /// The bins of one device subcircuit, by a plain scan of its `.model` and `+` lines.
    fn scan_bins(file: &Path, device: &str) -> Result<Vec<Bin>> {
        let text = std::fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
        let mut lines = text.lines();
        lines
            .by_ref()
            .find(|line| {
                let mut words = line.split_whitespace();
                words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(device)
            })
            .with_context(|| format!("no subcircuit {device} in {}", file.display()))?;

        let mut cards: Vec<(String, BTreeMap<String, f64>)> = Vec::new();
        for line in lines {
            let lower = line.trim().to_lowercase();
            if lower.starts_with(".ends") {
                break;
            }
            if lower.starts_with(".model") {
                let name = lower.split_whitespace().nth(1).context("a .model line without a name")?;
                cards.push((name.to_string(), BTreeMap::new()));
            } else if let (Some(rest), Some((_, limits))) = (lower.strip_prefix('+'), cards.last_mut()) {
                let spaced = rest.replace('=', " = ");
                let words: Vec<&str> = spaced.split_whitespace().collect();
                for triple in words.windows(3) {
                    if triple[1] == "=" && ["lmin", "lmax", "wmin", "wmax"].contains(&triple[0]) {
                        let value =
                            triple[2].parse().with_context(|| format!("{} = {} in {device}", triple[0], triple[2]))?;
                        limits.insert(triple[0].to_string(), value);
                    }
                }
            }
        }
        ensure!(!cards.is_empty(), "subcircuit {device} holds no .model card");

        cards
            .into_iter()
            .map(|(model, limits)| {
                let limit =
                    |name: &str| limits.get(name).copied().with_context(|| format!("card {model} has no {name}"));
                Ok(Bin {
                    device: device.to_string(),
                    lmin: limit("lmin")?,
                    lmax: limit("lmax")?,
                    wmin: limit("wmin")?,
                    wmax: limit("wmax")?,
                    model,
                })
            })
            .collect()
    }

    /// Standard output of one batch run, in a folder of its own with the project's `.spiceinit`.
    fn run_ngspice(deck: &str, folder: &Path) -> Result<String> {
        std::fs::create_dir_all(folder)?;
        std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")?;
        std::fs::write(folder.join("deck.sp"), deck)?;
        let mut child = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdout(File::create(folder.join("deck.out"))?)
            .stderr(File::create(folder.join("deck.err"))?)
            .spawn()
            .context("starting ngspice")?;

        let start = Instant::now();
        let status = loop {
            if let Some(status) = child.try_wait()? {
                break status;
            }
            if start.elapsed() > TIME_LIMIT {
                child.kill()?;
                child.wait()?;
                bail!("ngspice ran past {} s in {}", TIME_LIMIT.as_secs(), folder.display());
            }
            std::thread::sleep(Duration::from_millis(100));
        };
        ensure!(status.success(), "ngspice exited with {status} in {}", folder.display());
        let errors = std::fs::read_to_string(folder.join("deck.err"))?;
        if let Some(line) = errors.lines().find(|line| line.to_lowercase().contains("error")) {
            bail!("ngspice reported '{line}' in {}", folder.display());
        }
        Ok(std::fs::read_to_string(folder.join("deck.out"))?)
    }

    #[test]
    fn kit_pfet_on_width_edge_takes_the_bin_showmod_prints() {
        let kit = Kit::from_env("sky130A").unwrap();
        let fets = kit.root.join("libs.tech/combined/continuous/models_fet.spice");
        let bins = scan_bins(&fets, HVT).unwrap();
        assert_eq!(bins.len(), 48);
        assert!(
            bins.iter().any(|bin| bin.wmin == 1e-6) && bins.iter().any(|bin| bin.wmax == 1e-6),
            "1.0 um is no bin edge"
        );

        // every bin at its inside size, then the edge width at a length inside a bin, at the cells'
        // 0.15 um and on the 0.18 um length edge
        let mut probes: Vec<Probe> = bins
            .iter()
            .map(|bin| {
                let (length, width) = inside(bin);
                Probe { device: HVT, model: &bin.model, length, width }
            })
            .collect();
        for length in [0.165e-6, 0.15e-6, 0.18e-6] {
            let chosen = pick_bin(&bins, HVT, length, 1.0e-6).unwrap();
            probes.push(Probe { device: HVT, model: &chosen.model, length, width: 1.0e-6 });
        }
        let on_edge: Vec<&str> = probes[48..].iter().map(|probe| probe.model).collect();
        assert_eq!(on_edge, ["phighvt_model.32", "phighvt_model.32", "phighvt_model.31"]);

        let folder = std::env::temp_dir().join(format!("sard_showmod_{}", std::process::id()));
        let output = run_ngspice(&deck(&probes, &kit.model_library(), "tt"), &folder).unwrap();
        let found = parse_showmod(&output).unwrap();
        for (index, probe) in probes.iter().enumerate() {
            let (model, _) = &found[&instance_name(index)];
            let at = format!("{} at l = {} m, w = {} m", instance_name(index), probe.length, probe.width);
            assert_eq!(model, probe.model, "{at}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
