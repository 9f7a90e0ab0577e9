use super::{
    Finger, Grid, MIM_SIDES_UM, Mos, NOISE_FREQUENCIES_HZ, PassiveCorner, Process, RES_LENGTHS_UM, RES_WIDTHS_UM,
    TEMPERATURES, decimal, passives_name, table_name,
};
use std::fmt::Write;
use std::path::Path;

pub const LIBRARY: &str = "libs.tech/combined/sky130.lib.spice";
pub const DEVICE_PREFIX: &str = "sky130_fd_pr__";
pub const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n";

// OUTPUT FILES
pub const DC_FILE: &str = "dc.txt";
pub const NOISE_FILE: &str = "noise.txt";
pub const RES_FILE: &str = "res.txt";
pub const MIM_FILE: &str = "mim.txt";

/// BSIM4 operating-point values saved for every device
pub const DC_PARAMETERS: [&str; 11] = [
    "id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd", "cgso", "cgdo", "cgbo",
];

#[derive(Clone, Debug)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub outputs: Vec<&'static str>,
}

pub fn model(mos: Mos) -> &'static str {
    match mos {
        Mos::N => crate::pdk::NFET,
        Mos::P => crate::pdk::PFET,
    }
}

/// Instance name, which carries the length and the width in nm so that every output column names
/// its device
pub fn instance(mos: Mos, finger: Finger) -> String {
    let letter = match mos {
        Mos::N => 'n',
        Mos::P => 'p',
    };
    format!("x{letter}{}w{}", nm(finger.length_um), nm(finger.width_um))
}

/// Name of an operating-point vector as ngspice writes it
pub fn dc_vector(mos: Mos, finger: Finger, parameter: &str) -> String {
    format!("@m.{}.m{}[{parameter}]", instance(mos, finger), model(mos))
}

/// Name of a noise contribution, `id` for thermal and `1overf` for flicker
pub fn noise_vector(mos: Mos, finger: Finger, generator: &str) -> String {
    format!("onoise.m.{}.m{}.{generator}", instance(mos, finger), model(mos))
}

/// Every device of a grid, by length, then width, then type
pub fn grid_devices(grid: &Grid) -> Vec<(Mos, Finger)> {
    let mut devices = Vec::new();
    for &length_um in &grid.lengths_um {
        for &width_um in &grid.widths_um {
            devices.push((Mos::N, Finger { width_um, length_um }));
            devices.push((Mos::P, Finger { width_um, length_um }));
        }
    }
    devices
}

pub fn res_vector(width_um: f64, length_um: f64) -> String {
    format!("res_w{}_l{}", nm(width_um), nm(length_um))
}

pub fn mim_vector(side_um: f64) -> String {
    format!("mim_w{0}_l{0}", nm(side_um))
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn library_line(kit_dir: &Path, section: &str) -> String {
    format!(".lib {} {section}", kit_dir.join(LIBRARY).display())
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| decimal(*value)).collect::<Vec<_>>().join(" ")
}

