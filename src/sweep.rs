use crate::config::{Polarity, Process};
use crate::kit::Kit;
use crate::checksum::{self, Cached};
use crate::conditions::{self, is_table_temperature, table_temperature_list, TABLE_TEMPERATURES};
use crate::spice;
use crate::table::{self, Currents, DeviceTable, Grid, TableHeader, TableRequest};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

const TEMPLATE: &str = include_str!("../decks/sweep.sp");
const OUTPUT: &str = "currents.txt";

/// Reach of the grid beyond the supply on every side, V.
const MARGIN: f64 = 0.1;

/// Most points of a TT grid, a fifth of the first grid (146 x 50 x 19).
pub const TT_POINT_LIMIT: usize = 27_740;

/// Largest steps of one card's grid, V.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Spacing {
    vgs: f64,       // within FINE_VGS
    vgs_outer: f64, // from FINE_VGS to the supply
    vds: f64, // from 0.15 V to VDD
    vbs: f64, // from -VDD - MARGIN to MARGIN
}

/// Steps of each card, chosen from the measured errors in the surrogate grid report. FF takes a
/// finer vds step because its midpoint errors between the rails were the largest of the three.
fn spacing(process: Process) -> Spacing {
    match process {
        Process::TT | Process::SS => Spacing {
            vgs: 0.02,
            vgs_outer: 0.05,
            vds: 0.035,
            vbs: 0.1,
        },
        Process::FF => Spacing {
            vgs: 0.02,
            vgs_outer: 0.05,
            vds: 0.025,
            vbs: 0.1,
        },
    }
}

/// The fine vgs band, V: from the off devices' stack nodes up through the turn-on of every
/// flavour, where log I bends most.
const FINE_VGS: (f64, f64) = (-0.3, 0.5);

/// Largest step in the margin beyond the supply, V. Settled states stay within the supply, and
/// the margin only catches Newton steps.
const MARGIN_STEP: f64 = 0.05;

/// The bias grid of a card at its supply, in the device's own sense.
///
/// Settled states sit on the rails, so 0 and the supply are grid points on every axis. A rail
/// that fell between grid points put the off current of DFFHQNx2 at FF 1.8% high.
pub fn grid(process: Process, vdd: f64) -> Grid {
    let step = spacing(process);
    let edge = vdd + MARGIN;

    // VGS: both rails and 0, fine where the devices turn on and stack nodes sit
    let vgs = segments(&[
        (-edge, -vdd, MARGIN_STEP),
        (-vdd, FINE_VGS.0, step.vgs_outer),
        (FINE_VGS.0, FINE_VGS.1, step.vgs),
        (FINE_VGS.1, vdd, step.vgs_outer),
        (vdd, edge, MARGIN_STEP),
    ]);

    // VDS: fine near 0 where stack nodes sit, then the conductance limits, then to the supply
    let mut vds = vec![0.0, 0.001, 0.002, 0.004, 0.007, 0.01, 0.015, 0.02, 0.03, 0.05, 0.07];
    for temperature in TABLE_TEMPERATURES {
        vds.push(conductance_point(temperature));
    }
    vds.extend(segments(&[(0.15, vdd, step.vds), (vdd, edge, MARGIN_STEP)]));
    vds.sort_by(f64::total_cmp);
    vds.dedup_by(|a, b| (*a - *b).abs() < 1e-9);

    // VBS: to the supply below the source, and the margin above it
    let vbs = segments(&[
        (-edge, -vdd, step.vbs),
        (-vdd, 0.0, step.vbs),
        (0.0, MARGIN, step.vbs),
    ]);

    Grid { vgs, vds, vbs }
}

/// Fails when a TT grid holds more than a fifth of the first grid's points. The other cards have
/// no limit of their own.
pub fn check_point_count(process: Process, grid: &Grid) -> Result<()> {
    if process == Process::TT && grid.points() > TT_POINT_LIMIT {
        bail!(
            "the TT grid holds {} points, over the limit of {TT_POINT_LIMIT}",
            grid.points()
        );
    }
    Ok(())
}

/// The vds point at or just below four thermal voltages, to 1 mV.
fn conductance_point(temperature: f64) -> f64 {
    (4.0 * crate::table::thermal_voltage(temperature) * 1000.0).floor() / 1000.0
}

