// The op-amp schematic: input chopper, folded-cascode first stage with split demodulating choppers
// and split sinks, Miller-compensated second stage, and the SC CMFB on the second stage's loads.

use super::Subcircuit;
use super::sheet::Sheet;
use crate::sizing::file::{SizingFile, SwitchEntry};
use anyhow::Result;

/// `cmfb` is the SC network's output and `load_gate` the gates of the second-stage loads. The
/// front end joins them; the loop bench breaks the common-mode loop between them.
pub const PORTS: [&str; 17] = [
    "inp", "inn", "outp", "outn", "cmfb", "load_gate", "v_agnd", "bias_n", "bias_p", "cascode_n", "cascode_p",
    "phi1", "phi2", "phi1d", "phi2d", "vdd", "vss",
];

/// A chopper of four switches: `a` and `b` go straight through in state 1 and crossed in state 2
fn chopper(sheet: &mut Sheet, name: &str, entry: &SwitchEntry, from: [&str; 2], to: [&str; 2], gates: [&str; 2]) -> Result<()> {
    sheet.switch(&format!("{name}1"), entry, [from[0], gates[0], to[0]])?;
    sheet.switch(&format!("{name}2"), entry, [from[1], gates[0], to[1]])?;
    sheet.switch(&format!("{name}3"), entry, [from[0], gates[1], to[1]])?;
    sheet.switch(&format!("{name}4"), entry, [from[1], gates[1], to[0]])
}

pub fn schematic(sizing: &SizingFile) -> Result<Subcircuit> {
    let device = |name: &str| sizing.opamp_device(name);
    let mut sheet = Sheet::default();

    // The chopper state is held between the delayed phases: phi1d sets state 1, phi2d state 2.
    // Each state is then driven from one edge to the next, so no chopper opens between phases.
    sheet.section("chopper state latch");
    sheet.nor("XLA", ["phi2d", "state2"], "state1");
    sheet.nor("XLB", ["phi1d", "state1"], "state2");

    // While the latch changes over, both state lines are low. The input chopper takes their
    // inverses, so that it breaks before it makes and never joins the two summing nodes.
    sheet.section("input chopper");
    sheet.inverter("XIS1", "state1", "state1_b");
    sheet.inverter("XIS2", "state2", "state2_b");
    let input = sizing.switch("input chopper")?;
    chopper(&mut sheet, "XCI", input, ["inp", "inn"], ["gate_a", "gate_b"], ["state1_b", "state2_b"])?;

    sheet.section("input pair and tail");
    sheet.mos("XM0", device("M0")?, ["tail", "bias_n", "vss"])?;
    sheet.mos("XM1A", device("M1")?, ["fold_a", "gate_a", "tail"])?;
    sheet.mos("XM1B", device("M1")?, ["fold_b", "gate_b", "tail"])?;

    sheet.section("folding sources and upper demodulating chopper");
    sheet.mos("XM3A", device("M3")?, ["fold_a", "bias_p", "vdd"])?;
    sheet.mos("XM3B", device("M3")?, ["fold_b", "bias_p", "vdd"])?;
    let upper = sizing.switch("upper demodulating chopper")?;
    chopper(&mut sheet, "XCU", upper, ["fold_a", "fold_b"], ["cascode_source_pa", "cascode_source_pb"], [
        "state2", "state1",
    ])?;

    sheet.section("cascodes");
    sheet.mos("XM4A", device("M4")?, ["first_a", "cascode_p", "cascode_source_pa"])?;
    sheet.mos("XM4B", device("M4")?, ["first_b", "cascode_p", "cascode_source_pb"])?;
    sheet.mos("XM5A", device("M5")?, ["first_a", "cascode_n", "cascode_source_na"])?;
    sheet.mos("XM5B", device("M5")?, ["first_b", "cascode_n", "cascode_source_nb"])?;

    sheet.section("lower demodulating chopper and split sinks");
    let lower = sizing.switch("lower demodulating chopper")?;
    chopper(&mut sheet, "XCL", lower, ["sink_a", "sink_b"], ["cascode_source_na", "cascode_source_nb"], [
        "state1", "state2",
    ])?;
    let sink = device("M8")?;
    sheet.mos("XM8A1", sink, ["sink_a", "first_a", "vss"])?;
    sheet.mos("XM8A2", sink, ["sink_a", "first_b", "vss"])?;
    sheet.mos("XM8B1", sink, ["sink_b", "first_a", "vss"])?;
    sheet.mos("XM8B2", sink, ["sink_b", "first_b", "vss"])?;

    sheet.section("second stage and Miller compensation");
    sheet.mos("XM6A", device("M6")?, ["outp", "first_a", "vss"])?;
    sheet.mos("XM6B", device("M6")?, ["outn", "first_b", "vss"])?;
    sheet.mos("XM7A", device("M7")?, ["outp", "load_gate", "vdd"])?;
    sheet.mos("XM7B", device("M7")?, ["outn", "load_gate", "vdd"])?;
    let nulling = sizing.resistor("RZ")?;
    let miller = sizing.capacitor("CM")?;
    sheet.resistor("XRZA", nulling.width_um, nulling.length_um, ["first_a", "miller_a"])?;
    sheet.resistor("XRZB", nulling.width_um, nulling.length_um, ["first_b", "miller_b"])?;
    sheet.capacitor("XCMA", miller.side_um, "miller_a", "outp");
    sheet.capacitor("XCMB", miller.side_um, "miller_b", "outn");

    // Phase 1 charges each refresh capacitor to V_AGND - V_BP, and phase 2 hangs it across its sense
    // capacitor, so the outputs settle where cmfb sits at V_BP
    sheet.section("SC CMFB");
    let sense = sizing.capacitor("CCMS")?;
    let switched = sizing.capacitor("CCMR")?;
    sheet.capacitor("XCSP", sense.side_um, "cmfb", "outp");
    sheet.capacitor("XCSN", sense.side_um, "cmfb", "outn");
    sheet.capacitor("XCRP", switched.side_um, "refresh_top_p", "refresh_bottom_p");
    sheet.capacitor("XCRN", switched.side_um, "refresh_top_n", "refresh_bottom_n");
    sheet.inverter("XI1", "phi1", "phi1_b");
    sheet.inverter("XI2", "phi2", "phi2_b");
    let at_outputs = sizing.switch("CMFB refresh at V_AGND and the outputs")?;
    let at_bias = sizing.switch("CMFB refresh at the bias line")?;
    for (side, out) in [("P", "outp"), ("N", "outn")] {
        let bottom = format!("refresh_bottom_{}", side.to_lowercase());
        let top = format!("refresh_top_{}", side.to_lowercase());
        sheet.switch(&format!("XSR{side}1"), at_outputs, ["v_agnd", "phi1_b", &bottom])?;
        sheet.switch(&format!("XSR{side}2"), at_outputs, [out, "phi2_b", &bottom])?;
        sheet.switch(&format!("XSR{side}3"), at_bias, ["bias_p", "phi1", &top])?;
        sheet.switch(&format!("XSR{side}4"), at_bias, ["cmfb", "phi2", &top])?;
    }

    sheet.into_cell("opamp", &PORTS)
}
