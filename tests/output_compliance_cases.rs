//! The LBF output compliance reading on made-up pin sweeps and on one committed run.

use std::path::{Path, PathBuf};

use thera::spice::Figures;
use thera::spice::output_compliance::{self, Reading};

mod common;
use common::{thera, write_rows};

const HEADER: [&str; 5] = ["v-sweep", "vpin", "iout", "other", "vdd"];
const IOUTP: &str = "compliance_ioutp.txt";
const IOUTN: &str = "compliance_ioutn.txt";
const MIDDLE: f64 = 1.8e-6;
/// The row's limit, in percent.
const LIMIT_PCT: f64 = 1.0;

fn scratch(name: &str) -> PathBuf {
    common::scratch("output-compliance", name)
}

/// 0.5 V to 1.8 V in 50 mV steps, as the bench sweeps.
fn grid() -> Vec<f64> {
    (0..=26).map(|k| 0.5 + 0.05 * k as f64).collect()
}

fn write_sweep(folder: &Path, file: &str, vpin: &[f64], vdd: f64, iout: impl Fn(f64) -> f64, other: f64) {
    let rows: Vec<Vec<f64>> = vpin.iter().map(|&v| vec![v, v, iout(v), other, vdd]).collect();
    write_rows(folder, file, &HEADER, &rows);
}

/// 1.8 uA at 0.9 V, moving by `percent` of it at 1.8 V and by 4/9 of that at 0.5 V.
fn ramp(percent: f64) -> impl Fn(f64) -> f64 {
    move |v| MIDDLE * (1.0 + percent / 100.0 * (v - 0.9) / 0.9)
}

/// Both sweeps, each with its own largest change.
fn run(name: &str, ioutp_pct: f64, ioutn_pct: f64) -> PathBuf {
    let folder = scratch(name);
    write_sweep(&folder, IOUTP, &grid(), 1.8, ramp(ioutp_pct), 5e-14);
    write_sweep(&folder, IOUTN, &grid(), 1.8, ramp(ioutn_pct), 5e-14);
    folder
}

fn read(folder: &Path) -> Reading {
    output_compliance::measure(folder).unwrap()
}

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

