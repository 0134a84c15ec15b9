//! Rectangles on the 5 nm grid, the layers the generator draws, and the small amount of
//! rectangle algebra the writers and the rule re-check need.

/// A mask layer of the SKY130 stack, with its GDS layer/datatype and its Magic type.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
    Hvtp,
    Npc,
    AreaIdSc,
    PrBoundary,
}

impl Layer {
    /// GDS (layer, datatype) of the drawing.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvtp => (78, 44),
            Layer::Npc => (95, 20),
            Layer::AreaIdSc => (81, 4),
            Layer::PrBoundary => (235, 4),
        }
    }
    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Poly => "poly",
            Layer::Licon => "licon",
            Layer::Li => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Hvtp => "hvtp",
            Layer::Npc => "npc",
            Layer::AreaIdSc => "areaid.standardc",
            Layer::PrBoundary => "prBoundary",
        }
    }
}

/// An axis-aligned rectangle, corners in nm, x0 < x1 and y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// A rectangle centred on (x, y) with half sizes hx, hy.
    pub fn centred(x: i64, y: i64, hx: i64, hy: i64) -> Rect {
        Rect::new(x - hx, y - hy, x + hx, y + hy)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn hull(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    /// Interiors overlap.
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Overlap or share an edge of positive length (they form one polygon).
    pub fn touches(&self, o: &Rect) -> bool {
        let x_ov = self.x1.min(o.x1) - self.x0.max(o.x0);
        let y_ov = self.y1.min(o.y1) - self.y0.max(o.y0);
        (x_ov >= 0 && y_ov > 0) || (x_ov > 0 && y_ov >= 0)
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    pub fn intersection(&self, o: &Rect) -> Option<Rect> {
        let r = Rect { x0: self.x0.max(o.x0), y0: self.y0.max(o.y0), x1: self.x1.min(o.x1), y1: self.y1.min(o.y1) };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }
    /// Euclidean distance between the two rectangles (0 if they touch or overlap), squared.
    pub fn dist2(&self, o: &Rect) -> i64 {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0);
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0);
        dx * dx + dy * dy
    }
    /// Closer than `space` (Euclidean) without touching: a spacing violation if both are drawn.
    pub fn too_close(&self, o: &Rect, space: i64) -> bool {
        !self.touches(o) && self.dist2(o) < space * space
    }
    /// The region strictly between two rectangles that do not touch: what must be filled for them to merge.
    pub fn gap(&self, o: &Rect) -> Rect {
        let (gx0, gx1) = if self.x1 <= o.x0 {
            (self.x1, o.x0)
        } else if o.x1 <= self.x0 {
            (o.x1, self.x0)
        } else {
            (self.x0.max(o.x0), self.x1.min(o.x1))
        };
        let (gy0, gy1) = if self.y1 <= o.y0 {
            (self.y1, o.y0)
        } else if o.y1 <= self.y0 {
            (o.y1, self.y0)
        } else {
            (self.y0.max(o.y0), self.y1.min(o.y1))
        };
        Rect { x0: gx0, y0: gy0, x1: gx1, y1: gy1 }
    }
    /// This rectangle minus another, as up to four disjoint rectangles.
    pub fn subtract(&self, o: &Rect) -> Vec<Rect> {
        let Some(i) = self.intersection(o) else { return vec![*self] };
        let mut out = Vec::new();
        if self.y0 < i.y0 {
            out.push(Rect { x0: self.x0, y0: self.y0, x1: self.x1, y1: i.y0 });
        }
        if i.y1 < self.y1 {
            out.push(Rect { x0: self.x0, y0: i.y1, x1: self.x1, y1: self.y1 });
        }
        if self.x0 < i.x0 {
            out.push(Rect { x0: self.x0, y0: i.y0, x1: i.x0, y1: i.y1 });
        }
        if i.x1 < self.x1 {
            out.push(Rect { x0: i.x1, y0: i.y0, x1: self.x1, y1: i.y1 });
        }
        out
    }
    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
}

/// Relation of two same-layer shapes under a spacing and a width rule.
#[derive(Debug, PartialEq, Eq, Clone, Copy)]
pub enum Near {
    /// Overlap or share an edge at least a min. width long: one clean polygon.
    Joined,
    /// Closer than the spacing rule, or joined only through a neck narrower than the width
    /// rule: different nets clash, and one net needs a filler.
    Close,
    Apart,
}

