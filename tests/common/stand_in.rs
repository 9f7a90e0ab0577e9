// The behavioural front end of known transfer that the transient deck tests run in ngspice.

use super::Scratch;
use brusize::bench::transient;
use brusize::sizing::file::SizingFile;
use brusize::spec::{self, Spec};
use std::path::Path;
use std::process::Command;

/// Output RC of the stand-in, 1 kohm into 1 nF
pub const OUTPUT_TAU_S: f64 = 1e-6;

// INPUTS
pub fn spec() -> Spec {
    spec::load(Path::new("specs/frontend.toml")).unwrap()
}

pub fn sizing() -> SizingFile {
    SizingFile::read(Path::new("tests/cases/sizing/sizing.json")).unwrap()
}

/// The ideal full-scale output, 4 (V_R - V_AGND) dC / C_FB at the peak dC
pub fn full_scale_v(spec: &Spec) -> f64 {
    let peak_f = spec.sensor.full_scale_ff / 2.0 * 1e-15;
    4.0 * (spec.references.v_r - spec.references.v_agnd) * peak_f / (spec.integrator.c_fb_pf * 1e-12)
}

pub fn period_s(spec: &Spec) -> f64 {
    1.0 / (spec.clock.fs_khz * 1e3)
}

// STAND-IN FRONT END
/// The head of every stand-in cell: its ports, and the sensor's nodes held at vss by 1 Gohm
pub const CELL_HEAD: &str = ".param vdd=1.8\n\
    .subckt frontend sense_a sense_b exc outp outn v_agnd v_r phi1 phi1d phi2 phi2d rst vdd vss\n\
    Rsense_a sense_a vss 1g\n\
    Rsense_b sense_b vss 1g\n\
    Rexc exc vss 1g\n";

/// What the stand-in does, with dC in fF as the variable of every polynomial
#[derive(Clone, Copy)]
pub struct Behaviour {
    pub vo1: [f64; 4],      // settled V_o1, V
    pub ramp: [f64; 3],     // slope of V_o1 in time, V/s
    pub common_mode_v: f64, // settled output common mode less V_AGND
    pub supply: [f64; 2],   // vdd current, constant and per fF of |dC|, A
    pub bias_net: &'static str,
    pub tau_s: f64,        // output RC
    pub cmfb_shift_v: f64, // balance of the CMFB node less the bias line
    pub cm_per_cmfb: f64,  // output common mode per volt of the CMFB node from its balance
    pub cmfb_tau_s: f64,   // RC of the CMFB node to its balance
    pub ripple_v: f64,     // square wave on V_o1 at the clock rate, peak, averaging to zero over a period
}

impl Behaviour {
    pub fn line() -> Behaviour {
        Behaviour {
            vo1: [0.0, -2e-3, 0.0, 0.0],
            ramp: [0.0; 3],
            common_mode_v: 0.0,
            supply: [50e-6, 0.0],
            bias_net: "bias_p",
            tau_s: OUTPUT_TAU_S,
            cmfb_shift_v: 0.0,
            cm_per_cmfb: 0.0,
            cmfb_tau_s: 1e-6,
            ripple_v: 0.0,
        }
    }

    pub fn vo1_at(&self, dc_ff: f64) -> f64 {
        self.vo1.iter().rev().fold(0.0, |sum, c| sum * dc_ff + c)
    }

    pub fn ramp_at(&self, dc_ff: f64) -> f64 {
        self.ramp.iter().rev().fold(0.0, |sum, c| sum * dc_ff + c)
    }

