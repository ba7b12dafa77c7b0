use crate::char::{Bench, Corner};
use crate::kit::Kit;
use crate::runner::{self, Runner};
use crate::{cards, liberty, report};
use anyhow::{Context, Result};
use std::path::Path;
use std::sync::atomic::Ordering;
use std::time::Instant;

pub struct Variation {
    pub corner: Corner,
    pub kit_liberty: liberty::read::Group,
    pub header: liberty::read::Header,
    pub nominal: cards::library::Library,
    pub mismatch: cards::library::Library,
}

pub fn variation(kit: &Kit, corner_name: &str) -> Result<Variation> {
    let corner = crate::char::run::corner(corner_name)?;
    let kit_liberty = liberty::read::read_file(&kit.liberty(corner_name))?;
    let header = liberty::read::header(&kit_liberty)?;
    let library_path = kit.model_library();
    let nominal = cards::library::read(&library_path, &corner.section)?;
    let mismatch = cards::library::read(&library_path, &format!("{}_mm", corner.section))?;
    Ok(Variation { corner, kit_liberty, header, nominal, mismatch })
}

/// POCV of the cells at a corner, from the nominal Liberty of that corner under `build`.
pub fn run(root: &Path, kit: &Kit, build: &Path, cells: &[String], corner_name: &str, samples: usize, (report_path, points_path): (&Path, &Path)) -> Result<()> {
    let listed = super::points::read(points_path)?;
    let start = Instant::now();
    let Variation { corner, kit_liberty, header, nominal, mismatch } = variation(kit, corner_name)?;
    let runner = Runner::new(build)?;
    let before = (runner.simulated.load(Ordering::Relaxed), runner.cached.load(Ordering::Relaxed));
    // every bench takes the driver waveform of the library the sigma goes onto
    let files = crate::char::run::LibraryFiles::of(build, corner_name);
    let nominal_liberty = files.nominal;
    let waveform = liberty::waveform::library_waveform(&liberty::read::read_file(&nominal_liberty)?, &header)?
        .with_context(|| format!("{} names no driver waveform", nominal_liberty.display()))?;
    let bench = Bench { waveform: Some(&waveform), ..Bench::new(root, kit.model_library(), &header, &corner) };
    let mut setups = Vec::new();
    for short in cells {
        setups.push(crate::char::run::extracted_cell(root, build, &runner, kit, &kit_liberty, short)?);
    }
    let runs: Vec<super::CellRun> = setups.iter().map(|(setup, netlist)| super::CellRun { setup, netlist: netlist.clone() }).collect();
    let pocv_liberty = build.join("lib").join(corner_name).join(format!("sard_{corner_name}_pocv.lib"));
    let mut command = format!("sard pocv {}", cells.join(" "));
    if corner_name != crate::char::run::SAMPLE_CORNER {
        command.push_str(&format!(" --corner {corner_name}"));
    }
    if samples != super::SAMPLES {
        command.push_str(&format!(" --samples {samples}"));
    }
    let conditional_liberty = files.conditional;
    let request = super::Request {
        bench: &bench,
        nominal_liberty: &nominal_liberty,
        conditional_liberty: conditional_liberty.exists().then_some(conditional_liberty.as_path()),
        pocv_liberty: &pocv_liberty,
        report: report_path,
        pending: &root.join("signoff/pending"),
        samples,
        command,
        commit: report::working_tree_commit(root)?,
        sta_folder: &build.join("pocv").join(corner_name),
        points: &listed,
    };
    let result = super::run(&runner, &nominal, &mismatch, &runs, &request);
    let jobs = runner.simulated.load(Ordering::Relaxed) - before.0 + runner.cached.load(Ordering::Relaxed) - before.1;
    runner::report_stage("pocv", &runner, jobs, start, before);
    result
}