/// Transistor deck of one process and temperature
pub fn transistor_deck(kit_dir: &Path, process: Process, temp_c: i32, grid: &Grid) -> Deck {
    let name = table_name(process, temp_c);
    let devices = grid_devices(grid);
    let mut text = String::new();
    let out = &mut text;
    writeln!(out, "* brusize gm/ID tables {name}").unwrap();
    writeln!(out, "{}", library_line(kit_dir, process.name())).unwrap();
    writeln!(out, ".temp {temp_c}").unwrap();

    writeln!(out, "\n* BIAS").unwrap();
    writeln!(out, "vgs g 0 0").unwrap();
    writeln!(out, "vds d 0 0").unwrap();
    writeln!(out, "vsb 0 b 0").unwrap();
    writeln!(out, "vin nin 0 0 ac 1").unwrap();
    writeln!(out, "* The pfets see the same magnitudes through sources of gain -1").unwrap();
    writeln!(out, "egp gp 0 g 0 -1").unwrap();
    writeln!(out, "edp dp 0 d 0 -1").unwrap();
    writeln!(out, "ebp bp 0 b 0 -1").unwrap();

    writeln!(out, "\n* DEVICES").unwrap();
    for &(mos, finger) in &devices {
        let instance = instance(mos, finger);
        let (drain, gate, body) = match mos {
            Mos::N => ("d", "g", "b"),
            Mos::P => ("dp", "gp", "bp"),
        };
        let inner = format!("d{}", &instance[1..]);
        writeln!(out, "v{} {drain} {inner} 0", &instance[1..]).unwrap();
        writeln!(
            out,
            "{instance} {inner} {gate} 0 {body} {} W={} L={} nf=1",
            model(mos),
            decimal(finger.width_um),
            decimal(finger.length_um)
        )
        .unwrap();
    }

    writeln!(out, "\n* NOISE SUM").unwrap();
    writeln!(
        out,
        "* out is the sum of every drain current at 1 V/A, so each device's noise at out is its drain-current noise"
    )
    .unwrap();
    for (index, &(mos, finger)) in devices.iter().enumerate() {
        let instance = instance(mos, finger);
        let low = if index == 0 {
            "0".to_string()
        } else {
            format!("sum{index}")
        };
        let high = if index + 1 == devices.len() {
            "out".to_string()
        } else {
            format!("sum{}", index + 1)
        };
        writeln!(out, "h{} {high} {low} v{} 1", &instance[1..], &instance[1..]).unwrap();
    }

    writeln!(out, "\n.control").unwrap();
    writeln!(out, "set wr_singlescale").unwrap();
    writeln!(out, "set wr_vecnames").unwrap();
    writeln!(out, "set numdgt=6").unwrap();
    writeln!(out, "set appendwrite").unwrap();

    writeln!(out, "\n* NOISE").unwrap();
    writeln!(
        out,
        "* Noise runs first, because a save list would also drop the noise contributions. wrdata writes"
    )
    .unwrap();
    writeln!(
        out,
        "* the whole plot, because naming each contribution costs time with the square of the devices."
    )
    .unwrap();
    writeln!(out, "foreach vsb_value {}", list(&grid.vsb)).unwrap();
    writeln!(out, "alter vsb dc = $vsb_value").unwrap();
    writeln!(out, "foreach vds_value {}", list(&grid.noise_vds)).unwrap();
    writeln!(out, "alter vds dc = $vds_value").unwrap();
    writeln!(out, "foreach vgs_value {}", list(&grid.noise_vgs())).unwrap();
    writeln!(out, "alter vgs dc = $vgs_value").unwrap();
    writeln!(
        out,
        "noise v(out) vin lin 2 {} {} 1",
        decimal(NOISE_FREQUENCIES_HZ[0]),
        decimal(NOISE_FREQUENCIES_HZ[1])
    )
    .unwrap();
    writeln!(out, "setplot noise1").unwrap();
    writeln!(out, "let bias_vgs = 0 * frequency + $vgs_value").unwrap();
    writeln!(out, "let bias_vds = 0 * frequency + $vds_value").unwrap();
    writeln!(out, "let bias_vsb = 0 * frequency + $vsb_value").unwrap();
    writeln!(out, "wrdata {NOISE_FILE} all").unwrap();
    writeln!(out, "unset wr_vecnames").unwrap();
    writeln!(out, "destroy all").unwrap();
    writeln!(out, "end\nend\nend").unwrap();

    writeln!(out, "\n* DC SWEEPS").unwrap();
    writeln!(
        out,
        "* One save line per device, because ngspice drops a save of more than about 1000 vectors"
    )
    .unwrap();
    writeln!(out, "save v(g) v(d) v(b)").unwrap();
    for &(mos, finger) in &devices {
        let saved: Vec<String> = DC_PARAMETERS.iter().map(|parameter| dc_vector(mos, finger, parameter)).collect();
        writeln!(out, "save {}", saved.join(" ")).unwrap();
    }
    writeln!(out, "set wr_vecnames").unwrap();
    for vsb in &grid.vsb {
        writeln!(out, "alter vsb dc = {}", decimal(*vsb)).unwrap();
        writeln!(out, "{}", sweep_line(grid)).unwrap();
        writeln!(out, "wrdata {DC_FILE} all").unwrap();
        writeln!(out, "unset wr_vecnames").unwrap();
        writeln!(out, "destroy all").unwrap();
    }
    writeln!(out, ".endc\n.end").unwrap();

    Deck {
        name,
        text,
        outputs: vec![DC_FILE, NOISE_FILE],
    }
}

