// ======================================================================
// netlist.rs    CDL reader for transistor-level cells
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

// Sizes are whole nanometres. A CDL multiplier m is folded in, so width
// is the total over every finger of every copy and fingers is m times ng.
// Copies are the devices that the cell table counts; the fingers of one
// copy are one device.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name:     String,
    pub polarity: Polarity,
    pub model:    String,
    pub drain:    String,
    pub gate:     String,
    pub source:   String,
    pub bulk:     String,
    pub width:    i64,
    pub length:   i64,
    pub fingers:  u32,
    pub copies:   u32,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Subckt {
    pub name:    String,
    pub ports:   Vec<String>,
    pub devices: Vec<Device>,
}

pub const MODELS: [(&str, Polarity); 2] = [
    ("sg13_lv_nmos", Polarity::N),
    ("sg13_lv_pmos", Polarity::P),
];

// ----------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------

pub fn read_cdl(path: &Path) -> Result<Vec<Subckt>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read {}", path.display()))?;
    parse_cdl(&text).with_context(|| format!("{}", path.display()))
}

pub fn parse_cdl(text: &str) -> Result<Vec<Subckt>> {
    let mut subckts: Vec<Subckt> = Vec::new();
    let mut open: Option<(Subckt, usize)> = None;

    for (number, line) in statements(text)? {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let keyword = fields[0].to_ascii_lowercase();
        let fail = |message: String| anyhow!("line {number}: {message}");

        if keyword == ".subckt" {
            if let Some((current, _)) = &open {
                return Err(fail(format!(".SUBCKT inside {} before its .ENDS", current.name)));
            }
            let Some(name) = fields.get(1) else {
                return Err(fail(".SUBCKT without a name".into()));
            };
            if subckts.iter().any(|subckt| subckt.name == *name) {
                return Err(fail(format!("second .SUBCKT {name}")));
            }
            let ports: Vec<String> = fields[2..].iter().map(|port| port.to_string()).collect();
            for (index, port) in ports.iter().enumerate() {
                if port.contains('=') || ports[..index].contains(port) {
                    return Err(fail(format!("bad or repeated port {port}")));
                }
            }
            open = Some((Subckt { name: name.to_string(), ports, devices: Vec::new() }, number));
        } else if keyword == ".ends" {
            let Some((subckt, _)) = open.take() else {
                return Err(fail(".ENDS outside a .SUBCKT".into()));
            };
            if let Some(name) = fields.get(1) {
                if *name != subckt.name {
                    return Err(fail(format!(".ENDS {name} closes .SUBCKT {}", subckt.name)));
                }
            }
            if fields.len() > 2 {
                return Err(fail("extra fields after .ENDS".into()));
            }
            subckts.push(subckt);
        } else if keyword.starts_with('m') {
            let Some((subckt, _)) = open.as_mut() else {
                return Err(fail(format!("device {} outside a .SUBCKT", fields[0])));
            };
            let device = parse_mosfet(&fields).map_err(|error| fail(format!("{error:#}")))?;
            if subckt.devices.iter().any(|other| other.name == device.name) {
                return Err(fail(format!("second device named {}", device.name)));
            }
            subckt.devices.push(device);
        } else if keyword.starts_with('.') {
            return Err(fail(format!("unknown statement {}", fields[0])));
        } else {
            return Err(fail(format!("unknown element {}", fields[0])));
        }
    }

    if let Some((subckt, number)) = open {
        bail!("line {number}: .SUBCKT {} has no .ENDS", subckt.name);
    }
    Ok(subckts)
}

// Comments and blank lines are dropped and continuation lines joined, so
// each statement keeps the number of its first line. A comment may sit
// between a statement and its continuation, as SPICE allows.
fn statements(text: &str) -> Result<Vec<(usize, String)>> {
    let mut statements: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some((_, statement)) = statements.last_mut() else {
                bail!("line {number}: continuation line with nothing to continue");
            };
            statement.push(' ');
            statement.push_str(rest.trim());
            continue;
        }
        statements.push((number, trimmed.to_string()));
    }
    Ok(statements)
}

