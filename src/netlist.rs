use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_till1, take_while1};
use nom::character::complete::{char, digit1, space0};
use nom::combinator::{all_consuming, opt, rest};
use nom::multi::many0;
use nom::number::complete::recognize_float;
use nom::sequence::{preceded, separated_pair, terminated};
use nom::{IResult, Parser};
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

// models a netlist may name
pub const KNOWN_MODELS: [&str; 8] = [
    "nmos_rvt",
    "nmos_lvt",
    "nmos_slvt",
    "nmos_sram",
    "pmos_rvt",
    "pmos_lvt",
    "pmos_slvt",
    "pmos_sram",
];

#[derive(Clone, Debug, PartialEq)]
pub struct Mosfet {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub nfin: u32,
    pub length: f64, // m
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Element {
    Mosfet(Mosfet),
    Resistor {
        name: String,
        a: String,
        b: String,
        ohms: f64,
        line: usize,
    },
    Capacitor {
        name: String,
        a: String,
        b: String,
        farads: f64,
        line: usize,
    },
    Instance {
        name: String,
        nodes: Vec<String>,
        subckt: String,
        line: usize,
    },
}

impl Element {
    pub fn name(&self) -> &str {
        match self {
            Element::Mosfet(m) => &m.name,
            Element::Resistor { name, .. }
            | Element::Capacitor { name, .. }
            | Element::Instance { name, .. } => name,
        }
    }

    pub fn line(&self) -> usize {
        match self {
            Element::Mosfet(m) => m.line,
            Element::Resistor { line, .. }
            | Element::Capacitor { line, .. }
            | Element::Instance { line, .. } => *line,
        }
    }

    pub fn nodes(&self) -> Vec<&str> {
        match self {
            Element::Mosfet(m) => vec![&m.drain, &m.gate, &m.source, &m.bulk],
            Element::Resistor { a, b, .. } | Element::Capacitor { a, b, .. } => vec![a, b],
            Element::Instance { nodes, .. } => nodes.iter().map(String::as_str).collect(),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
    pub file: PathBuf,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Library {
    pub file: PathBuf,
    pub subckts: BTreeMap<String, Subckt>,
}

// LEXICAL PIECES
type Parsed<'a, T> = IResult<&'a str, T>;

fn word(input: &str) -> Parsed<'_, &str> {
    preceded(space0, take_till1(|c: char| c == ' ' || c == '\t')).parse(input)
}

fn words(input: &str) -> Parsed<'_, Vec<&str>> {
    all_consuming(terminated(many0(word), space0)).parse(input)
}

fn parameter(input: &str) -> Parsed<'_, (&str, &str)> {
    all_consuming(separated_pair(
        take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'),
        char('='),
        rest,
    ))
    .parse(input)
}

// decimal exponent of a SPICE scale suffix
fn suffix(input: &str) -> Parsed<'_, i32> {
    let (input, text) = alt((
        tag_no_case("meg"),
        tag_no_case("f"),
        tag_no_case("p"),
        tag_no_case("n"),
        tag_no_case("u"),
        tag_no_case("m"),
        tag_no_case("k"),
    ))
    .parse(input)?;
    let exponent = match text.to_ascii_lowercase().as_str() {
        "meg" => 6,
        "f" => -15,
        "p" => -12,
        "n" => -9,
        "u" => -6,
        "m" => -3,
        _ => 3,
    };
    Ok((input, exponent))
}

// as 81.0n, 2e-08 or 0.0052662f
pub fn parse_value(text: &str) -> Option<f64> {
    let parsed: Parsed<'_, (&str, Option<i32>)> =
        all_consuming((recognize_float, opt(suffix))).parse(text);
    let (_, (number, exponent)) = parsed.ok()?;
    let Some(exponent) = exponent else {
        return number.parse().ok();
    };

    // Shift the decimal exponent in text so the scaled value is rounded once.
    let (mantissa, own) = match number.find(['e', 'E']) {
        Some(at) => (&number[..at], number[at + 1..].parse::<i32>().ok()?),
        None => (number, 0),
    };
    format!("{mantissa}e{}", own + exponent).parse().ok()
}

fn parse_count(text: &str) -> Option<u32> {
    let parsed: Parsed<'_, &str> = all_consuming(digit1).parse(text);
    parsed.ok()?.1.parse().ok()
}

// LOGICAL LINES
struct Line {
    number: usize,
    text: String,
}

/// Cuts an inline comment, which starts at a $ at the head of a word.
fn strip_inline_comment(text: &str) -> &str {
    let bytes = text.as_bytes();
    for (at, &byte) in bytes.iter().enumerate() {
        if byte == b'$' && (at == 0 || bytes[at - 1] == b' ' || bytes[at - 1] == b'\t') {
            return &text[..at];
        }
    }
    text
}

fn logical_lines(text: &str, file: &Path) -> Result<Vec<Line>> {
    let mut lines: Vec<Line> = Vec::new();
    let mut open = false;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        if raw.starts_with('*') {
            open = false;
            continue;
        }
        let content = strip_inline_comment(raw);
        if let Some(more) = content.strip_prefix('+') {
            // Comment lines and blank lines end a card, so a + after them continues nothing.
            let last = lines
                .last_mut()
                .filter(|_| open)
                .ok_or_else(|| located(file, number, "continuation line follows no card"))?;
            last.text.push(' ');
            last.text.push_str(more);
            continue;
        }
        if content.trim().is_empty() {
            open = false;
            continue;
        }
        if content.starts_with([' ', '\t']) {
            bail!(located(file, number, "line starts with white space"));
        }
        lines.push(Line {
            number,
            text: content.to_string(),
        });
        open = true;
    }
    Ok(lines)
}

