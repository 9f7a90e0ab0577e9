// The start-up bench: the front end from 0 V through a supply ramp, the reset and 50 clocked periods.

use super::transient::{self, EDGE_S, Timing, seconds, window_mean};
use crate::circuit::{self, Element, Subcircuit};
use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::{Result, bail};
use std::collections::BTreeSet;
use std::fmt::Write;

pub const TITLE: &str = "Start-up of the front end from 0 V through a 1 ms ramp of vdd and the references";

/// vdd, V_R and V_AGND rise together from 0 V over this time
const RAMP_S: f64 = 1e-3;
/// The bias core alone passes 0.3 V on bias_n 0.25 to 0.42 ms into the ramp (doc/opamp.md) and then
/// follows vdd, so once vdd stops only the settling of the bias lines remains. 100 us gives it over six
/// periods, and in the runs of 2026-12-21 no bias line moved by more than 0.23 mV after t_valid.
const BIAS_ALLOWANCE_S: f64 = 100e-6;
/// rst is held this many whole periods after vdd, the references and the bias are valid
const RESET_PERIODS: usize = 4;
/// Periods run after rst falls, the last two averaged
const RUN_PERIODS: usize = 50;

/// A net further than this from 0 V at t = 0 voids the run
const START_LIMIT_V: f64 = 0.010;
/// V_R and V_AGND never more than this above vdd
const REFERENCE_HEADROOM_V: f64 = 0.3;
/// A bias line further than this at t_valid from its value at the end voids the run
const BIAS_LIMIT_V: f64 = 0.005;

/// Largest step between the clock edges, where ngspice cuts its own steps. In the runs of 2026-12-21
/// at tt_hot and ss_cold, reltol 1e-4 with 5 us steps read cm_error_mv 0.010 and 0.004 mV above the
/// 1e-4 and 250 ns of the other benches and vo1_mv within 1 uV of them, with 15 % fewer time points.
/// Reltol 1e-3 moved vo1_mv by 0.15 mV at tt_hot.
const MAX_STEP_S: f64 = 5e-6;
const RELTOL: &str = "1e-4";

/// The bias lines that must be valid when the count of rst starts
const BIAS_LINES: [&str; 4] = ["xfe.bias_n", "xfe.bias_p", "xfe.cascode_n", "xfe.cascode_p"];
/// The reference pins and their sources
const REFERENCES: [(&str, &str); 2] = [("v_r", "vr"), ("v_agnd", "vagnd")];

/// Unit waveform of rst, 1 once it has fallen
const RESET_UNIT: &str = "rst_low";

/// The times of the run, each on a period boundary
struct Schedule {
    period_s: f64,
    valid_s: f64,
    release_s: f64,
    stop_s: f64,
}

impl Schedule {
    fn of(spec: &Spec) -> Schedule {
        let period_s = spec.period_s();
        let valid_periods = ((RAMP_S + BIAS_ALLOWANCE_S) / period_s - 1e-9).ceil() as usize;
        let release_periods = valid_periods + RESET_PERIODS;
        Schedule {
            period_s,
            valid_s: valid_periods as f64 * period_s,
            release_s: release_periods as f64 * period_s,
            stop_s: (release_periods + RUN_PERIODS) as f64 * period_s,
        }
    }
}

/// The unit waveform of a phase: the phase itself when it starts low, its complement when it starts high
fn phase_unit(phase: &transient::Phase) -> String {
    let sense = if phase.starts_high { "low" } else { "high" };
    format!("{}_{sense}", phase.pin)
}

/// The bench's own nets, all of which must start at 0 V
fn top_nets(timing: &Timing) -> Vec<String> {
    let mut nets: Vec<String> = circuit::frontend::PORTS.iter().map(|net| net.to_string()).collect();
    nets.extend(timing.phases().iter().map(phase_unit));
    nets.push(RESET_UNIT.to_string());
    nets
}

