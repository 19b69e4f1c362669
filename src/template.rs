// ======================================================================
// template.rs    cell edge template measured from kit cells
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStruct};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

// Lengths are whole nanometres in cell coordinates.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Band {
    pub y0: i64,
    pub y1: i64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Template {
    pub height:         i64,
    pub site:           i64,
    pub vss_rail:       Band,
    pub vdd_rail:       Band,
    pub nwell:          Band,
    pub nwell_overhang: i64,
    pub psd_nwell:      Band,
    pub psd_overhang:   i64,
    pub psd_tie:        Band,
    pub substrate_tie:  Band,
    pub well_tie:       Band,
    pub tie_contact:    i64,
    pub tie_pitch:      i64,
    pub tie_offset:     i64,
    pub metal1_pitch:   i64,
    pub metal1_offset:  i64,
    pub metal2_pitch:   i64,
    pub metal2_offset:  i64,
    pub clearance:      BTreeMap<String, i64>,
}

// The kit cells whose side edges every generated cell must match.
pub const KIT_CELLS: [&str; 3] = ["sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_dfrbpq_1"];

impl Template {
    pub fn from_kit(pdk_root: &Path, kit: &str) -> Result<Template> {
        let kit_folder = pdk_root.join(kit);
        if !kit_folder.is_dir() {
            bail!("kit {kit} is not installed under {}", pdk_root.display());
        }
        let library_folder = kit_folder.join("libs.ref").join("sg13g2_stdcell");

        let gds = library_folder.join("gds").join("sg13g2_stdcell.gds");
        let library = GdsLibrary::open(&gds).map_err(|error| anyhow!("reading {}: {error}", gds.display()))?;
        let measurement = measure(&library, &KIT_CELLS).with_context(|| format!("measuring {}", gds.display()))?;

        let lef = library_folder.join("lef");
        let pitches = Pitches::read(&lef.join("sg13g2_stdcell.lef"), &lef.join("sg13g2_tech.lef"))?;
        Template::from_parts(measurement, pitches)
    }

    pub fn from_parts(measurement: Measurement, pitches: Pitches) -> Result<Template> {
        for (what, value) in [
            ("CoreSite width",  pitches.site),
            ("CoreSite height", pitches.site_height),
            ("Metal1 PITCH",    pitches.metal1_pitch),
            ("Metal2 PITCH",    pitches.metal2_pitch),
        ] {
            if value <= 0 {
                bail!("{what} is {value} nm, where a positive length is expected");
            }
        }
        if pitches.site_height != measurement.height {
            bail!(
                "CoreSite is {} nm high but the cells are {} nm high",
                pitches.site_height,
                measurement.height
            );
        }
        for (cell, width) in &measurement.widths {
            if width % pitches.site != 0 {
                bail!("{cell} is {width} nm wide, not a whole number of {} nm sites", pitches.site);
            }
        }
        if measurement.height % pitches.metal1_pitch != 0 {
            bail!(
                "cell height {} nm is not a whole number of {} nm Metal1 pitches",
                measurement.height,
                pitches.metal1_pitch
            );
        }

        Ok(Template {
            height:         measurement.height,
            site:           pitches.site,
            vss_rail:       measurement.vss_rail,
            vdd_rail:       measurement.vdd_rail,
            nwell:          measurement.nwell,
            nwell_overhang: measurement.nwell_overhang,
            psd_nwell:      measurement.psd_nwell,
            psd_overhang:   measurement.psd_overhang,
            psd_tie:        measurement.psd_tie,
            substrate_tie:  measurement.substrate_tie,
            well_tie:       measurement.well_tie,
            tie_contact:    measurement.tie_contact,
            tie_pitch:      measurement.tie_pitch,
            tie_offset:     measurement.tie_offset,
            metal1_pitch:   pitches.metal1_pitch,
            metal1_offset:  pitches.metal1_offset,
            metal2_pitch:   pitches.metal2_pitch,
            metal2_offset:  pitches.metal2_offset,
            clearance:      measurement.clearance,
        })
    }

    // Serialising plain integers and a string map cannot fail, so a
    // failure here is a bug and must not write an empty template.
    pub fn to_toml(&self) -> String {
        let mut text = toml::to_string(self).expect("template serialises to TOML");
        if !text.ends_with('\n') {
            text.push('\n');
        }
        text
    }

    pub fn from_toml(text: &str) -> Result<Template> {
        Ok(toml::from_str(text)?)
    }
}

