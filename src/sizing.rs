//! Square-law model of the current amplifier: parameters extracted from single-device runs,
//! equations (5) and (6) of "Current-Mode Piecewise-Linear Function Generators" in their
//! single-rail forms, the choice of the sizes they set, and the checks on the result.
//!
//! Every device is characterised at the current it carries in the cell, so the square law is
//! a local fit: beta and VT reproduce the device's current and transconductance there even where
//! it runs in weak inversion.

use std::path::Path;

use crate::cells::CurrentAmplifier;
use crate::devices::{Mos, um};
use crate::pdk;
use crate::spice::{Figures, Ngspice};

/// Supply of every corner, V.
pub const VDD: f64 = 1.8;
/// Full-scale input of the linear range, A.
pub const FULL_SCALE: f64 = 1e-6;
/// Window of the resistor's quiescent current, A.
pub const IQ_WINDOW: (f64, f64) = (1.0e-6, 1.5e-6);
/// Least voltage left across the lower-rail pass device, V.
pub const HEADROOM: f64 = 0.2;
/// Window of the top gain at the weakest point: at least the specification's 8, and under 16 so
/// that a halved output pair falls below 8.
pub const TOP_GAIN_WINDOW: (f64, f64) = (8.0, 16.0);
/// Slope factor assumed where the output pair runs in weak inversion.
pub const SLOPE_FACTOR: f64 = 1.3;
/// Swing of the output pair in thermal voltages times the slope factor that keeps a pair in weak
/// inversion within 2 % of a line: sinh(x) deviates from its least-squares line by x^2/30 of the
/// span, so x = 0.77.
pub const WEAK_INVERSION_SWING: f64 = 0.77;

/// Square-law parameters of one device at one current: I = beta/2 (VGS - VT)^2, magnitudes.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize)]
pub struct SquareLaw {
    /// A/V^2
    pub beta: f64,
    /// V
    pub vt: f64,
}

impl SquareLaw {
    /// Fit through two points (current, gate-source voltage) near the operating current.
    pub fn fit(low: (f64, f64), high: (f64, f64)) -> Result<SquareLaw, String> {
        let ((i1, v1), (i2, v2)) = (low, high);
        if !(i1 > 0.0 && i2 > i1 && v2 > v1) {
            return Err(format!(
                "a square-law fit needs two rising points, got {i1:e} A at {v1} V and {i2:e} A at {v2} V"
            ));
        }
        let slope = (i2.sqrt() - i1.sqrt()) / (v2 - v1);
        let beta = 2.0 * slope * slope;
        let vt = v1 - (2.0 * i1 / beta).sqrt();
        Ok(SquareLaw { beta, vt })
    }

    /// Overdrive at a current.
    pub fn overdrive(&self, current: f64) -> f64 {
        (2.0 * current / self.beta).sqrt()
    }

    pub fn vgs(&self, current: f64) -> f64 {
        self.vt + self.overdrive(current)
    }
}

/// The grounded resistor by equation (6) in its single-rail form: two diodes of beta and VT
/// across a rail of `rail` volts.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize)]
pub struct Resistor {
    /// Ohm
    pub resistance: f64,
    /// Quiescent current of each diode, A.
    pub quiescent: f64,
    /// Largest input that keeps both diodes on, A: four times the quiescent current.
    pub linear_limit: f64,
}

pub fn resistor(device: SquareLaw, rail: f64) -> Result<Resistor, String> {
    let drive = rail - 2.0 * device.vt;
    if drive <= 0.0 {
        return Err(format!(
            "a rail of {rail:.3} V does not turn on two diodes of VT {:.3} V",
            device.vt
        ));
    }
    let quiescent = device.beta / 2.0 * (rail / 2.0 - device.vt).powi(2);
    Ok(Resistor {
        resistance: 1.0 / (device.beta * drive),
        quiescent,
        linear_limit: 4.0 * quiescent,
    })
}

/// Rail that gives the resistor a quiescent current, the inverse of equation (6).
pub fn rail_for(device: SquareLaw, quiescent: f64) -> f64 {
    2.0 * device.vgs(quiescent)
}

