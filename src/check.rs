use crate::layout::Rect;
use crate::pdk::{self, Layer};
use anyhow::{Result, anyhow, bail};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};
use std::collections::{BTreeSet, HashMap};
use std::path::Path;

const GATE_A: &str = "gate_a";
const GATE_B: &str = "gate_b";
const MAX_READ_PROBLEMS: usize = 20;

pub fn check_layout(gds: &Path, cell: &str) -> Result<String> {
    let shapes = read(gds, cell)?;
    let mut failures = Vec::new();
    let nets = Nets::extract(&shapes, &mut failures);
    let rows = rows(&shapes, &nets);
    let centroids = centroids(&rows, &mut failures);
    check_dummies(&rows, &nets, &mut failures);
    check_ring(&shapes, &rows, &mut failures);

    match centroids {
        Some((a, b)) if failures.is_empty() => Ok(report(gds, cell, &rows, &a, &b)),
        _ => Err(anyhow!("{}", failures.join("\n"))),
    }
}

fn report(gds: &Path, cell: &str, rows: &[Row], a: &Centroid, b: &Centroid) -> String {
    let pair: Vec<&Row> = rows.iter().filter(|r| r.pair()).collect();
    let count = |role: Role| pair.iter().flat_map(|r| &r.gates).filter(|g| g.role == role).count();
    let mut lines = vec![
        format!("{cell} in {}: common-centroid pair passes", gds.display()),
        format!(
            "gates: {} A, {} B, {} dummy",
            count(Role::A),
            count(Role::B),
            count(Role::Dummy)
        ),
    ];
    for row in &pair {
        let pattern: String = row.gates.iter().map(|g| g.role.letter()).collect();
        lines.push(format!("{}: {pattern}", row.name()));
    }
    let others = rows.len() - pair.len();
    if others > 0 {
        lines.push(format!("{others} other diffusion rows hold no A or B gate"));
    }
    lines.push(format!("centroid: A at {}, B at {}", a.show(), b.show()));
    lines.push(format!("guard ring: closed p+ ring around {} pair rows", pair.len()));
    lines.join("\n")
}

// READING
struct Text {
    layer: Layer,
    x: i64,
    y: i64,
    string: String,
}

