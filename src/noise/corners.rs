// The noise model at the six locked corners, fed by the loop bench's .noise figures of the last signoff run.

use super::{Budget, NoiseInputs, OpampNoise, budget};
use crate::bench::loop_bench::{NOISE_HARMONICS, crossover_figures, harmonic_figure};
use crate::bench::run_log::read_figures;
use crate::sizing::corners::LOCKED;
use crate::spec::Spec;
use anyhow::{Context, Result};
use serde_json::{Value, json};
use std::fmt::Write;
use std::path::Path;

/// The band of the specification's noise row
pub const BAND_HZ: f64 = 100.0;

const FLOOR: &str = "input_noise_floor_nv";

pub struct CornerBudget {
    pub corner: &'static str,
    pub inputs: NoiseInputs,
    pub budget: Budget,
}

/// The figures of a run log that the op-amp's noise is made from: the harmonics, the floor, then the crossovers
pub fn figure_names() -> Vec<String> {
    let mut names: Vec<String> = (0..NOISE_HARMONICS).map(|k| harmonic_figure(2 * k + 1)).collect();
    names.push(FLOOR.to_string());
    names.extend(crossover_figures());
    names
}

/// The op-amp's figures at one corner. The floor is the least of the decade sweep and the harmonics,
/// which lie on another grid, and the wider of the chopper states' loops samples more noise.
pub fn opamp_noise(log: &Path) -> Result<OpampNoise> {
    let names = figure_names();
    let figures = read_figures(log, &names.iter().map(String::as_str).collect::<Vec<_>>())?;
    let (harmonics, rest) = figures.split_at(NOISE_HARMONICS);
    let floor = harmonics.iter().fold(rest[0], |least, &nv| least.min(nv));
    Ok(OpampNoise {
        harmonics: harmonics.iter().map(|nv| nv * 1e-9).collect(),
        floor: floor * 1e-9,
        bandwidth: rest[1..].iter().fold(0.0, |widest: f64, &khz| widest.max(khz)) * 1e3,
    })
}

/// The model's inputs at a temperature, with the spec's sensor, clock, references and nominal capacitors
pub fn spec_inputs(spec: &Spec, temperature_c: f64, opamp: OpampNoise) -> NoiseInputs {
    NoiseInputs {
        temperature_c,
        fs: spec.clock.fs_khz * 1e3,
        excitation: (spec.references.v_r - spec.references.v_agnd).abs(),
        c_plate: spec.sensor.wiring_pf * 1e-12 + spec.sensor.c_s0_ff * 1e-15,
        c_f: spec.integrator.c_f_pf * 1e-12,
        c_fb: spec.integrator.c_fb_pf * 1e-12,
        c_c: spec.integrator.c_c_ff * 1e-15,
        c_in: 0.0,
        opamp,
        band: BAND_HZ,
    }
}

pub fn evaluate(spec: &Spec, runs: &Path) -> Result<Vec<CornerBudget>> {
    let mut budgets = Vec::new();
    for corner in LOCKED {
        let log = runs.join(corner.name).join("run.log");
        let inputs = spec_inputs(spec, corner.temp_c as f64, opamp_noise(&log)?);
        let budget =
            budget(&inputs).with_context(|| format!("noise model at {} from {}", corner.name, log.display()))?;
        budgets.push(CornerBudget {
            corner: corner.name,
            inputs,
            budget,
        });
    }
    Ok(budgets)
}

/// One line per corner, every term in aF rms in the band
pub fn table(budgets: &[CornerBudget], full_scale: f64) -> String {
    let mut out = String::new();
    let Some(first) = budgets.first() else {
        return out;
    };
    write!(
        out,
        "{:8} {:>6} {:>9} {:>9} {:>8}",
        "corner", "temp", "fs nV", "floor nV", "BW kHz"
    )
    .unwrap();
    for term in &first.budget.terms {
        write!(out, " {:>14}", term.name).unwrap();
    }
    writeln!(out, " {:>9} {:>7}", "total aF", "DR dB").unwrap();
    for corner in budgets {
        let opamp = &corner.inputs.opamp;
        write!(
            out,
            "{:8} {:>6.0} {:>9.1} {:>9.1} {:>8.0}",
            corner.corner,
            corner.inputs.temperature_c,
            opamp.harmonics[0] * 1e9,
            opamp.floor * 1e9,
            opamp.bandwidth / 1e3
        )
        .unwrap();
        for term in &corner.budget.terms {
            write!(out, " {:>14.1}", term.farads * 1e18).unwrap();
        }
        writeln!(
            out,
            " {:>9.1} {:>7.1}",
            corner.budget.total() * 1e18,
            corner.budget.dynamic_range_db(full_scale)
        )
        .unwrap();
    }
    out
}

pub fn to_json(budgets: &[CornerBudget], full_scale: f64) -> Value {
    let corners: Vec<Value> = budgets
        .iter()
        .map(|corner| {
            let terms: serde_json::Map<String, Value> = corner
                .budget
                .terms
                .iter()
                .map(|term| (term.name.to_string(), json!(term.farads * 1e18)))
                .collect();
            json!({
                "name": corner.corner,
                "temperature_c": corner.inputs.temperature_c,
                "closed_loop_bandwidth_khz": corner.inputs.opamp.bandwidth / 1e3,
                "terms_af": terms,
                "input_noise_af": corner.budget.total() * 1e18,
                "dynamic_range_db": corner.budget.dynamic_range_db(full_scale),
            })
        })
        .collect();
    json!({ "generator": "brusize noise", "band_hz": BAND_HZ, "full_scale_ff": full_scale * 1e15, "corners": corners })
}
