use anyhow::{Result, bail};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while};
use nom::character::complete::{alpha0, char, digit0, digit1, multispace0, one_of, satisfy};
use nom::combinator::{cut, map, not, opt, value};
use nom::multi::{many0, separated_list0};
use nom::sequence::{pair, preceded, terminated};
use nom::{IResult, Parser};

// NUMBERS

/// A number as ngspice reads it: optional sign, digits, fraction, exponent, then a scale suffix
/// (t g meg k m u n p f, case-insensitive, `mil` too; letters after a suffix are ignored, as in `10pF`).
/// Letters that start with no suffix are ignored as a unit (`5V` is 5), as ngspice does. Surrounding
/// whitespace is allowed; anything else, or a value out of the range of f64, gives None.
pub fn number(text: &str) -> Option<f64> {
    let text = text.trim();
    let (unsigned, negative) = match text.as_bytes().first() {
        Some(b'-') => (&text[1..], true),
        Some(b'+') => (&text[1..], false),
        _ => (text, false),
    };
    match unsigned_number(unsigned) {
        Ok(("", value)) if value.is_finite() => Some(if negative { -value } else { value }),
        _ => None,
    }
}

/// Digits, fraction, exponent and scale suffix, without a sign: in an expression the sign is
/// the unary minus, which binds looser than a power.
fn unsigned_number(input: &str) -> IResult<&str, f64> {
    // Slices are cut by length, not with `recognize`: at the end of a &str, nom 8.0.0's digit0
    // and alpha0 return an empty rest that points to the start of what they read.
    let (rest, ()) = alt((
        value((), (digit1, opt((char('.'), digit0)))),
        value((), (char('.'), digit1)),
    ))
    .parse(input)?;
    let mantissa = &input[..input.len() - rest.len()];
    let (rest, exponent) = opt((one_of("eE"), opt(one_of("+-")), digit1)).parse(rest)?;
    let (rest, letters) = alpha0(rest)?;
    let exponent: i64 = match exponent {
        // Digits past the range of i64 put the value out of range either way.
        Some((_, sign, digits)) => {
            let magnitude: i64 = digits.parse().unwrap_or(100_000);
            if sign == Some('-') {
                -magnitude
            } else {
                magnitude
            }
        }
        None => 0,
    };
    let (scale_exponent, factor) = scale(letters);
    // The suffix moves the decimal exponent, so `1.5u` is read as 1.5e-6 with one rounding.
    let decimal = format!("{mantissa}e{}", exponent.saturating_add(scale_exponent));
    let value = decimal.parse::<f64>().unwrap_or(f64::NAN) * factor;
    Ok((rest, value))
}

/// Decimal exponent and factor of the letters after a number: `meg` and `mil` before `m`.
fn scale(letters: &str) -> (i64, f64) {
    let lower = letters.to_ascii_lowercase();
    if lower.starts_with("meg") {
        return (6, 1.0);
    }
    if lower.starts_with("mil") {
        return (-6, 25.4);
    }
    let exponent = match lower.chars().next() {
        Some('t') => 12,
        Some('g') => 9,
        Some('k') => 3,
        Some('m') => -3,
        Some('u') => -6,
        Some('n') => -9,
        Some('p') => -12,
        Some('f') => -15,
        _ => 0,
    };
    (exponent, 1.0)
}

// EXPRESSION TREE

#[derive(Debug)]
enum Expr {
    Number(f64),
    /// A parameter, lowercased.
    Name(String),
    Negate(Box<Expr>),
    Binary(Op, Box<Expr>, Box<Expr>),
    /// A function, lowercased, and its arguments.
    Call(String, Vec<Expr>),
}

#[derive(Debug, Clone, Copy)]
enum Op {
    Add,
    Sub,
    Mul,
    Div,
    Pow,
}

impl Op {
    fn symbol(self) -> &'static str {
        match self {
            Op::Add => "+",
            Op::Sub => "-",
            Op::Mul => "*",
            Op::Div => "/",
            Op::Pow => "**",
        }
    }
}

