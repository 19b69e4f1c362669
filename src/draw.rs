// ======================================================================
// draw.rs    GDS and LEF from a solved plan
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::access::pin_rect;
pub use crate::geometry::Rect;
use crate::grid::{load_inputs, Grid};
use crate::plan::Plan;

// ----------------------------------------------------------------------
// Layers
// ----------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Metal1Pin,
    Via1,
    Metal2,
    PSD,
    NWell,
    Boundary,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ     => (1, 0),
            Layer::GatPoly   => (5, 0),
            Layer::Cont      => (6, 0),
            Layer::Metal1    => (8, 0),
            Layer::Metal1Pin => (8, 2),
            Layer::Via1      => (19, 0),
            Layer::Metal2    => (10, 0),
            Layer::PSD       => (14, 0),
            Layer::NWell     => (31, 0),
            Layer::Boundary  => (189, 4),
        }
    }
}

const LABEL: (i16, i16) = (8, 25);

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect:  Rect,
    pub net:   Option<String>,
}

#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name:   String,
    pub width:  i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<(String, i64, i64)>,
}

impl Layout {
    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }
}

// ----------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------

pub fn build(grid: &Grid, plan: &Plan) -> Result<Layout> {
    let n_devices: Vec<(&str, i64)> =
        plan.devices.iter().filter(|device| device.n).map(|device| (device.name.as_str(), device.width)).collect();
    let p_devices: Vec<(&str, i64)> =
        plan.devices.iter().filter(|device| !device.n).map(|device| (device.name.as_str(), device.width)).collect();
    let grid = &grid.for_devices(&n_devices, &p_devices).with_context(|| format!("{}: placing the strips", plan.cell))?;
    if plan.rows != grid.rows {
        bail!("{}: the plan's Metal1 rows differ from the rows of the rules and template", plan.cell);
    }
    let template = &grid.template;
    let width = plan.sites * grid.site;
    let height = template.height;
    let mut layout = Layout { name: plan.cell.clone(), width, height, ..Layout::default() };
    let positions = grid.positions(2 * plan.gates + 1, &plan.breaks, &plan.narrow_columns(grid));
    let x = |slot: usize| positions[slot];
    let y = |row: usize| grid.rows[row];
    let half_metal1 = grid.metal1_width / 2;

    // Wells, implant and ties
    let reach = template.nwell_overhang;
    layout.add(Layer::NWell, Rect::new(-reach, template.nwell.y0, width + reach, template.nwell.y1), None);
    let reach = template.psd_overhang;
    layout.add(Layer::PSD, Rect::new(-reach, template.psd_nwell.y0, width + reach, template.psd_nwell.y1), None);
    layout.add(Layer::PSD, Rect::new(-reach, template.psd_tie.y0, width + reach, template.psd_tie.y1), None);
    for (band, net) in [(template.substrate_tie, "VSS"), (template.well_tie, "VDD")] {
        layout.add(Layer::Activ, Rect::new(0, band.y0, width, band.y1), Some(net));
        let middle = (band.y0 + band.y1) / 2;
        let mut centre = template.tie_offset;
        while centre + template.tie_contact / 2 <= width {
            layout.add(Layer::Cont, Rect::around(centre, middle, template.tie_contact, template.tie_contact), Some(net));
            centre += template.tie_pitch;
        }
    }
    for (band, net) in [(template.vss_rail, "VSS"), (template.vdd_rail, "VDD")] {
        for layer in [Layer::Metal1, Layer::Metal1Pin] {
            layout.add(layer, Rect::new(0, band.y0, width, band.y1), Some(net));
        }
        layout.labels.push((net.to_string(), width / 2, (band.y0 + band.y1) / 2));
    }
    layout.add(Layer::Boundary, Rect::new(0, 0, width, height), None);

    // Devices
    let mut by_gate: BTreeMap<(bool, usize), &crate::plan::PlacedDevice> = BTreeMap::new();
    for device in &plan.devices {
        if by_gate.insert((device.n, device.gate), device).is_some() {
            bail!("{}: two devices on gate column {}", plan.cell, device.gate);
        }
    }
    for device in &plan.devices {
        let (bottom, top) = if device.n {
            (grid.n_bottom, grid.n_top(device.width))
        } else {
            (grid.p_bottom(device.width), grid.p_top)
        };
        let reach = |neighbour: Option<usize>| -> i64 {
            match neighbour.and_then(|gate| by_gate.get(&(device.n, gate))) {
                Some(other) if other.width < device.width => grid.step_reach,
                _ => grid.diffusion_reach,
            }
        };
        let left = x(2 * device.gate) - reach(device.gate.checked_sub(1));
        let right = x(2 * device.gate + 2) + reach(Some(device.gate + 1));
        layout.add(Layer::Activ, Rect::new(left, bottom, right, top), None);

        // Landings of a narrow device, one at each diffusion column
        if grid.is_narrow(device.width) {
            let landing = grid.landing_width(device.width);
            let (low, high) = if device.n { (bottom, bottom + landing) } else { (top - landing, top) };
            for slot in [2 * device.gate, 2 * device.gate + 2] {
                let reach = grid.diffusion_reach;
                layout.add(Layer::Activ, Rect::new(x(slot) - reach, low, x(slot) + reach, high), None);
            }
        }
        let centre = x(2 * device.gate + 1);
        layout.add(
            Layer::GatPoly,
            Rect::new(
                centre - device.length / 2,
                bottom - grid.poly_endcap,
                centre + device.length / 2,
                top + grid.poly_endcap,
            ),
            Some(&device.net),
        );
    }

    // Every contact gets an end cap across the column, because a contact
    // at a Metal1 corner may not lack enclosure on two adjacent sides.
    let capped = grid.contact + 2 * grid.metal1_endcap;
    for node in &plan.nodes {
        for &row in &node.contact_rows {
            layout.add(Layer::Cont, Rect::around(x(2 * node.index), y(row), grid.contact, grid.contact), Some(&node.net));
            layout.add(Layer::Metal1, Rect::around(x(2 * node.index), y(row), capped, grid.metal1_width), Some(&node.net));
        }
    }

    // Poly wiring and gate contacts
    let poly_net: BTreeMap<(usize, usize), &str> =
        plan.poly.iter().map(|vertex| ((vertex.column, vertex.row), vertex.net.as_str())).collect();
    // Squares on used vertices keep poly corners full width.
    for vertex in &plan.poly {
        let centre = x(2 * vertex.column + 1);
        layout.add(
            Layer::GatPoly,
            Rect::around(centre, y(vertex.row), grid.gate_length, grid.gate_length),
            Some(&vertex.net),
        );
    }
    for edge in &plan.poly_up {
        let net = poly_net.get(&(edge.column, edge.row)).copied();
        let centre = x(2 * edge.column + 1);
        layout.add(
            Layer::GatPoly,
            Rect::new(centre - grid.gate_length / 2, y(edge.row), centre + grid.gate_length / 2, y(edge.row + 1)),
            net,
        );
    }
    for edge in &plan.poly_right {
        let net = poly_net.get(&(edge.column, edge.row)).copied();
        let half = grid.gate_length / 2;
        layout.add(
            Layer::GatPoly,
            Rect::new(x(2 * edge.column + 1), y(edge.row) - half, x(2 * edge.column + 3), y(edge.row) + half),
            net,
        );
    }
    for contact in &plan.gate_contacts {
        let net = poly_net.get(&(contact.column, contact.row)).copied();
        let centre = x(2 * contact.column + 1);
        layout.add(Layer::GatPoly, Rect::around(centre, y(contact.row), grid.pad, grid.pad), net);
        layout.add(Layer::Cont, Rect::around(centre, y(contact.row), grid.contact, grid.contact), net);
        layout.add(Layer::Metal1, Rect::around(centre, y(contact.row), capped, grid.metal1_width), net);
    }

    // Metal1
    let metal1_net: BTreeMap<(usize, usize), &str> =
        plan.metal1.iter().map(|vertex| ((vertex.column, vertex.row), vertex.net.as_str())).collect();
    for vertex in &plan.metal1 {
        layout.add(
            Layer::Metal1,
            Rect::around(x(vertex.column), y(vertex.row), grid.metal1_width, grid.metal1_width),
            Some(&vertex.net),
        );
    }
    for edge in &plan.metal1_right {
        let net = metal1_net.get(&(edge.column, edge.row)).copied();
        layout.add(
            Layer::Metal1,
            Rect::new(x(edge.column), y(edge.row) - half_metal1, x(edge.column + 1), y(edge.row) + half_metal1),
            net,
        );
    }
    for edge in &plan.metal1_up {
        let net = metal1_net.get(&(edge.column, edge.row)).copied();
        layout.add(
            Layer::Metal1,
            Rect::new(x(edge.column) - half_metal1, y(edge.row), x(edge.column) + half_metal1, y(edge.row + 1)),
            net,
        );
    }
    let top = grid.rows.len() - 1;
    for &slot in &plan.vss_stubs {
        layout.add(
            Layer::Metal1,
            Rect::new(x(slot) - half_metal1, template.vss_rail.y1 - grid.metal1_width, x(slot) + half_metal1, y(0)),
            Some("VSS"),
        );
    }
    for &slot in &plan.vdd_stubs {
        layout.add(
            Layer::Metal1,
            Rect::new(x(slot) - half_metal1, y(top), x(slot) + half_metal1, template.vdd_rail.y0 + grid.metal1_width),
            Some("VDD"),
        );
    }

    // Via1 and Metal2
    let metal2_net: BTreeMap<(usize, usize), &str> =
        plan.metal2.iter().map(|vertex| ((vertex.column, vertex.row), vertex.net.as_str())).collect();
    for via in &plan.vias {
        let net = metal2_net.get(&(via.column, via.row)).copied();
        let centre = x(via.column);
        layout.add(Layer::Via1, Rect::around(centre, y(via.row), grid.via1, grid.via1), net);
        layout.add(Layer::Metal1, Rect::around(centre, y(via.row), grid.via1_pad_x, grid.via1_pad_y), net);
    }
    // A vertex on a column, or alone, ends the column past its Via1 by
    // the reach. A vertex on a row ends the row by the endcap, and draws no
    // column box where it has no column edge, which would leave notches
    // along the row.
    let on_column = |column: usize, row: usize| {
        plan.metal2_up.iter().any(|edge| edge.column == column && (edge.row == row || edge.row + 1 == row))
    };
    let on_row = |column: usize, row: usize| {
        plan.metal2_right.iter().any(|edge| edge.row == row && (edge.column == column || edge.column + 1 == column))
    };
    for vertex in &plan.metal2 {
        let centre = x(vertex.column);
        let (column, row) = (on_column(vertex.column, vertex.row), on_row(vertex.column, vertex.row));
        if column || !row {
            layout.add(
                Layer::Metal2,
                Rect::around(centre, y(vertex.row), grid.metal2_width, 2 * grid.metal2_reach),
                Some(&vertex.net),
            );
        }
        if row {
            layout.add(
                Layer::Metal2,
                Rect::around(centre, y(vertex.row), 2 * grid.metal2_end, grid.metal2_width),
                Some(&vertex.net),
            );
        }
    }
    for edge in &plan.metal2_right {
        let net = metal2_net.get(&(edge.column, edge.row)).copied();
        let half = grid.metal2_width / 2;
        layout.add(Layer::Metal2, Rect::new(x(edge.column), y(edge.row) - half, x(edge.column + 1), y(edge.row) + half), net);
    }
    for edge in &plan.metal2_up {
        let net = metal2_net.get(&(edge.column, edge.row)).copied();
        let centre = x(edge.column);
        layout.add(
            Layer::Metal2,
            Rect::new(centre - grid.metal2_width / 2, y(edge.row), centre + grid.metal2_width / 2, y(edge.row + 1)),
            net,
        );
    }

    // Each access point joins a Via1 pad on the router's track crossing to
    // its vertex. Pins take every Metal1 shape of their net, as the kit's
    // cells do.
    for pin in &plan.pins {
        for point in &pin.points {
            let rect = pin_rect(grid, point.x, point.y, x(point.slot), y(point.row));
            layout.add(Layer::Metal1, rect, Some(&pin.net));
        }
        let first = pin.points.first().with_context(|| format!("{}: pin {} has no access point", plan.cell, pin.net))?;
        layout.labels.push((pin.net.clone(), first.x, first.y));
    }
    // Inner net labels
    // Every net that drives a gate is labelled on its first diffusion
    // contact pad, so that a bench can probe it on the netlist that Magic
    // extracts from a patched layout, where no schematic names the nets.
    // A gate net that no device drives has no such pad and no label.
    for net in inner_gate_nets(plan) {
        let first = plan
            .nodes
            .iter()
            .filter(|node| node.net == net)
            .flat_map(|node| node.contact_rows.iter().map(move |&row| (2 * node.index, row)))
            .min();
        if let Some((slot, row)) = first {
            layout.labels.push((net, x(slot), y(row)));
        }
    }

    let pin_nets: Vec<String> = plan.pins.iter().map(|pin| pin.net.clone()).collect();
    let copies: Vec<Shape> = layout
        .shapes
        .iter()
        .filter(|shape| shape.layer == Layer::Metal1 && shape.net.as_ref().is_some_and(|net| pin_nets.contains(net)))
        .cloned()
        .collect();
    for shape in copies {
        layout.add(Layer::Metal1Pin, shape.rect, shape.net.as_deref());
    }
    for shape in &layout.shapes {
        if shape.layer == Layer::Metal1 && shape.net.is_none() {
            bail!("{}: a Metal1 shape at {:?} has no net", plan.cell, shape.rect);
        }
    }
    Ok(layout)
}

