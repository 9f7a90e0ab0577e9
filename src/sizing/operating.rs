// The DC operating point of the op-amp and its bias at one corner, from the tables.

use super::bias::{BiasPoint, top};
use super::corners::Corner;
use super::device::Biased;
use super::switches::{Levels, Switch};
use super::{Design, checks};
use crate::gmid::{Passives, Table};
use anyhow::{Context, Result, bail};

/// Substitutions of the coupled node voltages; each halves the change of the one before
const SUBSTITUTIONS: usize = 60;

#[derive(Clone, Debug)]
pub struct Operating {
    pub corner: Corner,
    pub bias: BiasPoint,
    pub pair_current: f64, // each side
    pub cascode_current: f64,
    pub source_current: f64,
    pub driver_current: f64,
    pub v_tail: f64,
    pub v_fold: f64,
    pub v_pcascode_source: f64,
    pub v_first_output: f64,
    pub v_ncascode_source: f64,
    pub v_sink_drain: f64,
    pub v_cmfb: f64,
    pub cm_error: f64, // output common mode minus V_AGND that the SC CMFB settles at
    pub levels: Levels,
    pub r_input_chopper: f64,
    pub r_upper_chopper: f64,
    pub r_lower_chopper: f64,
    pub pair: Biased,
    pub tail: Biased,
    pub source: Biased,
    pub pmos_cascode: Biased,
    pub nmos_cascode: Biased,
    pub sink_half: Biased,
    pub driver: Biased,
    pub load: Biased,
    /// Every device that must stay saturated, with its V_DS and V_DSAT
    pub stack: Vec<(String, f64, f64)>,
    pub supply: Supply,
}

#[derive(Clone, Copy, Debug, Default)]
pub struct Supply {
    pub first_stage: f64,
    pub second_stage: f64,
    pub bias: f64,
    pub clocks: f64,
}

impl Supply {
    pub fn total(&self) -> f64 {
        self.first_stage + self.second_stage + self.bias + self.clocks
    }
}

fn find<'a>(switches: &'a [Switch], name: &str) -> Result<&'a Switch> {
    switches
        .iter()
        .find(|s| s.role.name == name)
        .with_context(|| format!("no switch {name} in the design"))
}

