// ======================================================================
// placement.rs    device columns, shared diffusion and crossing counts
// ======================================================================

use anyhow::{anyhow, Result};
use std::collections::BTreeMap;

use crate::problem::{and, assert, at_most, declare, define, or, strip, Problem};
use crate::solver::Values;

// A solved placement: the column and orientation of every device, and the
// break columns that the grid widens.
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub columns:   Vec<usize>,
    pub flipped:   Vec<bool>,
    pub breaks:    Vec<usize>,
    pub positions: Vec<i64>,
    pub literals:  Vec<String>,
}

impl Problem {
    // ------------------------------------------------------------------
    // Columns and orientation
    // ------------------------------------------------------------------

    pub fn placement_text(&self) -> String {
        let mut out = String::new();
        let gates = self.gates;
        out.push_str(&format!("; {} in {} sites, {} gate columns, {} rows\n", self.cell, self.sites, gates, self.rows));

        out.push_str("\n; placement\n");
        for device in 0..self.devices.len() {
            declare(&mut out, &format!("o_{device}"));
            let choices: Vec<String> = (0..gates).map(|gate| format!("p_{device}_{gate}")).collect();
            for choice in &choices {
                declare(&mut out, choice);
            }
            assert(&mut out, &or(&choices));
            at_most(&mut out, 1, &choices);
        }
        for n in [true, false] {
            let members = self.strip_devices(n);
            for gate in 0..gates {
                let terms: Vec<String> = members.iter().map(|d| format!("p_{d}_{gate}")).collect();
                at_most(&mut out, 1, &terms);
            }
        }
        self.diffusion_text(&mut out);
        self.break_text(&mut out);
        self.crossing_text(&mut out);
        out
    }

    // ------------------------------------------------------------------
    // Diffusion nodes
    // ------------------------------------------------------------------

    fn diffusion_text(&self, out: &mut String) {
        let (gates, rows, nets) = (self.gates, self.rows, self.nets.len());
        let grid = &self.grid;
        out.push_str("\n; diffusion nodes\n");
        for n in [true, false] {
            let s = strip(n);
            let members = self.strip_devices(n);
            for node in 0..=gates {
                let mut reasons: Vec<Vec<String>> = vec![Vec::new(); nets];
                for &d in &members {
                    let device = &self.devices[d];
                    let left = self.placed(d, node as isize);
                    let right = self.placed(d, node as isize - 1);
                    if left != "false" {
                        reasons[device.source].push(format!("(and {left} (not o_{d}))"));
                        reasons[device.drain].push(format!("(and {left} o_{d})"));
                    }
                    if right != "false" {
                        reasons[device.drain].push(format!("(and {right} (not o_{d}))"));
                        reasons[device.source].push(format!("(and {right} o_{d})"));
                    }
                }
                let mut present = Vec::new();
                for net in 0..nets {
                    let name = format!("dn_{s}_{node}_{net}");
                    let why = or(&reasons[net]);
                    define(out, &name, &why);
                    if why != "false" {
                        present.push(name);
                    }
                }
                at_most(out, 1, &present);
                let side = |offset: isize| -> Vec<String> {
                    members
                        .iter()
                        .map(|d| self.placed(*d, node as isize + offset))
                        .filter(|term| term != "false")
                        .collect()
                };
                let (left, right) = (side(-1), side(0));
                let beside: Vec<String> = left.iter().chain(right.iter()).cloned().collect();
                define(out, &format!("du_{s}_{node}"), &or(&beside));
                define(out, &format!("sh_{s}_{node}"), &format!("(and {} {})", or(&left), or(&right)));
                let local: Vec<String> = self.local.iter().map(|net| format!("dn_{s}_{node}_{net}")).collect();
                define(out, &format!("c_{s}_{node}"), &format!("(and du_{s}_{node} (not (and sh_{s}_{node} {})))", or(&local)));

                // Contact rows lie inside the narrowest device at the node,
                // and the solver keeps only those that the wiring wants.
                let mut chosen = Vec::new();
                for row in 0..rows {
                    let holders: Vec<usize> =
                        members.iter().copied().filter(|d| grid.contact_rows(n, self.devices[*d].width).contains(&row)).collect();
                    if holders.is_empty() {
                        define(out, &format!("cr_{s}_{node}_{row}"), "false");
                        continue;
                    }
                    let blockers: Vec<String> = members
                        .iter()
                        .filter(|d| !holders.contains(d))
                        .flat_map(|d| [self.placed(*d, node as isize - 1), self.placed(*d, node as isize)])
                        .filter(|term| term != "false")
                        .collect();
                    declare(out, &format!("cr_{s}_{node}_{row}"));
                    assert(out, &format!("(=> cr_{s}_{node}_{row} (and c_{s}_{node} (not {})))", or(&blockers)));
                    chosen.push(format!("cr_{s}_{node}_{row}"));
                }
                assert(out, &format!("(=> c_{s}_{node} {})", or(&chosen)));
            }
        }
    }

