mod cards;
mod char;
mod extract;
mod function;
mod kit;
mod lef;
mod liberty;
mod map;
mod opensta;
mod paths;
mod pending;
mod aocv;
mod pocv;
mod report;
mod runner;
mod template;
mod verilog;
mod wires;

use anyhow::{Context, Result, bail};
use char::{Bench, CellSetup};
use clap::{Parser, Subcommand};
use kit::Kit;
use rayon::prelude::*;
use runner::Runner;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::Instant;

/// Sigma-aware on-chip variation derates from transistor models and extracted wiring.
#[derive(Parser)]
#[command(name = "sard", version)]
struct Cli {
    /// Process kit under $PDK_ROOT
    #[arg(long, default_value = "sky130A", global = true)]
    kit: String,
    /// Build folder
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// Worker threads (default: one per core)
    #[arg(long, global = true)]
    jobs: Option<usize>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Extract, characterise and write the Liberty of every built cell
    Run {
        /// Only the fixed CI sample
        #[arg(long)]
        sample: bool,
        /// Also characterise and write cells whose table marks them as left out, to measure them again
        #[arg(long)]
        with_left_out: bool,
        /// Netlist variant to characterise: interconnect, all, no-diffusion, no-wells, c-only or kit-plain
        #[arg(long, default_value = extract::tech::CHOSEN)]
        variant: String,
        /// Instead of a named variant, an RC netlist without these classes of resistance:
        /// diffusion, diffusion-contacts, wells, poly, li, metal, vias
        #[arg(long, value_delimiter = ',', conflicts_with = "variant")]
        drop: Vec<String>,
    },
    /// Extract cells from the kit layout and run LVS
    Extract {
        /// Cells by short name (default: every table in cells/)
        cells: Vec<String>,
        /// Netlist variant to characterise: interconnect, all, no-diffusion, no-wells, c-only or kit-plain
        #[arg(long, default_value = extract::tech::CHOSEN)]
        variant: String,
        /// Instead of a named variant, an RC netlist without these classes of resistance:
        /// diffusion, diffusion-contacts, wells, poly, li, metal, vias
        #[arg(long, value_delimiter = ',', conflicts_with = "variant")]
        drop: Vec<String>,
    },
    /// Write the extraction report from a sign-off run
    Report {
        /// Report file
        #[arg(long, default_value = "build/reports/extraction.md")]
        out: PathBuf,
        /// Sign-off output folder, once for each run
        #[arg(long, default_value = "build/signoff/sample")]
        signoff: Vec<PathBuf>,
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// The command that built what the sign-off judged, named in the report
        #[arg(long, default_value = "sard run --sample")]
        built_by: String,
        /// Netlist variants of the resistance study to tabulate (default: none, no variant section)
        #[arg(long, value_delimiter = ',')]
        variants: Vec<String>,
        /// Sign-off output folder of each variant, with {variant} standing for its name
        #[arg(long, default_value = "build/signoff/variants-{variant}")]
        variant_signoff: String,
    },
    /// Map a small design onto a written Liberty with Yosys and check the netlist
    Map {
        /// Liberty to map onto
        liberty: PathBuf,
        #[arg(long, default_value = "tests/cases/map/aoi_sample.v")]
        design: PathBuf,
        #[arg(long, default_value = "aoi_sample")]
        top: String,
    },
    /// Print signoff/pending, failing on a garbled row or an accuracy gate
    Pending {
        #[arg(long, default_value = "signoff/pending")]
        file: PathBuf,
    },
    /// Refine the axes of cells until every table centre interpolates within 5 % or 2 ps, and write
    /// them to cells/CELL.toml and the pass report
    Refine {
        /// Cells by short name (default: every table in cells/ that is not left out)
        cells: Vec<String>,
        #[arg(long, default_value = "build/reports/refinement.md")]
        out: PathBuf,
        /// Start from the kit's axes instead of those in cells/
        #[arg(long)]
        from_kit: bool,
        /// Also refine cells whose table marks them as left out
        #[arg(long)]
        with_left_out: bool,
        /// Passes that may add points, each followed by a judgement of the new axes (default: 3 for
        /// delay and transition axes, 5 for the constraint and pulse axes of a flip-flop)
        #[arg(long)]
        passes: Option<usize>,
    },
    /// Read the MOS cards of the kit's combined library, write their report, and compare the cards
    /// of the named devices with ngspice's showmod
    Cards {
        #[arg(long, default_value = "tt")]
        section: String,
        #[arg(long, default_value = "build/reports/cards.md")]
        out: PathBuf,
        /// Summary of the report
        #[arg(long, default_value = "build/reports/cards-summary.md")]
        summary: PathBuf,
        /// Device subcircuits whose every card is compared with showmod
        #[arg(long, value_delimiter = ',')]
        check: Vec<String>,
        /// Cells whose extracted devices get their mismatch sigmas, from section tt_mm
        #[arg(long, value_delimiter = ',')]
        mismatch: Vec<String>,
    },
    /// Build, extract and check the wires of the table: ladder, SPEF read by OpenSTA, OpenSTA's
    /// stage delay against ngspice, the fit, and the pi of each held-back wire against its ladder
    Wires {
        #[arg(long, default_value = "wires/wires.toml")]
        table: PathBuf,
        /// Only the CI sample: the held-back wires that the table marks, and the fit wires of their layers
        #[arg(long)]
        sample: bool,
        /// Read each wire's network as its last extraction kept it, instead of running Magic
        #[arg(long)]
        stored: bool,
        /// Check only these wires (the fit wires of their layers are still read)
        #[arg(long, value_delimiter = ',')]
        only: Vec<String>,
        /// Checks to make: stage, pi
        #[arg(long, value_delimiter = ',', default_value = "stage,pi")]
        check: Vec<String>,
        /// Liberty with the driver and receiver cells
        #[arg(long)]
        liberty: PathBuf,
        #[arg(long, default_value = "build/reports/wires.md")]
        out: PathBuf,
    },
    /// Time one pin of a cell of each written Liberty in OpenSTA, with no case analysis, and hold
    /// its least and greatest delay of each output edge to a lookup of the pin's timing groups
    Groups {
        /// Written Liberty files
        #[arg(required = true)]
        liberty: Vec<PathBuf>,
        /// Cell by short name
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        #[arg(long)]
        output: String,
    },
    /// Sensitivity sigma of every timing group of the cells against a Monte Carlo, and the POCV
    /// Liberty with LVF tables of the cells whose every group is accepted
    Pocv {
        /// Cells by short name
        #[arg(required = true)]
        cells: Vec<String>,
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// Monte Carlo samples, in blocks of 25
        #[arg(long, default_value_t = pocv::SAMPLES)]
        samples: usize,
        #[arg(long, default_value = "build/reports/pocv.md")]
        report: PathBuf,
        /// Points between grid values to compare with the Monte Carlo beside each group's own
        #[arg(long, default_value = "tests/cases/pocv/points.toml")]
        points: PathBuf,
    },
    /// Monte Carlo of cell chains with met2 wires, derates against depth, their set_timing_derate
    /// script, and OpenSTA's derated arrivals at depths 3 and 12 against ngspice; on clkinv_8 also
    /// a shared-instance netlist and a tapped chain
    Aocv {
        /// Cells by short name: clkinv_8, a221oi_2, mux2i_1
        #[arg(default_values_t = [aocv::CELL.to_string()])]
        cells: Vec<String>,
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// Also retime each endpoint's worst path with the derate of its own depth
        #[arg(long)]
        paths: bool,
        /// Also run the Monte Carlo of the shared-instance netlist on clkinv_8
        #[arg(long)]
        shared: bool,
        /// Take the Monte Carlo results from this folder of stored results, and hold the nominal
        /// runs, simulated again, to theirs
        #[arg(long, conflicts_with = "results_to")]
        results_from: Option<PathBuf>,
        /// Keep the results of every deck in this folder
        #[arg(long)]
        results_to: Option<PathBuf>,
        /// Monte Carlo samples, in blocks of 25
        #[arg(long, default_value_t = aocv::SAMPLES)]
        samples: usize,
        #[arg(long, default_value = "build/reports/aocv.md")]
        report: PathBuf,
    },
    /// Whole paths of cells and uniform wire ladders of the fitted lines, timed in OpenSTA on a
    /// Liberty and in ngspice on the extracted cells, each path end held to the bound of a timed path
    Paths {
        #[arg(long, default_value = "tests/cases/paths/paths.toml")]
        table: PathBuf,
        /// Wire table whose fit wires, as the last wire build kept them, give each layer's line
        #[arg(long, default_value = "wires/wires.toml")]
        wires: PathBuf,
        #[arg(long)]
        liberty: PathBuf,
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long, default_value = "build/reports/paths.md")]
        out: PathBuf,
    },
    /// Characterise cells at a corner and write the Liberty
    Char {
        /// Cells by short name (default: every table in cells/)
        cells: Vec<String>,
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// Also characterise and write cells whose table marks them as left out
        #[arg(long)]
        with_left_out: bool,
    },
}

