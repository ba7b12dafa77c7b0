use super::sequential::{BISECTION_STEPS, ConstraintKind};
use crate::liberty::table::Table;
use super::{Edge, num};
use crate::runner::Measurements;
use crate::template::{self, Values};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

// WINDOWS

/// Width of the first window of a search that starts from a guess.
pub const NARROW_WINDOW_S: f64 = 40e-12;

/// Doublings of a narrow window before its search fails. From any guess, eight reach both ends of
/// the whole window at the largest slews of the kit's axes (about 6 ns either side of the edge).
pub const WIDENINGS: usize = 8;

/// Where the search of one point starts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Start {
    /// the whole window, bisected as before any table was known
    Whole,
    /// a narrow window about a guess (seconds)
    Near(f64),
    /// no search: only the floor of the window is judged
    Floor,
}

/// The window a search starts from, inside the whole window from `floor` to `ceiling` (seconds).
/// The passing end is the upper one, and the reference run of a point is at the ceiling.
#[derive(Debug, Clone, PartialEq)]
pub struct SearchWindow {
    pub lo: f64,
    pub hi: f64,
    pub floor: f64,
    pub ceiling: f64,
    hi_known: bool,
    steps: usize,
}

impl SearchWindow {
    pub fn new(start: Start, floor: f64, ceiling: f64) -> Result<SearchWindow> {
        if !floor.is_finite() || !ceiling.is_finite() || ceiling <= floor {
            bail!("a search window needs a floor below its ceiling, not {floor} to {ceiling}");
        }
        let (lo, hi, steps) = match start {
            Start::Whole => (floor, ceiling, BISECTION_STEPS),
            Start::Floor => (floor, ceiling, 0),
            Start::Near(guess) => {
                if !guess.is_finite() {
                    bail!("a search cannot start from {guess}");
                }
                let centre = guess.clamp(floor, ceiling);
                let half = NARROW_WINDOW_S / 2.0;
                ((centre - half).max(floor), (centre + half).min(ceiling), BISECTION_STEPS)
            }
        };
        Ok(SearchWindow { lo, hi, floor, ceiling, hi_known: hi >= ceiling, steps })
    }

    /// The end resolution of the whole window's bisection, which every search reaches.
    pub fn resolution(&self) -> f64 {
        (self.ceiling - self.floor) / (1u64 << BISECTION_STEPS) as f64
    }

    /// The control-language search of one point. `apply` sets up and runs the transient for the
    /// arrival in `$c`, and `judge` sets `ok` to 1 when it passes.
    pub fn render(&self, templates: &Path, id: &str, apply: &str, judge: &str) -> Result<String> {
        let values = Values::from([
            ("id", id.to_string()),
            ("lo", num(self.lo)),
            ("hi", num(self.hi)),
            ("floor", num(self.floor)),
            ("ceiling", num(self.ceiling)),
            ("hi_known", (self.hi_known as u8).to_string()),
            ("widenings", WIDENINGS.to_string()),
            ("steps", self.steps.to_string()),
            ("resolution", num(self.resolution())),
            ("apply", apply.to_string()),
            ("judge", judge.to_string()),
        ]);
        template::render(&template::load(templates, "spice/window_search.sp")?, &values)
    }
}

/// The measurements a search prints for point `id`.
pub fn search_measures(id: &str) -> Vec<String> {
    ["c", "low", "bracketed", "widened", "judged"].iter().map(|kind| format!("{kind}_{id}")).collect()
}

/// What a search found.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Outcome {
    /// the least passing arrival, within the resolution (seconds)
    Found(f64),
    /// the floor of the whole window already passes
    FloorPasses,
}

/// The outcome of the search of point `id` and the number of runs it judged.
pub fn search_outcome(values: &Measurements, id: &str) -> Result<(Outcome, usize)> {
    let read = |kind: &str| -> Result<f64> {
        let name = format!("{kind}_{id}");
        let value = *values.get(&name).with_context(|| format!("the search printed no {name}"))?;
        if !value.is_finite() {
            bail!("the search printed {name} = {value}");
        }
        Ok(value)
    };
    let flag = |kind: &str| -> Result<bool> {
        match read(kind)? {
            0.0 => Ok(false),
            1.0 => Ok(true),
            other => bail!("the search printed {kind}_{id} = {other}, which is neither 0 nor 1"),
        }
    };
    let count = |kind: &str| -> Result<usize> {
        let value = read(kind)?;
        if value < 0.0 || value.fract() != 0.0 {
            bail!("the search printed {kind}_{id} = {value}, which is no count");
        }
        Ok(value as usize)
    };
    let (arrival, floor_passes, bracketed) = (read("c")?, flag("low")?, flag("bracketed")?);
    let (widened, judged) = (count("widened")?, count("judged")?);
    if widened > WIDENINGS {
        bail!("the search of point {id} widened {widened} times, more than its limit of {WIDENINGS}");
    }
    if floor_passes {
        return Ok((Outcome::FloorPasses, judged));
    }
    if !bracketed {
        bail!(
            "the search of point {id} found no window whose upper end passes and lower end fails, after {widened} of at most {WIDENINGS} widenings"
        );
    }
    Ok((Outcome::Found(arrival), judged))
}

