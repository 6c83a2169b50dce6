use crate::checksum::sha256_file;
use crate::conditions::KIT_NAME;
use crate::files::write_atomically;
use crate::config::{Flavour, Polarity, Process};
use crate::liberty::parse::{parse, Item};
use crate::liberty::{LibertyHeader, UNIT_ATTRIBUTES};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::ffi::OsString;
use std::path::{Path, PathBuf};

// leakage switches of one card model
#[derive(Clone, Debug, PartialEq)]
pub struct ModelSwitches {
    pub igcmod: i64,
    pub igbmod: i64,
    pub gidlmod: i64,
}

#[derive(Clone, Debug)]
pub struct Kit {
    pub flavour: Flavour,
    pub process: Process,
    pub card: PathBuf,
    pub card_sha256: String,
    pub osdi: PathBuf,
    pub cdl: PathBuf,
    pub sp: PathBuf,
    pub lef: PathBuf,
    pub header: LibertyHeader,
    pub switches: BTreeMap<String, ModelSwitches>, // by model name, as nmos_rvt
    pub card_variant: Option<String>,                // a card derived from the kit's, as gate_off
}

impl Kit {
    /// Files of one flavour and corner under $PDK_ROOT and $FLOW_HOME.
    pub fn locate(kit: &str, flavour: Flavour, process: Process) -> Result<Kit> {
        Kit::locate_in(
            kit,
            flavour,
            process,
            std::env::var_os("PDK_ROOT"),
            std::env::var_os("FLOW_HOME"),
        )
    }

    /// None stands for an unset variable.
    pub fn locate_in(
        kit: &str,
        flavour: Flavour,
        process: Process,
        pdk_root: Option<OsString>,
        flow_home: Option<OsString>,
    ) -> Result<Kit> {
        if kit != KIT_NAME {
            bail!("unknown kit '{kit}': only {KIT_NAME} is supported");
        }
        let pdk_root = root(pdk_root, "PDK_ROOT")?;
        let flow_home = root(flow_home, "FLOW_HOME")?;

        // PDK
        let pdk = pdk_root.join(KIT_NAME);
        let card = existing(pdk.join("models/ngspice").join(format!("7nm_{}.pm", process.name())))?;
        let osdi = existing(pdk.join("models/osdi/bsimcmg.osdi"))?;
        let netlist = format!("asap7sc7p5t_28_{}", flavour.name());
        let cdl = existing(pdk.join("netlist").join(format!("{netlist}.cdl")))?;
        let sp = existing(pdk.join("netlist").join(format!("{netlist}.sp")))?;

        // platform
        let platform = flow_home.join("platforms").join(KIT_NAME);
        let liberty_prefix = format!("asap7sc7p5t_SEQ_{}_{}_nldm_", flavour.liberty_tag(), process.name());
        let shipped = single_match(&platform.join("lib/NLDM"), &liberty_prefix, ".lib")?;
        let lef = single_match(&platform.join("lef"), &format!("{netlist}_1x_"), ".lef")?;

        let header = read_header(&shipped)?;
        let switches = read_switches(&card)?;
        for polarity in [Polarity::N, Polarity::P] {
            let model = flavour.model(polarity);
            if !switches.contains_key(&model) {
                bail!("model card {} has no model {model}", card.display());
            }
        }
        let card_sha256 = sha256_file(&card)?;
        Ok(Kit {
            flavour,
            process,
            card,
            card_sha256,
            osdi,
            cdl,
            sp,
            lef,
            header,
            switches,
            card_variant: None,
        })
    }