fn located(file: &Path, line: usize, message: impl std::fmt::Display) -> anyhow::Error {
    anyhow!("{}:{line}: {message}", file.display())
}

// ELEMENT LINES
fn check_node<'a>(token: &'a str, role: &str, element: &str) -> Result<&'a str> {
    if token.contains('=') {
        bail!("{element} has a parameter '{token}' where its {role} should be");
    }
    Ok(token)
}

fn positive_value(text: &str, what: &str, element: &str) -> Result<f64> {
    match parse_value(text) {
        Some(value) if value > 0.0 && value.is_finite() => Ok(value),
        Some(_) => bail!("{what} '{text}' of {element} is not positive"),
        None => bail!("{what} '{text}' of {element} is not a number"),
    }
}

fn parse_mosfet(tokens: &[&str], line: usize) -> Result<Mosfet> {
    let name = tokens[0];
    let fields = tokens[1..].iter().take_while(|t| !t.contains('=')).count();
    if fields != 5 {
        bail!(
            "device {name} needs drain, gate, source, bulk and model before its parameters, found {fields} fields"
        );
    }
    let nodes = &tokens[1..5];
    let model_text = tokens[5];
    let model = KNOWN_MODELS
        .iter()
        .find(|m| m.eq_ignore_ascii_case(model_text))
        .ok_or_else(|| {
            anyhow!(
                "unknown model '{model_text}' on device {name} (known: {})",
                KNOWN_MODELS.join(" ")
            )
        })?;

    let mut length = None;
    let mut nfin = None;
    let mut width_seen = false;
    for token in &tokens[6..] {
        let (_, (key, value)) = parameter(token)
            .map_err(|_| anyhow!("'{token}' on device {name} is not a name=value parameter"))?;
        let key = key.to_ascii_lowercase();
        let repeated = match key.as_str() {
            "w" => {
                positive_value(value, "width", name)?;
                std::mem::replace(&mut width_seen, true)
            }
            "l" => length
                .replace(positive_value(value, "length", name)?)
                .is_some(),
            "nfin" => {
                let count = parse_count(value).filter(|&n| n > 0).ok_or_else(|| {
                    anyhow!("nfin '{value}' of {name} is not a whole number of fins")
                })?;
                nfin.replace(count).is_some()
            }
            _ => bail!("unknown parameter '{key}' on device {name}"),
        };
        if repeated {
            bail!("parameter '{key}' given twice on device {name}");
        }
    }

    Ok(Mosfet {
        name: name.to_string(),
        drain: nodes[0].to_string(),
        gate: nodes[1].to_string(),
        source: nodes[2].to_string(),
        bulk: nodes[3].to_string(),
        model: model.to_string(),
        nfin: nfin.ok_or_else(|| anyhow!("device {name} has no nfin"))?,
        length: length.ok_or_else(|| anyhow!("device {name} has no l"))?,
        line,
    })
}

fn parse_two_terminal(tokens: &[&str], what: &str) -> Result<(String, String, f64)> {
    let name = tokens[0];
    if tokens.len() < 4 {
        bail!(
            "{what} {name} needs two nodes and a value, found {} fields",
            tokens.len() - 1
        );
    }
    if tokens.len() > 4 {
        bail!(
            "unexpected '{}' after the value of {what} {name}",
            tokens[4]
        );
    }
    let a = check_node(tokens[1], "first node", name)?;
    let b = check_node(tokens[2], "second node", name)?;
    let value = positive_value(tokens[3], "value", name)?;
    Ok((a.to_string(), b.to_string(), value))
}

fn parse_instance(tokens: &[&str], line: usize) -> Result<Element> {
    let name = tokens[0];
    if let Some(token) = tokens.iter().find(|t| t.contains('=')) {
        bail!("unknown parameter '{token}' on instance {name}");
    }
    if tokens.len() < 3 {
        bail!("instance {name} needs at least one node and a subcircuit name");
    }
    let last = tokens.len() - 1;
    Ok(Element::Instance {
        name: name.to_string(),
        nodes: tokens[1..last].iter().map(|t| t.to_string()).collect(),
        subckt: tokens[last].to_string(),
        line,
    })
}

fn parse_element(tokens: &[&str], line: usize) -> Result<Element> {
    let letter = tokens[0].chars().next().unwrap_or(' ').to_ascii_lowercase();
    match letter {
        'm' => Ok(Element::Mosfet(parse_mosfet(tokens, line)?)),
        'r' => {
            let (a, b, ohms) = parse_two_terminal(tokens, "resistor")?;
            Ok(Element::Resistor {
                name: tokens[0].to_string(),
                a,
                b,
                ohms,
                line,
            })
        }
        'c' => {
            let (a, b, farads) = parse_two_terminal(tokens, "capacitor")?;
            Ok(Element::Capacitor {
                name: tokens[0].to_string(),
                a,
                b,
                farads,
                line,
            })
        }
        'x' => parse_instance(tokens, line),
        _ => bail!(
            "unknown element '{}' (only M, R, C and X lines are read)",
            tokens[0]
        ),
    }
}

