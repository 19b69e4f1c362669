// ======================================================================
// routing.rs    Metal1, contacts, poly and Metal2 of the routing graph
// ======================================================================

use crate::problem::{and, assert, at_most, declare, define, or, strip, Problem};

// Vertex names carry their slot and row: m_SLOT_ROW_NET on Metal1,
// q_GATE_ROW_NET on poly and x_SLOT_ROW_NET on Metal2. Edges are h (right)
// and v (up) on Metal1, qh and qv on poly, xv on Metal2, k for a gate
// contact, y for a Via1, rs and rd for rail stubs and cr for a diffusion
// contact on a row.
impl Problem {
    pub fn layers_text(&self) -> String {
        let mut out = String::new();
        self.metal1_text(&mut out);
        self.contact_text(&mut out);
        self.poly_text(&mut out);
        self.metal2_text(&mut out);
        out.push_str(&self.via1_text());
        self.area_text(&mut out);
        out
    }

    // ------------------------------------------------------------------
    // Metal1
    // ------------------------------------------------------------------

    fn metal1_text(&self, out: &mut String) {
        let (slots, rows, nets) = (self.slots, self.rows, self.nets.len());
        out.push_str("\n; metal1\n");
        for slot in 0..slots {
            for row in 0..rows {
                let names: Vec<String> = (0..nets).map(|net| format!("m_{slot}_{row}_{net}")).collect();
                for name in &names {
                    declare(out, name);
                }
                at_most(out, 1, &names);
                define(out, &format!("mu_{slot}_{row}"), &or(&names));
                declare(out, &format!("h_{slot}_{row}"));
                declare(out, &format!("v_{slot}_{row}"));
            }
            declare(out, &format!("rs_{slot}"));
            declare(out, &format!("rd_{slot}"));
        }
        for slot in 0..slots {
            for row in 0..rows {
                let same = |a: (usize, usize), b: (usize, usize)| -> String {
                    let terms: Vec<String> =
                        (0..nets).map(|net| format!("(= m_{}_{}_{net} m_{}_{}_{net})", a.0, a.1, b.0, b.1)).collect();
                    and(&terms)
                };
                // Neighbouring slots are closer than M1.b, so two used
                // vertices side by side must be one wire.
                if slot + 1 < slots {
                    let next = slot + 1;
                    assert(out, &format!("(=> h_{slot}_{row} (and mu_{slot}_{row} {}))", same((slot, row), (next, row))));
                    assert(out, &format!("(=> (and mu_{slot}_{row} mu_{next}_{row}) h_{slot}_{row})"));
                    assert(out, &format!("(not (and v_{slot}_{row} v_{next}_{row}))"));
                } else {
                    assert(out, &format!("(not h_{slot}_{row})"));
                }
                if row + 1 < rows {
                    assert(out, &format!("(=> v_{slot}_{row} (and mu_{slot}_{row} {}))", same((slot, row), (slot, row + 1))));
                } else {
                    assert(out, &format!("(not v_{slot}_{row})"));
                }
            }
            let (top, vss, vdd) = (rows - 1, self.vss, self.vdd);
            assert(out, &format!("(=> rs_{slot} m_{slot}_0_{vss})"));
            assert(out, &format!("(=> rd_{slot} m_{slot}_{top}_{vdd})"));
            if slot + 1 < slots {
                assert(out, &format!("(not (and rs_{slot} rs_{}))", slot + 1));
                assert(out, &format!("(not (and rd_{slot} rd_{}))", slot + 1));
            }
        }
    }

    // ------------------------------------------------------------------
    // Contacts on diffusion
    // ------------------------------------------------------------------

    fn contact_text(&self, out: &mut String) {
        let (gates, rows, nets) = (self.gates, self.rows, self.nets.len());
        out.push_str("\n; diffusion contacts\n");
        for n in [true, false] {
            let s = strip(n);
            for node in 0..=gates {
                let slot = 2 * node;
                for row in 0..rows {
                    for net in 0..nets {
                        assert(out, &format!("(=> (and cr_{s}_{node}_{row} dn_{s}_{node}_{net}) m_{slot}_{row}_{net})"));
                    }
                    if row + 1 < rows {
                        assert(out, &format!("(=> (and cr_{s}_{node}_{row} cr_{s}_{node}_{}) v_{slot}_{row})", row + 1));
                    }
                }
            }
        }
    }

