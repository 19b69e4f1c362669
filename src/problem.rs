// ======================================================================
// problem.rs    one cell at one width, as the solver sees it
// ======================================================================

use anyhow::{anyhow, bail, Result};

use crate::solver::Values;
use std::collections::BTreeSet;

use crate::grid::Grid;
use crate::netlist::{Polarity, Subckt};

// A CDL device of k fingers is k of these, named by the netlist name and
// the finger number, each of a k-th of the width.
#[derive(Clone, Debug)]
pub struct Device {
    pub name:         String,
    pub netlist_name: String,
    pub n:            bool,
    pub gate:         usize,
    pub drain:        usize,
    pub source:       usize,
    pub width:        i64,
    pub length:       i64,
}

// One gate column of a CDL device
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub name:         String,
    pub netlist_name: String,
    pub n:            bool,
    pub width:        i64,
}

// A designated terminal of each net is the root of its routing tree.
#[derive(Clone, Copy, Debug)]
pub enum Root {
    Rail,
    Gate(usize),
    Drain(usize),
    Source(usize),
}

pub struct Problem {
    pub grid:    Grid,
    pub cell:    String,
    pub ports:   Vec<String>,
    pub sites:   i64,
    pub gates:   usize,
    pub slots:   usize,
    pub rows:    usize,
    pub nets:    Vec<String>,
    pub devices: Vec<Device>,
    pub vss:     usize,
    pub vdd:     usize,
    pub local:   BTreeSet<usize>,
    pub roots:   Vec<Root>,
}

pub fn strip(n: bool) -> &'static str {
    if n {
        "n"
    } else {
        "p"
    }
}

impl Problem {
    pub fn new(grid: &Grid, cell: &Subckt, sites: i64) -> Result<Problem> {
        let mut nets: Vec<String> = Vec::new();
        let index = |name: &str, nets: &mut Vec<String>| -> usize {
            match nets.iter().position(|net| net == name) {
                Some(found) => found,
                None => {
                    nets.push(name.to_string());
                    nets.len() - 1
                }
            }
        };
        for port in &cell.ports {
            index(port, &mut nets);
        }

        // Fingers
        let fingers = finger_columns(grid, cell)?;
        let n_devices: Vec<(&str, i64)> =
            fingers.iter().filter(|finger| finger.n).map(|finger| (finger.name.as_str(), finger.width)).collect();
        let p_devices: Vec<(&str, i64)> =
            fingers.iter().filter(|finger| !finger.n).map(|finger| (finger.name.as_str(), finger.width)).collect();
        let grid = grid.for_devices(&n_devices, &p_devices).map_err(|error| anyhow!("{}: {error}", cell.name))?;

        // Devices
        let mut devices = Vec::new();
        let mut fingers = fingers.into_iter();
        for device in &cell.devices {
            for finger in fingers.by_ref().take(device.fingers as usize) {
                devices.push(Device {
                    name:         finger.name,
                    netlist_name: finger.netlist_name,
                    n:            finger.n,
                    gate:         index(&device.gate, &mut nets),
                    drain:        index(&device.drain, &mut nets),
                    source:       index(&device.source, &mut nets),
                    width:        finger.width,
                    length:       device.length,
                });
            }
        }
        let vss = nets.iter().position(|net| net == "VSS").ok_or_else(|| anyhow!("{}: no VSS net", cell.name))?;
        let vdd = nets.iter().position(|net| net == "VDD").ok_or_else(|| anyhow!("{}: no VDD net", cell.name))?;
        if devices.iter().any(|device| device.length != grid.gate_length) {
            bail!("{}: every gate must be {} nm long", cell.name, grid.gate_length);
        }

        // Nets whose only terminals are two diffusions of one strip
        let mut local = BTreeSet::new();
        for net in 0..nets.len() {
            if net == vss || net == vdd || cell.ports.contains(&nets[net]) {
                continue;
            }
            let gates = devices.iter().filter(|device| device.gate == net).count();
            let ends: Vec<bool> = devices
                .iter()
                .flat_map(|device| {
                    let mut found = Vec::new();
                    if device.drain == net {
                        found.push(device.n);
                    }
                    if device.source == net {
                        found.push(device.n);
                    }
                    found
                })
                .collect();
            if gates == 0 && ends.len() == 2 && ends[0] == ends[1] {
                local.insert(net);
            }
        }

        // Roots
        let mut roots = vec![Root::Rail; nets.len()];
        for net in 0..nets.len() {
            if net == vss || net == vdd {
                continue;
            }
            let found = devices.iter().enumerate().find_map(|(number, device)| {
                if device.gate == net {
                    Some(Root::Gate(number))
                } else if device.drain == net {
                    Some(Root::Drain(number))
                } else if device.source == net {
                    Some(Root::Source(number))
                } else {
                    None
                }
            });
            roots[net] = found.ok_or_else(|| anyhow!("{}: net {} reaches no device", cell.name, nets[net]))?;
        }

        let gates = grid.gate_slots(sites);
        let slots = 2 * gates + 1;
        let rows = grid.rows.len();
        Ok(Problem {
            grid,
            cell: cell.name.clone(),
            ports: cell.ports.clone(),
            sites,
            gates,
            slots,
            rows,
            nets,
            devices,
            vss,
            vdd,
            local,
            roots,
        })
    }

