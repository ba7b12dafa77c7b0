use anyhow::{Result, bail};

/// A logic function of `inputs`, one output bit per input vector.
/// Bit i of a vector index is the level of `inputs[i]`.
#[derive(Debug, Clone, PartialEq)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub outputs: Vec<bool>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// Levels of the other inputs while one input switches.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct SideState {
    pub levels: Vec<(String, bool)>,
}

impl SideState {
    pub fn label(&self) -> String {
        if self.levels.is_empty() {
            return "none".to_string();
        }
        self.levels
            .iter()
            .map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") })
            .collect::<Vec<_>>()
            .join("&")
    }
}

impl TruthTable {
    pub fn new(inputs: Vec<String>, outputs: Vec<bool>) -> Result<TruthTable> {
        if outputs.len() != 1usize << inputs.len() {
            bail!("truth table of {} inputs needs {} rows, has {}", inputs.len(), 1usize << inputs.len(), outputs.len());
        }
        Ok(TruthTable { inputs, outputs })
    }

    fn index_of(&self, pin: &str) -> Result<usize> {
        match self.inputs.iter().position(|name| name == pin) {
            Some(index) => Ok(index),
            None => bail!("pin {pin} is not an input of the function"),
        }
    }

    /// Side states under which `pin` switches the output, with the sense in each.
    pub fn sensitizing(&self, pin: &str) -> Result<Vec<(SideState, Sense)>> {
        let bit = self.index_of(pin)?;
        let mut states = Vec::new();
        for vector in 0..self.outputs.len() {
            if vector & (1 << bit) != 0 {
                continue;
            }
            let low = self.outputs[vector];
            let high = self.outputs[vector | (1 << bit)];
            if low == high {
                continue;
            }
            let levels = self
                .inputs
                .iter()
                .enumerate()
                .filter(|(index, _)| *index != bit)
                .map(|(index, name)| (name.clone(), vector & (1 << index) != 0))
                .collect();
            let sense = if high { Sense::Positive } else { Sense::Negative };
            states.push((SideState { levels }, sense));
        }
        Ok(states)
    }

    #[cfg(test)]
    pub fn sense(&self, pin: &str) -> Result<Sense> {
        let states = self.sensitizing(pin)?;
        if states.is_empty() {
            bail!("the output does not depend on {pin}");
        }
        let first = states[0].1;
        Ok(if states.iter().all(|(_, sense)| *sense == first) { first } else { Sense::NonUnate })
    }

    /// Sum of products over prime implicants (Quine-McCluskey with a greedy cover).
    pub fn sum_of_products(&self) -> Result<String> {
        let width = self.inputs.len();
        let ones: Vec<usize> = (0..self.outputs.len()).filter(|&v| self.outputs[v]).collect();
        if ones.is_empty() {
            bail!("the output is constant 0");
        }
        if ones.len() == self.outputs.len() {
            bail!("the output is constant 1");
        }

        // implicants as (value, mask of don't-care bits)
        let mut current: Vec<(usize, usize)> = ones.iter().map(|&v| (v, 0)).collect();
        let mut primes: Vec<(usize, usize)> = Vec::new();
        while !current.is_empty() {
            let mut merged = vec![false; current.len()];
            let mut next: Vec<(usize, usize)> = Vec::new();
            for a in 0..current.len() {
                for b in a + 1..current.len() {
                    let (va, ma) = current[a];
                    let (vb, mb) = current[b];
                    if ma != mb {
                        continue;
                    }
                    let diff = va ^ vb;
                    if diff.count_ones() == 1 {
                        merged[a] = true;
                        merged[b] = true;
                        let term = (va & !diff, ma | diff);
                        if !next.contains(&term) {
                            next.push(term);
                        }
                    }
                }
            }
            for (index, term) in current.iter().enumerate() {
                if !merged[index] && !primes.contains(term) {
                    primes.push(*term);
                }
            }
            current = next;
        }

        let covers = |term: &(usize, usize), vector: usize| (vector & !term.1) == term.0;
        let mut uncovered: Vec<usize> = ones.clone();
        let mut chosen: Vec<(usize, usize)> = Vec::new();
        while !uncovered.is_empty() {
            let best = primes
                .iter()
                .max_by_key(|term| {
                    let count = uncovered.iter().filter(|&&v| covers(term, v)).count();
                    (count, term.1.count_ones(), std::cmp::Reverse(term.0))
                })
                .copied()
                .expect("every minterm has a prime implicant");
            uncovered.retain(|&v| !covers(&best, v));
            chosen.push(best);
        }
        chosen.sort_by_key(|&(value, mask)| (mask.count_ones(), value));

        let terms: Vec<String> = chosen
            .iter()
            .map(|&(value, mask)| {
                let literals: Vec<String> = (0..width)
                    .filter(|bit| mask & (1 << bit) == 0)
                    .map(|bit| {
                        let name = &self.inputs[bit];
                        if value & (1 << bit) != 0 { name.clone() } else { format!("!{name}") }
                    })
                    .collect();
                format!("({})", literals.join("&"))
            })
            .collect();
        Ok(terms.join(" | "))
    }

