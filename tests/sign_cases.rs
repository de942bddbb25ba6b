//! The sign-resolution reading against a control-script reading of the same runs.

use std::path::{Path, PathBuf};

use thera::spice::sign::{self, Point};
use thera::spice::{Figures, Table};

mod common;
use common::{thera, write_rows};

fn scratch(name: &str) -> PathBuf {
    common::scratch("sign", name)
}




// earlier bench

/// Readings of a case from the earlier bench. Its step table has no `from` column because every
/// step started from the opposite 1 uA, so we read the steps as one group at that level.
struct Earlier {
    dc_up: f64,
    dc_down: f64,
    step: f64,
    r2: f64,
    control: Figures,
}

fn earlier(name: &str) -> Earlier {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    let (dc_up, dc_down) = sign::measure_dc(&folder, "").unwrap();
    let (up, down) = sign::measure_dc(&folder, "_r2").unwrap();

    let steps = Table::load(&folder.join("sign_step.txt")).unwrap();
    let (m, vs, vdd) = (steps.column("m").unwrap(), steps.column("vs").unwrap(), steps.column("vdd").unwrap());
    let points: Vec<Point> = (0..m.len()).map(|k| Point { input: m[k], vs: vs[k], vdd: vdd[k] }).collect();
    let step = sign::group_resolution(&points, 1e-6).unwrap();

    let text = std::fs::read_to_string(folder.join("control_script.txt")).unwrap();
    Earlier { dc_up, dc_down, step, r2: up.max(down), control: Figures::parse(&text).unwrap() }
}

impl Earlier {
    fn agrees(&self) {
        let worst = self.dc_up.max(self.dc_down).max(self.step) * 1e9;
        let expected = self.control.get("resolution_na").unwrap();
        let expected_r2 = self.control.get("resolution_r2_na").unwrap();
        assert!((worst - expected).abs() < 1e-6, "{worst} against {expected}");
        assert!((self.r2 * 1e9 - expected_r2).abs() < 1e-6, "{} against {expected_r2}", self.r2 * 1e9);
    }
}

#[test]
fn cold_slow_case_is_limited_by_the_step_back() {
    let case = earlier("sign_ss_m40");
    case.agrees();
    assert!(case.step > case.dc_up && case.step > case.dc_down);
}

#[test]
fn hot_fast_case_is_limited_by_leakage_in_dc() {
    let case = earlier("sign_ff_125");
    case.agrees();
    assert!(case.dc_up > 1e-11 && case.dc_down > 1e-11);
}

#[test]
fn earlier_step_table_is_refused() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sign_ss_m40");
    let error = sign::measure(&folder, "").unwrap_err();
    assert!(error.contains("sign_step") && error.contains("'from'"), "{error}");
}

// current bench

