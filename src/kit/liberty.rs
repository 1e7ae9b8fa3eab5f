// Kit Liberty reader

use std::path::Path;

use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};

use super::read_kit_file;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub attributes: Vec<(String, String)>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: Option<String>,
    pub timing_type: String,
    pub when: Option<String>,
    /// carried from the kit, such as related_output_pin
    #[serde(default)]
    pub attributes: Vec<(String, String)>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub attributes: Vec<(String, String)>,
    pub timings: Vec<Timing>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Latch {
    pub variables: (String, String),
    pub attributes: Vec<(String, String)>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellStructure {
    pub name: String,
    pub attributes: Vec<(String, String)>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub leakage_when: Vec<String>,
    pub latch: Option<Latch>,
}

// Attributes carried from the kit, all of them names or expressions
const CELL_ATTRIBUTES: &[&str] = &[
    "always_on",
    "is_isolation_cell",
    "cell_footprint",
    "dont_use",
    "dont_touch",
    "is_level_shifter",
    "switch_cell_type",
    "retention_cell",
];
const PG_PIN_ATTRIBUTES: &[&str] = &["related_bias_pin", "physical_connection"];
const PIN_ATTRIBUTES: &[&str] = &[
    "related_power_pin",
    "related_ground_pin",
    "clock",
    "power_down_function",
    "isolation_cell_data_pin",
    "isolation_cell_enable_pin",
    "isolation_enable_condition",
    "always_on",
    "three_state",
    "state_function",
    "internal_node",
];
const TIMING_ATTRIBUTES: &[&str] = &["related_output_pin"];
const LATCH_ATTRIBUTES: &[&str] = &[
    "enable",
    "data_in",
    "clear",
    "preset",
    "clear_preset_var1",
    "clear_preset_var2",
    "enable_also",
];

// Groups that hold only numbers or power arcs, which the bench measures itself
const CELL_GROUPS_DROPPED: &[&str] = &["dynamic_current", "leakage_current", "intrinsic_parasitic"];
const PIN_GROUPS_DROPPED: &[&str] = &[
    "internal_power",
    "receiver_capacitance",
    "ccsn_first_stage",
    "ccsn_last_stage",
    "input_ccb",
    "output_ccb",
    "electromigration",
];

pub fn read_cell(path: &Path, cell: &str) -> Result<CellStructure> {
    let text = read_kit_file(path)?;
    let library = parse_library(
        &text,
        &|kind, names| kind == "cell" && names == [cell],
        false,
    )
    .map_err(|error| anyhow!("{}: {error}", path.display()))?;

    let mut found = library.groups("cell");
    let group = match (found.next(), found.next()) {
        (Some(group), None) => group,
        (None, _) => bail!("cell {cell} is not in {}", path.display()),
        (Some(first), Some(second)) => bail!(
            "cell {cell} is defined twice in {} (lines {} and {})",
            path.display(),
            first.line,
            second.line
        ),
    };
    CellStructure::from_group(group).map_err(|error| anyhow!("{}: {error}", path.display()))
}

impl CellStructure {
    pub fn pin(&self, name: &str) -> Result<&Pin> {
        match self.pins.iter().find(|pin| pin.name == name) {
            Some(pin) => Ok(pin),
            None => {
                let names: Vec<&str> = self.pins.iter().map(|pin| pin.name.as_str()).collect();
                bail!(
                    "cell {} has no pin {name} (pins: {})",
                    self.name,
                    names.join(", ")
                )
            }
        }
    }

    pub fn inputs(&self) -> Vec<&Pin> {
        self.pins
            .iter()
            .filter(|pin| pin.direction == "input" || pin.direction == "inout")
            .collect()
    }

    pub fn outputs(&self) -> Vec<&Pin> {
        self.pins
            .iter()
            .filter(|pin| pin.direction == "output" || pin.direction == "inout")
            .collect()
    }

    pub fn attribute(&self, name: &str) -> Option<&str> {
        lookup(&self.attributes, name)
    }

    pub fn from_group(group: &Group) -> Result<CellStructure> {
        let name = group.single_name()?;
        let mut cell = CellStructure {
            name: name.clone(),
            attributes: Vec::new(),
            pg_pins: Vec::new(),
            pins: Vec::new(),
            leakage_when: Vec::new(),
            latch: None,
        };

        for statement in &group.statements {
            match statement {
                Statement::Simple {
                    name: attribute,
                    value,
                    ..
                } => {
                    if CELL_ATTRIBUTES.contains(&attribute.as_str()) {
                        cell.attributes
                            .push((attribute.clone(), value.text.clone()));
                    }
                }
                Statement::Complex {
                    name: attribute,
                    line,
                    ..
                } => {
                    bail!("line {line}: complex attribute {attribute} of cell {name} is not read")
                }
                Statement::Group(child) => match child.kind.as_str() {
                    "pg_pin" => cell.pg_pins.push(read_pg_pin(child)?),
                    "pin" => cell.pins.push(read_pin(child)?),
                    "leakage_power" => match child.simple("when")? {
                        Some(when) => cell.leakage_when.push(when.text.clone()),
                        None => bail!(
                            "line {}: leakage_power of cell {name} has no when",
                            child.line
                        ),
                    },
                    "latch" => {
                        if cell.latch.is_some() {
                            bail!("line {}: cell {name} has a second latch group", child.line);
                        }
                        cell.latch = Some(read_latch(child)?);
                    }
                    kind if CELL_GROUPS_DROPPED.contains(&kind) => {}
                    kind => bail!(
                        "line {}: group {kind} of cell {name} is not read",
                        child.line
                    ),
                },
            }
        }

        // Reject repeats, since a second value would be silently lost
        check_unique(&cell.attributes, &format!("cell {name}"))?;
        check_unique_names(
            cell.pg_pins.iter().map(|pin| &pin.name),
            &format!("pg_pin of cell {name}"),
        )?;
        check_unique_names(
            cell.pins.iter().map(|pin| &pin.name),
            &format!("pin of cell {name}"),
        )?;
        Ok(cell)
    }
}

impl Pin {
    pub fn attribute(&self, name: &str) -> Option<&str> {
        lookup(&self.attributes, name)
    }
}

fn read_pg_pin(group: &Group) -> Result<PgPin> {
    let name = group.single_name()?;
    let pg_type = group.required_text("pg_type")?;
    let voltage_name = group.required_text("voltage_name")?;
    let attributes = group.whitelisted(PG_PIN_ATTRIBUTES)?;
    Ok(PgPin {
        name,
        pg_type,
        voltage_name,
        attributes,
    })
}

fn read_pin(group: &Group) -> Result<Pin> {
    let name = group.single_name()?;
    let direction = group.required_text("direction")?;
    let function = group.simple("function")?.map(|value| value.text.clone());
    let attributes = group.whitelisted(PIN_ATTRIBUTES)?;

    let mut timings = Vec::new();
    for child in group.child_groups() {
        match child.kind.as_str() {
            "timing" => timings.push(read_timing(child)?),
            kind if PIN_GROUPS_DROPPED.contains(&kind) => {}
            kind => bail!(
                "line {}: group {kind} of pin {name} is not read",
                child.line
            ),
        }
    }
    Ok(Pin {
        name,
        direction,
        function,
        attributes,
        timings,
    })
}

fn read_timing(group: &Group) -> Result<Timing> {
    let related_pin = group.required_text("related_pin")?;
    let timing_sense = group
        .simple("timing_sense")?
        .map(|value| value.text.clone());
    let timing_type = match group.simple("timing_type")? {
        Some(value) => value.text.clone(),
        None => "combinational".to_string(),
    };
    let when = group.simple("when")?.map(|value| value.text.clone());
    let attributes = group.whitelisted(TIMING_ATTRIBUTES)?;
    Ok(Timing {
        related_pin,
        timing_sense,
        timing_type,
        when,
        attributes,
    })
}

fn read_latch(group: &Group) -> Result<Latch> {
    let variables = match group.names.as_slice() {
        [first, second] => (first.text.clone(), second.text.clone()),
        _ => bail!("line {}: latch group must name two variables", group.line),
    };
    if let Some(child) = group.child_groups().next() {
        bail!(
            "line {}: group {} inside the latch is not read",
            child.line,
            child.kind
        );
    }
    let attributes = group.whitelisted(LATCH_ATTRIBUTES)?;
    Ok(Latch {
        variables,
        attributes,
    })
}

fn lookup<'a>(attributes: &'a [(String, String)], name: &str) -> Option<&'a str> {
    attributes
        .iter()
        .find(|(key, _)| key == name)
        .map(|(_, value)| value.as_str())
}

