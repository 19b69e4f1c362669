// ======================================================================
// cpsat.rs    CP-SAT shim process and the z3 check of its answers
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::io::{Read, Write};
use std::path::PathBuf;
use std::process::{Child, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};
use std::time::Instant;

use crate::solver::{parse_values, run_query, share, solver_path, Answer, Values, ROUTING_CHECK};

// The shim runs this many workers on any machine, since CP-SAT repeats
// its answer only for one worker count. It must equal WORKERS in
// shim/cpsat_routing.py, and every run checks it.
pub const WORKERS: usize = 1;

pub const SHIM: &str = "shim/cpsat_routing.py";

// Names whose count the shim minimises, the Metal2 vertices first and
// the wires second, and the deterministic units that it may spend so
pub struct Objective {
    pub metal2: Vec<String>,
    pub wires:  Vec<String>,
    pub limit:  f64,
}

// The deterministic units that the shim reports in all and to its first
// answer, its wall time and the tokens of the shared pool that it held
#[derive(Clone, Debug, PartialEq)]
pub struct Effort {
    pub units:   f64,
    pub first:   f64,
    pub seconds: f64,
    pub tokens:  usize,
}

// ----------------------------------------------------------------------
// Shim
// ----------------------------------------------------------------------

pub struct Shim {
    pub python: PathBuf,
    pub script: PathBuf,
}

impl Shim {
    // The Python of the venv that holds the pinned z3, which holds the
    // pinned ortools as well
    pub fn located() -> Result<Shim> {
        let solver = solver_path()?;
        let folder = solver.parent().ok_or_else(|| anyhow!("z3 path {} has no folder", solver.display()))?;
        Ok(Shim { python: folder.join("python"), script: PathBuf::from(SHIM) })
    }

    pub fn run(&self, cell: &str, text: &str, names: &[String], limit: f64, objective: Option<&Objective>) -> Result<(Answer, Effort)> {
        self.run_until(cell, text, names, limit, objective, &Stop::default())?
            .ok_or_else(|| anyhow!("{cell}: the CP-SAT shim was stopped"))
    }

    // None where another thread stopped the call, before or after the
    // shim started
    pub fn run_until(
        &self,
        cell: &str,
        text: &str,
        names: &[String],
        limit: f64,
        objective: Option<&Objective>,
        stop: &Stop,
    ) -> Result<Option<(Answer, Effort)>> {
        if !(limit > 0.0) {
            bail!("{cell}: the CP-SAT limit must be positive, not {limit}");
        }
        if !self.python.is_file() {
            bail!("{cell}: no Python for the CP-SAT shim at {}: run make to install build/venv", self.python.display());
        }
        if !self.script.is_file() {
            bail!("{cell}: no CP-SAT shim at {}", self.script.display());
        }
        let lists = Lists::write(names, objective)?;

        let mut command = Command::new(&self.python);
        command.arg(&self.script).arg("-").arg("--limit").arg(limit.to_string());
        command.arg("--names").arg(lists.file("names"));
        if let Some(objective) = objective {
            if !(objective.limit > 0.0) {
                bail!("{cell}: the CP-SAT minimisation limit must be positive, not {}", objective.limit);
            }
            command.arg("--minimise").arg(lists.file("metal2"));
            command.arg("--wires").arg(lists.file("wires"));
            command.arg("--improve").arg(objective.limit.to_string());
        }
        command.stdin(Stdio::piped()).stdout(Stdio::piped()).stderr(Stdio::piped());

        let tokens = share(WORKERS)?;
        let start = Instant::now();
        let mut child = command.spawn().with_context(|| format!("{cell}: running {}", self.python.display()))?;
        let mut input = child.stdin.take().ok_or_else(|| anyhow!("{cell}: the shim has no input pipe"))?;
        let mut stdout = child.stdout.take().ok_or_else(|| anyhow!("{cell}: the shim has no output pipe"))?;
        let mut stderr = child.stderr.take().ok_or_else(|| anyhow!("{cell}: the shim has no error pipe"))?;
        if !stop.start(child) {
            return Ok(None);
        }

        // The shim reads the whole query before it writes, and the query
        // goes from a thread of its own all the same, so that a shim that
        // fails early never leaves this side blocked on a full pipe.
        let (written, out, err) = std::thread::scope(|scope| {
            let writer = scope.spawn(move || input.write_all(text.as_bytes()));
            let errors = scope.spawn(move || {
                let mut text = Vec::new();
                stderr.read_to_end(&mut text).map(|_| text)
            });
            let mut out = Vec::new();
            let read = stdout.read_to_end(&mut out).map(|_| out);
            let written = writer.join().map_err(|_| anyhow!("{cell}: writing the query to the shim failed"));
            let err = errors.join().map_err(|_| anyhow!("{cell}: reading the shim's report failed"));
            (written, read, err)
        });
        let Some(status) = stop.finish().with_context(|| format!("{cell}: waiting for the CP-SAT shim"))? else {
            return Ok(None);
        };
        let held = tokens.count();
        drop(tokens);

        let stdout = String::from_utf8_lossy(&out.with_context(|| format!("{cell}: reading the CP-SAT shim's answer"))?).into_owned();
        let stderr = String::from_utf8_lossy(&err?.with_context(|| format!("{cell}: reading the CP-SAT shim's report"))?).into_owned();
        if !status.success() {
            let reason = stderr.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("no message");
            bail!("{cell}: the CP-SAT shim failed ({status}): {reason}");
        }
        written?.with_context(|| format!("{cell}: the CP-SAT shim did not read the whole query"))?;
        let units = settings(cell, &stderr)?;
        let answer = read_answer(cell, &stdout, names)?;
        let first = first_answer(cell, &stderr)?;
        Ok(Some((answer, Effort { units, first, seconds: start.elapsed().as_secs_f64(), tokens: held })))
    }
}

