use super::{Bench, CellModel, CellSetup, CellTable, Corner, Source, read_cell_table, waveform};
use crate::kit::Kit;
use crate::liberty;
use crate::liberty::waveform::DriverWaveform;
use crate::runner::{self, Runner};
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::time::Instant;

/// The corner of the fixed CI sample.
pub const SAMPLE_CORNER: &str = "tt_025C_1v80";

pub fn corner(name: &str) -> Result<Corner> {
    match name {
        "tt_025C_1v80" => Ok(Corner { name: name.into(), section: "tt".into(), vdd: 1.8, temp: 25.0 }),
        _ => bail!("corner {name} is not built yet"),
    }
}

/// The Liberty files of one corner under `build`.
pub struct LibraryFiles {
    /// characterised with the driver waveform
    pub nominal: PathBuf,
    pub conditional: PathBuf,
    /// its twin, characterised with straight ramps and compared with the kit
    pub ramp: PathBuf,
    pub conditional_ramp: PathBuf,
}

impl LibraryFiles {
    pub fn of(build: &Path, corner: &str) -> LibraryFiles {
        let folder = build.join("lib").join(corner);
        let path = |suffix: &str| folder.join(format!("sard_{corner}{suffix}.lib"));
        LibraryFiles { nominal: path(""), conditional: path("_conditional"), ramp: path("_ramp"), conditional_ramp: path("_conditional_ramp") }
    }
}

/// What the benches need of one cell: its extracted netlist, ports and axes.
pub fn cell_setup(build: &Path, runner: &Runner, kit_liberty: &liberty::read::Group, name: &str, table: CellTable) -> Result<(CellSetup, (String, String))> {
    let netlist = build.join("extract").join(format!("{name}.spice"));
    let netlist_text = std::fs::read_to_string(&netlist).with_context(|| format!("reading {} (run sard extract first)", netlist.display()))?;
    let variant = crate::extract::netlist_variant(&netlist_text).with_context(|| format!("in {}", netlist.display()))?;
    let three_state = table.three_state_conditions()?;
    let kit_pins = liberty::read::pin_capacitances(kit_liberty, name)?;
    let mut kit_output_capacitance = std::collections::BTreeMap::new();
    for output in three_state.keys() {
        let pin = kit_pins.get(output).with_context(|| format!("the kit Liberty gives no capacitance of {name} {output}"))?;
        kit_output_capacitance.insert(output.clone(), pin.capacitance);
    }
    let axes = table.axes(&liberty::read::cell_axes(kit_liberty, name)?)?;
    let output_loads = table.output_loads(&liberty::read::output_axes(kit_liberty, name)?)?;
    let kit_constraint_axes = match table.ff {
        Some(_) => Some(liberty::read::constraint_axes(kit_liberty, name)?),
        None => None,
    };
    let constraint_axes = match &kit_constraint_axes {
        Some(kit) => Some(table.constraint_axes(kit)?),
        None => None,
    };
    let setup = CellSetup {
        three_state,
        kit_output_capacitance,
        ports: crate::extract::subckt_ports(&netlist_text, name)?,
        netlist: PathBuf::from(runner.deck_path(&netlist)?),
        inputs: table.inputs,
        outputs: table.outputs,
        axes,
        output_loads,
        constraint_axes,
        kit_constraint_axes,
        ff: table.ff,
        name: name.to_string(),
        ..Default::default()
    };
    Ok((setup, (netlist.display().to_string(), variant.to_string())))
}

/// A cell's setup from its table in `cells/`, and the text of its extracted netlist.
pub fn extracted_cell(root: &Path, build: &Path, runner: &Runner, kit: &Kit, kit_liberty: &liberty::read::Group, short: &str) -> Result<(CellSetup, String)> {
    let table = read_cell_table(&root.join("cells").join(format!("{short}.toml")))?;
    let name = kit.cell_name(short);
    let (setup, _) = cell_setup(build, runner, kit_liberty, &name, table)?;
    let path = build.join("extract").join(format!("{name}.spice"));
    let netlist = std::fs::read_to_string(&path).with_context(|| format!("reading {} (run sard extract first)", path.display()))?;
    Ok((setup, netlist))
}

