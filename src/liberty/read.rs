use super::parse::{parse, Group, Item};
use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, BTreeSet};

// what the check needs of a written library
#[derive(Clone, Debug, PartialEq)]
pub struct ReadLibrary {
    pub name: String,
    /// Simple attributes of the library group, and its complex attributes other than voltage_map
    /// with their values joined by commas (capacitive_load_unit as "1,ff").
    pub attributes: BTreeMap<String, String>,
    pub voltage_map: BTreeMap<String, String>, // by supply name
    pub operating_conditions: Vec<ReadGroup>,
    pub cells: Vec<ReadCell>,
}

// a named group of simple attributes, as operating_conditions or pg_pin
#[derive(Clone, Debug, PartialEq)]
pub struct ReadGroup {
    pub name: String,
    pub attributes: BTreeMap<String, String>,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ReadCell {
    pub name: String,
    pub cell_leakage_power: Option<f64>,
    pub pg_pins: Vec<ReadGroup>,
    pub leakage: Vec<ReadLeakage>,
    /// Groups without a `when`, which the kit gives for the cell as a whole; `when` is empty.
    pub unconditional: Vec<ReadLeakage>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ReadLeakage {
    pub when: String,
    pub value: f64, // in leakage_power_unit
    pub related_pg_pin: Option<String>,
    pub line: usize,
}

pub fn read(text: &str) -> Result<ReadLibrary> {
    let library = parse(text, None)?;
    if library.kind != "library" || library.args.len() != 1 {
        bail!("line {}: the file must hold one library (NAME) group", library.line);
    }

    let mut attributes = BTreeMap::new();
    let mut voltage_map = BTreeMap::new();
    let mut operating_conditions = Vec::new();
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
            Item::Group(group) if group.kind == "operating_conditions" => {
                operating_conditions.push(read_group(group)?);
            }
            Item::Group(_) => {}
        }
    }
    Ok(ReadLibrary {
        name: library.args[0].clone(),
        attributes,
        voltage_map,
        operating_conditions,
        cells,
    })
}

// simple attributes only, each once
fn read_group(group: &Group) -> Result<ReadGroup> {
    if group.args.len() != 1 {
        bail!("line {}: {} group needs exactly one name", group.line, group.kind);
    }
    let name = group.args[0].clone();
    let mut attributes = BTreeMap::new();
    for item in &group.items {
        if let Item::Attribute { name: key, value, line } = item {
            if attributes.insert(key.clone(), value.clone()).is_some() {
                bail!("line {line}: {} ({name}) gives {key} twice", group.kind);
            }
        }
    }
    Ok(ReadGroup {
        name,
        attributes,
        line: group.line,
    })
}

