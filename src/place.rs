// ======================================================================
// place.rs    placement and routing through z3
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::time::Instant;

use crate::grid::Grid;
use crate::netlist::{parse_cdl, Polarity, Subckt};
use crate::plan::{Edge, Node, Pin, PlacedDevice, Plan, Query, Vertex};
use crate::rules::RuleTable;
use crate::template::Template;

pub const RANDOM_SEED:    u32 = 7;
pub const RESOURCE_LIMIT: u64 = 400_000_000;

// ----------------------------------------------------------------------
// Problem
// ----------------------------------------------------------------------

#[derive(Clone, Debug)]
struct Device {
    name:   String,
    n:      bool,
    gate:   usize,
    drain:  usize,
    source: usize,
    width:  i64,
    length: i64,
}

#[derive(Clone, Debug)]
struct Candidate {
    track: i64,
    slot:  usize,
    first: usize,
    last:  usize,
}

// A designated terminal of each net is the root of its routing tree.
#[derive(Clone, Copy, Debug)]
enum Root {
    Rail,
    Gate(usize),
    Drain(usize),
    Source(usize),
}

pub struct Problem<'a> {
    grid:       &'a Grid,
    pub cell:   String,
    ports:      Vec<String>,
    sites:      i64,
    gates:      usize,
    slots:      usize,
    rows:       usize,
    nets:       Vec<String>,
    devices:    Vec<Device>,
    vss:        usize,
    vdd:        usize,
    local:      BTreeSet<usize>,
    roots:      Vec<Root>,
    candidates: BTreeMap<usize, Vec<Candidate>>,
    graph:      Graph,
    pub text:   String,
    placement_text: String,
}

#[derive(Clone, Debug, Default)]
struct GraphVertex {
    name:  String,
    roots: Vec<(usize, String)>,
    fixed: Option<usize>,
}

// Edges are named by the Boolean that switches them on.
#[derive(Clone, Debug, Default)]
struct Graph {
    vertices: Vec<GraphVertex>,
    edges:    Vec<(String, usize, usize)>,
}

pub fn load_inputs(build: &Path) -> Result<Grid> {
    let rules = RuleTable::from_toml(
        &std::fs::read_to_string(build.join("rules.toml")).context("reading build/rules.toml")?,
    )?;
    let template = Template::from_toml(
        &std::fs::read_to_string(build.join("template.toml")).context("reading build/template.toml")?,
    )?;
    Grid::new(&rules, &template)
}

impl<'a> Problem<'a> {
    pub fn new(grid: &'a Grid, cell: &Subckt, sites: i64) -> Result<Problem<'a>> {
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
        let mut devices = Vec::new();
        for device in &cell.devices {
            if device.fingers != 1 {
                bail!("{}: device {} has {} fingers, and only single fingers are placed", cell.name, device.name, device.fingers);
            }
            let n = device.polarity == Polarity::N;
            if !grid.fits(n, device.width) {
                bail!("{}: device {} is {} nm wide, more than its strip holds", cell.name, device.name, device.width);
            }
            devices.push(Device {
                name:   device.name.clone(),
                n,
                gate:   index(&device.gate, &mut nets),
                drain:  index(&device.drain, &mut nets),
                source: index(&device.source, &mut nets),
                width:  device.width,
                length: device.length,
            });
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

        let mut problem = Problem {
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
            candidates: BTreeMap::new(),
            graph: Graph::default(),
            text: String::new(),
            placement_text: String::new(),
        };
        problem.find_candidates();
        problem.write();
        Ok(problem)
    }

    fn signal_ports(&self) -> Vec<usize> {
        self.ports
            .iter()
            .filter(|port| *port != "VDD" && *port != "VSS")
            .map(|port| self.nets.iter().position(|net| net == port).unwrap())
            .collect()
    }

    // Pin bars sit on the slot nearest a Metal2 track, over enough rows to
    // hold two Via1 landings on the block router's Metal1 tracks.
    fn find_candidates(&mut self) {
        let grid = self.grid;
        let heights = grid.track_heights();
        let mut found = Vec::new();
        // A gate slot a little further off may still hold the pin if no
        // Via1 pad stands two slots away, and keeps diffusion straps free.
        let mut places = Vec::new();
        for track in grid.tracks(self.sites) {
            for slot in 0..self.slots {
                let distance = (grid.slot_x(slot) - track).abs();
                if distance <= grid.pin_reach || (slot % 2 == 1 && distance <= grid.pin_reach_wire) {
                    places.push((track, slot));
                }
            }
        }
        for (track, slot) in places {
            for first in 0..self.rows {
                for last in first + 1..self.rows {
                    let low = grid.rows[first] - grid.pin_cap + grid.via1_pad_y / 2;
                    let high = grid.rows[last] + grid.pin_cap - grid.via1_pad_y / 2;
                    let landings = heights.iter().filter(|y| **y >= low && **y <= high).count();
                    if landings >= 2 {
                        found.push(Candidate { track, slot, first, last });
                        break;
                    }
                }
            }
        }
        for net in self.signal_ports() {
            self.candidates.insert(net, found.clone());
        }
    }

    // ------------------------------------------------------------------
    // Names
    // ------------------------------------------------------------------

    fn placed(&self, device: usize, gate: isize) -> String {
        if gate < 0 || gate as usize >= self.gates {
            "false".into()
        } else {
            format!("p_{device}_{gate}")
        }
    }

    fn strip_devices(&self, n: bool) -> Vec<usize> {
        (0..self.devices.len()).filter(|d| self.devices[*d].n == n).collect()
    }

    fn strip(n: bool) -> &'static str {
        if n {
            "n"
        } else {
            "p"
        }
    }

    // ------------------------------------------------------------------
    // SMT-LIB2 text
    // ------------------------------------------------------------------

    fn write(&mut self) {
        let mut out = String::new();
        let nets = self.nets.len();
        let (gates, slots, rows) = (self.gates, self.slots, self.rows);
        let grid = self.grid;

        writeln!(out, "; {} in {} sites, {} gate columns, {} rows", self.cell, self.sites, gates, rows).unwrap();
        writeln!(out, "(set-option :random-seed {RANDOM_SEED})").unwrap();
        writeln!(out, "(set-option :rlimit {RESOURCE_LIMIT})").unwrap();
        let bools = |out: &mut String, name: String| {
            writeln!(out, "(declare-const {name} Bool)").unwrap();
        };
        let assert = |out: &mut String, body: String| {
            writeln!(out, "(assert {body})").unwrap();
        };
        let or = |terms: &[String]| -> String {
            match terms.len() {
                0 => "false".into(),
                1 => terms[0].clone(),
                _ => format!("(or {})", terms.join(" ")),
            }
        };
        let and = |terms: &[String]| -> String {
            match terms.len() {
                0 => "true".into(),
                1 => terms[0].clone(),
                _ => format!("(and {})", terms.join(" ")),
            }
        };
        let at_most_one = |out: &mut String, terms: &[String]| {
            if terms.len() > 1 {
                writeln!(out, "(assert ((_ at-most 1) {}))", terms.join(" ")).unwrap();
            }
        };

        // Placement
        writeln!(out, "\n; placement").unwrap();
        for device in 0..self.devices.len() {
            bools(&mut out, format!("o_{device}"));
            let choices: Vec<String> = (0..gates).map(|gate| format!("p_{device}_{gate}")).collect();
            for choice in &choices {
                bools(&mut out, choice.clone());
            }
            assert(&mut out, or(&choices));
            at_most_one(&mut out, &choices);
        }
        for n in [true, false] {
            let members = self.strip_devices(n);
            for gate in 0..gates {
                let terms: Vec<String> = members.iter().map(|d| format!("p_{d}_{gate}")).collect();
                at_most_one(&mut out, &terms);
            }
        }

        // Diffusion nodes
        writeln!(out, "\n; diffusion nodes").unwrap();
        for n in [true, false] {
            let s = Self::strip(n);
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
                    writeln!(out, "(define-fun {name} () Bool {why})").unwrap();
                    if why != "false" {
                        present.push(name);
                    }
                }
                at_most_one(&mut out, &present);
                let beside: Vec<String> = members
                    .iter()
                    .flat_map(|d| [self.placed(*d, node as isize - 1), self.placed(*d, node as isize)])
                    .filter(|term| term != "false")
                    .collect();
                let left: Vec<String> = members
                    .iter()
                    .map(|d| self.placed(*d, node as isize - 1))
                    .filter(|term| term != "false")
                    .collect();
                let right: Vec<String> = members
                    .iter()
                    .map(|d| self.placed(*d, node as isize))
                    .filter(|term| term != "false")
                    .collect();
                writeln!(out, "(define-fun du_{s}_{node} () Bool {})", or(&beside)).unwrap();
                let shared = format!("(and {} {})", or(&left), or(&right));
                let local: Vec<String> = self.local.iter().map(|net| format!("dn_{s}_{node}_{net}")).collect();
                writeln!(
                    out,
                    "(define-fun c_{s}_{node} () Bool (and du_{s}_{node} (not (and {shared} {}))))",
                    or(&local)
                )
                .unwrap();

                // Contact rows lie inside the narrowest device at the node,
                // and the solver keeps only those that the wiring wants.
                let mut chosen = Vec::new();
                for row in 0..rows {
                    let holders: Vec<usize> =
                        members.iter().copied().filter(|d| grid.contact_rows(n, self.devices[*d].width).contains(&row)).collect();
                    if holders.is_empty() {
                        writeln!(out, "(define-fun cr_{s}_{node}_{row} () Bool false)").unwrap();
                        continue;
                    }
                    let blockers: Vec<String> = members
                        .iter()
                        .filter(|d| !holders.contains(d))
                        .flat_map(|d| [self.placed(*d, node as isize - 1), self.placed(*d, node as isize)])
                        .filter(|term| term != "false")
                        .collect();
                    bools(&mut out, format!("cr_{s}_{node}_{row}"));
                    assert(&mut out, format!("(=> cr_{s}_{node}_{row} (and c_{s}_{node} (not {})))", or(&blockers)));
                    chosen.push(format!("cr_{s}_{node}_{row}"));
                }
                assert(&mut out, format!("(=> c_{s}_{node} {})", or(&chosen)));
            }
        }

