use crate::config::{Flavour, Polarity, Process};
use anyhow::{bail, Context, Result};
use std::fmt;
use std::path::{Path, PathBuf};

/// What a table must have been made from. A table whose header differs is refused.
#[derive(Clone, Debug, PartialEq)]
pub struct TableRequest {
    pub polarity: Polarity,
    pub flavour: Flavour,
    pub process: Process,
    pub temperature: f64, // degC
    pub card: PathBuf,
    pub card_sha256: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TableHeader {
    pub request: TableRequest,
    pub model: String,
    pub ngspice: String,
}

/// Bias grid in the device's own sense: for a pmos every voltage is negated (vgs = -(Vg - Vs)).
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub vgs: Vec<f64>,
    pub vds: Vec<f64>, // starts at 0, fine near 0
    pub vbs: Vec<f64>,
}

impl Grid {
    pub fn points(&self) -> usize {
        self.vgs.len() * self.vds.len() * self.vbs.len()
    }

    /// Position of a grid point in the stored arrays: vbs outermost, vgs innermost, the order
    /// in which the sweep prints them.
    pub fn index(&self, vgs: usize, vds: usize, vbs: usize) -> usize {
        (vbs * self.vds.len() + vds) * self.vgs.len() + vgs
    }

    fn check(&self) -> Result<()> {
        for (name, axis) in [("vgs", &self.vgs), ("vds", &self.vds), ("vbs", &self.vbs)] {
            if axis.len() < 2 {
                bail!(
                    "the {name} axis needs at least two points, it has {}",
                    axis.len()
                );
            }
            if axis.iter().any(|v| !v.is_finite()) {
                bail!("the {name} axis holds a value that is not a number");
            }
            if let Some(pair) = axis.windows(2).find(|pair| pair[1] <= pair[0]) {
                bail!(
                    "the {name} axis is not increasing at {} V, {} V",
                    pair[0],
                    pair[1]
                );
            }
        }
        if self.vds[0] != 0.0 {
            bail!(
                "the vds axis must start at 0 V, it starts at {} V",
                self.vds[0]
            );
        }
        Ok(())
    }
}

/// Drain, gate and bulk currents of one fin, flowing into the device, in the device's own sense.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Currents {
    pub drain: f64,
    pub gate: f64,
    pub bulk: f64,
}

/// Reference current of the compressed form asinh(I / I0), A. It lies below the smallest current
/// of interest (10 fA), so the form is logarithmic over every current that matters and linear
/// only through zero.
pub const CURRENT_SCALE: f64 = 1e-15;

/// Reference conductance of the compressed drain conductance asinh(G / G0), S.
/// G spans decades with Vgs (below 1e-12 S off, above 1e-5 S on), so interpolating G itself
/// would follow the larger end of every interval. It is stored and interpolated compressed, as
/// the currents are, which makes the interpolation logarithmic.
pub const CONDUCTANCE_SCALE: f64 = 1e-14;

const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333_262e-5; // V/K

/// Thermal voltage kT/q at a temperature in degC.
pub fn thermal_voltage(temperature: f64) -> f64 {
    BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
}

/// A table header field that differs from the request.
#[derive(Debug)]
pub struct HeaderMismatch {
    pub field: &'static str,
    pub table: String,
    pub request: String,
}

impl fmt::Display for HeaderMismatch {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{} is {} in the table but {} in the request",
            self.field, self.table, self.request
        )
    }
}

impl std::error::Error for HeaderMismatch {}

#[derive(Clone, Debug)]
pub struct DeviceTable {
    pub header: TableHeader,
    pub grid: Grid,
    swept: Vec<Currents>,   // as printed by ngspice, indexed by Grid::index
    drain: Vec<f64>,        // asinh(Id / I0)
    gate: Vec<f64>,         // asinh(Ig / I0)
    bulk: Vec<f64>,         // asinh(Ib / I0)
    conductance: Vec<f64>,  // asinh(G / G0) on vds points 0..=conductance_top
    conductance_top: usize, // vds index of the last grid point at or below 4 kT/q
}

const FORMAT_LINE: &str = "otis device table 1";

