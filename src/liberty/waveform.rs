use super::syntax::{Group, number};
use super::table::interpolate_axis;
use crate::liberty::read::Header;
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::fmt::Write;

pub const TEMPLATE: &str = "driver_waveform_template";
pub const RISE_NAME: &str = "sard_rise";
pub const FALL_NAME: &str = "sard_fall";
/// Liberty asks for at least this many voltage points of a driver waveform.
pub const LEAST_POINTS: usize = 11;

/// One input edge: the share of its swing against time, in units of the edge's slew. The first
/// point is the start of the edge (share 0 at time 0) and the last its end (share 1); in between
/// both rise strictly, so the edge is monotonic and has an end.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeShape {
    pub points: Vec<(f64, f64)>,
}

impl EdgeShape {
    pub fn new(points: Vec<(f64, f64)>) -> Result<EdgeShape> {
        ensure!(points.len() >= LEAST_POINTS, "a driver waveform of {} points, fewer than {LEAST_POINTS}", points.len());
        ensure!(points[0] == (0.0, 0.0), "a driver waveform starts at {:?}, not at share 0 and time 0", points[0]);
        ensure!(points.last().is_some_and(|point| point.0 == 1.0), "a driver waveform does not end at share 1");
        if let Some(pair) = points.windows(2).find(|pair| !(pair[1].0 > pair[0].0 && pair[1].1 > pair[0].1 && pair[1].1.is_finite())) {
            bail!("a driver waveform goes from {:?} to {:?}, and must rise in share and in time", pair[0], pair[1]);
        }
        Ok(EdgeShape { points })
    }

    /// A straight edge whose time between the shares `lower` and `upper` is one unit.
    pub fn ramp(lower: f64, upper: f64) -> Result<EdgeShape> {
        ensure!(0.0 <= lower && lower < upper && upper <= 1.0, "slew thresholds at {lower} and {upper} of the swing");
        let full = 1.0 / (upper - lower);
        let points = (0..LEAST_POINTS).map(|k| k as f64 / (LEAST_POINTS - 1) as f64).map(|share| (share, share * full)).collect();
        EdgeShape::new(points)
    }

    /// Time at which the edge reaches a share of its swing, in units of its slew.
    pub fn time_at(&self, share: f64) -> Result<f64> {
        let shares: Vec<f64> = self.points.iter().map(|point| point.0).collect();
        let times: Vec<f64> = self.points.iter().map(|point| point.1).collect();
        interpolate_axis(&shares, &times, share)
    }

    /// Time from the start of the edge to its end, in units of its slew.
    pub fn length(&self) -> f64 {
        self.points.last().map_or(0.0, |point| point.1)
    }

    /// The edge at a slew whose time between the library's thresholds is `slew_s`, as a source
    /// takes it: seconds from its start, share of the swing.
    pub fn scaled(&self, slew_s: f64) -> Vec<(f64, f64)> {
        self.points.iter().map(|(share, time)| (time * slew_s, *share)).collect()
    }
}

/// The shares of the swing at which a library's slew thresholds lie, on an edge of each sense.
pub fn threshold_shares(header: &Header, rising: bool) -> (f64, f64) {
    if rising {
        (header.slew_lower_threshold_pct_rise / 100.0, header.slew_upper_threshold_pct_rise / 100.0)
    } else {
        (1.0 - header.slew_upper_threshold_pct_fall / 100.0, 1.0 - header.slew_lower_threshold_pct_fall / 100.0)
    }
}

/// The rising and the falling input edge of every bench of a library.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub rise: EdgeShape,
    pub fall: EdgeShape,
}

impl DriverWaveform {
    /// Each edge's time between the thresholds of its own sense must be one unit.
    pub fn check(&self, header: &Header) -> Result<()> {
        for (shape, rising) in [(&self.rise, true), (&self.fall, false)] {
            let (lower, upper) = threshold_shares(header, rising);
            let unit = shape.time_at(upper)? - shape.time_at(lower)?;
            ensure!((unit - 1.0).abs() <= 1e-3, "the {} driver waveform takes {unit} slews between its thresholds", if rising { "rising" } else { "falling" });
        }
        Ok(())
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| format!("{value:.7}")).collect::<Vec<_>>().join(", ")
}