/// The fixed CI sample: cells, the one pin whose side states get conditional groups, and corner.
const SAMPLE_CELLS: [&str; 2] = ["clkinv_8", "a221oi_2"];
const SAMPLE_CONDITIONAL: [(&str, &str); 1] = [("a221oi_2", "A1")];
use char::run::SAMPLE_CORNER;

fn all_cells(root: &Path) -> Result<Vec<String>> {
    let mut cells = Vec::new();
    for entry in std::fs::read_dir(root.join("cells")).context("reading cells/")? {
        let path = entry?.path();
        if path.extension().is_some_and(|ext| ext == "toml") {
            cells.push(path.file_stem().unwrap().to_string_lossy().to_string());
        }
    }
    cells.sort();
    Ok(cells)
}

fn extract(kit: &Kit, build: &Path, cells: &[String], variant: &str, drop: &[String]) -> Result<Vec<extract::Extraction>> {
    let start = Instant::now();
    let variant = if drop.is_empty() { extract::tech::variant(variant)? } else { extract::tech::dropping(drop)? };
    let magicrc = extract::prepare_technology(kit, build, &variant)?;
    println!("extract: netlist variant {} ({}), Magic start-up file {}", variant.name, variant.description, magicrc.display());
    let results: Vec<Result<extract::Extraction>> = cells
        .par_iter()
        .map(|cell| extract::extract_cell(kit, &kit.cell_name(cell), build, &variant, &magicrc))
        .collect();
    let mut done = Vec::new();
    for (cell, result) in cells.iter().zip(results) {
        let extraction = result.with_context(|| format!("extracting {cell}"))?;
        println!(
            "extract {}: LVS unique match ({}), netlist {} with ports {} (Magic wrote {})",
            extraction.cell,
            extraction.lvs_report.display(),
            extraction.netlist.display(),
            extraction.ports.join(" "),
            extraction.magic_order.join(" ")
        );
        println!(
            "extract {cell}: also {}, {}, {} and {}; substrate capacitance of {} nets scaled",
            extraction.rc_netlist.display(),
            extraction.lvs_netlist.display(),
            extraction.conly_netlist.display(),
            extraction.magic_rc_netlist.display(),
            extraction.corrections.len()
        );
        for net in extraction.net_capacitance.iter().filter(|net| extraction.ports.contains(&net.net)) {
            println!(
                "extract {cell}: net {} {:.3} fF (Magic RC {:.3} fF, C-only {:.3} fF)",
                net.net, net.rc_ff, net.magic_rc_ff, net.conly_ff
            );
        }
        done.push(extraction);
    }
    println!("stage extract: {} Magic and netgen runs in {:.1} s", cells.len(), start.elapsed().as_secs_f64());
    Ok(done)
}

