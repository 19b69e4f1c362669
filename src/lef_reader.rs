// ======================================================================
// lef_reader.rs    written LEF read by OpenROAD's own parser
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

// ----------------------------------------------------------------------
// Kit views
// ----------------------------------------------------------------------

// The site CoreSite is declared in the cell LEF, not the tech LEF, so
// both are read first, as a block flow reads them.
pub fn kit_lefs(pdk_root: &Path) -> Vec<PathBuf> {
    let folder = pdk_root.join("ihp-sg13g2").join("libs.ref").join("sg13g2_stdcell").join("lef");
    vec![folder.join("sg13g2_tech.lef"), folder.join("sg13g2_stdcell.lef")]
}

pub fn openroad_path() -> PathBuf {
    match std::env::var("EMITCELLS_OPENROAD") {
        Ok(path) if !path.is_empty() => PathBuf::from(path),
        _ => PathBuf::from("openroad"),
    }
}

// ----------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------

// OpenROAD exits 0 after a LEF parser error when it reads its script
// from standard input, so the verdict comes from the printed lines. Each
// must be the reader's own line for one file read whole, and the cell's
// file must make exactly one library cell.
pub fn read_lef(program: &Path, kit: &[PathBuf], lef: &Path) -> Result<()> {
    for path in kit.iter().chain(std::iter::once(&lef.to_path_buf())) {
        if !path.is_file() {
            bail!("{}: no such LEF file", path.display());
        }
    }

    let mut script = String::new();
    for path in kit.iter().chain(std::iter::once(&lef.to_path_buf())) {
        script += &format!("read_lef {{{}}}\n", path.display());
    }
    script += "exit\n";

    let mut child = Command::new(program)
        .args(["-no_init", "-no_splash"])
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .with_context(|| format!("{}: starting {}", lef.display(), program.display()))?;
    child
        .stdin
        .take()
        .ok_or_else(|| anyhow!("{}: no standard input to {}", lef.display(), program.display()))?
        .write_all(script.as_bytes())?;
    let output = child.wait_with_output()?;
    if !output.status.success() {
        bail!("{}: {} ended with {}", lef.display(), program.display(), output.status);
    }

    let printed = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    judge(lef, kit, &printed)
}

pub fn judge(lef: &Path, kit: &[PathBuf], printed: &str) -> Result<()> {
    let own = format!("[INFO ODB-0227] LEF file: {}, created 1 library cells", lef.display());
    let mut read = Vec::new();
    for line in printed.lines().map(str::trim).filter(|line| !line.is_empty()) {
        let Some(rest) = line.strip_prefix("[INFO ODB-0227] LEF file: ") else {
            bail!("{}: OpenROAD printed {line:?}", lef.display());
        };
        let Some((path, created)) = rest.split_once(", created ") else {
            bail!("{}: OpenROAD read {rest:?} without creating anything", lef.display());
        };
        if created.is_empty() {
            bail!("{}: OpenROAD printed {line:?}", lef.display());
        }
        read.push((path.to_string(), line.to_string()));
    }

    let expected: Vec<String> =
        kit.iter().chain(std::iter::once(&lef.to_path_buf())).map(|path| path.display().to_string()).collect();
    let paths: Vec<&String> = read.iter().map(|(path, _)| path).collect();
    if paths != expected.iter().collect::<Vec<_>>() {
        bail!("{}: OpenROAD read {paths:?}, expected {expected:?}", lef.display());
    }
    if read.last().map(|(_, line)| line.as_str()) != Some(own.as_str()) {
        bail!("{}: OpenROAD did not create exactly one library cell from it", lef.display());
    }
    Ok(())
}
