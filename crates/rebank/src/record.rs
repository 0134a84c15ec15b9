//! The record of a drawn cell (`build/drawn/<cell>.txt`): its placement and routing, so that a
//! composite cell takes its parts as their own builds drew them instead of drawing them again.
//!
//! A record holds the fingerprint of what drew it (the cell's CDL and spec text and the generator
//! executable); a record whose fingerprint differs, or that does not parse or pass the placement
//! re-check, is not used, and the part is drawn again.  Text, one item a line:
//!
//!   rebank-drawn 1 <fingerprint>
//!   placement <sites> <cost>
//!   placed <device> <gate column> <flip 0|1>      shared <left> <right>      aligned <nfet> <pfet>
//!   li|m1|via <col> <row> <net>                    pad <segment> <candidate>  access <net> <col> <row>

use std::collections::hash_map::DefaultHasher;
use std::fmt::Write as _;
use std::hash::Hasher;
use std::path::Path;

use crate::layout::Routing;
use crate::netlist::Netlist;
use crate::place::{Placed, Placement};

const MAGIC: &str = "rebank-drawn 1";

/// Fingerprint of a cell's inputs and of the generator that draws them.
pub fn fingerprint(nl: &Netlist) -> Result<String, String> {
    let mut h = DefaultHasher::new();
    let cdl = nl.spec.path.with_extension("cdl");
    for f in [&cdl, &nl.spec.path] {
        h.write(&std::fs::read(f).map_err(|e| format!("{}: cannot read: {e}", f.display()))?);
    }
    for (k, v) in &nl.spec.params {
        h.write(k.as_bytes());
        h.write(v.as_bytes());
    }
    let exe = std::env::current_exe().and_then(std::fs::read).map_err(|e| format!("cannot read the generator executable: {e}"))?;
    h.write(&exe);
    Ok(format!("{:016x}", h.finish()))
}

pub fn text(fp: &str, p: &Placement, r: &Routing) -> String {
    let mut s = format!("{MAGIC} {fp}\nplacement {} {}\n", p.sites, p.cost);
    for q in &p.placed {
        let _ = writeln!(s, "placed {} {} {}", q.device, q.gate, q.flip as u8);
    }
    for (a, b) in &p.shared {
        let _ = writeln!(s, "shared {a} {b}");
    }
    for (a, b) in &p.aligned {
        let _ = writeln!(s, "aligned {a} {b}");
    }
    for (tag, nodes) in [("li", &r.li), ("m1", &r.m1), ("via", &r.vias)] {
        for ((c, row), net) in nodes {
            let _ = writeln!(s, "{tag} {c} {row} {net}");
        }
    }
    for (seg, cand) in &r.pads {
        let _ = writeln!(s, "pad {seg} {cand}");
    }
    for (net, (c, row)) in &r.access {
        let _ = writeln!(s, "access {net} {c} {row}");
    }
    s
}

/// The placement and routing in the record at `path`, if it is there and was drawn from `fp`.
pub fn read(path: &Path, fp: &str) -> Option<(Placement, Routing)> {
    let text = std::fs::read_to_string(path).ok()?;
    let mut lines = text.lines();
    if lines.next()? != format!("{MAGIC} {fp}") {
        return None;
    }
    let mut p = Placement { sites: 0, placed: Vec::new(), shared: Vec::new(), aligned: Vec::new(), cost: 0 };
    let mut r = Routing::default();
    for line in lines {
        let f: Vec<&str> = line.split(' ').collect();
        let n = |i: usize| f.get(i)?.parse::<usize>().ok();
        match (f[0], f.len()) {
            ("placement", 3) => (p.sites, p.cost) = (n(1)?, f[2].parse().ok()?),
            ("placed", 4) => p.placed.push(Placed { device: n(1)?, gate: f[2].parse().ok()?, flip: f[3] == "1" }),
            ("shared", 3) => p.shared.push((n(1)?, n(2)?)),
            ("aligned", 3) => p.aligned.push((n(1)?, n(2)?)),
            ("li", 4) => _ = r.li.insert((n(1)?, n(2)?), f[3].to_string()),
            ("m1", 4) => _ = r.m1.insert((n(1)?, n(2)?), f[3].to_string()),
            ("via", 4) => _ = r.vias.insert((n(1)?, n(2)?), f[3].to_string()),
            ("pad", 3) => _ = r.pads.insert(n(1)?, n(2)?),
            ("access", 4) => _ = r.access.insert(f[1].to_string(), (n(2)?, n(3)?)),
            _ => return None,
        }
    }
    Some((p, r))
}