/// The refinement of each cell: run the tables and their three probe grids, add points where the
/// centres miss, within the pass limit of each set of axes, and judge the last axes once more.
struct RefineOptions {
    from_kit: bool,
    with_left_out: bool,
    passes: Option<usize>,
}

/// One cell through its passes.
struct CellRefinement {
    setup: CellSetup,
    rows: Vec<String>,
    times: Vec<PassTime>,
    record: Option<char::search::ConstraintRecord>,
}

struct PassTime {
    pass: usize,
    simulated: usize,
    cached: usize,
    constraint_runs: usize,
    seconds: f64,
}

fn refine(root: &Path, kit: &Kit, build: &Path, cells: &[String], out: &Path, options: &RefineOptions) -> Result<()> {
    use char::refine::{MAX_CONSTRAINT_PASSES, MAX_PASSES};
    let RefineOptions { from_kit, with_left_out, passes } = *options;
    let limits: Vec<(&str, usize)> = match passes {
        None => vec![("delay", MAX_PASSES), ("constraint", MAX_CONSTRAINT_PASSES), ("pulse", MAX_CONSTRAINT_PASSES)],
        Some(passes) if (1..=MAX_CONSTRAINT_PASSES).contains(&passes) => {
            vec![("delay", passes.min(MAX_PASSES)), ("constraint", passes), ("pulse", passes)]
        }
        Some(passes) => bail!("a refinement may add points in 1 to {MAX_CONSTRAINT_PASSES} passes, not {passes}"),
    };
    let corner = char::run::corner(SAMPLE_CORNER)?;
    let kit_liberty = liberty::read::read_file(&kit.liberty(SAMPLE_CORNER))?;
    let header = liberty::read::header(&kit_liberty)?;
    if header.time_unit_s != 1e-9 {
        bail!("the refinement bound of 2 ps is written for a time unit of 1 ns, not {}", header.time_unit);
    }
    let runner = Runner::new(build)?;
    let bench = Bench::new(root, kit.model_library(), &header, &corner);
    let commit = report::working_tree_commit(root)?;
    let version = runner.version().trim_start_matches('*').split_whitespace().next().unwrap_or("ngspice").to_string();
    let workers = rayon::current_num_threads();
    let limit_words = match passes {
        None => format!("{MAX_PASSES} passes for delay and transition axes and {MAX_CONSTRAINT_PASSES} for the constraint and pulse axes of a flip-flop"),
        Some(1) => "one pass".to_string(),
        Some(passes) => format!("{} passes for delay and transition axes and {passes} for the constraint and pulse axes of a flip-flop", passes.min(MAX_PASSES)),
    };
    let mut report = vec![
        "# Grid refinement".to_string(),
        String::new(),
        format!(
            "Written by `sard refine{}{}{}` at commit {commit}, with {version}, at {SAMPLE_CORNER}, on {workers} workers. Each pass judges \
             every table against direct runs at the centre of each table cell and at the middle of each cell edge. A centre misses when the \
             direct run is off the bilinear interpolation of its table cell by more than {:.0} % and more than {:.0} ps. \
             The delay and transition tables of a cell share their axes, and so do the constraint tables of a \
             flip-flop, while its pulse widths have an axis of their own. Each set of axes gains points where a centre \
             misses, in at most {limit_words}, and the last axes are judged once more. A pulse-width interval in which a \
             pulse one ramp wide starts to work gains the clock slew where it does, found by bisection, instead of its \
             middle. A flip-flop's side states are screened on the first pass, and later passes run only those that set a \
             table at one of its points. A constraint point that an earlier pass ran is taken over, and a new one is \
             searched from the value that the table interpolates there. A cell's table keeps its axes unless no centre \
             misses at the last pass. Cell (i, j) is the interval from point i of index_1 and point j of index_2, \
             counting from 0.",
            if from_kit { " --from-kit" } else { "" },
            if with_left_out { " --with-left-out" } else { "" },
            passes.map(|passes| format!(" --passes {passes}")).unwrap_or_default(),
            char::refine::RELATIVE_BOUND * 100.0,
            char::refine::ABSOLUTE_BOUND_NS * 1000.0,
        ),
        String::new(),
        "| cell | pass | tables | grid | centres missing | worst centre | direct ns | interpolated ns | error |".to_string(),
        "|---|---|---|---|---|---|---|---|---|".to_string(),
    ];
    let mut missing_rows = Vec::new();
    let mut time_rows = Vec::new();
    let mut axis_rows = Vec::new();
    for short in cells {
        let path = root.join("cells").join(format!("{short}.toml"));
        let mut table = char::read_cell_table(&path)?;
        if from_kit {
            table.slews = None;
            table.loads = None;
            table.output_loads = None;
            table.constraint_related = None;
            table.constraint_constrained = None;
            table.pulse_slews = None;
        }
        if let Some(reason) = &table.left_out {
            if !with_left_out {
                println!("refine {short}: left out ({reason})");
                report.push(format!("| {short} | none | | | | left out of the Liberty, not refined | | | |"));
                continue;
            }
            println!("refine {short}: refined although left out ({reason})");
        }
        let name = kit.cell_name(short);
        let (setup, _) = char::run::cell_setup(build, &runner, &kit_liberty, &name, table)?;
        let mut state = CellRefinement { setup, rows: Vec::new(), times: Vec::new(), record: None };
        let passes = char::refine::run_passes(
            &mut state,
            &limits,
            |state, pass| refine_pass(&bench, &runner, short, state, pass),
            |state, judged, growing| grow_axes(&bench, &runner, short, state, judged, growing),
        )?;
        report.append(&mut state.rows);
        for time in &state.times {
            time_rows.push(format!(
                "| {short} | {} | {} | {} | {} | {:.0} |",
                time.pass, time.simulated, time.cached, time.constraint_runs, time.seconds
            ));
        }

        let last = passes.last().context("no pass ran")?;
        for (group, judged) in last {
            let axes = &judged.axes;
            let text = if *group == "pulse" { format!("{:?}", axes.slews) } else { format!("{:?} by {:?}", axes.slews, axes.loads) };
            axis_rows.push(format!("| {short} | {group} | {text} |"));
        }
        for (group, judged) in last {
            for (label, miss) in &judged.misses {
                missing_rows.push(format!(
                    "| {short} | {group} | {label} | ({}, {}) | {:.4} | {:.4} | {:+.2} % |",
                    miss.slew,
                    miss.load,
                    miss.direct,
                    miss.interpolated,
                    (miss.interpolated - miss.direct) / miss.direct * 100.0
                ));
                println!(
                    "refine {short}: {group} table {label} misses in cell ({}, {}): {:.4} ns direct, {:.4} ns interpolated",
                    miss.slew,
                    miss.load,
                    miss.direct,
                    miss.interpolated
                );
            }
        }
        let still_missing: usize = last.iter().map(|(_, judged)| judged.misses.len()).sum();
        if still_missing > 0 {
            println!("refine {short}: {still_missing} centres still miss, so {} keeps its axes", path.display());
            continue;
        }
        let setup = &state.setup;
        let names: Vec<String> = setup.output_loads.keys().map(|output| format!("output_loads.{output}")).collect();
        let mut axes: Vec<(&str, &[f64])> = vec![("slews", &setup.axes.slews)];
        if setup.output_loads.is_empty() {
            axes.push(("loads", &setup.axes.loads));
        }
        for (name, loads) in names.iter().zip(setup.output_loads.values()) {
            axes.push((name, loads));
        }
        if let Some(constraint) = &setup.constraint_axes {
            axes.push(("constraint_related", &constraint.related));
            axes.push(("constraint_constrained", &constraint.constrained));
            axes.push(("pulse_slews", &constraint.pulse));
        }
        let text = std::fs::read_to_string(&path)?;
        std::fs::write(&path, char::refine::write_axes(&text, &axes)?)?;
        println!("refine {short}: wrote its axes to {}", path.display());
    }
    report.push(String::new());
    if missing_rows.is_empty() {
        report.push("No centre misses at the last pass of any cell.".to_string());
    } else {
        report.push("These centres miss at the last pass.".to_string());
        report.push(String::new());
        report.push("| cell | tables | table | cell | direct ns | interpolated ns | error |".to_string());
        report.push("|---|---|---|---|---|---|---|".to_string());
        report.extend(missing_rows);
    }
    report.push(String::new());
    report.push("Axes of the last pass, index_1 by index_2, in ns and pF.".to_string());
    report.push(String::new());
    report.push("| cell | tables | axes |".to_string());
    report.push("|---|---|---|".to_string());
    report.extend(axis_rows);
    report.push(String::new());
    report.push(format!(
        "Time of each pass on {workers} workers, each ngspice run on one thread. A deck already in the cache costs nothing, and \
         the searches of a pass count every transient of its constraint and pulse decks, the reference of each point included."
    ));
    report.push(String::new());
    report.push("| cell | pass | decks run | decks from the cache | constraint and pulse transients | time s |".to_string());
    report.push("|---|---|---|---|---|---|".to_string());
    report.extend(time_rows);
    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(out, report.join("\n") + "\n")?;
    println!("wrote {}", out.display());
    Ok(())
}