    // ------------------------------------------------------------------
    // Poly
    // ------------------------------------------------------------------

    fn poly_text(&self, out: &mut String) {
        let (gates, rows, nets) = (self.gates, self.rows, self.nets.len());
        let grid = &self.grid;
        let pad_near_poly = grid.row_pitch - grid.pad / 2 - grid.gate_length / 2 < grid.poly_space;
        out.push_str("\n; poly\n");
        for gate in 0..gates {
            for row in 0..rows {
                let names: Vec<String> = (0..nets).map(|net| format!("q_{gate}_{row}_{net}")).collect();
                for name in &names {
                    declare(out, name);
                }
                at_most(out, 1, &names);
                define(out, &format!("qu_{gate}_{row}"), &or(&names));
                declare(out, &format!("qv_{gate}_{row}"));
                declare(out, &format!("qh_{gate}_{row}"));
                declare(out, &format!("k_{gate}_{row}"));
            }
        }
        let mut jumpers = Vec::new();
        for gate in 0..gates {
            for row in 0..rows {
                // Poly lines of two nets one row apart clear Gat.b, and on
                // the kit's pitch so does a gate contact pad on one of them.
                // Two pads never do.
                if row + 1 < rows {
                    let next = row + 1;
                    let same: Vec<String> =
                        (0..nets).map(|net| format!("(= q_{gate}_{row}_{net} q_{gate}_{next}_{net})")).collect();
                    let same = and(&same);
                    assert(out, &format!("(=> qv_{gate}_{row} (and qu_{gate}_{row} {same}))"));
                    if pad_near_poly {
                        assert(
                            out,
                            &format!("(=> (and qu_{gate}_{row} qu_{gate}_{next} (not {same})) (not (or k_{gate}_{row} k_{gate}_{next})))"),
                        );
                    }
                } else {
                    assert(out, &format!("(not qv_{gate}_{row})"));
                }

                // Poly jumpers run across the band between the strips only.
                if gate + 1 < gates {
                    let next = gate + 1;
                    let same: Vec<String> =
                        (0..nets).map(|net| format!("(= q_{gate}_{row}_{net} q_{next}_{row}_{net})")).collect();
                    jumpers.push(format!(
                        "(=> qh_{gate}_{row} (and qu_{gate}_{row} {} (not gr_n_{gate}_{row}) (not gr_p_{gate}_{row}) (not gr_n_{next}_{row}) (not gr_p_{next}_{row}) (not fr_{gate}_{row}) (not fr_{next}_{row})))",
                        and(&same)
                    ));
                } else {
                    jumpers.push(format!("(not qh_{gate}_{row})"));
                }
            }

            // Guarded rows beside diffusion carry only the device's own gate.
            for n in [true, false] {
                let s = strip(n);
                let members = self.strip_devices(n);
                for row in 0..rows {
                    let guards: Vec<String> = members
                        .iter()
                        .filter(|d| grid.guarded_rows(n, self.devices[**d].width).contains(&row))
                        .flat_map(|d| [-1isize, 0, 1].map(|step| self.placed(*d, gate as isize + step)))
                        .filter(|term| term != "false")
                        .collect();
                    define(out, &format!("gr_{s}_{gate}_{row}"), &or(&guards));
                    let owners: Vec<String> = members
                        .iter()
                        .map(|d| format!("(and p_{d}_{gate} q_{gate}_{row}_{})", self.devices[*d].gate))
                        .collect();
                    assert(out, &format!("(=> (and qu_{gate}_{row} gr_{s}_{gate}_{row}) {})", or(&owners)));
                }
            }
            for row in 0..rows {
                let capped: Vec<usize> = (0..self.devices.len())
                    .filter(|d| grid.capped_rows(self.devices[*d].n, self.devices[*d].width).contains(&row))
                    .collect();
                let near: Vec<String> = capped.iter().map(|d| format!("p_{d}_{gate}")).collect();
                define(out, &format!("fr_{gate}_{row}"), &or(&near));
                let owners: Vec<String> =
                    capped.iter().map(|d| format!("(and p_{d}_{gate} q_{gate}_{row}_{})", self.devices[*d].gate)).collect();
                assert(out, &format!("(=> (and qu_{gate}_{row} fr_{gate}_{row}) {})", or(&owners)));
            }
            for (d, device) in self.devices.iter().enumerate() {
                let own = grid.own_rows(device.n, device.width);
                for &row in &own {
                    assert(out, &format!("(=> p_{d}_{gate} q_{gate}_{row}_{})", device.gate));
                    if own.contains(&(row + 1)) {
                        assert(out, &format!("(=> p_{d}_{gate} qv_{gate}_{row})"));
                    }
                }
            }

            // Gate contacts
            let slot = 2 * gate + 1;
            for row in 0..rows {
                let same: Vec<String> = (0..nets).map(|net| format!("(= q_{gate}_{row}_{net} m_{slot}_{row}_{net})")).collect();
                assert(
                    out,
                    &format!(
                        "(=> k_{gate}_{row} (and qu_{gate}_{row} {} (not gr_n_{gate}_{row}) (not gr_p_{gate}_{row})))",
                        and(&same)
                    ),
                );
                if row + 1 < rows {
                    assert(out, &format!("(not (and k_{gate}_{row} k_{gate}_{}))", row + 1));
                }

                // On the kit's pitch a pad also faces its own net's poly on
                // the next row across less than Gat.b, as a space or as a
                // notch beside the column, so poly there only runs into the
                // pad along the column and carries no jumper.
                if pad_near_poly {
                    for next in [row.wrapping_sub(1), row + 1] {
                        if next >= rows {
                            continue;
                        }
                        let mut jumpers = vec![format!("qh_{gate}_{next}")];
                        if gate > 0 {
                            jumpers.push(format!("qh_{}_{next}", gate - 1));
                        }
                        assert(
                            out,
                            &format!(
                                "(=> (and k_{gate}_{row} qu_{gate}_{next}) (and qv_{gate}_{} (not {})))",
                                row.min(next),
                                or(&jumpers)
                            ),
                        );
                    }
                }
            }
        }
        for rule in jumpers {
            assert(out, &rule);
        }
    }

