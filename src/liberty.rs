// ======================================================================
// liberty.rs    Liberty reader, tables and the library writer
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;
use std::path::Path;

// ----------------------------------------------------------------------
// Groups
// ----------------------------------------------------------------------

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub kind:       String,
    pub names:      Vec<String>,
    pub attributes: Vec<(String, String)>,
    pub complex:    Vec<(String, Vec<String>)>,
    pub groups:     Vec<Group>,
    pub line:       usize,
}

impl Group {
    pub fn name(&self) -> &str {
        self.names.first().map(String::as_str).unwrap_or("")
    }

    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let text = self
            .attribute(name)
            .ok_or_else(|| anyhow!("{} {} (line {}) has no {name}", self.kind, self.name(), self.line))?;
        text.trim()
            .parse()
            .map_err(|_| anyhow!("{} {} (line {}): {name} is {text:?}, not a number", self.kind, self.name(), self.line))
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    pub fn all<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.kind == kind && group.name() == name)
    }

    pub fn cell(&self, name: &str) -> Result<&Group> {
        self.group("cell", name).ok_or_else(|| anyhow!("library {} has no cell {name}", self.name()))
    }

    pub fn pin(&self, name: &str) -> Result<&Group> {
        self.group("pin", name).ok_or_else(|| anyhow!("cell {} has no pin {name}", self.name()))
    }

    // The timing group of this pin whose related pin and type are given
    pub fn timing(&self, related: &str, kind: &str) -> Result<&Group> {
        self.all("timing")
            .find(|timing| timing.attribute("related_pin") == Some(related) && timing.attribute("timing_type") == Some(kind))
            .ok_or_else(|| anyhow!("pin {} has no {kind} timing from {related}", self.name()))
    }
}

// ----------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let characters: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < characters.len() {
        let character = characters[at];
        if character == '\n' {
            line += 1;
            at += 1;
        } else if character == '\\' && characters.get(at + 1) == Some(&'\n') {
            at += 1;
        } else if character.is_whitespace() || character == '\\' {
            at += 1;
        } else if character == '/' && characters.get(at + 1) == Some(&'*') {
            let start = line;
            at += 2;
            loop {
                match characters.get(at) {
                    None => bail!("line {start}: comment never closed"),
                    Some('*') if characters.get(at + 1) == Some(&'/') => break,
                    Some('\n') => line += 1,
                    _ => {}
                }
                at += 1;
            }
            at += 2;
        } else if character == '/' && characters.get(at + 1) == Some(&'/') {
            while at < characters.len() && characters[at] != '\n' {
                at += 1;
            }
        } else if character == '"' {
            let start = line;
            let mut value = String::new();
            at += 1;
            loop {
                match characters.get(at) {
                    None => bail!("line {start}: string never closed"),
                    Some('"') => break,
                    Some('\\') if characters.get(at + 1) == Some(&'\n') => {
                        line += 1;
                        at += 1;
                    }
                    Some(other) => {
                        if *other == '\n' {
                            line += 1;
                        }
                        value.push(*other);
                    }
                }
                at += 1;
            }
            at += 1;
            found.push((Token::Text(value), start));
        } else if "{}():;,".contains(character) {
            found.push((Token::Mark(character), line));
            at += 1;
        } else {
            let start = at;
            while at < characters.len()
                && !characters[at].is_whitespace()
                && !"{}():;,\"".contains(characters[at])
                && !(characters[at] == '\\' && characters.get(at + 1) == Some(&'\n'))
            {
                at += 1;
            }
            found.push((Token::Word(characters[start..at].iter().collect()), line));
        }
    }
    Ok(found)
}

struct Reader {
    tokens: Vec<(Token, usize)>,
    at:     usize,
}

