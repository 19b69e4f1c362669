// ======================================================================
// solver.rs    z3 process, queries and answers
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use jobserver::{Acquired, Client, FromEnvErrorKind, HelperThread};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::{Arc, Condvar, Mutex, MutexGuard, OnceLock};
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

// A core is a list of names in one pair of parentheses.
pub fn parse_core(cell: &str, text: &str) -> Result<Vec<String>> {
    let trimmed = text.trim();
    let inner = trimmed
        .strip_prefix('(')
        .and_then(|rest| rest.strip_suffix(')'))
        .ok_or_else(|| anyhow!("{cell}: z3 core could not be read: {trimmed}"))?;
    let names: Vec<String> = inner.split_whitespace().map(str::to_string).collect();
    if names.iter().any(|name| name.contains('(') || name.contains(')')) {
        bail!("{cell}: z3 core could not be read: {trimmed}");
    }
    Ok(names)
}

// ----------------------------------------------------------------------
// Process pool
// ----------------------------------------------------------------------

// Every z3 process holds one token of a pool that the whole build shares,
// and a CP-SAT process the share it could take. Under make -jN the pool
// is make's job server, and the first token is the one make holds for
// this recipe. Outside make, or where make passes no job server, the pool
// is this machine's core count.
struct Tally {
    free:    usize,
    waiting: usize,
    asked:   usize,
    granted: Vec<Acquired>,
    failure: Option<String>,
}

struct Shared {
    tally:   Mutex<Tally>,
    changed: Condvar,
}

impl Shared {
    fn lock(&self) -> MutexGuard<'_, Tally> {
        self.tally.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }
}

struct Pool {
    shared: Arc<Shared>,
    helper: Option<HelperThread>,
    client: Option<Client>,
}

struct Token {
    pool:     &'static Pool,
    acquired: Option<Acquired>,
}

static POOL: OnceLock<Result<Pool, String>> = OnceLock::new();

impl Pool {
    fn local(free: usize) -> Pool {
        let tally = Tally { free, waiting: 0, asked: 0, granted: Vec::new(), failure: None };
        Pool { shared: Arc::new(Shared { tally: Mutex::new(tally), changed: Condvar::new() }), helper: None, client: None }
    }

    // A helper thread waits on make for each token asked, so that a token
    // given back by this process meanwhile is taken at once. A token that
    // arrives when nobody waits any more goes straight back to make.
    fn make(client: Client) -> Result<Pool, String> {
        let mut pool = Pool::local(1);
        pool.client = Some(client.clone());
        let shared = pool.shared.clone();
        let helper = client
            .into_helper_thread(move |acquired| {
                let mut tally = shared.lock();
                tally.asked -= 1;
                match acquired {
                    Ok(token) if tally.waiting > tally.granted.len() => tally.granted.push(token),
                    Ok(spare) => drop(spare),
                    Err(error) => tally.failure = Some(format!("reading make's job server failed: {error}")),
                }
                shared.changed.notify_all();
            })
            .map_err(|error| format!("starting the job server helper failed: {error}"))?;
        pool.helper = Some(helper);
        Ok(pool)
    }

    // A job server that make names but this process cannot use is an
    // error, since running on the core count instead would overrun the
    // build's limit. Negative descriptors are make's sign that the job
    // server is withheld from this recipe, which leaves it one process.
    fn from_environment() -> Result<Pool, String> {
        let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);

