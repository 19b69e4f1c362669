// ======================================================================
// rules.rs    rule table from the kit's two DRC decks
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::ops::Range;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Width,
    Space,
    Enclosure,
    Extension,
    Area,
    Distance,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Sense {
    Min,
    Max,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Source {
    pub file:  String,
    pub line:  usize,
    pub value: f64,
}

// Width and run length hold a conditional rule's thresholds in um, as the
// JSON gives them, each with the key's own line as its source.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Rule {
    pub name:       String,
    pub kind:       Kind,
    pub sense:      Sense,
    pub value:      f64,
    pub sources:    Vec<Source>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub width:      Option<Source>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub run_length: Option<Source>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ConditionalSpace {
    pub space_nm:      i64,
    pub width_nm:      i64,
    pub run_length_nm: i64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct RuleTable {
    pub grid_nm: i64,
    pub rules:   BTreeMap<String, Rule>,
}

// Rules the generator asks for
pub const GENERATOR_RULES: [&str; 38] = [
    "Act.a", "Act.b",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "NW.c", "NW.d", "NW.e",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j",
    "LU.a", "LU.b",
];

const DRC_FOLDER:  &str = "libs.tech/klayout/tech/drc";
const MAIN_DECK:   &str = "ihp-sg13g2.drc";
const DECK_FOLDER: &str = "rule_decks";
const EXTRA_DECK:  &str = "rule_decks/sg13g2_maximal.drc";
const VALUE_FILE:  &str = "rule_decks/sg13g2_tech_default.json";

impl fmt::Display for Kind {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let word = match self {
            Kind::Width     => "width",
            Kind::Space     => "space",
            Kind::Enclosure => "enclosure",
            Kind::Extension => "extension",
            Kind::Area      => "area",
            Kind::Distance  => "distance",
        };
        formatter.write_str(word)
    }
}

impl fmt::Display for Sense {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(match self {
            Sense::Min => "min",
            Sense::Max => "max",
        })
    }
}

impl RuleTable {
    pub fn from_kit(pdk_root: &Path, kit: &str) -> Result<RuleTable> {
        let kit_folder = pdk_root.join(kit);
        if !kit_folder.is_dir() {
            bail!("kit {kit} is not installed under {}", pdk_root.display());
        }
        let drc_folder = kit_folder.join(DRC_FOLDER);
        if !drc_folder.is_dir() {
            bail!("kit {kit} has no KLayout DRC folder {}", drc_folder.display());
        }
        RuleTable::read(&kit_folder, &GENERATOR_RULES).with_context(|| format!("reading the DRC rules of kit {kit}"))
    }

    pub fn rule(&self, name: &str) -> Result<&Rule> {
        self.rules.get(name).ok_or_else(|| anyhow!("rule {name} is not in the rules table"))
    }

    pub fn length_nm(&self, name: &str, kind: Kind) -> Result<i64> {
        let rule = self.rule(name)?;
        if rule.kind != kind {
            bail!("rule {name} is a {} rule, not a {kind} rule", rule.kind);
        }
        if kind == Kind::Area {
            bail!("rule {name} is an area in um2, not a length");
        }
        self.on_grid(name, "value", rule.value)
    }

    pub fn conditional_space_nm(&self, name: &str) -> Result<ConditionalSpace> {
        let space_nm = self.length_nm(name, Kind::Space)?;
        let rule = self.rule(name)?;
        let Some(width) = &rule.width else {
            bail!("rule {name} holds no width condition");
        };
        let Some(run_length) = &rule.run_length else {
            bail!("rule {name} holds no run-length condition");
        };
        Ok(ConditionalSpace {
            space_nm,
            width_nm:      self.on_grid(name, "width", width.value)?,
            run_length_nm: self.on_grid(name, "run length", run_length.value)?,
        })
    }

    fn on_grid(&self, name: &str, what: &str, value: f64) -> Result<i64> {
        if !value.is_finite() {
            bail!("rule {name} {what} {value} is not a length");
        }
        let nanometres = value * 1000.0;
        let whole = nanometres.round();
        if (nanometres - whole).abs() > 1e-6 || whole as i64 % self.grid_nm != 0 {
            bail!("rule {name} {what} {value} um is off the {} nm grid", self.grid_nm);
        }
        Ok(whole as i64)
    }

