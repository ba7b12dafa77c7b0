use super::netlist::cards;
use super::{extract_cell, prepare_technology, tech};
use crate::kit::Kit;
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

// LAYOUT

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Rect {
    left: i64,
    bottom: i64,
    right: i64,
    top: i64,
}

impl Rect {
    fn holds(&self, (x, y): (i64, i64)) -> bool {
        self.left <= x && x <= self.right && self.bottom <= y && y <= self.top
    }
}

fn unparsed(origin: &str, index: usize, line: &str, why: &str) -> ! {
    panic!("{origin} line {}: {why}: '{line}'", index + 1)
}

/// Rectangles of every layer of a Magic `.mag` file, by layer, in the file's own units.
fn read_mag(path: &Path) -> BTreeMap<String, Vec<Rect>> {
    let text = fs::read_to_string(path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()));
    parse_mag(&text, &path.display().to_string())
}

fn parse_mag(text: &str, origin: &str) -> BTreeMap<String, Vec<Rect>> {
    if text.lines().next() != Some("magic") {
        panic!("{origin} does not start with a 'magic' line");
    }
    let mut layers: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let mut section: Option<String> = None;
    for (index, line) in text.lines().enumerate() {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        match (section.as_deref(), tokens.as_slice()) {
            (Some("end"), _) => unparsed(origin, index, line, "text after << end >>"),
            (_, ["<<", name, ">>"]) => section = Some(name.to_string()),
            (None, ["magic"] | ["tech", _] | ["magscale", _, _] | ["timestamp", _]) => {}
            (Some("labels"), ["flabel" | "rlabel" | "port" | "label", ..]) => {}
            (Some("properties"), ["string", ..]) => {}
            (Some(layer), ["rect", numbers @ ..]) if layer != "labels" && layer != "properties" => {
                let values: Vec<i64> = numbers
                    .iter()
                    .map(|number| number.parse().unwrap_or_else(|_| unparsed(origin, index, line, "coordinate is no integer")))
                    .collect();
                let [left, bottom, right, top] = values[..] else {
                    unparsed(origin, index, line, "rect has not four coordinates");
                };
                if left >= right || bottom >= top {
                    unparsed(origin, index, line, "rect is empty");
                }
                layers.entry(layer.to_string()).or_default().push(Rect { left, bottom, right, top });
            }
            _ => unparsed(origin, index, line, "line not understood"),
        }
    }
    if section.as_deref() != Some("end") {
        panic!("{origin} has no << end >> line");
    }
    layers
}

fn layer<'a>(layers: &'a BTreeMap<String, Vec<Rect>>, name: &str, origin: &str) -> &'a [Rect] {
    layers.get(name).unwrap_or_else(|| panic!("{origin} has no {name} rectangles"))
}

// RESISTANCE NETWORK

/// Node positions and resistors of a Magic `.res.ext` file.
#[derive(Debug, Default)]
struct Network {
    nodes: Vec<(String, (i64, i64))>,
    resistors: Vec<(String, String, f64)>,
}

impl Network {
    fn position(&self, name: &str) -> (i64, i64) {
        let found: Vec<(i64, i64)> = self.nodes.iter().filter(|(node, _)| node == name).map(|(_, at)| *at).collect();
        let [at] = found[..] else {
            panic!("{} rnode lines name {name}, not one", found.len());
        };
        at
    }

    fn resistance(&self, first: &str, second: &str) -> f64 {
        let found: Vec<f64> = self
            .resistors
            .iter()
            .filter(|(a, b, _)| (a == first && b == second) || (a == second && b == first))
            .map(|(_, _, ohms)| *ohms)
            .collect();
        let [ohms] = found[..] else {
            panic!("{} resist lines join {first} and {second}, not one", found.len());
        };
        ohms
    }
}

fn read_res_ext(path: &Path) -> Network {
    let text = fs::read_to_string(path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()));
    parse_res_ext(&text, &path.display().to_string())
}

fn parse_res_ext(text: &str, origin: &str) -> Network {
    let mut network = Network::default();
    let mut scales = 0;
    for (index, line) in text.lines().enumerate() {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let name = |token: &str| -> String {
            let inner = token.strip_prefix('"').and_then(|rest| rest.strip_suffix('"'));
            inner.unwrap_or_else(|| unparsed(origin, index, line, "node name is not quoted")).to_string()
        };
        let real = |token: &str| -> f64 { token.parse().unwrap_or_else(|_| unparsed(origin, index, line, "value is no number")) };
        let whole = |token: &str| -> i64 { token.parse().unwrap_or_else(|_| unparsed(origin, index, line, "coordinate is no integer")) };
        match tokens.as_slice() {
            ["scale", resistance, capacitance, length] => {
                for token in [resistance, capacitance, length] {
                    real(token);
                }
                scales += 1;
            }
            ["rnode", node, resistance, capacitance, x, y, kind] => {
                real(resistance);
                real(capacitance);
                real(kind);
                network.nodes.push((name(node), (whole(x), whole(y))));
            }
            ["resist", first, second, ohms] => network.resistors.push((name(first), name(second), real(ohms))),
            ["device", ..] | ["killnode", _] => {}
            _ => unparsed(origin, index, line, "line not understood"),
        }
    }
    if scales != 1 {
        panic!("{origin} has {scales} scale lines, not one");
    }
    network
}

