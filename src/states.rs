use crate::config::CellSpec;
use crate::expr::Expr;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

/// The states grow as two to this power.
pub const MAX_INPUTS: usize = 12;

// inputs in cells.toml order and the stored value IQ
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct State {
    pub inputs: Vec<(String, bool)>,
    pub iq: bool,
}

impl State {
    // as CLK1_D0_IQ1, for messages and file names
    pub fn label(&self) -> String {
        let mut parts: Vec<String> = self
            .inputs
            .iter()
            .map(|(name, value)| format!("{name}{}", u8::from(*value)))
            .collect();
        parts.push(format!("IQ{}", u8::from(self.iq)));
        parts.join("_")
    }

    /// Inputs in cells.toml order, then the stored state negated (!IQ for 0, !IQN for 1).
    pub fn when(&self) -> String {
        self.when_as(self.iq)
    }

    // the pins of this state with the given stored literal
    fn when_as(&self, iq: bool) -> String {
        let mut terms: Vec<String> = self
            .inputs
            .iter()
            .map(|(name, value)| {
                if *value {
                    name.clone()
                } else {
                    format!("!{name}")
                }
            })
            .collect();
        terms.push(if iq { "!IQN" } else { "!IQ" }.to_string());
        terms.join(" & ")
    }

    // pins, IQ and IQN
    pub fn values(&self) -> BTreeMap<String, bool> {
        let mut values: BTreeMap<String, bool> = self.inputs.iter().cloned().collect();
        values.insert("IQ".to_string(), self.iq);
        values.insert("IQN".to_string(), !self.iq);
        values
    }
}

// SEQUENTIAL GROUP
enum Storage {
    FlipFlop {
        clocked_on: Expr,
        next_state: Expr,
        clear: Option<Expr>,
        preset: Option<Expr>,
        both: Option<bool>, // IQ with clear and preset asserted together
    },
    Latch {
        enable: Expr,
        data_in: Expr,
    },
}

fn parse(spec: &CellSpec, what: &str, text: &str) -> Result<Expr> {
    Expr::parse(text).with_context(|| format!("{what} '{text}' of cell {}", spec.name))
}

fn eval(spec: &CellSpec, what: &str, expr: &Expr, values: &BTreeMap<String, bool>) -> Result<bool> {
    expr.eval(values)
        .with_context(|| format!("{what} of cell {}", spec.name))
}

// clear_preset_var1 and var2 as the levels of IQ and IQN
fn both_asserted(spec: &CellSpec, var1: Option<&str>, var2: Option<&str>) -> Result<Option<bool>> {
    let level = |key: &str, value: &str| match value {
        "L" => Ok(false),
        "H" => Ok(true),
        other => bail!(
            "cell {} has {key} {other}; states are enumerated for L and H only, the levels that transistors settle to",
            spec.name
        ),
    };
    match (var1, var2) {
        (None, None) => Ok(None),
        (Some(var1), Some(var2)) => {
            let (iq, iqn) = (level("clear_preset_var1", var1)?, level("clear_preset_var2", var2)?);
            if iq == iqn {
                bail!(
                    "cell {} has clear_preset_var1 {var1} and clear_preset_var2 {var2}; IQN must be the complement of IQ, as QN and the storage nodes are read from IQ",
                    spec.name
                );
            }
            Ok(Some(iq))
        }
        _ => bail!(
            "cell {} gives only one of clear_preset_var1 and clear_preset_var2; both asserted needs the two",
            spec.name
        ),
    }
}

impl Storage {
    fn of(spec: &CellSpec) -> Result<Storage> {
        match (&spec.ff, &spec.latch) {
            (Some(ff), None) => {
                let clear = ff.clear.as_ref().map(|text| parse(spec, "clear", text)).transpose()?;
                let preset = ff.preset.as_ref().map(|text| parse(spec, "preset", text)).transpose()?;
                let both = both_asserted(spec, ff.clear_preset_var1.as_deref(), ff.clear_preset_var2.as_deref())?;
                if both.is_some() && (clear.is_none() || preset.is_none()) {
                    bail!(
                        "cell {} gives clear_preset_var1 and var2 without both clear and preset",
                        spec.name
                    );
                }
                Ok(Storage::FlipFlop {
                    clocked_on: parse(spec, "clocked_on", &ff.clocked_on)?,
                    next_state: parse(spec, "next_state", &ff.next_state)?,
                    clear,
                    preset,
                    both,
                })
            }
            (None, Some(latch)) => Ok(Storage::Latch {
                enable: parse(spec, "enable", &latch.enable)?,
                data_in: parse(spec, "data_in", &latch.data_in)?,
            }),
            _ => bail!("cell {} needs exactly one of ff or latch", spec.name),
        }
    }