/// Runs the command as the bench calls it and compares every figure of the folder's
/// `control_script.txt` with what it printed.
fn agrees_with_control_script(folder: &Path) {
    let output = thera().args(["measure", "sign", "--dc", "r2=", "--dc", "low=_low"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let printed = Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap();
    let control = Figures::parse(&std::fs::read_to_string(folder.join("control_script.txt")).unwrap()).unwrap();
    control.get("resolution_na").unwrap();
    for name in control.names() {
        let (value, expected) = (printed.get(name).unwrap(), control.get(name).unwrap());
        assert!((value - expected).abs() < 1e-6, "{name}: {value} against {expected}");
    }
}

/// DC inputs of the bench: from full scale through 10 pA steps over +/-1 nA and back out.
fn dc_inputs() -> Vec<f64> {
    let mut inputs = vec![-2e-6, -1e-6, -1e-7, -2e-9];
    inputs.extend((-100..=100).map(|k| k as f64 * 1e-11));
    inputs.extend([2e-9, 1e-7, 1e-6, 2e-6]);
    inputs
}

/// One DC sweep whose VS is high above `flip`.
fn write_dc(folder: &Path, file: &str, up: bool, flip: f64) {
    let mut inputs = dc_inputs();
    if !up {
        inputs.reverse();
    }
    let rows: Vec<Vec<f64>> = inputs
        .iter()
        .enumerate()
        .map(|(k, &x)| vec![k as f64, x, if x > flip { 1.8 } else { 0.0 }, 1.8])
        .collect();
    write_rows(folder, file, &["v-sweep", "iin", "vs", "vdd"], &rows);
}

/// Steps from each start level of both signs over one grid, wrong at the inputs listed.
fn write_steps(folder: &Path, levels: &[(f64, &[f64])]) {
    let grid = [1e-11, 1e-10, 3e-10, 7e-10, 1e-9, 2e-9];
    let mut rows = Vec::new();
    for &(level, wrong) in levels {
        for sign in [1.0, -1.0] {
            for m in grid {
                let input = sign * m;
                let right = input > 0.0;
                let high = if wrong.contains(&input) { !right } else { right };
                rows.push(vec![input, -sign * level, if high { 1.8 } else { 0.0 }, 1.8]);
            }
        }
    }
    write_rows(folder, "sign_step.txt", &["m", "from", "vs", "vdd"], &rows);
}

/// A run of the current bench: the plain DC sweeps give 0.2 nA up and 0.3 nA down, the low-load
/// sweeps 0.5 nA and 0.01 nA (nothing fails), and the steps 0.3 nA from 1 uA and 0.7 nA from 2 uA.
fn current_bench(name: &str) -> PathBuf {
    let folder = scratch(name);
    write_dc(&folder, "sign_dc_up.txt", true, 2.05e-10);
    write_dc(&folder, "sign_dc_down.txt", false, -3.05e-10);
    write_dc(&folder, "sign_dc_up_low.txt", true, 5.05e-10);
    write_dc(&folder, "sign_dc_down_low.txt", false, -0.05e-10);
    write_steps(&folder, &[(1e-6, &[-3e-10]), (2e-6, &[7e-10])]);
    folder
}

#[test]
fn current_bench_case_agrees_with_its_construction() {
    let folder = current_bench("construction");
    let control = "\
dc_up_resolution_na = 0.2
dc_down_resolution_na = 0.3
step_resolution_na = 0.7
resolution_na = 0.7
r2_dc_resolution_na = 0.3
low_dc_resolution_na = 0.5
";
    std::fs::write(folder.join("control_script.txt"), control).unwrap();
    agrees_with_control_script(&folder);

    std::fs::write(folder.join("control_script.txt"), "resolution_na = 0.3\n").unwrap();
    let result = std::panic::catch_unwind(|| agrees_with_control_script(&folder));
    assert!(result.is_err(), "a control figure of 0.3 nA against 0.7 nA passed");
}

#[test]
fn step_groups_swapped_read_the_worse() {
    for levels in [[(1e-6, &[7e-10][..]), (2e-6, &[-3e-10][..])], [(2e-6, &[-3e-10][..]), (1e-6, &[7e-10][..])]] {
        let folder = current_bench("groups");
        write_steps(&folder, &levels);
        let r = sign::measure(&folder, "").unwrap();
        assert!((r.step - 7e-10).abs() < 1e-18, "{}", r.step);
    }
    let folder = current_bench("stuck");
    write_steps(&folder, &[(1e-6, &[]), (2e-6, &[-2e-9])]);
    assert_eq!(sign::measure(&folder, "").unwrap().step, 2e-6);
}

#[test]
fn each_dc_case_prints_its_own_figure() {
    let folder = current_bench("dc-cases");
    let output = thera().args(["measure", "sign", "--dc", "low=_low", "--dc", "r2="]).arg(&folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("\nlow_dc_resolution_na = 0.5000\nr2_dc_resolution_na = 0.3000"), "{stdout}");

    let output = thera().args(["measure", "sign"]).arg(&folder).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success() && !stdout.contains("_dc_resolution_na"), "{stdout}");
}

fn fails_with(args: &[&str], folder: &Path, words: &str) {
    let output = thera().args(["measure", "sign"]).args(args).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

#[test]
fn bad_dc_cases_fail() {
    let folder = current_bench("bad-cases");
    fails_with(&["--dc-case", "_r2"], &folder, "--dc-case");
    fails_with(&["--dc", "_low"], &folder, "NAME=SUFFIX");
    fails_with(&["--dc", "=_low"], &folder, "not a figure name");
    fails_with(&["--dc", "r2=", "--dc", "r2=_low"], &folder, "'r2' twice");
    fails_with(&["--dc", "high=_high"], &folder, "sign_dc_up_high.txt");
}

#[test]
fn step_table_of_one_sign_per_group_fails() {
    let folder = current_bench("half-group");
    let rows = vec![
        vec![1e-10, -1e-6, 1.8, 1.8],
        vec![-1e-10, 1e-6, 0.0, 1.8],
        vec![1e-10, -2e-6, 1.8, 1.8],
    ];
    write_rows(&folder, "sign_step.txt", &["m", "from", "vs", "vdd"], &rows);
    fails_with(&[], &folder, "do not cover both signs");
}

// runs of the current bench on the extracted switches

fn extracted(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sign").join(name)
}

fn printed(folder: &Path) -> Figures {
    let output = thera().args(["measure", "sign", "--dc", "low=_low"]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap()
}

#[test]
fn extracted_runs_agree_with_numpy() {
    for case in ["extracted_ss_m40", "extracted_mirror_ff_125"] {
        let folder = extracted(case);
        let ours = printed(&folder);
        let text = std::fs::read_to_string(folder.join("numpy_reading.txt")).unwrap();
        let numpy = Figures::parse(&text).unwrap();
        let mut compared = 0;
        for name in numpy.names() {
            let (value, expected) = (ours.get(name).unwrap(), numpy.get(name).unwrap());
            assert!((value - expected).abs() < 1e-4, "{case} {name}: {value} against numpy's {expected}");
            compared += 1;
        }
        assert_eq!(compared, 5, "{case}");
    }
    // the cold slow run is limited by the step back, the hot fast one by leakage in DC
    let cold = printed(&extracted("extracted_ss_m40"));
    assert!(cold.get("step_resolution_na").unwrap() > cold.get("dc_up_resolution_na").unwrap());
    let hot = printed(&extracted("extracted_mirror_ff_125"));
    assert!(hot.get("dc_down_resolution_na").unwrap() > 0.05);
}

/// A copy of an extracted case in a scratch folder, with one file rewritten.
fn damaged(name: &str, file: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let folder = scratch(name);
    for entry in std::fs::read_dir(extracted("extracted_ss_m40")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
    }
    let text = std::fs::read_to_string(folder.join(file)).unwrap();
    std::fs::write(folder.join(file), edit(text)).unwrap();
    folder
}

#[test]
fn garbled_or_missing_data_fails() {
    let garbled = damaged("garbled", "sign_dc_up.txt", |t| t.replacen("e-07", "e-0x", 1));
    fails_with(&[], &garbled, "sign_dc_up");
    let short_row = damaged("short-row", "sign_step.txt", |t| {
        let mut lines: Vec<String> = t.lines().map(String::from).collect();
        let cut: Vec<&str> = lines[3].split_whitespace().take(3).collect();
        lines[3] = cut.join(" ");
        lines.join("\n")
    });
    fails_with(&[], &short_row, "sign_step");
    let empty = damaged("empty-steps", "sign_step.txt", |_| String::new());
    fails_with(&[], &empty, "sign_step");
    let folder = damaged("no-low", "sign_step.txt", |t| t);
    std::fs::remove_file(folder.join("sign_dc_down_low.txt")).unwrap();
    fails_with(&["--dc", "low=_low"], &folder, "sign_dc_down_low");
}

#[test]
fn dc_directions_in_either_order() {
    for (up, down) in [(2.05e-10, -3.05e-10), (3.05e-10, -2.05e-10)] {
        let folder = current_bench("directions");
        write_dc(&folder, "sign_dc_up.txt", true, up);
        write_dc(&folder, "sign_dc_down.txt", false, down);
        write_steps(&folder, &[(1e-6, &[]), (2e-6, &[])]);
        let r = sign::measure(&folder, "").unwrap();
        let expected = (((up - 0.05e-10) * 1e11).round() / 1e11, ((-down - 0.05e-10) * 1e11).round() / 1e11);
        assert!((r.dc_up - expected.0).abs() < 1e-18 && (r.dc_down - expected.1).abs() < 1e-18, "{r:?}");
        assert!((r.worst() - 3e-10).abs() < 1e-18, "{r:?}");
    }
}

#[test]
fn step_just_past_one_nanoampere_fails_the_row() {
    let grid = [1e-10, 5e-10, 9.5e-10, 1.05e-9, 1.5e-9, 2e-9];
    for (wrong, expected) in [(1.05e-9, 1.05e-9), (9.5e-10, 9.5e-10)] {
        let folder = current_bench("step-limit");
        let mut rows = Vec::new();
        for level in [1e-6, 2e-6] {
            for sign in [1.0, -1.0] {
                for m in grid {
                    let input = sign * m;
                    let right = (input > 0.0) != (m == wrong && sign < 0.0);
                    rows.push(vec![input, -sign * level, if right { 1.8 } else { 0.0 }, 1.8]);
                }
            }
        }
        write_rows(&folder, "sign_step.txt", &["m", "from", "vs", "vdd"], &rows);
        let step = sign::measure(&folder, "").unwrap().step;
        assert!((step - expected).abs() < 1e-18, "{step}");
        assert_eq!(step > 1e-9, wrong > 1e-9);
    }
}
