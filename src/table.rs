use crate::checksum::{read_sealed, seal, sha256, Cached};
use crate::config::{Flavour, Polarity, Process};
use crate::files::write_atomically;
use crate::conditions::{table_temperature_list, TABLE_TEMPERATURES};
use anyhow::{bail, Context, Result};
use std::fmt;
use std::ops::{Add, Mul};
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
    pub osdi_sha256: String,
    pub deck_sha256: String, // the filled sweep deck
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

/// Derivatives of the drain, gate and bulk currents with respect to (vgs, vds, vbs), A/V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Gradients {
    pub drain: [f64; 3],
    pub gate: [f64; 3],
    pub bulk: [f64; 3],
}

/// Currents into drain, gate, source and bulk of a placed device, and their derivatives with
/// respect to the drain, gate, source and bulk voltages, one row per current.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TerminalCurrents {
    pub currents: [f64; 4],          // A
    pub conductances: [[f64; 4]; 4], // A/V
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

#[derive(Clone, Debug)]
pub struct DeviceTable {
    pub header: TableHeader,
    pub grid: Grid,
    swept: Vec<Currents>,   // as printed by ngspice, indexed by Grid::index
    drain: Vec<f64>,        // asinh(Id / I0)
    gate: Vec<f64>,         // asinh(Ig / I0)
    bulk: Vec<f64>,         // asinh(Ib / I0)
    conductance: Vec<f64>,  // asinh(G / G0) on every vds point, so that blended tables line up
    conductance_top: usize, // vds index of the last grid point at or below 4 kT/q
}

const FORMAT_LINE: &str = "otis device table 3";
const FORMAT_START: &str = "otis device table ";

/// Drain current at Vds = 0 of a symmetric device, where drain and source carry equal shares of
/// the gate and bulk currents. The swept drain current there equals it to 1e-12 of the largest
/// current, and taking it from the gate and bulk currents makes the look-up with source and drain
/// exchanged meet the forward one at Vds = 0 off the grid as well.
fn symmetric_drain(gate: f64, bulk: f64) -> f64 {
    -0.5 * (gate + bulk)
}

// Largest departure of the swept drain current at Vds = 0 from the symmetric value, as a share
// of the largest current there plus a floor. The kit's TT tables hold 3e-24 A at most.
const SYMMETRY_SHARE: f64 = 1e-6;
const SYMMETRY_FLOOR: f64 = 1e-21; // A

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
        for b in 0..grid.vbs.len() {
            for g in 0..grid.vgs.len() {
                let zero = swept[grid.index(g, 0, b)];
                let largest = zero.drain.abs().max(zero.gate.abs()).max(zero.bulk.abs());
                let symmetric = symmetric_drain(zero.gate, zero.bulk);
                if (zero.drain - symmetric).abs() > SYMMETRY_SHARE * largest + SYMMETRY_FLOOR {
                    bail!(
                        "at vgs = {} V, vds = 0 V, vbs = {} V the drain current {:e} A is not \
                         -(Ig + Ib) / 2 = {symmetric:e} A, so the device is not symmetric",
                        grid.vgs[g],
                        grid.vbs[b],
                        zero.drain
                    );
                }
            }
        }

        let top = conductance_top(&grid, header.request.temperature)?;
        let compress = |value: f64| (value / CURRENT_SCALE).asinh();
        let drain: Vec<f64> = swept.iter().map(|c| compress(c.drain)).collect();
        let gate = swept.iter().map(|c| compress(c.gate)).collect();
        let bulk = swept.iter().map(|c| compress(c.bulk)).collect();

        // Conductance (Id - Id(0)) / Vds at every vds point. The look-up reads it up to the
        // first point above the region, and a blend of tables at other temperatures reads it
        // up to the first point above the blend temperature's region. At Vds = 0 it is
        // extrapolated in the compressed form from the first two points, because 0/0 has no
        // value.
        let (gates, drains, bulks) = (grid.vgs.len(), grid.vds.len(), grid.vbs.len());
        let mut conductance = vec![0.0; gates * drains * bulks];
        for b in 0..bulks {
            for g in 0..gates {
                let zero = swept[grid.index(g, 0, b)];
                let at_zero = symmetric_drain(zero.gate, zero.bulk);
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

    /// Upper end of the interval above the conductance region, where the drain current is a
    /// blend of the conductance form and the compressed form, V.
    pub fn blend_limit(&self) -> f64 {
        self.grid.vds[self.conductance_top + 1]
    }

    /// Reads a sealed table file. A table in another format is a miss, and one that fails its
    /// checksum or does not parse is rejected with the line at fault.
    pub fn read(path: &Path) -> Result<Cached<DeviceTable>> {
        read_sealed(path, |body| {
            let first = body.lines().next().unwrap_or_default();
            if first != FORMAT_LINE && first.starts_with(FORMAT_START) {
                return Ok(None);
            }
            parse(body).map(Some).map_err(|error| format!("{error:#}"))
        })
    }

    /// Writes the format line, the header, the three axes, one line of drain, gate and bulk
    /// current per grid point in Grid::index order and an end line, behind a checksum line.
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
        text.push_str(&format!("osdi_sha256 {}\n", request.osdi_sha256));
        text.push_str(&format!("deck_sha256 {}\n", request.deck_sha256));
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
        write_atomically(path, seal(&text))
    }

    /// One fin at a bias in the device's own sense; a negative vds exchanges source and drain.
    ///
    /// A bias beyond the grid is clamped to its edge on every axis, so that a Newton step that
    /// overshoots still gets finite currents. The clamp hides the overshoot, so a settled
    /// solution must pass `outside_grid`, which names the axis that left the grid.
    pub fn lookup(&self, vgs: f64, vds: f64, vbs: f64) -> Currents {
        self.lookup_with_gradients(vgs, vds, vbs).0
    }

    /// As `lookup`, with the exact derivatives of the interpolation. Along a clamped axis they
    /// are zero, and on a grid line they are those of the interval above it.
    pub fn lookup_with_gradients(&self, vgs: f64, vds: f64, vbs: f64) -> (Currents, Gradients) {
        if vds < 0.0 {
            let (drain, gate, bulk) = self.lookup_forward(vgs - vds, -vds, vbs - vds);
            let source = (drain + gate + bulk) * -1.0;
            // d/dvds = -(d/dvgs + d/dvds + d/dvbs) at the exchanged bias
            let exchange =
                |slope: [f64; 3]| [slope[0], -(slope[0] + slope[1] + slope[2]), slope[2]];
            return (
                Currents {
                    drain: source.value,
                    gate: gate.value,
                    bulk: bulk.value,
                },
                Gradients {
                    drain: exchange(source.slope),
                    gate: exchange(gate.slope),
                    bulk: exchange(bulk.slope),
                },
            );
        }
        let (drain, gate, bulk) = self.lookup_forward(vgs, vds, vbs);
        (
            Currents {
                drain: drain.value,
                gate: gate.value,
                bulk: bulk.value,
            },
            Gradients {
                drain: drain.slope,
                gate: gate.slope,
                bulk: bulk.slope,
            },
        )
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

    /// Currents flowing into drain, gate, source and bulk of a device of nfin fins at node
    /// voltages, with their derivatives.
    pub fn terminal_currents(
        &self,
        nfin: f64,
        vd: f64,
        vg: f64,
        vs: f64,
        vb: f64,
    ) -> TerminalCurrents {
        let sign = self.header.request.polarity.sign();
        let (own, gradients) =
            self.lookup_with_gradients(sign * (vg - vs), sign * (vd - vs), sign * (vb - vs));
        let scale = sign * nfin;
        let drain = scale * own.drain;
        let gate = scale * own.gate;
        let bulk = scale * own.bulk;

        // The sign enters the current and the bias, so it cancels in the derivatives
        let row = |slope: [f64; 3]| {
            let [by_gate, by_drain, by_bulk] = slope.map(|s| nfin * s);
            [by_drain, by_gate, -(by_drain + by_gate + by_bulk), by_bulk]
        };
        let drain_row = row(gradients.drain);
        let gate_row = row(gradients.gate);
        let bulk_row = row(gradients.bulk);
        let source_row: [f64; 4] =
            std::array::from_fn(|k| -(drain_row[k] + gate_row[k] + bulk_row[k]));
        TerminalCurrents {
            currents: [drain, gate, -(drain + gate + bulk), bulk],
            conductances: [drain_row, gate_row, source_row, bulk_row],
        }
    }

    /// Drain, gate and bulk currents at a bias with vds >= 0.
    fn lookup_forward(&self, vgs: f64, vds: f64, vbs: f64) -> (Graded, Graded, Graded) {
        let grid = &self.grid;
        let shape = (grid.vgs.len(), grid.vds.len());
        let g = locate(&grid.vgs, vgs);
        let d = locate(&grid.vds, vds);
        let b = locate(&grid.vbs, vbs);

        let gate = trilinear(&self.gate, shape, g, d, b).expand(CURRENT_SCALE);
        let bulk = trilinear(&self.bulk, shape, g, d, b).expand(CURRENT_SCALE);
        let limit = self.conductance_limit();
        let blend_end = self.blend_limit();
        let drain = if vds >= blend_end {
            trilinear(&self.drain, shape, g, d, b).expand(CURRENT_SCALE)
        } else if vds <= limit {
            self.linear_drain(g, vds, b)
        } else {
            // BLEND
            // Off the grid in vgs and vbs the two forms differ at the region's edge (up to 0.8%
            // of Id on nmos_rvt), so the weight moves from one to the other across the next
            // interval.
            let width = blend_end - limit;
            let weight = (vds - limit) / width;
            let linear = self.linear_drain(g, vds, b);
            let compressed = trilinear(&self.drain, shape, g, d, b).expand(CURRENT_SCALE);
            let mut blend = linear * (1.0 - weight) + compressed * weight;
            blend.slope[1] += (compressed.value - linear.value) / width;
            blend
        };
        (drain, gate, bulk)
    }

    /// Drain current in the conductance form Id(0) + vds G, with Id(0) the symmetric value of
    /// the interpolated gate and bulk currents at vds = 0.
    fn linear_drain(&self, g: Position, vds: f64, b: Position) -> Graded {
        let grid = &self.grid;
        let shape = (grid.vgs.len(), grid.vds.len());
        let zero = Position {
            lower: 0,
            fraction: 0.0,
            per_volt: 0.0,
        };
        let gate = trilinear(&self.gate, shape, g, zero, b).expand(CURRENT_SCALE);
        let bulk = trilinear(&self.bulk, shape, g, zero, b).expand(CURRENT_SCALE);
        let at_zero = (gate + bulk) * -0.5;

        let conductance = trilinear(&self.conductance, shape, g, locate(&grid.vds, vds), b)
            .expand(CONDUCTANCE_SCALE);
        Graded {
            value: at_zero.value + vds * conductance.value,
            slope: [
                at_zero.slope[0] + vds * conductance.slope[0],
                conductance.value + vds * conductance.slope[1],
                at_zero.slope[2] + vds * conductance.slope[2],
            ],
        }
    }
}

/// Index of the last vds grid point at or below four thermal voltages. The conductance form
/// needs two points above zero to extrapolate G to Vds = 0, and one point above the region for
/// the blend.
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
    if top + 1 == grid.vds.len() {
        bail!("the vds axis has no point above 4 kT/q = {limit:.4} V at {temperature} C");
    }
    Ok(top)
}