    /// The kit with its card copied under build/cards/ with igcmod = 0 and igbmod = 0 in every
    /// model and nothing else changed. Tables swept from the copy are named apart from the run's,
    /// and the copy's checksum keys them.
    pub fn without_gate_tunnelling(&self, build: &Path) -> Result<Kit> {
        let text = std::fs::read_to_string(&self.card)
            .with_context(|| format!("cannot read model card {}", self.card.display()))?;
        let changed = gate_tunnelling_off(&text).with_context(|| format!("in model card {}", self.card.display()))?;
        let stem = self.card.file_stem().unwrap_or_default().to_string_lossy();
        // ngspice reads the card from the sweep's run folder, so the path must not be relative
        let card = std::path::absolute(build.join("cards").join(format!("{stem}_{GATE_OFF}.pm")))
            .with_context(|| format!("cannot place the card copy under {}", build.display()))?;
        write_atomically(&card, &changed)?;

        let switches = read_switches(&card)?;
        let unchanged: Vec<&String> = self.switches.keys().collect();
        if switches.keys().collect::<Vec<_>>() != unchanged {
            bail!("{} does not hold the models of {}", card.display(), self.card.display());
        }
        for (model, own) in &self.switches {
            let off = &switches[model];
            if off.igcmod != 0 || off.igbmod != 0 || off.gidlmod != own.gidlmod {
                bail!(
                    "model {model} in {} has igcmod = {}, igbmod = {}, gidlmod = {}, where the copy needs 0, 0 and {}",
                    card.display(),
                    off.igcmod,
                    off.igbmod,
                    off.gidlmod,
                    own.gidlmod
                );
            }
        }
        Ok(Kit {
            card_sha256: sha256_file(&card)?,
            card,
            switches,
            card_variant: Some(GATE_OFF.to_string()),
            ..self.clone()
        })
    }

    /// The card's leakage switches of one model of the flavour, as the kit step reports them.
    pub fn switch_line(&self, polarity: Polarity) -> Result<String> {
        let model = self.flavour.model(polarity);
        let switches = self
            .switches
            .get(&model)
            .with_context(|| format!("{} has no model {model}", self.card.display()))?;
        Ok(format!(
            "kit {model} in {}: igcmod = {}, igbmod = {}, gidlmod = {}",
            self.card.display(),
            switches.igcmod,
            switches.igbmod,
            switches.gidlmod
        ))
    }
}

/// The kit's shipped Liberty of a cell family (SEQ, INVBUF) for one flavour and corner, plain or
/// gzip-compressed, under $FLOW_HOME.
pub fn shipped_liberty(family: &str, flavour: Flavour, process: Process) -> Result<PathBuf> {
    shipped_liberty_in(std::env::var_os("FLOW_HOME"), family, flavour, process)
}

pub fn shipped_liberty_in(
    flow_home: Option<OsString>,
    family: &str,
    flavour: Flavour,
    process: Process,
) -> Result<PathBuf> {
    let folder = root(flow_home, "FLOW_HOME")?.join("platforms").join(KIT_NAME).join("lib/NLDM");
    let prefix = format!("asap7sc7p5t_{family}_{}_{}_nldm_", flavour.liberty_tag(), process.name());
    match single_match(&folder, &prefix, ".lib") {
        Ok(path) => Ok(path),
        Err(_) => single_match(&folder, &prefix, ".lib.gz"),
    }
}

fn root(value: Option<OsString>, variable: &str) -> Result<PathBuf> {
    match value {
        Some(value) if !value.is_empty() => Ok(PathBuf::from(value)),
        _ => bail!("environment variable {variable} is not set"),
    }
}

fn existing(path: PathBuf) -> Result<PathBuf> {
    if path.is_file() {
        Ok(path)
    } else {
        bail!("kit file {} is missing", path.display())
    }
}

// the one file named prefix*suffix
fn single_match(folder: &Path, prefix: &str, suffix: &str) -> Result<PathBuf> {
    let entries = std::fs::read_dir(folder).with_context(|| format!("cannot read folder {}", folder.display()))?;
    let mut found = Vec::new();
    for entry in entries {
        let entry = entry.with_context(|| format!("cannot read folder {}", folder.display()))?;
        let name = entry.file_name().to_string_lossy().into_owned();
        if name.starts_with(prefix) && name.ends_with(suffix) {
            found.push(entry.path());
        }
    }
    found.sort();
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => bail!("no file {prefix}*{suffix} in {}", folder.display()),
        _ => bail!(
            "{} files match {prefix}*{suffix} in {}: {}",
            found.len(),
            folder.display(),
            found
                .iter()
                .map(|p| p.display().to_string())
                .collect::<Vec<_>>()
                .join(", ")
        ),
    }
}

// SHIPPED LIBERTY HEADER