        self.placement_text = out.clone();

        // Metal1
        writeln!(out, "\n; metal1").unwrap();
        for slot in 0..slots {
            for row in 0..rows {
                let names: Vec<String> = (0..nets).map(|net| format!("m_{slot}_{row}_{net}")).collect();
                for name in &names {
                    bools(&mut out, name.clone());
                }
                at_most_one(&mut out, &names);
                writeln!(out, "(define-fun mu_{slot}_{row} () Bool {})", or(&names)).unwrap();
                bools(&mut out, format!("h_{slot}_{row}"));
                bools(&mut out, format!("v_{slot}_{row}"));
            }
            bools(&mut out, format!("rs_{slot}"));
            bools(&mut out, format!("rd_{slot}"));
        }
        for slot in 0..slots {
            for row in 0..rows {
                let same = |a: (usize, usize), b: (usize, usize)| -> String {
                    let terms: Vec<String> =
                        (0..nets).map(|net| format!("(= m_{}_{}_{net} m_{}_{}_{net})", a.0, a.1, b.0, b.1)).collect();
                    and(&terms)
                };
                if slot + 1 < slots {
                    assert(&mut out, format!("(=> h_{slot}_{row} (and mu_{slot}_{row} {}))", same((slot, row), (slot + 1, row))));
                    assert(&mut out, format!("(=> (and mu_{slot}_{row} mu_{}_{row}) h_{slot}_{row})", slot + 1));
                    assert(&mut out, format!("(not (and v_{slot}_{row} v_{}_{row}))", slot + 1));
                } else {
                    assert(&mut out, format!("(not h_{slot}_{row})"));
                }
                if row + 1 < rows {
                    assert(&mut out, format!("(=> v_{slot}_{row} (and mu_{slot}_{row} {}))", same((slot, row), (slot, row + 1))));
                } else {
                    assert(&mut out, format!("(not v_{slot}_{row})"));
                }
            }
            let (top, vss, vdd) = (rows - 1, self.vss, self.vdd);
            assert(&mut out, format!("(=> rs_{slot} m_{slot}_0_{vss})"));
            assert(&mut out, format!("(=> rd_{slot} m_{slot}_{top}_{vdd})"));
            if slot + 1 < slots {
                assert(&mut out, format!("(not (and rs_{slot} rs_{}))", slot + 1));
                assert(&mut out, format!("(not (and rd_{slot} rd_{}))", slot + 1));
            }
        }

        // Contacts on diffusion
        for n in [true, false] {
            let s = Self::strip(n);
            for node in 0..=gates {
                let slot = 2 * node;
                for row in 0..rows {
                    for net in 0..nets {
                        assert(&mut out, format!("(=> (and cr_{s}_{node}_{row} dn_{s}_{node}_{net}) m_{slot}_{row}_{net})"));
                    }
                    if row + 1 < rows {
                        assert(&mut out, format!("(=> (and cr_{s}_{node}_{row} cr_{s}_{node}_{}) v_{slot}_{row})", row + 1));
                    }
                }
            }
        }

