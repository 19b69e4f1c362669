// ======================================================================
// answer.rs    solved model to cell plan
// ======================================================================

use anyhow::{anyhow, Result};

use crate::access::Candidates;
use crate::connect::Graph;
use crate::placement::Placement;
use crate::plan::{AccessPoint, Edge, Node, Pin, PlacedDevice, Plan, Vertex};
use crate::problem::{strip, Problem};
use crate::solver::Values;

impl Problem {
    pub fn plan(&self, graph: &Graph, placement: &Placement, candidates: &Candidates, values: &Values) -> Result<Plan> {
        let value = |name: String| -> Result<bool> {
            values.get(&name).copied().ok_or_else(|| anyhow!("{}: the model has no value for {name}", self.cell))
        };
        let mut plan = Plan {
            cell: self.cell.clone(),
            ports: self.ports.clone(),
            sites: self.sites,
            gates: self.gates,
            breaks: placement.breaks.clone(),
            rows: self.grid.rows.clone(),
            ..Plan::default()
        };

        // Devices and diffusion nodes
        for (d, device) in self.devices.iter().enumerate() {
            plan.devices.push(PlacedDevice {
                name:         device.name.clone(),
                netlist_name: device.netlist_name.clone(),
                n:            device.n,
                gate:         placement.columns[d],
                flipped:      placement.flipped[d],
                width:        device.width,
                length:       device.length,
                net:          self.nets[device.gate].clone(),
            });
        }
        for n in [true, false] {
            let s = strip(n);
            for node in 0..=self.gates {
                let mut net = None;
                for (d, device) in self.devices.iter().enumerate().filter(|(_, device)| device.n == n) {
                    let (left, right) = if placement.flipped[d] { (device.drain, device.source) } else { (device.source, device.drain) };
                    if placement.columns[d] == node {
                        net = Some(left);
                    }
                    if placement.columns[d] + 1 == node {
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

        // Wiring of pieces that reach a terminal
        let loose = self.loose_pieces(graph, candidates, values)?;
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
                for (prefix, list) in [("xv", &mut plan.metal2_up), ("xh", &mut plan.metal2_right), ("y", &mut plan.vias)] {
                    if !loose.contains(&format!("x_{column}_{row}")) && value(format!("{prefix}_{column}_{row}"))? {
                        list.push(Edge { column, row });
                    }
                }
            }
        }
        plan.metal2_count = plan.metal2.len();

        // Pins
        for (net, points) in self.access_points(candidates, values, &loose)? {
            let points = points
                .iter()
                .map(|point| AccessPoint {
                    x:        point.x,
                    y:        point.y,
                    slot:     point.slot,
                    row:      point.row,
                    on_track: self.grid.track_heights().contains(&point.y),
                })
                .collect();
            plan.pins.push(Pin { net: self.nets[net].clone(), points });
        }

        plan.wire_length = (plan.metal1_right.len()
            + plan.metal1_up.len()
            + plan.poly_up.len()
            + plan.poly_right.len()
            + plan.metal2_up.len()
            + plan.metal2_right.len()
            + plan.vias.len()
            + plan.gate_contacts.len()
            + plan.vss_stubs.len()
            + plan.vdd_stubs.len()) as i64;
        Ok(plan)
    }

    // Every name a routing answer is read by
    pub fn routing_names(&self, candidates: &Candidates) -> Vec<String> {
        let mut names = self.placement_names();
        for slot in 0..self.slots {
            for row in 0..self.rows {
                for net in 0..self.nets.len() {
                    names.push(format!("m_{slot}_{row}_{net}"));
                    names.push(format!("x_{slot}_{row}_{net}"));
                }
                for prefix in ["mu", "xu", "h", "v", "xv", "xh", "y"] {
                    names.push(format!("{prefix}_{slot}_{row}"));
                }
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
        names.extend(Self::pin_names(candidates));
        names
    }
}
