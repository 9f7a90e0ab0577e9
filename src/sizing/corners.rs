// The corners of the locked specification, the crossings of its ranges, and the design corner.

use crate::gmid::{PassiveCorner, Process};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub process: Process,
    pub temp_c: i32,
    pub vdd: f64,
    pub passives: PassiveCorner,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Design,
    Locked,
    Crossing,
}

const fn corner(name: &'static str, process: Process, temp_c: i32, vdd: f64, passives: PassiveCorner) -> Corner {
    Corner {
        name,
        process,
        temp_c,
        vdd,
        passives,
    }
}

/// Where the sizing sets gm/ID and the current budget
pub const DESIGN: Corner = corner("tt_27", Process::Tt, 27, 1.8, PassiveCorner::Typ);

/// The six corners of the specification, with their names there
pub const LOCKED: [Corner; 6] = [
    corner("tt_cold", Process::Tt, -40, 1.8, PassiveCorner::Typ),
    corner("tt_hot", Process::Tt, 125, 1.8, PassiveCorner::Typ),
    corner("ss_cold", Process::Ss, -40, 1.62, PassiveCorner::High),
    corner("ss_hot", Process::Ss, 125, 1.62, PassiveCorner::High),
    corner("ff_cold", Process::Ff, -40, 1.98, PassiveCorner::Low),
    corner("ff_hot", Process::Ff, 125, 1.98, PassiveCorner::Low),
];

/// Slow and cold at high supply, fast and hot at low supply, and each process with the passives of the other
pub const CROSSINGS: [Corner; 6] = [
    corner("ss_cold_1v98", Process::Ss, -40, 1.98, PassiveCorner::High),
    corner("ff_hot_1v62", Process::Ff, 125, 1.62, PassiveCorner::Low),
    corner("ss_cold_low_rc", Process::Ss, -40, 1.62, PassiveCorner::Low),
    corner("ss_hot_low_rc", Process::Ss, 125, 1.62, PassiveCorner::Low),
    corner("ff_cold_high_rc", Process::Ff, -40, 1.98, PassiveCorner::High),
    corner("ff_hot_high_rc", Process::Ff, 125, 1.98, PassiveCorner::High),
];

/// Where switches are sized: slow, cold and at the lowest supply
pub const SWITCH_CORNER: Corner = LOCKED[2];

/// Every corner that the checks visit, the design corner first
pub fn all() -> Vec<(Kind, Corner)> {
    std::iter::once((Kind::Design, DESIGN))
        .chain(LOCKED.iter().map(|c| (Kind::Locked, *c)))
        .chain(CROSSINGS.iter().map(|c| (Kind::Crossing, *c)))
        .collect()
}

impl PassiveCorner {
    pub fn label(self) -> &'static str {
        match self {
            PassiveCorner::Typ => "typ",
            PassiveCorner::Low => "low",
            PassiveCorner::High => "high",
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn switch_corner_is_slow_cold_and_low_supply() {
        assert_eq!(SWITCH_CORNER.name, "ss_cold");
        assert_eq!(SWITCH_CORNER.vdd, 1.62);
        assert_eq!(SWITCH_CORNER.temp_c, -40);
    }

    #[test]
    fn names_are_unique() {
        let names: std::collections::BTreeSet<_> = all().iter().map(|(_, c)| c.name).collect();
        assert_eq!(names.len(), 13);
    }
}