    // ------------------------------------------------------------------
    // Metal2 and Via1
    // ------------------------------------------------------------------

    // Metal2 may run over any slot and along any row. Pieces of two nets
    // keep two slots or two rows apart to clear M2.b, and a piece of one
    // net never steps to a diagonal neighbour, where its boxes would leave
    // a notch. A piece meets M2.d with two rows of a column, or three
    // slots of a row.
    fn metal2_text(&self, out: &mut String) {
        let (slots, rows, nets) = (self.slots, self.rows, self.nets.len());
        out.push_str("\n; metal2\n");
        for slot in 0..slots {
            for row in 0..rows {
                let names: Vec<String> = (0..nets).map(|net| format!("x_{slot}_{row}_{net}")).collect();
                for name in &names {
                    declare(out, name);
                }
                at_most(out, 1, &names);
                define(out, &format!("xu_{slot}_{row}"), &or(&names));
                declare(out, &format!("xv_{slot}_{row}"));
                declare(out, &format!("xh_{slot}_{row}"));
                declare(out, &format!("y_{slot}_{row}"));
            }
        }
        for slot in 0..slots {
            for row in 0..rows {
                let used = |s: usize, r: usize| -> String {
                    if s < slots && r < rows { format!("xu_{s}_{r}") } else { "false".into() }
                };
                let column = |s: usize| -> String {
                    if s < slots { or(&[used(s, row.wrapping_sub(1)), used(s, row + 1)]) } else { "false".into() }
                };
                let right = |s: usize| -> String {
                    if s < slots && s + 1 < slots { format!("xh_{s}_{row}") } else { "false".into() }
                };
                let left = slot.wrapping_sub(1);
                let long_enough = [
                    column(slot),
                    format!("(and {} {})", right(left), right(left.wrapping_sub(1))),
                    format!("(and {} {})", right(left), right(slot)),
                    format!("(and {} {})", right(slot), right(slot + 1)),
                    format!("(and {} {})", right(left), column(left)),
                    format!("(and {} {})", right(slot), column(slot + 1)),
                ];
                assert(out, &format!("(=> xu_{slot}_{row} {})", or(&long_enough)));

                // Joins along the column and the row
                let mut join = |edge: &str, next: Option<(usize, usize)>| match next {
                    Some((s, r)) => {
                        let same: Vec<String> =
                            (0..nets).map(|net| format!("(= x_{slot}_{row}_{net} x_{s}_{r}_{net})")).collect();
                        assert(out, &format!("(=> {edge}_{slot}_{row} (and xu_{slot}_{row} {}))", and(&same)));
                        assert(out, &format!("(=> (and xu_{slot}_{row} xu_{s}_{r}) {edge}_{slot}_{row})"));
                        assert(out, &format!("(not (and y_{slot}_{row} y_{s}_{r}))"));
                    }
                    None => assert(out, &format!("(not {edge}_{slot}_{row})")),
                };
                join("xv", (row + 1 < rows).then_some((slot, row + 1)));
                join("xh", (slot + 1 < slots).then_some((slot + 1, row)));

                // Vertices within M2.b of each other, other than the
                // neighbours joined above, sit on one straight run of one
                // net, or not at all
                for &(across, along) in &self.grid.metal2_conflicts {
                    if across + along == 1 {
                        continue;
                    }
                    let mut others = vec![(slot + across, row + along)];
                    if across > 0 && along > 0 {
                        others.push((slot + across, row.wrapping_sub(along)));
                    }
                    for (s, r) in others {
                        if s >= slots || r >= rows {
                            continue;
                        }
                        let run: Vec<String> = if along == 0 {
                            (slot..s).map(|step| format!("xh_{step}_{row}")).collect()
                        } else if across == 0 {
                            (row..r).map(|step| format!("xv_{slot}_{step}")).collect()
                        } else {
                            vec!["false".to_string()]
                        };
                        assert(out, &format!("(=> (and xu_{slot}_{row} xu_{s}_{r}) {})", and(&run)));
                    }
                }

                // The pad is taller than a wire, so no wire may run up or
                // down beside it in the next column.
                let same: Vec<String> = (0..nets).map(|net| format!("(= x_{slot}_{row}_{net} m_{slot}_{row}_{net})")).collect();
                let mut clear: Vec<String> = Vec::new();
                for column in [slot.wrapping_sub(1), slot + 1] {
                    if column >= slots {
                        continue;
                    }
                    if row > 0 {
                        clear.push(format!("(not v_{column}_{})", row - 1));
                    } else {
                        clear.push(format!("(not rs_{column})"));
                    }
                    if row + 1 < rows {
                        clear.push(format!("(not v_{column}_{row})"));
                    } else {
                        clear.push(format!("(not rd_{column})"));
                    }
                }
                assert(out, &format!("(=> y_{slot}_{row} (and xu_{slot}_{row} mu_{slot}_{row} {} {}))", and(&same), and(&clear)));
            }
        }
    }

