use crate::layout::Rect;
use crate::pdk::{self, Layer};
use anyhow::{Result, anyhow};
use std::path::Path;

use nets::{Grid, Joins, Nets, intersection, join_touching, overlaps};
use read::{Shapes, read};

mod nets;
mod read;

const GATE_A: &str = "gate_a";
const GATE_B: &str = "gate_b";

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
