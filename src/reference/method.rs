use super::{Readings, ReferencePlan, ReferenceResult};
use crate::checksum::sha256;
use crate::deck::check_level;
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;

// SETTLING

// largest relative change of a doubling, and largest relative remainder
pub const SETTLED: f64 = 0.001;

/// A change of the supply current of at most this counts as zero, A. It lies above the scatter
/// between time points of a settled run, which was at most 0.075 pA rms in the DFFHQNx2 probes
/// at 25 and 90 C.
pub const RESOLUTION: f64 = 0.2e-12;

/// Largest change of any node voltage over a doubling of the hold that counts as still, V.
/// A floating node between two off devices can travel for tens of microseconds (a millisecond
/// at -40 C) while the supply current hardly moves, and the current changes only when the node
/// comes near its end. Such a plateau moved its node by 46 to 143 mV a doubling in the R cells
/// at TT 25 C, FF 0 C and TT -10 C. A settled floating node scatters by up to 6 mV between
/// samples at -40 C, so a smaller limit would keep settled runs open.
pub const STILL: f64 = 10e-3;

/// Hold times t_k = first * 2^k, k = 0 to doublings, counted from the end of the last edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Schedule {
    pub first: f64,
    pub doublings: u32,
}

impl Schedule {
    /// Up to a 4.1 ms hold, which a floating node at -40 C can need.
    pub const REFERENCE: Schedule = Schedule {
        first: 2e-6,
        doublings: 11,
    };

    pub fn hold(&self, k: u32) -> f64 {
        self.first * 2f64.powi(k as i32)
    }

    /// Sample points in units of first / 3, ascending: every t_k / 3 and t_k, and 2 t_K / 3.
    /// As integers, each check finds its samples without comparing floating-point times.
    pub(super) fn points(&self) -> Vec<u64> {
        let mut points: Vec<u64> = (0..=self.doublings + 1)
            .map(|k| 1u64 << k)
            .chain((0..=self.doublings).map(|k| 3u64 << k))
            .collect();
        points.sort_unstable();
        points
    }

    /// k where the sample point is the hold t_k, none for t_k / 3 and 2 t_K / 3.
    pub fn hold_of(point: u64) -> Option<u32> {
        (point.is_multiple_of(3) && (point / 3).is_power_of_two()).then(|| (point / 3).trailing_zeros())
    }

    /// How many of the sample points lie at or before t_k.
    pub fn samples_through(&self, k: u32) -> usize {
        self.points().partition_point(|&point| point <= 3 << k)
    }

