//! The re-check: every solved answer is checked in Rust before anything is written.
//!
//! Geometry: width, spacing (with notches inside one polygon checked for cover), area and
//! enclosure of the drawn shapes against the rule table.  Connectivity: the li1/met1/contact
//! network extracted from the shapes must join every terminal of each net and nothing else.

use std::collections::{BTreeMap, BTreeSet};

use crate::geom::{components, covered, gap_filled, near, union_area, Layer, Near, Rect, Shape};
use crate::layout::{access_clash, access_escapes, access_landing, m1_clear, mcon_clear, Cell};
use crate::netlist::{Kind, Netlist};
use crate::rules::{self, area_nm2, template as t, Rule};

fn on(cell: &Cell, layer: Layer) -> Vec<&Shape> {
    cell.shapes.iter().filter(|s| s.layer == layer).collect()
}

fn rects(cell: &Cell, layer: Layer) -> Vec<Rect> {
    on(cell, layer).iter().map(|s| s.rect).collect()
}

/// Every rule violation found, as "rule: what, where" lines; empty when clean.
pub fn geometry(cell: &Cell) -> Vec<String> {
    let mut v = Vec::new();
    width(&mut v, cell, Layer::Diff, rules::DIFF_WIDTH);
    width(&mut v, cell, Layer::Poly, rules::POLY_WIDTH);
    width(&mut v, cell, Layer::Li, rules::LI_WIDTH);
    width(&mut v, cell, Layer::Met1, rules::M1_WIDTH);
    width(&mut v, cell, Layer::Npc, rules::NPC_WIDTH);
    width(&mut v, cell, Layer::Nwell, rules::NWELL_WIDTH);
    width(&mut v, cell, Layer::Nsdm, rules::SDM_WIDTH);
    width(&mut v, cell, Layer::Psdm, rules::SDM_WIDTH);
    width(&mut v, cell, Layer::Hvtp, rules::HVTP_WIDTH);
    for l in [Layer::Licon, Layer::Mcon] {
        for r in rects(cell, l) {
            if r.width() != rules::LICON_SIZE.nm || r.height() != rules::LICON_SIZE.nm {
                v.push(format!("{}: {} not a 0.17 um square at {:?}", rules::LICON_SIZE.name, l.name(), r));
            }
        }
    }
    spacing(&mut v, &rects(cell, Layer::Diff), rules::DIFF_SPACE, "diff");
    spacing(&mut v, &rects(cell, Layer::Poly), rules::POLY_SPACE, "poly");
    spacing(&mut v, &rects(cell, Layer::Li), rules::LI_SPACE, "li1");
    necks(&mut v, &rects(cell, Layer::Li), rules::LI_SPACE, rules::LI_WIDTH, "li1");
    necks(&mut v, &rects(cell, Layer::Met1), rules::M1_SPACE, rules::M1_WIDTH, "met1");
    necks(&mut v, &rects(cell, Layer::Poly), rules::POLY_SPACE, rules::POLY_WIDTH, "poly");
    spacing(&mut v, &rects(cell, Layer::Met1), rules::M1_SPACE, "met1");
    spacing(&mut v, &rects(cell, Layer::Licon), rules::LICON_SPACE, "licon");
    spacing(&mut v, &rects(cell, Layer::Mcon), rules::MCON_SPACE, "mcon");
    spacing(&mut v, &rects(cell, Layer::Npc), rules::NPC_SPACE, "npc");
    area(&mut v, &rects(cell, Layer::Li), rules::LI_AREA, "li1");
    area(&mut v, &rects(cell, Layer::Met1), rules::M1_AREA, "met1");
    for h in crate::geom::holes(&rects(cell, Layer::Met1)) {
        let a: i64 = h.iter().map(|r| r.area()).sum();
        if a < area_nm2(rules::M1_HOLE_AREA) {
            v.push(format!("{}: met1 hole at {:?} has area {} nm^2", rules::M1_HOLE_AREA.name, h[0], a));
        }
    }
    let diff = rects(cell, Layer::Diff);
    let poly = rects(cell, Layer::Poly);
    let li = rects(cell, Layer::Li);
    let m1 = rects(cell, Layer::Met1);
    let npc = rects(cell, Layer::Npc);
    let gates: Vec<Rect> = cell.gates.iter().map(|g| g.1).collect();
    let kinds = diff_kinds(cell);
    for lc in rects(cell, Layer::Licon) {
        let on_poly = cell.poly_licons.contains(&lc);
        if on_poly {
            enclosure(&mut v, lc, &poly, rules::LICON_POLY_ENC, rules::LICON_POLY_ENC_ONE_DIR, "licon in poly");
            if !covered(&lc.grow(rules::NPC_ENC_POLY_LICON.nm), &npc) {
                v.push(format!("{}: npc does not enclose poly licon at {:?}", rules::NPC_ENC_POLY_LICON.name, lc));
            }
            for d in &diff {
                if lc.dist2(d) < rules::POLY_LICON_TO_DIFF.nm.pow(2) || lc.overlaps(d) {
                    v.push(format!("{}: poly licon {:?} too close to diff {:?}", rules::POLY_LICON_TO_DIFF.name, lc, d));
                }
            }
            for (k, d) in &kinds {
                if *k == Kind::Pfet && lc.dist2(d) < rules::POLY_LICON_TO_PDIFF.nm.pow(2) {
                    v.push(format!("{}: poly licon {:?} too close to P+ diff {:?}", rules::POLY_LICON_TO_PDIFF.name, lc, d));
                }
            }
        } else {
            enclosure(&mut v, lc, &diff, rules::LICON_DIFF_ENC, rules::LICON_DIFF_ENC_ONE_DIR, "licon in diff");
            for g in &gates {
                if lc.overlaps(g) || lc.dist2(g) < rules::LICON_TO_GATE.nm.pow(2) {
                    v.push(format!("{}: diff licon {:?} too close to gate {:?}", rules::LICON_TO_GATE.name, lc, g));
                }
            }
            for n in &npc {
                if lc.overlaps(n) || lc.dist2(n) < rules::LICON_DIFF_TO_NPC.nm.pow(2) {
                    v.push(format!("{}: diff licon {:?} too close to npc {:?}", rules::LICON_DIFF_TO_NPC.name, lc, n));
                }
            }
        }
        enclosure(&mut v, lc, &li, Rule { nm: 0, ..rules::LI_ENC_LICON }, rules::LI_ENC_LICON, "licon in li1");
    }
    for mc in rects(cell, Layer::Mcon) {
        enclosure(&mut v, mc, &li, rules::LI_ENC_MCON, rules::LI_ENC_MCON, "mcon in li1");
        enclosure(&mut v, mc, &m1, rules::M1_ENC_MCON, rules::M1_ENC_MCON_ONE_DIR, "mcon in met1");
    }
    // Poly off the gates keeps poly.4 from diffusion; gates are straight (Magic poly.11).
    for p in &poly {
        for d in &diff {
            if let Some(i) = p.intersection(d) {
                if !gates.iter().any(|g| g.contains(&i)) {
                    v.push(format!("poly over diff outside a gate at {:?}", i));
                }
            } else if p.dist2(d) < rules::POLY_TO_DIFF.nm.pow(2) && !gates.iter().any(|g| g.x0 >= p.x0 && g.x1 <= p.x1 && g.dist2(d) == 0) {
                v.push(format!("{}: poly {:?} too close to diff {:?}", rules::POLY_TO_DIFF.name, p, d));
            }
        }
    }
    for g in &gates {
        let ext_ok = covered(&Rect::new(g.x0, g.y0 - rules::POLY_ENDCAP.nm, g.x1, g.y1 + rules::POLY_ENDCAP.nm), &poly);
        if !ext_ok {
            v.push(format!("{}: gate {:?} lacks its endcap", rules::POLY_ENDCAP.name, g));
        }
        let sd = covered(&Rect::new(g.x0 - rules::DIFF_EXT_PAST_GATE.nm, g.y0, g.x1 + rules::DIFF_EXT_PAST_GATE.nm, g.y1), &diff);
        if !sd {
            v.push(format!("{}: diffusion does not extend past gate {:?}", rules::DIFF_EXT_PAST_GATE.name, g));
        }
    }
    // Wells and implants enclose the diffusion of their devices.
    for &(k, d) in &kinds {
        let (implant, nw_ok) = match k {
            Kind::Nfet => (Layer::Nsdm, rects(cell, Layer::Nwell).iter().all(|w| d.dist2(w) >= rules::NDIFF_TO_NWELL.nm.pow(2) && !d.overlaps(w))),
            Kind::Pfet => (Layer::Psdm, covered(&d.grow(rules::NWELL_ENC_PDIFF.nm), &rects(cell, Layer::Nwell))),
        };
        if !covered(&d.grow(rules::SDM_ENC_DIFF.nm).intersection(&Rect::new(0, -1000, cell.width, t::HEIGHT + 1000)).unwrap(), &rects(cell, implant)) {
            v.push(format!("{}: {} does not enclose diff {:?}", rules::SDM_ENC_DIFF.name, implant.name(), d));
        }
        if !nw_ok {
            v.push(format!("{}/{}: nwell against diff {:?}", rules::NWELL_ENC_PDIFF.name, rules::NDIFF_TO_NWELL.name, d));
        }
    }
    // Nothing conducting crosses the cell edge except the rails, and conductors keep half a
    // spacing to it so any neighbour may abut.
    for (layer, rule) in [(Layer::Li, rules::LI_SPACE), (Layer::Met1, rules::M1_SPACE), (Layer::Poly, rules::POLY_SPACE), (Layer::Diff, rules::DIFF_SPACE)] {
        for s in on(cell, layer) {
            let rail = matches!(s.net.as_deref(), Some("VGND") | Some("VPWR")) && (s.rect.y0 < 0 || s.rect.y1 > t::HEIGHT);
            if !rail && (s.rect.x0 < rule.nm / 2 || s.rect.x1 > cell.width - rule.nm / 2) {
                v.push(format!("{}: {} {:?} within half a spacing of the cell edge", rule.name, layer.name(), s.rect));
            }
            if !rail && (s.rect.y0 < -rule.nm / 2 + 0 && layer != Layer::Poly) {
                v.push(format!("{}: {} {:?} below the cell", rule.name, layer.name(), s.rect));
            }
        }
    }
    v
}