fn check_unique(attributes: &[(String, String)], owner: &str) -> Result<()> {
    check_unique_names(
        attributes.iter().map(|(name, _)| name),
        &format!("attribute of {owner}"),
    )
}

fn check_unique_names<'a>(names: impl Iterator<Item = &'a String>, what: &str) -> Result<()> {
    let mut seen: Vec<&String> = Vec::new();
    for name in names {
        if seen.contains(&name) {
            bail!("{what} {name} is given twice");
        }
        seen.push(name);
    }
    Ok(())
}

// Liberty syntax

/// An attribute value or group name, without its quotes.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub text: String,
    pub quoted: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Statement {
    Simple {
        name: String,
        value: Value,
        line: usize,
    },
    Complex {
        name: String,
        args: Vec<Value>,
        line: usize,
    },
    Group(Group),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<Value>,
    pub line: usize,
    pub statements: Vec<Statement>,
    /// false when the text ended inside the group, as it does for a header
    pub closed: bool,
}

impl Group {
    /// The simple attribute `name`, or an error if it is given twice.
    pub fn simple(&self, name: &str) -> Result<Option<&Value>> {
        let mut found: Option<(&Value, usize)> = None;
        for statement in &self.statements {
            if let Statement::Simple {
                name: key,
                value,
                line,
            } = statement
            {
                if key == name {
                    if let Some((_, first)) = found {
                        bail!("attribute {name} is given twice (lines {first} and {line})");
                    }
                    found = Some((value, *line));
                }
            }
        }
        Ok(found.map(|(value, _)| value))
    }

