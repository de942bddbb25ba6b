//! The amplifier reading on synthetic sweeps and on one committed case.

use std::path::{Path, PathBuf};

use thera::spice::amplifier::{self, Reading};

mod common;
use common::{thera, write_rows};

fn scratch(name: &str) -> PathBuf {
    common::scratch("amplifier", name)
}

const FULL_SCALE: f64 = 1e-6;
const POINTS: usize = 21;
const HEADER: [&str; 6] = ["i-sweep", "iin", "iout", "vc", "vs", "vdd"];
const HIGH: f64 = 1.8;
const LOW: f64 = 0.0;



fn inputs(count: usize) -> Vec<f64> {
    (0..count).map(|k| -FULL_SCALE + 2.0 * FULL_SCALE * k as f64 / (count - 1) as f64).collect()
}


fn write_sweep(folder: &Path, file: &str, vc: f64, vs: f64, iin: &[f64], iout: impl Fn(f64) -> f64) {
    let rows: Vec<Vec<f64>> = iin.iter().map(|&x| vec![x, x, iout(x), vc, vs, 1.8]).collect();
    write_rows(folder, file, &HEADER, &rows);
}

fn write_line(folder: &Path, file: &str, vc: f64, vs: f64, gain: f64) {
    write_sweep(folder, file, vc, vs, &inputs(POINTS), |x| gain * x + 1e-8);
}

/// A line of gain 4 with a triangle at zero input, three points wide, whose height gives
/// `percent` of nonlinearity. The triangle is even, so on the symmetric grid it leaves the slope
/// alone and only lifts the intercept by its mean, 2h/N. The largest distance is then at its
/// peak, h(N - 2)/N, and the span stays 8 uA.
fn write_triangle(folder: &Path, file: &str, vc: f64, vs: f64, percent: f64) {
    let n = POINTS as f64;
    let span = 8.0 * FULL_SCALE;
    let height = percent / 100.0 * span * n / (n - 2.0);
    let step = 2.0 * FULL_SCALE / (n - 1.0);
    let sign = if vs == HIGH { 1.0 } else { -1.0 };
    write_sweep(folder, file, vc, vs, &inputs(POINTS), |x| {
        sign * 4.0 * x + height * (1.0 - x.abs() / (2.0 * step)).max(0.0)
    });
}

/// Clean lines at the top (VC 1.8 V) and bottom (VC 0 V) of the range.
fn four_lines(name: &str, gains: [f64; 4]) -> PathBuf {
    let folder = scratch(name);
    write_line(&folder, "amp_top_high.txt", 1.8, HIGH, gains[0]);
    write_line(&folder, "amp_top_low.txt", 1.8, LOW, gains[1]);
    write_line(&folder, "amp_bottom_high.txt", 0.0, HIGH, gains[2]);
    write_line(&folder, "amp_bottom_low.txt", 0.0, LOW, gains[3]);
    folder
}

fn read(folder: &Path) -> Reading {
    amplifier::measure(folder).unwrap()
}

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

