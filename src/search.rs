// ======================================================================
// search.rs    width, threshold and placement search
// ======================================================================

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::mpsc;
use std::time::Instant;

use crate::access::Candidates;
use crate::connect::Graph;
use crate::cpsat::{self, Objective};
use crate::grid::Grid;
use crate::netlist::Subckt;
use crate::placement::Placement;
use crate::plan::{Narrower, Plan, Query};
use crate::problem::Problem;
use crate::proposal::route_in_two_levels;
use crate::solver::{Answer, Process, Session, Values, PLACEMENT_CHECK, ROUTING_CHECK};

pub const PLACEMENTS_PER_THRESHOLD: usize = 8;
pub const METAL2_STEPS:             usize = 8;

// CP-SAT answers routing queries that z3 left undecided, for this many
// calls a cell, each under one deterministic limit for its first answer
// and a smaller one for its minimisation. The first answers on the first
// ranked placements of ulpff_neg_1 and tgff_neg_1 came at 292 and 16
// units.
pub const SECOND_SOLVER_CALLS:   usize = 8;
pub const SECOND_SOLVER_LIMIT:   f64   = 600.0;
pub const SECOND_SOLVER_IMPROVE: f64   = 150.0;

// ----------------------------------------------------------------------
// Routing one placement
// ----------------------------------------------------------------------

pub struct Routing {
    pub placement:  Placement,
    pub candidates: Candidates,
    pub text:       String,
    pub names:      Vec<String>,
}

impl Problem {
    pub fn routing(&self, graph: &Graph, layers: &str, placement: Placement) -> Result<Routing> {
        let candidates = self.candidates(&placement);
        let mut text = self.placement_text();
        text.push_str(layers);
        text.push_str(&self.pins_text(&candidates));
        text.push_str("\n; placement fixed\n");
        for literal in &placement.literals {
            text.push_str(&format!("(assert {literal})\n"));
        }
        for (d, flipped) in placement.flipped.iter().enumerate() {
            if *flipped {
                text.push_str(&format!("(assert o_{d})\n"));
            } else {
                text.push_str(&format!("(assert (not o_{d}))\n"));
            }
        }
        let windows = self.windows(&placement);
        text.push_str(&self.window_text(&windows));
        text.push_str(&self.path_text(graph, &placement, &candidates)?);
        let names = self.routing_names(&candidates);
        Ok(Routing { placement, candidates, text, names })
    }
}

struct Routed {
    answer:  Answer,
    session: Session,
    seconds: f64,
}

// The queries run at once, one z3 process each, as many as the shared
// pool of processes lets start. The first in order that routes is taken
// once every query before it has answered, and the queries after it are
// stopped, so the answer does not depend on the number of cores. Each
// process ends as soon as it has answered, which gives its token back.
fn route_all(cell: &str, routings: &[Routing]) -> Result<(Vec<Option<(Answer, f64)>>, Option<(usize, Session)>)> {
    let count = routings.len();
    let mut answers: Vec<Option<Result<Routed>>> = (0..count).map(|_| None).collect();
    let mut processes: BTreeMap<usize, Process> = BTreeMap::new();
    let mut stopped = vec![false; count];
    let (sender, receiver) = mpsc::channel::<(usize, Result<Routed>)>();
    let mut next = 0;
    let mut running = 0;
    let mut winner = None;

    std::thread::scope(|scope| -> Result<()> {
        loop {
            // Answers that have arrived are read before the next query waits
            // for a token, so that a query after the winner is not started.
            let more = next < count && winner.is_none();
            let report = match receiver.try_recv() {
                Ok(report) => Some(report),
                Err(_) if more => None,
                Err(_) if running == 0 => break,
                Err(_) => Some(receiver.recv().map_err(|_| anyhow!("{cell}: a routing query ended without a report"))?),
            };

            // Next query, once the pool has a token
            let Some((index, result)) = report else {
                let mut session = Session::start(cell)?;
                processes.insert(next, session.process());
                let sender = sender.clone();
                let routing = &routings[next];
                let index = next;
                scope.spawn(move || {
                    let start = Instant::now();
                    let outcome = session.send(&routing.text).and_then(|_| session.check(ROUTING_CHECK, &routing.names));
                    session.stop();
                    let result = outcome.map(|answer| Routed { answer, session, seconds: start.elapsed().as_secs_f64() });
                    let _ = sender.send((index, result));
                });
                next += 1;
                running += 1;
                continue;
            };
            running -= 1;
            answers[index] = Some(result);

            // The first sat in order, with every earlier query decided
            if winner.is_none() {
                for position in 0..count {
                    match &answers[position] {
                        None => break,
                        Some(Err(_)) => break,
                        Some(Ok(routed)) if matches!(routed.answer, Answer::Sat(_)) => {
                            winner = Some(position);
                            break;
                        }
                        Some(Ok(_)) => continue,
                    }
                }
                if let Some(won) = winner {
                    for (index, process) in &processes {
                        if *index > won && answers[*index].is_none() {
                            process.stop();
                            stopped[*index] = true;
                        }
                    }
                }
            }
        }
        Ok(())
    })?;

    // A crash of a query that was not stopped ends the cell.
    let mut summary = Vec::new();
    let mut chosen = None;
    for (index, answer) in answers.into_iter().enumerate() {
        match answer {
            Some(Ok(routed)) => {
                summary.push(Some((routed.answer.clone(), routed.seconds)));
                if Some(index) == winner {
                    chosen = Some((index, routed.session));
                }
            }
            Some(Err(_)) if stopped[index] => summary.push(None),
            None => summary.push(None),
            Some(Err(error)) => return Err(error.context(format!("{cell}: routing query {} failed", index + 1))),
        }
    }
    Ok((summary, chosen))
}