impl DeviceTable {
    /// Builds a table from the swept currents, indexed by Grid::index.
    pub fn from_currents(
        header: TableHeader,
        grid: Grid,
        swept: Vec<Currents>,
    ) -> Result<DeviceTable> {
        grid.check()?;
        if swept.len() != grid.points() {
            bail!(
                "{} swept points for a grid of {}",
                swept.len(),
                grid.points()
            );
        }
        if let Some(point) = swept
            .iter()
            .find(|c| !(c.drain.is_finite() && c.gate.is_finite() && c.bulk.is_finite()))
        {
            bail!("a swept current is not a number: {point:?}");
        }
        let top = conductance_top(&grid, header.request.temperature)?;
        let compress = |value: f64| (value / CURRENT_SCALE).asinh();
        let drain: Vec<f64> = swept.iter().map(|c| compress(c.drain)).collect();
        let gate = swept.iter().map(|c| compress(c.gate)).collect();
        let bulk = swept.iter().map(|c| compress(c.bulk)).collect();

        // Conductance (Id - Id(0)) / Vds on the grid points up to the limit. At Vds = 0 it is
        // extrapolated in the compressed form from the first two points, because 0/0 has no value.
        let (gates, drains, bulks) = (grid.vgs.len(), top + 1, grid.vbs.len());
        let mut conductance = vec![0.0; gates * drains * bulks];
        for b in 0..bulks {
            for g in 0..gates {
                let at_zero = swept[grid.index(g, 0, b)].drain;
                for d in 1..drains {
                    let slope = (swept[grid.index(g, d, b)].drain - at_zero) / grid.vds[d];
                    conductance[(b * drains + d) * gates + g] = (slope / CONDUCTANCE_SCALE).asinh();
                }
                let first = conductance[(b * drains + 1) * gates + g];
                let second = conductance[(b * drains + 2) * gates + g];
                let reach = grid.vds[1] / (grid.vds[2] - grid.vds[1]);
                conductance[b * drains * gates + g] = first + (first - second) * reach;
            }
        }

        Ok(DeviceTable {
            header,
            grid,
            swept,
            drain,
            gate,
            bulk,
            conductance,
            conductance_top: top,
        })
    }

    /// The currents ngspice printed at one grid point.
    pub fn swept(&self, vgs: usize, vds: usize, vbs: usize) -> Currents {
        self.swept[self.grid.index(vgs, vds, vbs)]
    }

    /// Upper end of the conductance region, V.
    pub fn conductance_limit(&self) -> f64 {
        self.grid.vds[self.conductance_top]
    }