/// Points from each (start, end, largest step) segment, split into equal steps, rounded to 1 mV.
/// A point with more digits was once printed by the sweep 1 uV off the value in its deck, which
/// fails the read-back of the grid.
fn segments(parts: &[(f64, f64, f64)]) -> Vec<f64> {
    let mut points: Vec<f64> = Vec::new();
    for &(start, end, step) in parts {
        if end <= start {
            continue;
        }
        let count = ((end - start) / step - 1e-9).ceil().max(1.0) as usize;
        for i in 0..=count {
            // adding 0 turns -0 into 0
            let value = ((start + (end - start) * i as f64 / count as f64) * 1e3).round() / 1e3 + 0.0;
            if points.last().is_none_or(|&last| value > last + 1e-9) {
                points.push(value);
            }
        }
    }
    points
}

fn table_name(kit: &Kit, polarity: Polarity, temperature: f64) -> String {
    let name = format!(
        "{}_{}_{}c",
        kit.flavour.model(polarity),
        kit.process.lower(),
        conditions::temperature_tag(temperature)
    );
    match &kit.card_variant {
        Some(variant) => format!("{name}_{variant}"),
        None => name,
    }
}

pub fn table_path(build: &Path, kit: &Kit, polarity: Polarity, temperature: f64) -> PathBuf {
    build
        .join("tables")
        .join(format!("{}.table", table_name(kit, polarity, temperature)))
}

/// The table at any temperature from the lowest to the highest table temperature: at a table
/// temperature the stored or newly swept table, and between them the blend of the three
/// nearest, made in memory and never written.
pub fn table_at(
    kit: &Kit,
    polarity: Polarity,
    temperature: f64,
    vdd: f64,
    build: &Path,
) -> Result<DeviceTable> {
    if is_table_temperature(temperature) {
        return ensure_table(kit, polarity, temperature, vdd, build);
    }
    let temperatures = table::blend_temperatures(temperature)?;
    crate::progress::line(format!(
        "blend {} at {temperature} degC from the tables at {}, {} and {} degC",
        table_name(kit, polarity, temperature),
        temperatures[0],
        temperatures[1],
        temperatures[2]
    ));
    let [coldest, middle, hottest] =
        temperatures.map(|table| ensure_table(kit, polarity, table, vdd, build));
    DeviceTable::blend([&coldest?, &middle?, &hottest?], temperature)
        .with_context(|| format!("the {} blend", table_name(kit, polarity, temperature)))
}

/// Loads the table if one with a matching header is under build/, else runs the sweep and writes it.
pub fn ensure_table(
    kit: &Kit,
    polarity: Polarity,
    temperature: f64,
    vdd: f64,
    build: &Path,
) -> Result<DeviceTable> {
    ensure_table_from(TEMPLATE, kit, polarity, temperature, vdd, build)
}

/// As `ensure_table`, with the sweep deck filled from the given template.
pub fn ensure_table_from(
    template: &str,
    kit: &Kit,
    polarity: Polarity,
    temperature: f64,
    vdd: f64,
    build: &Path,
) -> Result<DeviceTable> {
    if !is_table_temperature(temperature) {
        bail!(
            "a table is swept only at a table temperature ({}), not at {temperature} degC",
            table_temperature_list()
        );
    }
    let grid = grid(kit.process, vdd);
    check_point_count(kit.process, &grid)?;
    let deck = sweep_deck(template, kit, polarity, temperature, &grid)?;
    let request = TableRequest {
        polarity,
        flavour: kit.flavour,
        process: kit.process,
        temperature,
        card: kit.card.clone(),
        card_sha256: kit.card_sha256.clone(),
        osdi_sha256: checksum::sha256_file(&kit.osdi)?,
        deck_sha256: checksum::sha256(deck.as_bytes()),
    };
    let path = table_path(build, kit, polarity, temperature);
    let version = spice::ngspice_version()?;

    // A second caller of the same table waits here and then loads what the first wrote, because
    // both would sweep in the same folder
    let lock = crate::files::path_lock(&path);
    let _sweeping = lock.lock().unwrap_or_else(|poisoned| poisoned.into_inner());

    let reason = match stored(&path, &request, &grid, &version)? {
        Stored::Usable(table) => return Ok(*table),
        Stored::Stale(reason) => reason,
    };

    let name = table_name(kit, polarity, temperature);
    let folder = build.join("sweep").join(&name);
    let start = Instant::now();
    let swept = run_deck(&deck, &grid, &folder)?;
    let header = TableHeader {
        model: kit.flavour.model(polarity),
        request,
        ngspice: version,
    };
    let table = DeviceTable::from_currents(header, grid, swept)
        .with_context(|| format!("sweep in {}", folder.display()))?;
    table.save(&path)?;

    // The raw output is three times the size of the table, and nothing reads it again
    let output = folder.join(OUTPUT);
    std::fs::remove_file(&output).with_context(|| format!("cannot remove {}", output.display()))?;
    crate::progress::line(format!(
        "sweep {name}: {} points in {:.1} s ({reason})",
        table.grid.points(),
        start.elapsed().as_secs_f64()
    ));
    Ok(table)
}

