// ======================================================================
// landing.rs    tests of pin access points on drawn shapes
// ======================================================================

use emitcells::draw::{Layer, Layout, Rect, Shape};
use emitcells::landing::{access_point, judge_pins, Clearance, Landing, LandingRules, Orientation, Pin};
use emitcells::rules::RuleTable;
use std::path::PathBuf;

const KIT: &str = "ihp-sg13g2";

// Access point of most cases
const X: i64 = 1200;
const Y: i64 = 1680;

// Via1 pad and Metal2 stub halves with the kit's values
const PAD_X:  i64 = 145;
const PAD_Y:  i64 = 105;
const CUT:    i64 = 95;
const STUB:   i64 = 360;
const WIRE:   i64 = 100;

// ----------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------

fn rules() -> LandingRules {
    LandingRules {
        metal1_space:   180,
        via1:           190,
        via1_in_metal1: 10,
        via1_endcap:    50,
        via1_space:     220,
        metal2_width:   200,
        metal2_space:   210,
        metal2_area:    0.144,
    }
}

// Corners are offsets from the access point (X, Y).
fn shape(layer: Layer, net: Option<&str>, x0: i64, y0: i64, x1: i64, y1: i64) -> Shape {
    Shape { layer, rect: Rect::new(X + x0, Y + y0, X + x1, Y + y1), net: net.map(str::to_string) }
}

fn metal1(net: &str, x0: i64, y0: i64, x1: i64, y1: i64) -> Shape {
    shape(Layer::Metal1, Some(net), x0, y0, x1, y1)
}

fn metal2(net: &str, x0: i64, y0: i64, x1: i64, y1: i64) -> Shape {
    shape(Layer::Metal2, Some(net), x0, y0, x1, y1)
}

fn via1(net: &str, x0: i64, y0: i64, x1: i64, y1: i64) -> Shape {
    shape(Layer::Via1, Some(net), x0, y0, x1, y1)
}

// Vertical wire of pin D under the access point, as wide as the pad
fn port() -> Shape {
    metal1("D", -PAD_X, -600, PAD_X, 600)
}

fn layout(shapes: Vec<Shape>) -> Layout {
    Layout { name: "synthetic".to_string(), width: 4800, height: 3780, shapes, labels: Vec::new() }
}

fn measure(shapes: Vec<Shape>) -> Landing {
    access_point(&layout(shapes), "D", X, Y, &rules()).unwrap()
}

fn refusal(shapes: Vec<Shape>) -> String {
    format!("{:#}", access_point(&layout(shapes), "D", X, Y, &rules()).unwrap_err())
}

fn nearest_of(clearance: &Clearance) -> (f64, String) {
    let nearest = clearance.nearest.as_ref().expect("a nearest shape");
    (nearest.distance(), nearest.net.clone().unwrap_or_default())
}

// Metal1 of net A left of the pad and of net B right of it, by their gaps
fn metal1_beside(left: Option<i64>, right: Option<i64>) -> Vec<Shape> {
    let mut shapes = vec![port()];
    if let Some(gap) = left {
        shapes.push(metal1("A", -PAD_X - gap - 160, -80, -PAD_X - gap, 80));
    }
    if let Some(gap) = right {
        shapes.push(metal1("B", PAD_X + gap, -80, PAD_X + gap + 160, 80));
    }
    shapes
}

// Metal1 of a net 160 nm wide beside the pad, right of it for a positive
// side and left for a negative one
fn metal1_at(net: &str, side: i64, gap: i64) -> Shape {
    if side > 0 {
        metal1(net, PAD_X + gap, -80, PAD_X + gap + 160, 80)
    } else {
        metal1(net, -PAD_X - gap - 160, -80, -PAD_X - gap, 80)
    }
}

// Shapes mirrored about the access point's vertical line
fn mirrored(shapes: Vec<Shape>) -> Vec<Shape> {
    let flip = |rect: Rect| Rect::new(2 * X - rect.x1, rect.y0, 2 * X - rect.x0, rect.y1);
    shapes.into_iter().map(|shape| Shape { rect: flip(shape.rect), ..shape }).collect()
}

