// ======================================================================
// ngspice.rs    decks, runs and measures of ngspice
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicBool, AtomicU64, AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};
use std::time::Instant;

pub const DONE:    &str = "emitcells: deck done";
pub const STOPPED: &str = "stopped after another run failed";

// ----------------------------------------------------------------------
// Waveforms
// ----------------------------------------------------------------------

// A source that starts at one rail and toggles at each edge, every edge a
// straight ramp from rail to rail. Edges are given by the time of their
// middle. Two edges closer than their ramps meet where their ramps cross,
// which makes a pulse narrower than its own edges a triangle.
#[derive(Clone, Debug)]
pub struct Wave {
    swing: f64,
    high:  bool,
    edges: Vec<(f64, f64)>,
}

impl Wave {
    pub fn new(high: bool, swing: f64) -> Wave {
        Wave { swing, high, edges: Vec::new() }
    }

    pub fn edge(&mut self, middle: f64, ramp: f64) -> &mut Wave {
        self.edges.push((middle, ramp));
        self
    }

    pub fn level_after(&self, count: usize) -> bool {
        self.high ^ (count % 2 == 1)
    }

    pub fn points(&self) -> Result<Vec<(f64, f64)>> {
        let volts = |high: bool| if high { self.swing } else { 0.0 };
        let mut points = vec![(0.0, volts(self.high))];
        let mut level = self.high;
        let mut previous: Option<(f64, f64)> = None;
        for &(middle, ramp) in &self.edges {
            if !(ramp > 0.0) || !middle.is_finite() {
                bail!("an edge at {middle:e} s has a ramp of {ramp:e} s");
            }
            let start = middle - ramp / 2.0;
            let end = middle + ramp / 2.0;
            if let Some((last_middle, last_ramp)) = previous {
                if middle <= last_middle {
                    bail!("edges at {last_middle:e} s and {middle:e} s are out of order");
                }
                let last_end = last_middle + last_ramp / 2.0;
                if start < last_end {
                    // Both lines pass half the swing at their middles.
                    let slope = |ramp: f64, rising: bool| if rising { self.swing / ramp } else { -self.swing / ramp };
                    let first = slope(last_ramp, level);
                    let second = slope(ramp, !level);
                    let time = (first * last_middle - second * middle) / (first - second);
                    let value = self.swing / 2.0 + first * (time - last_middle);
                    points.pop();
                    points.push((time, value));
                    points.push((end, volts(!level)));
                    previous = Some((middle, ramp));
                    level = !level;
                    continue;
                }
            } else if start <= 0.0 {
                bail!("the first edge starts at {start:e} s, not after 0");
            }
            if start > points.last().map(|point| point.0).unwrap_or(0.0) {
                points.push((start, volts(level)));
            }
            points.push((end, volts(!level)));
            previous = Some((middle, ramp));
            level = !level;
        }
        Ok(points)
    }

    pub fn pwl(&self) -> Result<String> {
        let points = self.points()?;
        let pairs: Vec<String> = points.iter().map(|(time, volts)| format!("{time:.6e} {volts:.6}")).collect();
        Ok(format!("pwl({})", pairs.join(" ")))
    }
}

// ----------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------

// A measure prints one value under its name. One that may fail is a
// search's answer; any other that fails fails its deck.
#[derive(Clone, Debug, PartialEq)]
pub struct Measure {
    pub name:     String,
    pub lines:    Vec<String>,
    pub may_fail: bool,
}

#[derive(Clone, Debug)]
pub struct Deck {
    pub name:     String,
    pub folder:   PathBuf,
    pub circuit:  Vec<String>,
    pub analysis: String,
    pub measures: Vec<Measure>,
}

impl Deck {
    pub fn new(name: &str, folder: &Path, title: &str) -> Deck {
        Deck {
            name:     name.to_string(),
            folder:   folder.join(name),
            circuit:  vec![format!("* {name}: {title}")],
            analysis: String::new(),
            measures: Vec::new(),
        }
    }

    pub fn line(&mut self, line: impl Into<String>) -> &mut Deck {
        self.circuit.push(line.into());
        self
    }

    // A measure of the transient, by ngspice's meas
    pub fn meas(&mut self, name: &str, body: &str) -> &mut Deck {
        self.measures.push(Measure { name: name.to_string(), lines: vec![format!("meas tran {name} {body}")], may_fail: false });
        self
    }

    pub fn meas_may_fail(&mut self, name: &str, body: &str) -> &mut Deck {
        self.measures.push(Measure { name: name.to_string(), lines: vec![format!("meas tran {name} {body}")], may_fail: true });
        self
    }

