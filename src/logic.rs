use std::collections::BTreeMap;

use anyhow::{bail, Result};

/// A Liberty boolean expression, as written in `function`, `three_state` and `when`.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

pub type State = BTreeMap<String, bool>;

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens: &tokens, position: 0, text };
        let expr = parser.or()?;
        if parser.position != tokens.len() {
            bail!("function {text:?}: unexpected {:?}", tokens[parser.position]);
        }
        Ok(expr)
    }

    pub fn eval(&self, state: &State) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => match state.get(name) {
                Some(value) => *value,
                None => bail!("pin {name} has no level"),
            },
            Expr::Not(inner) => !inner.eval(state)?,
            Expr::And(left, right) => left.eval(state)? & right.eval(state)?,
            Expr::Or(left, right) => left.eval(state)? | right.eval(state)?,
            Expr::Xor(left, right) => left.eval(state)? ^ right.eval(state)?,
        })
    }

    pub fn pins(&self) -> Vec<String> {
        let mut pins = Vec::new();
        self.collect(&mut pins);
        pins.sort();
        pins.dedup();
        pins
    }

    fn collect(&self, pins: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => pins.push(name.clone()),
            Expr::Not(inner) => inner.collect(pins),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(pins);
                right.collect(pins);
            }
        }
    }
}

/// Every assignment of the given pins, in binary order with the first pin as the top bit.
pub fn states(pins: &[String]) -> Vec<State> {
    (0..1usize << pins.len())
        .map(|code| {
            pins.iter()
                .enumerate()
                .map(|(bit, pin)| (pin.clone(), code >> (pins.len() - 1 - bit) & 1 == 1))
                .collect()
        })
        .collect()
}

/// The side states of `pin` under which the output follows it, with the sense in each.
pub fn sensitising_states(function: &Expr, inputs: &[String], pin: &str) -> Result<Vec<(State, Sense)>> {
    let sides: Vec<String> = inputs.iter().filter(|name| *name != pin).cloned().collect();
    let mut found = Vec::new();
    for side in states(&sides) {
        let mut low = side.clone();
        low.insert(pin.to_string(), false);
        let mut high = side.clone();
        high.insert(pin.to_string(), true);
        let (at_low, at_high) = (function.eval(&low)?, function.eval(&high)?);
        if at_low != at_high {
            let sense = if at_high { Sense::PositiveUnate } else { Sense::NegativeUnate };
            found.push((side, sense));
        }
    }
    Ok(found)
}

/// The arc's sense over all its sensitising states.
pub fn sense(function: &Expr, inputs: &[String], pin: &str) -> Result<Sense> {
    let found = sensitising_states(function, inputs, pin)?;
    if found.is_empty() {
        bail!("the output does not depend on pin {pin}");
    }
    let first = found[0].1;
    Ok(if found.iter().all(|(_, sense)| *sense == first) { first } else { Sense::NonUnate })
}

/// The two timing arcs from a pin that switches a three-state output on and off.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct ThreeStateEdges {
    /// Whether the disabling edge is a rising one; the enabling edge is the other.
    pub disable_rises: bool,
}

impl ThreeStateEdges {
    /// `three_state_disable` times the edge that makes the expression true.
    pub fn disable_sense(self) -> Sense {
        if self.disable_rises { Sense::PositiveUnate } else { Sense::NegativeUnate }
    }

    pub fn enable_sense(self) -> Sense {
        if self.disable_rises { Sense::NegativeUnate } else { Sense::PositiveUnate }
    }
}

/// The enable and disable edges of `pin` in a side state, from the `three_state` expression
/// (true while the output is off), never from the function, which need not name the pin. None
/// where the pin does not switch the driver in that state.
pub fn three_state_edges(three_state: &Expr, pin: &str, side: &State) -> Result<Option<ThreeStateEdges>> {
    if side.contains_key(pin) {
        bail!("the side state {side:?} names the switched pin {pin}");
    }
    let level = |high: bool| {
        let mut levels = side.clone();
        levels.insert(pin.to_string(), high);
        three_state.eval(&levels)
    };
    let (off_low, off_high) = (level(false)?, level(true)?);
    Ok((off_low != off_high).then_some(ThreeStateEdges { disable_rises: off_high }))
}