pub fn read_header(path: &Path) -> Result<LibertyHeader> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let library = parse(&text, Some("cell")).with_context(|| format!("in {}", path.display()))?;
    if library.kind != "library" {
        bail!("{} does not start with a library group", path.display());
    }

    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    for item in &library.items {
        match item {
            Item::Attribute { name, value, .. } => {
                values.insert(name, value.clone());
            }
            Item::Complex { name, args, .. } if name == "capacitive_load_unit" => {
                values.insert(name, args.join(","));
            }
            _ => {}
        }
    }
    let mut take = |key: &str| {
        values
            .remove(key)
            .ok_or_else(|| anyhow!("library header of {} has no {key}", path.display()))
    };

    let mut units = BTreeMap::new();
    for key in UNIT_ATTRIBUTES {
        units.insert(key.to_string(), take(key)?);
    }
    let number = |key: &str, text: String| -> Result<f64> {
        text.parse()
            .map_err(|_| anyhow!("{key} '{text}' in {} is not a number", path.display()))
    };
    let nom_voltage = number("nom_voltage", take("nom_voltage")?)?;
    let nom_process = number("nom_process", take("nom_process")?)?;
    Ok(LibertyHeader {
        file: path.to_path_buf(),
        units,
        nom_voltage,
        nom_process,
    })
}

// MODEL CARD

pub fn read_switches(card: &Path) -> Result<BTreeMap<String, ModelSwitches>> {
    let text = std::fs::read_to_string(card).with_context(|| format!("cannot read model card {}", card.display()))?;

    // .model lines with their continuations, which any other statement ends
    let mut models: Vec<(String, usize, String)> = Vec::new();
    let mut open = false;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim_start();
        if trimmed.starts_with('*') || trimmed.is_empty() {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if open {
                let body = &mut models.last_mut().expect("an open model").2;
                body.push(' ');
                body.push_str(rest);
            }
            continue;
        }
        let mut words = trimmed.split_whitespace();
        open = words.next().is_some_and(|w| w.eq_ignore_ascii_case(".model"));
        if open {
            let name = words
                .next()
                .ok_or_else(|| anyhow!("{}:{}: .model without a name", card.display(), index + 1))?;
            let body: Vec<&str> = words.collect();
            models.push((name.to_string(), index + 1, body.join(" ")));
        }
    }

    let mut switches = BTreeMap::new();
    for (name, line, body) in &models {
        let spaced = body.replace('=', " = ");
        let words: Vec<&str> = spaced.split_whitespace().collect();
        let mut parameters = BTreeMap::new();
        for (index, word) in words.iter().enumerate() {
            if *word == "=" && index > 0 && index + 1 < words.len() {
                parameters.insert(words[index - 1].to_ascii_lowercase(), words[index + 1]);
            }
        }
        let switch = |key: &str| -> Result<i64> {
            let text = parameters
                .get(key)
                .ok_or_else(|| anyhow!("model {name} at {}:{line} does not set {key}", card.display()))?;
            let value: f64 = text.parse().map_err(|_| {
                anyhow!(
                    "{key} = {text} of model {name} at {}:{line} is not a number",
                    card.display()
                )
            })?;
            if value.fract() != 0.0 {
                bail!(
                    "{key} = {text} of model {name} at {}:{line} is not a whole number",
                    card.display()
                );
            }
            Ok(value as i64)
        };
        let entry = ModelSwitches {
            igcmod: switch("igcmod")?,
            igbmod: switch("igbmod")?,
            gidlmod: switch("gidlmod")?,
        };
        if switches.insert(name.clone(), entry).is_some() {
            bail!("model {name} is defined twice in {}", card.display());
        }
    }
    if switches.is_empty() {
        bail!("model card {} has no .model", card.display());
    }
    Ok(switches)
}

// GATE TUNNELLING OFF

pub const GATE_OFF: &str = "gate_off";

