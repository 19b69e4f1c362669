// ======================================================================
// grid.rs    generator grid derived from rules and template
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

use crate::rules::{Kind, RuleTable};
use crate::template::{Band, Template};

// Every length is in whole nanometres, in cell coordinates.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub resolution:       i64,
    pub height:           i64,
    pub site:             i64,

    // ------------------------------------------------------------------
    // Front end
    // ------------------------------------------------------------------
    pub gate_length:      i64,
    pub activ_width:      i64,
    pub contact:          i64,
    pub contact_space:    i64,
    pub contact_in_activ: i64,
    pub contact_in_poly:  i64,
    pub contact_to_activ: i64,
    pub contact_to_gate:  i64,
    pub activ_space:      i64,
    pub poly_space:       i64,
    pub poly_endcap:      i64,
    pub poly_to_activ:    i64,
    pub poly_area:        f64,

    // ------------------------------------------------------------------
    // Metals
    // ------------------------------------------------------------------
    pub metal1_width:     i64,
    pub metal1_space:     i64,
    pub metal1_endcap:    i64,
    pub metal1_area:      f64,
    pub via1:             i64,
    pub via1_space:       i64,
    pub via1_in_metal1:   i64,
    pub via1_endcap:      i64,
    pub metal2_width:     i64,
    pub metal2_space:     i64,
    pub via1_in_metal2:   i64,
    pub metal2_endcap:    i64,
    pub metal2_area:      f64,

    // ------------------------------------------------------------------
    // Derived placement grid
    // ------------------------------------------------------------------
    pub half_pitch:       i64,
    pub diffusion_reach:  i64,
    pub step_reach:       i64,
    pub pad:              i64,
    pub pad_clearance:    i64,
    pub left_margin:      i64,
    pub edge_activ:       i64,
    pub n_bottom:         i64,
    pub n_top_limit:      i64,
    pub p_top:            i64,
    pub p_bottom_limit:   i64,
    pub rows:             Vec<i64>,
    pub row_limit:        i64,
    pub via1_pad_x:       i64,
    pub via1_pad_y:       i64,
    pub metal2_reach:     i64,
    pub metal2_end:       i64,
    pub metal2_conflicts: Vec<(usize, usize)>,
    pub landing_length:   i64,
    pub row_pitch:        i64,
    pub metal1_pair_area: bool,
    pub break_extra:      i64,
    pub narrow_extra:     i64,
    pub rail_space:       i64,
    pub template:         Template,
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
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

fn rail_clearance(rail: Band, width: i64, space: i64, pad: i64, rail_space: i64, rail_width: i64) -> i64 {
    let wire = if rail.y1 - rail.y0 > rail_width { rail_space + width / 2 } else { space + width / 2 };
    wire.max(space + pad / 2)
}

// A wire clears a rail by M1.e where the rail is wider than the rule's
// width, and every pad on the row clears it by M1.b. Pads lie with their
// end caps along the row, so the pitch keeps the narrow side of a Via1 pad
// clear of the wire on the next row.
pub fn metal1_rows(
    template: &Template,
    width: i64,
    space: i64,
    pad: i64,
    (rail_space, rail_width): (i64, i64),
    resolution: i64,
) -> Result<Vec<i64>> {
    let clearance = |rail| rail_clearance(rail, width, space, pad, rail_space, rail_width);
    let first = round_up(template.vss_rail.y1 + clearance(template.vss_rail), resolution);
    let last = template.vdd_rail.y0 - clearance(template.vdd_rail);
    let pitch = round_up((width + space).max(pad / 2 + space + width / 2), resolution);
    let rows: Vec<i64> = (0..).map(|k| first + k * pitch).take_while(|y| *y <= last).collect();
    if rows.len() < 6 {
        bail!("only {} Metal1 rows fit between the rails", rows.len());
    }
    Ok(rows)
}