// A strap of D the pin wire's height, right of the pad, joined to the wire
// by a bar 600 nm below the access point
fn strap_beside(gap: i64) -> Vec<Shape> {
    vec![
        port(),
        metal1("D", PAD_X + gap, -600, PAD_X + gap + 160, 600),
        metal1("D", -PAD_X, -760, PAD_X + gap + 160, -600),
    ]
}

// A pin wire of D ending at the pad's top edge, and a strap of D above the
// pad from the given left end to a post at 800 nm, which a bar joins to
// the wire below
fn strap_above(left: i64, gap: i64) -> Vec<Shape> {
    let bottom = PAD_Y + gap;
    vec![
        metal1("D", -PAD_X, -600, PAD_X, PAD_Y),
        metal1("D", left, bottom, 800, bottom + 160),
        metal1("D", 800, -760, 960, bottom + 160),
        metal1("D", -PAD_X, -760, 800, -600),
    ]
}

fn notch_of(clearance: &Clearance) -> bool {
    clearance.nearest.as_ref().expect("a nearest shape").notch
}

// Horizontal Metal2 jumpers of nets A below and B above, leaving the
// given free track between their facing edges
fn jumpers_across(free: i64) -> Vec<Shape> {
    let below = free / 2;
    let above = free - below;
    vec![port(), metal2("A", -1000, -below - 200, 1000, -below), metal2("B", -1000, above, 1000, above + 200)]
}

// ----------------------------------------------------------------------
// Rules
// ----------------------------------------------------------------------

#[test]
fn rules_come_from_the_installed_kit() {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root"));
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    let values = LandingRules::from_table(&table).unwrap();
    assert_eq!(values, rules());
    assert_eq!(values.stub_length(), 720);
    assert_eq!(values.pad(0, 0), Rect::new(-145, -105, 145, 105));
    assert_eq!(values.cut(0, 0), Rect::new(-95, -95, 95, 95));
    assert_eq!(values.stub(0, 0, Orientation::Horizontal), Rect::new(-360, -100, 360, 100));
    assert_eq!(values.stub(0, 0, Orientation::Vertical), Rect::new(-100, -360, 100, 360));

    let mut missing = table.clone();
    missing.rules.remove("M2.d");
    let error = format!("{:#}", LandingRules::from_table(&missing).unwrap_err());
    assert!(error.contains("M2.d"), "{error}");
}

#[test]
fn garbled_rule_values_fail() {
    let mut values = rules();
    values.via1 = 0;
    let error = format!("{:#}", access_point(&layout(vec![port()]), "D", X, Y, &values).unwrap_err());
    assert!(error.contains("V1.a"), "{error}");

    let mut values = rules();
    values.metal2_area = f64::NAN;
    let error = format!("{:#}", access_point(&layout(vec![port()]), "D", X, Y, &values).unwrap_err());
    assert!(error.contains("M2.d"), "{error}");
}

// ----------------------------------------------------------------------
// Metal1
// ----------------------------------------------------------------------

#[test]
fn metal1_at_its_space_passes_on_either_side() {
    for (left, right) in [(Some(180), None), (None, Some(180))] {
        let landing = measure(metal1_beside(left, right));
        assert!(landing.usable(), "{landing}");
        assert_eq!(landing.metal1.nearest.as_ref().unwrap().distance(), 180.0);
    }
}

#[test]
fn metal1_five_short_fails_on_either_side() {
    for (left, right, net) in [(Some(175), None, "A"), (None, Some(175), "B")] {
        let landing = measure(metal1_beside(left, right));
        assert!(!landing.metal1.clear(), "{landing}");
        assert!(!landing.usable());
        assert_eq!(nearest_of(&landing.metal1), (175.0, net.to_string()));
    }
}

#[test]
fn nearest_metal1_is_found_in_both_orders() {
    let cases = [
        (180, 175, false, 175.0, "B"),
        (175, 180, false, 175.0, "A"),
        (190, 185, true,  185.0, "B"),
        (185, 190, true,  185.0, "A"),
    ];
    for (left, right, usable, distance, net) in cases {
        let landing = measure(metal1_beside(Some(left), Some(right)));
        assert_eq!(landing.usable(), usable, "{landing}");
        assert_eq!(nearest_of(&landing.metal1), (distance, net.to_string()));
    }
}

