use std::path::Path;

use crate::increasing;
use crate::sim::{LOAD_FACTORS, SLEWS, STATED_LOAD, STATED_SLEW};

/// A group, `kind (names) { ... }`.
#[derive(Clone, Debug, Default)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

/// A simple attribute (`name : value;`) or a complex one (`name (a, b);`).
#[derive(Clone, Debug)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<String>,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

impl Token {
    fn show(&self) -> String {
        match self {
            Token::Word(word) => format!("'{word}'"),
            Token::Text(text) => format!("\"{text}\""),
            Token::Mark(mark) => format!("'{mark}'"),
        }
    }
}

struct Reader<'a> {
    text: &'a [u8],
    at: usize,
    line: usize,
    origin: &'a str,
    ahead: Option<(Token, usize)>,
}

const MARKS: &[u8] = b"(){}:;,";

impl<'a> Reader<'a> {
    fn fail(&self, line: usize, message: &str) -> String {
        format!("{}: line {line}: {message}", self.origin)
    }

    /// Skips blanks, comments and line continuations.
    fn skip(&mut self) -> Result<(), String> {
        while self.at < self.text.len() {
            let byte = self.text[self.at];
            if byte == b'\n' {
                self.line += 1;
                self.at += 1;
            } else if byte.is_ascii_whitespace() {
                self.at += 1;
            } else if byte == b'\\' {
                let mut next = self.at + 1;
                while next < self.text.len() && (self.text[next] == b' ' || self.text[next] == b'\t' || self.text[next] == b'\r') {
                    next += 1;
                }
                if next < self.text.len() && self.text[next] == b'\n' {
                    self.at = next;
                } else {
                    return Err(self.fail(self.line, "a backslash that does not end its line"));
                }
            } else if self.text[self.at..].starts_with(b"/*") {
                let start = self.line;
                let Some(length) = self.text[self.at + 2..].windows(2).position(|pair| pair == b"*/") else {
                    return Err(self.fail(start, "a comment that never ends"));
                };
                let end = self.at + 2 + length + 2;
                self.line += self.text[self.at..end].iter().filter(|b| **b == b'\n').count();
                self.at = end;
            } else {
                break;
            }
        }
        Ok(())
    }

    fn read(&mut self) -> Result<Option<(Token, usize)>, String> {
        if let Some(token) = self.ahead.take() {
            return Ok(Some(token));
        }
        self.skip()?;
        let Some(&byte) = self.text.get(self.at) else { return Ok(None) };
        let line = self.line;
        if MARKS.contains(&byte) {
            self.at += 1;
            return Ok(Some((Token::Mark(byte as char), line)));
        }
        if byte == b'"' {
            // Liberty lets a backslash and newline carry a string on to the next line
            let mut text = Vec::new();
            self.at += 1;
            loop {
                let Some(&byte) = self.text.get(self.at) else {
                    return Err(self.fail(line, "a string that never ends"));
                };
                self.at += 1;
                match byte {
                    b'"' => break,
                    b'\n' => {
                        self.line += 1;
                        text.push(b' ');
                    }
                    b'\r' => {}
                    b'\\' if self.text.get(self.at) == Some(&b'\r') || self.text.get(self.at) == Some(&b'\n') => {}
                    b'\\' if self.text.get(self.at) == Some(&b'"') => {
                        text.push(b'"');
                        self.at += 1;
                    }
                    _ => text.push(byte),
                }
            }
            let text = String::from_utf8(text).map_err(|_| self.fail(line, "a string that is not UTF-8"))?;
            return Ok(Some((Token::Text(text), line)));
        }
        let start = self.at;
        while self.at < self.text.len() {
            let byte = self.text[self.at];
            if byte.is_ascii_whitespace() || MARKS.contains(&byte) || byte == b'"' || byte == b'\\' {
                break;
            }
            if self.text[self.at..].starts_with(b"/*") {
                break;
            }
            self.at += 1;
        }
        let word = std::str::from_utf8(&self.text[start..self.at]).map_err(|_| self.fail(line, "a word that is not UTF-8"))?;
        Ok(Some((Token::Word(word.to_string()), line)))
    }

    fn peek(&mut self) -> Result<Option<&(Token, usize)>, String> {
        if self.ahead.is_none() {
            self.ahead = self.read()?;
        }
        Ok(self.ahead.as_ref())
    }

    fn value(&mut self, after: &str, line: usize) -> Result<String, String> {
        match self.read()? {
            Some((Token::Word(word), _)) | Some((Token::Text(word), _)) => Ok(word),
            Some((other, at)) => Err(self.fail(at, &format!("{} where the value of {after} belongs", other.show()))),
            None => Err(self.fail(line, &format!("the file ends at the value of {after}"))),
        }
    }

