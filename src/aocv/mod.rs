pub mod chain;
pub mod depth;
pub mod fit;
pub mod report;
pub mod script;
pub mod sta;

// NAMES

/// The two chains of one deck: the fit chain, tapped at the depths the derates are fitted over,
/// and the check chain, tapped at the depths OpenSTA is held to.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Chain {
    Fit,
    Check,
}

pub const CHAINS: [Chain; 2] = [Chain::Fit, Chain::Check];

/// The wire of the wire table between one stage and the next.
pub const WIRE: &str = "met2_200";
/// The cell of every stage and receiver.
pub const CELL: &str = "clkinv_8";
/// The port that drives both chains.
pub const INPUT: &str = "in";
/// Monte Carlo samples, in blocks of this many samples per ngspice process.
pub const SAMPLES: usize = 200;
pub const BLOCK: usize = 25;
pub const BASE_SEED: u64 = crate::pocv::BASE_SEED;

impl Chain {
    pub fn prefix(self) -> &'static str {
        match self {
            Chain::Fit => "f",
            Chain::Check => "c",
        }
    }

    pub fn stages(self) -> usize {
        match self {
            Chain::Fit => 16,
            Chain::Check => 12,
        }
    }

    /// The depths read from the chain: a tap after stage N is the far end of the wire that
    /// stage N drives, which loads it as the last stage of a chain of depth N is loaded.
    pub fn taps(self) -> &'static [usize] {
        match self {
            Chain::Fit => &[1, 2, 4, 8, 16],
            Chain::Check => &[3, 12],
        }
    }

    /// Stage k, counted from 1; stage `stages() + 1` is the receiver.
    pub fn instance(self, stage: usize) -> String {
        format!("{}{stage}", self.prefix())
    }

    /// The net from the output of stage k to the input of stage k + 1.
    pub fn net(self, stage: usize) -> String {
        format!("{}n{stage}", self.prefix())
    }
}

/// The input edge of a path delay.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum InputEdge {
    Rise,
    Fall,
}

pub const INPUT_EDGES: [InputEdge; 2] = [InputEdge::Rise, InputEdge::Fall];

impl InputEdge {
    pub fn word(self) -> &'static str {
        match self {
            InputEdge::Rise => "rise",
            InputEdge::Fall => "fall",
        }
    }
}

/// The measurement of the path delay from the input to the tap of `depth` on `chain`, for one
/// input edge, in a run tagged `tag` (`n` for the nominal run, `sK` for sample K).
pub fn measure(tag: &str, chain: Chain, depth: usize, edge: InputEdge) -> String {
    format!("{tag}_{}{depth}_{}", chain.prefix(), edge.word())
}

// RUN

/// What `sard aocv` needs besides the runner.
pub struct Request<'a> {
    pub bench: &'a crate::char::Bench<'a>,
    pub cell: &'a crate::char::CellSetup,
    pub devices: &'a [crate::pocv::bench::Device],
    pub network: &'a crate::wires::network::Network,
    pub nominal_liberty: &'a std::path::Path,
    pub folder: &'a std::path::Path,
    pub report: &'a std::path::Path,
    pub samples: usize,
    pub command: String,
    pub commit: String,
}

