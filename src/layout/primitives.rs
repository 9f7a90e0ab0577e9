// Device generators: MOS rows, contact arrays, gate bars, guard rings and via stacks.

use super::{Cell, Rect};
use crate::pdk::{self, Layer};

/// Cut positions along one axis, centred in [from, to]
pub fn cut_positions(from: i64, to: i64, size: i64, space: i64) -> Vec<i64> {
    if to - from < size {
        return Vec::new();
    }
    let count = (to - from - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let start = from + ((to - from - used) / 2).div_euclid(pdk::GRID) * pdk::GRID;
    (0..count).map(|i| start + i * (size + space)).collect()
}

/// A row of square cuts along x, centred on yc, inside [x0, x1]
pub fn cut_row(layer: Layer, x0: i64, x1: i64, yc: i64, size: i64, space: i64) -> Vec<Rect> {
    cut_positions(x0, x1, size, space)
        .into_iter()
        .map(|x| Rect::new(layer, x, yc - size / 2, x + size, yc - size / 2 + size))
        .collect()
}

/// A column of square cuts along y, centred on xc, inside [y0, y1]
pub fn cut_column(layer: Layer, xc: i64, y0: i64, y1: i64, size: i64, space: i64) -> Vec<Rect> {
    cut_positions(y0, y1, size, space)
        .into_iter()
        .map(|y| Rect::new(layer, xc - size / 2, y, xc - size / 2 + size, y + size))
        .collect()
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    N,
    P,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::N => pdk::NFET,
            MosKind::P => pdk::PFET,
        }
    }

    fn implant(self) -> Layer {
        match self {
            MosKind::N => Layer::Nsdm,
            MosKind::P => Layer::Psdm,
        }
    }
}

/// One diffusion strip with gate fingers on shared source and drain regions
#[derive(Clone, Copy, Debug)]
pub struct MosRow {
    pub kind: MosKind,
    pub width: i64,
    pub length: i64,
    pub fingers: usize,
    pub x0: i64,
    pub y0: i64,
}

impl MosRow {
    /// Width of every source and drain region, set by contact-to-gate spacing
    pub fn region_width() -> i64 {
        let contacted = 2 * pdk::LICON_GATE_SPACE.nm + pdk::LICON_SIZE.nm;
        pdk::snap_up(contacted.max(pdk::DIFF_PAST_GATE.nm) + 2 * pdk::GRID)
    }

    pub fn pitch(&self) -> i64 {
        self.length + Self::region_width()
    }

    pub fn x1(&self) -> i64 {
        self.x0 + self.fingers as i64 * self.pitch() + Self::region_width()
    }

    pub fn y1(&self) -> i64 {
        self.y0 + self.width
    }

    /// Poly finger i across the diffusion, without its end caps
    pub fn gate(&self, i: usize) -> Rect {
        let x = self.x0 + Self::region_width() + i as i64 * self.pitch();
        Rect::new(Layer::Poly, x, self.y0, x + self.length, self.y1())
    }

    /// Source or drain region j, from 0 to fingers
    pub fn region(&self, j: usize) -> Rect {
        let x = self.x0 + j as i64 * self.pitch();
        Rect::new(Layer::Diff, x, self.y0, x + Self::region_width(), self.y1())
    }

    pub fn region_centre(&self, j: usize) -> i64 {
        let r = self.region(j);
        (r.x0 + r.x1) / 2
    }

    /// Width of the metal 1 strap on every region, wide enough to land a via
    pub fn strap_width() -> i64 {
        pdk::VIA_SIZE.nm + 2 * pdk::MET1_ENCLOSE_VIA.nm
    }

    pub fn strap(&self, j: usize) -> Rect {
        Rect::centred(
            Layer::Met1,
            self.region_centre(j),
            (self.y0 + self.y1()) / 2,
            Self::strap_width(),
            self.width,
        )
    }