// SYNTAX
//
// sum     = product (("+" | "-") product)*
// product = unary (("*" | "/") unary)*
// unary   = ("-" | "+") unary | power
// power   = primary (("**" | "^") unary)?       right associative: 2**3**2 is 2**9
// primary = number | name "(" arguments ")" | name
//         | "(" sum ")" | "{" sum "}" | "'" sum "'" | "\"" sum "\""
//
// A power binds tighter than a unary minus, so `-2**2` is -4, as in ngspice. Comparisons, `? :`,
// `&&`, `||` and `!` do not occur in the kit's files and are not read, and a node voltage `v(a,b)`,
// which only behavioural element values use, is an unknown function. ngspice pastes the text of
// `{"..."}` into the card; here it is read as the expression it spells.

fn sum(input: &str) -> IResult<&str, Expr> {
    let (input, first) = product(input)?;
    let operator = preceded(
        multispace0,
        alt((value(Op::Add, char('+')), value(Op::Sub, char('-')))),
    );
    let (input, rest) = many0(pair(operator, cut(product))).parse(input)?;
    Ok((input, fold(first, rest)))
}

fn product(input: &str) -> IResult<&str, Expr> {
    let (input, first) = unary(input)?;
    let operator = preceded(
        multispace0,
        alt((
            value(Op::Mul, terminated(char('*'), not(char('*')))),
            value(Op::Div, char('/')),
        )),
    );
    let (input, rest) = many0(pair(operator, cut(unary))).parse(input)?;
    Ok((input, fold(first, rest)))
}

/// Left-associative chain of one precedence level.
fn fold(first: Expr, rest: Vec<(Op, Expr)>) -> Expr {
    rest.into_iter().fold(first, |left, (op, right)| {
        Expr::Binary(op, Box::new(left), Box::new(right))
    })
}

fn unary(input: &str) -> IResult<&str, Expr> {
    preceded(
        multispace0,
        alt((
            map(preceded(char('-'), cut(unary)), |operand| {
                Expr::Negate(Box::new(operand))
            }),
            preceded(char('+'), cut(unary)),
            power,
        )),
    )
    .parse(input)
}

fn power(input: &str) -> IResult<&str, Expr> {
    let (input, base) = primary(input)?;
    let operator = preceded(multispace0, alt((tag("**"), tag("^"))));
    let (input, exponent) = opt(preceded(operator, cut(unary))).parse(input)?;
    Ok(match exponent {
        Some(exponent) => (
            input,
            Expr::Binary(Op::Pow, Box::new(base), Box::new(exponent)),
        ),
        None => (input, base),
    })
}

fn primary(input: &str) -> IResult<&str, Expr> {
    preceded(
        multispace0,
        alt((
            map(unsigned_number, Expr::Number),
            call_or_name,
            grouped('(', ')'),
            grouped('{', '}'),
            grouped('\'', '\''),
            grouped('"', '"'),
        )),
    )
    .parse(input)
}

/// An expression between two delimiters: parentheses, braces or quotes all group alike.
fn grouped<'a>(
    open: char,
    close: char,
) -> impl Parser<&'a str, Output = Expr, Error = nom::error::Error<&'a str>> {
    preceded(
        char(open),
        cut(terminated(sum, preceded(multispace0, char(close)))),
    )
}

fn call_or_name(input: &str) -> IResult<&str, Expr> {
    let (input, name) = identifier(input)?;
    let name = name.to_ascii_lowercase();
    let arguments = preceded(
        preceded(multispace0, char('(')),
        cut(terminated(
            separated_list0(preceded(multispace0, char(',')), sum),
            preceded(multispace0, char(')')),
        )),
    );
    let (input, arguments) = opt(arguments).parse(input)?;
    Ok(match arguments {
        Some(arguments) => (input, Expr::Call(name, arguments)),
        None => (input, Expr::Name(name)),
    })
}

fn identifier(input: &str) -> IResult<&str, &str> {
    let (rest, _) = (
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    )
        .parse(input)?;
    Ok((rest, &input[..input.len() - rest.len()]))
}

/// The tree of a whole expression, with its functions known and their arguments counted.
fn parse(text: &str) -> Result<Expr> {
    if text.trim().is_empty() {
        bail!("empty expression");
    }
    check_balance(text)?;
    let rest = match sum(text) {
        Ok((rest, tree)) => {
            let rest = rest.trim_start();
            if rest.is_empty() {
                check_calls(&tree, text)?;
                return Ok(tree);
            }
            let at = text.len() - rest.len() + 1;
            bail!("trailing text `{rest}` (character {at}) in `{text}`");
        }
        Err(nom::Err::Error(error) | nom::Err::Failure(error)) => error.input,
        Err(nom::Err::Incomplete(_)) => "",
    };
    let at = text.len() - rest.len();
    let bare = |part: &str| {
        part.chars()
            .all(|c| c.is_whitespace() || "{}'\"()".contains(c))
    };
    if bare(&text[..at]) && bare(&text[at..]) {
        bail!("empty expression `{text}`");
    }
    if rest.trim().is_empty() {
        bail!("expression `{text}` ends early");
    }
    bail!("cannot read `{rest}` (character {}) in `{text}`", at + 1)
}

