//! Routing: li1/met1 track assignment of every net at once, as one SAT model.
//!
//! The grid has a column every 0.115 um and a row every 0.17 um.  An li1 node is a 0.17 um
//! square (li.1; it holds exactly one mcon, ct.4); a met1 node, on every other column, is an
//! mcon's met1 landing, 0.29 x 0.23 um (m1.4, m1.5).  Which shapes join cleanly, which sit too
//! close (li.3, m1.2, necks under li.1/m1.1) and which vias clash (ct.2) follows from their
//! rectangles and the rule table.
//!
//! Variables: the net of every node (at most one), an mcon at every via site, one poly contact
//! per gate segment (from the front end's legal candidates) and one access node per pin.
//! Shapes of different nets never touch nor come closer than the spacing rule; two shapes of
//! one net that come too close must have the gap between them filled.  Connectivity is added
//! lazily: after each answer every net is checked in Rust, and a net in pieces gets a cut
//! clause (some element on the boundary of a piece must join the net), until every net is
//! whole.  A cost bound then shortens the wiring.  The budget is z3's counted work (rlimit),
//! so the same input always gives the same cell.

use std::collections::{BTreeMap, BTreeSet};

use crate::geom::{gap_filled, near, union_area, Near, Rect};
use crate::layout::{access_clash, access_escapes, access_landing, li_rails, li_square, m1_clear, m1_node, mcon_clear, npc_fill, pad_npc_drawn, Frontend, Routing, TOP_ROW};
use crate::netlist::Netlist;
use crate::rules::{self, template as t};
use crate::solver::{Lit, Outcome, Sat};

type Pos = (usize, usize);

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Layer {
    Li,
    M1,
}

struct Node {
    layer: Layer,
    pos: Pos,
    rect: Rect,
}

/// Something a net's shapes are made of, for the connectivity check.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
enum Item {
    Node(usize),
    Fixed(usize),
    Pad(usize),
    Segment(usize),
}

/// Work budget (z3 rlimit) of the calls that look for a routing, of each call that looks for a
/// shorter one, and the number of calls one routing may take.
const RLIMIT_FIND: u64 = 60_000_000;
const RLIMIT_IMPROVE: u64 = 3_000_000;
const MAX_CALLS: usize = 200;
/// Extra columns a net may use beyond its terminals.
const WINDOW: i64 = 6;

pub struct Router<'a> {
    f: &'a Frontend,
    nets: Vec<String>,
    pins: Vec<usize>,
    nodes: Vec<Node>,
    at: BTreeMap<(u8, Pos), usize>,
    fixed: Vec<(Rect, usize)>,
    /// Nets each node may carry.
    domain: Vec<Vec<usize>>,
    /// Same-layer node pairs (i < j) that touch or sit too close.
    pairs: Vec<(usize, usize, Near)>,
    /// Node joined to node (same layer).
    joined: Vec<Vec<usize>>,
    /// Fixed shapes each node joins / sits close to.
    node_fixed: Vec<Vec<(usize, Near)>>,
    /// Usable pad candidates and, per candidate, the nodes it joins / sits close to.
    pads: Vec<usize>,
    pad_nodes: Vec<Vec<(usize, Near)>>,
    /// Pads each node joins.
    node_pads: Vec<Vec<usize>>,
    pad_fixed: Vec<Vec<usize>>,
    pad_net: Vec<usize>,
    /// li1 node index -> met1 node at the same position (a via site).
    via_site: BTreeMap<usize, usize>,
    terminals: Vec<Vec<Item>>,
    /// Fixed shapes that touch one another share a group number.
    fixed_group: Vec<usize>,
    /// What an earlier routing fixes (a composite cell's parts): (node, net), pads, via sites.
    preset: Preset,
}

/// Elements the solver must keep as they are.
#[derive(Debug, Default)]
struct Preset {
    nodes: Vec<(usize, usize)>,
    pads: Vec<usize>,
    vias: Vec<usize>,
}

fn node_key(layer: Layer) -> u8 {
    match layer {
        Layer::Li => 0,
        Layer::M1 => 1,
    }
}

