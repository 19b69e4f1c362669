// ======================================================================
// template.rs    edge template from kit cells and edited copies
// ======================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use emitcells::template::{
    lef_layer_value, lef_site_size, measure, nanometres, Band, Measurement, Pitches, Template, KIT_CELLS,
};
use gds21::{GdsBoundary, GdsBox, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStruct, GdsStructRef};

const INV:  &str = "sg13g2_inv_1";
const FILL: &str = "sg13g2_fill_1";
const DFF:  &str = "sg13g2_dfrbpq_1";

const ACTIV:   i16 = 1;
const GATPOLY: i16 = 5;
const CONT:    i16 = 6;
const METAL1:  i16 = 8;
const METAL2:  i16 = 10;
const PSD:     i16 = 14;
const NWELL:   i16 = 31;

// ----------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set"))
}

fn kit_folder() -> PathBuf {
    pdk_root().join("ihp-sg13g2").join("libs.ref").join("sg13g2_stdcell")
}

// The three measured cells, copied out of the kit library.
fn kit_cells() -> GdsLibrary {
    static CELLS: OnceLock<GdsLibrary> = OnceLock::new();
    CELLS
        .get_or_init(|| {
            let full = GdsLibrary::open(kit_folder().join("gds").join("sg13g2_stdcell.gds"))
                .expect("kit cell library reads");
            let mut library = GdsLibrary::new("edge_cases");
            library.units = full.units.clone();
            library.structs =
                full.structs.into_iter().filter(|cell| KIT_CELLS.contains(&cell.name.as_str())).collect();
            library
        })
        .clone()
}

fn cell<'a>(library: &'a mut GdsLibrary, name: &str) -> &'a mut GdsStruct {
    library.structs.iter_mut().find(|cell| cell.name == name).expect("cell is in the library")
}

fn outline(layer: i16, points: &[(i32, i32)]) -> GdsElement {
    let mut closed = points.to_vec();
    closed.push(points[0]);
    GdsElement::GdsBoundary(GdsBoundary { layer, datatype: 0, xy: GdsPoint::vec(&closed), ..Default::default() })
}

fn rectangle(layer: i16, x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    outline(layer, &[(x0, y0), (x1, y0), (x1, y1), (x0, y1)])
}

fn remove_layer(library: &mut GdsLibrary, name: &str, layer: i16) {
    cell(library, name).elems.retain(|element| match element {
        GdsElement::GdsBoundary(boundary) => !(boundary.layer == layer && boundary.datatype == 0),
        _ => true,
    });
}

fn add(library: &mut GdsLibrary, name: &str, element: GdsElement) {
    cell(library, name).elems.push(element);
}

fn width(name: &str) -> i32 {
    match name {
        INV => 1440,
        FILL => 480,
        _ => 12960,
    }
}

fn failure(result: anyhow::Result<impl std::fmt::Debug>) -> String {
    format!("{:#}", result.expect_err("measurement must fail"))
}

fn assert_names(message: &str, words: &[&str]) {
    for word in words {
        assert!(message.contains(word), "'{word}' missing from: {message}");
    }
}

fn band(y0: i64, y1: i64) -> Band {
    Band { y0, y1 }
}

fn kit_clearance() -> BTreeMap<String, i64> {
    [("Activ", 160), ("Cont", 160), ("GatPoly", 160), ("Metal1", 210)]
        .into_iter()
        .map(|(layer, distance)| (layer.to_string(), distance))
        .collect()
}

// A kit folder under the target directory holding the kit's LEF files
// and the given cell library bytes.
fn fake_kit(case: &str, gds: &[u8]) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("template").join(case);
    let _ = std::fs::remove_dir_all(&root);
    let folder = root.join("ihp-sg13g2").join("libs.ref").join("sg13g2_stdcell");
    std::fs::create_dir_all(folder.join("gds")).unwrap();
    std::fs::create_dir_all(folder.join("lef")).unwrap();
    for lef in ["sg13g2_stdcell.lef", "sg13g2_tech.lef"] {
        std::fs::copy(kit_folder().join("lef").join(lef), folder.join("lef").join(lef)).unwrap();
    }
    std::fs::write(folder.join("gds").join("sg13g2_stdcell.gds"), gds).unwrap();
    root
}

