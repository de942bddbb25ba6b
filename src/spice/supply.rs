//! Current that the current switch draws from VDD beyond the signal it passes.

use std::path::Path;

use super::table::Table;

/// Both ends of the coarse sweep, in amperes.
pub const FULL_SCALE: f64 = 2e-6;
/// How far an end of the coarse sweep may fall short of full scale.
pub const REACH_SLACK: f64 = 1e-12;

/// The largest supply current beyond the signal in one table and the input it was drawn at,
/// both in amperes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Peak {
    pub current: f64,
    pub input: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub coarse: Peak,
    pub fine: Peak,
}

impl Reading {
    pub fn worst(&self) -> Peak {
        if self.fine.current > self.coarse.current { self.fine } else { self.coarse }
    }

    /// Every figure as printed: name and value in its unit.
    pub fn figures(&self) -> Vec<(&'static str, f64)> {
        let worst = self.worst();
        vec![
            ("supply_less_signal_ua", worst.current * 1e6),
            ("supply_worst_iin_na", worst.input * 1e9),
            ("supply_coarse_ua", self.coarse.current * 1e6),
            ("supply_fine_ua", self.fine.current * 1e6),
        ]
    }
}

/// The current sourced at OUTN comes from VDD, and so does a negative input, which the PMOS diode
/// at X carries by current balance. We subtract both, so what is left is the cell's own.
pub fn peak(table: &Table) -> Result<Peak, String> {
    let iin = table.column("iin")?;
    let idd = table.column("idd")?;
    let ioutn = table.column("ioutn")?;
    let vdd = table.column("vdd")?;
    let mut worst: Option<Peak> = None;
    for k in 0..iin.len() {
        if !(vdd[k] > 0.0) {
            return Err(format!("a supply of {} V at iin = {:e} A", vdd[k], iin[k]));
        }
        let current = idd[k] - ioutn[k] - (-iin[k]).max(0.0);
        if worst.is_none_or(|w| current > w.current) {
            worst = Some(Peak { current, input: iin[k] });
        }
    }
    worst.ok_or_else(|| "no rows".to_string())
}

/// Reads `supply_coarse.txt`, which must span -2 uA to +2 uA, and `supply_fine.txt`.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    let read = |name: &str, reach: bool| -> Result<Peak, String> {
        let path = folder.join(name);
        let table = Table::load(&path)?;
        let check = || -> Result<Peak, String> {
            if reach {
                let iin = table.column("iin")?;
                let lowest = iin.iter().cloned().fold(f64::INFINITY, f64::min);
                let highest = iin.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
                if lowest > -FULL_SCALE + REACH_SLACK || highest < FULL_SCALE - REACH_SLACK {
                    return Err(format!("the sweep spans {lowest:e} A to {highest:e} A, short of -2 uA to +2 uA"));
                }
            }
            peak(&table)
        };
        check().map_err(|e| format!("{}: {e}", path.display()))
    };
    Ok(Reading {
        coarse: read("supply_coarse.txt", true)?,
        fine: read("supply_fine.txt", false)?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(rows: &[[f64; 4]]) -> Table {
        Table {
            names: ["iin", "idd", "ioutn", "vdd"].map(String::from).to_vec(),
            rows: rows.iter().map(|r| r.to_vec()).collect(),
        }
    }

    #[test]
    fn negative_input_is_signal() {
        // -1 uA in and 1 uA out at OUTN, so 2 uA is drawn for 0.4 uA of the cell's own
        let p = peak(&table(&[[-1e-6, 2.4e-6, 1e-6, 1.8], [1e-6, 0.3e-6, 0.0, 1.8]])).unwrap();
        assert!((p.current - 0.4e-6).abs() < 1e-15 && p.input == -1e-6, "{p:?}");
    }

    #[test]
    fn supply_must_be_positive() {
        assert!(peak(&table(&[[-1e-6, 2e-6, 1e-6, 1.8], [1e-6, 1e-7, 0.0, 0.0]])).is_err());
    }
}