impl<'a> Router<'a> {
    pub fn new(nl: &Netlist, f: &'a Frontend) -> Router<'a> {
        let mut names: BTreeSet<String> = ["VGND", "VPWR"].iter().map(|s| s.to_string()).collect();
        names.extend(f.contacts.iter().map(|c| c.net.clone()));
        names.extend(f.segments.iter().map(|s| s.net.clone()));
        names.extend(nl.signal_pins());
        let nets: Vec<String> = names.into_iter().collect();
        let ni = |n: &str| nets.iter().position(|x| x == n).expect("net listed");
        let pins: Vec<usize> = nl.signal_pins().iter().map(|p| ni(p)).collect();
        let (lsp, lw, msp, mw) = (rules::LI_SPACE.nm, rules::LI_WIDTH.nm, rules::M1_SPACE.nm, rules::M1_WIDTH.nm);

        // Grid nodes inside the cell (half a spacing from its left and right edges).
        let max_col = (f.width / t::COL) as usize;
        let mut nodes = Vec::new();
        let mut at = BTreeMap::new();
        for c in 1..max_col {
            for r in 1..TOP_ROW {
                let q = li_square(c, r);
                if q.x0 >= lsp / 2 && q.x1 <= f.width - lsp / 2 {
                    at.insert((0, (c, r)), nodes.len());
                    nodes.push(Node { layer: Layer::Li, pos: (c, r), rect: q });
                }
                let m = m1_node(c, r);
                if c % 2 == 0
                    && m.x0 >= msp / 2
                    && m.x1 <= f.width - msp / 2
                    && m.y0 >= t::RAIL_M1_HALF + msp
                    && m.y1 <= t::HEIGHT - t::RAIL_M1_HALF - msp
                {
                    at.insert((1, (c, r)), nodes.len());
                    nodes.push(Node { layer: Layer::M1, pos: (c, r), rect: m });
                }
            }
        }
        let nn = nodes.len();
        let mut pairs = Vec::new();
        let mut joined = vec![Vec::new(); nn];
        for i in 0..nn {
            let (ci, ri) = nodes[i].pos;
            for dc in -4i64..=4 {
                for dr in -3i64..=3 {
                    let (c, r) = (ci as i64 + dc, ri as i64 + dr);
                    if c < 0 || r < 0 {
                        continue;
                    }
                    let Some(&j) = at.get(&(node_key(nodes[i].layer), (c as usize, r as usize))) else { continue };
                    if j <= i {
                        continue;
                    }
                    let (sp, w) = if nodes[i].layer == Layer::Li { (lsp, lw) } else { (msp, mw) };
                    match near(&nodes[i].rect, &nodes[j].rect, sp, w) {
                        Near::Apart => {}
                        k => {
                            if k == Near::Joined {
                                joined[i].push(j);
                                joined[j].push(i);
                            }
                            pairs.push((i, j, k));
                        }
                    }
                }
            }
        }
        let mut via_site = BTreeMap::new();
        for (i, n) in nodes.iter().enumerate() {
            if n.layer == Layer::Li {
                if let Some(&j) = at.get(&(1, n.pos)) {
                    via_site.insert(i, j);
                }
            }
        }

        // Fixed li1: rails and diffusion-contact strips.
        let mut fixed: Vec<(Rect, usize)> = li_rails(f.width).iter().map(|(r, n)| (*r, ni(n))).collect();
        fixed.extend(f.contacts.iter().map(|c| (c.li, ni(&c.net))));
        let mut node_fixed = vec![Vec::new(); nn];
        for (i, n) in nodes.iter().enumerate() {
            if n.layer != Layer::Li {
                continue;
            }
            for (fi, (r, _)) in fixed.iter().enumerate() {
                let k = near(&n.rect, r, lsp, lw);
                if k != Near::Apart {
                    node_fixed[i].push((fi, k));
                }
            }
        }

        // Pad candidates usable at all: clean against every fixed shape.
        let pad_net_all: Vec<usize> = f.candidates.iter().map(|c| ni(&f.segments[c.segment].net)).collect();
        let mut pads = Vec::new();
        let mut pad_fixed = Vec::new();
        for (ci, c) in f.candidates.iter().enumerate() {
            let mut ok = true;
            let mut joins = Vec::new();
            for (fi, (r, net)) in fixed.iter().enumerate() {
                match near(&c.li, r, lsp, lw) {
                    Near::Apart => {}
                    Near::Joined if *net == pad_net_all[ci] => joins.push(fi),
                    _ => ok = false,
                }
            }
            if ok {
                pads.push(ci);
                pad_fixed.push(joins);
            }
        }
        let pad_net: Vec<usize> = pads.iter().map(|&c| pad_net_all[c]).collect();
        let mut pad_nodes = vec![Vec::new(); pads.len()];
        for (k, &ci) in pads.iter().enumerate() {
            let li = f.candidates[ci].li;
            let (cc, rr) = ((li.centre().0 / t::COL) as i64, (li.centre().1 / t::ROW) as i64);
            for dc in -5i64..=5 {
                for dr in -3i64..=3 {
                    let (c, r) = (cc + dc, rr + dr);
                    if c < 0 || r < 0 {
                        continue;
                    }
                    let Some(&j) = at.get(&(0, (c as usize, r as usize))) else { continue };
                    let kind = near(&li, &nodes[j].rect, lsp, lw);
                    if kind != Near::Apart {
                        pad_nodes[k].push((j, kind));
                    }
                }
            }
        }

        let mut node_pads = vec![Vec::new(); nn];
        for (k, pn) in pad_nodes.iter().enumerate() {
            for &(j, kind) in pn {
                if kind == Near::Joined {
                    node_pads[j].push(k);
                }
            }
        }
        // Terminals and column windows of each net.
        let mut terminals = vec![Vec::new(); nets.len()];
        let mut lo = vec![i64::MAX; nets.len()];
        let mut hi = vec![i64::MIN; nets.len()];
        let mut widen = |n: usize, r: &Rect| {
            lo[n] = lo[n].min(r.x0 / t::COL);
            hi[n] = hi[n].max(r.x1 / t::COL + 1);
        };
        for (fi, (r, n)) in fixed.iter().enumerate() {
            terminals[*n].push(Item::Fixed(fi));
            if fi >= 2 {
                widen(*n, r);
            }
        }
        for (si, s) in f.segments.iter().enumerate() {
            terminals[ni(&s.net)].push(Item::Segment(si));
        }
        for (k, &ci) in pads.iter().enumerate() {
            widen(pad_net[k], &f.candidates[ci].li);
        }
        let mut fixed_group: Vec<usize> = (0..fixed.len()).collect();
        loop {
            let mut changed = false;
            for a in 0..fixed.len() {
                for b in 0..fixed.len() {
                    if fixed[a].1 == fixed[b].1 && fixed_group[b] < fixed_group[a] && near(&fixed[a].0, &fixed[b].0, lsp, lw) == Near::Joined {
                        fixed_group[a] = fixed_group[b];
                        changed = true;
                    }
                }
            }
            if !changed {
                break;
            }
        }
        // Nets a node may carry: within the net's window, and only the net of a fixed shape it
        // touches or sits close to (if at all: a close one it cannot fill is forbidden too).
        let mut domain = vec![Vec::new(); nn];
        for (i, n) in nodes.iter().enumerate() {
            let c = n.pos.0 as i64;
            let mut dom: Vec<usize> = (0..nets.len()).filter(|&k| lo[k] != i64::MAX && c >= lo[k] - WINDOW && c <= hi[k] + WINDOW).collect();
            for &(fi, _) in &node_fixed[i] {
                let fnet = fixed[fi].1;
                dom.retain(|&k| k == fnet);
            }
            domain[i] = dom;
        }
        let preset = Preset::default();
        Router { f, nets, pins, nodes, at, fixed, domain, pairs, joined, node_fixed, pads, pad_nodes, node_pads, pad_fixed, pad_net, via_site, terminals, fixed_group, preset }
    }

    /// Keep what `r` draws (the routed parts of a composite cell) and route the nets in `free`
    /// on the grid nodes `r` leaves empty; within the column ranges `open` (the seams between
    /// parts) nothing is kept and every net may be routed anew.  Err if `r` does not fit this grid.
    pub fn with_preset(mut self, r: &Routing, free: &[String], open: &[(usize, usize)]) -> Result<Router<'a>, String> {
        let free: Vec<usize> = free.iter().filter_map(|n| self.nets.iter().position(|x| x == n)).collect();
        let is_open = |c: usize| open.iter().any(|&(a, b)| a <= c && c <= b);
        let mut held = BTreeMap::new();
        for (layer, nodes) in [(Layer::Li, &r.li), (Layer::M1, &r.m1)] {
            for (pos, net) in nodes {
                if is_open(pos.0) {
                    continue;
                }
                let i = *self.at.get(&(node_key(layer), *pos)).ok_or(format!("preset {layer:?} node {pos:?} ({net}) is off the grid"))?;
                let n = self.nets.iter().position(|x| x == net).ok_or(format!("preset net {net} is not in the cell"))?;
                if !self.domain[i].contains(&n) {
                    return Err(format!("preset {layer:?} node {pos:?} cannot carry {net}"));
                }
                held.insert(i, n);
            }
        }
        for i in 0..self.nodes.len() {
            match held.get(&i) {
                Some(&n) => self.domain[i] = vec![n],
                None if is_open(self.nodes[i].pos.0) => {}
                None => self.domain[i].retain(|n| free.contains(n)),
            }
        }
        self.preset.nodes = held.into_iter().collect();
        for (&si, &ci) in &r.pads {
            let k = self.pads.iter().position(|&c| c == ci).ok_or(format!("preset poly contact of segment {si} is not usable here"))?;
            self.preset.pads.push(k);
        }
        for pos in r.vias.keys().filter(|p| !is_open(p.0)) {
            match self.at.get(&(node_key(Layer::Li), *pos)) {
                Some(&i) if self.via_site.contains_key(&i) => self.preset.vias.push(i),
                _ => return Err(format!("preset via {pos:?} is not a via site")),
            }
        }
        Ok(self)
    }