    // ------------------------------------------------------------------
    // Diffusion breaks
    // ------------------------------------------------------------------

    // A strip column left empty between two devices of that strip is a
    // diffusion break. Where the grid must widen breaks, or a column holds a
    // device narrow enough for landings, the cell's spare width bounds the
    // widened columns.
    fn break_text(&self, out: &mut String) {
        out.push_str("\n; breaks and narrow columns\n");
        let mut weighted = Vec::new();
        for gate in 0..self.gates {
            let mut breaks = Vec::new();
            for n in [true, false] {
                let members = self.strip_devices(n);
                let occupied = |column: isize| -> String {
                    let terms: Vec<String> =
                        members.iter().map(|d| self.placed(*d, column)).filter(|term| term != "false").collect();
                    or(&terms)
                };
                let g = gate as isize;
                breaks.push(format!("(and {} (not {}) {})", occupied(g - 1), occupied(g), occupied(g + 1)));
            }
            define(out, &format!("brk_{gate}"), &or(&breaks));
            if self.grid.break_extra > 0 {
                weighted.push((self.grid.break_extra, format!("brk_{gate}")));
            }
            let narrow: Vec<String> = (0..self.devices.len())
                .filter(|d| self.grid.is_narrow(self.devices[*d].width))
                .map(|d| format!("p_{d}_{gate}"))
                .collect();
            if self.grid.narrow_extra > 0 && !narrow.is_empty() {
                define(out, &format!("nw_{gate}"), &or(&narrow));
                weighted.push((self.grid.narrow_extra, format!("nw_{gate}")));
            }
        }
        let spare = self.grid.spare_width(self.sites);
        if weighted.iter().map(|(weight, _)| weight).sum::<i64>() > spare {
            let weights: Vec<String> = weighted.iter().map(|(weight, _)| weight.to_string()).collect();
            let terms: Vec<String> = weighted.iter().map(|(_, term)| term.clone()).collect();
            assert(out, &format!("((_ pble {spare} {}) {})", weights.join(" "), terms.join(" ")));
        }
    }

    // ------------------------------------------------------------------
    // Crossing counts
    // ------------------------------------------------------------------

    fn is_rail(&self, net: usize) -> bool {
        net == self.vss || net == self.vdd
    }

    fn is_port(&self, net: usize) -> bool {
        self.ports.contains(&self.nets[net])
    }

    // Each cut is a vertical line through a slot. A net crosses it where it
    // has terminals strictly on both sides, unless a shared diffusion at
    // the cut joins them. At a gate slot, each gate net there that needs a
    // contact takes a row too, because its contact sits in the band.
    fn crossing_text(&self, out: &mut String) {
        out.push_str("\n; crossing counts\n");
        let slots = self.slots;
        for net in (0..self.nets.len()).filter(|net| !self.is_rail(*net)) {
            for slot in 0..slots {
                define(out, &format!("t_{net}_{slot}"), &self.terminal_at(net, slot));
            }
            for slot in 0..slots {
                let before = if slot == 0 { "false".to_string() } else { format!("(or lt_{net}_{} t_{net}_{})", slot - 1, slot - 1) };
                define(out, &format!("lt_{net}_{slot}"), &before);
            }
            for slot in (0..slots).rev() {
                let after = if slot + 1 == slots { "false".to_string() } else { format!("(or rt_{net}_{} t_{net}_{})", slot + 1, slot + 1) };
                define(out, &format!("rt_{net}_{slot}"), &after);
            }
            for slot in 1..slots.saturating_sub(1) {
                let both = format!("(and lt_{net}_{slot} rt_{net}_{slot})");
                let term = if slot % 2 == 1 {
                    let gate = slot / 2;
                    let owners: Vec<String> = (0..self.devices.len())
                        .filter(|d| self.devices[*d].gate == net)
                        .map(|d| format!("p_{d}_{gate}"))
                        .collect();
                    let elsewhere = if self.is_port(net) { "true".to_string() } else { format!("(or lt_{net}_{slot} rt_{net}_{slot})") };
                    format!("(or {both} (and {} {elsewhere}))", or(&owners))
                } else {
                    let node = slot / 2;
                    format!(
                        "(and {both} (not (and sh_n_{node} dn_n_{node}_{net})) (not (and sh_p_{node} dn_p_{node}_{net})))"
                    )
                };
                define(out, &format!("cx_{net}_{slot}"), &term);
            }
        }
    }