    /// The line of the simple attribute `name`, if present.
    pub fn simple_line(&self, name: &str) -> Option<usize> {
        self.statements
            .iter()
            .find_map(|statement| match statement {
                Statement::Simple {
                    name: key, line, ..
                } if key == name => Some(*line),
                _ => None,
            })
    }

    pub fn required_text(&self, name: &str) -> Result<String> {
        match self.simple(name)? {
            Some(value) => Ok(value.text.clone()),
            None => bail!(
                "line {}: {} {} has no {name}",
                self.line,
                self.kind,
                self.names
                    .iter()
                    .map(|value| value.text.as_str())
                    .collect::<Vec<_>>()
                    .join(",")
            ),
        }
    }

    /// Complex attributes called `name`, in file order, with their lines.
    pub fn complex<'a>(&'a self, name: &'a str) -> impl Iterator<Item = (&'a [Value], usize)> + 'a {
        self.statements
            .iter()
            .filter_map(move |statement| match statement {
                Statement::Complex {
                    name: key,
                    args,
                    line,
                } if key == name => Some((args.as_slice(), *line)),
                _ => None,
            })
    }

    pub fn child_groups(&self) -> impl Iterator<Item = &Group> {
        self.statements
            .iter()
            .filter_map(|statement| match statement {
                Statement::Group(group) => Some(group),
                _ => None,
            })
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.child_groups().filter(move |group| group.kind == kind)
    }

    pub fn single_name(&self) -> Result<String> {
        match self.names.as_slice() {
            [name] => Ok(name.text.clone()),
            _ => bail!(
                "line {}: {} group must have exactly one name",
                self.line,
                self.kind
            ),
        }
    }

    fn whitelisted(&self, names: &[&str]) -> Result<Vec<(String, String)>> {
        let mut attributes = Vec::new();
        for statement in &self.statements {
            if let Statement::Simple { name, value, line } = statement {
                if names.contains(&name.as_str()) {
                    if attributes
                        .iter()
                        .any(|(key, _): &(String, String)| key == name)
                    {
                        bail!(
                            "line {line}: attribute {name} is given twice in {} group",
                            self.kind
                        );
                    }
                    attributes.push((name.clone(), value.text.clone()));
                }
            }
        }
        Ok(attributes)
    }
}

