// The sized design and the predictions, written as JSON for the netlist step and for use case 4.

use super::corners::Kind;
use super::device::{Device, Resistor};
use super::switches::Switch;
use super::{Capacitor, CornerResult, Sized};
use super::{checks, choices, offset};
use crate::gmid::Mos;
use anyhow::Result;
use serde_json::{Value, json};

fn mos(kind: Mos) -> &'static str {
    match kind {
        Mos::N => "nfet_01v8",
        Mos::P => "pfet_01v8",
    }
}

fn device(d: &Device) -> Value {
    json!({
        "name": d.name,
        "role": d.role,
        "model": mos(d.mos),
        "length_um": round(d.length_um, 3),
        "finger_width_um": round(d.finger_width_um, 3),
        "fingers": d.fingers,
        "gm_id": round(d.gm_id, 3),
        "current_ua": round(d.current_a * 1e6, 4),
        "reason": d.reason,
    })
}

fn resistor(r: &Resistor) -> Value {
    json!({
        "name": r.name,
        "role": r.role,
        "model": "res_high_po",
        "width_um": round(r.width_um, 3),
        "length_um": round(r.length_um, 3),
        "kohm": round(r.ohms / 1e3, 3),
        "reason": r.reason,
    })
}

fn capacitor(c: &Capacitor) -> Value {
    json!({
        "name": c.name,
        "role": c.role,
        "model": "cap_mim_m3_1",
        "side_um": round(c.side_um, 3),
        "ff": round(c.farads * 1e15, 2),
    })
}

fn switch(s: &Switch) -> Value {
    json!({
        "role": s.role.name,
        "count": s.role.count,
        "model": mos(s.mos),
        "width_um": round(s.width_um, 3),
        "length_um": round(s.length_um, 3),
        "reason": s.role.reason,
    })
}

fn driver(d: &super::drivers::Driver) -> Value {
    json!({
        "role": d.role.name,
        "input": d.role.input,
        "nfet_width_um": round(d.nfet_width_um, 3),
        "pfet_width_um": round(d.pfet_width_um, 3),
        "length_um": round(d.length_um, 3),
        "load_ff": round(d.load_f * 1e15, 1),
        "edge_ns": round(d.edge_s * 1e9, 2),
        "edge_limit_ns": round(super::drivers::EDGE_S * 1e9, 1),
        "reason": d.role.reason,
    })
}

/// Rounds to a number of decimals, so that the files do not change with the last bits of a float
fn round(value: f64, decimals: i32) -> f64 {
    let scale = 10f64.powi(decimals);
    (value * scale).round() / scale
}

fn worst_offset(sized: &Sized) -> Option<Value> {
    let corners = sized
        .corners
        .iter()
        .map(|r| (r.operating.corner.name, r.offsets.as_slice()));
    offset::worst(corners).map(|(corner, term)| {
        json!({
            "corner": corner,
            "device": term.device,
            "input_sigma_mv": round(term.input_mv, 5),
            "limit_mv": checks::OFFSET_TERM_LIMIT_MV,
            "reason": offset::REASON,
        })
    })
}

