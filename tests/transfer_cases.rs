//! The LBF transfer reading on made-up runs and on one run of the bench at tt 27 C.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

mod common;
use common::{scratch, thera, write_rows};
use thera::spice::Figures;
use thera::spice::transfer::{self, CASES};
use thera::spice::Table;

/// The rows that judge the figures, all maxima.
const ROWS: [(&str, f64); 6] = [
    ("knot_error_na", 20.0),
    ("peak_error_pct", 5.0),
    ("slope_error_pct", 10.0),
    ("foot_error_pct", 15.0),
    ("tail_na", 10.0),
    ("other_na", 10.0),
];

const HEADER: [&str; 11] = ["v-sweep", "iin", "iknot", "ipeak", "ioutp", "ioutn", "vcl", "vcr", "wsign", "vs", "vdd"];
const REFERENCE_HEADER: [&str; 6] = ["i-sweep", "iin", "iout", "rc", "rs", "vdd"];
const VDD: f64 = 1.8;
const STEP: f64 = 1e-9;

/// Made-up reference gains at each VC level, the same at both sign-pin levels.
const GAINS: [(f64, f64); 3] = [(0.5, 10.0), (0.25, 5.0), (0.0, 0.2)];
/// Settings of the reference sweep in the bench's order: VC and the sign pin.
const REFERENCE_SETTINGS: [(f64, bool); 5] = [(0.5, true), (0.0, true), (0.0, false), (0.25, false), (0.5, false)];

fn gain(vc: f64) -> f64 {
    GAINS.iter().find(|(level, _)| *level == vc).unwrap().1
}

/// Settings of one sweep as the bench has them, on a plain 1 nA grid.
struct Setting {
    vcl: f64,
    vcr: f64,
    ipeak: f64,
    iknot: f64,
    wsign_high: bool,
    first: f64,
    last: f64,
}

fn setting(case: &str) -> Setting {
    let top = Setting { vcl: 0.5, vcr: 0.5, ipeak: 1e-6, iknot: 0.0, wsign_high: true, first: -2e-6, last: 2e-6 };
    match case {
        "top" => top,
        "skew" => Setting { vcr: 0.25, iknot: 0.3e-6, wsign_high: false, first: 0.15e-6, last: 0.6e-6, ..top },
        _ => Setting { vcl: 0.0, vcr: 0.0, ipeak: 50e-9, ..top },
    }
}

/// How a made-up output departs from y = max(0, IPEAK - A |e|).
#[derive(Clone, Copy)]
struct Shape {
    /// knot position in e, A
    shift: f64,
    /// height as a share of IPEAK
    height: f64,
    /// slope of each side as a share of its reference gain
    slope: [f64; 2],
    /// where each side ends, as a distance from the knot over IPEAK/A, through a shelf that
    /// crosses 1 % of IPEAK there and is gone 5 % of IPEAK/A further out
    foot: [Option<f64>; 2],
    /// output further than 1.4 IPEAK/A from the knot, A
    tail: f64,
    /// the other output at the middle of the sweep, A
    other: f64,
}

const IDEAL: Shape = Shape { shift: 0.0, height: 1.0, slope: [1.0, 1.0], foot: [None, None], tail: 0.0, other: 0.0 };

fn output(shape: &Shape, s: &Setting, e: f64) -> f64 {
    let side = usize::from(e >= shape.shift);
    let gain = gain(if side == 0 { s.vcl } else { s.vcr });
    let distance = (e - shape.shift).abs();
    let mut y = (shape.height * s.ipeak - gain * shape.slope[side] * distance).max(0.0);
    if let Some(foot) = shape.foot[side] {
        y = y.max(0.01 * s.ipeak + gain / 5.0 * (foot * s.ipeak / gain - distance));
    }
    if shape.tail != 0.0 && distance > 1.4 * s.ipeak / gain {
        y = shape.tail;
    }
    y
}

