use crate::liberty::table::Table;
use anyhow::{Context, Result, bail, ensure};
use std::path::Path;

/// OpenSTA's stage sigma against our table read at its slew and load, and its path sigma against
/// the root sum of squares of its stages.
pub const AGREEMENT: f64 = 0.01;

/// OpenSTA's figure within 1 % of ours; a figure that is not positive fails.
pub fn agrees(opensta: f64, ours: f64) -> Result<()> {
    ensure!(opensta.is_finite() && ours.is_finite() && ours > 0.0 && opensta > 0.0, "cannot compare OpenSTA's {opensta} ns with our {ours} ns");
    let error = (opensta - ours) / ours;
    ensure!(error.abs() <= AGREEMENT, "OpenSTA gives {opensta} ns and we give {ours} ns, {:+.2} % (at most 1 %)", error * 100.0);
    Ok(())
}

/// One stage of OpenSTA's POCV path report.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    pub input_slew: f64,
    pub load: f64,
    pub sigma: f64,
    pub rising: bool,
}

/// Two cells in a row, `u1` driving `u2`, from port `in` to port `out`.
pub fn chain_verilog(cell: &str, input: &str, output: &str) -> String {
    format!(
        "module pocv_pair (in, out);\n  input in;\n  output out;\n  wire middle;\n  {cell} u1 (.{input}(in), .{output}(middle));\n  {cell} u2 (.{input}(middle), .{output}(out));\nendmodule\n"
    )
}

/// The path from a rising and from a falling input, with POCV on at 3 sigma and then at 0.
pub fn pocv_script(liberty: &Path, input_slew: f64, load: f64) -> String {
    let mut lines = vec![
        format!("read_liberty {}", liberty.display()),
        "read_verilog pocv_pair.v".to_string(),
        "link_design pocv_pair".to_string(),
        "sta::set_pocv_mode normal".to_string(),
        format!("set_input_transition {input_slew} [get_ports in]"),
        format!("set_load {load} [get_ports out]"),
    ];
    for quantile in [3, 0] {
        lines.push(format!("sta::set_pocv_quantile {quantile}"));
        for edge in ["rise", "fall"] {
            lines.push(format!("puts \"quantile {quantile} {edge}\""));
            lines.push(format!("report_checks -unconstrained -digits 7 -fields {{capacitance slew variation}} -{edge}_from [get_ports in]"));
        }
    }
    lines.push("exit".to_string());
    lines.join("\n") + "\n"
}

/// The stages and the arrival of each of the four reports, in script order.
pub fn parse(report: &str) -> Result<Vec<(Vec<Stage>, f64)>> {
    if let Some(line) = report.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("warning") || lower.contains("error")
    }) {
        bail!("OpenSTA complained: {}", line.trim());
    }
    let mut reports = Vec::new();
    for part in report.split("quantile ").skip(1) {
        let mut stages = Vec::new();
        let mut sigma = None;
        let mut slew = None;
        let mut arrival = None;
        for line in part.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.last() == Some(&"sigma") && words.len() == 2 {
                sigma = Some(words[0].parse::<f64>().with_context(|| format!("unparsed sigma line '{}'", line.trim()))?);
                continue;
            }
            if line.contains("data arrival time") {
                arrival = Some(words[0].parse::<f64>().with_context(|| format!("unparsed arrival line '{}'", line.trim()))?);
                continue;
            }
            let Some(edge_at) = words.iter().position(|word| *word == "^" || *word == "v") else { continue };
            let numbers: Vec<f64> = words[..edge_at].iter().map(|word| word.parse::<f64>()).collect::<Result<_, _>>().with_context(|| format!("unparsed path line '{}'", line.trim()))?;
            if words.get(edge_at + 1) == Some(&"in") {
                ensure!(numbers.len() == 4, "the input line '{}' has no capacitance and slew", line.trim());
                slew = Some(numbers[1]);
                continue;
            }
            if words.last().is_some_and(|word| word.ends_with(')')) && words.get(edge_at + 1).is_some_and(|word| word.contains('/')) {
                ensure!(numbers.len() == 4, "the stage line '{}' has not four figures", line.trim());
                let stage_sigma = sigma.take().with_context(|| format!("no sigma line above '{}'", line.trim()))?;
                let input_slew = slew.replace(numbers[1]).with_context(|| format!("no input slew before '{}'", line.trim()))?;
                stages.push(Stage { input_slew, load: numbers[0], sigma: stage_sigma, rising: words[edge_at] == "^" });
            }
        }
        let arrival = arrival.context("a report without its data arrival time")?;
        ensure!(!stages.is_empty(), "a report without stages");
        reports.push((stages, arrival));
    }
    ensure!(reports.len() == 4, "OpenSTA printed {} path reports, not 4", reports.len());
    Ok(reports)
}

