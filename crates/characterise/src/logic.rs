// Liberty functions and sensitising states

use crate::{Error, Result};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens: &tokens, position: 0, text };
        let expr = parser.or()?;
        if parser.position != tokens.len() {
            return Err(parser.error("unexpected text after the expression"));
        }
        Ok(expr)
    }

    pub fn eval(&self, state: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => *state.get(name).ok_or_else(|| Error::Input(format!("function reads pin {name}, which has no value")))?,
            Expr::Not(inner) => !inner.eval(state)?,
            Expr::And(a, b) => a.eval(state)? && b.eval(state)?,
            Expr::Or(a, b) => a.eval(state)? || b.eval(state)?,
            Expr::Xor(a, b) => a.eval(state)? ^ b.eval(state)?,
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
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
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        match c {
            ' ' | '\t' => {
                chars.next();
                // a space between two operands is an AND
                let previous_operand = matches!(tokens.last(), Some(Token::Name(_) | Token::Close | Token::Prime));
                let next_operand = chars.peek().is_some_and(|n| n.is_ascii_alphanumeric() || *n == '_' || *n == '(' || *n == '!');
                if previous_operand && next_operand {
                    tokens.push(Token::And);
                }
            }
            '!' => { chars.next(); tokens.push(Token::Not) }
            '\'' => { chars.next(); tokens.push(Token::Prime) }
            '&' | '*' => { chars.next(); tokens.push(Token::And) }
            '|' | '+' => { chars.next(); tokens.push(Token::Or) }
            '^' => { chars.next(); tokens.push(Token::Xor) }
            '(' => { chars.next(); tokens.push(Token::Open) }
            ')' => { chars.next(); tokens.push(Token::Close) }
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek() {
                    if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' {
                        name.push(c);
                        chars.next();
                    } else {
                        break;
                    }
                }
                tokens.push(Token::Name(name));
            }
            other => return Err(Error::Input(format!("function {text:?}: unexpected {other:?}"))),
        }
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn error(&self, message: &str) -> Error {
        Error::Input(format!("function {:?}: {message}", self.text))
    }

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
                    return Err(self.error("missing )"));
                }
                self.position += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.position += 1;
                match name.as_str() {
                    "0" => Expr::Constant(false),
                    "1" => Expr::Constant(true),
                    _ => Expr::Pin(name),
                }
            }
            _ => return Err(self.error("expected a pin, constant or (")),
        };
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

/// Timing sense of an arc in one side state.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }
}

/// The side inputs' levels under which `pin` controls the output, and the
/// arc's sense. A cell with more than one sensitising state is refused,
/// because the library writes no `when`.
pub fn sensitise(function: &Expr, inputs: &[String], pin: &str) -> Result<(BTreeMap<String, bool>, Sense)> {
    let sides: Vec<&String> = inputs.iter().filter(|name| name.as_str() != pin).collect();
    let mut found = Vec::new();
    for code in 0..(1u32 << sides.len()) {
        let mut state: BTreeMap<String, bool> =
            sides.iter().enumerate().map(|(bit, name)| (name.to_string(), code >> bit & 1 == 1)).collect();
        state.insert(pin.to_string(), false);
        let low = function.eval(&state)?;
        state.insert(pin.to_string(), true);
        let high = function.eval(&state)?;
        if low != high {
            state.remove(pin);
            let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
            found.push((state, sense));
        }
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(Error::Input(format!("pin {pin} never controls the output"))),
        count => Err(Error::Input(format!("pin {pin} has {count} sensitising states; only one is supported"))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn nand_side_is_high_and_nor_side_is_low() {
        let nand = Expr::parse("(!(A&B))").unwrap();
        let (state, sense) = sensitise(&nand, &pins(&["A", "B"]), "A").unwrap();
        assert_eq!(state.get("B"), Some(&true));
        assert_eq!(sense, Sense::NegativeUnate);

        let nor = Expr::parse("(!(A|B))").unwrap();
        let (state, sense) = sensitise(&nor, &pins(&["A", "B"]), "B").unwrap();
        assert_eq!(state.get("A"), Some(&false));
        assert_eq!(sense, Sense::NegativeUnate);
    }

    #[test]
    fn buffer_is_positive_and_xor_is_refused() {
        let buffer = Expr::parse("A").unwrap();
        assert_eq!(sensitise(&buffer, &pins(&["A"]), "A").unwrap().1, Sense::PositiveUnate);
        let xor = Expr::parse("A^B").unwrap();
        assert!(sensitise(&xor, &pins(&["A", "B"]), "A").is_err());
    }

    #[test]
    fn spellings_agree() {
        let state: BTreeMap<String, bool> = [("A".to_string(), true), ("B".to_string(), false)].into();
        for text in ["!(A&B)", "(A*B)'", "!A+!B", "!(A B)"] {
            assert!(Expr::parse(text).unwrap().eval(&state).unwrap(), "{text}");
        }
    }

    #[test]
    fn garbled_function_fails() {
        assert!(Expr::parse("(!(A&B)").is_err());
        assert!(Expr::parse("A&").is_err());
        assert!(Expr::parse("A#B").is_err());
        assert!(Expr::parse("!C").unwrap().eval(&BTreeMap::new()).is_err());
    }
}
