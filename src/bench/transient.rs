// Clocked transient benches of the front end: the clocks, the sensor, the start from the state of
// equation (7), and the whole-period averages that every point of a bench takes.

use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::{Result, ensure};
use std::fmt::Write;

/// Periods before the two that are averaged; each removes about half of the error left by the start
pub const SETTLING_PERIODS: usize = 10;
/// Whole periods averaged after the settling
pub const AVERAGED_PERIODS: usize = 2;
/// The start of a run is void when the output common mode of its first period is further than this from V_AGND
pub const START_CM_LIMIT_V: f64 = 0.050;
/// The start of a run is void when a net that the .ic names reads back further than this from its value at t = 0
const READBACK_LIMIT_V: f64 = 1e-3;
/// Clock edges, short against the 50 ns non-overlap
const EDGE_S: f64 = 1e-9;
/// t = 0 lies this long before phi1 falls, with phi1 and phi1d high and the period's charge moved
const LEAD_S: f64 = 200e-9;
/// Largest step between the clock edges, where ngspice cuts its own steps. Against reltol 1e-5 and
/// 20 ns, 250 ns and reltol 1e-4 move V_o1 at full scale by 5 uV at tt_hot and 44 uV at tt_cold,
/// and the nonlinearity by less than 0.005 % FS, in less than half the time
/// (scripts/tolerance_study.sh).
const MAX_STEP_S: f64 = 250e-9;

/// Relative tolerance of every run, set again after each `reset`
const RELTOL: &str = "1e-4";

/// The front end as the benches instantiate it
pub const DUT: &str = "Xfe sense_a sense_b exc outp outn v_agnd v_r phi1 phi1d phi2 phi2d rst vdd vss frontend";

/// Inner nets of the front end that float at t = 0 and are started by `.ic`
pub const SUMMING_NODES: [&str; 2] = ["xfe.sum_n", "xfe.sum_p"];
pub const CMFB_NODE: &str = "xfe.cmfb";
/// The loads' bias line, where the CMFB node settles when the output common mode is at V_AGND
pub const BIAS_P_NODE: &str = "xfe.bias_p";

/// The clock period and its edges, from the spec file
#[derive(Clone, Copy, Debug)]
pub struct Timing {
    pub period_s: f64,
    pub nonoverlap_s: f64,
    pub delay_s: f64,
}

impl Timing {
    pub fn of(spec: &Spec) -> Timing {
        Timing {
            period_s: spec.period_s(),
            nonoverlap_s: spec.clock.nonoverlap_ns * 1e-9,
            delay_s: spec.clock.delay_ns * 1e-9,
        }
    }

    /// How long phi1 and phi2 are high: each half period less the delay and the non-overlap
    fn high_s(&self) -> f64 {
        self.period_s / 2.0 - self.nonoverlap_s - self.delay_s
    }

    /// The four phases as PULSE sources, t = 0 lying LEAD_S before phi1 falls
    fn sources(&self) -> String {
        let low = self.period_s - self.high_s() - EDGE_S;
        let high = self.high_s() - EDGE_S;
        let rise_phi2 = LEAD_S + self.delay_s + self.nonoverlap_s;
        let pulse = |v1: &str, v2: &str, delay: f64, width: f64| {
            format!(
                "PULSE({v1} {v2} {} {} {} {} {})",
                seconds(delay),
                seconds(EDGE_S),
                seconds(EDGE_S),
                seconds(width),
                seconds(self.period_s)
            )
        };
        [
            format!("Vphi1 phi1 0 {}", pulse("{vdd}", "0", LEAD_S, low)),
            format!("Vphi1d phi1d 0 {}", pulse("{vdd}", "0", LEAD_S + self.delay_s, low)),
            format!("Vphi2 phi2 0 {}", pulse("0", "{vdd}", rise_phi2, high)),
            format!("Vphi2d phi2d 0 {}", pulse("0", "{vdd}", rise_phi2 + self.delay_s, high)),
        ]
        .join("\n")
    }
}

/// Seconds in ngspice's notation, to the picosecond
fn seconds(value: f64) -> String {
    let ps = (value * 1e12).round() as i64;
    if ps % 1_000_000 == 0 {
        format!("{}u", ps / 1_000_000)
    } else if ps % 1000 == 0 {
        format!("{}n", ps / 1000)
    } else {
        format!("{ps}p")
    }
}