/// A run folder with the three sweeps, each of its own shape, and the reference sweep.
fn run(name: &str, shapes: [Shape; 3]) -> PathBuf {
    let folder = scratch("transfer", name);
    for (case, shape) in CASES.iter().zip(&shapes) {
        let s = setting(case);
        let count = ((s.last - s.first) / STEP).round() as usize + 1;
        let rows: Vec<Vec<f64>> = (0..count)
            .map(|k| {
                let iin = s.first + k as f64 * STEP;
                let y = output(shape, &s, iin - s.iknot);
                let other = if k == count / 2 { shape.other } else { 1e-13 };
                let (ioutp, ioutn) = if s.wsign_high { (y, other) } else { (other, y) };
                let wsign = if s.wsign_high { VDD } else { 0.0 };
                vec![k as f64, iin, s.iknot, s.ipeak, ioutp, ioutn, s.vcl, s.vcr, wsign, VDD - wsign, VDD]
            })
            .collect();
        write_rows(&folder, &format!("transfer_{case}.txt"), &HEADER, &rows);
    }
    // three inputs at each setting, and a walk point between settings that must not be read
    let mut rows = Vec::new();
    for (vc, high) in REFERENCE_SETTINGS {
        let slope = if high { gain(vc) } else { -gain(vc) };
        let rs = if high { VDD } else { 0.0 };
        for iin in [-0.5e-6, 0.0, 0.5e-6] {
            rows.push(vec![rows.len() as f64, iin, slope * iin + 2e-9, vc, rs, VDD]);
        }
        rows.push(vec![rows.len() as f64, 0.5e-6, 7e-6, vc + 0.1, rs, VDD]);
    }
    write_rows(&folder, "reference.txt", &REFERENCE_HEADER, &rows);
    folder
}

fn one(case: &str, shape: Shape) -> [Shape; 3] {
    CASES.map(|c| if c == case { shape } else { IDEAL })
}

fn figures(folder: &Path) -> BTreeMap<String, f64> {
    transfer::measure(folder).unwrap().figures().into_iter().collect()
}

fn limit(name: &str) -> f64 {
    ROWS.iter().find(|(n, _)| *n == name).unwrap().1
}

/// The figure lands at `expected`, past the row's limit or not, and it is the worst.
fn lands(folder: &Path, case: &str, name: &str, expected: f64, past: bool) {
    let f = figures(folder);
    let value = f[&format!("{case}_{name}")];
    assert!((value - expected).abs() < 1e-6 * expected.max(1.0), "{case}_{name} = {value}, not {expected}");
    assert_eq!(f[name], value, "{name} is not the worst");
    assert_eq!(value > limit(name), past, "{case}_{name} = {value}");
}

fn fails(folder: &Path, words: &[&str]) {
    let error = transfer::measure(folder).unwrap_err();
    for w in words {
        assert!(error.contains(w), "expected '{w}' in: {error}");
    }
    let output = thera().args(["measure", "transfer"]).arg(folder).output().unwrap();
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
}

// made-up runs

#[test]
fn ideal_run_reads_clean() {
    let f = figures(&run("ideal", [IDEAL; 3]));
    for case in CASES {
        for (name, _) in ROWS {
            let value = f[&format!("{case}_{name}")];
            // the ideal line is at 1 % of IPEAK 1 % short of IPEAK/A
            let expected = if name == "foot_error_pct" { 1.0 } else if name == "other_na" { 1e-4 } else { 0.0 };
            assert!((value - expected).abs() < 1e-6, "{case}_{name} = {value}");
        }
    }
}

#[test]
fn knot_just_past_20_na() {
    // The knot moves left so that the points between it and zero sit above 80 % of IPEAK.
    lands(&run("knot-past", one("top", Shape { shift: -20.5e-9, ..IDEAL })), "top", "knot_error_na", 20.5, true);
    lands(&run("knot-within", one("top", Shape { shift: -19.5e-9, ..IDEAL })), "top", "knot_error_na", 19.5, false);
}

#[test]
fn peak_just_past_5_pct() {
    lands(&run("peak-past", one("skew", Shape { height: 1.051, ..IDEAL })), "skew", "peak_error_pct", 5.1, true);
    lands(&run("peak-within", one("skew", Shape { height: 0.951, ..IDEAL })), "skew", "peak_error_pct", 4.9, false);
}

