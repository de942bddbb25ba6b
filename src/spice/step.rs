//! Settling and overshoot of the current amplifier after input steps, VS flips and the enable's
//! wake-up (`step_END_SIGN_EVENT.txt`: time from the event and the output current).

use std::path::Path;

use super::table::{Table, files_with_prefix};

pub const ENDS: [&str; 2] = ["top", "bottom"];
pub const SIGNS: [&str; 2] = ["high", "low"];
pub const EVENTS: [&str; 4] = ["rise", "fall", "flip", "wake"];
/// Band around the final value that counts as settled, as a share of the step.
pub const BAND: f64 = 0.01;
/// The last share of the window in which the output must hold still.
pub const TAIL: f64 = 0.1;
/// How far the output may move over the tail, as a share of the band.
pub const TAIL_MOVEMENT: f64 = 0.1;
/// Every event moves the output by at least the bottom gain times 1 uA; under this it did not
/// respond, A.
pub const LEAST_STEP: f64 = 1e-9;
pub const MIN_POINTS: usize = 10;

/// One event. Times in seconds from the event, currents in amperes.
#[derive(Clone, Debug, PartialEq)]
pub struct Event {
    pub name: String,
    pub source: String,
    pub window: f64,
    /// Final less initial output.
    pub step: f64,
    /// Time after which the output stays in the band, or the window when it is still moving.
    pub settle: f64,
    pub moving: bool,
    pub overshoot_pct: f64,
}

/// Every event the bench writes, as `END_SIGN_EVENT`, in the bench's order.
pub fn event_names() -> Vec<String> {
    let mut names = Vec::new();
    for end in ENDS {
        for sign in SIGNS {
            for event in EVENTS {
                names.push(format!("{end}_{sign}_{event}"));
            }
        }
    }
    names
}

fn at(time: &[f64], values: &[f64], t: f64) -> f64 {
    let k = time.partition_point(|&x| x < t).clamp(1, time.len() - 1);
    let (t0, t1, v0, v1) = (time[k - 1], time[k], values[k - 1], values[k]);
    if t1 == t0 { v1 } else { v0 + (v1 - v0) * (t - t0) / (t1 - t0) }
}

/// Reads one event. The initial value is the first row, the final value the last. Every error
/// names `source`.
pub fn read_event(table: &Table, source: &str, name: &str) -> Result<Event, String> {
    let read = || -> Result<Event, String> {
        let time = table.column("time")?;
        let iout = table.column("iout")?;
        if time.len() < MIN_POINTS {
            return Err(format!("{} points, fewer than {MIN_POINTS}", time.len()));
        }
        if time[0] != 0.0 {
            return Err(format!("the run starts at {:e} s, not at the event", time[0]));
        }
        if let Some(pair) = time.windows(2).find(|p| !(p[1] >= p[0])) {
            return Err(format!("time runs back from {:e} s to {:e} s", pair[0], pair[1]));
        }
        let window = time[time.len() - 1];
        if !(window > 0.0) {
            return Err("the run has no length".into());
        }

        let (initial, last) = (iout[0], iout[iout.len() - 1]);
        let step = last - initial;
        if !(step.abs() >= LEAST_STEP) {
            return Err(format!("the output moves by {step:e} A, under {LEAST_STEP:e} A"));
        }
        let band = BAND * step.abs();

        // entry into the band, between the last row outside it and the next
        let outside = (0..iout.len()).rev().find(|&k| (iout[k] - last).abs() > band).unwrap_or(0);
        let (d0, d1) = (iout[outside] - last, iout[outside + 1] - last);
        let edge = band.copysign(d0);
        let settled = time[outside] + (time[outside + 1] - time[outside]) * (d0 - edge) / (d0 - d1);

        // still moving over the tail
        let start = window * (1.0 - TAIL);
        let mut tail: Vec<f64> = vec![at(&time, &iout, start)];
        tail.extend(time.iter().zip(&iout).filter(|(t, _)| **t >= start).map(|(_, y)| *y));
        let lowest = tail.iter().cloned().fold(f64::INFINITY, f64::min);
        let highest = tail.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        let moving = highest - lowest > TAIL_MOVEMENT * band;

        let past = iout.iter().map(|y| (y - last) * step.signum()).fold(0.0, f64::max);
        Ok(Event {
            name: name.to_string(),
            source: source.to_string(),
            window,
            step,
            settle: if moving { window } else { settled },
            moving,
            overshoot_pct: 100.0 * past / step.abs(),
        })
    };
    read().map_err(|e| format!("{source}: {e}"))
}

