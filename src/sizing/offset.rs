// Input-referred offset of the devices behind both demodulating choppers, from the kit's threshold mismatch.

use super::device::Device;
use super::opamp::Opamp;
use super::operating::Operating;
use crate::gmid::Mos;
use anyhow::{Result, bail};

/// What the worst term in the sizing file stands for
pub const REASON: &str = "the cascodes and the second stage lie behind both demodulating choppers, so their threshold \
     mismatch gives an offset of one sign at both sampling edges, which the plate steering multiplies by about 41.4 \
     at the output";

/// One unchopped offset term at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct Term {
    pub device: String,
    pub threshold_mv: f64, // sigma of the threshold difference of the pair, or for the second stage at the driver gates
    pub input_mv: f64,     // sigma at the differential input
}

/// Small-signal figures of one side of the op-amp that the terms need
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Branch {
    pub gm1: f64,
    pub gds1: f64,
    pub gds3: f64,
    pub r_upper: f64, // one switch of the upper demodulating chopper
    pub gm4: f64,
    pub gmb4: f64,
    pub gds4: f64,
    pub gds8: f64, // one sink half
    pub r_lower: f64,
    pub gm5: f64,
    pub gmb5: f64,
    pub gds5: f64,
    pub gm6: f64,
    pub gm7: f64,
    pub first_output: f64, // conductance of the first-stage output
}

impl Branch {
    pub fn of(op: &Operating, first_output: f64) -> Branch {
        Branch {
            gm1: op.pair.gm(),
            gds1: op.pair.gds(),
            gds3: op.source.gds(),
            r_upper: op.r_upper_chopper,
            gm4: op.pmos_cascode.gm(),
            gmb4: op.pmos_cascode.gmb(),
            gds4: op.pmos_cascode.gds(),
            gds8: op.sink_half.gds(),
            r_lower: op.r_lower_chopper,
            gm5: op.nmos_cascode.gm(),
            gmb5: op.nmos_cascode.gmb(),
            gds5: op.nmos_cascode.gds(),
            gm6: op.driver.gm(),
            gm7: op.load.gm(),
            first_output,
        }
    }
}

fn model(mos: Mos) -> &'static str {
    match mos {
        Mos::N => crate::pdk::NFET,
        Mos::P => crate::pdk::PFET,
    }
}

/// The pair coefficient of a device type, mV um
pub fn coefficient(coefficients: &[(Mos, f64)], mos: Mos) -> Result<f64> {
    match coefficients.iter().find(|(kind, _)| *kind == mos) {
        Some(&(_, a)) if a.is_finite() && a > 0.0 => Ok(a),
        Some(&(_, a)) => bail!(
            "the mismatch coefficient of {} is {a}, not a positive number of mV um",
            model(mos)
        ),
        None => bail!("no mismatch coefficient is given for {}", model(mos)),
    }
}

/// Sigma of the threshold difference between two instances of a device. The kit draws one threshold
/// per instance and the netlist writes the fingers as m= of one instance, so only one finger's
/// area counts.
pub fn threshold_sigma_mv(coefficients: &[(Mos, f64)], device: &Device) -> Result<f64> {
    let area = device.finger_width_um * device.length_um;
    if !(area.is_finite() && area > 0.0) {
        bail!(
            "{} ({}): a finger of {area} um2 has no mismatch",
            device.name,
            device.role
        );
    }
    Ok(coefficient(coefficients, device.mos)? / area.sqrt())
}

/// Conductance of a node seen through a switch in series
fn through_switch(conductance: f64, ohms: f64) -> f64 {
    conductance / (1.0 + conductance * ohms)
}

/// Part of a threshold step that reaches a cascode's source, the rest being taken by its body
/// effect and its own output conductance
fn at_source(gm: f64, gmb: f64, gds: f64) -> f64 {
    gm / (gm + gmb + gds)
}

fn label(device: &Device) -> String {
    format!("{} ({})", device.name, device.role)
}

