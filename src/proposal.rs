// ======================================================================
// proposal.rs    two-level routing through proposed crossing rows
// ======================================================================

use anyhow::{bail, Result};
use std::collections::BTreeMap;

use crate::placement::Placement;
use crate::problem::{and, assert, at_most, declare, or, Problem};
use crate::search::Routing;
use crate::solver::{Answer, Session};

pub const PROPOSALS: usize = 24;

// Full queries ask with assumptions, which z3's SAT core takes under the
// finite-domain logic and answers with a core of them.
pub const TWO_LEVEL_HEADER: &str = "(set-option :produce-unsat-cores true)\n(set-logic QF_FD)\n";

// One way for a net to pass a cut: the layer, the row, and the literals of
// the full routing query that say so
#[derive(Clone, Debug, PartialEq)]
pub struct Choice {
    pub name:     String,
    pub slot:     usize,
    pub net:      usize,
    pub layer:    char,
    pub row:      usize,
    pub literals: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub answer:    Answer,
    pub proposals: usize,
    pub cores:     Vec<usize>,
}

// ----------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------

impl Problem {
    // The cuts each signal net must cross under a placement, as the
    // placement query's cx terms count them: terminals strictly on both
    // sides and no shared diffusion joining them at the cut, or at a gate
    // column a gate net that needs its contact there.
    pub fn crossings(&self, placement: &Placement) -> Vec<(usize, usize)> {
        let terminals = self.terminal_slots(placement);
        let shared = |n: bool, node: usize, net: usize| {
            let at = |gate: isize| {
                self.devices.iter().enumerate().find(|(d, device)| device.n == n && placement.columns[*d] as isize == gate)
            };
            match (at(node as isize - 1), at(node as isize)) {
                (Some((d, device)), Some(_)) => {
                    let right = if placement.flipped[d] { device.source } else { device.drain };
                    right == net
                }
                _ => false,
            }
        };
        let mut found = Vec::new();
        for (&net, slots) in &terminals {
            if net == self.vss || net == self.vdd {
                continue;
            }
            for slot in 1..self.slots.saturating_sub(1) {
                let left = slots.iter().any(|s| *s < slot);
                let right = slots.iter().any(|s| *s > slot);
                let crosses = if slot % 2 == 1 {
                    let gate = slot / 2;
                    let owner = self.devices.iter().enumerate().any(|(d, device)| device.gate == net && placement.columns[d] == gate);
                    let port = self.ports.contains(&self.nets[net]);
                    (left && right) || (owner && (port || left || right))
                } else {
                    let node = slot / 2;
                    left && right && !shared(true, node, net) && !shared(false, node, net)
                };
                if crosses {
                    found.push((slot, net));
                }
            }
        }
        found.sort();
        found
    }

    // ------------------------------------------------------------------
    // Small query
    // ------------------------------------------------------------------

    // Every way that each crossing net may pass its cut: a Metal1 or
    // Metal2 vertex on any row, or poly on any row, which at a diffusion
    // slot is a jumper between the gate columns either side.
    pub fn choices(&self, crossings: &[(usize, usize)]) -> Vec<Choice> {
        let mut choices = Vec::new();
        for &(slot, net) in crossings {
            for row in 0..self.rows {
                let mut add = |layer: char, literals: Vec<String>| {
                    let name = format!("u_{slot}_{layer}_{row}_{net}");
                    choices.push(Choice { name, slot, net, layer, row, literals });
                };
                add('m', vec![format!("m_{slot}_{row}_{net}")]);
                add('x', vec![format!("x_{slot}_{row}_{net}")]);
                if slot % 2 == 1 {
                    add('q', vec![format!("q_{}_{row}_{net}", slot / 2)]);
                } else if slot >= 2 && slot / 2 < self.gates {
                    let gate = slot / 2 - 1;
                    add('q', vec![format!("qh_{gate}_{row}"), format!("q_{gate}_{row}_{net}")]);
                }
            }
        }
        choices
    }

