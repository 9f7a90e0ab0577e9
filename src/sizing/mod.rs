// Sizing of the op-amp, its bias, the switches and the capacitors from the gm/ID tables.

pub mod bias;
pub mod checks;
pub mod choices;
pub mod corners;
pub mod device;
pub mod drivers;
pub mod file;
pub mod headroom;
pub mod loop_gain;
pub mod offset;
pub mod opamp;
pub mod operating;
pub mod report;
pub mod switches;

use self::bias::Bias;
use self::corners::{Corner, DESIGN, Kind, SWITCH_CORNER};
use self::device::{Resistor, snap_um};
use self::loop_gain::{HalfCircuit, STATES, State};
use self::opamp::Opamp;
use self::operating::Operating;
use self::switches::{Duty, Loop, Switch};
use crate::gmid::{BOLTZMANN, OutsideTable, PassiveCorner, Passives, Table, Tables, table_name};
use crate::spec::Spec;
use anyhow::{Context, Result, bail};
use std::f64::consts::PI;

/// Steps of the second-stage current that the phase-margin search takes
const DRIVER_STEP_A: f64 = 0.5e-6;
const DRIVER_STEPS: usize = 120;

/// Rounds of switch sizing against the crossovers that the sized switches give
const SWITCH_ROUNDS: usize = 4;

/// The clock drivers charge their own input and output about as much as the switch gates
const CLOCK_DRIVER_OVERHEAD: f64 = 2.0;

/// Bottom-plate capacitance of a MIM capacitor over its value
const MIM_BOTTOM_SHARE: f64 = 0.05;

/// A cap_mim_m3_1 square
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: &'static str,
    pub role: &'static str,
    pub side_um: f64,
    pub farads: f64, // at the design corner
}

#[derive(Clone, Debug, PartialEq)]
pub struct Capacitors {
    pub c_f: Capacitor,
    pub c_fb_half: Capacitor,
    pub c_c: Capacitor,
    pub miller: Capacitor,
    pub cmfb_sense: Capacitor,
    pub cmfb_switched: Capacitor,
}

#[derive(Clone, Debug)]
pub struct Design {
    pub spec: Spec,
    pub opamp: Opamp,
    pub bias: Bias,
    pub switches: Vec<Switch>,
    pub capacitors: Capacitors,
}