    // A value of the operating point, printed under a name
    pub fn value(&mut self, name: &str, expression: &str) -> &mut Deck {
        self.measures.push(Measure {
            name:     name.to_string(),
            lines:    vec![format!("let {name} = {expression}"), format!("print {name}")],
            may_fail: false,
        });
        self
    }

    pub fn text(&self) -> String {
        let mut lines = self.circuit.clone();
        lines.push(".control".to_string());
        lines.push("set num_threads=1".to_string());
        lines.push(self.analysis.clone());
        for measure in &self.measures {
            lines.extend(measure.lines.iter().cloned());
        }
        lines.push(format!("echo {DONE}"));
        lines.push(".endc".to_string());
        lines.push(".end".to_string());
        lines.join("\n") + "\n"
    }
}

// ----------------------------------------------------------------------
// Log
// ----------------------------------------------------------------------

#[derive(Clone, Debug, Default)]
pub struct Values {
    pub deck:   String,
    pub values: BTreeMap<String, Option<f64>>,
}

impl Values {
    pub fn get(&self, name: &str) -> Result<f64> {
        match self.values.get(name) {
            Some(Some(value)) => Ok(*value),
            Some(None) => bail!("deck {}: measure {name} failed", self.deck),
            None => bail!("deck {}: no measure {name}", self.deck),
        }
    }

    pub fn found(&self, name: &str) -> Option<f64> {
        self.values.get(name).copied().flatten()
    }
}

fn value_line<'a>(line: &'a str, name: &str) -> Option<&'a str> {
    let rest = line.trim_start().strip_prefix(name)?;
    let rest = rest.trim_start().strip_prefix('=')?;
    Some(rest.split_whitespace().next().unwrap_or(""))
}

fn failure_of(line: &str, name: &str) -> bool {
    let words: Vec<&str> = line.split_whitespace().collect();
    let failed = words.last() == Some(&"failed!") && words.first() == Some(&"meas") && words.get(2) == Some(&name);
    let error = line.trim_start().starts_with("Error: measure") && words.get(2) == Some(&name);
    failed || error
}

// Every measure must print one finite value, or fail where it may, and
// the log must reach the deck's last line. Any other error of ngspice
// fails the deck.
pub fn read_log(deck: &str, measures: &[Measure], log: &str) -> Result<Values> {
    if !log.lines().any(|line| line.trim() == DONE) {
        bail!("deck {deck}: the ngspice log ends before the deck's last line");
    }

    let mut values = BTreeMap::new();
    for measure in measures {
        let failed = log.lines().any(|line| failure_of(line, &measure.name));
        let printed: Vec<&str> = log.lines().filter_map(|line| value_line(line, &measure.name)).collect();
        if failed {
            if !measure.may_fail {
                bail!("deck {deck}: measure {} failed", measure.name);
            }
            if !printed.is_empty() {
                bail!("deck {deck}: measure {} both failed and printed {:?}", measure.name, printed);
            }
            values.insert(measure.name.clone(), None);
            continue;
        }
        let value = match printed.as_slice() {
            [] => bail!("deck {deck}: no measure {}", measure.name),
            [one] => *one,
            more => bail!("deck {deck}: measure {} printed {} times", measure.name, more.len()),
        };
        let number: f64 = value
            .parse()
            .map_err(|_| anyhow!("deck {deck}: measure {} reads {value:?}, not a number", measure.name))?;
        if !number.is_finite() {
            bail!("deck {deck}: measure {} reads {value:?}", measure.name);
        }
        values.insert(measure.name.clone(), Some(number));
    }

    for line in log.lines() {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        let measure_line = measures.iter().any(|measure| measure.may_fail && failure_of(line, &measure.name));
        let trouble = lower.starts_with("error")
            || lower.contains("timestep too small")
            || lower.contains("simulation(s) aborted")
            || lower.contains("no convergence");
        if trouble && !measure_line {
            bail!("deck {deck}: ngspice reported {trimmed:?}");
        }
    }
    Ok(Values { deck: deck.to_string(), values })
}

// ----------------------------------------------------------------------
// CPU time of a finished process
// ----------------------------------------------------------------------

// The standard library waits for a child without its resource usage, so
// the process is reaped here by wait4, which returns both.
#[cfg(target_os = "linux")]
mod reap {
    use std::os::raw::{c_int, c_long};

    #[repr(C)]
    struct Interval {
        seconds: c_long,
        micros:  c_long,
    }

    #[repr(C)]
    struct Usage {
        user:   Interval,
        system: Interval,
        rest:   [c_long; 14],
    }

