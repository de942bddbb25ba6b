//! Equation (5) against an independent numpy evaluation, and the resistor run at one corner.

use std::path::PathBuf;

use thera::cells::CurrentAmplifier;
use thera::sizing::{self, Extracted, Inputs};
use thera::spice::Figures;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing").join(name)
}

#[test]
fn equation_five_matches_numpy() {
    // equation5.txt is the printout of equation5.py (numpy) in the same folder
    let text = std::fs::read_to_string(case("equation5.txt")).unwrap();
    let numpy = Figures::parse(&text).unwrap();
    let get = |name: &str| numpy.get(name).unwrap();
    let inputs = Inputs { iq: get("iq"), ip: get("ip"), vc_range: (0.0, 0.5) };
    let resistors = Extracted { converter: get("converter"), bottom: get("bottom") };
    let b = sizing::branches(&CurrentAmplifier::new(), &inputs, &resistors, get("vc"));
    assert!((b.replica - get("replica")).abs() < 1e-9 * b.replica, "{} against {}", b.replica, get("replica"));
    assert!((b.gain - get("gain")).abs() < 1e-9 * b.gain, "gain {} against {}", b.gain, get("gain"));
    // a factor of two or a swapped ratio would miss by far more than this
    assert!((b.gain / get("gain_long_way") - 1.0).abs() < 1e-9);
}

#[test]
fn corner_outside_the_kit_is_refused() {
    let folder = std::env::temp_dir().join(format!("thera-sizing-nokit-{}", std::process::id()));
    let error = sizing::extract(&folder, &PathBuf::from("/opt/pdk"), "nokit", 27.0, &CurrentAmplifier::new())
        .unwrap_err();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn resistors_spread_with_their_corner() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits for this test");
    let cell = CurrentAmplifier::new();
    let run = |corner: &str| {
        let folder = std::env::temp_dir().join(format!("thera-sizing-{corner}-{}", std::process::id()));
        sizing::extract(&folder, &PathBuf::from(&root), corner, 27.0, &cell).unwrap()
    };
    let (tt, ss, ff) = (run("tt"), run("ss"), run("ff"));
    // 246 um of 0.35 um res_xhigh_po at 2 kOhm/sq is about 1.4 MOhm, heads aside
    assert!(tt.converter > 1.2e6 && tt.converter < 2.4e6, "{tt:?}");
    // the specification pairs ss with high and ff with low resistance, +/-15 % of the sheet
    assert!(ss.converter > 1.1 * tt.converter && ff.converter < 0.9 * tt.converter, "{ss:?} {ff:?}");
    let report = sizing::check(&cell, &Inputs::standard(), &ss, "ss", 27.0).unwrap();
    assert!(report.top_gain > 8.0 && report.top_gain < 16.0, "{report:?}");
    assert!(report.bottom_gain < 0.2, "{report:?}");
}