// Gate nets that are no port, in name order
pub fn inner_gate_nets(plan: &Plan) -> Vec<String> {
    let mut nets: Vec<String> =
        plan.devices.iter().map(|device| device.net.clone()).filter(|net| !plan.ports.contains(net)).collect();
    nets.sort();
    nets.dedup();
    nets
}

// ----------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------

// A fixed time stamp keeps two builds of the same plan byte-identical.
fn fixed_dates() -> GdsDateTimes {
    let stamp = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: stamp.clone(), accessed: stamp }
}

pub fn write_gds(layout: &Layout, path: &Path) -> Result<()> {
    let mut cell = GdsStruct::new(layout.name.clone());
    cell.dates = fixed_dates();
    let mut shapes = layout.shapes.clone();
    shapes.sort_by(|a, b| (a.layer, a.rect).cmp(&(b.layer, b.rect)));
    shapes.dedup_by(|a, b| a.layer == b.layer && a.rect == b.rect);
    for shape in &shapes {
        let (layer, datatype) = shape.layer.gds();
        let r = shape.rect;
        let points = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let xy = points
            .iter()
            .map(|(px, py)| Ok(GdsPoint::new(i32::try_from(*px)?, i32::try_from(*py)?)))
            .collect::<Result<Vec<_>>>()?;
        cell.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
    }
    for (text, px, py) in &layout.labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string:   text.clone(),
            layer:    LABEL.0,
            texttype: LABEL.1,
            xy:       GdsPoint::new(i32::try_from(*px)?, i32::try_from(*py)?),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(layout.name.clone());
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library.save(path).map_err(|error| anyhow!("writing {}: {error:?}", path.display()))
}