// A CP-SAT call's answer, and whether z3 confirmed its routing
struct Called {
    answer:    Answer,
    effort:    cpsat::Effort,
    confirmed: bool,
}

// ----------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------

struct Search<'a> {
    grid:     &'a Grid,
    cell:     &'a Subckt,
    folder:   PathBuf,
    history:  Vec<Query>,
    narrower: Vec<Narrower>,
    second:   usize,
}

impl<'a> Search<'a> {
    fn record(&mut self, sites: i64, threshold: usize, answer: &str, seconds: f64, attempt: usize, file: Option<&Path>) {
        self.history.push(Query {
            sites,
            threshold,
            answer: answer.to_string(),
            seconds,
            attempt,
            file: file.map(|file| file.display().to_string()).unwrap_or_default(),
        });
    }

    // Placements at one threshold, each with the most shared gate columns
    // that it can still have, and then the fewest crossings over all cuts.
    // Fewer shared columns and more crossings only add placements, and a
    // forbidden placement only removes one, so each later placement first
    // tries the count and sum of the one before, and bisects only where
    // that fails. Each placement is forbidden with its mirror image as it
    // is found, and stays forbidden at higher thresholds.
    fn placements(
        &mut self,
        problem: &Problem,
        base: &str,
        threshold: usize,
        forbidden: &mut Vec<String>,
    ) -> Result<Vec<Placement>> {
        let mut found = Vec::new();
        if self.placement_query(problem, base, forbidden, "", threshold, 1, "any", false)?.is_none() {
            return Ok(found);
        }
        let mut want = problem.most_shared();
        let mut least: Option<usize> = None;
        while found.len() < PLACEMENTS_PER_THRESHOLD {
            let attempt = found.len() + 1;
            let shared = |search: &mut Self, count: usize, bound: Option<usize>| {
                let mut text = problem.shared_text(count);
                let what = match bound {
                    Some(bound) => {
                        text.push_str(&problem.crossing_sum_text(bound));
                        format!("{count} shared, {bound} crossings")
                    }
                    None => format!("{count} shared"),
                };
                search.placement_query(problem, base, forbidden, &text, threshold, attempt, &what, bound.is_some())
            };

            // Most shared columns
            let mut values = match shared(self, want, None)? {
                Some(values) => values,
                None => {
                    let fewer = first_sat(0, want as i64 - 1, |step| shared(self, want - 1 - step as usize, None))?;
                    let Some((step, values)) = fewer else { break };
                    want -= 1 + step as usize;
                    least = None;
                    values
                }
            };

            // Fewest crossings at that count, trying the last sum first
            let sum = problem.crossings(&problem.placement(&values)?).len();
            let mut fewest = sum;
            if sum > least.unwrap_or(0) {
                let mut low = 0;
                let mut kept = None;
                if let Some(last) = least {
                    kept = shared(self, want, Some(last))?;
                    low = last as i64 + 1;
                }
                if let Some(kept) = kept {
                    values = kept;
                    fewest = least.unwrap_or(sum);
                } else if let Some((bound, fewer)) = first_sat(low, sum as i64 - 1, |bound| shared(self, want, Some(bound as usize)))? {
                    values = fewer;
                    fewest = bound as usize;
                }
            }
            least = Some(fewest);
            self.record(problem.sites, threshold, &format!("placement taken at {want} shared, {fewest} crossings"), 0.0, attempt, None);

            let placement = problem.placement(&values)?;
            forbidden.push(problem.forbid(&placement));
            forbidden.push(problem.mirrored(&placement));
            found.push(placement);
        }
        Ok(found)
    }

