//! Composite cells: a cell whose spec says `compose = PART[:SUFFIX][:mirror] ...` is drawn as its
//! parts' own placed and routed layouts side by side, left to right (`mirror`: the part flipped
//! left to right, so its pins face the seam); only the nets that join parts are routed anew
//! (`route::Router::with_preset`).
//!
//! The composite keeps its own hand-written CDL.  It must hold the parts' devices, each named
//! as in its part plus the part's suffix, with the same kind, W and L, and with terminals that
//! map every net of a part onto one net of the composite (and no two onto one): the generator
//! checks that before it draws anything, so the drawing and the CDL can never drift apart.

use std::collections::{BTreeMap, BTreeSet};

use crate::geom::Rect;
use crate::layout::{self, Frontend, Routing};
use crate::netlist::{Netlist, Spec, SUPPLIES};
use crate::rules::template as t;

/// One part: a cell in the cells folder, the suffix its device names carry here, and whether it
/// is drawn mirrored left to right.
#[derive(Debug, Clone)]
pub struct Part {
    pub cell: String,
    pub suffix: String,
    pub mirror: bool,
}

/// The spec's `compose` list, if it has one.
pub fn parts(spec: &Spec) -> Result<Option<Vec<Part>>, String> {
    let Some(v) = spec.params.get("compose") else { return Ok(None) };
    let mut parts = Vec::new();
    for p in v.split_whitespace() {
        let mut f = p.split(':');
        let cell = f.next().unwrap_or_default().to_string();
        let suffix = f.next().unwrap_or_default().to_string();
        let mirror = match f.next() {
            None => false,
            Some("mirror") => true,
            Some(o) => return Err(format!("{}: compose part '{p}': '{o}' is not 'mirror'", spec.path.display())),
        };
        if cell.is_empty() || f.next().is_some() {
            return Err(format!("{}: compose part '{p}' is not PART[:SUFFIX][:mirror]", spec.path.display()));
        }
        parts.push(Part { cell, suffix, mirror });
    }
    if parts.len() < 2 {
        return Err(format!("{}: compose names {} part(s); a composite cell needs at least two", spec.path.display(), parts.len()));
    }
    Ok(Some(parts))
}

/// Part net -> composite net, from the device correspondence.  `used` marks the composite's
/// devices claimed so far (a device may belong to one part only).
pub fn net_map(part: &Netlist, suffix: &str, nl: &Netlist, used: &mut [bool]) -> Result<BTreeMap<String, String>, String> {
    let mut map: BTreeMap<String, String> = SUPPLIES.iter().map(|s| (s.to_string(), s.to_string())).collect();
    for d in &part.devices {
        let name = format!("{}{suffix}", d.name);
        let Some(i) = nl.devices.iter().position(|e| e.name == name) else {
            return Err(format!("device {name} (part {} device {}) is not in the CDL", part.cell, d.name));
        };
        let e = &nl.devices[i];
        if used[i] {
            return Err(format!("device {name} belongs to two parts"));
        }
        used[i] = true;
        if e.kind != d.kind || e.w != d.w || e.l != d.l {
            return Err(format!("device {name} differs from {} in {} (kind, W or L)", d.name, part.cell));
        }
        for (pn, cn) in [(&d.drain, &e.drain), (&d.gate, &e.gate), (&d.source, &e.source)] {
            match map.get(pn) {
                Some(m) if m != cn => {
                    return Err(format!("net {pn} of {} is both {m} and {cn} here (device {name})", part.cell));
                }
                Some(_) => {}
                None => {
                    map.insert(pn.clone(), cn.clone());
                }
            }
        }
    }
    let mut images = BTreeSet::new();
    for (pn, cn) in &map {
        if !images.insert(cn) {
            return Err(format!("two nets of {} meet in net {cn} (the second is {pn}): a short", part.cell));
        }
    }
    Ok(map)
}

/// A drawn part: its front end and routing in its own frame and net names, its net map, and
/// whether it goes in mirrored.
pub struct PartDrawing<'a> {
    pub frontend: &'a Frontend,
    pub routing: &'a Routing,
    pub map: &'a BTreeMap<String, String>,
    pub mirror: bool,
}

