// ======================================================================
// rules.rs    tests of the rules table reader
// ======================================================================

use emitcells::rules::{Kind, RuleTable, Sense};
use std::fs;
use std::path::{Path, PathBuf};

const KIT:        &str = "ihp-sg13g2";
const DRC:        &str = "libs.tech/klayout/tech/drc";
const MAIN_DECK:  &str = "ihp-sg13g2.drc";
const EXTRA_DECK: &str = "rule_decks/sg13g2_maximal.drc";
const VALUE_FILE: &str = "rule_decks/sg13g2_tech_default.json";

const GATE_ANGLE_RULE: &str =
    "output(\"Gat.f\", \"45-degree and 90-degree angles for GatPoly on Activ area are not allowed\")";

const REQUIRED: [&str; 37] = [
    "Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d", "NW.c", "NW.d", "NW.e",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j", "LU.a", "LU.b",
];

// ----------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root"))
}

fn installed() -> RuleTable {
    RuleTable::from_kit(&pdk_root(), KIT).expect("the installed kit gives a rules table")
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/rules").join(name)
}

fn copy_tree(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.path().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            fs::copy(entry.path(), target).unwrap();
        }
    }
}

// scratch copy with one edit
fn edited(test: &str, file: &str, from: &str, to: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rules").join(test);
    if root.exists() {
        fs::remove_dir_all(&root).unwrap();
    }
    copy_tree(&case("main_stricter"), &root);

    let path = root.join(KIT).join(DRC).join(file);
    let text = fs::read_to_string(&path).unwrap();
    assert!(text.contains(from), "{} does not contain {from:?}", path.display());
    fs::write(&path, text.replacen(from, to, 1)).unwrap();
    root
}

fn contact_width(value: &str) -> String {
    format!("output(\"Cnt.a\", \"Min. and max. Cont width = {value}\")")
}

fn error_of(root: &Path) -> String {
    match RuleTable::from_kit(root, KIT) {
        Ok(_) => panic!("the kit under {} gave a table", root.display()),
        Err(error) => format!("{error:#}"),
    }
}

// ----------------------------------------------------------------------
// Installed kit
// ----------------------------------------------------------------------

#[test]
fn installed_kit_gives_every_required_rule_with_a_source() {
    let table = installed();
    let kit_folder = pdk_root().join(KIT);
    assert_eq!(table.grid_nm, 5);

    for name in REQUIRED {
        let rule = table.rule(name).unwrap();
        assert!(!rule.sources.is_empty(), "{name} has no source");
        for source in &rule.sources {
            let text = fs::read_to_string(kit_folder.join(&source.file))
                .unwrap_or_else(|_| panic!("{name} names {} which is not in the kit", source.file));
            assert!(source.line >= 1 && source.line <= text.lines().count(), "{name} names line {}", source.line);
        }
    }
}

#[test]
fn installed_kit_values() {
    let table = installed();

    assert_eq!(table.length_nm("Cnt.f", Kind::Space).unwrap(), 110);
    assert_eq!(table.length_nm("Gat.c", Kind::Extension).unwrap(), 180);
    assert_eq!(table.area_um2("M1.d").unwrap(), 0.09);
    assert_eq!(table.area_um2("M2.d").unwrap(), 0.144);
    assert_eq!(table.length_nm("M2.a", Kind::Width).unwrap(), 200);
    assert_eq!(table.length_nm("M2.b", Kind::Space).unwrap(), 210);
    assert_eq!(table.length_nm("LU.a", Kind::Distance).unwrap(), 20_000);
    assert_eq!(table.rule("LU.b").unwrap().sense, Sense::Max);
    assert_eq!(table.length_nm("M1.c1", Kind::Enclosure).unwrap(), 50);
}

