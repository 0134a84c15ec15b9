//! Front-end geometry of a placed cell (diffusion, gates, contacts, poly-contact candidates)
//! and the assembly of the finished cell from it and the routing.

use std::collections::BTreeMap;

use crate::geom::{Layer, Rect, Shape};
use crate::netlist::{Kind, Netlist};
use crate::place::{needs_contact, reach, terminals, Placement};
use crate::rules::{self, template as t};

/// A row of licons on one diffusion column and the li1 strip over them.
#[derive(Debug, Clone)]
pub struct DiffContact {
    pub net: String,
    pub licons: Vec<Rect>,
    /// The strip; for a rail net on its own row it runs into the li1 rail.
    pub li: Rect,
}

/// A candidate poly contact of a gate segment: licon, its li1 (li.5 in one direction) and the
/// poly it adds (pad plus the jog and extension joining it to the segment).
#[derive(Debug, Clone)]
pub struct PadCandidate {
    pub segment: usize,
    pub licon: Rect,
    pub li: Rect,
    pub poly: Vec<Rect>,
}

/// One connected piece of gate poly (one or two transistors' gates).
#[derive(Debug, Clone)]
pub struct Segment {
    pub net: String,
    pub poly: Rect,
}

#[derive(Debug, Clone)]
pub struct Frontend {
    pub sites: usize,
    pub width: i64,
    pub diffs: Vec<(Kind, Rect)>,
    pub gates: Vec<(Kind, Rect)>,
    pub segments: Vec<Segment>,
    pub contacts: Vec<DiffContact>,
    pub candidates: Vec<PadCandidate>,
}

