//! Own drawings of nfet_01v8 and pfet_01v8, and the taps that tie wells and substrate.
//!
//! A transistor is drawn with its gates upright and its diffusion along x. Every source, drain
//! and gate ends in a met1 strap of one width on its own column, so the cell can run each strap
//! straight to a routing track. Columns are at least `COLUMN_PITCH` apart.

pub mod capacitor;
pub mod resistor;

use crate::geometry::{self, Rect, Shapes};
use crate::pdk;

/// Width of every terminal strap on met1: a via1 with 0.055 um of met1 on each side.
pub const STRAP_WIDTH: i64 = pdk::VIA_1A_SIZE + 2 * pdk::VIA_4A_M1_ENC;

/// Smallest distance between two strap centres.
pub const COLUMN_PITCH: i64 = STRAP_WIDTH + pdk::M1_2_SPACE;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(&self) -> &'static str {
        match self {
            Polarity::N => pdk::NFET,
            Polarity::P => pdk::PFET,
        }
    }
}

/// One transistor: fingers of equal width in parallel.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Mos {
    /// Width of one finger, nm.
    pub width: i64,
    /// Channel length, nm.
    pub length: i64,
    pub fingers: u32,
}

impl Mos {
    pub const fn new(width: i64, length: i64, fingers: u32) -> Mos {
        Mos { width, length, fingers }
    }

    pub fn total_width(&self) -> i64 {
        self.width * self.fingers as i64
    }

    /// Checks the size against the drawing rules.
    pub fn check(&self) -> Result<(), String> {
        if self.fingers == 0 {
            return Err("a transistor needs at least one finger".into());
        }
        if self.width < pdk::DIFFTAP_2_FET_WIDTH {
            return Err(format!(
                "finger width {} um is under the 0.42 um of rule difftap.2",
                um(self.width)
            ));
        }
        if self.length < pdk::POLY_1A_WIDTH {
            return Err(format!("length {} um is under the 0.15 um of rule poly.1a", um(self.length)));
        }
        if self.width % pdk::GRID != 0 || self.length % pdk::GRID != 0 {
            return Err(format!(
                "size {}/{} um is off the 5 nm grid",
                um(self.width),
                um(self.length)
            ));
        }
        Ok(())
    }
}

pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

/// Terminal kinds of a transistor.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Terminal {
    Drain,
    Gate,
    Source,
}

/// Where a terminal's strap starts: its column and the bottom end of the met1 above its contact.
/// `index` counts diffusion columns from the left for a source or drain, and fingers for a gate.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Pin {
    pub terminal: Terminal,
    pub index: usize,
    pub x: i64,
    pub y: i64,
}

/// A transistor as drawn, before its straps. The origin is the lower left corner of the
/// diffusion; gate contacts sit above the diffusion at `gate_contact_y`.
#[derive(Clone, Debug)]
pub struct MosLayout {
    pub shapes: Shapes,
    pub pins: Vec<Pin>,
    pub diffusion: Rect,
    pub gate_contact_y: i64,
}

/// Distance from a gate edge to the diffusion contact beside it. Short gates need more than rule
/// licon.11 so that the gate strap and the diffusion straps keep their column pitch.
pub fn contact_gap(length: i64) -> i64 {
    let for_pitch = COLUMN_PITCH - length / 2 - pdk::LICON_1_SIZE / 2;
    pdk::snap_up(pdk::LICON_11_TO_GATE.max(for_pitch))
}

/// Diffusion from the outer contact to the edge.
const END_ENCLOSURE: i64 = pdk::LICON_5C_DIFF_ENC_ONE_DIR;

/// Distance from the diffusion's left edge to its first column.
pub const END_COLUMN: i64 = END_ENCLOSURE + pdk::LICON_1_SIZE / 2;

/// Lowest height of the gate contact centre above the diffusion edge. The p-diffusion rule
/// (licon.9 with psdm.5a) is the larger one and is kept for both polarities, so that both rows
/// are drawn alike.
pub const GATE_CONTACT_RISE: i64 =
    max(pdk::LICON_14_POLY_CONTACT_TO_DIFF, pdk::LICON_9_POLY_CONTACT_TO_PDIFF) + pdk::LICON_1_SIZE / 2;

const fn max(a: i64, b: i64) -> i64 {
    if a > b { a } else { b }
}

