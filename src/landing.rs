// ======================================================================
// landing.rs    pin access points measured on drawn shapes
// ======================================================================

use anyhow::{bail, Result};
use std::collections::BTreeSet;
use std::fmt;

use crate::draw::{Layer, Layout, Rect, Shape};
use crate::rules::{Kind, RuleTable};

// ----------------------------------------------------------------------
// Rules
// ----------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct LandingRules {
    pub metal1_space:   i64,
    pub via1:           i64,
    pub via1_in_metal1: i64,
    pub via1_endcap:    i64,
    pub via1_space:     i64,
    pub metal2_width:   i64,
    pub metal2_space:   i64,
    pub metal2_area:    f64,
}

impl LandingRules {
    pub fn from_table(rules: &RuleTable) -> Result<LandingRules> {
        let length = |name: &str, kind: Kind| rules.length_nm(name, kind);
        let values = LandingRules {
            metal1_space:   length("M1.b", Kind::Space)?,
            via1:           length("V1.a", Kind::Width)?,
            via1_in_metal1: length("V1.c", Kind::Enclosure)?,
            via1_endcap:    length("V1.c1", Kind::Enclosure)?,
            via1_space:     length("V1.b", Kind::Space)?,
            metal2_width:   length("M2.a", Kind::Width)?,
            metal2_space:   length("M2.b", Kind::Space)?,
            metal2_area:    rules.area_um2("M2.d")?,
        };
        values.validate()?;
        Ok(values)
    }

    fn validate(&self) -> Result<()> {
        let positive = [
            ("M1.b", self.metal1_space),
            ("V1.a", self.via1),
            ("V1.b", self.via1_space),
            ("M2.a", self.metal2_width),
            ("M2.b", self.metal2_space),
        ];
        for (name, value) in positive {
            if value <= 0 {
                bail!("landing rule {name} of {value} nm is not a positive length");
            }
        }
        for (name, value) in [("V1.c", self.via1_in_metal1), ("V1.c1", self.via1_endcap)] {
            if value < 0 {
                bail!("landing rule {name} of {value} nm is a negative enclosure");
            }
        }
        if !(self.metal2_area.is_finite() && self.metal2_area > 0.0) {
            bail!("landing rule M2.d of {} um2 is not a positive area", self.metal2_area);
        }
        Ok(())
    }

    // Metal1 of the router's Via1_XY, end caps along x
    pub fn pad(&self, x: i64, y: i64) -> Rect {
        centred(x, y, self.via1 + 2 * self.via1_endcap, self.via1 + 2 * self.via1_in_metal1)
    }

    pub fn cut(&self, x: i64, y: i64) -> Rect {
        centred(x, y, self.via1, self.via1)
    }

    // The area is taken to whole square nanometres first, because 0.144 um2
    // times 1e6 is not exact in floating point and would round 720 nm up.
    pub fn stub_length(&self) -> i64 {
        let area = (self.metal2_area * 1.0e6).round() as i64;
        let length = (area + self.metal2_width - 1).div_euclid(self.metal2_width);
        length.max(self.metal2_width)
    }

