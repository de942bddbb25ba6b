//! Bias of the LBF cell: the sum of a beta multiplier (PTAT) and a VGS over R core (CTAT),
//! weighted so that their temperature slopes cancel, mirrored to typed outputs.
//!
//! The beta multiplier's resistor carries the difference of the gate voltages of MN1 and the
//! wider MN2. In the CTAT core the follower MC2 holds MC1's gate-source voltage over R2, and MPD
//! returns that current to MC1. NMOS copies of MN1 and MC1 add the two parts in the PMOS diode PS,
//! which drives the sourcing outputs, and a copy from PS into the NMOS diode NS drives the sinks.

use super::{Device, Layout, Schematic, Strip, channel};
use crate::devices::resistor::{self, Resistor};
use crate::devices::{Mos, Polarity};
use crate::geometry::{self, Rect, Shapes};
use crate::pdk;

/// Which way an output's current flows at its pin.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    /// From VDD out of the pin, through a PMOS on PS.
    Source,
    /// Into the pin to VSS, through an NMOS on NS.
    Sink,
}

/// A mirrored output of `units` unit pairs. A source carries the reference (the current in PS)
/// times `units` over PS's own units; a sink carries half of that, since NS takes half of PS.
#[derive(Clone, Debug, PartialEq)]
pub struct Output {
    pub name: &'static str,
    pub direction: Direction,
    pub units: u32,
}

impl Output {
    pub fn new(name: &'static str, direction: Direction, units: u32) -> Output {
        Output { name, direction, units }
    }
}

/// Sizes of the bias, nm. Counts are unit pairs, two fingers each. MN2 is 32 times MN1 by W/L.
///
/// The amplifiers accept Iq from 1.0 to 1.5 uA. A beta multiplier alone goes with T over R and
/// spreads 1.9 to 1 over the nine points. A VGS over R falls with temperature, so about four
/// parts of it to one of the beta multiplier keep the sum flat within a few percent; the
/// resistor's corners (1.35 to 1) are then most of the spread that is left.
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    /// Unit of the PTAT core and of the output mirrors.
    pub unit_n: Mos,
    pub unit_p: Mos,
    /// MC1 and its copy into the sum: wide, so that VGS sits near the threshold and leaves MC2
    /// its drain voltage under the PMOS diode at ss -40 C.
    pub ctat_n: Mos,
    /// The CTAT core's PMOS diode and its copy into MC1, wide for the same headroom.
    pub ctat_p: Mos,
    pub multiplier: Mos,
    /// Follower of the CTAT core, wide so that MC1's drain keeps its headroom.
    pub follower: Mos,
    /// Permanent injection of some 30 nA into MC1's drain, so that the CTAT core has no state
    /// without current once the beta multiplier runs. Long, so that it stays a few percent of
    /// MC1's current.
    pub injection: Mos,
    /// NMOS capacitor on MC1's drain, the CTAT loop's dominant pole: about 1.5 pF, for some 67
    /// degrees of phase margin (0.77 pF left about 49).
    pub capacitor: Mos,
    /// Wide upper device over each finger of the sinks and of their diode, a self-cascode that
    /// holds IBP within 1 % from 0.8 to 1.4 V at its pin.
    pub sink_cascode: Mos,
    pub reference_units: u32,
    pub ctat_units: u32,
    /// Units of MPC and of MPD: 8 um fingers, because a taller pfet leaves the well tap
    /// further than latch-up allows.
    pub ctat_p_units: u32,
    /// Units of each part in the sum, and of the sum's PMOS diode and its copy into NS.
    pub ptat_sum_units: u32,
    pub ctat_sum_units: u32,
    pub sum_units: u32,
    pub turn_units: u32,
    /// R1 of the beta multiplier and R2 of the CTAT core, in segments of 0.35 um res_xhigh_po.
    pub ptat_resistor: Vec<Resistor>,
    pub ctat_resistor: Vec<Resistor>,
    /// Start-up: a weak pull-up on SU that NB turns down, a pull-down that NB turns on, and the
    /// device that pulls PB into NB while SU is high.
    pub startup_pull_up: Mos,
    pub startup_pull_down: Mos,
    pub startup_kick: Mos,
    pub outputs: Vec<Output>,
}