impl Grid {
    pub fn new(rules: &RuleTable, template: &Template) -> Result<Grid> {
        let length = |name: &str, kind: Kind| rules.length_nm(name, kind);
        let resolution = rules.grid_nm;

        let gate_length      = length("Gat.a", Kind::Width)?;
        let activ_width      = length("Act.a", Kind::Width)?;
        let contact          = length("Cnt.a", Kind::Width)?;
        let contact_space    = length("Cnt.b", Kind::Space)?;
        let contact_in_activ = length("Cnt.c", Kind::Enclosure)?;
        let contact_in_poly  = length("Cnt.d", Kind::Enclosure)?;
        let contact_to_activ = length("Cnt.e", Kind::Space)?;
        let contact_to_gate  = length("Cnt.f", Kind::Space)?;
        let activ_space      = length("Act.b", Kind::Space)?;
        let poly_space       = length("Gat.b", Kind::Space)?;
        let poly_endcap      = length("Gat.c", Kind::Extension)?;
        let poly_to_activ    = length("Gat.d", Kind::Space)?;
        let poly_area        = rules.area_um2("Gat.e")?;
        let metal1_width     = length("M1.a", Kind::Width)?;
        let metal1_space     = length("M1.b", Kind::Space)?;
        let metal1_endcap    = length("M1.c1", Kind::Enclosure)?;
        let metal1_area      = rules.area_um2("M1.d")?;
        let via1             = length("V1.a", Kind::Width)?;
        let via1_space       = length("V1.b", Kind::Space)?;
        let via1_in_metal1   = length("V1.c", Kind::Enclosure)?;
        let via1_endcap      = length("V1.c1", Kind::Enclosure)?;
        let metal2_width     = length("M2.a", Kind::Width)?;
        let metal2_space     = length("M2.b", Kind::Space)?;
        let via1_in_metal2   = length("M2.c", Kind::Enclosure)?;
        let metal2_endcap    = length("M2.c1", Kind::Enclosure)?;
        let metal2_area      = rules.area_um2("M2.d")?;
        let nwell_p_enclose  = length("NW.c", Kind::Enclosure)?;
        let nwell_n_space    = length("NW.d", Kind::Space)?;
        let psd_pgate        = length("pSD.i", Kind::Enclosure)?;
        let psd_p_enclose    = length("pSD.c", Kind::Enclosure)?;
        let psd_ngate        = length("pSD.j", Kind::Space)?;

        // Contacted gate pitch is the only x pitch, so Cnt.f sets every
        // column position.
        let half_pitch      = contact / 2 + contact_to_gate + gate_length / 2;
        let diffusion_reach = contact / 2 + contact_in_activ;
        let step_reach      = half_pitch - gate_length / 2 - poly_to_activ;
        if half_pitch % resolution != 0 {
            bail!("column pitch {half_pitch} nm is off the {resolution} nm grid");
        }

        let pad           = contact + 2 * contact_in_poly;
        let pad_clearance = (pad / 2 + poly_to_activ).max(contact / 2 + contact_to_activ);
        if 2 * half_pitch - pad < poly_space {
            bail!("gate contact pads on neighbouring columns break Gat.b");
        }

        // Edge clearance keeps half a space to the boundary, or more where a
        // kit cell reaches closer to its own edge.
        let clearance = |layer: &str, space: i64| -> i64 {
            let half = round_up(space / 2 + space % 2, resolution);
            match template.clearance.get(layer) {
                Some(kit) => half.max(space - kit),
                None => half,
            }
        };
        // The p strip also needs its pSD and NWell overhangs to reach.
        let edge_activ  = clearance("Activ", activ_space)
            .max(psd_p_enclose - template.psd_overhang)
            .max(nwell_p_enclose - template.nwell_overhang);
        let edge_poly   = clearance("GatPoly", poly_space);
        let edge_metal1 = clearance("Metal1", metal1_space);
        let left_margin = (edge_activ + diffusion_reach)
            .max(edge_metal1 + metal1_width / 2)
            .max(edge_poly + pad / 2 - half_pitch);

        // Strip bands
        let n_bottom = (template.substrate_tie.y1 + activ_space).max(template.psd_tie.y1 + psd_ngate);
        let n_top_limit = (template.nwell.y0 - nwell_n_space).min(template.psd_nwell.y0 - psd_ngate);
        let p_top = (template.well_tie.y0 - activ_space).min(template.psd_nwell.y1 - psd_pgate);
        let p_bottom_limit = (template.nwell.y0 + nwell_p_enclose).max(template.psd_nwell.y0 + psd_pgate);

        // Metal1 rows, with the Via1 end caps along the row as in the tech
        // LEF's Via1_XY
        let via1_pad_x = via1 + 2 * via1_endcap;
        let via1_pad_y = via1 + 2 * via1_in_metal1;
        let rail_rule = rules.conditional_space_nm("M1.e")?;
        let (rail_space, rail_width) = (rail_rule.space_nm, rail_rule.width_nm);
        let rows = metal1_rows(template, metal1_width, metal1_space, via1_pad_y, (rail_space, rail_width), resolution)?;
        let row_pitch = rows[1] - rows[0];
        let row_limit = template.vdd_rail.y0 - rail_clearance(template.vdd_rail, metal1_width, metal1_space, via1_pad_y, rail_space, rail_width);

        // Metal2 ends reach far enough for a two-row jumper to meet M2.d.
        let area_length = (metal2_area * 1.0e6 / metal2_width as f64).ceil() as i64;
        let metal2_reach = round_up(
            (via1 / 2 + via1_endcap.max(metal2_endcap)).max((area_length - row_pitch + 1) / 2),
            resolution,
        );
        let landing_length = round_up(area_length, resolution);

        // A row piece ends past its last Via1 by the endcap.
        let metal2_end = round_up(via1 / 2 + via1_endcap.max(metal2_endcap), resolution);

        // Slot and row steps at which boxes of two Metal2 vertices, each as
        // wide as a row end and as tall as a column end, come within M2.b
        let mut metal2_conflicts = Vec::new();
        for slots in 0..4usize {
            for rows in 0..4usize {
                let dx = (slots as i64 * half_pitch - 2 * metal2_end).max(0) as f64;
                let dy = (rows as i64 * row_pitch - 2 * metal2_reach).max(0) as f64;
                if (slots, rows) != (0, 0) && (dx * dx + dy * dy).sqrt() < metal2_space as f64 {
                    metal2_conflicts.push((slots, rows));
                }
            }
        }
        if metal2_conflicts.iter().any(|(slots, rows)| *slots == 3 || *rows == 3) {
            bail!("M2.b of {metal2_space} nm reaches three slots or rows, past what the Metal2 model spaces");
        }
        let metal1_pair_area = ((row_pitch + metal1_width) * metal1_width) as f64 * 1.0e-6 >= metal1_area;

        // A one-gate break that falls short of Act.b widens its column.
        let shortfall = (activ_space - (2 * half_pitch - 2 * diffusion_reach)).max(0);
        let break_extra = round_up(shortfall, 2 * resolution);

        // A device too narrow for a contact takes a landing of a contact's
        // width at each diffusion column. Its gate column widens until the
        // landings clear its poly by Gat.d and the notch between them meets
        // Act.b.
        let poly_shortfall  = diffusion_reach + poly_to_activ + gate_length / 2 - half_pitch;
        let notch_shortfall = (activ_space + 1) / 2 + diffusion_reach - half_pitch;
        let narrow_extra    = 2 * round_up(poly_shortfall.max(notch_shortfall).max(0), resolution);

        Ok(Grid {
            resolution,
            height: template.height,
            site: template.site,
            gate_length,
            activ_width,
            contact,
            contact_space,
            contact_in_activ,
            contact_in_poly,
            contact_to_activ,
            contact_to_gate,
            activ_space,
            poly_space,
            poly_endcap,
            poly_to_activ,
            poly_area,
            metal1_width,
            metal1_space,
            metal1_endcap,
            metal1_area,
            via1,
            via1_space,
            via1_in_metal1,
            via1_endcap,
            metal2_width,
            metal2_space,
            via1_in_metal2,
            metal2_endcap,
            metal2_area,
            half_pitch,
            diffusion_reach,
            step_reach,
            pad,
            pad_clearance,
            left_margin,
            edge_activ,
            n_bottom,
            n_top_limit,
            p_top,
            p_bottom_limit,
            rows,
            row_limit,
            via1_pad_x,
            via1_pad_y,
            metal2_reach,
            metal2_end,
            metal2_conflicts,
            landing_length,
            row_pitch,
            metal1_pair_area,
            break_extra,
            narrow_extra,
            rail_space,
            template: template.clone(),
        })
    }

