//! Placement: transistor order, orientation, diffusion sharing and gate alignment in each row,
//! as an SMT model over integer gate positions.
//!
//! Positions are routing-grid columns (0.115 um).  Each row (nfets at the bottom, pfets at the
//! top) is a left-to-right order of devices.  Neighbours in a row either share a diffusion node
//! (their facing terminals carry one net; contacted or, for a stack's private node, not) or are
//! separated by a diffusion break.  An nfet and a pfet with the same gate net may share one
//! straight poly (aligned: same column).  The distances are the kit's rules in columns:
//!   reach     gate centre to its contact column          licon.11 + licon.1
//!   stack     gate to gate over an uncontacted node      poly.2
//!   break     contact to contact across two diffusions   difftap.3 + licon.5a
//!   edge      cell edge to an outer contact              difftap.3 / 2 + licon.5a
//! Devices of different W that share a node need one more column (poly.7 for the wide gate,
//! poly.4 for the narrow one's endcap against the wider diffusion).
//! Width comes first; among placements of one width the cost counts gate segments (each needs a
//! poly contact) and net spans (a routing-congestion estimate).

use std::collections::BTreeMap;

use crate::netlist::{Kind, Netlist};
use crate::rules::{self, template as t};
use crate::solver::{IntVar, Lit, Outcome, Smt};

fn cols(nm: i64) -> i64 {
    (nm + t::COL - 1) / t::COL
}

/// Gate centre to the centre of its contact column, in columns.
pub fn reach(l: i64) -> i64 {
    cols(l / 2 + rules::LICON_TO_GATE.nm + rules::LICON_SIZE.nm / 2)
}

/// Gate centre to gate centre over a shared node without a contact.
pub fn stack(l1: i64, l2: i64) -> i64 {
    cols(l1 / 2 + l2 / 2 + rules::POLY_SPACE.nm)
}

/// Contact column to contact column across a diffusion break.
pub fn break_gap() -> i64 {
    cols(2 * (rules::LICON_SIZE.nm / 2 + rules::LICON_DIFF_ENC.nm) + rules::DIFF_SPACE.nm)
}

/// Cell edge to the nearest contact column.
pub fn edge() -> i64 {
    cols(rules::DIFF_SPACE.nm / 2 + rules::LICON_DIFF_ENC.nm + rules::LICON_SIZE.nm / 2)
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placed {
    /// Index into the netlist's devices.
    pub device: usize,
    /// Column of the gate centre.
    pub gate: i64,
    /// false: source on the left; true: drain on the left.
    pub flip: bool,
}

#[derive(Debug, Clone)]
pub struct Placement {
    pub sites: usize,
    pub placed: Vec<Placed>,
    /// (left, right) device pairs that share the node between them.
    pub shared: Vec<(usize, usize)>,
    /// (nfet, pfet) pairs on one straight poly.
    pub aligned: Vec<(usize, usize)>,
    pub cost: i64,
}

impl Placement {
    pub fn cols(&self) -> i64 {
        self.sites as i64 * t::SITE / t::COL
    }
    pub fn of(&self, device: usize) -> &Placed {
        self.placed.iter().find(|p| p.device == device).expect("every device is placed")
    }
}

/// Terminal nets of a placed device: (left, right).
pub fn terminals(nl: &Netlist, device: usize, flip: bool) -> (String, String) {
    let d = &nl.devices[device];
    if flip {
        (d.drain.clone(), d.source.clone())
    } else {
        (d.source.clone(), d.drain.clone())
    }
}

/// A shared node needs a contact unless it is a stack's private node: two diffusion terminals,
/// no gate, not a port.
pub fn needs_contact(nl: &Netlist, net: &str) -> bool {
    let gate_use = nl.devices.iter().any(|d| d.gate == net);
    let sd_use: usize = nl.devices.iter().map(|d| (d.drain == net) as usize + (d.source == net) as usize).sum();
    gate_use || sd_use != 2 || nl.ports.iter().any(|p| p == net)
}

/// Gate-to-gate distance of two devices sharing `net` between them.
pub fn share_distance(nl: &Netlist, d: usize, e: usize, net: &str) -> i64 {
    let (a, b) = (&nl.devices[d], &nl.devices[e]);
    let base = if needs_contact(nl, net) { reach(a.l) + reach(b.l) } else { stack(a.l, b.l) };
    base + (a.w != b.w) as i64
}

/// A lower bound on the cell width in sites: in each row, every device's contacts side by side,
/// plus one diffusion break for every trail beyond the first that the row's diffusion graph
/// (nets as nodes, devices as edges) needs: max(1, odd nodes / 2) per connected part.
pub fn min_sites(nl: &Netlist) -> usize {
    let mut cols = 0;
    for kind in [Kind::Nfet, Kind::Pfet] {
        let row: Vec<&crate::netlist::Device> = nl.devices.iter().filter(|d| d.kind == kind).collect();
        if row.is_empty() {
            continue;
        }
        let mut degree: BTreeMap<&str, usize> = BTreeMap::new();
        let mut part: BTreeMap<&str, &str> = BTreeMap::new();
        fn find<'a>(p: &BTreeMap<&'a str, &'a str>, mut x: &'a str) -> &'a str {
            while let Some(&y) = p.get(x) {
                if y == x {
                    break;
                }
                x = y;
            }
            x
        }
        for d in &row {
            *degree.entry(&d.source).or_default() += 1;
            *degree.entry(&d.drain).or_default() += 1;
            part.entry(&d.source).or_insert(&d.source);
            part.entry(&d.drain).or_insert(&d.drain);
            let (a, b) = (find(&part, &d.source), find(&part, &d.drain));
            if a != b {
                part.insert(a, b);
            }
        }
        let mut odd: BTreeMap<&str, usize> = BTreeMap::new();
        for (&net, &deg) in &degree {
            *odd.entry(find(&part, net)).or_default() += deg % 2;
        }
        let trails: usize = odd.values().map(|&o| (o / 2).max(1)).sum();
        let c = 2 * edge() + row.iter().map(|d| 2 * reach(d.l)).sum::<i64>() + (trails as i64 - 1) * break_gap();
        cols = cols.max(c);
    }
    ((cols * t::COL + t::SITE - 1) / t::SITE) as usize
}