impl Reader {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or_else(|| self.tokens.last()).map(|(_, line)| *line).unwrap_or(0)
    }

    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.at).map(|(token, _)| token.clone());
        self.at += 1;
        token.ok_or_else(|| anyhow!("the text ends inside a statement"))
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(token, _)| token)
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Mark(found) if found == mark => Ok(()),
            other => bail!("line {line}: expected {mark:?}, found {other:?}"),
        }
    }

    fn value(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(word) | Token::Text(word) => Ok(word),
            other => bail!("line {line}: expected a value, found {other:?}"),
        }
    }

    // The statements of one group up to its closing brace
    fn body(&mut self, group: &mut Group) -> Result<()> {
        loop {
            let line = self.line();
            let name = match self.next()? {
                Token::Mark('}') => return Ok(()),
                Token::Word(word) => word,
                other => bail!("line {line}: expected a statement, found {other:?}"),
            };
            match self.next()? {
                Token::Mark(':') => {
                    let mut words = vec![self.value()?];
                    while let Some(Token::Word(_) | Token::Text(_)) = self.peek() {
                        words.push(self.value()?);
                    }
                    self.expect(';')?;
                    group.attributes.push((name, words.join(" ")));
                }
                Token::Mark('(') => {
                    let arguments = self.arguments()?;
                    match self.next()? {
                        Token::Mark(';') => group.complex.push((name, arguments)),
                        Token::Mark('{') => {
                            let mut inner = Group { kind: name, names: arguments, line, ..Group::default() };
                            self.body(&mut inner)?;
                            group.groups.push(inner);
                        }
                        other => bail!("line {line}: {name}(...) is followed by {other:?}"),
                    }
                }
                other => bail!("line {line}: {name} is followed by {other:?}"),
            }
        }
    }

    fn arguments(&mut self) -> Result<Vec<String>> {
        let mut arguments = Vec::new();
        loop {
            let line = self.line();
            match self.next()? {
                Token::Mark(')') => return Ok(arguments),
                Token::Mark(',') => {}
                Token::Word(word) | Token::Text(word) => arguments.push(word),
                other => bail!("line {line}: unexpected {other:?} in a list"),
            }
        }
    }
}

pub fn parse(text: &str) -> Result<Group> {
    let mut reader = Reader { tokens: tokens(text)?, at: 0 };
    let line = reader.line();
    let kind = reader.value()?;
    if kind != "library" {
        bail!("line {line}: the text starts with {kind:?}, not library");
    }
    reader.expect('(')?;
    let names = reader.arguments()?;
    reader.expect('{')?;
    let mut library = Group { kind, names, line, ..Group::default() };
    reader.body(&mut library)?;
    if reader.at != reader.tokens.len() {
        bail!("line {}: text after the library's closing brace", reader.line());
    }
    Ok(library)
}

pub fn read(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text).with_context(|| format!("{}", path.display()))
}

// ----------------------------------------------------------------------
// Units and tables
// ----------------------------------------------------------------------

pub struct Units {
    pub time:        f64,
    pub capacitance: f64,
    pub voltage:     f64,
}

fn scale(text: &str) -> Result<f64> {
    let text = text.trim().to_ascii_lowercase();
    let split = text.find(|character: char| character.is_ascii_alphabetic()).unwrap_or(text.len());
    let (number, unit) = text.split_at(split);
    let count: f64 = if number.is_empty() { 1.0 } else { number.parse().map_err(|_| anyhow!("unit {text:?}"))? };
    let prefix = match unit.trim_end_matches(['s', 'f', 'v', 'w']) {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => bail!("unit {text:?}"),
    };
    Ok(count * prefix)
}

impl Units {
    pub fn of(library: &Group) -> Result<Units> {
        let time = scale(library.attribute("time_unit").ok_or_else(|| anyhow!("the library has no time_unit"))?)?;
        let voltage = scale(library.attribute("voltage_unit").unwrap_or("1V"))?;
        let load = library.complex("capacitive_load_unit").ok_or_else(|| anyhow!("the library has no capacitive_load_unit"))?;
        let capacitance = match load {
            [count, unit] => count.parse::<f64>().map_err(|_| anyhow!("capacitive_load_unit {load:?}"))? * scale(unit)?,
            _ => bail!("capacitive_load_unit {load:?}"),
        };
        Ok(Units { time, capacitance, voltage })
    }
}

// A table's first index runs down its rows and its second along them.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub first:  Vec<f64>,
    pub second: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn numbers(list: &[String], what: &str) -> Result<Vec<f64>> {
    list.iter()
        .flat_map(|item| item.split(','))
        .map(str::trim)
        .filter(|item| !item.is_empty())
        .map(|item| item.parse().map_err(|_| anyhow!("{what}: {item:?} is not a number")))
        .collect()
}