/// Equation (5) in its single-rail form. The resistor turns the input into a node swing, each
/// root device takes sqrt(beta_res / beta_root) of it, and the output pair at overdrive
/// `overdrive` turns the swing on its two gates into a current:
/// A = 2 (beta_out / beta_res) sqrt(beta_res / beta_root) overdrive / (rail - 2 VTp).
pub fn gain(output: SquareLaw, resistor_device: SquareLaw, root: SquareLaw, overdrive: f64, rail: f64) -> f64 {
    2.0 * (output.beta / resistor_device.beta) * (resistor_device.beta / root.beta).sqrt() * overdrive
        / (rail - 2.0 * resistor_device.vt)
}

/// Share of a differential pair's tail that reaches the side whose gate is `delta` volts above
/// the other's, square law, clipped at both ends.
pub fn steered(tail: f64, pair: SquareLaw, delta: f64) -> f64 {
    let reach = (2.0 * tail / pair.beta).sqrt();
    if delta >= reach {
        return tail;
    }
    if delta <= -reach {
        return 0.0;
    }
    tail / 2.0 + pair.beta / 4.0 * delta * (4.0 * tail / pair.beta - delta * delta).sqrt()
}

/// Bias currents and the VC range, the sizing's inputs.
#[derive(Clone, Debug, PartialEq, serde::Serialize)]
pub struct Inputs {
    /// Current into IBQ, which sets Iq, A.
    pub bias: f64,
    /// Tail current that VC steers, A.
    pub tail: f64,
    /// Bottom and top of the VC range, V.
    pub vc_range: (f64, f64),
    /// Output pair budget at the top of VC, both devices, A.
    pub output_pair_budget: f64,
}

impl Inputs {
    /// The bias and range that the cell is built for. The output pair budget is the plan's.
    pub fn standard() -> Inputs {
        Inputs {
            bias: 1e-6,
            tail: 1e-6,
            vc_range: (0.2, 1.2),
            output_pair_budget: 15e-6,
        }
    }

    pub fn check(&self) -> Result<(), String> {
        if !(self.bias >= IQ_WINDOW.0 && self.bias <= IQ_WINDOW.1) {
            return Err(format!(
                "a bias of {:.3} uA gives Iq outside the window of {} to {} uA",
                self.bias * 1e6,
                IQ_WINDOW.0 * 1e6,
                IQ_WINDOW.1 * 1e6
            ));
        }
        if !(self.tail > 0.0) {
            return Err(format!("the steered tail must be positive, got {:e} A", self.tail));
        }
        let (bottom, top) = self.vc_range;
        if !(0.0 <= bottom && bottom < top && top <= VDD) {
            return Err(format!("the VC range {bottom} V to {top} V must rise inside 0 to {VDD} V"));
        }
        if !(self.output_pair_budget > 0.0) {
            return Err("the output pair budget must be positive".into());
        }
        Ok(())
    }
}

/// Parameters of the cell's devices at one corner, each at its own current.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize)]
pub struct Extracted {
    /// Resistor diode at Iq, its own well on its source.
    pub resistor: SquareLaw,
    /// Pass and root devices at Iq.
    pub root: SquareLaw,
    /// Output device at its quiescent current at the top of VC.
    pub output: SquareLaw,
    /// Steering device at half the tail.
    pub steering: SquareLaw,
}

/// Currents at which each device is characterised.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize)]
pub struct Currents {
    pub quiescent: f64,
    pub output: f64,
    pub steering: f64,
}

/// Control current of the replica at a VC, A.
pub fn control_current(cell: &CurrentAmplifier, inputs: &Inputs, extracted: &Extracted, vc: f64) -> f64 {
    let mirror = ratio(&cell.control_mirror_out, &cell.control_mirror_in);
    let floor = inputs.bias * ratio(&cell.floor, &cell.pass);
    let midpoint = extracted.root.vgs(inputs.bias);
    let tail = inputs.tail * ratio(&cell.steering_tail, &cell.pass);
    mirror * (steered(tail, extracted.steering, vc - midpoint) + floor)
}

/// W/L of one device over another's.
pub fn ratio(numerator: &Mos, denominator: &Mos) -> f64 {
    let aspect = |m: &Mos| m.total_width() as f64 / m.length as f64;
    aspect(numerator) / aspect(denominator)
}

/// Quiescent current of one output device at a VC, A.
pub fn output_current(cell: &CurrentAmplifier, inputs: &Inputs, extracted: &Extracted, vc: f64) -> f64 {
    ratio(&cell.output, &cell.replica) * control_current(cell, inputs, extracted, vc)
}