enum Stored {
    Usable(Box<DeviceTable>),
    Stale(String),
}

/// Whether the table file can serve the request on this grid and ngspice. A stale table is
/// swept again. A rejected one (failed checksum, no parse) is set aside with a line that says
/// why, and swept again.
fn stored(path: &Path, request: &TableRequest, grid: &Grid, version: &str) -> Result<Stored> {
    if !path.exists() {
        return Ok(Stored::Stale("no table yet".into()));
    }
    let table = match DeviceTable::read(path)? {
        Cached::Hit(table) => table,
        Cached::Miss => return Ok(Stored::Stale("the table is of another format".into())),
        Cached::Rejected(reason) => {
            checksum::set_aside(path, &reason)?;
            return Ok(Stored::Stale("the stored table was rejected".into()));
        }
    };
    if let Err(mismatch) = table.header.compare(request) {
        return Ok(Stored::Stale(mismatch.to_string()));
    }
    if table.grid != *grid {
        return Ok(Stored::Stale("the table's grid differs".into()));
    }
    if table.header.ngspice != version {
        return Ok(Stored::Stale(format!(
            "the table was made by {}",
            table.header.ngspice
        )));
    }
    Ok(Stored::Usable(Box::new(table)))
}

/// Runs the sweep deck over a grid in its own folder and returns the currents, indexed by
/// Grid::index.
pub fn run_sweep(
    kit: &Kit,
    polarity: Polarity,
    temperature: f64,
    grid: &Grid,
    folder: &Path,
) -> Result<Vec<Currents>> {
    let deck = sweep_deck(TEMPLATE, kit, polarity, temperature, grid)?;
    run_deck(&deck, grid, folder)
}

fn run_deck(deck: &str, grid: &Grid, folder: &Path) -> Result<Vec<Currents>> {
    let output = folder.join(OUTPUT);
    if output.exists() {
        std::fs::remove_file(&output)
            .with_context(|| format!("cannot remove {}", output.display()))?;
    }
    spice::run_deck(folder, "sweep.sp", deck)?;
    read_sweep(&output, grid)
}

fn sweep_deck(
    template: &str,
    kit: &Kit,
    polarity: Polarity,
    temperature: f64,
    grid: &Grid,
) -> Result<String> {
    let values = BTreeMap::from([
        ("CARD", kit.card.display().to_string()),
        ("OSDI", kit.osdi.display().to_string()),
        ("MODEL", kit.flavour.model(polarity)),
        ("TEMP", temperature.to_string()),
        ("SIGN", format!("{}", polarity.sign())),
        ("VGS_PWL", pwl(&grid.vgs)),
        ("VDS_PWL", pwl(&grid.vds)),
        ("VGS_LAST", (grid.vgs.len() - 1).to_string()),
        ("VDS_LAST", (grid.vds.len() - 1).to_string()),
        (
            "VBS_LIST",
            grid.vbs
                .iter()
                .map(f64::to_string)
                .collect::<Vec<_>>()
                .join(" "),
        ),
        ("POINTS", (grid.vgs.len() * grid.vds.len()).to_string()),
        ("OUTPUT", OUTPUT.to_string()),
    ]);
    spice::fill_template(template, &values)
}

/// Index and value pairs of a pwl(), eight to a continuation line.
fn pwl(axis: &[f64]) -> String {
    axis.iter()
        .enumerate()
        .map(|(index, value)| format!("{index},{value}"))
        .collect::<Vec<_>>()
        .chunks(8)
        .map(|chunk| chunk.join(", "))
        .collect::<Vec<_>>()
        .join(",\n+ ")
}

