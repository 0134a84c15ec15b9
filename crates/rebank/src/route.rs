//! Routing: li1/met1 track assignment of every net on the cell's grid, as a SAT model.
//!
//! The grid has a column every 0.115 um and a row every 0.17 um.  An li1 node is a 0.17 um
//! square (li.1; exactly one mcon, ct.4); a met1 node, on every other column, is an mcon's met1
//! landing, 0.29 x 0.23 um (m1.4, m1.5).  Fixed li1 (rails, diffusion-contact strips) and the
//! optional li1 of each poly-contact candidate take part as shapes.  Which elements may hold
//! different nets, and which same-net pairs need a filler between them, follows from the
//! element shapes and the rule table (li.3, m1.2, ct.2), so every answer is spacing-clean by
//! construction.  Connectivity and minimum area (li.6) are added lazily, as cuts, and the
//! wire cost is tightened while time remains.

use std::collections::{BTreeMap, BTreeSet};
use std::time::{Duration, Instant};

use crate::geom::{near, union_area, Near, Rect};
use crate::layout::{li_rails, li_square, m1_node, Frontend, Routing, TOP_ROW};
use crate::netlist::Netlist;
use crate::rules::{self, area_nm2, template as t};
use crate::solver::{Lit, Outcome, Sat};

type Node = (usize, usize);

/// A fixed li1 shape: rails and diffusion-contact strips.
struct Fixed {
    rect: Rect,
    net: usize,
}

pub struct RouteModel<S: Sat> {
    sat: S,
    nets: Vec<String>,
    pins: Vec<String>,
    li_nodes: Vec<Node>,
    m1_nodes: Vec<Node>,
    li: BTreeMap<Node, Vec<Lit>>,
    m1: BTreeMap<Node, Vec<Lit>>,
    via: BTreeMap<Node, Vec<Lit>>,
    pad: Vec<Lit>,
    fixed: Vec<Fixed>,
    /// li1 elements that join: node-node, node-fixed, node-pad, pad-fixed.
    li_adj: BTreeMap<Node, Vec<Node>>,
    node_fixed: BTreeMap<Node, Vec<usize>>,
    node_pad: BTreeMap<Node, Vec<usize>>,
    pad_fixed: Vec<Vec<usize>>,
    fixed_fixed: Vec<Vec<usize>>,
    pad_pad: Vec<Vec<usize>>,
    m1_adj: BTreeMap<Node, Vec<Node>>,
    cost: Vec<(Lit, i32)>,
}

