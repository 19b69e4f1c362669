// ======================================================================
// capture.rs    capture bench on stand-ins, hand sums and a sample
// ======================================================================

use std::path::{Path, PathBuf};

mod common;

use common::bench::{pdk_root, run_deck, Values};

const BENCH:     &str = "benches/capture.sp";
const STAND_INS: &str = "tests/cases/benches";
const SAMPLE:    &str = "tests/fixtures/capture_sample";

// The stand-ins run at a 200 ns period, so that their keepers (about
// 10 ns) have settled a disturbance that flipped nothing before the next
// pulse arrives.
const SLOW: &str = ".param period = 200n setup = 50n\n";

const CELLS:   [&str; 3] = ["ltcff_neg_1", "ulpff_neg_1", "tgff_neg_1"];
const FIGURES: [&str; 6] = [
    "ltcff_neg_1_failures",
    "ulpff_neg_1_failures",
    "tgff_neg_1_failures",
    "ltcff_neg_1_margin_fc",
    "ulpff_neg_1_margin_fc",
    "tgff_neg_1_margin_fc",
];

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

fn absolute(path: &str) -> PathBuf {
    assert!(Path::new(path).is_file(), "no {path}");
    std::fs::canonicalize(path).unwrap()
}

fn stand_in(name: &str) -> PathBuf {
    absolute(&format!("{STAND_INS}/{name}"))
}

struct Run {
    values: Values,
    log:    String,
}

impl Run {
    fn figure(&self, name: &str) -> f64 {
        *self.values.get(name).unwrap_or_else(|| panic!("no {name} in the log\n{}", self.log))
    }

    fn says(&self, text: &str) -> bool {
        self.log.lines().any(|line| line.trim() == text)
    }
}

// The bench between a header that stands for what signoff supplies and
// a tail of parameters, which ngspice takes over the bench's own. A
// control block in front runs in place of the bench's when it quits.
fn run(name: &str, header: &str, front: &str, tail: &str) -> Run {
    let bench = std::fs::read_to_string(BENCH).expect(BENCH);
    let body = bench.trim_end().strip_suffix(".end").expect("the bench ends with .end");
    let deck = format!("* capture, {name}\n{header}{front}{body}\n{tail}.end\n");
    let (values, log) = run_deck("capture", name, &deck, "set numdgt=10\n");
    Run { values, log }
}

fn on_stand_ins(name: &str, file: &str, parameters: &str, tail: &str) -> Run {
    let header = format!(".param vdd = 1.2\n.temp 25\n{parameters}.include {}\n", stand_in(file).display());
    run(name, &header, "", &format!("{SLOW}{tail}"))
}

fn on_extracted(name: &str, section: &str, seed: u64, tail: &str) -> Run {
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let includes: String = CELLS.iter().map(|cell| format!(".include {}\n", absolute(&format!("build/extracted/{cell}.spice")).display())).collect();
    let header = format!(".lib {} {section}\n.option seed={seed}\n.temp 25\n.param vdd = 1.2\n{includes}", models.display());
    run(name, &header, "", tail)
}

fn assert_close(found: f64, wanted: f64, tolerance: f64, what: &str) {
    assert!((found - wanted).abs() <= tolerance, "{what}: {found}, wanted {wanted} within {tolerance}");
}

// ----------------------------------------------------------------------
// Behavioural latches
// ----------------------------------------------------------------------

const NODES: [&str; 10] = [
    "ltcff_a3", "ltcff_a6", "ltcff_q", "ulpff_a3", "ulpff_a6", "ulpff_q", "tgff_m", "tgff_mb", "tgff_s", "tgff_sb",
];

// Every node at 40 fF (24 fC at 1.2 V, past the 16 fC bound) except the
// named ones. Q of the LTCFF and ULPFF has the bench's 2 fF on top.
fn capacitances(weak: &[(&str, f64)]) -> String {
    let mut text = String::new();
    for node in NODES {
        let total = weak.iter().find(|(name, _)| *name == node).map_or(40.0, |(_, femto)| *femto);
        let own = if node.ends_with("_q") { total - 2.0 } else { total };
        text += &format!(".param {node} = {own}f\n");
    }
    text
}