/// V_o1 of equation (7) at one imbalance dC (C_S1 - C_S2 = 2 dC), with the netlist's C_FB
pub fn equation_7(spec: &Spec, c_fb_f: f64, delta_c_f: f64) -> f64 {
    -4.0 * (spec.references.v_r - spec.references.v_agnd) * delta_c_f / c_fb_f
}

/// C_FB of the netlist: its two halves as sized
pub fn c_fb_f(sizing: &SizingFile) -> Result<f64> {
    let half = sizing.capacitor("CFB")?.ff * 1e-15;
    ensure!(half > 0.0, "C_FB half of {half} F");
    Ok(2.0 * half)
}

/// The ideal full-scale output, 4 (V_R - V_AGND) / C_FB at the peak imbalance, with the nominal C_FB
pub fn full_scale_v(spec: &Spec) -> f64 {
    2.0 * (spec.references.v_r - spec.references.v_agnd) * spec.sensor.full_scale_ff / (spec.integrator.c_fb_pf * 1e3)
}

/// One clocked point of a bench: the sensor imbalance and the outputs that equation (7) gives there
#[derive(Clone, Copy, Debug)]
pub struct Point {
    pub delta_c_ff: f64,
    pub outp_v: f64,
    pub outn_v: f64,
}

impl Point {
    pub fn at(spec: &Spec, sizing: &SizingFile, delta_c_ff: f64) -> Result<Point> {
        let v_o1 = equation_7(spec, c_fb_f(sizing)?, delta_c_ff * 1e-15);
        let v_agnd = spec.references.v_agnd;
        Ok(Point {
            delta_c_ff,
            outp_v: v_agnd + v_o1 / 2.0,
            outn_v: v_agnd - v_o1 / 2.0,
        })
    }
}

/// Everything ahead of `.control`: supplies, references, clocks, the sensor, the cell and its `.ic`
pub fn circuit(spec: &Spec, title: &str, dut: &str) -> Result<String> {
    let mut out = String::new();
    let r = &spec.references;
    let s = &spec.sensor;
    writeln!(out, "{title}")?;
    writeln!(out, "* generated by brusize benches from the sizing file; do not edit")?;
    writeln!(out, ".param dc_ff=0 ic_outp={v} ic_outn={v} ic_cmfb={v}", v = r.v_agnd)?;

    writeln!(out, "\n* SUPPLY, REFERENCES AND RESET")?;
    writeln!(out, "Vdd vdd 0 {{vdd}}\nVss vss 0 0")?;
    writeln!(out, "Vagnd v_agnd 0 {}\nVr v_r 0 {}\nVrst rst 0 0", r.v_agnd, r.v_r)?;

    writeln!(out, "\n* CLOCKS")?;
    writeln!(out, "{}", Timing::of(spec).sources())?;

    writeln!(
        out,
        "\n* SENSOR; C_S1 - C_S2 = 2 dC, and every node has its wiring to ground"
    )?;
    writeln!(out, "CS1 sense_a exc {{({} + dc_ff) * 1e-15}}", s.c_s0_ff)?;
    writeln!(out, "CS2 sense_b exc {{({} - dc_ff) * 1e-15}}", s.c_s0_ff)?;
    for node in ["sense_a", "sense_b", "exc"] {
        writeln!(out, "CW_{node} {node} 0 {}p", s.wiring_pf)?;
    }

    writeln!(out, "\n* FRONT END")?;
    writeln!(out, "{dut}")?;

    writeln!(out, "\n* START AT THE STATE OF EQUATION (7), AT THE END OF PHASE 1")?;
    write!(out, ".ic v(outp)={{ic_outp}} v(outn)={{ic_outn}}")?;
    for node in SUMMING_NODES {
        write!(out, " v({node})={}", r.v_agnd)?;
    }
    writeln!(out, " v({CMFB_NODE})={{ic_cmfb}}")?;
    Ok(out)
}

/// The head of every control section: the CMFB node, which has no DC path, starts at the loads'
/// bias line of this corner's operating point, and no point has voided yet
pub fn control_start() -> String {
    format!(
        "* the CMFB node has no DC path; it starts at the loads' bias line of this corner\n\
         op\nlet bias_p_now = v({BIAS_P_NODE})\nset ic_cmfb = \"$&bias_p_now\"\nset voids = 0\n"
    )
}

