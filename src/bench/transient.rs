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
/// Periods of one point started at equation (7)
pub const POINT_PERIODS: usize = SETTLING_PERIODS + AVERAGED_PERIODS;
/// The start of a run is void when the output common mode of its first period is further than this from V_AGND
pub const START_CM_LIMIT_V: f64 = 0.050;
/// The start of a run is void when a net that the .ic names reads back further than this from its value at t = 0
const READBACK_LIMIT_V: f64 = 1e-3;
/// Clock edges, short against the 50 ns non-overlap
pub(crate) const EDGE_S: f64 = 1e-9;
/// t = 0 lies this long before phi1 falls, with phi1 and phi1d high and the period's charge moved
const LEAD_S: f64 = 200e-9;
/// Largest step between the clock edges, where ngspice cuts its own steps. Against reltol 1e-5 and
/// 20 ns, 250 ns and reltol 1e-4 move V_o1 at full scale by 5 uV at tt_hot and 44 uV at tt_cold,
/// and the nonlinearity by less than 0.005 % FS, in less than half the time
/// (scripts/tolerance_study.sh).
const MAX_STEP_S: f64 = 250e-9;

/// Relative tolerance of every run, set again after each `reset`
const RELTOL: &str = "1e-4";
/// Relative tolerance of a settling run. Its end state only starts the measured run, which takes
/// the differential error it leaves out at about half per period. On a mismatch sample at ff_cold
/// (2026-12-21) 12 periods at 1e-3 took 5.3 s against 8.5 s, left V_o1 0.17 mV off the run at
/// 1e-4, and left the output common mode within 0.05 mV of it
const SETTLING_RELTOL: &str = "1e-3";

/// The front end as the benches instantiate it
pub const DUT: &str = "Xfe sense_a sense_b exc outp outn v_agnd v_r phi1 phi1d phi2 phi2d rst vdd vss frontend";

/// Inner nets of the front end that float at t = 0 and are started by `.ic`
pub const SUMMING_NODES: [&str; 2] = ["xfe.sum_n", "xfe.sum_p"];
pub const CMFB_NODE: &str = "xfe.cmfb";
/// The op-amp's first-stage outputs, on the Miller capacitors
pub const FIRST_STAGE_NODES: [&str; 2] = ["xfe.xop.first_a", "xfe.xop.first_b"];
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

    /// The four phases, t = 0 lying LEAD_S before phi1 falls
    pub fn phases(&self) -> [Phase; 4] {
        let low = self.period_s - self.high_s() - EDGE_S;
        let high = self.high_s() - EDGE_S;
        let rise_phi2 = LEAD_S + self.delay_s + self.nonoverlap_s;
        let phase = |pin, starts_high, first_edge_s, width_s| Phase {
            pin,
            starts_high,
            first_edge_s,
            width_s,
        };
        [
            phase("phi1", true, LEAD_S, low),
            phase("phi1d", true, LEAD_S + self.delay_s, low),
            phase("phi2", false, rise_phi2, high),
            phase("phi2d", false, rise_phi2 + self.delay_s, high),
        ]
    }

    /// A PULSE from `v1` to `v2` on the edges of one phase
    pub fn pulse(&self, phase: &Phase, v1: &str, v2: &str) -> String {
        format!(
            "PULSE({v1} {v2} {} {} {} {} {})",
            seconds(phase.first_edge_s),
            seconds(EDGE_S),
            seconds(EDGE_S),
            seconds(phase.width_s),
            seconds(self.period_s)
        )
    }

    /// The four phases as PULSE sources between 0 and vdd
    fn sources(&self) -> String {
        self.phases()
            .iter()
            .map(|phase| {
                let (v1, v2) = if phase.starts_high {
                    ("{vdd}", "0")
                } else {
                    ("0", "{vdd}")
                };
                format!("V{pin} {pin} 0 {}", self.pulse(phase, v1, v2), pin = phase.pin)
            })
            .collect::<Vec<_>>()
            .join("\n")
    }
}

/// One phase pin: its level at t = 0, its first edge, and how long it then stays at the other level
#[derive(Clone, Copy, Debug)]
pub struct Phase {
    pub pin: &'static str,
    pub starts_high: bool,
    pub first_edge_s: f64,
    pub width_s: f64,
}

