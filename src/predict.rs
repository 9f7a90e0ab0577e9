// The op-amp figures of the sizing step set against the ngspice loop bench at the locked corners.

use crate::bench::run_log::read_figures;
use anyhow::{Context, Result, bail};
use serde_json::Value;
use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

pub const LOCKED_CORNERS: [&str; 6] = ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"];

/// A prediction misses when it is further than this from ngspice, relative to ngspice
pub const TOLERANCE: f64 = 0.25;

const ROW_PREFIX: &str = "brusize:predict:frontend:";

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figure {
    /// As echoed by the bench and used in pending keys
    pub name: &'static str,
    /// As written in the predictions file
    pub prediction: &'static str,
    pub unit: &'static str,
}

pub const FIGURES: [Figure; 4] = [
    Figure {
        name: "current_ua",
        prediction: "supply_current_ua",
        unit: "uA",
    },
    Figure {
        name: "ugbw_mhz",
        prediction: "ugbw_mhz",
        unit: "MHz",
    },
    Figure {
        name: "input_noise_nv",
        prediction: "input_noise_nv_per_rthz",
        unit: "nV/rtHz",
    },
    Figure {
        name: "input_noise_h1_nv",
        prediction: "input_noise_h1_nv_per_rthz",
        unit: "nV/rtHz",
    },
];

#[derive(Clone, Debug)]
pub struct Comparison {
    pub corner: &'static str,
    pub figure: Figure,
    pub predicted: f64,
    pub simulated: f64,
}

impl Comparison {
    pub fn key(&self) -> String {
        format!("{ROW_PREFIX}{}.{}", self.corner, self.figure.name)
    }

    /// Signed, relative to ngspice
    pub fn error(&self) -> f64 {
        (self.predicted - self.simulated) / self.simulated
    }

    pub fn missed(&self) -> bool {
        (self.predicted - self.simulated).abs() > TOLERANCE * self.simulated.abs()
    }

    pub fn reason(&self) -> String {
        let unit = self.figure.unit;
        format!(
            "predicted {} {unit}, ngspice {} {unit} ({:.0} % off) on the schematic loop bench",
            three_digits(self.predicted),
            three_digits(self.simulated),
            self.error().abs() * 100.0
        )
    }
}

#[derive(Clone, Debug)]
struct Row {
    line: usize,
    reason: String,
}

#[derive(Clone, Debug)]
pub struct Report {
    pub comparisons: Vec<Comparison>,
    pending: PathBuf,
    rows: BTreeMap<String, Row>,
    wildcard: bool,
}

/// Rounds to three significant digits and keeps the trailing zeros, so 40 prints as 40.0
pub fn three_digits(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let scale = 10f64.powi(value.abs().log10().floor() as i32 - 2);
    let rounded = (value / scale).round() * scale;
    let decimals = (2 - rounded.abs().log10().floor() as i32).max(0) as usize;
    format!("{rounded:.decimals$}")
}

/// Whether the reason gives the number whole, so 5.1 is not found in 55.1 or 5.12
fn gives(reason: &str, number: &str) -> bool {
    reason.match_indices(number).any(|(start, _)| {
        let before = reason[..start].chars().next_back();
        let mut after = reason[start + number.len()..].chars();
        let next = after.next();
        let decimal = next == Some('.') && after.next().is_some_and(|c| c.is_ascii_digit());
        !before.is_some_and(|c| c.is_ascii_digit() || c == '.') && !next.is_some_and(|c| c.is_ascii_digit()) && !decimal
    })
}

fn positive(value: f64) -> Result<f64> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{value} is not a positive finite number");
    }
    Ok(value)
}

fn read_predictions(path: &Path) -> Result<BTreeMap<String, [f64; FIGURES.len()]>> {
    let text = crate::read_input(path, "predictions", "run `brusize size` (or `make size`) to write it")?;
    let value: Value = serde_json::from_str(&text).with_context(|| format!("{}: not valid JSON", path.display()))?;
    let source = path.display();
    let corners = value
        .get("corners")
        .and_then(Value::as_array)
        .with_context(|| format!("{source}: no corners list"))?;

    let mut found = BTreeMap::new();
    for (index, corner) in corners.iter().enumerate() {
        let field = |key: &str| {
            corner
                .get(key)
                .and_then(Value::as_str)
                .with_context(|| format!("{source}: corner {index} has no {key}"))
        };
        let name = field("name")?;
        if field("kind")? != "specification" {
            continue;
        }
        if !LOCKED_CORNERS.contains(&name) {
            bail!("{source}: {name} is a specification corner but not one of the locked six");
        }
        let mut values = [0.0; FIGURES.len()];
        for (slot, figure) in values.iter_mut().zip(FIGURES) {
            let number = corner
                .get(figure.prediction)
                .and_then(Value::as_f64)
                .with_context(|| format!("{source}: {name} {} is missing or not a number", figure.prediction))?;
            *slot = positive(number).with_context(|| format!("{source}: {name} {}", figure.prediction))?;
        }
        if found.insert(name.to_string(), values).is_some() {
            bail!("{source}: corner {name} appears twice");
        }
    }

    if let Some(corner) = LOCKED_CORNERS.iter().find(|c| !found.contains_key(**c)) {
        bail!("{source}: no specification corner {corner}");
    }
    Ok(found)
}