/// Work budget of each step that looks for a cheaper placement.
const TIGHTEN_RLIMIT: u64 = 3_000_000;

/// The placement model at one width; `next` yields placements in order of rising cost, each
/// with a different order, orientation, sharing or alignment from the ones before.
pub struct PlaceModel<S: Smt> {
    sat: S,
    sites: usize,
    n_dev: usize,
    gate: Vec<IntVar>,
    flip: Vec<Lit>,
    /// before[d][e] for two devices of one row.
    before: BTreeMap<(usize, usize), Lit>,
    share: BTreeMap<(usize, usize), Lit>,
    align: BTreeMap<(usize, usize), Lit>,
    cost: IntVar,
}

impl<S: Smt> PlaceModel<S> {
    pub fn new(mut sat: S, nl: &Netlist, sites: usize) -> PlaceModel<S> {
        let n = nl.devices.len();
        let width = sites as i64 * t::SITE / t::COL;
        let dev = &nl.devices;
        let gate: Vec<IntVar> = (0..n).map(|d| sat.new_int(edge() + reach(dev[d].l), width - edge() - reach(dev[d].l))).collect();
        let flip: Vec<Lit> = (0..n).map(|_| sat.new_var()).collect();
        for d in 0..n {
            // Symmetric devices need no orientation choice.
            if dev[d].source == dev[d].drain {
                sat.clause(&[!flip[d]]);
            }
        }
        let mut before = BTreeMap::new();
        let mut share = BTreeMap::new();
        for kind in [Kind::Nfet, Kind::Pfet] {
            let row: Vec<usize> = (0..n).filter(|&d| dev[d].kind == kind).collect();
            for &d in &row {
                for &e in &row {
                    if d < e {
                        let b = sat.new_var();
                        // Placement groups keep their order in both rows.
                        if nl.group[d] != nl.group[e] {
                            sat.clause(&[if nl.group[d] < nl.group[e] { b } else { !b }]);
                        }
                        before.insert((d, e), b);
                        before.insert((e, d), !b);
                    }
                }
            }
            for &d in &row {
                for &e in &row {
                    if d == e {
                        continue;
                    }
                    let b_de = before[&(d, e)];
                    // Never overlap.
                    sat.diff_ge(&[b_de], gate[e], gate[d], reach(dev[d].l) + reach(dev[e].l));
                    // e directly right of d sharing their facing node.
                    let s = sat.new_var();
                    share.insert((d, e), s);
                    sat.implies(s, b_de);
                    let mut any_net = Vec::new();
                    for fd in [false, true] {
                        for fe in [false, true] {
                            let (_, rd) = terminals(nl, d, fd);
                            let (le, _) = terminals(nl, e, fe);
                            let lfd = if fd { flip[d] } else { !flip[d] };
                            let lfe = if fe { flip[e] } else { !flip[e] };
                            if rd != le {
                                sat.clause(&[!s, !lfd, !lfe]);
                            } else {
                                let both = sat.and(&[s, lfd, lfe]);
                                sat.diff_ge(&[both], gate[e], gate[d], share_distance(nl, d, e, &rd));
                                any_net.push(both);
                            }
                        }
                    }
                    if any_net.is_empty() {
                        sat.clause(&[!s]);
                    }
                    // Nothing between two sharing devices; two devices with nothing between them
                    // either share or keep a diffusion break apart.
                    let mut between = Vec::new();
                    for &f in &row {
                        if f != d && f != e {
                            let bt = sat.and(&[before[&(d, f)], before[&(f, e)]]);
                            sat.clause(&[!s, !bt]);
                            between.push(bt);
                        }
                    }
                    let mut c = vec![s];
                    c.extend(between);
                    let apart = sat.or(&c);
                    sat.diff_ge(&[b_de, !apart], gate[e], gate[d], reach(dev[d].l) + reach(dev[e].l) + break_gap());
                }
            }
        }
        // At most one right and one left sharing partner per device (follows from order, but
        // stated, it helps the solver).
        for d in 0..n {
            let right: Vec<Lit> = share.iter().filter(|((a, _), _)| *a == d).map(|(_, &l)| l).collect();
            let left: Vec<Lit> = share.iter().filter(|((_, b), _)| *b == d).map(|(_, &l)| l).collect();
            sat.at_most_one(&right);
            sat.at_most_one(&left);
        }
        // Alignment of an nfet and a pfet with one gate net and one L on one straight poly.
        let mut align = BTreeMap::new();
        for i in (0..n).filter(|&i| dev[i].kind == Kind::Nfet) {
            for j in (0..n).filter(|&j| dev[j].kind == Kind::Pfet) {
                if dev[i].gate == dev[j].gate && dev[i].l == dev[j].l {
                    let a = sat.new_var();
                    sat.diff_ge(&[a], gate[i], gate[j], 0);
                    sat.diff_ge(&[a], gate[j], gate[i], 0);
                    align.insert((i, j), a);
                }
            }
        }
        for d in 0..n {
            let mine: Vec<Lit> = align.iter().filter(|((i, j), _)| *i == d || *j == d).map(|(_, &l)| l).collect();
            sat.at_most_one(&mine);
        }
        // Cost: 16 per gate segment (each one needs its own poly contact) plus the net spans.
        let mut terms: Vec<(IntVar, i64)> = Vec::new();
        for &a in align.values() {
            let v = sat.new_int(0, 1);
            sat.lin_ge(&[a], &[(v, 1)], 1);
            sat.lin_ge(&[!a], &[(v, -1)], 0);
            terms.push((v, -16));
        }
        for net in nl.nets() {
            if net == "VGND" || net == "VPWR" {
                continue;
            }
            let mut pos: Vec<(Vec<Lit>, IntVar, i64)> = Vec::new(); // (condition, gate var, offset)
            for d in 0..n {
                let r = reach(dev[d].l);
                if dev[d].gate == net {
                    pos.push((vec![], gate[d], 0));
                }
                for (term, sign) in [(&dev[d].source, -1i64), (&dev[d].drain, 1i64)] {
                    if *term == net {
                        // source on the left unless flipped
                        pos.push((vec![!flip[d]], gate[d], sign * r));
                        pos.push((vec![flip[d]], gate[d], -sign * r));
                    }
                }
            }
            if pos.len() < 2 {
                continue;
            }
            let lo = sat.new_int(0, width);
            let hi = sat.new_int(0, width);
            for (c, g, off) in &pos {
                sat.lin_ge(c, &[(*g, 1), (lo, -1)], -off);
                sat.lin_ge(c, &[(hi, 1), (*g, -1)], *off);
            }
            terms.push((hi, 1));
            terms.push((lo, -1));
        }
        let base = 16 * n as i64;
        // cost >= base + terms; minimising it makes it equal.
        let cost = sat.new_int(-1_000_000, 1_000_000);
        let mut ge: Vec<(IntVar, i64)> = terms.iter().map(|&(v, c)| (v, -c)).collect();
        ge.push((cost, 1));
        sat.lin_ge(&[], &ge, base);
        PlaceModel { sat, sites, n_dev: n, gate, flip, before, share, align, cost }
    }

