// ======================================================================
// check.rs    counts, static check and ngspice agreement
// ======================================================================

use emitcells::check::{self, Drive, Report};
use emitcells::netlist::{self, parse_cdl, Polarity};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

// Rows of the cell table of EmitCells Architecture, Section 2, for the
// cells that have a CDL file in cells/.
const CELL_TABLE: [(&str, u32, u32); 3] = [
    // cell         devices  clock devices
    ("ltcff_neg_1", 16,      4),
    ("ulpff_neg_1", 22,      4),
    ("tgff_neg_1",  24,      12),
];

const SUPPLY_VOLTS: f64 = 1.2;
const TOLERANCE:    f64 = 0.1;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/check").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("check").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn check_case(path: &Path, folder: &str) -> Report {
    check::check_file(path, &scratch(folder)).unwrap()
}

fn faults_of(report: &Report) -> String {
    report.faults().join("\n")
}

fn error_of(text: &str) -> String {
    format!("{:#}", parse_cdl(text).unwrap_err())
}

// ----------------------------------------------------------------------
// Counts
// ----------------------------------------------------------------------

#[test]
fn cells_match_the_cell_table_and_pass() {
    for (cell, devices, clock_devices) in CELL_TABLE {
        let report = check_case(&root().join(format!("cells/{cell}.cdl")), cell);
        assert_eq!(report.cell, cell);
        assert_eq!(report.counts.devices, devices, "{cell} devices");
        assert_eq!(report.counts.clock_devices, clock_devices, "{cell} clock devices");
        assert!(report.passed(), "{cell}\n{}", faults_of(&report));
        assert_eq!(report.states.len(), 8);
    }
}

#[test]
fn ltcff_clock_devices_are_those_gated_by_clk() {
    let subckts = netlist::read_cdl(&root().join("cells/ltcff_neg_1.cdl")).unwrap();
    let counts = check::counts(&subckts[0]);
    assert_eq!(counts.clock_nets, ["CLK"]);
    let gated: Vec<&str> = subckts[0]
        .devices
        .iter()
        .filter(|device| device.gate == "CLK")
        .map(|device| device.name.as_str())
        .collect();
    assert_eq!(gated, ["MP1", "MN1", "MP4", "MN4"]);
}

#[test]
fn clock_fan_out_two_inverters_deep() {
    let report = check_case(&case("tg_master_slave.cdl"), "tg_master_slave");
    assert_eq!(report.counts.devices, 24);
    assert_eq!(report.counts.clock_devices, 12);
    assert_eq!(report.counts.clock_nets, ["CLK", "CLKB", "CLKBB"]);
    assert!(report.passed(), "{}", faults_of(&report));
}

#[test]
fn clock_fan_out_stops_at_anything_but_an_inverter() {
    let subckts = netlist::read_cdl(&case("clock_gated.cdl")).unwrap();
    let counts = check::counts(&subckts[0]);
    assert_eq!(counts.clock_nets, ["CLK", "CLKB"]);
    assert_eq!(counts.devices, 19);
    assert_eq!(counts.clock_devices, 10);
    assert_eq!(check::inverter_input(&subckts[0], "CLKB").as_deref(), Some("CLK"));
    assert_eq!(check::inverter_input(&subckts[0], "GB").as_deref(), Some("G"));
    for net in ["G", "H", "CLKBB", "N1", "VDD", "VSS"] {
        assert_eq!(check::inverter_input(&subckts[0], net), None, "{net}");
    }
}

// ----------------------------------------------------------------------
// Static check
// ----------------------------------------------------------------------

#[test]
fn ltcff_states_follow_its_equations() {
    let report = check_case(&root().join("cells/ltcff_neg_1.cdl"), "ltcff_equations");
    for state in &report.states {
        let level = |net: &str| match state.net(net).unwrap().drive {
            Drive::High => true,
            Drive::Low => false,
            other => panic!("{}: {net} is {other:?}", state.label),
        };
        let (clock, data, stored) = (state.clock, state.data[0], state.stored[0]);
        let a3 = if clock { !data } else { !stored };
        assert_eq!(level("A1"), !(clock || a3), "{}", state.label);
        assert_eq!(level("A3"), a3, "{}", state.label);
        assert_eq!(level("A6"), !stored, "{}", state.label);
        assert_eq!(level("Q"), stored, "{}", state.label);
    }
    assert_eq!(report.storage, ["Q", "A1", "A3", "A6"]);
    assert_eq!(report.internal, ["n1", "X1", "Y", "X2"]);
}