    pub fn area_um2(&self, name: &str) -> Result<f64> {
        let rule = self.rule(name)?;
        if rule.kind != Kind::Area {
            bail!("rule {name} is a {} rule, not an area rule", rule.kind);
        }
        Ok(rule.value)
    }

    pub fn to_toml(&self) -> String {
        toml::to_string(self).expect("a rules table always serialises")
    }

    pub fn from_toml(text: &str) -> Result<RuleTable> {
        let table: RuleTable = toml::from_str(text).context("rules table does not parse")?;
        if table.grid_nm <= 0 {
            bail!("rules table grid of {} nm is not a positive length", table.grid_nm);
        }
        Ok(table)
    }

    fn read(kit_folder: &Path, wanted: &[&str]) -> Result<RuleTable> {
        let values = ValueFile::read(kit_folder)?;
        let grid_nm = values.grid_nm()?;

        // statements from both decks
        let mut statements: BTreeMap<String, Vec<Statement>> = BTreeMap::new();
        for deck in main_deck_files(kit_folder)? {
            for statement in main_statements(kit_folder, &deck, &values, wanted)? {
                statements.entry(statement.name.clone()).or_default().push(statement);
            }
        }
        for statement in extra_statements(kit_folder, wanted)? {
            statements.entry(statement.name.clone()).or_default().push(statement);
        }

        // one entry per rule
        let mut rules = BTreeMap::new();
        for name in wanted {
            let stated = statements.remove(*name).unwrap_or_default();
            rules.insert(name.to_string(), settle(name, stated)?);
        }
        Ok(RuleTable { grid_nm, rules })
    }
}

// ----------------------------------------------------------------------
// Final value
// ----------------------------------------------------------------------

// One deck's statement of a rule
struct Statement {
    name:       String,
    kind:       Kind,
    sense:      Sense,
    fixed:      bool,
    value:      f64,
    place:      String,
    sources:    Vec<Source>,
    width:      Option<Source>,
    run_length: Option<Source>,
}

// Every rule's value is settled here and nowhere else. Where both decks
// state a rule the stricter value is used, because signoff runs both. Its
// width and run length must be alike in every statement, since the same
// space under another condition is another rule.
fn settle(name: &str, statements: Vec<Statement>) -> Result<Rule> {
    let Some(first) = statements.first() else {
        bail!("rule {name} is stated in neither DRC deck");
    };
    for other in &statements[1..] {
        if other.kind != first.kind || other.sense != first.sense {
            bail!(
                "rule {name} is a {} {} at {} but a {} {} at {}",
                first.sense, first.kind, first.place, other.sense, other.kind, other.place
            );
        }
        if conditions(other) != conditions(first) {
            bail!("rule {name} states unlike width or run-length conditions at {} and at {}", first.place, other.place);
        }
    }
    let width      = first.width.clone();
    let run_length = first.run_length.clone();

    let values = statements.iter().map(|statement| statement.value);
    let value = match first.sense {
        Sense::Min => values.fold(f64::NEG_INFINITY, f64::max),
        Sense::Max => values.fold(f64::INFINITY, f64::min),
    };

    // A rule stated as "Min. and max." fixes one size, so a looser value
    // in the other deck is a conflict rather than something to round up.
    if statements.iter().any(|statement| statement.fixed) {
        if let Some(other) = statements.iter().find(|statement| statement.value != first.value) {
            bail!(
                "rule {name} fixes one size but {} states {} um and {} states {} um",
                first.place, first.value, other.place, other.value
            );
        }
    }

    Ok(Rule {
        name:    name.to_string(),
        kind:    first.kind,
        sense:   first.sense,
        value,
        sources: statements.into_iter().flat_map(|statement| statement.sources).collect(),
        width,
        run_length,
    })
}

fn conditions(statement: &Statement) -> (Option<f64>, Option<f64>) {
    let value = |condition: &Option<Source>| condition.as_ref().map(|source| source.value);
    (value(&statement.width), value(&statement.run_length))
}

// ----------------------------------------------------------------------
// Kind and sense from the description
// ----------------------------------------------------------------------

