// ---------------------------------------------------------------------------
// liberty_reader.rs    Liberty library reader on liberty_io
// ---------------------------------------------------------------------------

use crate::model::Table;
use anyhow::{Context, Result, anyhow, bail};
use liberty_io::{Group, Value};
use std::fmt;
use std::path::Path;

pub const DELAY_TABLES: [&str; 2] = ["cell_rise", "cell_fall"];
pub const SLEW_TABLES: [&str; 2] = ["rise_transition", "fall_transition"];
pub const CONSTRAINT_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];

// Time unit of the tables given in seconds
const SECONDS_UNIT: &str = "1ns";
const SECONDS_SCALE: f64 = 1e-9;

// ---------------------------------------------------------------------------
// Table keys and tables
// ---------------------------------------------------------------------------

// One table of one timing group
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcTable {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub table: String,
}

impl ArcTable {
    // A table of a timing group without a when condition
    pub fn new(cell: &str, pin: &str, related_pin: &str, timing_type: &str, table: &str) -> ArcTable {
        ArcTable {
            cell: cell.to_string(),
            pin: pin.to_string(),
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            when: None,
            table: table.to_string(),
        }
    }

    pub fn is_delay(&self) -> bool {
        DELAY_TABLES.contains(&self.table.as_str())
    }

    // "A→Y", with its condition where it has one
    pub fn path(&self) -> String {
        match &self.when {
            Some(when) => format!("{}→{} when {when}", self.related_pin, self.pin),
            None => format!("{}→{}", self.related_pin, self.pin),
        }
    }
}

impl fmt::Display for ArcTable {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "{} {} {} {}", self.cell, self.path(), self.timing_type, self.table)
    }
}

// A table in the library's own units. A table on one index holds one value
// a row.
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyTable {
    pub index_1: Vec<f64>,
    pub index_2: Option<Vec<f64>>,
    pub values: Vec<Vec<f64>>,
}

impl LibertyTable {
    pub fn columns(&self) -> usize {
        self.index_2.as_ref().map_or(1, Vec::len)
    }
}

// ---------------------------------------------------------------------------
// Library file
// ---------------------------------------------------------------------------

// A library parsed once, with the line of every group
pub struct LibertyFile {
    source: String,
    text: String,
    library: Group,
    places: Place,
}