// RECORD

/// One constraint case: data pin, kind, edge of the pin and side state.
pub type CaseKey = (String, ConstraintKind, Edge, String);
/// One pulse case: a high pulse or a low one, and the data case that it clocks in.
pub type PulseKey = (bool, String);

type PointKey = (u64, u64);

// Points are matched by their exact bits: a midpoint is computed the same way in every pass, so a
// point that a later grid holds is the very value that an earlier probe ran.
fn point_key(related: f64, constrained: f64) -> PointKey {
    (related.to_bits(), constrained.to_bits())
}

/// A pulse width at one clock slew.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PulseValue {
    /// flat top of the pulse (seconds)
    pub flat: f64,
    /// width between the threshold crossings (library units)
    pub width: f64,
    /// a pulse with the shortest flat top works
    pub shortest: bool,
}

/// Every direct constraint value of a refinement, each case at each point it ran (library units).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct ConstraintRecord {
    constraints: BTreeMap<CaseKey, BTreeMap<PointKey, f64>>,
    pulses: BTreeMap<PulseKey, BTreeMap<u64, PulseValue>>,
}

impl ConstraintRecord {
    pub fn insert_constraint(&mut self, key: &CaseKey, related: f64, constrained: f64, value: f64) -> Result<()> {
        if !value.is_finite() {
            bail!("constraint {key:?} at {related}, {constrained} is {value}");
        }
        self.constraints.entry(key.clone()).or_default().insert(point_key(related, constrained), value);
        Ok(())
    }

    pub fn insert_pulse(&mut self, key: &PulseKey, slew: f64, value: PulseValue) -> Result<()> {
        if !value.flat.is_finite() || !value.width.is_finite() {
            bail!("pulse {key:?} at {slew} is {value:?}");
        }
        self.pulses.entry(key.clone()).or_default().insert(slew.to_bits(), value);
        Ok(())
    }

    pub fn constraint(&self, key: &CaseKey, related: f64, constrained: f64) -> Option<f64> {
        self.constraints.get(key)?.get(&point_key(related, constrained)).copied()
    }

    pub fn pulse(&self, key: &PulseKey, slew: f64) -> Option<PulseValue> {
        self.pulses.get(key)?.get(&slew.to_bits()).copied()
    }

    /// The table of one case on the given axes, when the case ran at every point of them.
    pub fn case_table(&self, key: &CaseKey, related: &[f64], constrained: &[f64]) -> Option<Table> {
        let mut values = Vec::with_capacity(related.len());
        for r in related {
            values.push(constrained.iter().map(|c| self.constraint(key, *r, *c)).collect::<Option<Vec<f64>>>()?);
        }
        Some(Table { slews: related.to_vec(), loads: constrained.to_vec(), values })
    }

    /// The pulse values of one case along a clock slew axis, when the case ran at every point.
    pub fn pulse_axis(&self, key: &PulseKey, slews: &[f64]) -> Option<Vec<PulseValue>> {
        slews.iter().map(|slew| self.pulse(key, *slew)).collect()
    }

