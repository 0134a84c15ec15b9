//! Routing: li1/met1 track assignment of every net on the cell's grid.
//!
//! The grid has a column every 0.115 um and a row every 0.17 um.  An li1 node is a 0.17 um
//! square (li.1; exactly one mcon, ct.4); a met1 node, on every other column, is an mcon's met1
//! landing, 0.29 x 0.23 um (m1.4, m1.5).  Which elements join cleanly, which sit too close
//! (li.3, m1.2, necks under li.1/m1.1) and which vias clash (ct.2) follows from their shapes
//! and the rule table.
//!
//! Each net gets candidate Steiner trees from a maze router run with negotiated congestion
//! (each tree is connected and notch-free by construction); a SAT model then picks one tree per
//! net so that no two nets clash, minimising the wire cost.  That choice is the track
//! assignment; the trees are its columns.

use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};
use std::time::Duration;

use crate::geom::{components, gap_filled, near, union_area, Near, Rect};
use crate::layout::{li_rails, li_square, m1_node, Frontend, Routing, TOP_ROW};
use crate::netlist::Netlist;
use crate::rules::{self, template as t};
use crate::solver::{Lit, Outcome, Sat};

type Node = (usize, usize);

/// Negotiation rounds per placement: a count, not a time, so the same input always gives the
/// same cell whatever the machine's load.
const ROUNDS: usize = 80;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Layer {
    Li,
    M1,
}

struct Elem {
    layer: Layer,
    pos: Node,
    rect: Rect,
    /// Elements joined cleanly (same layer), or the via partner on the other layer.
    joined: Vec<usize>,
    /// Same-layer elements too close to carry another net, or to sit in one net unfilled.
    close: Vec<usize>,
    /// The element at the same node on the other layer (an mcon joins them).
    partner: Option<usize>,
    /// li1 nodes whose mcon would break ct.2 with this one's.
    via_close: Vec<usize>,
    cost: u32,
}

/// A terminal of a net: a fixed li1 shape (rail, diffusion-contact strip) or a gate segment
/// (reached through one of its pad candidates).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Terminal {
    Fixed(usize),
    Segment(usize),
}

/// One net's routed tree.
#[derive(Debug, Clone, PartialEq, Eq)]
struct Tree {
    net: usize,
    elems: BTreeSet<usize>,
    vias: BTreeSet<usize>,
    pads: BTreeMap<usize, usize>, // segment -> candidate
    cost: u32,
    /// Elements another net may not use next to this tree (its own, joined and too-close ones).
    halo: BTreeSet<usize>,
}

pub struct Router<'a> {
    f: &'a Frontend,
    nets: Vec<String>,
    pins: Vec<String>,
    elems: Vec<Elem>,
    fixed: Vec<(Rect, usize)>,
    /// allowed[net][elem]
    allowed: Vec<Vec<bool>>,
    /// elements joined to each fixed shape / pad candidate; elements too close to each pad.
    fixed_join: Vec<Vec<usize>>,
    /// Fixed shapes each element sits too close to without joining.
    fixed_close: Vec<Vec<usize>>,
    pad_join: Vec<Vec<usize>>,
    pad_halo: Vec<BTreeSet<usize>>,
    pad_ok: Vec<bool>,
    pad_clash: Vec<BTreeSet<usize>>,
    /// Poly joining two pads of one net that would otherwise sit too close.
    pad_bridge: BTreeMap<(usize, usize), Vec<Rect>>,
    pad_fixed: Vec<Vec<usize>>,
    terminals: Vec<Vec<Terminal>>,
}

fn dbg() -> bool {
    std::env::var_os("REBANK_DEBUG").is_some()
}

