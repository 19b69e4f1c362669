// ======================================================================
// connect.rs    routing graph, terminal paths and connected pieces
// ======================================================================

use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use crate::access::Candidates;
use crate::placement::Placement;
use crate::problem::{evaluate, strip, Problem, Root};
use crate::solver::Values;

// Columns a net may use beyond its outermost terminals
pub const NET_MARGIN: usize = 4;

#[derive(Clone, Debug, Default)]
pub struct GraphVertex {
    pub name:  String,
    pub slot:  Option<usize>,
    pub roots: Vec<(usize, String)>,
    pub fixed: Option<usize>,
}

// Edges are named by the Boolean that switches them on.
#[derive(Clone, Debug, Default)]
pub struct Graph {
    pub vertices: Vec<GraphVertex>,
    pub edges:    Vec<(String, usize, usize)>,
}

impl Problem {
    // ------------------------------------------------------------------
    // Graph
    // ------------------------------------------------------------------

    // The graph joins every layer's vertices by the Booleans that switch
    // its edges. Terminal paths run on it, and every answer is traced on it
    // to prove each net one piece.
    pub fn graph(&self) -> Graph {
        let (gates, slots, rows) = (self.gates, self.slots, self.rows);
        let mut graph = Graph::default();
        let add = |graph: &mut Graph, name: String, slot: Option<usize>| -> usize {
            graph.vertices.push(GraphVertex { name, slot, roots: Vec::new(), fixed: None });
            graph.vertices.len() - 1
        };
        let vss_rail = add(&mut graph, "rail_vss".into(), None);
        let vdd_rail = add(&mut graph, "rail_vdd".into(), None);
        graph.vertices[vss_rail].fixed = Some(self.vss);
        graph.vertices[vdd_rail].fixed = Some(self.vdd);
        let mut metal1 = vec![vec![0; rows]; slots];
        let mut metal2 = vec![vec![0; rows]; slots];
        let mut poly = vec![vec![0; rows]; gates];
        for slot in 0..slots {
            for row in 0..rows {
                metal1[slot][row] = add(&mut graph, format!("m_{slot}_{row}"), Some(slot));
            }
        }
        for gate in 0..gates {
            for row in 0..rows {
                poly[gate][row] = add(&mut graph, format!("q_{gate}_{row}"), Some(2 * gate + 1));
            }
        }
        for slot in 0..slots {
            for row in 0..rows {
                metal2[slot][row] = add(&mut graph, format!("x_{slot}_{row}"), Some(slot));
            }
        }
        let mut nodes = BTreeMap::new();
        for n in [true, false] {
            for node in 0..=gates {
                nodes.insert((n, node), add(&mut graph, format!("dn_{}_{node}", strip(n)), Some(2 * node)));
            }
        }

        // Edges
        for slot in 0..slots {
            for row in 0..rows {
                if slot + 1 < slots {
                    graph.edges.push((format!("h_{slot}_{row}"), metal1[slot][row], metal1[slot + 1][row]));
                }
                if row + 1 < rows {
                    graph.edges.push((format!("v_{slot}_{row}"), metal1[slot][row], metal1[slot][row + 1]));
                }
            }
            graph.edges.push((format!("rs_{slot}"), metal1[slot][0], vss_rail));
            graph.edges.push((format!("rd_{slot}"), metal1[slot][rows - 1], vdd_rail));
        }
        for gate in 0..gates {
            for row in 0..rows {
                graph.edges.push((format!("k_{gate}_{row}"), poly[gate][row], metal1[2 * gate + 1][row]));
                if row + 1 < rows {
                    graph.edges.push((format!("qv_{gate}_{row}"), poly[gate][row], poly[gate][row + 1]));
                }
                if gate + 1 < gates {
                    graph.edges.push((format!("qh_{gate}_{row}"), poly[gate][row], poly[gate + 1][row]));
                }
            }
        }
        for slot in 0..slots {
            for row in 0..rows {
                graph.edges.push((format!("y_{slot}_{row}"), metal2[slot][row], metal1[slot][row]));
                if row + 1 < rows {
                    graph.edges.push((format!("xv_{slot}_{row}"), metal2[slot][row], metal2[slot][row + 1]));
                }
                if slot + 1 < slots {
                    graph.edges.push((format!("xh_{slot}_{row}"), metal2[slot][row], metal2[slot + 1][row]));
                }
            }
        }
        for n in [true, false] {
            for node in 0..=gates {
                for row in 0..rows {
                    graph.edges.push((format!("cr_{}_{node}_{row}", strip(n)), nodes[&(n, node)], metal1[2 * node][row]));
                }
            }
        }

        // Roots
        for (d, device) in self.devices.iter().enumerate() {
            let base = self.base_row(device.n);
            if let Root::Gate(owner) = self.roots[device.gate] {
                if owner == d {
                    for gate in 0..gates {
                        graph.vertices[poly[gate][base]].roots.push((device.gate, format!("p_{d}_{gate}")));
                    }
                }
            }
            for (net, drain) in [(device.drain, true), (device.source, false)] {
                let owner = match self.roots[net] {
                    Root::Drain(owner) if drain => owner,
                    Root::Source(owner) if !drain => owner,
                    _ => continue,
                };
                if owner != d {
                    continue;
                }
                // The drain sits right of the gate unless flipped.
                for node in 0..=gates {
                    let here = self.placed(d, node as isize);
                    let before = self.placed(d, node as isize - 1);
                    let expression = if drain {
                        format!("(or (and {here} o_{d}) (and {before} (not o_{d})))")
                    } else {
                        format!("(or (and {here} (not o_{d})) (and {before} o_{d}))")
                    };
                    graph.vertices[nodes[&(device.n, node)]].roots.push((net, expression));
                }
            }
        }
        graph
    }

