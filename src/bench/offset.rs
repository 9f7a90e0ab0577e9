// The offset bench: V_o1 at C_S1 = C_S2, started from the balance of its own mismatch sample.

use super::transient::{self, Point, Start};
use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::Result;
use std::fmt::Write;

pub const TITLE: &str = "Offset of the front end at C_S1 = C_S2, started from the balance of its own sample";

/// Periods of the settling run. Under mismatch the output common mode balances up to about 50 mV
/// from V_AGND and reaches that balance at about 0.76 of its error a period, pulled along by the
/// summing nodes' common mode, and the offset follows the common mode by about 17 uV per mV
pub const SETTLING_RUN_PERIODS: usize = 10;

/// Periods of the measured run, the last two averaged. It starts from the settling run's end
/// state, so that 14 periods pass between the start at equation (7) and the average
pub const MEASURED_PERIODS: usize = 6;

pub fn deck(sizing: &SizingFile, spec: &Spec, dut: &str) -> Result<String> {
    let mut out = transient::circuit(spec, TITLE, dut, Start::Settling)?;
    let balanced = Point::at(spec, sizing, 0.0)?;
    writeln!(out, "\n.control")?;
    out.push_str(&transient::control_start(Start::Settling));
    out.push_str(&transient::settling_block(spec, &balanced, SETTLING_RUN_PERIODS));
    out.push_str(&transient::point_block(
        spec,
        1,
        &balanced,
        Start::Carried,
        MEASURED_PERIODS,
    ));
    out.push_str(&transient::drift_figure(spec, 1));
    out.push_str("let offset_mv = $vo1_1 * 1e3\n");
    out.push_str(&transient::figures_end(&["offset_mv", "drift_pct"]));
    Ok(out)
}
