//! The trim reading on made-up sweeps and on one committed run.

use std::path::{Path, PathBuf};

use thera::spice::Figures;
use thera::spice::trim::{self, Reading};

mod common;
use common::{thera, write_rows};

fn scratch(name: &str) -> PathBuf {
    common::scratch("trim", name)
}

const HEADER: [&str; 7] = ["i-sweep", "iin", "iout", "itrim", "vc", "vs", "vdd"];
const POINTS: usize = 101;
const GAIN: f64 = 12.0;
/// Untrimmed offsets, VS high and low, A.
const ZERO: [f64; 2] = [30e-9, -20e-9];

fn inputs() -> Vec<f64> {
    (0..POINTS).map(|k| -1e-6 + 2e-6 * k as f64 / (POINTS - 1) as f64).collect()
}

/// The bench's name for a sweep.
fn file_name(vs_high: bool, trim: f64) -> String {
    let level = match trim {
        t if t < 0.0 => "-0.25u",
        t if t > 0.0 => "0.25u",
        _ => "0",
    };
    format!("trim_{}_{level}.txt", u8::from(vs_high))
}

/// One sweep through zero output at `offset`, with `spike` added at zero input.
fn write_sweep(folder: &Path, vs_high: bool, trim: f64, offset: f64, spike: f64) {
    write_sweep_as(folder, &file_name(vs_high, trim), vs_high, trim, offset, spike);
}

fn write_sweep_as(folder: &Path, file: &str, vs_high: bool, trim: f64, offset: f64, spike: f64) {
    let gain = if vs_high { GAIN } else { -GAIN };
    let vs = if vs_high { 1.8 } else { 0.0 };
    let rows: Vec<Vec<f64>> = inputs()
        .iter()
        .enumerate()
        .map(|(k, &x)| {
            let bump = if k == POINTS / 2 { spike } else { 0.0 };
            vec![x, x, gain * (x - offset) + bump, trim, 0.5, vs, 1.8]
        })
        .collect();
    write_rows(folder, file, &HEADER, &rows);
}

/// Six sweeps whose trim ends shift the offset by `shifts` (VS high at -0.25 and +0.25 uA, then
/// VS low), in amperes.
fn run(name: &str, shifts: [f64; 4]) -> PathBuf {
    let folder = scratch(name);
    for (k, vs_high) in [true, false].into_iter().enumerate() {
        write_sweep(&folder, vs_high, 0.0, ZERO[k], 0.0);
        write_sweep(&folder, vs_high, -0.25e-6, ZERO[k] + shifts[2 * k], 0.0);
        write_sweep(&folder, vs_high, 0.25e-6, ZERO[k] + shifts[2 * k + 1], 0.0);
    }
    folder
}

/// Shifts of the right sign at every trim end, 200 nA and more.
const WIDE: [f64; 4] = [-210e-9, 230e-9, -250e-9, 220e-9];

fn read(folder: &Path) -> Reading {
    trim::measure(folder).unwrap()
}

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