    /// The statements of a group up to its closing brace, or of the file up to its end.
    fn body(&mut self, group: &mut Group, closed: bool) -> Result<(), String> {
        loop {
            let Some((token, line)) = self.read()? else {
                if closed {
                    return Err(format!(
                        "{}: the file ends inside {} ({}) opened at line {}",
                        self.origin,
                        group.kind,
                        group.names.join(", "),
                        group.line
                    ));
                }
                return Ok(());
            };
            let name = match token {
                Token::Mark('}') if closed => return Ok(()),
                Token::Mark(';') => continue,
                Token::Word(name) => name,
                other => return Err(self.fail(line, &format!("{} where an attribute or a group belongs", other.show()))),
            };
            match self.read()? {
                Some((Token::Mark(':'), _)) => {
                    let value = self.value(&name, line)?;
                    if let Some((Token::Mark(';'), _)) = self.peek()? {
                        self.ahead = None;
                    }
                    group.attributes.push(Attribute { name, values: vec![value], line });
                }
                Some((Token::Mark('('), _)) => {
                    let mut values = Vec::new();
                    loop {
                        match self.read()? {
                            Some((Token::Mark(')'), _)) if values.is_empty() => break,
                            Some((Token::Word(word), _)) | Some((Token::Text(word), _)) => values.push(word),
                            Some((other, at)) => return Err(self.fail(at, &format!("{} in the list of {name}", other.show()))),
                            None => return Err(self.fail(line, &format!("the file ends in the list of {name}"))),
                        }
                        match self.read()? {
                            Some((Token::Mark(')'), _)) => break,
                            Some((Token::Mark(','), _)) => {}
                            Some((other, at)) => return Err(self.fail(at, &format!("{} in the list of {name}", other.show()))),
                            None => return Err(self.fail(line, &format!("the file ends in the list of {name}"))),
                        }
                    }
                    match self.peek()? {
                        Some((Token::Mark('{'), _)) => {
                            self.ahead = None;
                            let mut child = Group { kind: name, names: values, line, ..Group::default() };
                            self.body(&mut child, true)?;
                            group.groups.push(child);
                        }
                        Some((Token::Mark(';'), _)) => {
                            self.ahead = None;
                            group.attributes.push(Attribute { name, values, line });
                        }
                        _ => group.attributes.push(Attribute { name, values, line }),
                    }
                }
                Some((other, at)) => {
                    return Err(self.fail(at, &format!("{name} is followed by {}, where ':' or '(' belongs", other.show())))
                }
                None => return Err(self.fail(line, &format!("the file ends after {name}"))),
            }
        }
    }
}

impl Group {
    pub fn title(&self) -> String {
        format!("{} ({}) at line {}", self.kind, self.names.join(", "), self.line)
    }

    pub fn name(&self) -> &str {
        self.names.first().map(String::as_str).unwrap_or("")
    }

    /// The value of a simple attribute.
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|a| a.name == name && a.values.len() == 1).map(|a| a.values[0].as_str())
    }

    pub fn number(&self, name: &str) -> Result<f64, String> {
        let text = self.simple(name).ok_or_else(|| format!("{} has no {name}", self.title()))?;
        number(text).ok_or_else(|| format!("{}: {name} is '{text}', not a number", self.title()))
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn child(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.kind == kind && g.name() == name)
    }
}

fn number(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|x| x.is_finite())
}

/// The top-level statements of a Liberty text, as the members of one unnamed group.
fn statements(text: &str, origin: &str) -> Result<Group, String> {
    let mut reader = Reader { text: text.as_bytes(), at: 0, line: 1, origin, ahead: None };
    let mut top = Group::default();
    reader.body(&mut top, false)?;
    Ok(top)
}

/// A Liberty file, read whole.
#[derive(Clone, Debug)]
pub struct Library {
    pub origin: String,
    /// the command that its first line names, where it names one
    pub command: Option<String>,
    pub root: Group,
}

impl Library {
    pub fn parse(text: &str, origin: &str) -> Result<Library, String> {
        let top = statements(text, origin)?;
        let [root] = top.groups.as_slice() else {
            return Err(format!("{origin}: a Liberty file holds one library group, and this one holds {}", top.groups.len()));
        };
        if root.kind != "library" || !top.attributes.is_empty() {
            return Err(format!("{origin}: the file is not one library group"));
        }
        let command = text
            .lines()
            .next()
            .and_then(|line| line.trim().strip_prefix("/* generated by ")?.strip_suffix("*/"))
            .map(|c| c.trim().to_string());
        let library = Library { origin: origin.to_string(), command, root: root.clone() };
        library.units()?;
        Ok(library)
    }

    pub fn read(path: &Path) -> Result<Library, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Library::parse(&text, &path.display().to_string())
    }

    pub fn name(&self) -> &str {
        self.root.name()
    }

    pub fn cell(&self, name: &str) -> Result<&Group, String> {
        self.root.child("cell", name).ok_or_else(|| format!("{}: library {} has no cell {name}", self.origin, self.name()))
    }

    /// The sheet prints ns as ps, pF as fF, pJ as fJ and nW as read.
    fn units(&self) -> Result<(), String> {
        for (name, expected) in [("time_unit", "1ns"), ("leakage_power_unit", "1nW")] {
            match self.root.simple(name) {
                Some(unit) if unit == expected => {}
                Some(unit) => return Err(format!("{}: {name} is {unit}, where the sheet reads {expected}", self.origin)),
                None => return Err(format!("{}: no {name}", self.origin)),
            }
        }
        let load = self.root.attributes.iter().find(|a| a.name == "capacitive_load_unit").map(|a| a.values.clone());
        match load.as_deref() {
            Some([scale, unit]) if number(scale) == Some(1.0) && unit.eq_ignore_ascii_case("pf") => Ok(()),
            Some(other) => Err(format!("{}: capacitive_load_unit is ({}), where the sheet reads (1, pf)", self.origin, other.join(", "))),
            None => Err(format!("{}: no capacitive_load_unit", self.origin)),
        }
    }
}

