use anyhow::Result;
use otis::config::{Cells, RunConfig};
use otis::flow;
use otis::validate;
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "otis", version, about = "State-dependent leakage of the ASAP7 sequential cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Sweep, solve and write the libraries of a run
    Run {
        #[arg(long, default_value = "otis.toml")]
        config: PathBuf,
        #[arg(long, default_value = "cells.toml")]
        cells: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Compare the written libraries with direct ngspice runs
    Check {
        #[arg(long, default_value = "otis.toml")]
        config: PathBuf,
        #[arg(long, default_value = "cells.toml")]
        cells: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
}

/// Both files read and checked against each other and the kit, before any sweep.
fn load(config_file: &Path, cells_file: &Path) -> Result<(RunConfig, Cells)> {
    let config = RunConfig::load(config_file)?;
    let cells = Cells::load(cells_file)?;
    validate::check_run(&config, config_file, &cells, cells_file)?;
    Ok((config, cells))
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Command::Run { config, cells, build } => {
            let (config, cells) = load(&config, &cells)?;
            flow::run(&config, &cells, &build)?;
        }
        Command::Check { config, cells, build } => {
            let (config, cells) = load(&config, &cells)?;
            let passed = flow::check(
                &config,
                &cells,
                &build,
                Path::new("checks/limits.toml"),
                Path::new("signoff/pending"),
            )?;
            if !passed {
                eprintln!("otis check: FAIL");
                std::process::exit(1);
            }
            println!("otis check: PASS");
        }
    }
    Ok(())
}