/// Braces and parentheses must pair up, and quotes come in pairs, before the parser is asked.
fn check_balance(text: &str) -> Result<()> {
    let mut open: Vec<(char, usize)> = Vec::new();
    for (at, c) in text.char_indices() {
        let column = at + 1;
        match c {
            '(' | '{' => open.push((c, column)),
            ')' | '}' => {
                let wanted = if c == ')' { '(' } else { '{' };
                match open.pop() {
                    Some((opener, _)) if opener == wanted => {}
                    Some((opener, from)) => bail!(
                        "unbalanced {}: `{c}` at character {column} closes `{opener}` from character {from} in `{text}`",
                        kind(c)
                    ),
                    None => bail!(
                        "unbalanced {}: `{c}` at character {column} closes nothing in `{text}`",
                        kind(c)
                    ),
                }
            }
            _ => {}
        }
    }
    if let Some((opener, from)) = open.pop() {
        bail!(
            "unbalanced {}: `{opener}` at character {from} is not closed in `{text}`",
            kind(opener)
        );
    }
    for quote in ['\'', '"'] {
        if text.matches(quote).count() % 2 != 0 {
            bail!("unbalanced quote: an odd number of `{quote}` in `{text}`");
        }
    }
    Ok(())
}

fn kind(bracket: char) -> &'static str {
    if matches!(bracket, '(' | ')') {
        "parenthesis"
    } else {
        "brace"
    }
}

// FUNCTIONS

/// Every function read, with its argument count. The kit's files use all but pow, ln, log10, aunif
/// and unif; cosh occurs only in the libs.ref varactor models that the corners include.
const FUNCTIONS: &[(&str, usize)] = &[
    ("sqrt", 1),
    ("exp", 1),
    ("log", 1),
    ("ln", 1),
    ("log10", 1),
    ("pow", 2),
    ("pwr", 2),
    ("min", 2),
    ("max", 2),
    ("abs", 1),
    ("tanh", 1),
    ("cosh", 1),
    ("floor", 1),
    ("agauss", 3),
    ("gauss", 3),
    ("aunif", 2),
    ("unif", 2),
];

fn check_calls(tree: &Expr, text: &str) -> Result<()> {
    match tree {
        Expr::Number(_) | Expr::Name(_) => Ok(()),
        Expr::Negate(operand) => check_calls(operand, text),
        Expr::Binary(_, left, right) => {
            check_calls(left, text)?;
            check_calls(right, text)
        }
        Expr::Call(name, arguments) => {
            let Some(&(_, wanted)) = FUNCTIONS.iter().find(|(known, _)| known == name) else {
                bail!("unknown function `{name}` in `{text}`");
            };
            if arguments.len() != wanted {
                bail!(
                    "function `{name}` takes {wanted} argument{}, not {}, in `{text}`",
                    if wanted == 1 { "" } else { "s" },
                    arguments.len()
                );
            }
            arguments
                .iter()
                .try_for_each(|argument| check_calls(argument, text))
        }
    }
}

/// One function of arguments whose count `check_calls` has checked.
fn apply(name: &str, a: &[f64], variate: f64) -> Result<f64> {
    Ok(match name {
        "sqrt" => a[0].sqrt(),
        "exp" => a[0].exp(),
        // Both are the natural logarithm in ngspice.
        "log" | "ln" => a[0].ln(),
        "log10" => a[0].log10(),
        // numparam's pow is C's pow, and its pwr the power of the magnitude (xpressn.c).
        "pow" => a[0].powf(a[1]),
        "pwr" => a[0].abs().powf(a[1]),
        "min" => a[0].min(a[1]),
        "max" => a[0].max(a[1]),
        "abs" => a[0].abs(),
        "tanh" => a[0].tanh(),
        "cosh" => a[0].cosh(),
        "floor" => a[0].floor(),
        // The reader asks for the nominal card, so a distribution gives its mean unless a variate is set.
        "agauss" | "gauss" if variate == 0.0 => a[0],
        "agauss" | "gauss" if a[2] == 0.0 => bail!("`{name}` with a sigma of 0"),
        "agauss" => a[0] + variate * a[1] / a[2],
        "gauss" => a[0] * (1.0 + variate * a[1] / a[2]),
        "aunif" | "unif" => a[0],
        _ => bail!("unknown function `{name}`"),
    })
}