impl<S: Sat> RouteModel<S> {
    pub fn new(mut sat: S, nl: &Netlist, f: &Frontend) -> RouteModel<S> {
        let mut names: BTreeSet<String> = ["VGND", "VPWR"].iter().map(|s| s.to_string()).collect();
        names.extend(f.contacts.iter().map(|c| c.net.clone()));
        names.extend(f.segments.iter().map(|s| s.net.clone()));
        names.extend(nl.signal_pins());
        let nets: Vec<String> = names.into_iter().collect();
        let ni = |n: &str| nets.iter().position(|x| x == n).unwrap();
        let nn = nets.len();
        let edge = rules::LI_SPACE.nm / 2;
        let max_col = (f.width / t::COL) as usize;
        // li1 nodes inside the cell with half a spacing to its edge; met1 on every other column.
        let li_nodes: Vec<Node> = (1..max_col)
            .flat_map(|c| (1..TOP_ROW).map(move |r| (c, r)))
            .filter(|&(c, r)| {
                let q = li_square(c, r);
                q.x0 >= edge && q.x1 <= f.width - edge
            })
            .collect();
        let m1_nodes: Vec<Node> = (1..max_col)
            .filter(|c| c % 2 == 0)
            .flat_map(|c| (1..TOP_ROW).map(move |r| (c, r)))
            .filter(|&(c, r)| {
                let q = m1_node(c, r);
                let rail_gap = rules::M1_SPACE.nm;
                q.x0 >= rules::M1_SPACE.nm / 2
                    && q.x1 <= f.width - rules::M1_SPACE.nm / 2
                    && q.y0 >= t::RAIL_M1_HALF + rail_gap
                    && q.y1 <= t::HEIGHT - t::RAIL_M1_HALF - rail_gap
            })
            .collect();
        let mut li = BTreeMap::new();
        for &n in &li_nodes {
            li.insert(n, (0..nn).map(|_| sat.new_var()).collect::<Vec<Lit>>());
        }
        let mut m1 = BTreeMap::new();
        let mut via = BTreeMap::new();
        for &n in &m1_nodes {
            m1.insert(n, (0..nn).map(|_| sat.new_var()).collect::<Vec<Lit>>());
            via.insert(n, (0..nn).map(|_| sat.new_var()).collect::<Vec<Lit>>());
        }
        let mut used = |sat: &mut S, m: &BTreeMap<Node, Vec<Lit>>| -> BTreeMap<Node, Lit> {
            m.iter()
                .map(|(k, v)| {
                    sat.at_most_one(v);
                    (*k, sat.or(v))
                })
                .collect()
        };
        let li_used = used(&mut sat, &li);
        let m1_used = used(&mut sat, &m1);
        let via_used = used(&mut sat, &via);
        for (node, v) in &via {
            for n in 0..nn {
                sat.implies(v[n], li[node][n]);
                sat.implies(v[n], m1[node][n]);
            }
        }
        let mut fixed: Vec<Fixed> = li_rails(f.width).iter().map(|(r, n)| Fixed { rect: *r, net: ni(n) }).collect();
        fixed.extend(f.contacts.iter().map(|c| Fixed { rect: c.li, net: ni(&c.net) }));
        let pad: Vec<Lit> = f.candidates.iter().map(|_| sat.new_var()).collect();
        let pad_net: Vec<usize> = f.candidates.iter().map(|c| ni(&f.segments[c.segment].net)).collect();
        let space = rules::LI_SPACE.nm;
        let width = rules::LI_WIDTH.nm;
        let joins = |a: &Rect, b: &Rect| near(a, b, space, width) == Near::Joined;
        // Node against node.
        let mut li_adj: BTreeMap<Node, Vec<Node>> = BTreeMap::new();
        let mut close_pairs = Vec::new();
        for (i, &a) in li_nodes.iter().enumerate() {
            for &b in &li_nodes[i + 1..] {
                if b.0 > a.0 + 3 || a.1.abs_diff(b.1) > 2 {
                    continue;
                }
                match near(&li_square(a.0, a.1), &li_square(b.0, b.1), space, width) {
                    Near::Apart => {}
                    rel => {
                        for n in 0..nn {
                            sat.clause(&[!li[&a][n], !li_used[&b], li[&b][n]]);
                        }
                        if rel == Near::Joined {
                            li_adj.entry(a).or_default().push(b);
                            li_adj.entry(b).or_default().push(a);
                        } else {
                            close_pairs.push((a, b));
                        }
                    }
                }
            }
        }
        // Node against fixed shapes and pads.
        let mut node_fixed: BTreeMap<Node, Vec<usize>> = BTreeMap::new();
        let mut node_pad: BTreeMap<Node, Vec<usize>> = BTreeMap::new();
        for &a in &li_nodes {
            let q = li_square(a.0, a.1);
            for (fi, fx) in fixed.iter().enumerate() {
                match near(&q, &fx.rect, space, width) {
                    Near::Apart => {}
                    Near::Joined => {
                        node_fixed.entry(a).or_default().push(fi);
                        for n in (0..nn).filter(|&n| n != fx.net) {
                            sat.clause(&[!li[&a][n]]);
                        }
                    }
                    Near::Close => sat.clause(&[!li_used[&a]]),
                }
            }
            for (ci, c) in f.candidates.iter().enumerate() {
                match near(&q, &c.li, space, width) {
                    Near::Apart => {}
                    Near::Joined => {
                        node_pad.entry(a).or_default().push(ci);
                        for n in (0..nn).filter(|&n| n != pad_net[ci]) {
                            sat.clause(&[!pad[ci], !li[&a][n]]);
                        }
                    }
                    Near::Close => sat.clause(&[!pad[ci], !li_used[&a]]),
                }
            }
        }
        // Same-net nodes closer than li.3: a node, strip or pad joining both must fill the notch.
        for &(a, b) in &close_pairs {
            let (qa, qb) = (li_square(a.0, a.1), li_square(b.0, b.1));
            let fill_nodes: Vec<Node> = li_nodes
                .iter()
                .filter(|c| {
                    let q = li_square(c.0, c.1);
                    joins(&q, &qa) && joins(&q, &qb)
                })
                .cloned()
                .collect();
            for n in 0..nn {
                if fixed.iter().any(|fx| fx.net == n && joins(&fx.rect, &qa) && joins(&fx.rect, &qb)) {
                    continue;
                }
                let mut cl = vec![!li[&a][n], !li[&b][n]];
                cl.extend(fill_nodes.iter().map(|c| li[c][n]));
                cl.extend(f.candidates.iter().enumerate().filter(|(ci, c)| pad_net[*ci] == n && joins(&c.li, &qa) && joins(&c.li, &qb)).map(|(ci, _)| pad[ci]));
                sat.clause(&cl);
            }
        }
        // Pads against fixed shapes and other pads.
        let mut pad_fixed = vec![Vec::new(); f.candidates.len()];
        for (ci, c) in f.candidates.iter().enumerate() {
            for (fi, fx) in fixed.iter().enumerate() {
                match near(&c.li, &fx.rect, space, width) {
                    Near::Apart => {}
                    Near::Joined if fx.net == pad_net[ci] => pad_fixed[ci].push(fi),
                    _ => sat.clause(&[!pad[ci]]),
                }
            }
            for (di, d) in f.candidates.iter().enumerate().skip(ci + 1) {
                if d.segment == c.segment {
                    continue;
                }
                let li_bad = match near(&c.li, &d.li, space, width) {
                    Near::Apart => false,
                    Near::Joined => pad_net[ci] != pad_net[di],
                    Near::Close => true,
                };
                let poly_bad = c.poly.iter().any(|a| d.poly.iter().any(|b| a.overlaps(b) || a.dist2(b) < rules::POLY_SPACE.nm.pow(2)));
                let licon_bad = c.licon.dist2(&d.licon) < rules::LICON_SPACE.nm.pow(2);
                if li_bad || poly_bad || licon_bad {
                    sat.clause(&[!pad[ci], !pad[di]]);
                }
            }
        }
        // Fixed shapes and pads of one net that touch are one piece.
        let fixed_fixed: Vec<Vec<usize>> = (0..fixed.len())
            .map(|i| (0..fixed.len()).filter(|&j| j != i && fixed[i].net == fixed[j].net && joins(&fixed[i].rect, &fixed[j].rect)).collect())
            .collect();
        let pad_pad: Vec<Vec<usize>> = (0..f.candidates.len())
            .map(|i| {
                (0..f.candidates.len())
                    .filter(|&j| j != i && pad_net[i] == pad_net[j] && f.candidates[i].segment != f.candidates[j].segment && joins(&f.candidates[i].li, &f.candidates[j].li))
                    .collect()
            })
            .collect();
        // One poly contact per gate segment.
        for si in 0..f.segments.len() {
            let mine: Vec<Lit> = (0..f.candidates.len()).filter(|&ci| f.candidates[ci].segment == si).map(|ci| pad[ci]).collect();
            if mine.is_empty() {
                sat.clause(&[]); // no legal contact: this placement cannot be routed
            } else {
                sat.exactly_one(&mine);
            }
        }
        // met1 nodes and mcons.
        let mut m1_adj: BTreeMap<Node, Vec<Node>> = BTreeMap::new();
        for (i, &a) in m1_nodes.iter().enumerate() {
            for &b in &m1_nodes[i + 1..] {
                if b.0 > a.0 + 6 || a.1.abs_diff(b.1) > 3 {
                    continue;
                }
                let (ra, rb) = (m1_node(a.0, a.1), m1_node(b.0, b.1));
                let rel = near(&ra, &rb, rules::M1_SPACE.nm, rules::M1_WIDTH.nm);
                if rel != Near::Apart {
                    for n in 0..nn {
                        sat.clause(&[!m1[&a][n], !m1_used[&b], m1[&b][n]]);
                    }
                }
                if rel == Near::Joined {
                    m1_adj.entry(a).or_default().push(b);
                    m1_adj.entry(b).or_default().push(a);
                }
                if rel == Near::Close {
                    let fill: Vec<Node> = m1_nodes
                        .iter()
                        .filter(|&&c| {
                            let q = m1_node(c.0, c.1);
                            near(&q, &ra, rules::M1_SPACE.nm, rules::M1_WIDTH.nm) == Near::Joined && near(&q, &rb, rules::M1_SPACE.nm, rules::M1_WIDTH.nm) == Near::Joined
                        })
                        .cloned()
                        .collect();
                    for n in 0..nn {
                        let mut cl = vec![!m1[&a][n], !m1[&b][n]];
                        cl.extend(fill.iter().map(|c| m1[c][n]));
                        sat.clause(&cl);
                    }
                }
                if li_square(a.0, a.1).dist2(&li_square(b.0, b.1)) < rules::MCON_SPACE.nm.pow(2) {
                    sat.clause(&[!via_used[&a], !via_used[&b]]);
                }
            }
        }
        // m1.6: a met1 node never stands alone (two joined nodes exceed the minimum area).
        for &a in &m1_nodes {
            let around = m1_adj.get(&a).cloned().unwrap_or_default();
            for n in 0..nn {
                let mut cl = vec![!m1[&a][n]];
                cl.extend(around.iter().map(|b| m1[b][n]));
                sat.clause(&cl);
            }
        }
        // No dangling wire: a routed node has two joined elements of its net, except a pin's
        // access node, which may end there.
        let pins = nl.signal_pins();
        for &a in &li_nodes {
            for n in 0..nn {
                let mut others: Vec<Lit> = li_adj.get(&a).into_iter().flatten().map(|b| li[b][n]).collect();
                others.extend(node_pad.get(&a).into_iter().flatten().filter(|&&ci| pad_net[ci] == n).map(|&ci| pad[ci]));
                if let Some(v) = via.get(&a) {
                    others.push(v[n]);
                }
                let fixed_here = node_fixed.get(&a).into_iter().flatten().filter(|&&fi| fixed[fi].net == n).count() as i32;
                let leaf_ok = is_access(a) && pins.contains(&nets[n]);
                let need = if leaf_ok { 1 } else { 2 } - fixed_here;
                at_least(&mut sat, li[&a][n], &others, need);
            }
        }
        for &a in &m1_nodes {
            for n in 0..nn {
                let mut others: Vec<Lit> = m1_adj.get(&a).into_iter().flatten().map(|b| m1[b][n]).collect();
                others.push(via[&a][n]);
                at_least(&mut sat, m1[&a][n], &others, 2);
            }
        }
        // Pin access: each signal pin owns an li1 node on a vertical li1 router track.
        for p in &pins {
            let n = ni(p);
            let opts: Vec<Lit> = li_nodes.iter().filter(|a| is_access(**a)).map(|a| li[a][n]).collect();
            sat.clause(&opts);
        }
        // Cost: li1 node 1, met1 node 4, mcon 3.
        let mut cost = Vec::new();
        for v in li.values() {
            cost.extend(v.iter().map(|&l| (l, 1)));
        }
        for v in m1.values() {
            cost.extend(v.iter().map(|&l| (l, 4)));
        }
        for v in via.values() {
            cost.extend(v.iter().map(|&l| (l, 3)));
        }
        RouteModel { sat, nets, pins, li_nodes, m1_nodes, li, m1, via, pad, fixed, li_adj, node_fixed, node_pad, pad_fixed, fixed_fixed, pad_pad, m1_adj, cost }
    }