/// A two-dimensional table over input slew (index_1) and load (index_2).
#[derive(Clone, Debug, PartialEq)]
pub struct Lut {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn numbers(text: &str, what: &str) -> Result<Vec<f64>, String> {
    text.split(',').map(|item| number(item).ok_or_else(|| format!("{what}: '{}' is not a number", item.trim()))).collect()
}

/// The table `kind` of a timing or internal_power group.
pub fn lut(group: &Group, kind: &str, origin: &str, context: &str) -> Result<Lut, String> {
    let table = group.children(kind).next().ok_or_else(|| format!("{origin}: {context}: no {kind} table"))?;
    let where_ = format!("{origin}: {context}: {kind} at line {}", table.line);
    let list = |name: &str| -> Result<Vec<String>, String> {
        table.attributes.iter().find(|a| a.name == name).map(|a| a.values.clone()).ok_or_else(|| format!("{where_}: no {name}"))
    };
    let index_1 = numbers(&list("index_1")?.join(","), &format!("{where_}: index_1"))?;
    let index_2 = numbers(&list("index_2")?.join(","), &format!("{where_}: index_2"))?;
    let values: Vec<Vec<f64>> =
        list("values")?.iter().map(|row| numbers(row, &format!("{where_}: values"))).collect::<Result<_, String>>()?;
    increasing(&index_1).map_err(|e| format!("{where_}: index_1: {e}"))?;
    increasing(&index_2).map_err(|e| format!("{where_}: index_2: {e}"))?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        return Err(format!("{where_}: the values are not {} rows of {}", index_1.len(), index_2.len()));
    }
    Ok(Lut { index_1, index_2, values })
}

/// The segment of an index that holds x, and how far along it x lies.
fn bracket(index: &[f64], x: f64) -> Result<(usize, f64), String> {
    increasing(index)?;
    if index.len() < 2 {
        return Err(format!("an index of one point, {index:?}, cannot be interpolated"));
    }
    let last = index[index.len() - 1];
    if !(x >= index[0] && x <= last) {
        return Err(format!("{x} lies outside the index, {} to {last}", index[0]));
    }
    let segment = index.windows(2).position(|pair| x <= pair[1]).unwrap_or(index.len() - 2);
    Ok((segment, (x - index[segment]) / (index[segment + 1] - index[segment])))
}

impl Lut {
    pub fn stated(&self) -> f64 {
        self.values[STATED_SLEW][STATED_LOAD]
    }

    /// Bilinear interpolation at slew x and load y, never beyond the index.
    pub fn interpolate(&self, x: f64, y: f64) -> Result<f64, String> {
        let (i, t) = bracket(&self.index_1, x).map_err(|e| format!("index_1: {e}"))?;
        let (j, u) = bracket(&self.index_2, y).map_err(|e| format!("index_2: {e}"))?;
        let v = &self.values;
        Ok((1.0 - t) * (1.0 - u) * v[i][j] + t * (1.0 - u) * v[i + 1][j] + (1.0 - t) * u * v[i][j + 1] + t * u * v[i + 1][j + 1])
    }
}

/// The internal_power of an output's timing group: its own, by related pin and `when`, or, for
/// the timing from the other pin of a dual-rail pair, that of the arc whose tables it repeats (a
/// timing group of the same output with the same `when`, the opposite sense and equal tables).
/// The second value tells which.
pub fn arc_power<'a>(pin: &'a Group, timing: &Group, origin: &str, context: &str) -> Result<(&'a Group, bool), String> {
    let related = timing.simple("related_pin");
    let when = timing.simple("when");
    if let Some(power) = pin.children("internal_power").find(|p| p.simple("related_pin") == related && p.simple("when") == when) {
        return Ok((power, false));
    }
    let opposite = match timing.simple("timing_sense") {
        Some("positive_unate") => "negative_unate",
        Some("negative_unate") => "positive_unate",
        _ => return Err(format!("{origin}: {context}: no internal_power")),
    };
    let tables = |group: &Group| -> Option<Vec<Lut>> {
        ["cell_rise", "rise_transition", "cell_fall", "fall_transition"].iter().map(|kind| lut(group, kind, origin, context).ok()).collect()
    };
    let own = tables(timing);
    for other in pin.children("timing") {
        if other.simple("timing_sense") != Some(opposite) || other.simple("when") != when || other.simple("related_pin") == related {
            continue;
        }
        let Some(power) =
            pin.children("internal_power").find(|p| p.simple("related_pin") == other.simple("related_pin") && p.simple("when") == when)
        else {
            continue;
        };
        if own.is_some() && tables(other) == own {
            return Ok((power, true));
        }
    }
    Err(format!("{origin}: {context}: no internal_power"))
}

/// One cell's group on its own, as `oxcade char` writes it for `oxcade lib` to gather, read
/// and checked by `check_cell`.
pub fn cell_group(text: &str, origin: &str, cell: &str) -> Result<Group, String> {
    let top = statements(text, origin)?;
    let [group] = top.groups.as_slice() else {
        return Err(format!("{origin}: a cell's Liberty holds one cell group, and this one holds {}", top.groups.len()));
    };
    if group.kind != "cell" || !top.attributes.is_empty() {
        return Err(format!("{origin}: the file is not one cell group"));
    }
    if group.name() != cell {
        return Err(format!("{origin}: the cell group is {}, not {cell}", group.name()));
    }
    check_cell(group, origin)?;
    Ok(group.clone())
}

