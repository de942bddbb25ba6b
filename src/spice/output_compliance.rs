//! Output compliance of the LBF from its sweeps of IOUTP and IOUTN.

use std::path::Path;

use super::table::Table;

/// The two sweeps of the bench: the pin swept and its table.
pub const PINS: [(&str, &str); 2] = [("ioutp", "compliance_ioutp.txt"), ("ioutn", "compliance_ioutn.txt")];
pub const PIN_FIRST: f64 = 0.5;
/// How far the first point may sit from 0.5 V, the last from VDD and the middle one from VDD/2.
pub const TOLERANCE: f64 = 1e-3;
pub const MIN_POINTS: usize = 11;
/// An output under this at VDD/2 is taken as dead, in amperes.
pub const LEAST_OUTPUT: f64 = 0.1e-6;

/// One sweep of an output pin. Currents in amperes, voltages in volts.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub pin: String,
    /// Output at the point nearest VDD/2.
    pub middle: f64,
    /// Largest change of the output from `middle`, as a share of it in percent.
    pub compliance_pct: f64,
    /// Pin voltage where that change was found.
    pub worst_vpin: f64,
    /// Largest current at the other pin, either sign.
    pub other: f64,
}

/// Reads the sweep of `pin` from 0.5 V to VDD. Every error names `source`.
pub fn read_sweep(table: &Table, pin: &str, source: &str) -> Result<Sweep, String> {
    let read = || -> Result<Sweep, String> {
        let vpin = table.column("vpin")?;
        let iout = table.column("iout")?;
        let other = table.column("other")?;
        let vdd = table.column("vdd")?;
        if vpin.len() < MIN_POINTS {
            return Err(format!("{} points, fewer than {MIN_POINTS}", vpin.len()));
        }
        if let Some(pair) = vpin.windows(2).find(|p| !(p[1] > p[0])) {
            return Err(format!("vpin does not rise from {} V to {} V", pair[0], pair[1]));
        }
        let last = vpin.len() - 1;
        let supply = vdd[last];
        if (vpin[0] - PIN_FIRST).abs() > TOLERANCE || (vpin[last] - supply).abs() > TOLERANCE {
            return Err(format!(
                "the pin runs from {} V to {} V, not from {PIN_FIRST} V to its vdd of {supply} V",
                vpin[0], vpin[last]
            ));
        }

        // middle point, the first of two equally near
        let target = supply / 2.0;
        let mut nearest = 0;
        for (k, v) in vpin.iter().enumerate() {
            if (v - target).abs() < (vpin[nearest] - target).abs() {
                nearest = k;
            }
        }
        if (vpin[nearest] - target).abs() > TOLERANCE {
            return Err(format!("no point within 1 mV of {target} V, the nearest is at {} V", vpin[nearest]));
        }
        let middle = iout[nearest];
        if !(middle >= LEAST_OUTPUT) {
            return Err(format!(
                "an output of {middle:e} A at {} V, under 0.1 uA, so the output is dead",
                vpin[nearest]
            ));
        }

        let mut worst = nearest;
        for k in 0..iout.len() {
            if (iout[k] - middle).abs() > (iout[worst] - middle).abs() {
                worst = k;
            }
        }
        Ok(Sweep {
            pin: pin.to_string(),
            middle,
            compliance_pct: 100.0 * (iout[worst] - middle).abs() / middle,
            worst_vpin: vpin[worst],
            other: other.iter().fold(0.0, |a: f64, b| a.max(b.abs())),
        })
    };
    read().map_err(|e| format!("{source}: {e}"))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub ioutp: Sweep,
    pub ioutn: Sweep,
}

impl Reading {
    /// The pin of the larger compliance figure, IOUTP on a tie.
    pub fn worst(&self) -> &Sweep {
        if self.ioutn.compliance_pct > self.ioutp.compliance_pct { &self.ioutn } else { &self.ioutp }
    }

    /// Every figure as printed: name and value in its unit.
    pub fn figures(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("output_compliance_pct", self.worst().compliance_pct),
            ("ioutp_compliance_pct", self.ioutp.compliance_pct),
            ("ioutn_compliance_pct", self.ioutn.compliance_pct),
            ("ioutp_mid_ua", self.ioutp.middle * 1e6),
            ("ioutn_mid_ua", self.ioutn.middle * 1e6),
            ("other_na", self.ioutp.other.max(self.ioutn.other) * 1e9),
        ]
    }
}

/// Reads `compliance_ioutp.txt` and `compliance_ioutn.txt` of a run folder.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    let read = |(pin, name): (&str, &str)| -> Result<Sweep, String> {
        let path = folder.join(name);
        read_sweep(&Table::load(&path)?, pin, &path.display().to_string())
    };
    Ok(Reading { ioutp: read(PINS[0])?, ioutn: read(PINS[1])? })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(vpin: &[f64], iout: impl Fn(f64) -> f64) -> Table {
        let rows = vpin.iter().map(|&v| vec![v, v, iout(v), 1e-12, 1.8]).collect();
        Table { names: ["v-sweep", "vpin", "iout", "other", "vdd"].map(String::from).to_vec(), rows }
    }

    fn grid() -> Vec<f64> {
        (0..=26).map(|k| 0.5 + 0.05 * k as f64).collect()
    }

    #[test]
    fn change_from_the_middle_by_hand() {
        // 2 uA at 0.9 V, 2.03 uA at 1.8 V: 1.5 %
        let s = read_sweep(&table(&grid(), |v| 2e-6 + (v - 0.9) * 0.0333333333333e-6), "ioutp", "t").unwrap();
        assert!((s.middle - 2e-6).abs() < 1e-15, "{}", s.middle);
        assert!((s.compliance_pct - 1.5).abs() < 1e-6, "{}", s.compliance_pct);
        assert!((s.worst_vpin - 1.8).abs() < 1e-9);
        assert_eq!(s.other, 1e-12);
    }

    #[test]
    fn dead_output_fails() {
        let e = read_sweep(&table(&grid(), |_| 0.09e-6), "ioutp", "t").unwrap_err();
        assert!(e.contains("dead"), "{e}");
        assert!(read_sweep(&table(&grid(), |_| 0.11e-6), "ioutp", "t").is_ok());
    }

    #[test]
    fn middle_must_be_on_the_grid() {
        let vpin: Vec<f64> = grid().iter().map(|v| if (v - 0.9).abs() < 1e-9 { 0.9015 } else { *v }).collect();
        let e = read_sweep(&table(&vpin, |_| 2e-6), "ioutp", "t").unwrap_err();
        assert!(e.contains("within 1 mV"), "{e}");
    }
}
