// The noise bench's deck: the loop bench's op-amp and integrator load, with only the analyses that
// the noise model reads.

use super::loop_bench::{self, DIFFERENTIAL, STATES, crossover_figure, probe_text};
use crate::sizing::file::SizingFile;
use crate::spec::Spec;
use anyhow::{Result, bail};
use std::fmt::Write;
use std::path::Path;

pub const TITLE: &str = "Input noise and closed-loop bandwidth of the op-amp under the integrator load; \
                         the SC CMFB refresh is replaced by its DC equivalent";

pub fn deck(sizing: &SizingFile, spec: &Spec) -> Result<String> {
    let mut out = loop_bench::circuit(sizing, spec, TITLE)?;
    writeln!(out, "\n.control")?;
    out.push_str(loop_bench::OPERATING_POINT);
    out.push_str(&loop_bench::noise_analyses(spec));

    for state in STATES.iter().filter(|state| state.plates) {
        loop_bench::state_gates(&mut out, state)?;
        out.push_str(&probe_text(&DIFFERENTIAL));
        writeln!(out, "echo \"{} = $&crossover_khz\"", crossover_figure(state.name))?;
    }
    out.push_str(".endc\n.end\n");
    Ok(out)
}

/// The bench deck with the corner's header and the simulated cells included under its title line.
/// The title must stay first, because ngspice takes the first line of a deck as its title.
pub fn with_includes(bench: &str, source: &str, header: &Path, netlist: &Path) -> Result<String> {
    let (title, body) = bench.split_once('\n').unwrap_or((bench, ""));
    let title = title.trim_end_matches('\r');
    if title.trim().is_empty() || title.trim_start().starts_with('.') {
        bail!("{source}: the first line must be the deck's title, not '{title}'");
    }
    if !body.lines().any(|line| line.trim().eq_ignore_ascii_case(".end")) {
        bail!("{source}: no .end line");
    }
    let mut out = String::new();
    writeln!(out, "{title}")?;
    for path in [header, netlist] {
        let path = path.display().to_string();
        if path.contains('"') {
            bail!("cannot include {path}: the path holds a quote");
        }
        writeln!(out, ".include \"{path}\"")?;
    }
    out.push_str(body);
    Ok(out)
}