// A node of C flips at C x 0.6 V. The three cells' weakest nodes are
// 8.1, 10.05 and 12.15 fF, or 4.86, 6.03 and 7.29 fC, which the search
// finds as the grid points 4.875, 6.0625 and 7.3125 fC above them. Each
// run puts the weakest node of each cell on another net, so a pulse on
// the wrong net, in the wrong phase or of the wrong sign shows.
#[test]
fn margins_find_the_weakest_node_of_each_cell() {
    let layouts = [
        [("ltcff_a3", 8.1), ("ulpff_a6", 10.05), ("tgff_m", 12.15)],
        [("ltcff_a6", 8.1), ("ulpff_q", 10.05), ("tgff_mb", 12.15)],
        [("ltcff_q", 8.1), ("ulpff_a3", 10.05), ("tgff_s", 12.15)],
        [("none", 0.0), ("none", 0.0), ("tgff_sb", 12.15)],
    ];
    let runs: Vec<Run> = std::thread::scope(|scope| {
        let handles: Vec<_> = layouts
            .iter()
            .enumerate()
            .map(|(index, weak)| scope.spawn(move || on_stand_ins(&format!("weakest_{index}"), "capture_latches.sp", &capacitances(weak), "")))
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });

    for (index, run) in runs.iter().enumerate() {
        let (ltcff, ulpff) = if index == 3 { (16.0, 16.0) } else { (4.875, 6.0625) };
        assert_eq!(run.figure("ltcff_neg_1_margin_fc"), ltcff, "layout {index}");
        assert_eq!(run.figure("ulpff_neg_1_margin_fc"), ulpff, "layout {index}");
        assert_eq!(run.figure("tgff_neg_1_margin_fc"), 7.3125, "layout {index}");
        for cell in CELLS {
            assert_eq!(run.figure(&format!("{cell}_failures")), 0.0, "layout {index}, {cell} at 1 fC");
        }
        assert_eq!(run.says("ltcff_neg_1 holds at the bound, and its margin is at least that"), index == 3);
        assert_eq!(run.says("tgff_neg_1 holds at the bound, and its margin is at least that"), false);
    }
}

