//! DC transfer of the LBF from `transfer_*.txt`, against the gains of the reference amplifier in
//! `reference.txt`.

use std::path::Path;

use super::amplifier::{Line, SAME_VOLTAGE, constant, fit_line};
use super::sign::{HIGH_FRACTION, LOW_FRACTION};
use super::table::Table;

pub const CASES: [&str; 3] = ["top", "skew", "bottom"];
pub const REFERENCE_FILE: &str = "reference.txt";
/// Share of IPEAK between which a side's points are fitted.
pub const FIT_LOW: f64 = 0.2;
pub const FIT_HIGH: f64 = 0.8;
pub const MIN_SIDE_POINTS: usize = 3;
/// Share of IPEAK under which the output counts as off.
pub const FOOT_LEVEL: f64 = 0.01;
/// Distance past a foot, as a share of the ideal foot IPEAK/A, from which the tail is read.
pub const TAIL_MARGIN: f64 = 0.05;
pub const MIN_REFERENCE_POINTS: usize = 3;
/// IPEAK may move this much within a sweep, as a share of itself.
pub const SAME_PEAK: f64 = 1e-6;

/// One operating point of the reference amplifier.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ReferencePoint {
    pub iin: f64,
    pub iout: f64,
    pub vc: f64,
    pub sign_high: bool,
}

/// One side of the transfer: the fitted line, the gain it should have (positive on both sides)
/// and where the output turns off.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Side {
    pub line: Line,
    pub gain: f64,
    pub foot: f64,
    pub points: usize,
}

/// Figures of one sweep. Currents and inputs are in amperes, errors in percent.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub name: String,
    pub ipeak: f64,
    pub knot: f64,
    pub height: f64,
    pub left: Side,
    pub right: Side,
    pub knot_error: f64,
    pub peak_error_pct: f64,
    pub slope_error_pct: f64,
    pub foot_error_pct: f64,
    pub tail: f64,
    pub other: f64,
}