    fn terminal_at(&self, net: usize, slot: usize) -> String {
        if slot % 2 == 1 {
            let gate = slot / 2;
            let owners: Vec<String> = (0..self.devices.len())
                .filter(|d| self.devices[*d].gate == net)
                .map(|d| format!("p_{d}_{gate}"))
                .collect();
            or(&owners)
        } else {
            let node = slot / 2;
            format!("(or dn_n_{node}_{net} dn_p_{node}_{net})")
        }
    }

    // Crossings of all cuts together bounded
    pub fn crossing_sum_text(&self, bound: usize) -> String {
        let mut out = String::new();
        let terms: Vec<String> = (1..self.slots.saturating_sub(1))
            .flat_map(|slot| (0..self.nets.len()).filter(|net| !self.is_rail(*net)).map(move |net| format!("cx_{net}_{slot}")))
            .collect();
        at_most(&mut out, bound, &terms);
        out
    }

    // Crossings of every cut bounded by the threshold
    pub fn threshold_text(&self, threshold: usize) -> String {
        let mut out = String::new();
        for slot in 1..self.slots.saturating_sub(1) {
            let terms: Vec<String> =
                (0..self.nets.len()).filter(|net| !self.is_rail(*net)).map(|net| format!("cx_{net}_{slot}")).collect();
            at_most(&mut out, threshold, &terms);
        }
        out
    }

    // Rows on which Metal2 pieces of different nets may run side by side,
    // two rows apart
    pub fn metal2_rows(&self) -> usize {
        self.rows.div_ceil(2)
    }

    // Crossings that a cut can carry, on Metal1 between the strips and on
    // Metal2 rows
    pub fn threshold_cap(&self) -> usize {
        self.band_rows() + self.metal2_rows()
    }

    // Rows between the strips of their narrowest devices, which every
    // crossing may use
    pub fn band_rows(&self) -> usize {
        let narrowest = |n: bool| self.devices.iter().filter(|d| d.n == n).map(|d| self.grid.landing_width(d.width)).min();
        let low = narrowest(true).map(|width| self.grid.n_top(width)).unwrap_or(self.grid.n_bottom);
        let high = narrowest(false).map(|width| self.grid.p_bottom(width)).unwrap_or(self.grid.p_top);
        self.grid.rows.iter().filter(|y| **y > low && **y < high).count()
    }

    // ------------------------------------------------------------------
    // Preferences and symmetry
    // ------------------------------------------------------------------

    // Columns whose n and p devices share a gate net need no gate wiring.
    pub fn shared_columns(&self) -> Vec<String> {
        let mut terms = Vec::new();
        for gate in 0..self.gates {
            let mut pairs = Vec::new();
            for (a, first) in self.devices.iter().enumerate() {
                for (b, second) in self.devices.iter().enumerate() {
                    if first.n && !second.n && first.gate == second.gate {
                        pairs.push(format!("(and p_{a}_{gate} p_{b}_{gate})"));
                    }
                }
            }
            if !pairs.is_empty() {
                terms.push(or(&pairs));
            }
        }
        terms
    }

    pub fn most_shared(&self) -> usize {
        self.strip_devices(true).len().min(self.strip_devices(false).len()).min(self.shared_columns().len())
    }

    pub fn shared_text(&self, want: usize) -> String {
        if want == 0 {
            return String::new();
        }
        format!("(assert ((_ at-least {want}) {}))\n", self.shared_columns().join(" "))
    }

