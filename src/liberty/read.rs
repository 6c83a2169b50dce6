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
    pub cells: Vec<ReadCell>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ReadCell {
    pub name: String,
    pub cell_leakage_power: Option<f64>,
    pub leakage: Vec<(String, f64)>, // when, value in leakage_power_unit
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

}