    // Each placement query runs in a process of its own, because z3 counts
    // its resource limit from the start of a scope and not of a query, so
    // a long ladder in one process ran out of count part way. An
    // undecided placement query stops the cell, except under a crossing
    // bound, which only ranks placements that the query without it found.
    // There an undecided bound counts as refused and the sum taken is the
    // least that z3 decided.
    #[allow(clippy::too_many_arguments)]
    fn placement_query(
        &mut self,
        problem: &Problem,
        base: &str,
        forbidden: &[String],
        text: &str,
        threshold: usize,
        attempt: usize,
        what: &str,
        ranking: bool,
    ) -> Result<Option<Values>> {
        let start = Instant::now();
        let mut session = Session::start(&problem.cell)?;
        session.send(base)?;
        session.send(&problem.threshold_text(threshold))?;
        for clause in forbidden {
            session.send(clause)?;
        }
        session.send(text)?;
        let answer = session.check(PLACEMENT_CHECK, &problem.placement_names())?;

        // The answer is read, so the process is stopped, not asked to exit.
        drop(session);
        self.record(problem.sites, threshold, &format!("placement {} at {what}", answer.word()), start.elapsed().as_secs_f64(), attempt, None);
        match answer {
            Answer::Sat(values) => Ok(Some(values)),
            Answer::Unsat => Ok(None),
            Answer::Unknown if ranking => Ok(None),
            Answer::Unknown => {
                bail!("{}: z3 answered unknown to a placement query at {} sites, T = {threshold}, {what}", problem.cell, problem.sites)
            }
        }
    }

