use crate::char::{Bench, CellSetup, Edge};
use crate::liberty::waveform::InputEdges;
use crate::function::SideState;
use crate::runner::Job;
use crate::template::{self, Values};
use anyhow::{Context, Result, bail, ensure};

/// The four figures of one transient, in the order of Liberty's tables.
pub const FIGURES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// One device of the cell under variation: where ngspice keeps it, its standard deviations and
/// the oxide thickness of the card its size takes.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub instance: String,
    pub device: String,
    /// the instance as ngspice names it for `alter` and `altermod`
    pub path: String,
    pub nmos: bool,
    /// the kit's nominal `delvto` of the device, volts
    pub delvto: f64,
    /// volts
    pub vth_sigma: f64,
    /// metres
    pub tox_sigma: f64,
    /// metres
    pub tox: f64,
}

/// One arc under one side state, sensitised in both directions by a rising and then a falling
/// input.
#[derive(Debug, Clone)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub state: SideState,
    /// output edge of the rising input
    pub first: Edge,
}

/// The largest time step of a run is 1/500 of the run, or 1/20 of the smaller nominal output
/// transition of the point, whichever is less. A sensitivity sigma is the root sum of squares of
/// four differences a device (80 for clkinv_8) between runs that differ by one standard deviation
/// of one device, each a few tenths of a percent of a transition, so a step that is coarse against
/// the measured edge (a slow input edge into a small load) puts its error into every term.
pub const RUN_STEPS: f64 = 500.0;
pub const TRANSITION_STEPS: f64 = 20.0;

/// The largest time step of a run of length `stop` whose output transitions are `rise` and `fall`.
pub fn max_step(stop: f64, rise: f64, fall: f64) -> f64 {
    (stop / RUN_STEPS).min(rise.min(fall) / TRANSITION_STEPS)
}

/// A grid point with the nominal figures the stop time is set from, in seconds and farads.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    /// the nominal figures at the point, in `FIGURES` order, for the run length
    pub estimate: [f64; 4],
}

/// A change applied before a run: `alter` of a threshold shift or `altermod` of an oxide.
#[derive(Debug, Clone, PartialEq)]
pub enum Change {
    Threshold(usize, f64),
    Oxide(usize, f64),
}

/// The names of the four figures of a run, in `FIGURES` order.
pub fn measures(tag: &str) -> [String; 4] {
    ["drise", "dfall", "trise", "tfall"].map(|name| format!("{tag}_{name}"))
}

fn number(value: f64) -> String {
    format!("{value:.9e}")
}

fn change_lines(devices: &[Device], changes: &[Change]) -> Result<String> {
    let mut lines = Vec::new();
    for change in changes {
        let (index, value, line) = match change {
            Change::Threshold(index, value) => (*index, *value, "alter"),
            Change::Oxide(index, value) => (*index, *value, "altermod"),
        };
        let device = devices.get(index).with_context(|| format!("no device {index}"))?;
        ensure!(value.is_finite(), "a change of {} to {value}", device.instance);
        let parameter = if matches!(change, Change::Threshold(..)) { "delvto" } else { "toxe" };
        lines.push(format!("{line} @{}[{parameter}] = {}", device.path, number(value)));
    }
    Ok(lines.join("\n"))
}

impl Arc {
    fn second(&self) -> Edge {
        self.first.opposite()
    }
}

/// The load capacitor of an output in the POCV decks.
fn load_name(output: &str) -> String {
    format!("cload_{}", output.to_ascii_lowercase())
}

fn edge_length(edge: &[(f64, f64)]) -> f64 {
    edge.last().map_or(0.0, |point| point.0)
}

