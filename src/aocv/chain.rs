use super::{BLOCK, Chain, Deck, INPUT, INPUT_EDGES, InputEdge, StageCell, WIRE, measure};
use crate::char::{Bench, CellSetup, Edge};
use crate::liberty::read::TimingGroup;
use crate::pocv::bench::Device;
use crate::runner::{Job, Measurements};
use crate::template::{self, Values};
use crate::wires::network::Network;
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;

/// The instance under which `crate::pocv::devices` names the devices of one cell.
const DEVICE_PREFIX: &str = "m.xdut.";
/// Each input edge settles through this many times the nominal delay of the longest chain...
const SETTLE_FACTOR: f64 = 1.25;
/// ... and this many times the nominal transition of one stage after it.
const SETTLE_TRANSITIONS: f64 = 3.0;
/// The largest time step is the nominal transition of one stage over this; the steps are held to
/// it, because the truncation error control alone moves a depth 1 delay by 7 % (a 2 ps step
/// against ngspice's own choice on the nominal chains). Against a 2 ps step, this step of about
/// 24 ps puts the nominal depth 16 delay 0.8 % late and the depth 1 delay 0.3 ps early, and it
/// takes the Monte Carlo to about two thirds of the time of a 12 ps step.
const STEPS_PER_TRANSITION: f64 = 2.0;
/// The print step is the largest step over this.
const PRINT_STEPS: f64 = 2.0;
/// Passes of the stage slew through the transition table, from the ramp's slew towards the slew
/// that a stage of the chain gives the next.
const SLEW_PASSES: usize = 8;
/// The input ramp starts after this delay, seconds.
const INPUT_DELAY_S: f64 = 10e-12;

/// The nominal delay and transition of one stage, cell and wire, in seconds; the run length of
/// the chain deck is set from them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageEstimate {
    pub delay: f64,
    pub transition: f64,
}

/// What the chain deck is built from.
pub struct ChainBench<'a> {
    pub bench: &'a Bench<'a>,
    /// the stage cell, its netlist as the deck names it and its slew axis in library units
    pub cell: &'a CellSetup,
    /// the pins of the stage cell
    pub stage_cell: &'a StageCell,
    /// the RC network of the wire between two stages
    pub network: &'a Network,
    /// the devices of one stage cell, under `xdut` as `crate::pocv::devices` names them
    pub devices: &'a [Device],
    pub stage: StageEstimate,
}

/// Every path delay of both chains, seconds, by chain, depth and input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct PathSamples {
    /// the delay of each sample, in sample order
    pub samples: BTreeMap<(Chain, usize, InputEdge), Vec<f64>>,
    pub nominal: BTreeMap<(Chain, usize, InputEdge), f64>,
}

fn number(value: f64) -> String {
    format!("{value:.9e}")
}

/// The middle slew of a slew axis, the one above the middle of an even axis.
pub fn middle_slew(slews: &[f64]) -> Result<f64> {
    ensure!(!slews.is_empty(), "an empty slew axis");
    Ok(slews[slews.len() / 2])
}

/// The nominal estimate of one stage inside a chain from the cell's timing group at `load`
/// (library units), with the wire's own delay added: the larger of the two edges of each figure,
/// at the slew that the stage's own transition settles to from `slew` in `SLEW_PASSES` passes.
pub fn stage_estimate(group: &TimingGroup, slew: f64, load: f64, time_unit_s: f64, wire_delay_s: f64) -> Result<StageEstimate> {
    let transitions = (group.rise_transition.as_ref(), group.fall_transition.as_ref());
    let (Some(rise), Some(fall)) = transitions else { bail!("the timing group of {} has no transition", group.related_pin) };
    let at = |table: &crate::liberty::table::Table, slew: f64| crate::liberty::table::interpolate(table, slew, load);
    let mut stage_slew = slew;
    for _ in 0..SLEW_PASSES {
        stage_slew = at(rise, stage_slew)?.max(at(fall, stage_slew)?);
        ensure!(stage_slew.is_finite() && stage_slew > 0.0, "a stage transition of {stage_slew} library units");
    }
    let estimate = StageEstimate {
        delay: at(&group.cell_rise, stage_slew)?.max(at(&group.cell_fall, stage_slew)?).max(0.0) * time_unit_s + wire_delay_s,
        transition: stage_slew * time_unit_s,
    };
    ensure!(estimate.delay.is_finite() && estimate.delay > 0.0, "a stage delay estimate of {} s", estimate.delay);
    Ok(estimate)
}