/// Nested DC sweep, V_GS inner
pub fn sweep_line(grid: &Grid) -> String {
    format!(
        "dc vgs 0 {} {} vds 0 {} {}",
        decimal(grid.vgs_stop),
        decimal(grid.vgs_step),
        decimal(grid.vds_stop),
        decimal(grid.vds_step)
    )
}

/// Poly resistors at two lengths and MIM squares of two sizes, at every temperature
pub fn passives_deck(kit_dir: &Path, corner: PassiveCorner) -> Deck {
    let name = passives_name(corner);
    let mut resistors = Vec::new();
    for width in RES_WIDTHS_UM {
        for length in RES_LENGTHS_UM {
            resistors.push((width, length));
        }
    }
    let mut text = String::new();
    let out = &mut text;
    writeln!(out, "* brusize passive tables {name}").unwrap();
    writeln!(out, "{}", library_line(kit_dir, corner.section())).unwrap();

    writeln!(out, "\n* RESISTORS").unwrap();
    for (index, (width, length)) in resistors.iter().enumerate() {
        writeln!(out, "vr{index} nr{index} 0 1").unwrap();
        writeln!(
            out,
            "xr{index} nr{index} 0 0 sky130_fd_pr__res_high_po w={} l={}",
            decimal(*width),
            decimal(*length)
        )
        .unwrap();
    }

    writeln!(out, "\n* CAPACITORS").unwrap();
    for (index, side) in MIM_SIDES_UM.iter().enumerate() {
        writeln!(out, "vc{index} nc{index} 0 0 ac 1").unwrap();
        writeln!(
            out,
            "xc{index} nc{index} 0 sky130_fd_pr__cap_mim_m3_1 w={0} l={0}",
            decimal(*side)
        )
        .unwrap();
    }

    writeln!(out, "\n.control").unwrap();
    writeln!(out, "set wr_singlescale").unwrap();
    writeln!(out, "set wr_vecnames").unwrap();
    writeln!(out, "set appendwrite").unwrap();
    let frequency = "1e6";
    for temp_c in TEMPERATURES {
        writeln!(out, "\n* {temp_c} C").unwrap();
        writeln!(out, "option temp={temp_c}").unwrap();
        writeln!(out, "op").unwrap();
        writeln!(out, "let temperature = {temp_c}").unwrap();
        let mut names = Vec::new();
        for (index, (width, length)) in resistors.iter().enumerate() {
            let vector = res_vector(*width, *length);
            writeln!(out, "let {vector} = 1 / abs(i(vr{index}))").unwrap();
            names.push(vector);
        }
        writeln!(out, "wrdata {RES_FILE} temperature {}", names.join(" ")).unwrap();
        writeln!(out, "ac lin 1 {frequency} {frequency}").unwrap();
        writeln!(out, "let temperature = {temp_c}").unwrap();
        let mut names = Vec::new();
        for (index, side) in MIM_SIDES_UM.iter().enumerate() {
            let vector = mim_vector(*side);
            writeln!(
                out,
                "let {vector} = real(abs(imag(i(vc{index}))) / (2 * pi * {frequency}))"
            )
            .unwrap();
            names.push(vector);
        }
        writeln!(out, "wrdata {MIM_FILE} temperature {}", names.join(" ")).unwrap();
        writeln!(out, "unset wr_vecnames").unwrap();
    }
    writeln!(out, ".endc\n.end").unwrap();

    Deck {
        name,
        text,
        outputs: vec![RES_FILE, MIM_FILE],
    }
}