/// Parses a `library` group. Groups directly below the library are kept only
/// when `keep` accepts their kind and names; the rest are skipped unread.
/// With `allow_open`, the text may end inside the library group.
pub fn parse_library(
    text: &str,
    keep: &dyn Fn(&str, &[&str]) -> bool,
    allow_open: bool,
) -> Result<Group> {
    let mut parser = Parser {
        lexer: Lexer::new(text),
    };

    // Read the library head
    let line = match parser.lexer.next()? {
        Some((Token::Word("library"), line)) => line,
        Some((_, line)) => bail!("line {line}: expected a library group"),
        None => bail!("no library group"),
    };
    parser.expect(Token::Open, "( after library", line)?;
    let names = parser.arguments("library", line)?;
    parser.expect(Token::BraceOpen, "{ after library(...)", line)?;

    // Read the library body
    let mut library = Group {
        kind: "library".to_string(),
        names,
        line,
        statements: Vec::new(),
        closed: false,
    };
    loop {
        match parser.lexer.next()? {
            Some((Token::BraceClose, _)) => {
                library.closed = true;
                break;
            }
            Some((Token::Word(name), line)) => {
                if let Some(statement) = parser.statement(name, line, Some(keep))? {
                    library.statements.push(statement);
                }
            }
            Some((token, line)) => bail!("line {line}: unexpected {}", token.describe()),
            None if allow_open => break,
            None => bail!(
                "library group opened at line {} is not closed",
                library.line
            ),
        }
    }

    // Refuse trailing text
    if let Some((token, line)) = parser.lexer.next()? {
        bail!(
            "line {line}: unexpected {} after the library group",
            token.describe()
        );
    }
    Ok(library)
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Quoted(&'a str),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
}

impl Token<'_> {
    fn describe(&self) -> String {
        match self {
            Token::Word(word) => format!("'{word}'"),
            Token::Quoted(text) => format!("\"{text}\""),
            Token::Open => "(".to_string(),
            Token::Close => ")".to_string(),
            Token::BraceOpen => "{".to_string(),
            Token::BraceClose => "}".to_string(),
            Token::Colon => ":".to_string(),
            Token::Semicolon => ";".to_string(),
            Token::Comma => ",".to_string(),
        }
    }
}

struct Lexer<'a> {
    text: &'a str,
    position: usize,
    line: usize,
}

