//! Rectangles, labels and the shape set that a cell draws into. Lengths are in nanometres.

use crate::pdk::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: i64) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror about the line y = axis.
    pub fn flip_y(&self, axis: i64) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y0, self.x1, 2 * axis - self.y1)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// True when the two share area (touching edges do not count).
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
}

/// A text label that names the net of the shape under it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

/// One drawn cell: shapes on layers and labels.
#[derive(Clone, Debug, Default)]
pub struct Shapes {
    pub rects: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
}

impl Shapes {
    pub fn new() -> Shapes {
        Shapes::default()
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.width() > 0 && rect.height() > 0, "empty rectangle on {layer:?}: {rect:?}");
        self.rects.push((layer, rect));
    }

    /// Labels a net on a routing layer: the text, and a pin shape the size of the rectangle.
    pub fn label(&mut self, text: &str, layer: Layer, rect: Rect) {
        let label_layer = pdk::label_of(layer).expect("label on a layer without a label purpose");
        let (x, y) = rect.centre();
        self.labels.push(Label {
            text: text.to_string(),
            layer: label_layer,
            x,
            y,
        });
    }

    pub fn extend(&mut self, other: Shapes) {
        self.rects.extend(other.rects);
        self.labels.extend(other.labels);
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.rects.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }

    /// Bounding box of every shape.
    pub fn bbox(&self) -> Option<Rect> {
        self.rects.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b))
    }

    /// Bounding box of the shapes on some layers.
    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        self.rects
            .iter()
            .filter(|(l, _)| layers.contains(l))
            .map(|(_, r)| *r)
            .reduce(|a, b| a.union(&b))
    }

    pub fn shift(&mut self, dx: i64, dy: i64) {
        for (_, r) in self.rects.iter_mut() {
            *r = r.shift(dx, dy);
        }
        for label in self.labels.iter_mut() {
            label.x += dx;
            label.y += dy;
        }
    }

    pub fn flip_y(&mut self, axis: i64) {
        for (_, r) in self.rects.iter_mut() {
            *r = r.flip_y(axis);
        }
        for label in self.labels.iter_mut() {
            label.y = 2 * axis - label.y;
        }
    }
}

/// Contact and via cuts

/// A via1 with its met1 and met2 landings, centred on a point. The longer enclosure runs along y on
/// met1 and along x on met2, to suit upright straps and level tracks.
pub fn via1(shapes: &mut Shapes, x: i64, y: i64) {
    shapes.add(pdk::VIA1, Rect::centred(x, y, pdk::VIA_1A_SIZE, pdk::VIA_1A_SIZE));
    shapes.add(pdk::MET1, via1_landing(x, y));
    shapes.add(
        pdk::MET2,
        Rect::centred(
            x,
            y,
            pdk::VIA_1A_SIZE + 2 * pdk::M2_5_ENC_VIA_ONE_DIR,
            pdk::VIA_1A_SIZE + 2 * pdk::M2_4_ENC_VIA,
        ),
    );
}

/// The met1 landing of a via1: 0.055 um along x and 0.085 um along y, to sit on an upright strap.
pub fn via1_landing(x: i64, y: i64) -> Rect {
    Rect::centred(
        x,
        y,
        pdk::VIA_1A_SIZE + 2 * pdk::VIA_4A_M1_ENC,
        pdk::VIA_1A_SIZE + 2 * pdk::VIA_5A_M1_ENC_ONE_DIR,
    )
}

/// An mcon centred on a point, with the met1 around it (0.06 um along y, 0.03 um along x).
pub fn mcon(shapes: &mut Shapes, x: i64, y: i64) {
    shapes.add(pdk::MCON, Rect::centred(x, y, pdk::CT_1_SIZE, pdk::CT_1_SIZE));
    shapes.add(
        pdk::MET1,
        Rect::centred(
            x,
            y,
            pdk::CT_1_SIZE + 2 * pdk::M1_4_ENC_MCON,
            pdk::CT_1_SIZE + 2 * pdk::M1_5_ENC_MCON_ONE_DIR,
        ),
    );
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_orders_corners() {
        let r = Rect::new(10, 20, -5, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (-5, 0, 10, 20));
        assert_eq!(r.area(), 300);
    }

    #[test]
    fn flip_keeps_size() {
        let r = Rect::new(0, 100, 50, 300).flip_y(0);
        assert_eq!((r.y0, r.y1), (-300, -100));
        assert_eq!(r.height(), 200);
    }

    #[test]
    fn via_landings_meet_area_rules() {
        let landing = via1_landing(0, 0);
        assert!(pdk::area_ok(landing.width(), landing.height(), pdk::M1_6_AREA));
    }
}
