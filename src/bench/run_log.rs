// Figures that a bench echoes into its ngspice log as `name = value`.

use anyhow::{Context, Result, bail};
use std::path::Path;

pub const RUN_LOG_MEND: &str = "run `make` or `signoff run signoff/frontend.toml`, whose loop bench writes it";

/// The values that a figure may take
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Range {
    Finite,
    Positive,
}

/// Each named figure once, as a positive finite number, in the order asked
pub fn read_figures(path: &Path, names: &[&str]) -> Result<Vec<f64>> {
    let text = crate::read_input(path, "run log", RUN_LOG_MEND)?;
    let figures = figures_in(&text, &path.display().to_string(), names, Range::Positive)?;
    Ok(figures.into_iter().map(|(_, value)| value).collect())
}

/// Each named figure of a log's text once, within its range, with its line number
pub fn figures_in(text: &str, source: &str, names: &[&str], range: Range) -> Result<Vec<(usize, f64)>> {
    let mut found: Vec<Option<(usize, f64)>> = vec![None; names.len()];
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let (name, value) = match line.split_once('=') {
            Some((name, value)) => (name.trim(), Some(value.trim())),
            None => (line.split_whitespace().next().unwrap_or(""), None),
        };
        let Some(slot) = names.iter().position(|wanted| *wanted == name) else {
            continue;
        };
        let value = value
            .and_then(|v| v.parse::<f64>().ok())
            .with_context(|| format!("{source}:{number}: garbled {name} line '{}'", line.trim()))?;
        match range {
            Range::Finite if !value.is_finite() => bail!("{source}:{number}: {name}: {value} is not a finite number"),
            Range::Positive if !(value.is_finite() && value > 0.0) => {
                bail!("{source}:{number}: {name}: {value} is not a positive finite number")
            }
            _ => {}
        }
        if let Some((first, _)) = found[slot] {
            bail!("{source}:{number}: {name} appears twice, first on line {first}");
        }
        found[slot] = Some((number, value));
    }

    found
        .into_iter()
        .zip(names)
        .map(|(slot, name)| slot.with_context(|| format!("{source}: no {name} line")))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::atomic::{AtomicUsize, Ordering};

    static CASE: AtomicUsize = AtomicUsize::new(0);

    fn read(text: &str, names: &[&str]) -> Result<Vec<f64>> {
        let case = CASE.fetch_add(1, Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("brusize-run-log-{}-{case}", std::process::id()));
        std::fs::write(&path, text).unwrap();
        let figures = read_figures(&path, names);
        std::fs::remove_file(&path).unwrap();
        figures
    }

    #[test]
    fn figures_come_back_in_the_order_asked() {
        let text = "Doing analysis\nb = 2.5\ncrossover           =  5.99e+05\na = 1e3\n";
        assert_eq!(read(text, &["a", "b"]).unwrap(), [1000.0, 2.5]);
        assert_eq!(read(text, &["b", "a"]).unwrap(), [2.5, 1000.0]);
    }

    #[test]
    fn figures_of_either_sign_are_read_with_their_lines() {
        let text = "gain = -2.5\nnoise\nzero = 0\n";
        assert_eq!(
            figures_in(text, "log", &["zero", "gain"], Range::Finite).unwrap(),
            [(3, 0.0), (1, -2.5)]
        );
        let error = figures_in("gain = -inf\n", "log", &["gain"], Range::Finite)
            .unwrap_err()
            .to_string();
        assert!(error.contains("log:1: gain: -inf is not a finite number"), "{error}");
        let error = figures_in("", "log", &["gain"], Range::Finite).unwrap_err().to_string();
        assert!(error.contains("log: no gain line"), "{error}");
    }

    #[test]
    fn missing_garbled_repeated_or_zero_figures_fail() {
        assert!(
            read("a = 1\n", &["a", "b"])
                .unwrap_err()
                .to_string()
                .contains("no b line")
        );
        assert!(
            read("a = x1\n", &["a"])
                .unwrap_err()
                .to_string()
                .contains("garbled a line 'a = x1'")
        );
        assert!(read("a\n", &["a"]).unwrap_err().to_string().contains("garbled a line"));
        assert!(
            read("a = 1\na = 2\n", &["a"])
                .unwrap_err()
                .to_string()
                .contains("a appears twice, first on line 1")
        );
        assert!(
            read("a = 0\n", &["a"])
                .unwrap_err()
                .to_string()
                .contains("not a positive finite number")
        );
        assert!(read("a = -1e-9\n", &["a"]).is_err());
        assert!(read("a = nan\n", &["a"]).is_err());
        let missing = std::env::temp_dir().join("brusize-no-such-run.log");
        assert!(
            read_figures(&missing, &["a"])
                .unwrap_err()
                .to_string()
                .contains("brusize-no-such-run.log")
        );
    }
}