/// The node of the output of stage k, the near end of net k.
fn near_node(chain: Chain, stage: usize) -> String {
    format!("{}_near", chain.net(stage))
}

/// The node of the input of stage k + 1, the far end of net k, where the tap of depth k is read.
/// The shared net has a far end on each path.
pub fn far_node(chain: Chain, stage: usize) -> String {
    if stage == 1 && chain.shares_first() { format!("{}_far_{}", chain.net(stage), chain.prefix()) } else { format!("{}_far", chain.net(stage)) }
}

/// The input node of stage k: the driving source for the first stage, the far end of the wire
/// before it for the others.
fn input_node(chain: Chain, stage: usize) -> String {
    if stage == 1 { INPUT.to_string() } else { far_node(chain, stage - 1) }
}

pub fn wire_subckt() -> String {
    format!("wire_{WIRE}")
}

/// The instance of the wire copy that net k is made of, one copy on each path of the shared net.
pub fn wire_instance(chain: Chain, stage: usize) -> String {
    if stage == 1 && chain.shares_first() { format!("xw{}_{}", chain.net(stage), chain.prefix()) } else { format!("xw{}", chain.net(stage)) }
}

/// Every stage and receiver of a deck's chains, in deck order, the shared instance once.
pub fn stages(chains: &[Chain]) -> Vec<(Chain, usize)> {
    chains.iter().flat_map(|chain| (1..=chain.stages() + 1).filter(|stage| chain.lists(*stage)).map(move |stage| (*chain, stage))).collect()
}

/// The path of a device of one cell in stage k of a chain.
pub fn stage_path(device: &Device, chain: Chain, stage: usize) -> Result<String> {
    let inner = device.path.strip_prefix(DEVICE_PREFIX).with_context(|| format!("device {} is not under {DEVICE_PREFIX}", device.path))?;
    ensure!(!inner.is_empty(), "device path {} names nothing under the cell", device.path);
    Ok(format!("m.x{}.{inner}", chain.instance(stage)))
}

/// The devices of every stage and receiver of a deck, in `stages` order, each device in its
/// cell's order.
pub fn chain_devices(devices: &[Device], chains: &[Chain]) -> Result<Vec<Device>> {
    ensure!(!devices.is_empty(), "a stage cell without a device under variation");
    let mut all = Vec::new();
    for (chain, stage) in stages(chains) {
        for device in devices {
            all.push(Device { path: stage_path(device, chain, stage)?, ..device.clone() });
        }
    }
    Ok(all)
}

/// The cell instance of every stage and receiver, each side input tied to a rail, and the wire
/// copy each stage drives.
fn stage_lines(cell: &CellSetup, stage_cell: &StageCell, chains: &[Chain]) -> Result<String> {
    let (input, output) = (&stage_cell.input, &stage_cell.output);
    ensure!(cell.inputs.contains(input) && cell.outputs.contains(output), "{} has no input {input} or output {output}", cell.name);
    for other in cell.inputs.iter().filter(|pin| *pin != input) {
        ensure!(stage_cell.ties.iter().filter(|(pin, _)| pin == other).count() == 1, "side input {other} of {} is not held once", cell.name);
    }
    ensure!(stage_cell.ties.len() + 1 == cell.inputs.len(), "{} ties on {} with {} inputs", stage_cell.ties.len(), cell.name, cell.inputs.len());
    let mut lines = Vec::new();
    for chain in chains {
        for stage in 1..=chain.stages() + 1 {
            let receiver = stage == chain.stages() + 1;
            if chain.lists(stage) {
                let out = if receiver { format!("{}_open", chain.instance(stage)) } else { near_node(*chain, stage) };
                let ports: Vec<String> = cell
                    .ports
                    .iter()
                    .map(|port| {
                        if port == input {
                            input_node(*chain, stage)
                        } else if port == output {
                            out.clone()
                        } else if let Some((_, high)) = stage_cell.ties.iter().find(|(pin, _)| pin == port) {
                            if *high { "VPWR".to_string() } else { "VGND".to_string() }
                        } else {
                            port.clone()
                        }
                    })
                    .collect();
                lines.push(format!("x{} {} {}", chain.instance(stage), ports.join(" "), cell.name));
            }
            if !receiver {
                lines.push(format!("{} {} {} {}", wire_instance(*chain, stage), near_node(*chain, stage), far_node(*chain, stage), wire_subckt()));
            }
        }
    }
    Ok(lines.join("\n"))
}

/// The edge of the tap of `depth` under an input edge: odd depths invert.
pub fn tap_edge(depth: usize, edge: InputEdge) -> Edge {
    let rising = (edge == InputEdge::Rise) == (depth % 2 == 0);
    if rising { Edge::Rise } else { Edge::Fall }
}

