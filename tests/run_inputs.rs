use otis::config::{Cells, Corner, Flavour, Process, RunConfig};
use otis::conditions;
use otis::validate;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

const CASES: &str = "tests/cases/validate";

// A sweep takes several seconds, so a case that ends within this has failed before one.
const GUARD: Duration = Duration::from_secs(10);

struct Outcome {
    code: Option<i32>,
    stdout: String,
    stderr: String,
    elapsed: Duration,
    build: PathBuf,
}

fn otis(command: &str, name: &str, config: &str, cells: &str) -> Outcome {
    let build = scratch(&format!("{command}-{name}"));
    let _ = std::fs::remove_dir_all(&build);
    let folder = build.to_str().unwrap();
    launch(&[command, "--config", config, "--cells", cells, "--build", folder], build.clone())
}

fn scratch(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("run-inputs").join(name)
}

// RUST_BACKTRACE is set so that a backtrace would show if an error printed one
fn launch(args: &[&str], build: PathBuf) -> Outcome {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let started = Instant::now();
    let mut child = Command::new(env!("CARGO_BIN_EXE_otis"))
        .current_dir(root)
        .args(args)
        .env("RUST_BACKTRACE", "1")
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    while child.try_wait().unwrap().is_none() {
        if started.elapsed() > GUARD {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("otis {} still ran after {GUARD:?}, so the inputs were not checked first", args.join(" "));
        }
        std::thread::sleep(Duration::from_millis(20));
    }
    let output = child.wait_with_output().unwrap();
    Outcome {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
        elapsed: started.elapsed(),
        build,
    }
}

/// The one line of an error: exit code 1 and "Error: " with the whole reason, no backtrace.
fn error_line(outcome: &Outcome, label: &str) -> String {
    assert_eq!(outcome.code, Some(1), "{label}: {}", outcome.stderr);
    let lines: Vec<&str> = outcome.stderr.lines().collect();
    assert_eq!(lines.len(), 1, "{label} printed {} lines: {}", lines.len(), outcome.stderr);
    assert!(lines[0].starts_with("Error: "), "{label}: {}", outcome.stderr);
    for word in ["caused by", "backtrace"] {
        assert!(
            !outcome.stderr.to_lowercase().contains(word),
            "{label} printed '{word}': {}",
            outcome.stderr
        );
    }
    lines[0].to_string()
}

/// Every command must stop with exit code 1 and one line holding every part, before they sweep,
/// simulate or write anything.
fn refused(name: &str, config: &str, cells: &str, parts: &[&str]) {
    for command in ["run", "tables", "check"] {
        let outcome = otis(command, name, config, cells);
        let label = format!("otis {command} on {name}");
        let line = error_line(&outcome, &label);
        for part in parts {
            assert!(line.contains(part), "{label}: '{part}' missing from: {line}");
        }
        assert!(
            !outcome.build.exists(),
            "{label} wrote {}",
            outcome.build.display()
        );
        assert!(
            outcome.stdout.is_empty(),
            "{label} printed: {}",
            outcome.stdout
        );
        println!("{label}: refused in {:.3} s", outcome.elapsed.as_secs_f64());
    }
}

fn case(name: &str) -> String {
    format!("{CASES}/{name}.toml")
}

// RUN CONFIGURATION
const TABLE_TEMPERATURES: &str = "one of -40, -10, 25, 55, 90 and 125 degC";

#[test]
fn nan_temperature_refused() {
    let parts = [
        "nan.toml",
        "temperatures holds NaN degC, which is no table temperature",
        TABLE_TEMPERATURES,
    ];
    refused("nan", &case("nan"), "cells.toml", &parts);
}

#[test]
fn temperatures_past_the_table_temperatures_refused() {
    let parts = [
        "hot.toml",
        "temperatures holds 125.001 degC, which is no table temperature",
        TABLE_TEMPERATURES,
    ];
    refused("hot", &case("hot"), "cells.toml", &parts);
    let parts = [
        "cold.toml",
        "temperatures holds -40.001 degC, which is no table temperature",
        TABLE_TEMPERATURES,
    ];
    refused("cold", &case("cold"), "cells.toml", &parts);
}

#[test]
fn temperature_between_tables_refused() {
    let parts = [
        "between_tables.toml",
        "temperatures holds 40 degC, which is no table temperature",
        TABLE_TEMPERATURES,
    ];
    refused("between_tables", &case("between_tables"), "cells.toml", &parts);
}

#[test]
fn duplicated_cell_refused() {
    let parts = ["duplicated_cell.toml", "cells lists DFFHQNx2 twice"];
    refused(
        "duplicated_cell",
        &case("duplicated_cell"),
        "cells.toml",
        &parts,
    );
}

#[test]
fn unknown_flavour_refused() {
    let parts = ["unknown_flavour.toml", "flavours", "'XL'", "R, L or SL"];
    refused(
        "unknown_flavour",
        &case("unknown_flavour"),
        "cells.toml",
        &parts,
    );
}

#[test]
fn garbled_run_file_refused() {
    let parts = [
        "in tests/cases/validate/garbled.toml: line 3 (cells = [\"DFFHQNx2\"])",
        "missing comma between array elements",
    ];
    refused("garbled_run", &case("garbled"), "cells.toml", &parts);
}

#[test]
fn wrong_type_refused() {
    let parts = [
        "in tests/cases/validate/wrong_type.toml: line 6 (temperatures = [25.0, \"hot\"])",
        "invalid type: string \"hot\", expected f64",
    ];
    refused("wrong_type", &case("wrong_type"), "cells.toml", &parts);
}

