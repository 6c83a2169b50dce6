use anyhow::{Context, Result};
use clap::{Args, Parser, Subcommand};
use otis::config::{Cells, RunConfig};
use otis::files::{beside, project_root, RunLock};
use otis::bench;
use otis::flow;
use otis::validate;
use std::path::PathBuf;

#[derive(Parser)]
#[command(
    name = "otis",
    version,
    about = "State-dependent leakage of the ASAP7 sequential cells"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Sweep, solve and write the libraries of a run
    Run {
        #[command(flatten)]
        common: Common,
    },
    /// Sweep every device table of the run's flavours on the TT, FF and SS cards at every table
    /// temperature
    Tables {
        #[command(flatten)]
        common: Common,
    },
    /// Compare the written libraries with direct ngspice runs
    Check {
        #[command(flatten)]
        common: Common,
        /// Bounds of the project's checks [default: checks/limits.toml beside the run configuration]
        #[arg(long, value_name = "FILE")]
        limits: Option<PathBuf>,
        /// Pending list, which must not name an accuracy check [default: signoff/pending beside the
        /// run configuration]
        #[arg(long, value_name = "FILE")]
        pending: Option<PathBuf>,
    },
    /// CPU of the sweeps and solve against direct ngspice runs of the same states, from an
    /// emptied build folder
    Bench {
        #[command(flatten)]
        common: Common,
    },
}

#[derive(Args)]
struct Common {
    /// Run configuration (flavours, corners, temperatures, cells); its folder is the project root
    #[arg(long, value_name = "FILE", default_value = "otis.toml")]
    config: PathBuf,
    /// Cell descriptions [default: cells.toml beside the run configuration]
    #[arg(long, value_name = "FILE")]
    cells: Option<PathBuf>,
    /// Folder of tables, libraries, caches and run folders, locked while a run uses it [default:
    /// build/ beside the run configuration, build/bench/ for bench]
    #[arg(long, value_name = "FOLDER")]
    build: Option<PathBuf>,
    /// Worker threads, each running at most one ngspice at a time [default: RAYON_NUM_THREADS if
    /// set, else every core]
    #[arg(long, value_name = "N", value_parser = clap::value_parser!(u16).range(1..))]
    jobs: Option<u16>,
}

struct Project {
    config: RunConfig,
    cells: Cells,
    build: PathBuf,
}

impl Common {
    /// Loads the run and its cells, sizes the worker pool and locks the build folder.
    fn open(self, default_build: &str) -> Result<(Project, RunLock)> {
        if let Some(jobs) = self.jobs {
            rayon::ThreadPoolBuilder::new()
                .num_threads(jobs.into())
                .build_global()
                .context("cannot start the worker pool")?;
        }
        let root = project_root(&self.config);
        let cells_file = beside(root, self.cells, "cells.toml");
        let config = RunConfig::load(&self.config)?;
        let cells = Cells::load(&cells_file)?;
        validate::check_run(&config, &self.config, &cells, &cells_file)?;
        let build = beside(root, self.build, default_build);
        let lock = RunLock::take(&build)?;
        Ok((Project { config, cells, build }, lock))
    }
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Command::Run { common } => {
            let (project, _lock) = common.open("build")?;
            flow::run(&project.config, &project.cells, &project.build)?;
        }
        Command::Tables { common } => {
            let (project, _lock) = common.open("build")?;
            flow::tables(&project.config, &project.build)?;
        }
        Command::Check {
            common,
            limits,
            pending,
        } => {
            let root = project_root(&common.config).to_path_buf();
            let limits = beside(&root, limits, "checks/limits.toml");
            let pending = beside(&root, pending, "signoff/pending");
            let (project, lock) = common.open("build")?;
            let passed = flow::check(&project.config, &project.cells, &project.build, &limits, &pending)?;
            drop(lock);
            if !passed {
                eprintln!("otis check: FAIL");
                std::process::exit(1);
            }
            println!("otis check: PASS");
        }
        Command::Bench { common } => {
            let (project, _lock) = common.open("build/bench")?;
            let measured = bench::run(&project.config, &project.cells, &project.build)?;
            print!("{}", bench::report(&measured)?);
        }
    }
    Ok(())
}