/// The driver waveform of a corner: the output edges of the generator cell, extracted under
/// `build`, from a ramp of the middle slew of the kit's index of that cell. It returns the
/// waveform, the slew and the generator cell.
pub fn driver_waveform(root: &Path, kit: &Kit, build: &Path, runner: &Runner, bench: &Bench, kit_liberty: &liberty::read::Group) -> Result<(DriverWaveform, f64, CellSetup)> {
    let name = kit.cell_name(waveform::GENERATOR);
    let table = read_cell_table(&root.join("cells").join(format!("{}.toml", waveform::GENERATOR)))?;
    let (setup, _) = cell_setup(build, runner, kit_liberty, &name, table).with_context(|| format!("the driver waveform needs {name} extracted"))?;
    let kit_slews = liberty::read::cell_axes(kit_liberty, &name)?.slews;
    let slew = kit_slews[kit_slews.len() / 2];
    let job = waveform::generator_job(bench, &setup, slew)?;
    let values = runner.run(&job).with_context(|| format!("job {}", job.name))?;
    let found = waveform::read(&values, bench.header, slew)?;
    println!(
        "char: driver waveform from {name} at {slew} ns into {:.2} fF (its rising output) and {:.2} fF (falling), {} points a edge, \
         ends at {:.3} and {:.3} slews",
        values["load_rise"] * 1e15,
        values["load_fall"] * 1e15,
        found.rise.points.len(),
        found.rise.length(),
        found.fall.length()
    );
    Ok((found, slew, setup))
}

/// The benches of a flip-flop or a three-state output take a straight ramp only.
fn ramp_only(setup: &CellSetup) -> bool {
    setup.ff.is_some() || !setup.three_state.is_empty()
}

/// Characterises the cells and writes both libraries of the corner and their conditional
/// twins: the nominal one from the driver waveform, and the one compared with the kit from
/// straight ramps, from the same decks. A cell whose benches take a ramp only goes into the ramp
/// library alone.
pub fn characterise(
    root: &Path,
    kit: &Kit,
    build: &Path,
    cells: &[String],
    corner_name: &str,
    with_left_out: bool,
    conditional: Option<&[(&str, &str)]>,
) -> Result<LibraryFiles> {
    let corner = corner(corner_name)?;
    let kit_liberty = liberty::read::read_file(&kit.liberty(corner_name))?;
    let header = liberty::read::header(&kit_liberty)?;
    let lef_text = std::fs::read_to_string(kit.lef()).context("reading the kit LEF")?;
    let runner = Runner::new(build)?;
    println!("ngspice: {}", runner.version());
    let plain = Bench::new(root, kit.model_library(), &header, &corner);

    let mut setups = Vec::new();
    for short in cells {
        let table = read_cell_table(&root.join("cells").join(format!("{short}.toml")))?;
        let name = kit.cell_name(short);
        if table.cell != name {
            bail!("cells/{short}.toml describes {}, not {name}", table.cell);
        }
        if let Some(reason) = &table.left_out {
            if !with_left_out {
                println!("char {short}: left out of the Liberty ({reason})");
                continue;
            }
            println!("char {short}: characterised although left out ({reason})");
        }
        let (mut setup, variant) = cell_setup(build, &runner, &kit_liberty, &name, table)?;
        setup.conditional_inputs = match conditional {
            Some(pins) => pins.iter().filter(|(cell, _)| cell == short).map(|(_, pin)| pin.to_string()).collect(),
            None => setup.inputs.clone(),
        };
        setups.push((short.clone(), setup, variant));
    }
    if setups.is_empty() {
        bail!("every cell is left out, so no Liberty is written for {corner_name}");
    }

    // DRIVER WAVEFORM
    let waveform = if setups.iter().any(|(_, setup, _)| !ramp_only(setup)) { Some(driver_waveform(root, kit, build, &runner, &plain, &kit_liberty)?) } else { None };

    // CELLS
    let mut ramp_models: Vec<(CellModel, f64)> = Vec::new();
    let mut waveform_models: Vec<(CellModel, f64)> = Vec::new();
    let mut variants: Vec<(String, String)> = Vec::new();
    for (short, setup, variant) in &setups {
        variants.push(variant.clone());
        let area = crate::lef::cell_area(&lef_text, &setup.name)?;
        let sources = match (&waveform, ramp_only(setup)) {
            (Some(_), false) => vec![Source::Ramp, Source::Waveform],
            _ => vec![Source::Ramp],
        };
        for source in sources {
            let start = Instant::now();
            let before = (runner.simulated.load(Ordering::Relaxed), runner.cached.load(Ordering::Relaxed));
            let bench = Bench {
                waveform: if ramp_only(setup) { None } else { waveform.as_ref().map(|(shape, _, _)| shape) },
                generator: waveform.as_ref().map(|(_, _, generator)| generator),
                source,
                ..Bench::new(root, kit.model_library(), &header, &corner)
            };
            let model = bench.characterise(&runner, setup).with_context(|| format!("characterising {}", setup.name))?;
            let label = match source {
                Source::Ramp => "ramp",
                Source::Waveform => "driver waveform",
            };
            runner::report_stage(&format!("char {short} {corner_name} ({label})"), &runner, model.jobs, start, before);
            for note in &model.notes {
                println!("char {short} ({label}): {note}");
            }
            if !model.conditional.is_empty() {
                super::groups::check_model(&model).with_context(|| format!("the conditional groups of {}", setup.name))?;
                println!(
                    "char {short} ({label}): {} conditional groups, every condition sensitising its pin in its sense, and every \
                     unconditional delay the largest of its conditions",
                    model.conditional.len()
                );
            }
            match source {
                Source::Ramp => ramp_models.push((model, area)),
                Source::Waveform => waveform_models.push((model, area)),
            }
        }
    }

    // LIBRARIES
    let files = LibraryFiles::of(build, corner_name);
    let folder = build.join("lib").join(corner_name);
    std::fs::create_dir_all(&folder)?;
    let variant = crate::extract::common_variant(&variants)?;
    let mut comment = format!(
        "Written by sard from its own ngspice runs ({}) on netlists of the {} cells, variant {variant}, corner {corner_name}.",
        runner.version(),
        kit.name,
    );
    if ramp_models.iter().any(|(model, _)| !model.constraints.is_empty()) {
        comment.push(' ');
        comment.push_str(&super::criterion());
    }
    let ramp_comment = format!("{comment} Every input of every bench is a straight ramp, as the kit declares its own inputs.");
    write_pair(&folder, &files.ramp, &files.conditional_ramp, &ramp_models, &header, &corner, &ramp_comment, None)?;
    match &waveform {
        Some((shape, slew, generator)) if !waveform_models.is_empty() => {
            let kept: Vec<&str> = waveform_models.iter().map(|(model, _)| model.name.as_str()).collect();
            let ramp_only: Vec<&str> = ramp_models.iter().map(|(model, _)| model.name.as_str()).filter(|name| !kept.contains(name)).collect();
            let mut text = format!(
                "{comment} Every input of every bench is driven by the driver waveform of this library, the output edges of {generator} from a ramp of \
                 {slew} ns into the load that gives it the same slew, scaled in time to each slew. Each input's capacitance is the larger of two lumped \
                 loads, with {generator} driving the pin: the one that reaches the pin's input threshold when the pin does, and the one that gives the \
                 pin's cell the arrival at its output that the pin itself gives it.",
                generator = generator.name
            );
            if !ramp_only.is_empty() {
                text.push_str(&format!(" {} are in the ramp library alone, because their benches take a straight ramp only.", ramp_only.join(", ")));
            }
            write_pair(&folder, &files.nominal, &files.conditional, &waveform_models, &header, &corner, &text, Some(shape))?;
        }
        _ => {
            for path in [&files.nominal, &files.conditional] {
                if path.exists() {
                    std::fs::remove_file(path)?;
                }
            }
            println!("no cell of this run takes the driver waveform, so no {} is written", files.nominal.display());
        }
    }
    Ok(files)
}

