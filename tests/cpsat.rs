// ======================================================================
// cpsat.rs    CP-SAT shim answers, their z3 check and shared tokens
// ======================================================================

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::{Duration, Instant};

use emitcells::cpsat::{self, confirm, Effort, Objective, Shim, WORKERS};
use emitcells::problem::Problem;
use emitcells::search::Routing;
use emitcells::solver::{run_query, share, Answer, Values, PLACEMENT_CHECK};

mod common;

use common::{cell, solver_ready};

// Deterministic units of each solve, ample for these small queries
const LIMIT: f64 = 50.0;

fn scratch(name: &str) -> PathBuf {
    common::scratch("cpsat", name)
}

fn case(name: &str) -> String {
    std::fs::read_to_string(Path::new("tests/cases/cpsat").join(name)).expect("case file")
}

fn solved(answer: Answer) -> Values {
    match answer {
        Answer::Sat(values) => values,
        other => panic!("the shim answered {}", other.word()),
    }
}

fn failure(result: anyhow::Result<(Answer, Effort)>) -> String {
    match result {
        Ok((answer, _)) => panic!("the shim answered {}", answer.word()),
        Err(error) => format!("{error:#}"),
    }
}

// The routing query of a case on its first placement, built as the
// routing tests of place.rs build nand2's
fn first_routing(name: &str, sites: i64) -> Routing {
    solver_ready();
    let grid = common::kit_grid();
    let problem = Problem::new(&grid, &cell(&format!("tests/cases/place/{name}.cdl")), sites).unwrap();
    let names = problem.placement_names();
    let values = match run_query(name, &problem.placement_text(), PLACEMENT_CHECK, &names, None).expect("decided").0 {
        Answer::Sat(values) => values,
        other => panic!("{name} does not place at {sites} sites: {}", other.word()),
    };
    let placement = problem.placement(&values).unwrap();
    let graph = problem.graph();
    problem.routing(&graph, &problem.layers_text(), placement).unwrap()
}

// The two-input NAND at 6 sites
fn nand2_routing() -> Routing {
    first_routing("nand2", 6)
}

fn objective(names: &[String]) -> Objective {
    let with = |prefixes: &[&str]| -> Vec<String> {
        names.iter().filter(|name| prefixes.iter().any(|prefix| name.starts_with(prefix))).cloned().collect()
    };
    Objective { metal2: with(&["xu_"]), wires: with(&["h_", "v_"]), limit: LIMIT }
}

fn metal2(values: &Values) -> usize {
    values.iter().filter(|(name, value)| name.starts_with("xu_") && **value).count()
}

// ----------------------------------------------------------------------
// Answers
// ----------------------------------------------------------------------

// The one model of the case, which takes every construct of the set
#[test]
fn every_construct_translates_to_its_one_model() {
    solver_ready();
    let text = case("weighted.smt2");
    let names: Vec<String> = ["a", "b", "c", "d", "u"].iter().map(|name| name.to_string()).collect();
    let values = solved(cpsat::run("weighted", &text, &names, LIMIT, None).unwrap().0);
    let expected: Vec<bool> = vec![false, false, true, false, false];
    assert_eq!(names.iter().map(|name| values[name]).collect::<Vec<_>>(), expected);
    assert!(confirm("weighted", &text, &values).unwrap(), "z3 refused the shim's model");

    let closed = format!("{text}(assert a)\n");
    assert_eq!(cpsat::run("weighted", &closed, &names, LIMIT, None).unwrap().0, Answer::Unsat);
}

#[test]
fn nand2_routes_through_the_shim_and_z3_confirms() {
    let routing = nand2_routing();
    let (answer, effort) = cpsat::run("nand2", &routing.text, &routing.names, LIMIT, None).unwrap();
    let values = solved(answer);
    assert_eq!(values.len(), routing.names.len());
    assert!(routing.names.iter().all(|name| values.contains_key(name)));
    assert!(effort.units > 0.0 && effort.units <= LIMIT, "{effort:?}");
    assert!((1..=WORKERS).contains(&effort.tokens), "{effort:?}");
    assert!(confirm("nand2", &routing.text, &values).unwrap(), "z3 refused the shim's routing");
}

// Two access points of one pin, which the query forbids
#[test]
fn a_routing_the_query_forbids_is_unsat_in_the_shim() {
    let routing = nand2_routing();
    let (net, list) = routing.candidates.iter().find(|(_, list)| list.len() > 1).expect("a pin of two access points");
    assert!(list.len() > 1);
    let both = format!("{}(assert pin_{net}_0)\n(assert pin_{net}_1)\n", routing.text);
    assert_eq!(cpsat::run("nand2", &both, &routing.names, LIMIT, None).unwrap().0, Answer::Unsat);
}

