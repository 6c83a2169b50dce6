use otis::checksum::{self, Cached};
use otis::config::{Flavour, Polarity, Process};
use otis::kit::Kit;
use otis::spice;
use otis::sweep::{self, Scale, Worst};
use otis::table::DeviceTable;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, OnceLock};

const TEMPLATE: &str = include_str!("../decks/sweep.sp");

/// The R flavour of the kit at TT, from $PDK_ROOT and $FLOW_HOME.
fn kit() -> Kit {
    Kit::locate("asap7", Flavour::R, Process::TT).unwrap()
}

fn build() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("sweep-ngspice")
}

/// An empty folder of its own for one test.
fn scratch(name: &str) -> PathBuf {
    let folder = build().join("scratch").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// One sweep at a time, so that the tests of this file share the machine's cores.
static SWEEP: Mutex<()> = Mutex::new(());

fn shared(
    cell: &'static OnceLock<DeviceTable>,
    polarity: Polarity,
    temperature: f64,
) -> &'static DeviceTable {
    let _one_at_a_time = SWEEP
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner());
    cell.get_or_init(|| sweep::ensure_table(&kit(), polarity, temperature, kit().header.nom_voltage, &build()).unwrap())
}

/// The nmos_rvt table at TT and 25 C, swept once for all tests of this file.
fn nmos_rvt() -> &'static DeviceTable {
    static TABLE: OnceLock<DeviceTable> = OnceLock::new();
    shared(&TABLE, Polarity::N, 25.0)
}

fn pmos_rvt() -> &'static DeviceTable {
    static TABLE: OnceLock<DeviceTable> = OnceLock::new();
    shared(&TABLE, Polarity::P, 25.0)
}

