use anyhow::{Context, Result};
use clap::error::ErrorKind;
use clap::{Args, CommandFactory, Parser, Subcommand};
use otis::config::{CellSpec, Cells, RunConfig};
use otis::files::{beside, project_root, RunLock};
use otis::bench;
use otis::check::limits::load_limits;
use otis::flow;
use otis::report;
use otis::validate;
use std::path::PathBuf;
use std::process::ExitCode;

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
    /// Sweep, solve and write the libraries of a run, leaving out each cell whose median against
    /// the kit's shipped leakage misses the bound in force
    Run {
        #[command(flatten)]
        common: Common,
        /// Bounds of the project's checks, the kit median's among them [default: checks/limits.toml
        /// beside the run configuration]
        #[arg(long, value_name = "FILE")]
        limits: Option<PathBuf>,
    },
    /// Sweep every device table of the run's flavours on the TT, FF and SS cards at every table
    /// temperature
    Tables {
        #[command(flatten)]
        common: Common,
    },
    /// Compare the written libraries with direct ngspice runs and the kit's shipped values, and
    /// OpenSTA's report_power on the design under sta/, mapped by Yosys with each library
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
    /// Write the leakage study from the per-state results of the last run, the kit offset study
    /// from direct ngspice runs, and the comparison of the written libraries with the kit's
    /// shipped values (reports/ and build/report/)
    Report {
        #[command(flatten)]
        common: Common,
        /// Bounds of the project's checks, the kit median's among them [default: checks/limits.toml
        /// beside the run configuration]
        #[arg(long, value_name = "FILE")]
        limits: Option<PathBuf>,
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

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(error) => return usage_error(error),
    };
    match run(cli) {
        Ok(code) => code,
        Err(error) => {
            eprintln!("Error: {}", one_line(&error));
            ExitCode::from(1)
        }
    }
}

fn run(cli: Cli) -> Result<ExitCode> {
    match cli.command {
        Command::Run { common, limits } => {
            let limits = beside(project_root(&common.config), limits, "checks/limits.toml");
            let (project, _lock) = common.open("build")?;
            let limits = load_limits(&limits)?;
            flow::run(&project.config, &project.cells, &project.build, &limits)?;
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
            let (project, _lock) = common.open("build")?;
            let passed = flow::check(&project.config, &project.cells, &project.build, &root.join("sta"), &limits, &pending)?;
            println!("{}", flow::verdict(passed));
            if !passed {
                return Ok(ExitCode::from(1));
            }
        }
        Command::Bench { common } => {
            let limits = beside(project_root(&common.config), None, "checks/limits.toml");
            let (project, _lock) = common.open("build/bench")?;
            let limits = load_limits(&limits)?;
            let measured = bench::run(&project.config, &project.cells, &project.build, &limits)?;
            print!("{}", bench::report(&measured)?);
        }
        Command::Report { common, limits } => {
            let root = project_root(&common.config).to_path_buf();
            let limits = beside(&root, limits, "checks/limits.toml");
            let reports = root.join("reports");
            let (project, _lock) = common.open("build")?;
            let limits = load_limits(&limits)?;
            let output = reports.join("leakage_study.md");
            let run_commit = report::write(&project.config, &project.cells, &project.build, &output)?;
            let specs: Vec<&CellSpec> = project
                .config
                .cells
                .iter()
                .map(|cell| project.cells.get(cell))
                .collect::<Result<_>>()?;
            flow::kit_reports(&project.config, &specs, &limits, &project.build, &reports, &run_commit)?;
            for name in ["leakage_study.md", "kit_offset.md", "kit_comparison.md"] {
                println!("{}", reports.join(name).display());
            }
        }
    }
    Ok(ExitCode::SUCCESS)
}

// ERRORS

/// The whole chain of an error on one line, outermost context first. Printing it by Display
/// leaves out the backtrace that anyhow captures under RUST_BACKTRACE.
fn one_line(error: &anyhow::Error) -> String {
    error
        .chain()
        .map(|cause| match cause.downcast_ref::<toml::de::Error>() {
            Some(parse) => toml_reason(parse),
            None => cause.to_string(),
        })
        .map(|text| {
            text.lines()
                .map(str::trim)
                .filter(|line| !line.is_empty())
                .collect::<Vec<_>>()
                .join(" ")
        })
        .collect::<Vec<_>>()
        .join(": ")
}

// TOML's own message spreads over several lines with a drawing of the place
fn toml_reason(error: &toml::de::Error) -> String {
    let text = error.to_string();
    let place = text
        .lines()
        .next()
        .and_then(|line| line.strip_prefix("TOML parse error at "));
    match place {
        Some(place) => format!("{place}: {}", error.message().trim()),
        None => error.message().trim().to_string(),
    }
}

/// A command line that clap refuses, as one line with exit status 1. Help and the version are
/// printed as clap prints them.
fn usage_error(error: clap::Error) -> ExitCode {
    let commands: Vec<String> = Cli::command()
        .get_subcommands()
        .map(|command| command.get_name().to_string())
        .collect();
    let reason = match error.kind() {
        ErrorKind::DisplayHelp | ErrorKind::DisplayVersion => error.exit(),
        ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand => {
            let (last, rest) = commands.split_last().expect("otis has commands");
            format!("no command given; the commands are {} and {last}", rest.join(", "))
        }
        _ => error
            .to_string()
            .lines()
            .next()
            .unwrap_or_default()
            .trim_start_matches("error: ")
            .to_string(),
    };
    let help = match std::env::args().skip(1).find(|word| commands.contains(word)) {
        Some(command) => format!("otis {command} --help"),
        None => "otis --help".to_string(),
    };
    eprintln!("Error: {reason}; see {help}");
    ExitCode::from(1)
}