/// A library and, where a cell has conditional groups, its conditional twin with those cells.
#[allow(clippy::too_many_arguments)]
fn write_pair(
    folder: &Path,
    path: &Path,
    conditional_path: &Path,
    models: &[(CellModel, f64)],
    header: &liberty::read::Header,
    corner: &Corner,
    comment: &str,
    waveform: Option<&DriverWaveform>,
) -> Result<()> {
    let name = path.file_stem().and_then(|stem| stem.to_str()).context("a library path without a name")?.to_string();
    let nominal = liberty::write::LibraryModel {
        name,
        header,
        corner,
        cells: models.iter().map(|(model, area)| (model, *area)).collect(),
        comment: comment.to_string(),
        conditional: false,
        waveform,
    };
    write_library(folder, &nominal)?;

    // the cells with conditional groups, whole, in a library of their own
    let with_groups: Vec<(&CellModel, f64)> = models.iter().filter(|(model, _)| !model.conditional.is_empty()).map(|(model, area)| (model, *area)).collect();
    if with_groups.is_empty() {
        if conditional_path.exists() {
            std::fs::remove_file(conditional_path)?;
        }
        println!("no cell of this run has conditional groups, so no {} is written", conditional_path.display());
        return Ok(());
    }
    let library = liberty::write::LibraryModel {
        name: conditional_path.file_stem().and_then(|stem| stem.to_str()).context("a library path without a name")?.to_string(),
        header,
        corner,
        cells: with_groups,
        comment: format!("{comment} Each pin run in every side state has a group for each state, with when and sdf_cond, beside its unconditional groups."),
        conditional: true,
        waveform,
    };
    write_library(folder, &library)?;
    Ok(())
}

pub fn write_library(folder: &Path, library: &liberty::write::LibraryModel) -> Result<PathBuf> {
    let text = liberty::write::write(library);
    let path = folder.join(format!("{}.lib", library.name));
    let temporary = folder.join(format!(".{}.lib.tmp", library.name));
    std::fs::write(&temporary, text)?;
    std::fs::rename(&temporary, &path)?;
    println!("wrote {}", path.display());
    Ok(path)
}
