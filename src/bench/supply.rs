// The supply bench: the vdd current of the whole front end over whole clocked periods, with the
// sensor balanced and at full scale.

use super::transient::{self, POINT_PERIODS, Point, Start};
use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::Result;
use std::fmt::Write;

pub const TITLE: &str = "Supply current of the front end over whole clock periods, balanced and at full scale";

pub fn deck(sizing: &SizingFile, spec: &Spec, dut: &str) -> Result<String> {
    let mut out = transient::circuit(spec, TITLE, dut, Start::Equation7)?;
    let points = [0.0, spec.sensor.full_scale_ff / 2.0];
    writeln!(out, "\n.control")?;
    out.push_str(&transient::control_start(Start::Equation7));
    for (index, dc) in points.iter().enumerate() {
        let point = Point::at(spec, sizing, *dc)?;
        out.push_str(&transient::point_block(
            spec,
            index + 1,
            &point,
            Start::Equation7,
            POINT_PERIODS,
        ));
    }
    out.push_str(&transient::drift_figure(spec, points.len()));
    out.push_str(
        r#"
let supply_1 = $supply_1
let supply_2 = $supply_2
let current_ua = supply_1 * 1e6
if supply_2 > supply_1
  let current_ua = supply_2 * 1e6
end
if $voids = 0
  echo "current_ua = $&current_ua"
  echo "drift_pct = $&drift_pct"
end
.endc
.end
"#,
    );
    Ok(out)
}
