//! A mismatch sample must hold across alterparam and reset and across processes when the seed is
//! a netlist option (review finding R9).

use std::path::PathBuf;

use thera::pdk;
use thera::spice::Ngspice;

fn models() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits for this test");
    pdk::model_library(std::path::Path::new(&root), "sky130A")
}

/// Offset between two equal nfets at one gate voltage: zero without mismatch.
fn deck(seed: u32) -> String {
    format!(
        "* mismatch of an nfet pair
.option seed={seed}
.lib \"{}\" tt_mm
.param vgate=0.7
vd d 0 0.9
vg g 0 {{vgate}}
vm1 d d1 0
vm2 d d2 0
xm1 d1 g 0 0 {nfet} W=1 L=0.15
xm2 d2 g 0 0 {nfet} W=1 L=0.15
.control
op
let first_na = (i(vm1) - i(vm2)) * 1e9
print first_na
alterparam vgate=0.8
reset
op
let moved_na = (i(vm1) - i(vm2)) * 1e9
print moved_na
alterparam vgate=0.7
reset
op
let again_na = (i(vm1) - i(vm2)) * 1e9
print again_na
quit
.endc
.end
",
        models().display(),
        nfet = pdk::NFET,
    )
}

fn run(tag: &str, seed: u32) -> (f64, f64, f64) {
    let folder = std::env::temp_dir().join(format!("thera-seed-{tag}-{}", std::process::id()));
    let output = Ngspice::new(folder).unwrap().run("pair", &deck(seed)).unwrap();
    let f = |name: &str| output.figures.get(name).unwrap();
    (f("first_na"), f("moved_na"), f("again_na"))
}

#[test]
fn sample_holds_across_reset_and_processes() {
    let handles: Vec<_> = [("a", 7), ("b", 7), ("c", 8)]
        .into_iter()
        .map(|(tag, seed)| std::thread::spawn(move || run(tag, seed)))
        .collect();
    let results: Vec<(f64, f64, f64)> = handles.into_iter().map(|h| h.join().unwrap()).collect();
    let (first, moved, again) = results[0];

    // the figure is mismatch-sensitive at all
    assert!(first.abs() > 1.0, "offset of {first} nA: mismatch seems off");
    assert!((moved - first).abs() > 1e-3, "alterparam did not move the operating point");

    // the same sample after alterparam and reset, and in a second process
    assert_eq!(again, first, "reset drew a new sample");
    assert_eq!(results[1].0, first, "a second process with the same seed drew another sample");

    // another seed draws another sample
    assert!((results[2].0 - first).abs() > 1e-3 * first.abs(), "seed 8 gave the sample of seed 7");
}