/// Each stage's sigma against our table of its output edge at the stage's nominal slew and load,
/// and the path sigma, from the 3-sigma and the nominal arrival, against the root sum of squares
/// of the stages. The path sigma of each input edge is returned.
pub fn check(reports: &[(Vec<Stage>, f64)], rise: &Table, fall: &Table) -> Result<[f64; 2]> {
    ensure!(reports.len() == 4, "{} reports, not 4", reports.len());
    let mut path_sigmas = [0.0; 2];
    for edge in 0..2 {
        let (stages, late) = &reports[edge];
        let (nominal_stages, nominal) = &reports[edge + 2];
        ensure!(stages.len() == nominal_stages.len(), "the 3-sigma and the nominal path have different stages");
        let mut square = 0.0;
        for (shifted, stage) in stages.iter().zip(nominal_stages) {
            // In POCV mode the reported slew carries its own 3 sigma, and the table is read at
            // the nominal slew, so each stage is read from the nominal report.
            ensure!(shifted.sigma == stage.sigma && shifted.rising == stage.rising, "a stage's sigma moved with the quantile");
            let table = if stage.rising { rise } else { fall };
            let ours = crate::liberty::table::interpolate(table, stage.input_slew, stage.load)?;
            agrees(stage.sigma, ours)
                .with_context(|| format!("OpenSTA's stage sigma at slew {} ns and load {} pF against our table", stage.input_slew, stage.load))?;
            square += stage.sigma * stage.sigma;
        }
        let path = (late - nominal) / 3.0;
        let expected = square.sqrt();
        agrees(path, expected).context("OpenSTA's path sigma against the root sum of squares of its stages")?;
        path_sigmas[edge] = path;
    }
    Ok(path_sigmas)
}

