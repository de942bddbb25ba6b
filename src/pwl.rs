//! Piecewise-linear functions as a sum of LBFs (equation (4) of "Current-Mode Piecewise-Linear
//! Function Generators") and in Chua and Kang's absolute-value form (equation (3)).

/// A sum of LBFs over increasing knots. The LBF at `knots[i]` is 1 there and falls to 0 at its
/// neighbours. The end LBFs fall outward at their inner slope, as their cells do, so the sum
/// equals the interpolant of the weights from the first knot to the last.
#[derive(Clone, Debug, PartialEq)]
pub struct LbfSum {
    pub knots: Vec<f64>,
    pub weights: Vec<f64>,
}

/// `a x + b + sum of w |x - d|` over breakpoints `d`.
#[derive(Clone, Debug, PartialEq)]
pub struct AbsForm {
    pub a: f64,
    pub b: f64,
    pub breakpoints: Vec<f64>,
    pub weights: Vec<f64>,
}

/// Knots must be finite and strictly increasing, two at least.
pub fn check_knots(knots: &[f64]) -> Result<(), String> {
    if knots.len() < 2 {
        return Err(format!("{} knot(s); a PWL function needs two at least", knots.len()));
    }
    if let Some(k) = knots.iter().position(|d| !d.is_finite()) {
        return Err(format!("knot {k} is not finite"));
    }
    if let Some(k) = knots.windows(2).position(|w| w[1] <= w[0]) {
        return Err(format!("knots {} and {} are not increasing ({} then {})", k, k + 1, knots[k], knots[k + 1]));
    }
    Ok(())
}

impl LbfSum {
    pub fn new(knots: Vec<f64>, weights: Vec<f64>) -> Result<LbfSum, String> {
        check_knots(&knots)?;
        if weights.len() != knots.len() {
            return Err(format!("{} weights for {} knots", weights.len(), knots.len()));
        }
        if let Some(k) = weights.iter().position(|c| !c.is_finite()) {
            return Err(format!("weight {k} is not finite"));
        }
        Ok(LbfSum { knots, weights })
    }

    /// Spacing to the left and right neighbour of knot `i`. An end knot takes its inner spacing
    /// on the outer side too.
    pub fn spacings(&self, i: usize) -> (f64, f64) {
        spacings(&self.knots, i)
    }

    /// Value of LBF `i` alone, weight 1.
    pub fn basis(&self, i: usize, x: f64) -> f64 {
        basis(&self.knots, i, x)
    }

    pub fn eval(&self, x: f64) -> f64 {
        let knots = &self.knots;
        let last = knots.len() - 1;
        let k = knots.partition_point(|&d| d <= x);
        match k {
            0 => self.weights[0] * self.basis(0, x),
            k if k > last => self.weights[last] * self.basis(last, x),
            k => {
                // x lies in [knots[k - 1], knots[k]), where only those two LBFs are nonzero
                self.weights[k - 1] * self.basis(k - 1, x) + self.weights[k] * self.basis(k, x)
            }
        }
    }

    /// Slope of each segment, left to right.
    pub fn slopes(&self) -> Vec<f64> {
        self.knots
            .windows(2)
            .zip(self.weights.windows(2))
            .map(|(d, c)| (c[1] - c[0]) / (d[1] - d[0]))
            .collect()
    }

    /// The same function from the first knot to the last, with the interior knots as breakpoints.
    pub fn to_abs(&self) -> AbsForm {
        let slopes = self.slopes();
        let last = slopes.len() - 1;
        let breakpoints = self.knots[1..self.knots.len() - 1].to_vec();
        let weights: Vec<f64> = slopes.windows(2).map(|s| (s[1] - s[0]) / 2.0).collect();
        let a = (slopes[0] + slopes[last]) / 2.0;
        let start = self.knots[0];
        let bends: f64 = breakpoints.iter().zip(&weights).map(|(d, w)| w * (start - d).abs()).sum();
        AbsForm { a, b: self.weights[0] - a * start - bends, breakpoints, weights }
    }
}

impl AbsForm {
    pub fn eval(&self, x: f64) -> f64 {
        self.a * x + self.b + self.breakpoints.iter().zip(&self.weights).map(|(d, w)| w * (x - d).abs()).sum::<f64>()
    }

    /// The same function on [start, stop] as a sum of LBFs, with the breakpoints as interior
    /// knots. Every breakpoint must lie strictly inside the interval.
    pub fn to_lbf(&self, start: f64, stop: f64) -> Result<LbfSum, String> {
        if self.weights.len() != self.breakpoints.len() {
            return Err(format!("{} weights for {} breakpoints", self.weights.len(), self.breakpoints.len()));
        }
        let mut knots = vec![start];
        knots.extend(&self.breakpoints);
        knots.push(stop);
        check_knots(&knots).map_err(|e| format!("breakpoints within [{start}, {stop}]: {e}"))?;
        let weights = knots.iter().map(|&x| self.eval(x)).collect();
        LbfSum::new(knots, weights)
    }
}