    /// The cheapest placement not yet returned; None when none is left (or the budget ran out).
    pub fn next(&mut self, nl: &Netlist, budget: u64) -> Option<Placement> {
        self.sat.set_budget(budget);
        let t0 = std::time::Instant::now();
        let first = self.sat.solve(&[]);
        if std::env::var_os("REBANK_DEBUG").is_some() {
            eprintln!("  place {} sites: {:?} in {:.1}s", self.sites, first, t0.elapsed().as_secs_f64());
        }
        if first != Outcome::Sat {
            return None;
        }
        let mut best = self.read(nl);
        let mut values = self.structure_values();
        // Tighten the cost under a guard literal, in steps that halve when no placement that
        // much cheaper turns up within a small budget (an optimum is not worth a long proof).
        self.sat.set_budget(TIGHTEN_RLIMIT);
        let mut step = (best.cost / 8).max(1);
        while step > 0 {
            let g = self.sat.new_var();
            self.sat.lin_ge(&[g], &[(self.cost, -1)], -(best.cost - step));
            match self.sat.solve(&[g]) {
                Outcome::Sat => {
                    best = self.read(nl);
                    values = self.structure_values();
                }
                _ => step /= 2,
            }
        }
        // Never return this structure again.
        let block: Vec<Lit> = self.structure().iter().zip(&values).map(|(&l, &v)| if v { !l } else { l }).collect();
        self.sat.clause(&block);
        Some(best)
    }

