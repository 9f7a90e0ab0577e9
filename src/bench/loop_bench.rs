// The loop bench: Tian probes break the differential loop at the op-amp outputs and the common-mode
// loop between the SC CMFB and the loads' gates, in both switch states and both chopper states.

use super::{mim_line, switch_line};
use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::Result;
use std::fmt::Write;

pub const TITLE: &str =
    "Loop gain of the op-amp under the integrator load; the SC CMFB refresh is replaced by its DC equivalent";

/// Holds the DC point of nodes that only open switches or capacitors touch, far below any loop frequency
const DC_PATH_OHMS: &str = "1G";
/// Ties each summing node toward V_AGND ten times harder than the output's DC path, so that the DC
/// point cannot settle with the inputs pulled up to the outputs, where the first stage has no tail
/// current and a second, dead operating point exists
const INPUT_DC_OHMS: &str = "100meg";
/// Lowest frequency of the sweep; the open-loop pole sits near 10 Hz, so the gain here is the DC gain
const SWEEP: &str = "dec 20 0.01 1g";
/// Where the input noise density is read, below the second stage's rise near the crossover. The
/// input pair's flicker corner also lies near here, so the figure holds flicker and thermal noise
/// in about equal parts
pub const NOISE_HZ: f64 = 1.0e6;
const NOISE_FROM_HZ: f64 = 1.0e3;
const NOISE_TO_HZ: f64 = 1.0e7;
const NOISE_POINTS: usize = 10; // per decade, so that NOISE_HZ is a point of the sweep
/// Odd harmonics of fs read for the noise model, up to 15 fs (960 kHz), where the density has met its floor
pub const NOISE_HARMONICS: usize = 8;

/// The figure name of the input noise density at the harmonic m fs
pub fn harmonic_figure(m: usize) -> String {
    format!("input_noise_h{m}_nv")
}

fn harmonic_echoes() -> String {
    (0..NOISE_HARMONICS)
        .map(|k| {
            let figure = harmonic_figure(2 * k + 1);
            format!("let {figure} = inoise_spectrum[{k}] * 1e9\necho \"{figure} = $&{figure}\"\n")
        })
        .collect()
}

#[derive(Clone, Copy)]
pub(crate) struct State {
    pub(crate) name: &'static str,
    pub(crate) plates: bool,
    chopper: u8,
}

pub(crate) const STATES: [State; 4] = [
    State { name: "plates_chop1", plates: true, chopper: 1 },
    State { name: "plates_chop2", plates: true, chopper: 2 },
    State { name: "open_chop1", plates: false, chopper: 1 },
    State { name: "open_chop2", plates: false, chopper: 2 },
];

/// One side of the integrator: the summing node, the output its C_f returns to and the plates
struct Side {
    tag: &'static str,
    summing: &'static str,
    output: &'static str,
    own_plate: &'static str,
    other_plate: &'static str,
}

const SIDES: [Side; 2] = [
    Side { tag: "P", summing: "sum_n", output: "yp", own_plate: "plate_a", other_plate: "plate_b" },
    Side { tag: "N", summing: "sum_p", output: "yn", own_plate: "plate_b", other_plate: "plate_a" },
];

