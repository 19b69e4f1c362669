// ======================================================================
// solver.rs    z3 process, queries and answers
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::time::Instant;

pub const RANDOM_SEED:    u32 = 7;
pub const RESOURCE_LIMIT: u64 = 400_000_000;

// Routing queries are Boolean with cardinality terms, and z3's SAT core,
// after equation solving, decides them many times sooner than its default
// strategy. Placement queries keep the default, since the SAT core spent
// minutes in some of them that the default decides in seconds.
pub const PLACEMENT_CHECK: &str = "(check-sat)";
pub const ROUTING_CHECK:   &str = "(check-sat-using (then simplify solve-eqs sat))";

pub type Values = BTreeMap<String, bool>;

#[derive(Clone, Debug, PartialEq)]
pub enum Answer {
    Sat(Values),
    Unsat,
    Unknown,
}

impl Answer {
    pub fn word(&self) -> &'static str {
        match self {
            Answer::Sat(_) => "sat",
            Answer::Unsat => "unsat",
            Answer::Unknown => "unknown",
        }
    }
}

pub fn solver_path() -> Result<PathBuf> {
    if let Ok(path) = std::env::var("EMITCELLS_Z3") {
        if !path.is_empty() {
            return Ok(PathBuf::from(path));
        }
    }
    let local = PathBuf::from("build/venv/bin/z3");
    if local.exists() {
        return Ok(local);
    }
    bail!("no z3 binary: set EMITCELLS_Z3 or run make to install build/venv")
}

pub fn header() -> String {
    format!("(set-option :random-seed {RANDOM_SEED})\n(set-option :rlimit {RESOURCE_LIMIT})\n")
}

pub fn parse_values(cell: &str, text: &str) -> Result<Values> {
    let tokens: Vec<&str> = text
        .split(|c: char| c == '(' || c == ')' || c.is_whitespace())
        .filter(|token| !token.is_empty())
        .collect();
    if tokens.is_empty() || tokens.len() % 2 != 0 {
        bail!("{cell}: z3 model could not be read");
    }
    let mut values = BTreeMap::new();
    for pair in tokens.chunks(2) {
        let value = match pair[1] {
            "true" => true,
            "false" => false,
            other => bail!("{cell}: z3 model gives {} the value {other}", pair[0]),
        };
        values.insert(pair[0].to_string(), value);
    }
    Ok(values)
}

// ----------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------

// One z3 process takes a problem and its query. z3 counts the resource
// limit from the start of a scope, so each query has a process of its own.
pub struct Session {
    child:      Option<Child>,
    input:      ChildStdin,
    output:     BufReader<ChildStdout>,
    transcript: String,
    cell:       String,
}

impl Session {
    pub fn start(cell: &str) -> Result<Session> {
        let solver = solver_path()?;
        let mut child = Command::new(&solver)
            .arg("-in")
            .arg("-smt2")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .with_context(|| format!("running {}", solver.display()))?;
        let input = child.stdin.take().ok_or_else(|| anyhow!("z3 has no input pipe"))?;
        let output = BufReader::new(child.stdout.take().ok_or_else(|| anyhow!("z3 has no output pipe"))?);
        let mut session = Session { child: Some(child), input, output, transcript: String::new(), cell: cell.to_string() };
        session.send(&header())?;
        Ok(session)
    }

    pub fn send(&mut self, text: &str) -> Result<()> {
        self.transcript.push_str(text);
        self.input.write_all(text.as_bytes()).with_context(|| format!("{}: z3 stopped reading", self.cell))?;
        self.input.flush()?;
        Ok(())
    }

    fn line(&mut self) -> Result<String> {
        let mut line = String::new();
        let count = self.output.read_line(&mut line)?;
        if count == 0 {
            bail!("{}: z3 ended without an answer", self.cell);
        }
        Ok(line.trim().to_string())
    }

    // A crash or an unreadable answer is an error, never an answer.
    pub fn check(&mut self, command: &str, names: &[String]) -> Result<Answer> {
        self.send(&format!("{command}\n"))?;
        let answer = self.line()?;
        match answer.as_str() {
            "sat" => Ok(Answer::Sat(self.values(names)?)),
            "unsat" => Ok(Answer::Unsat),
            "unknown" => Ok(Answer::Unknown),
            other => bail!("{}: z3 gave no answer: {other}", self.cell),
        }
    }

    fn values(&mut self, names: &[String]) -> Result<Values> {
        if names.is_empty() {
            return Ok(Values::new());
        }
        self.send(&format!("(get-value ({}))\n", names.join(" ")))?;
        let mut text = String::new();
        let mut depth = 0i64;
        loop {
            let line = self.line()?;
            if line.starts_with("(error") {
                bail!("{}: z3 refused the model query: {line}", self.cell);
            }
            depth += line.matches('(').count() as i64 - line.matches(')').count() as i64;
            text.push_str(&line);
            text.push(' ');
            if depth <= 0 {
                break;
            }
        }
        parse_values(&self.cell, &text)
    }

    // The process handle, so that another thread can stop a query that
    // is no longer needed
    pub fn take_child(&mut self) -> Option<Child> {
        self.child.take()
    }

    pub fn give_child(&mut self, child: Child) {
        self.child = Some(child);
    }

    // The transcript is kept only where a file is named.
    pub fn finish(mut self, file: Option<&Path>) -> Result<()> {
        let _ = self.send("(exit)\n");
        if let Some(mut child) = self.child.take() {
            let _ = child.wait();
        }
        match file {
            Some(file) => std::fs::write(file, &self.transcript).with_context(|| format!("writing {}", file.display())),
            None => Ok(()),
        }
    }
}

// A session left on an error stops its process.
impl Drop for Session {
    fn drop(&mut self) {
        if let Some(mut child) = self.child.take() {
            let _ = child.kill();
            let _ = child.wait();
        }
    }
}

// One query in a process of its own, timed
pub fn run_query(cell: &str, text: &str, command: &str, names: &[String], file: Option<&Path>) -> Result<(Answer, f64)> {
    let start = Instant::now();
    let mut session = Session::start(cell)?;
    session.send(text)?;
    let answer = session.check(command, names)?;
    session.finish(file)?;
    Ok((answer, start.elapsed().as_secs_f64()))
}

// ----------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_read_in_pairs() {
        let values = parse_values("cell", "((a true) (b false))").unwrap();
        assert_eq!(values.get("a"), Some(&true));
        assert_eq!(values.get("b"), Some(&false));
    }

    #[test]
    fn garbled_values_fail() {
        assert!(parse_values("cell", "((a maybe))").is_err());
        assert!(parse_values("cell", "((a))").is_err());
        assert!(parse_values("cell", "").is_err());
    }
}
