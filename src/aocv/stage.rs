use super::StageCell;
use crate::char::CellSetup;
use crate::liberty::read::{Group, TimingGroup};
use anyhow::{Context, Result, bail, ensure};

/// The chain input of a cell by its short name.
pub fn chained_input(short: &str) -> Result<&'static str> {
    super::CHAINED.iter().find(|(cell, _)| *cell == short).map(|(_, pin)| *pin).with_context(|| format!("{short} is not a chained cell"))
}

/// The inverting timing group of `input` to the cell's one output in the nominal Liberty.
pub fn chain_group(nominal: &Group, cell: &CellSetup, input: &str) -> Result<(String, TimingGroup)> {
    let [output] = &cell.outputs[..] else { bail!("a chain stage needs one output, and {} has {}", cell.name, cell.outputs.len()) };
    let groups = crate::liberty::read::timing_groups(nominal, &cell.name, output, input)?;
    let [group] = &groups[..] else { bail!("{} {input} to {output} has {} timing groups, not one", cell.name, groups.len()) };
    ensure!(group.timing_sense == "negative_unate", "{} {input} to {output} is {}, and a chain needs an inverting stage", cell.name, group.timing_sense);
    ensure!(group.when.is_none(), "{} {input} to {output} is conditional in the nominal Liberty", cell.name);
    Ok((output.clone(), group.clone()))
}

/// The stage cell with its side inputs held in the side state whose rise and fall delays of
/// `input` to the output, summed at the chain's slew and load (library units), are the
/// greatest in the conditional Liberty; of equal sums the first state is taken. The
/// unconditional table that OpenSTA times is the greatest over these states at each point. A
/// cell with a single sensitising state needs no conditional Liberty.
pub fn stage_cell(nominal: &Group, conditional: Option<&Group>, cell: &CellSetup, input: &str, slew: f64, load: f64) -> Result<StageCell> {
    let (output, _) = chain_group(nominal, cell, input)?;
    let function = crate::liberty::read::pin_function(nominal, &cell.name, &output)?;
    let truth = crate::function::truth_of(&function, &cell.inputs).with_context(|| format!("the function of {} pin {output}", cell.name))?;
    let (_, states) = crate::char::groups::sense_groups(&truth, input)?;
    ensure!(!states.is_empty(), "no side state of {} makes {input} invert to {output}", cell.name);
    let mut chosen = 0;
    if states.len() > 1 {
        let library = conditional.with_context(|| format!("{} {input} to {output} has {} side states, and no conditional Liberty names the slowest", cell.name, states.len()))?;
        let written = crate::liberty::read::timing_groups(library, &cell.name, &output, input)?;
        let mut sums = Vec::new();
        for state in &states {
            let when = crate::char::groups::when(state);
            let group = written
                .iter()
                .find(|group| group.when.as_deref() == Some(when.as_str()) && group.timing_sense == "negative_unate")
                .with_context(|| format!("the conditional Liberty has no group of {} {input} to {output} when {when}", cell.name))?;
            let sum = crate::liberty::table::interpolate(&group.cell_rise, slew, load)? + crate::liberty::table::interpolate(&group.cell_fall, slew, load)?;
            ensure!(sum.is_finite(), "the state {when} gives a delay of {sum}");
            sums.push(sum);
        }
        chosen = slowest(&sums)?;
    }
    Ok(StageCell { name: cell.name.clone(), input: input.to_string(), output, ties: states[chosen].levels.clone() })
}

/// The index of the greatest value, the first of equal ones.
fn slowest(sums: &[f64]) -> Result<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, sum) in sums.iter().enumerate() {
        if best.is_none_or(|(_, greatest)| *sum > greatest) {
            best = Some((index, *sum));
        }
    }
    Ok(best.context("no side state")?.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_slowest_state_in_both_orders() {
        assert_eq!(slowest(&[1.0, 3.0, 2.0]).unwrap(), 1);
        assert_eq!(slowest(&[3.0, 1.0, 2.0]).unwrap(), 0);
        assert_eq!(slowest(&[2.0, 1.0, 3.0]).unwrap(), 2);
        assert_eq!(slowest(&[2.0, 2.0]).unwrap(), 0);
        assert!(slowest(&[]).is_err());
    }

    fn setup(name: &str, inputs: &[&str]) -> CellSetup {
        let mut ports: Vec<&str> = inputs.to_vec();
        ports.extend(["VGND", "VNB", "VPB", "VPWR", "Y"]);
        let mut cell = crate::char::testing::demo_cell(&ports, inputs);
        cell.name = format!("sky130_fd_sc_hd__{name}");
        cell
    }

    /// a221oi_2 A1 in the committed libraries of the CI sample: the state taken holds every other
    /// input at a non-controlling value, and no other state sums to more at the chain's point.
    #[test]
    fn the_side_state_of_a221oi_2_from_the_committed_libraries() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let nominal = crate::liberty::read::read_file(&root.join("lib/sard_tt_025C_1v80_ramp.lib")).unwrap();
        let conditional = crate::liberty::read::read_file(&root.join("lib/sard_tt_025C_1v80_conditional_ramp.lib")).unwrap();
        let cell = setup("a221oi_2", &["A1", "A2", "B1", "B2", "C1"]);
        let (slew, load) = (0.05, 0.04);
        let chosen = stage_cell(&nominal, Some(&conditional), &cell, "A1", slew, load).unwrap();
        let level = |pin: &str| chosen.ties.iter().find(|(name, _)| name == pin).map(|(_, high)| *high).unwrap();
        assert!(level("A2") && !level("C1") && !(level("B1") && level("B2")), "{chosen:?}");
        assert_eq!(chosen.ties.len(), 4);
        let sum = |group: &TimingGroup| crate::liberty::table::interpolate(&group.cell_rise, slew, load).unwrap() + crate::liberty::table::interpolate(&group.cell_fall, slew, load).unwrap();
        let mut groups = crate::liberty::read::timing_groups(&conditional, &cell.name, "Y", "A1").unwrap();
        groups.retain(|group| group.when.is_some());
        assert_eq!(groups.len(), 3);
        let when = crate::char::groups::when(&crate::function::SideState { levels: chosen.ties.clone() });
        let taken = groups.iter().find(|group| group.when.as_deref() == Some(when.as_str())).unwrap();
        assert!(groups.iter().all(|group| sum(group) <= sum(taken)));
        assert!(groups.iter().any(|group| sum(group) < sum(taken)), "the states differ");

        assert!(stage_cell(&nominal, None, &cell, "A1", slew, load).is_err(), "three states and no conditional Liberty");
        let inverter = stage_cell(&nominal, None, &setup("clkinv_8", &["A"]), "A", slew, load).unwrap();
        assert!(inverter.ties.is_empty() && inverter.output == "Y");
        assert!(stage_cell(&nominal, Some(&conditional), &cell, "D", slew, load).is_err(), "no such pin");
    }

    #[test]
    fn chained_inputs() {
        assert_eq!(chained_input("a221oi_2").unwrap(), "A1");
        assert_eq!(chained_input("mux2i_1").unwrap(), "A0");
        assert!(chained_input("nokit").is_err());
    }
}