    pub fn signal_ports(&self) -> Vec<usize> {
        self.ports
            .iter()
            .filter(|port| *port != "VDD" && *port != "VSS")
            .filter_map(|port| self.nets.iter().position(|net| net == port))
            .collect()
    }

    pub fn placed(&self, device: usize, gate: isize) -> String {
        if gate < 0 || gate as usize >= self.gates {
            "false".into()
        } else {
            format!("p_{device}_{gate}")
        }
    }

    pub fn strip_devices(&self, n: bool) -> Vec<usize> {
        (0..self.devices.len()).filter(|d| self.devices[*d].n == n).collect()
    }

    // Row of the gate end that faces the band
    pub fn base_row(&self, n: bool) -> usize {
        if n {
            0
        } else {
            self.rows - 1
        }
    }
}

// ----------------------------------------------------------------------
// Fingers
// ----------------------------------------------------------------------

// Each finger keeps the device's gate, drain and source, so LVS merges the
// parallel columns back into one device of the CDL width. Widths are held
// against Act.a and against the strip with the n strip at its lowest,
// before it is raised for contacts, so the error names the device at fault.
pub fn finger_columns(grid: &Grid, cell: &Subckt) -> Result<Vec<Finger>> {
    let mut fingers = Vec::new();
    for device in &cell.devices {
        let count = i64::from(device.fingers);
        let n = device.polarity == Polarity::N;
        if device.width % (count * grid.resolution) != 0 {
            bail!(
                "{}: device {} is {} nm wide, which does not split into {count} fingers on the {} nm grid",
                cell.name,
                device.name,
                device.width,
                grid.resolution
            );
        }
        let width = device.width / count;
        if width < grid.activ_width {
            bail!(
                "{}: device {} is {} nm wide,{} below the least device width of {} nm (Act.a)",
                cell.name,
                device.name,
                device.width,
                split(device.fingers, width),
                grid.activ_width
            );
        }
        if !grid.fits(n, width) {
            bail!(
                "{}: device {} is {} nm wide,{} more than the {} strip holds ({} nm)",
                cell.name,
                device.name,
                device.width,
                split(device.fingers, width),
                strip(n),
                grid.strip_width(n)
            );
        }
        for number in 1..=device.fingers {
            let name = if device.fingers == 1 { device.name.clone() } else { format!("{}.{number}", device.name) };
            fingers.push(Finger { name, netlist_name: device.name.clone(), n, width });
        }
    }
    Ok(fingers)
}