        // Safety: the descriptors that MAKEFLAGS names are taken over as
        // they are. This runs before the first z3 process starts, so no
        // solver pipe of this program can carry one of those numbers.
        let found = unsafe { Client::from_env_ext(true) };
        let (name, value) = found.var.map(|(name, value)| (name, value.to_string_lossy().into_owned())).unwrap_or_default();
        match found.client {
            Ok(client) => Pool::make(client),
            Err(error) => match error.kind() {
                FromEnvErrorKind::NoEnvVar | FromEnvErrorKind::NoJobserver => Ok(Pool::local(cores)),
                FromEnvErrorKind::NegativeFd => Ok(Pool::local(1)),
                _ => Err(format!(
                    "the job server that {name} names cannot be used ({error}), so run emitcells \
                     from a make recipe marked with + or clear {name} (it reads \"{value}\")"
                )),
            },
        }
    }

    fn shared() -> Result<&'static Pool> {
        POOL.get_or_init(Pool::from_environment).as_ref().map_err(|message| anyhow!("{message}"))
    }

    // Waits for a token, the recipe's own or one of the core count first
    fn acquire(&'static self) -> Result<Token> {
        let mut tally = self.shared.lock();
        tally.waiting += 1;
        let taken = loop {
            if let Some(failure) = &tally.failure {
                break Err(anyhow!("{failure}"));
            }
            if tally.free > 0 {
                tally.free -= 1;
                break Ok(Token { pool: self, acquired: None });
            }
            if let Some(acquired) = tally.granted.pop() {
                break Ok(Token { pool: self, acquired: Some(acquired) });
            }
            if let Some(helper) = &self.helper {
                if tally.asked < tally.waiting {
                    tally.asked += 1;
                    helper.request_token();
                }
            }
            tally = self.shared.changed.wait(tally).unwrap_or_else(|poisoned| poisoned.into_inner());
        };
        tally.waiting -= 1;
        while tally.granted.len() > tally.waiting {
            tally.granted.pop();
        }
        taken
    }

    // Takes a token only where one is free now. Tokens that make sent for
    // a waiter stay with it. A job server that cannot be read without
    // waiting, as a pipe shared with make on a system without /dev/fd,
    // gives none, so the caller runs on the tokens it holds.
    fn try_acquire(&'static self) -> Result<Option<Token>> {
        {
            let mut tally = self.shared.lock();
            if let Some(failure) = &tally.failure {
                bail!("{failure}");
            }
            if tally.free > 0 {
                tally.free -= 1;
                return Ok(Some(Token { pool: self, acquired: None }));
            }
        }
        let Some(client) = &self.client else { return Ok(None) };
        match client.try_acquire() {
            Ok(acquired) => Ok(acquired.map(|acquired| Token { pool: self, acquired: Some(acquired) })),
            Err(error) if error.kind() == std::io::ErrorKind::Unsupported => Ok(None),
            Err(error) => bail!("reading make's job server failed: {error}"),
        }
    }

    // One token waited for, then as many more as are free up to the count
    fn share(&'static self, most: usize) -> Result<Share> {
        let mut tokens = vec![self.acquire()?];
        while tokens.len() < most {
            match self.try_acquire()? {
                Some(token) => tokens.push(token),
                None => break,
            }
        }
        Ok(Share { tokens })
    }
}

// Tokens that one process of several threads holds together. It never
// waits for more than its first, so two such processes cannot hold each
// other up under a small make -jN.
pub struct Share {
    tokens: Vec<Token>,
}

impl Share {
    pub fn count(&self) -> usize {
        self.tokens.len()
    }
}

pub fn share(most: usize) -> Result<Share> {
    Pool::shared()?.share(most)
}

// A job server token goes back to make as it drops.
impl Drop for Token {
    fn drop(&mut self) {
        if self.acquired.take().is_none() {
            self.pool.shared.lock().free += 1;
        }
        self.pool.shared.changed.notify_all();
    }
}

// A z3 process with its token, which it gives back only once it has ended
struct Running {
    child: Child,
    token: Token,
}

// Either the session's own thread or another one may stop the process.
#[derive(Clone)]
pub struct Process(Arc<Mutex<Option<Running>>>);

impl Process {
    fn take(&self) -> Option<Running> {
        self.0.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).take()
    }

    pub fn stop(&self) {
        if let Some(mut running) = self.take() {
            let _ = running.child.kill();
            let _ = running.child.wait();
            drop(running.token);
        }
    }

    fn wait(&self) {
        if let Some(mut running) = self.take() {
            let _ = running.child.wait();
            drop(running.token);
        }
    }
}

// ----------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------

