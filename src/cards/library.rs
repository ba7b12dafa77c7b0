use super::expr;
use anyhow::{Context, Result, anyhow, bail};
use nom::branch::alt;
use nom::bytes::complete::{take_while, take_while1};
use nom::character::complete::{char, multispace0, multispace1};
use nom::combinator::{map, not, peek};
use nom::multi::{many0, many1};
use nom::{IResult, Parser};
use std::cell::RefCell;
use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

/// File and line of a statement, its first physical line.
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub file: PathBuf,
    pub line: usize,
}

impl fmt::Display for Source {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}", self.file.display(), self.line)
    }
}

/// One logical statement: continuation lines joined, comments dropped.
#[derive(Debug, Clone, PartialEq)]
pub struct Statement {
    pub text: String,
    pub at: Source,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Nmos,
    Pmos,
}

/// A parameter as written: a lowercased name and its value text.
#[derive(Debug, Clone, PartialEq)]
pub struct Param {
    pub name: String,
    pub value: String,
    pub at: Source,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Card {
    pub name: String,
    pub kind: Kind,
    /// the subcircuit the card is local to
    pub subckt: Option<String>,
    pub params: Vec<Param>,
    pub at: Source,
}

/// A device line inside a subcircuit: its name, the model it calls and its parameters.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub model: String,
    pub params: Vec<Param>,
    pub at: Source,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    /// header defaults, then `.param` lines, in order
    pub params: Vec<Param>,
    pub instances: Vec<Instance>,
}

/// What one section of the combined library loads.
#[derive(Debug, Default)]
pub struct Library {
    pub globals: Vec<Param>,
    pub subckts: Vec<Subckt>,
    pub cards: Vec<Card>,
    /// `.option scale`, which multiplies instance lengths and widths
    pub scale: Option<f64>,
    pub files: Vec<PathBuf>,
}

// LINES

/// Cuts an inline comment: `;` anywhere, `$` after white space.
fn strip_inline(line: &str) -> &str {
    let mut cut = line.len();
    if let Some(at) = line.find(';') {
        cut = cut.min(at);
    }
    let bytes = line.as_bytes();
    for (at, byte) in bytes.iter().enumerate() {
        if *byte == b'$' && (at == 0 || bytes[at - 1].is_ascii_whitespace()) {
            cut = cut.min(at);
            break;
        }
    }
    &line[..cut]
}

/// Joins `+` continuation lines and drops the three comment forms: `*` lines, `;` and ` $` tails.
pub fn statements(text: &str, file: &Path) -> Result<Vec<Statement>> {
    let mut out: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_start();
        if line.starts_with('*') {
            continue;
        }
        let line = strip_inline(line).trim_end();
        if line.is_empty() {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let Some(last) = out.last_mut() else {
                bail!("{}:{}: a continuation line follows no statement", file.display(), index + 1);
            };
            last.text.push(' ');
            last.text.push_str(rest.trim());
            continue;
        }
        out.push(Statement { text: line.to_string(), at: Source { file: file.to_path_buf(), line: index + 1 } });
    }
    Ok(out)
}

// PARAMETERS

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '.'
}

/// `name =` that opens an assignment, and not a comparison `==`.
fn assignment_head(input: &str) -> IResult<&str, &str> {
    let (rest, (name, _, _, _)) = (take_while1(is_name_char), multispace0, char('='), not(char('='))).parse(input)?;
    Ok((rest, name))
}

/// Braces, parentheses or quotes with all they hold, nested.
fn group(input: &str) -> IResult<&str, ()> {
    let braced = |open: char, close: char| {
        move |input| -> IResult<&str, ()> {
            let (rest, _) = (char(open), many0(alt((group, map(take_while1(|c: char| !"{}()'".contains(c)), |_| ())))), char(close)).parse(input)?;
            Ok((rest, ()))
        }
    };
    let quoted = map((char('\''), take_while(|c| c != '\''), char('\'')), |_| ());
    alt((braced('{', '}'), braced('(', ')'), quoted)).parse(input)
}

/// One piece of a value: a group, a run of plain characters, or white space that does not
/// lead to the next `name =`.
fn piece(input: &str) -> IResult<&str, ()> {
    alt((
        group,
        map(take_while1(|c: char| !c.is_whitespace() && !"{}()'".contains(c)), |_| ()),
        map((multispace1, not(peek(assignment_head))), |_| ()),
    ))
    .parse(input)
}

