pub mod chain;
pub mod command;
pub mod depth;
pub mod fit;
pub mod items;
pub mod netlist;
pub mod paths;
pub mod report;
pub mod script;
pub mod stage;
pub mod sta;

// NAMES

/// The paths of the two decks. The fit chain is tapped at the depths the derates are fitted over
/// and the check chain at the depths OpenSTA is held to; every stage of the check chain is also
/// measured, for the tapped case. The short and long paths start at one shared instance.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Chain {
    Fit,
    Check,
    Short,
    Long,
}

pub const CHAINS: [Chain; 2] = [Chain::Fit, Chain::Check];
pub const SHARED: [Chain; 2] = [Chain::Short, Chain::Long];

/// The wire of the wire table between one stage and the next.
pub const WIRE: &str = "met2_200";
/// The cell of the shared-instance netlist and of the tapped chain.
pub const CELL: &str = "clkinv_8";
/// The port that drives every chain.
pub const INPUT: &str = "in";
/// Monte Carlo samples, in blocks of this many samples per ngspice process. A chain deck takes
/// about 10 s to load, so its blocks are twice as long as POCV's, which saves four loads a deck.
pub const SAMPLES: usize = 200;
pub const BLOCK: usize = 50;
pub const BASE_SEED: u64 = crate::pocv::BASE_SEED;
/// Base seed of the shared-instance deck, whose samples stay clear of the chains' seeds.
pub const SHARED_SEED: u64 = 5001;
/// The chain input of each cell that is chained: its other inputs are held at the
/// non-controlling values of the slowest side state.
pub const CHAINED: [(&str, &str); 3] = [("clkinv_8", "A"), ("a221oi_2", "A1"), ("mux2i_1", "A0")];

const CHECK_MEASURED: [usize; 12] = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12];

impl Chain {
    pub fn prefix(self) -> &'static str {
        match self {
            Chain::Fit => "f",
            Chain::Check => "c",
            Chain::Short => "a",
            Chain::Long => "b",
        }
    }

    pub fn stages(self) -> usize {
        match self {
            Chain::Fit => 16,
            Chain::Check => 12,
            Chain::Short => 2,
            Chain::Long => 16,
        }
    }

    /// The depths of the chain's endpoints: a tap after stage N is the far end of the wire that
    /// stage N drives, which loads it as the last stage of a chain of depth N is loaded.
    pub fn taps(self) -> &'static [usize] {
        match self {
            Chain::Fit => &[1, 2, 4, 8, 16],
            Chain::Check => &[3, 12],
            Chain::Short => &[2],
            Chain::Long => &[16],
        }
    }

    /// The depths ngspice measures: the taps, and every stage of the check chain.
    pub fn measured(self) -> &'static [usize] {
        match self {
            Chain::Check => &CHECK_MEASURED,
            _ => self.taps(),
        }
    }

    /// Whether stage 1 is the instance that the short and long paths share.
    pub fn shares_first(self) -> bool {
        matches!(self, Chain::Short | Chain::Long)
    }

    /// Stage k, counted from 1; stage `stages() + 1` is the receiver.
    pub fn instance(self, stage: usize) -> String {
        if stage == 1 && self.shares_first() { "s1".to_string() } else { format!("{}{stage}", self.prefix()) }
    }

    /// The net from the output of stage k to the input of stage k + 1.
    pub fn net(self, stage: usize) -> String {
        if stage == 1 && self.shares_first() { "sn1".to_string() } else { format!("{}n{stage}", self.prefix()) }
    }

    /// Whether the deck and netlist list stage k under this chain: the shared instance is listed
    /// under the short path only.
    pub fn lists(self, stage: usize) -> bool {
        !(self == Chain::Long && stage == 1)
    }
}

/// The two decks of a cell's Monte Carlo.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Deck {
    Chains,
    Shared,
}

impl Deck {
    pub fn chains(self) -> &'static [Chain] {
        match self {
            Deck::Chains => &CHAINS,
            Deck::Shared => &SHARED,
        }
    }

    pub fn seed(self) -> u64 {
        match self {
            Deck::Chains => BASE_SEED,
            Deck::Shared => SHARED_SEED,
        }
    }

    pub fn title(self) -> &'static str {
        match self {
            Deck::Chains => "chains",
            Deck::Shared => "shared-instance netlist",
        }
    }
}