/// Checks that a cell holds every figure that the writer gives it: its area and leakage, the
/// capacitance of each input, at least one timing arc on each output, and for every arc its
/// timing tables and the power tables of its internal_power (for the timing from the other pin
/// of a dual-rail pair, those of the arc whose tables it repeats), each a full grid of numbers. A
/// combinational arc has all four timing tables and both power tables; a clear arc has the
/// falling ones and a preset arc the rising ones. A precharged cell's latch has its clear and
/// preset, each constraint its full grid, and the clock its least low width.
pub fn check_cell(cell: &Group, origin: &str) -> Result<(), String> {
    let name = cell.name();
    let number = |group: &Group, key: &str| group.number(key).map(|_| ()).map_err(|e| format!("{origin}: cell {name}: {e}"));
    number(cell, "area")?;
    number(cell, "cell_leakage_power")?;
    for state in cell.children("leakage_power") {
        number(state, "value")?;
    }
    for latch in cell.children("latch") {
        for key in ["clear", "preset"] {
            latch.simple(key).ok_or_else(|| format!("{origin}: cell {name}: {} has no {key}", latch.title()))?;
        }
    }
    for pin in cell.children("pin") {
        match pin.simple("direction") {
            Some("input") => {
                number(pin, "capacitance")?;
                for timing in pin.children("timing") {
                    let related =
                        timing.simple("related_pin").ok_or_else(|| format!("{origin}: cell {name}: {}: no related_pin", timing.title()))?;
                    let kind = timing.simple("timing_type").unwrap_or("combinational");
                    let context = format!("cell {name}, {kind} of {} to {related}", pin.name());
                    match kind {
                        "setup_rising" | "hold_rising" => {
                            constraint_grid(timing, "fall_constraint", origin, &context)?;
                        }
                        "min_pulse_width" => {
                            scalar(timing, "fall_constraint", origin, &context)?;
                        }
                        _ => {
                            return Err(format!(
                                "{origin}: {context}: an input's timing is a setup_rising or hold_rising constraint or a min_pulse_width"
                            ))
                        }
                    }
                }
            }
            Some("output") => {
                let mut arcs = 0;
                for timing in pin.children("timing") {
                    arcs += 1;
                    let related =
                        timing.simple("related_pin").ok_or_else(|| format!("{origin}: cell {name}: {}: no related_pin", timing.title()))?;
                    let when = timing.simple("when");
                    let context =
                        format!("cell {name}, {related} to {}{}", pin.name(), when.map(|w| format!(" when {w}")).unwrap_or_default());
                    let (delays, powers): (&[&str], &[&str]) = match timing.simple("timing_type") {
                        None | Some("combinational") => {
                            (&["cell_rise", "rise_transition", "cell_fall", "fall_transition"], &["rise_power", "fall_power"])
                        }
                        Some("clear") => (&["cell_fall", "fall_transition"], &["fall_power"]),
                        Some("preset") => (&["cell_rise", "rise_transition"], &["rise_power"]),
                        Some(other) => return Err(format!("{origin}: {context}: timing_type {other} is not one that the writer gives")),
                    };
                    for kind in delays {
                        full_grid(timing, kind, origin, &context)?;
                    }
                    let (power, _) = arc_power(pin, timing, origin, &context)?;
                    for kind in powers {
                        full_grid(power, kind, origin, &context)?;
                    }
                }
                if arcs == 0 {
                    return Err(format!("{origin}: cell {name}: output {} has no timing arc", pin.name()));
                }
            }
            other => return Err(format!("{origin}: cell {name}: {}: direction {other:?}", pin.title())),
        }
    }
    Ok(())
}

/// A table of one value, given once.
pub fn scalar(group: &Group, kind: &str, origin: &str, context: &str) -> Result<f64, String> {
    let mut tables = group.children(kind);
    let table = tables.next().ok_or_else(|| format!("{origin}: {context}: no {kind}"))?;
    if tables.next().is_some() {
        return Err(format!("{origin}: {context}: {kind} is given twice"));
    }
    let values = table.attributes.iter().find(|a| a.name == "values").map(|a| a.values.clone()).unwrap_or_default();
    match values.as_slice() {
        [value] => number(value).ok_or_else(|| format!("{origin}: {context}: {kind}: '{value}' is not a number")),
        _ => Err(format!("{origin}: {context}: {kind} at line {} holds {} values where one belongs", table.line, values.len())),
    }
}

/// A constraint table given once, over the constraint slews for both pins.
fn constraint_grid(group: &Group, kind: &str, origin: &str, context: &str) -> Result<Lut, String> {
    if group.children(kind).count() > 1 {
        return Err(format!("{origin}: {context}: {kind} is given twice"));
    }
    let table = lut(group, kind, origin, context)?;
    let count = crate::precharged::CONSTRAINT_SLEWS.len();
    if table.index_1.len() != count || table.index_2.len() != count {
        return Err(format!(
            "{origin}: {context}: {kind}: the table is {} by {}, where the constraint grid is {count} by {count}",
            table.index_1.len(),
            table.index_2.len()
        ));
    }
    Ok(table)
}

