// Equations (1) to (7) of Zhang and Chan, "A low-power switched-capacitor capacitive transducer
// with high resolution" (Section III.B), in the paper's symbols and SI units.

use crate::complex::{Complex, real};
use anyhow::{Result, bail, ensure};
use std::f64::consts::PI;

/// The front end's references and integrator in the paper's symbols
#[derive(Clone, Copy, Debug)]
pub struct Transducer {
    pub v_r: f64,
    pub v_agnd: f64,
    pub c_f: f64,
    pub c_fb: f64,
    /// clock period T = 1/fs
    pub t: f64,
}

/// A signal frequency f against the clock, with z = e^(j 2 pi f T) and s = j 2 pi f
#[derive(Clone, Copy, Debug)]
pub struct Point {
    pub z: Complex,
    pub s: Complex,
}

impl Transducer {
    pub fn new(v_r: f64, v_agnd: f64, c_f: f64, c_fb: f64, fs: f64) -> Result<Transducer> {
        for (name, value) in [("V_R", v_r), ("V_AGND", v_agnd)] {
            ensure!(value.is_finite(), "{name} = {value} is not a voltage");
        }
        ensure!(v_r != v_agnd, "V_R equals V_AGND, so the sensor is not excited");
        for (name, value) in [("C_f", c_f), ("C_FB", c_fb), ("fs", fs)] {
            ensure!(value.is_finite() && value > 0.0, "{name} = {value} must be positive");
        }
        Ok(Transducer {
            v_r,
            v_agnd,
            c_f,
            c_fb,
            t: 1.0 / fs,
        })
    }

    /// The point of a signal at f, which must lie between 0 and fs/2
    pub fn point(&self, f: f64) -> Result<Point> {
        let fs = 1.0 / self.t;
        if !(f.is_finite() && f > 0.0 && f < fs / 2.0) {
            bail!("f = {f} Hz is not between 0 and fs/2 = {} Hz", fs / 2.0);
        }
        let omega = 2.0 * PI * f;
        Ok(Point {
            z: Complex::unit(omega * self.t),
            s: Complex::new(0.0, omega),
        })
    }

    fn excitation(&self) -> f64 {
        self.v_r - self.v_agnd
    }

    /// Equation (1): the charge left over at the + summing node, zero when V_out+ is the solution
    pub fn equation_1(&self, z: Complex, c_s1_minus_c_s2: f64, v_out_plus: Complex) -> Complex {
        real(self.excitation() * c_s1_minus_c_s2)
            + real(self.c_fb) * (v_out_plus - real(self.v_agnd))
            + real(self.c_f) * (v_out_plus - v_out_plus / z)
    }

    /// Equation (2): the same at the - summing node
    pub fn equation_2(&self, z: Complex, c_s1_minus_c_s2: f64, v_out_minus: Complex) -> Complex {
        real(-self.excitation() * c_s1_minus_c_s2)
            + real(self.c_fb) * (v_out_minus - real(self.v_agnd))
            + real(self.c_f) * (v_out_minus - v_out_minus / z)
    }

    /// V_out+(z) that solves equation (1)
    pub fn v_out_plus(&self, z: Complex, c_s1_minus_c_s2: f64) -> Complex {
        self.side(z, -self.excitation() * c_s1_minus_c_s2)
    }

    /// V_out-(z) that solves equation (2)
    pub fn v_out_minus(&self, z: Complex, c_s1_minus_c_s2: f64) -> Complex {
        self.side(z, self.excitation() * c_s1_minus_c_s2)
    }

    fn side(&self, z: Complex, charge: f64) -> Complex {
        let load = real(self.c_fb) + real(self.c_f) * (Complex::ONE - Complex::ONE / z);
        real(self.c_fb * self.v_agnd + charge) / load
    }