    /// The IQ that clear or preset force on an input vector, or None where neither is asserted.
    fn forced(&self, spec: &CellSpec, vector: &BTreeMap<String, bool>) -> Result<Option<bool>> {
        let Storage::FlipFlop { clear, preset, both, .. } = self else {
            return Ok(None);
        };
        let asserted = |what: &str, expr: &Option<Expr>| match expr {
            Some(expr) => eval(spec, what, expr, vector),
            None => Ok(false),
        };
        match (asserted("clear", clear)?, asserted("preset", preset)?) {
            (false, false) => Ok(None),
            (true, false) => Ok(Some(false)),
            (false, true) => Ok(Some(true)),
            (true, true) => match both {
                Some(iq) => Ok(Some(*iq)),
                None => bail!(
                    "cell {} can have clear and preset asserted together ({}) but gives no clear_preset_var1 and var2",
                    spec.name,
                    describe(vector)
                ),
            },
        }
    }
}

// INPUT VECTORS
fn input_names(spec: &CellSpec) -> Result<Vec<String>> {
    let names: Vec<String> = spec.inputs().map(|pin| pin.name.clone()).collect();
    if names.len() > MAX_INPUTS {
        bail!(
            "cell {} has {} input pins, more than the {MAX_INPUTS} that states are enumerated for",
            spec.name,
            names.len()
        );
    }
    for name in &names {
        if name == "IQ" || name == "IQN" {
            bail!(
                "cell {} has an input pin named {name}, which is the stored state",
                spec.name
            );
        }
    }
    Ok(names)
}

// first pin most significant, 0 before 1
fn input_vectors(names: &[String]) -> Vec<BTreeMap<String, bool>> {
    let count = names.len();
    (0..1usize << count)
        .map(|code| {
            names
                .iter()
                .enumerate()
                .map(|(position, name)| (name.clone(), code >> (count - 1 - position) & 1 == 1))
                .collect()
        })
        .collect()
}

fn state_of(names: &[String], vector: &BTreeMap<String, bool>, iq: bool) -> State {
    State {
        inputs: names
            .iter()
            .map(|name| (name.clone(), vector[name]))
            .collect(),
        iq,
    }
}

pub(crate) fn describe(vector: &BTreeMap<String, bool>) -> String {
    vector
        .iter()
        .map(|(name, value)| format!("{name}={}", u8::from(*value)))
        .collect::<Vec<_>>()
        .join(" ")
}

pub fn enumerate(spec: &CellSpec) -> Result<Vec<State>> {
    let storage = Storage::of(spec)?;
    let names = input_names(spec)?;
    let mut states = Vec::new();
    for vector in input_vectors(&names) {
        match &storage {
            Storage::FlipFlop { .. } => match storage.forced(spec, &vector)? {
                Some(iq) => states.push(state_of(&names, &vector, iq)),
                None => {
                    states.push(state_of(&names, &vector, false));
                    states.push(state_of(&names, &vector, true));
                }
            },
            Storage::Latch { enable, data_in } => {
                if eval(spec, "enable", enable, &vector)? {
                    states.push(state_of(
                        &names,
                        &vector,
                        eval(spec, "data_in", data_in, &vector)?,
                    ));
                } else {
                    states.push(state_of(&names, &vector, false));
                    states.push(state_of(&names, &vector, true));
                }
            }
        }
    }
    Ok(states)
}

/// Whether clear or preset force the state's IQ, so that no other IQ goes with its pins.
pub fn is_forced(spec: &CellSpec, state: &State) -> Result<bool> {
    let vector: BTreeMap<String, bool> = state.inputs.iter().cloned().collect();
    Ok(Storage::of(spec)?.forced(spec, &vector)?.is_some())
}

/// The `when` strings the writer gives a state. A forced state is written under both !IQ and
/// !IQN, because OpenSTA takes the duty of IQ from next_state and ignores clear and preset, and
/// either literal must find the group.
pub fn forms(spec: &CellSpec, state: &State) -> Result<Vec<String>> {
    if is_forced(spec, state)? {
        Ok(vec![state.when_as(false), state.when_as(true)])
    } else {
        Ok(vec![state.when()])
    }
}

fn check_state(spec: &CellSpec, state: &State) -> Result<()> {
    if !enumerate(spec)?.contains(state) {
        bail!(
            "{} is not a static state of cell {}",
            state.label(),
            spec.name
        );
    }
    Ok(())
}

/// The first vector, nearest the target and then in enumeration order, that meets the condition.
fn search(
    spec: &CellSpec,
    state: &State,
    candidates: &[&BTreeMap<String, bool>],
    what: &str,
    accept: impl Fn(&BTreeMap<String, bool>) -> Result<bool>,
) -> Result<BTreeMap<String, bool>> {
    for &vector in candidates {
        if accept(vector)? {
            return Ok(vector.clone());
        }
    }
    bail!(
        "no input vector of cell {} has {what}, so state {} cannot be written",
        spec.name,
        state.label()
    )
}

// ends on the state's own inputs
pub fn write_sequence(spec: &CellSpec, state: &State) -> Result<Vec<BTreeMap<String, bool>>> {
    Writer::new(spec)?.sequence(state)
}

/// Write sequences of the states of one cell, with the states enumerated and the sequential
/// group parsed once.
pub struct Writer<'a> {
    spec: &'a CellSpec,
    states: Vec<State>,
    storage: Storage,
    vectors: Vec<BTreeMap<String, bool>>,
}