    /// Solve with lazy connectivity and area cuts under a wire budget that starts small and
    /// grows until an answer exists (so no stray wire is ever drawn), then tighten it while
    /// time remains.
    pub fn solve(&mut self, f: &Frontend, limit: Duration) -> Option<Routing> {
        let start = Instant::now();
        let mut best: Option<(Routing, i32)> = None;
        let total: i32 = self.cost.iter().map(|c| c.1).sum();
        let mut budget = (8 * self.nets.len() as i32).min(total);
        let mut guard = self.budget(budget, total);
        loop {
            let left = limit.saturating_sub(start.elapsed());
            if left.is_zero() {
                break;
            }
            match self.sat.solve(&[guard], left) {
                Outcome::Sat => {}
                Outcome::Unsat if best.is_none() && budget < total => {
                    budget = (budget * 3 / 2 + 1).min(total);
                    guard = self.budget(budget, total);
                    continue;
                }
                _ => break,
            }
            let cuts = self.cuts(f);
            if std::env::var_os("REBANK_DEBUG").is_some() {
                eprintln!("route: {:.2}s budget={} cuts={}", start.elapsed().as_secs_f64(), budget, cuts.len());
            }
            if !cuts.is_empty() {
                for c in cuts {
                    self.sat.clause(&c);
                }
                continue;
            }
            let cost: i32 = self.cost.iter().filter(|c| self.sat.value(c.0)).map(|c| c.1).sum();
            best = Some((self.read(f), cost));
            budget = cost - 1;
            guard = self.budget(budget, total);
        }
        best.map(|b| b.0)
    }

