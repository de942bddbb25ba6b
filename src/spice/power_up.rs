//! Settling of a block's output currents after VDD ramps up from zero, from `power_up_dc.txt`
//! (the operating point at full supply) and one table per ramp (`power_up_fast.txt`,
//! `power_up_slow.txt`: time, the ramp's end, then the outputs).

use std::path::Path;

use super::table::Table;

/// How long after the ramp's end the outputs are judged, s.
pub const CHECK_AFTER: f64 = 20e-6;
/// Band around the DC value that counts as settled, %.
pub const BAND_PCT: f64 = 2.0;
/// An output under this at DC carries nothing to settle to, A.
pub const LEAST_DC: f64 = 1e-12;
pub const RAMPS: [&str; 2] = ["fast", "slow"];

/// One ramp: the worst error at the check time and the output it was at, and the time from the
/// ramp's end after which every output stays in the band (none if one is still out at the end).
#[derive(Clone, Debug, PartialEq)]
pub struct RampReading {
    pub error_pct: f64,
    pub worst_output: String,
    pub settle: Option<f64>,
}

/// The DC value of each output, by name, in the file's order.
pub fn dc_values(table: &Table) -> Result<Vec<(String, f64)>, String> {
    if table.rows.len() != 1 {
        return Err(format!("{} rows in the operating point, not one", table.rows.len()));
    }
    let outputs: Vec<(String, f64)> =
        table.names.iter().skip(1).cloned().zip(table.rows[0].iter().skip(1).copied()).collect();
    if outputs.is_empty() {
        return Err("the operating point names no output".into());
    }
    for (name, value) in &outputs {
        if !(value.abs() >= LEAST_DC) {
            return Err(format!("output {name} carries {value:e} A at DC"));
        }
    }
    Ok(outputs)
}

fn at(time: &[f64], values: &[f64], t: f64) -> f64 {
    let k = time.partition_point(|&x| x < t).clamp(1, time.len() - 1);
    let (t0, t1, v0, v1) = (time[k - 1], time[k], values[k - 1], values[k]);
    if t1 == t0 { v1 } else { v0 + (v1 - v0) * (t - t0) / (t1 - t0) }
}

/// Reads one ramp against the DC values.
pub fn read_ramp(table: &Table, dc: &[(String, f64)]) -> Result<RampReading, String> {
    let time = table.column("time")?;
    let ramp_end = table.column("ramp_end")?;
    if time.len() < 2 || time.windows(2).any(|w| !(w[1] >= w[0])) {
        return Err("the time column is short or not increasing".into());
    }
    let end = ramp_end[0];
    let check = end + CHECK_AFTER;
    if !(end > 0.0) || *time.last().unwrap() < check {
        return Err(format!("the run ends at {:e} s, before {check:e} s", time.last().unwrap()));
    }
    let mut reading = RampReading { error_pct: -1.0, worst_output: String::new(), settle: Some(0.0) };
    for (name, value) in dc {
        let wave = table.column(name)?;
        let error = (at(&time, &wave, check) - value).abs() / value.abs() * 100.0;
        if error > reading.error_pct {
            reading.error_pct = error;
            reading.worst_output = name.clone();
        }
        let outside = |k: usize| (wave[k] - value).abs() / value.abs() * 100.0 > BAND_PCT;
        let last_out = (0..time.len()).rev().find(|&k| time[k] >= end && outside(k));
        let settle = match last_out {
            None => Some(0.0),
            Some(k) if k + 1 < time.len() => Some(time[k + 1] - end),
            Some(_) => None,
        };
        reading.settle = match (reading.settle, settle) {
            (Some(a), Some(b)) => Some(a.max(b)),
            _ => None,
        };
    }
    Ok(reading)
}

/// Both ramps of a run folder, fast first.
pub fn measure(folder: &Path) -> Result<Vec<RampReading>, String> {
    let dc = dc_values(&Table::load(&folder.join("power_up_dc.txt"))?).map_err(|e| format!("power_up_dc: {e}"))?;
    RAMPS
        .iter()
        .map(|ramp| {
            let table = Table::load(&folder.join(format!("power_up_{ramp}.txt")))?;
            read_ramp(&table, &dc).map_err(|e| format!("power_up_{ramp}: {e}"))
        })
        .collect()
}
