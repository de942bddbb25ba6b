//! The bias reference from the extracted cell against the beta-multiplier equation in numpy.

use std::path::Path;

use thera::spice::Figures;

fn figures(file: &str) -> Figures {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/bias").join(file);
    Figures::parse(&std::fs::read_to_string(path).unwrap()).unwrap()
}

#[test]
fn reference_agrees_with_the_equation() {
    let equation = figures("numpy_reading.txt").get("reference_ua").unwrap();
    let simulated = figures("signoff_tt27.txt");
    // the IBQ outputs copy the reference one to one, the IBP outputs at half
    for (name, ratio) in [("iq_min_ua", 1.0), ("iq_max_ua", 1.0), ("ip_min_ua", 0.5), ("ip_max_ua", 0.5)] {
        let value = simulated.get(name).unwrap() / ratio;
        assert!((value / equation - 1.0).abs() < 0.05, "{name}: {value} uA against {equation} uA");
    }
}

#[test]
fn equation_uses_the_drawn_resistor() {
    let reading = figures("numpy_reading.txt");
    // 2000 ohm/sq over 7.14 um of 0.271 um (0.35 less 0.056 and 0.0672 times 0.34), and two
    // heads of 112 ohm
    let core = 0.35 - 0.056 - 0.0672 * 0.34;
    let hand = 2000.0 * (7.2 - 0.0592) / core + 2.0 * 188.2 / (core + 1.41);
    assert!((reading.get("resistor_kohm").unwrap() * 1e3 - hand).abs() < 1.0);
    let source = reading.get("source_mv").unwrap() * 1e-3;
    let reference = reading.get("reference_ua").unwrap() * 1e-6;
    assert!((source / reference - hand).abs() / hand < 1e-3);
}
