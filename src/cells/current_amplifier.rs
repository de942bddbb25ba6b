//! Programmable current amplifier after Fig. 5 of "Current-Mode Piecewise-Linear Function
//! Generators", on one 1.8 V rail, as a translinear loop in weak inversion. The input splits
//! between an upper PMOS diode and a lower PMOS device into an NMOS pass diode, whose gate
//! voltages are the logarithms of the two currents. NMOS level shifters carry them to an output
//! pair referred to a replica that VC feeds, so that the pair's currents differ by the input
//! times (pair / replica) (I_R / I_ref), and cascoded unit mirrors scale that up at OUT.

use super::{Device, Layout, Schematic};
use crate::devices::capacitor::Capacitor;
use crate::devices::resistor::Resistor;
use crate::devices::{Mos, Polarity};
use crate::geometry::Shapes;

/// Bottom and top of the VC range, V. The same range holds at every corner.
pub const VC_RANGE: (f64, f64) = (0.0, 0.5);

/// Sizes of the amplifier, nm. A ratio is always a count of one unit device.
#[derive(Clone, Debug, PartialEq)]
pub struct CurrentAmplifier {
    /// Unit of every device of the translinear loop: the pass and root diodes, the reference
    /// diode on IBQ, the output pair and its replica. Long and wide, so that they stay in weak
    /// inversion up to 2 uA and their drain voltage moves their current little.
    pub core: Mos,
    pub core_units: u32,
    pub reference_units: u32,
    pub pair_units: u32,
    pub replica_units: u32,
    /// Cascode of the pair and of the replica, one for each core unit, so that both see the same
    /// drain voltage.
    pub cascode: Mos,
    /// NMOS diode level shifters, bulk on source (isolated p-well), 8 units each for a threshold
    /// sigma of about 1 mV.
    pub shifter: Mos,
    pub shifter_units: u32,
    /// Upper diode of the grounded resistor and its copy. At least 0.2 um long because its current
    /// is copied, and short otherwise: a longer pfet needs too much VSG at ss -40 C. Twelve units
    /// of 13 um so that the copy matches to about 1 mV.
    pub upper: Mos,
    /// Lower device of the grounded resistor, on the gate that the replica stack sets. It is not
    /// copied, so it may be 0.15 um.
    pub lower: Mos,
    pub resistor_units: u32,
    /// Units of each device of the replica stack, which carries one reference unit's current.
    /// Five against the loop's twelve, so that the loop idles at 0.6 of IBQ. With the bias at
    /// 1.42 uA (ff 125 C) four let the idle amplifier draw 6.67 uA; six held 5.93 uA but took
    /// the nonlinearity with mismatch from 0.83 to 2.0 % (ten samples, tt -40 C), because a
    /// smaller loop current bends the copied current more.
    pub replica_stack_units: u32,
    /// PMOS follower that holds the copy's drain at IN.
    pub copy_follower: Mos,
    /// Unit of the IBP mirror: every 0.1 uA branch is one of these.
    pub bias_unit: Mos,
    pub bias_units: u32,
    /// Output mirrors: PMOS unit and its cascode, NMOS unit and its cascode.
    pub mirror: Mos,
    pub mirror_cascode: Mos,
    pub sink: Mos,
    pub sink_cascode: Mos,
    pub mirror_input_units: u32,
    pub mirror_output_units: u32,
    /// Long narrow diodes that set the cascode gates from 0.1 uA, one threshold plus a few
    /// hundred millivolts from their rail.
    pub cascode_bias_p: Mos,
    pub cascode_bias_n: Mos,
    /// Two-stage amplifiers: NMOS input for the copy (IN sits high), PMOS input for the replica
    /// and the VC converter (their inputs sit low).
    pub amplifier_input_n: Mos,
    pub amplifier_load_p: Mos,
    pub amplifier_input_p: Mos,
    pub amplifier_load_n: Mos,
    /// Follower of the VC converter, wide so that it needs little VGS at VC = 0.5 V.
    pub converter: Mos,
    /// The floor that keeps a small gain at VC = 0: 1/64 of a 0.1 uA branch.
    pub floor_unit: Mos,
    pub floor_units: u32,
    /// Flipped follower that holds VF.
    pub follower: Mos,
    pub follower_shunt: Mos,
    pub logic: Mos,
    pub pass_gate: Mos,
    /// Pull-ups and pull-downs of the enable, 1 um long for little leakage at 125 C.
    pub pull: Mos,
    /// VC over these two into the replica: I_R = (VC - R_b I_b) / (R_d + R_b). Long, so that the
    /// converter and its mirror take half the current that a 123 um R_d took, with a replica
    /// of one unit and a floor of 1/64 keeping the gains.
    pub converter_resistor: Resistor,
    pub bottom_resistor: Resistor,
    /// Lifts the cascode gate GQ2 about 0.2 V over the replica's gate, so that the pair keeps
    /// 4 UT at 125 C and its cascode still saturates at ss -40 C.
    pub cascode_resistor: Resistor,
    pub follower_capacitor: Capacitor,
    pub replica_capacitor: Capacitor,
    pub replica_miller: Capacitor,
    pub copy_miller: Capacitor,
    pub converter_capacitor: Capacitor,
}

