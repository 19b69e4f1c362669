// ======================================================================
// lef_reader.rs    OpenROAD reads every built and committed LEF
// ======================================================================

mod common;

use std::path::{Path, PathBuf};

use emitcells::draw::repair_macro_line;
use emitcells::lef_reader::{judge, kit_lefs, openroad_path, read_lef};

fn kit() -> Vec<PathBuf> {
    kit_lefs(Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT is set")))
}

fn views(folder: &str) -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = std::fs::read_dir(folder)
        .unwrap_or_else(|error| panic!("{folder}: {error}; run make first"))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ending| ending == "lef"))
        .collect();
    found.sort();
    found
}

// ----------------------------------------------------------------------
// Every view
// ----------------------------------------------------------------------

#[test]
fn openroad_reads_every_built_and_committed_lef() {
    let built = views("build/lef");
    let committed = views("lef");
    assert!(!built.is_empty(), "build/lef holds no LEF; run make first");
    assert!(!committed.is_empty(), "lef/ holds no LEF");
    for lef in built.iter().chain(&committed) {
        read_lef(&openroad_path(), &kit(), lef).unwrap_or_else(|error| panic!("{error:#}"));
    }
}

// ----------------------------------------------------------------------
// Planted cases
// ----------------------------------------------------------------------

#[test]
fn macro_line_semicolon_fails_and_the_repair_passes() {
    let folder = common::scratch("lef_reader", "semicolon");
    let text = std::fs::read_to_string("lef/ltcff_neg_1.lef").unwrap();
    assert!(text.lines().any(|line| line == "MACRO ltcff_neg_1"), "committed LEF lacks the repaired line");

    let stray = folder.join("stray.lef");
    std::fs::write(&stray, text.replace("MACRO ltcff_neg_1\n", "MACRO ltcff_neg_1 ; \n")).unwrap();
    let error = read_lef(&openroad_path(), &kit(), &stray).expect_err("stray semicolon read");
    assert!(format!("{error:#}").contains("stray.lef"), "{error:#}");

    let repaired = folder.join("repaired.lef");
    let stray_text = std::fs::read_to_string(&stray).unwrap();
    std::fs::write(&repaired, repair_macro_line(&stray_text, "ltcff_neg_1").unwrap()).unwrap();
    read_lef(&openroad_path(), &kit(), &repaired).unwrap_or_else(|error| panic!("{error:#}"));

    let again = repair_macro_line(&text, "ltcff_neg_1").expect_err("repaired line repaired twice");
    assert!(format!("{again:#}").contains("found 0"), "{again:#}");
}

#[test]
fn truncated_lef_fails_with_its_name() {
    let folder = common::scratch("lef_reader", "truncated");
    let text = std::fs::read_to_string("lef/ltcff_neg_1.lef").unwrap();
    let truncated = folder.join("truncated.lef");
    std::fs::write(&truncated, &text[..text.len() / 2]).unwrap();
    let error = read_lef(&openroad_path(), &kit(), &truncated).expect_err("truncated LEF read");
    assert!(format!("{error:#}").contains("truncated.lef"), "{error:#}");
}

#[test]
fn missing_openroad_or_lef_fails() {
    let folder = common::scratch("lef_reader", "missing");
    let absent = folder.join("openroad");
    let error = read_lef(&absent, &kit(), Path::new("lef/ltcff_neg_1.lef")).expect_err("absent program ran");
    assert!(format!("{error:#}").contains("openroad"), "{error:#}");

    let error = read_lef(&openroad_path(), &kit(), &folder.join("none.lef")).expect_err("absent LEF read");
    assert!(format!("{error:#}").contains("none.lef"), "{error:#}");
}

// ----------------------------------------------------------------------
// Judging printed lines
// ----------------------------------------------------------------------

#[test]
fn printed_lines_other_than_the_reader_s_own_fail() {
    let kit = vec![PathBuf::from("tech.lef")];
    let lef = Path::new("cell.lef");
    let clean = "[INFO ODB-0227] LEF file: tech.lef, created 19 layers, 70 vias\n\
                 [INFO ODB-0227] LEF file: cell.lef, created 1 library cells\n";
    judge(lef, &kit, clean).unwrap();

    let warned = format!("{clean}[WARNING ODB-0186] macro cell references unknown site CoreSite\n");
    assert!(judge(lef, &kit, &warned).is_err());

    let discarded = "[INFO ODB-0227] LEF file: tech.lef, created 19 layers, 70 vias\n\
                     [INFO ODB-0227] LEF file: cell.lef\n\
                     [ERROR ODB-0292] LEF data from cell.lef is discarded due to errors\n";
    assert!(judge(lef, &kit, discarded).is_err());

    let two_cells = clean.replace("created 1 library cells", "created 2 library cells");
    assert!(judge(lef, &kit, &two_cells).is_err());

    let kit_missing = "[INFO ODB-0227] LEF file: cell.lef, created 1 library cells\n";
    assert!(judge(lef, &kit, kit_missing).is_err());

    assert!(judge(lef, &kit, "").is_err());
}