/// A `when` string for a side state, such as "!B&C".
pub fn when_string(state: &State) -> String {
    state
        .iter()
        .map(|(pin, level)| if *level { pin.clone() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// A `when` string that holds in exactly the given side states of `sides` and in no other,
/// as a sum of the fewest products a greedy cover of prime implicants finds ("A2&!B1|A2&!B2").
pub fn when_cover(states: &[State], sides: &[String]) -> Result<String> {
    if states.is_empty() {
        bail!("a when string needs at least one side state");
    }
    if sides.is_empty() || sides.len() > 8 {
        bail!("a when string over {} side pins is not built", sides.len());
    }
    let code = |state: &State| -> Result<usize> {
        if state.len() != sides.len() {
            bail!("side state {state:?} does not cover the side pins {sides:?}");
        }
        let mut code = 0;
        for pin in sides {
            let Some(level) = state.get(pin) else { bail!("side state {state:?} has no level for {pin}") };
            code = code << 1 | usize::from(*level);
        }
        Ok(code)
    };
    let width = sides.len();
    let mut on = vec![false; 1 << width];
    for state in states {
        on[code(state)?] = true;
    }

    // a cube is a mask of the pins it names and their levels
    let minterms = |mask: usize, levels: usize| (0..1usize << width).filter(move |term| term & mask == levels);
    let mut implicants = Vec::new();
    for mask in 0..1usize << width {
        for levels in 0..1usize << width {
            if levels & !mask != 0 {
                continue;
            }
            if minterms(mask, levels).all(|term| on[term]) {
                implicants.push((mask, levels));
            }
        }
    }
    let contains = |outer: (usize, usize), inner: (usize, usize)| outer.0 & inner.0 == outer.0 && inner.1 & outer.0 == outer.1;
    let primes: Vec<(usize, usize)> =
        implicants.iter().copied().filter(|&cube| !implicants.iter().any(|&other| other != cube && contains(other, cube))).collect();

    let mut uncovered: Vec<usize> = (0..1usize << width).filter(|&term| on[term]).collect();
    let mut chosen = Vec::new();
    while !uncovered.is_empty() {
        let best = primes
            .iter()
            .copied()
            .max_by_key(|&(mask, levels)| {
                let covered = uncovered.iter().filter(|&&term| term & mask == levels).count();
                (covered, std::cmp::Reverse(mask.count_ones()), std::cmp::Reverse((mask, levels)))
            })
            .ok_or_else(|| anyhow::anyhow!("no implicant covers the side states"))?;
        uncovered.retain(|&term| term & best.0 != best.1);
        chosen.push(best);
    }
    chosen.sort_by_key(|&(mask, levels)| std::cmp::Reverse((mask, levels)));

    let terms: Vec<String> = chosen
        .iter()
        .map(|&(mask, levels)| {
            let literals: Vec<String> = sides
                .iter()
                .enumerate()
                .filter(|(bit, _)| mask >> (width - 1 - bit) & 1 == 1)
                .map(|(bit, pin)| if levels >> (width - 1 - bit) & 1 == 1 { pin.clone() } else { format!("!{pin}") })
                .collect();
            if literals.is_empty() { "1".to_string() } else { literals.join("&") }
        })
        .collect();
    Ok(terms.join("|"))
}

// tokens and grammar

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        match c {
            ' ' | '\t' => {
                // a space between two operands is an AND in Liberty
                let previous_ends = matches!(tokens.last(), Some(Token::Name(_) | Token::Constant(_) | Token::Close | Token::Prime));
                let mut next = index;
                while next < chars.len() && (chars[next] == ' ' || chars[next] == '\t') {
                    next += 1;
                }
                let next_starts = next < chars.len() && (chars[next].is_ascii_alphanumeric() || chars[next] == '_' || chars[next] == '(' || chars[next] == '!');
                if previous_ends && next_starts {
                    tokens.push(Token::And);
                }
                index = next;
                continue;
            }
            '!' => tokens.push(Token::Not),
            '\'' => tokens.push(Token::Prime),
            '*' | '&' => tokens.push(Token::And),
            '+' | '|' => tokens.push(Token::Or),
            '^' => tokens.push(Token::Xor),
            '(' => tokens.push(Token::Open),
            ')' => tokens.push(Token::Close),
            '0' | '1' if !chars.get(index + 1).is_some_and(|next| next.is_ascii_alphanumeric() || *next == '_') => {
                tokens.push(Token::Constant(c == '1'))
            }
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = index;
                while index < chars.len() && (chars[index].is_ascii_alphanumeric() || chars[index] == '_' || chars[index] == '[' || chars[index] == ']') {
                    index += 1;
                }
                tokens.push(Token::Name(chars[start..index].iter().collect()));
                continue;
            }
            other => bail!("function {text:?}: unexpected character {other:?}"),
        }
        index += 1;
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::And) {
            self.position += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.peek().cloned() {
            Some(Token::Not) => {
                self.position += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("function {:?}: missing ')'", self.text);
                }
                self.position += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.position += 1;
                Expr::Pin(name)
            }
            Some(Token::Constant(value)) => {
                self.position += 1;
                Expr::Constant(value)
            }
            other => bail!("function {:?}: expected an operand, found {:?}", self.text, other),
        };
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(pairs: &[(&str, bool)]) -> State {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    #[test]
    fn nor3_reads_and_evaluates() {
        let function = Expr::parse("!(A+B+C)").unwrap();
        assert!(function.eval(&state(&[("A", false), ("B", false), ("C", false)])).unwrap());
        assert!(!function.eval(&state(&[("A", false), ("B", true), ("C", false)])).unwrap());
        assert_eq!(function.pins(), vec!["A", "B", "C"]);
    }

    #[test]
    fn space_and_prime_forms() {
        let function = Expr::parse("(A1 A2)' + B1").unwrap();
        assert!(function.eval(&state(&[("A1", true), ("A2", false), ("B1", false)])).unwrap());
        assert!(!function.eval(&state(&[("A1", true), ("A2", true), ("B1", false)])).unwrap());
    }

    #[test]
    fn senses_from_function() {
        let inputs: Vec<String> = ["A", "B"].iter().map(|s| s.to_string()).collect();
        let nand = Expr::parse("!(A*B)").unwrap();
        assert_eq!(sense(&nand, &inputs, "A").unwrap(), Sense::NegativeUnate);
        let states = sensitising_states(&nand, &inputs, "A").unwrap();
        assert_eq!(states.len(), 1);
        assert_eq!(when_string(&states[0].0), "B");
        let xnor = Expr::parse("!(A^B)").unwrap();
        assert_eq!(sense(&xnor, &inputs, "A").unwrap(), Sense::NonUnate);
        let buffer = Expr::parse("A").unwrap();
        assert_eq!(sense(&buffer, &inputs[..1], "A").unwrap(), Sense::PositiveUnate);
    }

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn when_covers_exactly_its_states() {
        let sides = pins(&["A2", "B1", "B2"]);
        let group = vec![
            state(&[("A2", true), ("B1", false), ("B2", false)]),
            state(&[("A2", true), ("B1", false), ("B2", true)]),
            state(&[("A2", true), ("B1", true), ("B2", false)]),
        ];
        let when = when_cover(&group, &sides).unwrap();
        assert_eq!(when, "A2&!B1|A2&!B2");
        let expr = Expr::parse(&when).unwrap();
        for side in states(&sides) {
            assert_eq!(expr.eval(&side).unwrap(), group.contains(&side), "{side:?}");
        }
        assert_eq!(when_cover(&group[..1], &sides).unwrap(), "A2&!B1&!B2");
        assert_eq!(when_cover(&states(&sides), &sides).unwrap(), "1");
    }

    #[test]
    fn when_refuses_empty_and_foreign_states() {
        let sides = pins(&["A", "B"]);
        assert!(when_cover(&[], &sides).is_err());
        assert!(when_cover(&[state(&[("A", true)])], &sides).is_err());
        assert!(when_cover(&[state(&[("A", true), ("C", false)])], &sides).is_err());
    }

    #[test]
    fn the_disable_edge_makes_the_three_state_expression_true() {
        let none = State::new();
        // three_state "TE_B": the driver is off while TE_B is high
        let high = three_state_edges(&Expr::parse("TE_B").unwrap(), "TE_B", &none).unwrap().unwrap();
        assert!(high.disable_rises);
        assert_eq!((high.disable_sense(), high.enable_sense()), (Sense::PositiveUnate, Sense::NegativeUnate));
        // three_state "!TE_B": the driver is off while TE_B is low
        let low = three_state_edges(&Expr::parse("!TE_B").unwrap(), "TE_B", &none).unwrap().unwrap();
        assert!(!low.disable_rises);
        assert_eq!((low.disable_sense(), low.enable_sense()), (Sense::NegativeUnate, Sense::PositiveUnate));
        // a pin outside the expression switches nothing, and one gated by another pin only
        // where that pin lets it
        let gated = Expr::parse("EN&!OE").unwrap();
        assert_eq!(three_state_edges(&gated, "A", &state(&[("EN", true), ("OE", false)])).unwrap(), None);
        assert_eq!(three_state_edges(&gated, "OE", &state(&[("EN", false)])).unwrap(), None);
        assert!(!three_state_edges(&gated, "OE", &state(&[("EN", true)])).unwrap().unwrap().disable_rises);
    }

    #[test]
    fn a_three_state_expression_with_a_missing_level_or_the_pin_as_a_side_fails() {
        let expression = Expr::parse("TE_B&EN").unwrap();
        assert!(three_state_edges(&expression, "TE_B", &State::new()).unwrap_err().to_string().contains("pin EN has no level"));
        assert!(three_state_edges(&expression, "TE_B", &state(&[("TE_B", true), ("EN", true)])).is_err());
    }

    #[test]
    fn garbled_function_fails() {
        assert!(Expr::parse("!(A+B").is_err());
        assert!(Expr::parse("A + + B").is_err());
        assert!(Expr::parse("A # B").is_err());
        assert!(Expr::parse("!(A)").unwrap().eval(&state(&[("B", true)])).is_err());
    }
}
