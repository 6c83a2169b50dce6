use crate::checksum::{read_sealed_toml, sha256, write_sealed_toml, Cached};
use crate::files::write_atomically;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

/// The commit `otis run` was built from, as its build script read it.
pub const COMMIT: &str = env!("OTIS_COMMIT");

const RUN_COMMAND: &str = "otis run";

// RUN RECORD

#[derive(Debug, Deserialize, Serialize)]
struct RunRecord {
    command: String,
    commit: String,
    results_sha256: String,
}

/// The record of the run beside a results file, as X.run beside X.csv.
pub fn record_path(results: &Path) -> PathBuf {
    results.with_extension("run")
}

/// Writes the per-state results and, beside them, the command and commit that wrote them with a
/// checksum of the results.
pub fn write_results(path: &Path, text: &str) -> Result<()> {
    write_atomically(path, text)?;
    let record = RunRecord {
        command: RUN_COMMAND.to_string(),
        commit: COMMIT.to_string(),
        results_sha256: sha256(text.as_bytes()),
    };
    write_sealed_toml(&record_path(path), &record)
}

/// The commit of the run that wrote these results. The record must be there, sealed, and hold
/// the checksum of exactly this text.
pub fn run_commit(results: &Path, text: &str) -> Result<String> {
    let path = record_path(results);
    let again = "run `otis run` again";
    let record = match read_sealed_toml(&path, |record: RunRecord| Ok(Some(record)))? {
        Cached::Hit(record) => record,
        Cached::Miss => bail!(
            "{} has no run record ({} is missing), so the commit of its run is unknown; {again}",
            results.display(),
            path.display()
        ),
        Cached::Rejected(reason) => bail!("run record {} {reason}; {again}", path.display()),
    };
    if record.command != RUN_COMMAND {
        bail!(
            "run record {} names the command '{}', not '{RUN_COMMAND}'; {again}",
            path.display(),
            record.command
        );
    }
    if record.results_sha256 != sha256(text.as_bytes()) {
        bail!(
            "{} is not the file its run record {} describes (the checksum differs); {again}",
            results.display(),
            path.display()
        );
    }
    Ok(record.commit)
}

// PER-STATE RESULTS

/// One line of a results file.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub state: String, // label, as CLK0_D1_IQ0
    pub when: String,
    pub power: f64, // W
    pub line: usize,
}

const COLUMNS: [&str; 4] = ["cell", "state", "when", "power_w"];

/// Every row of a results file written by `otis run`. A line that does not parse, a value that is
/// not a positive number or a state given twice stops the report with the file and line.
pub fn read_results(path: &Path) -> Result<(Vec<Row>, String)> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read the results {}; run `otis run` first", path.display()))?;
    let rows = parse_results(&text, path)?;
    Ok((rows, text))
}

