//! Tables written by ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames` set.

use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Table {
    pub fn parse(text: &str, source: &str) -> Result<Table, String> {
        let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
        let (_, header) = lines.next().ok_or_else(|| format!("{source}: empty table"))?;
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.iter().any(|n| n.parse::<f64>().is_ok()) {
            return Err(format!("{source}: the first line is not a header of vector names"));
        }
        let mut rows = Vec::new();
        for (number, line) in lines {
            let row: Vec<f64> = line
                .split_whitespace()
                .map(|v| {
                    v.parse::<f64>()
                        .ok()
                        .filter(|x| x.is_finite())
                        .ok_or_else(|| format!("{source}:{}: '{v}' is not a finite number", number + 1))
                })
                .collect::<Result<_, _>>()?;
            if row.len() != names.len() {
                return Err(format!(
                    "{source}:{}: {} values under {} names",
                    number + 1,
                    row.len(),
                    names.len()
                ));
            }
            rows.push(row);
        }
        if rows.is_empty() {
            return Err(format!("{source}: header but no data"));
        }
        Ok(Table { names, rows })
    }

    pub fn load(path: &Path) -> Result<Table, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Table::parse(&text, &path.display().to_string())
    }

    /// The values of one named vector.
    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let index = self
            .names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .ok_or_else(|| format!("no vector '{name}' among {}", self.names.join(" ")))?;
        Ok(self.rows.iter().map(|r| r[index]).collect())
    }
}

/// The least and the greatest of `values`.
pub fn spread(values: &[f64]) -> (f64, f64) {
    let lowest = values.iter().cloned().fold(f64::INFINITY, f64::min);
    let highest = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    (lowest, highest)
}

/// Every `PREFIX*.txt` of a run folder, in name order; none is an error.
pub fn files_with_prefix(folder: &Path, prefix: &str) -> Result<Vec<PathBuf>, String> {
    let entries = std::fs::read_dir(folder).map_err(|e| format!("cannot read {}: {e}", folder.display()))?;
    let mut files = Vec::new();
    for entry in entries {
        let path = entry.map_err(|e| format!("cannot read {}: {e}", folder.display()))?.path();
        let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("");
        if name.starts_with(prefix) && name.ends_with(".txt") {
            files.push(path);
        }
    }
    if files.is_empty() {
        return Err(format!("no {prefix}*.txt in {}", folder.display()));
    }
    files.sort();
    Ok(files)
}

/// Every `PREFIX*.txt` of a run folder read by `read`, in name order.
pub fn load_sweeps<S>(folder: &Path, prefix: &str, read: impl Fn(&Table, &str) -> Result<S, String>) -> Result<Vec<S>, String> {
    let mut sweeps = Vec::new();
    for path in files_with_prefix(folder, prefix)? {
        sweeps.push(read(&Table::load(&path)?, &path.display().to_string())?);
    }
    Ok(sweeps)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_named_columns() {
        let table = Table::parse(" s iin vs\n 0 -1e-6 0.0\n 1 1e-6 1.8\n", "t").unwrap();
        assert_eq!(table.column("vs").unwrap(), vec![0.0, 1.8]);
        assert_eq!(table.column("IIN").unwrap(), vec![-1e-6, 1e-6]);
        assert!(table.column("vdd").is_err());
    }

    #[test]
    fn short_row_fails() {
        assert!(Table::parse("s iin vs\n0 1 2\n1 2\n", "t").is_err());
    }

    #[test]
    fn garbled_value_fails() {
        assert!(Table::parse("s iin vs\n0 1 nan\n", "t").is_err());
        assert!(Table::parse("s iin vs\n0 1 x\n", "t").is_err());
    }

    #[test]
    fn headless_or_empty_fails() {
        assert!(Table::parse("", "t").is_err());
        assert!(Table::parse("0 1 2\n", "t").is_err());
        assert!(Table::parse("s iin vs\n", "t").is_err());
    }
}
