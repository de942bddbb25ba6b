//! Equation (5) of "Current-Mode Piecewise-Linear Function Generators" in its single-rail,
//! weak-inversion form, A = N (W_O / W_R) (I_R / I_ref), and the amplifier's current budget from
//! the same branch currents. The only device figures it needs are the two converter resistors,
//! which a single-resistor ngspice run measures at the corner.

use std::path::Path;

use crate::cells::{CurrentAmplifier, Schematic};
use crate::cells::current_amplifier::VC_RANGE;
use crate::pdk;
use crate::spice::{Figures, Ngspice};

/// Full-scale input of the linear range, A.
pub const FULL_SCALE: f64 = 1e-6;
/// Window of the current into IBQ that the amplifier is built for, A.
pub const IQ_WINDOW: (f64, f64) = (1.0e-6, 1.5e-6);
/// Top gain at the weakest point: at least the specification's 8, and under 16 so that a halved
/// output pair falls below 8. We aim for 10.
pub const TOP_GAIN_WINDOW: (f64, f64) = (8.0, 16.0);
pub const TOP_GAIN_AIM: f64 = 10.0;
/// The plan's budgets for one active amplifier at the top of VC and for an idle one, A.
pub const SUPPLY_BUDGET: f64 = 24e-6;
pub const IDLE_BUDGET: f64 = 6e-6;
/// Test current of the resistor run, A.
const TEST_CURRENT: f64 = 1e-6;

/// Bias currents and the VC range, the sizing's inputs.
#[derive(Clone, Debug, PartialEq, serde::Serialize)]
pub struct Inputs {
    /// Current into IBQ, A.
    pub iq: f64,
    /// Current sunk from IBP, A.
    pub ip: f64,
    /// Bottom and top of the VC range, V.
    pub vc_range: (f64, f64),
}

impl Inputs {
    /// The bias the benches give (IBQ 1 uA, IBP 0.5 uA) and the stated VC range.
    pub fn standard() -> Inputs {
        Inputs { iq: 1e-6, ip: 0.5e-6, vc_range: VC_RANGE }
    }

    pub fn check(&self) -> Result<(), String> {
        if !(self.iq >= IQ_WINDOW.0 && self.iq <= IQ_WINDOW.1) {
            return Err(format!(
                "a bias of {:.3} uA into IBQ is outside the window of {} to {} uA",
                self.iq * 1e6,
                IQ_WINDOW.0 * 1e6,
                IQ_WINDOW.1 * 1e6
            ));
        }
        if !(self.ip > 0.0) {
            return Err(format!("the IBP current must be positive, got {:e} A", self.ip));
        }
        let (bottom, top) = self.vc_range;
        if !(0.0 <= bottom && bottom < top && top <= 1.8) {
            return Err(format!("the VC range {bottom} V to {top} V must rise inside 0 to 1.8 V"));
        }
        Ok(())
    }
}

/// What the corner gives the sizing: the converter's two resistors, ohm.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize)]
pub struct Extracted {
    pub converter: f64,
    pub bottom: f64,
}

/// Branch currents of the amplifier at one VC, A.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize)]
pub struct Branches {
    /// One 0.1 uA branch of the IBP mirror.
    pub unit: f64,
    /// The reference diode's current, IBQ and the replica shifter's unit.
    pub reference: f64,
    /// Quiescent current of the grounded resistor.
    pub loop_current: f64,
    /// The replica's current, the converter's and the floor's.
    pub replica: f64,
    /// Each side of the output pair at zero input.
    pub pair: f64,
    pub gain: f64,
    /// From VDD, with the enable high and with it low.
    pub supply: f64,
    pub idle: f64,
}

/// Equation (5): the gain and the branch currents at one VC.
pub fn branches(cell: &CurrentAmplifier, inputs: &Inputs, extracted: &Extracted, vc: f64) -> Branches {
    let unit = inputs.ip / cell.bias_units as f64;
    let reference = inputs.iq + unit;
    let reference_unit = reference / cell.reference_units as f64;
    let loop_current = reference_unit * cell.resistor_units as f64 / cell.replica_stack_units as f64;
    let converter = ((vc - extracted.bottom * unit) / (extracted.converter + extracted.bottom)).max(0.0);
    let replica = converter + unit / cell.floor_units as f64;
    let width_ratio = cell.pair_units as f64 / cell.replica_units as f64;
    let gain = cell.mirror_ratio() * width_ratio * replica / reference;
    let pair = width_ratio * replica * (loop_current + unit) / reference;

    // every branch that a unit of the IBP mirror or of the 0.1 uA sinks feeds, from the netlist
    let devices = cell.devices();
    let count = |gate: &str, skip: &str| -> f64 {
        devices.iter().filter(|d| d.gate == gate && d.name != skip).map(|d| d.size.fingers as f64).sum()
    };
    let idle = inputs.ip
        + unit * count("IBP", "MPB")
        + unit * count("NB", "MNBD")
        + 2.0 * loop_current
        + reference_unit
        + 2.0 * replica;
    // side 1's input and output, side 2's input and its copy into the sink
    let supply = idle + pair * (3.0 + cell.mirror_ratio());
    Branches { unit, reference, loop_current, replica, pair, gain, supply, idle }
}