/// Splits `a = 1 b={x + 1} + y c = '2*y'` into names and value texts. A value runs to the next
/// `name =` outside braces, quotes and parentheses, because the kit writes some values as a
/// braced part with an unbraced tail.
pub fn assignments(text: &str, at: &Source) -> Result<Vec<Param>> {
    let mut params = Vec::new();
    let mut input = text.trim_start();
    while !input.is_empty() {
        let parsed: IResult<&str, (&str, &str)> = (assignment_head, multispace0).parse(input).and_then(|(rest, (name, _))| {
            let (after, _) = many1(piece).parse(rest)?;
            Ok((after, (name, rest[..rest.len() - after.len()].trim())))
        });
        let Ok((rest, (name, value))) = parsed else {
            bail!("{at}: cannot read '{}' as name = value (or a brace, parenthesis or quote is unbalanced)", input.trim());
        };
        params.push(Param { name: name.to_lowercase(), value: value.to_string(), at: at.clone() });
        input = rest.trim_start();
    }
    Ok(params)
}

// READING

struct Reader {
    library: Library,
    subckt: Option<Subckt>,
}

fn words(text: &str) -> Vec<&str> {
    text.split_whitespace().collect()
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))
}

/// The statements of section `name` of a library file, without its `.lib` and `.endl` lines.
fn section_of(statements: Vec<Statement>, name: &str, file: &Path) -> Result<Vec<Statement>> {
    let mut inside = false;
    let mut found = Vec::new();
    let mut seen = false;
    for statement in statements {
        let parts = words(&statement.text);
        let head = parts[0].to_lowercase();
        if !inside && head == ".lib" && parts.len() == 2 && parts[1].eq_ignore_ascii_case(name) {
            inside = true;
            seen = true;
            continue;
        }
        if inside && head == ".endl" {
            return Ok(found);
        }
        if inside {
            found.push(statement);
        }
    }
    if seen {
        bail!("{}: section {name} has no .endl", file.display());
    }
    bail!("{} has no section {name}", file.display())
}

impl Reader {
    fn file(&mut self, path: &Path, section: Option<&str>) -> Result<()> {
        let path = path.canonicalize().with_context(|| format!("no file {}", path.display()))?;
        let text = read_text(&path)?;
        let mut statements = statements(&text, &path)?;
        if let Some(section) = section {
            statements = section_of(statements, section, &path)?;
        }
        self.library.files.push(path.clone());
        let folder = path.parent().unwrap_or(Path::new(".")).to_path_buf();
        for statement in statements {
            self.statement(&statement, &folder).with_context(|| format!("at {}", statement.at))?;
        }
        Ok(())
    }

    fn statement(&mut self, statement: &Statement, folder: &Path) -> Result<()> {
        let text = statement.text.as_str();
        let at = &statement.at;
        let parts = words(text);
        let head = parts[0].to_lowercase();
        let rest = text[parts[0].len()..].trim();
        match head.as_str() {
            ".include" | ".inc" => {
                let name = rest.trim_matches(|c| c == '"' || c == '\'');
                if name.is_empty() {
                    bail!("{at}: .include names no file");
                }
                self.file(&folder.join(name), None)
            }
            ".lib" => {
                if parts.len() != 3 {
                    bail!("{at}: a .lib inside a section must name a file and a section");
                }
                let name = parts[1].trim_matches(|c| c == '"' || c == '\'');
                self.file(&folder.join(name), Some(parts[2]))
            }
            ".param" => {
                let params = assignments(rest, at)?;
                match &mut self.subckt {
                    Some(subckt) => subckt.params.extend(params),
                    None => self.library.globals.extend(params),
                }
                Ok(())
            }
            ".option" | ".options" => {
                for word in parts[1..].iter().filter(|word| word.contains('=')) {
                    let (name, value) = word.split_once('=').unwrap();
                    if name.eq_ignore_ascii_case("scale") {
                        let scale = expr::number(value).ok_or_else(|| anyhow!("{at}: scale {value} is no number"))?;
                        self.library.scale = Some(scale);
                    }
                }
                Ok(())
            }
            ".subckt" => {
                if self.subckt.is_some() {
                    bail!("{at}: a .subckt inside a .subckt");
                }
                if parts.len() < 2 {
                    bail!("{at}: .subckt without a name");
                }
                let mut subckt = Subckt { name: parts[1].to_lowercase(), ..Default::default() };
                let mut header = Vec::new();
                for (index, word) in parts[2..].iter().enumerate() {
                    if word.contains('=') || parts.get(2 + index + 1) == Some(&"=") {
                        header = parts[2 + index..].to_vec();
                        break;
                    }
                    subckt.ports.push(word.to_lowercase());
                }
                let header = header.join(" ");
                let header = header.strip_prefix("params:").unwrap_or(&header).trim().to_string();
                subckt.params = assignments(&header, at)?;
                self.subckt = Some(subckt);
                Ok(())
            }
            ".ends" => {
                let subckt = self.subckt.take().ok_or_else(|| anyhow!("{at}: .ends without .subckt"))?;
                self.library.subckts.push(subckt);
                Ok(())
            }
            ".model" => self.model(text, at),
            ".end" => Ok(()),
            _ if head.starts_with('.') => bail!("{at}: {head} is not read"),
            _ => {
                if let Some(subckt) = &mut self.subckt {
                    subckt.instances.push(instance(text, at)?);
                }
                Ok(())
            }
        }
    }