impl CurrentAmplifier {
    pub fn new() -> CurrentAmplifier {
        CurrentAmplifier {
            core: Mos::new(10_000, 2000, 1),
            core_units: 4,
            reference_units: 4,
            pair_units: 4,
            replica_units: 1,
            cascode: Mos::new(10_000, 500, 1),
            shifter: Mos::new(6000, 1000, 1),
            shifter_units: 8,
            upper: Mos::new(13_000, 250, 1),
            lower: Mos::new(13_000, 150, 1),
            resistor_units: 12,
            replica_stack_units: 5,
            copy_follower: Mos::new(10_000, 150, 1),
            bias_unit: Mos::new(4000, 4000, 1),
            bias_units: 5,
            mirror: Mos::new(24_000, 500, 1),
            mirror_cascode: Mos::new(8000, 500, 1),
            sink: Mos::new(8000, 2000, 1),
            sink_cascode: Mos::new(8000, 500, 1),
            mirror_input_units: 2,
            mirror_output_units: 32,
            cascode_bias_p: Mos::new(500, 8000, 1),
            cascode_bias_n: Mos::new(420, 16_000, 1),
            amplifier_input_n: Mos::new(4000, 1000, 1),
            amplifier_load_p: Mos::new(2000, 1000, 1),
            amplifier_input_p: Mos::new(8000, 500, 1),
            amplifier_load_n: Mos::new(2000, 2000, 1),
            converter: Mos::new(20_000, 500, 1),
            floor_unit: Mos::new(1000, 2000, 1),
            floor_units: 64,
            follower: Mos::new(2000, 1000, 1),
            follower_shunt: Mos::new(20_000, 1000, 1),
            logic: Mos::new(420, 2000, 1),
            pass_gate: Mos::new(420, 150, 1),
            pull: Mos::new(420, 1000, 1),
            converter_resistor: Resistor::new("D", "S", "SB", 350, 246_000),
            bottom_resistor: Resistor::new("B", "SB", "VSS", 350, 52_000),
            cascode_resistor: Resistor::new("Q", "GQ2", "GQ", 350, 250_000),
            follower_capacitor: Capacitor::new("N", "N", "VSS", 10_000, 25_000),
            replica_capacitor: Capacitor::new("Q", "GLQ", "VSS", 10_000, 25_000),
            replica_miller: Capacitor::new("QM", "GLQ", "QAO", 10_000, 10_000),
            copy_miller: Capacitor::new("CM", "CG", "CAO", 10_000, 10_000),
            converter_capacitor: Capacitor::new("V", "VGA", "VSS", 10_000, 10_000),
        }
    }

    fn units(unit: Mos, count: u32) -> Mos {
        Mos::new(unit.width, unit.length, count)
    }