// ----------------------------------------------------------------------
// Kit layers
// ----------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Layer {
    pub name:     &'static str,
    pub number:   i16,
    pub datatype: i16,
}

pub const ACTIV:       Layer = Layer { name: "Activ",      number: 1,   datatype: 0 };
pub const GATPOLY:     Layer = Layer { name: "GatPoly",    number: 5,   datatype: 0 };
pub const CONT:        Layer = Layer { name: "Cont",       number: 6,   datatype: 0 };
pub const METAL1:      Layer = Layer { name: "Metal1",     number: 8,   datatype: 0 };
pub const METAL2:      Layer = Layer { name: "Metal2",     number: 10,  datatype: 0 };
pub const PSD:         Layer = Layer { name: "pSD",        number: 14,  datatype: 0 };
pub const NWELL:       Layer = Layer { name: "NWell",      number: 31,  datatype: 0 };
pub const PRBOUNDARY:  Layer = Layer { name: "prBoundary", number: 189, datatype: 4 };

// Layers whose profile along the side edges must agree.
pub const EDGE_LAYERS: [Layer; 7] = [ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, NWELL];

// Layers whose inner shapes set the clearance to the side edges.
pub const CLEARANCE_LAYERS: [Layer; 5] = [ACTIV, GATPOLY, CONT, METAL1, METAL2];

// ----------------------------------------------------------------------
// Cell shapes
// ----------------------------------------------------------------------

type Point = (i64, i64);

// One drawn element, a boundary or the rectangles of a path.
#[derive(Clone, Debug)]
struct Shape {
    polygons: Vec<Vec<Point>>,
}

impl Shape {
    fn points(&self) -> impl Iterator<Item = &Point> {
        self.polygons.iter().flatten()
    }

    fn left(&self) -> i64 {
        self.points().map(|point| point.0).min().unwrap_or(0)
    }

    fn right(&self) -> i64 {
        self.points().map(|point| point.0).max().unwrap_or(0)
    }

    // Corners of a plain rectangle, or None for any other outline.
    fn rectangle(&self) -> Option<(i64, i64, i64, i64)> {
        let [polygon] = self.polygons.as_slice() else { return None };
        let x0 = polygon.iter().map(|point| point.0).min()?;
        let x1 = polygon.iter().map(|point| point.0).max()?;
        let y0 = polygon.iter().map(|point| point.1).min()?;
        let y1 = polygon.iter().map(|point| point.1).max()?;
        let corners = polygon.iter().all(|&(x, y)| (x == x0 || x == x1) && (y == y0 || y == y1));
        (polygon.len() == 4 && corners && x0 < x1 && y0 < y1).then_some((x0, y0, x1, y1))
    }
}

struct Cell {
    name:   String,
    width:  i64,
    height: i64,
    shapes: BTreeMap<&'static str, Vec<Shape>>,
}

impl Cell {
    fn shapes(&self, layer: Layer) -> &[Shape] {
        self.shapes.get(layer.name).map(Vec::as_slice).unwrap_or(&[])
    }
}

fn point(point: &GdsPoint) -> Point {
    (i64::from(point.x), i64::from(point.y))
}

fn polygon(points: &[GdsPoint]) -> Result<Vec<Point>> {
    let mut polygon: Vec<Point> = points.iter().map(point).collect();
    if polygon.len() > 1 && polygon.first() == polygon.last() {
        polygon.pop();
    }
    if polygon.len() < 4 {
        bail!("outline with {} corners is not a closed area", polygon.len());
    }
    for (index, &(x, y)) in polygon.iter().enumerate() {
        let (next_x, next_y) = polygon[(index + 1) % polygon.len()];
        if x != next_x && y != next_y {
            bail!("edge from ({x}, {y}) to ({next_x}, {next_y}) is neither horizontal nor vertical");
        }
    }
    Ok(polygon)
}

