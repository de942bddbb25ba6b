//! Gain, nonlinearity and offset of the current amplifier from its DC sweeps (`amp_*.txt`).

use std::path::Path;

use super::sign::{HIGH_FRACTION, LOW_FRACTION};
use super::table::{Table, spread};

/// Both ends of every sweep, in amperes.
pub const FULL_SCALE: f64 = 1e-6;
/// How far an end of the sweep may sit from full scale, as a share of it.
pub const REACH_TOLERANCE: f64 = 1e-3;
pub const MIN_POINTS: usize = 11;
/// Two voltages closer than this are the same VC point, and VC or VS may wander this much within
/// a sweep.
pub const SAME_VOLTAGE: f64 = 1e-3;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Line {
    pub slope: f64,
    pub intercept: f64,
}

impl Line {
    pub fn at(&self, x: f64) -> f64 {
        self.slope * x + self.intercept
    }
}

/// Least-squares line of y against x. The sums are taken about the means because the currents
/// are around 1e-6 and their raw squares would lose digits.
pub fn fit_line(x: &[f64], y: &[f64]) -> Result<Line, String> {
    if x.len() != y.len() {
        return Err(format!("{} x values against {} y values", x.len(), y.len()));
    }
    if x.len() < 2 {
        return Err("a line needs two points".into());
    }
    let count = x.len() as f64;
    let x_mean = x.iter().sum::<f64>() / count;
    let y_mean = y.iter().sum::<f64>() / count;
    let mut sxx = 0.0;
    let mut sxy = 0.0;
    for (a, b) in x.iter().zip(y) {
        sxx += (a - x_mean) * (a - x_mean);
        sxy += (a - x_mean) * (b - y_mean);
    }
    if !(sxx > 0.0) {
        return Err("every x value is the same".into());
    }
    let slope = sxy / sxx;
    Ok(Line { slope, intercept: y_mean - slope * x_mean })
}

/// What one sweep gives.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub source: String,
    pub vc: f64,
    pub vs_high: bool,
    pub slope: f64,
    /// Output of the least-squares line at zero input, in amperes.
    pub intercept: f64,
    pub nonlinearity_pct: f64,
    /// Output at zero input, in amperes.
    pub zero_output: f64,
}

impl Sweep {
    /// Gain counted positive when its sign is the one VS asks for.
    pub fn signed_gain(&self) -> f64 {
        if self.vs_high { self.slope } else { -self.slope }
    }
}

/// The middle of `values`, which may wander less than `SAME_VOLTAGE` within a sweep.
pub(crate) fn constant(values: &[f64], name: &str) -> Result<f64, String> {
    let (lowest, highest) = spread(values);
    if highest - lowest >= SAME_VOLTAGE {
        return Err(format!("{name} moves from {lowest} V to {highest} V within the sweep"));
    }
    Ok((lowest + highest) / 2.0)
}

fn vs_level(vs: &[f64], vdd: &[f64]) -> Result<bool, String> {
    let mut high = None;
    for (&v, &supply) in vs.iter().zip(vdd) {
        if !(supply > 0.0) {
            return Err(format!("a supply of {supply} V"));
        }
        let level = if v >= HIGH_FRACTION * supply {
            true
        } else if v <= LOW_FRACTION * supply {
            false
        } else {
            return Err(format!("VS of {v} V is neither high nor low at a supply of {supply} V"));
        };
        if high.is_some_and(|h| h != level) {
            return Err("VS changes level within the sweep".into());
        }
        high = Some(level);
    }
    high.ok_or_else(|| "no rows".to_string())
}

fn check_input(iin: &[f64]) -> Result<(), String> {
    if iin.len() < MIN_POINTS {
        return Err(format!("{} points, fewer than {MIN_POINTS}", iin.len()));
    }
    if let Some(pair) = iin.windows(2).find(|p| !(p[1] > p[0])) {
        return Err(format!("iin does not rise from {:e} A to {:e} A", pair[0], pair[1]));
    }
    let (first, last) = (iin[0], iin[iin.len() - 1]);
    let slack = FULL_SCALE * REACH_TOLERANCE;
    if (first + FULL_SCALE).abs() > slack || (last - FULL_SCALE).abs() > slack {
        return Err(format!("the sweep runs from {first:e} A to {last:e} A, not from -1 uA to +1 uA"));
    }
    Ok(())
}