    pub fn stub(&self, x: i64, y: i64, orientation: Orientation) -> Rect {
        match orientation {
            Orientation::Horizontal => centred(x, y, self.stub_length(), self.metal2_width),
            Orientation::Vertical   => centred(x, y, self.metal2_width, self.stub_length()),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orientation {
    Horizontal,
    Vertical,
}

// ----------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------

fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
    let left = x - width / 2;
    let bottom = y - height / 2;
    Rect::new(left, bottom, left + width, bottom + height)
}

// Gaps along x and y between nearest edges, zero where they touch or overlap
fn gaps(a: &Rect, b: &Rect) -> (i64, i64) {
    let x_gap = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let y_gap = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    (x_gap, y_gap)
}

fn squared(a: &Rect, b: &Rect) -> i64 {
    let (x_gap, y_gap) = gaps(a, b);
    x_gap * x_gap + y_gap * y_gap
}

fn corners(rect: &Rect) -> String {
    format!("({}, {}) to ({}, {})", rect.x0, rect.y0, rect.x1, rect.y1)
}

// Whether the union of the rectangles covers the area. The area is cut
// along every edge that crosses it, and each piece must lie in one of them.
fn covered(area: &Rect, rects: &[Rect]) -> bool {
    let mut xs = vec![area.x0, area.x1];
    let mut ys = vec![area.y0, area.y1];
    for rect in rects {
        xs.extend([rect.x0, rect.x1].into_iter().filter(|x| area.x0 < *x && *x < area.x1));
        ys.extend([rect.y0, rect.y1].into_iter().filter(|y| area.y0 < *y && *y < area.y1));
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();

    for column in xs.windows(2) {
        for row in ys.windows(2) {
            let inside = rects.iter().any(|rect| {
                rect.x0 <= column[0] && column[1] <= rect.x1 && rect.y0 <= row[0] && row[1] <= rect.y1
            });
            if !inside {
                return false;
            }
        }
    }
    true
}

// Rectangles that meet only at a corner are not taken as joined, which
// can only refuse a point, never pass one.
fn joined(a: &Rect, b: &Rect) -> bool {
    let x_overlap = a.x1.min(b.x1) - a.x0.max(b.x0);
    let y_overlap = a.y1.min(b.y1) - a.y0.max(b.y0);
    x_overlap >= 0 && y_overlap >= 0 && (x_overlap > 0 || y_overlap > 0)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Facing {
    Left,
    Right,
    Down,
    Up,
}

// A piece of the outline of merged rectangles, at one x (facing left or
// right) or one y, with the rectangle that lies behind it
#[derive(Clone, Copy, Debug)]
struct Edge {
    facing: Facing,
    at:     i64,
    from:   i64,
    to:     i64,
    behind: usize,
}

// Outline of the union of the rectangles. The plane is cut along every
// rectangle edge and along the edges of the window, so that no piece of
// outline runs past a corner of the window, and a piece lies between a
// filled cell and an empty one.
fn outline(rects: &[Rect], window: &Rect) -> Vec<Edge> {
    let mut xs: Vec<i64> = rects.iter().chain([window]).flat_map(|rect| [rect.x0, rect.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().chain([window]).flat_map(|rect| [rect.y0, rect.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let columns = xs.len() - 1;
    let rows = ys.len() - 1;

    // Cells and the first rectangle over each
    let mut filled = vec![vec![None; rows]; columns];
    for (column, cells) in filled.iter_mut().enumerate() {
        for (row, cell) in cells.iter_mut().enumerate() {
            *cell = rects.iter().position(|rect| {
                rect.x0 <= xs[column] && xs[column + 1] <= rect.x1 && rect.y0 <= ys[row] && ys[row + 1] <= rect.y1
            });
        }
    }
    let cell = |column: usize, row: usize| -> Option<usize> {
        if column < columns && row < rows { filled[column][row] } else { None }
    };

    let mut edges = Vec::new();
    for line in 0..=columns {
        for row in 0..rows {
            let left = if line > 0 { cell(line - 1, row) } else { None };
            let right = cell(line, row);
            let (from, to) = (ys[row], ys[row + 1]);
            match (left, right) {
                (Some(behind), None) => edges.push(Edge { facing: Facing::Right, at: xs[line], from, to, behind }),
                (None, Some(behind)) => edges.push(Edge { facing: Facing::Left, at: xs[line], from, to, behind }),
                _ => {}
            }
        }
    }
    for line in 0..=rows {
        for column in 0..columns {
            let below = if line > 0 { cell(column, line - 1) } else { None };
            let above = cell(column, line);
            let (from, to) = (xs[column], xs[column + 1]);
            match (below, above) {
                (Some(behind), None) => edges.push(Edge { facing: Facing::Up, at: ys[line], from, to, behind }),
                (None, Some(behind)) => edges.push(Edge { facing: Facing::Down, at: ys[line], from, to, behind }),
                _ => {}
            }
        }
    }
    edges
}

fn on_outline(edge: &Edge, rect: &Rect) -> bool {
    let (line, low, high) = match edge.facing {
        Facing::Left  => (rect.x0, rect.y0, rect.y1),
        Facing::Right => (rect.x1, rect.y0, rect.y1),
        Facing::Down  => (rect.y0, rect.x0, rect.x1),
        Facing::Up    => (rect.y1, rect.x0, rect.x1),
    };
    edge.at == line && low <= edge.from && edge.to <= high
}

// Gaps along x and y between two pieces of outline that face each other
// across empty space, or None where they do not
fn facing_gaps(near: &Edge, far: &Edge) -> Option<(i64, i64)> {
    let across = match (near.facing, far.facing) {
        (Facing::Right, Facing::Left) | (Facing::Up, Facing::Down) => far.at - near.at,
        (Facing::Left, Facing::Right) | (Facing::Down, Facing::Up) => near.at - far.at,
        _ => return None,
    };
    if across < 0 {
        return None;
    }
    let along = (far.from - near.to).max(near.from - far.to).max(0);
    match near.facing {
        Facing::Left | Facing::Right => Some((across, along)),
        Facing::Down | Facing::Up    => Some((along, across)),
    }
}

// ----------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------

// A notch lies between the pad and Metal1 merged with it, and its gaps are
// those of the two facing edges rather than of the whole rectangle.
#[derive(Clone, Debug, PartialEq)]
pub struct Nearest {
    pub rect:  Rect,
    pub net:   Option<String>,
    pub x_gap: i64,
    pub y_gap: i64,
    pub notch: bool,
}

impl Nearest {
    fn squared(&self) -> i64 {
        self.x_gap * self.x_gap + self.y_gap * self.y_gap
    }

    pub fn distance(&self) -> f64 {
        (self.squared() as f64).sqrt()
    }
}

// One measured clearance against its rule value. Without any obstacle on
// the layer the nearest is None and the clearance holds.
#[derive(Clone, Debug, PartialEq)]
pub struct Clearance {
    pub rule:    &'static str,
    pub space:   i64,
    pub nearest: Option<Nearest>,
}

impl Clearance {
    pub fn clear(&self) -> bool {
        match &self.nearest {
            None => true,
            Some(nearest) => nearest.squared() >= self.space * self.space,
        }
    }

    pub fn slack(&self) -> f64 {
        match &self.nearest {
            None => f64::INFINITY,
            Some(nearest) => nearest.distance() - self.space as f64,
        }
    }
}

impl fmt::Display for Clearance {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match &self.nearest {
            None => write!(formatter, "nothing near"),
            Some(nearest) => write!(
                formatter,
                "{:.1} nm {} {} at {}, {} asks {} nm",
                nearest.distance(),
                if nearest.notch { "across a notch to" } else { "to" },
                nearest.net.as_deref().unwrap_or("a cut without a net"),
                corners(&nearest.rect),
                self.rule,
                self.space,
            ),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Landing {
    pub net:        String,
    pub x:          i64,
    pub y:          i64,
    pub metal1:     Clearance,
    pub via1:       Clearance,
    pub horizontal: Clearance,
    pub vertical:   Clearance,
}

impl Landing {
    pub fn metal2_clear(&self) -> bool {
        self.horizontal.clear() || self.vertical.clear()
    }

    pub fn usable(&self) -> bool {
        self.metal1.clear() && self.via1.clear() && self.metal2_clear()
    }

    // Least slack of the three checks, the better Metal2 orientation counted
    pub fn slack(&self) -> f64 {
        let metal2 = self.horizontal.slack().max(self.vertical.slack());
        self.metal1.slack().min(self.via1.slack()).min(metal2)
    }
}

impl fmt::Display for Landing {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        writeln!(
            formatter,
            "{} at ({}, {}) {}",
            self.net,
            self.x,
            self.y,
            if self.usable() { "usable" } else { "blocked" }
        )?;
        writeln!(formatter, "    Via1 pad to Metal1      {}", self.metal1)?;
        writeln!(formatter, "    Via1 cut to Via1        {}", self.via1)?;
        writeln!(formatter, "    Metal2 stub along x     {}", self.horizontal)?;
        write!(formatter, "    Metal2 stub along y     {}", self.vertical)
    }
}

fn nearest<'a>(area: &Rect, shapes: impl Iterator<Item = &'a Shape>) -> Option<Nearest> {
    shapes.min_by_key(|shape| squared(area, &shape.rect)).map(|shape| {
        let (x_gap, y_gap) = gaps(area, &shape.rect);
        Nearest { rect: shape.rect, net: shape.net.clone(), x_gap, y_gap, notch: false }
    })
}

fn on(layer: Layer) -> impl Fn(&&Shape) -> bool {
    move |shape: &&Shape| shape.layer == layer
}

fn with_net(shape: &&Shape) -> bool {
    shape.net.is_some()
}

// Which shapes are the port's Metal1 joined to the pad, directly or
// through other Metal1 of the port
fn merged_with_pad(shapes: &[Shape], net: &str, pad: &Rect) -> Vec<bool> {
    let port: Vec<usize> = (0..shapes.len())
        .filter(|&index| shapes[index].layer == Layer::Metal1 && shapes[index].net.as_deref() == Some(net))
        .collect();
    let mut merged = vec![false; shapes.len()];
    let mut pending: Vec<usize> = port.iter().copied().filter(|&index| joined(pad, &shapes[index].rect)).collect();
    for &index in &pending {
        merged[index] = true;
    }
    while let Some(index) = pending.pop() {
        for &other in &port {
            if !merged[other] && joined(&shapes[index].rect, &shapes[other].rect) {
                merged[other] = true;
                pending.push(other);
            }
        }
    }
    merged
}

// Narrowest notch that the port's merged Metal1 leaves against the pad, up
// to the space rule. A wider notch is not measured and never sets the
// slack. Only merged shapes within the rule of the pad are taken, and where
// a shape left out abuts them, the false outline this draws lies farther
// than the rule from the pad.
fn narrowest_notch(shapes: &[Shape], merged: &[bool], pad: &Rect, space: i64) -> Option<Nearest> {
    let near: Vec<&Shape> = shapes
        .iter()
        .zip(merged)
        .filter(|(shape, merged)| **merged && squared(pad, &shape.rect) <= space * space)
        .map(|(shape, _)| shape)
        .collect();
    let rects: Vec<Rect> = near.iter().map(|shape| shape.rect).collect();
    let edges = outline(&rects, pad);

    let mut best: Option<(i64, Nearest)> = None;
    for pad_edge in edges.iter().filter(|edge| on_outline(edge, pad)) {
        for edge in edges.iter().filter(|edge| !on_outline(edge, pad)) {
            let Some((x_gap, y_gap)) = facing_gaps(pad_edge, edge) else { continue };
            let distance = x_gap * x_gap + y_gap * y_gap;
            if distance > space * space || best.as_ref().is_some_and(|(least, _)| *least <= distance) {
                continue;
            }
            let shape = near[edge.behind];
            best = Some((distance, Nearest { rect: shape.rect, net: shape.net.clone(), x_gap, y_gap, notch: true }));
        }
    }
    best.map(|(_, nearest)| nearest)
}

// ----------------------------------------------------------------------
// Access point
// ----------------------------------------------------------------------

pub fn access_point(layout: &Layout, net: &str, x: i64, y: i64, rules: &LandingRules) -> Result<Landing> {
    rules.validate()?;
    if net.is_empty() {
        bail!("an access point at ({x}, {y}) names no pin net");
    }
    if layout.shapes.is_empty() {
        bail!("pin {net}: layout {} holds no shapes", layout.name);
    }
    let checked = [Layer::Metal1, Layer::Via1, Layer::Metal2];
    if let Some(shape) = layout.shapes.iter().find(|shape| {
        checked.contains(&shape.layer) && (shape.rect.x0 == shape.rect.x1 || shape.rect.y0 == shape.rect.y1)
    }) {
        bail!("pin {net}: layout {} has an empty {:?} shape at {}", layout.name, shape.layer, corners(&shape.rect));
    }
    let pad = rules.pad(x, y);
    let cut = rules.cut(x, y);
    let stubs = [rules.stub(x, y, Orientation::Horizontal), rules.stub(x, y, Orientation::Vertical)];

    // Pad on the port's Metal1
    let port: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(on(Layer::Metal1))
        .filter(|shape| shape.net.as_deref() == Some(net))
        .map(|shape| shape.rect)
        .collect();
    if !covered(&pad, &port) {
        bail!("pin {net}: the Via1 pad {} at ({x}, {y}) is not on Metal1 of net {net}", corners(&pad));
    }

    // A shape without a net cannot be judged, so one that would block the
    // point stops the check. One farther away than the rule is never taken
    // to join port shapes to the pad, which can only refuse the point.
    let metal1_space = rules.metal1_space * rules.metal1_space;
    let metal2_space = rules.metal2_space * rules.metal2_space;
    for shape in layout.shapes.iter().filter(|shape| shape.net.is_none()) {
        let near = match shape.layer {
            Layer::Metal1 => squared(&pad, &shape.rect) < metal1_space,
            Layer::Metal2 => stubs.iter().any(|stub| squared(stub, &shape.rect) < metal2_space),
            _ => false,
        };
        if near {
            bail!(
                "pin {net}: a {:?} shape without a net at {} is near the access point ({x}, {y})",
                shape.layer,
                corners(&shape.rect)
            );
        }
    }

    // Metal1 apart from the pad and notches against it
    let merged = merged_with_pad(&layout.shapes, net, &pad);
    let apart = layout.shapes.iter().zip(&merged).filter(|(_, merged)| !**merged).map(|(shape, _)| shape);
    let obstacle = nearest(&pad, apart.filter(on(Layer::Metal1)).filter(with_net));
    let metal1 = match (obstacle, narrowest_notch(&layout.shapes, &merged, &pad, rules.metal1_space)) {
        (Some(obstacle), Some(notch)) if notch.squared() < obstacle.squared() => Some(notch),
        (None, Some(notch)) => Some(notch),
        (obstacle, _) => obstacle,
    };

    // Via1 of any net, and Metal2 of any net since all of it goes to OBS
    let via1 = nearest(&cut, layout.shapes.iter().filter(on(Layer::Via1)));
    let metal2 = |stub: &Rect| nearest(stub, layout.shapes.iter().filter(on(Layer::Metal2)).filter(with_net));
    Ok(Landing {
        net:        net.to_string(),
        x,
        y,
        metal1:     Clearance { rule: "M1.b", space: rules.metal1_space, nearest: metal1 },
        via1:       Clearance { rule: "V1.b", space: rules.via1_space, nearest: via1 },
        horizontal: Clearance { rule: "M2.b", space: rules.metal2_space, nearest: metal2(&stubs[0]) },
        vertical:   Clearance { rule: "M2.b", space: rules.metal2_space, nearest: metal2(&stubs[1]) },
    })
}

// ----------------------------------------------------------------------
// Pins
// ----------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net:    String,
    pub points: Vec<(i64, i64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinAccess {
    pub net:      String,
    pub landings: Vec<Landing>,
}

impl PinAccess {
    // The usable point with the most slack, the first listed on a tie
    pub fn best(&self) -> Option<&Landing> {
        let mut best: Option<&Landing> = None;
        for landing in self.landings.iter().filter(|landing| landing.usable()) {
            if best.is_none_or(|chosen| landing.slack() > chosen.slack()) {
                best = Some(landing);
            }
        }
        best
    }
}

impl fmt::Display for PinAccess {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let usable = self.landings.iter().filter(|landing| landing.usable()).count();
        match self.best() {
            Some(best) => write!(
                formatter,
                "{:<6} {} of {} points usable, best ({}, {}) with {:.1} nm slack",
                self.net,
                usable,
                self.landings.len(),
                best.x,
                best.y,
                best.slack()
            ),
            None => write!(formatter, "{:<6} none of {} points usable", self.net, self.landings.len()),
        }
    }
}

// Every pin needs at least one usable access point. The error names each
// pin that has none and shows the measurements of its points.
pub fn judge_pins(layout: &Layout, pins: &[Pin], rules: &LandingRules) -> Result<Vec<PinAccess>> {
    if pins.is_empty() {
        bail!("layout {}: no pins to judge", layout.name);
    }
    let mut seen = BTreeSet::new();
    for pin in pins {
        if !seen.insert(pin.net.as_str()) {
            bail!("layout {}: pin {} is listed twice", layout.name, pin.net);
        }
        if pin.points.is_empty() {
            bail!("layout {}: pin {} offers no access point", layout.name, pin.net);
        }
    }

    let mut accesses = Vec::new();
    for pin in pins {
        let landings = pin
            .points
            .iter()
            .map(|&(x, y)| access_point(layout, &pin.net, x, y, rules))
            .collect::<Result<Vec<_>>>()?;
        accesses.push(PinAccess { net: pin.net.clone(), landings });
    }

    let blocked: Vec<&PinAccess> = accesses.iter().filter(|access| access.best().is_none()).collect();
    if !blocked.is_empty() {
        let names: Vec<&str> = blocked.iter().map(|access| access.net.as_str()).collect();
        let mut message = format!("layout {}: no usable access point for pin {}", layout.name, names.join(", "));
        for access in blocked {
            for landing in &access.landings {
                message.push_str(&format!("\n{landing}"));
            }
        }
        bail!("{message}");
    }
    Ok(accesses)
}
