// ======================================================================
// characterise.rs    flip-flop timing, power and leakage from ngspice
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::cell::RefCell;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::check;
use crate::liberty::{self, figure, CellFigures, ClockPower, ClockToQ, Constraint, DataPower, Edge, LibraryFigures, PinCapacitance, Table, Units};
use crate::netlist;
use crate::ngspice::{ngspice_path, Deck, Runner, Session, Tally, Values, Wave, STOPPED};

pub const KIT_REFERENCE: &str = "sg13g2_dfrbpq_1";
pub const STEPS:         usize = 8;
pub const MOST_STEPS:    usize = 12;
pub const PUSH_OUT:      f64 = 1.1;
pub const SHORT:         f64 = 0.3;

// A table value stands where the boundary lies within 5% of itself or
// 2 ps of it.
pub const SHARE: f64 = 0.05;
pub const FLOOR: f64 = 2e-12;

// Q counts as settled within a tenth of the swing of its rail.
const SETTLED:   f64 = 0.1;
const START:     f64 = 1e-9;
const SETTLE:    f64 = 6e-9;
const LEAD:      f64 = 2e-9;
const GAP:       f64 = 1e-9;
const TAIL:      f64 = 0.1;

// The delay run's clock edges. D changes in the middle of the phase
// after each edge of DATA_AFTER, the first two phases active and the last
// two inactive, and the next active edge captures 1 or 0. The held edges
// are inactive and active with D = Q = 0, the same with D = Q = 1, and the
// inactive edge before each of the first two captures.
const EDGES:      usize = 17;
const DATA_AFTER: [usize; 4] = [4, 10, 13, 15];
const CAPTURES:   [(usize, bool); 4] = [(6, true), (12, false), (14, true), (16, false)];
const HELD:       [usize; 6] = [3, 4, 9, 10, 5, 11];

// Internal nodes switch in tens of picoseconds however slow the inputs,
// so the time step is bounded and the truncation error held tight.
const MOST_STEP: f64 = 50e-12;
const OVERRUN:   f64 = 1e-12;

// Setup and hold runs may step up to 100 ps where both ramps are slow,
// since Q is judged at the limit itself rather than at the next time
// point. At 200 ps some boundaries at the slowest clock moved by up to
// 12 ps against runs at 20 ps, and at 100 ps none moved past its allowance.
const CONSTRAINT_STEP: f64 = 100e-12;

// A long margin grows by 10 ns a pF of load on Q, so that it holds twice
// the clock-to-Q delay into the largest load at the slow corner.
const LOADED: f64 = 1e4;

// ----------------------------------------------------------------------
// Corners and kit
// ----------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name:    String,
    pub process: String,
    pub vdd:     f64,
    pub temp:    f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Configuration {
    pub name:    String,
    pub kit:     String,
    pub corners: Vec<Corner>,
}

fn load_toml(path: &Path) -> Result<toml::Table> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    text.parse::<toml::Table>().with_context(|| format!("{}", path.display()))
}

// The configuration and the files it includes, whose corners of one name
// add up key by key, as signoff reads them. Included paths are relative
// to the project's root, the folder above the configuration's own.
pub fn read_configuration(path: &Path) -> Result<Configuration> {
    let root = path.parent().and_then(Path::parent).unwrap_or(Path::new(""));
    let mut tables = vec![load_toml(path)?];
    let mut pending: Vec<String> = Vec::new();
    let includes = |table: &toml::Table| -> Vec<String> {
        match table.get("include") {
            Some(toml::Value::String(one)) => vec![one.clone()],
            Some(toml::Value::Array(many)) => many.iter().filter_map(|item| item.as_str().map(str::to_string)).collect(),
            _ => Vec::new(),
        }
    };
    pending.extend(includes(&tables[0]));
    while let Some(include) = pending.pop() {
        let table = load_toml(&root.join(&include))?;
        pending.extend(includes(&table));
        tables.push(table);
    }

    let text = |key: &str| tables.iter().find_map(|table| table.get(key).and_then(|value| value.as_str()).map(str::to_string));
    let name = text("name").or_else(|| path.file_stem().map(|stem| stem.to_string_lossy().into_owned()))
        .ok_or_else(|| anyhow!("{}: no name", path.display()))?;
    let kit = text("kit").ok_or_else(|| anyhow!("{}: no kit", path.display()))?;

    let mut merged: Vec<(String, toml::Table)> = Vec::new();
    for table in &tables {
        let Some(list) = table.get("corner").and_then(|value| value.as_array()) else { continue };
        for entry in list {
            let entry = entry.as_table().ok_or_else(|| anyhow!("a corner is not a table"))?;
            let corner_name = entry.get("name").and_then(|value| value.as_str())
                .ok_or_else(|| anyhow!("a corner has no name"))?.to_string();
            match merged.iter_mut().find(|(known, _)| *known == corner_name) {
                Some((_, keys)) => keys.extend(entry.clone()),
                None => merged.push((corner_name, entry.clone())),
            }
        }
    }
    let number = |entry: &toml::Table, key: &str, corner: &str| -> Result<f64> {
        match entry.get(key) {
            Some(toml::Value::Float(value)) => Ok(*value),
            Some(toml::Value::Integer(value)) => Ok(*value as f64),
            _ => bail!("corner {corner} has no number {key}"),
        }
    };
    let mut corners = Vec::new();
    for (corner_name, entry) in merged {
        let process = entry.get("process").and_then(|value| value.as_str())
            .ok_or_else(|| anyhow!("corner {corner_name} has no process"))?.to_string();
        corners.push(Corner {
            vdd:  number(&entry, "vdd", &corner_name)?,
            temp: number(&entry, "temp", &corner_name)?,
            name: corner_name,
            process,
        });
    }
    if corners.is_empty() {
        bail!("{}: no corner", path.display());
    }
    Ok(Configuration { name, kit, corners })
}

// The device models through the .lib section that signoff's decks take
// for the corner's process, mos_tt, mos_ss or mos_ff of cornerMOSlv.lib.
pub struct Kit {
    pub folder: PathBuf,
    pub models: PathBuf,
    pub osdi:   Vec<PathBuf>,
}

impl Kit {
    pub fn new(pdk_root: &Path, kit: &str) -> Result<Kit> {
        let folder = pdk_root.join(kit);
        let spice = folder.join("libs.tech").join("ngspice");
        let models = spice.join("models").join("cornerMOSlv.lib");
        if !models.is_file() {
            bail!("no device models at {}", models.display());
        }
        let osdi = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
            .iter()
            .map(|name| spice.join("osdi").join(name))
            .collect();
        Ok(Kit { folder, models, osdi })
    }

    pub fn section(corner: &Corner) -> String {
        format!("mos_{}", corner.process)
    }

    pub fn liberty(&self, corner: &str) -> PathBuf {
        self.folder.join("libs.ref").join("sg13g2_stdcell").join("lib").join(format!("sg13g2_stdcell_{corner}.lib"))
    }
}

// ----------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews:       Vec<f64>,
    pub loads:       Vec<f64>,
    pub constraints: Vec<f64>,
}

// Five points of an index: its first two, its middle and its last two
pub fn five_of(index: &[f64]) -> Result<Vec<f64>> {
    let count = index.len();
    if count < 5 {
        bail!("an index of {count} points cannot give five");
    }
    Ok([0, 1, count / 2, count - 2, count - 1].iter().map(|&at| index[at]).collect())
}

impl Grid {
    // The slews and loads of the kit's own flip-flop at this corner
    pub fn from_kit(library: &liberty::Group) -> Result<Grid> {
        let units = Units::of(library)?;
        let cell = library.cell(KIT_REFERENCE)?;
        let timing = cell.pin("Q")?.all("timing").find(|timing| timing.attribute("related_pin") == Some("CLK"))
            .ok_or_else(|| anyhow!("{KIT_REFERENCE} has no arc from CLK to Q"))?;
        let group = timing.all("cell_rise").next().ok_or_else(|| anyhow!("{KIT_REFERENCE} has no cell_rise"))?;
        let table = Table::of(group, library)?;
        let slews: Vec<f64> = five_of(&table.first)?.iter().map(|slew| slew * units.time).collect();
        let loads: Vec<f64> = five_of(&table.second)?.iter().map(|load| load * units.capacitance).collect();

        // Setup and hold bend between fewer points too far for a straight
        // line, so they take every slew of the index.
        let constraints: Vec<f64> = table.first.iter().map(|slew| slew * units.time).collect();
        if constraints.len() < 4 {
            bail!("{KIT_REFERENCE}'s slew index of {} points is too coarse for setup and hold", constraints.len());
        }
        Ok(Grid { slews, loads, constraints })
    }

    pub fn quick(&self) -> f64 {
        self.slews[0]
    }

    pub fn middle(&self) -> f64 {
        self.slews[self.slews.len() / 2]
    }

    // Pulse widths are taken at the first and last constraint slew.
    pub fn pulse_slews(&self) -> [f64; 2] {
        [self.constraints[0], self.constraints[self.constraints.len() - 1]]
    }

    pub fn light(&self) -> f64 {
        self.loads[0]
    }

    pub fn heavy(&self) -> f64 {
        self.loads[self.loads.len() - 1]
    }
}