fn diff_kinds(cell: &Cell) -> Vec<(Kind, Rect)> {
    rects(cell, Layer::Diff)
        .into_iter()
        .map(|d| (if d.y0 >= t::NWELL_Y0 { Kind::Pfet } else { Kind::Nfet }, d))
        .collect()
}

fn width(v: &mut Vec<String>, cell: &Cell, layer: Layer, rule: Rule) {
    for r in rects(cell, layer) {
        if r.width().min(r.height()) < rule.nm {
            v.push(format!("{}: {} {:?} narrower than {}", rule.name, layer.name(), r, rule.nm));
        }
    }
}

/// Two shapes joined through a neck narrower than the width rule: an error unless a third
/// shape joins both cleanly.
fn necks(v: &mut Vec<String>, rs: &[Rect], space: Rule, width: Rule, what: &str) {
    for i in 0..rs.len() {
        for j in i + 1..rs.len() {
            if rs[i].touches(&rs[j]) && near(&rs[i], &rs[j], space.nm, width.nm) == Near::Close {
                let bridged = rs.iter().any(|c| near(c, &rs[i], space.nm, width.nm) == Near::Joined && near(c, &rs[j], space.nm, width.nm) == Near::Joined);
                if !bridged {
                    v.push(format!("{}: {} {:?} and {:?} join through a neck", width.name, what, rs[i], rs[j]));
                }
            }
        }
    }
}