impl LibertyFile {
    pub fn read(path: &Path) -> Result<LibertyFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read library {}", path.display()))?;
        LibertyFile::parse(&text, &path.display().to_string())
    }

    // Text that comes from no file is named by the source given
    pub fn parse(text: &str, source: &str) -> Result<LibertyFile> {
        let mut line = 1;
        let counted = text.chars().inspect(|&character| {
            if character == '\n' {
                line += 1;
            }
        });
        let library = liberty_io::read_liberty_chars(counted)
            .map_err(|error| anyhow!("cannot parse library {source}: the parser stops on line {}: {error}", line.min(text.lines().count().max(1))))?;
        if library.name != "library" {
            bail!("{source} line 1: the first group is {}, not library", library.name);
        }
        let places = group_places(text).with_context(|| format!("cannot place the groups of {source}"))?;
        check_places(&library, &places).with_context(|| format!("cannot place the groups of {source}"))?;
        Ok(LibertyFile { source: source.to_string(), text: text.to_string(), library, places })
    }

    pub fn source(&self) -> &str {
        &self.source
    }

    pub fn library(&self) -> Node<'_> {
        Node { group: &self.library, place: &self.places, file: self }
    }

    // Every cell by its name, each named once, and at least one
    pub fn cells(&self) -> Result<Vec<(String, Node<'_>)>> {
        let mut cells: Vec<(String, Node)> = Vec::new();
        for cell in self.library().groups("cell") {
            let name = cell.name()?;
            if let Some((_, first)) = cells.iter().find(|(known, _)| *known == name) {
                bail!("{}: cell {name} is given again after {}", cell.at(), first.at());
            }
            cells.push((name, cell));
        }
        if cells.is_empty() {
            bail!("{}: library {} holds no cell", self.library().at(), self.source);
        }
        Ok(cells)
    }

    // Every timing group of every cell
    pub fn timing_groups(&self) -> Result<Vec<Timing<'_>>> {
        let mut groups = Vec::new();
        for (name, cell) in self.cells()? {
            groups.extend(cell_timing(&name, cell)?);
        }
        Ok(groups)
    }

    // One table in the library's units, or None when the library lacks it
    pub fn table(&self, key: &ArcTable) -> Result<Option<LibertyTable>> {
        match self.find(key)? {
            Found::Table(node) => read_table(node).with_context(|| key.to_string()).map(Some),
            Found::Missing { .. } => Ok(None),
        }
    }

    pub fn required_table(&self, key: &ArcTable) -> Result<LibertyTable> {
        match self.find(key)? {
            Found::Table(node) => read_table(node).with_context(|| key.to_string()),
            Found::Missing { at, lacking } => bail!("{at}: {lacking}, so {} holds no {key}", self.source),
        }
    }

    // One table with every index and value in seconds, which needs a time
    // unit of 1 ns. A load index comes back as its figure in the capacitive
    // load unit times 1e-9.
    pub fn seconds_table(&self, key: &ArcTable) -> Result<Option<Table>> {
        self.check_seconds_unit()?;
        Ok(self.table(key)?.map(in_seconds))
    }

    pub fn required_seconds_table(&self, key: &ArcTable) -> Result<Table> {
        self.check_seconds_unit()?;
        Ok(in_seconds(self.required_table(key)?))
    }

    fn check_seconds_unit(&self) -> Result<()> {
        let library = self.library();
        let unit = library.text("time_unit")?;
        if unit != SECONDS_UNIT {
            bail!("{}: time_unit is \"{unit}\", not \"{SECONDS_UNIT}\"", library.attribute_at("time_unit"));
        }
        Ok(())
    }

    // The table group of the key, or the innermost group reached and what
    // it lacks
    fn find(&self, key: &ArcTable) -> Result<Found<'_>> {
        let Some((_, cell)) = self.cells()?.into_iter().find(|(name, _)| *name == key.cell) else {
            return Ok(Found::Missing { at: self.library().at(), lacking: format!("the library holds no cell {}", key.cell) });
        };
        let timing_groups = cell_timing(&key.cell, cell)?;
        let Some(pin) = cell.groups("pin").find(|pin| pin.name().is_ok_and(|name| name == key.pin)) else {
            return Ok(Found::Missing { at: cell.at(), lacking: format!("cell {} holds no pin {}", key.cell, key.pin) });
        };

        let mut matched: Option<Timing> = None;
        for timing in timing_groups {
            if timing.pin != key.pin || timing.related_pin != key.related_pin || timing.timing_type != key.timing_type || timing.when != key.when {
                continue;
            }
            if let Some(first) = &matched {
                bail!("{}: a second {} group of {} after {}", timing.node.at(), key.timing_type, key.path(), first.node.at());
            }
            matched = Some(timing);
        }
        let Some(timing) = matched else {
            return Ok(Found::Missing { at: pin.at(), lacking: format!("pin {} holds no {} group of {}", key.pin, key.timing_type, key.path()) });
        };
        match timing.table(&key.table)? {
            Some(node) => Ok(Found::Table(node)),
            None => Ok(Found::Missing { at: timing.node.at(), lacking: format!("the timing group holds no {} group", key.table) }),
        }
    }
}

enum Found<'a> {
    Table(Node<'a>),
    Missing { at: String, lacking: String },
}

fn in_seconds(table: LibertyTable) -> Table {
    let scaled = |list: Vec<f64>| list.into_iter().map(|value| value * SECONDS_SCALE).collect::<Vec<f64>>();
    Table {
        index_1: scaled(table.index_1),
        index_2: table.index_2.map_or_else(Vec::new, scaled),
        values: table.values.into_iter().map(scaled).collect(),
    }
}

