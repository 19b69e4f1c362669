// ======================================================================
// characterise_ngspice.rs    typical Liberty against second ngspice runs
// ======================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use emitcells::liberty::{self, Group, Table};

mod common;

const CELL:    &str = "ltcff_neg_1";
const CORNER:  &str = "typ_1p20V_25C";
const VDD:     f64 = 1.2;
const LIBRARY: &str = "build/lib/emitcells_typ_1p20V_25C.lib";
const NETLIST: &str = "build/extracted/ltcff_neg_1.spice";
const AT_ONCE: usize = 4;

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"))
}

fn library() -> Group {
    assert!(Path::new(LIBRARY).is_file(), "no {LIBRARY}: run make lib first");
    liberty::read(Path::new(LIBRARY)).unwrap()
}

fn netlist() -> PathBuf {
    let path = Path::new(NETLIST);
    assert!(path.is_file(), "no {NETLIST}: run make extract first");
    std::fs::canonicalize(path).unwrap()
}

fn header(title: &str) -> String {
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    format!(
        "* {title} at {CORNER}\n.lib {} mos_tt\n.include {}\n.temp 25\n.option method=gear reltol=1e-4 trtol=0.15\n\
         xdut clk d q vdd vss {CELL}\nvvdd vdd 0 {VDD}\nvvss vss 0 0\n",
        models.display(),
        netlist().display(),
    )
}

// Each deck in a folder of its own, a few at once, one thread each. The
// values printed as "name = number" are returned, and a deck whose log
// lacks one that it asked for fails the test.
fn run_all(group: &str, decks: Vec<(String, String, Vec<String>)>) -> Vec<std::collections::BTreeMap<String, Option<f64>>> {
    let osdi = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/osdi");
    let spiceinit = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
        .iter()
        .fold("set num_threads=1\nset ng_nomodcheck\n".to_string(), |text, name| text + &format!("osdi {}\n", osdi.join(name).display()));
    let mut results = Vec::new();
    for chunk in decks.chunks(AT_ONCE) {
        let handles: Vec<_> = chunk
            .iter()
            .cloned()
            .map(|(name, text, names)| {
                let folder = common::scratch(group, &name);
                let spiceinit = spiceinit.clone();
                std::thread::spawn(move || {
                    std::fs::write(folder.join(".spiceinit"), spiceinit).unwrap();
                    std::fs::write(folder.join("deck.sp"), text).unwrap();
                    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().expect("ngspice must be on the PATH");
                    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
                    assert!(output.status.success(), "{name}: ngspice failed\n{log}");
                    names
                        .iter()
                        .map(|wanted| {
                            let found = log.lines().find_map(|line| {
                                let rest = line.trim_start().strip_prefix(wanted.as_str())?.trim_start().strip_prefix('=')?;
                                rest.split_whitespace().next()?.parse::<f64>().ok()
                            });
                            let failed = log.lines().any(|line| line.contains(&format!(" {wanted} ")) && line.contains("failed"));
                            assert!(found.is_some() || failed, "{name}: no value {wanted}\n{log}");
                            (wanted.clone(), found)
                        })
                        .collect()
                })
            })
            .collect();
        results.extend(handles.into_iter().map(|handle| handle.join().unwrap()));
    }
    results
}

fn pwl(points: &[(f64, f64)]) -> String {
    let pairs: Vec<String> = points.iter().map(|(time, volts)| format!("{time:.9e} {volts}")).collect();
    format!("pwl({})", pairs.join(" "))
}

fn table(group: &Group, kind: &str, library: &Group) -> Table {
    Table::of(group.all(kind).next().unwrap_or_else(|| panic!("no {kind}")), library).unwrap()
}

// ----------------------------------------------------------------------
// Clock energy with D held
// ----------------------------------------------------------------------

