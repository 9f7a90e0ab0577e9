// The op-amp: a folded-cascode first stage with split demodulating choppers and split sinks,
// and a Miller-compensated common-source second stage whose loads the SC CMFB sets.

use super::choices::{self, DRIVER, FOLD_RATIO, INPUT_PAIR, LOAD, NMOS_CASCODE, PMOS_CASCODE, SINK, SOURCE, TAIL};
use super::device::{Device, Resistor};
use crate::gmid::{BOLTZMANN, Finger, Table};
use crate::spec::InputPairSpec;
use anyhow::{Context, Result, bail};
use std::cell::Cell;

/// Widest input-pair finger; wider fingers make the pair's rows long against the guard ring's reach
pub const PAIR_MAX_FINGER_UM: f64 = 4.0;
pub const PAIR_MIN_FINGER_UM: f64 = 1.24;

#[derive(Clone, Debug, PartialEq)]
pub struct Opamp {
    pub pair: Device, // M1a, M1b
    pub pair_layout: InputPairSpec,
    pub tail: Device,         // M0
    pub source: Device,       // M3a, M3b
    pub pmos_cascode: Device, // M4a, M4b
    pub nmos_cascode: Device, // M5a, M5b
    pub sink_half: Device,    // M8a1, M8a2, M8b1, M8b2
    pub driver: Device,       // M6a, M6b
    pub load: Device,         // M7a, M7b
    pub miller_f: f64,        // C_c of the Miller compensation, each side
    pub nulling: Resistor,    // R_z, each side
    pub cmfb_sense_f: f64,
    pub cmfb_switched_f: f64,
}

/// One stage of a common-mode loop and whether it inverts the common mode
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Step {
    pub through: &'static str,
    pub inverts: bool,
}

/// A common-mode loop of the op-amp, traced from the node it controls back to itself
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CommonModeLoop {
    pub name: &'static str,
    pub steps: &'static [Step],
}

impl CommonModeLoop {
    pub fn inversions(&self) -> usize {
        self.steps.iter().filter(|step| step.inverts).count()
    }
}

/// Both common-mode loops. A loop with an even number of inversions is positive feedback, which is
/// why the passive SC CMFB (gain +1) acts on the second stage and not on the first.
pub const COMMON_MODE_LOOPS: [CommonModeLoop; 2] = [
    CommonModeLoop {
        name: "first stage: split sinks",
        steps: &[Step {
            through: "first-stage outputs to the sinks' gates, whose current pulls the outputs down",
            inverts: true,
        }],
    },
    CommonModeLoop {
        name: "second stage: SC CMFB",
        steps: &[
            Step {
                through: "outputs to the control node through the sense capacitors, a gain of +1",
                inverts: false,
            },
            Step {
                through: "control node to the pfet loads' gates, whose current pushes the outputs up",
                inverts: true,
            },
        ],
    },
];

/// Thermal noise per unit current of the first stage's devices at the design corner, A^2/Hz per A
#[derive(Clone, Copy, Debug)]
pub struct NoisePerCurrent {
    pub pair: f64,
    pub source: f64,
    pub sink: f64,
}

/// Input-pair current per side that meets the op-amp's share of the noise target
pub fn pair_current(noise: &NoisePerCurrent, target_v2_per_hz: f64) -> f64 {
    let g = INPUT_PAIR.gm_id;
    let per_side = noise.pair + noise.source * (1.0 + FOLD_RATIO) + noise.sink * FOLD_RATIO;
    2.0 * per_side / (g * g * target_v2_per_hz)
}

/// Thermal noise of the input chopper's two series switches, V^2/Hz differential
pub fn chopper_noise(temp_c: f64, ohms: f64) -> f64 {
    2.0 * 4.0 * BOLTZMANN * (temp_c + 273.15) * ohms
}

/// Splits a total pair width into an even number of fingers per device for the common-centroid array
pub fn pair_layout(width_um: f64, length_um: f64) -> Result<InputPairSpec> {
    for fingers in (4..=crate::spec::MAX_FINGERS).step_by(4) {
        let finger = super::device::snap_um(width_um / fingers as f64);
        if finger <= PAIR_MAX_FINGER_UM {
            return InputPairSpec::from_um("sizing", finger.max(PAIR_MIN_FINGER_UM), length_um, fingers);
        }
    }
    bail!("the input pair needs {width_um:.1} um, more than the array draws")
}

