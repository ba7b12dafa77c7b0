use anyhow::{Context, Result, bail};
use std::path::Path;
use std::process::Command;

/// Runs OpenSTA on `script`, written to `folder/NAME.tcl`, from that folder, and keeps what it
/// printed in `folder/NAME.log`. A run that exits with an error fails.
pub fn run(folder: &Path, name: &str, script: &str) -> Result<String> {
    std::fs::create_dir_all(folder)?;
    let script_file = format!("{name}.tcl");
    std::fs::write(folder.join(&script_file), script)?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", &script_file])
        .current_dir(folder)
        .output()
        .context("OpenSTA (sta) is not on PATH")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log = folder.join(format!("{name}.log"));
    std::fs::write(&log, &text)?;
    if !output.status.success() {
        bail!("OpenSTA failed, see {}", log.display());
    }
    Ok(text)
}