        // Poly
        writeln!(out, "\n; poly").unwrap();
        for gate in 0..gates {
            for row in 0..rows {
                let names: Vec<String> = (0..nets).map(|net| format!("q_{gate}_{row}_{net}")).collect();
                for name in &names {
                    bools(&mut out, name.clone());
                }
                at_most_one(&mut out, &names);
                writeln!(out, "(define-fun qu_{gate}_{row} () Bool {})", or(&names)).unwrap();
                bools(&mut out, format!("qv_{gate}_{row}"));
                bools(&mut out, format!("qh_{gate}_{row}"));
                bools(&mut out, format!("k_{gate}_{row}"));
            }
        }
        let mut jumpers = Vec::new();
        for gate in 0..gates {
            for row in 0..rows {
                // Poly lines of two nets one row apart clear Gat.b, but a
                // gate contact pad beside either does not.
                if row + 1 < rows {
                    let same: Vec<String> =
                        (0..nets).map(|net| format!("(= q_{gate}_{row}_{net} q_{gate}_{}_{net})", row + 1)).collect();
                    assert(&mut out, format!("(=> qv_{gate}_{row} (and qu_{gate}_{row} {}))", and(&same)));
                    assert(
                        &mut out,
                        format!(
                            "(=> (and qu_{gate}_{row} qu_{gate}_{next} (not {same})) (not (or k_{gate}_{row} k_{gate}_{next})))",
                            next = row + 1,
                            same = and(&same)
                        ),
                    );
                } else {
                    assert(&mut out, format!("(not qv_{gate}_{row})"));
                }

                // Poly jumpers run across the band between the strips only.
                if gate + 1 < gates {
                    let same: Vec<String> =
                        (0..nets).map(|net| format!("(= q_{gate}_{row}_{net} q_{}_{row}_{net})", gate + 1)).collect();
                    let next = gate + 1;
                    jumpers.push(format!(
                        "(=> qh_{gate}_{row} (and qu_{gate}_{row} {} (not gr_n_{gate}_{row}) (not gr_p_{gate}_{row}) (not gr_n_{next}_{row}) (not gr_p_{next}_{row}) (not fr_{gate}_{row}) (not fr_{next}_{row})))",
                        and(&same)
                    ));
                } else {
                    jumpers.push(format!("(not qh_{gate}_{row})"));
                }
            }
            for n in [true, false] {
                let s = Self::strip(n);
                let members = self.strip_devices(n);
                for row in 0..rows {
                    let guards: Vec<String> = members
                        .iter()
                        .filter(|d| grid.guarded_rows(n, self.devices[**d].width).contains(&row))
                        .flat_map(|d| {
                            [-1isize, 0, 1].map(|step| self.placed(*d, gate as isize + step))
                        })
                        .filter(|term| term != "false")
                        .collect();
                    writeln!(out, "(define-fun gr_{s}_{gate}_{row} () Bool {})", or(&guards)).unwrap();
                    let owners: Vec<String> = members
                        .iter()
                        .map(|d| format!("(and p_{d}_{gate} q_{gate}_{row}_{})", self.devices[*d].gate))
                        .collect();
                    assert(&mut out, format!("(=> (and qu_{gate}_{row} gr_{s}_{gate}_{row}) {})", or(&owners)));
                }
            }
            let mut foreign = Vec::new();
            for row in 0..rows {
                let near: Vec<String> = self
                    .devices
                    .iter()
                    .enumerate()
                    .filter(|(_, device)| grid.capped_rows(device.n, device.width).contains(&row))
                    .map(|(d, _)| format!("p_{d}_{gate}"))
                    .collect();
                writeln!(out, "(define-fun fr_{gate}_{row} () Bool {})", or(&near)).unwrap();
                let owners: Vec<String> = self
                    .devices
                    .iter()
                    .enumerate()
                    .filter(|(_, device)| grid.capped_rows(device.n, device.width).contains(&row))
                    .map(|(d, device)| format!("(and p_{d}_{gate} q_{gate}_{row}_{})", device.gate))
                    .collect();
                foreign.push(format!("(=> (and qu_{gate}_{row} fr_{gate}_{row}) {})", or(&owners)));
            }
            for rule in foreign {
                assert(&mut out, rule);
            }
            for (d, device) in self.devices.iter().enumerate() {
                let own = grid.own_rows(device.n, device.width);
                for &row in &own {
                    assert(&mut out, format!("(=> p_{d}_{gate} q_{gate}_{row}_{})", device.gate));
                    if own.contains(&(row + 1)) {
                        assert(&mut out, format!("(=> p_{d}_{gate} qv_{gate}_{row})"));
                    }
                }
            }

            // Gate contacts
            let slot = 2 * gate + 1;
            for row in 0..rows {
                let same: Vec<String> =
                    (0..nets).map(|net| format!("(= q_{gate}_{row}_{net} m_{slot}_{row}_{net})")).collect();
                assert(
                    &mut out,
                    format!(
                        "(=> k_{gate}_{row} (and qu_{gate}_{row} {} (not gr_n_{gate}_{row}) (not gr_p_{gate}_{row})))",
                        and(&same)
                    ),
                );
                if row + 1 < rows {
                    assert(&mut out, format!("(not (and k_{gate}_{row} k_{gate}_{}))", row + 1));
                }
            }
        }

        for rule in jumpers {
            assert(&mut out, rule);
        }

        // Metal2 and Via1
        writeln!(out, "\n; metal2").unwrap();
        // Metal2 may run over any slot. Jumpers on neighbouring slots keep
        // two rows apart to clear M2.b.
        for gate in 0..slots {
            let slot = gate;
            for row in 0..rows {
                let names: Vec<String> = (0..nets).map(|net| format!("x_{gate}_{row}_{net}")).collect();
                for name in &names {
                    bools(&mut out, name.clone());
                }
                at_most_one(&mut out, &names);
                writeln!(out, "(define-fun xu_{gate}_{row} () Bool {})", or(&names)).unwrap();
                bools(&mut out, format!("xv_{gate}_{row}"));
                bools(&mut out, format!("y_{gate}_{row}"));
            }
            for row in 0..rows {
                let up = |k: usize| -> String {
                    if k < rows {
                        format!("xu_{gate}_{k}")
                    } else {
                        "false".into()
                    }
                };
                let down = |k: isize| -> String {
                    if k >= 0 {
                        format!("xu_{gate}_{k}")
                    } else {
                        "false".into()
                    }
                };
                let r = row as isize;
                // A jumper spans at least two rows, which meets M2.d.
                assert(&mut out, format!("(=> xu_{gate}_{row} (or {} {}))", down(r - 1), up(row + 1)));
                if row + 1 < rows {
                    let same: Vec<String> =
                        (0..nets).map(|net| format!("(= x_{gate}_{row}_{net} x_{gate}_{}_{net})", row + 1)).collect();
                    assert(&mut out, format!("(=> xv_{gate}_{row} (and xu_{gate}_{row} {}))", and(&same)));
                    assert(&mut out, format!("(=> (and xu_{gate}_{row} xu_{gate}_{}) xv_{gate}_{row})", row + 1));
                    assert(&mut out, format!("(not (and y_{gate}_{row} y_{gate}_{}))", row + 1));
                } else {
                    assert(&mut out, format!("(not xv_{gate}_{row})"));
                }
                let same: Vec<String> =
                    (0..nets).map(|net| format!("(= x_{gate}_{row}_{net} m_{slot}_{row}_{net})")).collect();
                let mut clear: Vec<String> = Vec::new();
                // The pad is taller than a wire, so no wire may run up or
                // down beside it in the next column.
                for column in [slot.wrapping_sub(1), slot + 1] {
                    if column >= slots {
                        continue;
                    }
                    if row > 0 {
                        clear.push(format!("(not v_{column}_{})", row - 1));
                        if !grid.via1_rows_clear {
                            clear.push(format!("(not mu_{column}_{})", row - 1));
                        }
                    } else {
                        clear.push(format!("(not rs_{column})"));
                    }
                    if row + 1 < rows {
                        clear.push(format!("(not v_{column}_{row})"));
                        if !grid.via1_rows_clear {
                            clear.push(format!("(not mu_{column}_{})", row + 1));
                        }
                    } else {
                        clear.push(format!("(not rd_{column})"));
                    }
                }
                if row > 0 && !grid.via1_rows_clear {
                    clear.push(format!("(=> mu_{slot}_{} v_{slot}_{})", row - 1, row - 1));
                }
                if row + 1 < rows && !grid.via1_rows_clear {
                    clear.push(format!("(=> mu_{slot}_{} v_{slot}_{row})", row + 1));
                }
                assert(
                    &mut out,
                    format!("(=> y_{gate}_{row} (and xu_{gate}_{row} mu_{slot}_{row} {} {}))", and(&same), and(&clear)),
                );
            }
        }

        for slot in 0..slots.saturating_sub(1) {
            for row in 0..rows {
                for other in row.saturating_sub(1)..=(row + 1).min(rows - 1) {
                    assert(&mut out, format!("(not (and xu_{slot}_{row} xu_{}_{other}))", slot + 1));
                }
            }
        }

        // Pins
        writeln!(out, "\n; pins").unwrap();
        for (net, candidates) in &self.candidates {
            let mut names = Vec::new();
            for (number, candidate) in candidates.iter().enumerate() {
                let name = format!("pin_{net}_{number}");
                bools(&mut out, name.clone());
                let mut terms = Vec::new();
                for row in candidate.first..=candidate.last {
                    terms.push(format!("m_{}_{row}_{net}", candidate.slot));
                    if row < candidate.last {
                        terms.push(format!("v_{}_{row}", candidate.slot));
                    }
                    if grid.pin_cap > grid.metal1_width / 2 && (row == candidate.first || row == candidate.last) {
                        // The bar's end caps reach past its end rows, so no
                        // wire climbs beside them and no Via1 pad waits there.
                        let beyond = if row == candidate.first { row.checked_sub(1) } else { Some(row + 1).filter(|r| *r < rows) };
                        if let Some(next) = beyond {
                            terms.push(format!("(not y_{}_{next})", candidate.slot));
                        }
                        for other in [candidate.slot.wrapping_sub(1), candidate.slot + 1] {
                            if other >= slots {
                                continue;
                            }
                            match beyond {
                                Some(next) => {
                                    terms.push(format!("(not v_{other}_{})", next.min(row)));
                                    terms.push(format!("(not y_{other}_{next})"));
                                }
                                None if row == 0 => terms.push(format!("(not rs_{other})")),
                                None => terms.push(format!("(not rd_{other})")),
                            }
                        }
                    }
                    if (grid.slot_x(candidate.slot) - candidate.track).abs() > grid.pin_reach {
                        for other in [candidate.slot.wrapping_sub(2), candidate.slot + 2] {
                            if other < slots {
                                terms.push(format!("(not y_{other}_{row})"));
                            }
                        }
                    }
                }
                assert(&mut out, format!("(=> {name} {})", and(&terms)));
                names.push(name);
            }
            assert(&mut out, or(&names));
        }