    /// Evaluates a sum of products written by `sum_of_products`.
    #[cfg(test)]
    pub fn evaluate_sop(sop: &str, inputs: &[String], vector: usize) -> Result<bool> {
        let mut any = false;
        for term in sop.split('|') {
            let term = term.trim().trim_start_matches('(').trim_end_matches(')');
            let mut all = true;
            for literal in term.split('&') {
                let literal = literal.trim();
                let (name, want) = match literal.strip_prefix('!') {
                    Some(name) => (name, false),
                    None => (literal, true),
                };
                let Some(bit) = inputs.iter().position(|pin| pin == name) else { bail!("unknown pin {name}") };
                if (vector & (1 << bit) != 0) != want {
                    all = false;
                }
            }
            any |= all;
        }
        Ok(any)
    }
}

// EXPRESSIONS

enum Expr {
    Pin(usize),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    fn value(&self, vector: usize) -> bool {
        match self {
            Expr::Pin(bit) => vector & (1 << bit) != 0,
            Expr::Not(inner) => !inner.value(vector),
            Expr::And(left, right) => left.value(vector) && right.value(vector),
            Expr::Or(left, right) => left.value(vector) || right.value(vector),
        }
    }
}

struct ExprParser<'a> {
    tokens: Vec<String>,
    at: usize,
    inputs: &'a [String],
}

impl ExprParser<'_> {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(String::as_str)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some("|") {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some("&") {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        match self.peek() {
            Some("!") => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some("(") => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    bail!("a parenthesis is not closed");
                }
                self.at += 1;
                Ok(inner)
            }
            Some(name) if name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => {
                let Some(bit) = self.inputs.iter().position(|pin| pin == name) else {
                    bail!("{name} is not one of the pins {}", self.inputs.join(", "))
                };
                self.at += 1;
                Ok(Expr::Pin(bit))
            }
            Some(other) => bail!("unexpected {other}"),
            None => bail!("the expression ends early"),
        }
    }
}

