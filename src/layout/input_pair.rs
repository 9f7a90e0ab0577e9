// The input pair: two NMOS devices in a common-centroid array with end dummies, inside a p+ guard ring.

use super::primitives::{self, MosKind, MosRow, gate_bar, gate_bar_height, guard_ring, npc_over};
use super::{Cell, Rect};
use crate::circuit::{Device, Subcircuit, microns};
use crate::pdk::{self, Layer};
use crate::spec::InputPairSpec;
use anyhow::{Result, bail};

pub const PORTS: [&str; 6] = ["gate_a", "gate_b", "drain_a", "drain_b", "tail", "vss"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    A,
    B,
    Dummy,
}

// FLOORPLAN
const RING_CLEARANCE: i64 = 500; // ring metal to the nearest trunk or channel
const TRUNK_WIDTH: i64 = 300;
const TRUNK_SPACE: i64 = 300;
const ZONE_CLEARANCE: i64 = 500; // trunks to the array
const BUS_HEIGHT: i64 = 320; // via enclosure of 85 nm on both sides of a 150 nm via

/// Narrowest finger that fits the three metal 2 buses across a row
pub fn min_finger_width() -> i64 {
    pdk::snap_up(3 * BUS_HEIGHT + 2 * pdk::MET2_SPACE.nm)
}

/// One gate finger: its role and the unit of two fingers that shares its drain
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Finger {
    pub role: Role,
    pub unit: usize,
}

/// Fingers of one row, ABBA in the first row and BAAB in the second, with a dummy at each end
pub fn row_fingers(units_per_device: usize, row: usize) -> Vec<Finger> {
    let units = 2 * units_per_device;
    let mut fingers = vec![Finger {
        role: Role::Dummy,
        unit: units,
    }];
    for unit in 0..units {
        let first = matches!(unit % 4, 0 | 3);
        let role = if first == (row % 2 == 0) { Role::A } else { Role::B };
        fingers.push(Finger { role, unit });
        fingers.push(Finger { role, unit });
    }
    fingers.push(Finger {
        role: Role::Dummy,
        unit: units + 1,
    });
    fingers
}

/// Net of source/drain region j, which lies between fingers j - 1 and j
fn region_net(fingers: &[Finger], j: usize) -> &'static str {
    if j == 0 || j == fingers.len() {
        return "tail";
    }
    let (left, right) = (fingers[j - 1], fingers[j]);
    match (left.unit == right.unit, left.role) {
        (true, Role::A) => "drain_a",
        (true, Role::B) => "drain_b",
        _ => "tail",
    }
}

pub fn schematic(spec: &InputPairSpec) -> Subcircuit {
    let device = |name: &str, drain: &str, gate: &str, m: usize| Device {
        name: name.to_string(),
        model: pdk::NFET.to_string(),
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: "tail".to_string(),
        body: "vss".to_string(),
        width_nm: spec.finger_width_nm,
        length_nm: spec.length_nm,
        multiplier: m,
    };
    let units = spec.fingers / 4;
    let dummies = (0..2)
        .flat_map(|row| row_fingers(units, row))
        .filter(|f| f.role == Role::Dummy)
        .count();
    Subcircuit {
        name: "input_pair".to_string(),
        ports: PORTS.iter().map(|p| p.to_string()).collect(),
        elements: vec![
            device("XA", "drain_a", "gate_a", spec.fingers).into(),
            device("XB", "drain_b", "gate_b", spec.fingers).into(),
            device("XDUMMY", "tail", "vss", dummies).into(),
        ],
    }
}

