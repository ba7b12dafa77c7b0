use anyhow::{Context, Result, bail, ensure};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

pub type Measurements = BTreeMap<String, f64>;

/// One ngspice run: a final deck and the measurements it must print.
#[derive(Debug, Clone)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub measures: Vec<String>,
}

pub struct Runner {
    cache: PathBuf,
    runs: PathBuf,
    version: String,
    file_hashes: Mutex<HashMap<PathBuf, String>>,
    pub simulated: AtomicUsize,
    pub cached: AtomicUsize,
}

/// The ngspice seconds of a job, kept with its measurements, so a cached job still tells its cost.
pub const SECONDS: &str = "ngspice_seconds";

// ngspice starts two OpenMP threads for device evaluation unless told otherwise, whatever
// OMP_NUM_THREADS says, and two runs on two cores then spin against each other (14 times slower).
const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

impl Runner {
    pub fn new(build: &Path) -> Result<Runner> {
        let output = Command::new("ngspice")
            .arg("--version")
            .output()
            .context("ngspice is not on PATH")?;
        let text = String::from_utf8_lossy(&output.stdout);
        let version = text
            .lines()
            .find(|line| line.contains("ngspice-"))
            .map(|line| line.trim().to_string())
            .context("ngspice --version printed no version line")?;
        let cache = build.join("cache");
        let runs = build.join("run");
        std::fs::create_dir_all(&cache)?;
        std::fs::create_dir_all(run_folder(&runs, 0))?;
        Ok(Runner {
            cache,
            runs,
            version,
            file_hashes: Mutex::new(HashMap::new()),
            simulated: AtomicUsize::new(0),
            cached: AtomicUsize::new(0),
        })
    }

    pub fn version(&self) -> &str {
        &self.version
    }

    /// The path by which a deck in any run folder names the file.
    pub fn deck_path(&self, path: &Path) -> Result<String> {
        let runs = std::fs::canonicalize(&self.runs).with_context(|| format!("no run folder {}", self.runs.display()))?;
        let target = std::fs::canonicalize(path).with_context(|| format!("no file {}", path.display()))?;
        let shared = runs.components().zip(target.components()).take_while(|(run, file)| run == file).count();

        // out of wNN, then up to the shared ancestor
        let mut relative = PathBuf::from("..");
        for _ in shared..runs.components().count() {
            relative.push("..");
        }
        for component in target.components().skip(shared) {
            relative.push(component);
        }
        relative.to_str().map(str::to_string).with_context(|| format!("{} is not UTF-8", target.display()))
    }

    /// SHA-256 of the deck, the ngspice version line and every file the deck pulls in.
    pub fn key(&self, job: &Job) -> Result<String> {
        let mut hasher = Sha256::new();
        hasher.update(job.deck.as_bytes());
        hasher.update(self.version.as_bytes());
        let base = run_folder(&self.runs, 0);
        for path in included_files(&job.deck, &base)? {
            // Hash a relative include by the name the deck gives it, not by the run folder's
            // place, so that a copy of the project at another root finds the same key.
            let name = path.strip_prefix(&base).unwrap_or(&path);
            hasher.update(name.to_string_lossy().as_bytes());
            hasher.update(self.file_hash(&path)?.as_bytes());
        }
        Ok(hex(&hasher.finalize()))
    }

    fn file_hash(&self, path: &Path) -> Result<String> {
        if let Some(hash) = self.file_hashes.lock().unwrap().get(path) {
            return Ok(hash.clone());
        }
        let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
        let hash = hex(&Sha256::digest(&bytes));
        self.file_hashes.lock().unwrap().insert(path.to_path_buf(), hash.clone());
        Ok(hash)
    }

    pub fn run(&self, job: &Job) -> Result<Measurements> {
        let key = self.key(job)?;
        let cached = self.cache.join(format!("{key}.json"));
        if let Ok(text) = std::fs::read_to_string(&cached) {
            if let Ok(values) = serde_json::from_str::<Measurements>(&text) {
                if job.measures.iter().all(|name| values.get(name).is_some_and(|v| v.is_finite())) {
                    self.cached.fetch_add(1, Ordering::Relaxed);
                    return Ok(values);
                }
            }
        }

        let worker = rayon::current_thread_index().unwrap_or(0);
        let folder = run_folder(&self.runs, worker);
        std::fs::create_dir_all(&folder)?;
        std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
        std::fs::write(folder.join("deck.sp"), &job.deck)?;
        let start = Instant::now();
        let output = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .with_context(|| format!("starting ngspice for {}", job.name))?;
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        std::fs::write(folder.join("deck.log"), format!("{stdout}\n{stderr}"))?;
        self.simulated.fetch_add(1, Ordering::Relaxed);

        let mut values = judge(&job.measures, output.status.success(), &stdout, &stderr)
            .with_context(|| format!("job {} (deck kept in {})", job.name, folder.display()))?;
        values.insert(SECONDS.to_string(), start.elapsed().as_secs_f64());
        let temporary = self.cache.join(format!("{key}.json.tmp{worker}"));
        std::fs::write(&temporary, serde_json::to_string(&values)?)?;
        std::fs::rename(&temporary, &cached)?;
        Ok(values)
    }

