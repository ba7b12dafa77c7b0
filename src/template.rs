use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

pub type Values = BTreeMap<&'static str, String>;

/// Replaces every `{{name}}`; a name with no value, or a value with no place, is an error.
pub fn render(template: &str, values: &Values) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else { bail!("unclosed placeholder in template") };
        let name = after[..end].trim();
        let Some(value) = values.get(name) else { bail!("template placeholder {{{{{name}}}}} has no value") };
        used.insert(name.to_string());
        out.push_str(value);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for name in values.keys() {
        if !used.contains(*name) {
            bail!("value {name} has no placeholder in the template");
        }
    }
    Ok(out)
}

pub fn load(root: &Path, name: &str) -> Result<String> {
    let path = root.join("templates").join(name);
    std::fs::read_to_string(&path).with_context(|| format!("reading template {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn placeholders_are_filled() {
        let values = Values::from([("cell", "inv".to_string()), ("load", "1f".to_string())]);
        assert_eq!(render("x {{cell}} c {{ load }}", &values).unwrap(), "x inv c 1f");
    }

    #[test]
    fn unknown_placeholder_fails() {
        let values = Values::from([("cell", "inv".to_string())]);
        assert!(render("{{cell}} {{load}}", &values).is_err());
    }

    #[test]
    fn unused_value_fails() {
        let values = Values::from([("cell", "inv".to_string()), ("load", "1f".to_string())]);
        assert!(render("{{cell}}", &values).is_err());
    }

    #[test]
    fn unclosed_placeholder_fails() {
        let values = Values::from([("cell", "inv".to_string())]);
        assert!(render("{{cell}} {{load", &values).is_err());
    }
}
