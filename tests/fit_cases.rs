//! The LBF fit on small targets, through the library and the command line, against a numpy
//! reading of its output and against the scipy fit of the comparison study.

use std::path::{Path, PathBuf};
use std::process::Command;

use thera::fit::{self, Limits, Options, Target, minimax};
use thera::pwl::LbfSum;

mod common;
use common::{scratch, thera};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/targets").join(name)
}

fn load(name: &str) -> Target {
    Target::load(&case(name)).unwrap()
}

fn fit_with(target: &Target, options: &Options) -> fit::Fit {
    fit::fit(target, options, &mut |_| {}).unwrap()
}

/// A smaller search than the command's, for the short cases.
fn quick(segments: usize) -> Options {
    Options { molecules: 4, stages: 15, moves: 8, descent: 1500, ..Options::new(segments) }
}

/// `name = value` from printed lines.
fn figure(text: &str, name: &str) -> f64 {
    let line = text
        .lines()
        .find(|l| l.split('=').next().map(str::trim) == Some(name))
        .unwrap_or_else(|| panic!("no {name} in:\n{text}"));
    line.split('=').nth(1).unwrap().trim().parse().unwrap()
}

fn python(arguments: &[&str]) -> String {
    let output = Command::new("python3")
        .args(arguments)
        .env("OMP_NUM_THREADS", "1")
        .env("OPENBLAS_NUM_THREADS", "1")
        .output()
        .expect("python3 must be installed for the fit cases");
    assert!(output.status.success(), "python3 {arguments:?}: {}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).into_owned()
}

#[test]
fn two_segments_are_met_exactly() {
    let target = load("two_segments.toml");
    let result = fit_with(&target, &Options::new(2));
    assert!(result.error < 1e-9 * target.peak(), "error {} uA", result.error);
    assert!((result.sum.knots[1] - 0.2).abs() < 1e-9, "{:?}", result.sum.knots);
    assert!(result.dropped().is_empty());
    let cells = fit::cells(&result.sum, &Limits::default()).unwrap();
    assert_eq!(cells.len(), 3);
    assert!((cells[1].al - 1.25).abs() < 1e-6 && (cells[1].ar - 1.875).abs() < 1e-6, "{cells:?}");
}

#[test]
fn the_zero_middle_weight_of_an_odd_target_is_dropped() {
    let target = load("odd_sine.toml");
    let knots = [-1.0, -0.5, 0.0, 0.5, 1.0];
    let solved = minimax::solve(&target, &knots, &Limits::default()).unwrap();
    assert_eq!(solved.sum.weights[2], 0.0, "{:?}", solved.sum.weights);
    assert!(solved.sum.weights.iter().enumerate().all(|(i, &c)| i == 2 || c.abs() > 0.5));
    let cells = fit::cells(&solved.sum, &Limits::default()).unwrap();
    assert_eq!(cells.len(), 4);
    assert!(cells.iter().all(|c| c.iknot != 0.0));
    assert_eq!(cells.iter().filter(|c| c.wsign).count(), 2);

    // With no least gain and no threshold the middle weight stays in, anywhere within the error
    // of zero, and the error is no lower.
    let open = Limits { gain: (1e-9, 8.0), drop_below: 0.0, ..Limits::default() };
    let kept = minimax::solve(&target, &knots, &open).unwrap();
    assert!(kept.sum.weights[2].abs() <= kept.error + 1e-12, "{:?}", kept.sum.weights);
    assert!(fit::cells(&kept.sum, &Limits::default()).is_err());
    assert!((solved.error - kept.error).abs() < 1e-9, "{} against {}", solved.error, kept.error);

    // a whole fit leaves no LBF that the gain range cannot build
    let result = fit_with(&target, &quick(4));
    fit::cells(&result.sum, &Limits::default()).unwrap();
    assert!(result.error_pct < 5.0, "{}", result.error_pct);
}

/// A triangle from -0.2 to 0.2 uA, peaking at 0, whose middle LBF needs `peak / 0.2` of gain.
fn tip(peak: f64) -> Target {
    let x: Vec<f64> = (0..=40).map(|k| -0.2 + 0.01 * k as f64).collect();
    let y = x.iter().map(|v| peak * (1.0 - v.abs() / 0.2)).collect();
    Target::new("tip", x, y).unwrap()
}

#[test]
fn a_slope_just_past_the_greatest_gain_is_refitted() {
    let inside = fit_with(&tip(1.58), &quick(2));
    assert!(inside.error < 1e-9, "gain 7.9: error {} uA", inside.error);
    let past = fit_with(&tip(1.62), &quick(2));
    let cells = fit::cells(&past.sum, &Limits::default()).unwrap();
    assert!(cells.iter().all(|c| c.al <= 8.0 + 1e-9 && c.ar <= 8.0 + 1e-9), "{cells:?}");
    assert!(past.error > 1e-3, "gain 8.1 met with error {} uA", past.error);
}

#[test]
fn a_slope_just_under_the_least_gain_is_refitted() {
    // a flat target on one segment from -1 to 1: each LBF needs its weight / 2 of gain
    let flat = |level: f64| Target::new("flat", vec![-1.0, 0.0, 1.0], vec![level; 3]).unwrap();
    let inside = fit_with(&flat(0.402), &quick(1));
    assert!(inside.error < 1e-9, "gain 0.201: error {} uA", inside.error);
    let past = fit_with(&flat(0.398), &quick(1));
    assert!((past.error - 0.002).abs() < 1e-9, "gain 0.199: error {} uA", past.error);
    for cell in fit::cells(&past.sum, &Limits::default()).unwrap() {
        assert!(cell.al >= 0.2 - 1e-12 && cell.ar >= 0.2 - 1e-12, "{cell:?}");
    }
}

#[test]
fn cells_past_a_limit_are_refused() {
    let limits = Limits::default();
    let cell = |knots: Vec<f64>, weights: Vec<f64>| fit::cells(&LbfSum::new(knots, weights).unwrap(), &limits);
    // middle LBF at 0 with 0.25 uA to each side
    assert!(cell(vec![-0.25, 0.0, 0.25], vec![0.0, 1.9975, 0.0]).is_ok());
    assert!(cell(vec![-0.25, 0.0, 0.25], vec![0.0, 2.0025, 0.0]).unwrap_err().contains("height"));
    assert!(cell(vec![-0.2, 0.0, 0.2], vec![0.0, 1.598, 0.0]).is_ok());
    assert!(cell(vec![-0.2, 0.0, 0.2], vec![0.0, 1.602, 0.0]).unwrap_err().contains("gain of 8.01"));
    assert!(cell(vec![-1.0, 0.0, 1.0], vec![0.0, 0.201, 0.0]).is_ok());
    assert!(cell(vec![-1.0, 0.0, 1.0], vec![0.0, -0.199, 0.0]).unwrap_err().contains("gain of 0.199"));
    // one side alone past the range
    assert!(cell(vec![-0.05, 0.0, 1.0], vec![0.0, 0.5, 0.0]).unwrap_err().contains("left gain of 10"));
    assert!(cell(vec![-1.0, 0.0, 0.05], vec![0.0, 0.5, 0.0]).unwrap_err().contains("right gain of 10"));
}

#[test]
fn the_worst_error_is_picked_in_either_order() {
    // a flat sum of 1 against two points: the error of 0.5 wins whichever comes first
    let sum = LbfSum::new(vec![-1.0, 1.0], vec![1.0, 1.0]).unwrap();
    for (y, worst_index) in [(vec![1.3, 0.5], 1), (vec![0.5, 1.3], 0)] {
        let target = Target::new("two", vec![-0.5, 0.5], y).unwrap();
        let residuals = minimax::residuals(&target, &sum);
        assert_eq!(thera::pwl::worst(&residuals).unwrap().0, worst_index, "{residuals:?}");
        assert!((minimax::max_error(&target, &sum) - 0.5).abs() < 1e-15);
    }
}

#[test]
fn the_same_seed_gives_the_same_fit_within_its_count() {
    let target = load("triangle_to_sine.toml");
    let options = quick(4);
    let first = fit_with(&target, &options);
    let again = fit_with(&target, &options);
    assert_eq!(first, again);
    assert!(first.evaluations <= options.evaluations(), "{} > {}", first.evaluations, options.evaluations());
    let other = fit_with(&target, &Options { seed: 2, ..options.clone() });
    assert_ne!(first.sum.knots, other.sum.knots);
}

#[test]
fn bad_targets_fail_through_the_command() {
    let folder = scratch("fit", "bad-targets");
    let samples = "name = \"bad\"\n[samples]\n";
    let cases = [
        ("empty", String::new(), "empty"),
        ("nan", format!("{samples}x = [0.0, 0.5]\ny = [nan, 1.0]\n"), "not finite"),
        ("falling", format!("{samples}x = [0.5, 0.0]\ny = [0.0, 1.0]\n"), "not increasing"),
        ("outside", format!("{samples}x = [0.0, 1.2]\ny = [0.0, 1.0]\n"), "outside"),
        ("missing", format!("{samples}x = [0.0, 0.5]\n"), "missing field `y`"),
        ("garbled", "name = \"bad\"\n[samples\nx = [0.0, 0.5]\n".to_string(), "bad"),
    ];
    for (name, text, words) in cases {
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, text).unwrap();
        let output = thera().args(["fit", "--segments", "2"]).arg(&path).arg("--out").arg(folder.join("out.toml")).output().unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{name} was fitted: {}", String::from_utf8_lossy(&output.stdout));
        assert!(stderr.contains(words) && stderr.contains(&format!("{name}.toml")), "{name}: {stderr}");
    }
    assert!(!folder.join("out.toml").exists());
    let output = thera().args(["fit", "--segments", "2"]).arg(folder.join("absent.toml")).output().unwrap();
    assert!(!output.status.success());
    let output = thera().args(["fit", "--segments", "0"]).arg(case("two_segments.toml")).output().unwrap();
    assert!(!output.status.success());
}

