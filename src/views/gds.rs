use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geometry::Shapes;

fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    let x = i32::try_from(x).map_err(|_| format!("x = {x} nm does not fit GDS"))?;
    let y = i32::try_from(y).map_err(|_| format!("y = {y} nm does not fit GDS"))?;
    Ok(GdsPoint::new(x, y))
}

/// A library with one structure, in nanometre database units.
pub fn library(name: &str, shapes: &Shapes) -> Result<GdsLibrary, String> {
    let mut structure = GdsStruct::new(name);
    for (layer, rect) in &shapes.rects {
        let xy = vec![
            point(rect.x0, rect.y0)?,
            point(rect.x1, rect.y0)?,
            point(rect.x1, rect.y1)?,
            point(rect.x0, rect.y1)?,
            point(rect.x0, rect.y0)?,
        ];
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.layer,
            datatype: layer.datatype,
            xy,
            ..Default::default()
        }));
    }
    for label in &shapes.labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.layer,
            texttype: label.layer.datatype,
            xy: point(label.x, label.y)?,
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    Ok(library)
}

pub fn write(path: &Path, name: &str, shapes: &Shapes) -> Result<(), String> {
    library(name, shapes)?
        .save(path)
        .map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}