    // s after the start of the hold, ascending
    pub fn times(&self) -> Vec<f64> {
        self.points()
            .iter()
            .map(|&point| point as f64 * self.first / 3.0)
            .collect()
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settled {
    pub doubling: u32, // k of the accepted hold t_k
    pub hold: f64,
    pub sample: usize, // index of t_k in Schedule::times
    pub current: f64,
}

/// The voltages of one node at the holds t_0, t_1 and on, V.
#[derive(Clone, Copy, Debug)]
pub struct NodeSamples<'a> {
    pub name: &'a str,
    pub volts: &'a [f64],
}

/// The first hold t_j (2 <= j <= k) at which the run counts as settled:
/// - each of the two doublings t_(j-2) to t_(j-1) and t_(j-1) to t_j changed the supply current
///   by at most RESOLUTION or by less than SETTLED of the later value,
/// - the three samples at t_j / 3, 2 t_j / 3 and t_j leave a remainder (see `remainder`) below
///   SETTLED of the current at t_j, and
/// - neither doubling moved any node of `nodes` by more than STILL.
///
/// `currents` holds a sample at each of `schedule.times()` up to t_k, and each node a voltage at
/// each hold t_0 to t_k. None means that no hold up to t_k settled and a later one remains, and when t_k is the
/// schedule's last hold that is an error.
pub fn settle(schedule: &Schedule, currents: &[f64], nodes: &[NodeSamples], k: u32) -> Result<Option<Settled>> {
    ensure!(
        k <= schedule.doublings,
        "hold t_{k} lies beyond the schedule's {} doublings",
        schedule.doublings
    );
    let points = schedule.points();
    let count = schedule.samples_through(k);
    ensure!(
        currents.len() == count,
        "{} supply current samples where the holds up to {:.3} us have {count}",
        currents.len(),
        schedule.hold(k) * 1e6
    );
    if let Some(bad) = currents.iter().find(|value| !value.is_finite()) {
        bail!("a supply current sample is {bad}");
    }
    for node in nodes {
        ensure!(
            node.volts.len() == k as usize + 1,
            "{} voltage samples of node {} where the holds up to {:.3} us are {}",
            node.volts.len(),
            node.name,
            schedule.hold(k) * 1e6,
            k + 1
        );
        if let Some(bad) = node.volts.iter().find(|value| !value.is_finite()) {
            bail!("a voltage sample of node {} is {bad}", node.name);
        }
    }
    let index = |point: u64| {
        points
            .binary_search(&point)
            .expect("sample point of the schedule")
    };
    let at = |samples: &[f64], point: u64| samples[index(point)];

    let mut reason = String::from("fewer than three holds");
    for j in 2..=k {
        let hold_points = [3 << (j - 2), 3 << (j - 1), 3 << j];
        let holds = hold_points.map(|point| at(currents, point));
        let thirds = [1 << j, 1 << (j + 1), 3 << j].map(|point| at(currents, point));
        let node_holds: Vec<(&str, [f64; 3])> = nodes
            .iter()
            .map(|node| (node.name, [j - 2, j - 1, j].map(|hold| node.volts[hold as usize])))
            .collect();
        match judge(holds, thirds, &node_holds) {
            Ok(()) => {
                return Ok(Some(Settled {
                    doubling: j,
                    hold: schedule.hold(j),
                    sample: index(3 << j),
                    current: at(currents, 3 << j),
                }))
            }
            Err(why) => reason = why,
        }
    }
    if k < schedule.doublings {
        return Ok(None);
    }
    bail!(
        "the run did not settle within {} doublings of a {:.3} us hold; at {:.3} us {reason}",
        schedule.doublings,
        schedule.first * 1e6,
        schedule.hold(schedule.doublings) * 1e6
    )
}

/// Whether the hold ending at holds[2] (which equals thirds[2]) counts as settled, with the reason
/// when it does not. `holds` are the supply currents at t_(k-2), t_(k-1) and t_k, `thirds` at
/// t_k / 3, 2 t_k / 3 and t_k, and each node's voltages are at t_(k-2), t_(k-1) and t_k.
pub fn judge(holds: [f64; 3], thirds: [f64; 3], nodes: &[(&str, [f64; 3])]) -> Result<(), String> {
    for pair in holds.windows(2) {
        let change = pair[1] - pair[0];
        if change.abs() > RESOLUTION && change.abs() >= SETTLED * pair[1].abs() {
            return Err(format!(
                "a doubling of the hold changed the supply current by {:.3} %",
                100.0 * change / pair[1]
            ));
        }
    }

    // the node that moved most in either doubling
    let mut largest: Option<(&str, f64)> = None;
    for (name, volts) in nodes {
        for pair in volts.windows(2) {
            let change = pair[1] - pair[0];
            if largest.is_none_or(|(_, most)| change.abs() > most.abs()) {
                largest = Some((name, change));
            }
        }
    }
    if let Some((name, change)) = largest.filter(|(_, change)| change.abs() > STILL) {
        return Err(format!(
            "node {name} moved by {:.2} mV in a doubling of the hold",
            change * 1e3
        ));
    }

    let left = remainder(thirds)?;
    if left < SETTLED * thirds[2].abs() {
        Ok(())
    } else {
        Err(format!(
            "the three-sample remainder is {:.3} % of the supply current",
            100.0 * left / thirds[2].abs()
        ))
    }
}

/// Change still to come after the last of three equally spaced samples, |dI2 r / (1 - r)| with
/// dI1 and dI2 the two steps and r = dI2 / dI1, as for a single exponential. A second step of at
/// most RESOLUTION counts as zero and leaves nothing to come. Otherwise r must lie strictly between
/// 0 and 1, because a current that turns or speeds up is not a single decay.
pub fn remainder(samples: [f64; 3]) -> Result<f64, String> {
    let first = samples[1] - samples[0];
    let second = samples[2] - samples[1];
    if second.abs() <= RESOLUTION {
        return Ok(0.0);
    }
    let ratio = second / first;
    if !(ratio > 0.0 && ratio < 1.0) {
        return Err(format!(
            "the three-sample ratio r = {ratio:.4} lies outside 0 to 1"
        ));
    }
    Ok((second * ratio / (1.0 - ratio)).abs())
}

// VALUE OF A SETTLED RUN

/// Supply current, input currents and power at the accepted hold, after every expected node
/// reads back at its rail. The power is VDD times the current of each source held at VDD (the
/// supply and each input that ends high); a source at VSS delivers none.
pub fn evaluate_reference(
    plan: &ReferencePlan,
    readings: &Readings,
    settled: &Settled,
) -> Result<ReferenceResult> {
    ensure!(
        readings.inputs.len() == plan.inputs.len()
            && readings.inputs.iter().all(|currents| currents.len() == readings.supply.len())
            && settled.sample < readings.supply.len()
            && readings.levels.len() == plan.expected.len(),
        "the readings do not match the deck's inputs, nodes and samples"
    );
    for ((name, &high), &level) in plan.expected.iter().zip(&readings.levels) {
        check_level(name, high, level, plan.vdd)?;
    }

    let last = plan
        .sequence
        .last()
        .context("the write sequence is empty")?;
    let mut input_currents = BTreeMap::new();
    let mut power = plan.vdd * settled.current;
    for (pin, currents) in plan.inputs.iter().zip(&readings.inputs) {
        let current = currents[settled.sample];
        let high = *last
            .get(pin)
            .with_context(|| format!("the last vector gives no value for pin {pin}"))?;
        if high {
            power += plan.vdd * current;
        }
        input_currents.insert(pin.clone(), current);
    }
    Ok(ReferenceResult {
        supply_current: settled.current,
        input_currents,
        power,
        hold: settled.hold,
    })
}

// METHOD CHECKSUM

/// The text of the method that turns a run's samples into a cached value: this file (the
/// settling rule, its constants and the power) and the read-back of deck.rs. A cached reference
/// records its checksum, so a change to either runs every state again.
pub fn method_text() -> String {
    [include_str!("method.rs"), include_str!("../deck.rs")].concat()
}

pub fn method_sha256() -> String {
    sha256(method_text().as_bytes())
}