    // Rows at the pitch from a first row, up to the highest that clears
    // the VDD rail
    pub fn rows_from(&self, first: i64) -> Vec<i64> {
        (0..).map(|k| first + k * self.row_pitch).take_while(|y| *y <= self.row_limit).collect()
    }

    // Every first row from the lowest that clears the VSS rail through one
    // pitch is tried, with both strips moved for it. Row sets are ranked by
    // their rows, then by the rows clear of both strips' narrowest devices
    // for gate contacts, the lowest first row first on a tie. A row set on
    // which a strip holds no contact for its narrowest device drops out.
    pub fn for_devices(&self, n_devices: &[(&str, i64)], p_devices: &[(&str, i64)]) -> Result<Grid> {
        let narrowest_n = n_devices.iter().map(|(_, width)| self.landing_width(*width)).min();
        let narrowest_p = p_devices.iter().map(|(_, width)| self.landing_width(*width)).min();
        let mut best: Option<((usize, usize), Grid)> = None;
        let mut first_error = None;
        let lowest = self.rows[0];
        for first in (lowest..lowest + self.row_pitch).step_by(self.resolution as usize) {
            let mut grid = self.clone();
            grid.rows = self.rows_from(first);
            let placed = match grid.for_cell(n_devices, p_devices) {
                Ok(placed) => placed,
                Err(error) => {
                    first_error.get_or_insert(error);
                    continue;
                }
            };
            let low = placed.n_bottom + narrowest_n.unwrap_or(0) + self.pad_clearance;
            let high = placed.p_top - narrowest_p.unwrap_or(0) - self.pad_clearance;
            let free = placed.rows.iter().filter(|y| **y >= low && **y <= high).count();
            let rank = (placed.rows.len(), free);
            if best.as_ref().map_or(true, |(kept, _)| rank > *kept) {
                best = Some((rank, placed));
            }
        }
        match best {
            Some((_, placed)) => Ok(placed),
            None => Err(first_error.unwrap_or_else(|| anyhow!("no Metal1 row set fits"))),
        }
    }