/// Both input edges at a slew (seconds), from the bench's driver waveform where it has one, else
/// straight ramps between the library's thresholds.
pub fn input_edges(bench: &Bench, slew: f64) -> Result<InputEdges> {
    let header = bench.header;
    let threshold_time = slew * header.slew_derate_from_library;
    match bench.waveform {
        Some(waveform) => Ok(InputEdges { rise: waveform.rise.scaled(threshold_time), fall: waveform.fall.scaled(threshold_time) }),
        None => {
            let rise = crate::char::ramp_time(slew, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise, header.slew_derate_from_library)?;
            let fall = crate::char::ramp_time(slew, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall, header.slew_derate_from_library)?;
            Ok(InputEdges { rise: vec![(0.0, 0.0), (rise, 1.0)], fall: vec![(0.0, 0.0), (fall, 1.0)] })
        }
    }
}

/// One transient at one point after `changes`, measured under `tag`. The arc's output carries
/// the point's load and every other output of the deck none, as in the nominal benches.
pub fn run_stanza(bench: &Bench, devices: &[Device], arc: &Arc, point: &Point, changes: &[Change], tag: &str, label: &str, outputs: &[String]) -> Result<String> {
    ensure!(outputs.contains(&arc.output), "a deck of outputs {} cannot time {}", outputs.join(", "), arc.output);
    let header = bench.header;
    let vdd = bench.corner.vdd;
    ensure!(point.slew > 0.0 && point.load >= 0.0, "a point at slew {} s and load {} F", point.slew, point.load);
    ensure!(point.estimate.iter().all(|value| value.is_finite()), "a point without its nominal figures");
    ensure!(point.estimate[2] > 0.0 && point.estimate[3] > 0.0, "a point whose nominal transitions are {} and {} s", point.estimate[2], point.estimate[3]);
    let edges = input_edges(bench, point.slew)?;
    let (rise_length, fall_length) = (edge_length(&edges.rise), edge_length(&edges.fall));

    // each input edge ends, and then its output gets three times its nominal delay and transition
    // to settle before the next edge starts or the run stops; a slow input edge into a small load
    // can give a negative delay, which counts as none
    let [cell_rise, cell_fall, rise_transition, fall_transition] = point.estimate;
    let (cell_rise, cell_fall) = (cell_rise.max(0.0), cell_fall.max(0.0));
    let settle = |edge: Edge| match edge {
        Edge::Rise => 3.0 * (cell_rise + rise_transition),
        Edge::Fall => 3.0 * (cell_fall + fall_transition),
    };
    let delay = 10e-12;
    let width = settle(arc.first);
    let stop = delay + rise_length + width + fall_length + settle(arc.second());
    let (first_level, first_start, first_end) = bench.output_levels(arc.first);
    let (second_level, second_start, second_end) = bench.output_levels(arc.second());
    let values = Values::from([
        ("label", label.to_string()),
        ("changes", change_lines(devices, changes)?),
        ("source", edges.points(vdd, delay, delay + rise_length + width)?),
        ("loads", outputs.iter().map(|output| format!("alter {} = {}", load_name(output), number(if *output == arc.output { point.load } else { 0.0 }))).collect::<Vec<_>>().join("\n")),
        ("step", number(stop / 1000.0)),
        ("stop", number(stop)),
        ("max_step", number(max_step(stop, rise_transition, fall_transition))),
        ("tag", tag.to_string()),
        ("input", arc.input.clone()),
        ("output", arc.output.clone()),
        ("first", arc.first.word().to_string()),
        ("second", arc.second().word().to_string()),
        ("input_rise_level", number(header.input_threshold_pct_rise / 100.0 * vdd)),
        ("input_fall_level", number(header.input_threshold_pct_fall / 100.0 * vdd)),
        ("first_level", number(first_level)),
        ("first_slew_start", number(first_start)),
        ("first_slew_end", number(first_end)),
        ("second_level", number(second_level)),
        ("second_slew_start", number(second_start)),
        ("second_slew_end", number(second_end)),
    ]);
    template::render(&template::load(bench.templates, "spice/pocv_run.sp")?, &values)
}