/// Truth table of a Boolean expression in `!`, `&`, `|` and parentheses over `inputs`.
pub fn truth_of(expression: &str, inputs: &[String]) -> Result<TruthTable> {
    let mut tokens = Vec::new();
    let mut name = String::new();
    for c in expression.chars() {
        if c.is_ascii_alphanumeric() || c == '_' {
            name.push(c);
            continue;
        }
        if !name.is_empty() {
            tokens.push(std::mem::take(&mut name));
        }
        match c {
            '!' | '&' | '|' | '(' | ')' => tokens.push(c.to_string()),
            c if c.is_whitespace() => {}
            other => bail!("expression {expression}: character {other} is not read"),
        }
    }
    if !name.is_empty() {
        tokens.push(name);
    }
    let mut parser = ExprParser { tokens, at: 0, inputs };
    let expr = parser.or().map_err(|error| anyhow::anyhow!("expression {expression}: {error}"))?;
    if parser.at != parser.tokens.len() {
        bail!("expression {expression}: {} follows a whole expression", parser.tokens[parser.at]);
    }
    TruthTable::new(inputs.to_vec(), (0..1usize << inputs.len()).map(|vector| expr.value(vector)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn table_of(inputs: &[&str], f: impl Fn(&dyn Fn(&str) -> bool) -> bool) -> TruthTable {
        table(inputs, f)
    }

    fn table(inputs: &[&str], f: impl Fn(&dyn Fn(&str) -> bool) -> bool) -> TruthTable {
        let inputs = pins(inputs);
        let outputs = (0..1usize << inputs.len())
            .map(|v| {
                let level = |name: &str| v & (1 << inputs.iter().position(|p| p == name).unwrap()) != 0;
                f(&level)
            })
            .collect();
        TruthTable::new(inputs, outputs).unwrap()
    }

    fn a221oi() -> TruthTable {
        table(&["A1", "A2", "B1", "B2", "C1"], |x| !((x("A1") && x("A2")) || (x("B1") && x("B2")) || x("C1")))
    }

    #[test]
    fn inverter() {
        let inv = table(&["A"], |x| !x("A"));
        assert_eq!(inv.sum_of_products().unwrap(), "(!A)");
        assert_eq!(inv.sense("A").unwrap(), Sense::Negative);
    }

    #[test]
    fn a221oi_has_21_side_states() {
        let cell = a221oi();
        let total: usize = ["A1", "A2", "B1", "B2", "C1"].iter().map(|p| cell.sensitizing(p).unwrap().len()).sum();
        assert_eq!(total, 21);
        assert_eq!(cell.sensitizing("C1").unwrap().len(), 9);
        assert_eq!(cell.sense("B2").unwrap(), Sense::Negative);
    }

    #[test]
    fn sum_of_products_is_the_function() {
        let cell = a221oi();
        let sop = cell.sum_of_products().unwrap();
        for vector in 0..32 {
            assert_eq!(TruthTable::evaluate_sop(&sop, &cell.inputs, vector).unwrap(), cell.outputs[vector]);
        }
        assert_eq!(sop.matches('|').count(), 3, "{sop}");
    }

    #[test]
    fn non_unate_input() {
        let mux = table(&["A0", "A1", "S"], |x| if x("S") { !x("A1") } else { !x("A0") });
        assert_eq!(mux.sense("S").unwrap(), Sense::NonUnate);
        assert_eq!(mux.sense("A0").unwrap(), Sense::Negative);
        let xor = table(&["A", "B"], |x| x("A") ^ x("B"));
        assert_eq!(xor.sense("A").unwrap(), Sense::NonUnate);
    }

    #[test]
    fn constant_or_unused_fails() {
        assert!(table(&["A"], |_| true).sum_of_products().is_err());
        assert!(table(&["A"], |_| false).sum_of_products().is_err());
        let buf = table(&["A", "B"], |x| x("A"));
        assert!(buf.sense("B").is_err());
        assert!(buf.sense("C").is_err());
    }

    #[test]
    fn wrong_row_count_fails() {
        assert!(TruthTable::new(pins(&["A", "B"]), vec![true, false, true]).is_err());
    }

    #[test]
    fn scan_flip_flop_next_state() {
        let inputs = pins(&["D", "SCD", "SCE"]);
        let table = truth_of("(D&!SCE)|(SCD&SCE)", &inputs).unwrap();
        let expected = table_of(&["D", "SCD", "SCE"], |x| if x("SCE") { x("SCD") } else { x("D") });
        assert_eq!(table, expected);
        assert_eq!(table.sensitizing("SCE").unwrap().len(), 2);
        assert_eq!(table.sense("SCE").unwrap(), Sense::NonUnate);
    }

    #[test]
    fn and_binds_tighter_than_or() {
        let inputs = pins(&["A", "B", "C"]);
        let table = truth_of("A | B & !C", &inputs).unwrap();
        assert_eq!(table, table_of(&["A", "B", "C"], |x| x("A") || (x("B") && !x("C"))));
        let grouped = truth_of("(A | B) & !C", &inputs).unwrap();
        assert_eq!(grouped, table_of(&["A", "B", "C"], |x| (x("A") || x("B")) && !x("C")));
    }

    #[test]
    fn garbled_expressions_fail() {
        let inputs = pins(&["D", "SCE"]);
        for text in ["", "D &", "(D & SCE", "D SCE", "D & X", "D ^ SCE", ")D", "!"] {
            assert!(truth_of(text, &inputs).is_err(), "{text}");
        }
    }
}