impl Bias {
    /// The bias of one LBF cell: Iq and the tail current for each of the two amplifiers, and IBL,
    /// which feeds the PMOS line of the LBF's input mirrors and rectifier limits.
    pub fn new() -> Bias {
        Bias {
            unit_n: Mos::new(1000, 4000, 1),
            unit_p: Mos::new(1000, 4000, 1),
            ctat_n: Mos::new(8000, 2000, 1),
            ctat_p: Mos::new(8000, 2000, 1),
            multiplier: Mos::new(8000, 4000, 8),
            follower: Mos::new(8000, 1000, 1),
            injection: Mos::new(420, 20_000, 1),
            capacitor: Mos::new(8000, 6000, 4),
            sink_cascode: Mos::new(8000, 2000, 1),
            reference_units: 1,
            ctat_units: 1,
            ctat_p_units: 2,
            ptat_sum_units: 1,
            ctat_sum_units: 2,
            sum_units: 2,
            turn_units: 1,
            ptat_resistor: resistor::chain("P", "S", "VSS", 350, 9500, 5),
            ctat_resistor: resistor::chain("C", "A", "VSS", 350, 12_350, 13),
            startup_pull_up: Mos::new(420, 20_000, 1),
            startup_pull_down: Mos::new(1000, 1000, 1),
            startup_kick: Mos::new(420, 1000, 1),
            outputs: vec![
                Output::new("IBQL", Direction::Source, 2),
                Output::new("IBQR", Direction::Source, 2),
                Output::new("IBPL", Direction::Sink, 1),
                Output::new("IBPR", Direction::Sink, 1),
                Output::new("IBL", Direction::Sink, 2),
            ],
        }
    }

    fn unit(&self, polarity: Polarity, units: u32) -> Mos {
        let unit = match polarity {
            Polarity::N => self.unit_n,
            Polarity::P => self.unit_p,
        };
        Mos::new(unit.width, unit.length, 2 * units)
    }

    /// MN2, the CTAT follower, the injection, the capacitor, the start-up and the sinks'
    /// cascodes, drawn one by one.
    fn singles(&self) -> Vec<Device> {
        use Polarity::{N, P};
        let cascodes = self.outputs.iter().filter(|o| o.direction == Direction::Sink).map(|o| {
            Device::new(&format!("M{}C", o.name), N, self.sink_cascode, o.name, "NS", &format!("X{}", o.name))
        });
        let mut singles = vec![
            Device::new("MN2", N, self.multiplier, "PB", "NB", "S"),
            Device::new("MC2", N, self.follower, "PC", "B", "A"),
            Device::new("MPI", P, self.injection, "B", "PB", "VDD"),
            Device::new("MCB", N, self.capacitor, "VSS", "B", "VSS"),
            Device::new("MNSC", N, self.sink_cascode, "NS", "NS", "XNS"),
            Device::new("MSP", P, self.startup_pull_up, "SU", "NB", "VDD"),
            Device::new("MSN", N, self.startup_pull_down, "SU", "NB", "VSS"),
            Device::new("MSK", N, self.startup_kick, "PB", "SU", "NB"),
        ];
        singles.extend(cascodes);
        singles
    }