// Sixteen clock cycles of 10 ns with D held, each edge measured from its
// start to the next edge's start from the fourth cycle on. VDD's energy
// at each edge is Liberty's internal energy. The clock driver's supply
// gives the pin's charge at VDD on each rising edge, which Liberty's pin
// capacitance gives as C V2. Its capacitance is the mean over both held
// states, so each state's charge may differ from it by a fifth.
#[test]
fn clock_energy_with_d_held_agrees_with_a_long_run() {
    let library = library();
    let cell = library.cell(CELL).unwrap();
    let clock = cell.pin("CLK").unwrap();
    let slew = table(cell.pin("Q").unwrap().timing("CLK", "falling_edge").unwrap(), "cell_rise", &library).first[0] * 1e-9;
    let ramp = slew / 0.6;
    let capacitance = clock.number("rise_capacitance").unwrap() * 1e-12;

    let period = 10e-9;
    let cycles = 16;
    let mut decks = Vec::new();
    for held in [false, true] {
        let level = if held { VDD } else { 0.0 };
        let mut text = header(&format!("clock energy with D = Q = {}", held as u8));
        // CLK falls first at 2 ns and rises half a period later.
        text += &format!("vclk clk 0 pulse({VDD} 0 2n {ramp:e} {ramp:e} {:e} {period:e})\n", period / 2.0 - ramp);
        text += &format!("vd d 0 {level}\ncload q 0 1f\n.control\nset num_threads=1\ntran 1p {:e} 0 20p\n", 2e-9 + cycles as f64 * period);
        let mut names = vec!["qlow".to_string(), "qhigh".to_string()];
        text += &format!("meas tran qlow min v(q) from=20n to={:e}\nmeas tran qhigh max v(q) from=20n to={:e}\n", 2e-9 + cycles as f64 * period, 2e-9 + cycles as f64 * period);
        for cycle in 4..cycles {
            let fall = 2e-9 + cycle as f64 * period;
            let rise = fall + period / 2.0;
            text += &format!("meas tran f{cycle} integ i(vvdd) from={fall:e} to={rise:e}\n");
            text += &format!("meas tran r{cycle} integ i(vvdd) from={rise:e} to={:e}\n", rise + period / 2.0);
            text += &format!("meas tran c{cycle} integ i(vclk) from={rise:e} to={:e}\n", rise + period / 2.0);
            names.extend([format!("f{cycle}"), format!("r{cycle}"), format!("c{cycle}")]);
        }
        text += ".endc\n.end\n";
        decks.push((format!("clock_energy_{}", held as u8), text, names));
    }
    let results = run_all("characterise_energy", decks);

    for (held, values) in [false, true].iter().zip(&results) {
        let value = |name: &str| values[name].unwrap_or_else(|| panic!("{name} failed"));
        let q = if *held { value("qlow") } else { value("qhigh") };
        assert!(if *held { q > 0.9 * VDD } else { q < 0.1 * VDD }, "Q moved to {q} V with D held at {held}");
        let count = (cycles - 4) as f64;
        let mean = |prefix: &str| (4..cycles).map(|cycle| value(&format!("{prefix}{cycle}"))).sum::<f64>() / count;
        let fall = -VDD * mean("f");
        let rise = -VDD * mean("r");
        let driver = -VDD * mean("c");

        let when = if *held { "D&Q" } else { "!D&!Q" };
        let group = clock.all("internal_power").find(|group| group.attribute("when") == Some(when)).unwrap();
        let stated_rise = table(group, "rise_power", &library).values[0][0] * 1e-12;
        let stated_fall = table(group, "fall_power", &library).values[0][0] * 1e-12;
        let stated_driver = capacitance * VDD * VDD;
        let near = |stated: f64, measured: f64, share: f64| (stated - measured).abs() <= share * measured.abs().max(stated.abs()) + 0.3e-15;
        assert!(near(stated_rise, rise, 0.1), "when {when}: rise {stated_rise:e} J in Liberty, {rise:e} J from VDD");
        assert!(near(stated_fall, fall, 0.1), "when {when}: fall {stated_fall:e} J in Liberty, {fall:e} J from VDD");
        assert!(near(stated_driver, driver, 0.2), "when {when}: C V2 {stated_driver:e} J in Liberty, the driver gives {driver:e} J");
        let (stated_cycle, cycle) = (stated_rise + stated_fall + stated_driver, rise + fall + driver);
        assert!(near(stated_cycle, cycle, 0.15), "when {when}: {stated_cycle:e} J a cycle in Liberty, {cycle:e} J measured");
    }
}

// ----------------------------------------------------------------------
// Leakage
// ----------------------------------------------------------------------

