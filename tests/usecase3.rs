// Use case 3: the reference paper's arithmetic at f = 1 kHz and fs = 64 kHz, with the
// capacitor ratio in both orders so that C_f and C_FB can't stand in for each other.

use brusize::equations::Transducer;

const PF: f64 = 1e-12;
const FF_PER_G: f64 = 10e-15;

struct Case {
    c_f_pf: f64,
    c_fb_pf: f64,
    equation_6_pct: f64,
    equation_7_pct: f64,
    output_mv_pp: f64,
}

const CASES: [Case; 3] = [
    Case {
        c_f_pf: 1.0,
        c_fb_pf: 1.0,
        equation_6_pct: 0.475,
        equation_7_pct: 0.958,
        output_mv_pp: 160.0,
    },
    Case {
        c_f_pf: 2.0,
        c_fb_pf: 1.0,
        equation_6_pct: 0.922,
        equation_7_pct: 2.849,
        output_mv_pp: 160.0,
    },
    Case {
        c_f_pf: 1.0,
        c_fb_pf: 2.0,
        equation_6_pct: 0.240,
        equation_7_pct: 0.360,
        output_mv_pp: 80.0,
    },
];

/// Misses of one case against the printed figures, which carry three decimals
fn misses(case: &Case, errors_pct: (f64, f64), output_mv_pp: f64) -> Vec<String> {
    let label = format!("C_f = {} pF, C_FB = {} pF", case.c_f_pf, case.c_fb_pf);
    let mut misses = Vec::new();
    for (name, got, printed) in [
        ("error of (6)", errors_pct.0, case.equation_6_pct),
        ("error of (7)", errors_pct.1, case.equation_7_pct),
    ] {
        if (got - printed).abs() >= 0.0005 {
            misses.push(format!(
                "use case 3: {label}: {name} {got:.4} %, the paper's arithmetic gives {printed:.3} %"
            ));
        }
    }
    if (output_mv_pp - case.output_mv_pp).abs() >= 0.05 {
        misses.push(format!(
            "use case 3: {label}: ideal output {output_mv_pp:.3} mV pp, the paper's arithmetic gives {} mV pp",
            case.output_mv_pp
        ));
    }
    misses
}

fn evaluate(case: &Case) -> ((f64, f64), f64) {
    // 2 g at 10 fF/g with |V_R - V_AGND| = 1 V
    let transducer = Transducer::new(2.05, 1.05, case.c_f_pf * PF, case.c_fb_pf * PF, 64e3).unwrap();
    let errors = transducer.approximation_errors(1e3).unwrap();
    let output = transducer.ideal_output_pp(2.0 * FF_PER_G).unwrap();
    ((100.0 * errors.equation_6, 100.0 * errors.equation_7), 1e3 * output)
}

#[test]
fn use_case_3() {
    let mut all = Vec::new();
    for case in &CASES {
        let (errors, output) = evaluate(case);
        println!(
            "C_f = {} pF, C_FB = {} pF: (6) {:.4} %, (7) {:.4} %, {:.3} mV pp",
            case.c_f_pf, case.c_fb_pf, errors.0, errors.1, output
        );
        all.extend(misses(case, errors, output));
    }
    assert!(all.is_empty(), "{}", all.join("\n"));
}

#[test]
fn reference_excitation_of_either_sign_gives_the_same_swing() {
    let above = Transducer::new(2.05, 1.05, PF, PF, 64e3).unwrap();
    let below = Transducer::new(0.05, 1.05, PF, PF, 64e3).unwrap();
    let difference = above.ideal_output_pp(20e-15).unwrap() - below.ideal_output_pp(20e-15).unwrap();
    assert!(difference.abs() < 1e-12);
}

#[test]
fn a_figure_just_past_the_printed_digit_is_a_miss() {
    let case = &CASES[0];
    assert!(misses(case, (0.4754, 0.9584), 160.04).is_empty());
    assert_eq!(misses(case, (0.4756, 0.958), 160.0).len(), 1);
    assert_eq!(misses(case, (0.475, 0.9574), 160.0).len(), 1);
    assert_eq!(misses(case, (0.475, 0.958), 159.94).len(), 1);
    assert_eq!(misses(case, (0.958, 0.475), 160.0).len(), 2);
}
