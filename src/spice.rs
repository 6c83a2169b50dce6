use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::io::{BufRead, BufReader, Read, Write};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::OnceLock;

pub struct SpiceRun {
    pub folder: PathBuf,
    pub output: String,
}

/// Fills the @NAME@ fields of a deck template. A field left unfilled or a value never used is an error.
/// Fields are found in the template alone, so a filled value that holds @ is copied as it stands.
pub fn fill_template(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut text = String::with_capacity(template.len());
    let mut used = BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find('@') {
        text.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        match field_name(after) {
            Some(name) => {
                let value = values
                    .get(name)
                    .with_context(|| format!("the deck template field @{name}@ was not filled"))?;
                text.push_str(value);
                used.insert(name);
                rest = &after[name.len() + 1..];
            }
            None => {
                text.push('@');
                rest = after;
            }
        }
    }
    text.push_str(rest);
    if let Some(name) = values.keys().find(|name| !used.contains(*name)) {
        bail!("the deck template has no field @{name}@");
    }
    Ok(text)
}

/// The name of a field that starts the text and ends at its closing @, as VDS_PWL.
fn field_name(text: &str) -> Option<&str> {
    let end = text.find(|c: char| !(c.is_ascii_uppercase() || c.is_ascii_digit() || c == '_'))?;
    (end > 0 && text[end..].starts_with('@')).then(|| &text[..end])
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
    let deck_path = prepare(folder, deck_name, deck)?;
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
    judge_output(&text, &output.status.to_string(), output.status.success(), &deck_path)?;
    Ok(SpiceRun {
        folder: folder.to_path_buf(),
        output: text,
    })
}

// run folder with the deck, single-threaded
fn prepare(folder: &Path, deck_name: &str, deck: &str) -> Result<PathBuf> {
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
    Ok(deck_path)
}

/// One deck loaded by ngspice in pipe mode, whose commands are sent a batch at a time, so that
/// the next batch can depend on what the last one printed. An error line in any batch, an exit
/// before a batch ends, or a non-zero exit fails the run. ngspice.log in the run folder holds
/// standard output and then standard error.
pub struct Session {
    child: Child,
    input: Option<ChildStdin>,
    output: BufReader<ChildStdout>,
    transcript: String,
    errors: PathBuf, // standard error
    deck_path: PathBuf,
    batches: usize,
}

impl Session {
    pub fn start(folder: &Path, deck_name: &str, deck: &str) -> Result<Session> {
        let deck_path = prepare(folder, deck_name, deck)?;
        let errors = folder.join("ngspice.stderr");
        let error_file = std::fs::File::create(&errors)
            .with_context(|| format!("cannot write {}", errors.display()))?;
        let mut child = Command::new("ngspice")
            .arg("-p")
            .arg(deck_name)
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(error_file)
            .spawn()
            .context("cannot start ngspice; it must be on PATH")?;
        let input = child.stdin.take().context("ngspice has no standard input")?;
        let output = child.stdout.take().context("ngspice has no standard output")?;
        Ok(Session {
            child,
            input: Some(input),
            output: BufReader::new(output),
            transcript: String::new(),
            errors,
            deck_path,
            batches: 0,
        })
    }

    /// Sends the commands and returns what ngspice printed on standard output until they ended.
    pub fn command(&mut self, commands: &str) -> Result<String> {
        self.batches += 1;
        let marker = format!("otis_batch_{}_done", self.batches);
        let input = self.input.as_mut().context("the ngspice session has ended")?;
        input
            .write_all(format!("{}\necho {marker}\n", commands.trim_end()).as_bytes())
            .and_then(|()| input.flush())
            .with_context(|| {
                format!("cannot send commands to ngspice on {}", self.deck_path.display())
            })?;

        let mut text = String::new();
        loop {
            let mut line = Vec::new();
            let read = self.output.read_until(b'\n', &mut line).with_context(|| {
                format!("cannot read the output of ngspice on {}", self.deck_path.display())
            })?;
            if read == 0 {
                self.transcript.push_str(&text);
                let status = self.child.wait().context("cannot wait for ngspice")?;
                let log = self.log(&self.errors()?);
                bail!(
                    "ngspice ended on {} before its commands did ({status}): {}",
                    self.deck_path.display(),
                    first_error(&log).unwrap_or("no error line")
                );
            }
            let line = String::from_utf8_lossy(&line);
            text.push_str(&line);
            // The command itself comes back after the prompt.
            let line = line.trim_end();
            if line.ends_with(&marker) && !line.contains("echo") {
                break;
            }
        }
        self.transcript.push_str(&text);
        let errors = self.errors()?;
        if let Some(line) = first_error(&text).or_else(|| first_error(&errors)) {
            bail!("ngspice reported an error on {}: {line}", self.deck_path.display());
        }
        Ok(text)
    }

    /// Quits ngspice and judges the whole run as `run_deck` does.
    pub fn finish(mut self) -> Result<()> {
        if let Some(mut input) = self.input.take() {
            // A closed input also ends the session, so a failed write is judged by the exit.
            input.write_all(b"quit 0\n").ok();
        }
        let mut rest = Vec::new();
        self.output.read_to_end(&mut rest).with_context(|| {
            format!("cannot read the output of ngspice on {}", self.deck_path.display())
        })?;
        self.transcript.push_str(&String::from_utf8_lossy(&rest));
        let status = self.child.wait().context("cannot wait for ngspice")?;
        let log = self.log(&self.errors()?);
        judge_output(&log, &status.to_string(), status.success(), &self.deck_path)
    }