impl<'a> Router<'a> {
    pub fn new(nl: &Netlist, f: &'a Frontend) -> Router<'a> {
        let mut names: BTreeSet<String> = ["VGND", "VPWR"].iter().map(|s| s.to_string()).collect();
        names.extend(f.contacts.iter().map(|c| c.net.clone()));
        names.extend(f.segments.iter().map(|s| s.net.clone()));
        names.extend(nl.signal_pins());
        let nets: Vec<String> = names.into_iter().collect();
        let ni = |n: &str| nets.iter().position(|x| x == n).unwrap();
        let (lsp, lw, msp, mw) = (rules::LI_SPACE.nm, rules::LI_WIDTH.nm, rules::M1_SPACE.nm, rules::M1_WIDTH.nm);
        let max_col = (f.width / t::COL) as usize;
        let mut elems: Vec<Elem> = Vec::new();
        for c in 1..max_col {
            for r in 1..TOP_ROW {
                let q = li_square(c, r);
                if q.x0 >= lsp / 2 && q.x1 <= f.width - lsp / 2 {
                    elems.push(Elem { layer: Layer::Li, pos: (c, r), rect: q, joined: vec![], close: vec![], partner: None, via_close: vec![], cost: 2 });
                }
                let m = m1_node(c, r);
                if c % 2 == 0
                    && m.x0 >= msp / 2
                    && m.x1 <= f.width - msp / 2
                    && m.y0 >= t::RAIL_M1_HALF + msp
                    && m.y1 <= t::HEIGHT - t::RAIL_M1_HALF - msp
                {
                    elems.push(Elem { layer: Layer::M1, pos: (c, r), rect: m, joined: vec![], close: vec![], partner: None, via_close: vec![], cost: 4 });
                }
            }
        }
        let n_el = elems.len();
        for i in 0..n_el {
            for j in i + 1..n_el {
                let (a_layer, a_pos, a_rect) = (elems[i].layer, elems[i].pos, elems[i].rect);
                let (b_layer, b_pos, b_rect) = (elems[j].layer, elems[j].pos, elems[j].rect);
                if a_pos.0.abs_diff(b_pos.0) > 6 || a_pos.1.abs_diff(b_pos.1) > 3 {
                    continue;
                }
                if a_layer != b_layer {
                    if a_pos == b_pos {
                        elems[i].partner = Some(j);
                        elems[j].partner = Some(i);
                    }
                    continue;
                }
                let (sp, w) = if a_layer == Layer::Li { (lsp, lw) } else { (msp, mw) };
                match near(&a_rect, &b_rect, sp, w) {
                    Near::Joined => {
                        elems[i].joined.push(j);
                        elems[j].joined.push(i);
                    }
                    Near::Close => {
                        elems[i].close.push(j);
                        elems[j].close.push(i);
                    }
                    Near::Apart => {}
                }
                if a_layer == Layer::Li && li_square(a_pos.0, a_pos.1).dist2(&li_square(b_pos.0, b_pos.1)) < rules::MCON_SPACE.nm.pow(2) {
                    elems[i].via_close.push(j);
                    elems[j].via_close.push(i);
                }
            }
        }
        let mut fixed: Vec<(Rect, usize)> = li_rails(f.width).iter().map(|(r, n)| (*r, ni(n))).collect();
        fixed.extend(f.contacts.iter().map(|c| (c.li, ni(&c.net))));
        let nn = nets.len();
        let mut allowed = vec![vec![true; n_el]; nn];
        let mut fixed_join = vec![Vec::new(); fixed.len()];
        let mut fixed_close = vec![Vec::new(); n_el];
        for (e, el) in elems.iter().enumerate() {
            if el.layer != Layer::Li {
                continue;
            }
            for (fi, (r, net)) in fixed.iter().enumerate() {
                match near(&el.rect, r, lsp, lw) {
                    Near::Joined => {
                        fixed_join[fi].push(e);
                        for n in (0..nn).filter(|n| n != net) {
                            allowed[n][e] = false;
                        }
                    }
                    Near::Close => {
                        // Another net would clash; this net may sit there if the gap is filled.
                        fixed_close[e].push(fi);
                        for n in (0..nn).filter(|n| n != net) {
                            allowed[n][e] = false;
                        }
                    }
                    Near::Apart => {}
                }
            }
        }
        // An element too close to its own net's fixed shape is usable only where one element
        // joined to both can fill the gap.
        for e in 0..n_el {
            for &fi in &fixed_close[e] {
                let fillable = elems[e].joined.iter().any(|c| fixed_join[fi].contains(c));
                if !fillable {
                    allowed[fixed[fi].1][e] = false;
                }
            }
        }
        let nc = f.candidates.len();
        let pad_net: Vec<usize> = f.candidates.iter().map(|c| ni(&f.segments[c.segment].net)).collect();
        let mut pad_join = vec![Vec::new(); nc];
        let mut pad_halo = vec![BTreeSet::new(); nc];
        let mut pad_ok = vec![true; nc];
        let mut pad_fixed = vec![Vec::new(); nc];
        for (ci, c) in f.candidates.iter().enumerate() {
            for (e, el) in elems.iter().enumerate() {
                if el.layer != Layer::Li {
                    continue;
                }
                match near(&c.li, &el.rect, lsp, lw) {
                    Near::Joined => {
                        pad_join[ci].push(e);
                        pad_halo[ci].insert(e);
                    }
                    Near::Close => {
                        pad_halo[ci].insert(e);
                    }
                    Near::Apart => {}
                }
            }
            for (fi, (r, net)) in fixed.iter().enumerate() {
                match near(&c.li, r, lsp, lw) {
                    Near::Joined if *net == pad_net[ci] => pad_fixed[ci].push(fi),
                    Near::Apart => {}
                    _ => pad_ok[ci] = false,
                }
            }
        }
        let mut pad_clash = vec![BTreeSet::new(); nc];
        let mut pad_bridge: BTreeMap<(usize, usize), Vec<Rect>> = BTreeMap::new();
        for ci in 0..nc {
            for di in ci + 1..nc {
                let (c, d) = (&f.candidates[ci], &f.candidates[di]);
                if c.segment == d.segment {
                    continue;
                }
                let li_bad = match near(&c.li, &d.li, lsp, lw) {
                    Near::Apart => false,
                    Near::Joined => pad_net[ci] != pad_net[di],
                    Near::Close => true,
                };
                // Poly of one net may merge where the union stays clean, or where the gap between
                // the two is bridged by poly of full width; otherwise poly.2 applies.
                let same = pad_net[ci] == pad_net[di];
                let mut poly_bad = false;
                let mut bridges = Vec::new();
                for pa in &c.poly {
                    for pb in &d.poly {
                        match near(pa, pb, rules::POLY_SPACE.nm, rules::POLY_WIDTH.nm) {
                            Near::Apart => {}
                            Near::Joined if same => {}
                            Near::Close if same => {
                                let g = pa.gap(pb);
                                let bridge_ok = g.width() > 0
                                    && g.height() >= rules::POLY_WIDTH.nm
                                    && f.diffs.iter().all(|(_, r)| !g.overlaps(r) && g.dist2(r) >= rules::POLY_TO_DIFF.nm.pow(2))
                                    && f.segments.iter().enumerate().all(|(si, sg)| {
                                        si == c.segment || si == d.segment || (!g.overlaps(&sg.poly) && g.dist2(&sg.poly) >= rules::POLY_SPACE.nm.pow(2))
                                    });
                                if bridge_ok {
                                    bridges.push(g);
                                } else {
                                    poly_bad = true;
                                }
                            }
                            _ => poly_bad = true,
                        }
                    }
                }
                if !poly_bad && !bridges.is_empty() {
                    pad_bridge.insert((ci.min(di), ci.max(di)), bridges);
                }
                let licon_bad = c.licon.dist2(&d.licon) < rules::LICON_SPACE.nm.pow(2);
                if li_bad || poly_bad || licon_bad {
                    pad_clash[ci].insert(di);
                    pad_clash[di].insert(ci);
                }
            }
        }
        let mut terminals = vec![Vec::new(); nn];
        for (fi, (_, n)) in fixed.iter().enumerate() {
            terminals[*n].push(Terminal::Fixed(fi));
        }
        for (si, s) in f.segments.iter().enumerate() {
            terminals[ni(&s.net)].push(Terminal::Segment(si));
        }
        Router { f, nets, pins: nl.signal_pins(), elems, fixed, allowed, fixed_join, fixed_close, pad_join, pad_halo, pad_ok, pad_clash, pad_bridge, pad_fixed, terminals }
    }

    /// A net whose terminals are all gate segments starts from `start_pad` of its first segment.
    fn route_net(&self, n: usize, extra: &[u32], start_pad: Option<usize>) -> Result<Tree, Vec<usize>> {
        let f = self.f;
        let need_access = self.pins.contains(&self.nets[n]);
        let mut tree = Tree { net: n, elems: BTreeSet::new(), vias: BTreeSet::new(), pads: BTreeMap::new(), cost: 0, halo: BTreeSet::new() };
        let mut done: BTreeSet<Terminal> = BTreeSet::new();
        let terms = &self.terminals[n];
        if terms.is_empty() {
            return Err(vec![]);
        }
        // Start from the first fixed terminal if any, else the first segment at its given pad.
        done.insert(terms[0]);
        if let Terminal::Segment(si) = terms[0] {
            let ci = start_pad.filter(|&c| f.candidates[c].segment == si && self.pad_ok[c]).ok_or_else(Vec::new)?;
            tree.pads.insert(si, ci);
        }
        loop {
            // Zero-wire joins: fixed shapes touching each other, pads touching joined shapes.
            let mut grew = true;
            while grew {
                grew = false;
                for &tm in terms {
                    if done.contains(&tm) {
                        continue;
                    }
                    if let Terminal::Fixed(fi) = tm {
                        let touching = done.iter().any(|d| match d {
                            Terminal::Fixed(fj) => near(&self.fixed[fi].0, &self.fixed[*fj].0, rules::LI_SPACE.nm, rules::LI_WIDTH.nm) == Near::Joined,
                            Terminal::Segment(sj) => tree.pads.get(sj).is_some_and(|&c| self.pad_fixed[c].contains(&fi)),
                        });
                        if touching {
                            done.insert(tm);
                            grew = true;
                        }
                    }
                }
            }
            if terms.iter().all(|t| done.contains(t)) && (!need_access || tree.elems.iter().any(|&e| self.is_access_elem(e))) {
                break;
            }
            // Sources: tree elements, and elements joined to connected terminals.
            let mut dist: Vec<u32> = vec![u32::MAX; self.elems.len()];
            let mut prev: Vec<usize> = vec![usize::MAX; self.elems.len()];
            let mut heap = BinaryHeap::new();
            let step = |e: usize| self.elems[e].cost + extra[e];
            for &e in &tree.elems {
                dist[e] = 0;
                heap.push(Reverse((0u32, e)));
            }
            for d in &done {
                let starts: Vec<usize> = match d {
                    Terminal::Fixed(fi) => self.fixed_join[*fi].clone(),
                    Terminal::Segment(si) => tree.pads.get(si).map(|&c| self.pad_join[c].clone()).unwrap_or_default(),
                };
                for e in starts {
                    if self.allowed[n][e] && dist[e] == u32::MAX {
                        dist[e] = step(e);
                        heap.push(Reverse((dist[e], e)));
                    }
                }
            }
            // Targets.
            let mut target_of: BTreeMap<usize, Vec<(Terminal, Option<usize>)>> = BTreeMap::new();
            for &tm in terms {
                if done.contains(&tm) {
                    continue;
                }
                match tm {
                    Terminal::Fixed(fi) => {
                        for &e in &self.fixed_join[fi] {
                            target_of.entry(e).or_default().push((tm, None));
                        }
                    }
                    Terminal::Segment(si) => {
                        for (ci, c) in f.candidates.iter().enumerate() {
                            if c.segment == si && self.pad_ok[ci] && !self.pad_conflicts_tree(ci, &tree) {
                                for &e in &self.pad_join[ci] {
                                    target_of.entry(e).or_default().push((tm, Some(ci)));
                                }
                            }
                        }
                    }
                }
            }
            let all_terms = terms.iter().all(|t| done.contains(t));
            // Elements too close to the tree's pads without joining them.
            let halo: BTreeSet<usize> = tree.pads.values().flat_map(|&c| self.pad_halo[c].iter().filter(move |x| !self.pad_join[c].contains(x))).cloned().collect();
            let mut hit = None;
            let mut reached: Option<(Terminal, Option<usize>)> = None;
            while let Some(Reverse((d, e))) = heap.pop() {
                if d > dist[e] {
                    continue;
                }
                // A pad is a usable target only if no element of the path or tree sits too
                // close to its li1 without the gap being filled.
                let clean_for = |ci: usize| {
                    let mut path: Vec<usize> = vec![e];
                    let mut p = prev[e];
                    while p < self.elems.len() {
                        path.push(p);
                        p = prev[p];
                    }
                    let li = f.candidates[ci].li;
                    let mut rects: Vec<Rect> = path.iter().chain(tree.elems.iter()).filter(|&&q| self.elems[q].layer == Layer::Li).map(|&q| self.elems[q].rect).collect();
                    rects.push(li);
                    path.iter().chain(tree.elems.iter()).all(|&q| {
                        !self.pad_halo[ci].contains(&q) || self.pad_join[ci].contains(&q) || gap_filled(&self.elems[q].rect, &li, &rects)
                    })
                };
                if let Some(opts) = target_of.get(&e) {
                    reached = opts.iter().copied().find(|&(_, ci)| ci.map_or(true, clean_for));
                }
                if reached.is_some() || (all_terms && need_access && self.is_access_elem(e)) {
                    hit = Some(e);
                    break;
                }
                let el = &self.elems[e];
                let mut next: Vec<usize> = el.joined.clone();
                next.extend(el.partner);
                // The path so far, to keep a new step from sitting too close to it unjoined.
                let mut path: Vec<usize> = vec![e];
                let mut p = prev[e];
                while p < self.elems.len() && path.len() < 64 {
                    path.push(p);
                    p = prev[p];
                }
                for nx in next {
                    if !self.allowed[n][nx] || halo.contains(&nx) {
                        continue;
                    }
                    let close = &self.elems[nx].close;
                    let near_ones: Vec<usize> = path.iter().chain(tree.elems.iter()).filter(|q| close.contains(q)).cloned().collect();
                    if !near_ones.is_empty() {
                        let layer = self.elems[nx].layer;
                        let rects: Vec<Rect> = path
                            .iter()
                            .chain(tree.elems.iter())
                            .chain(std::iter::once(&nx))
                            .filter(|&&q| self.elems[q].layer == layer)
                            .map(|&q| self.elems[q].rect)
                            .collect();
                        if near_ones.iter().any(|&q| !gap_filled(&self.elems[nx].rect, &self.elems[q].rect, &rects)) {
                            continue;
                        }
                    }
                    let nd = d + step(nx) + if self.elems[nx].layer != el.layer { 6 } else { 0 };
                    if nd < dist[nx] {
                        dist[nx] = nd;
                        prev[nx] = e;
                        heap.push(Reverse((nd, nx)));
                    }
                }
            }
            let Some(e) = hit else {
                if dbg() {
                    let left: Vec<String> = terms
                        .iter()
                        .filter(|t| !done.contains(t))
                        .map(|t| match t {
                            Terminal::Fixed(fi) => format!("fixed{fi}:joins{}", self.fixed_join[*fi].iter().filter(|&&e| self.allowed[n][e]).count()),
                            Terminal::Segment(si) => {
                                let c: Vec<usize> = (0..f.candidates.len()).filter(|&c| f.candidates[c].segment == *si).collect();
                                format!(
                                    "seg{si}:cands{} ok{} free{}",
                                    c.len(),
                                    c.iter().filter(|&&x| self.pad_ok[x]).count(),
                                    c.iter().filter(|&&x| self.pad_ok[x] && !self.pad_conflicts_tree(x, &tree)).count()
                                )
                            }
                        })
                        .collect();
                    eprintln!("  net {}: no path (left {:?}, targets {})", self.nets[n], left, target_of.len());
                }
                return Err(tree.elems.iter().cloned().collect());
            };
            // Walk back, adding elements and vias.
            let mut cur = e;
            loop {
                tree.elems.insert(cur);
                let p = prev[cur];
                if p == usize::MAX {
                    break;
                }
                if self.elems[p].layer != self.elems[cur].layer {
                    let li = if self.elems[cur].layer == Layer::Li { cur } else { p };
                    tree.vias.insert(li);
                }
                cur = p;
            }
            if let Some((tm, ci)) = reached {
                done.insert(tm);
                if let Some(ci) = ci {
                    tree.pads.insert(f.candidates[ci].segment, ci);
                }
            }
        }
        // A lone segment net that needed no wire still needs a pad.
        for &tm in terms {
            if let Terminal::Segment(si) = tm {
                if !tree.pads.contains_key(&si) {
                    return Err(vec![]);
                }
            }
        }
        let pads: Vec<usize> = tree.pads.values().cloned().collect();
        if pads.iter().any(|&c| pads.iter().any(|&d| self.pad_clash[c].contains(&d))) {
            return Err(tree.elems.iter().cloned().collect());
        }
        if self.fill_notches(&mut tree).is_none() {
            if dbg() {
                eprintln!("  net {}: notch or via clash in {:?}", self.nets[n], tree);
            }
            return Err(tree.elems.iter().cloned().collect());
        }
        tree.cost = tree.elems.iter().map(|&e| self.elems[e].cost).sum::<u32>() + 6 * tree.vias.len() as u32;
        let mut halo = tree.elems.clone();
        for &e in &tree.elems {
            halo.extend(self.elems[e].joined.iter());
            halo.extend(self.elems[e].close.iter());
        }
        for &c in tree.pads.values() {
            halo.extend(self.pad_halo[c].iter());
        }
        tree.halo = halo;
        Ok(tree)
    }

    /// For a net of gate segments only: the usable pads of its first segment, nearest the
    /// middle of the cell first (a deterministic order the rounds walk through).
    fn start_pads(&self, n: usize) -> Vec<usize> {
        let Some(Terminal::Segment(si)) = self.terminals[n].first().copied() else { return Vec::new() };
        let mid = t::HEIGHT / 2;
        let mut v: Vec<usize> = (0..self.f.candidates.len()).filter(|&c| self.f.candidates[c].segment == si && self.pad_ok[c]).collect();
        v.sort_by_key(|&c| ((self.f.candidates[c].licon.centre().1 - mid).abs(), c));
        v
    }

    fn is_access_elem(&self, e: usize) -> bool {
        self.elems[e].layer == Layer::Li && is_access(self.elems[e].pos)
    }

    fn pad_conflicts_tree(&self, ci: usize, tree: &Tree) -> bool {
        tree.pads.values().any(|&c| self.pad_clash[ci].contains(&c))
    }

    /// Same-net shapes too close to each other (nodes, its fixed shapes, its pads) must have
    /// the gap between them filled; where it is not, one node joined to both is added.  A gap
    /// that cannot be filled, or two vias too close, rejects the tree.
    fn fill_notches(&self, tree: &mut Tree) -> Option<()> {
        let n = tree.net;
        let own_fixed: Vec<usize> = (0..self.fixed.len()).filter(|&i| self.fixed[i].1 == n).collect();
        for _ in 0..6 {
            let li_rects: Vec<Rect> = tree
                .elems
                .iter()
                .filter(|&&c| self.elems[c].layer == Layer::Li)
                .map(|&c| self.elems[c].rect)
                .chain(own_fixed.iter().map(|&i| self.fixed[i].0))
                .chain(tree.pads.values().map(|&c| self.f.candidates[c].li))
                .collect();
            let m1_rects: Vec<Rect> = tree.elems.iter().filter(|&&c| self.elems[c].layer == Layer::M1).map(|&c| self.elems[c].rect).collect();
            // Pairs: (element, element), (element, own fixed shape), (element, own pad).
            let mut open: Option<(Rect, Rect, Vec<usize>)> = None;
            'scan: for &a in &tree.elems {
                let el = &self.elems[a];
                let rects = if el.layer == Layer::Li { &li_rects } else { &m1_rects };
                for &b in &el.close {
                    if tree.elems.contains(&b) && !gap_filled(&el.rect, &self.elems[b].rect, rects) {
                        let fill = el.joined.iter().filter(|c| self.elems[b].joined.contains(c)).cloned().collect();
                        open = Some((el.rect, self.elems[b].rect, fill));
                        break 'scan;
                    }
                }
                for &fi in &self.fixed_close[a] {
                    if !gap_filled(&el.rect, &self.fixed[fi].0, rects) {
                        let fill = el.joined.iter().filter(|c| self.fixed_join[fi].contains(c)).cloned().collect();
                        open = Some((el.rect, self.fixed[fi].0, fill));
                        break 'scan;
                    }
                }
                for &ci in tree.pads.values() {
                    if self.pad_halo[ci].contains(&a) && !self.pad_join[ci].contains(&a) && !gap_filled(&el.rect, &self.f.candidates[ci].li, rects) {
                        let fill = el.joined.iter().filter(|c| self.pad_join[ci].contains(c)).cloned().collect();
                        open = Some((el.rect, self.f.candidates[ci].li, fill));
                        break 'scan;
                    }
                }
            }
            let Some((ra, rb, fill)) = open else { break };
            let Some(&c) = fill.iter().find(|&&c| self.allowed[n][c] && !tree.elems.contains(&c)) else {
                if dbg() {
                    eprintln!("  net {}: unfillable gap {:?} {:?}", self.nets[n], ra, rb);
                }
                return None;
            };
            tree.elems.insert(c);
        }
        for &v in &tree.vias {
            if self.elems[v].via_close.iter().any(|w| tree.vias.contains(w)) {
                return None;
            }
        }
        // li.6: an li1 piece below the minimum area grows by a joined node.
        for _ in 0..4 {
            let li: Vec<usize> = tree.elems.iter().cloned().filter(|&e| self.elems[e].layer == Layer::Li).collect();
            let mut rects: Vec<Rect> = li.iter().map(|&e| self.elems[e].rect).collect();
            rects.extend(own_fixed.iter().map(|&i| self.fixed[i].0));
            rects.extend(tree.pads.values().map(|&c| self.f.candidates[c].li));
            let small = components(&rects).into_iter().find(|c| union_area(&c.iter().map(|&i| rects[i]).collect::<Vec<_>>()) < rules::LI_AREA.nm);
            let Some(piece) = small else { break };
            let grow = piece
                .iter()
                .filter(|&&i| i < li.len())
                .flat_map(|&i| self.elems[li[i]].joined.iter().cloned())
                .find(|&c| self.elems[c].layer == Layer::Li && self.allowed[n][c] && !tree.elems.contains(&c))?;
            tree.elems.insert(grow);
        }
        Some(())
    }

