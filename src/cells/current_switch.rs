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
    pub follower_p: Mos,
    pub valve_n: Mos,
    pub valve_p: Mos,
    pub buffer_n: Mos,
    pub buffer_p: Mos,
    pub bias_n: Mos,
    pub bias_p: Mos,
}

impl CurrentSwitch {
    pub fn new(variant: SwitchVariant) -> CurrentSwitch {
        CurrentSwitch {
            variant,
            inverter_n: Mos::new(420, 4000, 1),
            inverter_p: Mos::new(420, 2000, 1),
            follower_n: Mos::new(420, 150, 1),
            follower_p: Mos::new(420, 150, 1),
            valve_n: Mos::new(420, 500, 1),
            valve_p: Mos::new(420, 500, 1),
            buffer_n: Mos::new(420, 4000, 1),
            buffer_p: Mos::new(420, 2000, 1),
            bias_n: Mos::new(420, 500, 1),
            bias_p: Mos::new(420, 500, 1),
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
            Device::new("MBN1", N, self.bias_n, "IBIAS", "IBIAS", "NB"),
            Device::new("MBN2", N, self.bias_n, "NB", "NB", "VSS"),
            Device::new("MVN", N, self.valve_n, "DP", "IBIAS", "OUTP"),
            Device::new("MFN", N, self.follower_n, "DN", "G", "X"),
            Device::new("MIN", N, self.inverter_n, "G", "X", "VSS"),
            Device::new("MBUFN", N, self.buffer_n, "VS", "G", "VSS"),
            Device::new("MBP1", P, self.bias_p, "VBP", "VBP", "PB"),
            Device::new("MBP2", P, self.bias_p, "PB", "PB", "VDD"),
            Device::new("MVP", P, self.valve_p, "DN", "VBP", "OUTN"),
            Device::new("MFP", P, self.follower_p, "DP", "G", "X"),
            Device::new("MIP", P, self.inverter_p, "G", "X", "VDD"),
            Device::new("MBUFP", P, self.buffer_p, "VS", "G", "VDD"),
            Device::new("MBN3", N, self.bias_n, "VBP", "NB", "VSS"),
        ]
    }
}

impl Layout for CurrentSwitch {
    fn layout(&self) -> Result<Shapes, String> {
        Ok(channel::draw(&self.devices(), &self.ports())?.shapes)
    }
}