    fn width(&mut self, sites: i64) -> Result<Option<Plan>> {
        let problem = Problem::new(self.grid, self.cell, sites)?;
        let cap = problem.threshold_cap();
        let graph = problem.graph();
        let layers = problem.layers_text();
        let mut record = Narrower { sites, unsat: true, refuted: 0, undecided: 0 };
        let mut forbidden = Vec::new();
        let base = format!("{}{}", problem.placement_text(), problem.mirror_text());
        let transcript = self.folder.join(format!("sites_{sites:02}_placement.smt2"));

        for threshold in 1..=cap {
            let placements = self.placements(&problem, &base, threshold, &mut forbidden)?;
            if placements.is_empty() {
                continue;
            }
            record.unsat = false;
            let count = placements.len();

            // Every pin takes its own Metal2 track, so a width with fewer
            // tracks than pins refutes its placements without routing.
            let (pins, tracks) = (problem.signal_ports().len(), problem.grid.tracks(sites).len());
            if pins > tracks {
                for attempt in 1..=count {
                    record.refuted += 1;
                    self.record(sites, threshold, &format!("routing unsat, {pins} pins on {tracks} tracks"), 0.0, attempt, None);
                }
                continue;
            }
            let routings = placements
                .into_iter()
                .map(|placement| problem.routing(&graph, &layers, placement))
                .collect::<Result<Vec<_>>>()?;
            let (summary, chosen) = route_all(&problem.cell, &routings)?;
            for (attempt, outcome) in summary.iter().enumerate() {
                let (word, seconds) = match outcome {
                    Some((answer, seconds)) => (answer.word(), *seconds),
                    None => ("stopped", 0.0),
                };
                match word {
                    "unsat" => record.refuted += 1,
                    "unknown" => record.undecided += 1,
                    _ => {}
                }
                eprintln!("{}: {sites} sites, threshold {threshold}, routing {}/{count} {word} ({seconds:.1} s)", problem.cell, attempt + 1);
                self.record(sites, threshold, &format!("routing {word}"), seconds, attempt + 1, None);
            }
            if let Some((index, routed)) = chosen {
                let file = self.folder.join(format!("sites_{sites:02}_threshold_{threshold}_routing_{}.smt2", index + 1));
                let plan = self.settle(&problem, &graph, &routings, (index, routed), &summary, threshold, &file)?;
                write_transcript(&transcript, &base, &forbidden)?;
                return Ok(Some(plan));
            }
            if let Some((index, values)) = self.second_solver(&problem, &routings, &summary, threshold, &mut record)? {
                let file = self.folder.join(format!("sites_{sites:02}_threshold_{threshold}_routing_{}.smt2", index + 1));
                let plan = self.settle_second(&problem, &graph, &routings[index], &values, threshold, &file)?;
                write_transcript(&transcript, &base, &forbidden)?;
                return Ok(Some(plan));
            }
        }
        write_transcript(&transcript, &base, &forbidden)?;
        self.narrower.push(record);
        Ok(None)
    }

    // A routing that CP-SAT found keeps its query beside the last record
    // and becomes the plan as it stands.
    fn settle_second(&mut self, problem: &Problem, graph: &Graph, routing: &Routing, values: &Values, threshold: usize, file: &Path) -> Result<Plan> {
        std::fs::write(file, format!("{}{}", crate::solver::header(), routing.text))
            .map_err(|error| anyhow!("writing {}: {error}", file.display()))?;
        if let Some(last) = self.history.last_mut() {
            last.file = file.display().to_string();
        }
        self.finish(problem, graph, routing, values, threshold)
    }

    // The routing taken has its Metal2 minimised and each net traced to
    // one piece before it becomes the plan.
    #[allow(clippy::too_many_arguments)]
    fn settle(
        &mut self,
        problem: &Problem,
        graph: &Graph,
        routings: &[Routing],
        chosen: (usize, Session),
        summary: &[Option<(Answer, f64)>],
        threshold: usize,
        file: &Path,
    ) -> Result<Plan> {
        let (index, routed) = chosen;
        let values = match &summary[index] {
            Some((Answer::Sat(values), _)) => values.clone(),
            _ => bail!("{}: the chosen routing has no model", problem.cell),
        };
        let routing = &routings[index];
        if let Some(last) = self.history.iter_mut().rev().find(|query| query.attempt == index + 1 && query.answer == "routing sat") {
            last.file = file.display().to_string();
        }
        let values = self.fewest_metal2(problem, routed, routing, values, threshold, file)?;
        self.finish(problem, graph, routing, &values, threshold)
    }

    fn finish(&self, problem: &Problem, graph: &Graph, routing: &Routing, values: &Values, threshold: usize) -> Result<Plan> {
        let mut plan = problem.plan(graph, &routing.placement, &routing.candidates, values)?;
        let missing = problem.unconnected(graph, &routing.candidates, values)?;
        if let Some(first) = missing.first() {
            bail!("{}: the solver's routing leaves {} pieces unconnected, first at {first}", problem.cell, missing.len());
        }
        plan.threshold = threshold;
        Ok(plan)
    }

