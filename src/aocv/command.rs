use crate::char::Bench;
use crate::kit::Kit;
use crate::runner::{self, Runner};
use crate::{liberty, pending, report};
use anyhow::{Context, Result};
use std::path::Path;
use std::sync::atomic::Ordering;
use std::time::Instant;

/// The AOCV chains of each cell, the cases on `super::CELL`, one report, and the misses held to
/// the pending list: a chain that misses is left out and must be listed, except that of
/// `super::CELL`, which CI gates on.
#[allow(clippy::too_many_arguments)]
pub fn run(root: &Path, kit: &Kit, build: &Path, corner_name: &str, cells: &[String], samples: usize, (paths, shared, stored): (bool, bool, super::Stored), report_path: &Path) -> Result<()> {
    let start = Instant::now();
    let crate::pocv::command::Variation { corner, kit_liberty, header, nominal, mismatch } = crate::pocv::command::variation(kit, corner_name)?;
    let runner = Runner::new(build)?;
    let before = (runner.simulated.load(Ordering::Relaxed), runner.cached.load(Ordering::Relaxed));
    let bench = Bench::new(root, kit.model_library(), &header, &corner);
    let network = super::netlist::wire_ladder(build, &root.join("wires/wires.toml")).context("the wire of the chains (run sard wires first)")?;
    // the chain decks take straight ramps, so the chains are timed on the ramp library
    let files = crate::char::run::LibraryFiles::of(build, corner_name);
    let nominal_liberty = files.ramp;
    let nominal_library = liberty::read::read_file(&nominal_liberty)?;
    let conditional_path = files.conditional_ramp;
    let conditional = if conditional_path.exists() { Some(liberty::read::read_file(&conditional_path)?) } else { None };
    let mut command = "sard aocv".to_string();
    if cells != [super::CELL.to_string()] {
        command.push_str(&format!(" {}", cells.join(" ")));
    }
    if corner_name != crate::char::run::SAMPLE_CORNER {
        command.push_str(&format!(" --corner {corner_name}"));
    }
    if samples != super::SAMPLES {
        command.push_str(&format!(" --samples {samples}"));
    }
    if paths {
        command.push_str(" --paths");
    }
    if shared {
        command.push_str(" --shared");
    }
    if let super::Stored::From(folder) = stored {
        command.push_str(&format!(" --results-from {}", folder.display()));
    }

    let mut outcomes = Vec::new();
    for short in cells {
        let (setup, netlist) = crate::char::run::extracted_cell(root, build, &runner, kit, &kit_liberty, short)?;
        let devices = crate::pocv::devices(&nominal, &mismatch, &netlist)?;
        let folder = build.join("aocv").join(corner_name).join(short);
        std::fs::create_dir_all(&folder)?;
        let request = super::Request {
            bench: &bench,
            cell: &setup,
            nominal: &nominal_library,
            conditional: conditional.as_ref(),
            devices: &devices,
            network: &network,
            nominal_liberty: &nominal_liberty,
            folder: &folder,
            samples,
            tapped: short == super::CELL,
            shared: shared && short == super::CELL,
            stored,
            paths,
        };
        outcomes.push(super::run(&runner, &request).with_context(|| format!("AOCV of {short}"))?);
    }

    // PENDING
    let pending_path = root.join("signoff/pending");
    let rows = pending::read(&pending_path)?;
    let listed: Vec<String> = rows.iter().map(|row| row.key.clone()).collect();
    let (shown, errors) = super::items::judge(&super::items::items(&outcomes, paths, shared), &listed);

    // REPORT
    let commit = report::working_tree_commit(root)?;
    let run = super::report::Run { command: &command, commit: &commit, corner: corner_name };
    if let Some(folder) = report_path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(report_path, super::report::render(&run, &outcomes, &shown))?;
    println!("aocv: wrote {} and the derate scripts under {}", report_path.display(), build.join("aocv").join(corner_name).display());
    for line in &shown {
        println!("aocv: missed, and listed in {}: {line}", pending_path.display());
    }
    let jobs = runner.simulated.load(Ordering::Relaxed) - before.0 + runner.cached.load(Ordering::Relaxed) - before.1;
    runner::report_stage("aocv", &runner, jobs, start, before);
    anyhow::ensure!(errors.is_empty(), "the AOCV bound check missed, or the pending list disagrees with it:\n  {}", errors.join("\n  "));
    Ok(())
}