    // Each strip moves from its outer position, the n strip up and the p
    // strip down, only as far as its narrowest device needs to hold a
    // contact on some row, which leaves the most rows free between them.
    pub fn for_cell(&self, n_devices: &[(&str, i64)], p_devices: &[(&str, i64)]) -> Result<Grid> {
        let mut grid = self.clone();
        let reach = self.diffusion_reach;
        if let Some(&(name, width)) = n_devices.iter().min_by_key(|(_, width)| *width) {
            let narrowest = self.landing_width(width);
            let widest = n_devices.iter().map(|(_, width)| self.landing_width(*width)).max().unwrap_or(narrowest);
            let bottom = self.rows.iter().find_map(|&row| {
                let bottom = self.n_bottom.max(row + reach - narrowest);
                (row - reach >= bottom && bottom + widest <= self.n_top_limit).then_some(bottom)
            });
            grid.n_bottom = bottom.ok_or_else(|| {
                anyhow!("device {name} is {width} nm wide, and no Metal1 row holds a contact inside it")
            })?;
        }
        if let Some(&(name, width)) = p_devices.iter().min_by_key(|(_, width)| *width) {
            let narrowest = self.landing_width(width);
            let widest = p_devices.iter().map(|(_, width)| self.landing_width(*width)).max().unwrap_or(narrowest);
            let top = self.rows.iter().rev().find_map(|&row| {
                let top = self.p_top.min(row - reach + narrowest);
                (row + reach <= top && top - widest >= self.p_bottom_limit).then_some(top)
            });
            grid.p_top = top.ok_or_else(|| {
                anyhow!("device {name} is {width} nm wide, and no Metal1 row holds a contact inside it")
            })?;
        }
        Ok(grid)
    }

    // ------------------------------------------------------------------
    // Columns
    // ------------------------------------------------------------------

    pub fn gate_slots(&self, sites: i64) -> usize {
        let span = sites * self.site - 2 * self.left_margin;
        if span < 0 {
            return 0;
        }
        (span / (2 * self.half_pitch)) as usize
    }

    pub fn slot_x(&self, slot: usize) -> i64 {
        self.left_margin + slot as i64 * self.half_pitch
    }

    // Extra width of a gate column that is a break, holds a narrow
    // device, or both
    pub fn column_extra(&self, gate: usize, breaks: &[usize], narrow: &[usize]) -> i64 {
        let mut extra = 0;
        if breaks.contains(&gate) {
            extra += self.break_extra;
        }
        if narrow.contains(&gate) {
            extra += self.narrow_extra;
        }
        extra
    }

    // Slot positions with each widened gate column. The gate slot sits in
    // the middle of the extra width.
    pub fn positions(&self, slots: usize, breaks: &[usize], narrow: &[usize]) -> Vec<i64> {
        let mut shift = 0;
        let mut positions = Vec::with_capacity(slots);
        for slot in 0..slots {
            let extra = if slot % 2 == 1 { self.column_extra(slot / 2, breaks, narrow) } else { 0 };
            positions.push(self.slot_x(slot) + shift + extra / 2);
            shift += extra;
        }
        positions
    }

    // Width left over in a cell of this many sites once its gate columns
    // are laid at the contacted pitch
    pub fn spare_width(&self, sites: i64) -> i64 {
        let gates = self.gate_slots(sites) as i64;
        (sites * self.site - 2 * self.left_margin - 2 * gates * self.half_pitch).max(0)
    }