#[test]
fn installed_kit_sources_name_deck_comment_and_json_key() {
    let table = installed();

    let metal2 = table.rule("M2.a").unwrap();
    let files: Vec<&str> = metal2.sources.iter().map(|source| source.file.as_str()).collect();
    assert_eq!(files, [format!("{DRC}/rule_decks/beol/5_17_metaln.drc"), format!("{DRC}/{VALUE_FILE}")]);

    let latchup = table.rule("LU.b").unwrap();
    let json = &latchup.sources[1];
    let text = fs::read_to_string(pdk_root().join(KIT).join(&json.file)).unwrap();
    let line = text.lines().nth(json.line - 1).unwrap();
    assert!(line.contains("\"LU_b\""), "LU.b json source points at {line}");

    let contact = table.rule("Cnt.f").unwrap();
    assert_eq!(contact.sources.len(), 1);
    assert_eq!(contact.sources[0].file, format!("{DRC}/{EXTRA_DECK}"));
}

#[test]
fn toml_round_trip_is_equal() {
    let table = installed();
    let text = table.to_toml();
    assert_eq!(RuleTable::from_toml(&text).unwrap(), table);
}

#[test]
fn garbled_toml_fails() {
    let text = installed().to_toml().replacen("kind = \"space\"", "kind = \"spacing\"", 1);
    assert!(RuleTable::from_toml(&text).is_err());
}

#[test]
fn kit_that_is_not_installed_fails() {
    let error = format!("{:#}", RuleTable::from_kit(&pdk_root(), "nokit").unwrap_err());
    assert!(error.contains("nokit"), "{error}");
}

// ----------------------------------------------------------------------
// Asking for a rule
// ----------------------------------------------------------------------

#[test]
fn kind_mismatch_fails_with_the_rule_name() {
    let table = installed();

    let error = table.length_nm("Cnt.f", Kind::Width).unwrap_err().to_string();
    assert!(error.contains("Cnt.f"), "{error}");
    let error = table.area_um2("Cnt.f").unwrap_err().to_string();
    assert!(error.contains("Cnt.f"), "{error}");
    let error = table.length_nm("M1.d", Kind::Area).unwrap_err().to_string();
    assert!(error.contains("M1.d"), "{error}");
    let error = table.length_nm("M1.d", Kind::Space).unwrap_err().to_string();
    assert!(error.contains("M1.d"), "{error}");
}

#[test]
fn absent_rule_fails_with_its_name() {
    let table = installed();
    let error = table.length_nm("Cnt.z", Kind::Space).unwrap_err().to_string();
    assert!(error.contains("Cnt.z"), "{error}");
    let error = table.area_um2("M9.d").unwrap_err().to_string();
    assert!(error.contains("M9.d"), "{error}");
}

#[test]
fn length_one_nanometre_off_the_grid_fails() {
    let root = edited("off_grid", VALUE_FILE, "\"Act_a\": 0.15,", "\"Act_a\": 0.151,");
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    let error = table.length_nm("Act.a", Kind::Width).unwrap_err().to_string();
    assert!(error.contains("Act.a"), "{error}");
}

#[test]
fn length_one_grid_step_up_passes() {
    let root = edited("on_grid", VALUE_FILE, "\"Act_a\": 0.15,", "\"Act_a\": 0.155,");
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    assert_eq!(table.length_nm("Act.a", Kind::Width).unwrap(), 155);
}

#[test]
fn area_is_not_held_to_the_grid() {
    let root = edited("area_off_grid", EXTRA_DECK, "Metal1 area (µm²) = 0.09", "Metal1 area (µm²) = 0.0912");
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    assert_eq!(table.area_um2("M1.d").unwrap(), 0.0912);
}

// ----------------------------------------------------------------------
// Small deck copies
// ----------------------------------------------------------------------

#[test]
fn main_deck_stricter_wins() {
    let table = RuleTable::from_kit(&case("main_stricter"), KIT).unwrap();
    assert_eq!(table.length_nm("Cnt.b", Kind::Space).unwrap(), 180);
    assert_eq!(table.length_nm("LU.b", Kind::Distance).unwrap(), 20_000);
}

#[test]
fn extra_deck_stricter_wins() {
    let table = RuleTable::from_kit(&case("extra_stricter"), KIT).unwrap();
    assert_eq!(table.length_nm("Cnt.b", Kind::Space).unwrap(), 190);
    assert_eq!(table.length_nm("LU.b", Kind::Distance).unwrap(), 19_000);
}