fn classify(name: &str, description: &str, place: &str) -> Result<(Kind, Sense, bool)> {
    let text = without_brackets(description).to_lowercase();
    let text = text.trim_start();

    // sense from the opening
    let (sense, fixed) = if text.starts_with("min. and max.") {
        (Sense::Min, true)
    } else if text.starts_with("min.") {
        (Sense::Min, false)
    } else if text.starts_with("max.") {
        (Sense::Max, false)
    } else {
        bail!("rule {name} at {place} states neither a minimum nor a maximum: {description}");
    };

    // kind from the words
    let words: Vec<&str> = text.split(|c: char| !c.is_alphanumeric()).filter(|word| !word.is_empty()).collect();
    let kind = if words.contains(&"area") {
        Some(Kind::Area)
    } else if text.contains("space from any portion of") {
        Some(Kind::Distance)
    } else {
        words.iter().find_map(|word| match *word {
            "width"                 => Some(Kind::Width),
            "space" | "notch"       => Some(Kind::Space),
            "enclosure" | "overlap" => Some(Kind::Enclosure),
            "extension"             => Some(Kind::Extension),
            _                       => None,
        })
    };
    match kind {
        Some(kind) => Ok((kind, sense, fixed)),
        None => bail!("rule {name} at {place} names none of the six kinds: {description}"),
    }
}

// Bracketed remarks carry no kind
fn without_brackets(text: &str) -> String {
    let mut depth = 0;
    let mut kept = String::new();
    for c in text.chars() {
        match c {
            '(' => depth += 1,
            ')' => depth = (depth - 1).max(0),
            _ if depth == 0 => kept.push(c),
            _ => {}
        }
    }
    kept
}

fn parse_value(name: &str, text: &str, place: &str) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("rule {name} value '{}' at {place} does not parse as a number", text.trim()),
    }
}

fn place(file: &str, line: usize) -> String {
    format!("{file} line {line}")
}

// ----------------------------------------------------------------------
// Rule value file
// ----------------------------------------------------------------------

struct ValueFile {
    file:    String,
    entries: BTreeMap<String, (usize, String)>,
}

impl ValueFile {
    // The kit writes one key to a line. A repeated key keeps its last
    // value, as the deck's own JSON reader does.
    fn read(kit_folder: &Path) -> Result<ValueFile> {
        let file = format!("{DRC_FOLDER}/{VALUE_FILE}");
        let text = read_text(kit_folder, &file)?;

        let mut entries = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            let Some(rest) = line.trim().strip_prefix('"') else { continue };
            let Some((key, rest)) = rest.split_once('"') else { continue };
            let Some(value) = rest.trim_start().strip_prefix(':') else { continue };
            let value = value.trim().trim_end_matches(',').trim();
            entries.insert(key.to_string(), (index + 1, value.to_string()));
        }
        Ok(ValueFile { file, entries })
    }

    fn value(&self, name: &str, key: &str, reader: &str) -> Result<Source> {
        let Some((line, text)) = self.entries.get(key) else {
            bail!("rule {name} is read from drc_rules['{key}'] at {reader} but {} has no such key", self.file);
        };
        let value = parse_value(name, text, &place(&self.file, *line))?;
        Ok(Source { file: self.file.clone(), line: *line, value })
    }

    fn grid_nm(&self) -> Result<i64> {
        let Some((line, text)) = self.entries.get("grid") else {
            bail!("{} has no grid key", self.file);
        };
        let here = place(&self.file, *line);
        let Ok(grid) = text.parse::<f64>() else {
            bail!("grid '{text}' at {here} does not parse as a number");
        };
        let nanometres = grid * 1000.0;
        if nanometres < 0.5 || (nanometres - nanometres.round()).abs() > 1e-6 {
            bail!("grid {grid} um at {here} is not a whole number of nanometres");
        }
        Ok(nanometres.round() as i64)
    }
}

fn read_text(kit_folder: &Path, file: &str) -> Result<String> {
    let path = kit_folder.join(file);
    fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))
}

// ----------------------------------------------------------------------
// Main deck
// ----------------------------------------------------------------------

fn main_deck_files(kit_folder: &Path) -> Result<Vec<String>> {
    let mut files = vec![format!("{DRC_FOLDER}/{MAIN_DECK}")];
    let deck_folder = kit_folder.join(DRC_FOLDER).join(DECK_FOLDER);

    let mut groups: Vec<String> = Vec::new();
    for entry in fs::read_dir(&deck_folder).with_context(|| format!("cannot list {}", deck_folder.display()))? {
        let entry = entry?;
        if entry.path().is_dir() {
            groups.push(entry.file_name().to_string_lossy().into_owned());
        }
    }
    groups.sort();

    for group in groups {
        let mut decks: Vec<String> = Vec::new();
        for entry in fs::read_dir(deck_folder.join(&group))? {
            let name = entry?.file_name().to_string_lossy().into_owned();
            if name.ends_with(".drc") {
                decks.push(name);
            }
        }
        decks.sort();
        files.extend(decks.into_iter().map(|deck| format!("{DRC_FOLDER}/{DECK_FOLDER}/{group}/{deck}")));
    }
    Ok(files)
}