    /// Track assignment: exactly one tree per net, no two clashing, least wire.  `limit` bounds
    /// each solver call only as a guard; these models answer in milliseconds.
    fn pick<S: Sat>(&self, mut sat: S, routed: &[usize], pool: &[Vec<Tree>], limit: Duration) -> Option<Vec<usize>> {
        let mut x: Vec<Vec<Lit>> = Vec::new();
        for &n in routed {
            if pool[n].is_empty() {
                return None;
            }
            let v: Vec<Lit> = pool[n].iter().map(|_| sat.new_var()).collect();
            sat.exactly_one(&v);
            x.push(v);
        }
        for (i, &a) in routed.iter().enumerate() {
            for (j, &b) in routed.iter().enumerate().skip(i + 1) {
                for (ka, ta) in pool[a].iter().enumerate() {
                    for (kb, tb) in pool[b].iter().enumerate() {
                        if self.clash(ta, tb) {
                            sat.clause(&[!x[i][ka], !x[j][kb]]);
                        }
                    }
                }
            }
        }
        let terms: Vec<(Lit, i32)> = routed
            .iter()
            .enumerate()
            .flat_map(|(i, &n)| pool[n].iter().enumerate().map(move |(k, t)| (i, k, t.cost)))
            .map(|(i, k, c)| (x[i][k], c as i32))
            .collect();
        let mut best: Option<Vec<usize>> = None;
        loop {
            if sat.solve(&[], limit) != Outcome::Sat {
                break;
            }
            let pick: Vec<usize> = x.iter().map(|v| v.iter().position(|&l| sat.value(l)).expect("exactly one tree per net")).collect();
            let cost: i32 = routed.iter().zip(&pick).map(|(&n, &k)| pool[n][k].cost as i32).sum();
            best = Some(pick);
            sat.pb_le(&terms, cost - 1);
        }
        best
    }