/// Width of a transistor's diffusion along x, every finger with a gate contact of its own.
pub fn diffusion_length(mos: &Mos) -> i64 {
    strip_length(mos, &vec![false; mos.fingers as usize])
}

/// True when every finger of several hangs on one gate bar. Such a transistor has no gate strap
/// between its diffusion columns, so the columns close up to the contact rule and the gate
/// contact moves past the last column.
pub fn compact(joined: &[bool]) -> bool {
    joined.len() > 1 && joined.iter().all(|j| *j)
}

/// Distance from a gate edge to the diffusion contact beside it, for a strip of fingers.
pub fn finger_gap(mos: &Mos, joined: &[bool]) -> i64 {
    if compact(joined) {
        let for_pitch = (COLUMN_PITCH - mos.length - pdk::LICON_1_SIZE + 1) / 2;
        pdk::snap_up(pdk::LICON_11_TO_GATE.max(for_pitch))
    } else {
        contact_gap(mos.length)
    }
}

/// Width of a strip's diffusion along x.
pub fn strip_length(mos: &Mos, joined: &[bool]) -> i64 {
    let gap = finger_gap(mos, joined);
    let fingers = mos.fingers as i64;
    2 * (END_ENCLOSURE + pdk::LICON_1_SIZE + gap)
        + fingers * mos.length
        + (fingers - 1) * (2 * gap + pdk::LICON_1_SIZE)
}

/// Diffusion contacts stacked along y in a finger of this width.
fn contact_rows(width: i64) -> i64 {
    let usable = width - 2 * END_ENCLOSURE;
    ((usable + pdk::LICON_2_SPACE) / (pdk::LICON_1_SIZE + pdk::LICON_2_SPACE)).max(1)
}

/// Draws the diffusion, gates, contacts and the met1 landings of one transistor. Implants and wells
/// are drawn by the row that holds it, so that neighbours share them.
pub fn draw_mos(mos: &Mos, gate_contact_y: i64) -> MosLayout {
    draw_fingers(mos, &vec![false; mos.fingers as usize], gate_contact_y)
}