    /// The literals that make a placement: row orders, orientations, alignments, sharing.
    fn structure(&self) -> Vec<Lit> {
        let order = self.before.iter().filter(|((d, e), _)| d < e).map(|(_, &l)| l);
        order.chain(self.flip.iter().copied()).chain(self.align.values().copied()).chain(self.share.values().copied()).collect()
    }

    fn structure_values(&self) -> Vec<bool> {
        self.structure().iter().map(|&l| self.sat.value(l)).collect()
    }

    fn read(&self, nl: &Netlist) -> Placement {
        let placed = (0..self.n_dev)
            .map(|d| Placed { device: d, gate: self.sat.int_value(self.gate[d]), flip: self.sat.value(self.flip[d]) && nl.devices[d].source != nl.devices[d].drain })
            .collect();
        let shared = self.share.iter().filter(|(_, &l)| self.sat.value(l)).map(|(&k, _)| k).collect();
        let aligned = self.align.iter().filter(|(_, &l)| self.sat.value(l)).map(|(&k, _)| k).collect();
        Placement { sites: self.sites, placed, shared, aligned, cost: self.sat.int_value(self.cost) }
    }
}

/// Re-check a placement against the rules the model encodes (never trust the solver blindly).
pub fn verify(nl: &Netlist, p: &Placement) -> Result<(), String> {
    if p.placed.len() != nl.devices.len() {
        return Err("not every device is placed".into());
    }
    let dev = &nl.devices;
    let name = |d: usize| &dev[d].name;
    for kind in [Kind::Nfet, Kind::Pfet] {
        let mut row: Vec<&Placed> = p.placed.iter().filter(|q| dev[q.device].kind == kind).collect();
        row.sort_by_key(|q| q.gate);
        for q in &row {
            let r = reach(dev[q.device].l);
            if q.gate - r < edge() || q.gate + r > p.cols() - edge() {
                return Err(format!("{} too close to the cell edge", name(q.device)));
            }
        }
        for w in row.windows(2) {
            let (a, b) = (w[0], w[1]);
            if nl.group[a.device] > nl.group[b.device] {
                return Err(format!("{} (place group {}) is left of {} (group {})", name(a.device), nl.group[a.device] + 1, name(b.device), nl.group[b.device] + 1));
            }
            let gap = b.gate - a.gate;
            let shared = p.shared.contains(&(a.device, b.device));
            if shared {
                let (_, ra) = terminals(nl, a.device, a.flip);
                let (lb, _) = terminals(nl, b.device, b.flip);
                if ra != lb {
                    return Err(format!("{} and {} share a node with different nets", name(a.device), name(b.device)));
                }
                if gap < share_distance(nl, a.device, b.device, &ra) {
                    return Err(format!("{} and {} share a node {gap} columns apart", name(a.device), name(b.device)));
                }
            } else if gap < reach(dev[a.device].l) + reach(dev[b.device].l) + break_gap() {
                return Err(format!("{} and {} are too close for a diffusion break", name(a.device), name(b.device)));
            }
        }
        // Every listed share is between row neighbours.
        for &(a, b) in &p.shared {
            if dev[a].kind != kind {
                continue;
            }
            let ia = row.iter().position(|q| q.device == a);
            let ib = row.iter().position(|q| q.device == b);
            if ia.is_none() || ib != ia.map(|i| i + 1) {
                return Err(format!("{} and {} share a node but are not neighbours", name(a), name(b)));
            }
        }
    }
    for &(i, j) in &p.aligned {
        if p.of(i).gate != p.of(j).gate || dev[i].gate != dev[j].gate {
            return Err(format!("{} and {} are aligned but not on one column and net", name(i), name(j)));
        }
    }
    Ok(())
}
