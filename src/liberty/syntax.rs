use anyhow::{Context, Result, anyhow, bail};
use nom::IResult;
use nom::bytes::complete::{take_till, take_till1, take_while1};
use nom::character::complete::char;
use nom::error::{ErrorKind, ParseError};
use std::path::Path;

/// One Liberty group: `kind (args) { attributes; groups }`.
#[derive(Debug, Clone, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
    pub line: usize,
    pub simple_lines: Vec<usize>,  // line of each entry in `simple`
    pub complex_lines: Vec<usize>, // line of each entry in `complex`
}

// GROUP ACCESS

impl Group {
    /// First argument, which names most groups.
    pub fn name(&self) -> &str {
        self.args.first().map_or("", String::as_str)
    }

    /// The simple attribute `name` and its line, or None when absent; an error when given twice.
    pub fn simple_attribute(&self, name: &str) -> Result<Option<(&str, usize)>> {
        let mut found: Option<(&str, usize)> = None;
        for (index, (key, value)) in self.simple.iter().enumerate() {
            if key != name {
                continue;
            }
            let line = self.simple_lines.get(index).copied().unwrap_or(self.line);
            if let Some((_, first)) = found {
                bail!(
                    "line {line}: {} gives `{name}` a second time (first at line {first})",
                    self.describe()
                );
            }
            found = Some((value, line));
        }
        Ok(found)
    }

    /// The complex attribute `name` and its line, or None when absent; an error when given twice.
    pub fn complex_attribute(&self, name: &str) -> Result<Option<(&[String], usize)>> {
        let mut found: Option<(&[String], usize)> = None;
        for (index, (key, args)) in self.complex.iter().enumerate() {
            if key != name {
                continue;
            }
            let line = self.complex_lines.get(index).copied().unwrap_or(self.line);
            if let Some((_, first)) = found {
                bail!(
                    "line {line}: {} gives `{name}` a second time (first at line {first})",
                    self.describe()
                );
            }
            found = Some((args, line));
        }
        Ok(found)
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// The group as written, for messages: `cell (name) at line N`.
    pub fn describe(&self) -> String {
        format!(
            "{} ({}) at line {}",
            self.kind,
            self.args.join(", "),
            self.line
        )
    }

    pub(super) fn required(&self, name: &str) -> Result<(&str, usize)> {
        self.simple_attribute(name)?
            .ok_or_else(|| anyhow!("{} has no `{name}` attribute", self.describe()))
    }

    pub(super) fn required_number(&self, name: &str) -> Result<(f64, usize)> {
        let (text, line) = self.required(name)?;
        Ok((number(text, name, line)?, line))
    }

    pub(super) fn optional_number(&self, name: &str) -> Result<Option<f64>> {
        self.simple_attribute(name)?
            .map(|(text, line)| number(text, name, line))
            .transpose()
    }
}

pub(super) fn number(text: &str, name: &str, line: usize) -> Result<f64> {
    text.trim()
        .parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| anyhow!("line {line}: `{name}` is not a number (\"{text}\")"))
}

// SYNTAX

enum Statement {
    Simple(String, String, usize),
    Complex(String, Vec<String>, usize),
    Group(Group),
}

impl Group {
    fn add(&mut self, statement: Statement) {
        match statement {
            Statement::Simple(name, value, line) => {
                self.simple.push((name, value));
                self.simple_lines.push(line);
            }
            Statement::Complex(name, args, line) => {
                self.complex.push((name, args));
                self.complex_lines.push(line);
            }
            Statement::Group(group) => self.groups.push(group),
        }
    }
}

#[derive(Debug)]
struct SyntaxError<'a> {
    at: &'a str,
    expected: String,
}

impl<'a> ParseError<&'a str> for SyntaxError<'a> {
    fn from_error_kind(at: &'a str, _kind: ErrorKind) -> Self {
        SyntaxError {
            at,
            expected: String::new(),
        }
    }

    fn append(_at: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, SyntaxError<'a>>;

fn failure<'a, T>(at: &'a str, expected: impl Into<String>) -> Parsed<'a, T> {
    Err(nom::Err::Failure(SyntaxError {
        at,
        expected: expected.into(),
    }))
}

/// Turns a recoverable nom error into a failure that says what was expected.
fn expect<'a, T>(result: Parsed<'a, T>, at: &'a str, expected: &str) -> Parsed<'a, T> {
    match result {
        Err(nom::Err::Error(_)) => failure(at, expected),
        other => other,
    }
}

