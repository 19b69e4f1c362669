// ======================================================================
// ci_steps.rs    CI's count of solver queries for each cell
// ======================================================================

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::{Duration, SystemTime};

mod common;

// The plans and records of one case folder, copied into build/plan of a
// scratch folder after a marker a minute old. A file named stale is given
// an older time than the marker, so it belongs to an earlier run.
fn counted(case: &str) -> (Vec<Vec<String>>, String) {
    let folder = common::scratch("ci_steps", case);
    let plans = folder.join("build/plan");
    std::fs::create_dir_all(&plans).unwrap();
    let now = SystemTime::now();
    let marker = folder.join("marker");
    std::fs::write(&marker, "").unwrap();
    set_time(&marker, now - Duration::from_secs(60));
    for entry in std::fs::read_dir(Path::new("tests/cases/ci").join(case)).unwrap() {
        let source = entry.unwrap().path();
        let target = plans.join(source.file_name().unwrap());
        std::fs::copy(&source, &target).unwrap();
        let stale = source.file_stem().is_some_and(|stem| stem == "stale");
        set_time(&target, if stale { now - Duration::from_secs(120) } else { now });
    }

    let steps = std::fs::canonicalize(".ci/steps.sh").unwrap();
    let output = Command::new("bash")
        .arg("-c")
        .arg(format!("set -euo pipefail; source '{}'; step_count_queries marker; step_table", steps.display()))
        .current_dir(&folder)
        .env("STEP_FILE", "steps.tsv")
        .output()
        .expect("bash runs");
    let table = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{table}{}", String::from_utf8_lossy(&output.stderr));
    let records = std::fs::read_to_string(folder.join("steps.tsv"))
        .unwrap()
        .lines()
        .map(|line| line.split('\t').map(str::to_string).collect())
        .collect();
    (records, table)
}

fn set_time(path: &PathBuf, time: SystemTime) {
    std::fs::File::options().write(true).open(path).unwrap().set_modified(time).unwrap();
}

fn part<'a>(records: &'a [Vec<String>], name: &str) -> Option<&'a [String]> {
    records.iter().find(|record| record[0] == "part" && record[2] == name).map(|record| &record[3..])
}

fn runs(records: &[Vec<String>]) -> String {
    let lines: Vec<&Vec<String>> = records.iter().filter(|record| record[0] == "runs").collect();
    assert_eq!(lines.len(), 1, "{records:?}");
    lines[0][2].clone()
}

// alpha has more queries than beta and beta the longer time, and gamma
// was unroutable, so its queries come from its record.
#[test]
fn each_cell_has_its_own_line_and_the_total_sums_them() {
    let (records, table) = counted("counted");
    assert_eq!(part(&records, "alpha").unwrap(), ["3700000", "3 queries"], "{table}");
    assert_eq!(part(&records, "beta").unwrap(), ["4000000", "1 query"], "{table}");
    assert_eq!(part(&records, "gamma").unwrap(), ["11500000", "4 queries, unroutable"], "{table}");
    assert_eq!(part(&records, "z3").unwrap(), ["19200000", "8 queries in 2 plans and 1 record"], "{table}");
    assert!(part(&records, "stale").is_none(), "a plan older than the marker was counted");
    assert_eq!(runs(&records), "8 solver queries, 1 cell unroutable");

    let row = |name: &str| table.lines().find(|line| line.starts_with(&format!("  {name} "))).unwrap_or_else(|| panic!("no row {name}:\n{table}"));
    assert!(row("alpha").trim_end().ends_with("3 queries                                      3.7"), "{table}");
    assert!(row("gamma").trim_end().ends_with("11.5"), "{table}");
}

// A plan whose time is a word, one without queries, one that is not TOML
// and a record with a line cut short are each reported unreadable, with
// no time, and no total is claimed. The readable plan beside them is
// still counted.
#[test]
fn unreadable_plans_and_records_are_reported_and_not_counted_as_zero() {
    let (records, table) = counted("broken");
    for (name, kind) in [("worded", "plan"), ("empty", "plan"), ("garbled", "plan"), ("delta", "record")] {
        assert_eq!(part(&records, name).unwrap(), ["-", &format!("{kind} unreadable")], "{table}");
        let row = table.lines().find(|line| line.starts_with(&format!("  {name} "))).unwrap();
        assert!(row.trim_end().ends_with(&format!("{kind} unreadable")), "{name} shows a time: {row}");
    }
    assert_eq!(part(&records, "alpha").unwrap(), ["3700000", "3 queries"], "{table}");
    assert!(part(&records, "z3").is_none(), "a total was given over unreadable plans:\n{table}");
    assert_eq!(runs(&records), "3 plans unreadable, 1 record unreadable, no total, 1 cell unroutable");
}

// Make output as CI reads it, with the records it leaves and the table
fn followed(folder: &Path, output: &str) -> (Vec<Vec<String>>, String) {
    let steps = std::fs::canonicalize(".ci/steps.sh").unwrap();
    let result = Command::new("bash")
        .arg("-c")
        .arg(format!(
            "set -euo pipefail; source '{}'; printf '%s' \"$LINES\" | step_follow_make build > /dev/null; step_table",
            steps.display()
        ))
        .current_dir(folder)
        .env("STEP_FILE", "steps.tsv")
        .env("LINES", output)
        .output()
        .expect("bash runs");
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let records = std::fs::read_to_string(folder.join("steps.tsv"))
        .unwrap()
        .lines()
        .map(|line| line.split('\t').map(str::to_string).collect())
        .collect();
    (records, String::from_utf8_lossy(&result.stdout).to_string())
}