#[test]
fn each_bit_of_a_two_bit_cell_is_checked() {
    let report = check_case(&case("ltcff_two_bit.cdl"), "two_bit");
    assert_eq!((report.counts.devices, report.counts.clock_devices), (32, 8));
    assert_eq!(report.inputs, ["D0", "D1"]);
    assert_eq!(report.outputs, ["Q0", "Q1"]);
    assert_eq!(report.states.len(), 32);
    assert!(report.passed(), "{}", faults_of(&report));
    for state in &report.states {
        for (bit, stored) in state.stored.iter().enumerate() {
            let drive = state.net(&format!("Q{bit}")).unwrap().drive;
            assert_eq!(drive, if *stored { Drive::High } else { Drive::Low }, "{}", state.label);
        }
    }
    assert!(report.states.iter().any(|state| state.label == "CLK=1 D0=1 D1=0 Q0=0 Q1=1"));
}

#[test]
fn floating_gate_net_fails() {
    let report = check_case(&case("ltcff_floating_a6.cdl"), "floating");
    let faults = faults_of(&report);
    assert!(!report.passed());
    assert_eq!(faults, "CLK=0 D=0 Q=1: no stable state holds Q=1\nCLK=0 D=0 Q=1: A6 floating");
}

#[test]
fn net_driven_to_both_rails_fails() {
    let report = check_case(&case("ltcff_contention_a1.cdl"), "contention");
    let faults = faults_of(&report);
    assert!(!report.passed());
    assert!(faults.contains("CLK=1 D=0 Q=0: A1 in contention"), "{faults}");
    assert!(faults.contains("CLK=1 D=0 Q=1: A1 in contention"), "{faults}");
    assert!(!faults.contains("CLK=1 D=1"), "{faults}");
}

#[test]
fn report_file_lists_every_state() {
    let folder = scratch("report_file");
    let report = check::check_file(&root().join("cells/ltcff_neg_1.cdl"), &folder).unwrap();
    let text = fs::read_to_string(folder.join("ltcff_neg_1.txt")).unwrap();
    assert_eq!(text, report.to_text());
    assert!(text.contains("devices         16\n"));
    assert!(text.contains("clock devices   4\n"));
    assert!(text.contains("result          pass\n"));
    assert_eq!(text.lines().filter(|line| line.ends_with("pass") && line.starts_with(['0', '1'])).count(), 8);
}

#[test]
fn missing_ports_stop_the_check() {
    let text = ".SUBCKT bare CLK D VDD VSS\nMN1 A D VSS VSS sg13_lv_nmos w=420n l=130n\n.ENDS\n";
    let subckts = parse_cdl(text).unwrap();
    let error = format!("{:#}", check::check_subckt(&subckts[0]).unwrap_err());
    assert!(error.contains("lacks D or Q"), "{error}");

    let refused = [
        (".SUBCKT bare CLK D Q RN VDD VSS\n.ENDS\n", "port RN"),
        (".SUBCKT bare CLK D0 Q0 D2 Q2 VDD VSS\n.ENDS\n", "from 0 without gaps"),
        (".SUBCKT bare CLK D Q D1 Q1 VDD VSS\n.ENDS\n", "mixes a plain D"),
        (".SUBCKT bare CLK D01 Q01 VDD VSS\n.ENDS\n", "port D01"),
        (".SUBCKT bare D Q VDD VSS\n.ENDS\n", "no CLK port"),
        (".SUBCKT bare CLK D Q VDD\n.ENDS\n", "no VSS port"),
        (".SUBCKT bare CLK VDD VSS\n.ENDS\n", "no D and Q ports"),
    ];
    for (text, expected) in refused {
        let error = format!("{:#}", check::check_subckt(&parse_cdl(text).unwrap()[0]).unwrap_err());
        assert!(error.contains(expected), "expected {expected:?}, got {error:?}");
    }
}