// Paths become one rectangle per segment. Inner corners are extended by
// half the width so that the rectangles of a bend overlap.
fn path_rectangles(path: &GdsPath) -> Result<Vec<Vec<Point>>> {
    let width = i64::from(path.width.unwrap_or(0)).abs();
    if width == 0 || width % 2 != 0 {
        bail!("path width {width} does not give whole-nanometre sides");
    }
    let half = width / 2;
    let (begin, end) = match path.path_type.unwrap_or(0) {
        0 => (0, 0),
        2 => (half, half),
        4 => (i64::from(path.begin_extn.unwrap_or(0)), i64::from(path.end_extn.unwrap_or(0))),
        other => bail!("path type {other} is not read"),
    };

    let points: Vec<Point> = path.xy.iter().map(point).collect();
    let last = points.len().saturating_sub(2);
    let mut rectangles = Vec::new();
    for (index, pair) in points.windows(2).enumerate() {
        let ((xa, ya), (xb, yb)) = (pair[0], pair[1]);
        if xa != xb && ya != yb {
            bail!("path segment from ({xa}, {ya}) to ({xb}, {yb}) is neither horizontal nor vertical");
        }
        if (xa, ya) == (xb, yb) {
            continue;
        }
        let start = if index == 0 { begin } else { half };
        let finish = if index == last { end } else { half };

        // Extend along the segment's own direction
        let (dx, dy) = ((xb - xa).signum(), (yb - ya).signum());
        let (xa, ya) = (xa - dx * start, ya - dy * start);
        let (xb, yb) = (xb + dx * finish, yb + dy * finish);
        let (x0, x1) = (xa.min(xb) - half * dy.abs(), xa.max(xb) + half * dy.abs());
        let (y0, y1) = (ya.min(yb) - half * dx.abs(), ya.max(yb) + half * dx.abs());
        rectangles.push(vec![(x0, y0), (x1, y0), (x1, y1), (x0, y1)]);
    }
    if rectangles.is_empty() {
        bail!("path has no length");
    }
    Ok(rectangles)
}

enum Outline<'a> {
    Points(&'a [GdsPoint]),
    Path(&'a GdsPath),
}

fn read_cell(library: &GdsLibrary, name: &str) -> Result<Cell> {
    let found: Vec<&GdsStruct> = library.structs.iter().filter(|structure| structure.name == name).collect();
    let structure = match found.as_slice() {
        [structure] => *structure,
        [] => bail!("library {} has no cell {name}", library.name),
        _ => bail!("library {} holds cell {name} {} times", library.name, found.len()),
    };

    let mut shapes: BTreeMap<&'static str, Vec<Shape>> = BTreeMap::new();
    let mut boundaries = Vec::new();
    for element in &structure.elems {
        let (layer, datatype, outline) = match element {
            GdsElement::GdsBoundary(boundary) => (boundary.layer, boundary.datatype, Outline::Points(&boundary.xy)),
            GdsElement::GdsBox(gds_box) => (gds_box.layer, gds_box.boxtype, Outline::Points(&gds_box.xy[..])),
            GdsElement::GdsPath(path) => (path.layer, path.datatype, Outline::Path(path)),
            GdsElement::GdsStructRef(reference) => {
                bail!("{name} places cell {}, and only flat cells are measured", reference.name)
            }
            GdsElement::GdsArrayRef(reference) => {
                bail!("{name} places an array of cell {}, and only flat cells are measured", reference.name)
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => continue,
        };
        let Some(layer) = EDGE_LAYERS
            .iter()
            .chain([&PRBOUNDARY])
            .find(|known| known.number == layer && known.datatype == datatype)
        else {
            continue;
        };

        let polygons = match outline {
            Outline::Points(points) => polygon(points).map(|polygon| vec![polygon]),
            Outline::Path(path) => path_rectangles(path),
        }
        .with_context(|| format!("{name} {}", layer.name))?;
        let shape = Shape { polygons };
        if *layer == PRBOUNDARY {
            boundaries.push(shape);
        } else {
            shapes.entry(layer.name).or_default().push(shape);
        }
    }

    let (width, height) = match boundaries.as_slice() {
        [boundary] => match boundary.rectangle() {
            Some((0, 0, x1, y1)) => (x1, y1),
            Some((x0, y0, _, _)) => bail!("{name} prBoundary starts at ({x0}, {y0}), not at the origin"),
            None => bail!("{name} prBoundary is not a rectangle"),
        },
        [] => bail!("{name} has no prBoundary (189/4)"),
        _ => bail!("{name} has {} prBoundary shapes", boundaries.len()),
    };
    Ok(Cell { name: name.to_string(), width, height, shapes })
}

// ----------------------------------------------------------------------
// Edge profiles
// ----------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Left,
    Right,
}

impl std::fmt::Display for Side {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        formatter.write_str(match self {
            Side::Left => "left",
            Side::Right => "right",
        })
    }
}

