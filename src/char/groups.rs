use super::arcs::slowest_per_point;
use crate::liberty::table::Table;
use super::{ArcKind, ArcModel, CellModel, Conditional, Edge, EdgeTables};
use crate::function::{Sense, SideState, TruthTable, truth_of};
use anyhow::{Context, Result, bail};

/// Full-grid tables of one side state and input edge, for one output edge.
#[derive(Debug, Clone)]
pub struct Candidate {
    pub label: String,
    pub state: SideState,
    pub input_edge: Edge,
    pub delay: Table,
    pub transition: Table,
}

/// Side states of `pin` that switch the output with it, and those that switch it against it.
/// A state under which the output stays put is in neither.
pub fn sense_groups(table: &TruthTable, pin: &str) -> Result<(Vec<SideState>, Vec<SideState>)> {
    let mut positive = Vec::new();
    let mut negative = Vec::new();
    for (state, sense) in table.sensitizing(pin)? {
        match sense {
            Sense::Positive => positive.push(state),
            Sense::Negative => negative.push(state),
            Sense::NonUnate => bail!("side state {} of {pin} has no single sense", state.label()),
        }
    }
    if positive.is_empty() && negative.is_empty() {
        bail!("no side state lets {pin} switch the output");
    }
    Ok((positive, negative))
}

/// The sense that an input edge giving an output edge shows.
fn edge_sense(input: Edge, output: Edge) -> Sense {
    if input == output { Sense::Positive } else { Sense::Negative }
}

fn of_sense<'a>(candidates: &'a [Candidate], states: &[SideState], output_edge: Edge, sense: Sense) -> Result<Vec<&'a Candidate>> {
    let chosen: Vec<&Candidate> = candidates.iter().filter(|candidate| states.contains(&candidate.state)).collect();
    if let Some(wrong) = chosen.iter().find(|candidate| edge_sense(candidate.input_edge, output_edge) != sense) {
        bail!("side state {} is {} but was run with the input {}", wrong.state.label(), sense.liberty(), wrong.input_edge.word());
    }
    Ok(chosen)
}

fn slowest(candidates: &[&Candidate]) -> Result<EdgeTables> {
    let tables: Vec<(String, Table, Table)> =
        candidates.iter().map(|candidate| (candidate.label.clone(), candidate.delay.clone(), candidate.transition.clone())).collect();
    slowest_per_point(&tables)
}

/// Every candidate must belong to a sense group; a state that gives no output edge was never planned.
fn all_grouped(candidates: &[Candidate], senses: &(Vec<SideState>, Vec<SideState>)) -> Result<()> {
    match candidates.iter().find(|candidate| !senses.0.contains(&candidate.state) && !senses.1.contains(&candidate.state)) {
        Some(stray) => bail!("side state {} does not switch the output", stray.state.label()),
        None => Ok(()),
    }
}

/// The unconditional groups of one input and output: one for each sense its side states give,
/// each holding at every point the slowest of its own states.
pub fn unconditional_groups(
    input: &str,
    output: &str,
    senses: &(Vec<SideState>, Vec<SideState>),
    rise: &[Candidate],
    fall: &[Candidate],
) -> Result<Vec<ArcModel>> {
    all_grouped(rise, senses)?;
    all_grouped(fall, senses)?;
    let mut groups = Vec::new();
    for (sense, states) in [(Sense::Positive, &senses.0), (Sense::Negative, &senses.1)] {
        if states.is_empty() {
            continue;
        }
        let rising = of_sense(rise, states, Edge::Rise, sense)?;
        let falling = of_sense(fall, states, Edge::Fall, sense)?;
        if rising.is_empty() || falling.is_empty() {
            bail!("{input} to {output} {} has no run of one output edge", sense.liberty());
        }
        groups.push(ArcModel {
            input: input.to_string(),
            output: output.to_string(),
            kind: ArcKind::Combinational,
            sense,
            rise: slowest(&rising).with_context(|| format!("{input} to {output} {} rise", sense.liberty()))?,
            fall: slowest(&falling).with_context(|| format!("{input} to {output} {} fall", sense.liberty()))?,
        });
    }
    Ok(groups)
}

