use brusize::gmid::data::WrData;
use brusize::gmid::deck::Deck;
use brusize::gmid::run::run_decks;
use brusize::sizing::loop_gain::{self, HalfCircuit, STATES, State};
use std::f64::consts::PI;
use std::fmt::Write;
use std::path::PathBuf;

// Low-frequency gains are read at 0.1 mHz, because the textbook dominant pole sits near 0.04 Hz
// and 0.01 Hz would already read 0.27 dB low
const LOW_HZ: f64 = 1e-4;
const HIGH_HZ: f64 = 1e10;
const POINTS_PER_DECADE: usize = 500;
const OUTPUT: &str = "loop.txt";

// TOLERANCES
const MARGIN_DEG: f64 = 1.0;
const FREQUENCY_ERROR: f64 = 0.02;
const GAIN_DB: f64 = 0.2;

// CIRCUITS
fn textbook() -> HalfCircuit {
    HalfCircuit {
        gm1: 50e-6,
        g1: 1e-9,
        c1: 0.1e-12,
        fold_tau: [0.0, 0.0],
        gm6: 200e-6,
        g2: 1e-7,
        c2: 1e-12,
        miller: 2e-12,
        nulling: 1.0,
        gate_drain: 0.0,
        c_in: 1e-18,
        r_in: 1.0,
        c_f: 1e-9,
        c_fb_half: 0.0,
        r_fb: 1.0,
        c_plate: 0.0,
        r_plate: 1.0,
        c_summing: 1e-18,
    }
}

/// Design corner of specs/frontend.toml as sized on 2026-12-20
fn design_corner() -> HalfCircuit {
    HalfCircuit {
        gm1: 1.0826e-4,
        g1: 1.61e-8,
        c1: 6.0e-14,
        fold_tau: [2.87e-10, 2.9e-10],
        gm6: 6.64e-5,
        g2: 5.0e-7,
        c2: 4.06e-13,
        miller: 3.528e-12,
        nulling: 2.0075e4,
        gate_drain: 6.6e-16,
        c_in: 3.62e-14,
        r_in: 2170.7,
        c_f: 1.0004e-12,
        c_fb_half: 5.0023e-13,
        r_fb: 5981.7,
        c_plate: 1.0157e-11,
        r_plate: 586.6,
        c_summing: 2.427e-13,
    }
}

#[derive(Clone, Copy, PartialEq)]
enum Feedback {
    Crossed,
    SameSide, // planted fault
}

// DECK
fn state_name(state: State) -> &'static str {
    match state {
        State::PlatesFeedback => "plates_feedback",
        State::Plates => "plates",
        State::Open => "open",
    }
}

/// Both sides of the differential circuit, the loop broken at both gates
fn deck(name: &str, h: &HalfCircuit, state: State, feedback: Feedback) -> Deck {
    // The summing nodes and gates have no DC path, so the operating point is skipped to avoid a singular matrix
    let mut text = format!("* loop model {name} {}\n.options noopac\n", state_name(state));
    text += "vtp tp 0 dc 0 ac 1\nvtn tn 0 dc 0 ac 1 180\n";
    for (side, other) in [("p", "n"), ("n", "p")] {
        let source = match feedback {
            Feedback::Crossed => other,
            Feedback::SameSide => side,
        };

        // Each fold pole is a unit transconductor into 1 ohm and a capacitance equal to its time constant
        writeln!(
            text,
            "gf1{side} 0 f1{side} t{side} 0 1\nrf1{side} f1{side} 0 1\ncf1{side} f1{side} 0 {tau1:e}\n\
             gf2{side} 0 f2{side} f1{side} 0 1\nrf2{side} f2{side} 0 1\ncf2{side} f2{side} 0 {tau2:e}\n\
             gm1{side} v1{side} 0 f2{side} 0 {gm1:e}\nr1{side} v1{side} 0 {r1:e}\nc1{side} v1{side} 0 {c1:e}\n\
             cm{side} v1{side} m{side} {miller:e}\nrz{side} m{side} v2{side} {nulling:e}\n\
             cgd{side} v1{side} v2{side} {gate_drain:e}\n\
             gm6{side} v2{side} 0 v1{side} 0 {gm6:e}\nr2{side} v2{side} 0 {r2:e}\nc2{side} v2{side} 0 {c2:e}\n\
             rin{side} x{side} g{side} {r_in:e}\ncin{side} g{side} 0 {c_in:e}\ncs{side} x{side} 0 {c_summing:e}\n\
             cf{side} x{side} v2{source} {c_f:e}",
            tau1 = h.fold_tau[0],
            tau2 = h.fold_tau[1],
            gm1 = h.gm1,
            r1 = 1.0 / h.g1,
            c1 = h.c1,
            miller = h.miller,
            nulling = h.nulling,
            gate_drain = h.gate_drain,
            gm6 = h.gm6,
            r2 = 1.0 / h.g2,
            c2 = h.c2,
            r_in = h.r_in,
            c_in = h.c_in,
            c_summing = h.c_summing,
            c_f = h.c_f,
        )
        .unwrap();
        if state != State::Open {
            writeln!(
                text,
                "cp{side} x{side} p{side} {:e}\nrp{side} p{side} 0 {:e}",
                h.c_plate, h.r_plate
            )
            .unwrap();
        }
        if state == State::PlatesFeedback {
            writeln!(
                text,
                "cfb{side} x{side} b{side} {:e}\nrfb{side} b{side} v2{source} {:e}",
                h.c_fb_half, h.r_fb
            )
            .unwrap();
        }
    }
    writeln!(
        text,
        ".control\nac dec {POINTS_PER_DECADE} {LOW_HZ:e} {HIGH_HZ:e}\n\
         let test = v(tp) - v(tn)\nlet returned = -(v(gp) - v(gn)) / test\nlet open = (v(v2p) - v(v2n)) / test\n\
         let t_re = real(returned)\nlet t_im = imag(returned)\nlet a_re = real(open)\nlet a_im = imag(open)\n\
         set wr_vecnames\nset wr_singlescale\nwrdata {OUTPUT} t_re t_im a_re a_im\n.endc\n.end"
    )
    .unwrap();
    Deck {
        name: state_name(state).to_string(),
        text,
        outputs: vec![OUTPUT],
    }
}