// Rule comment with its continued description
fn rule_comment(lines: &[&str], index: usize) -> Option<(String, String)> {
    let text = lines[index].trim_start().strip_prefix('#')?.trim_start().strip_prefix("Rule ")?;
    let (name, description) = text.split_once(':')?;
    let name = name.trim();
    if name.is_empty() || name.contains(char::is_whitespace) {
        return None;
    }

    let mut description = description.trim().to_string();
    for next in index + 1..lines.len() {
        let Some(more) = lines[next].trim_start().strip_prefix('#') else { break };
        if rule_comment(lines, next).is_some() {
            break;
        }
        description.push(' ');
        description.push_str(more.trim());
    }
    Some((name.to_string(), description))
}

fn main_statements(kit_folder: &Path, file: &str, values: &ValueFile, wanted: &[&str]) -> Result<Vec<Statement>> {
    let text = read_text(kit_folder, file)?;
    let lines: Vec<&str> = text.lines().collect();
    let comments: Vec<usize> = (0..lines.len()).filter(|&index| rule_comment(&lines, index).is_some()).collect();

    let mut statements = Vec::new();
    for (position, &index) in comments.iter().enumerate() {
        let (written, description) = rule_comment(&lines, index).expect("comment lines were found above");
        let name = layer_name(&written, &lines, file, index + 1)?;
        if !wanted.contains(&name.as_str()) {
            continue;
        }

        let comment_place = place(file, index + 1);
        let end = comments.get(position + 1).copied().unwrap_or(lines.len());
        let (key, read_line) = deck_key(&name, &written, &lines, index + 1..end, file)?;
        let (kind, sense, fixed) = classify(&name, &description, &comment_place)?;

        let comment = Source {
            file:  file.to_string(),
            line:  index + 1,
            value: parse_value(&name, stated_value(&description), &comment_place)?,
        };
        let json = values.value(&name, &key, &place(file, read_line))?;
        let block = Block { name: &name, description: &description, lines: &lines, range: index + 1..end, file };
        let width = block.condition("wider than", "width", &format!("{key}_w"), values)?;
        let run_length = block.condition("parallel run", "run-length", &format!("{key}_cr"), values)?;
        statements.push(Statement {
            name,
            kind,
            sense,
            fixed,
            value:   json.value,
            place:   comment_place,
            sources: vec![comment, json],
            width,
            run_length,
        });
    }
    Ok(statements)
}

// A rule's comment and the deck lines up to the next rule comment
struct Block<'a> {
    name:        &'a str,
    description: &'a str,
    lines:       &'a [&'a str],
    range:       Range<usize>,
    file:        &'a str,
}

impl Block<'_> {
    // A condition named in the comment must be read in the block, and the
    // other way round. The deck halves the width key for its sizing, so
    // the table keeps the key's own value.
    fn condition(&self, phrase: &str, what: &str, key: &str, values: &ValueFile) -> Result<Option<Source>> {
        let name = self.name;
        let comment_place = place(self.file, self.range.start);
        let named = names(self.description, phrase);
        let reads = |index: &usize| !is_comment(self.lines[*index]) && reads_key(self.lines[*index], key);
        let read = self.range.clone().find(reads);
        match (named, read) {
            (false, None) => Ok(None),
            (true, Some(index)) => values.value(name, key, &place(self.file, index + 1)).map(Some),
            (true, None) => bail!(
                "rule {name} at {comment_place} names a {what} condition but its block never reads drc_rules['{key}']"
            ),
            (false, Some(index)) => bail!(
                "rule {name} reads drc_rules['{key}'] at {} but its comment at {comment_place} names no {what}",
                place(self.file, index + 1)
            ),
        }
    }
}

// Phrase in a description, whatever its spacing and case
fn names(description: &str, phrase: &str) -> bool {
    let words: Vec<&str> = description.split_whitespace().collect();
    words.join(" ").to_lowercase().contains(phrase)
}

fn reads_key(line: &str, key: &str) -> bool {
    line.contains(&format!("drc_rules['{key}']")) || line.contains(&format!("drc_rules[\"{key}\"]"))
}

