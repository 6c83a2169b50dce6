use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

pub struct SpiceRun {
    pub folder: PathBuf,
    pub output: String,
}

/// Fills the @NAME@ fields of a deck template. A field left unfilled or a value never used is an error.
pub fn fill_template(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut text = template.to_string();
    for (name, value) in values {
        let field = format!("@{name}@");
        if !text.contains(&field) {
            bail!("the deck template has no field {field}");
        }
        text = text.replace(&field, value);
    }
    if let Some(start) = text.find('@') {
        let rest = &text[start + 1..];
        if let Some(end) = rest.find('@') {
            let name = &rest[..end];
            if !name.is_empty() && name.chars().all(|c| c.is_ascii_uppercase() || c == '_') {
                bail!("the deck template field @{name}@ was not filled");
            }
        }
    }
    Ok(text)
}

/// The ngspice version, asked once per process; every table and cached reference records it.
pub fn ngspice_version() -> Result<String> {
    static VERSION: OnceLock<Result<String, String>> = OnceLock::new();
    VERSION
        .get_or_init(|| ask_version().map_err(|error| format!("{error:#}")))
        .clone()
        .map_err(|error| anyhow!(error))
}

fn ask_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .output()
        .context("cannot start ngspice; it must be on PATH")?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find_map(|line| {
            line.split_whitespace()
                .find(|word| word.starts_with("ngspice-"))
                .map(str::to_string)
        })
        .context("ngspice -v printed no version")
}

/// Runs one deck in batch mode in its own folder, single-threaded.
/// A non-zero exit or an error line in the output fails the run.
pub fn run_deck(folder: &Path, deck_name: &str, deck: &str) -> Result<SpiceRun> {
    std::fs::create_dir_all(folder)
        .with_context(|| format!("cannot make run folder {}", folder.display()))?;
    let deck_path = folder.join(deck_name);
    std::fs::write(&deck_path, deck)
        .with_context(|| format!("cannot write {}", deck_path.display()))?;
    // ngspice sets its OpenMP thread count from its own num_threads variable, which overrides
    // OMP_NUM_THREADS (ngspice-45 here ran two busy threads without it). The run folder's
    // .spiceinit holds it to one.
    let init = folder.join(".spiceinit");
    std::fs::write(&init, "set num_threads=1\n")
        .with_context(|| format!("cannot write {}", init.display()))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(deck_name)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice; it must be on PATH")?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("ngspice.log"), &text).ok();
    if !output.status.success() {
        bail!(
            "ngspice failed on {} ({}): {}",
            deck_path.display(),
            output.status,
            first_error(&text).unwrap_or("no error line")
        );
    }
    if let Some(line) = first_error(&text) {
        bail!("ngspice reported an error on {}: {line}", deck_path.display());
    }
    Ok(SpiceRun {
        folder: folder.to_path_buf(),
        output: text,
    })
}

fn first_error(text: &str) -> Option<&str> {
    text.lines().map(str::trim).find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.starts_with("error") || lower.contains("fatal") || lower.contains("timestep too small")
    })
}

/// Values printed as "name = number" by meas, print or echo.
pub fn measures(output: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in output.lines() {
        let mut parts = line.splitn(2, '=');
        let (Some(name), Some(rest)) = (parts.next(), parts.next()) else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            continue;
        }
        if let Some(Ok(value)) = rest.split_whitespace().next().map(str::parse::<f64>) {
            values.insert(name.to_ascii_lowercase(), value);
        }
    }
    values
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn template_fills() {
        let values = BTreeMap::from([("VDD", "0.7".to_string())]);
        assert_eq!(fill_template("v1 vdd 0 @VDD@", &values).unwrap(), "v1 vdd 0 0.7");
    }

    #[test]
    fn unfilled_field_fails() {
        let values = BTreeMap::from([("VDD", "0.7".to_string())]);
        assert!(fill_template("v1 vdd 0 @VDD@ @TEMP@", &values).is_err());
        assert!(fill_template("v1 vdd 0 0.7", &values).is_err());
    }

    #[test]
    fn measures_read() {
        let values = measures("idd_1 = -2.5e-10 at= 1e-06\nsomething else\nvqn              =  6.99e-01\n");
        assert_eq!(values["idd_1"], -2.5e-10);
        assert_eq!(values["vqn"], 0.699);
    }
}
