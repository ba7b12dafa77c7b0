use super::reference::{KitEntry, constraint_kit_median};
use super::signoff::{CONSTRAINT_KINDS, ConstraintItem};
use super::statistics::Summary;
use super::{RunFindings, listed, summaries, table_summaries};
use anyhow::Result;
use std::fmt::Write;

/// Cell, arc, timing type and table.
pub type TableKey = (String, String, String, String);

/// The difference ours - kit in ps over each constraint table, the worst being the one of largest magnitude.
pub fn constraint_tables(entries: &[KitEntry]) -> Result<Vec<(TableKey, Summary)>> {
    summaries(entries.iter().filter(|entry| entry.is_constraint()).map(|entry| {
        let key = (entry.cell.clone(), entry.arc.clone(), entry.timing_type.clone(), entry.table.clone());
        (key, entry.difference_ps(), entry.index.clone())
    }))
}

// AGAINST THE KIT

pub fn kit_subsection(text: &mut String, runs: &[RunFindings], entries: &[KitEntry]) -> Result<()> {
    writeln!(text, "\n### Constraints\n").unwrap();
    let tables = constraint_tables(entries)?;
    if tables.is_empty() {
        writeln!(text, "No reference file holds a constraint entry.\n").unwrap();
    } else {
        writeln!(
            text,
            "A setup or hold time of the kit can lie near zero, where even a small difference is a large relative error, \
             so each constraint table is summarised here by its difference ours - kit in ps. \
             The worst difference is the one of largest magnitude.\n"
        )
        .unwrap();
        table_summaries(text, &tables, "ps");
        writeln!(text).unwrap();
    }

    writeln!(
        text,
        "The sign-off gives a median error magnitude over the constraints of each run as well, and does not judge it, \
         because the definitions of constraints vary. Ours over the same reference file stands next to it, \
         and the two were not compared.\n"
    )
    .unwrap();
    writeln!(text, "| Run | Constraint entries | Median magnitude (%) | report.json (%) | Figure |").unwrap();
    writeln!(text, "| --- | ---: | ---: | ---: | --- |").unwrap();
    for found in runs {
        let count = found.kit_entries.iter().filter(|entry| entry.is_constraint()).count();
        let ours = match constraint_kit_median(&found.kit_entries)? {
            Some(median_pct) => format!("{median_pct:.3}"),
            None => "no entries".to_string(),
        };
        let theirs = match found.run.constraints_pct {
            Some(median_pct) => format!("{median_pct:.3}"),
            None => "not given".to_string(),
        };
        writeln!(text, "| {} | {count} | {ours} | {theirs} | `{}` |", found.run.name, found.run.constraints_figure)
            .unwrap();
    }
    Ok(())
}

// SIGN-OFF ITEMS

