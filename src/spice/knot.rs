//! Continuity of the LBF's output at its knot, from the sign bench's two knot sweeps.

use std::path::Path;

use super::amplifier::{Line, fit_line};
use super::table::{Table, spread};

pub const FILES: [&str; 2] = ["sign_knot_up.txt", "sign_knot_down.txt"];
/// Each side's window of |e|, in amperes. Points nearer the knot sit on its corner.
pub const NEAR: f64 = 5e-9;
pub const FAR: f64 = 40e-9;
pub const MIN_POINTS: usize = 20;
/// Largest step of e within a window, 1 nA with room for rounding.
pub const MAX_STEP: f64 = 1.05e-9;
/// The most IPEAK may wander within a table, in amperes. The bench writes the same value on
/// every row, so this only allows for the printed digits.
pub const HELD_SPREAD: f64 = 1e-12;
/// Least difference between the two sweeps' IPEAK.
pub const MIN_SEPARATION: f64 = 0.5e-6;
/// IPEAK at which the trimmed step is quoted.
pub const FULL_SCALE: f64 = 2e-6;

/// One knot sweep. Currents in amperes, slopes in A/A.
#[derive(Clone, Debug, PartialEq)]
pub struct KnotSweep {
    pub source: String,
    pub peak: f64,
    pub left: Line,
    pub right: Line,
}

impl KnotSweep {
    /// Right line less left line at e = 0.
    pub fn step(&self) -> f64 {
        self.right.intercept - self.left.intercept
    }

    pub fn gain_sum(&self) -> f64 {
        self.left.slope.abs() + self.right.slope.abs()
    }
}

/// Figures of one bench run, in amperes.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    /// The sweep at the lower IPEAK, then the one at the higher.
    pub low: KnotSweep,
    pub high: KnotSweep,
    /// Change of the step with IPEAK, A/A.
    pub proportional: f64,
    /// Step left at zero IPEAK, signed.
    pub offset_step: f64,
    /// Step at full-scale IPEAK with the offsets trimmed out.
    pub knot_step: f64,
    pub knot_shift: f64,
    pub untrimmed_knot_shift: f64,
}

impl Reading {
    /// Figures to print, in nA, with the gains of the higher sweep.
    pub fn figures(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("knot_step_na", self.knot_step * 1e9),
            ("knot_shift_na", self.knot_shift * 1e9),
            ("knot_offset_step_na", self.offset_step * 1e9),
            ("untrimmed_knot_shift_na", self.untrimmed_knot_shift * 1e9),
            ("knot_gain_left", self.high.left.slope.abs()),
            ("knot_gain_right", self.high.right.slope.abs()),
        ]
    }
}

/// Line through the points with `lowest <= e <= highest`.
fn side(e: &[f64], iout: &[f64], lowest: f64, highest: f64) -> Result<Line, String> {
    let mut points: Vec<(f64, f64)> =
        e.iter().zip(iout).filter(|(x, _)| (lowest..=highest).contains(*x)).map(|(&x, &y)| (x, y)).collect();
    let window = format!("{:.0} nA to {:.0} nA", lowest * 1e9, highest * 1e9);
    if points.len() < MIN_POINTS {
        return Err(format!("{} points from {window}, fewer than {MIN_POINTS}", points.len()));
    }
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if let Some(pair) = points.windows(2).find(|p| p[1].0 - p[0].0 > MAX_STEP) {
        return Err(format!(
            "a step of {:.3} nA from {:e} A within {window}, coarser than 1 nA",
            (pair[1].0 - pair[0].0) * 1e9,
            pair[0].0
        ));
    }
    let (x, y): (Vec<f64>, Vec<f64>) = points.into_iter().unzip();
    fit_line(&x, &y)
}

/// Reads one knot sweep. Every error names `source`.
pub fn read_sweep(table: &Table, source: &str) -> Result<KnotSweep, String> {
    let read = || -> Result<KnotSweep, String> {
        let e = table.column("iin")?;
        let iout = table.column("iout")?;
        let ipeak = table.column("ipeak")?;

        let (lowest, highest) = spread(&ipeak);
        if highest - lowest > HELD_SPREAD {
            return Err(format!("IPEAK moves from {lowest:e} A to {highest:e} A, so it is not held"));
        }
        let peak = (lowest + highest) / 2.0;
        if !(peak > 0.0) {
            return Err(format!("an IPEAK of {peak:e} A"));
        }

        let left = side(&e, &iout, -FAR, -NEAR).map_err(|error| format!("left of the knot: {error}"))?;
        let right = side(&e, &iout, NEAR, FAR).map_err(|error| format!("right of the knot: {error}"))?;
        // A flat side also lands here, which keeps the sum of the gains above zero.
        if !(left.slope > 0.0) {
            return Err(format!("the left line does not rise towards the knot (slope {:.6})", left.slope));
        }
        if !(right.slope < 0.0) {
            return Err(format!("the right line does not fall from the knot (slope {:.6})", right.slope));
        }
        Ok(KnotSweep { source: source.to_string(), peak, left, right })
    };
    read().map_err(|e| format!("{source}: {e}"))
}

/// Splits the steps of two sweeps at different IPEAK into the part that grows with IPEAK, from
/// the two copies of IPEAK differing, and the part that does not, from the amplifiers' offsets.
/// The offset trims take out the second part, so the knot shift is the first at full scale over
/// the sum of the gains. The order of the sweeps does not matter.
pub fn reading(first: KnotSweep, second: KnotSweep) -> Result<Reading, String> {
    let (low, high) = if first.peak <= second.peak { (first, second) } else { (second, first) };
    if high.peak - low.peak < MIN_SEPARATION {
        return Err(format!(
            "{} and {} hold IPEAK at {:.3} uA and {:.3} uA, closer than 0.5 uA, so the step cannot be split",
            low.source,
            high.source,
            low.peak * 1e6,
            high.peak * 1e6
        ));
    }
    let gains = high.gain_sum();
    if !(gains > 0.0) {
        return Err(format!("{}: the gains of both sides add up to zero", high.source));
    }

    let proportional = (high.step() - low.step()) / (high.peak - low.peak);
    let offset_step = low.step() - proportional * low.peak;
    let knot_step = proportional.abs() * FULL_SCALE;
    Ok(Reading {
        proportional,
        offset_step,
        knot_step,
        knot_shift: knot_step / gains,
        untrimmed_knot_shift: high.step().abs() / gains,
        low,
        high,
    })
}

/// Reads both knot sweeps of a run folder.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    let [up, down] = FILES.map(|file| {
        let path = folder.join(file);
        Table::load(&path).and_then(|table| read_sweep(&table, file))
    });
    reading(up?, down?)
}