    // Placements that z3 left undecided go to CP-SAT while the cell has
    // calls left, one single-worker process each on the shared cores. Its
    // routing, with Metal2 and then wire length minimised in the same
    // call, is used only where z3 confirms it as a model of the same
    // query. As with z3, the first confirmed routing in placement order is
    // taken once every call before it has answered, and later calls are
    // stopped, so the answer does not depend on the number of cores.
    fn second_solver(
        &mut self,
        problem: &Problem,
        routings: &[Routing],
        summary: &[Option<(Answer, f64)>],
        threshold: usize,
        record: &mut Narrower,
    ) -> Result<Option<(usize, Values)>> {
        let (cell, sites, count) = (&problem.cell, problem.sites, routings.len());
        let undecided: Vec<usize> = summary
            .iter()
            .enumerate()
            .filter(|(_, outcome)| matches!(outcome, Some((Answer::Unknown, _))))
            .map(|(index, _)| index)
            .take(self.second)
            .collect();
        if undecided.is_empty() {
            return Ok(None);
        }
        self.second -= undecided.len();
        let objective = Objective { metal2: problem.metal2_vertices(), wires: problem.metal1_wires(), limit: SECOND_SOLVER_IMPROVE };
        let stops: Vec<cpsat::Stop> = undecided.iter().map(|_| cpsat::Stop::default()).collect();
        let mut outcomes: Vec<Option<Result<Option<Called>>>> = undecided.iter().map(|_| None).collect();
        let mut stopped = vec![false; undecided.len()];
        let mut winner = None;

        std::thread::scope(|scope| {
            let (sender, receiver) = mpsc::channel::<(usize, Result<Option<Called>>)>();
            for (position, &index) in undecided.iter().enumerate() {
                let (sender, stop, routing, objective) = (sender.clone(), stops[position].clone(), &routings[index], &objective);
                scope.spawn(move || {
                    let called = cpsat::Shim::located()
                        .and_then(|shim| shim.run_until(cell, &routing.text, &routing.names, SECOND_SOLVER_LIMIT, Some(objective), &stop))
                        .and_then(|called| {
                            let Some((answer, effort)) = called else { return Ok(None) };
                            let confirmed = match &answer {
                                Answer::Sat(values) => cpsat::confirm(cell, &routing.text, values)?,
                                _ => false,
                            };
                            Ok(Some(Called { answer, effort, confirmed }))
                        });
                    let _ = sender.send((position, called));
                });
            }
            drop(sender);

            // The first confirmed routing in order, with every call before it answered
            for (position, called) in receiver {
                outcomes[position] = Some(called);
                if winner.is_some() {
                    continue;
                }
                for (place, outcome) in outcomes.iter().enumerate() {
                    match outcome {
                        Some(Ok(Some(called))) if called.confirmed => {
                            winner = Some(place);
                            break;
                        }
                        Some(Ok(Some(_))) => continue,
                        _ => break,
                    }
                }
                if let Some(won) = winner {
                    for later in won + 1..undecided.len() {
                        if outcomes[later].is_none() {
                            stops[later].stop();
                            stopped[later] = true;
                        }
                    }
                }
            }
        });

        // A failed call that was not stopped ends the cell.
        let mut chosen = None;
        for (position, outcome) in outcomes.into_iter().enumerate() {
            let index = undecided[position];
            let called = match outcome {
                Some(Ok(Some(called))) => called,
                Some(Ok(None)) | None => {
                    self.record(sites, threshold, "routing cp-sat stopped", 0.0, index + 1, None);
                    continue;
                }
                Some(Err(_)) if stopped[position] => {
                    self.record(sites, threshold, "routing cp-sat stopped", 0.0, index + 1, None);
                    continue;
                }
                Some(Err(error)) => return Err(error.context(format!("{cell}: CP-SAT call on routing {} failed", index + 1))),
            };
            let (word, effort) = (called.answer.word(), &called.effort);
            eprintln!(
                "{cell}: {sites} sites, threshold {threshold}, routing {}/{count} CP-SAT {word} at {:.0} units ({:.0} units, {:.1} s in all)",
                index + 1,
                effort.first,
                effort.units,
                effort.seconds
            );
            let what = format!("routing cp-sat {word} at {:.0} units, {:.0} in all", effort.first, effort.units);
            self.record(sites, threshold, &what, effort.seconds, index + 1, None);
            match called.answer {
                Answer::Unsat => {
                    record.undecided -= 1;
                    record.refuted += 1;
                }
                Answer::Sat(values) if called.confirmed => {
                    if Some(position) == winner {
                        chosen = Some((index, values));
                    }
                }
                Answer::Sat(_) => self.record(sites, threshold, "routing cp-sat model refused by z3", 0.0, index + 1, None),
                Answer::Unknown => {}
            }
        }
        Ok(chosen)
    }

