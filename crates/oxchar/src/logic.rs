use std::collections::BTreeMap;
use std::fmt;

/// A Boolean function of a cell's pins, as the generator source writes it: `!`, `&`, `|` and
/// parentheses.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Pin(name) => *values.get(name).ok_or_else(|| format!("no value for pin {name}"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
        })
    }

    pub fn pins(&self, out: &mut Vec<String>) {
        match self {
            Expr::Pin(name) => {
                if !out.contains(name) {
                    out.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.pins(out),
            Expr::And(a, b) | Expr::Or(a, b) => {
                a.pins(out);
                b.pins(out);
            }
        }
    }

    /// The function with each pin of a dual-rail pair true only while its complement is low.
    /// It equals the function wherever the pairs are complementary, and it makes an output
    /// depend on both pins of a pair, so a timer that holds the other pairs constant keeps the
    /// arcs from both.
    pub fn on_both_rails(&self, pairs: &[(String, String)]) -> Expr {
        match self {
            Expr::Pin(name) => {
                let other = pairs.iter().find_map(|(pin, complement)| match name {
                    _ if name == pin => Some(complement),
                    _ if name == complement => Some(pin),
                    _ => None,
                });
                match other {
                    Some(other) => Expr::And(Box::new(self.clone()), Box::new(Expr::Not(Box::new(Expr::Pin(other.clone()))))),
                    None => self.clone(),
                }
            }
            Expr::Not(inner) => Expr::Not(Box::new(inner.on_both_rails(pairs))),
            Expr::And(a, b) => Expr::And(Box::new(a.on_both_rails(pairs)), Box::new(b.on_both_rails(pairs))),
            Expr::Or(a, b) => Expr::Or(Box::new(a.on_both_rails(pairs)), Box::new(b.on_both_rails(pairs))),
        }
    }

    /// Liberty's and Verilog's forms differ only in the negation sign.
    pub fn write(&self, not: &str) -> String {
        match self {
            Expr::Pin(name) => name.clone(),
            Expr::Not(inner) => format!("{not}{}", inner.write_operand(not)),
            Expr::And(a, b) => format!("{} & {}", a.write_operand_in(not, false), b.write_operand_in(not, false)),
            Expr::Or(a, b) => format!("{} | {}", a.write_operand_in(not, true), b.write_operand_in(not, true)),
        }
    }

    fn write_operand(&self, not: &str) -> String {
        match self {
            Expr::Pin(_) | Expr::Not(_) => self.write(not),
            _ => format!("({})", self.write(not)),
        }
    }

    fn write_operand_in(&self, not: &str, in_or: bool) -> String {
        match self {
            Expr::Or(_, _) if in_or => self.write(not),
            Expr::And(_, _) if !in_or => self.write(not),
            _ => self.write_operand(not),
        }
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.write("!"))
    }
}

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<(usize, String)>,
    at: usize,
}

impl<'a> Parser<'a> {
    fn new(text: &'a str) -> Result<Parser<'a>, String> {
        let mut tokens = Vec::new();
        let characters: Vec<(usize, char)> = text.char_indices().collect();
        let mut index = 0;
        while index < characters.len() {
            let (position, character) = characters[index];
            if character.is_whitespace() {
                index += 1;
            } else if "!&|()".contains(character) {
                tokens.push((position, character.to_string()));
                index += 1;
            } else if character.is_ascii_alphanumeric() || character == '_' {
                let start = index;
                while index < characters.len() && (characters[index].1.is_ascii_alphanumeric() || characters[index].1 == '_') {
                    index += 1;
                }
                let word: String = characters[start..index].iter().map(|(_, c)| *c).collect();
                tokens.push((position, word));
            } else {
                return Err(format!("'{character}' at {} in '{text}' is not part of a function", position + 1));
            }
        }
        Ok(Parser { text, tokens, at: 0 })
    }

    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(|(_, token)| token.as_str())
    }