#[test]
fn confirm_refuses_values_the_query_forbids() {
    let routing = nand2_routing();
    let values = solved(cpsat::run("nand2", &routing.text, &routing.names, LIMIT, None).unwrap().0);
    let (name, _) = values.iter().find(|(name, value)| name.starts_with("m_") && **value).expect("a Metal1 vertex");
    let forbidden = format!("{}(assert (not {name}))\n", routing.text);
    assert!(!confirm("nand2", &forbidden, &values).unwrap(), "z3 took a routing against the query");
    assert!(confirm("nand2", &routing.text, &Values::new()).is_err(), "an empty routing was checked");
}

#[test]
fn minimising_never_adds_metal2() {
    let routing = nand2_routing();
    let first = solved(cpsat::run("nand2", &routing.text, &routing.names, LIMIT, None).unwrap().0);
    let goal = objective(&routing.names);
    assert!(!goal.metal2.is_empty() && !goal.wires.is_empty());
    let best = solved(cpsat::run("nand2", &routing.text, &routing.names, LIMIT, Some(&goal)).unwrap().0);
    println!("nand2 Metal2 vertices: first {}, minimised {}", metal2(&first), metal2(&best));
    assert!(metal2(&best) <= metal2(&first), "minimising took {} Metal2 vertices from {}", metal2(&best), metal2(&first));
    assert!(confirm("nand2", &routing.text, &best).unwrap(), "z3 refused the minimised routing");
}

// A limit of zero is refused, for the first answer or the minimisation,
// and the least positive one leaves a query that needs search undecided.
#[test]
fn a_limit_past_its_least_is_refused_or_undecided() {
    let routing = nand2_routing();
    let error = failure(cpsat::run("nand2", &routing.text, &routing.names, 0.0, None));
    assert!(error.contains("limit"), "{error}");
    assert_eq!(cpsat::run("nand2", &routing.text, &routing.names, f64::MIN_POSITIVE, None).unwrap().0, Answer::Unknown);
    let idle = Objective { limit: 0.0, ..objective(&routing.names) };
    let error = failure(cpsat::run("nand2", &routing.text, &routing.names, LIMIT, Some(&idle)));
    assert!(error.contains("minimisation limit"), "{error}");
}

// ----------------------------------------------------------------------
// Refused queries
// ----------------------------------------------------------------------

#[test]
fn garbled_and_unsupported_queries_fail_by_name() {
    solver_ready();
    let names = vec!["a".to_string()];
    for (file, word) in [
        ("unbalanced.smt2", "unbalanced"),
        ("stray_text.smt2", "assert a"),
        ("xor.smt2", "xor"),
        ("integer.smt2", "Int"),
        ("check_sat.smt2", "check-sat"),
    ] {
        let error = failure(cpsat::run(file, &case(file), &names, LIMIT, None));
        assert!(error.contains(word), "{file}: {error}");
    }
    let error = failure(cpsat::run("weighted", &case("weighted.smt2"), &["z".to_string()], LIMIT, None));
    assert!(error.contains("z"), "{error}");
}

// ----------------------------------------------------------------------
// Shim process
// ----------------------------------------------------------------------

fn stand_in(script: &str) -> Shim {
    let python = Shim::located().expect("a z3 path").python;
    Shim { python, script: Path::new("tests/cases/cpsat").join(script) }
}

#[test]
fn a_missing_crashing_or_garbled_shim_is_an_error() {
    solver_ready();
    let text = case("weighted.smt2");
    let names = vec!["a".to_string()];
    let python = Shim::located().unwrap().python;
    let missing = [
        Shim { python: PathBuf::from("no/venv/bin/python"), script: PathBuf::from(cpsat::SHIM) },
        Shim { python: python.clone(), script: PathBuf::from("no/shim.py") },
    ];
    for shim in missing {
        let error = failure(shim.run("weighted", &text, &names, LIMIT, None));
        assert!(error.contains("no/"), "{error}");
    }
    for (script, word) in [
        ("garbled_shim.py", "maybe"),
        ("crashing_shim.py", "stand-in crash"),
        ("other_workers_shim.py", "4 workers"),
        ("silent_shim.py", "report"),
    ] {
        let error = failure(stand_in(script).run("weighted", &text, &names, LIMIT, None));
        assert!(error.contains(word), "{script}: {error}");
    }

    // A query longer than a pipe holds, which the stand-in never reads
    let long = text.repeat(20_000);
    let error = failure(stand_in("unread_shim.py").run("weighted", &long, &names, LIMIT, None));
    assert!(error.contains("did not read"), "{error}");
}

