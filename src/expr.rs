use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, BTreeSet};

/// Boolean expression in Liberty syntax: ! and ' invert, then ^, then & * or a space, then | +.
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Constant(bool),
    Variable(String),
    Not(Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Quote,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        match c {
            ' ' | '\t' => {
                // A space between two operands is an AND in Liberty
                let previous_ends_operand =
                    matches!(tokens.last(), Some(Token::Name(_) | Token::Constant(_) | Token::Close | Token::Quote));
                let mut j = i;
                while j < chars.len() && (chars[j] == ' ' || chars[j] == '\t') {
                    j += 1;
                }
                let next_starts_operand = j < chars.len()
                    && (chars[j].is_ascii_alphanumeric() || chars[j] == '_' || chars[j] == '(' || chars[j] == '!');
                if previous_ends_operand && next_starts_operand {
                    tokens.push(Token::And);
                }
                i = j;
                continue;
            }
            '!' => tokens.push(Token::Not),
            '\'' => tokens.push(Token::Quote),
            '&' | '*' => tokens.push(Token::And),
            '|' | '+' => tokens.push(Token::Or),
            '^' => tokens.push(Token::Xor),
            '(' => tokens.push(Token::Open),
            ')' => tokens.push(Token::Close),
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = i;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                    i += 1;
                }
                let word: String = chars[start..i].iter().collect();
                tokens.push(match word.as_str() {
                    "0" => Token::Constant(false),
                    "1" => Token::Constant(true),
                    _ if word.chars().next().unwrap().is_ascii_digit() => {
                        bail!("'{word}' is not a pin name in '{text}'")
                    }
                    _ => Token::Name(word),
                });
                continue;
            }
            other => bail!("unexpected '{other}' in expression '{text}'"),
        }
        i += 1;
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: Vec<Token>,
    position: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::And) {
            self.position += 1;
            left = Expr::And(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut operand = match self.tokens.get(self.position).cloned() {
            Some(Token::Not) => {
                self.position += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("unbalanced parenthesis in '{}'", self.text);
                }
                self.position += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.position += 1;
                Expr::Variable(name)
            }
            Some(Token::Constant(value)) => {
                self.position += 1;
                Expr::Constant(value)
            }
            _ => bail!("missing operand in '{}'", self.text),
        };
        while self.peek() == Some(&Token::Quote) {
            self.position += 1;
            operand = Expr::Not(Box::new(operand));
        }
        Ok(operand)
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut parser = Parser {
            tokens,
            position: 0,
            text,
        };
        let expr = parser.or()?;
        if parser.position != parser.tokens.len() {
            bail!("unexpected text after position {} in '{text}'", parser.position);
        }
        Ok(expr)
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Variable(name) => *values
                .get(name)
                .ok_or_else(|| anyhow!("'{name}' has no value"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
            Expr::And(a, b) => a.eval(values)? & b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? | b.eval(values)?,
        })
    }

    pub fn variables(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Variable(name) => {
                names.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(names),
            Expr::Xor(a, b) | Expr::And(a, b) | Expr::Or(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn precedence() {
        let e = Expr::parse("(SE & SI) | (!SE & D)").unwrap();
        assert!(e.eval(&values(&[("SE", true), ("SI", true), ("D", false)])).unwrap());
        assert!(!e.eval(&values(&[("SE", true), ("SI", false), ("D", true)])).unwrap());
        assert!(e.eval(&values(&[("SE", false), ("SI", false), ("D", true)])).unwrap());
        let e = Expr::parse("A | B & C").unwrap();
        assert!(e.eval(&values(&[("A", true), ("B", false), ("C", false)])).unwrap());
    }

    #[test]
    fn liberty_forms() {
        let e = Expr::parse("(CLK * D * !QN)").unwrap();
        assert!(e.eval(&values(&[("CLK", true), ("D", true), ("QN", false)])).unwrap());
        let e = Expr::parse("CLK D'").unwrap();
        assert!(e.eval(&values(&[("CLK", true), ("D", false)])).unwrap());
        assert!(!e.eval(&values(&[("CLK", true), ("D", true)])).unwrap());
    }

    #[test]
    fn garbled_fails() {
        assert!(Expr::parse("CLK & & D").is_err());
        assert!(Expr::parse("(CLK & D").is_err());
        assert!(Expr::parse("CLK # D").is_err());
        assert!(Expr::parse("").is_err());
    }

    #[test]
    fn unknown_variable_fails() {
        let e = Expr::parse("CLK & IQ").unwrap();
        assert!(e.eval(&values(&[("CLK", true)])).is_err());
    }
}