    fn model(&mut self, text: &str, at: &Source) -> Result<()> {
        let parts = words(text);
        if parts.len() < 3 {
            bail!("{at}: .model needs a name and a type");
        }
        let name = parts[1].to_lowercase();
        let (kind_word, tail) = {
            let after_name = text[text.find(parts[1]).unwrap() + parts[1].len()..].trim_start();
            let end = after_name.find(|c: char| c.is_whitespace() || c == '(').unwrap_or(after_name.len());
            (after_name[..end].to_lowercase(), after_name[end..].trim())
        };
        let kind = match kind_word.as_str() {
            "nmos" => Kind::Nmos,
            "pmos" => Kind::Pmos,
            _ => return Ok(()),
        };
        let body = tail.strip_prefix('(').map(|inner| inner.trim_end().strip_suffix(')').unwrap_or(inner)).unwrap_or(tail);
        let params = assignments(body, at)?;
        let subckt = self.subckt.as_ref().map(|subckt| subckt.name.clone());
        self.library.cards.push(Card { name, kind, subckt, params, at: at.clone() });
        Ok(())
    }
}

/// A device line: name, nodes, the model, then parameters.
fn instance(text: &str, at: &Source) -> Result<Instance> {
    let first_assignment = text.find('=').map(|at| text[..at].trim_end().rfind(char::is_whitespace).unwrap_or(0)).unwrap_or(text.len());
    let head = words(&text[..first_assignment]);
    let Some(name) = head.first() else { bail!("{at}: an empty device line") };
    let model = head.last().unwrap().to_lowercase();
    let params = assignments(&text[first_assignment..], at)?;
    Ok(Instance { name: name.to_lowercase(), model, params, at: at.clone() })
}

/// Reads section `section` of a combined library file, following `.include` and `.lib`.
pub fn read(path: &Path, section: &str) -> Result<Library> {
    let mut reader = Reader { library: Library::default(), subckt: None };
    reader.file(path, Some(section))?;
    if let Some(subckt) = reader.subckt {
        bail!("subcircuit {} has no .ends", subckt.name);
    }
    Ok(reader.library)
}

// VALUES

/// Parameter values in scope: a subcircuit's parameters before the globals, each evaluated once
/// on demand, so a parameter may use one defined after it.
pub struct Values<'a> {
    globals: BTreeMap<String, &'a Param>,
    locals: BTreeMap<String, &'a Param>,
    overrides: BTreeMap<String, f64>,
    memo: RefCell<BTreeMap<(bool, String), f64>>,
    active: RefCell<Vec<String>>,
    variate: f64,
}