    /// Output mirror ratio, output units over input units.
    pub fn mirror_ratio(&self) -> f64 {
        self.mirror_output_units as f64 / self.mirror_input_units as f64
    }

    /// Gate area of every transistor, um2.
    pub fn gate_area_um2(&self) -> f64 {
        self.devices()
            .iter()
            .map(|d| d.size.total_width() as f64 * d.size.length as f64 * 1e-6)
            .sum()
    }

    /// The groups whose currents stand in a ratio, each drawn from one unit device. The names are
    /// device names of `devices()`.
    pub fn ratio_groups(&self) -> Vec<(&'static str, Vec<&'static str>)> {
        vec![
            ("translinear core", vec!["MNP", "MDM", "MNB", "MQN", "MO1", "MO2", "MOR"]),
            ("pair and replica cascodes", vec!["ES1", "ES2", "ESR"]),
            ("shifters", vec!["MD1", "MD2", "MDQ"]),
            ("upper diode, copy and replica", vec!["MRU", "MCU", "MQU"]),
            ("lower device and replica", vec!["MRL", "MQL"]),
            (
                "IBP mirror",
                vec!["MPB", "MIS1", "MIS2", "MISQ", "MQT", "MQK", "MNBS", "MSBS", "MBNS", "MVAT", "MFLS"],
            ),
            ("0.1 uA sinks", vec!["MNBD", "MCT", "MCK", "MSNB", "MBPS"]),
            ("side 1 mirror", vec!["MPM1", "MPO1"]),
            ("side 2 mirror", vec!["MPM2", "MPM3"]),
            ("output sink", vec!["MNM2", "MNO2"]),
            ("PMOS cascodes", vec!["MPC1", "MQO1", "MPC2", "MPC3"]),
            ("NMOS cascodes", vec!["MNC2", "MNQ2"]),
            ("converter mirror", vec!["MPR", "MPRO"]),
            ("floor", vec!["MFLD", "MFLO"]),
        ]
    }
}

impl Default for CurrentAmplifier {
    fn default() -> Self {
        CurrentAmplifier::new()
    }
}

impl Schematic for CurrentAmplifier {
    fn name(&self) -> String {
        "current_amplifier".into()
    }

