//! Reach and linearity of the current amplifier's offset trim from its input sweeps at three ITRIM
//! levels and both VS signs (`trim_*.txt`).

use std::path::Path;

use super::amplifier::{self, SAME_VOLTAGE, Sweep};
use super::table::Table;

/// The ITRIM levels of the bench, in amperes into the pin, in rising order.
pub const LEVELS: [f64; 3] = [-0.25e-6, 0.0, 0.25e-6];
/// How far a level may sit from its place, as a share of the trim end.
pub const LEVEL_TOLERANCE: f64 = 1e-3;
/// The most ITRIM may wander within a table, in amperes. The bench writes the same value on
/// every row, so this only allows for the printed digits.
pub const HELD_SPREAD: f64 = 1e-12;

/// One input sweep at a held ITRIM.
#[derive(Clone, Debug, PartialEq)]
pub struct TrimSweep {
    pub sweep: Sweep,
    pub trim: f64,
    /// Input at which the least-squares line crosses zero output, A.
    pub offset: f64,
}

/// Reads one sweep from -1 uA to +1 uA. Every error names `source`.
pub fn read_sweep(table: &Table, source: &str) -> Result<TrimSweep, String> {
    let sweep = amplifier::read_sweep(table, source)?;
    let read = || -> Result<TrimSweep, String> {
        let itrim = table.column("itrim")?;
        let lowest = itrim.iter().cloned().fold(f64::INFINITY, f64::min);
        let highest = itrim.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        if highest - lowest > HELD_SPREAD {
            return Err(format!("ITRIM moves from {lowest:e} A to {highest:e} A, so it is not held"));
        }
        if sweep.slope == 0.0 {
            return Err("a slope of zero leaves the offset without an input value".into());
        }
        let offset = -sweep.intercept / sweep.slope;
        Ok(TrimSweep { sweep: sweep.clone(), trim: (lowest + highest) / 2.0, offset })
    };
    read().map_err(|e| format!("{source}: {e}"))
}

/// The offset shift of one trim end, from the offset at zero ITRIM of the same VS sign.
#[derive(Clone, Debug, PartialEq)]
pub struct Shift {
    pub vs_high: bool,
    pub trim: f64,
    /// A, referred to the input.
    pub shift: f64,
    pub nonlinearity_pct: f64,
}

/// Figures of one bench run. Currents in amperes, the nonlinearity in percent.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub range: f64,
    pub nonlinearity_pct: f64,
    /// VS high at -0.25 and +0.25 uA, then VS low.
    pub shifts: [Shift; 4],
    /// Untrimmed offsets, VS high then low.
    pub offsets: [f64; 2],
}

/// The three sweeps of one VS sign, in the order of `LEVELS`.
fn levels_of<'a>(sweeps: &'a [TrimSweep], vs_high: bool) -> Result<[&'a TrimSweep; 3], String> {
    let sign = if vs_high { "high" } else { "low" };
    let slack = LEVEL_TOLERANCE * LEVELS[2];
    let mut found = Vec::new();
    for level in LEVELS {
        let matching: Vec<&TrimSweep> =
            sweeps.iter().filter(|s| s.sweep.vs_high == vs_high && (s.trim - level).abs() <= slack).collect();
        match matching.as_slice() {
            [one] => found.push(*one),
            [] => return Err(format!("no sweep with VS {sign} at ITRIM = {:.0} nA", level * 1e9)),
            _ => {
                let names: Vec<&str> = matching.iter().map(|s| s.sweep.source.as_str()).collect();
                return Err(format!(
                    "{} sweeps with VS {sign} at ITRIM = {:.0} nA: {}",
                    matching.len(),
                    level * 1e9,
                    names.join(", ")
                ));
            }
        }
    }
    Ok([found[0], found[1], found[2]])
}

/// The trim range is the reach in the weaker direction over both VS signs. A trim end that moves
/// the offset the same way as the other end reaches nothing in the other direction, so two
/// shifts of one sign give a range of zero rather than the smaller magnitude.
pub fn reading(sweeps: &[TrimSweep]) -> Result<Reading, String> {
    if sweeps.len() != 2 * LEVELS.len() {
        let names: Vec<&str> = sweeps.iter().map(|s| s.sweep.source.as_str()).collect();
        return Err(format!("{} sweeps where the bench writes six: {}", sweeps.len(), names.join(", ")));
    }
    for s in sweeps {
        if !LEVELS.iter().any(|l| (s.trim - l).abs() <= LEVEL_TOLERANCE * LEVELS[2]) {
            return Err(format!("{}: ITRIM of {:.3} nA, not -250, 0 or +250 nA", s.sweep.source, s.trim * 1e9));
        }
        if (s.sweep.vc - sweeps[0].sweep.vc).abs() >= SAME_VOLTAGE {
            return Err(format!(
                "{} is at VC = {} V and {} at {} V",
                s.sweep.source, s.sweep.vc, sweeps[0].sweep.source, sweeps[0].sweep.vc
            ));
        }
    }

    let mut shifts = Vec::new();
    let mut offsets = [0.0; 2];
    let mut range = f64::INFINITY;
    for (k, vs_high) in [true, false].into_iter().enumerate() {
        let [minus, zero, plus] = levels_of(sweeps, vs_high)?;
        offsets[k] = zero.offset;
        let (minus_shift, plus_shift) = (minus.offset - zero.offset, plus.offset - zero.offset);
        let up = minus_shift.max(plus_shift).max(0.0);
        let down = (-minus_shift.min(plus_shift)).max(0.0);
        range = range.min(up.min(down));
        for (end, shift) in [(minus, minus_shift), (plus, plus_shift)] {
            shifts.push(Shift { vs_high, trim: end.trim, shift, nonlinearity_pct: end.sweep.nonlinearity_pct });
        }
    }
    let nonlinearity_pct = shifts.iter().map(|s| s.nonlinearity_pct).fold(0.0, f64::max);
    Ok(Reading {
        range,
        nonlinearity_pct,
        shifts: [shifts[0].clone(), shifts[1].clone(), shifts[2].clone(), shifts[3].clone()],
        offsets,
    })
}

/// The figures of every `trim_*.txt` of a run folder.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    reading(&super::table::load_sweeps(folder, "trim_", read_sweep)?)
}
