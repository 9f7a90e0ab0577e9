// A sized transistor and a sized resistor, with the reason for each choice.

use super::corners::Corner;
use crate::gmid::{Finger, Mos, PassiveCorner, Passives, Point, Table};
use crate::pdk;
use anyhow::{Context, Result, bail};

/// The gm/ID and length chosen for one role of the circuit, at the design corner
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Choice {
    pub mos: Mos,
    pub gm_id: f64,
    pub length_um: f64,
    pub reason: &'static str,
}

/// Widest finger that the generators draw for a device other than the input pair
pub const MAX_FINGER_UM: f64 = 4.0;
pub const MIN_WIDTH_UM: f64 = 0.42;

/// Rounds of sizing in which a device takes the finger width that its own width splits into
pub const FINGER_ROUNDS: usize = 8;

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub role: &'static str,
    pub mos: Mos,
    pub length_um: f64,
    pub finger_width_um: f64,
    pub fingers: usize,
    pub gm_id: f64,     // at the design corner
    pub current_a: f64, // at the design corner
    pub reason: &'static str,
}

fn grid_um() -> f64 {
    pdk::GRID as f64 / 1000.0
}

/// True when two widths in um lie no more than one 5 nm step apart
pub fn within_one_step(a: f64, b: f64) -> bool {
    (a - b).abs() <= grid_um() + 1e-9
}

/// Rounds a length or width in um up to the 5 nm grid
pub fn snap_um(um: f64) -> f64 {
    let grid = grid_um();
    (um / grid - 1e-9).ceil() * grid
}

impl Device {
    pub fn width_um(&self) -> f64 {
        self.finger_width_um * self.fingers as f64
    }

    /// Sizes a device for a current at the design corner from its choice of gm/ID
    pub fn sized(
        name: &'static str,
        role: &'static str,
        choice: Choice,
        table: &Table,
        current_a: f64,
        vds: f64,
        vsb: f64,
    ) -> Result<Device> {
        Device::sized_with(name, role, choice, table, current_a, (vds, vsb), |width_um| {
            Device::with_width(name, role, choice, current_a, width_um)
        })
    }

    /// Sizes a device from its choice of gm/ID at its own finger width, which `draw` gives for a
    /// total width. The first round reads the table's widest finger, and every round after it the
    /// finger of the round before, until the finger drawn is within one 5 nm step of the finger
    /// read; rounding up to the grid can make it alternate between two neighbouring steps.
    pub fn sized_with(
        name: &'static str,
        role: &'static str,
        choice: Choice,
        table: &Table,
        current_a: f64,
        (vds, vsb): (f64, f64),
        draw: impl Fn(f64) -> Result<Device>,
    ) -> Result<Device> {
        let context = || format!("sizing {name} ({role})");
        let widths = table.widths_um(choice.mos);
        let mut finger_width_um = widths[widths.len() - 1];
        let mut read = Vec::new();
        for _ in 0..FINGER_ROUNDS {
            let finger = Finger {
                width_um: finger_width_um,
                length_um: choice.length_um,
            };
            let point = table
                .at_gm_id(choice.mos, finger, choice.gm_id, vds, vsb)
                .map_err(|e| e.context(context()))?;
            let device = draw(current_a / point.id)?;
            if within_one_step(device.finger_width_um, finger_width_um) {
                return Ok(device);
            }
            read.push(format!("{finger_width_um:.3}"));
            finger_width_um = device.finger_width_um;
        }
        bail!(
            "{}: the finger width does not settle in {FINGER_ROUNDS} rounds (read at {} um, then drawn at \
             {finger_width_um:.3} um)",
            context(),
            read.join(", ")
        )
    }