    /// Can this placement be routed at all: does every gate segment have a legal poly contact
    /// and every pin an access node?
    pub fn drawable(&self) -> Result<(), String> {
        for (si, s) in self.f.segments.iter().enumerate() {
            if !(0..self.pads.len()).any(|k| self.f.candidates[self.pads[k]].segment == si) {
                return Err(format!("gate segment {si} ({}) has no legal poly contact", s.net));
            }
        }
        for &p in &self.pins {
            if !self.nodes.iter().enumerate().any(|(i, nd)| nd.layer == Layer::Li && is_access(nd.pos) && self.domain[i].contains(&p)) {
                return Err(format!("pin {} has no access node", self.nets[p]));
            }
        }
        Ok(())
    }

    /// Columns an item spans (a segment: where its poly contacts may sit).
    fn item_cols(&self, it: Item) -> (i64, i64) {
        match it {
            Item::Fixed(fi) => (self.fixed[fi].0.x0 / t::COL, self.fixed[fi].0.x1 / t::COL + 1),
            Item::Segment(si) => {
                let cs = (0..self.pads.len()).filter(|&k| self.f.candidates[self.pads[k]].segment == si).map(|k| self.f.candidates[self.pads[k]].li.centre().0 / t::COL);
                cs.fold((i64::MAX, i64::MIN), |(a, b), c| (a.min(c), b.max(c)))
            }
            Item::Node(i) => (self.nodes[i].pos.0 as i64, self.nodes[i].pos.0 as i64),
            Item::Pad(k) => {
                let c = self.f.candidates[self.pads[k]].li.centre().0 / t::COL;
                (c, c)
            }
        }
    }

    /// Columns spanned by all terminals of a net.
    fn net_cols(&self, n: usize) -> (i64, i64) {
        self.terminals[n].iter().map(|&it| self.item_cols(it)).fold((i64::MAX, i64::MIN), |(a, b), (c, d)| (a.min(c), b.max(d)))
    }

    /// The via site (li1 node) under a met1 node.
    fn via_of_m1(&self, m1: usize) -> Option<usize> {
        self.at.get(&(0, self.nodes[m1].pos)).copied().filter(|li| self.via_site.contains_key(li))
    }

    /// Nodes whose presence fills the gap between two same-net shapes `a` and `b`.
    fn fillers(&self, a: &Rect, b: &Rect, around: usize) -> Vec<usize> {
        let mut v = Vec::new();
        let (ci, ri) = self.nodes[around].pos;
        for dc in -4i64..=4 {
            for dr in -3i64..=3 {
                let (c, r) = (ci as i64 + dc, ri as i64 + dr);
                if c < 0 || r < 0 {
                    continue;
                }
                let Some(&w) = self.at.get(&(node_key(self.nodes[around].layer), (c as usize, r as usize))) else { continue };
                let wr = self.nodes[w].rect;
                if wr == *a || wr == *b {
                    continue;
                }
                // As the re-check judges them: shapes that touch through a neck need a shape
                // joined to both; shapes apart need their gap filled.
                let (sp, width) = if self.nodes[around].layer == Layer::Li { (rules::LI_SPACE.nm, rules::LI_WIDTH.nm) } else { (rules::M1_SPACE.nm, rules::M1_WIDTH.nm) };
                let ok = if a.touches(b) {
                    near(&wr, a, sp, width) == Near::Joined && near(&wr, b, sp, width) == Near::Joined
                } else {
                    gap_filled(a, b, &[*a, *b, wr])
                };
                if ok {
                    v.push(w);
                }
            }
        }
        v
    }