/// Two shapes closer than the rule: an error unless they are one polygon whose gap is filled.
fn spacing(v: &mut Vec<String>, rs: &[Rect], rule: Rule, what: &str) {
    let comp = components(rs);
    let mut of = vec![0; rs.len()];
    for (ci, c) in comp.iter().enumerate() {
        for &i in c {
            of[i] = ci;
        }
    }
    for i in 0..rs.len() {
        for j in i + 1..rs.len() {
            if rs[i].too_close(&rs[j], rule.nm) {
                let filled = of[i] == of[j] && gap_filled(&rs[i], &rs[j], rs);
                if !filled {
                    v.push(format!("{}: {} {:?} and {:?} closer than {}", rule.name, what, rs[i], rs[j], rule.nm));
                }
            }
        }
    }
}

fn area(v: &mut Vec<String>, rs: &[Rect], rule: Rule, what: &str) {
    for c in components(rs) {
        let part: Vec<Rect> = c.iter().map(|&i| rs[i]).collect();
        let a = union_area(&part);
        if a < area_nm2(rule) {
            v.push(format!("{}: {} polygon at {:?} has area {} nm^2", rule.name, what, part[0], a));
        }
    }
}

/// `inner` enclosed by `outer` by `all` on every side and `one_dir` on two opposite sides.
fn enclosure(v: &mut Vec<String>, inner: Rect, outer: &[Rect], all: Rule, one_dir: Rule, what: &str) {
    let ok_all = covered(&inner.grow(all.nm), outer);
    let e = one_dir.nm;
    let ok_dir = covered(&Rect::new(inner.x0 - e, inner.y0, inner.x1 + e, inner.y1), outer)
        || covered(&Rect::new(inner.x0, inner.y0 - e, inner.x1, inner.y1 + e), outer);
    if !ok_all || !ok_dir {
        v.push(format!("{}/{}: {} at {:?}", all.name, one_dir.name, what, inner));
    }
}

