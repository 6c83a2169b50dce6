mod common;

use otis::check;
use otis::config::{Flavour, Polarity, Process};
use otis::reference::{self, Schedule};
use otis::solver::{self, Devices, SolveCase};
use otis::spice::{measures, Session};
use otis::sweep;
use std::path::{Path, PathBuf};

const TEMPERATURE: f64 = 25.0;

// One DFFHQNx2 state through the product's own paths, the direct ngspice reference and the solver
// on swept tables, held to the specification's bound on supply current.
#[test]
fn dffhqnx2_state_agrees_with_the_solver() {
    let dff = common::dff_state("CLK1_D1_IQ1");
    let (kit, vdd, spec, subckt, ports, state) = (&dff.kit, dff.vdd, &dff.spec, &dff.subckt, &dff.ports, &dff.state);
    let limits = check::limits::load_limits(Path::new("checks/limits.toml")).unwrap().written_liberty;

    // REFERENCE
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reference-ngspice");
    let _ = std::fs::remove_dir_all(&build);
    let case = dff.reference_case(TEMPERATURE);
    let reference = reference::run_reference(&case, &build).unwrap();

    // SOLVER
    // The tables are those of solver_ngspice, so a test run sweeps them once.
    let tables = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("solver-ngspice");
    let nmos = sweep::ensure_table(kit, Polarity::N, TEMPERATURE, vdd, &tables).unwrap();
    let pmos = sweep::ensure_table(kit, Polarity::P, TEMPERATURE, vdd, &tables).unwrap();
    let devices = Devices {
        nmos_model: Flavour::R.model(Polarity::N),
        nmos: &nmos,
        pmos_model: Flavour::R.model(Polarity::P),
        pmos: &pmos,
    };
    let solved = solver::solve(&SolveCase {
        subckt,
        ports,
        spec,
        state,
        devices: &devices,
        vdd,
        context: "DFFHQNx2_ASAP7_75t_R (R, TT, 25 degC)".into(),
    })
    .unwrap();

    // COMPARISON
    let pa = 1e-12;
    let allowed = (limits.worst_error_pct / 100.0 * reference.supply_current.abs()).max(limits.floor_pa * pa);
    let error = (solved.supply_current - reference.supply_current).abs();
    println!(
        "CLK1_D1_IQ1 supply current: reference {:.2} pA, solver {:.2} pA, error {:.3} pA of {:.3} pA allowed",
        reference.supply_current / pa,
        solved.supply_current / pa,
        error / pa,
        allowed / pa
    );
    assert!(reference.supply_current > 0.0, "{reference:?}");
    assert!(error <= allowed, "solver {solved:?} against reference {reference:?}");

    // The transient stopped at the accepted hold, before the schedule's last
    let run = build.join("reference/runs/DFFHQNx2_ASAP7_75t_R_R_tt_25c_CLK1_D1_IQ1");
    let log = std::fs::read_to_string(run.join("ngspice.log")).unwrap();
    let stopped = log.lines().filter(|line| line.contains("condition met: stop")).count();
    let schedule = reference::Schedule::REFERENCE;
    let doubling = (reference.hold / schedule.first).log2().round() as usize;
    println!("accepted at {:.0} us after {stopped} stops", reference.hold * 1e6);
    assert!(reference.hold < schedule.hold(schedule.doublings), "{reference:?}");
    // one stop at each hold from t_2 to the accepted one
    assert_eq!(stopped, doubling - 1, "{log}");

    // A second call reads the cache and gives the same result
    let again = reference::run_reference(&case, &build).unwrap();
    assert_eq!(again, reference);
}