    // ------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------

    // With the placement fixed, a net may only use slots near its own
    // terminals. This keeps each routing query small.
    pub fn windows(&self, placement: &Placement) -> Vec<(usize, usize)> {
        let mut windows = vec![(usize::MAX, 0usize); self.nets.len()];
        for (net, slots) in self.terminal_slots(placement) {
            for slot in slots {
                windows[net].0 = windows[net].0.min(slot.saturating_sub(NET_MARGIN));
                windows[net].1 = windows[net].1.max(slot + NET_MARGIN);
            }
        }
        for rail in [self.vss, self.vdd] {
            windows[rail] = (0, self.slots);
        }
        windows
    }

    pub fn window_text(&self, windows: &[(usize, usize)]) -> String {
        let mut out = String::new();
        for (net, (first, last)) in windows.iter().enumerate() {
            for slot in (0..self.slots).filter(|slot| slot < first || slot > last) {
                for row in 0..self.rows {
                    writeln!(out, "(assert (not m_{slot}_{row}_{net}))").unwrap();
                    writeln!(out, "(assert (not x_{slot}_{row}_{net}))").unwrap();
                    if slot % 2 == 1 {
                        writeln!(out, "(assert (not q_{}_{row}_{net}))", slot / 2).unwrap();
                    }
                }
            }
        }
        out
    }

    // ------------------------------------------------------------------
    // Terminal paths
    // ------------------------------------------------------------------

