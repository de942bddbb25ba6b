//! The knot continuity reading on synthetic knot sweeps and on one committed run.

use std::path::{Path, PathBuf};

use thera::spice::Figures;
use thera::spice::knot::{self, Reading};

mod common;
use common::{thera, write_rows};

fn scratch(name: &str) -> PathBuf {
    common::scratch("knot", name)
}

const HEADER: [&str; 7] = ["v-sweep", "iin", "vs", "vdd", "iout", "other", "ipeak"];
/// Knot of the synthetic runs against IIN, as the bench shows it at tt 27 C.
const KNOT: f64 = 1.184e-9;

/// The bench's grid: IIN from -40 nA to +40 nA in 1 nA steps, read against the knot.
fn bench_inputs() -> Vec<f64> {
    (-40..=40).map(|k| k as f64 * 1e-9 - KNOT).collect()
}

/// A synthetic knot sweep. The left line reaches `peak` at e = 0 and the right one `step` above
/// it; `left` and `right` are the gains of the two sides.
struct Sweep {
    peak: f64,
    step: f64,
    left: f64,
    right: f64,
    inputs: Vec<f64>,
}

impl Sweep {
    fn new(peak: f64, step: f64, gains: (f64, f64)) -> Sweep {
        Sweep { peak, step, left: gains.0, right: gains.1, inputs: bench_inputs() }
    }

    fn left_line(&self, e: f64) -> f64 {
        self.peak + self.left * e
    }

    fn right_line(&self, e: f64) -> f64 {
        self.peak + self.step - self.right * e
    }

    /// Near the knot the output rounds off well below both lines, which the reading must skip.
    fn output(&self, e: f64) -> f64 {
        if e.abs() < knot::NEAR {
            self.left_line(e).min(self.right_line(e)) - 50e-9
        } else if e < 0.0 {
            self.left_line(e)
        } else {
            self.right_line(e)
        }
    }

    fn rows(&self, rising: bool) -> Vec<Vec<f64>> {
        let mut inputs = self.inputs.clone();
        if !rising {
            inputs.reverse();
        }
        inputs
            .iter()
            .map(|&e| {
                let vs = if e > 0.0 { 1.8 } else { 0.0 };
                vec![((e + KNOT) * 1e9).round(), e, vs, 1.8, self.output(e), 1e-13, self.peak]
            })
            .collect()
    }

    fn write(&self, folder: &Path, file: &str, rising: bool) {
        write_rows(folder, file, &HEADER, &self.rows(rising));
    }
}

/// The two sweeps of a run as the bench writes them: up at the first, down at the second.
fn write_run(folder: &Path, up: &Sweep, down: &Sweep) {
    up.write(folder, "sign_knot_up.txt", true);
    down.write(folder, "sign_knot_down.txt", false);
}

/// Steps of `ratio` times IPEAK plus `offset`, at 1 uA (up) and 2 uA (down).
fn pair(ratio: f64, offset: f64, low_gains: (f64, f64), high_gains: (f64, f64)) -> (Sweep, Sweep) {
    let low = Sweep::new(1e-6, ratio * 1e-6 + offset, low_gains);
    let high = Sweep::new(2e-6, ratio * 2e-6 + offset, high_gains);
    (low, high)
}

fn run(name: &str, ratio: f64, offset: f64) -> PathBuf {
    let folder = scratch(name);
    let (low, high) = pair(ratio, offset, (9.8, 9.4), (9.6, 9.5));
    write_run(&folder, &low, &high);
    folder
}

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

