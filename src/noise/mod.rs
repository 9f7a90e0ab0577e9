// Input-referred noise of the front end in the z domain, referred to C_S1 - C_S2 as in Table II
// of Zhang and Chan, from the op-amp's .noise densities, its closed-loop bandwidth and the capacitances.

pub mod corners;
pub mod cross_check;

use anyhow::{Result, ensure};
use std::f64::consts::PI;

const BOLTZMANN: f64 = 1.380649e-23;
const KELVIN_AT_0_C: f64 = 273.15;

/// The op-amp's differential input-referred noise from .noise, with the loop it is sampled through
#[derive(Clone, Debug)]
pub struct OpampNoise {
    /// density at the odd harmonics fs, 3 fs, 5 fs, ..., V/rtHz
    pub harmonics: Vec<f64>,
    /// white floor of the spectrum, V/rtHz, also taken above the last harmonic
    pub floor: f64,
    /// closed-loop -3 dB bandwidth of the state that the plates leave, Hz
    pub bandwidth: f64,
}

/// Everything the model needs, in SI units
#[derive(Clone, Debug)]
pub struct NoiseInputs {
    pub temperature_c: f64,
    pub fs: f64,
    /// |V_R - V_AGND|
    pub excitation: f64,
    /// wiring plus C_S0 of each swapped plate
    pub c_plate: f64,
    pub c_f: f64,
    pub c_fb: f64,
    pub c_c: f64,
    /// op-amp input capacitance of each side
    pub c_in: f64,
    pub opamp: OpampNoise,
    /// the band of the input-referred figure, 100 Hz
    pub band: f64,
}

/// One source, input-referred rms in the band, in farads of C_S1 - C_S2
#[derive(Clone, Debug)]
pub struct Term {
    pub name: &'static str,
    pub farads: f64,
}

#[derive(Clone, Debug)]
pub struct Budget {
    pub terms: Vec<Term>,
}

impl Budget {
    pub fn total(&self) -> f64 {
        self.terms.iter().map(|term| term.farads.powi(2)).sum::<f64>().sqrt()
    }

    pub fn term(&self, name: &str) -> Option<f64> {
        self.terms.iter().find(|term| term.name == name).map(|term| term.farads)
    }

    /// Dynamic range for a sine of the given peak of C_S1 - C_S2
    pub fn dynamic_range_db(&self, peak: f64) -> f64 {
        20.0 * (peak / 2f64.sqrt() / self.total()).log10()
    }
}

// TERMS
pub const PLATES: &str = "plates_ktc"; // swapped plates, in both integrators
pub const HALVES: &str = "cfb_halves_ktc";
pub const COMPENSATION: &str = "cc_drive_ktc";
pub const OPAMP_WHITE: &str = "opamp_floor"; // sampled on the plates and the C_FB half
pub const OPAMP_FLICKER: &str = "opamp_excess"; // above the floor at the odd harmonics of fs, sampled
pub const OPAMP_OUTPUT: &str = "opamp_output"; // through the noise gain, straight to the output

fn check(inputs: &NoiseInputs) -> Result<()> {
    let positive = [
        ("fs", inputs.fs),
        ("|V_R - V_AGND|", inputs.excitation),
        ("plate capacitance", inputs.c_plate),
        ("C_f", inputs.c_f),
        ("C_FB", inputs.c_fb),
        ("band", inputs.band),
        ("closed-loop bandwidth", inputs.opamp.bandwidth),
    ];
    for (name, value) in positive {
        ensure!(value.is_finite() && value > 0.0, "{name} = {value} must be positive");
    }
    let not_negative = [
        ("C_c", inputs.c_c),
        ("op-amp input capacitance", inputs.c_in),
        ("noise floor", inputs.opamp.floor),
    ];
    for (name, value) in not_negative {
        ensure!(
            value.is_finite() && value >= 0.0,
            "{name} = {value} must not be negative"
        );
    }
    ensure!(!inputs.opamp.harmonics.is_empty(), "no noise density at fs");
    for (index, &density) in inputs.opamp.harmonics.iter().enumerate() {
        ensure!(
            density.is_finite() && density >= inputs.opamp.floor,
            "noise density {density:.4e} V/rtHz at {} fs is not above the floor {:.4e} V/rtHz",
            2 * index + 1,
            inputs.opamp.floor
        );
    }
    ensure!(
        inputs.temperature_c.is_finite() && inputs.temperature_c > -KELVIN_AT_0_C,
        "temperature {} C is below absolute zero",
        inputs.temperature_c
    );
    ensure!(inputs.band < inputs.fs / 2.0, "band {} Hz reaches fs/2", inputs.band);
    // below fs the loop has not settled by the sampling edge, and the samples are not independent
    ensure!(
        inputs.opamp.bandwidth >= inputs.fs,
        "closed-loop bandwidth {} Hz is below fs = {} Hz",
        inputs.opamp.bandwidth,
        inputs.fs
    );
    Ok(())
}