// EVALUATION

/// Evaluates an expression, with braces or single quotes around it or not; identifiers are
/// looked up case-insensitively (the closure receives them lowercased). An unknown name, an
/// unknown function, a wrong argument count, an unbalanced brace or parenthesis, trailing text,
/// a division by zero or a non-finite result is an error, never a zero.
#[cfg(test)]
pub fn evaluate(text: &str, lookup: &dyn Fn(&str) -> Option<f64>) -> Result<f64> {
    evaluate_with(text, lookup, 0.0)
}

/// `evaluate` with the normal variate of every AGAUSS and GAUSS set: agauss(n, a, s) is
/// n + variate * a / s and gauss(n, r, s) is n * (1 + variate * r / s). Variate 0 is the nominal
/// card; the mismatch table reads `delvto` at variate 1. AUNIF and UNIF stay at their nominal.
pub fn evaluate_with(
    text: &str,
    lookup: &dyn Fn(&str) -> Option<f64>,
    variate: f64,
) -> Result<f64> {
    let tree = parse(text)?;
    match value_of(&tree, lookup, variate) {
        Ok(value) => Ok(value),
        Err(error) => bail!("{error} in `{text}`"),
    }
}

fn value_of(tree: &Expr, lookup: &dyn Fn(&str) -> Option<f64>, variate: f64) -> Result<f64> {
    let value = match tree {
        Expr::Number(value) => {
            if !value.is_finite() {
                bail!("a number out of range");
            }
            *value
        }
        Expr::Name(name) => match lookup(name) {
            Some(value) if value.is_finite() => value,
            Some(value) => bail!("parameter `{name}` is {value}"),
            None => bail!("unknown parameter `{name}`"),
        },
        Expr::Negate(operand) => -value_of(operand, lookup, variate)?,
        Expr::Binary(op, left, right) => {
            let a = value_of(left, lookup, variate)?;
            let b = value_of(right, lookup, variate)?;
            let result = match op {
                Op::Add => a + b,
                Op::Sub => a - b,
                Op::Mul => a * b,
                Op::Div if b == 0.0 => bail!("division by zero: {a} / {b}"),
                Op::Div => a / b,
                // numparam's power is that of the magnitude (xpressn.c), as pwr.
                Op::Pow => a.abs().powf(b),
            };
            if !result.is_finite() {
                bail!("{a} {} {b} is {result}", op.symbol());
            }
            result
        }
        Expr::Call(name, arguments) => {
            let values = arguments
                .iter()
                .map(|argument| value_of(argument, lookup, variate))
                .collect::<Result<Vec<f64>>>()?;
            let result = apply(name, &values, variate)?;
            if !result.is_finite() {
                let shown: Vec<String> = values.iter().map(f64::to_string).collect();
                bail!("{name}({}) is {result}", shown.join(", "));
            }
            result
        }
    };
    Ok(value)
}

/// The identifiers an expression uses (lowercased, in order of first use), so a reader can
/// resolve parameters that depend on others. Function names are not among them; an unknown
/// function or a wrong argument count is an error here too.
#[cfg(test)]
pub fn names(text: &str) -> Result<Vec<String>> {
    let tree = parse(text)?;
    let mut found = Vec::new();
    collect_names(&tree, &mut found);
    Ok(found)
}