/// Seconds in ngspice's notation, to the picosecond
pub(crate) fn seconds(value: f64) -> String {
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

/// Where a run's `.ic` comes from
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Start {
    /// The outputs at equation (7) and the summing nodes at V_AGND, in a deck of points
    Equation7,
    /// As `Equation7`, with the first-stage outputs at the operating point, in a deck that carries
    /// its end state on
    Settling,
    /// The end state of the settling run in the same ngspice run, held in control variables
    Carried,
}

impl Start {
    /// Decks with a settling run name the first-stage outputs too, because the Miller capacitors
    /// hold their state and an operating point with both outputs held drives them to a rail
    fn names_first_stage(self) -> bool {
        self != Start::Equation7
    }
}

/// The control variable or parameter that starts an `.ic` net
fn start_name(net: &str) -> String {
    format!("ic_{}", net.rsplit('.').next().unwrap_or(net))
}

/// The sensor at the parameter `dc_ff` (C_S1 - C_S2 = 2 dC), with the wiring of each of its nodes to ground
pub(crate) fn sensor(spec: &Spec) -> String {
    let s = &spec.sensor;
    let mut out = String::from("\n* SENSOR; C_S1 - C_S2 = 2 dC, and every node has its wiring to ground\n");
    writeln!(out, "CS1 sense_a exc {{({} + dc_ff) * 1e-15}}", s.c_s0_ff).unwrap();
    writeln!(out, "CS2 sense_b exc {{({} - dc_ff) * 1e-15}}", s.c_s0_ff).unwrap();
    for node in ["sense_a", "sense_b", "exc"] {
        writeln!(out, "CW_{node} {node} 0 {}p", s.wiring_pf).unwrap();
    }
    out
}

/// The mean of `vector` over one window, as `name`. ngspice's `meas avg` ends a window at the last
/// time point inside it and divides by that shorter span, which read a square wave of 10 mV at the
/// clock rate 0.16 mV off, so the window is integrated, which interpolates at both ends, and divided
/// by its length. The integral is taken about the window's first value, because a measure keeps
/// about seven figures, which on 0.1 V of V_o1 left steps of 64 nV
pub(crate) fn window_mean(name: &str, vector: &str, from_s: f64, to_s: f64) -> String {
    format!(
        "meas tran {name}_start find {vector} at={from}\n\
         let {name}_about = {vector} - {name}_start\n\
         meas tran {name}_integral integ {name}_about from={from} to={to}\n\
         let {name} = {name}_start + {name}_integral / {span:e}\n\
         echo \"{name} = $&{name}\"\n",
        from = seconds(from_s),
        to = seconds(to_s),
        span = to_s - from_s
    )
}

/// Everything ahead of `.control`: supplies, references, clocks, the sensor, the cell and its `.ic`
pub fn circuit(spec: &Spec, title: &str, dut: &str, start: Start) -> Result<String> {
    let mut out = String::new();
    let r = &spec.references;
    writeln!(out, "{title}")?;
    writeln!(out, "* generated by brusize benches from the sizing file; do not edit")?;
    write!(out, ".param dc_ff=0 ic_outp={v} ic_outn={v} ic_cmfb={v}", v = r.v_agnd)?;
    if start.names_first_stage() {
        for node in SUMMING_NODES.iter().chain(&FIRST_STAGE_NODES) {
            write!(out, " {}={}", start_name(node), r.v_agnd)?;
        }
    }
    writeln!(out)?;

    writeln!(out, "\n* SUPPLY, REFERENCES AND RESET")?;
    writeln!(out, "Vdd vdd 0 {{vdd}}\nVss vss 0 0")?;
    writeln!(out, "Vagnd v_agnd 0 {}\nVr v_r 0 {}\nVrst rst 0 0", r.v_agnd, r.v_r)?;

    writeln!(out, "\n* CLOCKS")?;
    writeln!(out, "{}", Timing::of(spec).sources())?;

    out.push_str(&sensor(spec));

    writeln!(out, "\n* FRONT END")?;
    writeln!(out, "{dut}")?;

    if start.names_first_stage() {
        writeln!(
            out,
            "\n* START AT THE END OF PHASE 1, AT EQUATION (7) FOR THE SETTLING RUN AND AT ITS END STATE AFTER IT"
        )?;
        write!(out, ".ic v(outp)={{ic_outp}} v(outn)={{ic_outn}}")?;
        for node in SUMMING_NODES.iter().chain(&FIRST_STAGE_NODES) {
            write!(out, " v({node})={{{}}}", start_name(node))?;
        }
    } else {
        writeln!(out, "\n* START AT THE STATE OF EQUATION (7), AT THE END OF PHASE 1")?;
        write!(out, ".ic v(outp)={{ic_outp}} v(outn)={{ic_outn}}")?;
        for node in SUMMING_NODES {
            write!(out, " v({node})={}", r.v_agnd)?;
        }
    }
    writeln!(out, " v({CMFB_NODE})={{ic_cmfb}}")?;
    Ok(out)
}

/// The head of every control section: the CMFB node, which has no DC path, starts at the loads'
/// bias line of this corner's operating point, and no point has voided yet. A deck with a settling
/// run starts both first-stage outputs at their mean in the same operating point
pub fn control_start(start: Start) -> String {
    let mut out = format!(
        "* the CMFB node has no DC path; it starts at the loads' bias line of this corner\n\
         op\nlet bias_p_now = v({BIAS_P_NODE})\nset ic_cmfb = \"$&bias_p_now\"\n"
    );
    if start.names_first_stage() {
        let [a, b] = FIRST_STAGE_NODES;
        out.push_str(&format!("let first_now = (v({a}) + v({b})) / 2\n"));
        for node in FIRST_STAGE_NODES {
            out.push_str(&format!("set {} = \"$&first_now\"\n", start_name(node)));
        }
    }
    out.push_str("set voids = 0\n");
    out
}

/// The nets that a run's `.ic` names, each with the level it starts at, as the control section writes it
fn start_levels(spec: &Spec, point: &Point, start: Start) -> Vec<(String, String)> {
    let v_agnd = spec.references.v_agnd;
    let carried = |net: &str| (net.to_string(), format!("${}", start_name(net)));
    let mut levels = match start {
        Start::Equation7 | Start::Settling => {
            let mut fixed = vec![
                ("outp".to_string(), format!("{:.6}", point.outp_v)),
                ("outn".to_string(), format!("{:.6}", point.outn_v)),
            ];
            fixed.extend(SUMMING_NODES.iter().map(|n| (n.to_string(), format!("{v_agnd}"))));
            fixed
        }
        Start::Carried => ["outp", "outn"]
            .iter()
            .chain(&SUMMING_NODES)
            .map(|net| carried(net))
            .collect(),
    };
    if start.names_first_stage() {
        levels.extend(FIRST_STAGE_NODES.iter().map(|net| carried(net)));
    }
    levels.push((CMFB_NODE.to_string(), "$ic_cmfb".to_string()));
    levels
}

/// The `alterparam` lines that start a run at `levels`; the CMFB node and the first-stage
/// outputs come from control variables of the same name in every run
fn alter_lines(levels: &[(String, String)]) -> String {
    levels
        .iter()
        .filter(|(_, level)| !level.starts_with("$"))
        .map(|(net, level)| format!("alterparam {} = {level}\n", start_name(net)))
        .chain(
            levels
                .iter()
                .filter(|(_, level)| level.starts_with("$"))
                .map(|(net, _)| format!("alterparam {name} = ${name}\n", name = start_name(net))),
        )
        .collect()
}

/// The largest distance at t = 0 of the `.ic` nets from their levels, as `ic_miss`. A net that is
/// missing leaves `miss` at 1 V, and a failed measure or a short run voids the point too
fn readback_checks(levels: &[(String, String)]) -> String {
    let mut out = String::from("let ic_miss = 0\n");
    for (net, value) in levels {
        out.push_str(&format!(
            "let miss = 1\nlet miss = abs(v({net})[0] - {value})\nif miss > ic_miss\n  let ic_miss = miss\nend\n"
        ));
    }
    out
}

/// A transient from the `.ic` of the parameters just altered. `reset` drops the options, so the
/// tolerance is set again for every run
fn transient_run(reltol: &str, stop_s: f64) -> String {
    format!(
        "reset\noption reltol={reltol}\ntran {step} {stop} 0 {step}\n",
        step = seconds(MAX_STEP_S),
        stop = seconds(stop_s)
    )
}

/// One point's run of `periods` periods: the nets that its `.ic` names are read back at t = 0,
/// the first period's output common mode is judged, and V_o1 and the vdd current are averaged
/// over the two last periods, each on its own, so that their difference is the drift
pub fn point_block(spec: &Spec, index: usize, point: &Point, start: Start, periods: usize) -> String {
    let t = Timing::of(spec).period_s;
    let readback = start_levels(spec, point, start);
    let checks = readback_checks(&readback);
    // a deck of points writes the summing nodes' level into its .ic line
    let parameters: Vec<(String, String)> = readback
        .iter()
        .filter(|(net, _)| start.names_first_stage() || !SUMMING_NODES.contains(&net.as_str()))
        .cloned()
        .collect();
    let alter = alter_lines(&parameters);
    format!(
        r#"
* POINT {index}: C_S1 - C_S2 = {span} fF
alterparam dc_ff = {dc}
{alter}{run}{checks}let vo1 = v(outp) - v(outn)
let cm_error = (v(outp) + v(outn)) / 2 - v(v_agnd)
let supply = -i(vdd)
{means}let t_stop = time[length(time) - 1]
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
        run = transient_run(RELTOL, periods as f64 * t),
        means = [
            window_mean("cm_first", "cm_error", 0.0, t),
            window_mean("vo1_prev", "vo1", (periods - 2) as f64 * t, (periods - 1) as f64 * t),
            window_mean("vo1_last", "vo1", (periods - 1) as f64 * t, periods as f64 * t),
            window_mean(
                "supply_prev",
                "supply",
                (periods - 2) as f64 * t,
                (periods - 1) as f64 * t
            ),
            window_mean("supply_last", "supply", (periods - 1) as f64 * t, periods as f64 * t),
        ]
        .concat(),
        t_short = seconds(periods as f64 * t - EDGE_S),
        readback_limit = READBACK_LIMIT_V,
        cm_limit = START_CM_LIMIT_V,
    )
}

/// A run of `periods` periods from the state of equation (7) at `point`, whose end state, one
/// phase point after whole periods, starts the next run through the control variables of
/// `Start::Carried`
pub fn settling_block(spec: &Spec, point: &Point, periods: usize) -> String {
    let t = Timing::of(spec).period_s;
    let starts = start_levels(spec, point, Start::Settling);
    let alter = alter_lines(&starts);
    let carry: String = starts
        .iter()
        .map(|(net, _)| {
            let name = start_name(net);
            format!("let {name} = v({net})[last]\nset {name} = \"$&{name}\"\n")
        })
        .collect();
    format!(
        r#"
* SETTLING RUN: C_S1 - C_S2 = {span} fF from the state of equation (7); its end state starts the next run
alterparam dc_ff = {dc}
{alter}{run}{checks}if ic_miss > {readback_limit}
  echo "void: the settling run: a net that the .ic names reads $&ic_miss V away from its value at t = 0"
  set voids = 1
end
let last = length(time) - 1
let t_stop = time[last]
if t_stop < {t_short}
  echo "void: the settling run ended at $&t_stop s, short of its last period"
  set voids = 1
end
{carry}echo "settled: outp $ic_outp V, outn $ic_outn V, cmfb $ic_cmfb V"
"#,
        span = format!("{:.4}", 2.0 * point.delta_c_ff),
        dc = format!("{:.4}", point.delta_c_ff),
        run = transient_run(SETTLING_RELTOL, periods as f64 * t),
        t_short = seconds(periods as f64 * t - EDGE_S),
        checks = readback_checks(&starts),
        readback_limit = READBACK_LIMIT_V,
    )
}

/// The `.control` section of a deck of points started at equation (7), up to its figures
pub fn points_control(spec: &Spec, sizing: &SizingFile, imbalances_ff: &[f64]) -> Result<String> {
    let mut out = String::from("\n.control\n");
    out.push_str(&control_start(Start::Equation7));
    for (index, dc) in imbalances_ff.iter().enumerate() {
        let point = Point::at(spec, sizing, *dc)?;
        out.push_str(&point_block(spec, index + 1, &point, Start::Equation7, POINT_PERIODS));
    }
    Ok(out)
}

/// The end of a deck: its figures, printed only when no run voided
pub fn figures_end(figures: &[&str]) -> String {
    let mut out = String::from("if $voids = 0\n");
    for name in figures {
        out.push_str(&format!("  echo \"{name} = $&{name}\"\n"));
    }
    out.push_str("end\n.endc\n.end\n");
    out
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
