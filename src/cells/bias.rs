//! Bias of the LBF cell: a beta multiplier on a res_xhigh_po resistor, with a start-up branch and
//! mirrored outputs.
//!
//! MN1 is a diode and MN2, K times wider, has the resistor under its source. A PMOS mirror forces
//! equal currents in both, so the resistor carries the difference of their gate voltages (n UT ln K
//! in weak inversion, somewhat more in the moderate inversion where these devices run), and the
//! reference is that over R. The PMOS mirror's gate (PB) and MN1's gate (NB) drive the outputs.

use super::{Device, Layout, Schematic, Strip, channel};
use crate::devices::resistor::{self, Resistor};
use crate::devices::{Mos, Polarity};
use crate::geometry::{self, Rect, Shapes};
use crate::pdk;

/// Which way an output's current flows at its pin.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    /// From VDD out of the pin, through a PMOS of the mirror on PB.
    Source,
    /// Into the pin to VSS, through an NMOS of the mirror on NB.
    Sink,
}

/// A mirrored output. Its current is the reference times `units` over the reference's own units,
/// each unit a pair of fingers of the mirror's unit device.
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

/// Sizes of the bias, nm.
///
/// The amplifier's sizing accepts Iq, the current into IBQ, from 1.0 to 1.5 uA, the plan's window:
/// at its low end four times Iq covers an input of 2 uA twice over, and at its high end the
/// amplifier's supply budget still holds. The IBQ outputs carry the reference itself, so the
/// reference's window is the same. The reference of a beta multiplier goes with temperature over
/// R, so it spreads about 1.9 to 1 over the nine points and cannot stay inside a window of 1.5
/// to 1. The resistor is sized so that the coldest, slowest point still gives 1 uA.
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    /// Unit finger of both NMOS mirrors and of the PMOS mirror, long for matching.
    pub unit_n: Mos,
    pub unit_p: Mos,
    /// Units of MN1 and of each PMOS branch of the reference.
    pub reference_units: u32,
    /// MN2, K times MN1.
    pub multiplier: Mos,
    pub resistor: Resistor,
    /// Start-up: a weak pull-up on SU that NB turns down, a pull-down that NB turns on, and the
    /// device that pulls PB into NB while SU is high.
    pub startup_pull_up: Mos,
    pub startup_pull_down: Mos,
    pub startup_kick: Mos,
    pub outputs: Vec<Output>,
}

