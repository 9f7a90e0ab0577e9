// The op-amp's differential loop under the integrator load, as a small-signal half circuit.

use std::f64::consts::PI;
pub use crate::complex::Complex;
use crate::complex::real;

/// Admittance of a capacitor in series with a resistor
fn series_rc(s: Complex, c: f64, r: f64) -> Complex {
    (s * real(c)) / (real(1.0) + s * real(r * c))
}

/// The feedback states of the integrator
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum State {
    /// Plates on the summing nodes and a C_FB half feeding back
    PlatesFeedback,
    /// Plates on the summing nodes, the C_FB half not yet joined to the output
    Plates,
    /// Non-overlap: plates and C_FB open
    Open,
}

pub const STATES: [State; 3] = [State::PlatesFeedback, State::Plates, State::Open];

impl State {
    pub fn name(self) -> &'static str {
        match self {
            State::PlatesFeedback => "plates connected, C_FB half feeding back",
            State::Plates => "plates connected, C_FB half still open",
            State::Open => "non-overlap, plates open",
        }
    }
}

/// Small-signal elements of one side, at one corner
#[derive(Clone, Copy, Debug, Default)]
pub struct HalfCircuit {
    pub gm1: f64,
    pub g1: f64,
    pub c1: f64,
    pub fold_tau: [f64; 2],
    pub gm6: f64,
    pub g2: f64,
    pub c2: f64,
    pub miller: f64,
    pub nulling: f64,
    pub gate_drain: f64, // driver's gate-drain capacitance, in parallel with the Miller branch
    pub c_in: f64,
    pub r_in: f64,
    pub c_f: f64,
    pub c_fb_half: f64,
    pub r_fb: f64, // both switches of a C_FB half in series
    pub c_plate: f64,
    pub r_plate: f64,
    pub c_summing: f64, // C_c, wiring and switch junctions on the summing node
}

/// Loop gain T and open-loop gain A at one frequency
pub fn response(h: &HalfCircuit, state: State, freq: f64) -> (Complex, Complex) {
    let s = Complex::new(0.0, 2.0 * PI * freq);
    let zero = real(0.0);
    let (y_fb, y_plate) = match state {
        State::PlatesFeedback => (
            s * real(h.c_f) + series_rc(s, h.c_fb_half, h.r_fb),
            series_rc(s, h.c_plate, h.r_plate),
        ),
        State::Plates => (s * real(h.c_f), series_rc(s, h.c_plate, h.r_plate)),
        State::Open => (s * real(h.c_f), zero),
    };
    let y_ground = y_plate + s * real(h.c_summing);
    let g_in = real(1.0 / h.r_in);
    let y_c = series_rc(s, h.miller, h.nulling) + s * real(h.gate_drain);
    let fold = (real(1.0) + s * real(h.fold_tau[0])) * (real(1.0) + s * real(h.fold_tau[1]));

    // Unknowns: summing node, returned gate, first-stage output, output; unit test drive at the gate
    let mut m = [
        [y_fb + y_ground + g_in, -g_in, zero, y_fb, zero],
        [-g_in, g_in + s * real(h.c_in), zero, zero, zero],
        [
            zero,
            zero,
            real(h.g1) + s * real(h.c1) + y_c,
            -y_c,
            -(real(h.gm1) / fold),
        ],
        [
            y_fb,
            zero,
            real(h.gm6) - y_c,
            real(h.g2) + s * real(h.c2) + y_c + y_fb,
            zero,
        ],
    ];
    let v = solve4(&mut m);
    (-v[1], v[3])
}

/// Gaussian elimination with partial pivoting on a 4 by 4 system, right-hand side in column 4
fn solve4(m: &mut [[Complex; 5]; 4]) -> [Complex; 4] {
    for col in 0..4 {
        let pivot = (col..4)
            .max_by(|&a, &b| m[a][col].abs().total_cmp(&m[b][col].abs()))
            .unwrap();
        m.swap(col, pivot);
        for row in col + 1..4 {
            let factor = m[row][col] / m[col][col];
            for k in col..5 {
                let term = factor * m[col][k];
                m[row][k] = m[row][k] - term;
            }
        }
    }
    let mut x = [real(0.0); 4];
    for row in (0..4).rev() {
        let mut sum = m[row][4];
        for k in row + 1..4 {
            sum = sum - m[row][k] * x[k];
        }
        x[row] = sum / m[row][row];
    }
    x
}