    /// Do two trees of different nets clash?
    fn clash(&self, a: &Tree, b: &Tree) -> bool {
        let ha = &a.halo;
        if b.elems.iter().any(|e| ha.contains(e)) {
            return true;
        }
        if b.pads.values().any(|&c| self.pad_halo[c].iter().any(|e| a.elems.contains(e))) {
            return true;
        }
        if a.pads.values().any(|&c| b.pads.values().any(|&d| self.pad_clash[c].contains(&d))) {
            return true;
        }
        let bridges = |t: &Tree| -> Vec<Rect> {
            let p: Vec<usize> = t.pads.values().cloned().collect();
            p.iter().flat_map(|&c| p.iter().flat_map(move |&d| self.pad_bridge.get(&(c, d)).into_iter().flatten().copied())).collect()
        };
        let close_poly = |r: &Rect, t: &Tree| t.pads.values().any(|&c| self.f.candidates[c].poly.iter().any(|q| q.overlaps(r) || q.dist2(r) < rules::POLY_SPACE.nm.pow(2)));
        if bridges(a).iter().any(|r| close_poly(r, b)) || bridges(b).iter().any(|r| close_poly(r, a)) {
            return true;
        }
        a.vias.iter().any(|&v| self.elems[v].via_close.iter().any(|w| b.vias.contains(w)) || b.vias.contains(&v))
    }

