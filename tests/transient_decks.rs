// The transfer and supply decks, run by ngspice on a behavioural front end of known transfer.

mod common;

use brusize::bench::{supply, transfer};
use brusize::spec::Spec;
use common::stand_in::{Behaviour, OUTPUT_TAU_S, full_scale_v, period_s, run, sizing, spec};

const TRANSFER_FIGURES: [&str; 4] = [
    "gain_mv_per_ff",
    "nonlinearity_pct",
    "drift_pct",
    "vo1_plus_full_scale_mv",
];
const SUPPLY_FIGURES: [&str; 2] = ["current_ua", "drift_pct"];

// INPUTS
/// dC of the seven transfer points, -50 to 50 fF
fn transfer_points(spec: &Spec) -> Vec<f64> {
    let peak = spec.sensor.full_scale_ff / 2.0;
    (0..7).map(|k| peak * (k as f64 - 3.0) / 3.0).collect()
}

fn transfer_deck(behaviour: &Behaviour) -> String {
    transfer::deck(&sizing(), &spec(), &behaviour.dut()).unwrap()
}

fn supply_deck(behaviour: &Behaviour) -> String {
    supply::deck(&sizing(), &spec(), &behaviour.dut()).unwrap()
}

// DECK EDITS
/// The deck with every transient stopped at `stop`
fn with_stop(deck: &str, stop: &str) -> String {
    let mut edited = 0;
    let lines: Vec<String> = deck
        .lines()
        .map(|line| match line.strip_prefix("tran ") {
            Some(arguments) => {
                let mut words: Vec<&str> = arguments.split_whitespace().collect();
                words[1] = stop;
                edited += 1;
                format!("tran {}", words.join(" "))
            }
            None => line.to_string(),
        })
        .collect();
    assert_eq!(edited, 7, "tran lines");
    lines.join("\n") + "\n"
}

/// The deck with `from` renamed to `to` on the `.ic` line alone
fn with_ic_renamed(deck: &str, from: &str, to: &str) -> String {
    let lines: Vec<String> = deck
        .lines()
        .map(|line| match line.starts_with(".ic ") {
            true => line.replace(from, to),
            false => line.to_string(),
        })
        .collect();
    let edited = lines.join("\n") + "\n";
    assert!(edited != deck && edited.contains(to), "no {from} on the .ic line");
    edited
}

// LEAST SQUARES
/// The least-squares line through (x, y): its slope and every deviation from it
fn least_squares(x: &[f64], y: &[f64]) -> (f64, Vec<f64>) {
    let count = x.len() as f64;
    let x_mean = x.iter().sum::<f64>() / count;
    let y_mean = y.iter().sum::<f64>() / count;
    let covariance: f64 = x.iter().zip(y).map(|(a, b)| (a - x_mean) * (b - y_mean)).sum();
    let variance: f64 = x.iter().map(|a| (a - x_mean).powi(2)).sum();
    let slope = covariance / variance;
    let deviations = x
        .iter()
        .zip(y)
        .map(|(a, b)| b - (y_mean + slope * (a - x_mean)))
        .collect();
    (slope, deviations)
}

fn largest(values: &[f64]) -> f64 {
    values.iter().fold(0.0, |worst: f64, v| worst.max(v.abs()))
}

/// The largest deviation of the stand-in's transfer from its least-squares line, per cent of full scale
fn expected_nonlinearity_pct(spec: &Spec, behaviour: &Behaviour) -> f64 {
    let x = transfer_points(spec);
    let y: Vec<f64> = x.iter().map(|dc| behaviour.vo1_at(*dc)).collect();
    largest(&least_squares(&x, &y).1) / full_scale_v(spec) * 100.0
}

/// A bow `shape` scaled so that its largest deviation from the least-squares line is `pct` of full scale
fn bow(spec: &Spec, shape: [f64; 2], pct: f64) -> Behaviour {
    let x = transfer_points(spec);
    let y: Vec<f64> = x
        .iter()
        .map(|dc| shape[0] * dc * dc + shape[1] * dc * dc * dc)
        .collect();
    let scale = pct / 100.0 * full_scale_v(spec) / largest(&least_squares(&x, &y).1);
    Behaviour {
        vo1: [0.0, -2e-3, scale * shape[0], scale * shape[1]],
        ..Behaviour::line()
    }
}

