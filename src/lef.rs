use anyhow::{Context, Result, bail};

/// Width and height in um from the `SIZE w BY h ;` statement of `MACRO <cell>`.
pub fn cell_size(lef_text: &str, cell: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    let mut found = false;
    let mut size = None;

    for (index, line) in lef_text.lines().enumerate() {
        let number = index + 1;
        let tokens: Vec<&str> = line.split_whitespace().collect();
        match tokens.as_slice() {
            ["MACRO", name] if *name == cell => {
                if found {
                    bail!("LEF line {number}: macro {cell} is defined twice");
                }
                inside = true;
                found = true;
            }
            ["END", name] if inside && *name == cell => inside = false,
            ["SIZE", ..] if inside => {
                if size.is_some() {
                    bail!("LEF line {number}: macro {cell} has a second SIZE");
                }
                size = Some(parse_size(&tokens).with_context(|| format!("LEF line {number}: '{}'", line.trim()))?);
            }
            _ => {}
        }
    }

    if !found {
        bail!("LEF has no macro {cell}");
    }
    if inside {
        bail!("LEF macro {cell} has no END {cell}");
    }
    size.with_context(|| format!("LEF macro {cell} has no SIZE"))
}

/// Cell area in um2.
pub fn cell_area(lef_text: &str, cell: &str) -> Result<f64> {
    let (width, height) = cell_size(lef_text, cell)?;
    Ok(width * height)
}

fn parse_size(tokens: &[&str]) -> Result<(f64, f64)> {
    let ["SIZE", width, "BY", height, ";"] = tokens else {
        bail!("expected 'SIZE <w> BY <h> ;'");
    };
    let width: f64 = width.parse().with_context(|| format!("width '{width}' is not a number"))?;
    let height: f64 = height.parse().with_context(|| format!("height '{height}' is not a number"))?;
    if !(width > 0.0 && height > 0.0 && width.is_finite() && height.is_finite()) {
        bail!("size {width} x {height} is not positive");
    }
    Ok((width, height))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::PathBuf;

    fn case(name: &str) -> String {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lef").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    #[test]
    fn size_comes_from_the_named_macro_only() {
        let text = case("two_inverters.lef");
        assert_eq!(cell_size(&text, "demo__clkinv_8").unwrap(), (5.98, 2.72));
        assert_eq!(cell_size(&text, "demo__clkinv_16").unwrap(), (10.12, 2.72));
    }

    #[test]
    fn prefix_of_a_macro_name_is_not_a_match() {
        let text = case("two_inverters.lef");
        assert!(cell_size(&text, "demo__clkinv_1").is_err());
    }

    #[test]
    fn missing_size_fails() {
        let text = case("two_inverters.lef");
        let error = cell_size(&text, "demo__nosize_1").unwrap_err();
        assert!(error.to_string().contains("no SIZE"), "{error:#}");
    }

    #[test]
    fn missing_macro_fails() {
        let text = case("two_inverters.lef");
        assert!(cell_area(&text, "demo__buf_1").is_err());
    }

    #[test]
    fn garbled_size_fails() {
        let text = case("garbled_size.lef");
        assert!(cell_size(&text, "demo__inv_1").is_err());
        assert!(cell_size(&text, "demo__inv_2").is_err());
    }

    #[test]
    fn unterminated_macro_fails() {
        let text = "MACRO demo__inv_1\n  SIZE 1.38 BY 2.72 ;\n";
        assert!(cell_size(text, "demo__inv_1").is_err());
    }

    #[test]
    fn kit_areas_match_the_liberty_values() {
        let kit = Kit::from_env("sky130A").unwrap();
        let text = std::fs::read_to_string(kit.lef()).unwrap();
        let clkinv = cell_area(&text, &kit.cell_name("clkinv_8")).unwrap();
        let a221oi = cell_area(&text, &kit.cell_name("a221oi_2")).unwrap();
        assert!((clkinv - 16.2656).abs() < 1e-9, "clkinv_8 area {clkinv}");
        assert!((a221oi - 15.0144).abs() < 1e-9, "a221oi_2 area {a221oi}");
    }
}