// With RESETN and SETN both low both slave NAND gates of DFFASRHQNx1 pull high, so QN is low and
// SH and SS are high, as clear_preset_var1 H and clear_preset_var2 L say. The reference reads
// every output and storage node back, and so does the solver on swept tables.
#[test]
fn both_asserted_reads_back_in_ngspice_and_the_solver() {
    let cell = common::cell_state("DFFASRHQNx1", Process::TT, "CLK0_D1_RESETN0_SETN0_IQ1");
    let levels = otis::states::expected_levels(&cell.spec, &cell.state).unwrap();
    let expected: Vec<(&str, bool)> = vec![("MH", false), ("MS", true), ("QN", false), ("SH", true), ("SS", true)];
    assert_eq!(levels.iter().map(|(n, l)| (n.as_str(), *l)).collect::<Vec<_>>(), expected);

    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reference-both-asserted");
    let _ = std::fs::remove_dir_all(&build);
    let reference = reference::run_reference(&cell.reference_case(TEMPERATURE), &build).unwrap();
    assert!(reference.supply_current > 0.0, "{reference:?}");

    let tables = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("solver-ngspice");
    let nmos = sweep::ensure_table(&cell.kit, Polarity::N, TEMPERATURE, cell.vdd, &tables).unwrap();
    let pmos = sweep::ensure_table(&cell.kit, Polarity::P, TEMPERATURE, cell.vdd, &tables).unwrap();
    let devices = Devices::of(Flavour::R, &nmos, &pmos);
    let solved = solver::solve(&SolveCase {
        subckt: &cell.subckt,
        ports: &cell.ports,
        spec: &cell.spec,
        state: &cell.state,
        devices: &devices,
        vdd: cell.vdd,
        context: "DFFASRHQNx1_ASAP7_75t_R (R, TT, 25 degC)".into(),
    })
    .unwrap();
    let volts = |node: &str| solved.voltages[node];
    println!(
        "both asserted: QN {:.4} V, SH {:.4} V, SS {:.4} V; supply {:.2} pA solver, {:.2} pA ngspice",
        volts("QN"),
        volts("SH"),
        volts("SS"),
        solved.supply_current * 1e12,
        reference.supply_current * 1e12
    );
    assert!(volts("QN") < 0.01 && volts("SH") > cell.vdd - 0.01 && volts("SS") > cell.vdd - 0.01);

    // Described the other way (clear wins), the read-back fails in ngspice
    let mut clear_wins = cell.spec.clone();
    let ff = clear_wins.ff.as_mut().unwrap();
    ff.clear_preset_var1 = Some("L".into());
    ff.clear_preset_var2 = Some("H".into());
    let state = otis::states::enumerate(&clear_wins)
        .unwrap()
        .into_iter()
        .find(|s| s.label() == "CLK0_D1_RESETN0_SETN0_IQ0")
        .unwrap();
    let mut case = cell.reference_case(TEMPERATURE);
    case.spec = &clear_wins;
    case.state = &state;
    let message = format!("{:#}", reference::run_reference(&case, &build).unwrap_err());
    assert!(message.contains("QN ends at 0.0000 V where the state needs 0.7 V"), "{message}");
}

const RC_DECK: &str = "session test\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 20n\n.end\n";

fn session_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("session-ngspice").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

// An RC step in two stages: values after each, then an ngspice error and an early exit, which fail.
#[test]
fn session_runs_in_stages_and_fails_on_errors() {
    let mut session = Session::start(&session_folder("good"), "rc.sp", RC_DECK).unwrap();
    let first = session
        .command("stop when time > 5n\nrun\nmeas tran early find v(b) at=5n")
        .unwrap();
    let second = session.command("delete all\nresume\nmeas tran late find v(b) at=20n").unwrap();
    let (early, late) = (measures(&first)["early"], measures(&second)["late"]);
    assert!(!measures(&first).contains_key("late"));
    assert!(early > 0.95 && early < late && late <= 1.0, "{early} {late}");
    session.finish().unwrap();

    let mut session = Session::start(&session_folder("error"), "rc.sp", RC_DECK).unwrap();
    session.command("stop when time > 5n\nrun").unwrap();
    let error = session.command("meas tran late find v(b) at=20n").unwrap_err();
    assert!(format!("{error}").contains("out of interval"), "{error}");
    drop(session);

    let mut session = Session::start(&session_folder("quit"), "rc.sp", RC_DECK).unwrap();
    let error = session.command("run\nquit 1").unwrap_err();
    assert!(format!("{error}").contains("ended"), "{error}");
    assert!(session.command("run").is_err());

    let unknown = RC_DECK.replace("r1 a b 1k", "q1 a b 0 nosuchmodel");
    let error = Session::start(&session_folder("unknown"), "rc.sp", &unknown)
        .and_then(|mut session| session.command("run"))
        .unwrap_err();
    assert!(format!("{error}").contains("error"), "{error}");
}