pub fn layout(spec: &InputPairSpec) -> Result<Cell> {
    let mut cell = Cell::new("input_pair");
    let units = spec.fingers / 4;
    let roles = [row_fingers(units, 0), row_fingers(units, 1)];
    let fingers = roles[0].len();
    let width = spec.finger_width_nm;
    let length = spec.length_nm;

    // vertical stack, from the bottom ring up
    let ring = primitives::ring_width();
    let bar = gate_bar_height();
    let bar_gap = pdk::POLY_ENDCAP.nm + pdk::POLY_SPACE.nm; // diffusion edge to a gate bar
    let head_gap = bar_gap + bar + pdk::POLY_SPACE.nm; // diffusion edge to a dummy contact head
    let outer_channel = head_gap + bar - pdk::POLY_ENCLOSE_LICON_ONE_WAY.nm + pdk::NPC_ENCLOSE_POLY_LICON.nm;
    let middle_channel = 2 * bar_gap + bar;
    let lower_y0 = ring + RING_CLEARANCE + outer_channel;
    let upper_y0 = lower_y0 + width + middle_channel;
    let top = upper_y0 + width + outer_channel + RING_CLEARANCE + ring;

    // horizontal plan: ring, trunks, array, gate trunk, ring
    let trunk_x0 = ring + RING_CLEARANCE;
    let trunk_x = |k: i64| trunk_x0 + k * (TRUNK_WIDTH + TRUNK_SPACE);
    let array_x0 = trunk_x(3) - TRUNK_SPACE + ZONE_CLEARANCE;
    let rows = [
        MosRow {
            kind: MosKind::N,
            width,
            length,
            fingers,
            x0: array_x0,
            y0: upper_y0,
        },
        MosRow {
            kind: MosKind::N,
            width,
            length,
            fingers,
            x0: array_x0,
            y0: lower_y0,
        },
    ];
    let gate_trunk_x0 = rows[0].x1() + ZONE_CLEARANCE;
    let right = gate_trunk_x0 + TRUNK_WIDTH + RING_CLEARANCE + ring;

    // The guard ring is the only tap, so every diffusion point must lie within LU.2 of a row or a
    // column of ring contacts, from which Magic measures. The worst point in x sits midway between
    // the contact columns, and in y at the row edge nearest the middle of the ring.
    let contacts = ring / 2 + pdk::LICON_SIZE.nm / 2;
    let worst = |near: i64, far: i64, spans: &[(i64, i64)]| {
        spans
            .iter()
            .map(|&(low, high)| {
                let point = ((near + far) / 2).clamp(low, high);
                (point - near).min(far - point)
            })
            .max()
            .unwrap_or(i64::MAX)
    };
    let reach_x = worst(contacts, right - contacts, &[(array_x0, rows[0].x1())]);
    let reach_y = worst(
        contacts,
        top - contacts,
        &[(rows[1].y0, rows[1].y1()), (rows[0].y0, rows[0].y1())],
    );
    let reach = reach_x.min(reach_y);
    if reach >= pdk::DIFF_TAP_DISTANCE.nm {
        bail!(
            "input_pair: the array reaches {} um from the guard ring contacts, beyond the {} um of {}; use fewer or narrower fingers",
            microns(reach),
            microns(pdk::DIFF_TAP_DISTANCE.nm),
            pdk::DIFF_TAP_DISTANCE.name
        );
    }

    // DEVICES
    for row in &rows {
        row.draw(&mut cell);
    }

    // GUARD RING
    let ring_metal = guard_ring(&mut cell, MosKind::N, 0, 0, right, top);
    cell.label("vss", ring_metal[2]);
    let ring_li_left = ring_metal[2].on(Layer::Li);
    let ring_li_right = ring_metal[3].on(Layer::Li);

    // GATE BARS
    // The A gates of the upper row are contacted above it, the A gates of the lower row below it,
    // and the B gates of both rows on one bar between them.
    let contacted = |row: usize, role: Role| -> (i64, i64) {
        let gates: Vec<Rect> = roles[row]
            .iter()
            .enumerate()
            .filter(|(_, f)| f.role == role)
            .map(|(i, _)| rows[row].gate(i))
            .collect();
        (
            gates.iter().map(|g| g.x0).min().unwrap(),
            gates.iter().map(|g| g.x1).max().unwrap(),
        )
    };
    let extend_gates = |cell: &mut Cell, row: usize, role: Role, to_y: i64| {
        for (i, f) in roles[row].iter().enumerate() {
            if f.role == role {
                let g = rows[row].gate(i);
                cell.add(Rect::new(
                    Layer::Poly,
                    g.x0,
                    if to_y > g.y1 { g.y1 } else { g.y0 },
                    g.x1,
                    to_y,
                ));
            }
        }
    };

    let top_bar_y0 = rows[0].y1() + bar_gap;
    let middle_bar_y0 = rows[0].y0 - bar_gap - bar;
    let bottom_bar_y0 = rows[1].y0 - bar_gap - bar;

    let (ax0, ax1) = contacted(0, Role::A);
    extend_gates(&mut cell, 0, Role::A, top_bar_y0 + bar);
    let top_metal = gate_bar(&mut cell, ax0, ax1, top_bar_y0);

    let (bx0, bx1) = contacted(0, Role::B);
    let (cx0, cx1) = contacted(1, Role::B);
    extend_gates(&mut cell, 0, Role::B, middle_bar_y0);
    extend_gates(&mut cell, 1, Role::B, middle_bar_y0 + bar);
    let middle_metal = gate_bar(&mut cell, bx0.min(cx0), bx1.max(cx1), middle_bar_y0);
    npc_bar(&mut cell, bx0.min(cx0), bx1.max(cx1), middle_bar_y0);
    cell.add(middle_metal);
    cell.label("gate_b", middle_metal);

    let (dx0, dx1) = contacted(1, Role::A);
    extend_gates(&mut cell, 1, Role::A, bottom_bar_y0);
    let bottom_metal = gate_bar(&mut cell, dx0, dx1, bottom_bar_y0);

    // gate_a: both bars run right to a metal 2 trunk
    let gate_trunk = Rect::new(
        Layer::Met2,
        gate_trunk_x0,
        bottom_metal.y0,
        gate_trunk_x0 + TRUNK_WIDTH,
        top_metal.y1,
    );
    cell.add(gate_trunk);
    for metal in [top_metal, bottom_metal] {
        let run = Rect::new(Layer::Met1, metal.x0, metal.y0, gate_trunk.x1, metal.y1);
        cell.add(run);
        cell.add(Rect::centred(
            Layer::Via,
            (gate_trunk.x0 + gate_trunk.x1) / 2,
            (metal.y0 + metal.y1) / 2,
            pdk::VIA_SIZE.nm,
            pdk::VIA_SIZE.nm,
        ));
    }
    cell.label(
        "gate_a",
        Rect::new(Layer::Met1, top_metal.x0, top_metal.y0, top_metal.x1, top_metal.y1),
    );

    // DUMMY GATES
    // Each dummy gate runs past the gate bar to its own contact head, which is strapped in li to the ring.
    for (row, outward) in [(0usize, 1i64), (1usize, -1i64)] {
        let edge = if outward > 0 { rows[row].y1() } else { rows[row].y0 };
        let head_y0 = if outward > 0 {
            edge + head_gap
        } else {
            edge - head_gap - bar
        };
        let (bar_x0, bar_x1) = contacted(row, Role::A);
        let mut npc_x = (
            bar_x0 + pdk::POLY_ENCLOSE_LICON_ONE_WAY.nm,
            bar_x1 - pdk::POLY_ENCLOSE_LICON_ONE_WAY.nm,
        );
        let mut has_dummy = false;
        for (i, f) in roles[row].iter().enumerate() {
            if f.role != Role::Dummy {
                continue;
            }
            let g = rows[row].gate(i);
            let xc = (g.x0 + g.x1) / 2;
            let head_width = length.max(pdk::LICON_SIZE.nm + 2 * pdk::POLY_ENCLOSE_LICON_ONE_WAY.nm);
            let head = Rect::centred(Layer::Poly, xc, head_y0 + bar / 2, head_width, bar);
            cell.add(head);
            cell.add(Rect::new(
                Layer::Poly,
                g.x0,
                edge,
                g.x1,
                if outward > 0 { head.y1 } else { head.y0 },
            ));
            let licon = Rect::centred(
                Layer::Licon,
                xc,
                head_y0 + bar / 2,
                pdk::LICON_SIZE.nm,
                pdk::LICON_SIZE.nm,
            );
            cell.add(licon);
            let strap_x = if xc < (ax0 + ax1) / 2 {
                ring_li_left.x0
            } else {
                ring_li_right.x1
            };
            cell.add(Rect::new(
                Layer::Li,
                strap_x.min(head.x0),
                head.y0,
                strap_x.max(head.x1),
                head.y1,
            ));
            npc_x = (npc_x.0.min(licon.x0), npc_x.1.max(licon.x1));
            has_dummy = true;
        }
        let bar_y0 = if outward > 0 { top_bar_y0 } else { bottom_bar_y0 };
        let inset = pdk::POLY_ENCLOSE_LICON_ONE_WAY.nm;
        let (mut y_lo, mut y_hi) = (bar_y0, bar_y0 + bar);
        if has_dummy {
            y_lo = y_lo.min(head_y0);
            y_hi = y_hi.max(head_y0 + bar);
        }
        npc_over(&mut cell, npc_x.0, y_lo + inset, npc_x.1, y_hi - inset);
    }

    // SOURCE AND DRAIN BUSES
    let nets = ["tail", "drain_a", "drain_b"];
    let bus_gap = (width - 3 * BUS_HEIGHT) / 2 / pdk::GRID * pdk::GRID;
    let mut trunk_ends: Vec<(i64, i64)> = vec![(i64::MAX, i64::MIN); 3];
    for (r, row) in rows.iter().enumerate() {
        for (k, net) in nets.iter().enumerate() {
            let bus_y0 = row.y1() - (k as i64 + 1) * BUS_HEIGHT - k as i64 * bus_gap;
            let yc = bus_y0 + BUS_HEIGHT / 2;
            let vias: Vec<i64> = (0..=fingers)
                .filter(|j| region_net(&roles[r], *j) == *net)
                .map(|j| row.region_centre(j))
                .collect();
            let last = *vias.iter().max().unwrap();
            let tx = trunk_x(k as i64);
            cell.add(Rect::new(
                Layer::Met2,
                tx - 40,
                bus_y0,
                last + pdk::VIA_SIZE.nm,
                bus_y0 + BUS_HEIGHT,
            ));
            for x in vias.iter().copied().chain([tx + TRUNK_WIDTH / 2]) {
                cell.add(Rect::centred(Layer::Via, x, yc, pdk::VIA_SIZE.nm, pdk::VIA_SIZE.nm));
            }
            trunk_ends[k] = (trunk_ends[k].0.min(yc), trunk_ends[k].1.max(yc));
        }
    }
    for (k, net) in nets.iter().enumerate() {
        let reach = pdk::VIA_SIZE.nm / 2 + pdk::MET1_ENCLOSE_VIA_ONE_WAY.nm;
        let trunk = Rect::new(
            Layer::Met1,
            trunk_x(k as i64),
            trunk_ends[k].0 - reach,
            trunk_x(k as i64) + TRUNK_WIDTH,
            trunk_ends[k].1 + reach,
        );
        cell.add(trunk);
        cell.label(net, trunk);
    }

    Ok(cell)
}