#[cfg(test)]
fn collect_names(tree: &Expr, found: &mut Vec<String>) {
    match tree {
        Expr::Number(_) => {}
        Expr::Name(name) => {
            if !found.contains(name) {
                found.push(name.clone());
            }
        }
        Expr::Negate(operand) => collect_names(operand, found),
        Expr::Binary(_, left, right) => {
            collect_names(left, found);
            collect_names(right, found);
        }
        Expr::Call(_, arguments) => {
            for argument in arguments {
                collect_names(argument, found);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::HashMap;

    /// A lookup over lowercase names only, so a name found proves it was lowercased.
    fn table(pairs: &[(&str, f64)]) -> HashMap<String, f64> {
        pairs
            .iter()
            .map(|&(name, value)| (name.to_string(), value))
            .collect()
    }

    fn eval_in(text: &str, values: &HashMap<String, f64>) -> Result<f64> {
        evaluate(text, &|name| values.get(name).copied())
    }

    fn eval(text: &str) -> f64 {
        evaluate(text, &|_| None).unwrap_or_else(|error| panic!("{text}: {error:#}"))
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs().max(1e-300)
    }

    fn error(text: &str) -> String {
        match evaluate(text, &|name| (name == "w").then_some(1.0)) {
            Ok(value) => panic!("{text} gave {value}, not an error"),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn numbers_and_suffixes() {
        assert_eq!(number("1.5u"), Some(1.5e-6));
        assert_eq!(number("2meg"), Some(2e6));
        assert_eq!(number("2MEG"), Some(2e6));
        assert_eq!(number("2Meg"), Some(2e6));
        assert_eq!(number("2m"), Some(2e-3)); // m is milli, not mega
        assert_eq!(number("2M"), Some(2e-3));
        assert_eq!(number("1t"), Some(1e12));
        assert_eq!(number("1g"), Some(1e9));
        assert_eq!(number("3k"), Some(3e3));
        assert_eq!(number("4n"), Some(4e-9));
        assert_eq!(number("5p"), Some(5e-12));
        assert_eq!(number("6f"), Some(6e-15));
        assert_eq!(number("10pF"), Some(1e-11)); // F after the suffix is ignored
        assert_eq!(number("0.5um"), Some(5e-7));
        assert_eq!(number("1e-3u"), Some(1e-9)); // 1e-3 * 1e-6
        assert!(close(number("1mil").unwrap(), 25.4e-6));
        assert!(close(number("2MIL").unwrap(), 50.8e-6));
        assert_eq!(number("5V"), Some(5.0)); // a unit with no suffix
        assert_eq!(
            number("9.999999999999999E22"),
            "9.999999999999999e22".parse().ok()
        );
        assert_eq!(
            number("-7.586635699999999E-10"),
            Some(-7.586635699999999e-10)
        );
        assert_eq!(number(".00e-9"), Some(0.0));
        assert_eq!(number("+3"), Some(3.0));
        assert_eq!(number("1."), Some(1.0));
        assert_eq!(number(" 42 "), Some(42.0));
        assert_eq!(number("1E+3"), Some(1000.0));
        // Digits up to the end of the text, where nom 8.0.0's `recognize` would cut them short.
        assert_eq!(number("0.5"), Some(0.5));
        assert_eq!(number("-0.000036750700280112"), Some(-0.000036750700280112));
        assert_eq!(number("12.75e-3"), Some(12.75e-3));
        for bad in [
            "", "-", "u", "e3", "1.5x3", "1 2", "1e999", "{1}", "w", "--1",
        ] {
            assert_eq!(number(bad), None, "{bad}");
        }
    }

    #[test]
    fn numbers_in_expressions_take_suffixes() {
        assert_eq!(eval("1.5u"), 1.5e-6);
        assert_eq!(eval("1+2.5"), 3.5);
        assert_eq!(eval("0.25"), 0.25);
        let values = table(&[("width", 2.0)]);
        assert_eq!(eval_in("1+width", &values).unwrap(), 3.0); // a name up to the end
        assert!(close(eval("2meg + 2m"), 2e6 + 2e-3));
        assert!(close(eval("{(0.172f*2)}"), 0.344e-15));
        assert!(close(eval("'100.001n'"), 100.001e-9));
    }

    #[test]
    fn precedence_and_associativity() {
        assert_eq!(eval("1+2*3"), 7.0);
        assert_eq!(eval("(1+2)*3"), 9.0);
        assert_eq!(eval("8/4/2"), 1.0); // (8/4)/2
        assert_eq!(eval("2-3-4"), -5.0); // (2-3)-4
        assert_eq!(eval("2*3/4"), 1.5);
        assert_eq!(eval("2**3**2"), 512.0); // 2**(3**2)
        assert_eq!(eval("2^3^2"), 512.0);
        assert_eq!(eval("2 ** 3 ^ 2"), 512.0);
        assert_eq!(eval("2*3**2"), 18.0);
        assert_eq!(eval("36/3**2"), 4.0);
        assert_eq!(eval(" 1 + 2 * ( 3 - 1 ) "), 5.0);
    }

    #[test]
    fn unary_minus_and_power() {
        assert_eq!(eval("-2**2"), -4.0); // -(2**2), as ngspice
        assert_eq!(eval("-2^2+1"), -3.0);
        assert_eq!(eval("(-2)**2"), 4.0);
        assert_eq!(eval("2**-1"), 0.5);
        assert_eq!(eval("2*-3"), -6.0);
        assert_eq!(eval("- -3"), 3.0);
        assert_eq!(eval("+4"), 4.0);
        assert_eq!(eval("'-1*-2.071'"), 2.071); // as in the cap_var models
        // numparam's power is that of the magnitude: (-2)**3 is 8, not -8.
        assert_eq!(eval("(-2)**3"), 8.0);
        let values = table(&[("sw_func_rdn", 2.0)]);
        // 1/(2**2)
        assert_eq!(eval_in("{1/sw_func_rdn**2}", &values).unwrap(), 0.25);
    }

    #[test]
    fn functions() {
        assert_eq!(eval("sqrt(16)"), 4.0);
        assert_eq!(eval("SQRT(2.25)"), 1.5);
        assert_eq!(eval("exp(0)"), 1.0);
        assert!(close(eval("exp(1)"), std::f64::consts::E));
        assert!(close(eval("log(exp(2))"), 2.0)); // natural, as ngspice
        assert!(close(eval("ln(exp(-3))"), -3.0));
        assert_eq!(eval("log10(1000)"), 3.0);
        assert_eq!(eval("pow(2, 10)"), 1024.0);
        assert_eq!(eval("pow(-2, 3)"), -8.0); // C's pow
        assert_eq!(eval("pwr(-2, 3)"), 8.0); // |x|**y
        assert_eq!(eval("pwr(4, 0.5)"), 2.0);
        assert_eq!(eval("min(3, -1)"), -1.0);
        assert_eq!(eval("max(3, -1)"), 3.0);
        assert_eq!(eval("abs(-2.5)"), 2.5);
        assert_eq!(eval("tanh(0)"), 0.0);
        assert!(close(eval("tanh(1)"), 0.7615941559557649));
        assert_eq!(eval("cosh(0)"), 1.0);
        assert_eq!(eval("floor(2.7)"), 2.0);
        assert_eq!(eval("floor(-1.5)"), -2.0);
        assert_eq!(eval("max(floor(0.5+(1.05-0.33)/0.36),1)"), 2.0); // floor(2.5)
        assert_eq!(eval("sqrt (9)"), 3.0);
    }

    #[test]
    fn distributions_give_their_nominal() {
        assert_eq!(eval("agauss(5, 1, 3)"), 5.0);
        assert_eq!(eval("AGAUSS(0,1.0,1)"), 0.0);
        assert_eq!(eval("gauss(2, 0.1, 1)"), 2.0);
        assert_eq!(eval("aunif(7, 1)"), 7.0);
        assert_eq!(eval("unif(7, 0.1)"), 7.0);
        assert_eq!(eval("exp(agauss(0, 0.12, 1))"), 1.0);
    }

    #[test]
    fn variate_moves_agauss_and_gauss() {
        let none = |_: &str| None;
        assert_eq!(evaluate_with("agauss(0, 1.0, 1)", &none, 1.0).unwrap(), 1.0);
        assert!(close(
            evaluate_with("agauss(0, 3e-3, 3)", &none, 1.0).unwrap(),
            1e-3
        ));
        assert!(close(
            evaluate_with("agauss(1, 0.5, 2)", &none, -2.0).unwrap(),
            0.5
        ));
        // 2 * (1 + 0.1)
        assert!(close(
            evaluate_with("gauss(2, 0.1, 1)", &none, 1.0).unwrap(),
            2.2
        ));
        assert_eq!(evaluate_with("aunif(7, 1)", &none, 1.0).unwrap(), 7.0);
        assert_eq!(evaluate_with("agauss(0, 1.0, 1)", &none, 0.0).unwrap(), 0.0);
        let zero_sigma = evaluate_with("agauss(0, 1, 0)", &none, 1.0).unwrap_err();
        assert!(
            format!("{zero_sigma:#}").contains("sigma"),
            "{zero_sigma:#}"
        );
    }

    #[test]
    fn braces_and_quotes_nest() {
        assert_eq!(eval("{ {1+2} * '3' }"), 9.0);
        assert_eq!(eval("'{2}**{3}'"), 8.0);
        assert_eq!(eval("{'(1+1)'*{3}}"), 6.0);
        assert_eq!(eval("'2*'3+1''"), 8.0); // 2*(3+1)
        assert_eq!(eval("{{{4}}}"), 4.0);
        let values = table(&[("w", 1.0), ("sw_activecd", 0.01), ("nfom_dw", 0.02)]);
        // 11.33*12 - 8.75*10 = 135.96 - 87.5
        assert!(close(
            eval_in("'11.33 * (w+11) - 8.75*(w+9)'", &values).unwrap(),
            48.46
        ));
        // models_resistors.spice line 110: dw = {"-sw_activecd-nfom_dw/2"}; -0.01 - 0.01
        assert!(close(
            eval_in("{\"-sw_activecd-nfom_dw/2\"}", &values).unwrap(),
            -0.02
        ));
    }

    #[test]
    fn kit_lines_verbatim() {
        fn value(line: &str) -> &str {
            line.split_once('=').unwrap().1
        }
        // continuous/models_fet.spice, lines 2778 and 2792 (sky130_fd_pr__nfet_01v8_esd).
        const SWX_VTH: &str = "+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}";
        const DELVTO: &str = "+ delvto = {-0.027+swx_vth*2.6+(0.2*(-0.165/l+1))}";
        let mut values = table(&[
            ("sw_vth0_sky130_fd_pr__nfet_01v8", 0.01),
            ("sw_mm_vth0_sky130_fd_pr__nfet_01v8", 0.008),
            ("mismatch_factor", 1.0),
            ("mc_mm_switch", 1.0),
            ("l", 0.15),
            ("w", 0.6),
            ("mult", 1.0),
            ("sw_vth0_sky130_fd_pr__nfet_01v8_mc", 0.002),
        ]);
        // Nominal: 0.01 + 0.008*1*1*0/sqrt(0.09) + 0.002 = 0.012.
        let nominal = eval_in(value(SWX_VTH), &values).unwrap();
        assert!(close(nominal, 0.012), "{nominal}");
        // Variate 1: 0.01 + 0.008*1*1*1/0.3 + 0.002 = 0.012 + 0.026666... = 0.0386666...
        let lookup = |name: &str| values.get(name).copied();
        let shifted = evaluate_with(value(SWX_VTH), &lookup, 1.0).unwrap();
        assert!(close(shifted, 0.012 + 0.008 / 0.3), "{shifted}");
        // -0.027 + 0.012*2.6 + 0.2*(-0.165/0.15 + 1) = -0.027 + 0.0312 - 0.02 = -0.0158
        values.insert("swx_vth".into(), nominal);
        let delvto = eval_in(value(DELVTO), &values).unwrap();
        assert!(close(delvto, -0.0158), "{delvto}");

        // continuous/parameters_fet_tt.spice, line 21: a braced part and an unbraced one.
        const NW_RS: &str = ".param sw_nw_rs_mult = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.12,1))";
        let mut process = table(&[
            ("corner_factor", 1.0),
            ("process_mc_factor", 1.0),
            ("mc_pr_switch", 0.0),
        ]);
        // 1.0 + 1*0*exp(0) = 1
        assert_eq!(eval_in(value(NW_RS), &process).unwrap(), 1.0);
        process.insert("mc_pr_switch".into(), 1.0);
        // 1.0 + 1*1*exp(0) = 2: the mean of AGAUSS is 0, so EXP of it is 1
        assert_eq!(eval_in(value(NW_RS), &process).unwrap(), 2.0);

        // continuous/parameters_cap_high.spice, line 20: 2e-15 + 1*2.3e-16 + 1*1*gauss(0,...) = 2.23e-15
        const MIM: &str = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027000000000000003,1)";
        assert!(close(eval_in(value(MIM), &process).unwrap(), 2.23e-15));
        assert_eq!(
            names(value(MIM)).unwrap(),
            ["corner_factor", "process_mc_factor", "mc_pr_switch"]
        );
    }

    #[test]
    fn lookup_is_case_insensitive() {
        let values = table(&[("w", 2.0), ("l", 3.0), ("mult", 4.0)]);
        assert_eq!(eval_in("W*l + Mult", &values).unwrap(), 10.0);
        assert_eq!(eval_in("{w*L + MULT}", &values).unwrap(), 10.0);
        let seen = std::cell::RefCell::new(Vec::new());
        let lookup = |name: &str| {
            seen.borrow_mut().push(name.to_string());
            Some(1.0)
        };
        evaluate("MC_MM_SWITCH + Sw_X", &lookup).unwrap();
        assert_eq!(*seen.borrow(), ["mc_mm_switch", "sw_x"]);
    }

    #[test]
    fn names_in_order_of_first_use() {
        assert_eq!(
            names("{B*a + b/SQRT(c) + AGAUSS(0, d, 1)}").unwrap(),
            ["b", "a", "c", "d"]
        );
        assert_eq!(names("1.5u*2").unwrap(), Vec::<String>::new());
        assert_eq!(names("'sqrt(l*w*mult)'").unwrap(), ["l", "w", "mult"]);
    }

    #[test]
    fn unbalanced_brace() {
        let message = error("{1+2");
        assert!(message.contains("unbalanced brace"), "{message}");
        let message = error("1+2}");
        assert!(message.contains("unbalanced brace"), "{message}");
        let message = error("{(1+2})");
        assert!(message.contains("unbalanced brace"), "{message}");
    }

    #[test]
    fn unbalanced_parenthesis() {
        let message = error("(1+2");
        assert!(message.contains("unbalanced parenthesis"), "{message}");
        let message = error("sqrt(4))");
        assert!(message.contains("unbalanced parenthesis"), "{message}");
        let message = error("'1+2");
        assert!(message.contains("unbalanced quote"), "{message}");
    }

    #[test]
    fn unknown_function_is_named() {
        let message = error("2*foo(1)");
        assert!(message.contains("unknown function `foo`"), "{message}");
        let message = error("abs(v(g,s))");
        assert!(message.contains("unknown function `v`"), "{message}");
    }

    #[test]
    fn unknown_parameter_is_named() {
        let message = error("w + Width");
        assert!(message.contains("unknown parameter `width`"), "{message}");
    }

    #[test]
    fn wrong_argument_count() {
        for text in [
            "sqrt(1, 2)",
            "agauss(0, 1)",
            "min(1)",
            "exp()",
            "unif(1,2,3)",
        ] {
            let message = error(text);
            assert!(message.contains("argument"), "{text}: {message}");
        }
    }

    #[test]
    fn empty_expression() {
        for text in ["", "   ", "{}", "''", "{ ' ' }", "()"] {
            let message = error(text);
            assert!(message.contains("empty expression"), "{text}: {message}");
        }
    }

    #[test]
    fn trailing_garbage() {
        let message = error("1+2 foo");
        assert!(message.contains("trailing text `foo`"), "{message}");
        let message = error("{1}x");
        assert!(message.contains("trailing text `x`"), "{message}");
        let message = error("2 3");
        assert!(message.contains("trailing text `3`"), "{message}");
        let message = error("1 + * 2");
        assert!(message.contains("cannot read `* 2`"), "{message}");
        let message = error("1+");
        assert!(message.contains("ends early"), "{message}");
        let message = error("2 # 3");
        assert!(message.contains("trailing text `# 3`"), "{message}");
    }

    #[test]
    fn division_by_zero() {
        let message = error("1/0");
        assert!(message.contains("division by zero"), "{message}");
        let message = error("{0.14/(w-1)}");
        assert!(message.contains("division by zero"), "{message}");
    }

    #[test]
    fn non_finite_results() {
        let message = error("sqrt(-1)");
        assert!(message.contains("sqrt(-1) is NaN"), "{message}");
        let message = error("log(0)");
        assert!(message.contains("log(0) is -inf"), "{message}");
        let message = error("10**400");
        assert!(message.contains("inf"), "{message}");
        let message = error("1e999*0");
        assert!(message.contains("out of range"), "{message}");
        let nan = evaluate("x", &|_| Some(f64::NAN)).unwrap_err();
        assert!(format!("{nan:#}").contains("`x` is NaN"), "{nan:#}");
    }

    #[test]
    fn names_of_garbled_expressions_fail() {
        for text in ["1 + * 2", "{a+b", "a b", "a+(b", "", "f(a)", "sqrt(a, b)"] {
            assert!(names(text).is_err(), "{text}");
        }
    }
}