    /// Route every net; None when no routing exists in this grid or the budget ran out.
    pub fn solve<S: Sat>(&self, mut sat: S) -> Option<Routing> {
        let nn = self.nodes.len();
        let nets = self.nets.len();
        sat.set_budget(RLIMIT_FIND);
        // x[node][net]
        let mut x: Vec<BTreeMap<usize, Lit>> = vec![BTreeMap::new(); nn];
        for i in 0..nn {
            for &n in &self.domain[i] {
                x[i].insert(n, sat.new_var());
            }
        }
        let lit = |x: &Vec<BTreeMap<usize, Lit>>, i: usize, n: usize| x[i].get(&n).copied();
        let mut occ: Vec<Option<Lit>> = vec![None; nn];
        for i in 0..nn {
            let v: Vec<Lit> = x[i].values().copied().collect();
            if v.is_empty() {
                continue;
            }
            for a in 0..v.len() {
                for b in a + 1..v.len() {
                    sat.clause(&[!v[a], !v[b]]);
                }
            }
            occ[i] = Some(if v.len() == 1 { v[0] } else { sat.or(&v) });
        }
        // Fixed shapes: a node close to (not joined with) a fixed shape of its net needs a filler.
        for i in 0..nn {
            for &(fi, kind) in &self.node_fixed[i] {
                if kind != Near::Close {
                    continue;
                }
                let (fr, fnet) = self.fixed[fi];
                let Some(l) = lit(&x, i, fnet) else { continue };
                let fill: Vec<Lit> = self.fillers(&self.nodes[i].rect, &fr, i).iter().filter_map(|&w| lit(&x, w, fnet)).collect();
                let mut c = vec![!l];
                c.extend(fill);
                sat.clause(&c);
            }
        }
        // Node pairs: different nets never touch nor come close; one net fills its gaps.
        for &(i, j, kind) in &self.pairs {
            for (a, b) in [(i, j), (j, i)] {
                let Some(ob) = occ[b] else { continue };
                for (&n, &la) in &x[a] {
                    match lit(&x, b, n) {
                        Some(lb) => sat.clause(&[!la, !ob, lb]),
                        None => sat.clause(&[!la, !ob]),
                    }
                }
            }
            if kind == Near::Close {
                for (&n, &la) in &x[i] {
                    let Some(lb) = lit(&x, j, n) else { continue };
                    let fill: Vec<Lit> = self.fillers(&self.nodes[i].rect, &self.nodes[j].rect, i).iter().filter_map(|&w| lit(&x, w, n)).collect();
                    let mut c = vec![!la, !lb];
                    c.extend(fill);
                    sat.clause(&c);
                }
            }
        }
        // Pads: one per segment; clean against nodes and against each other.
        let pad: Vec<Lit> = self.pads.iter().map(|_| sat.new_var()).collect();
        for si in 0..self.f.segments.len() {
            let mine: Vec<Lit> = (0..self.pads.len()).filter(|&k| self.f.candidates[self.pads[k]].segment == si).map(|k| pad[k]).collect();
            if mine.is_empty() {
                if std::env::var_os("REBANK_DEBUG").is_some() {
                    eprintln!("  segment {} ({}) has no usable poly contact", si, self.f.segments[si].net);
                }
                return None; // a gate with no legal poly contact
            }
            sat.exactly_one(&mine);
        }
        for k in 0..self.pads.len() {
            let n = self.pad_net[k];
            let li = self.f.candidates[self.pads[k]].li;
            for &(j, kind) in &self.pad_nodes[k] {
                let Some(oj) = occ[j] else { continue };
                match lit(&x, j, n) {
                    Some(lj) => {
                        sat.clause(&[!pad[k], !oj, lj]);
                        if kind == Near::Close {
                            let fill: Vec<Lit> = self.fillers(&li, &self.nodes[j].rect, j).iter().filter_map(|&w| lit(&x, w, n)).collect();
                            let mut c = vec![!pad[k], !lj];
                            c.extend(fill);
                            sat.clause(&c);
                        }
                    }
                    None => sat.clause(&[!pad[k], !oj]),
                }
            }
        }
        let diff_licons: Vec<Rect> = self.f.contacts.iter().flat_map(|c| c.licons.iter().copied()).collect();
        for a in 0..self.pads.len() {
            for b in a + 1..self.pads.len() {
                let (ca, cb) = (&self.f.candidates[self.pads[a]], &self.f.candidates[self.pads[b]]);
                if ca.segment == cb.segment || (ca.li.centre().0 - cb.li.centre().0).abs() > 1500 {
                    continue;
                }
                if self.pads_clash(ca, cb, self.pad_net[a] == self.pad_net[b], &diff_licons) {
                    sat.clause(&[!pad[a], !pad[b]]);
                }
            }
        }
        // Vias: an mcon joins the li1 and met1 nodes of one net; ct.2 between mcons.
        let mut via: BTreeMap<usize, Lit> = BTreeMap::new();
        for (&li, &m1) in &self.via_site {
            if occ[li].is_none() || occ[m1].is_none() {
                continue;
            }
            let v = sat.new_var();
            sat.implies(v, occ[li].unwrap());
            for n in 0..nets {
                match (lit(&x, li, n), lit(&x, m1, n)) {
                    (Some(a), Some(b)) => {
                        sat.clause(&[!v, !a, b]);
                        sat.clause(&[!v, !b, a]);
                    }
                    (Some(a), None) => sat.clause(&[!v, !a]),
                    (None, Some(b)) => sat.clause(&[!v, !b]),
                    (None, None) => {}
                }
            }
            via.insert(li, v);
        }
        let sites: Vec<usize> = via.keys().copied().collect();
        for (ia, &a) in sites.iter().enumerate() {
            for &b in &sites[ia + 1..] {
                let (ra, rb) = (self.nodes[a].rect, self.nodes[b].rect);
                if !mcon_clear(&ra, &rb) {
                    sat.clause(&[!via[&a], !via[&b]]);
                }
            }
        }
        // A preset routing stays as it is.
        for &(i, n) in &self.preset.nodes {
            sat.clause(&[lit(&x, i, n).expect("a preset node's domain is its net")]);
        }
        for &k in &self.preset.pads {
            sat.clause(&[pad[k]]);
        }
        for site in &self.preset.vias {
            sat.clause(&[*via.get(site)?]);
        }
        // Pin access: each pin owns one li1 node on the block router's grid (li1 column x = 0.23 + 0.46k, met1
        // track y = 0.17 + 0.34k) where the router can land and leave: its mcon keeps ct.2 from every mcon, its
        // met1 landing keeps m1.2 from all met1, and one of its escape wires (layout::access_escapes) from the
        // met1 of every other net.  Landings of two pins keep m1.2 and ct.2 between them.
        let m1_nodes: Vec<usize> = (0..nn).filter(|&m| self.nodes[m].layer == Layer::M1 && occ[m].is_some()).collect();
        let mut access: BTreeMap<(usize, usize), Lit> = BTreeMap::new();
        for &p in &self.pins {
            let mut opts = Vec::new();
            for i in 0..nn {
                let nd = &self.nodes[i];
                if nd.layer != Layer::Li || !is_access(nd.pos) {
                    continue;
                }
                let Some(l) = lit(&x, i, p) else { continue };
                let (ax, ay) = point(nd.pos);
                let escapes = access_escapes(ax, ay, self.f.width);
                if escapes.is_empty() {
                    continue;
                }
                let a = sat.new_var();
                sat.implies(a, l);
                let landing = access_landing(ax, ay);
                for &m in &m1_nodes {
                    if !m1_clear(&landing, &self.nodes[m].rect) {
                        sat.clause(&[!a, !occ[m].unwrap()]);
                    }
                }
                let mut free = vec![!a];
                for e in &escapes {
                    let v = sat.new_var();
                    for &m in &m1_nodes {
                        if !m1_clear(e, &self.nodes[m].rect) {
                            for (&n, &xm) in &x[m] {
                                if n != p {
                                    sat.clause(&[!v, !xm]);
                                }
                            }
                        }
                    }
                    free.push(v);
                }
                sat.clause(&free);
                for (&s, &v) in &via {
                    if !mcon_clear(&self.nodes[s].rect, &nd.rect) {
                        sat.clause(&[!a, !v]);
                    }
                }
                access.insert((p, i), a);
                opts.push(a);
            }
            if opts.is_empty() {
                if std::env::var_os("REBANK_DEBUG").is_some() {
                    eprintln!("  pin {} has no access node", self.nets[p]);
                }
                return None;
            }
            sat.exactly_one(&opts);
        }
        let keys: Vec<(usize, usize)> = access.keys().copied().collect();
        for (ka, &(pa, ia)) in keys.iter().enumerate() {
            for &(pb, ib) in &keys[ka + 1..] {
                if pa == pb {
                    continue;
                }
                if access_clash(point(self.nodes[ia].pos), point(self.nodes[ib].pos)) {
                    sat.clause(&[!access[&(pa, ia)], !access[&(pb, ib)]]);
                }
            }
        }
        // Connectivity: every terminal of a net is joined to the net's root terminal by a path
        // of its own (the paths of one net may share nodes).  A path node has exactly two
        // neighbours on its path (nodes, the via to the other layer, or an end it touches);
        // each end touches exactly one path node, so the path cannot stop short of its end.
        let mut via_edge: BTreeMap<(usize, usize), Lit> = BTreeMap::new(); // (connection, li site)
        let yes = sat.truth();
        let mut conn = 0usize;

        for n in 0..nets {
            let terms = &self.terminals[n];
            if terms.is_empty() {
                continue;
            }
            let root = terms.iter().copied().find(|t| matches!(t, Item::Fixed(fi) if *fi >= 2)).unwrap_or(terms[0]);
            let mut ends: Vec<End> = terms.iter().copied().filter(|&t| t != root).map(End::Item).collect();
            if self.pins.contains(&n) {
                ends.push(End::Access);
            }
            for end in ends {
                if let (Item::Fixed(a), End::Item(Item::Fixed(b))) = (root, end) {
                    if self.fixed_group[a] == self.fixed_group[b] {
                        continue; // already one shape
                    }
                }
                // a pad of one end sitting on the other end's fixed shape joins them directly
                let mut direct: Vec<Lit> = Vec::new();
                for (seg, fixed) in [(end.item(), Some(root)), (Some(root), end.item())] {
                    if let (Some(Item::Segment(si)), Some(Item::Fixed(fi))) = (seg, fixed) {
                        for k in 0..self.pads.len() {
                            if self.f.candidates[self.pads[k]].segment == si && self.pad_fixed[k].contains(&fi) {
                                direct.push(pad[k]);
                            }
                        }
                    }
                }
                let (lo, hi) = {
                    let (a0, a1) = self.item_cols(root);
                    let (b0, b1) = match end {
                        End::Item(it) => self.item_cols(it),
                        End::Access => self.net_cols(n),
                    };
                    (a0.min(b0) - WINDOW, a1.max(b1) + WINDOW)
                };
                let mut p: BTreeMap<usize, Lit> = BTreeMap::new();
                for i in 0..nn {
                    let c = self.nodes[i].pos.0 as i64;
                    if c >= lo && c <= hi {
                        if let Some(l) = lit(&x, i, n) {
                            let v = sat.new_var();
                            sat.implies(v, l);
                            p.insert(i, v);
                        }
                    }
                }
                // what an end contributes to a node's count: (constant, literals)
                let touch = |it: Item, i: usize| -> (i32, Vec<Lit>) {
                    match it {
                        Item::Fixed(fi) => ((self.node_fixed[i].iter().any(|&(f, k)| f == fi && k == Near::Joined)) as i32, vec![]),
                        Item::Segment(si) => (0, self.node_pads[i].iter().filter(|&&k| self.f.candidates[self.pads[k]].segment == si).map(|&k| pad[k]).collect()),
                        _ => (0, vec![]),
                    }
                };
                for (&i, &pi) in &p {
                    let mut nb: Vec<Lit> = self.joined[i].iter().filter_map(|j| p.get(j).copied()).collect();
                    let mut konst = 0;
                    for it in [Some(root), end.item()].into_iter().flatten() {
                        let (c, l) = touch(it, i);
                        konst += c;
                        nb.extend(l);
                    }
                    if let End::Access = end {
                        if let Some(&a) = access.get(&(n, i)) {
                            nb.push(a);
                            sat.implies(a, pi);
                        }
                    }
                    let site = if self.nodes[i].layer == Layer::Li { Some(i) } else { self.via_of_m1(i) };
                    if let Some(site) = site {
                        if let (Some(&v), Some(&pl), Some(&pm)) = (via.get(&site), p.get(&site), self.via_site.get(&site).and_then(|m| p.get(m))) {
                            let e = *via_edge.entry((conn, site)).or_insert_with(|| {
                                let e = sat.new_var();
                                sat.implies(e, v);
                                sat.implies(e, pl);
                                sat.implies(e, pm);
                                e
                            });
                            nb.push(e);
                        }
                    }
                    exactly_if(&mut sat, pi, &nb, 2 - konst);
                }
                // each end touches exactly one node of the path (none if joined directly)
                for it in [Some(root), end.item()].into_iter().flatten() {
                    match it {
                        Item::Fixed(fi) => {
                            let mut l: Vec<Lit> = p.iter().filter(|(&i, _)| touch(it, i).0 == 1).map(|(_, &v)| v).collect();
                            l.extend(direct.iter().copied());
                            let _ = fi;
                            exactly_if(&mut sat, yes, &l, 1);
                        }
                        Item::Segment(si) => {
                            for k in 0..self.pads.len() {
                                if self.f.candidates[self.pads[k]].segment != si {
                                    continue;
                                }
                                let mut l: Vec<Lit> = self.pad_nodes[k].iter().filter(|&&(_, kind)| kind == Near::Joined).filter_map(|(j, _)| p.get(j).copied()).collect();
                                if direct.contains(&pad[k]) {
                                    l.push(pad[k]);
                                }
                                exactly_if(&mut sat, pad[k], &l, 1);
                            }
                        }
                        _ => {}
                    }
                }
                conn += 1;
            }
        }

        // Solve, add cuts until every net is whole, then shorten the wiring.
        let cost_terms: Vec<(Lit, i32)> = (0..nn)
            .flat_map(|i| {
                let w = if self.nodes[i].layer == Layer::Li { 2 } else { 3 };
                x[i].values().map(move |&l| (l, w)).collect::<Vec<_>>()
            })
            .chain(via.values().map(|&v| (v, 4)))
            .collect();
        let total: i32 = cost_terms.iter().map(|t| t.1).sum();
        let model = Model { x, pad, via, access };
        let mut vx: BTreeMap<(usize, usize, usize), Lit> = BTreeMap::new();
        let mut best: Option<Routing> = None;
        let mut assume: Vec<Lit> = Vec::new();
        let dbg = std::env::var_os("REBANK_DEBUG").is_some();
        if dbg {
            eprintln!("  route model: {} nodes, {}", nn, sat.size());
        }
        let t0 = std::time::Instant::now();
        for call in 0..MAX_CALLS {
            let outcome = sat.solve(&assume);
            if dbg {
                eprintln!("  route call {call}: {outcome:?} at {:.2}s", t0.elapsed().as_secs_f64());
            }
            if outcome != Outcome::Sat {
                break; // no (cheaper) routing, or out of budget: keep the best one
            }
            let present = self.present(&sat, &model);
            let cuts = self.cuts(&model, &present);
            if cuts.is_empty() {
                let cost: i32 = cost_terms.iter().filter(|t| sat.value(t.0)).map(|t| t.1).sum();
                best = Some(self.routing(&sat, &model, &present));
                // guard -> cost <= cost - 1
                let guard = sat.new_var();
                let mut terms = cost_terms.clone();
                terms.push((guard, total));
                sat.pb_le(&terms, cost - 1 + total);
                assume = vec![guard];
                sat.set_budget(RLIMIT_IMPROVE);
                if dbg {
                    eprintln!("    cost {cost}");
                }
                continue;
            }
            if dbg {
                for c in &cuts {
                    match c {
                        Cut::Boundary(n, p) => eprintln!("    cut {}: {:?}", self.nets[*n], p),
                        Cut::Clause(c) => eprintln!("    clause {c:?}"),
                    }
                }
            }
            for c in cuts {
                let lits = self.cut_lits(&mut sat, &model, &c, &mut vx);
                if lits.is_empty() {
                    return best; // a piece with no way out: unroutable as placed
                }
                sat.clause(&lits);
            }
        }
        best
    }

