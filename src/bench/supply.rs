// The supply bench: the vdd current of the whole front end over whole clocked periods, with the
// sensor balanced and at full scale.

use super::transient::{self, Start};
use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::Result;

pub const TITLE: &str = "Supply current of the front end over whole clock periods, balanced and at full scale";

pub fn deck(sizing: &SizingFile, spec: &Spec, dut: &str) -> Result<String> {
    let mut out = transient::circuit(spec, TITLE, dut, Start::Equation7)?;
    let points = [0.0, spec.sensor.full_scale_ff / 2.0];
    out.push_str(&transient::points_control(spec, sizing, &points)?);
    out.push_str(&transient::drift_figure(spec, points.len()));
    out.push_str(
        r#"
let supply_1 = $supply_1
let supply_2 = $supply_2
let current_ua = supply_1 * 1e6
if supply_2 > supply_1
  let current_ua = supply_2 * 1e6
end
"#,
    );
    out.push_str(&transient::figures_end(&["current_ua", "drift_pct"]));
    Ok(out)
}