    /// A literal that, when assumed, bounds the wire cost by `budget`.
    fn budget(&mut self, budget: i32, total: i32) -> Lit {
        let g = self.sat.new_var();
        let mut terms = self.cost.clone();
        terms.push((g, total));
        self.sat.pb_le(&terms, budget + total);
        g
    }

    fn net_of(&self, m: &BTreeMap<Node, Vec<Lit>>, node: &Node) -> Option<usize> {
        m.get(node).and_then(|v| v.iter().position(|&l| self.sat.value(l)))
    }

    /// The joined pieces of net n: each a set of elements, found by flooding from every terminal.
    fn pieces(&self, f: &Frontend, n: usize) -> Vec<BTreeSet<Elem>> {
        let mut seen: BTreeSet<Elem> = BTreeSet::new();
        let mut out = Vec::new();
        let mut starts: Vec<Elem> = self.fixed.iter().enumerate().filter(|(_, x)| x.net == n).map(|(i, _)| Elem::Fixed(i)).collect();
        starts.extend((0..f.candidates.len()).filter(|&ci| self.sat.value(self.pad[ci]) && self.pad_is(f, ci, n)).map(Elem::Pad));
        starts.extend(self.li_nodes.iter().filter(|a| self.net_of(&self.li, a) == Some(n)).map(|a| Elem::Li(*a)));
        for s in starts {
            if seen.contains(&s) {
                continue;
            }
            let mut piece = BTreeSet::new();
            let mut stack = vec![s];
            while let Some(e) = stack.pop() {
                if !piece.insert(e) {
                    continue;
                }
                stack.extend(self.joined(f, e, n));
            }
            seen.extend(piece.iter().cloned());
            out.push(piece);
        }
        out
    }