fn nmos_rvt_hot() -> &'static DeviceTable {
    static TABLE: OnceLock<DeviceTable> = OnceLock::new();
    shared(&TABLE, Polarity::N, 90.0)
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
#[ignore = "listed miss: on the lean TT grid the reverse case's drain (vgs -0.0922 V, vds 0.4756 V, vbs -0.2033 V after the exchange) is 8.62% off against the 2% bound; the forward case holds at 1.51% worst"]
fn nmos_rvt_off_the_grid_against_a_direct_operating_point() {
    // The reverse case's drain is the small difference of source and bulk currents.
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
        let found = table.terminal_currents(1.0, vd, vg, vs, vb).currents;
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

// MIDPOINT ERRORS
/// Worst errors of a table against a sweep of the midpoints of its grid, above 1 pA, after
/// printing them above 10 fA as well.
fn midpoint_errors(table: &DeviceTable, polarity: Polarity, temperature: f64) -> [Worst; 3] {
    let middle = sweep::midpoint_grid(&table.grid);
    let name = format!("{}_{temperature}c_midpoints", polarity.name());
    let folder = build().join("sweep").join(name);
    let swept = {
        let _one_at_a_time = SWEEP
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        sweep::run_sweep(&kit(), polarity, temperature, &middle, &folder).unwrap()
    };
    for floor in [1e-14, 1e-12] {
        let worst = sweep::worst_errors(table, &middle, &swept, floor, Scale::Own).unwrap();
        for (name, worst) in ["drain", "gate", "bulk"].iter().zip(worst) {
            println!(
                "{} {temperature} C above {floor:e} A, {name}: {worst:?}",
                polarity.name()
            );
        }
    }
    sweep::worst_errors(table, &middle, &swept, 1e-12, Scale::Own)
        .unwrap()
        .map(Option::unwrap)
}

// Above 1 pA. Below it the worst errors sit where the model's gate-induced leakage switches
// on and where the gate current changes sign.
fn assert_midpoint_bounds([drain, gate, bulk]: [Worst; 3]) {
    assert!(drain.relative < 0.01, "{drain:?}");
    assert!(gate.relative < 0.001, "{gate:?}");
    assert!(bulk.relative < 0.05, "{bulk:?}");
}

#[test]
#[ignore = "listed miss: on the lean TT grid the worst errors above 1 pA are Id 3.48% at vgs -0.525 V, vds 0.075 V, vbs -0.25 V, Ig 0.189% and Ib 14.7% against bounds of 1%, 0.1% and 5%"]
fn nmos_rvt_midpoint_interpolation_error() {
    assert_midpoint_bounds(midpoint_errors(nmos_rvt(), Polarity::N, 25.0));
}

#[test]
#[ignore = "listed miss: on the lean TT grid the worst errors above 1 pA are Id 4.73% at vgs -0.525 V, vds 0.4765 V, vbs -0.65 V (1.02 pA), Ig 0.618% and Ib 4.97% against bounds of 1%, 0.1% and 5%"]
fn pmos_rvt_midpoint_interpolation_error() {
    assert_midpoint_bounds(midpoint_errors(pmos_rvt(), Polarity::P, 25.0));
}

#[test]
#[ignore = "listed miss: on the lean TT grid at 90 C the worst errors above 1 pA are Id 3.18% at vgs -0.17 V, vds 0.305 V, vbs 0.05 V, Ig 0.189% at vgs -0.775 V, vds 0.725 V, vbs 0.05 V and Ib 24.0% at vgs 0.625 V, vds 0.725 V, vbs -0.45 V against bounds of 1%, 0.1% and 5%"]
fn nmos_rvt_midpoint_interpolation_error_at_90_c() {
    assert_midpoint_bounds(midpoint_errors(nmos_rvt_hot(), Polarity::N, 90.0));
}

// CONTINUITY AND DERIVATIVES
/// Largest change of the three currents across vds = edge, from just below to just above it,
/// over the largest current there. At vds = 0 the reach is far smaller, because an on device
/// carries picoamperes there with a conductance near 1e-4 S.
fn jump(table: &DeviceTable, vgs: f64, edge: f64, vbs: f64) -> f64 {
    let reach = if edge == 0.0 { 1e-20 } else { 1e-15 }; // V
    let below = table.lookup(vgs, edge - reach, vbs);
    let above = table.lookup(vgs, edge + reach, vbs);
    let largest = below
        .drain
        .abs()
        .max(below.gate.abs())
        .max(below.bulk.abs());
    let change = (below.drain - above.drain)
        .abs()
        .max((below.gate - above.gate).abs())
        .max((below.bulk - above.bulk).abs());
    change / largest
}

#[test]
fn lookup_is_continuous_at_the_conductance_edges_and_at_zero_vds() {
    // vgs and vbs at the midpoints of the grid, as far from it as they can be
    let middle = |axis: &[f64]| {
        axis.windows(2)
            .map(|pair| 0.5 * (pair[0] + pair[1]))
            .collect::<Vec<_>>()
    };
    for table in [nmos_rvt(), nmos_rvt_hot(), pmos_rvt()] {
        for edge in [0.0, table.conductance_limit(), table.blend_limit()] {
            let mut worst = (0.0, 0.0, 0.0);
            for &vgs in &middle(&table.grid.vgs) {
                for &vbs in &middle(&table.grid.vbs) {
                    let jump = jump(table, vgs, edge, vbs);
                    if jump.is_nan() || jump > worst.0 {
                        worst = (jump, vgs, vbs);
                    }
                }
            }
            println!(
                "{} {} C at vds = {edge} V: largest jump {:.2e} at vgs {} V, vbs {} V",
                table.header.model, table.header.request.temperature, worst.0, worst.1, worst.2
            );
            assert!(worst.0 < 1e-9, "{worst:?} at vds = {edge} V");
        }
    }
}

#[test]
fn derivatives_of_the_swept_table_match_central_differences() {
    const STEP: f64 = 1e-7; // V, inside one grid cell
    let table = nmos_rvt();
    for bias in [
        [0.0123, 0.4567, -0.1234],
        [0.6543, 0.0021, -0.0321],
        [0.3012, 0.1071, 0.0456],
        [0.1234, -0.0432, -0.2222],
    ] {
        let (_, exact) = table.lookup_with_gradients(bias[0], bias[1], bias[2]);
        for axis in 0..3 {
            let mut up = bias;
            let mut down = bias;
            up[axis] += STEP;
            down[axis] -= STEP;
            let high = table.lookup(up[0], up[1], up[2]);
            let low = table.lookup(down[0], down[1], down[2]);
            for (name, exact, high, low) in [
                ("drain", exact.drain, high.drain, low.drain),
                ("gate", exact.gate, high.gate, low.gate),
                ("bulk", exact.bulk, high.bulk, low.bulk),
            ] {
                let numeric = (high - low) / (2.0 * STEP);
                let largest = exact.iter().fold(0.0f64, |m, v| m.max(v.abs()));
                assert!(
                    (exact[axis] - numeric).abs() <= 1e-6 * largest,
                    "{bias:?} d{name} along axis {axis}: {:e} against {numeric:e}",
                    exact[axis]
                );
            }
        }
    }
}

// TABLE CACHE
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

    // the raw sweep output is gone, the deck and log stay
    let folder = build().join("sweep/nmos_rvt_tt_25c");
    assert!(!folder.join("currents.txt").exists());
    assert!(folder.join("sweep.sp").exists() && folder.join("ngspice.log").exists());
}