/// Draws a strip of fingers on one diffusion. Fingers marked in `joined` share one gate: their
/// poly pads are run together into a bar with one contact and pin, on the first of them, or past
/// the last column when every finger is joined. Every other finger has a gate contact and pin of
/// its own.
pub fn draw_fingers(mos: &Mos, joined: &[bool], gate_contact_y: i64) -> MosLayout {
    assert_eq!(joined.len(), mos.fingers as usize, "one flag a finger");
    let mut shapes = Shapes::new();
    let mut pins = Vec::new();
    let gap = finger_gap(mos, joined);
    let length = strip_length(mos, joined);
    let diffusion = Rect::new(0, 0, length, mos.width);
    shapes.add(pdk::DIFF, diffusion);
    assert!(gate_contact_y >= mos.width + GATE_CONTACT_RISE, "gate contact too close to diffusion");

    // diffusion contact columns
    let rows = contact_rows(mos.width);
    let stack = rows * pdk::LICON_1_SIZE + (rows - 1) * pdk::LICON_2_SPACE;
    let first = (mos.width - stack) / 2;
    let first = first - first % pdk::GRID;
    let li_extra = pdk::LI_5_ENC_ONE_DIR + pdk::GRID;
    let mut x = END_ENCLOSURE + pdk::LICON_1_SIZE / 2;
    for column in 0..=mos.fingers as usize {
        for row in 0..rows {
            let y0 = first + row * (pdk::LICON_1_SIZE + pdk::LICON_2_SPACE);
            shapes.add(
                pdk::LICON,
                Rect::new(x - pdk::LICON_1_SIZE / 2, y0, x + pdk::LICON_1_SIZE / 2, y0 + pdk::LICON_1_SIZE),
            );
        }
        let li = Rect::new(
            x - pdk::LI_1_WIDTH / 2,
            first - li_extra,
            x + pdk::LI_1_WIDTH / 2,
            first + stack + li_extra,
        );
        shapes.add(pdk::LI, li);
        let mcon_y = li.centre().1;
        geometry::mcon(&mut shapes, x, mcon_y);
        let terminal = if column % 2 == 0 { Terminal::Source } else { Terminal::Drain };
        pins.push(Pin {
            terminal,
            index: column,
            x,
            y: mcon_y - pdk::CT_1_SIZE / 2 - pdk::M1_5_ENC_MCON_ONE_DIR,
        });
        x += pdk::LICON_1_SIZE + 2 * gap + mos.length;
    }

    // gates, each with a contact unless it hangs on the shared bar
    let licon_top = gate_contact_y + pdk::LICON_1_SIZE / 2;
    let poly_top = licon_top + pdk::LICON_8A_POLY_ENC_ONE_DIR;
    let pad_y0 = gate_contact_y - pdk::LICON_1_SIZE / 2 - pdk::LICON_8A_POLY_ENC_ONE_DIR;
    let pad_width = mos.length.max(pdk::LICON_1_SIZE + 2 * pdk::LICON_8_POLY_ENC);
    let first_joined = joined.iter().position(|j| *j);
    let last_joined = joined.iter().rposition(|j| *j);
    if let (Some(a), Some(b)) = (first_joined, last_joined) {
        assert!(joined[a..=b].iter().all(|j| *j), "the fingers on the gate bar must be neighbours");
    }
    let mut bar: Option<Rect> = None;
    let mut gate_x0 = END_ENCLOSURE + pdk::LICON_1_SIZE + gap;
    for finger in 0..mos.fingers as usize {
        let gate_x1 = gate_x0 + mos.length;
        let centre = (gate_x0 + gate_x1) / 2;
        shapes.add(pdk::POLY, Rect::new(gate_x0, -pdk::POLY_8_ENDCAP, gate_x1, poly_top));
        let pad = Rect::new(centre - pad_width / 2, pad_y0, centre - pad_width / 2 + pad_width, poly_top);
        shapes.add(pdk::POLY, pad);
        if joined[finger] {
            bar = Some(bar.map_or(pad, |b| b.union(&pad)));
        }
        if !joined[finger] || (first_joined == Some(finger) && !compact(joined)) {
            pins.push(gate_contact(&mut shapes, centre, gate_contact_y, finger));
        }
        gate_x0 = gate_x1 + 2 * gap + pdk::LICON_1_SIZE;
    }
    if let Some(mut bar) = bar {
        if compact(joined) {
            // the one gate contact sits a column pitch past the last diffusion column
            let last_column = END_ENCLOSURE + pdk::LICON_1_SIZE / 2
                + mos.fingers as i64 * (pdk::LICON_1_SIZE + 2 * gap + mos.length);
            let centre = last_column + COLUMN_PITCH;
            let contact_pad = pdk::LICON_1_SIZE + 2 * pdk::LICON_8_POLY_ENC;
            bar = bar.union(&Rect::new(centre - contact_pad / 2, pad_y0, centre + contact_pad / 2, poly_top));
            pins.push(gate_contact(&mut shapes, centre, gate_contact_y, first_joined.unwrap()));
        }
        shapes.add(pdk::POLY, bar);
    }

    MosLayout {
        shapes,
        pins,
        diffusion,
        gate_contact_y,
    }
}

/// A gate contact with its li and met1 landing, and its pin.
fn gate_contact(shapes: &mut Shapes, x: i64, y: i64, finger: usize) -> Pin {
    shapes.add(pdk::LICON, Rect::centred(x, y, pdk::LICON_1_SIZE, pdk::LICON_1_SIZE));
    shapes.add(pdk::LI, Rect::centred(x, y, pdk::LI_1_WIDTH, pdk::LICON_1_SIZE + 2 * pdk::LI_5_ENC_ONE_DIR));
    geometry::mcon(shapes, x, y);
    Pin {
        terminal: Terminal::Gate,
        index: finger,
        x,
        y: y - pdk::CT_1_SIZE / 2 - pdk::M1_5_ENC_MCON_ONE_DIR,
    }
}

/// The contact-implant strip over a row of gate contacts at one height.
pub fn npc_strip(x0: i64, x1: i64, gate_contact_y: i64) -> Rect {
    let half = pdk::LICON_1_SIZE / 2 + pdk::LICON_15_NPC_ENC;
    Rect::new(x0, gate_contact_y - half, x1, gate_contact_y + half)
}

/// Width of a tap strip with one row of contacts along it.
pub const TAP_WIDTH: i64 = pdk::LICON_1_SIZE + 2 * pdk::LICON_7_TAP_ENC_ONE_DIR;