// Inverter from one net to another, as a CDL device pair
fn inverter(name: &str, input: &str, output: &str) -> String {
    format!(
        "MP{name} {output} {input} VDD VDD sg13_lv_pmos w=840n l=130n\n\
         MN{name} {output} {input} VSS VSS sg13_lv_nmos w=420n l=130n\n"
    )
}

// Q is one node of an even ring of inverters, so the ring is one storage
// loop of the given length that holds either value.
fn ring(length: usize) -> String {
    let node = |index: usize| if index == 0 { "Q".to_string() } else { format!("R{index}") };
    let mut text = ".SUBCKT ring CLK D Q VDD VSS\n".to_string();
    for index in 0..length {
        text += &inverter(&index.to_string(), &node(index), &node((index + 1) % length));
    }
    text + ".ENDS\n"
}

#[test]
fn storage_loop_length_limit() {
    let report = check::check_subckt(&parse_cdl(&ring(12)).unwrap()[0]).unwrap();
    assert_eq!(report.storage.len(), 12);
    assert!(report.passed(), "{}", faults_of(&report));

    let error = format!("{:#}", check::check_subckt(&parse_cdl(&ring(13)).unwrap()[0]).unwrap_err());
    assert!(error.contains("has more than 12 nets"), "{error}");
}

// Q sits in one latch and every further latch is free, so each doubles
// the stable states of every combination of inputs and stored value.
fn latches(free: usize) -> String {
    let mut text = ".SUBCKT latches CLK D Q VDD VSS\n".to_string();
    text += &inverter("Q0", "Q", "QB");
    text += &inverter("Q1", "QB", "Q");
    for index in 0..free {
        text += &inverter(&format!("L{index}A"), &format!("L{index}"), &format!("L{index}B"));
        text += &inverter(&format!("L{index}B"), &format!("L{index}B"), &format!("L{index}"));
    }
    text + ".ENDS\n"
}

#[test]
fn stable_state_limit() {
    let report = check::check_subckt(&parse_cdl(&latches(4)).unwrap()[0]).unwrap();
    assert_eq!(report.states.len(), 8 * 16);
    assert!(report.passed(), "{}", faults_of(&report));
    assert!(report.states.iter().any(|state| state.label == "CLK=1 D=0 Q=1 (stable state 16)"));

    let error = format!("{:#}", check::check_subckt(&parse_cdl(&latches(5)).unwrap()[0]).unwrap_err());
    assert!(error.contains("more than 16 stable states"), "{error}");
}

// Ports only, so every stored value is lost, but the states are all
// enumerated up to the bit limit.
fn bits(count: usize) -> String {
    let data: Vec<String> = (0..count).map(|bit| format!("D{bit}")).collect();
    let outputs: Vec<String> = (0..count).map(|bit| format!("Q{bit}")).collect();
    format!(".SUBCKT wide CLK {} {} VDD VSS\n.ENDS\n", data.join(" "), outputs.join(" "))
}

#[test]
fn bit_count_limit() {
    let report = check::check_subckt(&parse_cdl(&bits(6)).unwrap()[0]).unwrap();
    assert_eq!(report.states.len(), 2 << 12);
    assert!(report.faults().iter().any(|fault| fault.ends_with("Q5 floating")));

    let error = format!("{:#}", check::check_subckt(&parse_cdl(&bits(7)).unwrap()[0]).unwrap_err());
    assert!(error.contains("has 7 bits, more than the 6"), "{error}");
}

// ----------------------------------------------------------------------
// CDL reader
// ----------------------------------------------------------------------

#[test]
fn reader_takes_kit_forms() {
    let text = "\
* header
.subckt inv A
+ Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.000u
+ l=130.00n ng=2
MN0 Y A VSS VSS SG13_LV_NMOS m=3 w=740.00n l=130n
.ends inv
";
    let subckts = parse_cdl(text).unwrap();
    assert_eq!(subckts.len(), 1);
    assert_eq!(subckts[0].ports, ["A", "Y", "VDD", "VSS"]);
    let [pmos, nmos] = subckts[0].devices.as_slice() else { panic!("two devices expected") };
    assert_eq!((pmos.polarity, pmos.width, pmos.length, pmos.fingers), (Polarity::P, 1000, 130, 2));
    assert_eq!((nmos.polarity, nmos.width, nmos.length, nmos.fingers), (Polarity::N, 2220, 130, 3));
    assert_eq!((pmos.drain.as_str(), pmos.gate.as_str(), pmos.source.as_str(), pmos.bulk.as_str()), ("Y", "A", "VDD", "VDD"));
}