    /// Reads a table file, refusing one whose header does not match the request.
    pub fn load(path: &Path, request: &TableRequest) -> Result<DeviceTable> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read device table {}", path.display()))?;
        let table = parse(&text).with_context(|| format!("in device table {}", path.display()))?;
        compare(&table.header, request)
            .with_context(|| format!("device table {} does not match", path.display()))?;
        Ok(table)
    }

    /// Writes the header, the three axes and then one line of drain, gate and bulk current per
    /// grid point in Grid::index order, closed by an end line.
    pub fn save(&self, path: &Path) -> Result<()> {
        let request = &self.header.request;
        let axis = |values: &[f64]| {
            let mut line = values.len().to_string();
            for value in values {
                line.push(' ');
                line.push_str(&value.to_string());
            }
            line
        };
        let mut text = String::with_capacity(64 * self.swept.len() + 4096);
        text.push_str(FORMAT_LINE);
        text.push('\n');
        text.push_str(&format!("polarity {}\n", request.polarity.name()));
        text.push_str(&format!("flavour {}\n", request.flavour.name()));
        text.push_str(&format!("process {}\n", request.process.name()));
        text.push_str(&format!("temperature {}\n", request.temperature));
        text.push_str(&format!("card {}\n", request.card.display()));
        text.push_str(&format!("card_sha256 {}\n", request.card_sha256));
        text.push_str(&format!("model {}\n", self.header.model));
        text.push_str(&format!("ngspice {}\n", self.header.ngspice));
        text.push_str(&format!("vgs {}\n", axis(&self.grid.vgs)));
        text.push_str(&format!("vds {}\n", axis(&self.grid.vds)));
        text.push_str(&format!("vbs {}\n", axis(&self.grid.vbs)));
        text.push_str(&format!(
            "points {} id ig ib, vgs fastest, vbs slowest\n",
            self.swept.len()
        ));
        for c in &self.swept {
            text.push_str(&format!("{:e} {:e} {:e}\n", c.drain, c.gate, c.bulk));
        }
        text.push_str("end\n");

        // Write beside the target and rename, so that an interrupted run leaves no partial table.
        let partial = path.with_extension("partial");
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder)
                .with_context(|| format!("cannot make folder {}", folder.display()))?;
        }
        std::fs::write(&partial, text)
            .with_context(|| format!("cannot write {}", partial.display()))?;
        std::fs::rename(&partial, path)
            .with_context(|| format!("cannot write {}", path.display()))?;
        Ok(())
    }

    /// One fin at a bias in the device's own sense; a negative vds exchanges source and drain.
    ///
    /// A bias beyond the grid is clamped to its edge on every axis, so that a Newton step that
    /// overshoots still gets finite currents. The clamp hides the overshoot, so a settled
    /// solution must pass `outside_grid`, which names the axis that left the grid.
    pub fn lookup(&self, vgs: f64, vds: f64, vbs: f64) -> Currents {
        if vds < 0.0 {
            let exchanged = self.lookup_forward(vgs - vds, -vds, vbs - vds);
            return Currents {
                drain: -(exchanged.drain + exchanged.gate + exchanged.bulk),
                gate: exchanged.gate,
                bulk: exchanged.bulk,
            };
        }
        self.lookup_forward(vgs, vds, vbs)
    }

    /// The axis, value and range of a bias that lies beyond the grid after any exchange of
    /// source and drain, or None inside it.
    pub fn outside_grid(&self, vgs: f64, vds: f64, vbs: f64) -> Option<String> {
        let (vgs, vds, vbs) = if vds < 0.0 {
            (vgs - vds, -vds, vbs - vds)
        } else {
            (vgs, vds, vbs)
        };
        const SLACK: f64 = 1e-9;
        for (name, value, axis) in [
            ("vgs", vgs, &self.grid.vgs),
            ("vds", vds, &self.grid.vds),
            ("vbs", vbs, &self.grid.vbs),
        ] {
            let (low, high) = (axis[0], axis[axis.len() - 1]);
            if !(value >= low - SLACK && value <= high + SLACK) {
                return Some(format!(
                    "{name} = {value} V is outside the {} table's {low} to {high} V",
                    self.header.model
                ));
            }
        }
        None
    }

    /// Currents flowing into drain, gate, source and bulk of a device of nfin fins at node voltages.
    pub fn terminal_currents(&self, nfin: f64, vd: f64, vg: f64, vs: f64, vb: f64) -> [f64; 4] {
        let sign = self.header.request.polarity.sign();
        let own = self.lookup(sign * (vg - vs), sign * (vd - vs), sign * (vb - vs));
        let scale = sign * nfin;
        let drain = scale * own.drain;
        let gate = scale * own.gate;
        let bulk = scale * own.bulk;
        [drain, gate, -(drain + gate + bulk), bulk]
    }

    fn lookup_forward(&self, vgs: f64, vds: f64, vbs: f64) -> Currents {
        let grid = &self.grid;
        let shape = (grid.vgs.len(), grid.vds.len());
        let g = locate(&grid.vgs, vgs);
        let d = locate(&grid.vds, vds);
        let b = locate(&grid.vbs, vbs);
        let expand = |value: f64| CURRENT_SCALE * value.sinh();

        let gate = expand(trilinear(&self.gate, shape, g, d, b));
        let bulk = expand(trilinear(&self.bulk, shape, g, d, b));
        let drain = if vds < self.conductance_limit() {
            let at_zero = expand(trilinear(&self.drain, shape, g, (0, 0.0), b));
            let near_zero = &grid.vds[..=self.conductance_top];
            let near_shape = (grid.vgs.len(), near_zero.len());
            let compressed = trilinear(&self.conductance, near_shape, g, locate(near_zero, vds), b);
            at_zero + vds * CONDUCTANCE_SCALE * compressed.sinh()
        } else {
            expand(trilinear(&self.drain, shape, g, d, b))
        };

        Currents { drain, gate, bulk }
    }
}

/// Index of the last vds grid point at or below four thermal voltages. The conductance form
/// needs two points above zero to extrapolate G to Vds = 0.
fn conductance_top(grid: &Grid, temperature: f64) -> Result<usize> {
    let limit = 4.0 * thermal_voltage(temperature);
    let top = grid
        .vds
        .iter()
        .rposition(|&v| v <= limit + 1e-12)
        .unwrap_or(0);
    if top < 2 {
        bail!(
            "the vds axis has fewer than two points above 0 V and below 4 kT/q = {limit:.4} V at {temperature} C"
        );
    }
    Ok(top)
}

/// Interval of an increasing axis holding a value, and the fraction into it, clamped to the ends.
fn locate(axis: &[f64], value: f64) -> (usize, f64) {
    let last = axis.len() - 1;
    if value.is_nan() || value <= axis[0] {
        return (0, 0.0);
    }
    if value >= axis[last] {
        return (last - 1, 1.0);
    }
    let upper = axis.partition_point(|&point| point <= value);
    let lower = upper - 1;
    (lower, (value - axis[lower]) / (axis[upper] - axis[lower]))
}