// An operating point of each state with A1, A3, A6 and Q set by the
// cell's equations. With CLK high, A1 is low, A3 is !D and A6 is !Q. With
// CLK low, A1 is Q and A3 and A6 are !Q.
#[test]
fn leakage_agrees_with_the_supply_current_of_an_operating_point() {
    let library = library();
    let cell = library.cell(CELL).unwrap();
    let volts = |high: bool| if high { VDD } else { 0.0 };
    let mut decks = Vec::new();
    let mut states = Vec::new();
    for clock in [false, true] {
        for data in [false, true] {
            for q in [false, true] {
                let (a1, a3) = if clock { (false, !data) } else { (q, !q) };
                let mut text = header("leakage");
                text += &format!(".option gmin=1e-15 abstol=1e-16\nvclk clk 0 {}\nvd d 0 {}\n", volts(clock), volts(data));
                text += &format!(
                    ".nodeset v(xdut.a1)={} v(xdut.a3)={} v(xdut.a6)={} v(q)={}\n",
                    volts(a1), volts(a3), volts(!q), volts(q),
                );
                text += ".control\nop\nprint i(vvdd)\nprint v(q)\n.endc\n.end\n";
                let name = format!("leakage_{}{}{}", clock as u8, data as u8, q as u8);
                decks.push((name, text, vec!["i(vvdd)".to_string(), "v(q)".to_string()]));
                states.push((clock, data, q));
            }
        }
    }
    let results = run_all("characterise_leakage", decks);
    for ((clock, data, q), values) in states.iter().zip(&results) {
        let settled = values["v(q)"].unwrap();
        assert!((settled - volts(*q)).abs() < 0.1 * VDD, "state {clock} {data} {q}: Q at {settled} V");
        let watts = -VDD * values["i(vvdd)"].unwrap();
        let when = [("CLK", *clock), ("D", *data), ("Q", *q)]
            .iter()
            .map(|(name, high)| if *high { name.to_string() } else { format!("!{name}") })
            .collect::<Vec<_>>()
            .join("&");
        let stated = cell
            .all("leakage_power")
            .find(|group| group.attribute("when") == Some(when.as_str()))
            .unwrap_or_else(|| panic!("no leakage when {when}"))
            .number("value")
            .unwrap()
            * 1e-12;
        assert!((stated - watts).abs() <= 0.02 * watts, "when {when}: {stated:e} W in Liberty, {watts:e} W from VDD");
    }
}

// ----------------------------------------------------------------------
// Setup and the CLK-low width, swept
// ----------------------------------------------------------------------

// One deck for each run of a sweep, 30 ns long at steps of at most 20 ps
fn capture_decks(name: &str, runs: &[(String, String)], extra: &str) -> Vec<(String, String, Vec<String>)> {
    runs.iter()
        .map(|(label, sources)| {
            let mut text = header(name);
            text += sources;
            text += &format!(".control\nset num_threads=1\ntran 1p 30n 0 20p\n{extra}.endc\n.end\n");
            let names = extra.lines().filter_map(|line| line.split_whitespace().nth(2).map(str::to_string)).collect();
            (format!("{name}_{label}"), text, names)
        })
        .collect()
}

// A direct sweep of one constraint. The clock falls at 1 ns, rises at
// 5 ns and falls again at EDGE, and the data source holds D and the load
// for a margin. Q counts as captured where its last crossing of its middle
// towards the captured value comes no later than 10% past the delay with
// a 3 ns margin and it ends within a tenth of that rail. The margin steps
// by 5% from half the stated value to half as much again, then runs at the
// value and 30% short of it.
const EDGE: f64 = 10e-9;

fn direct_clock(ramp: f64) -> String {
    format!("vclk clk 0 {}\n", pwl(&[(0.0, VDD), (1e-9, VDD), (1e-9 + ramp, 0.0), (5e-9, 0.0), (5e-9 + ramp, VDD), (EDGE - ramp / 2.0, VDD), (EDGE + ramp / 2.0, 0.0)]))
}

// D rising the margin before EDGE, with Q at 1 fF
fn setup_data(setup: f64, ramp: f64) -> String {
    format!("vd d 0 {}\ncload q 0 1f\n", pwl(&[(0.0, 0.0), (EDGE - setup - ramp / 2.0, 0.0), (EDGE - setup + ramp / 2.0, VDD)]))
}

