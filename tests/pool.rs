// ======================================================================
// pool.rs    z3 processes of a make -j build share one pool
// ======================================================================

use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;

mod common;

const EMITCELLS: &str = env!("CARGO_BIN_EXE_emitcells");

// The tests of this file take turns, so that it never runs more than
// three z3 processes at once.
static TURN: Mutex<()> = Mutex::new(());

// The stand-in z3 and the folder where it keeps its record
struct Counted {
    folder: PathBuf,
    record: PathBuf,
    real:   PathBuf,
}

impl Counted {
    fn new(name: &str) -> Counted {
        let real = match std::env::var("EMITCELLS_REAL_Z3") {
            Ok(path) if !path.is_empty() => PathBuf::from(path),
            _ => PathBuf::from("build/venv/bin/z3"),
        };
        let real = std::fs::canonicalize(&real)
            .unwrap_or_else(|_| panic!("no z3 at {}: run make first or set EMITCELLS_REAL_Z3", real.display()));
        let folder = common::scratch("pool", name);
        let record = folder.join("record");
        std::fs::create_dir_all(&record).unwrap();
        Counted { folder, record, real }
    }

    // Make's own variables are cleared, so that a test run under make -j
    // does not hand the outer job server down.
    fn command(&self, program: &str) -> Command {
        let mut command = Command::new(program);
        command
            .current_dir(&self.folder)
            .env_remove("MAKEFLAGS")
            .env_remove("MFLAGS")
            .env_remove("CARGO_MAKEFLAGS")
            .env_remove("MAKELEVEL")
            .env("EMITCELLS_Z3", absolute("tests/cases/place/z3_counted.sh"))
            .env("EMITCELLS_REAL_Z3", &self.real)
            .env("EMITCELLS_Z3_RECORD", &self.record);
        command
    }

    // The rules and template that emitcells place reads from build/
    fn inputs(&self) {
        for stage in ["rules", "template"] {
            let status = self.command(EMITCELLS).args([stage, "--out", &format!("build/{stage}.toml")]).status().expect("emitcells runs");
            assert!(status.success(), "emitcells {stage} failed");
        }
    }

    fn stand_in(&self) -> Command {
        let mut command = self.command(absolute("tests/cases/place/z3_counted.sh").to_str().unwrap());
        command.args(["-in", "-smt2"]).stdin(Stdio::piped()).stdout(Stdio::piped());
        command
    }

    // Make in its pipe style reports a token that was not given back.
    fn make(&self, jobs: usize, style: &str, cells: &str) {
        let output = self
            .command("make")
            .arg(format!("-j{jobs}"))
            .arg(format!("--jobserver-style={style}"))
            .arg("-f")
            .arg(absolute("tests/cases/place/side_by_side.mk"))
            .arg(format!("EMITCELLS={EMITCELLS}"))
            .arg(format!("CASES={}", absolute("tests/cases/place").display()))
            .arg(format!("CELLS={cells}"))
            .output()
            .expect("make runs");
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "make -j{jobs} failed:\n{text}");
        assert!(!text.contains("jobserver tokens"), "a job server token was not given back:\n{text}");
    }

    fn greatest(&self) -> usize {
        let text = std::fs::read_to_string(self.record.join("greatest")).expect("the stand-in kept no record");
        text.trim().parse().unwrap_or_else(|_| panic!("the stand-in's record reads {text:?}"))
    }

    fn started(&self) -> usize {
        std::fs::read_to_string(self.record.join("started")).map(|text| text.lines().count()).unwrap_or(0)
    }
}

fn absolute(path: &str) -> PathBuf {
    std::fs::canonicalize(path).unwrap_or_else(|_| panic!("{path} is missing"))
}

// ----------------------------------------------------------------------
// Stand-in
// ----------------------------------------------------------------------

