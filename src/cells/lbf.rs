//! The linear basis function cell and the parts that only it uses: the rectifiers S1 and S2, the
//! output stage with its four output switches, and the input mirrors.
//!
//! With `e = IIN - IKNOT` the cell sinks `max(0, h - A*|e|)` at IOUTP or IOUTN, `A` being the gain
//! of the left amplifier for `e < 0` and of the right one for `e >= 0` ("Current-Mode
//! Piecewise-Linear Function Generators", section on the basis function).

use super::{CurrentAmplifier, CurrentSwitch, Device, Instance, Layout, Schematic, Strip, SwitchVariant};
use crate::cells::bias::{Bias, interleave};
use crate::cells::current_switch::DecisionCore;
use crate::devices::{Mos, Polarity};
use crate::geometry::Shapes;

/// Fingers of two members in common-centroid pairs, `AABB` repeated and mirrored.
fn centroid(fingers: u32) -> String {
    let pairs = (fingers / 2) as usize;
    let half: String = (0..pairs).map(|k| if k % 2 == 0 { "AB" } else { "BA" }).collect();
    half.chars().flat_map(|c| [c, c]).collect()
}

/// S1 or S2: the switch's decision core without mirrors. The amplifier's output sinks `A*|e|`
/// from X and a copy of IPEAK sources `h` into it. The PMOS follower passes the positive part of
/// `h - A*|e|` to OUT, and the NMOS follower draws the negative part from LIM, which a PMOS
/// source on the line PL feeds from VDD with a current limit, so that the discarded part is drawn once
/// and stays bounded when the amplified current far exceeds `h` (design review R16, R48). Past
/// the limit X falls and the amplifier's output leaves its compliance, where this side's output
/// is zero anyway.
#[derive(Clone, Debug, PartialEq)]
pub struct Rectifier {
    pub core: DecisionCore,
    /// The limit, in units of the LBF's PMOS lines.
    pub limit: Mos,
}

impl Rectifier {
    pub fn new() -> Rectifier {
        Rectifier { core: DecisionCore::new(), limit: Mos::new(4000, 4000, 4) }
    }
}

impl Default for Rectifier {
    fn default() -> Rectifier {
        Rectifier::new()
    }
}

impl Schematic for Rectifier {
    fn name(&self) -> String {
        "rectifier".into()
    }

    fn ports(&self) -> Vec<&'static str> {
        vec!["VDD", "VSS", "X", "OUT", "VS", "PL"]
    }

    fn devices(&self) -> Vec<Device> {
        let mut devices = self.core.devices("OUT", "LIM");
        devices.push(Device::new("MPL", Polarity::P, self.limit, "LIM", "PL", "VDD"));
        devices
    }
}

impl Layout for Rectifier {
    fn layout(&self) -> Result<Shapes, String> {
        Err("the rectifier has no layout yet".into())
    }

    fn drawn(&self) -> bool {
        false
    }
}

/// The output stage: VS steers the active side's rectified current into one shared NMOS mirror
/// and the other side's into a dump diode of the same size (design review R13), so both sides
/// reach the output through the same devices and the output does not step at the knot. The
/// mirror's output is a self-cascode whose upper device is doubled, one for IOUTP and one for
/// IOUTN; WSIGN passes the mirror's gate to one of them and holds the other's gate at VSS (R15).
#[derive(Clone, Debug, PartialEq)]
pub struct OutputSwitch {
    /// The four series switches, NMOS with their gates on VS or VSB.
    pub switch: Mos,
    /// Lower devices of the mirror, its dump and its output: long, for matching and for a
    /// high output resistance.
    pub mirror: Mos,
    /// Upper devices on the same gate, wide and long, so that the lower drains sit a few UT up
    /// and the output current follows the pin voltage little: at 1.8 uA and tt 27 C, 6/1 um
    /// uppers over 4/8 um lowers moved the output 2.1 % from VDD/2 to VDD, these 0.49 %.
    pub cascode: Mos,
    /// The WSIGN inverter and the gate switches.
    pub logic_n: Mos,
    pub logic_p: Mos,
}

impl OutputSwitch {
    pub fn new() -> OutputSwitch {
        OutputSwitch {
            switch: Mos::new(1000, 500, 1),
            mirror: Mos::new(4000, 16_000, 2),
            cascode: Mos::new(24_000, 4000, 2),
            logic_n: Mos::new(420, 2000, 1),
            logic_p: Mos::new(420, 2000, 1),
        }
    }