    /// Diffusion, implant, gates with their end caps, and contacts on every region up to metal 1
    pub fn draw(&self, cell: &mut Cell) {
        let diff = Rect::new(Layer::Diff, self.x0, self.y0, self.x1(), self.y1());
        cell.add(diff);
        cell.add(diff.grown(pdk::IMPLANT_ENCLOSE_DIFF.nm).on(self.kind.implant()));
        if self.kind == MosKind::P {
            cell.add(diff.grown(180).on(Layer::Nwell));
        }
        for i in 0..self.fingers {
            let gate = self.gate(i);
            cell.add(Rect::new(
                Layer::Poly,
                gate.x0,
                gate.y0 - pdk::POLY_ENDCAP.nm,
                gate.x1,
                gate.y1 + pdk::POLY_ENDCAP.nm,
            ));
        }

        let cut_y0 = self.y0 + pdk::DIFF_ENCLOSE_LICON_ONE_WAY.nm;
        let cut_y1 = self.y1() - pdk::DIFF_ENCLOSE_LICON_ONE_WAY.nm;
        for j in 0..=self.fingers {
            let xc = self.region_centre(j);
            cell.extend(cut_column(
                Layer::Licon,
                xc,
                cut_y0,
                cut_y1,
                pdk::LICON_SIZE.nm,
                pdk::LICON_SPACE.nm,
            ));
            cell.add(Rect::new(
                Layer::Li,
                xc - pdk::LI_WIDTH.nm / 2,
                cut_y0 - pdk::LI_ENCLOSE_LICON_ONE_WAY.nm,
                xc - pdk::LI_WIDTH.nm / 2 + pdk::LI_WIDTH.nm,
                cut_y1 + pdk::LI_ENCLOSE_LICON_ONE_WAY.nm,
            ));
            cell.extend(cut_column(
                Layer::Mcon,
                xc,
                cut_y0,
                cut_y1,
                pdk::MCON_SIZE.nm,
                pdk::MCON_SPACE.nm,
            ));
            cell.add(self.strap(j));
        }
    }
}

/// Height of a gate bar: poly around a row of poly contacts
pub fn gate_bar_height() -> i64 {
    pdk::LICON_SIZE.nm + 2 * pdk::POLY_ENCLOSE_LICON_ONE_WAY.nm
}

/// Poly bar joining gate fingers between x0 and x1, contacted up to a metal 1 bar
pub fn gate_bar(cell: &mut Cell, x0: i64, x1: i64, y0: i64) -> Rect {
    let height = gate_bar_height();
    let yc = y0 + height / 2;
    let bar = Rect::new(Layer::Poly, x0, y0, x1, y0 + height);
    cell.add(bar);
    let inset = pdk::POLY_ENCLOSE_LICON_ONE_WAY.nm;
    cell.extend(cut_row(
        Layer::Licon,
        x0 + inset,
        x1 - inset,
        yc,
        pdk::LICON_SIZE.nm,
        pdk::LICON_SPACE.nm,
    ));
    cell.add(bar.on(Layer::Li));
    cell.extend(cut_row(
        Layer::Mcon,
        x0 + inset,
        x1 - inset,
        yc,
        pdk::MCON_SIZE.nm,
        pdk::MCON_SPACE.nm,
    ));
    bar.on(Layer::Met1)
}

/// Cover of nitride poly cut over every poly contact in the box
pub fn npc_over(cell: &mut Cell, x0: i64, y0: i64, x1: i64, y1: i64) {
    let by = pdk::NPC_ENCLOSE_POLY_LICON.nm;
    cell.add(Rect::new(Layer::Npc, x0 - by, y0 - by, x1 + by, y1 + by));
}

