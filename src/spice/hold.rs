//! VS and the LBF's output with IIN held just off the knot, from the hold bench's transient.
//!
//! A hold is a run of rows whose level (e, the input less the knot) stays at one value within
//! `NEAR` of the knot. Over the last `WINDOW` of each hold VS must not cross mid-rail, and the
//! output's mean is read against IPEAK: at the knot the cell sinks about IPEAK.

use std::path::Path;

use super::table::Table;

pub const FILE: &str = "hold.txt";
/// Least length of a hold, with room for the printed digits of its ends.
pub const HOLD: f64 = 39.99e-6;
/// The judged end of each hold.
pub const WINDOW: f64 = 30e-6;
/// A level within this of the knot is a hold; the steps' full-scale levels are not.
pub const NEAR: f64 = 2e-9;
/// Levels under this magnitude have no sign.
pub const ZERO: f64 = 1e-12;
/// Largest time step allowed within a window: 20 ns with room for the printed digits.
pub const MAX_STEP: f64 = 20.2e-9;

/// What one hold gave over its window.
#[derive(Clone, Debug, PartialEq)]
pub struct Hold {
    /// e during the hold, in amperes.
    pub level: f64,
    /// Crossings of VS through half the supply.
    pub crossings: usize,
    /// Time-weighted mean of the output and of IPEAK over the window, in amperes.
    pub output: f64,
    pub peak: f64,
}

impl Hold {
    /// The output's distance from IPEAK, in percent of IPEAK.
    pub fn error_pct(&self) -> f64 {
        (self.output - self.peak).abs() / self.peak * 100.0
    }
}

/// Time-weighted mean of `values` over `time`, by the trapezoid rule.
fn mean(time: &[f64], values: &[f64]) -> f64 {
    let area: f64 = (1..time.len()).map(|k| (time[k] - time[k - 1]) * (values[k] + values[k - 1]) / 2.0).sum();
    area / (time[time.len() - 1] - time[0])
}

/// Crossings of `vs` through half of `vdd`, from one row to the next.
fn crossings(vs: &[f64], vdd: &[f64]) -> usize {
    let high: Vec<bool> = vs.iter().zip(vdd).map(|(v, d)| *v >= d / 2.0).collect();
    high.windows(2).filter(|pair| pair[0] != pair[1]).count()
}

/// Every hold of a table with the columns time, level, vs, vdd, iout and ipeak.
pub fn holds(table: &Table) -> Result<Vec<Hold>, String> {
    let time = table.column("time")?;
    let level = table.column("level")?;
    let vs = table.column("vs")?;
    let vdd = table.column("vdd")?;
    let output = table.column("iout")?;
    let peak = table.column("ipeak")?;
    if let Some(k) = (1..time.len()).find(|&k| time[k] <= time[k - 1]) {
        return Err(format!("time does not rise at row {k} ({:e} s after {:e} s)", time[k], time[k - 1]));
    }
    // runs of rows at one level near the knot
    let mut runs: Vec<(usize, usize)> = Vec::new();
    let mut k = 0;
    while k < time.len() {
        if level[k].abs() > NEAR {
            k += 1;
            continue;
        }
        let start = k;
        while k + 1 < time.len() && level[k + 1] == level[start] {
            k += 1;
        }
        runs.push((start, k));
        k += 1;
    }
    let mut found = Vec::new();
    for (start, end) in runs {
        let length = time[end] - time[start];
        if level[start].abs() < ZERO {
            return Err(format!("a hold at {:e} A from {:e} s, which has no sign", level[start], time[start]));
        }
        if length < HOLD {
            return Err(format!(
                "the hold at {:e} A from {:e} s lasts {:.3} us, short of 40 us",
                level[start],
                time[start],
                length * 1e6
            ));
        }
        let first = (start..=end)
            .find(|&r| time[r] >= time[end] - WINDOW)
            .expect("the hold's last row lies in its window");
        let rows = first..end + 1;
        if let Some(r) = (first + 1..=end).find(|&r| time[r] - time[r - 1] > MAX_STEP) {
            return Err(format!(
                "a time step of {:.1} ns at {:e} s, coarser than 20 ns",
                (time[r] - time[r - 1]) * 1e9,
                time[r]
            ));
        }
        if vdd[rows.clone()].iter().any(|v| !(*v > 0.0)) {
            return Err(format!("a supply of zero or less in the hold at {:e} A", level[start]));
        }
        let hold = Hold {
            level: level[start],
            crossings: crossings(&vs[rows.clone()], &vdd[rows.clone()]),
            output: mean(&time[rows.clone()], &output[rows.clone()]),
            peak: mean(&time[rows.clone()], &peak[rows]),
        };
        if !(hold.peak > 0.0) {
            return Err(format!("IPEAK of {:e} A in the hold at {:e} A", hold.peak, hold.level));
        }
        found.push(hold);
    }
    for (sign, name) in [(1.0, "above"), (-1.0, "below")] {
        if !found.iter().any(|h| h.level * sign > 0.0) {
            return Err(format!("no hold {name} the knot"));
        }
    }
    Ok(found)
}