fn printed(folder: &Path) -> (Figures, String) {
    let output = thera().args(["measure", "output-compliance"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    (Figures::parse(&text).unwrap(), text)
}

/// The library and the command both refuse the folder and name the cause.
fn fails(folder: &Path, words: &str) {
    let error = output_compliance::measure(folder).unwrap_err();
    assert!(error.contains(words), "expected '{words}' in: {error}");
    let output = thera().args(["measure", "output-compliance"]).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

#[test]
fn compliance_just_past_one_percent() {
    // rising and falling outputs, on either pin
    for percent in [0.99, 1.01, -0.99, -1.01] {
        for pin in [IOUTP, IOUTN] {
            let folder = scratch("limit");
            for file in [IOUTP, IOUTN] {
                let own = if file == pin { percent } else { 0.3 };
                write_sweep(&folder, file, &grid(), 1.8, ramp(own), 5e-14);
            }
            let r = read(&folder);
            assert!(near(r.worst().compliance_pct, percent.abs(), 1e-9), "{pin} {percent}: {r:?}");
            assert!(near(r.worst().middle, MIDDLE, 1e-12), "{r:?}");
            let (figures, _) = printed(&folder);
            let value = figures.get("output_compliance_pct").unwrap();
            assert!(near(value, percent.abs(), 1e-6), "{value}");
            assert_eq!(value > LIMIT_PCT, percent.abs() > LIMIT_PCT, "{value}");
        }
    }
}

#[test]
fn worse_pin_in_either_order() {
    for (ioutp, ioutn, worst) in [(0.8, 0.6, "ioutp"), (0.6, 0.8, "ioutn")] {
        let folder = run("order", ioutp, ioutn);
        let r = read(&folder);
        assert_eq!(r.worst().pin, worst);
        let (figures, text) = printed(&folder);
        assert!(near(figures.get("output_compliance_pct").unwrap(), 0.8, 1e-6));
        assert!(near(figures.get("ioutp_compliance_pct").unwrap(), ioutp, 1e-6));
        assert!(near(figures.get("ioutn_compliance_pct").unwrap(), ioutn, 1e-6));
        assert!(near(figures.get("ioutp_mid_ua").unwrap(), 1.8, 1e-7));
        assert!(near(figures.get("ioutn_mid_ua").unwrap(), 1.8, 1e-7));
        assert!(text.contains(&format!("worst pin: {worst}")), "{text}");
    }
}

#[test]
fn largest_change_at_the_bottom_of_the_sweep() {
    // an output that collapses below 0.7 V, as a mirror leaving saturation does
    let folder = run("bottom", 0.2, 0.2);
    write_sweep(&folder, IOUTN, &grid(), 1.8, |v| if v < 0.7 { MIDDLE * (0.7 + v / 2.0) } else { MIDDLE }, 0.0);
    let r = read(&folder);
    assert!(near(r.ioutn.compliance_pct, 5.0, 1e-9), "{r:?}");
    assert!((r.ioutn.worst_vpin - 0.5).abs() < 1e-12);
    assert_eq!(r.worst().pin, "ioutn");
}

#[test]
fn other_pin_current_is_the_largest_of_both_sweeps() {
    for (ioutp_other, ioutn_other, expected_na) in [(2e-12, -3e-12, 0.003), (-4e-12, 1e-12, 0.004)] {
        let folder = scratch("other");
        write_sweep(&folder, IOUTP, &grid(), 1.8, ramp(0.5), ioutp_other);
        write_sweep(&folder, IOUTN, &grid(), 1.8, ramp(0.5), ioutn_other);
        let value = printed(&folder).0.get("other_na").unwrap();
        assert!(near(value, expected_na, 1e-3), "{value} against {expected_na}");
    }
}

#[test]
fn middle_is_the_point_nearest_half_the_supply() {
    // a step just past 0.9 V must not move the middle, and VDD/2 follows the vdd column
    let folder = run("middle", 0.5, 0.5);
    write_sweep(&folder, IOUTP, &grid(), 1.8, |v| if v > 0.92 { 2e-6 } else { MIDDLE }, 0.0);
    let r = read(&folder);
    assert!(near(r.ioutp.middle, MIDDLE, 1e-12), "{r:?}");
    assert!(near(r.ioutp.compliance_pct, 100.0 * 0.2 / 1.8, 1e-9), "{r:?}");

    let vpin: Vec<f64> = (0..=54).map(|k| 0.5 + 0.025 * k as f64).collect();
    write_sweep(&folder, IOUTN, &vpin, 1.85, |v| if v > 0.91 { 2e-6 } else { MIDDLE }, 0.0);
    let r = read(&folder);
    assert!(near(r.ioutn.middle, 2e-6, 1e-12), "{r:?}");

    let off: Vec<f64> = grid().iter().map(|&v| if (v - 0.9).abs() < 1e-9 { 0.9011 } else { v }).collect();
    write_sweep(&folder, IOUTN, &off, 1.8, ramp(0.5), 0.0);
    fails(&folder, &format!("{IOUTN}: no point within 1 mV of 0.9 V"));
    let off: Vec<f64> = grid().iter().map(|&v| if (v - 0.9).abs() < 1e-9 { 0.8991 } else { v }).collect();
    write_sweep(&folder, IOUTN, &off, 1.8, ramp(0.5), 0.0);
    assert!(output_compliance::measure(&folder).is_ok());
}

#[test]
fn dead_output_fails() {
    for (level, ok) in [(0.101e-6, true), (0.099e-6, false), (-1.8e-6, false), (0.0, false)] {
        let folder = run("dead", 0.5, 0.5);
        write_sweep(&folder, IOUTP, &grid(), 1.8, |_| level, 0.0);
        if ok {
            assert!(output_compliance::measure(&folder).is_ok(), "{level}");
        } else {
            fails(&folder, &format!("{IOUTP}: an output of"));
        }
    }
}

#[test]
fn ends_past_a_millivolt_fail() {
    for (end, shift, ok) in [(0, 0.9e-3, true), (0, 1.1e-3, false), (26, -0.9e-3, true), (26, -1.1e-3, false)] {
        let folder = run("ends", 0.5, 0.5);
        let mut vpin = grid();
        vpin[end] += shift;
        write_sweep(&folder, IOUTN, &vpin, 1.8, ramp(0.5), 0.0);
        if ok {
            assert!(output_compliance::measure(&folder).is_ok(), "point {end} moved by {shift}");
        } else {
            fails(&folder, &format!("{IOUTN}: the pin runs from"));
        }
    }
    // a sweep that stops short of a higher supply
    let folder = run("short-of-vdd", 0.5, 0.5);
    write_sweep(&folder, IOUTP, &grid(), 1.9, ramp(0.5), 0.0);
    fails(&folder, "not from 0.5 V to its vdd of 1.9 V");
}

#[test]
fn vpin_that_does_not_rise_fails() {
    let folder = run("swapped-vpin", 0.5, 0.5);
    let mut vpin = grid();
    vpin.swap(10, 11);
    write_sweep(&folder, IOUTP, &vpin, 1.8, ramp(0.5), 0.0);
    fails(&folder, &format!("{IOUTP}: vpin does not rise"));
    let folder = run("flat-vpin", 0.5, 0.5);
    let mut vpin = grid();
    vpin[4] = vpin[3];
    write_sweep(&folder, IOUTN, &vpin, 1.8, ramp(0.5), 0.0);
    fails(&folder, &format!("{IOUTN}: vpin does not rise"));
    let folder = run("reversed-vpin", 0.5, 0.5);
    let mut vpin = grid();
    vpin.reverse();
    write_sweep(&folder, IOUTN, &vpin, 1.8, ramp(0.5), 0.0);
    fails(&folder, "vpin does not rise");
}

#[test]
fn point_count_limit() {
    let eleven = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.7, 1.8];
    let folder = run("points", 0.5, 0.5);
    write_sweep(&folder, IOUTP, &eleven, 1.8, ramp(0.5), 0.0);
    assert!(output_compliance::measure(&folder).is_ok());
    let ten: Vec<f64> = eleven.iter().cloned().filter(|&v| v != 1.7).collect();
    write_sweep(&folder, IOUTP, &ten, 1.8, ramp(0.5), 0.0);
    fails(&folder, &format!("{IOUTP}: 10 points, fewer than 11"));
}

#[test]
fn missing_file_fails() {
    fails(&std::env::temp_dir().join("thera-output-compliance-no-such-folder"), "cannot read");
    for file in [IOUTP, IOUTN] {
        let folder = run("missing", 0.5, 0.5);
        std::fs::remove_file(folder.join(file)).unwrap();
        fails(&folder, &format!("cannot read {}", folder.join(file).display()));
    }
}

#[test]
fn garbled_input_fails() {
    let folder = run("garbled", 0.5, 0.5);
    let path = folder.join(IOUTN);
    let text = std::fs::read_to_string(&path).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[12] = lines[12].replacen('e', "x", 2);
    std::fs::write(&path, lines.join("\n")).unwrap();
    fails(&folder, &format!("{IOUTN}:13"));

    let folder = run("headless", 0.5, 0.5);
    let path = folder.join(IOUTP);
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.lines().skip(1).collect::<Vec<_>>().join("\n")).unwrap();
    fails(&folder, "not a header of vector names");

    for (name, column) in [("i_out", "iout"), ("v_pin", "vpin"), ("i_other", "other"), ("supply", "vdd")] {
        let folder = run("column", 0.5, 0.5);
        let header: Vec<&str> = HEADER.iter().map(|&h| if h == column { name } else { h }).collect();
        let rows: Vec<Vec<f64>> = grid().iter().map(|&v| vec![v, v, MIDDLE, 0.0, 1.8]).collect();
        write_rows(&folder, IOUTP, &header, &rows);
        fails(&folder, &format!("{IOUTP}: no vector '{column}'"));
    }
}

#[test]
fn command_reads_signoff_dir() {
    let folder = run("signoff-dir", 0.5, 0.25);
    let output = thera().env("SIGNOFF_DIR", &folder).args(["measure", "output-compliance"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("output_compliance_pct = 0.500000"));
    let output = thera().env_remove("SIGNOFF_DIR").args(["measure", "output-compliance"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR"));
}

#[test]
fn tt_27_run_agrees_with_numpy() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lbf_compliance");
    let numpy = std::fs::read_to_string(folder.join("numpy_reading.txt")).unwrap();
    let numpy = Figures::parse(&numpy).unwrap();
    let (figures, _) = printed(&folder);
    let reading = read(&folder);
    for (name, value) in reading.figures() {
        let expected = numpy.get(name).unwrap();
        assert!(near(value, expected, 1e-9), "{name}: {value} against numpy's {expected}");
        assert!((figures.get(name).unwrap() - expected).abs() < 1e-6, "{name} as printed");
    }
    assert!(reading.ioutp.middle > 1.5e-6 && reading.ioutn.middle > 1.5e-6, "{reading:?}");
}
