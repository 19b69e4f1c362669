// ======================================================================
// verilog.rs    behavioural models with delays from the typical Liberty
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::characterise::{read_configuration, Kit};
use crate::liberty::{self, Group, Table, Units};

pub const KIT_INVERTER: &str = "sg13g2_inv_1";
pub const FANOUT:       f64 = 4.0;

// ----------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------

// The specify entries of one cell in seconds, each read from its table
// at the middle slew and, for delays, at the fan-out load.
#[derive(Clone, Debug, PartialEq)]
pub struct Specify {
    pub falling:    bool,
    pub slew:       f64,
    pub load:       f64,
    pub rise:       f64,
    pub fall:       f64,
    pub setup:      f64,
    pub hold:       f64,
    pub width_high: f64,
    pub width_low:  f64,
}

fn table(group: &Group, kind: &str, library: &Group) -> Result<Table> {
    let found = group.all(kind).next().ok_or_else(|| anyhow!("{} (line {}) has no {kind}", group.kind, group.line))?;
    Table::of(found, library)
}

// The larger of the rise and fall constraints, since one Verilog limit
// serves both edges of D
fn constraint(pin: &Group, kind: &str, slew: f64, units: &Units, library: &Group) -> Result<f64> {
    let timing = pin.timing("CLK", kind)?;
    let rise = table(timing, "rise_constraint", library)?.at(slew / units.time, slew / units.time);
    let fall = table(timing, "fall_constraint", library)?.at(slew / units.time, slew / units.time);
    Ok(rise.max(fall) * units.time)
}

pub fn specify(library: &Group, cell: &str, load: f64) -> Result<Specify> {
    let units = Units::of(library)?;
    let group = library.cell(cell)?;
    let clocked_on = group
        .all("ff")
        .next()
        .and_then(|ff| ff.attribute("clocked_on"))
        .ok_or_else(|| anyhow!("cell {cell} has no ff with clocked_on"))?;
    let falling = match clocked_on.replace(' ', "").as_str() {
        "!CLK" => true,
        "CLK" => false,
        other => bail!("cell {cell} is clocked on {other:?}, not CLK or !CLK"),
    };
    let edge = if falling { "falling" } else { "rising" };

    let arc = group.pin("Q")?.timing("CLK", &format!("{edge}_edge"))?;
    let rise_table = table(arc, "cell_rise", library)?;
    let fall_table = table(arc, "cell_fall", library)?;
    if rise_table.first.is_empty() || rise_table.second.is_empty() {
        bail!("cell {cell}: the clock-to-Q table has no slew and load indices");
    }
    let slew = rise_table.first[rise_table.first.len() / 2] * units.time;
    let at = |found: &Table| found.at(slew / units.time, load / units.capacitance) * units.time;

    let data = group.pin("D")?;
    let clock = group.pin("CLK")?;
    let widths = clock.timing("CLK", "min_pulse_width")?;
    let width = |kind: &str| -> Result<f64> { Ok(table(widths, kind, library)?.at(slew / units.time, 0.0) * units.time) };

    Ok(Specify {
        falling,
        slew,
        load,
        rise:       at(&rise_table),
        fall:       at(&fall_table),
        setup:      constraint(data, &format!("setup_{edge}"), slew, &units, library)?,
        hold:       constraint(data, &format!("hold_{edge}"), slew, &units, library)?,
        width_high: width("rise_constraint")?,
        width_low:  width("fall_constraint")?,
    })
}

// Four inputs of the kit's smallest inverter
pub fn fanout_load(kit_library: &Group) -> Result<f64> {
    let units = Units::of(kit_library)?;
    let pin = kit_library.cell(KIT_INVERTER)?.pin("A")?;
    Ok(FANOUT * pin.number("capacitance")? * units.capacitance)
}

// ----------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------

fn nanoseconds(seconds: f64) -> String {
    let text = format!("{:.4}", seconds * 1e9);
    if text == "-0.0000" { "0.0000".to_string() } else { text }
}