/// The library and the command both refuse the folder and name the cause.
fn fails(folder: &Path, words: &str) {
    let error = knot::measure(folder).unwrap_err();
    assert!(error.contains(words), "expected '{words}' in: {error}");
    write_sign_tables(folder);
    let output = thera().args(["measure", "sign", "--knot"]).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

fn reads(folder: &Path) -> Reading {
    knot::measure(folder).unwrap()
}

// sign tables for the command

/// Clean sign sweeps and steps, so that `measure sign` itself reads 0.01 nA.
fn write_sign_tables(folder: &Path) {
    let mut inputs = vec![-1e-6, -2e-9];
    inputs.extend((-100..=100).map(|k| k as f64 * 1e-11));
    inputs.extend([2e-9, 1e-6]);
    for (file, rising) in [("sign_dc_up.txt", true), ("sign_dc_down.txt", false)] {
        let mut ordered = inputs.clone();
        if !rising {
            ordered.reverse();
        }
        let rows: Vec<Vec<f64>> =
            ordered.iter().enumerate().map(|(k, &x)| vec![k as f64, x, if x > 0.0 { 1.8 } else { 0.0 }, 1.8]).collect();
        write_rows(folder, file, &["v-sweep", "iin", "vs", "vdd"], &rows);
    }
    let mut steps = Vec::new();
    for level in [1e-6, 2e-6] {
        for sign in [1.0, -1.0] {
            steps.push(vec![sign * 1e-9, -sign * level, if sign > 0.0 { 1.8 } else { 0.0 }, 1.8]);
        }
    }
    write_rows(folder, "sign_step.txt", &["m", "from", "vs", "vdd"], &steps);
}

fn printed(folder: &Path) -> String {
    write_sign_tables(folder);
    let output = thera().args(["measure", "sign", "--knot"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).into_owned()
}

// limits and the split of the step

#[test]
fn shift_just_past_twenty_nanoamperes() {
    let gains = 9.6 + 9.5;
    for shift in [20.01e-9, 19.99e-9] {
        let ratio = shift * gains / 2e-6;
        let folder = run("limit", ratio, -4.85e-9);
        let r = reads(&folder);
        assert!(near(r.knot_shift, shift, 1e-6), "{shift}: {r:?}");
        assert!(near(r.knot_step, ratio * 2e-6, 1e-6), "{r:?}");
        assert!(near(r.offset_step, -4.85e-9, 1e-6), "{r:?}");
        assert!(near(r.untrimmed_knot_shift, (ratio * 2e-6 - 4.85e-9) / gains, 1e-6), "{r:?}");
        assert_eq!(r.knot_shift * 1e9 <= 20.0, shift < 20e-9);

        let figures = Figures::parse(&printed(&folder)).unwrap();
        let value = figures.get("knot_shift_na").unwrap();
        assert!((value - shift * 1e9).abs() < 1e-6, "{value}");
        assert_eq!(value <= 20.0, shift < 20e-9);
    }
}

#[test]
fn gains_and_shift_come_from_the_higher_peak() {
    let r = reads(&run("gains", 0.19, 0.0));
    assert!(near(r.high.left.slope, 9.6, 1e-9) && near(r.high.right.slope, -9.5, 1e-9), "{r:?}");
    assert!(near(r.low.left.slope, 9.8, 1e-9) && near(r.low.right.slope, -9.4, 1e-9), "{r:?}");
    assert!(near(r.high.left.intercept, 2e-6, 1e-9), "{r:?}");
    assert!(near(r.high.right.intercept, 2e-6 + 0.38e-6, 1e-9), "{r:?}");
    assert!(near(r.knot_shift, 0.38e-6 / 19.1, 1e-6), "{r:?}");
    let figures = r.figures();
    assert_eq!(figures[4], ("knot_gain_left", r.high.left.slope));
    assert_eq!(figures[5], ("knot_gain_right", -r.high.right.slope));
}

#[test]
fn step_that_does_not_grow_with_ipeak_is_offset() {
    for offset in [30e-9, -30e-9] {
        let r = reads(&run("offset", 0.0, offset));
        assert!(r.knot_step.abs() < 1e-15, "{r:?}");
        assert!(r.knot_shift.abs() < 1e-16, "{r:?}");
        assert!(near(r.offset_step, offset, 1e-6), "{r:?}");
        assert!(near(r.untrimmed_knot_shift, 30e-9 / 19.1, 1e-6), "{r:?}");
    }
    let r = reads(&run("no-offset", 0.01, 0.0));
    assert!(r.offset_step.abs() < 1e-15, "{r:?}");
    assert!(near(r.knot_step, 20e-9, 1e-6), "{r:?}");
}

// orders

#[test]
fn files_swapped_read_the_same() {
    let (low, high) = pair(0.05, 7e-9, (9.8, 9.4), (9.6, 9.5));
    let plain = scratch("plain");
    write_run(&plain, &low, &high);
    let swapped = scratch("swapped");
    write_run(&swapped, &high, &low);
    let (a, b) = (reads(&plain), reads(&swapped));
    assert_eq!(a.low.source, "sign_knot_up.txt");
    assert_eq!(b.low.source, "sign_knot_down.txt");
    for (x, y) in [
        (a.knot_step, b.knot_step),
        (a.knot_shift, b.knot_shift),
        (a.offset_step, b.offset_step),
        (a.untrimmed_knot_shift, b.untrimmed_knot_shift),
        (a.high.left.slope, b.high.left.slope),
    ] {
        assert!(near(y, x, 1e-9), "{a:?} against {b:?}");
    }
    assert!(near(a.knot_shift, 0.1e-6 / 19.1, 1e-6), "{a:?}");
}

#[test]
fn rows_in_either_direction_read_the_same() {
    let (low, high) = pair(0.05, 7e-9, (9.8, 9.4), (9.6, 9.5));
    let bench = scratch("bench-order");
    write_run(&bench, &low, &high);
    let reversed = scratch("reversed-order");
    low.write(&reversed, "sign_knot_up.txt", false);
    high.write(&reversed, "sign_knot_down.txt", true);
    let (a, b) = (reads(&bench), reads(&reversed));
    assert!(near(b.knot_shift, a.knot_shift, 1e-9) && near(b.offset_step, a.offset_step, 1e-9), "{a:?} against {b:?}");
}

#[test]
fn steps_of_either_sign_read_their_size() {
    let up = reads(&run("rising-step", 0.05, 7e-9));
    let down = reads(&run("falling-step", -0.05, -7e-9));
    assert!(near(down.knot_shift, up.knot_shift, 1e-9), "{up:?} against {down:?}");
    assert!(near(up.proportional, 0.05, 1e-6) && near(down.proportional, -0.05, 1e-6));
    assert!(near(up.offset_step, 7e-9, 1e-6) && near(down.offset_step, -7e-9, 1e-6));
    assert!(near(down.untrimmed_knot_shift, up.untrimmed_knot_shift, 1e-9));
}

#[test]
fn unequal_sides_keep_their_own_gain() {
    for gains in [(12.0, 7.0), (7.0, 12.0)] {
        let folder = scratch("sides");
        let (low, high) = pair(0.19, 0.0, gains, gains);
        write_run(&folder, &low, &high);
        let r = reads(&folder);
        assert!(near(r.high.left.slope, gains.0, 1e-9) && near(r.high.right.slope, -gains.1, 1e-9), "{r:?}");
        assert!(near(r.knot_shift, 0.38e-6 / 19.0, 1e-6), "{r:?}");
    }
}

// the command

#[test]
fn knot_figures_follow_the_resolution_figures() {
    let folder = run("command", 0.05, 7e-9);
    let r = reads(&folder);
    let text = printed(&folder);
    let names: Vec<&str> = text.lines().map(|l| l.split(" = ").next().unwrap()).collect();
    assert_eq!(
        names,
        [
            "dc_up_resolution_na",
            "dc_down_resolution_na",
            "step_resolution_na",
            "resolution_na",
            "knot_step_na",
            "knot_shift_na",
            "knot_offset_step_na",
            "untrimmed_knot_shift_na",
            "knot_gain_left",
            "knot_gain_right",
        ]
    );
    let figures = Figures::parse(&text).unwrap();
    for (name, value) in r.figures() {
        let shown = figures.get(name).unwrap();
        assert!((shown - value).abs() <= 5e-7, "{name}: {shown} against {value}");
    }

    std::fs::remove_file(folder.join("sign_knot_up.txt")).unwrap();
    let output = thera().args(["measure", "sign"]).arg(&folder).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success() && !stdout.contains("knot"), "{stdout}");
}

// failures

#[test]
fn missing_file_fails() {
    for file in ["sign_knot_up.txt", "sign_knot_down.txt"] {
        let folder = run("missing", 0.05, 7e-9);
        std::fs::remove_file(folder.join(file)).unwrap();
        fails(&folder, &format!("cannot read {}", folder.join(file).display()));
    }
    let folder = std::env::temp_dir().join("thera-knot-no-such-folder");
    assert!(knot::measure(&folder).is_err());
}

#[test]
fn garbled_file_fails() {
    let folder = run("garbled", 0.05, 7e-9);
    let path = folder.join("sign_knot_down.txt");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[12] = lines[12].replacen("e-", "x-", 1);
    std::fs::write(&path, lines.join("\n")).unwrap();
    fails(&folder, "sign_knot_down.txt:13");

    let folder = run("empty", 0.05, 7e-9);
    std::fs::write(folder.join("sign_knot_up.txt"), "").unwrap();
    fails(&folder, "empty table");

    let folder = run("no-ipeak", 0.05, 7e-9);
    let rows = Sweep::new(1e-6, 0.05e-6, (9.6, 9.5)).rows(true);
    let mut header = HEADER;
    header[6] = "ipk";
    write_rows(&folder, "sign_knot_up.txt", &header, &rows);
    fails(&folder, "sign_knot_up.txt: no vector 'ipeak'");
}

#[test]
fn point_count_limit() {
    // left window from -24 to -5 nA is 20 points, from -23 to -5 nA is 19
    for (first, ok) in [(-24.0, true), (-23.0, false)] {
        let folder = run("count", 0.05, 7e-9);
        let mut sweep = Sweep::new(2e-6, 0.1e-6 + 7e-9, (9.6, 9.5));
        sweep.inputs = (-40..=40).map(|k| k as f64).filter(|&k| k >= first).map(|k| k * 1e-9).collect();
        sweep.write(&folder, "sign_knot_down.txt", false);
        if ok {
            assert!(knot::measure(&folder).is_ok(), "{first}");
        } else {
            fails(&folder, "sign_knot_down.txt: left of the knot: 19 points from -40 nA to -5 nA, fewer than 20");
        }
    }
}

#[test]
fn coarse_step_limit() {
    // the point at +20 nA moved out to widen the step below it
    for (moved, ok) in [(20.04, true), (20.06, false)] {
        let folder = run("coarse", 0.05, 7e-9);
        let mut sweep = Sweep::new(1e-6, 0.05e-6 + 7e-9, (9.6, 9.5));
        sweep.inputs = (-40..=40).map(|k| if k == 20 { moved * 1e-9 } else { k as f64 * 1e-9 }).collect();
        sweep.write(&folder, "sign_knot_up.txt", true);
        if ok {
            assert!(knot::measure(&folder).is_ok(), "{moved}");
        } else {
            fails(&folder, "sign_knot_up.txt: right of the knot: a step of 1.060 nA");
        }
    }
}

#[test]
fn ipeak_that_moves_fails() {
    for (change, ok) in [(0.5e-12, true), (2e-12, false)] {
        let folder = run("moving-peak", 0.05, 7e-9);
        let mut rows = Sweep::new(2e-6, 0.1e-6 + 7e-9, (9.6, 9.5)).rows(false);
        rows[40][6] += change;
        write_rows(&folder, "sign_knot_down.txt", &HEADER, &rows);
        if ok {
            assert!(knot::measure(&folder).is_ok(), "{change}");
        } else {
            fails(&folder, "sign_knot_down.txt: IPEAK moves");
        }
    }
    let folder = run("no-peak", 0.05, 7e-9);
    Sweep::new(0.0, 7e-9, (9.6, 9.5)).write(&folder, "sign_knot_up.txt", true);
    fails(&folder, "sign_knot_up.txt: an IPEAK of 0e0 A");
}

#[test]
fn peaks_too_close_fail() {
    let folder = scratch("same-peak");
    let sweep = Sweep::new(1e-6, 7e-9, (9.6, 9.5));
    write_run(&folder, &sweep, &sweep);
    fails(&folder, "closer than 0.5 uA");
    for (second, ok) in [(1.51e-6, true), (1.49e-6, false)] {
        let folder = scratch("close-peaks");
        write_run(&folder, &sweep, &Sweep::new(second, 7e-9, (9.6, 9.5)));
        if ok {
            assert!(knot::measure(&folder).is_ok(), "{second}");
        } else {
            fails(&folder, "hold IPEAK at 1.000 uA and 1.490 uA, closer than 0.5 uA");
        }
    }
}

#[test]
fn slopes_of_the_wrong_sign_fail() {
    for (gains, words) in [
        ((-9.6, 9.5), "sign_knot_down.txt: the left line does not rise towards the knot"),
        ((9.6, -9.5), "sign_knot_down.txt: the right line does not fall from the knot"),
        ((0.0, 0.0), "sign_knot_down.txt: the left line does not rise towards the knot (slope 0.000000)"),
        ((9.6, 0.0), "sign_knot_down.txt: the right line does not fall from the knot (slope 0.000000)"),
    ] {
        let folder = run("wrong-sign", 0.05, 7e-9);
        Sweep::new(2e-6, 0.1e-6, gains).write(&folder, "sign_knot_down.txt", false);
        fails(&folder, words);
    }
}

#[test]
fn flat_sides_handed_in_directly_fail() {
    let folder = run("direct", 0.05, 7e-9);
    let r = reads(&folder);
    let mut flat = r.high.clone();
    flat.left.slope = 0.0;
    flat.right.slope = 0.0;
    let error = knot::reading(r.low.clone(), flat).unwrap_err();
    assert!(error.contains("add up to zero"), "{error}");
}

// the tt 27 C run

#[test]
fn tt_27_run_agrees_with_numpy() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lbf_knot");
    let numpy = Figures::parse(&std::fs::read_to_string(folder.join("numpy_reading.txt")).unwrap()).unwrap();
    let r = reads(&folder);
    let mut ours: Vec<(String, f64)> = r.figures().into_iter().take(4).map(|(n, v)| (n.to_string(), v)).collect();
    for (name, sweep) in [("low", &r.low), ("high", &r.high)] {
        ours.push((format!("{name}_peak_ua"), sweep.peak * 1e6));
        ours.push((format!("{name}_left_slope"), sweep.left.slope));
        ours.push((format!("{name}_left_intercept_ua"), sweep.left.intercept * 1e6));
        ours.push((format!("{name}_right_slope"), sweep.right.slope));
        ours.push((format!("{name}_right_intercept_ua"), sweep.right.intercept * 1e6));
    }
    assert_eq!(ours.len(), numpy.names().count());
    for (name, value) in &ours {
        let expected = numpy.get(name).unwrap();
        assert!(near(*value, expected, 1e-6), "{name}: {value} against numpy's {expected}");
    }
    assert_eq!((r.low.source.as_str(), r.high.source.as_str()), ("sign_knot_up.txt", "sign_knot_down.txt"));
}