/// First-stage devices, sized at the design corner for the pair current
#[derive(Clone, Debug, PartialEq)]
pub struct FirstStage {
    pub pair: Device,
    pub pair_layout: InputPairSpec,
    pub tail: Device,
    pub source: Device,
    pub pmos_cascode: Device,
    pub nmos_cascode: Device,
    pub sink_half: Device,
}

pub fn first_stage(table: &Table, pair_current: f64) -> Result<FirstStage> {
    let ic = FOLD_RATIO * pair_current;
    let i3 = pair_current + ic;

    // The pair is sized at the finger width of its common-centroid array
    let layout = Cell::new(None);
    let (name, role) = ("M1", "input pair");
    let pair = Device::sized_with(name, role, INPUT_PAIR, table, pair_current, (1.0, 0.4), |width_um| {
        let array = pair_layout(width_um, INPUT_PAIR.length_um)?;
        layout.set(Some(array));
        Ok(Device {
            finger_width_um: array.finger_width_nm as f64 / 1000.0,
            fingers: array.fingers,
            length_um: array.length_nm as f64 / 1000.0,
            ..Device::with_width(name, role, INPUT_PAIR, pair_current, width_um)?
        })
    })?;
    let layout = layout.get().context("the input pair has no array")?;
    let tail = Device::sized("M0", "tail", TAIL, table, 2.0 * pair_current, 0.35, 0.0)?;
    let source = Device::sized("M3", "folding source", SOURCE, table, i3, 0.35, 0.0)?;
    let pmos_cascode = Device::sized("M4", "pfet cascode", PMOS_CASCODE, table, ic, 0.4, 0.25)?;
    let nmos_cascode = Device::sized("M5", "nfet cascode", NMOS_CASCODE, table, ic, 0.4, 0.25)?;
    let sink_half = Device::sized("M8", "split sink half", SINK, table, ic / 2.0, 0.25, 0.0)?;
    Ok(FirstStage {
        pair,
        pair_layout: layout,
        tail,
        source,
        pmos_cascode,
        nmos_cascode,
        sink_half,
    })
}

/// Second-stage devices for a driver current. The loads are drawn in the sources' fingers; the
/// drivers carry the loads' current at the sinks' density, in fingers near the sinks' width, so
/// that the SC CMFB finds the loads at its reference.
pub fn second_stage(first: &FirstStage, driver_current: f64) -> Result<(Device, Device)> {
    let load = Device::with_width(
        "M7",
        "second-stage load",
        LOAD,
        driver_current,
        first.source.width_um() * driver_current / first.source.current_a,
    )?
    .copying(&first.source);
    let sink = &first.sink_half;
    let driver_width = sink.width_um() * load.current_a / sink.current_a;
    let fingers = (driver_width / sink.finger_width_um).round().max(1.0) as usize;
    let driver = Device {
        finger_width_um: super::device::snap_um(driver_width / fingers as f64),
        fingers,
        ..Device::with_width("M6", "second-stage driver", DRIVER, load.current_a, driver_width)?
    };
    Ok((driver, load))
}

impl Device {
    /// The whole width in one finger. The kit draws one threshold per instance whatever its m, so only
    /// the area of a finger lowers the mismatch of a device that lies behind the choppers.
    fn in_one_finger(&self) -> Device {
        Device {
            finger_width_um: super::device::snap_um(self.width_um()),
            fingers: 1,
            ..self.clone()
        }
    }
}

impl FirstStage {
    /// The devices fed from the bias lines, drawn in the fingers of the bias devices they copy
    /// The whole finger counts of the tail and the sources move the currents a little, and the
    /// cascodes and sinks carry what the sources leave over from the pair.
    pub fn on_bias_fingers(self, bias: &super::bias::Bias) -> FirstStage {
        let tail = self.tail.copying(&bias.core_n);
        let source = self.source.copying(&bias.core_p);
        let pair_current = tail.current_a / 2.0;
        let cascode_current = source.current_a - pair_current;
        let carrying = |device: Device, current_a: f64| Device { current_a, ..device };
        FirstStage {
            pair: carrying(self.pair, pair_current),
            nmos_cascode: carrying(self.nmos_cascode.copying(&bias.cascode_n.diode), cascode_current),
            pmos_cascode: carrying(self.pmos_cascode.in_one_finger(), cascode_current),
            sink_half: carrying(self.sink_half, cascode_current / 2.0),
            tail,
            source,
            ..self
        }
    }
}