/// Reads the sweep's wrdata file: one block per vbs, each with a name line and one row per
/// (vds, vgs) point, vgs fastest. Every row's bias must be the grid point it stands for.
pub fn read_sweep(path: &Path, grid: &Grid) -> Result<Vec<Currents>> {
    const NAMES: [&str; 7] = ["v-sweep", "vgs", "vds", "vbs", "id", "ig", "ib"];
    const SLACK: f64 = 1e-9; // V
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read sweep output {}", path.display()))?;
    let mut lines = text.lines().enumerate();
    let mut swept = vec![
        Currents {
            drain: 0.0,
            gate: 0.0,
            bulk: 0.0
        };
        grid.points()
    ];
    let mut line_number = 0;

    for b in 0..grid.vbs.len() {
        let Some((index, line)) = lines.next() else {
            bail!(
                "{}: the file ends after line {line_number}, before the block of vbs = {} V",
                path.display(),
                grid.vbs[b]
            );
        };
        line_number = index + 1;
        if line.split_whitespace().ne(NAMES) {
            bail!(
                "{} line {line_number}: expected the names '{}', found '{line}'",
                path.display(),
                NAMES.join(" ")
            );
        }
        for d in 0..grid.vds.len() {
            for g in 0..grid.vgs.len() {
                let Some((index, line)) = lines.next() else {
                    bail!(
                        "{}: the file ends after line {line_number} inside the block of vbs = {} V",
                        path.display(),
                        grid.vbs[b]
                    );
                };
                line_number = index + 1;
                let values = line
                    .split_whitespace()
                    .map(|word| word.parse::<f64>().ok().filter(|v| v.is_finite()))
                    .collect::<Option<Vec<f64>>>()
                    .filter(|values| values.len() == NAMES.len())
                    .with_context(|| {
                        format!(
                            "{} line {line_number}: expected {} numbers, found '{line}'",
                            path.display(),
                            NAMES.len()
                        )
                    })?;
                let expected = [g as f64, grid.vgs[g], grid.vds[d], grid.vbs[b]];
                if values[..4]
                    .iter()
                    .zip(expected)
                    .any(|(found, want)| (found - want).abs() > SLACK)
                {
                    bail!(
                        "{} line {line_number}: the point is at index {} vgs {} vds {} vbs {}, the grid expects {:?}",
                        path.display(),
                        values[0],
                        values[1],
                        values[2],
                        values[3],
                        expected
                    );
                }
                swept[grid.index(g, d, b)] = Currents {
                    drain: values[4],
                    gate: values[5],
                    bulk: values[6],
                };
            }
        }
    }
    if let Some((index, line)) = lines.find(|(_, line)| !line.trim().is_empty()) {
        bail!(
            "{} line {}: text after the last block: '{line}'",
            path.display(),
            index + 1
        );
    }
    Ok(swept)
}

// INTERPOLATION ERROR
/// The largest relative error of one current over a set of biases, with where it was found.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Worst {
    pub relative: f64,
    pub bias: [f64; 3], // vgs, vds, vbs
    pub ngspice: f64,
    pub table: f64,
}

/// The midpoints of every grid interval on every axis, the biases farthest from any grid point,
/// and the plane vds = 0, from which the conductance form takes its Id(0).
pub fn midpoint_grid(grid: &Grid) -> Grid {
    let middle = |axis: &[f64]| {
        axis.windows(2)
            .map(|pair| (0.5 * (pair[0] + pair[1]) * 1e7).round() / 1e7)
            .collect::<Vec<_>>()
    };
    let mut vds = vec![0.0];
    vds.extend(middle(&grid.vds));
    Grid {
        vgs: middle(&grid.vgs),
        vds,
        vbs: middle(&grid.vbs),
    }
}

/// What a current's error is divided by.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Scale {
    /// The current itself.
    Own,
    /// The largest of the drain, gate and bulk currents at the same bias, which sets how much
    /// the error moves the currents of the nodes around the device.
    Largest,
}