// Just past a node's flipping charge every cycle fails, with both stored
// values, and just short of it none does. The LTCFF's A3 flips at
// 4.86 fC and the ULPFF's A6 at 6.03 fC, and the TGFF holds throughout.
#[test]
fn failures_start_at_the_flipping_charge() {
    let weak = capacitances(&[("ltcff_a3", 8.1), ("ulpff_a6", 10.05), ("tgff_s", 12.15)]);
    let charges = [(4.86 * 0.98, [0.0, 0.0, 0.0]), (4.86 * 1.02, [16.0, 0.0, 0.0]), (6.03 * 1.02, [16.0, 16.0, 0.0])];
    let runs: Vec<Run> = std::thread::scope(|scope| {
        let handles: Vec<_> = charges
            .iter()
            .enumerate()
            .map(|(index, (charge, _))| {
                let weak = weak.clone();
                scope.spawn(move || on_stand_ins(&format!("flipping_{index}"), "capture_latches.sp", &weak, &format!(".param charge = {charge}f\n")))
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });

    for ((charge, counts), run) in charges.iter().zip(&runs) {
        for (cell, count) in CELLS.iter().zip(counts) {
            assert_eq!(run.figure(&format!("{cell}_failures")), *count, "{cell} at {charge} fC");
            let margin = run.figure(&format!("{cell}_margin_fc"));
            assert_eq!(margin <= *charge, *count > 0.0, "{cell}: margin {margin} fC against {charge} fC");
        }
    }
}

// The bound is 16 fC at 1 fC. A node at 15.9 fC is found at 15.9375 fC
// and one at 16.08 fC prints the bound and says so, in both orders of
// the LTCFF and ULPFF. The least step is 0.0625 fC. A node of 0.08 fF
// flips at 0.048 fC and the keeper's return, about 0.005 fC, so it fails
// there too, holds at zero and prints 0.0625 fC. One of 0.11 fF flips at
// about 0.071 fC, holds at the least step and prints 0.125 fC.
#[test]
fn search_ends_at_its_bound_and_its_least_step() {
    let cases = [
        ([("ltcff_a3", 26.5), ("ulpff_a6", 26.8), ("tgff_m", 0.08)], [15.9375, 16.0, 0.0625]),
        ([("ltcff_a3", 26.8), ("ulpff_a6", 26.5), ("tgff_m", 0.11)], [16.0, 15.9375, 0.125]),
    ];
    let runs: Vec<Run> = std::thread::scope(|scope| {
        let handles: Vec<_> = cases
            .iter()
            .enumerate()
            .map(|(index, (weak, _))| scope.spawn(move || on_stand_ins(&format!("limits_{index}"), "capture_latches.sp", &capacitances(weak), "")))
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });

    for ((weak, margins), run) in cases.iter().zip(&runs) {
        for ((cell, margin), (node, femto)) in CELLS.iter().zip(margins).zip(weak) {
            assert_eq!(run.figure(&format!("{cell}_margin_fc")), *margin, "{node} at {femto} fF");
            let bounded = run.says(&format!("{cell} holds at the bound, and its margin is at least that"));
            assert_eq!(bounded, *margin == 16.0, "{cell}: the bound's note");
        }
        assert_eq!(run.figure("tgff_neg_1_failures"), 16.0, "a node under 0.2 fF flips in every cycle at 1 fC");
        assert_eq!(run.figure("ltcff_neg_1_failures"), 0.0);
        assert_eq!(run.figure("ulpff_neg_1_failures"), 0.0);
    }
}

// ----------------------------------------------------------------------
// Waveform stand-ins
// ----------------------------------------------------------------------

// The error table of capture_errors.sp: an error just inside each end of
// a window counts and one just outside does not, a node just past VDD/2
// counts and one just short does not, and two windows of one cycle count
// once. An error in cycle 0 or 1 makes a margin of 0.
#[test]
fn failures_count_cycles_with_a_wrong_node_in_a_window() {
    let run = on_stand_ins("errors", "capture_errors.sp", "", "");
    assert_eq!(run.figure("ltcff_neg_1_failures"), 4.0);
    assert_eq!(run.figure("ulpff_neg_1_failures"), 1.0);
    assert_eq!(run.figure("tgff_neg_1_failures"), 6.0);
    assert_eq!(run.figure("ltcff_neg_1_margin_fc"), 0.0);
    assert_eq!(run.figure("ulpff_neg_1_margin_fc"), 16.0);
    assert_eq!(run.figure("tgff_neg_1_margin_fc"), 0.0);
    assert!(run.says("ulpff_neg_1 holds at the bound, and its margin is at least that"));
    assert!(!run.says("ltcff_neg_1 holds at the bound, and its margin is at least that"));
}

// A misnamed net leaves a floating node at the top level that only the
// injection drives, so the transients fail and nothing is printed.
#[test]
fn a_missing_inner_net_prints_no_figure() {
    let run = on_stand_ins("missing", "capture_missing.sp", "", "");
    for name in FIGURES {
        assert!(!run.values.contains_key(name), "{name} without an A6 net\n{}", run.log);
    }
}

// Each pulse steps a 100 fF node by its charge, 1 fC, over the node's
// capacitance, in its own slot, in every one of the 16 cycles, and at no
// other time of the cycle. Its sense follows the pattern's D, pushing a
// node that stores D down while D = 1.
#[test]
fn each_pulse_carries_the_charge_in_its_slot() {
    let pattern = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1];
    let nets: [(&str, f64, f64, f64); 10] = [
        ("xltcff.a3", 4.0 / 16.0, -1.0, 100.0),
        ("xltcff.a6", 9.0 / 16.0, -1.0, 100.0),
        ("q_ltcff", 11.0 / 16.0, 1.0, 102.0),
        ("xulpff.a3", 4.0 / 16.0, -1.0, 100.0),
        ("xulpff.a6", 9.0 / 16.0, -1.0, 100.0),
        ("q_ulpff", 11.0 / 16.0, 1.0, 102.0),
        ("xtgff.m", 2.0 / 16.0, -1.0, 100.0),
        ("xtgff.mb", 4.0 / 16.0, 1.0, 100.0),
        ("xtgff.s", 9.0 / 16.0, 1.0, 100.0),
        ("xtgff.sb", 11.0 / 16.0, -1.0, 100.0),
    ];
    let (period, first) = (200.0, 100.0);
    let mut front = String::from(".control\nrun\n");
    for (index, (net, slot, _, _)) in nets.iter().enumerate() {
        for cycle in 0..16 {
            let start = first + cycle as f64 * period;
            let time = start + slot * period;
            for (label, at) in [("start", start + 1.0), ("before", time - 1.0), ("after", time + 1.0), ("end", start + period - 1.0)] {
                front += &format!("meas tran net{index}_{cycle}_{label} find v({net}) at={at}n\n");
            }
        }
    }
    front += "quit\n.endc\n";
    let header = format!(".param vdd = 1.2\n.temp 25\n.include {}\n", stand_in("capture_charge.sp").display());
    let run = run("charge", &header, &front, SLOW);

    for (index, (net, _, sense, femto)) in nets.iter().enumerate() {
        for (cycle, data) in pattern.iter().enumerate() {
            let wanted = if *data == 0 { sense / femto } else { -sense / femto };
            let value = |label: &str| run.figure(&format!("net{index}_{cycle}_{label}"));
            assert_close(value("after") - value("before"), wanted, 0.01 * wanted.abs(), &format!("{net}, cycle {cycle}, step in V"));
            assert_close(value("end") - value("start"), wanted, 0.01 * wanted.abs(), &format!("{net}, cycle {cycle}, whole cycle in V"));
        }
    }
}

// ----------------------------------------------------------------------
// Extracted cells
// ----------------------------------------------------------------------

// Lines of the extracted netlist: "Cw.. a b farads" and "X.. d g s b
// model ... w=.. l=.."
fn si(text: &str) -> f64 {
    let split = text.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(text.len());
    let (number, suffix) = text.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        _ => panic!("unknown suffix in {text}"),
    };
    number.parse::<f64>().unwrap_or_else(|_| panic!("not a number: {text}")) * scale
}