/// NPC over the contacts of one gate bar
fn npc_bar(cell: &mut Cell, x0: i64, x1: i64, bar_y0: i64) {
    let inset = pdk::POLY_ENCLOSE_LICON_ONE_WAY.nm;
    npc_over(
        cell,
        x0 + inset,
        bar_y0 + inset,
        x1 - inset,
        bar_y0 + gate_bar_height() - inset,
    );
}

#[cfg(test)]
mod tests {
    use super::*;

    fn letters(fingers: &[Finger]) -> String {
        fingers
            .iter()
            .map(|f| match f.role {
                Role::A => 'A',
                Role::B => 'B',
                Role::Dummy => 'D',
            })
            .collect()
    }

    #[test]
    fn rows_are_abba_and_baab_with_end_dummies() {
        assert_eq!(letters(&row_fingers(2, 0)), "DAABBBBAAD");
        assert_eq!(letters(&row_fingers(2, 1)), "DBBAAAABBD");
        assert_eq!(letters(&row_fingers(1, 0)), "DAABBD");
        assert_eq!(letters(&row_fingers(1, 1)), "DBBAAD");
    }

    #[test]
    fn drains_sit_inside_units_and_sources_between_them() {
        let row = row_fingers(2, 0);
        let nets: Vec<&str> = (0..=row.len()).map(|j| region_net(&row, j)).collect();
        assert_eq!(
            nets,
            [
                "tail", "tail", "drain_a", "tail", "drain_b", "tail", "drain_b", "tail", "drain_a", "tail", "tail"
            ]
        );
    }

