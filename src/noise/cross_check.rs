// The noise bench's total at one corner against the model on the loop bench's figures.

use super::corners::CornerBudget;
use crate::bench::run_log::{Range, figures_in};
use anyhow::{Context, Result, ensure};
use std::fmt;
use std::path::Path;

pub const CORNER: &str = "tt_hot";
/// Largest difference of the bench from the loop bench's model, as a fraction of the latter
pub const LIMIT: f64 = 0.05;
/// Where signoff keeps what a command bench printed, in the corner's folder
pub const BENCH_LOG: &str = "command.log";
const FIGURE: &str = "input_noise_af";
const MEND: &str = "run `signoff run signoff/frontend.toml`, whose noise bench writes it";

#[derive(Clone, Debug)]
pub struct CrossCheck {
    pub source: String,
    pub bench_af: f64,
    pub loop_af: f64,
}

impl CrossCheck {
    /// The bench's total over the loop bench's, less one
    pub fn difference(&self) -> f64 {
        self.bench_af / self.loop_af - 1.0
    }

    pub fn check(&self) -> Result<()> {
        ensure!(
            self.difference().abs() <= LIMIT,
            "the noise bench ({}) gives {:.2} aF at {CORNER}, {:+.2} % from the {:.2} aF of the model on the loop bench; \
             at most {} % is allowed",
            self.source,
            self.bench_af,
            100.0 * self.difference(),
            self.loop_af,
            100.0 * LIMIT
        );
        Ok(())
    }
}

impl fmt::Display for CrossCheck {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{CORNER}: noise bench {:.2} aF, model on the loop bench {:.2} aF, {:+.2} % (limit {} %)",
            self.bench_af,
            self.loop_af,
            100.0 * self.difference(),
            100.0 * LIMIT
        )
    }
}

/// Reads the bench's total at CORNER from its runs folder, one folder per corner
pub fn compare(budgets: &[CornerBudget], bench_runs: &Path) -> Result<CrossCheck> {
    let loop_budget = budgets
        .iter()
        .find(|budget| budget.corner == CORNER)
        .with_context(|| format!("the loop bench's model has no {CORNER}"))?;
    let log = bench_runs.join(CORNER).join(BENCH_LOG);
    let text = crate::read_input(&log, "noise bench log", MEND)?;
    let source = log.display().to_string();
    let (_, bench_af) = figures_in(&text, &source, &[FIGURE], Range::Positive)?[0];
    Ok(CrossCheck {
        source,
        bench_af,
        loop_af: loop_budget.budget.total() * 1e18,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cross(bench_af: f64, loop_af: f64) -> CrossCheck {
        CrossCheck {
            source: "command.log".into(),
            bench_af,
            loop_af,
        }
    }

    #[test]
    fn just_past_five_per_cent_fails_either_way() {
        assert!(cross(105.01, 100.0).check().is_err());
        assert!(cross(104.99, 100.0).check().is_ok());
        assert!(cross(94.99, 100.0).check().is_err());
        assert!(cross(95.01, 100.0).check().is_ok());
        let error = cross(94.99, 100.0).check().unwrap_err().to_string();
        assert!(error.contains("-5.01 %"), "{error}");
    }
}