    fn errors(&self) -> Result<String> {
        let bytes = std::fs::read(&self.errors)
            .with_context(|| format!("cannot read {}", self.errors.display()))?;
        Ok(String::from_utf8_lossy(&bytes).into_owned())
    }

    // standard output, then standard error
    fn log(&self, errors: &str) -> String {
        let log = format!("{}{errors}", self.transcript);
        if let Some(folder) = self.deck_path.parent() {
            std::fs::write(folder.join("ngspice.log"), &log).ok();
        }
        log
    }
}

impl Drop for Session {
    // A session left after a failed batch is ended here.
    fn drop(&mut self) {
        if self.input.take().is_some() && matches!(self.child.try_wait(), Ok(None)) {
            self.child.kill().ok();
            self.child.wait().ok();
            self.log(&self.errors().unwrap_or_default());
        }
    }
}

/// A run fails on a non-zero exit, an error line, or no output at all.
fn judge_output(text: &str, status: &str, success: bool, deck_path: &Path) -> Result<()> {
    if !success {
        bail!(
            "ngspice failed on {} ({status}): {}",
            deck_path.display(),
            first_error(text).unwrap_or("no error line")
        );
    }
    if let Some(line) = first_error(text) {
        bail!("ngspice reported an error on {}: {line}", deck_path.display());
    }
    if text.trim().is_empty() {
        bail!("ngspice printed nothing on {}", deck_path.display());
    }
    Ok(())
}

/// The first line of an ngspice log that reports an error. A printed vector whose name begins
/// with "error" (error_pct = 1.5) is not one.
fn first_error(text: &str) -> Option<&str> {
    text.lines().map(str::trim).find(|line| {
        let lower = line.to_ascii_lowercase();
        let word_error = lower.starts_with("error")
            && !lower[5..].starts_with(|c: char| c.is_ascii_alphanumeric() || c == '_');
        word_error || lower.contains("fatal") || lower.contains("timestep too small")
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
    fn value_holding_at_hides_no_field() {
        let values = BTreeMap::from([("NETLIST", "* from a@b\n".to_string())]);
        let error = fill_template("@NETLIST@.temp @TEMP@\n", &values).unwrap_err();
        assert!(error.to_string().contains("@TEMP@"), "{error}");
    }

    #[test]
    fn filled_value_is_not_filled_again() {
        let values = BTreeMap::from([("A", "@B@".to_string()), ("B", "1".to_string())]);
        assert_eq!(fill_template("@A@ @B@", &values).unwrap(), "@B@ 1");
    }

    #[test]
    fn other_at_signs_stay() {
        let values = BTreeMap::from([("VDS_PWL", "0,0".to_string())]);
        assert_eq!(
            fill_template("let id = @n1[id] @VDS_PWL@ @@ a@", &values).unwrap(),
            "let id = @n1[id] 0,0 @@ a@"
        );
        let error = fill_template("@VDS_PWL@ @TEMP2@", &values).unwrap_err();
        assert!(error.to_string().contains("@TEMP2@"), "{error}");
    }

    // ngspice-45 logs
    const UNKNOWN_MODEL: &str = "warning, can't find model 'nosuchmodel' from line\n    q1 a b c nosuchmodel\n\n\
        Circuit: bad\n\nError on line 4 or its substitute:\n  q1 a b c nosuchmodel\n\
        could not find a valid modelname\n    Simulation interrupted due to error!\n";
    const MEASURE_OUT: &str = "Initial Transient Solution\n\nNode   Voltage\na   0\n\n\
        Error: measure  x  find(AT) : out of interval\n .meas tran x find v(a) at=20n failed!\n";
    const CLEAN: &str = "Circuit: cell\nWarning: Model issue on line 99 :\n\
        vqn                 =  7.000000e-01\nerror_pct = 1.5\nerrors              =  0\n";

    #[test]
    fn error_line_found() {
        assert_eq!(first_error(UNKNOWN_MODEL), Some("Error on line 4 or its substitute:"));
        assert_eq!(
            first_error(MEASURE_OUT),
            Some("Error: measure  x  find(AT) : out of interval")
        );
        let step = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-25\n";
        assert_eq!(first_error(step), Some(step.trim()));
        assert_eq!(first_error("ERROR: no such vector vqn\n"), Some("ERROR: no such vector vqn"));
    }

    #[test]
    fn no_error_line() {
        assert_eq!(first_error(CLEAN), None);
        assert!(judge_output(CLEAN, "exit status: 0", true, Path::new("cell.sp")).is_ok());
    }

    #[test]
    fn garbled_or_empty_log_fails() {
        let garbled = String::from_utf8_lossy(&[0xff, 0xfe, b'\n', 0x00, 0x9c, b'e', b'r']).into_owned();
        assert_eq!(first_error(&garbled), None);
        assert_eq!(first_error(""), None);
        let error = judge_output(&garbled, "exit status: 1", false, Path::new("cell.sp")).unwrap_err();
        assert!(error.to_string().contains("no error line"), "{error}");
        assert!(judge_output("", "exit status: 0", true, Path::new("cell.sp")).is_err());
        assert!(judge_output(" \n\n", "exit status: 0", true, Path::new("cell.sp")).is_err());
        assert!(judge_output(MEASURE_OUT, "exit status: 0", true, Path::new("cell.sp")).is_err());
    }

    #[test]
    fn measures_read() {
        let values = measures("idd_1 = -2.5e-10 at= 1e-06\nsomething else\nvqn              =  6.99e-01\n");
        assert_eq!(values["idd_1"], -2.5e-10);
        assert_eq!(values["vqn"], 0.699);
    }
}