    /// A device of a given total width, split into equal fingers no wider than MAX_FINGER_UM
    pub fn with_width(
        name: &'static str,
        role: &'static str,
        choice: Choice,
        current_a: f64,
        width_um: f64,
    ) -> Result<Device> {
        if !(width_um.is_finite() && width_um > 0.0) {
            bail!("sizing {name} ({role}): width {width_um} um is not a positive number");
        }
        // A device held at the minimum width would leave the density it was sized or mirrored at
        if width_um < MIN_WIDTH_UM - 1e-9 {
            bail!(
                "sizing {name} ({role}): {width_um:.3} um is below the {MIN_WIDTH_UM} um minimum at L = {} um; choose a longer device",
                choice.length_um
            );
        }
        let width = width_um;
        let fingers = (width / MAX_FINGER_UM - 1e-9).ceil().max(1.0) as usize;
        Ok(Device {
            name,
            role,
            mos: choice.mos,
            length_um: choice.length_um,
            finger_width_um: snap_um(width / fingers as f64),
            fingers,
            gm_id: choice.gm_id,
            current_a,
            reason: choice.reason,
        })
    }

    /// A device that copies another's current density, scaled by a current ratio
    pub fn mirrored(
        name: &'static str,
        role: &'static str,
        reference: &Device,
        current_a: f64,
        reason: &'static str,
    ) -> Result<Device> {
        let choice = Choice {
            mos: reference.mos,
            gm_id: reference.gm_id,
            length_um: reference.length_um,
            reason,
        };
        Device::with_width(
            name,
            role,
            choice,
            current_a,
            reference.width_um() * current_a / reference.current_a,
        )
    }

    /// A device that copies the current of a unit of its own gm/ID and length, drawn in the unit's
    /// fingers, as many as carry its current at the unit's current per finger. The kit's models
    /// shift the threshold with finger width (a 0.51 um pfet finger carries twice the current per um
    /// of a 5 um one), so the copy shares the unit's finger width, and its count follows the
    /// currents rather than the widths, which the finger width it was sized at no longer relates.
    pub fn copying(&self, unit: &Device) -> Device {
        let per_finger = unit.current_a / unit.fingers as f64;
        let fingers = (self.current_a / per_finger).round().max(1.0) as usize;
        Device {
            finger_width_um: unit.finger_width_um,
            fingers,
            current_a: per_finger * fingers as f64,
            ..self.clone()
        }
    }

    /// The same total width drawn in fingers of another device's width, for a device that is not a
    /// copy of the other's current, such as the wide device of the bias core. The current follows
    /// the width at the density the device was sized at.
    pub fn on_fingers_of(&self, unit: &Device) -> Device {
        let fingers = (self.width_um() / unit.finger_width_um).round().max(1.0) as usize;
        let width = unit.finger_width_um * fingers as f64;
        Device {
            finger_width_um: unit.finger_width_um,
            fingers,
            current_a: self.current_a * width / self.width_um(),
            ..self.clone()
        }
    }

    /// Drawn width and length of one finger
    pub fn finger(&self) -> Finger {
        Finger {
            width_um: self.finger_width_um,
            length_um: self.length_um,
        }
    }

    /// The device's bias point, scaled from per um to the whole device
    pub fn at(&self, table: &Table, vgs: f64, vds: f64, vsb: f64) -> Result<Biased> {
        let point = table
            .at_bias(self.mos, self.finger(), vgs, vds, vsb)
            .map_err(|e| e.context(format!("{} ({})", self.name, self.role)))?;
        Ok(Biased {
            point,
            width_um: self.width_um(),
        })
    }

    /// The bias point that carries a current, with V_GS found from the table
    pub fn carrying(&self, table: &Table, current_a: f64, vds: f64, vsb: f64) -> Result<Biased> {
        let point = table
            .at_current(self.mos, self.finger(), current_a / self.width_um(), vds, vsb)
            .map_err(|e| e.context(format!("{} ({})", self.name, self.role)))?;
        Ok(Biased {
            point,
            width_um: self.width_um(),
        })
    }

    /// A diode-connected device carrying a current
    pub fn diode(&self, table: &Table, current_a: f64, vsb: f64) -> Result<Biased> {
        let point = table
            .diode(self.mos, self.finger(), current_a / self.width_um(), vsb)
            .map_err(|e| e.context(format!("{} ({})", self.name, self.role)))?;
        Ok(Biased {
            point,
            width_um: self.width_um(),
        })
    }
}

/// One device at one bias: the table's point per um and the device's width
#[derive(Clone, Copy, Debug)]
pub struct Biased {
    pub point: Point,
    pub width_um: f64,
}