// NETLIST

/// Value of the one resistor card of a SPICE netlist that joins the two nodes.
fn netlist_resistance(text: &str, origin: &str, first: &str, second: &str) -> f64 {
    let cards = cards(text).unwrap_or_else(|error| panic!("{origin}: {error:#}"));
    let mut found = Vec::new();
    for card in cards.iter().filter(|card| card.text.starts_with(['R', 'r'])) {
        let tokens: Vec<&str> = card.text.split_whitespace().collect();
        let [_, a, b, value] = tokens[..] else {
            unparsed(origin, card.first_line, &card.text, "resistor card is not name, two nodes and a value");
        };
        let ohms: f64 = value.parse().unwrap_or_else(|_| unparsed(origin, card.first_line, &card.text, "value is no number"));
        if (a == first && b == second) || (a == second && b == first) {
            found.push(ohms);
        }
    }
    let [ohms] = found[..] else {
        panic!("{origin}: {} resistors join {first} and {second}, not one", found.len());
    };
    ohms
}

// COMPARISON

fn agrees(extracted: f64, computed: f64) -> bool {
    (extracted - computed).abs() <= 0.02 * computed
}

#[test]
fn clkinv_8_y_bar_resistor_is_sheet_resistance_times_squares() {
    let kit = Kit::from_env("sky130A").unwrap();
    let cell = kit.cell_name("clkinv_8");
    let build = std::env::temp_dir().join(format!("sard-hand-check-{}", std::process::id()));
    let chosen = tech::variant(tech::CHOSEN).unwrap();
    let magicrc = prepare_technology(&kit, &build, &chosen).unwrap();
    let extraction = extract_cell(&kit, &cell, &build, &chosen, &magicrc).unwrap();
    let (near, far) = ("Y.n4", "Y.n3");

    // EXTRACTED VALUE
    let netlist_text = fs::read_to_string(&extraction.netlist).unwrap();
    let extracted = netlist_resistance(&netlist_text, &extraction.netlist.display().to_string(), near, far);
    let network = read_res_ext(&build.join("extract").join(&cell).join("ext").join(format!("{cell}.res.ext")));
    // ext2spice writes each value about half a milliohm above the one in the .res.ext file.
    let magic = network.resistance(near, far);
    assert!((extracted - magic).abs() < 0.002, "netlist {extracted} ohm, .res.ext {magic} ohm");

    // RUN ON THE LAYOUT
    let mag = kit.root.join("libs.ref/sky130_fd_sc_hd/mag").join(format!("{cell}.mag"));
    let layers = read_mag(&mag);
    let li = layer(&layers, "locali", &mag.display().to_string());
    let ends = [network.position(near), network.position(far)];
    assert_eq!(ends[0].1, ends[1].1, "{near} {:?} and {far} {:?} are not on one horizontal run", ends[0], ends[1]);
    let bars: Vec<&Rect> = li.iter().filter(|rect| ends.iter().all(|&end| rect.holds(end))).collect();
    let [bar] = bars[..] else {
        panic!("{} locali rectangles hold both {near} {:?} and {far} {:?}, not one", bars.len(), ends[0], ends[1]);
    };
    let branches: Vec<&Rect> = li
        .iter()
        .filter(|rect| (rect.bottom == bar.top || rect.top == bar.bottom) && rect.left < bar.right && rect.right > bar.left)
        .collect();

    // extresist puts Y.n4 and Y.n3 on edges of the drain straps that meet the Y bar, and the resistor
    // covers only the bare bar between the two straps, so the run is the gap between the straps.
    let strap_at = |(x, _): (i64, i64)| -> Rect {
        let found: Vec<&&Rect> = branches.iter().filter(|rect| rect.left <= x && x <= rect.right).collect();
        let [strap] = found[..] else {
            panic!("{} straps meet the bar {bar:?} at x {x}, not one", found.len());
        };
        **strap
    };
    let mut straps = [strap_at(ends[0]), strap_at(ends[1])];
    straps.sort_by_key(|strap| strap.left);
    let (start, end) = (straps[0].right, straps[1].left);
    assert!(start < end, "straps {straps:?} leave no bare bar between them");
    let between: Vec<&&Rect> = branches.iter().filter(|rect| rect.left < end && rect.right > start).collect();
    assert!(between.is_empty(), "junctions {between:?} on the run from {start} to {end}");
    let squares = (end - start) as f64 / (bar.top - bar.bottom) as f64;

    // COMPARISON
    let kit_tech = fs::read_to_string(kit.magic_tech()).unwrap();
    let sheet = tech::sheet_resistance(&kit_tech, "(allli)/locali").unwrap();
    let computed = sheet * squares;
    assert!(
        agrees(extracted, computed),
        "{near} to {far}: extracted {extracted} ohm, {sheet} ohm/sq x {squares:.4} sq = {computed:.4} ohm over x {start} to {end} of bar {bar:?}"
    );
    assert!(!agrees(2.0 * extracted, computed) && !agrees(0.5 * extracted, computed));
    for other in ["(allpolynonres)/active", "(allm1)/metal1"] {
        let wrong = tech::sheet_resistance(&kit_tech, other).unwrap() * squares;
        assert!(!agrees(extracted, wrong), "{other} gives {wrong} ohm");
    }
    fs::remove_dir_all(&build).unwrap();
}