// What one layer shows at one side edge. The bands are those just inside
// the edge, and the overhang is how far they carry on unchanged past it.
#[derive(Clone, Debug, PartialEq, Eq)]
struct Edge {
    bands:    Vec<Band>,
    overhang: i64,
}

impl std::fmt::Display for Edge {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        formatter.write_str(&bands(&self.bands))?;
        if self.overhang != 0 {
            write!(formatter, " reaching {} nm past the edge", self.overhang)?;
        }
        Ok(())
    }
}

fn bands(found: &[Band]) -> String {
    if found.is_empty() {
        return "nothing".to_string();
    }
    let spans: Vec<String> = found.iter().map(|band| format!("{}..{}", band.y0, band.y1)).collect();
    format!("y = {}", spans.join(", "))
}

fn crosses(band: Band, y: i64) -> bool {
    band.y0 < y && y < band.y1
}

// Coordinates are doubled so that the cut can sit half a nanometre off
// the grid, where it never meets a vertical side of a shape.
fn section(shapes: &[Shape], doubled_x: i64) -> Vec<Band> {
    let mut found = Vec::new();
    for polygon in shapes.iter().flat_map(|shape| &shape.polygons) {
        let mut crossings: Vec<i64> = (0..polygon.len())
            .map(|index| (polygon[index], polygon[(index + 1) % polygon.len()]))
            .filter(|((xa, ya), (xb, yb))| {
                ya == yb && 2 * xa.min(xb) < doubled_x && doubled_x < 2 * xa.max(xb)
            })
            .map(|((_, y), _)| y)
            .collect();
        crossings.sort_unstable();
        for pair in crossings.chunks_exact(2) {
            if pair[0] < pair[1] {
                found.push(Band { y0: pair[0], y1: pair[1] });
            }
        }
    }

    // Merge touching bands
    found.sort_by_key(|band| (band.y0, band.y1));
    let mut merged: Vec<Band> = Vec::new();
    for band in found {
        match merged.last_mut() {
            Some(last) if band.y0 <= last.y1 => last.y1 = last.y1.max(band.y1),
            _ => merged.push(band),
        }
    }
    merged
}

fn edge(cell: &Cell, layer: Layer, side: Side) -> Result<Edge> {
    let shapes = cell.shapes(layer);
    let (at, outward) = match side {
        Side::Left => (0, -1),
        Side::Right => (cell.width, 1),
    };
    let inside = section(shapes, 2 * at - outward);

    // Walk outward one slab at a time
    let mut stops: Vec<i64> = shapes
        .iter()
        .flat_map(Shape::points)
        .map(|point| point.0)
        .filter(|x| (x - at) * outward > 0)
        .collect();
    stops.sort_by_key(|x| (x - at).abs());
    stops.dedup();
    let mut reach = at;
    for stop in stops {
        let beyond = section(shapes, 2 * reach + outward);
        if beyond.is_empty() {
            break;
        }
        if beyond != inside {
            bail!(
                "{} {} covers {} past x = {} but {} at its {side} edge",
                cell.name,
                layer.name,
                bands(&beyond),
                reach,
                bands(&inside)
            );
        }
        reach = stop;
    }
    Ok(Edge { bands: inside, overhang: (reach - at).abs() })
}

// ----------------------------------------------------------------------
// Measurement
// ----------------------------------------------------------------------

// Everything the template takes from cell layout, with the width of
// each measured cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Measurement {
    pub height:         i64,
    pub vss_rail:       Band,
    pub vdd_rail:       Band,
    pub nwell:          Band,
    pub nwell_overhang: i64,
    pub psd_nwell:      Band,
    pub psd_overhang:   i64,
    pub psd_tie:        Band,
    pub substrate_tie:  Band,
    pub well_tie:       Band,
    pub tie_contact:    i64,
    pub tie_pitch:      i64,
    pub tie_offset:     i64,
    pub clearance:      BTreeMap<String, i64>,
    pub widths:         BTreeMap<String, i64>,
}