/// Predicted gain at `points` evenly spaced values of VC from the bottom to the top of the range.
pub fn predict(
    cell: &CurrentAmplifier,
    inputs: &Inputs,
    extracted: &Extracted,
    points: usize,
) -> Result<Vec<(f64, f64)>, String> {
    inputs.check()?;
    if points < 2 {
        return Err("a prediction needs at least two VC points".into());
    }
    let (bottom, top) = inputs.vc_range;
    Ok((0..points)
        .map(|k| {
            let vc = bottom + (top - bottom) * k as f64 / (points - 1) as f64;
            (vc, branches(cell, inputs, extracted, vc).gain)
        })
        .collect())
}

/// The figures and verdicts of the sizing at one corner.
#[derive(Clone, Debug, PartialEq, serde::Serialize)]
pub struct Report {
    pub corner: String,
    pub temp: f64,
    pub converter_ohm: f64,
    pub top_gain: f64,
    pub bottom_gain: f64,
    pub pair: f64,
    pub supply: f64,
    pub idle: f64,
    /// One line for every check that failed.
    pub failures: Vec<String>,
}

/// Checks one corner: the supply at the top of VC and the idle supply against their budgets.
pub fn check(
    cell: &CurrentAmplifier,
    inputs: &Inputs,
    extracted: &Extracted,
    corner: &str,
    temp: f64,
) -> Result<Report, String> {
    inputs.check()?;
    let top = branches(cell, inputs, extracted, inputs.vc_range.1);
    let bottom = branches(cell, inputs, extracted, inputs.vc_range.0);
    let mut failures = Vec::new();
    if top.supply > SUPPLY_BUDGET {
        failures.push(format!(
            "the amplifier draws {:.1} uA at the top of VC, over its budget of {:.0} uA",
            top.supply * 1e6,
            SUPPLY_BUDGET * 1e6
        ));
    }
    if top.idle > IDLE_BUDGET {
        failures.push(format!(
            "the idle amplifier draws {:.1} uA, over its budget of {:.0} uA",
            top.idle * 1e6,
            IDLE_BUDGET * 1e6
        ));
    }
    Ok(Report {
        corner: corner.to_string(),
        temp,
        converter_ohm: extracted.converter,
        top_gain: top.gain,
        bottom_gain: bottom.gain,
        pair: top.pair,
        supply: top.supply,
        idle: top.idle,
        failures,
    })
}

/// Checks the top gain at the weakest of several corners against its window.
pub fn check_top_gain(reports: &[Report]) -> Result<f64, String> {
    let weakest = reports
        .iter()
        .map(|r| r.top_gain)
        .fold(None, |acc: Option<f64>, g| Some(acc.map_or(g, |a| a.min(g))))
        .ok_or("no corner was sized")?;
    if weakest < TOP_GAIN_WINDOW.0 || weakest >= TOP_GAIN_WINDOW.1 {
        return Err(format!(
            "the top gain at the weakest point is {weakest:.2}, outside {} to {}",
            TOP_GAIN_WINDOW.0, TOP_GAIN_WINDOW.1
        ));
    }
    Ok(weakest)
}

/// The resistor deck: each of the converter's resistors alone, fed the test current.
pub fn extraction_deck(header: &str, temp: f64, cell: &CurrentAmplifier) -> String {
    let mut deck = format!("* converter resistors\n{header}.temp {temp}\n");
    for (name, resistor) in [("converter", &cell.converter_resistor), ("bottom", &cell.bottom_resistor)] {
        deck.push_str(&format!(
            "x{name} {name} 0 0 {} l={}\ni{name} 0 {name} {TEST_CURRENT:e}\n",
            resistor.model(),
            crate::devices::um(resistor.length)
        ));
    }
    deck.push_str(".control\nset num_threads=1\nop\nlet converter_v = v(converter)\nlet bottom_v = v(bottom)\nprint converter_v bottom_v\nquit\n.endc\n.end\n");
    deck
}

/// Reads the resistor run's figures.
pub fn read_extraction(figures: &Figures) -> Result<Extracted, String> {
    let resistance = |name: &str| -> Result<f64, String> {
        let volts = figures.get(&format!("{name}_v"))?;
        if !(volts > 0.0) {
            return Err(format!("the {name} resistor reads {volts} V at {TEST_CURRENT:e} A"));
        }
        Ok(volts / TEST_CURRENT)
    };
    Ok(Extracted { converter: resistance("converter")?, bottom: resistance("bottom")? })
}

