// ======================================================================
// access.rs    pin access points where the block router lands
// ======================================================================

use std::collections::{BTreeMap, BTreeSet};

use crate::geometry::Rect;
use crate::grid::Grid;
use crate::placement::Placement;
use crate::problem::{and, assert, at_most, declare, evaluate, or, Problem};
use crate::solver::Values;

// An access point is a crossing of the block router's tracks. Its Via1 pad
// is joined by one Metal1 rectangle to the port net's vertex at slot and
// row, and the condition holds every shape of the routing graph that could
// break M1.b, V1.b or the router's Metal2 landing clear of it.
#[derive(Clone, Debug)]
pub struct Candidate {
    pub net:       usize,
    pub x:         i64,
    pub y:         i64,
    pub slot:      usize,
    pub row:       usize,
    pub rect:      Rect,
    pub condition: String,
}

#[derive(Clone, Copy, Debug)]
struct Point {
    net:  usize,
    x:    i64,
    y:    i64,
    slot: usize,
    row:  usize,
    rect: Rect,
}

#[derive(Clone, Copy, Debug)]
enum Owner {
    Vertex(usize, usize),
    Net(usize),
}

#[derive(Clone, Debug)]
struct Element {
    literal: String,
    rect:    Rect,
    owner:   Owner,
    wire:    bool,
}

pub type Candidates = BTreeMap<usize, Vec<Candidate>>;

// The Metal1 of one access point, the Via1 pad and the vertex it joins,
// widened about its middle where it falls short of M1.d
pub fn pin_rect(grid: &Grid, x: i64, y: i64, vertex_x: i64, vertex_y: i64) -> Rect {
    let pad = Rect::around(x, y, grid.via1_pad_x, grid.via1_pad_y);
    let vertex = Rect::around(vertex_x, vertex_y, grid.metal1_width, grid.metal1_width);
    let rect = pad.union(vertex);
    let height = rect.y1 - rect.y0;
    let needed = (grid.metal1_area * 1.0e6 / height as f64).ceil() as i64;
    let short = needed - (rect.x1 - rect.x0);
    if short <= 0 {
        return rect;
    }
    let side = (short + 2 * grid.resolution - 1) / (2 * grid.resolution) * grid.resolution;
    Rect::new(rect.x0 - side, rect.y0, rect.x1 + side, rect.y1)
}

impl Problem {
    // ------------------------------------------------------------------
    // Shapes of the routing graph
    // ------------------------------------------------------------------

    fn metal1_elements(&self, positions: &[i64]) -> Vec<Element> {
        let grid = &self.grid;
        let (x, y) = (|slot: usize| positions[slot], |row: usize| grid.rows[row]);
        let wire = grid.metal1_width;
        let capped = grid.contact + 2 * grid.metal1_endcap;
        let mut elements = Vec::new();
        let mut add = |literal: String, rect: Rect, owner: Owner, wire: bool| {
            elements.push(Element { literal, rect, owner, wire });
        };
        for slot in 0..self.slots {
            for row in 0..self.rows {
                let owner = Owner::Vertex(slot, row);
                add(format!("mu_{slot}_{row}"), Rect::around(x(slot), y(row), wire, wire), owner, true);
                if slot + 1 < self.slots {
                    add(format!("h_{slot}_{row}"), Rect::new(x(slot), y(row) - wire / 2, x(slot + 1), y(row) + wire / 2), owner, true);
                }
                if row + 1 < self.rows {
                    add(format!("v_{slot}_{row}"), Rect::new(x(slot) - wire / 2, y(row), x(slot) + wire / 2, y(row + 1)), owner, true);
                }
                let pad = Rect::around(x(slot), y(row), capped, wire);
                if slot % 2 == 0 {
                    for s in ["n", "p"] {
                        add(format!("cr_{s}_{}_{row}", slot / 2), pad, owner, false);
                    }
                } else {
                    add(format!("k_{}_{row}", slot / 2), pad, owner, false);
                }
                let via = Rect::around(x(slot), y(row), grid.via1_pad_x, grid.via1_pad_y);
                add(format!("y_{slot}_{row}"), via, owner, false);
            }
            let template = &grid.template;
            let top = self.rows - 1;
            let low = Rect::new(x(slot) - wire / 2, template.vss_rail.y1 - wire, x(slot) + wire / 2, y(0));
            add(format!("rs_{slot}"), low, Owner::Net(self.vss), false);
            let high = Rect::new(x(slot) - wire / 2, y(top), x(slot) + wire / 2, template.vdd_rail.y0 + wire);
            add(format!("rd_{slot}"), high, Owner::Net(self.vdd), false);
        }
        elements
    }