    // With the columns fixed every terminal is one of at most two known
    // vertices, chosen by the device's orientation. Each terminal but the
    // root is joined to the root by a path: its ends have one path edge
    // and every other vertex on it two. This needs no ordering variables,
    // only counts.
    pub fn path_text(&self, graph: &Graph, placement: &Placement, candidates: &Candidates) -> Result<String> {
        let index: BTreeMap<&str, usize> =
            graph.vertices.iter().enumerate().map(|(number, vertex)| (vertex.name.as_str(), number)).collect();
        let vertex = |name: String| -> Result<usize> {
            index.get(name.as_str()).copied().ok_or_else(|| anyhow!("{}: the graph has no vertex {name}", self.cell))
        };
        let mut terminals: Vec<Vec<Vec<(String, usize)>>> = vec![Vec::new(); self.nets.len()];
        terminals[self.vss].push(vec![("true".into(), vertex("rail_vss".into())?)]);
        terminals[self.vdd].push(vec![("true".into(), vertex("rail_vdd".into())?)]);
        for (d, device) in self.devices.iter().enumerate() {
            let gate = placement.columns[d];
            let s = strip(device.n);
            let base = self.base_row(device.n);
            let left = vertex(format!("dn_{s}_{gate}"))?;
            let right = vertex(format!("dn_{s}_{}", gate + 1))?;
            let (drain, source) = if placement.flipped[d] { (left, right) } else { (right, left) };
            terminals[device.gate].push(vec![("true".into(), vertex(format!("q_{gate}_{base}"))?)]);
            terminals[device.source].push(vec![("true".into(), source)]);
            terminals[device.drain].push(vec![("true".into(), drain)]);
        }

        let mut edges: Vec<(String, usize, usize)> = graph.edges.clone();
        let mut pin_vertex = BTreeMap::new();
        for (net, list) in candidates {
            let stand_in = graph.vertices.len() + pin_vertex.len();
            pin_vertex.insert(*net, stand_in);
            for (number, candidate) in list.iter().enumerate() {
                let bar = vertex(format!("m_{}_{}", candidate.slot, candidate.row))?;
                edges.push((format!("pin_{net}_{number}"), stand_in, bar));
            }
            terminals[*net].push(vec![("true".into(), stand_in)]);
        }
        let windows = self.windows(placement);
        let carries = |vertex: usize, net: usize| -> String {
            if vertex >= graph.vertices.len() {
                "true".to_string()
            } else if let Some(fixed) = graph.vertices[vertex].fixed {
                if fixed == net { "true".into() } else { "false".into() }
            } else {
                format!("{}_{net}", graph.vertices[vertex].name)
            }
        };
        let inside = |vertex: usize, net: usize| -> bool {
            if vertex >= graph.vertices.len() {
                return pin_vertex.get(&net) == Some(&vertex);
            }
            let vertex = &graph.vertices[vertex];
            if let Some(fixed) = vertex.fixed {
                return fixed == net;
            }
            match vertex.slot {
                Some(slot) => slot >= windows[net].0 && slot <= windows[net].1,
                None => true,
            }
        };

        // A rail terminal's path stays near it, since the rail runs the
        // cell's whole width.
        let near = |vertex: usize, sink: &[(String, usize)]| -> bool {
            let slot_of = |vertex: usize| graph.vertices.get(vertex).and_then(|vertex| vertex.slot);
            match slot_of(vertex) {
                None => true,
                Some(slot) => sink.iter().any(|(_, at)| {
                    slot_of(*at).is_none_or(|home| slot + NET_MARGIN >= home && slot <= home + NET_MARGIN)
                }),
            }
        };

        let mut out = String::from("\n; terminal paths\n");
        for net in 0..self.nets.len() {
            let Some((root, sinks)) = terminals[net].split_first() else { continue };
            let usable: Vec<usize> = (0..edges.len()).filter(|e| inside(edges[*e].1, net) && inside(edges[*e].2, net)).collect();
            let rail = net == self.vss || net == self.vdd;
            for (number, sink) in sinks.iter().enumerate() {
                let path = format!("f{net}_{number}");
                let mut incident: BTreeMap<usize, Vec<String>> = BTreeMap::new();
                let mut all = Vec::new();
                for &e in usable.iter().filter(|e| !rail || (near(edges[**e].1, sink) && near(edges[**e].2, sink))) {
                    let (literal, a, b) = &edges[e];
                    let name = format!("{path}_{e}");
                    writeln!(out, "(declare-const {name} Bool)").unwrap();
                    writeln!(out, "(assert (=> {name} (and {literal} {} {})))", carries(*a, net), carries(*b, net)).unwrap();
                    incident.entry(*a).or_default().push(name.clone());
                    incident.entry(*b).or_default().push(name.clone());
                    all.push(name);
                }
                let exactly_one = |vertex: usize| -> String {
                    match incident.get(&vertex) {
                        Some(list) => format!("((_ pbeq 1 {}) {})", vec!["1"; list.len()].join(" "), list.join(" ")),
                        None => "false".into(),
                    }
                };

                // Ends of the path, or no path where both ends meet
                let mut ends: BTreeMap<usize, Vec<String>> = BTreeMap::new();
                for (root_when, root_at) in root {
                    for (sink_when, sink_at) in sink {
                        let when = format!("(and {root_when} {sink_when})");
                        if root_at == sink_at {
                            writeln!(out, "(assert (=> {when} (not (or false {}))))", all.join(" ")).unwrap();
                        } else {
                            writeln!(out, "(assert (=> {when} (and {} {})))", exactly_one(*root_at), exactly_one(*sink_at)).unwrap();
                            ends.entry(*root_at).or_default().push(when.clone());
                            ends.entry(*sink_at).or_default().push(when);
                        }
                    }
                }
                for (vertex, list) in &incident {
                    // A pin's stand-in vertex ends a path and never joins two points.
                    if *vertex >= graph.vertices.len() {
                        writeln!(out, "(assert ((_ at-most 1) {}))", list.join(" ")).unwrap();
                    }
                    let end = match ends.get(vertex) {
                        Some(conditions) => format!("(or {})", conditions.join(" ")),
                        None => "false".into(),
                    };
                    if list.len() < 2 {
                        for name in list {
                            writeln!(out, "(assert (=> {name} {end}))").unwrap();
                        }
                        continue;
                    }
                    writeln!(out, "(assert ((_ at-most 2) {}))", list.join(" ")).unwrap();
                    for name in list {
                        writeln!(out, "(assert (=> (and {name} (not {end})) ((_ at-least 2) {})))", list.join(" ")).unwrap();
                    }
                }
            }
        }
        Ok(out)
    }

    // ------------------------------------------------------------------
    // Pieces
    // ------------------------------------------------------------------

