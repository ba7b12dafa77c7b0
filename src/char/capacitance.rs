use super::arcs::{ArcJob, edge_levels, side_sources, source_points};
use super::{Bench, CellSetup, Edge, INPUT_DELAY_S, Source, num};
use crate::function::SideState;
use crate::liberty::table::interpolate_axis;
use crate::liberty::waveform::threshold_shares;
use crate::runner::Job;
use crate::template::{self, Values};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

// Both measures take the charge drawn over the same part of the input's swing, so they differ
// only by the shape of the input waveform, and must agree within 25 %.
pub const CROSS_CHECK_RATIO: f64 = 1.25;
// The current equals the bench's charge over the time of its window, so the window takes about
// that time.
const CROSS_CHECK_WINDOW: f64 = 4.0;
// share of the swing inside each rail at which the current bench times a whole swing
const RAIL_SHARE: f64 = 0.001;
/// Lumped loads of the matched-pair bench, as shares of the pin's capacitance over its charge
/// window; the pin's own arrival must lie between the first and the last.
pub(super) const PAIR_SHARES: [f64; 4] = [0.6, 0.8, 1.0, 1.2];
// The pairs' run lasts as long as its longest bench needs: the input edge and this many times the
// centre point's delay and transition. Its step is this share of the run, and ngspice takes
// shorter ones where the nodes move: the copies share its time points, so the step moves their
// arrivals and the pin's together.
const PAIR_RUN: f64 = 3.0;
const PAIR_STEP: f64 = 1.0 / 100.0;

/// The stretch of an input edge over which a pin's capacitance is taken: seconds from the start
/// of the edge, and shares of the swing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub(super) struct ChargeWindow {
    pub start_s: f64,
    pub end_s: f64,
    pub from_share: f64,
    pub to_share: f64,
}

impl ChargeWindow {
    /// The whole swing of a straight ramp that takes `ramp` seconds from rail to rail.
    pub fn whole(ramp: f64) -> ChargeWindow {
        ChargeWindow { start_s: 0.0, end_s: ramp, from_share: 0.0, to_share: 1.0 }
    }

    pub fn time(&self) -> f64 {
        self.end_s - self.start_s
    }

    pub fn swing(&self, vdd: f64) -> f64 {
        (self.to_share - self.from_share) * vdd
    }
}

/// The times at which an edge (seconds, share of the swing) reaches two shares of its swing.
fn window_on(edge: &[(f64, f64)], from_share: f64, to_share: f64) -> Result<ChargeWindow> {
    let shares: Vec<f64> = edge.iter().map(|point| point.1).collect();
    let times: Vec<f64> = edge.iter().map(|point| point.0).collect();
    let (first, last) = (shares.first().copied().unwrap_or(f64::NAN), shares.last().copied().unwrap_or(f64::NAN));
    if !(first <= from_share && from_share < to_share && to_share <= last) {
        bail!("a charge window from {from_share} to {to_share} of the swing lies outside an edge from {first} to {last}");
    }
    Ok(ChargeWindow {
        start_s: interpolate_axis(&shares, &times, from_share)?,
        end_s: interpolate_axis(&shares, &times, to_share)?,
        from_share,
        to_share,
    })
}

impl<'a> Bench<'a> {

    /// The part of an input edge at slew index `i` over which the pin's capacitance is taken. The
    /// ramp library takes the whole swing. The product library takes the swing between the slew
    /// thresholds: an input that switches its cell draws much of its charge late in its edge,
    /// through the gate to drain capacitance of the moving output, where its driver's delay no
    /// longer sees it and its driver's transition sees only part of it.
    pub(super) fn charge_window(&self, cell: &CellSetup, i: usize, edge: Edge, source: Source) -> Result<ChargeWindow> {
        let points = self.input_edge(cell, i, edge, source)?;
        let (from_share, to_share) = match source {
            Source::Ramp => (0.0, 1.0),
            Source::Waveform => threshold_shares(self.header, edge == Edge::Rise),
        };
        window_on(&points, from_share, to_share)
    }