// SUBCIRCUIT BLOCKS
fn parse_header(tokens: &[&str], file: &Path, line: usize) -> Result<Subckt> {
    let name = tokens
        .get(1)
        .ok_or_else(|| located(file, line, ".subckt line has no name"))?;
    let mut ports: Vec<String> = Vec::new();
    for port in &tokens[2..] {
        if port.contains('=') {
            bail!(located(
                file,
                line,
                format!("unknown parameter '{port}' on subcircuit {name}")
            ));
        }
        if let Some(other) = ports.iter().find(|p| p.eq_ignore_ascii_case(port)) {
            bail!(located(
                file,
                line,
                format!("port {port} of {name} repeats port {other}")
            ));
        }
        ports.push(port.to_string());
    }
    Ok(Subckt {
        name: name.to_string(),
        ports,
        elements: Vec::new(),
        file: file.to_path_buf(),
        line,
    })
}

// being read, with the first line of each element name
struct OpenSubckt {
    subckt: Subckt,
    names: HashMap<String, usize>,
}

impl OpenSubckt {
    fn add(&mut self, element: Element, file: &Path) -> Result<()> {
        let line = element.line();
        if let Some(first) = self.names.insert(element.name().to_ascii_lowercase(), line) {
            bail!(located(
                file,
                line,
                format!(
                    "element {} of {} repeats the name on line {first}",
                    element.name(),
                    self.subckt.name
                )
            ));
        }
        self.subckt.elements.push(element);
        Ok(())
    }
}

impl Library {
    pub fn parse_file(path: &Path) -> Result<Library> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read netlist {}", path.display()))?;
        Self::parse_str(&text, path)
    }

    pub fn parse_str(text: &str, file: &Path) -> Result<Library> {
        let mut subckts: BTreeMap<String, Subckt> = BTreeMap::new();
        let mut by_lower: HashMap<String, String> = HashMap::new();
        let mut current: Option<OpenSubckt> = None;

        for line in logical_lines(text, file)? {
            let (_, tokens) = words(&line.text)
                .map_err(|_| located(file, line.number, "cannot split the line into words"))?;
            let keyword = tokens[0].to_ascii_lowercase();
            match keyword.as_str() {
                ".subckt" => {
                    if let Some(open) = &current {
                        bail!(located(
                            file,
                            line.number,
                            format!(
                                ".subckt inside {} opened on line {}",
                                open.subckt.name, open.subckt.line
                            )
                        ));
                    }
                    current = Some(OpenSubckt {
                        subckt: parse_header(&tokens, file, line.number)?,
                        names: HashMap::new(),
                    });
                }
                ".ends" => {
                    let subckt = current
                        .take()
                        .ok_or_else(|| located(file, line.number, ".ends with no open .subckt"))?
                        .subckt;
                    if tokens.len() > 1 {
                        bail!(located(
                            file,
                            line.number,
                            format!("unexpected '{}' after .ends of {}", tokens[1], subckt.name)
                        ));
                    }
                    if let Some(first) = by_lower.get(&subckt.name.to_ascii_lowercase()) {
                        bail!(located(
                            file,
                            subckt.line,
                            format!(
                                "subcircuit {} is defined again (first on line {})",
                                subckt.name, subckts[first].line
                            )
                        ));
                    }
                    by_lower.insert(subckt.name.to_ascii_lowercase(), subckt.name.clone());
                    subckts.insert(subckt.name.clone(), subckt);
                }
                _ if keyword.starts_with('.') => {
                    bail!(located(
                        file,
                        line.number,
                        format!("unknown control line '{}'", tokens[0])
                    ));
                }
                _ => {
                    let open = current.as_mut().ok_or_else(|| {
                        located(
                            file,
                            line.number,
                            format!("'{}' outside any .subckt", tokens[0]),
                        )
                    })?;
                    let element = parse_element(&tokens, line.number)
                        .map_err(|error| located(file, line.number, error))?;
                    open.add(element, file)?;
                }
            }
        }
        if let Some(open) = current {
            let subckt = open.subckt;
            bail!(located(
                file,
                subckt.line,
                format!("subcircuit {} has no .ends", subckt.name)
            ));
        }

        // Every instance must name a subcircuit of this file with as many ports as it has nodes.
        for subckt in subckts.values() {
            for element in &subckt.elements {
                let Element::Instance {
                    name,
                    nodes,
                    subckt: target,
                    line,
                } = element
                else {
                    continue;
                };
                let Some(key) = by_lower.get(&target.to_ascii_lowercase()) else {
                    bail!(located(file, *line, format!("instance {name} names subcircuit {target}, which the file does not define")));
                };
                let ports = subckts[key].ports.len();
                if ports != nodes.len() {
                    bail!(located(
                        file,
                        *line,
                        format!(
                            "instance {name} has {} nodes but {target} has {ports} ports",
                            nodes.len()
                        )
                    ));
                }
            }
        }

        Ok(Library {
            file: file.to_path_buf(),
            subckts,
        })
    }

    pub fn get(&self, name: &str) -> Result<&Subckt> {
        self.subckts
            .get(name)
            .or_else(|| {
                self.subckts
                    .values()
                    .find(|s| s.name.eq_ignore_ascii_case(name))
            })
            .with_context(|| format!("cell {name} is not in netlist {}", self.file.display()))
    }

    // with every subcircuit it instantiates, deepest first
    pub fn closure(&self, name: &str) -> Result<Vec<&Subckt>> {
        let mut order = Vec::new();
        let mut path = Vec::new();
        self.visit(self.get(name)?, &mut path, &mut order)?;
        Ok(order)
    }

    fn visit<'a>(
        &'a self,
        subckt: &'a Subckt,
        path: &mut Vec<&'a str>,
        order: &mut Vec<&'a Subckt>,
    ) -> Result<()> {
        if order.iter().any(|s| s.name == subckt.name) {
            return Ok(());
        }
        if path.contains(&subckt.name.as_str()) {
            bail!(
                "subcircuit {} instantiates itself through {} in {}",
                subckt.name,
                path.join(" > "),
                self.file.display()
            );
        }
        path.push(&subckt.name);
        for element in &subckt.elements {
            if let Element::Instance { subckt: target, .. } = element {
                self.visit(self.get(target)?, path, order)?;
            }
        }
        path.pop();
        order.push(subckt);
        Ok(())
    }
}

