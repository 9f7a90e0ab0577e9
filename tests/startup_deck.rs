// The start-up deck, run by ngspice on a behavioural front end with known figures.

mod common;

use brusize::bench::{startup, transient};
use common::stand_in::{CELL_HEAD, Run, full_scale_v, period_s, run, sizing, spec};

const FIGURES: [&str; 7] = [
    "cm_error_mv",
    "vo1_mv",
    "drift_pct",
    "v_r_peak_ua",
    "v_r_average_ua",
    "v_agnd_peak_ua",
    "v_agnd_average_ua",
];

const RAMP_S: f64 = 1e-3;
const RAMP_S_TEXT: &str = "1000u";
const RESET_PERIODS: f64 = 4.0;
const RUN_PERIODS: f64 = 50.0;
const BIAS_LINES: [&str; 4] = ["bias_n", "bias_p", "cascode_n", "cascode_p"];

/// Flanks and flat top of every current pulse of the stand-in
const PULSE_FLANK_S: f64 = 5e-6;
const PULSE_TOP_S: f64 = 10e-6;

// SCHEDULE
/// Seconds from ngspice's notation, as the deck writes them
fn seconds(text: &str) -> f64 {
    let (number, scale) = match text.chars().last().unwrap() {
        'u' => (&text[..text.len() - 1], 1e-6),
        'n' => (&text[..text.len() - 1], 1e-9),
        'p' => (&text[..text.len() - 1], 1e-12),
        _ => (text, 1.0),
    };
    number.parse::<f64>().unwrap() * scale
}

/// The end of the run, from the deck's tran line
fn stop_s(deck: &str) -> f64 {
    let tran: Vec<&str> = deck.lines().filter_map(|line| line.strip_prefix("tran ")).collect();
    assert_eq!(tran.len(), 1, "tran lines {tran:?}");
    seconds(tran[0].split_whitespace().nth(1).unwrap())
}

/// t_valid and the end of the run, each a period boundary
struct Schedule {
    valid_s: f64,
    stop_s: f64,
}

impl Schedule {
    fn of_deck() -> Schedule {
        let stop_s = stop_s(&startup::deck(&sizing(), &spec(), "", &[]).unwrap());
        let period = period_s(&spec());
        Schedule {
            valid_s: stop_s - (RUN_PERIODS + RESET_PERIODS) * period,
            stop_s,
        }
    }
}

// STAND-IN FRONT END
/// A current drawn from a reference pin: a constant, and flat-topped pulses given by their centre
/// and height
#[derive(Clone)]
struct Draw {
    base_a: f64,
    pulses: Vec<(f64, f64)>,
}

impl Draw {
    fn expression(&self) -> String {
        let mut points = vec![(0.0, 0.0)];
        for (centre, height) in &self.pulses {
            let half = PULSE_TOP_S / 2.0;
            points.extend([
                (centre - half - PULSE_FLANK_S, 0.0),
                (centre - half, *height),
                (centre + half, *height),
                (centre + half + PULSE_FLANK_S, 0.0),
            ]);
        }
        points.push((10.0, 0.0));
        let pairs: Vec<String> = points.iter().map(|(t, i)| format!("{t:e}, {i:e}")).collect();
        format!("{:e} + pwl(time, {})", self.base_a, pairs.join(", "))
    }

    /// The value of largest magnitude during the ramp, with its sign
    fn peak_ua(&self) -> f64 {
        let values = self
            .pulses
            .iter()
            .filter(|(centre, _)| *centre < RAMP_S)
            .map(|(_, height)| self.base_a + height);
        values.fold(
            self.base_a,
            |peak, value| if value.abs() > peak.abs() { value } else { peak },
        ) * 1e6
    }

    fn average_ua(&self) -> f64 {
        let area: f64 = self
            .pulses
            .iter()
            .filter(|(centre, _)| *centre < RAMP_S)
            .map(|(_, height)| height * (PULSE_TOP_S + PULSE_FLANK_S))
            .sum();
        (self.base_a + area / RAMP_S) * 1e6
    }
}