// MEASUREMENTS
#[derive(Debug)]
struct Measured {
    margin: Option<(f64, f64)>, // degrees, hertz
    unity: Option<f64>,
    loop_db: f64,
    open_db: f64,
}

/// Downward unity crossings as frequency and phase in degrees, the phase unwrapped from the lowest frequency
fn unity_crossings(points: &[(f64, f64, f64)]) -> Vec<(f64, f64)> {
    let mut found = Vec::new();
    let mut last: Option<(f64, f64, f64)> = None; // log frequency, log magnitude, phase
    for &(freq, re, im) in points {
        let (log_f, log_m) = (freq.ln(), re.hypot(im).ln());
        let mut phase = im.atan2(re);
        if let Some((f0, m0, p0)) = last {
            phase = p0 + (phase - p0 + PI).rem_euclid(2.0 * PI) - PI;
            if m0 >= 0.0 && log_m < 0.0 {
                let t = m0 / (m0 - log_m);
                found.push(((f0 + t * (log_f - f0)).exp(), (p0 + t * (phase - p0)).to_degrees()));
            }
        }
        last = Some((log_f, log_m, phase));
    }
    found
}

fn spice_measure(data: &WrData) -> Measured {
    let column = |name: &str| data.column(name).unwrap();
    let (freq, t_re, t_im, a_re, a_im) = (
        column("frequency"),
        column("t_re"),
        column("t_im"),
        column("a_re"),
        column("a_im"),
    );
    let rows = 0..data.rows();
    let series = |re: usize, im: usize| -> Vec<(f64, f64, f64)> {
        rows.clone()
            .map(|row| (data.get(row, freq), data.get(row, re), data.get(row, im)))
            .collect()
    };
    let (loop_points, open_points) = (series(t_re, t_im), series(a_re, a_im));
    let decades = (HIGH_HZ / LOW_HZ).log10().round() as usize;
    assert_eq!(data.rows(), decades * POINTS_PER_DECADE + 1, "{}", data.path.display());
    assert!((loop_points[0].0 / LOW_HZ - 1.0).abs() < 1e-6);

    let db = |(_, re, im): (f64, f64, f64)| 20.0 * re.hypot(im).log10();
    Measured {
        margin: unity_crossings(&loop_points)
            .into_iter()
            .map(|(freq, phase)| (180.0 + phase, freq))
            .min_by(|a, b| a.0.total_cmp(&b.0)),
        unity: unity_crossings(&open_points).first().map(|c| c.0),
        loop_db: db(loop_points[0]),
        open_db: db(open_points[0]),
    }
}

fn model_measure(h: &HalfCircuit, state: State) -> Measured {
    Measured {
        margin: loop_gain::phase_margin(h, state),
        unity: loop_gain::unity_gain(h, state),
        loop_db: 20.0 * loop_gain::response(h, state, LOW_HZ).0.abs().log10(),
        open_db: 20.0 * loop_gain::dc_gain(h).log10(),
    }
}