// A delay grown by a tenth of its size, which at slow clock slews can
// be negative
pub fn pushed(delay: f64) -> f64 {
    delay + (PUSH_OUT - 1.0) * delay.abs()
}

pub fn ramp(slew: f64) -> f64 {
    slew / (liberty::SLEW_UPPER - liberty::SLEW_LOWER)
}

// ----------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------

pub const PORTS: [&str; 5] = ["CLK", "D", "Q", "VDD", "VSS"];

#[derive(Clone, Debug)]
pub struct Cell {
    pub name:    String,
    pub ports:   Vec<String>,
    pub netlist: PathBuf,
    pub nets:    Vec<String>,
    pub area:    f64,
    pub edge:    Edge,
    pub states:  Vec<HeldState>,
    pub reads_q: bool,
}

// A settled state of CLK, D and Q with the level of every net that the
// static check drives to a rail
#[derive(Clone, Debug, PartialEq)]
pub struct HeldState {
    pub clock: bool,
    pub data:  bool,
    pub q:     bool,
    pub nets:  Vec<(String, bool)>,
}

pub fn when(terms: &[(&str, bool)]) -> String {
    terms.iter().map(|(name, high)| if *high { name.to_string() } else { format!("!{name}") }).collect::<Vec<_>>().join("&")
}

pub fn edge_of(cell: &str) -> Result<Edge> {
    let words: Vec<&str> = cell.split('_').collect();
    if words.contains(&"neg") {
        Ok(Edge::Falling)
    } else if words.contains(&"pos") {
        Ok(Edge::Rising)
    } else {
        bail!("{cell}: the name says neither _neg_ nor _pos_, so its clock edge is unknown")
    }
}

pub fn subckt_ports(path: &Path, cell: &str) -> Result<(Vec<String>, String)> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{cell}: no extracted netlist {}; run signoff extract for it", path.display()))?;
    let line = text
        .lines()
        .find(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell
        })
        .ok_or_else(|| anyhow!("{}: no .subckt {cell}", path.display()))?;
    let ports: Vec<String> = line.split_whitespace().skip(2).map(str::to_string).collect();
    for port in PORTS {
        if !ports.iter().any(|found| found == port) {
            bail!("{}: .subckt {cell} has no port {port}", path.display());
        }
    }
    if ports.len() != PORTS.len() {
        bail!("{}: .subckt {cell} has ports {ports:?}, a single-bit cell has {PORTS:?}", path.display());
    }
    Ok((ports, text))
}

pub fn lef_area(path: &Path) -> Result<f64> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let ["SIZE", width, "BY", height, ..] = words.as_slice() {
            let width: f64 = width.parse().map_err(|_| anyhow!("{}: SIZE {width}", path.display()))?;
            let height: f64 = height.parse().map_err(|_| anyhow!("{}: SIZE BY {height}", path.display()))?;
            return Ok(width * height);
        }
    }
    bail!("{}: no SIZE", path.display())
}

// One settled state for every level of CLK, D and Q, from the static
// check of the schematic, whose net names the extraction keeps
pub fn held_states(cdl: &Path, cell: &str) -> Result<Vec<HeldState>> {
    let subckts = netlist::read_cdl(cdl)?;
    let subckt = subckts.iter().find(|subckt| subckt.name == cell)
        .ok_or_else(|| anyhow!("{}: no subckt {cell}", cdl.display()))?;
    let report = check::check_subckt(subckt)?;
    if report.inputs != ["D"] {
        bail!("{cell}: the static check finds data inputs {:?}, a single-bit cell has D", report.inputs);
    }
    let mut states = Vec::new();
    for clock in [false, true] {
        for data in [false, true] {
            for q in [false, true] {
                let state = report
                    .states
                    .iter()
                    .find(|state| {
                        state.clock == clock && state.data == [data]
                            && state.net("Q").map(|net| net.value) == Some(check::Level::of(q))
                            && state.faults.is_empty()
                    })
                    .ok_or_else(|| anyhow!("{cell}: the static check has no settled state {}", when(&[("CLK", clock), ("D", data), ("Q", q)])))?;
                let nets = state
                    .nets
                    .iter()
                    .filter_map(|net| match net.drive {
                        check::Drive::High => Some((net.name.clone(), true)),
                        check::Drive::Low => Some((net.name.clone(), false)),
                        _ => None,
                    })
                    .collect();
                states.push(HeldState { clock, data, q, nets });
            }
        }
    }
    Ok(states)
}

// Whether a device of the cell takes Q on its gate, so that the load on
// the Q pin slows the cell's own feedback
pub fn reads_output(cdl: &Path, cell: &str) -> Result<bool> {
    let subckts = netlist::read_cdl(cdl)?;
    let subckt = subckts.iter().find(|subckt| subckt.name == cell)
        .ok_or_else(|| anyhow!("{}: no subckt {cell}", cdl.display()))?;
    if !subckt.ports.iter().any(|port| port == "Q") {
        bail!("{cell}: {} has no port Q", cdl.display());
    }
    Ok(subckt.devices.iter().any(|device| device.gate == "Q"))
}

// ----------------------------------------------------------------------
// Worst side state and bisection
// ----------------------------------------------------------------------

// One output edge measured after two histories of the inputs
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Capture {
    pub delay:  f64,
    pub slew:   f64,
    pub energy: f64,
}

// The delay must be that of the slower way in, and its slew and energy
// come with it.
pub fn slowest(first: Capture, second: Capture) -> Capture {
    if second.delay > first.delay {
        second
    } else {
        first
    }
}

pub fn mean(values: &[f64]) -> Result<f64> {
    let total: f64 = values.iter().sum();
    if values.is_empty() || !total.is_finite() {
        bail!("no mean of {values:?}");
    }
    Ok(total / values.len() as f64)
}

// The least and greatest of the values
pub fn span(values: &[f64]) -> Result<(f64, f64)> {
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let most = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if values.is_empty() || !least.is_finite() || !most.is_finite() {
        bail!("no span of {values:?}");
    }
    Ok((least, most))
}

// The mean of the chosen edges of each direction and the span of all
pub fn pin_capacitance(edges: &[(bool, bool, f64)]) -> Result<PinCapacitance> {
    let pick = |rising: bool, chosen: bool| -> Vec<f64> {
        edges.iter().filter(|(up, held, _)| *up == rising && (*held || !chosen)).map(|(_, _, farads)| *farads).collect()
    };
    Ok(PinCapacitance {
        rise:       mean(&pick(true, true))?,
        fall:       mean(&pick(false, true))?,
        rise_range: span(&pick(true, false))?,
        fall_range: span(&pick(false, false))?,
    })
}

#[derive(Clone, Debug, PartialEq)]
pub struct Bisection {
    pub low:   f64,
    pub high:  f64,
    pub tried: Vec<(f64, bool)>,
}

// A fixed count of halvings between a failing low end and a passing high
// end. The high end is the answer, on the passing side.
pub fn bisect(low: f64, high: f64, steps: usize, mut passes: impl FnMut(f64) -> Result<bool>) -> Result<Bisection> {
    if !(low < high) {
        bail!("a bisection from {low:e} to {high:e} is empty");
    }
    let (mut low, mut high) = (low, high);
    let mut tried = Vec::new();
    for _ in 0..steps {
        let middle = 0.5 * (low + high);
        let passed = passes(middle)?;
        tried.push((middle, passed));
        if passed {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(Bisection { low, high, tried })
}

// The least margin that holds at every load. The first load is searched
// in full, and each further load is run at the answer so far and searched
// upwards from it only where that run fails, since that load then needs
// more.
pub fn over_loads<L: Copy>(
    loads: &[L],
    mut search: impl FnMut(L, Option<f64>) -> Result<Boundary>,
    mut captures: impl FnMut(L, f64) -> Result<bool>,
) -> Result<(L, Boundary)> {
    let (&first, rest) = loads.split_first().ok_or_else(|| anyhow!("no load to search"))?;
    let mut taken = (first, search(first, None)?);
    for &load in rest {
        if !captures(load, taken.1.value)? {
            taken = (load, search(load, Some(taken.1.value))?);
        }
    }
    Ok(taken)
}

// The search's answer, checked: it must pass, and 30% less margin must
// fail. A value that still passes short of that is reported, not padded.
#[derive(Clone, Debug, PartialEq)]
pub struct Boundary {
    pub value:     f64,
    pub bisection: Bisection,
    pub reference: Vec<f64>,
    pub short:     f64,
    pub short_ok:  bool,
}

// The least and greatest boundary that lies within 5% of itself or 2 ps
// of a table value
pub fn allowance(value: f64) -> (f64, f64) {
    let (lower, upper) = if value >= 0.0 {
        (value / (1.0 + SHARE), value / (1.0 - SHARE))
    } else {
        (value / (1.0 - SHARE), value / (1.0 + SHARE))
    };
    (lower.min(value - FLOOR), upper.max(value + FLOOR))
}

// The count of halvings is fixed, and is raised up to its most only while
// the failing end lies below the allowance of the passing end, so that
// the value written stands against the boundary wherever the count allows.
pub fn boundary(low: f64, high: f64, reference: Vec<f64>, mut passes: impl FnMut(f64) -> Result<bool>) -> Result<Boundary> {
    let mut bisection = bisect(low, high, STEPS, &mut passes)?;
    while bisection.tried.len() < MOST_STEPS && bisection.low < allowance(bisection.high).0 {
        let more = bisect(bisection.low, bisection.high, 1, &mut passes)?;
        bisection.tried.extend(more.tried);
        (bisection.low, bisection.high) = (more.low, more.high);
    }
    let value = bisection.high;
    if !bisection.tried.iter().any(|&(at, passed)| at == value && passed) && !passes(value)? {
        bail!("the search's upper end {value:e} s does not capture");
    }
    let short = value - SHORT * value.abs();
    let short_ok = passes(short)?;
    Ok(Boundary { value, bisection, reference, short, short_ok })
}

// ----------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Setup,
    Hold,
}

impl Kind {
    pub fn word(self) -> &'static str {
        match self {
            Kind::Setup => "setup",
            Kind::Hold => "hold",
        }
    }
}