fn deck(bench: &Bench, cell: &CellSetup, input: &str, state: &SideState, outputs: &[String], section: &str, kind: &str, label: &str, runs: &[String]) -> Result<String> {
    let mut values = bench.header_values(cell)?;
    values.insert("section", section.to_string());
    values.insert("kind", kind.to_string());
    values.insert("label", label.to_string());
    values.insert("input", input.to_string());
    values.insert("output", outputs.join(" and "));
    values.insert("loads", outputs.iter().map(|output| format!("{} {output} 0 1f", load_name(output))).collect::<Vec<_>>().join("\n"));
    values.insert("state", state.label());
    values.insert("sides", crate::char::side_sources(state, bench.corner.vdd));
    values.insert("runs", runs.join("\n"));
    template::render(&template::load(bench.templates, "spice/pocv.sp")?, &values)
}

/// Tags of the runs of one sensitivity point: the nominal run, each device's threshold and oxide
/// at plus and minus one standard deviation, and every device of a type (`n` or `p`) moved
/// together both ways.
pub fn sensitivity_tags(devices: usize) -> Vec<String> {
    let mut tags = vec!["n".to_string()];
    for index in 0..devices {
        for parameter in ["v", "t"] {
            for sign in ["p", "m"] {
                tags.push(format!("{parameter}{index}{sign}"));
            }
        }
    }
    for parameter in ["v", "t"] {
        for kind in ["n", "p"] {
            for sign in ["p", "m"] {
                tags.push(format!("{parameter}{kind}{sign}"));
            }
        }
    }
    tags
}

/// The threshold shift and oxide of every device under one tag of `sensitivity_tags`.
fn tag_state(devices: &[Device], tag: &str) -> Result<Vec<(f64, f64)>> {
    let mut state: Vec<(f64, f64)> = devices.iter().map(|device| (device.delvto, device.tox)).collect();
    if tag == "n" {
        return Ok(state);
    }
    let (parameter, rest) = tag.split_at(1);
    let sign = match rest.chars().last() {
        Some('p') => 1.0,
        Some('m') => -1.0,
        _ => bail!("tag {tag} has no sign"),
    };
    let which = &rest[..rest.len() - 1];
    let chosen: Vec<usize> = match which {
        "n" | "p" => (0..devices.len()).filter(|index| devices[*index].nmos == (which == "n")).collect(),
        _ => vec![which.parse().with_context(|| format!("tag {tag}"))?],
    };
    for index in chosen {
        let device = devices.get(index).with_context(|| format!("tag {tag} names no device"))?;
        match parameter {
            "v" => state[index].0 = device.delvto + sign * device.vth_sigma,
            "t" => state[index].1 = device.tox + sign * device.tox_sigma,
            _ => bail!("tag {tag} names no parameter"),
        }
    }
    Ok(state)
}

/// The changes that take every device from one state to the next. Only what differs is
/// written, because each `altermod` sets the model up again and dominates a short transient.
fn state_changes(from: &[(f64, f64)], to: &[(f64, f64)]) -> Vec<Change> {
    let mut changes = Vec::new();
    for (index, (before, after)) in from.iter().zip(to).enumerate() {
        if before.0 != after.0 {
            changes.push(Change::Threshold(index, after.0));
        }
        if before.1 != after.1 {
            changes.push(Change::Oxide(index, after.1));
        }
    }
    changes
}

/// The threshold shift each device was loaded with, printed as `n_xK_dv`, so that the nominal
/// shift the benches restore can be checked against ngspice's.
pub fn loaded_shifts(devices: &[Device]) -> (String, Vec<String>) {
    let mut lines = Vec::new();
    let mut names = Vec::new();
    for (index, device) in devices.iter().enumerate() {
        lines.push(format!("let loaded = @{}[delvto]", device.path));
        lines.push(format!("echo n_x{index}_dv = $&loaded"));
        names.push(format!("n_x{index}_dv"));
    }
    (lines.join("\n"), names)
}