fn mismatches(model: &Measured, spice: &Measured) -> Vec<String> {
    let mut found = Vec::new();
    let close = |a: f64, b: f64| (a / b - 1.0).abs() <= FREQUENCY_ERROR;
    match (model.margin, spice.margin) {
        (Some((pm_model, fc_model)), Some((pm_spice, fc_spice))) => {
            if (pm_model - pm_spice).abs() > MARGIN_DEG {
                found.push(format!("phase margin {pm_model:.2} deg, ngspice {pm_spice:.2} deg"));
            }
            if !close(fc_model, fc_spice) {
                found.push(format!("crossover {fc_model:.4e} Hz, ngspice {fc_spice:.4e} Hz"));
            }
        }
        (a, b) => found.push(format!("loop crossing {a:?}, ngspice {b:?}")),
    }
    match (model.unity, spice.unity) {
        (Some(a), Some(b)) if close(a, b) => {}
        (a, b) => found.push(format!("open-loop unity gain {a:?} Hz, ngspice {b:?} Hz")),
    }
    if (model.loop_db - spice.loop_db).abs() > GAIN_DB {
        found.push(format!(
            "loop gain at {LOW_HZ:e} Hz {:.3} dB, ngspice {:.3} dB",
            model.loop_db, spice.loop_db
        ));
    }
    if (model.open_db - spice.open_db).abs() > GAIN_DB {
        found.push(format!(
            "DC gain {:.3} dB, ngspice {:.3} dB at {LOW_HZ:e} Hz",
            model.open_db, spice.open_db
        ));
    }
    found
}

// MODEL ALONE
#[test]
fn unity_gain_is_gm_over_miller() {
    // f_u = gm1 / (2 pi C_c) = 3.98 MHz when the second pole and the zero are far out
    let mut h = textbook();
    h.c2 = 1e-15;
    h.c1 = 1e-16;
    h.nulling = 1.0 / h.gm6;
    let fu = loop_gain::unity_gain(&h, State::Open).unwrap();
    assert!((fu / (50e-6 / (2.0 * PI * 2e-12)) - 1.0).abs() < 0.02, "{fu}");
    assert!((loop_gain::dc_gain(&h) - 50e3 * 2000.0).abs() < 1.0);
}

#[test]
fn phase_margin_matches_the_two_pole_formula() {
    // Unity feedback: crossover near f_u = 3.98 MHz, second pole gm6 / (C2 + C1) about
    // 28.9 MHz with C_f loading the output; margin 90 - atan(f_c / p2) - the RHP zero at gm6 / C_c
    let h = textbook();
    let (pm, fc) = loop_gain::phase_margin(&h, State::Open).unwrap();
    let p2 = 200e-6 / (2.0 * PI * 1.1e-12);
    let z = 200e-6 / (2.0 * PI * 2e-12);
    let expected = 90.0 - (fc / p2).atan().to_degrees() - (fc / z).atan().to_degrees();
    assert!((pm - expected).abs() < 3.0, "pm {pm} expected {expected} at {fc}");
}

#[test]
fn nulling_resistor_at_one_over_gm_removes_the_zero() {
    let mut h = textbook();
    let (without, _) = loop_gain::phase_margin(&h, State::Open).unwrap();
    h.nulling = 1.0 / h.gm6;
    let (with, _) = loop_gain::phase_margin(&h, State::Open).unwrap();
    assert!(with > without + 5.0, "{without} -> {with}");
}


// RUNS
fn scratch(case: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("loop-model-{}-{case}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Mismatches of every state, printed with both sets of numbers
fn compare(case: &str, h: &HalfCircuit, states: &[State], feedback: Feedback) -> Vec<String> {
    let dir = scratch(case);
    let decks: Vec<Deck> = states.iter().map(|&state| deck(case, h, state, feedback)).collect();
    run_decks(&decks, &dir, decks.len()).unwrap();

    let mut found = Vec::new();
    for &state in states {
        let data = WrData::read(&dir.join(state_name(state)).join(OUTPUT)).unwrap();
        let (model, spice) = (model_measure(h, state), spice_measure(&data));
        println!("{case}, {}:\n  model   {model:?}\n  ngspice {spice:?}", state.name());
        found.extend(
            mismatches(&model, &spice)
                .into_iter()
                .map(|m| format!("{}: {m}", state.name())),
        );
    }

    // A run that fails to simulate or parse panics above, so its folder is left for inspection
    std::fs::remove_dir_all(&dir).unwrap();
    found
}

#[test]
fn textbook_loop_matches_ngspice() {
    let found = compare("textbook", &textbook(), &STATES, Feedback::Crossed);
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn design_corner_loop_matches_ngspice() {
    let found = compare("design_corner", &design_corner(), &STATES, Feedback::Crossed);
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn feedback_from_the_same_side_is_caught() {
    let found = compare(
        "same_side",
        &design_corner(),
        &[State::PlatesFeedback],
        Feedback::SameSide,
    );
    assert!(found.iter().any(|m| m.contains("phase margin")), "{found:?}");
}