/// Figures of one bench run: the slowest event and the largest overshoot, each with its event,
/// and every event in the bench's order.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub settle: f64,
    pub settle_event: String,
    pub overshoot_pct: f64,
    pub overshoot_event: String,
    pub events: Vec<Event>,
}

impl Reading {
    pub fn moving(&self) -> impl Iterator<Item = &Event> {
        self.events.iter().filter(|e| e.moving)
    }
}

/// The slowest event and the largest overshoot. Of two equal, the first in the bench's order counts.
pub fn reading(events: Vec<Event>) -> Result<Reading, String> {
    let slowest = events.iter().reduce(|a, b| if b.settle > a.settle { b } else { a }).ok_or("no events")?;
    let largest =
        events.iter().reduce(|a, b| if b.overshoot_pct > a.overshoot_pct { b } else { a }).ok_or("no events")?;
    Ok(Reading {
        settle: slowest.settle,
        settle_event: slowest.name.clone(),
        overshoot_pct: largest.overshoot_pct,
        overshoot_event: largest.name.clone(),
        events,
    })
}

/// The figures of the sixteen `step_*.txt` of a run folder. A missing or unknown event fails.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    let names = event_names();
    let files = files_with_prefix(folder, "step_")?;
    for path in &files {
        let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or("");
        if !names.iter().any(|n| stem == format!("step_{n}")) {
            return Err(format!("{}: not an event of the bench", path.display()));
        }
    }
    let mut events = Vec::new();
    for name in &names {
        let path = folder.join(format!("step_{name}.txt"));
        if !files.contains(&path) {
            return Err(format!("no {} for the event {name}", path.display()));
        }
        events.push(read_event(&Table::load(&path)?, &path.display().to_string(), name)?);
    }
    reading(events)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(points: &[(f64, f64)]) -> Table {
        Table {
            names: ["time", "iout"].map(String::from).to_vec(),
            rows: points.iter().map(|&(t, y)| vec![t, y]).collect(),
        }
    }

    /// A ramp to 1 uA at 1 us, held to 20 us.
    fn ramp() -> Vec<(f64, f64)> {
        (0..=20).map(|k| (k as f64 * 1e-6, if k == 0 { 0.0 } else { 1e-6 })).collect()
    }

    #[test]
    fn ramp_enters_the_band_at_99_percent() {
        let e = read_event(&table(&ramp()), "t", "top_high_rise").unwrap();
        assert!((e.settle - 0.99e-6).abs() < 1e-18, "{e:?}");
        assert!(!e.moving && e.overshoot_pct == 0.0 && (e.window - 20e-6).abs() < 1e-18, "{e:?}");
    }

    #[test]
    fn falling_step_overshoots_below() {
        let mut points: Vec<(f64, f64)> = ramp().iter().map(|&(t, y)| (t, -y)).collect();
        points[1].1 = -1.2e-6;
        let e = read_event(&table(&points), "t", "n").unwrap();
        assert!((e.overshoot_pct - 20.0).abs() < 1e-9, "{e:?}");
        // from -1.2 uA at 1 us to -1 uA at 2 us, in the band at -1.01 uA
        assert!((e.settle - 1.95e-6).abs() < 1e-18, "{e:?}");
    }

    #[test]
    fn bad_tables_fail() {
        let mut late = ramp();
        late[0].0 = 1e-9;
        assert!(read_event(&table(&late), "t", "n").unwrap_err().contains("not at the event"));
        let mut back = ramp();
        back.swap(3, 4);
        assert!(read_event(&table(&back), "t", "n").unwrap_err().contains("runs back"));
        let flat: Vec<(f64, f64)> = ramp().iter().map(|&(t, _)| (t, 1e-6)).collect();
        assert!(read_event(&table(&flat), "t", "n").unwrap_err().contains("moves by"));
        assert!(read_event(&table(&ramp()[..MIN_POINTS - 1]), "t", "n").is_err());
        assert!(reading(Vec::new()).is_err());
    }
}