fn printed(folder: &Path, name: &str) -> f64 {
    let output = thera().args(["measure", "trim"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap().get(name).unwrap()
}

/// The library and the command both refuse the folder and name the cause.
fn fails(folder: &Path, words: &str) {
    let error = trim::measure(folder).unwrap_err();
    assert!(error.contains(words), "expected '{words}' in: {error}");
    let output = thera().args(["measure", "trim"]).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

#[test]
fn range_just_past_160_nanoamperes() {
    for range in [160.5, 159.5] {
        let mut shifts = WIDE;
        shifts[3] = range * 1e-9;
        let folder = run("limit", shifts);
        let r = read(&folder);
        assert!(near(r.range, range * 1e-9, 1e-9), "{range}: {}", r.range);
        assert_eq!(r.range >= 160e-9, range > 160.0);
        let value = printed(&folder, "trim_range_na");
        assert!(near(value, range, 1e-6), "{value}");
        assert_eq!(value >= 160.0, range > 160.0);
        assert!(near(printed(&folder, "trim_shift_low_plus_na"), range, 1e-6));
        assert!(near(printed(&folder, "trim_shift_high_minus_na"), -210.0, 1e-6));
        assert!(near(printed(&folder, "trim_offset_high_na"), 30.0, 1e-6));
        assert!(near(printed(&folder, "trim_offset_low_na"), -20.0, 1e-6));
        assert!(printed(&folder, "trim_nonlinearity_pct") < 1e-6);
    }
}

#[test]
fn range_takes_the_least_in_every_place() {
    for place in 0..4 {
        let mut shifts = WIDE;
        shifts[place] = 170e-9 * shifts[place].signum();
        let r = read(&run("least", shifts));
        assert!(near(r.range, 170e-9, 1e-9), "place {place}: {}", r.range);
        for (shift, expected) in r.shifts.iter().zip(shifts) {
            assert!(near(shift.shift, expected, 1e-9), "place {place}: {shift:?}");
        }
    }
}

#[test]
fn ends_that_shift_the_same_way_reach_nothing_the_other_way() {
    let r = read(&run("one-way", [40e-9, 230e-9, -250e-9, 220e-9]));
    assert_eq!(r.range, 0.0);
    let r = read(&run("one-way-down", [-210e-9, 230e-9, -250e-9, -20e-9]));
    assert_eq!(r.range, 0.0);
}

/// Nonlinearity of a clean sweep with `spike` at zero input: the line takes a hundred-and-first
/// of the spike, so the deviation there is 100/101 of it, against a span of 24 uA.
fn spiked_nonlinearity(spike: f64) -> f64 {
    100.0 * spike * (POINTS - 1) as f64 / POINTS as f64 / (2.0 * GAIN * 1e-6)
}

#[test]
fn nonlinearity_just_past_two_percent() {
    for percent in [2.01, 1.99] {
        let spike = percent / 100.0 * 2.0 * GAIN * 1e-6 * POINTS as f64 / (POINTS - 1) as f64;
        let folder = run("nonlinearity", WIDE);
        write_sweep(&folder, false, -0.25e-6, ZERO[1] + WIDE[2], spike);
        let r = read(&folder);
        assert!(near(spiked_nonlinearity(spike), percent, 1e-12));
        assert!(near(r.nonlinearity_pct, percent, 1e-9), "{percent}: {}", r.nonlinearity_pct);
        let value = printed(&folder, "trim_nonlinearity_pct");
        assert!(near(value, percent, 1e-6), "{value}");
        assert_eq!(value <= 2.0, percent < 2.0);
    }
}

#[test]
fn nonlinearity_takes_the_worst_end_in_either_order() {
    for (first, second) in [(1.0e-7, 3.0e-7), (3.0e-7, 1.0e-7)] {
        let folder = run("worst-end", WIDE);
        write_sweep(&folder, true, 0.25e-6, ZERO[0] + WIDE[1], first);
        write_sweep(&folder, false, -0.25e-6, ZERO[1] + WIDE[2], second);
        let r = read(&folder);
        assert!(near(r.nonlinearity_pct, spiked_nonlinearity(3.0e-7), 1e-9), "{}", r.nonlinearity_pct);
        assert!(near(r.shifts[1].nonlinearity_pct, spiked_nonlinearity(first), 1e-9));
        assert!(near(r.shifts[2].nonlinearity_pct, spiked_nonlinearity(second), 1e-9));
    }
}

#[test]
fn untrimmed_sweep_is_not_a_trim_end() {
    let folder = run("untrimmed", WIDE);
    write_sweep(&folder, true, 0.0, ZERO[0], 5e-7);
    let r = read(&folder);
    assert!(r.nonlinearity_pct < 1e-6, "{}", r.nonlinearity_pct);
}

#[test]
fn command_reads_signoff_dir() {
    let folder = run("signoff-dir", WIDE);
    let output = thera().env("SIGNOFF_DIR", &folder).args(["measure", "trim"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("trim_range_na = 210.000000"));
    let output = thera().env_remove("SIGNOFF_DIR").args(["measure", "trim"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR"));
}

#[test]
fn missing_folder_or_sweep_fails() {
    fails(&std::env::temp_dir().join("thera-trim-no-such-folder"), "cannot read");
    fails(&scratch("empty"), "no trim_*.txt");
    let folder = run("missing", WIDE);
    std::fs::remove_file(folder.join("trim_0_0.25u.txt")).unwrap();
    fails(&folder, "5 sweeps where the bench writes six");
}

#[test]
fn sweep_off_its_level_fails() {
    let folder = run("off-level", WIDE);
    std::fs::remove_file(folder.join("trim_0_0.25u.txt")).unwrap();
    write_sweep(&folder, false, 0.3e-6, ZERO[1] + WIDE[3], 0.0);
    fails(&folder, "ITRIM of 300.000 nA, not -250, 0 or +250 nA");
    let folder = run("twice", WIDE);
    write_sweep_as(&folder, "trim_0_0.25u.txt", false, 0.0, ZERO[1], 0.0);
    fails(&folder, "2 sweeps with VS low at ITRIM = 0 nA");
    let folder = run("wrong-sign", WIDE);
    write_sweep_as(&folder, "trim_0_0.25u.txt", true, 0.25e-6, ZERO[0], 0.0);
    fails(&folder, "2 sweeps with VS high at ITRIM = 250 nA");
}

#[test]
fn itrim_that_moves_fails() {
    let folder = run("moving", WIDE);
    let rows: Vec<Vec<f64>> = inputs()
        .iter()
        .enumerate()
        .map(|(k, &x)| vec![x, x, GAIN * x, 1e-9 * k as f64 / 100.0, 0.5, 1.8, 1.8])
        .collect();
    write_rows(&folder, "trim_1_0.txt", &HEADER, &rows);
    fails(&folder, "trim_1_0.txt: ITRIM moves");
}

#[test]
fn missing_column_fails() {
    let folder = run("missing-column", WIDE);
    let rows: Vec<Vec<f64>> = inputs().iter().map(|&x| vec![x, x, GAIN * x, 0.0, 0.5, 1.8, 1.8]).collect();
    write_rows(&folder, "trim_1_0.txt", &["i-sweep", "iin", "iout", "i_trim", "vc", "vs", "vdd"], &rows);
    fails(&folder, "trim_1_0.txt: no vector 'itrim'");
    write_rows(&folder, "trim_1_0.txt", &["i-sweep", "iin", "out", "itrim", "vc", "vs", "vdd"], &rows);
    fails(&folder, "trim_1_0.txt: no vector 'iout'");
}

#[test]
fn garbled_number_fails() {
    let folder = run("garbled", WIDE);
    let path = folder.join("trim_0_-0.25u.txt");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[12] = lines[12].replacen("e-", "e-x", 1);
    std::fs::write(&path, lines.join("\n")).unwrap();
    fails(&folder, "trim_0_-0.25u.txt:13");
}

#[test]
fn empty_file_fails() {
    let folder = run("empty-file", WIDE);
    std::fs::write(folder.join("trim_1_0.25u.txt"), "").unwrap();
    fails(&folder, "trim_1_0.25u.txt: empty table");
}

#[test]
fn sweeps_at_two_vc_points_fail() {
    let folder = run("two-vc", WIDE);
    let rows: Vec<Vec<f64>> = inputs().iter().map(|&x| vec![x, x, GAIN * (x - ZERO[0]), 0.0, 0.4, 1.8, 1.8]).collect();
    write_rows(&folder, "trim_1_0.txt", &HEADER, &rows);
    fails(&folder, "at VC = ");
}

#[test]
fn tt_27_run_agrees_with_numpy() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/amplifier_trim");
    let numpy = Figures::parse(&std::fs::read_to_string(folder.join("numpy_reading.txt")).unwrap()).unwrap();
    let r = read(&folder);
    let mut figures = vec![
        ("trim_range_na".to_string(), r.range * 1e9),
        ("trim_nonlinearity_pct".to_string(), r.nonlinearity_pct),
        ("trim_offset_high_na".to_string(), r.offsets[0] * 1e9),
        ("trim_offset_low_na".to_string(), r.offsets[1] * 1e9),
    ];
    for (shift, name) in r.shifts.iter().zip(["high_minus", "high_plus", "low_minus", "low_plus"]) {
        figures.push((format!("trim_shift_{name}_na"), shift.shift * 1e9));
    }
    for (name, value) in figures {
        let expected = numpy.get(&name).unwrap();
        assert!(near(value, expected, 1e-9), "{name}: {value} against numpy's {expected}");
    }
}
