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
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("run-inputs")
        .join(format!("{command}-{name}"));
    let _ = std::fs::remove_dir_all(&build);
    let started = Instant::now();
    let mut child = Command::new(env!("CARGO_BIN_EXE_otis"))
        .current_dir(root)
        .args([command, "--config", config, "--cells", cells, "--build"])
        .arg(&build)
        .env("RUST_BACKTRACE", "0")
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    while child.try_wait().unwrap().is_none() {
        if started.elapsed() > GUARD {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("otis {command} on {name} still ran after {GUARD:?}, so the inputs were not checked first");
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

/// Every command must stop with exit code 1 and a message holding every part, before they sweep,
/// simulate or write anything.
fn refused(name: &str, config: &str, cells: &str, parts: &[&str]) {
    for command in ["run", "tables", "check"] {
        let outcome = otis(command, name, config, cells);
        let label = format!("otis {command} on {name}");
        assert_eq!(outcome.code, Some(1), "{label}: {}", outcome.stderr);
        for part in parts {
            assert!(
                outcome.stderr.contains(part),
                "{label}: '{part}' missing from: {}",
                outcome.stderr
            );
        }
        assert!(
            !outcome.build.exists(),
            "{label} wrote {}",
            outcome.build.display()
        );
        assert!(
            !outcome.stderr.contains("otis: "),
            "{label} started work: {}",
            outcome.stderr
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
