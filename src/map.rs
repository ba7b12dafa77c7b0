use crate::liberty;
use anyhow::{Context, Result, bail, ensure};
use serde_json::Value;
use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};

/// Prefix of the cells in the padding library that ABC reads ahead of ours.
pub const PADDING_PREFIX: &str = "abc_padding_";

const SHORT_TMPDIR: usize = 40; // bytes
static TMPDIR_COUNT: AtomicUsize = AtomicUsize::new(0);

/// Result of mapping a design onto one Liberty with Yosys and ABC.
#[derive(Debug, Clone)]
pub struct MapSummary {
    pub top: String,
    pub cells: BTreeMap<String, usize>, // instances per Liberty cell
    pub warnings: Vec<String>,          // Yosys log lines, none of them about the Liberty
    pub netlist: PathBuf,
    pub log: PathBuf,
}

impl MapSummary {
    pub fn instances(&self) -> usize {
        self.cells.values().sum()
    }
}

impl fmt::Display for MapSummary {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        writeln!(out, "map {}: {} instances of {} cell types", self.top, self.instances(), self.cells.len())?;
        for (cell, count) in &self.cells {
            writeln!(out, "  {count:>5}  {cell}")?;
        }
        for warning in &self.warnings {
            writeln!(out, "  yosys: {warning}")?;
        }
        write!(out, "  netlist {}, log {}", self.netlist.display(), self.log.display())
    }
}

pub fn map_design(liberty: &Path, design: &Path, top: &str, work: &Path) -> Result<MapSummary> {
    ensure!(
        !top.is_empty() && top.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
        "top module '{top}' is not a plain identifier"
    );
    let liberty = fs::canonicalize(liberty).with_context(|| format!("Liberty {}", liberty.display()))?;
    let design = fs::canonicalize(design).with_context(|| format!("design {}", design.display()))?;
    let cells = liberty_cells(&liberty)?;
    fs::create_dir_all(work).with_context(|| format!("creating {}", work.display()))?;
    let work = fs::canonicalize(work)?;
    let padding = work.join("abc_padding.lib");
    fs::write(&padding, padding_liberty())?;

    let tmpdir = fresh_tmpdir(&work)?;
    let result = run_and_check(&liberty, &design, top, &work, &padding, &tmpdir, &cells);
    let _ = fs::remove_dir_all(&tmpdir);
    result
}

fn run_and_check(
    liberty: &Path,
    design: &Path,
    top: &str,
    work: &Path,
    padding: &Path,
    tmpdir: &Path,
    cells: &[String],
) -> Result<MapSummary> {
    let liberty_name = liberty.file_name().unwrap().to_string_lossy().into_owned();

    // ABC READS THE LIBERTY
    // Yosys hands the Liberty to ABC through a cached conversion whose output it logs only on
    // failure, so ABC's remarks on a Liberty it still accepts are read here in a run of our own.
    let abc_log = work.join("abc_read.log");
    let command = format!("read_lib -w {}; read_lib -m -w {}", quoted(padding)?, quoted(liberty)?);
    let output = run(Command::new("yosys-abc").arg("-c").arg(&command), work, tmpdir, &abc_log)?;
    ensure!(output.status.success(), "yosys-abc failed ({}), see {}", output.status, abc_log.display());
    check_abc_read(&fs::read_to_string(&abc_log)?).with_context(|| format!("ABC reading {}", liberty.display()))?;

    // YOSYS
    let netlist = work.join(format!("{top}.json"));
    let log = work.join("yosys.log");
    let _ = fs::remove_file(&netlist);
    let _ = fs::remove_file(&log);
    let script = [
        format!("read_liberty -lib {}", quoted(liberty)?),
        format!("read_verilog {}", quoted(design)?),
        format!("synth -top {top} -flatten"),
        format!("abc -liberty {} -liberty {}", quoted(padding)?, quoted(liberty)?),
        "opt_clean -purge".to_string(),
        format!("stat -liberty {}", quoted(liberty)?),
        format!("write_json {}", quoted(&netlist)?),
    ];
    fs::write(work.join("map.ys"), script.join("\n") + "\n")?;
    let console = work.join("yosys.console");
    let output = run(Command::new("yosys").args(["-q", "-l", "yosys.log", "-s", "map.ys"]), work, tmpdir, &console)?;
    let log_text = fs::read_to_string(&log)
        .with_context(|| format!("Yosys wrote no log ({}), see {}", output.status, console.display()))?;
    ensure!(output.status.success(), "Yosys failed ({}): {}", output.status, first_error(&log_text));
    if let Some(line) = log_text.lines().find(|line| line.contains("ERROR")) {
        bail!("Yosys reported an error: {}", line.trim());
    }
    let warnings = log_warnings(&log_text);
    if let Some(line) = warnings.iter().find(|line| is_liberty_warning(line, &liberty_name)) {
        bail!("Yosys warned about the Liberty: {line}");
    }

    // NETLIST
    let json = fs::read_to_string(&netlist).with_context(|| format!("Yosys wrote no netlist {}", netlist.display()))?;
    let counts = check_netlist(&json, cells).map_err(|error| {
        if error.to_string().contains(PADDING_PREFIX) {
            error.context(format!("the design needs a function that {liberty_name} lacks, so ABC used a padding cell"))
        } else {
            error
        }
    });
    let counts = counts.with_context(|| format!("checking {}", netlist.display()))?;

    Ok(MapSummary { top: top.to_string(), cells: counts, warnings, netlist, log })
}

