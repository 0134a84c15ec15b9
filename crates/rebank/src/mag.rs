//! Magic .mag writer (magscale 1 2: one unit is 5 nm).  Magic types are painted without
//! overlap: gates as nmos/pmoshvt, the rest of the diffusion as ndiff/pdiff, contacts as
//! ndiffc/pdiffc/polycont/viali.  Magic derives the implants, hvtp and npc from these types.

use std::fmt::Write;

use crate::geom::{subtract_all, Layer, Rect};
use crate::layout::Cell;
use crate::netlist::{Direction, Kind, Netlist};
use crate::rules::template as t;

fn u(nm: i64) -> i64 {
    nm / 5
}

fn section(out: &mut String, name: &str, rects: &[Rect]) {
    if rects.is_empty() {
        return;
    }
    let mut rs = rects.to_vec();
    rs.sort();
    let _ = writeln!(out, "<< {name} >>");
    for r in rs {
        let _ = writeln!(out, "rect {} {} {} {}", u(r.x0), u(r.y0), u(r.x1), u(r.y1));
    }
}

pub fn text(nl: &Netlist, cell: &Cell) -> String {
    let of = |l: Layer| -> Vec<Rect> { cell.shapes.iter().filter(|s| s.layer == l).map(|s| s.rect).collect() };
    let is_p = |r: &Rect| r.y0 >= t::NWELL_Y0;
    let diff = of(Layer::Diff);
    let gates: Vec<Rect> = cell.gates.iter().map(|g| g.1).collect();
    let diff_licon: Vec<Rect> = of(Layer::Licon).into_iter().filter(|l| !cell.poly_licons.contains(l)).collect();
    let mcon = of(Layer::Mcon);
    let cuts: Vec<Rect> = gates.iter().chain(&diff_licon).cloned().collect();
    let mut out = String::new();
    let _ = writeln!(out, "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0");
    section(&mut out, "nwell", &of(Layer::Nwell));
    let gate_of = |k: Kind| -> Vec<Rect> { cell.gates.iter().filter(|g| g.0 == k).map(|g| g.1).collect() };
    section(&mut out, "nmos", &gate_of(Kind::Nfet));
    section(&mut out, "pmoshvt", &gate_of(Kind::Pfet));
    let (pd, nd): (Vec<Rect>, Vec<Rect>) = diff.iter().partition(|r| is_p(r));
    section(&mut out, "ndiff", &subtract_all(&nd, &cuts));
    section(&mut out, "pdiff", &subtract_all(&pd, &cuts));
    let (pc, nc): (Vec<Rect>, Vec<Rect>) = diff_licon.iter().partition(|r| is_p(r));
    section(&mut out, "ndiffc", &nc);
    section(&mut out, "pdiffc", &pc);
    section(&mut out, "poly", &subtract_all(&of(Layer::Poly), &gates.iter().chain(&cell.poly_licons).cloned().collect::<Vec<_>>()));
    section(&mut out, "polycont", &cell.poly_licons);
    let li_cuts: Vec<Rect> = of(Layer::Licon).into_iter().chain(mcon.iter().cloned()).collect();
    section(&mut out, "locali", &subtract_all(&of(Layer::Li), &li_cuts));
    section(&mut out, "viali", &mcon);
    section(&mut out, "metal1", &subtract_all(&of(Layer::Met1), &mcon));
    let _ = writeln!(out, "<< labels >>");
    for (i, port) in nl.ports.iter().enumerate() {
        let Some(l) = cell.labels.iter().find(|l| &l.text == port) else { continue };
        let (layer, class) = match port.as_str() {
            "VGND" => ("metal1", "ground bidirectional abutment"),
            "VPWR" => ("metal1", "power bidirectional abutment"),
            "VPB" => ("nwell", "power bidirectional"),
            "VNB" => ("pwell", "ground bidirectional"),
            p => ("locali", if nl.spec.pins[p] == Direction::Input { "signal input" } else { "signal output" }),
        };
        let _ = writeln!(out, "flabel {layer} s {} {} {} {} 0 FreeSans 200 0 0 0 {port}", u(l.x) - 17, u(l.y) - 17, u(l.x) + 17, u(l.y) + 17);
        let _ = writeln!(out, "port {} nsew {class}", i + 1);
    }
    let _ = writeln!(out, "<< properties >>");
    let _ = writeln!(out, "string FIXED_BBOX 0 0 {} {}", u(cell.width), u(t::HEIGHT));
    let _ = writeln!(out, "string LEFclass CORE\nstring LEFsite unithd\nstring LEFsymmetry X Y");
    let _ = writeln!(out, "<< end >>");
    out
}

pub fn write(nl: &Netlist, cell: &Cell, path: &std::path::Path) -> Result<(), String> {
    crate::io::write_atomic(path, text(nl, cell).as_bytes())
}