    /// The cell definition and the benches' instance line, as the `dut` of a deck
    pub fn dut(&self) -> String {
        let vo1 = polynomial(&self.vo1);
        let ramp = polynomial(&self.ramp);
        let cm = self.common_mode_v;
        let [idle, per_ff] = self.supply;
        let bias = self.bias_net;
        let c_out = self.tau_s / 1e3;
        let (shift, cm_gain) = (self.cmfb_shift_v, self.cm_per_cmfb);
        let r_cmfb = self.cmfb_tau_s / 1e-12;
        let ripple = self.ripple_v;
        let period = 1.0 / 64e3;
        let (ripple_delay, ripple_high) = (period / 4.0, period / 2.0 - 1e-9);
        format!(
            "{CELL_HEAD}\
             * summing nodes rest at vss, so only an honoured .ic puts them at V_AGND\n\
             Rsum_n sum_n vss 1meg\n\
             Csum_n sum_n vss 1p\n\
             Rsum_p sum_p vss 1meg\n\
             Csum_p sum_p vss 1p\n\
             V{bias} {bias} vss 0.8\n\
             Vbalance balance {bias} {shift:e}\n\
             Rcmfb cmfb balance {r_cmfb:e}\n\
             Ccmfb cmfb vss 1p\n\
             Bcommon common vss V = v(v_agnd) + {{{cm:e}}} + ({cm_gain:e}) * (v(cmfb) - v(balance))\n\
             Vripple ripple vss PULSE(-1 1 {ripple_delay:e} 1n 1n {ripple_high:e} {period:e})\n\
             Bdrive_p drive_p vss V = v(common) + 0.5 * ({vo1} + {ramp} * time + {ripple:e} * v(ripple))\n\
             Bdrive_n drive_n vss V = v(common) - 0.5 * ({vo1} + {ramp} * time + {ripple:e} * v(ripple))\n\
             Rout_p drive_p outp 1k\n\
             Cout_p outp vss {c_out:e}\n\
             Rout_n drive_n outn 1k\n\
             Cout_n outn vss {c_out:e}\n\
             Bload vdd vss I = {{{idle:e} + ({per_ff:e}) * abs(dc_ff)}}\n\
             Xop vss first_stage\n\
             .ends\n\
             * first-stage outputs that rest at 0.7 V, where the offset deck's .ic names them\n\
             .subckt first_stage vss\n\
             Vrest rest vss 0.7\n\
             Rfirst_a first_a rest 1meg\n\
             Cfirst_a first_a vss 1p\n\
             Rfirst_b first_b rest 1meg\n\
             Cfirst_b first_b vss 1p\n\
             .ends\n\
             {}",
            transient::DUT
        )
    }
}

/// A polynomial in dC as a bracketed expression; ngspice pastes the braces of a B line in as they
/// stand, without brackets of its own, so the outer brackets keep its terms together
pub fn polynomial(coefficients: &[f64]) -> String {
    let terms = coefficients
        .iter()
        .enumerate()
        .map(|(power, c)| {
            let mut term = format!("({c:.12e})");
            for _ in 0..power {
                term.push_str(" * dc_ff");
            }
            term
        })
        .collect::<Vec<_>>()
        .join(" + ");
    format!("({{{terms}}})")
}

// RUNS
pub struct Run {
    pub log: String,
    pub success: bool,
}

impl Run {
    /// Every `name = value` line of a figure, parsed or not
    pub fn figure_lines(&self, names: &[&str]) -> Vec<String> {
        self.log
            .lines()
            .filter(|line| line.split_once('=').is_some_and(|(key, _)| names.contains(&key.trim())))
            .map(str::to_string)
            .collect()
    }

    pub fn figure(&self, name: &str) -> Option<f64> {
        self.log.lines().find_map(|line| {
            let (key, value) = line.split_once('=')?;
            (key.trim() == name).then(|| value.trim().parse().ok()).flatten()
        })
    }

    pub fn expect(&self, name: &str) -> f64 {
        self.figure(name)
            .unwrap_or_else(|| panic!("no {name} figure in the log:\n{}", self.log))
    }

    /// Every value of a `meas` result line
    pub fn measured(&self, name: &str) -> Vec<f64> {
        self.log
            .lines()
            .filter_map(|line| {
                let (key, value) = line.split_once('=')?;
                (key.trim() == name).then(|| value.split_whitespace().next()?.parse().ok())?
            })
            .collect()
    }

    pub fn voids(&self) -> Vec<&str> {
        self.log.lines().filter(|line| line.starts_with("void:")).collect()
    }

    pub fn errors(&self) -> Vec<&str> {
        self.log
            .lines()
            .filter(|line| line.to_lowercase().contains("error"))
            .collect()
    }

    /// A run that ngspice finished without an error, and that no rule voided
    pub fn assert_clean(&self) {
        assert!(self.success, "ngspice failed:\n{}", self.log);
        assert!(self.errors().is_empty(), "ngspice errors {:?}", self.errors());
        assert!(self.voids().is_empty(), "voided {:?}", self.voids());
    }
}

pub fn run(name: &str, deck: &str) -> Run {
    let scratch = Scratch::new(&format!("transient-{name}"));
    std::fs::write(scratch.path(".spiceinit"), "set num_threads=1\n").unwrap();
    std::fs::write(scratch.path("bench.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("bench.sp")
        .current_dir(&scratch.0)
        .output()
        .expect("ngspice must be installed for the transient deck tests");
    Run {
        log: String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr),
        success: output.status.success(),
    }
}