#[derive(Default)]
struct Shapes {
    rects: Vec<Rect>,
    texts: Vec<Text>,
    problems: Vec<String>,
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Purpose {
    Drawing(Layer),
    Pin,
    Label(Layer),
    Ignored,
}

fn purpose(layer: i16, datatype: i16) -> Purpose {
    if let Some(drawn) = Layer::from_gds(layer, datatype) {
        return Purpose::Drawing(drawn);
    }
    for candidate in pdk::LAYERS {
        if let Some((pin, label)) = candidate.pin_label() {
            if candidate.drawing().0 == layer && datatype == pin {
                return Purpose::Pin;
            }
            if candidate.drawing().0 == layer && datatype == label {
                return Purpose::Label(candidate);
            }
        }
    }
    Purpose::Ignored
}

fn read(path: &Path, cell: &str) -> Result<Shapes> {
    let mut bytes = std::fs::read(path).map_err(|e| anyhow!("gds: cannot read {}: {e}", path.display()))?;
    clear_dates(&mut bytes);

    // gds21 0.2 panics on some malformed records (a string of length zero), so a panic is caught
    // and reported as an unreadable file.
    let library = std::panic::catch_unwind(move || GdsLibrary::from_bytes(bytes))
        .map_err(|_| anyhow!("gds: {} is not a readable GDS (malformed record)", path.display()))?
        .map_err(|e| {
            anyhow!(
                "gds: {} is not a readable GDS ({})",
                path.display(),
                shortened(&format!("{e:?}"))
            )
        })?;

    let db_unit = library.units.db_unit();
    if (db_unit / 1e-9 - 1.0).abs() > 1e-6 {
        bail!(
            "gds: {} has a database unit of {db_unit:e} m, and the check reads 1 nm only",
            path.display()
        );
    }

    let structs: HashMap<&str, &GdsStruct> = library.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let Some(top) = structs.get(cell) else {
        bail!("gds: {} has no structure named {cell}", path.display());
    };
    let mut shapes = Shapes::default();
    let mut stack = vec![cell.to_string()];
    flatten(&structs, top, Transform::IDENTITY, &mut stack, &mut shapes);

    if !shapes.problems.is_empty() {
        let mut lines: Vec<String> = shapes.problems.iter().take(MAX_READ_PROBLEMS).cloned().collect();
        if shapes.problems.len() > MAX_READ_PROBLEMS {
            lines.push(format!(
                "gds: {} more elements cannot be read",
                shapes.problems.len() - MAX_READ_PROBLEMS
            ));
        }
        bail!("{}", lines.join("\n"));
    }
    Ok(shapes)
}

fn shortened(text: &str) -> String {
    match text.char_indices().nth(160) {
        Some((end, _)) => format!("{}...", &text[..end]),
        None => text.to_string(),
    }
}

/// Overwrites the dates of every BGNLIB and BGNSTR record with 2000-01-01 00:00:00
///
/// gds21 0.2 panics on dates that chrono rejects, and some tools write all-zero dates. The check
/// never uses the dates. A walk that loses the record framing stops and leaves the rest to the parser.
fn clear_dates(bytes: &mut [u8]) {
    const BGNLIB: u8 = 0x01;
    const ENDLIB: u8 = 0x04;
    const BGNSTR: u8 = 0x05;
    const DATE: [u16; 6] = [2000, 1, 1, 0, 0, 0];
    let mut at = 0;
    while at + 4 <= bytes.len() {
        let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        if length < 4 || at + length > bytes.len() {
            return;
        }
        let record = bytes[at + 2];
        if record == ENDLIB {
            return;
        }
        if (record == BGNLIB || record == BGNSTR) && length == 28 {
            for (k, value) in DATE.iter().chain(DATE.iter()).enumerate() {
                let field = at + 4 + 2 * k;
                bytes[field..field + 2].copy_from_slice(&value.to_be_bytes());
            }
        }
        at += length;
    }
}

/// An integer placement: rotation by quarter turns, reflection, translation
#[derive(Clone, Copy)]
struct Transform {
    xx: i64,
    xy: i64,
    yx: i64,
    yy: i64,
    dx: i64,
    dy: i64,
}

impl Transform {
    const IDENTITY: Transform = Transform {
        xx: 1,
        xy: 0,
        yx: 0,
        yy: 1,
        dx: 0,
        dy: 0,
    };

    fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        (self.xx * x + self.xy * y + self.dx, self.yx * x + self.yy * y + self.dy)
    }

    /// This placement applied after `inner`
    fn after(&self, inner: &Transform) -> Transform {
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Transform {
            xx: self.xx * inner.xx + self.xy * inner.yx,
            xy: self.xx * inner.xy + self.xy * inner.yy,
            yx: self.yx * inner.xx + self.yy * inner.yx,
            yy: self.yx * inner.xy + self.yy * inner.yy,
            dx,
            dy,
        }
    }

    fn rect(&self, layer: Layer, (x0, y0, x1, y1): (i64, i64, i64, i64)) -> Rect {
        let (ax, ay) = self.apply(x0, y0);
        let (bx, by) = self.apply(x1, y1);
        Rect::new(layer, ax, ay, bx, by)
    }
}

