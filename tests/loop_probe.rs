// The loop bench's probe and worst-state code, run by ngspice on loops of known gain.

use brusize::bench::loop_bench::{CLEAR, COMMON_MODE, DIFFERENTIAL, UNITY, keep_least, probe_text};
use std::f64::consts::PI;
use std::path::PathBuf;
use std::process::Command;

const GM: f64 = 1e-3;
const RO: f64 = 100e3;
const RF: f64 = 50e3;
const RI: f64 = 20e3;
const CI: f64 = 5e-12;
const CL: f64 = 3e-12;

/// Return ratio of the transconductor: gm times the impedance at its output times the divider
fn loop_gain(gm: f64, co: f64, freq: f64) -> (f64, f64) {
    let w = 2.0 * PI * freq;
    let (zi_re, zi_im) = complex_inverse(1.0 / RI, w * CI);
    let (zfb_re, zfb_im) = (RF + zi_re, zi_im);
    let (yfb_re, yfb_im) = complex_inverse(zfb_re, zfb_im);
    let (za_re, za_im) = complex_inverse(1.0 / RO + yfb_re, w * (co + CL) + yfb_im);
    let (h_re, h_im) = complex_times((zi_re, zi_im), (yfb_re, yfb_im));
    let (t_re, t_im) = complex_times((za_re, za_im), (h_re, h_im));
    (gm * t_re, gm * t_im)
}

fn complex_inverse(re: f64, im: f64) -> (f64, f64) {
    let norm = re * re + im * im;
    (re / norm, -im / norm)
}

fn complex_times(a: (f64, f64), b: (f64, f64)) -> (f64, f64) {
    (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0)
}

/// Crossover and phase margin of the negative loop, by bisection in log frequency
fn expected(co: f64) -> (f64, f64) {
    let magnitude = |f: f64| {
        let (re, im) = loop_gain(GM, co, f);
        re.hypot(im)
    };
    let (mut low, mut high) = (1e3f64.ln(), 1e9f64.ln());
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if magnitude(middle.exp()) > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let crossover = low.exp();
    let (re, im) = loop_gain(GM, co, crossover);
    (crossover, 180.0 + im.atan2(re).to_degrees())
}

/// A deck with the probe in a transconductor loop, run once for each output capacitance
fn deck(negative: bool, gm: f64, states: &[f64]) -> String {
    let mut control = String::from("set cm_worst = 1000\n");
    for (index, co) in states.iter().enumerate() {
        control.push_str(&format!("alter co = {co:e}\n"));
        control.push_str(&probe_text(&COMMON_MODE));
        control.push_str(&format!("echo \"margin_{index} = $&margin\"\n"));
        control.push_str(&keep_least("cm_worst", "margin"));
    }
    // Current from the first node to the second; into ground from cmfb inverts
    let nodes = if negative { "cmfb 0" } else { "0 cmfb" };
    format!(
        "probe test\n\
         Vdp dp 0 dc 0 ac 0\nIdp 0 dp dc 0 ac 0\nVdn dn 0 dc 0 ac 0\nIdn 0 dn dc 0 ac 0\n\
         G1 {nodes} in 0 {gm:e}\n\
         Ro cmfb 0 {RO:e}\nCo cmfb 0 1p\n\
         Vcm cmfb load_gate dc 0 ac 0\nIcm 0 cmfb dc 0 ac 0\n\
         Rf load_gate in {RF:e}\nRi in 0 {RI:e}\nCi in 0 {CI:e}\nCl load_gate 0 {CL:e}\n\
         .control\nset num_threads=1\n{CLEAR}\n{control}echo \"worst = $cm_worst\"\n.endc\n.end\n"
    )
}

