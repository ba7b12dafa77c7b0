use super::arcs::edge_levels;
use super::{Bench, CellSetup, Edge, INPUT_DELAY_S, num, ramp_time};
use crate::liberty::read::Header;
use crate::liberty::waveform::{DriverWaveform, EdgeShape, threshold_shares};
use crate::runner::{Job, Measurements};
use crate::template::{self, Values};
use anyhow::{Context, Result, bail, ensure};

/// The kit inverter whose output edges drive every bench of the product library.
pub const GENERATOR: &str = "clkinv_8";
/// An output nears its rail without end, so the edge is read from where it has moved this share of
/// its swing to where it lacks this share, and those two points are its ends.
const END_SHARE: f64 = 0.005;
/// Shares of the swing between the ends at which the edge is read, beside the library's thresholds.
const SHARES: [f64; 12] = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98];
/// Passes that scale the load by the slew it gave, and the first load for each second of slew
/// (one femtofarad a picosecond).
const LOAD_PASSES: usize = 8;
const FIRST_LOAD_PER_SECOND: f64 = 1e-3;
/// The last pass must give the reference slew within this share of it.
const SLEW_AGREEMENT: f64 = 1e-3;

/// Every share at which an edge is read, in order: its start, the fixed shares with the
/// library's thresholds of both edges, and its end.
pub fn shares(header: &Header) -> Vec<f64> {
    let (rise_lower, rise_upper) = threshold_shares(header, true);
    let (fall_lower, fall_upper) = threshold_shares(header, false);
    let thresholds = [
        rise_lower,
        rise_upper,
        fall_lower,
        fall_upper,
        header.input_threshold_pct_rise / 100.0,
        1.0 - header.input_threshold_pct_fall / 100.0,
    ];
    let mut inner: Vec<f64> = SHARES.iter().chain(&thresholds).copied().filter(|share| *share > END_SHARE && *share < 1.0 - END_SHARE).collect();
    inner.sort_by(f64::total_cmp);
    inner.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    let mut all = vec![END_SHARE];
    all.extend(inner);
    all.push(1.0 - END_SHARE);
    all
}

fn crossing_name(edge: Edge, index: usize) -> String {
    format!("w_{}_{index}", edge.word())
}