/// One corner's figures, with the loop in its worst state
#[derive(Clone, Debug)]
pub struct CornerResult {
    pub kind: Kind,
    pub operating: Operating,
    pub circuit: HalfCircuit,
    pub margins: Vec<(State, f64, f64)>, // state, phase margin, crossover
    pub worst_state: State,
    pub phase_margin_deg: f64,
    pub ugbw_hz: f64,
    pub dc_gain: f64,
    pub input_noise: f64,           // thermal, V^2/Hz
    pub input_noise_bench: f64,     // thermal and flicker at the loop bench's noise frequency
    pub input_noise_fs: f64,        // thermal and flicker at fs
    pub first_stage_fs: [(&'static str, f64, f64); 3], // each role's thermal and flicker at fs
    pub offsets: Vec<offset::Term>, // sigma of each term behind the choppers
}

pub struct Sized {
    pub design: Design,
    pub drivers: Vec<drivers::Driver>,
    pub corners: Vec<CornerResult>,
    /// Every limit broken, one line each; a design with any is refused
    pub refusals: Vec<String>,
}

/// MIM area and edge terms, from two simulated squares
fn mim_side(passives: &Passives, farads: f64) -> Result<f64> {
    let small = passives.mim(PassiveCorner::Typ, 10.0, 10.0)?;
    let large = passives.mim(PassiveCorner::Typ, 20.0, 20.0)?;
    let root_ca = (large.sqrt() - small.sqrt()) / 10.0;
    let dw = small.sqrt() / root_ca - 10.0;
    let side = (farads.sqrt() / root_ca - dw).max(2.0);
    Ok(snap_um(side))
}

fn capacitor(passives: &Passives, name: &'static str, role: &'static str, farads: f64) -> Result<Capacitor> {
    let side_um = mim_side(passives, farads).with_context(|| format!("sizing {name}"))?;
    Ok(Capacitor {
        name,
        role,
        side_um,
        farads: passives.mim(PassiveCorner::Typ, side_um, side_um)?,
    })
}

impl Capacitor {
    pub fn at(&self, passives: &Passives, corner: &Corner) -> Result<f64> {
        passives.mim(corner.passives, self.side_um, self.side_um)
    }
}

impl Design {
    pub fn switch(&self, name: &str) -> Result<&Switch> {
        self.switches
            .iter()
            .find(|s| s.role.name == name)
            .with_context(|| format!("no switch {name} in the design"))
    }

    /// Average current of the clock drivers that toggle every switch gate once a period
    pub fn clock_current(&self, table: &Table, vdd: f64) -> Result<f64> {
        let mut charge = 0.0;
        for switch in &self.switches {
            charge += switch.role.count as f64 * switch.gate_cap(table, vdd)? * vdd;
        }
        Ok(CLOCK_DRIVER_OVERHEAD * charge * self.spec.clock.fs_khz * 1e3)
    }

    fn plate_f(&self) -> f64 {
        self.spec.sensor.wiring_pf * 1e-12 + self.spec.sensor.c_s0_ff * 1e-15
    }

    /// The half circuit of the loop at one corner
    pub fn half_circuit(&self, op: &Operating, table: &Table, passives: &Passives) -> Result<HalfCircuit> {
        let corner = &op.corner;
        let caps = &self.capacitors;
        let junction = |name: &str| -> Result<f64> { Ok(self.switch(name)?.junction()) };
        let resistance = |name: &str| -> Result<f64> { self.switch(name)?.resistance(table, corner.vdd, &op.levels) };
        let miller = caps.miller.at(passives, corner)?;
        let nulling = passives.res_high_po(
            corner.passives,
            corner.temp_c,
            self.opamp.nulling.width_um,
            self.opamp.nulling.length_um,
        )?;

        let gm4 = op.pmos_cascode.gm() + op.pmos_cascode.gmb();
        let gm5 = op.nmos_cascode.gm() + op.nmos_cascode.gmb();
        let g_up = op.pmos_cascode.gds() * (op.pair.gds() + op.source.gds()) / gm4;
        let g_down = op.nmos_cascode.gds() * 2.0 * op.sink_half.gds() / gm5;
        let upper = junction("upper demodulating chopper")?;
        let fold_node = op.pair.junction() + op.source.junction() + op.pair.cgd() + op.source.cgd() + 2.0 * upper;
        let cascode_source = op.pmos_cascode.cgg() - op.pmos_cascode.cgd() + 2.0 * upper;
        let fold_tau = [fold_node * (op.r_upper_chopper + 1.0 / gm4), cascode_source / gm4];

        let c1 = op.driver.cgg() - op.driver.cgd()
            + op.pmos_cascode.cgd()
            + op.nmos_cascode.cgd()
            + op.pmos_cascode.junction()
            + op.nmos_cascode.junction()
            + 2.0 * op.sink_half.cgg();
        let c2 = op.load.cgd()
            + op.driver.junction()
            + op.load.junction()
            + caps.cmfb_sense.at(passives, corner)?
            + MIM_BOTTOM_SHARE * miller
            + choices::OUTPUT_WIRING_F
            + 2.0 * junction("C_FB connection")?
            + junction("reset of the summing nodes and outputs")?;
        let c_summing = caps.c_c.at(passives, corner)?
            + choices::SUMMING_WIRING_F
            + 2.0 * junction("input chopper")?
            + 2.0 * junction("plate steering")?
            + 2.0 * junction("C_FB connection")?
            + junction("reset of the summing nodes and outputs")?;

        Ok(HalfCircuit {
            gm1: op.pair.gm(),
            g1: g_up + g_down,
            c1,
            fold_tau,
            gm6: op.driver.gm(),
            g2: op.driver.gds() + op.load.gds(),
            c2,
            miller,
            nulling,
            gate_drain: op.driver.cgd(),
            c_in: op.pair.cgg() + 2.0 * junction("input chopper")?,
            r_in: op.r_input_chopper,
            c_f: caps.c_f.at(passives, corner)?,
            c_fb_half: caps.c_fb_half.at(passives, corner)?,
            r_fb: 2.0 * resistance("C_FB connection")?,
            c_plate: self.plate_f() + 2.0 * junction("plate steering")?,
            r_plate: resistance("plate steering")?,
            c_summing,
        })
    }

    /// Operating point, loop and noise at one corner, refused where a limit is broken
    pub fn evaluate(&self, tables: &Tables, kind: Kind, corner: &Corner) -> Result<CornerResult> {
        let table = tables.get(corner.process, corner.temp_c)?;
        let passives = tables.passives();
        let operating = operating::solve(self, table, passives, corner)?;
        let circuit = self.half_circuit(&operating, table, passives)?;
        let mut margins = Vec::new();
        for state in STATES {
            let (margin, crossover) = loop_gain::phase_margin(&circuit, state).with_context(|| {
                format!(
                    "{}: the loop never crosses unity in state '{}'",
                    corner.name,
                    state.name()
                )
            })?;
            margins.push((state, margin, crossover));
        }
        let (worst_state, phase_margin_deg, _) = checks::least(margins.iter().copied(), |m| m.1)
            .with_context(|| format!("{}: no state has a phase margin", corner.name))?;
        let miller = circuit.miller;
        let (bench_hz, fs) = (crate::bench::loop_bench::NOISE_HZ, self.spec.clock.fs_khz * 1e3);
        let ugbw_hz = loop_gain::unity_gain(&circuit, State::PlatesFeedback)
            .with_context(|| format!("{}: the open-loop gain never falls through unity", corner.name))?;
        let branch = offset::Branch::of(&operating, circuit.g1);
        let offsets = offset::terms(&self.opamp, &branch, &choices::PAIR_MISMATCH_MV_UM)
            .with_context(|| format!("{}: offset behind the choppers", corner.name))?;
        Ok(CornerResult {
            kind,
            dc_gain: loop_gain::dc_gain(&circuit),
            input_noise: operating.input_noise(),
            input_noise_bench: operating.input_noise() + operating.input_flicker(bench_hz) + operating.second_stage_noise(bench_hz, miller),
            input_noise_fs: operating.input_noise() + operating.input_flicker(fs) + operating.second_stage_noise(fs, miller),
            first_stage_fs: operating.first_stage_noise(fs),
            operating,
            circuit,
            margins,
            worst_state,
            phase_margin_deg,
            ugbw_hz,
            offsets,
        })
    }

    /// Every limit that the design breaks at one corner, one message each
    pub fn check(&self, tables: &Tables, result: &CornerResult) -> Vec<String> {
        let mut found = Vec::new();
        if let Err(error) = self.check_corner(tables, result, &mut found) {
            found.push(format!("{error:#}"));
        }
        found
    }

    fn check_corner(&self, tables: &Tables, result: &CornerResult, found: &mut Vec<String>) -> Result<()> {
        let mut note = |outcome: Result<()>| {
            if let Err(error) = outcome {
                found.push(format!("{error:#}"));
            }
        };
        let op = &result.operating;
        let corner = &op.corner;
        for outcome in op.check(result.kind == Kind::Design) {
            note(outcome);
        }
        let table = tables.get(corner.process, corner.temp_c)?;
        note(self.bias.startup.check(table, corner, &op.bias));
        for term in &result.offsets {
            note(checks::offset_term(corner.name, &term.device, term.input_mv));
        }
        let (_, pair_thermal, pair_flicker) = result.first_stage_fs[0];
        note(checks::pair_flicker(corner.name, self.spec.clock.fs_khz * 1e3, pair_thermal, pair_flicker));
        if result.kind != Kind::Crossing && result.phase_margin_deg < checks::PHASE_MARGIN_LIMIT_DEG {
            note(Err(anyhow::anyhow!(
                "{}: phase margin {:.1} deg in state '{}', below {} deg",
                corner.name,
                result.phase_margin_deg,
                result.worst_state.name(),
                checks::PHASE_MARGIN_LIMIT_DEG
            )));
        }
        let phase = self.spec.period_s() / 2.0;
        // At the crossings only the pole rule applies; the settling rule is held at the corners
        let at_crossing = result.kind == Kind::Crossing;
        for switch in self.switches.iter().filter(|s| !at_crossing || matches!(s.role.duty, Duty::InLoop(_))) {
            let resistance = switch.resistance(table, corner.vdd, &op.levels)? * switch.role.series;
            let label = format!(
                "{} ({:.2}/{:.2} um {})",
                switch.role.name,
                switch.width_um,
                switch.length_um,
                kind_name(switch)
            );
            match switch.role.duty {
                Duty::InLoop(states) => {
                    let cap = self.switch_load(switch, result)?;
                    let pole = 1.0 / (2.0 * PI * resistance * cap);
                    note(checks::switch_pole(
                        corner.name,
                        &label,
                        pole,
                        crossover(result, states),
                    ));
                }
                Duty::Settles => {
                    let cap = self.switch_load(switch, result)?;
                    note(checks::settling(corner.name, &label, resistance * cap, phase));
                }
            }
        }
        Ok(())
    }

    /// Capacitance that a switch's resistance works against
    fn switch_load(&self, switch: &Switch, result: &CornerResult) -> Result<f64> {
        let h = &result.circuit;
        let op = &result.operating;
        Ok(match switch.role.name {
            "input chopper" => h.c_in,
            "upper demodulating chopper" => {
                h.fold_tau[0] / (op.r_upper_chopper + 1.0 / (op.pmos_cascode.gm() + op.pmos_cascode.gmb()))
            }
            "lower demodulating chopper" => {
                op.sink_half.junction() * 2.0 + op.sink_half.cgd() * 2.0 + 2.0 * switch.junction()
            }
            "plate steering" => h.c_plate,
            "C_FB connection" | "C_FB reset" => h.c_fb_half,
            "excitation to V_R" | "excitation to V_AGND" => self.plate_f() + self.spec.sensor.c_s0_ff * 1e-15,
            "C_c drive" => self.capacitors.c_c.farads * (1.0 + MIM_BOTTOM_SHARE),
            "CMFB refresh at V_AGND and the outputs" | "CMFB refresh at the bias line" => {
                self.capacitors.cmfb_switched.farads
            }
            "reset of the summing nodes and outputs" => h.c_summing + h.c_plate + h.c_f,
            "reset of the plates and C_f" => h.c_plate.max(h.c_f),
            other => bail!("no load is known for switch {other}"),
        })
    }
}

fn kind_name(switch: &Switch) -> &'static str {
    match switch.mos {
        crate::gmid::Mos::N => "nfet",
        crate::gmid::Mos::P => "pfet",
    }
}

/// Highest crossover of the states that a switch inside the loop conducts in
fn crossover(result: &CornerResult, states: Loop) -> f64 {
    highest_crossover(&result.margins, states)
}

fn highest_crossover(margins: &[(State, f64, f64)], states: Loop) -> f64 {
    let conducting = margins.iter().filter(|(state, _, _)| match states {
        Loop::Every => true,
        Loop::Plates => *state != State::Open,
        Loop::Feedback => *state == State::PlatesFeedback,
    });
    checks::greatest(conducting, |m| m.2).map_or(0.0, |m| m.2)
}

/// Sizes the whole op-amp and its switches, then evaluates and checks every corner. A bias that
/// leaves the tables refuses the design like any other limit.
pub fn size(spec: &Spec, tables: &Tables) -> Result<Sized> {
    size_design(spec, tables).map_err(refuse_outside_table)
}

/// A lookup beyond a table as a refusal that names the corners reading that table; the checks of
/// `headroom` name the key behind the biases that the specification sets, so one that reaches
/// here has none found
fn refuse_outside_table(error: anyhow::Error) -> anyhow::Error {
    let Some(outside) = error.chain().find_map(|cause| cause.downcast_ref::<OutsideTable>()) else {
        return error;
    };
    let corners: Vec<&str> = corners::all()
        .into_iter()
        .filter(|(_, corner)| table_name(corner.process, corner.temp_c) == outside.table)
        .map(|(_, corner)| corner.name)
        .collect();
    checks::Refused(vec![format!(
        "{} (table {}): {error:#}; the sizing names no key of the specification behind this bias",
        corners.join(", "),
        outside.table
    )])
    .into()
}

fn size_design(spec: &Spec, tables: &Tables) -> Result<Sized> {
    let table = tables.get(DESIGN.process, DESIGN.temp_c)?;
    let passives = tables.passives();

    // NOISE SETS THE PAIR CURRENT
    let target = (spec.opamp.noise_nv * 1e-9).powi(2);
    let kt4 = 4.0 * BOLTZMANN * (DESIGN.temp_c as f64 + 273.15);
    let chopper_share = choices::CHOPPER_NOISE_SHARE * target;
    let chopper_ohms = chopper_share / (2.0 * kt4);
    let noise = opamp::noise_per_current(table)?;
    let pair_current = opamp::pair_current(&noise, target - chopper_share);
    let first = opamp::first_stage(table, pair_current)?;

    // BIAS, WITH THE CASCODES' DRAIN VOLTAGES SET AT THE DESIGN CORNER
    let targets = cascode_targets(table, &first)?;
    let mut bias = Bias::size(
        table,
        passives,
        &DESIGN,
        (&first.nmos_cascode, &first.pmos_cascode),
        targets,
    )?;
    bias.startup = bias::Startup::size(&bias, tables)?;
    let first = first.on_bias_fingers(&bias);

    // ROOM THAT THE REFERENCES LEAVE
    let short = headroom::check(spec, &first, &bias, tables)?;
    if !short.is_empty() {
        return Err(checks::Refused(short).into());
    }

    // CAPACITORS
    let pair_gm = table
        .at_current(
            first.pair.mos,
            first.pair.finger(),
            pair_current / first.pair.width_um(),
            1.0,
            0.4,
        )?
        .gm
        * first.pair.width_um();
    let miller_target = pair_gm / (2.0 * PI * spec.opamp.ugbw_mhz * 1e6);
    let capacitors = Capacitors {
        c_f: capacitor(
            passives,
            "CF",
            "integrating capacitor C_f",
            spec.integrator.c_f_pf * 1e-12,
        )?,
        c_fb_half: capacitor(
            passives,
            "CFB",
            "half of the feedback capacitor C_FB",
            spec.integrator.c_fb_pf * 0.5e-12,
        )?,
        c_c: capacitor(
            passives,
            "CC",
            "common-mode compensation C_c",
            spec.integrator.c_c_ff * 1e-15,
        )?,
        miller: capacitor(passives, "CM", "Miller capacitor", miller_target)?,
        cmfb_sense: capacitor(passives, "CCMS", "CMFB sense capacitor", choices::CMFB_SENSE_F)?,
        cmfb_switched: capacitor(passives, "CCMR", "CMFB refresh capacitor", choices::CMFB_SWITCHED_F)?,
    };

    // FIRST PASS: placeholder switches and a trial second stage
    let trial = driver_design(
        spec,
        first.clone(),
        bias.clone(),
        capacitors.clone(),
        placeholder_switches(spec, tables)?,
        tables,
        10e-6,
        0.0,
    )?;
    let mut design = trial;
    let mut switches = size_switches(&design, tables, chopper_ohms, &all_corners(&design, tables)?)?;
    for _ in 0..SWITCH_ROUNDS {
        design.switches = switches.clone();
        design = search_driver(&design, tables)?;
        let next = size_switches(&design, tables, chopper_ohms, &all_corners(&design, tables)?)?;
        if next == switches {
            break;
        }
        switches = next;
    }
    design.switches = switches;
    design = search_driver(&design, tables)?;
    let drivers = drivers::size(&design, tables)?;

    let mut results = Vec::new();
    let mut refusals = Vec::new();
    for (kind, corner) in corners::all() {
        let result = design.evaluate(tables, kind, &corner)?;
        refusals.extend(design.check(tables, &result));
        results.push(result);
    }
    Ok(Sized {
        design,
        drivers,
        corners: results,
        refusals,
    })
}

/// V_SD kept on the folding sources above V_DSAT and the margin at the design corner, for the
/// V_DSAT that grows by about 0.1 V at 125 C; the pfet cascodes have room to spare below
const SOURCE_HEADROOM_V: f64 = 0.1;

/// Where the sinks' drain voltage sits in its window at the design corner, from the bottom: low,
/// because the feed of the nfet cascode bias needs the room above V_CN
const SINK_DRAIN_PLACE: f64 = 0.35;

/// Drain voltages of the sinks and the folding sources that the cascode biases copy
fn cascode_targets(table: &Table, first: &opamp::FirstStage) -> Result<bias::CascodeTargets> {
    let margin = checks::SATURATION_MARGIN_V;
    let ic = first.nmos_cascode.current_a;
    let sink = first.sink_half.carrying(table, ic / 2.0, 0.3, 0.0)?;
    let v_o1 = sink.point.vgs;
    let ncascode = first.nmos_cascode.carrying(table, ic, 0.4, 0.3)?;
    let low = sink.point.vdsat + margin;
    let high = v_o1 - ncascode.point.vdsat - margin;
    if high <= low {
        bail!(
            "{}: the sinks' V_GS of {:.0} mV leaves no room for the nfet cascode and the sinks",
            DESIGN.name,
            v_o1 * 1e3
        );
    }
    let source = first.source.carrying(table, first.source.current_a, 0.35, 0.0)?;
    let pcascode = first.pmos_cascode.carrying(table, ic, 0.4, 0.3)?;
    let drop = source.point.vdsat + margin + SOURCE_HEADROOM_V;
    if DESIGN.vdd - drop < v_o1 + pcascode.point.vdsat + margin {
        bail!(
            "{}: the pfet cascode and the folding sources do not fit above the first-stage output",
            DESIGN.name
        );
    }
    Ok(bias::CascodeTargets {
        sink_drain_v: low + SINK_DRAIN_PLACE * (high - low),
        source_drop_v: drop,
    })
}

/// Switches of the first pass. A node that the specification sets gets the kind that the sizing
/// will choose there, because a pfet at a low V_AGND would take its body past the tables at 1.98 V.
fn placeholder_switches(spec: &Spec, tables: &Tables) -> Result<Vec<Switch>> {
    let table = tables.get(SWITCH_CORNER.process, SWITCH_CORNER.temp_c)?;
    switches::ROLES
        .iter()
        .map(|role| {
            let mos = match (role.node, headroom::level(spec, role.node)) {
                (_, Some(level)) => switches::better_kind(table, switches::DRAFT_WIDTH_UM, SWITCH_CORNER.vdd, level)?.0,
                (switches::Node::SinkDrain | switches::Node::BiasP, None) => crate::gmid::Mos::N,
                (_, None) => crate::gmid::Mos::P,
            };
            Ok(Switch {
                role: *role,
                mos,
                width_um: 4.0,
                length_um: switches::SWITCH_LENGTH_UM,
            })
        })
        .collect()
}

/// Second stage, Miller and nulling resistor for a driver current
fn driver_design(
    spec: &Spec,
    first: opamp::FirstStage,
    bias: Bias,
    capacitors: Capacitors,
    switches: Vec<Switch>,
    tables: &Tables,
    driver_current: f64,
    zero_ohms: f64,
) -> Result<Design> {
    let table = tables.get(DESIGN.process, DESIGN.temp_c)?;
    let passives = tables.passives();
    let (driver, load) = opamp::second_stage(&first, driver_current)?;
    let gm6 = driver
        .carrying(table, driver_current, spec.references.v_agnd, 0.0)?
        .gm();
    let nulling = Resistor::sized(
        passives,
        &DESIGN,
        ("RZ", "Miller nulling resistor"),
        choices::NULLING_RESISTOR_WIDTH_UM,
        1.0 / gm6 + zero_ohms,
        "moves the Miller zero into the left half-plane, a few times above the crossover",
    )?;
    let miller_f = capacitors.miller.farads;
    Ok(Design {
        spec: spec.clone(),
        opamp: Opamp::assemble(first, driver, load, miller_f, nulling),
        bias,
        switches,
        capacitors,
    })
}

/// The least second-stage current, from the pair's current times the driver ratio upward, whose worst phase margin at the design corner meets the target
/// with the Miller zero at infinity, so that the second pole alone gives the margin, and whose
/// second pole leaves the unity-gain frequency under the plates' load near its target; the
/// nulling resistor's zero then adds its lead on top
fn search_driver(design: &Design, tables: &Tables) -> Result<Design> {
    let first = design.opamp.first_stage();
    let target = design.spec.opamp.phase_margin_deg;
    let ugbw_target = choices::UGBW_SHARE * design.spec.opamp.ugbw_mhz * 1e6;
    let build = |current: f64, zero_ohms: f64| {
        driver_design(
            &design.spec,
            first.clone(),
            design.bias.clone(),
            design.capacitors.clone(),
            design.switches.clone(),
            tables,
            current,
            zero_ohms,
        )
    };
    // A current whose driver would be narrower than the minimum, or whose design has no operating
    // point, is passed over; the last such reason is reported if no current serves
    let mut passed_over = None;
    let least = (choices::DRIVER_RATIO * first.pair.current_a / DRIVER_STEP_A).ceil() as usize;
    for step in least.max(1)..=DRIVER_STEPS {
        let current = step as f64 * DRIVER_STEP_A;
        let result = build(current, 0.0).and_then(|candidate| candidate.evaluate(tables, Kind::Design, &DESIGN));
        let result = match result {
            Ok(result) => result,
            Err(error) => {
                passed_over = Some(error);
                continue;
            }
        };
        if result.phase_margin_deg >= target && result.ugbw_hz >= ugbw_target {
            // The zero goes a fixed factor above the highest crossover at the design corner
            let crossover = highest_crossover(&result.margins, Loop::Every);
            let miller = design.capacitors.miller.farads;
            let zero_ohms = 1.0 / (2.0 * PI * miller * choices::ZERO_RATIO * crossover);
            return build(current, zero_ohms);
        }
    }
    let last = passed_over.map_or(String::new(), |error| {
        format!("; the last current passed over: {error:#}")
    });
    bail!(
        "no second-stage current up to {:.0} uA gives the {target} deg phase margin and {:.2} MHz at {}{last}",
        DRIVER_STEPS as f64 * DRIVER_STEP_A * 1e6,
        ugbw_target / 1e6,
        DESIGN.name
    )
}

/// Resistance kept below each switch's limit, for the crossover that moves as the switches change
const SWITCH_MARGIN: f64 = 0.8;

fn all_corners(design: &Design, tables: &Tables) -> Result<Vec<CornerResult>> {
    corners::all()
        .iter()
        .map(|(kind, corner)| design.evaluate(tables, *kind, corner))
        .collect()
}

/// Sizes every switch for the worst corner of the specification: its kind is the better one at
/// ss, -40 C and 1.62 V, and its width meets, at each corner, its resistance at its own node
/// voltage and body bias against the load that it settles or the crossover of the states that it
/// conducts in. The crossings are left to the benches that run there.
fn size_switches(design: &Design, tables: &Tables, chopper_ohms: f64, results: &[CornerResult]) -> Result<Vec<Switch>> {
    let sizing = results
        .iter()
        .find(|r| r.operating.corner.name == SWITCH_CORNER.name)
        .context("no result at the switch corner")?;
    let sizing_table = tables.get(SWITCH_CORNER.process, SWITCH_CORNER.temp_c)?;
    let phase = design.spec.period_s() / 2.0;
    let mut sized = Vec::new();
    for role in switches::ROLES {
        let levels = &sizing.operating.levels;
        let drawn = design.switch(role.name)?.width_um;
        let (mos, _) = switches::better_kind(sizing_table, drawn, SWITCH_CORNER.vdd, levels.of(role.node))
            .with_context(|| format!("{}: choosing the kind of {}", SWITCH_CORNER.name, role.name))?;
        let draft = Switch {
            role,
            mos,
            width_um: 1.0,
            length_um: switches::SWITCH_LENGTH_UM,
        };
        let mut width = device::MIN_WIDTH_UM;
        let mut widest = SWITCH_CORNER.name;
        // The pole rule holds at the crossings too, where ss, -40 C and 1.98 V weaken the pfets with 0.93 V of body bias
        let counts = |r: &&CornerResult| r.kind != Kind::Crossing || matches!(role.duty, Duty::InLoop(_));
        for result in results.iter().filter(counts) {
            let corner = &result.operating.corner;
            let table = tables.get(corner.process, corner.temp_c)?;
            let levels = &result.operating.levels;
            let per_um = switches::conductance_per_um(table, mos, drawn, corner.vdd, levels.of(role.node))?;
            let load = design.switch_load(&draft, result)?;
            let mut max_ohms = match role.duty {
                Duty::Settles => switches::settling_limit(load, phase),
                Duty::InLoop(states) => switches::pole_limit(load, crossover(result, states), role.series),
            };
            if role.name == "input chopper" && result.kind == Kind::Design {
                max_ohms = max_ohms.min(chopper_ohms);
            }
            if matches!(role.name, "upper demodulating chopper" | "lower demodulating chopper") {
                max_ohms = max_ohms.min(choices::CHOPPER_DROP_V / result.operating.cascode_current);
            }
            if per_um <= 0.0 {
                bail!(
                    "{}: {} does not conduct at {:.3} V",
                    corner.name,
                    role.name,
                    levels.of(role.node)
                );
            }
            let needed = 1.0 / (per_um * SWITCH_MARGIN * max_ohms);
            if needed > width {
                width = needed;
                widest = corner.name;
            }
        }
        if width > switches::MAX_WIDTH_UM {
            let level = results
                .iter()
                .find(|r| r.operating.corner.name == widest)
                .map_or(f64::NAN, |r| r.operating.levels.of(role.node));
            let key = role.node.key().map_or(String::new(), |key| format!(", which {key} sets"));
            return Err(checks::Refused(vec![format!(
                "{widest}: {} at {level:.3} V ({}{key}) needs {width:.1} um, wider than the {} um that a switch may be",
                role.name,
                role.node.describe(),
                switches::MAX_WIDTH_UM
            )])
            .into());
        }
        sized.push(Switch {
            width_um: snap_um(width),
            ..draft
        });
    }
    Ok(sized)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_lookup_past_a_table_is_refused_with_its_corners() {
        let outside = OutsideTable {
            table: "ff_m40".to_string(),
            text: "ff_m40 pfet L = 0.5 um: V_SD = 2.1 V is outside the table (0 to 1.95 V)".to_string(),
        };
        let error = anyhow::Error::new(outside).context("M3 (folding source)");
        let message = format!("{:#}", refuse_outside_table(error));
        assert!(
            message.starts_with("the design is refused:\nff_cold, ff_cold_high_rc (table ff_m40): M3 (folding source): ff_m40 pfet"),
            "{message}"
        );
        assert!(message.ends_with("no key of the specification behind this bias"), "{message}");
        let other = refuse_outside_table(anyhow::anyhow!("ss_cold: the loop never crosses unity"));
        assert_eq!(format!("{other:#}"), "ss_cold: the loop never crosses unity");
    }

    #[test]
    fn crossover_is_the_highest_of_the_conducting_states_in_either_order() {
        let forward = [
            (State::PlatesFeedback, 70.0, 0.6e6),
            (State::Plates, 80.0, 0.4e6),
            (State::Open, 60.0, 3.0e6),
        ];
        let mut backward = forward;
        backward.reverse();
        for margins in [forward, backward] {
            assert_eq!(highest_crossover(&margins, Loop::Every), 3.0e6);
            assert_eq!(highest_crossover(&margins, Loop::Plates), 0.6e6);
            assert_eq!(highest_crossover(&margins, Loop::Feedback), 0.6e6);
        }
        assert_eq!(highest_crossover(&[], Loop::Every), 0.0);
    }
}