// TEMPERATURE BLEND
/// 1/T with T in kelvin, for a temperature in degC.
fn inverse_kelvin(temperature: f64) -> f64 {
    1.0 / (temperature + 273.15)
}

/// The three table temperatures nearest to a temperature in 1/T, in rising order. An exact tie
/// goes to the lower temperature. There is nothing to blend between below the lowest or above
/// the highest table temperature, so a temperature there is refused.
pub fn blend_temperatures(temperature: f64) -> Result<[f64; 3]> {
    let lowest = TABLE_TEMPERATURES[0];
    let highest = TABLE_TEMPERATURES[TABLE_TEMPERATURES.len() - 1];
    if !(lowest..=highest).contains(&temperature) {
        bail!(
            "{temperature} degC lies outside the table temperatures ({}); a blend does not \
             extrapolate",
            table_temperature_list()
        );
    }
    let target = inverse_kelvin(temperature);
    let mut ranked =
        TABLE_TEMPERATURES.map(|table| ((inverse_kelvin(table) - target).abs(), table));
    ranked.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
    let mut nearest = [ranked[0].1, ranked[1].1, ranked[2].1];
    nearest.sort_by(f64::total_cmp);
    Ok(nearest)
}

impl DeviceTable {
    /// The table at a temperature between three tables of one card, flavour and polarity on
    /// one grid. Each stored value, compressed, is quadratic (Lagrange) in 1/T through the three
    /// tables, and the swept currents are the expansion of the blended values. The conductance
    /// region is that of the blend temperature. At a table's own temperature the blend is that
    /// table.
    pub fn blend(tables: [&DeviceTable; 3], temperature: f64) -> Result<DeviceTable> {
        let first = tables[0];
        for other in &tables[1..] {
            if let Some((field, ours, theirs)) = first.blend_mismatch(other) {
                bail!(
                    "cannot blend the tables at {} and {} degC: the {field} differs ({ours} \
                     against {theirs})",
                    first.header.request.temperature,
                    other.header.request.temperature
                );
            }
        }
        let temperatures = tables.map(|table| table.header.request.temperature);
        for k in 0..3 {
            if temperatures[k + 1..].contains(&temperatures[k]) {
                bail!(
                    "cannot blend the {} tables: two are at {} degC, and a blend needs three \
                     temperatures",
                    first.header.model,
                    temperatures[k]
                );
            }
        }
        let lowest = temperatures.iter().copied().fold(f64::INFINITY, f64::min);
        let highest = temperatures
            .iter()
            .copied()
            .fold(f64::NEG_INFINITY, f64::max);
        if !(lowest..=highest).contains(&temperature) {
            bail!(
                "cannot blend the {} tables at {lowest} to {highest} degC to {temperature} degC: \
                 a blend does not extrapolate",
                first.header.model
            );
        }
        if let Some(table) = tables
            .iter()
            .find(|table| table.header.request.temperature == temperature)
        {
            return Ok((*table).clone());
        }

        // LAGRANGE WEIGHTS IN 1/T
        let target = inverse_kelvin(temperature);
        let points = temperatures.map(inverse_kelvin);
        let weights: [f64; 3] = std::array::from_fn(|k| {
            (0..3)
                .filter(|&j| j != k)
                .map(|j| (target - points[j]) / (points[k] - points[j]))
                .product()
        });
        let mix = |stored: fn(&DeviceTable) -> &[f64]| -> Vec<f64> {
            (0..stored(first).len())
                .map(|i| {
                    weights
                        .iter()
                        .zip(tables)
                        .map(|(weight, table)| weight * stored(table)[i])
                        .sum()
                })
                .collect()
        };
        let drain = mix(|table| &table.drain);
        let gate = mix(|table| &table.gate);
        let bulk = mix(|table| &table.bulk);
        let conductance = mix(|table| &table.conductance);

        // HEADER
        // No deck ran at the blend temperature, so the header keeps the three decks' checksums
        // in one.
        let mut header = first.header.clone();
        header.request.temperature = temperature;
        let decks: Vec<&str> = tables
            .iter()
            .map(|table| table.header.request.deck_sha256.as_str())
            .collect();
        header.request.deck_sha256 = sha256(decks.join("\n").as_bytes());

        let expand = |value: f64| CURRENT_SCALE * value.sinh();
        let swept = (0..drain.len())
            .map(|i| Currents {
                drain: expand(drain[i]),
                gate: expand(gate[i]),
                bulk: expand(bulk[i]),
            })
            .collect();
        Ok(DeviceTable {
            conductance_top: conductance_top(&first.grid, temperature)?,
            header,
            grid: first.grid.clone(),
            swept,
            drain,
            gate,
            bulk,
            conductance,
        })
    }