/// Output at zero input, by straight interpolation between the two points around it; a point
/// exactly at zero is taken as it is. The input must rise and hold zero strictly inside its range.
pub fn output_at_zero(iin: &[f64], iout: &[f64]) -> Result<f64, String> {
    if iin.len() != iout.len() {
        return Err(format!("{} inputs against {} outputs", iin.len(), iout.len()));
    }
    let (Some(&first), Some(&last)) = (iin.first(), iin.last()) else {
        return Err("no points".into());
    };
    if let Some(pair) = iin.windows(2).find(|p| !(p[1] > p[0])) {
        return Err(format!("iin does not rise from {:e} A to {:e} A", pair[0], pair[1]));
    }
    if !(first < 0.0 && last > 0.0) {
        return Err(format!("the sweep from {first:e} A to {last:e} A does not hold zero input inside it"));
    }
    let below = iin.iter().rposition(|&x| x <= 0.0).unwrap_or(0);
    let (x0, x1, y0, y1) = (iin[below], iin[below + 1], iout[below], iout[below + 1]);
    if x0 == 0.0 {
        return Ok(y0);
    }
    Ok(y0 - x0 * (y1 - y0) / (x1 - x0))
}

/// Reads one sweep from -1 uA to +1 uA at one VC and VS. The gain is the slope of the
/// least-squares line of iout against iin, and the nonlinearity is the largest distance from that
/// line as a share of the output span. Every error names `source`.
pub fn read_sweep(table: &Table, source: &str) -> Result<Sweep, String> {
    let read = || -> Result<Sweep, String> {
        let iin = table.column("iin")?;
        let iout = table.column("iout")?;
        let vc = table.column("vc")?;
        let vs = table.column("vs")?;
        let vdd = table.column("vdd")?;
        check_input(&iin)?;
        let vc = constant(&vc, "VC")?;
        constant(&vs, "VS")?;
        let vs_high = vs_level(&vs, &vdd)?;

        let line = fit_line(&iin, &iout)?;
        let lowest = iout.iter().cloned().fold(f64::INFINITY, f64::min);
        let highest = iout.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        let span = highest - lowest;
        if !(span > 0.0) {
            return Err("the output does not move, so its linearity cannot be judged".into());
        }
        let deviation = iin.iter().zip(&iout).map(|(&x, &y)| (y - line.at(x)).abs()).fold(0.0, f64::max);
        let zero_output = output_at_zero(&iin, &iout)?;

        Ok(Sweep {
            source: source.to_string(),
            vc,
            vs_high,
            slope: line.slope,
            intercept: line.intercept,
            nonlinearity_pct: 100.0 * deviation / span,
            zero_output,
        })
    };
    read().map_err(|e| format!("{source}: {e}"))
}

/// Figures of one bench run. Gains are dimensionless, the nonlinearity is in percent and its VC
/// in volts, the offsets in amperes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub gain_max: f64,
    pub gain_min: f64,
    pub nonlinearity_pct: f64,
    pub gain_top_vs_high: f64,
    pub gain_top_vs_low: f64,
    pub gain_bottom_vs_high: f64,
    pub gain_bottom_vs_low: f64,
    pub nonlinearity_worst_vc: f64,
    /// Output at zero input at the top of VC, the one of larger magnitude, with its sign.
    pub offset_output: f64,
    /// Output at zero input over the sweep's own slope at the top of VC, the larger magnitude.
    pub offset_input: f64,
}

/// The one sweep of each VS level at a VC point.
fn pair_at<'a>(sweeps: &'a [Sweep], vc: f64, end: &str) -> Result<(&'a Sweep, &'a Sweep), String> {
    let pick = |high: bool| -> Result<&'a Sweep, String> {
        let found: Vec<&Sweep> = sweeps
            .iter()
            .filter(|s| (s.vc - vc).abs() < SAME_VOLTAGE && s.vs_high == high)
            .collect();
        let level = if high { "high" } else { "low" };
        match found.as_slice() {
            [one] => Ok(one),
            [] => Err(format!("no sweep with VS {level} at the {end} VC of {vc} V")),
            _ => Err(format!(
                "{} sweeps with VS {level} at the {end} VC of {vc} V: {}",
                found.len(),
                found.iter().map(|s| s.source.as_str()).collect::<Vec<_>>().join(", ")
            )),
        }
    };
    Ok((pick(true)?, pick(false)?))
}