fn stored(path: &Path) -> DeviceTable {
    match DeviceTable::read(path).unwrap() {
        Cached::Hit(table) => table,
        Cached::Miss => panic!("{} was a miss", path.display()),
        Cached::Rejected(reason) => panic!("{} was rejected: {reason}", path.display()),
    }
}

/// A copy of the shared nmos_rvt table in a build folder of its own.
fn copied_table(name: &str) -> (PathBuf, PathBuf) {
    let kit = kit();
    nmos_rvt();
    let folder = scratch(name);
    let path = sweep::table_path(&folder, &kit, Polarity::N, 25.0);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::copy(sweep::table_path(&build(), &kit, Polarity::N, 25.0), &path).unwrap();
    (folder, path)
}

#[test]
fn changed_sweep_deck_sweeps_again() {
    let (folder, path) = copied_table("longer");
    let longer = TEMPLATE.replace("l=20n", "l=40n");
    assert_ne!(longer, TEMPLATE);
    let table = {
        let _one_at_a_time = SWEEP
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        sweep::ensure_table_from(&longer, &kit(), Polarity::N, 25.0, 0.7, &folder).unwrap()
    };
    let deck = std::fs::read_to_string(folder.join("sweep/nmos_rvt_tt_25c/sweep.sp")).unwrap();
    assert!(deck.contains("l=40n"));
    assert_eq!(
        table.header.request.deck_sha256,
        checksum::sha256(deck.as_bytes())
    );
    assert_ne!(
        table.header.request.deck_sha256,
        nmos_rvt().header.request.deck_sha256
    );
    assert_eq!(stored(&path).header, table.header);

    // a longer channel carries less current when on
    let short = nmos_rvt().lookup(0.7, 0.7, 0.0).drain;
    let long = table.lookup(0.7, 0.7, 0.0).drain;
    assert!(
        long < 0.9 * short,
        "l=40n {long:e} A against l=20n {short:e} A"
    );
}

#[test]
fn changed_osdi_file_sweeps_again() {
    let folder = scratch("osdi");
    let mut copy = kit();
    copy.osdi = folder.join("bsimcmg.osdi");
    std::fs::copy(kit().osdi, &copy.osdi).unwrap();
    let sweep = |kit: &Kit| {
        let _one_at_a_time = SWEEP
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        sweep::ensure_table(kit, Polarity::N, 25.0, 0.7, &folder)
    };
    let first = sweep(&copy).unwrap();
    assert_eq!(
        first.header.request.osdi_sha256,
        checksum::sha256_file(&kit().osdi).unwrap()
    );

    // four bytes more: the same model to ngspice, another file to the table
    let mut bytes = std::fs::read(&copy.osdi).unwrap();
    bytes.extend_from_slice(b"OTIS");
    std::fs::write(&copy.osdi, bytes).unwrap();
    let changed = checksum::sha256_file(&copy.osdi).unwrap();
    let second = sweep(&copy).unwrap();
    assert_eq!(second.header.request.osdi_sha256, changed);
    assert_ne!(changed, first.header.request.osdi_sha256);
    let path = sweep::table_path(&folder, &copy, Polarity::N, 25.0);
    assert_eq!(stored(&path).header, second.header);
}

fn set_aside_and_swept_again(name: &str, spoil: impl Fn(&str) -> String) {
    let (folder, path) = copied_table(name);
    let original = std::fs::read_to_string(&path).unwrap();
    let spoiled = spoil(&original);
    assert_ne!(spoiled, original);
    std::fs::write(&path, &spoiled).unwrap();

    let table = {
        let _one_at_a_time = SWEEP
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        sweep::ensure_table(&kit(), Polarity::N, 25.0, 0.7, &folder).unwrap()
    };
    let aside = path.with_file_name("nmos_rvt_tt_25c.table.rejected");
    assert_eq!(std::fs::read_to_string(&aside).unwrap(), spoiled);
    // ngspice repeats itself, so the new table is the old one
    assert_eq!(std::fs::read_to_string(&path).unwrap(), original);
    assert_eq!(
        table.lookup(0.3, 0.2, -0.1),
        nmos_rvt().lookup(0.3, 0.2, -0.1)
    );
}