    /// The first field other than the temperature and the deck in which two tables differ,
    /// with both values.
    fn blend_mismatch(&self, other: &DeviceTable) -> Option<(String, String, String)> {
        let (ours, theirs) = (&self.header, &other.header);
        let fields = [
            (
                "polarity",
                ours.request.polarity.name().to_string(),
                theirs.request.polarity.name().to_string(),
            ),
            (
                "flavour",
                ours.request.flavour.name().to_string(),
                theirs.request.flavour.name().to_string(),
            ),
            (
                "process",
                ours.request.process.name().to_string(),
                theirs.request.process.name().to_string(),
            ),
            (
                "card",
                ours.request.card.display().to_string(),
                theirs.request.card.display().to_string(),
            ),
            (
                "card_sha256",
                ours.request.card_sha256.clone(),
                theirs.request.card_sha256.clone(),
            ),
            (
                "osdi_sha256",
                ours.request.osdi_sha256.clone(),
                theirs.request.osdi_sha256.clone(),
            ),
            ("model", ours.model.clone(), theirs.model.clone()),
            ("ngspice", ours.ngspice.clone(), theirs.ngspice.clone()),
        ];
        if let Some((field, a, b)) = fields.into_iter().find(|(_, a, b)| a != b) {
            return Some((field.to_string(), a, b));
        }
        for (name, a, b) in [
            ("vgs", &self.grid.vgs, &other.grid.vgs),
            ("vds", &self.grid.vds, &other.grid.vds),
            ("vbs", &self.grid.vbs, &other.grid.vbs),
        ] {
            if a.len() != b.len() {
                return Some((
                    format!("grid's {name} axis"),
                    format!("{} points", a.len()),
                    format!("{} points", b.len()),
                ));
            }
            if let Some(k) = (0..a.len()).find(|&k| a[k] != b[k]) {
                return Some((
                    format!("grid's {name} point {k}"),
                    format!("{} V", a[k]),
                    format!("{} V", b[k]),
                ));
            }
        }
        None
    }
}

// INTERPOLATION
/// A value with its derivatives with respect to (vgs, vds, vbs).
#[derive(Clone, Copy, Debug)]
struct Graded {
    value: f64,
    slope: [f64; 3],
}

impl Graded {
    /// From the compressed form asinh(x / scale) back to x.
    fn expand(self, scale: f64) -> Graded {
        let factor = scale * self.value.cosh();
        Graded {
            value: scale * self.value.sinh(),
            slope: self.slope.map(|s| factor * s),
        }
    }
}

impl Add for Graded {
    type Output = Graded;

    fn add(self, other: Graded) -> Graded {
        Graded {
            value: self.value + other.value,
            slope: std::array::from_fn(|k| self.slope[k] + other.slope[k]),
        }
    }
}

impl Mul<f64> for Graded {
    type Output = Graded;

    fn mul(self, factor: f64) -> Graded {
        Graded {
            value: self.value * factor,
            slope: self.slope.map(|s| s * factor),
        }
    }
}

/// Where a value lies on an axis: the interval, the fraction into it and the fraction's
/// derivative, which is zero where the value is clamped to an end.
#[derive(Clone, Copy, Debug)]
struct Position {
    lower: usize,
    fraction: f64,
    per_volt: f64, // 1/V
}

/// Position of a value on an increasing axis, clamped to the ends. A value that is not a number
/// stays one, so that it reaches the currents.
fn locate(axis: &[f64], value: f64) -> Position {
    let last = axis.len() - 1;
    if value.is_nan() {
        return Position {
            lower: 0,
            fraction: f64::NAN,
            per_volt: f64::NAN,
        };
    }
    if value < axis[0] {
        return Position {
            lower: 0,
            fraction: 0.0,
            per_volt: 0.0,
        };
    }
    if value >= axis[last] {
        let width = axis[last] - axis[last - 1];
        return Position {
            lower: last - 1,
            fraction: 1.0,
            per_volt: if value == axis[last] {
                1.0 / width
            } else {
                0.0
            },
        };
    }
    let lower = axis.partition_point(|&point| point <= value) - 1;
    let width = axis[lower + 1] - axis[lower];
    Position {
        lower,
        fraction: (value - axis[lower]) / width,
        per_volt: 1.0 / width,
    }
}

/// Multilinear interpolation in an array laid out as Grid::index, of (vgs, vds) axis lengths
/// `shape`, with its derivatives.
fn trilinear(
    values: &[f64],
    (gate_count, drain_count): (usize, usize),
    gate: Position,
    drain: Position,
    bulk: Position,
) -> Graded {
    // weight and its derivative by the fraction, for the lower and upper point of an interval
    let ends = |position: Position| {
        [
            (position.lower, 1.0 - position.fraction, -1.0),
            (position.lower + 1, position.fraction, 1.0),
        ]
    };
    let mut value = 0.0;
    let mut slope = [0.0; 3];
    for (bulk_index, bulk_weight, bulk_sign) in ends(bulk) {
        for (drain_index, drain_weight, drain_sign) in ends(drain) {
            let row = (bulk_index * drain_count + drain_index) * gate_count;
            for (gate_index, gate_weight, gate_sign) in ends(gate) {
                let corner = values[row + gate_index];
                value += gate_weight * drain_weight * bulk_weight * corner;
                slope[0] += gate_sign * drain_weight * bulk_weight * corner;
                slope[1] += gate_weight * drain_sign * bulk_weight * corner;
                slope[2] += gate_weight * drain_weight * bulk_sign * corner;
            }
        }
    }
    Graded {
        value,
        slope: [
            slope[0] * gate.per_volt,
            slope[1] * drain.per_volt,
            slope[2] * bulk.per_volt,
        ],
    }
}

// TABLE FILE
impl TableHeader {
    /// The first field of the header that differs from the request.
    pub fn compare(&self, request: &TableRequest) -> std::result::Result<(), HeaderMismatch> {
        type Text = fn(&TableRequest) -> String;
        let fields: [(&str, Text); 8] = [
            ("polarity", |request| request.polarity.name().to_string()),
            ("flavour", |request| request.flavour.name().to_string()),
            ("process", |request| request.process.name().to_string()),
            // finite, and printed exactly, so the text compares as the value
            ("temperature", |request| {
                format!("{} C", request.temperature)
            }),
            ("card", |request| request.card.display().to_string()),
            ("card_sha256", |request| request.card_sha256.clone()),
            ("osdi_sha256", |request| request.osdi_sha256.clone()),
            ("deck_sha256", |request| request.deck_sha256.clone()),
        ];
        let model = (
            "model",
            self.model.clone(),
            request.flavour.model(request.polarity),
        );
        let texts = fields
            .into_iter()
            .map(|(field, text)| (field, text(&self.request), text(request)));
        match texts
            .chain([model])
            .find(|(_, table, request)| table != request)
        {
            Some((field, table, request)) => Err(HeaderMismatch {
                field,
                table,
                request,
            }),
            None => Ok(()),
        }
    }
}

struct Lines<'a> {
    lines: std::str::Lines<'a>,
    number: usize,
}