/// Skips white space, both comment styles and backslash-newline continuations.
fn blank(mut input: &str) -> Parsed<'_, ()> {
    loop {
        input = input.trim_start();
        if let Some(rest) = input.strip_prefix("/*") {
            match rest.find("*/") {
                Some(end) => input = &rest[end + 2..],
                None => return failure(input, "'*/' closing the comment"),
            }
        } else if let Some(rest) = input.strip_prefix("//") {
            input = &rest[rest.find('\n').unwrap_or(rest.len())..];
        } else if let Some(rest) = input.strip_prefix('\\') {
            match rest
                .trim_start_matches([' ', '\t', '\r'])
                .strip_prefix('\n')
            {
                Some(rest) => input = rest,
                None => return failure(input, "a line break after '\\'"),
            }
        } else {
            return Ok((input, ()));
        }
    }
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn quoted(input: &str) -> Parsed<'_, String> {
    let (rest, _) = char('"')(input)?;
    let (rest, body) = take_till(|c| c == '"')(rest)?;
    let (rest, _) = expect(char('"')(rest), input, "'\"' closing the string")?;
    Ok((rest, join_continued_lines(body)))
}

fn join_continued_lines(body: &str) -> String {
    if !body.contains('\\') {
        return body.to_string();
    }
    body.replace("\\\r\n", "").replace("\\\n", "")
}

fn simple_value(input: &str) -> Parsed<'_, String> {
    if input.starts_with('"') {
        return quoted(input);
    }
    let (rest, bare) = expect(
        take_till1(|c| matches!(c, ';' | '\n' | '{' | '}' | '"'))(input),
        input,
        "a value after ':'",
    )?;
    let value = bare.trim_end();
    if value.is_empty() {
        return failure(input, "a value after ':'");
    }
    Ok((rest, value.to_string()))
}

fn argument(input: &str) -> Parsed<'_, String> {
    if input.starts_with('"') {
        return quoted(input);
    }
    let mut bare = take_while1(|c: char| {
        !c.is_whitespace() && !matches!(c, ',' | '(' | ')' | '"' | '{' | '}' | ';' | '\\')
    });
    let (rest, text) = expect(bare(input), input, "an argument")?;
    Ok((rest, text.to_string()))
}

struct Reader<'a> {
    text: &'a str,
    newlines: Vec<usize>,
}

impl<'a> Reader<'a> {
    fn new(text: &'a str) -> Self {
        let newlines = text
            .bytes()
            .enumerate()
            .filter(|(_, byte)| *byte == b'\n')
            .map(|(offset, _)| offset)
            .collect();
        Reader { text, newlines }
    }

    /// 1-based line of a position given as the input left from there.
    fn line(&self, at: &str) -> usize {
        let offset = self.text.len() - at.len();
        self.newlines.partition_point(|&newline| newline < offset) + 1
    }