// One setup or hold arc of D at a pair of slews and a load on Q
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Arc {
    pub kind:       Kind,
    pub data_rises: bool,
    pub data_slew:  f64,
    pub clock_slew: f64,
    pub load:       f64,
}

impl Arc {
    // Setup captures D's new value, hold the value that D leaves.
    pub fn captured(&self) -> bool {
        match self.kind {
            Kind::Setup => self.data_rises,
            Kind::Hold => !self.data_rises,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pulse {
    Active,
    Inactive,
}

// Times of a setup or hold run. The clock falls, rises and then makes
// the edge that captures.
struct Span {
    clock_ramp: f64,
    data_ramp:  f64,
    early:      f64,
    long:       f64,
    first:      f64,
    second:     f64,
    edge:       f64,
    stop:       f64,
}

// What a setup or hold run measures: the delay with a long margin, Q at
// and after the limit, or Q's last crossing of its middle
#[derive(Clone, Copy, Debug, PartialEq)]
enum Judge {
    Reference,
    Limit(f64),
    Crossing,
}

// Measures of one clock edge over its window, from its ramp's start to
// the next event
struct Window {
    name:  String,
    start: f64,
    end:   f64,
}

// The lines before the cell's instance give the models, the netlist and
// the temperature.
pub struct Bench<'a> {
    pub cell:    &'a Cell,
    pub corner:  &'a Corner,
    pub grid:    &'a Grid,
    pub prelude: Vec<String>,
    pub folder:  PathBuf,
    pub runner:  &'a Runner,
    pub tally:   &'a Tally,
}

// The kit's models of the corner and the netlist, from a run folder
pub fn kit_prelude(models: &Path, corner: &Corner, include: &str) -> Vec<String> {
    vec![
        format!(".lib {} {}", models.display(), Kit::section(corner)),
        format!(".include {include}"),
        format!(".temp {}", figure(corner.temp)),
    ]
}

fn time(value: f64) -> String {
    format!("{value:.9e}")
}

// A transient printed at a tenth of the faster ramp, at most 10 ps, whose
// step grows to ten times that and at most the given bound. The run goes
// on a picosecond past the last measure, since the last time point can
// fall short of the stop time by rounding.
fn analysis(step: f64, stop: f64, most: f64) -> String {
    let step = step.min(MOST_STEP / 5.0);
    format!("tran {} {} 0 {}", time(step), time(stop + OVERRUN), time((10.0 * step).min(most)))
}

fn direction(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

impl<'a> Bench<'a> {
    // The arc of a search at each load that its table covers
    pub fn arcs(&self, (kind, data_rises, data_at, clock_at): ConstraintKey) -> Vec<Arc> {
        let slews = &self.grid.constraints;
        constraint_loads(kind, self.cell, self.grid)
            .into_iter()
            .map(|load| Arc { kind, data_rises, data_slew: slews[data_at], clock_slew: slews[clock_at], load })
            .collect()
    }

    fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    fn inactive_high(&self) -> bool {
        self.cell.edge == Edge::Falling
    }

    // The cell with its supplies, the clock, D's source and a load on Q
    fn circuit(&self, name: &str, clock: &Wave, data: &str, load: f64) -> Result<Deck> {
        let corner = self.corner;
        let title = format!("{} at {} ({}, {} V, {} C)", self.cell.name, corner.name, corner.process, figure(corner.vdd), figure(corner.temp));
        let mut deck = Deck::new(name, &self.folder, &title);
        for line in &self.prelude {
            deck.line(line.clone());
        }
        deck.line(".option seed=1 method=gear reltol=1e-4 trtol=0.15")
            .line(format!("xdut {} {}", self.cell.ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" "), self.cell.name))
            .line(format!("vvdd vdd 0 {}", figure(self.vdd())))
            .line("vvss vss 0 0")
            .line(format!("vclk clk 0 {}", clock.pwl()?))
            .line(format!("vd d 0 {data}"))
            .line(format!("cload q 0 {load:e}"));
        Ok(deck)
    }

    fn deck(&self, name: &str, clock: &Wave, data: &Wave, load: f64, stop: f64, step: f64) -> Result<Deck> {
        let mut deck = self.circuit(name, clock, &data.pwl()?, load)?;
        deck.analysis = analysis(step, stop, MOST_STEP);
        Ok(deck)
    }

    fn window(&self, deck: &mut Deck, window: &Window, source: &str) {
        let (name, start, end) = (&window.name, window.start, window.end);
        let tail = end - TAIL * (end - start);
        deck.meas(&format!("e_{name}"), &format!("integ i(vvdd) from={} to={}", time(start), time(end)));
        deck.meas(&format!("l_{name}"), &format!("avg i(vvdd) from={} to={}", time(tail), time(end)));
        deck.meas(&format!("qa_{name}"), &format!("find v(q) at={}", time(start)));
        deck.meas(&format!("qb_{name}"), &format!("find v(q) at={}", time(end)));
        deck.meas(&format!("c_{name}"), &format!("integ i({source}) from={} to={}", time(start), time(end)));
    }

    // Supply energy over the window less its standing current and less
    // the charge that VDD puts into the load on Q
    fn energy(&self, values: &Values, window: &Window, load: f64) -> Result<f64> {
        let name = &window.name;
        let length = window.end - window.start;
        let charge = -(values.get(&format!("e_{name}"))? - values.get(&format!("l_{name}"))? * length);
        let lift = (values.get(&format!("qb_{name}"))? - values.get(&format!("qa_{name}"))?).max(0.0);
        Ok(self.vdd() * charge - self.vdd() * load * lift)
    }

    fn charge_over_swing(&self, values: &Values, window: &Window) -> Result<f64> {
        Ok(values.get(&format!("c_{}", window.name))?.abs() / self.vdd())
    }

    fn crossing(&self, deck: &mut Deck, name: &str, share: f64, rising: bool, after: f64) {
        deck.meas(name, &format!("when v(q)={} {}=1 td={}", figure(share * self.vdd()), direction(rising), time(after)));
    }

    // ------------------------------------------------------------------
    // Clock to Q
    // ------------------------------------------------------------------

    // Seventeen clock edges. Each held state is clocked twice and its
    // second cycle measured, since the first after a capture still moves
    // charge left by it. D changes once in an active phase and once in an
    // inactive phase before each value is captured, and the slower way in
    // is taken.
    fn delay_point(&self, slew_at: usize, load_at: usize) -> Result<DelayPoint> {
        let (clock_ramp, data_ramp) = (ramp(self.grid.slews[slew_at]), ramp(self.grid.quick()));
        let load = self.grid.loads[load_at];
        let phase = clock_ramp + data_ramp + 2.0 * SETTLE;
        let first = START + clock_ramp / 2.0;
        let middles: Vec<f64> = (0..EDGES).map(|k| first + k as f64 * phase).collect();

        // Sources
        let mut clock = Wave::new(self.inactive_high(), self.vdd());
        for &middle in &middles {
            clock.edge(middle, clock_ramp);
        }
        let mut data = Wave::new(false, self.vdd());
        for after in DATA_AFTER {
            data.edge(middles[after] + phase / 2.0, data_ramp);
        }

        // Measures
        let name = format!("delay_s{slew_at}_l{load_at}");
        let stop = middles[EDGES - 1] + phase / 2.0;
        let mut deck = self.deck(&name, &clock, &data, load, stop, clock_ramp.min(data_ramp) / 10.0)?;
        let windows: Vec<Window> = (0..EDGES)
            .map(|k| Window {
                name:  format!("{k}"),
                start: middles[k] - clock_ramp / 2.0,
                end:   middles[k] + phase / 2.0 - data_ramp / 2.0,
            })
            .collect();
        for window in &windows[1..] {
            self.window(&mut deck, window, "vclk");
        }
        for (edge, rising) in CAPTURES {
            let after = windows[edge].start;
            let (lower, upper) = (liberty::SLEW_LOWER, liberty::SLEW_UPPER);
            self.crossing(&mut deck, &format!("t50_{edge}"), liberty::DELAY_THRESHOLD, rising, after);
            self.crossing(&mut deck, &format!("tlo_{edge}"), lower, rising, after);
            self.crossing(&mut deck, &format!("thi_{edge}"), upper, rising, after);
        }

        // Figures
        let values = self.runner.run(&deck, self.tally)?;
        let capture = |edge: usize| -> Result<Capture> {
            let delay = values.get(&format!("t50_{edge}"))? - middles[edge];
            let slew = (values.get(&format!("thi_{edge}"))? - values.get(&format!("tlo_{edge}"))?).abs();
            let energy = self.energy(&values, &windows[edge], load)?;
            Ok(Capture { delay, slew, energy })
        };
        let mut held = [0.0; 6];
        for (value, edge) in held.iter_mut().zip(HELD) {
            *value = self.energy(&values, &windows[edge], load)?;
        }
        // Odd edges are inactive, and the inactive edge of a falling-edge
        // cell is a rising one. The held edges of both states give the
        // pin's capacitance.
        let mut edges = Vec::new();
        for (k, window) in windows.iter().enumerate().skip(1) {
            let rising = (k % 2 == 1) == self.inactive_high();
            edges.push((rising, HELD[..4].contains(&k), self.charge_over_swing(&values, window)?));
        }
        let [rise_early, fall_early, rise_late, fall_late] = CAPTURES.map(|(edge, _)| capture(edge));
        let (rise_early, fall_early, rise_late, fall_late) = (rise_early?, fall_early?, rise_late?, fall_late?);
        Ok(DelayPoint {
            rise:       slowest(rise_early, rise_late),
            fall:       slowest(fall_early, fall_late),
            held,
            clock_pin:  pin_capacitance(&edges)?,
            early_late: [rise_early.delay, rise_late.delay, fall_early.delay, fall_late.delay],
        })
    }

    // ------------------------------------------------------------------
    // D pin
    // ------------------------------------------------------------------

    // D toggles in each state of CLK and Q, with the clock held between
    // four clock edges.
    fn data_pin(&self) -> Result<DataFigures> {
        let (clock_ramp, data_ramp) = (ramp(self.grid.quick()), ramp(self.grid.quick()));
        let load = self.grid.light();
        let slot = data_ramp + 3e-9;
        let phase = clock_ramp + 2.0 * GAP + 3.0 * slot;
        let middles: Vec<f64> = (0..4).map(|k| START + clock_ramp / 2.0 + k as f64 * phase).collect();
        let at = |edge: usize, slot_at: usize| middles[edge] + clock_ramp / 2.0 + GAP + slot_at as f64 * slot + data_ramp / 2.0;

        let mut clock = Wave::new(self.inactive_high(), self.vdd());
        for &middle in &middles {
            clock.edge(middle, clock_ramp);
        }
        // After edge 0 Q is 0, after edge 2 Q is 1. The third edge after
        // edge 1 sets D for the capture and is not measured.
        let toggles = [(0, 0), (0, 1), (1, 0), (1, 1), (1, 2), (2, 0), (2, 1), (3, 0), (3, 1)];
        let mut data = Wave::new(false, self.vdd());
        for &(edge, slot_at) in &toggles {
            data.edge(at(edge, slot_at), data_ramp);
        }
        let stop = middles[3] + phase;
        let mut deck = self.deck("data_pin", &clock, &data, load, stop, data_ramp / 10.0)?;
        let measured: Vec<(usize, usize, Window)> = toggles
            .iter()
            .filter(|&&(edge, slot_at)| !(edge == 1 && slot_at == 2))
            .map(|&(edge, slot_at)| {
                let start = at(edge, slot_at) - data_ramp / 2.0;
                (edge, slot_at, Window { name: format!("{edge}{slot_at}"), start, end: start + slot - 0.5e-9 })
            })
            .collect();
        for (_, _, window) in &measured {
            self.window(&mut deck, window, "vd");
        }
        let values = self.runner.run(&deck, self.tally)?;

        let mut edges = Vec::new();
        let mut power = Vec::new();
        let mut by_state: BTreeMap<(bool, bool), [f64; 2]> = BTreeMap::new();
        for (edge, slot_at, window) in &measured {
            let clock_high = (edge % 2 == 1) == self.inactive_high();
            let q = *edge >= 2;
            // Q is 0 before D's first rise in each phase, and D starts each
            // phase low after edges 0 and 1 and high after edges 2 and 3.
            let rising = if *edge < 2 { *slot_at == 0 } else { *slot_at == 1 };
            let charge = self.charge_over_swing(&values, window)?;
            let energy = self.energy(&values, window, load)?;
            let held = values.get(&format!("qb_{}", window.name))?;
            if (held > self.vdd() / 2.0) != q {
                bail!("deck data_pin: Q is {held} V while D toggles, not {}", q as u8);
            }
            edges.push((rising, true, charge));
            by_state.entry((clock_high, q)).or_insert([0.0; 2])[if rising { 0 } else { 1 }] = energy;
        }
        for ((clock_high, q), [rise, fall]) in by_state {
            power.push(DataPower { when: when(&[("CLK", clock_high), ("Q", q)]), rise, fall });
        }
        Ok(DataFigures { pin: pin_capacitance(&edges)?, power })
    }

    // ------------------------------------------------------------------
    // Leakage
    // ------------------------------------------------------------------

    // One operating point of eight copies of the cell, each held in one
    // state by its inputs and started there by .nodeset from the static
    // check, at a gmin far below the leakage.
    fn leakage(&self) -> Result<Vec<(String, f64)>> {
        let corner = self.corner;
        let mut deck = Deck::new("leakage", &self.folder, &format!("{} at {} operating points", self.cell.name, corner.name));
        for line in &self.prelude {
            deck.line(line.clone());
        }
        deck.line(".option seed=1 gmin=1e-15 abstol=1e-16 vntol=1e-7 itl1=500");
        let volts = |high: bool| if high { self.vdd() } else { 0.0 };
        for (k, state) in self.cell.states.iter().enumerate() {
            let nodes: Vec<String> = self.cell.ports.iter().map(|port| format!("{}{k}", port.to_lowercase())).collect();
            deck.line(format!("x{k} {} {}", nodes.join(" "), self.cell.name))
                .line(format!("vvdd{k} vdd{k} 0 {}", figure(self.vdd())))
                .line(format!("vvss{k} vss{k} 0 0"))
                .line(format!("vclk{k} clk{k} 0 {}", figure(volts(state.clock))))
                .line(format!("vd{k} d{k} 0 {}", figure(volts(state.data))));
            let mut sets = Vec::new();
            for (net, high) in &state.nets {
                let lower = net.to_lowercase();
                if net == "Q" {
                    sets.push(format!("v(q{k})={}", figure(volts(*high))));
                } else if !PORTS.contains(&net.as_str()) && self.cell.nets.contains(&lower) {
                    sets.push(format!("v(x{k}.{lower})={}", figure(volts(*high))));
                }
            }
            if !sets.is_empty() {
                deck.line(format!(".nodeset {}", sets.join(" ")));
            }
        }
        deck.analysis = "op".to_string();
        for k in 0..self.cell.states.len() {
            deck.value(&format!("leak{k}"), &format!("-{}*i(vvdd{k})", figure(self.vdd())));
            deck.value(&format!("q{k}"), &format!("v(q{k})"));
        }
        let values = self.runner.run(&deck, self.tally)?;

        let mut found = Vec::new();
        for (k, state) in self.cell.states.iter().enumerate() {
            let q = values.get(&format!("q{k}"))?;
            if (q - volts(state.q)).abs() > SETTLED * self.vdd() {
                bail!("deck leakage: state {} settled with Q at {q} V", when(&[("CLK", state.clock), ("D", state.data), ("Q", state.q)]));
            }
            let watts = values.get(&format!("leak{k}"))?;
            if watts <= 0.0 {
                bail!("deck leakage: state {k} draws {watts:e} W from VDD");
            }
            found.push((when(&[("CLK", state.clock), ("D", state.data), ("Q", state.q)]), watts));
        }
        Ok(found)
    }

    // ------------------------------------------------------------------
    // Setup and hold
    // ------------------------------------------------------------------

    // Q starts at the other value. For setup, D takes the captured value
    // the given time before the clock's middle. For hold, D takes it long
    // before and leaves it the given time after.
    fn span(&self, arc: &Arc) -> Span {
        let (clock_ramp, data_ramp) = (ramp(arc.clock_slew), ramp(arc.data_slew));
        let room = 3e-9 + LOADED * arc.load;
        let early = clock_ramp + 2.0 * data_ramp + room;
        let late = 0.5 * (clock_ramp + data_ramp) + room;
        let first = START + clock_ramp / 2.0;
        let second = first + clock_ramp + SETTLE;
        let edge = second + clock_ramp / 2.0 + GAP + data_ramp / 2.0 + early;
        let stop = edge + late + data_ramp + SETTLE;
        let long = match arc.kind {
            Kind::Setup => early,
            Kind::Hold => late,
        };
        Span { clock_ramp, data_ramp, early, long, first, second, edge, stop }
    }

    // One arc's circuit in a session of its own, D's moving edge placed by
    // the parameter margin
    pub fn probe(&self, arc: &Arc, label: &str) -> Result<Probe<'_>> {
        let span = self.span(arc);
        let captured = arc.captured();
        let mut clock = Wave::new(self.inactive_high(), self.vdd());
        clock.edge(span.first, span.clock_ramp).edge(span.second, span.clock_ramp).edge(span.edge, span.clock_ramp);

        // The moving edge never meets the fixed one, so each is a ramp of
        // its own and the points stay in order for every margin searched.
        let volts = |high: bool| figure(if high { self.vdd() } else { 0.0 });
        let half = time(span.data_ramp / 2.0);
        let middles = match arc.kind {
            Kind::Setup => vec![format!("{}-margin", time(span.edge))],
            Kind::Hold => vec![time(span.edge - span.early), format!("{}+margin", time(span.edge))],
        };
        let mut points = vec![format!("0 {}", volts(!captured))];
        let mut level = !captured;
        for middle in middles {
            points.push(format!("{{{middle}-{half}}} {}", volts(level)));
            points.push(format!("{{{middle}+{half}}} {}", volts(!level)));
            level = !level;
        }

        let mut deck = self.circuit(label, &clock, &format!("pwl({})", points.join(" ")), arc.load)?;
        deck.line(".param margin=0");
        let analysis = analysis(span.clock_ramp.min(span.data_ramp) / 10.0, span.stop, CONSTRAINT_STEP);
        let session = self.runner.session(&deck, self.tally)?;
        Ok(Probe { bench: self, arc: *arc, span, label: label.to_string(), analysis, session, delay: None })
    }

    // The search runs from the margin at which D's ramp ends where the
    // clock's begins, less the delay, to twice the delay past the reverse.
    fn search_range(&self, arc: &Arc, delay: f64, label: &str) -> Result<(f64, f64)> {
        let span = self.span(arc);
        let low = -0.5 * (span.clock_ramp + span.data_ramp) - delay;
        let high = 0.5 * (span.clock_ramp + span.data_ramp) + 2.0 * delay;
        if high > span.long {
            bail!("{label}: the clock-to-Q delay {delay:e} s leaves no room for the search in the deck");
        }
        Ok((low, high))
    }

    pub fn constraint(&self, arc: &Arc, label: &str) -> Result<Boundary> {
        let mut probe = self.probe(arc, label)?;
        let found = probe.search(None)?;
        probe.finish()?;
        Ok(found)
    }

    // The least margin that holds at every load of the arcs. Each load's
    // session ends before the next starts, so that a search never holds
    // two of the runner's places.
    pub fn constraint_over(&self, arcs: &[Arc], label: &str) -> Result<(Arc, Boundary)> {
        let label_of = |k: usize| if k == 0 { label.to_string() } else { format!("{label}_load{k}") };
        let probes: RefCell<Vec<Option<Probe>>> = RefCell::new(arcs.iter().map(|_| None).collect());
        let open = |k: usize| -> Result<()> {
            let mut probes = probes.borrow_mut();
            if probes[k].is_none() {
                for earlier in probes.iter_mut() {
                    if let Some(probe) = earlier.take() {
                        probe.finish()?;
                    }
                }
                probes[k] = Some(self.probe(&arcs[k], &label_of(k))?);
            }
            Ok(())
        };
        let taken = |k: usize| -> Result<std::cell::RefMut<'_, Probe>> {
            open(k)?;
            std::cell::RefMut::filter_map(probes.borrow_mut(), |probes| probes[k].as_mut()).map_err(|_| anyhow!("{}: no session", label_of(k)))
        };
        let indices: Vec<usize> = (0..arcs.len()).collect();
        let (k, found) = over_loads(&indices, |k, from| taken(k)?.search(from), |k, value| taken(k)?.captures("at", value))?;
        for probe in probes.into_inner().into_iter().flatten() {
            probe.finish()?;
        }
        Ok((arcs[k], found))
    }