    extern "C" {
        fn wait4(pid: c_int, status: *mut c_int, options: c_int, usage: *mut Usage) -> c_int;
    }

    // The exit code or the signal, and the CPU seconds in user and system
    pub fn wait(pid: u32) -> std::io::Result<(Result<i32, i32>, f64)> {
        let mut status: c_int = 0;
        let mut usage = Usage { user: Interval { seconds: 0, micros: 0 }, system: Interval { seconds: 0, micros: 0 }, rest: [0; 14] };
        loop {
            // Safety: both pointers are to live locals of the types wait4 fills.
            let answer = unsafe { wait4(pid as c_int, &mut status, 0, &mut usage) };
            if answer == pid as c_int {
                break;
            }
            let error = std::io::Error::last_os_error();
            if error.kind() != std::io::ErrorKind::Interrupted {
                return Err(error);
            }
        }
        let seconds = |interval: &Interval| interval.seconds as f64 + interval.micros as f64 * 1e-6;
        let cpu = seconds(&usage.user) + seconds(&usage.system);
        let ended = if status & 0x7f == 0 { Ok((status >> 8) & 0xff) } else { Err(status & 0x7f) };
        Ok((ended, cpu))
    }
}

// ----------------------------------------------------------------------
// Runner
// ----------------------------------------------------------------------

// Runs and CPU seconds of one cell at one corner
#[derive(Default)]
pub struct Tally {
    runs:        AtomicUsize,
    cpu_micros:  AtomicU64,
    wall_micros: AtomicU64,
}

impl Tally {
    pub fn runs(&self) -> usize {
        self.runs.load(Ordering::SeqCst)
    }

    pub fn cpu(&self) -> f64 {
        self.cpu_micros.load(Ordering::SeqCst) as f64 * 1e-6
    }

    pub fn wall(&self) -> f64 {
        self.wall_micros.load(Ordering::SeqCst) as f64 * 1e-6
    }
}

pub struct Runner {
    program:   PathBuf,
    spiceinit: String,
    free:      Mutex<usize>,
    freed:     Condvar,
    stopped:   AtomicBool,
}

pub fn ngspice_path() -> PathBuf {
    match std::env::var("EMITCELLS_NGSPICE") {
        Ok(path) if !path.is_empty() => PathBuf::from(path),
        _ => PathBuf::from("ngspice"),
    }
}

// A bare name is looked up on the PATH before any deck is written.
fn find_program(program: &Path) -> Result<PathBuf> {
    if program.components().count() > 1 {
        if program.is_file() {
            return Ok(program.to_path_buf());
        }
        bail!("ngspice: no program at {}", program.display());
    }
    let path = std::env::var_os("PATH").unwrap_or_default();
    std::env::split_paths(&path)
        .map(|folder| folder.join(program))
        .find(|candidate| candidate.is_file())
        .ok_or_else(|| anyhow!("ngspice: {} is not on the PATH", program.display()))
}

impl Runner {
    // Each run folder gets the kit's device libraries and one thread.
    pub fn new(jobs: usize, program: &Path, osdi: &[PathBuf]) -> Result<Runner> {
        if jobs == 0 {
            bail!("the number of ngspice processes at once must be at least 1");
        }
        let program = find_program(program)?;
        let mut spiceinit = String::from("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n");
        for library in osdi {
            if !library.is_file() {
                bail!("ngspice: no device library {}", library.display());
            }
            spiceinit += &format!("osdi {}\n", library.display());
        }
        Ok(Runner { program, spiceinit, free: Mutex::new(jobs), freed: Condvar::new(), stopped: AtomicBool::new(false) })
    }

    pub fn stop(&self) {
        self.stopped.store(true, Ordering::SeqCst);
    }

    fn take(&self) -> Result<()> {
        let mut free = self.free.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        loop {
            if self.stopped.load(Ordering::SeqCst) {
                bail!("{STOPPED}");
            }
            if *free > 0 {
                *free -= 1;
                return Ok(());
            }
            free = self.freed.wait(free).unwrap_or_else(|poisoned| poisoned.into_inner());
        }
    }

    fn give(&self) {
        *self.free.lock().unwrap_or_else(|poisoned| poisoned.into_inner()) += 1;
        self.freed.notify_one();
    }

    pub fn run(&self, deck: &Deck, tally: &Tally) -> Result<Values> {
        self.take()?;
        let result = self.run_held(deck, tally);
        self.give();
        if result.is_err() {
            self.stop();
            self.freed.notify_all();
        }
        result
    }

