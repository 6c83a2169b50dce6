use crate::check::error::StateError;
use crate::reference::{RESOLUTION, SETTLED};
use crate::states::State;

// at least as near the IQ partner's reference as its own
#[derive(Clone, Debug, PartialEq)]
pub struct Mistaken {
    pub cell: String,
    pub state: State,
    pub partner: State,
    pub written: f64,   // W
    pub reference: f64, // W, own
    pub partner_reference: f64,
}

/// A reference can be off by the settling share of its value (SETTLED) and by the supply-current
/// resolution at the supply (RESOLUTION times vdd), so two partners whose references lie closer
/// than the sum of both cannot be told apart and are not judged.
pub fn pair_resolution(first: f64, second: f64, vdd: f64) -> f64 {
    2.0 * RESOLUTION * vdd + SETTLED * (first.abs() + second.abs())
}

#[derive(Clone, Debug, PartialEq)]
pub struct Closest {
    pub cell: String,
    pub state: State,
    pub ratio: f64,
}

impl Closest {
    fn describe(&self) -> String {
        format!("{:.2}% at {} {}", 100.0 * self.ratio, self.cell, self.state.label())
    }

    pub fn nearer(&self, other: &Option<Closest>) -> bool {
        match other {
            Some(other) => {
                self.ratio > other.ratio
                    || (self.ratio == other.ratio && (&self.cell, &self.state) < (&other.cell, &other.state))
            }
            None => true,
        }
    }
}

// partner pairs of one library
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Identity {
    pub judged: usize,     // partner pairs
    pub not_judged: usize, // partner pairs within the resolution
    pub closest: Option<Closest>,
    pub mistaken: Vec<Mistaken>,
}

/// Each state that has an IQ partner (the state with the same pins and the other IQ), in the
/// order given, against the partner's reference.
pub fn judge(errors: &[StateError], vdd: f64) -> Identity {
    let mut judged = 0;
    let mut not_judged = 0;
    let mut closest: Option<Closest> = None;
    let mut mistaken = Vec::new();
    for low in errors.iter().filter(|e| !e.state.iq) {
        let Some(high) = errors
            .iter()
            .find(|e| e.cell == low.cell && e.state.iq && e.state.inputs == low.state.inputs)
        else {
            continue;
        };
        if (low.reference - high.reference).abs() <= pair_resolution(low.reference, high.reference, vdd) {
            not_judged += 1;
            continue;
        }
        judged += 1;
        for (own, partner) in [(low, high), (high, low)] {
            let candidate = Closest {
                cell: own.cell.clone(),
                state: own.state.clone(),
                ratio: (own.written - own.reference).abs() / (own.written - partner.reference).abs(),
            };
            if candidate.nearer(&closest) {
                closest = Some(candidate);
            }
            if (own.written - own.reference).abs() >= (own.written - partner.reference).abs() {
                mistaken.push(Mistaken {
                    cell: own.cell.clone(),
                    state: own.state.clone(),
                    partner: partner.state.clone(),
                    written: own.written,
                    reference: own.reference,
                    partner_reference: partner.reference,
                });
            }
        }
    }
    Identity {
        judged,
        not_judged,
        closest,
        mistaken,
    }
}

pub fn closest_text(closest: &Option<Closest>) -> String {
    match closest {
        Some(closest) => format!(" (own over partner distance at most {})", closest.describe()),
        None => String::new(),
    }
}
