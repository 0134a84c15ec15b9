//! GDS writer (gds21): one structure per cell, 1 nm database unit, fixed dates so the same
//! cell always gives the same bytes.

use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geom::Rect;
use crate::layout::{li_square, Cell};
use crate::rules::template as t;

const FIXED_DATE: [i16; 6] = [2026, 1, 1, 0, 0, 0];

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
        ..Default::default()
    })
}

pub fn library(cell: &Cell) -> GdsLibrary {
    let mut s = GdsStruct::new(cell.name.clone());
    for sh in &cell.shapes {
        s.elems.push(boundary(sh.layer.gds(), &sh.rect));
    }
    for l in &cell.labels {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer: l.gds.0,
            texttype: l.gds.1,
            xy: GdsPoint::new(l.x as i32, l.y as i32),
            ..Default::default()
        }));
        // A pin shape under each label, on the layer's pin purpose (16), as the kit draws them.
        let pin_layer = match l.gds {
            (64, 59) => (122, 16),
            (lay, _) => (lay, 16),
        };
        let r = li_square((l.x / t::COL) as usize, (l.y / t::ROW) as usize);
        let r = Rect::centred(l.x, l.y, r.width() / 2, r.height() / 2);
        s.elems.push(boundary(pin_layer, &r));
    }
    let mut lib = GdsLibrary::new("rebank");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(s);
    lib.set_all_dates(GdsDateTime::from(&FIXED_DATE));
    lib
}

pub fn write(cell: &Cell, path: &std::path::Path) -> Result<(), String> {
    let mut bytes = Vec::new();
    library(cell).write(&mut bytes).map_err(|e| format!("{}: GDS write failed: {e:?}", path.display()))?;
    crate::io::write_atomic(path, &bytes)
}