/// Gains at the highest and lowest VC, where both VS levels must have been swept, and the worst
/// nonlinearity of all sweeps.
pub fn reading(sweeps: &[Sweep]) -> Result<Reading, String> {
    let worst = sweeps
        .iter()
        .reduce(|a, b| if b.nonlinearity_pct > a.nonlinearity_pct { b } else { a })
        .ok_or("no sweeps")?;
    let top = sweeps.iter().map(|s| s.vc).fold(f64::NEG_INFINITY, f64::max);
    let bottom = sweeps.iter().map(|s| s.vc).fold(f64::INFINITY, f64::min);
    if top - bottom < SAME_VOLTAGE {
        return Err(format!("every sweep is at VC = {top} V, so there is no top and bottom"));
    }

    // Points 1 to 2 mV apart would let one sweep count at both ends.
    if let Some(s) = sweeps.iter().find(|s| top - s.vc < SAME_VOLTAGE && s.vc - bottom < SAME_VOLTAGE) {
        return Err(format!("{}: VC of {} V is within 1 mV of both the top and the bottom", s.source, s.vc));
    }

    let (top_high, top_low) = pair_at(sweeps, top, "top")?;
    let (bottom_high, bottom_low) = pair_at(sweeps, bottom, "bottom")?;

    // offsets at the top
    let mut offset_output: f64 = 0.0;
    let mut offset_input: f64 = 0.0;
    for s in [top_high, top_low] {
        if s.slope == 0.0 {
            return Err(format!("{}: a slope of zero leaves the offset without an input value", s.source));
        }
        if s.zero_output.abs() > offset_output.abs() {
            offset_output = s.zero_output;
        }
        offset_input = offset_input.max((s.zero_output / s.slope).abs());
    }

    Ok(Reading {
        gain_max: top_high.signed_gain().min(top_low.signed_gain()),
        gain_min: bottom_high.slope.abs().max(bottom_low.slope.abs()),
        nonlinearity_pct: worst.nonlinearity_pct,
        gain_top_vs_high: top_high.slope,
        gain_top_vs_low: top_low.slope,
        gain_bottom_vs_high: bottom_high.slope,
        gain_bottom_vs_low: bottom_low.slope,
        nonlinearity_worst_vc: worst.vc,
        offset_output,
        offset_input,
    })
}