/// The li1 rails as drawn (full width, under the met1 rails).
pub fn li_rails(width: i64) -> [(Rect, &'static str); 2] {
    [
        (Rect::new(0, -t::RAIL_LI_HALF, width, t::RAIL_LI_HALF), "VGND"),
        (Rect::new(0, t::HEIGHT - t::RAIL_LI_HALF, width, t::HEIGHT + t::RAIL_LI_HALF), "VPWR"),
    ]
}

pub const TOP_ROW: usize = (t::HEIGHT / t::ROW) as usize;

/// A device's diffusion must fit its row of the template.
pub fn fits_row(d: &crate::netlist::Device) -> Result<(), String> {
    let max = match d.kind {
        Kind::Nfet => t::NDIFF_Y1_MAX - t::NDIFF_Y0,
        Kind::Pfet => t::PDIFF_Y1 - t::PDIFF_Y0_MIN,
    };
    if d.w > max {
        return Err(format!(
            "{}: W={} um does not fit the row (at most {} um): split it into parallel fingers",
            d.name,
            crate::geom::um(d.w),
            crate::geom::um(max)
        ));
    }
    Ok(())
}

/// Build the front end of a placed cell; Err if a device cannot be drawn in its row.
pub fn frontend(nl: &Netlist, p: &Placement) -> Result<Frontend, String> {
    let width = p.sites as i64 * t::SITE;
    let enc = rules::LICON_SIZE.nm / 2 + rules::LICON_DIFF_ENC.nm;
    let dev = &nl.devices;
    let y_of = |d: usize| match dev[d].kind {
        Kind::Nfet => (t::NDIFF_Y0, t::NDIFF_Y0 + dev[d].w),
        Kind::Pfet => (t::PDIFF_Y1 - dev[d].w, t::PDIFF_Y1),
    };
    let mut diffs = Vec::new();
    let mut gates = Vec::new();
    // (kind, contact column) -> (net, y range where every diffusion at the column overlaps)
    let mut contact_at: BTreeMap<(Kind, i64), (String, i64, i64)> = BTreeMap::new();
    let mut add_contact = |kind: Kind, col: i64, net: &str, y0: i64, y1: i64| -> Result<(), String> {
        let e = contact_at.entry((kind, col)).or_insert((net.to_string(), y0, y1));
        if e.0 != net {
            return Err(format!("placement puts nets {} and {net} on one contact", e.0));
        }
        e.1 = e.1.max(y0);
        e.2 = e.2.min(y1);
        Ok(())
    };
    for q in &p.placed {
        let d = q.device;
        fits_row(&dev[d])?;
        let (y0, y1) = y_of(d);
        let gx = q.gate * t::COL;
        let l = dev[d].l;
        let (g0, g1) = gate_span(gx, l);
        gates.push((dev[d].kind, Rect::new(g0, y0, g1, y1)));
        let (ln, rn) = terminals(nl, d, q.flip);
        // Left and right ends of this device's diffusion.
        let mut ends = [0i64; 2];
        for (side, net) in [(0usize, &ln), (1usize, &rn)] {
            let dir = if side == 0 { -1 } else { 1 };
            let partner = p.shared.iter().find_map(|&(a, b)| if side == 0 && b == d { Some(a) } else if side == 1 && a == d { Some(b) } else { None });
            ends[side] = match partner {
                None => {
                    let c = q.gate + dir * reach(l);
                    add_contact(dev[d].kind, c, net, y0, y1)?;
                    c * t::COL + dir * enc
                }
                Some(o) => {
                    let (left, right) = if side == 0 { (o, d) } else { (d, o) };
                    let (gl, gr) = (p.of(left).gate, p.of(right).gate);
                    let narrower = |a: usize, b: usize| dev[a].w < dev[b].w;
                    let narrow = dev[d].w < dev[o].w;
                    if needs_contact(nl, net) {
                        // The contact sits reach (plus one column on a narrower device's side)
                        // right of the left gate.  The wider diffusion covers it; a narrower one
                        // starts where the wider one ends, so no diffusion edge sits under the
                        // wider device's gate poly.
                        let c = gl + reach(dev[left].l) + narrower(left, right) as i64;
                        let (oy0, oy1) = y_of(o);
                        add_contact(dev[d].kind, c, net, y0.max(oy0), y1.min(oy1))?;
                        if narrow {
                            c * t::COL - dir * enc
                        } else {
                            c * t::COL + dir * enc
                        }
                    } else if dev[left].w == dev[right].w {
                        (gl + gr) * t::COL / 2
                    } else {
                        // the wider one stops poly.7 past its gate, the narrower one starts there
                        let wide = if narrow { o } else { d };
                        let (g0, g1) = gate_span(p.of(wide).gate * t::COL, dev[wide].l);
                        let wide_is_left = wide == left;
                        if wide_is_left { g1 + rules::DIFF_EXT_PAST_GATE.nm } else { g0 - rules::DIFF_EXT_PAST_GATE.nm }
                    }
                }
            };
        }
        diffs.push((dev[d].kind, Rect::new(ends[0], y0, ends[1], y1)));
    }
    // Gate poly: one segment per device, an aligned nfet/pfet pair on one straight poly.
    let mut segments: Vec<Segment> = Vec::new();
    for q in &p.placed {
        let d = q.device;
        if p.aligned.iter().any(|&(_, j)| j == d) {
            continue; // drawn with its nfet
        }
        let (y0, y1) = y_of(d);
        let gx = q.gate * t::COL;
        let (g0, g1) = gate_span(gx, dev[d].l);
        let mut poly = Rect::new(g0, y0 - rules::POLY_ENDCAP.nm, g1, y1 + rules::POLY_ENDCAP.nm);
        if let Some(&(_, j)) = p.aligned.iter().find(|&&(i, _)| i == d) {
            let (_, py1) = y_of(j);
            poly = Rect::new(poly.x0, poly.y0, poly.x1, py1 + rules::POLY_ENDCAP.nm);
        }
        segments.push(Segment { net: dev[d].gate.clone(), poly });
    }
    let mut contacts = Vec::new();
    for (&(kind, col), (net, ylo, yhi)) in &contact_at {
        let rail = net == kind.rail();
        let half = rules::LICON_SIZE.nm / 2;
        let edge = half + rules::LICON_DIFF_ENC_ONE_DIR.nm;
        let li_reach = half + rules::LI_ENC_LICON.nm; // li1 must reach this far past a licon
        let (mut cmin, mut cmax) = (ylo + edge, yhi - edge);
        if !rail {
            // Keep the strip's li1 li.3 away from the li1 rails.
            cmin = cmin.max(t::RAIL_LI_HALF + rules::LI_SPACE.nm + li_reach);
            cmax = cmax.min(t::HEIGHT - t::RAIL_LI_HALF - rules::LI_SPACE.nm - li_reach);
        }
        let x = col * t::COL;
        if cmax < cmin {
            return Err(format!("no room for a licon on net {net} at x={} um", crate::geom::um(x)));
        }
        let pitch = rules::LICON_SIZE.nm + rules::LICON_SPACE.nm;
        let n = (cmax - cmin) / pitch + 1;
        let first = snap(cmin + ((cmax - cmin) - (n - 1) * pitch) / 2);
        let licons: Vec<Rect> = (0..n).map(|i| Rect::centred(x, first + i * pitch, half, half)).collect();
        let (mut y0, mut y1) = (first - li_reach, first + (n - 1) * pitch + li_reach);
        if rail {
            match kind {
                Kind::Nfet => y0 = 0,
                Kind::Pfet => y1 = t::HEIGHT,
            }
        }
        contacts.push(DiffContact { net: net.clone(), licons, li: Rect::new(x - half, y0, x + half, y1) });
    }
    Ok(with_candidates(Frontend { sites: p.sites, width, diffs, gates, segments, contacts, candidates: Vec::new() }))
}

/// The front end with its poly-contact candidates found (every earlier one dropped).
pub fn with_candidates(f: Frontend) -> Frontend {
    let candidates = pad_candidates(&f);
    Frontend { candidates, ..f }
}

/// x extent of a gate of length `l` centred on `gx`, on the 5 nm grid.
pub fn gate_span(gx: i64, l: i64) -> (i64, i64) {
    let x0 = gx - snap(l / 2);
    (x0, x0 + l)
}

fn snap(v: i64) -> i64 {
    (v / 5) * 5
}

/// npc a poly contact needs: its licon grown by licon.15, stretched to meet the template band.
pub fn pad_npc(licon: &Rect) -> Rect {
    let e = licon.grow(rules::NPC_ENC_POLY_LICON.nm);
    Rect::new(e.x0, e.y0.min(t::NPC_Y1), e.x1, e.y1.max(t::NPC_Y0))
}

/// The npc joining two pads' npc (a left of b) that sit closer than npc.2, or None.  It spans
/// both pads in x and the template band in y, so it is never narrower than npc.1.
pub fn npc_fill(a: &Rect, b: &Rect) -> Option<Rect> {
    let (a, b) = if a.x0 <= b.x0 { (a, b) } else { (b, a) };
    if !(a.x1 <= b.x0 && b.x0 - a.x1 < rules::NPC_SPACE.nm) {
        return None;
    }
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    (y0 < y1).then(|| Rect::new(a.x0, y0.min(t::NPC_Y0), b.x1, y1.max(t::NPC_Y1)))
}

/// A pad's npc as drawn in a cell of width `w`: stretched to the cell edge where it would
/// otherwise leave less than npc.2 to a neighbour's npc.
pub fn pad_npc_drawn(licon: &Rect, w: i64) -> Rect {
    let r = pad_npc(licon);
    let x0 = if r.x0 < rules::NPC_SPACE.nm { 0 } else { r.x0 };
    let x1 = if w - r.x1 < rules::NPC_SPACE.nm { w } else { r.x1 };
    Rect::new(x0, r.y0, x1, r.y1)
}

/// Every legal poly contact of every segment: the pad on the gate or jogged up to two columns
/// aside, at any row of the routing grid (the licon may sit up to 80 nm off the row so the
/// channel between the diffusion rows can hold it), with its li1 stretched either across or
/// along (li.5).  Each is clear of all diffusion (poly.4, licon.14, licon.9), of every other
/// segment's poly (poly.2), of the cell edge, and its npc keeps licon.4 from diffusion licons.
fn pad_candidates(f: &Frontend) -> Vec<PadCandidate> {
    let half = rules::LICON_SIZE.nm / 2;
    let reach = half + rules::LI_ENC_LICON.nm;
    let diff_licons: Vec<Rect> = f.contacts.iter().flat_map(|c| c.licons.iter().copied()).collect();
    let mut out = Vec::new();
    for (si, s) in f.segments.iter().enumerate() {
        let c0 = s.poly.x0 / t::COL - 2;
        let c1 = (s.poly.x1 + t::COL - 1) / t::COL + 2;
        for col in c0..=c1 {
            let x = col * t::COL;
            for row in 1..TOP_ROW {
                let found = (0..=16).flat_map(|k| if k == 0 { vec![0] } else { vec![-5 * k, 5 * k] }).find_map(|off| {
                    let y = row as i64 * t::ROW + off;
                    let licon = Rect::centred(x, y, half, half);
                    let hx = half + rules::LICON_POLY_ENC.nm;
                    let hy = half + rules::LICON_POLY_ENC_ONE_DIR.nm;
                    let pad = Rect::centred(x, y, hx, hy);
                    let mut poly = vec![Rect::new(pad.x0.min(s.poly.x0), pad.y0, pad.x1.max(s.poly.x1), pad.y1)];
                    poly.push(Rect::new(s.poly.x0, pad.y0.min(s.poly.y0), s.poly.x1, pad.y1.max(s.poly.y1)));
                    let clear_of_diff = f.diffs.iter().all(|(k, d)| {
                        let lsp = if *k == Kind::Pfet { rules::POLY_LICON_TO_PDIFF.nm } else { rules::POLY_LICON_TO_DIFF.nm };
                        !licon.overlaps(d) && licon.dist2(d) >= lsp * lsp && !poly[0].overlaps(d) && poly[0].dist2(d) >= rules::POLY_TO_DIFF.nm.pow(2)
                    });
                    // The extension may only cross diffusion where the segment already gates it.
                    let ext = poly[1];
                    let ext_ok = f.diffs.iter().all(|(_, d)| match ext.intersection(d) {
                        None => ext.dist2(d) >= rules::POLY_TO_DIFF.nm.pow(2) || s.poly.dist2(d) < rules::POLY_TO_DIFF.nm.pow(2),
                        Some(i) => s.poly.contains(&i),
                    });
                    let clear_of_poly = f.segments.iter().enumerate().all(|(oi, o)| {
                        oi == si || poly.iter().all(|r| !r.overlaps(&o.poly) && r.dist2(&o.poly) >= rules::POLY_SPACE.nm.pow(2))
                    });
                    let npc = pad_npc_drawn(&licon, f.width);
                    let npc_ok = diff_licons.iter().all(|l| !l.overlaps(&npc) && l.dist2(&npc) >= rules::LICON_DIFF_TO_NPC.nm.pow(2));
                    let half_space = rules::POLY_SPACE.nm / 2;
                    let inside = poly[0].x0 >= half_space
                        && poly[0].x1 <= f.width - half_space
                        && poly.iter().all(|r| r.y0 >= half_space && r.y1 <= t::HEIGHT - half_space);
                    (clear_of_diff && ext_ok && clear_of_poly && npc_ok && inside).then_some((licon, poly))
                });
                let Some((licon, poly)) = found else { continue };
                let across = Rect::new(licon.x0 - rules::LI_ENC_LICON.nm, licon.y0, licon.x1 + rules::LI_ENC_LICON.nm, licon.y1);
                let along = Rect::centred(licon.centre().0, licon.centre().1, half, reach);
                for li in [across, along] {
                    let edge = rules::LI_SPACE.nm / 2;
                    if li.x0 >= edge && li.x1 <= f.width - edge {
                        out.push(PadCandidate { segment: si, licon, li, poly: poly.clone() });
                    }
                }
            }
        }
    }
    out
}

/// Routing result, as the router hands it over.
#[derive(Debug, Clone, Default)]
pub struct Routing {
    /// li1 grid nodes: (col, row) -> net.
    pub li: BTreeMap<(usize, usize), String>,
    /// met1 grid nodes.
    pub m1: BTreeMap<(usize, usize), String>,
    /// mcons at grid nodes.
    pub vias: BTreeMap<(usize, usize), String>,
    /// Chosen pad candidate per segment.
    pub pads: BTreeMap<usize, usize>,
    /// Pin access node per signal pin.
    pub access: BTreeMap<String, (usize, usize)>,
    /// Poly bridges between pads of one net.
    pub poly_bridges: Vec<(Rect, String)>,
}

pub fn li_square(col: usize, row: usize) -> Rect {
    Rect::centred(col as i64 * t::COL, row as i64 * t::ROW, t::LI_NODE_HALF_X, t::LI_NODE_HALF_Y)
}

pub fn m1_node(col: usize, row: usize) -> Rect {
    Rect::centred(col as i64 * t::COL, row as i64 * t::ROW, t::M1_NODE_HALF_X, t::M1_NODE_HALF_Y)
}

/// The met1 a block router lands on a pin at (x, y): the mcon's L1M1_PR landing (the met1 node).
pub fn access_landing(x: i64, y: i64) -> Rect {
    Rect::centred(x, y, t::M1_NODE_HALF_X, t::M1_NODE_HALF_Y)
}

/// The four met1 wires (east, west, north, south) by one of which the router leaves a pin's landing, those that
/// stay inside a cell of width `w` (half a met1 spacing from its edges, a spacing from its rails).
pub fn access_escapes(x: i64, y: i64, w: i64) -> Vec<Rect> {
    let (e, h) = (t::ACCESS_ESCAPE, t::ACCESS_ESCAPE_HALF_W);
    let sp = rules::M1_SPACE.nm;
    [Rect::new(x, y - h, x + e, y + h), Rect::new(x - e, y - h, x, y + h), Rect::new(x - h, y, x + h, y + e), Rect::new(x - h, y - e, x + h, y)]
        .into_iter()
        .filter(|r| r.x0 >= sp / 2 && r.x1 <= w - sp / 2 && r.y0 >= t::RAIL_M1_HALF + sp && r.y1 <= t::HEIGHT - t::RAIL_M1_HALF - sp)
        .collect()
}

/// Met1 at `m` keeps the spacing rule from `r` (dist2 is 0 where they touch or overlap).
pub fn m1_clear(r: &Rect, m: &Rect) -> bool {
    r.dist2(m) >= rules::M1_SPACE.nm.pow(2)
}

/// Two mcons keep ct.2 (dist2 is 0 where they touch or overlap).
pub fn mcon_clear(a: &Rect, b: &Rect) -> bool {
    a.dist2(b) >= rules::MCON_SPACE.nm.pow(2)
}

/// Two pins' access points at `a` and `b` clash: their met1 landings closer than m1.2, or their mcons than ct.2.
pub fn access_clash(a: (i64, i64), b: (i64, i64)) -> bool {
    let cut = |(x, y): (i64, i64)| Rect::centred(x, y, rules::MCON_SIZE.nm / 2, rules::MCON_SIZE.nm / 2);
    !m1_clear(&access_landing(a.0, a.1), &access_landing(b.0, b.1)) || !mcon_clear(&cut(a), &cut(b))
}

/// A text label: layer purpose (GDS layer, datatype), position, text.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub gds: (i16, i16),
    pub x: i64,
    pub y: i64,
    pub text: String,
}