/// The template and both `normalized_driver_waveform` groups, one row for each of `slews`
/// (library time units), every row the edge scaled to its slew with the library's derate.
pub fn write(out: &mut String, waveform: &DriverWaveform, slews: &[f64], derate: f64) {
    let _ = writeln!(out, "  lu_table_template (\"{TEMPLATE}\") {{");
    let _ = writeln!(out, "    variable_1 : input_net_transition;");
    let _ = writeln!(out, "    variable_2 : normalized_voltage;");
    let _ = writeln!(out, "    index_1 (\"1, 2\");");
    let _ = writeln!(out, "    index_2 (\"1, 2\");");
    let _ = writeln!(out, "  }}");
    for (name, shape) in [(RISE_NAME, &waveform.rise), (FALL_NAME, &waveform.fall)] {
        let shares: Vec<f64> = shape.points.iter().map(|point| point.0).collect();
        let rows: Vec<String> = slews
            .iter()
            .map(|slew| format!("\"{}\"", list(&shape.points.iter().map(|point| point.1 * slew * derate).collect::<Vec<_>>())))
            .collect();
        let _ = writeln!(out, "  normalized_driver_waveform (\"{TEMPLATE}\") {{");
        let _ = writeln!(out, "    driver_waveform_name : \"{name}\";");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", list(&shares));
        let _ = writeln!(out, "    values ( \\\n      {} );", rows.join(", \\\n      "));
        let _ = writeln!(out, "  }}");
    }
}

/// A named `normalized_driver_waveform` of a library: its slews, its shares and, row by slew, the
/// time of each share, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct NamedWaveform {
    pub name: String,
    pub slews: Vec<f64>,
    pub shares: Vec<f64>,
    pub times: Vec<Vec<f64>>,
}

fn numbers(text: &str, name: &str, line: usize) -> Result<Vec<f64>> {
    text.split(',').map(|word| number(word, name, line)).collect()
}

/// Every `normalized_driver_waveform` of a library. One without a name, a garbled or ragged
/// table, and two of one name fail.
pub fn read(library: &Group) -> Result<Vec<NamedWaveform>> {
    let mut found: Vec<NamedWaveform> = Vec::new();
    for group in library.children("normalized_driver_waveform") {
        let (name, _) = group.required("driver_waveform_name")?;
        let index = |attribute: &str| -> Result<Vec<f64>> {
            let (args, line) = group.complex_attribute(attribute)?.ok_or_else(|| anyhow!("{} has no {attribute}", group.describe()))?;
            let [text] = args else { bail!("line {line}: {attribute} of {} is not one list", group.describe()) };
            numbers(text, attribute, line)
        };
        let (slews, shares) = (index("index_1")?, index("index_2")?);
        let (rows, line) = group.complex_attribute("values")?.ok_or_else(|| anyhow!("{} has no values", group.describe()))?;
        let times = rows.iter().map(|row| numbers(row, "values", line)).collect::<Result<Vec<_>>>()?;
        ensure!(
            times.len() == slews.len() && times.iter().all(|row| row.len() == shares.len()),
            "line {line}: driver waveform {name} holds {} rows where its index needs {} of {}",
            times.len(),
            slews.len(),
            shares.len()
        );
        ensure!(!found.iter().any(|other| other.name == name), "driver waveform {name} is given twice");
        found.push(NamedWaveform { name: name.to_string(), slews, shares, times });
    }
    Ok(found)
}

