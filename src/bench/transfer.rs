// The transfer bench: V_o1 at seven sensor imbalances in one run, its least-squares gain and its
// largest deviation from that line.

use super::transient::{self, Start};
use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::Result;
use std::fmt::Write;

pub const TITLE: &str = "Transfer of the front end at seven sensor imbalances, from the state of equation (7)";

/// C_S1 - C_S2 from -full scale to +full scale in equal steps
pub const POINTS: usize = 7;

/// dC of each point in fF (C_S1 - C_S2 = 2 dC)
pub fn imbalances(spec: &Spec) -> Vec<f64> {
    let peak = spec.sensor.full_scale_ff / 2.0;
    (0..POINTS)
        .map(|k| peak * (2.0 * k as f64 / (POINTS - 1) as f64 - 1.0))
        .collect()
}

/// The least-squares line through V_o1 against dC, its slope as the gain with the sense of the
/// specification, and the largest deviation from it in per cent of full scale
pub fn fit(spec: &Spec, points: &[f64]) -> String {
    let count = points.len();
    let mut out =
        format!("\n* LEAST-SQUARES LINE\nlet dc_points = vector({count})\nlet vo1_points = vector({count})\n");
    for (index, dc) in points.iter().enumerate() {
        writeln!(
            out,
            "let dc_points[{index}] = {dc:.4}\nlet vo1_points[{index}] = $vo1_{}",
            index + 1
        )
        .unwrap();
    }
    write!(
        out,
        r#"let dc_mean = mean(dc_points)
let vo1_mean = mean(vo1_points)
let slope = mean((dc_points - dc_mean) * (vo1_points - vo1_mean)) / mean((dc_points - dc_mean) ^ 2)
let deviation = abs(vo1_points - (vo1_mean + slope * (dc_points - dc_mean)))
let gain_mv_per_ff = -slope * 1e3
let nonlinearity_pct = vecmax(deviation) / {full_scale} * 100
"#,
        full_scale = transient::full_scale_v(spec),
    )
    .unwrap();
    out
}

pub fn deck(sizing: &SizingFile, spec: &Spec, dut: &str) -> Result<String> {
    let mut out = transient::circuit(spec, TITLE, dut, Start::Equation7)?;
    let points = imbalances(spec);
    out.push_str(&transient::points_control(spec, sizing, &points)?);
    out.push_str(&fit(spec, &points));
    out.push_str(&transient::drift_figure(spec, points.len()));
    let plus = points.len();
    write!(
        out,
        r#"
if $voids = 0
  echo "gain_mv_per_ff = $&gain_mv_per_ff"
  echo "nonlinearity_pct = $&nonlinearity_pct"
  echo "drift_pct = $&drift_pct"
  let vo1_plus_full_scale_mv = $vo1_{plus} * 1e3
  echo "vo1_plus_full_scale_mv = $&vo1_plus_full_scale_mv"
end
.endc
.end
"#
    )?;
    Ok(out)
}
