mod common;

use otis::check;
use otis::config::{Flavour, Polarity};
use otis::reference;
use otis::solver::{self, Devices, SolveCase};
use otis::sweep;
use std::path::{Path, PathBuf};

const TEMPERATURE: f64 = 25.0;

// One DFFHQNx2 state through the product's own paths, the direct ngspice reference and the solver
// on swept tables, held to the specification's bound on supply current.
#[test]
fn dffhqnx2_state_agrees_with_the_solver() {
    let dff = common::dff_state("CLK1_D1_IQ1");
    let (kit, vdd, spec, subckt, ports, state) = (&dff.kit, dff.vdd, &dff.spec, &dff.subckt, &dff.ports, &dff.state);
    let limits = check::load_limits(Path::new("checks/limits.toml")).unwrap().written_liberty;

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

    // A second call reads the cache and gives the same result
    let again = reference::run_reference(&case, &build).unwrap();
    assert_eq!(again, reference);
}