// Number closing a rule comment
fn stated_value(description: &str) -> &str {
    let mut text = description.trim();
    loop {
        let before = text;
        for ending in [".", "µm²", "μm²", "um2", "µm", "μm", "um"] {
            text = text.strip_suffix(ending).unwrap_or(text).trim_end();
        }
        if text == before {
            break;
        }
    }
    text.rsplit(char::is_whitespace).next().unwrap_or(text)
}

// The deck writes the Metal2 to Metal5 rules once, as Mn.x, inside a loop
// over the metals that starts at metal_start_index (likewise Vn.x for the
// upper vias). The generator asks for the loop's first layer, so Mn.a is
// entered as M2.a and still reads its value from the Mn_a key.
fn layer_name(written: &str, lines: &[&str], file: &str, line: usize) -> Result<String> {
    let Some((prefix, rest)) = written.split_once("n.") else { return Ok(written.to_string()) };
    if prefix != "M" && prefix != "V" {
        return Ok(written.to_string());
    }

    let start = lines.iter().find_map(|line| {
        let (left, right) = line.split_once('=')?;
        if !left.trim().ends_with("_start_index") {
            return None;
        }
        right.trim().parse::<u32>().ok()
    });
    match start {
        Some(start) => Ok(format!("{prefix}{start}.{rest}")),
        None => bail!("rule {written} at {} loops over layers but the deck sets no start index", place(file, line)),
    }
}

// The value a main-deck rule checks is the variable its output call shows
// last, traced back to where it is read from drc_rules. LU.b reads it before
// its comment, so the search runs back from the output call over the file.
fn deck_key(name: &str, written: &str, lines: &[&str], block: Range<usize>, file: &str) -> Result<(String, usize)> {
    let comment_place = place(file, block.start);
    let Some(start) = block.clone().find(|&index| !is_comment(lines[index]) && lines[index].contains(".output(")) else {
        bail!("rule {name} at {comment_place} is followed by no output call");
    };
    let output_place = place(file, start + 1);

    // whole output call
    let mut call = String::new();
    let mut depth = 0;
    let mut opened = false;
    'lines: for line in &lines[start..block.end] {
        let from = if call.is_empty() { line.find(".output(").unwrap_or(0) } else { 0 };
        for c in line[from..].chars() {
            call.push(c);
            match c {
                '(' => {
                    depth += 1;
                    opened = true;
                }
                ')' => depth -= 1,
                _ => {}
            }
            if opened && depth == 0 {
                break 'lines;
            }
        }
        call.push(' ');
    }

    // reported rule name
    let reported = quoted_strings(&call);
    let Some(reported_name) = reported.first() else {
        bail!("rule {name} output call at {output_place} names no rule");
    };
    let reported_name = replace_interpolations(reported_name, "n");
    if reported_name != written {
        bail!("rule {name} at {comment_place} is followed by the output of {reported_name} at {output_place}");
    }

    // value variable and key
    let Some(variable) = interpolations(&call).pop() else {
        bail!("rule {name} output call at {output_place} shows no value");
    };
    for index in (0..start).rev() {
        if let Some(key) = drc_rules_read(lines[index], &variable) {
            return Ok((key, index + 1));
        }
    }
    bail!("rule {name} shows {variable} at {output_place} but the deck never reads it from drc_rules");
}

fn is_comment(line: &str) -> bool {
    line.trim_start().starts_with('#')
}

fn drc_rules_read(line: &str, variable: &str) -> Option<String> {
    let rest = line.trim_start().strip_prefix(variable)?;
    if rest.starts_with(|c: char| c.is_alphanumeric() || c == '_') {
        return None;
    }
    let rest = rest.trim_start().strip_prefix('=')?.trim_start().strip_prefix("drc_rules[")?;
    let quote = rest.chars().next().filter(|c| *c == '\'' || *c == '"')?;
    let (key, _) = rest[1..].split_once(quote)?;
    Some(key.to_string())
}

fn interpolations(text: &str) -> Vec<String> {
    let mut found = Vec::new();
    let mut rest = text;
    while let Some(at) = rest.find("#{") {
        rest = &rest[at + 2..];
        let Some(close) = rest.find('}') else { break };
        let inner = rest[..close].trim();
        if !inner.is_empty() && inner.chars().all(|c| c.is_alphanumeric() || c == '_') {
            found.push(inner.to_string());
        }
        rest = &rest[close + 1..];
    }
    found
}

