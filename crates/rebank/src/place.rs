//! Placement: transistor column order, orientation and diffusion sharing, as a SAT model.
//!
//! Each row (nfets at the bottom, pfets at the top) is a sequence of gate slots, one per site;
//! gate slot s sits at x = 0.23 + 0.46 s and its diffusion contacts at x = 0.46 s and
//! 0.46 (s + 1).  Devices in neighbouring slots share the contact between them, so their
//! facing terminals must carry the same net.  Two separate diffusions need one free slot and
//! more between them (difftap.3 forbids contacts one site apart on separate diffusions).
//! Devices share a contact only when their W are equal.
//! Slot 0 and the last slot stay empty so diffusion keeps its distance to the cell edge.
//! A long-channel device spans as many slots as its gate and licon.11 need (`span`).
//! The cost is the width first, then the gate breaks (an nfet and a pfet in one column
//! with different gates), then the sum of net spans (a routing congestion estimate).

use std::time::Duration;

use crate::netlist::{Kind, Netlist};
use crate::solver::{Lit, Outcome, Sat};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placed {
    /// Index into the netlist's devices.
    pub device: usize,
    pub slot: usize,
    /// false: source on the left; true: drain on the left.
    pub flip: bool,
}

#[derive(Debug, Clone)]
pub struct Placement {
    pub sites: usize,
    pub placed: Vec<Placed>,
    pub gate_breaks: usize,
    pub span_cost: usize,
}

/// Slots a device of gate length `l` needs: its contacts keep licon.11 from the gate.
pub fn span(l: i64) -> usize {
    use crate::rules::{LICON_SIZE, LICON_TO_GATE};
    use crate::rules::template::SITE;
    // Contacts sit on site boundaries, so a span of k slots puts them k half-sites from the gate centre.
    let need = l / 2 + LICON_TO_GATE.nm + LICON_SIZE.nm / 2;
    let half = SITE / 2;
    ((need + half - 1) / half) as usize
}

/// Terminal nets of a placed device: (left, right).
pub fn terminals(nl: &Netlist, p: &Placed) -> (String, String) {
    let d = &nl.devices[p.device];
    if p.flip {
        (d.drain.clone(), d.source.clone())
    } else {
        (d.source.clone(), d.drain.clone())
    }
}

/// The placement model at one width; `next` yields placements in order of rising cost.
pub struct PlaceModel<S: Sat> {
    sat: S,
    pub sites: usize,
    x: Vec<Vec<Lit>>, // x[device][slot]
    flip: Vec<Lit>,
    breaks: Vec<Lit>,
    crossings: Vec<Lit>,
    n_dev: usize,
}