    // Q must be past its middle at the allowed delay itself and at every
    // time point after it, and within a tenth of its rail at the end. The
    // value at the limit is interpolated at that instant, because the
    // first time point after it can come tens of picoseconds later.
    fn judged(&self, deck: &mut Deck, captured: bool, from: f64, to: f64, suffix: &str) {
        let extreme = if captured { "min" } else { "max" };
        deck.meas(&format!("qlimit{suffix}"), &format!("find v(q) at={}", time(from)));
        deck.meas(&format!("qworst{suffix}"), &format!("{extreme} v(q) from={} to={}", time(from), time(to)));
        deck.meas(&format!("qlast{suffix}"), &format!("find v(q) at={}", time(to)));
    }

    fn settled(&self, volts: f64, high: bool) -> bool {
        if high {
            volts > (1.0 - SETTLED) * self.vdd()
        } else {
            volts < SETTLED * self.vdd()
        }
    }

    fn captured(&self, values: &Values, high: bool, suffix: &str) -> Result<bool> {
        let past = |volts: f64| if high { volts > self.vdd() / 2.0 } else { volts < self.vdd() / 2.0 };
        let limit = values.get(&format!("qlimit{suffix}"))?;
        let worst = values.get(&format!("qworst{suffix}"))?;
        let last = values.get(&format!("qlast{suffix}"))?;
        Ok(past(limit) && past(worst) && self.settled(last, high))
    }