/// Figures of one run.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub holds: Vec<Hold>,
}

impl Reading {
    /// Most crossings in any one hold's window.
    pub fn crossings(&self) -> usize {
        self.holds.iter().map(|h| h.crossings).max().unwrap_or(0)
    }

    /// Largest distance of the output's mean from IPEAK, in percent.
    pub fn error_pct(&self) -> f64 {
        self.holds.iter().map(Hold::error_pct).fold(0.0, f64::max)
    }
}

pub fn measure(folder: &Path) -> Result<Reading, String> {
    let table = Table::load(&folder.join(FILE))?;
    let holds = holds(&table).map_err(|e| format!("{FILE}: {e}"))?;
    Ok(Reading { holds })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A table of holds at `levels`, each 10 us at the opposite 1 uA and then `hold` seconds at
    /// its level, in 10 ns steps. `vs` and `iout` give VS and the output at a time within a hold.
    fn table(levels: &[f64], hold: f64, vs: impl Fn(usize, f64) -> f64, iout: impl Fn(usize, f64) -> f64) -> Table {
        let step: f64 = 10e-9;
        let mut rows = Vec::new();
        let mut t = 0.0;
        for (n, &level) in levels.iter().enumerate() {
            let before = (10e-6 / step).round() as usize;
            for _ in 0..before {
                let right = if level > 0.0 { 0.0 } else { 1.8 };
                rows.push(vec![t, -level.signum() * 1e-6, right, 1.8, 0.5e-6, 1e-6]);
                t += step;
            }
            let count = (hold / step).round() as usize;
            for k in 0..=count {
                let within = k as f64 * step;
                rows.push(vec![t, level, vs(n, within), 1.8, iout(n, within), 1e-6]);
                if k < count {
                    t += step;
                }
            }
            t += 1e-9;
        }
        Table {
            names: ["time", "level", "vs", "vdd", "iout", "ipeak"].iter().map(|s| s.to_string()).collect(),
            rows,
        }
    }

    fn right(levels: &'static [f64]) -> impl Fn(usize, f64) -> f64 {
        move |n, _| if levels[n] > 0.0 { 1.8 } else { 0.0 }
    }

    const LEVELS: [f64; 2] = [0.25e-9, -0.25e-9];

    #[test]
    fn steady_holds_read_no_crossing_and_their_output() {
        let t = table(&LEVELS, 40e-6, right(&LEVELS), |_, _| 0.99e-6);
        let holds = holds(&t).unwrap();
        assert_eq!(holds.len(), 2);
        assert_eq!(holds[0].crossings, 0);
        assert!((holds[0].error_pct() - 1.0).abs() < 1e-9, "{}", holds[0].error_pct());
    }

    #[test]
    fn a_square_wave_reads_its_crossings_and_its_mean() {
        // VS flips every 2 us, at 1, 3, 5 ... us into the hold: 15 crossings fall in the window
        // from 10 to 40 us (at 11, 13, ... 39 us), which VS spends 15 us high and 15 us low. The
        // output is 3 uA while VS is low and 1 uA while it is high, so its mean is 2 uA against
        // IPEAK's 1 uA, an error of 100 %.
        let toggling = |_: usize, t: f64| if ((t * 1e6 + 1.0) / 2.0).floor() as i64 % 2 == 0 { 1.8 } else { 0.0 };
        let output = move |n: usize, t: f64| if toggling(n, t) > 0.9 { 1e-6 } else { 3e-6 };
        let reading = Reading { holds: holds(&table(&LEVELS, 40e-6, toggling, output)).unwrap() };
        assert_eq!(reading.crossings(), 15);
        assert!((reading.error_pct() - 100.0).abs() < 0.2, "{}", reading.error_pct());
    }

    #[test]
    fn one_crossing_just_inside_the_window_counts() {
        // VS of the +0.25 nA hold dips below mid-rail once, 10.1 us into the hold, and comes back
        // 100 ns later: two crossings. The same dip at 9.8 us ends before the window.
        for (at, count) in [(10.1e-6, 2), (9.8e-6, 0)] {
            let dipped = move |n: usize, t: f64| n == 0 && t >= at && t < at + 100e-9;
            let vs = move |n: usize, t: f64| if dipped(n, t) { 0.8 } else { right(&LEVELS)(n, t) };
            let reading = Reading { holds: holds(&table(&LEVELS, 40e-6, vs, |_, _| 1e-6)).unwrap() };
            assert_eq!(reading.crossings(), count, "dip at {at:e} s");
        }
    }

    #[test]
    fn output_just_past_five_percent() {
        for (value, past) in [(0.9499e-6, true), (0.9501e-6, false), (1.0501e-6, true)] {
            let reading = Reading { holds: holds(&table(&LEVELS, 40e-6, right(&LEVELS), move |_, _| value)).unwrap() };
            assert_eq!(reading.error_pct() > 5.0, past, "{value:e}: {}", reading.error_pct());
        }
    }

    #[test]
    fn worst_hold_in_either_order() {
        for order in [[0usize, 1], [1, 0]] {
            let vs = move |n: usize, t: f64| {
                let toggles = if n == order[0] { 2e-6 } else { 5e-6 };
                if (t / toggles + 0.25).floor() as i64 % 2 == 0 { 1.8 } else { 0.0 }
            };
            let output = move |n: usize, _: f64| if n == order[0] { 1.2e-6 } else { 0.97e-6 };
            let reading = Reading { holds: holds(&table(&LEVELS, 40e-6, vs, output)).unwrap() };
            // in the window from 10 to 40 us, flips every 2 us (at 11.5 ... 39.5 us) give 15
            // crossings and flips every 5 us (at 13.75 ... 38.75 us) give 6
            assert_eq!(reading.crossings(), 15);
            assert!((reading.error_pct() - 20.0).abs() < 1e-6, "{}", reading.error_pct());
        }
    }

    #[test]
    fn short_holds_coarse_steps_and_one_sided_tables_fail() {
        let short = table(&LEVELS, 39.9e-6, right(&LEVELS), |_, _| 1e-6);
        assert!(holds(&short).unwrap_err().contains("short of 40 us"));
        let one_sided = table(&[0.25e-9, 0.5e-9], 40e-6, |_, _| 1.8, |_, _| 1e-6);
        assert!(holds(&one_sided).unwrap_err().contains("no hold below"));
        let mut coarse = table(&LEVELS, 40e-6, right(&LEVELS), |_, _| 1e-6);
        let last = coarse.rows.len() - 1;
        coarse.rows.remove(last - 5);
        coarse.rows.remove(last - 5);
        coarse.rows.remove(last - 5);
        assert!(holds(&coarse).unwrap_err().contains("coarser than 20 ns"));
    }

    #[test]
    fn garbled_tables_fail() {
        let mut backwards = table(&LEVELS, 40e-6, right(&LEVELS), |_, _| 1e-6);
        backwards.rows.swap(100, 101);
        assert!(holds(&backwards).unwrap_err().contains("does not rise"));
        let mut unnamed = table(&LEVELS, 40e-6, right(&LEVELS), |_, _| 1e-6);
        unnamed.names[4] = "out".into();
        assert!(holds(&unnamed).unwrap_err().contains("'iout'"));
        let mut no_peak = table(&LEVELS, 40e-6, right(&LEVELS), |_, _| 1e-6);
        for row in &mut no_peak.rows {
            row[5] = 0.0;
        }
        assert!(holds(&no_peak).unwrap_err().contains("IPEAK"));
        let folder = std::env::temp_dir().join("thera-hold-missing");
        std::fs::create_dir_all(&folder).unwrap();
        assert!(measure(&folder).is_err());
    }
}
