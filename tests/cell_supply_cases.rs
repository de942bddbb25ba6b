//! The LBF supply reading on made-up sweeps of IIN at both knots.

use std::path::{Path, PathBuf};

use thera::spice::Figures;
use thera::spice::cell_supply::{self, Reading};

mod common;
use common::{thera, write_rows};

const HEADER: [&str; 5] = ["i-sweep", "iin", "iknot", "idd", "vdd"];
const LOW: &str = "supply_knot_low.txt";
const HIGH: &str = "supply_knot_high.txt";
/// The row's limit, in uA.
const LIMIT_UA: f64 = 80.0;

fn scratch(name: &str) -> PathBuf {
    common::scratch("cell-supply", name)
}

fn inputs(count: usize) -> Vec<f64> {
    (0..count).map(|k| -1e-6 + 2e-6 * k as f64 / (count - 1) as f64).collect()
}

fn write_sweep(folder: &Path, file: &str, iin: &[f64], knot: f64, idd: impl Fn(f64) -> f64) {
    let rows: Vec<Vec<f64>> = iin.iter().map(|&i| vec![i, i, knot, idd(i), 1.8]).collect();
    write_rows(folder, file, &HEADER, &rows);
}

/// A supply of 36 uA with a peak of `peak` amperes at the input `at`, 0.1 uA wide.
fn bump(peak: f64, at: f64) -> impl Fn(f64) -> f64 {
    move |i| 36e-6 + (peak - 36e-6) * (1.0 - (i - at).abs() / 0.1e-6).max(0.0)
}

/// Both sweeps of 41 points, each with its own peak and where it sits.
fn run(name: &str, low: (f64, f64), high: (f64, f64)) -> PathBuf {
    let folder = scratch(name);
    write_sweep(&folder, LOW, &inputs(41), -1e-6, bump(low.0, low.1));
    write_sweep(&folder, HIGH, &inputs(41), 1e-6, bump(high.0, high.1));
    folder
}

fn read(folder: &Path) -> Reading {
    cell_supply::measure(folder).unwrap()
}