/// The unchopped terms of one corner. A cascode's source moves by its threshold difference times
/// its share at the source, and the conductance ahead of it turns that into a current of one sign
/// in both chopper states. Ahead of the pfet cascode are the pair's drain and the folding source;
/// ahead of the nfet cascode are both halves of a split sink, whose currents from their gates cancel for a
/// difference. The second stage's mismatch is referred to the driver gates and divided by the first
/// stage's gain.
pub fn terms(opamp: &Opamp, branch: &Branch, coefficients: &[(Mos, f64)]) -> Result<Vec<Term>> {
    let b = branch;
    let sigma = |device: &Device| threshold_sigma_mv(coefficients, device);

    let pmos = sigma(&opamp.pmos_cascode)?;
    let upper = through_switch(b.gds1 + b.gds3, b.r_upper);
    let pmos_input = upper / b.gm1 * at_source(b.gm4, b.gmb4, b.gds4) * pmos;

    let nmos = sigma(&opamp.nmos_cascode)?;
    let lower = through_switch(2.0 * b.gds8, b.r_lower);
    let nmos_input = lower / b.gm1 * at_source(b.gm5, b.gmb5, b.gds5) * nmos;

    let second = sigma(&opamp.driver)?.hypot(b.gm7 / b.gm6 * sigma(&opamp.load)?);
    let second_input = second * b.first_output / b.gm1;

    Ok(vec![
        Term {
            device: label(&opamp.pmos_cascode),
            threshold_mv: pmos,
            input_mv: pmos_input,
        },
        Term {
            device: label(&opamp.nmos_cascode),
            threshold_mv: nmos,
            input_mv: nmos_input,
        },
        Term {
            device: format!("{} and {} (second stage)", opamp.driver.name, opamp.load.name),
            threshold_mv: second,
            input_mv: second_input,
        },
    ])
}