/// One pass of a refinement: the cell on its axes and probe grids, each set of axes judged. An
/// output with loads of its own is probed on its own, as a cell of that one output, and its
/// delay tables are judged as the set `delay OUTPUT`.
fn refine_pass(bench: &Bench, runner: &Runner, short: &str, state: &mut CellRefinement, pass: usize) -> Result<char::refine::Judged> {
    let setup = &mut state.setup;
    let outputs: Vec<Option<String>> = if setup.output_loads.is_empty() { vec![None] } else { setup.outputs.iter().cloned().map(Some).collect() };
    let start = Instant::now();
    let before = (runner.simulated.load(Ordering::Relaxed), runner.cached.load(Ordering::Relaxed));
    let mut constraint_runs = 0;
    let mut judged_groups = Vec::new();
    for output in outputs {
        let mut view = match &output {
            None => setup.clone(),
            Some(output) => CellSetup {
                outputs: vec![output.clone()],
                idle_outputs: setup.outputs.iter().filter(|other| *other != output).cloned().collect(),
                axes: setup.output_axes(output),
                output_loads: Default::default(),
                ..setup.clone()
            },
        };
        view.probes = char::refine::probe_axes(&view.axes);
        if let Some(axes) = &view.constraint_axes {
            view.constraint_probes = char::refine::constraint_probe_axes(axes);
        }
        let view_start = Instant::now();
        let view_before = (runner.simulated.load(Ordering::Relaxed), runner.cached.load(Ordering::Relaxed));
        let model = bench.characterise(runner, &view).with_context(|| format!("refining {}, pass {pass}", setup.name))?;
        let stage = match &output {
            Some(output) => format!("refine {short} {output} pass {pass}"),
            None => format!("refine {short} pass {pass}"),
        };
        runner::report_stage(&stage, runner, model.jobs, view_start, view_before);
        constraint_runs += model.constraint_runs;

        // Screening runs once, on the first pass, and later passes start from every value found so far.
        if let Some(record) = &model.constraint_record {
            let carried = match setup.constraint_seed.as_ref().and_then(|seed| seed.carried.clone()) {
                Some(carried) => carried,
                None => record.slowest_cases()?,
            };
            setup.constraint_seed =
                Some(char::search::ConstraintSeed { record: record.clone(), axes: setup.constraint_axes.clone(), carried: Some(carried) });
            state.record = Some(record.clone());
        }

        for group in char::refine::model_runs(&model)? {
            let constraint_axes = view.constraint_axes.as_ref();
            let axes = match group.name {
                "delay" => view.axes.clone(),
                "constraint" => {
                    let axes = constraint_axes.context("constraint tables without constraint axes")?;
                    liberty::read::Axes { slews: axes.related.clone(), loads: axes.constrained.clone() }
                }
                _ => {
                    let axes = constraint_axes.context("pulse widths without constraint axes")?;
                    liberty::read::Axes { slews: axes.pulse.clone(), loads: vec![0.0, 1.0] }
                }
            };
            // the set names live for the whole run, and a cell has at most a few outputs
            let name: &'static str = match &output {
                Some(output) => Box::leak(format!("{} {output}", group.name).into_boxed_str()),
                None => group.name,
            };
            let judged = char::refine::judge_pass(&axes, &group.runs)?;
            println!("refine {short} pass {pass} {name} axes: {:?} by {:?}", axes.slews, axes.loads);
            let (label, worst) = &judged.worst;
            let error_pct = (worst.interpolated - worst.direct) / worst.direct * 100.0;
            println!(
                "refine {short} pass {pass} {name} tables: {} by {} points, {} centres miss, worst {label} in cell ({}, {}): {:.4} ns direct, {:.4} ns interpolated ({error_pct:+.2} %)",
                axes.slews.len(),
                axes.loads.len(),
                judged.misses.len(),
                worst.slew,
                worst.load,
                worst.direct,
                worst.interpolated
            );
            state.rows.push(format!(
                "| {short} | {pass} | {name} | {} by {} | {} | {label}, cell ({}, {}) | {:.4} | {:.4} | {error_pct:+.2} % |",
                axes.slews.len(),
                if group.name == "pulse" { 1 } else { axes.loads.len() },
                judged.misses.len(),
                worst.slew,
                worst.load,
                worst.direct,
                worst.interpolated
            ));
            judged_groups.push((name, judged));
        }
    }
    state.times.push(PassTime {
        pass,
        simulated: runner.simulated.load(Ordering::Relaxed) - before.0,
        cached: runner.cached.load(Ordering::Relaxed) - before.1,
        constraint_runs,
        seconds: start.elapsed().as_secs_f64(),
    });
    Ok(judged_groups)
}