// ---------------------------------------------------------------------------
// Groups
// ---------------------------------------------------------------------------

// A parsed group with its place in the text
#[derive(Clone, Copy)]
pub struct Node<'a> {
    pub group: &'a Group,
    place: &'a Place,
    file: &'a LibertyFile,
}

impl fmt::Debug for Node<'_> {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "{} group at {}", self.group.name, self.at())
    }
}

impl<'a> Node<'a> {
    pub fn line(&self) -> usize {
        self.place.line
    }

    // "<file> line <n>" of the group's header
    pub fn at(&self) -> String {
        format!("{} line {}", self.file.source, self.place.line)
    }

    // The line of an attribute of this group itself, else the group's own
    pub fn attribute_at(&self, name: &str) -> String {
        let inner = |number: usize| self.place.inner.iter().any(|place| place.line <= number && number <= place.end);
        let found = self
            .file
            .text
            .lines()
            .enumerate()
            .map(|(index, text)| (index + 1, text))
            .skip(self.place.line - 1)
            .take(self.place.end + 1 - self.place.line)
            .filter(|(number, _)| !inner(*number))
            .find(|(_, text)| {
                text.trim_start()
                    .strip_prefix(name)
                    .is_some_and(|rest| rest.trim_start().starts_with(['(', ':']))
            });
        match found {
            Some((number, _)) => format!("{} line {number}", self.file.source),
            None => self.at(),
        }
    }

    pub fn groups(&self, name: &'a str) -> impl Iterator<Item = Node<'a>> + use<'a> {
        let (file, place) = (self.file, self.place);
        self.group
            .groups
            .iter()
            .zip(&place.inner)
            .filter(move |(group, _)| group.name == name)
            .map(move |(group, place)| Node { group, place, file })
    }

    // The single name of the group
    pub fn name(&self) -> Result<String> {
        match self.group.arguments.as_slice() {
            [argument] => argument.as_str().map(str::to_string),
            _ => None,
        }
        .with_context(|| format!("{}: a {} group has no single name", self.at(), self.group.name))
    }

    pub fn has(&self, attribute: &str) -> bool {
        self.group.attributes.contains_key(attribute)
    }

    // Values of an attribute given once
    pub fn values(&self, attribute: &str) -> Result<&'a Vec<Value>> {
        match self.group.attributes.get(attribute).map(Vec::as_slice) {
            Some([values]) => Ok(values),
            Some(_) => bail!("{}: {attribute} is given more than once", self.attribute_at(attribute)),
            None => bail!("{}: the {} group has no {attribute}", self.at(), self.group.name),
        }
    }

    // A name or quoted string given once
    pub fn text(&self, attribute: &str) -> Result<String> {
        match self.values(attribute)?.as_slice() {
            [value] => value.as_str().map(str::to_string),
            _ => None,
        }
        .with_context(|| format!("{}: {attribute} is not a single name", self.attribute_at(attribute)))
    }

    pub fn optional_text(&self, attribute: &str) -> Result<Option<String>> {
        match self.has(attribute) {
            true => self.text(attribute).map(Some),
            false => Ok(None),
        }
    }
}

// One timing group with its arc
#[derive(Clone, Debug)]
pub struct Timing<'a> {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub node: Node<'a>,
}

impl<'a> Timing<'a> {
    pub fn key(&self, table: &str) -> ArcTable {
        ArcTable {
            cell: self.cell.clone(),
            pin: self.pin.clone(),
            related_pin: self.related_pin.clone(),
            timing_type: self.timing_type.clone(),
            when: self.when.clone(),
            table: table.to_string(),
        }
    }