fn load(out: &mut String, sizing: &SizingFile, side: &Side) -> Result<()> {
    let t = side.tag;
    let sum = side.summing;
    let output = side.output;
    let steering = sizing.switch("plate steering")?;
    let connection = sizing.switch("C_FB connection")?;
    let reset_half = sizing.switch("C_FB reset")?;
    let drive = sizing.switch("C_c drive")?;
    let reset_sum = sizing.switch("reset of the summing nodes and outputs")?;
    let reset_plate = sizing.switch("reset of the plates and C_f")?;
    let half_a = [format!("fa_top_{t}"), format!("fa_bottom_{t}")];
    let half_b = [format!("fb_top_{t}"), format!("fb_bottom_{t}")];
    let drive_node = format!("cc_drive_{t}");
    let lines = [
        mim_line(&format!("XCF{t}"), sizing, "CF", [sum, output])?,
        switch_line(&format!("XSF{t}"), reset_plate, [sum, "g_off", output])?,
        format!("RDC{t} {output} {sum} {DC_PATH_OHMS}"),
        format!("RIN{t} {sum} v_agnd {INPUT_DC_OHMS}"),
        switch_line(&format!("XPL{t}1"), steering, [sum, "g_plate", side.own_plate])?,
        switch_line(&format!("XPL{t}2"), steering, [sum, "g_off", side.other_plate])?,
        switch_line(&format!("XRP{t}"), reset_plate, [side.own_plate, "g_off", "v_agnd"])?,
        mim_line(&format!("XCC{t}"), sizing, "CC", [sum, &drive_node])?,
        switch_line(&format!("XCD{t}1"), drive, [&drive_node, "g_on", "v_agnd"])?,
        switch_line(&format!("XCD{t}2"), drive, [&drive_node, "g_off", "v_r"])?,
        switch_line(&format!("XFA{t}1"), connection, [sum, "g_fb", &half_a[0]])?,
        mim_line(&format!("XCFA{t}"), sizing, "CFB", [&half_a[0], &half_a[1]])?,
        switch_line(&format!("XFA{t}2"), connection, [&half_a[1], "g_fb", output])?,
        switch_line(&format!("XRA{t}1"), reset_half, [&half_a[0], "g_off", "v_agnd"])?,
        switch_line(&format!("XRA{t}2"), reset_half, [&half_a[1], "g_off", "v_agnd"])?,
        format!("RDCA{t}1 {} v_agnd {DC_PATH_OHMS}", half_a[0]),
        format!("RDCA{t}2 {} v_agnd {DC_PATH_OHMS}", half_a[1]),
        switch_line(&format!("XFB{t}1"), connection, [sum, "g_off", &half_b[0]])?,
        mim_line(&format!("XCFB{t}"), sizing, "CFB", [&half_b[0], &half_b[1]])?,
        switch_line(&format!("XFB{t}2"), connection, [&half_b[1], "g_off", output])?,
        switch_line(&format!("XRB{t}1"), reset_half, [&half_b[0], "g_on", "v_agnd"])?,
        switch_line(&format!("XRB{t}2"), reset_half, [&half_b[1], "g_on", "v_agnd"])?,
        switch_line(&format!("XRS{t}1"), reset_sum, [sum, "g_off", "v_agnd"])?,
        switch_line(&format!("XRS{t}2"), reset_sum, [output, "g_off", "v_agnd"])?,
    ];
    for line in lines {
        writeln!(out, "{line}")?;
    }
    Ok(())
}

fn sensor(out: &mut String, spec: &Spec) -> Result<()> {
    for plate in ["plate_a", "plate_b"] {
        writeln!(out, "CW_{plate} {plate} 0 {}p", spec.sensor.wiring_pf)?;
        writeln!(out, "CS_{plate} {plate} exc {}f", spec.sensor.c_s0_ff)?;
        writeln!(out, "RDC_{plate} {plate} v_agnd {DC_PATH_OHMS}")?;
    }
    Ok(())
}

/// The Tian probe's two runs at one break, then its loop gain, crossover and margin. `voltage`
/// and `current` set the injection; `node` and `branch` read the node voltage and probe current.
pub struct Probe {
    tag: &'static str,
    voltage: &'static str,
    current: &'static str,
    node: &'static str,
    branch: &'static str,
    after_voltage: &'static str,
    after_current: &'static str,
}

