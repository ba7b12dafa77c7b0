use super::arcs::{ArcJob, edge_levels, side_sources};
use super::{Bench, CellSetup, Edge, INPUT_DELAY_S, Source, num};
use crate::function::SideState;
use crate::liberty::table::interpolate_axis;
use crate::liberty::waveform::threshold_shares;
use crate::runner::Job;
use crate::template::{self, Values};
use anyhow::{Result, bail};

// Both measures take the charge drawn over the same part of the input's swing, so they differ
// only by the shape of the input waveform, and must agree within 25 %.
pub const CROSS_CHECK_RATIO: f64 = 1.25;
// The current equals the bench's charge over the time of its window, so the window takes about
// that time.
const CROSS_CHECK_WINDOW: f64 = 4.0;
// share of the swing inside each rail at which the current bench times a whole swing
const RAIL_SHARE: f64 = 0.001;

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

}