    // Every table group by its name
    pub fn tables(&self) -> impl Iterator<Item = (&'a str, Node<'a>)> + use<'a> {
        let (file, place) = (self.node.file, self.node.place);
        self.node.group.groups.iter().zip(&place.inner).map(move |(group, place)| (group.name.as_str(), Node { group, place, file }))
    }

    pub fn table(&self, name: &str) -> Result<Option<Node<'a>>> {
        let mut found = self.tables().filter(|(table, _)| *table == name).map(|(_, node)| node);
        let first = found.next();
        if let (Some(first), Some(again)) = (&first, found.next()) {
            bail!("{}: a second {name} group after {}", again.at(), first.at());
        }
        Ok(first)
    }
}

// A reader that walks pins would miss a bus or bundle, so a cell with one is
// refused.
fn cell_timing<'a>(cell: &str, cell_group: Node<'a>) -> Result<Vec<Timing<'a>>> {
    for kind in ["bus", "bundle"] {
        if let Some(group) = cell_group.groups(kind).next() {
            bail!("{}: cell {cell} holds a {kind} group, which is not read", group.at());
        }
    }

    let mut groups = Vec::new();
    let mut pins: Vec<(String, Node)> = Vec::new();
    for pin_group in cell_group.groups("pin") {
        let pin = pin_group.name()?;
        if let Some((_, first)) = pins.iter().find(|(known, _)| *known == pin) {
            bail!("{}: pin {pin} of cell {cell} is given again after {}", pin_group.at(), first.at());
        }
        pins.push((pin.clone(), pin_group));
        for node in pin_group.groups("timing") {
            let arc = format!("cell {cell} pin {pin}");
            let related_pin = node.text("related_pin").with_context(|| arc.clone())?;
            let timing_type = node.text("timing_type").with_context(|| arc.clone())?;
            let when = node.optional_text("when").with_context(|| arc.clone())?;
            groups.push(Timing { cell: cell.to_string(), pin: pin.clone(), related_pin, timing_type, when, node });
        }
    }
    Ok(groups)
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

// A table on one or two indices, in the library's units
pub fn read_table(group: Node) -> Result<LibertyTable> {
    if group.has("index_3") {
        bail!("{}: a table with index_3 is not read", group.attribute_at("index_3"));
    }
    let index_1 = match number_lists(group, "index_1")?.as_slice() {
        [list] => list.clone(),
        _ => bail!("{}: index_1 is not one list of numbers", group.attribute_at("index_1")),
    };
    let index_2 = match group.has("index_2") {
        true => match number_lists(group, "index_2")?.as_slice() {
            [list] => Some(list.clone()),
            _ => bail!("{}: index_2 is not one list of numbers", group.attribute_at("index_2")),
        },
        false => None,
    };

    let rows = number_lists(group, "values")?;
    let values = match &index_2 {
        Some(index_2) => {
            if rows.len() != index_1.len() || rows.iter().any(|row| row.len() != index_2.len()) {
                bail!("{}: values are not {} rows of {} numbers", group.attribute_at("values"), index_1.len(), index_2.len());
            }
            rows
        }
        None => match rows.as_slice() {
            [row] if row.len() == index_1.len() => row.iter().map(|value| vec![*value]).collect(),
            _ => bail!("{}: values are not one row of {} numbers", group.attribute_at("values"), index_1.len()),
        },
    };
    Ok(LibertyTable { index_1, index_2, values })
}

// Quoted lists of numbers of an attribute given once
fn number_lists(group: Node, name: &str) -> Result<Vec<Vec<f64>>> {
    let at = || group.attribute_at(name);
    let mut lists = Vec::new();
    for value in group.values(name)? {
        let Value::QuotedString(text) = value else {
            bail!("{}: {name} holds {value}, not a quoted list of numbers", at());
        };
        let list = text
            .split(',')
            .map(|word| word.trim().parse::<f64>().with_context(|| format!("{}: {name} holds '{}', not a number", at(), word.trim())))
            .collect::<Result<Vec<f64>>>()?;
        lists.push(list);
    }
    Ok(lists)
}