// ----------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------

fn decimal(nanometres: i64) -> Result<LefDecimal> {
    let text = format!("{}{}.{:03}", if nanometres < 0 { "-" } else { "" }, nanometres.abs() / 1000, nanometres.abs() % 1000);
    text.parse::<LefDecimal>().map_err(|error| anyhow!("decimal {text}: {error}"))
}

fn geometries(layer: &str, rects: &[Rect]) -> Result<LefLayerGeometries> {
    let mut shapes = Vec::new();
    for r in rects {
        shapes.push(LefGeometry::Shape(LefShape::Rect(
            LefPoint::new(decimal(r.x0)?, decimal(r.y0)?),
            LefPoint::new(decimal(r.x1)?, decimal(r.y1)?),
        )));
    }
    Ok(LefLayerGeometries { layer_name: layer.to_string(), geometries: shapes, ..Default::default() })
}

pub fn write_lef(layout: &Layout, plan: &Plan, path: &Path) -> Result<()> {
    let mut cell = LefMacro::new(layout.name.clone());
    cell.class = Some(LefMacroClass::Core { tp: None });
    cell.origin = Some(LefPoint::new(decimal(0)?, decimal(0)?));
    cell.size = Some((decimal(layout.width)?, decimal(layout.height)?));
    cell.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    cell.site = Some("CoreSite".to_string());

    let metal = |layer: Layer, net: Option<&str>| -> Vec<Rect> {
        let mut rects: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|shape| shape.layer == layer && shape.net.as_deref() == net)
            .map(|shape| shape.rect)
            .collect();
        rects.sort();
        rects.dedup();
        rects
    };
    for port in &plan.ports {
        let rects = metal(Layer::Metal1, Some(port));
        if rects.is_empty() {
            bail!("{}: port {port} has no Metal1", plan.cell);
        }
        let (direction, usage) = match port.as_str() {
            "VDD" => (LefPinDirection::Inout, LefPinUse::Power),
            "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
            "Q" => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            "CLK" => (LefPinDirection::Input, LefPinUse::Clock),
            _ => (LefPinDirection::Input, LefPinUse::Signal),
        };
        let mut pin = LefPin { name: port.clone(), ..Default::default() };
        pin.direction = Some(direction);
        pin.use_ = Some(usage);
        pin.ports = vec![LefPort { layers: vec![geometries("Metal1", &rects)?], ..Default::default() }];
        cell.pins.push(pin);
    }

    let mut blocked: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(|shape| shape.layer == Layer::Metal1 && !shape.net.as_ref().is_some_and(|net| plan.ports.contains(net)))
        .map(|shape| shape.rect)
        .collect();
    blocked.sort();
    blocked.dedup();
    if !blocked.is_empty() {
        cell.obs.push(geometries("Metal1", &blocked)?);
    }
    let mut upper: Vec<Rect> =
        layout.shapes.iter().filter(|shape| shape.layer == Layer::Metal2).map(|shape| shape.rect).collect();
    upper.sort();
    upper.dedup();
    if !upper.is_empty() {
        cell.obs.push(geometries("Metal2", &upper)?);
    }

    let mut library = LefLibrary::new();
    library.version = Some("5.8".parse::<LefDecimal>().map_err(|error| anyhow!("{error}"))?);
    library.macros.push(cell);
    let text = library.to_string().map_err(|error| anyhow!("writing LEF: {error:?}"))?;
    let text = repair_macro_line(&text, &layout.name)?;
    let header = format!(
        "# Generated by emitcells draw from build/plan/{}.toml, build/rules.toml and build/template.toml.\n",
        plan.cell
    );
    std::fs::write(path, header + &text).with_context(|| format!("writing {}", path.display()))
}