// A call stopped before its shim starts gives no answer, and so does one
// stopped while its shim searches. The stand-in would search for five
// minutes.
#[test]
fn a_stopped_call_gives_no_answer() {
    solver_ready();
    let text = case("weighted.smt2");
    let names = vec!["a".to_string()];
    let early = cpsat::Stop::default();
    early.stop();
    assert!(stand_in("waiting_shim.py").run_until("weighted", &text, &names, LIMIT, None, &early).unwrap().is_none());

    let stop = cpsat::Stop::default();
    let started = Instant::now();
    let called = std::thread::scope(|scope| {
        let call = scope.spawn(|| stand_in("waiting_shim.py").run_until("weighted", &text, &names, LIMIT, None, &stop));
        std::thread::sleep(Duration::from_secs(2));
        stop.stop();
        call.join().unwrap()
    });
    assert!(called.unwrap().is_none());
    assert!(started.elapsed() < Duration::from_secs(60), "the stopped shim ran on for {:?}", started.elapsed());
}

// The shim on its own under two CPU masks, once to its first model and
// once cut short by its limit. The inverter chain at 5 sites takes about
// 7 units to its first model. Both the printed answer and the units at
// which it came must match.
#[test]
fn the_answer_is_the_same_under_two_cpu_masks() {
    const CUT: f64 = 1.0;
    let routing = first_routing("inverter_chain", 5);
    let folder = scratch("masks");
    let query = folder.join("query.smt2");
    let names = folder.join("names");
    std::fs::write(&query, &routing.text).unwrap();
    std::fs::write(&names, routing.names.join("\n")).unwrap();
    let python = Shim::located().unwrap().python;
    let answer = |mask: &str, limit: f64| -> (String, String) {
        let output = Command::new("taskset")
            .args(["-c", mask])
            .arg(&python)
            .arg(cpsat::SHIM)
            .arg(&query)
            .arg("--limit")
            .arg(limit.to_string())
            .arg("--names")
            .arg(&names)
            .output()
            .expect("taskset runs");
        let report = String::from_utf8_lossy(&output.stderr).into_owned();
        assert!(output.status.success(), "mask {mask}: {report}");
        let answered = report.lines().find(|line| line.starts_with("answered")).expect("the shim's answer line");
        let units = answered.split(" in ").nth(1).unwrap().split(" units").next().unwrap().to_string();
        (String::from_utf8(output.stdout).unwrap(), units)
    };
    for (limit, word) in [(LIMIT, "sat\n"), (CUT, "unknown\n")] {
        let (one, four) = (answer("0", limit), answer("0-3", limit));
        println!("limit {limit}: {} at {} units", one.0.lines().next().unwrap_or(""), one.1);
        assert!(one.0.starts_with(word), "limit {limit}: {}", one.0);
        assert!(one == four, "limit {limit}: the shim's answer differs between one and four CPUs");
    }
}

// ----------------------------------------------------------------------
// Shared tokens
// ----------------------------------------------------------------------

// Tokens that the probe asks for at most
const MOST: usize = 8;

// The probe that shares_follow_the_job_server runs as a make recipe. Run
// by the harness outside make, it holds a share of the core count.
#[test]
fn share_under_make() {
    let tokens = share(MOST).unwrap();
    if !std::env::var("MAKEFLAGS").is_ok_and(|flags| flags.contains("jobserver")) {
        assert!((1..=MOST).contains(&tokens.count()), "a share of {} outside make", tokens.count());
    }
    // The test harness prints the test's name on the same line first.
    println!("\nshare {}", tokens.count());
}

// This test binary runs its own share_under_make as the one recipe of a
// make -jN, which leaves N tokens free.
#[test]
fn shares_follow_the_job_server() {
    let folder = scratch("share");
    let makefile = folder.join("share.mk");
    std::fs::write(&makefile, "all:\n\t+$(TEST) --exact share_under_make --nocapture --test-threads 1\n").unwrap();
    let test = std::env::current_exe().unwrap();
    for style in ["fifo", "pipe"] {
        for (jobs, expected) in [(2, 2), (3, 3), (MOST + 1, MOST), (MOST + 4, MOST)] {
            let output = Command::new("make")
                .current_dir(&folder)
                .env_remove("MAKEFLAGS")
                .env_remove("MFLAGS")
                .env_remove("CARGO_MAKEFLAGS")
                .env_remove("MAKELEVEL")
                .arg(format!("-j{jobs}"))
                .arg(format!("--jobserver-style={style}"))
                .arg("-f")
                .arg(&makefile)
                .arg(format!("TEST={}", test.display()))
                .output()
                .expect("make runs");
            let stdout = String::from_utf8_lossy(&output.stdout);
            assert!(output.status.success(), "make -j{jobs} ({style}): {stdout}{}", String::from_utf8_lossy(&output.stderr));
            let taken: Vec<&str> = stdout.lines().filter_map(|line| line.strip_prefix("share ")).collect();
            assert_eq!(taken, vec![expected.to_string().as_str()], "make -j{jobs} ({style}): {stdout}");
        }
    }
}