impl Biased {
    pub fn id(&self) -> f64 {
        self.point.id * self.width_um
    }
    pub fn gm(&self) -> f64 {
        self.point.gm * self.width_um
    }
    pub fn gds(&self) -> f64 {
        self.point.gds * self.width_um
    }
    pub fn gmb(&self) -> f64 {
        self.point.gmb * self.width_um
    }
    pub fn cgg(&self) -> f64 {
        self.point.cgg * self.width_um
    }
    pub fn cgd(&self) -> f64 {
        self.point.cgd * self.width_um
    }
    /// Thermal drain-current noise, A^2/Hz
    pub fn sth(&self) -> f64 {
        self.point.sth * self.width_um
    }
    /// Flicker drain-current noise at a frequency, A^2/Hz
    pub fn flicker(&self, freq_hz: f64) -> f64 {
        self.point.flicker(freq_hz) * self.width_um
    }
    /// Source or drain junction, which the tables leave out (they are drawn without diffusion areas)
    pub fn junction(&self) -> f64 {
        JUNCTION_F_PER_UM * self.width_um
    }
}

/// Junction capacitance of one source or drain region per um of width: a 0.29 um region at about
/// 1 fF/um2 of area plus its two sides at about 0.3 fF/um
pub const JUNCTION_F_PER_UM: f64 = 0.9e-15;

/// A res_high_po resistor of a kit standard width
#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub name: &'static str,
    pub role: &'static str,
    pub width_um: f64,
    pub length_um: f64,
    pub ohms: f64, // at the design corner
    pub reason: &'static str,
}

impl Resistor {
    /// A resistor of a kit width whose length gives `ohms` at the design corner
    pub fn sized(
        passives: &Passives,
        design: &Corner,
        names: (&'static str, &'static str),
        width_um: f64,
        ohms: f64,
        reason: &'static str,
    ) -> Result<Resistor> {
        let length_um = resistor_length(passives, width_um, ohms, design.passives, design.temp_c)
            .with_context(|| format!("sizing {} ({})", names.0, names.1))?;
        Ok(Resistor {
            name: names.0,
            role: names.1,
            width_um,
            length_um,
            ohms: passives.res_high_po(design.passives, design.temp_c, width_um, length_um)?,
            reason,
        })
    }
}