/// Devices of a deck's instances, in the order they first appear, without the kit's prefix
pub fn devices(text: &str) -> Vec<&str> {
    let mut devices = Vec::new();
    for word in text
        .lines()
        .filter(|line| !line.starts_with('*'))
        .flat_map(str::split_whitespace)
    {
        if let Some(device) = word.strip_prefix(DEVICE_PREFIX)
            && !devices.contains(&device)
        {
            devices.push(device);
        }
    }
    devices
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tt_27() -> Deck {
        transistor_deck(Path::new("/kit"), Process::Tt, 27, &Grid::full())
    }

    #[test]
    fn names_follow_the_temperature() {
        assert_eq!(table_name(Process::Ss, -40), "ss_m40");
        assert_eq!(table_name(Process::Ff, 125), "ff_125");
        assert_eq!(tt_27().name, "tt_27");
    }

    #[test]
    fn every_length_and_width_has_both_devices() {
        let text = tt_27().text;
        assert!(text.contains("\nxn500w2000 dn500w2000 g 0 b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1\n"));
        assert!(text.contains("\nxp150w420 dp150w420 gp 0 bp sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1\n"));
        assert!(text.contains("\nvn4000w100000 d dn4000w100000 0\n"));
        for width in ["W=0.42 ", "W=1 ", "W=2 ", "W=5 ", "W=100 "] {
            assert_eq!(text.matches(&format!("sky130_fd_pr__nfet_01v8 {width}")).count(), 11, "{width}");
            assert_eq!(text.matches(&format!("sky130_fd_pr__pfet_01v8 {width}")).count(), 11, "{width}");
        }
    }

    #[test]
    fn header_sweeps_and_saves() {
        let text = tt_27().text;
        assert!(text.starts_with("* brusize gm/ID tables tt_27\n.lib /kit/libs.tech/combined/sky130.lib.spice tt\n"));
        assert!(text.contains("\n.temp 27\n"));
        assert_eq!(text.matches("\ndc vgs 0 1.95 0.025 vds 0 1.95 0.05\n").count(), 5);
        assert!(text.contains("\nalter vsb dc = 1.2\n"));
        let saves: Vec<&str> = text.lines().filter(|line| line.starts_with("save ")).collect();
        assert_eq!(saves.len(), 1 + 110);
        assert_eq!(saves[0], "save v(g) v(d) v(b)");
        assert!(saves[1].starts_with("save @m.xn150w420.msky130_fd_pr__nfet_01v8[id] "));
        assert!(saves[110].ends_with(" @m.xp4000w100000.msky130_fd_pr__pfet_01v8[cgbo]"));
        assert!(saves[1..].iter().all(|line| line.split(' ').count() == 1 + DC_PARAMETERS.len()));
        assert!(text.contains("\nnoise v(out) vin lin 2 1 1001 1\n"));
        assert!(text.contains("\nforeach vds_value 0.3 0.9\n"));
        assert!(text.contains("\nwrdata noise.txt all\n"));
    }

    #[test]
    fn noise_sum_chains_every_device() {
        let text = tt_27().text;
        assert!(text.contains("\nhn150w420 sum1 0 vn150w420 1\n"));
        assert!(text.contains("\nhp150w420 sum2 sum1 vp150w420 1\n"));
        assert!(text.contains("\nhp4000w100000 out sum109 vp4000w100000 1\n"));
    }

    #[test]
    fn vector_names_carry_the_finger() {
        let finger = Finger {
            width_um: 0.42,
            length_um: 4.0,
        };
        assert_eq!(instance(Mos::P, finger), "xp4000w420");
        assert_eq!(dc_vector(Mos::N, finger, "gm"), "@m.xn4000w420.msky130_fd_pr__nfet_01v8[gm]");
        assert_eq!(
            noise_vector(Mos::P, finger, "1overf"),
            "onoise.m.xp4000w420.msky130_fd_pr__pfet_01v8.1overf"
        );
    }

    #[test]
    fn devices_are_named_once() {
        assert_eq!(devices(&tt_27().text), ["nfet_01v8", "pfet_01v8"]);
        let passives = passives_deck(Path::new("/kit"), PassiveCorner::Typ);
        assert_eq!(devices(&passives.text), ["res_high_po", "cap_mim_m3_1"]);
    }

    #[test]
    fn passive_decks_use_the_corner_sections() {
        let deck = passives_deck(Path::new("/kit"), PassiveCorner::High);
        assert_eq!(deck.name, "passives_high");
        assert!(
            deck.text
                .contains("\n.lib /kit/libs.tech/combined/sky130.lib.spice hh\n")
        );
        assert!(
            deck.text
                .contains("\nxr0 nr0 0 0 sky130_fd_pr__res_high_po w=0.35 l=10\n")
        );
        assert!(deck.text.contains("\nxc1 nc1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"));
        assert!(deck.text.contains("\noption temp=-40\n"));
        assert!(deck.text.contains("\nlet res_w2850_l40000 = 1 / abs(i(vr7))\n"));
        assert_eq!(
            passives_deck(Path::new("/kit"), PassiveCorner::Low)
                .text
                .matches(" ll\n")
                .count(),
            1
        );
    }
}