/// The command's fit of the sine with four segments, its printout and its settings file.
fn command_fit(name: &str) -> (String, PathBuf) {
    let settings = scratch("fit", name).join("sine_n4.toml");
    let output = thera()
        .args(["fit", "--segments", "4", "--out"])
        .arg(&settings)
        .arg(case("triangle_to_sine.toml"))
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    (String::from_utf8_lossy(&output.stdout).into_owned(), settings)
}

#[test]
fn the_error_holds_on_a_dense_numpy_grid() {
    let (printed, settings) = command_fit("numpy");
    let rust = figure(&printed, "error_pct");
    let script = case("numpy_error.py");
    let reading = python(&[script.to_str().unwrap(), case("triangle_to_sine.toml").to_str().unwrap(), settings.to_str().unwrap()]);
    let dense = figure(&reading, "error_pct");
    let cells = figure(&reading, "cells_error_pct");
    // 50 times finer than the target's grid, so the dense error may only be a little higher
    assert!(dense >= rust * (1.0 - 1e-6) && dense <= rust * 1.001, "rust {rust} %, numpy {dense} %");
    assert!((cells - dense).abs() <= 1e-6 * dense, "cells {cells} %, knots and weights {dense} %");
}

#[test]
fn the_scipy_fit_runs_and_the_rust_fit_is_within_two_percent_of_it() {
    let (printed, _) = command_fit("scipy");
    let rust = figure(&printed, "error_pct");
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/studies/fit_comparison.py");
    let target = case("triangle_to_sine.toml");
    let reading = python(&[script.to_str().unwrap(), target.to_str().unwrap(), "4", "--maxiter", "30", "--popsize", "10"]);
    let scipy = figure(&reading, "error_pct");
    assert!(scipy > 0.0 && scipy < 10.0, "{reading}");
    assert!(rust <= 1.02 * scipy, "rust {rust} %, scipy {scipy} %");
}