pub fn model(cell: &str, found: &Specify, sources: &[String]) -> String {
    let mut text = String::new();
    let rule = "=".repeat(70);
    let (active, other) = if found.falling { ("negedge", "posedge") } else { ("posedge", "negedge") };
    let (active_width, other_width) = if found.falling { (found.width_low, found.width_high) } else { (found.width_high, found.width_low) };

    let _ = writeln!(text, "// {rule}");
    let _ = writeln!(text, "// {cell}.v    behavioural model, written by emitcells verilog");
    let _ = writeln!(text, "// {rule}");
    let _ = writeln!(text, "// Delays, setup and hold are the tables' entries at a clock and data");
    let _ = writeln!(text, "// slew of {} ns, delays at a load of four {KIT_INVERTER} inputs ({} pF).", nanoseconds(found.slew), liberty::figure(found.load * 1e12));
    let _ = writeln!(text, "// Setup and hold are the larger of D's rise and fall constraints.");
    let _ = writeln!(text, "// Read from:");
    for source in sources {
        let _ = writeln!(text, "//   {source}");
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "`timescale 1ns / 1ps");
    let _ = writeln!(text);
    let _ = writeln!(text, "module {cell} (CLK, D, Q);");
    let _ = writeln!(text, "    input  CLK;");
    let _ = writeln!(text, "    input  D;");
    let _ = writeln!(text, "    output Q;");
    let _ = writeln!(text, "    reg    Q;");
    let _ = writeln!(text);
    let _ = writeln!(text, "    always @({active} CLK)");
    let _ = writeln!(text, "        Q <= D;");
    let _ = writeln!(text);
    let _ = writeln!(text, "    specify");
    let rows = [
        ("clock_to_q_rise", found.rise),
        ("clock_to_q_fall", found.fall),
        ("setup_time", found.setup),
        ("hold_time", found.hold),
        ("active_width", active_width),
        ("other_width", other_width),
    ];
    for (name, value) in rows {
        let _ = writeln!(text, "        specparam {name:<15} = {};", nanoseconds(value));
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "        ({active} CLK => (Q +: D)) = (clock_to_q_rise, clock_to_q_fall);");
    let _ = writeln!(text, "        $setuphold({active} CLK, D, setup_time, hold_time);");
    let _ = writeln!(text, "        $width({active} CLK, active_width);");
    let _ = writeln!(text, "        $width({other} CLK, other_width);");
    let _ = writeln!(text, "    endspecify");
    let _ = writeln!(text, "endmodule");
    text
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

const USAGE: &str = "usage: emitcells verilog CELL... [--config signoff/emitcells.toml] [--lib build/lib] [--out build/verilog]";

pub fn main(words: &[String]) -> Result<()> {
    let mut cells = Vec::new();
    let mut config = PathBuf::from("signoff/emitcells.toml");
    let mut lib = PathBuf::from("build/lib");
    let mut out = PathBuf::from("build/verilog");
    let mut words = words.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().map(PathBuf::from).ok_or_else(|| anyhow!("{word} needs a value\n{USAGE}"));
        match word.as_str() {
            "--config" => config = value()?,
            "--lib" => lib = value()?,
            "--out" => out = value()?,
            other if other.starts_with('-') => bail!("unknown option {other}\n{USAGE}"),
            cell => cells.push(cell.to_string()),
        }
    }
    if cells.is_empty() {
        bail!("verilog needs at least one cell\n{USAGE}");
    }

    let configuration = read_configuration(&config)?;
    let typical: Vec<_> = configuration.corners.iter().filter(|corner| corner.process == "tt").collect();
    let [typical] = typical.as_slice() else {
        bail!("{}: {} corners of process tt, the models need exactly one", config.display(), typical.len());
    };
    let pdk_root = match std::env::var("PDK_ROOT") {
        Ok(path) if !path.is_empty() => PathBuf::from(path),
        _ => bail!("PDK_ROOT is not set"),
    };
    let kit = Kit::new(&pdk_root, &configuration.kit)?;
    let kit_path = kit.liberty(&typical.name);
    let load = fanout_load(&liberty::read(&kit_path)?).with_context(|| format!("{}", kit_path.display()))?;
    let path = lib.join(format!("{}_{}.lib", configuration.name, typical.name));
    let library = liberty::read(&path)?;

    let shown = |path: &Path| {
        path.strip_prefix(&pdk_root).map(|rest| format!("$PDK_ROOT/{}", rest.display())).unwrap_or_else(|_| path.display().to_string())
    };
    let sources = vec![path.display().to_string(), format!("{} ({KIT_INVERTER} pin A)", shown(&kit_path))];
    std::fs::create_dir_all(&out).with_context(|| format!("cannot create {}", out.display()))?;
    for cell in &cells {
        let found = specify(&library, cell, load).with_context(|| format!("{}", path.display()))?;
        let target = out.join(format!("{cell}.v"));
        std::fs::write(&target, model(cell, &found, &sources)).with_context(|| format!("cannot write {}", target.display()))?;
    }
    Ok(())
}