/// The finished cell.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub sites: usize,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Gate regions (poly over diff), kept for the rule re-check and the .mag writer.
    pub gates: Vec<(Kind, Rect)>,
    /// Licons on poly, kept apart from licons on diffusion.
    pub poly_licons: Vec<Rect>,
}

/// Assemble the cell's shapes from its front end and routing.
pub fn assemble(nl: &Netlist, f: &Frontend, r: &Routing) -> Cell {
    let w = f.width;
    let mut shapes: Vec<Shape> = Vec::new();
    let mut add = |layer: Layer, rect: Rect, net: Option<&str>| shapes.push(Shape { layer, rect, net: net.map(|s| s.to_string()) });
    let h = t::HEIGHT;
    // Template: boundary, areaid, wells, implants, rails.
    add(Layer::PrBoundary, Rect::new(0, 0, w, h), None);
    add(Layer::AreaIdSc, Rect::new(0, 0, w, h), None);
    add(Layer::Nwell, Rect::new(-t::NWELL_OVERHANG, t::NWELL_Y0, w + t::NWELL_OVERHANG, t::NWELL_Y1), None);
    add(Layer::Nsdm, Rect::new(0, t::NSDM_Y0, w, t::NSDM_Y1), None);
    add(Layer::Psdm, Rect::new(0, t::PSDM_Y0, w, t::PSDM_Y1), None);
    add(Layer::Hvtp, Rect::new(0, t::HVTP_Y0, w, t::HVTP_Y1), None);
    add(Layer::Met1, Rect::new(0, -t::RAIL_M1_HALF, w, t::RAIL_M1_HALF), Some("VGND"));
    add(Layer::Met1, Rect::new(0, h - t::RAIL_M1_HALF, w, h + t::RAIL_M1_HALF), Some("VPWR"));
    add(Layer::Li, Rect::new(0, -t::RAIL_LI_HALF, w, t::RAIL_LI_HALF), Some("VGND"));
    add(Layer::Li, Rect::new(0, h - t::RAIL_LI_HALF, w, h + t::RAIL_LI_HALF), Some("VPWR"));
    let half = rules::MCON_SIZE.nm / 2;
    for s in 0..f.sites as i64 {
        let x = t::RAIL_MCON_OFFSET + s * t::SITE;
        add(Layer::Mcon, Rect::centred(x, 0, half, half), Some("VGND"));
        add(Layer::Mcon, Rect::centred(x, h, half, half), Some("VPWR"));
    }
    // Front end.
    for (_, d) in &f.diffs {
        add(Layer::Diff, *d, None);
    }
    for s in &f.segments {
        add(Layer::Poly, s.poly, Some(&s.net));
    }
    for c in &f.contacts {
        for l in &c.licons {
            add(Layer::Licon, *l, Some(&c.net));
        }
    }
    // npc: the template band plus each poly contact's enclosure, stretched to the band and
    // merged with its neighbours where they would sit closer than npc.2.
    let mut npc = vec![Rect::new(0, t::NPC_Y0, w, t::NPC_Y1)];
    let mut poly_licons = Vec::new();
    for (&si, &ci) in &r.pads {
        let c = &f.candidates[ci];
        let net = &f.segments[si].net;
        for p in &c.poly {
            add(Layer::Poly, *p, Some(net));
        }
        add(Layer::Licon, c.licon, Some(net));
        poly_licons.push(c.licon);
        npc.push(pad_npc_drawn(&c.licon, w));
    }
    for (b, net) in &r.poly_bridges {
        add(Layer::Poly, *b, Some(net));
    }
    let mut fills = Vec::new();
    for a in 1..npc.len() {
        for b in a + 1..npc.len() {
            fills.extend(npc_fill(&npc[a], &npc[b]));
        }
    }
    for n in npc.into_iter().chain(fills) {
        add(Layer::Npc, n, None);
    }
    // li1: diffusion-contact strips, pad li1, routed nodes (neighbouring squares overlap or touch).
    for c in &f.contacts {
        add(Layer::Li, c.li, Some(&c.net));
    }
    for (&si, &ci) in &r.pads {
        add(Layer::Li, f.candidates[ci].li, Some(&f.segments[si].net));
    }
    for ((col, row), net) in &r.li {
        add(Layer::Li, li_square(*col, *row), Some(net));
    }
    for ((col, row), net) in &r.m1 {
        add(Layer::Met1, m1_node(*col, *row), Some(net));
    }
    for ((col, row), net) in &r.vias {
        add(Layer::Mcon, li_square(*col, *row), Some(net));
    }
    let mut shapes = shapes;
    merge_runs(&mut shapes);
    // Labels: signal pins at their access node on li1 (67/5); supplies as the kit labels them.
    let mut labels = Vec::new();
    for (pin, (col, row)) in &r.access {
        labels.push(Label { gds: (67, 5), x: *col as i64 * t::COL, y: *row as i64 * t::ROW, text: pin.clone() });
    }
    let x = t::RAIL_MCON_OFFSET;
    labels.push(Label { gds: (68, 5), x, y: 0, text: "VGND".into() });
    labels.push(Label { gds: (68, 5), x, y: h, text: "VPWR".into() });
    labels.push(Label { gds: (64, 5), x, y: h, text: "VPB".into() });
    labels.push(Label { gds: (64, 59), x, y: 0, text: "VNB".into() });
    Cell { name: nl.cell.clone(), width: w, sites: f.sites, shapes, labels, gates: f.gates.clone(), poly_licons }
}

/// Merge rectangles of one layer and net that continue one another exactly (same x span
/// stacked vertically, or same y span side by side), so the views list few, whole shapes.
fn merge_runs(shapes: &mut Vec<Shape>) {
    shapes.sort();
    shapes.dedup();
    loop {
        let mut merged = false;
        'outer: for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                let (a, b) = (&shapes[i], &shapes[j]);
                if a.layer != b.layer || a.net != b.net {
                    continue;
                }
                let (ra, rb) = (a.rect, b.rect);
                let vert = ra.x0 == rb.x0 && ra.x1 == rb.x1 && ra.y1 >= rb.y0 && rb.y1 >= ra.y0;
                let horz = ra.y0 == rb.y0 && ra.y1 == rb.y1 && ra.x1 >= rb.x0 && rb.x1 >= ra.x0;
                if vert || horz || ra.contains(&rb) || rb.contains(&ra) {
                    let h = ra.hull(&rb);
                    shapes[i].rect = h;
                    shapes.remove(j);
                    merged = true;
                    break 'outer;
                }
            }
        }
        if !merged {
            break;
        }
    }
    shapes.sort();
}
