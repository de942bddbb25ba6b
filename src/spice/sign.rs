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
/// Full scale that every DC sweep must reach both ways.
pub const FULL_SCALE: f64 = 1e-6;
/// Largest DC step allowed near zero: 10 pA with room for rounding and for the jump of the
/// sensed pin current where VS flips, which read 10.64 pA in the LBF's sign bench with ngspice's
/// default gmin of 1e-12 S (tt -40 C, mismatch sample 6, 25 December 2026).
pub const FINE_STEP: f64 = 11.5e-12;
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
                "a step of {:.3e} A near zero, coarser than 10 pA (at most {FINE_STEP:e} A)",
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

/// Resolution of the steps from one start level. Where the largest step of either sign still
/// fails, the switch resolved nothing that was tried, so the figure is the start level's
/// magnitude (`full_scale`) rather than that step.
pub fn group_resolution(points: &[Point], full_scale: f64) -> Result<f64, String> {
    for positive in [true, false] {
        let largest = points
            .iter()
            .filter(|p| (p.input > 0.0) == positive && p.input.abs() >= ZERO_BAND)
            .max_by(|a, b| a.input.abs().total_cmp(&b.input.abs()));
        if let Some(p) = largest {
            if !p.right() {
                return Ok(full_scale);
            }
        }
    }
    resolution(points)
}

/// One step run: the signed level it started from and where it ended.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Step {
    pub from: f64,
    pub point: Point,
}

/// Magnitudes that the steps start from, each once. Levels within 1 pA are the same.
fn start_levels(steps: &[Step]) -> Vec<f64> {
    let mut levels: Vec<f64> = Vec::new();
    for s in steps {
        let level = s.from.abs();
        if !levels.iter().any(|l| (l - level).abs() < ZERO_BAND) {
            levels.push(level);
        }
    }
    levels
}

/// Worst resolution over the start levels. Steps from +1 uA and from -1 uA are one group, and
/// every group must hold steps of both signs.
pub fn step_resolution(steps: &[Step]) -> Result<f64, String> {
    let mut worst: Option<f64> = None;
    for level in start_levels(steps) {
        let points: Vec<Point> = steps
            .iter()
            .filter(|s| (s.from.abs() - level).abs() < ZERO_BAND)
            .map(|s| s.point)
            .collect();
        if !points.iter().any(|p| p.input >= ZERO_BAND) || !points.iter().any(|p| p.input <= -ZERO_BAND) {
            return Err(format!("the steps from {level:e} A do not cover both signs"));
        }
        let r = group_resolution(&points, level)?;
        worst = Some(worst.map_or(r, |w| w.max(r)));
    }
    worst.ok_or_else(|| "no step runs".to_string())
}

/// VS of each step: `vs`, read at one instant, or where the table has `vs_min` and `vs_max`, the
/// least and greatest over a window, the one nearer the wrong level for the step's sign.
fn step_vs(table: &Table, input: &[f64]) -> Result<Vec<f64>, String> {
    let windowed = ["vs_min", "vs_max"].map(|n| table.names.iter().any(|c| c.eq_ignore_ascii_case(n)));
    match windowed {
        [false, false] => table.column("vs"),
        [true, true] => {
            let (least, greatest) = (table.column("vs_min")?, table.column("vs_max")?);
            Ok((0..input.len()).map(|k| if input[k] > 0.0 { least[k] } else { greatest[k] }).collect())
        }
        _ => Err("a window's VS needs both vs_min and vs_max".into()),
    }
}