/// The input edge of a library's pin at a slew (library time units), as a source takes it:
/// seconds from its start and share of the swing. A pin that names no driver waveform for that
/// edge is driven by the library's straight ramp; one that names a waveform the library lacks
/// fails, as does a slew outside its index or an edge that does not rise in time.
pub fn pin_edge(library: &Group, header: &Header, cell: &str, pin: &str, rising: bool, slew: f64) -> Result<Vec<(f64, f64)>> {
    let cell_group = library.children("cell").find(|group| group.name() == cell).with_context(|| format!("library {} has no cell {cell}", library.name()))?;
    let pin_group = cell_group.children("pin").find(|group| group.args.iter().any(|name| name == pin)).with_context(|| format!("cell {cell} has no pin {pin}"))?;
    let attribute = if rising { "driver_waveform_rise" } else { "driver_waveform_fall" };
    let slew_s = slew * header.time_unit_s;
    let Some((name, _)) = pin_group.simple_attribute(attribute)? else {
        let (lower, upper) = threshold_shares(header, rising);
        return Ok(EdgeShape::ramp(lower, upper)?.scaled(slew_s * header.slew_derate_from_library));
    };
    let waveforms = read(library)?;
    let waveform = waveforms.iter().find(|waveform| waveform.name == name).with_context(|| format!("{cell} {pin} names driver waveform {name}, which the library lacks"))?;
    let mut points = Vec::new();
    for (column, share) in waveform.shares.iter().enumerate() {
        let times: Vec<f64> = waveform.times.iter().map(|row| row[column]).collect();
        let time = interpolate_axis(&waveform.slews, &times, slew).with_context(|| format!("driver waveform {name} at slew {slew}"))?;
        points.push((time * header.time_unit_s, *share));
    }
    let start = points[0].0;
    let shape = EdgeShape::new(points.iter().map(|(time, share)| (*share, time - start)).collect())?;
    Ok(shape.points.iter().map(|(share, time)| (*time, *share)).collect())
}

/// The driver waveform that a library names `RISE_NAME` and `FALL_NAME`, as the shape that its
/// first row takes in units of that row's slew; none where the library names neither. A library
/// with one of them alone fails, as does one whose rows are not one shape scaled to their slews.
pub fn library_waveform(library: &Group, header: &Header) -> Result<Option<DriverWaveform>> {
    let named = read(library)?;
    let find = |name: &str| named.iter().find(|waveform| waveform.name == name);
    let (rise, fall) = match (find(RISE_NAME), find(FALL_NAME)) {
        (None, None) => return Ok(None),
        (Some(rise), Some(fall)) => (rise, fall),
        _ => bail!("library {} names one of {RISE_NAME} and {FALL_NAME} alone", library.name()),
    };
    let shape = |waveform: &NamedWaveform| -> Result<EdgeShape> {
        let unit = |row: usize| waveform.slews[row] * header.slew_derate_from_library;
        let first: Vec<f64> = waveform.times.first().with_context(|| format!("driver waveform {} has no row", waveform.name))?.iter().map(|time| time / unit(0)).collect();
        for (row, times) in waveform.times.iter().enumerate() {
            for (time, shaped) in times.iter().zip(&first) {
                ensure!((time / unit(row) - shaped).abs() <= 1e-3 * shaped.abs().max(1e-3), "driver waveform {} changes its shape at slew {}", waveform.name, waveform.slews[row]);
            }
        }
        EdgeShape::new(waveform.shares.iter().copied().zip(first).collect())
    };
    let waveform = DriverWaveform { rise: shape(rise)?, fall: shape(fall)? };
    waveform.check(header)?;
    Ok(Some(waveform))
}

/// The rising and the falling input edge of a pin, each as seconds from its start and share of
/// its swing.
#[derive(Debug, Clone, PartialEq)]
pub struct InputEdges {
    pub rise: Vec<(f64, f64)>,
    pub fall: Vec<(f64, f64)>,
}

impl InputEdges {
    /// The longer edge's time from its start to its end.
    pub fn length(&self) -> f64 {
        self.rise.last().map_or(0.0, |point| point.0).max(self.fall.last().map_or(0.0, |point| point.0))
    }

    /// A PWL voltage source on `node` that rises from 0 by the rising edge at `rise_start` and
    /// falls back by the falling edge at `fall_start` (seconds), swinging `vdd`. An edge that does
    /// not start at its start, end at the full swing or rise in time fails, as do edges that overlap.
    pub fn pwl(&self, name: &str, node: &str, vdd: f64, rise_start: f64, fall_start: f64) -> Result<String> {
        Ok(format!("{name} {node} 0 pwl({})", self.points(vdd, rise_start, fall_start)?))
    }