pub fn measure(library: &GdsLibrary, cells: &[&str]) -> Result<Measurement> {
    let unit = library.units.db_unit();
    if (unit - 1e-9).abs() > 1e-15 {
        bail!("library {} has a database unit of {unit:e} m, not 1 nm", library.name);
    }
    let cells = cells.iter().map(|name| read_cell(library, name)).collect::<Result<Vec<Cell>>>()?;
    let Some(first) = cells.first() else { bail!("no cell given to measure") };

    // Height
    for cell in &cells {
        if cell.height != first.height {
            bail!("{} is {} nm high, against {} nm for {}", cell.name, cell.height, first.height, first.name);
        }
    }
    let height = first.height;

    // Side edges
    let mut reference: BTreeMap<&str, Edge> = BTreeMap::new();
    for cell in &cells {
        for layer in EDGE_LAYERS {
            let left = edge(cell, layer, Side::Left)?;
            let right = edge(cell, layer, Side::Right)?;
            if left != right {
                bail!(
                    "{} {} differs between its side edges, {left} at the left and {right} at the right",
                    cell.name,
                    layer.name
                );
            }
            match reference.get(layer.name) {
                Some(expected) if *expected != left => bail!(
                    "{} {} edge is {left}, against {expected} in {}",
                    cell.name,
                    layer.name,
                    first.name
                ),
                Some(_) => {}
                None => {
                    reference.insert(layer.name, left);
                }
            }
        }
    }

    // Layers with no band field
    for layer in [GATPOLY, CONT, METAL2] {
        let found = &reference[layer.name].bands;
        if !found.is_empty() {
            bail!("{} reaches the side edges at {}, which the template has no field for", layer.name, bands(found));
        }
    }
    for layer in [ACTIV, METAL1] {
        let overhang = reference[layer.name].overhang;
        if overhang != 0 {
            bail!("{} passes the side edges by {overhang} nm, which the template has no field for", layer.name);
        }
    }

    // Rails and ties
    let (vss_rail, vdd_rail) = rails(METAL1, &reference[METAL1.name].bands, height)?;
    let (substrate_tie, well_tie) = rails(ACTIV, &reference[ACTIV.name].bands, height)?;

    // Wells
    let nwell_edge = &reference[NWELL.name];
    let nwell = match nwell_edge.bands.as_slice() {
        [band] => *band,
        other => bail!("NWell covers {} at the side edges, where one band is expected", bands(other)),
    };
    let psd_edge = &reference[PSD.name];
    let (psd_tie, psd_nwell) = match psd_edge.bands.as_slice() {
        [tie, well] if crosses(*tie, 0) => (*tie, *well),
        other => bail!(
            "pSD covers {} at the side edges, where one band across the bottom edge and one in the NWell are expected",
            bands(other)
        ),
    };
    if psd_nwell.y0 < nwell.y0 || psd_nwell.y1 > nwell.y1 {
        bail!("pSD band {} leaves the NWell band {}", bands(&[psd_nwell]), bands(&[nwell]));
    }

    let (tie_contact, tie_pitch, tie_offset) = tie_contacts(&cells, substrate_tie, well_tie)?;

    Ok(Measurement {
        height,
        vss_rail,
        vdd_rail,
        nwell,
        nwell_overhang: nwell_edge.overhang,
        psd_nwell,
        psd_overhang: psd_edge.overhang,
        psd_tie,
        substrate_tie,
        well_tie,
        tie_contact,
        tie_pitch,
        tie_offset,
        clearance: clearance(&cells),
        widths: cells.iter().map(|cell| (cell.name.clone(), cell.width)).collect(),
    })
}

fn rails(layer: Layer, found: &[Band], height: i64) -> Result<(Band, Band)> {
    match found {
        [bottom, top] if crosses(*bottom, 0) && crosses(*top, height) => Ok((*bottom, *top)),
        other => bail!(
            "{} covers {} at the side edges, where one band across each of the bottom and top edges is expected",
            layer.name,
            bands(other)
        ),
    }
}

// Keeps the first value seen and where it was seen, and returns that
// pair when a later value differs from it.
fn differs(kept: &mut Option<(i64, String)>, value: i64, place: &str) -> Option<(i64, String)> {
    match kept {
        Some((expected, source)) if *expected != value => Some((*expected, source.clone())),
        Some(_) => None,
        None => {
            *kept = Some((value, place.to_string()));
            None
        }
    }
}

