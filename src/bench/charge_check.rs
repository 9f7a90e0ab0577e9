// The transfer bench's points against the charge model of the front end at the same imbalances.

use super::{run_log, transfer, transient};
use crate::charge::{self, Connection, FrontEnd, Offset};
use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::{Context, Result, bail, ensure};
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const LOG_MEND: &str = "run `make` or `signoff run signoff/frontend.toml`, whose transfer bench writes it";

/// Figures that the transfer bench echoes after its points
pub const FIGURES: [&str; 2] = ["gain_mv_per_ff", "nonlinearity_pct"];

/// Whole periods of the charge model, every node starting at V_AGND
pub const PERIODS: usize = 80;

/// Largest gain difference, as a share of the model's gain
pub const GAIN_LIMIT: f64 = 0.03;
/// Largest difference of a point, as a share of the ideal full scale
pub const POINT_LIMIT: f64 = 0.03;

/// The bench prints dC to four decimals
const IMBALANCE_TOLERANCE_FF: f64 = 1e-3;
/// The bench's own figures against the fit of its printed points, which keep six digits
const LOGGED_GAIN_TOLERANCE: f64 = 1e-3;
const LOGGED_NONLINEARITY_TOLERANCE_PCT: f64 = 1e-3;

// LEAST-SQUARES LINE

/// Least-squares line through (dC, V_o1) points: its slope in V/fF and the largest distance of a
/// point from it in V
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Line {
    pub slope: f64,
    pub deviation: f64,
}

impl Line {
    /// Gain with the sense of the specification, V_o1 falling as dC rises
    pub fn gain_mv_per_ff(&self) -> f64 {
        -1e3 * self.slope
    }

    pub fn nonlinearity_pct(&self, full_scale_v: f64) -> f64 {
        100.0 * self.deviation / full_scale_v
    }
}

pub fn fit(points: &[(f64, f64)]) -> Result<Line> {
    ensure!(
        points.len() >= 3,
        "{} points are too few for a line and its deviation; at least three are needed",
        points.len()
    );
    ensure!(
        points.iter().all(|(x, y)| x.is_finite() && y.is_finite()),
        "a point of the fit is not finite"
    );
    let count = points.len() as f64;
    let x_mean = points.iter().map(|(x, _)| x).sum::<f64>() / count;
    let y_mean = points.iter().map(|(_, y)| y).sum::<f64>() / count;
    let spread: f64 = points.iter().map(|(x, _)| (x - x_mean).powi(2)).sum();
    ensure!(spread > 0.0, "every point of the fit lies at the same dC");

    let slope = points.iter().map(|(x, y)| (x - x_mean) * (y - y_mean)).sum::<f64>() / spread;
    let deviation = points
        .iter()
        .map(|(x, y)| (y - y_mean - slope * (x - x_mean)).abs())
        .fold(0.0, f64::max);
    Ok(Line { slope, deviation })
}

// RUN LOG

/// What the transfer bench printed: its points in the order of dC, and its own two figures
#[derive(Clone, Debug, PartialEq)]
pub struct BenchLog {
    pub points: Vec<(f64, f64)>, // dC in fF, V_o1 in V
    pub gain_mv_per_ff: f64,
    pub nonlinearity_pct: f64,
}

/// `N: dC = X fF, V_o1 = Y V, ...`, the text after `point `
fn point_line(text: &str) -> Option<(usize, f64, f64)> {
    let (index, fields) = text.split_once(':')?;
    let index = index.trim().parse().ok()?;
    let mut fields = fields.split(',');
    let delta_c = quantity(fields.next()?, "dC", "fF")?;
    let v_o1 = quantity(fields.next()?, "V_o1", "V")?;
    Some((index, delta_c, v_o1))
}

fn quantity(field: &str, name: &str, unit: &str) -> Option<f64> {
    let (key, value) = field.split_once('=')?;
    if key.trim() != name {
        return None;
    }
    value.trim().strip_suffix(unit)?.trim().parse().ok()
}

