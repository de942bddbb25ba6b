//! The LBF's supply current at the worst point of its supply bench, against the sum of its
//! branches, block by block.

use std::path::{Path, PathBuf};

use thera::spice::Table;
use thera::spice::cell_supply;

const BLOCKS: [&str; 8] = ["lbf", "s0", "al", "ar", "s1", "s2", "os", "b"];

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lbf_supply_sum")
}

fn load(file: &str) -> Table {
    Table::load(&case().join(file)).unwrap()
}

fn value(table: &Table, name: &str) -> f64 {
    table.column(name).unwrap()[0]
}

/// Every branch current of one block, in amperes. The first column of an operating point's
/// table is a node voltage that ngspice takes as its scale, so only the ammeters are read.
fn branches(block: &str) -> Vec<f64> {
    let table = load(&format!("branches_{block}.txt"));
    assert_eq!(table.rows.len(), 1, "{block}: one operating point");
    table.names.iter().zip(&table.rows[0]).filter(|(n, _)| n.starts_with("i(")).map(|(_, v)| *v).collect()
}

#[test]
fn total_is_the_sum_of_the_branches() {
    let total = value(&load("supply.txt"), "idd");
    let deck = std::fs::read_to_string(case().join("deck.sp")).unwrap();

    // every terminal on VDD has its ammeter, and every ammeter its column
    let devices = deck.lines().filter(|l| l.starts_with('x'));
    assert!(devices.clone().count() > 1000);
    let bare: Vec<&str> = devices.filter(|l| l.split_whitespace().skip(1).any(|n| n == "vdd")).collect();
    assert!(bare.is_empty(), "terminals on VDD without an ammeter: {bare:?}");
    let meters = deck.lines().filter(|l| l.split_whitespace().nth(1) == Some("vdd") && l.starts_with('v')).count();
    let columns: usize = BLOCKS.iter().map(|b| branches(b).len()).sum();
    assert_eq!(meters, columns + 1, "the ammeters and vsupply against the columns");

    let sum: f64 = BLOCKS.iter().flat_map(|b| branches(b)).sum();
    assert!(total > 30e-6, "{total}");
    assert!((total - sum).abs() < 1e-12, "{total} against the sum {sum}");
}

#[test]
fn every_block_draws_current() {
    let total = value(&load("supply.txt"), "idd");
    for block in BLOCKS {
        let share: f64 = branches(block).iter().sum();
        eprintln!("{block}: {:.6} uA, {:.3} %", share * 1e6, 100.0 * share / total);
        assert!(share > 0.0, "{block}: {share}");
    }
}

#[test]
fn total_matches_the_supply_bench() {
    let bench = cell_supply::measure(&case()).unwrap().worst();
    let point = load("supply.txt");
    assert!((value(&point, "iin") - bench.input).abs() < 1e-12, "not the bench's worst input");
    assert!((value(&point, "iknot") - bench.knot).abs() < 1e-12, "not the bench's worst knot");
    let total = value(&point, "idd");
    assert!(
        (total - bench.current).abs() <= 0.01 * bench.current,
        "{} uA against the bench's {} uA",
        total * 1e6,
        bench.current * 1e6
    );
}
