//! The compliance reading on synthetic OUT sweeps and on one committed run.

use std::path::{Path, PathBuf};

use thera::spice::compliance::{self, Reading};

mod common;
use common::{thera, write_rows};

fn scratch(name: &str) -> PathBuf {
    common::scratch("compliance", name)
}

const HEADER: [&str; 4] = ["v-sweep", "vout", "iout", "iin"];
const FILES: [(&str, f64); 3] = [("comp_-1u.txt", -1e-6), ("comp_0.txt", 0.0), ("comp_1u.txt", 1e-6)];
/// Gain of the synthetic tables, which makes a span of 25 uA at 0.9 V.
const GAIN: f64 = 12.5;
const SPAN: f64 = 25e-6;

fn grid(count: usize) -> Vec<f64> {
    (0..count).map(|k| 0.5 + 0.8 * k as f64 / (count - 1) as f64).collect()
}

fn write_table(folder: &Path, file: &str, input: f64, vout: &[f64], iout: impl Fn(f64) -> f64) {
    let rows: Vec<Vec<f64>> = vout.iter().map(|&v| vec![v, v, iout(v), input]).collect();
    write_rows(folder, file, &HEADER, &rows);
}

/// An output that moves by `change` over the sweep and holds gain times input at 0.9 V.
fn write_ramp(folder: &Path, file: &str, input: f64, change: f64) {
    write_table(folder, file, input, &grid(41), |v| GAIN * input + change * (v - 0.9) / 0.8);
}

/// The three tables of a run, each with its own change over the sweep.
fn three_ramps(name: &str, changes: [f64; 3]) -> PathBuf {
    let folder = scratch(name);
    for ((file, input), change) in FILES.iter().zip(changes) {
        write_ramp(&folder, file, *input, change);
    }
    folder
}

fn read(folder: &Path) -> Reading {
    compliance::measure(folder).unwrap()
}

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