// Three stand-ins wait on their input together and a fourth runs after
// they have ended, so the record must keep three, not the last count. Two
// stand-ins one after the other never overlap.
#[test]
fn the_stand_in_keeps_the_greatest_count() {
    let _turn = TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let counted = Counted::new("stand_in");
    let ask = |child: &mut std::process::Child| {
        child.stdin.take().unwrap().write_all(b"(check-sat)\n(exit)\n").unwrap();
    };

    let mut three: Vec<_> = (0..3).map(|_| counted.stand_in().spawn().expect("the stand-in starts")).collect();
    while counted.started() < 3 {
        assert!(three.iter_mut().all(|child| child.try_wait().unwrap().is_none()), "a stand-in ended unasked");
        std::thread::yield_now();
    }
    for child in &mut three {
        ask(child);
    }
    for child in three {
        let output = child.wait_with_output().unwrap();
        assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "sat", "the stand-in did not pass z3's answer on");
    }
    let mut fourth = counted.stand_in().spawn().unwrap();
    ask(&mut fourth);
    assert!(fourth.wait().unwrap().success());
    assert_eq!(counted.greatest(), 3);
    assert_eq!(counted.started(), 4);

    let apart = Counted::new("stand_in_apart");
    for _ in 0..2 {
        let mut child = apart.stand_in().spawn().unwrap();
        ask(&mut child);
        assert!(child.wait().unwrap().success());
    }
    assert_eq!(apart.greatest(), 1);

    let missing = Counted::new("stand_in_missing");
    let status = missing.stand_in().env("EMITCELLS_REAL_Z3", missing.folder.join("no_z3")).stderr(Stdio::null()).status().unwrap();
    assert!(!status.success(), "the stand-in ran without a z3");
}

// ----------------------------------------------------------------------
// Shared count
// ----------------------------------------------------------------------

// Three cells under -j2 share two tokens between them. One cell alone under -j3 reaches three processes only with tokens
// from the job server, in make's pipe style as well as its fifo style. A
// recipe from which make withholds the job server runs one process.
#[test]
fn z3_processes_never_exceed_the_shared_count() {
    let _turn = TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let side_by_side = Counted::new("side_by_side");
    side_by_side.make(2, "fifo", "nand2 inverter_chain two_switches");
    assert!(side_by_side.greatest() <= 2, "{} z3 processes ran at once under make -j2", side_by_side.greatest());
    assert!(side_by_side.greatest() > 1, "the cells never ran side by side");
    for cell in ["nand2", "inverter_chain", "two_switches"] {
        assert!(side_by_side.folder.join("plan").join(format!("{cell}.toml")).exists(), "{cell} has no plan");
    }

    for style in ["fifo", "pipe"] {
        let alone = Counted::new(&format!("alone_{style}"));
        alone.make(3, style, "two_switches");
        assert!(alone.greatest() <= 3, "{} z3 processes ran at once under make -j3 ({style})", alone.greatest());
        assert!(alone.greatest() > 1, "one cell took no token from make's {style} job server");
    }

    let withheld = Counted::new("withheld");
    withheld.inputs();
    let output = withheld
        .command(EMITCELLS)
        .env("MAKEFLAGS", " -j3 --jobserver-auth=-2,-2")
        .args(["place", absolute("tests/cases/place/two_switches.cdl").to_str().unwrap(), "--out", "plan"])
        .output()
        .expect("emitcells runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(withheld.greatest(), 1, "a recipe without the job server ran z3 processes side by side");
    assert!(withheld.started() > 1);
}

// ----------------------------------------------------------------------
// Broken job server
// ----------------------------------------------------------------------

// A job server that make names but that cannot be opened or read stops
// the command before any z3 process starts. Running on the core count
// instead would overrun the build's limit unseen.
#[test]
fn a_broken_job_server_fails_the_place_command() {
    let _turn = TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let broken = Counted::new("broken");
    broken.inputs();
    let netlist = absolute("tests/cases/place/nand2.cdl");
    for (flags, cause) in [
        (" -j2 --jobserver-auth=97,98", "cannot open file descriptor 97"),
        (" -j2 --jobserver-auth=fifo:/nonexistent/emitcells-fifo", "/nonexistent/emitcells-fifo"),
        (" -j2 --jobserver-auth=three,four", "cannot parse"),
        (" -j2 --jobserver-auth=0,0", "not a pipe"),
    ] {
        let output = broken
            .command(EMITCELLS)
            .env("MAKEFLAGS", flags)
            .args(["place", netlist.to_str().unwrap(), "--out", "plan"])
            .stdin(Stdio::null())
            .output()
            .expect("emitcells runs");
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{flags}: place ran without its job server");
        assert!(message.contains("job server") && message.contains(cause) && message.contains("MAKEFLAGS"), "{flags}: {message}");
        assert!(!Path::new(&broken.folder).join("plan/nand2.toml").exists(), "{flags}: a plan was written");
        assert_eq!(broken.started(), 0, "{flags}: a z3 process started");
    }
}
