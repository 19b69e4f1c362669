// ======================================================================
// constraints.rs    Liberty setup and hold against fresh runs
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::characterise::{self, allowance, pushed, read_configuration, Arc, Bench, Cell, Corner, Grid, Kind, Kit};
use crate::liberty::{self, figure, Group, Table, Units};
use crate::ngspice::{ngspice_path, Runner, Tally};

// ----------------------------------------------------------------------
// Judgements
// ----------------------------------------------------------------------

// Whether the cell captures at the upper and at the lower end of the
// allowance, at each load. The largest boundary over the loads lies
// within the allowance where every load captures at its upper end and
// one fails at its lower end.
pub fn within(brackets: &[(bool, bool)]) -> bool {
    !brackets.is_empty() && !above(brackets) && !brackets.iter().all(|&(_, lower)| lower)
}

// The boundary lies above the allowance, where the table is optimistic,
// as soon as one load fails at the upper end.
pub fn above(brackets: &[(bool, bool)]) -> bool {
    brackets.iter().any(|&(upper, _)| !upper)
}

// Q crosses its middle no later than the limit, 10% past the delay with
// a long margin. A run in which Q never gets there is late.
pub fn late(crossing: Option<f64>, delay: f64) -> bool {
    match crossing {
        Some(time) => time > pushed(delay),
        None => true,
    }
}

// ----------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Check {
    Between,
    Limit,
    Loaded,
}

impl Check {
    pub fn word(self) -> &'static str {
        match self {
            Check::Between => "between",
            Check::Limit => "limit",
            Check::Loaded => "loaded",
        }
    }

    fn parse(word: &str) -> Result<Check> {
        match word {
            "between" => Ok(Check::Between),
            "limit" => Ok(Check::Limit),
            "loaded" => Ok(Check::Loaded),
            other => bail!("no check {other:?}: between, limit or loaded"),
        }
    }

    // The figure that counts the points outside, and for points between
    // the index the one that counts those where the table is optimistic
    pub fn figures(self) -> (&'static str, Option<&'static str>) {
        match self {
            Check::Between => ("between_outside", Some("between_above")),
            Check::Limit => ("late_at_table", None),
            Check::Loaded => ("loaded_hold_outside", None),
        }
    }
}

// The data and clock slews of each check. Between points are the middle
// slew of the delay index, where the Verilog models read, and the middle
// of each pair of neighbouring constraint slews, taken on both pins.
// Limits are judged at the four corners of the constraint index, and the
// loaded hold at those and at the middle slew.
pub fn slew_pairs(check: Check, grid: &Grid) -> Vec<(f64, f64)> {
    let slews = &grid.constraints;
    let (first, last) = (slews[0], slews[slews.len() - 1]);
    let corners = vec![(first, first), (first, last), (last, first), (last, last)];
    match check {
        Check::Between => {
            let mut pairs = vec![(grid.middle(), grid.middle())];
            for pair in slews.windows(2) {
                let middle = 0.5 * (pair[0] + pair[1]);
                if !pairs.iter().any(|(known, _)| (known - middle).abs() <= 1e-6 * middle) {
                    pairs.push((middle, middle));
                }
            }
            pairs
        }
        Check::Limit => corners,
        Check::Loaded => {
            let mut pairs = corners;
            pairs.push((grid.middle(), grid.middle()));
            pairs
        }
    }
}

// The arcs of one check, each group one table value at the loads that
// the characteriser takes for it, or for the loaded hold at Q's least
// and largest load
pub fn arcs(check: Check, grid: &Grid, cell: &Cell) -> Vec<Vec<Arc>> {
    let kinds: &[Kind] = match check {
        Check::Loaded => &[Kind::Hold],
        _ => &[Kind::Setup, Kind::Hold],
    };
    let mut found = Vec::new();
    for (data_slew, clock_slew) in slew_pairs(check, grid) {
        for &kind in kinds {
            for data_rises in [true, false] {
                let loads = match check {
                    Check::Loaded => vec![grid.light(), grid.heavy()],
                    _ => characterise::constraint_loads(kind, cell, grid),
                };
                found.push(loads.into_iter().map(|load| Arc { kind, data_rises, data_slew, clock_slew, load }).collect());
            }
        }
    }
    found
}

