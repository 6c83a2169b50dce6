mod common;

use otis::capacitance::{self, CapacitanceCase};
use otis::checksum::{seal, unseal};
use otis::config::{Cells, Flavour, Process};
use otis::kit::Kit;
use otis::netlist::Library;
use otis::reference;
use std::path::{Path, PathBuf};

fn build(name: &str) -> PathBuf {
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&build);
    build
}

/// The only cache file in the folder.
fn entry(folder: &Path) -> PathBuf {
    let files: Vec<PathBuf> = std::fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.is_file())
        .collect();
    assert_eq!(files.len(), 1, "{files:?}");
    files[0].clone()
}

fn rejected(path: &Path) -> PathBuf {
    let mut name = path.file_name().unwrap().to_os_string();
    name.push(".rejected");
    path.with_file_name(name)
}

fn changed(path: &Path) -> bool {
    std::fs::metadata(path).unwrap().modified().unwrap() != std::time::SystemTime::UNIX_EPOCH
}

/// The entry as made from another model card, sealed again so that only its key differs.
fn other_card(path: &Path, card_sha256: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    let body = unseal(&text).unwrap();
    assert!(body.contains(card_sha256));
    std::fs::write(path, seal(&body.replace(card_sha256, &"0".repeat(64)))).unwrap();
}

/// Marks the file so that a rewrite shows.
fn mark(path: &Path) {
    let file = std::fs::File::options().write(true).open(path).unwrap();
    file.set_modified(std::time::SystemTime::UNIX_EPOCH).unwrap();
}

// One DFFHQNx2 state: an edited or truncated entry is set aside and the state simulated again.
#[test]
fn reference_cache_edited_truncated_and_stale() {
    let dff = common::dff_state("CLK1_D0_IQ0");
    let kit = &dff.kit;
    let build = build("cache-ngspice-reference");
    let case = dff.reference_case(25.0);

    let first = reference::run_reference(&case, &build).unwrap();
    let path = entry(&build.join("reference"));
    let good = std::fs::read_to_string(&path).unwrap();

    // Hit
    mark(&path);
    assert_eq!(reference::run_reference(&case, &build).unwrap(), first);
    assert!(!changed(&path));

    // A supply current raised by 3.5 % under the old checksum
    let current = format!("supply_current = {}", first.supply_current);
    let raised = format!("supply_current = {}", first.supply_current * 1.035);
    assert!(good.contains(&current), "{good}");
    std::fs::write(&path, good.replace(&current, &raised)).unwrap();
    assert_eq!(reference::run_reference(&case, &build).unwrap(), first);
    assert!(std::fs::read_to_string(rejected(&path)).unwrap().contains(&raised));
    assert_eq!(std::fs::read_to_string(&path).unwrap(), good);
    std::fs::remove_file(rejected(&path)).unwrap();

    // Truncated
    std::fs::write(&path, &good[..good.len() / 2]).unwrap();
    assert_eq!(reference::run_reference(&case, &build).unwrap(), first);
    assert!(rejected(&path).exists());
    assert_eq!(std::fs::read_to_string(&path).unwrap(), good);
    std::fs::remove_file(rejected(&path)).unwrap();

    // Made from another card: rerun, nothing set aside
    other_card(&path, &kit.card_sha256);
    mark(&path);
    assert_eq!(reference::run_reference(&case, &build).unwrap(), first);
    assert!(changed(&path));
    assert!(!rejected(&path).exists());
    assert_eq!(std::fs::read_to_string(&path).unwrap(), good);
}

// Pin D of DFFHQNx2 at 25 degC, the same three cases.
#[test]
fn capacitance_cache_edited_truncated_and_stale() {
    let kit = Kit::locate("asap7", Flavour::R, Process::TT).unwrap();
    let vdd = kit.header.nom_voltage;
    let cells = Cells::load(Path::new("cells.toml")).unwrap();
    let spec = cells.get("DFFHQNx2").unwrap();
    let library = Library::parse_file(&kit.sp).unwrap();
    let schematic = Library::parse_file(&kit.cdl).unwrap();
    let build = build("cache-ngspice-capacitance");
    let case = CapacitanceCase {
        kit: &kit,
        library: &library,
        schematic: &schematic,
        cell: "DFFHQNx2_ASAP7_75t_R",
        spec,
        pin: "D",
        temperature: 25.0,
        vdd,
    };

    let first = capacitance::pin_capacitance(&case, &build).unwrap();
    assert!(first > 0.1e-15 && first < 2e-15, "{first:e}");
    let path = entry(&build.join("capacitance"));
    let good = std::fs::read_to_string(&path).unwrap();

    // Hit
    mark(&path);
    assert_eq!(capacitance::pin_capacitance(&case, &build).unwrap().to_bits(), first.to_bits());
    assert!(!changed(&path));

    // The largest edge raised by 3.5 % under the old checksum
    let stored = format!("farads = {first}");
    let raised = format!("farads = {}", first * 1.035);
    assert!(good.contains(&stored), "{good}");
    std::fs::write(&path, good.replace(&stored, &raised)).unwrap();
    assert_eq!(capacitance::pin_capacitance(&case, &build).unwrap(), first);
    assert!(std::fs::read_to_string(rejected(&path)).unwrap().contains(&raised));
    assert_eq!(std::fs::read_to_string(&path).unwrap(), good);
    std::fs::remove_file(rejected(&path)).unwrap();

    // Truncated
    std::fs::write(&path, &good[..good.len() - 20]).unwrap();
    assert_eq!(capacitance::pin_capacitance(&case, &build).unwrap(), first);
    assert!(rejected(&path).exists());
    std::fs::remove_file(rejected(&path)).unwrap();

    // Made from another card: rerun, nothing set aside
    other_card(&path, &kit.card_sha256);
    mark(&path);
    assert_eq!(capacitance::pin_capacitance(&case, &build).unwrap(), first);
    assert!(changed(&path));
    assert!(!rejected(&path).exists());
    assert_eq!(std::fs::read_to_string(&path).unwrap(), good);
}
