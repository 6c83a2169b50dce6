use crate::checksum::{read_sealed_toml, sha256, sha256_file, through_run_cache, write_sealed_toml, Cached};
use crate::conditions::temperature_tag;
use crate::config::CellSpec;
use crate::deck::{
    instance, measure, pin_node, port_nodes, pwl, seconds, sequence_levels, EDGE, TIME_STEP,
};
use crate::kit::Kit;
use crate::netlist::Subckt;
use crate::spice::{fill_template, measures, ngspice_version, Session};
use crate::states::{expected_levels, write_sequence, State};
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::ops::Range;
use std::path::{Path, PathBuf};

mod method;
pub use method::*;

const REFERENCE_DECK: &str = include_str!("../../decks/reference.sp");

// STIMULUS
const VECTOR_PERIOD: f64 = 500e-12; // each vector of a write sequence
const NODE_CAP: f64 = 0.1e-15;
const OUTPUT_LOAD: f64 = 0.1e-15;

// one state of one cell, run directly on the kit's .cdl
pub struct ReferenceCase<'a> {
    pub kit: &'a Kit,
    pub subckt: &'a Subckt,
    pub ports: &'a BTreeMap<String, String>, // pins and rails to netlist ports
    pub spec: &'a CellSpec,
    pub state: &'a State,
    pub temperature: f64,
    pub vdd: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ReferenceResult {
    pub supply_current: f64,                   // A, from the VDD source
    pub input_currents: BTreeMap<String, f64>, // A, into each input from its source
    pub power: f64,                            // W, from all sources
    pub hold: f64,                             // s, at which the run was accepted
}

// REFERENCE DECK

// taken from the kit, the netlist and cells.toml
#[derive(Clone, Debug)]
pub struct ReferencePlan {
    pub title: String,
    pub card: PathBuf,
    pub osdi: PathBuf,
    pub temperature: f64,
    pub vdd: f64,
    pub netlist: String, // with its node capacitors
    pub cell: String,
    pub port_nodes: Vec<String>, // in the netlist's own port order
    pub inputs: Vec<String>,     // cells.toml order
    pub outputs: Vec<String>,
    pub sequence: Vec<BTreeMap<String, bool>>, // the last vector is held
    pub expected: BTreeMap<String, bool>,      // outputs and storage nodes, true for VDD
    pub still: Vec<String>,                    // outputs and internal nodes, which must settle
    pub schedule: Schedule,
}

impl ReferencePlan {
    fn hold_start(&self) -> f64 {
        (self.sequence.len().max(1) - 1) as f64 * VECTOR_PERIOD + EDGE
    }

    fn stop(&self) -> f64 {
        self.hold_start() + self.schedule.hold(self.schedule.doublings)
    }

    // in the order of `expected`
    fn probes(&self) -> Vec<String> {
        self.expected
            .keys()
            .map(|name| probe_node(name, &self.inputs, &self.outputs))
            .collect()
    }

    // in the order of `still`
    fn still_probes(&self) -> Vec<String> {
        self.still
            .iter()
            .map(|name| probe_node(name, &self.inputs, &self.outputs))
            .collect()
    }
}

pub fn reference_deck(plan: &ReferencePlan) -> Result<String> {
    ensure!(!plan.sequence.is_empty(), "the write sequence is empty");
    let low = -plan.vdd;
    let mut sources = Vec::new();
    for pin in &plan.inputs {
        let levels = sequence_levels(&plan.sequence, pin)?;
        sources.push(format!(
            "V{} {} 0 pwl({})",
            pin_node(pin),
            pin_node(pin),
            pwl(&write_points(&levels, low, 0.0))
        ));
    }
    let loads: Vec<String> = plan
        .outputs
        .iter()
        .map(|pin| format!("cload_{0} {0} vss {1:e}", pin_node(pin), OUTPUT_LOAD))
        .collect();

    let values = BTreeMap::from([
        ("TITLE", plan.title.clone()),
        ("CARD", plan.card.display().to_string()),
        ("OSDI", plan.osdi.display().to_string()),
        ("TEMPERATURE", format!("{}", plan.temperature)),
        ("NETLIST", plan.netlist.trim_end().to_string()),
        ("VSS", format!("{low}")),
        ("SOURCES", sources.join("\n")),
        ("INSTANCE", instance(&plan.port_nodes, &plan.cell)),
        ("LOADS", loads.join("\n")),
        ("STEP", seconds(TIME_STEP)),
        // One maximum step past the last sample, which a stop time equal to it can leave outside
        // the run by rounding ("out of interval" on a 4.1 ms hold).
        ("STOP", seconds(plan.stop() + plan.schedule.first / 2.0)),
        ("MAXSTEP", seconds(plan.schedule.first / 2.0)),
    ]);
    fill_template(REFERENCE_DECK, &values)
}

// STAGES

/// One part of the hold: the transient runs on to t_k and the samples after t_(k-1) are read.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub doubling: u32,
    pub samples: Range<usize>, // in Schedule::times
    pub commands: String,      // ngspice control commands
}

/// The stages to t_2, t_3 and on to the schedule's last hold. No hold before t_2 can be judged,
/// so the first stage runs to t_2.
pub fn reference_stages(plan: &ReferencePlan) -> Vec<Stage> {
    let schedule = &plan.schedule;
    let first = schedule.doublings.min(2);
    let mut start = 0;
    (first..=schedule.doublings)
        .map(|k| {
            let end = schedule.samples_through(k);
            let stage = Stage {
                doubling: k,
                samples: start..end,
                commands: stage_commands(plan, k, k == first, start..end),
            };
            start = end;
            stage
        })
        .collect()
}

fn stage_commands(plan: &ReferencePlan, k: u32, first: bool, samples: Range<usize>) -> String {
    let start = plan.hold_start();
    let end = start + plan.schedule.hold(k);
    let mut lines = Vec::new();

    // RUN ON TO THE HOLD
    // The transient stops at the first time point past the hold, so that each sample lies
    // between two time points, as in a whole run. The last stage runs to the deck's stop time.
    if !first {
        lines.push("delete all".to_string());
    }
    if k < plan.schedule.doublings {
        lines.push(format!("stop when v(otis_time) > {}", seconds(end)));
    }
    lines.push(if first { "run" } else { "resume" }.to_string());

    // CURRENTS DELIVERED BY THE SOURCES, LEVELS ABOVE VSS
    lines.push("let supply = -i(vvdd)".to_string());
    for (i, pin) in plan.inputs.iter().enumerate() {
        lines.push(format!("let input{i} = -i(v{})", pin_node(pin)));
    }
    for (n, node) in plan.probes().iter().enumerate() {
        lines.push(format!("let probe{n} = v({node}) - v(vss)"));
    }

    // SAMPLES
    // Node voltages are judged at the holds alone.
    let times = plan.schedule.times();
    let points = plan.schedule.points();
    for j in samples {
        let at = seconds(start + times[j]);
        lines.push(format!("meas tran supply_{j} find supply at={at}"));
        for i in 0..plan.inputs.len() {
            lines.push(format!("meas tran input{i}_{j} find input{i} at={at}"));
        }
        if let Some(hold) = Schedule::hold_of(points[j]) {
            for (n, node) in plan.still_probes().iter().enumerate() {
                lines.push(format!("meas tran node{n}_h{hold} find v({node}) at={at}"));
            }
        }
    }
    for n in 0..plan.expected.len() {
        lines.push(format!("meas tran level{n} find probe{n} at={}", seconds(end)));
    }
    lines.join("\n")
}

