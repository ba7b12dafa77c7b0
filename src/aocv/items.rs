use super::{Bounded, CELL, Chain, Outcome};

/// One open item of a run: its key in the pending list, the figure where it missed, and whether
/// a miss may stand on the list at all.
#[derive(Debug, Clone, PartialEq)]
pub struct Item {
    pub key: String,
    pub missed: Option<String>,
    pub listable: bool,
}

fn misses(rows: &[Bounded]) -> Option<String> {
    let lines: Vec<String> = rows.iter().filter_map(|row| row.error.clone()).collect();
    (!lines.is_empty()).then(|| lines.join("; "))
}

/// Where the longest-path rule leaves no short path under its 3-sigma late delay, the late
/// margins; `None` where one path is under it.
pub fn longest_rule_not_shown(rows: &[Bounded]) -> Option<String> {
    let high = |row: &Bounded| row.stats.mean + 3.0 * row.stats.sigma;
    if rows.is_empty() || rows.iter().any(|row| row.late < high(row)) {
        return None;
    }
    let margins: Vec<String> = rows.iter().map(|row| format!("from a {} input {:+.1} %", row.edge.word(), (row.late / high(row) - 1.0) * 100.0)).collect();
    Some(format!("derated by its longest path, the shared instance leaves the short path's late arrival above its 3-sigma late delay ({})", margins.join(", ")))
}

/// The items of every cell's run: the chain of each cell, which may stand on the list except
/// the CI cell's, and the cases that ran.
pub fn items(outcomes: &[Outcome], paths: bool, shared: bool) -> Vec<Item> {
    let mut found = Vec::new();
    for outcome in outcomes {
        let cell = &outcome.report.cell;
        let missed = (!outcome.misses.is_empty()).then(|| format!("the chain of {cell} missed: {}", outcome.misses.join("; ")));
        found.push(Item { key: format!("item5:aocv:chain:{cell}"), missed, listable: cell != CELL });
        let Some(cases) = &outcome.cases else { continue };
        if !cases.tapped_script.is_empty() {
            let missed = misses(&cases.tapped_script).map(|text| format!("the script on the tapped chain: {text}"));
            found.push(Item { key: "case:aocv-tapped-script".into(), missed, listable: true });
        }
        if paths && !cases.tapped_paths.is_empty() {
            let off_check: Vec<Bounded> = cases.tapped_paths.iter().filter(|row| !Chain::Check.taps().contains(&row.depth)).cloned().collect();
            let missed = misses(&off_check).map(|text| format!("the tapped chain retimed by its own paths, off the check depths: {text}"));
            found.push(Item { key: "case:aocv-paths-tapped".into(), missed, listable: true });
        }
        if shared {
            let label = |rows: &[Bounded], how: &str| misses(rows).map(|text| format!("{how}: {text}"));
            let both: Vec<String> = [label(&cases.shared_script, "by the script"), label(&cases.shared_paths, "retimed by its own paths")].into_iter().flatten().collect();
            let missed = (!both.is_empty()).then(|| format!("the shared-instance netlist {}", both.join("; ")));
            found.push(Item { key: "case:aocv-shared-instance".into(), missed, listable: true });
            found.push(Item { key: "case:aocv-longest-path-late".into(), missed: longest_rule_not_shown(&cases.shared_longest), listable: true });
        }
    }
    found
}

/// The items against the pending list: a listed miss is shown, and an unlisted miss, a miss
/// that may not be listed and a listed item that passes are errors.
pub fn judge(items: &[Item], listed: &[String]) -> (Vec<String>, Vec<String>) {
    let (mut shown, mut errors) = (Vec::new(), Vec::new());
    for item in items {
        let on_list = listed.contains(&item.key);
        match (&item.missed, on_list, item.listable) {
            (Some(figure), _, false) => errors.push(figure.clone()),
            (Some(figure), true, true) => shown.push(format!("`{}`: {figure}", item.key)),
            (Some(figure), false, true) => errors.push(format!("{figure}, and the pending list has no row {}", item.key)),
            (None, true, _) => errors.push(format!("{} passes now, so its row must leave the pending list", item.key)),
            (None, false, _) => {}
        }
    }
    (shown, errors)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::aocv::InputEdge;
    use crate::aocv::fit::DepthStats;

    fn row(edge: InputEdge, late: f64) -> Bounded {
        let stats = DepthStats { depth: 2, mean: 200e-12, sigma: 10e-12, samples: 200 };
        Bounded { chain: Chain::Short, depth: 2, edge, stats, early: 160e-12, late, error: None }
    }

    #[test]
    fn the_longest_rule_is_shown_by_one_path_under_its_late_delay() {
        // mean plus 3 sigma is 230 ps
        let under = row(InputEdge::Rise, 229.9e-12);
        let over = row(InputEdge::Fall, 230.1e-12);
        assert!(longest_rule_not_shown(&[under.clone(), over.clone()]).is_none());
        assert!(longest_rule_not_shown(&[over.clone(), under.clone()]).is_none());
        let text = longest_rule_not_shown(&[over.clone(), row(InputEdge::Rise, 240e-12)]).unwrap();
        assert!(text.contains("from a fall input +0.0 %") && text.contains("from a rise input +4.3 %"), "{text}");
        assert!(longest_rule_not_shown(&[]).is_none(), "nothing ran");
    }

    #[test]
    fn items_are_judged_against_the_list() {
        let item = |key: &str, missed: bool, listable: bool| Item { key: key.into(), missed: missed.then(|| format!("{key} missed")), listable };
        let listed = vec!["item5:aocv:chain:a221oi_2".to_string(), "case:aocv-tapped-script".to_string()];
        let (shown, errors) = judge(&[item("item5:aocv:chain:a221oi_2", true, true), item("case:aocv-tapped-script", false, true)], &listed);
        assert_eq!(shown, ["`item5:aocv:chain:a221oi_2`: item5:aocv:chain:a221oi_2 missed"]);
        assert_eq!(errors, ["case:aocv-tapped-script passes now, so its row must leave the pending list"]);
        let (shown, errors) = judge(&[item("item5:aocv:chain:mux2i_1", true, true)], &listed);
        assert!(shown.is_empty() && errors[0].contains("has no row item5:aocv:chain:mux2i_1"), "{errors:?}");
        let (shown, errors) = judge(&[item("item5:aocv:chain:clkinv_8", true, false)], &["item5:aocv:chain:clkinv_8".to_string()]);
        assert!(shown.is_empty() && errors == ["item5:aocv:chain:clkinv_8 missed"], "the CI cell's chain can never stand on the list");
        assert_eq!(judge(&[item("case:aocv-paths-tapped", false, true)], &listed), (vec![], vec![]));
    }
}