/// Supplies, references, clocks and rst, each from 0 V
fn sources(spec: &Spec, schedule: &Schedule) -> String {
    let timing = Timing::of(spec);
    let r = &spec.references;
    let ramp = seconds(RAMP_S);
    let mut out = String::new();

    writeln!(out, "\n* SUPPLY AND REFERENCES, RAMPED TOGETHER FROM 0 V").unwrap();
    writeln!(out, "Vdd vdd 0 PWL(0 0 {ramp} {{vdd}})\nVss vss 0 0").unwrap();
    writeln!(out, "Vagnd v_agnd 0 PWL(0 0 {ramp} {})", r.v_agnd).unwrap();
    writeln!(out, "Vr v_r 0 PWL(0 0 {ramp} {})", r.v_r).unwrap();

    // The unit waveforms start at 0 V too, so a phase that starts high is built from its complement
    writeln!(out, "\n* CLOCKS AND RESET AT THE LEVEL OF VDD").unwrap();
    for phase in timing.phases() {
        let unit = phase_unit(&phase);
        let level = if phase.starts_high {
            format!("(1 - v({unit}))")
        } else {
            format!("v({unit})")
        };
        writeln!(out, "V{unit} {unit} 0 {}", timing.pulse(&phase, "0", "1")).unwrap();
        writeln!(out, "B{pin} {pin} 0 V = v(vdd) * {level}", pin = phase.pin).unwrap();
    }
    writeln!(
        out,
        "V{RESET_UNIT} {RESET_UNIT} 0 PWL(0 0 {} 0 {} 1)",
        seconds(schedule.release_s),
        seconds(schedule.release_s + EDGE_S)
    )
    .unwrap();
    writeln!(out, "Brst rst 0 V = v(vdd) * (1 - v({RESET_UNIT}))").unwrap();
    out
}

/// The check at t = 0: every net must exist and read within START_LIMIT_V of 0 V
fn start_check(nets: &[String]) -> String {
    let mut out = String::from("\n* EVERY NET AT 0 V AT t = 0\n");
    for (index, chunk) in nets.chunks(8).enumerate() {
        let earlier = if index == 0 { "" } else { "$start_nets " };
        writeln!(out, "set start_nets = ( {earlier}{} )", chunk.join(" ")).unwrap();
    }
    write!(
        out,
        r#"foreach net $start_nets
  let start = -1
  let start = abs(v($net)[0])
  if start < 0
    echo "void: there is no net $net"
    set voids = 1
  end
  if start > {START_LIMIT_V}
    echo "void: $net reads $&start V at t = 0"
    set voids = 1
  end
end
"#
    )
    .unwrap();
    out
}

/// The references against vdd over the whole run
fn headroom_check() -> String {
    let mut out = String::from("\n* REFERENCES NEVER MORE THAN 0.3 V ABOVE VDD\n");
    for (pin, _) in REFERENCES {
        write!(
            out,
            r#"let {pin}_above = vecmax(v({pin}) - v(vdd))
if {pin}_above > {REFERENCE_HEADROOM_V}
  echo "void: {pin} rises $&{pin}_above V above vdd"
  set voids = 1
end
"#
        )
        .unwrap();
    }
    out
}

/// The bias lines at t_valid against their values at the end of the run. A line that is missing
/// keeps the 1 kV start of `bias_valid` and voids the run.
fn bias_check(schedule: &Schedule) -> String {
    format!(
        r#"
* BIAS VALID AT t_valid = {valid}
foreach net {lines}
  let bias_valid = 1e3
  let bias_end = 0
  meas tran bias_valid find v($net) at={valid}
  let bias_end = v($net)[length(time) - 1]
  let bias_moved = abs(bias_end - bias_valid)
  echo "bias: $net moves $&bias_moved V from t_valid to the end of the run"
  if bias_moved > {BIAS_LIMIT_V}
    echo "void: $net moves $&bias_moved V between t_valid and the end of the run"
    set voids = 1
  end
end
"#,
        lines = BIAS_LINES.join(" "),
        valid = seconds(schedule.valid_s),
    )
}

/// Current from each reference source into its pin during the ramp, its average and its peak with sign
fn reference_currents() -> String {
    let mut out = String::from("\n* REFERENCE CURRENTS DURING THE RAMP\n");
    let ramp = seconds(RAMP_S);
    for (pin, source) in REFERENCES {
        write!(
            out,
            r#"let {pin}_current = -i({source})
{average}meas tran {pin}_high max {pin}_current from=0 to={ramp}
meas tran {pin}_low min {pin}_current from=0 to={ramp}
let {pin}_peak = {pin}_high
if abs({pin}_low) > abs({pin}_high)
  let {pin}_peak = {pin}_low
end
let {pin}_peak_ua = {pin}_peak * 1e6
let {pin}_average_ua = {pin}_average * 1e6
"#,
            average = window_mean(&format!("{pin}_average"), &format!("{pin}_current"), 0.0, RAMP_S),
        )
        .unwrap();
    }
    out
}

