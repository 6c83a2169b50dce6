use crate::config::{CellSpec, Direction, Flavour, Process};
use crate::kit::LibertyHeader;
use crate::solver::StateResult;
use crate::states::{self, State};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

pub struct CellModel<'a> {
    pub spec: &'a CellSpec,
    pub full_name: String,
    pub area: f64,                          // um2
    pub capacitance: BTreeMap<String, f64>, // F, by input pin
    /// One result per state. Two results of one state are its hidden states, written as their mean.
    pub states: Vec<StateResult>,
}

pub struct LibraryModel<'a> {
    pub flavour: Flavour,
    pub process: Process,
    pub temperature: f64,
    pub vdd: f64,
    pub header: &'a LibertyHeader,
    pub cells: Vec<CellModel<'a>>,
}

/// Units a written header carries, in the kit's spelling.
pub const UNIT_ATTRIBUTES: [&str; 6] = [
    "leakage_power_unit",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
];

// NAMES

/// Library name, as otis_seq_R_tt_0p70v_25c.
pub fn library_name(flavour: Flavour, process: Process, vdd: f64, temperature: f64) -> String {
    format!(
        "otis_seq_{}_{}_{}v_{}c",
        flavour.name(),
        process.lower(),
        format!("{vdd:.2}").replace('.', "p"),
        temperature_tag(temperature)
    )
}

/// Folder under build/lib, as tt_25; it is the sign-off corner's name.
pub fn corner_name(process: Process, temperature: f64) -> String {
    format!("{}_{}", process.lower(), temperature_tag(temperature))
}

/// Operating conditions name, as PVT_0P7V_25C.
pub fn operating_conditions_name(vdd: f64, temperature: f64) -> String {
    format!(
        "PVT_{}V_{}C",
        format_number(vdd).replace('.', "P"),
        temperature_tag(temperature).to_uppercase()
    )
}

/// Temperature as it stands in file, folder and library names: a minus sign cannot, so -40 is
/// written m40 (and 27.5 as 27p5).
pub fn temperature_tag(temperature: f64) -> String {
    let magnitude = format_number(temperature.abs()).replace('.', "p");
    if temperature < 0.0 {
        format!("m{magnitude}")
    } else {
        magnitude
    }
}

// NUMBERS AND UNITS

/// Six significant digits, trailing zeros dropped, exponent form outside 1e-4 to 1e6.
pub fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("integer exponent");
    if (-4..6).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        trim_zeros(&format!("{value:.decimals$}"))
    } else {
        format!("{}e{exponent}", trim_zeros(mantissa))
    }
}

fn trim_zeros(text: &str) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text.to_string()
    }
}

fn prefix_scale(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "k" => 1e3,
        "M" => 1e6,
        _ => return None,
    })
}

/// Size of one unit in SI, for a unit such as "1pW" with symbol "W".
pub fn unit_scale(text: &str, symbol: &str) -> Result<f64> {
    let digits = text
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .ok_or_else(|| anyhow!("unit '{text}' has no symbol"))?;
    let (number, rest) = text.split_at(digits);
    let multiplier: f64 = number
        .parse()
        .map_err(|_| anyhow!("unit '{text}' does not start with a number"))?;
    let prefix = rest
        .strip_suffix(symbol)
        .ok_or_else(|| anyhow!("unit '{text}' is not a unit of {symbol}"))?;
    let scale = prefix_scale(prefix).ok_or_else(|| anyhow!("unknown prefix '{prefix}' in unit '{text}'"))?;
    Ok(multiplier * scale)
}

/// Size of one capacitive_load_unit in F, from its two values as "1,ff".
pub fn capacitance_scale(text: &str) -> Result<f64> {
    let (number, unit) = text
        .split_once(',')
        .ok_or_else(|| anyhow!("capacitive_load_unit '{text}' is not of the form 1,ff"))?;
    let multiplier: f64 = number
        .trim()
        .parse()
        .map_err(|_| anyhow!("capacitive_load_unit '{text}' does not start with a number"))?;
    let scale = match unit.trim().to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        other => bail!("unknown capacitance unit '{other}' in capacitive_load_unit '{text}'"),
    };
    Ok(multiplier * scale)
}

fn header_unit<'a>(header: &'a LibertyHeader, key: &str) -> Result<&'a str> {
    header
        .units
        .get(key)
        .map(String::as_str)
        .ok_or_else(|| anyhow!("kit header {} has no {key}", header.file.display()))
}

// WRITER