    fn ports(&self) -> Vec<&'static str> {
        vec!["VDD", "VSS", "IN", "OUT", "VC", "VS", "EN", "IBQ", "IBP", "ITRIM"]
    }

    fn devices(&self) -> Vec<Device> {
        use Polarity::{N, P};
        let u = CurrentAmplifier::units;
        let bias = self.bias_unit;
        let core = self.core;
        let (inputs, outputs) = (self.mirror_input_units, self.mirror_output_units);
        let stack = self.replica_stack_units;
        let mut d = vec![
            // bias: IBP in units of 0.1 uA, and a 0.1 uA NMOS reference on NB
            Device::new("MPB", P, u(bias, self.bias_units), "IBP", "IBP", "VDD"),
            Device::new("MNB", N, u(core, self.reference_units), "IBQ", "IBQ", "VSS"),
            Device::new("MNBS", P, bias, "NB", "IBP", "VDD"),
            Device::new("MNBD", N, core, "NB", "NB", "VSS"),
            // grounded resistor
            Device::new("MRU", P, u(self.upper, self.resistor_units), "IN", "IN", "VDD"),
            Device::new("MRL", P, u(self.lower, self.resistor_units), "VL", "GLQ", "IN").with_bulk("IN"),
            Device::new("MNP", N, u(core, self.core_units), "VL", "VL", "VSS"),
            // replica stack, its bottom held at V(IBQ) so that it carries one reference unit
            Device::new("MQU", P, u(self.upper, stack), "INQ", "INQ", "VDD"),
            Device::new("MQL", P, u(self.lower, stack), "VLQ", "GLQ", "INQ").with_bulk("INQ"),
            Device::new("MQN", N, core, "VLQ", "VLQ", "VSS"),
            Device::new("MQA1", P, self.amplifier_input_p, "QAD", "IBQ", "QT"),
            Device::new("MQA2", P, self.amplifier_input_p, "QAO", "VLQ", "QT"),
            Device::new("MQL1", N, self.amplifier_load_n, "QAD", "QAD", "VSS"),
            Device::new("MQL2", N, self.amplifier_load_n, "QAO", "QAD", "VSS"),
            Device::new("MQT", P, bias, "QT", "IBP", "VDD"),
            Device::new("MQS", N, self.amplifier_load_n, "GLQ", "QAO", "VSS"),
            Device::new("MQK", P, bias, "GLQ", "IBP", "VDD"),
            // copy of the upper diode, its drain held at IN
            Device::new("MCU", P, u(self.upper, self.resistor_units), "CU", "IN", "VDD"),
            Device::new("MCC", P, self.copy_follower, "ITRIM", "CG", "CU").with_bulk("CU"),
            Device::new("MDM", N, u(core, self.core_units), "ITRIM", "ITRIM", "VSS"),
            Device::new("MCA1", N, self.amplifier_input_n, "CA1", "CU", "CT"),
            Device::new("MCA2", N, self.amplifier_input_n, "CAO", "IN", "CT"),
            Device::new("MCL1", P, self.amplifier_load_p, "CA1", "CA1", "VDD"),
            Device::new("MCL2", P, self.amplifier_load_p, "CAO", "CA1", "VDD"),
            Device::new("MCT", N, core, "CT", "NB", "VSS"),
            Device::new("MCS", P, self.amplifier_load_p, "CG", "CAO", "VDD"),
            Device::new("MCK", N, core, "CG", "NB", "VSS"),
            // level shifters, each fed 0.1 uA; the replica's through the cascode resistor
            Device::new("MIS1", P, bias, "G1N", "IBP", "VDD"),
            Device::new("MD1", N, u(self.shifter, self.shifter_units), "G1N", "G1N", "VL").with_bulk("VL"),
            Device::new("MIS2", P, bias, "G2N", "IBP", "VDD"),
            Device::new("MD2", N, u(self.shifter, self.shifter_units), "G2N", "G2N", "ITRIM").with_bulk("ITRIM"),
            Device::new("MISQ", P, bias, "GQ2", "IBP", "VDD"),
            Device::new("MDQ", N, u(self.shifter, self.shifter_units), "GQ", "GQ", "IBQ").with_bulk("IBQ"),
            // sign: VS high puts the upper current's level on G1 and the lower's on G2
            Device::new("MVI1", N, self.logic, "VSB", "VS", "VSS"),
            Device::new("MVI2", P, self.logic, "VSB", "VS", "VDD"),
        ];
        for (name, gate_n, gate_p, a, b) in [
            ("MT1", "VS", "VSB", "G1", "G2N"),
            ("MT2", "VS", "VSB", "G2", "G1N"),
            ("MT3", "VSB", "VS", "G1", "G1N"),
            ("MT4", "VSB", "VS", "G2", "G2N"),
        ] {
            d.push(Device::new(&format!("{name}N"), N, self.pass_gate, a, gate_n, b));
            d.push(Device::new(&format!("{name}P"), P, self.pass_gate, a, gate_p, b));
        }
        d.extend([
            // output pair and replica with their cascodes, all with bulk on VF
            Device::new("MO1", N, u(core, self.pair_units), "X1", "G1", "VF").with_bulk("VF"),
            Device::new("MO2", N, u(core, self.pair_units), "X2", "G2", "VF").with_bulk("VF"),
            Device::new("MOR", N, u(core, self.replica_units), "XR", "GQ", "VF").with_bulk("VF"),
            Device::new("ES1", N, u(self.cascode, self.pair_units), "D1", "GE", "X1").with_bulk("VF"),
            Device::new("ES2", N, u(self.cascode, self.pair_units), "D2", "GE", "X2").with_bulk("VF"),
            Device::new("ESR", N, u(self.cascode, self.replica_units), "N", "GQ2", "XR").with_bulk("VF"),
            // flipped follower on VF
            Device::new("MSN", N, self.follower, "VDD", "N", "NG"),
            Device::new("MSNB", N, core, "NG", "NB", "VSS"),
            Device::new("MF", N, self.follower_shunt, "VF", "NG", "VSS"),
            // enable: low opens the pair's cascodes and turns the output mirrors off
            Device::new("MEI1", N, self.logic, "ENB", "EN", "VSS"),
            Device::new("MEI2", P, self.logic, "ENB", "EN", "VDD"),
            Device::new("METN", N, self.pass_gate, "GE", "EN", "GQ2"),
            Device::new("METP", P, self.pass_gate, "GE", "ENB", "GQ2"),
            Device::new("METD", N, self.pull, "GE", "ENB", "VSS"),
            Device::new("MEU1", P, self.pull, "D1", "EN", "VDD"),
            Device::new("MEU2", P, self.pull, "D2", "EN", "VDD"),
            Device::new("MED", N, self.pull, "NG2", "ENB", "VSS"),
            // cascode gates
            Device::new("MBPD", P, self.cascode_bias_p, "VPC", "VPC", "VDD"),
            Device::new("MBPS", N, core, "VPC", "NB", "VSS"),
            Device::new("MBND", N, self.cascode_bias_n, "VNC", "VNC", "VSS"),
            Device::new("MBNS", P, bias, "VNC", "IBP", "VDD"),
            // side 1: PMOS mirror sourcing into OUT
            Device::new("MPM1", P, u(self.mirror, inputs), "Y1", "D1", "VDD"),
            Device::new("MPC1", P, u(self.mirror_cascode, inputs), "D1", "VPC", "Y1"),
            Device::new("MPO1", P, u(self.mirror, outputs), "Y1O", "D1", "VDD"),
            Device::new("MQO1", P, u(self.mirror_cascode, outputs), "OUT", "VPC", "Y1O"),
            // side 2: PMOS mirror one to one into the NMOS mirror that sinks from OUT
            Device::new("MPM2", P, u(self.mirror, inputs), "Y2", "D2", "VDD"),
            Device::new("MPC2", P, u(self.mirror_cascode, inputs), "D2", "VPC", "Y2"),
            Device::new("MPM3", P, u(self.mirror, inputs), "Y3", "D2", "VDD"),
            Device::new("MPC3", P, u(self.mirror_cascode, inputs), "NG2", "VPC", "Y3"),
            Device::new("MNC2", N, u(self.sink_cascode, inputs), "NG2", "VNC", "Z2"),
            Device::new("MNM2", N, u(self.sink, inputs), "Z2", "NG2", "VSS"),
            Device::new("MNO2", N, u(self.sink, outputs), "Z2O", "NG2", "VSS"),
            Device::new("MNQ2", N, u(self.sink_cascode, outputs), "OUT", "VNC", "Z2O"),
            // gain control: VC forced on S over the resistors, the current mirrored into N
            Device::new("MVA1", P, self.amplifier_input_p, "VAD", "VC", "VAT"),
            Device::new("MVA2", P, self.amplifier_input_p, "VGA", "S", "VAT"),
            Device::new("MVL1", N, self.amplifier_load_n, "VAD", "VAD", "VSS"),
            Device::new("MVL2", N, self.amplifier_load_n, "VGA", "VAD", "VSS"),
            Device::new("MVAT", P, bias, "VAT", "IBP", "VDD"),
            Device::new("MA", N, self.converter, "DA", "VGA", "S"),
            Device::new("MSBS", P, bias, "SB", "IBP", "VDD"),
            Device::new("MPR", P, u(bias, 2), "DA", "DA", "VDD"),
            Device::new("MPRO", P, u(bias, 2), "N", "DA", "VDD"),
            Device::new("MFLS", P, bias, "FD", "IBP", "VDD"),
            Device::new("MFLD", N, u(self.floor_unit, self.floor_units), "FD", "FD", "VSS"),
            Device::new("MFLO", N, self.floor_unit, "DA", "FD", "VSS"),
        ]);
        d
    }

    fn resistors(&self) -> Vec<Resistor> {
        vec![
            self.converter_resistor.clone(),
            self.bottom_resistor.clone(),
            self.cascode_resistor.clone(),
        ]
    }

    fn capacitors(&self) -> Vec<Capacitor> {
        vec![
            self.follower_capacitor.clone(),
            self.replica_capacitor.clone(),
            self.replica_miller.clone(),
            self.copy_miller.clone(),
            self.converter_capacitor.clone(),
        ]
    }
}

