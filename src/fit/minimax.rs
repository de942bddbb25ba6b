//! Weights of a sum of LBFs on fixed knots, solved as a minimax linear program with microlp.

use microlp::{ComparisonOp, OptimizationDirection, Problem};

use crate::pwl::{self, LbfSum};

use super::target::Target;

/// What a weight may be, set by the gain range, the height limit and the drop threshold.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    /// Least and greatest gain of an amplifier, so of every slope |c| / spacing.
    pub gain: (f64, f64),
    /// Greatest height |c|, uA.
    pub height: f64,
    /// Least weight worth a cell, uA.
    pub drop_below: f64,
}

impl Default for Limits {
    fn default() -> Limits {
        Limits { gain: (0.2, 8.0), height: 2.0, drop_below: 0.01 }
    }
}

impl Limits {
    pub fn check(&self) -> Result<(), String> {
        let (low, high) = self.gain;
        if !(low > 0.0 && high > low && high.is_finite()) {
            return Err(format!("gain range {low} to {high} is not an increasing pair of positive numbers"));
        }
        if !(self.height > 0.0 && self.height.is_finite()) {
            return Err(format!("height limit {} uA is not positive", self.height));
        }
        if !(self.drop_below >= 0.0 && self.drop_below < self.height) {
            return Err(format!("drop threshold {} uA is not within 0 to the height limit", self.drop_below));
        }
        Ok(())
    }