/// The whole library as text, sorted so that it is byte-identical between runs.
pub fn write(library: &LibraryModel) -> Result<String> {
    let header = library.header;
    for key in UNIT_ATTRIBUTES {
        header_unit(header, key)?;
    }
    let power_scale = unit_scale(header_unit(header, "leakage_power_unit")?, "W")?;
    let capacitance_unit = capacitance_scale(header_unit(header, "capacitive_load_unit")?)?;
    let voltage_scale = unit_scale(header_unit(header, "voltage_unit")?, "V")?;

    // The supply must be the kit's own for this corner
    let nominal = header.nom_voltage * voltage_scale;
    if (library.vdd - nominal).abs() > 1e-9 * nominal.abs().max(1.0) {
        bail!(
            "supply {} V differs from nom_voltage {} V of {}",
            library.vdd,
            nominal,
            header.file.display()
        );
    }
    if !library.temperature.is_finite() {
        bail!("temperature {} is not a number", library.temperature);
    }

    let name = library_name(library.flavour, library.process, library.vdd, library.temperature);
    let conditions = operating_conditions_name(library.vdd, library.temperature);
    let voltage = format_number(library.vdd / voltage_scale);
    let nom_voltage = format_number(header.nom_voltage);
    let temperature = format_number(library.temperature);
    let process = format_number(header.nom_process);

    let mut out = String::new();
    writeln!(out, "library ({name}) {{")?;
    writeln!(out, "  delay_model : table_lookup;")?;
    writeln!(
        out,
        "  capacitive_load_unit ({});",
        header_unit(header, "capacitive_load_unit")?
    )?;
    for key in [
        "current_unit",
        "leakage_power_unit",
        "pulling_resistance_unit",
        "time_unit",
        "voltage_unit",
    ] {
        writeln!(out, "  {key} : \"{}\";", header_unit(header, key)?)?;
    }
    writeln!(out, "  voltage_map (VDD, {voltage});")?;
    writeln!(out, "  voltage_map (VSS, 0);")?;
    writeln!(out, "  nom_process : {process};")?;
    writeln!(out, "  nom_temperature : {temperature};")?;
    writeln!(out, "  nom_voltage : {nom_voltage};")?;
    writeln!(out, "  operating_conditions ({conditions}) {{")?;
    writeln!(out, "    process : {process};")?;
    writeln!(out, "    temperature : {temperature};")?;
    writeln!(out, "    voltage : {voltage};")?;
    writeln!(out, "  }}")?;
    writeln!(out, "  default_operating_conditions : {conditions};")?;

    let mut cells: Vec<&CellModel> = library.cells.iter().collect();
    cells.sort_by(|a, b| a.full_name.cmp(&b.full_name));
    for pair in cells.windows(2) {
        if pair[0].full_name == pair[1].full_name {
            bail!("cell {} is given twice", pair[0].full_name);
        }
    }
    for cell in cells {
        write_cell(&mut out, cell, power_scale, capacitance_unit)
            .with_context(|| format!("cell {} of library {name}", cell.full_name))?;
    }
    writeln!(out, "}}")?;
    Ok(out)
}

fn write_cell(out: &mut String, cell: &CellModel, power_scale: f64, capacitance_unit: f64) -> Result<()> {
    let spec = cell.spec;
    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!("area {} is not a positive number", cell.area);
    }

    // States in enumeration order, hidden states averaged
    let order = states::enumerate(spec)?;
    if order.is_empty() {
        bail!("the cell has no states");
    }
    let known: BTreeSet<&State> = order.iter().collect();
    let mut powers: BTreeMap<&State, Vec<f64>> = BTreeMap::new();
    for result in &cell.states {
        if !known.contains(&result.state) {
            bail!("result for {} is not a state of the cell", result.state.label());
        }
        if !result.power.is_finite() {
            bail!("power of state {} is not a number", result.state.label());
        }
        powers.entry(&result.state).or_default().push(result.power);
    }
    let mut values = Vec::with_capacity(order.len());
    for state in &order {
        let list = powers
            .get(state)
            .ok_or_else(|| anyhow!("no result for state {}", state.label()))?;
        let watts = list.iter().sum::<f64>() / list.len() as f64;
        values.push((state.when(), watts / power_scale));
    }
    let mean = values.iter().map(|(_, v)| v).sum::<f64>() / values.len() as f64;

    // Capacitance on every input and nowhere else
    let inputs: Vec<&str> = spec.inputs().map(|p| p.name.as_str()).collect();
    for pin in cell.capacitance.keys() {
        if !inputs.contains(&pin.as_str()) {
            bail!("capacitance given for {pin}, which is not an input");
        }
    }

    writeln!(out, "  cell ({}) {{", cell.full_name)?;
    writeln!(out, "    area : {};", format_number(cell.area))?;
    writeln!(out, "    cell_leakage_power : {};", format_number(mean))?;
    writeln!(out, "    pg_pin (VDD) {{")?;
    writeln!(out, "      pg_type : primary_power;")?;
    writeln!(out, "      voltage_name : \"VDD\";")?;
    writeln!(out, "    }}")?;
    writeln!(out, "    pg_pin (VSS) {{")?;
    writeln!(out, "      pg_type : primary_ground;")?;
    writeln!(out, "      voltage_name : \"VSS\";")?;
    writeln!(out, "    }}")?;
    for (when, value) in &values {
        writeln!(out, "    leakage_power () {{")?;
        writeln!(out, "      when : \"{when}\";")?;
        writeln!(out, "      value : {};", format_number(*value))?;
        writeln!(out, "      related_pg_pin : VDD;")?;
        writeln!(out, "    }}")?;
    }

    if let Some(ff) = &spec.ff {
        writeln!(out, "    ff (IQ, IQN) {{")?;
        writeln!(out, "      clocked_on : \"{}\";", ff.clocked_on)?;
        writeln!(out, "      next_state : \"{}\";", ff.next_state)?;
        if let Some(clear) = &ff.clear {
            writeln!(out, "      clear : \"{clear}\";")?;
        }
        if let Some(preset) = &ff.preset {
            writeln!(out, "      preset : \"{preset}\";")?;
        }
        for (key, value) in [
            ("clear_preset_var1", &ff.clear_preset_var1),
            ("clear_preset_var2", &ff.clear_preset_var2),
        ] {
            if let Some(value) = value {
                if !["L", "H", "N", "T", "X"].contains(&value.as_str()) {
                    bail!("{key} is '{value}'; it must be one of L, H, N, T or X");
                }
                writeln!(out, "      {key} : {value};")?;
            }
        }
        writeln!(out, "    }}")?;
    }
    if let Some(latch) = &spec.latch {
        writeln!(out, "    latch (IQ, IQN) {{")?;
        writeln!(out, "      enable : \"{}\";", latch.enable)?;
        writeln!(out, "      data_in : \"{}\";", latch.data_in)?;
        writeln!(out, "    }}")?;
    }

    for pin in &spec.pins {
        writeln!(out, "    pin ({}) {{", pin.name)?;
        match pin.direction {
            Direction::Input => {
                writeln!(out, "      direction : input;")?;
                if pin.clock {
                    writeln!(out, "      clock : true;")?;
                }
                let farads = cell
                    .capacitance
                    .get(&pin.name)
                    .ok_or_else(|| anyhow!("no capacitance measured for input {}", pin.name))?;
                if !farads.is_finite() {
                    bail!("capacitance of input {} is not a number", pin.name);
                }
                writeln!(out, "      capacitance : {};", format_number(farads / capacitance_unit))?;
            }
            Direction::Output => {
                writeln!(out, "      direction : output;")?;
                let function = pin
                    .function
                    .as_ref()
                    .ok_or_else(|| anyhow!("output {} has no function", pin.name))?;
                writeln!(out, "      function : \"{function}\";")?;
            }
        }
        writeln!(out, "      related_power_pin : VDD;")?;
        writeln!(out, "      related_ground_pin : VSS;")?;
        writeln!(out, "    }}")?;
    }
    writeln!(out, "  }}")?;
    Ok(())
}