pub fn sizing_json(sized: &Sized) -> Value {
    let d = &sized.design;
    let o = &d.opamp;
    let b = &d.bias;
    let pair = o.pair_layout;
    let opamp: Vec<Value> = o.devices().into_iter().map(device).collect();
    let bias: Vec<Value> = b.devices().into_iter().map(device).collect();
    let capacitors: Vec<Value> = [
        &d.capacitors.c_f,
        &d.capacitors.c_fb_half,
        &d.capacitors.c_c,
        &d.capacitors.miller,
        &d.capacitors.cmfb_sense,
        &d.capacitors.cmfb_switched,
    ]
    .into_iter()
    .map(capacitor)
    .collect();
    let switches: Vec<Value> = d.switches.iter().map(switch).collect();
    let drivers: Vec<Value> = sized.drivers.iter().map(driver).collect();
    json!({
        "generator": "brusize size",
        "input_pair": {
            "finger_width_um": pair.finger_width_nm as f64 / 1000.0,
            "length_um": pair.length_nm as f64 / 1000.0,
            "fingers": pair.fingers,
        },
        "opamp": opamp,
        "bias": bias,
        "startup_stack": b.startup.stack,
        "ratios": [
            {"name": "fold", "value": choices::FOLD_RATIO, "reason": choices::FOLD_RATIO_REASON},
            {"name": "driver", "value": choices::DRIVER_RATIO, "reason": choices::DRIVER_RATIO_REASON},
            {"name": "bias current", "value_ua": round(choices::BIAS_CURRENT_A * 1e6, 3), "reason": choices::BIAS_CURRENT_REASON},
            {"name": "cmfb capacitors", "sense_ff": round(choices::CMFB_SENSE_F * 1e15, 1),
             "switched_ff": round(choices::CMFB_SWITCHED_F * 1e15, 1), "reason": choices::CMFB_REASON},
        ],
        "resistors": [
            resistor(&b.resistor),
            resistor(&b.cascode_n.resistor),
            resistor(&b.cascode_p.resistor),
            resistor(&o.nulling),
        ],
        "capacitors": capacitors,
        "switches": switches,
        "drivers": drivers,
        "offset_behind_choppers": worst_offset(sized),
    })
}

fn kind(kind: Kind) -> &'static str {
    match kind {
        Kind::Design => "design",
        Kind::Locked => "specification",
        Kind::Crossing => "crossing",
    }
}

fn corner(result: &CornerResult) -> Value {
    let op = &result.operating;
    let c = &op.corner;
    let states: Vec<Value> = result
        .margins
        .iter()
        .map(|(state, margin, crossover)| {
            json!({
                "state": state.name(),
                "phase_margin_deg": round(*margin, 2),
                "crossover_mhz": round(crossover / 1e6, 4),
            })
        })
        .collect();
    let offsets: Vec<Value> = result
        .offsets
        .iter()
        .map(|term| {
            json!({
                "device": term.device,
                "threshold_sigma_mv": round(term.threshold_mv, 3),
                "input_sigma_mv": round(term.input_mv, 5),
            })
        })
        .collect();
    let least = checks::least(op.stack.iter(), |(_, vds, vdsat)| vds - vdsat);
    let (least_device, least_margin) = least.map_or(("none".to_string(), f64::NAN), |(device, vds, vdsat)| {
        (device.clone(), vds - vdsat)
    });
    json!({
        "name": c.name,
        "kind": kind(result.kind),
        "process": c.process.name(),
        "temp_c": c.temp_c,
        "vdd": c.vdd,
        "passives": c.passives.label(),
        "supply_current_ua": round(op.supply.total() * 1e6, 3),
        "supply_ua": {
            "first_stage": round(op.supply.first_stage * 1e6, 3),
            "second_stage": round(op.supply.second_stage * 1e6, 3),
            "bias": round(op.supply.bias * 1e6, 3),
            "clocks": round(op.supply.clocks * 1e6, 3),
        },
        "ugbw_mhz": round(result.ugbw_hz / 1e6, 3),
        "dc_gain_db": round(20.0 * result.dc_gain.log10(), 2),
        "phase_margin_deg": round(result.phase_margin_deg, 2),
        "phase_margin_state": result.worst_state.name(),
        "states": states,
        "thermal_noise_nv_per_rthz": round(result.input_noise.sqrt() * 1e9, 3),
        "input_noise_nv_per_rthz": round(result.input_noise_bench.sqrt() * 1e9, 3),
        "input_noise_h1_nv_per_rthz": round(result.input_noise_fs.sqrt() * 1e9, 3),
        "first_stage_at_fs_nv_per_rthz": result
            .first_stage_fs
            .iter()
            .map(|(name, thermal, flicker)| {
                (name.to_string(), json!({"thermal": round(thermal.sqrt() * 1e9, 2), "flicker": round(flicker.sqrt() * 1e9, 2)}))
            })
            .collect::<serde_json::Map<String, Value>>(),
        "output_cm_error_mv": round(op.cm_error * 1e3, 2),
        "bias_current_ua": round(op.bias.current_a * 1e6, 4),
        "nodes_v": {
            "tail": round(op.v_tail, 4),
            "fold": round(op.v_fold, 4),
            "first_output": round(op.v_first_output, 4),
            "sink_drain": round(op.v_sink_drain, 4),
            "bias_n": round(op.bias.v_bn, 4),
            "bias_p": round(op.bias.v_bp, 4),
            "cascode_n": round(op.bias.v_cn, 4),
            "cascode_p": round(op.bias.v_cp, 4),
        },
        "least_saturation_margin_mv": round(least_margin * 1e3, 1),
        "least_saturation_device": least_device,
        "offset_terms": offsets,
    })
}