/// Multilinear interpolation in an array laid out as Grid::index, of (vgs, vds) axis lengths
/// `shape`, at (interval, fraction) positions on the three axes.
fn trilinear(
    values: &[f64],
    (gate_count, vds_count): (usize, usize),
    (g, tg): (usize, f64),
    (d, td): (usize, f64),
    (b, tb): (usize, f64),
) -> f64 {
    let at = |gi: usize, di: usize, bi: usize| values[(bi * vds_count + di) * gate_count + gi];
    let along_gate = |di: usize, bi: usize| {
        let low = at(g, di, bi);
        if tg == 0.0 {
            low
        } else {
            low + tg * (at(g + 1, di, bi) - low)
        }
    };
    let along_drain = |bi: usize| {
        let low = along_gate(d, bi);
        if td == 0.0 {
            low
        } else {
            low + td * (along_gate(d + 1, bi) - low)
        }
    };
    let low = along_drain(b);
    if tb == 0.0 {
        low
    } else {
        low + tb * (along_drain(b + 1) - low)
    }
}

// TABLE FILE
fn compare(header: &TableHeader, request: &TableRequest) -> Result<()> {
    let table = &header.request;
    let differs = |field: &'static str, table: String, request: String| -> Result<()> {
        if table == request {
            Ok(())
        } else {
            Err(HeaderMismatch {
                field,
                table,
                request,
            }
            .into())
        }
    };
    differs(
        "polarity",
        table.polarity.name().into(),
        request.polarity.name().into(),
    )?;
    differs(
        "flavour",
        table.flavour.name().into(),
        request.flavour.name().into(),
    )?;
    differs(
        "process",
        table.process.name().into(),
        request.process.name().into(),
    )?;
    if table.temperature != request.temperature {
        return Err(HeaderMismatch {
            field: "temperature",
            table: format!("{} C", table.temperature),
            request: format!("{} C", request.temperature),
        }
        .into());
    }
    differs(
        "card",
        table.card.display().to_string(),
        request.card.display().to_string(),
    )?;
    differs(
        "card_sha256",
        table.card_sha256.clone(),
        request.card_sha256.clone(),
    )?;
    differs(
        "model",
        header.model.clone(),
        request.flavour.model(request.polarity),
    )?;
    Ok(())
}

struct Lines<'a> {
    lines: std::iter::Enumerate<std::str::Lines<'a>>,
    number: usize,
}

impl<'a> Lines<'a> {
    fn next(&mut self, expected: &str) -> Result<&'a str> {
        match self.lines.next() {
            Some((index, line)) => {
                self.number = index + 1;
                Ok(line)
            }
            None => bail!(
                "the file ends after line {} where {expected} was expected",
                self.number
            ),
        }
    }

    /// The value of a line "key value".
    fn field(&mut self, key: &str) -> Result<&'a str> {
        let line = self.next(&format!("the {key} line"))?;
        match line.split_once(' ') {
            Some((found, value)) if found == key && !value.trim().is_empty() => Ok(value.trim()),
            _ => bail!(
                "line {}: expected '{key} <value>', found '{line}'",
                self.number
            ),
        }
    }

    fn number(&self, text: &str, what: &str) -> Result<f64> {
        text.parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .with_context(|| format!("line {}: {what} '{text}' is not a number", self.number))
    }

    fn axis(&mut self, key: &str) -> Result<Vec<f64>> {
        let text = self.field(key)?;
        let mut words = text.split_whitespace();
        let count: usize = words
            .next()
            .and_then(|word| word.parse().ok())
            .with_context(|| format!("line {}: the {key} axis has no point count", self.number))?;
        let values = words
            .map(|word| self.number(word, &format!("{key} point")))
            .collect::<Result<Vec<_>>>()?;
        if values.len() != count {
            bail!(
                "line {}: the {key} axis announces {count} points and lists {}",
                self.number,
                values.len()
            );
        }
        Ok(values)
    }
}