fn gds_bytes(library: &GdsLibrary) -> Vec<u8> {
    let mut bytes = Vec::new();
    library.write(&mut bytes).expect("library writes");
    bytes
}

// ----------------------------------------------------------------------
// Installed kit
// ----------------------------------------------------------------------

#[test]
fn kit_gives_one_template() {
    let template = Template::from_kit(&pdk_root(), "ihp-sg13g2").expect("kit template");
    assert_eq!(template.height, 3780);
    assert_eq!(template.site, 480);
    assert_eq!(template.vss_rail, band(-220, 220));
    assert_eq!(template.vdd_rail, band(3560, 4000));
    assert_eq!(template.nwell, band(1750, 4170));
    assert_eq!(template.nwell_overhang, 240);
    assert_eq!(template.psd_nwell, band(1760, 3600));
    assert_eq!(template.psd_overhang, 70);
    assert_eq!(template.psd_tie, band(-180, 180));
    assert_eq!(template.substrate_tie, band(-150, 150));
    assert_eq!(template.well_tie, band(3630, 3930));
    assert_eq!(template.tie_contact, 160);
    assert_eq!(template.tie_pitch, 480);
    assert_eq!(template.tie_offset, 240);
    assert_eq!(template.metal1_pitch, 420);
    assert_eq!(template.metal1_offset, 0);
    assert_eq!(template.metal2_pitch, 480);
    assert_eq!(template.metal2_offset, 0);
    assert_eq!(template.clearance, kit_clearance());
}

#[test]
fn kit_cells_in_either_order_measure_alike() {
    let library = kit_cells();
    let forward = measure(&library, &[INV, FILL, DFF]).unwrap();
    let backward = measure(&library, &[DFF, FILL, INV]).unwrap();
    assert_eq!(forward, backward);
    assert_eq!(forward.widths[INV], 1440);
    assert_eq!(forward.widths[FILL], 480);
    assert_eq!(forward.widths[DFF], 12960);
}

#[test]
fn toml_round_trip_is_equal() {
    let template = Template::from_kit(&pdk_root(), "ihp-sg13g2").unwrap();
    let text = template.to_toml();
    assert_eq!(Template::from_toml(&text).unwrap(), template);
}

#[test]
fn garbled_toml_fails() {
    let text = Template::from_kit(&pdk_root(), "ihp-sg13g2").unwrap().to_toml();
    assert!(Template::from_toml(&text.replace("tie_pitch = 480", "tie_pitch = \"480\"")).is_err());
    assert!(Template::from_toml(&text.replace("tie_pitch = 480", "")).is_err());
}

#[test]
fn kit_nokit_fails() {
    let message = failure(Template::from_kit(&pdk_root(), "nokit"));
    assert_names(&message, &["nokit"]);
}

#[test]
fn garbled_cell_library_fails() {
    let root = fake_kit("garbled_gds", b"not a stream file");
    let message = failure(Template::from_kit(&root, "ihp-sg13g2"));
    assert_names(&message, &["sg13g2_stdcell.gds"]);
}

#[test]
fn missing_lef_fails() {
    let root = fake_kit("missing_lef", &gds_bytes(&kit_cells()));
    let tech = root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
    std::fs::remove_file(&tech).unwrap();
    let message = failure(Template::from_kit(&root, "ihp-sg13g2"));
    assert_names(&message, &["sg13g2_tech.lef"]);
}

#[test]
fn copied_kit_cells_give_the_kit_template() {
    let root = fake_kit("copied", &gds_bytes(&kit_cells()));
    let copied = Template::from_kit(&root, "ihp-sg13g2").unwrap();
    assert_eq!(copied, Template::from_kit(&pdk_root(), "ihp-sg13g2").unwrap());
}