#[test]
fn kit_cell_library_reads_except_its_diodes() {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let path = Path::new(&pdk_root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl");
    let text = fs::read_to_string(&path).unwrap();

    let mut read = 0;
    let mut refused = 0;
    let mut with_diodes = 0;
    for block in text.split(".ENDS").filter(|block| block.contains(".SUBCKT")) {
        let block = format!("{block}.ENDS\n");
        let has_diode = block.lines().any(|line| line.starts_with('D'));
        with_diodes += usize::from(has_diode);
        match parse_cdl(&block) {
            Ok(subckts) => {
                assert!(!has_diode);
                for device in &subckts[0].devices {
                    assert!(device.width >= 150 && device.width % 5 == 0, "{}", device.name);
                    assert!(device.length >= 130 && device.length % 5 == 0, "{}", device.name);
                }
                read += 1;
            }
            Err(error) => {
                assert!(has_diode, "{error:#}");
                assert!(format!("{error:#}").contains("unknown element D"), "{error:#}");
                refused += 1;
            }
        }
    }
    assert!(read > 70, "{read} kit cells read");
    assert!(with_diodes > 0);
    assert_eq!(refused, with_diodes);
}

#[test]
fn garbled_file_fails_with_its_line_number() {
    let error = format!("{:#}", check::check_file(&case("ltcff_garbled.cdl"), &scratch("garbled")).unwrap_err());
    assert!(error.contains("line 17: bad size 84On"), "{error}");
}

#[test]
fn each_unreadable_line_fails_with_its_number() {
    let header = ".SUBCKT cell CLK D Q VDD VSS\n";
    let good = "MN1 A CLK VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1\n";
    let cases = [
        (format!("{header}{good}X1 A B inv\n.ENDS\n"), "line 3: unknown element X1"),
        (format!("{header}{good}MN2 A CLK VSS\n.ENDS\n"), "line 3: device MN2 has no bulk"),
        (format!("{header}MN2 A CLK VSS VSS w=1u l=1u\n.ENDS\n"), "line 2: device MN2 has no model"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos w=4.2.0u l=130n\n.ENDS\n"), "line 2: bad size 4.2.0u"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos w=420n l=\n.ENDS\n"), "line 2: bad size"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos w=-420n l=130n\n.ENDS\n"), "line 2: bad size -420n"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos w=420p l=130n\n.ENDS\n"), "line 2: bad size 420p"),
        (format!("{header}MN2 A B VSS VSS sg13_hv_nmos w=420n l=130n\n.ENDS\n"), "line 2: device MN2 has unknown model sg13_hv_nmos"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos l=130n\n.ENDS\n"), "line 2: device MN2 has no w"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos w=420n l=130n ad=0\n.ENDS\n"), "line 2: device MN2 has unknown parameter ad"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos w=420n l=130n m=0\n.ENDS\n"), "line 2: bad count 0"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos w=420n l=130n ng=1.5\n.ENDS\n"), "line 2: bad count 1.5"),
        (format!("{header}MN2 A B VSS VSS sg13_lv_nmos w=420n w=420n l=130n\n.ENDS\n"), "line 2: device MN2 gives w twice"),
        (format!("{header}{good}{good}.ENDS\n"), "line 3: second device named MN1"),
        (format!("{good}{header}.ENDS\n"), "line 1: device MN1 outside a .SUBCKT"),
        (format!("* cell\n\n{header}{good}"), "line 3: .SUBCKT cell has no .ENDS"),
        (format!("{header}{good}.ENDS other\n"), "line 3: .ENDS other closes .SUBCKT cell"),
        (format!("{header}{header}.ENDS\n"), "line 2: .SUBCKT inside cell before its .ENDS"),
        (format!("{header}.ENDS\n.ENDS\n"), "line 3: .ENDS outside a .SUBCKT"),
        (format!("{header}.PARAM w=1u\n.ENDS\n"), "line 2: unknown statement .PARAM"),
        (format!("+ w=1u\n{header}.ENDS\n"), "line 1: continuation line with nothing to continue"),
        (".SUBCKT\n.ENDS\n".to_string(), "line 1: .SUBCKT without a name"),
    ];
    for (text, expected) in cases {
        let error = error_of(&text);
        assert!(error.contains(expected), "expected {expected:?}, got {error:?}");
    }
}