// ---------------------------------------------------------------------------
// Group lines
// ---------------------------------------------------------------------------

// liberty_io keeps no line of a group, so the text is scanned for the
// braces and each group's header line is paired with the parsed group of
// the same position and name.
#[derive(Debug, Default)]
struct Place {
    name: String,
    line: usize,
    end: usize,
    inner: Vec<Place>,
}

// The first top-level group, as liberty_io reads only that one. Comments and
// quoted strings are skipped as its lexer skips them, where a token starts.
fn group_places(text: &str) -> Result<Place> {
    let mut open: Vec<Place> = Vec::new();
    let mut line = 1;
    let mut statement: Option<(usize, usize)> = None;
    let mut in_word = false;
    let mut after_arguments = false;
    let mut characters = text.char_indices().peekable();

    while let Some((offset, character)) = characters.next() {
        // A complex attribute may end without a semicolon
        if after_arguments && !character.is_whitespace() && character != '{' {
            statement = None;
        }
        if !character.is_whitespace() {
            after_arguments = false;
        }
        let starts_token = !in_word;
        in_word = false;

        match character {
            '\n' => line += 1,
            _ if character.is_whitespace() => {}
            '\\' if characters.peek().is_some_and(|(_, next)| *next == '\n') => {}
            '#' if starts_token => {
                while characters.next_if(|(_, next)| *next != '\n').is_some() {}
            }
            '/' if characters.peek().is_some_and(|(_, next)| *next == '/') => {
                while characters.next_if(|(_, next)| *next != '\n').is_some() {}
            }
            '/' if characters.peek().is_some_and(|(_, next)| *next == '*') => {
                characters.next();
                let mut previous = ' ';
                loop {
                    let Some((_, next)) = characters.next() else { bail!("a comment opened on or before line {line} is not closed") };
                    if next == '\n' {
                        line += 1;
                    }
                    if previous == '*' && next == '/' {
                        break;
                    }
                    previous = next;
                }
            }
            '"' | '\'' if starts_token => {
                statement.get_or_insert((line, offset));
                let mut escaped = false;
                loop {
                    let Some((_, next)) = characters.next() else { bail!("a string opened on or before line {line} is not closed") };
                    if next == '\n' {
                        line += 1;
                    }
                    if !escaped && next == character {
                        break;
                    }
                    escaped = !escaped && next == '\\';
                }
            }
            '{' => {
                let (header, start) = statement.take().unwrap_or((line, offset));
                let name = text[start..].split(|c: char| c.is_whitespace() || "{}()[];,:/*".contains(c)).next().unwrap_or_default();
                open.push(Place { name: name.to_string(), line: header, end: 0, inner: Vec::new() });
            }
            '}' => {
                statement = None;
                let mut place = open.pop().with_context(|| format!("line {line} closes a group that is not open"))?;
                place.end = line;
                match open.last_mut() {
                    Some(parent) => parent.inner.push(place),
                    None => return Ok(place),
                }
            }
            ';' => statement = None,
            ')' => after_arguments = true,
            '(' | ',' | ':' | '[' | ']' | '*' | '/' => {}
            _ => {
                in_word = true;
                statement.get_or_insert((line, offset));
            }
        }
    }
    bail!("the text holds no closed group")
}

// Each parsed group against the group found at its place
fn check_places(group: &Group, place: &Place) -> Result<()> {
    if group.name != place.name {
        bail!("line {} opens a {} group where the parser read {}", place.line, place.name, group.name);
    }
    if group.groups.len() != place.inner.len() {
        bail!("the {} group on line {} holds {} groups, and the parser read {}", place.name, place.line, place.inner.len(), group.groups.len());
    }
    for (inner, inner_place) in group.groups.iter().zip(&place.inner) {
        check_places(inner, inner_place)?;
    }
    Ok(())
}
