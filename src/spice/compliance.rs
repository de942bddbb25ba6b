//! Output compliance of the current amplifier from its OUT sweeps (`comp_*.txt`).

use std::path::Path;

use super::table::{Table, spread};

/// The held inputs, in amperes, in rising order.
pub const INPUTS: [f64; 3] = [-1e-6, 0.0, 1e-6];
pub const FULL_SCALE: f64 = 1e-6;
/// How far a held input may sit from its level, as a share of full scale.
pub const INPUT_TOLERANCE: f64 = 1e-3;
/// The most a held input may wander within its table, in amperes. The bench writes the same
/// value on every row, so this only allows for the printed digits.
pub const HELD_SPREAD: f64 = 1e-12;
pub const OUT_FIRST: f64 = 0.5;
pub const OUT_LAST: f64 = 1.3;
/// Where the span between the outputs at -1 and +1 uA is taken.
pub const OUT_MIDDLE: f64 = 0.9;
pub const END_TOLERANCE: f64 = 1e-3;
pub const MIN_POINTS: usize = 11;

/// One OUT sweep at a held input. Currents in amperes, voltages in volts.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub source: String,
    pub input: f64,
    pub vout: Vec<f64>,
    pub iout: Vec<f64>,
    /// Largest minus smallest output over the sweep.
    pub change: f64,
}

impl Sweep {
    /// Output at the point nearest 0.9 V, the first of two equally near.
    pub fn at_middle(&self) -> f64 {
        let mut best = 0;
        for (k, v) in self.vout.iter().enumerate() {
            if (v - OUT_MIDDLE).abs() < (self.vout[best] - OUT_MIDDLE).abs() {
                best = k;
            }
        }
        self.iout[best]
    }
}

/// Reads one sweep of OUT from 0.5 V to 1.3 V. Every error names `source`.
pub fn read_sweep(table: &Table, source: &str) -> Result<Sweep, String> {
    let read = || -> Result<Sweep, String> {
        let vout = table.column("vout")?;
        let iout = table.column("iout")?;
        let iin = table.column("iin")?;
        if vout.len() < MIN_POINTS {
            return Err(format!("{} points, fewer than {MIN_POINTS}", vout.len()));
        }
        if let Some(pair) = vout.windows(2).find(|p| !(p[1] > p[0])) {
            return Err(format!("vout does not rise from {} V to {} V", pair[0], pair[1]));
        }
        let (first, last) = (vout[0], vout[vout.len() - 1]);
        if (first - OUT_FIRST).abs() > END_TOLERANCE || (last - OUT_LAST).abs() > END_TOLERANCE {
            return Err(format!("OUT runs from {first} V to {last} V, not from {OUT_FIRST} V to {OUT_LAST} V"));
        }
        let (lowest, highest) = spread(&iin);
        if highest - lowest > HELD_SPREAD {
            return Err(format!("the input moves from {lowest:e} A to {highest:e} A, so it is not held"));
        }
        let (least, most) = spread(&iout);
        Ok(Sweep { source: source.to_string(), input: (lowest + highest) / 2.0, vout, iout, change: most - least })
    };
    read().map_err(|e| format!("{source}: {e}"))
}

/// Figures of one bench run: the compliance in percent, the input of the worst table and the
/// span in amperes, and the change of each table from -1 to +1 uA.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub compliance_pct: f64,
    pub worst_input: f64,
    pub span: f64,
    pub changes: [f64; 3],
}

/// The largest change of the output over OUT, as a share of the span between the outputs at -1
/// and +1 uA with OUT at 0.9 V.
pub fn reading(sweeps: &[Sweep]) -> Result<Reading, String> {
    let names = |list: &[&Sweep]| list.iter().map(|s| s.source.as_str()).collect::<Vec<_>>().join(", ");
    let mut sorted: Vec<&Sweep> = sweeps.iter().collect();
    if sorted.len() != INPUTS.len() {
        return Err(format!(
            "{} tables where the bench writes one for each of -1, 0 and +1 uA: {}",
            sorted.len(),
            names(&sorted)
        ));
    }
    sorted.sort_by(|a, b| a.input.total_cmp(&b.input));

    // one table per input level
    let slack = INPUT_TOLERANCE * FULL_SCALE;
    for pair in sorted.windows(2) {
        if pair[1].input - pair[0].input <= slack {
            return Err(format!(
                "{} and {} hold the same input of {} uA",
                pair[0].source,
                pair[1].source,
                pair[0].input * 1e6
            ));
        }
    }
    for (s, level) in sorted.iter().zip(INPUTS) {
        if (s.input - level).abs() > slack {
            return Err(format!("{}: an input of {} uA, not -1, 0 or +1 uA", s.source, s.input * 1e6));
        }
    }

    let (minus, plus) = (sorted[0], sorted[2]);
    let span = (plus.at_middle() - minus.at_middle()).abs();
    if !(span > 0.0) {
        return Err(format!(
            "{} and {}: the outputs at -1 and +1 uA are the same at {OUT_MIDDLE} V, so there is no span",
            minus.source, plus.source
        ));
    }
    let worst = sorted.iter().copied().reduce(|a, b| if b.change > a.change { b } else { a }).unwrap_or(minus);
    Ok(Reading {
        compliance_pct: 100.0 * worst.change / span,
        worst_input: worst.input,
        span,
        changes: [sorted[0].change, sorted[1].change, sorted[2].change],
    })
}