#[test]
fn sizes_are_whole_nanometres() {
    let read = [
        ("840n", 840),
        ("840.00n", 840),
        ("0.84u", 840),
        ("1.000u", 1000),
        ("1.12U", 1120),
        ("8.4e-7", 840),
        ("0.00000013", 130),
        ("1e-9", 1),
        ("13e1n", 130),
    ];
    for (text, nanometres) in read {
        assert_eq!(netlist::nanometres(text).unwrap(), nanometres, "{text}");
    }
    let refused = ["840.5n", "0.8405u", "1e-10", "0n", "0.0u", "", "u", ".n", "-1u", "+1u", "84On", "1e999", "1.2e"];
    for text in refused {
        assert!(netlist::nanometres(text).is_err(), "{text}");
    }
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

fn command(folder: &Path, arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_emitcells"))
        .arg("check")
        .args(arguments)
        .current_dir(folder)
        .output()
        .unwrap()
}

#[test]
fn command_prints_counts_and_writes_report() {
    let folder = scratch("command");
    let cell = root().join("cells/ltcff_neg_1.cdl");
    let cell = cell.to_str().unwrap();

    let output = command(&folder, &[cell, "--expect", "16", "4"]);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(printed.contains("devices  16"), "{printed}");
    assert!(printed.contains("clock devices   4"), "{printed}");
    assert!(printed.contains("static check pass, 8 states"), "{printed}");
    assert!(folder.join("build/check/ltcff_neg_1.txt").is_file());

    for expect in [["17", "4"], ["15", "4"], ["16", "5"], ["16", "3"]] {
        let output = command(&folder, &[cell, "--expect", expect[0], expect[1]]);
        let error = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "--expect {expect:?}");
        assert!(error.contains("has 16 devices and 4 clock devices"), "{error}");
    }
    for expect in [&["16"][..], &["16", "4", "4"], &["16", "four"], &[]] {
        let mut arguments = vec![cell, "--expect"];
        arguments.extend(expect);
        assert!(!command(&folder, &arguments).status.success(), "--expect {expect:?}");
    }
}

#[test]
fn command_fails_on_static_check() {
    let folder = scratch("command_floating");
    let cell = case("ltcff_floating_a6.cdl");
    let output = command(&folder, &[cell.to_str().unwrap()]);
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(error.contains("ltcff_floating_a6 fails the static check"), "{error}");
    assert!(error.contains("A6 floating"), "{error}");
    assert!(folder.join("build/check/ltcff_floating_a6.txt").is_file());
}

#[test]
fn missing_file_fails() {
    let folder = scratch("missing");
    let path = folder.join("nokit_neg_1.cdl");
    let error = format!("{:#}", check::check_file(&path, &folder).unwrap_err());
    assert!(error.contains("cannot read") && error.contains("nokit_neg_1.cdl"), "{error}");

    assert!(check::main(&[path.to_str().unwrap().to_string()], None).is_err());
    assert!(check::main(&[], None).is_err());
    assert!(!command(&folder, &[path.to_str().unwrap()]).status.success());
}

// ----------------------------------------------------------------------
// Agreement with ngspice
// ----------------------------------------------------------------------