/// The figures of every `amp_*.txt` of a run folder.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    reading(&super::table::load_sweeps(folder, "amp_", read_sweep)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1.0)
    }

    fn inputs(count: usize) -> Vec<f64> {
        (0..count).map(|k| -FULL_SCALE + 2.0 * FULL_SCALE * k as f64 / (count - 1) as f64).collect()
    }

    fn table(iin: &[f64], iout: &[f64], vc: f64, vs: f64) -> Table {
        let rows = iin
            .iter()
            .zip(iout)
            .enumerate()
            .map(|(k, (&x, &y))| vec![k as f64, x, y, vc, vs, 1.8])
            .collect();
        Table {
            names: ["i-sweep", "iin", "iout", "vc", "vs", "vdd"].map(String::from).to_vec(),
            rows,
        }
    }

    fn line_table(slope: f64, vc: f64, vs: f64) -> Table {
        let iin = inputs(21);
        let iout: Vec<f64> = iin.iter().map(|x| slope * x + 3e-8).collect();
        table(&iin, &iout, vc, vs)
    }

    fn sweep(vc: f64, vs_high: bool, slope: f64, nonlinearity_pct: f64) -> Sweep {
        Sweep { source: format!("vc{vc}-{vs_high}"), vc, vs_high, slope, intercept: 1e-8, nonlinearity_pct, zero_output: 1e-8 }
    }

    #[test]
    fn line_through_three_points() {
        // by hand: means 1 and 1, sxy = 1, sxx = 2
        let line = fit_line(&[0.0, 1.0, 2.0], &[0.0, 2.0, 1.0]).unwrap();
        assert!(close(line.slope, 0.5) && close(line.intercept, 0.5), "{line:?}");
    }

    #[test]
    fn exact_line_is_recovered_at_microamperes() {
        let x = inputs(41);
        let y: Vec<f64> = x.iter().map(|x| -7.25 * x + 4e-7).collect();
        let line = fit_line(&x, &y).unwrap();
        assert!((line.slope + 7.25).abs() < 1e-9, "{line:?}");
        assert!((line.intercept - 4e-7).abs() < 1e-15, "{line:?}");
    }

    #[test]
    fn line_does_not_depend_on_point_order() {
        let x = [1.0, -2.0, 0.5, 3.0];
        let y = [2.0, -1.0, 0.0, 4.5];
        let forward = fit_line(&x, &y).unwrap();
        let mut xr = x;
        let mut yr = y;
        xr.reverse();
        yr.reverse();
        let backward = fit_line(&xr, &yr).unwrap();
        assert!(close(forward.slope, backward.slope) && close(forward.intercept, backward.intercept));
    }

    #[test]
    fn degenerate_lines_fail() {
        assert!(fit_line(&[1.0], &[1.0]).is_err());
        assert!(fit_line(&[1.0, 1.0, 1.0], &[0.0, 1.0, 2.0]).is_err());
        assert!(fit_line(&[0.0, 1.0], &[0.0]).is_err());
    }

    #[test]
    fn clean_line_has_no_nonlinearity() {
        let s = read_sweep(&line_table(8.2, 1.8, 1.8), "t").unwrap();
        assert!((s.slope - 8.2).abs() < 1e-9 && s.vs_high && s.nonlinearity_pct < 1e-6, "{s:?}");
    }

    #[test]
    fn point_count_limit() {
        let iin = inputs(MIN_POINTS);
        assert!(read_sweep(&table(&iin, &iin, 0.0, 1.8), "t").is_ok());
        let iin = inputs(MIN_POINTS - 1);
        assert!(read_sweep(&table(&iin, &iin, 0.0, 1.8), "t").is_err());
    }

    #[test]
    fn reach_limit_at_both_ends() {
        for (end, ok) in [(0.9995, true), (0.9985, false), (1.0005, true), (1.0015, false)] {
            let mut iin = inputs(21);
            let last = iin.len() - 1;
            iin[last] = end * FULL_SCALE;
            assert_eq!(read_sweep(&table(&iin, &iin, 0.0, 1.8), "t").is_ok(), ok, "top end {end}");
            let mut iin = inputs(21);
            iin[0] = -end * FULL_SCALE;
            assert_eq!(read_sweep(&table(&iin, &iin, 0.0, 1.8), "t").is_ok(), ok, "bottom end {end}");
        }
    }

    #[test]
    fn input_must_rise_strictly() {
        let mut iin = inputs(21);
        iin[10] = iin[9];
        let e = read_sweep(&table(&iin, &inputs(21), 0.0, 1.8), "t").unwrap_err();
        assert!(e.contains("does not rise"), "{e}");
        let mut iin = inputs(21);
        iin.swap(4, 5);
        assert!(read_sweep(&table(&iin, &inputs(21), 0.0, 1.8), "t").is_err());
    }

    #[test]
    fn vs_levels_at_their_limits() {
        assert!(read_sweep(&line_table(8.0, 1.8, 0.8 * 1.8), "t").unwrap().vs_high);
        assert!(!read_sweep(&line_table(-8.0, 1.8, 0.2 * 1.8), "t").unwrap().vs_high);
        let e = read_sweep(&line_table(8.0, 1.8, 0.8 * 1.8 - 1e-3), "amp_x.txt").unwrap_err();
        assert!(e.starts_with("amp_x.txt:"), "{e}");
        assert!(read_sweep(&line_table(8.0, 1.8, 0.2 * 1.8 + 1e-3), "t").is_err());
    }

    #[test]
    fn supply_must_be_positive() {
        let mut t = line_table(8.0, 1.8, 0.0);
        t.rows[3][5] = 0.0;
        assert!(read_sweep(&t, "t").is_err());
    }

    #[test]
    fn vc_and_vs_may_wander_under_a_millivolt() {
        let mut t = line_table(8.0, 1.8, 1.8);
        t.rows[5][3] = 1.8009;
        t.rows[6][4] = 1.7991;
        assert!(read_sweep(&t, "t").is_ok());
        let mut t = line_table(8.0, 1.8, 1.8);
        t.rows[5][3] = 1.8011;
        assert!(read_sweep(&t, "t").unwrap_err().contains("VC moves"));
        let mut t = line_table(8.0, 1.8, 1.8);
        t.rows[6][4] = 1.7989;
        assert!(read_sweep(&t, "t").unwrap_err().contains("VS moves"));
    }

    #[test]
    fn flat_output_fails() {
        let iin = inputs(21);
        let e = read_sweep(&table(&iin, &vec![2e-7; 21], 0.0, 1.8), "t").unwrap_err();
        assert!(e.contains("does not move"), "{e}");
    }

    #[test]
    fn picks_in_either_order() {
        let mut sweeps = vec![
            sweep(1.8, true, 8.3, 0.5),
            sweep(1.8, false, -8.1, 1.5),
            sweep(0.0, true, 0.15, 0.7),
            sweep(0.0, false, -0.18, 0.2),
        ];
        for _ in 0..2 {
            let r = reading(&sweeps).unwrap();
            assert_eq!(r.gain_max, 8.1);
            assert_eq!(r.gain_min, 0.18);
            assert_eq!(r.nonlinearity_pct, 1.5);
            assert_eq!(r.nonlinearity_worst_vc, 1.8);
            assert_eq!((r.gain_top_vs_high, r.gain_top_vs_low), (8.3, -8.1));
            assert_eq!((r.gain_bottom_vs_high, r.gain_bottom_vs_low), (0.15, -0.18));
            sweeps.reverse();
        }
    }

    #[test]
    fn zero_output_between_two_points() {
        // the chord from (-1, 2) to (3, 10) crosses zero input at 4
        let y = output_at_zero(&[-2.0, -1.0, 3.0, 4.0], &[0.0, 2.0, 10.0, 7.0]).unwrap();
        assert!(close(y, 4.0), "{y}");
    }

    #[test]
    fn zero_output_at_a_point_on_zero() {
        let y = output_at_zero(&[-1.0, 0.0, 1.0], &[5.0, -3.0, 5.0]).unwrap();
        assert_eq!(y, -3.0);
    }

    #[test]
    fn zero_output_needs_zero_inside() {
        for iin in [[0.5, 1.0, 2.0], [0.0, 1.0, 2.0], [-2.0, -1.0, 0.0], [-3.0, -2.0, -1.0]] {
            let e = output_at_zero(&iin, &[1.0, 2.0, 3.0]).unwrap_err();
            assert!(e.contains("does not hold zero input"), "{iin:?}: {e}");
        }
        assert!(output_at_zero(&[], &[]).is_err());
        assert!(output_at_zero(&[1.0, -1.0], &[0.0, 0.0]).unwrap_err().contains("does not rise"));
        assert!(output_at_zero(&[-1.0, 1.0], &[0.0]).is_err());
    }

    #[test]
    fn offsets_at_the_top_only() {
        let mut sweeps = vec![
            sweep(1.8, true, 4.0, 0.5),
            sweep(1.8, false, -12.0, 0.5),
            sweep(0.0, true, 0.15, 0.5),
            sweep(0.0, false, -0.18, 0.5),
        ];
        sweeps[0].zero_output = 3e-7;
        sweeps[1].zero_output = -6e-7;
        sweeps[2].zero_output = 5e-6;
        let r = reading(&sweeps).unwrap();
        assert_eq!(r.offset_output, -6e-7);
        assert!(close(r.offset_input * 1e9, 75.0), "{}", r.offset_input);
        sweeps[1].slope = 0.0;
        assert!(reading(&sweeps).unwrap_err().contains("slope of zero"));
    }

    #[test]
    fn sweeps_within_a_millivolt_share_a_point() {
        let sweeps = [
            sweep(1.8, true, 8.3, 0.5),
            sweep(1.8009, false, -8.1, 0.5),
            sweep(0.0, true, 0.15, 0.5),
            sweep(0.0009, false, -0.18, 0.5),
        ];
        assert!(reading(&sweeps).is_ok());
        let mut apart = sweeps.clone();
        apart[1].vc = 1.7989;
        assert!(reading(&apart).unwrap_err().contains("no sweep with VS low at the top"));
    }

    #[test]
    fn ambiguous_or_missing_ends_fail() {
        let base = vec![
            sweep(1.8, true, 8.3, 0.5),
            sweep(1.8, false, -8.1, 0.5),
            sweep(0.0, true, 0.15, 0.5),
            sweep(0.0, false, -0.18, 0.5),
        ];
        let mut twice = base.clone();
        twice.push(sweep(1.8, true, 8.0, 0.5));
        assert!(reading(&twice).unwrap_err().contains("2 sweeps with VS high"));
        assert!(reading(&base[..3]).unwrap_err().contains("VS low at the bottom"));
        assert!(reading(&base[..2]).unwrap_err().contains("no top and bottom"));
        assert!(reading(&[]).is_err());
        let close_ends = [
            sweep(0.0015, true, 8.3, 0.5),
            sweep(0.0015, false, -8.1, 0.5),
            sweep(0.0008, true, 0.15, 0.5),
            sweep(0.0, false, -0.18, 0.5),
        ];
        assert!(reading(&close_ends).unwrap_err().contains("both the top and the bottom"));
    }
}