pub fn parse_results(text: &str, path: &Path) -> Result<Vec<Row>> {
    let mut lines = text.lines().enumerate();
    let header: Vec<&str> = match lines.next() {
        Some((_, line)) => line.split(',').map(str::trim).collect(),
        None => bail!("{} is empty", path.display()),
    };
    let column = |name: &str| {
        header
            .iter()
            .position(|found| *found == name)
            .ok_or_else(|| anyhow!("{} line 1: no column {name} in '{}'", path.display(), header.join(",")))
    };
    let places: Vec<usize> = COLUMNS.iter().map(|name| column(name)).collect::<Result<_>>()?;

    let mut rows = Vec::new();
    let mut seen = BTreeSet::new();
    for (index, line) in lines {
        let number = index + 1;
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != header.len() {
            bail!(
                "{} line {number}: {} fields where the header has {}: '{line}'",
                path.display(),
                fields.len(),
                header.len()
            );
        }
        let [cell, state, when, power] = [0, 1, 2, 3].map(|k| fields[places[k]]);
        if cell.is_empty() || state.is_empty() || when.is_empty() {
            bail!("{} line {number}: empty cell, state or when: '{line}'", path.display());
        }
        let power = match power.parse::<f64>() {
            Ok(value) if value.is_finite() && value > 0.0 => value,
            _ => bail!(
                "{} line {number}: power_w '{power}' is not a positive number",
                path.display()
            ),
        };
        if !seen.insert((cell.to_string(), state.to_string())) {
            bail!("{} line {number}: state {state} of {cell} is given twice", path.display());
        }
        rows.push(Row {
            cell: cell.to_string(),
            state: state.to_string(),
            when: when.to_string(),
            power,
            line: number,
        });
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checksum::testing::scratch;

    const HEADER: &str = "cell,state,when,supply_current_a,power_w,newton_iterations,transient_steps\n";

    fn results() -> String {
        format!(
            "{HEADER}\
             DFFHQNx2_ASAP7_75t_R,CLK0_D0_IQ0,!CLK & !D & !IQ,2.836724e-10,1.985707e-10,9,6\n\
             DFFHQNx2_ASAP7_75t_R,CLK0_D0_IQ1,!CLK & !D & !IQN,3.270558e-10,2.289390e-10,9,6\n"
        )
    }

    fn one_line_error<T: std::fmt::Debug>(result: Result<T>) -> String {
        let message = format!("{:#}", result.unwrap_err());
        assert!(!message.contains('\n'), "{message}");
        message
    }

    #[test]
    fn rows_read() {
        let rows = parse_results(&results(), Path::new("r.csv")).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].state, "CLK0_D0_IQ1");
        assert_eq!(rows[1].when, "!CLK & !D & !IQN");
        assert_eq!(rows[1].power, 2.289390e-10);
        assert_eq!(rows[1].line, 3);
    }

    #[test]
    fn missing_results_file_fails() {
        let path = scratch("report", "missing").join("otis_seq_R_tt_0p70v_25c.csv");
        let message = one_line_error(read_results(&path));
        assert!(
            message.contains("otis_seq_R_tt_0p70v_25c.csv") && message.contains("run `otis run` first"),
            "{message}"
        );
    }

    #[test]
    fn garbled_line_fails_with_file_and_line() {
        let path = Path::new("build/results/r.csv");
        let short = results().replace(",9,6\nDFFHQNx2_ASAP7_75t_R,CLK0_D0_IQ1", "\nDFFHQNx2_ASAP7_75t_R,CLK0_D0_IQ1");
        let message = one_line_error(parse_results(&short, path));
        assert!(message.starts_with("build/results/r.csv line 2: 5 fields where the header has 7"), "{message}");

        let wordy = results().replace("2.289390e-10", "2.28939O-10");
        let message = one_line_error(parse_results(&wordy, path));
        assert!(message.contains("r.csv line 3: power_w '2.28939O-10' is not a positive number"), "{message}");

        for spoilt in ["0", "-1e-12", "nan", "inf", ""] {
            let text = results().replace("2.289390e-10", spoilt);
            let message = one_line_error(parse_results(&text, path));
            assert!(message.contains("line 3: power_w"), "{spoilt}: {message}");
        }

        let twice = results().replace("CLK0_D0_IQ1", "CLK0_D0_IQ0");
        let message = one_line_error(parse_results(&twice, path));
        assert!(message.contains("line 3: state CLK0_D0_IQ0 of DFFHQNx2_ASAP7_75t_R is given twice"), "{message}");

        let no_power = results().replace(",power_w,", ",power,");
        assert!(one_line_error(parse_results(&no_power, path)).contains("line 1: no column power_w"));
        assert!(one_line_error(parse_results("", path)).contains("is empty"));
    }

    #[test]
    fn run_record_names_the_commit() {
        let folder = scratch("report", "record");
        let path = folder.join("otis_seq_R_tt_0p70v_25c.csv");
        write_results(&path, &results()).unwrap();
        assert_eq!(run_commit(&path, &results()).unwrap(), COMMIT);
        assert!(!COMMIT.is_empty());

        // results changed after the run
        let other = results().replace("2.289390e-10", "2.289391e-10");
        let message = one_line_error(run_commit(&path, &other));
        assert!(message.contains("is not the file its run record") && message.contains(".run"), "{message}");
    }

    #[test]
    fn missing_run_record_fails() {
        let folder = scratch("report", "no_record");
        let path = folder.join("otis_seq_R_tt_0p70v_25c.csv");
        write_atomically(&path, results()).unwrap();
        let message = one_line_error(run_commit(&path, &results()));
        assert!(
            message.contains("otis_seq_R_tt_0p70v_25c.csv has no run record")
                && message.contains("otis_seq_R_tt_0p70v_25c.run is missing"),
            "{message}"
        );

        std::fs::write(record_path(&path), "command = \"otis run\"\n").unwrap();
        let message = one_line_error(run_commit(&path, &results()));
        assert!(message.contains("has no checksum line"), "{message}");
    }
}