fn split(fingers: u32, width: i64) -> String {
    if fingers == 1 {
        String::new()
    } else {
        format!(" split into {fingers} fingers of {width} nm, each")
    }
}

// ----------------------------------------------------------------------
// Terms
// ----------------------------------------------------------------------

pub fn or(terms: &[String]) -> String {
    match terms.len() {
        0 => "false".into(),
        1 => terms[0].clone(),
        _ => format!("(or {})", terms.join(" ")),
    }
}

pub fn and(terms: &[String]) -> String {
    match terms.len() {
        0 => "true".into(),
        1 => terms[0].clone(),
        _ => format!("(and {})", terms.join(" ")),
    }
}

pub fn declare(out: &mut String, name: &str) {
    out.push_str(&format!("(declare-const {name} Bool)\n"));
}

pub fn assert(out: &mut String, body: &str) {
    out.push_str(&format!("(assert {body})\n"));
}

pub fn define(out: &mut String, name: &str, body: &str) {
    out.push_str(&format!("(define-fun {name} () Bool {body})\n"));
}

pub fn at_most(out: &mut String, count: usize, terms: &[String]) {
    if terms.len() > count {
        out.push_str(&format!("(assert ((_ at-most {count}) {}))\n", terms.join(" ")));
    }
}

// A term of and, or, not and => over named Booleans, read against a model
pub fn evaluate(expression: &str, values: &Values) -> Result<bool> {
    let tokens: Vec<String> =
        expression.replace('(', " ( ").replace(')', " ) ").split_whitespace().map(str::to_string).collect();
    fn term(tokens: &[String], at: &mut usize, values: &Values) -> Result<bool> {
        let token = tokens.get(*at).ok_or_else(|| anyhow!("the term ends early"))?.clone();
        *at += 1;
        if token != "(" {
            return match token.as_str() {
                "true" => Ok(true),
                "false" => Ok(false),
                name => values.get(name).copied().ok_or_else(|| anyhow!("the term names {name}, which the model lacks")),
            };
        }
        let operator = tokens.get(*at).ok_or_else(|| anyhow!("the term ends early"))?.clone();
        *at += 1;
        let mut arguments = Vec::new();
        while tokens.get(*at).map(String::as_str) != Some(")") {
            if *at >= tokens.len() {
                bail!("the term ends early");
            }
            arguments.push(term(tokens, at, values)?);
        }
        *at += 1;
        match operator.as_str() {
            "and" => Ok(arguments.iter().all(|a| *a)),
            "or" => Ok(arguments.iter().any(|a| *a)),
            "not" if arguments.len() == 1 => Ok(!arguments[0]),
            "=>" if arguments.len() == 2 => Ok(!arguments[0] || arguments[1]),
            other => bail!("the term uses {other} with {} arguments", arguments.len()),
        }
    }
    let mut at = 0;
    let result = term(&tokens, &mut at, values)?;
    if at != tokens.len() {
        bail!("the term has more after its end");
    }
    Ok(result)
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn model() -> Values {
        [("a".to_string(), true), ("b".to_string(), false)].into_iter().collect()
    }

    #[test]
    fn terms_read_against_a_model() {
        let values = model();
        assert!(evaluate("(and a (not b))", &values).unwrap());
        assert!(!evaluate("(or b (and a b))", &values).unwrap());
        assert!(evaluate("(=> b a)", &values).unwrap());
        assert!(!evaluate("(=> a b)", &values).unwrap());
        assert!(evaluate("true", &values).unwrap());
    }

    #[test]
    fn garbled_terms_fail() {
        let values = model();
        assert!(evaluate("(and a c)", &values).is_err());
        assert!(evaluate("(and a", &values).is_err());
        assert!(evaluate("(xor a b)", &values).is_err());
        assert!(evaluate("a b", &values).is_err());
    }
}