/// Every signal pin can be reached by a block router (rules::template::ACCESS_ESCAPE): its label sits on the
/// router's li1 and met1 tracks, on li1 of its net, its mcon keeps ct.2 from every mcon and its met1 landing
/// m1.2 from all met1 and from the other pins' landings, and one escape wire keeps m1.2 from other nets' met1.
pub fn pin_access(pins: &[String], cell: &Cell) -> Vec<String> {
    let mut v = Vec::new();
    let m1 = on(cell, Layer::Met1);
    let mcons = rects(cell, Layer::Mcon);
    let mut landed: Vec<(String, (i64, i64))> = Vec::new();
    for p in pins {
        let Some(lab) = cell.labels.iter().find(|l| l.gds == (67, 5) && l.text == *p) else {
            v.push(format!("pin {p} has no access label"));
            continue;
        };
        let (x, y) = (lab.x, lab.y);
        if (x - t::TRACK_X0) % t::TRACK_X_PITCH != 0 || (y - t::TRACK_Y0) % t::TRACK_Y_PITCH != 0 {
            v.push(format!("pin {p}: access point ({x}, {y}) is off the router's tracks"));
        }
        let square = Rect::centred(x, y, rules::MCON_SIZE.nm / 2, rules::MCON_SIZE.nm / 2);
        if !covered(&square, &on(cell, Layer::Li).iter().filter(|s| s.net.as_deref() == Some(p.as_str())).map(|s| s.rect).collect::<Vec<_>>()) {
            v.push(format!("pin {p}: no li1 of the pin under its access mcon at ({x}, {y})"));
        }
        if let Some(m) = mcons.iter().find(|m| !mcon_clear(m, &square)) {
            v.push(format!("{}: pin {p}'s access mcon at ({x}, {y}) too close to mcon {:?}", rules::MCON_SPACE.name, m));
        }
        let landing = access_landing(x, y);
        if let Some(s) = m1.iter().find(|s| !m1_clear(&landing, &s.rect)) {
            v.push(format!("{}: pin {p}'s met1 landing {:?} too close to met1 {:?} ({})", rules::M1_SPACE.name, landing, s.rect, s.net.as_deref().unwrap_or("-")));
        }
        let free = access_escapes(x, y, cell.width).iter().any(|e| m1.iter().all(|s| s.net.as_deref() == Some(p.as_str()) || m1_clear(e, &s.rect)));
        if !free {
            v.push(format!("pin {p}: no met1 escape from its landing at ({x}, {y}) keeps {} from other nets", rules::M1_SPACE.name));
        }
        for (q, at) in &landed {
            if access_clash(*at, (x, y)) {
                v.push(format!("pins {q} and {p}: access landings too close"));
            }
        }
        landed.push((p.to_string(), (x, y)));
    }
    v
}