impl<'a> Writer<'a> {
    pub fn new(spec: &'a CellSpec) -> Result<Writer<'a>> {
        Ok(Writer {
            spec,
            states: enumerate(spec)?,
            storage: Storage::of(spec)?,
            vectors: input_vectors(&input_names(spec)?),
        })
    }

    /// Every state in enumeration order.
    pub fn states(&self) -> &[State] {
        &self.states
    }

    // ends on the state's own inputs
    pub fn sequence(&self, state: &State) -> Result<Vec<BTreeMap<String, bool>>> {
        self.check(state)?;
        sequence_of(self.spec, &self.storage, &self.vectors, state)
    }

    // outputs and storage nodes, true for VDD
    pub fn expected_levels(&self, state: &State) -> Result<BTreeMap<String, bool>> {
        self.check(state)?;
        levels_of(self.spec, state)
    }

    fn check(&self, state: &State) -> Result<()> {
        if !self.states.contains(state) {
            bail!(
                "{} is not a static state of cell {}",
                state.label(),
                self.spec.name
            );
        }
        Ok(())
    }
}

// input vectors, those that differ from the target in fewest pins first
fn nearest_first<'v>(vectors: &'v [BTreeMap<String, bool>], target: &BTreeMap<String, bool>) -> Vec<&'v BTreeMap<String, bool>> {
    let distance = |vector: &BTreeMap<String, bool>| {
        vector
            .iter()
            .filter(|(name, value)| target[*name] != **value)
            .count()
    };
    let mut candidates: Vec<(usize, &BTreeMap<String, bool>)> =
        vectors.iter().map(|vector| (distance(vector), vector)).collect();
    candidates.sort_by_key(|(distance, _)| *distance);
    candidates.into_iter().map(|(_, vector)| vector).collect()
}

// the state written just before a forced one: the nearest vector with clear and preset released
fn released_prior(
    spec: &CellSpec,
    storage: &Storage,
    state: &State,
    candidates: &[&BTreeMap<String, bool>],
    iq: bool,
) -> Result<State> {
    let free = |v: &BTreeMap<String, bool>| -> Result<bool> { Ok(storage.forced(spec, v)?.is_none()) };
    let released = search(spec, state, candidates, "clear and preset released", free)?;
    Ok(State {
        inputs: state
            .inputs
            .iter()
            .map(|(name, _)| (name.clone(), released[name]))
            .collect(),
        iq,
    })
}

/// The state from which a forced state is written, with the stored value `iq`. The write
/// sequence uses the other value than the forced one, so that the controls are seen to force it.
pub fn forced_prior(spec: &CellSpec, state: &State, iq: bool) -> Result<State> {
    let writer = Writer::new(spec)?;
    writer.check(state)?;
    let target: BTreeMap<String, bool> = state.inputs.iter().cloned().collect();
    if writer.storage.forced(spec, &target)?.is_none() {
        bail!("{} of cell {} is not a forced state", state.label(), spec.name);
    }
    released_prior(spec, &writer.storage, state, &nearest_first(&writer.vectors, &target), iq)
}

fn sequence_of(
    spec: &CellSpec,
    storage: &Storage,
    vectors: &[BTreeMap<String, bool>],
    state: &State,
) -> Result<Vec<BTreeMap<String, bool>>> {
    let target: BTreeMap<String, bool> = state.inputs.iter().cloned().collect();
    let candidates = nearest_first(vectors, &target);
    let iq = state.iq;

    match storage {
        Storage::FlipFlop {
            clocked_on,
            next_state,
            ..
        } => {
            let free = |v: &BTreeMap<String, bool>| -> Result<bool> { Ok(storage.forced(spec, v)?.is_none()) };

            // The other value is written first, so that the controls are seen to force this one
            if storage.forced(spec, &target)?.is_some() {
                let prior = released_prior(spec, storage, state, &candidates, !iq)?;
                let mut sequence = sequence_of(spec, storage, vectors, &prior)?;
                sequence.push(target);
                return Ok(sequence);
            }

            let clock_pins = clocked_on.variables();
            let load = search(
                spec,
                state,
                &candidates,
                "clocked_on false, clear and preset released and next_state = IQ",
                |v| {
                    Ok(free(v)?
                        && !eval(spec, "clocked_on", clocked_on, v)?
                        && eval(spec, "next_state", next_state, v)? == iq)
                },
            )?;
            let edge = search(
                spec,
                state,
                &candidates,
                "clocked_on true and next_state = IQ after a change of the clock pins alone",
                |v| {
                    let same_data = v
                        .iter()
                        .all(|(name, value)| clock_pins.contains(name) || load[name] == *value);
                    Ok(same_data
                        && free(v)?
                        && eval(spec, "clocked_on", clocked_on, v)?
                        && eval(spec, "next_state", next_state, v)? == iq)
                },
            )?;
            let mut release = edge.clone();
            for pin in &clock_pins {
                release.insert(pin.clone(), target[pin]);
            }
            if !free(&release)? {
                bail!(
                    "releasing the clock of cell {} asserts clear or preset ({}), so state {} cannot be written",
                    spec.name,
                    describe(&release),
                    state.label()
                );
            }
            Ok(vec![load, edge, release, target])
        }
        Storage::Latch { enable, data_in } => {
            let open = search(
                spec,
                state,
                &candidates,
                "enable true and data_in = IQ",
                |v| {
                    Ok(eval(spec, "enable", enable, v)?
                        && eval(spec, "data_in", data_in, v)? == iq)
                },
            )?;
            let mut close = open.clone();
            for pin in enable.variables() {
                close.insert(pin.clone(), target[&pin]);
            }
            Ok(vec![open, close, target])
        }
    }
}