impl Opamp {
    pub fn assemble(first: FirstStage, driver: Device, load: Device, miller_f: f64, nulling: Resistor) -> Opamp {
        Opamp {
            pair: first.pair,
            pair_layout: first.pair_layout,
            tail: first.tail,
            source: first.source,
            pmos_cascode: first.pmos_cascode,
            nmos_cascode: first.nmos_cascode,
            sink_half: first.sink_half,
            driver,
            load,
            miller_f,
            nulling,
            cmfb_sense_f: choices::CMFB_SENSE_F,
            cmfb_switched_f: choices::CMFB_SWITCHED_F,
        }
    }

    pub fn first_stage(&self) -> FirstStage {
        FirstStage {
            pair: self.pair.clone(),
            pair_layout: self.pair_layout,
            tail: self.tail.clone(),
            source: self.source.clone(),
            pmos_cascode: self.pmos_cascode.clone(),
            nmos_cascode: self.nmos_cascode.clone(),
            sink_half: self.sink_half.clone(),
        }
    }

    pub fn devices(&self) -> Vec<&Device> {
        vec![
            &self.pair,
            &self.tail,
            &self.source,
            &self.pmos_cascode,
            &self.nmos_cascode,
            &self.sink_half,
            &self.driver,
            &self.load,
        ]
    }
}

/// Noise per unit current of the three first-stage roles at the design corner. It is read before
/// the devices have widths, at the widest finger that the generators draw; at a given gm/ID it
/// hardly moves with the finger width.
pub fn noise_per_current(table: &Table) -> Result<NoisePerCurrent> {
    let per = |choice: super::device::Choice, vds: f64, vsb: f64| -> Result<f64> {
        let finger = Finger {
            width_um: super::device::MAX_FINGER_UM,
            length_um: choice.length_um,
        };
        let point = table
            .at_gm_id(choice.mos, finger, choice.gm_id, vds, vsb)
            .context("noise per unit current")?;
        Ok(point.sth / point.id)
    };
    Ok(NoisePerCurrent {
        pair: per(INPUT_PAIR, 1.0, 0.4)?,
        source: per(SOURCE, 0.35, 0.0)?,
        sink: per(SINK, 0.3, 0.0)?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pair_current_follows_the_noise_formula() {
        // With only the pair noisy at 1e-19 A^2/Hz per A, 1e-16 V^2/Hz at gm/ID 22 needs
        // I = 2 * 1e-19 / (484 * 1e-16) = 4.132 uA
        let noise = NoisePerCurrent {
            pair: 1e-19,
            source: 0.0,
            sink: 0.0,
        };
        assert_eq!(INPUT_PAIR.gm_id, 22.0);
        assert!((pair_current(&noise, 1e-16) - 4.1322e-6).abs() < 1e-10);
        let noisier = NoisePerCurrent { source: 1e-19, ..noise };
        assert!(pair_current(&noisier, 1e-16) > 2.0 * pair_current(&noise, 1e-16));
    }

    #[test]
    fn chopper_noise_of_two_5k_switches() {
        // 2 * 4kT * 5 kOhm at 300 K = 1.657e-16 V^2/Hz, 12.9 nV/rtHz
        let v2 = chopper_noise(26.85, 5e3);
        assert!((v2 - 1.657e-16).abs() < 0.001e-16, "{v2}");
    }

    #[test]
    fn every_common_mode_loop_has_one_inversion() {
        for cm_loop in COMMON_MODE_LOOPS {
            assert_eq!(cm_loop.inversions(), 1, "{}", cm_loop.name);
        }
        // The plan's rejected case: the passive CMFB on the first stage of two inverting stages
        let rejected = CommonModeLoop {
            name: "SC CMFB on the first stage",
            steps: &[
                Step {
                    through: "sense capacitors",
                    inverts: false,
                },
                Step {
                    through: "first stage",
                    inverts: true,
                },
                Step {
                    through: "second stage",
                    inverts: true,
                },
            ],
        };
        assert_eq!(rejected.inversions(), 2);
    }

    #[test]
    fn pair_splits_into_fingers_in_range() {
        let pair = pair_layout(16.0, 0.5).unwrap();
        assert_eq!(pair.fingers, 4);
        assert_eq!(pair.finger_width_nm, 4000);
        let wide = pair_layout(16.1, 0.5).unwrap();
        assert_eq!(wide.fingers, 8);
        let narrow = pair_layout(1.0, 0.5).unwrap();
        assert_eq!(narrow.finger_width_nm, 1240);
        assert!(pair_layout(300.0, 0.5).is_err());
    }
}