// 108 and 144 make 180 across the corner, 105 and 140 make 175.
#[test]
fn metal1_across_a_corner_is_euclidean() {
    let corner = |x_gap: i64, y_gap: i64| {
        vec![port(), metal1("A", PAD_X + x_gap, PAD_Y + y_gap, PAD_X + x_gap + 160, PAD_Y + y_gap + 160)]
    };
    let landing = measure(corner(108, 144));
    assert!(landing.usable(), "{landing}");
    assert_eq!(landing.metal1.nearest.as_ref().unwrap().distance(), 180.0);

    let landing = measure(corner(105, 140));
    assert!(!landing.usable(), "{landing}");
    assert_eq!(landing.metal1.nearest.as_ref().unwrap().distance(), 175.0);
}

#[test]
fn metal1_of_another_net_touching_the_pad_is_a_short() {
    for shapes in [metal1_beside(None, Some(0)), vec![port(), metal1("A", -50, -50, 50, 300)]] {
        let landing = measure(shapes);
        assert!(!landing.usable(), "{landing}");
        assert_eq!(landing.metal1.nearest.as_ref().unwrap().distance(), 0.0);
    }
}

// A pad of D apart from the pin wire is an obstacle like any other net.
#[test]
fn metal1_of_the_port_net_apart_from_the_pad_is_an_obstacle() {
    let landing = measure(vec![port(), metal1("D", PAD_X + 10, -80, PAD_X + 170, 80)]);
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (10.0, "D".to_string()));
    assert!(!notch_of(&landing.metal1));
}

// ----------------------------------------------------------------------
// Metal1 of the port net
// ----------------------------------------------------------------------

#[test]
fn port_pad_apart_keeps_its_space_on_either_side() {
    for side in [1, -1] {
        for (gap, usable) in [(135, false), (175, false), (180, true)] {
            let landing = measure(vec![port(), metal1_at("D", side, gap)]);
            assert_eq!(landing.usable(), usable, "{landing}");
            assert_eq!(landing.metal1.clear(), usable);
            assert_eq!(nearest_of(&landing.metal1), (gap as f64, "D".to_string()));
            assert!(!notch_of(&landing.metal1));
        }
    }
}

#[test]
fn nearest_of_port_and_other_metal1_is_found_in_both_orders() {
    let cases = [
        (175, 170, false, 170.0, "A"),
        (170, 175, false, 170.0, "D"),
        (190, 185, true,  185.0, "A"),
        (185, 190, true,  185.0, "D"),
    ];
    for (own, other, usable, distance, net) in cases {
        let landing = measure(vec![port(), metal1_at("D", -1, own), metal1_at("A", 1, other)]);
        assert_eq!(landing.usable(), usable, "{landing}");
        assert_eq!(nearest_of(&landing.metal1), (distance, net.to_string()));
    }
}

#[test]
fn port_metal1_touching_the_pad_is_merged() {
    for left in [PAD_X, PAD_X - 20] {
        let landing = measure(vec![port(), metal1("D", left, -80, PAD_X + 160, 80)]);
        assert!(landing.usable(), "{landing}");
        assert_eq!(landing.metal1.nearest, None);
    }
}

// Three pads of D in a row right of the pad, 80 nm each. Without the first
// the second stands 80 nm apart from the pad.
#[test]
fn port_metal1_joined_through_other_port_shapes_is_merged() {
    let first = metal1("D", PAD_X, -PAD_Y, PAD_X + 80, PAD_Y);
    let second = metal1("D", PAD_X + 80, -PAD_Y, PAD_X + 160, PAD_Y);
    let third = metal1("D", PAD_X + 160, -PAD_Y, PAD_X + 320, PAD_Y);

    let orders = [
        vec![port(), first.clone(), second.clone(), third.clone()],
        vec![third.clone(), second.clone(), first, port()],
    ];
    for shapes in orders {
        let landing = measure(shapes);
        assert!(landing.usable(), "{landing}");
        assert_eq!(landing.metal1.nearest, None);
    }

    let landing = measure(vec![port(), third, second]);
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (80.0, "D".to_string()));
    assert!(!notch_of(&landing.metal1));
}

// The pin wire ends at the pad's top edge, and a pad of D meets the pad's
// top right corner only.
#[test]
fn port_metal1_meeting_the_pad_at_a_corner_is_apart() {
    let landing = measure(vec![
        metal1("D", -PAD_X, -600, PAD_X, PAD_Y),
        metal1("D", PAD_X, PAD_Y, PAD_X + 160, PAD_Y + 160),
    ]);
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (0.0, "D".to_string()));
    assert!(!notch_of(&landing.metal1));
}

