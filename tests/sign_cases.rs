//! The sign-resolution reading against the bench's own control-script reading of the same runs.

use std::path::Path;

use thera::spice::Figures;
use thera::spice::sign;

fn case(name: &str) -> (sign::Resolution, f64, Figures) {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    let plain = sign::measure(&folder, "").unwrap();
    let (up, down) = sign::measure_dc(&folder, "_r2").unwrap();
    let r2 = up.max(down);
    let text = std::fs::read_to_string(folder.join("control_script.txt")).unwrap();
    (plain, r2, Figures::parse(&text).unwrap())
}

fn agree(name: &str) {
    let (plain, r2, control) = case(name);
    let expected = control.get("resolution_na").unwrap();
    let expected_r2 = control.get("resolution_r2_na").unwrap();
    assert!((plain.worst() * 1e9 - expected).abs() < 1e-6, "{name}: {} against {expected}", plain.worst() * 1e9);
    assert!((r2 * 1e9 - expected_r2).abs() < 1e-6, "{name}: {} against {expected_r2}", r2 * 1e9);
}

#[test]
fn cold_slow_case_is_limited_by_the_step_back() {
    agree("sign_ss_m40");
    let (plain, _, _) = case("sign_ss_m40");
    assert!(plain.step > plain.dc_up && plain.step > plain.dc_down);
}

#[test]
fn hot_fast_case_is_limited_by_leakage_in_dc() {
    agree("sign_ff_125");
    let (plain, _, _) = case("sign_ff_125");
    assert!(plain.dc_up > 1e-11 && plain.dc_down > 1e-11);
}
