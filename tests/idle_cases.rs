//! The idle amplifier's supply current against the sum of its branches and the supply bench.

use std::path::{Path, PathBuf};

use thera::spice::{Figures, Table};

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/amplifier_idle")
}

fn read(file: &str) -> String {
    std::fs::read_to_string(case().join(file)).unwrap_or_else(|e| panic!("{file}: {e}"))
}

#[test]
fn total_is_the_sum_of_the_branches() {
    let run = Table::load(&case().join("supply.txt")).unwrap();
    let branches = Table::load(&case().join("branches.txt")).unwrap();
    let total = run.column("idd").unwrap()[0];
    assert_eq!(run.column("ven").unwrap()[0], 0.0, "the enable is not low");
    assert_eq!(run.column("vout").unwrap()[0], 0.9);

    // every ammeter of the deck has its column
    let meters = read("deck.sp").lines().filter(|l| l.starts_with("vm_")).count();
    let names: Vec<&String> = branches.names.iter().filter(|n| n.starts_with("i_")).collect();
    assert!(meters > 100, "{meters} ammeters");
    assert_eq!(names.len(), meters);

    let sum: f64 = names.iter().map(|n| branches.column(n).unwrap()[0]).sum();
    assert!(total > 1e-6, "{total}");
    assert!((total - sum).abs() < 1e-12, "{total} against the sum {sum}");
}

#[test]
fn total_matches_the_supply_bench() {
    let run = Table::load(&case().join("supply.txt")).unwrap();
    let total_ua = run.column("idd").unwrap()[0] * 1e6;
    let idle_ua = Figures::parse(&read("bench.txt")).unwrap().get("idd_idle_ua").unwrap();
    assert!((total_ua - idle_ua).abs() <= 0.01 * idle_ua, "{total_ua} uA against the bench's {idle_ua} uA");
}