#[test]
fn library_missing_a_cell_fails_naming_it() {
    for missing in KIT_CELLS {
        let mut library = kit_cells();
        library.structs.retain(|cell| cell.name != missing);
        let message = failure(measure(&library, &KIT_CELLS));
        assert_names(&message, &[missing]);
    }
}

#[test]
fn no_cells_fails() {
    assert!(measure(&kit_cells(), &[]).is_err());
}

// ----------------------------------------------------------------------
// Edge profiles
// ----------------------------------------------------------------------

#[test]
fn differing_edge_profile_fails_through_the_kit_reader() {
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, NWELL);
    add(&mut library, FILL, rectangle(NWELL, -240, 1751, 720, 4170));
    let root = fake_kit("fill_nwell_raised", &gds_bytes(&library));
    let message = failure(Template::from_kit(&root, "ihp-sg13g2"));
    assert_names(&message, &[FILL, "NWell", "1751..4170", "1750..4170"]);
}

#[test]
fn differing_edge_profile_fails_in_either_order() {
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, NWELL);
    add(&mut library, FILL, rectangle(NWELL, -240, 1751, 720, 4170));
    for order in [[INV, FILL, DFF], [FILL, INV, DFF], [DFF, INV, FILL]] {
        let message = failure(measure(&library, &order));
        assert_names(&message, &[FILL, "NWell"]);
    }
}

const EDGE_LAYERS: [(i16, &str); 7] = [
    (ACTIV,   "Activ"),
    (GATPOLY, "GatPoly"),
    (CONT,    "Cont"),
    (METAL1,  "Metal1"),
    (METAL2,  "Metal2"),
    (PSD,     "pSD"),
    (NWELL,   "NWell"),
];

#[test]
fn band_across_both_edges_of_one_cell_fails_on_every_layer() {
    for (layer, name) in EDGE_LAYERS {
        let mut library = kit_cells();
        add(&mut library, FILL, rectangle(layer, 0, 1000, 480, 1100));
        let message = failure(measure(&library, &KIT_CELLS));
        assert_names(&message, &[FILL, name, "1000..1100"]);
    }
}

#[test]
fn band_one_nanometre_inside_both_edges_passes_on_every_layer() {
    for (layer, _) in EDGE_LAYERS {
        let mut library = kit_cells();
        add(&mut library, FILL, rectangle(layer, 1, 1000, 479, 1100));
        measure(&library, &KIT_CELLS).unwrap_or_else(|error| panic!("layer {layer}: {error:#}"));
    }
}

#[test]
fn rail_one_nanometre_lower_fails() {
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, METAL1);
    add(&mut library, FILL, rectangle(METAL1, 0, -221, 480, 220));
    add(&mut library, FILL, rectangle(METAL1, 0, 3560, 480, 4000));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "Metal1", "-221..220"]);
}

#[test]
fn left_and_right_edges_of_one_cell_differ() {
    // Well tie stops one nanometre short of the right edge
    let mut library = kit_cells();
    cell(&mut library, INV).elems.retain(|element| {
        !matches!(element, GdsElement::GdsBoundary(b) if b.layer == ACTIV && b.xy[0] == GdsPoint::new(0, 3630))
    });
    add(&mut library, INV, rectangle(ACTIV, 0, 3630, 1439, 3930));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[INV, "Activ", "between its side edges", "-150..150, 3630..3930"]);

    // And short of the left edge
    let mut library = kit_cells();
    cell(&mut library, INV).elems.retain(|element| {
        !matches!(element, GdsElement::GdsBoundary(b) if b.layer == ACTIV && b.xy[0] == GdsPoint::new(0, 3630))
    });
    add(&mut library, INV, rectangle(ACTIV, 1, 3630, 1440, 3930));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[INV, "Activ", "between its side edges"]);
}

#[test]
fn overhang_one_nanometre_longer_on_one_side_fails() {
    let mut library = kit_cells();
    remove_layer(&mut library, INV, NWELL);
    add(&mut library, INV, rectangle(NWELL, -240, 1750, 1681, 4170));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[INV, "NWell", "between its side edges", "241 nm", "240 nm"]);
}