/// Steps of one table: `m` is the signed level stepped to and `from` the level of the other sign
/// that the step started from.
pub fn step_points(table: &Table) -> Result<Vec<Step>, String> {
    let input = table.column("m")?;
    let from = table.column("from")?;
    let vs = step_vs(table, &input)?;
    let vdd = table.column("vdd")?;
    let mut steps = Vec::new();
    for (k, point) in zip_points(&input, &vs, &vdd).into_iter().enumerate() {
        if from[k].abs() < ZERO_BAND {
            return Err(format!("a step to {:e} A from {:e} A, which has no sign", input[k], from[k]));
        }
        if input[k].abs() >= ZERO_BAND && (input[k] > 0.0) == (from[k] > 0.0) {
            return Err(format!("a step to {:e} A from {:e} A, both of one sign", input[k], from[k]));
        }
        steps.push(Step { from: from[k], point });
    }
    Ok(steps)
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
    let step = step_resolution(&steps).map_err(|e| format!("sign_step{suffix}: {e}"))?;
    Ok(Resolution { dc_up, dc_down, step })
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
    fn one_step_just_past_the_allowance_fails() {
        // one step near zero widened to `width`, the next narrowed by as much
        let widened = |width: f64| {
            let mut table = sweep(Direction::Up, 0.0);
            let k = table.rows.iter().position(|r| r[1] > -0.5e-9).unwrap();
            let shift = width - (table.rows[k][1] - table.rows[k - 1][1]);
            table.rows[k][1] += shift;
            table
        };
        assert!(dc_points(&widened(11.4e-12), Direction::Up).is_ok());
        let err = dc_points(&widened(11.6e-12), Direction::Up).unwrap_err();
        assert!(err.contains("coarser than 10 pA"), "{err}");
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

    /// Steps from `level` to each magnitude of `positive` and of `negative`, with VS right
    /// except at the signed inputs listed in `wrong`.
    fn group(level: f64, positive: &[f64], negative: &[f64], wrong: &[f64]) -> Vec<Step> {
        let mut steps = Vec::new();
        for (sign, magnitudes) in [(1.0, positive), (-1.0, negative)] {
            for &m in magnitudes {
                let input = sign * m;
                let right_vs = if input > 0.0 { 1.8 } else { 0.0 };
                let vs = if wrong.contains(&input) { 1.8 - right_vs } else { right_vs };
                steps.push(Step { from: -sign * level, point: point(input, vs) });
            }
        }
        steps
    }

    fn step_table(names: &[&str], rows: &[[f64; 4]]) -> Table {
        Table {
            names: names.iter().map(|n| n.to_string()).collect(),
            rows: rows.iter().map(|r| r.to_vec()).collect(),
        }
    }

    #[test]
    fn failing_largest_step_reads_full_scale() {
        let points = [point(1e-9, 1.8), point(2e-9, 1.8), point(-1e-9, 1.8), point(-2e-9, 1.8)];
        assert_eq!(group_resolution(&points, 2e-6).unwrap(), 2e-6);
        let points = [point(1e-9, 1.8), point(2e-9, 1.8), point(-1e-9, 1.8), point(-2e-9, 0.0)];
        assert_eq!(group_resolution(&points, 2e-6).unwrap(), 1e-9);
        let points = [point(-2e-9, 0.0), point(-1e-9, 1.8), point(2e-9, 1.8), point(1e-9, 1.8)];
        assert_eq!(group_resolution(&points, 2e-6).unwrap(), 1e-9);
    }

    #[test]
    fn worst_start_level_in_either_order() {
        let grid = [1e-10, 3e-10, 7e-10, 2e-9];
        for (wrong_from_one, wrong_from_two) in [(3e-10, -7e-10), (-7e-10, 3e-10)] {
            let from_one = group(1e-6, &grid, &grid, &[wrong_from_one]);
            let from_two = group(2e-6, &grid, &grid, &[wrong_from_two]);
            for steps in [[from_one.clone(), from_two.clone()].concat(), [from_two, from_one].concat()] {
                assert_eq!(step_resolution(&steps).unwrap(), 7e-10);
            }
        }
    }

    #[test]
    fn full_scale_is_the_failing_group_level() {
        let grid = [1e-10, 1e-9, 2e-9];
        let clean = group(1e-6, &grid, &grid, &[]);
        let stuck = group(2e-6, &grid, &grid, &[2e-9]);
        assert_eq!(step_resolution(&[clean.clone(), stuck].concat()).unwrap(), 2e-6);
        let clean = group(2e-6, &grid, &grid, &[]);
        let stuck = group(1e-6, &grid, &grid, &[-2e-9]);
        assert_eq!(step_resolution(&[stuck, clean].concat()).unwrap(), 1e-6);
    }

    #[test]
    fn each_group_needs_both_signs() {
        let grid = [1e-10, 1e-9];
        let whole = group(1e-6, &grid, &grid, &[]);
        let half = group(2e-6, &grid, &[], &[]);
        let error = step_resolution(&[whole, half].concat()).unwrap_err();
        assert!(error.contains("2e-6"), "{error}");
        assert!(step_resolution(&[]).is_err());
    }

    #[test]
    fn step_table_reads_the_start_level() {
        let names = ["m", "from", "vs", "vdd"];
        let table = step_table(&names, &[[1e-9, -2e-6, 1.8, 1.8], [-1e-9, 1e-6, 0.0, 1.8]]);
        let steps = step_points(&table).unwrap();
        assert_eq!(steps[0].from, -2e-6);
        assert_eq!(steps[1].point, point(-1e-9, 0.0));
        assert_eq!(step_resolution(&steps).unwrap_err(), "the steps from 2e-6 A do not cover both signs");
    }

    #[test]
    fn a_window_is_judged_by_its_worse_end() {
        let names = ["m", "from", "vs_min", "vs_max", "vdd"];
        let row = |m: f64, least: f64, greatest: f64| [m, -m.signum() * 2e-6, least, greatest, 1.8];
        // +1 nA: VS dips to 1.43 V, under 0.8 VDD; -1 nA: VS peaks at 0.37 V, over 0.2 VDD
        let table = Table {
            names: names.iter().map(|n| n.to_string()).collect(),
            rows: vec![row(1e-9, 1.43, 1.8).to_vec(), row(-1e-9, 0.0, 0.37).to_vec()],
        };
        let steps = step_points(&table).unwrap();
        assert!(steps.iter().all(|s| !s.point.right()));
        // the same windows a few mV on the valid side of each bound
        let table = Table {
            names: names.iter().map(|n| n.to_string()).collect(),
            rows: vec![row(1e-9, 1.45, 1.8).to_vec(), row(-1e-9, 0.0, 0.35).to_vec()],
        };
        let steps = step_points(&table).unwrap();
        assert!(steps.iter().all(|s| s.point.right()));
        let half = step_table(&["m", "from", "vs_min", "vdd"], &[[1e-9, -2e-6, 1.8, 1.8]]);
        assert!(step_points(&half).unwrap_err().contains("both vs_min and vs_max"));
    }

    #[test]
    fn step_table_without_a_signed_start_fails() {
        let old = step_table(&["m", "vs", "vdd", "s"], &[[1e-9, 1.8, 1.8, 0.0], [-1e-9, 0.0, 1.8, 1.0]]);
        assert!(step_points(&old).unwrap_err().contains("'from'"));
        let names = ["m", "from", "vs", "vdd"];
        let same_sign = step_table(&names, &[[1e-9, -1e-6, 1.8, 1.8], [-1e-9, -1e-6, 0.0, 1.8]]);
        assert!(step_points(&same_sign).unwrap_err().contains("both of one sign"));
        let from_zero = step_table(&names, &[[1e-9, 0.0, 1.8, 1.8], [-1e-9, 1e-6, 0.0, 1.8]]);
        assert!(step_points(&from_zero).unwrap_err().contains("no sign"));
    }

    #[test]
    fn dc_sweep_to_two_microamperes_reads_like_one() {
        let mut table = sweep(Direction::Up, 4e-10);
        let last = table.rows.len() - 1;
        table.rows[0][1] = -2e-6;
        table.rows[last][1] = 2e-6;
        let points = dc_points(&table, Direction::Up).unwrap();
        assert!((resolution(&points).unwrap() - 4e-10).abs() < 1e-15);
        let mut never = sweep(Direction::Up, 3e-6);
        never.rows[last][1] = 2e-6;
        let points = dc_points(&never, Direction::Up).unwrap();
        assert_eq!(resolution(&points).unwrap(), 2e-6);
    }

    #[test]
    fn missing_files_fail() {
        let folder = std::env::temp_dir().join("thera-sign-missing");
        std::fs::create_dir_all(&folder).unwrap();
        assert!(measure(&folder, "").is_err());
    }
}