impl<S: Sat> PlaceModel<S> {
    /// None if the devices cannot fit `sites` sites at all.
    pub fn new(mut sat: S, nl: &Netlist, sites: usize) -> Option<PlaceModel<S>> {
        let n = nl.devices.len();
        let spans: Vec<usize> = nl.devices.iter().map(|d| span(d.l)).collect();
        let inner = sites.saturating_sub(2);
        for kind in [Kind::Nfet, Kind::Pfet] {
            let need: usize = (0..n).filter(|&d| nl.devices[d].kind == kind).map(|d| spans[d]).sum();
            if need > inner {
                return None;
            }
        }
        // x[d][s]: device d's leftmost slot is s; it covers s .. s + span - 1 within 1 ..= sites - 2.
        let x: Vec<Vec<Lit>> = (0..n).map(|_| (0..sites).map(|_| sat.new_var()).collect()).collect();
        let flip: Vec<Lit> = (0..n).map(|_| sat.new_var()).collect();
        let starts = |d: usize| (1..sites.saturating_sub(spans[d])).collect::<Vec<usize>>();
        for d in 0..n {
            for s in 0..sites {
                if !starts(d).contains(&s) {
                    sat.clause(&[!x[d][s]]);
                }
            }
            sat.exactly_one(&starts(d).iter().map(|&s| x[d][s]).collect::<Vec<_>>());
            // Symmetric devices (source == drain net) need no orientation choice.
            if nl.devices[d].source == nl.devices[d].drain {
                sat.clause(&[!flip[d]]);
            }
        }
        // cover[d][t]: device d occupies slot t.
        let mut cover: Vec<Vec<Lit>> = Vec::new();
        for d in 0..n {
            let mut row = Vec::new();
            for t in 0..sites {
                let lits: Vec<Lit> = (t + 1 - spans[d].min(t + 1)..=t).map(|s| x[d][s]).collect();
                row.push(sat.or(&lits));
            }
            cover.push(row);
        }
        for kind in [Kind::Nfet, Kind::Pfet] {
            let row: Vec<usize> = (0..n).filter(|&d| nl.devices[d].kind == kind).collect();
            let mut occupied = Vec::new();
            for t in 0..sites {
                let here: Vec<Lit> = row.iter().map(|&d| cover[d][t]).collect();
                sat.at_most_one(&here);
                occupied.push(sat.or(&here));
            }
            for &d in &row {
                for &e in &row {
                    if d == e {
                        continue;
                    }
                    for s in starts(d) {
                        let next = s + spans[d];
                        // e directly right of d: the facing terminals share a contact.  Devices of
                        // different W may not share one: the wider diffusion's step would sit either
                        // under poly.4 of the narrow gate or short of poly.7 of the wide one.
                        if next < sites && nl.devices[d].w != nl.devices[e].w {
                            sat.clause(&[!x[d][s], !x[e][next]]);
                        } else if next < sites {
                            for fd in [false, true] {
                                for fe in [false, true] {
                                    let (_, rd) = terminals(nl, &Placed { device: d, slot: 0, flip: fd });
                                    let (le, _) = terminals(nl, &Placed { device: e, slot: 0, flip: fe });
                                    if rd != le {
                                        let lfd = if fd { flip[d] } else { !flip[d] };
                                        let lfe = if fe { flip[e] } else { !flip[e] };
                                        sat.clause(&[!x[d][s], !x[e][next], !lfd, !lfe]);
                                    }
                                }
                            }
                        }
                        // Exactly one empty slot between two diffusions is too narrow (difftap.3).
                        if next + 1 < sites {
                            sat.clause(&[!x[d][s], !x[e][next + 1], occupied[next]]);
                        }
                    }
                }
            }
        }
        // Gate breaks: an nfet and a pfet over one slot that cannot share one straight gate.
        let mut breaks = Vec::new();
        for t in 1..sites - 1 {
            let mut here = Vec::new();
            for d in 0..n {
                for e in 0..n {
                    let (a, b) = (&nl.devices[d], &nl.devices[e]);
                    if a.kind == Kind::Nfet && b.kind == Kind::Pfet {
                        if a.gate == b.gate && spans[d] == 1 && spans[e] == 1 && a.l == b.l {
                            continue;
                        }
                        here.push(sat.and(&[cover[d][t], cover[e][t]]));
                    }
                }
            }
            if !here.is_empty() {
                breaks.push(sat.or(&here));
            }
        }
        // Net spans: net n crosses the boundary before slot b when it has a device on both sides.
        let mut crossings = Vec::new();
        for net in nl.nets() {
            if net == "VGND" || net == "VPWR" {
                continue;
            }
            let on: Vec<usize> = (0..n)
                .filter(|&d| {
                    let dv = &nl.devices[d];
                    dv.gate == net || dv.drain == net || dv.source == net
                })
                .collect();
            if on.len() < 2 {
                continue;
            }
            for b in 2..sites - 1 {
                let left: Vec<Lit> = on.iter().flat_map(|&d| (1..b).map(move |t| (d, t))).map(|(d, t)| cover[d][t]).collect();
                let right: Vec<Lit> = on.iter().flat_map(|&d| (b..sites - 1).map(move |t| (d, t))).map(|(d, t)| cover[d][t]).collect();
                let l = sat.or(&left);
                let r = sat.or(&right);
                crossings.push(sat.and(&[l, r]));
            }
        }
        Some(PlaceModel { sat, sites, x, flip, breaks, crossings, n_dev: n })
    }

    fn cost_terms(&self) -> Vec<(Lit, i32)> {
        // A gate break costs more than any plausible span saving.
        let wb = (self.crossings.len() as i32 + 1).min(50);
        self.breaks.iter().map(|&l| (l, wb)).chain(self.crossings.iter().map(|&l| (l, 1))).collect()
    }

    /// The cheapest placement not yet returned; None when none is left.  `limit` bounds each
    /// solver call only as a guard, so the answer does not depend on the machine's speed.
    pub fn next(&mut self, nl: &Netlist, limit: Duration) -> Option<Placement> {
        let first = self.sat.solve(&[], limit);
        if std::env::var_os("REBANK_DEBUG").is_some() {
            eprintln!("place: {} sites: {:?}", self.sites, first);
        }
        if first != Outcome::Sat {
            return None;
        }
        let terms = self.cost_terms();
        let total: i32 = terms.iter().map(|t| t.1).sum();
        let mut best = self.read(nl);
        let mut best_cost = self.cost(&terms);
        // Tighten the cost bound under a guard literal until nothing cheaper exists.
        while best_cost > 0 {
            let g = self.sat.new_var();
            let mut t = terms.clone();
            t.push((g, total));
            self.sat.pb_le(&t, best_cost - 1 + total);
            match self.sat.solve(&[g], limit) {
                Outcome::Sat => {
                    best = self.read(nl);
                    best_cost = self.cost(&terms);
                }
                _ => break,
            }
        }
        // Never return this one again.
        let mut block = Vec::new();
        for p in &best.placed {
            block.push(!self.x[p.device][p.slot]);
            block.push(if p.flip { !self.flip[p.device] } else { self.flip[p.device] });
        }
        self.sat.clause(&block);
        Some(best)
    }