/// What the stand-in does once vdd is up; every net of it follows vdd from 0 V unless a start is set
#[derive(Clone)]
struct StandIn {
    common_mode_v: f64,     // output common mode less V_AGND
    vo1_v: f64,             // V_o1 at the boundary of the last two periods
    drift_v_per_s: f64,     // slope of V_o1 in time
    bias_moves_v: [f64; 4], // move of each bias line from t_valid to the end of the run
    bias_lines: [&'static str; 4],
    leak_start_v: f64, // inner net `leak` at t = 0
    outn_start_v: f64, // outn at t = 0
    v_r: Draw,
    v_agnd: Draw,
}

impl StandIn {
    fn settled() -> StandIn {
        StandIn {
            common_mode_v: 12.5e-3,
            vo1_v: -95e-3,
            drift_v_per_s: 0.0,
            bias_moves_v: [0.0; 4],
            bias_lines: BIAS_LINES,
            leak_start_v: 0.0,
            outn_start_v: 0.0,
            // the larger pulse first and positive, a larger one after the ramp left out
            v_r: Draw {
                base_a: 5e-6,
                pulses: vec![(0.3e-3, 60e-6), (0.6e-3, -50e-6), (1.5e-3, 200e-6)],
            },
            // the larger pulse first and negative
            v_agnd: Draw {
                base_a: -3e-6,
                pulses: vec![(0.3e-3, -55e-6), (0.6e-3, 45e-6), (1.5e-3, -200e-6)],
            },
        }
    }

    /// The stand-in's inner nets, as `startup::inner_nets` lists the real cell's
    fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.bias_lines.iter().map(|line| format!("xfe.{line}")).collect();
        nets.push("xfe.leak".to_string());
        nets
    }

    fn dut(&self) -> String {
        let schedule = Schedule::of_deck();
        let period = period_s(&spec());
        let middle = schedule.stop_s - period;
        let up = "(v(vdd) / {vdd})";
        let bias: String = self
            .bias_lines
            .iter()
            .zip([0.6, 0.7, 0.8, 0.9])
            .zip(self.bias_moves_v)
            .map(|((line, level), moved)| {
                let slope = moved / (schedule.stop_s - schedule.valid_s);
                format!("B{line} {line} vss V = {level} * {up} + ({slope:e}) * max(time - {RAMP_S:e}, 0)\n")
            })
            .collect();
        let vo1 = format!("({:e} + ({:e}) * (time - {middle:e}))", self.vo1_v, self.drift_v_per_s);
        let cm = self.common_mode_v;
        format!(
            "{CELL_HEAD}\
             {bias}\
             Vleak leak vss {leak:e}\n\
             Rleak leak vss 1meg\n\
             Boutp outp vss V = v(v_agnd) + {up} * ({cm:e} + 0.5 * {vo1})\n\
             Boutn outn vss V = {outn:e} + v(v_agnd) + {up} * ({cm:e} - 0.5 * {vo1})\n\
             Bv_r v_r vss I = {v_r}\n\
             Bv_agnd v_agnd vss I = {v_agnd}\n\
             .ends\n\
             {}",
            transient::DUT,
            leak = self.leak_start_v,
            outn = self.outn_start_v,
            v_r = self.v_r.expression(),
            v_agnd = self.v_agnd.expression(),
        )
    }

    fn deck(&self) -> String {
        startup::deck(&sizing(), &spec(), &self.dut(), &self.nets()).unwrap()
    }
}

// CHECKS
fn assert_void(result: &Run, says: &str) {
    assert!(
        result.voids().iter().any(|line| line.contains(says)),
        "no void line with {says:?}, voids {:?}:\n{}",
        result.voids(),
        result.log
    );
    assert_eq!(result.figure_lines(&FIGURES), Vec::<String>::new(), "{}", result.log);
}

