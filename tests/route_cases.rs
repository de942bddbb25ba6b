//! The routing and supply readings of the current switch on synthetic tables and on one
//! committed case.

use std::path::{Path, PathBuf};

use thera::spice::Figures;
use thera::spice::route::{self, Reading};
use thera::spice::supply;

mod common;
use common::{thera, write_rows};

fn scratch(name: &str) -> PathBuf {
    common::scratch("route", name)
}

const ROUTE_HEADER: [&str; 5] = ["v-sweep", "iin", "ioutp", "ioutn", "vdd"];
const SUPPLY_HEADER: [&str; 4] = ["iin", "idd", "ioutn", "vdd"];




/// Spoils the numbers on one line of a table, counting the header as line 0.
fn garble(path: &Path, line: usize) {
    let text = std::fs::read_to_string(path).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[line] = lines[line].replacen('e', "x", 2);
    std::fs::write(path, lines.join("\n")).unwrap();
}

fn near(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

/// Figures as the command prints them.
fn printed(what: &str, folder: &Path) -> Figures {
    let output = thera().args(["measure", what]).arg(folder).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap()
}

/// The library and the command both refuse the folder and name the cause.
fn fails(what: &str, folder: &Path, words: &str) {
    let error = match what {
        "route" => route::measure(folder).map(|_| ()),
        _ => supply::measure(folder).map(|_| ()),
    }
    .unwrap_err();
    assert!(error.contains(words), "expected '{words}' in: {error}");
    let output = thera().args(["measure", what]).arg(folder).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

// routed current

/// Rows of an ideal switch over the bench's grid: -2 uA to +2 uA in 20 nA steps, the input
/// in column 1, OUTP in 2 and OUTN in 3. Row 100 is zero input and row 100 + 50k is k uA.
fn ideal_rows() -> Vec<Vec<f64>> {
    (0..=200)
        .map(|k| {
            let i = (k as f64 - 100.0) * 20e-9;
            vec![k as f64, i, i.max(0.0), (-i).max(0.0), 1.8]
        })
        .collect()
}

fn row_at(input: f64) -> usize {
    (100.0 + input / 20e-9).round() as usize
}

fn route_folder(name: &str, rows: &[Vec<f64>]) -> PathBuf {
    let folder = scratch(name);
    write_rows(&folder, "route.txt", &ROUTE_HEADER, rows);
    folder
}

fn read_route(name: &str, rows: &[Vec<f64>]) -> (Reading, PathBuf) {
    let folder = route_folder(name, rows);
    (route::measure(&folder).unwrap(), folder)
}

/// Routed current at one target input scaled to give `percent` of error.
fn with_error(rows: &mut [Vec<f64>], input: f64, percent: f64) {
    let row = &mut rows[row_at(input)];
    let column = if input > 0.0 { 2 } else { 3 };
    row[column] = input.abs() * (1.0 - percent / 100.0);
}

/// A bump of one point at the middle of a side, 1 uA from zero, whose height gives `percent` of
/// deviation. The middle point sits on the mean of the side's 101 inputs, so the fitted line
/// takes up only 1/101 of the bump.
fn with_bump(rows: &mut [Vec<f64>], positive: bool, percent: f64) {
    let height = percent / 100.0 * route::FULL_SCALE / (1.0 - 1.0 / 101.0);
    let (row, column) = if positive { (row_at(1e-6), 2) } else { (row_at(-1e-6), 3) };
    rows[row][column] += height;
}

/// Reads a case folder holding `route.txt` and the printout of `numpy_reading.py` on it, and
/// checks every figure of the printout to 1e-6 relative.
fn agrees_with_numpy(folder: &Path) {
    let reading = route::measure(folder).unwrap();
    let text = std::fs::read_to_string(folder.join("numpy_reading.txt")).unwrap();
    let numpy = Figures::parse(&text).unwrap();
    for name in ["route_error_pct", "route_deviation_pct", "wrong_sign_na"] {
        numpy.get(name).unwrap();
    }
    let ours = reading.figures();
    for name in numpy.names() {
        let expected = numpy.get(name).unwrap();
        let value = ours.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no figure {name}")).1;
        assert!(near(value, expected, 1e-6), "{name}: {value} against numpy's {expected}");
    }
}

#[test]
fn extracted_run_agrees_with_numpy() {
    // the worst sample of the routed-error row on the extracted switch
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/route/extracted_tt_125_sample_2");
    agrees_with_numpy(&folder);
    let r = route::measure(&folder).unwrap();
    assert_eq!(r.error_worst_input, -1e-7);
    assert!(r.error_pct > 3.0 && r.error_pct < 5.0, "{}", r.error_pct);
}

#[test]
fn synthetic_case_agrees_with_numpy() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/route/synthetic");
    agrees_with_numpy(&folder);
    let r = route::measure(&folder).unwrap();
    assert_eq!(r.error_worst_input, 1e-7);
    assert!(r.deviation_positive_pct > r.deviation_negative_pct);
}

#[test]
fn route_error_just_past_five_percent() {
    for input in [2e-6, 1e-7, -1e-7, -2e-6] {
        for percent in [5.01, 4.99] {
            let mut rows = ideal_rows();
            with_error(&mut rows, input, percent);
            let (r, folder) = read_route("error-limit", &rows);
            assert!(near(r.error_pct, percent, 1e-6), "{input} at {percent}: {}", r.error_pct);
            assert_eq!(r.error_pct > 5.0, percent > 5.0);
            assert_eq!(r.error_worst_input, input);
            let figures = printed("route", &folder);
            assert_eq!(figures.get("route_error_pct").unwrap() > 5.0, percent > 5.0);
        }
    }
}

#[test]
fn route_error_counts_too_much_as_well_as_too_little() {
    let mut rows = ideal_rows();
    with_error(&mut rows, 1e-6, -5.01);
    let (r, _) = read_route("error-high", &rows);
    assert!(near(r.errors_pct[4], 5.01, 1e-6), "{r:?}");
}

#[test]
fn route_error_takes_the_worst_in_either_order() {
    for (first, second) in [((1e-6, 3.0), (-1e-7, 4.0)), ((1e-6, 4.0), (-1e-7, 3.0))] {
        let mut rows = ideal_rows();
        with_error(&mut rows, first.0, first.1);
        with_error(&mut rows, second.0, second.1);
        let (r, folder) = read_route("error-order", &rows);
        let worst = if first.1 > second.1 { first } else { second };
        assert!(near(r.error_pct, 4.0, 1e-6), "{r:?}");
        assert_eq!(r.error_worst_input, worst.0);
        assert!(near(r.errors_pct[4], first.1, 1e-6) && near(r.errors_pct[2], second.1, 1e-6), "{r:?}");
        let figures = printed("route", &folder);
        assert!(near(figures.get("route_error_worst_iin_ua").unwrap(), worst.0 * 1e6, 1e-9));
        assert!(near(figures.get("route_error_p1u_pct").unwrap(), first.1, 1e-6));
        assert!(near(figures.get("route_error_m0u1_pct").unwrap(), second.1, 1e-6));
    }
}

#[test]
fn deviation_just_past_one_percent() {
    for positive in [true, false] {
        for percent in [1.01, 0.99] {
            let mut rows = ideal_rows();
            with_bump(&mut rows, positive, percent);
            let (r, folder) = read_route("deviation-limit", &rows);
            assert!(near(r.deviation_pct, percent, 1e-6), "{positive} at {percent}: {r:?}");
            assert_eq!(r.deviation_pct > 1.0, percent > 1.0);
            let figures = printed("route", &folder);
            assert_eq!(figures.get("route_deviation_pct").unwrap() > 1.0, percent > 1.0);
        }
    }
}

#[test]
fn deviation_takes_the_worse_side_in_either_order() {
    for (positive, negative) in [(0.7, 0.4), (0.4, 0.7)] {
        let mut rows = ideal_rows();
        with_bump(&mut rows, true, positive);
        with_bump(&mut rows, false, negative);
        let (r, _) = read_route("deviation-order", &rows);
        assert!(near(r.deviation_pct, 0.7, 1e-6), "{r:?}");
        assert!(near(r.deviation_positive_pct, positive, 1e-6), "{r:?}");
        assert!(near(r.deviation_negative_pct, negative, 1e-6), "{r:?}");
    }
}

#[test]
fn deviation_ignores_gain_and_offset() {
    let mut rows = ideal_rows();
    for row in &mut rows {
        row[2] = if row[1] >= 0.0 { 0.9 * row[1] + 5e-9 } else { 2e-12 };
    }
    let (r, _) = read_route("deviation-line", &rows);
    assert!(r.deviation_pct < 1e-6, "{r:?}");
    // 1.805 uA for 2 uA
    assert!(near(r.error_pct, 9.75, 1e-9), "{r:?}");
}

#[test]
fn wrong_sign_just_past_a_fifth_of_a_nanoampere() {
    // input, column, value: OUTN at a positive input, OUTP backwards, and the mirror images
    let cases = |current: f64| {
        [(5e-7, 3, current), (2e-8, 2, -current), (-5e-7, 2, -current), (-2e-8, 3, -current)]
    };
    for current in [0.201e-9, 0.199e-9] {
        for (input, column, value) in cases(current) {
            let mut rows = ideal_rows();
            rows[row_at(input)][column] = value;
            let (r, folder) = read_route("wrong-sign-limit", &rows);
            assert!(near(r.wrong_sign, current, 1e-9), "{input} {column}: {r:?}");
            assert_eq!(r.wrong_sign * 1e9 > 0.2, current > 0.2e-9);
            let figures = printed("route", &folder);
            assert_eq!(figures.get("wrong_sign_na").unwrap() > 0.2, current > 0.2e-9);
        }
    }
}

#[test]
fn wrong_sign_takes_the_largest_in_either_order() {
    for (positive, negative) in [(0.15e-9, 0.08e-9), (0.08e-9, 0.15e-9)] {
        let mut rows = ideal_rows();
        rows[row_at(1e-6)][3] = positive;
        rows[row_at(-1e-6)][2] = -negative;
        let (r, _) = read_route("wrong-sign-order", &rows);
        assert!(near(r.wrong_sign, 0.15e-9, 1e-9), "{r:?}");
    }
}

#[test]
fn wrong_sign_leaves_zero_input_alone() {
    let mut rows = ideal_rows();
    rows[100][2] = -1e-9;
    rows[100][3] = 1e-9;
    let (r, _) = read_route("wrong-sign-zero", &rows);
    assert_eq!(r.wrong_sign, 0.0);
}

#[test]
fn command_prints_every_route_figure() {
    let folder = route_folder("command", &ideal_rows());
    let figures = printed("route", &folder);
    let names: Vec<&String> = figures.names().collect();
    assert_eq!(names.len(), 14, "{names:?}");
    for label in ["m2u", "m1u", "m0u1", "p0u1", "p1u", "p2u", "positive", "negative"] {
        assert_eq!(figures.get(&format!("route_error_{label}_pct")).unwrap(), 0.0);
    }
    for name in ["route_error_pct", "route_deviation_pct", "route_deviation_positive_pct", "wrong_sign_na"] {
        assert!(figures.get(name).unwrap().abs() < 1e-6, "{name}");
    }

    let output = thera().env("SIGNOFF_DIR", &folder).args(["measure", "route"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("wrong_sign_na = 0.000000"));
}

#[test]
fn level_reading_needs_the_second_sweep() {
    let folder = route_folder("level", &ideal_rows());
    write_rows(&folder, "route_high.txt", &ROUTE_HEADER, &ideal_rows());
    let run = |folder: &Path| thera().args(["measure", "route", "--level"]).arg(folder).output().unwrap();
    let output = run(&folder);
    assert!(!output.status.success(), "a missing route_low.txt must fail");
    assert!(String::from_utf8_lossy(&output.stderr).contains("route_low.txt"));

    // the low sweep routes 3 % more at +1 uA only
    let mut low = ideal_rows();
    let row = low.iter().position(|r| (r[1] - 1e-6).abs() < 1e-12).unwrap();
    low[row][2] *= 1.03;
    write_rows(&folder, "route_low.txt", &ROUTE_HEADER, &low);
    let output = run(&folder);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let figures = Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap();
    assert!((figures.get("route_level_pct").unwrap() - 3.0).abs() < 1e-4);
    assert!((figures.get("route_level_worst_iin_ua").unwrap() - 1.0).abs() < 1e-6);
    // the low sweep's own routed error is that 3 %, the high sweep's nothing
    assert!((figures.get("route_low_error_pct").unwrap() - 3.0).abs() < 1e-4);
    assert!(figures.get("route_error_pct").unwrap().abs() < 1e-6);

    garble(&folder.join("route_low.txt"), 10);
    assert!(!run(&folder).status.success(), "a garbled route_low.txt must fail");
}

fn measure_levels(folder: &Path) -> std::process::Output {
    thera().args(["measure", "route", "--level"]).arg(folder).output().unwrap()
}

/// A folder with ideal sweeps at 0.9 V and 0.5 V and the given one at 1.6 V.
fn high_folder(name: &str, high: &[Vec<f64>]) -> PathBuf {
    let folder = route_folder(name, &ideal_rows());
    write_rows(&folder, "route_low.txt", &ROUTE_HEADER, &ideal_rows());
    write_rows(&folder, "route_high.txt", &ROUTE_HEADER, high);
    folder
}

#[test]
fn high_error_just_past_five_percent() {
    for input in [2e-6, 1e-7, -1e-7, -2e-6] {
        for percent in [5.01, 4.99] {
            let mut high = ideal_rows();
            with_error(&mut high, input, percent);
            let folder = high_folder("high-limit", &high);
            let r = route::measure_high(&folder).unwrap();
            assert!(near(r.error_pct, percent, 1e-6), "{input} at {percent}: {}", r.error_pct);
            assert_eq!(r.error_worst_input, input);

            let output = measure_levels(&folder);
            assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
            let figures = Figures::parse(&String::from_utf8_lossy(&output.stdout)).unwrap();
            let error = figures.get("route_high_error_pct").unwrap();
            assert!(near(error, percent, 1e-6), "{input} at {percent}: {error}");
            assert_eq!(error > 5.0, percent > 5.0);

            // the sweeps at 0.9 V and 0.5 V are ideal
            assert!(figures.get("route_error_pct").unwrap().abs() < 1e-6);
            assert!(figures.get("route_low_error_pct").unwrap().abs() < 1e-6);
        }
    }
}

#[test]
fn missing_or_garbled_high_sweep_fails() {
    let folder = high_folder("high-missing", &ideal_rows());
    std::fs::remove_file(folder.join("route_high.txt")).unwrap();
    let error = route::measure_high(&folder).unwrap_err();
    assert!(error.contains("route_high.txt"), "{error}");

    // nothing printed at all
    let output = measure_levels(&folder);
    assert!(!output.status.success(), "a missing route_high.txt must fail");
    assert!(String::from_utf8_lossy(&output.stderr).contains("route_high.txt"));
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));

    let folder = high_folder("high-garbled", &ideal_rows());
    garble(&folder.join("route_high.txt"), 40);
    let output = measure_levels(&folder);
    assert!(!output.status.success(), "a garbled route_high.txt must fail");
    assert!(String::from_utf8_lossy(&output.stderr).contains("route_high.txt:41"));
}