    /// Copies the cached result of each job into `folder` under its key, so that another
    /// project can take the jobs from its cache; a job without a cached result fails.
    pub fn export_results(&self, jobs: &[Job], folder: &Path) -> Result<()> {
        std::fs::create_dir_all(folder)?;
        for job in jobs {
            let name = format!("{}.json", self.key(job)?);
            std::fs::copy(self.cache.join(&name), folder.join(&name)).with_context(|| format!("job {} has no cached result to store", job.name))?;
        }
        Ok(())
    }

    /// Puts the stored result of each job from `folder` into the cache. A job whose deck, ngspice
    /// version or included files hash to a key with no stored result fails, as does a stored
    /// result that does not hold every measurement of the job as a finite number, because the
    /// cache would simulate the job in its place.
    pub fn import_results(&self, jobs: &[Job], folder: &Path) -> Result<()> {
        for job in jobs {
            let values = self.stored_result(job, folder)?;
            if let Some(name) = job.measures.iter().find(|name| !values.get(*name).is_some_and(|value| value.is_finite())) {
                bail!("the stored result of job {} in {} has no finite {name}", job.name, folder.display());
            }
            let name = format!("{}.json", self.key(job)?);
            std::fs::copy(folder.join(&name), self.cache.join(&name))?;
        }
        Ok(())
    }

    /// The stored result of a job in `folder`, under the job's key.
    pub fn stored_result(&self, job: &Job, folder: &Path) -> Result<Measurements> {
        let stored = folder.join(format!("{}.json", self.key(job)?));
        let text = std::fs::read_to_string(&stored).with_context(|| format!("{} holds no result of job {}: the stored run wrote other decks", folder.display(), job.name))?;
        serde_json::from_str(&text).with_context(|| format!("reading {}", stored.display()))
    }

    /// Runs every job on the pool; each result stands for its own job.
    pub fn run_all(&self, label: &str, jobs: &[Job]) -> Vec<Result<Measurements>> {
        let bar = ProgressBar::new(jobs.len() as u64);
        bar.set_style(
            ProgressStyle::with_template("{prefix:>12} [{bar:30}] {pos}/{len} jobs {elapsed}")
                .unwrap()
                .progress_chars("=> "),
        );
        bar.set_prefix(label.to_string());
        let results = jobs
            .par_iter()
            .map(|job| {
                let result = self.run(job);
                bar.inc(1);
                result
            })
            .collect();
        bar.finish_and_clear();
        results
    }
}

fn run_folder(runs: &Path, worker: usize) -> PathBuf {
    runs.join(format!("w{worker:02}"))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

/// A job passes only on exit 0, no error text, and every expected measurement finite.
pub fn judge(expected: &[String], exited_ok: bool, stdout: &str, stderr: &str) -> Result<Measurements> {
    if !exited_ok {
        bail!("ngspice exited with an error: {}", first_error(stdout, stderr));
    }
    if let Some(line) = [stdout, stderr].iter().flat_map(|text| text.lines()).find(|line| is_error_line(line)) {
        bail!("ngspice reported an error: {}", line.trim());
    }
    let printed = parse_measurements(stdout);
    let mut values = Measurements::new();
    for name in expected {
        match printed.get(name) {
            None => bail!("measurement {name} is missing"),
            Some(value) if !value.is_finite() => bail!("measurement {name} is not finite ({value})"),
            Some(value) => {
                values.insert(name.clone(), *value);
            }
        }
    }
    Ok(values)
}

fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error") || lower.contains("failed") || lower.contains("out of interval")
}

fn first_error(stdout: &str, stderr: &str) -> String {
    stderr
        .lines()
        .chain(stdout.lines())
        .find(|line| is_error_line(line))
        .unwrap_or("no error text")
        .trim()
        .to_string()
}