/// The text of one probe's two runs, leaving the loop gain in `t` and the margin in `margin`
pub fn probe_text(probe: &Probe) -> String {
    let text = r#"
* @TAG@ PROBE
@CLEAR@
@VOLTAGE@
ac @SWEEP@
set run_v = $curplot
let node_v = @NODE@
let branch_v = @BRANCH@
@AFTER_VOLTAGE@
@CLEAR@
@CURRENT@
ac @SWEEP@
let node_i = @NODE@
let branch_i = @BRANCH@
@AFTER_CURRENT@
let t = -1 / (1 - 1 / (2 * ({$run_v}.branch_v * node_i - {$run_v}.node_v * branch_i) + {$run_v}.node_v + branch_i))
let t_mag = mag(t)
let t_phase = cph(t) * 180 / pi
let lag_start = 0
if real(t[0]) < 0
  let lag_start = 180
end
let margin = 0
let crossover_khz = 0
let last = length(t_mag) - 1
if t_mag[0] > 1
  if t_mag[$&last] < 1
    meas ac crossover when t_mag=1 fall=1
    let crossover_khz = crossover / 1e3
    meas ac phase_there find t_phase at=$&crossover
    let margin = 180 - lag_start - (t_phase[0] - phase_there)
    let margin = margin - 360 * floor((margin + 180) / 360)
  else
    echo "note: the @TAG@ loop gain stays above unity to the end of the sweep; margin printed as 0"
  end
else
  echo "note: the @TAG@ loop gain stays below unity, so the loop holds nothing; margin printed as 0"
end
"#;
    text.replace("@TAG@", probe.tag)
            .replace("@CLEAR@", CLEAR)
            .replace("@VOLTAGE@", probe.voltage)
            .replace("@CURRENT@", probe.current)
            .replace("@NODE@", probe.node)
            .replace("@BRANCH@", probe.branch)
            .replace("@AFTER_VOLTAGE@", probe.after_voltage)
            .replace("@AFTER_CURRENT@", probe.after_current)
        .replace("@SWEEP@", SWEEP)
}

pub const CLEAR: &str = "alter @vdp[acmag] = 0\nalter @vdn[acmag] = 0\nalter @idp[acmag] = 0\nalter @idn[acmag] = 0\nalter @vcm[acmag] = 0\nalter @icm[acmag] = 0";

/// The op-amp's output is a Thevenin source, v_x = A v_id - Z_out i_out. The two runs give A and
/// Z_out, and the load that the probe sees then gives the gain under that load.
pub const DIFFERENTIAL: Probe = Probe {
    tag: "DIFFERENTIAL",
    voltage: "alter @vdp[acmag] = 1\nalter @vdn[acmag] = 1\nalter @vdn[acphase] = 180",
    current: "alter @idp[acmag] = 1\nalter @idn[acmag] = 1\nalter @idn[acphase] = 180",
    node: "(v(xp) - v(xn)) / 2",
    branch: "(i(vdp) - i(vdn)) / 2",
    after_voltage: "let input_v = v(in_p) - v(sum_n)\nlet load_v = v(yp) - v(yn)\nlet out_v = branch_v",
    after_current: "let input_i = v(in_p) - v(sum_n)\nlet out_i = branch_i - 1
let open = (2 * {$run_v}.node_v * out_i - 2 * node_i * {$run_v}.out_v) / ({$run_v}.input_v * out_i - input_i * {$run_v}.out_v)
let z_out = (open * {$run_v}.input_v - 2 * {$run_v}.node_v) / {$run_v}.out_v
let z_load = {$run_v}.load_v / {$run_v}.out_v
let gain = open * z_load / (z_load + z_out)",
};

pub const COMMON_MODE: Probe = Probe {
    tag: "COMMON-MODE",
    voltage: "alter @vcm[acmag] = 1",
    current: "alter @icm[acmag] = 1",
    node: "v(cmfb)",
    branch: "i(vcm)",
    after_voltage: "",
    after_current: "",
};

/// The figure name of the differential crossover in a state with the plates connected
pub fn crossover_figure(state: &str) -> String {
    format!("crossover_{state}_khz")
}

/// The crossovers of the states with the plates connected, where the closed-loop bandwidth is read
pub fn crossover_figures() -> Vec<String> {
    STATES
        .iter()
        .filter(|state| state.plates)
        .map(|state| crossover_figure(state.name))
        .collect()
}

/// Sets the plate, C_FB and chopper gates of a state
pub(crate) fn state_gates(out: &mut String, state: &State) -> Result<()> {
    let (plate_gate, phi1d, phi2d) = (
        if state.plates { "0" } else { "$vdd_level" },
        if state.chopper == 1 { "$vdd_level" } else { "0" },
        if state.chopper == 1 { "0" } else { "$vdd_level" },
    );
    writeln!(out, "\n* STATE {}", state.name.to_uppercase())?;
    writeln!(out, "alter vplate dc = {plate_gate}")?;
    writeln!(out, "alter vfb dc = {plate_gate}")?;
    writeln!(out, "alter vphi1d dc = {phi1d}")?;
    writeln!(out, "alter vphi2d dc = {phi2d}")?;
    Ok(())
}

