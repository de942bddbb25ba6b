//! The sizing equations against an independent numpy evaluation, and a sizing run at one corner.

use std::path::PathBuf;

use thera::cells::CurrentAmplifier;
use thera::pdk;
use thera::sizing::{self, Inputs, SquareLaw};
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
    let resistor = SquareLaw { beta: get("beta_res"), vt: get("vt_res") };
    let root = SquareLaw { beta: get("beta_root"), vt: get("vt_root") };
    let output = SquareLaw { beta: get("beta_out"), vt: get("vt_out") };

    let rail = sizing::rail_for(resistor, get("quiescent"));
    assert!((rail - get("rail")).abs() < 1e-9 * rail, "rail {rail} against {}", get("rail"));
    let r = sizing::resistor(resistor, rail).unwrap();
    assert!((r.resistance - get("resistance")).abs() < 1e-9 * r.resistance);

    let gain = sizing::gain(output, resistor, root, get("overdrive"), rail);
    assert!((gain - get("gain")).abs() < 1e-9 * gain, "gain {gain} against {}", get("gain"));
    // a factor of two or a swapped ratio would miss by far more than this
    assert!((gain / get("gain_long_way") - 1.0).abs() < 1e-6);
}

#[test]
fn replica_for_a_gain_past_the_budget_is_refused() {
    let cell = CurrentAmplifier::new();
    let extracted = sizing::Extracted {
        resistor: SquareLaw { beta: 3e-4, vt: 0.5 },
        root: SquareLaw { beta: 6e-4, vt: 0.4 },
        output: SquareLaw { beta: 5e-3, vt: 0.4 },
        steering: SquareLaw { beta: 1e-4, vt: 0.45 },
    };
    let mut inputs = Inputs::standard();
    inputs.output_pair_budget = 5e-6;
    let error = sizing::choose_replica(&cell, &inputs, &extracted, 10.0).unwrap_err();
    assert!(error.contains("over its budget"), "{error}");
    inputs.output_pair_budget = 100e-6;
    let replica = sizing::choose_replica(&cell, &inputs, &extracted, 10.0).unwrap();
    assert!(replica.width > 0);
}

#[test]
fn corner_outside_the_kit_is_refused() {
    let folder = std::env::temp_dir().join(format!("thera-sizing-nokit-{}", std::process::id()));
    let models = PathBuf::from("/nowhere");
    let error = sizing::extract(&folder, &models, "nokit", 27.0, &CurrentAmplifier::new(), &Inputs::standard())
        .unwrap_err();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn typical_corner_is_sized_with_headroom() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits for this test");
    let models = pdk::model_library(std::path::Path::new(&root), "sky130A");
    let folder = std::env::temp_dir().join(format!("thera-sizing-tt-{}", std::process::id()));
    let cell = CurrentAmplifier::new();
    let inputs = Inputs::standard();
    let extracted = sizing::extract(&folder, &models, "tt", 27.0, &cell, &inputs).unwrap();
    let report = sizing::check(&cell, &inputs, &extracted, "tt", 27.0).unwrap();
    assert!(report.headroom > sizing::HEADROOM, "{report:?}");
    // equation (6) with 1 uA and an overdrive near 0.12 V gives about 30 kOhm
    assert!(report.resistance > 15e3 && report.resistance < 60e3, "{report:?}");
    assert!(report.top_gain > 5.0 && report.top_gain < 20.0, "{report:?}");
    // the square law reads high in weak inversion, so the bottom is only bounded loosely
    assert!(report.bottom_gain < report.top_gain / 10.0, "{report:?}");
}
