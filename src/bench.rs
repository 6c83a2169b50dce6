use crate::check::limits::Limits;
use crate::conditions::KIT_NAME;
use crate::config::{Cells, Polarity, Process, RunConfig};
use crate::flow;
use crate::kit::{self, Kit};
use crate::kit_offset::SHIPPED_TT_TEMPERATURE;
use crate::liberty::{CellModel, LibraryModel};
use crate::netlist::Library;
use crate::progress::Bar;
use crate::reference::{self, ReferenceCase};
use crate::solver::Devices;
use crate::spice;
use crate::sweep;
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use std::fmt::{self, Write as _};
use std::ops::AddAssign;
use std::path::Path;

// Written into the bench folder, which a later bench may then empty
const MARKER: &str = ".bench";

// GRIDS OF THE RELEASES

/// A grid of libraries: table sets (the nmos and pmos tables of one flavour, card and
/// temperature) and the states solved on each.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GridSize {
    pub name: &'static str,
    pub table_sets: usize,
    pub states_per_set: usize,
}

/// Three flavours at TT 25 and 90 degC, 86 states each.
pub const FIRST_RELEASE: GridSize = GridSize {
    name: "first release",
    table_sets: 6,
    states_per_set: 86,
};

/// Three cards, six temperatures and three flavours, 86 states each.
pub const NEXT_RELEASE: GridSize = GridSize {
    name: "next release",
    table_sets: 54,
    states_per_set: 86,
};

// MEASUREMENT

/// User and system CPU of one phase, s: the waited ngspice children and the OTIS process.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct PhaseCpu {
    pub ngspice: f64,
    pub otis: f64,
}

impl PhaseCpu {
    pub fn total(&self) -> f64 {
        self.ngspice + self.otis
    }
}

impl AddAssign for PhaseCpu {
    fn add_assign(&mut self, other: PhaseCpu) {
        self.ngspice += other.ngspice;
        self.otis += other.otis;
    }
}

/// The CPU of every phase of one bench run, summed over its table sets and states.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Measurement {
    pub table_sets: usize,
    pub states: usize,
    pub sweeps: PhaseCpu,
    pub solve: PhaseCpu,
    pub capacitance: PhaseCpu,
    pub reference: PhaseCpu,
    pub comparison: PhaseCpu, // the kit offset study and the comparison with the shipped values
}

/// CPU seconds of one table set's two sweeps, of one table set's pin capacitance (all of it and
/// its ngspice part), of solving one state and of one direct run, and the kit comparison of a
/// whole run (all of it and the ngspice of its offset study).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct UnitCosts {
    pub sweeps_per_set: f64,
    pub capacitance_per_set: f64,
    pub capacitance_ngspice_per_set: f64,
    pub solve_per_state: f64,
    pub reference_per_state: f64,
    pub comparison_per_run: f64,
    pub comparison_ngspice_per_run: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum BreakEven {
    States(f64),
    // a direct run costs no more than a solve, so OTIS never catches up
    Never,
}

/// CPU seconds of a whole grid, by OTIS and by direct runs.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Projection {
    pub otis: f64,
    pub direct: f64,
}

impl Projection {
    pub fn ratio(&self) -> f64 {
        self.otis / self.direct
    }
}

impl Measurement {
    /// OTIS pays for its sweeps, solve, pin capacitance and kit comparison, ngspice and its own
    /// process alike.
    pub fn otis_cpu(&self) -> f64 {
        self.sweeps.total() + self.solve.total() + self.capacitance.total() + self.comparison.total()
    }

    /// Direct runs are priced at their ngspice CPU alone: the leakage run of every state, the
    /// same pin-capacitance decks and the same kit offset study, which a direct characterisation
    /// needs as well to be held to the kit median. The bench's own share of those phases (decks,
    /// output parsing, cache keys, the shipped libraries) is left out, which favours the direct
    /// runs.
    pub fn direct_cpu(&self) -> f64 {
        self.reference.ngspice + self.capacitance.ngspice + self.comparison.ngspice
    }

    /// The measured OTIS to direct ratio of the whole run, below 1 where OTIS costs less.
    pub fn ratio(&self) -> Result<f64> {
        self.unit_costs()?;
        Ok(self.otis_cpu() / self.direct_cpu())
    }

    /// The ratio of the leakage work alone: sweeps and solve against the direct leakage runs.
    pub fn leakage_ratio(&self) -> Result<f64> {
        self.unit_costs()?;
        Ok((self.sweeps.total() + self.solve.total()) / self.reference.ngspice)
    }