pub fn run(cell: &str, text: &str, names: &[String], limit: f64, objective: Option<&Objective>) -> Result<(Answer, Effort)> {
    Shim::located()?.run(cell, text, names, limit, objective)
}

// ----------------------------------------------------------------------
// Stopping a call
// ----------------------------------------------------------------------

#[derive(Default)]
enum Call {
    #[default]
    Waiting,
    Running(Child),
    Stopped,
}

// A call that another thread may stop while it waits for a core or runs
#[derive(Clone, Default)]
pub struct Stop(Arc<Mutex<Call>>);

impl Stop {
    fn call(&self) -> std::sync::MutexGuard<'_, Call> {
        self.0.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    // The shim is kept to be stopped or waited for, or killed at once if
    // the call was stopped while it waited.
    fn start(&self, mut child: Child) -> bool {
        let mut call = self.call();
        if matches!(*call, Call::Stopped) {
            let _ = child.kill();
            let _ = child.wait();
            return false;
        }
        *call = Call::Running(child);
        true
    }

    fn finish(&self) -> std::io::Result<Option<std::process::ExitStatus>> {
        match std::mem::replace(&mut *self.call(), Call::Stopped) {
            Call::Running(mut child) => child.wait().map(Some),
            _ => Ok(None),
        }
    }

    pub fn stop(&self) {
        if let Call::Running(mut child) = std::mem::replace(&mut *self.call(), Call::Stopped) {
            let _ = child.kill();
            let _ = child.wait();
        }
    }
}

// ----------------------------------------------------------------------
// Name lists
// ----------------------------------------------------------------------

static LISTS: AtomicUsize = AtomicUsize::new(0);

// A folder of the name lists for one run, removed when it drops
struct Lists {
    folder: PathBuf,
}

impl Lists {
    fn write(names: &[String], objective: Option<&Objective>) -> Result<Lists> {
        let number = LISTS.fetch_add(1, Ordering::Relaxed);
        let folder = std::env::temp_dir().join(format!("emitcells-cpsat-{}-{number}", std::process::id()));
        std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
        let lists = Lists { folder };
        lists.list("names", names)?;
        if let Some(objective) = objective {
            lists.list("metal2", &objective.metal2)?;
            lists.list("wires", &objective.wires)?;
        }
        Ok(lists)
    }

    fn file(&self, list: &str) -> PathBuf {
        self.folder.join(list)
    }

    fn list(&self, list: &str, names: &[String]) -> Result<()> {
        let path = self.file(list);
        std::fs::write(&path, names.join("\n")).with_context(|| format!("writing {}", path.display()))
    }
}

impl Drop for Lists {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.folder);
    }
}

// ----------------------------------------------------------------------
// Answers
// ----------------------------------------------------------------------

// The last line of the shim's report gives its settings and units. A shim
// of another worker count would give answers that this build does not
// repeat, so it is refused.
pub fn settings(cell: &str, report: &str) -> Result<f64> {
    let line = report.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("");
    let words: Vec<&str> = line.split_whitespace().collect();
    let (workers, units) = match words.as_slice() {
        ["workers", workers, "seed", _, "units", units, "seconds", _] => (workers.parse::<usize>(), units.parse::<f64>()),
        _ => bail!("{cell}: the CP-SAT shim's report could not be read: {line}"),
    };
    let (Ok(workers), Ok(units)) = (workers, units) else { bail!("{cell}: the CP-SAT shim's report could not be read: {line}") };
    if workers != WORKERS {
        bail!("{cell}: the CP-SAT shim runs {workers} workers where emitcells counts {WORKERS}");
    }
    Ok(units)
}

// Units to the first answer, from the shim's line "answered WORD in UNITS
// units and SECONDS s"
pub fn first_answer(cell: &str, report: &str) -> Result<f64> {
    let line = report.lines().find(|line| line.starts_with("answered ")).unwrap_or("");
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["answered", _, "in", units, "units", "and", _, "s"] => {
            units.parse::<f64>().map_err(|_| anyhow!("{cell}: the CP-SAT shim's answer line could not be read: {line}"))
        }
        _ => bail!("{cell}: the CP-SAT shim's report has no answer line: {line}"),
    }
}