/// Reads `name = value` lines, as `meas` and `print` write them.
pub fn parse_measurements(text: &str) -> Measurements {
    let mut values = Measurements::new();
    for line in text.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let Some(number) = rest.split_whitespace().next() else { continue };
        if let Ok(value) = number.parse::<f64>() {
            values.insert(name.to_ascii_lowercase(), value);
        } else if matches!(number.to_ascii_lowercase().as_str(), "nan" | "-nan" | "inf" | "-inf") {
            values.insert(name.to_ascii_lowercase(), f64::NAN);
        }
    }
    values
}

/// Every file that `.include` and `.lib` lines pull in, followed through the included files.
pub fn included_files(deck: &str, base: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    let mut pending: Vec<(String, PathBuf)> = vec![(deck.to_string(), base.to_path_buf())];
    while let Some((text, dir)) = pending.pop() {
        for line in text.lines() {
            let trimmed = line.trim_start();
            let lower = trimmed.to_ascii_lowercase();
            let rest = if let Some(rest) = lower.strip_prefix(".include") {
                &trimmed[trimmed.len() - rest.len()..]
            } else if let Some(rest) = lower.strip_prefix(".lib") {
                &trimmed[trimmed.len() - rest.len()..]
            } else {
                continue;
            };
            let Some(name) = rest.split_whitespace().next().map(|word| word.trim_matches(['"', '\''])) else {
                continue;
            };
            if name.is_empty() {
                continue;
            }
            let path = dir.join(name);
            if lower.starts_with(".lib") && rest.split_whitespace().count() < 2 && !path.is_file() {
                // a section marker inside a library file (`.lib tt`)
                continue;
            }
            if found.contains(&path) {
                continue;
            }
            let included = std::fs::read_to_string(&path)
                .with_context(|| format!("included file {} is missing", path.display()))?;
            found.push(path.clone());
            pending.push((included, path.parent().unwrap_or(Path::new(".")).to_path_buf()));
        }
    }
    found.sort();
    Ok(found)
}

/// The ngspice seconds kept with a job's measurements, 0 where none were kept.
pub fn job_seconds(values: &Measurements) -> f64 {
    values.get(SECONDS).copied().unwrap_or(0.0)
}

/// A Monte Carlo sample count must fill whole blocks, at least two samples in all.
pub fn fills_blocks(samples: usize, block: usize) -> Result<()> {
    ensure!(block > 0 && samples >= 2 && samples % block == 0, "{samples} samples do not fill blocks of {block}");
    Ok(())
}

/// A fresh run of a deck against its stored result: the same measurements, each within a
/// relative 1e-9, so that a stored run stands for what ngspice gives today.
pub fn reproduces(stored: &Measurements, fresh: &Measurements) -> Result<()> {
    let names = |values: &Measurements| -> Vec<String> { values.keys().filter(|name| *name != SECONDS).cloned().collect() };
    ensure!(names(stored) == names(fresh), "the fresh run measures {:?} where the stored one measures {:?}", names(fresh), names(stored));
    for name in names(stored) {
        let (old, new) = (stored[&name], fresh[&name]);
        ensure!(old.is_finite() && new.is_finite() && (new - old).abs() <= 1e-9 * old.abs().max(new.abs()), "{name} is {new:e} in a fresh run and {old:e} in the stored one");
    }
    Ok(())
}