/// Runs the resistor deck at one corner in a run folder of its own.
pub fn extract(folder: &Path, pdk_root: &Path, corner: &str, temp: f64, cell: &CurrentAmplifier) -> Result<Extracted, String> {
    let header = pdk::corner_header(pdk_root, "sky130A", corner, false)?;
    let run = Ngspice::new(folder)?;
    let output = run.run("extract", &extraction_deck(&header, temp, cell)).map_err(|e| e.to_string())?;
    read_extraction(&output.figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn resistors() -> Extracted {
        Extracted { converter: 1406e3, bottom: 298e3 }
    }

    #[test]
    fn gain_is_a_straight_line_in_vc_past_the_bottom_resistor() {
        let cell = CurrentAmplifier::new();
        let inputs = Inputs::standard();
        let at = |vc: f64| branches(&cell, &inputs, &resistors(), vc).gain;
        let slope = (at(0.5) - at(0.3)) / 0.2;
        assert!((at(0.4) - (at(0.3) + slope * 0.1)).abs() < 1e-12 * at(0.4));
        // under R_b I_b the converter is off and only the floor is left
        assert_eq!(at(0.0), at(0.01));
        assert!(at(0.0) > 0.0 && at(0.0) < 0.2);
    }

    #[test]
    fn a_halved_pair_halves_the_gain() {
        let cell = CurrentAmplifier::new();
        let mut halved = cell.clone();
        halved.pair_units /= 2;
        let inputs = Inputs::standard();
        let full = branches(&cell, &inputs, &resistors(), 0.5).gain;
        let half = branches(&halved, &inputs, &resistors(), 0.5).gain;
        assert!((half / full - 0.5).abs() < 1e-12);
    }

    #[test]
    fn idle_is_the_supply_less_the_output_stage() {
        let cell = CurrentAmplifier::new();
        let b = branches(&cell, &Inputs::standard(), &resistors(), 0.5);
        assert!((b.supply - b.idle - b.pair * (3.0 + cell.mirror_ratio())).abs() < 1e-15);
        assert!(b.idle > 0.0 && b.supply > b.idle);
    }

    #[test]
    fn budgets_past_their_limits_fail() {
        let cell = CurrentAmplifier::new();
        let inputs = Inputs::standard();
        // a converter resistor small enough to push the supply past 24 uA
        let low = Extracted { converter: 120e3, bottom: 149e3 };
        let report = check(&cell, &inputs, &low, "tt", 27.0).unwrap();
        assert!(report.failures.iter().any(|f| f.contains("budget of 24")), "{report:?}");
        let report = check(&cell, &inputs, &resistors(), "tt", 27.0).unwrap();
        assert!(report.failures.is_empty(), "{report:?}");
    }

    #[test]
    fn inputs_outside_the_window_fail() {
        let mut inputs = Inputs::standard();
        inputs.iq = 0.9e-6;
        assert!(inputs.check().unwrap_err().contains("window"));
        let mut inputs = Inputs::standard();
        inputs.iq = 1.6e-6;
        assert!(inputs.check().is_err());
        let mut inputs = Inputs::standard();
        inputs.vc_range = (0.5, 0.0);
        assert!(inputs.check().is_err());
        let mut inputs = Inputs::standard();
        inputs.ip = 0.0;
        assert!(inputs.check().is_err());
        assert!(Inputs::standard().check().is_ok());
    }

    #[test]
    fn weakest_top_gain_is_picked_in_either_order() {
        let report = |g: f64| Report {
            corner: "tt".into(),
            temp: 27.0,
            converter_ohm: 7e5,
            top_gain: g,
            bottom_gain: 0.1,
            pair: 1e-6,
            supply: 1.5e-5,
            idle: 4e-6,
            failures: vec![],
        };
        assert_eq!(check_top_gain(&[report(9.0), report(12.0)]).unwrap(), 9.0);
        assert_eq!(check_top_gain(&[report(12.0), report(9.0)]).unwrap(), 9.0);
        assert!(check_top_gain(&[report(12.0), report(7.99)]).is_err());
        assert!(check_top_gain(&[report(16.0), report(17.0)]).is_err());
        assert!(check_top_gain(&[]).is_err());
    }

    #[test]
    fn a_missing_or_negative_resistor_reading_fails() {
        let figures = Figures::parse("converter_v = 0.703\n").unwrap();
        assert!(read_extraction(&figures).is_err());
        let figures = Figures::parse("converter_v = 0.703\nbottom_v = -0.1\n").unwrap();
        assert!(read_extraction(&figures).is_err());
        let figures = Figures::parse("converter_v = 0.703\nbottom_v = 0.149\n").unwrap();
        let r = read_extraction(&figures).unwrap();
        assert!((r.converter - 703e3).abs() < 1e-6 && (r.bottom - 149e3).abs() < 1e-6);
    }
}