/// A run that ngspice finished without an error and that nothing voided; `cm_error_mv` is a figure
/// and no error
fn assert_figures(result: &Run) {
    let figures = result.figure_lines(&FIGURES);
    let errors: Vec<&str> = result
        .errors()
        .into_iter()
        .filter(|line| !figures.iter().any(|figure| figure == line))
        .collect();
    assert!(result.success, "ngspice failed:\n{}", result.log);
    assert!(errors.is_empty(), "ngspice errors {errors:?}");
    assert!(result.voids().is_empty(), "voided {:?}", result.voids());
    assert_eq!(result.figure_lines(&FIGURES).len(), FIGURES.len(), "{}", result.log);
}

/// A node's voltage in the operating point that ngspice prints at the start of the transient
fn initial_v(result: &Run, node: &str) -> f64 {
    result
        .log
        .lines()
        .find_map(|line| match line.split_whitespace().collect::<Vec<_>>()[..] {
            [name, value] if name == node => value.parse().ok(),
            _ => None,
        })
        .unwrap_or_else(|| panic!("no {node} in the initial solution:\n{}", result.log))
}

/// How far the deck reads each bias line to move after t_valid
fn bias_moves(result: &Run) -> Vec<f64> {
    result
        .log
        .lines()
        .filter_map(|line| line.strip_prefix("bias: ")?.split_whitespace().nth(2)?.parse().ok())
        .collect()
}

fn assert_near(result: &Run, name: &str, expected: f64, tolerance: f64) {
    let read = result.expect(name);
    assert!(
        (read - expected).abs() < tolerance,
        "{name}: deck prints {read}, stand-in {expected}"
    );
}

fn assert_references(result: &Run, stand_in: &StandIn) {
    assert_near(result, "v_r_peak_ua", stand_in.v_r.peak_ua(), 0.05);
    assert_near(result, "v_r_average_ua", stand_in.v_r.average_ua(), 0.01);
    assert_near(result, "v_agnd_peak_ua", stand_in.v_agnd.peak_ua(), 0.05);
    assert_near(result, "v_agnd_average_ua", stand_in.v_agnd.average_ua(), 0.01);
}

// DECK EDITS
/// The deck with the line of `source` changed from `from` to `to`
fn with_source_edited(deck: &str, source: &str, from: &str, to: &str) -> String {
    let mut edited = 0;
    let lines: Vec<String> = deck
        .lines()
        .map(|line| match line.starts_with(&format!("{source} ")) {
            true => {
                edited += 1;
                line.replace(from, to)
            }
            false => line.to_string(),
        })
        .collect();
    let deck_out = lines.join("\n") + "\n";
    assert!(edited == 1 && deck_out != deck, "{source}: no {from} to edit");
    deck_out
}

/// The deck with its transient stopped at `stop`
fn with_stop(deck: &str, stop: &str) -> String {
    let tran = deck.lines().find(|line| line.starts_with("tran ")).unwrap();
    let mut words: Vec<&str> = tran.split_whitespace().collect();
    words[2] = stop;
    deck.replace(tran, &words.join(" "))
}

// CLEAN RUNS
#[test]
fn settled_stand_in_reads_its_figures() {
    // V_o1 falls by 0.03 % of full scale per period, so its last two periods differ by that much
    let spec = spec();
    let drift_pct = -0.03;
    let stand_in = StandIn {
        drift_v_per_s: drift_pct / 100.0 * full_scale_v(&spec) / period_s(&spec),
        ..StandIn::settled()
    };
    let result = run("startup-settled", &stand_in.deck());
    assert_figures(&result);
    assert_near(&result, "cm_error_mv", 12.5, 0.01);
    assert_near(&result, "vo1_mv", -95.0, 0.01);
    assert_near(&result, "drift_pct", drift_pct, 1e-5);
    assert_references(&result, &stand_in);
}

