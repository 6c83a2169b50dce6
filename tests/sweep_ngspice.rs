use otis::config::{Flavour, Polarity, Process};
use otis::kit::Kit;
use otis::spice;
use otis::sweep::{self, Scale};
use otis::table::DeviceTable;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::{Mutex, OnceLock};

/// The R flavour of the kit at TT, from $PDK_ROOT and $FLOW_HOME.
fn kit() -> Kit {
    Kit::locate("asap7", Flavour::R, Process::TT).unwrap()
}

fn build() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("sweep-ngspice")
}

/// The nmos_rvt table at TT and 25 C, swept once for all tests of this file.
fn nmos_rvt() -> &'static DeviceTable {
    static TABLE: OnceLock<DeviceTable> = OnceLock::new();
    static SWEEP: Mutex<()> = Mutex::new(());
    let _one_at_a_time = SWEEP.lock().unwrap();
    TABLE.get_or_init(|| sweep::ensure_table(&kit(), Polarity::N, 25.0, 0.7, &build()).unwrap())
}

/// Currents into drain, gate, source and bulk of one fin from a direct ngspice operating point.
fn direct(
    kit: &Kit,
    model: &str,
    temperature: f64,
    [vd, vg, vs, vb]: [f64; 4],
    run: &str,
) -> [f64; 4] {
    let template = std::fs::read_to_string(concat!(
        env!("CARGO_MANIFEST_DIR"),
        "/tests/cases/fin_op.sp"
    ))
    .unwrap();
    let values = BTreeMap::from([
        ("CARD", kit.card.display().to_string()),
        ("OSDI", kit.osdi.display().to_string()),
        ("MODEL", model.to_string()),
        ("TEMP", temperature.to_string()),
        ("VGD", (vg - vd).to_string()),
        ("VSD", (vs - vd).to_string()),
        ("VBD", (vb - vd).to_string()),
    ]);
    let deck = spice::fill_template(&template, &values).unwrap();
    let result = spice::run_deck(&build().join("direct").join(run), "fin_op.sp", &deck).unwrap();
    let measured = spice::measures(&result.output);
    let read = |name: &str| {
        *measured
            .get(name)
            .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{}", result.output))
    };
    let (drain, gate, bulk) = (read("drain"), read("gate"), read("bulk"));
    [drain, gate, -(drain + gate + bulk), bulk]
}

#[test]
fn nmos_rvt_off_the_grid_against_a_direct_operating_point() {
    // Worst errors of this table against its midpoint sweep are 1% for Id and 4% for Ib above
    // 1 pA; the reverse case's drain is the small difference of source and bulk currents.
    const BOUND: f64 = 0.02;
    let kit = kit();
    let table = nmos_rvt();
    let cases = [
        ("forward", [0.4567, 0.0123, 0.0, -0.1234]),
        ("reverse", [0.2033, 0.1111, 0.6789, 0.0]),
    ];
    for (run, nodes) in cases {
        let [vd, vg, vs, vb] = nodes;
        assert!(table.outside_grid(vg - vs, vd - vs, vb - vs).is_none());
        let found = table.terminal_currents(1.0, vd, vg, vs, vb);
        let expected = direct(&kit, "nmos_rvt", 25.0, nodes, run);
        for (terminal, (f, e)) in ["drain", "gate", "source", "bulk"]
            .iter()
            .zip(found.iter().zip(expected))
        {
            let relative = ((f - e) / e).abs();
            println!("{run} {terminal}: table {f:e} ngspice {e:e} relative {relative:.2e}");
            assert!(
                relative < BOUND,
                "{run} {terminal}: table {f:e} ngspice {e:e}"
            );
        }
    }
}

#[test]
fn nmos_rvt_midpoint_interpolation_error() {
    let kit = kit();
    let table = nmos_rvt();
    let middle = sweep::midpoint_grid(&table.grid);
    let folder = build().join("sweep/nmos_rvt_tt_25c_midpoints");
    let swept = sweep::run_sweep(&kit, Polarity::N, 25.0, &middle, &folder).unwrap();
    for floor in [1e-14, 1e-12] {
        for (name, worst) in ["drain", "gate", "bulk"].iter().zip(sweep::worst_errors(
            table,
            &middle,
            &swept,
            floor,
            Scale::Own,
        )) {
            println!("above {floor:e} A, {name}: {worst:?}");
        }
    }

    // Above 1 pA. Below it the worst errors sit where the model's gate-induced leakage switches
    // on and where the gate current changes sign.
    let [drain, gate, bulk] =
        sweep::worst_errors(table, &middle, &swept, 1e-12, Scale::Own).map(Option::unwrap);
    assert!(drain.relative < 0.01, "{drain:?}");
    assert!(gate.relative < 0.001, "{gate:?}");
    assert!(bulk.relative < 0.05, "{bulk:?}");
}

#[test]
fn stored_table_is_loaded_not_swept_again() {
    let kit = kit();
    let table = nmos_rvt();
    let path = sweep::table_path(&build(), &kit, Polarity::N, 25.0);
    let written = std::fs::metadata(&path).unwrap().modified().unwrap();
    let again = sweep::ensure_table(&kit, Polarity::N, 25.0, 0.7, &build()).unwrap();
    assert_eq!(
        std::fs::metadata(&path).unwrap().modified().unwrap(),
        written
    );
    assert_eq!(again.grid, table.grid);
    assert_eq!(again.lookup(0.0, 0.7, 0.0), table.lookup(0.0, 0.7, 0.0));
}

#[test]
fn garbled_stored_table_stops_the_run() {
    let kit = kit();
    let scratch = build().join("garbled");
    let path = sweep::table_path(&scratch, &kit, Polarity::P, 25.0);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(
        &path,
        "otis device table 1\npolarity pmos\nflavour R\nprocess T T\n",
    )
    .unwrap();
    let message = format!(
        "{:#}",
        sweep::ensure_table(&kit, Polarity::P, 25.0, 0.7, &scratch).unwrap_err()
    );
    assert!(
        message.contains("pmos_rvt_tt_25c.table") && message.contains("line 4"),
        "{message}"
    );
}