    /// The matched groups, each one strip with its units interleaved: the NMOS on NB (MN1 and the
    /// PTAT part of the sum), on A (MC1 and the CTAT part), on NS (its diode and the sinks), and
    /// the PMOS on PB, on PC and on PS (its diode, the copy into NS and the sources).
    pub fn strips(&self) -> Vec<Strip> {
        use Polarity::{N, P};
        let ctat_pair = Mos::new(self.ctat_p.width, self.ctat_p.length, 2 * self.ctat_p_units);
        let ctat = |units: u32| Mos::new(self.ctat_n.width, self.ctat_n.length, 2 * units);
        let nb = vec![
            Device::new("MN1", N, self.unit(N, self.reference_units), "NB", "NB", "VSS"),
            Device::new("MSUMP", N, self.unit(N, self.ptat_sum_units), "PS", "NB", "VSS"),
        ];
        let a = vec![
            Device::new("MC1", N, ctat(self.ctat_units), "B", "A", "VSS"),
            Device::new("MSUMC", N, ctat(self.ctat_sum_units), "PS", "A", "VSS"),
        ];
        let mut ns = vec![Device::new("MNS", N, self.unit(N, self.turn_units), "XNS", "NS", "VSS")];
        let pb = vec![
            Device::new("MP1", P, self.unit(P, self.reference_units), "PB", "PB", "VDD"),
            Device::new("MP2", P, self.unit(P, self.reference_units), "NB", "PB", "VDD"),
        ];
        let pc = vec![
            Device::new("MPC", P, ctat_pair, "PC", "PC", "VDD"),
            Device::new("MPD", P, ctat_pair, "B", "PC", "VDD"),
        ];
        let mut ps = vec![
            Device::new("MPS", P, self.unit(P, self.sum_units), "PS", "PS", "VDD"),
            Device::new("MPT", P, self.unit(P, self.turn_units), "NS", "PS", "VDD"),
        ];
        for output in &self.outputs {
            let name = format!("M{}", output.name);
            match output.direction {
                Direction::Sink => ns.push(Device::new(&name, N, self.unit(N, output.units), &format!("X{}", output.name), "NS", "VSS")),
                Direction::Source => ps.push(Device::new(&name, P, self.unit(P, output.units), output.name, "PS", "VDD")),
            }
        }
        let strip = |members: Vec<Device>, dummy: &str| Strip { order: interleave(&members), members, dummy: dummy.into() };
        vec![
            strip(nb, "MNXB"),
            strip(a, "MNXA"),
            strip(ns, "MNXS"),
            strip(pb, "MPXB"),
            strip(pc, "MPXC"),
            strip(ps, "MPXS"),
        ]
    }
}

impl Default for Bias {
    fn default() -> Bias {
        Bias::new()
    }
}

/// Finger order of a strip: pairs of fingers, each time from the member with the most pairs
/// left, taking another member than the last where one is left, so that the units spread along
/// the strip.
pub(crate) fn interleave(members: &[Device]) -> String {
    let mut left: Vec<u32> = members.iter().map(|m| m.size.fingers / 2).collect();
    let mut order = String::new();
    let mut last: Option<usize> = None;
    while left.iter().any(|&n| n > 0) {
        let pick = (0..left.len())
            .filter(|&k| left[k] > 0 && Some(k) != last)
            .max_by_key(|&k| (left[k], std::cmp::Reverse(k)))
            .or(last)
            .unwrap();
        let letter = (b'A' + pick as u8) as char;
        order.push(letter);
        order.push(letter);
        left[pick] -= 1;
        last = Some(pick);
    }
    order
}

impl Schematic for Bias {
    fn name(&self) -> String {
        "bias".into()
    }

    fn ports(&self) -> Vec<&'static str> {
        let mut ports = vec!["VDD", "VSS"];
        ports.extend(self.outputs.iter().map(|o| o.name));
        ports
    }

    fn devices(&self) -> Vec<Device> {
        let mut devices = self.singles();
        for strip in self.strips() {
            devices.extend(strip.devices().expect("the bias strips are well formed"));
        }
        devices
    }

    fn resistors(&self) -> Vec<Resistor> {
        self.ptat_resistor.iter().chain(&self.ctat_resistor).cloned().collect()
    }
}

/// Resistor poly to the ring's tap: poly.9 asks for 0.48 um, and the resistor's implants reach
/// 0.46 um past its poly.
const RESISTOR_GAP: i64 = 1000;
/// Between the two chains, the same as between a chain's own segments.
const CHAIN_SPACE: i64 = 620;
/// Width of the met1 that ties the resistors' lower ends to the ring, and its space to the heads.
const TIE_WIDTH: i64 = 300;
const TIE_SPACE: i64 = 300;
/// From the ring's outer edge to the middle of its tap, where its met1 runs.
const TAP_HALF: i64 = crate::devices::TAP_WIDTH / 2;