// A strap of D joined to the pin wire below the point leaves a notch
// beside the pad. Without the bar the same strap is apart.
#[test]
fn notch_beside_the_pad_keeps_the_space_on_either_side() {
    for flip in [false, true] {
        let place = |shapes: Vec<Shape>| if flip { mirrored(shapes) } else { shapes };
        for (gap, usable) in [(135, false), (175, false), (180, true)] {
            let landing = measure(place(strap_beside(gap)));
            assert_eq!(landing.usable(), usable, "{landing}");
            assert_eq!(nearest_of(&landing.metal1), (gap as f64, "D".to_string()));
            assert!(notch_of(&landing.metal1), "{landing}");
        }

        let mut apart = strap_beside(135);
        apart.pop();
        let landing = measure(place(apart));
        assert!(!landing.usable(), "{landing}");
        assert_eq!(nearest_of(&landing.metal1), (135.0, "D".to_string()));
        assert!(!notch_of(&landing.metal1));
    }

    let landing = measure(strap_beside(135));
    assert!(landing.to_string().contains("135.0 nm across a notch to D"), "{landing}");
}

// A strap of D above a pin wire that ends at the pad, 135 nm over the pad
// straight, 180 or 175 nm across the pad's corner (108 and 144, 105 and
// 140), and meeting the pad's corner.
#[test]
fn notch_above_the_pad_is_euclidean() {
    let landing = measure(strap_above(-400, 135));
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (135.0, "D".to_string()));
    assert!(notch_of(&landing.metal1));

    let landing = measure(strap_above(PAD_X + 108, 144));
    assert!(landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (180.0, "D".to_string()));

    let landing = measure(strap_above(PAD_X + 105, 140));
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (175.0, "D".to_string()));
    assert!(notch_of(&landing.metal1));

    let landing = measure(strap_above(PAD_X, 0));
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (0.0, "D".to_string()));
    assert!(notch_of(&landing.metal1));
}

// A notch wider than M1.b is not measured, so the last case finds net A.
#[test]
fn nearest_of_notch_and_other_metal1_is_found_in_both_orders() {
    let cases = [
        (175, 170, 170.0, "A", false),
        (170, 175, 170.0, "D", true),
        (185, 180, 180.0, "A", false),
        (180, 185, 180.0, "D", true),
        (185, 190, 190.0, "A", false),
    ];
    for (notch, other, distance, net, through) in cases {
        let mut shapes = strap_beside(notch);
        shapes.push(metal1_at("A", -1, other));
        let landing = measure(shapes);
        assert_eq!(landing.usable(), distance >= 180.0, "{landing}");
        assert_eq!(nearest_of(&landing.metal1), (distance, net.to_string()));
        assert_eq!(notch_of(&landing.metal1), through);
    }
}

// A pin wire on a slot with its pad widened toward a track 150 nm away,
// and a diffusion contact pad of another net two slots (510 nm) away.
#[test]
fn widened_pin_pad_meets_a_contact_pad_two_slots_away() {
    let contact = metal1("A", 510 - 130, -80, 510 + 130, 80);

    let toward = vec![metal1("D", -80, -600, 150 + PAD_X, 600), contact.clone()];
    let landing = access_point(&layout(toward), "D", X + 150, Y, &rules()).unwrap();
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (85.0, "A".to_string()));

    let away = vec![metal1("D", -150 - PAD_X, -600, 80, 600), contact];
    let landing = access_point(&layout(away), "D", X - 150, Y, &rules()).unwrap();
    assert!(landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.metal1), (385.0, "A".to_string()));
}

// ----------------------------------------------------------------------
// Via1
// ----------------------------------------------------------------------

#[test]
fn via1_cuts_of_any_net_keep_their_space() {
    let right = |net: &str, gap: i64| via1(net, CUT + gap, -CUT, CUT + gap + 190, CUT);
    for net in ["A", "D"] {
        let landing = measure(vec![port(), right(net, 220)]);
        assert!(landing.usable(), "{landing}");
        assert_eq!(nearest_of(&landing.via1), (220.0, net.to_string()));

        let landing = measure(vec![port(), right(net, 215)]);
        assert!(!landing.via1.clear(), "{landing}");
        assert!(!landing.usable());
    }

    let mut without = right("A", 215);
    without.net = None;
    assert!(!measure(vec![port(), without]).usable());
}