    /// The side states that set a table at one or more of the points they ran, for each
    /// constraint table and each pulse polarity. Equal values keep the first case in key order.
    pub fn slowest_cases(&self) -> Result<Carried> {
        if self.constraints.is_empty() && self.pulses.is_empty() {
            bail!("no constraint was recorded, so no side state can be screened");
        }
        let mut carried = Carried::default();
        let mut tables: BTreeMap<(String, ConstraintKind, Edge), Vec<&CaseKey>> = BTreeMap::new();
        for key in self.constraints.keys() {
            tables.entry((key.0.clone(), key.1, key.2)).or_default().push(key);
        }
        for members in tables.values() {
            let points: BTreeSet<&PointKey> = members.iter().flat_map(|key| self.constraints[*key].keys()).collect();
            for point in points {
                let mut largest: Option<(&CaseKey, f64)> = None;
                for key in members {
                    if let Some(value) = self.constraints[*key].get(point) {
                        if largest.is_none_or(|(_, best)| *value > best) {
                            largest = Some((key, *value));
                        }
                    }
                }
                carried.constraints.insert(largest.unwrap().0.clone());
            }
        }
        for high in [true, false] {
            let members: Vec<&PulseKey> = self.pulses.keys().filter(|key| key.0 == high).collect();
            let slews: BTreeSet<&u64> = members.iter().flat_map(|key| self.pulses[*key].keys()).collect();
            for slew in slews {
                let mut largest: Option<(&PulseKey, f64)> = None;
                for key in &members {
                    if let Some(value) = self.pulses[*key].get(slew) {
                        if largest.is_none_or(|(_, best)| value.width > best) {
                            largest = Some((key, value.width));
                        }
                    }
                }
                carried.pulses.insert(largest.unwrap().0.clone());
            }
        }
        Ok(carried)
    }
}

/// Side states that run after screening.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Carried {
    pub constraints: BTreeSet<CaseKey>,
    pub pulses: BTreeSet<PulseKey>,
}

/// What a refinement pass knows from the passes before it.
#[derive(Debug, Clone, Default)]
pub struct ConstraintSeed {
    pub record: ConstraintRecord,
    /// the constraint axes of the previous pass, whose tables guide the search of new grid points
    pub axes: Option<crate::liberty::read::ConstraintAxes>,
    /// side states carried after screening (every state runs where there are none)
    pub carried: Option<Carried>,
}

#[cfg(test)]
mod tests {
    use super::*;

    // WINDOWS

    #[test]
    fn whole_window_bisects_every_step_from_both_ends() {
        let window = SearchWindow::new(Start::Whole, -1e-9, 1e-9).unwrap();
        assert_eq!((window.lo, window.hi, window.hi_known, window.steps), (-1e-9, 1e-9, true, BISECTION_STEPS));
        assert!((window.resolution() - 2e-9 / 4096.0).abs() < 1e-24);
    }

    #[test]
    fn narrow_window_is_centred_and_kept_inside_the_whole() {
        let window = SearchWindow::new(Start::Near(100e-12), -1e-9, 1e-9).unwrap();
        assert!((window.lo - 80e-12).abs() < 1e-18 && (window.hi - 120e-12).abs() < 1e-18);
        assert!(!window.hi_known);
        assert_eq!(window.resolution(), SearchWindow::new(Start::Whole, -1e-9, 1e-9).unwrap().resolution());

        // a guess beyond the ceiling starts at the ceiling, which the reference run has judged
        let window = SearchWindow::new(Start::Near(2e-9), -1e-9, 1e-9).unwrap();
        assert!((window.lo - (1e-9 - 20e-12)).abs() < 1e-18 && window.hi == 1e-9 && window.hi_known);
        let window = SearchWindow::new(Start::Near(-5e-9), -1e-9, 1e-9).unwrap();
        assert!(window.lo == -1e-9 && (window.hi - (-1e-9 + 20e-12)).abs() < 1e-18);
    }

    #[test]
    fn garbled_windows_fail() {
        assert!(SearchWindow::new(Start::Whole, 1e-9, 1e-9).is_err());
        assert!(SearchWindow::new(Start::Whole, f64::NAN, 1e-9).is_err());
        assert!(SearchWindow::new(Start::Near(f64::NAN), -1e-9, 1e-9).is_err());
        assert!(SearchWindow::new(Start::Near(f64::INFINITY), -1e-9, 1e-9).is_err());
    }

    // OUTCOMES

    fn printed(c: f64, low: f64, bracketed: f64, widened: f64, judged: f64) -> Measurements {
        Measurements::from([
            ("c_0_1".to_string(), c),
            ("low_0_1".to_string(), low),
            ("bracketed_0_1".to_string(), bracketed),
            ("widened_0_1".to_string(), widened),
            ("judged_0_1".to_string(), judged),
        ])
    }

    #[test]
    fn outcome_of_a_bracketed_search() {
        assert_eq!(search_outcome(&printed(33e-12, 0.0, 1.0, 1.0, 10.0), "0_1").unwrap(), (Outcome::Found(33e-12), 10));
        assert_eq!(search_outcome(&printed(-5e-10, 1.0, 0.0, 4.0, 6.0), "0_1").unwrap(), (Outcome::FloorPasses, 6));
    }