pub fn solve(design: &Design, table: &Table, passives: &Passives, corner: &Corner) -> Result<Operating> {
    let bias = design.bias.solve(table, passives, corner)?;
    let opamp = &design.opamp;
    let vdd = corner.vdd;
    let v_agnd = design.spec.references.v_agnd;
    let swing = super::headroom::output_swing(&design.spec);
    let name = corner.name;
    let upper = find(&design.switches, "upper demodulating chopper")?;
    let lower = find(&design.switches, "lower demodulating chopper")?;
    let input = find(&design.switches, "input chopper")?;

    // COUPLED NODES
    let mut levels = Levels {
        vdd,
        agnd: v_agnd,
        reference: design.spec.references.v_r,
        output_low: v_agnd - swing,
        fold: 0.0,
        sink_drain: 0.0,
        bias_p: bias.v_bp,
    };
    let mut nodes = Nodes {
        tail: 0.3,
        fold: vdd - 0.3,
        pcascode_source: vdd - 0.3,
        first_output: 0.7,
        ncascode_source: 0.3,
        sink_drain: 0.3,
    };
    let mut last = nodes.values();
    for step in 0..SUBSTITUTIONS {
        levels.fold = nodes.fold;
        levels.sink_drain = nodes.sink_drain;
        let first = first_stage(design, table, &bias, corner, &nodes)?;
        let ic = first.cascode_current;
        let r_up = upper.resistance(table, vdd, &levels)?;
        let r_lo = lower.resistance(table, vdd, &levels)?;
        let next = [
            v_agnd - super::headroom::SUMMING_NODE_DROP_V - first.pair.point.vgs,
            bias.v_cp + first.pmos_cascode.point.vgs + ic * r_up,
            bias.v_cp + first.pmos_cascode.point.vgs,
            first.sink_half.point.vgs,
            bias.v_cn - first.nmos_cascode.point.vgs,
            bias.v_cn - first.nmos_cascode.point.vgs - ic * r_lo,
        ];
        let mixed: Vec<f64> = nodes.values().iter().zip(next).map(|(a, b)| 0.5 * (a + b)).collect();
        nodes = Nodes::from(&mixed);
        let change = mixed.iter().zip(last).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
        last = nodes.values();
        if step + 1 == SUBSTITUTIONS && change > 1e-6 {
            bail!(
                "{name}: the op-amp's node voltages do not settle ({:.2e} V still moving)",
                change
            );
        }
    }

    // FINAL BIAS OF EVERY DEVICE
    levels.fold = nodes.fold;
    levels.sink_drain = nodes.sink_drain;
    let FirstStage {
        tail,
        pair,
        source,
        pmos_cascode,
        nmos_cascode,
        sink_half,
        pair_current: i1,
        cascode_current: ic,
    } = first_stage(design, table, &bias, corner, &nodes)?;
    let Nodes {
        tail: v_tail,
        fold: v_fold,
        pcascode_source: v_s4,
        first_output: v_o1,
        ncascode_source: v_s5,
        sink_drain: v_s8,
    } = nodes;
    let driver = opamp.driver.at(table, v_o1, clamp(v_agnd), 0.0)?;
    let load = opamp.load.carrying(table, driver.id(), clamp(vdd - v_agnd), 0.0)?;
    let v_cmfb = vdd - load.point.vgs;

    let stack = vec![
        ("M0 (tail)".to_string(), v_tail, tail.point.vdsat),
        ("M1 (input pair)".to_string(), v_fold - v_tail, pair.point.vdsat),
        ("M3 (folding source)".to_string(), vdd - v_fold, source.point.vdsat),
        ("M4 (pfet cascode)".to_string(), v_s4 - v_o1, pmos_cascode.point.vdsat),
        ("M5 (nfet cascode)".to_string(), v_o1 - v_s5, nmos_cascode.point.vdsat),
        ("M8 (split sink)".to_string(), v_s8, sink_half.point.vdsat),
        (
            "M6 (second-stage driver)".to_string(),
            v_agnd - swing,
            driver.point.vdsat,
        ),
        (
            "M7 (second-stage load)".to_string(),
            vdd - v_agnd - swing,
            load.point.vdsat,
        ),
    ]
    .into_iter()
    .chain(
        bias.devices
            .iter()
            .map(|(device, biased, vds)| (format!("{device} (bias)"), *vds, biased.point.vdsat)),
    )
    .collect();

    let supply = Supply {
        first_stage: 2.0 * source.id(),
        second_stage: 2.0 * load.id(),
        bias: 2.0 * bias.current_a + bias.cascode_n_a + bias.cascode_p_a + bias.startup_a,
        clocks: design.clock_current(table, vdd)?,
    };

    Ok(Operating {
        corner: *corner,
        r_input_chopper: input.resistance(table, vdd, &levels)?,
        r_upper_chopper: upper.resistance(table, vdd, &levels)?,
        r_lower_chopper: lower.resistance(table, vdd, &levels)?,
        cm_error: v_cmfb - bias.v_bp,
        bias,
        pair_current: i1,
        cascode_current: ic,
        source_current: source.id(),
        driver_current: driver.id(),
        v_tail,
        v_fold,
        v_pcascode_source: v_s4,
        v_first_output: v_o1,
        v_ncascode_source: v_s5,
        v_sink_drain: v_s8,
        v_cmfb,
        levels,
        pair,
        tail,
        source,
        pmos_cascode,
        nmos_cascode,
        sink_half,
        driver,
        load,
        stack,
        supply,
    })
}

/// The node voltages that the first stage's devices set for each other
#[derive(Clone, Copy, Debug)]
struct Nodes {
    tail: f64,
    fold: f64,
    pcascode_source: f64,
    first_output: f64,
    ncascode_source: f64,
    sink_drain: f64,
}

impl Nodes {
    fn values(&self) -> [f64; 6] {
        [
            self.tail,
            self.fold,
            self.pcascode_source,
            self.first_output,
            self.ncascode_source,
            self.sink_drain,
        ]
    }

    fn from(values: &[f64]) -> Nodes {
        Nodes {
            tail: values[0],
            fold: values[1],
            pcascode_source: values[2],
            first_output: values[3],
            ncascode_source: values[4],
            sink_drain: values[5],
        }
    }
}

struct FirstStage {
    tail: Biased,
    pair: Biased,
    source: Biased,
    pmos_cascode: Biased,
    nmos_cascode: Biased,
    sink_half: Biased,
    pair_current: f64,
    cascode_current: f64,
}

/// V_DS or V_SB read from the tables: never below 0 V or above their top
fn clamp(v: f64) -> f64 {
    top(v.max(0.0))
}