// Contacts on the ties give one square size, one x pitch and the x
// centre of the first contact, the same in every cell and on both ties.
fn tie_contacts(cells: &[Cell], substrate_tie: Band, well_tie: Band) -> Result<(i64, i64, i64)> {
    let mut size = None;
    let mut pitch = None;
    let mut offset = None;
    for cell in cells {
        for (rail, tie) in [("VSS", substrate_tie), ("VDD", well_tie)] {
            let place = format!("the {rail} tie of {}", cell.name);
            let mut boxes = Vec::new();
            for shape in cell.shapes(CONT) {
                if !shape.points().all(|point| tie.y0 <= point.1 && point.1 <= tie.y1) {
                    continue;
                }
                match shape.rectangle() {
                    Some(rectangle) => boxes.push(rectangle),
                    None => bail!("{} has a Cont on the {rail} tie that is not a rectangle", cell.name),
                }
            }
            boxes.sort_unstable();
            boxes.dedup();
            if boxes.is_empty() {
                bail!("{} has no Cont on the {rail} tie", cell.name);
            }

            let mut centres = Vec::new();
            for (x0, y0, x1, y1) in boxes {
                let (width, height) = (x1 - x0, y1 - y0);
                if width != height {
                    bail!("Cont on {place} is {width} by {height} nm, where a square is expected");
                }
                if let Some((expected, source)) = differs(&mut size, width, &place) {
                    bail!("Cont on {place} is {width} nm wide, against {expected} nm on {source}");
                }
                if (x0 + x1) % 2 != 0 {
                    bail!("Cont on {place} at x = {x0}..{x1} is centred off the nanometre grid");
                }
                centres.push((x0 + x1) / 2);
            }
            centres.sort_unstable();
            if let Some(pair) = centres.windows(2).find(|pair| pair[0] == pair[1]) {
                bail!("{} has two Cont centred at x = {} on the {rail} tie", cell.name, pair[0]);
            }

            if let Some((expected, source)) = differs(&mut offset, centres[0], &place) {
                bail!(
                    "first Cont on {place} is centred at x = {} nm, against {expected} nm on {source}",
                    centres[0]
                );
            }
            for pair in centres.windows(2) {
                let spacing = pair[1] - pair[0];
                if let Some((expected, source)) = differs(&mut pitch, spacing, &place) {
                    bail!("Cont on {place} lie {spacing} nm apart at x = {}, against {expected} nm on {source}", pair[0]);
                }
            }
        }
    }

    let (Some((size, _)), Some((offset, _))) = (size, offset) else { bail!("no cell given to measure") };
    let Some((pitch, _)) = pitch else {
        bail!("no measured cell has two Cont on one tie, so the tie pitch is not measured")
    };
    Ok((size, pitch, offset))
}

// A layer with no inner shape in any measured cell gets no entry.
fn clearance(cells: &[Cell]) -> BTreeMap<String, i64> {
    let mut least = BTreeMap::new();
    for layer in CLEARANCE_LAYERS {
        let distances = cells.iter().flat_map(|cell| {
            cell.shapes(layer).iter().flat_map(move |shape| {
                let (left, right) = (shape.left(), shape.right());
                [(left > 0).then_some(left), (right < cell.width).then_some(cell.width - right)]
            })
        });
        if let Some(distance) = distances.flatten().min() {
            least.insert(layer.name.to_string(), distance);
        }
    }
    least
}

// ----------------------------------------------------------------------
// LEF statements
// ----------------------------------------------------------------------

// The kit's LEF files use statements that lef21 does not parse, so the
// few values needed are read from the text here.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pitches {
    pub site:          i64,
    pub site_height:   i64,
    pub metal1_pitch:  i64,
    pub metal1_offset: i64,
    pub metal2_pitch:  i64,
    pub metal2_offset: i64,
}

impl Pitches {
    pub fn read(stdcell_lef: &Path, tech_lef: &Path) -> Result<Pitches> {
        let read = |path: &Path| std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()));

        let stdcell_text = read(stdcell_lef)?;
        let (site, site_height) =
            lef_site_size(&stdcell_text, "CoreSite").with_context(|| format!("reading {}", stdcell_lef.display()))?;

        let tech_text = read(tech_lef)?;
        let value = |layer: &str, key: &str| {
            lef_layer_value(&tech_text, layer, key).with_context(|| format!("reading {}", tech_lef.display()))
        };
        Ok(Pitches {
            site,
            site_height,
            metal1_pitch:  value("Metal1", "PITCH")?,
            metal1_offset: value("Metal1", "OFFSET")?,
            metal2_pitch:  value("Metal2", "PITCH")?,
            metal2_offset: value("Metal2", "OFFSET")?,
        })
    }
}