// One operating point for each state of the static check, with the
// storage nets set near their switch-level values by .nodeset. Every
// checked net must sit within 10% of the rail that the check gives.
fn compare_with_ngspice(cell: &Path, name: &str) {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let kit = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/ngspice");
    let folder = scratch(&format!("ngspice_{name}"));
    let report = check::check_file(cell, &folder).unwrap();
    assert!(report.passed(), "{}", faults_of(&report));

    // The kit models are subcircuits, so each MOSFET line becomes an instance
    let text = fs::read_to_string(cell).unwrap();
    let instances: Vec<String> = text
        .lines()
        .map(|line| if line.starts_with(['M', 'm']) { format!("X{line}") } else { line.to_string() })
        .collect();
    fs::write(folder.join("cell.cdl"), instances.join("\n") + "\n").unwrap();
    fs::copy(kit.join(".spiceinit"), folder.join(".spiceinit")).unwrap();

    let subckt = &netlist::read_cdl(cell).unwrap()[0];
    let node = |net: &str| {
        if subckt.ports.iter().any(|port| port == net) {
            net.to_lowercase()
        } else {
            format!("x1.{}", net.to_lowercase())
        }
    };

    let mut runs = Vec::new();
    for (number, state) in report.states.iter().enumerate() {
        let volts = |high: bool| if high { SUPPLY_VOLTS } else { 0.0 };
        let mut deck = format!("* {} {}\n.lib cornerMOSlv.lib mos_tt\n.include cell.cdl\n", report.cell, state.label);
        deck += &format!("X1 {} {}\n", subckt.ports.join(" "), report.cell);
        deck += &format!("VVDD VDD 0 {SUPPLY_VOLTS}\nVVSS VSS 0 0\nVCLK CLK 0 {}\n", volts(state.clock));
        for (port, level) in report.inputs.iter().zip(&state.data) {
            deck += &format!("V{port} {port} 0 {}\n", volts(*level));
        }
        let nodeset: Vec<String> = report
            .storage
            .iter()
            .map(|net| format!("v({})={}", node(net), volts(state.net(net).unwrap().drive == Drive::High)))
            .collect();
        deck += &format!(".nodeset {}\n.control\nset num_threads=1\nop\n", nodeset.join(" "));
        for net in &report.checked {
            deck += &format!("print v({})\n", node(net));
        }
        deck += ".endc\n.end\n";

        let deck_name = format!("state_{number:02}.sp");
        fs::write(folder.join(&deck_name), deck).unwrap();
        let child = Command::new("ngspice")
            .arg("-b")
            .arg(&deck_name)
            .current_dir(&folder)
            .env("PDK_ROOT", &pdk_root)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .expect("ngspice must be on the PATH");
        runs.push((state, deck_name, child));
    }

    for (state, deck_name, child) in runs {
        let output = child.wait_with_output().unwrap();
        let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "{deck_name} failed\n{printed}");
        assert!(!printed.to_lowercase().contains("error"), "{deck_name} reported an error\n{printed}");

        for net in &report.checked {
            let wanted = format!("v({}) = ", node(net));
            let volts: f64 = printed
                .lines()
                .find_map(|line| line.trim().strip_prefix(&wanted))
                .and_then(|value| value.trim().parse().ok())
                .unwrap_or_else(|| panic!("{deck_name} gives no voltage for {net}\n{printed}"));
            let rail = match state.net(net).unwrap().drive {
                Drive::High => SUPPLY_VOLTS,
                Drive::Low => 0.0,
                other => panic!("{}: {net} is {other:?}", state.label),
            };
            assert!(
                (volts - rail).abs() <= TOLERANCE * SUPPLY_VOLTS,
                "{} ({deck_name}): {net} at {volts} V, switch level gives {rail} V",
                state.label,
            );
        }
    }
}

#[test]
fn ltcff_agrees_with_ngspice() {
    compare_with_ngspice(&root().join("cells/ltcff_neg_1.cdl"), "ltcff_neg_1");
}

#[test]
fn ulpff_agrees_with_ngspice() {
    compare_with_ngspice(&root().join("cells/ulpff_neg_1.cdl"), "ulpff_neg_1");
}

#[test]
fn tgff_agrees_with_ngspice() {
    compare_with_ngspice(&root().join("cells/tgff_neg_1.cdl"), "tgff_neg_1");
}

#[test]
fn transmission_gate_case_agrees_with_ngspice() {
    compare_with_ngspice(&case("tg_master_slave.cdl"), "tg_master_slave");
}