    fn metal2_elements(&self, positions: &[i64]) -> Vec<Element> {
        let grid = &self.grid;
        let width = grid.metal2_width;
        let mut elements = Vec::new();
        for slot in 0..self.slots {
            let x = positions[slot];
            for row in 0..self.rows {
                let owner = Owner::Vertex(slot, row);
                let rect = Rect::around(x, grid.rows[row], width, 2 * grid.metal2_reach);
                elements.push(Element { literal: format!("xu_{slot}_{row}"), rect, owner, wire: true });
                let rect = Rect::around(x, grid.rows[row], 2 * grid.metal2_end, width);
                let mut along = vec![format!("xh_{slot}_{row}")];
                if slot > 0 {
                    along.push(format!("xh_{}_{row}", slot - 1));
                }
                elements.push(Element { literal: or(&along), rect, owner, wire: true });
                if row + 1 < self.rows {
                    let rect = Rect::new(x - width / 2, grid.rows[row], x + width / 2, grid.rows[row + 1]);
                    elements.push(Element { literal: format!("xv_{slot}_{row}"), rect, owner, wire: true });
                }
                if slot + 1 < self.slots {
                    let rect = Rect::new(x, grid.rows[row] - width / 2, positions[slot + 1], grid.rows[row] + width / 2);
                    elements.push(Element { literal: format!("xh_{slot}_{row}"), rect, owner, wire: true });
                }
            }
        }
        elements
    }

    // ------------------------------------------------------------------
    // Candidates
    // ------------------------------------------------------------------

    pub fn candidates(&self, placement: &Placement) -> Candidates {
        let grid = &self.grid;
        let positions = &placement.positions;
        let metal1 = self.metal1_elements(positions);
        let metal2 = self.metal2_elements(positions);
        let template = &grid.template;
        let width = self.sites * grid.site;
        let rails = [
            Rect::new(0, template.vss_rail.y0, width, template.vss_rail.y1),
            Rect::new(0, template.vdd_rail.y0, width, template.vdd_rail.y1),
        ];
        let space = grid.metal1_space as f64;

        let mut found = Candidates::new();
        for net in self.signal_ports() {
            let mut list = Vec::new();
            // Each Metal2 track meets the router's Metal1 tracks, each joined
            // to its nearest row, and the cell's own rows.
            let mut heights: Vec<(i64, usize)> = grid
                .track_heights()
                .into_iter()
                .filter_map(|y| (0..self.rows).min_by_key(|row| (grid.rows[*row] - y).abs()).map(|row| (y, row)))
                .collect();
            heights.extend(grid.rows.iter().enumerate().map(|(row, y)| (*y, row)));
            heights.sort();
            heights.dedup();
            for x in grid.tracks(self.sites) {
                for &(y, row) in &heights {
                    for slot in (0..self.slots).filter(|slot| (positions[*slot] - x).abs() <= grid.half_pitch) {
                        let rect = pin_rect(grid, x, y, positions[slot], grid.rows[row]);
                        if rails.iter().any(|rail| rail.gap(rect) < space) {
                            continue;
                        }
                        let point = Point { net, x, y, slot, row, rect };
                        let condition = self.access_condition(&point, positions, &metal1, &metal2);
                        list.push(Candidate { net, x, y, slot, row, rect, condition });
                    }
                }
            }
            found.insert(net, list);
        }
        found
    }

    fn access_condition(&self, point: &Point, positions: &[i64], metal1: &[Element], metal2: &[Element]) -> String {
        let grid = &self.grid;
        let Point { net, x, y, slot, row, rect } = *point;
        let mut terms = vec![format!("m_{slot}_{row}_{net}")];

        // Metal1 of the pin
        for element in metal1 {
            let gap = rect.gap(element.rect);
            if gap >= grid.metal1_space as f64 {
                continue;
            }
            let term = match element.owner {
                Owner::Net(owner) if owner == net => continue,
                Owner::Net(_) => format!("(not {})", element.literal),
                Owner::Vertex(s, r) if gap == 0.0 => format!("(=> {} m_{s}_{r}_{net})", element.literal),
                // A wire of the pin's net one step away is joined by the
                // wire between, which the rectangle covers.
                Owner::Vertex(s, r) if element.wire && element.literal.starts_with("mu_") => {
                    match self.step(slot, row, s, r) {
                        Some(edge) => format!("(=> {} (and m_{s}_{r}_{net} {edge}))", element.literal),
                        None => format!("(not {})", element.literal),
                    }
                }
                Owner::Vertex(..) => format!("(not {})", element.literal),
            };
            terms.push(term);
        }

        // Via1 cuts
        let cut = Rect::around(x, y, grid.via1, grid.via1);
        for s in 0..self.slots {
            for r in 0..self.rows {
                let ours = Rect::around(positions[s], grid.rows[r], grid.via1, grid.via1);
                if ours.gap(cut) < grid.via1_space as f64 {
                    terms.push(format!("(not y_{s}_{r})"));
                }
            }
        }

        // Metal2 landing in either orientation. The LEF puts every Metal2
        // shape in OBS, the port net's own too, so the router keeps M2.b
        // from all of them.
        let mut orientations = Vec::new();
        for (across, along) in [(grid.metal2_width, grid.landing_length), (grid.landing_length, grid.metal2_width)] {
            let landing = Rect::around(x, y, across, along);
            let clear: Vec<String> = metal2
                .iter()
                .filter(|element| landing.gap(element.rect) < grid.metal2_space as f64)
                .map(|element| format!("(not {})", element.literal))
                .collect();
            orientations.push(and(&clear));
        }
        terms.push(or(&orientations));
        and(&terms)
    }