    /// Equation (3): V_o1(z), exact
    pub fn equation_3(&self, z: Complex, c_s1_minus_c_s2: f64) -> Complex {
        let ratio = real(self.c_f / self.c_fb);
        real(-2.0 * self.excitation() * c_s1_minus_c_s2 / self.c_fb)
            / (Complex::ONE + (Complex::ONE - Complex::ONE / z) * ratio)
    }

    /// Equation (4): V_out+(s) with z^-1 = 1 - sT
    pub fn equation_4(&self, s: Complex, c_s1_minus_c_s2: f64) -> Complex {
        let load = real(self.c_fb) + s * real(self.t * self.c_f);
        real(self.c_fb * self.v_agnd) / load - real(self.excitation() * c_s1_minus_c_s2) / load
    }

    /// Equation (5): V_out-(s) with z^-1 = 1 - sT
    pub fn equation_5(&self, s: Complex, c_s1_minus_c_s2: f64) -> Complex {
        let load = real(self.c_fb) + s * real(self.t * self.c_f);
        real(self.c_fb * self.v_agnd) / load + real(self.excitation() * c_s1_minus_c_s2) / load
    }

    /// Equation (6): V_o1(s) with z^-1 = 1 - sT
    pub fn equation_6(&self, s: Complex, c_s1_minus_c_s2: f64) -> Complex {
        real(-2.0 * self.excitation() * c_s1_minus_c_s2 / self.c_fb)
            / (Complex::ONE + s * real(self.t * self.c_f / self.c_fb))
    }

    /// Equation (7): V_o1 with sT = 0, for C_S1 = C_S0 + delta_c and C_S2 = C_S0 - delta_c
    pub fn equation_7(&self, delta_c: f64) -> f64 {
        -self.excitation() * 4.0 * delta_c / self.c_fb
    }

    /// Relative errors of the magnitudes of (6) and (7) against the exact form (3) at f
    pub fn approximation_errors(&self, f: f64) -> Result<ApproximationErrors> {
        let point = self.point(f)?;
        let unit = 1e-15;
        let exact = self.equation_3(point.z, 2.0 * unit).abs();
        let first = self.equation_6(point.s, 2.0 * unit).abs();
        let second = self.equation_7(unit).abs();
        Ok(ApproximationErrors {
            equation_6: (first / exact - 1.0).abs(),
            equation_7: (second / exact - 1.0).abs(),
        })
    }

    /// Peak-to-peak output of equation (7) for a sine of delta_c_peak on each plate
    pub fn ideal_output_pp(&self, delta_c_peak: f64) -> Result<f64> {
        ensure!(
            delta_c_peak.is_finite() && delta_c_peak >= 0.0,
            "delta C = {delta_c_peak} F is not a peak"
        );
        Ok(2.0 * self.equation_7(delta_c_peak).abs())
    }
}

/// Approximation errors as fractions, not per cent
#[derive(Clone, Copy, Debug)]
pub struct ApproximationErrors {
    pub equation_6: f64,
    pub equation_7: f64,
}

#[cfg(test)]
mod tests {
    use super::*;

    const PF: f64 = 1e-12;
    const FF: f64 = 1e-15;

    fn paper(c_f: f64, c_fb: f64) -> Transducer {
        Transducer::new(2.05, 1.05, c_f, c_fb, 64e3).unwrap()
    }

    #[test]
    fn solutions_of_1_and_2_leave_no_charge() {
        let transducer = paper(1.0 * PF, 1.0 * PF);
        let point = transducer.point(1e3).unwrap();
        let plus = transducer.v_out_plus(point.z, 20.0 * FF);
        let minus = transducer.v_out_minus(point.z, 20.0 * FF);
        // residues against the 1 pC that C_FB holds at V_AGND
        assert!(transducer.equation_1(point.z, 20.0 * FF, plus).abs() < 1e-12 * PF);
        assert!(transducer.equation_2(point.z, 20.0 * FF, minus).abs() < 1e-12 * PF);
        assert!(transducer.equation_1(point.z, 20.0 * FF, minus).abs() > 1e-3 * PF);
    }

