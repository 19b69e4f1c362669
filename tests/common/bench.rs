// ======================================================================
// bench.rs    ngspice runs of the project's own benches
// ======================================================================

use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::Command;
use std::sync::{Condvar, Mutex};

const AT_ONCE: usize = 3;

static RUNNING: (Mutex<usize>, Condvar) = (Mutex::new(0), Condvar::new());

pub type Values = BTreeMap<String, f64>;

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"))
}

// One deck in a scratch folder of its own, with one ngspice thread and at
// most three decks of a test binary at once. The log is kept beside the
// deck, and each of its lines "name = number" gives a value, read from
// the first word after the sign.
pub fn run_deck(group: &str, name: &str, deck: &str, settings: &str) -> (Values, String) {
    let folder = super::scratch(group, name);
    let osdi = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi");
    let spiceinit = format!("set num_threads=1\nset ng_nomodcheck\n{settings}osdi {}\n", osdi.display());
    std::fs::write(folder.join(".spiceinit"), spiceinit).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();

    let (count, freed) = &RUNNING;
    let mut running = freed.wait_while(count.lock().unwrap(), |running| *running >= AT_ONCE).unwrap();
    *running += 1;
    drop(running);
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output();
    *count.lock().unwrap() -= 1;
    freed.notify_one();

    let output = output.expect("ngspice must be on the PATH");
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    std::fs::write(folder.join("deck.log"), &log).unwrap();
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        if let Some(Ok(value)) = right.split_whitespace().next().map(str::parse::<f64>) {
            values.insert(left.trim().to_string(), value);
        }
    }
    (values, log)
}