// in the deck's order
#[derive(Clone, Debug, PartialEq)]
pub struct Readings {
    pub supply: Vec<f64>,      // by sample
    pub inputs: Vec<Vec<f64>>, // by input, then sample
    pub nodes: Vec<Vec<f64>>,  // V, by node of `still`, then hold
    pub levels: Vec<f64>,      // each expected node above VSS at the end of the last stage
}

impl Readings {
    pub fn new(plan: &ReferencePlan) -> Readings {
        Readings {
            supply: Vec::new(),
            inputs: vec![Vec::new(); plan.inputs.len()],
            nodes: vec![Vec::new(); plan.still.len()],
            levels: Vec::new(),
        }
    }

    fn node_samples<'a>(&'a self, plan: &'a ReferencePlan) -> Vec<NodeSamples<'a>> {
        plan.still
            .iter()
            .zip(&self.nodes)
            .map(|(name, volts)| NodeSamples { name, volts })
            .collect()
    }
}

/// Adds the samples that one stage printed.
pub fn read_stage(
    plan: &ReferencePlan,
    stage: &Stage,
    output: &str,
    readings: &mut Readings,
) -> Result<()> {
    ensure!(
        readings.supply.len() == stage.samples.start
            && readings.inputs.len() == plan.inputs.len()
            && readings.nodes.len() == plan.still.len(),
        "the readings do not end where the stage to {:.3} us starts",
        plan.schedule.hold(stage.doubling) * 1e6
    );
    let values = measures(output);
    let points = plan.schedule.points();
    for j in stage.samples.clone() {
        readings.supply.push(measure(&values, &format!("supply_{j}"))?);
        for (i, currents) in readings.inputs.iter_mut().enumerate() {
            currents.push(measure(&values, &format!("input{i}_{j}"))?);
        }
        if let Some(hold) = Schedule::hold_of(points[j]) {
            for (n, volts) in readings.nodes.iter_mut().enumerate() {
                volts.push(measure(&values, &format!("node{n}_h{hold}"))?);
            }
        }
    }
    readings.levels = (0..plan.expected.len())
        .map(|n| measure(&values, &format!("level{n}")))
        .collect::<Result<Vec<_>>>()?;
    Ok(())
}

/// Runs the stages in order through `run`, which returns what ngspice printed, and stops after
/// the first stage whose hold settles. `source` names the run in errors.
pub fn run_stages(
    plan: &ReferencePlan,
    stages: &[Stage],
    source: &str,
    mut run: impl FnMut(&Stage) -> Result<String>,
) -> Result<ReferenceResult> {
    let mut readings = Readings::new(plan);
    for stage in stages {
        let output = run(stage)?;
        read_stage(plan, stage, &output, &mut readings).with_context(|| {
            format!(
                "in the output of {source} up to the hold of {:.3} us",
                plan.schedule.hold(stage.doubling) * 1e6
            )
        })?;
        let nodes = readings.node_samples(plan);
        if let Some(settled) = settle(&plan.schedule, &readings.supply, &nodes, stage.doubling)? {
            return evaluate_reference(plan, &readings, &settled);
        }
    }
    bail!("the stages of {source} end before the last hold of the schedule")
}

/// The deck and its stages, as the run sends them to ngspice.
fn script_text(deck: &str, stages: &[Stage]) -> String {
    let mut text = deck.to_string();
    for stage in stages {
        text.push_str(&stage.commands);
        text.push('\n');
    }
    text
}

pub fn simulate_reference(plan: &ReferencePlan, folder: &Path) -> Result<ReferenceResult> {
    let deck = reference_deck(plan)?;
    let stages = reference_stages(plan);
    let mut session = Session::start(folder, "reference.sp", &deck)?;
    let source = folder.display().to_string();
    let result = run_stages(plan, &stages, &source, |stage| session.command(&stage.commands))?;
    session.finish()?;
    Ok(result)
}

// cached under build/reference
pub fn run_reference(case: &ReferenceCase, build: &Path) -> Result<ReferenceResult> {
    let label = case.state.label();
    let context = format!(
        "reference run of {} ({}, {}, {} C) in state {label}",
        case.subckt.name, case.kit.flavour, case.kit.process, case.temperature
    );
    reference_cached(case, &label, build).context(context)
}

fn reference_cached(case: &ReferenceCase, label: &str, build: &Path) -> Result<ReferenceResult> {
    let plan = reference_plan(case, label)?;
    let deck = reference_deck(&plan)?;
    let script = script_text(&deck, &reference_stages(&plan));
    let key = CacheKey {
        cell: case.subckt.name.clone(),
        flavour: case.kit.flavour.name().to_string(),
        corner: case.kit.process.name().to_string(),
        temperature: case.temperature,
        state: label.to_string(),
        netlist_sha256: sha256_file(&case.subckt.file)?,
        card_sha256: case.kit.card_sha256.clone(),
        osdi_sha256: sha256_file(&case.kit.osdi)?,
        deck_sha256: sha256(script.as_bytes()),
        method_sha256: method_sha256(),
        ngspice: ngspice_version()?,
    };
    through_run_cache(
        &build.join("reference"),
        &key.stem(),
        |path| read_cache(path, &key, &plan.inputs),
        |run_folder| simulate_reference(&plan, run_folder),
        |path, result| write_cache(path, &key, result),
    )
}