        // Metal1 pieces of at least three vertices keep M1.d
        writeln!(out, "\n; metal1 area").unwrap();
        let metal1_edges = |slot: usize, row: usize| -> Vec<(String, Option<(usize, usize)>)> {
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
        };
        for slot in 0..slots {
            for row in 0..rows {
                let edges = metal1_edges(slot, row);
                let mut pairs = Vec::new();
                for a in 0..edges.len() {
                    for b in a + 1..edges.len() {
                        pairs.push(format!("(and {} {})", edges[a].0, edges[b].0));
                    }
                }
                writeln!(out, "(define-fun deg2_{slot}_{row} () Bool {})", or(&pairs)).unwrap();
            }
        }
        for slot in 0..slots {
            for row in 0..rows {
                let mut options = vec![format!("deg2_{slot}_{row}")];
                if grid.metal1_pair_area {
                    if row > 0 {
                        options.push(format!("v_{slot}_{}", row - 1));
                    }
                    if row + 1 < rows {
                        options.push(format!("v_{slot}_{row}"));
                    }
                }
                for (edge, other) in metal1_edges(slot, row) {
                    match other {
                        Some((s, r)) => options.push(format!("(and {edge} deg2_{s}_{r})")),
                        None => options.push(edge),
                    }
                }
                assert(&mut out, format!("(=> mu_{slot}_{row} {})", or(&options)));
            }
        }