#[test]
fn nearest_via1_is_found_in_both_orders() {
    let pair = |left: i64, right: i64| {
        vec![
            port(),
            via1("A", -CUT - left - 190, -CUT, -CUT - left, CUT),
            via1("B", CUT + right, -CUT, CUT + right + 190, CUT),
        ]
    };
    let landing = measure(pair(220, 215));
    assert!(!landing.usable());
    assert_eq!(nearest_of(&landing.via1), (215.0, "B".to_string()));

    let landing = measure(pair(215, 220));
    assert!(!landing.usable());
    assert_eq!(nearest_of(&landing.via1), (215.0, "A".to_string()));
}

// ----------------------------------------------------------------------
// Metal2
// ----------------------------------------------------------------------

// A 200 nm vertical jumper 410 nm between centres leaves 210 nm beside a
// vertical stub and crosses a horizontal one.
#[test]
fn vertical_jumper_beside_the_landing() {
    let jumper = |centre: i64| metal2("A", centre - WIRE, -1000, centre + WIRE, 1000);
    for side in [1, -1] {
        let landing = measure(vec![port(), jumper(side * 410)]);
        assert!(landing.usable(), "{landing}");
        assert!(landing.vertical.clear());
        assert!(!landing.horizontal.clear());
        assert_eq!(nearest_of(&landing.vertical), (210.0, "A".to_string()));
        assert_eq!(landing.horizontal.nearest.as_ref().unwrap().distance(), 0.0);

        let landing = measure(vec![port(), jumper(side * 405)]);
        assert!(!landing.metal2_clear(), "{landing}");
        assert!(!landing.usable());
        assert_eq!(nearest_of(&landing.vertical), (205.0, "A".to_string()));
    }
}

// Free track is measured between the jumpers' facing edges. A vertical
// stub needs 720 + 2 x 210 = 1140 nm of it and a horizontal one 200 +
// 2 x 210 = 620 nm, so 725 nm passes on the horizontal stub alone.
#[test]
fn horizontal_jumpers_above_and_below_the_landing() {
    let landing = measure(jumpers_across(725));
    assert!(landing.usable(), "{landing}");
    assert!(landing.horizontal.clear());
    assert!(!landing.vertical.clear());
    assert_eq!(nearest_of(&landing.horizontal), (262.0, "A".to_string()));

    let landing = measure(jumpers_across(490));
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.horizontal), (145.0, "A".to_string()));

    let landing = measure(jumpers_across(620));
    assert!(landing.usable(), "{landing}");
    assert_eq!(landing.horizontal.nearest.as_ref().unwrap().distance(), 210.0);

    let landing = measure(jumpers_across(615));
    assert!(!landing.usable(), "{landing}");
    assert_eq!(landing.horizontal.nearest.as_ref().unwrap().distance(), 207.0);
}

#[test]
fn one_clear_orientation_is_enough_in_both_orders() {
    // vertical jumpers on both sides, nearer on the right and then on the left
    for (left, right, net) in [(420, 410, "B"), (410, 420, "A")] {
        let landing = measure(vec![
            port(),
            metal2("A", -left - WIRE, -1000, -left + WIRE, 1000),
            metal2("B", right - WIRE, -1000, right + WIRE, 1000),
        ]);
        assert!(landing.vertical.clear() && !landing.horizontal.clear(), "{landing}");
        assert!(landing.usable());
        assert_eq!(nearest_of(&landing.vertical), (210.0, net.to_string()));
    }

    // horizontal jumpers below and above, nearer below and then above
    for (below, above, net) in [(310, 320, "A"), (320, 310, "B")] {
        let landing = measure(vec![
            port(),
            metal2("A", -1000, -below - 200, 1000, -below),
            metal2("B", -1000, above, 1000, above + 200),
        ]);
        assert!(landing.horizontal.clear() && !landing.vertical.clear(), "{landing}");
        assert!(landing.usable());
        assert_eq!(nearest_of(&landing.horizontal), (210.0, net.to_string()));
    }

    // both blocked
    let landing = measure(vec![
        port(),
        metal2("A", 410 - WIRE, -1000, 410 + WIRE, 1000),
        metal2("B", -1000, 305, 1000, 505),
    ]);
    assert!(!landing.horizontal.clear() && !landing.vertical.clear(), "{landing}");
    assert!(!landing.usable());
}