/// One group for each side state of one input and output, with the state as its condition.
/// Every state needs both output edges on the full grid.
pub fn conditional_groups(
    input: &str,
    output: &str,
    senses: &(Vec<SideState>, Vec<SideState>),
    rise: &[Candidate],
    fall: &[Candidate],
) -> Result<Vec<Conditional>> {
    let mut groups = Vec::new();
    for (sense, states) in [(Sense::Positive, &senses.0), (Sense::Negative, &senses.1)] {
        for state in states {
            let own = |candidates: &[Candidate], edge: Edge| -> Result<EdgeTables> {
                let found: Vec<&Candidate> = candidates.iter().filter(|candidate| &candidate.state == state).collect();
                let [candidate] = found.as_slice() else {
                    bail!("{input} to {output} under {} has {} runs of the output {}, not one", state.label(), found.len(), edge.word());
                };
                if edge_sense(candidate.input_edge, edge) != sense {
                    bail!("side state {} is {} but was run with the input {}", state.label(), sense.liberty(), candidate.input_edge.word());
                }
                slowest(&[*candidate])
            };
            let arc = ArcModel {
                input: input.to_string(),
                output: output.to_string(),
                kind: ArcKind::Combinational,
                sense,
                rise: own(rise, Edge::Rise)?,
                fall: own(fall, Edge::Fall)?,
            };
            groups.push(Conditional { state: state.clone(), arc });
        }
    }
    if groups.len() < 2 {
        bail!("{input} to {output} has one side state, and a conditional group would repeat the unconditional one");
    }
    Ok(groups)
}

// CONDITIONS

/// Liberty `when` of a side state.
pub fn when(state: &SideState) -> String {
    state.label()
}

/// SDF condition of a side state, in the form the kit's own libraries write.
pub fn sdf_cond(state: &SideState) -> String {
    state
        .levels
        .iter()
        .map(|(pin, high)| format!("{pin}==1'b{}", if *high { 1 } else { 0 }))
        .collect::<Vec<_>>()
        .join(" & ")
}

/// Holds a `when` against the output's function: the condition must not depend on the pin, must
/// allow at least one side state, and every state it allows must let the pin switch the output
/// in the group's sense. Gives the number of states it allows.
pub fn check_condition(function: &str, inputs: &[String], pin: &str, condition: &str, sense: Sense) -> Result<usize> {
    let table = truth_of(function, inputs).context("reading the function")?;
    let allowed = truth_of(condition, inputs).with_context(|| format!("reading the condition of {pin}"))?;
    let Some(bit) = inputs.iter().position(|name| name == pin) else { bail!("{pin} is not an input of the function") };
    let mut states = 0;
    for vector in (0..table.outputs.len()).filter(|vector| vector & (1 << bit) == 0) {
        let (low, high) = (vector, vector | (1 << bit));
        if allowed.outputs[low] != allowed.outputs[high] {
            bail!("condition {condition} depends on {pin} itself");
        }
        if !allowed.outputs[low] {
            continue;
        }
        let state = SideState {
            levels: inputs.iter().enumerate().filter(|(index, _)| *index != bit).map(|(index, name)| (name.clone(), vector & (1 << index) != 0)).collect(),
        };
        let (before, after) = (table.outputs[low], table.outputs[high]);
        if before == after {
            bail!("condition {condition} allows {}, in which {pin} does not switch the output", state.label());
        }
        let shown = if after { Sense::Positive } else { Sense::Negative };
        if shown != sense {
            bail!("condition {condition} allows {}, which is {} where the group is {}", state.label(), shown.liberty(), sense.liberty());
        }
        states += 1;
    }
    if states == 0 {
        bail!("condition {condition} allows no side state of {pin}");
    }
    Ok(states)
}