/// A state held to the last hold of a schedule whatever the settling. Its value is the mean over
/// the samples of the last two doublings (t_K / 4 to t_K), because the samples of a settled run
/// scatter by up to 0.1 pA about their level. It measures how far an accepted reference lies from
/// a long hold, and is never cached.
pub fn long_hold(case: &ReferenceCase, schedule: Schedule, folder: &Path) -> Result<ReferenceResult> {
    ensure!(schedule.doublings >= 2, "a long hold needs at least two doublings");
    let label = case.state.label();
    let mut plan = reference_plan(case, &label)?;
    plan.schedule = schedule;
    let deck = reference_deck(&plan)?;
    let mut session = Session::start(folder, "reference.sp", &deck)?;
    let mut readings = Readings::new(&plan);
    for stage in reference_stages(&plan) {
        let output = session.command(&stage.commands)?;
        read_stage(&plan, &stage, &output, &mut readings)
            .with_context(|| format!("long hold of {} in state {label}", case.subckt.name))?;
    }
    session.finish()?;

    let from = 3u64 << (schedule.doublings - 2);
    let samples: Vec<usize> = schedule
        .points()
        .iter()
        .enumerate()
        .filter(|(_, &point)| point >= from)
        .map(|(sample, _)| sample)
        .collect();
    let values = samples
        .iter()
        .map(|&sample| {
            let settled = Settled {
                doubling: schedule.doublings,
                hold: schedule.hold(schedule.doublings),
                sample,
                current: *readings.supply.get(sample).context("the long hold read too few samples")?,
            };
            evaluate_reference(&plan, &readings, &settled)
        })
        .collect::<Result<Vec<_>>>()?;
    let count = values.len() as f64;
    let mean = |value: &dyn Fn(&ReferenceResult) -> f64| values.iter().map(value).sum::<f64>() / count;
    Ok(ReferenceResult {
        supply_current: mean(&|result| result.supply_current),
        input_currents: plan
            .inputs
            .iter()
            .map(|pin| (pin.clone(), mean(&|result| result.input_currents[pin])))
            .collect(),
        power: mean(&|result| result.power),
        hold: schedule.hold(schedule.doublings),
    })
}

fn reference_plan(case: &ReferenceCase, label: &str) -> Result<ReferencePlan> {
    let ground = case.subckt.bound_port(case.ports, "VSS")?;
    let sequence = write_sequence(case.spec, case.state)?;
    let last = sequence.last().context("the write sequence is empty")?;
    for (pin, value) in &case.state.inputs {
        ensure!(
            last.get(pin) == Some(value),
            "the write sequence does not end on the state's value of {pin}"
        );
    }
    Ok(ReferencePlan {
        title: format!(
            "{} {} {} C {label}",
            case.subckt.name, case.kit.process, case.temperature
        ),
        card: case.kit.card.clone(),
        osdi: case.kit.osdi.clone(),
        temperature: case.temperature,
        vdd: case.vdd,
        netlist: case.subckt.to_ngspice(Some((NODE_CAP, ground.as_str()))),
        cell: case.subckt.name.clone(),
        port_nodes: port_nodes(&case.subckt.ports, case.ports)?,
        inputs: case.spec.inputs().map(|pin| pin.name.clone()).collect(),
        outputs: case.spec.outputs().map(|pin| pin.name.clone()).collect(),
        sequence,
        expected: expected_levels(case.spec, case.state)?,
        still: case
            .spec
            .outputs()
            .map(|pin| pin.name.clone())
            .chain(case.subckt.internal_nodes())
            .collect(),
        schedule: Schedule::REFERENCE,
    })
}

// RESULT CACHE

/// Everything a cached reference result depends on. The checksum of the deck and its stages
/// covers the converted netlist, write sequence, schedule, supply and temperature, and that of the
/// method covers the settling rule, its constants, the power and the read-back.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CacheKey {
    pub cell: String,
    pub flavour: String,
    pub corner: String,
    pub temperature: f64,
    pub state: String,
    pub netlist_sha256: String,
    pub card_sha256: String,
    pub osdi_sha256: String,
    pub deck_sha256: String,
    pub method_sha256: String,
    pub ngspice: String,
}