/// The figures of every `comp_*.txt` of a run folder.
pub fn measure(folder: &Path) -> Result<Reading, String> {
    reading(&super::table::load_sweeps(folder, "comp_", read_sweep)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(vout: &[f64], iout: &[f64], input: f64) -> Table {
        let rows = vout.iter().zip(iout).map(|(&v, &i)| vec![v, v, i, input]).collect();
        Table { names: ["v-sweep", "vout", "iout", "iin"].map(String::from).to_vec(), rows }
    }

    fn grid(count: usize) -> Vec<f64> {
        (0..count).map(|k| OUT_FIRST + (OUT_LAST - OUT_FIRST) * k as f64 / (count - 1) as f64).collect()
    }

    fn sweep(input: f64, gain: f64, change: f64) -> Sweep {
        let vout = grid(41);
        let iout: Vec<f64> =
            vout.iter().map(|v| gain * input + change * (v - OUT_MIDDLE) / (OUT_LAST - OUT_FIRST)).collect();
        read_sweep(&table(&vout, &iout, input), &format!("comp_{input}.txt")).unwrap()
    }

    #[test]
    fn middle_point_is_the_nearest() {
        let s = Sweep {
            source: "t".into(),
            input: 0.0,
            vout: vec![0.5, 0.88, 0.905, 0.93, 1.3],
            iout: vec![1.0, 2.0, 3.0, 4.0, 5.0],
            change: 4.0,
        };
        assert_eq!(s.at_middle(), 3.0);
    }

    #[test]
    fn change_over_span_by_hand() {
        // span 2 * 8 uA at 0.9 V, worst change 0.16 uA on the zero input
        let r = reading(&[sweep(-1e-6, 8.0, 0.05e-6), sweep(0.0, 8.0, 0.16e-6), sweep(1e-6, 8.0, 0.1e-6)]).unwrap();
        assert!((r.span - 16e-6).abs() < 1e-18, "{}", r.span);
        assert!((r.compliance_pct - 1.0).abs() < 1e-9, "{}", r.compliance_pct);
        assert_eq!(r.worst_input, 0.0);
    }

    #[test]
    fn falling_output_counts_by_its_size() {
        let r = reading(&[sweep(-1e-6, 8.0, -0.32e-6), sweep(0.0, 8.0, 0.16e-6), sweep(1e-6, 8.0, 0.1e-6)]).unwrap();
        assert!((r.compliance_pct - 2.0).abs() < 1e-9, "{}", r.compliance_pct);
        assert_eq!(r.worst_input, -1e-6);
    }

    #[test]
    fn inputs_at_their_limits() {
        let slack = INPUT_TOLERANCE * FULL_SCALE;
        assert!(
            reading(&[sweep(-1e-6 + 0.9 * slack, 8.0, 1e-8), sweep(0.0, 8.0, 1e-8), sweep(1e-6, 8.0, 1e-8)]).is_ok()
        );
        let e = reading(&[sweep(-1e-6 + 1.1 * slack, 8.0, 1e-8), sweep(0.0, 8.0, 1e-8), sweep(1e-6, 8.0, 1e-8)])
            .unwrap_err();
        assert!(e.contains("not -1, 0 or +1 uA"), "{e}");
    }

    #[test]
    fn held_input_may_wander_a_picoampere() {
        let vout = grid(21);
        let iout = vec![1e-6; 21];
        let mut t = table(&vout, &iout, 1e-6);
        t.rows[4][3] = 1e-6 + 0.9e-12;
        assert!(read_sweep(&t, "t").is_ok());
        t.rows[4][3] = 1e-6 + 1.1e-12;
        assert!(read_sweep(&t, "t").unwrap_err().contains("not held"));
    }

    #[test]
    fn ends_at_their_limits() {
        for (shift, ok) in [(0.9e-3, true), (1.1e-3, false), (-0.9e-3, true), (-1.1e-3, false)] {
            let mut vout = grid(21);
            vout[0] += shift;
            assert_eq!(read_sweep(&table(&vout, &vec![0.0; 21], 0.0), "t").is_ok(), ok, "first end {shift}");
            let mut vout = grid(21);
            vout[20] += shift;
            assert_eq!(read_sweep(&table(&vout, &vec![0.0; 21], 0.0), "t").is_ok(), ok, "last end {shift}");
        }
    }
}