    // The net on every vertex and the piece each vertex belongs to
    pub fn pieces(&self, graph: &Graph, values: &Values) -> Result<(Vec<Option<usize>>, Vec<usize>)> {
        let value = |name: &str| -> Result<bool> {
            values.get(name).copied().ok_or_else(|| anyhow!("{}: the model has no value for {name}", self.cell))
        };
        let mut net_of = vec![None; graph.vertices.len()];
        for (index, vertex) in graph.vertices.iter().enumerate() {
            if let Some(fixed) = vertex.fixed {
                net_of[index] = Some(fixed);
                continue;
            }
            for net in 0..self.nets.len() {
                if value(&format!("{}_{net}", vertex.name))? {
                    net_of[index] = Some(net);
                }
            }
        }

        let mut parent: Vec<usize> = (0..graph.vertices.len()).collect();
        fn find(parent: &mut [usize], mut item: usize) -> usize {
            while parent[item] != item {
                parent[item] = parent[parent[item]];
                item = parent[item];
            }
            item
        }
        for (literal, a, b) in &graph.edges {
            if value(literal)? {
                if net_of[*a].is_none() || net_of[*a] != net_of[*b] {
                    bail!("{}: edge {literal} joins two nets in the model", self.cell);
                }
                let (ra, rb) = (find(&mut parent, *a), find(&mut parent, *b));
                parent[ra] = rb;
            }
        }
        let piece = (0..graph.vertices.len()).map(|index| find(&mut parent, index)).collect();
        Ok((net_of, piece))
    }

    // Diffusion nodes, gate ends and pin vertices must reach their root.
    fn is_terminal(&self, vertex: &GraphVertex, values: &Values, pins: &BTreeSet<String>) -> bool {
        let name = vertex.name.as_str();
        if name.starts_with("dn_") {
            return true;
        }
        if name.starts_with("m_") {
            return pins.contains(name);
        }
        let parts: Vec<usize> = name.split('_').skip(1).filter_map(|part| part.parse().ok()).collect();
        if name.starts_with("q_") && parts.len() == 2 {
            let (column, row) = (parts[0], parts[1]);
            return self.devices.iter().enumerate().any(|(d, device)| {
                self.base_row(device.n) == row && values.get(&format!("p_{d}_{column}")).copied().unwrap_or(false)
            });
        }
        false
    }

    fn pin_vertices(candidates: &Candidates, values: &Values) -> BTreeSet<String> {
        let mut vertices = BTreeSet::new();
        for (net, list) in candidates {
            for (number, candidate) in list.iter().enumerate() {
                if values.get(&format!("pin_{net}_{number}")).copied().unwrap_or(false) {
                    vertices.insert(format!("m_{}_{}", candidate.slot, candidate.row));
                }
            }
        }
        vertices
    }

    // Terminal pieces that miss their net's root, by the name of one vertex
    pub fn unconnected(&self, graph: &Graph, candidates: &Candidates, values: &Values) -> Result<Vec<String>> {
        let (net_of, piece) = self.pieces(graph, values)?;
        let pins = Self::pin_vertices(candidates, values);
        let mut rooted = BTreeSet::new();
        for (index, vertex) in graph.vertices.iter().enumerate() {
            let is_root = match vertex.fixed {
                Some(_) => true,
                None => {
                    let mut found = false;
                    for (net, expression) in &vertex.roots {
                        if net_of[index] == Some(*net) && evaluate(expression, values)? {
                            found = true;
                        }
                    }
                    found
                }
            };
            if is_root {
                rooted.insert(piece[index]);
            }
        }
        let mut missing = BTreeMap::new();
        for (index, vertex) in graph.vertices.iter().enumerate() {
            if net_of[index].is_some() && !rooted.contains(&piece[index]) && self.is_terminal(vertex, values, &pins) {
                missing.entry(piece[index]).or_insert_with(|| vertex.name.clone());
            }
        }
        Ok(missing.into_values().collect())
    }

    // Vertices of pieces that hold no terminal, which the plan drops
    pub fn loose_pieces(&self, graph: &Graph, candidates: &Candidates, values: &Values) -> Result<BTreeSet<String>> {
        let (net_of, piece) = self.pieces(graph, values)?;
        let pins = Self::pin_vertices(candidates, values);
        let mut kept = BTreeSet::new();
        for (index, vertex) in graph.vertices.iter().enumerate() {
            if net_of[index].is_some() && (vertex.fixed.is_some() || self.is_terminal(vertex, values, &pins)) {
                kept.insert(piece[index]);
            }
        }
        let mut loose = BTreeSet::new();
        for (index, vertex) in graph.vertices.iter().enumerate() {
            if net_of[index].is_some() && !kept.contains(&piece[index]) {
                loose.insert(vertex.name.clone());
            }
        }
        Ok(loose)
    }
}
