// The bias schematic: constant-gm core with res_high_po, the two cascode biases and the start-up.

use super::Subcircuit;
use super::sheet::Sheet;
use crate::sizing::file::SizingFile;
use anyhow::Result;

pub const PORTS: [&str; 6] = ["bias_n", "bias_p", "cascode_n", "cascode_p", "vdd", "vss"];

pub fn schematic(sizing: &SizingFile) -> Result<Subcircuit> {
    let device = |name: &str| sizing.bias_device(name);
    let mut sheet = Sheet::default();

    sheet.section("constant-gm core");
    sheet.mos("XMB1", device("MB1")?, ["bias_n", "bias_n", "vss"])?;
    sheet.mos("XMB2", device("MB2")?, ["bias_p", "bias_n", "core_source"])?;
    sheet.mos("XMB3A", device("MB3")?, ["bias_n", "bias_p", "vdd"])?;
    sheet.mos("XMB3B", device("MB3")?, ["bias_p", "bias_p", "vdd"])?;
    let core = sizing.resistor("RB")?;
    sheet.resistor("XRB", core.width_um, core.length_um, ["core_source", "vss"])?;

    sheet.section("nfet cascode bias");
    sheet.mos("XMCNF", device("MCNF")?, ["cascode_n", "bias_p", "vdd"])?;
    sheet.mos("XMCN", device("MCN")?, ["cascode_n", "cascode_n", "cascode_n_foot"])?;
    let foot = sizing.resistor("RCN")?;
    sheet.resistor("XRCN", foot.width_um, foot.length_um, ["cascode_n_foot", "vss"])?;

    sheet.section("pfet cascode bias");
    let head = sizing.resistor("RCP")?;
    sheet.resistor("XRCP", head.width_um, head.length_um, ["vdd", "cascode_p_head"])?;
    sheet.mos("XMCP", device("MCP")?, ["cascode_p", "cascode_p", "cascode_p_head"])?;
    sheet.mos("XMCPF", device("MCPF")?, ["cascode_p", "bias_n", "vss"])?;

    // While the core is off, bias_n is low, the stack pulls the start-up node high and the kick pulls
    // bias_p low. Once the core runs, the detector holds the node low against the stack's leak.
    sheet.section("start-up");
    let pullup = device("MSU")?;
    let mut above = "vdd".to_string();
    for index in 1..=sizing.startup_stack {
        let below = if index == sizing.startup_stack {
            "startup".to_string()
        } else {
            format!("startup_{index}")
        };
        sheet.mos(&format!("XMSU{index}"), pullup, [&below, "bias_n", &above])?;
        above = below;
    }
    sheet.mos("XMSD", device("MSD")?, ["startup", "bias_n", "vss"])?;
    sheet.mos("XMSK", device("MSK")?, ["bias_p", "startup", "vss"])?;

    sheet.into_cell("bias", &PORTS)
}