    // Metal2 bounds at even steps below the routed count are asked at once,
    // each in a fresh process, and the least that routes is taken. An
    // unknown keeps the routing with the next larger bound.
    fn fewest_metal2(
        &mut self,
        problem: &Problem,
        routed: Session,
        routing: &Routing,
        values: Values,
        threshold: usize,
        file: &Path,
    ) -> Result<Values> {
        let vertices = problem.metal2_vertices();
        let count = vertices.iter().filter(|name| values.get(*name).copied().unwrap_or(false)).count();
        let mut bounds: Vec<usize> = (0..METAL2_STEPS).map(|step| count * step / METAL2_STEPS).collect();
        bounds.dedup();
        bounds.retain(|bound| *bound < count);
        if bounds.is_empty() {
            routed.finish(Some(file))?;
            return Ok(values);
        }
        let bounded: Vec<Routing> = bounds
            .iter()
            .map(|bound| Routing {
                placement:  routing.placement.clone(),
                candidates: routing.candidates.clone(),
                text:       format!("{}(assert ((_ at-most {bound}) {}))\n", routing.text, vertices.join(" ")),
                names:      routing.names.clone(),
            })
            .collect();
        let (summary, chosen) = route_all(&problem.cell, &bounded)?;
        for (bound, outcome) in bounds.iter().zip(&summary) {
            let (word, seconds) = outcome.as_ref().map_or(("stopped", 0.0), |(answer, seconds)| (answer.word(), *seconds));
            self.record(problem.sites, threshold, &format!("metal2 at most {bound} {word}"), seconds, 0, None);
        }
        match chosen {
            Some((index, session)) => {
                routed.finish(None)?;
                session.finish(Some(file))?;
                match &summary[index] {
                    Some((Answer::Sat(least), _)) => Ok(least.clone()),
                    _ => bail!("{}: the chosen Metal2 bound has no model", problem.cell),
                }
            }
            None => {
                routed.finish(Some(file))?;
                Ok(values)
            }
        }
    }
}

// ----------------------------------------------------------------------
// One placement again
// ----------------------------------------------------------------------

// A placement routed again, with the queries that it asked, and no plan
// where a solver refuted the routing
pub struct RoutedAgain {
    pub plan:    Option<Plan>,
    pub queries: Vec<Query>,
}