    fn check(&self) -> Result<()> {
        for edge in [&self.rise, &self.fall] {
            ensure!(edge.len() >= 2, "an input edge of {} points", edge.len());
            ensure!(edge[0] == (0.0, 0.0), "an input edge starts at {:?}, not at 0 s and 0 %", edge[0]);
            ensure!(edge.last().is_some_and(|point| point.1 == 1.0), "an input edge that does not end at the full swing");
            if let Some(pair) = edge.windows(2).find(|pair| !(pair[1].0 > pair[0].0) || pair[1].1 < pair[0].1) {
                bail!("an input edge goes from {:?} to {:?}", pair[0], pair[1]);
            }
        }
        Ok(())
    }

    /// The time and voltage pairs of one edge alone, from 0 s: the level before the edge until
    /// `start` (seconds), then the edge, swinging `vdd`.
    pub fn edge_points(&self, vdd: f64, start: f64, rising: bool) -> Result<String> {
        self.check()?;
        ensure!(start > 0.0, "an input edge that starts at {start} s");
        let before = if rising { 0.0 } else { vdd };
        let mut points = vec![format!("0 {before:.9e}")];
        points.extend(self.pairs(vdd, start, rising));
        Ok(points.join(" "))
    }

    /// Each point of one edge from `start` (seconds) as a time and voltage pair.
    fn pairs(&self, vdd: f64, start: f64, rising: bool) -> Vec<String> {
        let edge = if rising { &self.rise } else { &self.fall };
        edge.iter()
            .map(|(time, share)| format!("{:.9e} {:.9e}", start + time, (if rising { *share } else { 1.0 - share }) * vdd))
            .collect()
    }

    /// The time and voltage pairs of `pwl`, from 0 s, as ngspice's `alter` of a PWL source takes them.
    pub fn points(&self, vdd: f64, rise_start: f64, fall_start: f64) -> Result<String> {
        self.check()?;
        let rise_end = rise_start + self.rise.last().map_or(0.0, |point| point.0);
        ensure!(rise_start > 0.0 && fall_start > rise_end, "a falling edge at {fall_start} s inside a rising one from {rise_start} s to {rise_end} s");
        let mut points = vec!["0 0".to_string()];
        points.extend(self.pairs(vdd, rise_start, true));
        points.extend(self.pairs(vdd, fall_start, false));
        Ok(points.join(" "))
    }
}