#[test]
fn slope_just_past_10_pct() {
    let past = Shape { slope: [1.0, 1.101], ..IDEAL };
    lands(&run("slope-past", one("bottom", past)), "bottom", "slope_error_pct", 10.1, true);
    let within = Shape { slope: [0.901, 1.0], ..IDEAL };
    lands(&run("slope-within", one("bottom", within)), "bottom", "slope_error_pct", 9.9, false);
}

#[test]
fn foot_just_past_15_pct() {
    let past = Shape { foot: [Some(1.151), None], ..IDEAL };
    lands(&run("foot-past", one("skew", past)), "skew", "foot_error_pct", 15.1, true);
    let within = Shape { foot: [None, Some(1.149)], ..IDEAL };
    lands(&run("foot-within", one("skew", within)), "skew", "foot_error_pct", 14.9, false);
}

#[test]
fn tail_just_past_10_na() {
    // A positive tail over 1 % of IPEAK would move the foot instead, so the limit is met with a
    // sourced current.
    lands(&run("tail-past", one("top", Shape { tail: -10.1e-9, ..IDEAL })), "top", "tail_na", 10.1, true);
    lands(&run("tail-within", one("top", Shape { tail: -9.9e-9, ..IDEAL })), "top", "tail_na", 9.9, false);
    lands(&run("tail-sunk", one("top", Shape { tail: 9.9e-9, ..IDEAL })), "top", "tail_na", 9.9, false);
}

#[test]
fn other_just_past_10_na() {
    lands(&run("other-past", one("skew", Shape { other: 10.1e-9, ..IDEAL })), "skew", "other_na", 10.1, true);
    lands(&run("other-within", one("skew", Shape { other: -9.9e-9, ..IDEAL })), "skew", "other_na", 9.9, false);
    lands(&run("other-top", one("top", Shape { other: 10.1e-9, ..IDEAL })), "top", "other_na", 10.1, true);
}

#[test]
fn worst_case_in_either_order() {
    let small = Shape { shift: -5e-9, height: 1.02, foot: [Some(1.05), None], tail: -3e-9, other: 4e-9, ..IDEAL };
    let large = Shape { shift: -12e-9, height: 0.97, foot: [Some(1.08), None], tail: -6e-9, other: -7e-9, ..IDEAL };
    let small_slope = Shape { slope: [1.02, 1.0], ..small };
    let large_slope = Shape { slope: [1.0, 0.96], ..large };
    for (order, (a, b)) in [("ab", (small_slope, large_slope)), ("ba", (large_slope, small_slope))] {
        let folder = run(&format!("order-{order}"), [a, b, IDEAL]);
        let f = figures(&folder);
        let top_large = order == "ba";
        for name in ["knot_error_na", "peak_error_pct", "slope_error_pct", "foot_error_pct", "tail_na", "other_na"] {
            let (top, skew) = (f[&format!("top_{name}")], f[&format!("skew_{name}")]);
            assert_eq!(top > skew, top_large, "{order}: top_{name} = {top}, skew_{name} = {skew}");
            assert_eq!(f[name], top.max(skew), "{order}: {name}");
        }
        assert!((f["knot_error_na"] - 12.0).abs() < 1e-6);
        assert!((f["peak_error_pct"] - 3.0).abs() < 1e-6);
        assert!((f["slope_error_pct"] - 4.0).abs() < 1e-6);
        // the left foot is 8 % out and the knot a further 12 % of IPEAK/A
        assert!((f["foot_error_pct"] - 20.0).abs() < 1e-6);
        assert!((f["tail_na"] - 6.0).abs() < 1e-6);
        assert!((f["other_na"] - 7.0).abs() < 1e-6);
    }
}

#[test]
fn worse_side_in_either_order() {
    for (slope, foot, worst) in [
        ([1.03, 0.94], [Some(1.04), Some(1.09)], "right"),
        ([0.94, 1.03], [Some(1.09), Some(1.04)], "left"),
    ] {
        let folder = run(&format!("side-{worst}"), one("top", Shape { slope, foot, ..IDEAL }));
        let case = &transfer::measure(&folder).unwrap().cases[0];
        assert!((case.slope_error_pct - 6.0).abs() < 1e-6, "{worst}: {}", case.slope_error_pct);
        assert!((case.foot_error_pct - 9.0).abs() < 1e-6, "{worst}: {}", case.foot_error_pct);
    }
}

