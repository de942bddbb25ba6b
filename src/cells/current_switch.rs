//! Current switch after Fig. 4(b) and (c) of "Current-Mode Piecewise-Linear Function Generators",
//! on one 1.8 V rail. Each follower drain feeds a diode-connected mirror of the opposite type, and
//! the mirror outputs are the terminals: OUTP sinks the positive part of the input and OUTN
//! sources the negative part. The two variants share the decision core and differ in the mirrors.

use super::{Device, Layout, Schematic, Strip, channel};
use crate::devices::{Mos, Polarity};
use crate::geometry::Shapes;

#[derive(Clone, Copy, Debug, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum SwitchVariant {
    /// Mirrors sized for the routed error under mismatch.
    Feedback,
    /// Mirrors sized for the area budget.
    Mirror,
}

/// Inv1, the follower pair and the VS buffer. S1 and S2 take it without the mirrors.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct DecisionCore {
    /// Inv1 sits at its trip point in the dead zone, so both of its devices are long against
    /// crowbar current. Their ratio sets X, and with it the room left to the PMOS diode at -2 uA.
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    pub follower_n: Mos,
    /// Wide, so that the step back from +2 uA at sf -40 C ends in time: its drain sits on the
    /// mirror's diode, and X has to fall from there to the trip point on the input alone. Its
    /// fingers share one gate bar so that the drain diffusion stays small, because the drain's
    /// junction leakage is copied to OUTP at 125 C.
    pub follower_p: Mos,
    /// The buffer trips near the middle of the range of G at +/-1 nA at 125 C, where the leaking
    /// followers leave G little swing, so both of its devices are long and its pfet the stronger.
    pub buffer_n: Mos,
    pub buffer_p: Mos,
}

impl DecisionCore {
    pub fn new() -> DecisionCore {
        DecisionCore {
            inverter_n: Mos::new(420, 3000, 1),
            inverter_p: Mos::new(420, 8000, 1),
            follower_n: Mos::new(420, 1500, 1),
            follower_p: Mos::new(6000, 150, 4),
            buffer_n: Mos::new(420, 8000, 1),
            buffer_p: Mos::new(420, 2000, 1),
        }
    }

    /// The transistors on X, G and VS, with the follower drains on `positive` and `negative`.
    pub fn devices(&self, positive: &str, negative: &str) -> Vec<Device> {
        use Polarity::{N, P};
        vec![
            // Inv1
            Device::new("MN1", N, self.inverter_n, "G", "X", "VSS"),
            Device::new("MP1", P, self.inverter_p, "G", "X", "VDD"),
            // followers
            Device::new("MPF", P, self.follower_p, positive, "G", "X"),
            Device::new("MNF", N, self.follower_n, negative, "G", "X"),
            // VS buffer
            Device::new("MN2", N, self.buffer_n, "VS", "G", "VSS"),
            Device::new("MP2", P, self.buffer_p, "VS", "G", "VDD"),
        ]
    }
}

impl Default for DecisionCore {
    fn default() -> DecisionCore {
        DecisionCore::new()
    }
}

/// Sizes of the switch, nm.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct CurrentSwitch {
    pub variant: SwitchVariant,
    pub core: DecisionCore,
    /// Lower devices of the NMOS mirror. A plain mirror erred by 4 to 5 % at 0.1 uA with OUTP at
    /// 0.9 V and its diode near 0.55 V, so each side is a self-cascode: these long devices set the
    /// current and match, and the cascodes above them hold both drains at the same level. W/L is
    /// kept near 1 because their off current at 125 C reaches OUTP as wrong-sign current.
    pub mirror_n: Mos,
    /// Upper devices of the NMOS mirror, on the same gate. They must be far stronger than the
    /// lower ones, because their mismatch moves the lower drains, which sit in triode. Two fingers
    /// on one drain column keep the junction on OUTP small, since its leakage at 125 C is
    /// wrong-sign current too.
    pub cascode_n: Mos,
    /// PMOS mirror. One micron is as short as it can be for the routed error at 125 C (its diode
    /// sits 0.3 V above OUTN there), and it is wide so that the NMOS follower keeps more than
    /// 100 mV between the diode and X at -2 uA at ss -40 C. Its area is for matching.
    pub mirror_p: Mos,
}

impl CurrentSwitch {
    pub fn new(variant: SwitchVariant) -> CurrentSwitch {
        match variant {
            SwitchVariant::Feedback => CurrentSwitch {
                variant,
                core: DecisionCore::new(),
                mirror_n: Mos::new(5000, 10000, 2),
                cascode_n: Mos::new(6000, 750, 2),
                mirror_p: Mos::new(12000, 1000, 16),
            },
            // The same self-cascode mirrors at about a fifth of the gate area, for the area
            // budget of one switch. The smaller PMOS diode needs more voltage, so the NMOS
            // follower is longer to keep 100 mV between the diode and X at -2 uA.
            SwitchVariant::Mirror => CurrentSwitch {
                variant,
                core: DecisionCore { follower_n: Mos::new(420, 4000, 1), ..DecisionCore::new() },
                mirror_n: Mos::new(1500, 8000, 2),
                cascode_n: Mos::new(3000, 750, 2),
                mirror_p: Mos::new(8000, 1000, 4),
            },
        }
    }

    /// Transistors drawn one by one.
    fn singles(&self) -> Vec<Device> {
        use Polarity::N;
        let mut devices = self.core.devices("DT", "DN");
        devices.extend([
            Device::new("MNDC", N, self.cascode_n, "DT", "DT", "DP"),
            Device::new("MNOC", N, self.cascode_n, "OUTP", "DT", "M"),
        ]);
        devices
    }

    /// The two mirrors, each in one strip with its halves in common-centroid order.
    pub fn strips(&self) -> Vec<Strip> {
        use Polarity::{N, P};
        let order = |fingers: u32| "ABBA".repeat(fingers as usize / 2);
        vec![
            Strip {
                members: vec![
                    Device::new("MND", N, self.mirror_n, "DP", "DT", "VSS"),
                    Device::new("MNO", N, self.mirror_n, "M", "DT", "VSS"),
                ],
                order: order(self.mirror_n.fingers),
                dummy: "MNX".into(),
            },
            Strip {
                members: vec![
                    Device::new("MPD", P, self.mirror_p, "DN", "DN", "VDD"),
                    Device::new("MPO", P, self.mirror_p, "OUTN", "DN", "VDD"),
                ],
                order: order(self.mirror_p.fingers),
                dummy: "MPX".into(),
            },
        ]
    }
}

impl Schematic for CurrentSwitch {
    fn name(&self) -> String {
        match self.variant {
            SwitchVariant::Feedback => "current_switch_feedback".into(),
            SwitchVariant::Mirror => "current_switch_mirror".into(),
        }
    }

    fn ports(&self) -> Vec<&'static str> {
        vec!["VDD", "VSS", "X", "OUTP", "OUTN", "VS"]
    }

    fn devices(&self) -> Vec<Device> {
        let mut devices = self.singles();
        for strip in self.strips() {
            devices.extend(strip.devices().expect("the switch's strips are well formed"));
        }
        devices
    }
}

impl Layout for CurrentSwitch {
    fn layout(&self) -> Result<Shapes, String> {
        Ok(channel::draw(&self.singles(), &self.strips(), &self.ports())?.shapes)
    }
}