// READER

/// What the check needs of a written library.
#[derive(Clone, Debug, PartialEq)]
pub struct ReadLibrary {
    pub name: String,
    /// Simple attributes of the library group, and its complex attributes other than voltage_map
    /// with their values joined by commas (capacitive_load_unit as "1,ff").
    pub attributes: BTreeMap<String, String>,
    /// voltage_map entries, by supply name.
    pub voltage_map: BTreeMap<String, String>,
    pub cells: Vec<ReadCell>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ReadCell {
    pub name: String,
    pub cell_leakage_power: Option<f64>,
    /// (when, value in the library's leakage_power_unit)
    pub leakage: Vec<(String, f64)>,
}

pub fn read(text: &str) -> Result<ReadLibrary> {
    let library = parse(text, None)?;
    if library.kind != "library" || library.args.len() != 1 {
        bail!("line {}: the file must hold one library (NAME) group", library.line);
    }

    let mut attributes = BTreeMap::new();
    let mut voltage_map = BTreeMap::new();
    let mut cells = Vec::new();
    let mut names = BTreeSet::new();
    for item in &library.items {
        match item {
            Item::Attribute { name, value, line } => {
                if attributes.insert(name.clone(), value.clone()).is_some() {
                    bail!("line {line}: library attribute {name} is given twice");
                }
            }
            Item::Complex { name, args, line } if name == "voltage_map" => {
                if args.len() != 2 {
                    bail!("line {line}: voltage_map needs a supply name and a voltage");
                }
                if voltage_map.insert(args[0].clone(), args[1].clone()).is_some() {
                    bail!("line {line}: voltage_map of {} is given twice", args[0]);
                }
            }
            Item::Complex { name, args, line } => {
                if attributes.insert(name.clone(), args.join(",")).is_some() {
                    bail!("line {line}: library attribute {name} is given twice");
                }
            }
            Item::Group(group) if group.kind == "cell" => {
                let cell = read_cell(group)?;
                if !names.insert(cell.name.clone()) {
                    bail!("line {}: cell {} is given twice", group.line, cell.name);
                }
                cells.push(cell);
            }
            Item::Group(_) => {}
        }
    }
    Ok(ReadLibrary {
        name: library.args[0].clone(),
        attributes,
        voltage_map,
        cells,
    })
}

fn read_cell(group: &Group) -> Result<ReadCell> {
    if group.args.len() != 1 {
        bail!("line {}: cell group needs exactly one name", group.line);
    }
    let name = group.args[0].clone();
    let mut cell_leakage_power = None;
    let mut leakage = Vec::new();
    for item in &group.items {
        match item {
            Item::Attribute { name: key, value, line } if key == "cell_leakage_power" => {
                if cell_leakage_power.is_some() {
                    bail!("line {line}: cell_leakage_power of cell {name} is given twice");
                }
                cell_leakage_power = Some(parse_number(value, *line)?);
            }
            Item::Group(inner) if inner.kind == "leakage_power" => {
                let mut when = None;
                let mut value = None;
                for entry in &inner.items {
                    if let Item::Attribute {
                        name: key,
                        value: text,
                        line,
                    } = entry
                    {
                        let slot = match key.as_str() {
                            "when" => &mut when,
                            "value" => &mut value,
                            _ => continue,
                        };
                        if slot.is_some() {
                            bail!("line {line}: leakage_power of cell {name} gives {key} twice");
                        }
                        *slot = Some((text.clone(), *line));
                    }
                }
                let (when, _) =
                    when.ok_or_else(|| anyhow!("line {}: leakage_power of cell {name} has no when", inner.line))?;
                let (value, line) =
                    value.ok_or_else(|| anyhow!("line {}: leakage_power of cell {name} has no value", inner.line))?;
                leakage.push((when, parse_number(&value, line)?));
            }
            _ => {}
        }
    }
    Ok(ReadCell {
        name,
        cell_leakage_power,
        leakage,
    })
}

fn parse_number(text: &str, line: usize) -> Result<f64> {
    let value: f64 = text
        .parse()
        .map_err(|_| anyhow!("line {line}: '{text}' is not a number"))?;
    if !value.is_finite() {
        bail!("line {line}: '{text}' is not a finite number");
    }
    Ok(value)
}

// PARSER

/// A Liberty group with its statements in file order.
#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub items: Vec<Item>,
}