    fn run_held(&self, deck: &Deck, tally: &Tally) -> Result<Values> {
        let folder = &deck.folder;
        if folder.exists() {
            std::fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        std::fs::write(folder.join(".spiceinit"), &self.spiceinit)?;
        std::fs::write(folder.join("deck.sp"), deck.text())?;
        let log_path = folder.join("ngspice.log");
        let log = std::fs::File::create(&log_path)?;

        let started = Instant::now();
        let child = Command::new(&self.program)
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(Stdio::from(log.try_clone()?))
            .stderr(Stdio::from(log))
            .spawn()
            .with_context(|| format!("deck {}: cannot start {}", deck.name, self.program.display()))?;
        let (ended, cpu) = reap::wait(child.id()).with_context(|| format!("deck {}: waiting for ngspice", deck.name))?;
        let wall = started.elapsed().as_secs_f64();
        tally.runs.fetch_add(1, Ordering::SeqCst);
        tally.cpu_micros.fetch_add((cpu * 1e6) as u64, Ordering::SeqCst);
        tally.wall_micros.fetch_add((wall * 1e6) as u64, Ordering::SeqCst);

        let text = std::fs::read_to_string(&log_path).unwrap_or_default();
        match ended {
            Ok(0) => {}
            Ok(code) => bail!("deck {}: ngspice exited with status {code}; see {}", deck.name, log_path.display()),
            Err(signal) => bail!("deck {}: ngspice ended by signal {signal}; see {}", deck.name, log_path.display()),
        }
        // One thread cannot use more CPU time than wall time.
        if cpu > 1.2 * wall + 0.1 {
            bail!("deck {}: ngspice used {cpu:.2} s of CPU in {wall:.2} s, so it ran more than one thread", deck.name);
        }
        read_log(&deck.name, &deck.measures, &text).map_err(|error| anyhow!("{error} (see {})", log_path.display()))
    }
}

// ----------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------

// One ngspice process in pipe mode that holds one circuit and runs it
// again for each set of parameters. Loading the models takes about as long
// as a short transient, so a search of a dozen runs in one process costs
// about half as much. Each run is its own transient with its own measures,
// read as a deck's log is read, and the process holds one of the runner's
// places until it ends.
pub struct Session<'a> {
    runner:  &'a Runner,
    tally:   &'a Tally,
    name:    String,
    child:   Option<Child>,
    input:   ChildStdin,
    output:  BufReader<ChildStdout>,
    log:     std::fs::File,
    path:    PathBuf,
    started: Instant,
    runs:    usize,
}

impl Runner {
    // The deck's circuit without its analysis, which each run gives
    pub fn session<'a>(&'a self, deck: &Deck, tally: &'a Tally) -> Result<Session<'a>> {
        self.take()?;
        match self.start_session(deck, tally) {
            Ok(session) => Ok(session),
            Err(error) => {
                self.give();
                Err(error)
            }
        }
    }