    /// The mirror's lower devices with the dump's, in one strip: diode, output, dump.
    pub fn strips(&self) -> Vec<Strip> {
        use Polarity::N;
        vec![
            Strip {
                members: vec![
                    Device::new("MMD", N, self.mirror, "DL", "D", "VSS"),
                    Device::new("MMO", N, self.mirror, "OL", "D", "VSS"),
                ],
                order: centroid(self.mirror.fingers),
                dummy: "MMX".into(),
            },
            Strip {
                members: vec![Device::new("MDD", N, self.mirror, "UL", "U", "VSS")],
                order: "A".repeat(self.mirror.fingers as usize),
                dummy: "MDX".into(),
            },
        ]
    }

    fn singles(&self) -> Vec<Device> {
        use Polarity::{N, P};
        vec![
            // output switches: the left side (RL) is active for VS low, the right (RR) for VS high
            Device::new("MSLM", N, self.switch, "RL", "VSB", "D"),
            Device::new("MSLD", N, self.switch, "RL", "VS", "U"),
            Device::new("MSRM", N, self.switch, "RR", "VS", "D"),
            Device::new("MSRD", N, self.switch, "RR", "VSB", "U"),
            // the upper devices of the mirror's diode and of the dump diode
            Device::new("MMDC", N, self.cascode, "D", "D", "DL"),
            Device::new("MDDC", N, self.cascode, "U", "U", "UL"),
            // the two output cascodes on the mirror's output
            Device::new("MOP", N, self.cascode, "IOUTP", "GP", "OL"),
            Device::new("MON", N, self.cascode, "IOUTN", "GN", "OL"),
            // WSIGN: WB is its inverse; GP follows D when WSIGN is high, GN when it is low
            Device::new("MWN", N, self.logic_n, "WB", "WSIGN", "VSS"),
            Device::new("MWP", P, self.logic_p, "WB", "WSIGN", "VDD"),
            Device::new("MTPN", N, self.logic_n, "GP", "WSIGN", "D"),
            Device::new("MTPP", P, self.logic_p, "GP", "WB", "D"),
            Device::new("MTPL", N, self.logic_n, "GP", "WB", "VSS"),
            Device::new("MTNN", N, self.logic_n, "GN", "WB", "D"),
            Device::new("MTNP", P, self.logic_p, "GN", "WSIGN", "D"),
            Device::new("MTNL", N, self.logic_n, "GN", "WSIGN", "VSS"),
        ]
    }
}

impl Default for OutputSwitch {
    fn default() -> OutputSwitch {
        OutputSwitch::new()
    }
}

impl Schematic for OutputSwitch {
    fn name(&self) -> String {
        "output_switch".into()
    }

    fn ports(&self) -> Vec<&'static str> {
        vec!["VDD", "VSS", "RL", "RR", "VS", "VSB", "WSIGN", "IOUTP", "IOUTN"]
    }

    fn devices(&self) -> Vec<Device> {
        let mut devices = self.singles();
        for strip in self.strips() {
            devices.extend(strip.devices().expect("the output stage's strips are well formed"));
        }
        devices
    }
}

impl Layout for OutputSwitch {
    fn layout(&self) -> Result<Shapes, String> {
        Err("the output stage has no layout yet".into())
    }

    fn drawn(&self) -> bool {
        false
    }
}