// SETTLING
/// A stand-in whose error from the `.ic` halves every period, as the integrator's pole at 0.5 does
fn slow(gain_mv_per_ff: f64) -> Behaviour {
    Behaviour {
        vo1: [0.0, -gain_mv_per_ff * 1e-3, 0.0, 0.0],
        tau_s: period_s(&spec()) / std::f64::consts::LN_2,
        ..Behaviour::line()
    }
}

#[test]
fn a_gain_far_from_the_ic_settles_before_it_is_averaged() {
    // the .ic of equation (7) starts every point at 2 mV/fF; averaged over its first 4 periods a
    // true 1.52 mV/fF would read 1.52 + 0.48 (1 - 2^-4) / (4 ln 2) = 1.68, while after the 10
    // settling periods of the bench it reads within 0.1 %
    for gain in [1.52, 2.52] {
        let result = run(&format!("slow-{gain}"), &transfer_deck(&slow(gain)));
        result.assert_clean();
        let read = result.expect("gain_mv_per_ff");
        assert!((read / gain - 1.0).abs() < 1e-3, "true {gain} mV/fF read {read}");
        // the drift left after 10 periods is well inside the 0.05 % of its row
        let drift = result.expect("drift_pct").abs();
        assert!(drift > 1e-4 && drift < 0.05, "drift {drift} %");
    }
}

// TRANSFER
#[test]
fn exact_line_reads_its_gain() {
    // -2 mV/fF is the correct sense, so the gain reads +2 and V_o1 at +100 fF is -100 mV
    let result = run("line", &transfer_deck(&Behaviour::line()));
    result.assert_clean();
    assert!((result.expect("gain_mv_per_ff") - 2.0).abs() < 1e-3, "{}", result.log);
    assert!(result.expect("nonlinearity_pct").abs() < 1e-3);
    assert!(result.expect("drift_pct").abs() < 1e-3);
    assert!((result.expect("vo1_plus_full_scale_mv") + 100.0).abs() < 0.01);

    // Reversed sense
    let reversed = Behaviour {
        vo1: [0.0, 2e-3, 0.0, 0.0],
        ..Behaviour::line()
    };
    let result = run("reversed", &transfer_deck(&reversed));
    result.assert_clean();
    assert!((result.expect("gain_mv_per_ff") + 2.0).abs() < 1e-3, "{}", result.log);
    assert!(result.expect("nonlinearity_pct").abs() < 1e-3);
}

#[test]
fn bow_either_side_of_the_linearity_limit_reads_its_value() {
    // A square-law bow; 0.1 % of full scale is the signoff limit
    let spec = spec();
    for pct in [0.095, 0.105] {
        let behaviour = bow(&spec, [1.0, 0.0], pct);
        let expected = expected_nonlinearity_pct(&spec, &behaviour);
        assert!(
            (expected - pct).abs() < 1e-9,
            "bow built at {expected} %, wanted {pct} %"
        );

        let result = run(&format!("bow-{pct}"), &transfer_deck(&behaviour));
        result.assert_clean();
        let printed = result.expect("nonlinearity_pct");
        println!("bow of {expected:.4} %: deck prints {printed:.5} %");
        assert!(
            (printed - expected).abs() < 0.002,
            "bow of {expected} %: deck prints {printed} %"
        );
        assert!((result.expect("gain_mv_per_ff") - 2.0).abs() < 1e-3);
    }
}

