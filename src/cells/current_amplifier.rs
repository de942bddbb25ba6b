//! Programmable current amplifier after Fig. 5 of "Current-Mode Piecewise-Linear Function
//! Generators", on one 1.8 V rail. The input enters the mid node of a PMOS-diode grounded resistor
//! whose lower rail is regulated to a replica. The two diode currents of the resistor are turned
//! back into gate voltages by NMOS root devices, so that the output pair sees equal and opposite
//! swings around a common level, and the pair's current is set by a replica that VC feeds.

use super::{Device, Layout, Schematic};
use crate::devices::{Mos, Polarity};
use crate::geometry::Shapes;

/// Sizes of the amplifier, nm.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct CurrentAmplifier {
    /// The four PMOS diodes of the resistor and its replica, and the copy of the upper diode.
    /// Wide, so that two of them in series leave the pass device 0.2 V at ss -40 C, where a
    /// pfet_01v8 of 0.15 um needs 0.78 V at 1 uA even at this width.
    pub resistor: Mos,
    /// Pass device of the lower rail, its replica and the root devices, in weak inversion like
    /// the resistor so that the root of each diode current follows the resistor's own law.
    pub pass: Mos,
    pub amplifier_tail: Mos,
    pub amplifier_input: Mos,
    pub amplifier_load: Mos,
    /// Level shifters to the output pair. Each sits in a well of its own on its source, so that
    /// its gain stays near one.
    pub shifter: Mos,
    pub shifter_source: Mos,
    pub bias_diode: Mos,
    /// Output pair. Its current is a ratio of the replica's, so the gain at the top of VC is set
    /// by this width over the replica's.
    pub output: Mos,
    pub replica: Mos,
    pub follower_gate: Mos,
    pub follower_gate_sink: Mos,
    pub follower_shunt: Mos,
    /// Gate capacitance on the follower's node N, about 0.5 pF. Without it the loop rings at 14 to
    /// 21 MHz at the top of VC, which no DC bench shows.
    pub follower_compensation: Mos,
    pub steering_tail: Mos,
    pub steering: Mos,
    /// Keeps a few nanoamperes in the replica at the bottom of VC, so that the gain there is small
    /// but still measurable.
    pub floor: Mos,
    pub control_mirror_in: Mos,
    pub control_mirror_out: Mos,
    pub sign_inverter_n: Mos,
    pub sign_inverter_p: Mos,
    pub sign_switch: Mos,
    /// Output mirror on a short channel: a long pfet needs about 1.2 V at -40 C, which left the
    /// output device without drain voltage.
    pub output_mirror: Mos,
}

impl CurrentAmplifier {
    pub fn new() -> CurrentAmplifier {
        CurrentAmplifier {
            resistor: Mos::new(24_000, 150, 1),
            pass: Mos::new(20_000, 1000, 1),
            amplifier_tail: Mos::new(500, 2000, 1),
            amplifier_input: Mos::new(2000, 1000, 1),
            amplifier_load: Mos::new(1000, 2000, 1),
            shifter: Mos::new(1000, 150, 1),
            shifter_source: Mos::new(500, 2000, 1),
            bias_diode: Mos::new(1000, 2000, 1),
            output: Mos::new(160_000, 1000, 1),
            replica: Mos::new(8000, 1000, 1),
            follower_gate: Mos::new(4000, 500, 1),
            follower_gate_sink: Mos::new(10_000, 1000, 1),
            follower_shunt: Mos::new(20_000, 500, 1),
            follower_compensation: Mos::new(8000, 8000, 1),
            steering_tail: Mos::new(20_000, 1000, 1),
            steering: Mos::new(1000, 1000, 1),
            floor: Mos::new(420, 8000, 1),
            control_mirror_in: Mos::new(4000, 1000, 1),
            control_mirror_out: Mos::new(2000, 1000, 1),
            sign_inverter_n: Mos::new(420, 2000, 1),
            sign_inverter_p: Mos::new(420, 2000, 1),
            sign_switch: Mos::new(420, 150, 1),
            output_mirror: Mos::new(32_000, 180, 1),
        }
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
        vec!["VDD", "VSS", "IN", "OUT", "VC", "VS", "IBQ", "IBP", "ITRIM"]
    }