    fn pads_clash(&self, a: &crate::layout::PadCandidate, b: &crate::layout::PadCandidate, same_net: bool, diff_licons: &[Rect]) -> bool {
        let li_bad = match near(&a.li, &b.li, rules::LI_SPACE.nm, rules::LI_WIDTH.nm) {
            Near::Apart => false,
            Near::Joined => !same_net,
            Near::Close => true,
        };
        let poly_bad = a.poly.iter().any(|pa| b.poly.iter().any(|pb| match near(pa, pb, rules::POLY_SPACE.nm, rules::POLY_WIDTH.nm) {
            Near::Apart => false,
            Near::Joined => !same_net,
            Near::Close => true,
        }));
        let licon_bad = a.licon.dist2(&b.licon) < rules::LICON_SPACE.nm.pow(2) && a.licon != b.licon;
        // npc closer than npc.2 is merged by a fill, which must keep licon.4 from diff licons.
        let (na, nb) = (pad_npc_drawn(&a.licon, self.f.width), pad_npc_drawn(&b.licon, self.f.width));
        let npc_bad = match npc_fill(&na, &nb) {
            Some(fill) => diff_licons.iter().any(|l| l.overlaps(&fill) || l.dist2(&fill) < rules::LICON_DIFF_TO_NPC.nm.pow(2)),
            // both reach the template band, which joins them
            None => false,
        };
        li_bad || poly_bad || licon_bad || npc_bad
    }