impl Table {
    // The indices come from the group or else from its named template.
    pub fn of(group: &Group, library: &Group) -> Result<Table> {
        let template = library
            .groups
            .iter()
            .find(|candidate| candidate.kind.ends_with("_template") && candidate.name() == group.name());
        let index = |key: &str| -> Result<Vec<f64>> {
            match group.complex(key).or_else(|| template.and_then(|found| found.complex(key))) {
                Some(list) => numbers(list, key),
                None => Ok(Vec::new()),
            }
        };
        let first = index("index_1")?;
        let second = index("index_2")?;
        let rows = group.complex("values").ok_or_else(|| anyhow!("{} (line {}) has no values", group.kind, group.line))?;
        let mut values = Vec::new();
        for row in rows {
            values.push(numbers(std::slice::from_ref(row), "values")?);
        }
        let table = Table { first, second, values };
        table.check().with_context(|| format!("{} (line {})", group.kind, group.line))?;
        Ok(table)
    }

    fn check(&self) -> Result<()> {
        let rows = self.first.len().max(1);
        let columns = self.second.len().max(1);
        let (rows, columns) = if self.second.is_empty() && self.values.len() == 1 { (1, rows) } else { (rows, columns) };
        if self.values.len() != rows || self.values.iter().any(|row| row.len() != columns) {
            bail!("{} rows of {:?} values for indices of {} and {}", self.values.len(),
                  self.values.iter().map(Vec::len).collect::<Vec<_>>(), self.first.len(), self.second.len());
        }
        Ok(())
    }

    // Linear between index points and beyond the ends, as STA reads it
    pub fn at(&self, first: f64, second: f64) -> f64 {
        let row_of = |row: &Vec<f64>| {
            if self.second.len() > 1 {
                interpolate(&self.second, row, second)
            } else {
                row[0]
            }
        };
        if self.values.len() == 1 && self.second.is_empty() && self.first.len() > 1 {
            return interpolate(&self.first, &self.values[0], first);
        }
        let column: Vec<f64> = self.values.iter().map(row_of).collect();
        if self.first.len() > 1 {
            interpolate(&self.first, &column, first)
        } else {
            column[0]
        }
    }

    pub fn least(&self) -> f64 {
        self.values.iter().flatten().copied().fold(f64::INFINITY, f64::min)
    }

    pub fn most(&self) -> f64 {
        self.values.iter().flatten().copied().fold(f64::NEG_INFINITY, f64::max)
    }
}

fn interpolate(index: &[f64], values: &[f64], at: f64) -> f64 {
    let last = index.len() - 1;
    let segment = (0..last).find(|&k| at <= index[k + 1]).unwrap_or(last - 1);
    let (x0, x1) = (index[segment], index[segment + 1]);
    let (y0, y1) = (values[segment], values[segment + 1]);
    y0 + (y1 - y0) * (at - x0) / (x1 - x0)
}

// ----------------------------------------------------------------------
// Library writer
// ----------------------------------------------------------------------

// Figures are held in SI units and written in the units of the header.
pub const TIME_UNIT:        f64 = 1e-9;
pub const CAPACITANCE_UNIT: f64 = 1e-12;
pub const ENERGY_UNIT:      f64 = 1e-12;
pub const LEAKAGE_UNIT:     f64 = 1e-12;

pub const DELAY_THRESHOLD: f64 = 0.5;
pub const SLEW_LOWER:      f64 = 0.2;
pub const SLEW_UPPER:      f64 = 0.8;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Edge {
    Rising,
    Falling,
}

impl Edge {
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rising => "rising",
            Edge::Falling => "falling",
        }
    }
}

// Each delay table holds one row for each clock slew and one column for
// each load. Energies are internal, without the load's own CV2.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ClockToQ {
    pub rise_delay:  Vec<Vec<f64>>,
    pub rise_slew:   Vec<Vec<f64>>,
    pub fall_delay:  Vec<Vec<f64>>,
    pub fall_slew:   Vec<Vec<f64>>,
    pub rise_energy: Vec<Vec<f64>>,
    pub fall_energy: Vec<Vec<f64>>,
}