    // ------------------------------------------------------------------
    // Pulse width
    // ------------------------------------------------------------------

    // Two captures, of 1 and then of 0, in one run, and both must pass.
    // The active pulse follows the capturing edge. Where a device reads Q,
    // Q carries the largest load, since a short pulse cuts off the
    // feedback from Q's own transition. Otherwise, and for the inactive
    // pulse, which comes before the capturing edge, Q carries the least.
    fn pulse(&self, pulse: Pulse, clock_at: usize) -> Result<Boundary> {
        let clock_ramp = ramp(self.grid.pulse_slews()[clock_at]);
        let data_ramp = ramp(self.grid.quick());
        let load = match pulse {
            Pulse::Active if self.cell.reads_q => self.grid.heavy(),
            _ => self.grid.light(),
        };
        let long = clock_ramp + SETTLE;
        let first = START + clock_ramp / 2.0;
        let label = match pulse {
            Pulse::Active => format!("pulse_active_c{clock_at}"),
            Pulse::Inactive => format!("pulse_inactive_c{clock_at}"),
        };

        // The capturing edges, D's edges and the checked spans
        let (captures, data_edges, spans, stop) = match pulse {
            Pulse::Active => {
                let rise = first + long + clock_ramp / 2.0 + GAP + data_ramp / 2.0;
                let one = rise + data_ramp / 2.0 + LEAD + clock_ramp / 2.0;
                let fall = one + long + clock_ramp / 2.0 + GAP + data_ramp / 2.0;
                let zero = fall + data_ramp / 2.0 + LEAD + clock_ramp / 2.0;
                let span_end = |at: f64| at + long + clock_ramp / 2.0 + 0.5 * GAP;
                ([one, zero], [rise, fall], [span_end(one), span_end(zero)], span_end(zero) + 0.5 * GAP)
            }
            Pulse::Inactive => {
                let rise = first + clock_ramp / 2.0 + GAP + data_ramp / 2.0;
                let one = rise + data_ramp / 2.0 + LEAD + long + clock_ramp / 2.0;
                let fall = one + clock_ramp / 2.0 + SETTLE + data_ramp / 2.0;
                let zero = fall + data_ramp / 2.0 + LEAD + long + clock_ramp / 2.0;
                let span_end = |at: f64| at + clock_ramp / 2.0 + SETTLE - 0.5 * GAP;
                ([one, zero], [rise, fall], [span_end(one), span_end(zero)], span_end(zero) + 0.5 * GAP)
            }
        };

        let run = |name: &str, width: f64, reference: Option<[f64; 2]>| -> Result<Values> {
            let mut clock = Wave::new(self.inactive_high(), self.vdd());
            match pulse {
                Pulse::Active => {
                    clock.edge(first, clock_ramp).edge(first + long, clock_ramp);
                    for at in captures {
                        clock.edge(at, clock_ramp).edge(at + width, clock_ramp);
                    }
                }
                Pulse::Inactive => {
                    clock.edge(first, clock_ramp);
                    for at in captures {
                        clock.edge(at - width, clock_ramp).edge(at, clock_ramp);
                    }
                }
            }
            let mut data = Wave::new(false, self.vdd());
            for at in data_edges {
                data.edge(at, data_ramp);
            }
            let mut deck = self.deck(name, &clock, &data, load, stop, clock_ramp.min(data_ramp) / 10.0)?;
            for (k, at) in captures.iter().enumerate() {
                let high = k == 0;
                match reference {
                    None => self.crossing(&mut deck, &format!("t50_{k}"), liberty::DELAY_THRESHOLD, high, at - clock_ramp / 2.0),
                    Some(delays) => self.judged(&mut deck, high, at + pushed(delays[k]), spans[k], &format!("_{k}")),
                }
            }
            self.runner.run(&deck, self.tally)
        };

        // Reference
        let values = run(&format!("{label}_reference"), long, None)?;
        let delays = [values.get("t50_0")? - captures[0], values.get("t50_1")? - captures[1]];
        let high = clock_ramp + 2.0 * delays[0].max(delays[1]);
        if high > long {
            bail!("{label}: the clock-to-Q delays {delays:?} leave no room for the search in the deck");
        }
        // Search
        let mut step = 0;
        boundary(0.0, high, delays.to_vec(), |width| {
            step += 1;
            let values = run(&format!("{label}_{step}"), width, Some(delays))?;
            Ok(self.captured(&values, true, "_0")? && self.captured(&values, false, "_1")?)
        })
        .with_context(|| format!("{} {label}", self.cell.name))
    }
}