// Wiring to every other net, plus the gate oxide of the devices it drives
// at Cox = 3.9 e0 / 2.2404 nm (toxo of sg13g2_moslv_parm.lib), 15.4 fF/um2.
// Junctions are left out.
fn node_capacitance(netlist: &str, net: &str) -> f64 {
    let oxide = 3.9 * 8.854e-12 / 2.2404e-9;
    let mut total = 0.0;
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.starts_with("Cw") && words.len() == 4 && (words[1] == net || words[2] == net) {
            total += si(words[3]);
        }
        if line.starts_with('X') && words.len() > 5 && words[2] == net {
            let size = |key: &str| si(words.iter().find_map(|word| word.strip_prefix(key)).expect("w= and l="));
            total += oxide * size("w=") * size("l=");
        }
    }
    total
}

// At tt and 1.2 V the LTCFF's margin is set by A6 (6.9 fC, against
// 9.5 fC at A3 and over the bound at Q). A6 holds about 5.2 fF summed from the netlist,
// so C x VDD/2 is about 3.1 fC. The keepers return charge during the
// flip, so the margin lies above that, and within 1.5 to 3.5 times it.
// A charge twice or half what the bench states would put it near 1.1 or
// 4.4 times.
#[test]
fn ltcff_margin_against_its_a6_charge_by_hand() {
    let netlist = std::fs::read_to_string(absolute("build/extracted/ltcff_neg_1.spice")).unwrap();
    let capacitance = node_capacitance(&netlist, "a6");
    assert!(capacitance > 3e-15 && capacitance < 8e-15, "A6 summed: {capacitance} F");
    let estimate_fc = capacitance * 0.6 * 1e15;

    let run = on_extracted("nominal", "mos_tt", 1, "");
    for cell in CELLS {
        assert_eq!(run.figure(&format!("{cell}_failures")), 0.0, "{cell} at tt, 1.2 V");
    }
    let ratio = run.figure("ltcff_neg_1_margin_fc") / estimate_fc;
    assert!((1.5..=3.5).contains(&ratio), "margin over C x VDD/2: {ratio} ({estimate_fc} fC from C x VDD/2)");
}

// ----------------------------------------------------------------------
// One sample of signoff's, run again in a deck of its own
// ----------------------------------------------------------------------

// signoff draws sample N with the kit's mismatch sections and
// ".option seed=N". The fixture holds the deck, cells and log of one of
// its samples. The same sample is rebuilt here from cornerMOSlv.lib
// mos_tt_mismatch, the seed and the row's parameters alone, run on the
// fixture's cells, and must print the same six figures.
#[test]
fn one_signoff_sample_run_again_gives_its_figures() {
    let deck = std::fs::read_to_string(absolute(&format!("{SAMPLE}/run.sp"))).unwrap();
    let log = std::fs::read_to_string(absolute(&format!("{SAMPLE}/run.log"))).unwrap();
    let cells = absolute(&format!("{SAMPLE}/cells.spice"));

    assert!(deck.lines().any(|line| line.ends_with("cornerMOSlv.lib mos_tt_mismatch")), "the fixture is not a mismatch sample");
    let seed: u64 = deck
        .lines()
        .find_map(|line| line.strip_prefix(".option seed="))
        .expect("the fixture's seed")
        .trim()
        .parse()
        .unwrap();
    let parameter = |name: &str| -> String {
        deck.lines()
            .find_map(|line| line.strip_prefix(&format!(".param {name}=")))
            .unwrap_or_else(|| panic!("no {name} in the fixture"))
            .trim()
            .to_string()
    };
    let vdd = parameter("vdd");
    let tail = format!(".param period={} setup={} charge={}\n", parameter("period"), parameter("setup"), parameter("charge"));

    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let header = format!(".lib {} mos_tt_mismatch\n.option seed={seed}\n.temp 25\n.param vdd={vdd}\n.include {}\n", models.display(), cells.display());
    let again = run("sample", &header, "", &tail);

    for name in FIGURES {
        let signoff = log
            .lines()
            .find_map(|line| line.strip_prefix(&format!("{name} = ")))
            .unwrap_or_else(|| panic!("no {name} in the fixture's log"))
            .trim()
            .parse::<f64>()
            .unwrap();
        assert_eq!(again.figure(name), signoff, "{name} of seed {seed}");
    }
}