impl Layout for Bias {
    /// The transistors in a channel block, and the two resistor chains beside its right side, R1
    /// then R2. Each chain's first head sits on its track (S, A), carried out over the ring, and
    /// the last heads join a bar below both chains that runs to the ring.
    fn layout(&self) -> Result<Shapes, String> {
        let block = channel::draw_with_exits(&self.singles(), &self.strips(), &self.ports(), &["S", "A"])?;
        let mut shapes = block.shapes;
        let ring = shapes.bbox_of(&[pdk::TAP]).ok_or("a block without its ring")?;

        let mut x = pdk::snap_up(ring.x1 + RESISTOR_GAP);
        let mut ends = Vec::new();
        for (chain, net) in [(&self.ptat_resistor, "S"), (&self.ctat_resistor, "A")] {
            let track = block.tracks[net];
            let track_y = track.centre().1;
            let mut drawn = resistor::draw_chain(chain)?;
            let y = pdk::snap_up(track_y - drawn.first.centre().1);
            drawn.shapes.shift(x, y);
            let first = drawn.first.shift(x, y);
            let last = drawn.last.shift(x, y);
            shapes.extend(drawn.shapes);

            // first head onto the track
            let head_x = first.centre().0;
            shapes.add(pdk::MET2, Rect::new(track.x1 - pdk::GRID, track.y0, head_x, track.y1));
            geometry::via1(&mut shapes, head_x, track_y);

            ends.push(last);
            x = last.x1 + CHAIN_SPACE;
        }

        // last heads down to a bar under both chains, and the bar to the ring's right side
        let tie_x = ring.x1 - TAP_HALF;
        let bar_top = ends.iter().map(|e| e.y0).min().unwrap() - TIE_SPACE;
        let bar = Rect::new(tie_x - TIE_WIDTH / 2, bar_top - TIE_WIDTH, ends.last().unwrap().x1, bar_top);
        shapes.add(pdk::MET1, bar);
        for end in &ends {
            shapes.add(pdk::MET1, Rect::new(end.x0, bar.y0, end.x1, end.y1));
        }
        let tie_y = bar.centre().1;
        if tie_y < ring.y0 + TAP_HALF {
            shapes.add(pdk::MET1, Rect::new(tie_x - TIE_WIDTH / 2, bar.y0, tie_x + TIE_WIDTH / 2, ring.y0 + TAP_HALF));
        }
        Ok(shapes)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn outputs_take_their_units() {
        let bias = Bias::new();
        let devices = bias.devices();
        let fingers = |name: &str| devices.iter().find(|d| d.name == name).unwrap().size.fingers;
        assert_eq!(fingers("MN1"), 2);
        assert_eq!(fingers("MPS"), 4);
        assert_eq!(fingers("MIBQL"), 4);
        assert_eq!(fingers("MNS"), 2);
        assert_eq!(fingers("MIBPL"), 2);
        assert_eq!(fingers("MIBL"), 4);
        assert_eq!(bias.ports(), vec!["VDD", "VSS", "IBQL", "IBQR", "IBPL", "IBPR", "IBL"]);
    }

    #[test]
    fn a_new_output_needs_no_new_code() {
        let mut bias = Bias::new();
        bias.outputs.push(Output::new("ISW", Direction::Sink, 3));
        let devices = bias.devices();
        let added = devices.iter().find(|d| d.name == "MISW").unwrap();
        assert_eq!((added.size.fingers, added.drain.as_str(), added.gate.as_str()), (6, "XISW", "NS"));
        let cascode = devices.iter().find(|d| d.name == "MISWC").unwrap();
        assert_eq!((cascode.drain.as_str(), cascode.source.as_str()), ("ISW", "XISW"));
        for strip in bias.strips() {
            strip.check().unwrap();
            strip.fingers().unwrap();
        }
    }

    #[test]
    fn both_resistors_end_on_vss_through_their_own_nodes() {
        let bias = Bias::new();
        let resistors = bias.resistors();
        assert_eq!(resistors.len(), 18);
        for (first, second) in [("S", "VSS"), ("A", "VSS")] {
            let chain: Vec<&Resistor> = resistors.iter().filter(|r| r.name.starts_with(if first == "S" { 'P' } else { 'C' })).collect();
            assert_eq!(chain.first().unwrap().first, first);
            assert_eq!(chain.last().unwrap().second, second);
            for pair in chain.windows(2) {
                assert_eq!(pair[0].second, pair[1].first);
            }
        }
    }

    #[test]
    fn interleave_spreads_pairs_in_any_member_order() {
        let n = |name: &str, pairs: u32| Device::new(name, Polarity::N, Mos::new(1000, 4000, 2 * pairs), name, "G", "VSS");
        assert_eq!(interleave(&[n("A", 2), n("B", 1), n("C", 1)]), "AABBAACC");
        assert_eq!(interleave(&[n("A", 1), n("B", 2), n("C", 1)]), "BBAABBCC");
        assert_eq!(interleave(&[n("A", 3)]), "AAAAAA");
    }
}