// ----------------------------------------------------------------------
// Probe of one setup or hold arc
// ----------------------------------------------------------------------

// One arc in its session, with its delay at a long margin once that has
// been run. Each run is named after the arc's label and its own.
pub struct Probe<'a> {
    bench:    &'a Bench<'a>,
    arc:      Arc,
    span:     Span,
    label:    String,
    analysis: String,
    session:  Session<'a>,
    delay:    Option<f64>,
}

impl Probe<'_> {
    fn run(&mut self, name: &str, margin: f64, judge: Judge) -> Result<Values> {
        let (bench, span) = (self.bench, &self.span);
        let run = format!("{}_{name}", self.label);
        let half = span.data_ramp / 2.0;
        let in_order = match self.arc.kind {
            Kind::Setup => span.edge - margin - half > 0.0,
            Kind::Hold => margin - half > half - span.early,
        };
        if !in_order {
            bail!("deck {run}: a margin of {margin:e} s moves D's edge past the deck's other edge");
        }

        let captured = self.arc.captured();
        let after = span.edge - span.clock_ramp / 2.0;
        let mut measures = Deck::new(&run, Path::new(""), "");
        match judge {
            Judge::Reference => bench.crossing(&mut measures, "t50", liberty::DELAY_THRESHOLD, captured, after),
            Judge::Limit(delay) => bench.judged(&mut measures, captured, span.edge + pushed(delay), span.stop, ""),
            Judge::Crossing => {
                let threshold = figure(liberty::DELAY_THRESHOLD * bench.vdd());
                measures.meas_may_fail("tlast", &format!("when v(q)={threshold} {}=last td={}", direction(captured), time(after)));
            }
        }
        measures.meas("qend", &format!("find v(q) at={}", time(span.stop)));
        self.session.run(&run, &[("margin", margin)], &self.analysis, &measures.measures)
    }

    // The clock-to-Q delay with a long margin, from the clock's middle
    pub fn reference(&mut self) -> Result<f64> {
        if let Some(delay) = self.delay {
            return Ok(delay);
        }
        let values = self.run("reference", self.span.long, Judge::Reference)?;
        if !self.bench.settled(values.get("qend")?, self.arc.captured()) {
            bail!("deck {}_reference: Q does not capture {} with a long margin", self.label, self.arc.captured() as u8);
        }
        let delay = values.get("t50")? - self.span.edge;
        self.delay = Some(delay);
        Ok(delay)
    }

    // Whether the cell captures with the given margin, judged against the
    // long-margin delay
    pub fn captures(&mut self, name: &str, margin: f64) -> Result<bool> {
        let delay = self.reference()?;
        let values = self.run(name, margin, Judge::Limit(delay))?;
        self.bench.captured(&values, self.arc.captured(), "")
    }

    // The delay from the clock's middle to Q's last crossing of its middle
    // towards the captured value, none where Q never gets there or does not
    // end within a tenth of that rail
    pub fn crossing_delay(&mut self, name: &str, margin: f64) -> Result<Option<f64>> {
        let values = self.run(name, margin, Judge::Crossing)?;
        if !self.bench.settled(values.get("qend")?, self.arc.captured()) {
            return Ok(None);
        }
        Ok(values.found("tlast").map(|time| time - self.span.edge))
    }

    // A search over the whole range, or upwards from a margin at which the
    // cell is known to fail
    pub fn search(&mut self, from: Option<f64>) -> Result<Boundary> {
        let delay = self.reference()?;
        let (low, high) = self.bench.search_range(&self.arc, delay, &self.label)?;
        let low = match from {
            None => low,
            Some(value) if high > value => value,
            Some(value) => bail!("{}: the search's upper end {high:e} s lies below {value:e} s, where the cell fails", self.label),
        };
        let context = format!("{} {}", self.bench.cell.name, self.label);
        let mut step = 0;
        boundary(low, high, vec![delay], |margin| {
            step += 1;
            self.captures(&step.to_string(), margin)
        })
        .context(context)
    }

    pub fn finish(self) -> Result<()> {
        self.session.finish()
    }
}

// ----------------------------------------------------------------------
// Figures of one cell at one corner
// ----------------------------------------------------------------------

struct DelayPoint {
    rise:       Capture,
    fall:       Capture,
    // Inactive and active edges with D = Q = 0, the same with D = Q = 1,
    // then the inactive edge before each capture, of 1 and of 0
    held:       [f64; 6],
    clock_pin:  PinCapacitance,
    early_late: [f64; 4],
}

struct DataFigures {
    pin:   PinCapacitance,
    power: Vec<DataPower>,
}

// Setup and hold by kind, D's direction and the indices of D's and the
// clock's slew, and the pulses at the first and last clock slew
pub type ConstraintKey = (Kind, bool, usize, usize);

pub struct Searches {
    pub constraints: BTreeMap<ConstraintKey, (Arc, Boundary)>,
    pub active:      [Boundary; 2],
    pub inactive:    [Boundary; 2],
}

pub struct Characterised {
    pub figures:  CellFigures,
    pub searches: Searches,
    pub report:   String,
}

// Setup is taken with Q at the lightest load. Hold is taken there too,
// and where a device reads Q also at Q's largest load, and the larger
// margin is written, since the table has no load axis. A loaded Q slows
// the feedback of such a cell, so D may not leave as early, but its
// longer delay also widens the 10% that the boundary allows, so neither
// load needs the larger margin everywhere.
pub fn constraint_loads(kind: Kind, cell: &Cell, grid: &Grid) -> Vec<f64> {
    match kind {
        Kind::Hold if cell.reads_q => vec![grid.light(), grid.heavy()],
        _ => vec![grid.light()],
    }
}

// Every setup and hold search of the grid
pub fn constraint_keys(grid: &Grid) -> Vec<ConstraintKey> {
    let count = grid.constraints.len();
    let mut keys = Vec::new();
    for kind in [Kind::Setup, Kind::Hold] {
        for rises in [true, false] {
            for data_at in 0..count {
                for clock_at in 0..count {
                    keys.push((kind, rises, data_at, clock_at));
                }
            }
        }
    }
    keys
}

pub fn label((kind, rises, data_at, clock_at): ConstraintKey) -> String {
    format!("{}_{}_d{data_at}_c{clock_at}", kind.word(), direction(rises))
}

fn join<T>(handle: std::thread::ScopedJoinHandle<'_, Result<T>>) -> Result<T> {
    handle.join().unwrap_or_else(|_| Err(anyhow!("a measurement thread panicked")))
}