    /// Fails on a missing, zero or garbled measurement, which no figure may come from.
    pub fn unit_costs(&self) -> Result<UnitCosts> {
        ensure!(self.table_sets > 0, "no table set was measured");
        ensure!(self.states > 0, "no state was measured");
        for (phase, cpu) in [
            ("sweeps", self.sweeps),
            ("solve", self.solve),
            ("capacitance", self.capacitance),
            ("reference", self.reference),
            ("comparison", self.comparison),
        ] {
            for (part, seconds) in [("ngspice", cpu.ngspice), ("OTIS", cpu.otis)] {
                ensure!(
                    seconds.is_finite() && seconds >= 0.0,
                    "the {part} CPU of the {phase} phase is {seconds} s"
                );
            }
        }
        ensure!(self.sweeps.ngspice > 0.0, "the sweeps ran no ngspice; were the tables cached?");
        ensure!(self.solve.otis > 0.0, "the solve took no CPU");
        ensure!(
            self.capacitance.ngspice > 0.0,
            "the pin capacitance ran no ngspice; were the results cached?"
        );
        ensure!(
            self.reference.ngspice > 0.0,
            "the reference phase ran no ngspice; were the results cached?"
        );
        ensure!(self.comparison.ngspice > 0.0, "the kit comparison ran no ngspice for its offset study");
        let sets = self.table_sets as f64;
        Ok(UnitCosts {
            sweeps_per_set: self.sweeps.total() / sets,
            capacitance_per_set: self.capacitance.total() / sets,
            capacitance_ngspice_per_set: self.capacitance.ngspice / sets,
            solve_per_state: self.solve.total() / self.states as f64,
            reference_per_state: self.reference.ngspice / self.states as f64,
            comparison_per_run: self.comparison.total(),
            comparison_ngspice_per_run: self.comparison.ngspice,
        })
    }
}

impl UnitCosts {
    /// States per table set above which OTIS costs less CPU than direct runs. Both pay the
    /// ngspice part of the pin capacitance, so OTIS has its sweeps and its own share of the
    /// capacitance phase to earn back. The kit comparison is paid once a run, not per table set,
    /// and is left out here.
    pub fn break_even(&self) -> BreakEven {
        let saving = self.reference_per_state - self.solve_per_state;
        if saving > 0.0 {
            let fixed = self.sweeps_per_set + self.capacitance_per_set - self.capacitance_ngspice_per_set;
            BreakEven::States(fixed / saving)
        } else {
            BreakEven::Never
        }
    }

    pub fn project(&self, grid: &GridSize) -> Projection {
        let sets = grid.table_sets as f64;
        let states = sets * grid.states_per_set as f64;
        Projection {
            otis: sets * (self.sweeps_per_set + self.capacitance_per_set)
                + states * self.solve_per_state
                + self.comparison_per_run,
            direct: states * self.reference_per_state
                + sets * self.capacitance_ngspice_per_set
                + self.comparison_ngspice_per_run,
        }
    }
}

impl fmt::Display for BreakEven {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            BreakEven::States(states) => write!(f, "{states:.1} states per table set"),
            BreakEven::Never => write!(f, "none, a direct run costs no more CPU than a solve"),
        }
    }
}

// CPU CLOCK

#[derive(Clone, Copy)]
struct Clock {
    own: f64,
    children: f64,
}

impl Clock {
    fn now() -> Result<Clock> {
        Ok(Clock {
            own: rusage_seconds(libc::RUSAGE_SELF)?,
            children: rusage_seconds(libc::RUSAGE_CHILDREN)?,
        })
    }

    fn since(&self, start: &Clock) -> PhaseCpu {
        PhaseCpu {
            ngspice: self.children - start.children,
            otis: self.own - start.own,
        }
    }
}

// RUSAGE_CHILDREN counts children once they are waited for, which every ngspice run is
pub fn rusage_seconds(who: libc::c_int) -> Result<f64> {
    let mut usage = std::mem::MaybeUninit::<libc::rusage>::zeroed();
    // SAFETY: getrusage writes a whole rusage into the buffer, which is zeroed and large enough
    let status = unsafe { libc::getrusage(who, usage.as_mut_ptr()) };
    if status != 0 {
        bail!("getrusage failed: {}", std::io::Error::last_os_error());
    }
    // SAFETY: zeroed, then filled by getrusage
    let usage = unsafe { usage.assume_init() };
    let seconds = |time: libc::timeval| time.tv_sec as f64 + 1e-6 * time.tv_usec as f64;
    Ok(seconds(usage.ru_utime) + seconds(usage.ru_stime))
}

