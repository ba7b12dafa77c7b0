use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeSet;
use std::fmt;

/// A class of resistance that Magic's `extresist` can extract.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum ResistanceClass {
    Diffusion,
    DiffusionContacts,
    Wells,
    Poly,
    LocalInterconnect,
    Metal,
    Vias,
}

impl ResistanceClass {
    pub const ALL: [ResistanceClass; 7] = [
        ResistanceClass::Diffusion,
        ResistanceClass::DiffusionContacts,
        ResistanceClass::Wells,
        ResistanceClass::Poly,
        ResistanceClass::LocalInterconnect,
        ResistanceClass::Metal,
        ResistanceClass::Vias,
    ];

    pub fn name(self) -> &'static str {
        match self {
            ResistanceClass::Diffusion => "diffusion",
            ResistanceClass::DiffusionContacts => "diffusion-contacts",
            ResistanceClass::Wells => "wells",
            ResistanceClass::Poly => "poly",
            ResistanceClass::LocalInterconnect => "li",
            ResistanceClass::Metal => "metal",
            ResistanceClass::Vias => "vias",
        }
    }

    pub fn from_name(name: &str) -> Result<ResistanceClass> {
        ResistanceClass::ALL.into_iter().find(|class| class.name() == name).with_context(|| {
            let names: Vec<&str> = ResistanceClass::ALL.iter().map(|class| class.name()).collect();
            format!("unknown resistance class '{name}' (known: {})", names.join(", "))
        })
    }

    /// Keyword and layer field of every line of the technology's default extraction style
    /// that sets this class.
    fn lines(self) -> &'static [(&'static str, &'static str)] {
        match self {
            ResistanceClass::Diffusion => &[
                ("resist", "(*ndiff,nsd)/active"),
                ("resist", "(*pdiff,*psd)/active"),
                ("resist", "(*mvndiff,mvnsd)/active"),
                ("resist", "(*mvpdiff,*mvpsd)/active"),
            ],
            ResistanceClass::DiffusionContacts => &[
                ("contact", "ndc,nsc"),
                ("contact", "ndic,ndilvtc,nndic"),
                ("contact", "pdc,psc"),
                ("contact", "pdic,pdilvtc,pdihvtc"),
                ("contact", "mvndc,mvnsc,mvndic"),
                ("contact", "mvpdc,mvpsc,mvpdic"),
            ],
            ResistanceClass::Wells => &[
                ("resist", "(pwell,isosub)/well"),
                ("resist", "(dnwell)/dwell"),
                ("resist", "(nwell)/well"),
            ],
            ResistanceClass::Poly => &[("resist", "(allpolynonres)/active"), ("contact", "pc,xpc")],
            ResistanceClass::LocalInterconnect => &[("resist", "(allli)/locali")],
            ResistanceClass::Metal => &[
                ("resist", "(allm1)/metal1"),
                ("resist", "(allm2)/metal2"),
                ("resist", "(allm3)/metal3"),
                ("resist", "(allm4)/metal4"),
                ("resist", "(allm5)/metal5"),
                ("resist", "mrdl/metali"),
            ],
            ResistanceClass::Vias => &[
                ("contact", "mcon"),
                ("contact", "m2c"),
                ("contact", "m3c"),
                ("contact", "via3"),
                ("contact", "via4"),
                ("contact", "mimcc"),
                ("contact", "mim2cc"),
                ("contact", "mrdlc"),
            ],
        }
    }
}

impl fmt::Display for ResistanceClass {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(self.name())
    }
}

/// Where the netlist that a variant characterises comes from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    MagicRc,
    MagicConly,
    KitPlain,
}

/// One way of writing a cell's netlist for characterisation.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Variant {
    pub name: String,
    pub source: Source,
    pub dropped: BTreeSet<ResistanceClass>,
    pub description: String,
}

/// The netlist that the project characterises. The device cards hold the source and drain
/// series resistance and a body resistance network, so Magic's diffusion, diffusion contact
/// and well resistance would count them a second time.
pub const CHOSEN: &str = "interconnect";