// ----------------------------------------------------------------------
// MOSFET lines
// ----------------------------------------------------------------------

fn parse_mosfet(fields: &[&str]) -> Result<Device> {
    let names = ["drain", "gate", "source", "bulk", "model"];
    for (index, name) in names.iter().enumerate() {
        match fields.get(index + 1) {
            Some(field) if !field.contains('=') => {}
            _ => bail!("device {} has no {name}", fields[0]),
        }
    }

    let model = fields[5];
    let Some((_, polarity)) = MODELS.iter().find(|(known, _)| model.eq_ignore_ascii_case(known))
    else {
        bail!("device {} has unknown model {model}", fields[0]);
    };

    let mut width = None;
    let mut length = None;
    let mut copies = None;
    let mut fingers = None;
    for field in &fields[6..] {
        let Some((key, value)) = field.split_once('=') else {
            bail!("device {} has a field {field} that is not key=value", fields[0]);
        };
        let repeated = match key.to_ascii_lowercase().as_str() {
            "w" => width.replace(nanometres(value)?).is_some(),
            "l" => length.replace(nanometres(value)?).is_some(),
            "m" => copies.replace(count(value)?).is_some(),
            "ng" => fingers.replace(count(value)?).is_some(),
            _ => bail!("device {} has unknown parameter {key}", fields[0]),
        };
        if repeated {
            bail!("device {} gives {key} twice", fields[0]);
        }
    }

    let Some(width) = width else { bail!("device {} has no w", fields[0]) };
    let Some(length) = length else { bail!("device {} has no l", fields[0]) };
    let copies = copies.unwrap_or(1);
    let fingers = fingers.unwrap_or(1);
    let total_fingers = copies
        .checked_mul(fingers)
        .ok_or_else(|| anyhow!("device {} has too many fingers", fields[0]))?;

    Ok(Device {
        name:     fields[0].to_string(),
        polarity: *polarity,
        model:    model.to_string(),
        drain:    fields[1].to_string(),
        gate:     fields[2].to_string(),
        source:   fields[3].to_string(),
        bulk:     fields[4].to_string(),
        width:    width * i64::from(copies),
        length,
        fingers:  total_fingers,
        copies,
    })
}

fn count(text: &str) -> Result<u32> {
    match text.parse::<u32>() {
        Ok(value) if value > 0 && text.bytes().all(|byte| byte.is_ascii_digit()) => Ok(value),
        _ => bail!("bad count {text}"),
    }
}

// ----------------------------------------------------------------------
// Sizes
// ----------------------------------------------------------------------

// Reads a positive length in metres, with an optional n or u suffix and
// an optional exponent, exactly into whole nanometres.
pub fn nanometres(text: &str) -> Result<i64> {
    let bad = || anyhow!("bad size {text}");
    let lower = text.to_ascii_lowercase();

    let (body, scale) = if let Some(body) = lower.strip_suffix('n') {
        (body, 0)
    } else if let Some(body) = lower.strip_suffix('u') {
        (body, 3)
    } else {
        (lower.as_str(), 9)
    };

    let (mantissa, exponent) = match body.split_once('e') {
        Some((mantissa, exponent)) => (mantissa, exponent.parse::<i32>().map_err(|_| bad())?),
        None => (body, 0),
    };
    let (whole, fraction) = mantissa.split_once('.').unwrap_or((mantissa, ""));
    let digits = format!("{whole}{fraction}");
    if digits.is_empty() || !digits.bytes().all(|byte| byte.is_ascii_digit()) {
        return Err(bad());
    }

    let mut value: i128 = digits.parse().map_err(|_| bad())?;
    if value == 0 {
        return Err(bad());
    }
    let mut power = i64::from(exponent) + scale - fraction.len() as i64;
    while power < 0 {
        if value % 10 != 0 {
            bail!("size {text} is not a whole number of nanometres");
        }
        value /= 10;
        power += 1;
    }
    for _ in 0..power {
        value = value.checked_mul(10).filter(|value| *value <= i64::MAX as i128).ok_or_else(bad)?;
    }
    if value <= 0 || value > i64::MAX as i128 {
        return Err(bad());
    }
    Ok(value as i64)
}
