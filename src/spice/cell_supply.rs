//! Current that the LBF draws from VDD over its input sweeps at both knot levels.

use std::path::Path;

use super::table::{Table, spread};

/// The two sweeps of the bench and the knot that each holds, in amperes.
pub const FILES: [(&str, f64); 2] = [("supply_knot_low.txt", -1e-6), ("supply_knot_high.txt", 1e-6)];
/// Both ends of the input sweep, in amperes.
pub const FULL_SCALE: f64 = 1e-6;
/// How far an end of the sweep or a held knot may sit from its level, as a share of full scale.
pub const TOLERANCE: f64 = 1e-3;
pub const MIN_POINTS: usize = 11;

/// The largest supply current of one sweep and where it was drawn, all in amperes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Peak {
    pub current: f64,
    pub input: f64,
    pub knot: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub low: Peak,
    pub high: Peak,
}

impl Reading {
    /// The larger peak, the low knot's on a tie.
    pub fn worst(&self) -> Peak {
        if self.high.current > self.low.current { self.high } else { self.low }
    }

    /// Every figure as printed: name and value in its unit.
    pub fn figures(&self) -> Vec<(&'static str, f64)> {
        let worst = self.worst();
        vec![("idd_ua", worst.current * 1e6), ("worst_iin_ua", worst.input * 1e6), ("worst_iknot_ua", worst.knot * 1e6)]
    }
}

/// Reads one sweep of IIN over +/-1 uA at the knot `knot`. Every error names `source`.
pub fn read_sweep(table: &Table, source: &str, knot: f64) -> Result<Peak, String> {
    let read = || -> Result<Peak, String> {
        let iin = table.column("iin")?;
        let iknot = table.column("iknot")?;
        let idd = table.column("idd")?;
        if iin.len() < MIN_POINTS {
            return Err(format!("{} points, fewer than {MIN_POINTS}", iin.len()));
        }

        let slack = TOLERANCE * FULL_SCALE;
        let (lowest, highest) = spread(&iin);
        if (lowest + FULL_SCALE).abs() > slack || (highest - FULL_SCALE).abs() > slack {
            return Err(format!("IIN spans {lowest:e} A to {highest:e} A, not -1 uA to +1 uA"));
        }
        if let Some(k) = iknot.iter().position(|i| (i - knot).abs() > slack) {
            return Err(format!("IKNOT is {:e} A at iin = {:e} A, not {knot:e} A", iknot[k], iin[k]));
        }

        let mut worst: Option<Peak> = None;
        for k in 0..iin.len() {
            if !(idd[k] > 0.0) {
                return Err(format!("an idd of {:e} A at iin = {:e} A, which is not positive", idd[k], iin[k]));
            }
            if worst.is_none_or(|w| idd[k] > w.current) {
                worst = Some(Peak { current: idd[k], input: iin[k], knot: iknot[k] });
            }
        }
        worst.ok_or_else(|| "no rows".to_string())
    };
    read().map_err(|e| format!("{source}: {e}"))
}

/// Reads `supply_knot_low.txt` and `supply_knot_high.txt` of a run folder.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    let read = |(name, knot): (&str, f64)| -> Result<Peak, String> {
        let path = folder.join(name);
        read_sweep(&Table::load(&path)?, &path.display().to_string(), knot)
    };
    Ok(Reading { low: read(FILES[0])?, high: read(FILES[1])? })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(knot: f64, idd: impl Fn(f64) -> f64) -> Table {
        let rows = (0..=40)
            .map(|k| {
                let iin = -1e-6 + 5e-8 * k as f64;
                vec![iin, iin, knot, idd(iin), 1.8]
            })
            .collect();
        Table { names: ["i-sweep", "iin", "iknot", "idd", "vdd"].map(String::from).to_vec(), rows }
    }

    #[test]
    fn peak_and_where_it_was_drawn() {
        let p = read_sweep(&table(-1e-6, |i| 30e-6 - 5.0 * i.abs()), "t", -1e-6).unwrap();
        assert!((p.current - 30e-6).abs() < 1e-15, "{}", p.current);
        assert_eq!(p.knot, -1e-6);
        assert!(p.input.abs() < 1e-15, "{}", p.input);
    }

    #[test]
    fn knot_off_its_level_fails() {
        let e = read_sweep(&table(-1.0011e-6, |_| 30e-6), "t", -1e-6).unwrap_err();
        assert!(e.contains("IKNOT"), "{e}");
        assert!(read_sweep(&table(-1.0009e-6, |_| 30e-6), "t", -1e-6).is_ok());
    }

    #[test]
    fn supply_must_be_positive() {
        let e = read_sweep(&table(1e-6, |i| if i > 0.5e-6 { 0.0 } else { 30e-6 }), "t", 1e-6).unwrap_err();
        assert!(e.contains("not positive"), "{e}");
    }
}