const NAMED: [(&str, Source, &[ResistanceClass], &str); 6] = [
    (
        CHOSEN,
        Source::MagicRc,
        &[ResistanceClass::Diffusion, ResistanceClass::DiffusionContacts, ResistanceClass::Wells],
        "poly, local interconnect, metal and via resistance; no diffusion, diffusion contact or well resistance",
    ),
    ("all", Source::MagicRc, &[], "every resistance Magic extracts"),
    (
        "no-diffusion",
        Source::MagicRc,
        &[ResistanceClass::Diffusion, ResistanceClass::DiffusionContacts],
        "every resistance but diffusion and diffusion contacts",
    ),
    ("no-wells", Source::MagicRc, &[ResistanceClass::Wells], "every resistance but wells"),
    ("c-only", Source::MagicConly, &[], "Magic's capacitance, no resistance"),
    ("kit-plain", Source::KitPlain, &[], "the kit's SPICE netlist, no parasitics"),
];

pub fn variants() -> Vec<Variant> {
    NAMED
        .iter()
        .map(|(name, source, dropped, description)| Variant {
            name: name.to_string(),
            source: *source,
            dropped: dropped.iter().copied().collect(),
            description: description.to_string(),
        })
        .collect()
}

pub fn variant(name: &str) -> Result<Variant> {
    variants().into_iter().find(|variant| variant.name == name).with_context(|| {
        let names: Vec<&str> = NAMED.iter().map(|named| named.0).collect();
        format!("unknown netlist variant '{name}' (known: {})", names.join(", "))
    })
}

/// An RC netlist with the named classes dropped, for study; named after them.
pub fn dropping(names: &[String]) -> Result<Variant> {
    ensure!(!names.is_empty(), "no class of resistance to drop");
    let dropped: BTreeSet<ResistanceClass> = names.iter().map(|name| ResistanceClass::from_name(name)).collect::<Result<_>>()?;
    let listed: Vec<&str> = dropped.iter().map(|class| class.name()).collect();
    Ok(Variant {
        name: format!("drop-{}", listed.join("+")),
        source: Source::MagicRc,
        description: format!("every resistance but {}", listed.join(", ")),
        dropped,
    })
}

// TECHNOLOGY COPY

/// The kit's Magic technology with the resistance of each dropped class set to zero in the
/// default extraction style, so `extresist` merges those nodes. Every line that a class names
/// must appear exactly once in that style, and nothing else changes.
pub fn technology_without(kit_tech: &str, dropped: &BTreeSet<ResistanceClass>, origin: &str) -> Result<String> {
    let lines: Vec<&str> = kit_tech.lines().collect();
    let (start, end) = default_resistance_block(&lines)?;

    let mut replaced: Vec<Option<String>> = vec![None; lines.len()];
    for class in dropped {
        for (keyword, layers) in class.lines() {
            let found: Vec<usize> = (start..end)
                .filter(|&index| {
                    let fields: Vec<&str> = lines[index].split_whitespace().collect();
                    fields.len() >= 3 && fields[0] == *keyword && fields[1] == *layers
                })
                .collect();
            let [index] = found[..] else {
                bail!(
                    "class {class}: '{keyword} {layers}' appears {} times in the default extraction style, not once",
                    found.len()
                );
            };
            let fields: Vec<&str> = lines[index].split_whitespace().collect();
            fields[2]
                .parse::<f64>()
                .with_context(|| format!("line {}: '{}' has no numeric value", index + 1, lines[index].trim()))?;
            let indent: String = lines[index].chars().take_while(|c| c.is_whitespace()).collect();
            let mut line = format!("{indent}{keyword} {layers} 0");
            for field in &fields[3..] {
                line.push(' ');
                line.push_str(field);
            }
            replaced[index] = Some(line);
        }
    }

    let names: Vec<&str> = dropped.iter().map(|class| class.name()).collect();
    let mut text = format!(
        "# Generated by sard extract from {origin}, with the resistance of {} set to 0 in the default extraction style.\n",
        if names.is_empty() { "no class".to_string() } else { names.join(", ") }
    );
    for (line, new) in lines.iter().zip(&replaced) {
        text.push_str(new.as_deref().unwrap_or(line));
        text.push('\n');
    }
    Ok(text)
}