#[test]
fn overhang_differing_between_cells_fails() {
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, PSD);
    add(&mut library, FILL, rectangle(PSD, -71, -180, 551, 180));
    add(&mut library, FILL, rectangle(PSD, -71, 1760, 551, 3600));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "pSD", "71 nm", "70 nm"]);
}

#[test]
fn band_changing_past_the_edge_fails() {
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, NWELL);
    let stepped = [(-240, 1800), (-100, 1800), (-100, 1750), (720, 1750), (720, 4170), (-240, 4170)];
    add(&mut library, FILL, outline(NWELL, &stepped));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "NWell", "1800..4170", "x = -100"]);
}

#[test]
fn overhangs_of_unequal_bands_fail() {
    let mut library = kit_cells();
    for name in KIT_CELLS {
        remove_layer(&mut library, name, PSD);
        add(&mut library, name, rectangle(PSD, -70, -180, width(name) + 70, 180));
        add(&mut library, name, rectangle(PSD, -80, 1760, width(name) + 80, 3600));
    }
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[INV, "pSD", "1760..3600"]);
}

// ----------------------------------------------------------------------
// Interior notches
// ----------------------------------------------------------------------

fn notched_nwell(library: &mut GdsLibrary, from: i32, to: i32) {
    remove_layer(library, INV, NWELL);
    let notched = [
        (-240, 1750),
        (from, 1750),
        (from, 1600),
        (to, 1600),
        (to, 1750),
        (1680, 1750),
        (1680, 4170),
        (-240, 4170),
    ];
    add(library, INV, outline(NWELL, &notched));
}

#[test]
fn interior_notch_alone_passes() {
    let kit = measure(&kit_cells(), &KIT_CELLS).unwrap();

    let mut library = kit_cells();
    notched_nwell(&mut library, 1, 1439);
    add(&mut library, INV, rectangle(ACTIV, 700, 150, 860, 1000));
    remove_layer(&mut library, INV, PSD);
    add(&mut library, INV, rectangle(PSD, -70, -180, 1510, 180));
    let dipped = [(-70, 1760), (400, 1760), (400, 1660), (900, 1660), (900, 1760), (1510, 1760), (1510, 3600), (-70, 3600)];
    add(&mut library, INV, outline(PSD, &dipped));
    assert_eq!(measure(&library, &KIT_CELLS).unwrap(), kit);
}

#[test]
fn notch_reaching_the_edge_fails() {
    let mut library = kit_cells();
    notched_nwell(&mut library, 0, 600);
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[INV, "NWell"]);

    let mut library = kit_cells();
    notched_nwell(&mut library, 800, 1440);
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[INV, "NWell"]);
}

// ----------------------------------------------------------------------
// Values without a field
// ----------------------------------------------------------------------

fn strip_in_every_cell(layer: i16, y0: i32, y1: i32, overhang: i32) -> GdsLibrary {
    let mut library = kit_cells();
    for name in KIT_CELLS {
        add(&mut library, name, rectangle(layer, -overhang, y0, width(name) + overhang, y1));
    }
    library
}

#[test]
fn layer_without_band_field_at_the_edges_fails() {
    for (layer, name) in [(GATPOLY, "GatPoly"), (CONT, "Cont"), (METAL2, "Metal2")] {
        let message = failure(measure(&strip_in_every_cell(layer, 1000, 1100, 0), &KIT_CELLS));
        assert_names(&message, &[name, "1000..1100", "no field"]);
    }
}

#[test]
fn third_rail_band_fails() {
    let message = failure(measure(&strip_in_every_cell(METAL1, 1000, 1100, 0), &KIT_CELLS));
    assert_names(&message, &["Metal1", "-220..220, 1000..1100, 3560..4000"]);
    let message = failure(measure(&strip_in_every_cell(ACTIV, 1000, 1100, 0), &KIT_CELLS));
    assert_names(&message, &["Activ", "1000..1100"]);
}

