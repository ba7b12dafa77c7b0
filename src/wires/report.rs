use super::{HELD_BACK_SECTIONS, INPUT_SLEW_NS, PiFigures, STA_AGREEMENT, SECTION_UM, WireResult, fit, reduce};
use anyhow::Result;
use std::fmt::Write;
use std::path::Path;

/// The stage check of every wire timed, and the wire delay beside it.
pub fn render(results: &[WireResult], line_check: &str, liberty: &Path, command: &str, root: &Path) -> Result<String> {
    let commit = crate::report::working_tree_commit(root)?;
    let mut text = format!(
        "# Wires\n\nWritten by `{command}` at commit {commit}, with the Liberty {}. Each wire is a straight minimum-width run from the driver's \
         output pin to a clkinv_8 receiver, extracted by Magic under the resistance rule of the cells and split into a ladder of \
         sections of at most {SECTION_UM} um ({HELD_BACK_SECTIONS} at least on a held-back wire). OpenSTA times it with our \
         Liberty and the wire's SPEF, and ngspice drives the ladder with the driver's transistor netlist, both from an input \
         slew of {INPUT_SLEW_NS} ns. The stage delay runs from the driver's input to the receiver's input pin at 50 %, and the two \
         must agree within {:.0} %.\n",
        liberty.display(),
        STA_AGREEMENT * 100.0
    );
    if results.is_empty() {
        text.push_str("\nNo stage was timed in this run.\n");
    } else {
        text.push_str(
            "\n| wire | layer | length (um) | sections | R (ohm) | C (fF) | OpenSTA fall (ps) | ngspice fall (ps) | error | OpenSTA rise (ps) | ngspice rise (ps) | error |\n\
             |---|---|---|---|---|---|---|---|---|---|---|---|\n",
        );
    }
    let error = |sta: f64, spice: f64| (sta - spice) / spice * 100.0;
    for result in results {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.1} | {:.2} | {:.2} | {:.2} | {:+.1} % | {:.2} | {:.2} | {:+.1} % |",
            result.name,
            result.layer,
            result.length_um,
            result.sections,
            result.ohms,
            result.farads * 1e15,
            result.sta_stage.0 * 1e12,
            result.spice_stage.0 * 1e12,
            error(result.sta_stage.0, result.spice_stage.0),
            result.sta_stage.1 * 1e12,
            result.spice_stage.1 * 1e12,
            error(result.sta_stage.1, result.spice_stage.1)
        );
    }
    if !results.is_empty() {
        let _ = writeln!(
            text,
            "\nThe wire delay alone, from the driver's output pin to the receiver pin, is shown beside it and not held to a bound. \
             OpenSTA places the driver pin's 50 % point on a modelled waveform, so the split between the driver's delay and the \
             wire's need not be the transistors' even where the stage agrees.\n\n| wire | OpenSTA fall (ps) | ngspice fall (ps) | error | OpenSTA rise (ps) | ngspice rise (ps) | error |\n|---|---|---|---|---|---|---|"
        );
    }
    for result in results {
        let _ = writeln!(
            text,
            "| {} | {:.2} | {:.2} | {:+.1} % | {:.2} | {:.2} | {:+.1} % |",
            result.name,
            result.sta_wire.0 * 1e12,
            result.spice_wire.0 * 1e12,
            error(result.sta_wire.0, result.spice_wire.0),
            result.sta_wire.1 * 1e12,
            result.spice_wire.1 * 1e12,
            error(result.sta_wire.1, result.spice_wire.1)
        );
    }
    let _ = writeln!(text, "\nSecond reference: {line_check}.");
    Ok(text)
}

/// The fit of each layer and, per held-back wire and input slew, the pi's and the full RC's
/// delay and slew at the driver's output.
pub fn render_pi(fits: &[fit::LayerFit], models: &[(String, reduce::Pi, f64)], figures: &[PiFigures]) -> String {
    let mut text = String::from(
        "\n## Pi models\n\nEach ladder is reduced to the first three moments of its driving-point admittance, with coupling to ground, \
         and to the uniform line with the same first two moments (C = y1, R = -3 y2 / y1^2). A straight line in length is fitted \
         to those values over the wires of the fit, and the pi of a held-back length is the pi of the fitted line \
         (C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3). ngspice drives that pi and the wire's own ladder with the driver's \
         transistor netlist at the smallest, middle and largest input slew of the driver's index, and the delay and slew at the \
         driver's output must agree within 5 % or 2 ps, whichever is larger.\n\n| layer | R (ohm/um) | R at 0 um (ohm) | C (fF/um) | C at 0 um (fF) |\n|---|---|---|---|---|\n",
    );
    for fitted in fits {
        let _ = writeln!(
            text,
            "| {} | {:.4} | {:.2} | {:.5} | {:.3} |",
            fitted.layer,
            fitted.ohms.slope,
            fitted.ohms.intercept,
            fitted.farads.slope * 1e15,
            fitted.farads.intercept * 1e15
        );
    }
    if models.is_empty() {
        text.push_str("\nNo pi was checked in this run.\n");
        return text;
    }
    let _ = writeln!(text, "\n| wire | Elmore delay of its ladder to the receiver pin (ps) | pi near (fF) | pi R (ohm) | pi far (fF) |\n|---|---|---|---|---|");
    for (name, model, elmore) in models {
        let _ = writeln!(text, "| {name} | {:.2} | {:.3} | {:.2} | {:.3} |", elmore * 1e12, model.near * 1e15, model.ohms, model.far * 1e15);
    }
    let _ = writeln!(text, "\n| wire | input slew (ns) | figure | pi (ps) | full RC (ps) | error |\n|---|---|---|---|---|---|");
    for figure in figures {
        for (what, (pi_value, full_value)) in super::PI_FIGURES.iter().zip(figure.pi.iter().zip(&figure.full)) {
            let _ = writeln!(
                text,
                "| {} | {} | {what} | {:.2} | {:.2} | {:+.2} % |",
                figure.wire,
                figure.slew_ns,
                pi_value * 1e12,
                full_value * 1e12,
                (pi_value - full_value) / full_value * 100.0
            );
        }
    }
    text
}