/// A straight tap strip with licons, li1, mcons and met1 along it. `along_x` picks its direction.
/// The met1 strip covers the whole tap, so it can carry the supply and its label.
pub fn tap_strip(shapes: &mut Shapes, rect: Rect, along_x: bool) -> Rect {
    tap_strip_inset(shapes, rect, along_x, 0)
}

/// A tap strip whose cuts keep `inset` clear at both ends, where another strip crosses it.
pub fn tap_strip_inset(shapes: &mut Shapes, rect: Rect, along_x: bool, inset: i64) -> Rect {
    shapes.add(pdk::TAP, rect);
    let (length, start, across) = if along_x {
        (rect.width() - 2 * inset, rect.x0 + inset, rect.centre().1)
    } else {
        (rect.height() - 2 * inset, rect.y0 + inset, rect.centre().0)
    };
    let pitch = pdk::LICON_1_SIZE + pdk::LICON_2_SPACE;
    let end = pdk::LICON_5A_DIFF_ENC.max(pdk::LICON_7_TAP_ENC_ONE_DIR);
    let count = (length - 2 * end + pdk::LICON_2_SPACE) / pitch;
    let used = count * pitch - pdk::LICON_2_SPACE;
    let offset = start + (length - used) / 2;
    let offset = offset - offset.rem_euclid(pdk::GRID);
    for i in 0..count {
        let a = offset + i * pitch;
        let cut = if along_x {
            Rect::new(a, across - pdk::LICON_1_SIZE / 2, a + pdk::LICON_1_SIZE, across + pdk::LICON_1_SIZE / 2)
        } else {
            Rect::new(across - pdk::LICON_1_SIZE / 2, a, across + pdk::LICON_1_SIZE / 2, a + pdk::LICON_1_SIZE)
        };
        shapes.add(pdk::LICON, cut);
    }
    let li_half = pdk::LICON_1_SIZE / 2 + pdk::LI_5_ENC_ONE_DIR;
    let li = if along_x {
        Rect::new(rect.x0, across - li_half, rect.x1, across + li_half)
    } else {
        Rect::new(across - li_half, rect.y0, across + li_half, rect.y1)
    };
    shapes.add(pdk::LI, li);

    // mcons along the strip
    let mpitch = pdk::CT_1_SIZE + pdk::CT_2_SPACE;
    let mend = pdk::M1_5_ENC_MCON_ONE_DIR + pdk::GRID;
    let mcount = (length - 2 * mend + pdk::CT_2_SPACE) / mpitch;
    let mused = mcount * mpitch - pdk::CT_2_SPACE;
    let moffset = start + (length - mused) / 2;
    let moffset = moffset - moffset.rem_euclid(pdk::GRID);
    for i in 0..mcount {
        let a = moffset + i * mpitch;
        let cut = if along_x {
            Rect::new(a, across - pdk::CT_1_SIZE / 2, a + pdk::CT_1_SIZE, across + pdk::CT_1_SIZE / 2)
        } else {
            Rect::new(across - pdk::CT_1_SIZE / 2, a, across + pdk::CT_1_SIZE / 2, a + pdk::CT_1_SIZE)
        };
        shapes.add(pdk::MCON, cut);
    }
    let m1_half = pdk::CT_1_SIZE / 2 + pdk::M1_5_ENC_MCON_ONE_DIR;
    let met1 = if along_x {
        Rect::new(rect.x0, across - m1_half, rect.x1, across + m1_half)
    } else {
        Rect::new(across - m1_half, rect.y0, across + m1_half, rect.y1)
    };
    shapes.add(pdk::MET1, met1);
    met1
}

/// A tap strip along x with contacts and li only, so that met1 can cross it. Its cuts keep
/// `inset` clear at both ends, where it meets the ring.
pub fn tap_strip_li(shapes: &mut Shapes, rect: Rect, inset: i64) {
    shapes.add(pdk::TAP, rect);
    let pitch = pdk::LICON_1_SIZE + pdk::LICON_2_SPACE;
    let end = pdk::LICON_5A_DIFF_ENC.max(pdk::LICON_7_TAP_ENC_ONE_DIR);
    let length = rect.width() - 2 * inset;
    let count = (length - 2 * end + pdk::LICON_2_SPACE) / pitch;
    let used = count * pitch - pdk::LICON_2_SPACE;
    let offset = rect.x0 + inset + (length - used) / 2;
    let offset = offset - offset.rem_euclid(pdk::GRID);
    let across = rect.centre().1;
    for i in 0..count {
        let a = offset + i * pitch;
        shapes.add(
            pdk::LICON,
            Rect::new(a, across - pdk::LICON_1_SIZE / 2, a + pdk::LICON_1_SIZE, across + pdk::LICON_1_SIZE / 2),
        );
    }
    let li_half = pdk::LICON_1_SIZE / 2 + pdk::LI_5_ENC_ONE_DIR;
    shapes.add(pdk::LI, Rect::new(rect.x0, across - li_half, rect.x1, across + li_half));
}