/// Placement of an SREF, which GDS defines as reflection about x, then rotation, then translation
fn placement(strans: Option<&GdsStrans>, origin: &GdsPoint) -> Result<Transform, String> {
    let mut transform = Transform {
        dx: origin.x as i64,
        dy: origin.y as i64,
        ..Transform::IDENTITY
    };
    let Some(strans) = strans else {
        return Ok(transform);
    };
    if strans.abs_mag || strans.abs_angle {
        return Err("uses an absolute magnification or angle".to_string());
    }
    if let Some(mag) = strans.mag.filter(|mag| (mag - 1.0).abs() > 1e-9) {
        return Err(format!("is magnified by {mag}"));
    }
    let angle = strans.angle.unwrap_or(0.0);
    let quarters = angle / 90.0;
    if (quarters - quarters.round()).abs() > 1e-9 {
        return Err(format!("is rotated by {angle} degrees"));
    }
    let (cos, sin) = match (quarters.round() as i64).rem_euclid(4) {
        0 => (1, 0),
        1 => (0, 1),
        2 => (-1, 0),
        _ => (0, -1),
    };
    let flip = if strans.reflected { -1 } else { 1 };
    transform.xx = cos;
    transform.xy = -sin * flip;
    transform.yx = sin;
    transform.yy = cos * flip;
    Ok(transform)
}

fn flatten(
    structs: &HashMap<&str, &GdsStruct>,
    structure: &GdsStruct,
    place: Transform,
    stack: &mut Vec<String>,
    shapes: &mut Shapes,
) {
    let name = &structure.name;
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let kind = purpose(boundary.layer, boundary.datatype);
                if kind == Purpose::Ignored {
                    continue;
                }
                match rectangle(&boundary.xy) {
                    Ok(corners) => {
                        if let Purpose::Drawing(layer) = kind {
                            shapes.rects.push(place.rect(layer, corners));
                        }
                    }
                    Err(why) => shapes.problems.push(format!(
                        "gds: {name}: boundary on {}/{} at {} {why}",
                        boundary.layer,
                        boundary.datatype,
                        at(&boundary.xy)
                    )),
                }
            }
            GdsElement::GdsPath(path) => {
                if purpose(path.layer, path.datatype) != Purpose::Ignored {
                    shapes.problems.push(format!(
                        "gds: {name}: path on {}/{} at {} cannot be read (draw it as rectangles)",
                        path.layer,
                        path.datatype,
                        at(&path.xy)
                    ));
                }
            }
            GdsElement::GdsBox(shape) => {
                if purpose(shape.layer, shape.boxtype) != Purpose::Ignored {
                    shapes.problems.push(format!(
                        "gds: {name}: box element on {}/{} cannot be read",
                        shape.layer, shape.boxtype
                    ));
                }
            }
            GdsElement::GdsNode(node) => {
                if purpose(node.layer, node.nodetype) != Purpose::Ignored {
                    shapes.problems.push(format!(
                        "gds: {name}: node element on {}/{} cannot be read",
                        node.layer, node.nodetype
                    ));
                }
            }
            GdsElement::GdsArrayRef(array) => {
                shapes
                    .problems
                    .push(format!("gds: {name}: array reference to {} cannot be read", array.name));
            }
            GdsElement::GdsTextElem(text) => {
                if let Purpose::Label(layer) = purpose(text.layer, text.texttype) {
                    let (x, y) = place.apply(text.xy.x as i64, text.xy.y as i64);
                    shapes.texts.push(Text {
                        layer,
                        x,
                        y,
                        string: text.string.clone(),
                    });
                }
            }
            GdsElement::GdsStructRef(reference) => {
                let Some(child) = structs.get(reference.name.as_str()) else {
                    shapes
                        .problems
                        .push(format!("gds: {name}: reference to missing cell {}", reference.name));
                    continue;
                };
                if stack.contains(&reference.name) {
                    shapes
                        .problems
                        .push(format!("gds: {name}: reference to {} closes a cycle", reference.name));
                    continue;
                }
                let local = match placement(reference.strans.as_ref(), &reference.xy) {
                    Ok(local) => local,
                    Err(why) => {
                        shapes
                            .problems
                            .push(format!("gds: {name}: reference to {} {why}", reference.name));
                        continue;
                    }
                };
                stack.push(reference.name.clone());
                flatten(structs, child, place.after(&local), stack, shapes);
                stack.pop();
            }
        }
    }
}

fn at(points: &[GdsPoint]) -> String {
    match points.first() {
        Some(p) => format!("({}, {}) um", um(p.x as i128, 1), um(p.y as i128, 1)),
        None => "no point".to_string(),
    }
}

