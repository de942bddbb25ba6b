//! Current that the current switch routes to OUTP and OUTN, from its DC sweep (`route.txt`).

use std::path::Path;

use super::amplifier::fit_line;
use super::table::Table;

/// Both ends of the sweep, in amperes.
pub const FULL_SCALE: f64 = 2e-6;
/// Inputs at which the routing error is read, with the label of each figure.
pub const TARGETS: [(f64, &str); 6] = [
    (-2e-6, "m2u"),
    (-1e-6, "m1u"),
    (-1e-7, "m0u1"),
    (1e-7, "p0u1"),
    (1e-6, "p1u"),
    (2e-6, "p2u"),
];
/// A row this close to a target stands for it, and inputs under this magnitude have no sign.
pub const SAME_INPUT: f64 = 1e-12;
/// Largest step of the sweep, 20 nA with room for rounding.
pub const MAX_STEP: f64 = 20.5e-9;
pub const MIN_SIDE_POINTS: usize = 50;

/// Figures of one sweep. Errors and deviations are in percent, currents in amperes.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    /// Error at each of `TARGETS`, in that order.
    pub errors_pct: [f64; 6],
    pub error_pct: f64,
    pub error_worst_input: f64,
    pub deviation_positive_pct: f64,
    pub deviation_negative_pct: f64,
    pub deviation_pct: f64,
    pub wrong_sign: f64,
}

impl Reading {
    /// Largest error at the targets of one sign: I+ at OUTP or I- at OUTN.
    pub fn error_of_sign(&self, positive: bool) -> f64 {
        TARGETS
            .iter()
            .zip(self.errors_pct)
            .filter(|((target, _), _)| (*target > 0.0) == positive)
            .map(|(_, error)| error)
            .fold(0.0, f64::max)
    }

    /// Every figure as printed: name and value in its unit.
    pub fn figures(&self) -> Vec<(String, f64)> {
        let mut figures = vec![
            ("route_error_pct".to_string(), self.error_pct),
            ("route_error_worst_iin_ua".to_string(), self.error_worst_input * 1e6),
        ];
        for ((_, label), error) in TARGETS.iter().zip(self.errors_pct) {
            figures.push((format!("route_error_{label}_pct"), error));
        }
        figures.push(("route_error_positive_pct".to_string(), self.error_of_sign(true)));
        figures.push(("route_error_negative_pct".to_string(), self.error_of_sign(false)));
        figures.extend([
            ("route_deviation_pct".to_string(), self.deviation_pct),
            ("route_deviation_positive_pct".to_string(), self.deviation_positive_pct),
            ("route_deviation_negative_pct".to_string(), self.deviation_negative_pct),
            ("wrong_sign_na".to_string(), self.wrong_sign * 1e9),
        ]);
        figures
    }
}

struct Sweep {
    iin: Vec<f64>,
    ioutp: Vec<f64>,
    ioutn: Vec<f64>,
}

impl Sweep {
    /// The input of the row at a target input, which must lie within 1 pA of it, and the current
    /// routed to the terminal of its sign.
    fn at(&self, target: f64) -> Result<(f64, f64), String> {
        let nearest = (0..self.iin.len())
            .min_by(|&a, &b| (self.iin[a] - target).abs().total_cmp(&(self.iin[b] - target).abs()))
            .ok_or("no rows")?;
        let input = self.iin[nearest];
        if (input - target).abs() > SAME_INPUT {
            return Err(format!("no row within 1 pA of {target:e} A, the nearest is at {input:e} A"));
        }
        Ok((input, if target > 0.0 { self.ioutp[nearest] } else { self.ioutn[nearest] }))
    }

    /// Input magnitudes of one side and the current routed for each. A row within 1 pA of zero
    /// belongs to both sides.
    fn side(&self, positive: bool) -> (Vec<f64>, Vec<f64>) {
        let routed = if positive { &self.ioutp } else { &self.ioutn };
        self.iin
            .iter()
            .zip(routed)
            .filter(|(i, _)| {
                let signed = if positive { **i } else { -**i };
                signed >= -SAME_INPUT && signed <= FULL_SCALE + SAME_INPUT
            })
            .map(|(i, r)| (i.abs(), *r))
            .unzip()
    }
}