/// Line range of the resistance values of the default variant of the first extraction style:
/// after the `variants` line that lists `()` and before the next `variants` line.
fn default_resistance_block(lines: &[&str]) -> Result<(usize, usize)> {
    let section = lines
        .iter()
        .position(|line| line.trim() == "extract")
        .context("the technology has no extract section")?;
    let section_end = lines[section..]
        .iter()
        .position(|line| line.trim() == "end")
        .map(|offset| section + offset)
        .context("the extract section has no end")?;
    let is_variants = |line: &str| line.split_whitespace().next() == Some("variants");
    let mut index = section + 1;
    while index < section_end {
        let line = lines[index].trim();
        if is_variants(line) && line["variants".len()..].split(',').any(|name| name.trim() == "()") {
            let has_resist = lines[index + 1..section_end]
                .iter()
                .take_while(|line| !is_variants(line.trim()))
                .any(|line| line.split_whitespace().next() == Some("resist"));
            if has_resist {
                let end = lines[index + 1..section_end]
                    .iter()
                    .position(|line| is_variants(line.trim()))
                    .map(|offset| index + 1 + offset)
                    .unwrap_or(section_end);
                return Ok((index + 1, end));
            }
        }
        index += 1;
    }
    bail!("the extract section has no block of resistance values for the default variant ()")
}

/// The kit's Magic start-up file, loading `technology` in place of the kit's own file.
pub fn magicrc_with(kit_rc: &str, kit_tech_reference: &str, technology: &str) -> Result<String> {
    let loads: Vec<usize> = kit_rc
        .lines()
        .enumerate()
        .filter(|(_, line)| line.trim() == format!("tech load {kit_tech_reference}"))
        .map(|(index, _)| index)
        .collect();
    ensure!(loads.len() == 1, "the kit's magicrc loads '{kit_tech_reference}' {} times, not once", loads.len());
    ensure!(
        !technology.chars().any(|c| c.is_whitespace() || "\"$[]{}\\;".contains(c)),
        "technology path {technology} holds a character that Tcl would interpret"
    );
    let mut text = String::new();
    for (index, line) in kit_rc.lines().enumerate() {
        if index == loads[0] {
            text.push_str(&format!("tech load {technology}\n"));
        } else {
            text.push_str(line);
            text.push('\n');
        }
    }
    Ok(text)
}