    // One choice for each crossing, and one net for each vertex of a cut.
    // Any routing of the placement passes each of its cuts on some vertex,
    // so it agrees with one answer of this query, which is therefore a
    // relaxation of the full one.
    pub fn proposal_text(&self, choices: &[Choice]) -> String {
        let mut out = String::from("; crossing rows proposed\n");
        let mut by_crossing: BTreeMap<(usize, usize), Vec<String>> = BTreeMap::new();
        let mut by_vertex: BTreeMap<(usize, char, usize), Vec<String>> = BTreeMap::new();
        for choice in choices {
            declare(&mut out, &choice.name);
            by_crossing.entry((choice.slot, choice.net)).or_default().push(choice.name.clone());
            by_vertex.entry((choice.slot, choice.layer, choice.row)).or_default().push(choice.name.clone());
        }
        for names in by_crossing.values() {
            assert(&mut out, &or(names));
            at_most(&mut out, 1, names);
        }
        for names in by_vertex.values() {
            at_most(&mut out, 1, names);
        }
        out
    }
}

// ----------------------------------------------------------------------
// Loop
// ----------------------------------------------------------------------

// The small query proposes a row for every crossing, and the full query is
// asked with the proposal's literals as assumptions. An unsat full answer
// forbids only its core, so a placement is refuted only where the small
// query runs out, which no routing of it allows. An unknown, or a
// proposal past the count, leaves the placement undecided and forbids
// nothing. The full session loaded with the routing text keeps one
// resource count over all its checks.
pub fn route_in_two_levels(
    problem: &Problem,
    routing: &Routing,
    full: &mut Session,
    small: &mut Session,
    count: usize,
) -> Result<Outcome> {
    let crossings = problem.crossings(&routing.placement);
    let choices = problem.choices(&crossings);
    let names: Vec<String> = choices.iter().map(|choice| choice.name.clone()).collect();
    small.send(&problem.proposal_text(&choices))?;
    full.send(TWO_LEVEL_HEADER)?;
    full.send(&routing.text)?;

    let mut cores = Vec::new();
    for proposals in 1..=count {
        let values = match small.check("(check-sat)", &names)? {
            Answer::Sat(values) => values,
            Answer::Unsat => return Ok(Outcome { answer: Answer::Unsat, proposals, cores }),
            Answer::Unknown => return Ok(Outcome { answer: Answer::Unknown, proposals, cores }),
        };
        let chosen: Vec<&Choice> = choices.iter().filter(|choice| values.get(&choice.name).copied().unwrap_or(false)).collect();
        let mut owner: BTreeMap<&str, &str> = BTreeMap::new();
        for choice in &chosen {
            for literal in &choice.literals {
                owner.insert(literal.as_str(), choice.name.as_str());
            }
        }
        let literals: Vec<&str> = owner.keys().copied().collect();
        let answer = full.check(&format!("(check-sat-assuming ({}))", literals.join(" ")), &routing.names)?;
        match answer {
            Answer::Unsat => {
                let core = full.unsat_core()?;
                let mut forbidden: Vec<String> = Vec::new();
                for literal in &core {
                    match owner.get(literal.as_str()) {
                        Some(name) => forbidden.push(name.to_string()),
                        None => bail!("{}: the unsat core names {literal}, which was not assumed", problem.cell),
                    }
                }
                forbidden.sort();
                forbidden.dedup();
                if forbidden.is_empty() {
                    return Ok(Outcome { answer: Answer::Unsat, proposals, cores });
                }
                cores.push(forbidden.len());
                small.send(&format!("(assert (not {}))\n", and(&forbidden)))?;
            }
            other => return Ok(Outcome { answer: other, proposals, cores }),
        }
    }
    Ok(Outcome { answer: Answer::Unknown, proposals: count, cores })
}