fn replace_interpolations(text: &str, with: &str) -> String {
    let mut result = String::new();
    let mut rest = text;
    while let Some(at) = rest.find("#{") {
        result.push_str(&rest[..at]);
        match rest[at..].find('}') {
            Some(close) => {
                result.push_str(with);
                rest = &rest[at + close + 1..];
            }
            None => {
                rest = &rest[at..];
                break;
            }
        }
    }
    result.push_str(rest);
    result
}

// Quoted strings without escapes
fn quoted_strings(text: &str) -> Vec<String> {
    let mut found = Vec::new();
    let mut rest = text;
    while let Some(at) = rest.find(['"', '\'']) {
        let quote = rest[at..].chars().next().expect("a quote was found");
        let inner = &rest[at + 1..];
        let Some(close) = inner.find(quote) else { break };
        found.push(inner[..close].to_string());
        rest = &inner[close + 1..];
    }
    found
}

// ----------------------------------------------------------------------
// Extra rules deck
// ----------------------------------------------------------------------

// Values written into output descriptions
fn extra_statements(kit_folder: &Path, wanted: &[&str]) -> Result<Vec<Statement>> {
    let file = format!("{DRC_FOLDER}/{EXTRA_DECK}");
    let text = read_text(kit_folder, &file)?;

    let mut statements = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if is_comment(line) {
            continue;
        }
        let Some(at) = line.find("output(") else { continue };
        let strings = quoted_strings(&line[at..]);
        let Some(name) = strings.first() else { continue };
        if !wanted.contains(&name.as_str()) {
            continue;
        }

        let here = place(&file, index + 1);
        let Some(description) = strings.get(1) else {
            bail!("rule {name} at {here} has no description on its output line");
        };
        let Some((words, value)) = description.rsplit_once(" = ") else {
            bail!("rule {name} at {here} states no value: {description}");
        };
        let value = parse_value(name, value, &here)?;
        let (kind, sense, fixed) = classify(name, words, &here)?;

        // This deck writes a condition only into its description, so a
        // conditional rule here stops the run rather than lose its width.
        if names(words, "wider than") || names(words, "parallel run") {
            bail!("rule {name} at {here} states a width or run-length condition, read only from the main deck's keys");
        }

        statements.push(Statement {
            name: name.clone(),
            kind,
            sense,
            fixed,
            value,
            place: here,
            sources: vec![Source { file: file.clone(), line: index + 1, value }],
            width: None,
            run_length: None,
        });
    }
    Ok(statements)
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const CONTINUED: [&str; 5] = [
        "  # Rule M1.e: Min. space of Metal1 lines if, at least one line is wider ",
        "  # than 0.3 µm and the parallel run is more than 1.0 µm is 0.22 um",
        "  m1_e_value = drc_rules['M1_e'].to_f",
        "  # Rule M1.f: Min. space of Metal1 lines if, at least one line is wider",
        "  # than 10.0 µm and the parallel run is more than 10.0 µm is 0.60 um",
    ];

    #[test]
    fn comment_continues_to_the_stated_value() {
        let (name, description) = rule_comment(&CONTINUED, 0).unwrap();
        assert_eq!(name, "M1.e");
        assert!(description.ends_with("wider than 0.3 µm and the parallel run is more than 1.0 µm is 0.22 um"));
        assert_eq!(stated_value(&description), "0.22");
    }

    #[test]
    fn comment_stops_at_the_next_rule() {
        let lines = [CONTINUED[0], CONTINUED[3], CONTINUED[4]];
        let (_, description) = rule_comment(&lines, 0).unwrap();
        assert!(description.ends_with("is wider"), "{description}");
        assert_eq!(rule_comment(&lines, 1).unwrap().0, "M1.f");
    }

    #[test]
    fn phrase_is_found_across_spacing_and_case() {
        assert!(names("line is Wider   than 0.3 µm", "wider than"));
        assert!(!names("line is wider", "wider than"));
    }

    #[test]
    fn key_read_in_either_quotes() {
        assert!(reads_key("m1_e_width = drc_rules['M1_e_w'].to_f / 2", "M1_e_w"));
        assert!(reads_key("m1_e_width = drc_rules[\"M1_e_w\"].to_f / 2", "M1_e_w"));
        assert!(!reads_key("m1_e_width = drc_rules['M1_e_w2'].to_f / 2", "M1_e_w"));
    }
}