fn printed(folder: &Path) -> Figures {
    let output = thera().args(["measure", "cell-supply"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap()
}

/// The library and the command both refuse the folder and name the cause.
fn fails(folder: &Path, words: &str) {
    let error = cell_supply::measure(folder).unwrap_err();
    assert!(error.contains(words), "expected '{words}' in: {error}");
    let output = thera().args(["measure", "cell-supply"]).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

#[test]
fn supply_just_past_80_microamperes() {
    for peak_ua in [79.99, 80.01] {
        let folder = run("limit", (peak_ua * 1e-6, 0.6e-6), (50e-6, -0.3e-6));
        let r = read(&folder);
        assert!((r.worst().current * 1e6 - peak_ua).abs() < 1e-9, "{peak_ua}: {:?}", r.worst());
        let figures = printed(&folder);
        let idd = figures.get("idd_ua").unwrap();
        assert!((idd - peak_ua).abs() < 1e-6, "{idd} against {peak_ua}");
        assert_eq!(idd > LIMIT_UA, peak_ua > LIMIT_UA, "{idd}");
        assert!((figures.get("worst_iin_ua").unwrap() - 0.6).abs() < 1e-6);
        assert_eq!(figures.get("worst_iknot_ua").unwrap(), -1.0);
    }
}

#[test]
fn largest_in_either_file() {
    // the same two peaks, swapped between the files
    for (low, high, knot, input) in [(41e-6, 40e-6, -1.0, 1.0), (40e-6, 41e-6, 1.0, -0.4)] {
        let folder = run("order", (low, 1e-6), (high, -0.4e-6));
        let figures = printed(&folder);
        assert!((figures.get("idd_ua").unwrap() - 41.0).abs() < 1e-6, "{low} {high}");
        assert_eq!(figures.get("worst_iknot_ua").unwrap(), knot);
        assert!((figures.get("worst_iin_ua").unwrap() - input).abs() < 1e-6, "{low} {high}");
        let r = read(&folder);
        assert!((r.low.current - low).abs() < 1e-15 && (r.high.current - high).abs() < 1e-15, "{r:?}");
    }
}

#[test]
fn largest_at_either_end_of_a_sweep() {
    for at in [-1e-6, 1e-6] {
        let folder = run("ends", (37e-6, at), (36.5e-6, 0.0));
        let worst = read(&folder).worst();
        assert!((worst.current - 37e-6).abs() < 1e-15 && (worst.input - at).abs() < 1e-15, "{worst:?}");
    }
}

#[test]
fn command_reads_signoff_dir() {
    let folder = run("signoff-dir", (38e-6, 1e-6), (37e-6, 1e-6));
    let output = thera().env("SIGNOFF_DIR", &folder).args(["measure", "cell-supply"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("idd_ua = 38.000000"));
    let output = thera().env_remove("SIGNOFF_DIR").args(["measure", "cell-supply"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR"));
}

#[test]
fn missing_file_fails() {
    fails(&std::env::temp_dir().join("thera-cell-supply-no-such-folder"), "cannot read");
    for file in [LOW, HIGH] {
        let folder = run("missing", (38e-6, 0.0), (37e-6, 0.0));
        std::fs::remove_file(folder.join(file)).unwrap();
        fails(&folder, &format!("cannot read {}", folder.join(file).display()));
    }
}

#[test]
fn garbled_number_fails() {
    let folder = run("garbled", (38e-6, 0.0), (37e-6, 0.0));
    let path = folder.join(HIGH);
    let text = std::fs::read_to_string(&path).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[7] = lines[7].replacen('e', "x", 3);
    std::fs::write(&path, lines.join("\n")).unwrap();
    fails(&folder, &format!("{HIGH}:8"));

    let folder = run("truncated", (38e-6, 0.0), (37e-6, 0.0));
    let path = folder.join(LOW);
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, &text[..text.len() - 30]).unwrap();
    fails(&folder, "values under 5 names");

    let folder = run("empty", (38e-6, 0.0), (37e-6, 0.0));
    std::fs::write(folder.join(LOW), "").unwrap();
    fails(&folder, "empty table");
}

#[test]
fn missing_column_fails() {
    for (name, column) in [("i_dd", "idd"), ("knot", "iknot"), ("input", "iin")] {
        let folder = run("column", (38e-6, 0.0), (37e-6, 0.0));
        let header: Vec<&str> = HEADER.iter().map(|&h| if h == column { name } else { h }).collect();
        let rows: Vec<Vec<f64>> = inputs(41).iter().map(|&i| vec![i, i, 1e-6, 36e-6, 1.8]).collect();
        write_rows(&folder, HIGH, &header, &rows);
        fails(&folder, &format!("{HIGH}: no vector '{column}'"));
    }
}

#[test]
fn point_count_limit() {
    let folder = run("points", (38e-6, 0.0), (37e-6, 0.0));
    write_sweep(&folder, LOW, &inputs(11), -1e-6, |_| 36e-6);
    assert!(cell_supply::measure(&folder).is_ok());
    write_sweep(&folder, LOW, &inputs(10), -1e-6, |_| 36e-6);
    fails(&folder, &format!("{LOW}: 10 points, fewer than 11"));
}

#[test]
fn sweep_short_of_either_end_fails() {
    for (end, shift, ok) in [(0, 0.9e-9, true), (0, 1.1e-9, false), (40, -0.9e-9, true), (40, -1.1e-9, false)] {
        let folder = run("span", (38e-6, 0.0), (37e-6, 0.0));
        let mut iin = inputs(41);
        iin[end] += shift;
        write_sweep(&folder, HIGH, &iin, 1e-6, |_| 36e-6);
        if ok {
            assert!(cell_supply::measure(&folder).is_ok(), "point {end} moved by {shift}");
        } else {
            fails(&folder, &format!("{HIGH}: IIN spans"));
        }
    }
    let folder = run("half-span", (38e-6, 0.0), (37e-6, 0.0));
    let iin: Vec<f64> = inputs(41).into_iter().filter(|&i| i > -1e-9).collect();
    write_sweep(&folder, LOW, &iin, -1e-6, |_| 36e-6);
    fails(&folder, "not -1 uA to +1 uA");
    let folder = run("wide-span", (38e-6, 0.0), (37e-6, 0.0));
    let iin: Vec<f64> = inputs(41).iter().map(|i| 2.0 * i).collect();
    write_sweep(&folder, LOW, &iin, -1e-6, |_| 36e-6);
    fails(&folder, "not -1 uA to +1 uA");
}

#[test]
fn knot_off_its_level_fails() {
    for (file, knot, ok) in [
        (LOW, -1.0009e-6, true),
        (LOW, -1.0011e-6, false),
        (LOW, -0.9989e-6, false),
        (HIGH, 1.0009e-6, true),
        (HIGH, 0.9989e-6, false),
    ] {
        let folder = run("knot", (38e-6, 0.0), (37e-6, 0.0));
        write_sweep(&folder, file, &inputs(41), knot, |_| 36e-6);
        if ok {
            assert!(cell_supply::measure(&folder).is_ok(), "{file} at {knot}");
        } else {
            fails(&folder, &format!("{file}: IKNOT is"));
        }
    }
    // the files swapped
    let folder = scratch("swapped");
    write_sweep(&folder, LOW, &inputs(41), 1e-6, |_| 36e-6);
    write_sweep(&folder, HIGH, &inputs(41), -1e-6, |_| 36e-6);
    fails(&folder, &format!("{LOW}: IKNOT is 1e-6 A at iin = -1e-6 A, not -1e-6 A"));
}

#[test]
fn supply_that_is_not_positive_fails() {
    for idd in [0.0, -1e-9] {
        let folder = run("not-positive", (38e-6, 0.0), (37e-6, 0.0));
        write_sweep(&folder, HIGH, &inputs(41), 1e-6, |i| if i > 0.5e-6 { idd } else { 36e-6 });
        fails(&folder, &format!("{HIGH}: an idd of"));
    }
}