/// Runs the script in `folder` and checks the two paths.
pub fn run(folder: &Path, liberty: &Path, cell: &str, input: &str, output: &str, rise: &Table, fall: &Table) -> Result<[f64; 2]> {
    std::fs::create_dir_all(folder)?;
    std::fs::write(folder.join("pocv_pair.v"), chain_verilog(cell, input, output))?;
    let liberty = liberty.canonicalize().with_context(|| format!("no Liberty {}", liberty.display()))?;
    let text = crate::opensta::run(folder, "pocv", &pocv_script(&liberty, 0.1, 0.01))?;
    check(&parse(&text).with_context(|| format!("in {}", folder.join("pocv.log").display()))?, rise, fall)
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = "quantile 3 rise
        Cap        Slew       Delay   Variation        Time   Description
                           0.000000                0.000000 ^ input external delay
   0.021910    0.100000    0.000000                0.000000 ^ in (in)
                                       0.002121               sigma
   0.020913    0.045297    0.065329                0.065329 v u1/Y (sky130_fd_sc_hd__clkinv_8)
                                       0.002000               sigma
   0.010000    0.026643    0.037945                0.103274 ^ u2/Y (sky130_fd_sc_hd__clkinv_8)
               0.020643    0.000000                0.103274 ^ out (out)
                                                   0.103274   data arrival time
";

    fn four(first: &str) -> String {
        let nominal = first.replace("quantile 3", "quantile 0").replace("0.103274   data", "0.094528   data");
        format!("{first}{}{nominal}{}", first.replace("rise", "fall"), nominal.replace("rise", "fall"))
    }

    /// Sigma rising with the load only: 1, 2, 3, 4 ps over loads 0.0005, 0.01, 0.1, 1.38 pF.
    fn table() -> Table {
        let row = vec![0.001, 0.002, 0.003, 0.004];
        Table { slews: vec![0.01, 0.05, 0.3, 1.5], loads: vec![0.0005, 0.01, 0.1, 1.38], values: vec![row; 4] }
    }

    #[test]
    fn agreement_just_inside_and_past_in_both_directions() {
        assert!(agrees(1.0099, 1.0).is_ok() && agrees(0.9901, 1.0).is_ok());
        assert!(agrees(1.0101, 1.0).is_err() && agrees(0.9899, 1.0).is_err());
        assert!(agrees(0.0, 1.0).is_err() && agrees(f64::NAN, 1.0).is_err() && agrees(1.0, 0.0).is_err());
    }

    #[test]
    fn stages_and_arrivals_are_read() {
        let reports = parse(&four(REPORT)).unwrap();
        assert_eq!(reports.len(), 4);
        assert_eq!(reports[0].0[0], Stage { input_slew: 0.1, load: 0.020913, sigma: 0.002121, rising: false });
        assert_eq!(reports[0].0[1], Stage { input_slew: 0.045297, load: 0.01, sigma: 0.002, rising: true });
        assert_eq!((reports[0].1, reports[2].1), (0.103274, 0.094528));
    }

    #[test]
    fn path_sigma_by_hand() {
        // u1 at 0.020913 pF: 0.002 + (0.020913 - 0.01) / 0.09 x 0.001 = 0.0021213 ns; u2 at 0.01 pF:
        // 0.002 ns; sqrt(0.0021213^2 + 0.002^2) = 0.0029154, and (0.103274 - 0.094528) / 3 = 0.0029153
        let path = check(&parse(&four(REPORT)).unwrap(), &table(), &table()).unwrap();
        assert!((path[0] - 0.0029153).abs() < 1e-6 && (path[1] - 0.0029153).abs() < 1e-6);

        // a table twice as wide, and the arrival of a path without variation, fail
        let doubled = Table { values: table().values.iter().map(|row| row.iter().map(|value| value * 2.0).collect()).collect(), ..table() };
        assert!(check(&parse(&four(REPORT)).unwrap(), &doubled, &doubled).is_err());
        let flat = four(REPORT).replace("0.094528   data", "0.103274   data");
        assert!(check(&parse(&flat).unwrap(), &table(), &table()).is_err());
    }

    #[test]
    fn opensta_reads_our_lvf_tables_in_pocv_mode() {
        // made-up sigma tables whose corners all differ, on the committed clkinv_8 tables; OpenSTA
        // reads them between grid points in both axes and in the last load interval
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let nominal = std::fs::read_to_string(root.join("lib/sard_tt_025C_1v80_ramp.lib")).unwrap();
        let slews = vec![0.01, 0.05, 0.3, 1.5];
        let loads = vec![0.0005, 0.005, 0.015, 1.38];
        let table = |scale: f64| -> Vec<Vec<f64>> { (0..4).map(|i| (0..4).map(|j| scale * (0.001 + 0.0007 * i as f64 + 0.0003 * j as f64 + 0.0001 * (i * j) as f64)).collect()).collect() };
        let tables = crate::liberty::lvf::SIGMA_TABLES.iter().enumerate().map(|(index, (nominal, _))| (nominal.to_string(), table(1.0 + index as f64))).collect();
        let sigma = crate::liberty::lvf::GroupSigma { pin: "Y".into(), related_pin: "A".into(), timing_sense: "negative_unate".into(), slews: slews.clone(), loads: loads.clone(), tables };
        let cells = std::collections::BTreeMap::from([("sky130_fd_sc_hd__clkinv_8".to_string(), vec![sigma])]);
        let folder = std::env::temp_dir().join(format!("sard-pocv-sta-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let liberty = folder.join("demo_pocv.lib");
        std::fs::write(&liberty, crate::liberty::lvf::write(&nominal, "demo_pocv", &cells).unwrap()).unwrap();
        let rise = Table { slews: slews.clone(), loads: loads.clone(), values: table(1.0) };
        let fall = Table { slews: slews.clone(), loads: loads.clone(), values: table(2.0) };
        let path = run(&folder, &liberty, "sky130_fd_sc_hd__clkinv_8", "A", "Y", &rise, &fall).unwrap();
        let log = std::fs::read_to_string(folder.join("pocv.log")).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(path[0] > 0.001 && path[1] > 0.001, "{path:?}");

        // from a rising input the first stage falls, reading cell_fall in the last load interval,
        // and the second rises, reading cell_rise between grid values in both axes
        let reports = parse(&log).unwrap();
        let [first, second] = reports[2].0[..] else { panic!("{:?}", reports[2].0) };
        assert!(!first.rising && first.load > loads[2] && first.input_slew > slews[1] && first.input_slew < slews[2], "{first:?}");
        assert!(second.rising && second.load > loads[1] && second.load < loads[2] && second.input_slew > slews[0] && second.input_slew < slews[1], "{second:?}");

        // swapped edges, or a table written with its index order exchanged, fail
        assert!(check(&reports, &fall, &rise).is_err());
        let transposed = |table: &Table| Table { values: (0..4).map(|i| (0..4).map(|j| table.values[j][i]).collect()).collect(), ..table.clone() };
        assert!(check(&reports, &transposed(&rise), &transposed(&fall)).is_err());
    }

    #[test]
    fn a_warning_a_lost_sigma_or_a_short_report_fails() {
        assert!(parse(&format!("Warning: pocv.lib line 3, unknown\n{}", four(REPORT))).is_err());
        assert!(parse(&four(&REPORT.replace("0.002121               sigma", ""))).is_err());
        assert!(parse(REPORT).is_err());
        assert!(parse(&four(&REPORT.replace("0.020913", "x"))).is_err());
    }
}
