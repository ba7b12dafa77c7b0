use super::network::{Network, Pin, Resistor};
use crate::extract::capacitance::{Correction, femtofarads, remove_double_count};
use crate::kit::Kit;
use crate::template::{Values, render};
use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const TEMPLATE: &str = include_str!("../../templates/magic/wire.tcl");

/// Every wire ends on input A of this cell.
pub const RECEIVER: &str = "clkinv_8";
const RECEIVER_INPUT: &str = "A";
const DRIVER_INSTANCE: &str = "u1";
const RECEIVER_INSTANCE: &str = "u2";
/// Magic's grid under the kit's magicrc, which halves lambda.
const GRID_NM: i64 = 5;

// TABLE

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Role {
    Fit,
    Check,
}

/// One wire of the wire table.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wire {
    pub name: String,
    pub layer: String, // met1 or met2
    pub length_um: f64,
    pub driver: String, // short cell name
    #[serde(rename = "use")]
    pub role: Role,
    /// the driver input that switches, where the driver has more than one
    #[serde(default)]
    pub input: Option<String>,
    /// the level of each other driver input, so that `input` switches the output
    #[serde(default)]
    pub sides: BTreeMap<String, bool>,
    /// a held-back wire that CI checks
    #[serde(default)]
    pub sample: bool,
}

impl Wire {
    /// Held back from the fit for the check.
    pub fn held_back(&self) -> bool {
        self.role == Role::Check
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Table {
    wire: Vec<Wire>,
}

pub fn read_table(path: &Path) -> Result<Vec<Wire>> {
    let text = fs::read_to_string(path).with_context(|| format!("reading the wire table {}", path.display()))?;
    parse_table(&text).with_context(|| format!("in {}", path.display()))
}

fn parse_table(text: &str) -> Result<Vec<Wire>> {
    let table: Table = toml::from_str(text).context("garbled wire table")?;
    ensure!(!table.wire.is_empty(), "the table lists no wire");
    let mut names = BTreeSet::new();
    for wire in &table.wire {
        ensure!(plain(&wire.name), "wire name '{}' is not a plain identifier", wire.name);
        ensure!(names.insert(wire.name.as_str()), "wire {} is listed twice", wire.name);
        Metal::from_name(&wire.layer).with_context(|| format!("wire {}", wire.name))?;
        ensure!(wire.length_um > 0.0 && wire.length_um.is_finite(), "wire {}: length {} um is not positive", wire.name, wire.length_um);
        ensure!(plain(&wire.driver), "wire {}: driver '{}' is not a plain cell name", wire.name, wire.driver);
        ensure!(!wire.sample || wire.held_back(), "wire {}: only a held-back wire can be in the CI sample", wire.name);
        if let Some(input) = &wire.input {
            ensure!(!wire.sides.contains_key(input), "wire {}: input {input} is also held as a side input", wire.name);
        } else {
            ensure!(wire.sides.is_empty(), "wire {}: side inputs without the input that switches", wire.name);
        }
    }
    Ok(table.wire)
}

fn plain(name: &str) -> bool {
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Metal {
    One,
    Two,
}

impl Metal {
    fn from_name(name: &str) -> Result<Metal> {
        match name {
            "met1" => Ok(Metal::One),
            "met2" => Ok(Metal::Two),
            _ => bail!("unknown layer '{name}' (known: met1, met2)"),
        }
    }

    fn magic(self) -> &'static str {
        match self {
            Metal::One => "metal1",
            Metal::Two => "metal2",
        }
    }

    /// Layer field of the layer's `resist` line in the extract section.
    fn resist_layers(self) -> &'static str {
        match self {
            Metal::One => "(allm1)/metal1",
            Metal::Two => "(allm2)/metal2",
        }
    }
}

// DESIGN RULES

/// Drawn sizes in nanometres from the drc section of the kit's Magic technology.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Rules {
    metal1_width: i64,
    metal2_width: i64,
    mcon: i64,
    via: i64,
    metal1_over_mcon: i64,
    metal1_over_via: i64,
    metal2_over_via: i64,
    metal1_spacing: i64,
    metal2_spacing: i64,
}

impl Rules {
    fn read(tech: &str) -> Result<Rules> {
        Ok(Rules {
            metal1_width: drc_value(tech, &["width", "*m1,rm1"], None)?,
            metal2_width: drc_value(tech, &["width", "allm2,m2fill"], None)?,
            mcon: drc_value(tech, &["width", "mcon/m1"], None)?,
            via: drc_value(tech, &["width", "v1/m1"], None)?,
            metal1_over_mcon: drc_value(tech, &["surround", "mcon/m1", "*met1"], Some("directional"))?,
            metal1_over_via: drc_value(tech, &["surround", "v1/m1", "*m1,rm1"], Some("directional"))?,
            metal2_over_via: drc_value(tech, &["surround", "v1/m2", "*m2,rm2"], Some("directional"))?,
            metal1_spacing: drc_value(tech, &["spacing", "allm1,m1fill", "allm1,*obsm1,m1fill"], None)?,
            metal2_spacing: drc_value(tech, &["spacing", "allm2", "allm2,obsm2,m2fill"], None)?,
        })
    }

    fn width(&self, metal: Metal) -> i64 {
        match metal {
            Metal::One => self.metal1_width,
            Metal::Two => self.metal2_width,
        }
    }

    /// Side of a stack's square pads. The one-direction margins are kept on every side.
    fn pad(&self, metal: Metal) -> i64 {
        let around_mcon = self.mcon + 2 * self.metal1_over_mcon;
        match metal {
            Metal::One => around_mcon,
            Metal::Two => around_mcon.max(self.via + 2 * self.metal1_over_via.max(self.metal2_over_via)),
        }
    }

    /// Centre distance of the receiver's two stacks, whose metal1 pads stand apart.
    fn pitch(&self, metal: Metal) -> i64 {
        let spacing = match metal {
            Metal::One => self.metal1_spacing,
            Metal::Two => self.metal1_spacing.max(self.metal2_spacing),
        };
        self.pad(metal) + spacing
    }
}

/// The value of the one rule of the drc section whose fields begin with `rule` and, if given,
/// also hold `qualifier`.
fn drc_value(tech: &str, rule: &[&str], qualifier: Option<&str>) -> Result<i64> {
    let lines: Vec<&str> = tech.lines().collect();
    let start = lines.iter().position(|line| line.trim() == "drc").context("the technology has no drc section")?;
    let end =
        lines[start..].iter().position(|line| line.trim() == "end").map(|offset| start + offset).context("the drc section has no end")?;
    let found: Vec<(usize, Vec<&str>)> = (start + 1..end)
        .map(|index| (index, lines[index].split_whitespace().collect::<Vec<&str>>()))
        .filter(|(_, fields)| {
            fields.len() > rule.len() && fields[..rule.len()] == *rule && qualifier.is_none_or(|word| fields.contains(&word))
        })
        .collect();
    let text = rule.join(" ");
    let [(index, fields)] = &found[..] else {
        bail!("'{text}' appears {} times in the drc section, not once", found.len());
    };
    let value: i64 =
        fields[rule.len()].parse().with_context(|| format!("line {}: '{text}' has no whole number of nanometres", index + 1))?;
    ensure!(value > 0, "line {}: '{text}' is {value}", index + 1);
    Ok(value)
}

// TECHNOLOGY OF THE EXTRACTION

/// The technology file that a Magic start-up file loads.
fn loaded_technology(magicrc: &str, pdk_root: &Path) -> Result<PathBuf> {
    let loads: Vec<&str> = magicrc.lines().filter_map(|line| line.trim().strip_prefix("tech load ")).collect();
    let [path] = loads[..] else {
        bail!("the magicrc loads a technology {} times, not once", loads.len());
    };
    let root = pdk_root.to_str().with_context(|| format!("{} is not UTF-8", pdk_root.display()))?;
    let path = path.trim().replace("$PDK_ROOT", root);
    ensure!(!path.contains('$'), "the magicrc loads '{path}', which names a variable other than PDK_ROOT");
    Ok(PathBuf::from(path))
}

/// Sheet resistance in ohms a square of a `resist` line in the default variant of the first
/// extraction style, the one the extraction uses.
fn sheet_ohms(tech: &str, layers: &str) -> Result<f64> {
    let lines: Vec<&str> = tech.lines().collect();
    let start = lines.iter().position(|line| line.trim() == "extract").context("the technology has no extract section")?;
    let mut styles = 0;
    let mut default = true;
    let mut closed = false;
    let mut found = Vec::new();
    for (index, line) in lines.iter().enumerate().skip(start + 1) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.first().copied() {
            Some("end") => {
                closed = true;
                break;
            }
            Some("style") => {
                styles += 1;
                if styles > 1 {
                    closed = true;
                    break;
                }
                default = true;
            }
            Some("variants") => {
                let names = line.trim()["variants".len()..].split(',');
                default = names.map(str::trim).any(|name| name == "()" || name == "*");
            }
            Some("resist") if default && fields.get(1) == Some(&layers) => found.push((index, fields)),
            _ => {}
        }
    }
    ensure!(closed, "the extract section has no end");
    let [(index, fields)] = &found[..] else {
        bail!("'resist {layers}' appears {} times in the default extraction style, not once", found.len());
    };
    let milliohms: f64 = fields
        .get(2)
        .and_then(|value| value.parse().ok())
        .with_context(|| format!("line {}: 'resist {layers}' has no number", index + 1))?;
    ensure!(milliohms > 0.0 && milliohms.is_finite(), "line {}: 'resist {layers}' is {milliohms}", index + 1);
    Ok(milliohms / 1000.0)
}

// CELL PINS

/// A rectangle in nanometres.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Rect {
    left: i64,
    bottom: i64,
    right: i64,
    top: i64,
}

impl Rect {
    fn centred((x, y): (i64, i64), side: i64) -> Rect {
        let half = side / 2;
        Rect { left: x - half, bottom: y - half, right: x + half, top: y + half }
    }

    fn width(&self) -> i64 {
        self.right - self.left
    }

    fn height(&self) -> i64 {
        self.top - self.bottom
    }

    fn holds(&self, (x, y): (i64, i64)) -> bool {
        self.left <= x && x <= self.right && self.bottom <= y && y <= self.top
    }

    fn shifted(&self, dx: i64) -> Rect {
        Rect { left: self.left + dx, right: self.right + dx, ..*self }
    }