#[derive(Clone, Debug, PartialEq)]
pub(crate) enum Item {
    Attribute {
        name: String,
        value: String,
        line: usize,
    },
    Complex {
        name: String,
        args: Vec<String>,
        line: usize,
    },
    Group(Group),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
}

fn describe(token: &Token) -> String {
    match token {
        Token::Word(word) => format!("'{word}'"),
        Token::Text(text) => format!("\"{text}\""),
        Token::Open => "'('".into(),
        Token::Close => "')'".into(),
        Token::BraceOpen => "'{'".into(),
        Token::BraceClose => "'}'".into(),
        Token::Colon => "':'".into(),
        Token::Semicolon => "';'".into(),
        Token::Comma => "','".into(),
    }
}

struct Lexer<'a> {
    bytes: &'a [u8],
    text: &'a str,
    position: usize,
    line: usize,
}

impl Lexer<'_> {
    fn next_token(&mut self) -> Result<Option<(Token, usize)>> {
        // Whitespace, comments and line continuations
        loop {
            match self.bytes.get(self.position) {
                Some(b'\n') => {
                    self.line += 1;
                    self.position += 1;
                }
                Some(b' ' | b'\t' | b'\r') => self.position += 1,
                Some(b'\\') => {
                    let rest = &self.bytes[self.position + 1..];
                    let blank = rest.iter().take_while(|b| matches!(b, b' ' | b'\t' | b'\r')).count();
                    if rest.get(blank) == Some(&b'\n') {
                        self.position += 1 + blank;
                    } else {
                        bail!("line {}: stray '\\'", self.line);
                    }
                }
                Some(b'/') if self.bytes.get(self.position + 1) == Some(&b'*') => {
                    let start = self.line;
                    self.position += 2;
                    loop {
                        match self.bytes.get(self.position) {
                            None => bail!("line {start}: comment is not closed"),
                            Some(b'*') if self.bytes.get(self.position + 1) == Some(&b'/') => {
                                self.position += 2;
                                break;
                            }
                            Some(byte) => {
                                if *byte == b'\n' {
                                    self.line += 1;
                                }
                                self.position += 1;
                            }
                        }
                    }
                }
                _ => break,
            }
        }

        let line = self.line;
        let Some(&byte) = self.bytes.get(self.position) else {
            return Ok(None);
        };
        let single = match byte {
            b'(' => Some(Token::Open),
            b')' => Some(Token::Close),
            b'{' => Some(Token::BraceOpen),
            b'}' => Some(Token::BraceClose),
            b':' => Some(Token::Colon),
            b';' => Some(Token::Semicolon),
            b',' => Some(Token::Comma),
            _ => None,
        };
        if let Some(token) = single {
            self.position += 1;
            return Ok(Some((token, line)));
        }
        if byte == b'"' {
            let start = self.position + 1;
            let length = self.bytes[start..]
                .iter()
                .position(|b| *b == b'"')
                .ok_or_else(|| anyhow!("line {line}: quoted string is not closed"))?;
            let text = &self.text[start..start + length];
            self.line += text.matches('\n').count();
            self.position = start + length + 1;
            return Ok(Some((Token::Text(text.to_string()), line)));
        }
        let start = self.position;
        while let Some(&byte) = self.bytes.get(self.position) {
            if byte.is_ascii_whitespace() || b"(){}:;,\"\\".contains(&byte) {
                break;
            }
            if byte == b'/' && self.bytes.get(self.position + 1) == Some(&b'*') {
                break;
            }
            self.position += 1;
        }
        Ok(Some((Token::Word(self.text[start..self.position].to_string()), line)))
    }
}

struct Parser<'a> {
    lexer: Lexer<'a>,
    peeked: Option<Option<(Token, usize)>>,
    stop_at: Option<&'a str>,
    stopped: bool,
}

