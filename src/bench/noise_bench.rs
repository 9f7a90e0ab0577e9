// The noise bench that signoff runs as a command at each corner: ngspice on the noise deck, the
// capacitors of the simulated netlist, and the noise model.

use super::capacitors::{self, Capacitors, OUTPUTS};
use super::loop_bench::{NOISE_HARMONICS, harmonic_figure};
use super::noise_deck;
use crate::gmid::deck::SPICEINIT;
use crate::gmid::run::ngspice;
use crate::gmid::{PASSIVE_CORNERS, PassiveCorner, Passives};
use crate::noise::corners::{opamp_noise, spec_inputs};
use crate::noise::{Budget, NoiseInputs, budget};
use crate::spec::Spec;
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

pub const DECK: &str = "benches/noise.sp";
/// The deck and log that the bench leaves in its run folder
pub const RUN_DECK: &str = "noise.sp";
pub const RUN_LOG: &str = "noise.log";

/// What signoff hands the command for one corner
#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    pub dir: PathBuf,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub temperature_c: f64,
    pub cap: PassiveCorner,
}

impl Corner {
    pub fn from_env() -> Result<Corner> {
        Corner::from_vars(|name| std::env::var(name).ok())
    }

    pub fn from_vars(var: impl Fn(&str) -> Option<String>) -> Result<Corner> {
        let get = |name: &str| -> Result<String> {
            var(name)
                .filter(|value| !value.trim().is_empty())
                .with_context(|| format!("{name} is not set; signoff sets it when it runs the noise bench"))
        };
        let temperature = get("SIGNOFF_TEMP")?;
        let temperature_c: f64 = (temperature.trim().parse().ok())
            .filter(|value: &f64| value.is_finite())
            .with_context(|| format!("SIGNOFF_TEMP = '{temperature}' is not a temperature"))?;
        let cap = get("SIGNOFF_CAP")?;
        let Some(cap) = PASSIVE_CORNERS.into_iter().find(|corner| corner.name() == cap.trim()) else {
            bail!("SIGNOFF_CAP = '{cap}' is not typ, low or high");
        };
        Ok(Corner {
            name: get("SIGNOFF_CORNER")?,
            dir: PathBuf::from(get("SIGNOFF_DIR")?),
            header: PathBuf::from(get("SIGNOFF_HEADER")?),
            netlist: PathBuf::from(get("SIGNOFF_NETLIST")?),
            temperature_c,
            cap,
        })
    }
}

/// Everything that one run of the bench found
pub struct Run {
    pub capacitors: Capacitors,
    pub inputs: NoiseInputs,
    pub budget: Budget,
}

pub fn run(corner: &Corner, deck: &Path, spec: &Spec, passives: &Passives) -> Result<Run> {
    let capacitors = capacitors::read(&corner.netlist, passives, corner.cap)?;
    let log = simulate(corner, deck)?;

    let mut inputs = spec_inputs(spec, corner.temperature_c, opamp_noise(&log)?);
    inputs.c_f = capacitors.c_f();
    inputs.c_fb = capacitors.c_fb();
    inputs.c_c = capacitors.c_c();
    let budget = budget(&inputs).with_context(|| format!("noise model at {} from {}", corner.name, log.display()))?;
    Ok(Run {
        capacitors,
        inputs,
        budget,
    })
}

/// Runs the deck single-threaded in the corner's folder, with the header and netlist included, and
/// returns its log
fn simulate(corner: &Corner, deck: &Path) -> Result<PathBuf> {
    let bench = crate::read_input(deck, "noise deck", "run `make benches`, which writes it")?;
    for (what, path) in [("header", &corner.header), ("netlist", &corner.netlist)] {
        if !path.is_file() {
            bail!("no {what} {}", path.display());
        }
    }
    let text = noise_deck::with_includes(&bench, &deck.display().to_string(), &corner.header, &corner.netlist)?;
    std::fs::create_dir_all(&corner.dir).with_context(|| format!("creating {}", corner.dir.display()))?;
    for (name, contents) in [(".spiceinit", SPICEINIT), (RUN_DECK, text.as_str())] {
        let path = corner.dir.join(name);
        std::fs::write(&path, contents).with_context(|| format!("writing {}", path.display()))?;
    }

    let log = corner.dir.join(RUN_LOG);
    ngspice(&corner.dir, RUN_DECK, &log)?;
    Ok(log)
}