const DECADES: (f64, f64) = (0.0, 10.0);
const POINTS_PER_DECADE: usize = 100;

fn frequencies() -> impl Iterator<Item = f64> {
    let count = ((DECADES.1 - DECADES.0) * POINTS_PER_DECADE as f64) as usize;
    (0..=count).map(|k| 10f64.powf(DECADES.0 + k as f64 / POINTS_PER_DECADE as f64))
}

/// Where a gain falls through unity, with its unwrapped phase there in degrees
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Crossing {
    pub freq: f64,
    pub phase_deg: f64,
}

/// Every downward unity crossing of a response, phase unwrapped from the lowest frequency
pub fn crossings(gain: impl Fn(f64) -> Complex) -> Vec<Crossing> {
    let mut found = Vec::new();
    let mut last: Option<(f64, f64, f64)> = None; // frequency, magnitude, unwrapped phase
    for freq in frequencies() {
        let value = gain(freq);
        let magnitude = value.abs();
        let mut phase = value.arg();
        if let Some((_, _, previous)) = last {
            while phase - previous > PI {
                phase -= 2.0 * PI;
            }
            while phase - previous < -PI {
                phase += 2.0 * PI;
            }
        }
        if let Some((f0, m0, p0)) = last
            && m0 >= 1.0
            && magnitude < 1.0
        {
            let t = m0.ln() / (m0.ln() - magnitude.ln());
            let freq_c = (f0.ln() + t * (freq.ln() - f0.ln())).exp();
            found.push(Crossing {
                freq: freq_c,
                phase_deg: (p0 + t * (phase - p0)).to_degrees(),
            });
        }
        last = Some((freq, magnitude, phase));
    }
    found
}

/// Phase margin and crossover of the loop in one state; the smallest margin of any crossing
pub fn phase_margin(h: &HalfCircuit, state: State) -> Option<(f64, f64)> {
    least_margin(&crossings(|f| response(h, state, f).0))
}

/// Margin and frequency of the crossing with the least phase margin
pub fn least_margin(found: &[Crossing]) -> Option<(f64, f64)> {
    super::checks::least(found.iter().map(|c| (180.0 + c.phase_deg, c.freq)), |m| m.0)
}

/// Unity-gain frequency of the open-loop gain with the output under the state's load
pub fn unity_gain(h: &HalfCircuit, state: State) -> Option<f64> {
    crossings(|f| response(h, state, f).1).first().map(|c| c.freq)
}

pub fn dc_gain(h: &HalfCircuit) -> f64 {
    h.gm1 / h.g1 * (h.gm6 / h.g2)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_margin_of_two_crossings_in_either_order() {
        let low = Crossing {
            freq: 1e6,
            phase_deg: -100.0,
        };
        let high = Crossing {
            freq: 5e6,
            phase_deg: -150.0,
        };
        assert_eq!(least_margin(&[low, high]), Some((30.0, 5e6)));
        assert_eq!(least_margin(&[high, low]), Some((30.0, 5e6)));
        assert_eq!(least_margin(&[]), None);
    }

    #[test]
    fn crossings_are_found_in_order_and_none_without_gain() {
        let first_order = |f: f64| real(1e3) / (real(1.0) + Complex::new(0.0, f / 1e3));
        let found = crossings(first_order);
        assert_eq!(found.len(), 1);
        assert!((found[0].freq / 1e6 - 1.0).abs() < 0.01);
        assert!((found[0].phase_deg + 90.0).abs() < 0.5);
        assert!(crossings(|_| real(0.5)).is_empty());
    }
}
