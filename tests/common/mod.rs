//! Helpers shared by the integration tests.

#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

pub fn thera() -> Command {
    Command::new(env!("CARGO_BIN_EXE_thera"))
}

/// An empty folder of its own under the system's temporary folder.
pub fn scratch(group: &str, name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("thera-{group}-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// A table in the layout of ngspice's `wrdata`: vector names, then one row of values a line.
pub fn write_rows(folder: &Path, file: &str, header: &[&str], rows: &[Vec<f64>]) {
    let mut text: String = header.iter().map(|n| format!(" {n:<15}")).collect();
    text.push('\n');
    for row in rows {
        let line: String = row.iter().map(|v| format!("{v:>20.12e} ")).collect();
        text.push_str(&line);
        text.push('\n');
    }
    std::fs::write(folder.join(file), text).unwrap();
}