/// Sum over odd m of 1 / (1 + (m a)^2), a = fs / bandwidth: a one-pole closed loop at the odd harmonics
fn odd_harmonics(a: f64) -> f64 {
    PI / (4.0 * a) * (PI / (2.0 * a)).tanh()
}

/// coth^2(pi / 2a): the loop has not quite settled when the chopper reverses, and what is left of the
/// last half period adds to the sample. It is 1.000 at a = 0.11 and 1.19 at a = 1.
fn unsettled(a: f64) -> f64 {
    (PI / (2.0 * a)).tanh().powi(-2)
}

fn one_pole(m: usize, a: f64) -> f64 {
    1.0 / (1.0 + (m as f64 * a).powi(2))
}

/// The budget at one corner
pub fn budget(inputs: &NoiseInputs) -> Result<Budget> {
    check(inputs)?;
    let kt = BOLTZMANN * (inputs.temperature_c + KELVIN_AT_0_C);

    // per-period variance of the differential charge, white over 0 to fs/2
    let in_band = 2.0 * inputs.band / inputs.fs;
    // differential charge of one period per farad of C_S1 - C_S2
    let signal = 2.0 * inputs.excitation;
    let refer = |variance_per_period: f64| (variance_per_period * in_band).sqrt() / signal;

    // two plates, two edges a period, each charge leaving one integrator and landing in the other
    let plates = refer(2.0 * 2.0 * 4.0 * kt * inputs.c_plate);
    // each C_FB/2 takes a sample when reset and one when released, twice a period on each side
    let halves = refer(2.0 * 2.0 * 2.0 * kt * inputs.c_fb / 2.0);
    // each C_c drive freezes once per edge, twice a period on each side
    let compensation = refer(2.0 * 2.0 * kt * inputs.c_c);

    // the plates and the released C_FB half carry v_id(t1) + v_id(t2) across, and the chopper
    // reverses the op-amp's own noise between the two edges, so only its odd harmonics of fs fold down
    let carried = 2.0 * inputs.c_plate + inputs.c_fb / 2.0;
    let a = inputs.fs / inputs.opamp.bandwidth;
    let floor = inputs.opamp.floor.powi(2);
    let excess: Vec<(usize, f64)> = (inputs.opamp.harmonics.iter().enumerate())
        .map(|(index, density)| (2 * index + 1, density.powi(2) - floor))
        .collect();
    let sampled = |power: f64| (8.0 * carried.powi(2) * inputs.band * power).sqrt() / signal;
    let opamp_white = sampled(floor * odd_harmonics(a) * unsettled(a));
    let opamp_flicker = sampled(excess.iter().map(|&(m, power)| power * one_pole(m, a)).sum::<f64>() * unsettled(a));

    // v_id at the output through the noise gain; the excess folds down with a square wave's weights 8 / (pi m)^2
    let feedback = inputs.c_f + inputs.c_fb / 2.0;
    let noise_gain = (feedback + inputs.c_plate + inputs.c_c + inputs.c_in) / feedback;
    let folded: f64 = excess
        .iter()
        .map(|&(m, power)| 8.0 / (PI * m as f64).powi(2) * power)
        .sum();
    let density = (floor + folded).sqrt();
    let opamp_output = density * inputs.band.sqrt() * noise_gain * inputs.c_fb / signal;

    Ok(Budget {
        terms: vec![
            Term {
                name: PLATES,
                farads: plates,
            },
            Term {
                name: HALVES,
                farads: halves,
            },
            Term {
                name: COMPENSATION,
                farads: compensation,
            },
            Term {
                name: OPAMP_WHITE,
                farads: opamp_white,
            },
            Term {
                name: OPAMP_FLICKER,
                farads: opamp_flicker,
            },
            Term {
                name: OPAMP_OUTPUT,
                farads: opamp_output,
            },
        ],
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const AF: f64 = 1e-18;
    const PF: f64 = 1e-12;
    const NV: f64 = 1e-9;

    /// The plan's numbers at 27 C: 10.1 pF plates, a flat 25 nV/rtHz, 630 kHz noise bandwidth
    fn plan() -> NoiseInputs {
        NoiseInputs {
            temperature_c: 27.0,
            fs: 64e3,
            excitation: 0.5,
            c_plate: 10.1 * PF,
            c_f: 1.0 * PF,
            c_fb: 1.0 * PF,
            c_c: 0.1 * PF,
            c_in: 0.0,
            opamp: OpampNoise {
                harmonics: vec![25.0 * NV; 8],
                floor: 25.0 * NV,
                bandwidth: 630e3 * 2.0 / PI,
            },
            band: 100.0,
        }
    }

    /// 100 nV/rtHz at fs alone, over no floor
    fn fundamental_only(bandwidth: f64) -> NoiseInputs {
        let mut inputs = plan();
        inputs.opamp = OpampNoise {
            harmonics: vec![100.0 * NV, 0.0, 0.0],
            floor: 0.0,
            bandwidth,
        };
        inputs
    }

    fn close(got: f64, hand: f64, tolerance: f64) -> bool {
        (got / hand - 1.0).abs() < tolerance
    }

    #[test]
    fn plate_term_is_46_af_by_hand() {
        // kT = 4.144e-21 J at 300.15 K; sqrt(kT 10.1 pF) = 204.6 aC per edge;
        // 2 plates x 2 edges, each landing in both integrators: 4 x 204.6 = 818.4 aC a period;
        // x sqrt(200 / 64000) = 45.75 aC in 100 Hz, over 2 (V_R - V_AGND) = 1 V
        let plates = budget(&plan()).unwrap().term(PLATES).unwrap();
        assert!(close(plates, 45.75 * AF, 0.002), "{} aF", plates / AF);
    }

    #[test]
    fn halves_and_compensation_by_hand() {
        // C_FB halves: 2 samples x 2 uses x 2 sides x kT x 0.5 pF = 4 kT C_FB, sqrt = 128.7 aC, 7.19 aF in band
        // C_c: 2 edges x 2 sides x kT x 0.1 pF, sqrt = 40.7 aC, 2.28 aF in band
        let budget = budget(&plan()).unwrap();
        assert!(close(budget.term(HALVES).unwrap(), 7.19 * AF, 0.005));
        assert!(close(budget.term(COMPENSATION).unwrap(), 2.275 * AF, 0.005));
    }

    #[test]
    fn sampled_floor_term_by_hand() {
        // v_id = 25 nV x sqrt(630 kHz) = 19.84 uV per edge, carried by 2 x 10.1 + 0.5 = 20.7 pF,
        // two independent edges a period: sqrt(2) x 20.7 pF x 19.84 uV = 580.9 aC, 32.47 aF in band
        let budget = budget(&plan()).unwrap();
        assert!(close(budget.term(OPAMP_WHITE).unwrap(), 32.47 * AF, 0.005));
        assert_eq!(budget.term(OPAMP_FLICKER), Some(0.0));
    }

    #[test]
    fn sampled_excess_term_by_hand() {
        // bandwidth = fs, so fs itself passes with 1/2 of its power, and rho = exp(-pi) = 0.0432 of the
        // last half period is left, ((1 + rho) / (1 - rho))^2 = 1.1888:
        // 8 x (20.7 pF)^2 x 100 Hz x (100 nV)^2 / 2 x 1.1888 = 2.038e-33 C^2, sqrt = 45.14 aC, 45.14 aF over 1 V
        let excess = budget(&fundamental_only(64e3)).unwrap().term(OPAMP_FLICKER).unwrap();
        assert!(close(excess, 45.14 * AF, 0.002), "{} aF", excess / AF);
        // a wide loop passes all of it and has settled
        let wide = budget(&fundamental_only(64e6)).unwrap().term(OPAMP_FLICKER).unwrap();
        assert!(close(wide, 41.40 * 2f64.sqrt() * AF, 0.002), "{} aF", wide / AF);
    }

    #[test]
    fn output_term_by_hand() {
        // noise gain (1.5 + 10.1 + 0.1) / 1.5 = 7.8; 25 nV x 10 x 7.8 = 1.95 uV, over 1 mV/fF
        let output = budget(&plan()).unwrap().term(OPAMP_OUTPUT).unwrap();
        assert!(close(output, 1.95 * AF, 0.005), "{} aF", output / AF);
        // 100 nV at fs folds to sqrt(8) / pi x 100 nV = 90.03 nV: x 10 x 7.8 = 7.02 uV, 7.02 aF
        let folded = budget(&fundamental_only(64e3)).unwrap().term(OPAMP_OUTPUT).unwrap();
        assert!(close(folded, 7.02 * AF, 0.005), "{} aF", folded / AF);
    }

    #[test]
    fn plan_total_and_dynamic_range() {
        // 45.75, 7.19, 2.28, 32.47 and 1.95 aF: 56.6 aF, 61.9 dB for 100 fF peak
        let budget = budget(&plan()).unwrap();
        assert!(close(budget.total(), 56.6 * AF, 0.005), "{} aF", budget.total() / AF);
        assert!((budget.dynamic_range_db(100e-15) - 61.94).abs() < 0.05);
    }

    #[test]
    fn dynamic_range_is_60_db_at_70_7_af() {
        let budget = Budget {
            terms: vec![Term {
                name: PLATES,
                farads: 70.71 * AF,
            }],
        };
        assert!((budget.dynamic_range_db(100e-15) - 60.0).abs() < 0.001);
        let two = Budget {
            terms: vec![
                Term {
                    name: PLATES,
                    farads: 50.0 * AF,
                },
                Term {
                    name: HALVES,
                    farads: 50.0 * AF,
                },
            ],
        };
        assert!((two.dynamic_range_db(100e-15) - 60.0).abs() < 0.001);
    }

    #[test]
    fn every_thermal_term_follows_the_corner_temperature() {
        let mut hot = plan();
        hot.temperature_c = 125.0;
        let mut cold = plan();
        cold.temperature_c = -40.0;
        let ratio = ((125.0 + KELVIN_AT_0_C) / (-40.0 + KELVIN_AT_0_C)).sqrt();
        let (hot, cold) = (budget(&hot).unwrap(), budget(&cold).unwrap());
        for name in [PLATES, HALVES, COMPENSATION] {
            assert!(
                close(hot.term(name).unwrap() / cold.term(name).unwrap(), ratio, 1e-9),
                "{name}"
            );
        }
        assert!(close(
            hot.term(OPAMP_WHITE).unwrap(),
            cold.term(OPAMP_WHITE).unwrap(),
            1e-12
        ));
    }

    #[test]
    fn odd_harmonic_sum_matches_the_closed_form() {
        for a in [0.1, 0.5, 1.0] {
            let direct: f64 = (1..=2_000_001).step_by(2).map(|m| one_pole(m, a)).sum();
            assert!(close(odd_harmonics(a), direct, 1e-5), "{a}");
        }
        // a wide loop: the noise bandwidth over 2 fs
        assert!(close(odd_harmonics(0.01), PI / 2.0 * 100.0 / 2.0, 1e-4));
    }

    #[test]
    fn unsettled_loop_adds_the_last_half_period() {
        let rho = (-PI).exp();
        assert!(close(unsettled(1.0), ((1.0 + rho) / (1.0 - rho)).powi(2), 1e-12));
        assert!(close(unsettled(1.0), 1.1888, 1e-4));
        assert!(close(unsettled(64.0 / 600.0), 1.0, 1e-9));
    }

    #[test]
    fn a_higher_harmonic_counts_less_in_either_place() {
        let mut low = fundamental_only(400e3);
        let mut high = fundamental_only(400e3);
        low.opamp.harmonics = vec![100.0 * NV, 50.0 * NV];
        high.opamp.harmonics = vec![50.0 * NV, 100.0 * NV];
        let (low, high) = (budget(&low).unwrap(), budget(&high).unwrap());
        assert!(low.term(OPAMP_FLICKER).unwrap() > high.term(OPAMP_FLICKER).unwrap());
        assert!(low.term(OPAMP_OUTPUT).unwrap() > high.term(OPAMP_OUTPUT).unwrap());
    }

    #[test]
    fn inputs_just_past_their_limits_are_refused() {
        let run = |change: &dyn Fn(&mut NoiseInputs)| {
            let mut inputs = plan();
            change(&mut inputs);
            budget(&inputs)
        };
        assert!(run(&|i| i.opamp.bandwidth = 64e3).is_ok());
        assert!(run(&|i| i.opamp.bandwidth = 63.99e3).is_err());
        assert!(run(&|i| i.band = 31_999.0).is_ok());
        assert!(run(&|i| i.band = 32_000.0).is_err());
        assert!(run(&|i| i.temperature_c = -273.0).is_ok());
        assert!(run(&|i| i.temperature_c = -273.15).is_err());
        assert!(run(&|i| i.c_c = 0.0).is_ok());
        assert!(run(&|i| i.c_c = -1e-21).is_err());
        assert!(run(&|i| i.c_plate = 0.0).is_err());
        assert!(run(&|i| i.c_fb = f64::NAN).is_err());
        assert!(run(&|i| i.excitation = 0.0).is_err());
        assert!(run(&|i| i.fs = 0.0).is_err());
        assert!(run(&|i| i.opamp.floor = -1e-9).is_err());
        assert!(run(&|i| i.opamp.harmonics.clear()).is_err());
        assert!(run(&|i| i.opamp.harmonics[3] = 24.99 * NV).is_err());
        assert!(run(&|i| i.opamp.harmonics[0] = f64::INFINITY).is_err());
    }
}