pub fn spacings(knots: &[f64], i: usize) -> (f64, f64) {
    let last = knots.len() - 1;
    let left = if i > 0 { knots[i] - knots[i - 1] } else { knots[1] - knots[0] };
    let right = if i < last { knots[i + 1] - knots[i] } else { knots[last] - knots[last - 1] };
    (left, right)
}

pub fn basis(knots: &[f64], i: usize, x: f64) -> f64 {
    let (left, right) = spacings(knots, i);
    let e = x - knots[i];
    let span = if e < 0.0 { left } else { right };
    (1.0 - e.abs() / span).max(0.0)
}

/// Index and value of the residual of largest magnitude. The first of equal ones is taken.
pub fn worst(residuals: &[f64]) -> Option<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for (k, &r) in residuals.iter().enumerate() {
        if best.is_none_or(|(_, b)| r.abs() > b.abs()) {
            best = Some((k, r));
        }
    }
    best
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> LbfSum {
        LbfSum::new(vec![-1.0, -0.35, 0.1, 0.6, 1.0], vec![0.2, 1.4, -0.3, 0.9, 0.0]).unwrap()
    }

    /// Every knot and every midpoint of the sum.
    fn probes(sum: &LbfSum) -> Vec<f64> {
        let mut points = sum.knots.clone();
        points.extend(sum.knots.windows(2).map(|d| (d[0] + d[1]) / 2.0));
        points
    }

    #[test]
    fn weights_are_the_values_at_the_knots() {
        let sum = sample();
        for (d, c) in sum.knots.iter().zip(&sum.weights) {
            assert_eq!(sum.eval(*d), *c);
        }
        // halfway between -0.35 (1.4) and 0.1 (-0.3)
        assert!((sum.eval(-0.125) - 0.55).abs() < 1e-15);
        // the first LBF falls outward at its inner slope, 0.2 over 0.65
        assert!((sum.eval(-1.325) - 0.1).abs() < 1e-15);
        assert_eq!(sum.eval(-2.0), 0.0);
    }

    #[test]
    fn round_trip_through_the_absolute_value_form() {
        let sum = sample();
        let full_scale = sum.weights.iter().fold(0.0f64, |m, c| m.max(c.abs()));
        let abs = sum.to_abs();
        assert_eq!(abs.breakpoints, vec![-0.35, 0.1, 0.6]);
        let back = abs.to_lbf(-1.0, 1.0).unwrap();
        for x in probes(&sum) {
            assert!((abs.eval(x) - sum.eval(x)).abs() <= 1e-12 * full_scale, "at {x}");
            assert!((back.eval(x) - sum.eval(x)).abs() <= 1e-12 * full_scale, "at {x}");
        }
        for (c, d) in back.weights.iter().zip(&sum.weights) {
            assert!((c - d).abs() <= 1e-12 * full_scale);
        }
    }

    #[test]
    fn round_trip_from_the_absolute_value_form() {
        let abs = AbsForm { a: 0.3, b: -0.1, breakpoints: vec![-0.5, 0.25], weights: vec![0.8, -1.1] };
        let sum = abs.to_lbf(-1.0, 1.0).unwrap();
        let again = sum.to_abs();
        assert!((again.a - abs.a).abs() < 1e-12 && (again.b - abs.b).abs() < 1e-12, "{again:?}");
        for (w, v) in again.weights.iter().zip(&abs.weights) {
            assert!((w - v).abs() < 1e-12);
        }
        for x in probes(&sum) {
            assert!((sum.eval(x) - abs.eval(x)).abs() <= 1e-12 * 2.0, "at {x}");
        }
    }

    #[test]
    fn bad_knots_are_refused() {
        assert!(LbfSum::new(vec![0.0, 0.0], vec![1.0, 1.0]).is_err());
        assert!(LbfSum::new(vec![0.5, 0.2, 0.9], vec![1.0; 3]).is_err());
        assert!(LbfSum::new(vec![0.0], vec![1.0]).is_err());
        assert!(LbfSum::new(vec![0.0, f64::NAN], vec![1.0; 2]).is_err());
        assert!(LbfSum::new(vec![0.0, 1.0], vec![1.0]).is_err());
        assert!(LbfSum::new(vec![0.0, 1.0], vec![1.0, f64::INFINITY]).is_err());
        let abs = AbsForm { a: 0.0, b: 0.0, breakpoints: vec![1.0], weights: vec![1.0] };
        assert!(abs.to_lbf(-1.0, 1.0).is_err());
    }

    #[test]
    fn worst_residual_in_either_order() {
        assert_eq!(worst(&[0.3, -0.5]), Some((1, -0.5)));
        assert_eq!(worst(&[-0.5, 0.3]), Some((0, -0.5)));
        assert_eq!(worst(&[0.2, 0.2]), Some((0, 0.2)));
        assert_eq!(worst(&[]), None);
    }
}
