// ======================================================================
// block_bench.rs    gate-level bench of the routed demonstrator block
// ======================================================================

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

const BENCH: &str = "block/bench/emitcells_block_bench.v";
const TOP:   &str = "emitcells_block_bench";

fn program(variable: &str, default: &str) -> PathBuf {
    match std::env::var(variable) {
        Ok(path) if !path.is_empty() => PathBuf::from(path),
        _ => PathBuf::from(default),
    }
}

fn iverilog() -> PathBuf {
    program("EMITCELLS_IVERILOG", "iverilog")
}

fn files(folder: &str, ending: &str) -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = std::fs::read_dir(folder)
        .unwrap_or_else(|error| panic!("{folder}: {error}"))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == ending))
        .collect();
    found.sort();
    assert!(!found.is_empty(), "{folder} holds no .{ending} file");
    found
}

// The project's committed models and the kit's cell models
fn models() -> Vec<PathBuf> {
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set"))
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog");
    let mut models = files("verilog", "v");
    models.push(kit.join("sg13g2_stdcell.v"));
    models.push(kit.join("sg13g2_udp.v"));
    models
}

fn rtl() -> Vec<PathBuf> {
    files("block/rtl", "v")
}

// A copy of a source with a fault patch of tests/faults applied, written
// to a scratch folder, so the source itself stays as it is
fn patched(name: &str, source: &str) -> PathBuf {
    let folder = common::scratch("block_bench", &format!("patch_{name}"));
    let copy = folder.join(Path::new(source).file_name().unwrap());
    let patch = Path::new("tests/faults").join(format!("{name}.patch"));
    let output = Command::new("patch")
        .arg("--silent")
        .arg("--output")
        .arg(&copy)
        .arg(source)
        .arg(&patch)
        .output()
        .expect("patch runs");
    assert!(output.status.success(), "{} does not apply to {source}: {}", patch.display(), String::from_utf8_lossy(&output.stdout));
    copy
}

// The sources given with one file swapped for its patched copy
fn swapped(sources: Vec<PathBuf>, name: &str, source: &str) -> Vec<PathBuf> {
    let kept: Vec<PathBuf> = sources.iter().filter(|path| !path.ends_with(source)).cloned().collect();
    assert_eq!(kept.len(), sources.len() - 1, "no {source} among the sources");
    let mut kept = kept;
    kept.push(patched(name, source));
    kept
}

// ----------------------------------------------------------------------
// Running the bench
// ----------------------------------------------------------------------

// The bench passes only with vvp's clean exit and its one pass line, which
// it prints after comparing every cycle.
fn simulate(folder: &Path, compiler: &Path, sources: &[PathBuf], parameters: &[(&str, u32)]) -> Result<String, String> {
    for source in sources {
        if !source.is_file() {
            return Err(format!("{}: no such file", source.display()));
        }
    }

    let compiled = folder.join("bench.vvp");
    let mut command = Command::new(compiler);
    command.args(["-g2005", "-gspecify", "-s", TOP, "-o"]).arg(&compiled);
    for (name, value) in parameters {
        command.arg(format!("-P{TOP}.{name}={value}"));
    }
    command.arg(BENCH).args(sources);
    let output = command.output().map_err(|error| format!("{}: {error}", compiler.display()))?;
    if !output.status.success() {
        return Err(format!("{} failed:\n{}", compiler.display(), String::from_utf8_lossy(&output.stderr)));
    }

    // vvp from iverilog's own folder, or from PATH beside a bare name
    let simulator = match compiler.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder.join("vvp"),
        _ => PathBuf::from("vvp"),
    };
    let output = Command::new(&simulator)
        .arg("-n")
        .arg(&compiled)
        .output()
        .map_err(|error| format!("{}: {error}", simulator.display()))?;
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let passes: Vec<&str> = printed.lines().filter(|line| line.starts_with("bench: pass")).collect();
    if output.status.success() && passes.len() == 1 {
        Ok(passes[0].to_string())
    } else {
        Err(printed)
    }
}

fn routed_netlist() -> PathBuf {
    let netlist = PathBuf::from("build/block/6_final.v");
    assert!(netlist.is_file(), "{} is missing; run make block first", netlist.display());
    netlist
}

// ----------------------------------------------------------------------
// Routed block
// ----------------------------------------------------------------------

#[test]
fn routed_block_counts_on_falling_edges_and_shifts() {
    let folder = common::scratch("block_bench", "routed");
    let mut sources = vec![routed_netlist()];
    sources.extend(models());
    let routed = simulate(&folder, &iverilog(), &sources, &[]).unwrap_or_else(|printed| panic!("{printed}"));
    assert!(routed.starts_with("bench: pass, 1000 cycles, seed 5,"), "{routed}");

    // The RTL meets the same stimulus, so its counts of wraps and clears agree.
    let folder = common::scratch("block_bench", "rtl");
    let mut sources = rtl();
    sources.extend(models());
    let source = simulate(&folder, &iverilog(), &sources, &[]).unwrap_or_else(|printed| panic!("{printed}"));
    assert_eq!(routed, source);
}