    #[test]
    fn outcome_without_a_bracket_fails() {
        let error = search_outcome(&printed(1e-9, 0.0, 0.0, WIDENINGS as f64, 9.0), "0_1").unwrap_err();
        assert!(error.to_string().contains("widenings"), "{error}");
        assert!(search_outcome(&printed(1e-9, 0.0, 1.0, WIDENINGS as f64 + 1.0, 9.0), "0_1").is_err());
    }

    #[test]
    fn garbled_or_missing_outcome_fails() {
        assert!(search_outcome(&printed(f64::NAN, 0.0, 1.0, 0.0, 9.0), "0_1").is_err());
        assert!(search_outcome(&printed(1e-11, 0.5, 1.0, 0.0, 9.0), "0_1").is_err());
        assert!(search_outcome(&printed(1e-11, 0.0, 2.0, 0.0, 9.0), "0_1").is_err());
        assert!(search_outcome(&printed(1e-11, 0.0, 1.0, -1.0, 9.0), "0_1").is_err());
        assert!(search_outcome(&printed(1e-11, 0.0, 1.0, 0.0, 2.5), "0_1").is_err());
        let mut values = printed(1e-11, 0.0, 1.0, 0.0, 9.0);
        values.remove("bracketed_0_1");
        assert!(search_outcome(&values, "0_1").is_err());
        assert!(search_outcome(&printed(1e-11, 0.0, 1.0, 0.0, 9.0), "1_1").is_err());
    }

    // THE TEMPLATE IN NGSPICE

