use crate::cell::Cell;
use crate::geom::Rect;
use crate::kit::Kit;
use crate::error::Error;
use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use std::path::Path;

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: corners.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

fn structure(kit: &Kit, cell: &Cell, top: bool) -> GdsStruct {
    let mut out = GdsStruct::new(&cell.name);
    for shape in &cell.shapes {
        out.elems.push(boundary(kit.layer(&shape.layer).gds, &shape.rect));
    }
    for instance in &cell.instances {
        out.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: GdsPoint::new(instance.at.dx as i32, instance.at.dy as i32),
            strans: instance.at.mirror_x.then(|| GdsStrans { reflected: true, ..Default::default() }),
            ..Default::default()
        }));
    }
    // labels only at the top, which is where the extractor takes port names from
    if top {
        for pin in &cell.pins {
            let spec = kit.layer(&pin.layer);
            let (label, purpose) = (spec.label.unwrap_or(spec.gds), spec.pin.unwrap_or(spec.gds));
            out.elems.push(boundary(purpose, &pin.rect));
            out.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer: label.0,
                texttype: label.1,
                xy: GdsPoint::new(pin.rect.cx() as i32, pin.rect.cy() as i32),
                ..Default::default()
            }));
        }
        // an inner net's name is text on its metal, with no pin shape, so that it makes no port
        for label in &cell.labels {
            let spec = kit.layer(&label.layer);
            let layer = spec.label.unwrap_or(spec.gds);
            out.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.net.clone(),
                layer: layer.0,
                texttype: layer.1,
                xy: GdsPoint::new(label.rect.cx() as i32, label.rect.cy() as i32),
                ..Default::default()
            }));
        }
    }
    out
}

/// One GDS file holding the cell and everything below it, in nanometre units.
pub fn library(kit: &Kit, cell: &Cell) -> GdsLibrary {
    let mut lib = GdsLibrary::new(&cell.name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for part in cell.hierarchy() {
        lib.structs.push(structure(kit, part, part.name == cell.name));
    }
    // a fixed date keeps the file the same from run to run
    lib.set_all_dates(GdsDateTime { year: 2026, month: 1, day: 1, hour: 0, minute: 0, second: 0 });
    lib
}

pub fn save(kit: &Kit, cell: &Cell, path: &Path) -> Result<(), Error> {
    library(kit, cell).save(path).map_err(|e| Error(format!("writing {}: {e:?}", path.display())))
}