/// Predicted gain over the VC range, at `points` evenly spaced values from bottom to top.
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
    let rail = rail_for(extracted.resistor, inputs.bias);
    let (bottom, top) = inputs.vc_range;
    Ok((0..points)
        .map(|k| {
            let vc = bottom + (top - bottom) * k as f64 / (points - 1) as f64;
            let overdrive = extracted.output.overdrive(output_current(cell, inputs, extracted, vc));
            (vc, gain(extracted.output, extracted.resistor, extracted.root, overdrive, rail))
        })
        .collect())
}

/// The figures and verdicts of the sizing at one corner.
#[derive(Clone, Debug, PartialEq, serde::Serialize)]
pub struct Report {
    pub corner: String,
    pub temp: f64,
    pub quiescent: f64,
    pub rail: f64,
    pub headroom: f64,
    pub resistance: f64,
    /// Swing on each output pair gate at full-scale input, V.
    pub swing: f64,
    pub top_gain: f64,
    pub bottom_gain: f64,
    pub output_pair_current: f64,
    /// One line for every check that failed.
    pub failures: Vec<String>,
}

/// Checks one corner: the headroom of the pass device, the output pair's swing against its
/// linear range at every VC point, and the output pair's current against its budget. Iq is the
/// bias input through a 1:1 mirror, so its window is checked on the inputs.
pub fn check(
    cell: &CurrentAmplifier,
    inputs: &Inputs,
    extracted: &Extracted,
    corner: &str,
    temp: f64,
) -> Result<Report, String> {
    inputs.check()?;
    let rail = rail_for(extracted.resistor, inputs.bias);
    let resistor = resistor(extracted.resistor, rail)?;
    let swing = (extracted.resistor.beta / extracted.root.beta).sqrt() * resistor.resistance * FULL_SCALE;
    let thermal = 8.617e-5 * (temp + 273.15);
    let mut failures = Vec::new();

    let headroom = VDD - rail;
    if headroom < HEADROOM {
        failures.push(format!(
            "the pass device keeps {headroom:.3} V, under {HEADROOM} V: the resistor diodes need {:.3} V each",
            rail / 2.0
        ));
    }
    let gains = predict(cell, inputs, extracted, 5)?;
    for &(vc, _) in &gains {
        let overdrive = extracted.output.overdrive(output_current(cell, inputs, extracted, vc));
        let range = overdrive.max(WEAK_INVERSION_SWING * SLOPE_FACTOR * thermal);
        if swing > range {
            failures.push(format!(
                "at VC = {vc:.2} V the output pair swings {:.1} mV on each gate, past its linear range of {:.1} mV",
                swing * 1e3,
                range * 1e3
            ));
        }
    }
    let pair = 2.0 * output_current(cell, inputs, extracted, inputs.vc_range.1);
    if pair > inputs.output_pair_budget {
        failures.push(format!(
            "the output pair draws {:.1} uA at the top of VC, over its budget of {:.1} uA",
            pair * 1e6,
            inputs.output_pair_budget * 1e6
        ));
    }
    Ok(Report {
        corner: corner.to_string(),
        temp,
        quiescent: resistor.quiescent,
        rail,
        headroom,
        resistance: resistor.resistance,
        swing,
        top_gain: gains.last().unwrap().1,
        bottom_gain: gains[0].1,
        output_pair_current: pair,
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

/// Width of the replica that sets a top gain, by the square law at the extracted parameters.
/// The output pair's width is held; a wider replica lowers the gain.
pub fn choose_replica(
    cell: &CurrentAmplifier,
    inputs: &Inputs,
    extracted: &Extracted,
    target: f64,
) -> Result<Mos, String> {
    inputs.check()?;
    // equation (5) is linear in the overdrive
    let rail = rail_for(extracted.resistor, inputs.bias);
    let needed_overdrive = target / gain(extracted.output, extracted.resistor, extracted.root, 1.0, rail);
    let needed_current = extracted.output.beta / 2.0 * needed_overdrive * needed_overdrive;
    if 2.0 * needed_current > inputs.output_pair_budget {
        return Err(format!(
            "a top gain of {target} needs {:.1} uA in the output pair, over its budget of {:.1} uA",
            2.0 * needed_current * 1e6,
            inputs.output_pair_budget * 1e6
        ));
    }
    let control = control_current(cell, inputs, extracted, inputs.vc_range.1);
    let width = cell.output.total_width() as f64 * control / needed_current;
    let width = (width / pdk::GRID as f64).round() as i64 * pdk::GRID;
    let replica = Mos::new(width, cell.replica.length, 1);
    replica.check()?;
    Ok(replica)
}

/// The single-device deck: each device diode-connected at its operating current and at 10 %
/// more, its source and body on the rail.
pub fn extraction_deck(models: &Path, corner: &str, temp: f64, cell: &CurrentAmplifier, currents: &Currents) -> String {
    let mut deck = format!(
        "* square-law extraction\n.lib \"{}\" {corner}\n.temp {temp}\nvdd vdd 0 {VDD}\n",
        models.display()
    );
    let devices = [
        ("resistor", pdk::PFET, cell.resistor, currents.quiescent),
        ("root", pdk::NFET, cell.pass, currents.quiescent),
        ("output", pdk::NFET, cell.output, currents.output),
        ("steering", pdk::NFET, cell.steering, currents.steering),
    ];
    let mut prints = Vec::new();
    for (name, model, size, current) in devices {
        for (step, scale) in [("low", 1.0), ("high", 1.1)] {
            let node = format!("{name}_{step}");
            let instance = if model == pdk::PFET {
                format!("x{node} {node} {node} vdd vdd {model} W={} L={}\ni{node} {node} 0 {:e}\n", um(size.total_width()), um(size.length), current * scale)
            } else {
                format!("x{node} {node} {node} 0 0 {model} W={} L={}\ni{node} vdd {node} {:e}\n", um(size.total_width()), um(size.length), current * scale)
            };
            deck.push_str(&instance);
            let magnitude = if model == pdk::PFET { format!("{VDD} - v({node})") } else { format!("v({node})") };
            prints.push(format!("let {node}_v = {magnitude}\nprint {node}_v\n"));
        }
    }
    deck.push_str(".control\nset num_threads=1\nop\n");
    for line in prints {
        deck.push_str(&line);
    }
    deck.push_str("quit\n.endc\n.end\n");
    deck
}

/// Reads the extraction run's figures.
pub fn read_extraction(figures: &Figures, currents: &Currents) -> Result<Extracted, String> {
    let fit = |name: &str, current: f64| -> Result<SquareLaw, String> {
        let low = figures.get(&format!("{name}_low_v"))?;
        let high = figures.get(&format!("{name}_high_v"))?;
        SquareLaw::fit((current, low), (current * 1.1, high)).map_err(|e| format!("{name}: {e}"))
    };
    Ok(Extracted {
        resistor: fit("resistor", currents.quiescent)?,
        root: fit("root", currents.quiescent)?,
        output: fit("output", currents.output)?,
        steering: fit("steering", currents.steering)?,
    })
}

/// Currents of the standard cell: the output device's follows from the mirror ratios.
pub fn standard_currents(cell: &CurrentAmplifier, inputs: &Inputs) -> Currents {
    let tail = inputs.tail * ratio(&cell.steering_tail, &cell.pass);
    let control = ratio(&cell.control_mirror_out, &cell.control_mirror_in) * tail;
    Currents {
        quiescent: inputs.bias,
        output: ratio(&cell.output, &cell.replica) * control,
        steering: tail / 2.0,
    }
}

/// Runs the extraction at one corner in a run folder of its own.
pub fn extract(
    folder: &Path,
    models: &Path,
    corner: &str,
    temp: f64,
    cell: &CurrentAmplifier,
    inputs: &Inputs,
) -> Result<Extracted, String> {
    if !pdk::CORNERS.contains(&corner) {
        return Err(format!("unknown corner '{corner}'; the corners are {}", pdk::CORNERS.join(", ")));
    }
    let currents = standard_currents(cell, inputs);
    let run = Ngspice::new(folder)?;
    let output = run
        .run("extract", &extraction_deck(models, corner, temp, cell, &currents))
        .map_err(|e| e.to_string())?;
    read_extraction(&output.figures, &currents)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn law(beta: f64, vt: f64) -> SquareLaw {
        SquareLaw { beta, vt }
    }

    #[test]
    fn fit_recovers_a_square_law() {
        let device = law(200e-6, 0.45);
        let i1 = 1e-6;
        let i2 = 1.1e-6;
        let fitted = SquareLaw::fit((i1, device.vgs(i1)), (i2, device.vgs(i2))).unwrap();
        assert!((fitted.beta - device.beta).abs() < 1e-9 * device.beta.max(1.0));
        assert!((fitted.vt - device.vt).abs() < 1e-9);
    }

    #[test]
    fn fit_refuses_falling_points() {
        assert!(SquareLaw::fit((1e-6, 0.6), (1.1e-6, 0.59)).is_err());
        assert!(SquareLaw::fit((1e-6, 0.6), (0.9e-6, 0.61)).is_err());
        assert!(SquareLaw::fit((0.0, 0.6), (1e-6, 0.7)).is_err());
    }

    #[test]
    fn resistor_and_rail_are_inverse() {
        let device = law(230e-6, 0.55);
        let rail = rail_for(device, 1.2e-6);
        let r = resistor(device, rail).unwrap();
        assert!((r.quiescent - 1.2e-6).abs() < 1e-15);
        assert!((r.linear_limit - 4.8e-6).abs() < 1e-14);
        // R = 1 / (beta (rail - 2 VT)) = 1 / (2 beta s) with s = sqrt(2 Iq / beta)
        let s = (2.0 * 1.2e-6 / 230e-6_f64).sqrt();
        assert!((r.resistance - 1.0 / (2.0 * 230e-6 * s)).abs() < 1e-6 * r.resistance);
    }

    #[test]
    fn resistor_below_two_thresholds_fails() {
        assert!(resistor(law(230e-6, 0.8), 1.5).is_err());
    }

    #[test]
    fn gain_scales_with_overdrive_and_output() {
        let (output, res, root) = (law(2e-3, 0.5), law(300e-6, 0.6), law(600e-6, 0.45));
        let rail = rail_for(res, 1e-6);
        let g = gain(output, res, root, 0.1, rail);
        assert!((gain(output, res, root, 0.2, rail) - 2.0 * g).abs() < 1e-12 * g);
        assert!((gain(law(4e-3, 0.5), res, root, 0.1, rail) - 2.0 * g).abs() < 1e-12 * g);
        assert!(g > 0.0);
    }

    #[test]
    fn steering_is_complete_and_symmetric() {
        let pair = law(50e-6, 0.5);
        assert_eq!(steered(1e-6, pair, 1.0), 1e-6);
        assert_eq!(steered(1e-6, pair, -1.0), 0.0);
        assert!((steered(1e-6, pair, 0.0) - 0.5e-6).abs() < 1e-18);
        let up = steered(1e-6, pair, 0.05);
        let down = steered(1e-6, pair, -0.05);
        assert!((up + down - 1e-6).abs() < 1e-15 && up > down);
    }

    #[test]
    fn inputs_outside_the_window_fail() {
        let mut inputs = Inputs::standard();
        inputs.bias = 0.9e-6;
        assert!(inputs.check().unwrap_err().contains("window"));
        let mut inputs = Inputs::standard();
        inputs.bias = 1.6e-6;
        assert!(inputs.check().is_err());
        let mut inputs = Inputs::standard();
        inputs.vc_range = (1.2, 0.2);
        assert!(inputs.check().is_err());
        assert!(Inputs::standard().check().is_ok());
    }

    #[test]
    fn weakest_top_gain_is_picked_in_either_order() {
        let report = |g: f64| Report {
            corner: "tt".into(),
            temp: 27.0,
            quiescent: 1e-6,
            rail: 1.4,
            headroom: 0.4,
            resistance: 3e4,
            swing: 0.02,
            top_gain: g,
            bottom_gain: 0.1,
            output_pair_current: 1e-5,
            failures: vec![],
        };
        assert_eq!(check_top_gain(&[report(9.0), report(12.0)]).unwrap(), 9.0);
        assert_eq!(check_top_gain(&[report(12.0), report(9.0)]).unwrap(), 9.0);
        assert!(check_top_gain(&[report(12.0), report(7.99)]).is_err());
        assert!(check_top_gain(&[report(16.0), report(17.0)]).is_err());
        assert!(check_top_gain(&[]).is_err());
    }
}