/// How a cell sits in a chain: the input the chain runs through, the output, and each other
/// input held high or low.
#[derive(Debug, Clone, PartialEq)]
pub struct StageCell {
    pub name: String,
    pub input: String,
    pub output: String,
    pub ties: Vec<(String, bool)>,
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

/// What `sard aocv` needs for one cell besides the runner.
pub struct Request<'a> {
    pub bench: &'a crate::char::Bench<'a>,
    pub cell: &'a crate::char::CellSetup,
    pub nominal: &'a crate::liberty::read::Group,
    pub conditional: Option<&'a crate::liberty::read::Group>,
    pub devices: &'a [crate::pocv::bench::Device],
    pub network: &'a crate::wires::network::Network,
    pub nominal_liberty: &'a std::path::Path,
    pub folder: &'a std::path::Path,
    pub samples: usize,
    /// the tapped chain, on the cell of `CELL`
    pub tapped: bool,
    /// the shared-instance netlist, on the cell of `CELL`
    pub shared: bool,
    /// where the results of the decks come from or are kept
    pub stored: Stored<'a>,
    /// each endpoint of the cases retimed by its own path's depth as well
    pub paths: bool,
}

/// The results of a cell's decks: simulated, or simulated and kept in a folder, or taken from
/// a folder of stored results. Taken from a folder, every Monte Carlo block must be there, and
/// the nominal run of each deck is simulated again and must give its stored result.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stored<'a> {
    Simulated,
    From(&'a std::path::Path),
    To(&'a std::path::Path),
}

/// One path held to the bound: ngspice's statistics, OpenSTA's derated arrivals, and the miss.
#[derive(Debug, Clone)]
pub struct Bounded {
    pub chain: Chain,
    pub depth: usize,
    pub edge: InputEdge,
    pub stats: fit::DepthStats,
    pub early: f64,
    pub late: f64,
    pub error: Option<String>,
}

/// Each case of a cell's run, held to the bound or shown.
#[derive(Debug, Clone, Default)]
pub struct Cases {
    /// OpenSTA with the script on the tapped chain, every stage output captured
    pub tapped_script: Vec<Bounded>,
    /// each endpoint of the tapped chain retimed with its own path's depth
    pub tapped_paths: Vec<Bounded>,
    /// OpenSTA with the script on the shared-instance netlist
    pub shared_script: Vec<Bounded>,
    /// each endpoint of the shared-instance netlist retimed with its own path's depth
    pub shared_paths: Vec<Bounded>,
    /// the shared instance and net derated by the longest path through them
    pub shared_longest: Vec<Bounded>,
    /// the depth OpenSTA's script gives each instance of the shared-instance netlist
    pub shared_depths: std::collections::BTreeMap<String, usize>,
}

/// What one cell's run found.
pub struct Outcome {
    pub stage_cell: StageCell,
    pub report: report::Outcome,
    pub cases: Option<Cases>,
    /// misses of the gates: depth 1, the depth 3 and 12 check, and the tapped chain retimed by
    /// its own paths at those depths
    pub misses: Vec<String>,
}

/// The chains of one cell in ngspice, nominal and over the Monte Carlo, the same chains in
/// OpenSTA, the fit and derates, their script, and OpenSTA's derated arrivals at depths 3 and 12
/// held to ngspice's 3-sigma delays; as the request asks, the tapped
/// chain and the shared-instance netlist besides. Misses are returned, not raised, so the report
/// is written first.
pub fn run(runner: &crate::runner::Runner, request: &Request) -> anyhow::Result<Outcome> {
    use anyhow::Context;
    let bench = request.bench;
    let header = bench.header;
    let name = &request.cell.name;
    let short = name.strip_prefix("sky130_fd_sc_hd__").unwrap_or(name);
    let input = stage::chained_input(short)?;
    let (_, group) = stage::chain_group(request.nominal, request.cell, input)?;
    let pin = crate::liberty::read::pin_capacitances(request.nominal, name)?.get(input).map(|pin| pin.capacitance).with_context(|| format!("{name} pin {input} has no capacitance"))?;
    let slew = chain::middle_slew(&request.cell.axes.slews)?;
    let wire_farads = request.network.total_capacitance();
    let load = wire_farads / header.capacitance_unit_f + pin;
    let wire_delay = crate::wires::bench::distributed_delay(request.network.total_resistance(), wire_farads, pin * header.capacitance_unit_f);
    let stage = chain::stage_estimate(&group, slew, load, header.time_unit_s, wire_delay)?;
    let stage_cell = stage::stage_cell(request.nominal, request.conditional, request.cell, input, stage.transition / header.time_unit_s, load)?;
    let chains = chain::ChainBench { bench, cell: request.cell, stage_cell: &stage_cell, network: request.network, devices: request.devices, stage };

    // NGSPICE
    let decks: Vec<Deck> = if request.shared { vec![Deck::Chains, Deck::Shared] } else { vec![Deck::Chains] };
    let mut jobs = Vec::new();
    for deck in &decks {
        jobs.push(chain::nominal_job(&chains, *deck)?);
        jobs.extend(chain::monte_carlo_jobs(&chains, *deck, request.samples)?);
    }
    let per_deck = 1 + request.samples / BLOCK;
    let nominal_run = |index: usize| index % per_deck == 0;
    if let Stored::From(folder) = request.stored {
        let monte_carlo: Vec<crate::runner::Job> = jobs.iter().enumerate().filter(|(index, _)| !nominal_run(*index)).map(|(_, job)| job.clone()).collect();
        runner.import_results(&monte_carlo, folder).context("the stored Monte Carlo results")?;
    }
    let mut results = Vec::new();
    for (job, result) in jobs.iter().zip(runner.run_all(&format!("AOCV of {short}"), &jobs)) {
        results.push(result.with_context(|| format!("job {}", job.name))?);
    }
    match request.stored {
        Stored::From(folder) => {
            for index in (0..jobs.len()).filter(|index| nominal_run(*index)) {
                let stored = runner.stored_result(&jobs[index], folder)?;
                crate::runner::reproduces(&stored, &results[index]).with_context(|| format!("the nominal run of {} against its stored result", jobs[index].name))?;
            }
        }
        Stored::To(folder) => runner.export_results(&jobs, folder)?,
        Stored::Simulated => {}
    }
    let monte_carlo_seconds: f64 = results.chunks(per_deck).flat_map(|deck| &deck[1..]).map(crate::runner::job_seconds).sum();
    let paths = chain::path_delays(Deck::Chains, &results[0], &results[1..per_deck], request.samples)?;
    let stats_of = |paths: &chain::PathSamples, chain: Chain, depth: usize, edge: InputEdge| -> anyhow::Result<fit::DepthStats> {
        let delays = paths.samples.get(&(chain, depth, edge)).with_context(|| format!("no samples at depth {depth} of the {:?} chain", chain))?;
        fit::depth_stats(depth, delays)
    };

    // OPENSTA, NOMINAL
    let folder = request.folder;
    let nominal = sta::nominal(folder, request.nominal_liberty, request.network, &stage_cell, slew, Deck::Chains)?;
    let arrival = |chain: Chain, depth: usize, edge: InputEdge| -> anyhow::Result<f64> {
        Ok(nominal.get(&(chain, depth, edge, sta::Timing::Late)).copied().with_context(|| format!("OpenSTA gave no arrival at depth {depth} of the {} chain", chain.prefix()))? * 1e-9)
    };
    let mut misses = Vec::new();
    let mut depth_one = [(0.0, 0.0); 2];
    for (index, edge) in INPUT_EDGES.iter().enumerate() {
        let spice = *paths.nominal.get(&(Chain::Fit, 1, *edge)).context("no nominal delay at depth 1")?;
        let sta = arrival(Chain::Fit, 1, *edge)?;
        if let Err(error) = fit::depth_one_agrees(sta, spice) {
            misses.push(format!("from a {} input, {error}", edge.word()));
        }
        depth_one[index] = (sta, spice);
    }

    // FIT AND DERATES
    let mut fit_stats: [Vec<fit::DepthStats>; 2] = [Vec::new(), Vec::new()];
    let mut sta_delays: [Vec<f64>; 2] = [Vec::new(), Vec::new()];
    for (index, edge) in INPUT_EDGES.iter().enumerate() {
        for depth in Chain::Fit.taps() {
            fit_stats[index].push(stats_of(&paths, Chain::Fit, *depth, *edge)?);
        }
        for depth in 1..=fit::DEEPEST {
            sta_delays[index].push(arrival(Chain::Fit, depth, *edge)?);
        }
    }
    let mean_fit = [fit::fit_mean(&fit_stats[0])?, fit::fit_mean(&fit_stats[1])?];
    let sigma_fit = [fit::fit_sigma(&fit_stats[0])?, fit::fit_sigma(&fit_stats[1])?];
    let (early, late) = fit::derate_table(&mean_fit, &sigma_fit, request.samples, &sta_delays)?;
    let derates = script::Derates { early: early.clone(), late: late.clone() };

    // OPENSTA, DERATED
    let bound = |paths: &chain::PathSamples, found: &sta::Arrivals, chain: Chain, depths: &[usize]| -> anyhow::Result<Vec<Bounded>> {
        let mut rows = Vec::new();
        for depth in depths {
            for edge in INPUT_EDGES {
                let stats = stats_of(paths, chain, *depth, edge)?;
                let at = |timing: sta::Timing| -> anyhow::Result<f64> {
                    Ok(found.get(&(chain, *depth, edge, timing)).copied().with_context(|| format!("OpenSTA gave no derated arrival at depth {depth} of the {:?} chain", chain))? * 1e-9)
                };
                let (early, late) = (at(sta::Timing::Early)?, at(sta::Timing::Late)?);
                let error = fit::bound_check(late, early, &stats).err().map(|error| format!("from a {} input, {error}", edge.word()));
                rows.push(Bounded { chain, depth: *depth, edge, stats, early, late, error });
            }
        }
        Ok(rows)
    };
    let depths = netlist::chain_depths(&stage_cell, &CHAINS, netlist::Endpoints::Taps)?;
    let checked = sta::check(folder, request.nominal_liberty, request.network, &stage_cell, slew, &sta::Derated { name: "check", script: "derates.tcl", deck: Deck::Chains, chains: &[Chain::Check], depths: &depths }, &derates)?;
    let checks = bound(&paths, &checked, Chain::Check, Chain::Check.taps())?;
    for row in &checks {
        println!(
            "aocv: {short} depth {} from a {} input: early {:.2} ps against {:.2} ps, late {:.2} ps against {:.2} ps{}",
            row.depth,
            row.edge.word(),
            row.early * 1e12,
            (row.stats.mean - 3.0 * row.stats.sigma) * 1e12,
            row.late * 1e12,
            (row.stats.mean + 3.0 * row.stats.sigma) * 1e12,
            row.error.as_ref().map(|error| format!(": {error}")).unwrap_or_default()
        );
    }
    misses.extend(checks.iter().filter_map(|row| row.error.clone()));

    // CASES
    let cases = if request.tapped || request.shared {
        let mut cases = Cases::default();
        let liberty = request.nominal_liberty.canonicalize().with_context(|| format!("no Liberty {}", request.nominal_liberty.display()))?;
        let retimed = |deck: Deck, chain: Chain, source: &chain::PathSamples| -> anyhow::Result<Vec<Bounded>> {
            let depths_of = chain.measured();
            let endpoints: Vec<String> = depths_of.iter().map(|depth| netlist::tap_pin(chain, *depth, &stage_cell.input)).collect();
            let (verilog, spef) = (format!("{}.v", netlist::stem(deck)), format!("{}.spef", netlist::stem(deck)));
            let design = sta::Design { liberty: &liberty, verilog: std::path::Path::new(&verilog), spef: Some(std::path::Path::new(&spef)), top: netlist::top(deck), input_slew_ns: slew };
            let instances = netlist::chains_netlist(&stage_cell, deck.chains());
            let items = paths::retime_endpoints(folder, &format!("paths-{}", chain.prefix()), &design, &instances, &endpoints, &derates)?;
            let mut found = sta::Arrivals::new();
            for item in &items {
                let depth = depths_of[endpoints.iter().position(|pin| *pin == item.endpoint).context("a retimed endpoint that was not asked for")?];
                anyhow::ensure!(item.depth == depth, "OpenSTA's path to {} passes {} stages, not {depth}", item.endpoint, item.depth);
                found.insert((chain, depth, item.edge, item.timing), item.retimed_ns);
            }
            bound(source, &found, chain, depths_of)
        };

        // tapped chain, every stage output captured
        if request.tapped {
            let tapped = netlist::chain_depths(&stage_cell, &CHAINS, netlist::Endpoints::Measured)?;
            let found = sta::check(folder, request.nominal_liberty, request.network, &stage_cell, slew, &sta::Derated { name: "tapped", script: "tapped-derates.tcl", deck: Deck::Chains, chains: &[Chain::Check], depths: &tapped }, &derates)?;
            cases.tapped_script = bound(&paths, &found, Chain::Check, Chain::Check.measured())?;
            if request.paths {
                cases.tapped_paths = retimed(Deck::Chains, Chain::Check, &paths)?;
                let gated = cases.tapped_paths.iter().filter(|row| Chain::Check.taps().contains(&row.depth));
                misses.extend(gated.filter_map(|row| row.error.clone().map(|error| format!("the tapped chain retimed by its own paths: {error}"))));
            }
        }

        // shared instance, by the shortest and by the longest path
        if request.shared {
            let shared_paths = chain::path_delays(Deck::Shared, &results[per_deck], &results[per_deck + 1..], request.samples)?;
            let shared = netlist::chain_depths(&stage_cell, &SHARED, netlist::Endpoints::Taps)?;
            cases.shared_depths = shared.instances.clone();
            let found = sta::check(folder, request.nominal_liberty, request.network, &stage_cell, slew, &sta::Derated { name: "shared", script: "shared-derates.tcl", deck: Deck::Shared, chains: &SHARED, depths: &shared }, &derates)?;
            for chain in SHARED {
                cases.shared_script.extend(bound(&shared_paths, &found, chain, chain.taps())?);
            }
            let mut longest = shared.clone();
            let deepest = Chain::Long.stages();
            longest.instances.insert(Chain::Short.instance(1), deepest);
            longest.nets.insert(Chain::Short.net(1), deepest);
            let found = sta::check(folder, request.nominal_liberty, request.network, &stage_cell, slew, &sta::Derated { name: "shared-longest", script: "shared-longest-derates.tcl", deck: Deck::Shared, chains: &[Chain::Short], depths: &longest }, &derates)?;
            cases.shared_longest = bound(&shared_paths, &found, Chain::Short, Chain::Short.taps())?;
            if request.paths {
                for chain in SHARED {
                    cases.shared_paths.extend(retimed(Deck::Shared, chain, &shared_paths)?);
                }
            }
        }
        Some(cases)
    } else {
        None
    };

    // DERATE TABLE
    let table_path = folder.join("derates.csv");
    if misses.is_empty() {
        let mut table = String::from("depth,early,late\n");
        for (index, (low, high)) in early.iter().zip(&late).enumerate() {
            table.push_str(&format!("{},{low:.6},{high:.6}\n", index + 1));
        }
        std::fs::write(&table_path, table)?;
    } else if table_path.exists() {
        std::fs::remove_file(&table_path)?;
    }

    // REPORT
    let report = report::Outcome {
        cell: short.to_string(),
        samples: request.samples,
        fit_stats,
        mean_fit,
        sigma_fit,
        sta: sta_delays,
        depth_one,
        early,
        late,
        checks,
        monte_carlo_seconds,
        jobs: jobs.len(),
    };
    Ok(Outcome { stage_cell, report, cases, misses })
}