/// Every point line and both figures, each exactly once; point k must lie at the k-th imbalance
pub fn read_log(path: &Path, imbalances_ff: &[f64]) -> Result<BenchLog> {
    let text = crate::read_input(path, "transfer run log", LOG_MEND)?;
    let source = path.display().to_string();
    let count = imbalances_ff.len();

    let mut points: Vec<Option<(usize, f64, f64)>> = vec![None; count];
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim_end();
        if line.starts_with("void:") {
            bail!("{source}:{number}: the bench voided its run: '{line}'");
        }

        let Some(rest) = line.strip_prefix("point ") else {
            continue;
        };
        let (point, delta_c, v_o1) =
            point_line(rest).with_context(|| format!("{source}:{number}: garbled point line '{line}'"))?;
        ensure!(
            delta_c.is_finite() && v_o1.is_finite(),
            "{source}:{number}: point {point} is not a finite number: '{line}'"
        );
        let slot = point
            .checked_sub(1)
            .filter(|slot| *slot < count)
            .with_context(|| format!("{source}:{number}: point {point} is not one of the bench's {count} points"))?;
        if let Some((first, ..)) = points[slot] {
            bail!("{source}:{number}: point {point} appears twice, first on line {first}");
        }
        let expected = imbalances_ff[slot];
        ensure!(
            (delta_c - expected).abs() <= IMBALANCE_TOLERANCE_FF,
            "{source}:{number}: point {point} lies at dC = {delta_c} fF, where the spec file puts {expected:.4} fF"
        );
        points[slot] = Some((number, delta_c, v_o1));
    }

    let missing: Vec<String> = (1..=count)
        .filter(|point| points[point - 1].is_none())
        .map(|point| point.to_string())
        .collect();
    ensure!(
        missing.is_empty(),
        "{source}: no line for point {} of {count}",
        missing.join(", ")
    );
    let figures = run_log::figures_in(&text, &source, &FIGURES, run_log::Range::Finite)?;
    Ok(BenchLog {
        points: points.into_iter().flatten().map(|(_, x, y)| (x, y)).collect(),
        gain_mv_per_ff: figures[0].1,
        nonlinearity_pct: figures[1].1,
    })
}

// CHARGE MODEL

/// V_o1 of the charge model at each imbalance in fF, with the capacitors that the netlist has
pub fn model_points(spec: &Spec, sizing: &SizingFile, imbalances_ff: &[f64]) -> Result<Vec<(f64, f64)>> {
    let femtofarads = |name: &str| -> Result<f64> { Ok(sizing.capacitor(name)?.ff * 1e-15) };
    let front = FrontEnd {
        c_s0: spec.sensor.c_s0_ff * 1e-15,
        delta_c: 0.0,
        wiring: [spec.sensor.wiring_pf * 1e-12; 3],
        c_f: femtofarads("CF")?,
        c_fb: transient::c_fb_f(sizing)?,
        c_c: femtofarads("CC")?,
        v_agnd: spec.references.v_agnd,
        v_r: spec.references.v_r,
    };
    imbalances_ff
        .iter()
        .map(|&delta_c_ff| {
            let point = FrontEnd {
                delta_c: delta_c_ff * 1e-15,
                ..front
            };
            let settled = charge::settle(&point, Connection::Chosen, Offset::Unchopped(0.0), PERIODS)
                .with_context(|| format!("charge model at dC = {delta_c_ff:.4} fF"))?;
            Ok((delta_c_ff, settled.average()))
        })
        .collect()
}

// COMPARISON

#[derive(Clone, Copy, Debug)]
pub struct Row {
    pub delta_c_ff: f64,
    pub bench_v: f64,
    pub model_v: f64,
}

#[derive(Clone, Debug)]
pub struct Comparison {
    pub log: PathBuf,
    pub rows: Vec<Row>,
    pub bench: Line,
    pub model: Line,
    pub logged_gain_mv_per_ff: f64,
    pub logged_nonlinearity_pct: f64,
    pub full_scale_v: f64,
}