    /// Centre, on the grid.
    fn centre(&self) -> (i64, i64) {
        (snap((self.left + self.right) / 2), snap((self.bottom + self.top) / 2))
    }
}

fn snap(value: i64) -> i64 {
    value.div_euclid(GRID_NM) * GRID_NM
}

#[derive(Debug, Clone, PartialEq)]
struct LefPin {
    name: String,
    direction: String,
    role: String,
    shapes: Vec<(String, Rect)>,
}

impl LefPin {
    fn rects(&self, layer: &str) -> Vec<Rect> {
        self.shapes.iter().filter(|(on, _)| on == layer).map(|(_, rect)| *rect).collect()
    }
}

/// A macro of the LEF: its width and pins.
#[derive(Debug, Clone, PartialEq)]
struct Macro {
    name: String,
    width: i64,
    pins: Vec<LefPin>,
}

impl Macro {
    fn pin(&self, name: &str) -> Result<&LefPin> {
        self.pins.iter().find(|pin| pin.name == name).with_context(|| format!("macro {} has no pin {name}", self.name))
    }

    /// The one signal pin of the direction.
    fn signal(&self, direction: &str) -> Result<&LefPin> {
        let found: Vec<&LefPin> = self.pins.iter().filter(|pin| pin.direction == direction && pin.role == "SIGNAL").collect();
        let [pin] = found[..] else {
            bail!("macro {} has {} {direction} signal pins, not one", self.name, found.len());
        };
        Ok(pin)
    }

    fn supplies(&self) -> impl Iterator<Item = &LefPin> {
        self.pins.iter().filter(|pin| pin.role == "POWER" || pin.role == "GROUND")
    }
}

fn read_macro(lef: &str, cell: &str) -> Result<Macro> {
    let mut found = false;
    let mut inside = false;
    let mut closed = false;
    let mut width = None;
    let mut pins = Vec::new();
    let mut pin: Option<LefPin> = None;
    let mut port = false;
    let mut obstruction = false;
    let mut layer: Option<String> = None;

    for (index, line) in lef.lines().enumerate() {
        let number = index + 1;
        let fields: Vec<&str> = line.split_whitespace().collect();
        if !inside {
            if let ["MACRO", name] = fields[..]
                && name == cell
            {
                ensure!(!found, "LEF line {number}: macro {cell} is defined twice");
                found = true;
                inside = true;
            }
            continue;
        }
        if obstruction {
            obstruction = fields[..] != ["END"];
            continue;
        }
        match fields[..] {
            ["END", name] if name == cell => {
                ensure!(pin.is_none(), "LEF line {number}: macro {cell} ends inside a pin");
                inside = false;
                closed = true;
            }
            ["SIZE", across, "BY", _, ";"] => {
                width = Some(nanometres(across).with_context(|| format!("LEF line {number}: '{}'", line.trim()))?);
            }
            ["OBS"] => obstruction = true,
            ["PIN", name] => {
                ensure!(pin.is_none(), "LEF line {number}: pin {name} starts inside another pin");
                pin = Some(LefPin { name: name.to_string(), direction: String::new(), role: String::new(), shapes: Vec::new() });
            }
            ["END", name] if pin.as_ref().is_some_and(|open| open.name == name) => pins.extend(pin.take()),
            ["DIRECTION", direction, ";"] if pin.is_some() => pin.as_mut().unwrap().direction = direction.to_string(),
            ["USE", role, ";"] if pin.is_some() => pin.as_mut().unwrap().role = role.to_string(),
            ["PORT"] if pin.is_some() => {
                port = true;
                layer = None;
            }
            ["END"] if port => port = false,
            ["LAYER", name, ";"] if port => layer = Some(name.to_string()),
            ["RECT", left, bottom, right, top, ";"] if port => {
                let on = layer.clone().with_context(|| format!("LEF line {number}: a rectangle before any layer"))?;
                let value = |token: &str| nanometres(token).with_context(|| format!("LEF line {number}: '{}'", line.trim()));
                let rect = Rect { left: value(left)?, bottom: value(bottom)?, right: value(right)?, top: value(top)? };
                ensure!(rect.left < rect.right && rect.bottom < rect.top, "LEF line {number}: empty rectangle");
                pin.as_mut().unwrap().shapes.push((on, rect));
            }
            ["RECT", ..] | ["POLYGON", ..] if port => bail!("LEF line {number}: '{}' is not read", line.trim()),
            _ => {}
        }
    }

    ensure!(found, "LEF has no macro {cell}");
    ensure!(closed, "LEF macro {cell} has no END {cell}");
    let width = width.with_context(|| format!("LEF macro {cell} has no SIZE"))?;
    Ok(Macro { name: cell.to_string(), width, pins })
}

fn nanometres(token: &str) -> Result<i64> {
    let microns: f64 = token.parse().with_context(|| format!("'{token}' is not a number"))?;
    let value = microns * 1000.0;
    let whole = value.round();
    ensure!(value.is_finite() && (value - whole).abs() < 1e-6, "{token} um is not a whole number of nanometres");
    Ok(whole as i64)
}

fn magic_layer(lef_layer: &str) -> Result<&'static str> {
    match lef_layer {
        "li1" => Ok("locali"),
        "met1" => Ok("metal1"),
        "met2" => Ok("metal2"),
        "nwell" => Ok("nwell"),
        "pwell" => Ok("pwell"),
        _ => bail!("LEF layer {lef_layer} has no Magic layer here"),
    }
}

// LAYOUT

#[derive(Debug, Clone, PartialEq)]
struct Label {
    net: String,
    layer: &'static str,
    at: (i64, i64),
}