impl<'a> Lines<'a> {
    fn next(&mut self, expected: &str) -> Result<&'a str> {
        match self.lines.next() {
            Some(line) => {
                self.number += 1;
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

/// The table from the body behind the checksum line.
fn parse(body: &str) -> Result<DeviceTable> {
    // Counted from the checksum line, so that a message names the line of the file
    let mut lines = Lines {
        lines: body.lines(),
        number: 1,
    };
    let first = lines.next("the format line")?;
    if first != FORMAT_LINE {
        bail!(
            "line {}: expected '{FORMAT_LINE}', found '{first}'",
            lines.number
        );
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
    let osdi_sha256 = lines.field("osdi_sha256")?.to_string();
    let deck_sha256 = lines.field("deck_sha256")?.to_string();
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
    if let Some(line) = lines.lines.next() {
        bail!(
            "line {}: text after the end line: '{line}'",
            lines.number + 1
        );
    }

    let header = TableHeader {
        request: TableRequest {
            polarity,
            flavour,
            process,
            temperature,
            card,
            card_sha256,
            osdi_sha256,
            deck_sha256,
        },
        model,
        ngspice,
    };
    DeviceTable::from_currents(header, grid, swept)
        .with_context(|| format!("the table after line {}", lines.number))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checksum::sha256;

    fn header(polarity: Polarity) -> TableHeader {
        TableHeader {
            request: TableRequest {
                polarity,
                flavour: Flavour::R,
                process: Process::TT,
                temperature: 25.0,
                card: PathBuf::from("/kit/models/7nm_TT.pm"),
                card_sha256: "ab".repeat(32),
                osdi_sha256: "cd".repeat(32),
                deck_sha256: "ef".repeat(32),
            },
            model: Flavour::R.model(polarity),
            ngspice: "ngspice-45".into(),
        }
    }

    /// Uneven steps; 4 kT/q at 25 C is 0.1028 V, so the conductance region ends at 0.1 V and
    /// the blend at 0.2 V.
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
        let table = shaped_table(25.0, |stored, _| stored);
        assert_eq!(table.conductance_limit(), 0.1);
        table
    }

    /// A table at a temperature whose stored quantities are the multilinear functions above,
    /// each passed through `shape` with the temperature.
    fn shaped_table(temperature: f64, shape: fn(f64, f64) -> f64) -> DeviceTable {
        let grid = test_grid();
        let top = conductance_top(&grid, temperature).unwrap();
        let mut drain = vec![0.0; grid.points()];
        let mut gate = drain.clone();
        let mut bulk = drain.clone();
        let mut conductance = drain.clone();
        for (b, &vbs) in grid.vbs.iter().enumerate() {
            for (d, &vds) in grid.vds.iter().enumerate() {
                for (g, &vgs) in grid.vgs.iter().enumerate() {
                    let i = grid.index(g, d, b);
                    drain[i] = shape(stored_drain(vgs, vds, vbs), temperature);
                    gate[i] = shape(stored_gate(vgs, vds, vbs), temperature);
                    bulk[i] = shape(stored_bulk(vgs, vds, vbs), temperature);
                    conductance[i] = shape(stored_conductance(vgs, vds, vbs), temperature);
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
        let mut header = header(Polarity::N);
        header.request.temperature = temperature;
        DeviceTable {
            header,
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
        expected_shaped(vgs, vds, vbs, 25.0, |stored, _| stored)
    }

    /// What the look-up must return at a bias with vds >= 0 for a table at a temperature whose
    /// stored quantities are the multilinear functions passed through `shape`.
    fn expected_shaped(
        vgs: f64,
        vds: f64,
        vbs: f64,
        temperature: f64,
        shape: fn(f64, f64) -> f64,
    ) -> Currents {
        let grid = test_grid();
        let top = conductance_top(&grid, temperature).unwrap();
        let (limit, blend_end) = (grid.vds[top], grid.vds[top + 1]);
        let stored = |function: fn(f64, f64, f64) -> f64, vds: f64| {
            shape(function(vgs, vds, vbs), temperature)
        };
        let expand = |c: f64| CURRENT_SCALE * c.sinh();
        let linear = -0.5 * (expand(stored(stored_gate, 0.0)) + expand(stored(stored_bulk, 0.0)))
            + vds * CONDUCTANCE_SCALE * stored(stored_conductance, vds).sinh();
        let compressed = expand(stored(stored_drain, vds));
        let drain = if vds <= limit {
            linear
        } else if vds < blend_end {
            let weight = (vds - limit) / (blend_end - limit);
            (1.0 - weight) * linear + weight * compressed
        } else {
            compressed
        };
        Currents {
            drain,
            gate: expand(stored(stored_gate, vds)),
            bulk: expand(stored(stored_bulk, vds)),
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
            (-0.1, 0.27, -0.05),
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
    fn multilinear_data_in_the_blend() {
        let table = multilinear_table();
        assert_eq!((table.conductance_limit(), table.blend_limit()), (0.1, 0.2));
        for (vgs, vds, vbs) in [
            (0.05, 0.1001, -0.15),
            (-0.11, 0.15, 0.02),
            (0.21, 0.1999, -0.29),
        ] {
            assert_close(
                table.lookup(vgs, vds, vbs),
                expected_forward(vgs, vds, vbs),
                "blend",
            );
        }
    }

    #[test]
    fn negative_vds_exchanges_source_and_drain() {
        let table = multilinear_table();
        for (vgs, vds, vbs) in [
            (-0.1, -0.25, -0.28),
            (0.02, -0.045, -0.2),
            (0.05, -0.15, -0.2),
        ] {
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
                        gate: -1.5 * at_zero(vgs),
                        bulk: -0.5 * at_zero(vgs),
                    });
                }
            }
        }
        let table = DeviceTable::from_currents(header(Polarity::N), grid, swept).unwrap();
        // stored at every vds point, above the region too, for a blend at a higher temperature
        let last = table.grid.vds.len() - 1;
        let stored_last = table.conductance[table.grid.index(2, last, 1)];
        assert!((stored_last - stored(0.1, 0.4)).abs() < 1e-9 * stored(0.1, 0.4).abs());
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
        // no point above the region for the blend
        let ends_in_region = Grid {
            vgs: vec![0.0, 0.1],
            vds: vec![0.0, 0.05, 0.1],
            vbs: vec![-0.1, 0.0],
        };
        let message = conductance_top(&ends_in_region, 25.0)
            .unwrap_err()
            .to_string();
        assert!(message.contains("no point above"), "{message}");
    }

    #[test]
    fn asymmetric_drain_current_at_zero_vds_is_refused() {
        // the largest current at vds = 0 is the gate's 1e-12 A, so the bound is 1e-18 + 1e-21 A
        let grid = test_grid();
        let table_with = |offset: f64| {
            let mut swept = Vec::new();
            for _ in &grid.vbs {
                for &vds in &grid.vds {
                    for _ in &grid.vgs {
                        swept.push(Currents {
                            drain: 0.6e-12 + 1e-12 * vds + if vds == 0.0 { offset } else { 0.0 },
                            gate: -1e-12,
                            bulk: -0.2e-12,
                        });
                    }
                }
            }
            DeviceTable::from_currents(header(Polarity::N), grid.clone(), swept)
        };
        assert!(table_with(0.0).is_ok());
        assert!(table_with(0.99e-18).is_ok());
        assert!(table_with(-0.99e-18).is_ok());
        for offset in [1.02e-18, -1.02e-18] {
            let message = table_with(offset).unwrap_err().to_string();
            assert!(message.contains("not symmetric"), "{message}");
        }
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
        assert!(table.lookup(f64::NAN, 0.1, 0.0).drain.is_nan());
    }

    // TEMPERATURE BLEND
    /// Quadratic in 1/T, times and plus, so that three tables hold it exactly and a straight line
    /// through two does not. The factor and the term stay positive, so no stored value crosses
    /// zero.
    fn in_temperature(stored: f64, temperature: f64) -> f64 {
        let u = 1000.0 / (temperature + 273.15) - 3.3;
        stored * (1.0 + 0.3 * u - 0.5 * u * u) + 0.5 - 0.4 * u + 0.6 * u * u
    }

    fn temperature_tables(temperatures: [f64; 3]) -> [DeviceTable; 3] {
        temperatures.map(|temperature| shaped_table(temperature, in_temperature))
    }

    /// The blend of the three nearest tables of `in_temperature`.
    fn blended(temperature: f64) -> DeviceTable {
        let [a, b, c] = temperature_tables(blend_temperatures(temperature).unwrap());
        DeviceTable::blend([&a, &b, &c], temperature).unwrap()
    }

    /// What the look-up of `blended` must return at a bias of either sign of vds.
    fn expected_blend(vgs: f64, vds: f64, vbs: f64, temperature: f64) -> Currents {
        if vds >= 0.0 {
            return expected_shaped(vgs, vds, vbs, temperature, in_temperature);
        }
        let exchanged = expected_shaped(vgs - vds, -vds, vbs - vds, temperature, in_temperature);
        Currents {
            drain: -(exchanged.drain + exchanged.gate + exchanged.bulk),
            gate: exchanged.gate,
            bulk: exchanged.bulk,
        }
    }

    fn assert_blend(temperature: f64, biases: &[(f64, f64, f64)], what: &str) {
        let table = blended(temperature);
        for &(vgs, vds, vbs) in biases {
            assert_close(
                table.lookup(vgs, vds, vbs),
                expected_blend(vgs, vds, vbs, temperature),
                &format!("{what} at {temperature} C, ({vgs}, {vds}, {vbs}) V"),
            );
        }
    }

    #[test]
    fn blend_off_the_grid_in_temperature_and_every_voltage() {
        // 4 kT/q is 0.094 V at 0 C and 0.101 V at 20 C, so the region ends at 0.06 and 0.1 V
        assert_eq!(blended(0.0).conductance_limit(), 0.06);
        assert_eq!(blended(20.0).conductance_limit(), 0.1);
        for temperature in [0.0, 20.0, 40.0, 70.0, -25.0] {
            assert_blend(
                temperature,
                &[
                    (0.0123, 0.1567, -0.2345),
                    (-0.137, 0.35, 0.011),
                    (0.2, 0.27, -0.05),
                ],
                "compressed form",
            );
        }
    }

    #[test]
    fn blend_in_the_conductance_region_and_the_interval_above() {
        let region = [
            (0.05, 0.02, -0.15),
            (-0.11, 0.004, 0.02),
            (0.21, 0.045, -0.29),
        ];
        let above_low_limit = [(0.05, 0.07, -0.15), (-0.11, 0.0999, 0.02)];
        let above_high_limit = [
            (0.05, 0.1001, -0.15),
            (-0.11, 0.15, 0.02),
            (0.21, 0.1999, -0.29),
        ];
        for temperature in [0.0, -25.0] {
            assert_blend(temperature, &region, "conductance region");
            assert_blend(temperature, &above_low_limit, "interval above the region");
        }
        // The -10 C table's own region ends at 0.06 V, so the blend at 20 C reads its conductance
        // up to 0.2 V, beyond what the table itself uses
        let sources = blend_temperatures(20.0).unwrap();
        assert_eq!(sources, [-10.0, 25.0, 55.0]);
        assert_eq!(
            shaped_table(-10.0, in_temperature).conductance_limit(),
            0.06
        );
        for temperature in [20.0, 40.0, 70.0] {
            assert_blend(temperature, &region, "conductance region");
            assert_blend(temperature, &above_low_limit, "conductance region");
            assert_blend(temperature, &above_high_limit, "interval above the region");
        }
    }

    #[test]
    fn blend_in_the_last_interval() {
        assert_eq!(blend_temperatures(110.0).unwrap(), [55.0, 90.0, 125.0]);
        for temperature in [110.0, 124.9] {
            assert_blend(
                temperature,
                &[(0.27, 0.33, 0.01), (0.3, 0.4, 0.05), (0.29, 0.05, 0.03)],
                "last interval",
            );
        }
        assert_eq!(blend_temperatures(-39.9).unwrap(), [-40.0, -10.0, 25.0]);
        assert_blend(
            -39.9,
            &[(-0.19, 0.01, -0.29), (0.27, 0.33, 0.01)],
            "first interval",
        );
    }

    #[test]
    fn blend_at_negative_vds() {
        for temperature in [40.0, 0.0, 110.0] {
            assert_blend(
                temperature,
                &[
                    (-0.1, -0.25, -0.28),
                    (0.02, -0.045, -0.2),
                    (0.05, -0.15, -0.2),
                ],
                "exchanged",
            );
        }
    }

    #[test]
    fn blend_derivatives_match_central_differences() {
        let table = blended(40.0);
        for bias in [
            [0.0123, 0.1567, -0.2345],
            [0.05, 0.02, -0.15],
            [-0.1, -0.25, -0.28],
        ] {
            assert_gradients(&table, bias, "blend at 40 C");
        }
    }

    #[test]
    fn blend_keeps_the_swept_currents_in_step() {
        let table = blended(40.0);
        assert_eq!(table.header.request.temperature, 40.0);
        let point = table.swept(2, 5, 1);
        let (vgs, vds, vbs) = (table.grid.vgs[2], table.grid.vds[5], table.grid.vbs[1]);
        let expected = CURRENT_SCALE * in_temperature(stored_drain(vgs, vds, vbs), 40.0).sinh();
        assert!(((point.drain - expected) / expected).abs() < 1e-9);
        let expected = CURRENT_SCALE * in_temperature(stored_bulk(vgs, vds, vbs), 40.0).sinh();
        assert!(((point.bulk - expected) / expected).abs() < 1e-9);
    }

    #[test]
    fn straight_line_through_two_tables_is_not_enough() {
        // At 40 C, between the 25 and 55 C tables, in the compressed form
        let (vgs, vds, vbs) = (0.0123, 0.35, -0.2345);
        let stored = stored_drain(vgs, vds, vbs);
        let inverse = |temperature: f64| 1.0 / (temperature + 273.15);
        let share = (inverse(40.0) - inverse(25.0)) / (inverse(55.0) - inverse(25.0));
        let line =
            (1.0 - share) * in_temperature(stored, 25.0) + share * in_temperature(stored, 55.0);
        let line = CURRENT_SCALE * line.sinh();
        let expected = expected_blend(vgs, vds, vbs, 40.0).drain;
        assert!(((line - expected) / expected).abs() > 1e-2);
        assert_close(
            blended(40.0).lookup(vgs, vds, vbs),
            expected_blend(vgs, vds, vbs, 40.0),
            "three tables",
        );
    }

    #[test]
    fn blend_at_a_table_temperature_is_that_table() {
        let [a, b, c] = temperature_tables([25.0, 55.0, 90.0]);
        for (temperature, table) in [(25.0, &a), (55.0, &b), (90.0, &c)] {
            let blend = DeviceTable::blend([&c, &a, &b], temperature).unwrap();
            assert_eq!(blend.header, table.header);
            assert_eq!(blend.swept, table.swept);
            assert_eq!(blend.conductance_top, table.conductance_top);
            for (vgs, vds, vbs) in [
                (0.0123, 0.1567, -0.2345),
                (0.05, 0.02, -0.15),
                (-0.1, -0.25, -0.28),
            ] {
                assert_eq!(blend.lookup(vgs, vds, vbs), table.lookup(vgs, vds, vbs));
            }
        }
    }

    #[test]
    fn blend_does_not_depend_on_the_order_of_the_tables() {
        let [a, b, c] = temperature_tables([25.0, 55.0, 90.0]);
        let one = DeviceTable::blend([&a, &b, &c], 40.0).unwrap();
        let other = DeviceTable::blend([&c, &a, &b], 40.0).unwrap();
        let (found, expected) = (
            one.lookup(0.0123, 0.1567, -0.2345),
            other.lookup(0.0123, 0.1567, -0.2345),
        );
        assert_close(found, expected, "order");
        assert_eq!(one.header, other.header.clone());
    }

    fn blend_refusal(tables: [&DeviceTable; 3], temperature: f64) -> String {
        format!("{:#}", DeviceTable::blend(tables, temperature).unwrap_err())
    }

    #[test]
    fn mismatched_tables_are_not_blended() {
        let [a, b, c] = temperature_tables([25.0, 55.0, 90.0]);
        let changed = |change: fn(&mut DeviceTable)| {
            let mut table = c.clone();
            change(&mut table);
            table
        };
        // the odd table, the field, its value in the other tables and in the odd one
        let cases: [(DeviceTable, &str, &str, &str); 10] = [
            (
                changed(|t| t.grid.vbs[0] = -0.31),
                "grid's vbs point 0",
                "-0.3 V",
                "-0.31 V",
            ),
            (
                changed(|t| t.grid.vds[3] = 0.065),
                "grid's vds point 3",
                "0.06 V",
                "0.065 V",
            ),
            (
                changed(|t| t.grid.vgs.push(0.35)),
                "grid's vgs axis",
                "4 points",
                "5 points",
            ),
            (
                changed(|t| t.header.request.polarity = Polarity::P),
                "polarity",
                "nmos",
                "pmos",
            ),
            (
                changed(|t| t.header.request.flavour = Flavour::L),
                "flavour",
                "R",
                "L",
            ),
            (
                changed(|t| t.header.request.process = Process::FF),
                "process",
                "TT",
                "FF",
            ),
            (
                changed(|t| t.header.request.card = PathBuf::from("/kit/models/7nm_FF.pm")),
                "card",
                "/kit/models/7nm_TT.pm",
                "/kit/models/7nm_FF.pm",
            ),
            (
                changed(|t| t.header.request.osdi_sha256 = "00".repeat(32)),
                "osdi_sha256",
                &"cd".repeat(32),
                &"00".repeat(32),
            ),
            (
                changed(|t| t.header.model = "nmos_lvt".into()),
                "model",
                "nmos_rvt",
                "nmos_lvt",
            ),
            (
                changed(|t| t.header.ngspice = "ngspice-44".into()),
                "ngspice",
                "ngspice-45",
                "ngspice-44",
            ),
        ];
        for (odd, field, usual, unusual) in &cases {
            for (tables, first, second, temperatures) in [
                ([&a, &b, odd], usual, unusual, "at 25 and 90 degC"),
                ([odd, &a, &b], unusual, usual, "at 90 and 25 degC"),
            ] {
                let message = blend_refusal(tables, 40.0);
                let expected = format!(
                    "cannot blend the tables {temperatures}: the {field} differs ({first} against {second})"
                );
                assert_eq!(message, expected);
            }
        }
        // the deck is made for each temperature, so it may differ
        let other_deck = changed(|t| t.header.request.deck_sha256 = "00".repeat(32));
        assert!(DeviceTable::blend([&a, &b, &other_deck], 40.0).is_ok());
    }

    #[test]
    fn blend_needs_three_temperatures_around_its_own() {
        let [a, b, c] = temperature_tables([25.0, 55.0, 90.0]);
        let message = blend_refusal([&a, &b, &b.clone()], 40.0);
        assert!(message.contains("two are at 55 degC"), "{message}");
        let message = blend_refusal([&a, &b, &a.clone()], 40.0);
        assert!(message.contains("two are at 25 degC"), "{message}");
        for temperature in [90.001, 24.999, f64::NAN] {
            let message = blend_refusal([&a, &b, &c], temperature);
            assert!(
                message.contains(&format!("at 25 to 90 degC to {temperature} degC"))
                    && message.contains("does not extrapolate"),
                "{message}"
            );
        }
        assert!(DeviceTable::blend([&a, &b, &c], 89.999).is_ok());
        assert!(DeviceTable::blend([&a, &b, &c], 25.001).is_ok());
    }

    #[test]
    fn blend_temperatures_outside_the_tables_are_refused() {
        for temperature in [125.001, -40.001, 150.0, f64::NAN, f64::INFINITY] {
            let message = format!("{:#}", blend_temperatures(temperature).unwrap_err());
            assert!(
                message.contains(&format!(
                    "{temperature} degC lies outside the table temperatures"
                )) && message.contains("-40, -10, 25, 55, 90 and 125 degC")
                    && message.contains("does not extrapolate"),
                "{message}"
            );
        }
        assert_eq!(blend_temperatures(125.0).unwrap(), [55.0, 90.0, 125.0]);
        assert_eq!(blend_temperatures(-40.0).unwrap(), [-40.0, -10.0, 25.0]);
    }

    #[test]
    fn three_nearest_in_inverse_temperature() {
        // the distances in 1/T are worked in three_nearest_each_side_of_a_midpoint
        for (temperature, expected) in [
            (40.0, [25.0, 55.0, 90.0]),
            (70.0, [55.0, 90.0, 125.0]),
            (0.0, [-10.0, 25.0, 55.0]),
            (100.0, [55.0, 90.0, 125.0]),
            (-25.0, [-40.0, -10.0, 25.0]),
        ] {
            assert_eq!(
                blend_temperatures(temperature).unwrap(),
                expected,
                "{temperature} C"
            );
        }
    }

    /// The temperature equally far in 1/T from two table temperatures.
    fn midpoint(low: f64, high: f64) -> f64 {
        2.0 / (inverse_kelvin(low) + inverse_kelvin(high)) - 273.15
    }

    #[test]
    fn three_nearest_each_side_of_a_midpoint() {
        // Between two neighbours the third table is the nearer of the next one down and the
        // next one up. The midpoints lie at -0.54, 32.02 and 67.82 C.
        for (low, high, within) in [
            (-40.0, 55.0, [-10.0, 25.0]),
            (-10.0, 90.0, [25.0, 55.0]),
            (25.0, 125.0, [55.0, 90.0]),
        ] {
            let middle = midpoint(low, high);
            assert!(within[0] < middle && middle < within[1], "{middle}");
            assert_eq!(
                blend_temperatures(middle - 1e-6).unwrap(),
                [low, within[0], within[1]],
                "just below {middle} C"
            );
            assert_eq!(
                blend_temperatures(middle + 1e-6).unwrap(),
                [within[0], within[1], high],
                "just above {middle} C"
            );
        }
        assert!((midpoint(-10.0, 90.0) - 32.0166).abs() < 1e-4);
    }

    #[test]
    fn exact_tie_goes_to_the_lower_temperature() {
        // A temperature a few units in the last place from the midpoint where both distances
        // in 1/T round to the same number
        for (low, high, within) in [(-10.0, 90.0, [25.0, 55.0]), (25.0, 125.0, [55.0, 90.0])] {
            let middle: f64 = midpoint(low, high);
            let tie = (-20i64..=20)
                .map(|step| f64::from_bits((middle.to_bits() as i64 + step) as u64))
                .find(|&t| {
                    (inverse_kelvin(low) - inverse_kelvin(t)).abs()
                        == (inverse_kelvin(high) - inverse_kelvin(t)).abs()
                })
                .expect("a tie near the midpoint");
            assert_eq!(
                blend_temperatures(tie).unwrap(),
                [low, within[0], within[1]],
                "{tie} C"
            );
        }
    }

    // DERIVATIVES
    /// Central difference of the look-up along one axis.
    fn central_difference(table: &DeviceTable, bias: [f64; 3], axis: usize) -> Currents {
        const STEP: f64 = 1e-6; // V
        let mut up = bias;
        let mut down = bias;
        up[axis] += STEP;
        down[axis] -= STEP;
        let high = table.lookup(up[0], up[1], up[2]);
        let low = table.lookup(down[0], down[1], down[2]);
        Currents {
            drain: (high.drain - low.drain) / (2.0 * STEP),
            gate: (high.gate - low.gate) / (2.0 * STEP),
            bulk: (high.bulk - low.bulk) / (2.0 * STEP),
        }
    }

    /// Every exact derivative against a central difference, within 1e-7 of the largest
    /// derivative of the same current.
    fn assert_gradients(table: &DeviceTable, bias: [f64; 3], what: &str) {
        let (_, exact) = table.lookup_with_gradients(bias[0], bias[1], bias[2]);
        let differences: Vec<Currents> = (0..3)
            .map(|axis| central_difference(table, bias, axis))
            .collect();
        for (name, exact, numeric) in [
            (
                "drain",
                exact.drain,
                differences.iter().map(|c| c.drain).collect::<Vec<_>>(),
            ),
            (
                "gate",
                exact.gate,
                differences.iter().map(|c| c.gate).collect(),
            ),
            (
                "bulk",
                exact.bulk,
                differences.iter().map(|c| c.bulk).collect(),
            ),
        ] {
            let largest = exact.iter().fold(0.0f64, |m, v| m.max(v.abs()));
            assert!(largest > 0.0, "{what}: {name} has no slope");
            for axis in 0..3 {
                assert!(
                    (exact[axis] - numeric[axis]).abs() <= 1e-7 * largest,
                    "{what} at {bias:?}: d{name}/d{} exact {:e} against {:e}",
                    ["vgs", "vds", "vbs"][axis],
                    exact[axis],
                    numeric[axis]
                );
            }
        }
    }

    #[test]
    fn derivatives_match_central_differences_off_the_grid() {
        let table = multilinear_table();
        for (bias, what) in [
            ([0.0123, 0.1567, -0.2345], "blend"),
            ([-0.137, 0.35, 0.011], "last vds and vbs interval"),
            ([0.2, 0.25, 0.02], "last vgs interval"),
            ([0.05, 0.02, -0.15], "conductance region"),
            ([-0.11, 0.004, 0.02], "first vds interval"),
            ([-0.1, -0.25, -0.28], "exchanged"),
            ([0.02, -0.045, -0.2], "exchanged, conductance region"),
            ([0.05, -0.15, -0.2], "exchanged, blend"),
        ] {
            assert_gradients(&table, bias, what);
        }
    }

    #[test]
    fn derivatives_of_a_device_like_table_match_central_differences() {
        for polarity in [Polarity::N, Polarity::P] {
            let table = device_like(polarity);
            for bias in [
                [0.0123, 0.1567, -0.2345],
                [0.23, 0.0031, -0.17],
                [-0.137, 0.35, 0.011],
                [0.13, -0.052, -0.21],
            ] {
                assert_gradients(&table, bias, polarity.name());
            }
        }
    }

    #[test]
    fn derivatives_are_zero_along_a_clamped_axis() {
        let table = multilinear_table();
        let (_, inside) = table.lookup_with_gradients(0.3, 0.25, 0.0);
        assert!(inside.drain[0] != 0.0);
        let (_, beyond) = table.lookup_with_gradients(0.35, 0.25, 0.0);
        assert_eq!(
            (beyond.drain[0], beyond.gate[0], beyond.bulk[0]),
            (0.0, 0.0, 0.0)
        );
        assert!(beyond.drain[1] != 0.0 && beyond.drain[2] != 0.0);
    }

    #[test]
    fn terminal_conductances_match_central_differences() {
        const STEP: f64 = 1e-6;
        for polarity in [Polarity::N, Polarity::P] {
            let table = device_like(polarity);
            let sign = polarity.sign();
            // drain, gate, source, bulk in the device's own sense, then in node voltages
            for own in [
                [0.1567, 0.0123, 0.0, -0.2345],
                [0.0031, 0.23, 0.0, -0.17],
                [0.0, 0.13, 0.052, -0.16],
            ] {
                let nodes = own.map(|v| 0.35 + sign * v);
                let exact = table.terminal_currents(2.0, nodes[0], nodes[1], nodes[2], nodes[3]);
                for column in 0..4 {
                    let mut up = nodes;
                    let mut down = nodes;
                    up[column] += STEP;
                    down[column] -= STEP;
                    let high = table
                        .terminal_currents(2.0, up[0], up[1], up[2], up[3])
                        .currents;
                    let low = table
                        .terminal_currents(2.0, down[0], down[1], down[2], down[3])
                        .currents;
                    for row in 0..4 {
                        let largest = exact.conductances[row]
                            .iter()
                            .fold(0.0f64, |m, v| m.max(v.abs()));
                        let numeric = (high[row] - low[row]) / (2.0 * STEP);
                        assert!(
                            (exact.conductances[row][column] - numeric).abs() <= 1e-7 * largest,
                            "{} {own:?}: row {row} column {column}: {:e} against {numeric:e}",
                            polarity.name(),
                            exact.conductances[row][column]
                        );
                    }
                }
            }
        }
    }

    // CONTINUITY
    /// Largest difference of the three currents across a vds edge, from just below to just
    /// above it, over the largest current there.
    fn jump(table: &DeviceTable, vgs: f64, edge: f64, vbs: f64) -> f64 {
        const REACH: f64 = 1e-15; // V
        let below = table.lookup(vgs, edge - REACH, vbs);
        let above = table.lookup(vgs, edge + REACH, vbs);
        let largest = [below.drain, below.gate, below.bulk]
            .iter()
            .fold(0.0f64, |m, v| m.max(v.abs()));
        [
            below.drain - above.drain,
            below.gate - above.gate,
            below.bulk - above.bulk,
        ]
        .iter()
        .fold(0.0f64, |m, v| m.max(v.abs()))
            / largest
    }

    #[test]
    fn continuous_across_the_edges_of_the_conductance_region() {
        for table in [multilinear_table(), device_like(Polarity::N)] {
            for (vgs, vbs) in [(0.0123, -0.2345), (0.23, -0.17), (-0.137, 0.011)] {
                for edge in [table.conductance_limit(), table.blend_limit()] {
                    let jump = jump(&table, vgs, edge, vbs);
                    assert!(
                        jump < 1e-9,
                        "vgs {vgs} vbs {vbs}: {jump:e} at vds = {edge} V"
                    );
                }
            }
        }
    }

    #[test]
    fn continuous_across_zero_vds() {
        for table in [multilinear_table(), device_like(Polarity::N)] {
            for (vgs, vbs) in [(0.0123, -0.2345), (0.23, -0.17), (-0.137, 0.011)] {
                let jump = jump(&table, vgs, 0.0, vbs);
                assert!(jump < 1e-9, "vgs {vgs} vbs {vbs}: {jump:e} at vds = 0");
            }
        }
    }

    // TABLE FILE
    /// A smooth table of the shape of a real device, for file and polarity tests. At vds = 0
    /// the drain carries half of the gate current, as a symmetric device does.
    fn device_like(polarity: Polarity) -> DeviceTable {
        let grid = test_grid();
        let mut swept = Vec::new();
        for &vbs in &grid.vbs {
            for &vds in &grid.vds {
                for &vgs in &grid.vgs {
                    let gate = -1e-13 * (1.0 + vgs) * (1.0 - 0.4 * vds);
                    swept.push(Currents {
                        drain: 1e-11
                            * (vgs / 0.1).exp()
                            * (1.0 - (-vds / 0.0257).exp())
                            * (1.0 - 0.1 * vbs)
                            + 3e-13 * vds
                            - 0.5 * gate,
                        gate,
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

    /// The nmos table of `device_like` saved under the name, and the text of its file.
    fn saved(name: &str) -> (DeviceTable, PathBuf, String) {
        let table = device_like(Polarity::N);
        let path = scratch(name);
        table.save(&path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        (table, path, text)
    }

    /// A table text behind a new checksum line, so that an edit reaches the parser.
    fn reseal(text: &str) -> String {
        seal(text.split_once('\n').unwrap().1)
    }

    fn loaded(path: &Path) -> DeviceTable {
        match DeviceTable::read(path).unwrap() {
            Cached::Hit(table) => table,
            Cached::Miss => panic!("{} was a miss", path.display()),
            Cached::Rejected(reason) => panic!("{} was rejected: {reason}", path.display()),
        }
    }

    fn rejection(path: &Path) -> String {
        match DeviceTable::read(path).unwrap() {
            Cached::Rejected(reason) => reason,
            Cached::Hit(_) => panic!("{} was read", path.display()),
            Cached::Miss => panic!("{} was a miss", path.display()),
        }
    }

    #[test]
    fn save_and_load_round_trip() {
        let (table, path, text) = saved("round.table");
        let loaded = loaded(&path);
        assert_eq!(loaded.header, table.header);
        assert_eq!(loaded.grid, table.grid);
        assert_eq!(loaded.swept, table.swept);
        assert_eq!(loaded.conductance, table.conductance);
        assert_eq!(
            loaded.lookup(0.05, 0.02, -0.15),
            table.lookup(0.05, 0.02, -0.15)
        );
        assert!(loaded.header.compare(&table.header.request).is_ok());
        let (first, body) = text.split_once('\n').unwrap();
        assert_eq!(first, format!("sha256 = \"{}\"", sha256(body.as_bytes())));
        assert!(body.starts_with("otis device table 3\n"));
    }

    #[test]
    fn header_mismatch_in_each_field_is_refused() {
        let (table, path, text) = saved("mismatch.table");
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
            (
                "osdi_sha256",
                TableRequest {
                    osdi_sha256: "ab".repeat(32),
                    ..base.clone()
                },
            ),
            (
                "deck_sha256",
                TableRequest {
                    deck_sha256: "ab".repeat(32),
                    ..base.clone()
                },
            ),
        ];
        let header = loaded(&path).header;
        for (field, request) in cases {
            let mismatch = header.compare(&request).unwrap_err();
            assert_eq!(mismatch.field, field);
        }

        let other_model = text.replace("model nmos_rvt", "model nmos_lvt");
        std::fs::write(&path, reseal(&other_model)).unwrap();
        let mismatch = loaded(&path).header.compare(&base).unwrap_err();
        assert_eq!(mismatch.field, "model");
    }

    #[test]
    fn other_format_is_a_miss() {
        let (_, path, text) = saved("older.table");
        let older = text.replace("otis device table 3", "otis device table 2");
        std::fs::write(&path, reseal(&older)).unwrap();
        assert!(matches!(DeviceTable::read(&path).unwrap(), Cached::Miss));

        // The layout before the shared seal: format line first, checksum line last
        let body = text.split_once('\n').unwrap().1;
        let unsealed = format!("otis device table 2\n{body}sha256 {}\n", "0".repeat(64));
        std::fs::write(&path, unsealed).unwrap();
        let reason = rejection(&path);
        assert!(
            reason.contains("no checksum line") && reason.contains("'otis device table 2'"),
            "{reason}"
        );
    }

    #[test]
    fn changed_digits_fail_the_checksum() {
        let (_, path, text) = saved("digits.table");
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        // one digit of one current
        let digit = lines[30]
            .find(|c: char| c.is_ascii_digit() && c != '0')
            .unwrap();
        let changed = if &lines[30][digit..=digit] == "9" {
            "8"
        } else {
            "9"
        };
        lines[30].replace_range(digit..=digit, changed);
        std::fs::write(&path, lines.join("\n") + "\n").unwrap();
        assert_eq!(rejection(&path), "checksum does not match");
    }

    #[test]
    fn scaled_gate_column_fails_the_checksum() {
        let (_, path, text) = saved("scaled.table");
        let mut scaled = String::new();
        let mut in_points = false;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if in_points && words.len() == 3 {
                let gate: f64 = words[1].parse().unwrap();
                scaled.push_str(&format!("{} {:e} {}\n", words[0], 3.0 * gate, words[2]));
            } else {
                scaled.push_str(line);
                scaled.push('\n');
            }
            in_points |= line.starts_with("points");
        }
        assert_ne!(scaled, text);
        std::fs::write(&path, &scaled).unwrap();
        assert_eq!(rejection(&path), "checksum does not match");
    }

    #[test]
    fn truncated_file_is_rejected() {
        let (_, path, text) = saved("truncated.table");
        let kept: Vec<&str> = text.lines().take(40).collect();
        let cut = kept.join("\n") + "\n";
        std::fs::write(&path, &cut).unwrap();
        assert_eq!(rejection(&path), "checksum does not match");

        // sealed after the cut, so the parser finds where the file ends
        std::fs::write(&path, reseal(&cut)).unwrap();
        let reason = rejection(&path);
        assert!(
            reason.contains("ends after line 40 where a line of currents was expected"),
            "{reason}"
        );

        // cut inside the checksum line
        std::fs::write(&path, &text[..40]).unwrap();
        assert!(rejection(&path).starts_with("has no checksum line"));

        std::fs::write(&path, "").unwrap();
        assert_eq!(rejection(&path), "is empty");
    }

    #[test]
    fn garbled_file_fails_with_line() {
        let (_, path, text) = saved("garbled.table");
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[20] = lines[20].replacen('e', "x", 1);
        std::fs::write(&path, reseal(&(lines.join("\n") + "\n"))).unwrap();
        let reason = rejection(&path);
        assert!(reason.contains("line 21:"), "{reason}");

        lines[20] = "1e-12 2e-12".into();
        std::fs::write(&path, reseal(&(lines.join("\n") + "\n"))).unwrap();
        let reason = rejection(&path);
        assert!(
            reason.contains("line 21: expected three currents"),
            "{reason}"
        );

        let header_garbled = text.replace("vds 7 0 0.01", "vds 7 0 0.0l");
        std::fs::write(&path, reseal(&header_garbled)).unwrap();
        let reason = rejection(&path);
        assert!(reason.contains("line 14:"), "{reason}");

        let without_end: Vec<&str> = text.lines().filter(|line| *line != "end").collect();
        std::fs::write(&path, reseal(&(without_end.join("\n") + "\n"))).unwrap();
        let reason = rejection(&path);
        assert!(reason.contains("the end line"), "{reason}");

        let after_end = format!("{text}1e-12 2e-12 3e-12\n");
        std::fs::write(&path, reseal(&after_end)).unwrap();
        let reason = rejection(&path);
        let last = after_end.lines().count();
        assert!(
            reason.contains(&format!("line {last}: text after the end line")),
            "{reason}"
        );
    }

    #[test]
    fn missing_file_is_a_miss_and_unreadable_one_an_error() {
        let path = scratch("missing.table");
        let _ = std::fs::remove_file(&path);
        assert!(matches!(DeviceTable::read(&path).unwrap(), Cached::Miss));

        let folder = scratch("folder.table");
        std::fs::create_dir_all(&folder).unwrap();
        let message = format!("{:#}", DeviceTable::read(&folder).unwrap_err());
        assert!(message.contains("folder.table"), "{message}");
    }

    #[test]
    fn pmos_terminal_currents_have_the_right_signs() {
        let table = device_like(Polarity::P);
        let vdd = 0.35;
        // off pmos pulling on an output at 0 V: leakage flows from the source at VDD into the drain
        let [drain, gate, source, bulk] = table.terminal_currents(2.0, 0.0, vdd, vdd, vdd).currents;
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
        let one = table.terminal_currents(1.0, 0.3, 0.05, 0.02, 0.0).currents;
        let three = table.terminal_currents(3.0, 0.3, 0.05, 0.02, 0.0).currents;
        for (a, b) in one.iter().zip(three) {
            assert!((3.0 * a - b).abs() <= 1e-15 * b.abs());
        }
        assert!(one[0] > 0.0 && one[2] < 0.0);
        assert!(one.iter().sum::<f64>().abs() <= 1e-15 * one[0].abs());

        // source and drain exchanged: the currents of the two terminals exchange
        let forward = table.terminal_currents(1.0, 0.3, 0.05, 0.02, 0.0).currents;
        let reverse = table.terminal_currents(1.0, 0.02, 0.05, 0.3, 0.0).currents;
        assert!(((forward[0] - reverse[2]) / forward[0]).abs() < 1e-12);
        assert!(((forward[2] - reverse[0]) / forward[2]).abs() < 1e-12);
    }
}