fn read_sweep(table: &Table) -> Result<Sweep, String> {
    let iin = table.column("iin")?;
    let ioutp = table.column("ioutp")?;
    let ioutn = table.column("ioutn")?;
    let vdd = table.column("vdd")?;
    if let Some(k) = vdd.iter().position(|v| !(*v > 0.0)) {
        return Err(format!("a supply of {} V at iin = {:e} A", vdd[k], iin[k]));
    }
    if let Some(pair) = iin.windows(2).find(|p| !(p[1] > p[0])) {
        return Err(format!("iin does not rise from {:e} A to {:e} A", pair[0], pair[1]));
    }

    let (first, last) = (iin[0], iin[iin.len() - 1]);
    if first > -FULL_SCALE + SAME_INPUT || last < FULL_SCALE - SAME_INPUT {
        return Err(format!("the sweep runs from {first:e} A to {last:e} A, short of -2 uA to +2 uA"));
    }

    let sweep = Sweep { iin, ioutp, ioutn };
    for (positive, span) in [(true, "0 to +2 uA"), (false, "-2 uA to 0")] {
        let count = sweep.side(positive).0.len();
        if count < MIN_SIDE_POINTS {
            return Err(format!("{count} points from {span}, fewer than {MIN_SIDE_POINTS}"));
        }
    }
    let (step, at) = sweep
        .iin
        .windows(2)
        .map(|p| (p[1] - p[0], p[0]))
        .fold((0.0, 0.0), |worst, s| if s.0 > worst.0 { s } else { worst });
    if step > MAX_STEP {
        return Err(format!("a step of {step:.3e} A from {at:e} A, coarser than 20 nA"));
    }
    Ok(sweep)
}

/// Error at each target input, in percent of the input.
fn errors(sweep: &Sweep) -> Result<[f64; 6], String> {
    let mut errors = [0.0; 6];
    for (k, (target, _)) in TARGETS.iter().enumerate() {
        let (input, routed) = sweep.at(*target)?;
        errors[k] = 100.0 * (routed - input.abs()).abs() / input.abs();
    }
    Ok(errors)
}

/// Largest distance of one side from its least-squares line, in percent of full scale.
fn deviation(sweep: &Sweep, positive: bool) -> Result<f64, String> {
    let (input, routed) = sweep.side(positive);
    let line = fit_line(&input, &routed)?;
    let largest = input.iter().zip(&routed).map(|(&x, &y)| (y - line.at(x)).abs()).fold(0.0, f64::max);
    Ok(100.0 * largest / FULL_SCALE)
}

/// Largest current at the terminal of the wrong sign, or flowing the wrong way at the right one.
fn wrong_sign(sweep: &Sweep) -> f64 {
    let mut worst: f64 = 0.0;
    for k in 0..sweep.iin.len() {
        let (right, wrong) = match sweep.iin[k] {
            i if i >= SAME_INPUT => (sweep.ioutp[k], sweep.ioutn[k]),
            i if i <= -SAME_INPUT => (sweep.ioutn[k], sweep.ioutp[k]),
            _ => continue,
        };
        worst = worst.max(wrong.abs()).max(-right);
    }
    worst
}

pub fn read(table: &Table) -> Result<Reading, String> {
    let sweep = read_sweep(table)?;
    let errors_pct = errors(&sweep)?;
    let mut worst = 0;
    for k in 1..errors_pct.len() {
        if errors_pct[k] > errors_pct[worst] {
            worst = k;
        }
    }
    let deviation_positive_pct = deviation(&sweep, true)?;
    let deviation_negative_pct = deviation(&sweep, false)?;
    Ok(Reading {
        errors_pct,
        error_pct: errors_pct[worst],
        error_worst_input: TARGETS[worst].0,
        deviation_positive_pct,
        deviation_negative_pct,
        deviation_pct: deviation_positive_pct.max(deviation_negative_pct),
        wrong_sign: wrong_sign(&sweep),
    })
}

/// Largest change of the routed current at the target inputs when the terminals move from the
/// bench's level (`high`) to another (`low`), in percent of the value at the bench's level, with
/// the input where it occurred.
pub fn level(high: &Table, low: &Table) -> Result<(f64, f64), String> {
    let (high, low) = (read_sweep(high)?, read_sweep(low)?);
    let mut worst = (f64::NEG_INFINITY, 0.0);
    for (target, _) in TARGETS {
        let (reference, moved) = (high.at(target)?.1, low.at(target)?.1);
        if !(reference > 0.0) {
            return Err(format!("no current routed at {target:e} A"));
        }
        let change = 100.0 * (moved - reference).abs() / reference;
        if change > worst.0 {
            worst = (change, target);
        }
    }
    Ok(worst)
}

/// Reads `route.txt` and `route_low.txt` in a run folder: the change of the routed current.
pub fn measure_level(folder: &Path) -> Result<(f64, f64), String> {
    let high = Table::load(&folder.join("route.txt"))?;
    let low = Table::load(&folder.join("route_low.txt"))?;
    level(&high, &low).map_err(|e| format!("{}: {e}", folder.display()))
}

/// Reads one sweep's table in a run folder.
fn measure_table(folder: &Path, file: &str) -> Result<Reading, String> {
    let path = folder.join(file);
    let table = Table::load(&path)?;
    read(&table).map_err(|e| format!("{}: {e}", path.display()))
}