fn printed(folder: &Path, name: &str) -> f64 {
    let output = thera().args(["measure", "compliance"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    thera::spice::Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap().get(name).unwrap()
}

/// The library and the command both refuse the folder and name the cause.
fn fails(folder: &Path, words: &str) {
    let error = compliance::measure(folder).unwrap_err();
    assert!(error.contains(words), "expected '{words}' in: {error}");
    let output = thera().args(["measure", "compliance"]).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

#[test]
fn compliance_just_past_one_percent() {
    for percent in [1.01, 0.99] {
        let folder = three_ramps("limit", [0.1e-6, percent / 100.0 * SPAN, 0.2e-6]);
        let r = read(&folder);
        assert!(near(r.compliance_pct, percent, 1e-9), "{percent}: {}", r.compliance_pct);
        assert!(near(r.span, SPAN, 1e-9), "{}", r.span);
        assert_eq!(r.worst_input, 0.0);
        assert_eq!(r.compliance_pct <= 1.0, percent < 1.0);
        let value = printed(&folder, "compliance_pct");
        assert!(near(value, percent, 1e-6), "{value}");
        assert_eq!(value <= 1.0, percent < 1.0);
        assert!(near(printed(&folder, "compliance_span_ua"), 25.0, 1e-7));
        assert_eq!(printed(&folder, "compliance_worst_iin_ua"), 0.0);
    }
}

#[test]
fn worst_table_in_either_position() {
    for (worst, changes) in
        [(0, [0.11e-6, 0.05e-6, 0.08e-6]), (1, [0.08e-6, 0.11e-6, 0.05e-6]), (2, [0.05e-6, 0.08e-6, 0.11e-6])]
    {
        let folder = three_ramps("worst", changes);
        let r = read(&folder);
        assert!(near(r.compliance_pct, 100.0 * 0.11e-6 / SPAN, 1e-9), "{changes:?}: {}", r.compliance_pct);
        assert_eq!(r.worst_input, FILES[worst].1, "{changes:?}");
        assert_eq!(printed(&folder, "compliance_worst_iin_ua"), FILES[worst].1 * 1e6);
    }
}

#[test]
fn falling_output_counts_by_its_size() {
    let folder = three_ramps("falling", [-0.2e-6, 0.05e-6, 0.15e-6]);
    let r = read(&folder);
    assert!(near(r.compliance_pct, 0.8, 1e-9), "{}", r.compliance_pct);
    assert_eq!(r.worst_input, -1e-6);
}

#[test]
fn span_is_taken_at_the_point_nearest_0p9_volts() {
    // 21 points 40 mV apart put 0.9 V on the grid; a step just past it must not count
    let folder = scratch("middle");
    let vout = grid(21);
    write_table(&folder, "comp_-1u.txt", -1e-6, &vout, |v| if v > 0.91 { -11e-6 } else { -12e-6 });
    write_ramp(&folder, "comp_0.txt", 0.0, 0.1e-6);
    write_table(&folder, "comp_1u.txt", 1e-6, &vout, |v| if v < 0.89 { 11e-6 } else { 13e-6 });
    let r = read(&folder);
    assert!(near(r.span, 25e-6, 1e-9), "{}", r.span);
    assert!(near(r.compliance_pct, 100.0 * 2e-6 / 25e-6, 1e-9), "{}", r.compliance_pct);
}

#[test]
fn command_reads_signoff_dir() {
    let folder = three_ramps("signoff-dir", [0.1e-6, 0.2e-6, 0.15e-6]);
    let output = thera().env("SIGNOFF_DIR", &folder).args(["measure", "compliance"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("compliance_pct = 0.800000"));
    let output = thera().env_remove("SIGNOFF_DIR").args(["measure", "compliance"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR"));
}

#[test]
fn folder_without_tables_fails() {
    fails(&std::env::temp_dir().join("thera-compliance-no-such-folder"), "cannot read");
    let folder = scratch("empty");
    fails(&folder, "no comp_*.txt");
    write_rows(&folder, "amp_gain_0.5_1.txt", &HEADER, &[vec![0.0; 4]]);
    write_rows(&folder, "comp_0.csv", &HEADER, &[vec![0.0; 4]]);
    fails(&folder, "no comp_*.txt");
}

#[test]
fn fewer_or_more_tables_fail() {
    let folder = three_ramps("two", [0.1e-6; 3]);
    std::fs::remove_file(folder.join("comp_0.txt")).unwrap();
    fails(&folder, "2 tables");
    let folder = three_ramps("four", [0.1e-6; 3]);
    write_ramp(&folder, "comp_2u.txt", 2e-6, 0.1e-6);
    fails(&folder, "4 tables");
}

#[test]
fn input_that_moves_fails() {
    let folder = three_ramps("moving-input", [0.1e-6; 3]);
    let rows: Vec<Vec<f64>> =
        grid(41).iter().enumerate().map(|(k, &v)| vec![v, v, 1e-8, 1e-9 * k as f64 / 40.0]).collect();
    write_rows(&folder, "comp_0.txt", &HEADER, &rows);
    fails(&folder, "comp_0.txt: the input moves");
}

#[test]
fn same_input_twice_fails() {
    let folder = three_ramps("same-input", [0.1e-6; 3]);
    write_ramp(&folder, "comp_1u.txt", -1e-6, 0.1e-6);
    fails(&folder, "comp_1u.txt hold the same input");
    let folder = three_ramps("nearly-same-input", [0.1e-6; 3]);
    write_ramp(&folder, "comp_0.txt", -0.9995e-6, 0.1e-6);
    fails(&folder, "hold the same input");
}

#[test]
fn inputs_off_their_levels_fail() {
    for (input, ok) in [(1.0009e-6, true), (1.0011e-6, false), (0.9989e-6, false)] {
        let folder = three_ramps("input-level", [0.1e-6; 3]);
        write_ramp(&folder, "comp_1u.txt", input, 0.1e-6);
        if ok {
            assert!(compliance::measure(&folder).is_ok(), "{input}");
        } else {
            fails(&folder, "comp_1u.txt: an input of");
        }
    }
    let folder = three_ramps("zero-off", [0.1e-6; 3]);
    write_ramp(&folder, "comp_0.txt", 2e-9, 0.1e-6);
    fails(&folder, "comp_0.txt: an input of 0.002 uA, not -1, 0 or +1 uA");
    let folder = three_ramps("doubled", [0.1e-6; 3]);
    write_ramp(&folder, "comp_1u.txt", 2e-6, 0.1e-6);
    fails(&folder, "comp_1u.txt: an input of 2 uA");
}

#[test]
fn vout_that_does_not_rise_fails() {
    let folder = three_ramps("falling-vout", [0.1e-6; 3]);
    let mut vout = grid(41);
    vout.swap(10, 11);
    write_table(&folder, "comp_0.txt", 0.0, &vout, |_| 1e-8);
    fails(&folder, "comp_0.txt: vout does not rise");
    let folder = three_ramps("flat-vout", [0.1e-6; 3]);
    let mut vout = grid(41);
    vout[11] = vout[10];
    write_table(&folder, "comp_1u.txt", 1e-6, &vout, |_| 12.5e-6);
    fails(&folder, "comp_1u.txt: vout does not rise");
    let folder = three_ramps("reversed-vout", [0.1e-6; 3]);
    let mut vout = grid(41);
    vout.reverse();
    write_table(&folder, "comp_-1u.txt", -1e-6, &vout, |_| -12.5e-6);
    fails(&folder, "vout does not rise");
}

#[test]
fn ends_past_a_millivolt_fail() {
    for (end, shift, ok) in [(0, 0.9e-3, true), (0, 1.1e-3, false), (40, -0.9e-3, true), (40, -1.1e-3, false)] {
        let folder = three_ramps("ends", [0.1e-6; 3]);
        let mut vout = grid(41);
        vout[end] += shift;
        write_table(&folder, "comp_0.txt", 0.0, &vout, |_| 1e-8);
        if ok {
            assert!(compliance::measure(&folder).is_ok(), "point {end} moved by {shift}");
        } else {
            fails(&folder, "comp_0.txt: OUT runs from");
        }
    }
    let folder = three_ramps("short-sweep", [0.1e-6; 3]);
    let vout: Vec<f64> = grid(41).into_iter().filter(|&v| v < 1.1).collect();
    write_table(&folder, "comp_1u.txt", 1e-6, &vout, |_| 12.5e-6);
    fails(&folder, "not from 0.5 V to 1.3 V");
}

#[test]
fn point_count_limit() {
    let folder = three_ramps("eleven", [0.1e-6; 3]);
    write_table(&folder, "comp_0.txt", 0.0, &grid(11), |_| 1e-8);
    assert!(compliance::measure(&folder).is_ok());
    write_table(&folder, "comp_0.txt", 0.0, &grid(10), |_| 1e-8);
    fails(&folder, "comp_0.txt: 10 points, fewer than 11");
}

#[test]
fn zero_span_fails() {
    let folder = scratch("zero-span");
    for (file, input) in FILES {
        write_table(&folder, file, input, &grid(41), |v| 1e-6 + 0.1e-6 * v);
    }
    fails(&folder, "so there is no span");
}

#[test]
fn missing_column_fails() {
    let folder = three_ramps("missing-column", [0.1e-6; 3]);
    let rows: Vec<Vec<f64>> = grid(41).iter().map(|&v| vec![v, v, 1e-8, 0.0]).collect();
    write_rows(&folder, "comp_0.txt", &["v-sweep", "vout", "i_out", "iin"], &rows);
    fails(&folder, "comp_0.txt: no vector 'iout'");
    write_rows(&folder, "comp_0.txt", &["v-sweep", "v_out", "iout", "iin"], &rows);
    fails(&folder, "comp_0.txt: no vector 'vout'");
    write_rows(&folder, "comp_0.txt", &["v-sweep", "vout", "iout", "input"], &rows);
    fails(&folder, "comp_0.txt: no vector 'iin'");
}

#[test]
fn garbled_number_fails() {
    let folder = three_ramps("garbled", [0.1e-6; 3]);
    let path = folder.join("comp_-1u.txt");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[5] = lines[5].replacen('e', "x", 2);
    std::fs::write(&path, lines.join("\n")).unwrap();
    fails(&folder, "comp_-1u.txt:6");
}

/// `numpy_reading.py` printed this file from the same tables.
fn numpy_figure(text: &str, name: &str) -> f64 {
    thera::spice::Figures::parse(text).unwrap().get(name).unwrap()
}

#[test]
fn tt_27_run_agrees_with_numpy() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/amplifier_compliance");
    let numpy = std::fs::read_to_string(folder.join("numpy_reading.txt")).unwrap();
    let r = read(&folder);
    for (name, value) in [
        ("compliance_pct", r.compliance_pct),
        ("compliance_worst_iin_ua", r.worst_input * 1e6),
        ("compliance_span_ua", r.span * 1e6),
    ] {
        let expected = numpy_figure(&numpy, name);
        assert!(near(value, expected, 1e-9), "{name}: {value} against numpy's {expected}");
    }
    assert!(r.changes.iter().all(|&c| c > 0.0), "{:?}", r.changes);
}