/// A closed tap ring from tap up to metal 1; the box is the ring's outer edge
pub fn guard_ring(cell: &mut Cell, kind: MosKind, x0: i64, y0: i64, x1: i64, y1: i64) -> [Rect; 4] {
    let width = ring_width();
    let sides = [
        Rect::new(Layer::Tap, x0, y0, x1, y0 + width),
        Rect::new(Layer::Tap, x0, y1 - width, x1, y1),
        Rect::new(Layer::Tap, x0, y0, x0 + width, y1),
        Rect::new(Layer::Tap, x1 - width, y0, x1, y1),
    ];
    let implant = match kind {
        MosKind::N => Layer::Psdm,
        MosKind::P => Layer::Nsdm,
    };
    let metal_inset = (width - ring_metal_width()) / 2;
    let mut metal = [sides[0]; 4];
    for (k, side) in sides.iter().enumerate() {
        cell.add(*side);
        cell.add(side.grown(pdk::IMPLANT_ENCLOSE_DIFF.nm).on(implant));
        let inner = side.grown(-metal_inset);
        cell.add(inner.on(Layer::Li));
        cell.add(inner.on(Layer::Met1));
        metal[k] = inner.on(Layer::Met1);
    }

    // contacts along each side, clear of the corners
    let c = width / 2;
    for (yc, horizontal) in [(y0 + c, true), (y1 - c, true), (x0 + c, false), (x1 - c, false)] {
        let (from, to) = if horizontal {
            (x0 + width, x1 - width)
        } else {
            (y0 + width, y1 - width)
        };
        for (layer, size, space) in [
            (Layer::Licon, pdk::LICON_SIZE.nm, pdk::LICON_SPACE.nm),
            (Layer::Mcon, pdk::MCON_SIZE.nm, pdk::MCON_SPACE.nm),
        ] {
            let (from, to) = (from + space, to - space);
            if horizontal {
                cell.extend(cut_row(layer, from, to, yc, size, space));
            } else {
                cell.extend(cut_column(layer, yc, from, to, size, space));
            }
        }
    }
    if kind == MosKind::P {
        cell.add(Rect::new(Layer::Nwell, x0 - 180, y0 - 180, x1 + 180, y1 + 180));
    }
    metal
}

/// Tap width of a ring: one contact with the tap's enclosure on both sides
pub fn ring_width() -> i64 {
    pdk::LICON_SIZE.nm + 2 * pdk::TAP_ENCLOSE_LICON_ONE_WAY.nm
}

pub fn ring_metal_width() -> i64 {
    pdk::MCON_SIZE.nm + 2 * (pdk::MET1_ENCLOSE_MCON_ONE_WAY.nm + pdk::GRID)
}

/// Via stack centred on (xc, yc) from `from` up to `to`, with the landing pads each cut needs
pub fn via_stack(cell: &mut Cell, from: Layer, to: Layer, xc: i64, yc: i64) {
    let steps = [
        (
            Layer::Li,
            Layer::Mcon,
            Layer::Met1,
            pdk::MCON_SIZE.nm,
            0,
            pdk::MET1_ENCLOSE_MCON_ONE_WAY.nm,
        ),
        (
            Layer::Met1,
            Layer::Via,
            Layer::Met2,
            pdk::VIA_SIZE.nm,
            pdk::MET1_ENCLOSE_VIA_ONE_WAY.nm,
            pdk::MET2_ENCLOSE_VIA_ONE_WAY.nm,
        ),
    ];
    let mut active = false;
    for (lower, cut, upper, size, lower_enclosure, upper_enclosure) in steps {
        if lower == from {
            active = true;
        }
        if !active {
            continue;
        }
        cell.add(Rect::centred(cut, xc, yc, size, size));
        let lower_pad = (size + 2 * lower_enclosure).max(min_width(lower));
        let upper_pad = (size + 2 * upper_enclosure).max(min_width(upper));
        cell.add(Rect::centred(lower, xc, yc, lower_pad, lower_pad));
        cell.add(Rect::centred(upper, xc, yc, upper_pad, upper_pad));
        if upper == to {
            break;
        }
    }
}

fn min_width(layer: Layer) -> i64 {
    match layer {
        Layer::Li => pdk::LI_PAD.nm,
        Layer::Met1 => pdk::MET1_WIDTH.nm,
        Layer::Met2 => pdk::MET2_WIDTH.nm,
        _ => 0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_are_centred_on_the_grid() {
        assert_eq!(cut_positions(0, 170, 170, 170), vec![0]);
        assert_eq!(cut_positions(0, 169, 170, 170), Vec::<i64>::new());
        assert_eq!(cut_positions(0, 520, 170, 170), vec![5, 345]);
        let cuts = cut_positions(0, 1005, 170, 190);
        assert!(cuts.iter().all(|x| pdk::on_grid(*x)), "{cuts:?}");
        let (left, right) = (cuts[0], 1005 - (cuts[cuts.len() - 1] + 170));
        assert!((left - right).abs() <= pdk::GRID, "{left} {right}");
    }

    #[test]
    fn region_width_meets_contact_and_overhang_rules() {
        let width = MosRow::region_width();
        assert!(width >= 2 * pdk::LICON_GATE_SPACE.nm + pdk::LICON_SIZE.nm);
        assert!(width >= pdk::DIFF_PAST_GATE.nm);
        assert!(pdk::on_grid(width));
    }
}