// The answer line, then for sat the values of every name asked
pub fn read_answer(cell: &str, text: &str, names: &[String]) -> Result<Answer> {
    let (word, rest) = text.split_once('\n').unwrap_or((text, ""));
    let answer = match word.trim() {
        "sat" if names.is_empty() => Answer::Sat(Values::new()),
        "sat" => Answer::Sat(parse_values(cell, rest)?),
        "unsat" => Answer::Unsat,
        "unknown" => Answer::Unknown,
        other => bail!("{cell}: the CP-SAT shim gave no answer: {other}"),
    };
    match &answer {
        Answer::Sat(values) if !names.is_empty() => {
            if let Some(missing) = names.iter().find(|name| !values.contains_key(*name)) {
                bail!("{cell}: the CP-SAT shim's model lacks {missing}");
            }
            if values.len() != names.len() {
                bail!("{cell}: the CP-SAT shim's model gives {} values for {} names", values.len(), names.len());
            }
        }
        _ if !rest.trim().is_empty() => bail!("{cell}: the CP-SAT shim wrote more than its answer: {}", rest.trim()),
        _ => {}
    }
    Ok(answer)
}

// ----------------------------------------------------------------------
// z3 check
// ----------------------------------------------------------------------

// A routing from the shim is used only where z3 finds the same query sat
// with every named value asserted.
pub fn confirm(cell: &str, text: &str, values: &Values) -> Result<bool> {
    if values.is_empty() {
        bail!("{cell}: no values of the CP-SAT routing to check");
    }
    let mut query = String::with_capacity(text.len() + 24 * values.len());
    query.push_str(text);
    query.push_str("\n; cp-sat routing\n");
    for (name, value) in values {
        if *value {
            query.push_str(&format!("(assert {name})\n"));
        } else {
            query.push_str(&format!("(assert (not {name}))\n"));
        }
    }
    match run_query(cell, &query, ROUTING_CHECK, &[], None)?.0 {
        Answer::Sat(_) => Ok(true),
        Answer::Unsat => Ok(false),
        Answer::Unknown => bail!("{cell}: z3 left the CP-SAT routing undecided"),
    }
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn answers_read_with_their_values() {
        let asked = names(&["a", "b"]);
        let Answer::Sat(values) = read_answer("cell", "sat\n((a true)\n (b false))\n", &asked).unwrap() else { panic!("no model") };
        assert_eq!((values["a"], values["b"]), (true, false));
        assert_eq!(read_answer("cell", "unsat\n", &asked).unwrap(), Answer::Unsat);
        assert_eq!(read_answer("cell", "unknown\n", &asked).unwrap(), Answer::Unknown);
        assert_eq!(read_answer("cell", "sat\n", &[]).unwrap(), Answer::Sat(Values::new()));
    }

    #[test]
    fn garbled_answers_fail() {
        let asked = names(&["a", "b"]);
        for text in [
            "",
            "maybe\n",
            "sat\n",
            "sat\n((a true))\n",
            "sat\n((a true) (b false) (c true))\n",
            "sat\n((a true) (b perhaps))\n",
            "unsat\n((a true))\n",
            "unknown\nsat\n",
        ] {
            assert!(read_answer("cell", text, &asked).is_err(), "{text:?} was read");
        }
    }

    #[test]
    fn settings_read_and_checked() {
        let line = format!("answered sat\nworkers {WORKERS} seed 7 units 12.500 seconds 3.1\n");
        assert_eq!(settings("cell", &line).unwrap(), 12.5);
        let fewer = format!("workers {} seed 7 units 12.500 seconds 3.1\n", WORKERS - 1);
        assert!(settings("cell", &fewer).unwrap_err().to_string().contains("workers"));
        let more = format!("workers {} seed 7 units 12.500 seconds 3.1\n", WORKERS + 1);
        assert!(settings("cell", &more).is_err());
        assert!(settings("cell", "").is_err());
        assert!(settings("cell", "workers 8 seed 7 units many seconds 3.1").is_err());
        assert!(settings("cell", "Traceback (most recent call last):").is_err());
    }

    #[test]
    fn first_answer_read_and_checked() {
        assert_eq!(first_answer("cell", "translated\nanswered sat in 134.250 units and 190.2 s\nworkers 1 seed 7").unwrap(), 134.25);
        assert!(first_answer("cell", "workers 1 seed 7 units 1.000 seconds 0.1").is_err());
        assert!(first_answer("cell", "answered sat in many units and 190.2 s").is_err());
        assert!(first_answer("cell", "").is_err());
    }

    #[test]
    fn the_shim_keeps_the_worker_count_of_this_side() {
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(SHIM)).unwrap();
        assert!(text.lines().any(|line| line.split_whitespace().collect::<Vec<_>>() == ["WORKERS", "=", &WORKERS.to_string()]));
    }
}