    fn cost(&self, terms: &[(Lit, i32)]) -> i32 {
        terms.iter().filter(|t| self.sat.value(t.0)).map(|t| t.1).sum()
    }

    fn read(&self, nl: &Netlist) -> Placement {
        let mut placed = Vec::new();
        for d in 0..self.n_dev {
            let slot = (0..self.sites).find(|&s| self.sat.value(self.x[d][s])).expect("device without slot");
            let flip = self.sat.value(self.flip[d]) && nl.devices[d].source != nl.devices[d].drain;
            placed.push(Placed { device: d, slot, flip });
        }
        let gate_breaks = self.breaks.iter().filter(|&&l| self.sat.value(l)).count();
        let span_cost = self.crossings.iter().filter(|&&l| self.sat.value(l)).count();
        Placement { sites: self.sites, placed, gate_breaks, span_cost }
    }
}

/// Re-check a placement against the rules the model encodes (never trust the solver blindly).
pub fn verify(nl: &Netlist, p: &Placement) -> Result<(), String> {
    for kind in [Kind::Nfet, Kind::Pfet] {
        let mut row: Vec<&Placed> = p.placed.iter().filter(|q| nl.devices[q.device].kind == kind).collect();
        row.sort_by_key(|q| q.slot);
        for q in &row {
            if q.slot == 0 || q.slot + span(nl.devices[q.device].l) >= p.sites {
                return Err(format!("{} placed in edge slot {}", nl.devices[q.device].name, q.slot));
            }
        }
        for w in row.windows(2) {
            let end = w[0].slot + span(nl.devices[w[0].device].l);
            if w[1].slot < end {
                return Err(format!("two devices over slot {}", w[1].slot));
            }
            let gap = w[1].slot - end + 1;
            if gap == 1 && nl.devices[w[0].device].w != nl.devices[w[1].device].w {
                return Err(format!("{} and {} share a contact with different W", nl.devices[w[0].device].name, nl.devices[w[1].device].name));
            }
            if gap == 1 && terminals(nl, w[0]).1 != terminals(nl, w[1]).0 {
                return Err(format!("{} and {} share a contact with different nets", nl.devices[w[0].device].name, nl.devices[w[1].device].name));
            }
            if gap == 2 {
                return Err(format!("{} and {} are one slot apart", nl.devices[w[0].device].name, nl.devices[w[1].device].name));
            }
        }
    }
    if p.placed.len() != nl.devices.len() {
        return Err("not every device is placed".into());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::solver::Z3;

    /// A row with a diffusion break: four devices in a chain, two free slots, one more.
    /// The pulse latch's netlist: its rows have no Euler path, so each needs one break.
    #[test]
    fn latch_fits_nine_sites() {
        let dir = std::env::temp_dir().join(format!("rebank-place-test-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("t.spec"), "inputs = D P PB\noutputs = Q\n").unwrap();
        let n = |d: &str, g: &str, s: &str| format!("X{d}{g}{s} {d} {g} {s} VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n");
        let p = |d: &str, g: &str, s: &str| format!("X{d}{g}{s} {d} {g} {s} VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n");
        let cdl = [
            ".subckt t D P PB Q VGND VNB VPB VPWR\n".to_string(),
            n("X", "P", "D"), n("X", "PB", "L2"), n("L2", "XB", "VGND"), n("XB", "X", "VGND"), n("Q", "XB", "VGND"),
            p("X", "PB", "D"), p("X", "P", "L1"), p("L1", "XB", "VPWR"), p("XB", "X", "VPWR"), p("Q", "XB", "VPWR"),
            ".ends\n".to_string(),
        ]
        .concat();
        std::fs::write(dir.join("t.cdl"), cdl).unwrap();
        let spec = crate::netlist::read_spec(&dir.join("t.spec")).unwrap();
        let nl = crate::netlist::read_cdl(&dir.join("t.cdl"), "t", spec).unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        let mut pm = PlaceModel::new(Z3::new(), &nl, 9).unwrap();
        // N: Mn1 Mn2 Mn3 Mn4 in slots 1-4, Mn5 at 7; P likewise.
        // Device names are drain, gate and source run together; nfets and pfets share names.
        let order = [(0, 1, false), (1, 2, true), (2, 3, true), (3, 4, false), (4, 7, false),
                     (5, 1, false), (6, 2, true), (7, 3, true), (8, 4, false), (9, 7, false)];
        let mut assume = Vec::new();
        for (d, slot, flip) in order {
            assume.push(pm.x[d][slot]);
            assume.push(if flip { pm.flip[d] } else { !pm.flip[d] });
        }
        for k in 0..assume.len() {
            let r = pm.sat.solve(&assume[..=k], Duration::from_secs(5));
            if r != Outcome::Sat {
                panic!("unsat after {} assumptions", k + 1);
            }
        }
    }
}