#[test]
fn reference_peaks_keep_their_sign_in_either_order() {
    // settled() has the larger pulse first, positive on v_r and negative on v_agnd; here the larger
    // pulse comes second, negative on v_r and positive on v_agnd
    let first = StandIn::settled();
    assert!(first.v_r.peak_ua() > 60.0 && first.v_agnd.peak_ua() < -55.0);
    let second = StandIn {
        v_r: Draw {
            base_a: -5e-6,
            pulses: vec![(0.3e-3, 45e-6), (0.6e-3, -60e-6), (1.5e-3, 200e-6)],
        },
        v_agnd: Draw {
            base_a: 3e-6,
            pulses: vec![(0.3e-3, -45e-6), (0.6e-3, 55e-6), (1.5e-3, -200e-6)],
        },
        ..StandIn::settled()
    };
    assert!(second.v_r.peak_ua() < -60.0 && second.v_agnd.peak_ua() > 55.0);
    for (name, stand_in) in [("startup-peaks-first", first), ("startup-peaks-second", second)] {
        let result = run(name, &stand_in.deck());
        assert_figures(&result);
        assert_references(&result, &stand_in);
    }
}

// START AT 0 V
#[test]
fn inner_net_past_10_mv_at_t_0_voids() {
    let stand_in = StandIn {
        leak_start_v: 0.011,
        ..StandIn::settled()
    };
    assert_void(&run("startup-leak-11mv", &stand_in.deck()), "xfe.leak reads");
}

#[test]
fn inner_net_inside_10_mv_at_t_0_passes() {
    let stand_in = StandIn {
        leak_start_v: 0.009,
        ..StandIn::settled()
    };
    let result = run("startup-leak-9mv", &stand_in.deck());
    assert_figures(&result);
    assert!((initial_v(&result, "xfe.leak") - 0.009).abs() < 1e-6);
}

#[test]
fn top_level_net_past_10_mv_at_t_0_voids() {
    let stand_in = StandIn {
        outn_start_v: -0.011,
        ..StandIn::settled()
    };
    assert_void(&run("startup-outn-11mv", &stand_in.deck()), "outn reads");
}

#[test]
fn top_level_net_inside_10_mv_at_t_0_passes() {
    let stand_in = StandIn {
        outn_start_v: -0.009,
        ..StandIn::settled()
    };
    let result = run("startup-outn-9mv", &stand_in.deck());
    assert_figures(&result);
    assert!((initial_v(&result, "outn") + 0.009).abs() < 1e-6);
}

#[test]
fn missing_net_prints_no_figures() {
    let stand_in = StandIn::settled();
    let mut nets = stand_in.nets();
    nets.push("xfe.nowhere".to_string());
    let deck = startup::deck(&sizing(), &spec(), &stand_in.dut(), &nets).unwrap();
    let result = run("startup-missing-net", &deck);
    assert_void(&result, "no net xfe.nowhere");
    assert!(!result.errors().is_empty(), "no ngspice error for the missing net");
}

// BIAS
#[test]
fn bias_line_moving_6_mv_after_t_valid_voids() {
    for (index, line) in BIAS_LINES.iter().enumerate() {
        let mut moves = [0.0; 4];
        moves[index] = if index % 2 == 0 { 0.006 } else { -0.006 };
        let stand_in = StandIn {
            bias_moves_v: moves,
            ..StandIn::settled()
        };
        let result = run(&format!("startup-{line}-6mv"), &stand_in.deck());
        assert_void(&result, &format!("xfe.{line} moves"));
        assert_eq!(result.voids().len(), 1, "{:?}", result.voids());
        assert!(
            (bias_moves(&result)[index] - 0.006).abs() < 1e-5,
            "{:?}",
            bias_moves(&result)
        );
    }
}

#[test]
fn bias_lines_moving_4_mv_after_t_valid_pass() {
    let stand_in = StandIn {
        bias_moves_v: [0.004, -0.004, 0.004, -0.004],
        ..StandIn::settled()
    };
    let result = run("startup-bias-4mv", &stand_in.deck());
    assert_figures(&result);
    let moves = bias_moves(&result);
    assert!(
        moves.len() == 4 && moves.iter().all(|moved| (moved - 0.004).abs() < 1e-5),
        "{moves:?}"
    );
    assert_near(&result, "cm_error_mv", 12.5, 0.01);
}