// ----------------------------------------------------------------------
// Liberty
// ----------------------------------------------------------------------

// One cell's setup and hold tables with the indices of its delay table
// and the largest load on Q, all in seconds and farads
pub struct Stated {
    pub grid:   Grid,
    pub tables: Vec<((Kind, bool), Table)>,
    pub time:   f64,
}

impl Stated {
    pub fn of(library: &Group, cell: &str) -> Result<Stated> {
        let units = Units::of(library)?;
        let group = library.cell(cell)?;
        let clocked_on = group.all("ff").next().and_then(|ff| ff.attribute("clocked_on"))
            .ok_or_else(|| anyhow!("cell {cell} has no ff with clocked_on"))?;
        let edge = if clocked_on.replace(' ', "") == "!CLK" { "falling" } else { "rising" };

        let arc = group.pin("Q")?.timing("CLK", &format!("{edge}_edge"))?;
        let delay = Table::of(arc.all("cell_rise").next().ok_or_else(|| anyhow!("cell {cell} has no cell_rise"))?, library)?;
        let heavy = group.pin("Q")?.number("max_capacitance")? * units.capacitance;

        let data = group.pin("D")?;
        let mut tables = Vec::new();
        let mut constraints: Option<Vec<f64>> = None;
        for kind in [Kind::Setup, Kind::Hold] {
            let timing = data.timing("CLK", &format!("{}_{edge}", kind.word()))?;
            for (word, rises) in [("rise_constraint", true), ("fall_constraint", false)] {
                let found = timing.all(word).next().ok_or_else(|| anyhow!("cell {cell}: {} has no {word}", kind.word()))?;
                let table = Table::of(found, library)?;
                if table.first.len() < 2 || table.first != table.second {
                    bail!("cell {cell}: the {} {word} table has indices {:?} and {:?}, not one slew index on both pins",
                          kind.word(), table.first, table.second);
                }
                match &constraints {
                    None => constraints = Some(table.first.clone()),
                    Some(known) if *known != table.first => bail!("cell {cell}: setup and hold tables have different indices"),
                    Some(_) => {}
                }
                tables.push(((kind, rises), table));
            }
        }
        let seconds = |values: &[f64]| values.iter().map(|value| value * units.time).collect::<Vec<f64>>();
        let mut loads: Vec<f64> = delay.second.iter().map(|load| load * units.capacitance).collect();
        if loads.last().is_some_and(|&last| (last - heavy).abs() > 1e-3 * heavy) {
            loads.push(heavy);
        }
        let grid = Grid {
            slews:       seconds(&delay.first),
            loads,
            constraints: seconds(&constraints.unwrap_or_default()),
        };
        Ok(Stated { grid, tables, time: units.time })
    }