impl<'a> Lexer<'a> {
    fn new(text: &'a str) -> Lexer<'a> {
        Lexer {
            text,
            position: 0,
            line: 1,
        }
    }

    fn skip_blank(&mut self) -> Result<()> {
        let bytes = self.text.as_bytes();
        while self.position < bytes.len() {
            match bytes[self.position] {
                b'\n' => {
                    self.line += 1;
                    self.position += 1;
                }
                b' ' | b'\t' | b'\r' | b'\x0c' => self.position += 1,
                b'\\' => {
                    // Join a continued line
                    let mut next = self.position + 1;
                    while next < bytes.len() && matches!(bytes[next], b' ' | b'\t' | b'\r') {
                        next += 1;
                    }
                    if next < bytes.len() && bytes[next] != b'\n' {
                        bail!("line {}: stray backslash", self.line);
                    }
                    self.position = next;
                }
                b'/' if bytes.get(self.position + 1) == Some(&b'*') => {
                    let start = self.line;
                    match self.text[self.position + 2..].find("*/") {
                        Some(offset) => {
                            let end = self.position + 2 + offset + 2;
                            self.line += bytecount(&bytes[self.position..end]);
                            self.position = end;
                        }
                        None => bail!("line {start}: comment is not closed"),
                    }
                }
                _ => break,
            }
        }
        Ok(())
    }

    fn next(&mut self) -> Result<Option<(Token<'a>, usize)>> {
        self.skip_blank()?;
        let bytes = self.text.as_bytes();
        if self.position >= bytes.len() {
            return Ok(None);
        }
        let line = self.line;
        let start = self.position;
        let punctuation = match bytes[start] {
            b'(' => Some(Token::Open),
            b')' => Some(Token::Close),
            b'{' => Some(Token::BraceOpen),
            b'}' => Some(Token::BraceClose),
            b':' => Some(Token::Colon),
            b';' => Some(Token::Semicolon),
            b',' => Some(Token::Comma),
            _ => None,
        };
        if let Some(token) = punctuation {
            self.position += 1;
            return Ok(Some((token, line)));
        }

        // Read a quoted string, which may hold escaped quotes and continued lines
        if bytes[start] == b'"' {
            let mut end = start + 1;
            while end < bytes.len() && bytes[end] != b'"' {
                match bytes[end] {
                    b'\\' => {
                        if bytes.get(end + 1) == Some(&b'\n') {
                            self.line += 1;
                        }
                        end += 2;
                    }
                    b'\n' => {
                        self.line += 1;
                        end += 1;
                    }
                    _ => end += 1,
                }
            }
            if end >= bytes.len() {
                bail!("line {line}: string is not closed");
            }
            self.position = end + 1;
            return Ok(Some((Token::Quoted(&self.text[start + 1..end]), line)));
        }

        // Read a bare word
        let mut end = start;
        while end < bytes.len()
            && !matches!(
                bytes[end],
                b' ' | b'\t'
                    | b'\r'
                    | b'\n'
                    | b'('
                    | b')'
                    | b'{'
                    | b'}'
                    | b':'
                    | b';'
                    | b','
                    | b'"'
            )
        {
            end += 1;
        }
        self.position = end;
        Ok(Some((Token::Word(&self.text[start..end]), line)))
    }
}

fn bytecount(bytes: &[u8]) -> usize {
    bytes.iter().filter(|&&byte| byte == b'\n').count()
}

fn unquote(raw: &str) -> String {
    if !raw.contains('\\') {
        return raw.to_string();
    }

    // Drop backslash-newline joins and keep other escapes as written
    let mut text = String::with_capacity(raw.len());
    let mut characters = raw.chars().peekable();
    while let Some(character) = characters.next() {
        if character == '\\' {
            let mut lookahead = characters.clone();
            while matches!(lookahead.peek(), Some(' ' | '\t' | '\r')) {
                lookahead.next();
            }
            if lookahead.peek() == Some(&'\n') {
                lookahead.next();
                characters = lookahead;
                continue;
            }
        }
        text.push(character);
    }
    text
}

struct Parser<'a> {
    lexer: Lexer<'a>,
}

type Keep<'k> = &'k dyn Fn(&str, &[&str]) -> bool;

impl<'a> Parser<'a> {
    fn expect(&mut self, wanted: Token, what: &str, line: usize) -> Result<()> {
        match self.lexer.next()? {
            Some((token, _)) if token == wanted => Ok(()),
            Some((token, at)) => bail!("line {at}: expected {what}, found {}", token.describe()),
            None => bail!("line {line}: text ends where {what} was expected"),
        }
    }

    fn value(&mut self, name: &str, line: usize) -> Result<Value> {
        match self.lexer.next()? {
            Some((Token::Word(word), _)) => Ok(Value {
                text: word.to_string(),
                quoted: false,
            }),
            Some((Token::Quoted(raw), _)) => Ok(Value {
                text: unquote(raw),
                quoted: true,
            }),
            Some((token, at)) => bail!(
                "line {at}: {name} has {} where a value was expected",
                token.describe()
            ),
            None => bail!("line {line}: text ends inside {name}"),
        }
    }