// broken runs

#[test]
fn missing_files_fail() {
    let folder = run("no-skew", [IDEAL; 3]);
    std::fs::remove_file(folder.join("transfer_skew.txt")).unwrap();
    fails(&folder, &["transfer_skew.txt"]);
    let folder = run("no-reference", [IDEAL; 3]);
    std::fs::remove_file(folder.join("reference.txt")).unwrap();
    fails(&folder, &["reference.txt"]);
    fails(&scratch("transfer", "empty"), &["cannot read"]);
}

/// Changes one line of a table, counting the header as line 0.
fn edit(path: &Path, line: usize, change: impl Fn(&str) -> String) {
    let mut lines: Vec<String> = std::fs::read_to_string(path).unwrap().lines().map(String::from).collect();
    lines[line] = change(&lines[line]);
    std::fs::write(path, lines.join("\n")).unwrap();
}

#[test]
fn garbled_files_fail() {
    let folder = run("garbled", [IDEAL; 3]);
    edit(&folder.join("transfer_top.txt"), 5, |l| l.replacen('e', "x", 1));
    fails(&folder, &["transfer_top.txt", "not a finite number"]);

    let folder = run("no-column", [IDEAL; 3]);
    edit(&folder.join("transfer_bottom.txt"), 0, |l| l.replacen("ioutn", "iother", 1));
    fails(&folder, &["bottom", "ioutn"]);

    // the reference's only VC of 0.25 V moved off its level on one of its three points
    let folder = run("short-reference", [IDEAL; 3]);
    edit(&folder.join("reference.txt"), 14, |l| l.replacen("2.500000000000e-1", "2.520000000000e-1", 1));
    fails(&folder, &["reference.txt", "2 points at VC = 0.25 V with the sign pin low"]);

    // a sign pin halfway
    let folder = run("sign-pin", [IDEAL; 3]);
    edit(&folder.join("reference.txt"), 2, |l| l.replacen("1.800000000000e0", "9.000000000000e-1", 1));
    fails(&folder, &["reference.txt", "neither high nor low"]);
}

#[test]
fn output_that_never_reaches_a_foot_fails() {
    // 20 nA stays on far out, over 1 % of IPEAK
    fails(&run("no-foot-top", one("top", Shape { tail: 20e-9, ..IDEAL })), &["top", "never falls below"]);
    fails(&run("no-foot-bottom", one("bottom", Shape { tail: 1e-9, ..IDEAL })), &["bottom", "never falls below"]);
    let shelf = Shape { foot: [None, Some(2.0)], ..IDEAL };
    fails(&run("no-foot-skew", one("skew", shelf)), &["skew", "right never falls below"]);
}

#[test]
fn side_without_three_fitted_points_fails() {
    // a left slope 30 times too steep leaves two points between 20 % and 80 % of IPEAK
    let steep = Shape { slope: [30.0, 1.0], ..IDEAL };
    fails(&run("steep", one("skew", steep)), &["skew", "left side", "fewer than 3"]);
}

// the run at tt 27 C

fn fixture() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lbf_transfer")
}

fn column(table: &Table, name: &str) -> Vec<f64> {
    table.column(name).unwrap()
}

/// Least-squares slope of the reference through its points at one VC and sign-pin level.
fn slope(vc: f64, high: bool) -> f64 {
    let table = Table::load(&fixture().join("reference.txt")).unwrap();
    let [iin, iout, rc, rs] = ["iin", "iout", "rc", "rs"].map(|name| column(&table, name));
    let picked: Vec<usize> = (0..iin.len()).filter(|&k| (rc[k] - vc).abs() < 1e-3 && (rs[k] > 0.9) == high).collect();
    assert!(picked.len() >= 3, "{} points at VC = {vc} V", picked.len());
    let n = picked.len() as f64;
    let mx = picked.iter().map(|&k| iin[k]).sum::<f64>() / n;
    let my = picked.iter().map(|&k| iout[k]).sum::<f64>() / n;
    let sxy: f64 = picked.iter().map(|&k| (iin[k] - mx) * (iout[k] - my)).sum();
    let sxx: f64 = picked.iter().map(|&k| (iin[k] - mx) * (iin[k] - mx)).sum();
    sxy / sxx
}