    fn library(&self) -> Parsed<'a, Group> {
        let (input, ()) = blank(self.text)?;
        let start = input;
        let (input, statement) = self.statement(input)?;
        let Statement::Group(group) = statement else {
            return failure(start, "a group such as library (name) { ... }");
        };
        let (input, ()) = blank(input)?;
        if !input.is_empty() {
            return failure(input, format!("end of file after {}", group.describe()));
        }
        Ok((input, group))
    }

    fn statement(&self, input: &'a str) -> Parsed<'a, Statement> {
        let start = input;
        let (input, name) = expect(identifier(input), input, "an attribute or group name")?;
        let (input, ()) = blank(input)?;

        // Simple attribute
        if let Some(input) = input.strip_prefix(':') {
            let (input, ()) = blank(input)?;
            let (input, value) = simple_value(input)?;
            let (input, ()) = blank(input)?;
            let (input, _) = expect(char(';')(input), input, "';' after the value")?;
            return Ok((
                input,
                Statement::Simple(name.to_string(), value, self.line(start)),
            ));
        }

        let (input, _) = expect(char('(')(input), input, "':' or '(' after the name")?;
        let (input, args) = self.arguments(input)?;
        let (input, ()) = blank(input)?;

        // Group body
        if let Some(mut input) = input.strip_prefix('{') {
            let mut group = Group {
                kind: name.to_string(),
                args,
                line: self.line(start),
                ..Group::default()
            };
            loop {
                let (rest, ()) = blank(input)?;
                if let Some(rest) = rest.strip_prefix('}') {
                    return Ok((rest, Statement::Group(group)));
                }
                if rest.is_empty() {
                    return failure(rest, format!("'}}' closing {}", group.describe()));
                }
                let (rest, statement) = self.statement(rest)?;
                group.add(statement);
                input = rest;
            }
        }

        // Complex attribute
        let (input, _) = expect(char(';')(input), input, "';' or '{' after the arguments")?;
        Ok((
            input,
            Statement::Complex(name.to_string(), args, self.line(start)),
        ))
    }

    fn arguments(&self, input: &'a str) -> Parsed<'a, Vec<String>> {
        let mut args = Vec::new();
        let (mut input, ()) = blank(input)?;
        if let Some(rest) = input.strip_prefix(')') {
            return Ok((rest, args));
        }
        loop {
            let (rest, arg) = argument(input)?;
            args.push(arg);
            let (rest, ()) = blank(rest)?;
            if let Some(rest) = rest.strip_prefix(')') {
                return Ok((rest, args));
            }
            let Some(rest) = rest.strip_prefix(',') else {
                return failure(rest, "',' or ')' in the argument list");
            };
            input = blank(rest)?.0;
        }
    }

    fn error(&self, error: SyntaxError) -> anyhow::Error {
        let excerpt: String = error
            .at
            .lines()
            .next()
            .unwrap_or("")
            .trim_end()
            .chars()
            .take(40)
            .collect();
        let found = if error.at.is_empty() {
            "end of file".to_string()
        } else {
            format!("\"{excerpt}\"")
        };
        let expected = if error.expected.is_empty() {
            "Liberty syntax"
        } else {
            &error.expected
        };
        anyhow!(
            "line {}: expected {expected}, found {found}",
            self.line(error.at)
        )
    }
}

/// Parses Liberty text into its top group (normally `library`).
pub fn parse(text: &str) -> Result<Group> {
    let reader = Reader::new(text);
    match reader.library() {
        Ok((_, group)) => Ok(group),
        Err(nom::Err::Error(error) | nom::Err::Failure(error)) => Err(reader.error(error)),
        Err(nom::Err::Incomplete(_)) => bail!("Liberty text ends early"),
    }
}

pub fn read_file(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("reading Liberty file {}", path.display()))?;
    parse(&text).with_context(|| format!("parsing Liberty file {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const MADE_UP_CELL: &str = include_str!("../../tests/cases/liberty/made_up_cell.lib");

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    #[test]
    fn parses_groups_attributes_and_lines() {
        let text = r#"library (demo) {
  /* units
  here */ time_unit : "1ns" ;
  define(made_up, cell, string); // note
  wire_load("Small") { fanout_length( 1, 23.5); }
  cell (x) {
    leakage_power () { value : 0.5; }
    t ("t1") {
      index_1("0.01, 0.02");
      values("1, 2", \
        "3, 4");
    }
    mode : top;
  }
}
"#;
        let library = parse(text).unwrap();
        assert_eq!(
            (library.kind.as_str(), library.name(), library.line),
            ("library", "demo", 1)
        );
        assert_eq!(
            library.simple,
            vec![("time_unit".to_string(), "1ns".to_string())]
        );
        assert_eq!(library.simple_lines, vec![3]);
        assert_eq!(
            library.complex[0],
            (
                "define".to_string(),
                vec!["made_up".into(), "cell".into(), "string".into()]
            )
        );
        assert_eq!(library.complex_lines, vec![4]);

        let wire_load = &library.groups[0];
        assert_eq!((wire_load.name(), wire_load.line), ("Small", 5));
        assert_eq!(
            wire_load.complex[0].1,
            vec!["1".to_string(), "23.5".to_string()]
        );

        let cell = &library.groups[1];
        assert_eq!((cell.name(), cell.line), ("x", 6));
        assert!(cell.groups[0].args.is_empty());
        let table = &cell.groups[1];
        assert_eq!(table.line, 8);
        assert_eq!(table.complex[0].1, vec!["0.01, 0.02".to_string()]);
        assert_eq!(
            table.complex[1].1,
            vec!["1, 2".to_string(), "3, 4".to_string()]
        );
        assert_eq!(cell.simple_attribute("mode").unwrap(), Some(("top", 13)));
    }

    #[test]
    fn syntax_error_names_line_and_excerpt() {
        let message = parse(
            "library (demo) {\n  time_unit : \"1ns\";\n  cell (x) {\n    area 4.5;\n  }\n}\n",
        )
        .unwrap_err()
        .to_string();
        assert!(message.starts_with("line 4:"), "{message}");
        assert!(message.contains("4.5;"), "{message}");

        let message = parse("library (demo) {\n  a : 1;\n  b : ;\n}\n")
            .unwrap_err()
            .to_string();
        assert!(message.starts_with("line 3:"), "{message}");
        assert!(parse("library (demo) { a : 1 }").is_err());
        assert!(parse("library (demo) { /* open comment }").is_err());
        assert!(parse("").unwrap_err().to_string().contains("end of file"));
    }

    #[test]
    fn unbalanced_brace_fails() {
        let message = format!(
            "{:#}",
            read_file(&case("unbalanced_brace.lib")).unwrap_err()
        );
        assert!(message.contains("unbalanced_brace.lib"), "{message}");
        assert!(
            message.contains("'}' closing library (made_up_lib) at line 1"),
            "{message}"
        );
        assert!(message.contains("found end of file"), "{message}");

        let message = parse(&format!("{MADE_UP_CELL}}}\n"))
            .unwrap_err()
            .to_string();
        assert!(message.contains("expected end of file"), "{message}");
    }

    #[test]
    fn read_file_names_missing_path() {
        let missing = std::env::temp_dir().join("sard-no-such-liberty.lib");
        let message = format!("{:#}", read_file(&missing).unwrap_err());
        assert!(message.contains("sard-no-such-liberty.lib"), "{message}");
    }
}