/// A closed tap ring of strips `TAP_WIDTH` wide, inside `outer`, with its implant. Returns the
/// met1 of its four sides: bottom, top, left, right.
pub fn tap_ring(shapes: &mut Shapes, outer: Rect, implant: pdk::Layer) -> Vec<Rect> {
    let sides = [
        (Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + TAP_WIDTH), true),
        (Rect::new(outer.x0, outer.y1 - TAP_WIDTH, outer.x1, outer.y1), true),
        (Rect::new(outer.x0, outer.y0, outer.x0 + TAP_WIDTH, outer.y1), false),
        (Rect::new(outer.x1 - TAP_WIDTH, outer.y0, outer.x1, outer.y1), false),
    ];
    let corner = TAP_WIDTH + pdk::LICON_2_SPACE;
    sides
        .iter()
        .map(|(side, along_x)| {
            let inset = if *along_x { 0 } else { corner };
            shapes.add(implant, side.grow(pdk::NSD_5A_ENC_DIFF));
            tap_strip_inset(shapes, *side, *along_x, inset)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn short_gate_keeps_column_pitch() {
        let mos = Mos::new(420, 150, 2);
        let drawn = draw_mos(&mos, 420 + GATE_CONTACT_RISE);
        let mut xs: Vec<i64> = drawn.pins.iter().map(|p| p.x).collect();
        xs.sort();
        for pair in xs.windows(2) {
            assert!(pair[1] - pair[0] >= COLUMN_PITCH, "columns {pair:?} too close");
        }
        assert_eq!(drawn.pins.len(), 5);
    }

    #[test]
    fn diffusion_extends_past_gate() {
        let mos = Mos::new(420, 4000, 1);
        let drawn = draw_mos(&mos, 420 + GATE_CONTACT_RISE);
        let gate = drawn
            .shapes
            .on(pdk::POLY)
            .find(|r| r.width() == 4000)
            .copied()
            .expect("gate");
        assert!(gate.x0 - drawn.diffusion.x0 >= pdk::POLY_7_DIFF_EXT);
        assert!(drawn.diffusion.x1 - gate.x1 >= pdk::POLY_7_DIFF_EXT);
        assert_eq!(drawn.diffusion.x1, diffusion_length(&mos));
    }

    #[test]
    fn fingers_on_one_bar_close_up_and_share_one_contact() {
        let mos = Mos::new(6000, 150, 4);
        let alone = draw_fingers(&mos, &[false; 4], 6000 + GATE_CONTACT_RISE);
        let joined = draw_fingers(&mos, &[true; 4], 6000 + GATE_CONTACT_RISE);
        assert!(joined.diffusion.x1 < alone.diffusion.x1);
        assert_eq!(joined.diffusion.x1, strip_length(&mos, &[true; 4]));
        let gates: Vec<&Pin> = joined.pins.iter().filter(|p| p.terminal == Terminal::Gate).collect();
        assert_eq!(gates.len(), 1);
        // the contact sits past the diffusion, and every column keeps its pitch
        assert!(gates[0].x > joined.diffusion.x1);
        let mut xs: Vec<i64> = joined.pins.iter().map(|p| p.x).collect();
        xs.sort();
        assert!(xs.windows(2).all(|w| w[1] - w[0] >= COLUMN_PITCH), "{xs:?}");
    }

    #[test]
    fn narrow_finger_is_refused() {
        assert!(Mos::new(400, 150, 1).check().is_err());
        assert!(Mos::new(420, 140, 1).check().is_err());
        assert!(Mos::new(420, 150, 0).check().is_err());
        assert!(Mos::new(420, 150, 1).check().is_ok());
    }
}