#[test]
fn missing_bias_line_prints_no_figures() {
    let stand_in = StandIn {
        bias_lines: ["bias_n", "bias_q", "cascode_n", "cascode_p"],
        ..StandIn::settled()
    };
    let result = run("startup-no-bias-p", &stand_in.deck());
    assert_void(&result, "xfe.bias_p moves");
}

// REFERENCES ABOVE VDD
#[test]
fn reference_rising_past_vdd_plus_0_3_v_voids() {
    // The stand-in's vdd ends at 1.8 V and the references ramp over the same 1 ms
    let spec = spec();
    let deck = StandIn::settled().deck();
    for (source, pin, level) in [
        ("Vr", "v_r", spec.references.v_r),
        ("Vagnd", "v_agnd", spec.references.v_agnd),
    ] {
        let from = format!("{RAMP_S_TEXT} {level})");
        let past = with_source_edited(&deck, source, &from, &format!("{RAMP_S_TEXT} 2.11)"));
        assert_void(&run(&format!("startup-{pin}-0.31v"), &past), &format!("{pin} rises"));
        let inside = with_source_edited(&deck, source, &from, &format!("{RAMP_S_TEXT} 2.09)"));
        assert_figures(&run(&format!("startup-{pin}-0.29v"), &inside));
    }
}

// SHORT RUNS
#[test]
fn run_cut_short_prints_no_figures() {
    // Inside the last period, and before the ramp ends
    let deck = StandIn::settled().deck();
    let stop = stop_s(&deck);
    let inside_last = format!("{}n", ((stop - period_s(&spec()) / 2.0) * 1e9).round());
    for (name, cut) in [
        ("startup-stop-last", inside_last.as_str()),
        ("startup-stop-ramp", "500u"),
    ] {
        let result = run(name, &with_stop(&deck, cut));
        assert_void(&result, "short of its last period");
    }
}

// DECK
#[test]
fn deck_starts_from_0_v_without_ic() {
    let deck = StandIn::settled().deck();
    let lower = deck.to_lowercase();
    assert!(!lower.contains(".ic"), "an .ic line");
    assert!(!lower.contains("uic"), "uic");
    for source in [
        "Vdd vdd 0 PWL(0 0 1000u {vdd})",
        "Vagnd v_agnd 0 PWL(0 0 1000u 1.1)",
        "Vr v_r 0 PWL(0 0 1000u 1.6)",
    ] {
        assert!(deck.contains(source), "no {source}");
    }
    let schedule = Schedule::of_deck();
    let period = period_s(&spec());
    let boundary = |t: f64| ((t / period) - (t / period).round()).abs() < 1e-9;
    assert!(boundary(schedule.valid_s) && boundary(schedule.stop_s));
    assert!(
        schedule.valid_s >= RAMP_S,
        "t_valid {} s inside the ramp",
        schedule.valid_s
    );
    let release_ns = ((schedule.valid_s + RESET_PERIODS * period) * 1e9).round();
    assert!(
        deck.contains(&format!("PWL(0 0 {release_ns}n 0")),
        "rst does not fall at {release_ns} ns"
    );
}

#[test]
fn inner_nets_name_each_net_once_below_xfe() {
    let nets = startup::inner_nets(&sizing()).unwrap();
    for net in [
        "xfe.sum_n",
        "xfe.cmfb",
        "xfe.bias_p",
        "xfe.rst_b",
        "xfe.xop.tail",
        "xfe.xop.xla_mid",
        "xfe.xbias.startup",
    ] {
        assert!(nets.iter().any(|n| n == net), "no {net} in {nets:?}");
    }
    // ports belong to the level above
    for net in [
        "xfe.outp",
        "xfe.vdd",
        "xfe.xop.inp",
        "xfe.xop.bias_n",
        "xfe.xbias.bias_n",
        "xfe.xbias.vss",
    ] {
        assert!(!nets.iter().any(|n| n == net), "{net} listed");
    }
    let mut unique = nets.clone();
    unique.sort();
    unique.dedup();
    assert_eq!(unique.len(), nets.len(), "repeated nets");
    assert!(nets.iter().all(|n| n.starts_with("xfe.") && *n == n.to_lowercase()));
}