    // The table read as STA reads it, linear between points
    pub fn at(&self, arc: &Arc) -> Result<f64> {
        let (_, table) = self.tables.iter().find(|(key, _)| *key == (arc.kind, arc.data_rises))
            .ok_or_else(|| anyhow!("no {} table for D {}", arc.kind.word(), if arc.data_rises { "rising" } else { "falling" }))?;
        Ok(table.at(arc.data_slew / self.time, arc.clock_slew / self.time) * self.time)
    }
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

pub struct Outcome {
    pub check:   Check,
    pub table:   f64,
    pub outside: bool,
    pub above:   bool,
    pub text:    String,
}

fn describe(arc: &Arc) -> String {
    format!(
        "{} {} D {} CLK {} ns",
        arc.kind.word(),
        if arc.data_rises { "rise" } else { "fall" },
        figure(arc.data_slew * 1e9),
        figure(arc.clock_slew * 1e9),
    )
}

fn ns(seconds: f64) -> String {
    format!("{:.4}", seconds * 1e9)
}

fn femto(farads: f64) -> String {
    figure(farads * 1e15)
}

// Two runs at each load bracket the table's value at its allowance: the
// upper end must capture at every load and the lower end fail at one.
// Where the boundary lies outside, a search of the characteriser's own
// form finds it at each load for the report.
fn bracket(bench: &Bench, check: Check, at: usize, group: &[Arc], table: f64) -> Result<Outcome> {
    let (lower, upper) = allowance(table);
    let mut brackets = Vec::new();
    for (k, arc) in group.iter().enumerate() {
        let mut probe = bench.probe(arc, &format!("{}_{at}_load{k}", check.word()))?;
        let upper_captures = probe.captures("upper", upper)?;
        let lower_captures = probe.captures("lower", lower)?;
        probe.finish()?;
        brackets.push((upper_captures, lower_captures));
    }
    let inside = within(&brackets);
    let loads: Vec<String> = group.iter().map(|arc| femto(arc.load)).collect();
    let mut text = format!(
        "{} {} Q {} fF: table {} ns, allowance {} to {} ns",
        check.word(),
        describe(&group[0]),
        loads.join(" and "),
        ns(table),
        ns(lower),
        ns(upper),
    );
    if inside {
        text += ", inside";
    } else {
        text += ", outside, boundary";
        for (k, arc) in group.iter().enumerate() {
            let found = bench.constraint(arc, &format!("{}_{at}_load{k}_search", check.word()))?;
            let _ = write!(text, " {} ns at {} fF", ns(found.value), femto(arc.load));
        }
    }
    Ok(Outcome { check, table, outside: !inside, above: above(&brackets), text })
}

// One run at the table's value at each load, and Q's crossing against
// the limit
fn at_table(bench: &Bench, at: usize, group: &[Arc], table: f64) -> Result<Outcome> {
    let mut text = format!("limit {}: table {} ns", describe(&group[0]), ns(table));
    let mut outside = false;
    for (k, arc) in group.iter().enumerate() {
        let mut probe = bench.probe(arc, &format!("limit_{at}_load{k}"))?;
        let delay = probe.reference()?;
        let crossing = probe.crossing_delay("table", table)?;
        probe.finish()?;
        let missed = late(crossing, delay);
        outside |= missed;
        let crossed = match crossing {
            Some(time) => format!("Q crosses its middle {} ns after the edge", ns(time)),
            None => "Q does not capture".to_string(),
        };
        let _ = write!(
            text,
            ", at {} fF {crossed}, limit {} ns ({} ns with a long margin), {}",
            femto(arc.load),
            ns(pushed(delay)),
            ns(delay),
            if missed { "late" } else { "in time" },
        );
    }
    Ok(Outcome { check: Check::Limit, table, outside, above: outside, text })
}

pub fn run_checks(bench: &Bench, stated: &Stated, checks: &[Check]) -> Result<Vec<Outcome>> {
    let mut work = Vec::new();
    for &check in checks {
        for (at, group) in arcs(check, &stated.grid, bench.cell).into_iter().enumerate() {
            let table = stated.at(&group[0])?;
            work.push((check, at, group, table));
        }
    }
    let results: Vec<Result<Outcome>> = std::thread::scope(|scope| {
        let handles: Vec<_> = work
            .iter()
            .map(|(check, at, group, table)| {
                scope.spawn(move || match check {
                    Check::Limit => at_table(bench, *at, group, *table),
                    _ => bracket(bench, *check, *at, group, *table),
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err(anyhow!("a check's thread panicked")))).collect()
    });
    results.into_iter().collect()
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

const USAGE: &str = "usage: emitcells constraints CELL --liberty FILE [--checks between,limit,loaded] \
                     [--config signoff/emitcells.toml] [--cdl cells] [-j N]";

fn variable(name: &str) -> Result<String> {
    match std::env::var(name) {
        Ok(value) if !value.is_empty() => Ok(value),
        _ => bail!("{name} is not set; signoff sets it for a bench's command"),
    }
}

fn number(name: &str) -> Result<f64> {
    let text = variable(name)?;
    text.parse().map_err(|_| anyhow!("{name} is {text:?}, not a number"))
}

pub fn main(words: &[String]) -> Result<()> {
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let mut cell_name: Option<String> = None;
    let mut liberty_path: Option<PathBuf> = None;
    let mut checks = vec![Check::Between, Check::Limit];
    let mut config = PathBuf::from("signoff/emitcells.toml");
    let mut cdl = PathBuf::from("cells");
    let mut jobs = cores;
    let mut words = words.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().ok_or_else(|| anyhow!("{word} needs a value\n{USAGE}"));
        match word.as_str() {
            "--liberty" => liberty_path = Some(PathBuf::from(value()?)),
            "--checks" => checks = value()?.split(',').map(Check::parse).collect::<Result<_>>()?,
            "--config" => config = PathBuf::from(value()?),
            "--cdl" => cdl = PathBuf::from(value()?),
            "-j" | "--jobs" => {
                let text = value()?;
                jobs = text.parse().map_err(|_| anyhow!("-j takes a whole number, not {text:?}"))?;
            }
            other if other.starts_with('-') => bail!("unknown option {other}\n{USAGE}"),
            name if cell_name.is_none() => cell_name = Some(name.to_string()),
            name => bail!("one cell a run, not also {name}\n{USAGE}"),
        }
    }
    let name = cell_name.ok_or_else(|| anyhow!("constraints needs a cell\n{USAGE}"))?;
    let liberty_path = liberty_path.ok_or_else(|| anyhow!("constraints needs --liberty\n{USAGE}"))?;

    // Corner, header and netlist from signoff
    let corner = Corner {
        name:    variable("SIGNOFF_CORNER")?,
        process: variable("SIGNOFF_PROCESS")?,
        vdd:     number("SIGNOFF_VDD")?,
        temp:    number("SIGNOFF_TEMP")?,
    };
    let header = PathBuf::from(variable("SIGNOFF_HEADER")?);
    let netlist = PathBuf::from(variable("SIGNOFF_NETLIST")?);
    let folder = PathBuf::from(variable("SIGNOFF_DIR")?);
    for (what, path) in [("header", &header), ("netlist", &netlist)] {
        if !path.is_file() {
            bail!("no {what} at {}", path.display());
        }
    }

    let library = liberty::read(&liberty_path)?;
    let stated = Stated::of(&library, &name).with_context(|| format!("{}", liberty_path.display()))?;
    let (ports, _) = characterise::subckt_ports(&netlist, &name)?;
    let cell = Cell {
        name:    name.clone(),
        ports,
        netlist: netlist.clone(),
        nets:    Vec::new(),
        area:    0.0,
        edge:    characterise::edge_of(&name)?,
        states:  Vec::new(),
        reads_q: characterise::reads_output(&cdl.join(format!("{name}.cdl")), &name)?,
    };

    // signoff's header names the models, and the run folder loads the
    // kit's compiled devices as signoff's own runs do.
    let pdk_root = match std::env::var("PDK_ROOT") {
        Ok(path) if !path.is_empty() => PathBuf::from(path),
        _ => bail!("PDK_ROOT is not set"),
    };
    let kit = Kit::new(&pdk_root, &read_configuration(&config)?.kit)?;
    let runner = Runner::new(jobs, &ngspice_path(), &kit.osdi)?;
    let tally = Tally::default();
    let absolute = |path: &Path| std::fs::canonicalize(path).with_context(|| format!("cannot find {}", path.display()));
    let prelude = vec![format!(".include {}", absolute(&header)?.display()), format!(".include {}", absolute(&netlist)?.display())];
    let bench = Bench { cell: &cell, corner: &corner, grid: &stated.grid, prelude, folder: folder.join("runs"), runner: &runner, tally: &tally };
    let outcomes = run_checks(&bench, &stated, &checks)?;

    let mut report = format!("{name} at {} against {}\n", corner.name, liberty_path.display());
    for outcome in &outcomes {
        let _ = writeln!(report, "{}", outcome.text);
    }
    let _ = writeln!(report, "{} ngspice runs, {:.1} s CPU", tally.runs(), tally.cpu());
    std::fs::write(folder.join("constraints.txt"), &report).with_context(|| format!("cannot write in {}", folder.display()))?;
    print!("{report}");
    for &check in &checks {
        let (outside, above) = check.figures();
        let count = |pick: fn(&Outcome) -> bool| outcomes.iter().filter(|outcome| outcome.check == check && pick(outcome)).count();
        println!("{outside} = {}", count(|outcome| outcome.outside));
        if let Some(above) = above {
            println!("{above} = {}", count(|outcome| outcome.above));
        }
    }
    Ok(())
}