/// One figure as the command prints it.
fn printed(folder: &Path, name: &str) -> f64 {
    let output = thera().args(["measure", "amplifier"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    thera::spice::Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap().get(name).unwrap()
}

/// The library and the command both refuse the folder and name the cause.
fn fails(folder: &Path, words: &str) {
    let error = amplifier::measure(folder).unwrap_err();
    assert!(error.contains(words), "expected '{words}' in: {error}");
    let output = thera().args(["measure", "amplifier"]).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

#[test]
fn gain_max_just_past_eight() {
    for (gains, expected) in [
        ([8.01, -8.5, 0.1, -0.1], 8.01),
        ([7.99, -8.5, 0.1, -0.1], 7.99),
        ([8.5, -8.01, 0.1, -0.1], 8.01),
        ([8.5, -7.99, 0.1, -0.1], 7.99),
    ] {
        let folder = four_lines("gain-max-limit", gains);
        let r = read(&folder);
        assert!(near(r.gain_max, expected, 1e-9), "{gains:?}: {}", r.gain_max);
        assert_eq!(r.gain_max >= 8.0, expected > 8.0, "{gains:?}: {}", r.gain_max);
        assert_eq!(printed(&folder, "gain_max") >= 8.0, expected > 8.0);
    }
}

#[test]
fn gain_min_just_past_a_fifth() {
    for (gains, expected) in [
        ([8.5, -8.5, 0.201, -0.15], 0.201),
        ([8.5, -8.5, 0.199, -0.15], 0.199),
        ([8.5, -8.5, 0.15, -0.201], 0.201),
        ([8.5, -8.5, 0.15, -0.199], 0.199),
    ] {
        let folder = four_lines("gain-min-limit", gains);
        let r = read(&folder);
        assert!(near(r.gain_min, expected, 1e-9), "{gains:?}: {}", r.gain_min);
        assert_eq!(r.gain_min <= 0.2, expected < 0.2, "{gains:?}: {}", r.gain_min);
        assert_eq!(printed(&folder, "gain_min") <= 0.2, expected < 0.2);
    }
}

#[test]
fn nonlinearity_just_past_two_percent() {
    for percent in [2.01, 1.99] {
        let folder = four_lines("nonlinearity-limit", [4.0, -4.0, 0.1, -0.1]);
        write_triangle(&folder, "amp_top_high.txt", 1.8, HIGH, percent);
        let r = read(&folder);
        assert!(near(r.nonlinearity_pct, percent, 1e-6), "{percent}: {}", r.nonlinearity_pct);
        assert_eq!(r.nonlinearity_pct <= 2.0, percent < 2.0);
        assert_eq!(printed(&folder, "nonlinearity_pct") <= 2.0, percent < 2.0);
        assert!(near(r.gain_top_vs_high, 4.0, 1e-9), "the triangle moved the slope: {}", r.gain_top_vs_high);
        assert_eq!(r.nonlinearity_worst_vc, 1.8);
    }
}

#[test]
fn gain_max_takes_the_smaller_whichever_file_comes_first() {
    for (first, second) in [(HIGH, LOW), (LOW, HIGH)] {
        for smaller_on_high in [true, false] {
            let gain = |vs: f64| match (vs == HIGH, smaller_on_high) {
                (true, true) => 8.2,
                (true, false) => 9.0,
                (false, true) => -9.0,
                (false, false) => -8.2,
            };
            let folder = scratch("gain-max-order");
            write_line(&folder, "amp_a.txt", 1.8, first, gain(first));
            write_line(&folder, "amp_b.txt", 1.8, second, gain(second));
            write_line(&folder, "amp_c.txt", 0.0, HIGH, 0.1);
            write_line(&folder, "amp_d.txt", 0.0, LOW, -0.1);
            let r = read(&folder);
            assert!(near(r.gain_max, 8.2, 1e-9), "{first} then {second}: {}", r.gain_max);
        }
    }
}

#[test]
fn gain_min_takes_the_larger_whichever_file_comes_first() {
    for (first, second) in [(HIGH, LOW), (LOW, HIGH)] {
        for larger_on_high in [true, false] {
            let gain = |vs: f64| match (vs == HIGH, larger_on_high) {
                (true, true) => 0.18,
                (true, false) => 0.11,
                (false, true) => -0.11,
                (false, false) => -0.18,
            };
            let folder = scratch("gain-min-order");
            write_line(&folder, "amp_a.txt", 0.0, first, gain(first));
            write_line(&folder, "amp_b.txt", 0.0, second, gain(second));
            write_line(&folder, "amp_c.txt", 1.8, HIGH, 8.5);
            write_line(&folder, "amp_d.txt", 1.8, LOW, -8.5);
            let r = read(&folder);
            assert!(near(r.gain_min, 0.18, 1e-9), "{first} then {second}: {}", r.gain_min);
        }
    }
}

#[test]
fn nonlinearity_takes_the_worst_in_either_order() {
    for (worst_file, other_file) in [("amp_0.txt", "amp_9.txt"), ("amp_9.txt", "amp_0.txt")] {
        let folder = four_lines("nonlinearity-order", [4.0, -4.0, 4.0, -4.0]);
        write_triangle(&folder, "amp_top_low.txt", 1.8, LOW, 0.4);
        write_triangle(&folder, worst_file, 0.9, HIGH, 1.3);
        write_triangle(&folder, other_file, 0.6, LOW, 0.9);
        let r = read(&folder);
        assert!(near(r.nonlinearity_pct, 1.3, 1e-6), "{worst_file}: {}", r.nonlinearity_pct);
        assert_eq!(r.nonlinearity_worst_vc, 0.9);
    }
}

#[test]
fn wrong_sign_reads_a_negative_gain_max() {
    let r = read(&four_lines("wrong-sign-low", [8.5, 8.4, 0.1, -0.1]));
    assert!(near(r.gain_max, -8.4, 1e-9), "{}", r.gain_max);
    assert!(near(r.gain_top_vs_low, 8.4, 1e-9), "{}", r.gain_top_vs_low);
    let r = read(&four_lines("wrong-sign-high", [-8.5, -8.4, 0.1, -0.1]));
    assert!(near(r.gain_max, -8.5, 1e-9), "{}", r.gain_max);
}

#[test]
fn command_prints_every_figure() {
    let folder = four_lines("command", [8.5, -8.3, 0.12, -0.15]);
    write_triangle(&folder, "amp_top_high.txt", 1.8, HIGH, 0.5);
    let output = thera().args(["measure", "amplifier"]).arg(&folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let figures = thera::spice::Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap();
    for (name, expected) in [
        ("gain_max", 4.0),
        ("gain_min", 0.15),
        ("nonlinearity_pct", 0.5),
        ("gain_top_vs_high", 4.0),
        ("gain_top_vs_low", -8.3),
        ("gain_bottom_vs_high", 0.12),
        ("gain_bottom_vs_low", -0.15),
        ("nonlinearity_worst_vc", 1.8),
        // the triangle's peak on the zero point, over the gain of 4
        ("offset_output_ua", 0.005 * 8.0 * 21.0 / 19.0),
        ("offset_input_na", 0.005 * 8.0 * 21.0 / 19.0 / 4.0 * 1e3),
    ] {
        let value = figures.get(name).unwrap();
        assert!((value - expected).abs() < 1e-6, "{name} = {value}");
    }

    let output = thera().env("SIGNOFF_DIR", &folder).args(["measure", "amplifier"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("gain_max = 4.000000"));
}

/// Top lines whose outputs at zero input are `zero_high` and `zero_low`, over clean bottom lines.
fn offset_lines(name: &str, gain_high: f64, zero_high: f64, gain_low: f64, zero_low: f64) -> PathBuf {
    let folder = four_lines(name, [8.5, -8.5, 0.1, -0.1]);
    write_sweep(&folder, "amp_top_high.txt", 1.8, HIGH, &inputs(POINTS), |x| gain_high * x + zero_high);
    write_sweep(&folder, "amp_top_low.txt", 1.8, LOW, &inputs(POINTS), |x| gain_low * x + zero_low);
    folder
}

#[test]
fn offset_just_past_a_hundred_nanoamperes() {
    for nanoamperes in [101.0, 99.0] {
        let offset = nanoamperes * 1e-9;
        for on_high in [true, false] {
            let folder = if on_high {
                offset_lines("offset-limit", 8.0, 8.0 * offset, -8.0, 2e-7)
            } else {
                offset_lines("offset-limit", 8.0, 2e-7, -8.0, 8.0 * offset)
            };
            let r = read(&folder);
            assert!(near(r.offset_input, offset, 1e-9), "{nanoamperes} nA: {}", r.offset_input);
            assert_eq!(r.offset_input <= 100e-9, nanoamperes < 100.0);
            let printed_na = printed(&folder, "offset_input_na");
            assert!(near(printed_na, nanoamperes, 1e-7), "{printed_na}");
            assert_eq!(printed_na <= 100.0, nanoamperes < 100.0);
            assert!(near(printed(&folder, "offset_output_ua"), 8.0 * nanoamperes * 1e-3, 1e-6));
        }
    }
}

#[test]
fn offsets_take_the_larger_in_either_order_and_level() {
    // The larger output and the larger input-referred offset sit on different sweeps, so each
    // figure shows which sweep it took.
    for larger_input_on_high in [true, false] {
        let (gain_high, zero_high, gain_low, zero_low) =
            if larger_input_on_high { (4.0, 3e-7, -12.0, -6e-7) } else { (12.0, 6e-7, -4.0, -3e-7) };
        for (high_file, low_file) in [("amp_a.txt", "amp_b.txt"), ("amp_b.txt", "amp_a.txt")] {
            let folder = scratch("offset-order");
            write_sweep(&folder, high_file, 1.8, HIGH, &inputs(POINTS), |x| gain_high * x + zero_high);
            write_sweep(&folder, low_file, 1.8, LOW, &inputs(POINTS), |x| gain_low * x + zero_low);
            write_line(&folder, "amp_c.txt", 0.0, HIGH, 0.1);
            write_line(&folder, "amp_d.txt", 0.0, LOW, -0.1);
            let r = read(&folder);
            let output = if larger_input_on_high { -6e-7 } else { 6e-7 };
            assert!(near(r.offset_output, output, 1e-9), "{high_file}: {}", r.offset_output);
            assert!(near(r.offset_input, 75e-9, 1e-9), "{high_file}: {}", r.offset_input);
            assert!(near(printed(&folder, "offset_output_ua"), output * 1e6, 1e-6));
            assert!(near(printed(&folder, "offset_input_na"), 75.0, 1e-7));
        }
    }
}

#[test]
fn offset_interpolates_between_the_points_around_zero() {
    // The chord of 2e5 x^2 from -0.1 uA to +0.3 uA crosses zero input at
    // 2e5 * 0.1e-6 * 0.3e-6 = 6 nA, which with the 10 nA offset of the line makes 16 nA.
    let iin: Vec<f64> = [-1.0, -0.75, -0.5, -0.25, -0.1, 0.3, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
        .iter()
        .map(|x| x * FULL_SCALE)
        .collect();
    let curve = |x: f64| 6.0 * x + 1e-8 + 2e5 * x * x;
    let iout: Vec<f64> = iin.iter().map(|&x| curve(x)).collect();
    let zero = amplifier::output_at_zero(&iin, &iout).unwrap();
    assert!(near(zero, 16e-9, 1e-9), "{zero}");

    let folder = offset_lines("offset-interpolated", 8.0, 1e-9, -8.0, 1e-9);
    write_sweep(&folder, "amp_top_high.txt", 1.8, HIGH, &iin, curve);
    let r = read(&folder);
    assert!(near(r.offset_output, 16e-9, 1e-9), "{}", r.offset_output);
    assert!(near(printed(&folder, "offset_output_ua"), 0.016, 1e-6));
}

#[test]
fn offset_takes_a_point_on_zero_as_it_is() {
    // the triangle's neighbours sit at half its height, so a chord over them would read half
    let folder = four_lines("offset-on-zero", [4.0, -4.0, 0.1, -0.1]);
    write_triangle(&folder, "amp_top_high.txt", 1.8, HIGH, 1.0);
    let height = 0.01 * 8.0 * FULL_SCALE * POINTS as f64 / (POINTS as f64 - 2.0);
    let r = read(&folder);
    assert!(near(r.offset_output, height, 1e-9), "{} against {height}", r.offset_output);
}

#[test]
fn sweep_without_zero_input_fails() {
    let above: Vec<f64> = (0..POINTS).map(|k| 0.05e-6 + 0.95e-6 * k as f64 / (POINTS - 1) as f64).collect();
    let below: Vec<f64> = above.iter().rev().map(|x| -x).collect();
    let from_zero: Vec<f64> = (0..POINTS).map(|k| 1e-6 * k as f64 / (POINTS - 1) as f64).collect();
    for iin in [&above, &below, &from_zero] {
        let iout: Vec<f64> = iin.iter().map(|x| 8.0 * x).collect();
        let error = amplifier::output_at_zero(iin, &iout).unwrap_err();
        assert!(error.contains("does not hold zero input"), "{error}");
    }
    // the reach check of the sweep refuses it first in a run folder
    let folder = four_lines("offset-no-zero", [8.5, -8.5, 0.1, -0.1]);
    write_sweep(&folder, "amp_top_low.txt", 1.8, LOW, &above, |x| -8.5 * x);
    fails(&folder, "amp_top_low.txt:");
}

#[test]
fn missing_folder_fails() {
    fails(&std::env::temp_dir().join("thera-amplifier-no-such-folder"), "cannot read");
    let output = thera().env_remove("SIGNOFF_DIR").args(["measure", "amplifier"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR"));
}

#[test]
fn folder_without_sweeps_fails() {
    let folder = scratch("empty");
    fails(&folder, "no amp_*.txt");
    write_rows(&folder, "sign_dc_up.txt", &HEADER, &[vec![0.0; 6]]);
    write_rows(&folder, "amp_top.csv", &HEADER, &[vec![0.0; 6]]);
    fails(&folder, "no amp_*.txt");
}

#[test]
fn garbled_number_fails() {
    let folder = four_lines("garbled", [8.5, -8.5, 0.1, -0.1]);
    let path = folder.join("amp_top_low.txt");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[5] = lines[5].replacen('e', "x", 2);
    std::fs::write(&path, lines.join("\n")).unwrap();
    fails(&folder, "amp_top_low.txt:6");
}

#[test]
fn missing_column_fails() {
    let folder = four_lines("missing-column", [8.5, -8.5, 0.1, -0.1]);
    let header = ["i-sweep", "iin", "i_out", "vc", "vs", "vdd"];
    let rows: Vec<Vec<f64>> = inputs(POINTS).iter().map(|&x| vec![x, x, 8.5 * x, 1.8, HIGH, 1.8]).collect();
    write_rows(&folder, "amp_top_high.txt", &header, &rows);
    fails(&folder, "no vector 'iout'");
}

#[test]
fn short_sweep_fails() {
    let folder = four_lines("short", [8.5, -8.5, 0.1, -0.1]);
    write_sweep(&folder, "amp_bottom_low.txt", 0.0, LOW, &inputs(10), |x| -0.1 * x);
    fails(&folder, "10 points");
}

#[test]
fn sweep_to_nine_tenths_fails() {
    let folder = four_lines("nine-tenths", [8.5, -8.5, 0.1, -0.1]);
    let iin: Vec<f64> = inputs(POINTS).iter().map(|x| if *x > 0.0 { x * 0.9 } else { *x }).collect();
    write_sweep(&folder, "amp_top_high.txt", 1.8, HIGH, &iin, |x| 8.5 * x);
    fails(&folder, "not from -1 uA to +1 uA");
}

#[test]
fn falling_input_fails() {
    let folder = four_lines("falling", [8.5, -8.5, 0.1, -0.1]);
    let mut iin = inputs(POINTS);
    iin.reverse();
    write_sweep(&folder, "amp_top_high.txt", 1.8, HIGH, &iin, |x| 8.5 * x);
    fails(&folder, "does not rise");
}

#[test]
fn vs_at_mid_rail_fails() {
    let folder = four_lines("mid-rail", [8.5, -8.5, 0.1, -0.1]);
    write_line(&folder, "amp_top_low.txt", 1.8, 0.9, -8.5);
    fails(&folder, "amp_top_low.txt: VS of 0.9 V is neither high nor low");
}

#[test]
fn flat_output_fails() {
    let folder = four_lines("flat", [8.5, -8.5, 0.1, -0.1]);
    write_line(&folder, "amp_bottom_high.txt", 0.0, HIGH, 0.0);
    fails(&folder, "amp_bottom_high.txt: the output does not move");
}

#[test]
fn moving_vc_fails() {
    let folder = four_lines("moving-vc", [8.5, -8.5, 0.1, -0.1]);
    let rows: Vec<Vec<f64>> = inputs(POINTS)
        .iter()
        .enumerate()
        .map(|(k, &x)| vec![x, x, 8.5 * x, 1.8 - 1e-3 * k as f64, HIGH, 1.8])
        .collect();
    write_rows(&folder, "amp_top_high.txt", &HEADER, &rows);
    fails(&folder, "VC moves");
}

#[test]
fn ends_without_both_levels_fail() {
    let folder = four_lines("no-top-low", [8.5, -8.5, 0.1, -0.1]);
    std::fs::remove_file(folder.join("amp_top_low.txt")).unwrap();
    fails(&folder, "no sweep with VS low at the top");

    let folder = four_lines("no-bottom-high", [8.5, -8.5, 0.1, -0.1]);
    write_line(&folder, "amp_bottom_high.txt", 0.0, LOW, -0.1);
    fails(&folder, "no sweep with VS high at the bottom");

    let folder = scratch("one-vc");
    write_line(&folder, "amp_high.txt", 1.8, HIGH, 8.5);
    write_line(&folder, "amp_low.txt", 1.8005, LOW, -8.5);
    fails(&folder, "no top and bottom");
}

#[test]
fn three_vc_case_agrees_with_numpy() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/amplifier/three_vc");
    let r = read(&folder);
    // printout of numpy_reading.py on three_vc
    let numpy = [
        (r.gain_max, 8.22187),
        (r.gain_min, 0.167836329895),
        (r.nonlinearity_pct, 0.490856622114),
        (r.gain_top_vs_high, 8.300395),
        (r.gain_top_vs_low, -8.22187),
        (r.gain_bottom_vs_high, 0.1428741),
        (r.gain_bottom_vs_low, -0.167836329895),
        (r.nonlinearity_worst_vc, 1.8),
    ];
    for (k, (value, expected)) in numpy.into_iter().enumerate() {
        assert!(near(value, expected, 1e-6), "figure {k}: {value} against {expected}");
    }
}