    fn pad_is(&self, f: &Frontend, ci: usize, n: usize) -> bool {
        f.segments[f.candidates[ci].segment].net == self.nets[n]
    }

    /// Elements of net n joined to e in the current answer.
    fn joined(&self, f: &Frontend, e: Elem, n: usize) -> Vec<Elem> {
        let li_is = |a: &Node| self.net_of(&self.li, a) == Some(n);
        let m1_is = |a: &Node| self.net_of(&self.m1, a) == Some(n);
        let via_is = |a: &Node| self.net_of(&self.via, a) == Some(n);
        let pad_on = |ci: usize| self.sat.value(self.pad[ci]);
        let mut v = Vec::new();
        match e {
            Elem::Li(a) => {
                v.extend(self.li_adj.get(&a).into_iter().flatten().filter(|b| li_is(b)).map(|b| Elem::Li(*b)));
                v.extend(self.node_fixed.get(&a).into_iter().flatten().map(|&i| Elem::Fixed(i)));
                v.extend(self.node_pad.get(&a).into_iter().flatten().filter(|&&ci| pad_on(ci)).map(|&ci| Elem::Pad(ci)));
                if via_is(&a) {
                    v.push(Elem::M1(a));
                }
            }
            Elem::M1(a) => {
                v.extend(self.m1_adj.get(&a).into_iter().flatten().filter(|b| m1_is(b)).map(|b| Elem::M1(*b)));
                if via_is(&a) {
                    v.push(Elem::Li(a));
                }
            }
            Elem::Fixed(i) => {
                v.extend(self.node_fixed.iter().filter(|(a, fs)| fs.contains(&i) && li_is(a)).map(|(a, _)| Elem::Li(*a)));
                v.extend((0..f.candidates.len()).filter(|&ci| pad_on(ci) && self.pad_fixed[ci].contains(&i)).map(Elem::Pad));
                v.extend(self.fixed_fixed[i].iter().map(|&j| Elem::Fixed(j)));
            }
            Elem::Pad(ci) => {
                v.extend(self.node_pad.iter().filter(|(a, ps)| ps.contains(&ci) && li_is(a)).map(|(a, _)| Elem::Li(*a)));
                v.extend(self.pad_fixed[ci].iter().map(|&i| Elem::Fixed(i)));
                v.extend(self.pad_pad[ci].iter().filter(|&&d| pad_on(d)).map(|&d| Elem::Pad(d)));
            }
        }
        v
    }