impl<'a> Values<'a> {
    pub fn new(library: &'a Library, subckt: Option<&'a Subckt>) -> Values<'a> {
        let globals = library.globals.iter().map(|param| (param.name.clone(), param)).collect();
        let locals = subckt.map(|subckt| subckt.params.iter().map(|param| (param.name.clone(), param)).collect()).unwrap_or_default();
        Values {
            globals,
            locals,
            overrides: BTreeMap::new(),
            memo: RefCell::new(BTreeMap::new()),
            active: RefCell::new(Vec::new()),
            variate: 0.0,
        }
    }

    /// Instance parameters that replace a subcircuit's defaults (such as `l` and `w`).
    pub fn with(mut self, name: &str, value: f64) -> Values<'a> {
        self.overrides.insert(name.to_lowercase(), value);
        self
    }

    /// The normal variate of every AGAUSS and GAUSS.
    pub fn with_variate(mut self, variate: f64) -> Values<'a> {
        self.variate = variate;
        self
    }

    pub fn get(&self, name: &str) -> Result<f64> {
        let name = name.to_lowercase();
        if let Some(value) = self.overrides.get(&name) {
            return Ok(*value);
        }
        let (local, param) = match self.locals.get(&name) {
            Some(param) => (true, *param),
            None => match self.globals.get(&name) {
                Some(param) => (false, *param),
                None => bail!("parameter {name} is not defined"),
            },
        };
        if let Some(value) = self.memo.borrow().get(&(local, name.clone())) {
            return Ok(*value);
        }
        if self.active.borrow().contains(&name) {
            bail!("{}: parameter {name} depends on itself", param.at);
        }
        self.active.borrow_mut().push(name.clone());
        let value = self.value_of(param);
        self.active.borrow_mut().pop();
        let value = value?;
        self.memo.borrow_mut().insert((local, name), value);
        Ok(value)
    }

    /// A value text in this scope; an error names its file and line.
    pub fn evaluate(&self, text: &str, at: &Source) -> Result<f64> {
        let failure: RefCell<Option<anyhow::Error>> = RefCell::new(None);
        let lookup = |name: &str| match self.get(name) {
            Ok(value) => Some(value),
            Err(error) => {
                failure.borrow_mut().get_or_insert(error);
                None
            }
        };
        match expr::evaluate_with(text, &lookup, self.variate) {
            Ok(value) => Ok(value),
            Err(error) => match failure.into_inner() {
                Some(inner) => Err(inner.context(format!("{at}: {text} does not evaluate"))),
                None => Err(error.context(format!("{at}: {text} does not evaluate"))),
            },
        }
    }

    fn value_of(&self, param: &Param) -> Result<f64> {
        self.evaluate(&param.value, &param.at)
    }
}