pub fn predictions_json(sized: &Sized) -> Value {
    let worst_pm = checks::least(sized.corners.iter().filter(|r| r.kind != Kind::Crossing), |r| {
        r.phase_margin_deg
    });
    let worst_current = checks::greatest(sized.corners.iter(), |r| r.operating.supply.total());
    let corners: Vec<Value> = sized.corners.iter().map(corner).collect();
    json!({
        "generator": "brusize size",
        "units": "currents in uA, frequencies in MHz, noise in nV/rtHz (differential, input-referred: thermal_noise alone, input_noise at the loop bench's 1 MHz and input_noise_h1 at fs with the flicker noise and the second stage)",
        "ugbw": "unity-gain frequency of the open-loop differential gain with the output under the plates-connected load",
        "phase_margin": "worst of the three feedback states of the integrator, with the switch resistances in the loop",
        "offset_terms": "sigma in mV of each offset term behind both demodulating choppers, at the differential input, from the kit's threshold mismatch of one instance",
        "corners": corners,
        "worst_phase_margin": worst_pm.map(|r| json!({"corner": r.operating.corner.name, "deg": round(r.phase_margin_deg, 2)})),
        "worst_supply_current": worst_current.map(|r| json!({"corner": r.operating.corner.name, "ua": round(r.operating.supply.total() * 1e6, 3)})),
        "worst_offset_term": worst_offset(sized),
    })
}

/// Pretty JSON with a closing newline
pub fn json_text(value: &Value) -> Result<String> {
    Ok(serde_json::to_string_pretty(value)? + "\n")
}

/// A one-line summary of each corner for the terminal
pub fn summary(sized: &Sized) -> String {
    let mut lines = vec![format!(
        "{:<16} {:>9} {:>9} {:>8} {:>8} {:>10} {:>8} {:>9} {:>9} {:>9}",
        "corner", "I (uA)", "UGBW MHz", "A0 dB", "PM deg", "noise nV", "CM mV", "M4 uV", "M5 uV", "M6/7 uV"
    )];
    for r in &sized.corners {
        let offset_uv = |index: usize| r.offsets.get(index).map_or(f64::NAN, |term| term.input_mv * 1e3);
        lines.push(format!(
            "{:<16} {:>9.2} {:>9.2} {:>8.1} {:>8.1} {:>10.1} {:>8.1} {:>9.1} {:>9.1} {:>9.3}",
            r.operating.corner.name,
            r.operating.supply.total() * 1e6,
            r.ugbw_hz / 1e6,
            20.0 * r.dc_gain.log10(),
            r.phase_margin_deg,
            r.input_noise.sqrt() * 1e9,
            r.operating.cm_error * 1e3,
            offset_uv(0),
            offset_uv(1),
            offset_uv(2)
        ));
    }
    lines.join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rounding_keeps_the_decimals_asked_for() {
        assert_eq!(round(1.23456, 2), 1.23);
        assert_eq!(round(-1.235, 1), -1.2);
    }
}