#[test]
fn missing_files_refused() {
    let parts = [
        "cannot read run configuration tests/cases/validate/absent.toml",
        "No such file",
    ];
    refused("absent_run", &case("absent"), "cells.toml", &parts);
    let parts = [
        "cannot read cell descriptions tests/cases/validate/absent.toml",
        "No such file",
    ];
    refused("absent_cells", &case("dffhqnx2"), &case("absent"), &parts);
}

#[test]
fn unknown_option_refused() {
    let build = scratch("unknown-option");
    let outcome = launch(&["run", "--config", "otis.toml", "--bogus"], build);
    let line = error_line(&outcome, "otis run --bogus");
    assert_eq!(line, "Error: unexpected argument '--bogus' found; see otis run --help");
    assert!(outcome.stdout.is_empty(), "{}", outcome.stdout);
}

// CELLS AND NETLISTS
#[test]
fn undescribed_cell_refused() {
    let parts = [
        "nocell.toml",
        "cells holds NOCELLx1",
        "not described in cells.toml",
        "described are DFFASRHQNx1, DFFHQNx2, DFFLQNx1, DHLx1, ICGx1, SDFHx1",
    ];
    refused("nocell", &case("nocell"), "cells.toml", &parts);
}

#[test]
fn cell_outside_the_netlist_refused() {
    let parts = [
        "cells holds NOCELLx1",
        "asap7sc7p5t_28_R.cdl has no .SUBCKT NOCELLx1_ASAP7_75t_R",
    ];
    refused(
        "nocell_described",
        &case("nocell"),
        &case("cells_nocell"),
        &parts,
    );
}

#[test]
fn garbled_storage_refused() {
    let parts = [
        "cells_garbled.toml",
        "cell.DFFHQNx2.storage.net15",
        "does not parse",
        "CLK, D, IQ, IQN",
    ];
    refused("garbled", &case("dffhqnx2"), &case("cells_garbled"), &parts);
}

#[test]
fn pin_without_port_refused() {
    let parts = [
        "cells_wrong_pin.toml: pins of cell.DFFHQNx2",
        "pin Q of cell DFFHQNx2_ASAP7_75t_R is not a port",
    ];
    refused("wrong_pin", &case("dffhqnx2"), &case("cells_wrong_pin"), &parts);
}

#[test]
fn storage_node_outside_the_netlist_refused() {
    let parts = [
        "cell.DFFHQNx2.storage.net99 is no node of DFFHQNx2_ASAP7_75t_R",
        "asap7sc7p5t_28_R.cdl",
    ];
    refused(
        "missing_node",
        &case("dffhqnx2"),
        &case("cells_missing_node"),
        &parts,
    );
}

// CHECK BEFORE RUN

/// `otis check` with the project's limits and pending list on a build folder that holds the given
/// libraries of the six of dffhqnx2.toml.
fn check_with(name: &str, libraries: &[&str]) -> Outcome {
    let build = scratch(name);
    let _ = std::fs::remove_dir_all(&build);
    std::fs::create_dir_all(&build).unwrap();
    for library in libraries {
        let path = build.join("lib").join(library);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "").unwrap();
    }
    let config = case("dffhqnx2");
    let folder = build.to_str().unwrap();
    let args = [
        "check", "--config", &config, "--cells", "cells.toml", "--build", folder,
        "--limits", "checks/limits.toml", "--pending", "signoff/pending",
    ];
    let outcome = launch(&args, build.clone());
    assert!(outcome.stdout.is_empty(), "{name}: {}", outcome.stdout);
    for folder in ["tables", "reference", "check"] {
        assert!(!build.join(folder).exists(), "{name} made build/{folder}");
    }
    outcome
}

#[test]
fn check_before_run_stops_at_once() {
    let outcome = check_with("check-empty", &[]);
    let line = error_line(&outcome, "otis check on an empty build folder");
    let folder = outcome.build.join("lib").join("");
    assert_eq!(
        line,
        format!("Error: {} holds none of the 6 libraries of the run; run `otis run` first", folder.display())
    );
}

#[test]
fn check_names_a_missing_library() {
    let written = [
        "tt_25/otis_seq_R_tt_0p70v_25c.lib",
        "tt_90/otis_seq_R_tt_0p70v_90c.lib",
        "tt_25/otis_seq_L_tt_0p70v_25c.lib",
        "tt_90/otis_seq_L_tt_0p70v_90c.lib",
        "tt_25/otis_seq_SL_tt_0p70v_25c.lib",
    ];
    let outcome = check_with("check-five", &written);
    let line = error_line(&outcome, "otis check with five libraries of six");
    let missing = outcome.build.join("lib/tt_90/otis_seq_SL_tt_0p70v_90c.lib");
    assert_eq!(
        line,
        format!(
            "Error: 1 of the 6 libraries of the run is missing ({}); run `otis run` first",
            missing.display()
        )
    );
}

// ACCEPTED INPUTS
#[test]
fn project_inputs_pass_in_every_flavour_and_corner() {
    let cells = Cells::load(Path::new("cells.toml")).unwrap();
    let project = RunConfig::load(Path::new("otis.toml")).unwrap();
    validate::check_run(
        &project,
        Path::new("otis.toml"),
        &cells,
        Path::new("cells.toml"),
    )
    .unwrap();

    let every = RunConfig {
        flavours: vec![Flavour::R, Flavour::L, Flavour::SL],
        cells: cells.cells.keys().cloned().collect(),
        corners: [Process::TT, Process::FF, Process::SS]
            .into_iter()
            .map(|process| Corner {
                process,
                temperatures: conditions::TABLE_TEMPERATURES.to_vec(),
            })
            .collect(),
    };
    every.validate().unwrap();
    validate::check_run(&every, Path::new("every"), &cells, Path::new("cells.toml")).unwrap();
}