    #[test]
    fn difference_of_1_and_2_is_3() {
        let transducer = paper(2.0 * PF, 1.0 * PF);
        let point = transducer.point(3e3).unwrap();
        let difference = transducer.v_out_plus(point.z, 30.0 * FF) - transducer.v_out_minus(point.z, 30.0 * FF);
        let exact = transducer.equation_3(point.z, 30.0 * FF);
        assert!((difference - exact).abs() < 1e-12 * exact.abs());
    }

    #[test]
    fn difference_of_4_and_5_is_6() {
        let transducer = paper(1.0 * PF, 2.0 * PF);
        let point = transducer.point(2e3).unwrap();
        let difference = transducer.equation_4(point.s, 30.0 * FF) - transducer.equation_5(point.s, 30.0 * FF);
        let approximate = transducer.equation_6(point.s, 30.0 * FF);
        assert!((difference - approximate).abs() < 1e-12 * approximate.abs());
    }

    #[test]
    fn all_forms_meet_at_low_frequency() {
        // 1 Hz against 64 kHz: (3), (6) and (7) agree to 1e-6
        let transducer = paper(1.0 * PF, 1.0 * PF);
        let point = transducer.point(1.0).unwrap();
        let exact = transducer.equation_3(point.z, 100.0 * FF);
        let dc = transducer.equation_7(50.0 * FF);
        assert!((exact.abs() - dc.abs()).abs() < 1e-6 * dc.abs());
        assert!((transducer.equation_6(point.s, 100.0 * FF) - exact).abs() < 1e-6 * dc.abs());
        assert!(dc < 0.0 && exact.re < 0.0);
    }

    #[test]
    fn equation_7_at_the_design_point() {
        // V_R - V_AGND = 0.5 V, C_FB = 1 pF: -100 mV at delta C = +50 fF, 2 mV/fF
        let transducer = Transducer::new(1.55, 1.05, 1.0 * PF, 1.0 * PF, 64e3).unwrap();
        assert!((transducer.equation_7(50.0 * FF) + 0.1).abs() < 1e-12);
        assert!((transducer.equation_7(-50.0 * FF) - 0.1).abs() < 1e-12);
    }

    #[test]
    fn errors_grow_with_c_f_over_c_fb() {
        let small = paper(1.0 * PF, 2.0 * PF).approximation_errors(1e3).unwrap();
        let large = paper(2.0 * PF, 1.0 * PF).approximation_errors(1e3).unwrap();
        assert!(small.equation_6 < large.equation_6);
        assert!(small.equation_7 < large.equation_7);
    }

    #[test]
    fn frequency_just_inside_nyquist_is_taken() {
        let transducer = paper(1.0 * PF, 1.0 * PF);
        assert!(transducer.point(31_999.999).is_ok());
        assert!(transducer.point(32_000.0).is_err());
        assert!(transducer.point(32_000.001).is_err());
        assert!(transducer.point(0.0).is_err());
        assert!(transducer.point(-1e3).is_err());
        assert!(transducer.point(f64::NAN).is_err());
    }

    #[test]
    fn garbled_values_are_refused() {
        assert!(Transducer::new(2.05, 1.05, 0.0, PF, 64e3).is_err());
        assert!(Transducer::new(2.05, 1.05, PF, -PF, 64e3).is_err());
        assert!(Transducer::new(2.05, 1.05, PF, f64::NAN, 64e3).is_err());
        assert!(Transducer::new(2.05, 1.05, PF, PF, 0.0).is_err());
        assert!(Transducer::new(f64::INFINITY, 1.05, PF, PF, 64e3).is_err());
        assert!(Transducer::new(1.05, 1.05, PF, PF, 64e3).is_err());
        assert!(paper(PF, PF).ideal_output_pp(-FF).is_err());
        assert!(paper(PF, PF).ideal_output_pp(f64::NAN).is_err());
    }
}