#[test]
fn missing_or_garbled_route_table_fails() {
    fails("route", &scratch("route-missing"), "route.txt");

    let folder = route_folder("route-garbled", &ideal_rows());
    garble(&folder.join("route.txt"), 40);
    fails("route", &folder, "route.txt:41");

    let folder = scratch("route-column");
    write_rows(&folder, "route.txt", &["v-sweep", "iin", "ioutp", "i_outn", "vdd"], &ideal_rows());
    fails("route", &folder, "no vector 'ioutn'");
}

#[test]
fn route_sweep_checks_fail() {
    let mut rows = ideal_rows();
    rows.pop();
    fails("route", &route_folder("route-short", &rows), "short of -2 uA to +2 uA");

    let mut rows = ideal_rows();
    rows.remove(0);
    fails("route", &route_folder("route-short-below", &rows), "short of -2 uA to +2 uA");

    let mut rows = ideal_rows();
    rows.swap(30, 31);
    fails("route", &route_folder("route-order", &rows), "does not rise");

    let mut rows = ideal_rows();
    rows.reverse();
    fails("route", &route_folder("route-falling", &rows), "does not rise");

    let mut rows = ideal_rows();
    rows.remove(130);
    fails("route", &route_folder("route-coarse", &rows), "coarser than 20 nA");

    let rows: Vec<Vec<f64>> = ideal_rows().into_iter().step_by(5).collect();
    fails("route", &route_folder("route-few", &rows), "21 points from 0 to +2 uA, fewer than 50");

    let mut rows = ideal_rows();
    rows[70][4] = 0.0;
    fails("route", &route_folder("route-supply", &rows), "a supply of 0 V");
}

