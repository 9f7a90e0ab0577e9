// The offset deck, run by ngspice on a behavioural front end of known offset.

mod common;

use brusize::bench::{offset, supply};
use common::stand_in::{Behaviour, full_scale_v, period_s, run, sizing, spec};

const FIGURES: [&str; 2] = ["offset_mv", "drift_pct"];

fn offset_deck(behaviour: &Behaviour) -> String {
    offset::deck(&sizing(), &spec(), &behaviour.dut()).unwrap()
}

/// A balanced stand-in whose V_o1 is `volts`
fn offset_of(volts: f64) -> Behaviour {
    Behaviour {
        vo1: [volts, -2e-3, 0.0, 0.0],
        ..Behaviour::line()
    }
}

/// A stand-in whose CMFB node balances `shift` away from the bias line, relaxing there with a time
/// constant of one period, and whose output common mode moves 3 V per volt of that node
fn shifted_balance(shift: f64) -> Behaviour {
    Behaviour {
        cmfb_shift_v: shift,
        cm_per_cmfb: -3.0,
        cmfb_tau_s: period_s(&spec()),
        ..offset_of(1.5e-3)
    }
}

// OFFSET
#[test]
fn offset_reads_its_value_with_its_sign() {
    for volts in [1.234e-3, -2.5e-3] {
        let result = run(&format!("offset-{volts}"), &offset_deck(&offset_of(volts)));
        result.assert_clean();
        let printed = result.expect("offset_mv");
        assert!(
            (printed - volts * 1e3).abs() < 1e-3,
            "stand-in at {} mV, deck prints {printed} mV",
            volts * 1e3
        );
        assert!(result.expect("drift_pct").abs() < 1e-3);
    }
}

#[test]
fn a_ripple_at_the_clock_rate_averages_out() {
    // 10 mV of square wave on V_o1, as a chopped offset leaves it; a window that ended short of its
    // edge would read up to 10 mV x 250 ns / 15.625 us = 0.16 mV off
    let behaviour = Behaviour {
        ripple_v: 10e-3,
        tau_s: 20e-9,
        ..offset_of(1e-3)
    };
    let result = run("offset-ripple", &offset_deck(&behaviour));
    result.assert_clean();
    let printed = result.expect("offset_mv");
    assert!(
        (printed - 1.0).abs() < 0.005,
        "deck prints {printed} mV, stand-in at 1 mV"
    );
    assert!(result.expect("drift_pct").abs() < 0.005);
}

#[test]
fn drift_is_the_change_between_the_last_two_periods() {
    // 0.03 % of full scale per period, both signs
    let spec = spec();
    for pct in [0.03, -0.03] {
        let behaviour = Behaviour {
            ramp: [pct / 100.0 * full_scale_v(&spec) / period_s(&spec), 0.0, 0.0],
            ..offset_of(1e-3)
        };
        let result = run(&format!("offset-drift-{pct}"), &offset_deck(&behaviour));
        result.assert_clean();
        let printed = result.expect("drift_pct");
        assert!((printed - pct).abs() < 1e-3, "drift {pct} %: deck prints {printed} %");
    }
}

// START FROM THE SAMPLE'S OWN BALANCE
#[test]
fn a_cmfb_balance_off_the_bias_line_voids_a_point_started_at_it() {
    // The supply deck starts the CMFB node at the bias line, so its first period carries the
    // 90 mV common-mode error of the shifted balance, averaged over one time constant: about 57 mV
    let result = run(
        "balance-supply",
        &supply::deck(&sizing(), &spec(), &shifted_balance(0.030).dut()).unwrap(),
    );
    let starts = result.measured("cm_first");
    assert!(
        starts.len() == 2 && starts.iter().all(|v| *v > 0.050),
        "first-period common mode {starts:?}"
    );
    assert!(!result.voids().is_empty(), "no void:\n{}", result.log);
}

#[test]
fn the_settling_run_starts_the_measured_run_at_the_balance() {
    for shift in [0.030, -0.030] {
        let result = run(
            &format!("balance-offset-{shift}"),
            &offset_deck(&shifted_balance(shift)),
        );
        result.assert_clean();
        let starts = result.measured("cm_first");
        assert!(
            starts.len() == 1 && starts[0].abs() < 0.005,
            "{shift} V: first-period common mode {starts:?}"
        );
        assert!((result.expect("offset_mv") - 1.5).abs() < 1e-3);
    }
}