    fn devices(&self) -> Vec<Device> {
        use Polarity::{N, P};
        vec![
            // grounded resistor and its replica
            Device::new("MRU", P, self.resistor, "IN", "IN", "VDD"),
            Device::new("MRL", P, self.resistor, "VL", "VL", "IN").with_bulk("IN"),
            Device::new("MQU", P, self.resistor, "REF", "REF", "VDD"),
            Device::new("MQL", P, self.resistor, "VLQ", "VLQ", "REF").with_bulk("REF"),
            // lower rail
            Device::new("MNP", N, self.pass, "VL", "GP", "VSS"),
            Device::new("MNQ", N, self.pass, "VLQ", "IBQ", "VSS"),
            Device::new("MNB", N, self.pass, "IBQ", "IBQ", "VSS"),
            Device::new("MET", P, self.amplifier_tail, "EAT", "IBP", "VDD"),
            Device::new("MEA1", P, self.amplifier_input, "EAD", "VL", "EAT"),
            Device::new("MEA2", P, self.amplifier_input, "GP", "VLQ", "EAT"),
            Device::new("MEL1", N, self.amplifier_load, "EAD", "EAD", "VSS"),
            Device::new("MEL2", N, self.amplifier_load, "GP", "EAD", "VSS"),
            // copy of the upper diode current, cascoded to its drain level, into a root device
            Device::new("MCU", P, self.resistor, "CU", "IN", "VDD"),
            Device::new("MCC", P, self.resistor, "ITRIM", "VL", "CU").with_bulk("CU"),
            Device::new("MDM", N, self.pass, "ITRIM", "ITRIM", "VSS"),
            // level shifters
            Device::new("MFP", P, self.shifter, "VSS", "GP", "GPS").with_bulk("GPS"),
            Device::new("MFM", P, self.shifter, "VSS", "ITRIM", "VMS").with_bulk("VMS"),
            Device::new("MFQ", P, self.shifter, "VSS", "IBQ", "GQS").with_bulk("GQS"),
            Device::new("MFPB", P, self.shifter_source, "GPS", "IBP", "VDD"),
            Device::new("MFMB", P, self.shifter_source, "VMS", "IBP", "VDD"),
            Device::new("MFQB", P, self.shifter_source, "GQS", "IBP", "VDD"),
            Device::new("MPB", P, self.bias_diode, "IBP", "IBP", "VDD"),
            // sign switches at the output pair gates
            Device::new("MSIN", N, self.sign_inverter_n, "VSB", "VS", "VSS"),
            Device::new("MSIP", P, self.sign_inverter_p, "VSB", "VS", "VDD"),
            Device::new("MTP1N", N, self.sign_switch, "G1", "VS", "GPS"),
            Device::new("MTP1P", P, self.sign_switch, "G1", "VSB", "GPS"),
            Device::new("MTM1N", N, self.sign_switch, "G1", "VSB", "VMS"),
            Device::new("MTM1P", P, self.sign_switch, "G1", "VS", "VMS"),
            Device::new("MTP2N", N, self.sign_switch, "G2", "VSB", "GPS"),
            Device::new("MTP2P", P, self.sign_switch, "G2", "VS", "GPS"),
            Device::new("MTM2N", N, self.sign_switch, "G2", "VS", "VMS"),
            Device::new("MTM2P", P, self.sign_switch, "G2", "VSB", "VMS"),
            // output pair, its replica and the flipped follower that holds VF
            Device::new("MO1", N, self.output, "OUT", "G1", "VF"),
            Device::new("MO2", N, self.output, "PN", "G2", "VF"),
            Device::new("MOR", N, self.replica, "N", "GQS", "VF"),
            Device::new("MSN", N, self.follower_gate, "VDD", "N", "NG"),
            Device::new("MSNB", N, self.follower_gate_sink, "NG", "IBQ", "VSS"),
            Device::new("MF", N, self.follower_shunt, "VF", "NG", "VSS"),
            Device::new("MCN", N, self.follower_compensation, "VSS", "N", "VSS"),
            // gain control: VC steers a share of a tail current into the replica
            Device::new("MST", N, self.steering_tail, "ST", "IBQ", "VSS"),
            Device::new("MSA", N, self.steering, "GC", "VC", "ST"),
            Device::new("MSB", N, self.steering, "VDD", "IBQ", "ST"),
            Device::new("MFL", N, self.floor, "GC", "IBQ", "VSS"),
            Device::new("MCP1", P, self.control_mirror_in, "GC", "GC", "VDD"),
            Device::new("MCP2", P, self.control_mirror_out, "N", "GC", "VDD"),
            // output mirror
            Device::new("MPD", P, self.output_mirror, "PN", "PN", "VDD"),
            Device::new("MPO", P, self.output_mirror, "OUT", "PN", "VDD"),
        ]
    }
}

impl Layout for CurrentAmplifier {
    fn layout(&self) -> Result<Shapes, String> {
        Err("the current amplifier has no layout yet".into())
    }

    fn drawn(&self) -> bool {
        false
    }
}