    /// The items of each net in the current answer.
    fn present<S: Sat>(&self, sat: &S, m: &Model) -> Answer {
        let mut out: Vec<BTreeSet<Item>> = self.terminals.iter().map(|t| t.iter().copied().collect()).collect();
        for (i, xs) in m.x.iter().enumerate() {
            for (&n, &l) in xs {
                if sat.value(l) {
                    out[n].insert(Item::Node(i));
                }
            }
        }
        for (k, &l) in m.pad.iter().enumerate() {
            if sat.value(l) {
                out[self.pad_net[k]].insert(Item::Pad(k));
            }
        }
        let vias = m.via.iter().filter(|(_, &l)| sat.value(l)).map(|(&s, _)| s).collect();
        let access = m.access.iter().filter(|(_, &l)| sat.value(l)).map(|(&k, _)| k).collect();
        Answer { items: out, vias, access }
    }

    /// Items of one net joined to `it` (within the net's present items when `within` is given).
    fn neighbours(&self, m: &Model, it: Item, net: usize) -> Vec<(Item, Option<(usize, usize)>)> {
        let mut v = Vec::new();
        match it {
            Item::Node(i) => {
                for &j in &self.joined[i] {
                    if m.x[j].contains_key(&net) {
                        v.push((Item::Node(j), None));
                    }
                }
                for &(fi, k) in &self.node_fixed[i] {
                    if k == Near::Joined && self.fixed[fi].1 == net {
                        v.push((Item::Fixed(fi), None));
                    }
                }
                for &k in &self.node_pads[i] {
                    if self.pad_net[k] == net {
                        v.push((Item::Pad(k), None));
                    }
                }
                // the other layer through a via
                let other = if self.nodes[i].layer == Layer::Li {
                    self.via_site.get(&i).map(|&m1| (i, m1))
                } else {
                    self.via_site.iter().find(|(_, &m1)| m1 == i).map(|(&li, _)| (li, li))
                };
                if let Some((site, far)) = other {
                    let far = if far == i { site } else { far };
                    if m.via.contains_key(&site) && m.x[far].contains_key(&net) {
                        v.push((Item::Node(far), Some((site, far))));
                    }
                }
            }
            Item::Fixed(fi) => {
                for (i, nf) in self.node_fixed.iter().enumerate() {
                    if m.x[i].contains_key(&net) && nf.iter().any(|&(f, k)| f == fi && k == Near::Joined) {
                        v.push((Item::Node(i), None));
                    }
                }
                for (k, pf) in self.pad_fixed.iter().enumerate() {
                    if self.pad_net[k] == net && pf.contains(&fi) {
                        v.push((Item::Pad(k), None));
                    }
                }
                for (fj, (r, n)) in self.fixed.iter().enumerate() {
                    if fj != fi && *n == net && near(r, &self.fixed[fi].0, rules::LI_SPACE.nm, rules::LI_WIDTH.nm) == Near::Joined {
                        v.push((Item::Fixed(fj), None));
                    }
                }
            }
            Item::Pad(k) => {
                for &(j, kind) in &self.pad_nodes[k] {
                    if kind == Near::Joined && m.x[j].contains_key(&net) {
                        v.push((Item::Node(j), None));
                    }
                }
                for &fi in &self.pad_fixed[k] {
                    v.push((Item::Fixed(fi), None));
                }
                v.push((Item::Segment(self.f.candidates[self.pads[k]].segment), None));
            }
            Item::Segment(si) => {
                for k in 0..self.pads.len() {
                    if self.f.candidates[self.pads[k]].segment == si {
                        v.push((Item::Pad(k), None));
                    }
                }
            }
        }
        v
    }