    /// Charge over swing of one input, both edges, at the centre slew, with the other inputs held.
    pub(super) fn charge_job(&self, cell: &CellSetup, pin: &str, state: &SideState, label: &str) -> Result<(Job, [f64; 2])> {
        let edge_stanza = template::load(self.templates, "spice/pin_charge_edge.sp")?;
        let slew_index = cell.axes.slews.len() / 2;
        let mut edges = Vec::new();
        let mut ramps = [0.0; 2];
        for (index, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            let ramp = self.input_ramp(cell, slew_index, edge)?;
            ramps[index] = ramp;
            let (from, to) = edge_levels(edge, self.corner.vdd);
            edges.push(template::render(
                &edge_stanza,
                &Values::from([
                    ("edge", edge.word().to_string()),
                    ("v_from", num(from)),
                    ("v_to", num(to)),
                    ("delay", num(INPUT_DELAY_S)),
                    ("ramp", num(ramp)),
                    ("swing_end", num(INPUT_DELAY_S + ramp)),
                    ("step", num(ramp / 200.0)),
                    ("stop", num(INPUT_DELAY_S + 3.0 * ramp)),
                ]),
            )?);
        }
        let mut values = self.header_values(cell)?;
        values.insert("pin", pin.to_string());
        values.insert("state", state.label());
        values.insert("sides", side_sources(state, self.corner.vdd));
        values.insert("edges", edges.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/pin_charge.sp")?, &values)?;
        let name = format!("{}/{pin}/rise+fall/{}/{label}", cell.name, state.label());
        Ok((Job { name, deck, measures: vec!["q_rise".into(), "q_fall".into()] }, ramps))
    }

    /// A second measure of pin capacitance: a constant current charges the input through its
    /// charge window, with the same side state and load as the centre point of the arc bench, or
    /// with no load where the bench holds every driver off. Each segment is an input edge with its
    /// current (A) and the window of its own bench; all share one deck.
    pub(super) fn capacitance_job(&self, cell: &CellSetup, segments: &[(&ArcJob, f64, ChargeWindow)], loaded: bool) -> Result<Job> {
        let Some((first, _, _)) = segments.first() else { bail!("a capacitance deck needs at least one input edge") };
        if segments.iter().any(|(arc, _, _)| arc.input != first.input || arc.state != first.state) {
            bail!("segments of one capacitance deck must share input and side state");
        }
        let cell = &cell.for_output(&first.output);
        let vdd = self.corner.vdd;
        let mut values = self.arc_values(cell, first)?;
        let stanza = template::load(self.templates, "spice/capacitance_edge.sp")?;
        let mut edges = Vec::new();
        let mut measures = Vec::new();
        for (arc, current, window) in segments {
            // a constant current never quite reaches the rail, so a whole swing is timed just inside it
            let from = window.from_share.max(RAIL_SHARE);
            let to = window.to_share.min(1.0 - RAIL_SHARE);
            let (v_from, signed, start, end) = match arc.input_edge {
                Edge::Rise => (0.0, *current, from * vdd, to * vdd),
                Edge::Fall => (vdd, -*current, (1.0 - from) * vdd, (1.0 - to) * vdd),
            };
            let edge = arc.input_edge.word().to_string();
            edges.push(template::render(
                &stanza,
                &Values::from([
                    ("edge", edge.clone()),
                    ("input", arc.input.clone()),
                    ("v_from", num(v_from)),
                    ("delay", num(INPUT_DELAY_S)),
                    ("delay_end", num(INPUT_DELAY_S + 1e-12)),
                    ("current", num(signed)),
                    ("step", num(window.time() / 500.0)),
                    ("stop", num(INPUT_DELAY_S + CROSS_CHECK_WINDOW * window.time())),
                    ("level_start", num(start)),
                    ("level_end", num(end)),
                ]),
            )?);
            measures.push(format!("cap_{edge}_start"));
            measures.push(format!("cap_{edge}_end"));
        }
        let words: Vec<&str> = segments.iter().map(|(arc, _, _)| arc.input_edge.word()).collect();
        // An output with its driver off leaks a few pA, which 1 Gohm of bias would turn into
        // millivolts at the start of the swing, so it gets 10 Mohm.
        let (load, bias) = if loaded {
            let farads = cell.bench_load(&first.output, cell.axes.loads.len() / 2, self.header.capacitance_unit_f)?;
            (format!("cload {} 0 {}", first.output, num(farads)), "1g")
        } else {
            ("* no load, every three-state driver is off".to_string(), "10meg")
        };
        values.insert("bias", bias.to_string());
        values.remove("output");
        values.insert("edge", words.join(" and "));
        values.insert("load", load);
        values.insert("edges", edges.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/capacitance.sp")?, &values)?;
        let name = format!("{}/{}/{}/{}/capacitance", cell.name, first.input, words.join("+"), first.state.label());
        Ok(Job { name, deck, measures })
    }

    /// The matched-pair benches of one input edge of a cell, in one deck. In each bench the
    /// generator, driven by this bench's source at the centre slew, drives one pin in its side
    /// state, and the pin's cell drives the centre load of the arc's output. Beside them, copies of
    /// the generator each drive a lumped load, a share of the pin's `window_farads` (F), whose
    /// voltage a controlled source gives a copy of the cell. Each bench measures when the pin and
    /// each lumped load reach the input threshold, and when the cell's output and each copy's
    /// reach the output threshold. Each bench is an arc, its capacitance over its charge window
    /// and an estimate of its delay (s); each bench's nets are its own, and only the supplies are
    /// shared. It returns the job and each bench's loads.
    pub(super) fn pair_job(&self, cell: &CellSetup, benches: &[(&ArcJob, f64, f64)]) -> Result<(Job, Vec<Vec<f64>>)> {
        let generator = self.generator.context("the matched-pair bench has no generator cell")?;
        let ([generator_input], [generator_output]) = (&generator.inputs[..], &generator.outputs[..]) else {
            bail!("the matched-pair bench takes a generator of one input and one output, not {}", generator.name);
        };
        let Some((first, _, _)) = benches.first() else { bail!("a pair deck needs at least one bench") };
        if benches.iter().any(|(arc, _, _)| arc.input_edge != first.input_edge) {
            bail!("the benches of one pair deck must share their input edge");
        }
        let vdd = self.corner.vdd;
        let bench_stanza = template::load(self.templates, "spice/pin_pair_bench.sp")?;
        let copy_stanza = template::load(self.templates, "spice/pin_pair_copy.sp")?;
        let mut rendered = Vec::new();
        let mut loads = Vec::new();
        let mut measures = Vec::new();
        let mut lines = Vec::new();
        let mut stop: f64 = 0.0;
        for (b, (arc, window_farads, estimate_s)) in benches.iter().enumerate() {
            if !(*window_farads > 0.0 && *estimate_s > 0.0) {
                bail!("a matched pair needs a positive capacitance and delay estimate, not {window_farads:e} F and {estimate_s:e} s");
            }
            let cell = &cell.for_output(&arc.output);
            let centre = cell.axes.slews.len() / 2;
            // the generator inverts, so its input takes the other edge
            let edge = self.input_edge(cell, centre, arc.input_edge.opposite(), self.source)?;
            let length = edge.last().map_or(0.0, |point| point.0);
            stop = stop.max(INPUT_DELAY_S + length + PAIR_RUN * estimate_s);
            let (from, to) = edge_levels(arc.input_edge.opposite(), vdd);
            let load = cell.bench_load(&arc.output, cell.axes.loads.len() / 2, self.header.capacitance_unit_f)?;
            let (output_level, _, _) = self.output_levels(arc.output_edge);
            let net = |port: &str| format!("p{b}_{port}");
            let generator_in = net("generator_in");
            let generator_ports = |node: &str| -> String {
                let renamed = generator.ports.iter().map(|port| match port {
                    port if port == generator_input => generator_in.clone(),
                    port if port == generator_output => node.to_string(),
                    port => port.clone(),
                });
                renamed.collect::<Vec<_>>().join(" ")
            };
            let signal = |port: &String| cell.inputs.contains(port) || cell.outputs.contains(port) || cell.idle_outputs.contains(port);
            // a copy has its own pin and outputs, and shares the bench's side inputs
            let ports = |copy: Option<usize>| -> String {
                let renamed = cell.ports.iter().map(|port| match copy {
                    Some(k) if *port == arc.input || cell.outputs.contains(port) || cell.idle_outputs.contains(port) => format!("p{b}_{k}_{port}"),
                    _ if signal(port) => net(port),
                    _ => port.clone(),
                });
                renamed.collect::<Vec<_>>().join(" ")
            };
            let measure = |name: String, node: String| format!("meas tran {name} when v({node})={} {}=1", num(output_level), arc.output_edge.word());
            let at_pin = |name: String, node: String| format!("meas tran {name} when v({node})={} {}=1", num(self.input_level(arc.input_edge)), arc.input_edge.word());
            measures.push(format!("p{b}_arrival"));
            lines.push(measure(format!("p{b}_arrival"), net(&arc.output)));
            let mut pin_lines = vec![at_pin(format!("p{b}_pin_arrival"), net(&arc.input))];
            let mut pin_measures = vec![format!("p{b}_pin_arrival")];
            let mut copies = Vec::new();
            let mut farads = Vec::new();
            for (k, share) in PAIR_SHARES.iter().enumerate() {
                let node = format!("p{b}_lumped_{k}");
                copies.push(template::render(
                    &copy_stanza,
                    &Values::from([
                        ("b", b.to_string()),
                        ("k", k.to_string()),
                        ("farads", num(share * window_farads)),
                        ("generator_ports", generator_ports(&node)),
                        ("generator", generator.name.clone()),
                        ("node", node.clone()),
                        ("pin_copy", format!("p{b}_{k}_{}", arc.input)),
                        ("ports", ports(Some(k))),
                        ("cell", cell.name.clone()),
                        ("output_copy", format!("p{b}_{k}_{}", arc.output)),
                        ("load", num(load)),
                    ]),
                )?);
                measures.push(format!("p{b}_arrival_{k}"));
                lines.push(measure(format!("p{b}_arrival_{k}"), format!("p{b}_{k}_{}", arc.output)));
                pin_measures.push(format!("p{b}_pin_arrival_{k}"));
                pin_lines.push(at_pin(format!("p{b}_pin_arrival_{k}"), node.clone()));
                farads.push(share * window_farads);
            }
            measures.extend(pin_measures);
            lines.extend(pin_lines);
            let sides = arc.state.levels.iter().map(|(pin, high)| format!("v_{b}_{} {} 0 {}", pin.to_lowercase(), net(pin), num(if *high { vdd } else { 0.0 })));
            rendered.push(template::render(
                &bench_stanza,
                &Values::from([
                    ("b", b.to_string()),
                    ("pin", arc.input.clone()),
                    ("edge", arc.input_edge.word().to_string()),
                    ("state", arc.state.label()),
                    ("sides", sides.collect::<Vec<_>>().join("\n")),
                    ("generator_in", generator_in.clone()),
                    ("source_points", source_points(&edge, from, to)),
                    ("generator_ports", generator_ports(&net(&arc.input))),
                    ("generator", generator.name.clone()),
                    ("ports", ports(None)),
                    ("cell", cell.name.clone()),
                    ("output", net(&arc.output)),
                    ("load", num(load)),
                    ("copies", copies.join("\n")),
                ]),
            )?);
            loads.push(farads);
        }
        let mut values = self.header_values(cell)?;
        values.remove("ports");
        values.insert("edge", first.input_edge.word().to_string());
        values.insert("generator", generator.name.clone());
        values.insert(
            "generator_netlist",
            if generator.netlist == cell.netlist { format!("* {} is the cell itself", generator.name) } else { format!(".include \"{}\"", generator.netlist.display()) },
        );
        values.insert("benches", rendered.join("\n"));
        values.insert("step", num(stop * PAIR_STEP));
        values.insert("stop", num(stop));
        values.insert("measures", lines.join("\n"));
        let deck = template::render(&template::load(self.templates, "spice/pin_pair.sp")?, &values)?;
        let name = format!("{}/{}/pair", cell.name, first.input_edge.word());
        Ok((Job { name, deck, measures }, loads))
    }
}

/// The lumped capacitance whose copy reaches the output threshold when the pin itself does,
/// interpolated between the two copies around the pin's arrival. Each copy is its capacitance (F)
/// and arrival (s). Arrivals must rise with capacitance, and the pin's must lie between the
/// first and the last copy's: no capacitance is extrapolated.
pub fn matched_capacitance(arrival: f64, copies: &[(f64, f64)]) -> Result<f64> {
    if copies.len() < 2 {
        bail!("a matched pair needs at least two lumped copies, not {}", copies.len());
    }
    let farads: Vec<f64> = copies.iter().map(|copy| copy.0).collect();
    let arrivals: Vec<f64> = copies.iter().map(|copy| copy.1).collect();
    if let Some(pair) = copies.windows(2).find(|pair| !(pair[1].0 > pair[0].0 && pair[1].1 > pair[0].1)) {
        bail!(
            "the copies' arrival goes from {:e} s at {:e} F to {:e} s at {:e} F, and must rise with the lumped load",
            pair[0].1, pair[0].0, pair[1].1, pair[1].0
        );
    }
    let (first, last) = (arrivals[0], arrivals[arrivals.len() - 1]);
    if !(first <= arrival && arrival <= last) {
        bail!("the pin's arrival {arrival:e} s lies outside its copies' {first:e} to {last:e} s, and no capacitance is extrapolated");
    }
    interpolate_axis(&arrivals, &farads, arrival)

}

/// A pin's capacitance by matched pair: the lumped load whose copy reaches the input threshold at
/// the pin when the pin itself does, which gives the pin's driver its delay, and the one whose
/// copy of the cell reaches the output threshold when the pin's cell does, which gives the cell
/// its delay from the pin's edge (F each).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PairMatch {
    pub at_pin: f64,
    pub at_output: f64,
}

impl PairMatch {
    /// Bench `b` of a pair job's measurements, on its copies' loads (F).
    pub fn of_bench(values: &crate::runner::Measurements, b: usize, loads: &[f64]) -> Result<PairMatch> {
        let copies = |prefix: &str| -> Result<Vec<(f64, f64)>> {
            loads
                .iter()
                .enumerate()
                .map(|(k, &farads)| {
                    let name = format!("p{b}_{prefix}_{k}");
                    values.get(&name).map(|&arrival| (farads, arrival)).with_context(|| format!("the pair job has no measure {name}"))
                })
                .collect()
        };
        let own = |name: String| values.get(&name).copied().with_context(|| format!("the pair job has no measure {name}"));
        let at_pin = matched_capacitance(own(format!("p{b}_pin_arrival"))?, &copies("pin_arrival")?).context("at the pin")?;
        let at_output = matched_capacitance(own(format!("p{b}_arrival"))?, &copies("arrival")?).context("at the cell's output")?;
        Ok(PairMatch { at_pin, at_output })
    }