#[test]
fn target_row_must_be_within_a_picoampere() {
    let mut rows = ideal_rows();
    rows[row_at(1e-6)][1] += 0.5e-12;
    let (r, _) = read_route("target-near", &rows);
    assert!(r.error_pct < 1e-4, "{r:?}");

    let mut rows = ideal_rows();
    rows[row_at(1e-6)][1] += 2e-12;
    fails("route", &route_folder("target-off", &rows), "no row within 1 pA of 1e-6 A");
}

// supply current beyond the signal

/// A coarse table over +/-2 uA and a fine one over +/-100 pA, each drawing `base` beyond the
/// signal except where a peak is placed.
fn supply_rows(lowest: f64, highest: f64, count: usize, base: f64) -> Vec<Vec<f64>> {
    (0..count)
        .map(|k| {
            let iin = lowest + (highest - lowest) * k as f64 / (count - 1) as f64;
            let ioutn = (-iin).max(0.0);
            vec![iin, base + ioutn + (-iin).max(0.0), ioutn, 1.8]
        })
        .collect()
}

fn supply_folder(name: &str, coarse_peak: f64, fine_peak: f64) -> PathBuf {
    let folder = scratch(name);
    let mut coarse = supply_rows(-2e-6, 2e-6, 201, 0.1e-6);
    coarse[60][1] += coarse_peak - 0.1e-6;
    let mut fine = supply_rows(-1e-10, 1e-10, 101, 0.1e-6);
    fine[70][1] += fine_peak - 0.1e-6;
    write_rows(&folder, "supply_coarse.txt", &SUPPLY_HEADER, &coarse);
    write_rows(&folder, "supply_fine.txt", &SUPPLY_HEADER, &fine);
    folder
}