impl Library {
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|subckt| subckt.name == name.to_lowercase())
    }

    /// The MOS cards of a device subcircuit, in the order they are written.
    pub fn device_cards(&self, device: &str) -> Vec<&Card> {
        let device = device.to_lowercase();
        self.cards.iter().filter(|card| card.subckt.as_deref() == Some(device.as_str())).collect()
    }

    /// A card's values under their written names, at the subcircuit's default sizes.
    pub fn card_values(&self, card: &Card) -> Result<BTreeMap<String, f64>> {
        let subckt = card.subckt.as_deref().and_then(|name| self.subckt(name));
        let values = Values::new(self, subckt);
        let mut out = BTreeMap::new();
        for param in &card.params {
            let value = values.evaluate(&param.value, &param.at).with_context(|| format!("card {}", card.name))?;
            out.insert(param.name.clone(), value);
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn here() -> Source {
        Source { file: "made_up.spice".into(), line: 3 }
    }

    #[test]
    fn comments_and_continuations() {
        let text = "* title\n.param a = 1 ; tail\n+ b = {a + 1} $ note\n*+ c = 3\n+ d = 4\n\n.model m1 nmos level = 54\n";
        let found = statements(text, Path::new("made_up.spice")).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found[0].text, ".param a = 1 b = {a + 1} d = 4");
        assert_eq!(found[0].at.line, 2);
        assert_eq!(found[1].at.line, 7);
        assert!(statements("+ a = 1\n", Path::new("made_up.spice")).is_err());
    }

    #[test]
    fn a_dollar_inside_a_word_stays() {
        assert_eq!(strip_inline("a = 1 $ x"), "a = 1 ");
        assert_eq!(strip_inline("a$b = 1"), "a$b = 1");
    }

    #[test]
    fn assignments_keep_braces_and_quotes() {
        let params = assignments("l = 1 W=2u nrd = {0.14/w} ad = '11.33 * (w+11)' x={ {1} + 2 }", &here()).unwrap();
        let pairs: Vec<(&str, &str)> = params.iter().map(|p| (p.name.as_str(), p.value.as_str())).collect();
        assert_eq!(pairs, [("l", "1"), ("w", "2u"), ("nrd", "{0.14/w}"), ("ad", "'11.33 * (w+11)'"), ("x", "{ {1} + 2 }")]);
        assert!(assignments("a = {1 + 2", &here()).is_err());
        assert!(assignments("a = '1", &here()).is_err());
        assert!(assignments("a 1", &here()).is_err());
        assert!(assignments("a =", &here()).is_err());
        assert!(assignments("a = 1 b = ", &here()).is_err());
        assert!(assignments("a = 1)", &here()).is_err());

        // a braced part with a tail, as the kit's corner parameters are written
        let tail = assignments("sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1) x=2", &here()).unwrap();
        assert_eq!(tail[0].value, "{0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)");
        assert_eq!(tail[1].value, "2");
        let compare = assignments("a = {b == 1} c = 'd >= 2'", &here()).unwrap();
        assert_eq!(compare.len(), 2);
    }

    #[test]
    fn device_lines_name_their_model() {
        let line = "Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}";
        let found = instance(line, &here()).unwrap();
        assert_eq!(found.model, "nshort_model");
        assert_eq!(found.params.len(), 3);
        assert_eq!(found.params[1].value, "{w}");
    }

    fn made_up() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cards/library/made_up.lib.spice")
    }

    #[test]
    fn made_up_library_section_tt() {
        let library = read(&made_up(), "tt").unwrap();
        assert_eq!(library.scale, Some(1e-6));
        assert_eq!(library.files.len(), 3);
        let subckt = library.subckt("MADE_UP_NFET").unwrap();
        assert_eq!(subckt.ports, ["d", "g", "s", "b"]);
        assert_eq!(subckt.instances[0].model, "made_up_model");
        assert_eq!(library.cards.len(), 2, "the diode card is no MOS card");
        assert_eq!(library.device_cards("made_up_nfet").len(), 2);

        // a global used before it is defined, a section parameter, a subcircuit default
        let values = library.card_values(&library.cards[0]).unwrap();
        assert!((values["toxe"] - 4.1e-9).abs() < 1e-21);
        assert!((values["vth0"] - 0.50).abs() < 1e-12);
        assert!((values["rsh"] - 532.6).abs() < 1e-9);
        assert!((library.card_values(&library.cards[1]).unwrap()["lmax"] - 2.0e-6).abs() < 1e-18);

        // an instance's width replaces the default
        let at_two = Values::new(&library, Some(subckt)).with("w", 2.0);
        assert!((at_two.get("swx_nrds").unwrap() - 488.05).abs() < 1e-9);
    }

    #[test]
    fn another_section_reads_its_own_parameters() {
        let library = read(&made_up(), "ss").unwrap();
        assert!((library.card_values(&library.cards[0]).unwrap()["vth0"] - 0.51).abs() < 1e-12);
    }

    #[test]
    fn a_wrong_section_or_a_missing_file_fails() {
        let error = format!("{:#}", read(&made_up(), "nokit").unwrap_err());
        assert!(error.contains("no section nokit"), "{error}");
        let error = format!("{:#}", read(&made_up(), "broken").unwrap_err());
        assert!(error.contains("missing.spice") && error.contains("made_up.lib.spice:15"), "{error}");
        assert!(read(Path::new("tests/cases/cards/library/nofile.spice"), "tt").is_err());
    }

    #[test]
    fn an_unbalanced_expression_names_its_line() {
        let error = format!("{:#}", read(&made_up(), "unbalanced").unwrap_err());
        assert!(error.contains("unbalanced.spice:2") && error.contains("unbalanced"), "{error}");
        let library = read(&made_up(), "tt").unwrap();
        let error = format!("{:#}", Values::new(&library, None).get("nothing").unwrap_err());
        assert!(error.contains("nothing is not defined"), "{error}");
    }

    #[test]
    fn a_parameter_that_uses_itself_fails() {
        let at = here();
        let library = Library {
            globals: vec![
                Param { name: "a".into(), value: "{b + 1}".into(), at: at.clone() },
                Param { name: "b".into(), value: "{a * 2}".into(), at },
            ],
            ..Default::default()
        };
        let error = format!("{:#}", Values::new(&library, None).get("a").unwrap_err());
        assert!(error.contains("depends on itself"), "{error}");
    }
}