    /// The product's search template on a bench with no transistor: the arrival is the level of a
    /// source, and the judge passes when it is above `threshold`. Every run goes to ngspice.
    fn made_up_search(start: Start, floor: f64, ceiling: f64, threshold: f64) -> (Result<(Outcome, usize)>, f64) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let window = SearchWindow::new(start, floor, ceiling).unwrap();
        let judge = format!("set ok = 0\nif v(arrival) > {}\n  set ok = 1\nend", num(threshold));
        let search = window.render(root, "0", "alter @varrival[dc] = $c\nop", &judge).unwrap();
        let frame = std::fs::read_to_string(root.join("tests/cases/search/dc_arrival.sp")).unwrap();
        let deck = template::render(&frame, &Values::from([("search", search)])).unwrap();
        let build = std::env::temp_dir().join(format!("sard-search-{}-{}", std::process::id(), threshold.to_bits()));
        let runner = crate::runner::Runner::new(&build).unwrap();
        let job = crate::runner::Job { name: "made-up search".into(), deck, measures: search_measures("0") };
        let values = runner.run(&job).unwrap();
        std::fs::remove_dir_all(&build).unwrap();
        assert!(values["widened_0"] <= WIDENINGS as f64, "{values:?}");
        (search_outcome(&values, "0"), values["widened_0"])
    }

    fn found(outcome: Result<(Outcome, usize)>) -> (f64, usize) {
        match outcome.unwrap() {
            (Outcome::Found(arrival), judged) => (arrival, judged),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn search_from_a_guess_matches_the_whole_window() {
        let (floor, ceiling, threshold) = (-1e-9, 1e-9, 107.3e-12);
        let resolution = SearchWindow::new(Start::Whole, floor, ceiling).unwrap().resolution();
        let (whole, whole_runs) = found(made_up_search(Start::Whole, floor, ceiling, threshold).0);
        let (near, near_runs) = found(made_up_search(Start::Near(100e-12), floor, ceiling, threshold).0);

        // both end on a passing arrival within one resolution of the threshold; the values carry
        // ngspice's six digits
        for arrival in [whole, near] {
            assert!(arrival > threshold && arrival - threshold <= resolution * 1.001, "{arrival} against {threshold}");
        }
        assert!((whole - near).abs() <= resolution, "{whole} against {near}");

        // the floor and 12 steps, against both ends of a 40 ps window and 7 steps
        assert_eq!(whole_runs, 1 + crate::char::sequential::BISECTION_STEPS);
        assert_eq!(near_runs, 2 + 7);
    }

    #[test]
    fn search_widens_once_for_an_answer_just_outside() {
        let (floor, ceiling) = (-1e-9, 1e-9);
        let resolution = SearchWindow::new(Start::Whole, floor, ceiling).unwrap().resolution();
        for threshold in [121e-12, 79e-12] {
            let (outcome, widened) = made_up_search(Start::Near(100e-12), floor, ceiling, threshold);
            let (arrival, _) = found(outcome);
            assert_eq!(widened, 1.0, "threshold {threshold}");
            assert!(arrival > threshold && arrival - threshold <= resolution * 1.001, "{arrival} against {threshold}");
        }
    }

    #[test]
    fn search_whose_both_ends_pass_widens_to_its_limit_and_fails() {
        // the floor lies far below where eight widenings can reach
        let (outcome, widened) = made_up_search(Start::Near(100e-12), -1.0, 1e-9, -0.5);
        assert_eq!(widened, WIDENINGS as f64);
        let error = outcome.unwrap_err();
        assert!(error.to_string().contains("widenings"), "{error}");

        // with the floor in reach, the floor passes
        let (outcome, _) = made_up_search(Start::Near(100e-12), -1e-9, 1e-9, -2e-9);
        assert_eq!(outcome.unwrap().0, Outcome::FloorPasses);
    }

    #[test]
    fn floor_start_judges_the_floor_only() {
        let (outcome, _) = made_up_search(Start::Floor, 1e-12, 1e-9, 0.0);
        assert_eq!(outcome.unwrap(), (Outcome::FloorPasses, 1));
        let (outcome, _) = made_up_search(Start::Floor, 1e-12, 1e-9, 50e-12);
        assert_eq!(outcome.unwrap(), (Outcome::Found(1e-9), 1));
    }

    // RECORD

    fn key(state: &str) -> CaseKey {
        ("D".to_string(), ConstraintKind::Setup, Edge::Rise, state.to_string())
    }

    #[test]
    fn record_holds_exact_points_and_tables() {
        let mut record = ConstraintRecord::default();
        let (related, constrained) = ([0.01, 0.5], [0.01, 1.5]);
        for r in related {
            for c in constrained {
                record.insert_constraint(&key("a"), r, c, r + 10.0 * c).unwrap();
            }
        }
        let midpoint = (0.01 + 0.5) / 2.0;
        assert_eq!(record.constraint(&key("a"), 0.5, 1.5), Some(15.5));
        assert_eq!(record.constraint(&key("a"), midpoint, 1.5), None);
        let table = record.case_table(&key("a"), &related, &constrained).unwrap();
        assert_eq!(table.values, vec![vec![0.11, 15.01], vec![0.6, 15.5]]);
        assert!(record.case_table(&key("a"), &[0.01, midpoint], &constrained).is_none());
        assert!(record.case_table(&key("b"), &related, &constrained).is_none());
        assert!(record.insert_constraint(&key("a"), 0.01, 0.01, f64::NAN).is_err());
        let pulse = PulseValue { flat: f64::INFINITY, width: 0.3, shortest: false };
        assert!(record.insert_pulse(&(true, "x".into()), 0.01, pulse).is_err());
    }

    #[test]
    fn slowest_cases_in_both_orders() {
        // a is largest at the first point, b at the second, c nowhere
        for (first, second) in [("a", "b"), ("b", "a")] {
            let mut record = ConstraintRecord::default();
            let values = |state: &str| match state {
                "a" => [0.3, 0.1],
                "b" => [0.2, 0.4],
                _ => [0.0, 0.0],
            };
            for state in [first, second, "c"] {
                let [at_first, at_second] = values(state);
                record.insert_constraint(&key(state), 0.01, 0.01, at_first).unwrap();
                record.insert_constraint(&key(state), 0.5, 0.01, at_second).unwrap();
            }
            let carried = record.slowest_cases().unwrap();
            assert_eq!(carried.constraints, BTreeSet::from([key("a"), key("b")]));
        }

        // pulse widths: the wider at any slew, each polarity apart
        let mut record = ConstraintRecord::default();
        let value = |width: f64| PulseValue { flat: 1e-12, width, shortest: false };
        record.insert_pulse(&(true, "x".into()), 0.01, value(0.3)).unwrap();
        record.insert_pulse(&(true, "y".into()), 0.01, value(0.2)).unwrap();
        record.insert_pulse(&(false, "x".into()), 0.01, value(0.2)).unwrap();
        record.insert_pulse(&(false, "y".into()), 0.01, value(0.3)).unwrap();
        let carried = record.slowest_cases().unwrap();
        assert_eq!(carried.pulses, BTreeSet::from([(true, "x".to_string()), (false, "y".to_string())]));
        assert!(ConstraintRecord::default().slowest_cases().is_err());
    }
}