#[test]
fn a_common_mode_past_its_limit_voids_after_the_settling_run() {
    // A settled output common mode is carried into the measured run, so 55 mV off still voids
    for cm in [0.055, -0.055] {
        let behaviour = Behaviour {
            common_mode_v: cm,
            ..offset_of(1e-3)
        };
        let result = run(&format!("offset-cm-{cm}"), &offset_deck(&behaviour));
        let starts = result.measured("cm_first");
        assert!(starts.len() == 1 && (starts[0] - cm).abs() < 1e-3, "{cm} V: {starts:?}");
        assert!(
            result.voids().iter().any(|line| line.contains("common mode")),
            "{cm} V: no void:\n{}",
            result.log
        );
        assert_eq!(result.figure_lines(&FIGURES), Vec::<String>::new());
    }
}

#[test]
fn a_common_mode_inside_its_limit_passes() {
    let behaviour = Behaviour {
        common_mode_v: 0.045,
        ..offset_of(1e-3)
    };
    let result = run("offset-cm-0.045", &offset_deck(&behaviour));
    result.assert_clean();
    assert!((result.expect("offset_mv") - 1.0).abs() < 1e-3);
}

// VOIDS
/// The deck with `from` replaced by `to` on the `.ic` line alone
fn with_ic_edited(deck: &str, from: &str, to: &str) -> String {
    let edited: String = deck
        .lines()
        .map(|line| match line.starts_with(".ic ") {
            true => line.replace(from, to),
            false => line.to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n");
    assert!(
        edited != deck.trim_end() && edited.contains(to),
        "no {from} on the .ic line"
    );
    edited
}

#[test]
fn misnamed_summing_node_on_the_ic_line_voids() {
    // The settling run reads its .ic back too, so that a dropped .ic is never carried as if settled
    let edited = with_ic_edited(&offset_deck(&offset_of(1e-3)), "v(xfe.sum_n)", "v(xfe.sum_x)");
    let result = run("offset-ic-misnamed", &edited);
    // ngspice refuses the parametrised .ic of a missing net outright, which voids the run as well
    assert!(
        result.voids().iter().any(|line| line.contains("settling run")) || !result.errors().is_empty(),
        "neither a void of the settling run nor an ngspice error:\n{}",
        result.log
    );
    assert_eq!(result.figure_lines(&FIGURES), Vec::<String>::new());
}

#[test]
fn an_ic_moved_to_another_net_voids_the_settling_run() {
    // The summing node's .ic lands on a plate instead, so the node rests at vss and reads back 1.1 V off
    let edited = with_ic_edited(&offset_deck(&offset_of(1e-3)), "v(xfe.sum_n)", "v(sense_a)");
    let result = run("offset-ic-moved", &edited);
    assert!(
        result.voids().iter().any(|line| line.contains("settling run")),
        "no void of the settling run:\n{}",
        result.log
    );
    assert_eq!(result.figure_lines(&FIGURES), Vec::<String>::new());
}

#[test]
fn missing_bias_line_prints_no_figures() {
    let behaviour = Behaviour {
        bias_net: "bias_q",
        ..offset_of(1e-3)
    };
    let result = run("offset-no-bias-p", &offset_deck(&behaviour));
    assert_eq!(result.figure_lines(&FIGURES), Vec::<String>::new(), "{}", result.log);
}

#[test]
fn a_run_cut_short_prints_no_figures() {
    // The settling run and the measured run, each stopped inside its last period
    let deck = offset_deck(&offset_of(1e-3));
    let runs: Vec<&str> = deck.lines().filter(|line| line.starts_with("tran ")).collect();
    assert_eq!(runs.len(), 2, "{runs:?}");
    let period_us = period_s(&spec()) * 1e6;
    let inside_last = |periods: usize| format!("{:.3}u", (periods as f64 - 0.5) * period_us);
    let cuts = [
        inside_last(offset::SETTLING_RUN_PERIODS),
        inside_last(offset::MEASURED_PERIODS),
    ];
    for (index, cut) in cuts.iter().enumerate() {
        let mut seen = 0;
        let edited: String = deck
            .lines()
            .map(|line| {
                if line.starts_with("tran ") {
                    seen += 1;
                    if seen == index + 1 {
                        let mut words: Vec<&str> = line.split_whitespace().collect();
                        words[2] = cut.as_str();
                        return words.join(" ");
                    }
                }
                line.to_string()
            })
            .collect::<Vec<_>>()
            .join("\n");
        let result = run(&format!("offset-cut-{index}"), &edited);
        assert!(
            !result.voids().is_empty(),
            "run {index} cut at {cut}: no void:\n{}",
            result.log
        );
        assert_eq!(result.figure_lines(&FIGURES), Vec::<String>::new());
    }
}
