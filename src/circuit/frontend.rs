// The front end: bias, op-amp, the lossy integrator with its ping-pong C_FB halves, the plate
// steering, the excitation, C_c, the reset switches and the gate drivers.

use super::Subcircuit;
use super::sheet::Sheet;
use crate::sizing::drivers;
use crate::sizing::file::{SizingFile, SwitchEntry};
use anyhow::{Result, bail};

pub const PORTS: [&str; 14] = [
    "sense_a", "sense_b", "exc", "outp", "outn", "v_agnd", "v_r", "phi1", "phi1d", "phi2", "phi2d", "rst", "vdd", "vss",
];

/// One side of the integrator, named by the output that its C_f returns to
pub struct Side {
    pub tag: &'static str,
    pub summing: &'static str,
    pub output: &'static str,
    pub plate_phase_1: &'static str,
    pub plate_phase_2: &'static str,
}

/// In phase 1 `sense_a` joins the summing node whose C_f returns to `outp`, and the mass rises
pub const SIDES: [Side; 2] = [
    Side {
        tag: "P",
        summing: "sum_n",
        output: "outp",
        plate_phase_1: "sense_a",
        plate_phase_2: "sense_b",
    },
    Side {
        tag: "N",
        summing: "sum_p",
        output: "outn",
        plate_phase_1: "sense_b",
        plate_phase_2: "sense_a",
    },
];

/// The gate level of a pfet switch that conducts while `phase` is high
pub fn gate(phase: &str) -> String {
    format!("{phase}_b")
}

/// The drivers give the low-active level that a pfet switch needs
fn pfet<'a>(sizing: &'a SizingFile, role: &str) -> Result<&'a SwitchEntry> {
    let entry = sizing.switch(role)?;
    if entry.model != "pfet_01v8" {
        bail!(
            "{role} is an {}; the front end's gate drivers give only the level of a pfet switch",
            entry.model
        );
    }
    Ok(entry)
}

fn side(sheet: &mut Sheet, sizing: &SizingFile, side: &Side) -> Result<()> {
    let t = side.tag;
    let (sum, out) = (side.summing, side.output);
    let capacitor = |name: &str| sizing.capacitor(name).map(|c| c.side_um);
    let connection = pfet(sizing, "C_FB connection")?;
    let clear = pfet(sizing, "C_FB reset")?;
    let [half_a_top, half_a_bottom, half_b_top, half_b_bottom, drive] =
        ["fba_top", "fba_bottom", "fbb_top", "fbb_bottom", "cc_drive"].map(|net| format!("{net}_{}", t.to_lowercase()));

    sheet.section(&format!("integrator, {out} side"));
    sheet.capacitor(&format!("XCF{t}"), capacitor("CF")?, sum, out);
    sheet.switch(
        &format!("XSF{t}"),
        pfet(sizing, "reset of the plates and C_f")?,
        [sum, &gate("rst"), out],
    )?;
    sheet.switch(
        &format!("XRS{t}1"),
        pfet(sizing, "reset of the summing nodes and outputs")?,
        [sum, &gate("rst"), "v_agnd"],
    )?;
    sheet.switch(
        &format!("XRS{t}2"),
        pfet(sizing, "reset of the summing nodes and outputs")?,
        [out, &gate("rst"), "v_agnd"],
    )?;

    // Each half is cleared while the other one feeds back
    sheet.section(&format!("C_FB halves, {out} side"));
    sheet.switch(&format!("XFA{t}1"), connection, [sum, &gate("phi1"), &half_a_top])?;
    sheet.capacitor(&format!("XCFA{t}"), capacitor("CFB")?, &half_a_top, &half_a_bottom);
    sheet.switch(&format!("XFA{t}2"), connection, [&half_a_bottom, &gate("phi1d"), out])?;
    sheet.switch(&format!("XRA{t}1"), clear, [&half_a_top, &gate("phi2"), "v_agnd"])?;
    sheet.switch(&format!("XRA{t}2"), clear, [&half_a_bottom, &gate("phi2"), "v_agnd"])?;
    sheet.switch(&format!("XFB{t}1"), connection, [sum, &gate("phi2"), &half_b_top])?;
    sheet.capacitor(&format!("XCFB{t}"), capacitor("CFB")?, &half_b_top, &half_b_bottom);
    sheet.switch(&format!("XFB{t}2"), connection, [&half_b_bottom, &gate("phi2d"), out])?;
    sheet.switch(&format!("XRB{t}1"), clear, [&half_b_top, &gate("phi1"), "v_agnd"])?;
    sheet.switch(&format!("XRB{t}2"), clear, [&half_b_bottom, &gate("phi1"), "v_agnd"])?;

    sheet.section(&format!("C_c, {out} side"));
    let drive_switch = pfet(sizing, "C_c drive")?;
    sheet.capacitor(&format!("XCC{t}"), capacitor("CC")?, sum, &drive);
    sheet.switch(&format!("XCD{t}1"), drive_switch, [&drive, &gate("phi1d"), "v_agnd"])?;
    sheet.switch(&format!("XCD{t}2"), drive_switch, [&drive, &gate("phi2d"), "v_r"])?;

    sheet.section(&format!("plate steering, {out} side"));
    let steering = pfet(sizing, "plate steering")?;
    sheet.switch(&format!("XPL{t}1"), steering, [sum, &gate("phi1"), side.plate_phase_1])?;
    sheet.switch(&format!("XPL{t}2"), steering, [sum, &gate("phi2"), side.plate_phase_2])
}

pub fn schematic(sizing: &SizingFile) -> Result<Subcircuit> {
    let mut sheet = Sheet::default();

    sheet.section("bias and op-amp");
    let bias_nets = ["bias_n", "bias_p", "cascode_n", "cascode_p", "vdd", "vss"];
    sheet.instance("XBIAS", "bias", &super::bias::PORTS, &bias_nets.map(|net| (net, net)))?;
    let mut opamp: Vec<(&str, &str)> = vec![
        ("inp", "sum_p"),
        ("inn", "sum_n"),
        ("cmfb", "cmfb"),
        ("load_gate", "cmfb"),
    ];
    for net in ["outp", "outn", "v_agnd", "phi1", "phi2", "phi1d", "phi2d"]
        .iter()
        .chain(&bias_nets)
    {
        opamp.push((net, net));
    }
    sheet.instance("XOP", "opamp", &super::opamp::PORTS, &opamp)?;

    sheet.section("gate drivers");
    for role in drivers::ROLES {
        let name = format!("XD{}", role.input.to_uppercase());
        sheet.driver(&name, sizing.driver(role.name)?, role.input, &gate(role.input));
    }

    for each in &SIDES {
        side(&mut sheet, sizing, each)?;
    }

    sheet.section("plate reset and excitation");
    let plate_reset = pfet(sizing, "reset of the plates and C_f")?;
    sheet.switch("XRPA", plate_reset, ["sense_a", &gate("rst"), "v_agnd"])?;
    sheet.switch("XRPB", plate_reset, ["sense_b", &gate("rst"), "v_agnd"])?;
    sheet.switch(
        "XEXR",
        pfet(sizing, "excitation to V_R")?,
        ["exc", &gate("phi1d"), "v_r"],
    )?;
    sheet.switch(
        "XEXA",
        pfet(sizing, "excitation to V_AGND")?,
        ["exc", &gate("phi2d"), "v_agnd"],
    )?;

    sheet.into_cell("frontend", &PORTS)
}