/// Checks that every named ratio group is drawn from one unit, and that every device that copies
/// a diode (same polarity, gate, source and bulk) uses the diode's unit.
pub fn check_units(devices: &[Device], groups: &[(&'static str, Vec<&'static str>)]) -> Result<(), String> {
    let find = |name: &str| {
        devices.iter().find(|d| d.name == name).ok_or_else(|| format!("no device {name} for its ratio group"))
    };
    for (group, names) in groups {
        let first = find(names[0])?.size;
        for name in names {
            let size = find(name)?.size;
            if (size.width, size.length) != (first.width, first.length) {
                return Err(format!("{name} of the group '{group}' is not drawn from {}'s unit", names[0]));
            }
        }
    }
    for diode in devices.iter().filter(|d| d.gate == d.drain) {
        let copies = devices.iter().filter(|o| {
            o.polarity == diode.polarity && o.gate == diode.gate && o.source == diode.source && o.bulk == diode.bulk
        });
        for other in copies {
            if (other.size.width, other.size.length) != (diode.size.width, diode.size.length) {
                return Err(format!("{} copies the diode {} with another unit", other.name, diode.name));
            }
        }
    }
    Ok(())
}

impl Layout for CurrentAmplifier {
    fn layout(&self) -> Result<Shapes, String> {
        Err("the current amplifier has no layout yet".into())
    }