// One z3 process takes a problem and its query. z3 counts the resource
// limit from the start of a scope, so each query has a process of its own.
pub struct Session {
    process:    Process,
    input:      ChildStdin,
    output:     BufReader<ChildStdout>,
    transcript: String,
    cell:       String,
}

impl Session {
    pub fn start(cell: &str) -> Result<Session> {
        let solver = solver_path()?;
        let token = Pool::shared()?.acquire()?;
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
        let process = Process(Arc::new(Mutex::new(Some(Running { child, token }))));
        let mut session = Session { process, input, output, transcript: String::new(), cell: cell.to_string() };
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

    // The assumptions of the last unsat check that z3 names as its core
    pub fn unsat_core(&mut self) -> Result<Vec<String>> {
        self.send("(get-unsat-core)\n")?;
        let text = self.balanced("core")?;
        parse_core(&self.cell, &text)
    }

    // Lines up to the one that closes the first parenthesis
    fn balanced(&mut self, what: &str) -> Result<String> {
        let mut text = String::new();
        let mut depth = 0i64;
        loop {
            let line = self.line()?;
            if line.starts_with("(error") {
                bail!("{}: z3 refused the {what} query: {line}", self.cell);
            }
            depth += line.matches('(').count() as i64 - line.matches(')').count() as i64;
            text.push_str(&line);
            text.push(' ');
            if depth <= 0 {
                return Ok(text);
            }
        }
    }

    fn values(&mut self, names: &[String]) -> Result<Values> {
        if names.is_empty() {
            return Ok(Values::new());
        }
        self.send(&format!("(get-value ({}))\n", names.join(" ")))?;
        let text = self.balanced("model")?;
        parse_values(&self.cell, &text)
    }

    // The process handle, so that another thread can stop a query that
    // is no longer needed
    pub fn process(&self) -> Process {
        self.process.clone()
    }

    // Ends the process once its answer is read, keeping the transcript
    pub fn stop(&self) {
        self.process.stop();
    }

    // The transcript is kept only where a file is named.
    pub fn finish(mut self, file: Option<&Path>) -> Result<()> {
        let _ = self.send("(exit)\n");
        self.process.wait();
        match file {
            Some(file) => std::fs::write(file, &self.transcript).with_context(|| format!("writing {}", file.display())),
            None => Ok(()),
        }
    }
}

// A session left on an error stops its process.
impl Drop for Session {
    fn drop(&mut self) {
        self.process.stop();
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
    fn cores_read_as_names() {
        assert_eq!(parse_core("cell", "(b a)").unwrap(), vec!["b".to_string(), "a".to_string()]);
        assert!(parse_core("cell", "()").unwrap().is_empty());
        assert!(parse_core("cell", "(b (a))").is_err());
        assert!(parse_core("cell", "b a").is_err());
        assert!(parse_core("cell", "").is_err());
    }

    #[test]
    fn garbled_values_fail() {
        assert!(parse_values("cell", "((a maybe))").is_err());
        assert!(parse_values("cell", "((a))").is_err());
        assert!(parse_values("cell", "").is_err());
    }

    // Waits on another thread by count of checks, failing rather than
    // hanging where the state never comes
    fn until(what: &str, mut condition: impl FnMut() -> bool) {
        for _ in 0..20_000 {
            if condition() {
                return;
            }
            std::thread::sleep(std::time::Duration::from_micros(500));
        }
        panic!("{what} never came");
    }

    fn waiter(pool: &'static Pool) -> std::sync::mpsc::Receiver<Token> {
        let (sender, receiver) = std::sync::mpsc::channel();
        std::thread::spawn(move || sender.send(pool.acquire().unwrap()).unwrap());
        receiver
    }

    #[test]
    fn a_core_pool_waits_for_a_token_given_back() {
        let pool: &'static Pool = Box::leak(Box::new(Pool::local(2)));
        let first = pool.acquire().unwrap();
        let second = pool.acquire().unwrap();
        let third = waiter(pool);
        until("the third waiter", || pool.shared.lock().waiting == 1);
        assert!(third.try_recv().is_err(), "a third token came from a pool of two");
        drop(first);
        let third = third.recv().unwrap();
        assert_eq!(pool.shared.lock().free, 0);
        drop((second, third));
        assert_eq!(pool.shared.lock().free, 2);
    }

    // Make's server holds two tokens besides the recipe's own.
    #[test]
    fn a_make_pool_takes_the_recipe_token_and_then_make_tokens() {
        let server = Client::new(2).unwrap();
        let pool: &'static Pool = Box::leak(Box::new(Pool::make(server.clone()).unwrap()));
        let own = pool.acquire().unwrap();
        assert!(own.acquired.is_none(), "the recipe's own token was not taken first");
        let tokens = [pool.acquire().unwrap(), pool.acquire().unwrap()];
        assert!(tokens.iter().all(|token| token.acquired.is_some()));
        assert_eq!(server.available().unwrap(), 0);

        let fourth = waiter(pool);
        until("the fourth waiter", || pool.shared.lock().asked == 1);
        assert!(fourth.try_recv().is_err(), "a fourth token came from three");
        let [one, two] = tokens;
        drop(one);
        let fourth = fourth.recv().unwrap();
        drop((own, two, fourth));
        until("every token back", || server.available().unwrap() == 2);
        assert_eq!(pool.shared.lock().free, 1);
    }

    // A waiter that takes the recipe's token leaves its request with make,
    // and the token that make sends later goes straight back.
    #[test]
    fn a_make_token_that_nobody_waits_for_goes_back() {
        let server = Client::new(0).unwrap();
        let pool: &'static Pool = Box::leak(Box::new(Pool::make(server.clone()).unwrap()));
        let own = pool.acquire().unwrap();
        let second = waiter(pool);
        until("the request to make", || pool.shared.lock().asked == 1);
        drop(own);
        let second = second.recv().unwrap();
        assert!(second.acquired.is_none());
        server.release_raw().unwrap();
        until("the late token", || pool.shared.lock().asked == 0);
        assert_eq!(server.available().unwrap(), 1, "the late token was kept");
        assert!(pool.shared.lock().granted.is_empty());
        drop(second);
        assert_eq!(pool.shared.lock().free, 1);
    }

    #[test]
    fn a_share_takes_the_free_tokens_up_to_its_count() {
        let pool: &'static Pool = Box::leak(Box::new(Pool::local(3)));
        let two = pool.share(2).unwrap();
        assert_eq!(two.count(), 2);
        assert_eq!(pool.shared.lock().free, 1);
        drop(two);
        let all = pool.share(8).unwrap();
        assert_eq!(all.count(), 3, "a share of eight did not take all three free tokens");
        assert_eq!(pool.shared.lock().free, 0);
        drop(all);
        assert_eq!(pool.shared.lock().free, 3);
    }

    // A share waits for its first token only.
    #[test]
    fn a_share_waits_for_one_token_when_none_is_free() {
        let pool: &'static Pool = Box::leak(Box::new(Pool::local(2)));
        let held = pool.share(8).unwrap();
        assert_eq!(held.count(), 2);
        let (sender, receiver) = std::sync::mpsc::channel();
        std::thread::spawn(move || sender.send(pool.share(8).unwrap()).unwrap());
        until("the share's waiter", || pool.shared.lock().waiting == 1);
        assert!(receiver.try_recv().is_err(), "a share started on an empty pool");
        drop(held);
        let late = receiver.recv().unwrap();
        assert!((1..=2).contains(&late.count()));
        drop(late);
        assert_eq!(pool.shared.lock().free, 2);
    }

    // A pipe that this process shares with its parent cannot be read
    // without waiting, so the share keeps to the recipe's own token.
    #[test]
    fn a_share_of_a_shared_pipe_keeps_to_one_token() {
        let server = Client::new(2).unwrap();
        let pool: &'static Pool = Box::leak(Box::new(Pool::make(server.clone()).unwrap()));
        let own = pool.share(8).unwrap();
        assert_eq!(own.count(), 1);
        assert_eq!(server.available().unwrap(), 2, "a token was read from the pipe");
        drop(own);
        assert_eq!(pool.shared.lock().free, 1);
    }
}