fn read_cell(group: &Group) -> Result<ReadCell> {
    if group.args.len() != 1 {
        bail!("line {}: cell group needs exactly one name", group.line);
    }
    let name = group.args[0].clone();
    let mut cell_leakage_power = None;
    let mut pg_pins: Vec<ReadGroup> = Vec::new();
    let mut leakage = Vec::new();
    let mut unconditional = Vec::new();
    for item in &group.items {
        match item {
            Item::Attribute { name: key, value, line } if key == "cell_leakage_power" => {
                if cell_leakage_power.is_some() {
                    bail!("line {line}: cell_leakage_power of cell {name} is given twice");
                }
                cell_leakage_power = Some(parse_number(value, *line)?);
            }
            Item::Group(inner) if inner.kind == "pg_pin" => {
                let pin = read_group(inner)?;
                if pg_pins.iter().any(|p| p.name == pin.name) {
                    bail!("line {}: pg_pin {} of cell {name} is given twice", inner.line, pin.name);
                }
                pg_pins.push(pin);
            }
            Item::Group(inner) if inner.kind == "leakage_power" => {
                let mut when = None;
                let mut value = None;
                let mut related_pg_pin = None;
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
                            "related_pg_pin" => &mut related_pg_pin,
                            _ => continue,
                        };
                        if slot.is_some() {
                            bail!("line {line}: leakage_power of cell {name} gives {key} twice");
                        }
                        *slot = Some((text.clone(), *line));
                    }
                }
                let (value, line) =
                    value.ok_or_else(|| anyhow!("line {}: leakage_power of cell {name} has no value", inner.line))?;
                let group = ReadLeakage {
                    when: when.as_ref().map(|(text, _)| text.clone()).unwrap_or_default(),
                    value: parse_number(&value, line)?,
                    related_pg_pin: related_pg_pin.map(|(pin, _)| pin),
                    line: inner.line,
                };
                match when {
                    Some(_) => leakage.push(group),
                    None => unconditional.push(group),
                }
            }
            _ => {}
        }
    }
    Ok(ReadCell {
        name,
        cell_leakage_power,
        pg_pins,
        leakage,
        unconditional,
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

#[cfg(test)]
mod tests {
    use super::*;

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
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
            "library (a) {\n  cell (X) {\n    leakage_power () {\n      when : \"CLK\";\n      value : 1x;\n    }\n  }\n}\n",
            &["line 5", "1x"],
        );
        garbled("library (a) {\n  /* open comment\n}\n", &["line 2", "comment"]);
        garbled("library (a) {\n  comment : \"open\n}\n", &["line 2", "quoted"]);
        garbled("", &["no group"]);
    }

    #[test]
    fn group_without_when_is_kept_apart() {
        let text = "library (a) {\n  cell (X) {\n    leakage_power () {\n      value : 1;\n    }\n    leakage_power () {\n      when : \"A\";\n      value : 2;\n    }\n  }\n}\n";
        let cell = &read(text).unwrap().cells[0];
        assert_eq!(cell.leakage.len(), 1);
        assert_eq!((cell.unconditional[0].when.as_str(), cell.unconditional[0].value, cell.unconditional[0].line), ("", 1.0, 3));
    }

    #[test]
    fn reads_comments_and_continuations() {
        let text = "/* header */\nlibrary (a) {\n  values ( \\\n    \"1, 2\", \\\n    \"3, 4\");\n  cell (X) { /* inline */\n    cell_leakage_power : 2;\n    leakage_power () { when : \"A\"; value : 2; }\n  }\n}\n";
        let read = read(text).unwrap();
        assert_eq!(read.attributes["values"], "1, 2,3, 4");
        let group = &read.cells[0].leakage[0];
        assert_eq!((group.when.as_str(), group.value, group.line), ("A", 2.0, 8));
        assert_eq!(group.related_pg_pin, None);
    }

    #[test]
    fn keeps_conditions_and_supplies() {
        let text = "library (a) {\n  operating_conditions (PVT_0P7V_25C) {\n    process : 1;\n    temperature : 25;\n    voltage : 0.7;\n  }\n  default_operating_conditions : PVT_0P7V_25C;\n  cell (X) {\n    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n    leakage_power () {\n      when : \"A\";\n      value : 2;\n      related_pg_pin : VDD;\n    }\n  }\n}\n";
        let read = read(text).unwrap();
        let conditions = &read.operating_conditions[0];
        assert_eq!((conditions.name.as_str(), conditions.line), ("PVT_0P7V_25C", 2));
        assert_eq!(conditions.attributes["temperature"], "25");
        assert_eq!(read.attributes["default_operating_conditions"], "PVT_0P7V_25C");
        let cell = &read.cells[0];
        assert_eq!(cell.pg_pins[0].name, "VDD");
        assert_eq!(cell.pg_pins[0].attributes["pg_type"], "primary_power");
        assert_eq!(cell.leakage[0].related_pg_pin.as_deref(), Some("VDD"));

        garbled(
            &text.replace("related_pg_pin : VDD;", "related_pg_pin : VDD;\n      related_pg_pin : VSS;"),
            &["line 17", "related_pg_pin twice"],
        );
        garbled(
            &text.replace("voltage : 0.7;", "voltage : 0.7;\n    voltage : 0.8;"),
            &["line 6", "voltage twice"],
        );
        let twice = text.replace("    leakage_power", "    pg_pin (VDD) {\n    }\n    leakage_power");
        garbled(&twice, &["line 13", "pg_pin VDD", "twice"]);
    }

}