    /// Clauses for each net found split (a cut out of the piece holding its first terminal) and
    /// for each li1 piece under li.6 (it must grow or vanish).
    fn cuts(&self, f: &Frontend) -> Vec<Vec<Lit>> {
        let mut out = Vec::new();
        for n in 0..self.nets.len() {
            let pieces = self.pieces(f, n);
            let is_pin = self.pins.contains(&self.nets[n]);
            let has_terminal = |p: &BTreeSet<Elem>| {
                p.iter().any(|e| match e {
                    Elem::Fixed(_) | Elem::Pad(_) => true,
                    Elem::Li(a) => is_pin && is_access(*a),
                    Elem::M1(_) => false,
                })
            };
            let with_terms: Vec<&BTreeSet<Elem>> = pieces.iter().filter(|p| has_terminal(p)).collect();
            if with_terms.len() > 1 {
                if std::env::var_os("REBANK_DEBUG").is_some() {
                    eprintln!("  split {}: {:?}", self.nets[n], pieces);
                }
                // Every piece must reach out (a cut around each).
                for p in &with_terms {
                    out.push(self.boundary(f, p, n, false));
                }
            }
            for p in &pieces {
                let rects: Vec<Rect> = p.iter().filter_map(|e| self.li_rect(f, *e)).collect();
                if !rects.is_empty() && union_area(&rects) < area_nm2(rules::LI_AREA) {
                    if std::env::var_os("REBANK_DEBUG").is_some() {
                        eprintln!("  small {}: {:?}", self.nets[n], p);
                    }
                    out.push(self.boundary(f, p, n, true));
                }
            }
        }
        out
    }

    fn li_rect(&self, f: &Frontend, e: Elem) -> Option<Rect> {
        match e {
            Elem::Li(a) => Some(li_square(a.0, a.1)),
            Elem::Fixed(i) => Some(self.fixed[i].rect),
            Elem::Pad(ci) => Some(f.candidates[ci].li),
            Elem::M1(_) => None,
        }
    }