    // Via1 pads on neighbouring rows face each other across their narrow
    // sides, 0.155 um apart with the kit's values, so pads of two nets
    // keep as many slots apart as M1.b needs. The steps are measured at
    // the contacted pitch, which widened columns only make larger.
    pub fn via1_text(&self) -> String {
        let (slots, rows, nets) = (self.slots, self.rows, self.nets.len());
        let grid = &self.grid;
        let mut out = String::from("\n; via1 pads on neighbouring rows\n");
        let across = (grid.row_pitch - grid.via1_pad_y).max(0) as f64;
        let steps: Vec<usize> = (0..slots)
            .take_while(|step| {
                let along = (*step as i64 * grid.half_pitch - grid.via1_pad_x).max(0) as f64;
                (along * along + across * across).sqrt() < grid.metal1_space as f64
            })
            .collect();
        for slot in 0..slots {
            for row in 0..rows.saturating_sub(1) {
                let up = row + 1;
                for &step in &steps {
                    let mut others = vec![slot + step];
                    if step > 0 && step <= slot {
                        others.push(slot - step);
                    }
                    for other in others.into_iter().filter(|other| *other < slots) {
                        let same: Vec<String> =
                            (0..nets).map(|net| format!("(= m_{slot}_{row}_{net} m_{other}_{up}_{net})")).collect();
                        assert(&mut out, &format!("(=> (and y_{slot}_{row} y_{other}_{up}) {})", and(&same)));
                    }
                }
            }
        }
        out
    }