/// Corners of a boundary that is an axis-aligned rectangle of positive area
fn rectangle(xy: &[GdsPoint]) -> Result<(i64, i64, i64, i64), String> {
    let mut points: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    let count = points.len();
    if count < 3 {
        return Err(format!("has only {count} vertices"));
    }
    let edges: Vec<((i64, i64), (i64, i64))> = (0..count).map(|k| (points[k], points[(k + 1) % count])).collect();
    if edges.iter().any(|(a, b)| a.0 != b.0 && a.1 != b.1) {
        return Err("is not Manhattan".to_string());
    }
    let alternating = edges
        .iter()
        .zip(edges.iter().cycle().skip(1))
        .all(|((a, b), (c, d))| (a.1 == b.1) != (c.1 == d.1));
    if count != 4 || !alternating {
        return Err(format!("is not a rectangle ({count} vertices)"));
    }
    let (x0, x1) = (points.iter().map(|p| p.0).min(), points.iter().map(|p| p.0).max());
    let (y0, y1) = (points.iter().map(|p| p.1).min(), points.iter().map(|p| p.1).max());
    match (x0, y0, x1, y1) {
        (Some(x0), Some(y0), Some(x1), Some(y1)) if x1 > x0 && y1 > y0 => Ok((x0, y0, x1, y1)),
        _ => Err("has no area".to_string()),
    }
}

// GEOMETRY
fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0.max(b.x0) < a.x1.min(b.x1) && a.y0.max(b.y0) < a.y1.min(b.y1)
}

/// Overlap, or a shared edge of positive length
fn touches(a: &Rect, b: &Rect) -> bool {
    let wide = a.x1.min(b.x1) - a.x0.max(b.x0);
    let high = a.y1.min(b.y1) - a.y0.max(b.y0);
    wide >= 0 && high >= 0 && (wide > 0 || high > 0)
}

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    overlaps(a, b).then(|| Rect::new(a.layer, a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1)))
}

fn contains(r: &Rect, x: i64, y: i64) -> bool {
    r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1
}

/// Union-find over shape indices
struct Joins(Vec<usize>);