#[test]
fn metal1_or_activ_past_the_edge_fails() {
    let mut library = kit_cells();
    for name in KIT_CELLS {
        remove_layer(&mut library, name, METAL1);
        add(&mut library, name, rectangle(METAL1, -10, -220, width(name) + 10, 220));
        add(&mut library, name, rectangle(METAL1, -10, 3560, width(name) + 10, 4000));
    }
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &["Metal1", "10 nm", "no field"]);

    let mut library = kit_cells();
    for name in KIT_CELLS {
        remove_layer(&mut library, name, ACTIV);
        add(&mut library, name, rectangle(ACTIV, -5, -150, width(name) + 5, 150));
        add(&mut library, name, rectangle(ACTIV, -5, 3630, width(name) + 5, 3930));
        add(&mut library, name, rectangle(CONT, 160, -80, 320, 80));
        add(&mut library, name, rectangle(CONT, 160, 3700, 320, 3860));
    }
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &["Activ", "5 nm", "no field"]);
}

#[test]
fn missing_rail_fails() {
    let mut library = kit_cells();
    for name in KIT_CELLS {
        remove_layer(&mut library, name, METAL1);
        add(&mut library, name, rectangle(METAL1, 0, -220, width(name), 220));
    }
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &["Metal1", "-220..220"]);
}

#[test]
fn second_nwell_band_fails() {
    let message = failure(measure(&strip_in_every_cell(NWELL, 500, 600, 240), &KIT_CELLS));
    assert_names(&message, &["NWell", "500..600, 1750..4170"]);
}

#[test]
fn psd_outside_the_nwell_fails() {
    let mut library = kit_cells();
    for name in KIT_CELLS {
        remove_layer(&mut library, name, PSD);
        add(&mut library, name, rectangle(PSD, -70, -180, width(name) + 70, 180));
        add(&mut library, name, rectangle(PSD, -70, 1740, width(name) + 70, 3600));
    }
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &["pSD", "1740..3600", "1750..4170"]);
}

#[test]
fn psd_without_tie_band_fails() {
    let mut library = kit_cells();
    for name in KIT_CELLS {
        remove_layer(&mut library, name, PSD);
        add(&mut library, name, rectangle(PSD, -70, 1760, width(name) + 70, 3600));
    }
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &["pSD", "1760..3600"]);
}

// ----------------------------------------------------------------------
// Clearance
// ----------------------------------------------------------------------

#[test]
fn clearance_takes_the_least_in_either_order() {
    // Nearest at the right edge of inv_1, then at the left edge of fill_1
    for (inverter, filler, least) in [((1120, 1320), (130, 330), 120), ((120, 320), (150, 350), 120)] {
        let mut library = kit_cells();
        add(&mut library, INV, rectangle(METAL2, inverter.0, 1000, inverter.1, 2000));
        add(&mut library, FILL, rectangle(METAL2, filler.0, 1000, filler.1, 2000));
        for order in [[INV, FILL, DFF], [DFF, FILL, INV]] {
            let measured = measure(&library, &order).unwrap();
            assert_eq!(measured.clearance["Metal2"], least);
        }
    }

    let mut library = kit_cells();
    add(&mut library, FILL, rectangle(METAL1, 209, 1000, 271, 2000));
    for order in [[INV, FILL, DFF], [DFF, FILL, INV]] {
        assert_eq!(measure(&library, &order).unwrap().clearance["Metal1"], 209);
    }
}

// ----------------------------------------------------------------------
// Tie contacts
// ----------------------------------------------------------------------

fn replace_fill_ties(library: &mut GdsLibrary, bottom: (i32, i32, i32, i32)) {
    remove_layer(library, FILL, CONT);
    add(library, FILL, rectangle(CONT, bottom.0, bottom.1, bottom.2, bottom.3));
    add(library, FILL, rectangle(CONT, 160, 3700, 320, 3860));
}