/// Everything painted and labelled around the two placed cells, in nanometres. The driver sits
/// at the origin and the receiver at `receiver_x`.
#[derive(Debug, Clone, PartialEq)]
struct Layout {
    metal: Metal,
    width: i64,
    pad: i64,
    receiver_x: i64,
    driver_output: String,
    driver_stack: (i64, i64),
    receiver_stacks: Vec<(i64, i64)>,
    rectangles: Vec<(&'static str, Rect)>,
    wire: Rect,
    ports: Vec<Label>,
    labels: Vec<Label>,
}

fn grid_length(length_um: f64) -> Result<i64> {
    let nm = nanometres(&length_um.to_string())?;
    ensure!(nm > 0 && nm % GRID_NM == 0, "length {length_um} um is off the {GRID_NM} nm grid");
    Ok(nm)
}

/// The stacks land on the driver's output and on the left end of the receiver's input, at one
/// height, so the wire between them runs straight. Two stacks land on the receiver: with one,
/// extresist folds that stack's contact into the straight run.
fn plan(wire: &Wire, driver: &Macro, receiver: &Macro, rules: &Rules) -> Result<Layout> {
    let metal = Metal::from_name(&wire.layer)?;
    let length = grid_length(wire.length_um)?;
    let (width, pad, pitch, cut) = (rules.width(metal), rules.pad(metal), rules.pitch(metal), rules.mcon);
    for (what, size) in [("wire width", width), ("pad", pad), ("mcon", cut), ("via", rules.via)] {
        ensure!(size % (2 * GRID_NM) == 0, "a {what} of {size} nm has no half on the {GRID_NM} nm grid");
    }
    let half = cut / 2;

    // LANDINGS
    let output = driver.signal("OUTPUT")?;
    let input = match &wire.input {
        Some(name) => {
            let pin = driver.pin(name)?;
            ensure!(pin.direction == "INPUT", "pin {name} of {} is no input", driver.name);
            let others: BTreeSet<&str> =
                driver.pins.iter().filter(|other| other.direction == "INPUT" && other.role == "SIGNAL" && other.name != *name).map(|other| other.name.as_str()).collect();
            let held: BTreeSet<&str> = wire.sides.keys().map(String::as_str).collect();
            ensure!(others == held, "wire {}: the side inputs {held:?} are not the other inputs {others:?} of {}", wire.name, driver.name);
            pin
        }
        None => driver.signal("INPUT")?,
    };
    let target_pin = receiver.pin(RECEIVER_INPUT)?;
    ensure!(target_pin.direction == "INPUT", "pin {RECEIVER_INPUT} of {} is no input", receiver.name);
    let fits = |rect: &Rect| rect.width() >= cut && rect.height() >= cut;
    let target = target_pin
        .rects("li1")
        .into_iter()
        .find(fits)
        .with_context(|| format!("no li1 shape of {} {RECEIVER_INPUT} holds an mcon", receiver.name))?;
    let mut chosen: Option<(Rect, i64, i64)> = None;
    for rect in output.rects("li1").into_iter().filter(fits) {
        let low = rect.bottom.max(target.bottom) + half;
        let high = rect.top.min(target.top) - half;
        if low <= high && chosen.is_none_or(|(best, _, _)| rect.right > best.right) {
            chosen = Some((rect, low, high));
        }
    }
    let (landing, low, high) = chosen.with_context(|| {
        format!("no li1 shape of {} {} shares an mcon's height with {} {RECEIVER_INPUT}", driver.name, output.name, receiver.name)
    })?;
    let mut y = snap((low + high) / 2);
    if y < low {
        y += GRID_NM;
    }
    ensure!(y <= high, "no grid line between {low} and {high} nm for the wire");
    let driver_x = landing.centre().0;
    ensure!(landing.left + half <= driver_x && driver_x + half <= landing.right, "the driver's stack overhangs its pin");
    let driver_stack = (driver_x, y);

    // first pad starts over the input's left end
    let first = snap(target.left + pad / 2 + GRID_NM - 1);
    let second = first + pitch;
    ensure!(second + half <= target.right, "{} {RECEIVER_INPUT} is too short for two stacks {pitch} nm apart", receiver.name);
    let receiver_x = driver_x + length - first;
    ensure!(receiver_x >= driver.width, "wire {} of {} um is too short: the receiver would overlap the driver", wire.name, wire.length_um);
    let receiver_stacks = vec![(receiver_x + first, y), (receiver_x + second, y)];

    // STACKS AND WIRE
    let mut rectangles = Vec::new();
    for &centre in std::iter::once(&driver_stack).chain(&receiver_stacks) {
        rectangles.push(("mcon", Rect::centred(centre, cut)));
        rectangles.push(("metal1", Rect::centred(centre, pad)));
        if metal == Metal::Two {
            rectangles.push(("via1", Rect::centred(centre, rules.via)));
            rectangles.push(("metal2", Rect::centred(centre, pad)));
        }
    }
    let (near, far) = (receiver_stacks[0], receiver_stacks[1]);
    rectangles.push((metal.magic(), Rect { left: near.0, bottom: y - pad / 2, right: far.0, top: y + pad / 2 }));
    let wire_rect = Rect { left: driver_x, bottom: y - width / 2, right: near.0, top: y + width / 2 };

    // LABELS
    let pads: Vec<Rect> = std::iter::once(&driver_stack).chain(&receiver_stacks).map(|&centre| Rect::centred(centre, pad)).collect();
    let clear = |at: (i64, i64)| pads.iter().all(|pad| !pad.holds(at));
    let mut ports = vec![label_on(input, "in", 0, &clear)?, label_on(receiver.signal("OUTPUT")?, "out", receiver_x, &clear)?];
    for pin in driver.supplies() {
        ports.push(label_on(pin, &pin.name, 0, &clear)?);
    }
    let labels = receiver.supplies().map(|pin| label_on(pin, &pin.name, receiver_x, &clear)).collect::<Result<Vec<Label>>>()?;
    let names = |list: &[Label]| list.iter().map(|label| label.net.clone()).collect::<BTreeSet<String>>();
    ensure!(
        names(&labels) == names(&ports[2..]),
        "{} and {} differ in their supply pins, so their rails cannot share names",
        driver.name,
        receiver.name
    );
    for label in ports.iter().chain(&labels) {
        ensure!(plain(&label.net), "pin name '{}' is not a plain identifier", label.net);
        ensure!(label.net != wire.name, "wire {} takes the name of another net of its layout", wire.name);
    }

    Ok(Layout {
        metal,
        width,
        pad,
        receiver_x,
        driver_output: output.name.clone(),
        driver_stack,
        receiver_stacks,
        rectangles,
        wire: wire_rect,
        ports,
        labels,
    })
}

/// A label at the centre of the first shape of the pin that lies clear of the wire's pads.
fn label_on(pin: &LefPin, net: &str, offset: i64, clear: &dyn Fn((i64, i64)) -> bool) -> Result<Label> {
    for (layer, rect) in &pin.shapes {
        let shape = rect.shifted(offset);
        let at = shape.centre();
        if shape.holds(at) && clear(at) {
            return Ok(Label { net: net.to_string(), layer: magic_layer(layer)?, at });
        }
    }
    bail!("pin {} has no shape clear of the wire's pads to carry label {net}", pin.name)
}

// SCRIPT

fn microns(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    format!("{sign}{}.{:03}", nm.abs() / 1000, nm.abs() % 1000)
}

fn script(gds: &str, driver: &str, receiver: &str, name: &str, layout: &Layout) -> Result<String> {
    let rectangles: Vec<String> = layout
        .rectangles
        .iter()
        .map(|(layer, rect)| {
            format!("{layer} {} {} {} {}", microns(rect.left), microns(rect.bottom), microns(rect.right), microns(rect.top))
        })
        .collect();
    let labels = |list: &[Label]| -> String {
        let words: Vec<String> =
            list.iter().map(|label| format!("{} {} {} {}", label.net, label.layer, microns(label.at.0), microns(label.at.1))).collect();
        words.join(" ")
    };
    let values = Values::from([
        ("gds", gds.to_string()),
        ("driver", driver.to_string()),
        ("receiver", receiver.to_string()),
        ("name", name.to_string()),
        ("receiver_x", microns(layout.receiver_x)),
        ("rectangles", rectangles.join(" ")),
        ("wire_layer", layout.metal.magic().to_string()),
        ("wire_start", microns(layout.wire.left)),
        ("wire_end", microns(layout.wire.right)),
        ("wire_bottom", microns(layout.wire.bottom)),
        ("wire_top", microns(layout.wire.top)),
        ("net_x", microns(layout.driver_stack.0)),
        ("net_y", microns(layout.driver_stack.1)),
        ("ports", labels(&layout.ports)),
        ("labels", labels(&layout.labels)),
    ]);
    render(TEMPLATE, &values)
}

// EXTRACTION

/// A wire's layout as Magic extracted it.
#[derive(Debug, Clone)]
pub struct WireExtraction {
    pub wire: Wire,
    pub netlist: PathBuf,       // RC, substrate capacitance corrected
    pub magic_netlist: PathBuf, // RC as Magic wrote it
    pub network: Network,
    pub sheet_ohms: f64, // of the wire's layer, in the technology Magic loaded
    pub width_um: f64,
    pub corrections: Vec<Correction>,
}

/// Lay out, extract and read one wire in `build/wires/NAME/`, with the start-up file that
/// `extract::prepare_technology` gave.
pub fn build_wire(kit: &Kit, build: &Path, magicrc: &Path, wire: &Wire) -> Result<WireExtraction> {
    let layout = plan_wire(kit, wire)?;
    extract_layout(kit, build, magicrc, wire, &layout)
}

fn plan_wire(kit: &Kit, wire: &Wire) -> Result<Layout> {
    ensure!(plain(&wire.name), "wire name '{}' is not a plain identifier", wire.name);
    ensure!(plain(&wire.driver), "driver '{}' is not a plain cell name", wire.driver);
    let lef = fs::read_to_string(kit.lef()).with_context(|| format!("reading {}", kit.lef().display()))?;
    let tech = fs::read_to_string(kit.magic_tech()).with_context(|| format!("reading {}", kit.magic_tech().display()))?;
    let rules = Rules::read(&tech).with_context(|| format!("in {}", kit.magic_tech().display()))?;
    let driver = read_macro(&lef, &kit.cell_name(&wire.driver)).with_context(|| format!("in {}", kit.lef().display()))?;
    let receiver = read_macro(&lef, &kit.cell_name(RECEIVER)).with_context(|| format!("in {}", kit.lef().display()))?;
    plan(wire, &driver, &receiver, &rules).with_context(|| format!("laying out wire {}", wire.name))
}

fn extract_layout(kit: &Kit, build: &Path, magicrc: &Path, wire: &Wire, layout: &Layout) -> Result<WireExtraction> {
    let name = &wire.name;
    ensure!(plain(name), "wire name '{name}' is not a plain identifier");
    let magicrc = fs::canonicalize(magicrc).with_context(|| format!("no Magic start-up file {}", magicrc.display()))?;
    let work = build.join("wires").join(name);

    // An old netlist must not outlive a failed run, so the folder starts empty.
    if work.exists() {
        fs::remove_dir_all(&work).with_context(|| format!("clearing {}", work.display()))?;
    }
    fs::create_dir_all(work.join("ext")).with_context(|| format!("creating {}", work.display()))?;

    // MAGIC
    let gds = kit.gds();
    let gds_text = gds.to_str().with_context(|| format!("{} is not UTF-8", gds.display()))?;
    ensure!(!gds_text.chars().any(|c| "\"$[]{}\\".contains(c)), "GDS path {gds_text} holds a character that Tcl would interpret");
    let (driver_cell, receiver_cell) = (kit.cell_name(&wire.driver), kit.cell_name(RECEIVER));
    let text = script(gds_text, &driver_cell, &receiver_cell, name, layout).context("rendering templates/magic/wire.tcl")?;
    fs::write(work.join("wire.tcl"), text)?;
    run_magic(kit, &work, &magicrc)?;

    // CONNECTIVITY
    let lvs = magic_output(&work, "lvs.spice")?;
    check_connectivity(&lvs, name, name).with_context(|| format!("wire {name}, see {}", work.join("lvs.spice").display()))?;

    // RC NETLIST
    let magic_netlist = work.join("rc.spice");
    let rc = magic_output(&work, "rc.spice")?;
    let conly = magic_output(&work, "conly.spice")?;
    let (body, corrections) =
        remove_double_count(&rc, &conly, kit.substrate_net()).with_context(|| format!("correcting {}", magic_netlist.display()))?;
    let mut header = format!(
        "* Written by sard from the {} layout of wire {name}: {driver_cell} over {} um of {} into {receiver_cell} (RC, substrate capacitance corrected)\n",
        kit.name, wire.length_um, wire.layer
    );
    for correction in &corrections {
        header.push_str(&format!(
            "* Substrate capacitance of {} scaled by {:.6} so the net totals its C-only capacitance (extresist counts coupling twice)\n",
            correction.net, correction.factor
        ));
    }
    let netlist = work.join(format!("{name}.spice"));
    let written = format!("{header}{body}");
    fs::write(&netlist, &written)?;

    // NETWORK OF THE WIRE'S NET
    let res_ext = work.join("ext").join(format!("{name}.res.ext"));
    let positions = fs::read_to_string(&res_ext)
        .with_context(|| format!("{} was not written", res_ext.display()))
        .and_then(|text| node_positions(&text))
        .with_context(|| format!("in {}", res_ext.display()))?;
    let rc_text = fs::read_to_string(&magicrc).with_context(|| format!("reading {}", magicrc.display()))?;
    let tech_path = loaded_technology(&rc_text, kit.pdk_root()).with_context(|| format!("in {}", magicrc.display()))?;
    let tech = fs::read_to_string(&tech_path).with_context(|| format!("reading {}", tech_path.display()))?;
    let sheet = sheet_ohms(&tech, layout.metal.resist_layers()).with_context(|| format!("in {}", tech_path.display()))?;
    let reading = Reading {
        cell: name,
        net: name,
        driver_pin: &layout.driver_output,
        substrate: kit.substrate_net(),
        driver_stack: layout.driver_stack,
        receiver_stacks: &layout.receiver_stacks,
        pad: layout.pad,
        width: layout.width,
        sheet_ohms: sheet,
    };
    let network = read_network(&written, &positions, &reading).with_context(|| format!("reading the network of {}", netlist.display()))?;
    check_run(wire, &network).with_context(|| format!("wire {name}, see {}", netlist.display()))?;
    fs::write(work.join(NETWORK_FILE), serde_json::to_string(&network)?)?;

    // The network is read back from its file, because the JSON round trip can move the last bit
    // of a value, and a later run on the kept network must write the same decks.
    let network = stored_network(build, wire)?;

    Ok(WireExtraction {
        wire: wire.clone(),
        netlist,
        magic_netlist,
        network,
        sheet_ohms: sheet,
        width_um: layout.width as f64 / 1000.0,
        corrections,
    })
}

/// The extracted network of each wire, kept so that later checks can run without Magic.
const NETWORK_FILE: &str = "network.json";

/// The network that the last extraction of a wire under `build` kept.
pub fn stored_network(build: &Path, wire: &Wire) -> Result<Network> {
    let path = build.join("wires").join(&wire.name).join(NETWORK_FILE);
    let text = fs::read_to_string(&path).with_context(|| format!("no stored network {} (run sard wires without --stored first)", path.display()))?;
    let network: Network = serde_json::from_str(&text).with_context(|| format!("garbled network in {}", path.display()))?;
    ensure!(network.net == wire.name, "{} holds net {}, not {}", path.display(), network.net, wire.name);
    Ok(network)
}

/// Run length within 2 % of the drawn wire, and exactly one straight run: a contact below the
/// driver's run and one below each receiver stack, and a via over each on metal2.
pub fn check_run(wire: &Wire, network: &Network) -> Result<()> {
    let runs: Vec<f64> = network.resistors.iter().filter_map(|resistor| resistor.length_um).collect();
    let [length] = runs[..] else { bail!("the net has {} straight resistors, not one", runs.len()) };
    ensure!((length - wire.length_um).abs() <= 0.02 * wire.length_um, "a run of {length:.2} um for a wire of {} um", wire.length_um);
    let stacked = if Metal::from_name(&wire.layer)? == Metal::One { 3 } else { 4 };
    let vias = network.resistors.len() - runs.len();
    ensure!(vias == stacked, "{vias} contact and via resistors, where a {} wire has {stacked}", wire.layer);
    ensure!(network.driver.is_some() && network.receivers.len() == 1, "the net needs one driver and one receiver pin");
    Ok(())
}

fn run_magic(kit: &Kit, work: &Path, magicrc: &Path) -> Result<()> {
    let mut magic = Command::new("magic");
    magic.args(["-dnull", "-noconsole", "-rcfile"]).arg(magicrc).arg("wire.tcl").env("PDK_ROOT", kit.pdk_root());
    crate::extract::run_tool(&mut magic, work, "magic.log")
}

fn magic_output(work: &Path, name: &str) -> Result<String> {
    crate::extract::tool_output(work, name, "magic.log")
}

// NETLIST CARDS

/// The logical cards of subcircuit `cell`, with their line numbers, continuations joined and
/// comments dropped.
fn subckt_cards(text: &str, cell: &str) -> Result<Vec<(usize, String)>> {
    let mut cards: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some((_, card)) = cards.last_mut() else {
                bail!("line {}: continuation without a card to continue", index + 1);
            };
            card.push(' ');
            card.push_str(rest.trim());
        } else {
            cards.push((index + 1, trimmed.to_string()));
        }
    }
    let first = |card: &str| card.split_whitespace().next().unwrap_or_default().to_ascii_lowercase();
    let headers: Vec<usize> = (0..cards.len())
        .filter(|&index| first(&cards[index].1) == ".subckt" && cards[index].1.split_whitespace().nth(1) == Some(cell))
        .collect();
    let [start] = headers[..] else {
        bail!("the netlist holds {} subcircuits {cell}, not one", headers.len());
    };
    let end = (start + 1..cards.len())
        .find(|&index| first(&cards[index].1) == ".ends")
        .with_context(|| format!("subcircuit {cell} has no .ends"))?;
    Ok(cards[start + 1..end].to_vec())
}