/// The largest term over the corners; the first of equals wins
pub fn worst<'a>(corners: impl IntoIterator<Item = (&'a str, &'a [Term])>) -> Option<(&'a str, &'a Term)> {
    let every = corners
        .into_iter()
        .flat_map(|(corner, terms)| terms.iter().map(move |term| (corner, term)));
    super::checks::greatest(every, |(_, term)| term.input_mv)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::choices;
    use crate::sizing::device::Resistor;

    fn device(name: &'static str, role: &'static str, mos: Mos, finger_width_um: f64, length_um: f64) -> Device {
        Device {
            name,
            role,
            mos,
            length_um,
            finger_width_um,
            fingers: 3,
            gm_id: 15.0,
            current_a: 3.4e-6,
            reason: "test",
        }
    }

    fn opamp() -> Opamp {
        let pair = device("M1", "input pair", Mos::N, 1.9, 0.5);
        Opamp {
            pair_layout: crate::spec::InputPairSpec::from_um("test", 1.9, 0.5, 4).unwrap(),
            tail: device("M0", "tail", Mos::N, 2.205, 2.0),
            source: device("M3", "folding source", Mos::P, 0.51, 1.0),
            pmos_cascode: device("M4", "pfet cascode", Mos::P, 1.905, 0.5),
            nmos_cascode: device("M5", "nfet cascode", Mos::N, 0.665, 1.0),
            sink_half: device("M8", "split sink half", Mos::N, 0.61, 2.0),
            driver: device("M6", "second-stage driver", Mos::N, 0.66, 2.0),
            load: device("M7", "second-stage load", Mos::P, 0.51, 1.0),
            miller_f: 3.5e-12,
            nulling: Resistor {
                name: "RZ",
                role: "Miller nulling resistor",
                width_um: 1.41,
                length_um: 20.0,
                ohms: 19.4e3,
                reason: "test",
            },
            cmfb_sense_f: 150e-15,
            cmfb_switched_f: 50e-15,
            pair,
        }
    }

    /// The op-amp netlist of the sizing before step 5b (a 0.5 um pair) at tt and 27 C, from ngspice's operating
    /// point; the figures are kept as a fixed case of the formulas
    fn branch() -> Branch {
        Branch {
            gm1: 110.48e-6,
            gds1: 0.721e-6,
            gds3: 1.393e-6,
            r_upper: 0.0,
            gm4: 50.20e-6,
            gmb4: 10.64e-6,
            gds4: 0.412e-6,
            gds8: 0.2956e-6,
            r_lower: 0.0,
            gm5: 46.23e-6,
            gmb5: 8.78e-6,
            gds5: 0.557e-6,
            gm6: 65.73e-6,
            gm7: 58.95e-6,
            first_output: 0.0203e-6,
        }
    }

    const KIT: [(Mos, f64); 2] = [(Mos::N, 8.0), (Mos::P, 8.0)];

    fn input(terms: &[Term], device: &str) -> f64 {
        terms.iter().find(|t| t.device.starts_with(device)).unwrap().input_mv
    }

    #[test]
    fn pfet_cascode_term_by_hand() {
        // sigma = 8 / sqrt(1.905 x 0.5) = 8.197 mV; (0.721 + 1.393) / 110.48 = 0.019135;
        // 50.20 / (50.20 + 10.64 + 0.412) = 0.81956; 8.197 x 0.019135 x 0.81956 = 0.12855 mV
        let terms = terms(&opamp(), &branch(), &KIT).unwrap();
        assert!((terms[0].threshold_mv - 8.1969).abs() < 1e-3, "{:?}", terms[0]);
        assert!((terms[0].input_mv - 0.12855).abs() < 1e-4, "{:?}", terms[0]);
        assert_eq!(terms[0].device, "M4 (pfet cascode)");
    }

    #[test]
    fn five_millivolts_on_a_gate_agree_with_ngspice() {
        // On that netlist, a 5 mV source in series with the gate of M4A, M5A, M6A or M7A moved the input
        // offset of the DC op-amp in unity feedback by 78.2, 22.3, 0.909 and 0.812 uV, the same in both
        // chopper states
        let sigma = |area: f64| 5.0 * area.sqrt();
        let pmos = [(Mos::N, 1.0), (Mos::P, sigma(1.905 * 0.5))];
        let nmos = [(Mos::N, sigma(0.665 * 1.0)), (Mos::P, 1.0)];
        let second = [(Mos::N, sigma(0.66 * 2.0)), (Mos::P, sigma(0.51 * 1.0))];
        let uv = |table: &[(Mos, f64)], device: &str| input(&terms(&opamp(), &branch(), table).unwrap(), device) * 1e3;
        assert!((uv(&pmos, "M4") - 78.2).abs() < 0.5, "{}", uv(&pmos, "M4"));
        assert!((uv(&nmos, "M5") - 22.3).abs() < 0.3, "{}", uv(&nmos, "M5"));
        let both = 0.909f64.hypot(0.812);
        assert!((uv(&second, "M6") / both - 1.0).abs() < 0.02, "{}", uv(&second, "M6"));
    }

    #[test]
    fn nfet_cascode_sees_both_sink_halves_through_its_switch() {
        let open = terms(&opamp(), &branch(), &KIT).unwrap();
        let with_switch = Branch {
            r_lower: 1.0 / (2.0 * 0.2956e-6),
            ..branch()
        };
        let through = terms(&opamp(), &with_switch, &KIT).unwrap();
        assert!((input(&through, "M5") / input(&open, "M5") - 0.5).abs() < 1e-9);
        let one_half = Branch {
            gds8: 0.2956e-6 / 2.0,
            ..branch()
        };
        let halved = terms(&opamp(), &one_half, &KIT).unwrap();
        assert!((input(&halved, "M5") / input(&open, "M5") - 0.5).abs() < 1e-9);
    }

    #[test]
    fn second_stage_term_by_hand() {
        // M6 8 / sqrt(0.66 x 2) = 6.963 mV, M7 8 / sqrt(0.51) x 58.95 / 65.73 = 10.047 mV;
        // their root sum of squares, 12.224 mV, over the first stage's gain of 110.48 / 0.0203
        let terms = terms(&opamp(), &branch(), &KIT).unwrap();
        assert_eq!(terms[2].device, "M6 and M7 (second stage)");
        assert!((terms[2].threshold_mv - 12.224).abs() < 2e-3, "{:?}", terms[2]);
        assert!((terms[2].input_mv - 2.2460e-3).abs() < 1e-6, "{:?}", terms[2]);
    }

    #[test]
    fn a_term_just_past_the_limit_is_refused_by_corner_and_device() {
        let today = terms(&opamp(), &branch(), &KIT).unwrap();
        let limit = crate::sizing::checks::OFFSET_TERM_LIMIT_MV;
        let refusals = |target_mv: f64| -> Vec<String> {
            let table = [(Mos::N, 0.1), (Mos::P, 8.0 * target_mv / today[0].input_mv)];
            terms(&opamp(), &branch(), &table)
                .unwrap()
                .iter()
                .filter_map(|t| crate::sizing::checks::offset_term("ss_hot", &t.device, t.input_mv).err())
                .map(|error| error.to_string())
                .collect()
        };
        assert!(refusals(0.995 * limit).is_empty());
        let past = refusals(1.005 * limit);
        assert_eq!(past.len(), 1, "{past:?}");
        assert!(
            past[0].starts_with("ss_hot: M4 (pfet cascode) ") && past[0].contains("0.0201 mV"),
            "{past:?}"
        );
    }

    #[test]
    fn a_missing_or_garbled_coefficient_fails() {
        let missing = [(Mos::N, 8.0)];
        let text = terms(&opamp(), &branch(), &missing).unwrap_err().to_string();
        assert!(
            text.contains("no mismatch coefficient") && text.contains("pfet_01v8"),
            "{text}"
        );
        for garbled in [f64::NAN, 0.0, -8.0, f64::INFINITY] {
            let table = [(Mos::N, 8.0), (Mos::P, garbled)];
            let text = terms(&opamp(), &branch(), &table).unwrap_err().to_string();
            assert!(text.contains("not a positive number"), "{text}");
        }
        assert!(coefficient(&[], Mos::N).is_err());
        let flat = Device {
            finger_width_um: 0.0,
            ..opamp().pmos_cascode
        };
        assert!(threshold_sigma_mv(&KIT, &flat).is_err());
    }

    #[test]
    fn worst_term_is_found_in_either_order() {
        let term = |device: &str, input_mv: f64| Term {
            device: device.to_string(),
            threshold_mv: 8.0,
            input_mv,
        };
        let cold = vec![term("M4", 0.10), term("M5", 0.03)];
        let hot = vec![term("M4", 0.17), term("M5", 0.02)];
        let forward = [("ss_cold", cold.as_slice()), ("ss_hot", hot.as_slice())];
        let mut backward = forward;
        backward.reverse();
        for corners in [forward, backward] {
            let (corner, found) = worst(corners).unwrap();
            assert_eq!((corner, found.device.as_str(), found.input_mv), ("ss_hot", "M4", 0.17));
        }
        let later = vec![term("M4", 0.01), term("M5", 0.20)];
        let (corner, found) = worst([("ss_cold", cold.as_slice()), ("ff_hot", later.as_slice())]).unwrap();
        assert_eq!((corner, found.device.as_str()), ("ff_hot", "M5"));
        assert!(worst(std::iter::empty()).is_none());
    }

    /// The coefficients of a study printout, one line per type
    fn study_coefficients(text: &str) -> Result<Vec<(Mos, f64)>> {
        [(Mos::N, "nfet"), (Mos::P, "pfet")]
            .into_iter()
            .map(|(mos, name)| {
                let head = format!("{name} A_dVT = ");
                let Some(line) = text.lines().find(|line| line.starts_with(&head)) else {
                    bail!("the study gives no coefficient of {name}");
                };
                let figure = line[head.len()..].split(' ').next().unwrap_or("");
                match figure.parse::<f64>() {
                    Ok(a) => Ok((mos, coefficient(&[(mos, a)], mos)?)),
                    Err(_) => bail!("the coefficient of {name} reads '{figure}'"),
                }
            })
            .collect()
    }

    #[test]
    fn coefficients_are_those_of_the_committed_study() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/mismatch/study.txt");
        let text = std::fs::read_to_string(path).unwrap();
        let study = study_coefficients(&text).unwrap();
        for (mos, a) in study {
            assert_eq!(
                coefficient(&choices::PAIR_MISMATCH_MV_UM, mos).unwrap(),
                a,
                "{}",
                model(mos)
            );
        }
    }

    #[test]
    fn a_study_without_a_readable_coefficient_fails() {
        let good = "nfet A_dVT = 8.07 mV um (pair)\npfet A_dVT = 8.11 mV um (pair)\n";
        assert_eq!(study_coefficients(good).unwrap(), vec![(Mos::N, 8.07), (Mos::P, 8.11)]);
        let missing = "nfet A_dVT = 8.07 mV um (pair)\n";
        assert!(study_coefficients(missing).unwrap_err().to_string().contains("pfet"));
        for garbled in ["8,11", "nan", "-8.11", ""] {
            let text = format!("nfet A_dVT = 8.07 mV um\npfet A_dVT = {garbled} mV um\n");
            assert!(study_coefficients(&text).is_err(), "{garbled}");
        }
    }
}