    /// The larger of the two, so that neither the driver's delay nor the cell's comes out short:
    /// the load errs on the slow side.
    pub fn chosen(&self) -> f64 {
        self.at_pin.max(self.at_output)
    }
}

/// For each pin and input edge, the arc whose capacitance is largest, and that capacitance. Each
/// entry is an arc's pin, edge and capacitance, or none for an arc that is not measured; ties keep
/// the first. A capacitance that is not positive fails.
pub fn largest_per_pin(arcs: &[Option<(String, Edge, f64)>]) -> Result<BTreeMap<(String, Edge), (usize, f64)>> {
    let mut largest: BTreeMap<(String, Edge), (usize, f64)> = BTreeMap::new();
    for (index, (pin, edge, farads)) in arcs.iter().enumerate().filter_map(|(index, arc)| arc.as_ref().map(|arc| (index, arc))) {
        if !(*farads > 0.0 && farads.is_finite()) {
            bail!("pin {pin} {} capacitance {farads:e} F is not positive", edge.word());
        }
        let entry = largest.entry((pin.clone(), *edge)).or_insert((index, *farads));
        if *farads > entry.1 {
            *entry = (index, *farads);
        }
    }
    Ok(largest)
}

/// Pin capacitance by charge over swing against the constant-current figure.
pub fn capacitance_agrees(charge_farads: f64, current_farads: f64) -> Result<()> {
    if !(charge_farads > 0.0 && current_farads > 0.0) {
        bail!("pin capacitance must be positive (charge {charge_farads:e} F, current bench {current_farads:e} F)");
    }
    let ratio = charge_farads / current_farads;
    if ratio > CROSS_CHECK_RATIO || ratio < 1.0 / CROSS_CHECK_RATIO {
        bail!(
            "pin capacitance {:.3} fF by charge over swing and {:.3} fF by constant current differ by a factor {ratio:.3}",
            charge_farads * 1e15,
            current_farads * 1e15
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::testing::{demo_arc, demo_cell, kit_header, typical};
    use crate::function::SideState;
    use std::path::Path;

    #[test]
    fn capacitance_cross_check_limits_in_both_orders() {
        assert!(capacitance_agrees(24.2e-15, 21.5e-15).is_ok());
        assert!(capacitance_agrees(21.5e-15, 24.2e-15).is_ok());
        assert!(capacitance_agrees(12.6e-15, 10.0e-15).is_err());
        assert!(capacitance_agrees(10.0e-15, 12.6e-15).is_err());
        assert!(capacitance_agrees(12.4e-15, 10.0e-15).is_ok());
        assert!(capacitance_agrees(48.4e-15, 24.2e-15).is_err());
        assert!(capacitance_agrees(0.0, 24.2e-15).is_err());
        assert!(capacitance_agrees(f64::NAN, 24.2e-15).is_err());
    }

    #[test]
    fn charge_window_lies_where_the_edge_crosses_its_shares() {
        // an edge slow in its first half: 0.5 of the swing at 2 ps, 1 at 3 ps
        let edge = [(0.0, 0.0), (2e-12, 0.5), (3e-12, 1.0)];
        let window = window_on(&edge, 0.2, 0.8).unwrap();
        assert!((window.start_s - 0.8e-12).abs() < 1e-24 && (window.end_s - 2.6e-12).abs() < 1e-24, "{window:?}");
        assert!((window.time() - 1.8e-12).abs() < 1e-24);
        assert!((window.swing(1.8) - 1.08).abs() < 1e-12);
        let whole = window_on(&edge, 0.0, 1.0).unwrap();
        assert_eq!((whole.start_s, whole.end_s), (0.0, 3e-12));
        assert_eq!(whole, ChargeWindow::whole(3e-12));

        // shares outside the edge, reversed or not a number, and an edge of no points
        assert!(window_on(&edge, 0.2, 1.01).is_err());
        assert!(window_on(&edge, -0.01, 0.8).is_err());
        assert!(window_on(&edge, 0.8, 0.2).is_err());
        assert!(window_on(&edge, f64::NAN, 0.8).is_err());
        assert!(window_on(&[], 0.2, 0.8).is_err());
    }

    #[test]
    fn capacitance_deck_holds_both_edges() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let cell = demo_cell(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A", "B"]);
        let rising = demo_arc(vec![]);
        let falling = ArcJob { input_edge: Edge::Fall, output_edge: Edge::Rise, ..rising.clone() };
        let job = bench.capacitance_job(&cell, &[(&rising, 2e-4, ChargeWindow::whole(1e-10)), (&falling, 1e-4, ChargeWindow::whole(1e-10))], true).unwrap();
        let deck = &job.deck;

        // a falling input is discharged by a negative current from the upper rail
        assert!(deck.contains("alter @iin[pwl] = [ 0 0 2.000000000e-11 0 2.100000000e-11 2.000000000e-4 ]"), "{deck}");
        assert!(deck.contains("alter vbias = 1.800000000e0\nalter @iin[pwl] = [ 0 0 2.000000000e-11 0 2.100000000e-11 -1.000000000e-4 ]"), "{deck}");
        assert!(deck.contains("meas tran cap_fall_end when v(A)=1.800000000e-3 fall=1"), "{deck}");
        assert!(deck.contains("cload Y 0 1.000000000e-14"), "{deck}");
        assert_eq!(job.measures, ["cap_rise_start", "cap_rise_end", "cap_fall_start", "cap_fall_end"]);

        // a window between the slew thresholds is timed at them, the falling one from the upper
        let window = ChargeWindow { start_s: 0.3e-10, end_s: 1.2e-10, from_share: 0.2, to_share: 0.8 };
        let job = bench.capacitance_job(&cell, &[(&rising, 2e-4, window), (&falling, 1e-4, window)], true).unwrap();
        assert!(job.deck.contains("tran 1.800000000e-13 3.800000000e-10"), "{}", job.deck);
        assert!(job.deck.contains("meas tran cap_rise_start when v(A)=3.600000000e-1 rise=1"), "{}", job.deck);
        assert!(job.deck.contains("meas tran cap_rise_end when v(A)=1.440000000e0 rise=1"), "{}", job.deck);
        assert!(job.deck.contains("meas tran cap_fall_start when v(A)=1.440000000e0 fall=1"), "{}", job.deck);
        assert!(job.deck.contains("meas tran cap_fall_end when v(A)=3.600000000e-1 fall=1"), "{}", job.deck);

        let other_state = ArcJob { state: SideState { levels: vec![("B".into(), false)] }, ..falling };
        assert!(bench.capacitance_job(&cell, &[(&rising, 2e-4, ChargeWindow::whole(1e-10)), (&other_state, 1e-4, ChargeWindow::whole(1e-10))], true).is_err());
        assert!(bench.capacitance_job(&cell, &[], true).is_err());
    }

    #[test]
    fn matched_capacitance_by_hand() {
        // copies at 10, 12 and 14 fF reach the threshold at 100, 110 and 130 ps
        let copies = [(10e-15, 100e-12), (12e-15, 110e-12), (14e-15, 130e-12)];
        // 105 ps lies half way into the first interval, 125 ps three quarters into the last
        assert!((matched_capacitance(105e-12, &copies).unwrap() - 11e-15).abs() < 1e-21);
        assert!((matched_capacitance(125e-12, &copies).unwrap() - 13.5e-15).abs() < 1e-21);
        assert!((matched_capacitance(100e-12, &copies).unwrap() - 10e-15).abs() < 1e-21);
        assert!((matched_capacitance(130e-12, &copies).unwrap() - 14e-15).abs() < 1e-21);

        // just past either end, not a number, arrivals that stand still or fall, loads out of
        // order, and a single copy
        assert!(matched_capacitance(99.9e-12, &copies).is_err());
        assert!(matched_capacitance(130.1e-12, &copies).is_err());
        assert!(matched_capacitance(f64::NAN, &copies).is_err());
        assert!(matched_capacitance(115e-12, &[(10e-15, 100e-12), (12e-15, 100e-12), (14e-15, 130e-12)]).is_err());
        assert!(matched_capacitance(115e-12, &[(10e-15, 110e-12), (12e-15, 100e-12), (14e-15, 130e-12)]).is_err());
        assert!(matched_capacitance(105e-12, &[(12e-15, 100e-12), (10e-15, 110e-12)]).is_err());
        assert!(matched_capacitance(100e-12, &[(10e-15, 100e-12)]).is_err());
    }

    #[test]
    fn pair_match_takes_the_larger_of_pin_and_output_in_both_orders() {
        let loads = [10e-15, 12e-15, 14e-15];
        let mut values = crate::runner::Measurements::new();
        for (k, (pin, output)) in [(50e-12, 100e-12), (60e-12, 110e-12), (70e-12, 130e-12)].iter().enumerate() {
            values.insert(format!("p0_pin_arrival_{k}"), *pin);
            values.insert(format!("p0_arrival_{k}"), *output);
        }
        // the pin arrives with 13 fF and the output with 11 fF: the pin's figure is chosen
        values.insert("p0_pin_arrival".into(), 65e-12);
        values.insert("p0_arrival".into(), 105e-12);
        let matched = PairMatch::of_bench(&values, 0, &loads).unwrap();
        assert!((matched.at_pin - 13e-15).abs() < 1e-21 && (matched.at_output - 11e-15).abs() < 1e-21, "{matched:?}");
        assert_eq!(matched.chosen(), matched.at_pin);
        // the other order: the pin with 11 fF and the output with 13.5 fF
        values.insert("p0_pin_arrival".into(), 55e-12);
        values.insert("p0_arrival".into(), 125e-12);
        let matched = PairMatch::of_bench(&values, 0, &loads).unwrap();
        assert!((matched.chosen() - 13.5e-15).abs() < 1e-21 && (matched.at_pin - 11e-15).abs() < 1e-21, "{matched:?}");
        // a pin arrival past its copies, a missing measure, and another bench's number
        values.insert("p0_pin_arrival".into(), 70.1e-12);
        assert!(PairMatch::of_bench(&values, 0, &loads).is_err());
        values.insert("p0_pin_arrival".into(), 55e-12);
        values.remove("p0_arrival_1");
        assert!(PairMatch::of_bench(&values, 0, &loads).is_err());
        assert!(PairMatch::of_bench(&values, 1, &loads).is_err());
    }

    #[test]
    fn largest_capacitance_of_each_pin_and_edge_in_both_orders() {
        let a = |edge, farads| Some(("A".to_string(), edge, farads));
        let largest = largest_per_pin(&[a(Edge::Rise, 2e-15), a(Edge::Rise, 3e-15), None, a(Edge::Fall, 4e-15)]).unwrap();
        assert_eq!(largest[&("A".to_string(), Edge::Rise)], (1, 3e-15));
        assert_eq!(largest[&("A".to_string(), Edge::Fall)], (3, 4e-15));
        let largest = largest_per_pin(&[a(Edge::Rise, 3e-15), a(Edge::Rise, 2e-15)]).unwrap();
        assert_eq!(largest[&("A".to_string(), Edge::Rise)], (0, 3e-15));
        // a tie keeps the first
        assert_eq!(largest_per_pin(&[a(Edge::Rise, 3e-15), a(Edge::Rise, 3e-15)]).unwrap()[&("A".to_string(), Edge::Rise)], (0, 3e-15));
        assert!(largest_per_pin(&[a(Edge::Rise, 2e-15), a(Edge::Rise, f64::NAN)]).is_err());
        assert!(largest_per_pin(&[a(Edge::Rise, 0.0)]).is_err());
        assert!(largest_per_pin(&[None]).unwrap().is_empty());
    }

    #[test]
    fn pair_deck_drives_each_pin_and_each_lumped_copy_from_the_generator() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let shape = crate::liberty::waveform::EdgeShape::ramp(0.2, 0.8).unwrap();
        let waveform = crate::liberty::waveform::DriverWaveform { rise: shape.clone(), fall: shape };
        let generator = CellSetup {
            name: "sky130_fd_sc_hd__generator_1".into(),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect(),
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            netlist: "generator.spice".into(),
            ..Default::default()
        };
        let bench = Bench {
            waveform: Some(&waveform),
            source: Source::Waveform,
            generator: Some(&generator),
            ..Bench::new(root, "models.lib".into(), &header, &corner)
        };
        // A rises with B high, and B rises with A high; Y falls, and the centre point is 100 ps into 10 fF
        let cell = demo_cell(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A", "B"]);
        let on_a = demo_arc(vec![]);
        let on_b = ArcJob { input: "B".into(), state: SideState { levels: vec![("A".into(), true)] }, ..on_a.clone() };
        let (job, loads) = bench.pair_job(&cell, &[(&on_a, 20e-15, 100e-12), (&on_b, 10e-15, 200e-12)]).unwrap();
        let deck = &job.deck;
        assert_eq!(loads.len(), 2);
        assert_eq!(loads[0].len(), PAIR_SHARES.len());
        assert!((loads[0][0] - 12e-15).abs() < 1e-24 && (loads[0][3] - 24e-15).abs() < 1e-24, "{loads:?}");
        assert!((loads[1][0] - 6e-15).abs() < 1e-24 && (loads[1][3] - 12e-15).abs() < 1e-24, "{loads:?}");

        // each generator's input falls over 1/0.6 of the slew, so that its output rises into the pin
        assert!(deck.contains("vin_0 p0_generator_in 0 pwl(0 1.800000000e0 2.000000000e-11 1.800000000e0 "), "{deck}");
        assert!(deck.contains(" 1.866666667e-10 0.000000000e0)"), "{deck}");
        assert!(deck.contains(".include \"generator.spice\""), "{deck}");
        assert!(deck.contains("vvpwr VPWR 0 1.800000000e0"), "{deck}");
        // bench 0 drives A with B high, on nets of its own
        assert!(deck.contains("v_0_b p0_B 0 1.800000000e0"), "{deck}");
        assert!(deck.contains("xgenerator_0 p0_generator_in VGND VNB VPB VPWR p0_A sky130_fd_sc_hd__generator_1"), "{deck}");
        assert!(deck.contains("xdut_0 p0_A p0_B VGND VNB VPB VPWR p0_Y sky130_fd_sc_hd__demo_1\ncload_0 p0_Y 0 1.000000000e-14"), "{deck}");
        // its first copy: 12 fF in the pin's place, its voltage given to a copy of the cell
        assert!(deck.contains("xgenerator_0_0 p0_generator_in VGND VNB VPB VPWR p0_lumped_0 sky130_fd_sc_hd__generator_1"), "{deck}");
        assert!(deck.contains("cpin_0_0 p0_lumped_0 0 1.200000000e-14\nepin_0_0 p0_0_A 0 p0_lumped_0 0 1"), "{deck}");
        assert!(deck.contains("xdut_0_0 p0_0_A p0_B VGND VNB VPB VPWR p0_0_Y sky130_fd_sc_hd__demo_1\ncload_0_0 p0_0_Y 0 1.000000000e-14"), "{deck}");
        // bench 1 drives B with A high
        assert!(deck.contains("v_1_a p1_A 0 1.800000000e0"), "{deck}");
        assert!(deck.contains("xdut_1_3 p1_A p1_3_B VGND VNB VPB VPWR p1_3_Y sky130_fd_sc_hd__demo_1"), "{deck}");
        assert!(deck.contains("cpin_1_3 p1_lumped_3 0 1.200000000e-14"), "{deck}");
        // the run lasts the edge and three of the longer estimate
        assert!(deck.contains("tran 7.866666667e-12 7.866666667e-10\n"), "{deck}");
        assert!(deck.contains("meas tran p0_arrival when v(p0_Y)=9.000000000e-1 fall=1"), "{deck}");
        assert!(deck.contains("meas tran p1_arrival_3 when v(p1_3_Y)=9.000000000e-1 fall=1"), "{deck}");
        // and when the pin and each lumped load pass the input threshold, in the pin's own edge
        assert!(deck.contains("meas tran p0_pin_arrival when v(p0_A)=9.000000000e-1 rise=1"), "{deck}");
        assert!(deck.contains("meas tran p1_pin_arrival_2 when v(p1_lumped_2)=9.000000000e-1 rise=1"), "{deck}");
        assert_eq!(job.measures.len(), 2 * 2 * (1 + PAIR_SHARES.len()));
        assert_eq!(job.measures[..3], ["p0_arrival", "p0_arrival_0", "p0_arrival_1"]);
        assert_eq!(job.measures[5..7], ["p0_pin_arrival", "p0_pin_arrival_0"]);

        // the generator as the cell itself is not included twice
        let own = CellSetup { netlist: "generator.spice".into(), ..cell.clone() };
        assert!(bench.pair_job(&own, &[(&on_a, 20e-15, 100e-12)]).unwrap().0.deck.contains("* sky130_fd_sc_hd__generator_1 is the cell itself"));
        // benches of both edges, no bench, no generator, a generator of two inputs, and a
        // capacitance or estimate that is not positive
        let falling = ArcJob { input_edge: Edge::Fall, output_edge: Edge::Rise, ..on_b.clone() };
        assert!(bench.pair_job(&cell, &[(&on_a, 20e-15, 100e-12), (&falling, 10e-15, 100e-12)]).is_err());
        assert!(bench.pair_job(&cell, &[]).is_err());
        let alone = Bench { generator: None, ..Bench::new(root, "models.lib".into(), &header, &corner) };
        assert!(alone.pair_job(&cell, &[(&on_a, 20e-15, 100e-12)]).is_err());
        let two = CellSetup { inputs: vec!["A".into(), "B".into()], ..generator.clone() };
        let with_two = Bench { waveform: Some(&waveform), source: Source::Waveform, generator: Some(&two), ..Bench::new(root, "models.lib".into(), &header, &corner) };
        assert!(with_two.pair_job(&cell, &[(&on_a, 20e-15, 100e-12)]).is_err());
        assert!(bench.pair_job(&cell, &[(&on_a, 0.0, 100e-12)]).is_err());
        assert!(bench.pair_job(&cell, &[(&on_a, 20e-15, f64::NAN)]).is_err());
    }

}
