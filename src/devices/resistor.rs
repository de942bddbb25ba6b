//! sky130_fd_pr__res_xhigh_po, the 2 kOhm/sq poly resistor, drawn along y with a contact head at
//! each end.

use crate::geometry::{Rect, Shapes};
use crate::pdk;

/// The widths that the kit models, nm. Magic extracts any other width as the generic device.
pub const WIDTHS: [i64; 5] = [350, 690, 1410, 2850, 5730];

/// Poly of a head past the resistor marker. Magic grows the head back 0.08 um into the marker
/// and wants 2.16 um of head in all.
const HEAD: i64 = 2080;
/// Contact slot of a head, 0.19 by 2.0 um, with 0.08 um of poly around it.
const SLOT_WIDTH: i64 = 190;
const SLOT_LENGTH: i64 = 2000;
const SLOT_ENC: i64 = 80;
const SLOT_SPACE: i64 = 520;
/// Implant and contact-implant margins around the poly, and the implant's least width.
const URPM_ENC: i64 = 200;
const URPM_WIDTH: i64 = 1270;
const PSDM_ENC: i64 = 110;
const NPC_ENC: i64 = 95;
/// mcons along a head: the first 0.2 um in from the slot's end, then every 0.8 um.
const MCON_FIRST: i64 = 200;
const MCON_PITCH: i64 = 800;

/// One resistor: its terminals and the size of its body (the marker), nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub first: String,
    pub second: String,
    pub width: i64,
    pub length: i64,
}

impl Resistor {
    pub fn new(name: &str, first: &str, second: &str, width: i64, length: i64) -> Resistor {
        Resistor { name: name.into(), first: first.into(), second: second.into(), width, length }
    }

    pub fn check(&self) -> Result<(), String> {
        if !WIDTHS.contains(&self.width) {
            return Err(format!(
                "resistor {}: {} nm is not one of the kit's widths {WIDTHS:?}",
                self.name, self.width
            ));
        }
        if self.length < self.width || self.length % pdk::GRID != 0 {
            return Err(format!("resistor {}: length {} nm", self.name, self.length));
        }
        Ok(())
    }

    /// The kit's subcircuit for this width, which takes the marker length alone.
    pub fn model(&self) -> String {
        let microns = self.width as f64 / 1000.0;
        format!("sky130_fd_pr__res_xhigh_po_{}", format!("{microns:.2}").replace('.', "p"))
    }

    /// The netlist line. The third terminal is the substrate.
    pub fn spice(&self) -> String {
        format!(
            "XR{} {} {} VSS {} l={}",
            self.name,
            self.first,
            self.second,
            self.model(),
            crate::devices::um(self.length)
        )
    }
}

/// A drawn resistor: its shapes with the marker's lower left corner at the origin, and the met1
/// of the lower head (`first`) and of the upper head (`second`).
#[derive(Clone, Debug)]
pub struct ResistorLayout {
    pub shapes: Shapes,
    pub first: Rect,
    pub second: Rect,
}

pub fn draw(resistor: &Resistor) -> Result<ResistorLayout, String> {
    resistor.check()?;
    let (w, l) = (resistor.width, resistor.length);
    let mut shapes = Shapes::new();

    // body, heads and their implants
    let poly = Rect::new(0, -HEAD, w, l + HEAD);
    shapes.add(pdk::POLY, poly);
    shapes.add(pdk::POLYRES, Rect::new(0, 0, w, l));
    let widen = ((URPM_WIDTH - (w + 2 * URPM_ENC)) / 2).max(0);
    let urpm = poly.grow_xy(URPM_ENC + pdk::snap_up(widen), URPM_ENC);
    shapes.add(pdk::URPM, urpm);
    shapes.add(pdk::PSDM, poly.grow(PSDM_ENC));
    shapes.add(pdk::NPC, poly.grow(NPC_ENC));

    // heads: slots from the marker's edge outwards, li over the head, met1 over the slots
    let slots = ((w - 2 * SLOT_ENC + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE)).max(1);
    let span = slots * SLOT_WIDTH + (slots - 1) * SLOT_SPACE;
    let slot_x0 = pdk::snap_up((w - span) / 2);
    let mut heads = Vec::new();
    for (inner, outer) in [(0, -SLOT_LENGTH), (l, l + SLOT_LENGTH)] {
        let (y0, y1) = (inner.min(outer), inner.max(outer));
        for k in 0..slots {
            let x = slot_x0 + k * (SLOT_WIDTH + SLOT_SPACE);
            shapes.add(pdk::LICON, Rect::new(x, y0, x + SLOT_WIDTH, y1));
        }
        let li = if outer < inner {
            Rect::new(0, -HEAD, w, SLOT_ENC)
        } else {
            Rect::new(0, l - SLOT_ENC, w, l + HEAD)
        };
        shapes.add(pdk::LI, li);
        let met1 = Rect::new(0, y0, w, y1);
        shapes.add(pdk::MET1, met1);
        let x = w / 2;
        let mut y = y0 + MCON_FIRST;
        while y + pdk::CT_1_SIZE / 2 + pdk::M1_5_ENC_MCON_ONE_DIR <= y1 {
            shapes.add(pdk::MCON, Rect::centred(x, y, pdk::CT_1_SIZE, pdk::CT_1_SIZE));
            y += MCON_PITCH;
        }
        heads.push(met1);
    }
    Ok(ResistorLayout { shapes, first: heads[0], second: heads[1] })
}