fn read_log(path: &Path) -> Result<[f64; FIGURES.len()]> {
    let figures = read_figures(path, &FIGURES.map(|figure| figure.name))?;
    let mut values = [0.0; FIGURES.len()];
    values.copy_from_slice(&figures);
    Ok(values)
}

fn read_pending(path: &Path) -> Result<(BTreeMap<String, Row>, bool)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading pending file {}", path.display()))?;
    let source = path.display();

    let mut rows = BTreeMap::new();
    let mut wildcard = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        let (key, reason) = line
            .split_once(char::is_whitespace)
            .map_or((line, ""), |(k, r)| (k, r.trim()));
        let Some(suffix) = key.strip_prefix(ROW_PREFIX) else {
            continue;
        };
        if reason.is_empty() {
            bail!("{source}:{number}: row {key} gives no reason");
        }
        if suffix == "*" {
            wildcard = true;
            continue;
        }
        let known = suffix.split_once('.').is_some_and(|(corner, figure)| {
            LOCKED_CORNERS.contains(&corner) && FIGURES.iter().any(|f| f.name == figure)
        });
        if !known {
            bail!("{source}:{number}: {key} is not a locked corner and a compared figure");
        }
        let row = Row {
            line: number,
            reason: reason.to_string(),
        };
        if let Some(first) = rows.insert(key.to_string(), row) {
            bail!(
                "{source}:{number}: row {key} appears twice, first on line {}",
                first.line
            );
        }
    }
    Ok((rows, wildcard))
}

/// Reads the three inputs; a missing or garbled one is an error, never a pass
pub fn compare(predictions: &Path, runs: &Path, pending: &Path) -> Result<Report> {
    let predicted = read_predictions(predictions)?;
    let (rows, wildcard) = read_pending(pending)?;

    let mut comparisons = Vec::new();
    for corner in LOCKED_CORNERS {
        let simulated = read_log(&runs.join(corner).join("run.log"))?;
        for (i, figure) in FIGURES.into_iter().enumerate() {
            comparisons.push(Comparison {
                corner,
                figure,
                predicted: predicted[corner][i],
                simulated: simulated[i],
            });
        }
    }
    Ok(Report {
        comparisons,
        pending: pending.to_path_buf(),
        rows,
        wildcard,
    })
}

impl Report {
    pub fn misses(&self) -> impl Iterator<Item = &Comparison> {
        self.comparisons.iter().filter(|c| c.missed())
    }

    /// Each miss needs its own pending row giving both figures, and a met figure may have none
    pub fn check(&self) -> Result<()> {
        let pending = self.pending.display();
        let mut failures = Vec::new();
        for c in &self.comparisons {
            let key = c.key();
            let (corner, figure) = (c.corner, c.figure.name);
            let (predicted, simulated) = (three_digits(c.predicted), three_digits(c.simulated));
            match (c.missed(), self.rows.get(&key)) {
                (true, None) => failures.push(format!(
                    "{corner} {figure}: predicted {predicted} is {:.0} % off ngspice {simulated}, and {pending} has no row {key}",
                    c.error().abs() * 100.0
                )),
                (true, Some(row)) if !(gives(&row.reason, &predicted) && gives(&row.reason, &simulated)) => {
                    failures.push(format!(
                        "{corner} {figure}: row {key} on line {} of {pending} must give predicted {predicted} and ngspice {simulated}",
                        row.line
                    ))
                }
                (false, Some(row)) => failures.push(format!(
                    "{corner} {figure}: predicted {predicted} is within {:.0} % of ngspice {simulated}, so row {key} on line {} of {pending} must go",
                    TOLERANCE * 100.0,
                    row.line
                )),
                _ => {}
            }
        }
        if self.wildcard && self.misses().next().is_none() {
            failures.push(format!(
                "every figure is met, so row {ROW_PREFIX}* of {pending} must go"
            ));
        }

        if !failures.is_empty() {
            bail!(
                "{pending} disagrees with the comparison in {} places:\n{}",
                failures.len(),
                failures.join("\n")
            );
        }
        Ok(())
    }
}