    /// Does a piece of net n hold one of its terminals (or its pin's access node)?
    fn holds_terminal(&self, p: &BTreeSet<Item>, n: usize, ans: &Answer) -> bool {
        p.iter().any(|i| match i {
            Item::Fixed(_) | Item::Segment(_) => true,
            Item::Node(j) => ans.access.contains(&(n, *j)),
            Item::Pad(_) => false,
        })
    }

    /// The pieces (connected parts) of net n in an answer.
    fn pieces(&self, m: &Model, ans: &Answer, n: usize) -> Vec<BTreeSet<Item>> {
        let items = &ans.items[n];
        let mut seen: BTreeSet<Item> = BTreeSet::new();
        let mut pieces: Vec<BTreeSet<Item>> = Vec::new();
        for &start in items {
            if seen.contains(&start) {
                continue;
            }
            let mut piece = BTreeSet::new();
            let mut stack = vec![start];
            while let Some(it) = stack.pop() {
                if !piece.insert(it) {
                    continue;
                }
                for (nb, via) in self.neighbours(m, it, n) {
                    let on = items.contains(&nb) && via.is_none_or(|(site, _)| ans.vias.contains(&site));
                    if on && !piece.contains(&nb) {
                        stack.push(nb);
                    }
                }
            }
            seen.extend(piece.iter().copied());
            pieces.push(piece);
        }
        pieces
    }

    /// Connectivity and area faults of the current answer, as the pieces to cut or forbid.
    fn cuts(&self, m: &Model, ans: &Answer) -> Vec<Cut> {
        let mut out = Vec::new();
        for (n, items) in ans.items.iter().enumerate() {
            let pieces = self.pieces(m, ans, n);
            let terms: Vec<&BTreeSet<Item>> = pieces.iter().filter(|p| self.holds_terminal(p, n, ans)).collect();
            if terms.len() > 1 {
                // cut around the smallest piece holding a terminal
                let p = terms.iter().min_by_key(|p| p.len()).unwrap();
                out.push(Cut::Boundary(n, (*p).clone()));
            }
            // li.6 / m1.6: each li1 and met1 polygon of a kept piece has the minimum area, or it
            // grows by a node or loses one of its own.
            for p in pieces.iter().filter(|p| self.holds_terminal(p, n, ans)) {
                for layer in [Layer::Li, Layer::M1] {
                    let parts: Vec<(Item, Rect)> = p
                        .iter()
                        .filter_map(|&i| match i {
                            Item::Node(j) if self.nodes[j].layer == layer => Some((i, self.nodes[j].rect)),
                            Item::Pad(k) if layer == Layer::Li => Some((i, self.f.candidates[self.pads[k]].li)),
                            Item::Fixed(fi) if layer == Layer::Li => Some((i, self.fixed[fi].0)),
                            _ => None,
                        })
                        .collect();
                    let rects: Vec<Rect> = parts.iter().map(|x| x.1).collect();
                    let min = if layer == Layer::Li { rules::LI_AREA.nm } else { rules::M1_AREA.nm };
                    for comp in crate::geom::components(&rects) {
                        if comp.iter().any(|&c| matches!(parts[c].0, Item::Fixed(_))) {
                            continue;
                        }
                        if union_area(&comp.iter().map(|&c| rects[c]).collect::<Vec<_>>()) >= min {
                            continue;
                        }
                        let mine: BTreeSet<Item> = comp.iter().map(|&c| parts[c].0).collect();
                        let mut clause: Vec<Lit> = Vec::new();
                        for &it in &mine {
                            match it {
                                Item::Node(j) => {
                                    clause.push(!m.x[j][&n]);
                                    for &w in &self.joined[j] {
                                        if let Some(&l) = m.x[w].get(&n) {
                                            if !mine.contains(&Item::Node(w)) {
                                                clause.push(l);
                                            }
                                        }
                                    }
                                    for &k in &self.node_pads[j] {
                                        if self.pad_net[k] == n && !mine.contains(&Item::Pad(k)) {
                                            clause.push(m.pad[k]);
                                        }
                                    }
                                }
                                Item::Pad(k) => {
                                    clause.push(!m.pad[k]);
                                    for &(j, kind) in &self.pad_nodes[k] {
                                        if kind == Near::Joined && !mine.contains(&Item::Node(j)) {
                                            if let Some(&l) = m.x[j].get(&n) {
                                                clause.push(l);
                                            }
                                        }
                                    }
                                }
                                _ => {}
                            }
                        }
                        out.push(Cut::Clause(clause));
                    }
                }
            }
            // m1.7: a small hole in the net's met1 is filled or its ring broken.
            let m1: Vec<usize> = items.iter().filter_map(|i| match i {
                Item::Node(j) if self.nodes[*j].layer == Layer::M1 => Some(*j),
                _ => None,
            }).collect();
            let rects: Vec<Rect> = m1.iter().map(|&j| self.nodes[j].rect).collect();
            for hole in crate::geom::holes(&rects) {
                let area: i64 = hole.iter().map(|r| r.area()).sum();
                if area >= rules::M1_HOLE_AREA.nm {
                    continue;
                }
                let mut c: Vec<Lit> = m1.iter().filter(|&&j| hole.iter().any(|h| h.touches(&self.nodes[j].rect))).map(|&j| !m.x[j][&n]).collect();
                for (j, nd) in self.nodes.iter().enumerate() {
                    if nd.layer == Layer::M1 && hole.iter().any(|h| h.overlaps(&nd.rect)) {
                        if let Some(&l) = m.x[j].get(&n) {
                            c.push(l);
                        }
                    }
                }
                out.push(Cut::Clause(c));
            }
        }
        out
    }

