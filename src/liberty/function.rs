// Liberty function strings

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Expression {
    Constant(bool),
    Variable(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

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

fn tokens(text: &str) -> Result<Vec<Token>> {
    let characters: Vec<char> = text.chars().collect();
    let mut list = Vec::new();
    let mut i = 0;
    while i < characters.len() {
        let c = characters[i];
        match c {
            ' ' | '\t' => {}
            '!' => list.push(Token::Not),
            '\'' => list.push(Token::Prime),
            '&' | '*' => list.push(Token::And),
            '|' | '+' => list.push(Token::Or),
            '^' => list.push(Token::Xor),
            '(' => list.push(Token::Open),
            ')' => list.push(Token::Close),
            _ if c.is_ascii_alphanumeric() || c == '_' => {
                let start = i;
                while i + 1 < characters.len() && is_name_character(characters[i + 1]) {
                    i += 1;
                }
                let word: String = characters[start..=i].iter().collect();
                match word.as_str() {
                    "0" => list.push(Token::Constant(false)),
                    "1" => list.push(Token::Constant(true)),
                    _ if c.is_ascii_digit() => bail!("\"{text}\": {word} is neither a constant nor a pin name"),
                    _ => list.push(Token::Name(word)),
                }
            }
            _ => bail!("\"{text}\": unexpected character '{c}'"),
        }
        i += 1;
    }
    Ok(list)
}

fn is_name_character(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']'
}

// Operator precedence follows OpenSTA: NOT above XOR above AND above OR
struct Parser<'a> {
    text: &'a str,
    tokens: Vec<Token>,
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn error(&self, what: &str) -> anyhow::Error {
        anyhow!("\"{}\": {what} at token {}", self.text, self.position + 1)
    }

    fn or(&mut self) -> Result<Expression> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            left = Expression::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expression> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                // A space between two operands is an AND
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => return Ok(left),
            }
            left = Expression::And(Box::new(left), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expression> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expression> {
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            return Ok(Expression::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            operand = Expression::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Expression> {
        let token = self.peek().cloned().ok_or_else(|| self.error("operand missing"))?;
        self.position += 1;
        match token {
            Token::Name(name) => Ok(Expression::Variable(name)),
            Token::Constant(value) => Ok(Expression::Constant(value)),
            Token::Open => {
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(self.error("')' missing"));
                }
                self.position += 1;
                Ok(inner)
            }
            _ => {
                self.position -= 1;
                Err(self.error("operand missing"))
            }
        }
    }
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression> {
        let mut parser = Parser { text, tokens: tokens(text)?, position: 0 };
        if parser.tokens.is_empty() {
            bail!("empty function string");
        }
        let expression = parser.or()?;
        if parser.position != parser.tokens.len() {
            return Err(parser.error("unexpected token"));
        }
        Ok(expression)
    }

    pub fn evaluate(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expression::Constant(value) => *value,
            Expression::Variable(name) => *values.get(name).ok_or_else(|| anyhow!("{name} has no value"))?,
            Expression::Not(inner) => !inner.evaluate(values)?,
            Expression::And(left, right) => left.evaluate(values)? & right.evaluate(values)?,
            Expression::Or(left, right) => left.evaluate(values)? | right.evaluate(values)?,
            Expression::Xor(left, right) => left.evaluate(values)? ^ right.evaluate(values)?,
        })
    }

    pub fn variables(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut BTreeSet<String>) {
        match self {
            Expression::Constant(_) => {}
            Expression::Variable(name) => {
                names.insert(name.clone());
            }
            Expression::Not(inner) => inner.collect(names),
            Expression::And(left, right) | Expression::Or(left, right) | Expression::Xor(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }
}

/// Reads a when string that names one input vector (an AND of pins and inverted pins).
pub fn vector(text: &str) -> Result<BTreeMap<String, bool>> {
    let mut values = BTreeMap::new();
    literals(&Expression::parse(text)?, text, &mut values)?;
    Ok(values)
}

fn literals(expression: &Expression, text: &str, values: &mut BTreeMap<String, bool>) -> Result<()> {
    let (name, value) = match expression {
        Expression::And(left, right) => {
            literals(left, text, values)?;
            return literals(right, text, values);
        }
        Expression::Variable(name) => (name, true),
        Expression::Not(inner) => match inner.as_ref() {
            Expression::Variable(name) => (name, false),
            _ => bail!("\"{text}\" is not a single input vector"),
        },
        _ => bail!("\"{text}\" is not a single input vector"),
    };
    if values.insert(name.clone(), value).is_some_and(|old| old != value) {
        bail!("\"{text}\" sets {name} both high and low");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn truth(text: &str, pairs: &[(&str, bool)]) -> bool {
        let values = pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect();
        Expression::parse(text).unwrap().evaluate(&values).unwrap()
    }

    #[test]
    fn isolation_functions() {
        for (a, sleep) in [(false, false), (false, true), (true, false), (true, true)] {
            let pairs = [("A", a), ("SLEEP", sleep)];
            assert_eq!(truth("(!SLEEP&A)", &pairs), a && !sleep);
            assert_eq!(truth("(A|SLEEP)", &pairs), a || sleep);
            assert_eq!(truth("A SLEEP'", &pairs), a && !sleep);
            assert_eq!(truth("A+SLEEP", &pairs), a || sleep);
            assert_eq!(truth("A^SLEEP", &pairs), a ^ sleep);
            assert_eq!(truth("(A) | (SLEEP)", &pairs), a || sleep);
            assert_eq!(truth("(!A)", &pairs), !a);
        }
    }

    #[test]
    fn precedence() {
        // AND binds tighter than OR, in both operand orders
        assert!(truth("A|B&C", &[("A", true), ("B", false), ("C", false)]));
        assert!(truth("B&C|A", &[("A", true), ("B", false), ("C", false)]));

        // NOT binds to one operand only
        assert!(!truth("!A&B", &[("A", true), ("B", true)]));
        assert!(truth("!(A&B)", &[("A", true), ("B", false)]));

        // XOR binds tighter than AND, in both operand orders
        let pairs = [("A", false), ("B", false), ("C", true)];
        assert!(!truth("A&B^C", &pairs));
        assert!(!truth("C^B&A", &pairs));
    }

    #[test]
    fn constants() {
        assert!(truth("1", &[]));
        assert!(!truth("0", &[]));
        assert!(!truth("A&0", &[("A", true)]));
    }

    #[test]
    fn garbled_strings_fail() {
        for text in ["", "(A&B", "A&", "A&&B", "A)", "A#B", "2", "&A"] {
            assert!(Expression::parse(text).is_err(), "{text} was accepted");
        }
    }

    #[test]
    fn unset_variable_fails() {
        let expression = Expression::parse("A&B").unwrap();
        let values = [("A".to_string(), true)].into_iter().collect();
        assert!(expression.evaluate(&values).is_err());
    }

    #[test]
    fn vectors() {
        let values = vector("!SLEEP&A").unwrap();
        assert_eq!(values.get("SLEEP"), Some(&false));
        assert_eq!(values.get("A"), Some(&true));
        assert_eq!(values.len(), 2);

        assert!(vector("A|B").is_err());
        assert!(vector("A&!A").is_err());
        assert!(vector("!(A&B)").is_err());
    }
}