/// The generator cell driven by a ramp of `slew` (library units) through each input edge, its
/// load scaled until its output's slew equals the ramp's, and that output edge read at every
/// share. The output's rising edge is the waveform of a rising input, and so on.
pub fn generator_job(bench: &Bench, cell: &CellSetup, slew: f64) -> Result<Job> {
    let ([input], [output]) = (&cell.inputs[..], &cell.outputs[..]) else {
        bail!("the driver waveform takes a cell of one input and one output, not {}", cell.name);
    };
    let header = bench.header;
    let vdd = bench.corner.vdd;
    let target = slew * header.time_unit_s * header.slew_derate_from_library;
    let shares = shares(header);
    let stanza = template::load(bench.templates, "spice/driver_waveform_edge.sp")?;
    let mut edges = Vec::new();
    let mut measures = Vec::new();
    for output_edge in [Edge::Rise, Edge::Fall] {
        let input_edge = output_edge.opposite();
        let (lower, upper) = match input_edge {
            Edge::Rise => (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
            Edge::Fall => (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
        };
        let ramp = ramp_time(slew * header.time_unit_s, lower, upper, header.slew_derate_from_library)?;
        let (v_from, v_to) = edge_levels(input_edge, vdd);
        let (_, slew_start, slew_end) = bench.output_levels(output_edge);
        let stop = INPUT_DELAY_S + ramp + 12.0 * target;
        let crossings: Vec<String> = shares
            .iter()
            .enumerate()
            .map(|(index, share)| {
                let level = if output_edge == Edge::Rise { share * vdd } else { (1.0 - share) * vdd };
                format!("meas tran {} when v({output})={} {}=1", crossing_name(output_edge, index), num(level), output_edge.word())
            })
            .collect();
        edges.push(template::render(
            &stanza,
            &Values::from([
                ("edge", output_edge.word().to_string()),
                ("output", output.clone()),
                ("v_from", num(v_from)),
                ("v_to", num(v_to)),
                ("delay", num(INPUT_DELAY_S)),
                ("swing_end", num(INPUT_DELAY_S + ramp)),
                ("first_load", num(FIRST_LOAD_PER_SECOND * target)),
                ("passes", LOAD_PASSES.to_string()),
                ("step", num(stop / 6000.0)),
                ("stop", num(stop)),
                ("slew_start", num(slew_start)),
                ("slew_end", num(slew_end)),
                ("target", num(target)),
                ("crossings", crossings.join("\n")),
            ]),
        )?);
        measures.push(format!("slew_{}", output_edge.word()));
        measures.push(format!("load_{}", output_edge.word()));
        measures.extend((0..shares.len()).map(|index| crossing_name(output_edge, index)));
    }
    let mut values = bench.header_values(cell)?;
    values.insert("input", input.clone());
    values.insert("output", output.clone());
    values.insert("slew", num(slew * header.time_unit_s));
    values.insert("first_load", num(FIRST_LOAD_PER_SECOND * target));
    values.insert("edges", edges.join("\n"));
    let deck = template::render(&template::load(bench.templates, "spice/driver_waveform.sp")?, &values)?;
    Ok(Job { name: format!("driver waveform of {} at {slew}", cell.name), deck, measures })
}

/// Each output edge of the generator as a driver waveform: its crossings from its start, in
/// units of its time between the library's slew thresholds. A last pass whose slew is not the
/// reference slew fails, as does an edge that does not rise in time.
pub fn read(values: &Measurements, header: &Header, slew: f64) -> Result<DriverWaveform> {
    let target = slew * header.time_unit_s * header.slew_derate_from_library;
    let shares = shares(header);
    let mut edges = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let given = values.get(&format!("slew_{}", edge.word())).copied().with_context(|| format!("no slew of the {} edge", edge.word()))?;
        ensure!((given - target).abs() <= SLEW_AGREEMENT * target, "the generator's {} edge took {given:e} s between thresholds, not {target:e} s", edge.word());
        let times = (0..shares.len())
            .map(|index| values.get(&crossing_name(edge, index)).copied().with_context(|| format!("no crossing {} of the {} edge", index, edge.word())))
            .collect::<Result<Vec<f64>>>()?;
        let (lower, upper) = threshold_shares(header, edge == Edge::Rise);
        let at = |share: f64| -> Result<f64> {
            let index = shares.iter().position(|known| (known - share).abs() < 1e-9).context("a threshold is not among the shares")?;
            Ok(times[index])
        };
        let unit = at(upper)? - at(lower)?;
        ensure!(unit > 0.0, "the {} edge does not rise in time between its thresholds", edge.word());
        let last = shares.len() - 1;
        let points = shares
            .iter()
            .zip(&times)
            .enumerate()
            .map(|(index, (share, time))| {
                let share = match index {
                    0 => 0.0,
                    _ if index == last => 1.0,
                    _ => *share,
                };
                (share, (time - times[0]) / unit)
            })
            .collect();
        edges.push(EdgeShape::new(points).with_context(|| format!("the {} driver waveform", edge.word()))?);
    }
    let fall = edges.pop().unwrap();
    let rise = edges.pop().unwrap();
    let waveform = DriverWaveform { rise, fall };
    waveform.check(header)?;
    Ok(waveform)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::testing::{demo_cell, kit_header, typical};
    use std::path::Path;

    #[test]
    fn shares_hold_the_thresholds_and_both_ends() {
        let shares = shares(&kit_header());
        assert_eq!(shares.len(), 14);
        assert_eq!((shares[0], shares[13]), (0.005, 0.995));
        for threshold in [0.2, 0.5, 0.8] {
            assert!(shares.iter().any(|share| (share - threshold).abs() < 1e-12));
        }
    }

    // crossings of a straight edge with its thresholds 100 ps apart, and a tail past 80 %
    fn measured(slew_s: f64, tail: f64) -> Measurements {
        let header = kit_header();
        let mut values = Measurements::new();
        for edge in [Edge::Rise, Edge::Fall] {
            values.insert(format!("slew_{}", edge.word()), slew_s);
            values.insert(format!("load_{}", edge.word()), 1e-13);
            for (index, share) in shares(&header).iter().enumerate() {
                let straight = 1e-9 + share / 0.6 * slew_s;
                let late = if *share > 0.8 { tail * (share - 0.8) / 0.2 * slew_s } else { 0.0 };
                values.insert(crossing_name(edge, index), straight + late);
            }
        }
        values
    }

    #[test]
    fn edges_by_hand() {
        let header = kit_header();
        let waveform = read(&measured(100e-12, 1.0), &header, 0.1).unwrap();
        // 0.5 % to 99.5 % of a straight edge of 100 ps a 60 % swing, and one slew more of tail
        let length = 0.99 / 0.6 + 0.975;
        assert!((waveform.rise.length() - length).abs() < 1e-9, "{}", waveform.rise.length());
        assert!((waveform.fall.time_at(0.5).unwrap() - 0.495 / 0.6).abs() < 1e-9);
        let scaled = waveform.rise.scaled(0.3e-9);
        assert!((scaled.last().unwrap().0 - length * 0.3e-9).abs() < 1e-18);
    }

    #[test]
    fn a_generator_off_its_slew_or_a_missing_crossing_fails() {
        let header = kit_header();
        assert!(read(&measured(100.2e-12, 1.0), &header, 0.1).is_err());
        assert!(read(&measured(99.95e-12, 1.0), &header, 0.1).is_ok());
        let mut missing = measured(100e-12, 1.0);
        missing.remove("w_fall_7");
        assert!(read(&missing, &header, 0.1).is_err());
        let mut back = measured(100e-12, 1.0);
        back.insert("w_rise_12".into(), 0.5e-9);
        assert!(read(&back, &header, 0.1).is_err());
    }

    #[test]
    fn generator_deck_scales_its_load_and_reads_every_share() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let header = kit_header();
        let corner = typical();
        let bench = Bench::new(root, "models.lib".into(), &header, &corner);
        let cell = demo_cell(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A"]);
        let job = generator_job(&bench, &cell, 0.1).unwrap();
        assert!(job.deck.contains("alter @vin[pwl] = [ 0 1.800000000e0 2.000000000e-11 1.800000000e0 1.866666667e-10 0.000000000e0 ]"), "{}", job.deck);
        assert!(job.deck.contains("let next_load = $load_fall * 1.000000000e-10 / pass_slew"), "{}", job.deck);
        assert!(job.deck.contains("meas tran w_fall_13 when v(Y)=9.000000000e-3 fall=1"), "{}", job.deck);
        assert_eq!(job.measures.len(), 2 * (2 + 14));
        let mut two = cell.clone();
        two.inputs.push("B".into());
        assert!(generator_job(&bench, &two, 0.1).is_err());
    }
}