fn sweep(group: &str, kind: &str, stated: f64, slew: f64, high: bool, data: impl Fn(f64) -> String) {
    let ramp = slew / 0.6;
    let clock = direct_clock(ramp);
    let edge_word = if high { "rise" } else { "fall" };
    let measure = format!("meas tran tq when v(q)=0.6 {edge_word}=last td={:e}\nmeas tran qend find v(q) at=29n\n", EDGE - ramp / 2.0);

    let reference = capture_decks(kind, &[("reference".to_string(), clock.clone() + &data(3e-9))], &measure);
    let delay = run_all(group, reference)[0]["tq"].unwrap() - EDGE;

    let step = 0.05 * stated;
    let mut margins: Vec<f64> = (0..=20).map(|k| 0.5 * stated + k as f64 * step).collect();
    margins.extend([stated, 0.7 * stated]);
    let runs: Vec<(String, String)> = margins.iter().enumerate().map(|(k, margin)| (format!("{k}"), clock.clone() + &data(*margin))).collect();
    let results = run_all(group, capture_decks(kind, &runs, &measure));
    let ended = |volts: f64| if high { volts > 0.9 * VDD } else { volts < 0.1 * VDD };
    let mut captured: Vec<bool> = results
        .iter()
        .map(|values| values["tq"].is_some_and(|time| time - EDGE <= 1.1 * delay) && ended(values["qend"].unwrap()))
        .collect();
    let short = captured.pop().unwrap();
    let at_stated = captured.pop().unwrap();

    // The sweep passes from one margin on and fails below it, and the
    // stated value lies within a step of that margin.
    let first = captured.iter().position(|&passed| passed).expect("no margin of the sweep captures");
    assert!(captured[first..].iter().all(|&passed| passed), "{captured:?}");
    assert!(first > 0, "the sweep captures from half the stated {kind}: {captured:?}");
    assert!((stated - margins[first]).abs() < step,
            "{kind} {stated:e} s in Liberty, the sweep captures from {:e} s in steps of {step:e} s", margins[first]);
    assert!(at_stated, "the cell does not capture at the stated {kind} {stated:e} s");
    assert!(!short, "the cell still captures 30% short of the stated {kind} {stated:e} s");
}

// Setup with D rising, read from the table at one slew on both pins
fn setup_sweep(slew: f64, group: &str) {
    let library = library();
    let cell = library.cell(CELL).unwrap();
    let timing = cell.pin("D").unwrap().timing("CLK", "setup_falling").unwrap();
    let stated = table(timing, "rise_constraint", &library).at(slew * 1e9, slew * 1e9) * 1e-9;
    sweep(group, "setup", stated, slew, true, |setup| setup_data(setup, slew / 0.6));
}

#[test]
fn setup_agrees_with_a_direct_capture_sweep() {
    setup_sweep(18.6e-12, "characterise_setup");
}

// Halfway between the index points 329.4 and 640.8 ps on both pins, where
// the table is read by interpolation
#[test]
fn setup_between_index_points_agrees_with_a_direct_capture_sweep() {
    setup_sweep(485.1e-12, "characterise_setup_between");
}

// Hold with D rising at the first slews, with Q at its largest load, where
// the loaded search sets the table. The clock's first fall captures 1, D
// falls at 6 ns, and the fall at EDGE captures 0 while D rises again the
// hold time after it.
#[test]
fn the_loaded_hold_agrees_with_a_direct_sweep_at_the_largest_load() {
    let library = library();
    let cell = library.cell(CELL).unwrap();
    let timing = cell.pin("D").unwrap().timing("CLK", "hold_falling").unwrap();
    let constraint = table(timing, "rise_constraint", &library);
    let (slew, stated) = (constraint.first[0] * 1e-9, constraint.values[0][0] * 1e-9);
    let load = cell.pin("Q").unwrap().number("max_capacitance").unwrap() * 1e-12;
    let ramp = slew / 0.6;
    sweep("characterise_hold", "hold", stated, slew, false, |hold| {
        let rise = EDGE + hold;
        format!("vd d 0 {}\ncload q 0 {load:e}\n", pwl(&[(0.0, VDD), (6e-9, VDD), (6e-9 + ramp, 0.0), (rise - ramp / 2.0, 0.0), (rise + ramp / 2.0, VDD)]))
    });
}