impl Parser<'_> {
    fn peek(&mut self) -> Result<Option<&(Token, usize)>> {
        if self.peeked.is_none() {
            self.peeked = Some(self.lexer.next_token()?);
        }
        Ok(self.peeked.as_ref().unwrap().as_ref())
    }

    fn next(&mut self) -> Result<Option<(Token, usize)>> {
        match self.peeked.take() {
            Some(token) => Ok(token),
            None => self.lexer.next_token(),
        }
    }

    fn skip_semicolon(&mut self) -> Result<()> {
        if matches!(self.peek()?, Some((Token::Semicolon, _))) {
            self.next()?;
        }
        Ok(())
    }

    /// Statements up to the closing brace of a group opened at `opened`, or the end of the file at the top.
    fn items(&mut self, depth: usize, opened: Option<(&str, usize)>) -> Result<Vec<Item>> {
        let mut items = Vec::new();
        loop {
            let Some((token, line)) = self.next()? else {
                return match opened {
                    Some((kind, at)) => bail!("line {at}: group {kind} is not closed (unbalanced braces)"),
                    None => Ok(items),
                };
            };
            match token {
                Token::BraceClose => {
                    return match opened {
                        Some(_) => Ok(items),
                        None => bail!("line {line}: '}}' closes no group (unbalanced braces)"),
                    };
                }
                Token::Semicolon => {}
                Token::Word(name) => {
                    let item = self.statement(name, line, depth)?;
                    if self.stopped && depth > 0 {
                        // The group that stopped the parse is left out
                        return Ok(items);
                    }
                    items.push(item);
                    if self.stopped {
                        return Ok(items);
                    }
                }
                other => bail!(
                    "line {line}: expected an attribute or group name, found {}",
                    describe(&other)
                ),
            }
        }
    }

    fn statement(&mut self, name: String, line: usize, depth: usize) -> Result<Item> {
        match self.next()? {
            Some((Token::Colon, _)) => match self.next()? {
                Some((Token::Word(value) | Token::Text(value), _)) => {
                    self.skip_semicolon()?;
                    Ok(Item::Attribute { name, value, line })
                }
                _ => bail!("line {line}: attribute {name} has no value"),
            },
            Some((Token::Open, _)) => {
                let mut args = Vec::new();
                loop {
                    match self.next()? {
                        Some((Token::Close, _)) => break,
                        Some((Token::Word(value) | Token::Text(value), _)) => {
                            args.push(value);
                            match self.next()? {
                                Some((Token::Comma, _)) => {}
                                Some((Token::Close, _)) => break,
                                _ => bail!("line {line}: values of {name} are not closed by ')'"),
                            }
                        }
                        _ => bail!("line {line}: values of {name} are not closed by ')'"),
                    }
                }
                if matches!(self.peek()?, Some((Token::BraceOpen, _))) {
                    if depth == 1 && self.stop_at == Some(name.as_str()) {
                        self.stopped = true;
                        return Ok(Item::Group(Group {
                            kind: name,
                            args,
                            line,
                            items: Vec::new(),
                        }));
                    }
                    self.next()?;
                    let items = self.items(depth + 1, Some((&name, line)))?;
                    Ok(Item::Group(Group {
                        kind: name,
                        args,
                        line,
                        items,
                    }))
                } else {
                    self.skip_semicolon()?;
                    Ok(Item::Complex { name, args, line })
                }
            }
            _ => bail!("line {line}: {name} is followed by neither ':' nor '('"),
        }
    }
}