/// Every input and term of a run as `name = value`, the judged figures last
pub fn figures(run: &Run, full_scale: f64) -> Vec<(String, f64)> {
    let inputs = &run.inputs;
    let mut out: Vec<(String, f64)> = vec![("temperature_c".into(), inputs.temperature_c)];
    for k in 0..NOISE_HARMONICS {
        out.push((harmonic_figure(2 * k + 1), inputs.opamp.harmonics[k] * 1e9));
    }
    out.push(("floor_nv".into(), inputs.opamp.floor * 1e9));
    out.push(("bandwidth_khz".into(), inputs.opamp.bandwidth / 1e3));
    out.push(("c_plate_pf".into(), inputs.c_plate * 1e12));
    for (output, side) in OUTPUTS.iter().zip(&run.capacitors.sides) {
        out.push((format!("c_f_{output}_ff"), side.c_f * 1e15));
        out.push((format!("c_fb_{output}_ff"), side.c_fb() * 1e15));
        out.push((format!("c_c_{output}_ff"), side.c_c * 1e15));
    }
    out.push(("c_f_ff".into(), inputs.c_f * 1e15));
    out.push(("c_fb_ff".into(), inputs.c_fb * 1e15));
    out.push(("c_c_ff".into(), inputs.c_c * 1e15));
    for term in &run.budget.terms {
        out.push((format!("{}_af", term.name), term.farads * 1e18));
    }
    out.push(("input_noise_af".into(), run.budget.total() * 1e18));
    out.push(("dynamic_range_db".into(), run.budget.dynamic_range_db(full_scale)));
    out
}

pub fn text(figures: &[(String, f64)]) -> String {
    figures
        .iter()
        .map(|(name, value)| format!("{name} = {value:.4}\n"))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::HashMap;

    fn vars(pairs: &[(&str, &str)]) -> HashMap<String, String> {
        pairs
            .iter()
            .map(|(name, value)| (name.to_string(), value.to_string()))
            .collect()
    }

    const FULL: [(&str, &str); 6] = [
        ("SIGNOFF_CORNER", "tt_hot"),
        ("SIGNOFF_DIR", "/run"),
        ("SIGNOFF_HEADER", "/run/header.spice"),
        ("SIGNOFF_NETLIST", "/run/cells.spice"),
        ("SIGNOFF_TEMP", "125"),
        ("SIGNOFF_CAP", "high"),
    ];

    fn corner(vars: &HashMap<String, String>) -> Result<Corner> {
        Corner::from_vars(|name| vars.get(name).cloned())
    }

    #[test]
    fn corner_comes_from_the_environment() {
        let corner = corner(&vars(&FULL)).unwrap();
        assert_eq!(corner.temperature_c, 125.0);
        assert_eq!(corner.cap, PassiveCorner::High);
        assert_eq!(corner.netlist, Path::new("/run/cells.spice"));
    }

    #[test]
    fn every_missing_or_garbled_variable_fails() {
        for (name, _) in FULL {
            let mut missing = vars(&FULL);
            missing.remove(name);
            let error = corner(&missing).unwrap_err().to_string();
            assert!(error.contains(&format!("{name} is not set")), "{error}");
            missing.insert(name.to_string(), " ".into());
            assert!(corner(&missing).is_err(), "{name} blank");
        }
        for (name, value) in [("SIGNOFF_TEMP", "hot"), ("SIGNOFF_TEMP", "nan"), ("SIGNOFF_CAP", "nom")] {
            let mut garbled = vars(&FULL);
            garbled.insert(name.into(), value.into());
            let error = corner(&garbled).unwrap_err().to_string();
            assert!(error.contains(&format!("{name} = '{value}'")), "{error}");
        }
    }
}