/// Every delay point of an unconditional group must be the largest of its conditional groups of
/// the same pin and sense, each transition that of the state with that delay, and no condition
/// may be left without its unconditional group.
pub fn check_maximum(unconditional: &[ArcModel], conditional: &[Conditional]) -> Result<()> {
    let conditional: Vec<&ArcModel> = conditional.iter().map(|group| &group.arc).collect();
    for group in &conditional {
        let found = unconditional.iter().any(|other| other.input == group.input && other.output == group.output && other.sense == group.sense);
        if !found {
            bail!("{} to {} {} has conditional groups but no unconditional one", group.input, group.output, group.sense.liberty());
        }
    }
    for group in unconditional {
        let states: Vec<&&ArcModel> = conditional
            .iter()
            .filter(|other| other.input == group.input && other.output == group.output && other.sense == group.sense)
            .collect();
        if states.is_empty() {
            continue;
        }
        for (edge, tables) in [("rise", &group.rise), ("fall", &group.fall)] {
            let pick = |model: &ArcModel| if edge == "rise" { model.rise.clone() } else { model.fall.clone() };
            let own: Vec<EdgeTables> = states.iter().map(|model| pick(model)).collect();
            let delay = &tables.delay;
            if own.iter().any(|candidate| candidate.delay.slews != delay.slews || candidate.delay.loads != delay.loads) {
                bail!("{} to {} {edge}: a conditional table has other axes than its unconditional one", group.input, group.output);
            }
            for (i, row) in delay.values.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    let largest = own.iter().map(|candidate| candidate.delay.values[i][j]).fold(f64::NEG_INFINITY, f64::max);
                    let transition = tables.transition.values[i][j];
                    // states of equal delay may differ in transition, and either is the slowest
                    let matched = own.iter().any(|candidate| {
                        candidate.delay.values[i][j] == largest && candidate.transition.values[i][j] == transition
                    });
                    if *value != largest || !matched {
                        bail!(
                            "{} to {} {} cell_{edge} at ({i}, {j}) is {value} with transition {transition}, where its slowest condition gives {largest}",
                            group.input,
                            group.output,
                            group.sense.liberty()
                        );
                    }
                }
            }
        }
    }
    Ok(())
}