// CONNECTIVITY

/// The wire's net must reach a gate (the receiver's input) and a drain or source (the driver's
/// output) in the LVS netlist. A cut wire or a missing stack leaves one of them on a net of its own.
pub fn check_connectivity(lvs: &str, cell: &str, net: &str) -> Result<()> {
    let (mut devices, mut gates, mut channels) = (0, 0, 0);
    for (line, card) in subckt_cards(lvs, cell)? {
        let fields: Vec<&str> = card.split_whitespace().collect();
        if !card.starts_with(['X', 'x', 'M', 'm']) {
            continue;
        }
        ensure!(fields.len() >= 6, "line {line}: device card '{card}' has not four terminals and a model");
        devices += 1;
        if fields[2] == net {
            gates += 1;
        }
        if fields[1] == net || fields[3] == net {
            channels += 1;
        }
    }
    ensure!(devices > 0, "subcircuit {cell} holds no transistor");
    ensure!(
        gates > 0 && channels > 0,
        "the driver's output and the receiver's input are not one net: net {net} reaches {channels} drains or sources and {gates} gates"
    );
    Ok(())
}

// NODE POSITIONS

/// Positions in nanometres of the nodes of a Magic `.res.ext` file.
fn node_positions(text: &str) -> Result<BTreeMap<String, (f64, f64)>> {
    let mut unit = None;
    let mut positions = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields[..] {
            [] => {}
            ["scale", _, _, length] => {
                ensure!(unit.is_none(), "line {number}: a second scale line");
                let value: f64 = length.parse().with_context(|| format!("line {number}: length scale '{length}' is no number"))?;
                ensure!(value > 0.0 && value.is_finite(), "line {number}: length scale {value}");
                // Magic writes 500000 here on its 5 nm grid; the label's node, which must sit on
                // the driver's stack, checks the reading.
                unit = Some(value / 1e5);
            }
            ["rnode", name, _, _, x, y, _] => {
                let unit = unit.with_context(|| format!("line {number}: a node before the scale line"))?;
                let name = name
                    .strip_prefix('"')
                    .and_then(|rest| rest.strip_suffix('"'))
                    .with_context(|| format!("line {number}: node name {name} is not quoted"))?;
                let coordinate = |token: &str| -> Result<f64> {
                    let value: i64 = token.parse().with_context(|| format!("line {number}: coordinate '{token}' is no integer"))?;
                    Ok(value as f64 * unit)
                };
                let at = (coordinate(x)?, coordinate(y)?);
                ensure!(positions.insert(name.to_string(), at).is_none(), "line {number}: node {name} is placed twice");
            }
            ["resist" | "device" | "killnode", ..] => {}
            _ => bail!("line {number}: '{}' is not understood", line.trim()),
        }
    }
    ensure!(unit.is_some(), "no scale line");
    Ok(positions)
}

// NETWORK

/// What `read_network` needs to know of the layout.
struct Reading<'a> {
    cell: &'a str,
    net: &'a str,
    driver_pin: &'a str,
    substrate: &'a str,
    driver_stack: (i64, i64),
    receiver_stacks: &'a [(i64, i64)],
    pad: i64,
    width: i64,
    sheet_ohms: f64,
}

/// Longest chain of plain nodes between a stack's top and its landing.
const STACK_STEPS: usize = 4;