/// Points added to each listed set of axes after a pass: the middle of each interval to split,
/// except that a pulse-width interval in which a pulse one ramp wide starts to work is split
/// where it does, found by bisection on the clock slew.
fn grow_axes(bench: &Bench, runner: &Runner, short: &str, state: &mut CellRefinement, judged: &char::refine::Judged, growing: &[&str]) -> Result<()> {
    let start = Instant::now();

    // the slews are shared by every output, so each gets the splits of all of them
    let mut slew_splits: Vec<usize> =
        judged.iter().filter(|(group, _)| group.starts_with("delay ") && growing.contains(group)).flat_map(|(_, pass)| pass.slew_splits.clone()).collect();
    slew_splits.sort();
    slew_splits.dedup();
    for (group, pass) in judged.iter().filter(|(group, _)| growing.contains(group)) {
        if let Some(output) = group.strip_prefix("delay ") {
            let loads = state.setup.output_loads.get_mut(output).with_context(|| format!("{output} has no load axis of its own"))?;
            *loads = pass.refined()?.loads;
            continue;
        }
        match *group {
            "delay" => state.setup.axes = pass.refined()?,
            "constraint" => {
                let refined = pass.refined()?;
                let axes = state.setup.constraint_axes.as_mut().context("constraint tables without axes")?;
                axes.related = refined.slews;
                axes.constrained = refined.loads;
            }
            _ => {
                let record = state.record.as_ref().context("pulse widths without a record")?;
                let carried = state.setup.constraint_seed.as_ref().and_then(|seed| seed.carried.as_ref()).context("pulse widths without screening")?;
                let axis = &pass.axes.slews;
                let one_ramp = |high: bool, slew: f64| -> Result<bool> {
                    let mut all = true;
                    for key in carried.pulses.iter().filter(|key| key.0 == high) {
                        all &= record.pulse(key, slew).with_context(|| format!("{key:?} has no pulse width at {slew}"))?.shortest;
                    }
                    Ok(all)
                };
                let mut requests = Vec::new();
                let mut halved = Vec::new();
                for &interval in &pass.slew_splits {
                    let (below, above) = (axis[interval], axis[interval + 1]);
                    let mut bends = false;
                    for high in [true, false] {
                        if !one_ramp(high, below)? && one_ramp(high, above)? {
                            requests.push((high, below, above));
                            bends = true;
                        }
                    }
                    if !bends {
                        halved.push(interval);
                    }
                }
                let found = bench.shortest_pulse_bends(runner, &state.setup, &requests)?;
                let mut bends = Vec::new();
                for (&(high, below, above), bend) in requests.iter().zip(found) {
                    let polarity = if high { "high" } else { "low" };
                    if bend < above {
                        println!("refine {short}: a {polarity} pulse one ramp wide starts to work at clock slew {bend:.5} ns, between {below} and {above}");
                        bends.push(bend);
                    } else {
                        // no slew of the bisection worked, so the interval is halved as any other
                        println!("refine {short}: a {polarity} pulse one ramp wide works only at {above} in its interval from {below}");
                        halved.push(axis.iter().position(|point| *point == below).context("a bend interval off the axis")?);
                    }
                }
                bends.sort_by(f64::total_cmp);
                bends.dedup();
                halved.sort();
                halved.dedup();
                let axes = state.setup.constraint_axes.as_mut().context("pulse widths without axes")?;
                axes.pulse = char::refine::axis_with(axis, &halved, &bends)?;
            }
        }
    }
    if !slew_splits.is_empty() {
        state.setup.axes.slews = char::refine::refined_axis(&state.setup.axes.slews, &slew_splits)?;
    }
    // the bisection of a pulse bend belongs to the pass that asked for it
    let time = state.times.last_mut().context("points added before any pass ran")?;
    time.seconds += start.elapsed().as_secs_f64();
    Ok(())
}