// A low pulse of the given width captures 1 at 10 ns and another captures
// 0 at 20 ns, with Q at its largest load and the clock at the first slew
// of the width's table.
#[test]
fn the_clk_low_width_agrees_with_a_direct_sweep_at_the_largest_load() {
    let library = library();
    let cell = library.cell(CELL).unwrap();
    let widths = table(cell.pin("CLK").unwrap().timing("CLK", "min_pulse_width").unwrap(), "fall_constraint", &library);
    let (stated, slew) = (widths.values[0][0] * 1e-9, widths.first[0] * 1e-9);
    let load = cell.pin("Q").unwrap().number("max_capacitance").unwrap() * 1e-12;
    let ramp = slew / 0.6;
    let captures = [10e-9, 20e-9];

    let clock = |width: f64| {
        let mut points = vec![(0.0, VDD), (1e-9, VDD), (1e-9 + ramp, 0.0), (5e-9, 0.0), (5e-9 + ramp, VDD)];
        // A pulse narrower than its ramps turns back halfway between its
        // middles, short of the rail.
        for at in captures {
            points.push((at - ramp / 2.0, VDD));
            if width > ramp {
                points.push((at + ramp / 2.0, 0.0));
                points.push((at + width - ramp / 2.0, 0.0));
            } else {
                points.push((at + width / 2.0, VDD * (0.5 - 0.5 * width / ramp)));
            }
            points.push((at + width + ramp / 2.0, VDD));
        }
        format!("vclk clk 0 {}\n", pwl(&points))
    };
    let data = format!("vd d 0 {}\ncload q 0 {load:e}\n", pwl(&[(0.0, 0.0), (7e-9, 0.0), (7.05e-9, VDD), (17e-9, VDD), (17.05e-9, 0.0)]));
    let measure = format!(
        "meas tran tone when v(q)=0.6 rise=1 td={:e}\nmeas tran tzero when v(q)=0.6 fall=1 td={:e}\n\
         meas tran qone find v(q) at=16.5n\nmeas tran qzero find v(q) at=29n\n",
        captures[0] - ramp / 2.0,
        captures[1] - ramp / 2.0,
    );

    let reference = capture_decks("pulse", &[("reference".to_string(), clock(4e-9) + &data)], &measure);
    let values = &run_all("characterise_pulse", reference)[0];
    let delays = [values["tone"].unwrap() - captures[0], values["tzero"].unwrap() - captures[1]];

    let step = 0.05 * stated;
    let sweep: Vec<f64> = (0..=20).map(|k| 0.5 * stated + k as f64 * step).collect();
    let runs: Vec<(String, String)> = sweep.iter().enumerate().map(|(k, width)| (format!("{k}"), clock(*width) + &data)).collect();
    let results = run_all("characterise_pulse", capture_decks("pulse", &runs, &measure));
    let captured: Vec<bool> = results
        .iter()
        .map(|values| {
            values["tone"].is_some_and(|time| time - captures[0] <= 1.1 * delays[0])
                && values["tzero"].is_some_and(|time| time - captures[1] <= 1.1 * delays[1])
                && values["qone"].unwrap() > 0.9 * VDD
                && values["qzero"].unwrap() < 0.1 * VDD
        })
        .collect();

    let first = captured.iter().position(|&passed| passed).expect("no width of the sweep captures both values");
    assert!(captured[first..].iter().all(|&passed| passed), "{captured:?}");
    assert!(first > 0, "the sweep captures from half the stated width: {captured:?}");
    assert!(sweep[first] - step <= stated && stated <= sweep[first] + 1e-15,
            "CLK-low width {stated:e} s in Liberty, the sweep captures from {:e} s in steps of {step:e} s", sweep[first]);
}

// A low pulse captures 1 at 10 ns and 0 at 20 ns at the first slew of the
// width's table. The LTCFF and ULPFF, whose P6 and N6 read Q, get half
// their Liberty width, taken at 300 fF: with Q at 1 fF they take both
// values, and at 300 fF they lose them, because the pulse ends before Q's
// own edge has turned the feedback. The TGFF, whose latches read only
// their own nodes, gets its Liberty width, taken at 1 fF, and keeps both
// values at 300 fF too. Only the final values are judged, however late Q
// gets there.
#[test]
fn only_cells_whose_latch_reads_q_need_the_loaded_clk_low_width() {
    let library = library();
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let mut decks = Vec::new();
    for (name, share) in [("ltcff_neg_1", 0.5), ("ulpff_neg_1", 0.5), ("tgff_neg_1", 1.0)] {
        let cell = library.cell(name).unwrap();
        let widths = table(cell.pin("CLK").unwrap().timing("CLK", "min_pulse_width").unwrap(), "fall_constraint", &library);
        let (width, ramp) = (share * widths.values[0][0] * 1e-9, widths.first[0] * 1e-9 / 0.6);
        let heavy = cell.pin("Q").unwrap().number("max_capacitance").unwrap() * 1e-12;
        let netlist = std::fs::canonicalize(format!("build/extracted/{name}.spice")).expect("run make extract first");
        let mut points = vec![(0.0, VDD), (1e-9, VDD), (1e-9 + ramp, 0.0), (5e-9, 0.0), (5e-9 + ramp, VDD)];
        for at in [10e-9, 20e-9] {
            points.extend([(at, VDD), (at + ramp, 0.0), (at + width, 0.0), (at + width + ramp, VDD)]);
        }
        for (label, load) in [("light", 1e-15), ("heavy", heavy)] {
            let text = format!(
                "* half the CLK-low width of {name}, Q at {load:e} F\n.lib {} mos_tt\n.include {}\n.temp 25\n\
                 xdut clk d q vdd vss {name}\nvvdd vdd 0 {VDD}\nvvss vss 0 0\nvclk clk 0 {}\n\
                 vd d 0 {}\ncload q 0 {load:e}\n.control\nset num_threads=1\ntran 2p 30n 0 20p\n\
                 meas tran qone find v(q) at=19n\nmeas tran qzero find v(q) at=29.5n\n.endc\n.end\n",
                models.display(),
                netlist.display(),
                pwl(&points),
                pwl(&[(0.0, 0.0), (7e-9, 0.0), (7.05e-9, VDD), (17e-9, VDD), (17.05e-9, 0.0)]),
            );
            decks.push((format!("{name}_{label}"), text, vec!["qone".to_string(), "qzero".to_string()]));
        }
    }
    let results = run_all("characterise_half_width", decks);
    let kept = |values: &std::collections::BTreeMap<String, Option<f64>>| {
        values["qone"].unwrap() > 0.9 * VDD && values["qzero"].unwrap() < 0.1 * VDD
    };
    let outcome: Vec<bool> = results.iter().map(kept).collect();
    assert_eq!(outcome, [true, false, true, false, true, true], "light and heavy for ltcff, ulpff and tgff");
}

