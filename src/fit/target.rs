//! Target curves read from TOML, either sampled points or an expression on a grid, in uA.

use std::path::Path;

use serde::Deserialize;

use super::expression::Expression;

/// Input range of the LBF cell, uA.
pub const INPUT_RANGE: (f64, f64) = (-1.0, 1.0);

/// A target as points: inputs strictly increasing within the input range, outputs finite.
/// Between its points a target is its expression, or the line between samples.
#[derive(Clone, Debug, PartialEq)]
pub struct Target {
    pub name: String,
    pub x: Vec<f64>,
    pub y: Vec<f64>,
    pub expression: Option<Expression>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    name: String,
    grid: Option<Grid>,
    samples: Option<Samples>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Grid {
    start: f64,
    stop: f64,
    points: usize,
    expression: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Samples {
    x: Vec<f64>,
    y: Vec<f64>,
}

impl Target {
    pub fn load(path: &Path) -> Result<Target, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Target::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Target, String> {
        if text.trim().is_empty() {
            return Err("the target file is empty".into());
        }
        let file: File = toml::from_str(text).map_err(|e| e.message().to_string())?;
        match (file.grid, file.samples) {
            (Some(grid), None) => {
                let (x, y, expression) = grid.points()?;
                let mut target = Target::new(&file.name, x, y)?;
                target.expression = Some(expression);
                Ok(target)
            }
            (None, Some(samples)) => {
                if samples.x.len() != samples.y.len() {
                    return Err(format!("{} inputs and {} outputs", samples.x.len(), samples.y.len()));
                }
                Target::new(&file.name, samples.x, samples.y)
            }
            (None, None) => Err("missing field `grid` or `samples`".into()),
            (Some(_), Some(_)) => Err("a target has either `grid` or `samples`, not both".into()),
        }
    }

    pub fn new(name: &str, x: Vec<f64>, y: Vec<f64>) -> Result<Target, String> {
        if x.len() < 2 {
            return Err(format!("{} point(s); a target needs two at least", x.len()));
        }
        for (k, (&a, &b)) in x.iter().zip(&y).enumerate() {
            if !a.is_finite() || !b.is_finite() {
                return Err(format!("point {k} is not finite (x = {a}, y = {b})"));
            }
            if a < INPUT_RANGE.0 || a > INPUT_RANGE.1 {
                return Err(format!("input {a} uA at point {k} is outside {} to {} uA", INPUT_RANGE.0, INPUT_RANGE.1));
            }
        }
        if let Some(k) = x.windows(2).position(|w| w[1] <= w[0]) {
            return Err(format!("inputs are not increasing at point {} ({} then {})", k + 1, x[k], x[k + 1]));
        }
        let target = Target { name: name.to_string(), x, y, expression: None };
        if target.peak() == 0.0 {
            return Err("the target is zero everywhere".into());
        }
        Ok(target)
    }

    /// Largest magnitude of the output, the scale of every relative error.
    pub fn peak(&self) -> f64 {
        self.y.iter().fold(0.0, |m, v| m.max(v.abs()))
    }

    /// The target at any input from its first point to its last.
    pub fn value(&self, input: f64) -> f64 {
        if let Some(expression) = &self.expression {
            return expression.eval(input);
        }
        let last = self.x.len() - 1;
        let k = self.x.partition_point(|&v| v <= input).clamp(1, last);
        let (x0, x1, y0, y1) = (self.x[k - 1], self.x[k], self.y[k - 1], self.y[k]);
        y0 + (y1 - y0) * (input - x0) / (x1 - x0)
    }

    pub fn start(&self) -> f64 {
        self.x[0]
    }

    pub fn stop(&self) -> f64 {
        self.x[self.x.len() - 1]
    }
}

impl Grid {
    fn points(&self) -> Result<(Vec<f64>, Vec<f64>, Expression), String> {
        if self.points < 2 {
            return Err(format!("a grid of {} point(s)", self.points));
        }
        if !(self.stop > self.start) {
            return Err(format!("the grid is not increasing (start {}, stop {})", self.start, self.stop));
        }
        let expression = Expression::parse(&self.expression).map_err(|e| format!("expression: {e}"))?;
        let step = (self.stop - self.start) / (self.points - 1) as f64;
        let x: Vec<f64> = (0..self.points)
            .map(|k| if k + 1 == self.points { self.stop } else { self.start + step * k as f64 })
            .collect();
        let y = x.iter().map(|&v| expression.eval(v)).collect();
        Ok((x, y, expression))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GRID: &str = "name = \"ramp\"\n[grid]\nstart = -1.0\nstop = 1.0\npoints = 5\nexpression = \"2 * x\"\n";

    #[test]
    fn grid_and_samples() {
        let target = Target::parse(GRID).unwrap();
        assert_eq!(target.x, vec![-1.0, -0.5, 0.0, 0.5, 1.0]);
        assert_eq!(target.y, vec![-2.0, -1.0, 0.0, 1.0, 2.0]);
        assert_eq!(target.peak(), 2.0);
        let sampled = Target::parse("name = \"s\"\n[samples]\nx = [-0.5, 0.25]\ny = [0.0, -0.75]\n").unwrap();
        assert_eq!((sampled.start(), sampled.stop(), sampled.peak()), (-0.5, 0.25, 0.75));
        assert_eq!(sampled.value(-0.25), -0.25);
        assert_eq!(sampled.value(0.25), -0.75);
        assert_eq!(target.value(0.3), 0.6);
    }

    fn refused(text: &str, words: &str) {
        let error = Target::parse(text).unwrap_err();
        assert!(error.contains(words), "expected '{words}' in: {error}");
    }

    #[test]
    fn bad_targets_are_refused() {
        refused("", "empty");
        refused("  \n", "empty");
        refused("name = \"s\"\n[samples]\nx = [0.0, nan]\ny = [0.0, 1.0]\n", "not finite");
        refused("name = \"s\"\n[samples]\nx = [0.0, 0.5]\ny = [nan, 1.0]\n", "not finite");
        refused("name = \"s\"\n[samples]\nx = [0.5, 0.0]\ny = [0.0, 1.0]\n", "not increasing");
        refused("name = \"s\"\n[samples]\nx = [0.0, 0.0]\ny = [0.0, 1.0]\n", "not increasing");
        refused("name = \"s\"\n[samples]\nx = [0.0, 1.001]\ny = [0.0, 1.0]\n", "outside");
        refused("name = \"s\"\n[samples]\nx = [-1.001, 0.0]\ny = [0.0, 1.0]\n", "outside");
        refused("name = \"s\"\n[samples]\nx = [0.0, 0.5]\n", "missing field `y`");
        refused("[samples]\nx = [0.0, 0.5]\ny = [0.0, 1.0]\n", "missing field `name`");
        refused("name = \"s\"\n", "missing field");
        refused("name = \"s\"\n[samples]\nx = [0.0, 0.5, 0.7]\ny = [0.0, 1.0]\n", "3 inputs and 2 outputs");
        refused("name = \"s\"\n[samples]\nx = [0.0, 0.5]\ny = [0.0, 0.0]\n", "zero everywhere");
        refused(&GRID.replace("stop = 1.0", "stop = -1.0"), "not increasing");
        refused(&GRID.replace("stop = 1.0", "stop = 1.5"), "outside");
        refused(&GRID.replace("points = 5", "points = 1"), "grid of 1");
        refused(&GRID.replace("2 * x", "sqrt(x)"), "not finite");
        refused(&GRID.replace("2 * x", "2 * y"), "unknown name");
        refused(&GRID.replace("points = 5\n", ""), "missing field `points`");
        refused(&GRID.replace("[grid]", "[grid]\nstep = 0.1"), "unknown field");
        refused("name = \"s\"\n[samples\nx = [0.0]\n", "");
    }

    #[test]
    fn the_input_range_holds_at_its_ends() {
        let target = Target::parse("name = \"s\"\n[samples]\nx = [-1.0, 1.0]\ny = [0.0, 1.0]\n").unwrap();
        assert_eq!((target.start(), target.stop()), (-1.0, 1.0));
    }
}