/// A body bias beyond the tables is left for the lookup to refuse
fn body(v: f64) -> f64 {
    v.max(0.0)
}

/// The first stage's devices at a guess of its node voltages
fn first_stage(design: &Design, table: &Table, bias: &BiasPoint, corner: &Corner, n: &Nodes) -> Result<FirstStage> {
    let opamp = &design.opamp;
    let vdd = corner.vdd;
    let tail = opamp.tail.at(table, bias.v_bn, clamp(n.tail), 0.0)?;
    let pair_current = tail.id() / 2.0;
    let pair = opamp
        .pair
        .carrying(table, pair_current, clamp(n.fold - n.tail), body(n.tail))?;
    let source = opamp.source.at(table, top(vdd - bias.v_bp), clamp(vdd - n.fold), 0.0)?;
    let ic = source.id() - pair_current;
    if ic <= 0.0 {
        bail!(
            "{}: the folding sources carry {:.3} uA, no more than the pair's {:.3} uA",
            corner.name,
            source.id() * 1e6,
            pair_current * 1e6
        );
    }
    let pmos_cascode = opamp.pmos_cascode.carrying(
        table,
        ic,
        clamp(n.pcascode_source - n.first_output),
        body(vdd - n.pcascode_source),
    )?;
    let nmos_cascode = opamp.nmos_cascode.carrying(
        table,
        ic,
        clamp(n.first_output - n.ncascode_source),
        body(n.ncascode_source),
    )?;
    let sink_half = opamp.sink_half.carrying(table, ic / 2.0, clamp(n.sink_drain), 0.0)?;
    Ok(FirstStage {
        tail,
        pair,
        source,
        pmos_cascode,
        nmos_cascode,
        sink_half,
        pair_current,
        cascode_current: ic,
    })
}

impl Operating {
    /// The stack, current and common-mode limits at this corner, one outcome each
    pub fn check(&self, design_corner: bool) -> Vec<Result<()>> {
        let mut outcomes: Vec<Result<()>> = self
            .stack
            .iter()
            .map(|(device, vds, vdsat)| checks::saturation(self.corner.name, device, *vds, *vdsat))
            .collect();
        outcomes.push(checks::supply_current(
            self.corner.name,
            self.supply.total() * 1e6,
            design_corner,
        ));
        outcomes.push(checks::common_mode(self.corner.name, self.cm_error));
        outcomes
    }

    /// Input-referred thermal noise density of the op-amp, V^2/Hz differential
    pub fn input_noise(&self) -> f64 {
        // the thermal part does not depend on the frequency asked for
        let first_stage: f64 = self.first_stage_noise(1.0).iter().map(|(_, thermal, _)| thermal).sum();
        first_stage + super::opamp::chopper_noise(self.corner.temp_c as f64, self.r_input_chopper)
    }

    /// Input-referred flicker noise density of the pair, the folding sources and the sinks at a frequency,
    /// V^2/Hz differential. The choppers are static in .noise, so it is what the loop bench reads there.
    pub fn input_flicker(&self, freq_hz: f64) -> f64 {
        self.first_stage_noise(freq_hz).iter().map(|(_, _, flicker)| flicker).sum()
    }

    /// Thermal and flicker density of each first-stage role at a frequency, referred to the input, V^2/Hz
    /// differential
    pub fn first_stage_noise(&self, freq_hz: f64) -> [(&'static str, f64, f64); 3] {
        let gm = self.pair.gm();
        let referred = |name: &'static str, biased: &Biased, count: f64| {
            let scale = 2.0 * count / (gm * gm);
            (name, scale * biased.sth(), scale * biased.flicker(freq_hz))
        };
        [
            referred("pair", &self.pair, 1.0),
            referred("folding sources", &self.source, 1.0),
            referred("sinks", &self.sink_half, 2.0),
        ]
    }

    /// Thermal noise of the drivers and loads referred to the op-amp's input at a frequency, V^2/Hz
    /// differential. Above the first stage's pole the first stage reaches the second only through
    /// the Miller capacitor, with a gain of gm1 / (2 pi f C_M), so this term rises with frequency.
    pub fn second_stage_noise(&self, freq_hz: f64, miller_f: f64) -> f64 {
        let gm6 = self.driver.gm();
        let first_gain = self.pair.gm() / (2.0 * std::f64::consts::PI * freq_hz * miller_f);
        2.0 * (self.driver.sth() + self.load.sth()) / (gm6 * gm6 * first_gain * first_gain)
    }
}
