//! The power-up reading on made-up runs.

use std::path::{Path, PathBuf};

mod common;
use common::{scratch, thera, write_rows};
use thera::spice::Figures;
use thera::spice::power_up;

const RAMP_END: f64 = 1e-6;

/// A run folder: two outputs at 1 uA and 0.5 uA at DC, and per ramp each output's value at every
/// time point, given as a factor of its DC value by `shape`.
fn run(name: &str, shape: impl Fn(usize, f64) -> f64) -> PathBuf {
    let folder = scratch("power-up", name);
    let dc = [1e-6, 0.5e-6];
    write_rows(&folder, "power_up_dc.txt", &["vdd", "ibq", "ibp"], &[vec![1.8, dc[0], dc[1]]]);
    for ramp in power_up::RAMPS {
        let rows: Vec<Vec<f64>> = (0..=400)
            .map(|k| {
                let t = k as f64 * 0.1e-6;
                let mut row = vec![t, RAMP_END];
                row.extend((0..2).map(|output| dc[output] * shape(output, t)));
                row
            })
            .collect();
        write_rows(&folder, &format!("power_up_{ramp}.txt"), &["time", "ramp_end", "ibq", "ibp"], &rows);
    }
    folder
}

fn printed(folder: &Path) -> Figures {
    let output = thera().args(["measure", "power-up"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap()
}

/// Off until `on`, then at `level` of the DC value.
fn step(on: f64, level: f64) -> impl Fn(f64) -> f64 {
    move |t| if t < on { 0.0 } else { level }
}

#[test]
fn just_past_two_percent_fails_the_row() {
    for (level, past) in [(1.0201, true), (0.9801, false), (0.9799, true)] {
        let folder = run("limit", |_, t| step(3e-6, level)(t));
        let error = printed(&folder).get("power_up_error_pct").unwrap();
        assert!((error - (level - 1.0f64).abs() * 100.0).abs() < 1e-6, "{error}");
        assert_eq!(error > power_up::BAND_PCT, past, "{error}");
    }
}

#[test]
fn worst_output_in_either_order() {
    for (first, second, worst) in [(1.01, 1.03, "ibp"), (1.03, 1.01, "ibq")] {
        let folder = run("order", |output, t| step(2e-6, if output == 0 { first } else { second })(t));
        let ramps = power_up::measure(&folder).unwrap();
        assert!((ramps[0].error_pct - 3.0).abs() < 1e-6, "{:?}", ramps[0]);
        assert_eq!(ramps[0].worst_output, worst);
    }
}

#[test]
fn settling_time_runs_from_the_ramp_end() {
    // the slower output is last out of the band at 5.0 us, so it is in from 5.1 us on
    let folder = run("settle", |output, t| if t < [3.05e-6, 5.05e-6][output] { 0.5 } else { 1.0 });
    let figures = printed(&folder);
    assert!((figures.get("power_up_settle_us").unwrap() - 4.1).abs() < 1e-6);
    assert_eq!(figures.get("power_up_error_pct").unwrap(), 0.0);
}

#[test]
fn an_output_that_never_settles_fails_and_has_no_settling_time() {
    // still climbing: 70.5 % of its DC value at the check and 80 % at the end
    let folder = run("never", |output, t| if output == 1 { 0.6 + t * 5e3 } else { step(2e-6, 1.0)(t) });
    let figures = printed(&folder);
    assert!((figures.get("power_up_error_pct").unwrap() - 29.5).abs() < 1e-6);
    assert!(figures.get("power_up_settle_us").is_err());
}

#[test]
fn missing_garbled_or_short_runs_fail() {
    let fails = |folder: &Path, words: &str| {
        let output = thera().args(["measure", "power-up"]).arg(folder).output().unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success() && stderr.contains(words), "{words}: {stderr}");
    };
    let folder = run("missing", |_, _| 1.0);
    std::fs::remove_file(folder.join("power_up_slow.txt")).unwrap();
    fails(&folder, "power_up_slow");

    let folder = run("garbled", |_, _| 1.0);
    let text = std::fs::read_to_string(folder.join("power_up_fast.txt")).unwrap();
    std::fs::write(folder.join("power_up_fast.txt"), text.replacen("e-7", "e-x", 3)).unwrap();
    fails(&folder, "power_up_fast");

    let folder = run("short", |_, _| 1.0);
    let text = std::fs::read_to_string(folder.join("power_up_fast.txt")).unwrap();
    let kept: Vec<&str> = text.lines().take(150).collect();
    std::fs::write(folder.join("power_up_fast.txt"), kept.join("\n")).unwrap();
    fails(&folder, "before");

    let folder = run("dead-dc", |_, _| 1.0);
    write_rows(&folder, "power_up_dc.txt", &["vdd", "ibq", "ibp"], &[vec![1.8, 1e-6, 0.0]]);
    fails(&folder, "ibp");
}
