// The limits that refuse a design, each naming the corner and the device.

use anyhow::{Result, bail};
use std::fmt;

/// The limits that a design breaks, one line each; a design with any is refused
#[derive(Debug)]
pub struct Refused(pub Vec<String>);

impl fmt::Display for Refused {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "the design is refused:\n{}", self.0.join("\n"))
    }
}

impl std::error::Error for Refused {}

/// V_DS above V_DSAT that every saturated device keeps at every corner. It covers the output swing
/// that the stack does not model and the spread of V_DSAT between the tables and a circuit.
pub const SATURATION_MARGIN_V: f64 = 0.050;

/// A switch inside the loop keeps its pole this many times above the loop crossover
pub const SWITCH_POLE_RATIO: f64 = 8.0;

/// The specification's phase-margin row, held at the design corner and every corner of the table
pub const PHASE_MARGIN_LIMIT_DEG: f64 = 55.0;

/// Supply current above which a design is refused at any corner or crossing. The supply row allows
/// 80 uA, and 8 uA are kept for the model's error and the clock drivers of the next release.
pub const CURRENT_LIMIT_UA: f64 = 72.0;

/// Supply current budget at tt and 27 C
pub const CURRENT_BUDGET_UA: f64 = 40.0;

/// Output common mode that the SC CMFB may settle away from V_AGND; the start-up row allows 50 mV
pub const CM_ERROR_LIMIT_V: f64 = 0.050;

/// A switch outside the loop settles its node to 0.1 % within this part of a phase
pub const SETTLING_FRACTION: f64 = 0.4;
pub const SETTLING_ERROR: f64 = 1e-3;

/// Sigma at the input of any one offset term behind the choppers
pub const OFFSET_TERM_LIMIT_MV: f64 = 0.02; // 2.5 mV at the output at 3 sigma, half the 5 mV offset row

pub fn saturation(corner: &str, device: &str, vds: f64, vdsat: f64) -> Result<()> {
    let needed = vdsat + SATURATION_MARGIN_V;
    if !(vds >= needed) {
        bail!(
            "{corner}: {device} has V_DS = {:.0} mV, below V_DSAT + margin = {:.0} + {:.0} mV",
            vds * 1e3,
            vdsat * 1e3,
            SATURATION_MARGIN_V * 1e3
        );
    }
    Ok(())
}

pub fn switch_pole(corner: &str, switch: &str, pole_hz: f64, crossover_hz: f64) -> Result<()> {
    if !(pole_hz >= SWITCH_POLE_RATIO * crossover_hz) {
        bail!(
            "{corner}: {switch} puts its pole at {:.2} MHz, {:.2} times the {:.3} MHz loop crossover (at least {SWITCH_POLE_RATIO})",
            pole_hz / 1e6,
            pole_hz / crossover_hz,
            crossover_hz / 1e6
        );
    }
    Ok(())
}

/// The chopper folds the pair's density at fs and its odd harmonics into the band, so its 1/f part
/// there may not exceed its thermal part
pub fn pair_flicker(corner: &str, fs_hz: f64, thermal_v2: f64, flicker_v2: f64) -> Result<()> {
    if !(flicker_v2 <= thermal_v2) {
        bail!(
            "{corner}: the input pair's 1/f density at {:.0} kHz, {:.2} nV/rtHz at the input, is above its thermal \
             floor of {:.2} nV/rtHz; it needs more gate area",
            fs_hz / 1e3,
            flicker_v2.sqrt() * 1e9,
            thermal_v2.sqrt() * 1e9
        );
    }
    Ok(())
}

pub fn supply_current(corner: &str, current_ua: f64, design_corner: bool) -> Result<()> {
    if !(current_ua <= CURRENT_LIMIT_UA) {
        bail!("{corner}: supply current {current_ua:.2} uA is above the {CURRENT_LIMIT_UA} uA limit");
    }
    if design_corner && !(current_ua <= CURRENT_BUDGET_UA) {
        bail!("{corner}: supply current {current_ua:.2} uA is above the {CURRENT_BUDGET_UA} uA budget");
    }
    Ok(())
}

pub fn common_mode(corner: &str, error_v: f64) -> Result<()> {
    if !(error_v.abs() <= CM_ERROR_LIMIT_V) {
        bail!(
            "{corner}: the SC CMFB settles the output common mode {:.1} mV from V_AGND, beyond {:.0} mV",
            error_v * 1e3,
            CM_ERROR_LIMIT_V * 1e3
        );
    }
    Ok(())
}

pub fn offset_term(corner: &str, device: &str, input_mv: f64) -> Result<()> {
    if !(input_mv <= OFFSET_TERM_LIMIT_MV) {
        bail!(
            "{corner}: {device} behind the choppers gives {input_mv:.4} mV of offset (1 sigma) at the input, above the {OFFSET_TERM_LIMIT_MV} mV limit"
        );
    }
    Ok(())
}

/// Time constants that a node needs to settle to the error, ln(1/error)
pub fn settling_time_constants() -> f64 {
    (1.0 / SETTLING_ERROR).ln()
}

pub fn settling(corner: &str, switch: &str, tau_s: f64, phase_s: f64) -> Result<()> {
    let allowed = SETTLING_FRACTION * phase_s;
    let needed = tau_s * settling_time_constants();
    if !(needed <= allowed) {
        bail!(
            "{corner}: {switch} settles to 0.1 % in {:.3} us, beyond {:.3} us ({:.0} % of a phase)",
            needed * 1e6,
            allowed * 1e6,
            SETTLING_FRACTION * 100.0
        );
    }
    Ok(())
}