fn state_block(out: &mut String, state: &State) -> Result<()> {
    state_gates(out, state)?;
    out.push_str(&probe_text(&DIFFERENTIAL));
    let name = state.name;
    writeln!(out, "echo \"pm_{name}_deg = $&margin\"")?;
    out.push_str(&keep_least("pm_worst", "margin"));
    writeln!(out, "let a0 = 20 * log10(mag(gain[0]))")?;
    writeln!(out, "echo \"dc_gain_{name}_db = $&a0\"")?;
    out.push_str(&keep_least("a0_worst", "a0"));
    if state.plates {
        writeln!(out, "echo \"{} = $&crossover_khz\"", crossover_figure(name))?;
        out.push_str(UNITY);
        writeln!(out, "echo \"ugbw_{name}_mhz = $&unity_mhz\"")?;
        out.push_str(&keep_least("ugbw_least", "unity_mhz"));
    }

    out.push_str(&probe_text(&COMMON_MODE));
    writeln!(out, "echo \"cm_pm_{name}_deg = $&margin\"")?;
    out.push_str(&keep_least("cm_worst", "margin"));
    Ok(())
}

/// Unity-gain frequency of the loaded open-loop gain that the differential probe leaves in `gain`
pub const UNITY: &str = r#"let gain_mag = mag(gain)
let unity_mhz = 0
if gain_mag[0] > 1
  meas ac unity when gain_mag=1 fall=1
  let unity_mhz = unity / 1e6
else
  echo "note: the open-loop gain stays below unity; unity-gain frequency printed as 0"
end
"#;

/// Keeps the least value seen in a variable, because each run starts a plot of its own and a
/// vector does not outlive its plot
pub fn keep_least(variable: &str, vector: &str) -> String {
    format!("if {vector} < ${variable}\n  set {variable} = \"$&{vector}\"\nend\n")
}

/// The bench's netlist under its title: supplies, bias, op-amp, probes, the refresh's DC equivalent,
/// the integrator load of both sides and the sensor
pub(crate) fn circuit(sizing: &SizingFile, spec: &Spec, title: &str) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "{title}")?;
    writeln!(out, "* generated by brusize benches from the sizing file; do not edit")?;
    let refresh = sizing.capacitor("CCMR")?;
    writeln!(out, ".param fs={}k c_refresh={}f", spec.clock.fs_khz, refresh.ff)?;

    writeln!(out, "\n* SUPPLIES, REFERENCES AND BIAS")?;
    writeln!(out, "Vdd vdd 0 {{vdd}}")?;
    writeln!(out, "Vss vss 0 0")?;
    writeln!(out, "Vagnd v_agnd 0 {}", spec.references.v_agnd)?;
    writeln!(out, "Vr v_r 0 {}", spec.references.v_r)?;
    writeln!(out, "Vexc exc 0 {}", spec.references.v_r)?;
    writeln!(out, "Xbias bias_n bias_p cascode_n cascode_p vdd vss bias")?;

    writeln!(out, "\n* OP-AMP; the refresh phases stay low and Vnoise is the input noise reference")?;
    writeln!(
        out,
        "Xop in_p sum_n xp xn cmfb load_gate v_agnd bias_n bias_p cascode_n cascode_p vss vss phi1d phi2d vdd vss opamp"
    )?;
    writeln!(out, "Vnoise sum_p in_p dc 0 ac 0")?;
    writeln!(out, "Vphi1d phi1d 0 {{vdd}}")?;
    writeln!(out, "Vphi2d phi2d 0 0")?;

    writeln!(out, "\n* PROBES")?;
    writeln!(out, "Vdp xp yp dc 0 ac 0\nIdp 0 xp dc 0 ac 0")?;
    writeln!(out, "Vdn xn yn dc 0 ac 0\nIdn 0 xn dc 0 ac 0")?;
    writeln!(out, "Vcm cmfb load_gate dc 0 ac 0\nIcm 0 cmfb dc 0 ac 0")?;

    // Each refresh moves fs C_R ((V_out - V_cmfb) - (V_AGND - V_BP)) of charge a second
    writeln!(out, "\n* SC CMFB REFRESH, DC EQUIVALENT")?;
    for (name, output) in [("Brp", "xp"), ("Brn", "xn")] {
        writeln!(
            out,
            "{name} {output} cmfb I={{fs*c_refresh}}*((v({output})-v(cmfb))-(v(v_agnd)-v(bias_p)))"
        )?;
    }

    writeln!(out, "\n* SWITCH GATES; a pfet switch conducts with its gate low")?;
    writeln!(out, "Vplate g_plate 0 0\nVfb g_fb 0 0\nVon g_on 0 0\nVoff g_off 0 {{vdd}}")?;

    for side in &SIDES {
        writeln!(out, "\n* INTEGRATOR LOAD, SUMMING NODE {} (C_f TO {})", side.summing.to_uppercase(), side.output.to_uppercase())?;
        load(&mut out, sizing, side)?;
    }
    writeln!(out, "\n* SENSOR PLATES AND WIRING")?;
    sensor(&mut out, spec)?;
    Ok(out)
}