    fn start_session<'a>(&'a self, deck: &Deck, tally: &'a Tally) -> Result<Session<'a>> {
        let folder = &deck.folder;
        if folder.exists() {
            std::fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        std::fs::write(folder.join(".spiceinit"), format!("{}set noaskquit\n", self.spiceinit))?;
        let mut lines = deck.circuit.clone();
        lines.push(".end".to_string());
        std::fs::write(folder.join("deck.sp"), lines.join("\n") + "\n")?;
        let path = folder.join("ngspice.log");
        let log = std::fs::File::create(&path)?;

        // The shell joins ngspice's errors to its output and then gives
        // way to it, so the process waited for is ngspice itself.
        let mut child = Command::new("sh")
            .args(["-c", "exec \"$0\" -p deck.sp 2>&1"])
            .arg(&self.program)
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .with_context(|| format!("deck {}: cannot start {}", deck.name, self.program.display()))?;
        let input = child.stdin.take().ok_or_else(|| anyhow!("deck {}: no input to ngspice", deck.name))?;
        let output = BufReader::new(child.stdout.take().ok_or_else(|| anyhow!("deck {}: no output of ngspice", deck.name))?);
        Ok(Session { runner: self, tally, name: deck.name.clone(), child: Some(child), input, output, log, path, started: Instant::now(), runs: 0 })
    }
}

impl Session<'_> {
    // One transient after the parameters are set, with its measures. The
    // run's output ends at the echo that follows its last measure.
    pub fn run(&mut self, run: &str, parameters: &[(&str, f64)], analysis: &str, measures: &[Measure]) -> Result<Values> {
        if self.runner.stopped.load(Ordering::SeqCst) {
            bail!("{STOPPED}");
        }
        let mut commands = String::new();
        for (name, value) in parameters {
            commands += &format!("alterparam {name}={value:.12e}\n");
        }
        commands += "reset\n";
        commands += &format!("{analysis}\n");
        for measure in measures {
            for line in &measure.lines {
                commands += &format!("{line}\n");
            }
        }
        commands += &format!("echo {DONE}\ndestroy all\n");
        let _ = writeln!(self.log, "* run {run}\n{commands}");
        self.input.write_all(commands.as_bytes()).with_context(|| format!("deck {run}: ngspice took no more input; see {}", self.path.display()))?;
        self.input.flush()?;

        let mut text = String::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).with_context(|| format!("deck {run}: reading ngspice"))?;
            let _ = self.log.write_all(line.as_bytes());
            if read == 0 {
                bail!("deck {run}: ngspice ended before the run's last line; see {}", self.path.display());
            }
            let done = line.trim() == DONE;
            text += &line;
            if done {
                break;
            }
        }
        self.runs += 1;
        self.tally.runs.fetch_add(1, Ordering::SeqCst);
        read_log(run, measures, &text).map_err(|error| anyhow!("{error} (see {})", self.path.display()))
    }

    // The process ends with its CPU time counted and checked as a deck's
    pub fn finish(mut self) -> Result<()> {
        let mut child = self.child.take().ok_or_else(|| anyhow!("deck {}: ended twice", self.name))?;
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        let mut rest = String::new();
        let _ = std::io::Read::read_to_string(&mut self.output, &mut rest);
        let _ = self.log.write_all(rest.as_bytes());
        let (ended, cpu) = reap::wait(child.id()).with_context(|| format!("deck {}: waiting for ngspice", self.name))?;
        let _ = child.try_wait();
        let wall = self.started.elapsed().as_secs_f64();
        self.tally.cpu_micros.fetch_add((cpu * 1e6) as u64, Ordering::SeqCst);
        self.tally.wall_micros.fetch_add((wall * 1e6) as u64, Ordering::SeqCst);
        match ended {
            Ok(0) => {}
            Ok(code) => bail!("deck {}: ngspice exited with status {code}; see {}", self.name, self.path.display()),
            Err(signal) => bail!("deck {}: ngspice ended by signal {signal}; see {}", self.name, self.path.display()),
        }
        if cpu > 1.2 * wall + 0.1 {
            bail!("deck {}: ngspice used {cpu:.2} s of CPU in {wall:.2} s, so it ran more than one thread", self.name);
        }
        Ok(())
    }
}

// A session that ends on an error stops its process and frees its place.
impl Drop for Session<'_> {
    fn drop(&mut self) {
        if let Some(mut child) = self.child.take() {
            let _ = child.kill();
            let _ = child.wait();
            self.runner.stop();
        }
        self.runner.give();
        self.runner.freed.notify_all();
    }
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_pulse_narrower_than_its_ramps_is_a_triangle() {
        let mut wave = Wave::new(true, 1.2);
        wave.edge(1e-9, 0.2e-9).edge(1.1e-9, 0.2e-9);
        let points = wave.points().unwrap();
        assert_eq!(points.len(), 4, "{points:?}");
        let (time, volts) = points[2];
        assert!((time - 1.05e-9).abs() < 1e-15, "{points:?}");
        assert!((volts - 0.3).abs() < 1e-9, "{points:?}");
        assert_eq!(points[3], (1.2e-9, 1.2));
    }

    #[test]
    fn a_wide_pulse_keeps_its_flat_part() {
        let mut wave = Wave::new(false, 1.0);
        wave.edge(1e-9, 0.2e-9).edge(2e-9, 0.2e-9);
        let points = wave.points().unwrap();
        let expected = [(0.0, 0.0), (0.9e-9, 0.0), (1.1e-9, 1.0), (1.9e-9, 1.0), (2.1e-9, 0.0)];
        assert_eq!(points.len(), expected.len(), "{points:?}");
        for ((time, volts), (wanted_time, wanted_volts)) in points.iter().zip(expected) {
            assert!((time - wanted_time).abs() < 1e-18 && volts == &wanted_volts, "{points:?}");
        }
        assert!(!wave.level_after(2));
    }

    #[test]
    fn edges_out_of_order_or_from_time_zero_are_refused() {
        assert!(Wave::new(false, 1.0).edge(2e-9, 0.1e-9).edge(1e-9, 0.1e-9).points().is_err());
        assert!(Wave::new(false, 1.0).edge(0.01e-9, 0.1e-9).points().is_err());
    }
}