fn characterise_one(bench: &Bench) -> Result<Characterised> {
    let grid = bench.grid;
    let (slews, loads) = (grid.slews.len(), grid.loads.len());

    let (points, data, leakage, constraints, pulses) = std::thread::scope(|scope| {
        let points: Vec<Vec<_>> = (0..slews)
            .map(|slew_at| (0..loads).map(|load_at| scope.spawn(move || bench.delay_point(slew_at, load_at))).collect())
            .collect();
        let data = scope.spawn(|| bench.data_pin());
        let leakage = scope.spawn(|| bench.leakage());
        let mut constraints = Vec::new();
        for key in constraint_keys(grid) {
            let arcs = bench.arcs(key);
            constraints.push((key, scope.spawn(move || bench.constraint_over(&arcs, &label(key)))));
        }
        let pulses = [(Pulse::Active, 0), (Pulse::Active, 1), (Pulse::Inactive, 0), (Pulse::Inactive, 1)]
            .map(|(pulse, clock_at)| scope.spawn(move || bench.pulse(pulse, clock_at)));
        let points: Vec<Vec<Result<DelayPoint>>> = points.into_iter().map(|row| row.into_iter().map(join).collect()).collect();
        let constraints: Vec<_> = constraints.into_iter().map(|(key, handle)| (key, join(handle))).collect();
        let pulses = pulses.map(join);
        (points, join(data), join(leakage), constraints, pulses)
    });

    // Once one run fails the others stop, so the failure that stopped them
    // is the one reported.
    let mut errors: Vec<&anyhow::Error> = points.iter().flatten().filter_map(|point| point.as_ref().err()).collect();
    errors.extend(data.as_ref().err());
    errors.extend(leakage.as_ref().err());
    errors.extend(constraints.iter().filter_map(|(_, result)| result.as_ref().err()));
    errors.extend(pulses.iter().filter_map(|result| result.as_ref().err()));
    if let Some(first) = errors.iter().find(|error| !format!("{error:#}").contains(STOPPED)).or(errors.first()) {
        bail!("{first:#}");
    }

    let mut grid_points = Vec::new();
    for row in points {
        let mut done = Vec::new();
        for point in row {
            done.push(point?);
        }
        grid_points.push(done);
    }
    let data = data?;
    let leakage = leakage?;
    let mut found: BTreeMap<ConstraintKey, (Arc, Boundary)> = BTreeMap::new();
    for (key, result) in constraints {
        found.insert(key, result?);
    }
    let [active_quick, active_slow, inactive_quick, inactive_slow] = pulses;
    let (active, inactive) = ([active_quick?, active_slow?], [inactive_quick?, inactive_slow?]);

    let table = |pick: &dyn Fn(&DelayPoint) -> f64| -> Vec<Vec<f64>> {
        grid_points.iter().map(|row| row.iter().map(pick).collect()).collect()
    };
    let clock_to_q = ClockToQ {
        rise_delay:  table(&|point| point.rise.delay),
        rise_slew:   table(&|point| point.rise.slew),
        fall_delay:  table(&|point| point.fall.delay),
        fall_slew:   table(&|point| point.fall.slew),
        rise_energy: table(&|point| point.rise.energy),
        fall_energy: table(&|point| point.fall.energy),
    };

    // The held edges at the lightest load, one value for each clock slew
    let held = |at: usize| -> Vec<f64> { grid_points.iter().map(|row| row[0].held[at]).collect() };
    let inactive_first = bench.inactive_high();
    let by_edge = |inactive_values: Option<Vec<f64>>, active_values: Option<Vec<f64>>| -> (Option<Vec<f64>>, Option<Vec<f64>>) {
        if inactive_first {
            (inactive_values, active_values)
        } else {
            (active_values, inactive_values)
        }
    };
    let mut clock_power = Vec::new();
    for (d, q, inactive_at, active_at) in [(false, false, 0, Some(1)), (true, true, 2, Some(3)), (true, false, 4, None), (false, true, 5, None)] {
        let (rise, fall) = by_edge(Some(held(inactive_at)), active_at.map(held));
        clock_power.push(ClockPower { when: when(&[("D", d), ("Q", q)]), rise, fall });
    }

    let clock_pin = grid_points[0][0].clock_pin;
    let data_pin = data.pin;

    let count = grid.constraints.len();
    let constraint = |kind: Kind| -> Constraint {
        let pick = |rises: bool| -> Vec<Vec<f64>> {
            (0..count).map(|data_at| (0..count).map(|clock_at| found[&(kind, rises, data_at, clock_at)].1.value).collect()).collect()
        };
        Constraint { rise: pick(true), fall: pick(false) }
    };

    let figures = CellFigures {
        name:           bench.cell.name.clone(),
        area:           bench.cell.area,
        edge:           bench.cell.edge,
        clock_to_q,
        setup:          constraint(Kind::Setup),
        hold:           constraint(Kind::Hold),
        active_pulse:   [active[0].value, active[1].value],
        inactive_pulse: [inactive[0].value, inactive[1].value],
        clock_pin,
        data_pin,
        clock_power,
        data_power:     data.power,
        leakage,
    };

    let searches = Searches { constraints: found, active, inactive };
    let report = report(bench, &figures, &searches, &grid_points);
    Ok(Characterised { figures, searches, report })
}

fn report(bench: &Bench, figures: &CellFigures, searches: &Searches, points: &[Vec<DelayPoint>]) -> String {
    let mut text = String::new();
    let ps = |seconds: f64| format!("{:.1}", seconds * 1e12);
    let _ = writeln!(text, "{} at {}", bench.cell.name, bench.corner.name);
    let _ = writeln!(text);
    let _ = writeln!(text, "clock to Q, delay in ps, the slower of D changed in an active or an inactive phase");
    let _ = writeln!(text, "{:>10} {:>10} {:>30} {:>30}", "slew ps", "load fF", "rise (active, inactive)", "fall (active, inactive)");
    for (slew_at, row) in points.iter().enumerate() {
        for (load_at, point) in row.iter().enumerate() {
            let [rise_early, rise_late, fall_early, fall_late] = point.early_late;
            let _ = writeln!(
                text,
                "{:>10} {:>10} {:>30} {:>30}",
                ps(bench.grid.slews[slew_at]),
                format!("{:.1}", bench.grid.loads[load_at] * 1e15),
                format!("{} ({}, {})", ps(point.rise.delay), ps(rise_early), ps(rise_late)),
                format!("{} ({}, {})", ps(point.fall.delay), ps(fall_early), ps(fall_late)),
            );
        }
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "searches, in ps: value, failing end, 30% short and whether it still captures");
    let mut line = |name: String, found: &Boundary| {
        let verdict = if found.short_ok { "captures, so the value is not on the boundary" } else { "fails" };
        let _ = writeln!(text, "{name:<28} {:>9} {:>9} {:>9}  {verdict}", ps(found.value), ps(found.bisection.low), ps(found.short));
    };
    let slews = &bench.grid.constraints;
    for (&(kind, rises, data_at, clock_at), (arc, found)) in &searches.constraints {
        let name = format!("{} {} D {} CLK {} Q {} fF", kind.word(), direction(rises), ps(slews[data_at]), ps(slews[clock_at]), figure(arc.load * 1e15));
        line(name, found);
    }
    let slews = bench.grid.pulse_slews();
    for (clock_at, slew) in slews.iter().enumerate() {
        line(format!("pulse after the active edge CLK {}", ps(*slew)), &searches.active[clock_at]);
        line(format!("pulse before the active edge CLK {}", ps(*slew)), &searches.inactive[clock_at]);
    }
    let _ = writeln!(text);
    for (pin, found) in [("CLK", &figures.clock_pin), ("D", &figures.data_pin)] {
        let _ = writeln!(text, "pin capacitance of {pin} in fF: rise {:.3} ({:.3} to {:.3}), fall {:.3} ({:.3} to {:.3})",
                         found.rise * 1e15, found.rise_range.0 * 1e15, found.rise_range.1 * 1e15,
                         found.fall * 1e15, found.fall_range.0 * 1e15, found.fall_range.1 * 1e15);
    }
    for state in &figures.clock_power {
        let first = |values: &Option<Vec<f64>>| values.as_ref().map(|values| format!("{:.3}", values[0] * 1e15)).unwrap_or("-".to_string());
        let _ = writeln!(text, "clock energy in fJ at the first slew when {}: rise {} fall {}", state.when, first(&state.rise), first(&state.fall));
    }
    for (when, watts) in &figures.leakage {
        let _ = writeln!(text, "leakage {when:<12} {:.2} pW", watts * 1e12);
    }
    text
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

struct Options {
    cells:     Vec<String>,
    config:    PathBuf,
    out:       PathBuf,
    runs:      PathBuf,
    extracted: PathBuf,
    lef:       PathBuf,
    cdl:       PathBuf,
    jobs:      usize,
    corners:   Option<Vec<String>>,
    figures:   Option<PathBuf>,
    from:      Option<PathBuf>,
}

const USAGE: &str = "usage: emitcells characterise CELL... [--config signoff/emitcells.toml] [--out build/lib] \
                     [--runs build/characterise] [--extracted build/extracted] [--lef build/lef] [--cdl cells] \
                     [-j N] [--corners NAME,...] [--figures DIR | --from DIR]";

fn options(words: &[String]) -> Result<Options> {
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let mut found = Options {
        cells:     Vec::new(),
        config:    PathBuf::from("signoff/emitcells.toml"),
        out:       PathBuf::from("build/lib"),
        runs:      PathBuf::from("build/characterise"),
        extracted: PathBuf::from("build/extracted"),
        lef:       PathBuf::from("build/lef"),
        cdl:       PathBuf::from("cells"),
        jobs:      cores,
        corners:   None,
        figures:   None,
        from:      None,
    };
    let mut words = words.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().ok_or_else(|| anyhow!("{word} needs a value\n{USAGE}"));
        match word.as_str() {
            "--config" => found.config = PathBuf::from(value()?),
            "--out" => found.out = PathBuf::from(value()?),
            "--runs" => found.runs = PathBuf::from(value()?),
            "--extracted" => found.extracted = PathBuf::from(value()?),
            "--lef" => found.lef = PathBuf::from(value()?),
            "--cdl" => found.cdl = PathBuf::from(value()?),
            "-j" | "--jobs" => {
                let text = value()?;
                found.jobs = text.parse().map_err(|_| anyhow!("-j takes a whole number, not {text:?}"))?;
            }
            "--corners" => found.corners = Some(value()?.split(',').map(str::to_string).collect()),
            "--figures" => found.figures = Some(PathBuf::from(value()?)),
            "--from" => found.from = Some(PathBuf::from(value()?)),
            other if other.starts_with('-') => bail!("unknown option {other}\n{USAGE}"),
            cell => found.cells.push(cell.to_string()),
        }
    }
    if found.cells.is_empty() {
        bail!("characterise needs at least one cell\n{USAGE}");
    }
    if found.figures.is_some() && found.from.is_some() {
        bail!("--figures writes what --from reads, so a run takes one of them\n{USAGE}");
    }
    Ok(found)
}

// A path that the run folder's deck can include. Two paths below the
// project's root stay relative, so that a copy of the project reads its
// own netlist, and any other is made absolute.
pub fn from_run_folder(path: &Path, folder: &Path) -> Result<String> {
    let plain = |path: &Path| path.is_relative() && path.components().all(|part| matches!(part, std::path::Component::Normal(_)));
    if plain(path) && plain(folder) {
        let depth = folder.components().count();
        return Ok(format!("{}{}", "../".repeat(depth), path.display()));
    }
    let absolute = std::fs::canonicalize(path).with_context(|| format!("cannot find {}", path.display()))?;
    Ok(absolute.display().to_string())
}