/// Both input edges of a pin at a slew, as `pin_edge` gives each.
pub fn pin_edges(library: &Group, header: &Header, cell: &str, pin: &str, slew: f64) -> Result<InputEdges> {
    Ok(InputEdges { rise: pin_edge(library, header, cell, pin, true, slew)?, fall: pin_edge(library, header, cell, pin, false, slew)? })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn header() -> Header {
        let text = std::fs::read_to_string("tests/cases/liberty/made_up_cell.lib").unwrap();
        crate::liberty::read::header(&crate::liberty::read::parse(&text).unwrap()).unwrap()
    }

    // a rising edge of eleven points whose 10 to 90 % time is one unit, and a falling one whose
    // 15 to 85 % time is one unit, as the made-up library's thresholds ask
    fn waveform() -> DriverWaveform {
        let shares = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0];
        let rise_times = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.1, 2.0];
        let fall_times = [0.0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.25, 2.5];
        let shape = |times: [f64; 11]| EdgeShape::new(shares.iter().copied().zip(times).collect()).unwrap();
        DriverWaveform { rise: shape(rise_times), fall: shape(fall_times) }
    }

    #[test]
    fn one_edge_alone_holds_its_first_rail_until_it_starts() {
        let edges = InputEdges { rise: vec![(0.0, 0.0), (1e-11, 0.5), (3e-11, 1.0)], fall: vec![(0.0, 0.0), (2e-11, 0.25), (3e-11, 1.0)] };
        assert_eq!(edges.edge_points(2.0, 1e-10, true).unwrap(), "0 0.000000000e0 1.000000000e-10 0.000000000e0 1.100000000e-10 1.000000000e0 1.300000000e-10 2.000000000e0");
        assert_eq!(edges.edge_points(2.0, 1e-10, false).unwrap(), "0 2.000000000e0 1.000000000e-10 2.000000000e0 1.200000000e-10 1.500000000e0 1.300000000e-10 0.000000000e0");
        assert!(edges.edge_points(2.0, 0.0, true).is_err());
        let short = InputEdges { fall: vec![(0.0, 0.0), (3e-11, 0.9)], ..edges };
        assert!(short.edge_points(2.0, 1e-10, true).is_err());
    }

    #[test]
    fn thresholds_of_each_edge_are_one_slew_apart() {
        let header = header();
        assert_eq!(threshold_shares(&header, true), (0.1, 0.9));
        let (lower, upper) = threshold_shares(&header, false);
        assert!((lower - 0.15).abs() < 1e-12 && (upper - 0.85).abs() < 1e-12);
        assert!(waveform().check(&header).is_ok());
        let mut slow = waveform();
        slow.rise.points[9].1 = 1.2;
        assert!(slow.check(&header).is_err());
        let swapped = DriverWaveform { rise: waveform().fall, fall: waveform().rise };
        assert!(swapped.check(&header).is_err());
        // one slew within 0.1 %, just inside and just past on either side
        for (time, passes) in [(1.1009, true), (1.1011, false), (1.0991, true), (1.0989, false)] {
            let mut near = waveform();
            near.rise.points[9].1 = time;
            assert_eq!(near.check(&header).is_ok(), passes, "{time}");
        }
    }

    #[test]
    fn a_garbled_or_non_monotonic_edge_fails() {
        let points = waveform().rise.points;
        assert!(EdgeShape::new(points[..10].to_vec()).is_err());
        let mut late_start = points.clone();
        late_start[0].1 = 0.01;
        assert!(EdgeShape::new(late_start).is_err());
        let mut back = points.clone();
        back[5].1 = 0.35;
        assert!(EdgeShape::new(back).is_err());
        let mut flat = points.clone();
        flat[5].0 = 0.4;
        assert!(EdgeShape::new(flat).is_err());
        let mut endless = points.clone();
        endless[10].1 = f64::INFINITY;
        assert!(EdgeShape::new(endless).is_err());
    }

    #[test]
    fn a_ramp_by_hand() {
        // 20 to 80 % in one unit: the whole swing in 1 / 0.6 units, 50 % at 0.8333
        let ramp = EdgeShape::ramp(0.2, 0.8).unwrap();
        assert!((ramp.length() - 1.0 / 0.6).abs() < 1e-12);
        assert!((ramp.time_at(0.5).unwrap() - 0.5 / 0.6).abs() < 1e-12);
        assert!((ramp.time_at(0.8).unwrap() - ramp.time_at(0.2).unwrap() - 1.0).abs() < 1e-12);
        assert!(EdgeShape::ramp(0.8, 0.2).is_err());
    }

    #[test]
    fn written_waveform_is_read_back_at_any_slew() {
        let header = header();
        let mut text = String::from("library (demo) {\n");
        write(&mut text, &waveform(), &[0.01, 0.1, 1.0], 0.5);
        text.push_str("  cell (c) {\n    pin (A) {\n      driver_waveform_rise : \"sard_rise\";\n      driver_waveform_fall : \"sard_fall\";\n    }\n  }\n}\n");
        let library = crate::liberty::read::parse(&text).unwrap();
        let named = read(&library).unwrap();
        assert_eq!(named.len(), 2);
        assert_eq!(named[0].times[2][10], 1.0);
        // off the index, in its last interval: 0.4 ps, 0.2 ps between thresholds at derate 0.5
        let edge = pin_edge(&library, &header, "c", "A", true, 0.4).unwrap();
        assert_eq!(edge.len(), 11);
        assert!((edge[9].0 - edge[1].0 - 0.2e-12).abs() < 1e-21, "{edge:?}");
        assert!((edge[10].0 - 0.4e-12).abs() < 1e-21);
        let falling = pin_edge(&library, &header, "c", "A", false, 0.4).unwrap();
        assert!((falling[10].0 - 0.5e-12).abs() < 1e-21);
        assert!(pin_edge(&library, &header, "c", "A", true, 1.5).is_err());
        assert!(pin_edge(&library, &header, "c", "B", true, 0.4).is_err());
    }

    #[test]
    fn a_pin_without_a_waveform_takes_the_ramp_and_a_missing_name_fails() {
        let header = header();
        let library = crate::liberty::read::parse("library (demo) {\n  cell (c) {\n    pin (A) {\n    }\n    pin (B) {\n      driver_waveform_rise : \"lost\";\n    }\n  }\n}\n").unwrap();
        let edge = pin_edge(&library, &header, "c", "A", true, 0.1).unwrap();
        // 10 to 90 % in 0.1 ps at derate 0.5: the whole swing in 0.0625 ps
        assert!((edge.last().unwrap().0 - 0.0625e-12).abs() < 1e-21);
        assert!(pin_edge(&library, &header, "c", "B", true, 0.1).is_err());
    }

    #[test]
    fn committed_waveforms_take_one_slew_between_thresholds_at_every_index() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let library = crate::liberty::read::read_file(&root.join("lib/sard_tt_025C_1v80.lib")).unwrap();
        let header = crate::liberty::read::header(&library).unwrap();
        let named = read(&library).unwrap();
        assert_eq!(named.iter().map(|waveform| waveform.name.as_str()).collect::<Vec<_>>(), [RISE_NAME, FALL_NAME]);
        for waveform in &named {
            assert!(waveform.shares.len() >= LEAST_POINTS);
            let (lower, upper) = threshold_shares(&header, waveform.name == RISE_NAME);
            let at = |row: &[f64], share: f64| interpolate_axis(&waveform.shares, row, share).unwrap();
            for (slew, row) in waveform.slews.iter().zip(&waveform.times) {
                let between = at(row, upper) - at(row, lower);
                assert!((between - slew * header.slew_derate_from_library).abs() <= 1e-3 * slew, "{} at {slew}: {between}", waveform.name);
            }
        }
    }

    #[test]
    fn the_waveform_of_a_library_is_read_back_as_its_shape() {
        let header = header();
        let mut text = String::from("library (demo) {\n");
        write(&mut text, &waveform(), &[0.01, 0.1, 1.0], header.slew_derate_from_library);
        text.push_str("}\n");
        let back = library_waveform(&crate::liberty::read::parse(&text).unwrap(), &header).unwrap().unwrap();
        for (read, written) in back.rise.points.iter().zip(&waveform().rise.points) {
            assert!((read.0 - written.0).abs() < 1e-12 && (read.1 - written.1).abs() < 1e-6, "{read:?} {written:?}");
        }
        assert!(library_waveform(&crate::liberty::read::parse("library (demo) {\n}\n").unwrap(), &header).unwrap().is_none());
        // one edge alone, and a row of another shape
        let alone = text.replacen(FALL_NAME, "other", 1);
        assert!(library_waveform(&crate::liberty::read::parse(&alone).unwrap(), &header).is_err());
        let bent = text.replacen("0.0050000, ", "0.0060000, ", 1);
        assert!(library_waveform(&crate::liberty::read::parse(&bent).unwrap(), &header).is_err());
        // a row may leave the shape of the first by 0.1 %, in either direction
        assert_eq!(text.matches("0.2500000").count(), 1);
        for (value, passes) in [("0.2502250", true), ("0.2502750", false), ("0.2497750", true), ("0.2497250", false)] {
            let near = text.replace("0.2500000", value);
            assert_eq!(library_waveform(&crate::liberty::read::parse(&near).unwrap(), &header).is_ok(), passes, "{value}");
        }
    }

    #[test]
    fn a_garbled_table_fails() {
        let mut text = String::from("library (demo) {\n");
        write(&mut text, &waveform(), &[0.01, 0.1], 1.0);
        text.push_str("}\n");
        let ragged = text.replacen("0.0000000, ", "", 1);
        assert!(read(&crate::liberty::read::parse(&ragged).unwrap()).is_err());
        let twice = text.replace(FALL_NAME, RISE_NAME);
        assert!(read(&crate::liberty::read::parse(&twice).unwrap()).is_err());
        let garbled = text.replacen("0.0100000", "0.01x", 1);
        assert!(read(&crate::liberty::read::parse(&garbled).unwrap()).is_err());
    }
}