/// The LBF cell: S0, the two amplifiers, S1 and S2, the output stage, the input mirrors and the
/// bias, with the ports of the plan.
///
/// The input mirrors fold from VDD (design review R50). A PMOS line on PB, fed by the bias's IBL
/// sink, sources I0 into IKNOT's NMOS diode and I0 into S0's node X; the diode's copy then takes
/// I0 + IKNOT out of X, so X receives IIN - IKNOT. I0 exceeds the largest |IKNOT| at every corner,
/// so the diode never runs dry. IPEAK enters an NMOS diode whose copy feeds a PMOS diode, and two
/// copies of that source `h` into X of S1 and of S2.
///
/// X moves by some 0.3 V once S0 conducts, and the fold's two devices on it carry over 1.5 uA
/// each, so plain copies took up to 22 nA of a 100 nA input at tt -40 C (0.8 nA with cascodes).
/// Every device of the fold and of IPEAK's mirrors therefore has a cascode, with gates on VCN
/// and VCP, two bias levels that a small branch off the PMOS line sets a few tenths of a volt
/// past the cascoded devices' own gates. Uncascoded, IPEAK's copies put the peak 5 % high at
/// 50 nA (tt 27 C), where the NMOS copy sat 0.35 V further from its diode's drain voltage.
///
/// Each VS transition wakes one amplifier and puts the other to sleep, and X of S1 and S2 and the
/// rectifiers' LIM nodes swing from rail to rail meanwhile. Nothing that they touch may reach S0's
/// node X, or the charge undoes a decision of a nanoampere or two and VS toggles. So the fold
/// (PB, VCN, VCP) feeds nothing on the rectifiers' side: IPEAK's cascodes take their levels VCNH
/// and VCPH from a branch of their own, and the rectifiers' limits hang on a line PL of their
/// own, a one-unit copy of PB through an NMOS mirror (design review R82).
#[derive(Clone, Debug, PartialEq)]
pub struct Lbf {
    pub s0: CurrentSwitch,
    pub amplifier: CurrentAmplifier,
    pub rectifier: Rectifier,
    pub output: OutputSwitch,
    pub bias: Bias,
    /// Unit of the PMOS line: its diode, the two I0 sources, the PMOS diode of IPEAK and its copies.
    pub unit_p: Mos,
    /// Unit of the NMOS diodes of IKNOT and IPEAK and their copies.
    pub unit_n: Mos,
    /// Fingers of the PB diode and of each I0 source. I0 is the bias's IBL times their ratio.
    pub line_fingers: u32,
    pub fold_fingers: u32,
    /// Fingers of each IKNOT and IPEAK mirror device.
    pub knot_fingers: u32,
    pub peak_fingers: u32,
    /// The VSB inverter, long against crowbar current in S0's dead zone.
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    /// Cascodes of the fold, wide so that they leave the copies under them most of their VCN or
    /// VCP, and the long diodes that set VCN and VCP from one unit of the PMOS line.
    pub cascode_n: Mos,
    pub cascode_p: Mos,
    pub level_n: Mos,
    pub level_p: Mos,
}

impl Lbf {
    pub fn new() -> Lbf {
        Lbf {
            s0: CurrentSwitch::new(SwitchVariant::Feedback),
            amplifier: CurrentAmplifier::new(),
            rectifier: Rectifier::new(),
            output: OutputSwitch::new(),
            bias: Bias::new(),
            unit_p: Mos::new(4000, 4000, 1),
            unit_n: Mos::new(2000, 4000, 1),
            line_fingers: 4,
            fold_fingers: 6,
            knot_fingers: 4,
            peak_fingers: 4,
            inverter_n: Mos::new(420, 8000, 1),
            inverter_p: Mos::new(420, 4000, 1),
            cascode_n: Mos::new(4000, 1000, 2),
            cascode_p: Mos::new(8000, 1000, 2),
            level_n: Mos::new(420, 8000, 1),
            level_p: Mos::new(420, 8000, 1),
        }
    }

    fn sized(unit: Mos, fingers: u32) -> Mos {
        Mos::new(unit.width, unit.length, fingers)
    }

    pub fn strips(&self) -> Vec<Strip> {
        use Polarity::{N, P};
        let p = |fingers| Lbf::sized(self.unit_p, fingers);
        let knot = Lbf::sized(self.unit_n, self.knot_fingers);
        let peak_n = Lbf::sized(self.unit_n, self.peak_fingers);
        let peak_p = p(self.peak_fingers);
        let mut strips = vec![
            // the PMOS line and the two I0 sources
            Strip {
                members: vec![
                    Device::new("MPB", P, p(self.line_fingers), "PBM", "PB", "VDD"),
                    Device::new("MPK", P, p(self.fold_fingers), "PKM", "PB", "VDD"),
                    Device::new("MPX", P, p(self.fold_fingers), "PXM", "PB", "VDD"),
                ],
                order: String::new(),
                dummy: "MPBX".into(),
            },
            // IKNOT's diode and its copy out of X
            Strip {
                members: vec![
                    Device::new("MNK", N, knot, "KNM", "IKNOT", "VSS"),
                    Device::new("MNKO", N, knot, "XM", "IKNOT", "VSS"),
                ],
                order: centroid(self.knot_fingers),
                dummy: "MNKX".into(),
            },
            // IPEAK's diode and its copy into the PMOS diode
            Strip {
                members: vec![
                    Device::new("MNH", N, peak_n, "HNM", "IPEAK", "VSS"),
                    Device::new("MNHO", N, peak_n, "HM", "IPEAK", "VSS"),
                ],
                order: centroid(self.peak_fingers),
                dummy: "MNHX".into(),
            },
            // the PMOS diode of IPEAK and the copies into X of S1 and S2
            Strip {
                members: vec![
                    Device::new("MPH", P, peak_p, "PHM", "PH", "VDD"),
                    Device::new("MPH1", P, peak_p, "P1M", "PH", "VDD"),
                    Device::new("MPH2", P, peak_p, "P2M", "PH", "VDD"),
                ],
                order: String::new(),
                dummy: "MPHX".into(),
            },
        ];
        for strip in &mut strips {
            if strip.order.is_empty() {
                strip.order = interleave(&strip.members);
            }
        }
        strips
    }
}