    // A device narrower than a contact is drawn over a landing of a
    // contact's width, which counts as its diffusion in rows and clearances.
    pub fn landing_width(&self, width: i64) -> i64 {
        width.max(2 * self.diffusion_reach)
    }

    pub fn is_narrow(&self, width: i64) -> bool {
        width < 2 * self.diffusion_reach
    }

    // Gate columns widened for a device drawn over landings, from each
    // device's width and gate column
    pub fn narrow_columns(&self, devices: impl IntoIterator<Item = (i64, usize)>) -> Vec<usize> {
        let mut narrow: Vec<usize> =
            devices.into_iter().filter(|(width, _)| self.is_narrow(*width)).map(|(_, gate)| gate).collect();
        narrow.sort_unstable();
        narrow.dedup();
        narrow
    }

    pub fn lower_bound_sites(&self, gates: usize) -> i64 {
        let span = 2 * self.left_margin + 2 * gates as i64 * self.half_pitch;
        (span + self.site - 1) / self.site
    }

    // Metal2 tracks of the block router inside the cell
    pub fn tracks(&self, sites: i64) -> Vec<i64> {
        let pitch = self.template.metal2_pitch;
        let offset = self.template.metal2_offset;
        (0..)
            .map(|k| offset + k * pitch)
            .skip_while(|x| *x <= 0)
            .take_while(|x| *x < sites * self.site)
            .collect()
    }

    // Metal1 track heights of the block router where a Via1 pad clears
    // both rails
    pub fn track_heights(&self) -> Vec<i64> {
        let pitch = self.template.metal1_pitch;
        let offset = self.template.metal1_offset;
        let low = self.template.vss_rail.y1 + self.metal1_space + self.via1_pad_y / 2;
        let high = self.template.vdd_rail.y0 - self.metal1_space - self.via1_pad_y / 2;
        (0..)
            .map(|k| offset + k * pitch)
            .take_while(|y| *y <= high)
            .filter(|y| *y >= low)
            .collect()
    }

    // ------------------------------------------------------------------
    // Rows of one device
    // ------------------------------------------------------------------

    pub fn n_top(&self, width: i64) -> i64 {
        self.n_bottom + width
    }

    pub fn p_bottom(&self, width: i64) -> i64 {
        self.p_top - width
    }

    pub fn fits(&self, n: bool, width: i64) -> bool {
        width <= self.strip_width(n)
    }

    // Widest device the strip holds from its present bottom or top
    pub fn strip_width(&self, n: bool) -> i64 {
        if n {
            self.n_top_limit - self.n_bottom
        } else {
            self.p_top - self.p_bottom_limit
        }
    }

    // Rows that hold a diffusion contact inside a device of this width, or
    // inside its landing
    pub fn contact_rows(&self, n: bool, width: i64) -> Vec<usize> {
        let width = self.landing_width(width);
        let (low, high) = if n {
            (self.n_bottom, self.n_top(width))
        } else {
            (self.p_bottom(width), self.p_top)
        };
        self.rows
            .iter()
            .enumerate()
            .filter(|(_, y)| **y - self.diffusion_reach >= low && **y + self.diffusion_reach <= high)
            .map(|(row, _)| row)
            .collect()
    }

    // Rows within a reach of the inner edge of a device's diffusion, the
    // edge that faces the other strip. The reach itself counts only where
    // asked.
    fn rows_within(&self, n: bool, width: i64, reach: i64, inclusive: bool) -> Vec<usize> {
        self.rows
            .iter()
            .enumerate()
            .filter(|(_, y)| {
                let distance = if n { **y - self.n_top(width) } else { self.p_bottom(width) - **y };
                distance < reach || (inclusive && distance == reach)
            })
            .map(|(row, _)| row)
            .collect()
    }

    // Rows that the gate poly of a device covers with its end cap
    pub fn own_rows(&self, n: bool, width: i64) -> Vec<usize> {
        self.rows_within(n, width, self.poly_endcap, true)
    }

    // Rows where another net's poly would meet this gate's end cap
    pub fn capped_rows(&self, n: bool, width: i64) -> Vec<usize> {
        self.rows_within(n, width, self.poly_endcap + self.poly_space + self.gate_length / 2, false)
    }

    // Rows too near this device's diffusion or landing for other poly or a
    // gate contact
    pub fn guarded_rows(&self, n: bool, width: i64) -> Vec<usize> {
        self.rows_within(n, self.landing_width(width), self.pad_clearance, false)
    }
}