/// Length of a res_high_po of the given width that has `ohms` at a corner and temperature
pub fn resistor_length(
    passives: &Passives,
    width_um: f64,
    ohms: f64,
    corner: PassiveCorner,
    temp_c: i32,
) -> Result<f64> {
    let (short, long) = (10.0, 20.0);
    let r_short = passives.res_high_po(corner, temp_c, width_um, short)?;
    let r_long = passives.res_high_po(corner, temp_c, width_um, long)?;
    let per_um = (r_long - r_short) / (long - short);
    let length = short + (ohms - r_short) / per_um;
    if !(length.is_finite() && length > 0.0) {
        bail!("no res_high_po of width {width_um} um has {ohms:.0} ohms");
    }
    Ok(snap_um(length))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::{Grid, Process};
    use std::cell::Cell;
    use std::path::Path;

    fn slice() -> Table {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gmid_slice");
        Table::load(&dir, Process::Tt, 27, &Grid::slice()).unwrap()
    }

    fn choice(mos: Mos) -> Choice {
        Choice {
            mos,
            gm_id: 15.0,
            length_um: 0.5,
            reason: "test",
        }
    }

    #[test]
    fn a_sized_device_settles_on_its_own_finger_width() {
        let table = slice();
        // About 7 um of nfet and 17 um of pfet, two and five fingers between the slice's widths
        for (mos, current) in [(Mos::N, 20e-6), (Mos::P, 8e-6)] {
            let device = Device::sized("M", "test", choice(mos), &table, current, 0.9, 0.0).unwrap();
            assert!(device.finger_width_um > 1.0 && device.finger_width_um < 5.0, "{device:?}");
            let point = table.at_gm_id(mos, device.finger(), 15.0, 0.9, 0.0).unwrap();
            let again = Device::with_width("M", "test", choice(mos), current, current / point.id).unwrap();
            assert_eq!(again.fingers, device.fingers);
            assert!((again.finger_width_um - device.finger_width_um).abs() <= 0.005 + 1e-9, "{again:?}");
            let widest = Finger {
                width_um: 5.0,
                length_um: 0.5,
            };
            let at_widest = table.at_gm_id(mos, widest, 15.0, 0.9, 0.0).unwrap();
            assert!((at_widest.id / point.id - 1.0).abs() > 0.01, "{mos:?}: {} and {}", at_widest.id, point.id);
        }
    }

    #[test]
    fn a_copy_counts_its_fingers_by_current() {
        let unit = Device::with_width("MB", "unit", choice(Mos::N), 2e-6, 4.9).unwrap();
        assert_eq!((unit.fingers, unit.finger_width_um), (2, 2.45));
        // Sized at wider fingers, where the same current needed less width per uA
        let copy = Device::with_width("M", "copy", choice(Mos::N), 13.6e-6, 28.0).unwrap().copying(&unit);
        assert_eq!((copy.fingers, copy.finger_width_um), (14, 2.45));
        assert!((copy.current_a - 14e-6).abs() < 1e-15);
        let small = Device::with_width("M", "copy", choice(Mos::N), 0.3e-6, 0.6).unwrap().copying(&unit);
        assert_eq!(small.fingers, 1);
        assert!((small.current_a - 1e-6).abs() < 1e-15);
    }

    #[test]
    fn a_finger_width_that_never_settles_is_refused() {
        let table = slice();
        let flip = Cell::new(false);
        let error = Device::sized_with("M", "test", choice(Mos::N), &table, 20e-6, (0.9, 0.0), |width_um| {
            flip.set(!flip.get());
            let fingers = if flip.get() { 2 } else { 3 };
            Ok(Device {
                finger_width_um: snap_um(width_um / fingers as f64),
                fingers,
                ..Device::with_width("M", "test", choice(Mos::N), 20e-6, width_um)?
            })
        })
        .unwrap_err();
        let message = format!("{error:#}");
        let start = "sizing M (test): the finger width does not settle in 8 rounds (read at 5.000, ";
        assert!(message.starts_with(start), "{message}");
    }

    #[test]
    fn a_finger_narrower_than_the_tables_is_refused() {
        let table = slice();
        // About 0.7 um, one finger between the kit's least width and the slice's narrowest
        let error = Device::sized("M", "test", choice(Mos::N), &table, 2.2e-6, 0.9, 0.0).unwrap_err();
        let message = format!("{error:#}");
        assert!(message.starts_with("sizing M (test): tt_27 nfet: W = 0."), "{message}");
        assert!(message.ends_with(" um is outside the table (1 to 5 um)"), "{message}");
    }

    #[test]
    fn widths_snap_up_to_the_grid() {
        assert!((snap_um(1.0) - 1.0).abs() < 1e-12);
        assert!((snap_um(1.0001) - 1.005).abs() < 1e-12);
        assert!((snap_um(0.4201) - 0.425).abs() < 1e-12);
    }

    #[test]
    fn fingers_stay_within_the_widest() {
        let choice = Choice {
            mos: Mos::N,
            gm_id: 10.0,
            length_um: 1.0,
            reason: "test",
        };
        let device = Device::with_width("M", "test", choice, 1e-6, 8.01).unwrap();
        assert_eq!(device.fingers, 3);
        assert!(device.finger_width_um <= MAX_FINGER_UM);
        assert!(device.width_um() >= 8.01);
        assert!(Device::with_width("M", "test", choice, 1e-6, MIN_WIDTH_UM).is_ok());
        let narrow = Device::with_width("M", "test", choice, 1e-6, 0.415)
            .unwrap_err()
            .to_string();
        assert!(narrow.contains("below the 0.42 um minimum"), "{narrow}");
        assert!(Device::with_width("M", "test", choice, 1e-6, f64::NAN).is_err());
        assert!(Device::with_width("M", "test", choice, 1e-6, -1.0).is_err());
    }
}