impl Joins {
    fn new(count: usize) -> Joins {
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
    fn classes(&mut self) -> (Vec<usize>, usize) {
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
fn join_touching(rects: &[Rect], joins: &mut Joins, same_net: impl Fn(&Rect, &Rect) -> bool) {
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
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    fn new<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Grid {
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
    fn framed(mut self) -> Grid {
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

    fn len(&self) -> usize {
        self.columns() * self.rows()
    }

    fn cells(&self, r: &Rect) -> Vec<usize> {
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

    fn bounds(&self, cell: usize) -> (i64, i64, i64, i64) {
        let (i, j) = (cell % self.columns(), cell / self.columns());
        (self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    fn frame(&self) -> Vec<usize> {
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
    fn spread(&self, open: &[bool], seeds: &[usize], seen: &mut [bool], corners: bool) -> Vec<usize> {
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

struct Nets {
    shapes: Vec<Rect>,
    net: Vec<usize>,
    labels: Vec<BTreeSet<String>>,
}

impl Nets {
    fn extract(drawn: &Shapes, failures: &mut Vec<String>) -> Nets {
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

    fn role(&self, net: usize) -> Role {
        let names = &self.labels[net];
        match (names.contains(GATE_A), names.contains(GATE_B)) {
            (true, true) => Role::Shorted,
            (true, false) => Role::A,
            (false, true) => Role::B,
            (false, false) => Role::Dummy,
        }
    }

    fn describe(&self, net: usize) -> String {
        let names: Vec<&str> = self.labels[net].iter().map(String::as_str).collect();
        if names.is_empty() {
            "an unlabelled net".to_string()
        } else {
            names.join(", ")
        }
    }
}

// GATES AND ROWS
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    A,
    B,
    Dummy,
    Shorted, // on a net labelled both gate_a and gate_b
}

impl Role {
    fn letter(self) -> char {
        match self {
            Role::A => 'A',
            Role::B => 'B',
            Role::Dummy => 'D',
            Role::Shorted => 'S',
        }
    }
}

struct Gate {
    x0: i64,
    y0: i64,
    x1: i64,
    y1: i64,
    area: i128,
    moment_x: i128, // twice the first moment, so it stays an integer
    moment_y: i128,
    net: usize,
    role: Role,
}

struct Row {
    x0: i64,
    y0: i64,
    x1: i64,
    y1: i64,
    diff: Vec<Rect>,
    gates: Vec<Gate>,
}

impl Row {
    fn horizontal(&self) -> bool {
        self.x1 - self.x0 >= self.y1 - self.y0
    }

    fn pair(&self) -> bool {
        self.gates.iter().any(|g| matches!(g.role, Role::A | Role::B))
    }

    fn name(&self) -> String {
        if self.horizontal() {
            format!("row at y = {} um", um((self.y0 + self.y1) as i128, 2))
        } else {
            format!("row at x = {} um", um((self.x0 + self.x1) as i128, 2))
        }
    }

    fn ends(&self) -> [&'static str; 2] {
        if self.horizontal() {
            ["left", "right"]
        } else {
            ["bottom", "top"]
        }
    }

    fn place(&self, gate: &Gate) -> String {
        if self.horizontal() {
            format!("x = {} um", um((gate.x0 + gate.x1) as i128, 2))
        } else {
            format!("y = {} um", um((gate.y0 + gate.y1) as i128, 2))
        }
    }
}

/// Gates are the connected pieces of poly over diffusion, grouped by the diffusion they sit on
fn rows(drawn: &Shapes, nets: &Nets) -> Vec<Row> {
    let diff: Vec<Rect> = drawn.rects.iter().filter(|r| r.layer == Layer::Diff).copied().collect();
    let mut joins = Joins::new(diff.len());
    join_touching(&diff, &mut joins, |_, _| true);
    let (class, count) = joins.classes();
    let mut groups = vec![Vec::new(); count];
    for (rect, group) in diff.iter().zip(&class) {
        groups[*group].push(*rect);
    }

    let poly: Vec<usize> = (0..nets.shapes.len())
        .filter(|&k| nets.shapes[k].layer == Layer::Poly)
        .collect();
    let mut rows = Vec::new();
    for group in groups {
        let crossing: Vec<usize> = poly
            .iter()
            .copied()
            .filter(|&k| group.iter().any(|d| overlaps(d, &nets.shapes[k])))
            .collect();
        let grid = Grid::new(group.iter().chain(crossing.iter().map(|&k| &nets.shapes[k])));
        let mut in_diff = vec![false; grid.len()];
        for d in &group {
            for c in grid.cells(d) {
                in_diff[c] = true;
            }
        }
        let mut gate_net = vec![None; grid.len()];
        for &k in &crossing {
            for c in grid.cells(&nets.shapes[k]) {
                if in_diff[c] {
                    gate_net[c] = Some(nets.net[k]);
                }
            }
        }

        let member: Vec<bool> = gate_net.iter().map(Option::is_some).collect();
        let mut seen = vec![false; grid.len()];
        let mut gates = Vec::new();
        for (seed, net) in gate_net.iter().enumerate() {
            let Some(net) = *net else {
                continue;
            };
            let cells = grid.spread(&member, &[seed], &mut seen, false);
            if cells.is_empty() {
                continue;
            }
            let mut gate = Gate {
                x0: i64::MAX,
                y0: i64::MAX,
                x1: i64::MIN,
                y1: i64::MIN,
                area: 0,
                moment_x: 0,
                moment_y: 0,
                net,
                role: nets.role(net),
            };
            for c in cells {
                let (x0, y0, x1, y1) = grid.bounds(c);
                let area = (x1 - x0) as i128 * (y1 - y0) as i128;
                gate.area += area;
                gate.moment_x += area * (x0 + x1) as i128;
                gate.moment_y += area * (y0 + y1) as i128;
                (gate.x0, gate.y0, gate.x1, gate.y1) =
                    (gate.x0.min(x0), gate.y0.min(y0), gate.x1.max(x1), gate.y1.max(y1));
            }
            gates.push(gate);
        }

        let mut row = Row {
            x0: group.iter().map(|d| d.x0).min().unwrap_or(0),
            y0: group.iter().map(|d| d.y0).min().unwrap_or(0),
            x1: group.iter().map(|d| d.x1).max().unwrap_or(0),
            y1: group.iter().map(|d| d.y1).max().unwrap_or(0),
            diff: group,
            gates,
        };
        if row.horizontal() {
            row.gates.sort_by_key(|g| (g.x0, g.y0));
        } else {
            row.gates.sort_by_key(|g| (g.y0, g.x0));
        }
        rows.push(row);
    }
    rows.retain(|r| !r.gates.is_empty());
    rows.sort_by_key(|r| (r.y0, r.x0));
    rows
}

// CENTROIDS
#[derive(Default)]
struct Centroid {
    gates: usize,
    area: i128,
    moment_x: i128,
    moment_y: i128,
}

impl Centroid {
    fn add(&mut self, gate: &Gate) {
        self.gates += 1;
        self.area += gate.area;
        self.moment_x += gate.moment_x;
        self.moment_y += gate.moment_y;
    }

    fn show(&self) -> String {
        format!(
            "({}, {}) um",
            um(self.moment_x, 2 * self.area),
            um(self.moment_y, 2 * self.area)
        )
    }
}

/// Whether two centroids, given as moments over areas, lie more than one grid step apart
fn apart(moment_a: i128, area_a: i128, moment_b: i128, area_b: i128) -> bool {
    (moment_a * area_b - moment_b * area_a).abs() > 2 * pdk::GRID as i128 * area_a * area_b
}

fn centroids(rows: &[Row], failures: &mut Vec<String>) -> Option<(Centroid, Centroid)> {
    let (mut a, mut b) = (Centroid::default(), Centroid::default());
    for gate in rows.iter().flat_map(|r| &r.gates) {
        match gate.role {
            Role::A => a.add(gate),
            Role::B => b.add(gate),
            _ => {}
        }
    }
    for (centroid, device, net) in [(&a, "A", GATE_A), (&b, "B", GATE_B)] {
        if centroid.gates == 0 {
            failures.push(format!(
                "gates: device {device} has no gate (no gate is on a net labelled {net})"
            ));
        }
    }
    if a.gates == 0 || b.gates == 0 {
        return None;
    }

    let in_x = apart(a.moment_x, a.area, b.moment_x, b.area);
    let in_y = apart(a.moment_y, a.area, b.moment_y, b.area);
    let axes = match (in_x, in_y) {
        (true, true) => Some("x and y"),
        (true, false) => Some("x"),
        (false, true) => Some("y"),
        (false, false) => None,
    };
    if let Some(axes) = axes {
        failures.push(format!(
            "centroid: A at {} and B at {} are more than {} nm apart in {axes}",
            a.show(),
            b.show(),
            pdk::GRID
        ));
    }
    Some((a, b))
}

// DUMMIES
fn check_dummies(rows: &[Row], nets: &Nets, failures: &mut Vec<String>) {
    for row in rows.iter().filter(|r| r.pair()) {
        for (end, gate) in row.ends().into_iter().zip([row.gates.first(), row.gates.last()]) {
            let Some(gate) = gate else {
                continue;
            };
            if gate.role != Role::Dummy {
                failures.push(format!(
                    "dummies: {} has no dummy at its {end} end (the gate at {} is on {})",
                    row.name(),
                    row.place(gate),
                    nets.describe(gate.net)
                ));
            }
        }
        for gate in row
            .gates
            .iter()
            .filter(|g| g.role == Role::Dummy && nets.labels[g.net].is_empty())
        {
            failures.push(format!(
                "dummies: dummy gate at {} in {} is on an unlabelled net, so it is not tied off",
                row.place(gate),
                row.name()
            ));
        }
    }
}

// GUARD RING
fn check_ring(drawn: &Shapes, rows: &[Row], failures: &mut Vec<String>) {
    let taps: Vec<&Rect> = drawn.rects.iter().filter(|r| r.layer == Layer::Tap).collect();
    let implant: Vec<&Rect> = drawn.rects.iter().filter(|r| r.layer == Layer::Psdm).collect();
    let ring: Vec<Rect> = taps
        .iter()
        .flat_map(|t| implant.iter().filter_map(|p| intersection(t, p)))
        .collect();
    if ring.is_empty() {
        let why = if taps.is_empty() {
            "there is no tap"
        } else {
            "no tap is under psdm"
        };
        failures.push(format!("guard ring: no p+ ring around the pair, {why}"));
        return;
    }
    let pair: Vec<&Row> = rows.iter().filter(|r| r.pair()).collect();
    if pair.is_empty() {
        return;
    }

    // Flood from outside the bounding box through every cell the ring leaves open.
    let grid = Grid::new(ring.iter().chain(pair.iter().flat_map(|r| &r.diff))).framed();
    let mut open = vec![true; grid.len()];
    for piece in &ring {
        for c in grid.cells(piece) {
            open[c] = false;
        }
    }
    let mut outside = vec![false; grid.len()];
    // Tap pieces that meet only at a corner share no diffusion, so the flood passes between them.
    grid.spread(&open, &grid.frame(), &mut outside, true);
    let exposed: Vec<String> = pair
        .iter()
        .filter(|row| row.diff.iter().any(|d| grid.cells(d).into_iter().any(|c| outside[c])))
        .map(|row| row.name())
        .collect();
    if !exposed.is_empty() {
        failures.push(format!(
            "guard ring: no closed p+ ring around the pair's diffusion ({} open to the outside)",
            exposed.join(", ")
        ));
    }
}

/// A length of numerator / denominator nm, printed in um
fn um(numerator: i128, denominator: i128) -> String {
    let text = format!("{:.4}", numerator as f64 / denominator as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn points(corners: &[(i32, i32)]) -> Vec<GdsPoint> {
        GdsPoint::vec(corners)
    }

    #[test]
    fn rectangles_are_read_and_other_boundaries_refused() {
        assert_eq!(
            rectangle(&points(&[(0, 0), (10, 0), (10, 5), (0, 5), (0, 0)])),
            Ok((0, 0, 10, 5))
        );
        assert_eq!(
            rectangle(&points(&[(0, 0), (0, 5), (10, 5), (10, 0)])),
            Ok((0, 0, 10, 5))
        );
        assert!(
            rectangle(&points(&[(0, 0), (10, 0), (5, 5), (0, 0)]))
                .unwrap_err()
                .contains("Manhattan")
        );
        let ell = [(0, 0), (10, 0), (10, 5), (5, 5), (5, 10), (0, 10), (0, 0)];
        assert!(rectangle(&points(&ell)).unwrap_err().contains("not a rectangle"));
        assert!(rectangle(&points(&[(0, 0), (10, 0), (10, 0), (0, 0), (0, 0)])).is_err());
    }

    #[test]
    fn edges_join_and_corners_do_not() {
        let at = |x0, y0, x1, y1| Rect::new(Layer::Met1, x0, y0, x1, y1);
        assert!(touches(&at(0, 0, 10, 10), &at(10, 0, 20, 10)));
        assert!(!touches(&at(0, 0, 10, 10), &at(10, 10, 20, 20)));
        assert!(!touches(&at(0, 0, 10, 10), &at(15, 0, 20, 10)));
    }

    #[test]
    fn placements_compose() {
        let turn = GdsStrans {
            angle: Some(90.0),
            reflected: true,
            ..Default::default()
        };
        let place = placement(Some(&turn), &GdsPoint::new(100, 0)).unwrap();
        assert_eq!(place.apply(10, 20), (120, 10));
        assert_eq!(place.after(&place).apply(10, 20), (110, 120));
        let skew = GdsStrans {
            angle: Some(45.0),
            ..Default::default()
        };
        assert!(placement(Some(&skew), &GdsPoint::new(0, 0)).is_err());
    }
}