fn lef_words(line: &str) -> Vec<String> {
    let mut words = Vec::new();
    let mut word = String::new();
    let mut quoted = false;
    for character in line.chars() {
        match character {
            '"' => {
                quoted = !quoted;
                word.push(character);
            }
            _ if quoted => word.push(character),
            '#' => break,
            ';' => {
                words.extend((!word.is_empty()).then(|| std::mem::take(&mut word)));
                words.push(";".to_string());
            }
            _ if character.is_whitespace() => {
                words.extend((!word.is_empty()).then(|| std::mem::take(&mut word)));
            }
            _ => word.push(character),
        }
    }
    words.extend((!word.is_empty()).then_some(word));
    words
}

// Statements of the one block `kind name ... END name`, each without its
// closing semicolon.
fn lef_block(text: &str, kind: &str, name: &str) -> Result<Vec<Vec<String>>> {
    let lines: Vec<Vec<String>> = text.lines().map(lef_words).collect();
    let is_line = |line: &Vec<String>, first: &str| line.len() == 2 && line[0] == first && line[1] == name;

    let starts: Vec<usize> = (0..lines.len()).filter(|&index| is_line(&lines[index], kind)).collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => bail!("no {kind} {name}"),
        _ => bail!("{kind} {name} appears {} times", starts.len()),
    };
    let end = lines[start + 1..]
        .iter()
        .position(|line| is_line(line, "END"))
        .map(|offset| start + 1 + offset)
        .ok_or_else(|| anyhow!("{kind} {name} has no END {name}"))?;

    let mut statements = Vec::new();
    let mut statement = Vec::new();
    for word in lines[start + 1..end].iter().flatten() {
        if word == ";" {
            statements.push(std::mem::take(&mut statement));
        } else {
            statement.push(word.clone());
        }
    }
    if !statement.is_empty() {
        bail!("{kind} {name} ends inside the unfinished statement {}", statement.join(" "));
    }
    Ok(statements)
}

pub fn lef_statement(text: &str, kind: &str, name: &str, key: &str) -> Result<Vec<String>> {
    let found: Vec<Vec<String>> = lef_block(text, kind, name)?
        .into_iter()
        .filter(|statement| statement.first().map(String::as_str) == Some(key))
        .collect();
    match found.as_slice() {
        [statement] => Ok(statement[1..].to_vec()),
        [] => bail!("{kind} {name} has no {key} statement"),
        _ => bail!("{kind} {name} has {} {key} statements", found.len()),
    }
}

pub fn lef_site_size(text: &str, site: &str) -> Result<(i64, i64)> {
    let values = lef_statement(text, "SITE", site, "SIZE")?;
    match values.as_slice() {
        [width, by, height] if by == "BY" => Ok((
            nanometres(width).with_context(|| format!("SITE {site} SIZE"))?,
            nanometres(height).with_context(|| format!("SITE {site} SIZE"))?,
        )),
        _ => bail!("SITE {site} SIZE reads '{}', not a width BY a height", values.join(" ")),
    }
}

pub fn lef_layer_value(text: &str, layer: &str, key: &str) -> Result<i64> {
    let values = lef_statement(text, "LAYER", layer, key)?;
    match values.as_slice() {
        [value] => nanometres(value).with_context(|| format!("LAYER {layer} {key}")),
        _ => bail!("LAYER {layer} {key} reads '{}', not one value", values.join(" ")),
    }
}

// Decimal micrometres to whole nanometres, exactly.
pub fn nanometres(text: &str) -> Result<i64> {
    let (negative, digits) = match text.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, text.strip_prefix('+').unwrap_or(text)),
    };
    let (whole, fraction) = digits.split_once('.').unwrap_or((digits, ""));
    let numeric = |part: &str| part.chars().all(|character| character.is_ascii_digit());
    if (whole.is_empty() && fraction.is_empty()) || !numeric(whole) || !numeric(fraction) {
        bail!("'{text}' is not a decimal number of micrometres");
    }
    let (kept, rest) = fraction.split_at(fraction.len().min(3));
    if rest.chars().any(|character| character != '0') {
        bail!("{text} um is not a whole number of nanometres");
    }

    let too_large = || anyhow!("{text} um is too large");
    let whole: i64 = if whole.is_empty() { 0 } else { whole.parse().map_err(|_| too_large())? };
    let kept: i64 = format!("{kept:0<3}").parse().map_err(|_| too_large())?;
    let value = whole.checked_mul(1000).and_then(|value| value.checked_add(kept)).ok_or_else(too_large)?;
    Ok(if negative { -value } else { value })
}