    // Metal1 edges along rows and up columns, whose count is wire length
    pub fn metal1_wires(&self) -> Vec<String> {
        let mut names = Vec::new();
        for slot in 0..self.slots {
            for row in 0..self.rows {
                names.push(format!("h_{slot}_{row}"));
                names.push(format!("v_{slot}_{row}"));
            }
        }
        names
    }

    pub fn metal2_vertices(&self) -> Vec<String> {
        let mut names = Vec::new();
        for slot in 0..self.slots {
            for row in 0..self.rows {
                names.push(format!("xu_{slot}_{row}"));
            }
        }
        names
    }

    // ------------------------------------------------------------------
    // Metal1 area
    // ------------------------------------------------------------------

    fn metal1_edges(&self, slot: usize, row: usize) -> Vec<(String, Option<(usize, usize)>)> {
        let (slots, rows) = (self.slots, self.rows);
        let mut edges = Vec::new();
        if slot > 0 {
            edges.push((format!("h_{}_{row}", slot - 1), Some((slot - 1, row))));
        }
        if slot + 1 < slots {
            edges.push((format!("h_{slot}_{row}"), Some((slot + 1, row))));
        }
        if row > 0 {
            edges.push((format!("v_{slot}_{}", row - 1), Some((slot, row - 1))));
        }
        if row + 1 < rows {
            edges.push((format!("v_{slot}_{row}"), Some((slot, row + 1))));
        }
        if row == 0 {
            edges.push((format!("rs_{slot}"), None));
        }
        if row + 1 == rows {
            edges.push((format!("rd_{slot}"), None));
        }
        edges
    }

    // Metal1 pieces of at least three vertices keep M1.d.
    fn area_text(&self, out: &mut String) {
        let (slots, rows) = (self.slots, self.rows);
        out.push_str("\n; metal1 area\n");
        for slot in 0..slots {
            for row in 0..rows {
                let edges = self.metal1_edges(slot, row);
                let mut pairs = Vec::new();
                for a in 0..edges.len() {
                    for b in a + 1..edges.len() {
                        pairs.push(format!("(and {} {})", edges[a].0, edges[b].0));
                    }
                }
                define(out, &format!("deg2_{slot}_{row}"), &or(&pairs));
            }
        }
        // A pin's rectangle meets M1.d alone, so a vertex that holds one,
        // or is joined to one, needs no longer wire.
        for slot in 0..slots {
            for row in 0..rows {
                declare(out, &format!("pa_{slot}_{row}"));
            }
        }
        for slot in 0..slots {
            for row in 0..rows {
                let mut options = vec![format!("deg2_{slot}_{row}"), format!("pa_{slot}_{row}")];
                if self.grid.metal1_pair_area {
                    if row > 0 {
                        options.push(format!("v_{slot}_{}", row - 1));
                    }
                    if row + 1 < rows {
                        options.push(format!("v_{slot}_{row}"));
                    }
                }
                for (edge, other) in self.metal1_edges(slot, row) {
                    match other {
                        Some((s, r)) => options.push(format!("(and {edge} (or deg2_{s}_{r} pa_{s}_{r}))")),
                        None => options.push(edge),
                    }
                }
                assert(out, &format!("(=> mu_{slot}_{row} {})", or(&options)));
            }
        }
    }
}