// The characteriser's lines of make output give its step a part for each
// cell and corner and a total. A line in another form records nothing.
#[test]
fn characteriser_counts_reach_the_step_table() {
    let folder = common::scratch("ci_steps", "characterise");
    let output = "build/target/release/emitcells characterise ltcff_neg_1\n\
                  characterise: ltcff_neg_1    typ_1p20V_25C     207 ngspice runs      93.1 s CPU\n\
                  characterise: ltcff_neg_1    slow_1p08V_125C   209 ngspice runs     122.4 s CPU\n\
                  characterise: ltcff_neg_1 fast two ngspice runs 1.0 s CPU\n\
                  characterise: 416 ngspice runs, 215.5 s CPU, 80.2 s wall at -j 4\n";
    let (records, _) = followed(&folder, output);
    let parts: Vec<&Vec<String>> = records.iter().filter(|record| record[0] == "part" && record[1] == "characterise").collect();
    assert_eq!(parts.len(), 2, "{records:?}");
    assert_eq!(parts[0][2..], ["ltcff_neg_1 typ_1p20V_25C", "-", "207 runs, 93.1 s CPU"]);
    assert_eq!(parts[1][2..], ["ltcff_neg_1 slow_1p08V_125C", "-", "209 runs, 122.4 s CPU"]);
    let totals: Vec<&Vec<String>> = records.iter().filter(|record| record[0] == "runs" && record[1] == "characterise").collect();
    assert_eq!(totals.len(), 1, "{records:?}");
    assert_eq!(totals[0][2], "416 ngspice runs, 215.5 s CPU");
}

// Each cell is characterised by a recipe of its own that starts with a
// test, and the three totals add up to one for the step.
#[test]
fn characteriser_totals_of_each_cell_add_up() {
    let folder = common::scratch("ci_steps", "characterise_cells");
    let output = "test ! -f build/extracted/ltcff_neg_1.spice || nice -n 19 build/target/release/emitcells characterise ltcff_neg_1 --figures f\n\
                  characterise: 2000 ngspice runs, 300.5 s CPU, 80.2 s wall at -j 8\n\
                  characterise: 1500 ngspice runs, 200.7 s CPU, 60.0 s wall at -j 8\n\
                  characterise: 9 ngspice runs, 1 s CPU, 1.0 s wall at -j 8\n\
                  characterise: 2100 ngspice runs, 310.0 s CPU, 90.0 s wall at -j 8\n";
    let (records, table) = followed(&folder, output);
    let commands = records.iter().filter(|record| record[0] == "command" && record[1] == "characterise").count();
    assert_eq!(commands, 1, "{records:?}");
    let totals: Vec<&Vec<String>> = records.iter().filter(|record| record[0] == "runs" && record[1] == "characterise").collect();
    assert_eq!(totals.len(), 1, "{records:?}");
    assert_eq!(totals[0][2], "5600 ngspice runs, 811.2 s CPU", "{table}");
}

// The block's recipe lines start its step, its flow time is a timed part
// and each corner's slack an untimed one. Lines in another form, and a
// recipe that only names build/block, record nothing of their own.
#[test]
fn block_flow_time_and_slack_reach_the_step_table() {
    let folder = common::scratch("ci_steps", "block");
    let output = "build/target/release/emitcells verilog ltcff_neg_1\n\
                  FLOW_HOME=/opt/orfs/flow block/flow.sh\n\
                  block: flow 44.8 s wall, 4 cores\n\
                  block: flow 44 s wall, 4 cores\n\
                  touch build/block/routed.done\n\
                  CORNER=typ_1p20V_25C NETLIST=build/block/6_final.v SDC=block/emitcells_block.sdc \\\n    \
                  sta -no_splash -exit block/timing.tcl > build/block/timing_typ_1p20V_25C.txt\n\
                  grep '^timing: ' build/block/timing_typ_1p20V_25C.txt\n\
                  timing: typ_1p20V_25C    setup slack 2.531 ns  hold slack 0.095 ns\n\
                  timing: slow_1p08V_125C  setup slack -0.119 ns  hold slack 0.162 ns\n\
                  timing: fast_1p32V_m40C  setup slack two ns  hold slack 0.1 ns\n";
    let (records, table) = followed(&folder, output);

    let parts: Vec<&Vec<String>> = records.iter().filter(|record| record[0] == "part").collect();
    assert_eq!(parts.len(), 3, "{records:?}");
    assert_eq!(parts[0][1..], ["block", "flow", "44800000", "OpenROAD-flow-scripts at 4 cores"]);
    assert_eq!(parts[1][1..], ["block", "typ_1p20V_25C", "-", "setup 2.531 ns, hold 0.095 ns"]);
    assert_eq!(parts[2][1..], ["block", "slow_1p08V_125C", "-", "setup -0.119 ns, hold 0.162 ns"]);

    let commands = records.iter().filter(|record| record[0] == "command" && record[1] == "block").count();
    assert_eq!(commands, 2, "{records:?}");
    let order: Vec<&str> = table.lines().filter_map(|line| line.split_whitespace().next()).collect();
    let place = |name: &str| order.iter().position(|step| *step == name).unwrap_or_else(|| panic!("no {name}:\n{table}"));
    assert!(place("verilog") < place("block") && place("block") < place("cargo"), "{table}");
    let flow = table.lines().find(|line| line.starts_with("  flow ")).unwrap_or_else(|| panic!("{table}"));
    assert!(flow.trim_end().ends_with("44.8"), "{table}");
}