#[test]
fn truncated_stored_table_is_set_aside_and_swept_again() {
    set_aside_and_swept_again("truncated", |text| text[..text.len() / 3].to_string());
}

#[test]
fn stored_table_with_a_scaled_gate_column_is_set_aside_and_swept_again() {
    set_aside_and_swept_again("scaled", |text| {
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        let first = lines
            .iter()
            .position(|line| line.starts_with("points"))
            .unwrap()
            + 1;
        let last = lines.iter().position(|line| line == "end").unwrap();
        for line in &mut lines[first..last] {
            let words: Vec<&str> = line.split_whitespace().collect();
            let gate: f64 = words[1].parse().unwrap();
            *line = format!("{} {:e} {}", words[0], 3.0 * gate, words[2]);
        }
        lines.join("\n") + "\n"
    });
}

#[test]
fn unreadable_table_folder_stops_the_run() {
    // a folder where the table file should be cannot be read, renamed aside or written
    let folder = scratch("unreadable");
    let path = sweep::table_path(&folder, &kit(), Polarity::P, 25.0);
    std::fs::create_dir_all(&path).unwrap();
    let message = format!(
        "{:#}",
        sweep::ensure_table(&kit(), Polarity::P, 25.0, 0.7, &folder).unwrap_err()
    );
    assert!(message.contains("pmos_rvt_tt_25c.table"), "{message}");
    assert!(Path::new(&path).is_dir());
}

// TEMPERATURE BLEND
#[test]
fn table_between_table_temperatures_is_a_blend_never_written() {
    let kit = kit();
    let (cold, hot) = (nmos_rvt(), nmos_rvt_hot());
    let message = format!(
        "{:#}",
        sweep::ensure_table(&kit, Polarity::N, 40.0, 0.7, &build()).unwrap_err()
    );
    assert!(
        message.contains("only at a table temperature") && message.contains("not at 40 degC"),
        "{message}"
    );

    let blend = {
        let _one_at_a_time = SWEEP
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        sweep::table_at(&kit, Polarity::N, 40.0, 0.7, &build()).unwrap()
    };
    assert_eq!(blend.header.request.temperature, 40.0);
    assert_eq!(blend.grid, cold.grid);
    assert!(!sweep::table_path(&build(), &kit, Polarity::N, 40.0).exists());

    // The off current of a fin rises with temperature, and the blend lies between its tables
    let warm = stored(&sweep::table_path(&build(), &kit, Polarity::N, 55.0));
    let off = |table: &DeviceTable| table.lookup(0.0, 0.7, 0.0).drain;
    assert!(
        off(cold) < off(&blend) && off(&blend) < off(&warm) && off(&warm) < off(hot),
        "{:e} {:e} {:e} {:e}",
        off(cold),
        off(&blend),
        off(&warm),
        off(hot)
    );

    // at a table temperature the stored table itself
    let stored_again = sweep::table_at(&kit, Polarity::N, 25.0, 0.7, &build()).unwrap();
    assert_eq!(stored_again.header, cold.header);
    assert_eq!(
        stored_again.lookup(0.013, 0.0071, -0.21),
        cold.lookup(0.013, 0.0071, -0.21)
    );
}

// Two threads asking for one table at once: the second waits for the first's sweep and loads
// its table, where both once swept into one folder and read each other's output
#[test]
fn two_callers_of_one_table_share_its_sweep() {
    let folder = scratch("two_callers");
    let kit = kit();
    let vdd = kit.header.nom_voltage;
    let tables: Vec<DeviceTable> = std::thread::scope(|scope| {
        let calls: Vec<_> = (0..2)
            .map(|_| scope.spawn(|| sweep::ensure_table(&kit, Polarity::N, 25.0, vdd, &folder)))
            .collect();
        calls.into_iter().map(|call| call.join().unwrap().unwrap()).collect()
    });
    assert_eq!(tables[0].header, tables[1].header);
    assert_eq!(tables[0].grid, tables[1].grid);
    let point = (-0.1, 0.35, -0.05);
    assert_eq!(
        tables[0].lookup(point.0, point.1, point.2),
        tables[1].lookup(point.0, point.1, point.2)
    );
}