/// Every measurement of a run of `deck` tagged `tag`.
pub fn run_measures(deck: Deck, tag: &str) -> Vec<String> {
    let mut names = Vec::new();
    for chain in deck.chains() {
        let chain = *chain;
        for depth in chain.measured() {
            for edge in INPUT_EDGES {
                names.push(measure(tag, chain, *depth, edge));
            }
        }
    }
    names
}

/// The input ramps and the run length, seconds.
struct Timing {
    rise_ramp: f64,
    fall_ramp: f64,
    width: f64,
    stop: f64,
    max_step: f64,
}

fn timing(chains: &ChainBench, deck: Deck) -> Result<Timing> {
    let header = chains.bench.header;
    let slew = middle_slew(&chains.cell.axes.slews)? * header.time_unit_s;
    let rise_ramp = crate::char::ramp_time(slew, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise, header.slew_derate_from_library)?;
    let fall_ramp = crate::char::ramp_time(slew, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall, header.slew_derate_from_library)?;
    let StageEstimate { delay, transition } = chains.stage;
    ensure!(delay.is_finite() && delay > 0.0 && transition.is_finite() && transition > 0.0, "a stage estimate of {delay} s delay and {transition} s transition");
    let longest = deck.chains().iter().map(|chain| chain.stages()).max().unwrap_or(0) as f64;
    let settle = SETTLE_FACTOR * longest * delay + SETTLE_TRANSITIONS * transition;
    let width = settle + fall_ramp;
    let stop = INPUT_DELAY_S + rise_ramp + width + fall_ramp + settle;
    Ok(Timing { rise_ramp, fall_ramp, width, stop, max_step: transition / STEPS_PER_TRANSITION })
}

/// One transient after `changes`, with every path delay measured under `tag`.
fn run_stanza(chains: &ChainBench, deck: Deck, timing: &Timing, changes: &str, tag: &str, label: &str) -> Result<String> {
    let (header, vdd) = (chains.bench.header, chains.bench.corner.vdd);
    let mut measures = Vec::new();
    for chain in deck.chains() {
        let chain = *chain;
        for depth in chain.measured() {
            ensure!((1..=chain.stages()).contains(depth), "a tap at depth {depth} of a chain of {} stages", chain.stages());
            for edge in INPUT_EDGES {
                let (trigger_pct, trigger_word) = match edge {
                    InputEdge::Rise => (header.input_threshold_pct_rise, "rise"),
                    InputEdge::Fall => (header.input_threshold_pct_fall, "fall"),
                };
                let target = tap_edge(*depth, edge);
                let target_pct = match target {
                    Edge::Rise => header.input_threshold_pct_rise,
                    Edge::Fall => header.input_threshold_pct_fall,
                };
                // the input and every tap switch once on each edge, the rising input first
                measures.push(format!(
                    "meas tran {} trig v({INPUT}) val={} {trigger_word}=1 targ v({}) val={} {}=1",
                    measure(tag, chain, *depth, edge),
                    number(trigger_pct / 100.0 * vdd),
                    far_node(chain, *depth),
                    number(target_pct / 100.0 * vdd),
                    target.word()
                ));
            }
        }
    }
    let values = Values::from([
        ("label", label.to_string()),
        ("changes", changes.to_string()),
        ("step", number(timing.max_step / PRINT_STEPS)),
        ("stop", number(timing.stop)),
        ("max_step", number(timing.max_step)),
        ("measures", measures.join("\n")),
    ]);
    template::render(&template::load(chains.bench.templates, "spice/aocv_chain_run.sp")?, &values)
}

fn deck_text(chains: &ChainBench, deck: Deck, timing: &Timing, section: &str, label: &str, runs: &[String]) -> Result<String> {
    let bench = chains.bench;
    let mut values = bench.header_values(chains.cell)?;
    values.remove("ports");
    values.insert("section", section.to_string());
    values.insert("label", label.to_string());
    values.insert("wire", WIRE.to_string());
    values.insert("wire_subckt", wire_subckt());
    values.insert("network", crate::wires::bench::network_lines(chains.network, "near", "far")?);
    values.insert("stages", stage_lines(chains.cell, chains.stage_cell, deck.chains())?);
    values.insert("input", INPUT.to_string());
    values.insert("vdd", number(bench.corner.vdd));
    values.insert("delay", number(INPUT_DELAY_S));
    values.insert("rise_ramp", number(timing.rise_ramp));
    values.insert("fall_ramp", number(timing.fall_ramp));
    values.insert("width", number(timing.width));
    values.insert("period", number(2.0 * timing.stop));
    values.insert("runs", runs.join("\n"));
    template::render(&template::load(bench.templates, "spice/aocv_chain.sp")?, &values)
}