    #[test]
    fn schematic_counts_every_drawn_finger() {
        let spec = InputPairSpec {
            finger_width_nm: 2000,
            length_nm: 500,
            fingers: 8,
        };
        let text = schematic(&spec).to_spice("test");
        assert!(text.contains("XA drain_a gate_a tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=8"));
        assert!(text.contains("XB drain_b gate_b tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=8"));
        assert!(text.contains("XDUMMY tail vss tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=4"));
    }

    #[test]
    fn layouts_stay_on_grid_over_the_spec_range() {
        for (width, length, fingers) in [(2000, 500, 8), (1250, 150, 4), (1250, 155, 64), (10_000, 1000, 4)] {
            let cell = layout(&InputPairSpec {
                finger_width_nm: width,
                length_nm: length,
                fingers,
            })
            .unwrap();
            cell.validate().unwrap();
        }
    }

    // Hand sums from the floorplan: the row edges nearest the middle lie W + 1.85 um from the top
    // and bottom rows of ring contacts, and the contact columns are a row length plus 4.04 um apart.
    #[test]
    fn tap_reach_limit_sits_at_magic_reach() {
        let pair = |finger_width_nm, length_nm, fingers| {
            layout(&InputPairSpec {
                finger_width_nm,
                length_nm,
                fingers,
            })
        };
        let expected = "reaches 14.915 um from the guard ring contacts, beyond the 14.915 um of LU.2";
        for (inside, beyond) in [
            ((13_060, 1000, 64), (13_065, 1000, 64)),
            ((20_000, 3955, 4), (20_000, 3960, 4)),
        ] {
            pair(inside.0, inside.1, inside.2).unwrap();
            let error = pair(beyond.0, beyond.1, beyond.2).unwrap_err().to_string();
            assert!(error.contains(expected), "{error}");
        }
    }
}