// READERS

const MAG: &str = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< locali >>\nrect 23 292 1088 326\nrect 281 326 329 349\n\
    << metal1 >>\nrect 0 496 1196 592\n<< labels >>\nflabel locali s 1042 289 1076 323 0 FreeSans 400 0 0 0 Y\n\
    << properties >>\nstring FIXED_BBOX 0 0 1196 544\n<< end >>\n";

const RES_EXT: &str = "scale 1000 1 500000\nrnode \"Y.n4\" 0 81.1664 329 309 0\nrnode \"Y.n3\" 0 81.6847 499 309 0\n\
    resist \"Y.n4\" \"Y.n3\" 45.1765\nkillnode \"Y.t0\"\n";

#[test]
fn mag_reader_takes_rects_by_layer() {
    let layers = parse_mag(MAG, "test");
    assert_eq!(layers["locali"], [Rect { left: 23, bottom: 292, right: 1088, top: 326 }, Rect { left: 281, bottom: 326, right: 329, top: 349 }]);
    assert_eq!(layers["metal1"].len(), 1);
    assert_eq!(layers.len(), 2);
}

#[test]
#[should_panic(expected = "test line 7: coordinate is no integer")]
fn mag_reader_rejects_a_garbled_rect() {
    parse_mag(&MAG.replace("rect 281 326 329 349", "rect 281 326 329 3x9"), "test");
}

#[test]
#[should_panic(expected = "test line 7: rect has not four coordinates")]
fn mag_reader_rejects_a_short_rect() {
    parse_mag(&MAG.replace("rect 281 326 329 349", "rect 281 326 329"), "test");
}

#[test]
#[should_panic(expected = "has no << end >> line")]
fn mag_reader_rejects_a_truncated_file() {
    parse_mag(MAG.trim_end_matches("<< end >>\n"), "test");
}

#[test]
#[should_panic(expected = "reading")]
fn mag_reader_rejects_a_missing_file() {
    read_mag(&std::env::temp_dir().join("sard-hand-check-missing.mag"));
}

#[test]
#[should_panic(expected = "has no metal2 rectangles")]
fn missing_layer_fails() {
    layer(&parse_mag(MAG, "test"), "metal2", "test");
}

#[test]
fn res_ext_reader_takes_nodes_and_resistors() {
    let network = parse_res_ext(RES_EXT, "test");
    assert_eq!(network.position("Y.n3"), (499, 309));
    assert_eq!(network.resistance("Y.n3", "Y.n4"), 45.1765);
}

#[test]
#[should_panic(expected = "test line 2: coordinate is no integer")]
fn res_ext_reader_rejects_a_garbled_rnode() {
    parse_res_ext(&RES_EXT.replace("329 309", "329.5 309"), "test");
}

#[test]
#[should_panic(expected = "test line 4: value is no number")]
fn res_ext_reader_rejects_a_garbled_resist() {
    parse_res_ext(&RES_EXT.replace("45.1765", "45,1765"), "test");
}

#[test]
#[should_panic(expected = "test line 4: line not understood")]
fn res_ext_reader_rejects_an_unknown_line() {
    parse_res_ext(&RES_EXT.replace("resist \"Y.n4\"", "resistor \"Y.n4\""), "test");
}

#[test]
#[should_panic(expected = "reading")]
fn res_ext_reader_rejects_a_missing_file() {
    read_res_ext(&std::env::temp_dir().join("sard-hand-check-missing.res.ext"));
}

#[test]
#[should_panic(expected = "2 rnode lines name Y.n3")]
fn repeated_node_name_fails() {
    parse_res_ext(&RES_EXT.replace("\"Y.n4\" 0 81", "\"Y.n3\" 0 81"), "test").position("Y.n3");
}

#[test]
fn netlist_resistance_finds_the_card_in_either_order() {
    let netlist = ".subckt x Y\nR31 Y.n4 Y.n3 45.177\nR30 Y.n5 Y.n4 45.177\n.ends\n";
    assert_eq!(netlist_resistance(netlist, "test", "Y.n3", "Y.n4"), 45.177);
}

#[test]
#[should_panic(expected = "test line 2: value is no number")]
fn netlist_resistance_rejects_a_garbled_card() {
    netlist_resistance(".subckt x Y\nR31 Y.n4 Y.n3 45.1ohm\n.ends\n", "test", "Y.n3", "Y.n4");
}

#[test]
#[should_panic(expected = "0 resistors join Y.n3 and Y.n4")]
fn netlist_resistance_without_the_card_fails() {
    netlist_resistance(".subckt x Y\nR30 Y.n5 Y.n4 45.177\n.ends\n", "test", "Y.n3", "Y.n4");
}