/// The wire's part of its net. The straight run joins the label's node on the driver's stack to
/// a node on the receiver's first stack, and its length is its resistance over the sheet
/// resistance times the width. From either end the network goes down each stack through nodes
/// with two resistors that lie on a stack's pads, and stops at the first node past them: a
/// junction in the cell's li1 or the first node off the pads. That node is the landing. The
/// landings of one cell count as one pin node, and the cell's own li1 and poly beyond them stay out.
fn read_network(netlist: &str, positions: &BTreeMap<String, (f64, f64)>, reading: &Reading) -> Result<Network> {
    let net = reading.net;
    let on_net = |node: &str| node == net || node.strip_prefix(net).is_some_and(|rest| rest.starts_with('.'));

    // CARDS
    let mut resistors: Vec<(String, String, f64)> = Vec::new();
    let mut capacitors: Vec<(usize, String, String, f64)> = Vec::new();
    for (line, card) in subckt_cards(netlist, reading.cell)? {
        let fields: Vec<&str> = card.split_whitespace().collect();
        match card.chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('R') => {
                let [_, a, b, value] = fields[..] else {
                    bail!("line {line}: resistor card '{card}' is not a name, two nodes and a value");
                };
                let ohms: f64 = value.parse().with_context(|| format!("line {line}: resistance '{value}' is no number"))?;
                ensure!(ohms > 0.0 && ohms.is_finite(), "line {line}: a resistor of {ohms} ohm");
                if on_net(a) || on_net(b) {
                    ensure!(on_net(a) && on_net(b), "line {line}: resistor '{card}' joins net {net} to another net");
                    resistors.push((a.to_string(), b.to_string(), ohms));
                }
            }
            Some('C') => {
                ensure!(fields.len() >= 4, "line {line}: capacitor card '{card}' is too short");
                let farads = femtofarads(fields[3]).with_context(|| format!("line {line}: '{card}'"))? * 1e-15;
                ensure!(farads >= 0.0, "line {line}: a capacitor of {farads} F");
                capacitors.push((line, fields[1].to_string(), fields[2].to_string(), farads));
            }
            Some('X') => {}
            _ => bail!("line {line}: card '{card}' is not understood"),
        }
    }
    ensure!(!resistors.is_empty(), "net {net} has no resistor in subcircuit {}", reading.cell);
    let mut touching: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for (index, (a, b, _)) in resistors.iter().enumerate() {
        touching.entry(a).or_default().push(index);
        touching.entry(b).or_default().push(index);
    }
    let degree = |node: &str| touching.get(node).map_or(0, Vec::len);
    let other = |index: usize, node: &str| -> String {
        let (a, b, _) = &resistors[index];
        if a == node { b.clone() } else { a.clone() }
    };
    let position = |node: &str| positions.get(node).copied().with_context(|| format!("node {node} has no position in the .res.ext file"));
    let on_pad = |(x, y): (f64, f64), centre: (i64, i64)| {
        let pad = Rect::centred(centre, reading.pad);
        pad.left as f64 - 1.0 <= x && x <= pad.right as f64 + 1.0 && pad.bottom as f64 - 1.0 <= y && y <= pad.top as f64 + 1.0
    };

    // STRAIGHT RUN
    let origin = position(net)?;
    let (dx, dy) = (origin.0 - reading.driver_stack.0 as f64, origin.1 - reading.driver_stack.1 as f64);
    ensure!(
        dx.abs() <= 1.0 && dy.abs() <= 1.0,
        "the node of label {net} is at ({:.0}, {:.0}) nm, not on the driver's stack at {:?} nm",
        origin.0,
        origin.1,
        reading.driver_stack
    );
    let first = *reading.receiver_stacks.first().context("no receiver stack")?;
    let mut runs = Vec::new();
    for &index in touching.get(net).map_or(&[][..], Vec::as_slice) {
        let far = other(index, net);
        if on_pad(position(&far)?, first) {
            runs.push((index, far));
        }
    }
    let [(run, far)] = &runs[..] else {
        bail!("{} resistors run from {net} on the driver's stack to the receiver's first stack at {first:?} nm, not one", runs.len());
    };

    // DOWN THE STACKS
    let mut kept: BTreeSet<usize> = BTreeSet::from([*run]);
    let mut plain_nodes: BTreeSet<String> = BTreeSet::from([net.to_string(), far.clone()]);
    let mut landings: Vec<Vec<String>> = Vec::new();
    let driver_stacks = [reading.driver_stack];
    for (top, stacks) in [(net.to_string(), &driver_stacks[..]), (far.clone(), reading.receiver_stacks)] {
        let mut found: Vec<String> = Vec::new();
        for &start in &touching[top.as_str()] {
            if start == *run {
                continue;
            }
            let (mut via, mut node, mut steps) = (start, other(start, &top), 0);
            kept.insert(via);
            loop {
                let at = position(&node)?;
                let on_stack = stacks.iter().any(|&centre| on_pad(at, centre));
                if degree(&node) != 2 || !on_stack {
                    break;
                }
                ensure!(steps < STACK_STEPS, "the stack below {top} of net {net} runs through more than {STACK_STEPS} plain nodes");
                ensure!(node != top && node != net && node != *far, "the stack below {top} of net {net} loops back");
                plain_nodes.insert(node.clone());
                via = *touching[node.as_str()].iter().find(|&&index| index != via).expect("a node with two resistors");
                kept.insert(via);
                node = other(via, &node);
                steps += 1;
            }
            ensure!(node != net && node != *far, "the stack below {top} of net {net} reaches the other end of the wire");
            if !found.contains(&node) {
                found.push(node);
            }
        }
        ensure!(!found.is_empty(), "nothing lies below {top} of net {net}: the stack to the cell is missing");
        landings.push(found);
    }
    let (driver_landings, receiver_landings) = (&landings[0], &landings[1]);
    if let Some(shared) = driver_landings.iter().find(|node| receiver_landings.contains(node)) {
        bail!("node {shared} of net {net} lands on both cells");
    }
    if let Some(node) = landings.iter().flatten().find(|node| plain_nodes.contains(*node)) {
        bail!("node {node} of net {net} is both on a stack and a landing");
    }

    // NODES, EACH CELL'S LANDINGS AS ONE
    let merged = |node: &str| -> String {
        for group in &landings {
            if group.iter().any(|landing| landing == node) {
                return group[0].clone();
            }
        }
        node.to_string()
    };
    let mut nodes: Vec<String> = plain_nodes.iter().cloned().collect();
    nodes.extend(landings.iter().map(|group| group[0].clone()));
    nodes.sort();
    let index = |node: &str| -> Option<usize> {
        let name = merged(node);
        nodes.iter().position(|known| *known == name)
    };

    // RESISTORS
    let width_um = reading.width as f64 / 1000.0;
    let mut network_resistors = Vec::new();
    for &kept_index in &kept {
        let (a, b, ohms) = &resistors[kept_index];
        let (node_a, node_b) = (index(a).expect("a kept node"), index(b).expect("a kept node"));
        if node_a == node_b {
            continue;
        }
        network_resistors.push(Resistor {
            a: node_a,
            b: node_b,
            ohms: *ohms,
            length_um: (kept_index == *run).then(|| ohms / reading.sheet_ohms * width_um),
        });
    }

    // CAPACITORS
    let mut grounded = Vec::new();
    let mut coupling = Vec::new();
    for (line, a, b, farads) in &capacitors {
        let (node, other) = match (index(a), index(b)) {
            (Some(node), None) => (node, b),
            (None, Some(node)) => (node, a),
            (None, None) => continue,
            (Some(_), Some(_)) => bail!("line {line}: a capacitor joins {a} and {b}, both on the wire of net {net}"),
        };
        if other == reading.substrate || other == "0" {
            grounded.push((node, *farads));
        } else if on_net(other) {
            bail!("line {line}: a capacitor joins {} to {other} of its own net", nodes[node]);
        } else {
            coupling.push((node, other.clone(), *farads));
        }
    }

    // Magic lists the capacitors in no fixed order, so they are sorted to give two extractions of
    // one wire the same network and the same decks.
    grounded.sort_by(|x: &(usize, f64), y| x.0.cmp(&y.0).then(x.1.total_cmp(&y.1)));
    coupling.sort_by(|x: &(usize, String, f64), y| (x.0, &x.1).cmp(&(y.0, &y.1)).then(x.2.total_cmp(&y.2)));

    // PINS
    let driver_node = index(&driver_landings[0]).expect("a landing node");
    let receiver_node = index(&receiver_landings[0]).expect("a landing node");
    let driver = Pin { instance: DRIVER_INSTANCE.into(), pin: reading.driver_pin.into(), node: driver_node, output: true };
    let receiver = Pin { instance: RECEIVER_INSTANCE.into(), pin: RECEIVER_INPUT.into(), node: receiver_node, output: false };
    ensure!(
        joined(nodes.len(), &network_resistors, driver.node, receiver.node),
        "the resistors of net {net} do not join {DRIVER_INSTANCE} {} to {RECEIVER_INSTANCE} {RECEIVER_INPUT}",
        reading.driver_pin
    );

    Ok(Network {
        net: net.to_string(),
        nodes,
        driver: Some(driver),
        receivers: vec![receiver],
        resistors: network_resistors,
        grounded,
        coupling,
    })
}