/// Runs a deck in its own folder and returns the `name = value` figures it echoed
fn run(name: &str, text: &str) -> Vec<(String, f64)> {
    let dir = std::env::temp_dir().join(format!("brusize-probe-{}-{name}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path: PathBuf = dir.join("probe.sp");
    std::fs::write(&path, text).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&path)
        .current_dir(&dir)
        .output()
        .expect("ngspice must be installed for the probe tests");
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    std::fs::remove_dir_all(&dir).ok();
    assert!(output.status.success(), "ngspice failed on {name}:\n{log}");
    log.lines()
        .filter_map(|line| {
            let (key, value) = line.split_once(" = ")?;
            let key = key.trim();
            let value: f64 = value.trim().parse().ok()?;
            (key.starts_with("margin_") || key == "worst").then(|| (key.to_string(), value))
        })
        .collect()
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures
        .iter()
        .find(|(key, _)| key == name)
        .unwrap_or_else(|| panic!("no {name} in {figures:?}"))
        .1
}

#[test]
fn negative_loop_margin_matches_the_analytic_loop() {
    for co in [10e-12, 40e-12] {
        let (_, margin) = expected(co);
        let figures = run(&format!("negative-{co:e}"), &deck(true, GM, &[co]));
        let measured = figure(&figures, "margin_0");
        println!("{co:e} F: ngspice {measured:.2}, analytic {margin:.2} deg");
        assert!((measured - margin).abs() < 1.0, "{co:e} F: ngspice {measured:.2}, analytic {margin:.2} deg");
    }
}

#[test]
fn positive_loop_has_no_margin() {
    // The same loop with the transconductor turned round has lost 180 degrees at DC
    let co = 10e-12;
    let (_, margin) = expected(co);
    let figures = run("positive", &deck(false, GM, &[co]));
    let measured = figure(&figures, "margin_0");
    assert!(measured <= 0.0, "a positive loop printed {measured:.2} deg");
    assert!((measured - (margin - 180.0)).abs() < 1.0, "ngspice {measured:.2}, analytic {:.2}", margin - 180.0);
}

#[test]
fn loop_below_unity_prints_no_margin() {
    let figures = run("weak", &deck(true, GM / 100.0, &[10e-12]));
    assert_eq!(figure(&figures, "margin_0"), 0.0);
}

#[test]
fn worst_state_is_kept_in_either_order() {
    let (_, weak) = expected(10e-12);
    let (_, strong) = expected(40e-12);
    assert!(strong - weak > 5.0, "the two states must differ: {weak:.1} and {strong:.1} deg");
    for (name, order) in [("weak-first", [10e-12, 40e-12]), ("strong-first", [40e-12, 10e-12])] {
        let figures = run(name, &deck(true, GM, &order));
        let worst = figure(&figures, "worst");
        assert!((worst - weak).abs() < 1.0, "{name}: kept {worst:.2}, expected {weak:.2} deg");
    }
}

// A fully differential single-pole op-amp with an output resistance, in a capacitive loop
const A0: f64 = 1e4;
const POLE_HZ: f64 = 1e3;
const R_OUT: f64 = 20e3;
const C_LOAD: f64 = 2e-12;
const C_FEEDBACK: f64 = 1e-12;
const C_INPUT: f64 = 10e-12;

/// Differential gain under the load: the internal gain divided between R_OUT and the load
fn loaded_gain(freq: f64) -> f64 {
    let w = 2.0 * PI * freq;
    let internal = A0 / (1.0 + (freq / POLE_HZ).powi(2)).sqrt();
    // C_f in series with the input capacitance, beside the load capacitance
    let load_c = C_LOAD + C_FEEDBACK * C_INPUT / (C_FEEDBACK + C_INPUT);
    let divider = 1.0 / (1.0 + (w * R_OUT * load_c).powi(2)).sqrt();
    internal * divider
}

#[test]
fn loaded_unity_gain_matches_the_analytic_amplifier() {
    let (mut low, mut high) = (1e3f64.ln(), 1e9f64.ln());
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if loaded_gain(middle.exp()) > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let expected_mhz = low.exp() / 1e6;
    let gm = 1e-3;
    let r = A0 / 2.0 / gm;
    let c = 1.0 / (2.0 * PI * POLE_HZ * r);
    let text = format!(
        "open-loop test\n\
         Vcm cm 0 dc 0 ac 0\nIcm 0 cm dc 0 ac 0\n\
         Gp 0 ip in_p sum_n {gm:e}\nRp ip 0 {r:e}\nCp ip 0 {c:e}\nEp op 0 ip 0 1\nRop op xp {R_OUT:e}\n\
         Gn ip2 0 in_p sum_n {gm:e}\nRn ip2 0 {r:e}\nCn ip2 0 {c:e}\nEn on 0 ip2 0 1\nRon on xn {R_OUT:e}\n\
         Vdp xp yp dc 0 ac 0\nIdp 0 xp dc 0 ac 0\nVdn xn yn dc 0 ac 0\nIdn 0 xn dc 0 ac 0\n\
         CLP yp 0 {C_LOAD:e}\nCLN yn 0 {C_LOAD:e}\n\
         CFP yp sum_n {C_FEEDBACK:e}\nCFN yn in_p {C_FEEDBACK:e}\n\
         CIP sum_n 0 {C_INPUT:e}\nCIN in_p 0 {C_INPUT:e}\n\
         RDP yp sum_n 1g\nRDN yn in_p 1g\nRIP sum_n 0 100meg\nRIN in_p 0 100meg\n\
         .control\nset num_threads=1\n{CLEAR}\n{}{UNITY}echo \"worst = $&unity_mhz\"\n.endc\n.end\n",
        probe_text(&DIFFERENTIAL)
    );
    let figures = run("open-loop", &text);
    let measured = figure(&figures, "worst");
    println!("loaded unity gain: ngspice {measured:.4} MHz, analytic {expected_mhz:.4} MHz");
    assert!((measured / expected_mhz - 1.0).abs() < 0.02, "ngspice {measured:.4}, analytic {expected_mhz:.4} MHz");
}