    fn arguments(&mut self, name: &str, line: usize) -> Result<Vec<Value>> {
        let mut args = Vec::new();
        loop {
            match self.lexer.next()? {
                Some((Token::Close, _)) if args.is_empty() => return Ok(args),
                Some((Token::Word(word), _)) => args.push(Value {
                    text: word.to_string(),
                    quoted: false,
                }),
                Some((Token::Quoted(raw), _)) => args.push(Value {
                    text: unquote(raw),
                    quoted: true,
                }),
                Some((token, at)) => bail!(
                    "line {at}: {name}(...) has {} where a value was expected",
                    token.describe()
                ),
                None => bail!("line {line}: text ends inside {name}(...)"),
            }
            match self.lexer.next()? {
                Some((Token::Comma, _)) => {}
                Some((Token::Close, _)) => return Ok(args),
                Some((token, at)) => bail!(
                    "line {at}: {name}(...) has {} where , or ) was expected",
                    token.describe()
                ),
                None => bail!("line {line}: text ends inside {name}(...)"),
            }
        }
    }

    /// Reads one statement whose first word has been taken. A group that
    /// `keep` refuses is skipped and gives None.
    fn statement(
        &mut self,
        name: &str,
        line: usize,
        keep: Option<Keep>,
    ) -> Result<Option<Statement>> {
        match self.lexer.next()? {
            Some((Token::Colon, _)) => {
                let value = self.value(name, line)?;
                match self.lexer.next()? {
                    Some((Token::Semicolon, _)) => {}
                    Some((token, at)) => bail!(
                        "line {at}: attribute {name} ends with {} instead of ;",
                        token.describe()
                    ),
                    None => bail!("line {line}: text ends inside attribute {name}"),
                }
                Ok(Some(Statement::Simple {
                    name: name.to_string(),
                    value,
                    line,
                }))
            }
            Some((Token::Open, _)) => {
                let args = self.arguments(name, line)?;
                match self.lexer.next()? {
                    Some((Token::Semicolon, _)) => Ok(Some(Statement::Complex {
                        name: name.to_string(),
                        args,
                        line,
                    })),
                    Some((Token::BraceOpen, _)) => {
                        let names: Vec<&str> =
                            args.iter().map(|value| value.text.as_str()).collect();
                        if keep.is_some_and(|keep| !keep(name, &names)) {
                            self.skip_body(name, line)?;
                            return Ok(None);
                        }
                        let statements = self.body(name, line)?;
                        Ok(Some(Statement::Group(Group {
                            kind: name.to_string(),
                            names: args,
                            line,
                            statements,
                            closed: true,
                        })))
                    }
                    Some((token, at)) => bail!(
                        "line {at}: {name}(...) is followed by {} instead of ; or {{",
                        token.describe()
                    ),
                    None => bail!("line {line}: text ends after {name}(...)"),
                }
            }
            Some((token, at)) => bail!(
                "line {at}: {name} is followed by {} instead of : or (",
                token.describe()
            ),
            None => bail!("line {line}: text ends after {name}"),
        }
    }

    fn body(&mut self, kind: &str, line: usize) -> Result<Vec<Statement>> {
        let mut statements = Vec::new();
        loop {
            match self.lexer.next()? {
                Some((Token::BraceClose, _)) => return Ok(statements),
                Some((Token::Word(name), at)) => {
                    if let Some(statement) = self.statement(name, at, None)? {
                        statements.push(statement);
                    }
                }
                Some((token, at)) => {
                    bail!("line {at}: unexpected {} in {kind} group", token.describe())
                }
                None => bail!("{kind} group opened at line {line} is not closed"),
            }
        }
    }