impl Case {
    /// The six figures in their units, each under its bare name.
    pub fn figures(&self) -> [(&'static str, f64); 6] {
        [
            ("knot_error_na", self.knot_error * 1e9),
            ("peak_error_pct", self.peak_error_pct),
            ("slope_error_pct", self.slope_error_pct),
            ("foot_error_pct", self.foot_error_pct),
            ("tail_na", self.tail * 1e9),
            ("other_na", self.other * 1e9),
        ]
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub cases: Vec<Case>,
}

impl Reading {
    /// The worst of every case under the bare names, then each case's own under `<case>_<name>`.
    pub fn figures(&self) -> Vec<(String, f64)> {
        let mut worst = [f64::NEG_INFINITY; 6];
        for case in &self.cases {
            for (w, (_, value)) in worst.iter_mut().zip(case.figures()) {
                *w = w.max(value);
            }
        }
        let names = self.cases.first().map(|c| c.figures().map(|(n, _)| n)).unwrap_or_default();
        let mut figures: Vec<(String, f64)> = names.iter().zip(worst).map(|(n, w)| (n.to_string(), w)).collect();
        for case in &self.cases {
            for (name, value) in case.figures() {
                figures.push((format!("{}_{name}", case.name), value));
            }
        }
        figures
    }
}

fn check_rising(values: &[f64], name: &str) -> Result<(), String> {
    match values.windows(2).find(|p| !(p[1] > p[0])) {
        Some(p) => Err(format!("{name} does not rise from {:e} A to {:e} A", p[0], p[1])),
        None => Ok(()),
    }
}

/// Every point of the reference sweep. The sign pin must be high or low at each of them.
pub fn read_reference(table: &Table) -> Result<Vec<ReferencePoint>, String> {
    let iin = table.column("iin")?;
    let iout = table.column("iout")?;
    let rc = table.column("rc")?;
    let rs = table.column("rs")?;
    let vdd = table.column("vdd")?;
    let mut points = Vec::new();
    for k in 0..iin.len() {
        let sign_high = if rs[k] >= HIGH_FRACTION * vdd[k] {
            true
        } else if rs[k] <= LOW_FRACTION * vdd[k] {
            false
        } else {
            return Err(format!(
                "row {}: the sign pin at {} V is neither high nor low at a supply of {} V",
                k + 1,
                rs[k],
                vdd[k]
            ));
        };
        points.push(ReferencePoint { iin: iin[k], iout: iout[k], vc: rc[k], sign_high });
    }
    Ok(points)
}

/// Gain of the reference at `vc` with the sign pin at `sign_high`, counted positive when its
/// sign is the one the pin asks for. It is the slope of the least-squares line through every
/// point at that setting, so the walks between settings, at other VC, are left out.
pub fn gain_at(points: &[ReferencePoint], vc: f64, sign_high: bool) -> Result<f64, String> {
    let level = if sign_high { "high" } else { "low" };
    let (x, y): (Vec<f64>, Vec<f64>) = points
        .iter()
        .filter(|p| p.sign_high == sign_high && (p.vc - vc).abs() < SAME_VOLTAGE)
        .map(|p| (p.iin, p.iout))
        .unzip();
    if x.len() < MIN_REFERENCE_POINTS {
        return Err(format!(
            "{REFERENCE_FILE}: {} points at VC = {vc} V with the sign pin {level}, fewer than {MIN_REFERENCE_POINTS}",
            x.len()
        ));
    }
    let slope = fit_line(&x, &y).map_err(|e| format!("{REFERENCE_FILE} at VC = {vc} V, sign pin {level}: {e}"))?.slope;
    let gain = if sign_high { slope } else { -slope };
    if !(gain > 0.0) {
        return Err(format!("{REFERENCE_FILE}: a gain of {gain} at VC = {vc} V with the sign pin {level}"));
    }
    Ok(gain)
}

/// Where the output last crosses `level` going outward on one side, interpolated between the
/// two sweep points around it. None when the output is still at or above `level` at the end.
fn foot(e: &[f64], y: &[f64], level: f64, right: bool) -> Result<Option<f64>, String> {
    let above = |k: &usize| y[*k] >= level;
    let k = if right { (0..y.len()).rev().find(above) } else { (0..y.len()).find(above) };
    let k = k.ok_or_else(|| format!("the output never reaches {level:e} A"))?;
    let beyond = if right { k + 1 } else { k.wrapping_sub(1) };
    if beyond >= y.len() {
        return Ok(None);
    }
    Ok(Some(e[k] + (level - y[k]) * (e[beyond] - e[k]) / (y[beyond] - y[k])))
}

/// Reads one sweep of the LBF. The side gains come from the references at the sweep's VCL and
/// VCR. Every error names the case.
pub fn read_case(table: &Table, name: &str, references: &[ReferencePoint]) -> Result<Case, String> {
    let read = || -> Result<Case, String> {
        let iin = table.column("iin")?;
        let iknot = table.column("iknot")?;
        let ipeaks = table.column("ipeak")?;
        let ioutp = table.column("ioutp")?;
        let ioutn = table.column("ioutn")?;
        let vcl = constant(&table.column("vcl")?, "VCL")?;
        let vcr = constant(&table.column("vcr")?, "VCR")?;
        let wsign = table.column("wsign")?;
        let vdd = table.column("vdd")?;

        let e: Vec<f64> = iin.iter().zip(&iknot).map(|(i, k)| i - k).collect();
        check_rising(&e, "e")?;
        let ipeak = ipeaks[0];
        if !(ipeak > 0.0) || ipeaks.iter().any(|p| (p - ipeak).abs() > SAME_PEAK * ipeak) {
            return Err(format!("IPEAK is not one positive value (first {ipeak:e} A)"));
        }

        // active output
        let high: Vec<bool> = wsign.iter().zip(&vdd).map(|(w, s)| *w > s / 2.0).collect();
        if high.iter().any(|h| *h != high[0]) {
            return Err("WSIGN changes level within the sweep".into());
        }
        let (active, other) = if high[0] { (ioutp, ioutn) } else { (ioutn, ioutp) };

        let gain_left = gain_at(references, vcl, true)?;
        let gain_right = gain_at(references, vcr, false)?;

        // side lines
        let fit_side = |right: bool| -> Result<(Line, usize), String> {
            let side = if right { "right" } else { "left" };
            let (x, y): (Vec<f64>, Vec<f64>) = e
                .iter()
                .zip(&active)
                .filter(|(e, y)| (**e >= 0.0) == right && **y >= FIT_LOW * ipeak && **y <= FIT_HIGH * ipeak)
                .unzip();
            if x.len() < MIN_SIDE_POINTS {
                return Err(format!(
                    "{} points of the {side} side between {FIT_LOW} and {FIT_HIGH} of IPEAK, \
                     fewer than {MIN_SIDE_POINTS}",
                    x.len()
                ));
            }
            Ok((fit_line(&x, &y).map_err(|e| format!("{side} side: {e}"))?, x.len()))
        };
        let (left_line, left_points) = fit_side(false)?;
        let (right_line, right_points) = fit_side(true)?;
        if left_line.slope == right_line.slope {
            return Err("the two side lines are parallel".into());
        }
        let knot = (right_line.intercept - left_line.intercept) / (left_line.slope - right_line.slope);
        let height = left_line.at(knot);

        // feet
        let level = FOOT_LEVEL * ipeak;
        let mut feet = [0.0; 2];
        for (slot, right) in feet.iter_mut().zip([false, true]) {
            let side = if right { "right" } else { "left" };
            *slot = foot(&e, &active, level, right)?.ok_or_else(|| {
                format!("the output on the {side} never falls below {FOOT_LEVEL} of IPEAK within the sweep")
            })?;
        }
        let [foot_left, foot_right] = feet;
        let ideal_left = ipeak / gain_left;
        let ideal_right = ipeak / gain_right;
        let foot_error_pct = 100.0
            * ((foot_left + ideal_left).abs() / ideal_left).max((foot_right - ideal_right).abs() / ideal_right);

        // tail past the feet, by magnitude so that a sourced current counts too
        let tail_left = foot_left - TAIL_MARGIN * ideal_left;
        let tail_right = foot_right + TAIL_MARGIN * ideal_right;
        for (reached, side) in [(e[0] < tail_left, "left"), (e[e.len() - 1] > tail_right, "right")] {
            if !reached {
                return Err(format!("the sweep ends within {TAIL_MARGIN} of IPEAK/A past the {side} foot"));
            }
        }
        let tail = e
            .iter()
            .zip(&active)
            .filter(|(e, _)| **e < tail_left || **e > tail_right)
            .map(|(_, y)| y.abs())
            .fold(0.0, f64::max);

        Ok(Case {
            name: name.to_string(),
            ipeak,
            knot,
            height,
            left: Side { line: left_line, gain: gain_left, foot: foot_left, points: left_points },
            right: Side { line: right_line, gain: gain_right, foot: foot_right, points: right_points },
            knot_error: knot.abs(),
            peak_error_pct: 100.0 * (height - ipeak).abs() / ipeak,
            slope_error_pct: 100.0
                * (left_line.slope / gain_left - 1.0).abs().max((-right_line.slope / gain_right - 1.0).abs()),
            foot_error_pct,
            tail,
            other: other.iter().map(|y| y.abs()).fold(0.0, f64::max),
        })
    };
    read().map_err(|e| format!("{name}: {e}"))
}

/// Every case of a run folder, each read against the folder's reference sweep.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    let path = folder.join(REFERENCE_FILE);
    let references = read_reference(&Table::load(&path)?).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut cases = Vec::new();
    for name in CASES {
        let table = Table::load(&folder.join(format!("transfer_{name}.txt")))?;
        cases.push(read_case(&table, name, &references)?);
    }
    Ok(Reading { cases })
}