    /// Least and greatest |c| for the LBF at knot `i`.
    pub fn weight_range(&self, knots: &[f64], i: usize) -> (f64, f64) {
        let (left, right) = pwl::spacings(knots, i);
        let least = (self.gain.0 * left.max(right)).max(self.drop_below);
        let greatest = (self.gain.1 * left.min(right)).min(self.height);
        (least, greatest)
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum State {
    Free,
    Positive,
    Negative,
    Dropped,
}

/// Weights on the given knots and the largest error over the target's points, uA. A dropped
/// LBF has a weight of exactly zero.
#[derive(Clone, Debug, PartialEq)]
pub struct Solved {
    pub sum: LbfSum,
    pub error: f64,
    pub programs: usize,
}

/// Minimax weights within the limits. Every LBF starts free within its greatest weight. One
/// whose weight comes out under its least is dropped if under half of that, and otherwise held
/// at its sign and at least its least weight, and the program is solved again.
pub fn solve(target: &Target, knots: &[f64], limits: &Limits) -> Result<Solved, String> {
    pwl::check_knots(knots)?;
    let (x, y) = probes(target, knots);
    let ranges: Vec<(f64, f64)> = (0..knots.len()).map(|i| limits.weight_range(knots, i)).collect();
    let mut states: Vec<State> =
        ranges.iter().map(|&(least, greatest)| if least > greatest { State::Dropped } else { State::Free }).collect();
    let columns = columns(&x, knots);
    let tolerance = 1e-12 * target.peak();
    let mut points = starting_points(&x, knots);
    let mut programs = 0;
    loop {
        let weights = exchange(&y, &columns, &ranges, &states, &mut points, &mut programs, tolerance)?;
        let mut changed = false;
        for (i, &c) in weights.iter().enumerate() {
            let least = ranges[i].0;
            if states[i] != State::Free || c.abs() >= least {
                continue;
            }
            states[i] = if c.abs() < least / 2.0 {
                State::Dropped
            } else if c > 0.0 {
                State::Positive
            } else {
                State::Negative
            };
            changed = true;
        }
        if !changed {
            let sum = LbfSum::new(knots.to_vec(), weights)?;
            let error = max_error(target, &sum);
            return Ok(Solved { sum, error, programs });
        }
    }
}

/// The target's points and every knot inside its range, where the residual has its corners.
pub fn probes(target: &Target, knots: &[f64]) -> (Vec<f64>, Vec<f64>) {
    let mut x = target.x.clone();
    x.extend(knots.iter().filter(|&&d| d > target.start() && d < target.stop()));
    x.sort_by(f64::total_cmp);
    x.dedup();
    let y = x
        .iter()
        .map(|&v| match target.x.binary_search_by(|p| p.total_cmp(&v)) {
            Ok(k) => target.y[k],
            Err(_) => target.value(v),
        })
        .collect();
    (x, y)
}

/// Residual target - sum at every probe: the target's points and the knots.
pub fn residuals(target: &Target, sum: &LbfSum) -> Vec<f64> {
    let (x, y) = probes(target, &sum.knots);
    x.iter().zip(&y).map(|(&x, &y)| y - sum.eval(x)).collect()
}

pub fn max_error(target: &Target, sum: &LbfSum) -> f64 {
    pwl::worst(&residuals(target, sum)).map_or(f64::NAN, |(_, r)| r.abs())
}

/// Every eighth point, both ends and the points on either side of every knot.
fn starting_points(x: &[f64], knots: &[f64]) -> Vec<usize> {
    let last = x.len() - 1;
    let mut points: Vec<usize> = (0..=last).step_by(8).collect();
    points.push(last);
    for &d in knots {
        let k = x.partition_point(|&v| v < d);
        points.extend([k.saturating_sub(1), k.min(last)]);
    }
    points.sort_unstable();
    points.dedup();
    points
}

/// The program over a growing subset of the points: solved on the subset, then every segment's
/// worst point beyond the subset's error joins it, until none is. The subset's optimum then
/// holds at every point, so it is the optimum of the whole program.
fn exchange(
    y: &[f64],
    columns: &[Vec<(usize, f64)>],
    ranges: &[(f64, f64)],
    states: &[State],
    points: &mut Vec<usize>,
    programs: &mut usize,
    tolerance: f64,
) -> Result<Vec<f64>, String> {
    loop {
        let (weights, error) = program(y, columns, ranges, states, points)?;
        *programs += 1;
        let residual = |k: usize| y[k] - columns[k].iter().map(|&(i, v)| weights[i] * v).sum::<f64>();
        let mut added = Vec::new();
        let mut segment_worst: Option<(usize, f64)> = None;
        let mut segment = usize::MAX;
        for k in 0..y.len() {
            let here = columns[k].first().map_or(usize::MAX, |&(i, _)| i);
            if here != segment {
                added.extend(segment_worst.take().map(|(j, _)| j));
                segment = here;
            }
            let r = residual(k).abs();
            if r > error + tolerance && segment_worst.is_none_or(|(_, w)| r > w) {
                segment_worst = Some((k, r));
            }
        }
        added.extend(segment_worst.map(|(j, _)| j));
        added.retain(|k| !points.contains(k));
        if added.is_empty() {
            return Ok(weights);
        }
        points.extend(added);
    }
}

/// For every point, the (LBF, value) pairs that are not zero there.
fn columns(x: &[f64], knots: &[f64]) -> Vec<Vec<(usize, f64)>> {
    x.iter()
        .map(|&x| {
            let k = knots.partition_point(|&d| d <= x);
            let near = [k.saturating_sub(1), k.min(knots.len() - 1)];
            let mut terms: Vec<(usize, f64)> = Vec::new();
            for i in near {
                let value = pwl::basis(knots, i, x);
                if value != 0.0 && !terms.iter().any(|&(j, _)| j == i) {
                    terms.push((i, value));
                }
            }
            terms
        })
        .collect()
}

fn program(
    y: &[f64],
    columns: &[Vec<(usize, f64)>],
    ranges: &[(f64, f64)],
    states: &[State],
    points: &[usize],
) -> Result<(Vec<f64>, f64), String> {
    let mut problem = Problem::new(OptimizationDirection::Minimize);
    let error = problem.add_var(1.0, (0.0, f64::INFINITY));
    let variables: Vec<Option<microlp::Variable>> = states
        .iter()
        .zip(ranges)
        .map(|(state, &(least, greatest))| match state {
            State::Free => Some(problem.add_var(0.0, (-greatest, greatest))),
            State::Positive => Some(problem.add_var(0.0, (least, greatest))),
            State::Negative => Some(problem.add_var(0.0, (-greatest, -least))),
            State::Dropped => None,
        })
        .collect();
    for &k in points {
        let (terms, y) = (&columns[k], y[k]);
        let mut row: Vec<(microlp::Variable, f64)> =
            terms.iter().filter_map(|&(i, value)| variables[i].map(|v| (v, value))).collect();
        row.push((error, -1.0));
        problem.add_constraint(row.clone(), ComparisonOp::Le, y);
        row.last_mut().unwrap().1 = 1.0;
        problem.add_constraint(row, ComparisonOp::Ge, y);
    }
    let solution = problem
        .solve()
        .map_err(|e| format!("minimax program: {e}"))?
        .into_solution()
        .map_err(|_| "minimax program stopped without a solution".to_string())?;
    // microlp meets a bound to within 1e-7, so every weight is put back inside its own
    let weights = variables
        .iter()
        .zip(states.iter().zip(ranges))
        .map(|(v, (state, &(least, greatest)))| {
            let value = v.map_or(0.0, |v| solution.var_value(v));
            match state {
                State::Free => value.clamp(-greatest, greatest),
                State::Positive => value.clamp(least, greatest),
                State::Negative => value.clamp(-greatest, -least),
                State::Dropped => 0.0,
            }
        })
        .collect();
    Ok((weights, solution.var_value(error)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn knots_between_points_are_probed() {
        let target = sampled(&[-1.0, 0.0, 1.0], &[0.0, 1.0, 0.0]);
        let (x, y) = probes(&target, &[-1.0, -0.25, 0.5, 1.0]);
        assert_eq!(x, vec![-1.0, -0.25, 0.0, 0.5, 1.0]);
        assert_eq!(y, vec![0.0, 0.75, 1.0, 0.5, 0.0]);
        // a line from -1 to 1 through the knot at 0.5 misses the peak at 0 by 1
        let sum = LbfSum::new(vec![-1.0, 0.5, 1.0], vec![0.0, 0.5, 0.0]).unwrap();
        assert!((max_error(&target, &sum) - (1.0 - 0.5 / 1.5)).abs() < 1e-12);
    }

    fn sampled(x: &[f64], y: &[f64]) -> Target {
        Target::new("test", x.to_vec(), y.to_vec()).unwrap()
    }

    #[test]
    fn a_line_is_met_exactly() {
        let x: Vec<f64> = (0..21).map(|k| -1.0 + 0.1 * k as f64).collect();
        let y: Vec<f64> = x.iter().map(|v| 0.5 + 0.3 * v).collect();
        let solved = solve(&sampled(&x, &y), &[-1.0, 0.0, 1.0], &Limits::default()).unwrap();
        assert!(solved.error < 1e-9, "{solved:?}");
        assert!((solved.sum.weights[1] - 0.5).abs() < 1e-9);
    }

    #[test]
    fn minimax_of_a_parabola_on_one_segment() {
        // x^2 on [0, 1] by one line: the best line is x - 1/8, error 1/8
        let x: Vec<f64> = (0..=100).map(|k| k as f64 / 100.0).collect();
        let y: Vec<f64> = x.iter().map(|v| v * v).collect();
        let target = sampled(&x, &y);
        let limits = Limits { gain: (0.1, 8.0), drop_below: 0.0, ..Limits::default() };
        let solved = solve(&target, &[0.0, 1.0], &limits).unwrap();
        assert!((solved.error - 0.125).abs() < 1e-9, "{}", solved.error);
        assert!((solved.sum.weights[0] + 0.125).abs() < 1e-9 && (solved.sum.weights[1] - 0.875).abs() < 1e-9);

        // a least gain of 0.2 holds -1/8 at -0.2, so the line runs 0.075 lower
        let solved = solve(&target, &[0.0, 1.0], &Limits::default()).unwrap();
        assert!((solved.sum.weights[0] + 0.2).abs() < 1e-9, "{:?}", solved.sum.weights);
        assert!((solved.error - 0.2).abs() < 1e-9, "{}", solved.error);
    }

    #[test]
    fn the_limits_refuse_nonsense() {
        assert!(Limits::default().check().is_ok());
        assert!(Limits { gain: (0.0, 8.0), ..Limits::default() }.check().is_err());
        assert!(Limits { gain: (8.0, 0.2), ..Limits::default() }.check().is_err());
        assert!(Limits { height: 0.0, ..Limits::default() }.check().is_err());
        assert!(Limits { drop_below: 2.0, ..Limits::default() }.check().is_err());
    }
}