#[test]
fn tie_contact_of_another_size_fails_in_either_order() {
    let mut library = kit_cells();
    replace_fill_ties(&mut library, (155, -85, 325, 85));
    let message = failure(measure(&library, &[INV, FILL, DFF]));
    assert_names(&message, &[FILL, "170 nm", "160 nm", INV]);
    let message = failure(measure(&library, &[FILL, INV, DFF]));
    assert_names(&message, &["VDD tie of sg13g2_fill_1", "160 nm", "170 nm", "VSS tie of sg13g2_fill_1"]);
}

#[test]
fn tie_contact_not_square_fails() {
    let mut library = kit_cells();
    replace_fill_ties(&mut library, (160, -80, 321, 80));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "161 by 160"]);
}

#[test]
fn tie_offset_one_nanometre_off_fails() {
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, CONT);
    add(&mut library, FILL, rectangle(CONT, 161, -80, 321, 80));
    add(&mut library, FILL, rectangle(CONT, 161, 3700, 321, 3860));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "x = 241 nm", "240 nm", INV]);
}

#[test]
fn tie_pitch_one_nanometre_off_fails() {
    let mut library = kit_cells();
    cell(&mut library, DFF).elems.retain(|element| {
        !matches!(element, GdsElement::GdsBoundary(b) if b.layer == CONT && b.xy[0] == GdsPoint::new(640, -80))
    });
    add(&mut library, DFF, rectangle(CONT, 641, -80, 801, 80));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &["VSS tie of sg13g2_dfrbpq_1", "481 nm", "480 nm"]);
}

#[test]
fn tie_without_contact_fails() {
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, CONT);
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "no Cont on the VSS tie"]);
}

#[test]
fn single_contact_ties_leave_the_pitch_unmeasured() {
    let message = failure(measure(&kit_cells(), &[FILL]));
    assert_names(&message, &["tie pitch is not measured"]);
}

// ----------------------------------------------------------------------
// Library form
// ----------------------------------------------------------------------

#[test]
fn database_unit_other_than_one_nanometre_fails() {
    let mut library = kit_cells();
    library.units = gds21::GdsUnits::new(1e-4, 1e-10);
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &["database unit"]);
}

#[test]
fn cell_height_differing_by_one_nanometre_fails() {
    let mut library = kit_cells();
    cell(&mut library, FILL).elems.retain(|element| {
        !matches!(element, GdsElement::GdsBoundary(b) if b.layer == 189)
    });
    let boundary = GdsElement::GdsBoundary(GdsBoundary {
        layer: 189,
        datatype: 4,
        xy: GdsPoint::vec(&[(0, 0), (480, 0), (480, 3781), (0, 3781), (0, 0)]),
        ..Default::default()
    });
    add(&mut library, FILL, boundary);
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "3781"]);
}

#[test]
fn cell_without_boundary_fails() {
    let mut library = kit_cells();
    cell(&mut library, DFF).elems.retain(|element| {
        !matches!(element, GdsElement::GdsBoundary(b) if b.layer == 189)
    });
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[DFF, "prBoundary"]);
}

#[test]
fn placed_cell_inside_a_measured_cell_fails() {
    let mut library = kit_cells();
    let reference = GdsStructRef { name: FILL.to_string(), xy: GdsPoint::new(0, 0), ..Default::default() };
    add(&mut library, INV, GdsElement::GdsStructRef(reference));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[INV, "flat"]);
}

#[test]
fn slanted_edge_fails_naming_cell_and_layer() {
    let mut library = kit_cells();
    add(&mut library, DFF, outline(METAL1, &[(5000, 1000), (5200, 1000), (5300, 1200), (5000, 1200)]));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[DFF, "Metal1", "neither horizontal nor vertical"]);
}

fn rail_path(y: i32, path_type: Option<i16>, x0: i32, x1: i32) -> GdsElement {
    GdsElement::GdsPath(GdsPath {
        layer: METAL1,
        datatype: 0,
        xy: GdsPoint::vec(&[(x0, y), (x1, y)]),
        width: Some(440),
        path_type,
        ..Default::default()
    })
}

