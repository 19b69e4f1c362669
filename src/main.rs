// ======================================================================
// main.rs    emitcells command line
// ======================================================================

use anyhow::{bail, Result};
use std::path::PathBuf;

use emitcells::{check, draw, place, rules, template};

fn usage() -> ! {
    eprintln!("usage: emitcells rules    [--kit NAME] [--out build/rules.toml]");
    eprintln!("       emitcells template [--kit NAME] [--out build/template.toml]");
    eprintln!("       emitcells check    CELL.cdl [--expect DEVICES CLOCK]");
    eprintln!("       emitcells place    CELL.cdl [--out build/plan] [--sites FIRST LAST]");
    eprintln!("       emitcells route    CELL [--plan build/plan] [--cdl cells/CELL.cdl] [--proposals COUNT]");
    eprintln!("       emitcells draw     CELL [--plan build/plan] [--gds build/gds] [--lef build/lef]");
    std::process::exit(2);
}

// ----------------------------------------------------------------------
// Arguments
// ----------------------------------------------------------------------

pub struct Arguments {
    pub positional: Vec<String>,
    pub options:    Vec<(String, Vec<String>)>,
}

impl Arguments {
    fn parse(words: &[String]) -> Arguments {
        let mut positional = Vec::new();
        let mut options: Vec<(String, Vec<String>)> = Vec::new();
        for word in words {
            if let Some(name) = word.strip_prefix("--") {
                options.push((name.to_string(), Vec::new()));
            } else if let Some(last) = options.last_mut() {
                last.1.push(word.clone());
            } else {
                positional.push(word.clone());
            }
        }
        Arguments { positional, options }
    }

    pub fn value(&self, name: &str, default: &str) -> String {
        self.options
            .iter()
            .find(|(key, _)| key == name)
            .and_then(|(_, values)| values.first().cloned())
            .unwrap_or_else(|| default.to_string())
    }

    pub fn values(&self, name: &str) -> Option<Vec<String>> {
        self.options.iter().find(|(key, _)| key == name).map(|(_, values)| values.clone())
    }

    // A switch takes no value, so a word after it would be lost to it.
    pub fn switch(&self, name: &str) -> Result<bool> {
        match self.values(name) {
            None => Ok(false),
            Some(values) if values.is_empty() => Ok(true),
            Some(values) => bail!("--{name} takes no value, not {}", values.join(" ")),
        }
    }
}

fn pdk_root() -> Result<PathBuf> {
    match std::env::var("PDK_ROOT") {
        Ok(path) if !path.is_empty() => Ok(PathBuf::from(path)),
        _ => bail!("PDK_ROOT is not set"),
    }
}

// ----------------------------------------------------------------------
// Subcommands
// ----------------------------------------------------------------------

fn run(words: Vec<String>) -> Result<()> {
    let Some(command) = words.first() else { usage() };
    let arguments = Arguments::parse(&words[1..]);
    match command.as_str() {
        "rules" => {
            let kit = arguments.value("kit", "ihp-sg13g2");
            let table = rules::RuleTable::from_kit(&pdk_root()?, &kit)?;
            write(&arguments.value("out", "build/rules.toml"), &table.to_toml())
        }
        "template" => {
            let kit = arguments.value("kit", "ihp-sg13g2");
            let measured = template::Template::from_kit(&pdk_root()?, &kit)?;
            write(&arguments.value("out", "build/template.toml"), &measured.to_toml())
        }
        "check" => check::main(&arguments.positional, arguments.values("expect")),
        "place" => {
            let widths = match arguments.values("sites") {
                None => None,
                Some(values) => match values.as_slice() {
                    [first, last] => Some((first.parse()?, last.parse()?)),
                    _ => bail!("--sites takes the first and last width in sites"),
                },
            };
            place::main(&arguments.positional, &arguments.value("out", "build/plan"), widths)
        }
        "route" => {
            let cdl = match arguments.values("cdl") {
                None => None,
                Some(values) => match values.as_slice() {
                    [path] => Some(path.clone()),
                    _ => bail!("--cdl takes one path"),
                },
            };
            let proposals = match arguments.values("proposals") {
                None => None,
                Some(values) => match values.as_slice() {
                    [count] => Some(count.parse().map_err(|_| anyhow::anyhow!("--proposals takes a count, not {count}"))?),
                    _ => bail!("--proposals takes one count"),
                },
            };
            let resized = arguments.switch("resized")?;
            place::route_main(&arguments.positional, &arguments.value("plan", "build/plan"), cdl.as_deref(), proposals, resized)
        }
        "draw" => draw::main(
            &arguments.positional,
            &arguments.value("plan", "build/plan"),
            &arguments.value("gds", "build/gds"),
            &arguments.value("lef", "build/lef"),
        ),
        "characterise" => emitcells::characterise::main(&words[1..]),
        "verilog" => emitcells::verilog::main(&words[1..]),
        "constraints" => emitcells::constraints::main(&words[1..]),
        _ => usage(),
    }
}

fn write(path: &str, text: &str) -> Result<()> {
    if let Some(folder) = std::path::Path::new(path).parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(path, text)?;
    Ok(())
}

fn main() {
    let words: Vec<String> = std::env::args().skip(1).collect();
    if let Err(error) = run(words) {
        eprintln!("emitcells: {error:#}");
        std::process::exit(1);
    }
}
