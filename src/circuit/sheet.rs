// The builder that the cell schematics are drawn on, and the kit's device models.

use super::{Capacitor, Device, Element, Instance, Resistor, Subcircuit, on_grid_nm, res_high_po_model};
use crate::pdk;
use crate::sizing::file::{DeviceEntry, DriverEntry, SwitchEntry};
use anyhow::{Result, bail};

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

    /// A sized inverter that turns a phase pin into the gate level of its switches
    pub fn driver(&mut self, name: &str, entry: &DriverEntry, input: &str, output: &str) {
        let length = entry.length_um;
        self.push_mos(&format!("{name}N"), pdk::NFET, [output, input, "vss", "vss"], entry.nfet_width_um, length, 1);
        self.push_mos(&format!("{name}P"), pdk::PFET, [output, input, "vdd", "vdd"], entry.pfet_width_um, length, 1);
    }

    pub fn nor(&mut self, name: &str, inputs: [&str; 2], output: &str) {
        let middle = format!("{}_mid", name.to_lowercase());
        self.logic(&format!("{name}NA"), pdk::NFET, [output, inputs[0], "vss", "vss"], LOGIC_N_UM);
        self.logic(&format!("{name}NB"), pdk::NFET, [output, inputs[1], "vss", "vss"], LOGIC_N_UM);
        self.logic(&format!("{name}PA"), pdk::PFET, [&middle, inputs[0], "vdd", "vdd"], NOR_P_UM);
        self.logic(&format!("{name}PB"), pdk::PFET, [output, inputs[1], &middle, "vdd"], NOR_P_UM);
    }

    /// An instance of a cell, its nets given port by port so that a missing, extra or repeated one is refused
    pub fn instance(&mut self, name: &str, cell: &str, ports: &[&str], nets: &[(&str, &str)]) -> Result<()> {
        let repeated = nets
            .iter()
            .enumerate()
            .find(|(index, (port, _))| nets[..*index].iter().any(|(earlier, _)| earlier == port));
        if let Some((_, (port, _))) = repeated {
            bail!("{name}: port {port} of {cell} is connected twice");
        }
        let mut ordered = Vec::new();
        for port in ports {
            let net = nets
                .iter()
                .find(|(p, _)| p == port)
                .map(|(_, net)| net.to_string())
                .ok_or_else(|| anyhow::anyhow!("{name}: port {port} of {cell} is not connected"))?;
            ordered.push(net);
        }
        if let Some((extra, _)) = nets.iter().find(|(p, _)| !ports.contains(p)) {
            bail!("{name}: {cell} has no port {extra}");
        }
        self.elements.push(Element::Instance(Instance {
            name: name.to_string(),
            cell: cell.to_string(),
            nets: ordered,
        }));
        Ok(())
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

#[cfg(test)]
mod tests {
    use super::*;

    fn connect(nets: &[(&str, &str)]) -> Result<()> {
        Sheet::default().instance("XA", "cell", &["a", "b"], nets)
    }

    #[test]
    fn an_instance_takes_each_port_exactly_once() {
        connect(&[("b", "n2"), ("a", "n1")]).unwrap();
        let error = connect(&[("a", "n1")]).unwrap_err().to_string();
        assert!(error.contains("port b of cell is not connected"), "{error}");
        let error = connect(&[("a", "n1"), ("b", "n2"), ("c", "n3")]).unwrap_err().to_string();
        assert!(error.contains("cell has no port c"), "{error}");
        let error = connect(&[("a", "n1"), ("b", "n2"), ("a", "n3")]).unwrap_err().to_string();
        assert!(error.contains("port a of cell is connected twice"), "{error}");
    }
}