impl fmt::Display for Report {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        writeln!(
            f,
            "{:<8} {:<15} {:>10} {:>10} {:>9}  result",
            "corner", "figure", "predicted", "ngspice", "error"
        )?;
        for c in &self.comparisons {
            writeln!(
                f,
                "{:<8} {:<15} {:>10} {:>10} {:>7.1} %  {}",
                c.corner,
                c.figure.name,
                three_digits(c.predicted),
                three_digits(c.simulated),
                c.error() * 100.0,
                if c.missed() { "miss" } else { "met" }
            )?;
        }

        let misses: Vec<&Comparison> = self.misses().collect();
        if misses.is_empty() {
            return write!(
                f,
                "\nEvery figure is within {:.0} % of ngspice; no {ROW_PREFIX} row may stand.",
                TOLERANCE * 100.0
            );
        }
        write!(f, "\nRows that must stand in {}:", self.pending.display())?;
        let width = misses.iter().map(|c| c.key().len()).max().unwrap_or(0);
        for c in misses {
            write!(f, "\n{:<width$}  {}", c.key(), c.reason())?;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASE: &str = "tests/cases/predict";

    /// A copy of the case to spoil
    fn scratch(test: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("brusize-predict-{}-{test}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        for corner in LOCKED_CORNERS {
            let log = format!("loop/{corner}/run.log");
            std::fs::create_dir_all(dir.join("loop").join(corner)).unwrap();
            std::fs::copy(Path::new(CASE).join(&log), dir.join(&log)).unwrap();
        }
        for file in ["predictions.json", "pending"] {
            std::fs::copy(Path::new(CASE).join(file), dir.join(file)).unwrap();
        }
        dir
    }

    fn edit(path: &Path, change: impl Fn(String) -> String) {
        let text = std::fs::read_to_string(path).unwrap();
        std::fs::write(path, change(text)).unwrap();
    }

    fn run(dir: &Path) -> Result<Report> {
        let report = compare(&dir.join("predictions.json"), &dir.join("loop"), &dir.join("pending"))?;
        report.check()?;
        Ok(report)
    }

    fn failure(dir: &Path) -> String {
        format!("{:#}", run(dir).unwrap_err())
    }

    fn find<'a>(report: &'a Report, corner: &str, figure: &str) -> &'a Comparison {
        report
            .comparisons
            .iter()
            .find(|c| c.corner == corner && c.figure.name == figure)
            .unwrap()
    }

    #[test]
    fn case_passes_either_side_of_the_limit() {
        let report = run(Path::new(CASE)).unwrap();
        assert_eq!(report.comparisons.len(), 24);
        let verdicts: Vec<(f64, bool)> = ["tt_cold", "tt_hot", "ss_cold", "ss_hot"]
            .iter()
            .map(|corner| find(&report, corner, "current_ua"))
            .map(|c| ((c.error() * 1000.0).round() / 10.0, c.missed()))
            .collect();
        assert_eq!(verdicts, [(24.9, false), (25.1, true), (-24.9, false), (-25.1, true)]);
        let misses: Vec<String> = report.misses().map(Comparison::key).collect();
        assert_eq!(
            misses,
            [
                "brusize:predict:frontend:tt_hot.current_ua",
                "brusize:predict:frontend:ss_hot.current_ua",
                "brusize:predict:frontend:ff_cold.input_noise_nv"
            ]
        );
        assert!(
            report
                .to_string()
                .contains("predicted 25.1 nV/rtHz, ngspice 45.9 nV/rtHz (45 % off)")
        );
    }

    #[test]
    fn miss_without_its_own_row_fails() {
        let dir = scratch("unlisted");
        edit(&dir.join("pending"), |t| {
            t.replace("brusize:predict:frontend:tt_hot.current_ua", "frontend:tt_hot")
        });
        assert!(failure(&dir).contains("tt_hot current_ua: predicted 50.0 is 25 % off ngspice 40.0"));
    }

    #[test]
    fn row_for_a_met_figure_fails() {
        let dir = scratch("stale");
        edit(&dir.join("pending"), |t| {
            t + "brusize:predict:frontend:tt_cold.current_ua  predicted 50.0, ngspice 40.0\n"
        });
        assert!(failure(&dir).contains("tt_cold current_ua: predicted 50.0 is within 25 %"));
    }

    #[test]
    fn wildcard_alone_when_all_is_met_fails() {
        let dir = scratch("wildcard");
        edit(&dir.join("predictions.json"), |t| {
            t.replace("50.04", "40.0")
                .replace("29.96", "40.0")
                .replace("25.072", "45.9")
        });
        edit(&dir.join("pending"), |t| {
            t.lines()
                .filter(|l| !l.contains("."))
                .map(|l| format!("{l}\n"))
                .collect()
        });
        assert!(failure(&dir).contains("every figure is met, so row brusize:predict:frontend:* of"));
    }

    #[test]
    fn row_without_both_figures_fails() {
        let dir = scratch("reason");
        edit(&dir.join("pending"), |t| {
            t.replace("ngspice 45.9 nV/rtHz", "ngspice 45.8 nV/rtHz")
        });
        assert!(failure(&dir).contains("ff_cold input_noise_nv: row"));
        let dir = scratch("reason_digits");
        edit(&dir.join("pending"), |t| {
            t.replace("predicted 30.0 uA", "predicted 30.04 uA")
        });
        assert!(failure(&dir).contains("ss_hot current_ua: row"));
    }

    #[test]
    fn missing_inputs_fail() {
        for file in ["predictions.json", "pending", "loop/ss_hot/run.log"] {
            let dir = scratch("missing");
            std::fs::remove_file(dir.join(file)).unwrap();
            assert!(
                failure(&dir).contains(&format!("{}", dir.join(file).display())),
                "{file}"
            );
        }
    }

    #[test]
    fn garbled_inputs_fail() {
        let dir = scratch("json");
        edit(&dir.join("predictions.json"), |t| t[..t.len() / 2].to_string());
        assert!(failure(&dir).contains("not valid JSON"));

        let dir = scratch("value");
        edit(&dir.join("predictions.json"), |t| {
            t.replace("\"ugbw_mhz\": 5.65", "\"ugbw_mhz\": \"5.65\"")
        });
        assert!(failure(&dir).contains("ff_cold ugbw_mhz is missing or not a number"));

        let dir = scratch("line");
        edit(&dir.join("loop/tt_hot/run.log"), |t| {
            t.replace("ugbw_mhz = 4.28091", "ugbw_mhz = abc")
        });
        assert!(failure(&dir).contains("garbled ugbw_mhz line 'ugbw_mhz = abc'"));

        let dir = scratch("infinite");
        edit(&dir.join("loop/ff_hot/run.log"), |t| {
            t.replace("current_ua = 55.0996", "current_ua = inf")
        });
        assert!(failure(&dir).contains("current_ua: inf is not a positive finite number"));

        let dir = scratch("row");
        edit(&dir.join("pending"), |t| {
            t + "brusize:predict:frontend:tt_27.current_ua  predicted 36.4\n"
        });
        assert!(failure(&dir).contains("is not a locked corner and a compared figure"));
    }

    #[test]
    fn missing_corner_or_figure_fails() {
        let dir = scratch("corner");
        edit(&dir.join("predictions.json"), |t| {
            t.replace("\"name\": \"ff_hot\"", "\"name\": \"nokit_hot\"")
        });
        assert!(failure(&dir).contains("nokit_hot is a specification corner but not one of the locked six"));

        let dir = scratch("kind");
        edit(&dir.join("predictions.json"), |t| {
            t.replace(
                "\"ss_cold\", \"kind\": \"specification\"",
                "\"ss_cold\", \"kind\": \"design\"",
            )
        });
        assert!(failure(&dir).contains("no specification corner ss_cold"));

        let dir = scratch("figure");
        edit(&dir.join("loop/ss_cold/run.log"), |t| {
            t.replace("input_noise_nv = 34.1\n", "")
        });
        assert!(failure(&dir).contains("ss_cold/run.log: no input_noise_nv line"));
    }

    #[test]
    fn figure_twice_in_a_log_fails() {
        let dir = scratch("twice");
        edit(&dir.join("loop/tt_cold/run.log"), |t| t + "current_ua = 40.0\n");
        assert!(failure(&dir).contains("current_ua appears twice, first on line 7"));
    }

    #[test]
    fn three_significant_digits() {
        let printed: Vec<String> = [35.876, 55.134, 4.263, 40.0, 9.996, 1234.0, 0.012345]
            .map(three_digits)
            .into();
        assert_eq!(printed, ["35.9", "55.1", "4.26", "40.0", "10.0", "1230", "0.0123"]);
        assert!(gives("ngspice 55.1 nV/rtHz.", "55.1"));
        assert!(!gives("ngspice 55.12 nV/rtHz", "55.1"));
        assert!(!gives("ngspice 155.1 nV/rtHz", "55.1"));
    }
}