        self.build_graph();
        self.text = out;
    }

    // Columns whose n and p devices share a gate net need no gate wiring.
    fn shared_columns(&self) -> Vec<String> {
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
                terms.push(format!("(or {})", pairs.join(" ")));
            }
        }
        terms
    }

    // Each signal port has a terminal on a slot where its pin can stand.
    fn pin_friendly(&self) -> Vec<String> {
        let mut terms = Vec::new();
        for (net, candidates) in &self.candidates {
            let slots: BTreeSet<usize> = candidates.iter().map(|candidate| candidate.slot).collect();
            let mut options = Vec::new();
            for (d, device) in self.devices.iter().enumerate() {
                for gate in 0..self.gates {
                    let gate_here = device.gate == *net && slots.contains(&(2 * gate + 1));
                    let diffusion_here = (device.drain == *net || device.source == *net)
                        && (slots.contains(&(2 * gate)) || slots.contains(&(2 * gate + 2)));
                    if gate_here || diffusion_here {
                        options.push(format!("p_{d}_{gate}"));
                    }
                }
            }
            if !options.is_empty() {
                terms.push(format!("(or {})", options.join(" ")));
            }
        }
        terms
    }

    // Mirror images route alike, so the first device keeps to the left half.
    fn mirror_text(&self) -> String {
        let last = self.gates.saturating_sub(1);
        let right: Vec<String> = (0..self.gates).filter(|gate| 2 * gate > last).map(|gate| format!("(not p_0_{gate})")).collect();
        if right.is_empty() {
            String::new()
        } else {
            format!("(assert (and {}))\n", right.join(" "))
        }
    }

    // At least the given shared columns, and no signal net wider than
    // the given number of gate columns from its first terminal to its last
    fn placement_bounds(&self, shared: usize, span: usize) -> String {
        let terms = self.shared_columns();
        let mut text = String::new();
        if shared > 0 {
            text.push_str(&format!("(assert ((_ at-least {shared}) {}))\n", terms.join(" ")));
        }
        for net in 0..self.nets.len() {
            if net == self.vss || net == self.vdd {
                continue;
            }
            let members: Vec<usize> = (0..self.devices.len())
                .filter(|d| {
                    let device = &self.devices[*d];
                    device.gate == net || device.drain == net || device.source == net
                })
                .collect();
            if members.len() < 2 {
                continue;
            }
            for gate in 0..self.gates {
                let here: Vec<String> = members.iter().map(|d| format!("p_{d}_{gate}")).collect();
                let before = if gate == 0 { "false".to_string() } else { format!("sl_{net}_{}", gate - 1) };
                text.push_str(&format!("(define-fun sl_{net}_{gate} () Bool (or {before} {}))\n", here.join(" ")));
            }
            for gate in (0..self.gates).rev() {
                let here: Vec<String> = members.iter().map(|d| format!("p_{d}_{gate}")).collect();
                let after = if gate + 1 == self.gates { "false".to_string() } else { format!("sr_{net}_{}", gate + 1) };
                text.push_str(&format!("(define-fun sr_{net}_{gate} () Bool (or {after} {}))\n", here.join(" ")));
            }
            for gate in 0..self.gates {
                if gate + span + 1 < self.gates {
                    text.push_str(&format!("(assert (not (and sl_{net}_{gate} sr_{net}_{})))\n", gate + span + 1));
                }
            }
        }
        text
    }

    fn placement_names(&self) -> Vec<String> {
        let mut names = Vec::new();
        for device in 0..self.devices.len() {
            names.push(format!("o_{device}"));
            for gate in 0..self.gates {
                names.push(format!("p_{device}_{gate}"));
            }
        }
        names
    }

    // With the placement fixed, a net may only use columns near its own
    // terminals. This keeps each routing query small.
    fn net_windows(&self, values: &BTreeMap<String, bool>) -> Result<Vec<String>> {
        let mut low = vec![usize::MAX; self.nets.len()];
        let mut high = vec![0usize; self.nets.len()];
        for (d, device) in self.devices.iter().enumerate() {
            let gate = (0..self.gates)
                .find(|gate| values.get(&format!("p_{d}_{gate}")).copied().unwrap_or(false))
                .ok_or_else(|| anyhow!("{}: device {} has no column", self.cell, device.name))?;
            for (net, slot) in [(device.gate, 2 * gate + 1), (device.drain, 2 * gate), (device.source, 2 * gate + 2)] {
                low[net] = low[net].min(slot.saturating_sub(1));
                high[net] = high[net].max(slot + 1);
            }
        }
        let mut limits = Vec::new();
        for net in 0..self.nets.len() {
            if net == self.vss || net == self.vdd {
                continue;
            }
            let first = low[net].saturating_sub(NET_MARGIN);
            let last = high[net] + NET_MARGIN;
            for slot in (0..self.slots).filter(|slot| *slot < first || *slot > last) {
                for row in 0..self.rows {
                    limits.push(format!("(assert (not m_{slot}_{row}_{net}))"));
                    limits.push(format!("(assert (not x_{slot}_{row}_{net}))"));
                    if slot % 2 == 1 {
                        limits.push(format!("(assert (not q_{}_{row}_{net}))", slot / 2));
                    }
                }
            }
        }
        Ok(limits)
    }

    fn mirror(&self, literals: &[String]) -> Vec<String> {
        let last = self.gates.saturating_sub(1);
        literals
            .iter()
            .map(|literal| match literal.rsplit_once('_') {
                Some((head, gate)) if literal.starts_with("p_") => {
                    format!("{head}_{}", last - gate.parse::<usize>().unwrap_or(0))
                }
                _ => literal.clone(),
            })
            .collect()
    }

    // Slot of a graph vertex, for the net windows
    fn vertex_slot(name: &str) -> Option<usize> {
        let parts: Vec<&str> = name.split('_').collect();
        match parts.as_slice() {
            ["m", slot, _] => slot.parse().ok(),
            ["q", gate, _] => gate.parse::<usize>().ok().map(|gate| 2 * gate + 1),
            ["x", column, _] => column.parse().ok(),
            ["dn", _, node] => node.parse::<usize>().ok().map(|node| 2 * node),
            _ => None,
        }
    }

    // With the columns fixed every terminal is one of at most two known
    // vertices, chosen by the device's orientation. Each terminal but the
    // root is joined to the root by a path: its ends have one path edge
    // and every other vertex on it two. This needs no ordering variables,
    // only counts.
    pub fn path_text(&self, values: Option<&BTreeMap<String, bool>>) -> Result<String> {
        let graph = &self.graph;
        let index: BTreeMap<&str, usize> =
            graph.vertices.iter().enumerate().map(|(number, vertex)| (vertex.name.as_str(), number)).collect();
        let rows = self.rows;
        let mut terminals: Vec<Vec<Vec<(String, usize)>>> = vec![Vec::new(); self.nets.len()];
        let mut low = vec![usize::MAX; self.nets.len()];
        let mut high = vec![0usize; self.nets.len()];
        terminals[self.vss].push(vec![("true".into(), index["rail_vss"])]);
        terminals[self.vdd].push(vec![("true".into(), index["rail_vdd"])]);
        for (d, device) in self.devices.iter().enumerate() {
            let columns: Vec<usize> = match values {
                Some(values) => {
                    let gate = (0..self.gates)
                        .find(|gate| values.get(&format!("p_{d}_{gate}")).copied().unwrap_or(false))
                        .ok_or_else(|| anyhow!("{}: device {} has no column", self.cell, device.name))?;
                    vec![gate]
                }
                None => (0..self.gates).collect(),
            };
            let s = Self::strip(device.n);
            let base = if device.n { 0 } else { rows - 1 };
            let (mut gates, mut sources, mut drains) = (Vec::new(), Vec::new(), Vec::new());
            for &gate in &columns {
                let at = if values.is_some() { "true".to_string() } else { format!("p_{d}_{gate}") };
                let left = index[format!("dn_{s}_{gate}").as_str()];
                let right = index[format!("dn_{s}_{}", gate + 1).as_str()];
                gates.push((at.clone(), index[format!("q_{gate}_{base}").as_str()]));
                sources.push((format!("(and {at} (not o_{d}))"), left));
                sources.push((format!("(and {at} o_{d})"), right));
                drains.push((format!("(and {at} o_{d})"), left));
                drains.push((format!("(and {at} (not o_{d}))"), right));
                for net in [device.gate, device.drain, device.source] {
                    low[net] = low[net].min(2 * gate);
                    high[net] = high[net].max(2 * gate + 2);
                }
            }
            terminals[device.gate].push(gates);
            terminals[device.source].push(sources);
            terminals[device.drain].push(drains);
        }

        let mut out = String::new();
        let mut edges: Vec<(String, usize, usize)> = graph.edges.clone();
        let mut pin_vertex = BTreeMap::new();
        for (net, candidates) in &self.candidates {
            let virtual_vertex = graph.vertices.len() + pin_vertex.len();
            pin_vertex.insert(*net, virtual_vertex);
            for (number, candidate) in candidates.iter().enumerate() {
                let bar = index[format!("m_{}_{}", candidate.slot, candidate.first).as_str()];
                edges.push((format!("pin_{net}_{number}"), virtual_vertex, bar));
            }
            terminals[*net].push(vec![("true".into(), virtual_vertex)]);
        }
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
            if net == self.vss || net == self.vdd {
                return true;
            }
            match Self::vertex_slot(&vertex.name) {
                Some(slot) => slot + NET_MARGIN >= low[net] && slot <= high[net] + NET_MARGIN,
                None => true,
            }
        };

        writeln!(out, "\n; terminal paths").unwrap();
        for net in 0..self.nets.len() {
            let Some((root, sinks)) = terminals[net].split_first() else { continue };
            let usable: Vec<usize> = (0..edges.len())
                .filter(|e| inside(edges[*e].1, net) && inside(edges[*e].2, net))
                .collect();
            for (number, sink) in sinks.iter().enumerate() {
                let path = format!("f{net}_{number}");
                let mut incident: BTreeMap<usize, Vec<String>> = BTreeMap::new();
                let mut all = Vec::new();
                for &e in &usable {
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
                    // A pin's stand-in vertex ends a path and never joins two bars.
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

    // The literals that pin a placement, and the clause that forbids it
    fn placement_literals(&self, values: &BTreeMap<String, bool>) -> Result<Vec<String>> {
        let mut literals = Vec::new();
        for name in self.placement_names() {
            let value = values.get(&name).copied().ok_or_else(|| anyhow!("{}: no value for {name}", self.cell))?;
            if name.starts_with("o_") {
                literals.push(if value { name } else { format!("(not {name})") });
            } else if value {
                literals.push(name);
            }
        }
        Ok(literals)
    }

    // ------------------------------------------------------------------
    // Connectivity graph
    // ------------------------------------------------------------------

    // The graph joins every layer's vertices by the Booleans that switch
    // its edges. Terminal paths run on it, and every answer is traced on it
    // to prove each net one piece.
    fn build_graph(&mut self) {
        let (gates, slots, rows) = (self.gates, self.slots, self.rows);
        let mut graph = Graph::default();
        let add = |graph: &mut Graph, name: String| -> usize {
            graph.vertices.push(GraphVertex { name, roots: Vec::new(), fixed: None });
            graph.vertices.len() - 1
        };
        let vss_rail = add(&mut graph, "rail_vss".into());
        let vdd_rail = add(&mut graph, "rail_vdd".into());
        graph.vertices[vss_rail].fixed = Some(self.vss);
        graph.vertices[vdd_rail].fixed = Some(self.vdd);
        let mut metal1 = vec![vec![0; rows]; slots];
        for slot in 0..slots {
            for row in 0..rows {
                metal1[slot][row] = add(&mut graph, format!("m_{slot}_{row}"));
            }
        }
        let mut poly = vec![vec![0; rows]; gates];
        let mut metal2 = vec![vec![0; rows]; slots];
        for gate in 0..gates {
            for row in 0..rows {
                poly[gate][row] = add(&mut graph, format!("q_{gate}_{row}"));
            }
        }
        for column in 0..slots {
            for row in 0..rows {
                metal2[column][row] = add(&mut graph, format!("x_{column}_{row}"));
            }
        }
        let mut nodes = BTreeMap::new();
        for n in [true, false] {
            let s = Self::strip(n);
            for node in 0..=gates {
                nodes.insert((n, node), add(&mut graph, format!("dn_{s}_{node}")));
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
        for column in 0..slots {
            for row in 0..rows {
                graph.edges.push((format!("y_{column}_{row}"), metal2[column][row], metal1[column][row]));
                if row + 1 < rows {
                    graph.edges.push((format!("xv_{column}_{row}"), metal2[column][row], metal2[column][row + 1]));
                }
            }
        }
        for n in [true, false] {
            let s = Self::strip(n);
            for node in 0..=gates {
                for row in 0..rows {
                    graph.edges.push((format!("cr_{s}_{node}_{row}"), nodes[&(n, node)], metal1[2 * node][row]));
                }
            }
        }

        // Roots
        for (d, device) in self.devices.iter().enumerate() {
            let s = Self::strip(device.n);
            let base = if device.n { 0 } else { rows - 1 };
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
                let _ = s;
            }
        }
        self.graph = graph;
    }

    // ------------------------------------------------------------------
    // Answer
    // ------------------------------------------------------------------

    pub fn query_names(&self) -> Vec<String> {
        let mut names = Vec::new();
        for device in 0..self.devices.len() {
            names.push(format!("o_{device}"));
            for gate in 0..self.gates {
                names.push(format!("p_{device}_{gate}"));
            }
        }
        for slot in 0..self.slots {
            for row in 0..self.rows {
                for net in 0..self.nets.len() {
                    names.push(format!("m_{slot}_{row}_{net}"));
                }
                names.push(format!("h_{slot}_{row}"));
                names.push(format!("v_{slot}_{row}"));
            }
            names.push(format!("rs_{slot}"));
            names.push(format!("rd_{slot}"));
        }
        for gate in 0..self.gates {
            for row in 0..self.rows {
                for net in 0..self.nets.len() {
                    names.push(format!("q_{gate}_{row}_{net}"));
                }
                for prefix in ["qv", "qh", "k"] {
                    names.push(format!("{prefix}_{gate}_{row}"));
                }
            }
        }
        for column in 0..self.slots {
            for row in 0..self.rows {
                for net in 0..self.nets.len() {
                    names.push(format!("x_{column}_{row}_{net}"));
                }
                for prefix in ["xv", "y"] {
                    names.push(format!("{prefix}_{column}_{row}"));
                }
            }
        }
        for n in ["n", "p"] {
            for node in 0..=self.gates {
                for row in 0..self.rows {
                    names.push(format!("cr_{n}_{node}_{row}"));
                }
                for net in 0..self.nets.len() {
                    names.push(format!("dn_{n}_{node}_{net}"));
                }
            }
        }
        for (net, candidates) in &self.candidates {
            for number in 0..candidates.len() {
                names.push(format!("pin_{net}_{number}"));
            }
        }
        names
    }

    // Each component of a net that misses the net's root must be left by
    // one of its boundary edges, unless the root moves into it.
    // The net on every vertex and the piece each vertex belongs to
    fn pieces(&self, values: &BTreeMap<String, bool>) -> Result<(Vec<Option<usize>>, Vec<usize>)> {
        let graph = &self.graph;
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

    pub fn cuts(&self, values: &BTreeMap<String, bool>) -> Result<Vec<String>> {
        let graph = &self.graph;
        let (net_of, piece) = self.pieces(values)?;

        let mut rooted = vec![false; graph.vertices.len()];
        for (index, vertex) in graph.vertices.iter().enumerate() {
            let is_root = match vertex.fixed {
                Some(_) => true,
                None => {
                    let mut found = false;
                    for (net, expression) in &vertex.roots {
                        if net_of[index] == Some(*net) && self.evaluate(expression, values)? {
                            found = true;
                        }
                    }
                    found
                }
            };
            if is_root {
                let component = piece[index];
                rooted[component] = true;
            }
        }

        let mut members: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        for index in 0..graph.vertices.len() {
            if net_of[index].is_some() {
                let component = piece[index];
                if !rooted[component] {
                    members.entry(component).or_default().push(index);
                }
            }
        }
        let mut cuts = Vec::new();
        for set in members.values() {
            let net = net_of[set[0]].unwrap();
            if !set.iter().any(|v| self.is_terminal(&graph.vertices[*v].name, values)) {
                continue;
            }
            let inside: BTreeSet<usize> = set.iter().copied().collect();
            let used: Vec<String> = set.iter().map(|v| format!("{}_{net}", graph.vertices[*v].name)).collect();
            let mut escapes: Vec<String> = Vec::new();
            for v in set {
                for (root_net, expression) in &graph.vertices[*v].roots {
                    if *root_net == net {
                        escapes.push(expression.clone());
                    }
                }
            }
            for (literal, a, b) in &graph.edges {
                let (here, there) = match (inside.contains(a), inside.contains(b)) {
                    (true, false) => (*a, *b),
                    (false, true) => (*b, *a),
                    _ => continue,
                };
                let _ = there;
                escapes.push(format!("(and {literal} {}_{net})", graph.vertices[here].name));
            }
            cuts.push(format!("(=> (or {}) (or false {}))", used.join(" "), escapes.join(" ")));
        }
        Ok(cuts)
    }

    // Diffusion nodes, gate ends and pin bars must reach their root. Any
    // other piece that does not is dropped from the plan.
    fn is_terminal(&self, name: &str, values: &BTreeMap<String, bool>) -> bool {
        if name.starts_with("dn_") {
            return true;
        }
        let parts: Vec<usize> = name.split('_').skip(1).filter_map(|part| part.parse().ok()).collect();
        if parts.len() != 2 {
            return false;
        }
        let (column, row) = (parts[0], parts[1]);
        if name.starts_with("q_") {
            return self.devices.iter().enumerate().any(|(d, device)| {
                let base = if device.n { 0 } else { self.rows - 1 };
                base == row && values.get(&format!("p_{d}_{column}")).copied().unwrap_or(false)
            });
        }
        if name.starts_with("m_") {
            return self.candidates.iter().any(|(net, list)| {
                list.iter().enumerate().any(|(number, candidate)| {
                    candidate.slot == column
                        && (candidate.first..=candidate.last).contains(&row)
                        && values.get(&format!("pin_{net}_{number}")).copied().unwrap_or(false)
                })
            });
        }
        false
    }

    pub fn loose_pieces(&self, values: &BTreeMap<String, bool>) -> Result<BTreeSet<String>> {
        let graph = &self.graph;
        let (net_of, piece) = self.pieces(values)?;
        let mut kept = BTreeSet::new();
        for (index, vertex) in graph.vertices.iter().enumerate() {
            if net_of[index].is_some() && (vertex.fixed.is_some() || self.is_terminal(&vertex.name, values)) {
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

    // Root conditions are conjunctions and disjunctions of placement literals.
    fn evaluate(&self, expression: &str, values: &BTreeMap<String, bool>) -> Result<bool> {
        let tokens: Vec<String> = expression
            .replace('(', " ( ")
            .replace(')', " ) ")
            .split_whitespace()
            .map(str::to_string)
            .collect();
        fn term(tokens: &[String], at: &mut usize, values: &BTreeMap<String, bool>) -> Result<bool> {
            let token = tokens.get(*at).ok_or_else(|| anyhow!("root condition ends early"))?.clone();
            *at += 1;
            if token != "(" {
                return match token.as_str() {
                    "true" => Ok(true),
                    "false" => Ok(false),
                    name => values.get(name).copied().ok_or_else(|| anyhow!("root condition names {name}")),
                };
            }
            let operator = tokens.get(*at).ok_or_else(|| anyhow!("root condition ends early"))?.clone();
            *at += 1;
            let mut arguments = Vec::new();
            while tokens.get(*at).map(String::as_str) != Some(")") {
                arguments.push(term(tokens, at, values)?);
            }
            *at += 1;
            match operator.as_str() {
                "and" => Ok(arguments.iter().all(|a| *a)),
                "or" => Ok(arguments.iter().any(|a| *a)),
                "not" if arguments.len() == 1 => Ok(!arguments[0]),
                other => bail!("root condition uses {other}"),
            }
        }
        let mut at = 0;
        term(&tokens, &mut at, values)
    }

    pub fn plan(&self, values: &BTreeMap<String, bool>) -> Result<Plan> {
        let value = |name: String| -> Result<bool> {
            values.get(&name).copied().ok_or_else(|| anyhow!("{}: the model has no value for {name}", self.cell))
        };
        let mut plan = Plan {
            cell: self.cell.clone(),
            ports: self.ports.clone(),
            sites: self.sites,
            gates: self.gates,
            ..Plan::default()
        };
        for (d, device) in self.devices.iter().enumerate() {
            let mut gate = None;
            for slot in 0..self.gates {
                if value(format!("p_{d}_{slot}"))? {
                    gate = Some(slot);
                }
            }
            let gate = gate.ok_or_else(|| anyhow!("{}: device {} has no column in the model", self.cell, device.name))?;
            plan.devices.push(PlacedDevice {
                name: device.name.clone(),
                n: device.n,
                gate,
                flipped: value(format!("o_{d}"))?,
                width: device.width,
                length: device.length,
                net: self.nets[device.gate].clone(),
            });
        }
        for n in [true, false] {
            let s = Self::strip(n);
            for node in 0..=self.gates {
                let mut net = None;
                for placed in plan.devices.iter().filter(|placed| placed.n == n) {
                    let device = &self.devices[self.devices.iter().position(|d| d.name == placed.name).unwrap()];
                    let (left, right) = if placed.flipped { (device.drain, device.source) } else { (device.source, device.drain) };
                    if placed.gate == node {
                        net = Some(left);
                    }
                    if placed.gate + 1 == node {
                        net = Some(right);
                    }
                }
                let Some(net) = net else { continue };
                let mut contact_rows = Vec::new();
                for row in 0..self.rows {
                    if value(format!("cr_{s}_{node}_{row}"))? {
                        contact_rows.push(row);
                    }
                }
                plan.nodes.push(Node { n, index: node, net: self.nets[net].clone(), contact_rows });
            }
        }
        let loose = self.loose_pieces(values)?;
        let net_at = |prefix: &str, column: usize, row: usize| -> Result<Option<String>> {
            if loose.contains(&format!("{prefix}_{column}_{row}")) {
                return Ok(None);
            }
            let mut found = None;
            for net in 0..self.nets.len() {
                if value(format!("{prefix}_{column}_{row}_{net}"))? {
                    found = Some(self.nets[net].clone());
                }
            }
            Ok(found)
        };
        for slot in 0..self.slots {
            for row in 0..self.rows {
                if let Some(net) = net_at("m", slot, row)? {
                    plan.metal1.push(Vertex { column: slot, row, net });
                }
                let kept = !loose.contains(&format!("m_{slot}_{row}"));
                if kept && value(format!("h_{slot}_{row}"))? {
                    plan.metal1_right.push(Edge { column: slot, row });
                }
                if kept && value(format!("v_{slot}_{row}"))? {
                    plan.metal1_up.push(Edge { column: slot, row });
                }
            }
            if value(format!("rs_{slot}"))? {
                plan.vss_stubs.push(slot);
            }
            if value(format!("rd_{slot}"))? {
                plan.vdd_stubs.push(slot);
            }
        }
        for gate in 0..self.gates {
            for row in 0..self.rows {
                if let Some(net) = net_at("q", gate, row)? {
                    plan.poly.push(Vertex { column: gate, row, net });
                }
                for (prefix, list) in [("qv", &mut plan.poly_up), ("qh", &mut plan.poly_right), ("k", &mut plan.gate_contacts)] {
                    if !loose.contains(&format!("q_{gate}_{row}")) && value(format!("{prefix}_{gate}_{row}"))? {
                        list.push(Edge { column: gate, row });
                    }
                }
            }
        }
        for column in 0..self.slots {
            for row in 0..self.rows {
                if let Some(net) = net_at("x", column, row)? {
                    plan.metal2.push(Vertex { column, row, net });
                }
                for (prefix, list) in [("xv", &mut plan.metal2_up), ("y", &mut plan.vias)] {
                    if !loose.contains(&format!("x_{column}_{row}")) && value(format!("{prefix}_{column}_{row}"))? {
                        list.push(Edge { column, row });
                    }
                }
            }
        }
        for (net, candidates) in &self.candidates {
            for (number, candidate) in candidates.iter().enumerate() {
                if value(format!("pin_{net}_{number}"))? {
                    plan.pins.push(Pin {
                        net: self.nets[*net].clone(),
                        track: candidate.track,
                        slot: candidate.slot,
                        first: candidate.first,
                        last: candidate.last,
                    });
                    break;
                }
            }
        }
        plan.wire_length = (plan.metal1_right.len()
            + plan.metal1_up.len()
            + plan.poly_up.len()
            + plan.poly_right.len()
            + plan.metal2_up.len()
            + plan.vias.len()
            + plan.gate_contacts.len()
            + plan.vss_stubs.len()
            + plan.vdd_stubs.len()) as i64;
        Ok(plan)
    }
}

// ----------------------------------------------------------------------
// Solver
// ----------------------------------------------------------------------

pub fn solver_path() -> Result<PathBuf> {
    if let Ok(path) = std::env::var("EMITCELLS_Z3") {
        if !path.is_empty() {
            return Ok(PathBuf::from(path));
        }
    }
    let local = PathBuf::from("build/venv/bin/z3");
    if local.exists() {
        return Ok(local);
    }
    bail!("no z3 binary: set EMITCELLS_Z3 or run make to install build/venv")
}

pub fn parse_values(cell: &str, text: &str) -> Result<BTreeMap<String, bool>> {
    let tokens: Vec<&str> = text
        .split(|c: char| c == '(' || c == ')' || c.is_whitespace())
        .filter(|token| !token.is_empty())
        .collect();
    if tokens.is_empty() || tokens.len() % 2 != 0 {
        bail!("{cell}: z3 model could not be read");
    }
    let mut values = BTreeMap::new();
    for pair in tokens.chunks(2) {
        let value = match pair[1] {
            "true" => true,
            "false" => false,
            other => bail!("{cell}: z3 model gives {} the value {other}", pair[0]),
        };
        values.insert(pair[0].to_string(), value);
    }
    Ok(values)
}

// One z3 process holds a width's problem while cuts are added to it.
struct Session {
    child:      Child,
    input:      ChildStdin,
    output:     BufReader<ChildStdout>,
    transcript: String,
    cell:       String,
}

impl Session {
    fn start(cell: &str) -> Result<Session> {
        let solver = solver_path()?;
        let mut child = Command::new(&solver)
            .arg("-in")
            .arg("-smt2")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .with_context(|| format!("running {}", solver.display()))?;
        let input = child.stdin.take().ok_or_else(|| anyhow!("z3 has no input pipe"))?;
        let output = BufReader::new(child.stdout.take().ok_or_else(|| anyhow!("z3 has no output pipe"))?);
        Ok(Session { child, input, output, transcript: String::new(), cell: cell.to_string() })
    }

    fn send(&mut self, text: &str) -> Result<()> {
        self.transcript.push_str(text);
        self.input.write_all(text.as_bytes()).with_context(|| format!("{}: z3 stopped reading", self.cell))?;
        self.input.flush()?;
        Ok(())
    }

    fn line(&mut self) -> Result<String> {
        let mut line = String::new();
        let count = self.output.read_line(&mut line)?;
        if count == 0 {
            bail!("{}: z3 ended without an answer", self.cell);
        }
        Ok(line.trim().to_string())
    }

    fn check(&mut self) -> Result<bool> {
        self.send("(check-sat)\n")?;
        let answer = self.line()?;
        match answer.as_str() {
            "sat" => Ok(true),
            "unsat" => Ok(false),
            "unknown" => bail!("{}: z3 answered unknown (resource limit or incomplete search)", self.cell),
            other => bail!("{}: z3 gave no answer: {other}", self.cell),
        }
    }

    fn values(&mut self, names: &[String]) -> Result<BTreeMap<String, bool>> {
        self.send(&format!("(get-value ({}))\n", names.join(" ")))?;
        let mut text = String::new();
        let mut depth = 0i64;
        loop {
            let line = self.line()?;
            if line.starts_with("(error") {
                bail!("{}: z3 refused the model query: {line}", self.cell);
            }
            depth += line.matches('(').count() as i64 - line.matches(')').count() as i64;
            text.push_str(&line);
            text.push(' ');
            if depth <= 0 {
                break;
            }
        }
        parse_values(&self.cell, &text)
    }

    fn finish(mut self, file: &Path) -> Result<()> {
        let _ = self.send("(exit)\n");
        let _ = self.child.wait();
        std::fs::write(file, &self.transcript).with_context(|| format!("writing {}", file.display()))
    }
}

pub fn run_query(problem: &Problem, text: &str, names: &[String], file: &Path) -> Result<(Option<BTreeMap<String, bool>>, f64)> {
    let start = Instant::now();
    std::fs::write(file, format!("{text}(check-sat)\n")).with_context(|| format!("writing {}", file.display()))?;
    let mut session = Session::start(&problem.cell)?;
    session.send(text)?;
    let outcome = if session.check()? { Some(session.values(names)?) } else { None };
    session.finish(file)?;
    Ok((outcome, start.elapsed().as_secs_f64()))
}

// ----------------------------------------------------------------------
// Width search
// ----------------------------------------------------------------------

pub const PLACEMENT_TRIES: usize = 3;
pub const NET_MARGIN:      usize = 4;

// Placement is solved first, with the most shared gate columns, and routing
// then on that placement. A placement that cannot be routed is forbidden and
// the next one tried, up to a fixed count at each width.
pub fn narrowest_n(cell: &Subckt) -> i64 {
    cell.devices.iter().filter(|d| d.polarity == Polarity::N).map(|d| d.width).min().unwrap_or(0)
}

pub fn place(grid: &Grid, cell: &Subckt, folder: &Path) -> Result<Plan> {
    std::fs::create_dir_all(folder)?;
    let queries = folder.join(&cell.name);
    std::fs::create_dir_all(&queries)?;
    let widest = [true, false]
        .iter()
        .map(|n| cell.devices.iter().filter(|d| (d.polarity == Polarity::N) == *n).count())
        .max()
        .unwrap_or(0);
    let lower = grid.lower_bound_sites(widest);
    search(grid, cell, &queries, lower, 2 * lower)
}

pub fn search(grid: &Grid, cell: &Subckt, queries: &Path, lower: i64, upper: i64) -> Result<Plan> {
    let grid = &grid.for_cell(narrowest_n(cell));
    let mut history = Vec::new();
    for sites in lower..=upper {
        let problem = Problem::new(grid, cell, sites)?;
        let mut forbidden: Vec<String> = Vec::new();
        for attempt in 1..=PLACEMENT_TRIES {
            let mut text = problem.placement_text.clone();
            text.push_str(&problem.mirror_text());
            for clause in &forbidden {
                text.push_str(&format!("(assert (not (and {clause})))\n"));
            }

            // Pins beside their terminals first, then most shared gate
            // columns, then the least spread. Plain queries from the most
            // shared columns a strip pair can have downwards keep each one
            // quick, where an optimising query stalled on wide cells.
            let terms = problem.shared_columns();
            let friendly = format!("(and true {})", problem.pin_friendly().join(" "));
            let most = problem.strip_devices(true).len().min(problem.strip_devices(false).len()).min(terms.len());
            let mut shared = None;
            'columns: for want in (0..=most).rev() {
                for pins in [true, false] {
                    let mut query = text.clone();
                    if want > 0 {
                        query.push_str(&format!("(assert ((_ at-least {want}) {}))\n", terms.join(" ")));
                    }
                    if pins {
                        query.push_str(&format!("(assert {friendly})\n"));
                    }
                    let tag = if pins { "pins" } else { "columns" };
                    let file = queries.join(format!("sites_{sites:02}_{tag}_{attempt}_{want:02}.smt2"));
                    let (found, seconds) = run_query(&problem, &query, &problem.placement_names(), &file)?;
                    history.push(Query {
                        sites,
                        answer: if found.is_some() { format!("{tag} sat") } else { format!("{tag} unsat") },
                        seconds,
                        attempt,
                        file: file.display().to_string(),
                    });
                    if found.is_some() {
                        if pins {
                            text.push_str(&format!("(assert {friendly})\n"));
                        }
                        shared = Some(want);
                        break 'columns;
                    }
                }
            }
            let shared = shared.unwrap_or(0);
            // The narrowest bound on every net's span that still places
            let mut outcome = None;
            let (mut seconds, mut name) = (0.0, String::new());
            for span in 1..problem.gates.max(2) {
                let mut bounded = text.clone();
                bounded.push_str(&problem.placement_bounds(shared, span));
                let file = queries.join(format!("sites_{sites:02}_placement_{attempt}_span_{span:02}.smt2"));
                let (found, time) = run_query(&problem, &bounded, &problem.placement_names(), &file)?;
                seconds += time;
                name = file.display().to_string();
                if found.is_some() {
                    outcome = found;
                    break;
                }
            }
            let Some(placement) = outcome else {
                eprintln!("{}: {sites} sites, placement {attempt} unsat ({seconds:.1} s)", cell.name);
                history.push(Query { sites, answer: "placement unsat".into(), seconds, attempt, file: name });
                break;
            };
            history.push(Query { sites, answer: "placement sat".into(), seconds, attempt, file: name });
            let literals: Vec<String> =
                problem.placement_literals(&placement)?.into_iter().filter(|literal| literal.starts_with("p_")).collect();

            let mut text = problem.text.clone();
            for literal in &literals {
                text.push_str(&format!("(assert {literal})\n"));
            }
            for limit in problem.net_windows(&placement)? {
                text.push_str(&limit);
                text.push('\n');
            }
            text.push_str(&problem.path_text(Some(&placement))?);
            let file = queries.join(format!("sites_{sites:02}_routing_{attempt}.smt2"));
            let (outcome, seconds) = run_query(&problem, &text, &problem.query_names(), &file)?;
            let name = file.display().to_string();
            match outcome {
                None => {
                    eprintln!("{}: {sites} sites, routing {attempt} unsat ({seconds:.1} s)", cell.name);
                    history.push(Query { sites, answer: "routing unsat".into(), seconds, attempt, file: name });
                    forbidden.push(literals.join(" "));
                    forbidden.push(problem.mirror(&literals).join(" "));
                }
                Some(values) => {
                    eprintln!("{}: {sites} sites, routing {attempt} sat ({seconds:.1} s)", cell.name);
                    history.push(Query { sites, answer: "routing sat".into(), seconds, attempt, file: name });
                    let cuts = problem.cuts(&values)?;
                    if let Some(first) = cuts.first() {
                        bail!("{}: the solver's routing leaves {} pieces unconnected, first {first}", cell.name, cuts.len());
                    }
                    let mut plan = problem.plan(&values)?;
                    plan.lower_bound = lower;
                    plan.queries = history;
                    return Ok(plan);
                }
            }
        }
    }
    // The record of an unroutable cell lets the build go on to sign-off,
    // where the missing layout fails every check of that cell.
    if let Some(folder) = queries.parent() {
        let mut record = format!(
            "# Written by emitcells place: {} found no routing from {lower} to {upper} sites.\n",
            cell.name
        );
        for query in &history {
            record.push_str(&format!("{} sites  {:<16} {:>8.1} s  {}\n", query.sites, query.answer, query.seconds, query.file));
        }
        std::fs::write(folder.join(format!("{}.unroutable", cell.name)), record)?;
    }
    bail!("{}: unroutable up to {upper} sites", cell.name)
}

pub fn main(cells: &[String], out: &str) -> Result<()> {
    if cells.is_empty() {
        bail!("place needs at least one CDL file");
    }
    let grid = load_inputs(Path::new("build"))?;
    for path in cells {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {path}"))?;
        for cell in parse_cdl(&text)? {
            let folder = Path::new(out);
            let plan = place(&grid, &cell, folder)?;
            plan.write(&folder.join(format!("{}.toml", cell.name)))?;
            println!(
                "{}: {} sites, lower bound {}, {} queries, {:.1} s",
                cell.name,
                plan.sites,
                plan.lower_bound,
                plan.queries.len(),
                plan.queries.iter().map(|query| query.seconds).sum::<f64>()
            );
        }
    }
    Ok(())
}