pub fn report_stage(label: &str, runner: &Runner, jobs: usize, start: Instant, before: (usize, usize)) {
    let simulated = runner.simulated.load(Ordering::Relaxed) - before.0;
    let cached = runner.cached.load(Ordering::Relaxed) - before.1;
    println!(
        "stage {label}: {jobs} jobs ({simulated} simulated, {cached} from cache) in {:.1} s",
        start.elapsed().as_secs_f64()
    );
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    const GOOD: &str = "d_0                 =  2.751156e-11 targ=  8.751156e-11 trig=  6.000000e-11\n\
                        t_0                 =  1.576374e-11 targ=  9.475600e-11 trig=  7.899226e-11\n";

    #[test]
    fn measurements_are_read() {
        let values = judge(&names(&["d_0", "t_0"]), true, GOOD, "").unwrap();
        assert_eq!(values["d_0"], 2.751156e-11);
        assert_eq!(values["t_0"], 1.576374e-11);
    }

    #[test]
    fn missing_measurement_fails() {
        let error = judge(&names(&["d_0", "d_1"]), true, GOOD, "").unwrap_err();
        assert!(error.to_string().contains("d_1"));
    }

    #[test]
    fn error_text_fails() {
        let stderr = "Error: measure  d_1  (TRIG) : out of interval\n";
        assert!(judge(&names(&["d_0"]), true, GOOD, stderr).is_err());
        let stdout = format!("{GOOD}Error on line 4 : cload y 0 1q\n");
        assert!(judge(&names(&["d_0"]), true, &stdout, "").is_err());
    }

    #[test]
    fn failed_meas_fails() {
        let stdout = format!("{GOOD}meas tran d_2 failed!\n");
        assert!(judge(&names(&["d_0"]), true, &stdout, "").is_err());
    }

    #[test]
    fn non_zero_exit_fails() {
        assert!(judge(&names(&["d_0"]), false, GOOD, "").is_err());
    }

    #[test]
    fn non_finite_measurement_fails() {
        let stdout = "d_0 = nan\n";
        assert!(judge(&names(&["d_0"]), true, stdout, "").is_err());
        let stdout = "d_0 = inf\n";
        assert!(judge(&names(&["d_0"]), true, stdout, "").is_err());
    }

    #[test]
    fn garbled_number_is_missing() {
        let stdout = "d_0 = 2.7x-11\n";
        assert!(judge(&names(&["d_0"]), true, stdout, "").is_err());
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("sard-runner-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn included_files_are_followed() {
        let dir = scratch("includes");
        std::fs::write(dir.join("top.lib"), ".lib tt\n.include \"sub/models.spice\"\n.endl tt\n").unwrap();
        std::fs::create_dir_all(dir.join("sub")).unwrap();
        std::fs::write(dir.join("sub/models.spice"), ".include 'more.spice'\n").unwrap();
        std::fs::write(dir.join("sub/more.spice"), "* nothing\n").unwrap();
        let deck = format!(".lib \"{}\" tt\n", dir.join("top.lib").display());
        let files = included_files(&deck, &dir).unwrap();
        assert_eq!(files.len(), 3);
        assert!(files.iter().any(|p| p.ends_with("sub/more.spice")));
    }

    #[test]
    fn missing_include_fails() {
        let dir = scratch("missing");
        let deck = format!(".include \"{}\"\n", dir.join("absent.spice").display());
        assert!(included_files(&deck, &dir).is_err());
    }

    #[test]
    fn cache_key_follows_included_file() {
        let dir = scratch("key");
        let build = dir.join("build");
        let runner = Runner::new(&build).unwrap();
        let netlist = dir.join("cell.spice");
        std::fs::write(&netlist, "* first\n").unwrap();
        let job = Job { name: "key".into(), deck: format!(".include \"{}\"\n", netlist.display()), measures: vec![] };
        let first = runner.key(&job).unwrap();
        assert_eq!(first, runner.key(&job).unwrap());

        // hashes are kept for the life of the process, so a second runner sees the change
        std::fs::write(&netlist, "* second\n").unwrap();
        let fresh = Runner::new(&build).unwrap();
        assert_ne!(first, fresh.key(&job).unwrap());
    }

    fn divider_job(runner: &Runner, root: &Path) -> Job {
        let netlist = runner.deck_path(&root.join("build/extract/cell.spice")).unwrap();
        assert_eq!(netlist, "../../extract/cell.spice");
        let deck = format!(
            "* divider\n.include \"{netlist}\"\nv1 top 0 1\nx1 top middle 0 divider\n\
             .control\nop\nlet ratio = v(middle)\nprint ratio\n.endc\n.end\n"
        );
        Job { name: "divider".into(), deck, measures: names(&["ratio"]) }
    }

    #[test]
    fn copied_project_takes_its_jobs_from_the_cache() {
        let dir = scratch("copy");
        let first = dir.join("first");
        std::fs::create_dir_all(first.join("build/extract")).unwrap();
        std::fs::create_dir_all(first.join("cells")).unwrap();
        std::fs::write(first.join("build/extract/cell.spice"), ".subckt divider top middle bottom\nr1 top middle 1k\nr2 middle bottom 3k\n.ends\n").unwrap();
        std::fs::write(first.join("cells/notes.txt"), "outside the build folder\n").unwrap();

        let runner = Runner::new(&first.join("build")).unwrap();
        assert_eq!(runner.deck_path(&first.join("cells/notes.txt")).unwrap(), "../../../cells/notes.txt");
        let measured = runner.run(&divider_job(&runner, &first)).unwrap();
        assert_eq!(measured["ratio"], 0.75);
        assert_eq!(runner.simulated.load(Ordering::Relaxed), 1);

        // same deck, another root
        let second = dir.join("second");
        let status = Command::new("cp").arg("-r").arg(&first).arg(&second).status().unwrap();
        assert!(status.success());
        let copy = Runner::new(&second.join("build")).unwrap();
        assert_eq!(copy.run(&divider_job(&copy, &second)).unwrap(), measured);
        assert_eq!((copy.simulated.load(Ordering::Relaxed), copy.cached.load(Ordering::Relaxed)), (0, 1));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn stored_results_serve_a_fresh_build_of_the_same_decks() {
        let dir = scratch("stored");
        let first = dir.join("first");
        std::fs::create_dir_all(first.join("build/extract")).unwrap();
        let netlist = ".subckt divider top middle bottom\nr1 top middle 1k\nr2 middle bottom 3k\n.ends\n";
        std::fs::write(first.join("build/extract/cell.spice"), netlist).unwrap();
        let runner = Runner::new(&first.join("build")).unwrap();
        let job = divider_job(&runner, &first);
        let stored = dir.join("stored");
        assert!(runner.export_results(std::slice::from_ref(&job), &stored).is_err(), "nothing cached yet");
        let measured = runner.run(&job).unwrap();
        runner.export_results(std::slice::from_ref(&job), &stored).unwrap();

        // a fresh build of the same netlist takes the job from the stored results
        let second = dir.join("second");
        std::fs::create_dir_all(second.join("build/extract")).unwrap();
        std::fs::write(second.join("build/extract/cell.spice"), netlist).unwrap();
        let fresh = Runner::new(&second.join("build")).unwrap();
        let again = divider_job(&fresh, &second);
        fresh.import_results(std::slice::from_ref(&again), &stored).unwrap();
        assert_eq!(fresh.run(&again).unwrap(), measured);
        assert_eq!(fresh.simulated.load(Ordering::Relaxed), 0);

        // another netlist writes another key, which the stored results do not hold
        let third = dir.join("third");
        std::fs::create_dir_all(third.join("build/extract")).unwrap();
        std::fs::write(third.join("build/extract/cell.spice"), netlist.replace("3k", "4k")).unwrap();
        let other = Runner::new(&third.join("build")).unwrap();
        let error = other.import_results(&[divider_job(&other, &third)], &stored).unwrap_err();
        assert!(error.to_string().contains("other decks"), "{error:#}");

        // a stored result without the measurement, or garbled, fails rather than being simulated
        let key = format!("{}.json", fresh.key(&again).unwrap());
        std::fs::write(stored.join(&key), "{\"ngspice_seconds\": 0.1}").unwrap();
        assert!(fresh.import_results(std::slice::from_ref(&again), &stored).is_err(), "no ratio");
        std::fs::write(stored.join(&key), "{\"ratio\": 0.7").unwrap();
        assert!(fresh.import_results(std::slice::from_ref(&again), &stored).is_err(), "garbled");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn a_fresh_run_must_reproduce_the_stored_one() {
        let values = |pairs: &[(&str, f64)]| -> Measurements { pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect() };
        let stored = values(&[("d1", 100e-12), ("d2", 200e-12), (SECONDS, 3.0)]);
        assert!(reproduces(&stored, &values(&[("d1", 100e-12), ("d2", 200e-12 * (1.0 + 0.9e-9)), (SECONDS, 5.0)])).is_ok());
        for (first, second) in [(100e-12 * (1.0 + 1.1e-9), 200e-12), (100e-12, 200e-12 * (1.0 - 1.1e-9))] {
            let fresh = values(&[("d1", first), ("d2", second)]);
            assert!(reproduces(&stored, &fresh).is_err(), "{first} {second}");
            assert!(reproduces(&fresh, &stored).is_err(), "the other order");
        }
        assert!(reproduces(&stored, &values(&[("d1", 100e-12)])).is_err(), "a measurement missing");
        assert!(reproduces(&stored, &values(&[("d1", 100e-12), ("d2", 200e-12), ("d3", 1.0)])).is_err(), "one too many");
        assert!(reproduces(&stored, &values(&[("d1", f64::NAN), ("d2", 200e-12)])).is_err());
    }

    #[test]
    fn deck_path_of_a_missing_file_fails() {
        let dir = scratch("absent");
        let runner = Runner::new(&dir.join("build")).unwrap();
        let error = runner.deck_path(&dir.join("build/extract/absent.spice")).unwrap_err();
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(error.to_string().contains("absent.spice"), "{error:#}");
    }

    #[test]
    fn cache_key_follows_deck_text() {
        let dir = scratch("deck");
        let runner = Runner::new(&dir).unwrap();
        let a = Job { name: "a".into(), deck: "* a\ncload y 0 1f\n".into(), measures: vec![] };
        let b = Job { name: "b".into(), deck: "* a\ncload y 0 2f\n".into(), measures: vec![] };
        assert_ne!(runner.key(&a).unwrap(), runner.key(&b).unwrap());
    }
}