    fn skip_body(&mut self, kind: &str, line: usize) -> Result<()> {
        let mut depth = 1usize;
        while depth > 0 {
            match self.lexer.next()? {
                Some((Token::BraceOpen, _)) => depth += 1,
                Some((Token::BraceClose, _)) => depth -= 1,
                Some(_) => {}
                None => bail!("{kind} group opened at line {line} is not closed"),
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn keep_all(_: &str, _: &[&str]) -> bool {
        true
    }

    #[test]
    fn reads_attributes_groups_and_continuations() {
        eprintln!("parse simple, complex, group, comment and continued line");
        let text = "library (demo) {\n  /* note\n  */ time_unit : \"1ns\" ;\n  cap(1.0, \"pf\");\n  values(\"1, 2\", \\\n    \"3, 4\");\n  pin (A) { direction : input; }\n}\n";
        let library = parse_library(text, &keep_all, false).unwrap();
        assert_eq!(library.names[0].text, "demo");
        assert_eq!(library.simple("time_unit").unwrap().unwrap().text, "1ns");
        assert_eq!(library.simple_line("time_unit"), Some(3));
        let (args, _) = library.complex("values").next().unwrap();
        assert_eq!(args.len(), 2);
        assert_eq!(args[1].text, "3, 4");
        let pin = library.groups("pin").next().unwrap();
        assert_eq!(pin.line, 7);
        assert_eq!(pin.required_text("direction").unwrap(), "input");
    }

    #[test]
    fn skips_refused_groups() {
        eprintln!("skip groups that keep refuses");
        let text = "library (demo) { cell (a) { area : 1; } cell (b) { area : 2; } }";
        let library =
            parse_library(text, &|kind, names| kind == "cell" && names == ["b"], false).unwrap();
        let cells: Vec<_> = library.groups("cell").collect();
        assert_eq!(cells.len(), 1);
        assert_eq!(cells[0].names[0].text, "b");
    }

    #[test]
    fn allows_an_open_library_only_when_asked() {
        eprintln!("open library group: accepted for a header, refused otherwise");
        let text = "library (demo) {\n  nom_voltage : 1.8;\n";
        assert!(parse_library(text, &keep_all, true).is_ok());
        let error = parse_library(text, &keep_all, false)
            .unwrap_err()
            .to_string();
        assert!(error.contains("not closed"), "{error}");
    }

    #[test]
    fn refuses_garbled_syntax() {
        eprintln!("garbled Liberty syntax fails with its line");
        let cases = [
            ("library (demo) {\n  a : 1\n}", "line 3"),
            ("library (demo) {\n  a 1;\n}", "line 2"),
            (
                "library (demo) {\n  pin (A) { direction : input;\n}",
                "not closed",
            ),
            ("library (demo) {\n  a : \"open;\n}", "string is not closed"),
            ("library (demo) {\n  /* open\n}", "comment is not closed"),
            ("library (demo) {\n  a(1 2);\n}", "line 2"),
            ("library (demo) {\n  a : 1; \\ b : 2;\n}", "stray backslash"),
            ("library (demo) { } extra : 1;", "after the library group"),
            ("cell (demo) { }", "expected a library group"),
            ("", "no library group"),
        ];
        for (text, expected) in cases {
            let error = parse_library(text, &keep_all, false)
                .unwrap_err()
                .to_string();
            assert!(error.contains(expected), "{text:?} gave {error}");
        }
    }

    #[test]
    fn refuses_a_repeated_attribute() {
        eprintln!("repeated attribute fails naming both lines");
        let text = "library (demo) {\n  a : 1;\n  a : 2;\n}";
        let library = parse_library(text, &keep_all, false).unwrap();
        let error = library.simple("a").unwrap_err().to_string();
        assert!(error.contains("lines 2 and 3"), "{error}");
    }

    #[test]
    fn joins_continued_lines_inside_strings() {
        eprintln!("backslash-newline inside a string is dropped");
        assert_eq!(unquote("1, 2, \\\n 3"), "1, 2,  3");
        assert_eq!(unquote("a\\\"b"), "a\\\"b");
    }
}