// The routing query that the search asks of a placement it found, asked
// again alone and settled as the search settles it, with no placement
// query. With a count of proposals the query is asked in two levels
// instead.
pub fn route_placement(
    grid: &Grid,
    cell: &Subckt,
    problem: &Problem,
    placement: Placement,
    threshold: usize,
    folder: &Path,
    proposals: Option<usize>,
) -> Result<RoutedAgain> {
    let mut search = Search { grid, cell, folder: folder.to_path_buf(), history: Vec::new(), narrower: Vec::new(), second: SECOND_SOLVER_CALLS };
    let graph = problem.graph();
    let routings = vec![problem.routing(&graph, &problem.layers_text(), placement)?];
    let (summary, chosen, how) = match proposals {
        None => {
            let (summary, chosen) = route_all(&problem.cell, &routings)?;
            (summary, chosen, String::new())
        }
        Some(count) => {
            let start = Instant::now();
            let mut full = Session::start(&problem.cell)?;
            let mut small = Session::start(&problem.cell)?;
            let outcome = route_in_two_levels(problem, &routings[0], &mut full, &mut small, count)?;
            small.stop();
            full.stop();
            let routed = matches!(outcome.answer, Answer::Sat(_));
            let summary = vec![Some((outcome.answer, start.elapsed().as_secs_f64()))];
            let mut cores = outcome.cores.clone();
            cores.sort_unstable();
            let sizes = match (cores.first(), cores.get(cores.len() / 2), cores.last()) {
                (Some(least), Some(median), Some(most)) => format!(", cores of {least} to {most} literals, median {median}"),
                _ => String::new(),
            };
            (summary, routed.then_some((0, full)), format!(" in two levels after {} proposals{sizes}", outcome.proposals))
        }
    };
    let (word, seconds) = summary[0].as_ref().map_or(("stopped", 0.0), |(answer, seconds)| (answer.word(), *seconds));
    let (name, sites) = (&problem.cell, problem.sites);
    eprintln!("{name}: {sites} sites, threshold {threshold}, routing of the plan's placement {word}{how} ({seconds:.1} s)");
    search.record(sites, threshold, &format!("routing {word}{how}"), seconds, 1, None);
    let file = search.folder.join(format!("sites_{sites:02}_threshold_{threshold}_route.smt2"));
    let refused = |search: Search| Ok(RoutedAgain { plan: None, queries: search.history });
    let plan = match chosen {
        Some(chosen) => search.settle(problem, &graph, &routings, chosen, &summary, threshold, &file)?,
        None if word == "unsat" => return refused(search),
        None => {
            // An undecided query goes to CP-SAT, as in the search.
            let mut record = Narrower { sites, unsat: false, refuted: 0, undecided: 1 };
            let second = if proposals.is_none() { search.second_solver(problem, &routings, &summary, threshold, &mut record)? } else { None };
            if record.refuted == 1 {
                return refused(search);
            }
            let Some((_, values)) = second else {
                let after = if proposals.is_none() { ", and CP-SAT found no routing within its limit" } else { "" };
                bail!("{name}: the placement of its plan does not route at {sites} sites, z3 answered {word}{after}");
            };
            search.settle_second(problem, &graph, &routings[0], &values, threshold, &file)?
        }
    };
    Ok(RoutedAgain { plan: Some(plan), queries: search.history })
}

// The first step from low to high at which a ladder that only gets easier
// is sat, found by bisection, with that step's model
fn first_sat<F>(mut low: i64, mut high: i64, mut ask: F) -> Result<Option<(i64, Values)>>
where
    F: FnMut(i64) -> Result<Option<Values>>,
{
    let mut found = None;
    while low <= high {
        let middle = (low + high) / 2;
        match ask(middle)? {
            Some(values) => {
                found = Some((middle, values));
                high = middle - 1;
            }
            None => low = middle + 1,
        }
    }
    Ok(found)
}

// The placement problem of one width with every placement it forbade
fn write_transcript(file: &Path, base: &str, forbidden: &[String]) -> Result<()> {
    let text = format!("{}{base}{}", crate::solver::header(), forbidden.concat());
    std::fs::write(file, text).map_err(|error| anyhow!("writing {}: {error}", file.display()))
}

pub fn search(grid: &Grid, cell: &Subckt, folder: &Path, lower: i64, first: i64, upper: i64) -> Result<Plan> {
    let mut search = Search { grid, cell, folder: folder.to_path_buf(), history: Vec::new(), narrower: Vec::new(), second: SECOND_SOLVER_CALLS };
    for sites in first..=upper {
        if let Some(mut plan) = search.width(sites)? {
            plan.lower_bound = lower;
            plan.minimal = sites == lower || search.narrower.last().is_some_and(|last| last.sites == sites - 1 && last.unsat);
            plan.narrower = search.narrower;
            plan.queries = search.history;
            return Ok(plan);
        }
    }

    // The record of an unroutable cell lets the build go on to sign-off,
    // where the missing layout fails every check of that cell.
    if let Some(parent) = folder.parent() {
        let mut record = format!("# Written by emitcells place: {} found no routing from {first} to {upper} sites.\n", cell.name);
        for width in &search.narrower {
            record.push_str(&format!(
                "{} sites  placement {}  {} refuted  {} undecided\n",
                width.sites,
                if width.unsat { "unsat" } else { "sat" },
                width.refuted,
                width.undecided
            ));
        }
        for query in &search.history {
            record.push_str(&format!(
                "{} sites  threshold {}  {:<32} {:>8.1} s\n",
                query.sites, query.threshold, query.answer, query.seconds
            ));
        }
        std::fs::write(parent.join(format!("{}.unroutable", cell.name)), record)?;
    }
    bail!("{}: unroutable up to {upper} sites", cell.name)
}