#[test]
fn larger_deviation_at_either_end_is_reported() {
    // Square plus cube: the cube lifts one end's deviation and lowers the other's
    let spec = spec();
    for (name, shape, end) in [("plus-end", [1.0, 0.012], 6), ("minus-end", [1.0, -0.012], 0)] {
        let behaviour = bow(&spec, shape, 0.08);
        let x = transfer_points(&spec);
        let y: Vec<f64> = x.iter().map(|dc| behaviour.vo1_at(*dc)).collect();
        let deviations = least_squares(&x, &y).1;
        let other = 6 - end;
        assert!(
            deviations[end].abs() - deviations[other].abs() > 0.02e-2 * full_scale_v(&spec),
            "{name}: ends {deviations:?} too close"
        );
        assert_eq!(largest(&deviations), deviations[end].abs(), "{name}: {deviations:?}");

        let result = run(name, &transfer_deck(&behaviour));
        result.assert_clean();
        let printed = result.expect("nonlinearity_pct");
        assert!(
            (printed - 0.08).abs() < 0.002,
            "{name}: deck prints {printed} %, larger end 0.08 %"
        );
    }
}

/// A run cut short of the measure windows must print no gain, and its log must hold an ngspice error
fn assert_short_run_fails(name: &str, stop: &str) {
    let deck = with_stop(&transfer_deck(&Behaviour::line()), stop);
    let result = run(name, &deck);
    let gains: Vec<String> = result
        .figure_lines(&["gain_mv_per_ff"])
        .into_iter()
        .filter(|line| {
            line.split_once('=')
                .is_some_and(|(_, value)| value.trim().parse::<f64>().is_ok())
        })
        .collect();
    // signoff counts a row without its figure as not measured, so a void line is enough
    let errors = result.errors();
    assert!(
        gains.is_empty() && (!errors.is_empty() || !result.voids().is_empty()),
        "stop at {stop}: printed {gains:?}, voids {:?}, ngspice errors {:?}",
        result.voids(),
        errors.iter().take(3).collect::<Vec<_>>()
    );
}

#[test]
fn run_stopping_before_the_windows_prints_no_gain() {
    assert_short_run_fails("stop-before", "100u");
}

#[test]
fn run_stopping_at_the_last_window_prints_no_gain() {
    assert_short_run_fails("stop-at-last", "171875n");
}

#[test]
fn run_stopping_inside_the_last_window_prints_no_gain() {
    // The last window would be half a period long
    assert_short_run_fails("stop-inside-last", "180u");
}

#[test]
fn misnamed_summing_node_on_the_ic_line_voids() {
    // ngspice ignores the .ic of a net that does not exist, so sum_n rests at vss and reads back 1.05 V off
    let deck = with_ic_renamed(&transfer_deck(&Behaviour::line()), "v(xfe.sum_n)", "v(xfe.sum_x)");
    let result = run("ic-misnamed", &deck);
    assert!(!result.voids().is_empty(), "no void line:\n{}", result.log);
    assert_eq!(result.figure_lines(&TRANSFER_FIGURES), Vec::<String>::new());
}

#[test]
fn misnamed_summing_node_on_the_ic_line_and_readback_voids() {
    let deck = transfer_deck(&Behaviour::line()).replace("xfe.sum_n", "xfe.sum_x");
    let result = run("ic-readback-misnamed", &deck);
    assert!(
        !result.voids().is_empty() && result.figure_lines(&TRANSFER_FIGURES).is_empty(),
        "voids {:?}, figures {:?}, ngspice errors {:?}",
        result.voids(),
        result.figure_lines(&TRANSFER_FIGURES),
        result.errors().iter().take(2).collect::<Vec<_>>()
    );
}

#[test]
fn missing_bias_line_prints_no_figures() {
    // The CMFB start comes from v(xfe.bias_p), which this stand-in lacks
    let behaviour = Behaviour {
        bias_net: "bias_q",
        ..Behaviour::line()
    };
    let result = run("no-bias-p", &transfer_deck(&behaviour));
    assert!(
        result.figure_lines(&TRANSFER_FIGURES).is_empty(),
        "figures {:?}, voids {:?}, ngspice errors {:?}",
        result.figure_lines(&TRANSFER_FIGURES),
        result.voids(),
        result.errors().iter().take(2).collect::<Vec<_>>()
    );
}

/// The stand-in's settled common mode that gives `average` over the first period
fn settled_common_mode(spec: &Spec, average: f64) -> f64 {
    let ratio = OUTPUT_TAU_S / period_s(spec);
    average / (1.0 - ratio * (1.0 - (-1.0 / ratio).exp()))
}