#[cfg(test)]
/// Sheet resistance in ohms a square of one `resist` line of the default extraction style.
pub fn sheet_resistance(kit_tech: &str, layers: &str) -> Result<f64> {
    let lines: Vec<&str> = kit_tech.lines().collect();
    let (start, end) = default_resistance_block(&lines)?;
    let values: Vec<f64> = lines[start..end]
        .iter()
        .map(|line| line.split_whitespace().collect::<Vec<&str>>())
        .filter(|fields| fields.len() >= 3 && fields[0] == "resist" && fields[1] == layers)
        .map(|fields| fields[2].parse::<f64>().with_context(|| format!("resist {layers}: '{}' is no number", fields[2])))
        .collect::<Result<_>>()?;
    let [milliohms] = values[..] else {
        bail!("'resist {layers}' appears {} times in the default extraction style, not once", values.len());
    };
    Ok(milliohms / 1000.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TECH: &str = "tech\n sky130A\nend\n\nextract\n style ngspice variants (),(si),(hrhc)\n cscale 1\n\n variants (),(si)\n\
        resist (*ndiff,nsd)/active \t 120000\n resist (allli)/locali\t\t 12800\n resist (pwell,isosub)/well 4400000\n\
        contact ndc,nsc\t\t185000\n contact mcon\t\t\t  9300\n resist xhrpoly/active 319800 0.5\n\n variants (hrhc)\n\
        resist (*ndiff,nsd)/active 132000\n resist (allli)/locali 17000\n contact ndc,nsc 280000\n\n variants *\n\
        planeorder well 0\nend\n";

    fn classes(list: &[ResistanceClass]) -> BTreeSet<ResistanceClass> {
        list.iter().copied().collect()
    }

    #[test]
    fn dropped_class_becomes_zero_in_the_default_block_only() {
        let dropped = classes(&[ResistanceClass::LocalInterconnect]);
        let text = technology_without(TECH, &dropped, "test").unwrap();
        assert!(text.contains("\n resist (allli)/locali 0\n resist (pwell,isosub)/well 4400000\n"), "{text}");
        assert!(text.contains("\n resist (allli)/locali 17000\n"), "{text}");
        assert_eq!(text.lines().filter(|line| line.ends_with(" 0")).count(), 2, "{text}"); // li and planeorder
    }

    fn full_tech() -> String {
        let mut tech = String::from("tech\n sky130A\nend\nextract\n style ngspice variants (),(hrhc)\n variants ()\n");
        for class in ResistanceClass::ALL {
            for (keyword, layers) in class.lines() {
                tech.push_str(&format!(" {keyword} {layers} 1000 0.5\n"));
            }
        }
        tech.push_str(" variants (hrhc)\n resist (allli)/locali 17000\n contact ndc,nsc 280000\n variants *\n planeorder well 0\nend\n");
        tech
    }

    #[test]
    fn every_class_is_zeroed_and_nothing_else() {
        let tech = full_tech();
        for class in ResistanceClass::ALL {
            let text = technology_without(&tech, &classes(&[class]), "the kit").unwrap();
            assert!(text.starts_with("# Generated by sard extract from the kit"), "{text}");
            let body: Vec<&str> = text.lines().skip(1).collect();
            let old: Vec<&str> = tech.lines().collect();
            assert_eq!(body.len(), old.len());
            let changed: Vec<(&str, &str)> =
                old.iter().zip(&body).filter(|(a, b)| a != b).map(|(a, b)| (*a, *b)).collect();
            assert_eq!(changed.len(), class.lines().len(), "{class}: {changed:?}");
            for (before, after) in changed {
                assert!(before.ends_with(" 1000 0.5") && after.ends_with(" 0 0.5"), "{before} -> {after}");
            }
            assert!(text.contains(" resist (allli)/locali 17000\n contact ndc,nsc 280000\n"));
        }
    }

    #[test]
    fn nothing_dropped_leaves_the_kit_text() {
        let tech = full_tech();
        let text = technology_without(&tech, &BTreeSet::new(), "the kit").unwrap();
        assert_eq!(text.lines().skip(1).collect::<Vec<_>>(), tech.lines().collect::<Vec<_>>());
    }

    #[test]
    fn substitution_that_matches_nothing_fails() {
        let tech = full_tech().replace(" resist (allli)/locali 1000 0.5\n", "");
        let error = technology_without(&tech, &classes(&[ResistanceClass::LocalInterconnect]), "x").unwrap_err();
        assert!(error.to_string().contains("appears 0 times"), "{error:#}");

        let twice = full_tech().replace(" contact mcon 1000 0.5\n", " contact mcon 1000 0.5\n contact mcon 2000\n");
        assert!(technology_without(&twice, &classes(&[ResistanceClass::Vias]), "x").is_err());
    }

    #[test]
    fn garbled_value_or_missing_block_fails() {
        let garbled = full_tech().replace(" resist (nwell)/well 1000 0.5", " resist (nwell)/well lots");
        assert!(technology_without(&garbled, &classes(&[ResistanceClass::Wells]), "x").is_err());
        assert!(technology_without("tech\nend\n", &classes(&[ResistanceClass::Wells]), "x").is_err());
        let no_default = full_tech().replace(" variants ()\n", " variants (si)\n");
        assert!(technology_without(&no_default, &classes(&[ResistanceClass::Wells]), "x").is_err());
    }

    #[test]
    fn sheet_resistance_reads_the_default_block() {
        let tech = TECH;
        assert_eq!(sheet_resistance(tech, "(allli)/locali").unwrap(), 12.8);
        assert_eq!(sheet_resistance(tech, "(*ndiff,nsd)/active").unwrap(), 120.0);
        assert!(sheet_resistance(tech, "(allm1)/metal1").is_err());
        assert!(sheet_resistance(&tech.replace("12800", "12k8"), "(allli)/locali").is_err());
    }

    #[test]
    fn magicrc_loads_the_copy() {
        let rc = "puts hi\ntech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech\nsource x.tcl\n";
        let text = magicrc_with(rc, "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech", "/b/t.tech").unwrap();
        assert_eq!(text, "puts hi\ntech load /b/t.tech\nsource x.tcl\n");
        assert!(magicrc_with("puts hi\n", "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech", "/b/t.tech").is_err());
        assert!(magicrc_with(rc, "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech", "/b/[t].tech").is_err());
    }

    #[test]
    fn variants_by_name() {
        let chosen = variant(CHOSEN).unwrap();
        assert_eq!(chosen.source, Source::MagicRc);
        assert_eq!(chosen.dropped, classes(&[ResistanceClass::Diffusion, ResistanceClass::DiffusionContacts, ResistanceClass::Wells]));
        assert!(variant("nokit").is_err());
        let study = dropping(&["wells".to_string(), "poly".to_string()]).unwrap();
        assert_eq!(study.name, "drop-wells+poly");
        assert_eq!(study.dropped, classes(&[ResistanceClass::Poly, ResistanceClass::Wells]));
        assert!(dropping(&[]).is_err());
        assert!(dropping(&["wells".to_string(), "well".to_string()]).is_err());
        assert_eq!(ResistanceClass::from_name("diffusion-contacts").unwrap(), ResistanceClass::DiffusionContacts);
        assert!(ResistanceClass::from_name("diffusions").is_err());
        let names: BTreeSet<String> = variants().into_iter().map(|variant| variant.name).collect();
        assert_eq!(names.len(), NAMED.len());
    }

    #[test]
    fn kit_technology_has_every_class() {
        let kit = crate::kit::Kit::from_env("sky130A").unwrap();
        let tech = std::fs::read_to_string(kit.magic_tech()).unwrap();
        let all: BTreeSet<ResistanceClass> = ResistanceClass::ALL.into_iter().collect();
        let text = technology_without(&tech, &all, "the kit").unwrap();
        assert_eq!(text.lines().count(), tech.lines().count() + 1);
        assert_eq!(sheet_resistance(&tech, "(allli)/locali").unwrap(), 12.8);
    }

    // SERIES RESISTANCE IN THE DEVICE CARDS

    /// `A` and `B` of the wrapper's `swx_nrds = {A*nf/w+B}`, the sheet resistance it passes as `rsh`.
    fn wrapper_sheet_resistance(models: &str, device: &str) -> (f64, f64) {
        let header = format!(".subckt  {device}  d g s b");
        let start = models.find(&header).unwrap_or_else(|| panic!("no '{header}' in the kit's models"));
        let rest = &models[start..];
        let field = rest.find("swx_nrds = {").unwrap_or_else(|| panic!("{device} sets no swx_nrds"));
        let expression = &rest[field + "swx_nrds = {".len()..];
        let expression = &expression[..expression.find('}').expect("swx_nrds is not closed")];
        let (slope, offset) = expression.split_once("*nf/w+").unwrap_or_else(|| panic!("swx_nrds of {device} is '{expression}'"));
        (slope.parse().expect("swx_nrds slope"), offset.parse().expect("swx_nrds offset"))
    }

    #[test]
    fn device_cards_hold_source_and_drain_resistance() {
        let kit = crate::kit::Kit::from_env("sky130A").unwrap();
        let models_path = kit.model_library().parent().unwrap().join("continuous/models_fet.spice");
        let models = std::fs::read_to_string(&models_path).unwrap();
        let (width_n, width_p) = (0.65, 1.0);

        // nrd = nrs = 0.14/w squares on each side, at the wrapper's sheet resistance, one finger
        let expected = |device: &str, width: f64| {
            let (slope, offset) = wrapper_sheet_resistance(&models, device);
            2.0 * 0.14 / width * (slope / width + offset)
        };
        let expected_n = expected("sky130_fd_pr__nfet_01v8", width_n);
        let expected_p = expected("sky130_fd_pr__pfet_01v8_hvt", width_p);

        let template = std::fs::read_to_string(
            std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/extract/series_resistance.sp"),
        )
        .unwrap();
        let values = crate::template::Values::from([
            ("model_library", kit.model_library().display().to_string()),
            ("wn", width_n.to_string()),
            ("wp", width_p.to_string()),
        ]);
        let deck = crate::template::render(&template, &values).unwrap();
        let build = std::env::temp_dir().join(format!("sard-series-resistance-{}", std::process::id()));
        let runner = crate::runner::Runner::new(&build).unwrap();
        let job = crate::runner::Job {
            name: "series resistance".into(),
            deck,
            measures: vec!["n_added".into(), "p_added".into()],
        };
        let measured = runner.run(&job).unwrap();
        std::fs::remove_dir_all(&build).unwrap();

        for (name, expected) in [("n_added", expected_n), ("p_added", expected_p)] {
            let value = measured[name];
            assert!((value - expected).abs() <= 0.02 * expected, "{name}: {value:.1} ohm against {expected:.1} ohm");
        }
        assert!(expected_n > 240.0 && expected_n < 260.0 && expected_p > 510.0 && expected_p < 530.0, "{expected_n} {expected_p}");
    }
}