// BENCH RUN

/// Empties the bench folder, keeping its lock. A folder with files but no marker is refused,
/// so that a run's own build/ is never emptied by mistake.
fn empty_folder(build: &Path) -> Result<()> {
    let mut entries = Vec::new();
    for entry in std::fs::read_dir(build).with_context(|| format!("cannot list {}", build.display()))? {
        let entry = entry.with_context(|| format!("cannot list {}", build.display()))?;
        if entry.file_name() != ".lock" {
            entries.push(entry);
        }
    }
    if !entries.is_empty() && !build.join(MARKER).is_file() {
        bail!(
            "{} holds files and was not made by otis bench; name a new or empty folder",
            build.display()
        );
    }
    for entry in entries {
        let path = entry.path();
        let removed = if entry.file_type()?.is_dir() {
            std::fs::remove_dir_all(&path)
        } else {
            std::fs::remove_file(&path)
        };
        removed.with_context(|| format!("cannot remove {}", path.display()))?;
    }
    let marker = build.join(MARKER);
    std::fs::write(&marker, "otis bench folder, emptied by every otis bench\n")
        .with_context(|| format!("cannot write {}", marker.display()))
}

/// Sweeps, solves and runs directly every state of the run in an emptied folder, one phase
/// after another, and returns the CPU of each phase.
pub fn run(config: &RunConfig, cells: &Cells, build: &Path, limits: &Limits) -> Result<Measurement> {
    empty_folder(build)?;

    // Asked once per process, here, so that no phase pays for it
    spice::ngspice_version()?;

    let mut measured = Measurement::default();

    // KIT OFFSET STUDY
    let start = Clock::now()?;
    flow::class_bound(limits, build)?;
    measured.comparison += Clock::now()?.since(&start);

    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let vdd = kit.header.nom_voltage;
            let schematic = Library::parse_file(&kit.cdl)?;
            let extracted = Library::parse_file(&kit.sp)?;
            let mut cases = Vec::new();
            for cell in &config.cells {
                let spec = cells.get(cell)?;
                let subckt = schematic.get(&spec.full_name(flavour))?;
                let ports = flow::bind(spec, subckt)?;
                cases.push((spec, subckt, ports));
            }
            for &temperature in &corner.temperatures {
                // SWEEPS
                let start = Clock::now()?;
                let nmos = sweep::ensure_table(&kit, Polarity::N, temperature, vdd, build)?;
                let pmos = sweep::ensure_table(&kit, Polarity::P, temperature, vdd, build)?;
                measured.sweeps += Clock::now()?.since(&start);
                measured.table_sets += 1;

                // SOLVE
                let devices = Devices::of(flavour, &nmos, &pmos);
                let mut results = Vec::new();
                let start = Clock::now()?;
                for (spec, subckt, ports) in &cases {
                    let context = flow::context(&subckt.name, flavour, corner.process, temperature);
                    results.push(flow::solve_states(subckt, ports, spec, &devices, vdd, &context)?);
                }
                measured.solve += Clock::now()?.since(&start);
                let mut solved = Vec::new();
                for ((spec, subckt, ports), states) in cases.iter().zip(&results) {
                    solved.extend(states.iter().map(|result| (*spec, *subckt, ports, result.state.clone())));
                }
                measured.states += solved.len();

                // PIN CAPACITANCE
                let start = Clock::now()?;
                let mut capacitances = Vec::new();
                for (spec, _, _) in &cases {
                    capacitances.push(flow::pin_capacitances(&kit, spec, &schematic, &extracted, temperature, vdd, build)?);
                }
                measured.capacitance += Clock::now()?.since(&start);

                // KIT COMPARISON
                if corner.process == Process::TT && temperature == SHIPPED_TT_TEMPERATURE {
                    let start = Clock::now()?;
                    let mut models = Vec::new();
                    for (((spec, _, _), states), capacitance) in cases.iter().zip(results).zip(capacitances) {
                        let full_name = spec.full_name(flavour);
                        models.push(CellModel {
                            spec,
                            area: kit::lef_area(&kit.lef, &full_name)?,
                            full_name,
                            capacitance,
                            states,
                        });
                    }
                    let library = LibraryModel {
                        flavour,
                        process: corner.process,
                        temperature,
                        vdd,
                        header: &kit.header,
                        cells: models,
                    };
                    let comparison = flow::compare_library(&library)?;
                    ensure!(
                        comparison.problems.is_empty(),
                        "the kit comparison of {flavour} could not be made: {}",
                        comparison.problems.join("; ")
                    );
                    measured.comparison += Clock::now()?.since(&start);
                }

                // REFERENCE RUNS
                let bar = Bar::new("reference", solved.len());
                let start = Clock::now()?;
                solved.par_iter().try_for_each(|(spec, subckt, ports, state)| -> Result<()> {
                    let case = ReferenceCase {
                        kit: &kit,
                        subckt,
                        ports,
                        spec,
                        state,
                        temperature,
                        vdd,
                    };
                    reference::run_reference(&case, build)?;
                    bar.finish(format_args!("{} {}", subckt.name, state.label()));
                    Ok(())
                })?;
                measured.reference += Clock::now()?.since(&start);
            }
        }
    }
    Ok(measured)
}