/// The label of a deck's runs: the chains' own as before, the shared-instance netlist's named.
fn deck_label(deck: Deck, label: &str) -> String {
    match deck {
        Deck::Chains => label.to_string(),
        Deck::Shared => format!("{}, {label}", deck.title()),
    }
}

/// The nominal run of a deck in the corner's section, tagged `n`.
pub fn nominal_job(chains: &ChainBench, deck: Deck) -> Result<Job> {
    let timing = timing(chains, deck)?;
    let run = run_stanza(chains, deck, &timing, "", "n", "nominal")?;
    let text = deck_text(chains, deck, &timing, &chains.bench.corner.section, &deck_label(deck, "nominal"), &[run])?;
    Ok(Job { name: format!("AOCV {} of {} and {WIRE}, nominal", deck.title(), chains.cell.name), deck: text, measures: run_measures(deck, "n") })
}

/// The lines that draw sample `sample`: `setseed` of the base seed plus the sample number,
/// `mc_source` for the kit's threshold draw, and our oxide draw on every device of every stage,
/// from the same seed, as POCV draws one cell.
pub fn sample_changes(all_devices: &[Device], base_seed: u64, sample: usize) -> Result<String> {
    ensure!(base_seed > 0, "ngspice takes no seed of 0");
    let seed = base_seed + sample as u64;
    let oxides = crate::pocv::bench::oxide_draws(all_devices, seed);
    let mut lines = vec![format!("setseed {seed}"), "mc_source".to_string()];
    for (device, oxide) in all_devices.iter().zip(&oxides) {
        ensure!(oxide.is_finite() && *oxide > 0.0, "an oxide draw of {oxide} m on {}", device.path);
        lines.push(format!("altermod @{}[toxe] = {}", device.path, number(*oxide)));
    }
    Ok(lines.join("\n"))
}

/// Samples `first` to `first + count - 1` in one deck of the corner's mismatch section, sample k
/// tagged `sK`.
pub fn monte_carlo_job(chains: &ChainBench, deck: Deck, first: usize, count: usize) -> Result<Job> {
    ensure!(count > 0, "a Monte Carlo block of no sample");
    let timing = timing(chains, deck)?;
    let all_devices = chain_devices(chains.devices, deck.chains())?;
    let mut runs = Vec::new();
    let mut expected = Vec::new();
    for sample in first..first + count {
        let tag = format!("s{sample}");
        let changes = sample_changes(&all_devices, deck.seed(), sample)?;
        runs.push(run_stanza(chains, deck, &timing, &changes, &tag, &format!("sample {sample}"))?);
        expected.extend(run_measures(deck, &tag));
    }
    let label = format!("samples {first} to {}", first + count - 1);
    let section = format!("{}_mm", chains.bench.corner.section);
    let text = deck_text(chains, deck, &timing, &section, &deck_label(deck, &format!("Monte Carlo {label}")), &runs)?;
    Ok(Job { name: format!("AOCV {} of {} and {WIRE}, Monte Carlo {label}", deck.title(), chains.cell.name), deck: text, measures: expected })
}

/// Every block of `samples` samples, `BLOCK` to a deck.
pub fn monte_carlo_jobs(chains: &ChainBench, deck: Deck, samples: usize) -> Result<Vec<Job>> {
    crate::runner::fills_blocks(samples, BLOCK)?;
    (0..samples).step_by(BLOCK).map(|first| monte_carlo_job(chains, deck, first, BLOCK)).collect()
}

fn delay(values: &Measurements, name: &str) -> Result<f64> {
    let value = *values.get(name).with_context(|| format!("measurement {name} is missing"))?;
    ensure!(value.is_finite() && value > 0.0, "measurement {name} is {value}");
    Ok(value)
}