#[test]
fn skew_case_follows_the_closed_form() {
    let table = Table::load(&fixture().join("transfer_skew.txt")).unwrap();
    let (iin, iknot) = (column(&table, "iin"), column(&table, "iknot"));
    let h = column(&table, "ipeak")[0];
    // WSIGN is low in this sweep, so IOUTN carries the output
    assert!(column(&table, "wsign").iter().all(|&w| w < 0.9));
    let output = column(&table, "ioutn");
    let gain_left = slope(0.5, true);
    let gain_right = -slope(0.25, false);
    eprintln!("skew: IPEAK {h:e} A, A_L {gain_left:.4}, A_R {gain_right:.4}");
    assert!((gain_left - 10.0).abs() < 1.0 && (gain_right - 5.0).abs() < 1.0);

    let simulated = |e: f64| {
        let k = iin.iter().zip(&iknot).position(|(i, n)| i - n >= e).unwrap();
        let (e0, e1) = (iin[k - 1] - iknot[k - 1], iin[k] - iknot[k]);
        output[k - 1] + (output[k] - output[k - 1]) * (e - e0) / (e1 - e0)
    };
    let closed = |gain: f64, e: f64| (h - gain * e.abs()).max(0.0);
    let tolerance = 0.1 * h;
    for (e, gain, wrong) in [
        (-50e-9, gain_left, [("A_R", gain_right), ("2 A_L", 2.0 * gain_left), ("A_L / 2", gain_left / 2.0)]),
        (100e-9, gain_right, [("A_L", gain_left), ("2 A_R", 2.0 * gain_right), ("A_R / 2", gain_right / 2.0)]),
    ] {
        let y = simulated(e);
        let miss = (closed(gain, e) - y).abs();
        eprintln!("e = {e:e}: simulated {y:e} A, closed form {:e} A", closed(gain, e));
        assert!(miss <= tolerance, "e = {e:e}: misses the closed form by {miss:e} A");
        for (label, other) in wrong {
            let miss = (closed(other, e) - y).abs();
            assert!(miss > tolerance, "e = {e:e}: the evaluation with {label} is only {miss:e} A off");
        }
    }
}

#[test]
fn fixture_reads_finite() {
    let reading = transfer::measure(&fixture()).unwrap();
    for case in &reading.cases {
        eprintln!(
            "{}: knot {:.3} nA, height {:.4} uA, slopes {:.4} / {:.4} against {:.4} / {:.4}, \
             feet {:.4} / {:.4} uA, {} and {} points",
            case.name,
            case.knot * 1e9,
            case.height * 1e6,
            case.left.line.slope,
            case.right.line.slope,
            case.left.gain,
            case.right.gain,
            case.left.foot * 1e6,
            case.right.foot * 1e6,
            case.left.points,
            case.right.points
        );
    }
    let figures = reading.figures();
    assert_eq!(figures.len(), 6 * (CASES.len() + 1));
    for (name, value) in figures {
        eprintln!("{name} = {value:.6}");
        assert!(value.is_finite(), "{name} = {value}");
    }
}

#[test]
fn command_prints_every_figure() {
    let output = thera().args(["measure", "transfer"]).arg(fixture()).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let printed = Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap();
    for (name, _) in ROWS {
        assert!(printed.get(name).is_ok(), "{name}");
        for case in CASES {
            assert!(printed.get(&format!("{case}_{name}")).is_ok(), "{case}_{name}");
        }
    }
}

#[test]
fn command_without_a_folder_fails() {
    let output = thera().env_remove("SIGNOFF_DIR").args(["measure", "transfer"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_DIR"));
}