    /// A clause: some element that would join the piece is added, or a pad choice changes;
    /// with `may_shrink`, dropping one of the piece's own nodes also answers it.
    fn boundary(&self, f: &Frontend, piece: &BTreeSet<Elem>, n: usize, may_shrink: bool) -> Vec<Lit> {
        let mut cl = Vec::new();
        for e in piece {
            match *e {
                Elem::Li(a) => {
                    cl.extend(self.li_adj.get(&a).into_iter().flatten().filter(|b| !piece.contains(&Elem::Li(**b))).map(|b| self.li[b][n]));
                    if let Some(v) = self.via.get(&a) {
                        if !piece.contains(&Elem::M1(a)) {
                            cl.push(v[n]);
                        }
                    }
                    cl.extend(self.node_pad.get(&a).into_iter().flatten().filter(|ci| !piece.contains(&Elem::Pad(**ci))).map(|&ci| self.pad[ci]));
                    if may_shrink {
                        cl.push(!self.li[&a][n]);
                    }
                }
                Elem::M1(a) => {
                    cl.extend(self.m1_adj.get(&a).into_iter().flatten().filter(|b| !piece.contains(&Elem::M1(**b))).map(|b| self.m1[b][n]));
                    if !piece.contains(&Elem::Li(a)) {
                        cl.push(self.via[&a][n]);
                    }
                    if may_shrink {
                        cl.push(!self.m1[&a][n]);
                    }
                }
                Elem::Fixed(i) => {
                    cl.extend(self.node_fixed.iter().filter(|(a, fs)| fs.contains(&i) && !piece.contains(&Elem::Li(**a))).map(|(a, _)| self.li[a][n]));
                }
                Elem::Pad(ci) => {
                    cl.extend(self.node_pad.iter().filter(|(a, ps)| ps.contains(&ci) && !piece.contains(&Elem::Li(**a))).map(|(a, _)| self.li[a][n]));
                    cl.extend(self.pad_pad[ci].iter().filter(|d| !piece.contains(&Elem::Pad(**d))).map(|&d| self.pad[d]));
                    cl.push(!self.pad[ci]);
                }
            }
        }
        // Another pad choice for this net's segments may change the piece too.
        for (ci, _) in f.candidates.iter().enumerate() {
            if self.pad_is(f, ci, n) && !self.sat.value(self.pad[ci]) {
                cl.push(self.pad[ci]);
            }
        }
        cl.sort();
        cl.dedup();
        cl
    }

    fn read(&self, f: &Frontend) -> Routing {
        let mut r = Routing::default();
        for node in &self.li_nodes {
            if let Some(n) = self.net_of(&self.li, node) {
                r.li.insert(*node, self.nets[n].clone());
            }
        }
        for node in &self.m1_nodes {
            if let Some(n) = self.net_of(&self.m1, node) {
                r.m1.insert(*node, self.nets[n].clone());
            }
            if let Some(n) = self.net_of(&self.via, node) {
                r.vias.insert(*node, self.nets[n].clone());
            }
        }
        for si in 0..f.segments.len() {
            let ci = (0..f.candidates.len()).find(|&ci| f.candidates[ci].segment == si && self.sat.value(self.pad[ci])).expect("segment without pad");
            r.pads.push(ci);
        }
        for (node, net) in &r.li {
            if is_access(*node) && self.pins.contains(net) && !r.access.contains_key(net) {
                r.access.insert(net.clone(), *node);
            }
        }
        r
    }
}

/// `when` implies at least `need` of `lits`.
fn at_least<S: Sat>(sat: &mut S, when: Lit, lits: &[Lit], need: i32) {
    if need <= 0 {
        return;
    }
    let m = lits.len() as i32;
    if m < need {
        sat.clause(&[!when]);
        return;
    }
    // sum(!l) <= m - need whenever `when` holds.
    let mut terms: Vec<(Lit, i32)> = lits.iter().map(|&l| (!l, 1)).collect();
    terms.push((when, need));
    sat.pb_le(&terms, m);
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Elem {
    Li(Node),
    M1(Node),
    Fixed(usize),
    Pad(usize),
}

/// A node on a vertical li1 router track (x = 0.23 + 0.46k) at a met1 track row
/// (y = 0.17 + 0.34m), clear of the rails.
pub fn is_access((c, r): Node) -> bool {
    let x = c as i64 * t::COL;
    let y = r as i64 * t::ROW;
    (x - t::TRACK_X0) % t::TRACK_X_PITCH == 0 && (y - t::TRACK_Y0) % t::TRACK_Y_PITCH == 0 && r >= 3 && r + 3 <= TOP_ROW
}