    fn drawn(&self) -> bool {
        false
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_ratio_is_a_count_of_one_unit() {
        let cell = CurrentAmplifier::new();
        check_units(&cell.devices(), &cell.ratio_groups()).unwrap();
    }

    #[test]
    fn a_ratio_drawn_as_a_wider_device_is_refused() {
        let cell = CurrentAmplifier::new();
        let mut devices = cell.devices();
        let output = devices.iter_mut().find(|d| d.name == "MPO1").unwrap();
        output.size = Mos::new(output.size.total_width(), output.size.length, 1);
        let error = check_units(&devices, &cell.ratio_groups()).unwrap_err();
        assert!(error.contains("MPO1"), "{error}");
    }

    #[test]
    fn a_copy_of_a_diode_with_another_unit_is_refused() {
        let cell = CurrentAmplifier::new();
        let mut devices = cell.devices();
        devices.push(Device::new("MXX", Polarity::N, Mos::new(4000, 1000, 3), "XX", "IBQ", "VSS"));
        let error = check_units(&devices, &cell.ratio_groups()).unwrap_err();
        assert!(error.contains("MXX"), "{error}");
        let mut devices = cell.devices();
        devices.retain(|d| d.name != "MNB");
        assert!(check_units(&devices, &cell.ratio_groups()).unwrap_err().contains("MNB"));
    }

    #[test]
    fn no_copy_or_copied_device_is_shorter_than_0_2_um() {
        let cell = CurrentAmplifier::new();
        let devices = cell.devices();
        for (group, names) in cell.ratio_groups() {
            if group == "lower device and replica" {
                // MRL's current is not copied: the pass diode under it carries it
                continue;
            }
            for name in names {
                let device = devices.iter().find(|d| d.name == name).unwrap();
                assert!(device.size.length >= 200, "{name} of '{group}' is under 0.2 um");
            }
        }
    }

    #[test]
    fn every_size_is_legal() {
        let cell = CurrentAmplifier::new();
        for device in cell.devices() {
            device.size.check().unwrap_or_else(|e| panic!("{}: {e}", device.name));
        }
        for resistor in cell.resistors() {
            resistor.check().unwrap();
        }
        for capacitor in cell.capacitors() {
            capacitor.check().unwrap();
        }
    }
}