// ----------------------------------------------------------------------
// Planted cases
// ----------------------------------------------------------------------

fn fails(name: &str, sources: &[PathBuf], parameters: &[(&str, u32)], says: &str) -> String {
    let folder = common::scratch("block_bench", name);
    let printed = simulate(&folder, &iverilog(), sources, parameters).expect_err(&format!("{name} passed the bench"));
    assert!(printed.contains(says), "{name}: no '{says}' in\n{printed}");
    printed
}

// A register on the rising edge holds the model's value before each falling
// edge and is half a cycle late after it.
#[test]
fn register_on_the_rising_edge_fails() {
    let mut sources = rtl();
    sources.extend(files("verilog", "v"));
    let sources = swapped(sources, "block_rising_register", "verilog/ltcff_neg_1.v");
    let printed = fails("rising", &sources, &[], "bench: FAIL");
    assert!(printed.contains("after the falling edge: count"), "{printed}");
    assert!(!printed.contains("before the falling edge"), "{printed}");
}

#[test]
fn register_stuck_at_x_fails() {
    let mut sources = rtl();
    sources.extend(files("verilog", "v"));
    let sources = swapped(sources, "block_stuck_register", "verilog/ltcff_neg_1.v");
    fails("stuck", &sources, &[], "count xxxxxxxx, expected 00000000");
}

#[test]
fn skipped_shift_stage_fails() {
    let mut sources = swapped(rtl(), "block_skipped_stage", "block/rtl/falling_shifter.v");
    sources.extend(models());
    let printed = fails("skipped", &sources, &[], "bench: FAIL");
    assert!(printed.contains(": taps[2] "), "{printed}");
    assert!(!printed.contains(": count "), "{printed}");
}

#[test]
fn counter_without_its_top_carry_fails() {
    let mut sources = swapped(rtl(), "block_no_top_carry", "block/rtl/falling_counter.v");
    sources.extend(models());
    let printed = fails("carry", &sources, &[], "bench: FAIL");
    assert!(printed.contains(": count "), "{printed}");
    assert!(!printed.contains(": taps["), "{printed}");
}

// With seed 1 the counter is cleared by cycle 27 and first wraps in cycle
// 426. With seed 5 it wraps in cycle 304 and is first cleared from a
// count other than zero in cycle 336.
#[test]
fn a_run_one_cycle_short_of_a_wrap_or_a_clear_fails() {
    let mut sources = rtl();
    sources.extend(models());
    fails("no_wrap", &sources, &[("SEED", 1), ("CYCLES", 425)], "0 wraps");
    let folder = common::scratch("block_bench", "wrap");
    simulate(&folder, &iverilog(), &sources, &[("SEED", 1), ("CYCLES", 426)]).unwrap_or_else(|printed| panic!("{printed}"));

    fails("no_clear", &sources, &[("SEED", 5), ("CYCLES", 335)], "0 clears");
    let folder = common::scratch("block_bench", "clear");
    simulate(&folder, &iverilog(), &sources, &[("SEED", 5), ("CYCLES", 336)]).unwrap_or_else(|printed| panic!("{printed}"));
}

// ----------------------------------------------------------------------
// Missing and garbled inputs
// ----------------------------------------------------------------------

#[test]
fn missing_netlist_or_simulator_fails() {
    let folder = common::scratch("block_bench", "missing");
    let mut sources = vec![folder.join("6_final.v")];
    sources.extend(models());
    let printed = simulate(&folder, &iverilog(), &sources, &[]).expect_err("absent netlist simulated");
    assert!(printed.contains("6_final.v: no such file"), "{printed}");

    let mut sources = rtl();
    sources.extend(models());
    let absent = folder.join("iverilog");
    let printed = simulate(&folder, &absent, &sources, &[]).expect_err("absent iverilog ran");
    assert!(printed.contains(&absent.display().to_string()), "{printed}");
}

#[test]
fn truncated_netlist_fails() {
    let folder = common::scratch("block_bench", "truncated");
    let text = std::fs::read_to_string("block/rtl/falling_shifter.v").unwrap();
    let truncated = folder.join("falling_shifter.v");
    std::fs::write(&truncated, &text[..text.len() / 2]).unwrap();
    let mut sources: Vec<PathBuf> = rtl().into_iter().filter(|path| !path.ends_with("falling_shifter.v")).collect();
    sources.push(truncated);
    sources.extend(models());
    let printed = simulate(&folder, &iverilog(), &sources, &[]).expect_err("truncated netlist simulated");
    assert!(printed.contains("iverilog failed"), "{printed}");
}