/// Every condition of a model held against its function, and every unconditional group against
/// its conditions.
pub fn check_model(model: &CellModel) -> Result<()> {
    for Conditional { state, arc } in &model.conditional {
        let function = model.functions.get(&arc.output).with_context(|| format!("{} has no function", arc.output))?;
        check_condition(function, &model.inputs, &arc.input, &when(state), arc.sense)
            .with_context(|| format!("{} {} to {}", model.name, arc.input, arc.output))?;
    }
    check_maximum(&model.arcs, &model.conditional).with_context(|| model.name.clone())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(list: &[&str]) -> Vec<String> {
        list.iter().map(|pin| pin.to_string()).collect()
    }

    fn state(levels: &[(&str, bool)]) -> SideState {
        SideState { levels: levels.iter().map(|(pin, high)| (pin.to_string(), *high)).collect() }
    }

    fn mux() -> TruthTable {
        truth_of("(!A0&!S) | (!A1&S)", &pins(&["A0", "A1", "S"])).unwrap()
    }

    fn table(values: [[f64; 2]; 2]) -> Table {
        Table { slews: vec![0.01, 0.1], loads: vec![0.001, 0.01], values: values.iter().map(|row| row.to_vec()).collect() }
    }

    fn candidate(levels: &[(&str, bool)], input_edge: Edge, delay: [[f64; 2]; 2], transition: [[f64; 2]; 2]) -> Candidate {
        let state = state(levels);
        Candidate { label: format!("{} input {}", state.label(), input_edge.word()), state, input_edge, delay: table(delay), transition: table(transition) }
    }

    // SENSE GROUPS

    #[test]
    fn exclusive_or_splits_into_one_state_of_each_sense() {
        let xor = truth_of("(A&!B) | (!A&B)", &pins(&["A", "B"])).unwrap();
        let (positive, negative) = sense_groups(&xor, "A").unwrap();
        assert_eq!(positive, vec![state(&[("B", false)])]);
        assert_eq!(negative, vec![state(&[("B", true)])]);
        let (positive, negative) = sense_groups(&xor, "B").unwrap();
        assert_eq!(positive, vec![state(&[("A", false)])]);
        assert_eq!(negative, vec![state(&[("A", true)])]);
    }

    #[test]
    fn mux_select_splits_and_equal_data_goes_in_neither() {
        let (positive, negative) = sense_groups(&mux(), "S").unwrap();
        assert_eq!(positive, vec![state(&[("A0", true), ("A1", false)])]);
        assert_eq!(negative, vec![state(&[("A0", false), ("A1", true)])]);
        for held in [state(&[("A0", false), ("A1", false)]), state(&[("A0", true), ("A1", true)])] {
            assert!(!positive.contains(&held) && !negative.contains(&held));
        }
        let (positive, negative) = sense_groups(&mux(), "A0").unwrap();
        assert!(positive.is_empty());
        assert_eq!(negative, vec![state(&[("A1", false), ("S", false)]), state(&[("A1", true), ("S", false)])]);
    }

    #[test]
    fn pin_that_never_switches_the_output_fails() {
        let buffer = truth_of("A", &pins(&["A", "B"])).unwrap();
        assert!(sense_groups(&buffer, "B").is_err());
        assert!(sense_groups(&buffer, "C").is_err());
    }

    // GROUPS

    // S of a mux: A0 high and A1 low is positive, A0 low and A1 high negative
    fn select_candidates() -> (Vec<Candidate>, Vec<Candidate>) {
        let positive = [("A0", true), ("A1", false)];
        let negative = [("A0", false), ("A1", true)];
        let rise = vec![
            candidate(&positive, Edge::Rise, [[1.0, 4.0], [3.0, 2.0]], [[10.0, 40.0], [30.0, 20.0]]),
            candidate(&negative, Edge::Fall, [[2.0, 3.0], [1.0, 5.0]], [[20.0, 30.0], [10.0, 50.0]]),
        ];
        let fall = vec![
            candidate(&positive, Edge::Fall, [[6.0, 1.0], [1.0, 1.0]], [[60.0, 10.0], [10.0, 10.0]]),
            candidate(&negative, Edge::Rise, [[5.0, 2.0], [2.0, 2.0]], [[50.0, 20.0], [20.0, 20.0]]),
        ];
        (rise, fall)
    }

    #[test]
    fn select_gives_a_positive_and_a_negative_group_each_of_its_own_state() {
        let senses = sense_groups(&mux(), "S").unwrap();
        let (rise, fall) = select_candidates();
        for order in [false, true] {
            let (mut rise, mut fall) = (rise.clone(), fall.clone());
            if order {
                rise.reverse();
                fall.reverse();
            }
            let groups = unconditional_groups("S", "Y", &senses, &rise, &fall).unwrap();
            assert_eq!(groups.len(), 2);
            assert_eq!((groups[0].sense, groups[1].sense), (Sense::Positive, Sense::Negative));
            assert_eq!(groups[0].rise.delay.values, vec![vec![1.0, 4.0], vec![3.0, 2.0]]);
            assert_eq!(groups[0].fall.delay.values, vec![vec![6.0, 1.0], vec![1.0, 1.0]]);
            assert_eq!(groups[1].rise.delay.values, vec![vec![2.0, 3.0], vec![1.0, 5.0]]);
            assert_eq!(groups[1].fall.transition.values, vec![vec![50.0, 20.0], vec![20.0, 20.0]]);
        }
    }

    #[test]
    fn a_run_of_the_wrong_input_edge_or_of_a_state_that_holds_the_output_fails() {
        let senses = sense_groups(&mux(), "S").unwrap();
        let (mut rise, fall) = select_candidates();
        rise[0].input_edge = Edge::Fall;
        assert!(unconditional_groups("S", "Y", &senses, &rise, &fall).is_err());
        assert!(conditional_groups("S", "Y", &senses, &rise, &fall).is_err());

        let (mut rise, fall) = select_candidates();
        rise.push(candidate(&[("A0", true), ("A1", true)], Edge::Rise, [[9.0; 2]; 2], [[9.0; 2]; 2]));
        assert!(unconditional_groups("S", "Y", &senses, &rise, &fall).is_err());
    }

    // three states of A1 of an AOI, each slowest somewhere
    fn aoi_candidates() -> (Vec<Candidate>, Vec<Candidate>) {
        let states: [&[(&str, bool)]; 3] = [
            &[("A2", true), ("B1", false), ("B2", false)],
            &[("A2", true), ("B1", false), ("B2", true)],
            &[("A2", true), ("B1", true), ("B2", false)],
        ];
        let rise_delays = [[[3.0, 1.0], [1.0, 2.0]], [[2.0, 4.0], [1.5, 1.0]], [[1.0, 2.0], [5.0, 3.0]]];
        let fall_delays = [[[1.0, 1.0], [1.0, 7.0]], [[2.0, 1.0], [1.0, 6.0]], [[1.0, 3.0], [2.0, 1.0]]];
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        for (k, levels) in states.iter().enumerate() {
            let transition = |delays: [[f64; 2]; 2]| delays.map(|row| row.map(|value| 10.0 * value + k as f64));
            rise.push(candidate(levels, Edge::Fall, rise_delays[k], transition(rise_delays[k])));
            fall.push(candidate(levels, Edge::Rise, fall_delays[k], transition(fall_delays[k])));
        }
        (rise, fall)
    }

    fn aoi() -> TruthTable {
        truth_of("!((A1&A2) | (B1&B2))", &pins(&["A1", "A2", "B1", "B2"])).unwrap()
    }

    #[test]
    fn unconditional_table_is_the_pointwise_maximum_of_its_conditions_in_both_orders() {
        let senses = sense_groups(&aoi(), "A1").unwrap();
        let (rise, fall) = aoi_candidates();
        for order in [false, true] {
            let (mut rise, mut fall) = (rise.clone(), fall.clone());
            if order {
                rise.reverse();
                fall.reverse();
            }
            let unconditional = unconditional_groups("A1", "Y", &senses, &rise, &fall).unwrap();
            let conditional = conditional_groups("A1", "Y", &senses, &rise, &fall).unwrap();
            assert_eq!(unconditional.len(), 1);
            assert_eq!(conditional.len(), 3);
            assert_eq!(unconditional[0].rise.delay.values, vec![vec![3.0, 4.0], vec![5.0, 3.0]]);
            assert_eq!(unconditional[0].fall.delay.values, vec![vec![2.0, 3.0], vec![2.0, 7.0]]);

            // each point against the largest of the conditional tables, computed here on its own
            for (edge, unconditional_edge) in [(Edge::Rise, &unconditional[0].rise), (Edge::Fall, &unconditional[0].fall)] {
                for i in 0..2 {
                    for j in 0..2 {
                        let own = |group: &Conditional| {
                            let tables = if edge == Edge::Rise { &group.arc.rise } else { &group.arc.fall };
                            tables.delay.values[i][j]
                        };
                        let largest = conditional.iter().map(own).fold(f64::NEG_INFINITY, f64::max);
                        assert_eq!(unconditional_edge.delay.values[i][j], largest);
                    }
                }
            }
            check_maximum(&unconditional, &conditional).unwrap();
            assert_eq!(conditional[0].state.label(), "A2&!B1&!B2");
            assert_eq!(conditional[0].arc.rise.delay.values, vec![vec![3.0, 1.0], vec![1.0, 2.0]]);
            // the slowest state's transition goes with its delay
            assert_eq!(unconditional[0].rise.transition.values[1][0], 52.0);
        }
    }

    #[test]
    fn unconditional_just_below_a_condition_fails_in_both_orders() {
        let senses = sense_groups(&aoi(), "A1").unwrap();
        let (rise, fall) = aoi_candidates();
        let conditional = conditional_groups("A1", "Y", &senses, &rise, &fall).unwrap();
        let unconditional = unconditional_groups("A1", "Y", &senses, &rise, &fall).unwrap();

        let mut low = unconditional.clone();
        low[0].rise.delay.values[1][0] = 5.0 - 1e-9;
        assert!(check_maximum(&low, &conditional).is_err());
        let mut reversed = conditional.clone();
        reversed.reverse();
        assert!(check_maximum(&low, &reversed).is_err());
        check_maximum(&unconditional, &reversed).unwrap();

        // above every condition fails too, as does a transition of another state
        let mut high = unconditional.clone();
        high[0].fall.delay.values[0][0] = 2.0 + 1e-9;
        assert!(check_maximum(&high, &conditional).is_err());
        let mut other = unconditional.clone();
        other[0].rise.transition.values[1][0] = 50.0;
        assert!(check_maximum(&other, &conditional).is_err());
    }

    #[test]
    fn conditions_without_their_unconditional_group_or_runs_fail() {
        let senses = sense_groups(&aoi(), "A1").unwrap();
        let (rise, fall) = aoi_candidates();
        let conditional = conditional_groups("A1", "Y", &senses, &rise, &fall).unwrap();
        assert!(check_maximum(&[], &conditional).is_err());
        assert!(conditional_groups("A1", "Y", &senses, &rise[..2], &fall).is_err());
        let doubled: Vec<Candidate> = rise.iter().chain(rise.iter().take(1)).cloned().collect();
        assert!(conditional_groups("A1", "Y", &senses, &doubled, &fall).is_err());
        let one = (vec![], vec![senses.1[0].clone()]);
        assert!(conditional_groups("A1", "Y", &one, &rise[..1], &fall[..1]).is_err());
    }

    // CONDITIONS

    #[test]
    fn condition_texts_of_a_side_state() {
        let held = state(&[("A2", true), ("B1", false), ("B2", false), ("C1", false)]);
        assert_eq!(when(&held), "A2&!B1&!B2&!C1");
        assert_eq!(sdf_cond(&held), "A2==1'b1 & B1==1'b0 & B2==1'b0 & C1==1'b0");
    }

    #[test]
    fn conditions_are_held_to_the_function() {
        let inputs = pins(&["A1", "A2", "B1", "B2", "C1"]);
        let function = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
        assert_eq!(check_condition(function, &inputs, "A1", "A2&!B1&!B2&!C1", Sense::Negative).unwrap(), 1);
        assert_eq!(check_condition(function, &inputs, "A1", "A2&!(B1&B2)&!C1", Sense::Negative).unwrap(), 3);

        // a state in which A1 cannot switch Y, one sense wrong, and conditions on the pin itself
        assert!(check_condition(function, &inputs, "A1", "A2&B1&B2&!C1", Sense::Negative).is_err());
        assert!(check_condition(function, &inputs, "A1", "!A2&!B1&!B2&!C1", Sense::Negative).is_err());
        assert!(check_condition(function, &inputs, "A1", "A2&!B1&!B2&!C1", Sense::Positive).is_err());
        assert!(check_condition(function, &inputs, "A1", "A1&A2&!B1&!B2&!C1", Sense::Negative).is_err());
        assert!(check_condition(function, &inputs, "A1", "A2&!A2", Sense::Negative).is_err());

        // garbled conditions and functions
        for garbled in ["", "A2&", "A2&!B1&!B2&!C1)", "A2 & X1", "A2==1'b1 & B1==1'b0"] {
            assert!(check_condition(function, &inputs, "A1", garbled, Sense::Negative).is_err(), "{garbled}");
        }
        assert!(check_condition("(A1&", &inputs, "A1", "A2", Sense::Negative).is_err());
        assert!(check_condition(function, &inputs, "D", "A2", Sense::Negative).is_err());
    }

    #[test]
    fn mux_conditions_follow_their_sense() {
        let inputs = pins(&["A0", "A1", "S"]);
        let function = "(!A0&!S) | (!A1&S)";
        assert_eq!(check_condition(function, &inputs, "S", "A0&!A1", Sense::Positive).unwrap(), 1);
        assert_eq!(check_condition(function, &inputs, "S", "!A0&A1", Sense::Negative).unwrap(), 1);
        assert!(check_condition(function, &inputs, "S", "A0&!A1", Sense::Negative).is_err());
        assert!(check_condition(function, &inputs, "S", "A0", Sense::Positive).is_err());
    }
}
