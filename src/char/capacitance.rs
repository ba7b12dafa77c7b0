use super::arcs::{ArcJob, edge_levels, side_sources};
use super::{Bench, CellSetup, Edge, INPUT_DELAY_S, num};
use crate::function::SideState;
use crate::runner::Job;
use crate::template::{self, Values};
use anyhow::{Result, bail};

// Both measures take the charge drawn over the input's swing, so they differ only by the shape of
// the input waveform, and must agree within 25 %.
pub const CROSS_CHECK_RATIO: f64 = 1.25;
// The current equals the ramp bench's charge over its ramp time, so the swing takes about one ramp.
const CROSS_CHECK_WINDOW: f64 = 4.0;

impl<'a> Bench<'a> {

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

    /// A second measure of pin capacitance: a constant current charges the input over its swing,
    /// with the same side state and load as the centre point of the arc bench, or with no load
    /// where the bench holds every driver off. Each segment is an input edge with its current (A)
    /// and its ramp bench's ramp time (s); all share one deck.
    pub(super) fn capacitance_job(&self, cell: &CellSetup, segments: &[(&ArcJob, f64, f64)], loaded: bool) -> Result<Job> {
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
        for (arc, current, ramp) in segments {
            let (v_from, signed, start, end) = match arc.input_edge {
                Edge::Rise => (0.0, *current, 0.001 * vdd, 0.999 * vdd),
                Edge::Fall => (vdd, -*current, 0.999 * vdd, 0.001 * vdd),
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
                    ("step", num(ramp / 500.0)),
                    ("stop", num(INPUT_DELAY_S + CROSS_CHECK_WINDOW * ramp)),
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
    fn capacitance_deck_holds_both_edges() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (header, corner) = (kit_header(), typical());
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let cell = demo_cell(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A", "B"]);
        let rising = demo_arc(vec![]);
        let falling = ArcJob { input_edge: Edge::Fall, output_edge: Edge::Rise, ..rising.clone() };
        let job = bench.capacitance_job(&cell, &[(&rising, 2e-4, 1e-10), (&falling, 1e-4, 1e-10)], true).unwrap();
        let deck = &job.deck;

        // a falling input is discharged by a negative current from the upper rail
        assert!(deck.contains("alter @iin[pwl] = [ 0 0 2.000000000e-11 0 2.100000000e-11 2.000000000e-4 ]"), "{deck}");
        assert!(deck.contains("alter vbias = 1.800000000e0\nalter @iin[pwl] = [ 0 0 2.000000000e-11 0 2.100000000e-11 -1.000000000e-4 ]"), "{deck}");
        assert!(deck.contains("meas tran cap_fall_end when v(A)=1.800000000e-3 fall=1"), "{deck}");
        assert!(deck.contains("cload Y 0 1.000000000e-14"), "{deck}");
        assert_eq!(job.measures, ["cap_rise_start", "cap_rise_end", "cap_fall_start", "cap_fall_end"]);

        let other_state = ArcJob { state: SideState { levels: vec![("B".into(), false)] }, ..falling };
        assert!(bench.capacitance_job(&cell, &[(&rising, 2e-4, 1e-10), (&other_state, 1e-4, 1e-10)], true).is_err());
        assert!(bench.capacitance_job(&cell, &[], true).is_err());
    }

}
