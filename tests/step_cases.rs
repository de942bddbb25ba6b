//! The step reading on made-up waveforms and on one committed run.

use std::path::{Path, PathBuf};

use thera::spice::Figures;
use thera::spice::step::{self, Reading, event_names};

mod common;
use common::{thera, write_rows};

fn scratch(name: &str) -> PathBuf {
    common::scratch("step", name)
}

const HEADER: [&str; 2] = ["time", "iout"];
const WINDOW: f64 = 50e-6;
/// Output after every made-up event, A.
const FINAL: f64 = 8e-6;
const US: f64 = 1e-6;

/// A piecewise-linear output through `corners`, written at every corner and at seven points
/// between each pair, so that straight interpolation between rows is exact.
fn write_wave(folder: &Path, name: &str, corners: &[(f64, f64)]) {
    let mut rows = vec![vec![corners[0].0, corners[0].1]];
    for pair in corners.windows(2) {
        let ((t0, y0), (t1, y1)) = (pair[0], pair[1]);
        for k in 1..=8 {
            let share = k as f64 / 8.0;
            rows.push(vec![t0 + (t1 - t0) * share, y0 + (y1 - y0) * share]);
        }
    }
    write_rows(folder, &format!("step_{name}.txt"), &HEADER, &rows);
}

/// From zero to `FINAL` (or minus it), through an overshoot of `peak_pct` of the step at 1 us,
/// and into the 1 % band at exactly `settle`; without an overshoot, a ramp that reaches 99 %
/// at `settle`.
fn shape(negative: bool, peak_pct: f64, settle: f64, window: f64) -> Vec<(f64, f64)> {
    let end = if negative { -FINAL } else { FINAL };
    if peak_pct == 0.0 {
        return vec![(0.0, 0.0), (settle / 0.99, end), (window, end)];
    }
    let peak = end * (1.0 + peak_pct / 100.0);
    let back = US + (settle - US) * peak_pct / (peak_pct - 1.0);
    vec![(0.0, 0.0), (US, peak), (back, end), (window, end)]
}

/// Every event of a run as a ramp that settles at 0.99 us, except those named in `special`.
fn run(name: &str, special: &[(&str, Vec<(f64, f64)>)]) -> PathBuf {
    let folder = scratch(name);
    for event in event_names() {
        match special.iter().find(|(n, _)| *n == event) {
            Some((_, corners)) => write_wave(&folder, &event, corners),
            None => write_wave(&folder, &event, &shape(event.ends_with("fall"), 0.0, 0.99 * US, WINDOW)),
        }
    }
    folder
}

fn read(folder: &Path) -> Reading {
    step::measure(folder).unwrap()
}

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

