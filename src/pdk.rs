// SKY130 layers and the design rules that our generators draw to. Rule names follow the kit's
// KLayout deck (sky130A_mr.drc) and Magic tech file (sky130A.tech); values are in nm.

pub const GRID: i64 = 5;

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const MIM: &str = "sky130_fd_pr__cap_mim_m3_1";

// LAYERS
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Npc,
    Nsdm,
    Psdm,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
}

pub const LAYERS: [Layer; 13] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Npc,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Licon,
    Layer::Li,
    Layer::Mcon,
    Layer::Met1,
    Layer::Via,
    Layer::Met2,
];

impl Layer {
    /// GDS layer and drawing datatype
    pub fn drawing(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
        }
    }

    /// GDS pin and label datatypes, for the layers that carry ports
    pub fn pin_label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((16, 5)),
            Layer::Met1 => Some((16, 5)),
            Layer::Met2 => Some((16, 5)),
            _ => None,
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        LAYERS.iter().copied().find(|l| l.drawing() == (layer, datatype))
    }

    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Npc => "npc",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Licon => "licon",
            Layer::Li => "li",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
        }
    }
}

// DESIGN RULES
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub nm: i64,
}

const fn rule(name: &'static str, nm: i64) -> Rule {
    Rule { name, nm }
}

pub const POLY_WIDTH: Rule = rule("poly.1a", 150);
pub const POLY_SPACE: Rule = rule("poly.2", 210);
pub const DIFF_PAST_GATE: Rule = rule("poly.7", 250);
pub const POLY_ENDCAP: Rule = rule("poly.8", 130);

pub const LICON_SIZE: Rule = rule("licon.1", 170);
pub const LICON_SPACE: Rule = rule("licon.2", 170);
pub const DIFF_ENCLOSE_LICON_ONE_WAY: Rule = rule("licon.5c", 60);
pub const TAP_ENCLOSE_LICON_ONE_WAY: Rule = rule("licon.7", 120);
pub const POLY_ENCLOSE_LICON_ONE_WAY: Rule = rule("licon.8a", 80);
pub const LICON_GATE_SPACE: Rule = rule("licon.11", 55);
pub const NPC_ENCLOSE_POLY_LICON: Rule = rule("licon.15", 100);

pub const IMPLANT_ENCLOSE_DIFF: Rule = rule("nsd.5a", 125);

pub const LI_WIDTH: Rule = rule("li.1", 170);
/// Smallest square li pad that meets li.6 (0.0561 um2)
pub const LI_PAD: Rule = rule("li.6", 240);
pub const LI_ENCLOSE_LICON_ONE_WAY: Rule = rule("li.5", 80);

pub const MCON_SIZE: Rule = rule("ct.1", 170);
pub const MCON_SPACE: Rule = rule("ct.2", 190);
pub const MET1_WIDTH: Rule = rule("m1.1", 140);
pub const MET1_ENCLOSE_MCON_ONE_WAY: Rule = rule("m1.5", 60);

pub const VIA_SIZE: Rule = rule("via.1a", 150);
pub const MET1_ENCLOSE_VIA: Rule = rule("via.4a", 55);
pub const MET1_ENCLOSE_VIA_ONE_WAY: Rule = rule("via.5a", 85);
pub const MET2_WIDTH: Rule = rule("m2.1", 140);
pub const MET2_SPACE: Rule = rule("m2.2", 140);
pub const MET2_ENCLOSE_VIA_ONE_WAY: Rule = rule("m2.5", 85);

// LU.2 asks for 15 um from n-diffusion to a p-tap. Magic grows the tap contacts by 14.915 um in
// all, so that is the reach the generators keep.
pub const DIFF_TAP_DISTANCE: Rule = rule("LU.2", 14_915);

/// Rounds up to the manufacturing grid
pub fn snap_up(nm: i64) -> i64 {
    (nm + GRID - 1).div_euclid(GRID) * GRID
}

pub fn on_grid(nm: i64) -> bool {
    nm.rem_euclid(GRID) == 0
}