/// Parses the one top-level group of a Liberty file. With `stop_at`, parsing ends at the first
/// group of that kind directly inside the top group, which is then left with the statements before it.
pub(crate) fn parse(text: &str, stop_at: Option<&str>) -> Result<Group> {
    let mut parser = Parser {
        lexer: Lexer {
            bytes: text.as_bytes(),
            text,
            position: 0,
            line: 1,
        },
        peeked: None,
        stop_at,
        stopped: false,
    };
    let mut items = parser.items(0, None)?;
    match items.len() {
        1 => match items.pop() {
            Some(Item::Group(group)) => Ok(group),
            _ => bail!("the file does not start with a group"),
        },
        0 => bail!("the file holds no group"),
        _ => bail!("the file holds more than one top-level statement"),
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::config::Cells;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    fn project(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    /// A header with the kit's units, for libraries written in tests.
    pub(crate) fn header() -> LibertyHeader {
        let units = [
            ("leakage_power_unit", "1pW"),
            ("time_unit", "1ps"),
            ("voltage_unit", "1V"),
            ("current_unit", "1mA"),
            ("pulling_resistance_unit", "1kohm"),
            ("capacitive_load_unit", "1,ff"),
        ];
        LibertyHeader {
            file: PathBuf::from("made_up_header.lib"),
            units: units.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect(),
            nom_voltage: 0.7,
            nom_process: 1.0,
        }
    }

    fn result(state: &State, power: f64) -> StateResult {
        StateResult {
            state: state.clone(),
            supply_current: power / 0.7,
            input_currents: BTreeMap::new(),
            power,
            voltages: BTreeMap::new(),
            newton_iterations: 0,
            transient_steps: 0,
        }
    }

    // Made-up powers of DFFHQNx2 in pW, in enumeration order
    const POWERS: [f64; 8] = [250.0, 261.0, 285.0, 273.0, 230.0, 244.0, 298.0, 219.0];

    fn dff() -> CellSpec {
        Cells::load(&project("cells.toml"))
            .unwrap()
            .get("DFFHQNx2")
            .unwrap()
            .clone()
    }

    fn dff_model(spec: &CellSpec) -> CellModel<'_> {
        let order = states::enumerate(spec).unwrap();
        assert_eq!(order.len(), POWERS.len());
        CellModel {
            spec,
            full_name: spec.full_name(Flavour::R),
            area: 1.134 * 0.27,
            capacitance: [("CLK".to_string(), 0.5e-15), ("D".to_string(), 0.6e-15)].into(),
            states: order.iter().zip(POWERS).map(|(s, p)| result(s, p * 1e-12)).collect(),
        }
    }

    // Made-up powers of a few hundred pW, all different
    fn made_up_model(spec: &CellSpec) -> CellModel<'_> {
        let order = states::enumerate(spec).unwrap();
        CellModel {
            spec,
            full_name: spec.full_name(Flavour::R),
            area: 0.5,
            capacitance: spec.inputs().map(|p| (p.name.clone(), 0.4e-15)).collect(),
            states: order
                .iter()
                .enumerate()
                .map(|(i, s)| result(s, (200.0 + 7.0 * i as f64) * 1e-12))
                .collect(),
        }
    }

    fn library<'a>(header: &'a LibertyHeader, cells: Vec<CellModel<'a>>) -> LibraryModel<'a> {
        LibraryModel {
            flavour: Flavour::R,
            process: Process::TT,
            temperature: 25.0,
            vdd: 0.7,
            header,
            cells,
        }
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn names() {
        assert_eq!(
            library_name(Flavour::R, Process::TT, 0.7, 25.0),
            "otis_seq_R_tt_0p70v_25c"
        );
        assert_eq!(
            library_name(Flavour::SL, Process::TT, 0.7, -40.0),
            "otis_seq_SL_tt_0p70v_m40c"
        );
        assert_eq!(
            library_name(Flavour::L, Process::FF, 0.77, 0.0),
            "otis_seq_L_ff_0p77v_0c"
        );
        assert_eq!(corner_name(Process::TT, 25.0), "tt_25");
        assert_eq!(corner_name(Process::TT, 90.0), "tt_90");
        assert_eq!(corner_name(Process::TT, -40.0), "tt_m40");
        assert_eq!(temperature_tag(27.5), "27p5");
        assert_eq!(operating_conditions_name(0.7, 25.0), "PVT_0P7V_25C");
        assert_eq!(operating_conditions_name(0.7, -40.0), "PVT_0P7V_M40C");
    }

    #[test]
    fn numbers() {
        assert_eq!(format_number(1.134 * 0.27), "0.30618");
        assert_eq!(format_number(250e-12 / 1e-12), "250");
        assert_eq!(format_number(257.5), "257.5");
        assert_eq!(format_number(2.5e-10), "2.5e-10");
        assert_eq!(format_number(1234567.0), "1.23457e6");
        assert_eq!(format_number(0.000123456789), "0.000123457");
        assert_eq!(format_number(-40.0), "-40");
        assert_eq!(format_number(0.0), "0");
    }

    #[test]
    fn units() {
        assert_eq!(unit_scale("1pW", "W").unwrap(), 1e-12);
        assert_eq!(unit_scale("1nW", "W").unwrap(), 1e-9);
        assert_eq!(unit_scale("1V", "V").unwrap(), 1.0);
        assert_eq!(capacitance_scale("1,ff").unwrap(), 1e-15);
        assert!(unit_scale("1pJ", "W").is_err());
        assert!(unit_scale("1qW", "W").is_err());
        assert!(unit_scale("pW", "W").is_err());
        assert!(capacitance_scale("1,fh").is_err());
    }

    #[test]
    fn written_dff() {
        let spec = dff();
        let header = header();
        let text = write(&library(&header, vec![dff_model(&spec)])).unwrap();

        // Every when exactly once, in enumeration order
        let order = states::enumerate(&spec).unwrap();
        let mut position = 0;
        for state in &order {
            let line = format!("when : \"{}\";", state.when());
            assert_eq!(text.matches(&line).count(), 1, "{line}");
            let at = text.find(&line).unwrap();
            assert!(at > position, "{line} out of order");
            position = at;
        }
        assert_eq!(text.matches("leakage_power ()").count(), 8);
        assert_eq!(text.matches("related_pg_pin : VDD;").count(), 8);

        // (250 + 261 + 285 + 273 + 230 + 244 + 298 + 219) / 8 = 257.5
        assert!(text.contains("cell_leakage_power : 257.5;"), "{text}");
        assert!(text.contains("area : 0.30618;"));
        assert!(text.contains("ff (IQ, IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    }"));
        assert!(text.contains("pin (CLK) {\n      direction : input;\n      clock : true;\n      capacitance : 0.5;"));
        assert!(text.contains("pin (QN) {\n      direction : output;\n      function : \"IQN\";"));
        assert!(!text.contains("timing"));

        // Header
        for line in [
            "library (otis_seq_R_tt_0p70v_25c) {",
            "  leakage_power_unit : \"1pW\";",
            "  capacitive_load_unit (1,ff);",
            "  nom_process : 1;",
            "  nom_temperature : 25;",
            "  nom_voltage : 0.7;",
            "  voltage_map (VDD, 0.7);",
            "  voltage_map (VSS, 0);",
            "  operating_conditions (PVT_0P7V_25C) {",
            "  default_operating_conditions : PVT_0P7V_25C;",
        ] {
            assert!(text.contains(&format!("{line}\n")), "{line}");
        }
    }

    #[test]
    fn power_in_picowatts() {
        // 2.5e-10 W in a 1pW unit is 250
        let spec = dff();
        let header = header();
        let text = write(&library(&header, vec![dff_model(&spec)])).unwrap();
        let first = states::enumerate(&spec).unwrap()[0].when();
        let group = format!("when : \"{first}\";\n      value : 250;\n");
        assert!(text.contains(&group), "{text}");
        let read = read(&text).unwrap();
        assert_eq!(read.cells[0].leakage[0], (first, 250.0));
    }

    #[test]
    fn byte_identical() {
        let dff_spec = dff();
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let latch = cells.get("DHLx1").unwrap();
        let header = header();
        let first = write(&library(&header, vec![dff_model(&dff_spec), made_up_model(latch)])).unwrap();

        // Results and cells given in another order, as a parallel run may return them
        let mut reversed = dff_model(&dff_spec);
        reversed.states.reverse();
        let second = write(&library(&header, vec![made_up_model(latch), reversed])).unwrap();
        assert_eq!(first, second);
        assert!(first.find("cell (DFFHQNx2_ASAP7_75t_R)").unwrap() < first.find("cell (DHLx1_ASAP7_75t_R)").unwrap());
    }

    #[test]
    fn hidden_states_are_averaged() {
        let spec = dff();
        let header = header();
        let mut model = dff_model(&spec);
        let first = model.states[0].state.clone();
        model.states.push(result(&first, 270e-12));
        let read = read(&write(&library(&header, vec![model])).unwrap()).unwrap();
        assert_eq!(read.cells[0].leakage[0], (first.when(), 260.0));
        // (260 + 261 + 285 + 273 + 230 + 244 + 298 + 219) / 8 = 258.75
        assert_eq!(read.cells[0].cell_leakage_power, Some(258.75));
    }

    #[test]
    fn round_trip() {
        let spec = dff();
        let header = header();
        let text = write(&library(&header, vec![dff_model(&spec)])).unwrap();
        let read = read(&text).unwrap();
        assert_eq!(read.name, "otis_seq_R_tt_0p70v_25c");
        assert_eq!(read.attributes["leakage_power_unit"], "1pW");
        assert_eq!(read.attributes["capacitive_load_unit"], "1,ff");
        assert_eq!(read.attributes["nom_voltage"], "0.7");
        assert_eq!(read.attributes["nom_temperature"], "25");
        assert_eq!(read.attributes["default_operating_conditions"], "PVT_0P7V_25C");
        assert_eq!(read.voltage_map["VDD"], "0.7");
        assert_eq!(read.voltage_map["VSS"], "0");
        assert_eq!(read.cells.len(), 1);
        let cell = &read.cells[0];
        assert_eq!(cell.name, "DFFHQNx2_ASAP7_75t_R");
        assert_eq!(cell.cell_leakage_power, Some(257.5));
        let expected: Vec<(String, f64)> = states::enumerate(&spec)
            .unwrap()
            .iter()
            .zip(POWERS)
            .map(|(s, p)| (s.when(), p))
            .collect();
        assert_eq!(cell.leakage, expected);
    }

    #[test]
    fn latch_group() {
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let header = header();
        let text = write(&library(&header, vec![made_up_model(cells.get("DHLx1").unwrap())])).unwrap();
        assert!(text.contains("latch (IQ, IQN) {\n      enable : \"CLK\";\n      data_in : \"D\";\n    }"));
        assert!(text.contains("pin (Q) {\n      direction : output;\n      function : \"IQ\";"));
    }

    #[test]
    #[ignore = "states::enumerate does not yet enumerate a flip-flop with asynchronous clear and preset"]
    fn clear_and_preset_group() {
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let header = header();
        let text = write(&library(&header, vec![made_up_model(cells.get("DFFASRHQNx1").unwrap())])).unwrap();
        assert!(text.contains(
            "      clear : \"!RESETN\";\n      preset : \"!SETN\";\n      clear_preset_var1 : L;\n      clear_preset_var2 : H;\n"
        ));
        let path = write_scratch(&text, "opensta_clear_preset.lib");
        let report = opensta(&path);
        assert!(opensta_clean(&report), "{report}");
        assert!(report.contains("library otis_seq_R_tt_0p70v_25c cells 1"), "{report}");
        let report = yosys(&path);
        assert!(yosys_clean(&report), "{report}");
        assert!(report.contains("Imported 1 cell types"), "{report}");
    }

    #[test]
    fn bad_models_fail() {
        let spec = dff();

        let mut header_bad = header();
        header_bad.units.insert("leakage_power_unit".into(), "1pJ".into());
        let text = message(write(&library(&header_bad, vec![dff_model(&spec)])));
        assert!(text.contains("1pJ"), "{text}");

        let mut header_short = header();
        header_short.units.remove("time_unit");
        let text = message(write(&library(&header_short, vec![dff_model(&spec)])));
        assert!(text.contains("time_unit"), "{text}");

        let header = header();
        let mut other_supply = library(&header, vec![dff_model(&spec)]);
        other_supply.vdd = 0.75;
        assert!(message(write(&other_supply)).contains("nom_voltage"));

        let mut missing_state = dff_model(&spec);
        let lost = missing_state.states.remove(3).state;
        let text = message(write(&library(&header, vec![missing_state])));
        assert!(
            text.contains(&lost.label()) && text.contains("DFFHQNx2_ASAP7_75t_R"),
            "{text}"
        );

        let mut missing_capacitance = dff_model(&spec);
        missing_capacitance.capacitance.remove("D");
        assert!(message(write(&library(&header, vec![missing_capacitance]))).contains("input D"));

        let mut not_a_number = dff_model(&spec);
        not_a_number.states[0].power = f64::NAN;
        assert!(write(&library(&header, vec![not_a_number])).is_err());

        let text = message(write(&library(&header, vec![dff_model(&spec), dff_model(&spec)])));
        assert!(text.contains("twice"), "{text}");
    }

    fn garbled(text: &str, expected: &[&str]) {
        let error = message(read(text));
        for part in expected {
            assert!(error.contains(part), "'{error}' lacks '{part}'");
        }
    }

    #[test]
    fn garbled_libraries_fail() {
        garbled(
            "library (a) {\n  cell (X) {\n    area : 1;\n  }\n",
            &["line 1", "unbalanced"],
        );
        garbled(
            "library (a) {\n  cell (X) {\n    area : 1;\n  }\n}\n}\n",
            &["line 6", "unbalanced"],
        );
        garbled(
            "library (a) {\n  cell (X) {\n    area : ;\n  }\n}\n",
            &["line 3", "area", "no value"],
        );
        garbled(
            "library (a) {\n  nom_voltage :\n}\n",
            &["line 2", "nom_voltage", "no value"],
        );
        garbled(
            "library (a) {\n  cell (X) {\n    leakage_power () {\n      when : \"CLK\";\n    }\n  }\n}\n",
            &["line 3", "no value"],
        );
        garbled(
            "library (a) {\n  cell (X) {\n    leakage_power () {\n      value : 1;\n    }\n  }\n}\n",
            &["line 3", "no when"],
        );
        garbled(
            "library (a) {\n  cell (X) {\n    leakage_power () {\n      when : \"CLK\";\n      value : 1x;\n    }\n  }\n}\n",
            &["line 5", "1x"],
        );
        garbled("library (a) {\n  /* open comment\n}\n", &["line 2", "comment"]);
        garbled("library (a) {\n  comment : \"open\n}\n", &["line 2", "quoted"]);
        garbled("", &["no group"]);
    }

    #[test]
    fn reads_comments_and_continuations() {
        let text = "/* header */\nlibrary (a) {\n  values ( \\\n    \"1, 2\", \\\n    \"3, 4\");\n  cell (X) { /* inline */\n    cell_leakage_power : 2;\n    leakage_power () { when : \"A\"; value : 2; }\n  }\n}\n";
        let read = read(text).unwrap();
        assert_eq!(read.attributes["values"], "1, 2,3, 4");
        assert_eq!(read.cells[0].leakage, vec![("A".to_string(), 2.0)]);
    }

    fn write_scratch(text: &str, name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("otis_liberty_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    fn tools_library() -> String {
        let dff_spec = dff();
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let header = header();
        write(&library(
            &header,
            vec![
                dff_model(&dff_spec),
                made_up_model(cells.get("DHLx1").unwrap()),
            ],
        ))
        .unwrap()
    }

    fn run(command: &mut Command, tool: &str) -> String {
        let output = command
            .output()
            .unwrap_or_else(|e| panic!("{tool} could not be started: {e}"));
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        assert!(output.status.success(), "{tool} failed:\n{text}");
        text
    }

    fn opensta(path: &Path) -> String {
        run(
            Command::new("sta")
                .args(["-no_init", "-no_splash", "-exit"])
                .arg(project("tests/cases/liberty/read_liberty.tcl"))
                .env("OTIS_LIBERTY", path),
            "sta",
        )
    }

    // OpenSTA exits with 0 after an error, so its messages are read
    fn opensta_clean(text: &str) -> bool {
        let lower = text.to_lowercase();
        !lower.contains("warning") && !lower.contains("error")
    }

    #[test]
    fn opensta_reads_the_library() {
        let text = opensta(&write_scratch(&tools_library(), "opensta.lib"));
        assert!(opensta_clean(&text), "{text}");
        assert!(text.contains("library otis_seq_R_tt_0p70v_25c cells 2"), "{text}");
    }

    #[test]
    fn opensta_warning_is_seen() {
        let spec = dff();
        let first = states::enumerate(&spec).unwrap()[0].when();
        let library = tools_library().replace(&format!("when : \"{first}\";"), "when : \"!CLK & !X\";");
        let text = opensta(&write_scratch(&library, "opensta_unknown_port.lib"));
        assert!(!opensta_clean(&text), "{text}");
    }

    fn yosys(path: &Path) -> String {
        run(
            Command::new("yosys")
                .args(["-Q", "-p"])
                .arg(format!("read_liberty -lib {}", path.display())),
            "yosys",
        )
    }

    fn yosys_clean(text: &str) -> bool {
        let lower = text.to_lowercase();
        !lower.contains("warning:") && !lower.contains("error:")
    }

    #[test]
    fn yosys_reads_the_library() {
        let text = yosys(&write_scratch(&tools_library(), "yosys.lib"));
        assert!(yosys_clean(&text), "{text}");
        assert!(text.contains("Imported 2 cell types"), "{text}");
    }
}