pub fn near(a: &Rect, b: &Rect, space: i64, width: i64) -> Near {
    let x_ov = a.x1.min(b.x1) - a.x0.max(b.x0);
    let y_ov = a.y1.min(b.y1) - a.y0.max(b.y0);
    if (x_ov >= width && y_ov >= 0) || (y_ov >= width && x_ov >= 0) {
        Near::Joined
    } else if a.touches(b) || a.dist2(b) < space * space {
        Near::Close
    } else {
        Near::Apart
    }
}

/// Two same-layer shapes of one polygon that sit closer than a spacing rule: is the gap
/// between them filled, so that no two edges of the polygon face each other across it?
/// A gap of no area (corner to corner) is filled by one shape that holds it and touches both.
pub fn gap_filled(a: &Rect, b: &Rect, rects: &[Rect]) -> bool {
    let g = a.gap(b);
    if g.width() == 0 || g.height() == 0 {
        rects.iter().any(|c| c.contains(&g) && c.touches(a) && c.touches(b))
    } else {
        covered(&g, rects)
    }
}

/// `rects` minus every rectangle of `cut`, as disjoint rectangles.
pub fn subtract_all(rects: &[Rect], cut: &[Rect]) -> Vec<Rect> {
    let mut cur: Vec<Rect> = rects.to_vec();
    for c in cut {
        cur = cur.iter().flat_map(|r| r.subtract(c)).collect();
    }
    cur
}

/// Is `r` fully covered by the union of `by`?
pub fn covered(r: &Rect, by: &[Rect]) -> bool {
    subtract_all(&[*r], by).is_empty()
}

/// Groups of rectangles that touch one another (the polygons of one layer).
pub fn components(rects: &[Rect]) -> Vec<Vec<usize>> {
    let n = rects.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut Vec<usize>, i: usize) -> usize {
        let mut i = i;
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for i in 0..n {
        for j in i + 1..n {
            if rects[i].touches(&rects[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                if a != b {
                    parent[a] = b;
                }
            }
        }
    }
    let mut groups: std::collections::BTreeMap<usize, Vec<usize>> = Default::default();
    for i in 0..n {
        let r = find(&mut parent, i);
        groups.entry(r).or_default().push(i);
    }
    groups.into_values().collect()
}

/// Area of the union of rectangles (exact, by subtracting what earlier ones cover).
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut total = 0;
    for (i, r) in rects.iter().enumerate() {
        total += subtract_all(&[*r], &rects[..i]).iter().map(|p| p.area()).sum::<i64>();
    }
    total
}

/// A labelled shape of the finished cell: layer, rectangle and (for conductors) the net it carries.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// Format nm as um with three decimals (writers and messages).
pub fn um(nm: i64) -> String {
    let s = if nm < 0 { "-" } else { "" };
    let a = nm.abs();
    format!("{}{}.{:03}", s, a / 1000, a % 1000)
}

/// Holes of the union of rectangles: each as the list of rectangles (cells of the compressed
/// grid of all edges) it is made of.  A hole is a bounded region of the plane no rectangle covers.
pub fn holes(rects: &[Rect]) -> Vec<Vec<Rect>> {
    if rects.is_empty() {
        return Vec::new();
    }
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let mut covered = vec![false; nx * ny];
    for r in rects {
        let i0 = xs.binary_search(&r.x0).unwrap();
        let i1 = xs.binary_search(&r.x1).unwrap();
        let j0 = ys.binary_search(&r.y0).unwrap();
        let j1 = ys.binary_search(&r.y1).unwrap();
        for i in i0..i1 {
            for j in j0..j1 {
                covered[i * ny + j] = true;
            }
        }
    }
    // Flood the uncovered cells from the border; the ones left are holes.
    let mut seen = vec![false; nx * ny];
    let mut out = Vec::new();
    for pass in 0..2 {
        for i in 0..nx {
            for j in 0..ny {
                let border = i == 0 || j == 0 || i == nx - 1 || j == ny - 1;
                if covered[i * ny + j] || seen[i * ny + j] || (pass == 0 && !border) {
                    continue;
                }
                let mut cells = Vec::new();
                let mut stack = vec![(i, j)];
                seen[i * ny + j] = true;
                while let Some((a, b)) = stack.pop() {
                    cells.push(Rect { x0: xs[a], y0: ys[b], x1: xs[a + 1], y1: ys[b + 1] });
                    let nb = [(a.wrapping_sub(1), b), (a + 1, b), (a, b.wrapping_sub(1)), (a, b + 1)];
                    for (c, d) in nb {
                        if c < nx && d < ny && !covered[c * ny + d] && !seen[c * ny + d] {
                            seen[c * ny + d] = true;
                            stack.push((c, d));
                        }
                    }
                }
                if pass == 1 {
                    out.push(cells);
                }
            }
        }
    }
    out
}
