// ======================================================================
// check.rs    device counts, clock counts and static check
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

use crate::netlist::{read_cdl, Polarity, Subckt};

pub const SUPPLY:  &str = "VDD";
pub const GROUND:  &str = "VSS";
pub const CLOCK:   &str = "CLK";
pub const REPORTS: &str = "build/check";

const MOST_BITS:        usize = 6;
const MOST_LOOP_NETS:   usize = 12;
const MOST_STABLE:      usize = 16;
const FAULTS_ON_SCREEN: usize = 12;

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

pub fn main(cells: &[String], expect: Option<Vec<String>>) -> Result<()> {
    if cells.is_empty() {
        bail!("check needs a CDL file");
    }
    let expected = match expect {
        None => None,
        Some(values) => {
            if cells.len() != 1 {
                bail!("--expect takes exactly one CDL file, not {}", cells.len());
            }
            let numbers: Vec<u32> = values.iter().filter_map(|value| value.parse().ok()).collect();
            if values.len() != 2 || numbers.len() != 2 {
                bail!("--expect needs two whole numbers, DEVICES and CLOCK, not {values:?}");
            }
            Some((numbers[0], numbers[1]))
        }
    };

    let mut failures = Vec::new();
    for cell in cells {
        let report = check_file(Path::new(cell), Path::new(REPORTS))?;
        println!(
            "{:<16} devices {:>3}    clock devices {:>3}    static check {}, {} states",
            report.cell,
            report.counts.devices,
            report.counts.clock_devices,
            if report.passed() { "pass" } else { "FAIL" },
            report.states.len(),
        );

        if let Some((devices, clock_devices)) = expected {
            if (devices, clock_devices) != (report.counts.devices, report.counts.clock_devices) {
                failures.push(format!(
                    "{} has {} devices and {} clock devices, expected {devices} and {clock_devices}",
                    report.cell, report.counts.devices, report.counts.clock_devices,
                ));
            }
        }

        let faults = report.faults();
        if !faults.is_empty() {
            let mut message = format!("{} fails the static check", report.cell);
            for fault in faults.iter().take(FAULTS_ON_SCREEN) {
                message.push_str(&format!("\n  {fault}"));
            }
            if faults.len() > FAULTS_ON_SCREEN {
                message.push_str(&format!(
                    "\n  and {} more in {REPORTS}/{}.txt",
                    faults.len() - FAULTS_ON_SCREEN,
                    report.cell
                ));
            }
            failures.push(message);
        }
    }

    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }
    Ok(())
}

// Reads one cell file, checks it and writes <cell>.txt into the folder.
// The file's subckt is the only one it holds or the one named after it.
pub fn check_file(path: &Path, folder: &Path) -> Result<Report> {
    let subckts = read_cdl(path)?;
    let stem = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or_default();
    let subckt = match subckts.as_slice() {
        [only] => only,
        _ => subckts
            .iter()
            .find(|subckt| subckt.name == stem)
            .ok_or_else(|| anyhow!("{} holds {} subckts and none is named {stem}", path.display(), subckts.len()))?,
    };

    let report = check_subckt(subckt)?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let target = folder.join(format!("{}.txt", report.cell));
    std::fs::write(&target, report.to_text()).with_context(|| format!("cannot write {}", target.display()))?;
    Ok(report)
}

pub fn check_subckt(subckt: &Subckt) -> Result<Report> {
    let counts = counts(subckt);
    let circuit = Circuit::new(subckt)?;
    let plan = circuit.storage_plan()?;

    let mut states = Vec::new();
    let mut cache = Cache::new();
    let bits = circuit.data.len();
    for clock in [false, true] {
        for data in 0..1usize << bits {
            for stored in 0..1usize << bits {
                let data: Vec<bool> = (0..bits).map(|bit| data >> bit & 1 == 1).collect();
                let stored: Vec<bool> = (0..bits).map(|bit| stored >> bit & 1 == 1).collect();
                states.extend(circuit.states(&plan, &mut cache, clock, &data, &stored)?);
            }
        }
    }

    let name = |index: &usize| circuit.names[*index].clone();
    Ok(Report {
        cell:     subckt.name.clone(),
        counts,
        inputs:   circuit.data.iter().map(name).collect(),
        outputs:  circuit.outputs.iter().map(name).collect(),
        storage:  plan.groups.iter().flat_map(|group| group.nets.iter().map(name)).collect(),
        checked:  circuit.order.iter().filter(|net| circuit.checked[**net]).map(name).collect(),
        internal: circuit.order.iter().filter(|net| !circuit.checked[**net]).map(name).collect(),
        states,
    })
}