/// The parts side by side, in the composite's net names: the joined front end (poly-contact
/// candidates found anew for the whole cell) and the parts' routing of every net but the
/// `joining` ones, to be kept as it is.  The joining nets are routed anew in the whole cell:
/// their parts' routing led each to a pin, which the composite does not have.  Also returns
/// the grid column of each seam between two parts.
pub fn join(parts: &[PartDrawing], joining: &[String]) -> Result<(Frontend, Routing, Vec<usize>), String> {
    let mut f = Frontend { sites: 0, width: 0, diffs: Vec::new(), gates: Vec::new(), segments: Vec::new(), contacts: Vec::new(), candidates: Vec::new() };
    let mut r = Routing::default();
    // the parts' chosen poly contacts, moved into place
    let mut chosen: Vec<layout::PadCandidate> = Vec::new();
    let mut seams = Vec::new();
    for p in parts {
        if f.width > 0 {
            seams.push((f.width / t::COL) as usize);
        }
        let (dx, dcol, w) = (f.width, (f.width / t::COL) as usize, p.frontend.width);
        let net = |n: &String| p.map.get(n).cloned().ok_or(format!("net {n} has no image in the composite"));
        let mv = |r: &Rect| if p.mirror { Rect::new(dx + w - r.x1, r.y0, dx + w - r.x0, r.y1) } else { Rect::new(r.x0 + dx, r.y0, r.x1 + dx, r.y1) };
        // grid columns mirror about the part's centre (its width is a whole number of columns)
        let col = |c: usize| dcol + if p.mirror { (w / t::COL) as usize - c } else { c };
        let first_segment = f.segments.len();
        f.diffs.extend(p.frontend.diffs.iter().map(|(k, d)| (*k, mv(d))));
        f.gates.extend(p.frontend.gates.iter().map(|(k, g)| (*k, mv(g))));
        for s in &p.frontend.segments {
            f.segments.push(layout::Segment { net: net(&s.net)?, poly: mv(&s.poly) });
        }
        for c in &p.frontend.contacts {
            f.contacts.push(layout::DiffContact { net: net(&c.net)?, licons: c.licons.iter().map(mv).collect(), li: mv(&c.li) });
        }
        for (&si, &ci) in &p.routing.pads {
            if joining.contains(&net(&p.frontend.segments[si].net)?) {
                continue;
            }
            let c = &p.frontend.candidates[ci];
            chosen.push(layout::PadCandidate { segment: first_segment + si, licon: mv(&c.licon), li: mv(&c.li), poly: c.poly.iter().map(mv).collect() });
        }
        for (to, from) in [(&mut r.li, &p.routing.li), (&mut r.m1, &p.routing.m1), (&mut r.vias, &p.routing.vias)] {
            for (&(c, row), n) in from {
                let n = net(n)?;
                if !joining.contains(&n) {
                    to.insert((col(c), row), n);
                }
            }
        }
        f.sites += p.frontend.sites;
        f.width += p.frontend.width;
    }
    let f = layout::with_candidates(f);
    for c in chosen {
        let ci = f
            .candidates
            .iter()
            .position(|k| k.segment == c.segment && k.licon == c.licon && k.li == c.li && k.poly == c.poly)
            .ok_or(format!("the poly contact of gate segment {} ({}) is not legal beside the other parts", c.segment, f.segments[c.segment].net))?;
        r.pads.insert(c.segment, ci);
    }
    Ok((f, r, seams))
}

/// The composite's nets that more than one part touches (supplies aside): the nets to route.
pub fn joining_nets(maps: &[BTreeMap<String, String>]) -> Vec<String> {
    let mut count: BTreeMap<&String, usize> = BTreeMap::new();
    for m in maps {
        for cn in m.values() {
            *count.entry(cn).or_default() += 1;
        }
    }
    count.into_iter().filter(|(n, k)| *k > 1 && !SUPPLIES.contains(&n.as_str())).map(|(n, _)| n.clone()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{read_cdl, read_spec};

    /// A netlist from CDL text and spec text, through the real readers.
    fn netlist(cell: &str, cdl: &str, spec: &str) -> Netlist {
        static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let n = N.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let dir = std::env::temp_dir().join(format!("rebank_compose_test_{}_{n}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("c.cdl"), cdl).unwrap();
        std::fs::write(dir.join("c.spec"), spec).unwrap();
        let nl = read_cdl(&dir.join("c.cdl"), cell, read_spec(&dir.join("c.spec")).unwrap()).unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        nl
    }

    const INV: &str = ".subckt inv A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
";

    fn buffer(second_nfet_w: &str, second_gate: &str) -> Netlist {
        let cdl = format!(
            ".subckt buf A VGND VNB VPB VPWR Y
XNa M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPa M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNb Y {second_gate} VGND VNB sky130_fd_pr__nfet_01v8 w={second_nfet_w} l=0.15
XPb Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
"
        );
        netlist("buf", &cdl, "inputs = A\noutputs = Y\n")
    }

    #[test]
    fn parts_map_onto_the_composite() {
        let inv = netlist("inv", INV, "inputs = A\noutputs = Y\n");
        let buf = buffer("0.65", "M");
        let mut used = vec![false; buf.devices.len()];
        let a = net_map(&inv, "a", &buf, &mut used).unwrap();
        let b = net_map(&inv, "b", &buf, &mut used).unwrap();
        assert_eq!((a["A"].as_str(), a["Y"].as_str()), ("A", "M"));
        assert_eq!((b["A"].as_str(), b["Y"].as_str()), ("M", "Y"));
        assert!(used.iter().all(|&u| u));
        assert_eq!(joining_nets(&[a, b]), vec!["M".to_string()]);
    }

    #[test]
    fn a_mismatch_is_refused() {
        let inv = netlist("inv", INV, "inputs = A\noutputs = Y\n");
        // a device of another width
        let wide = buffer("0.42", "M");
        let mut used = vec![false; wide.devices.len()];
        net_map(&inv, "a", &wide, &mut used).unwrap();
        assert!(net_map(&inv, "b", &wide, &mut used).unwrap_err().contains("differs"));
        // a gate on another net than the part's: the part's A would be both M and A
        let miswired = buffer("0.65", "A");
        let mut used = vec![false; miswired.devices.len()];
        net_map(&inv, "a", &miswired, &mut used).unwrap();
        assert!(net_map(&inv, "b", &miswired, &mut used).unwrap_err().contains("is both"));
        // a suffix naming no device, and one part claimed twice
        let buf = buffer("0.65", "M");
        let mut used = vec![false; buf.devices.len()];
        assert!(net_map(&inv, "c", &buf, &mut used).unwrap_err().contains("not in the CDL"));
        net_map(&inv, "a", &buf, &mut used).unwrap();
        assert!(net_map(&inv, "a", &buf, &mut used).unwrap_err().contains("two parts"));
    }
}
