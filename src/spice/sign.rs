//! Sign resolution of a current switch from its DC sweeps and its step runs.
//!
//! A point fails when VS is not a valid level of the input's sign: a valid 1 is at least 0.8 VDD
//! and a valid 0 at most 0.2 VDD. The resolution is the largest input magnitude that fails. Where
//! nothing fails it is the smallest magnitude tested, because the bench cannot say more.

use std::path::Path;

use super::table::Table;

pub const HIGH_FRACTION: f64 = 0.8;
pub const LOW_FRACTION: f64 = 0.2;

/// Inputs under this magnitude have no sign at the bench's resolution and are not judged.
pub const ZERO_BAND: f64 = 1e-12;
/// Full scale that every sweep must reach, and that every step starts from.
pub const FULL_SCALE: f64 = 1e-6;
/// Largest DC step allowed near zero, with room for rounding.
pub const FINE_STEP: f64 = 10.5e-12;
/// Span around zero where the DC sweep must use fine steps.
pub const FINE_SPAN: f64 = 1e-9;

/// One judged point: the input and the VS it gave at the supply of that point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub input: f64,
    pub vs: f64,
    pub vdd: f64,
}

impl Point {
    pub fn right(&self) -> bool {
        if self.input > 0.0 {
            self.vs >= HIGH_FRACTION * self.vdd
        } else {
            self.vs <= LOW_FRACTION * self.vdd
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Up,
    Down,
}

/// Largest failing magnitude, or the smallest one tested where none fails.
pub fn resolution(points: &[Point]) -> Result<f64, String> {
    let judged: Vec<&Point> = points.iter().filter(|p| p.input.abs() >= ZERO_BAND).collect();
    if judged.is_empty() {
        return Err("no point with an input of either sign".into());
    }
    for p in &judged {
        if !(p.vdd > 0.0) {
            return Err(format!("supply of {} V at input {} A", p.vdd, p.input));
        }
    }
    let worst = judged
        .iter()
        .filter(|p| !p.right())
        .map(|p| p.input.abs())
        .fold(None, |acc: Option<f64>, m| Some(acc.map_or(m, |a| a.max(m))));
    Ok(match worst {
        Some(m) => m,
        None => judged.iter().map(|p| p.input.abs()).fold(f64::INFINITY, f64::min),
    })
}

fn zip_points(input: &[f64], vs: &[f64], vdd: &[f64]) -> Vec<Point> {
    (0..input.len())
        .map(|k| Point { input: input[k], vs: vs[k], vdd: vdd[k] })
        .collect()
}

/// Points of one DC sweep, checked for direction, reach and fine steps near zero.
pub fn dc_points(table: &Table, direction: Direction) -> Result<Vec<Point>, String> {
    let input = table.column("iin")?;
    let vs = table.column("vs")?;
    let vdd = table.column("vdd")?;
    if input.len() < 3 {
        return Err("a DC sweep of fewer than three points".into());
    }
    for pair in input.windows(2) {
        let rising = pair[1] > pair[0];
        if rising != (direction == Direction::Up) {
            return Err(format!(
                "the {direction:?} sweep runs the wrong way between {} A and {} A",
                pair[0], pair[1]
            ));
        }
        if pair[0].abs().max(pair[1].abs()) <= FINE_SPAN && (pair[1] - pair[0]).abs() > FINE_STEP {
            return Err(format!(
                "a step of {:.3e} A near zero, coarser than 10 pA",
                (pair[1] - pair[0]).abs()
            ));
        }
    }
    let (lowest, highest) = (input.iter().cloned().fold(f64::INFINITY, f64::min), input.iter().cloned().fold(f64::NEG_INFINITY, f64::max));
    if lowest > -FULL_SCALE * 0.999 || highest < FULL_SCALE * 0.999 {
        return Err(format!("the sweep spans {lowest:e} A to {highest:e} A, short of full scale"));
    }
    let start = input[0];
    let from_full_scale = match direction {
        Direction::Up => start <= -FULL_SCALE * 0.999,
        Direction::Down => start >= FULL_SCALE * 0.999,
    };
    if !from_full_scale {
        return Err(format!("the {direction:?} sweep starts at {start:e} A, not at full scale"));
    }
    if !input.iter().any(|i| i.abs() >= ZERO_BAND && i.abs() <= FINE_SPAN) {
        return Err("no point near zero".into());
    }
    Ok(zip_points(&input, &vs, &vdd))
}

/// Resolution of the step runs. Where the largest step of either sign still fails, the switch
/// resolved nothing that was tried, so the figure is the full scale rather than that step.
pub fn step_resolution(points: &[Point]) -> Result<f64, String> {
    for positive in [true, false] {
        let largest = points
            .iter()
            .filter(|p| (p.input > 0.0) == positive && p.input.abs() >= ZERO_BAND)
            .max_by(|a, b| a.input.abs().total_cmp(&b.input.abs()));
        if let Some(p) = largest {
            if !p.right() {
                return Ok(FULL_SCALE);
            }
        }
    }
    resolution(points)
}

/// Points of the step runs: `m` is the signed magnitude stepped to from the opposite full scale.
pub fn step_points(table: &Table) -> Result<Vec<Point>, String> {
    let input = table.column("m")?;
    let vs = table.column("vs")?;
    let vdd = table.column("vdd")?;
    if !input.iter().any(|&m| m > 0.0) || !input.iter().any(|&m| m < 0.0) {
        return Err("the step runs do not cover both signs".into());
    }
    Ok(zip_points(&input, &vs, &vdd))
}

/// Resolutions of one bench run, in amperes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resolution {
    pub dc_up: f64,
    pub dc_down: f64,
    pub step: f64,
}

impl Resolution {
    pub fn worst(&self) -> f64 {
        self.dc_up.max(self.dc_down).max(self.step)
    }
}

/// Resolutions of the two DC sweeps, `sign_dc_up` and `sign_dc_down` with a suffix: up, down.
pub fn measure_dc(folder: &Path, suffix: &str) -> Result<(f64, f64), String> {
    let load = |stem: &str| Table::load(&folder.join(format!("{stem}{suffix}.txt")));
    let up = dc_points(&load("sign_dc_up")?, Direction::Up).map_err(|e| format!("sign_dc_up{suffix}: {e}"))?;
    let down = dc_points(&load("sign_dc_down")?, Direction::Down)
        .map_err(|e| format!("sign_dc_down{suffix}: {e}"))?;
    Ok((resolution(&up)?, resolution(&down)?))
}

/// Reads `sign_dc_up`, `sign_dc_down` and `sign_step` (with a suffix such as `_r2`) in a run folder.
pub fn measure(folder: &Path, suffix: &str) -> Result<Resolution, String> {
    let (dc_up, dc_down) = measure_dc(folder, suffix)?;
    let steps = Table::load(&folder.join(format!("sign_step{suffix}.txt")))?;
    let steps = step_points(&steps).map_err(|e| format!("sign_step{suffix}: {e}"))?;
    Ok(Resolution {
        dc_up,
        dc_down,
        step: step_resolution(&steps)?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(input: f64, vs: f64) -> Point {
        Point { input, vs, vdd: 1.8 }
    }

    /// A sweep with VS flipping at `flip` amperes.
    fn sweep(direction: Direction, flip: f64) -> Table {
        let mut inputs: Vec<f64> = vec![-1e-6, -1e-7, -2e-9];
        let mut i: f64 = -1e-9;
        while i <= 1e-9 + 1e-15 {
            inputs.push((i * 1e11).round() / 1e11);
            i += 1e-11;
        }
        inputs.extend([2e-9, 1e-7, 1e-6]);
        if direction == Direction::Down {
            inputs.reverse();
        }
        let rows = inputs
            .iter()
            .enumerate()
            .map(|(k, &x)| vec![k as f64, x, if x > flip { 1.8 } else { 0.0 }, 1.8])
            .collect();
        Table {
            names: vec!["s".into(), "iin".into(), "vs".into(), "vdd".into()],
            rows,
        }
    }

    #[test]
    fn clean_sweep_reads_its_step() {
        let points = dc_points(&sweep(Direction::Up, 0.0), Direction::Up).unwrap();
        let r = resolution(&points).unwrap();
        assert!((r - 1e-11).abs() < 1e-15, "{r}");
    }

    #[test]
    fn late_flip_is_the_resolution() {
        let points = dc_points(&sweep(Direction::Down, 3e-10), Direction::Down).unwrap();
        let r = resolution(&points).unwrap();
        assert!((r - 3e-10).abs() < 1e-15, "{r}");
    }

    #[test]
    fn just_past_one_nanoampere_fails_the_row() {
        // VS still low at +1.01 nA: the measured figure must exceed the 1 nA limit
        let r = resolution(&[point(-1e-6, 0.0), point(1.01e-9, 0.3), point(1.02e-9, 1.8), point(1e-6, 1.8)]).unwrap();
        assert!(r > 1e-9, "{r}");
        let r = resolution(&[point(-1e-6, 0.0), point(0.99e-9, 0.3), point(1e-9, 1.8), point(1e-6, 1.8)]).unwrap();
        assert!(r < 1e-9, "{r}");
    }

    #[test]
    fn valid_levels_are_judged_against_the_supply() {
        assert!(point(1e-9, 0.8 * 1.8).right());
        assert!(!point(1e-9, 0.8 * 1.8 - 1e-3).right());
        assert!(point(-1e-9, 0.2 * 1.8).right());
        assert!(!point(-1e-9, 0.2 * 1.8 + 1e-3).right());
        assert!(Point { input: 1e-9, vs: 1.5, vdd: 1.8 }.right());
        assert!(!Point { input: 1e-9, vs: 1.5, vdd: 2.0 }.right());
    }

    #[test]
    fn worst_of_the_parts_in_either_order() {
        let a = Resolution { dc_up: 2e-11, dc_down: 5e-10, step: 1e-10 };
        let b = Resolution { dc_up: 5e-10, dc_down: 2e-11, step: 1e-10 };
        let c = Resolution { dc_up: 2e-11, dc_down: 1e-10, step: 5e-10 };
        assert_eq!(a.worst(), 5e-10);
        assert_eq!(b.worst(), 5e-10);
        assert_eq!(c.worst(), 5e-10);
    }

    #[test]
    fn largest_failure_wins_in_either_order() {
        let first = [point(-7e-7, 1.8), point(-2e-10, 1.8), point(1e-6, 1.8)];
        let second = [point(-2e-10, 1.8), point(-7e-7, 1.8), point(1e-6, 1.8)];
        assert_eq!(resolution(&first).unwrap(), 7e-7);
        assert_eq!(resolution(&second).unwrap(), 7e-7);
    }

    #[test]
    fn a_switch_that_never_flips_reads_full_scale() {
        let points = dc_points(&sweep(Direction::Up, 2e-6), Direction::Up).unwrap();
        assert_eq!(resolution(&points).unwrap(), 1e-6);
    }

    #[test]
    fn coarse_or_short_or_reversed_sweeps_fail() {
        let mut coarse = sweep(Direction::Up, 0.0);
        coarse.rows.retain(|r| (r[1] * 1e11).round() as i64 % 3 == 0 || r[1].abs() > 1e-9);
        assert!(dc_points(&coarse, Direction::Up).is_err());
        let mut short = sweep(Direction::Up, 0.0);
        short.rows.pop();
        assert!(dc_points(&short, Direction::Up).is_err());
        assert!(dc_points(&sweep(Direction::Down, 0.0), Direction::Up).is_err());
        assert!(dc_points(&sweep(Direction::Up, 0.0), Direction::Down).is_err());
    }

    #[test]
    fn failing_largest_step_reads_full_scale() {
        let steps = [point(1e-9, 1.8), point(2e-9, 1.8), point(-1e-9, 1.8), point(-2e-9, 1.8)];
        assert_eq!(step_resolution(&steps).unwrap(), FULL_SCALE);
        let steps = [point(1e-9, 1.8), point(2e-9, 1.8), point(-1e-9, 1.8), point(-2e-9, 0.0)];
        assert_eq!(step_resolution(&steps).unwrap(), 1e-9);
        let steps = [point(-2e-9, 0.0), point(-1e-9, 1.8), point(2e-9, 1.8), point(1e-9, 1.8)];
        assert_eq!(step_resolution(&steps).unwrap(), 1e-9);
    }

    #[test]
    fn steps_need_both_signs() {
        let one_sign = Table {
            names: vec!["m".into(), "vs".into(), "vdd".into()],
            rows: vec![vec![1e-9, 1.8, 1.8], vec![5e-10, 1.8, 1.8]],
        };
        assert!(step_points(&one_sign).is_err());
    }

    #[test]
    fn missing_files_fail() {
        let folder = std::env::temp_dir().join("thera-sign-missing");
        std::fs::create_dir_all(&folder).unwrap();
        assert!(measure(&folder, "").is_err());
    }
}
