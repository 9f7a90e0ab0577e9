// Local gate drivers: one inverter per phase pin and one for rst, each sized for its switches' gates.

use super::Design;
use super::corners::SWITCH_CORNER;
use super::device::{FINGER_ROUNDS, MIN_WIDTH_UM, snap_um, within_one_step};
use super::switches::SWITCH_LENGTH_UM;
use crate::gmid::{Finger, Mos, Tables};
use anyhow::{Result, bail};

/// Longest edge of a switch gate, a tenth of the 50 ns non-overlap, so that one switch is off before the next one turns on
pub const EDGE_S: f64 = 5e-9;

/// Wire from the driver to its switches and the driver's own drain junctions
const WIRING_F: f64 = 30e-15;

/// Widest driver device; past it a second stage would be needed to keep the pin's load small
const MAX_WIDTH_UM: f64 = 40.0;

/// A driver and the switch gates on its output, as (switch role, gates)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Role {
    pub name: &'static str,
    pub input: &'static str,
    pub loads: &'static [(&'static str, usize)],
    pub reason: &'static str,
}

pub const ROLES: [Role; 5] = [
    Role {
        name: "phase 1 driver",
        input: "phi1",
        loads: &[("plate steering", 2), ("C_FB connection", 2), ("C_FB reset", 4)],
        reason: "steers the plates and joins C_FB half a to the summing nodes, and clears half b",
    },
    Role {
        name: "phase 2 driver",
        input: "phi2",
        loads: &[("plate steering", 2), ("C_FB connection", 2), ("C_FB reset", 4)],
        reason: "swaps the plates and joins C_FB half b to the summing nodes, and clears half a",
    },
    Role {
        name: "delayed phase 1 driver",
        input: "phi1d",
        loads: &[("C_FB connection", 2), ("excitation to V_R", 1), ("C_c drive", 2)],
        reason: "joins C_FB half a to the outputs, lifts the mass to V_R and drops C_c to V_AGND",
    },
    Role {
        name: "delayed phase 2 driver",
        input: "phi2d",
        loads: &[("C_FB connection", 2), ("excitation to V_AGND", 1), ("C_c drive", 2)],
        reason: "joins C_FB half b to the outputs, drops the mass to V_AGND and lifts C_c to V_R",
    },
    Role {
        name: "reset driver",
        input: "rst",
        loads: &[
            ("reset of the summing nodes and outputs", 4),
            ("reset of the plates and C_f", 4),
        ],
        reason: "holds the summing nodes, plates and outputs at V_AGND and shorts C_f while rst is high",
    },
];

#[derive(Clone, Debug, PartialEq)]
pub struct Driver {
    pub role: Role,
    pub nfet_width_um: f64,
    pub pfet_width_um: f64,
    pub length_um: f64,
    pub load_f: f64,
    /// The slower of the two edges at the sized widths
    pub edge_s: f64,
}

/// Current per um of an inverter device of a width at V_GS = vdd and V_DS = vdd / 2, its mean
/// current over an edge, at ss, -40 C and 1.62 V
fn current_per_um(tables: &Tables, mos: Mos, width_um: f64) -> Result<f64> {
    let corner = SWITCH_CORNER;
    let table = tables.get(corner.process, corner.temp_c)?;
    let finger = Finger {
        width_um,
        length_um: SWITCH_LENGTH_UM,
    };
    Ok(table.at_bias(mos, finger, corner.vdd, corner.vdd / 2.0, 0.0)?.id)
}

/// Every driver, sized at ss, -40 C and 1.62 V for the gates of the switches that it turns
pub fn size(design: &Design, tables: &Tables) -> Result<Vec<Driver>> {
    size_roles(design, tables, &ROLES)
}

/// The edge across 80 % of vdd of an inverter device of a width into a load, at ss, -40 C and 1.62 V
pub fn edge_s(tables: &Tables, mos: Mos, width_um: f64, load_f: f64) -> Result<f64> {
    let vdd = SWITCH_CORNER.vdd;
    Ok(0.8 * vdd * load_f / (current_per_um(tables, mos, width_um)? * width_um))
}