/// The corner's transfer log against the charge model at the dC that the bench printed
pub fn compare(spec: &Spec, sizing: &SizingFile, log: &Path) -> Result<Comparison> {
    let bench = read_log(log, &transfer::imbalances(spec))?;
    let imbalances: Vec<f64> = bench.points.iter().map(|(delta_c, _)| *delta_c).collect();
    let model = model_points(spec, sizing, &imbalances)?;
    Comparison::new(log, &bench, &model, transient::full_scale_v(spec))
}

impl Comparison {
    pub fn new(log: &Path, bench: &BenchLog, model: &[(f64, f64)], full_scale_v: f64) -> Result<Comparison> {
        ensure!(
            bench.points.len() == model.len() && bench.points.iter().zip(model).all(|(b, m)| b.0 == m.0),
            "the bench and the model were not run at the same dC"
        );
        let rows = bench
            .points
            .iter()
            .zip(model)
            .map(|(&(delta_c_ff, bench_v), &(_, model_v))| Row {
                delta_c_ff,
                bench_v,
                model_v,
            })
            .collect();
        Ok(Comparison {
            log: log.to_path_buf(),
            rows,
            bench: fit(&bench.points).context("bench points")?,
            model: fit(model).context("model points")?,
            logged_gain_mv_per_ff: bench.gain_mv_per_ff,
            logged_nonlinearity_pct: bench.nonlinearity_pct,
            full_scale_v,
        })
    }

    pub fn table(&self) -> String {
        let mut out = format!("Transfer bench against the charge model, {}\n", self.log.display());
        writeln!(
            out,
            "{:>10} {:>12} {:>12} {:>20}",
            "dC (fF)", "bench (mV)", "model (mV)", "bench - model (mV)"
        )
        .unwrap();
        for row in &self.rows {
            writeln!(
                out,
                "{:>10.4} {:>12.4} {:>12.4} {:>20.4}",
                row.delta_c_ff,
                1e3 * row.bench_v,
                1e3 * row.model_v,
                1e3 * (row.bench_v - row.model_v)
            )
            .unwrap();
        }
        writeln!(out, "\n{:<18} {:>10} {:>10} {:>10}", "", "bench", "model", "bench log").unwrap();
        writeln!(
            out,
            "{:<18} {:>10.4} {:>10.4} {:>10.4}",
            "gain (mV/fF)",
            self.bench.gain_mv_per_ff(),
            self.model.gain_mv_per_ff(),
            self.logged_gain_mv_per_ff
        )
        .unwrap();
        writeln!(
            out,
            "{:<18} {:>10.4} {:>10.4} {:>10.4}",
            "nonlinearity (%)",
            self.bench.nonlinearity_pct(self.full_scale_v),
            self.model.nonlinearity_pct(self.full_scale_v),
            self.logged_nonlinearity_pct
        )
        .unwrap();
        out
    }