/// Connectivity of the drawn conductors against the netlist.
pub fn connectivity(nl: &Netlist, cell: &Cell) -> Vec<String> {
    // Conductors: li1, met1 and poly shapes, joined by touching on one layer, by mcon
    // (li1-met1) and licon on poly (poly-li1).  Diffusion licons are terminals.
    let conductors: Vec<&Shape> = cell.shapes.iter().filter(|s| matches!(s.layer, Layer::Li | Layer::Met1 | Layer::Poly)).collect();
    let n = conductors.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut [usize], mut i: usize) -> usize {
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    let union = |p: &mut Vec<usize>, a: usize, b: usize| {
        let (x, y) = (find(p, a), find(p, b));
        if x != y {
            p[x] = y;
        }
    };
    for i in 0..n {
        for j in i + 1..n {
            if conductors[i].layer == conductors[j].layer && conductors[i].rect.touches(&conductors[j].rect) {
                union(&mut parent, i, j);
            }
        }
    }
    let cuts: Vec<(&Shape, Layer, Layer)> = cell
        .shapes
        .iter()
        .filter_map(|s| match s.layer {
            Layer::Mcon => Some((s, Layer::Li, Layer::Met1)),
            Layer::Licon if cell.poly_licons.contains(&s.rect) => Some((s, Layer::Poly, Layer::Li)),
            _ => None,
        })
        .collect();
    for (cut, a, b) in &cuts {
        let ia: Vec<usize> = (0..n).filter(|&i| conductors[i].layer == *a && conductors[i].rect.contains(&cut.rect)).collect();
        let ib: Vec<usize> = (0..n).filter(|&i| conductors[i].layer == *b && conductors[i].rect.overlaps(&cut.rect)).collect();
        for &x in ia.iter().chain(&ib) {
            union(&mut parent, ia.first().copied().unwrap_or(x), x);
        }
    }
    // Terminals: each diffusion licon's li1, each gate's poly, each pin label, the rails.
    let mut v = Vec::new();
    let mut terminals: Vec<(Box<dyn Fn(&Shape) -> bool>, String, String)> = Vec::new();
    for s in cell.shapes.iter().filter(|s| s.layer == Layer::Licon && !cell.poly_licons.contains(&s.rect)) {
        let r = s.rect;
        terminals.push((Box::new(move |c: &Shape| c.layer == Layer::Li && c.rect.contains(&r)), s.net.clone().unwrap_or_default(), format!("diff licon {:?}", r)));
    }
    for (_, g) in &cell.gates {
        let gg = *g;
        match cell.shapes.iter().find(|s| s.layer == Layer::Poly && s.rect.contains(g)).and_then(|s| s.net.clone()) {
            Some(net) => terminals.push((Box::new(move |c: &Shape| c.layer == Layer::Poly && c.rect.contains(&gg)), net, format!("gate {:?}", g))),
            None => v.push(format!("gate {:?} has no poly", g)),
        }
    }
    for lab in cell.labels.iter().filter(|l| l.gds == (67, 5)) {
        let (x, y) = (lab.x, lab.y);
        terminals.push((
            Box::new(move |c: &Shape| c.layer == Layer::Li && c.rect.x0 <= x && x <= c.rect.x1 && c.rect.y0 <= y && y <= c.rect.y1),
            lab.text.clone(),
            format!("label {}", lab.text),
        ));
    }
    for rail in ["VGND", "VPWR"] {
        let w = cell.width;
        terminals.push((Box::new(move |c: &Shape| c.layer == Layer::Met1 && c.net.as_deref() == Some(rail) && c.rect.width() == w), rail.to_string(), format!("{rail} rail")));
    }
    let mut member: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
    for (pred, net, what) in &terminals {
        match (0..n).find(|&i| pred(conductors[i])) {
            Some(i) => {
                let root = find(&mut parent, i);
                member.entry(root).or_default().insert(net.clone());
            }
            None => v.push(format!("{what} ({net}) touches no conductor")),
        }
    }
    // One net per piece, one piece per net.
    let mut pieces_of: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for (root, nets) in &member {
        if nets.len() > 1 {
            v.push(format!("short between nets {}", nets.iter().cloned().collect::<Vec<_>>().join(", ")));
        }
        for net in nets {
            pieces_of.entry(net.clone()).or_default().insert(*root);
        }
    }
    for (net, roots) in &pieces_of {
        if roots.len() > 1 {
            v.push(format!("net {net} is open: {} separate pieces", roots.len()));
        }
    }
    // Every gate's net must be what the netlist says for a device in that position: the gate
    // nets found must equal the netlist's gate nets as a multiset.
    let mut drawn: Vec<String> = cell
        .gates
        .iter()
        .filter_map(|(_, g)| cell.shapes.iter().find(|s| s.layer == Layer::Poly && s.rect.contains(g)).and_then(|s| s.net.clone()))
        .collect();
    let mut want: Vec<String> = nl.devices.iter().map(|d| d.gate.clone()).collect();
    drawn.sort();
    want.sort();
    if drawn != want {
        v.push(format!("gate nets drawn {:?} differ from the netlist's {:?}", drawn, want));
    }
    for p in nl.signal_pins() {
        if !cell.labels.iter().any(|l| l.text == p) {
            v.push(format!("pin {p} has no label"));
        }
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Label;

    /// A 10-site cell with its met1 rails, pin A's li1 and label at (2.53, 1.19) on the router's tracks, and
    /// the extra met1 shapes of net B given.
    fn cell(b_met1: &[Rect]) -> Cell {
        let w = 4600;
        let mut shapes = vec![
            Shape { layer: Layer::Met1, rect: Rect::new(0, -240, w, 240), net: Some("VGND".into()) },
            Shape { layer: Layer::Met1, rect: Rect::new(0, 2480, w, 2960), net: Some("VPWR".into()) },
            Shape { layer: Layer::Li, rect: Rect::centred(2530, 1190, 85, 85), net: Some("A".into()) },
        ];
        shapes.extend(b_met1.iter().map(|&rect| Shape { layer: Layer::Met1, rect, net: Some("B".into()) }));
        let labels = vec![Label { gds: (67, 5), x: 2530, y: 1190, text: "A".into() }];
        Cell { name: "t".into(), width: w, sites: 10, shapes, labels, gates: vec![], poly_licons: vec![] }
    }

    fn errors(b_met1: &[Rect]) -> Vec<String> {
        pin_access(&["A".to_string()], &cell(b_met1))
    }

    #[test]
    fn a_free_pin_passes() {
        assert!(errors(&[]).is_empty(), "{:?}", errors(&[]));
    }

    #[test]
    fn the_landing_keeps_m1_spacing() {
        // the landing is x 2.385..2.675: other met1 at 0.14 passes, at 0.135 fails
        assert!(errors(&[Rect::new(2815, 1000, 3200, 1400)]).is_empty());
        let e = errors(&[Rect::new(2810, 1000, 3200, 1400)]);
        assert!(e.iter().any(|m| m.contains("landing")), "{e:?}");
    }

    #[test]
    fn one_escape_must_keep_m1_spacing() {
        // east, north and south blocked just outside the landing's spacing; west free up to its end (x 2.04)
        let walls = |west_x1: i64| {
            vec![
                Rect::new(2815, 1000, 3200, 1400),
                Rect::new(2000, 1445, 3000, 1800),
                Rect::new(2000, 600, 3000, 935),
                Rect::new(1500, 1000, west_x1, 1400),
            ]
        };
        assert!(errors(&walls(1900)).is_empty(), "{:?}", errors(&walls(1900)));
        let e = errors(&walls(1905));
        assert!(e.iter().any(|m| m.contains("no met1 escape")), "{e:?}");
        // the same walls of the pin's own net block nothing
        let mut own = cell(&walls(1905));
        for s in own.shapes.iter_mut().filter(|s| s.net.as_deref() == Some("B")) {
            s.net = Some("A".into());
        }
        assert!(pin_access(&["A".to_string()], &own).iter().all(|m| !m.contains("escape")));
    }

    #[test]
    fn off_track_and_close_landings_fail() {
        let mut c = cell(&[]);
        c.labels[0].x = 2530 - 115;
        c.shapes[2].rect = Rect::centred(2415, 1190, 85, 85);
        assert!(pin_access(&["A".to_string()], &c).iter().any(|m| m.contains("off the router's tracks")));
        // pin B's access one met1 track above A's: landings 0.11 apart
        let mut c = cell(&[]);
        c.shapes.push(Shape { layer: Layer::Li, rect: Rect::centred(2530, 1530, 85, 85), net: Some("B".into()) });
        c.labels.push(Label { gds: (67, 5), x: 2530, y: 1530, text: "B".into() });
        let e = pin_access(&["A".to_string(), "B".to_string()], &c);
        assert!(e.iter().any(|m| m.contains("landings too close")), "{e:?}");
    }
}
