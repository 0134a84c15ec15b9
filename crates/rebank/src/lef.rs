//! LEF writer (lef21): SITE unithd, CLASS CORE, SYMMETRY X Y, the wells as VPB/VNB, the met1
//! rails as VGND/VPWR, and every other li1 and met1 shape either in a signal pin or in OBS.
//!
//! A signal pin holds every li1, mcon and met1 shape of its net, as the kit's pins do in the LEF
//! OpenROAD-flow-scripts routes sky130hd with (dfrtp_1's RESET_B is met1 and mcon): a block router
//! sees the whole pin and may land on its met1, and no shape of the cell is left out of the
//! abstract for the router to draw over or to put a via cut against.  Everything else (inner nets,
//! the li1 rails and their mcons, supply straps off the rails) is OBS.

use lef21::*;

use crate::geom::{Layer, Rect};
use crate::layout::Cell;
use crate::netlist::{Direction, Netlist};
use crate::rules::template as t;

fn d(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(d(r.x0), d(r.y0)), LefPoint::new(d(r.x1), d(r.y1))))
}

fn layer(name: &str, rs: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: name.into(), geometries: rs.iter().map(rect).collect(), ..Default::default() }
}

/// The li1, mcon and met1 geometries `shapes` gives, each layer that has any.
fn conductors(shapes: impl Fn(Layer) -> Vec<Rect>) -> Vec<LefLayerGeometries> {
    [Layer::Li, Layer::Mcon, Layer::Met1].into_iter().map(|l| (l, shapes(l))).filter(|(_, rs)| !rs.is_empty()).map(|(l, rs)| layer(l.name(), &rs)).collect()
}

fn pin(name: &str, dir: LefPinDirection, use_: LefPinUse, layers: Vec<LefLayerGeometries>, abut: bool) -> LefPin {
    LefPin {
        name: name.into(),
        ports: vec![LefPort { class: None, layers }],
        direction: Some(dir),
        use_: Some(use_),
        shape: abut.then_some(LefPinShape::Abutment),
        ..Default::default()
    }
}

pub fn library(nl: &Netlist, cell: &Cell) -> LefLibrary {
    let of = |l: Layer, net: Option<&str>| -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == l && s.net.as_deref() == net).map(|s| s.rect).collect()
    };
    let w = cell.width;
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(LefMacroClass::Core { tp: None });
    m.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: None, orient: None });
    m.origin = Some(LefPoint::new(d(0), d(0)));
    m.size = Some((d(w), d(t::HEIGHT)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    m.site = Some("unithd".into());
    let mut pins = Vec::new();
    for p in nl.signal_pins() {
        let dir = match nl.spec.pins[&p] {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
        };
        pins.push(pin(&p, dir, LefPinUse::Signal, conductors(|l| of(l, Some(&p))), false));
    }
    let rail = |net: &str| -> Vec<Rect> { of(Layer::Met1, Some(net)).into_iter().filter(|r| r.width() == w).collect() };
    pins.push(pin("VGND", LefPinDirection::Inout, LefPinUse::Ground, vec![layer("met1", &rail("VGND"))], true));
    pins.push(pin("VNB", LefPinDirection::Inout, LefPinUse::Ground, vec![layer("pwell", &[Rect::new(0, 0, w, t::NWELL_Y0 - 290)])], false));
    pins.push(pin("VPB", LefPinDirection::Inout, LefPinUse::Power, vec![layer("nwell", &of(Layer::Nwell, None))], false));
    pins.push(pin("VPWR", LefPinDirection::Inout, LefPinUse::Power, vec![layer("met1", &rail("VPWR"))], true));
    // the cell's one port order (the CDL's .subckt line, which the netlist reader holds to the spec's order)
    pins.sort_by_key(|p| nl.ports.iter().position(|q| *q == p.name));
    m.pins = pins;
    // Obstructions: li1, mcon and met1 that are not pin shapes (the pins above and the met1 rails).
    let sig: Vec<String> = nl.signal_pins();
    let obs = |l: Layer| -> Vec<Rect> {
        cell.shapes
            .iter()
            .filter(|s| s.layer == l)
            .filter(|s| match s.net.as_deref() {
                Some(n) if sig.iter().any(|p| p == n) => false,
                Some("VGND") | Some("VPWR") if l == Layer::Met1 && s.rect.width() == w => false,
                _ => true,
            })
            .map(|s| s.rect)
            .collect()
    };
    m.obs = conductors(obs);
    LefLibrary { macros: vec![m], version: Some(LefDecimal::new(58, 1)), ..Default::default() }
}

pub fn write(nl: &Netlist, cell: &Cell, path: &std::path::Path) -> Result<(), String> {
    let text = library(nl, cell).to_string().map_err(|e| format!("{}: LEF write failed: {e:?}", path.display()))?;
    // lef21 3.0.0-pre.2 writes "MACRO name ;", which LEF readers reject; LEF has no ';' there.
    let text = text.replace(&format!("MACRO {} ;", cell.name), &format!("MACRO {}", cell.name));
    crate::io::write_atomic(path, text.as_bytes())
}