// ----------------------------------------------------------------------
// Device and clock counts
// ----------------------------------------------------------------------

// Each finger counts as a device, so a drive 2 cell written with ng=2 and
// one written with two device lines give the same count.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Counts {
    pub devices:       u32,
    pub clock_devices: u32,
    pub clock_nets:    Vec<String>,
}

pub fn counts(subckt: &Subckt) -> Counts {
    let clock_nets = clock_nets(subckt);
    let copies = |clock_only: bool| {
        subckt
            .devices
            .iter()
            .filter(|device| !clock_only || clock_nets.contains(&device.gate))
            .map(|device| device.copies)
            .sum()
    };
    Counts {
        devices:       copies(false),
        clock_devices: copies(true),
        clock_nets:    clock_nets.iter().cloned().collect(),
    }
}

// CLK and every net that an inverter drives from a clock net, so a buffer
// (two inverters in a row) and any deeper chain are followed.
pub fn clock_nets(subckt: &Subckt) -> BTreeSet<String> {
    let mut nets = BTreeSet::from([CLOCK.to_string()]);
    loop {
        let mut grown = false;
        for device in &subckt.devices {
            for net in [&device.drain, &device.source] {
                if nets.contains(net) {
                    continue;
                }
                if inverter_input(subckt, net).is_some_and(|input| nets.contains(&input)) {
                    nets.insert(net.clone());
                    grown = true;
                }
            }
        }
        if !grown {
            return nets;
        }
    }
}

// A net is a static inverter output when its only drivers are PMOS from
// VDD and NMOS to VSS, at least one of each, all gated by one other net.
// Fingers written as parallel device lines are accepted.
pub fn inverter_input(subckt: &Subckt, net: &str) -> Option<String> {
    if net == SUPPLY || net == GROUND {
        return None;
    }
    let mut input: Option<&str> = None;
    let mut pull_up = false;
    let mut pull_down = false;
    for device in &subckt.devices {
        let far = if device.drain == net {
            &device.source
        } else if device.source == net {
            &device.drain
        } else {
            continue;
        };
        match (device.polarity, far.as_str()) {
            (Polarity::P, SUPPLY) => pull_up = true,
            (Polarity::N, GROUND) => pull_down = true,
            _ => return None,
        }
        match input {
            None => input = Some(&device.gate),
            Some(gate) if gate != device.gate => return None,
            Some(_) => {}
        }
    }
    input.filter(|gate| pull_up && pull_down && *gate != net).map(str::to_string)
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Level {
    Low,
    High,
    Unknown,
}

impl Level {
    pub fn of(value: bool) -> Level {
        if value {
            Level::High
        } else {
            Level::Low
        }
    }

    pub fn symbol(self) -> &'static str {
        match self {
            Level::Low => "0",
            Level::High => "1",
            Level::Unknown => "X",
        }
    }
}

// How a net is held in a settled state. Floating nets keep their charge,
// so their value is the one they had before.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Drive {
    High,
    Low,
    Floating,
    Contention,
    Unknown,
}