    // Mirror images route alike, so the first device keeps to the left half.
    pub fn mirror_text(&self) -> String {
        let last = self.gates.saturating_sub(1);
        let right: Vec<String> = (0..self.gates).filter(|gate| 2 * gate > last).map(|gate| format!("(not p_0_{gate})")).collect();
        if right.is_empty() {
            String::new()
        } else {
            format!("(assert {})\n", and(&right))
        }
    }

    pub fn placement_names(&self) -> Vec<String> {
        let mut names = Vec::new();
        for device in 0..self.devices.len() {
            names.push(format!("o_{device}"));
            for gate in 0..self.gates {
                names.push(format!("p_{device}_{gate}"));
            }
        }
        for gate in 0..self.gates {
            names.push(format!("brk_{gate}"));
        }
        names
    }

    // ------------------------------------------------------------------
    // Answer
    // ------------------------------------------------------------------

    pub fn placement(&self, values: &Values) -> Result<Placement> {
        let value = |name: String| -> Result<bool> {
            values.get(&name).copied().ok_or_else(|| anyhow!("{}: the model has no value for {name}", self.cell))
        };
        let mut columns = Vec::new();
        let mut flipped = Vec::new();
        for (d, device) in self.devices.iter().enumerate() {
            let mut found = None;
            for gate in 0..self.gates {
                if value(format!("p_{d}_{gate}"))? {
                    found = Some(gate);
                }
            }
            let gate = found.ok_or_else(|| anyhow!("{}: device {} has no column in the model", self.cell, device.name))?;
            columns.push(gate);
            flipped.push(value(format!("o_{d}"))?);
        }
        let mut breaks = Vec::new();
        for gate in 0..self.gates {
            if value(format!("brk_{gate}"))? {
                breaks.push(gate);
            }
        }
        Ok(self.placement_of(columns, flipped, breaks))
    }

    // Positions and fixed literals follow from the columns and breaks.
    pub fn placement_of(&self, columns: Vec<usize>, flipped: Vec<bool>, breaks: Vec<usize>) -> Placement {
        let literals = columns.iter().enumerate().map(|(d, gate)| format!("p_{d}_{gate}")).collect();
        let narrow = self.grid.narrow_columns(self.devices.iter().map(|device| device.width).zip(columns.iter().copied()));
        let positions = self.grid.positions(self.slots, &breaks, &narrow);
        Placement { columns, flipped, breaks, positions, literals }
    }

    // Empty strip columns between two devices of that strip, as brk_GATE
    // defines them in the placement query
    pub fn breaks_of(&self, columns: &[usize]) -> Vec<usize> {
        let occupied = |n: bool, column: isize| {
            column >= 0 && self.devices.iter().zip(columns).any(|(device, gate)| device.n == n && *gate as isize == column)
        };
        (0..self.gates)
            .filter(|gate| {
                let g = *gate as isize;
                [true, false].iter().any(|n| occupied(*n, g - 1) && !occupied(*n, g) && occupied(*n, g + 1))
            })
            .collect()
    }

    // The clause that forbids a placement's columns
    pub fn forbid(&self, placement: &Placement) -> String {
        format!("(assert (not {}))\n", and(&placement.literals))
    }

    // The same columns mirrored about the cell's middle
    pub fn mirrored(&self, placement: &Placement) -> String {
        let last = self.gates.saturating_sub(1);
        let literals: Vec<String> =
            placement.columns.iter().enumerate().map(|(d, gate)| format!("p_{d}_{}", last - gate)).collect();
        format!("(assert (not {}))\n", and(&literals))
    }

    // Terminal slots of each net under a placement
    pub fn terminal_slots(&self, placement: &Placement) -> BTreeMap<usize, Vec<usize>> {
        let mut slots: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        for (d, device) in self.devices.iter().enumerate() {
            let gate = placement.columns[d];
            let (drain, source) = if placement.flipped[d] { (2 * gate, 2 * gate + 2) } else { (2 * gate + 2, 2 * gate) };
            for (net, slot) in [(device.gate, 2 * gate + 1), (device.drain, drain), (device.source, source)] {
                slots.entry(net).or_default().push(slot);
            }
        }
        slots
    }
}