// REPORT

/// The figures of a bench run, as printed on standard output.
pub fn report(measured: &Measurement) -> Result<String> {
    let unit = measured.unit_costs()?;
    let mut text = String::new();
    writeln!(
        text,
        "otis bench: {} table sets, {} states, {} worker threads",
        measured.table_sets,
        measured.states,
        rayon::current_num_threads()
    )?;
    writeln!(text, "{:<12} {:>12} {:>12}", "CPU (s)", "ngspice", "OTIS")?;
    for (phase, cpu) in [
        ("sweeps", measured.sweeps),
        ("solve", measured.solve),
        ("capacitance", measured.capacitance),
        ("reference", measured.reference),
        ("comparison", measured.comparison),
    ] {
        writeln!(text, "{phase:<12} {:>12.3} {:>12.3}", cpu.ngspice, cpu.otis)?;
    }
    writeln!(text, "OTIS, sweeps, solve, capacitance and comparison: {:.2} s", measured.otis_cpu())?;
    writeln!(text, "direct, reference, capacitance and offset study ngspice: {:.2} s", measured.direct_cpu())?;
    writeln!(
        text,
        "the kit offset study ({:.2} s of ngspice) is counted in both columns, because direct runs are held to the kit median too",
        measured.comparison.ngspice
    )?;
    writeln!(text, "ratio OTIS/direct: {:.3}", measured.ratio()?)?;
    writeln!(text, "ratio OTIS/direct of the leakage alone: {:.3}", measured.leakage_ratio()?)?;
    writeln!(text, "sweeps per table set: {:.3} s", unit.sweeps_per_set)?;
    writeln!(text, "capacitance per table set: {:.3} s", unit.capacitance_per_set)?;
    writeln!(text, "solve per state: {:.3} ms", 1e3 * unit.solve_per_state)?;
    writeln!(text, "reference per state: {:.3} s", unit.reference_per_state)?;
    writeln!(text, "break-even: {}", unit.break_even())?;
    for grid in [FIRST_RELEASE, NEXT_RELEASE] {
        let projection = unit.project(&grid);
        writeln!(
            text,
            "{} ({} table sets of {} states): OTIS {:.0} s, direct {:.0} s, ratio OTIS/direct {:.3}",
            grid.name,
            grid.table_sets,
            grid.states_per_set,
            projection.otis,
            projection.direct,
            projection.ratio()
        )?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    // 20 s of sweeps and 31 s of pin capacitance (30 s of it ngspice) over 2 table sets, 16 states
    // at 10 ms a solve and 0.51 s a direct run, and a kit comparison of 4.5 s (4 s of it ngspice)
    fn measured() -> Measurement {
        Measurement {
            table_sets: 2,
            states: 16,
            sweeps: PhaseCpu { ngspice: 18.0, otis: 2.0 },
            solve: PhaseCpu { ngspice: 0.0, otis: 0.16 },
            capacitance: PhaseCpu { ngspice: 30.0, otis: 1.0 },
            reference: PhaseCpu { ngspice: 8.16, otis: 0.5 },
            comparison: PhaseCpu { ngspice: 4.0, otis: 0.5 },
        }
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    #[test]
    fn unit_costs_by_hand() {
        let unit = measured().unit_costs().unwrap();
        assert!(close(unit.sweeps_per_set, 10.0));
        assert!(close(unit.capacitance_per_set, 15.5));
        assert!(close(unit.capacitance_ngspice_per_set, 15.0));
        assert!(close(unit.solve_per_state, 0.01));
        assert!(close(unit.reference_per_state, 0.51));
        assert!(close(unit.comparison_per_run, 4.5));
        assert!(close(unit.comparison_ngspice_per_run, 4.0));
    }

    #[test]
    fn ratio_by_hand() {
        // (20 + 0.16 + 31 + 4.5) / (8.16 + 30 + 4), the bench's own 0.5 s of the reference phase,
        // 1 s of the capacitance phase and 0.5 s of the comparison not charged to the direct runs
        assert!(close(measured().ratio().unwrap(), 55.66 / 42.16));
        assert!(close(measured().leakage_ratio().unwrap(), 20.16 / 8.16));
    }

    #[test]
    fn break_even_by_hand() {
        // (10 s + 15.5 s - 15 s) / (0.51 s - 0.01 s)
        match measured().unit_costs().unwrap().break_even() {
            BreakEven::States(states) => assert!(close(states, 21.0), "{states}"),
            BreakEven::Never => panic!("no break-even"),
        }
    }

    #[test]
    fn projections_by_hand() {
        let unit = measured().unit_costs().unwrap();
        let first = unit.project(&FIRST_RELEASE);
        assert!(close(first.otis, 6.0 * 25.5 + 516.0 * 0.01 + 4.5));
        assert!(close(first.direct, 516.0 * 0.51 + 6.0 * 15.0 + 4.0));
        assert!(close(first.ratio(), 162.66 / 357.16));
        let next = unit.project(&NEXT_RELEASE);
        assert!(close(next.otis, 54.0 * 25.5 + 4644.0 * 0.01 + 4.5));
        assert!(close(next.direct, 4644.0 * 0.51 + 54.0 * 15.0 + 4.0));
        assert!(close(next.ratio(), 1427.94 / 3182.44));
    }

    #[test]
    fn no_break_even_when_reference_costs_no_more_than_solve() {
        let mut equal = measured();
        equal.reference.ngspice = 0.16;
        assert_eq!(equal.unit_costs().unwrap().break_even(), BreakEven::Never);

        let mut cheaper = measured();
        cheaper.reference.ngspice = 0.08;
        let unit = cheaper.unit_costs().unwrap();
        assert_eq!(unit.break_even(), BreakEven::Never);
        assert!(unit.break_even().to_string().starts_with("none"));
        assert!(unit.project(&FIRST_RELEASE).ratio() > 1.0);
    }

    #[test]
    fn zero_or_missing_measurements_fail() {
        let cases: [fn(&mut Measurement); 11] = [
            |m| m.table_sets = 0,
            |m| m.states = 0,
            |m| m.sweeps.ngspice = 0.0,
            |m| m.solve.otis = 0.0,
            |m| m.capacitance.ngspice = 0.0,
            |m| m.capacitance.otis = f64::INFINITY,
            |m| m.reference.ngspice = 0.0,
            |m| m.sweeps.otis = f64::NAN,
            |m| m.reference.otis = -0.1,
            |m| m.comparison.ngspice = 0.0,
            |m| m.comparison.otis = f64::NAN,
        ];
        for spoil in cases {
            let mut spoilt = measured();
            spoil(&mut spoilt);
            assert!(spoilt.unit_costs().is_err(), "{spoilt:?}");
            assert!(spoilt.ratio().is_err(), "{spoilt:?}");
            assert!(report(&spoilt).is_err(), "{spoilt:?}");
        }
        assert!(Measurement::default().unit_costs().is_err());
    }

    #[test]
    fn report_names_every_figure() {
        let text = report(&measured()).unwrap();
        for figure in [
            "ratio OTIS/direct: 1.320",
            "the kit offset study (4.00 s of ngspice) is counted in both columns",
            "ratio OTIS/direct of the leakage alone: 2.471",
            "break-even: 21.0 states per table set",
            "first release (6 table sets of 86 states)",
            "next release (54 table sets of 86 states)",
        ] {
            assert!(text.contains(figure), "{figure} not in\n{text}");
        }
    }

    #[test]
    fn bench_folder_of_another_run_is_refused() {
        let folder = std::env::temp_dir().join(format!("otis_bench_refused_{}", std::process::id()));
        std::fs::create_dir_all(folder.join("lib")).unwrap();
        assert!(empty_folder(&folder).is_err());
        assert!(folder.join("lib").is_dir());

        std::fs::write(folder.join(MARKER), "").unwrap();
        empty_folder(&folder).unwrap();
        assert!(!folder.join("lib").exists());
        assert!(folder.join(MARKER).is_file());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
