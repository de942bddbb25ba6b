//! Current switch after Fig. 4(b) of "Current-Mode Piecewise-Linear Function Generators", on one
//! 1.8 V rail, with one-way valves on both follower drains.

use super::{Device, Layout, Schematic, channel};
use crate::devices::{Mos, Polarity};
use crate::geometry::Shapes;

#[derive(Clone, Copy, Debug, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum SwitchVariant {
    /// Inverter feedback to a complementary follower pair.
    Feedback,
}

/// Sizes of the feedback switch, nm.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct CurrentSwitch {
    pub variant: SwitchVariant,
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    pub follower_n: Mos,
    /// Kept at minimum length: its VSG at full scale sets how far X overshoots the trip point
    /// when cold, and that overshoot sets the time to step back.
    pub follower_p: Mos,
    pub valve_n: Mos,
    pub valve_p: Mos,
    pub buffer_n: Mos,
    /// Wide enough that the buffer trips above Inv1 at every corner, so that a leaky pfet follower
    /// at high temperature cannot hold VS low for a small positive input.
    pub buffer_p: Mos,
    pub bias_n: Mos,
    pub bias_p: Mos,
}

impl CurrentSwitch {
    pub fn new(variant: SwitchVariant) -> CurrentSwitch {
        CurrentSwitch {
            variant,
            inverter_n: Mos::new(420, 10000, 1),
            inverter_p: Mos::new(420, 3000, 1),
            follower_n: Mos::new(420, 1500, 1),
            follower_p: Mos::new(2000, 150, 1),
            valve_n: Mos::new(1000, 500, 2),
            valve_p: Mos::new(1000, 500, 2),
            buffer_n: Mos::new(420, 16000, 1),
            buffer_p: Mos::new(2000, 2000, 2),
            bias_n: Mos::new(420, 16000, 1),
            bias_p: Mos::new(420, 16000, 1),
        }
    }
}

impl Schematic for CurrentSwitch {
    fn name(&self) -> String {
        match self.variant {
            SwitchVariant::Feedback => "current_switch_feedback".into(),
        }
    }

    fn ports(&self) -> Vec<&'static str> {
        vec!["VDD", "VSS", "X", "OUTP", "OUTN", "VS", "IBIAS"]
    }

    fn devices(&self) -> Vec<Device> {
        use Polarity::{N, P};
        vec![
            // input inverter
            Device::new("MN1", N, self.inverter_n, "G", "X", "VSS"),
            Device::new("MP1", P, self.inverter_p, "G", "X", "VDD"),
            // followers
            Device::new("MPF", P, self.follower_p, "DP", "G", "X"),
            Device::new("MNF", N, self.follower_n, "DN", "G", "X"),
            // valves
            Device::new("MNV", N, self.valve_n, "DP", "IBIAS", "OUTP"),
            Device::new("MPV", P, self.valve_p, "DN", "VBP", "OUTN"),
            // valve gate replicas, two devices a stack
            Device::new("MNB1", N, self.bias_n, "IBIAS", "IBIAS", "NB"),
            Device::new("MNB2", N, self.bias_n, "NB", "IBIAS", "VSS"),
            Device::new("MNM1", N, self.bias_n, "VBP", "IBIAS", "NM"),
            Device::new("MNM2", N, self.bias_n, "NM", "IBIAS", "VSS"),
            Device::new("MPB1", P, self.bias_p, "VBP", "VBP", "PB"),
            Device::new("MPB2", P, self.bias_p, "PB", "VBP", "VDD"),
            // sign buffer
            Device::new("MN2", N, self.buffer_n, "VS", "G", "VSS"),
            Device::new("MP2", P, self.buffer_p, "VS", "G", "VDD"),
        ]
    }
}

impl Layout for CurrentSwitch {
    fn layout(&self) -> Result<Shapes, String> {
        Ok(channel::draw(&self.devices(), &self.ports())?.shapes)
    }
}