    /// Every limit that the bench breaks, in one error
    pub fn check(&self) -> Result<()> {
        let mut failures = Vec::new();

        // Gain
        let (bench_gain, model_gain) = (self.bench.gain_mv_per_ff(), self.model.gain_mv_per_ff());
        let gain_error = (bench_gain - model_gain) / model_gain.abs();
        if !(gain_error.abs() <= GAIN_LIMIT) {
            failures.push(format!(
                "gain: bench {bench_gain:.4} mV/fF against model {model_gain:.4} mV/fF is {:+.2} % of the model's, past +/-{:.0} %",
                100.0 * gain_error,
                100.0 * GAIN_LIMIT
            ));
        }

        // Worst point
        let point_limit = POINT_LIMIT * self.full_scale_v;
        let worst = self
            .rows
            .iter()
            .max_by(|a, b| (a.bench_v - a.model_v).abs().total_cmp(&(b.bench_v - b.model_v).abs()));
        if let Some(row) = worst.filter(|row| !((row.bench_v - row.model_v).abs() <= point_limit)) {
            failures.push(format!(
                "V_o1 at dC = {:.4} fF: bench {:.4} mV against model {:.4} mV is {:+.4} mV off, past +/-{:.4} mV",
                row.delta_c_ff,
                1e3 * row.bench_v,
                1e3 * row.model_v,
                1e3 * (row.bench_v - row.model_v),
                1e3 * point_limit
            ));
        }

        // Sign at the largest imbalance
        let largest = self.rows.iter().max_by(|a, b| a.delta_c_ff.total_cmp(&b.delta_c_ff));
        if let Some(row) = largest.filter(|row| !(row.bench_v < 0.0 && row.model_v < 0.0)) {
            failures.push(format!(
                "V_o1 at dC = {:.4} fF, the largest imbalance, must be negative in both: bench {:.4} mV, model {:.4} mV",
                row.delta_c_ff,
                1e3 * row.bench_v,
                1e3 * row.model_v
            ));
        }

        // The bench's own figures, which must agree with its points
        if !((self.logged_gain_mv_per_ff - bench_gain).abs() <= LOGGED_GAIN_TOLERANCE * bench_gain.abs()) {
            failures.push(format!(
                "{}: the log prints {} but its points give {bench_gain:.5}",
                FIGURES[0], self.logged_gain_mv_per_ff
            ));
        }
        let nonlinearity = self.bench.nonlinearity_pct(self.full_scale_v);
        if !((self.logged_nonlinearity_pct - nonlinearity).abs() <= LOGGED_NONLINEARITY_TOLERANCE_PCT) {
            failures.push(format!(
                "{}: the log prints {} but its points give {nonlinearity:.5}",
                FIGURES[1], self.logged_nonlinearity_pct
            ));
        }

        if failures.is_empty() {
            return Ok(());
        }
        bail!(
            "{} fails the charge check:\n  {}",
            self.log.display(),
            failures.join("\n  ")
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::atomic::{AtomicUsize, Ordering};

    // LINE FIT

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * (1.0 + a.abs().max(b.abs()))
    }

    #[test]
    fn an_exact_line_has_no_deviation() {
        let points: Vec<(f64, f64)> = (0..7).map(|k| (k as f64, 0.25 - 0.5 * k as f64)).collect();
        let line = fit(&points).unwrap();
        assert!(close(line.slope, -0.5), "{line:?}");
        assert!(line.deviation < 1e-15, "{line:?}");
        assert!(close(line.gain_mv_per_ff(), 500.0));
    }

    #[test]
    fn a_bow_leaves_the_slope_and_shows_at_the_ends() {
        // v = -2 mV/fF dC + 1 mV (dC / 50)^2 at the seven imbalances. The bow is even, so the slope
        // stays -2 mV/fF. The mean of (dC / 50)^2 is 2 (1 + 4/9 + 1/9) / 7 = 4/9, which lifts the
        // line by 4/9 mV, so the ends lie 1 - 4/9 = 5/9 mV above it and the middle 4/9 mV below.
        let points: Vec<(f64, f64)> = imbalances()
            .iter()
            .map(|&dc| (dc, -2e-3 * dc + 1e-3 * (dc / 50.0).powi(2)))
            .collect();
        let line = fit(&points).unwrap();
        assert!(close(line.slope, -2e-3), "{line:?}");
        assert!(close(line.deviation, 5.0 / 9.0 * 1e-3), "{line:?}");
        assert!(close(line.nonlinearity_pct(0.1), 5.0 / 9.0), "{line:?}");
    }

    #[test]
    fn the_larger_end_deviation_is_taken_in_either_order() {
        // The residuals sum to zero and to zero against x, so the line stays 1 + 0.5 x and the
        // deviation is the larger end, 2 at x = 0 in the first order and at x = 4 in the second
        for residuals in [[2.0, -1.75, -1.0, -0.75, 1.5], [1.5, -0.75, -1.0, -1.75, 2.0]] {
            let points: Vec<(f64, f64)> = residuals
                .iter()
                .enumerate()
                .map(|(x, r)| (x as f64, 1.0 + 0.5 * x as f64 + r))
                .collect();
            let line = fit(&points).unwrap();
            assert!(close(line.slope, 0.5), "{line:?}");
            assert!(close(line.deviation, 2.0), "{line:?}");
        }
    }

    #[test]
    fn fewer_than_three_points_or_one_dc_are_refused() {
        assert!(
            fit(&[(0.0, 1.0), (1.0, 2.0)])
                .unwrap_err()
                .to_string()
                .contains("2 points")
        );
        assert!(fit(&[]).is_err());
        assert!(fit(&[(0.0, 1.0), (1.0, 2.0), (2.0, 3.0)]).is_ok());
        assert!(fit(&[(1.0, 1.0), (1.0, 2.0), (1.0, 3.0)]).is_err());
        assert!(fit(&[(0.0, 1.0), (1.0, f64::NAN), (2.0, 3.0)]).is_err());
    }

    // COMPARISON

    fn imbalances() -> Vec<f64> {
        (0..7).map(|k| 50.0 * (k as f64 / 3.0 - 1.0)).collect()
    }

    /// V_o1 on a straight line of the given gain in mV/fF
    fn straight(gain_mv_per_ff: f64) -> Vec<(f64, f64)> {
        imbalances()
            .iter()
            .map(|&dc| (dc, -1e-3 * gain_mv_per_ff * dc))
            .collect()
    }

    /// The bench's figures are those of its own points, so that only the comparison is judged
    fn check(bench: &[(f64, f64)], model: &[(f64, f64)]) -> Result<()> {
        let line = fit(bench).unwrap();
        let log = BenchLog {
            points: bench.to_vec(),
            gain_mv_per_ff: line.gain_mv_per_ff(),
            nonlinearity_pct: line.nonlinearity_pct(0.1),
        };
        Comparison::new(Path::new("corner/run.log"), &log, model, 0.1)
            .unwrap()
            .check()
    }

    fn failure(bench: &[(f64, f64)], model: &[(f64, f64)]) -> String {
        let error = check(bench, model).unwrap_err().to_string();
        assert!(error.contains("corner/run.log"), "{error}");
        error
    }

    fn shifted(points: &[(f64, f64)], shifts: &[(usize, f64)]) -> Vec<(f64, f64)> {
        let mut points = points.to_vec();
        for &(index, volts) in shifts {
            points[index].1 += volts;
        }
        points
    }

    #[test]
    fn the_same_line_passes() {
        check(&straight(2.0), &straight(2.0)).unwrap();
    }

    #[test]
    fn a_gain_just_inside_three_per_cent_passes_and_just_past_fails() {
        let model = straight(2.0);
        for factor in [1.0299, 0.9701] {
            check(&straight(2.0 * factor), &model).unwrap();
        }
        for factor in [1.0301, 0.9699] {
            let error = failure(&straight(2.0 * factor), &model);
            assert!(error.contains("gain: bench"), "{error}");
            assert!(error.contains("against model 2.0000 mV/fF"), "{error}");
        }
        assert!(failure(&straight(2.0602), &model).contains("bench 2.0602 mV/fF"));
    }

    #[test]
    fn a_point_just_past_three_millivolts_fails_at_either_end() {
        let model = straight(2.0);
        for end in [0, 6] {
            for sign in [1.0, -1.0] {
                check(&shifted(&model, &[(end, sign * 2.99e-3)]), &model).unwrap();
                let error = failure(&shifted(&model, &[(end, sign * 3.01e-3)]), &model);
                assert!(!error.contains("gain:"), "{error}");
                let at = if end == 0 {
                    "dC = -50.0000 fF"
                } else {
                    "dC = 50.0000 fF"
                };
                assert!(error.contains(&format!("V_o1 at {at}: bench")), "{error}");
                assert!(error.contains("past +/-3.0000 mV"), "{error}");
            }
        }
    }

    #[test]
    fn the_worse_of_two_points_is_named_in_either_order() {
        let model = straight(2.0);
        for (worse, other) in [(0, 6), (6, 0)] {
            let error = failure(&shifted(&model, &[(worse, 4e-3), (other, -3.5e-3)]), &model);
            assert!(error.contains("+4.0000 mV off"), "{error}");
            assert!(!error.contains("-3.5000 mV off"), "{error}");
        }
    }

    #[test]
    fn a_reversed_full_scale_point_fails() {
        let model = straight(2.0);
        let mut bench = model.clone();
        bench[6].1 = -bench[6].1;
        let error = failure(&bench, &model);
        assert!(error.contains("the largest imbalance, must be negative"), "{error}");
        assert!(error.contains("bench 100.0000 mV, model -100.0000 mV"), "{error}");

        // both reversed agree on gain and points, and only the sign is left to fail
        let error = failure(&straight(-2.0), &straight(-2.0));
        assert!(error.contains("must be negative in both"), "{error}");
        assert!(!error.contains("gain:") && !error.contains("off, past"), "{error}");
    }

    #[test]
    fn logged_figures_that_disagree_with_the_points_fail() {
        let points = shifted(&straight(2.0), &[(3, 1e-4)]);
        let line = fit(&points).unwrap();
        let judge = |gain: f64, nonlinearity: f64| {
            let log = BenchLog {
                points: points.clone(),
                gain_mv_per_ff: gain,
                nonlinearity_pct: nonlinearity,
            };
            Comparison::new(Path::new("run.log"), &log, &points, 0.1)
                .unwrap()
                .check()
        };
        let (gain, nonlinearity) = (line.gain_mv_per_ff(), line.nonlinearity_pct(0.1));
        judge(gain * 1.0009, nonlinearity + 0.0009).unwrap();
        judge(gain * 0.9991, nonlinearity - 0.0009).unwrap();
        let error = judge(gain * 1.0011, nonlinearity).unwrap_err().to_string();
        assert!(error.contains("gain_mv_per_ff: the log prints"), "{error}");
        let error = judge(gain, nonlinearity - 0.0011).unwrap_err().to_string();
        assert!(error.contains("nonlinearity_pct: the log prints"), "{error}");
    }

    // RUN LOG

    static CASE: AtomicUsize = AtomicUsize::new(0);

    fn read(text: &str) -> Result<BenchLog> {
        let case = CASE.fetch_add(1, Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("brusize-transfer-{}-{case}.log", std::process::id()));
        std::fs::write(&path, text).unwrap();
        let log = read_log(&path, &imbalances());
        std::fs::remove_file(&path).unwrap();
        log
    }

    fn read_error(text: &str) -> String {
        let error = read(text).unwrap_err().to_string();
        assert!(error.contains("brusize-transfer-"), "{error}");
        error
    }

    fn good_log() -> String {
        let mut text = String::from(
            "Circuit: * run at tt, 1.8 v, 125 c\nvo1_prev            =  9.970413e-02 from=  1.5e-04 to=  1.7e-04\n",
        );
        for (index, dc) in imbalances().iter().enumerate() {
            writeln!(
                text,
                "point {}: dC = {dc:.4} fF, V_o1 = {:.6} V, drift 3.12E-06 V, vdd current 4.62006E-05 A",
                index + 1,
                -2e-3 * dc
            )
            .unwrap();
        }
        text.push_str("gain_mv_per_ff = 1.99409\nnonlinearity_pct = 0.00525735\ndrift_pct = 0.00312\n");
        text
    }

    #[test]
    fn points_and_figures_are_read() {
        let log = read(&good_log()).unwrap();
        assert_eq!(log.points.len(), 7);
        assert_eq!(log.points[1], (-33.3333, 0.066667));
        assert_eq!(log.points[6], (50.0, -0.1));
        assert_eq!((log.gain_mv_per_ff, log.nonlinearity_pct), (1.99409, 0.00525735));

        // full digits, as earlier benches printed them, and points out of order
        let lines: Vec<String> = good_log()
            .replace("dC = -33.3333 fF", "dC = -33.333333333333336 fF")
            .lines()
            .rev()
            .map(String::from)
            .collect();
        let log = read(&lines.join("\n")).unwrap();
        assert_eq!(log.points[1].0, -33.333333333333336);
        assert_eq!(log.points[6], (50.0, -0.1));
    }

    #[test]
    fn a_missing_point_or_figure_fails() {
        let text: String = good_log()
            .lines()
            .filter(|line| !line.starts_with("point 4:"))
            .map(|line| format!("{line}\n"))
            .collect();
        assert!(read_error(&text).contains("no line for point 4 of 7"));
        let text = good_log().replace("nonlinearity_pct = 0.00525735\n", "");
        assert!(read_error(&text).contains("no nonlinearity_pct line"));
    }

    #[test]
    fn a_repeated_point_or_figure_fails() {
        let repeated = good_log()
            .lines()
            .find(|line| line.starts_with("point 3:"))
            .unwrap()
            .to_string();
        let error = read_error(&format!("{}{repeated}\n", good_log()));
        assert!(error.contains("point 3 appears twice, first on line 5"), "{error}");
        let error = read_error(&format!("{}gain_mv_per_ff = 1.9\n", good_log()));
        assert!(error.contains("gain_mv_per_ff appears twice"), "{error}");
    }

    #[test]
    fn a_garbled_or_infinite_number_fails() {
        let error = read_error(&good_log().replace("V_o1 = 0.033333 V", "V_o1 = 0.03x333 V"));
        assert!(error.contains("garbled point line 'point 3:"), "{error}");
        let error = read_error(&good_log().replace("dC = 50.0000 fF", "dC = 50.0000"));
        assert!(error.contains("garbled point line 'point 7:"), "{error}");
        let error = read_error(&good_log().replace("V_o1 = -0.100000 V", "V_o1 = nan V"));
        assert!(error.contains("point 7 is not a finite number"), "{error}");
        let error = read_error(&good_log().replace("gain_mv_per_ff = 1.99409", "gain_mv_per_ff = 1.99.409"));
        assert!(error.contains("garbled gain_mv_per_ff line"), "{error}");
        let error = read_error(&good_log().replace("nonlinearity_pct = 0.00525735", "nonlinearity_pct"));
        assert!(error.contains("garbled nonlinearity_pct line"), "{error}");
        let error = read_error(&good_log().replace("gain_mv_per_ff = 1.99409", "gain_mv_per_ff = inf"));
        assert!(error.contains("not a finite number"), "{error}");
    }

    #[test]
    fn a_point_off_its_place_or_a_void_run_fails() {
        let error = read_error(&good_log().replace("dC = 16.6667 fF", "dC = 16.6700 fF"));
        assert!(
            error.contains("point 5 lies at dC = 16.67 fF, where the spec file puts 16.6667 fF"),
            "{error}"
        );
        let error = read_error(&format!("{}point 8: dC = 60 fF, V_o1 = -0.12 V\n", good_log()));
        assert!(error.contains("point 8 is not one of the bench's 7 points"), "{error}");
        let error = read_error(&good_log().replace("point 1: dC = -50", "point 0: dC = -50"));
        assert!(error.contains("point 0 is not one of"), "{error}");
        let error = read_error(&format!("void: point 2: the run ended early\n{}", good_log()));
        assert!(error.contains(":1: the bench voided its run"), "{error}");
    }

    #[test]
    fn a_missing_log_is_named() {
        let path = std::env::temp_dir().join("brusize-no-such-transfer/run.log");
        let error = read_log(&path, &imbalances()).unwrap_err().to_string();
        assert!(error.contains("no transfer run log"), "{error}");
        assert!(error.contains("brusize-no-such-transfer/run.log"), "{error}");
    }
}