/// The item with the lowest key; the first of equals wins, and a NaN key never wins
pub fn least<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64) -> Option<T> {
    items.into_iter().fold(None, |best, item| {
        if key(&item).is_nan() {
            return best;
        }
        match best {
            Some(held) if key(&held) <= key(&item) => Some(held),
            _ => Some(item),
        }
    })
}

/// The item with the highest key; the first of equals wins, and a NaN key never wins
pub fn greatest<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64) -> Option<T> {
    least(items, |item| -key(item))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stack_just_short_fails() {
        let vdsat = 0.120;
        assert!(saturation("ss_cold", "tail", vdsat + SATURATION_MARGIN_V, vdsat).is_ok());
        let error = saturation("ss_cold", "tail", vdsat + SATURATION_MARGIN_V - 0.005, vdsat).unwrap_err();
        let text = error.to_string();
        assert!(text.contains("ss_cold") && text.contains("tail"), "{text}");
        assert!(saturation("ss_cold", "tail", f64::NAN, vdsat).is_err());
    }

    #[test]
    fn pair_flicker_just_above_its_thermal_floor_fails() {
        let thermal = 15e-9f64.powi(2);
        assert!(pair_flicker("tt_cold", 64e3, thermal, thermal).is_ok());
        assert!(pair_flicker("tt_cold", 64e3, thermal, 0.99 * thermal).is_ok());
        let text = pair_flicker("tt_cold", 64e3, thermal, 1.01 * thermal).unwrap_err().to_string();
        assert!(text.starts_with("tt_cold: the input pair's 1/f density at 64 kHz, 15.07 nV/rtHz"), "{text}");
        assert!(text.contains("thermal floor of 15.00 nV/rtHz"), "{text}");
        assert!(pair_flicker("tt_cold", 64e3, thermal, f64::NAN).is_err());
    }

    #[test]
    fn switch_pole_just_below_eight_times_fails() {
        assert!(switch_pole("ss_cold", "input chopper", 8.0e6, 1.0e6).is_ok());
        let text = switch_pole("ss_cold", "input chopper", 7.9e6, 1.0e6)
            .unwrap_err()
            .to_string();
        assert!(text.contains("7.90 times") && text.contains("input chopper"), "{text}");
    }

    #[test]
    fn current_just_past_the_limit_fails() {
        assert!(supply_current("ff_hot", 72.0, false).is_ok());
        let text = supply_current("ff_hot", 72.1, false).unwrap_err().to_string();
        assert!(text.contains("ff_hot") && text.contains("72.10 uA"), "{text}");
        assert!(supply_current("tt_27", 40.0, true).is_ok());
        assert!(supply_current("tt_27", 40.1, true).is_err());
        assert!(supply_current("tt_hot", 40.1, false).is_ok());
        assert!(supply_current("tt_hot", f64::NAN, false).is_err());
    }

    #[test]
    fn common_mode_just_past_the_window_fails() {
        assert!(common_mode("ff_hot", 0.050).is_ok());
        assert!(common_mode("ff_hot", -0.050).is_ok());
        assert!(common_mode("ff_hot", 0.0501).is_err());
        assert!(common_mode("ff_hot", -0.0501).is_err());
    }

    #[test]
    fn offset_term_just_past_the_limit_fails() {
        assert!(offset_term("ss_hot", "M4 (pfet cascode)", 0.0199).is_ok());
        assert!(offset_term("ss_hot", "M4 (pfet cascode)", OFFSET_TERM_LIMIT_MV).is_ok());
        let text = offset_term("ss_hot", "M4 (pfet cascode)", 0.0201)
            .unwrap_err()
            .to_string();
        assert!(
            text.starts_with("ss_hot: M4 (pfet cascode) ") && text.contains("0.0201 mV"),
            "{text}"
        );
        assert!(offset_term("ss_hot", "M4 (pfet cascode)", f64::NAN).is_err());
    }

    #[test]
    fn settling_just_past_the_window_fails() {
        let phase = 7.8125e-6;
        let tau = SETTLING_FRACTION * phase / settling_time_constants();
        assert!(settling("ss_cold", "excitation", tau, phase).is_ok());
        assert!(settling("ss_cold", "excitation", tau * 1.01, phase).is_err());
    }

    #[test]
    fn least_and_greatest_pick_in_either_order() {
        let value = |item: &(&str, f64)| item.1;
        let forward = [("a", 1.0), ("b", 2.0)];
        let backward = [("b", 2.0), ("a", 1.0)];
        assert_eq!(least(forward, value), Some(("a", 1.0)));
        assert_eq!(least(backward, value), Some(("a", 1.0)));
        assert_eq!(greatest(forward, value), Some(("b", 2.0)));
        assert_eq!(greatest(backward, value), Some(("b", 2.0)));
        assert_eq!(least([("a", 1.0), ("b", 1.0)], value), Some(("a", 1.0)));
        assert_eq!(least([("a", f64::NAN), ("b", 3.0)], value), Some(("b", 3.0)));
        assert_eq!(least([("b", 3.0), ("a", f64::NAN)], value), Some(("b", 3.0)));
        assert_eq!(greatest([("a", 2.0), ("b", 2.0)], value), Some(("a", 2.0)));
        assert_eq!(least(Vec::<(&str, f64)>::new(), value), None);
    }
}
