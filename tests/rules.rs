// ======================================================================
// rules.rs    tests of the rules table reader
// ======================================================================

use emitcells::rules::{ConditionalSpace, Kind, RuleTable, Sense};
use std::fs;
use std::path::{Path, PathBuf};

const KIT:        &str = "ihp-sg13g2";
const DRC:        &str = "libs.tech/klayout/tech/drc";
const MAIN_DECK:  &str = "ihp-sg13g2.drc";
const EXTRA_DECK: &str = "rule_decks/sg13g2_maximal.drc";
const VALUE_FILE: &str = "rule_decks/sg13g2_tech_default.json";

const GATE_ANGLE_RULE: &str =
    "output(\"Gat.f\", \"45-degree and 90-degree angles for GatPoly on Activ area are not allowed\")";

const WIDE_SPACE: ConditionalSpace = ConditionalSpace { space_nm: 220, width_nm: 300, run_length_nm: 1000 };

const REQUIRED: [&str; 38] = [
    "Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "V1.a", "V1.b", "V1.c", "V1.c1",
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
    edited_many(test, &[(file, from, to)])
}

fn edited_many(test: &str, edits: &[(&str, &str, &str)]) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rules").join(test);
    if root.exists() {
        fs::remove_dir_all(&root).unwrap();
    }
    copy_tree(&case("main_stricter"), &root);

    for (file, from, to) in edits {
        let path = root.join(KIT).join(DRC).join(file);
        let text = fs::read_to_string(&path).unwrap();
        assert!(text.contains(from), "{} does not contain {from:?}", path.display());
        fs::write(&path, text.replacen(from, to, 1)).unwrap();
    }
    root
}