// outputs and storage nodes, true for VDD
pub fn expected_levels(spec: &CellSpec, state: &State) -> Result<BTreeMap<String, bool>> {
    check_state(spec, state)?;
    levels_of(spec, state)
}

fn levels_of(spec: &CellSpec, state: &State) -> Result<BTreeMap<String, bool>> {
    let values = state.values();
    let mut levels = BTreeMap::new();
    for pin in spec.outputs() {
        let text = pin
            .function
            .as_ref()
            .ok_or_else(|| anyhow!("output {} of cell {} has no function", pin.name, spec.name))?;
        let what = format!("function of output {}", pin.name);
        let level = eval(spec, &what, &parse(spec, &what, text)?, &values)?;
        levels.insert(pin.name.clone(), level);
    }
    for (node, text) in &spec.storage {
        let what = format!("storage node {node}");
        let level = eval(spec, &what, &parse(spec, &what, text)?, &values)?;
        if levels.insert(node.clone(), level).is_some() {
            bail!(
                "storage node {node} of cell {} has the name of an output pin",
                spec.name
            );
        }
    }
    Ok(levels)
}

// exactly one state, or an error
pub fn decode_when(spec: &CellSpec, when: &str) -> Result<State> {
    let expr = Expr::parse(when).with_context(|| format!("when '{when}' of cell {}", spec.name))?;
    let outputs: Vec<(String, Expr)> = spec
        .outputs()
        .map(|pin| {
            let what = format!("function of output {}", pin.name);
            let text = pin.function.as_deref().unwrap_or_default();
            Ok((pin.name.clone(), parse(spec, &what, text)?))
        })
        .collect::<Result<_>>()?;
    let mut known: BTreeSet<String> = spec.inputs().map(|pin| pin.name.clone()).collect();
    known.extend(outputs.iter().map(|(name, _)| name.clone()));
    known.extend(["IQ".to_string(), "IQN".to_string()]);
    for name in expr.variables() {
        if !known.contains(&name) {
            bail!(
                "when '{when}' of cell {} names {name}, which is not a pin, IQ or IQN",
                spec.name
            );
        }
    }

    // A forced state answers to either stored literal, its outputs to the forced IQ
    let storage = Storage::of(spec)?;
    let mut selected = Vec::new();
    for state in enumerate(spec)? {
        let mut values = state.values();
        for (name, function) in &outputs {
            let what = format!("function of output {name}");
            values.insert(name.clone(), eval(spec, &what, function, &state.values())?);
        }
        let vector: BTreeMap<String, bool> = state.inputs.iter().cloned().collect();
        let mut matched = expr.eval(&values)?;
        if !matched && storage.forced(spec, &vector)?.is_some() {
            values.insert("IQ".to_string(), !state.iq);
            values.insert("IQN".to_string(), state.iq);
            matched = expr.eval(&values)?;
        }
        if matched {
            selected.push(state);
        }
    }
    match selected.len() {
        1 => Ok(selected.remove(0)),
        0 => bail!("when '{when}' of cell {} selects no state", spec.name),
        _ => bail!(
            "when '{when}' of cell {} selects {} states ({})",
            spec.name,
            selected.len(),
            selected
                .iter()
                .map(State::label)
                .collect::<Vec<_>>()
                .join(", ")
        ),
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::config::Cells;
    use crate::netlist::{Element, Mosfet, Subckt};
    use std::path::{Path, PathBuf};

    pub(crate) const KIT_BLOCKS: &str = include_str!("../tests/fixtures/states/asap7sc7p5t_28_R_seq.cdl");

    // Cell descriptions
    pub(crate) fn described(name: &str) -> CellSpec {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml");
        Cells::load(&path).unwrap().get(name).unwrap().clone()
    }

    pub(crate) fn dff() -> CellSpec {
        described("DFFHQNx2")
    }

    pub(crate) fn dhl() -> CellSpec {
        described("DHLx1")
    }

    fn spec_with(text: &str, name: &str) -> CellSpec {
        Cells::parse(text).unwrap().get(name).unwrap().clone()
    }

    // Netlists
    fn scale(text: &str) -> f64 {
        let (number, factor) = match text.strip_suffix('n') {
            Some(number) => (number, 1e-9),
            None => (text, 1.0),
        };
        number.parse::<f64>().unwrap() * factor
    }

    // read only as far as these kit blocks need
    pub(crate) fn subckt(text: &str, name: &str) -> Subckt {
        let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(i, l)| (i + 1, l)).collect();
        let start = lines
            .iter()
            .position(|(_, l)| {
                l.split_whitespace().nth(1) == Some(name) && l.starts_with(".SUBCKT")
            })
            .unwrap();
        let ports = lines[start]
            .1
            .split_whitespace()
            .skip(2)
            .map(String::from)
            .collect();
        let mut elements = Vec::new();
        for &(line, text) in &lines[start + 1..] {
            if text.starts_with(".ENDS") {
                break;
            }
            let fields: Vec<&str> = text.split_whitespace().collect();
            let parameter = |key: &str| {
                fields[6..]
                    .iter()
                    .find_map(|f| f.strip_prefix(key))
                    .unwrap()
            };
            elements.push(Element::Mosfet(Mosfet {
                name: fields[0].to_string(),
                drain: fields[1].to_string(),
                gate: fields[2].to_string(),
                source: fields[3].to_string(),
                bulk: fields[4].to_string(),
                model: fields[5].to_string(),
                nfin: parameter("nfin=").parse().unwrap(),
                length: scale(parameter("l=")),
                line,
            }));
        }
        Subckt {
            name: name.to_string(),
            ports,
            elements,
            file: PathBuf::from("tests/fixtures/states/asap7sc7p5t_28_R_seq.cdl"),
            line: lines[start].0,
        }
    }

    pub(crate) fn dff_netlist() -> Subckt {
        subckt(KIT_BLOCKS, "DFFHQNx2_ASAP7_75t_R")
    }

    pub(crate) fn identity(names: &[&str]) -> BTreeMap<String, String> {
        names
            .iter()
            .map(|n| (n.to_string(), n.to_string()))
            .collect()
    }

    pub(crate) fn dff_ports() -> BTreeMap<String, String> {
        identity(&["CLK", "D", "QN", "VDD", "VSS"])
    }

    pub(crate) fn state(inputs: &[(&str, bool)], iq: bool) -> State {
        State {
            inputs: inputs.iter().map(|(n, v)| (n.to_string(), *v)).collect(),
            iq,
        }
    }

    fn vector(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    pub(crate) fn set(names: &[&str]) -> BTreeSet<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    pub(crate) fn error<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    // STATES AND WHEN
    #[test]
    fn label_when_values() {
        let s = state(&[("CLK", true), ("D", false)], true);
        assert_eq!(s.label(), "CLK1_D0_IQ1");
        assert_eq!(s.when(), "CLK & !D & !IQN");
        assert_eq!(
            state(&[("CLK", false), ("D", true)], false).when(),
            "!CLK & D & !IQ"
        );
        let values = s.values();
        assert_eq!(values.len(), 4);
        assert!(values["CLK"] && !values["D"] && values["IQ"] && !values["IQN"]);
    }

    #[test]
    fn dff_has_eight_states_in_order() {
        let labels: Vec<String> = enumerate(&dff())
            .unwrap()
            .iter()
            .map(State::label)
            .collect();
        assert_eq!(
            labels,
            [
                "CLK0_D0_IQ0",
                "CLK0_D0_IQ1",
                "CLK0_D1_IQ0",
                "CLK0_D1_IQ1",
                "CLK1_D0_IQ0",
                "CLK1_D0_IQ1",
                "CLK1_D1_IQ0",
                "CLK1_D1_IQ1",
            ]
        );
        let whens: Vec<String> = enumerate(&dff()).unwrap().iter().map(State::when).collect();
        assert_eq!(whens[0], "!CLK & !D & !IQ");
        assert_eq!(whens[3], "!CLK & D & !IQN");
        assert_eq!(whens[5], "CLK & !D & !IQN");
        assert_eq!(whens[6], "CLK & D & !IQ");
    }

    #[test]
    fn latch_has_six_states() {
        let labels: Vec<String> = enumerate(&dhl())
            .unwrap()
            .iter()
            .map(State::label)
            .collect();
        assert_eq!(
            labels,
            [
                "CLK0_D0_IQ0",
                "CLK0_D0_IQ1",
                "CLK0_D1_IQ0",
                "CLK0_D1_IQ1",
                "CLK1_D0_IQ0",
                "CLK1_D1_IQ1"
            ]
        );
    }

    fn asynchronous() -> CellSpec {
        described("DFFASRHQNx1")
    }

    fn async_state(clock: bool, data: bool, reset: bool, set: bool, iq: bool) -> State {
        state(&[("CLK", clock), ("D", data), ("RESETN", reset), ("SETN", set)], iq)
    }

    #[test]
    fn asynchronous_flip_flop_states() {
        let spec = asynchronous();
        let states = enumerate(&spec).unwrap();
        assert_eq!(states.len(), 20);

        // Eight free states with both controls released, one forced state per other vector
        let forced: Vec<&State> = states.iter().filter(|s| is_forced(&spec, s).unwrap()).collect();
        assert_eq!(forced.len(), 12);
        for s in &states {
            let (reset, set) = (s.inputs[2].1, s.inputs[3].1);
            match (reset, set) {
                (true, true) => assert!(!is_forced(&spec, s).unwrap(), "{}", s.label()),
                (false, true) => assert!(!s.iq, "{}", s.label()),
                (true, false) => assert!(s.iq, "{}", s.label()),
                (false, false) => assert!(s.iq, "{} follows clear_preset_var1 H", s.label()),
            }
        }
        assert_eq!(states[0].label(), "CLK0_D0_RESETN0_SETN0_IQ1");
        assert_eq!(states[3].label(), "CLK0_D0_RESETN1_SETN1_IQ0");
    }

    #[test]
    fn forced_state_written_under_both_literals() {
        let spec = asynchronous();
        let s = async_state(false, true, false, true, false);
        assert!(enumerate(&spec).unwrap().contains(&s));
        let whens = forms(&spec, &s).unwrap();
        assert_eq!(
            whens,
            ["!CLK & D & !RESETN & SETN & !IQ", "!CLK & D & !RESETN & SETN & !IQN"]
        );
        for when in &whens {
            assert_eq!(decode_when(&spec, when).unwrap(), s, "{when}");
        }
        // QN follows the forced IQ, whichever literal names the group
        assert_eq!(decode_when(&spec, "!CLK & D & !RESETN & SETN & QN").unwrap(), s);
        assert!(error(decode_when(&spec, "!CLK & D & !RESETN & SETN & !QN")).contains("selects no state"));

        // A free state keeps one form and its partner
        let free = async_state(false, true, true, true, false);
        assert_eq!(forms(&spec, &free).unwrap(), ["!CLK & D & RESETN & SETN & !IQ"]);
        assert_ne!(
            decode_when(&spec, "!CLK & D & RESETN & SETN & !IQN").unwrap(),
            free
        );
    }

    #[test]
    fn forced_prior_is_the_vector_before_the_forced_one() {
        let spec = asynchronous();
        let cleared = async_state(false, true, false, true, false);
        let sequence = write_sequence(&spec, &cleared).unwrap();
        let before = &sequence[sequence.len() - 2];
        for iq in [true, false] {
            let prior = forced_prior(&spec, &cleared, iq).unwrap();
            assert_eq!(prior.iq, iq);
            let inputs: BTreeMap<String, bool> = prior.inputs.into_iter().collect();
            assert_eq!(&inputs, before);
        }
        let free = async_state(true, false, true, true, true);
        let text = format!("{:#}", forced_prior(&spec, &free, false).unwrap_err());
        assert!(text.contains("is not a forced state"), "{text}");
    }

    #[test]
    fn forced_state_write_sequence() {
        let spec = asynchronous();
        let vector4 = |clock, data, reset, set| {
            vector(&[("CLK", clock), ("D", data), ("RESETN", reset), ("SETN", set)])
        };
        // IQ = 1 written with both controls released, then clear asserted
        let cleared = async_state(false, true, false, true, false);
        assert_eq!(
            write_sequence(&spec, &cleared).unwrap(),
            vec![
                vector4(false, true, true, true),
                vector4(true, true, true, true),
                vector4(false, true, true, true),
                vector4(false, true, true, true),
                vector4(false, true, false, true),
            ]
        );
        // Both asserted from IQ = 0
        let both = async_state(true, false, false, false, true);
        let sequence = write_sequence(&spec, &both).unwrap();
        assert_eq!(sequence.first(), Some(&vector4(false, false, true, true)));
        assert_eq!(sequence.last(), Some(&vector4(true, false, false, false)));
        // A free state is written with the controls released throughout
        let free = async_state(true, false, true, true, true);
        for step in write_sequence(&spec, &free).unwrap() {
            assert!(step["RESETN"] && step["SETN"], "{}", describe(&step));
        }
    }

    #[test]
    fn asynchronous_levels() {
        let spec = asynchronous();
        let levels = expected_levels(&spec, &async_state(true, false, false, false, true)).unwrap();
        assert_eq!(
            levels,
            vector(&[("QN", false), ("MH", true), ("MS", true), ("SH", true), ("SS", true)])
        );
        let levels = expected_levels(&spec, &async_state(false, true, false, true, false)).unwrap();
        assert_eq!(
            levels,
            vector(&[("QN", true), ("MH", false), ("MS", true), ("SH", false), ("SS", true)])
        );
    }

    fn with_variables(var1: Option<&str>, var2: Option<&str>) -> CellSpec {
        let mut spec = asynchronous();
        let ff = spec.ff.as_mut().unwrap();
        ff.clear_preset_var1 = var1.map(String::from);
        ff.clear_preset_var2 = var2.map(String::from);
        spec
    }

    #[test]
    fn both_asserted_needs_levels() {
        assert!(error(enumerate(&with_variables(None, None))).contains("no clear_preset_var1"));
        assert!(error(enumerate(&with_variables(Some("H"), None))).contains("only one of"));
        assert!(error(enumerate(&with_variables(Some("X"), Some("L")))).contains("clear_preset_var1 X"));
        assert!(error(enumerate(&with_variables(Some("H"), Some("N")))).contains("clear_preset_var2 N"));
        assert!(error(enumerate(&with_variables(Some("H"), Some("H")))).contains("complement"));
        let low = enumerate(&with_variables(Some("L"), Some("H"))).unwrap();
        assert!(low.contains(&async_state(false, false, false, false, false)));

        // Levels for both asserted without both controls
        let mut spec = asynchronous();
        spec.ff.as_mut().unwrap().preset = None;
        assert!(error(enumerate(&spec)).contains("without both clear and preset"));
        spec.ff.as_mut().unwrap().clear_preset_var1 = None;
        spec.ff.as_mut().unwrap().clear_preset_var2 = None;
        // Clear alone: eight cleared vectors and eight free ones
        assert_eq!(enumerate(&spec).unwrap().len(), 8 + 16);
    }

    #[test]
    fn no_sequential_group_fails() {
        let mut spec = dff();
        spec.ff = None;
        assert!(error(enumerate(&spec)).contains("exactly one of ff or latch"));
    }

    #[test]
    fn input_named_iq_fails() {
        let mut spec = dff();
        spec.pins[1].name = "IQ".to_string();
        spec.ff.as_mut().unwrap().next_state = "IQ".to_string();
        assert!(error(enumerate(&spec)).contains("input pin named IQ"));
    }

    fn wide_latch(inputs: usize) -> CellSpec {
        let pins: Vec<String> = (0..inputs)
            .map(|i| format!("{{ name = \"A{i}\", direction = \"input\" }}"))
            .collect();
        let text = format!(
            "[cell.WIDE]\npins = [{}, {{ name = \"Q\", direction = \"output\", function = \"IQ\" }}]\n\
             [cell.WIDE.latch]\nenable = \"A0\"\ndata_in = \"A1\"\n[cell.WIDE.storage]\n",
            pins.join(", ")
        );
        spec_with(&text, "WIDE")
    }

    #[test]
    fn input_count_limit() {
        // Half the combinations enable the latch and give one state, the other half two
        let states = enumerate(&wide_latch(MAX_INPUTS)).unwrap();
        assert_eq!(states.len(), 3 << (MAX_INPUTS - 1));
        let message = error(enumerate(&wide_latch(MAX_INPUTS + 1)));
        assert!(message.contains("13 input pins"), "{message}");
    }

    #[test]
    fn expression_over_unknown_pin_fails() {
        let mut spec = dff();
        spec.ff.as_mut().unwrap().next_state = "DATA".to_string();
        let message = error(enumerate(&spec).and_then(|s| write_sequence(&spec, &s[0])));
        assert!(
            message.contains("next_state") && message.contains("DATA"),
            "{message}"
        );
    }

    #[test]
    fn decode_own_when() {
        for spec in [dff(), dhl()] {
            for s in enumerate(&spec).unwrap() {
                assert_eq!(decode_when(&spec, &s.when()).unwrap(), s);
            }
        }
        // Positive literals and an output pin select the same states
        let spec = dff();
        assert_eq!(
            decode_when(&spec, "CLK & D & IQ").unwrap().label(),
            "CLK1_D1_IQ1"
        );
        assert_eq!(
            decode_when(&spec, "!CLK & D & QN").unwrap().label(),
            "CLK0_D1_IQ0"
        );
    }

    #[test]
    fn decode_bad_when_fails() {
        let spec = dff();
        assert!(error(decode_when(&spec, "CLK & & D")).contains("CLK & & D"));
        let message = error(decode_when(&spec, "CLK & !D & !IQN & RESET"));
        assert!(
            message.contains("RESET") && message.contains("not a pin"),
            "{message}"
        );
        let message = error(decode_when(&spec, "CLK & !D"));
        assert!(
            message.contains("selects 2 states") && message.contains("CLK1_D0_IQ0, CLK1_D0_IQ1"),
            "{message}"
        );
        assert!(error(decode_when(&spec, "CLK & !CLK & !IQ")).contains("selects no state"));
        // A transparent latch cannot hold the other value
        assert!(error(decode_when(&dhl(), "CLK & D & !IQ")).contains("selects no state"));
    }

    // WRITE SEQUENCES
    #[test]
    fn dff_write_sequences() {
        let spec = dff();
        for s in enumerate(&spec).unwrap() {
            let (clock, data) = (s.inputs[0].1, s.inputs[1].1);
            let expected = vec![
                vector(&[("CLK", false), ("D", s.iq)]),
                vector(&[("CLK", true), ("D", s.iq)]),
                vector(&[("CLK", clock), ("D", s.iq)]),
                vector(&[("CLK", clock), ("D", data)]),
            ];
            assert_eq!(
                write_sequence(&spec, &s).unwrap(),
                expected,
                "{}",
                s.label()
            );
        }
    }

    #[test]
    fn falling_edge_write_sequence() {
        let mut spec = dff();
        spec.ff.as_mut().unwrap().clocked_on = "!CLK".to_string();
        let s = state(&[("CLK", true), ("D", false)], true);
        assert_eq!(
            write_sequence(&spec, &s).unwrap(),
            vec![
                vector(&[("CLK", true), ("D", true)]),
                vector(&[("CLK", false), ("D", true)]),
                vector(&[("CLK", true), ("D", true)]),
                vector(&[("CLK", true), ("D", false)]),
            ]
        );
    }

    #[test]
    fn latch_write_sequences() {
        let spec = dhl();
        for s in enumerate(&spec).unwrap() {
            let (clock, data) = (s.inputs[0].1, s.inputs[1].1);
            let expected = vec![
                vector(&[("CLK", true), ("D", s.iq)]),
                vector(&[("CLK", clock), ("D", s.iq)]),
                vector(&[("CLK", clock), ("D", data)]),
            ];
            assert_eq!(
                write_sequence(&spec, &s).unwrap(),
                expected,
                "{}",
                s.label()
            );
        }
    }

    #[test]
    fn nearest_vector_is_chosen() {
        let text = r#"
[cell.OR2L]
pins = [
  { name = "EN", direction = "input" },
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Q", direction = "output", function = "IQ" },
]
[cell.OR2L.latch]
enable = "EN"
data_in = "A | B"
[cell.OR2L.storage]
"#;
        let spec = spec_with(text, "OR2L");
        // EN=1 A=0 B=1 comes first in enumeration order and is nearest here
        let near_first = state(&[("EN", false), ("A", false), ("B", true)], true);
        assert_eq!(
            write_sequence(&spec, &near_first).unwrap()[0],
            vector(&[("EN", true), ("A", false), ("B", true)])
        );
        // EN=1 A=1 B=0 comes later in enumeration order but is nearer
        let near_later = state(&[("EN", false), ("A", true), ("B", false)], true);
        assert_eq!(
            write_sequence(&spec, &near_later).unwrap()[0],
            vector(&[("EN", true), ("A", true), ("B", false)])
        );
    }

    #[test]
    fn unwritable_state_fails() {
        let mut spec = dff();
        spec.ff.as_mut().unwrap().next_state = "0".to_string();
        let s = state(&[("CLK", false), ("D", false)], true);
        let message = error(write_sequence(&spec, &s));
        assert!(
            message.contains("CLK0_D0_IQ1") && message.contains("cannot be written"),
            "{message}"
        );
    }

    #[test]
    fn state_of_other_cell_fails() {
        let message = error(write_sequence(
            &dhl(),
            &state(&[("CLK", true), ("D", true)], false),
        ));
        assert!(
            message.contains("CLK1_D1_IQ0 is not a static state of cell DHLx1"),
            "{message}"
        );
        assert!(write_sequence(&dff(), &state(&[("D", true), ("CLK", true)], false)).is_err());
    }

    // EXPECTED LEVELS
    #[test]
    fn dff_expected_levels() {
        let spec = dff();
        for s in enumerate(&spec).unwrap() {
            let (clock, data, iq) = (s.inputs[0].1, s.inputs[1].1, s.iq);
            let master = if clock { iq } else { data };
            let levels = expected_levels(&spec, &s).unwrap();
            let expected = vector(&[
                ("QN", !iq),
                ("net15", !master),
                ("net29", master),
                ("net32", iq),
                ("net37", !iq),
            ]);
            assert_eq!(levels, expected, "{}", s.label());
        }
    }

    #[test]
    fn expected_levels_unknown_pin_fails() {
        let mut spec = dff();
        spec.storage
            .insert("net15".to_string(), "!CLKB".to_string());
        let message = error(expected_levels(&spec, &enumerate(&spec).unwrap()[0]));
        assert!(
            message.contains("net15") && message.contains("CLKB"),
            "{message}"
        );
        let mut spec = dff();
        spec.pins[2].function = Some("IQN &".to_string());
        assert!(error(expected_levels(&spec, &enumerate(&spec).unwrap()[0])).contains("QN"));
    }

    // WRITER
    #[test]
    fn writer_matches_single_state_calls() {
        for spec in [dff(), dhl()] {
            let writer = Writer::new(&spec).unwrap();
            assert_eq!(writer.states(), enumerate(&spec).unwrap());
            for s in writer.states() {
                assert_eq!(writer.sequence(s).unwrap(), write_sequence(&spec, s).unwrap());
                assert_eq!(writer.expected_levels(s).unwrap(), expected_levels(&spec, s).unwrap());
            }
        }
    }

    #[test]
    fn writer_rejects_state_that_is_not_static() {
        let spec = dhl();
        let writer = Writer::new(&spec).unwrap();
        let s = state(&[("CLK", true), ("D", true)], false);
        for message in [error(writer.sequence(&s)), error(writer.expected_levels(&s))] {
            assert!(
                message.contains("CLK1_D1_IQ0 is not a static state of cell DHLx1"),
                "{message}"
            );
        }
    }
}