impl Bias {
    /// The bias of one LBF cell: Iq and the tail current for each of the two amplifiers.
    pub fn new() -> Bias {
        Bias {
            unit_n: Mos::new(1000, 4000, 1),
            unit_p: Mos::new(1000, 4000, 1),
            reference_units: 2,
            multiplier: Mos::new(4000, 4000, 4),
            resistor: Resistor::new("REF", "S", "VSS", 350, 7200),
            startup_pull_up: Mos::new(420, 20_000, 1),
            startup_pull_down: Mos::new(1000, 1000, 1),
            startup_kick: Mos::new(420, 1000, 1),
            outputs: vec![
                Output::new("IBQL", Direction::Source, 2),
                Output::new("IBQR", Direction::Source, 2),
                Output::new("IBPL", Direction::Sink, 1),
                Output::new("IBPR", Direction::Sink, 1),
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

    /// MN2 and the start-up, drawn one by one.
    fn singles(&self) -> Vec<Device> {
        use Polarity::{N, P};
        vec![
            Device::new("MN2", N, self.multiplier, "PB", "NB", "S"),
            Device::new("MSP", P, self.startup_pull_up, "SU", "NB", "VDD"),
            Device::new("MSN", N, self.startup_pull_down, "SU", "NB", "VSS"),
            Device::new("MSK", N, self.startup_kick, "PB", "SU", "NB"),
        ]
    }

    /// The NMOS mirror on NB (MN1 and the sinks) and the PMOS mirror on PB (its diode, the branch
    /// into MN1 and the sources), each one strip with its units interleaved.
    pub fn strips(&self) -> Vec<Strip> {
        use Polarity::{N, P};
        let mut nmos = vec![Device::new("MN1", N, self.unit(N, self.reference_units), "NB", "NB", "VSS")];
        let mut pmos = vec![
            Device::new("MP1", P, self.unit(P, self.reference_units), "PB", "PB", "VDD"),
            Device::new("MP2", P, self.unit(P, self.reference_units), "NB", "PB", "VDD"),
        ];
        for output in &self.outputs {
            let name = format!("M{}", output.name);
            match output.direction {
                Direction::Sink => nmos.push(Device::new(&name, N, self.unit(N, output.units), output.name, "NB", "VSS")),
                Direction::Source => pmos.push(Device::new(&name, P, self.unit(P, output.units), output.name, "PB", "VDD")),
            }
        }
        vec![
            Strip { order: interleave(&nmos), members: nmos, dummy: "MNX".into() },
            Strip { order: interleave(&pmos), members: pmos, dummy: "MPX".into() },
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
fn interleave(members: &[Device]) -> String {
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
        vec![self.resistor.clone()]
    }
}

/// Resistor poly to the ring's tap: poly.9 asks for 0.48 um, and the resistor's implants reach
/// 0.46 um past its poly.
const RESISTOR_GAP: i64 = 1000;
/// Width of the met1 that ties the resistor's lower head to the ring.
const TIE_WIDTH: i64 = 300;
/// From the ring's outer edge to the middle of its tap, where its met1 runs.
const TAP_HALF: i64 = crate::devices::TAP_WIDTH / 2;

impl Layout for Bias {
    /// The transistors in a channel block, and the resistor beside its right side: the upper head
    /// on the track of S, carried out over the ring, and the lower head tied to the ring.
    fn layout(&self) -> Result<Shapes, String> {
        let block = channel::draw_with_exits(&self.singles(), &self.strips(), &self.ports(), &["S"])?;
        let mut shapes = block.shapes;
        let ring = shapes.bbox_of(&[pdk::TAP]).ok_or("a block without its ring")?;
        let track = block.tracks["S"];
        let track_y = track.centre().1;

        let mut drawn = resistor::draw(&self.resistor)?;
        let x = pdk::snap_up(ring.x1 + RESISTOR_GAP);
        let upper = drawn.second.centre().1;
        let y = pdk::snap_up(track_y - upper);
        drawn.shapes.shift(x, y);
        let first = drawn.first.shift(x, y);
        let second = drawn.second.shift(x, y);
        shapes.extend(drawn.shapes);

        // upper head onto the track
        let head_x = second.centre().0;
        shapes.add(pdk::MET2, Rect::new(track.x1 - pdk::GRID, track.y0, head_x, track.y1));
        geometry::via1(&mut shapes, head_x, track_y);

        // lower head to the ring's right side, along the bottom where the head sits below the ring
        let tie_x = ring.x1 - TAP_HALF;
        let tie_y = first.centre().1;
        shapes.add(pdk::MET1, Rect::new(tie_x - TIE_WIDTH / 2, tie_y - TIE_WIDTH / 2, first.x1, tie_y + TIE_WIDTH / 2));
        if tie_y < ring.y0 + TAP_HALF {
            shapes.add(
                pdk::MET1,
                Rect::new(tie_x - TIE_WIDTH / 2, tie_y - TIE_WIDTH / 2, tie_x + TIE_WIDTH / 2, ring.y0 + TAP_HALF),
            );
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
        assert_eq!(fingers("MN1"), 4);
        assert_eq!(fingers("MIBQL"), 4);
        assert_eq!(fingers("MIBPL"), 2);
        assert_eq!(bias.ports(), vec!["VDD", "VSS", "IBQL", "IBQR", "IBPL", "IBPR"]);
    }

    #[test]
    fn a_new_output_needs_no_new_code() {
        let mut bias = Bias::new();
        bias.outputs.push(Output::new("ISW", Direction::Sink, 3));
        let devices = bias.devices();
        let added = devices.iter().find(|d| d.name == "MISW").unwrap();
        assert_eq!((added.size.fingers, added.drain.as_str(), added.gate.as_str()), (6, "ISW", "NB"));
        for strip in bias.strips() {
            strip.check().unwrap();
            strip.fingers().unwrap();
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