/// A table given once, over every slew and load of the library's grid.
fn full_grid(group: &Group, kind: &str, origin: &str, context: &str) -> Result<Lut, String> {
    if group.children(kind).count() > 1 {
        return Err(format!("{origin}: {context}: {kind} is given twice"));
    }
    let table = lut(group, kind, origin, context)?;
    if table.index_1.len() != SLEWS.len() || table.index_2.len() != LOAD_FACTORS.len() {
        return Err(format!(
            "{origin}: {context}: {kind}: the table is {} by {}, where the library's grid is {} by {}",
            table.index_1.len(),
            table.index_2.len(),
            SLEWS.len(),
            LOAD_FACTORS.len()
        ));
    }
    Ok(table)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) const SMALL: &str = r#"/* generated by oxcade lib inv --corner tt */
library ("small") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    cell ("inv") {
        area : 2.5;
        cell_leakage_power : 0.5;
        leakage_power () {
            value : 0.25;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.001, 0.002");
                    values ("1, 2", \
"3, 4");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.001, 0.002");
                    values ("0.1, 0.2", \
"0.3, 0.4");
                }
            }
        }
    }
}
"#;

    fn timing(library: &Library) -> &Group {
        library.cell("inv").unwrap().child("pin", "Y").unwrap().children("timing").next().unwrap()
    }

    #[test]
    fn reads_groups_attributes_and_tables() {
        let library = Library::parse(SMALL, "small.lib").unwrap();
        assert_eq!(library.name(), "small");
        assert_eq!(library.command.as_deref(), Some("oxcade lib inv --corner tt"));
        let cell = library.cell("inv").unwrap();
        assert_eq!(cell.number("area").unwrap(), 2.5);
        assert_eq!(cell.child("pin", "A").unwrap().number("capacitance").unwrap(), 0.002);
        let table = lut(timing(&library), "cell_rise", "small.lib", "A to Y").unwrap();
        assert_eq!(table.index_1, vec![0.01, 0.05]);
        assert_eq!(table.values, vec![vec![0.1, 0.2], vec![0.3, 0.4]]);
    }

    #[test]
    fn reads_the_kit_syntax() {
        let text = "library (\"kit\") {\n    define(def_sim_opt,library,string);\n    technology(\"cmos\");\n    \
                    time_unit : \"1ns\" ;\n    leakage_power_unit : \"1nW\";\n    capacitive_load_unit(1.0000000000, \"pf\");\n    \
                    /* a comment\n       over two lines */\n    default_wire_load_mode : top;\n    cell (\"x\") {\n        \
                    area :  8.758400000;\n    }\n}\n";
        let library = Library::parse(text, "kit.lib").unwrap();
        assert_eq!(library.command, None);
        assert_eq!(library.root.simple("default_wire_load_mode"), Some("top"));
        assert_eq!(library.cell("x").unwrap().number("area").unwrap(), 8.7584);
        assert_eq!(library.cell("x").unwrap().line, 10);
    }

    #[test]
    fn a_truncated_file_names_the_open_group() {
        let cut = &SMALL[..SMALL.find("cell_rise").unwrap()];
        let error = Library::parse(cut, "cut.lib").unwrap_err();
        assert!(error.contains("cut.lib: the file ends inside timing () opened at line 29"), "{error}");
        let error = Library::parse(&SMALL[..SMALL.find("1, 2").unwrap()], "cut.lib").unwrap_err();
        assert!(error.contains("a string that never ends"), "{error}");
        let error = Library::parse("", "empty.lib").unwrap_err();
        assert!(error.contains("holds 0"), "{error}");
    }

    #[test]
    fn a_garbled_file_names_the_line() {
        for (from, to, expected) in [
            ("area : 2.5;", "area 2.5;", "line 7: area is followed by '2.5'"),
            ("pin (\"A\") {", "pin (\"A\" {", "line 13: '{' in the list of pin"),
            ("values (\"0.1, 0.2\", \\", "values (\"0.1, 0.2\", \\ x", "a backslash that does not end its line"),
            ("time_unit : \"1ns\";", "time_unit : ;", "line 3: ';' where the value of time_unit belongs"),
            ("time_unit : \"1ns\";", "time_unit : \"1ps\";", "time_unit is 1ps"),
            ("}\n}\n", "}\n}\n}\n", "line 41: '}' where an attribute or a group belongs"),
            ("/* generated", "/ * generated", "line 1: / is followed by '*'"),
        ] {
            assert!(SMALL.contains(from), "{from}");
            let error = Library::parse(&SMALL.replacen(from, to, 1), "bad.lib").unwrap_err();
            assert!(error.starts_with("bad.lib: "), "{error}");
            assert!(error.contains(expected), "{to}: {error}");
        }
    }

    #[test]
    fn a_missing_cell_or_table_is_named() {
        let library = Library::parse(SMALL, "small.lib").unwrap();
        let error = library.cell("nand2").unwrap_err();
        assert_eq!(error, "small.lib: library small has no cell nand2");
        let error = lut(timing(&library), "cell_fall", "small.lib", "cell inv, A to Y").unwrap_err();
        assert_eq!(error, "small.lib: cell inv, A to Y: no cell_fall table");
    }

    #[test]
    fn a_garbled_table_is_refused() {
        for (from, to, expected) in [
            ("\"0.3, 0.4\"", "\"0.3, abc\"", "values: 'abc' is not a number"),
            ("\"0.3, 0.4\"", "\"0.3\"", "the values are not 2 rows of 2"),
            (
                "index_2 (\"0.001, 0.002\");\n                    values (\"0.1",
                "index_2 (\"0.002, 0.001\");\n                    values (\"0.1",
                "index_2",
            ),
        ] {
            let library = Library::parse(&SMALL.replacen(from, to, 1), "bad.lib").unwrap();
            let error = lut(timing(&library), "cell_rise", "bad.lib", "A to Y").unwrap_err();
            assert!(error.contains(expected), "{error}");
            assert!(error.contains("cell_rise at line 31"), "{error}");
        }
    }

    fn grid(index_1: &[f64], index_2: &[f64], values: &[&[f64]]) -> Lut {
        Lut { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: values.iter().map(|row| row.to_vec()).collect() }
    }

    #[test]
    fn interpolates_bilinearly() {
        let rising = grid(&[0.0, 1.0, 3.0], &[10.0, 20.0], &[&[1.0, 2.0], &[3.0, 4.0], &[7.0, 10.0]]);
        // on grid nodes, the values themselves
        assert_eq!(rising.interpolate(1.0, 20.0).unwrap(), 4.0);
        assert_eq!(rising.interpolate(0.0, 10.0).unwrap(), 1.0);
        assert_eq!(rising.interpolate(3.0, 20.0).unwrap(), 10.0);
        // (0.5, 15): a quarter of each corner, (1 + 2 + 3 + 4) / 4
        assert!((rising.interpolate(0.5, 15.0).unwrap() - 2.5).abs() < 1e-12);
        // (2, 12): t = 0.5, u = 0.2, so 0.4 * 3 + 0.4 * 7 + 0.1 * 4 + 0.1 * 10
        assert!((rising.interpolate(2.0, 12.0).unwrap() - 5.4).abs() < 1e-12);
        // on a node of one index and between nodes of the other: 3 + 0.25 * (4 - 3)
        assert!((rising.interpolate(1.0, 12.5).unwrap() - 3.25).abs() < 1e-12);

        // values that fall along both indices
        let falling = grid(&[0.0, 1.0, 3.0], &[10.0, 20.0], &[&[10.0, 7.0], &[4.0, 3.0], &[2.0, -1.0]]);
        assert_eq!(falling.interpolate(1.0, 10.0).unwrap(), 4.0);
        // (2, 12): 0.4 * 4 + 0.4 * 2 + 0.1 * 3 + 0.1 * -1
        assert!((falling.interpolate(2.0, 12.0).unwrap() - 2.6).abs() < 1e-12);

        // the same table with its indices swapped gives the same value at the swapped point
        let swapped = grid(&[10.0, 20.0], &[0.0, 1.0, 3.0], &[&[1.0, 3.0, 7.0], &[2.0, 4.0, 10.0]]);
        assert!((swapped.interpolate(12.0, 2.0).unwrap() - 5.4).abs() < 1e-12);
        assert_eq!(swapped.interpolate(20.0, 1.0).unwrap(), 4.0);
    }

    #[test]
    fn interpolation_stays_inside_its_index() {
        let table = grid(&[0.0, 1.0], &[10.0, 20.0], &[&[1.0, 2.0], &[3.0, 4.0]]);
        assert!(table.interpolate(1.5, 15.0).unwrap_err().contains("index_1: 1.5 lies outside the index"));
        assert!(table.interpolate(0.5, 5.0).unwrap_err().contains("index_2: 5 lies outside the index"));
        assert!(table.interpolate(f64::NAN, 15.0).is_err());
        let single = grid(&[0.0], &[10.0, 20.0], &[&[1.0, 2.0]]);
        assert!(single.interpolate(0.0, 15.0).unwrap_err().contains("one point"));
        let backwards = grid(&[1.0, 0.0], &[10.0, 20.0], &[&[1.0, 2.0], &[3.0, 4.0]]);
        assert!(backwards.interpolate(0.5, 15.0).unwrap_err().contains("not strictly increasing"));
    }

    /// One cell's group, cut from the committed tt library as `oxcade char` wrote it.
    pub(crate) fn committed_cell(cell: &str) -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../lib/oxcade__tt_025C_1v80.lib");
        let text = std::fs::read_to_string(path).unwrap();
        let start = text.find(&format!("    cell (\"{cell}\") {{")).unwrap();
        let end = text[start + 1..].find("    cell (\"").map(|at| start + 1 + at).unwrap_or(text.len() - 2);
        text[start..end].to_string()
    }

    #[test]
    fn every_committed_cell_passes() {
        for cell in ["ox_inv_4", "ox_buf_8", "ox_dcvsxor2_2", "ox_tap"] {
            let group = cell_group(&committed_cell(cell), "cell.lib", cell).unwrap();
            assert_eq!(group.name(), cell);
        }
    }

    #[test]
    fn a_partner_timing_takes_the_power_of_the_arc_whose_tables_it_repeats() {
        let text = crate::liberty::write::cell(&crate::dual_rail_example()).unwrap();
        let group = cell_group(&text, "x.lib", "ox_dcvsxor2_2").unwrap();
        let q = group.child("pin", "Q").unwrap();
        let timings: Vec<&Group> = q.children("timing").collect();
        let (power, shared) = arc_power(q, timings[1], "x.lib", "AN to Q").unwrap();
        assert!(shared);
        assert_eq!((power.simple("related_pin"), power.simple("when")), (Some("A"), Some("BN")));
        let (power, shared) = arc_power(q, timings[0], "x.lib", "A to Q").unwrap();
        assert!(!shared && power.simple("related_pin") == Some("A"));

        // the second timing group of Q is the partner of the first; a table or sense of its own loses it
        let partner = text.match_indices("            timing () {").nth(1).unwrap().0;
        let (head, tail) = text.split_at(partner);
        for (from, to) in
            [("0.1600000, 0.1610000", "0.1600000, 0.1611000"), ("timing_sense : \"negative_unate\"", "timing_sense : \"positive_unate\"")]
        {
            assert!(tail.contains(from), "{from}");
            let error = cell_group(&format!("{head}{}", tail.replacen(from, to, 1)), "x.lib", "ox_dcvsxor2_2").unwrap_err();
            assert!(error.contains("AN to Q when") && error.contains("no internal_power"), "{from}: {error}");
        }
    }

    /// The error for the inverter's group with its first `from` replaced by `to`.
    fn damaged(from: &str, to: &str) -> String {
        let text = committed_cell("ox_inv_4");
        assert!(text.contains(from), "{from}");
        cell_group(&text.replacen(from, to, 1), "cell.lib", "ox_inv_4").unwrap_err()
    }

    /// The inverter's group with the first group of `kind` taken out whole.
    fn without(kind: &str) -> String {
        let text = committed_cell("ox_inv_4");
        let start = text.find(&format!("{kind} (")).unwrap();
        let start = text[..start].rfind('\n').unwrap() + 1;
        let indent = text[start..].len() - text[start..].trim_start().len();
        let end = text[start..].find(&format!("\n{}}}\n", " ".repeat(indent))).unwrap() + start + indent + 3;
        format!("{}{}", &text[..start], &text[end..])
    }

    #[test]
    fn a_missing_table_or_group_fails_naming_it() {
        for (kind, expected) in [
            ("cell_rise", "cell.lib: cell ox_inv_4, A to Y: no cell_rise table"),
            ("fall_transition", "cell.lib: cell ox_inv_4, A to Y: no fall_transition table"),
            ("rise_power", "cell.lib: cell ox_inv_4, A to Y: no rise_power table"),
            ("internal_power", "cell.lib: cell ox_inv_4, A to Y: no internal_power"),
            ("timing", "cell.lib: cell ox_inv_4: output Y has no timing arc"),
        ] {
            let text = without(kind);
            assert!(text.matches('{').count() == text.matches('}').count(), "{kind}");
            assert_eq!(cell_group(&text, "cell.lib", "ox_inv_4").unwrap_err(), expected);
        }
        let error = cell_group("", "cell.lib", "ox_inv_4").unwrap_err();
        assert_eq!(error, "cell.lib: a cell's Liberty holds one cell group, and this one holds 0");
        let error = cell_group(&committed_cell("ox_inv_4"), "cell.lib", "ox_buf_8").unwrap_err();
        assert_eq!(error, "cell.lib: the cell group is ox_inv_4, not ox_buf_8");
        let two = format!("{}{}", committed_cell("ox_inv_4"), committed_cell("ox_tap"));
        assert!(cell_group(&two, "cell.lib", "ox_inv_4").unwrap_err().contains("holds 2"));
    }

    #[test]
    fn a_cut_file_fails_naming_the_open_group() {
        let text = committed_cell("ox_inv_4");
        let error = cell_group(&text[..text.len() / 2], "cell.lib", "ox_inv_4").unwrap_err();
        assert!(error.starts_with("cell.lib: "), "{error}");
        assert!(error.contains("a string that never ends") || error.contains("the file ends inside"), "{error}");
        // one closing brace short of whole
        let error = cell_group(&text[..text.trim_end().len() - 1], "cell.lib", "ox_inv_4").unwrap_err();
        assert!(error.contains("the file ends inside cell (ox_inv_4) opened at line 1"), "{error}");
    }

    #[test]
    fn a_short_long_or_garbled_row_fails() {
        let text = committed_cell("ox_inv_4");
        let values = text.find("cell_rise (").map(|at| at + text[at..].find("values (\"").unwrap() + 9).unwrap();
        let row = &text[values..values + text[values..].find('"').unwrap()];
        let items: Vec<&str> = row.split(", ").collect();
        assert_eq!(items.len(), 7);
        let short = items[..6].join(", ");
        assert!(damaged(row, &short).ends_with("cell_rise at line 74: the values are not 7 rows of 7"), "{}", damaged(row, &short));
        let long = format!("{row}, {}", items[6]);
        assert!(damaged(row, &long).ends_with("the values are not 7 rows of 7"));
        let garbled = row.replacen(items[3], &items[3].replacen('.', "x", 1), 1);
        assert!(
            damaged(row, &garbled).contains(&format!("cell_rise at line 74: values: '{}' is not a number", items[3].replacen('.', "x", 1)))
        );
        assert!(damaged(row, &row.replacen(items[3], "nan", 1)).contains("values: 'nan' is not a number"));
        let empty = damaged(row, &row.replacen(items[3], "", 1));
        assert!(empty.contains("values: '' is not a number"), "{empty}");
    }

    #[test]
    fn a_table_off_the_grid_or_given_twice_fails() {
        let text = committed_cell("ox_inv_4");
        let index = text.find("index_1 (\"").map(|at| at + 10).unwrap();
        let list = &text[index..index + text[index..].find('"').unwrap()];
        let first = list.split(", ").next().unwrap();
        let fewer = list.replacen(&format!("{first}, "), "", 1);
        let error = damaged(&format!("\"{list}\");\n"), &format!("\"{fewer}\");\n"));
        assert!(error.contains("the values are not 6 rows of 7"), "{error}");

        // a grid of 6 by 7 that is whole in itself is still off the library's grid
        let start = text.find("rise_power (").unwrap();
        let table = &text[start..start + text[start..].find("}\n").unwrap()];
        let mut lines: Vec<String> = table.lines().map(str::to_string).collect();
        lines[1] = lines[1].replacen(&format!("{first}, "), "", 1);
        let values = lines.iter().position(|l| l.contains("values (")).unwrap();
        let opening = lines[values].split("values (").next().unwrap().to_string();
        lines.remove(values);
        lines[values] = format!("{opening}values ({}", lines[values].trim_start());
        let six = lines.join("\n");
        let error = cell_group(&text.replacen(table, &six, 1), "cell.lib", "ox_inv_4").unwrap_err();
        assert!(error.ends_with("rise_power: the table is 6 by 7, where the library's grid is 7 by 7"), "{error}");

        let timing = text.find("            timing () {").unwrap();
        let cell_rise = &text[text.find("cell_rise (").unwrap()..];
        let cell_rise = &cell_rise[..cell_rise.find("}\n").unwrap() + 2];
        let twice = format!("{}                {cell_rise}{}", &text[..timing + 24], &text[timing + 24..]);
        let error = cell_group(&twice, "cell.lib", "ox_inv_4").unwrap_err();
        assert_eq!(error, "cell.lib: cell ox_inv_4, A to Y: cell_rise is given twice");
    }

    #[test]
    fn a_garbled_figure_of_the_cell_fails() {
        assert!(damaged("area : 12.5120;", "area : 12.5x20;")
            .contains("cell ox_inv_4: cell (ox_inv_4) at line 1: area is '12.5x20', not a number"));
        assert!(damaged("capacitance : ", "capacitance_x : ").contains("pin (A) at line 32 has no capacitance"));
        assert!(damaged("direction : \"output\";", "direction : \"outward\";").contains("direction Some(\"outward\")"));
        assert!(damaged("related_pin : \"A\";\n                timing_sense", "timing_sense").contains("no related_pin"));
    }

    /// The precharged example's group with its first `from` replaced by `to`.
    fn latch_damaged(from: &str, to: &str) -> Result<Group, String> {
        let text = crate::liberty::write::cell(&crate::precharged::example()).unwrap();
        assert!(text.contains(from), "{from}");
        cell_group(&text.replacen(from, to, 1), "n.lib", "ox_dnand3pc_2")
    }

    #[test]
    fn a_latch_missing_a_table_or_a_key_fails_naming_it() {
        assert!(latch_damaged("area", "area").is_ok());
        for (from, to, words) in [
            ("            preset : \"!CLK\";\n", "", "has no preset"),
            (
                "fall_constraint (\"constraint_4x4\")",
                "rise_constraint (\"constraint_4x4\")",
                "setup_rising of A to CLK: no fall_constraint",
            ),
            (
                "index_1 (\"0.0100000, 0.0500000, 0.2500000, 1.5000000\");",
                "index_1 (\"0.0100000, 0.0500000, 1.5000000\");",
                "the values are not 3 rows of 4",
            ),
            ("timing_type : \"hold_rising\";", "timing_type : \"recovery_rising\";", "a setup_rising or hold_rising constraint"),
            ("values (\"0.2575000\");", "values (\"0.2575000\", \"0.3\");", "holds 2 values where one belongs"),
            ("values (\"0.2575000\");", "values (\"0.25x\");", "'0.25x' is not a number"),
            (
                "timing_type : \"min_pulse_width\";\n                fall_constraint",
                "timing_type : \"min_pulse_width\";\n                rise_constraint",
                "no fall_constraint",
            ),
            (
                "timing_type : \"clear\";\n                cell_fall",
                "timing_type : \"clear\";\n                cell_rise",
                "no cell_fall table",
            ),
            ("timing_type : \"preset\";", "timing_type : \"three_state_enable\";", "timing_type three_state_enable"),
        ] {
            let error = latch_damaged(from, to).unwrap_err();
            assert!(error.starts_with("n.lib: ") && error.contains(words), "{to}: {error}");
        }
    }

    #[test]
    fn a_clear_arc_needs_its_fall_power_and_a_preset_arc_its_rise_power() {
        let text = crate::liberty::write::cell(&crate::precharged::example()).unwrap();
        let start = text.find("                rise_power (").unwrap();
        let end = start + text[start..].find("                }\n").unwrap() + 18;
        let error = cell_group(&format!("{}{}", &text[..start], &text[end..]), "n.lib", "ox_dnand3pc_2").unwrap_err();
        assert!(error.contains("CLK to Y: no rise_power table"), "{error}");
    }
}