/// The width that an inverter device needs for EDGE_S into a load, read at the width it is drawn
/// at, and that drawn width, no less than MIN_WIDTH_UM. The first round reads the tables' widest
/// device, and every round after it the width of the round before, until the width drawn is within
/// one 5 nm step of the width read, and then the wider of the two is drawn.
fn widths_for(tables: &Tables, mos: Mos, load_f: f64) -> Result<(f64, f64)> {
    let table = tables.get(SWITCH_CORNER.process, SWITCH_CORNER.temp_c)?;
    let widths = table.widths_um(mos);
    let mut drawn = widths[widths.len() - 1];
    for _ in 0..FINGER_ROUNDS {
        let needed = drawn * edge_s(tables, mos, drawn, load_f)? / EDGE_S;
        // A width past the widest driver is refused by the caller, before it leaves the tables
        if needed > MAX_WIDTH_UM {
            return Ok((needed, drawn));
        }
        let next = snap_um(needed.max(MIN_WIDTH_UM));
        if within_one_step(next, drawn) {
            let drawn = next.max(drawn);
            return Ok((drawn * edge_s(tables, mos, drawn, load_f)? / EDGE_S, drawn));
        }
        drawn = next;
    }
    bail!(
        "{}: the {} of a driver into {:.0} fF does not settle on a width in {FINGER_ROUNDS} rounds",
        SWITCH_CORNER.name,
        mos.name(),
        load_f * 1e15
    )
}

pub fn size_roles(design: &Design, tables: &Tables, roles: &[Role]) -> Result<Vec<Driver>> {
    let corner = SWITCH_CORNER;
    let table = tables.get(corner.process, corner.temp_c)?;
    roles
        .iter()
        .map(|role| {
            let mut load_f = WIRING_F;
            for &(switch, gates) in role.loads {
                load_f += gates as f64 * design.switch(switch)?.gate_cap(table, corner.vdd)?;
            }
            let (nfet, nfet_width_um) = widths_for(tables, Mos::N, load_f)?;
            let (pfet, pfet_width_um) = widths_for(tables, Mos::P, load_f)?;
            if nfet.max(pfet) > MAX_WIDTH_UM {
                bail!(
                    "{}: {} needs {:.1} um to drive {:.0} fF in {:.0} ns, wider than {} um",
                    corner.name,
                    role.name,
                    nfet.max(pfet),
                    load_f * 1e15,
                    EDGE_S * 1e9,
                    MAX_WIDTH_UM
                );
            }
            Ok(Driver {
                role: *role,
                nfet_width_um,
                pfet_width_um,
                length_um: SWITCH_LENGTH_UM,
                load_f,
                edge_s: EDGE_S * (nfet / nfet_width_um).max(pfet / pfet_width_um),
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_load_is_a_switch_role() {
        let roles: Vec<&str> = super::super::switches::ROLES.iter().map(|r| r.name).collect();
        for driver in ROLES {
            for (switch, gates) in driver.loads {
                assert!(roles.contains(switch), "{}: {switch}", driver.name);
                assert!(*gates > 0);
            }
        }
    }

    #[test]
    fn each_switch_gate_has_one_driver() {
        // every gate of a clocked frontend switch role is driven once; the choppers and the CMFB
        // refresh are driven inside the op-amp
        for role in super::super::switches::ROLES {
            let driven: usize = ROLES
                .iter()
                .flat_map(|d| d.loads.iter())
                .filter(|(switch, _)| *switch == role.name)
                .map(|(_, gates)| gates)
                .sum();
            let expected = match role.name {
                "input chopper"
                | "upper demodulating chopper"
                | "lower demodulating chopper"
                | "CMFB refresh at V_AGND and the outputs"
                | "CMFB refresh at the bias line" => 0,
                _ => role.count,
            };
            assert_eq!(driven, expected, "{}", role.name);
        }
    }
}