/// One point's run: the nets that its `.ic` names are read back at t = 0, the first period's
/// output common mode is judged, and V_o1 and the vdd current are averaged over the two last
/// periods, each on its own, so that their difference is the drift
pub fn point_block(spec: &Spec, index: usize, point: &Point) -> String {
    let t = Timing::of(spec).period_s;
    let periods = SETTLING_PERIODS + AVERAGED_PERIODS;
    let v_agnd = spec.references.v_agnd;
    let mut readback = vec![
        ("outp".to_string(), format!("{:.6}", point.outp_v)),
        ("outn".to_string(), format!("{:.6}", point.outn_v)),
    ];
    readback.extend(SUMMING_NODES.iter().map(|n| (n.to_string(), format!("{v_agnd}"))));
    readback.push((CMFB_NODE.to_string(), "$ic_cmfb".to_string()));
    // A net that is missing leaves `miss` at 1 V, and a failed measure or a short run voids the point too
    let checks: String = readback
        .iter()
        .map(|(net, value)| {
            format!(
                "let miss = 1\nlet miss = abs(v({net})[0] - {value})\nif miss > ic_miss\n  let ic_miss = miss\nend\n"
            )
        })
        .collect();
    format!(
        r#"
* POINT {index}: C_S1 - C_S2 = {span} fF
alterparam dc_ff = {dc}
alterparam ic_outp = {outp:.6}
alterparam ic_outn = {outn:.6}
alterparam ic_cmfb = $ic_cmfb
reset
* reset drops the options, so reltol is set again for every point
option reltol={reltol}
tran {step} {stop} 0 {step}
let ic_miss = 0
{checks}let vo1 = v(outp) - v(outn)
let cm_error = (v(outp) + v(outn)) / 2 - v(v_agnd)
let supply = -i(vdd)
meas tran cm_first avg cm_error from=0 to={t1}
meas tran vo1_prev avg vo1 from={t_prev} to={t_last}
meas tran vo1_last avg vo1 from={t_last} to={t_end}
meas tran supply_prev avg supply from={t_prev} to={t_last}
meas tran supply_last avg supply from={t_last} to={t_end}
let t_stop = time[length(time) - 1]
if t_stop < {t_short}
  echo "void: point {index}: the run ended at $&t_stop s, short of its last period"
  set voids = 1
end
if ic_miss > {readback_limit}
  echo "void: point {index}: a net that the .ic names reads $&ic_miss V away from its value at t = 0"
  set voids = 1
end
if abs(cm_first) > {cm_limit}
  echo "void: point {index}: the output common mode of the first period is $&cm_first V from V_AGND"
  set voids = 1
end
let vo1_{index} = (vo1_prev + vo1_last) / 2
let drift_{index} = vo1_last - vo1_prev
let supply_{index} = (supply_prev + supply_last) / 2
set vo1_{index} = "$&vo1_{index}"
set drift_{index} = "$&drift_{index}"
set supply_{index} = "$&supply_{index}"
echo "point {index}: dC = {dc} fF, V_o1 = $&vo1_{index} V, drift $&drift_{index} V, vdd current $&supply_{index} A"
"#,
        span = format!("{:.4}", 2.0 * point.delta_c_ff),
        dc = format!("{:.4}", point.delta_c_ff),
        outp = point.outp_v,
        outn = point.outn_v,
        step = seconds(MAX_STEP_S),
        stop = seconds(periods as f64 * t),
        t1 = seconds(t),
        t_prev = seconds((periods - 2) as f64 * t),
        t_last = seconds((periods - 1) as f64 * t),
        t_end = seconds(periods as f64 * t),
        t_short = seconds(periods as f64 * t - EDGE_S),
        readback_limit = READBACK_LIMIT_V,
        reltol = RELTOL,
        cm_limit = START_CM_LIMIT_V,
    )
}

/// The largest drift of the points, with its sign, in per cent of full scale
pub fn drift_figure(spec: &Spec, bench_points: usize) -> String {
    let mut out = String::from("let drift_worst = 0\n");
    for index in 1..=bench_points {
        writeln!(
            out,
            "let drift_now = $drift_{index}\nif abs(drift_now) > abs(drift_worst)\n  let drift_worst = drift_now\nend"
        )
        .unwrap();
    }
    writeln!(out, "let drift_pct = drift_worst / {} * 100", full_scale_v(spec)).unwrap();
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seconds_keep_their_prefix() {
        assert_eq!(seconds(15.625e-6), "15625n");
        assert_eq!(seconds(2e-6), "2u");
        assert_eq!(seconds(1e-9), "1n");
        assert_eq!(seconds(7.5e-12), "8p");
    }
}