pub fn main(words: &[String]) -> Result<()> {
    let options = options(words)?;
    let configuration = read_configuration(&options.config)?;
    let pdk_root = match std::env::var("PDK_ROOT") {
        Ok(path) if !path.is_empty() => PathBuf::from(path),
        _ => bail!("PDK_ROOT is not set"),
    };
    let kit = Kit::new(&pdk_root, &configuration.kit)?;

    let corners: Vec<Corner> = match &options.corners {
        None => configuration.corners.clone(),
        Some(names) => names
            .iter()
            .map(|name| configuration.corners.iter().find(|corner| &corner.name == name).cloned()
                .ok_or_else(|| anyhow!("{}: no corner {name}", options.config.display())))
            .collect::<Result<_>>()?,
    };

    let mut cells = Vec::new();
    for name in &options.cells {
        let netlist = options.extracted.join(format!("{name}.spice"));
        let (ports, text) = subckt_ports(&netlist, name)?;
        let nets = text
            .split_whitespace()
            .map(str::to_lowercase)
            .collect::<std::collections::BTreeSet<_>>()
            .into_iter()
            .collect();
        cells.push(Cell {
            name: name.clone(),
            ports,
            netlist,
            nets,
            area: lef_area(&options.lef.join(format!("{name}.lef")))?,
            edge: edge_of(name)?,
            states: held_states(&options.cdl.join(format!("{name}.cdl")), name)?,
            reads_q: reads_output(&options.cdl.join(format!("{name}.cdl")), name)?,
        });
    }

    let mut grids = Vec::new();
    for corner in &corners {
        let path = kit.liberty(&corner.name);
        let library = liberty::read(&path)?;
        grids.push((Grid::from_kit(&library).with_context(|| format!("{}", path.display()))?, path));
    }

    let libraries = match &options.from {
        Some(folder) => read_figures(folder, &corners, &cells)?,
        None => measure_all(&options, &corners, &cells, &grids, &kit)?,
    };
    if let Some(folder) = &options.figures {
        return write_figures(folder, &libraries);
    }

    std::fs::create_dir_all(&options.out).with_context(|| format!("cannot create {}", options.out.display()))?;
    for (corner_at, (corner, figures)) in libraries.into_iter().enumerate() {
        let grid = &grids[corner_at].0;
        let kit_liberty = grids[corner_at].1.strip_prefix(&pdk_root).map(|path| format!("$PDK_ROOT/{}", path.display()))
            .unwrap_or_else(|_| grids[corner_at].1.display().to_string());
        let mut inputs: Vec<String> = cells.iter().map(|cell| format!("{} (signoff extract)", cell.netlist.display())).collect();
        inputs.push(format!("$PDK_ROOT/{}/libs.tech/ngspice/models/cornerMOSlv.lib, section {}", configuration.kit, Kit::section(corner)));
        inputs.push(format!("{kit_liberty} ({KIT_REFERENCE} indices)"));
        for cell in &cells {
            inputs.push(format!("{} (area)", options.lef.join(format!("{}.lef", cell.name)).display()));
            inputs.push(format!("{} (states held for leakage)", options.cdl.join(format!("{}.cdl", cell.name)).display()));
        }
        let library = LibraryFigures {
            name:             configuration.name.clone(),
            corner:           corner.name.clone(),
            process:          corner.process.clone(),
            vdd:              corner.vdd,
            temp:             corner.temp,
            slews:            grid.slews.clone(),
            loads:            grid.loads.clone(),
            constraint_slews: grid.constraints.clone(),
            pulse_slews:      grid.pulse_slews(),
            capacitance_slew: grid.quick(),
            kit_reference:    format!("{KIT_REFERENCE} in {kit_liberty}"),
            inputs,
            cells:            figures,
        };
        let path = options.out.join(format!("{}_{}.lib", configuration.name, corner.name));
        std::fs::write(&path, library.write()?).with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(())
}

// Every cell at every corner, run side by side on one count of ngspice
// processes
fn measure_all<'a>(options: &Options, corners: &'a [Corner], cells: &[Cell], grids: &[(Grid, PathBuf)], kit: &Kit) -> Result<Vec<(&'a Corner, Vec<CellFigures>)>> {
    let runner = Runner::new(options.jobs, &ngspice_path(), &kit.osdi)?;
    let started = Instant::now();
    let tallies: Vec<Vec<Tally>> = corners.iter().map(|_| cells.iter().map(|_| Tally::default()).collect()).collect();
    let results: Vec<Vec<Result<Characterised>>> = std::thread::scope(|scope| {
        let handles: Vec<Vec<_>> = corners
            .iter()
            .enumerate()
            .map(|(corner_at, corner)| {
                cells
                    .iter()
                    .enumerate()
                    .map(|(cell_at, cell)| {
                        let folder = options.runs.join(&corner.name).join(&cell.name);
                        let (grid, models, runner, tally) = (&grids[corner_at].0, &kit.models, &runner, &tallies[corner_at][cell_at]);
                        scope.spawn(move || {
                            let include = from_run_folder(&cell.netlist, &folder.join("deck"))?;
                            let prelude = kit_prelude(models, corner, &include);
                            characterise_one(&Bench { cell, corner, grid, prelude, folder, runner, tally })
                        })
                    })
                    .collect()
            })
            .collect();
        handles
            .into_iter()
            .map(|row| row.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err(anyhow!("a cell's thread panicked")))).collect())
            .collect()
    });

    let mut failures = Vec::new();
    let mut stopped = Vec::new();
    let mut libraries = Vec::new();
    for (corner_at, (corner, row)) in corners.iter().zip(results).enumerate() {
        let mut figures = Vec::new();
        for (cell_at, (cell, result)) in cells.iter().zip(row).enumerate() {
            let tally = &tallies[corner_at][cell_at];
            println!(
                "characterise: {:<14} {:<16} {:>4} ngspice runs  {:>8.1} s CPU",
                cell.name,
                corner.name,
                tally.runs(),
                tally.cpu(),
            );
            match result {
                Ok(done) => {
                    let folder = options.runs.join(&corner.name).join(&cell.name);
                    std::fs::write(folder.join("figures.txt"), &done.report)?;
                    for (name, found) in notes(&done.searches) {
                        println!("characterise: note: {} at {}: {name} {} ps still captures 30% short, at {} ps",
                                 cell.name, corner.name, figure(found.value * 1e12), figure(found.short * 1e12));
                    }
                    figures.push(done.figures);
                }
                Err(error) => {
                    let text = format!("{} at {}: {error:#}", cell.name, corner.name);
                    if text.contains(STOPPED) { stopped.push(text) } else { failures.push(text) }
                }
            }
        }
        libraries.push((corner, figures));
    }
    let runs: usize = tallies.iter().flatten().map(Tally::runs).sum();
    let cpu: f64 = tallies.iter().flatten().map(Tally::cpu).sum();
    println!("characterise: {runs} ngspice runs, {cpu:.1} s CPU, {:.1} s wall at -j {}", started.elapsed().as_secs_f64(), options.jobs);
    failures.extend(stopped);
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }

    Ok(libraries)
}

// One file of figures for each cell at each corner, as --figures writes
fn figures_path(folder: &Path, corner: &Corner, cell: &str) -> PathBuf {
    folder.join(&corner.name).join(format!("{cell}.toml"))
}

fn write_figures(folder: &Path, libraries: &[(&Corner, Vec<CellFigures>)]) -> Result<()> {
    for (corner, figures) in libraries {
        std::fs::create_dir_all(folder.join(&corner.name)).with_context(|| format!("cannot create {}", folder.display()))?;
        for cell in figures {
            let path = figures_path(folder, corner, &cell.name);
            let text = toml::to_string(cell).with_context(|| format!("{}", path.display()))?;
            std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        }
    }
    Ok(())
}

fn read_figures<'a>(folder: &Path, corners: &'a [Corner], cells: &[Cell]) -> Result<Vec<(&'a Corner, Vec<CellFigures>)>> {
    let mut libraries = Vec::new();
    for corner in corners {
        let mut figures = Vec::new();
        for cell in cells {
            let path = figures_path(folder, corner, &cell.name);
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("{} at {}: no figures at {}; run characterise --figures first", cell.name, corner.name, path.display()))?;
            let found: CellFigures = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
            if found.name != cell.name {
                bail!("{}: the figures of {}, not of {}", path.display(), found.name, cell.name);
            }
            figures.push(found);
        }
        libraries.push((corner, figures));
    }
    Ok(libraries)
}

pub fn notes(searches: &Searches) -> Vec<(String, Boundary)> {
    let mut found = Vec::new();
    for (&key, (_, boundary)) in &searches.constraints {
        if boundary.short_ok {
            found.push((label(key), boundary.clone()));
        }
    }
    for (name, boundaries) in [("pulse after the active edge", &searches.active), ("pulse before the active edge", &searches.inactive)] {
        for (clock_at, boundary) in boundaries.iter().enumerate() {
            if boundary.short_ok {
                found.push((format!("{name} c{clock_at}"), boundary.clone()));
            }
        }
    }
    found
}