/// The card with the value of every igcmod and igbmod of its models set to 0. A model that
/// sets either other than once fails.
pub fn gate_tunnelling_off(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut model: Option<(String, usize, [usize; 2])> = None; // name, line, igcmod and igbmod found
    let close = |model: &Option<(String, usize, [usize; 2])>| -> Result<()> {
        if let Some((name, line, found)) = model {
            for (key, count) in ["igcmod", "igbmod"].iter().zip(found) {
                if *count != 1 {
                    bail!("model {name} at line {line} sets {key} {count} times, where the copy needs it once");
                }
            }
        }
        Ok(())
    };
    for (index, line) in text.split_inclusive('\n').enumerate() {
        let trimmed = line.trim_start();
        let continuation = trimmed.starts_with('+');
        let comment = trimmed.starts_with('*') || trimmed.trim().is_empty();
        if !continuation && !comment {
            close(&model)?;
            let mut words = trimmed.split_whitespace();
            model = match words.next() {
                Some(word) if word.eq_ignore_ascii_case(".model") => {
                    Some((words.next().unwrap_or_default().to_string(), index + 1, [0, 0]))
                }
                _ => None,
            };
        }
        let Some((_, _, found)) = model.as_mut().filter(|_| !comment) else {
            out.push_str(line);
            continue;
        };
        let mut changed = line.to_string();
        for (slot, key) in found.iter_mut().zip(["igcmod", "igbmod"]) {
            let (text, count) = zero_parameter(&changed, key);
            changed = text;
            *slot += count;
        }
        out.push_str(&changed);
    }
    close(&model)?;
    Ok(out)
}

// every `key = value` of the line, in any case and spacing, with the value 0
fn zero_parameter(line: &str, key: &str) -> (String, usize) {
    let lower = line.to_ascii_lowercase();
    let bytes = line.as_bytes();
    let word = |b: u8| b.is_ascii_alphanumeric() || b == b'_';
    let mut out = String::with_capacity(line.len());
    let mut count = 0;
    let mut at = 0;
    while let Some(found) = lower[at..].find(key).map(|offset| at + offset) {
        let end = found + key.len();
        let whole = (found == 0 || !word(bytes[found - 1])) && (end == bytes.len() || !word(bytes[end]));
        let mut cursor = end;
        while cursor < bytes.len() && bytes[cursor] == b' ' {
            cursor += 1;
        }
        if !whole || cursor >= bytes.len() || bytes[cursor] != b'=' {
            out.push_str(&line[at..end]);
            at = end;
            continue;
        }
        cursor += 1;
        while cursor < bytes.len() && bytes[cursor] == b' ' {
            cursor += 1;
        }
        let value_end = line[cursor..]
            .find(|c: char| c.is_whitespace())
            .map_or(line.len(), |offset| cursor + offset);
        out.push_str(&line[at..cursor]);
        out.push('0');
        count += 1;
        at = value_end;
    }
    out.push_str(&line[at..]);
    (out, count)
}

// LEF