/// The chains in ngspice, nominal and over the Monte Carlo, the same chains in OpenSTA, the fit
/// and derates, their script, and OpenSTA's derated arrivals at depths 3 and 12 held to
/// ngspice's 3-sigma delays. The report is written before a missed check fails the run.
pub fn run(runner: &crate::runner::Runner, request: &Request) -> anyhow::Result<()> {
    use anyhow::Context;
    let bench = request.bench;
    let header = bench.header;
    let name = &request.cell.name;
    let ours = crate::liberty::read::read_file(request.nominal_liberty)?;
    let group = crate::liberty::read::timing_groups(&ours, name, "Y", "A")?.into_iter().next().with_context(|| format!("{name} has no timing group from A to Y"))?;
    let pin = crate::liberty::read::pin_capacitances(&ours, name)?.get("A").map(|pin| pin.capacitance).with_context(|| format!("{name} pin A has no capacitance"))?;
    let slew = chain::middle_slew(&request.cell.axes.slews)?;
    let wire_farads = request.network.total_capacitance();
    let load = wire_farads / header.capacitance_unit_f + pin;
    let wire_delay = crate::wires::bench::distributed_delay(request.network.total_resistance(), wire_farads, pin * header.capacitance_unit_f);
    let stage = chain::stage_estimate(&group, slew, load, header.time_unit_s, wire_delay)?;
    let chains = chain::ChainBench { bench, cell: request.cell, network: request.network, devices: request.devices, stage };

    // NGSPICE
    let mut jobs = vec![chain::nominal_job(&chains)?];
    jobs.extend(chain::monte_carlo_jobs(&chains, request.samples)?);
    let mut results = Vec::new();
    for (job, result) in jobs.iter().zip(runner.run_all("AOCV chains", &jobs)) {
        results.push(result.with_context(|| format!("job {}", job.name))?);
    }
    let monte_carlo_seconds: f64 = results[1..].iter().map(|values| values.get(crate::runner::SECONDS).copied().unwrap_or(0.0)).sum();
    let paths = chain::path_delays(&results[0], &results[1..], request.samples)?;

    // OPENSTA, NOMINAL
    let nominal = sta::nominal(request.folder, request.nominal_liberty, request.network, name, slew)?;
    let arrival = |chain: Chain, depth: usize, edge: InputEdge, timing: sta::Timing| -> anyhow::Result<f64> {
        Ok(nominal.get(&(chain, depth, edge, timing)).copied().with_context(|| format!("OpenSTA gave no arrival at depth {depth} of the {} chain", chain.prefix()))? * 1e-9)
    };
    let mut depth_one = [(0.0, 0.0); 2];
    for (index, edge) in INPUT_EDGES.iter().enumerate() {
        let spice = *paths.nominal.get(&(Chain::Fit, 1, *edge)).context("no nominal delay at depth 1")?;
        let sta = arrival(Chain::Fit, 1, *edge, sta::Timing::Late)?;
        fit::depth_one_agrees(sta, spice).with_context(|| format!("from a {} input", edge.word()))?;
        depth_one[index] = (sta, spice);
    }

    // FIT AND DERATES
    let mut fit_stats: [Vec<fit::DepthStats>; 2] = [Vec::new(), Vec::new()];
    let mut sta_delays: [Vec<f64>; 2] = [Vec::new(), Vec::new()];
    for (index, edge) in INPUT_EDGES.iter().enumerate() {
        for depth in Chain::Fit.taps() {
            let delays = paths.samples.get(&(Chain::Fit, *depth, *edge)).with_context(|| format!("no samples at depth {depth}"))?;
            fit_stats[index].push(fit::depth_stats(*depth, delays)?);
        }
        for depth in 1..=fit::DEEPEST {
            sta_delays[index].push(arrival(Chain::Fit, depth, *edge, sta::Timing::Late)?);
        }
    }
    let mean_fit = [fit::fit_mean(&fit_stats[0])?, fit::fit_mean(&fit_stats[1])?];
    let sigma_fit = [fit::fit_sigma(&fit_stats[0])?, fit::fit_sigma(&fit_stats[1])?];
    let (early, late) = fit::derate_table(&mean_fit, &sigma_fit, request.samples, &sta_delays)?;
    let derates = script::Derates { early: early.clone(), late: late.clone() };

    // OPENSTA, DERATED
    let checked = sta::check(request.folder, request.nominal_liberty, request.network, name, slew, &derates)?;
    let mut checks = Vec::new();
    for depth in Chain::Check.taps() {
        for edge in INPUT_EDGES {
            let delays = paths.samples.get(&(Chain::Check, *depth, edge)).with_context(|| format!("no samples at depth {depth} of the check chain"))?;
            let stats = fit::depth_stats(*depth, delays)?;
            let found = |timing: sta::Timing| -> anyhow::Result<f64> {
                Ok(checked.get(&(Chain::Check, *depth, edge, timing)).copied().with_context(|| format!("OpenSTA gave no derated arrival at depth {depth}"))? * 1e-9)
            };
            let (early, late) = (found(sta::Timing::Early)?, found(sta::Timing::Late)?);
            let error = fit::bound_check(late, early, &stats).err().map(|error| format!("from a {} input, {error}", edge.word()));
            println!(
                "aocv: depth {depth} from a {} input: early {:.2} ps against {:.2} ps, late {:.2} ps against {:.2} ps{}",
                edge.word(),
                early * 1e12,
                (stats.mean - 3.0 * stats.sigma) * 1e12,
                late * 1e12,
                (stats.mean + 3.0 * stats.sigma) * 1e12,
                error.as_ref().map(|error| format!(": {error}")).unwrap_or_default()
            );
            checks.push(report::CheckRow { depth: *depth, edge: edge.word(), stats, early, late, error });
        }
    }

    // REPORT
    let outcome = report::Outcome {
        command: request.command.clone(),
        commit: request.commit.clone(),
        corner: bench.corner.name.clone(),
        samples: request.samples,
        fit_stats,
        mean_fit,
        sigma_fit,
        sta: sta_delays,
        depth_one,
        early,
        late,
        checks: checks.clone(),
        monte_carlo_seconds,
        jobs: jobs.len(),
    };
    if let Some(folder) = request.report.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(request.report, report::render(&outcome))?;
    println!("aocv: wrote {} and the derate script {}", request.report.display(), request.folder.join("derates.tcl").display());
    let misses: Vec<String> = checks.iter().filter_map(|row| row.error.clone()).collect();
    anyhow::ensure!(misses.is_empty(), "the AOCV bound check missed:\n  {}", misses.join("\n  "));
    Ok(())
}