// Second M1.e block reading the keys M1_e2, M1_e2_w and M1_e2_cr
fn second_wide_space(test: &str, width: &str) -> PathBuf {
    let block = [
        "  # Rule M1.e: Min. space of Metal1 lines if, at least one line is wider than 0.3 µm and the",
        "  # parallel run is more than 1.0 µm is 0.22 um",
        "  m1_e2_value = drc_rules['M1_e2'].to_f",
        "  m1_e2_width = drc_rules['M1_e2_w'].to_f / 2",
        "  m1_e2_length = drc_rules['M1_e2_cr'].to_f",
        "  metal1_drw.output('M1.e', \"M1.e : #{m1_e2_width} #{m1_e2_length} #{m1_e2_value} um\")",
        "",
        "  # Rule V1.a:",
    ]
    .join("\n");
    let keys = format!("\"M1_e2\": 0.22,\n  \"M1_e2_w\": {width},\n  \"M1_e2_cr\": 1.0,\n  \"LBE_h\"");
    edited_many(test, &[(MAIN_DECK, "  # Rule V1.a:", &block), (VALUE_FILE, "\"LBE_h\"", &keys)])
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

// ----------------------------------------------------------------------
// Space beside wide lines
// ----------------------------------------------------------------------

#[test]
fn installed_kit_gives_wide_metal1_space_with_width_and_run_length() {
    let table = installed();
    let kit_folder = pdk_root().join(KIT);
    assert_eq!(table.conditional_space_nm("M1.e").unwrap(), WIDE_SPACE);

    let rule = table.rule("M1.e").unwrap();
    assert_eq!((rule.kind, rule.sense, rule.value), (Kind::Space, Sense::Min, 0.22));
    let width = rule.width.as_ref().expect("M1.e has a width");
    let run_length = rule.run_length.as_ref().expect("M1.e has a run length");
    assert_eq!((width.value, run_length.value), (0.3, 1.0));

    for (source, key) in [(width, "\"M1_e_w\""), (run_length, "\"M1_e_cr\"")] {
        assert_eq!(source.file, format!("{DRC}/{VALUE_FILE}"));
        let text = fs::read_to_string(kit_folder.join(&source.file)).unwrap();
        let line = text.lines().nth(source.line - 1).unwrap();
        assert!(line.contains(key), "M1.e names line {} of the JSON, which reads {line}", source.line);
    }
}

#[test]
fn installed_kit_states_wide_metal1_space_in_the_main_deck_only() {
    let table = installed();
    let rule = table.rule("M1.e").unwrap();

    // The comment runs over two lines and closes with the stated value.
    let stated: Vec<(String, f64)> = rule.sources.iter().map(|source| (source.file.clone(), source.value)).collect();
    let metal1_deck = format!("{DRC}/rule_decks/beol/5_16_metal1.drc");
    assert_eq!(stated, [(metal1_deck, 0.22), (format!("{DRC}/{VALUE_FILE}"), 0.22)]);
}

#[test]
fn rules_without_conditions_hold_no_width_or_run_length() {
    let table = installed();
    for name in REQUIRED.iter().filter(|name| **name != "M1.e") {
        let rule = table.rule(name).unwrap();
        assert!(rule.width.is_none() && rule.run_length.is_none(), "{name} holds a condition");
    }
    assert!(!table.to_toml().contains("[rules.\"M1.b\".width]"));
}

#[test]
fn deck_copy_gives_wide_metal1_space() {
    for case_name in ["main_stricter", "extra_stricter"] {
        let table = RuleTable::from_kit(&case(case_name), KIT).unwrap();
        assert_eq!(table.conditional_space_nm("M1.e").unwrap(), WIDE_SPACE);

        let rule = table.rule("M1.e").unwrap();
        let lines: Vec<usize> = rule.sources.iter().map(|source| source.line).collect();
        assert_eq!(lines, [65, 26]);
        assert_eq!(rule.width.as_ref().unwrap().line, 27);
        assert_eq!(rule.run_length.as_ref().unwrap().line, 28);
    }
}

#[test]
fn missing_width_key_fails_with_the_rule_name() {
    let root = edited("missing_width_key", VALUE_FILE, "\"M1_e_w\": 0.3,", "");
    let error = error_of(&root);
    assert!(error.contains("M1.e") && error.contains("M1_e_w"), "{error}");
}

#[test]
fn block_not_reading_the_width_key_fails_with_the_rule_name() {
    let root = edited("width_not_read", MAIN_DECK, "m1_e_width = drc_rules['M1_e_w'].to_f / 2", "m1_e_width = 0.15");
    let error = error_of(&root);
    assert!(error.contains("M1.e") && error.contains("M1_e_w"), "{error}");
}

#[test]
fn block_not_reading_the_run_length_key_fails_with_the_rule_name() {
    let root = edited("run_length_not_read", MAIN_DECK, "m1_e_length = drc_rules['M1_e_cr'].to_f", "m1_e_length = 1.0");
    let error = error_of(&root);
    assert!(error.contains("M1.e") && error.contains("M1_e_cr"), "{error}");
}

#[test]
fn width_key_read_without_a_width_in_the_comment_fails() {
    let root = edited("width_not_named", MAIN_DECK, "at least one line is wider", "at least one line is broader");
    let error = error_of(&root);
    assert!(error.contains("M1.e") && error.contains("M1_e_w"), "{error}");
}

#[test]
fn garbled_run_length_fails_with_name_file_and_line() {
    let root = edited("garbled_run_length", VALUE_FILE, "\"M1_e_cr\": 1.0,", "\"M1_e_cr\": \"1.0 um\",");
    let error = error_of(&root);
    assert!(error.contains("M1.e") && error.contains("sg13g2_tech_default.json line 28"), "{error}");
}

#[test]
fn wide_space_stated_twice_alike_keeps_both_sources() {
    let root = second_wide_space("wide_space_alike", "0.3");
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    assert_eq!(table.conditional_space_nm("M1.e").unwrap(), WIDE_SPACE);
    assert_eq!(table.rule("M1.e").unwrap().sources.len(), 4);
}

#[test]
fn wide_space_stated_twice_with_unlike_widths_fails() {
    let root = second_wide_space("wide_space_unlike", "0.35");
    let error = error_of(&root);
    assert!(error.contains("M1.e"), "{error}");
}

#[test]
fn wide_space_in_the_extra_deck_fails_with_the_rule_name() {
    let stated = "output(\"M1.e\", \"Min. space of Metal1 lines if, at least one line is wider than 0.3 µm and \
                  the parallel run is more than 1.0 µm = 0.22\")";
    let root = edited("wide_space_extra", EXTRA_DECK, GATE_ANGLE_RULE, stated);
    let error = error_of(&root);
    assert!(error.contains("M1.e") && error.contains("sg13g2_maximal.drc line 70"), "{error}");
}

#[test]
fn wide_space_without_width_fails_with_the_rule_name() {
    let mut table = installed();
    table.rules.get_mut("M1.e").unwrap().width = None;
    let error = table.conditional_space_nm("M1.e").unwrap_err().to_string();
    assert!(error.contains("M1.e") && error.contains("width"), "{error}");

    let mut table = installed();
    table.rules.get_mut("M1.e").unwrap().run_length = None;
    let error = table.conditional_space_nm("M1.e").unwrap_err().to_string();
    assert!(error.contains("M1.e") && error.contains("run-length"), "{error}");
}

#[test]
fn wide_space_of_a_rule_without_conditions_fails_with_its_name() {
    let table = installed();
    let error = table.conditional_space_nm("M1.b").unwrap_err().to_string();
    assert!(error.contains("M1.b"), "{error}");
    let error = table.conditional_space_nm("M1.a").unwrap_err().to_string();
    assert!(error.contains("M1.a"), "{error}");
}

#[test]
fn wide_space_width_one_nanometre_off_the_grid_fails() {
    let root = edited("width_off_grid", VALUE_FILE, "\"M1_e_w\": 0.3,", "\"M1_e_w\": 0.301,");
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    let error = table.conditional_space_nm("M1.e").unwrap_err().to_string();
    assert!(error.contains("M1.e") && error.contains("width"), "{error}");
}

#[test]
fn wide_space_width_one_grid_step_up_passes() {
    let root = edited("width_on_grid", VALUE_FILE, "\"M1_e_w\": 0.3,", "\"M1_e_w\": 0.305,");
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    assert_eq!(table.conditional_space_nm("M1.e").unwrap().width_nm, 305);
}

#[test]
fn wide_space_run_length_one_nanometre_off_the_grid_fails() {
    let root = edited("run_length_off_grid", VALUE_FILE, "\"M1_e_cr\": 1.0,", "\"M1_e_cr\": 1.001,");
    let table = RuleTable::from_kit(&root, KIT).unwrap();
    let error = table.conditional_space_nm("M1.e").unwrap_err().to_string();
    assert!(error.contains("M1.e") && error.contains("run length"), "{error}");
}

#[test]
fn wide_space_with_a_value_that_is_not_a_number_fails() {
    let mut table = installed();
    table.rules.get_mut("M1.e").unwrap().run_length.as_mut().unwrap().value = f64::NAN;
    let error = table.conditional_space_nm("M1.e").unwrap_err().to_string();
    assert!(error.contains("M1.e"), "{error}");
}

#[test]
fn toml_round_trip_keeps_width_and_run_length() {
    let table = installed();
    let back = RuleTable::from_toml(&table.to_toml()).unwrap();
    let rule = back.rule("M1.e").unwrap();
    assert_eq!(rule.width, table.rule("M1.e").unwrap().width);
    assert_eq!(rule.run_length, table.rule("M1.e").unwrap().run_length);
    assert_eq!(back.conditional_space_nm("M1.e").unwrap(), WIDE_SPACE);
}

// The parser names the line and the column, not the rule.
#[test]
fn toml_with_a_garbled_width_fails() {
    let text = installed().to_toml().replacen("value = 0.3\n", "value = \"0.3 um\"\n", 1);
    let line = text.lines().position(|line| line == "value = \"0.3 um\"").unwrap() + 1;
    assert_eq!(text.lines().nth(line - 4).unwrap(), "[rules.\"M1.e\".width]");
    let error = format!("{:#}", RuleTable::from_toml(&text).unwrap_err());
    assert!(error.contains(&format!("line {line}")), "{error}");
}