// Rows are the data slews and columns the clock slews.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Constraint {
    pub rise: Vec<Vec<f64>>,
    pub fall: Vec<Vec<f64>>,
}

// Energy of the clock pin's edges in one state of D and Q, one value for
// each clock slew. An edge that the output arc covers has none.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ClockPower {
    pub when: String,
    pub rise: Option<Vec<f64>>,
    pub fall: Option<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DataPower {
    pub when: String,
    pub rise: f64,
    pub fall: f64,
}

// Charge over swing of one pin, each edge's mean over the chosen states
// with the least and greatest of every edge measured
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub rise:       f64,
    pub fall:       f64,
    pub rise_range: (f64, f64),
    pub fall_range: (f64, f64),
}

impl PinCapacitance {
    pub fn mean(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }

    fn write(&self, text: &mut String) {
        let unit = |value: f64| figure(value / CAPACITANCE_UNIT);
        let _ = writeln!(text, "      capacitance       : {};", unit(self.mean()));
        let _ = writeln!(text, "      rise_capacitance  : {};", unit(self.rise));
        let _ = writeln!(text, "      fall_capacitance  : {};", unit(self.fall));
        let _ = writeln!(text, "      rise_capacitance_range ({}, {});", unit(self.rise_range.0), unit(self.rise_range.1));
        let _ = writeln!(text, "      fall_capacitance_range ({}, {});", unit(self.fall_range.0), unit(self.fall_range.1));
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellFigures {
    pub name:           String,
    pub area:           f64,
    pub edge:           Edge,
    pub clock_to_q:     ClockToQ,
    pub setup:          Constraint,
    pub hold:           Constraint,
    pub active_pulse:   [f64; 2],
    pub inactive_pulse: [f64; 2],
    pub clock_pin:      PinCapacitance,
    pub data_pin:       PinCapacitance,
    pub clock_power:    Vec<ClockPower>,
    pub data_power:     Vec<DataPower>,
    pub leakage:        Vec<(String, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibraryFigures {
    pub name:              String,
    pub corner:            String,
    pub process:           String,
    pub vdd:               f64,
    pub temp:              f64,
    pub slews:             Vec<f64>,
    pub loads:             Vec<f64>,
    pub constraint_slews:  Vec<f64>,
    pub pulse_slews:       [f64; 2],
    pub capacitance_slew:  f64,
    pub kit_reference:     String,
    pub inputs:            Vec<String>,
    pub cells:             Vec<CellFigures>,
}

// Six significant digits, so that a rebuilt file differs from the
// committed one only where a figure moved.
pub fn figure(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    if (-4..6).contains(&magnitude) {
        let decimals = (5 - magnitude).max(0) as usize;
        let text = format!("{value:.decimals$}");
        let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
        if text == "-0" { "0".to_string() } else { text }
    } else {
        format!("{value:.5e}")
    }
}

fn list(values: &[f64], unit: f64) -> String {
    values.iter().map(|value| figure(value / unit)).collect::<Vec<_>>().join(", ")
}

fn rows(values: &[Vec<f64>], unit: f64, indent: &str) -> String {
    let lines: Vec<String> = values.iter().map(|row| format!("{indent}  \"{}\"", list(row, unit))).collect();
    format!("{indent}values ( \\\n{} \\\n{indent});\n", lines.join(", \\\n"))
}

fn scalar(value: f64, unit: f64) -> String {
    format!("(scalar) {{ values (\"{}\"); }}", figure(value / unit))
}

impl LibraryFigures {
    pub fn write(&self) -> Result<String> {
        let mut text = String::new();
        let slew_count = self.slews.len();
        let load_count = self.loads.len();
        let ramp = 1.0 / (SLEW_UPPER - SLEW_LOWER);

        let _ = writeln!(text, "/* ====================================================================");
        let _ = writeln!(text, "   {}_{}    written by emitcells characterise", self.name, self.corner);
        let _ = writeln!(text, "   ====================================================================");
        let _ = writeln!(text);
        let _ = writeln!(text, "   Measured with ngspice on the netlists that signoff extract writes,");
        let _ = writeln!(text, "   with the kit's models at process {}, {} V and {} C.", self.process, figure(self.vdd), figure(self.temp));
        let _ = writeln!(text, "   Inputs:");
        for input in &self.inputs {
            let _ = writeln!(text, "     {input}");
        }
        let _ = writeln!(text);
        let _ = writeln!(text, "   Delays run from 50% of the input swing to 50% of the output swing,");
        let _ = writeln!(text, "   and slews from 20% to 80%. Every input is driven by a straight ramp");
        let _ = writeln!(text, "   from rail to rail that lasts {} times the slew. The slew and load", figure(ramp));
        let _ = writeln!(text, "   indices are taken from {}.", self.kit_reference);
        let _ = writeln!(text, "   Setup and hold are taken with Q at {} pF, and hold also at {} pF in", figure(self.loads[0] / CAPACITANCE_UNIT),
                         figure(self.loads[self.loads.len() - 1] / CAPACITANCE_UNIT));
        let _ = writeln!(text, "   a cell in which a device takes Q on its gate, the larger margin");
        let _ = writeln!(text, "   written. Pulse widths are taken at the first and last clock slew of");
        let _ = writeln!(text, "   setup and hold, and pin capacitance and the energy of D at {} ns.", figure(self.capacitance_slew / TIME_UNIT));
        let _ = writeln!(text, "   The capacitance of CLK is the mean charge over swing of its edges");
        let _ = writeln!(text, "   with D and Q held, that of D the mean of its edges in every state of");
        let _ = writeln!(text, "   CLK and Q, and each range spans every edge measured. Leakage is the");
        let _ = writeln!(text, "   power that VDD delivers at an operating point of each state.");
        let _ = writeln!(text, "   ==================================================================== */");
        let _ = writeln!(text);

        let _ = writeln!(text, "library ({}_{}) {{", self.name, self.corner);
        let header = [
            ("delay_model", "table_lookup".to_string()),
            ("time_unit", "\"1ns\"".to_string()),
            ("voltage_unit", "\"1V\"".to_string()),
            ("current_unit", "\"1uA\"".to_string()),
            ("pulling_resistance_unit", "\"1kohm\"".to_string()),
            ("leakage_power_unit", "\"1pW\"".to_string()),
            ("input_threshold_pct_rise", figure(100.0 * DELAY_THRESHOLD)),
            ("input_threshold_pct_fall", figure(100.0 * DELAY_THRESHOLD)),
            ("output_threshold_pct_rise", figure(100.0 * DELAY_THRESHOLD)),
            ("output_threshold_pct_fall", figure(100.0 * DELAY_THRESHOLD)),
            ("slew_lower_threshold_pct_rise", figure(100.0 * SLEW_LOWER)),
            ("slew_lower_threshold_pct_fall", figure(100.0 * SLEW_LOWER)),
            ("slew_upper_threshold_pct_rise", figure(100.0 * SLEW_UPPER)),
            ("slew_upper_threshold_pct_fall", figure(100.0 * SLEW_UPPER)),
            ("slew_derate_from_library", "1".to_string()),
            ("nom_process", "1".to_string()),
            ("nom_voltage", figure(self.vdd)),
            ("nom_temperature", figure(self.temp)),
            ("default_operating_conditions", self.corner.clone()),
        ];
        let width = header.iter().map(|(key, _)| key.len()).max().unwrap_or(0);
        for (key, value) in header.iter().take(1) {
            let _ = writeln!(text, "  {key:<width$} : {value};");
        }
        let _ = writeln!(text, "  {:<width$} (1, pf);", "capacitive_load_unit");
        for (key, value) in header.iter().skip(1) {
            let _ = writeln!(text, "  {key:<width$} : {value};");
        }
        let _ = writeln!(text);
        let _ = writeln!(text, "  operating_conditions ({}) {{", self.corner);
        let _ = writeln!(text, "    process     : 1;");
        let _ = writeln!(text, "    voltage     : {};", figure(self.vdd));
        let _ = writeln!(text, "    temperature : {};", figure(self.temp));
        let _ = writeln!(text, "  }}");
        let _ = writeln!(text);

        let delay = format!("delay_{slew_count}x{load_count}");
        let power = format!("power_{slew_count}x{load_count}");
        let clock = format!("clock_power_{slew_count}");
        let constraint_count = self.constraint_slews.len();
        let constraint = format!("constraint_{constraint_count}x{constraint_count}");
        let _ = writeln!(text, "  lu_table_template ({delay}) {{");
        let _ = writeln!(text, "    variable_1 : input_net_transition;");
        let _ = writeln!(text, "    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(text, "    index_1 (\"{}\");", list(&self.slews, TIME_UNIT));
        let _ = writeln!(text, "    index_2 (\"{}\");", list(&self.loads, CAPACITANCE_UNIT));
        let _ = writeln!(text, "  }}");
        let _ = writeln!(text, "  power_lut_template ({power}) {{");
        let _ = writeln!(text, "    variable_1 : input_transition_time;");
        let _ = writeln!(text, "    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(text, "    index_1 (\"{}\");", list(&self.slews, TIME_UNIT));
        let _ = writeln!(text, "    index_2 (\"{}\");", list(&self.loads, CAPACITANCE_UNIT));
        let _ = writeln!(text, "  }}");
        let _ = writeln!(text, "  power_lut_template ({clock}) {{");
        let _ = writeln!(text, "    variable_1 : input_transition_time;");
        let _ = writeln!(text, "    index_1 (\"{}\");", list(&self.slews, TIME_UNIT));
        let _ = writeln!(text, "  }}");
        let _ = writeln!(text, "  lu_table_template ({constraint}) {{");
        let _ = writeln!(text, "    variable_1 : constrained_pin_transition;");
        let _ = writeln!(text, "    variable_2 : related_pin_transition;");
        let _ = writeln!(text, "    index_1 (\"{}\");", list(&self.constraint_slews, TIME_UNIT));
        let _ = writeln!(text, "    index_2 (\"{}\");", list(&self.constraint_slews, TIME_UNIT));
        let _ = writeln!(text, "  }}");
        let _ = writeln!(text, "  lu_table_template (pulse_2) {{");
        let _ = writeln!(text, "    variable_1 : related_pin_transition;");
        let _ = writeln!(text, "    index_1 (\"{}\");", list(&self.pulse_slews, TIME_UNIT));
        let _ = writeln!(text, "  }}");

        for cell in &self.cells {
            self.write_cell(&mut text, cell, &delay, &power, &clock, &constraint)
                .with_context(|| format!("cell {}", cell.name))?;
        }
        let _ = writeln!(text, "}}");
        Ok(text)
    }

    fn write_cell(&self, text: &mut String, cell: &CellFigures, delay: &str, power: &str, clock: &str, constraint: &str) -> Result<()> {
        let shape = |table: &Vec<Vec<f64>>, rows: usize, columns: usize| table.len() == rows && table.iter().all(|row| row.len() == columns);
        let arc = &cell.clock_to_q;
        for table in [&arc.rise_delay, &arc.rise_slew, &arc.fall_delay, &arc.fall_slew, &arc.rise_energy, &arc.fall_energy] {
            if !shape(table, self.slews.len(), self.loads.len()) {
                bail!("a clock-to-Q table is not {} by {}", self.slews.len(), self.loads.len());
            }
        }
        let count = self.constraint_slews.len();
        for table in [&cell.setup.rise, &cell.setup.fall, &cell.hold.rise, &cell.hold.fall] {
            if !shape(table, count, count) {
                bail!("a setup or hold table is not {count} by {count}");
            }
        }
        if cell.leakage.is_empty() {
            bail!("no leakage state");
        }
        let edge = cell.edge.word();
        let clocked_on = match cell.edge {
            Edge::Rising => "CLK",
            Edge::Falling => "!CLK",
        };
        let (high_pulse, low_pulse) = match cell.edge {
            Edge::Rising => (cell.active_pulse, cell.inactive_pulse),
            Edge::Falling => (cell.inactive_pulse, cell.active_pulse),
        };
        let mean = cell.leakage.iter().map(|(_, watts)| watts).sum::<f64>() / cell.leakage.len() as f64;

        let _ = writeln!(text);
        let _ = writeln!(text, "  cell ({}) {{", cell.name);
        let _ = writeln!(text, "    area               : {};", figure(cell.area));
        let _ = writeln!(text, "    cell_leakage_power : {};", figure(mean / LEAKAGE_UNIT));
        for (when, watts) in &cell.leakage {
            let _ = writeln!(text, "    leakage_power () {{ when : \"{when}\"; value : {}; }}", figure(watts / LEAKAGE_UNIT));
        }
        let _ = writeln!(text, "    ff (IQ, IQN) {{");
        let _ = writeln!(text, "      clocked_on : \"{clocked_on}\";");
        let _ = writeln!(text, "      next_state : \"D\";");
        let _ = writeln!(text, "    }}");

        // Clock pin
        let _ = writeln!(text, "    pin (CLK) {{");
        let _ = writeln!(text, "      direction         : input;");
        let _ = writeln!(text, "      clock             : true;");
        cell.clock_pin.write(text);
        let _ = writeln!(text, "      max_transition    : {};", figure(self.slews[self.slews.len() - 1] / TIME_UNIT));
        let _ = writeln!(text, "      timing () {{");
        let _ = writeln!(text, "        related_pin     : \"CLK\";");
        let _ = writeln!(text, "        timing_type     : min_pulse_width;");
        let _ = writeln!(text, "        rise_constraint (pulse_2) {{ values (\"{}\"); }}", list(&high_pulse, TIME_UNIT));
        let _ = writeln!(text, "        fall_constraint (pulse_2) {{ values (\"{}\"); }}", list(&low_pulse, TIME_UNIT));
        let _ = writeln!(text, "      }}");
        for state in &cell.clock_power {
            let _ = writeln!(text, "      internal_power () {{");
            let _ = writeln!(text, "        when : \"{}\";", state.when);
            for (word, values) in [("rise_power", &state.rise), ("fall_power", &state.fall)] {
                match values {
                    Some(values) => {
                        if values.len() != self.slews.len() {
                            bail!("clock power when {} holds {} values for {} slews", state.when, values.len(), self.slews.len());
                        }
                        let _ = writeln!(text, "        {word} ({clock}) {{ values (\"{}\"); }}", list(values, ENERGY_UNIT));
                    }
                    None => {
                        let _ = writeln!(text, "        {word} {}", scalar(0.0, ENERGY_UNIT));
                    }
                }
            }
            let _ = writeln!(text, "      }}");
        }
        let _ = writeln!(text, "    }}");

        // Data pin
        let _ = writeln!(text, "    pin (D) {{");
        let _ = writeln!(text, "      direction         : input;");
        let _ = writeln!(text, "      nextstate_type    : data;");
        cell.data_pin.write(text);
        let _ = writeln!(text, "      max_transition    : {};", figure(self.slews[self.slews.len() - 1] / TIME_UNIT));
        for (kind, limits) in [("setup", &cell.setup), ("hold", &cell.hold)] {
            let _ = writeln!(text, "      timing () {{");
            let _ = writeln!(text, "        related_pin : \"CLK\";");
            let _ = writeln!(text, "        timing_type : {kind}_{edge};");
            for (word, values) in [("rise_constraint", &limits.rise), ("fall_constraint", &limits.fall)] {
                let _ = writeln!(text, "        {word} ({constraint}) {{");
                text.push_str(&rows(values, TIME_UNIT, "          "));
                let _ = writeln!(text, "        }}");
            }
            let _ = writeln!(text, "      }}");
        }
        for state in &cell.data_power {
            let _ = writeln!(text, "      internal_power () {{");
            let _ = writeln!(text, "        when : \"{}\";", state.when);
            let _ = writeln!(text, "        rise_power {}", scalar(state.rise, ENERGY_UNIT));
            let _ = writeln!(text, "        fall_power {}", scalar(state.fall, ENERGY_UNIT));
            let _ = writeln!(text, "      }}");
        }
        let _ = writeln!(text, "    }}");

        // Output pin
        let _ = writeln!(text, "    pin (Q) {{");
        let _ = writeln!(text, "      direction        : output;");
        let _ = writeln!(text, "      function         : \"IQ\";");
        let _ = writeln!(text, "      max_capacitance  : {};", figure(self.loads[self.loads.len() - 1] / CAPACITANCE_UNIT));
        let _ = writeln!(text, "      timing () {{");
        let _ = writeln!(text, "        related_pin  : \"CLK\";");
        let _ = writeln!(text, "        timing_type  : {edge}_edge;");
        let _ = writeln!(text, "        timing_sense : non_unate;");
        for (word, values) in [
            ("cell_rise", &arc.rise_delay),
            ("rise_transition", &arc.rise_slew),
            ("cell_fall", &arc.fall_delay),
            ("fall_transition", &arc.fall_slew),
        ] {
            let _ = writeln!(text, "        {word} ({delay}) {{");
            text.push_str(&rows(values, TIME_UNIT, "          "));
            let _ = writeln!(text, "        }}");
        }
        let _ = writeln!(text, "      }}");
        let _ = writeln!(text, "      internal_power () {{");
        let _ = writeln!(text, "        related_pin : \"CLK\";");
        for (word, values) in [("rise_power", &arc.rise_energy), ("fall_power", &arc.fall_energy)] {
            let _ = writeln!(text, "        {word} ({power}) {{");
            text.push_str(&rows(values, ENERGY_UNIT, "          "));
            let _ = writeln!(text, "        }}");
        }
        let _ = writeln!(text, "      }}");
        let _ = writeln!(text, "    }}");
        let _ = writeln!(text, "  }}");
        Ok(())
    }
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.05");
  }
  cell (inv) {
    area : 2.5;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (t2) { values ("1, 2", \
                                 "3, 4"); }
      }
    }
  }
}
"#;

    #[test]
    fn reads_groups_attributes_and_template_indices() {
        let library = parse(SMALL).unwrap();
        let cell = library.cell("inv").unwrap();
        assert_eq!(cell.number("area").unwrap(), 2.5);
        assert_eq!(cell.pin("A").unwrap().number("capacitance").unwrap(), 0.002);
        let timing = cell.pin("Y").unwrap().timing("A", "combinational").unwrap();
        let table = Table::of(timing.group("cell_rise", "t2").unwrap(), &library).unwrap();
        assert_eq!(table.first, vec![0.1, 0.3]);
        assert_eq!(table.second, vec![0.01, 0.05]);
        assert_eq!(table.values, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        let units = Units::of(&library).unwrap();
        assert_eq!((units.time, units.capacitance), (1e-9, 1e-12));
    }

    #[test]
    fn interpolates_between_and_beyond_points() {
        let table = Table { first: vec![0.1, 0.3], second: vec![0.01, 0.05], values: vec![vec![1.0, 2.0], vec![3.0, 4.0]] };
        assert!((table.at(0.2, 0.03) - 2.5).abs() < 1e-12);
        assert!((table.at(0.1, 0.01) - 1.0).abs() < 1e-12);
        assert!((table.at(0.5, 0.01) - 5.0).abs() < 1e-12);
        assert_eq!((table.least(), table.most()), (1.0, 4.0));
    }

    #[test]
    fn refuses_a_garbled_library() {
        for (text, words) in [
            ("library (x) { cell (a) { area : 1; }", "ends"),
            ("library (x) { cell (a) { area 1; } }", "followed"),
            ("library (x) { /* open", "comment"),
            ("cell (x) { }", "not library"),
            ("library (x) { } extra : 1;", "after"),
        ] {
            let error = format!("{:#}", parse(text).unwrap_err());
            assert!(error.contains(words), "{text}: {error}");
        }
        let bad = SMALL.replace("\"3, 4\"", "\"3, four\"");
        let library = parse(&bad).unwrap();
        let timing = library.cell("inv").unwrap().pin("Y").unwrap().timing("A", "combinational").unwrap();
        assert!(Table::of(timing.group("cell_rise", "t2").unwrap(), &library).is_err());
        let short = SMALL.replace("\"3, 4\"", "\"3\"");
        let library = parse(&short).unwrap();
        let timing = library.cell("inv").unwrap().pin("Y").unwrap().timing("A", "combinational").unwrap();
        assert!(Table::of(timing.group("cell_rise", "t2").unwrap(), &library).is_err());
    }

    #[test]
    fn figures_keep_six_digits() {
        assert_eq!(figure(0.243256789), "0.243257");
        assert_eq!(figure(1.2), "1.2");
        assert_eq!(figure(-40.0), "-40");
        assert_eq!(figure(0.0), "0");
        assert_eq!(figure(0.0000123456789), "1.23457e-5");
        assert_eq!(figure(12345.678), "12345.7");
    }
}