fn command(folder: &Path) -> String {
    let output = thera().args(["measure", "step"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn printed(folder: &Path, name: &str) -> f64 {
    Figures::parse(&command(folder)).unwrap().get(name).unwrap()
}

/// The library and the command both refuse the folder and name the cause.
fn fails(folder: &Path, words: &str) {
    let error = step::measure(folder).unwrap_err();
    assert!(error.contains(words), "expected '{words}' in: {error}");
    let output = thera().args(["measure", "step"]).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

#[test]
fn settling_just_past_five_microseconds() {
    for settle in [5.01, 4.99] {
        let folder = run("limit", &[("bottom_low_wake", shape(false, 5.0, settle * US, WINDOW))]);
        let r = read(&folder);
        assert!(near(r.settle, settle * US, 1e-9), "{settle}: {}", r.settle);
        assert_eq!(r.settle_event, "bottom_low_wake");
        assert!(near(r.overshoot_pct, 5.0, 1e-9), "{}", r.overshoot_pct);
        assert_eq!(r.overshoot_event, "bottom_low_wake");
        assert_eq!(r.settle <= 5.0 * US, settle < 5.0);
        let value = printed(&folder, "settle_us");
        assert!(near(value, settle, 1e-6), "{value}");
        assert_eq!(value <= 5.0, settle < 5.0);
        assert!(near(printed(&folder, "settle_bottom_low_wake_us"), settle, 1e-6));
        assert!(near(printed(&folder, "settle_top_high_rise_us"), 0.99, 1e-6));
        assert!(command(&folder).contains("slowest event: bottom_low_wake\n"));
    }
}

#[test]
fn slowest_event_in_either_order() {
    for (first, last, slowest) in [(3.0, 7.0, "bottom_low_wake"), (7.0, 3.0, "top_high_rise")] {
        let folder = run(
            "order",
            &[
                ("top_high_rise", shape(false, 0.0, first * US, WINDOW)),
                ("bottom_low_wake", shape(false, 0.0, last * US, WINDOW)),
            ],
        );
        let r = read(&folder);
        assert!(near(r.settle, 7.0 * US, 1e-9), "{}", r.settle);
        assert_eq!(r.settle_event, slowest);
        let times: Vec<f64> = r.events.iter().map(|e| e.settle / US).collect();
        assert!(near(times[0], first, 1e-9) && near(times[15], last, 1e-9), "{times:?}");
        assert!(command(&folder).contains(&format!("slowest event: {slowest}\n")));
    }
}

#[test]
fn largest_overshoot_in_either_order() {
    for (first, last, largest) in [(4.0, 10.0, "bottom_high_fall"), (10.0, 4.0, "top_low_flip")] {
        let folder = run(
            "overshoot",
            &[
                ("top_low_flip", shape(false, first, 2.0 * US, WINDOW)),
                ("bottom_high_fall", shape(true, last, 2.0 * US, WINDOW)),
            ],
        );
        let r = read(&folder);
        assert!(near(r.overshoot_pct, 10.0, 1e-9), "{}", r.overshoot_pct);
        assert_eq!(r.overshoot_event, largest);
        assert!(near(r.settle, 2.0 * US, 1e-9), "{}", r.settle);
        assert!(near(printed(&folder, "overshoot_pct"), 10.0, 1e-6));
        assert!(command(&folder).contains(&format!("largest overshoot: {largest}\n")));
    }
}

#[test]
fn flip_counts_its_whole_swing() {
    // from +8 to -8 uA: the band is 0.16 uA, entered at -7.84 uA on the way down from 1.2 to 2.2 us
    let folder =
        run("flip", &[("top_high_flip", vec![(0.0, FINAL), (1.2 * US, FINAL), (2.2 * US, -FINAL), (WINDOW, -FINAL)])]);
    let r = read(&folder);
    let flip = &r.events[2];
    assert_eq!(flip.name, "top_high_flip");
    assert!(near(flip.step, -2.0 * FINAL, 1e-12), "{flip:?}");
    assert!(near(flip.settle, 2.19 * US, 1e-9), "{flip:?}");
    assert_eq!(flip.overshoot_pct, 0.0);
}

#[test]
fn a_swing_the_wrong_way_first_is_no_overshoot() {
    // down to -2.4 uA at 0.5 us, then up to 8 uA at 1 us, in the band from 0.5 + 0.5 * 10.32 / 10.4 us
    let folder =
        run("backwards", &[("top_high_wake", vec![(0.0, 0.0), (0.5 * US, -2.4e-6), (US, FINAL), (WINDOW, FINAL)])]);
    let wake = read(&folder).events[3].clone();
    assert_eq!(wake.name, "top_high_wake");
    assert_eq!(wake.overshoot_pct, 0.0);
    assert!(near(wake.settle, (0.5 + 0.5 * 10.32 / 10.4) * US, 1e-9), "{wake:?}");
}

/// A ramp to `FINAL - drift` at 1 us, held to 40 us and then drifting up to `FINAL` at 50 us,
/// half of the drift in the last tenth of the window.
fn drifting(drift: f64) -> Vec<(f64, f64)> {
    vec![(0.0, 0.0), (US, FINAL - drift), (40.0 * US, FINAL - drift), (WINDOW, FINAL)]
}

#[test]
fn still_moving_reports_the_window() {
    // half the drift against a tenth of the 1 % band: moving past 0.2 % of the step
    let folder = run("moving", &[("bottom_high_rise", drifting(0.0021 * FINAL))]);
    let r = read(&folder);
    assert_eq!(r.settle, WINDOW);
    assert_eq!(r.settle_event, "bottom_high_rise");
    assert_eq!(r.moving().map(|e| e.name.as_str()).collect::<Vec<_>>(), ["bottom_high_rise"]);
    let text = command(&folder);
    assert!(text.contains("still moving at the end of its 50 us window: bottom_high_rise"), "{text}");
    assert_eq!(printed(&folder, "settle_us"), 50.0);
    assert_eq!(printed(&folder, "unsettled_events"), 1.0);

    let folder = run("almost-moving", &[("bottom_high_rise", drifting(0.0019 * FINAL))]);
    let r = read(&folder);
    assert_eq!(r.moving().count(), 0);
    let rise = &r.events[8];
    assert!(near(rise.settle, 0.99 / (1.0 - 0.0019) * US, 1e-9), "{rise:?}");
    assert_eq!(printed(&folder, "unsettled_events"), 0.0);
    assert!(!command(&folder).contains("still moving"));
}

#[test]
fn command_reads_signoff_dir() {
    let folder = run("signoff-dir", &[]);
    let output = thera().env("SIGNOFF_DIR", &folder).args(["measure", "step"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("settle_us = 0.990000"));
    let output = thera().env_remove("SIGNOFF_DIR").args(["measure", "step"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR"));
}

#[test]
fn missing_folder_or_event_fails() {
    fails(&std::env::temp_dir().join("thera-step-no-such-folder"), "cannot read");
    fails(&scratch("empty"), "no step_*.txt");
    let folder = run("missing", &[]);
    std::fs::remove_file(folder.join("step_bottom_low_wake.txt")).unwrap();
    fails(&folder, "step_bottom_low_wake.txt for the event bottom_low_wake");
}

#[test]
fn unknown_event_fails() {
    let folder = run("unknown", &[]);
    write_wave(&folder, "middle_high_rise", &shape(false, 0.0, US, WINDOW));
    fails(&folder, "step_middle_high_rise.txt: not an event of the bench");
}

#[test]
fn missing_column_fails() {
    let folder = run("missing-column", &[]);
    let rows = vec![vec![0.0, 0.0]; 20];
    write_rows(&folder, "step_top_low_fall.txt", &["time", "i_out"], &rows);
    fails(&folder, "step_top_low_fall.txt: no vector 'iout'");
    write_rows(&folder, "step_top_low_fall.txt", &["t", "iout"], &rows);
    fails(&folder, "step_top_low_fall.txt: no vector 'time'");
}

#[test]
fn garbled_number_fails() {
    let folder = run("garbled", &[]);
    let path = folder.join("step_bottom_high_flip.txt");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[7] = lines[7].replacen('e', "x", 1);
    std::fs::write(&path, lines.join("\n")).unwrap();
    fails(&folder, "step_bottom_high_flip.txt:8");
}

#[test]
fn empty_file_fails() {
    let folder = run("empty-file", &[]);
    std::fs::write(folder.join("step_top_high_wake.txt"), "").unwrap();
    fails(&folder, "step_top_high_wake.txt: empty table");
    std::fs::write(folder.join("step_top_high_wake.txt"), " time iout\n").unwrap();
    fails(&folder, "step_top_high_wake.txt: header but no data");
}

#[test]
fn output_that_does_not_respond_fails() {
    let flat = |change: f64| vec![(0.0, 2e-6), (US, 2e-6 + change), (WINDOW, 2e-6 + change)];
    assert!(step::measure(&run("barely", &[("top_low_rise", flat(1.1e-9))])).is_ok());
    fails(&run("flat", &[("top_low_rise", flat(0.9e-9))]), "step_top_low_rise.txt: the output moves by");
}

#[test]
fn run_that_starts_late_fails() {
    let folder = run("late", &[("top_low_rise", vec![(1e-9, 0.0), (US, FINAL), (WINDOW, FINAL)])]);
    fails(&folder, "step_top_low_rise.txt: the run starts at");
}

#[test]
fn tt_27_run_agrees_with_numpy() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/amplifier_step");
    let numpy = Figures::parse(&std::fs::read_to_string(folder.join("numpy_reading.txt")).unwrap()).unwrap();
    let r = read(&folder);
    assert!(near(r.settle * 1e6, numpy.get("settle_us").unwrap(), 1e-9), "{}", r.settle);
    assert!(near(r.overshoot_pct, numpy.get("overshoot_pct").unwrap(), 1e-9), "{}", r.overshoot_pct);
    assert_eq!(r.moving().count() as f64, numpy.get("unsettled_events").unwrap());
    for event in &r.events {
        let expected = numpy.get(&format!("settle_{}_us", event.name)).unwrap();
        assert!(
            near(event.settle * 1e6, expected, 1e-9),
            "{}: {} against numpy's {expected}",
            event.name,
            event.settle * 1e6
        );
        let expected = numpy.get(&format!("overshoot_{}_pct", event.name)).unwrap();
        assert!(
            (event.overshoot_pct - expected).abs() <= 1e-9 * expected.max(1.0),
            "{}: {}",
            event.name,
            event.overshoot_pct
        );
    }
}