/// What the variation stages read of a corner: the kit's Liberty and its header, and the
/// corner's nominal and mismatch sections of the model library.
/// The card report, and for each named device every card against ngspice's showmod.
fn cards_command(kit: &Kit, build: &Path, section: &str, out: &Path, summary: &Path, check: &[String], cells: &[String]) -> Result<()> {
    let start = Instant::now();
    let library_path = kit.model_library();
    let library = cards::library::read(&library_path, section)?;
    let outcomes = cards::report_cards(&library);
    let failed: Vec<&cards::Outcome> = outcomes.iter().filter(|outcome| outcome.report.is_err()).collect();
    println!("cards: {} MOS cards of section {section}, {} of which do not evaluate", outcomes.len(), failed.len());
    for outcome in &failed {
        println!("cards: {} ({}) does not evaluate: {}", outcome.card, outcome.at, outcome.report.as_ref().err().unwrap());
    }
    let checked = if check.is_empty() {
        None
    } else {
        let sizes = cell_device_sizes(kit, build, cells, check)?;
        Some(showmod_check(build, &library, &library_path, section, &outcomes, check, &sizes)?)
    };

    let commit = report::working_tree_commit(&std::env::current_dir()?)?;
    let source = format!("section {section} of the kit's combined library ({} files) at commit {commit}", library.files.len());
    let mut summary_text = cards::summary(&outcomes, &source);
    summary_text.push_str(&match &checked {
        Some((cards_compared, values, sizes)) => format!(
            "\nshowmod: the {cards_compared} cards of {} were instantiated inside their bins in one ngspice deck, and {values} \
             values agree with the reader within {} %. The same deck holds the {sizes} device sizes of the netlists of {}, \
             and each took the card the reader's bin rule picks.\n",
            check.join(", "),
            cards::rules::AGREEMENT * 100.0,
            if cells.is_empty() { "no cell".to_string() } else { cells.join(", ") }
        ),
        None => "\nshowmod: no device was compared in this run.\n".to_string(),
    });
    for (path, text) in [(out, cards::render(&outcomes, &source)), (summary, summary_text)] {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder)?;
        }
        std::fs::write(path, text)?;
    }
    println!("cards: wrote {} and {} in {:.1} s", out.display(), summary.display(), start.elapsed().as_secs_f64());
    Ok(())
}