fn parse(text: &str) -> Result<DeviceTable> {
    let mut lines = Lines {
        lines: text.lines().enumerate(),
        number: 0,
    };
    let first = lines.next("the format line")?;
    if first != FORMAT_LINE {
        bail!("line 1: expected '{FORMAT_LINE}', found '{first}'");
    }
    let polarity = match lines.field("polarity")? {
        "nmos" => Polarity::N,
        "pmos" => Polarity::P,
        other => bail!(
            "line {}: unknown polarity '{other}' (nmos or pmos)",
            lines.number
        ),
    };
    let flavour = Flavour::parse(lines.field("flavour")?)
        .with_context(|| format!("line {}", lines.number))?;
    let process = Process::parse(lines.field("process")?)
        .with_context(|| format!("line {}", lines.number))?;
    let temperature_text = lines.field("temperature")?;
    let temperature = lines.number(temperature_text, "temperature")?;
    let card = PathBuf::from(lines.field("card")?);
    let card_sha256 = lines.field("card_sha256")?.to_string();
    let model = lines.field("model")?.to_string();
    let ngspice = lines.field("ngspice")?.to_string();
    let grid = Grid {
        vgs: lines.axis("vgs")?,
        vds: lines.axis("vds")?,
        vbs: lines.axis("vbs")?,
    };
    grid.check()
        .with_context(|| format!("line {}", lines.number))?;

    let count_line = lines.field("points")?;
    let count: usize = count_line
        .split_whitespace()
        .next()
        .and_then(|word| word.parse().ok())
        .with_context(|| format!("line {}: the points line has no count", lines.number))?;
    if count != grid.points() {
        bail!(
            "line {}: {count} points announced for a grid of {}",
            lines.number,
            grid.points()
        );
    }
    let mut swept = Vec::with_capacity(count);
    for _ in 0..count {
        let line = lines.next("a line of currents")?;
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 3 {
            bail!(
                "line {}: expected three currents, found '{line}'",
                lines.number
            );
        }
        swept.push(Currents {
            drain: lines.number(words[0], "drain current")?,
            gate: lines.number(words[1], "gate current")?,
            bulk: lines.number(words[2], "bulk current")?,
        });
    }
    let last = lines.next("the end line")?;
    if last != "end" {
        bail!(
            "line {}: expected 'end' after {count} points, found '{last}'",
            lines.number
        );
    }
    if let Some((index, line)) = lines.lines.next() {
        bail!("line {}: text after the end line: '{line}'", index + 1);
    }

    let header = TableHeader {
        request: TableRequest {
            polarity,
            flavour,
            process,
            temperature,
            card,
            card_sha256,
        },
        model,
        ngspice,
    };
    DeviceTable::from_currents(header, grid, swept)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn header(polarity: Polarity) -> TableHeader {
        TableHeader {
            request: TableRequest {
                polarity,
                flavour: Flavour::R,
                process: Process::TT,
                temperature: 25.0,
                card: PathBuf::from("/kit/models/7nm_TT.pm"),
                card_sha256: "ab".repeat(32),
            },
            model: Flavour::R.model(polarity),
            ngspice: "ngspice-45".into(),
        }
    }

    /// Uneven steps; 4 kT/q at 25 C is 0.1028 V, so the conductance region ends at 0.1 V.
    fn test_grid() -> Grid {
        Grid {
            vgs: vec![-0.2, -0.05, 0.1, 0.3],
            vds: vec![0.0, 0.01, 0.03, 0.06, 0.1, 0.2, 0.4],
            vbs: vec![-0.3, -0.1, 0.05],
        }
    }

    // Multilinear in (vgs, vds, vbs) with every cross term, so no two corners are equal.
    fn stored_drain(vgs: f64, vds: f64, vbs: f64) -> f64 {
        20.0 + 9.0 * vgs + 4.0 * vds - 3.0 * vbs + 5.0 * vgs * vds - 2.0 * vgs * vbs
            + 7.0 * vds * vbs
            + 11.0 * vgs * vds * vbs
    }
    fn stored_gate(vgs: f64, vds: f64, vbs: f64) -> f64 {
        -6.0 - 12.0 * vgs + 2.5 * vds + 1.5 * vbs - 3.0 * vgs * vds + 4.0 * vgs * vbs
            - 1.0 * vds * vbs
            + 6.0 * vgs * vds * vbs
    }
    fn stored_bulk(vgs: f64, vds: f64, vbs: f64) -> f64 {
        -8.0 + 3.0 * vgs - 14.0 * vds + 5.0 * vbs + 2.0 * vgs * vds - 6.0 * vgs * vbs
            + 3.0 * vds * vbs
            - 9.0 * vgs * vds * vbs
    }
    fn stored_conductance(vgs: f64, vds: f64, vbs: f64) -> f64 {
        15.0 + 7.0 * vgs - 20.0 * vds + 2.0 * vbs - 8.0 * vgs * vds + 3.0 * vgs * vbs
            - 5.0 * vds * vbs
            + 13.0 * vgs * vds * vbs
    }

    /// A table whose stored quantities are the multilinear functions above.
    fn multilinear_table() -> DeviceTable {
        let grid = test_grid();
        let top = conductance_top(&grid, 25.0).unwrap();
        assert_eq!(grid.vds[top], 0.1);
        let mut drain = vec![0.0; grid.points()];
        let mut gate = drain.clone();
        let mut bulk = drain.clone();
        let mut conductance = vec![0.0; grid.vgs.len() * (top + 1) * grid.vbs.len()];
        for (b, &vbs) in grid.vbs.iter().enumerate() {
            for (d, &vds) in grid.vds.iter().enumerate() {
                for (g, &vgs) in grid.vgs.iter().enumerate() {
                    let i = grid.index(g, d, b);
                    drain[i] = stored_drain(vgs, vds, vbs);
                    gate[i] = stored_gate(vgs, vds, vbs);
                    bulk[i] = stored_bulk(vgs, vds, vbs);
                    if d <= top {
                        conductance[(b * (top + 1) + d) * grid.vgs.len() + g] =
                            stored_conductance(vgs, vds, vbs);
                    }
                }
            }
        }
        let expand = |c: &f64| CURRENT_SCALE * c.sinh();
        let swept = (0..grid.points())
            .map(|i| Currents {
                drain: expand(&drain[i]),
                gate: expand(&gate[i]),
                bulk: expand(&bulk[i]),
            })
            .collect();
        DeviceTable {
            header: header(Polarity::N),
            grid,
            swept,
            drain,
            gate,
            bulk,
            conductance,
            conductance_top: top,
        }
    }

    /// What the look-up must return for the multilinear table at a bias with vds >= 0.
    fn expected_forward(vgs: f64, vds: f64, vbs: f64) -> Currents {
        let expand = |c: f64| CURRENT_SCALE * c.sinh();
        let drain = if vds < 0.1 {
            expand(stored_drain(vgs, 0.0, vbs))
                + vds * CONDUCTANCE_SCALE * stored_conductance(vgs, vds, vbs).sinh()
        } else {
            expand(stored_drain(vgs, vds, vbs))
        };
        Currents {
            drain,
            gate: expand(stored_gate(vgs, vds, vbs)),
            bulk: expand(stored_bulk(vgs, vds, vbs)),
        }
    }

    fn assert_close(found: Currents, expected: Currents, what: &str) {
        for (name, f, e) in [
            ("drain", found.drain, expected.drain),
            ("gate", found.gate, expected.gate),
            ("bulk", found.bulk, expected.bulk),
        ] {
            assert!(
                ((f - e) / e).abs() < 1e-9,
                "{what}: {name} {f:e} against {e:e}"
            );
        }
    }

    #[test]
    fn multilinear_data_off_the_grid_in_every_axis() {
        let table = multilinear_table();
        for (vgs, vds, vbs) in [
            (0.0123, 0.1567, -0.2345),
            (-0.137, 0.35, 0.011),
            (0.2, 0.12, -0.15),
        ] {
            assert_close(
                table.lookup(vgs, vds, vbs),
                expected_forward(vgs, vds, vbs),
                "off grid",
            );
        }
    }

    #[test]
    fn multilinear_data_in_the_last_interval_of_every_axis() {
        let table = multilinear_table();
        let (vgs, vds, vbs) = (0.27, 0.33, 0.01);
        assert_close(
            table.lookup(vgs, vds, vbs),
            expected_forward(vgs, vds, vbs),
            "last interval",
        );
        let (vgs, vds, vbs) = (0.3, 0.4, 0.05);
        assert_close(
            table.lookup(vgs, vds, vbs),
            expected_forward(vgs, vds, vbs),
            "last point",
        );
    }

    #[test]
    fn multilinear_data_in_the_conductance_region() {
        let table = multilinear_table();
        for (vgs, vds, vbs) in [
            (0.05, 0.02, -0.15),
            (-0.11, 0.004, 0.02),
            (0.21, 0.0999, -0.29),
            (0.0, 0.0, -0.2),
        ] {
            assert_close(
                table.lookup(vgs, vds, vbs),
                expected_forward(vgs, vds, vbs),
                "conductance region",
            );
        }
    }

    #[test]
    fn negative_vds_exchanges_source_and_drain() {
        let table = multilinear_table();
        for (vgs, vds, vbs) in [(-0.1, -0.25, -0.28), (0.02, -0.045, -0.2)] {
            let exchanged = expected_forward(vgs - vds, -vds, vbs - vds);
            let expected = Currents {
                drain: -(exchanged.drain + exchanged.gate + exchanged.bulk),
                gate: exchanged.gate,
                bulk: exchanged.bulk,
            };
            assert_close(table.lookup(vgs, vds, vbs), expected, "exchange");
        }
    }

    #[test]
    fn conductance_at_zero_is_extrapolated_from_the_first_two_points() {
        // asinh(G / G0) linear in vds, so the extrapolation to 0 is exact
        let grid = test_grid();
        let stored = |vgs: f64, vds: f64| 12.0 + 5.0 * vgs - 30.0 * vds;
        let at_zero = |vgs: f64| 2e-13 * (1.0 + vgs);
        let mut swept = Vec::new();
        for _ in &grid.vbs {
            for &vds in &grid.vds {
                for &vgs in &grid.vgs {
                    let drain = at_zero(vgs) + vds * CONDUCTANCE_SCALE * stored(vgs, vds).sinh();
                    swept.push(Currents {
                        drain,
                        gate: -1e-13,
                        bulk: -1e-13,
                    });
                }
            }
        }
        let table = DeviceTable::from_currents(header(Polarity::N), grid, swept).unwrap();
        let vds = 0.004;
        let expected = at_zero(0.1) + vds * CONDUCTANCE_SCALE * stored(0.1, vds).sinh();
        let found = table.lookup(0.1, vds, -0.1).drain;
        assert!(
            ((found - expected) / expected).abs() < 1e-9,
            "{found:e} against {expected:e}"
        );
    }

    #[test]
    fn conductance_region_ends_at_the_grid_point_below_four_thermal_voltages() {
        let grid = Grid {
            vgs: vec![0.0, 0.1],
            vds: vec![0.0, 0.05, 0.102, 0.103, 0.125, 0.2],
            vbs: vec![-0.1, 0.0],
        };
        assert_eq!(grid.vds[conductance_top(&grid, 25.0).unwrap()], 0.102);
        assert_eq!(grid.vds[conductance_top(&grid, 90.0).unwrap()], 0.125);
        let short = Grid {
            vgs: vec![0.0, 0.1],
            vds: vec![0.0, 0.05, 0.2],
            vbs: vec![-0.1, 0.0],
        };
        assert!(conductance_top(&short, 25.0).is_err());
    }

    #[test]
    fn clamped_outside_the_grid_and_reported() {
        let table = multilinear_table();
        assert_eq!(table.lookup(0.5, 0.2, -0.1), table.lookup(0.3, 0.2, -0.1));
        assert_eq!(table.lookup(0.0, 0.2, -0.6), table.lookup(0.0, 0.2, -0.3));
        assert_eq!(table.lookup(0.0, 0.9, -0.1), table.lookup(0.0, 0.4, -0.1));
        assert!(table.outside_grid(0.3, 0.4, 0.05).is_none());
        assert!(table
            .outside_grid(0.31, 0.2, 0.0)
            .unwrap()
            .contains("vgs = 0.31"));
        assert!(table
            .outside_grid(0.0, 0.41, 0.0)
            .unwrap()
            .contains("vds = 0.41"));
        assert!(table
            .outside_grid(0.0, 0.2, -0.31)
            .unwrap()
            .contains("vbs = -0.31"));
        // after the exchange vbs - vds = 0.1 lies above the grid
        assert!(table
            .outside_grid(0.0, -0.1, 0.0)
            .unwrap()
            .contains("vbs = 0.1"));
        assert!(table.outside_grid(f64::NAN, 0.1, 0.0).is_some());
    }

    /// A smooth table of the shape of a real device, for file and polarity tests.
    fn device_like(polarity: Polarity) -> DeviceTable {
        let grid = test_grid();
        let mut swept = Vec::new();
        for &vbs in &grid.vbs {
            for &vds in &grid.vds {
                for &vgs in &grid.vgs {
                    swept.push(Currents {
                        drain: 1e-11
                            * (vgs / 0.1).exp()
                            * (1.0 - (-vds / 0.0257).exp())
                            * (1.0 - 0.1 * vbs)
                            + 3e-13 * vds,
                        gate: -1e-13 * (1.0 + vgs),
                        bulk: -2e-12 * vds * (1.0 - vbs),
                    });
                }
            }
        }
        DeviceTable::from_currents(header(polarity), grid, swept).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("otis-table-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder.join(name)
    }

    #[test]
    fn save_and_load_round_trip() {
        let table = device_like(Polarity::N);
        let path = scratch("round.table");
        table.save(&path).unwrap();
        let loaded = DeviceTable::load(&path, &table.header.request).unwrap();
        assert_eq!(loaded.header, table.header);
        assert_eq!(loaded.grid, table.grid);
        assert_eq!(loaded.swept, table.swept);
        assert_eq!(loaded.conductance, table.conductance);
        assert_eq!(
            loaded.lookup(0.05, 0.02, -0.15),
            table.lookup(0.05, 0.02, -0.15)
        );
    }

    #[test]
    fn header_mismatch_in_each_field_is_refused() {
        let table = device_like(Polarity::N);
        let path = scratch("mismatch.table");
        table.save(&path).unwrap();
        let base = table.header.request.clone();
        let cases: Vec<(&str, TableRequest)> = vec![
            (
                "polarity",
                TableRequest {
                    polarity: Polarity::P,
                    ..base.clone()
                },
            ),
            (
                "flavour",
                TableRequest {
                    flavour: Flavour::SL,
                    ..base.clone()
                },
            ),
            (
                "process",
                TableRequest {
                    process: Process::FF,
                    ..base.clone()
                },
            ),
            (
                "temperature",
                TableRequest {
                    temperature: 90.0,
                    ..base.clone()
                },
            ),
            (
                "card",
                TableRequest {
                    card: PathBuf::from("/kit/models/7nm_FF.pm"),
                    ..base.clone()
                },
            ),
            (
                "card_sha256",
                TableRequest {
                    card_sha256: "cd".repeat(32),
                    ..base.clone()
                },
            ),
        ];
        for (field, request) in cases {
            let error = DeviceTable::load(&path, &request).unwrap_err();
            let mismatch = error
                .downcast_ref::<HeaderMismatch>()
                .unwrap_or_else(|| panic!("{field}: {error:#}"));
            assert_eq!(mismatch.field, field);
            assert!(format!("{error:#}").contains("mismatch.table"));
        }

        let text = std::fs::read_to_string(&path)
            .unwrap()
            .replace("model nmos_rvt", "model nmos_lvt");
        std::fs::write(&path, text).unwrap();
        let error = DeviceTable::load(&path, &base).unwrap_err();
        assert_eq!(
            error.downcast_ref::<HeaderMismatch>().unwrap().field,
            "model"
        );
    }

    #[test]
    fn garbled_file_fails_with_file_and_line() {
        let table = device_like(Polarity::N);
        let path = scratch("garbled.table");
        table.save(&path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[20] = lines[20].replacen('e', "x", 1);
        std::fs::write(&path, lines.join("\n") + "\n").unwrap();
        let message = format!(
            "{:#}",
            DeviceTable::load(&path, &table.header.request).unwrap_err()
        );
        assert!(
            message.contains("garbled.table") && message.contains("line 21:"),
            "{message}"
        );

        lines[20] = "1e-12 2e-12".into();
        std::fs::write(&path, lines.join("\n") + "\n").unwrap();
        let message = format!(
            "{:#}",
            DeviceTable::load(&path, &table.header.request).unwrap_err()
        );
        assert!(
            message.contains("line 21: expected three currents"),
            "{message}"
        );

        let header_garbled = text.replace("vds 7 0 0.01", "vds 7 0 0.0l");
        std::fs::write(&path, header_garbled).unwrap();
        let message = format!(
            "{:#}",
            DeviceTable::load(&path, &table.header.request).unwrap_err()
        );
        assert!(
            message.contains("garbled.table") && message.contains("line 11:"),
            "{message}"
        );
    }

    #[test]
    fn truncated_file_fails_with_file_and_line() {
        let table = device_like(Polarity::N);
        let path = scratch("truncated.table");
        table.save(&path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let kept: Vec<&str> = text.lines().take(40).collect();
        std::fs::write(&path, kept.join("\n") + "\n").unwrap();
        let message = format!(
            "{:#}",
            DeviceTable::load(&path, &table.header.request).unwrap_err()
        );
        assert!(
            message.contains("truncated.table") && message.contains("after line 40"),
            "{message}"
        );

        let without_end: Vec<&str> = text.lines().filter(|line| *line != "end").collect();
        std::fs::write(&path, without_end.join("\n") + "\n").unwrap();
        let message = format!(
            "{:#}",
            DeviceTable::load(&path, &table.header.request).unwrap_err()
        );
        assert!(message.contains("the end line"), "{message}");
    }

    #[test]
    fn pmos_terminal_currents_have_the_right_signs() {
        let table = device_like(Polarity::P);
        let vdd = 0.35;
        // off pmos pulling on an output at 0 V: leakage flows from the source at VDD into the drain
        let [drain, gate, source, bulk] = table.terminal_currents(2.0, 0.0, vdd, vdd, vdd);
        let own = table.lookup(0.0, vdd, 0.0);
        assert!(own.drain > 0.0 && own.gate < 0.0 && own.bulk < 0.0);
        assert!(
            drain < 0.0 && source > 0.0,
            "drain {drain:e} source {source:e}"
        );
        assert!(gate > 0.0 && bulk > 0.0, "gate {gate:e} bulk {bulk:e}");
        assert_eq!(drain, -2.0 * own.drain);
        assert!((drain + gate + source + bulk).abs() <= 1e-15 * source.abs());
    }

    #[test]
    fn nmos_terminal_currents_follow_nfin_and_kirchhoff() {
        let table = device_like(Polarity::N);
        let one = table.terminal_currents(1.0, 0.3, 0.05, 0.02, 0.0);
        let three = table.terminal_currents(3.0, 0.3, 0.05, 0.02, 0.0);
        for (a, b) in one.iter().zip(three) {
            assert!((3.0 * a - b).abs() <= 1e-15 * b.abs());
        }
        assert!(one[0] > 0.0 && one[2] < 0.0);
        assert!(one.iter().sum::<f64>().abs() <= 1e-15 * one[0].abs());

        // source and drain exchanged: the currents of the two terminals exchange
        let forward = table.terminal_currents(1.0, 0.3, 0.05, 0.02, 0.0);
        let reverse = table.terminal_currents(1.0, 0.02, 0.05, 0.3, 0.0);
        assert!(((forward[0] - reverse[2]) / forward[0]).abs() < 1e-12);
        assert!(((forward[2] - reverse[0]) / forward[2]).abs() < 1e-12);
    }
}
