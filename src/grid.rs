// ======================================================================
// grid.rs    generator grid derived from rules and template
// ======================================================================

use anyhow::{bail, Result};

use crate::rules::{Kind, RuleTable};
use crate::template::Template;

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
    pub via1_pad_x:       i64,
    pub via1_pad_y:       i64,
    pub metal2_reach:     i64,
    pub row_pitch:        i64,
    pub metal1_pair_area: bool,
    pub via1_rows_clear:  bool,
    pub pin_cap:          i64,
    pub pin_reach:        i64,
    pub pin_reach_wire:   i64,
    pub template:         Template,
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

impl Grid {
    pub fn new(rules: &RuleTable, template: &Template) -> Result<Grid> {
        let length = |name: &str, kind: Kind| rules.length_nm(name, kind);
        let resolution = rules.grid_nm;

        let gate_length      = length("Gat.a", Kind::Width)?;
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
        if 2 * half_pitch - 2 * diffusion_reach < activ_space {
            bail!("a one-gate diffusion break is narrower than Act.b");
        }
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

        // Metal1 rows clear both rails by M1.b and put the first row on a
        // contact of the n strip. The pitch also clears a Via1 pad from the
        // wires on the rows beside it.
        let via1_pad_x = via1 + 2 * via1_in_metal1;
        let via1_pad_y = via1 + 2 * via1_endcap;
        // Where the block router's Metal1 pitch is wide enough, the rows sit
        // on its tracks, so a pin of two rows holds two Via1 landings.
        let needed = round_up(
            (metal1_width + metal1_space).max(via1_pad_y / 2 + metal1_space + metal1_width / 2),
            resolution,
        );
        let lowest = (template.vss_rail.y1 + metal1_space + metal1_width / 2).max(n_bottom + diffusion_reach);
        let (row_pitch, first) = if template.metal1_pitch >= needed {
            let pitch = template.metal1_pitch;
            let steps = (lowest - template.metal1_offset + pitch - 1).div_euclid(pitch);
            (pitch, template.metal1_offset + steps * pitch)
        } else {
            (needed, round_up(lowest, resolution))
        };
        let last = template.vdd_rail.y0 - metal1_space - metal1_width / 2;
        let rows: Vec<i64> = (0..).map(|k| first + k * row_pitch).take_while(|y| *y <= last).collect();
        if rows.len() < 6 {
            bail!("only {} Metal1 rows fit between the rails", rows.len());
        }

        // Metal2 ends reach far enough for a two-row jumper to meet M2.d.
        let area_length = (metal2_area * 1.0e6 / metal2_width as f64).ceil() as i64;
        let metal2_reach = round_up(
            (via1 / 2 + via1_endcap.max(metal2_endcap)).max((area_length - row_pitch + 1) / 2),
            resolution,
        );
        let metal1_pair_area = ((row_pitch + metal1_width) * metal1_width) as f64 * 1.0e-6 >= metal1_area;
        let via1_rows_clear = row_pitch - via1_pad_y / 2 - metal1_width / 2 >= metal1_space;
        let pin_cap = if via1_rows_clear { via1_pad_y / 2 } else { metal1_width / 2 };

        let pin_reach_wire = 2 * half_pitch - metal1_width / 2 - metal1_space - via1_pad_x / 2;
        let pin_reach = pin_reach_wire.min(2 * half_pitch - via1_pad_x / 2 - metal1_space - via1_pad_x / 2);

        Ok(Grid {
            resolution,
            height: template.height,
            site: template.site,
            gate_length,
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
            via1_pad_x,
            via1_pad_y,
            metal2_reach,
            row_pitch,
            metal1_pair_area,
            via1_rows_clear,
            pin_cap,
            pin_reach,
            pin_reach_wire,
            template: template.clone(),
        })
    }

    // The n strip rises until its narrowest device holds a contact on the
    // first row, which leaves the most rows free above it.
    pub fn for_cell(&self, narrowest_n: i64) -> Grid {
        let mut grid = self.clone();
        grid.n_bottom = self.n_bottom.max(self.rows[0] + self.diffusion_reach - narrowest_n);
        grid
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

    // Metal1 track heights of the block router clear of both rails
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
        if n {
            self.n_top(width) <= self.n_top_limit
        } else {
            self.p_bottom(width) >= self.p_bottom_limit
        }
    }

    // Rows that hold a diffusion contact inside a device of this width
    pub fn contact_rows(&self, n: bool, width: i64) -> Vec<usize> {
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

    // Rows too near this device's diffusion for other poly or a gate contact
    pub fn guarded_rows(&self, n: bool, width: i64) -> Vec<usize> {
        self.rows_within(n, width, self.pad_clearance, false)
    }
}
