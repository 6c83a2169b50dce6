use crate::states::State;

#[derive(Clone, Debug, PartialEq)]
pub struct StateError {
    pub cell: String,
    pub state: State,
    pub when: String,
    pub written: f64,   // W
    pub reference: f64, // W
    pub error: f64,     // |written - reference|, W
    pub allowed: f64,   // max(worst_error_pct of the reference, floor_pa at vdd), W
}

impl StateError {
    /// Error as a share of the reference.
    pub fn share(&self) -> f64 {
        self.error / self.reference.abs()
    }

    pub fn passes(&self) -> bool {
        self.error <= self.allowed
    }

    /// Error over its allowance, above 1 when it fails.
    pub fn load(&self) -> f64 {
        self.error / self.allowed
    }
}

/// What a state may be off by, W: worst_error_pct of the reference or floor_pa of supply current
/// at the supply, whichever is larger.
pub fn allowed_error(reference: f64, worst_error_pct: f64, floor_pa: f64, vdd: f64) -> f64 {
    (worst_error_pct / 100.0 * reference.abs()).max(floor_pa * 1e-12 * vdd)
}

/// The state with the largest error against its allowance, the first cell and state on a tie.
pub fn worst_error<'a>(errors: impl IntoIterator<Item = &'a StateError>) -> Option<&'a StateError> {
    errors.into_iter().max_by(|a, b| {
        a.load()
            .total_cmp(&b.load())
            .then_with(|| (&b.cell, &b.state).cmp(&(&a.cell, &a.state)))
    })
}

/// Half a unit in the sixth significant digit of the value, the most that the writer's printing
/// can move it.
pub fn print_precision(value: f64) -> f64 {
    let magnitude = value.abs();
    if magnitude == 0.0 || !magnitude.is_finite() {
        return 0.0;
    }
    let mut exponent = magnitude.log10().floor() as i32;
    if 10f64.powi(exponent + 1) <= magnitude {
        exponent += 1;
    }
    0.5 * 10f64.powi(exponent - 5)
}
