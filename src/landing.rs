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

    // Metal1 around the router's cut
    pub fn pad(&self, x: i64, y: i64) -> Rect {
        centred(x, y, self.via1 + 2 * self.via1_in_metal1, self.via1 + 2 * self.via1_endcap)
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

// ----------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Nearest {
    pub rect:  Rect,
    pub net:   Option<String>,
    pub x_gap: i64,
    pub y_gap: i64,
}

impl Nearest {
    pub fn distance(&self) -> f64 {
        ((self.x_gap * self.x_gap + self.y_gap * self.y_gap) as f64).sqrt()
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
            Some(nearest) => nearest.x_gap * nearest.x_gap + nearest.y_gap * nearest.y_gap >= self.space * self.space,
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
                "{:.1} nm to {} at {}, {} asks {} nm",
                nearest.distance(),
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
        Nearest { rect: shape.rect, net: shape.net.clone(), x_gap, y_gap }
    })
}

fn on(layer: Layer) -> impl Fn(&&Shape) -> bool {
    move |shape: &&Shape| shape.layer == layer
}

fn other_net<'a>(net: &'a str) -> impl Fn(&&Shape) -> bool + 'a {
    move |shape: &&Shape| shape.net.as_deref().is_some_and(|other| other != net)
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
    // point stops the check. One farther away than the rule cannot change it.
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

    // Measured clearances
    let metal1 = nearest(&pad, layout.shapes.iter().filter(on(Layer::Metal1)).filter(other_net(net)));
    let via1 = nearest(&cut, layout.shapes.iter().filter(on(Layer::Via1)));
    let metal2 = |stub: &Rect| nearest(stub, layout.shapes.iter().filter(on(Layer::Metal2)).filter(other_net(net)));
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