#[test]
fn supply_just_past_one_point_three_microamperes() {
    for peak in [1.301e-6, 1.299e-6] {
        for (coarse, fine) in [(peak, 0.5e-6), (0.5e-6, peak)] {
            let folder = supply_folder("supply-limit", coarse, fine);
            let r = supply::measure(&folder).unwrap();
            assert!(near(r.worst().current, peak, 1e-9), "{r:?}");
            let figures = printed("supply", &folder);
            assert_eq!(figures.get("supply_less_signal_ua").unwrap() > 1.3, peak > 1.3e-6);
        }
    }
}

#[test]
fn supply_takes_the_larger_table_in_either_order() {
    for (coarse, fine) in [(1.1e-6, 1.25e-6), (1.25e-6, 1.1e-6)] {
        let folder = supply_folder("supply-order", coarse, fine);
        let figures = printed("supply", &folder);
        assert!(near(figures.get("supply_less_signal_ua").unwrap(), 1.25, 1e-6));
        assert!(near(figures.get("supply_coarse_ua").unwrap(), coarse * 1e6, 1e-6));
        assert!(near(figures.get("supply_fine_ua").unwrap(), fine * 1e6, 1e-6));
        // coarse row 60 is at -0.8 uA and fine row 70 at +0.04 nA
        let worst_iin = if coarse > fine { -800.0 } else { 0.04 };
        assert!(near(figures.get("supply_worst_iin_na").unwrap(), worst_iin, 1e-6));
    }
}