/// Space between the bodies of a chain's segments: the p+ implants, 0.11 um past each body, must
/// keep 0.38 um apart (psdm.1), which also clears poly.9's 0.48 um.
const CHAIN_GAP: i64 = 620;

/// A long resistor from `first` to `second` as `segments` equal segments in series, nodes
/// NAME_1 to NAME_(segments - 1) between them. An odd count puts both ends on opposite corners of
/// the drawn chain.
pub fn chain(name: &str, first: &str, second: &str, width: i64, segment_length: i64, segments: usize) -> Vec<Resistor> {
    let node = |k: usize| match k {
        0 => first.to_string(),
        k if k == segments => second.to_string(),
        k => format!("{name}_{k}"),
    };
    (0..segments)
        .map(|k| Resistor::new(&format!("{name}{k}"), &node(k), &node(k + 1), width, segment_length))
        .collect()
}

/// A drawn chain: the segments side by side from x = 0, joined head to head on met1, the first
/// at its upper head and the last at its lower head.
#[derive(Clone, Debug)]
pub struct ChainLayout {
    pub shapes: Shapes,
    pub first: Rect,
    pub last: Rect,
}

pub fn draw_chain(segments: &[Resistor]) -> Result<ChainLayout, String> {
    if segments.len() % 2 == 0 {
        return Err(format!("a chain of {} segments has both ends on one side", segments.len()));
    }
    let mut shapes = Shapes::new();
    let mut heads = Vec::new();
    let mut x = 0;
    for segment in segments {
        if (segment.width, segment.length) != (segments[0].width, segments[0].length) {
            return Err(format!("resistor {}: a chain's segments must be equal", segment.name));
        }
        let mut drawn = draw(segment)?;
        drawn.shapes.shift(x, 0);
        shapes.extend(drawn.shapes);
        heads.push((drawn.first.shift(x, 0), drawn.second.shift(x, 0)));
        x += segment.width + CHAIN_GAP;
    }

    // lower heads join 0-1, 2-3, ..., upper heads 1-2, 3-4, ...
    for k in 0..segments.len() - 1 {
        let (left, right) = if k % 2 == 0 { (heads[k].0, heads[k + 1].0) } else { (heads[k].1, heads[k + 1].1) };
        shapes.add(pdk::MET1, Rect::new(left.x0, left.y0, right.x1, left.y1));
    }
    Ok(ChainLayout { shapes, first: heads[0].1, last: heads[segments.len() - 1].0 })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn model_names_follow_the_width() {
        let r = Resistor::new("R1", "A", "B", 350, 7200);
        assert_eq!(r.model(), "sky130_fd_pr__res_xhigh_po_0p35");
        assert_eq!(r.spice(), "XRR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=7.2");
        assert_eq!(Resistor::new("R", "A", "B", 5730, 7200).model(), "sky130_fd_pr__res_xhigh_po_5p73");
    }

    #[test]
    fn only_the_kit_widths_are_drawn() {
        assert!(draw(&Resistor::new("R", "A", "B", 500, 7200)).is_err());
        assert!(draw(&Resistor::new("R", "A", "B", 350, 100)).is_err());
        assert!(draw(&Resistor::new("R", "A", "B", 350, 7203)).is_err());
        for w in WIDTHS {
            assert!(draw(&Resistor::new("R", "A", "B", w, 10_000)).is_ok());
        }
    }

    #[test]
    fn marker_spans_the_body_and_the_slots_touch_it() {
        let drawn = draw(&Resistor::new("R", "A", "B", 350, 10_000)).unwrap();
        let marker = *drawn.shapes.on(pdk::POLYRES).next().unwrap();
        assert_eq!(marker, Rect::new(0, 0, 350, 10_000));
        let slots: Vec<&Rect> = drawn.shapes.on(pdk::LICON).collect();
        assert_eq!(slots.len(), 2);
        assert_eq!((slots[0].y1, slots[1].y0), (0, 10_000));
        assert!(slots.iter().all(|s| s.width() == 190 && s.height() == 2000 && s.x0 == 80));
        let urpm = *drawn.shapes.on(pdk::URPM).next().unwrap();
        assert!(urpm.width() >= URPM_WIDTH);
        assert_eq!(drawn.first.y1, 0);
        assert_eq!(drawn.second.y0, 10_000);
    }

    #[test]
    fn a_chain_runs_from_first_to_second_through_its_own_nodes() {
        let segments = chain("C", "A", "VSS", 350, 14_300, 3);
        let lines: Vec<String> = segments.iter().map(|r| r.spice()).collect();
        assert_eq!(
            lines,
            [
                "XRC0 A C_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=14.3",
                "XRC1 C_1 C_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=14.3",
                "XRC2 C_2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=14.3",
            ]
        );
    }

    #[test]
    fn a_drawn_chain_has_its_ends_on_opposite_corners() {
        let drawn = draw_chain(&chain("C", "A", "B", 350, 10_000, 5)).unwrap();
        assert_eq!(drawn.first.y0, 10_000);
        assert_eq!(drawn.last.y1, 0);
        assert_eq!(drawn.first.x0, 0);
        assert_eq!(drawn.last.x0, 4 * (350 + CHAIN_GAP));
        assert_eq!(drawn.shapes.on(pdk::POLYRES).count(), 5);
        assert!(draw_chain(&chain("C", "A", "B", 350, 10_000, 4)).is_err());
    }
}