impl Subckt {
    pub fn mosfets(&self) -> impl Iterator<Item = &Mosfet> {
        self.elements.iter().filter_map(|e| match e {
            Element::Mosfet(m) => Some(m),
            _ => None,
        })
    }

    fn port(&self, name: &str) -> Option<&String> {
        self.ports.iter().find(|p| p.eq_ignore_ascii_case(name))
    }

    // must be a port of this subcircuit, spelled as here
    pub fn bound_port<'a>(&self, ports: &'a BTreeMap<String, String>, pin: &str) -> Result<&'a String> {
        let name = ports
            .get(pin)
            .ok_or_else(|| anyhow!("pin {pin} is not bound to a port of {}", self.name))?;
        if !self.ports.contains(name) {
            bail!("pin {pin} is bound to {name}, which is not a port of {}", self.name);
        }
        Ok(name)
    }

    /// Binds each pin name, and VDD and VSS, to the port of this netlist with the same name
    /// ignoring case, never by position. The map runs from pin name to port name. A pin that is
    /// not a port, a pin listed twice, or a port left without a pin fails.
    pub fn bind_pins(&self, pins: &[&str]) -> Result<BTreeMap<String, String>> {
        let mut names: Vec<&str> = Vec::new();
        for pin in pins {
            if names.iter().any(|n| n.eq_ignore_ascii_case(pin)) {
                bail!("pin {pin} of cell {} is listed twice", self.name);
            }
            names.push(pin);
        }
        for supply in ["VDD", "VSS"] {
            if !names.iter().any(|n| n.eq_ignore_ascii_case(supply)) {
                names.push(supply);
            }
        }

        let mut binding = BTreeMap::new();
        for pin in names {
            let port = self.port(pin).with_context(|| {
                format!(
                    "pin {pin} of cell {} is not a port in {} (ports: {})",
                    self.name,
                    self.file.display(),
                    self.ports.join(" ")
                )
            })?;
            binding.insert(pin.to_string(), port.clone());
        }
        for port in &self.ports {
            if !binding.values().any(|p| p == port) {
                bail!(
                    "port {port} of cell {} in {} has no pin to bind to",
                    self.name,
                    self.file.display()
                );
            }
        }
        Ok(binding)
    }

    /// Every node of the subcircuit that is not a port, sorted. Nodes are compared ignoring case,
    /// as ngspice does, and each keeps the spelling of its first use.
    pub fn internal_nodes(&self) -> Vec<String> {
        let mut seen: HashMap<String, String> = HashMap::new();
        for element in &self.elements {
            for node in element.nodes() {
                if self.port(node).is_none() {
                    seen.entry(node.to_ascii_lowercase())
                        .or_insert_with(|| node.to_string());
                }
            }
        }
        let mut nodes: Vec<String> = seen.into_values().collect();
        nodes.sort();
        nodes
    }

    /// The subcircuit as ngspice reads it with the OSDI model: M devices renamed with an N prefix,
    /// w= dropped, l and nfin kept, elements in file order. With node_cap as (farads, ground port)
    /// a capacitor of that value runs from every internal node to the ground port.
    /// Panics when the ground port is not a port of the subcircuit.
    pub fn to_ngspice(&self, node_cap: Option<(f64, &str)>) -> String {
        self.ngspice_text(node_cap, None)
    }

    /// As `to_ngspice` without node capacitors, with each resistor below `ohms` written as a
    /// zero-volt source between its nodes. The kit's .sp joins nets with 10 uohm resistors, and
    /// ngspice then needs about 20 Newton iterations a time point on SDFHx1, where the sources
    /// need 3.
    pub fn to_ngspice_shorted(&self, ohms: f64) -> String {
        self.ngspice_text(None, Some(ohms))
    }

    fn ngspice_text(&self, node_cap: Option<(f64, &str)>, short_below: Option<f64>) -> String {
        let mut text = String::new();
        writeln!(text, "* {} from {}", self.name, self.file.display()).unwrap();
        writeln!(text, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for element in &self.elements {
            match element {
                Element::Mosfet(m) => writeln!(
                    text,
                    "N{} {} {} {} {} {} l={:e} nfin={}",
                    m.name, m.drain, m.gate, m.source, m.bulk, m.model, m.length, m.nfin
                ),
                Element::Resistor {
                    name, a, b, ohms, ..
                } => {
                    if short_below.is_some_and(|below| *ohms < below) {
                        // no element read from a netlist is a voltage source
                        writeln!(text, "vshort_{name} {a} {b} 0")
                    } else {
                        writeln!(text, "{name} {a} {b} {ohms:e}")
                    }
                }
                Element::Capacitor {
                    name, a, b, farads, ..
                } => {
                    writeln!(text, "{name} {a} {b} {farads:e}")
                }
                Element::Instance {
                    name,
                    nodes,
                    subckt,
                    ..
                } => {
                    writeln!(text, "{name} {} {subckt}", nodes.join(" "))
                }
            }
            .unwrap();
        }

        if let Some((farads, ground)) = node_cap {
            let ground = self.port(ground).unwrap_or_else(|| {
                panic!(
                    "node capacitance ground {ground} is not a port of {}",
                    self.name
                )
            });

            // Lengthen the name prefix until no element of the netlist starts with it.
            let mut prefix = String::from("cnode");
            while self
                .elements
                .iter()
                .any(|e| e.name().to_ascii_lowercase().starts_with(&prefix))
            {
                prefix.push('_');
            }
            for (index, node) in self.internal_nodes().iter().enumerate() {
                writeln!(text, "{prefix}{} {node} {ground} {farads:e}", index + 1).unwrap();
            }
        }
        text.push_str(".ends\n");
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixture(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/fixtures")
            .join(name)
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases")
            .join(name)
    }

    fn parse(text: &str) -> Result<Library> {
        Library::parse_str(text, Path::new("inline.cdl"))
    }

    fn error_of(text: &str) -> String {
        format!("{:#}", parse(text).unwrap_err())
    }

    // VALUES
    #[test]
    fn values_with_suffixes() {
        let cases = [
            ("81.0n", 81.0e-9),
            ("20n", 2e-8),
            ("20N", 2e-8),
            ("1.053u", 1.053e-6),
            ("2e-08", 2e-8),
            ("0.0052662f", 5.2662e-18),
            ("9.69334e-20", 9.69334e-20),
            ("1e-05", 1e-5),
            ("0.154321", 0.154321),
            ("3p", 3e-12),
            ("2.5e3f", 2.5e-12),
            ("4k", 4e3),
            ("1m", 1e-3),
            ("1M", 1e-3),
            ("1meg", 1e6),
            ("1MEG", 1e6),
        ];
        for (text, value) in cases {
            assert_eq!(parse_value(text), Some(value), "{text}");
        }
    }

    #[test]
    fn garbled_values_fail() {
        for text in ["", "n", "1.5pF", "1x", "1e", "2 e-8", "1megx", "1n5"] {
            assert_eq!(parse_value(text), None, "{text}");
        }
    }

    // KIT FIXTURES
    #[test]
    fn cdl_fixture_reads() {
        let library = Library::parse_file(&fixture("DFFHQNx2_ASAP7_75t_R.cdl")).unwrap();
        let cell = library.get("DFFHQNx2_ASAP7_75t_R").unwrap();
        assert_eq!(cell.ports, ["CLK", "D", "QN", "VDD", "VSS"]);
        assert_eq!(cell.elements.len(), 24);
        assert_eq!(cell.mosfets().count(), 24);
        assert_eq!(cell.line, 34);
        let first = cell.mosfets().next().unwrap();
        assert_eq!(
            first,
            &Mosfet {
                name: "MM24".into(),
                drain: "QN".into(),
                gate: "net32".into(),
                source: "VSS".into(),
                bulk: "VSS".into(),
                model: "nmos_rvt".into(),
                nfin: 6,
                length: 2e-8,
                line: 35,
            }
        );
        let fins: u32 = cell.mosfets().map(|m| m.nfin).sum();
        assert_eq!(fins, 46);
        assert_eq!(
            cell.internal_nodes(),
            [
                "clkb", "clkn", "net15", "net29", "net32", "net37", "pd1", "pd2", "pd3", "pd4",
                "pd5", "pu1"
            ]
        );
    }

    #[test]
    fn sp_fixture_closure() {
        let library = Library::parse_file(&fixture("DFFHQNx2_ASAP7_75t_R.sp")).unwrap();
        assert_eq!(library.subckts.len(), 16);
        let closure = library.closure("DFFHQNx2_ASAP7_75t_R").unwrap();
        assert_eq!(closure.len(), 16);
        let cell = closure.last().unwrap();
        assert_eq!(cell.name, "DFFHQNx2_ASAP7_75t_R");
        assert_eq!(cell.ports, ["VSS", "VDD", "CLK", "D", "QN"]);
        assert_eq!(cell.mosfets().count(), 26);
        assert!(closure[..15]
            .iter()
            .all(|s| s.name.starts_with("PM_DFFHQNx2_ASAP7_75t_R%")));
        assert_eq!(closure[0].name, "PM_DFFHQNx2_ASAP7_75t_R%12");

        // The same fins as the .cdl, split over more fingers.
        let fins: u32 = cell.mosfets().map(|m| m.nfin).sum();
        assert_eq!(fins, 46);

        // The instances spell the ground vss, which ngspice takes as the port VSS.
        let internal = cell.internal_nodes();
        assert!(!internal.iter().any(|n| n.eq_ignore_ascii_case("vss")));
        assert!(internal.contains(&"N_M0_g".to_string()));

        let counts = |s: &Subckt| {
            let mut r = 0;
            let mut c = 0;
            for e in &s.elements {
                match e {
                    Element::Resistor { .. } => r += 1,
                    Element::Capacitor { .. } => c += 1,
                    _ => {}
                }
            }
            (r, c)
        };
        assert_eq!(counts(closure[1]), (2, 1));
        let pm12 = library.get("PM_DFFHQNx2_ASAP7_75t_R%12").unwrap();
        assert_eq!(pm12.ports, ["vss", "7", "9", "5", "4", "1"]);
        assert_eq!(
            pm12.elements[3],
            Element::Resistor {
                name: "r1".into(),
                a: "9".into(),
                b: "8".into(),
                ohms: 0.0308642,
                line: 59
            }
        );
    }

    // LINE FORMS
    #[test]
    fn parameters_in_any_order_and_case() {
        let library = parse(
            ".subckt INV A Y VDD VSS\nMM1 Y A VSS VSS NMOS_RVT nfin=3 L=20N W=81n\nmm2 Y A VDD VDD pmos_rvt l=2e-08 nfin=2\n.ENDS\n",
        )
        .unwrap();
        let cell = library.get("inv").unwrap();
        let devices: Vec<_> = cell.mosfets().collect();
        assert_eq!(devices[0].model, "nmos_rvt");
        assert_eq!((devices[0].nfin, devices[0].length), (3, 2e-8));
        assert_eq!((devices[1].nfin, devices[1].length), (2, 2e-8));
    }

    #[test]
    fn continuation_and_inline_comments() {
        let library = parse(
            "* header\n.subckt A a b\nr1 a\n+ b 1.5 $w=1 $l=2\n+ $X=0.1\n\nc1 a b 1f $X=1\nM1 a b a b nmos_lvt L=2e-08 W=5.4e-08 nfin=2 $X=0.341\n+ $Y=0.162\n.ends\n",
        )
        .unwrap();
        let cell = library.get("A").unwrap();
        assert_eq!(
            cell.elements[0],
            Element::Resistor {
                name: "r1".into(),
                a: "a".into(),
                b: "b".into(),
                ohms: 1.5,
                line: 3
            }
        );
        assert_eq!(
            cell.elements[1],
            Element::Capacitor {
                name: "c1".into(),
                a: "a".into(),
                b: "b".into(),
                farads: 1e-15,
                line: 7
            }
        );
        assert_eq!(cell.mosfets().next().unwrap().line, 8);
    }

    #[test]
    fn garbled_device_names_file_and_line() {
        let path = case("garbled_device.cdl");
        let error = format!("{:#}", Library::parse_file(&path).unwrap_err());
        assert!(error.contains(&format!("{}:4:", path.display())), "{error}");
        assert!(error.contains("MM2"), "{error}");
    }

    #[test]
    fn unknown_model_fails() {
        let path = case("unknown_model.cdl");
        let error = format!("{:#}", Library::parse_file(&path).unwrap_err());
        assert!(error.contains(&format!("{}:3:", path.display())), "{error}");
        assert!(error.contains("unknown model 'nmos_hvt'"), "{error}");
    }

    #[test]
    fn unknown_parameter_fails() {
        let path = case("unknown_parameter.cdl");
        let error = format!("{:#}", Library::parse_file(&path).unwrap_err());
        assert!(error.contains(&format!("{}:3:", path.display())), "{error}");
        assert!(error.contains("unknown parameter 'ad'"), "{error}");
    }

    #[test]
    #[rustfmt::skip]
    fn missing_pieces_fail() {
        let cases = [
            (".subckt A a b\nMM1 a b a nmos_rvt w=27n l=20n nfin=1\n.ends\n", 2, "found 4 fields"),
            (".subckt A a b\nMM1 a b a b a nmos_rvt l=20n nfin=1\n.ends\n", 2, "found 6 fields"),
            (".subckt A a b\nMM1 a b a b nmos_rvt l = 20n nfin=1\n.ends\n", 2, "found 6 fields"),
            (".subckt A a b\nMM1 a b a b nmos_rvt w=27n nfin=1\n.ends\n", 2, "no l"),
            (".subckt A a b\nMM1 a b a b nmos_rvt w=27n l=20n\n.ends\n", 2, "no nfin"),
            (".subckt A a b\nMM1 a b a b nmos_rvt l=20n nfin=1.5\n.ends\n", 2, "whole number"),
            (".subckt A a b\nMM1 a b a b nmos_rvt l=20n nfin=0\n.ends\n", 2, "whole number"),
            (".subckt A a b\nMM1 a b a b nmos_rvt l= nfin=1\n.ends\n", 2, "not a number"),
            (".subckt A a b\nMM1 a b a b nmos_rvt l=20n l=20n nfin=1\n.ends\n", 2, "twice"),
            (".subckt A a b\nr1 a b\n.ends\n", 2, "two nodes and a value"),
            (".subckt A a b\nr1 a b 1k tc=1\n.ends\n", 2, "unexpected 'tc=1'"),
            (".subckt A a b\nr1 a b=1 1k\n.ends\n", 2, "where its second node"),
            (".subckt A a b\nc1 a b 0\n.ends\n", 2, "not positive"),
            (".subckt A a b\nc1 a b -1f\n.ends\n", 2, "not positive"),
            (".subckt A a b\nc1 a b 1pF\n.ends\n", 2, "not a number"),
            (".subckt A a b\nQ1 a b a bjt\n.ends\n", 2, "unknown element 'Q1'"),
            (".subckt A a b\n.param x=1\n.ends\n", 2, "unknown control line '.param'"),
            (".include models\n", 1, "unknown control line '.include'"),
            (".subckt A a b\nr1 a b 1\n", 1, "no .ends"),
            (".ends\n", 1, "no open .subckt"),
            (".subckt A a b\n.ends A\n", 2, "unexpected 'A'"),
            ("r1 a b 1\n", 1, "outside any .subckt"),
            (".subckt A a b\n.subckt B a\n", 2, "inside A"),
            (".subckt\n", 1, "no name"),
            (".subckt A a A\n.ends\n", 1, "repeats port"),
            (".subckt A a b w=1\n.ends\n", 1, "unknown parameter 'w=1'"),
            (".subckt A a b\n r1 a b 1\n.ends\n", 2, "white space"),
            (".subckt A a b\n\n+ r1 a b 1\n.ends\n", 3, "continuation"),
            ("+ r1 a b 1\n", 1, "continuation"),
            (".subckt A a b\nr1 a b 1\nR1 b a 1\n.ends\n", 3, "repeats the name on line 2"),
            (".subckt A a b\n.ends\n.SUBCKT a c\n.ENDS\n", 3, "defined again"),
            (".subckt A a b\nx1 a b B\n.ends\n", 2, "does not define"),
            (".subckt A a b\nx1 a B\n.ends\n.subckt B p q\n.ends\n", 2, "has 1 nodes but B has 2 ports"),
            (".subckt A a b\nx1 B\n.ends\n.subckt B\n.ends\n", 2, "at least one node"),
            (".subckt A a b\nx1 a b B m=2\n.ends\n", 2, "unknown parameter 'm=2'"),
        ];
        for (text, line, message) in cases {
            let error = error_of(text);
            let place = format!("inline.cdl:{line}:");
            assert!(error.contains(&place) && error.contains(message), "{text:?} gave {error}");
        }
    }

    // LIBRARY LOOKUPS
    #[test]
    fn missing_cell_names_cell_and_file() {
        let library = Library::parse_file(&fixture("DFFHQNx2_ASAP7_75t_R.cdl")).unwrap();
        let error = format!("{:#}", library.get("DFFHQNx1_ASAP7_75t_R").unwrap_err());
        assert!(error.contains("DFFHQNx1_ASAP7_75t_R"), "{error}");
        assert!(error.contains("DFFHQNx2_ASAP7_75t_R.cdl"), "{error}");
    }

    #[test]
    fn closure_is_deepest_first_and_each_once() {
        let library = parse(
            ".subckt TOP a b\nx1 a b MID\nx2 a b LEAF\nx3 b a MID\n.ends\n\
             .subckt MID p q\nx1 p q LEAF\n.ends\n\
             .subckt LEAF p q\nr1 p q 1\n.ends\n\
             .subckt OTHER p\n.ends\n",
        )
        .unwrap();
        let names: Vec<_> = library
            .closure("TOP")
            .unwrap()
            .iter()
            .map(|s| s.name.as_str())
            .collect();
        assert_eq!(names, ["LEAF", "MID", "TOP"]);
        let names: Vec<_> = library
            .closure("LEAF")
            .unwrap()
            .iter()
            .map(|s| s.name.as_str())
            .collect();
        assert_eq!(names, ["LEAF"]);
        assert!(library.closure("NONE").is_err());
    }

    #[test]
    fn closure_loop_fails() {
        let library = parse(".subckt A p\nx1 p B\n.ends\n.subckt B p\nx1 p A\n.ends\n").unwrap();
        let error = format!("{:#}", library.closure("A").unwrap_err());
        assert!(error.contains("instantiates itself"), "{error}");
    }

    // PIN BINDING
    const RESET_CELL: &str = ".SUBCKT DFFASRHQNx1_ASAP7_75t_R CLK D QN RESETn SETn VDD VSS\n\
        MM1 QN D VSS VSS nmos_rvt w=27n l=20n nfin=1\n.ENDS\n";

    #[test]
    fn binding_ignores_case() {
        let library = parse(RESET_CELL).unwrap();
        let cell = library.get("DFFASRHQNx1_ASAP7_75t_R").unwrap();
        let binding = cell
            .bind_pins(&["CLK", "D", "RESETN", "SETN", "QN"])
            .unwrap();
        assert_eq!(binding["RESETN"], "RESETn");
        assert_eq!(binding["SETN"], "SETn");
        assert_eq!(binding["VDD"], "VDD");
        assert_eq!(binding["VSS"], "VSS");
        assert_eq!(binding.len(), 7);
    }

    #[test]
    fn bound_port_must_be_a_port() {
        let library = parse(RESET_CELL).unwrap();
        let cell = library.get("DFFASRHQNx1_ASAP7_75t_R").unwrap();
        let mut binding = cell
            .bind_pins(&["CLK", "D", "RESETN", "SETN", "QN"])
            .unwrap();
        assert_eq!(cell.bound_port(&binding, "RESETN").unwrap(), "RESETn");
        let text = format!("{:#}", cell.bound_port(&binding, "SE").unwrap_err());
        assert!(text.contains("pin SE is not bound"), "{text}");
        binding.insert("RESETN".into(), "RESETN".into());
        let text = format!("{:#}", cell.bound_port(&binding, "RESETN").unwrap_err());
        assert!(text.contains("pin RESETN is bound to RESETN, which is not a port"), "{text}");
    }

    #[test]
    fn binding_never_uses_position() {
        // The ICGx1 port orders of the .cdl and the .sp.
        let library = parse(
            ".subckt ICG_CDL CLK ENA GCLK SE VDD VSS\n.ends\n.subckt ICG_SP VSS VDD ENA SE CLK GCLK\n.ends\n",
        )
        .unwrap();
        let pins = ["CLK", "ENA", "SE", "GCLK"];
        for name in ["ICG_CDL", "ICG_SP"] {
            let binding = library.get(name).unwrap().bind_pins(&pins).unwrap();
            for (pin, port) in &binding {
                assert_eq!(pin, port, "{name}");
            }
        }
    }

    #[test]
    fn pin_not_a_port_fails() {
        let library = parse(RESET_CELL).unwrap();
        let cell = library.get("DFFASRHQNx1_ASAP7_75t_R").unwrap();
        let error = format!(
            "{:#}",
            cell.bind_pins(&["CLK", "D", "RESET", "SETN", "QN"])
                .unwrap_err()
        );
        assert!(error.contains("pin RESET "), "{error}");
        assert!(error.contains("DFFASRHQNx1_ASAP7_75t_R"), "{error}");
        assert!(error.contains("inline.cdl"), "{error}");
    }

    #[test]
    fn port_without_pin_fails() {
        let library = parse(RESET_CELL).unwrap();
        let cell = library.get("DFFASRHQNx1_ASAP7_75t_R").unwrap();
        let error = format!(
            "{:#}",
            cell.bind_pins(&["CLK", "D", "SETN", "QN"]).unwrap_err()
        );
        assert!(error.contains("port RESETn"), "{error}");
    }

    #[test]
    fn pin_listed_twice_fails() {
        let library = parse(RESET_CELL).unwrap();
        let cell = library.get("DFFASRHQNx1_ASAP7_75t_R").unwrap();
        let error = format!(
            "{:#}",
            cell.bind_pins(&["CLK", "D", "clk", "RESETN", "SETN", "QN"])
                .unwrap_err()
        );
        assert!(error.contains("listed twice"), "{error}");
    }

    // NGSPICE TEXT
    #[test]
    fn ngspice_text_of_the_cdl_fixture() {
        let library = Library::parse_file(&fixture("DFFHQNx2_ASAP7_75t_R.cdl")).unwrap();
        let cell = library.get("DFFHQNx2_ASAP7_75t_R").unwrap();

        let plain = cell.to_ngspice(None);
        let lines: Vec<&str> = plain.lines().collect();
        assert_eq!(lines[1], ".subckt DFFHQNx2_ASAP7_75t_R CLK D QN VDD VSS");
        assert_eq!(lines[2], "NMM24 QN net32 VSS VSS nmos_rvt l=2e-8 nfin=6");
        assert_eq!(*lines.last().unwrap(), ".ends");
        assert_eq!(lines.len(), 24 + 3);
        assert!(!plain.to_ascii_lowercase().contains("w="));

        let loaded = cell.to_ngspice(Some((1e-16, "vss")));
        let caps: Vec<&str> = loaded.lines().filter(|l| l.starts_with("cnode")).collect();
        assert_eq!(caps.len(), 12);
        assert_eq!(caps[0], "cnode1 clkb VSS 1e-16");
        assert_eq!(caps[11], "cnode12 pu1 VSS 1e-16");
        assert_eq!(loaded, cell.to_ngspice(Some((1e-16, "vss"))));
    }

    #[test]
    fn ngspice_text_keeps_other_elements() {
        let library = parse(
            ".subckt A a b\nr1 a n1 0.154321\ncc_1 n1 b 0.0052662f\ncnode1 n1 b 1f\nx1 n1 b B\nM0 a n1 b b pmos_slvt L=2e-08 W=5.4e-08 nfin=2\n.ends\n.subckt B p q\n.ends\n",
        )
        .unwrap();
        let text = library.get("A").unwrap().to_ngspice(Some((1e-16, "b")));
        let body: Vec<&str> = text.lines().skip(2).collect();
        assert_eq!(
            body,
            [
                "r1 a n1 1.54321e-1",
                "cc_1 n1 b 5.2662e-18",
                "cnode1 n1 b 1e-15",
                "x1 n1 b B",
                "NM0 a n1 b b pmos_slvt l=2e-8 nfin=2",
                "cnode_1 n1 b 1e-16",
                ".ends",
            ]
        );
    }

    #[test]
    fn ngspice_text_shorts_small_resistors() {
        let library = parse(
            ".subckt A a b\nr1 a n1 1e-05\nr2 n1 b 0.0308642\nx1 n1 b B\n.ends\n.subckt B p q\n.ends\n",
        )
        .unwrap();
        let cell = library.get("A").unwrap();
        let body: Vec<String> = cell.to_ngspice_shorted(1e-3).lines().skip(2).map(String::from).collect();
        assert_eq!(
            body,
            ["vshort_r1 a n1 0", "r2 n1 b 3.08642e-2", "x1 n1 b B", ".ends"]
        );
        assert!(cell.to_ngspice_shorted(1e-6).contains("r1 a n1 1e-5"));
        assert_eq!(cell.to_ngspice(None).replace("r1 a n1 1e-5", "vshort_r1 a n1 0"), cell.to_ngspice_shorted(1e-3));
    }

    #[test]
    #[should_panic(expected = "not a port")]
    fn ngspice_ground_must_be_a_port() {
        let library = parse(".subckt A a b\nr1 a n1 1\n.ends\n").unwrap();
        library.get("A").unwrap().to_ngspice(Some((1e-16, "gnd")));
    }
}