/// Every perturbation of each point in one deck of the corner's nominal section, the runs of a
/// point tagged with its own prefix.
pub fn sensitivity_job(bench: &Bench, cell: &CellSetup, devices: &[Device], arc: &Arc, points: &[(String, Point)], label: &str) -> Result<Job> {
    ensure!(!points.is_empty(), "a sensitivity deck without a point");
    let (loaded, mut expected) = loaded_shifts(devices);
    let mut runs = vec![loaded];
    let mut state = tag_state(devices, "n")?;
    for (prefix, point) in points {
        for tag in sensitivity_tags(devices.len()) {
            let next = tag_state(devices, &tag)?;
            let full = format!("{prefix}_{tag}");
            runs.push(run_stanza(bench, devices, arc, point, &state_changes(&state, &next), &full, &full, std::slice::from_ref(&arc.output))?);
            expected.extend(measures(&full));
            state = next;
        }
    }
    let name = format!("{} {} to {} ({}) {label}, sensitivity", cell.name, arc.input, arc.output, arc.state.label());
    let deck = deck(bench, cell, &arc.input, &arc.state, std::slice::from_ref(&arc.output), &bench.corner.section, "sensitivity", label, &runs)?;
    Ok(Job { name, deck, measures: expected })
}

// MONTE CARLO

/// A fixed stream of standard normal draws: SplitMix64 and the Box-Muller transform.
pub struct Normal {
    state: u64,
    spare: Option<f64>,
}

impl Normal {
    pub fn new(seed: u64) -> Normal {
        Normal { state: seed, spare: None }
    }