// lef21 3.0.0-pre.2 writes `MACRO name ;`, and OpenROAD's LEF parser
// refuses the semicolon, so it is taken off here. A crate that writes the
// line some other way stops the draw rather than pass unrepaired.
pub fn repair_macro_line(text: &str, name: &str) -> Result<String> {
    let written = format!("MACRO {name} ;");
    let wanted = format!("MACRO {name}");
    let found = text.lines().filter(|line| line.trim() == written).count();
    if found != 1 {
        bail!("{name}: expected one line {written:?} from lef21, found {found}");
    }
    let mut repaired = String::with_capacity(text.len());
    for line in text.lines() {
        repaired += if line.trim() == written { &wanted } else { line };
        repaired.push('\n');
    }
    Ok(repaired)
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

pub fn main(cells: &[String], plan_folder: &str, gds_folder: &str, lef_folder: &str) -> Result<()> {
    if cells.is_empty() {
        bail!("draw needs at least one cell name");
    }
    let grid = load_inputs(Path::new("build"))?;
    std::fs::create_dir_all(gds_folder)?;
    std::fs::create_dir_all(lef_folder)?;
    for name in cells {
        let plan_file = Path::new(plan_folder).join(format!("{name}.toml"));
        let record = Path::new(plan_folder).join(format!("{name}.unroutable"));
        if !plan_file.exists() && record.exists() {
            for stale in [Path::new(gds_folder).join(format!("{name}.gds")), Path::new(lef_folder).join(format!("{name}.lef"))] {
                if stale.exists() {
                    std::fs::remove_file(&stale).with_context(|| format!("removing {}", stale.display()))?;
                }
            }
            println!("{name}: no layout, the solver's record is {}", record.display());
            continue;
        }
        let plan = Plan::read(&plan_file)?;
        let layout = build(&grid, &plan)?;
        write_gds(&layout, &Path::new(gds_folder).join(format!("{name}.gds")))?;
        write_lef(&layout, &plan, &Path::new(lef_folder).join(format!("{name}.lef")))?;
        println!("{name}: {} x {} nm, {} shapes", layout.width, layout.height, layout.shapes.len());
    }
    Ok(())
}
