use super::read::Shapes;
use super::{GATE_A, GATE_B, Role, um};
use crate::layout::Rect;
use crate::pdk::{self, Layer};
use std::collections::{BTreeSet, HashMap};

// GEOMETRY
pub(super) fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0.max(b.x0) < a.x1.min(b.x1) && a.y0.max(b.y0) < a.y1.min(b.y1)
}

/// Overlap, or a shared edge of positive length
fn touches(a: &Rect, b: &Rect) -> bool {
    let wide = a.x1.min(b.x1) - a.x0.max(b.x0);
    let high = a.y1.min(b.y1) - a.y0.max(b.y0);
    wide >= 0 && high >= 0 && (wide > 0 || high > 0)
}

pub(super) fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    overlaps(a, b).then(|| Rect::new(a.layer, a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1)))
}

fn contains(r: &Rect, x: i64, y: i64) -> bool {
    r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1
}

/// Union-find over shape indices
pub(super) struct Joins(Vec<usize>);

impl Joins {
    pub(super) fn new(count: usize) -> Joins {
        Joins((0..count).collect())
    }

    fn find(&mut self, k: usize) -> usize {
        let mut root = k;
        while self.0[root] != root {
            root = self.0[root];
        }
        let mut k = k;
        while self.0[k] != root {
            let next = self.0[k];
            self.0[k] = root;
            k = next;
        }
        root
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a] = b;
        }
    }

    /// Class of every member, numbered from zero in order of first appearance
    pub(super) fn classes(&mut self) -> (Vec<usize>, usize) {
        let mut number = HashMap::new();
        let mut class = Vec::with_capacity(self.0.len());
        for k in 0..self.0.len() {
            let root = self.find(k);
            let next = number.len();
            class.push(*number.entry(root).or_insert(next));
        }
        (class, number.len())
    }
}

/// Joins every pair of rectangles that touch, sweeping in x
pub(super) fn join_touching(rects: &[Rect], joins: &mut Joins, same_net: impl Fn(&Rect, &Rect) -> bool) {
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_by_key(|&k| rects[k].x0);
    for (n, &i) in order.iter().enumerate() {
        for &j in &order[n + 1..] {
            if rects[j].x0 > rects[i].x1 {
                break;
            }
            if same_net(&rects[i], &rects[j]) && touches(&rects[i], &rects[j]) {
                joins.join(i, j);
            }
        }
    }
}