impl Default for Lbf {
    fn default() -> Lbf {
        Lbf::new()
    }
}

impl Schematic for Lbf {
    fn name(&self) -> String {
        "lbf".into()
    }

    fn ports(&self) -> Vec<&'static str> {
        vec![
            "VDD", "VSS", "IIN", "IKNOT", "IPEAK", "VCL", "VCR", "ITRIML", "ITRIMR", "WSIGN", "IOUTP", "IOUTN", "VS",
        ]
    }

    fn devices(&self) -> Vec<Device> {
        use Polarity::{N, P};
        let mut devices = vec![
            Device::new("MVN", N, self.inverter_n, "VSB", "VS", "VSS"),
            Device::new("MVP", P, self.inverter_p, "VSB", "VS", "VDD"),
            // cascodes of the fold and of the PB diode; IIN is S0's node X itself, and IKNOT's pin
            // is the gate of its own diode
            Device::new("MPBC", P, self.cascode_p, "PB", "VCP", "PBM"),
            Device::new("MPKC", P, self.cascode_p, "IKNOT", "VCP", "PKM"),
            Device::new("MPXC", P, self.cascode_p, "IIN", "VCP", "PXM"),
            Device::new("MNKC", N, self.cascode_n, "IKNOT", "VCN", "KNM"),
            Device::new("MNKOC", N, self.cascode_n, "IIN", "VCN", "XM"),
            // cascodes of IPEAK's mirrors, so that its copies see the diodes' drain voltages
            Device::new("MNHC", N, self.cascode_n, "IPEAK", "VCNH", "HNM"),
            Device::new("MNHOC", N, self.cascode_n, "PH", "VCNH", "HM"),
            Device::new("MPHC", P, self.cascode_p, "PH", "VCPH", "PHM"),
            Device::new("MPH1C", P, self.cascode_p, "X1", "VCPH", "P1M"),
            Device::new("MPH2C", P, self.cascode_p, "X2", "VCPH", "P2M"),
            // the cascodes' gate levels, each pair from one unit of the PMOS line: the fold's and
            // IPEAK's, whose copies sit on X1 and X2
            Device::new("MPCN", P, self.unit_p, "VCN", "PB", "VDD"),
            Device::new("MNCB", N, self.level_n, "VCN", "VCN", "VSS"),
            Device::new("MNCP", N, self.level_n, "VCP", "VCN", "VSS"),
            Device::new("MPCB", P, self.level_p, "VCP", "VCP", "VDD"),
            Device::new("MPCNH", P, self.unit_p, "VCNH", "PB", "VDD"),
            Device::new("MNCBH", N, self.level_n, "VCNH", "VCNH", "VSS"),
            Device::new("MNCPH", N, self.level_n, "VCPH", "VCNH", "VSS"),
            Device::new("MPCBH", P, self.level_p, "VCPH", "VCPH", "VDD"),
            // the rectifiers' limit line PL: one unit of PB into an NMOS diode, whose copy feeds
            // PL's diode
            Device::new("MPLS", P, self.unit_p, "NL", "PB", "VDD"),
            Device::new("MNL", N, self.unit_n, "NL", "NL", "VSS"),
            Device::new("MNLO", N, self.unit_n, "PL", "NL", "VSS"),
            Device::new("MPLD", P, self.unit_p, "PL", "PL", "VDD"),
        ];
        for strip in self.strips() {
            devices.extend(strip.devices().expect("the LBF's strips are well formed"));
        }
        devices
    }

    fn instances(&self) -> Vec<Instance> {
        // S0: OUTP sinks the positive part of e from the right amplifier's input, OUTN sources
        // the negative part into the left one's. The right amplifier is enabled by VS and the
        // left by VSB (R49). Both sign pins take VSB: with this amplifier a high sign pin makes
        // OUT sink what IN takes in, so the left one (its input sourced) needs it high at VS low
        // and the right one (its input sunk) low at VS high; both then sink A*|e| from X of their
        // rectifier.
        let build = || -> Result<Vec<Instance>, String> {
            Ok(vec![
                Instance::new("S0", &self.s0, &["VDD", "VSS", "IIN", "INR", "INL", "VS"])?,
                Instance::new(
                    "AL",
                    &self.amplifier,
                    &["VDD", "VSS", "INL", "X1", "VCL", "VSB", "VSB", "IBQL", "IBPL", "ITRIML"],
                )?,
                Instance::new(
                    "AR",
                    &self.amplifier,
                    &["VDD", "VSS", "INR", "X2", "VCR", "VSB", "VS", "IBQR", "IBPR", "ITRIMR"],
                )?,
                Instance::new("S1", &self.rectifier, &["VDD", "VSS", "X1", "RL", "VS1", "PL"])?,
                Instance::new("S2", &self.rectifier, &["VDD", "VSS", "X2", "RR", "VS2", "PL"])?,
                Instance::new(
                    "OS",
                    &self.output,
                    &["VDD", "VSS", "RL", "RR", "VS", "VSB", "WSIGN", "IOUTP", "IOUTN"],
                )?,
                Instance::new("B", &self.bias, &["VDD", "VSS", "IBQL", "IBQR", "IBPL", "IBPR", "PB"])?,
            ])
        };
        build().expect("the LBF's instances match their cells' ports")
    }
}