#[test]
fn rule_in_both_decks_keeps_both_sources() {
    let table = RuleTable::from_kit(&case("main_stricter"), KIT).unwrap();
    let rule = table.rule("Cnt.b").unwrap();
    let stated: Vec<(String, usize, f64)> =
        rule.sources.iter().map(|source| (source.file.clone(), source.line, source.value)).collect();
    assert_eq!(
        stated,
        [
            (format!("{DRC}/{MAIN_DECK}"),  31, 0.18),
            (format!("{DRC}/{VALUE_FILE}"), 10, 0.18),
            (format!("{DRC}/{EXTRA_DECK}"), 40, 0.17),
        ]
    );
}

#[test]
fn value_comes_from_the_key_the_deck_reads() {
    let table = RuleTable::from_kit(&case("main_stricter"), KIT).unwrap();

    // The JSON also holds Cnt_f and M2_a, which no deck reads.
    assert_eq!(table.length_nm("Cnt.f", Kind::Space).unwrap(), 110);
    assert_eq!(table.length_nm("M2.a", Kind::Width).unwrap(), 200);
    assert_eq!(table.rule("M2.a").unwrap().sources[1].line, 24);
    assert_eq!(table.rule("LU.b").unwrap().sources[1].line, 17);
}

#[test]
fn missing_rule_fails_with_its_name() {
    let root = edited(
        "missing_rule",
        EXTRA_DECK,
        "output(\"Cnt.f\", \"Min. Cont on Activ space to GatPoly = 0.11\")",
        "output(\"Cnt.h\", \"Cont must be covered with Metal1\")",
    );
    let error = error_of(&root);
    assert!(error.contains("Cnt.f"), "{error}");
}

#[test]
fn missing_json_key_fails_with_the_rule_name() {
    let root = edited("missing_key", VALUE_FILE, "\"Cnt_e\": 0.14,", "");
    let error = error_of(&root);
    assert!(error.contains("Cnt.e") && error.contains("Cnt_e"), "{error}");
}

#[test]
fn garbled_extra_value_fails_with_name_file_and_line() {
    let root = edited("garbled_extra", EXTRA_DECK, "(end cap) = 0.18", "(end cap) = 0.1 8");
    let error = error_of(&root);
    assert!(error.contains("Gat.c") && error.contains("sg13g2_maximal.drc line 21"), "{error}");
}

#[test]
fn garbled_json_value_fails_with_name_file_and_line() {
    let root = edited("garbled_json", VALUE_FILE, "\"Cnt_d\": 0.07,", "\"Cnt_d\": \"0.07 um\",");
    let error = error_of(&root);
    assert!(error.contains("Cnt.d") && error.contains("sg13g2_tech_default.json line 12"), "{error}");
}

#[test]
fn garbled_comment_value_fails_with_name_file_and_line() {
    let root = edited("garbled_comment", MAIN_DECK, "is 0.21µm.", "is O.21µm.");
    let error = error_of(&root);
    assert!(error.contains("Act.b") && error.contains("ihp-sg13g2.drc line 11"), "{error}");
}

#[test]
fn fixed_size_stated_twice_alike_passes() {
    let root = edited("fixed_alike", EXTRA_DECK, GATE_ANGLE_RULE, &contact_width("0.16"));
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    assert_eq!(table.length_nm("Cnt.a", Kind::Width).unwrap(), 160);
    assert_eq!(table.rule("Cnt.a").unwrap().sources.len(), 3);
}

#[test]
fn fixed_size_stated_twice_unlike_fails() {
    let root = edited("fixed_unlike", EXTRA_DECK, GATE_ANGLE_RULE, &contact_width("0.17"));
    let error = error_of(&root);
    assert!(error.contains("Cnt.a"), "{error}");
}

#[test]
fn decks_disagreeing_on_kind_fail() {
    let root = edited("kind_conflict", EXTRA_DECK, "Min. Cont space = 0.17", "Min. Cont width = 0.17");
    let error = error_of(&root);
    assert!(error.contains("Cnt.b"), "{error}");
}