/// The nominal delays from the nominal run and each sample's delays from the blocks of
/// `monte_carlo_jobs`, block k holding samples `k * BLOCK` on. A missing or non-finite delay,
/// a block short of its samples or a sample count that does not fill the blocks fails.
pub fn path_delays(deck: Deck, nominal: &Measurements, blocks: &[Measurements], samples: usize) -> Result<PathSamples> {
    crate::runner::fills_blocks(samples, BLOCK)?;
    ensure!(blocks.len() == samples / BLOCK, "{} blocks of Monte Carlo results for {samples} samples in blocks of {BLOCK}", blocks.len());
    let mut found = PathSamples { samples: BTreeMap::new(), nominal: BTreeMap::new() };
    for chain in deck.chains() {
        let chain = *chain;
        for depth in chain.measured() {
            for edge in INPUT_EDGES {
                let key = (chain, *depth, edge);
                found.nominal.insert(key, delay(nominal, &measure("n", chain, *depth, edge))?);
                let mut list = Vec::with_capacity(samples);
                for sample in 0..samples {
                    let block = &blocks[sample / BLOCK];
                    list.push(delay(block, &measure(&format!("s{sample}"), chain, *depth, edge)).with_context(|| format!("sample {sample}"))?);
                }
                found.samples.insert(key, list);
            }
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::aocv::{BASE_SEED, CHAINS, SAMPLES, SHARED, SHARED_SEED};
    use crate::wires::network::{Pin, Resistor};

    fn network() -> Network {
        let pin = |instance: &str, pin: &str, node: usize, output: bool| Pin { instance: instance.into(), pin: pin.into(), node, output };
        Network {
            net: WIRE.into(),
            nodes: vec!["a".into(), "b".into(), "c".into()],
            driver: Some(pin("u1", "Y", 0, true)),
            receivers: vec![pin("u2", "A", 2, false)],
            resistors: vec![Resistor { a: 0, b: 1, ohms: 20.0, length_um: None }, Resistor { a: 1, b: 2, ohms: 30.0, length_um: Some(200.0) }],
            grounded: vec![(0, 1e-15), (1, 10e-15), (2, 2e-15)],
            coupling: Vec::new(),
        }
    }

    fn device(index: usize, nmos: bool) -> Device {
        Device {
            instance: format!("X{index}"),
            device: if nmos { "sky130_fd_pr__nfet_01v8" } else { "sky130_fd_pr__pfet_01v8_hvt" }.into(),
            path: format!("m.xdut.x{index}.msky130_fd_pr__{}", if nmos { "nfet_01v8" } else { "pfet_01v8_hvt" }),
            nmos,
            delvto: 0.0,
            vth_sigma: 0.01,
            tox_sigma: 5e-11,
            tox: 4.148e-9,
        }
    }

    fn cell() -> CellSetup {
        let mut cell = crate::char::testing::demo_cell(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A"]);
        cell.name = "sky130_fd_sc_hd__clkinv_8".into();
        cell.axes.slews = vec![0.01, 0.1, 0.3];
        cell
    }

    fn inverter_stage() -> StageCell {
        StageCell { name: "sky130_fd_sc_hd__clkinv_8".into(), input: "A".into(), output: "Y".into(), ties: vec![] }
    }

    fn with_chains<T>(run: impl FnOnce(&ChainBench) -> T) -> T {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let header = crate::char::testing::kit_header();
        let corner = crate::char::testing::typical();
        let bench = Bench::new(&root, root.join("nokit.spice"), &header, &corner);
        let (cell, network, devices) = (cell(), network(), vec![device(0, true), device(1, false)]);
        let stage_cell = inverter_stage();
        let chains = ChainBench { bench: &bench, cell: &cell, stage_cell: &stage_cell, network: &network, devices: &devices, stage: StageEstimate { delay: 50e-12, transition: 80e-12 } };
        run(&chains)
    }

    #[test]
    fn the_deck_names_every_stage_and_wire_copy() {
        let job = with_chains(|chains| nominal_job(chains, Deck::Chains).unwrap());
        let lines: Vec<&str> = job.deck.lines().collect();
        let cells = lines.iter().filter(|line| line.starts_with('x') && line.ends_with(" sky130_fd_sc_hd__clkinv_8")).count();
        let wires = lines.iter().filter(|line| line.starts_with("xw") && line.ends_with(" wire_met2_200")).count();
        assert_eq!((cells, wires), (16 + 1 + 12 + 1, 16 + 12));
        for (chain, stage) in stages(&CHAINS) {
            let cell = format!("x{} ", chain.instance(stage));
            assert_eq!(lines.iter().filter(|line| line.starts_with(&cell)).count(), 1, "{cell}");
        }
        assert!(lines.contains(&"xf1 in VGND VNB VPB VPWR fn1_near sky130_fd_sc_hd__clkinv_8"));
        assert!(lines.contains(&"xwfn1 fn1_near fn1_far wire_met2_200"));
        assert!(lines.contains(&"xf2 fn1_far VGND VNB VPB VPWR fn2_near sky130_fd_sc_hd__clkinv_8"));
        assert!(lines.contains(&"xf17 fn16_far VGND VNB VPB VPWR f17_open sky130_fd_sc_hd__clkinv_8"));
        assert!(lines.contains(&"xc13 cn12_far VGND VNB VPB VPWR c13_open sky130_fd_sc_hd__clkinv_8"));
        assert_eq!(lines.iter().filter(|line| line.starts_with(".subckt wire_met2_200 near far")).count(), 1);
        assert_eq!(lines.iter().filter(|line| line.starts_with("meas tran ")).count(), 34);
        assert_eq!(job.measures.len(), 34);
        assert!(lines.contains(&"meas tran n_c7_rise trig v(in) val=9.000000000e-1 rise=1 targ v(cn7_far) val=9.000000000e-1 fall=1"));
        assert!(lines.contains(&"meas tran n_f1_rise trig v(in) val=9.000000000e-1 rise=1 targ v(fn1_far) val=9.000000000e-1 fall=1"));
        assert!(lines.contains(&"meas tran n_c12_fall trig v(in) val=9.000000000e-1 fall=1 targ v(cn12_far) val=9.000000000e-1 fall=1"));
        assert!(job.deck.contains(".lib \"") && job.deck.contains("nokit.spice\" tt\n"));
    }

    #[test]
    fn devices_move_to_each_stage() {
        assert_eq!(stage_path(&device(0, true), Chain::Fit, 1).unwrap(), "m.xf1.x0.msky130_fd_pr__nfet_01v8");
        assert_eq!(stage_path(&device(1, false), Chain::Check, 13).unwrap(), "m.xc13.x1.msky130_fd_pr__pfet_01v8_hvt");
        let stray = Device { path: "m.xother.x0.msky130_fd_pr__nfet_01v8".into(), ..device(0, true) };
        assert!(stage_path(&stray, Chain::Fit, 1).is_err());
        assert!(stage_path(&Device { path: "m.xdut.".into(), ..device(0, true) }, Chain::Fit, 1).is_err());
        let all = chain_devices(&[device(0, true), device(1, false)], &CHAINS).unwrap();
        assert_eq!(all.len(), 2 * 30);
        assert_eq!(all[2].path, "m.xf2.x0.msky130_fd_pr__nfet_01v8");
        assert_eq!(all[59].path, "m.xc13.x1.msky130_fd_pr__pfet_01v8_hvt");
    }

    #[test]
    fn a_sample_draws_every_device_of_every_stage_from_its_seed() {
        let job = with_chains(|chains| monte_carlo_job(chains, Deck::Chains, 3, 2).unwrap());
        assert!(job.deck.contains(".lib \"") && job.deck.contains("nokit.spice\" tt_mm\n"));
        let altered: Vec<&str> = job.deck.lines().filter(|line| line.starts_with("altermod ")).collect();
        assert_eq!(altered.len(), 2 * 2 * 30);
        let devices = [device(0, true), device(1, false)];
        let all = chain_devices(&devices, &CHAINS).unwrap();
        let draws = crate::pocv::bench::oxide_draws(&all, BASE_SEED + 3);
        // the first stage takes the draws POCV gives one cell of the same seed
        assert_eq!(draws[..2], crate::pocv::bench::oxide_draws(&devices, BASE_SEED + 3)[..]);
        assert_eq!(altered[59], format!("altermod @m.xc13.x1.msky130_fd_pr__pfet_01v8_hvt[toxe] = {}", number(draws[59])));
        let setseed = job.deck.find("setseed 4004\nmc_source\naltermod @m.xf1.x0.").unwrap();
        assert!(setseed < job.deck.find("setseed 4005\nmc_source\n").unwrap());
        assert!(job.measures.contains(&"s3_f16_rise".to_string()) && job.measures.contains(&"s4_c3_fall".to_string()));
        assert_eq!(job.measures.len(), 2 * 34);
        assert!(with_chains(|chains| monte_carlo_job(chains, Deck::Chains, 0, 0)).is_err());
        assert_eq!(with_chains(|chains| monte_carlo_jobs(chains, Deck::Chains, 100).unwrap().len()), 2);
        assert!(with_chains(|chains| monte_carlo_jobs(chains, Deck::Chains, 125)).is_err());
    }

    #[test]
    fn the_shared_instance_drives_both_paths_once() {
        let job = with_chains(|chains| monte_carlo_job(chains, Deck::Shared, 0, 1).unwrap());
        let lines: Vec<&str> = job.deck.lines().collect();
        let cells = lines.iter().filter(|line| line.starts_with('x') && line.ends_with(" sky130_fd_sc_hd__clkinv_8")).count();
        let wires = lines.iter().filter(|line| line.starts_with("xw") && line.ends_with(" wire_met2_200")).count();
        assert_eq!((cells, wires), (1 + 2 + 16, 2 + 16));
        assert!(lines.contains(&"xs1 in VGND VNB VPB VPWR sn1_near sky130_fd_sc_hd__clkinv_8"));
        assert!(lines.contains(&"xwsn1_a sn1_near sn1_far_a wire_met2_200"));
        assert!(lines.contains(&"xwsn1_b sn1_near sn1_far_b wire_met2_200"));
        assert!(lines.contains(&"xa2 sn1_far_a VGND VNB VPB VPWR an2_near sky130_fd_sc_hd__clkinv_8"));
        assert!(lines.contains(&"xb2 sn1_far_b VGND VNB VPB VPWR bn2_near sky130_fd_sc_hd__clkinv_8"));
        assert!(lines.contains(&"xb17 bn16_far VGND VNB VPB VPWR b17_open sky130_fd_sc_hd__clkinv_8"));
        assert!(lines.contains(&"meas tran s0_a2_fall trig v(in) val=9.000000000e-1 fall=1 targ v(an2_far) val=9.000000000e-1 fall=1"));
        assert!(lines.contains(&"meas tran s0_b16_rise trig v(in) val=9.000000000e-1 rise=1 targ v(bn16_far) val=9.000000000e-1 rise=1"));
        assert_eq!(job.measures, ["s0_a2_rise", "s0_a2_fall", "s0_b16_rise", "s0_b16_fall"]);
        assert!(job.deck.contains(&format!("setseed {SHARED_SEED}\nmc_source\naltermod @m.xs1.x0.")), "its own seeds");
        assert_eq!(job.deck.matches("altermod @m.xs1.").count(), 2, "the shared instance is drawn once");
        assert_eq!(chain_devices(&[device(0, true)], &SHARED).unwrap().len(), 19);
        assert!(job.deck.starts_with("* sard AOCV chains: sky130_fd_sc_hd__clkinv_8 stages joined by copies of wire met2_200, shared-instance netlist, Monte Carlo samples 0 to 0\n"));
    }

    #[test]
    fn side_inputs_are_tied_to_the_rails() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let header = crate::char::testing::kit_header();
        let corner = crate::char::testing::typical();
        let bench = Bench::new(&root, root.join("nokit.spice"), &header, &corner);
        let mut cell = crate::char::testing::demo_cell(&["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"], &["A1", "A2", "B1"]);
        cell.name = "sky130_fd_sc_hd__a21oi_1".into();
        cell.axes.slews = vec![0.01, 0.1, 0.3];
        let (network, devices) = (network(), vec![device(0, true)]);
        let mut stage_cell = StageCell { name: cell.name.clone(), input: "A1".into(), output: "Y".into(), ties: vec![("A2".into(), true), ("B1".into(), false)] };
        let chains = |stage_cell: &StageCell| {
            let chains = ChainBench { bench: &bench, cell: &cell, stage_cell, network: &network, devices: &devices, stage: StageEstimate { delay: 50e-12, transition: 80e-12 } };
            nominal_job(&chains, Deck::Chains)
        };
        let job = chains(&stage_cell).unwrap();
        assert!(job.deck.lines().any(|line| line == "xf2 fn1_far VPWR VGND VGND VNB VPB VPWR fn2_near sky130_fd_sc_hd__a21oi_1"), "{}", job.deck);
        stage_cell.ties.pop();
        assert!(chains(&stage_cell).is_err(), "B1 held by nothing");
        stage_cell.ties.push(("A2".into(), false));
        assert!(chains(&stage_cell).is_err(), "A2 held twice");
    }

    #[test]
    fn odd_depths_invert() {
        assert_eq!(tap_edge(1, InputEdge::Rise), Edge::Fall);
        assert_eq!(tap_edge(1, InputEdge::Fall), Edge::Rise);
        assert_eq!(tap_edge(12, InputEdge::Rise), Edge::Rise);
        assert_eq!(tap_edge(3, InputEdge::Fall), Edge::Rise);
    }

    /// The nominal run and `samples` samples of made-up delays, each the depth in tens of
    /// picoseconds plus a part of the sample number.
    fn results(samples: usize) -> (Measurements, Vec<Measurements>) {
        let value = |depth: usize, sample: usize| depth as f64 * 10e-12 + sample as f64 * 1e-15;
        let fill = |tag: &str, sample: usize, values: &mut Measurements| {
            for chain in CHAINS {
                for depth in chain.measured() {
                    for edge in INPUT_EDGES {
                        values.insert(measure(tag, chain, *depth, edge), value(*depth, sample));
                    }
                }
            }
        };
        let mut nominal = Measurements::new();
        fill("n", 0, &mut nominal);
        let mut blocks = vec![Measurements::new(); samples.div_ceil(BLOCK)];
        for sample in 0..samples {
            fill(&format!("s{sample}"), sample, &mut blocks[sample / BLOCK]);
        }
        (nominal, blocks)
    }

    #[test]
    fn path_delays_are_read_for_every_sample_tap_and_edge() {
        let (nominal, blocks) = results(SAMPLES);
        let found = path_delays(Deck::Chains, &nominal, &blocks, SAMPLES).unwrap();
        assert_eq!(found.samples.len(), 2 * (5 + 12));
        assert_eq!(found.nominal[&(Chain::Check, 12, InputEdge::Fall)], 120e-12);
        let list = &found.samples[&(Chain::Fit, 16, InputEdge::Rise)];
        assert_eq!(list.len(), SAMPLES);
        assert_eq!((list[0], list[199]), (160e-12, 160e-12 + 199e-15));
    }

    #[test]
    fn a_missing_measurement_fails() {
        let (mut nominal, mut blocks) = results(SAMPLES);
        blocks[3].remove("s190_c3_fall");
        let error = path_delays(Deck::Chains, &nominal, &blocks, SAMPLES).unwrap_err();
        assert!(format!("{error:#}").contains("s190_c3_fall is missing"), "{error:#}");
        let (_, mut blocks) = results(SAMPLES);
        nominal.remove("n_f8_rise");
        assert!(path_delays(Deck::Chains, &nominal, &blocks, SAMPLES).is_err());
        let (nominal, _) = results(SAMPLES);
        blocks[0].insert("s3_f2_fall".into(), f64::NAN);
        assert!(path_delays(Deck::Chains, &nominal, &blocks, SAMPLES).is_err());
        blocks[0].insert("s3_f2_fall".into(), -1e-12);
        assert!(path_delays(Deck::Chains, &nominal, &blocks, SAMPLES).is_err());
        blocks[0].insert("s3_f2_fall".into(), 20e-12);
        assert!(path_delays(Deck::Chains, &nominal, &blocks, SAMPLES).is_ok());
    }

    #[test]
    fn a_sample_count_short_of_200_fails() {
        let (nominal, blocks) = results(150);
        assert!(path_delays(Deck::Chains, &nominal, &blocks, SAMPLES).is_err());
        // a last block short of its samples
        let (nominal, blocks) = results(199);
        let error = path_delays(Deck::Chains, &nominal, &blocks, SAMPLES).unwrap_err();
        assert!(format!("{error:#}").contains("sample 199"), "{error:#}");
        // a count that does not fill its blocks
        let (nominal, blocks) = results(SAMPLES);
        assert!(path_delays(Deck::Chains, &nominal, &blocks, 190).is_err() && path_delays(Deck::Chains, &nominal, &blocks, 0).is_err());
        assert!(path_delays(Deck::Chains, &nominal, &blocks[..2], 100).is_ok());
    }

    #[test]
    fn the_stage_estimate_takes_the_slew_a_stage_gives_the_next() {
        let table = |values: [[f64; 2]; 2]| crate::liberty::table::Table { slews: vec![0.01, 0.21], loads: vec![0.01, 0.11], values: values.iter().map(|row| row.to_vec()).collect() };
        // transitions of 0.02 + 0.5 slew settle at 0.04 from any start; the larger delay is
        // 0.02 + (slew - 0.01) + (load - 0.01)
        let group = TimingGroup {
            related_pin: "A".into(),
            timing_sense: "negative_unate".into(),
            when: None,
            cell_rise: table([[0.02, 0.12], [0.22, 0.32]]),
            cell_fall: table([[0.01, 0.11], [0.21, 0.31]]),
            rise_transition: Some(table([[0.025, 0.025], [0.125, 0.125]])),
            fall_transition: Some(table([[0.02, 0.02], [0.12, 0.12]])),
        };
        let estimate = stage_estimate(&group, 0.2, 0.06, 1e-9, 5e-12).unwrap();
        assert!((estimate.transition - 0.04e-9).abs() < 0.001e-9, "{estimate:?}");
        assert!((estimate.delay - (0.02 + 0.03 + 0.05 + 0.005) * 1e-9).abs() < 0.001e-9, "{estimate:?}");
        assert!(stage_estimate(&TimingGroup { fall_transition: None, ..group }, 0.2, 0.06, 1e-9, 0.0).is_err());
    }
}