    /// The clause of a cut: some element just outside the piece joins the net.
    fn cut_lits<S: Sat>(&self, sat: &mut S, m: &Model, c: &Cut, vx: &mut BTreeMap<(usize, usize, usize), Lit>) -> Vec<Lit> {
        let (n, piece) = match c {
            Cut::Boundary(n, p) => (*n, p),
            Cut::Clause(c) => return c.clone(),
        };
        let mut lits = BTreeSet::new();
        for &it in piece {
            for (nb, via) in self.neighbours(m, it, n) {
                if piece.contains(&nb) && via.is_none() {
                    continue;
                }
                match (nb, via) {
                    (Item::Node(j), None) => {
                        lits.insert(m.x[j][&n]);
                    }
                    (Item::Node(far), Some((site, _))) => {
                        if piece.contains(&nb) {
                            continue;
                        }
                        let key = (n, site, far);
                        let l = *vx.entry(key).or_insert_with(|| {
                            let v = m.via[&site];
                            let xf = m.x[far][&n];
                            sat.and(&[v, xf])
                        });
                        lits.insert(l);
                    }
                    (Item::Pad(k), _) => {
                        lits.insert(m.pad[k]);
                    }
                    _ => {}
                }
            }
        }
        lits.into_iter().collect()
    }

    /// The answer as the layout's routing record.
    fn routing<S: Sat>(&self, sat: &S, m: &Model, ans: &Answer) -> Routing {
        let mut r = Routing::default();
        for n in 0..self.nets.len() {
            let name = &self.nets[n];
            // islands (pieces without a terminal) are left out
            let kept: Vec<Item> = self
                .pieces(m, ans, n)
                .into_iter()
                .filter(|p| self.holds_terminal(p, n, ans))
                .flatten()
                .collect();
            if std::env::var_os("REBANK_DEBUG").is_some() {
                for p in self.pieces(m, ans, n) {
                    let desc: Vec<String> = p.iter().map(|i| match i { Item::Node(j) => format!("{:?}{:?}", self.nodes[*j].layer, self.nodes[*j].pos), o => format!("{o:?}") }).collect();
                    eprintln!("  piece {}: {}", name, desc.join(" "));
                }
            }
            for it in &kept {
                match *it {
                    Item::Node(i) => {
                        let nd = &self.nodes[i];
                        match nd.layer {
                            Layer::Li => r.li.insert(nd.pos, name.clone()),
                            Layer::M1 => r.m1.insert(nd.pos, name.clone()),
                        };
                    }
                    Item::Pad(k) => {
                        let ci = self.pads[k];
                        r.pads.insert(self.f.candidates[ci].segment, ci);
                    }
                    _ => {}
                }
            }
        }
        for &site in &ans.vias {
            let nd = &self.nodes[site];
            if let (Some(a), Some(b)) = (r.li.get(&nd.pos), r.m1.get(&nd.pos)) {
                if a == b {
                    r.vias.insert(nd.pos, a.clone());
                }
            }
        }
        for (&(p, i), &a) in &m.access {
            if sat.value(a) {
                r.access.insert(self.nets[p].clone(), self.nodes[i].pos);
            }
        }
        r
    }
}

/// The far end of a connection: a terminal, or the pin's access node.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum End {
    Item(Item),
    Access,
}

impl End {
    fn item(self) -> Option<Item> {
        match self {
            End::Item(i) => Some(i),
            End::Access => None,
        }
    }
}

/// If `cond`: exactly `k` of `lits` hold (k < 0 or k > |lits| makes `cond` false).  Small
/// cases are written as clauses, which z3's SAT core handles faster than PB constraints.
fn exactly_if<S: Sat>(sat: &mut S, cond: Lit, lits: &[Lit], k: i32) {
    let m = lits.len() as i32;
    if k < 0 || k > m {
        sat.clause(&[!cond]);
        return;
    }
    if m <= 8 && k <= 2 {
        // at least k: every (m - k + 1)-subset has a true literal
        let need = (m - k + 1) as usize;
        for sub in subsets(lits, need) {
            let mut c = vec![!cond];
            c.extend(sub);
            sat.clause(&c);
        }
        // at most k: every (k + 1)-subset has a false literal
        for sub in subsets(lits, (k + 1) as usize) {
            let mut c = vec![!cond];
            c.extend(sub.iter().map(|&l| !l));
            sat.clause(&c);
        }
        return;
    }
    // sum(l) + m*cond <= k + m ; sum(!l) + m*cond <= m - k + m
    let mut t: Vec<(Lit, i32)> = lits.iter().map(|&l| (l, 1)).collect();
    t.push((cond, m.max(1)));
    sat.pb_le(&t, k + m.max(1));
    let mut t: Vec<(Lit, i32)> = lits.iter().map(|&l| (!l, 1)).collect();
    t.push((cond, m.max(1)));
    sat.pb_le(&t, m - k + m.max(1));
}

/// Every subset of `lits` with `k` members (k > |lits|: none).
fn subsets(lits: &[Lit], k: usize) -> Vec<Vec<Lit>> {
    if k == 0 {
        return vec![vec![]];
    }
    if k > lits.len() {
        return vec![];
    }
    let mut out = subsets(&lits[1..], k - 1);
    for s in out.iter_mut() {
        s.insert(0, lits[0]);
    }
    out.extend(subsets(&lits[1..], k));
    out
}

/// The items of each net in one answer, with the vias that are on.
struct Answer {
    items: Vec<BTreeSet<Item>>,
    vias: BTreeSet<usize>,
    /// The access node of each pin net.
    access: BTreeSet<(usize, usize)>,
}

/// The model's variables.
struct Model {
    x: Vec<BTreeMap<usize, Lit>>,
    pad: Vec<Lit>,
    via: BTreeMap<usize, Lit>,
    access: BTreeMap<(usize, usize), Lit>,
}

enum Cut {
    /// A piece of a net holding some of its terminals but not all.
    Boundary(usize, BTreeSet<Item>),
    /// Any other fault, as the clause that forbids it.
    Clause(Vec<Lit>),
}

/// The grid position's point in nm.
fn point((c, r): Pos) -> (i64, i64) {
    (c as i64 * t::COL, r as i64 * t::ROW)
}

/// A node on a vertical li1 router track (x = 0.23 + 0.46k) at a met1 track row
/// (y = 0.17 + 0.34m), clear of the rails.
pub fn is_access((c, r): Pos) -> bool {
    let (x, y) = point((c, r));
    (x - t::TRACK_X0) % t::TRACK_X_PITCH == 0 && (y - t::TRACK_Y0) % t::TRACK_Y_PITCH == 0 && r >= 3 && r + 3 <= TOP_ROW
}