/// Reads `route_low.txt`, the sweep with both terminals at the lower level, in a run folder.
pub fn measure_low(folder: &Path) -> Result<Reading, String> {
    measure_table(folder, "route_low.txt")
}

/// Reads `route_high.txt`, the sweep with both terminals at the upper level, in a run folder.
pub fn measure_high(folder: &Path) -> Result<Reading, String> {
    measure_table(folder, "route_high.txt")
}

/// Reads `route.txt` in a run folder.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    measure_table(folder, "route.txt")
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An ideal switch over the bench's grid, with a supply column.
    fn ideal() -> Table {
        let rows = (0..=200)
            .map(|k| {
                let i = (k as f64 - 100.0) * 20e-9;
                vec![k as f64, i, i.max(0.0), (-i).max(0.0), 1.8]
            })
            .collect();
        Table {
            names: ["v-sweep", "iin", "ioutp", "ioutn", "vdd"].map(String::from).to_vec(),
            rows,
        }
    }

    #[test]
    fn ideal_switch_reads_zero() {
        let r = read(&ideal()).unwrap();
        assert!(r.error_pct < 1e-9 && r.deviation_pct < 1e-9 && r.wrong_sign == 0.0, "{r:?}");
    }

    #[test]
    fn zero_row_counts_on_both_sides() {
        let sweep = read_sweep(&ideal()).unwrap();
        assert_eq!(sweep.side(true).0.len(), 101);
        assert_eq!(sweep.side(false).0.len(), 101);
        assert_eq!(sweep.side(false).0[0], 2e-6);
    }

    #[test]
    fn error_at_a_target_row() {
        let mut table = ideal();
        table.rows[150][2] = 1.03e-6;
        table.rows[95][3] = 0.9e-7;
        let r = read(&table).unwrap();
        assert!((r.errors_pct[4] - 3.0).abs() < 1e-9, "{r:?}");
        assert!((r.errors_pct[2] - 10.0).abs() < 1e-9, "{r:?}");
        assert_eq!(r.error_worst_input, -1e-7);
        assert!((r.error_of_sign(true) - 3.0).abs() < 1e-9, "{r:?}");
        assert!((r.error_of_sign(false) - 10.0).abs() < 1e-9, "{r:?}");
    }

    #[test]
    fn error_of_each_sign_in_either_order() {
        for (positive, negative) in [(1.04e-6, 0.98e-6), (1.01e-6, 0.96e-6)] {
            let mut table = ideal();
            table.rows[150][2] = positive;
            table.rows[50][3] = negative;
            let r = read(&table).unwrap();
            assert!((r.error_of_sign(true) - (positive / 1e-6 - 1.0).abs() * 100.0).abs() < 1e-9, "{r:?}");
            assert!((r.error_of_sign(false) - (negative / 1e-6 - 1.0).abs() * 100.0).abs() < 1e-9, "{r:?}");
        }
    }

    #[test]
    fn wrong_way_current_counts() {
        let mut table = ideal();
        table.rows[101][2] = -3e-11;
        assert!((read(&table).unwrap().wrong_sign - 3e-11).abs() < 1e-20);
        let mut table = ideal();
        table.rows[101][2] = 3e-11;
        table.rows[99][3] = -5e-11;
        assert!((read(&table).unwrap().wrong_sign - 5e-11).abs() < 1e-20);
    }

    fn scaled(table: &Table, positive: f64, negative: f64) -> Table {
        let mut out = table.clone();
        for row in out.rows.iter_mut() {
            row[2] *= positive;
            row[3] *= negative;
        }
        out
    }

    #[test]
    fn level_change_just_past_two_percent() {
        let high = ideal();
        let (change, _) = level(&high, &scaled(&high, 1.0201, 1.0)).unwrap();
        assert!(change > 2.0 && change < 2.02, "{change}");
        let (change, _) = level(&high, &scaled(&high, 1.0, 0.9801)).unwrap();
        assert!(change < 2.0 && change > 1.98, "{change}");
    }

    #[test]
    fn level_change_takes_the_larger_side_in_either_order() {
        let high = ideal();
        let (a, at_a) = level(&high, &scaled(&high, 1.03, 1.01)).unwrap();
        let (b, at_b) = level(&high, &scaled(&high, 1.01, 1.03)).unwrap();
        assert!((a - 3.0).abs() < 1e-9 && (b - 3.0).abs() < 1e-9, "{a} {b}");
        assert!(at_a > 0.0 && at_b < 0.0);
    }

    #[test]
    fn level_change_needs_current_at_the_bench_level() {
        let dead = scaled(&ideal(), 0.0, 1.0);
        assert!(level(&dead, &ideal()).is_err());
    }
}