impl CacheKey {
    // cache entry and run folder
    pub fn stem(&self) -> String {
        format!(
            "{}_{}_{}_{}c_{}",
            self.cell,
            self.flavour,
            self.corner.to_ascii_lowercase(),
            temperature_tag(self.temperature),
            self.state
        )
    }
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct CacheFile {
    key: CacheKey,
    result: CachedResult,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct CachedResult {
    supply_current: f64,
    power: f64,
    hold: f64,
    input_currents: BTreeMap<String, f64>,
}

/// The cached result when the file is sealed, parses and records exactly `key`. A file made from
/// other inputs is a miss, and one whose content fails its checksum or its checks is rejected.
pub fn read_cache(path: &Path, key: &CacheKey, inputs: &[String]) -> Result<Cached<ReferenceResult>> {
    read_sealed_toml(path, |file: CacheFile| {
        if &file.key != key {
            return Ok(None);
        }
        let result = file.result;
        if !result.input_currents.keys().eq(inputs.iter().collect::<BTreeSet<_>>()) {
            return Err("holds currents for other inputs than the cell's".to_string());
        }
        let values = [result.supply_current, result.power, result.hold];
        if !values
            .iter()
            .chain(result.input_currents.values())
            .all(|value| value.is_finite())
        {
            return Err("holds a value that is not a finite number".to_string());
        }
        Ok(Some(ReferenceResult {
            supply_current: result.supply_current,
            input_currents: result.input_currents,
            power: result.power,
            hold: result.hold,
        }))
    })
}

pub fn write_cache(path: &Path, key: &CacheKey, result: &ReferenceResult) -> Result<()> {
    let file = CacheFile {
        key: key.clone(),
        result: CachedResult {
            supply_current: result.supply_current,
            power: result.power,
            hold: result.hold,
            input_currents: result.input_currents.clone(),
        },
    };
    write_sealed_toml(path, &file)
}

// DECK NODES AND SOURCES

// a pin's own node, or a storage node inside the instance
fn probe_node(name: &str, inputs: &[String], outputs: &[String]) -> String {
    if inputs
        .iter()
        .chain(outputs)
        .any(|pin| pin.eq_ignore_ascii_case(name))
    {
        pin_node(name)
    } else {
        format!("xdut.{}", name.to_ascii_lowercase())
    }
}

// each vector for one period, edges of EDGE between them
fn write_points(levels: &[bool], low: f64, high: f64) -> Vec<(f64, f64)> {
    let voltage = |value: bool| if value { high } else { low };
    let mut points = vec![(0.0, voltage(levels[0]))];
    for (i, pair) in levels.windows(2).enumerate() {
        let time = (i + 1) as f64 * VECTOR_PERIOD;
        points.push((time, voltage(pair[0])));
        points.push((time + EDGE, voltage(pair[1])));
    }
    points
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checksum::seal;
    use crate::checksum::testing::{assert_every_change_misses, assert_set_aside_and_rerun, scratch};

    const PA: f64 = 1e-12;

    // The second review's case: two stack nodes pulling the supply current in opposite directions.
    fn two_modes(time: f64) -> f64 {
        (100.0 - 10.0 * (-time / 10e-6).exp() + 10.0 * (-time / 1e-6).exp()) * PA
    }

    fn samples(schedule: &Schedule, current: impl Fn(f64) -> f64) -> Vec<f64> {
        schedule.times().into_iter().map(current).collect()
    }

    // SETTLING

    #[test]
    fn schedule_points() {
        let schedule = Schedule {
            first: 3e-6,
            doublings: 2,
        };
        let times: Vec<f64> = schedule
            .times()
            .iter()
            .map(|t| (t * 1e7).round() / 10.0)
            .collect();
        assert_eq!(times, vec![1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0]);
        assert_eq!(Schedule::REFERENCE.times().len(), 25);
        let through: Vec<usize> = (0..=2).map(|k| schedule.samples_through(k)).collect();
        assert_eq!(through, vec![3, 5, 7]);
        assert_eq!(Schedule::REFERENCE.samples_through(2), 7);
        assert_eq!(Schedule::REFERENCE.samples_through(11), 25);
        assert!((Schedule::REFERENCE.hold(11) - 4.096e-3).abs() < 1e-12);
    }

    #[test]
    fn two_modes_rejected_at_the_review_samples() {
        let thirds = [two_modes(1e-6), two_modes(2e-6), two_modes(3e-6)];
        let read: Vec<f64> = thirds
            .iter()
            .map(|value| (value / PA * 100.0).round() / 100.0)
            .collect();
        assert_eq!(read, vec![94.63, 93.17, 93.09]);
        // The three samples alone would pass.
        assert!(remainder(thirds).unwrap() < SETTLED * thirds[2]);
        // The doublings 0.75 to 1.5 to 3 us do not.
        let holds = [two_modes(0.75e-6), two_modes(1.5e-6), two_modes(3e-6)];
        let why = judge(holds, thirds, &[]).unwrap_err();
        assert!(why.contains("doubling"), "{why}");
    }

    #[test]
    fn two_modes_accepted_once_the_doublings_settle() {
        // With t_k = 0.75 us * 2^k, k = 2 puts the three samples at 1, 2 and 3 us.
        let schedule = Schedule {
            first: 0.75e-6,
            doublings: 8,
        };
        let settled = settle(&schedule, &samples(&schedule, two_modes), &[], 8)
            .unwrap()
            .unwrap();
        assert_eq!(settled.doubling, 8);
        assert!((settled.hold - 192e-6).abs() < 1e-12);
        assert!((settled.current - 100.0 * PA).abs() < SETTLED * 100.0 * PA);

        let short = Schedule {
            first: 0.75e-6,
            doublings: 7,
        };
        let error = settle(&short, &samples(&short, two_modes), &[], 7).unwrap_err();
        assert!(format!("{error}").contains("did not settle"), "{error}");
    }

    #[test]
    fn remainder_limit() {
        // r = 1/2, so the remainder equals the second step; 0.1% of 1 nA is 1 pA.
        let steady = [1000.0 * PA; 3];
        let within = [(1000.0 - 3.0 * 0.999) * PA, (1000.0 - 0.999) * PA, 1000.0 * PA];
        let beyond = [(1000.0 - 3.0 * 1.001) * PA, (1000.0 - 1.001) * PA, 1000.0 * PA];
        assert!(judge(steady, within, &[]).is_ok());
        assert!(judge(steady, beyond, &[]).unwrap_err().contains("remainder"));
    }

    #[test]
    fn doubling_limit() {
        // Each change is taken against the later of its two currents.
        let later = 1000.0 * PA;
        let steady = [later; 3];
        let inside = later * (1.0 - 0.000999);
        let past = later * (1.0 - 0.001001);
        assert!(judge([inside, later, later], steady, &[]).is_ok());
        assert!(judge([past, later, later], steady, &[])
            .unwrap_err()
            .contains("doubling"));

        let end_inside = later / (1.0 - 0.000999);
        let end_past = later / (1.0 - 0.001001);
        assert!(judge([later, later, end_inside], [end_inside; 3], &[]).is_ok());
        assert!(judge([later, later, end_past], [end_past; 3], &[])
            .unwrap_err()
            .contains("doubling"));
    }

    #[test]
    fn resolution_floor_of_a_small_current() {
        // At 100 pA a change of 0.19 pA is 0.19% yet below RESOLUTION, and 0.21 pA is not.
        let later = 100.0 * PA;
        let steady = [later; 3];
        assert!(judge([later - 0.19 * PA, later, later], steady, &[]).is_ok());
        assert!(judge([later - 0.21 * PA, later, later], steady, &[])
            .unwrap_err()
            .contains("doubling"));
    }

    #[test]
    fn ratio_outside_zero_to_one_fails() {
        let turning = [100.0 * PA, 101.0 * PA, 100.5 * PA]; // r = -0.5
        let growing = [100.0 * PA, 100.5 * PA, 101.5 * PA]; // r = 2
        let starting = [100.0 * PA, 100.0 * PA, 100.5 * PA]; // dI1 = 0
        for thirds in [turning, growing, starting] {
            assert!(remainder(thirds).unwrap_err().contains("outside 0 to 1"));
        }
    }

    #[test]
    fn zero_change_is_settled() {
        assert_eq!(remainder([99.0 * PA, 100.0 * PA, 100.0 * PA]), Ok(0.0));
        assert_eq!(
            remainder([99.0 * PA, 100.0 * PA, 100.0 * PA + RESOLUTION]),
            Ok(0.0)
        );
        // Just above the resolution the ratio applies: r = 0.21 / -1 lies outside 0 to 1.
        assert!(remainder([101.0 * PA, 100.0 * PA, 100.21 * PA]).is_err());
    }

    #[test]
    fn garbled_samples_fail() {
        let schedule = Schedule::REFERENCE;
        assert!(settle(&schedule, &[100.0 * PA; 18], &[], 8).is_err());
        let mut currents = vec![100.0 * PA; 19];
        assert!(settle(&schedule, &currents, &[], 8).unwrap().is_some());
        assert!(settle(&schedule, &currents, &[], 9).is_err());
        assert!(settle(&schedule, &currents[..8], &[], 2).is_err());
        assert!(settle(&schedule, &currents[..7], &[], 2).unwrap().is_some());
        currents[4] = f64::NAN;
        assert!(settle(&schedule, &currents, &[], 8).is_err());
        assert!(settle(&schedule, &currents[..7], &[], 2).is_err());
    }

    #[test]
    fn open_until_the_last_hold() {
        // two_modes on the reference schedule settles at none of the holds up to 16 us.
        let schedule = Schedule::REFERENCE;
        let currents = samples(&schedule, two_modes);
        for k in 2..=3 {
            let count = schedule.samples_through(k);
            assert_eq!(settle(&schedule, &currents[..count], &[], k).unwrap(), None);
        }
        let short = Schedule {
            first: 2e-6,
            doublings: 3,
        };
        let error = settle(&short, &currents[..9], &[], 3).unwrap_err();
        assert!(format!("{error}").contains("did not settle within 3 doublings"), "{error}");
    }

    // A node of `nodes` still except for its moves over the two doublings to t_2.
    fn moved(first: f64, second: f64) -> [f64; 3] {
        [-0.5, -0.5 + first, -0.5 + first + second]
    }

    #[test]
    fn node_move_limit() {
        let steady = [100.0 * PA; 3];
        for sign in [1.0, -1.0] {
            let inside = sign * STILL * 0.999;
            let past = sign * STILL * 1.001;
            assert!(judge(steady, steady, &[("pd5", moved(inside, 0.0))]).is_ok());
            assert!(judge(steady, steady, &[("pd5", moved(0.0, inside))]).is_ok());
            for volts in [moved(past, 0.0), moved(0.0, past)] {
                let why = judge(steady, steady, &[("pd5", volts)]).unwrap_err();
                assert!(why.contains("node pd5 moved"), "{why}");
            }
        }
    }

    #[test]
    fn largest_node_move_is_named() {
        let steady = [100.0 * PA; 3];
        let small = ("net58", moved(0.02, 0.0));
        let large = ("net59", moved(0.0, -0.03));
        for nodes in [[small, large], [large, small]] {
            let why = judge(steady, steady, &nodes).unwrap_err();
            assert_eq!(why, "node net59 moved by -30.00 mV in a doubling of the hold");
        }
    }

    // DFFASRHQNx1 R at TT 25 C, CLK = D = RESETN = SETN = 0: the reference deck held 4.1 ms in
    // ngspice-45, the supply current at every sample up to the 64 us hold and net58 at the holds
    // from 2 us. The supply current is flat from 2 to 8 us while net58 falls from -0.48 to
    // -0.61 V (VSS at -0.7 V), and it rises 0.74% once net58 arrives. The mean over the samples
    // from 1 to 4.1 ms is 290.8248 pA.
    const PLATEAU_SUPPLY: [f64; 13] = [
        280.0081, 286.6809, 288.4538, 288.7339, 288.5371, 288.5039, 288.6637, 289.3145, 290.7656, 290.8588,
        290.7374, 290.7904, 290.8594,
    ];
    const PLATEAU_NET58: [f64; 6] = [-0.479404, -0.526257, -0.606079, -0.670155, -0.669932, -0.670814];

    #[test]
    fn plateau_is_not_accepted() {
        let schedule = Schedule::REFERENCE;
        let supply = PLATEAU_SUPPLY.map(|value| value * PA);
        let net58 = [NodeSamples {
            name: "net58",
            volts: &PLATEAU_NET58,
        }];

        // The current alone settles at 8 us, 0.74% below the long hold.
        let current_alone = settle(&schedule, &supply[..7], &[], 2).unwrap().unwrap();
        assert_eq!(current_alone.doubling, 2);

        for k in 2..=4 {
            let count = schedule.samples_through(k);
            let nodes = [NodeSamples {
                name: "net58",
                volts: &PLATEAU_NET58[..k as usize + 1],
            }];
            assert_eq!(settle(&schedule, &supply[..count], &nodes, k).unwrap(), None);
        }
        let settled = settle(&schedule, &supply, &net58, 5).unwrap().unwrap();
        assert_eq!(settled.doubling, 5);
        assert!((settled.hold - 64e-6).abs() < 1e-12);
        let long_hold = 290.8248 * PA;
        assert!((settled.current / long_hold - 1.0).abs() < 1e-3, "{settled:?}");
    }

    #[test]
    fn garbled_node_samples_fail() {
        let schedule = Schedule::REFERENCE;
        let supply = [100.0 * PA; 7];
        let node = |volts: &'static [f64]| [NodeSamples { name: "pd1", volts }];
        assert!(settle(&schedule, &supply, &node(&[-0.7; 3]), 2).unwrap().is_some());
        for wrong in [&[-0.7; 2][..], &[-0.7; 4][..]] {
            let error = settle(&schedule, &supply, &node(wrong), 2).unwrap_err();
            assert!(format!("{error}").contains("node pd1"), "{error}");
        }
        let error = settle(&schedule, &supply, &node(&[-0.7, f64::NAN, -0.7]), 2).unwrap_err();
        assert!(format!("{error}").contains("node pd1 is NaN"), "{error}");
    }

    #[test]
    fn holds_among_the_sample_points() {
        let holds: Vec<Option<u32>> = Schedule::REFERENCE.points()[..9].iter().map(|&p| Schedule::hold_of(p)).collect();
        assert_eq!(holds, vec![None, None, Some(0), None, Some(1), None, Some(2), None, Some(3)]);
    }

    // DECK AND STAGES

    fn vector(clk: bool, d: bool) -> BTreeMap<String, bool> {
        BTreeMap::from([("CLK".to_string(), clk), ("D".to_string(), d)])
    }

    fn plan() -> ReferencePlan {
        ReferencePlan {
            title: "DFFHQNx2_ASAP7_75t_R TT 25 C CLK1_D1_IQ1".into(),
            card: PathBuf::from("/kit/7nm_TT.pm"),
            osdi: PathBuf::from("/kit/bsimcmg.osdi"),
            temperature: 25.0,
            vdd: 0.7,
            netlist: ".SUBCKT DFF CLK D QN VDD VSS\n.ENDS\n".into(),
            cell: "DFF".into(),
            port_nodes: ["clk", "d", "qn", "vdd", "vss"].map(String::from).to_vec(),
            inputs: vec!["CLK".into(), "D".into()],
            outputs: vec!["QN".into()],
            sequence: vec![
                vector(false, true),
                vector(true, true),
                vector(true, true),
                vector(true, false),
            ],
            expected: BTreeMap::from([("QN".into(), false), ("net32".into(), true)]),
            still: vec!["QN".into(), "net32".into()],
            schedule: Schedule::REFERENCE,
        }
    }

    // a stage's samples of a supply current over the hold, inputs flat, both states right
    fn printout(plan: &ReferencePlan, stage: &Stage, current: impl Fn(f64) -> f64) -> String {
        printout_moving(plan, stage, current, |_| 0.0)
    }

    // as printout, with net32 at VDD plus `net32(t)`
    fn printout_moving(
        plan: &ReferencePlan,
        stage: &Stage,
        current: impl Fn(f64) -> f64,
        net32: impl Fn(f64) -> f64,
    ) -> String {
        let times = plan.schedule.times();
        let points = plan.schedule.points();
        let mut text = String::from("ngspice 12 -> resume\nDoing analysis at TEMP = 25.000000\n");
        for j in stage.samples.clone() {
            text.push_str(&format!("ngspice 13 -> meas tran supply_{j} find supply at=1e-6\n"));
            text.push_str(&format!("supply_{j}            =  {:.6e}\n", current(times[j])));
            text.push_str(&format!("input0_{j}            =  1.000000e-12\n"));
            text.push_str(&format!("input1_{j}            =  -2.000000e-12\n"));
            if let Some(hold) = Schedule::hold_of(points[j]) {
                text.push_str(&format!("node0_h{hold}            =  -7.000000e-01\n"));
                text.push_str(&format!("node1_h{hold}            =  {:.6e}\n", net32(times[j])));
            }
        }
        text.push_str("level0              =  1.000000e-07\nlevel1              =  6.999000e-01\n");
        text
    }

    // the result and the holds of the stages that ran
    fn staged(plan: &ReferencePlan, current: impl Fn(f64) -> f64) -> (Result<ReferenceResult>, Vec<u32>) {
        let mut ran = Vec::new();
        let result = run_stages(plan, &reference_stages(plan), "test", |stage| {
            ran.push(stage.doubling);
            Ok(printout(plan, stage, &current))
        });
        (result, ran)
    }

    #[test]
    fn reference_deck_fills() {
        let plan = plan();
        let deck = reference_deck(&plan).unwrap();
        assert!(deck.starts_with("OTIS reference run DFFHQNx2_ASAP7_75t_R TT 25 C CLK1_D1_IQ1\n"));
        assert!(deck.contains(".include /kit/7nm_TT.pm\n.temp 25\n"));
        assert!(deck.contains("pre_osdi /kit/bsimcmg.osdi\n.endc"));
        assert!(deck.contains("VVSS vss 0 -0.7"));
        assert!(deck.contains("XDUT clk d qn vdd vss DFF"));
        assert!(deck.contains("cload_qn qn vss 1e-16"));
        assert!(deck.contains("botis_time otis_time 0 v=time"));
        // CLK low, then high from 500 ps on; D high until its last edge at 1.5 ns.
        assert!(deck.contains(
            "Vclk clk 0 pwl(0e0 -0.7 5e-10 -0.7 5.05e-10 0 1e-9 0 1.005e-9 0 1.5e-9 0 1.505e-9 0)"
        ));
        assert!(deck.contains(
            "Vd d 0 pwl(0e0 0 5e-10 0 5.05e-10 0 1e-9 0 1.005e-9 0 1.5e-9 0 1.505e-9 -0.7)"
        ));
        assert!(deck.contains(".tran 1e-12 4.097001505e-3 0 1e-6 uic"));
        assert!(!deck.contains("meas") && !deck.contains('@'));
    }

    #[test]
    fn reference_deck_needs_every_pin_in_every_vector() {
        let mut plan = plan();
        plan.sequence[2].remove("D");
        let error = reference_deck(&plan).unwrap_err();
        assert!(format!("{error}").contains("vector 2"), "{error}");
    }

    #[test]
    fn stages_run_on_from_hold_to_hold() {
        let plan = plan();
        let stages = reference_stages(&plan);
        let holds: Vec<u32> = stages.iter().map(|stage| stage.doubling).collect();
        assert_eq!(holds, (2..=11).collect::<Vec<_>>());
        assert_eq!(stages[0].samples, 0..7);
        assert_eq!(stages[1].samples, 7..9);
        assert_eq!(stages[9].samples, 23..25);

        // The hold starts at 1.505 ns, and t_2 is 8 us.
        let first = &stages[0].commands;
        assert!(first.starts_with("stop when v(otis_time) > 8.001505e-6\nrun\nlet supply = -i(vvdd)\n"));
        assert!(first.contains("let probe0 = v(qn) - v(vss)\nlet probe1 = v(xdut.net32) - v(vss)"));
        let sample = seconds(1.505e-9 + 2e-6 / 3.0);
        assert!(first.contains(&format!("meas tran supply_0 find supply at={sample}")));
        assert!(first.contains("meas tran input1_6 find input1 at=8.001505e-6"));
        assert!(first.contains("meas tran level1 find probe1 at=8.001505e-6"));
        assert!(first.contains("meas tran node0_h2 find v(qn) at=8.001505e-6"));
        assert!(first.contains("meas tran node1_h2 find v(xdut.net32) at=8.001505e-6"));
        assert!(first.contains("meas tran node1_h0 find v(xdut.net32) at=2.001505e-6"));
        // two nodes at the holds t_0, t_1 and t_2, none at the thirds
        assert_eq!(first.matches("meas tran node").count(), 6);
        assert!(!first.contains("delete") && !first.contains("resume"));

        let middle = &stages[1].commands;
        assert!(middle.starts_with("delete all\nstop when v(otis_time) > 1.6001505e-5\nresume\n"));
        assert!(middle.contains("meas tran supply_8 find supply at=1.6001505e-5"));
        assert!(!middle.contains("supply_6 ") && !middle.contains("supply_9 "));

        // The last stage runs to the deck's stop time.
        let last = &stages[9].commands;
        assert!(last.starts_with("delete all\nresume\n"));
        assert!(!last.contains("stop when"));
        assert!(last.contains("meas tran level1 find probe1 at=4.096001505e-3"));

        // supply and two inputs a sample, two nodes a hold, two levels a stage
        let measures: usize = stages.iter().map(|stage| stage.commands.matches("meas tran ").count()).sum();
        assert_eq!(measures, 25 * 3 + 12 * 2 + 10 * 2);
    }

    #[test]
    fn stages_stop_at_the_first_hold() {
        let plan = plan();
        let (result, ran) = staged(&plan, |_| 250.0 * PA);
        let result = result.unwrap();
        assert_eq!(ran, vec![2]);
        assert_eq!(result.supply_current, 2.5e-10);
        assert!((result.hold - 8e-6).abs() < 1e-15);
        // D ends low, so only VDD and CLK deliver power.
        assert!((result.power - 0.7 * (2.5e-10 + 1e-12)).abs() < 1e-24);
        assert_eq!(result.input_currents["D"], -2e-12);
    }

    #[test]
    fn stages_stop_at_the_first_settled_hold_between() {
        // Settles at t_5 = 64 us, as the whole schedule judges it.
        let decay = |time: f64| (100.0 + 10.0 * (-time / 4e-6).exp()) * PA;
        let plan = plan();
        let whole = settle(&plan.schedule, &samples(&plan.schedule, decay), &[], 11)
            .unwrap()
            .unwrap();
        assert_eq!(whole.doubling, 5);
        let (result, ran) = staged(&plan, decay);
        let result = result.unwrap();
        assert_eq!(ran, vec![2, 3, 4, 5]);
        assert_eq!(result.hold, whole.hold);
        // printed to seven digits
        assert!((result.supply_current - whole.current).abs() < 1e-6 * whole.current);
    }

    #[test]
    fn stages_run_to_the_last_hold() {
        let mut plan = plan();
        plan.schedule = Schedule {
            first: 0.75e-6,
            doublings: 8,
        };
        let (result, ran) = staged(&plan, two_modes);
        assert_eq!(ran, (2..=8).collect::<Vec<_>>());
        assert!((result.unwrap().hold - 192e-6).abs() < 1e-12);
    }

    #[test]
    fn stages_that_never_settle_fail() {
        let mut plan = plan();
        plan.schedule = Schedule {
            first: 0.75e-6,
            doublings: 7,
        };
        let (result, ran) = staged(&plan, two_modes);
        assert_eq!(ran, (2..=7).collect::<Vec<_>>());
        let error = format!("{:#}", result.unwrap_err());
        let whole = settle(&plan.schedule, &samples(&plan.schedule, two_modes), &[], 7).unwrap_err();
        assert_eq!(error, format!("{whole:#}"));
        let start = "the run did not settle within 7 doublings of a 0.750 us hold";
        assert!(error.starts_with(start), "{error}");
    }

    #[test]
    fn missing_or_garbled_sample_fails() {
        // The current does not settle by t_3, so the stage to t_3 runs and its fault ends the run.
        let plan = plan();
        let stages = reference_stages(&plan);
        let good = printout(&plan, &stages[1], two_modes);
        let supply_8 = good.lines().find(|line| line.starts_with("supply_8 ")).unwrap().to_string();
        let failed = " meas tran supply_8 find supply at=1.6001505e-5 failed!\n";
        let missing = good.replace(&format!("{supply_8}\n"), failed);
        let garbled = good.replace(&supply_8, &supply_8.replace('e', "x"));
        let not_number = good.replace(&supply_8, "supply_8            =  nan");
        let no_input = good.replace("input1_7            =  -2.000000e-12\n", "");
        let no_level = good.replace("level1              =  6.999000e-01\n", "");
        for (output, name) in [
            (missing, "supply_8"),
            (garbled, "supply_8"),
            (not_number, "supply_8"),
            (no_input, "input1_7"),
            (no_level, "level1"),
        ] {
            let mut ran = Vec::new();
            let result = run_stages(&plan, &stages, "test", |stage| {
                ran.push(stage.doubling);
                Ok(if stage.doubling == 3 {
                    output.clone()
                } else {
                    printout(&plan, stage, two_modes)
                })
            });
            let error = format!("{:#}", result.unwrap_err());
            assert!(error.contains(name) && error.contains("up to the hold of 16.000 us"), "{error}");
            assert_eq!(ran, vec![2, 3]);
        }

        // An ngspice error in a stage ends the run there.
        let mut ran = Vec::new();
        let result = run_stages(&plan, &stages, "test", |stage| {
            ran.push(stage.doubling);
            ensure!(stage.doubling < 3, "ngspice reported an error");
            Ok(printout(&plan, stage, two_modes))
        });
        assert!(format!("{}", result.unwrap_err()).contains("ngspice reported an error"));
        assert_eq!(ran, vec![2, 3]);
    }

    #[test]
    fn wrong_state_fails() {
        let plan = plan();
        let stages = reference_stages(&plan);
        let mut readings = Readings::new(&plan);
        read_stage(&plan, &stages[0], &printout(&plan, &stages[0], |_| 250.0 * PA), &mut readings).unwrap();
        let settled = settle(&plan.schedule, &readings.supply, &[], 2).unwrap().unwrap();
        readings.levels[0] = 0.0699;
        assert!(evaluate_reference(&plan, &readings, &settled).is_ok());
        readings.levels[0] = 0.0701;
        let error = evaluate_reference(&plan, &readings, &settled).unwrap_err();
        assert!(format!("{error}").contains("QN"), "{error}");
        readings.levels[0] = 0.0;
        readings.levels[1] = 0.7 - 0.0699;
        assert!(evaluate_reference(&plan, &readings, &settled).is_ok());
        readings.levels[1] = 0.7 - 0.0701;
        let error = evaluate_reference(&plan, &readings, &settled).unwrap_err();
        assert!(format!("{error}").contains("net32"), "{error}");

        // A stage read out of order
        let skipped = printout(&plan, &stages[2], |_| 250.0 * PA);
        let error = read_stage(&plan, &stages[2], &skipped, &mut readings).unwrap_err();
        assert!(format!("{error}").contains("do not end where"), "{error}");
    }

    // CACHE

    fn key() -> CacheKey {
        CacheKey {
            cell: "DFFHQNx2_ASAP7_75t_R".into(),
            flavour: "R".into(),
            corner: "TT".into(),
            temperature: 25.0,
            state: "CLK1_D1_IQ1".into(),
            netlist_sha256: "a1".into(),
            card_sha256: "b2".into(),
            osdi_sha256: "c3".into(),
            deck_sha256: "d4".into(),
            method_sha256: "e5".into(),
            ngspice: "ngspice-45".into(),
        }
    }

    fn result() -> ReferenceResult {
        ReferenceResult {
            supply_current: 2.6145e-10,
            input_currents: BTreeMap::from([("CLK".into(), 1.124e-12), ("D".into(), 1.658e-12)]),
            power: 1.84962e-10,
            hold: 6.4e-5,
        }
    }

    fn pins() -> Vec<String> {
        vec!["CLK".into(), "D".into()]
    }

    fn hit(path: &Path, key: &CacheKey) -> Option<ReferenceResult> {
        match read_cache(path, key, &pins()).unwrap() {
            Cached::Hit(result) => Some(result),
            _ => None,
        }
    }

    fn rejection(path: &Path) -> String {
        match read_cache(path, &key(), &pins()).unwrap() {
            Cached::Rejected(reason) => reason,
            other => panic!("{} was not rejected: {other:?}", path.display()),
        }
    }

    #[test]
    fn cache_round_trip() {
        let path = scratch("reference", "round").join("entry.toml");
        assert_eq!(read_cache(&path, &key(), &pins()).unwrap(), Cached::Miss);
        write_cache(&path, &key(), &result()).unwrap();
        let read = hit(&path, &key()).unwrap();
        assert_eq!(read, result());
        let stored = result();
        for (read, stored) in [
            (read.supply_current, stored.supply_current),
            (read.power, stored.power),
            (read.hold, stored.hold),
            (read.input_currents["CLK"], stored.input_currents["CLK"]),
            (read.input_currents["D"], stored.input_currents["D"]),
        ] {
            assert_eq!(read.to_bits(), stored.to_bits());
        }
        assert_eq!(key().stem(), "DFFHQNx2_ASAP7_75t_R_R_tt_25c_CLK1_D1_IQ1");
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("sha256 = \""), "{text}");
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn cache_key_changes_with_every_input() {
        let path = scratch("reference", "key").join("entry.toml");
        write_cache(&path, &key(), &result()).unwrap();
        let changes: [fn(&mut CacheKey); 11] = [
            |key| key.cell = "DFFHQNx2_ASAP7_75t_L".into(),
            |key| key.flavour = "L".into(),
            |key| key.corner = "FF".into(),
            |key| key.temperature = 90.0,
            |key| key.state = "CLK1_D1_IQ0".into(),
            |key| key.netlist_sha256 = "a2".into(),
            |key| key.card_sha256 = "b3".into(),
            |key| key.osdi_sha256 = "c4".into(),
            |key| key.deck_sha256 = "d5".into(),
            |key| key.method_sha256 = "e6".into(),
            |key| key.ngspice = "ngspice-44".into(),
        ];
        assert_every_change_misses(&key(), &changes, |other| read_cache(&path, other, &pins()));
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn edited_cache_is_rejected() {
        let path = scratch("reference", "edited").join("entry.toml");
        write_cache(&path, &key(), &result()).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let power = format!("power = {}", result().power);
        let raised = format!("power = {}", result().power * 1.035);
        assert!(text.contains(&power), "{text}");
        std::fs::write(&path, text.replace(&power, &raised)).unwrap();
        assert_eq!(rejection(&path), "checksum does not match");

        let cut = &text[..text.len() * 2 / 3];
        std::fs::write(&path, cut).unwrap();
        assert_eq!(rejection(&path), "checksum does not match");
        std::fs::write(&path, &text[..20]).unwrap();
        assert_eq!(rejection(&path), format!("has no checksum line, line 1 is '{}'", &text[..20]));
        std::fs::write(&path, "").unwrap();
        assert_eq!(rejection(&path), "is empty");

        // The file before seals, which the lookup cannot trust
        std::fs::write(&path, text.split_once('\n').unwrap().1).unwrap();
        assert_eq!(rejection(&path), "has no checksum line, line 1 is '[key]'");
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn sealed_but_wrong_content_is_rejected() {
        let path = scratch("reference", "content").join("entry.toml");
        write_cache(&path, &key(), &result()).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let body = text.split_once('\n').unwrap().1;
        for (broken, reason) in [
            (body.replace("supply_current", "supply"), "does not parse"),
            (body.replace("power = ", "power = \"x\"\n#"), "does not parse"),
            (format!("extra = 1\n{body}"), "does not parse"),
            (body.replace("\nD = ", "\nSE = "), "holds currents for other inputs"),
            (body.replace(&format!("hold = {}", result().hold), "hold = nan"), "holds a value that is not"),
        ] {
            std::fs::write(&path, seal(&broken)).unwrap();
            let why = rejection(&path);
            assert!(why.starts_with(reason), "{why}");
            assert!(!why.contains('\n'), "{why}");
        }
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn rejected_cache_is_set_aside_and_rerun() {
        let folder = scratch("reference", "aside");
        let mut other = key();
        other.card_sha256 = "b3".into();

        // A supply current raised by 3.5 % under the old checksum
        let current = format!("supply_current = {}", result().supply_current);
        let raised = format!("supply_current = {}", result().supply_current * 1.035);
        assert_set_aside_and_rerun(
            &folder,
            [&key(), &other],
            &result(),
            (&current, &raised),
            |path, key| read_cache(path, key, &pins()),
            write_cache,
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // An entry made by the method with one constant changed is a miss, and the state runs again.
    #[test]
    fn a_changed_settling_constant_runs_again() {
        assert_eq!(method_sha256(), sha256(method_text().as_bytes()));
        let constants = [
            ("pub const SETTLED: f64 = 0.001;", "pub const SETTLED: f64 = 0.005;"),
            ("pub const RESOLUTION: f64 = 0.2e-12;", "pub const RESOLUTION: f64 = 0.3e-12;"),
            ("pub const STILL: f64 = 10e-3;", "pub const STILL: f64 = 20e-3;"),
            ("doublings: 11,", "doublings: 8,"),
        ];
        let folder = scratch("reference", "method");
        let path = folder.join("entry.toml");
        for (now, before) in constants {
            let text = method_text();
            assert!(text.contains(now), "{now}");
            let mut old = key();
            old.method_sha256 = sha256(text.replacen(now, before, 1).as_bytes());
            let mut new = key();
            new.method_sha256 = method_sha256();

            let _ = std::fs::remove_file(&path);
            write_cache(&path, &old, &result()).unwrap();
            let runs = std::cell::Cell::new(0);
            let run = || {
                runs.set(runs.get() + 1);
                Ok(result())
            };
            let read = |path: &Path| read_cache(path, &new, &pins());
            crate::checksum::through_cache(&path, read, run, |path, entry| write_cache(path, &new, entry)).unwrap();
            assert_eq!(runs.get(), 1, "{now}");
            assert!(hit(&path, &new).is_some());
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn stages_run_while_a_node_moves() {
        // net32 falls 50 mV a doubling until 32 us and is still from then on
        let plan = plan();
        let net32 = |time: f64| -0.05 * (time.min(32e-6) / 2e-6).log2();
        let mut ran = Vec::new();
        let result = run_stages(&plan, &reference_stages(&plan), "test", |stage| {
            ran.push(stage.doubling);
            Ok(printout_moving(&plan, stage, |_| 250.0 * PA, net32))
        })
        .unwrap();
        assert_eq!(ran, vec![2, 3, 4, 5, 6]);
        assert!((result.hold - 128e-6).abs() < 1e-12);
    }
}