/// The DC point, and the supply level that the states switch the gates to
pub(crate) const OPERATING_POINT: &str = "op\nlet vdd_now = v(vdd)\nset vdd_level = \"$&vdd_now\"\n";

/// Input noise with the plates connected in chopper state 1, over the decade sweep and at the odd harmonics of fs
pub(crate) fn noise_analyses(spec: &Spec) -> String {
    let index = (NOISE_POINTS as f64 * (NOISE_HZ / NOISE_FROM_HZ).log10()).round() as usize;
    format!(
        r#"
* INPUT NOISE, PLATES CONNECTED AND CHOPPER STATE 1
alter @vnoise[acmag] = 1
noise v(xp,xn) vnoise dec {NOISE_POINTS} {NOISE_FROM_HZ:e} {NOISE_TO_HZ:e}
setplot noise1
let input_noise_nv = inoise_spectrum[{index}] * 1e9
let input_noise_floor_nv = vecmin(inoise_spectrum) * 1e9
echo "input_noise_nv = $&input_noise_nv"
echo "input_noise_floor_nv = $&input_noise_floor_nv"

* INPUT NOISE AT THE ODD HARMONICS OF FS, FROM WHERE THE CHOPPER FOLDS IT DOWN; the spectrum is the third plot
noise v(xp,xn) vnoise lin {harmonics} {fs:e} {last:e}
setplot noise3
{echoes}alter @vnoise[acmag] = 0
"#,
        harmonics = NOISE_HARMONICS,
        fs = spec.clock.fs_khz * 1e3,
        last = spec.clock.fs_khz * 1e3 * (2 * NOISE_HARMONICS - 1) as f64,
        echoes = harmonic_echoes()
    )
}

pub fn deck(sizing: &SizingFile, spec: &Spec) -> Result<String> {
    let mut out = circuit(sizing, spec, TITLE)?;
    writeln!(out, "\n.control")?;
    out.push_str(OPERATING_POINT);
    writeln!(out, "let current_ua = -i(vdd) * 1e6")?;
    writeln!(out, "echo \"current_ua = $&current_ua\"")?;
    writeln!(out, "let output_cm_error_mv = ((v(xp) + v(xn)) / 2 - v(v_agnd)) * 1e3")?;
    writeln!(out, "echo \"output_cm_error_mv = $&output_cm_error_mv\"")?;
    out.push_str(&noise_analyses(spec));
    writeln!(out, "set pm_worst = 1000\nset cm_worst = 1000\nset a0_worst = 1000\nset ugbw_least = 1000")?;
    for state in &STATES {
        state_block(&mut out, state)?;
    }
    out.push_str(
        r#"
echo "phase_margin_deg = $pm_worst"
echo "cm_phase_margin_deg = $cm_worst"
echo "dc_gain_db = $a0_worst"
echo "ugbw_mhz = $ugbw_least"
.endc
.end
"#,
    );
    Ok(out)
}
