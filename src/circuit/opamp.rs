// The op-amp schematic: input chopper, folded-cascode first stage with split demodulating choppers
// and split sinks, Miller-compensated second stage, and the SC CMFB on the second stage's loads.

use super::{Capacitor, Device, Element, Resistor, Subcircuit, on_grid_nm, res_high_po_model};
use crate::pdk;
use crate::sizing::file::{DeviceEntry, SizingFile, SwitchEntry};
use anyhow::{Result, bail};

/// `cmfb` is the SC network's output and `load_gate` the gates of the second-stage loads. The
/// front end joins them; the loop bench breaks the common-mode loop between them.
pub const PORTS: [&str; 17] = [
    "inp", "inn", "outp", "outn", "cmfb", "load_gate", "v_agnd", "bias_n", "bias_p", "cascode_n", "cascode_p",
    "phi1", "phi2", "phi1d", "phi2d", "vdd", "vss",
];

const LOGIC_LENGTH_UM: f64 = 0.15;
const LOGIC_N_UM: f64 = 0.42; // least width; the gates drive tens of fF within a few ns of the 50 ns non-overlap
const LOGIC_P_UM: f64 = 0.84; // twice the nfet, for like edges
const NOR_P_UM: f64 = 1.26; // two pfets in series in each NOR

pub(crate) fn model(entry_model: &str) -> Result<(&'static str, &'static str)> {
    match entry_model {
        "nfet_01v8" => Ok((pdk::NFET, "vss")),
        "pfet_01v8" => Ok((pdk::PFET, "vdd")),
        other => bail!("no device model {other} in this kit"),
    }
}

/// Elements of one cell, added in the order of the netlist
#[derive(Default)]
pub(crate) struct Sheet {
    pub elements: Vec<Element>,
}

impl Sheet {
    pub fn section(&mut self, title: &str) {
        self.elements.push(Element::Section(title.to_string()));
    }

    pub fn mos(&mut self, name: &str, entry: &DeviceEntry, [drain, gate, source]: [&str; 3]) -> Result<()> {
        let (model, body) = model(&entry.model)?;
        self.push_mos(name, model, [drain, gate, source, body], entry.finger_width_um, entry.length_um, entry.fingers);
        Ok(())
    }

    pub fn switch(&mut self, name: &str, entry: &SwitchEntry, [drain, gate, source]: [&str; 3]) -> Result<()> {
        let (model, body) = model(&entry.model)?;
        self.push_mos(name, model, [drain, gate, source, body], entry.width_um, entry.length_um, 1);
        Ok(())
    }

    pub fn logic(&mut self, name: &str, model: &str, pins: [&str; 4], width_um: f64) {
        self.push_mos(name, model, pins, width_um, LOGIC_LENGTH_UM, 1);
    }

    fn push_mos(&mut self, name: &str, model: &str, pins: [&str; 4], width_um: f64, length_um: f64, m: usize) {
        self.elements.push(Element::Mos(Device {
            name: name.to_string(),
            model: model.to_string(),
            drain: pins[0].to_string(),
            gate: pins[1].to_string(),
            source: pins[2].to_string(),
            body: pins[3].to_string(),
            width_nm: on_grid_nm(width_um),
            length_nm: on_grid_nm(length_um),
            multiplier: m,
        }));
    }

    pub fn resistor(&mut self, name: &str, width_um: f64, length_um: f64, ends: [&str; 2]) -> Result<()> {
        let width_nm = on_grid_nm(width_um);
        if res_high_po_model(width_nm).is_none() {
            bail!("{name}: res_high_po has no model {width_um} um wide");
        }
        self.elements.push(Element::Resistor(Resistor {
            name: name.to_string(),
            ends: ends.map(str::to_string),
            body: "vss".to_string(),
            width_nm,
            length_nm: on_grid_nm(length_um),
        }));
        Ok(())
    }

    pub fn capacitor(&mut self, name: &str, side_um: f64, top: &str, bottom: &str) {
        self.elements.push(Element::Capacitor(Capacitor {
            name: name.to_string(),
            top: top.to_string(),
            bottom: bottom.to_string(),
            side_nm: on_grid_nm(side_um),
        }));
    }

    pub fn inverter(&mut self, name: &str, input: &str, output: &str) {
        self.logic(&format!("{name}N"), pdk::NFET, [output, input, "vss", "vss"], LOGIC_N_UM);
        self.logic(&format!("{name}P"), pdk::PFET, [output, input, "vdd", "vdd"], LOGIC_P_UM);
    }

    pub fn nor(&mut self, name: &str, inputs: [&str; 2], output: &str) {
        let middle = format!("{}_mid", name.to_lowercase());
        self.logic(&format!("{name}NA"), pdk::NFET, [output, inputs[0], "vss", "vss"], LOGIC_N_UM);
        self.logic(&format!("{name}NB"), pdk::NFET, [output, inputs[1], "vss", "vss"], LOGIC_N_UM);
        self.logic(&format!("{name}PA"), pdk::PFET, [&middle, inputs[0], "vdd", "vdd"], NOR_P_UM);
        self.logic(&format!("{name}PB"), pdk::PFET, [output, inputs[1], &middle, "vdd"], NOR_P_UM);
    }

    pub fn into_cell(self, name: &str, ports: &[&str]) -> Result<Subcircuit> {
        let cell = Subcircuit {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            elements: self.elements,
        };
        let open = cell.dangling_nets();
        if !open.is_empty() {
            bail!("{name}: nets with one connection: {}", open.join(", "));
        }
        let unused = cell.unused_ports();
        if !unused.is_empty() {
            bail!("{name}: ports that nothing uses: {}", unused.join(", "));
        }
        Ok(cell)
    }
}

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

    sheet.section("input chopper");
    let input = sizing.switch("input chopper")?;
    chopper(&mut sheet, "XCI", input, ["inp", "inn"], ["gate_a", "gate_b"], ["state2", "state1"])?;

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