// All Metal2 of the cell goes to OBS, so jumpers of D through the point
// block the landing.
#[test]
fn metal2_of_the_port_net_is_an_obstacle() {
    let landing = measure(vec![port(), metal2("D", -WIRE, -2000, WIRE, 2000), metal2("D", -2000, -WIRE, 2000, WIRE)]);
    assert!(!landing.usable(), "{landing}");
    assert_eq!(nearest_of(&landing.horizontal), (0.0, "D".to_string()));
    assert_eq!(nearest_of(&landing.vertical), (0.0, "D".to_string()));
}

// A vertical jumper of D centred 300 nm off the point blocks both stubs,
// 410 nm off it leaves M2.b beside a vertical stub, and 670 nm off it
// leaves M2.b beyond the end of a horizontal one.
#[test]
fn port_metal2_jumper_beside_the_landing() {
    let jumper = |centre: i64| metal2("D", centre - WIRE, -1000, centre + WIRE, 1000);
    for side in [1, -1] {
        let landing = measure(vec![port(), jumper(side * 300)]);
        assert!(!landing.horizontal.clear() && !landing.vertical.clear(), "{landing}");
        assert!(!landing.usable());
        assert_eq!(nearest_of(&landing.vertical), (100.0, "D".to_string()));
        assert_eq!(nearest_of(&landing.horizontal), (0.0, "D".to_string()));

        let landing = measure(vec![port(), jumper(side * 405)]);
        assert!(!landing.usable(), "{landing}");
        assert_eq!(nearest_of(&landing.vertical), (205.0, "D".to_string()));

        let landing = measure(vec![port(), jumper(side * 410)]);
        assert!(landing.usable() && landing.vertical.clear() && !landing.horizontal.clear(), "{landing}");
        assert_eq!(nearest_of(&landing.vertical), (210.0, "D".to_string()));

        let landing = measure(vec![port(), jumper(side * (STUB + 210 + WIRE))]);
        assert!(landing.horizontal.clear() && landing.vertical.clear(), "{landing}");
        assert!(landing.usable());
        assert_eq!(nearest_of(&landing.horizontal), (210.0, "D".to_string()));
        assert_eq!(nearest_of(&landing.vertical), (470.0, "D".to_string()));

        let landing = measure(vec![port(), jumper(side * (STUB + 205 + WIRE))]);
        assert!(!landing.horizontal.clear() && landing.vertical.clear(), "{landing}");
        assert_eq!(nearest_of(&landing.horizontal), (205.0, "D".to_string()));
    }
}

#[test]
fn nearest_of_port_and_other_metal2_is_found_in_both_orders() {
    let cases = [
        (410, 405, false, 205.0, "A"),
        (405, 410, false, 205.0, "D"),
        (420, 415, true,  215.0, "A"),
        (415, 420, true,  215.0, "D"),
    ];
    for (own, other, usable, distance, net) in cases {
        let landing = measure(vec![
            port(),
            metal2("D", -own - WIRE, -1000, -own + WIRE, 1000),
            metal2("A", other - WIRE, -1000, other + WIRE, 1000),
        ]);
        assert_eq!(landing.usable(), usable, "{landing}");
        assert_eq!(nearest_of(&landing.vertical), (distance, net.to_string()));
    }
}

// ----------------------------------------------------------------------
// Refused inputs
// ----------------------------------------------------------------------

#[test]
fn pad_off_the_port_metal1_fails_naming_the_pin() {
    let error = refusal(vec![metal1("D", -PAD_X, -600, PAD_X - 5, 600)]);
    assert!(error.contains("pin D") && error.contains("not on Metal1 of net D"), "{error}");

    let error = refusal(vec![metal1("CLK", -PAD_X, -600, PAD_X, 600)]);
    assert!(error.contains("pin D"), "{error}");

    let error = refusal(vec![shape(Layer::Metal1Pin, Some("D"), -PAD_X, -600, PAD_X, 600)]);
    assert!(error.contains("pin D"), "{error}");
}