#[test]
fn negative_input_is_not_counted_against_the_cell() {
    let folder = supply_folder("supply-signal", 0.5e-6, 0.5e-6);
    // 2 uA in at -2 uA and 2 uA out at OUTN: 4.3 uA drawn for 0.3 uA of the cell's own
    let mut coarse = supply_rows(-2e-6, 2e-6, 201, 0.1e-6);
    coarse[0][1] = 4.3e-6;
    write_rows(&folder, "supply_coarse.txt", &SUPPLY_HEADER, &coarse);
    let r = supply::measure(&folder).unwrap();
    assert!(near(r.worst().current, 0.5e-6, 1e-9), "{r:?}");
    assert!(near(r.coarse.current, 0.3e-6, 1e-9) && r.coarse.input == -2e-6, "{r:?}");
}

#[test]
fn supply_table_checks_fail() {
    let folder = supply_folder("supply-no-fine", 0.5e-6, 0.5e-6);
    std::fs::remove_file(folder.join("supply_fine.txt")).unwrap();
    fails("supply", &folder, "supply_fine.txt");

    let folder = supply_folder("supply-no-coarse", 0.5e-6, 0.5e-6);
    std::fs::remove_file(folder.join("supply_coarse.txt")).unwrap();
    fails("supply", &folder, "supply_coarse.txt");

    let folder = supply_folder("supply-empty-fine", 0.5e-6, 0.5e-6);
    std::fs::write(folder.join("supply_fine.txt"), " iin idd ioutn vdd\n").unwrap();
    fails("supply", &folder, "header but no data");

    let folder = supply_folder("supply-garbled", 0.5e-6, 0.5e-6);
    garble(&folder.join("supply_coarse.txt"), 12);
    fails("supply", &folder, "supply_coarse.txt:13");

    let folder = supply_folder("supply-short", 0.5e-6, 0.5e-6);
    write_rows(&folder, "supply_coarse.txt", &SUPPLY_HEADER, &supply_rows(-2e-6, 1.9e-6, 201, 0.1e-6));
    fails("supply", &folder, "supply_coarse.txt: the sweep spans");

    let folder = supply_folder("supply-column", 0.5e-6, 0.5e-6);
    write_rows(&folder, "supply_fine.txt", &["iin", "i_dd", "ioutn", "vdd"], &supply_rows(-1e-10, 1e-10, 11, 0.1e-6));
    fails("supply", &folder, "no vector 'idd'");

    let folder = supply_folder("supply-vdd", 0.5e-6, 0.5e-6);
    let mut fine = supply_rows(-1e-10, 1e-10, 11, 0.1e-6);
    fine[3][3] = -1.8;
    write_rows(&folder, "supply_fine.txt", &SUPPLY_HEADER, &fine);
    fails("supply", &folder, "a supply of -1.8 V");
}