// TOOLS

/// Runs a tool in `work` with both streams in `log`.
fn run(command: &mut Command, work: &Path, tmpdir: &Path, log: &Path) -> Result<Output> {
    let program = command.get_program().to_string_lossy().into_owned();
    // ABC hangs on this machine when TERM is unset or dumb and TMPDIR is long.
    let output = command
        .current_dir(work)
        .env("TERM", "xterm")
        .env("TMPDIR", tmpdir)
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("could not start {program} (is it on PATH?)"))?;
    let mut text = output.stdout.clone();
    text.extend_from_slice(&output.stderr);
    fs::write(log, text)?;
    Ok(output)
}

/// A new, empty, short folder for TMPDIR.
///
/// Yosys keeps its Liberty conversion cache in TMPDIR and trusts it while it is no older than
/// the Liberty, to the second. A fresh folder per run is used so that a Liberty rewritten within
/// the same second is never mapped from the stale conversion.
fn fresh_tmpdir(work: &Path) -> Result<PathBuf> {
    let count = TMPDIR_COUNT.fetch_add(1, Ordering::Relaxed);
    let shared = std::env::temp_dir().join(format!("sard-map-{}-{count}", std::process::id()));
    let folder = if shared.as_os_str().len() <= SHORT_TMPDIR { shared } else { work.join("t") };
    ensure!(
        folder.as_os_str().len() <= SHORT_TMPDIR,
        "no short folder for TMPDIR: {} is longer than {SHORT_TMPDIR} bytes",
        folder.display()
    );
    if folder.exists() {
        fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    Ok(folder)
}

/// A path in double quotes, as Yosys scripts and ABC command lines take it.
fn quoted(path: &Path) -> Result<String> {
    let text = path.to_str().with_context(|| format!("{} is not UTF-8", path.display()))?;
    ensure!(
        !text.chars().any(|c| "\"\\;#\n\r".contains(c)),
        "path {text} holds a character that Yosys or ABC would interpret"
    );
    Ok(format!("\"{text}\""))
}

fn first_error(log: &str) -> String {
    log.lines()
        .find(|line| line.contains("ERROR"))
        .map_or_else(|| "no ERROR line in the log".to_string(), |line| line.trim().to_string())
}

// LIBERTY

pub fn liberty_cells(path: &Path) -> Result<Vec<String>> {
    let library = liberty::read::read_file(path)?;
    let cells: Vec<String> = library.children("cell").map(|cell| cell.name().to_string()).collect();
    ensure!(!cells.is_empty(), "{} holds no cell", path.display());
    if let Some(cell) = cells.iter().find(|cell| cell.starts_with(PADDING_PREFIX)) {
        bail!("{} has cell {cell}, a name kept for the ABC padding cells", path.display());
    }
    Ok(cells)
}

/// Liberty text of four costly padding cells (buffer, inverter, NAND2, NOR2).
///
/// ABC's read_lib refuses a library of fewer than three functions, and its mapper crashed here
/// on a library without a buffer. The padding is read first, so ABC accepts a Liberty of one or
/// two cells. Each padding cell has an area of 1e6 and delays near 1 us to keep ABC on our cells,
/// and any padding instance left in the netlist fails the check.
pub fn padding_liberty() -> String {
    let mut text = String::from(
        "library (abc_padding) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  \
         current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n  \
         capacitive_load_unit (1, pf);\n  lu_table_template (padding_delay) {\n    \
         variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    \
         index_1 (\"0.01, 0.1, 1\");\n    index_2 (\"0.001, 0.01, 1\");\n  }\n",
    );
    let cells: [(&str, &[&str], &str, &str); 4] = [
        ("buf", &["A"], "A", "positive_unate"),
        ("inv", &["A"], "(!A)", "negative_unate"),
        ("nand2", &["A", "B"], "(!(A&B))", "negative_unate"),
        ("nor2", &["A", "B"], "(!(A|B))", "negative_unate"),
    ];
    for (suffix, inputs, function, sense) in cells {
        text += &format!("  cell ({PADDING_PREFIX}{suffix}) {{\n    area : 1000000;\n");
        for input in inputs {
            text += &format!("    pin ({input}) {{\n      direction : input;\n      capacitance : 0.001;\n    }}\n");
        }
        text += &format!("    pin (Y) {{\n      direction : output;\n      function : \"{function}\";\n");
        for input in inputs {
            text +=
                &format!("      timing () {{\n        related_pin : \"{input}\";\n        timing_sense : {sense};\n");
            for table in ["cell_rise", "rise_transition", "cell_fall", "fall_transition"] {
                text += &format!(
                    "        {table} (padding_delay) {{\n          index_1 (\"0.01, 0.1, 1\");\n          \
                     index_2 (\"0.001, 0.01, 1\");\n          \
                     values (\"1000, 1001, 1010\", \"1001, 1002, 1011\", \"1010, 1011, 1020\");\n        }}\n"
                );
            }
            text += "      }\n";
        }
        text += "    }\n  }\n";
    }
    text + "}\n"
}

// LOG CHECKS

/// Every line of ABC's `read_lib` output must be one of its routine lines, and no cell of any
/// library may be skipped. Any other line is a remark on the Liberty.
pub fn check_abc_read(output: &str) -> Result<()> {
    let mut libraries = 0;
    for line in output.lines().map(str::trim).filter(|line| !line.is_empty()) {
        if line.starts_with("Library \"") && line.contains(" cells (") {
            ensure!(line.contains(" cells (0 skipped"), "ABC skipped cells: {line}");
            libraries += 1;
        } else if !["======== ABC command line", "Parsing finished successfully", "Memory =", "Updated library"]
            .iter()
            .any(|routine| line.starts_with(routine))
        {
            bail!("ABC remarked: {line}");
        }
    }
    ensure!(libraries == 2, "ABC reported {libraries} libraries read, not the padding and the Liberty");
    Ok(())
}

/// Warning lines of a Yosys log, ABC's included, each given once in order.
pub fn log_warnings(log: &str) -> Vec<String> {
    let mut warnings: Vec<String> = Vec::new();
    for line in log.lines().map(str::trim).filter(|line| line.contains("Warning")) {
        if !warnings.iter().any(|seen| seen == line) {
            warnings.push(line.to_string());
        }
    }
    warnings
}

pub fn is_liberty_warning(line: &str, liberty_name: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    line.contains(liberty_name)
        || ["liberty", "libery", "library", "template", "unsupported", "attribute"]
            .iter()
            .any(|word| lower.contains(word))
}

// NETLIST

/// Instance count per cell type over the design modules of a Yosys JSON netlist.
///
/// Modules marked blackbox are the Liberty cells themselves and are passed over. Every design
/// module must hold at least one instance, and every instance must be a cell of the Liberty.
pub fn check_netlist(json_text: &str, liberty_cells: &[String]) -> Result<BTreeMap<String, usize>> {
    let netlist: Value = serde_json::from_str(json_text).context("the netlist is not valid JSON")?;
    let modules = netlist.get("modules").and_then(Value::as_object).context("the netlist has no \"modules\" object")?;

    let mut counts = BTreeMap::new();
    let mut designs = 0;
    for (module_name, module) in modules {
        if is_blackbox(module) {
            continue;
        }
        designs += 1;
        let cells = match module.get("cells") {
            None => bail!("module {module_name} has no \"cells\" object"),
            Some(cells) => {
                cells.as_object().with_context(|| format!("cells of module {module_name} are not an object"))?
            }
        };
        ensure!(!cells.is_empty(), "module {module_name} holds no cell instance");
        for (instance, cell) in cells {
            let kind = cell
                .get("type")
                .and_then(Value::as_str)
                .with_context(|| format!("instance {instance} in {module_name} has no type"))?;
            if kind.starts_with('$') {
                bail!("instance {instance} in {module_name} is the Yosys internal cell {kind}, left unmapped");
            }
            if !liberty_cells.iter().any(|cell| cell == kind) {
                bail!("instance {instance} in {module_name} is of type {kind}, which the Liberty does not hold");
            }
            *counts.entry(kind.to_string()).or_insert(0) += 1;
        }
    }
    ensure!(designs > 0, "the netlist has no design module, only blackboxes");
    Ok(counts)
}

fn is_blackbox(module: &Value) -> bool {
    match module.get("attributes").and_then(|attributes| attributes.get("blackbox")) {
        Some(Value::String(bits)) => bits.contains('1'),
        Some(Value::Number(number)) => number.as_u64() != Some(0),
        _ => false,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "sky130_fd_sc_hd__clkinv_8";
    const AOI: &str = "sky130_fd_sc_hd__a221oi_2";

    fn case_path(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/map").join(name)
    }

    fn case(name: &str) -> String {
        let path = case_path(name);
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn both_cells() -> Vec<String> {
        vec![INVERTER.to_string(), AOI.to_string()]
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("sard-map-test-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        folder
    }

    // NETLIST

    #[test]
    fn good_netlist_counts_each_cell() {
        let counts = check_netlist(&case("good.json"), &both_cells()).unwrap();
        assert_eq!(counts, BTreeMap::from([(AOI.to_string(), 1), (INVERTER.to_string(), 2)]));
    }

    #[test]
    fn single_instance_is_enough() {
        let counts = check_netlist(&case("one_instance.json"), &both_cells()).unwrap();
        assert_eq!(counts, BTreeMap::from([(INVERTER.to_string(), 1)]));
    }

    #[test]
    fn internal_cell_fails() {
        let error = check_netlist(&case("internal_cell.json"), &both_cells()).unwrap_err();
        assert!(error.to_string().contains("$_AND_"), "{error}");
    }

    #[test]
    fn empty_module_fails() {
        let error = check_netlist(&case("empty_module.json"), &both_cells()).unwrap_err();
        assert!(error.to_string().contains("no cell instance"), "{error}");
    }

    #[test]
    fn garbled_json_fails() {
        assert!(check_netlist(&case("garbled.json"), &both_cells()).is_err());
        assert!(check_netlist("{\"creator\": \"Yosys\"}", &both_cells()).is_err());
    }

    #[test]
    fn cell_outside_the_liberty_fails() {
        let error = check_netlist(&case("good.json"), &[INVERTER.to_string()]).unwrap_err();
        assert!(error.to_string().contains(AOI), "{error}");
        let error = check_netlist(&case("foreign_cell.json"), &both_cells()).unwrap_err();
        assert!(error.to_string().contains("sky130_fd_sc_hd__nand2_1"), "{error}");
    }

    #[test]
    fn blackboxes_alone_fail() {
        let error = check_netlist(&case("blackboxes_only.json"), &both_cells()).unwrap_err();
        assert!(error.to_string().contains("no design module"), "{error}");
    }

    // LOGS

    #[test]
    fn routine_abc_read_passes() {
        let output = "======== ABC command line \"read_lib -w a.lib; read_lib -m -w b.lib\"\n\
            Parsing finished successfully.  Parsing time =     0.00 sec\n\
            Library \"abc_padding\" from \"a.lib\" has 4 cells (0 skipped: 0 seq; 0 tri-state; 0 no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  Time =     0.00 sec\n\
            Memory =    0.02 MB. Time =     0.00 sec\n\
            Parsing finished successfully.  Parsing time =     0.00 sec\n\
            Library \"sard_map_test\" from \"b.lib\" has 2 cells (0 skipped: 0 seq; 0 tri-state; 0 no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  Time =     0.00 sec\n\
            Updated library \"abc_padding\" with additional 2 cells from library \"sard_map_test\".\n";
        check_abc_read(output).unwrap();
        let one_library: String = output.lines().take(4).collect::<Vec<_>>().join("\n");
        assert!(check_abc_read(&one_library).is_err());
    }

    #[test]
    fn abc_remarks_fail() {
        let skipped =
            "Library \"x\" from \"b.lib\" has 1 cells (1 skipped: 0 seq; 0 tri-state; 1 no func; 0 dont_use).\n";
        assert!(check_abc_read(skipped).unwrap_err().to_string().contains("skipped"));
        let unit = "Liberty parser cannot read \"time_unit\".  Assuming   time_unit : \"1ns\".\n";
        assert!(check_abc_read(unit).unwrap_err().to_string().contains("time_unit"));
        assert!(check_abc_read("Warning: Templates are not defined.\n").is_err());
    }

    #[test]
    fn warnings_are_listed_once() {
        let log = "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n\
            3.24.1.2. Re-integrating ABC results.\n\
            ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n\
            Warning: Resizing cell port top.first.a from 2 bits to 1 bits.\n";
        let warnings = log_warnings(log);
        assert_eq!(warnings.len(), 2, "{warnings:?}");
        assert!(warnings.iter().all(|line| !is_liberty_warning(line, "two_cells.lib")));
    }

    #[test]
    fn liberty_warnings_are_recognised() {
        for line in [
            "Warning: ABC: failed to rename /t/yosys-liberty-scl-cache-0/x.scl.tmp to /t/x.scl, falling back to liberty format",
            "Warning: Found unsupported expression 'A^' in pin attribute of cell 'x' - skipping.",
            "ABC: Warning: Templates are not defined.",
            "Warning: cell x in two_cells.lib has no area",
        ] {
            assert!(is_liberty_warning(line, "two_cells.lib"), "{line}");
        }
    }

    // PADDING

    #[test]
    fn padding_liberty_parses_with_four_cells() {
        let library = liberty::read::parse(&padding_liberty()).unwrap();
        let names: Vec<&str> = library.children("cell").map(|cell| cell.name()).collect();
        assert_eq!(names.len(), 4);
        assert!(names.iter().all(|name| name.starts_with(PADDING_PREFIX)), "{names:?}");
    }

    #[test]
    fn test_liberty_cells_are_read() {
        assert_eq!(liberty_cells(&case_path("two_cells.lib")).unwrap(), vec![INVERTER.to_string(), AOI.to_string()]);
        assert_eq!(liberty_cells(&case_path("inverter_only.lib")).unwrap(), vec![INVERTER.to_string()]);
        assert!(liberty_cells(&case_path("absent.lib")).is_err());
    }

    // YOSYS RUNS

    #[test]
    fn yosys_maps_sample_onto_both_cells() {
        let work = scratch("both");
        let summary = map_design(&case_path("two_cells.lib"), &case_path("aoi_sample.v"), "aoi_sample", &work).unwrap();
        assert!(summary.cells.get(INVERTER).is_some_and(|&count| count > 0), "{summary}");
        assert!(summary.cells.get(AOI).is_some_and(|&count| count > 0), "{summary}");
        assert!(summary.netlist.is_file() && summary.log.is_file());
        let _ = fs::remove_dir_all(&work);
    }

    #[test]
    fn inverter_alone_cannot_map_sample() {
        let work = scratch("inverter");
        let error =
            map_design(&case_path("inverter_only.lib"), &case_path("aoi_sample.v"), "aoi_sample", &work).unwrap_err();
        assert!(format!("{error:#}").contains(PADDING_PREFIX), "{error:#}");
        let _ = fs::remove_dir_all(&work);
    }

    #[test]
    fn missing_design_or_bad_top_fails() {
        let work = scratch("missing");
        let liberty = case_path("two_cells.lib");
        assert!(map_design(&liberty, &case_path("absent.v"), "aoi_sample", &work).is_err());
        assert!(map_design(&liberty, &case_path("aoi_sample.v"), "aoi sample", &work).is_err());
        let _ = fs::remove_dir_all(&work);
    }
}