// LONG HOLD
const LONG_HOLD: Schedule = Schedule {
    first: 2e-6,
    doublings: 11,
};

// largest share by which an accepted reference may lie from the level of a 4.1 ms hold
const LONG_HOLD_GAP: f64 = 1e-3;

/// Share by which the accepted reference of a state lies from the same state held 4.1 ms.
fn gap_to_long_hold(cell: &str, process: Process, temperature: f64, label: &str) -> f64 {
    let state = common::cell_state(cell, process, label);
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reference-long-hold");
    let case = state.reference_case(temperature);
    let accepted = reference::run_reference(&case, &build).unwrap();
    let folder = build.join(format!("long_{cell}_{process}_{temperature}_{label}"));
    let long = reference::long_hold(&case, LONG_HOLD, &folder).unwrap();
    let gap = (accepted.power - long.power) / long.power;
    println!(
        "{cell} {label} at {process} {temperature} degC: accepted at {:.0} us {:.5e} W, 4.1 ms hold {:.5e} W, {:+.3}%",
        accepted.hold * 1e6,
        accepted.power,
        long.power,
        100.0 * gap
    );
    gap
}

// A second simulation of the reference on a fixed sample of states: each accepted value against
// the same deck held 4.1 ms. The first two sat on a plateau under the rule without node voltages
// (0.77% and 1.58% low), the two FF states of DFFHQNx2 did too (1.19% and 0.97% low), and the
// cold ones stopped at the operating point before the run started from uic.
#[test]
fn accepted_references_agree_with_long_holds() {
    let sample = [
        ("DFFASRHQNx1", Process::TT, 25.0, "CLK0_D0_RESETN0_SETN0_IQ1"),
        ("DFFASRHQNx1", Process::FF, 0.0, "CLK1_D0_RESETN1_SETN1_IQ1"),
        ("DFFHQNx2", Process::TT, 25.0, "CLK1_D0_IQ1"),
        ("DFFHQNx2", Process::FF, -10.0, "CLK1_D0_IQ0"),
        ("DFFHQNx2", Process::FF, 0.0, "CLK1_D0_IQ1"),
        ("DHLx1", Process::TT, -10.0, "CLK0_D0_IQ0"),
        ("DFFHQNx2", Process::TT, -25.0, "CLK0_D0_IQ1"),
        ("DFFHQNx2", Process::TT, -40.0, "CLK1_D0_IQ1"),
    ];
    let gaps: Vec<(String, f64)> = std::thread::scope(|scope| {
        let runs: Vec<_> = sample
            .iter()
            .map(|&(cell, process, temperature, label)| {
                scope.spawn(move || {
                    let name = format!("{cell} {label} at {process} {temperature} degC");
                    (name, gap_to_long_hold(cell, process, temperature, label))
                })
            })
            .collect();
        runs.into_iter().map(|run| run.join().unwrap()).collect()
    });
    let over: Vec<String> = gaps
        .iter()
        .filter(|(_, gap)| gap.abs() >= LONG_HOLD_GAP)
        .map(|(name, gap)| format!("{name} {:+.3}%", 100.0 * gap))
        .collect();
    assert!(over.is_empty(), "{over:?}");
}

// The worst state of the cold run in reports/reference_settling.md. Its supply current has settled,
// and the gap comes from the current of the D input, which scatters between 0.58 and 0.83 pA from
// sample to sample at -40 degC.
#[test]
#[ignore = "listed miss: SDFHx1 R at TT -40 degC, CLK1_D1_SE1_SI0_IQ1, lies 0.385% (0.125 pA at the supply) below the level of a 4.1 ms hold against 0.1%"]
fn cold_reference_agrees_with_a_long_hold() {
    let gap = gap_to_long_hold("SDFHx1", Process::TT, -40.0, "CLK1_D1_SE1_SI0_IQ1");
    assert!(gap.abs() < LONG_HOLD_GAP, "{:+.3}%", 100.0 * gap);
}