#[test]
fn rails_drawn_as_paths_measure_alike() {
    let kit = measure(&kit_cells(), &KIT_CELLS).unwrap();
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, METAL1);
    add(&mut library, FILL, rail_path(0, None, 0, 480));
    add(&mut library, FILL, rail_path(3780, Some(2), 220, 260));
    assert_eq!(measure(&library, &KIT_CELLS).unwrap(), kit);
}

#[test]
fn round_ended_path_fails() {
    let mut library = kit_cells();
    remove_layer(&mut library, FILL, METAL1);
    add(&mut library, FILL, rail_path(0, Some(1), 0, 480));
    add(&mut library, FILL, rail_path(3780, None, 0, 480));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "Metal1", "path type 1"]);
}

#[test]
fn bent_path_and_box_elements_are_read() {
    let mut library = kit_cells();
    let bend = GdsPath {
        layer: METAL2,
        datatype: 0,
        xy: GdsPoint::vec(&[(100, 1000), (300, 1000), (300, 2000)]),
        width: Some(40),
        path_type: Some(4),
        begin_extn: Some(30),
        end_extn: Some(0),
        ..Default::default()
    };
    add(&mut library, FILL, GdsElement::GdsPath(bend));
    assert_eq!(measure(&library, &KIT_CELLS).unwrap().clearance["Metal2"], 70);

    let mut library = kit_cells();
    let corner = GdsBox {
        layer: METAL2,
        boxtype: 0,
        xy: [(150, 1000), (400, 1000), (400, 1200), (150, 1200), (150, 1000)].map(|(x, y)| GdsPoint::new(x, y)),
        ..Default::default()
    };
    add(&mut library, FILL, GdsElement::GdsBox(corner));
    assert_eq!(measure(&library, &KIT_CELLS).unwrap().clearance["Metal2"], 80);
}

#[test]
fn odd_path_width_fails() {
    let mut library = kit_cells();
    let path = GdsPath {
        layer: METAL2,
        datatype: 0,
        xy: GdsPoint::vec(&[(100, 1000), (300, 1000)]),
        width: Some(41),
        ..Default::default()
    };
    add(&mut library, FILL, GdsElement::GdsPath(path));
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "Metal2", "path width 41"]);
}

#[test]
fn cell_held_twice_fails() {
    let mut library = kit_cells();
    let copy = cell(&mut library, FILL).clone();
    library.structs.push(copy);
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "2 times"]);
}

#[test]
fn boundary_off_the_origin_fails() {
    let mut library = kit_cells();
    cell(&mut library, FILL).elems.retain(|element| {
        !matches!(element, GdsElement::GdsBoundary(b) if b.layer == 189)
    });
    let boundary = GdsElement::GdsBoundary(GdsBoundary {
        layer: 189,
        datatype: 4,
        xy: GdsPoint::vec(&[(1, 0), (481, 0), (481, 3780), (1, 3780), (1, 0)]),
        ..Default::default()
    });
    add(&mut library, FILL, boundary);
    let message = failure(measure(&library, &KIT_CELLS));
    assert_names(&message, &[FILL, "prBoundary", "(1, 0)"]);
}

// ----------------------------------------------------------------------
// LEF values and assembly
// ----------------------------------------------------------------------

const TECH: &str = "LAYER Metal1
  TYPE ROUTING ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  SPACINGTABLE
  WIDTH 0.00 0.18 ;
END Metal1
";

#[test]
fn kit_lef_gives_site_and_pitches() {
    let lef = kit_folder().join("lef");
    let pitches = Pitches::read(&lef.join("sg13g2_stdcell.lef"), &lef.join("sg13g2_tech.lef")).unwrap();
    assert_eq!(
        pitches,
        Pitches {
            site:          480,
            site_height:   3780,
            metal1_pitch:  420,
            metal1_offset: 0,
            metal2_pitch:  480,
            metal2_offset: 0,
        }
    );
}