// ----------------------------------------------------------------------
// Crossing at the table's setup
// ----------------------------------------------------------------------

fn ns_after(line: &str, before: &str) -> f64 {
    let rest = &line[line.find(before).unwrap_or_else(|| panic!("no {before:?} in {line}")) + before.len()..];
    rest.split_whitespace().next().unwrap().parse().unwrap()
}

// The constraints check's runs at the first slews of the typical table,
// against the direct deck of the sweep at the same margin: Q's last
// crossing of its middle and the delay with a long margin. The decks
// differ in their clock history, so a tenth is allowed.
#[test]
fn the_crossing_at_the_table_setup_agrees_with_a_direct_deck() {
    let folder = common::scratch("characterise_crossing", "check");
    let header = folder.join("header.spice");
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    std::fs::write(&header, format!("* {CORNER}\n.lib {} mos_tt\n.temp 25\n.param vdd={VDD}\n", models.display())).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_emitcells"))
        .args(["constraints", CELL, "--liberty", LIBRARY, "--checks", "limit", "-j", "4"])
        .env("SIGNOFF_CORNER", CORNER)
        .env("SIGNOFF_PROCESS", "tt")
        .env("SIGNOFF_VDD", VDD.to_string())
        .env("SIGNOFF_TEMP", "25")
        .env("SIGNOFF_HEADER", &header)
        .env("SIGNOFF_NETLIST", netlist())
        .env("SIGNOFF_DIR", &folder)
        .output()
        .expect("emitcells runs");
    let printed = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{printed}");
    let line = printed.lines().find(|line| line.starts_with("limit setup rise D 0.0186 CLK 0.0186 ns:")).expect("no first point");
    let crossing = ns_after(line, "Q crosses its middle") * 1e-9;
    let delay = ns_after(line, "ns (") * 1e-9;
    let table_value = ns_after(line, "table") * 1e-9;

    let ramp = 18.6e-12 / 0.6;
    let clock = direct_clock(ramp);
    let measure = format!("meas tran tq when v(q)=0.6 rise=last td={:e}\n", EDGE - ramp / 2.0);
    let runs = [("reference".to_string(), clock.clone() + &setup_data(3e-9, ramp)), ("table".to_string(), clock + &setup_data(table_value, ramp))];
    let results = run_all("characterise_crossing", capture_decks("crossing", &runs, &measure));
    let direct_delay = results[0]["tq"].unwrap() - EDGE;
    let direct_crossing = results[1]["tq"].unwrap() - EDGE;
    assert!((delay - direct_delay).abs() <= 0.1 * direct_delay, "long margin: {delay:e} s in the check, {direct_delay:e} s direct");
    assert!((crossing - direct_crossing).abs() <= 0.1 * direct_crossing, "at {table_value:e} s: {crossing:e} s in the check, {direct_crossing:e} s direct");
    assert!(crossing > delay, "Q crosses at the table's margin no earlier than with a long one");
}