impl Layout for Lbf {
    fn layout(&self) -> Result<Shapes, String> {
        Err("the LBF cell has no layout yet".into())
    }

    fn drawn(&self) -> bool {
        false
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::views::spice::subcircuit;

    #[test]
    fn centroid_orders_pairs() {
        assert_eq!(centroid(2), "AABB");
        assert_eq!(centroid(4), "AABBBBAA");
    }

    #[test]
    fn instances_take_every_port_of_their_cells() {
        let lbf = Lbf::new();
        let text = subcircuit(&lbf);
        assert!(text.contains("XAL VDD VSS INL X1 VCL VSB VSB IBQL IBPL ITRIML current_amplifier\n"), "{text}");
        assert!(text.contains("XB VDD VSS IBQL IBQR IBPL IBPR PB bias\n"), "{text}");
        assert!(text.contains("XS0 VDD VSS IIN INR INL VS current_switch_feedback\n"), "{text}");
    }

    #[test]
    fn a_wrong_net_count_is_refused() {
        assert!(Instance::new("S", &Rectifier::new(), &["VDD", "VSS"]).is_err());
    }

    #[test]
    fn the_fold_joins_iin_and_iknot_diode() {
        let devices = Lbf::new().devices();
        let net = |name: &str| {
            let device = devices.iter().find(|d| d.name == name).unwrap();
            (device.drain.as_str(), device.gate.as_str(), device.source.as_str())
        };
        assert_eq!(net("MNKO"), ("XM", "IKNOT", "VSS"));
        assert_eq!(net("MNKOC"), ("IIN", "VCN", "XM"));
        assert_eq!(net("MPXC"), ("IIN", "VCP", "PXM"));
        assert_eq!(net("MNKC"), ("IKNOT", "VCN", "KNM"));
    }

    #[test]
    fn nothing_on_the_rectifiers_side_shares_a_line_with_the_fold() {
        // the fold's lines PB, VCN and VCP gate only the fold, the PB diode and the level
        // branches; IPEAK's cascodes and the rectifiers' limits take lines of their own
        let lbf = Lbf::new();
        let devices = lbf.devices();
        let on = |net: &str| -> Vec<String> {
            // a strip's fingers are named MEMBER_N
            let mut names: Vec<String> = devices
                .iter()
                .filter(|d| d.gate == net)
                .map(|d| d.name.split('_').next().unwrap_or_default().to_string())
                .collect();
            names.dedup();
            names
        };
        assert_eq!(on("VCP"), ["MPBC", "MPKC", "MPXC", "MPCB"]);
        assert_eq!(on("VCN"), ["MNKC", "MNKOC", "MNCB", "MNCP"]);
        assert_eq!(on("VCPH"), ["MPHC", "MPH1C", "MPH2C", "MPCBH"]);
        let fold_side = ["MPCN", "MPCNH", "MPLS", "MPB", "MPK", "MPX"];
        assert!(on("PB").iter().all(|d| fold_side.contains(&d.as_str())), "{:?}", on("PB"));
        let text = subcircuit(&lbf);
        assert!(text.contains("XS1 VDD VSS X1 RL VS1 PL rectifier\n"), "{text}");
        assert!(text.contains("XS2 VDD VSS X2 RR VS2 PL rectifier\n"), "{text}");
    }
}