    // The edge joining a vertex to its neighbour one step away
    fn step(&self, slot: usize, row: usize, s: usize, r: usize) -> Option<String> {
        if r == row && s + 1 == slot {
            Some(format!("h_{s}_{r}"))
        } else if r == row && slot + 1 == s {
            Some(format!("h_{slot}_{row}"))
        } else if s == slot && r + 1 == row {
            Some(format!("v_{s}_{r}"))
        } else if s == slot && row + 1 == r {
            Some(format!("v_{slot}_{row}"))
        } else {
            None
        }
    }

    // ------------------------------------------------------------------
    // Query text
    // ------------------------------------------------------------------

    // Each pin takes one access point in the query, which its terminal
    // path reaches. A second is added on the answer, where it fits. Points
    // of two pins keep to different Metal2 tracks and clear of each
    // other's Metal1.
    pub fn pins_text(&self, candidates: &Candidates) -> String {
        let mut out = String::from("\n; pins\n");
        for (net, list) in candidates {
            let mut names = Vec::new();
            for (number, candidate) in list.iter().enumerate() {
                let name = format!("pin_{net}_{number}");
                declare(&mut out, &name);
                assert(&mut out, &format!("(=> {name} {})", candidate.condition));
                names.push(name);
            }
            assert(&mut out, &or(&names));
            at_most(&mut out, 1, &names);
        }
        for slot in 0..self.slots {
            for row in 0..self.rows {
                let here: Vec<String> = candidates
                    .iter()
                    .flat_map(|(net, list)| {
                        list.iter()
                            .enumerate()
                            .filter(|(_, candidate)| candidate.slot == slot && candidate.row == row)
                            .map(move |(number, _)| format!("pin_{net}_{number}"))
                    })
                    .collect();
                assert(&mut out, &format!("(=> pa_{slot}_{row} {})", or(&here)));
            }
        }
        let all: Vec<(usize, usize, &Candidate)> = candidates
            .iter()
            .flat_map(|(net, list)| list.iter().enumerate().map(move |(number, candidate)| (*net, number, candidate)))
            .collect();
        for (a, first) in all.iter().enumerate() {
            for second in &all[a + 1..] {
                if first.0 == second.0 {
                    continue;
                }
                let (one, two) = (first.2, second.2);
                if one.x == two.x || one.rect.gap(two.rect) < self.grid.metal1_space as f64 {
                    assert(&mut out, &format!("(not (and pin_{}_{} pin_{}_{}))", first.0, first.1, second.0, second.1));
                }
            }
        }
        out
    }

    pub fn pin_names(candidates: &Candidates) -> Vec<String> {
        candidates
            .iter()
            .flat_map(|(net, list)| (0..list.len()).map(move |number| format!("pin_{net}_{number}")))
            .collect()
    }

    // ------------------------------------------------------------------
    // Answer
    // ------------------------------------------------------------------

    // The chosen point of each pin, then one more on another Metal2 track
    // where the routing leaves it clear, on the router's Metal1 tracks if
    // one fits
    pub fn access_points(
        &self,
        candidates: &Candidates,
        values: &Values,
        loose: &BTreeSet<String>,
    ) -> anyhow::Result<BTreeMap<usize, Vec<Candidate>>> {
        let mut chosen: BTreeMap<usize, Vec<Candidate>> = BTreeMap::new();
        for (net, list) in candidates {
            for (number, candidate) in list.iter().enumerate() {
                if values.get(&format!("pin_{net}_{number}")).copied().unwrap_or(false) {
                    chosen.entry(*net).or_default().push(candidate.clone());
                    break;
                }
            }
        }
        let space = self.grid.metal1_space as f64;
        let heights = self.grid.track_heights();
        for (net, list) in candidates {
            let mut order: Vec<&Candidate> = list.iter().filter(|candidate| heights.contains(&candidate.y)).collect();
            order.extend(list.iter().filter(|candidate| !heights.contains(&candidate.y)));
            for candidate in order {
                let taken: Vec<&Candidate> = chosen.values().flatten().collect();
                let fits = taken.iter().all(|other| {
                    let gap = other.rect.gap(candidate.rect);
                    other.x != candidate.x && (gap >= space || (other.net == *net && gap == 0.0))
                });
                let joined = !loose.contains(&format!("m_{}_{}", candidate.slot, candidate.row));
                if fits && joined && evaluate(&candidate.condition, values)? {
                    chosen.entry(*net).or_default().push(candidate.clone());
                    break;
                }
            }
        }
        Ok(chosen)
    }
}
