//! The study summary, read directly and through the command line.

use std::path::PathBuf;

use thera::spice::summary::{Bound, Limit, summarize};

mod common;
use common::{scratch, thera};

fn runs(name: &str, texts: &[&str]) -> Vec<PathBuf> {
    let root = scratch("summary", name);
    texts
        .iter()
        .enumerate()
        .map(|(k, text)| {
            let run = root.join(format!("seed-{}", k + 1));
            std::fs::create_dir_all(&run).unwrap();
            std::fs::write(run.join("figures.txt"), text).unwrap();
            run
        })
        .collect()
}

fn max(name: &str, value: f64) -> Limit {
    Limit { name: name.into(), bound: Bound::Max(value) }
}

#[test]
fn mean_sigma_and_worst_by_hand() {
    let folders = runs("hand", &["r = 1\n", "r = 2\n", "r = 4\n"]);
    let s = &summarize(&folders, &[max("r", 3.0)]).unwrap()[0];
    assert!((s.mean - 7.0 / 3.0).abs() < 1e-12);
    // deviations -4/3, -1/3, 5/3: squares sum to 42/9, over n - 1 = 2
    assert!((s.sigma - (42.0f64 / 18.0).sqrt()).abs() < 1e-12, "{}", s.sigma);
    assert_eq!((s.worst, s.past), (4.0, 1));
    assert!(s.worst_run.ends_with("seed-3"));
}

#[test]
fn worst_in_either_order() {
    for (texts, worst_seed) in [(["m = 0.7\n", "m = 0.3\n"], "seed-1"), (["m = 0.3\n", "m = 0.7\n"], "seed-2")] {
        let folders = runs("order-max", &texts);
        let s = &summarize(&folders, &[max("m", 1.0)]).unwrap()[0];
        assert_eq!(s.worst, 0.7);
        assert!(s.worst_run.ends_with(worst_seed));
    }
    for texts in [["m = 120\n", "m = 95\n"], ["m = 95\n", "m = 120\n"]] {
        let folders = runs("order-min", &texts);
        let limit = Limit { name: "m".into(), bound: Bound::Min(100.0) };
        let s = &summarize(&folders, &[limit]).unwrap()[0];
        assert_eq!((s.worst, s.past), (95.0, 1));
    }
}

#[test]
fn just_past_the_limit_counts() {
    let folders = runs("limit", &["e = 5.001\n", "e = 5\n", "e = 4.999\n"]);
    assert_eq!(summarize(&folders, &[max("e", 5.0)]).unwrap()[0].past, 1);
    let limit = Limit { name: "e".into(), bound: Bound::Min(5.0) };
    assert_eq!(summarize(&folders, &[limit]).unwrap()[0].past, 1);
}

#[test]
fn missing_or_garbled_runs_fail() {
    let folders = runs("missing", &["e = 1\n", "f = 2\n"]);
    assert!(summarize(&folders, &[max("e", 5.0)]).unwrap_err().contains("seed-2"));
    let folders = runs("garbled", &["e = 1\n", "e = nan\n"]);
    assert!(summarize(&folders, &[max("e", 5.0)]).is_err());
    let folders = runs("twice", &["e = 1\n", "e = 1\ne = 2\n"]);
    assert!(summarize(&folders, &[max("e", 5.0)]).is_err());
    let mut folders = runs("absent", &["e = 1\n", "e = 2\n"]);
    folders.push(folders[0].with_file_name("seed-9"));
    assert!(summarize(&folders, &[max("e", 5.0)]).unwrap_err().contains("seed-9"));
    assert!(summarize(&folders[..1], &[max("e", 5.0)]).is_err());
    assert!(summarize(&folders[..2], &[]).is_err());
}

#[test]
fn limits_parse() {
    assert_eq!(Limit::parse("resolution_na=1", Bound::Max).unwrap(), max("resolution_na", 1.0));
    assert!(Limit::parse("resolution_na", Bound::Max).is_err());
    assert!(Limit::parse("=1", Bound::Max).is_err());
    assert!(Limit::parse("r=one", Bound::Max).is_err());
}

#[test]
fn prints_each_figure_with_its_worst_run() {
    let folders = runs("command-print", &["e = 4.5\nm = 130\n", "e = 5.5\nm = 95\n"]);
    let output = thera().args(["summary", "--max", "e=5", "--min", "m=100"]).args(&folders).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 2, "{text}");
    assert!(lines[0].starts_with("e: 2 runs, mean 5.0000, sigma 0.7071, worst 5.5000 in "), "{text}");
    assert!(lines[0].ends_with("seed-2, 1 past the max of 5"), "{text}");
    assert!(lines[1].starts_with("m: 2 runs, mean 112.5000") && lines[1].ends_with("seed-2, 1 past the min of 100"), "{text}");
}

#[test]
fn a_run_without_the_figure_fails() {
    let mut folders = runs("command-missing", &["e = 4.5\n", "e = 5.5\n"]);
    std::fs::remove_file(folders[1].join("figures.txt")).unwrap();
    let output = thera().args(["summary", "--max", "e=5"]).args(&folders).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("seed-2"));
    folders.truncate(1);
    let output = thera().args(["summary", "--max", "e=5"]).args(&folders).output().unwrap();
    assert!(!output.status.success());
    let output = thera().args(["summary", "--max", "e"]).args(&folders).output().unwrap();
    assert!(!output.status.success());
}