// um2
pub fn lef_area(lef: &Path, macro_name: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("cannot read LEF {}", lef.display()))?;
    let mut inside = false;
    let mut seen = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => {
                inside = *name == macro_name;
                seen |= inside;
            }
            ["END", name, ..] if inside && *name == macro_name => break,
            ["SIZE", width, "BY", height, ..] if inside => {
                let number = |text: &str| -> Result<f64> {
                    text.parse()
                        .map_err(|_| anyhow!("{}:{}: SIZE '{text}' is not a number", lef.display(), index + 1))
                };
                return Ok(number(width)? * number(height)?);
            }
            _ => {}
        }
    }
    if seen {
        bail!("macro {macro_name} in {} has no SIZE", lef.display());
    }
    bail!("LEF {} has no macro {macro_name}", lef.display())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn platform() -> PathBuf {
        let flow = std::env::var_os("FLOW_HOME").expect("FLOW_HOME must point at the flow for the kit tests");
        PathBuf::from(flow).join("platforms").join(KIT_NAME)
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn unknown_kit_fails() {
        let text = message(Kit::locate("nokit", Flavour::R, Process::TT));
        assert!(text.contains("nokit"), "{text}");
    }

    #[test]
    fn unset_roots_fail() {
        let text = message(Kit::locate_in("asap7", Flavour::R, Process::TT, None, Some("/".into())));
        assert!(text.contains("PDK_ROOT"), "{text}");
        let text = message(Kit::locate_in(
            "asap7",
            Flavour::R,
            Process::TT,
            Some("".into()),
            Some("/".into()),
        ));
        assert!(text.contains("PDK_ROOT"), "{text}");
        let text = message(Kit::locate_in("asap7", Flavour::R, Process::TT, Some("/".into()), None));
        assert!(text.contains("FLOW_HOME"), "{text}");
    }

    #[test]
    fn missing_file_is_named() {
        let roots = case("kit");
        let text = message(Kit::locate_in(
            "asap7",
            Flavour::R,
            Process::TT,
            Some(roots.clone().into()),
            Some(roots.into()),
        ));
        assert!(text.contains("asap7/models/ngspice/7nm_TT.pm"), "{text}");
    }

    #[test]
    fn locates_every_flavour_and_corner() {
        for flavour in [Flavour::R, Flavour::L, Flavour::SL] {
            for process in Process::ALL {
                let kit = Kit::locate("asap7", flavour, process).unwrap();
                assert_eq!(kit.header.units["leakage_power_unit"], "1pW", "{flavour} {process}");
            }
        }
    }

    #[test]
    fn locates_shipped_libraries() {
        let inverters = shipped_liberty("INVBUF", Flavour::SL, Process::TT).unwrap();
        let name = inverters.file_name().unwrap().to_string_lossy().into_owned();
        assert!(name.starts_with("asap7sc7p5t_INVBUF_SLVT_TT_nldm_") && name.ends_with(".lib.gz"), "{name}");
        let sequential = shipped_liberty("SEQ", Flavour::R, Process::TT).unwrap();
        assert_eq!(sequential, Kit::locate("asap7", Flavour::R, Process::TT).unwrap().header.file);
        let text = message(shipped_liberty("NOFAMILY", Flavour::R, Process::TT));
        assert!(text.contains("asap7sc7p5t_NOFAMILY_RVT_TT_nldm_*.lib.gz"), "{text}");
        let text = message(shipped_liberty_in(None, "SEQ", Flavour::R, Process::TT));
        assert!(text.contains("FLOW_HOME"), "{text}");
    }

    #[test]
    fn locates_the_kit() {
        let kit = Kit::locate("asap7", Flavour::L, Process::TT).unwrap();
        assert!(kit.card.ends_with("models/ngspice/7nm_TT.pm"));
        assert!(kit.cdl.ends_with("netlist/asap7sc7p5t_28_L.cdl"));
        assert!(kit.sp.ends_with("netlist/asap7sc7p5t_28_L.sp"));
        let shipped = kit.header.file.file_name().unwrap().to_string_lossy().into_owned();
        assert!(shipped.starts_with("asap7sc7p5t_SEQ_LVT_TT_nldm_"), "{shipped}");
        let lef = kit.lef.file_name().unwrap().to_string_lossy().into_owned();
        assert!(lef.starts_with("asap7sc7p5t_28_L_1x_"), "{lef}");
        assert_eq!(kit.card_sha256, sha256_file(&kit.card).unwrap());
        assert_eq!(kit.card_sha256.len(), 64);
        assert!(kit.switches.contains_key("nmos_lvt") && kit.switches.contains_key("pmos_lvt"));
    }

    #[test]
    fn switch_line_names_card_and_model() {
        let mut kit = Kit::locate("asap7", Flavour::SL, Process::FF).unwrap();
        let line = kit.switch_line(Polarity::P).unwrap();
        assert!(line.starts_with("kit pmos_slvt in "), "{line}");
        assert!(line.ends_with("7nm_FF.pm: igcmod = 1, igbmod = 0, gidlmod = 1"), "{line}");

        kit.switches.remove("pmos_slvt");
        let text = message(kit.switch_line(Polarity::P));
        assert!(text.contains("pmos_slvt") && text.contains("7nm_FF.pm"), "{text}");
    }

    #[test]
    fn shipped_header() {
        let path = single_match(&platform().join("lib/NLDM"), "asap7sc7p5t_SEQ_RVT_TT_nldm_", ".lib").unwrap();
        let header = read_header(&path).unwrap();
        let unit = |key: &str| header.units[key].as_str();
        assert_eq!(unit("leakage_power_unit"), "1pW");
        assert_eq!(unit("time_unit"), "1ps");
        assert_eq!(unit("voltage_unit"), "1V");
        assert_eq!(unit("current_unit"), "1mA");
        assert_eq!(unit("pulling_resistance_unit"), "1kohm");
        assert_eq!(unit("capacitive_load_unit"), "1,ff");
        assert_eq!(header.units.len(), 6);
        assert_eq!(header.nom_voltage, 0.7);
        assert_eq!(header.nom_process, 1.0);
    }

    #[test]
    fn header_without_nom_voltage_fails() {
        let path = case("kit/header_no_nom_voltage.lib");
        let text = message(read_header(&path));
        assert!(
            text.contains("nom_voltage") && text.contains("header_no_nom_voltage.lib"),
            "{text}"
        );
    }

    #[test]
    fn cell_area() {
        let lef = single_match(&platform().join("lef"), "asap7sc7p5t_28_R_1x_", ".lef").unwrap();
        assert_eq!(lef_area(&lef, "DFFHQNx2_ASAP7_75t_R").unwrap(), 1.134 * 0.27);
        let text = message(lef_area(&lef, "DFFHQNx9_ASAP7_75t_R"));
        assert!(text.contains("DFFHQNx9_ASAP7_75t_R"), "{text}");
    }

    #[test]
    fn card_switches() {
        let pdk = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must point at the kit for the kit tests");
        let card = PathBuf::from(pdk).join("asap7/models/ngspice/7nm_TT.pm");
        let switches = read_switches(&card).unwrap();
        for model in ["nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"] {
            assert_eq!(
                switches[model],
                ModelSwitches {
                    igcmod: 1,
                    igbmod: 0,
                    gidlmod: 1
                },
                "{model}"
            );
        }
    }

    #[test]
    fn gate_tunnelling_turned_off_in_every_model() {
        let pdk = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must point at the kit for the kit tests");
        let card = PathBuf::from(pdk).join("asap7/models/ngspice/7nm_TT.pm");
        let text = std::fs::read_to_string(&card).unwrap();
        let off = gate_tunnelling_off(&text).unwrap();

        // one line a model changes, and only its two values
        let changed: Vec<(&str, &str)> = text.lines().zip(off.lines()).filter(|(a, b)| a != b).collect();
        assert_eq!(off.lines().count(), text.lines().count());
        assert_eq!(changed.len(), 8);
        for (before, after) in &changed {
            assert!(before.contains("igcmod  = 1") && before.contains("igbmod  = 0"), "{before}");
            assert_eq!(after.replace("igcmod  = 0", "igcmod  = 1"), *before);
        }
        assert!(off.ends_with('\n') == text.ends_with('\n'));
    }

    #[test]
    fn gate_tunnelling_off_in_any_spacing() {
        let card = ".model n nmos\n* general\n+IGCMOD=1 igbmod =  1 aigc = 1\n+ igcmodx = 2 gidlmod = 1\n.end\n";
        let off = gate_tunnelling_off(card).unwrap();
        assert_eq!(off, ".model n nmos\n* general\n+IGCMOD=0 igbmod =  0 aigc = 1\n+ igcmodx = 2 gidlmod = 1\n.end\n");

        let message = format!("{:#}", gate_tunnelling_off(".model n nmos\n+igcmod = 1\n").unwrap_err());
        assert!(message.contains("model n at line 1 sets igbmod 0 times"), "{message}");
        let twice = ".model n nmos\n+igcmod = 1 igbmod = 0\n.model p pmos\n+igcmod = 1 igbmod = 0 igbmod = 1\n";
        let message = format!("{:#}", gate_tunnelling_off(twice).unwrap_err());
        assert!(message.contains("model p at line 3 sets igbmod 2 times"), "{message}");
    }

    #[test]
    fn gate_off_kit_is_a_copy_under_build() {
        let build = crate::checksum::testing::scratch("kit", "gate_off");
        let kit = Kit::locate("asap7", Flavour::R, Process::TT).unwrap();
        let off = kit.without_gate_tunnelling(&build).unwrap();
        assert_eq!(off.card, std::path::absolute(build.join("cards/7nm_TT_gate_off.pm")).unwrap());
        assert!(off.card.is_absolute());
        assert_eq!(off.card_variant.as_deref(), Some("gate_off"));
        assert_ne!(off.card_sha256, kit.card_sha256);
        assert_eq!(off.card_sha256, sha256_file(&off.card).unwrap());
        assert_eq!(
            off.switches["pmos_rvt"],
            ModelSwitches {
                igcmod: 0,
                igbmod: 0,
                gidlmod: 1
            }
        );
        assert_eq!((kit.card_variant, off.cdl, off.header), (None, kit.cdl, kit.header));
    }

    #[test]
    fn card_without_switch_fails() {
        let text = message(read_switches(&case("kit/card_no_gidlmod.pm")));
        assert!(text.contains("gidlmod") && text.contains("pmos_rvt"), "{text}");
    }
}