    fn fail(&self, what: &str) -> String {
        match self.tokens.get(self.at) {
            Some((position, token)) => format!("{what} at '{token}' ({}) in '{}'", position + 1, self.text),
            None => format!("{what} at the end of '{}'", self.text),
        }
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some("|") {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.factor()?;
        while self.peek() == Some("&") {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.factor()?));
        }
        Ok(left)
    }

    fn factor(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some("!") => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.factor()?)))
            }
            Some("(") => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    return Err(self.fail("expected ')'"));
                }
                self.at += 1;
                Ok(inner)
            }
            Some(token) if token.chars().next().map(|c| c.is_ascii_alphabetic()).unwrap_or(false) => {
                let name = token.to_string();
                self.at += 1;
                Ok(Expr::Pin(name))
            }
            _ => Err(self.fail("expected a pin, '!' or '('")),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr, String> {
    let mut parser = Parser::new(text)?;
    let expr = parser.or()?;
    if parser.at != parser.tokens.len() {
        return Err(parser.fail("unexpected text"));
    }
    Ok(expr)
}

/// Reads `Y = !A` or `Q = ..., QN = ...` into (output, function) pairs in order.
pub fn functions(text: &str) -> Result<Vec<(String, Expr)>, String> {
    let mut out = Vec::new();
    let mut depth = 0i32;
    let mut start = 0;
    let mut parts = Vec::new();
    for (index, character) in text.char_indices() {
        match character {
            '(' => depth += 1,
            ')' => depth -= 1,
            ',' if depth == 0 => {
                parts.push(&text[start..index]);
                start = index + 1;
            }
            _ => {}
        }
    }
    parts.push(&text[start..]);
    for part in parts {
        let (name, body) = part.split_once('=').ok_or_else(|| format!("'{}' is not OUTPUT = FUNCTION", part.trim()))?;
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("'{name}' is not an output pin name"));
        }
        out.push((name.to_string(), parse(body)?));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn reads_and_evaluates() {
        let q = parse("(A & BN) | (AN & B)").unwrap();
        let on = values(&[("A", true), ("AN", false), ("B", false), ("BN", true)]);
        let off = values(&[("A", true), ("AN", false), ("B", true), ("BN", false)]);
        assert!(q.eval(&on).unwrap());
        assert!(!q.eval(&off).unwrap());
        assert_eq!(q.write("!"), "(A & BN) | (AN & B)");
        assert_eq!(parse("!(A | B)").unwrap().write("~"), "~(A | B)");
        assert_eq!(parse("!A").unwrap().eval(&values(&[("A", false)])), Ok(true));
    }

    #[test]
    fn both_rails_equal_the_function_on_complementary_pairs_and_depend_on_both_pins() {
        let pairs = [("A".to_string(), "AN".to_string()), ("B".to_string(), "BN".to_string())];
        let q = parse("(A & BN) | (AN & B)").unwrap();
        let both = q.on_both_rails(&pairs);
        assert_eq!(both.write("!"), "(A & !AN & BN & !B) | (AN & !A & B & !BN)");
        for bits in 0..4 {
            let (a, b) = (bits & 2 != 0, bits & 1 != 0);
            let levels = values(&[("A", a), ("AN", !a), ("B", b), ("BN", !b)]);
            assert_eq!(both.eval(&levels), q.eval(&levels));
        }
        // with B high, the one-rail function ignores AN, and the two-rail one does not
        let held = |an: bool| values(&[("A", false), ("AN", an), ("B", true), ("BN", false)]);
        assert_eq!(both.eval(&held(true)), Ok(true));
        assert_eq!(both.eval(&held(false)), Ok(false));
        let a_only = |a: bool| values(&[("A", a), ("AN", false), ("B", true), ("BN", false)]);
        assert_eq!(q.eval(&a_only(true)), q.eval(&a_only(false)));
        assert_ne!(both.eval(&held(true)), both.eval(&values(&[("A", true), ("AN", true), ("B", true), ("BN", false)])));
        // a pin outside every pair and a negated pin
        assert_eq!(parse("!A | S").unwrap().on_both_rails(&pairs).write("!"), "!(A & !AN) | S");
        assert_eq!(q.on_both_rails(&[]), q);
    }

    #[test]
    fn splits_outputs() {
        let list = functions("Q = (A & BN) | (AN & B), QN = (A & B) | (AN & BN)").unwrap();
        assert_eq!(list.len(), 2);
        assert_eq!(list[1].0, "QN");
        assert_eq!(functions("Y = !A").unwrap()[0].1, Expr::Not(Box::new(Expr::Pin("A".into()))));
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["Y = A &", "Y = (A", "Y A", "Y = A + B", "= A", "Y = A B"] {
            assert!(functions(text).is_err(), "{text}");
        }
    }
}