fn joined(count: usize, resistors: &[Resistor], from: usize, to: usize) -> bool {
    let mut seen = vec![false; count];
    let mut queue = VecDeque::from([from]);
    seen[from] = true;
    while let Some(node) = queue.pop_front() {
        for resistor in resistors {
            let next = if resistor.a == node {
                resistor.b
            } else if resistor.b == node {
                resistor.a
            } else {
                continue;
            };
            if !seen[next] {
                seen[next] = true;
                queue.push_back(next);
            }
        }
    }
    seen[to]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::extract::{prepare_technology, tech};
    use rayon::prelude::*;

    fn case_path(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wires_layout").join(name)
    }

    fn case(name: &str) -> String {
        let path = case_path(name);
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("sard-wires-{name}-{}", std::process::id()))
    }

    fn wire(name: &str, layer: &str, length_um: f64) -> Wire {
        Wire { name: name.into(), layer: layer.into(), length_um, driver: "clkinv_8".into(), role: Role::Fit, input: None, sides: BTreeMap::new(), sample: false }
    }

    fn kit() -> Kit {
        Kit::from_env("sky130A").unwrap()
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs().max(1e-15)
    }

    // TABLE

    fn refused(name: &str, words: &str) {
        let error = read_table(&case_path(name)).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains(words), "{name}: {text}");
    }

    #[test]
    fn committed_table_holds_the_fitted_and_held_back_wires() {
        let wires = read_table(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("wires/wires.toml")).unwrap();
        assert_eq!(wires.len(), 19);
        let (inverters, others): (Vec<&Wire>, Vec<&Wire>) = wires.iter().partition(|wire| wire.driver == "clkinv_8");
        for layer in ["met1", "met2"] {
            let lengths = |held_back: bool| -> Vec<f64> {
                inverters.iter().filter(|wire| wire.layer == layer && wire.held_back() == held_back).map(|wire| wire.length_um).collect()
            };
            assert_eq!(lengths(false), [50.0, 100.0, 200.0, 500.0, 1000.0, 2000.0]);
            assert_eq!(lengths(true), [75.0, 350.0, 1500.0]);
        }
        assert!(inverters.iter().all(|wire| wire.name == format!("{}_{}", wire.layer, wire.length_um) && wire.input.is_none()));

        // one held-back wire driven by a221oi_2 from A1, its other inputs in a side state that lets A1 through
        let [other] = others[..] else { panic!("{others:?}") };
        assert_eq!((other.driver.as_str(), other.input.as_deref(), other.held_back()), ("a221oi_2", Some("A1"), true));
        assert_eq!(other.sides.iter().filter(|(_, high)| **high).map(|(pin, _)| pin.as_str()).collect::<Vec<_>>(), ["A2", "B1"]);
    }

    #[test]
    fn side_inputs_need_the_input_that_switches() {
        let base = "[[wire]]\nname = \"x\"\nlayer = \"met1\"\nlength_um = 100.0\ndriver = \"a221oi_2\"\nuse = \"check\"\n";
        assert!(parse_table(&format!("{base}input = \"A1\"\nsides = {{ A2 = true }}\n")).is_ok());
        assert!(parse_table(&format!("{base}sides = {{ A2 = true }}\n")).is_err());
        assert!(parse_table(&format!("{base}input = \"A1\"\nsides = {{ A1 = true }}\n")).is_err());
    }

    #[test]
    fn unknown_layer_fails() {
        refused("unknown_layer.toml", "unknown layer 'met3'");
    }

    #[test]
    fn non_positive_length_fails_and_the_least_positive_passes() {
        refused("zero_length.toml", "length 0 um is not positive");
        refused("negative_length.toml", "length -50 um is not positive");
        assert_eq!(read_table(&case_path("smallest_length.toml")).unwrap()[0].length_um, 0.005);
        assert!(parse_table(&case("smallest_length.toml").replace("0.005", "nan")).is_err());
    }

    #[test]
    fn repeated_name_fails() {
        refused("repeated_name.toml", "wire met1_100 is listed twice");
    }

    #[test]
    fn unknown_use_or_field_fails() {
        refused("unknown_use.toml", "train");
        refused("unknown_field.toml", "width_um");
        let fitted = parse_table(&case("unknown_use.toml").replace("train", "fit")).unwrap();
        assert_eq!(fitted.iter().map(Wire::held_back).collect::<Vec<bool>>(), [false, false]);
        let held_back = parse_table(&case("unknown_use.toml").replace("train", "check")).unwrap();
        assert_eq!(held_back.iter().map(Wire::held_back).collect::<Vec<bool>>(), [false, true]);
    }

    #[test]
    fn missing_garbled_or_empty_table_fails() {
        refused("garbled.toml", "garbled wire table");
        refused("no_wire.toml", "lists no wire");
        refused("tcl_name.toml", "'met1_[1]' is not a plain identifier");
        refused("no_such_table.toml", "reading the wire table");
        assert!(parse_table("").is_err());
    }

    // DESIGN RULES AND TECHNOLOGY

    #[test]
    fn kit_rules_give_the_minimum_widths_and_via_sizes() {
        let rules = Rules::read(&fs::read_to_string(kit().magic_tech()).unwrap()).unwrap();
        // met1.1 and met2.1 are 0.14 um, mcon.1 is 0.17 um, and Magic draws via1 with its margins,
        // 0.15 + 2 x 0.055 um (via.1a + 2 x via.4a).
        assert_eq!((rules.metal1_width, rules.metal2_width, rules.mcon, rules.via), (140, 140, 170, 260));
        assert_eq!((rules.metal1_over_mcon, rules.metal1_over_via, rules.metal2_over_via), (60, 30, 30));
        assert_eq!((rules.pad(Metal::One), rules.pad(Metal::Two)), (290, 320));
        assert_eq!((rules.pitch(Metal::One), rules.pitch(Metal::Two)), (430, 460));
        assert_eq!(Rules::read(&case("rules.tech")).unwrap(), rules);
    }

    #[test]
    fn missing_repeated_or_garbled_rule_fails() {
        let tech = case("rules.tech");
        for (from, to, words) in [
            (" width v1/m1 260", " length v1/m1 260", "appears 0 times"),
            (" width mcon/m1 170", " width mcon/m1 170\n width mcon/m1 180", "appears 2 times"),
            (" width *m1,rm1 140", " width *m1,rm1 0.14", "no whole number"),
            (" width allm2,m2fill 140", " width allm2,m2fill 0", "is 0"),
            ("60 directional", "60 absence_illegal", "appears 0 times"),
        ] {
            let changed = tech.replace(from, to);
            assert_ne!(changed, tech, "{from}");
            let error = Rules::read(&changed).unwrap_err();
            assert!(error.to_string().contains(words), "{from}: {error:#}");
        }
        assert!(Rules::read(&tech.replace("\ndrc\n", "\n")).is_err());
        assert!(Rules::read(tech.trim_end().trim_end_matches("end")).is_err());
    }

    #[test]
    fn sheet_resistance_comes_from_the_default_style() {
        let tech = case("rules.tech");
        assert_eq!(sheet_ohms(&tech, "(allm1)/metal1").unwrap(), 0.125);
        assert_eq!(sheet_ohms(&tech, "(allli)/locali").unwrap(), 12.8);
        for layers in ["(allm1)/metal1", "(allm2)/metal2", "(allli)/locali"] {
            assert_eq!(sheet_ohms(&tech, layers).unwrap(), tech::sheet_resistance(&tech, layers).unwrap());
        }
        assert!(sheet_ohms(&tech, "(allm3)/metal3").is_err());
        assert!(sheet_ohms(&tech.replace("   125\n", "   1x5\n"), "(allm1)/metal1").is_err());
        assert!(sheet_ohms(&tech.replace(" variants (hrhc)", " variants (),(hrhc)"), "(allm1)/metal1").is_err());
        assert!(sheet_ohms(&tech.replace("\nextract\n", "\n"), "(allm1)/metal1").is_err());
    }

    #[test]
    fn sheet_resistance_of_the_kit_and_of_the_interconnect_technology() {
        let kit = kit();
        let build = scratch("sheet");
        let magicrc = prepare_technology(&kit, &build, &tech::variant(tech::CHOSEN).unwrap()).unwrap();
        for rc in [kit.magicrc(), magicrc] {
            let path = loaded_technology(&fs::read_to_string(&rc).unwrap(), kit.pdk_root()).unwrap();
            let text = fs::read_to_string(&path).unwrap();
            for metal in [Metal::One, Metal::Two] {
                let ohms = sheet_ohms(&text, metal.resist_layers()).unwrap();
                assert_eq!(ohms, tech::sheet_resistance(&text, metal.resist_layers()).unwrap(), "{}", path.display());
                assert_eq!(ohms, 0.125);
            }
        }
        fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn magicrc_names_one_technology() {
        let root = Path::new("/pdk");
        let path = loaded_technology("puts hi\ntech load $PDK_ROOT/sky130A/x.tech\n", root).unwrap();
        assert_eq!(path, PathBuf::from("/pdk/sky130A/x.tech"));
        assert!(loaded_technology("puts hi\n", root).is_err());
        assert!(loaded_technology("tech load /a.tech\ntech load /b.tech\n", root).is_err());
        assert!(loaded_technology("tech load $HOME/a.tech\n", root).is_err());
    }

    // CELL PINS

    #[test]
    fn pins_come_from_the_named_macro() {
        let inverter = read_macro(&case("pins.lef"), "demo__inv_2").unwrap();
        assert_eq!(inverter.width, 1380);
        let names: Vec<&str> = inverter.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let output = inverter.signal("OUTPUT").unwrap();
        assert_eq!(output.name, "Y");
        assert_eq!(
            output.rects("li1"),
            [Rect { left: 525, bottom: 255, right: 855, top: 1325 }, Rect { left: 1020, bottom: 900, right: 1275, top: 1600 }]
        );
        assert_eq!(inverter.signal("INPUT").unwrap().name, "A");
        let supplies: Vec<&str> = inverter.supplies().map(|pin| pin.name.as_str()).collect();
        assert_eq!(supplies, ["VGND", "VNB", "VPB", "VPWR"]);
        assert_eq!(inverter.pin("VPB").unwrap().shapes, [("nwell".to_string(), Rect { left: -190, bottom: 1305, right: 1570, top: 2910 })]);
        assert!(inverter.pin("B").is_err());
        assert!(inverter.signal("INOUT").is_err());
    }

    #[test]
    fn missing_unsized_garbled_or_open_macro_fails() {
        let lef = case("pins.lef");
        for (cell, words) in [
            ("demo__inv_1", "no macro demo__inv_1"),
            ("demo__nosize_1", "has no SIZE"),
            ("demo__garbled_1", "is not read"),
            ("demo__comma_1", "is not a number"),
            ("demo__open_1", "has no END demo__open_1"),
        ] {
            let error = read_macro(&lef, cell).unwrap_err();
            assert!(format!("{error:#}").contains(words), "{cell}: {error:#}");
        }
    }

    // LAYOUT

    #[test]
    fn layout_lands_on_the_kit_pins() {
        let kit = kit();
        // clkinv_8 in the kit's LEF: output Y has li1 from x 5.170 to 5.440 um and y 0.865 to 1.460 um,
        // and input A from x 0.455 um at y 1.035 to 1.290 um, so the wire runs at y 1.160 um.
        let one = plan_wire(&kit, &wire("met1_100", "met1", 100.0)).unwrap();
        assert_eq!(one.driver_output, "Y");
        assert_eq!(one.driver_stack, (5305, 1160));
        assert_eq!(one.receiver_stacks, [(105305, 1160), (105735, 1160)]);
        assert_eq!(one.receiver_x, 105305 - 600);
        assert_eq!(one.wire, Rect { left: 5305, bottom: 1090, right: 105305, top: 1230 });
        assert!(one.rectangles.iter().all(|(layer, _)| ["mcon", "metal1"].contains(layer)));
        let ports: Vec<&str> = one.ports.iter().map(|label| label.net.as_str()).collect();
        assert_eq!(ports, ["in", "out", "VGND", "VNB", "VPB", "VPWR"]);
        let labels: Vec<&str> = one.labels.iter().map(|label| label.net.as_str()).collect();
        assert_eq!(labels, ["VGND", "VNB", "VPB", "VPWR"]);
        assert_eq!(one.ports[1], Label { net: "out".into(), layer: "locali", at: (one.receiver_x + 685, 2030) });
        assert_eq!(one.ports[3], Label { net: "VNB".into(), layer: "pwell", at: (235, 0) });

        let two = plan_wire(&kit, &wire("met2_100", "met2", 100.0)).unwrap();
        assert_eq!(two.receiver_stacks, [(105305, 1160), (105765, 1160)]);
        assert_eq!(two.receiver_x, 105305 - 615);
        assert_eq!(two.rectangles.iter().filter(|(layer, _)| *layer == "via1").count(), 3);
        assert_eq!(two.rectangles.last(), Some(&("metal2", Rect { left: 105305, bottom: 1000, right: 105765, top: 1320 })));
    }

    #[test]
    fn rightmost_output_shape_is_chosen_in_either_order() {
        let kit = kit();
        let lef = fs::read_to_string(kit.lef()).unwrap();
        let rules = Rules::read(&fs::read_to_string(kit.magic_tech()).unwrap()).unwrap();
        let receiver = read_macro(&lef, &kit.cell_name(RECEIVER)).unwrap();
        let run = wire("w", "met1", 100.0);
        let mut driver = receiver.clone();
        let forward = plan(&run, &driver, &receiver, &rules).unwrap();
        let output = driver.pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
        output.shapes.reverse();
        let backward = plan(&run, &driver, &receiver, &rules).unwrap();
        assert_eq!(forward.driver_stack, (5305, 1160));
        assert_eq!(backward, forward);

        // the strip at x 0.115 to 0.285 um would also do, and is taken when alone
        let output = driver.pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
        output.shapes.retain(|(_, rect)| rect.right <= 285);
        assert_eq!(plan(&run, &driver, &receiver, &rules).unwrap().driver_stack, (200, 1160));
        driver.pins.retain(|pin| pin.name != "Y");
        assert!(plan(&run, &driver, &receiver, &rules).is_err());
    }

    #[test]
    fn length_off_the_grid_or_too_short_fails() {
        let kit = kit();
        assert!(plan_wire(&kit, &wire("w", "met1", 100.005)).is_ok());
        let error = plan_wire(&kit, &wire("w", "met1", 100.002)).unwrap_err();
        assert!(format!("{error:#}").contains("off the 5 nm grid"), "{error:#}");
        // the receiver starts at the driver's right edge, 5.980 um, after 5.980 - 5.305 + 0.600 = 1.275 um
        assert_eq!(plan_wire(&kit, &wire("w", "met1", 1.275)).unwrap().receiver_x, 5980);
        let error = plan_wire(&kit, &wire("w", "met1", 1.27)).unwrap_err();
        assert!(format!("{error:#}").contains("too short"), "{error:#}");
        assert!(plan_wire(&kit, &wire("w", "met3", 100.0)).is_err());
    }

    #[test]
    fn driver_without_one_input_or_unknown_driver_fails() {
        let kit = kit();
        let mut run = wire("w", "met1", 100.0);
        run.driver = "a221oi_2".into();
        let error = plan_wire(&kit, &run).unwrap_err();
        assert!(format!("{error:#}").contains("5 INPUT signal pins, not one"), "{error:#}");
        run.driver = "nocell".into();
        let error = plan_wire(&kit, &run).unwrap_err();
        assert!(format!("{error:#}").contains("no macro sky130_fd_sc_hd__nocell"), "{error:#}");
        run.driver = "inv_1; quit".into();
        assert!(plan_wire(&kit, &run).is_err());
        for name in ["in", "VPWR"] {
            let error = plan_wire(&kit, &wire(name, "met1", 100.0)).unwrap_err();
            assert!(format!("{error:#}").contains("takes the name of another net"), "{error:#}");
        }
    }

    #[test]
    fn shipped_template_takes_every_value() {
        let layout = plan_wire(&kit(), &wire("met2_100", "met2", 100.0)).unwrap();
        let text = script("lib.gds", "demo__a", "demo__b", "met2_100", &layout).unwrap();
        assert!(text.contains("gds read \"lib.gds\""), "{text}");
        assert!(text.contains("getcell demo__b child 0 0 parent 104.690um 0um"), "{text}");
        assert!(text.contains("box 5.305um 1.090um 105.305um 1.230um\npaint metal2"), "{text}");
        assert!(text.contains("label met2_100 c metal2"), "{text}");
        assert!(text.contains("via1 5.175 1.030 5.435 1.290"), "{text}");
        assert!(text.contains("VNB pwell 0.235 0.000"), "{text}");
        assert!(!text.contains("{{"));
        assert_eq!((microns(-190), microns(0), microns(104690)), ("-0.190".to_string(), "0.000".to_string(), "104.690".to_string()));
    }

    // CONNECTIVITY

    #[test]
    fn wire_net_must_reach_a_gate_and_a_drain() {
        let lvs = case("lvs.spice");
        check_connectivity(&lvs, "w", "w").unwrap();
        let one_gate = lvs.replace("X2 out w ", "X2 out a_1_2# ");
        check_connectivity(&one_gate, "w", "w").unwrap();
        let error = check_connectivity(&one_gate.replace("X3 out w ", "X3 out a_1_2# "), "w", "w").unwrap_err();
        assert!(error.to_string().contains("2 drains or sources and 0 gates"), "{error:#}");
        let one_drain = lvs.replace("X0 w in", "X0 a_3_4# in");
        check_connectivity(&one_drain, "w", "w").unwrap();
        let error = check_connectivity(&one_drain.replace("X1 VPWR in w ", "X1 VPWR in a_3_4# "), "w", "w").unwrap_err();
        assert!(error.to_string().contains("0 drains or sources and 2 gates"), "{error:#}");

        let short = lvs.replace(" VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15", "");
        assert!(check_connectivity(&short, "w", "w").is_err());
        assert!(check_connectivity(".subckt w w in\n.ends\n", "w", "w").is_err());
        assert!(check_connectivity(&lvs, "v", "w").is_err());
        assert!(check_connectivity("", "w", "w").is_err());
    }

    // NODE POSITIONS

    #[test]
    fn node_positions_are_read_in_nanometres() {
        let positions = node_positions(&case("network.res.ext")).unwrap();
        assert_eq!(positions.len(), 12);
        assert_eq!(positions["w.n5"], (105735.0, 1160.0));
        assert_eq!(positions["w"], (5305.0, 1160.0));
    }

    #[test]
    fn garbled_res_ext_fails() {
        let text = case("network.res.ext");
        for (from, to, words) in [
            ("21147 232", "21147.5 232", "is no integer"),
            ("rnode \"w.n5\"", "rnode w.n5", "is not quoted"),
            ("resist \"w\" \"w.n1\"", "resistor \"w\" \"w.n1\"", "is not understood"),
            ("scale 1000 1 500000\n", "", "before the scale line"),
            ("scale 1000 1 500000\n", "scale 1000 1 500000\nscale 1000 1 500000\n", "a second scale line"),
            ("rnode \"w.n4\"", "rnode \"w.n3\"", "placed twice"),
        ] {
            let changed = text.replace(from, to);
            assert_ne!(changed, text, "{from}");
            let error = node_positions(&changed).unwrap_err();
            assert!(error.to_string().contains(words), "{from}: {error:#}");
        }
        assert!(node_positions("").is_err());
    }

    // NETWORK

    fn reading() -> Reading<'static> {
        Reading {
            cell: "w",
            net: "w",
            driver_pin: "Y",
            substrate: "VNB",
            driver_stack: (5305, 1160),
            receiver_stacks: &[(105305, 1160), (105735, 1160)],
            pad: 290,
            width: 140,
            sheet_ohms: 0.125,
        }
    }

    fn network_of(netlist: &str, res_ext: &str) -> Result<Network> {
        read_network(netlist, &node_positions(res_ext)?, &reading())
    }

    fn ends(network: &Network) -> Vec<(&str, &str, f64)> {
        network
            .resistors
            .iter()
            .map(|resistor| (network.nodes[resistor.a].as_str(), network.nodes[resistor.b].as_str(), resistor.ohms))
            .collect()
    }

    #[test]
    fn network_runs_from_landing_to_landing() {
        let network = network_of(&case("network.spice"), &case("network.res.ext")).unwrap();
        assert_eq!(network.net, "w");
        assert_eq!(network.nodes, ["w", "w.n1", "w.n3", "w.n4"]);
        assert_eq!(network.driver, Some(Pin { instance: "u1".into(), pin: "Y".into(), node: 1, output: true }));
        assert_eq!(network.receivers, [Pin { instance: "u2".into(), pin: "A".into(), node: 3, output: false }]);

        // The run of 89.1849 ohm at 0.125 ohm a square is 713.479 squares of 0.14 um, 99.887 um.
        assert_eq!(ends(&network), [("w", "w.n1", 9.3005), ("w", "w.n3", 89.1849), ("w.n3", "w.n4", 10.3044), ("w.n3", "w.n4", 9.4858)]);
        let lengths: Vec<Option<f64>> = network.resistors.iter().map(|resistor| resistor.length_um).collect();
        assert_eq!(lengths[0], None);
        assert!((lengths[1].unwrap() - 99.887).abs() < 0.001, "{lengths:?}");
        assert_eq!(lengths[2..], [None, None]);

        let grounded = [(0, 6.92041e-15), (2, 0.92827e-15), (3, 0.01198e-15)];
        assert_eq!(network.grounded.len(), grounded.len());
        for ((node, farads), (expected_node, expected)) in network.grounded.iter().zip(grounded) {
            assert!(*node == expected_node && close(*farads, expected), "{:?}", network.grounded);
        }
        let coupling = [(0, "in", 1.27006e-15), (0, "out", 1.30387e-15)];
        assert_eq!(network.coupling.len(), coupling.len());
        for ((node, other, farads), (expected_node, expected_other, expected)) in network.coupling.iter().zip(coupling) {
            assert!(*node == expected_node && other == expected_other && close(*farads, expected), "{:?}", network.coupling);
        }
    }

    #[test]
    fn landing_with_two_resistors_walks_on_to_the_next_node() {
        // Without R9 the node under the driver's stack has two resistors; the walk goes on to w.n2,
        // the first node off the pads.
        let network = network_of(&case("network.spice").replace("R9 w.n1 w.n7 83.1447\n", ""), &case("network.res.ext")).unwrap();
        assert_eq!(network.nodes, ["w", "w.n1", "w.n2", "w.n3", "w.n4"]);
        assert_eq!(network.driver.as_ref().unwrap().node, 2);
        assert_eq!(ends(&network)[..2], [("w", "w.n1", 9.3005), ("w.n1", "w.n2", 30.6759)]);
    }

    #[test]
    fn magic_capacitor_order_does_not_change_the_network() {
        let text = case("network.spice");
        let mut lines: Vec<&str> = text.lines().collect();
        let places: Vec<usize> = (0..lines.len()).filter(|index| lines[*index].starts_with('C')).collect();
        let reversed: Vec<&str> = places.iter().rev().map(|index| lines[*index]).collect();
        for (place, line) in places.iter().zip(reversed) {
            lines[*place] = line;
        }
        let shuffled = lines.join("\n") + "\n";
        assert_ne!(shuffled, text);
        assert_eq!(network_of(&shuffled, &case("network.res.ext")).unwrap(), network_of(&text, &case("network.res.ext")).unwrap());
    }

    #[test]
    fn stack_of_four_plain_nodes_passes_and_of_five_fails() {
        let chain = |count: usize| -> (String, String) {
            let mut cards = String::from("R0 w w.s1 1\n");
            let mut rnodes = String::new();
            for step in 1..=count {
                let next = if step == count { "w.n1".to_string() } else { format!("w.s{}", step + 1) };
                cards.push_str(&format!("Rs{step} w.s{step} {next} 1\n"));
                rnodes.push_str(&format!("rnode \"w.s{step}\" 0 1 1061 232 0\n"));
            }
            let netlist = case("network.spice").replace("R0 w w.n1 9.3005\n", &cards);
            (netlist, format!("{}{rnodes}", case("network.res.ext")))
        };
        let (netlist, res_ext) = chain(4);
        let network = network_of(&netlist, &res_ext).unwrap();
        assert_eq!(network.nodes.len(), 8);
        assert_eq!(network.nodes[network.driver.as_ref().unwrap().node], "w.n1");
        let (netlist, res_ext) = chain(5);
        let error = network_of(&netlist, &res_ext).unwrap_err();
        assert!(error.to_string().contains("more than 4 plain nodes"), "{error:#}");
    }

    #[test]
    fn network_without_its_pieces_fails() {
        let (netlist, res_ext) = (case("network.spice"), case("network.res.ext"));
        let cases = [
            (netlist.replace("R3 w w.n3 89.1849", "R3 w w.n3 89,1849"), res_ext.clone(), "is no number"),
            (netlist.replace("R3 w w.n3 89.1849", "R3 w w.n3 -89.1849"), res_ext.clone(), "a resistor of -89.1849 ohm"),
            (netlist.replace("R1 w.n1 w.n2", "R1 w.n1 in.n2"), res_ext.clone(), "joins net w to another net"),
            (netlist.replace("C4 w out 1.30387f", "C4 w out 1.3x"), res_ext.clone(), "unknown scale letter"),
            (netlist.replace("R8 w.n6 w.t1 152", "L8 w.n6 w.t1 1n"), res_ext.clone(), "is not understood"),
            (netlist.replace(".subckt w ", ".subckt v "), res_ext.clone(), "0 subcircuits w"),
            (netlist.replace(".ends\n", ""), res_ext.clone(), "has no .ends"),
            (netlist.clone(), res_ext.replace("rnode \"w.n3\" 0 928.27 21061 232 0\n", ""), "w.n3 has no position"),
            (netlist.clone(), res_ext.replace("6920.41 1061 232", "6920.41 1062 232"), "not on the driver's stack"),
            (netlist.replace("R3 w w.n3 89.1849\n", ""), res_ext.clone(), "0 resistors run from w"),
            (netlist.replace("R4 w.n3", "R12 w w.n3 90.0\nR4 w.n3"), res_ext.clone(), "2 resistors run from w"),
            (netlist.replace("R0 w w.n1 9.3005\n", ""), res_ext.clone(), "nothing lies below w of net w"),
            (netlist.replace("R4 w.n3 w.n4 10.3044\nR5 w.n3 w.n5 9.4858\n", ""), res_ext.clone(), "nothing lies below w.n3"),
            (netlist.replace("R4 w.n3", "R13 w.n3 w.n1 5.0\nR4 w.n3"), res_ext.clone(), "w.n1 of net w lands on both cells"),
            (netlist.replace("C5 w.n4 VNB", "C5 w.n4 w.n3"), res_ext.clone(), "both on the wire"),
            (netlist.replace("C2 w.n2 VNB", "C2 w.n3 w.n2"), res_ext.clone(), "of its own net"),
        ];
        for (netlist, res_ext, words) in cases {
            let error = network_of(&netlist, &res_ext).unwrap_err();
            assert!(format!("{error:#}").contains(words), "{words}: {error:#}");
        }
    }

    // MAGIC RUNS

    fn extracted(build: &Path, wires: &[Wire]) -> Vec<WireExtraction> {
        let kit = kit();
        let magicrc = prepare_technology(&kit, build, &tech::variant(tech::CHOSEN).unwrap()).unwrap();
        wires
            .par_iter()
            .map(|wire| build_wire(&kit, build, &magicrc, wire).unwrap_or_else(|error| panic!("wire {}: {error:#}", wire.name)))
            .collect()
    }

    fn the_run(network: &Network) -> &Resistor {
        let runs: Vec<&Resistor> = network.resistors.iter().filter(|resistor| resistor.length_um.is_some()).collect();
        let [run] = runs[..] else {
            panic!("net {} has {} straight resistors, not one", network.net, runs.len());
        };
        run
    }

    /// Hand calculation. The default extraction style of the kit's Magic technology gives metal1
    /// and metal2 125 milliohm a square, and both are drawn at their minimum width of 0.14 um
    /// (met1.1, met2.1). A run of 100 um is 100 / 0.14 = 714.29 squares, 0.125 x 714.29 =
    /// 89.29 ohm, so 0.8929 ohm/um on either layer.
    #[test]
    fn met1_and_met2_resistance_is_sheet_resistance_times_squares() {
        let build = scratch("resistance");
        let extractions = extracted(&build, &[wire("met1_100", "met1", 100.0), wire("met2_100", "met2", 100.0)]);
        let kit_tech = fs::read_to_string(kit().magic_tech()).unwrap();
        for extraction in &extractions {
            let layers = Metal::from_name(&extraction.wire.layer).unwrap().resist_layers();
            let sheet = tech::sheet_resistance(&kit_tech, layers).unwrap();
            assert_eq!(extraction.sheet_ohms, sheet);
            assert_eq!(extraction.width_um, 0.14);
            let expected = sheet * (100.0 / 0.14) / 100.0;
            assert!((expected - 0.8929).abs() < 1e-4, "{expected}");

            let run = the_run(&extraction.network);
            let per_um = run.ohms / 100.0;
            println!("{}: {:.2} ohm for 100 um, {per_um:.4} ohm/um against {expected:.4}", extraction.wire.name, run.ohms);
            assert!((per_um - expected).abs() <= 0.02 * expected, "{}: {per_um} ohm/um against {expected}", extraction.wire.name);
            assert!((run.length_um.unwrap() - 100.0).abs() <= 2.0, "{:?}", run.length_um);
            assert!(extraction.netlist.is_file() && extraction.magic_netlist.is_file());
            let network = &extraction.network;
            assert!(network.driver.as_ref().is_some_and(|pin| pin.node != network.receivers[0].node));
        }
        fs::remove_dir_all(&build).unwrap();
    }

    /// Source of the range: the default extraction style of the kit's Magic technology gives a wire
    /// over substrate an area capacitance of 25.78 aF/um2 and a fringe of 40.57 aF/um on each edge
    /// on metal1, and 17.5 aF/um2 and 37.76 aF/um on metal2 (defaultareacap, defaultperimeter).
    /// At 0.14 um that is 0.14 x 25.78 + 2 x 40.57 = 84.75 aF/um on metal1 and 0.14 x 17.5 +
    /// 2 x 37.76 = 77.97 aF/um on metal2. The capacitance that the second 100 um adds to the net
    /// in the C-only netlist must match it within 1 %, and in the wire's network within 10 %:
    /// extresist spreads a net's capacitance over its nodes by area, the cells' li1 and poly
    /// included, so the wire's nodes take a little of the cells' share.
    #[test]
    fn capacitance_per_micrometre_is_area_and_fringe_and_grows_with_length() {
        let build = scratch("capacitance");
        let wires: Vec<Wire> = [("met1", 100.0), ("met1", 200.0), ("met2", 100.0), ("met2", 200.0)]
            .iter()
            .map(|(layer, length)| wire(&format!("{layer}_{length}"), layer, *length))
            .collect();
        let extractions = extracted(&build, &wires);
        for (layer, hand) in [("met1", 84.75), ("met2", 77.97)] {
            let find = |length: f64| {
                extractions.iter().find(|extraction| extraction.wire.layer == layer && extraction.wire.length_um == length).unwrap()
            };
            let conly = |length: f64| {
                let extraction = find(length);
                let text = fs::read_to_string(extraction.magic_netlist.with_file_name("conly.spice")).unwrap();
                crate::extract::capacitance::net_capacitance_totals(&text).unwrap()[&extraction.wire.name] * 1e-15
            };
            let network = |length: f64| find(length).network.total_capacitance();
            for (source, total, tolerance) in [("C-only net", &conly as &dyn Fn(f64) -> f64, 0.01), ("network", &network, 0.1)] {
                let (short, long) = (total(100.0), total(200.0));
                let per_um = (long - short) / 100.0 * 1e18;
                println!(
                    "{layer} {source}: {:.3} fF at 100 um, {:.3} fF at 200 um, {per_um:.2} aF/um against {hand}",
                    short * 1e15,
                    long * 1e15
                );
                assert!(long > short, "{layer} {source}: {long} F at 200 um, {short} F at 100 um");
                assert!((per_um - hand).abs() <= tolerance * hand, "{layer} {source}: {per_um} aF/um against {hand}");
            }
        }
        fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn run_length_and_stacks_at_their_limits() {
        let build = scratch("run");
        let extraction = extracted(&build, &[wire("met2_100", "met2", 100.0)]).pop().unwrap();
        let network = extraction.network.clone();
        let length = the_run(&network).length_um.unwrap();
        println!("met2_100: {:.2} ohm, {length:.2} um, {:.3} fF", network.total_resistance(), network.total_capacitance() * 1e15);
        assert!(check_run(&extraction.wire, &network).is_ok());

        // 2 % of the drawn length either way
        for (drawn, passes) in [(length / 1.019, true), (length / 1.021, false), (length / 0.981, true), (length / 0.979, false)] {
            let drawn_wire = wire("met2_100", "met2", drawn);
            assert_eq!(check_run(&drawn_wire, &network).is_ok(), passes, "{drawn}");
        }
        assert!(check_run(&wire("met2_100", "met1", 100.0), &network).is_err());
        let mut cut = network.clone();
        cut.resistors.retain(|resistor| resistor.length_um.is_none());
        assert!(check_run(&extraction.wire, &cut).is_err());

        // the kept network reads back, and a garbled or missing one fails
        let stored = stored_network(&build, &extraction.wire).unwrap();
        assert_eq!((stored.nodes.len(), stored.resistors.len(), stored.driver.clone()), (network.nodes.len(), network.resistors.len(), network.driver.clone()));
        assert!(close(stored.total_resistance(), network.total_resistance()) && close(stored.total_capacitance(), network.total_capacitance()));
        assert!(stored_network(&build, &wire("met1_100", "met1", 100.0)).is_err());
        fs::write(build.join("wires/met2_100").join(NETWORK_FILE), "{ \"net\": ").unwrap();
        assert!(stored_network(&build, &extraction.wire).is_err());
        fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn wire_one_grid_step_short_of_the_receiver_fails_the_connectivity_check() {
        let kit = kit();
        let build = scratch("short");
        let magicrc = prepare_technology(&kit, &build, &tech::variant(tech::CHOSEN).unwrap()).unwrap();
        let ending = |name: &str, short_nm: i64| {
            let run = wire(name, "met1", 100.0);
            let mut layout = plan_wire(&kit, &run).unwrap();
            let pad_edge = layout.receiver_stacks[0].0 - layout.pad / 2;
            layout.wire.right = pad_edge - short_nm;
            extract_layout(&kit, &build, &magicrc, &run, &layout)
        };
        let (touching, short) = rayon::join(|| ending("met1_touching", 0), || ending("met1_short", GRID_NM));
        let touching = touching.unwrap();
        assert!(the_run(&touching.network).length_um.is_some_and(|length| (length - 100.0).abs() <= 2.0));
        let error = short.unwrap_err();
        assert!(format!("{error:#}").contains("are not one net"), "{error:#}");
        assert!(!build.join("wires/met1_short/met1_short.spice").exists());
        fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn missing_start_up_file_fails() {
        let build = scratch("no-magicrc");
        let error = build_wire(&kit(), &build, &build.join("none.magicrc"), &wire("met1_100", "met1", 100.0)).unwrap_err();
        assert!(format!("{error:#}").contains("no Magic start-up file"), "{error:#}");
        assert!(!build.exists());
    }
}