    /// Negotiated-congestion rounds produce candidate trees; SAT picks one per net.
    pub fn solve<S: Sat>(&self, new_sat: impl Fn() -> S, limit: Duration) -> Option<Routing> {
        let nn = self.nets.len();
        let mut pool: Vec<Vec<Tree>> = vec![Vec::new(); nn];
        let mut history = vec![0u32; self.elems.len()];
        let mut current: Vec<Option<Tree>> = vec![None; nn];
        let routed: Vec<usize> = (0..nn).filter(|&n| !self.terminals[n].is_empty()).collect();
        for round in 0..ROUNDS {
            // Present congestion: elements near other nets' current trees cost more.
            // Nets take turns going first, so no net always has the grid to itself.
            let k = routed.len();
            let order: Vec<usize> = (0..k).map(|i| routed[(i + round) % k]).collect();
            for &n in &order {
                let mut extra = history.clone();
                for (m, tr) in current.iter().enumerate() {
                    if m == n {
                        continue;
                    }
                    if let Some(tr) = tr {
                        for &e in &tr.elems {
                            for &h in std::iter::once(&e).chain(&self.elems[e].joined).chain(&self.elems[e].close) {
                                extra[h] += 6 * (round as u32 + 1);
                            }
                        }
                    }
                }
                let start_pad = self.start_pads(n).get(round % self.start_pads(n).len().max(1)).copied();
                match self.route_net(n, &extra, start_pad) {
                    Ok(tr) => {
                        if !pool[n].contains(&tr) {
                            pool[n].push(tr.clone());
                        }
                        current[n] = Some(tr);
                    }
                    Err(bad) => {
                        for e in bad {
                            history[e] += 5;
                        }
                    }
                }
            }
            // Conflicts raise the history cost of the contested elements.
            let mut conflicts = 0;
            for (i, &a) in routed.iter().enumerate() {
                for &b in &routed[i + 1..] {
                    if let (Some(ta), Some(tb)) = (&current[a], &current[b]) {
                        if self.clash(ta, tb) {
                            conflicts += 1;
                            if dbg() {
                                eprintln!("    clash {} {}", self.nets[a], self.nets[b]);
                            }
                            for &e in ta.elems.iter().chain(&tb.elems) {
                                history[e] += 8;
                            }
                        }
                    }
                }
            }
            if dbg() {
                eprintln!(
                    "route round {round}: {conflicts} clashes, pool {:?}, vias {:?}",
                    pool.iter().map(|p| p.len()).collect::<Vec<_>>(),
                    current.iter().map(|t| t.as_ref().map(|t| t.vias.len())).collect::<Vec<_>>()
                );
            }
            if routed.iter().any(|&n| pool[n].is_empty()) && round >= 12 {
                return None; // a net has found no clean tree at all
            }
            if conflicts > 0 && round % 8 == 7 && self.pick(new_sat(), &routed, &pool, Duration::from_secs(2)).is_some() {
                break; // the trees found so far already combine without a clash
            }
            if conflicts == 0 && routed.iter().all(|&n| current[n].is_some()) {
                break;
            }
        }
        let pick = self.pick(new_sat(), &routed, &pool, limit)?;
        let mut r = Routing::default();
        for (&n, &k) in routed.iter().zip(&pick) {
            let tr = &pool[n][k];
            let name = &self.nets[n];
            for &e in &tr.elems {
                let el = &self.elems[e];
                match el.layer {
                    Layer::Li => r.li.insert(el.pos, name.clone()),
                    Layer::M1 => r.m1.insert(el.pos, name.clone()),
                };
            }
            for &v in &tr.vias {
                r.vias.insert(self.elems[v].pos, name.clone());
            }
            for (&si, &ci) in &tr.pads {
                r.pads.insert(si, ci);
                for &cj in tr.pads.values() {
                    for b in self.pad_bridge.get(&(ci, cj)).into_iter().flatten() {
                        r.poly_bridges.push((*b, name.clone()));
                    }
                }
            }
            if self.pins.contains(name) {
                let acc = tr.elems.iter().find(|&&e| self.is_access_elem(e)).map(|&e| self.elems[e].pos)?;
                r.access.insert(name.clone(), acc);
            }
        }
        Some(r)
    }
}

/// A node on a vertical li1 router track (x = 0.23 + 0.46k) at a met1 track row
/// (y = 0.17 + 0.34m), clear of the rails.
pub fn is_access((c, r): Node) -> bool {
    let x = c as i64 * t::COL;
    let y = r as i64 * t::ROW;
    (x - t::TRACK_X0) % t::TRACK_X_PITCH == 0 && (y - t::TRACK_Y0) % t::TRACK_Y_PITCH == 0 && r >= 3 && r + 3 <= TOP_ROW
}
