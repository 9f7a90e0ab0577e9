// A sized transistor and a sized resistor, with the reason for each choice.

use super::corners::Corner;
use crate::gmid::{Mos, PassiveCorner, Passives, Point, Table};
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

/// Rounds a length or width in um up to the 5 nm grid
pub fn snap_um(um: f64) -> f64 {
    let grid = pdk::GRID as f64 / 1000.0;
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
        let point = table
            .at_gm_id(choice.mos, choice.length_um, choice.gm_id, vds, vsb)
            .map_err(|e| e.context(format!("sizing {name} ({role})")))?;
        Device::with_width(name, role, choice, current_a, current_a / point.id)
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

    /// The same total width drawn in fingers of another device's width. The kit's models shift the
    /// threshold with finger width (a 0.51 um pfet finger carries twice the current per um of a
    /// 5 um one), so devices that copy each other's current share one finger width.
    /// The current follows the width at the density the device was sized at.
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

    /// The device's bias point, scaled from per um to the whole device
    pub fn at(&self, table: &Table, vgs: f64, vds: f64, vsb: f64) -> Result<Biased> {
        let point = table
            .at_bias(self.mos, self.length_um, vgs, vds, vsb)
            .map_err(|e| e.context(format!("{} ({})", self.name, self.role)))?;
        Ok(Biased {
            point,
            width_um: self.width_um(),
        })
    }

    /// The bias point that carries a current, with V_GS found from the table
    pub fn carrying(&self, table: &Table, current_a: f64, vds: f64, vsb: f64) -> Result<Biased> {
        let point = table
            .at_current(self.mos, self.length_um, current_a / self.width_um(), vds, vsb)
            .map_err(|e| e.context(format!("{} ({})", self.name, self.role)))?;
        Ok(Biased {
            point,
            width_um: self.width_um(),
        })
    }

    /// A diode-connected device carrying a current
    pub fn diode(&self, table: &Table, current_a: f64, vsb: f64) -> Result<Biased> {
        let point = table
            .diode(self.mos, self.length_um, current_a / self.width_um(), vsb)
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