    fn uniform(&mut self) -> f64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        ((z >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    pub fn next(&mut self) -> f64 {
        if let Some(spare) = self.spare.take() {
            return spare;
        }
        let (first, second) = (self.uniform(), self.uniform());
        let radius = (-2.0 * first.ln()).sqrt();
        let angle = 2.0 * std::f64::consts::PI * second;
        self.spare = Some(radius * angle.sin());
        radius * angle.cos()
    }
}

/// The oxide draws of one sample, one a device, from the sample's own seed.
pub fn oxide_draws(devices: &[Device], seed: u64) -> Vec<f64> {
    let mut normal = Normal::new(seed);
    devices.iter().map(|device| device.tox + device.tox_sigma * normal.next()).collect()
}

/// Samples `first` to `first + count - 1` of a Monte Carlo run of one input and side state in
/// one deck of the mismatch section: for each, `setseed` of the base seed plus the sample number,
/// `mc_source` for the kit's threshold draw, our oxide draw on every device, the drawn values
/// printed, and every transient of the deck, each timing its own arc at its own point.
pub fn monte_carlo_job(bench: &Bench, cell: &CellSetup, devices: &[Device], transients: &[(Arc, Point)], section: &str, base_seed: u64, first: usize, count: usize) -> Result<Job> {
    ensure!(base_seed > 0, "ngspice takes no seed of 0");
    let Some((first_arc, _)) = transients.first() else { bail!("a Monte Carlo deck without a transient") };
    ensure!(count > 0, "a Monte Carlo block of no sample");
    ensure!(
        transients.iter().all(|(arc, _)| arc.input == first_arc.input && arc.state == first_arc.state),
        "a Monte Carlo deck holds one input and side state"
    );
    let mut outputs: Vec<String> = Vec::new();
    for (arc, _) in transients {
        if !outputs.contains(&arc.output) {
            outputs.push(arc.output.clone());
        }
    }
    let mut runs = Vec::new();
    let mut expected = Vec::new();
    for sample in first..first + count {
        let seed = base_seed + sample as u64;
        let oxides = oxide_draws(devices, seed);
        let mut lines = vec![format!("* sample {sample}"), format!("setseed {seed}"), "mc_source".to_string()];
        for (index, (device, oxide)) in devices.iter().zip(&oxides).enumerate() {
            lines.push(format!("altermod @{}[toxe] = {}", device.path, number(*oxide)));
            lines.push(format!("let drawn = @{}[delvto]", device.path));
            lines.push(format!("echo s{sample}_x{index}_dv = $&drawn"));
            lines.push(format!("echo s{sample}_x{index}_tox = {}", number(*oxide)));
            expected.push(format!("s{sample}_x{index}_dv"));
            expected.push(format!("s{sample}_x{index}_tox"));
        }
        runs.push(lines.join("\n"));
        for (index, (arc, point)) in transients.iter().enumerate() {
            let tag = format!("s{sample}_p{index}");
            runs.push(run_stanza(bench, devices, arc, point, &[], &tag, &tag, &outputs)?);
            expected.extend(measures(&tag));
        }
    }
    let label = format!("samples {first} to {}", first + count - 1);
    let name = format!("{} {} to {} ({}) Monte Carlo {label}", cell.name, first_arc.input, outputs.join(" and "), first_arc.state.label());
    let deck = deck(bench, cell, &first_arc.input, &first_arc.state, &outputs, section, "Monte Carlo", &label, &runs)?;
    Ok(Job { name, deck, measures: expected })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn devices() -> Vec<Device> {
        (0..2)
            .map(|index| Device {
                instance: format!("X{index}"),
                device: "sky130_fd_pr__nfet_01v8".into(),
                path: format!("m.xdut.x{index}.msky130_fd_pr__nfet_01v8"),
                nmos: true,
                delvto: -0.01,
                vth_sigma: 0.05,
                tox_sigma: 5e-11,
                tox: 4.148e-9,
            })
            .collect()
    }

    #[test]
    fn tags_cover_each_device_both_ways_and_the_common_shifts() {
        let tags = sensitivity_tags(2);
        assert_eq!(tags.len(), 1 + 2 * 4 + 8);
        assert_eq!(tags[..5], ["n", "v0p", "v0m", "t0p", "t0m"]);
        assert_eq!(tags[tags.len() - 8..], ["vnp", "vnm", "vpp", "vpm", "tnp", "tnm", "tpp", "tpm"]);
        let nominal = tag_state(&devices(), "n").unwrap();
        assert_eq!(nominal, [(-0.01, 4.148e-9), (-0.01, 4.148e-9)]);
        let down = tag_state(&devices(), "t1m").unwrap();
        assert_eq!(state_changes(&nominal, &down), [Change::Oxide(1, 4.148e-9 - 5e-11)]);
        let common = tag_state(&devices(), "vnp").unwrap();
        assert_eq!(state_changes(&down, &common), [Change::Threshold(0, 0.04), Change::Threshold(1, 0.04), Change::Oxide(1, 4.148e-9)]);
        assert!(state_changes(&common, &common).is_empty());
        assert_eq!(tag_state(&devices(), "tpm").unwrap(), nominal);
        assert!(tag_state(&devices(), "v7p").is_err() && tag_state(&devices(), "x0p").is_err() && tag_state(&devices(), "v0").is_err());
    }

    #[test]
    fn changes_are_written_for_alter_and_altermod() {
        let text = change_lines(&devices(), &[Change::Threshold(1, -0.05), Change::Oxide(0, 4.2e-9)]).unwrap();
        assert_eq!(
            text,
            "alter @m.xdut.x1.msky130_fd_pr__nfet_01v8[delvto] = -5.000000000e-2\naltermod @m.xdut.x0.msky130_fd_pr__nfet_01v8[toxe] = 4.200000000e-9"
        );
        assert!(change_lines(&devices(), &[Change::Oxide(2, 4.2e-9)]).is_err());
        assert!(change_lines(&devices(), &[Change::Threshold(0, f64::NAN)]).is_err());
    }

    fn inverter_run(changes: &[Change], nfet_shift: Option<f64>) -> (f64, f64) {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = crate::kit::Kit::from_env("sky130A").unwrap();
        let header = crate::char::testing::kit_header();
        let corner = crate::char::Corner { name: "tt_025C_1v80".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 };
        let bench = Bench::new(&root, kit.model_library(), &header, &corner);
        let mut devices = devices();
        devices[0].path = "m.xdut.x0.msky130_fd_pr__nfet_01v8".into();
        let arc = Arc { input: "A".into(), output: "Y".into(), state: SideState { levels: Vec::new() }, first: Edge::Fall };
        let point = Point { slew: 0.1e-9, load: 10e-15, estimate: [50e-12, 50e-12, 60e-12, 60e-12] };
        let run = run_stanza(&bench, &devices, &arc, &point, changes, "r", "second simulation", &["Y".to_string()]).unwrap();
        let shift = nfet_shift.map(|value| format!(".param sw_vth0_sky130_fd_pr__nfet_01v8 = {value}\n")).unwrap_or_default();
        let deck = format!(
            "* second simulation\n.lib \"{}\" tt\n{shift}.include \"{}\"\n.temp 25\n.option noinit\nvvgnd VGND 0 0\nvvnb VNB 0 0\nvvpb VPB 0 1.8\nvvpwr VPWR 0 1.8\n\
             vin A 0 pulse(0 1.8 10p 10p 10p 1n 2n)\nxdut A VGND VNB VPB VPWR Y sard_inverter\ncload_y Y 0 1f\n.control\nlet loaded = @{}[delvto]\necho loaded = $&loaded\n{run}.endc\n.end\n",
            kit.model_library().display(),
            root.join("tests/cases/pocv/inverter.spice").display(),
            devices[0].path
        );
        let folder = std::env::temp_dir().join(format!("sard-pocv-second-{}-{}", std::process::id(), deck.len()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
        std::fs::write(folder.join("deck.sp"), &deck).unwrap();
        let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        let values = crate::runner::judge(&["r_dfall".to_string(), "loaded".to_string()], output.status.success(), &String::from_utf8_lossy(&output.stdout), &String::from_utf8_lossy(&output.stderr)).unwrap();
        (values["r_dfall"], values["loaded"])
    }

    /// The threshold perturbation that `alter` applies against the same shift written into the
    /// netlist: the kit's corner parameter of the nfet moves its delvto, and the alter run sets the
    /// delvto that the netlist run was loaded with.
    #[test]
    fn an_altered_threshold_against_the_same_shift_in_the_netlist() {
        let (nominal, nominal_shift) = inverter_run(&[], None);
        let (written, written_shift) = inverter_run(&[], Some(0.04));
        assert_eq!(nominal_shift, 0.0);
        assert!(written_shift > 0.04, "{written_shift}");
        let (altered, _) = inverter_run(&[Change::Threshold(0, written_shift)], None);
        assert!(((altered - written) / (written - nominal)).abs() < 0.01, "{nominal} {written} {altered}");
        assert!((written - nominal) / nominal > 0.02, "{nominal} {written}");
    }

    #[test]
    fn a_negative_delay_settles_as_none_and_a_lost_figure_fails() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let header = crate::char::testing::kit_header();
        let corner = crate::char::Corner { name: "tt_025C_1v80".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 };
        let bench = Bench::new(&root, root.join("nokit.spice"), &header, &corner);
        let arc = Arc { input: "A".into(), output: "Y".into(), state: SideState { levels: Vec::new() }, first: Edge::Fall };
        let outputs = ["Y".to_string()];
        let run = |estimate: [f64; 4]| run_stanza(&bench, &devices(), &arc, &Point { slew: 1.5e-9, load: 0.5e-15, estimate }, &[], "r", "r", &outputs);
        assert_eq!(run([50e-12, -4e-12, 60e-12, 60e-12]).unwrap(), run([50e-12, 0.0, 60e-12, 60e-12]).unwrap());
        assert_ne!(run([50e-12, 4e-12, 60e-12, 60e-12]).unwrap(), run([50e-12, 0.0, 60e-12, 60e-12]).unwrap());
        assert!(run([50e-12, f64::NAN, 60e-12, 60e-12]).is_err() && run([50e-12, 5e-12, 0.0, 60e-12]).is_err());
        assert!(run_stanza(&bench, &devices(), &arc, &Point { slew: 1.5e-9, load: 0.5e-15, estimate: [5e-12; 4] }, &[], "r", "r", &["Z".to_string()]).is_err());
    }

    #[test]
    fn each_run_takes_both_edges_of_the_bench_source() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let header = crate::char::testing::kit_header();
        let corner = crate::char::Corner { name: "tt_025C_1v80".into(), section: "tt".into(), vdd: 1.8, temp: 25.0 };
        let arc = Arc { input: "A".into(), output: "Y".into(), state: SideState { levels: Vec::new() }, first: Edge::Fall };
        let point = Point { slew: 0.1e-9, load: 10e-15, estimate: [50e-12, 40e-12, 60e-12, 30e-12] };
        let outputs = ["Y".to_string()];

        // a ramp of 100 ps between 20 and 80 % takes 166.7 ps; the input falls three times the
        // falling output's delay and transition (210 ps) after its rise ends
        let ramp = Bench::new(&root, root.join("nokit.spice"), &header, &corner);
        let text = run_stanza(&ramp, &devices(), &arc, &point, &[], "r", "r", &outputs).unwrap();
        assert!(text.contains("alter @vin[pwl] = [ 0 0 1.000000000e-11 0.000000000e0 1.766666667e-10 1.800000000e0 3.866666667e-10 1.800000000e0 5.533333333e-10 0.000000000e0 ]"), "{text}");
        // the run stops three times the rising output's delay and transition (330 ps) after the
        // falling input ends, at 883.3 ps, whose 1/500 (1.77 ps) is coarser than 1/20 of the
        // faster nominal transition, 30 ps
        assert!(text.contains("tran 8.833333333e-13 8.833333333e-10 0 1.500000000e-12"), "{text}");

        // a made-up waveform whose edges end at 2.5 slews
        let shares = [0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0];
        let times = [0.0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.95, 1.1, 1.3, 1.7, 2.5];
        let shape = crate::liberty::waveform::EdgeShape::new(shares.iter().copied().zip(times).collect()).unwrap();
        let waveform = crate::liberty::waveform::DriverWaveform { rise: shape.clone(), fall: shape };
        let shaped = Bench { waveform: Some(&waveform), ..Bench::new(&root, root.join("nokit.spice"), &header, &corner) };
        let text = run_stanza(&shaped, &devices(), &arc, &point, &[], "w", "w", &outputs).unwrap();
        assert!(text.contains(" 2.600000000e-10 1.800000000e0 "), "{text}");
        assert!(text.contains(" 7.200000000e-10 0.000000000e0 ]"), "{text}");
        assert_eq!(input_edges(&shaped, 0.1e-9).unwrap().rise.len(), 12);
    }

    #[test]
    fn the_largest_step_is_the_finer_of_the_run_and_the_transition_share() {
        // a run of 1 ns: 2 ps against 1/20 of a transition, just below and past 40 ps
        assert!((max_step(1e-9, 39.9e-12, 80e-12) - 1.995e-12).abs() < 1e-18);
        assert!((max_step(1e-9, 40.1e-12, 80e-12) - 2e-12).abs() < 1e-18);
        // the faster of the two transitions rules, in either order
        assert!((max_step(1e-9, 30e-12, 80e-12) - 1.5e-12).abs() < 1e-18);
        assert!((max_step(1e-9, 80e-12, 30e-12) - 1.5e-12).abs() < 1e-18);
    }

    #[test]
    fn normal_draws_are_fixed_by_the_seed_and_standard() {
        let mut first = Normal::new(7);
        let mut again = Normal::new(7);
        let draws: Vec<f64> = (0..20000).map(|_| first.next()).collect();
        assert!(draws.iter().take(10).all(|draw| *draw == again.next()));
        assert_ne!(Normal::new(8).next(), draws[0]);
        let mean = draws.iter().sum::<f64>() / draws.len() as f64;
        let sigma = crate::pocv::sigma::sample_sigma(&draws).unwrap();
        assert!(mean.abs() < 0.03 && (sigma - 1.0).abs() < 0.02, "{mean} {sigma}");
    }
}