#[test]
fn start_common_mode_past_its_limit_voids() {
    // The .ic holds the outputs at V_AGND +/- V_o1/2 at t = 0, so the readback passes; the common
    // mode leaves only after t = 0, through the output RC, and averages 55 mV over the first period
    let spec = spec();
    for average in [0.055, -0.055] {
        let behaviour = Behaviour {
            common_mode_v: settled_common_mode(&spec, average),
            ..Behaviour::line()
        };
        let result = run(&format!("cm-{average}"), &transfer_deck(&behaviour));
        let starts = result.measured("cm_first");
        assert_eq!(starts.len(), 7, "{average} V: {starts:?}");
        assert!(
            starts.iter().all(|v| (v - average).abs() < 1e-4),
            "{average} V: {starts:?}"
        );
        let voids = result.voids();
        assert_eq!(voids.len(), 7, "{average} V: {voids:?}");
        assert!(voids.iter().all(|line| line.contains("common mode")), "{voids:?}");
        assert_eq!(result.figure_lines(&TRANSFER_FIGURES), Vec::<String>::new());
    }
}

#[test]
fn start_common_mode_inside_its_limit_passes() {
    let spec = spec();
    let behaviour = Behaviour {
        common_mode_v: settled_common_mode(&spec, 0.045),
        ..Behaviour::line()
    };
    let result = run("cm-0.045", &transfer_deck(&behaviour));
    result.assert_clean();
    let starts = result.measured("cm_first");
    assert!(
        starts.len() == 7 && starts.iter().all(|v| (v - 0.045).abs() < 1e-4),
        "{starts:?}"
    );
    assert!((result.expect("gain_mv_per_ff") - 2.0).abs() < 1e-3);
}

#[test]
fn worst_drift_keeps_its_sign_in_either_order() {
    // A ramp in V_O1 moves each period's average by ramp x T; the worst is at the first point, then the last
    let spec = spec();
    let period = period_s(&spec);
    let volts = |pct: f64| pct / 100.0 * full_scale_v(&spec);
    for (name, minus_end, plus_end) in [("drift-first", 0.075, -0.025), ("drift-last", 0.025, -0.075)] {
        let peak = spec.sensor.full_scale_ff / 2.0;
        let (low, high) = (volts(minus_end) / period, volts(plus_end) / period);
        let behaviour = Behaviour {
            ramp: [0.0, (high - low) / (2.0 * peak), (high + low) / (2.0 * peak * peak)],
            ..Behaviour::line()
        };
        let drifts: Vec<f64> = transfer_points(&spec)
            .iter()
            .map(|dc| behaviour.ramp_at(*dc) * period / full_scale_v(&spec) * 100.0)
            .collect();
        let expected = if minus_end.abs() > plus_end.abs() {
            minus_end
        } else {
            plus_end
        };
        assert!((largest(&drifts) - expected.abs()).abs() < 1e-9, "{name}: {drifts:?}");

        let result = run(name, &transfer_deck(&behaviour));
        result.assert_clean();
        let printed = result.expect("drift_pct");
        assert!(
            (printed - expected).abs() < 1e-3,
            "{name}: deck prints {printed} %, worst {expected} %"
        );
    }
}

// SUPPLY
#[test]
fn supply_current_is_the_larger_point() {
    // 30 and 40 uA at dC = 0 and at full scale, in both orders
    let peak = spec().sensor.full_scale_ff / 2.0;
    for (name, balanced, full) in [("supply-rising", 30e-6, 40e-6), ("supply-falling", 40e-6, 30e-6)] {
        let behaviour = Behaviour {
            supply: [balanced, (full - balanced) / peak],
            ..Behaviour::line()
        };
        let result = run(name, &supply_deck(&behaviour));
        result.assert_clean();
        let current = result.expect("current_ua");
        assert!(
            (current - 40.0).abs() < 0.01,
            "{name}: deck prints {current} uA, larger point 40 uA"
        );
        assert!(result.expect("drift_pct").abs() < 1e-3);
        assert_eq!(result.figure_lines(&SUPPLY_FIGURES).len(), 2);
    }
}
