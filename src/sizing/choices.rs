// The gm/ID, lengths and ratios of every role, with the reason for each.

use super::device::Choice;
use crate::gmid::Mos;

pub const INPUT_PAIR: Choice = Choice {
    mos: Mos::N,
    gm_id: 22.0,
    length_um: 3.0,
    reason: "weak inversion gives the most gm, and so the least thermal noise, per unit current; \
             the input chopper folds the pair's 1/f noise from 64 kHz and its odd harmonics into the band, so \
             the pair is 3 um long and about 80 um wide, which puts its 1/f density at 64 kHz below its thermal \
             floor at every corner for about 1 pF on each 10 pF summing node; the long channel also keeps the \
             g_ds through which the pfet cascodes' mismatch reaches the input low",
};

pub const TAIL: Choice = Choice {
    mos: Mos::N,
    gm_id: 18.0,
    length_um: 2.0,
    reason: "mirrors the gm-setting device of the bias core at its own density; at ss and -40 C \
             the tail has about 0.27 V, which its V_DSAT must fit with margin",
};

pub const SOURCE: Choice = Choice {
    mos: Mos::P,
    gm_id: 10.0,
    length_um: 4.0,
    reason: "moderate gm/ID keeps the folding sources' thermal noise below the pair's, and a V_DSAT that fits \
             the room the pfet cascodes leave at the crossings of 1.62 V (at gm/ID 8 it does not); 4 um gives them \
             gate area against their own folded 1/f noise and a low g_ds, through which the pfet cascodes' \
             mismatch reaches the input",
};

pub const PMOS_CASCODE: Choice = Choice {
    mos: Mos::P,
    gm_id: 15.0,
    length_um: 2.0,
    reason: "high gm/ID for a small V_DSAT and a low V_SG, because at 1.62 V and 125 C the pfet cascode \
             bias must fit the folding sources' drop, its own V_SG and its feed's V_DSAT under the supply; the \
             cascodes lie behind the upper demodulating chopper, so each is one 2 um finger of about 50 um^2, \
             which keeps its threshold mismatch at the input below the offset-term limit",
};

pub const NMOS_CASCODE: Choice = Choice {
    mos: Mos::N,
    gm_id: 18.0,
    length_um: 2.0,
    reason: "high gm/ID for a small V_DSAT, so that the sinks' gate voltage leaves room for both devices \
             at ff and 125 C with high passives; 2 um gives each finger area against the threshold mismatch, which \
             lies behind the lower demodulating chopper",
};

pub const SINK: Choice = Choice {
    mos: Mos::N,
    gm_id: 8.0,
    length_um: 4.0,
    reason: "split sinks whose halves take their gates from the two first-stage outputs: a diode to the \
             common mode and a current source to the difference, which sets the first stage's own \
             common mode at the V_GS that the second-stage drivers need; they lie between the choppers, so \
             their 1/f noise is folded like the pair's, and 4 um at gm/ID 8 keeps it and their g_ds low",
};

pub const DRIVER: Choice = Choice {
    mos: Mos::N,
    gm_id: 8.0,
    length_um: 4.0,
    reason: "same density and length as the sinks, so its current follows theirs by the width ratio at every corner",
};

pub const LOAD: Choice = Choice {
    mos: Mos::P,
    gm_id: 10.0,
    length_um: 4.0,
    reason: "same density and length as the folding sources, so the SC CMFB's reference is the bias line of those sources",
};

pub const BIAS_N: Choice = Choice {
    mos: Mos::N,
    gm_id: 18.0,
    length_um: 2.0,
    reason: "gm-setting device of the constant-gm core; at gm/ID of 12 or more the current at ff and 125 C \
             rises far less than in strong inversion",
};

pub const BIAS_P: Choice = Choice {
    mos: Mos::P,
    gm_id: 10.0,
    length_um: 4.0,
    reason: "pfet mirror of the core, the reference of the folding sources and the output loads, at their \
             density and length so that the SC CMFB finds the loads at bias_p with the outputs at V_AGND",
};

/// Cascode current over input-pair current on each side
pub const FOLD_RATIO: f64 = 0.5;
pub const FOLD_RATIO_REASON: &str = "half the pair's current in the cascodes keeps the sinks' noise to a quarter of the pair's \
     and still drives the Miller capacitor faster than the summing nodes move";

/// Width of the gm-setting device's partner over its own
pub const CORE_RATIO: f64 = 4.0;

/// Second-stage current over the pair's current on each side, at least
pub const DRIVER_RATIO: f64 = 1.0;
pub const DRIVER_RATIO_REASON: &str = "the least second-stage current that meets the phase margin is small once the loop is \
     narrow, so the drivers carry at least the pair's current to slew the outputs with the plates' charge at every edge";

/// Current of the bias core in each branch at the design corner
pub const BIAS_CURRENT_A: f64 = 1.0e-6;
pub const BIAS_CURRENT_REASON: &str =
    "1 uA per branch is large against the leakage at 125 C and small against the 40 uA budget";

/// The nulling resistor puts the Miller zero in the left half-plane this many times above the
/// highest crossover at the design corner, where it adds some 18 degrees
pub const ZERO_RATIO: f64 = 3.0;

/// Part of the spec's unity-gain frequency that the op-amp must reach with the plates connected;
/// the rest is lost to the second pole under that load
pub const UGBW_SHARE: f64 = 0.8;

/// Drop across a demodulating chopper from the cascode current; it comes off the current
/// sources' saturation margin
pub const CHOPPER_DROP_V: f64 = 0.010;

/// Share of the input noise power left for the input chopper's resistance
pub const CHOPPER_NOISE_SHARE: f64 = 0.1;

/// The SC CMFB: sense capacitors from each output to the control node, and the switched ones that refresh them
pub const CMFB_SENSE_F: f64 = 150e-15;
pub const CMFB_SWITCHED_F: f64 = 50e-15;
pub const CMFB_REASON: &str = "the sense capacitors are about twice the loads' gate capacitance, so the control node follows \
     most of the output common mode; a switched capacitor of a third refreshes them within a few periods";

/// res_high_po widths used for the bias resistor, the cascode biases and the nulling resistor
pub const BIAS_RESISTOR_WIDTH_UM: f64 = 0.69;
pub const CASCODE_RESISTOR_WIDTH_UM: f64 = 0.35;
pub const NULLING_RESISTOR_WIDTH_UM: f64 = 1.41;

/// Estimated wiring and bottom-plate capacitance on each op-amp output and summing node
pub const OUTPUT_WIRING_F: f64 = 50e-15;
pub const SUMMING_WIRING_F: f64 = 50e-15;

/// Pelgrom coefficient of the threshold difference of a pair of one-finger instances at tt and 27 C,
/// mV um, fitted by scripts/mismatch_study.sh (tests/cases/mismatch/study.txt). The kit's mismatch
/// adds to the threshold alone and does not change with corner or temperature.
pub const PAIR_MISMATCH_MV_UM: [(Mos, f64); 2] = [(Mos::N, 8.13), (Mos::P, 8.20)];