/// Cells between the sorted edges of a set of rectangles
pub(super) struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    pub(super) fn new<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Grid {
        let (mut xs, mut ys) = (Vec::new(), Vec::new());
        for r in rects {
            xs.extend([r.x0, r.x1]);
            ys.extend([r.y0, r.y1]);
        }
        for edges in [&mut xs, &mut ys] {
            edges.sort_unstable();
            edges.dedup();
        }
        Grid { xs, ys }
    }

    /// Adds one row of empty cells all round, from which a flood can start
    pub(super) fn framed(mut self) -> Grid {
        for edges in [&mut self.xs, &mut self.ys] {
            if let (Some(&first), Some(&last)) = (edges.first(), edges.last()) {
                edges.insert(0, first - pdk::GRID);
                edges.push(last + pdk::GRID);
            }
        }
        self
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn rows(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    pub(super) fn len(&self) -> usize {
        self.columns() * self.rows()
    }

    pub(super) fn cells(&self, r: &Rect) -> Vec<usize> {
        let (i0, i1) = (
            self.xs.partition_point(|&x| x < r.x0),
            self.xs.partition_point(|&x| x < r.x1),
        );
        let (j0, j1) = (
            self.ys.partition_point(|&y| y < r.y0),
            self.ys.partition_point(|&y| y < r.y1),
        );
        (j0..j1)
            .flat_map(|j| (i0..i1).map(move |i| j * self.columns() + i))
            .collect()
    }

    pub(super) fn bounds(&self, cell: usize) -> (i64, i64, i64, i64) {
        let (i, j) = (cell % self.columns(), cell / self.columns());
        (self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    pub(super) fn frame(&self) -> Vec<usize> {
        let (columns, rows) = (self.columns(), self.rows());
        (0..self.len())
            .filter(|c| {
                let (i, j) = (c % columns, c / columns);
                i == 0 || j == 0 || i + 1 == columns || j + 1 == rows
            })
            .collect()
    }

    /// Open cells reached from the seeds across shared edges (and shared corners with
    /// `corners`), marked in `seen`
    pub(super) fn spread(&self, open: &[bool], seeds: &[usize], seen: &mut [bool], corners: bool) -> Vec<usize> {
        let columns = self.columns();
        let mut stack: Vec<usize> = seeds.iter().copied().filter(|&c| open[c] && !seen[c]).collect();
        for &c in &stack {
            seen[c] = true;
        }
        let mut reached = Vec::new();
        while let Some(c) = stack.pop() {
            reached.push(c);
            let (i, j) = (c % columns, c / columns);
            let mut next = Vec::with_capacity(4);
            if i > 0 {
                next.push(c - 1);
            }
            if i + 1 < columns {
                next.push(c + 1);
            }
            if j > 0 {
                next.push(c - columns);
            }
            if j + 1 < self.rows() {
                next.push(c + columns);
            }
            if corners {
                let (left, right, down, up) = (i > 0, i + 1 < columns, j > 0, j + 1 < self.rows());
                if left && down {
                    next.push(c - columns - 1);
                }
                if right && down {
                    next.push(c - columns + 1);
                }
                if left && up {
                    next.push(c + columns - 1);
                }
                if right && up {
                    next.push(c + columns + 1);
                }
            }
            for n in next {
                if open[n] && !seen[n] {
                    seen[n] = true;
                    stack.push(n);
                }
            }
        }
        reached
    }
}

// NETS
fn conducting(layer: Layer) -> bool {
    matches!(layer, Layer::Poly | Layer::Li | Layer::Met1 | Layer::Met2)
}

fn cut_layers(layer: Layer) -> Option<(Layer, Layer)> {
    match layer {
        Layer::Licon => Some((Layer::Poly, Layer::Li)),
        Layer::Mcon => Some((Layer::Li, Layer::Met1)),
        Layer::Via => Some((Layer::Met1, Layer::Met2)),
        _ => None,
    }
}

pub(super) struct Nets {
    pub(super) shapes: Vec<Rect>,
    pub(super) net: Vec<usize>,
    pub(super) labels: Vec<BTreeSet<String>>,
}

impl Nets {
    pub(super) fn extract(drawn: &Shapes, failures: &mut Vec<String>) -> Nets {
        let shapes: Vec<Rect> = drawn.rects.iter().filter(|r| conducting(r.layer)).copied().collect();
        let mut joins = Joins::new(shapes.len());
        join_touching(&shapes, &mut joins, |a, b| a.layer == b.layer);

        // cuts, with diffusion left out
        for cut in &drawn.rects {
            let Some((lower, upper)) = cut_layers(cut.layer) else {
                continue;
            };
            let landed: Vec<usize> = (0..shapes.len())
                .filter(|&k| (shapes[k].layer == lower || shapes[k].layer == upper) && overlaps(&shapes[k], cut))
                .collect();
            for pair in landed.windows(2) {
                joins.join(pair[0], pair[1]);
            }
        }
        let (net, count) = joins.classes();

        // net names
        let mut labels = vec![BTreeSet::new(); count];
        for text in &drawn.texts {
            let under: BTreeSet<usize> = shapes
                .iter()
                .zip(&net)
                .filter(|(r, _)| r.layer == text.layer && contains(r, text.x, text.y))
                .map(|(_, &n)| n)
                .collect();
            let place = format!(
                "{} at ({}, {}) um",
                text.layer.name(),
                um(text.x as i128, 1),
                um(text.y as i128, 1)
            );
            match under.len() {
                0 => failures.push(format!(
                    "gates: label {} on {place} lies on no {} shape",
                    text.string,
                    text.layer.name()
                )),
                1 => {
                    for n in under {
                        labels[n].insert(text.string.clone());
                    }
                }
                _ => failures.push(format!(
                    "gates: label {} on {place} lies on {} unconnected shapes",
                    text.string,
                    under.len()
                )),
            }
        }
        for name in [GATE_A, GATE_B] {
            let pieces = labels.iter().filter(|names| names.contains(name)).count();
            if pieces > 1 {
                failures.push(format!("gates: {name} labels {pieces} unconnected nets (an open)"));
            }
        }
        for names in labels.iter().filter(|names| names.len() > 1) {
            let names: Vec<&str> = names.iter().map(String::as_str).collect();
            failures.push(format!("gates: labels {} are on one net (a short)", names.join(", ")));
        }
        Nets { shapes, net, labels }
    }

    pub(super) fn role(&self, net: usize) -> Role {
        let names = &self.labels[net];
        match (names.contains(GATE_A), names.contains(GATE_B)) {
            (true, true) => Role::Shorted,
            (true, false) => Role::A,
            (false, true) => Role::B,
            (false, false) => Role::Dummy,
        }
    }

    pub(super) fn describe(&self, net: usize) -> String {
        let names: Vec<&str> = self.labels[net].iter().map(String::as_str).collect();
        if names.is_empty() {
            "an unlabelled net".to_string()
        } else {
            names.join(", ")
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edges_join_and_corners_do_not() {
        let at = |x0, y0, x1, y1| Rect::new(Layer::Met1, x0, y0, x1, y1);
        assert!(touches(&at(0, 0, 10, 10), &at(10, 0, 20, 10)));
        assert!(!touches(&at(0, 0, 10, 10), &at(10, 10, 20, 20)));
        assert!(!touches(&at(0, 0, 10, 10), &at(15, 0, 20, 10)));
    }
}