impl Drive {
    pub fn symbol(self) -> &'static str {
        match self {
            Drive::High => "1",
            Drive::Low => "0",
            Drive::Floating => "z",
            Drive::Contention => "c",
            Drive::Unknown => "x",
        }
    }

    pub fn fault(self) -> Option<&'static str> {
        match self {
            Drive::High | Drive::Low => None,
            Drive::Floating => Some("floating"),
            Drive::Contention => Some("in contention"),
            Drive::Unknown => Some("unknown"),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct NetResult {
    pub name:    String,
    pub value:   Level,
    pub drive:   Drive,
    pub checked: bool,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct StateResult {
    pub label:  String,
    pub clock:  bool,
    pub data:   Vec<bool>,
    pub stored: Vec<bool>,
    pub nets:   Vec<NetResult>,
    pub faults: Vec<String>,
}

impl StateResult {
    pub fn net(&self, name: &str) -> Option<&NetResult> {
        self.nets.iter().find(|net| net.name == name)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Report {
    pub cell:     String,
    pub counts:   Counts,
    pub inputs:   Vec<String>,
    pub outputs:  Vec<String>,
    pub storage:  Vec<String>,
    pub checked:  Vec<String>,
    pub internal: Vec<String>,
    pub states:   Vec<StateResult>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.states.iter().all(|state| state.faults.is_empty())
    }

    pub fn faults(&self) -> Vec<String> {
        self.states
            .iter()
            .flat_map(|state| state.faults.iter().map(move |fault| format!("{}: {fault}", state.label)))
            .collect()
    }

    pub fn to_text(&self) -> String {
        let mut text = String::new();
        let rule = "=".repeat(72);
        let _ = writeln!(text, "{rule}\n{}    static check\n{rule}\n", self.cell);

        let listed = |names: &[String]| if names.is_empty() { "none".to_string() } else { names.join(" ") };
        let result = if self.passed() { "pass" } else { "FAIL" };
        let rows = [
            ("devices", self.counts.devices.to_string()),
            ("clock devices", self.counts.clock_devices.to_string()),
            ("clock nets", listed(&self.counts.clock_nets)),
            ("storage nets", listed(&self.storage)),
            ("checked nets", listed(&self.checked)),
            ("internal nodes", listed(&self.internal)),
            ("states", self.states.len().to_string()),
            ("result", result.to_string()),
        ];
        for (name, value) in rows {
            let _ = writeln!(text, "{name:<16}{value}");
        }

        let _ = writeln!(text, "\nEach state gives CLK, D and the stored Q, then each net as it settles.");
        let _ = writeln!(text, "0 and 1 are driven levels, z floating, c contention and x unknown.\n");

        let mut state_columns = vec![CLOCK.to_string()];
        state_columns.extend(self.inputs.iter().cloned());
        state_columns.extend(self.outputs.iter().cloned());
        let width = |name: &String| name.len().max(1) + 2;

        let sections = [("state", &state_columns), ("checked nets", &self.checked), ("internal nodes", &self.internal)];
        let spans: Vec<usize> = sections
            .iter()
            .map(|(title, columns)| columns.iter().map(width).sum::<usize>().max(title.len()) + 2)
            .collect();

        let mut heading = String::new();
        let mut names = String::new();
        for ((title, columns), span) in sections.iter().zip(&spans) {
            let _ = write!(heading, "{title:<span$}");
            let joined: String = columns.iter().map(|column| format!("{column:<0$}", width(column))).collect();
            let _ = write!(names, "{joined:<span$}");
        }
        let _ = writeln!(text, "{heading}result\n{}", names.trim_end());

        for state in &self.states {
            let mut levels = vec![state.clock];
            levels.extend(state.data.iter());
            levels.extend(state.stored.iter());
            let symbols: Vec<Vec<&str>> = vec![
                levels.iter().map(|level| Level::of(*level).symbol()).collect(),
                self.checked.iter().map(|name| state.net(name).map_or("?", |net| net.drive.symbol())).collect(),
                self.internal.iter().map(|name| state.net(name).map_or("?", |net| net.drive.symbol())).collect(),
            ];

            let mut row = String::new();
            for (((_, columns), span), symbols) in sections.iter().zip(&spans).zip(&symbols) {
                let joined: String = columns
                    .iter()
                    .zip(symbols)
                    .map(|(column, symbol)| format!("{symbol:<0$}", width(column)))
                    .collect();
                let _ = write!(row, "{joined:<span$}");
            }
            row.push_str(if state.faults.is_empty() { "pass" } else { "FAIL" });
            let _ = writeln!(text, "{row}");
        }

        let _ = writeln!(text, "\nfaults");
        let faults = self.faults();
        if faults.is_empty() {
            let _ = writeln!(text, "  none");
        }
        for fault in faults {
            let _ = writeln!(text, "  {fault}");
        }
        text
    }
}

// ----------------------------------------------------------------------
// Switch-level circuit
// ----------------------------------------------------------------------

struct Switch {
    polarity: Polarity,
    gate:     usize,
    ends:     [usize; 2],
}

struct Circuit {
    names:    Vec<String>,
    order:    Vec<usize>,
    switches: Vec<Switch>,
    touching: Vec<Vec<usize>>,
    supply:   usize,
    ground:   usize,
    clock:    usize,
    data:     Vec<usize>,
    outputs:  Vec<usize>,
    source:   Vec<bool>,
    checked:  Vec<bool>,
}

struct Group {
    nets:     Vec<usize>,
    outputs:  Vec<usize>,
    inputs:   Vec<usize>,
    upstream: Vec<usize>,
}

// What one storage group settles to for one set of the values it sees,
// as the seeds of its nets that hold, or the closest seed when none does.
#[derive(Clone)]
enum Outcome {
    Stable(Vec<Vec<Level>>),
    Failed(Vec<Level>, String),
}

type Cache = BTreeMap<(usize, Vec<Level>), Outcome>;

struct Plan {
    groups: Vec<Group>,
}

struct Settled {
    values:    Vec<Level>,
    drives:    Vec<Drive>,
    converged: bool,
}

// Levels of the inputs and the stored outputs for one state
struct Setting {
    inputs: Vec<(usize, Level)>,
    stored: Vec<bool>,
}

struct Leaf {
    held:    Vec<(usize, Level)>,
    failure: Option<String>,
}

impl Circuit {
    fn new(subckt: &Subckt) -> Result<Circuit> {
        let mut names: Vec<String> = Vec::new();
        let mut index: BTreeMap<String, usize> = BTreeMap::new();
        let mut intern = |name: &str| -> usize {
            *index.entry(name.to_string()).or_insert_with(|| {
                names.push(name.to_string());
                names.len() - 1
            })
        };

        for port in &subckt.ports {
            intern(port);
        }
        let switches: Vec<Switch> = subckt
            .devices
            .iter()
            .map(|device| Switch {
                polarity: device.polarity,
                ends:     [intern(&device.drain), intern(&device.source)],
                gate:     intern(&device.gate),
            })
            .collect();

        // Ports by role
        let port = |name: &str| {
            subckt
                .ports
                .iter()
                .position(|port| port == name)
                .ok_or_else(|| anyhow!("{} has no {name} port", subckt.name))
        };
        let supply = port(SUPPLY)?;
        let ground = port(GROUND)?;
        let clock = port(CLOCK)?;
        let mut bits: BTreeMap<Option<u32>, (Option<usize>, Option<usize>)> = BTreeMap::new();
        for (position, name) in subckt.ports.iter().enumerate() {
            if [SUPPLY, GROUND, CLOCK].contains(&name.as_str()) {
                continue;
            }
            let not_known = || anyhow!("port {name} of {} is not CLK, D, Q, VDD or VSS", subckt.name);
            let (is_data, suffix) = match (name.strip_prefix('D'), name.strip_prefix('Q')) {
                (Some(suffix), _) => (true, suffix),
                (_, Some(suffix)) => (false, suffix),
                _ => return Err(not_known()),
            };
            let bit = match suffix {
                "" => None,
                "0" => Some(0),
                digits if digits.bytes().all(|byte| byte.is_ascii_digit()) && !digits.starts_with('0') => {
                    Some(digits.parse::<u32>().map_err(|_| not_known())?)
                }
                _ => return Err(not_known()),
            };
            let entry = bits.entry(bit).or_default();
            let slot = if is_data { &mut entry.0 } else { &mut entry.1 };
            *slot = Some(position);
        }
        if bits.is_empty() {
            bail!("{} has no D and Q ports", subckt.name);
        }
        if bits.contains_key(&None) && bits.len() > 1 {
            bail!("{} mixes a plain D or Q port with numbered ones", subckt.name);
        }
        if bits.keys().flatten().enumerate().any(|(position, bit)| *bit as usize != position) {
            bail!("{} does not number its data ports from 0 without gaps", subckt.name);
        }
        if bits.len() > MOST_BITS {
            bail!("{} has {} bits, more than the {MOST_BITS} the check enumerates", subckt.name, bits.len());
        }
        let mut data = Vec::new();
        let mut outputs = Vec::new();
        for (bit, pair) in &bits {
            let (Some(input), Some(output)) = pair else {
                let suffix = bit.map(|bit| bit.to_string()).unwrap_or_default();
                bail!("{} lacks D{suffix} or Q{suffix}", subckt.name);
            };
            data.push(*input);
            outputs.push(*output);
        }

        // Roles of nets
        let mut source = vec![false; names.len()];
        for net in [supply, ground, clock].iter().chain(&data) {
            source[*net] = true;
        }
        let mut touching = vec![Vec::new(); names.len()];
        let mut checked = vec![false; names.len()];
        for (position, switch) in switches.iter().enumerate() {
            checked[switch.gate] = true;
            for end in switch.ends {
                if !touching[end].contains(&position) {
                    touching[end].push(position);
                }
            }
        }
        for output in &outputs {
            checked[*output] = true;
        }
        let order: Vec<usize> = (0..names.len()).filter(|net| !source[*net]).collect();
        for net in 0..names.len() {
            if source[net] {
                checked[net] = false;
            }
        }

        Ok(Circuit { names, order, switches, touching, supply, ground, clock, data, outputs, source, checked })
    }

    // ------------------------------------------------------------------
    // Storage loops
    // ------------------------------------------------------------------

    // A net depends on every gate that controls a device of its channel
    // connected component, since any of them may open a path to it, and on
    // every input that such a device touches. The storage nets are the
    // gate nets that lie on a cycle of that relation.
    fn storage_plan(&self) -> Result<Plan> {
        let count = self.names.len();

        // Channel connected components
        let mut parent: Vec<usize> = (0..count).collect();
        for switch in &self.switches {
            let [a, b] = switch.ends;
            if !self.source[a] && !self.source[b] {
                union(&mut parent, a, b);
            }
        }
        let mut successors = vec![BTreeSet::new(); count];
        for switch in &self.switches {
            let Some(end) = switch.ends.iter().find(|end| !self.source[**end]) else { continue };
            let component = find(&mut parent, *end);
            let mut causes = vec![switch.gate];
            causes.extend(switch.ends.iter().filter(|end| self.source[**end]));
            for net in 0..count {
                if !self.source[net] && find(&mut parent, net) == component {
                    for cause in &causes {
                        successors[*cause].insert(net);
                    }
                }
            }
        }

        // Reachability
        let reach: Vec<Vec<bool>> = (0..count)
            .map(|start| {
                let mut seen = vec![false; count];
                let mut stack: Vec<usize> = successors[start].iter().copied().collect();
                while let Some(net) = stack.pop() {
                    if !seen[net] {
                        seen[net] = true;
                        stack.extend(successors[net].iter().copied());
                    }
                }
                seen
            })
            .collect();
        let storage: Vec<usize> =
            self.order.iter().copied().filter(|net| self.checked[*net] && reach[*net][*net]).collect();

        // Groups, one per loop, joined where an output depends on several
        let mut joined: Vec<usize> = (0..count).collect();
        for a in &storage {
            for b in &storage {
                if reach[*a][*b] && reach[*b][*a] {
                    union(&mut joined, *a, *b);
                }
            }
        }
        for output in &self.outputs {
            let ancestors: Vec<usize> =
                storage.iter().copied().filter(|net| net == output || reach[*net][*output]).collect();
            for pair in ancestors.windows(2) {
                union(&mut joined, pair[0], pair[1]);
            }
        }
        let mut groups: Vec<Group> = Vec::new();
        let mut roots: Vec<usize> = Vec::new();
        for net in &storage {
            let root = find(&mut joined, *net);
            match roots.iter().position(|known| *known == root) {
                Some(position) => groups[position].nets.push(*net),
                None => {
                    roots.push(root);
                    groups.push(Group { nets: vec![*net], outputs: Vec::new(), inputs: Vec::new(), upstream: Vec::new() });
                }
            }
        }
        for group in &mut groups {
            if group.nets.len() > MOST_LOOP_NETS {
                let names: Vec<&str> = group.nets.iter().map(|net| self.names[*net].as_str()).collect();
                bail!("storage loop {} has more than {MOST_LOOP_NETS} nets", names.join(" "));
            }
            group.outputs = self
                .outputs
                .iter()
                .copied()
                .filter(|output| group.nets.iter().any(|net| net == output || reach[*net][*output]))
                .collect();
            let targets: Vec<usize> = group.nets.iter().chain(&group.outputs).copied().collect();
            let feeds = |net: usize| targets.iter().any(|target| reach[net][*target]);
            group.inputs = (0..count).filter(|net| self.source[*net] && feeds(*net)).collect();
            group.upstream = storage.iter().copied().filter(|net| !group.nets.contains(net) && feeds(*net)).collect();
        }

        // Upstream groups first
        let mut ordered = Vec::new();
        while !groups.is_empty() {
            let upstream = |inner: &Group, outer: &Group| {
                outer.nets.iter().any(|a| inner.nets.iter().any(|b| reach[*a][*b]))
            };
            let next = (0..groups.len())
                .find(|candidate| {
                    (0..groups.len()).all(|other| other == *candidate || !upstream(&groups[*candidate], &groups[other]))
                })
                .unwrap_or(0);
            ordered.push(groups.remove(next));
        }
        Ok(Plan { groups: ordered })
    }

    // ------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------

    fn states(
        &self,
        plan: &Plan,
        cache: &mut Cache,
        clock: bool,
        data: &[bool],
        stored: &[bool],
    ) -> Result<Vec<StateResult>> {
        let mut inputs = vec![(self.supply, Level::High), (self.ground, Level::Low), (self.clock, Level::of(clock))];
        inputs.extend(self.data.iter().zip(data).map(|(net, value)| (*net, Level::of(*value))));

        let mut label = format!("{CLOCK}={}", u8::from(clock));
        for (net, value) in self.data.iter().zip(data).chain(self.outputs.iter().zip(stored)) {
            let _ = write!(label, " {}={}", self.names[*net], u8::from(*value));
        }

        let setting = Setting { inputs, stored: stored.to_vec() };
        let mut leaves = Vec::new();
        self.explore(plan, 0, &setting, Vec::new(), cache, &mut leaves)?;
        let inputs = setting.inputs;

        let several = leaves.len() > 1;
        let mut results = Vec::new();
        for (number, leaf) in leaves.iter().enumerate() {
            let settled = self.settle(&inputs, &leaf.held, self.patience());
            let mut faults: Vec<String> = leaf.failure.iter().cloned().collect();
            if !settled.converged {
                faults.push("does not settle".to_string());
            }
            if leaf.failure.is_none() {
                if leaf.held.iter().any(|(net, level)| settled.values[*net] != *level) {
                    faults.push("storage nets do not keep their seeded values".to_string());
                }
                for (output, value) in self.outputs.iter().zip(stored) {
                    if settled.values[*output] != Level::of(*value) {
                        faults.push(format!("{} does not hold {}", self.names[*output], u8::from(*value)));
                    }
                }
            }
            let nets: Vec<NetResult> = self
                .order
                .iter()
                .map(|net| NetResult {
                    name:    self.names[*net].clone(),
                    value:   settled.values[*net],
                    drive:   settled.drives[*net],
                    checked: self.checked[*net],
                })
                .collect();
            for net in nets.iter().filter(|net| net.checked) {
                if let Some(fault) = net.drive.fault() {
                    faults.push(format!("{} {fault}", net.name));
                }
            }
            let label = if several { format!("{label} (stable state {})", number + 1) } else { label.clone() };
            results.push(StateResult {
                label,
                clock,
                data: data.to_vec(),
                stored: stored.to_vec(),
                nets,
                faults,
            });
        }
        Ok(results)
    }

    // Tries every seed of one storage group with the groups before it
    // held, keeps the seeds that come back unchanged and driven once
    // released, and goes on to the next group for each of them. A seed
    // that survives only as charge on a floating net is not kept, since
    // the model does not share charge between floating nets and would
    // otherwise accept states that no static cell can hold. When no seed
    // holds, the closest one is kept so that its faulty nets are reported.
    fn explore(
        &self,
        plan: &Plan,
        depth: usize,
        setting: &Setting,
        held: Vec<(usize, Level)>,
        cache: &mut Cache,
        leaves: &mut Vec<Leaf>,
    ) -> Result<()> {
        let Some(group) = plan.groups.get(depth) else {
            if leaves.len() == MOST_STABLE {
                bail!("more than {MOST_STABLE} stable states for one combination of inputs and stored values");
            }
            leaves.push(Leaf { held, failure: None });
            return Ok(());
        };

        // A group sees only its inputs, its stored outputs and the groups
        // upstream of it, so one outcome serves every state that agrees
        // on those.
        let wanted = |output: &usize| {
            let bit = self.outputs.iter().position(|known| known == output).unwrap_or(0);
            Level::of(setting.stored[bit])
        };
        let level_of = |net: &usize, pairs: &[(usize, Level)]| {
            pairs.iter().find(|(known, _)| known == net).map_or(Level::Unknown, |(_, level)| *level)
        };
        let mut key: Vec<Level> = group.inputs.iter().map(|net| level_of(net, &setting.inputs)).collect();
        key.extend(group.outputs.iter().map(wanted));
        key.extend(group.upstream.iter().map(|net| level_of(net, &held)));
        let outcome = match cache.get(&(depth, key.clone())) {
            Some(outcome) => outcome.clone(),
            None => {
                let outcome = self.seeds(group, &setting.inputs, &held, &wanted);
                cache.insert((depth, key), outcome.clone());
                outcome
            }
        };

        let with = |seed: &[Level]| {
            let mut trial = held.clone();
            trial.extend(group.nets.iter().copied().zip(seed.iter().copied()));
            trial
        };
        match outcome {
            Outcome::Failed(closest, failure) => {
                leaves.push(Leaf { held: with(&closest), failure: Some(failure) });
            }
            Outcome::Stable(seeds) => {
                for seed in seeds {
                    self.explore(plan, depth + 1, setting, with(&seed), cache, leaves)?;
                }
            }
        }
        Ok(())
    }

    fn seeds(
        &self,
        group: &Group,
        inputs: &[(usize, Level)],
        held: &[(usize, Level)],
        wanted: &dyn Fn(&usize) -> Level,
    ) -> Outcome {
        let mut stable = Vec::new();
        let mut closest: Option<((usize, usize, usize), Vec<Level>)> = None;
        for number in 0..1usize << group.nets.len() {
            let seed: Vec<Level> = (0..group.nets.len()).map(|bit| Level::of(number >> bit & 1 == 1)).collect();
            let mut trial = held.to_vec();
            trial.extend(group.nets.iter().copied().zip(seed.iter().copied()));
            let settled = self.settle(inputs, &trial, 1);

            let moved = trial.iter().filter(|(net, level)| settled.values[*net] != *level).count();
            let moved = moved.max(usize::from(!settled.converged));
            let missed = group.outputs.iter().filter(|output| settled.values[**output] != wanted(output)).count();
            let floating = group.nets.iter().filter(|net| settled.drives[**net] == Drive::Floating).count();
            let score = (missed, moved, floating);
            if score == (0, 0, 0) {
                stable.push(seed);
            } else if closest.as_ref().is_none_or(|(best, _)| score < *best) {
                closest = Some((score, seed));
            }
        }
        if !stable.is_empty() {
            return Outcome::Stable(stable);
        }

        let described: Vec<String> = if group.outputs.is_empty() {
            group.nets.iter().map(|net| self.names[*net].clone()).collect()
        } else {
            group.outputs.iter().map(|net| format!("{}={}", self.names[*net], wanted(net).symbol())).collect()
        };
        let closest = closest.map(|(_, seed)| seed).unwrap_or_default();
        Outcome::Failed(closest, format!("no stable state holds {}", described.join(" ")))
    }

    // ------------------------------------------------------------------
    // Evaluation
    // ------------------------------------------------------------------

    // Settles with the held nets fixed, then releases them for at most
    // the given number of steps, so a held value survives only if the
    // circuit restores it. A seed that holds is already a fixed point, so
    // one released step tells whether it does.
    fn settle(&self, inputs: &[(usize, Level)], held: &[(usize, Level)], released_steps: usize) -> Settled {
        let count = self.names.len();
        let mut values = vec![Level::Unknown; count];
        let mut locked = vec![false; count];
        for (net, level) in inputs.iter().chain(held) {
            values[*net] = *level;
            locked[*net] = true;
        }

        let mut converged = true;
        let mut drives = vec![Drive::Unknown; count];
        for release in [false, true] {
            let mut limit = self.patience();
            if release {
                for (net, _) in held {
                    locked[*net] = false;
                }
                limit = released_steps;
            }
            let mut settled = false;
            for _ in 0..limit {
                let (next, next_drives) = self.step(&values, &locked);
                drives = next_drives;
                if next == values {
                    settled = true;
                    break;
                }
                values = next;
            }
            converged &= settled;
        }
        for (net, level) in inputs {
            drives[*net] = if *level == Level::High { Drive::High } else { Drive::Low };
        }
        Settled { values, drives, converged }
    }

    fn patience(&self) -> usize {
        4 * self.names.len() + 16
    }

    fn step(&self, values: &[Level], locked: &[bool]) -> (Vec<Level>, Vec<Drive>) {
        let high: Vec<usize> = (0..values.len()).filter(|net| self.source[*net] && values[*net] == Level::High).collect();
        let low: Vec<usize> = (0..values.len()).filter(|net| self.source[*net] && values[*net] == Level::Low).collect();
        let surely_high = self.reach(values, &high, true);
        let maybe_high = self.reach(values, &high, false);
        let surely_low = self.reach(values, &low, true);
        let maybe_low = self.reach(values, &low, false);

        let mut next = values.to_vec();
        let mut drives = vec![Drive::Unknown; values.len()];
        for net in 0..values.len() {
            if self.source[net] {
                continue;
            }
            drives[net] = if surely_high[net] && !maybe_low[net] {
                Drive::High
            } else if surely_low[net] && !maybe_high[net] {
                Drive::Low
            } else if !maybe_high[net] && !maybe_low[net] {
                Drive::Floating
            } else if surely_high[net] && surely_low[net] {
                Drive::Contention
            } else {
                Drive::Unknown
            };
            if !locked[net] {
                next[net] = match drives[net] {
                    Drive::High => Level::High,
                    Drive::Low => Level::Low,
                    Drive::Floating => values[net],
                    Drive::Contention | Drive::Unknown => Level::Unknown,
                };
            }
        }
        (next, drives)
    }

    // Nets reached from the given sources through devices that are on, or
    // on or unknown when surely is false. A path never passes through a
    // source, since the source fixes that net's level.
    fn reach(&self, values: &[Level], sources: &[usize], surely: bool) -> Vec<bool> {
        let mut seen = vec![false; values.len()];
        let mut stack: Vec<usize> = sources.to_vec();
        for net in sources {
            seen[*net] = true;
        }
        while let Some(net) = stack.pop() {
            for position in &self.touching[net] {
                let switch = &self.switches[*position];
                let conducts = match (switch.polarity, values[switch.gate]) {
                    (Polarity::N, Level::High) | (Polarity::P, Level::Low) => true,
                    (_, Level::Unknown) => !surely,
                    _ => false,
                };
                if !conducts {
                    continue;
                }
                let far = if switch.ends[0] == net { switch.ends[1] } else { switch.ends[0] };
                if !seen[far] && !self.source[far] {
                    seen[far] = true;
                    stack.push(far);
                }
            }
        }
        seen
    }
}

fn find(parent: &mut [usize], net: usize) -> usize {
    let mut root = net;
    while parent[root] != root {
        root = parent[root];
    }
    let mut walk = net;
    while parent[walk] != root {
        let next = parent[walk];
        parent[walk] = root;
        walk = next;
    }
    root
}

fn union(parent: &mut [usize], a: usize, b: usize) {
    let (a, b) = (find(parent, a), find(parent, b));
    if a != b {
        parent[a.max(b)] = a.min(b);
    }
}