#[test]
fn pad_on_two_abutting_port_shapes_is_covered() {
    let landing = measure(vec![metal1("D", -PAD_X, -600, 0, 600), metal1("D", 0, -PAD_Y, PAD_X, PAD_Y)]);
    assert!(landing.usable(), "{landing}");
}

#[test]
fn shape_without_a_net_near_the_access_point_fails() {
    let mut near = metal1("A", PAD_X + 175, -80, PAD_X + 335, 80);
    near.net = None;
    let error = refusal(vec![port(), near]);
    assert!(error.contains("without a net"), "{error}");

    let mut near = metal2("A", STUB + 205, -50, STUB + 405, 50);
    near.net = None;
    let error = refusal(vec![port(), near]);
    assert!(error.contains("without a net"), "{error}");

    // farther than the rule, it cannot change the verdict
    let mut far = metal1("A", PAD_X + 180, -80, PAD_X + 340, 80);
    far.net = None;
    let mut beyond = metal2("A", STUB + 210, -50, STUB + 410, 50);
    beyond.net = None;
    assert!(measure(vec![port(), far, beyond]).usable());
}

#[test]
fn empty_or_garbled_layouts_fail() {
    let error = refusal(Vec::new());
    assert!(error.contains("no shapes"), "{error}");

    let error = refusal(vec![port(), metal2("A", 500, 0, 500, 400)]);
    assert!(error.contains("empty"), "{error}");

    let error = format!("{:#}", access_point(&layout(vec![port()]), "", X, Y, &rules()).unwrap_err());
    assert!(error.contains("no pin net"), "{error}");
}

// ----------------------------------------------------------------------
// Pins
// ----------------------------------------------------------------------

#[test]
fn pin_without_a_usable_point_fails_naming_it() {
    let shapes = vec![
        port(),
        metal1("CLK", 960 - PAD_X, -600, 960 + PAD_X, 600),
        metal1("A", 960 + PAD_X + 100, -80, 960 + PAD_X + 260, 80),
    ];
    let pins = [
        Pin { net: "D".to_string(), points: vec![(X, Y)] },
        Pin { net: "CLK".to_string(), points: vec![(X + 960, Y)] },
    ];
    let error = format!("{:#}", judge_pins(&layout(shapes), &pins, &rules()).unwrap_err());
    let first = error.lines().next().unwrap();
    assert!(first.ends_with("no usable access point for pin CLK"), "{error}");
    assert!(error.contains("CLK at (2160, 1680) blocked"), "{error}");
}

// Two points on one horizontal wire of D, with Metal1 of another net
// below each, 210 and 190 nm from the pads.
#[test]
fn best_point_has_the_most_slack_in_both_orders() {
    let shapes = vec![
        metal1("D", -PAD_X, -PAD_Y, 960 + PAD_X, PAD_Y),
        metal1("A", -PAD_X, -PAD_Y - 210 - 160, PAD_X, -PAD_Y - 210),
        metal1("B", 960 - PAD_X, -PAD_Y - 190 - 160, 960 + PAD_X, -PAD_Y - 190),
    ];
    for points in [vec![(X, Y), (X + 960, Y)], vec![(X + 960, Y), (X, Y)]] {
        let pins = [Pin { net: "D".to_string(), points }];
        let report = judge_pins(&layout(shapes.clone()), &pins, &rules()).unwrap();
        let best = report[0].best().unwrap();
        assert_eq!((best.x, best.y), (X, Y));
        assert_eq!(best.slack(), 30.0);
        let line = report[0].to_string();
        assert!(line.contains("2 of 2 points usable, best (1200, 1680)"), "{line}");
    }
}

#[test]
fn garbled_pin_lists_fail() {
    let shapes = layout(vec![port()]);
    assert!(judge_pins(&shapes, &[], &rules()).is_err());

    let error = format!(
        "{:#}",
        judge_pins(&shapes, &[Pin { net: "D".to_string(), points: Vec::new() }], &rules()).unwrap_err()
    );
    assert!(error.contains("pin D offers no access point"), "{error}");

    let twice = [Pin { net: "D".to_string(), points: vec![(X, Y)] }, Pin { net: "D".to_string(), points: vec![(X, Y)] }];
    let error = format!("{:#}", judge_pins(&shapes, &twice, &rules()).unwrap_err());
    assert!(error.contains("listed twice"), "{error}");
}