pub fn signoff_section(text: &mut String, runs: &[RunFindings], corner: &str) {
    for found in runs.iter().filter(|found| found.run.constraint_items.is_none()) {
        writeln!(
            text,
            "The sign-off run {} left check `arcs` out, so it judged no constraint of its cells ({}).\n",
            found.run.name,
            listed(&found.cells)
        )
        .unwrap();
    }

    let mut rows: Vec<(&str, &ConstraintItem)> = Vec::new();
    let mut without: Vec<&str> = Vec::new();
    for found in runs {
        let Some(items) = &found.run.constraint_items else { continue };
        if items.is_empty() {
            without.push(&found.run.name);
        }
        rows.extend(items.iter().map(|item| (found.run.name.as_str(), item)));
    }

    let kinds = listed(&CONSTRAINT_KINDS);
    if rows.is_empty() {
        writeln!(text, "No run's check `arcs` holds an item of any of the kinds {kinds} for {corner}.\n").unwrap();
    } else {
        let mut named: Vec<&str> = rows.iter().map(|(run, _)| *run).collect();
        named.dedup();
        writeln!(
            text,
            "These are the items of the kinds {kinds} in check `arcs` of {}, for {corner}. \
             Each text is quoted as report.json gives it, and no number was read from it.\n",
            listed(&named)
        )
        .unwrap();
        writeln!(text, "| Run | Cell | Kind | Arc | Edge | Status | Text |").unwrap();
        writeln!(text, "| --- | --- | --- | --- | --- | --- | --- |").unwrap();
        for (run, item) in &rows {
            writeln!(
                text,
                "| {run} | {} | {} | {} | {} | {} | \"{}\" |",
                item.cell,
                item.kind,
                item.arc,
                item.edge,
                item.status,
                item.text.replace('|', "\\|")
            )
            .unwrap();
        }
        writeln!(text).unwrap();
        if !without.is_empty() {
            writeln!(text, "No item of these kinds is in check `arcs` of {}.\n", listed(&without)).unwrap();
        }
    }
    writeln!(
        text,
        "The sign-off says that it compares these only roughly, and our own tighter check of the bisection \
         is the sweep that each characterisation runs around its result, whose figures `sard run` prints."
    )
    .unwrap();
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::report::reference::{CSV_COLUMNS, parse_reference};
    use std::path::Path;

    fn entries(rows: &[&str]) -> Vec<KitEntry> {
        let text = format!("{CSV_COLUMNS}\n{}\n", rows.join("\n"));
        parse_reference(&text, Path::new("made_up.csv")).unwrap()
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-9
    }

    #[test]
    fn constraint_differences_by_hand() {
        let rows = [
            "sky130_fd_sc_hd__demo_3,CLK-Q,rising_edge,cell_rise,0 0,310,300",
            "sky130_fd_sc_hd__demo_3,CLK-D,setup_rising,fall_constraint,0 0,150,160",
            "sky130_fd_sc_hd__demo_3,CLK-D,setup_rising,fall_constraint,2 0,40,-2.5",
            "sky130_fd_sc_hd__demo_3,CLK-D,setup_rising,fall_constraint,1 0,95,90",
            "sky130_fd_sc_hd__demo_3,CLK-CLK,min_pulse_width,rise_constraint,0,160,150",
        ];
        let tables = constraint_tables(&entries(&rows)).unwrap();
        assert_eq!(tables.len(), 2, "{tables:?}");

        let ((_, arc, timing_type, table), pulse) = &tables[0];
        assert_eq!(
            (arc.as_str(), timing_type.as_str(), table.as_str()),
            ("CLK-CLK", "min_pulse_width", "rise_constraint")
        );
        assert_eq!((pulse.count, pulse.worst, pulse.worst_at.as_str()), (1, 10.0, "0"));

        // differences -10, +42.5 and +5 ps
        let (_, setup) = &tables[1];
        assert_eq!(setup.count, 3);
        assert!(close(setup.median_magnitude, 10.0) && close(setup.signed_median, 5.0), "{setup:?}");
        assert_eq!((setup.worst, setup.worst_at.as_str()), (42.5, "2 0"));
    }

    #[test]
    fn worst_constraint_difference_in_either_order() {
        let small = "sky130_fd_sc_hd__demo_3,CLK-D,hold_rising,rise_constraint,0 0,-80,-100";
        let large = "sky130_fd_sc_hd__demo_3,CLK-D,hold_rising,rise_constraint,1 0,-60,-25";
        for rows in [[small, large], [large, small]] {
            let tables = constraint_tables(&entries(&rows)).unwrap();
            let [(_, summary)] = &tables[..] else { panic!("{tables:?}") };
            // +20 ps and -35 ps
            assert_eq!((summary.worst, summary.worst_at.as_str()), (-35.0, "1 0"), "{rows:?}");
            assert!(close(summary.median_magnitude, 27.5) && close(summary.signed_median, -7.5), "{summary:?}");
        }
    }

    #[test]
    fn delays_and_slews_give_no_constraint_table() {
        let rows = ["sky130_fd_sc_hd__demo_3,CLK-Q,rising_edge,fall_transition,0 0,95,100"];
        assert!(constraint_tables(&entries(&rows)).unwrap().is_empty());
    }
}
