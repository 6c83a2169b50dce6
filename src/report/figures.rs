// Standard library only: `make report-figures` compiles this file and its tests alone.

/// Equiprobable mean.
pub fn average(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

pub fn largest(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

pub fn smallest(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::INFINITY, f64::min)
}

/// Largest state over smallest state.
pub fn max_over_min(values: &[f64]) -> f64 {
    largest(values) / smallest(values)
}

/// Population standard deviation, over every state and not a sample of them.
pub fn standard_deviation(values: &[f64]) -> f64 {
    let mean = average(values);
    let square = values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / values.len() as f64;
    square.sqrt()
}

/// Percent saving of an average against the base's, 100 x (1 - average / base).
pub fn saving(average: f64, base: f64) -> f64 {
    100.0 * (1.0 - average / base)
}

/// Percent of the average as run that goes when gate tunnelling is turned off.
pub fn gate_share(as_run: f64, gate_off: f64) -> f64 {
    100.0 * (1.0 - gate_off / as_run)
}

/// The items from the lowest value to the highest.
pub fn sorted_by<T>(items: &[T], value: impl Fn(&T) -> f64) -> Vec<&T> {
    let mut order: Vec<&T> = items.iter().collect();
    order.sort_by(|a, b| value(a).total_cmp(&value(b)));
    order
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(found: f64, hand: f64) -> bool {
        ((found - hand) / hand).abs() <= 1e-6
    }

    #[test]
    fn hand_calculation() {
        // four made-up states in pW, mean 25, deviations 5, -15, 15 and -5
        let states = [30e-12, 10e-12, 40e-12, 20e-12];
        let hand_average = 25e-12;
        let hand_ratio = 40.0 / 10.0;
        let hand_std = ((25.0 + 225.0 + 225.0 + 25.0) / 4.0_f64).sqrt() * 1e-12;
        let hand_saving = 100.0 * (1.0 - 25.0 / 125.0);
        let hand_share = 100.0 * (1.0 - 24.0 / 25.0);

        let found = [
            ("average", average(&states), hand_average),
            ("max/min", max_over_min(&states), hand_ratio),
            ("std", standard_deviation(&states), hand_std),
            ("saving", saving(average(&states), 125e-12), hand_saving),
            ("gate share", gate_share(average(&states), 24e-12), hand_share),
        ];
        for (figure, value, hand) in found {
            assert!(close(value, hand), "{figure} {value} where the hand calculation gives {hand}");
        }
    }

    #[test]
    fn largest_and_smallest_in_either_order() {
        for values in [[1.0, 3.0], [3.0, 1.0]] {
            assert_eq!((largest(&values), smallest(&values)), (3.0, 1.0), "{values:?}");
            assert_eq!(max_over_min(&values), 3.0, "{values:?}");
        }
    }

    #[test]
    fn sorted_lowest_first_from_either_order() {
        let rising = [("a", 1.0), ("b", 2.0), ("c", 3.0)];
        let falling = [("c", 3.0), ("b", 2.0), ("a", 1.0)];
        for items in [rising, falling] {
            let order: Vec<&str> = sorted_by(&items, |item| item.1).iter().map(|item| item.0).collect();
            assert_eq!(order, ["a", "b", "c"]);
        }
    }
}