/// Worst relative error of the table's drain, gate and bulk currents against currents swept on
/// another grid, over the points where the ngspice current (or the largest current, by scale)
/// exceeds the floor in magnitude. None for a current that never exceeds the floor.
pub fn worst_errors(
    table: &DeviceTable,
    grid: &Grid,
    swept: &[Currents],
    floor: f64,
    scale: Scale,
) -> Result<[Option<Worst>; 3]> {
    if swept.len() != grid.points() {
        bail!(
            "{} swept currents for a grid of {} points",
            swept.len(),
            grid.points()
        );
    }
    let mut worst: [Option<Worst>; 3] = [None; 3];
    for (b, &vbs) in grid.vbs.iter().enumerate() {
        for (d, &vds) in grid.vds.iter().enumerate() {
            for (g, &vgs) in grid.vgs.iter().enumerate() {
                let reference = swept[grid.index(g, d, b)];
                let found = table.lookup(vgs, vds, vbs);
                let largest = reference
                    .drain
                    .abs()
                    .max(reference.gate.abs())
                    .max(reference.bulk.abs());
                let pairs = [
                    (reference.drain, found.drain),
                    (reference.gate, found.gate),
                    (reference.bulk, found.bulk),
                ];
                for (slot, (ngspice, value)) in worst.iter_mut().zip(pairs) {
                    let denominator = match scale {
                        Scale::Own => ngspice.abs(),
                        Scale::Largest => largest,
                    };
                    if denominator <= floor {
                        continue;
                    }
                    let relative = (value - ngspice).abs() / denominator;
                    if slot.is_none_or(|w| relative > w.relative) {
                        *slot = Some(Worst {
                            relative,
                            bias: [vgs, vds, vbs],
                            ngspice,
                            table: value,
                        });
                    }
                }
            }
        }
    }
    Ok(worst)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::{Flavour, Process};
    use crate::table::thermal_voltage;

    fn strictly_increasing(axis: &[f64]) -> bool {
        axis.windows(2).all(|pair| pair[1] > pair[0])
    }

    const CARDS: [(Process, f64); 3] = [(Process::TT, 0.7), (Process::FF, 0.77), (Process::SS, 0.63)];

    fn holds(axis: &[f64], value: f64) -> bool {
        axis.iter().any(|&v| (v - value).abs() < 1e-12)
    }

    /// Largest step between two grid points that lie within [low, high].
    fn largest_step(axis: &[f64], low: f64, high: f64) -> f64 {
        axis.windows(2)
            .filter(|pair| pair[0] >= low - 1e-12 && pair[1] <= high + 1e-12)
            .map(|pair| pair[1] - pair[0])
            .fold(0.0, f64::max)
    }

    #[test]
    fn grid_of_each_card_spans_its_supply_with_margin() {
        for (process, vdd) in CARDS {
            let grid = grid(process, vdd);
            let edge = vdd + MARGIN;
            assert!(
                strictly_increasing(&grid.vgs)
                    && strictly_increasing(&grid.vds)
                    && strictly_increasing(&grid.vbs)
            );
            let close = |a: f64, b: f64| (a - b).abs() < 1e-9;
            assert!(close(grid.vgs[0], -edge) && close(*grid.vgs.last().unwrap(), edge));
            assert!(grid.vds[0] == 0.0 && close(*grid.vds.last().unwrap(), edge));
            assert!(close(grid.vbs[0], -edge) && close(*grid.vbs.last().unwrap(), MARGIN));
        }
    }

    #[test]
    fn rails_are_grid_points_on_every_axis() {
        for (process, vdd) in CARDS {
            let grid = grid(process, vdd);
            for value in [-vdd, 0.0, vdd] {
                assert!(holds(&grid.vgs, value), "{process} vgs {value}");
            }
            assert!(holds(&grid.vds, 0.0) && holds(&grid.vds, vdd), "{process} vds");
            assert!(holds(&grid.vbs, -vdd) && holds(&grid.vbs, 0.0), "{process} vbs");
            let negative_zero = |v: &f64| *v == 0.0 && v.is_sign_negative();
            assert!(
                !grid.vgs.iter().chain(&grid.vds).chain(&grid.vbs).any(negative_zero),
                "{process}: a point is -0"
            );
        }
    }

    #[test]
    fn steps_keep_to_the_spacing_of_each_card() {
        // each point is rounded to 1 mV, so a step may exceed its spacing by that much
        const ROUNDING: f64 = 0.001 + 1e-9;
        for (process, vdd) in CARDS {
            let grid = grid(process, vdd);
            let step = spacing(process);
            let edge = vdd + MARGIN;
            assert!(largest_step(&grid.vgs, FINE_VGS.0, FINE_VGS.1) <= step.vgs + ROUNDING, "{process}");
            assert!(largest_step(&grid.vgs, -vdd, vdd) <= step.vgs_outer + ROUNDING, "{process}");
            assert!(grid.vgs.contains(&FINE_VGS.0) && grid.vgs.contains(&FINE_VGS.1), "{process}");
            assert!(largest_step(&grid.vgs, -edge, edge) <= MARGIN_STEP + ROUNDING, "{process}");
            assert!(largest_step(&grid.vds, 0.15, vdd) <= step.vds + ROUNDING, "{process}");
            assert!(largest_step(&grid.vds, vdd, edge) <= MARGIN_STEP + ROUNDING, "{process}");
            assert!(largest_step(&grid.vbs, -edge, MARGIN) <= step.vbs + ROUNDING, "{process}");
            assert_eq!(&grid.vds[..6], &[0.0, 0.001, 0.002, 0.004, 0.007, 0.01], "{process}");
            assert!(largest_step(&grid.vds, 0.0, 0.15) <= 0.02 + 1e-9, "{process}");
        }
    }

    #[test]
    fn grid_has_a_point_just_below_four_thermal_voltages() {
        for (process, vdd) in CARDS {
            let grid = grid(process, vdd);
            for temperature in TABLE_TEMPERATURES {
                let limit = 4.0 * thermal_voltage(temperature);
                let below = grid.vds.iter().rev().find(|&&v| v <= limit).unwrap();
                assert!(
                    limit - below < 0.001,
                    "{process} {temperature} C: {below} V against 4kT/q {limit} V"
                );
            }
        }
    }

    #[test]
    fn grid_sizes_of_the_cards() {
        let sizes = CARDS.map(|(process, vdd)| {
            let grid = grid(process, vdd);
            (grid.vgs.len(), grid.vds.len(), grid.vbs.len())
        });
        assert_eq!(sizes, [(57, 36, 10), (61, 45, 11), (55, 34, 10)]);
        assert!(check_point_count(Process::TT, &grid(Process::TT, 0.7)).is_ok());
    }

    fn grid_of(vgs: usize, vds: usize, vbs: usize) -> Grid {
        let axis = |count: usize| (0..count).map(|i| i as f64).collect();
        Grid {
            vgs: axis(vgs),
            vds: axis(vds),
            vbs: axis(vbs),
        }
    }

    #[test]
    fn tt_point_limit_fails_just_past_it() {
        let at_limit = grid_of(73, 20, 19);
        let past_limit = grid_of(1321, 7, 3);
        assert_eq!((at_limit.points(), past_limit.points()), (27_740, 27_741));
        assert!(check_point_count(Process::TT, &at_limit).is_ok());
        let message = check_point_count(Process::TT, &past_limit).unwrap_err().to_string();
        assert!(message.contains("27741 points, over the limit of 27740"), "{message}");
        assert!(check_point_count(Process::FF, &past_limit).is_ok());
        assert!(check_point_count(Process::SS, &past_limit).is_ok());
    }

    #[test]
    fn tables_of_a_derived_card_are_named_apart() {
        let mut kit = Kit::locate("asap7", Flavour::SL, Process::TT).unwrap();
        let build = Path::new("build");
        let own = table_path(build, &kit, Polarity::P, 90.0);
        assert_eq!(own, Path::new("build/tables/pmos_slvt_tt_90c.table"));
        kit.card_variant = Some("gate_off".into());
        let derived = table_path(build, &kit, Polarity::P, 90.0);
        assert_eq!(derived, Path::new("build/tables/pmos_slvt_tt_90c_gate_off.table"));
    }

    #[test]
    fn names_and_tags() {
        assert_eq!(pwl(&[0.0, 0.5]), "0,0, 1,0.5");
        let long = pwl(&[0.0; 9]);
        assert_eq!(long.lines().count(), 2);
        assert!(long.lines().nth(1).unwrap().starts_with("+ 8,0"));
    }

    fn small_grid() -> Grid {
        Grid {
            vgs: vec![0.0, 0.1],
            vds: vec![0.0, 0.05, 0.1],
            vbs: vec![-0.1, 0.0],
        }
    }

    fn wrdata(grid: &Grid) -> String {
        let mut text = String::new();
        for &vbs in &grid.vbs {
            text.push_str(" v-sweep  vgs  vds  vbs  id  ig  ib \n");
            for &vds in &grid.vds {
                for (g, &vgs) in grid.vgs.iter().enumerate() {
                    text.push_str(&format!(
                        " {g}.0 {vgs:e} {vds:e} {vbs:e} {:e} -1e-13 2e-14\n",
                        1e-12 * (1.0 + vgs + vds + vbs)
                    ));
                }
            }
        }
        text
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("otis-sweep-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder.join(name)
    }

    #[test]
    fn sweep_output_reads() {
        let grid = small_grid();
        let path = scratch("good.txt");
        std::fs::write(&path, wrdata(&grid)).unwrap();
        let swept = read_sweep(&path, &grid).unwrap();
        let point = swept[grid.index(1, 2, 0)];
        assert!((point.drain - 1e-12 * (1.0 + 0.1 + 0.1 - 0.1)).abs() < 1e-24);
        assert_eq!((point.gate, point.bulk), (-1e-13, 2e-14));
    }

    #[test]
    fn truncated_sweep_output_fails_with_line() {
        let grid = small_grid();
        let text = wrdata(&grid);
        let cut: String = text
            .lines()
            .take(9)
            .map(|line| format!("{line}\n"))
            .collect();
        let path = scratch("truncated.txt");
        std::fs::write(&path, cut).unwrap();
        let message = format!("{:#}", read_sweep(&path, &grid).unwrap_err());
        assert!(
            message.contains("truncated.txt") && message.contains("after line 9"),
            "{message}"
        );
    }

    #[test]
    fn garbled_sweep_output_fails_with_line() {
        let grid = small_grid();
        let text = wrdata(&grid).replacen("-1e-13", "-1e-1x", 1);
        let path = scratch("garbled.txt");
        std::fs::write(&path, text).unwrap();
        let message = format!("{:#}", read_sweep(&path, &grid).unwrap_err());
        assert!(message.contains("garbled.txt line 2"), "{message}");
    }

    #[test]
    fn sweep_point_off_its_grid_point_fails() {
        let grid = small_grid();
        let text = wrdata(&grid).replacen(" 5e-2 ", " 5.1e-2 ", 1);
        let path = scratch("shifted.txt");
        std::fs::write(&path, text).unwrap();
        let message = format!("{:#}", read_sweep(&path, &grid).unwrap_err());
        assert!(message.contains("shifted.txt line 4"), "{message}");
    }

    #[test]
    fn midpoints_lie_between_grid_points() {
        let middle = midpoint_grid(&small_grid());
        assert_eq!(middle.vgs, vec![0.05]);
        assert_eq!(middle.vds, vec![0.0, 0.025, 0.075]);
        assert_eq!(middle.vbs, vec![-0.05]);
    }

    /// A table whose currents are the same at every bias, symmetric at vds = 0.
    fn flat_table(grid: Grid, drain: f64) -> DeviceTable {
        let header = TableHeader {
            request: TableRequest {
                polarity: Polarity::N,
                flavour: Flavour::R,
                process: Process::TT,
                temperature: 25.0,
                card: PathBuf::from("card.pm"),
                card_sha256: "0".repeat(64),
                osdi_sha256: "1".repeat(64),
                deck_sha256: "2".repeat(64),
            },
            model: "nmos_rvt".into(),
            ngspice: "ngspice-45".into(),
        };
        let swept = vec![
            Currents {
                drain,
                gate: -2.0 * drain,
                bulk: 0.0
            };
            grid.points()
        ];
        DeviceTable::from_currents(header, grid, swept).unwrap()
    }

    fn flat_grid() -> Grid {
        Grid {
            vgs: vec![0.0, 0.1],
            vds: vec![0.0, 0.05, 0.08, 0.1, 0.2],
            vbs: vec![-0.1, 0.0],
        }
    }

    fn stale_reason(found: Stored) -> String {
        match found {
            Stored::Usable(_) => panic!("a stale table was used"),
            Stored::Stale(reason) => reason,
        }
    }

    #[test]
    fn stored_table_is_used_only_when_everything_matches() {
        let grid = flat_grid();
        let table = flat_table(grid.clone(), 1e-11);
        let request = table.header.request.clone();
        let path = scratch("stored.table");
        let _ = std::fs::remove_file(&path);

        assert_eq!(
            stale_reason(stored(&path, &request, &grid, "ngspice-45").unwrap()),
            "no table yet"
        );
        table.save(&path).unwrap();
        assert!(matches!(
            stored(&path, &request, &grid, "ngspice-45").unwrap(),
            Stored::Usable(_)
        ));

        let other_grid = Grid {
            vbs: vec![-0.2, 0.0],
            ..grid.clone()
        };
        let cases = [
            (
                TableRequest {
                    temperature: 90.0,
                    ..request.clone()
                },
                &grid,
                "ngspice-45",
                "temperature is 25 C in the table",
            ),
            (
                TableRequest {
                    osdi_sha256: "3".repeat(64),
                    ..request.clone()
                },
                &grid,
                "ngspice-45",
                "osdi_sha256 is",
            ),
            (
                TableRequest {
                    deck_sha256: "3".repeat(64),
                    ..request.clone()
                },
                &grid,
                "ngspice-45",
                "deck_sha256 is",
            ),
            (request.clone(), &other_grid, "ngspice-45", "the table's grid differs"),
            (request.clone(), &grid, "ngspice-44", "the table was made by ngspice-45"),
        ];
        for (request, grid, version, expected) in cases {
            let reason = stale_reason(stored(&path, &request, grid, version).unwrap());
            assert!(reason.starts_with(expected), "{reason}");
        }
        assert!(path.exists(), "a stale table is overwritten, not set aside");

        let text = std::fs::read_to_string(&path).unwrap();
        let body = text.split_once('\n').unwrap().1;
        let older = body.replace("otis device table 3", "otis device table 2");
        std::fs::write(&path, checksum::seal(&older)).unwrap();
        assert_eq!(
            stale_reason(stored(&path, &request, &grid, "ngspice-45").unwrap()),
            "the table is of another format"
        );
        assert!(path.exists(), "a table of another format is overwritten, not set aside");
    }

    /// Saves the flat table, spoils its text and asks for it: the file must be renamed aside
    /// with its spoiled text, and the request answered with a sweep.
    fn assert_set_aside(name: &str, spoil: impl Fn(&str) -> String) {
        let grid = flat_grid();
        let table = flat_table(grid.clone(), 1e-11);
        let path = scratch(name);
        let aside = path.with_file_name(format!("{name}.rejected"));
        let _ = std::fs::remove_file(&aside);
        table.save(&path).unwrap();
        let spoiled = spoil(&std::fs::read_to_string(&path).unwrap());
        std::fs::write(&path, &spoiled).unwrap();

        let reason =
            stale_reason(stored(&path, &table.header.request, &grid, "ngspice-45").unwrap());
        assert!(reason.contains("rejected"), "{name}: {reason}");
        assert!(!path.exists(), "{name}: still in place");
        assert_eq!(std::fs::read_to_string(&aside).unwrap(), spoiled);
    }

    #[test]
    fn table_with_changed_digits_is_set_aside() {
        // the last point, away from vds = 0 where the symmetry check would catch it too
        assert_set_aside("digits.table", |text| {
            let at = text.rfind("1e-11 -2e-11").unwrap();
            format!("{}1.0001{}", &text[..at], &text[at..])
        });
    }

    #[test]
    fn table_with_scaled_gate_column_is_set_aside() {
        assert_set_aside("scaled.table", |text| text.replace(" -2e-11 ", " -6e-11 "));
    }

    #[test]
    fn truncated_table_is_set_aside() {
        assert_set_aside("truncated.table", |text| text[..text.len() / 2].to_string());
        assert_set_aside("garbled.table", |_| {
            checksum::seal("otis device table 3\npolarity nmos\nflavour Q\n")
        });
        assert_set_aside("unsealed.table", |text| {
            text.split_once('\n').unwrap().1.to_string()
        });
    }

    /// The flat table and a probe at vgs 0.05 V, vds 0.15 V on the given vbs points.
    fn flat_probe(vbs: &[f64]) -> (DeviceTable, Grid) {
        let probe = Grid {
            vgs: vec![0.05],
            vds: vec![0.15],
            vbs: vbs.to_vec(),
        };
        (flat_table(flat_grid(), 1e-11), probe)
    }

    fn currents(drain: f64, gate: f64) -> Currents {
        Currents {
            drain,
            gate,
            bulk: 0.0,
        }
    }

    #[test]
    fn worst_error_picks_the_largest_in_either_order() {
        let (table, probe) = flat_probe(&[-0.05, -0.02]);
        let drains = [[1.1e-11, 1.3e-11], [1.3e-11, 1.1e-11]];
        for (order, pair) in drains.iter().enumerate() {
            let swept: Vec<Currents> = pair.iter().map(|&drain| currents(drain, -2e-11)).collect();
            let [drain, gate, bulk] =
                worst_errors(&table, &probe, &swept, 1e-14, Scale::Own).unwrap();
            let drain = drain.unwrap();
            assert!(
                (drain.relative - (1.3e-11 - 1e-11) / 1.3e-11).abs() < 1e-12,
                "order {order}"
            );
            assert_eq!(drain.bias[2], if order == 0 { -0.02 } else { -0.05 });
            assert!(gate.unwrap().relative < 1e-12);
            assert!(bulk.is_none());
        }
    }

    #[test]
    fn worst_error_skips_currents_at_the_floor() {
        let (table, probe) = flat_probe(&[-0.05]);
        let at_floor = [currents(1e-14, -1.0001e-14)];
        let [drain, gate, _] = worst_errors(&table, &probe, &at_floor, 1e-14, Scale::Own).unwrap();
        assert!(drain.is_none());
        assert!(gate.is_some());
    }

    #[test]
    fn worst_error_against_the_largest_current() {
        let (table, probe) = flat_probe(&[-0.05]);
        let swept = [currents(1e-11, -4e-11)];
        let [drain, gate, bulk] =
            worst_errors(&table, &probe, &swept, 1e-14, Scale::Largest).unwrap();
        assert!(drain.unwrap().relative < 1e-12);
        assert!((gate.unwrap().relative - 0.5).abs() < 1e-12);
        assert_eq!(bulk.unwrap().relative, 0.0);
        let quiet = [currents(1e-14, -1e-14)];
        assert!(worst_errors(&table, &probe, &quiet, 1e-14, Scale::Largest)
            .unwrap()
            .iter()
            .all(Option::is_none));
    }

    #[test]
    fn worst_error_of_a_short_sweep_fails() {
        let (table, probe) = flat_probe(&[-0.05, -0.02]);
        let one = [currents(1e-11, -2e-11)];
        let message = worst_errors(&table, &probe, &one, 1e-14, Scale::Own)
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("1 swept currents for a grid of 2"),
            "{message}"
        );
        assert!(worst_errors(&table, &probe, &[], 1e-14, Scale::Own).is_err());
        let three = [one[0]; 3];
        assert!(worst_errors(&table, &probe, &three, 1e-14, Scale::Own).is_err());
    }
}