#[test]
fn lef_statement_forms() {
    assert_eq!(lef_layer_value(TECH, "Metal1", "PITCH").unwrap(), 420);
    assert_eq!(lef_layer_value(TECH, "Metal1", "OFFSET").unwrap(), 0);
    assert_eq!(lef_layer_value("LAYER Metal1\n PITCH 0.42; # pitch\nEND Metal1\n", "Metal1", "PITCH").unwrap(), 420);
    let site = "SITE CoreSite\n CLASS CORE ;\n SIZE 0.48 BY 3.78 ;\nEND CoreSite\n";
    assert_eq!(lef_site_size(site, "CoreSite").unwrap(), (480, 3780));
}

#[test]
fn garbled_lef_fails() {
    let cases = [
        (TECH.replace("  PITCH 0.42 ;\n", ""), "no PITCH"),
        (TECH.replace("PITCH 0.42", "PITCH 0.42 0.42"), "not one value"),
        (TECH.replace("PITCH 0.42", "PITCH 0.4205"), "not a whole number of nanometres"),
        (TECH.replace("PITCH 0.42", "PITCH wide"), "not a decimal number"),
        (TECH.replace("PITCH 0.42 ;", "PITCH 0.42"), "PITCH"),
        (TECH.replace("END Metal1\n", ""), "no END Metal1"),
        (format!("{TECH}{TECH}"), "appears 2 times"),
        (TECH.replace("WIDTH 0.00 0.18 ;", "WIDTH 0.00 0.18"), "unfinished statement"),
        (TECH.replace("Metal1", "Metal9"), "no LAYER Metal1"),
    ];
    for (text, words) in cases {
        let message = format!("{:#}", lef_layer_value(&text, "Metal1", "PITCH").expect_err(words));
        assert_names(&message, &[words]);
    }

    let site = "SITE CoreSite\n SIZE 0.48 3.78 ;\nEND CoreSite\n";
    assert!(lef_site_size(site, "CoreSite").is_err());
    assert!(lef_site_size("SITE Other\n SIZE 0.48 BY 3.78 ;\nEND Other\n", "CoreSite").is_err());
}

#[test]
fn micrometres_to_nanometres() {
    let exact = [("0.48", 480), ("-0.22", -220), ("4", 4000), ("0.0", 0), ("0.4800", 480), (".5", 500), ("+1.005", 1005)];
    for (text, value) in exact {
        assert_eq!(nanometres(text).unwrap(), value, "{text}");
    }
    for text in ["", ".", "1e3", "0.0005", "0.4801", "1,5", "-", "99999999999999999999"] {
        assert!(nanometres(text).is_err(), "{text}");
    }
}

fn kit_parts() -> (Measurement, Pitches) {
    let lef = kit_folder().join("lef");
    (
        measure(&kit_cells(), &KIT_CELLS).unwrap(),
        Pitches::read(&lef.join("sg13g2_stdcell.lef"), &lef.join("sg13g2_tech.lef")).unwrap(),
    )
}

#[test]
fn site_height_other_than_the_cells_fails() {
    let (measurement, mut pitches) = kit_parts();
    pitches.site_height = 3779;
    let message = failure(Template::from_parts(measurement, pitches));
    assert_names(&message, &["CoreSite", "3779", "3780"]);
}

#[test]
fn cell_width_off_the_site_grid_fails() {
    let (measurement, mut pitches) = kit_parts();
    pitches.site = 481;
    let message = failure(Template::from_parts(measurement, pitches));
    assert_names(&message, &["481 nm sites"]);
}

#[test]
fn height_off_the_metal1_pitch_fails() {
    let (measurement, mut pitches) = kit_parts();
    pitches.metal1_pitch = 425;
    let message = failure(Template::from_parts(measurement, pitches));
    assert_names(&message, &["Metal1", "425"]);
}

#[test]
fn zero_pitch_fails() {
    let (measurement, mut pitches) = kit_parts();
    pitches.metal2_pitch = 0;
    let message = failure(Template::from_parts(measurement, pitches));
    assert_names(&message, &["Metal2 PITCH", "0 nm"]);
}