pub fn deck(_sizing: &SizingFile, spec: &Spec, dut: &str, nets: &[String]) -> Result<String> {
    let schedule = Schedule::of(spec);
    let timing = Timing::of(spec);
    let t = schedule.period_s;
    let mut out = String::new();
    writeln!(out, "{TITLE}")?;
    writeln!(out, "* generated by brusize benches from the sizing file; do not edit")?;
    writeln!(out, ".param dc_ff={}", spec.sensor.full_scale_ff / 2.0)?;
    out.push_str(&sources(spec, &schedule));
    out.push_str(&transient::sensor(spec));
    writeln!(out, "\n* FRONT END\n{dut}")?;

    // No .ic and no uic: every source is at 0 V at t = 0, so the operating point puts every node there
    write!(
        out,
        r#"
.control
option reltol={RELTOL}
tran {step} {stop} 0 {step}
set voids = 0
let t_stop = time[length(time) - 1]
if t_stop < {short}
  echo "void: the run ended at $&t_stop s, short of its last period"
  set voids = 1
end
"#,
        step = seconds(MAX_STEP_S),
        stop = seconds(schedule.stop_s),
        short = seconds(schedule.stop_s - EDGE_S),
    )?;
    let mut start_nets = top_nets(&timing);
    start_nets.extend(nets.iter().cloned());
    out.push_str(&start_check(&start_nets));
    out.push_str(&headroom_check());
    out.push_str(&bias_check(&schedule));
    out.push_str(&reference_currents());

    write!(
        out,
        r#"
* OUTPUTS OVER THE LAST PERIODS
let vo1 = v(outp) - v(outn)
let cm_error = (v(outp) + v(outn)) / 2 - v(v_agnd)
{means}let cm_error_mv = cm_last * 1e3
let vo1_mv = (vo1_prev + vo1_last) / 2 * 1e3
let drift_pct = (vo1_last - vo1_prev) / {full_scale} * 100

if $voids = 0
  echo "cm_error_mv = $&cm_error_mv"
  echo "vo1_mv = $&vo1_mv"
  echo "drift_pct = $&drift_pct"
  echo "v_r_peak_ua = $&v_r_peak_ua"
  echo "v_r_average_ua = $&v_r_average_ua"
  echo "v_agnd_peak_ua = $&v_agnd_peak_ua"
  echo "v_agnd_average_ua = $&v_agnd_average_ua"
end
.endc
.end
"#,
        means = [
            window_mean("cm_last", "cm_error", schedule.stop_s - t, schedule.stop_s),
            window_mean("vo1_prev", "vo1", schedule.stop_s - 2.0 * t, schedule.stop_s - t),
            window_mean("vo1_last", "vo1", schedule.stop_s - t, schedule.stop_s),
        ]
        .concat(),
        full_scale = transient::full_scale_v(spec),
    )?;
    Ok(out)
}

/// Every net inside the front end as the bench probes it, `xfe.NET` and `xfe.INSTANCE.NET`, each
/// cell's own nets sorted and the ports of every cell left to the level above
pub fn inner_nets(sizing: &SizingFile) -> Result<Vec<String>> {
    let mut nets = Vec::new();
    own_nets(sizing, &circuit::frontend::schematic(sizing)?, "xfe", &mut nets)?;
    Ok(nets)
}

fn own_nets(sizing: &SizingFile, cell: &Subcircuit, prefix: &str, nets: &mut Vec<String>) -> Result<()> {
    let mut own = BTreeSet::new();
    let mut instances = Vec::new();
    for element in &cell.elements {
        let terminals: Vec<&String> = match element {
            Element::Section(_) => Vec::new(),
            Element::Instance(instance) => {
                instances.push(instance);
                instance.nets.iter().collect()
            }
            Element::Mos(device) => vec![&device.drain, &device.gate, &device.source, &device.body],
            Element::Resistor(resistor) => vec![&resistor.ends[0], &resistor.ends[1], &resistor.body],
            Element::Capacitor(capacitor) => vec![&capacitor.top, &capacitor.bottom],
        };
        own.extend(
            terminals
                .into_iter()
                .filter(|net| *net != "0" && !cell.ports.contains(net))
                .map(|net| format!("{prefix}.{}", net.to_lowercase())),
        );
    }
    nets.extend(own);

    for instance in instances {
        let inner = match instance.cell.as_str() {
            "opamp" => circuit::opamp::schematic(sizing)?,
            "bias" => circuit::bias::schematic(sizing)?,
            other => bail!("{}: the start-up bench knows no schematic of {other}", instance.name),
        };
        own_nets(
            sizing,
            &inner,
            &format!("{prefix}.{}", instance.name.to_lowercase()),
            nets,
        )?;
    }
    Ok(())
}