/// The distinct sizes of the named devices in the extracted netlists of the cells, in metres.
fn cell_device_sizes(kit: &Kit, build: &Path, cells: &[String], devices: &[String]) -> Result<Vec<cards::showmod::Sized>> {
    let mut sizes: Vec<cards::showmod::Sized> = Vec::new();
    for cell in cells {
        let path = build.join("extract").join(format!("{}.spice", kit.cell_name(cell)));
        let netlist = std::fs::read_to_string(&path).with_context(|| format!("reading {} (run sard extract first)", path.display()))?;
        for line in netlist.lines() {
            let Some((instance, device, params)) = cards::mismatch::device_line(line) else { continue };
            if !devices.iter().any(|name| name.eq_ignore_ascii_case(&device)) {
                continue;
            }
            let get = |name: &str| params.iter().find(|(key, _)| key == name).map(|(_, value)| *value);
            let (Some(l), Some(w)) = (get("l"), get("w")) else { bail!("{}: {instance} has no l or w", path.display()) };
            let size = cards::showmod::Sized { device: device.clone(), l: l * cards::showmod::SCALE, w: w * cards::showmod::SCALE };
            if !sizes.contains(&size) {
                sizes.push(size);
            }
        }
    }
    Ok(sizes)
}

/// Every card of the named devices instantiated inside its bin in one deck, and its reported
/// values against what showmod prints: the number of cards and of values compared.
fn showmod_check(
    build: &Path,
    library: &cards::library::Library,
    library_path: &Path,
    section: &str,
    outcomes: &[cards::Outcome],
    check: &[String],
    sizes: &[cards::showmod::Sized],
) -> Result<(usize, usize, usize)> {
    let mut bins = Vec::new();
    for device in check {
        let device_cards = library.device_cards(device);
        if device_cards.is_empty() {
            bail!("device {device} has no MOS card in section {section}");
        }
        for card in device_cards {
            let outcome = outcomes
                .iter()
                .find(|outcome| outcome.card == card.name && outcome.device == card.subckt)
                .context("a card without its report")?;
            let report = outcome.report.as_ref().map_err(|error| anyhow::anyhow!("card {} of {device}: {error}", card.name))?;
            let [lmin, lmax, wmin, wmax] = report.bin.with_context(|| format!("card {} of {device} has no bin", card.name))?;
            bins.push(cards::showmod::Bin { device: device.to_lowercase(), model: card.name.clone(), lmin, lmax, wmin, wmax });
        }
    }
    let folder = build.join("cards");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")?;
    let (deck, expected) = cards::showmod::showmod_deck_with(&bins, sizes, library_path, section)?;
    std::fs::write(folder.join("showmod.sp"), deck)?;
    let output = std::process::Command::new("ngspice")
        .args(["-b", "showmod.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("starting ngspice for the showmod deck")?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    std::fs::write(folder.join("showmod.log"), format!("{stdout}\n{}", String::from_utf8_lossy(&output.stderr)))?;
    if !output.status.success() {
        bail!("ngspice failed on {}", folder.join("showmod.sp").display());
    }
    let shown = cards::showmod::parse_showmod(&stdout).with_context(|| format!("reading {}", folder.join("showmod.log").display()))?;
    let reports: Vec<&cards::CardReport> = outcomes.iter().filter_map(|outcome| outcome.report.as_ref().ok()).collect();
    let values = cards::compare_showmod(&reports, &bins, &shown)?;
    cards::compare_bins(bins.len(), sizes, &expected, &shown)?;
    println!(
        "cards: {} cards of {} compared with showmod, {values} values within {} %, and {} device sizes in the cards the bin rule picks",
        bins.len(),
        check.join(", "),
        cards::rules::AGREEMENT * 100.0,
        sizes.len()
    );
    Ok((bins.len(), values, sizes.len()))
}

/// The vth0 and toxe sigmas of every device of the cells' extracted netlists.
fn mismatch_command(kit: &Kit, build: &Path, cells: &[String]) -> Result<()> {
    let library = cards::library::read(&kit.model_library(), "tt_mm")?;
    let mut text = String::from("# Device mismatch\n\nWritten by `sard cards --mismatch` from section tt_mm of the kit's combined library. \
        The sigma of vth0 is the kit's delvto with the normal variate of AGAUSS at 1 less the same at 0, and the sigma of toxe is \
        sw_mm_tox_lv / sqrt(l w mult) in the unit of the kit's deltox line.\n");
    for cell in cells {
        let name = kit.cell_name(cell);
        let path = build.join("extract").join(format!("{name}.spice"));
        let netlist = std::fs::read_to_string(&path).with_context(|| format!("reading {} (run sard extract first)", path.display()))?;
        let sigmas = cards::mismatch::device_sigmas(&library, &netlist).with_context(|| format!("in {}", path.display()))?;
        println!("mismatch {cell}: {} devices", sigmas.len());
        text.push_str(&cards::mismatch::render(cell, &sigmas));
    }
    let out = build.join("reports/mismatch.md");
    std::fs::create_dir_all(out.parent().unwrap())?;
    std::fs::write(&out, text)?;
    println!("wrote {}", out.display());
    Ok(())
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    if let Some(jobs) = cli.jobs {
        rayon::ThreadPoolBuilder::new().num_threads(jobs).build_global()?;
    }
    let root = std::env::current_dir()?;
    let kit = Kit::from_env(&cli.kit)?;
    let start = Instant::now();
    match cli.command {
        Command::Run { sample, with_left_out, variant, drop } => {
            let cells: Vec<String> =
                if sample { SAMPLE_CELLS.iter().map(|s| s.to_string()).collect() } else { all_cells(&root)? };
            extract(&kit, &cli.build, &cells, &variant, &drop)?;
            let conditional = if sample { Some(&SAMPLE_CONDITIONAL[..]) } else { None };
            char::run::characterise(&root, &kit, &cli.build, &cells, SAMPLE_CORNER, with_left_out, conditional)?;
        }
        Command::Extract { cells, variant, drop } => {
            let cells = if cells.is_empty() { all_cells(&root)? } else { cells };
            extract(&kit, &cli.build, &cells, &variant, &drop)?;
        }
        Command::Report { out, signoff, corner, built_by, variants, variant_signoff } => {
            let request = report::Request { signoff, corner, out, built_by, variants, variant_signoff };
            report::run(&root, &kit, &request)?;
        }
        Command::Map { liberty, design, top } => {
            let summary = map::map_design(&liberty, &design, &top, &cli.build.join("map"))?;
            println!("{summary}");
        }
        Command::Pending { file } => {
            let rows = pending::read(&file)?;
            println!("{} open items in {}:", rows.len(), file.display());
            for row in rows {
                println!("  {:<36} {}", row.key, row.reason);
            }
        }
        Command::Refine { cells, out, from_kit, with_left_out, passes } => {
            let cells = if cells.is_empty() { all_cells(&root)? } else { cells };
            let options = RefineOptions { from_kit, with_left_out, passes };
            refine(&root, &kit, &cli.build, &cells, &out, &options)?;
        }
        Command::Cards { section, out, summary, check, mismatch } => {
            cards_command(&kit, &cli.build, &section, &out, &summary, &check, &mismatch)?;
            if !mismatch.is_empty() {
                mismatch_command(&kit, &cli.build, &mismatch)?;
            }
        }
        Command::Wires { table, sample, stored, only, check, liberty, out } => {
            if let Some(folder) = out.parent() {
                std::fs::create_dir_all(folder)?;
            }
            let mut command = String::from("sard wires");
            for (flag, given) in [(" --sample", sample), (" --stored", stored)] {
                if given {
                    command.push_str(flag);
                }
            }
            if !only.is_empty() {
                command.push_str(&format!(" --only {}", only.join(",")));
            }
            command.push_str(&format!(" --check {}", check.join(",")));
            let checks = wires::Checks::parse(&check)?;
            let corner = char::run::corner(SAMPLE_CORNER)?;
            let request = wires::Request { table, sample, stored, only, checks, liberty, corner, out, command };
            wires::run(&kit, &cli.build, &root, &request)?;
        }
        Command::Pocv { cells, corner, samples, report, points } => {
            pocv::command::run(&root, &kit, &cli.build, &cells, &corner, samples, (&report, &points))?;
        }
        Command::Aocv { cells, corner, paths, shared, results_from, results_to, samples, report } => {
            let stored = match (&results_from, &results_to) {
                (Some(folder), _) => aocv::Stored::From(folder),
                (None, Some(folder)) => aocv::Stored::To(folder),
                (None, None) => aocv::Stored::Simulated,
            };
            aocv::command::run(&root, &kit, &cli.build, &corner, &cells, samples, (paths, shared, stored), &report)?;
        }
        Command::Paths { table, wires, liberty, corner: corner_name, out } => {
            if let Some(folder) = out.parent() {
                std::fs::create_dir_all(folder)?;
            }
            let command = format!("sard paths --table {} --liberty {}", table.display(), liberty.display());
            let commit = report::working_tree_commit(&root)?;
            let kit_liberty = kit.liberty(&corner_name);
            let request = paths::Request { table, wires, liberty, kit_liberty, corner: char::run::corner(&corner_name)?, out, command, commit };
            paths::run(&kit, &cli.build, &request)?;
        }
        Command::Char { cells, corner, with_left_out } => {
            let cells = if cells.is_empty() { all_cells(&root)? } else { cells };
            char::run::characterise(&root, &kit, &cli.build, &cells, &corner, with_left_out, None)?;
        }
        Command::Groups { liberty, cell, pin, output } => {
            let name = kit.cell_name(&cell);
            for path in &liberty {
                let stem = path.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
                let folder = cli.build.join("groups").join(format!("{stem}-{cell}-{pin}"));
                let checked = liberty::groups::check_pin(path, &name, &pin, &output, &folder)?;
                let senses: Vec<String> = checked
                    .groups
                    .iter()
                    .map(|group| match &group.when {
                        Some(when) => format!("{} when {when}", group.timing_sense),
                        None => group.timing_sense.clone(),
                    })
                    .collect();
                let (slew, load) = checked.point;
                let spread = checked.timed;
                let count = match checked.groups.len() {
                    1 => "one group".to_string(),
                    count => format!("{count} groups"),
                };
                println!(
                    "groups {}: {cell} {pin} to {output} has {count} ({}); at {slew:.6} ns and {load:.6} pF OpenSTA gives {output} \
                     rising {:.6} to {:.6} ns and falling {:.6} to {:.6} ns, as the tables give within {} ns, with no warning",
                    path.display(),
                    senses.join(", "),
                    spread.rise.0,
                    spread.rise.1,
                    spread.fall.0,
                    spread.fall.1,
                    liberty::groups::AGREEMENT_NS
                );
            }
        }
    }
    println!("sard finished in {:.1} s", start.elapsed().as_secs_f64());
    Ok(())
}
