// C_f, the C_FB halves and C_c of the front end, from the MIM instances of the netlist that signoff simulates.

use crate::gmid::{PassiveCorner, Passives};
use crate::pdk;
use anyhow::{Context, Result, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

pub const CELL: &str = "frontend";
pub const OUTPUTS: [&str; 2] = ["outp", "outn"];
const PLATES: [&str; 2] = ["sense_a", "sense_b"];

/// The capacitors around one output, in farads
#[derive(Clone, Debug, PartialEq)]
pub struct Side {
    pub output: String,
    pub summing: String,
    pub c_f: f64,
    pub c_fb_halves: [f64; 2],
    pub c_c: f64,
}

impl Side {
    pub fn c_fb(&self) -> f64 {
        self.c_fb_halves.iter().sum()
    }
}

/// Both sides, in the order of OUTPUTS
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitors {
    pub sides: [Side; 2],
}

impl Capacitors {
    fn mean(&self, value: impl Fn(&Side) -> f64) -> f64 {
        self.sides.iter().map(value).sum::<f64>() / 2.0
    }

    pub fn c_f(&self) -> f64 {
        self.mean(|side| side.c_f)
    }

    /// Both halves of one side, averaged over the sides
    pub fn c_fb(&self) -> f64 {
        self.mean(Side::c_fb)
    }

    pub fn c_c(&self) -> f64 {
        self.mean(|side| side.c_c)
    }
}

#[derive(Debug)]
struct Mim {
    name: String,
    line: usize,
    nets: [String; 2],
    farads: f64,
}

impl Mim {
    fn touches(&self, net: &str) -> bool {
        self.nets.iter().any(|n| n == net)
    }

    fn other(&self, net: &str) -> &str {
        if self.nets[0] == net {
            &self.nets[1]
        } else {
            &self.nets[0]
        }
    }
}

/// The cell's ports, its MIMs and, for every net, the nets that a transistor channel joins it to
struct Cell {
    ports: Vec<String>,
    mims: Vec<Mim>,
    channels: BTreeMap<String, BTreeSet<String>>,
}

impl Cell {
    fn switched(&self, from: &str, to: &str) -> bool {
        self.channels.get(from).is_some_and(|nets| nets.contains(to))
    }

    fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|port| port == net)
    }
}

pub fn read(path: &Path, passives: &Passives, corner: PassiveCorner) -> Result<Capacitors> {
    let text = crate::read_input(path, "netlist", "signoff names it in SIGNOFF_NETLIST")?;
    parse(&text, &path.display().to_string(), passives, corner)
}

/// The capacitors at a cap corner. They are found by what they connect, not by their names, because an
/// extracted netlist renames instances and inner nets. Only the cell's ports are trusted: a summing node
/// is an inner net that switches join to both sensor plates, C_f joins it straight to an output, C_c is
/// the other MIM on it, and a C_FB half is a MIM between a net switched to the summing node and a net
/// switched to the output. Parasitic capacitors (C lines) are not counted.
pub fn parse(text: &str, source: &str, passives: &Passives, corner: PassiveCorner) -> Result<Capacitors> {
    let cell = cell(text, source, passives, corner)?;
    for port in OUTPUTS.iter().chain(&PLATES) {
        ensure!(cell.is_port(port), "{source}: .subckt {CELL} has no port {port}");
    }

    // SUMMING NODES
    let summing: Vec<&String> = cell.channels[PLATES[0]]
        .iter()
        .filter(|net| !cell.is_port(net) && cell.switched(net, PLATES[1]))
        .collect();

    let sides = [
        side(&cell, source, OUTPUTS[0], &summing)?,
        side(&cell, source, OUTPUTS[1], &summing)?,
    ];
    ensure!(
        sides[0].summing != sides[1].summing,
        "{source}: C_f of {} and of {} both return to {}",
        OUTPUTS[0],
        OUTPUTS[1],
        sides[0].summing
    );
    Ok(Capacitors { sides })
}

fn side(cell: &Cell, source: &str, output: &str, summing: &[&String]) -> Result<Side> {
    let names = |mims: &[&Mim]| {
        let named: Vec<String> = mims
            .iter()
            .map(|mim| format!("{} on line {}", mim.name, mim.line))
            .collect();
        named.join(", ")
    };
    let total = |mims: &[&Mim]| mims.iter().map(|mim| mim.farads).sum::<f64>();

    // C_F
    let feedback: Vec<&Mim> = (cell.mims.iter())
        .filter(|mim| mim.touches(output) && summing.iter().any(|net| mim.touches(net)))
        .collect();
    let returns: BTreeSet<&str> = feedback.iter().map(|mim| mim.other(output)).collect();
    let node = match returns.len() {
        1 => returns.into_iter().next().unwrap().to_string(),
        0 => bail!(
            "{source}: no C_f: no MIM joins {output} to a summing node (an inner net switched to both {} and {})",
            PLATES[0],
            PLATES[1]
        ),
        _ => bail!(
            "{source}: C_f of {output} returns to more than one summing node ({})",
            names(&feedback)
        ),
    };

    // C_C
    let drive: Vec<&Mim> = (cell.mims.iter())
        .filter(|mim| mim.touches(&node) && !mim.touches(output))
        .collect();
    let drive_nets: BTreeSet<&str> = drive.iter().map(|mim| mim.other(&node)).collect();
    ensure!(!drive.is_empty(), "{source}: no C_c: no MIM on {node} but C_f");
    ensure!(
        drive_nets.len() == 1,
        "{source}: {node} has MIMs to {} nets besides {output} ({}); C_c must be the only one",
        drive_nets.len(),
        names(&drive)
    );

    // C_FB HALVES, grouped by the pair of nets that they join
    let mut halves: BTreeMap<[&str; 2], Vec<&Mim>> = BTreeMap::new();
    for mim in &cell.mims {
        let [a, b] = [mim.nets[0].as_str(), mim.nets[1].as_str()];
        if [a, b].iter().any(|net| cell.is_port(net) || *net == node) {
            continue;
        }
        let forward = cell.switched(a, &node) && cell.switched(b, output);
        let backward = cell.switched(b, &node) && cell.switched(a, output);
        if forward || backward {
            let pair = if forward { [a, b] } else { [b, a] };
            halves.entry(pair).or_default().push(mim);
        }
    }
    let found: Vec<&Vec<&Mim>> = halves.values().collect();
    let [first, second] = found.as_slice() else {
        let listed: Vec<String> = halves
            .iter()
            .map(|(pair, mims)| format!("{} ({})", pair.join("-"), names(mims)))
            .collect();
        bail!(
            "{source}: {} C_FB halves between {node} and {output}, not 2{}{}",
            found.len(),
            if listed.is_empty() { "" } else { ": " },
            listed.join(", ")
        );
    };

    Ok(Side {
        output: output.to_string(),
        summing: node.clone(),
        c_f: total(&feedback),
        c_fb_halves: [total(first), total(second)],
        c_c: total(&drive),
    })
}

// NETLIST
/// Lines of the cell between its .subckt and .ends, continuations joined, with the number of each first line
fn cell_lines(text: &str, source: &str) -> Result<Vec<(usize, String)>> {
    let mut logical: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => match logical.last_mut() {
                Some((_, previous)) => {
                    previous.push(' ');
                    previous.push_str(rest);
                }
                None => bail!("{source}:{}: a continuation line with nothing to continue", index + 1),
            },
            None => logical.push((index + 1, line.to_string())),
        }
    }

    let mut inside: Option<Vec<(usize, String)>> = None;
    for (number, line) in logical {
        let lower = line.to_lowercase();
        let mut words = lower.split_whitespace();
        let keyword = words.next().unwrap_or("");
        match (&mut inside, keyword) {
            (None, ".subckt") if words.next() == Some(CELL) => inside = Some(vec![(number, lower)]),
            (None, _) => {}
            (Some(lines), ".ends") => return Ok(std::mem::take(lines)),
            (Some(_), ".subckt") => bail!("{source}:{number}: .subckt inside .subckt {CELL}"),
            (Some(lines), _) => lines.push((number, lower)),
        }
    }
    match inside {
        Some(lines) => bail!("{source}:{}: .subckt {CELL} has no .ends", lines[0].0),
        None => bail!("{source}: no .subckt {CELL}"),
    }
}

/// `w = 2` and `w= 2` as `w=2`
fn joined_equals(line: &str) -> String {
    let mut out = String::with_capacity(line.len());
    let mut after_equals = false;
    for c in line.chars() {
        if c == '=' {
            out.truncate(out.trim_end().len());
            out.push('=');
            after_equals = true;
        } else if !(after_equals && c.is_whitespace()) {
            out.push(c);
            after_equals = false;
        }
    }
    out
}

fn cell(text: &str, source: &str, passives: &Passives, corner: PassiveCorner) -> Result<Cell> {
    let lines = cell_lines(text, source)?;
    let mut lines = lines.into_iter();
    let (_, header) = lines.next().unwrap();
    let ports: Vec<String> = (header.split_whitespace().skip(2))
        .take_while(|word| !word.contains('=') && *word != "params:")
        .map(String::from)
        .collect();
    let mim_model = pdk::MIM.to_lowercase();

    let mut mims = Vec::new();
    let mut channels: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for (number, line) in lines {
        let line = joined_equals(&line);
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(name) = words.first() else { continue };
        if !(name.starts_with('x') || name.starts_with('m')) {
            continue;
        }
        let (params, positional): (Vec<&str>, Vec<&str>) = words[1..].iter().partition(|word| word.contains('='));
        let Some((model, nets)) = positional.split_last() else {
            bail!("{source}:{number}: {name} has no model");
        };

        if *model == mim_model {
            let [top, bottom] = nets else {
                bail!("{source}:{number}: {name} has {} nets, a MIM has 2", nets.len());
            };
            let farads = mim_farads(&params, passives, corner).with_context(|| format!("{source}:{number}: {name}"))?;
            mims.push(Mim {
                name: name.to_string(),
                line: number,
                nets: [top.to_string(), bottom.to_string()],
                farads,
            });
        } else if model.contains("fet") {
            let [drain, _, source_net, _] = nets else {
                bail!("{source}:{number}: {name} has {} nets, a transistor has 4", nets.len());
            };
            channels
                .entry(drain.to_string())
                .or_default()
                .insert(source_net.to_string());
            channels
                .entry(source_net.to_string())
                .or_default()
                .insert(drain.to_string());
        }
    }
    for plate in PLATES {
        channels.entry(plate.to_string()).or_default();
    }
    Ok(Cell { ports, mims, channels })
}

/// Farads of one MIM line from its W, L and multiplier in um
fn mim_farads(params: &[&str], passives: &Passives, corner: PassiveCorner) -> Result<f64> {
    let mut values: BTreeMap<&str, f64> = BTreeMap::new();
    for param in params {
        let (key, value) = param.split_once('=').unwrap();
        ensure!(
            ["w", "l", "m", "mult"].contains(&key),
            "unknown parameter {key} of a MIM"
        );
        let number: f64 = (value.parse().ok())
            .filter(|number: &f64| number.is_finite() && *number > 0.0)
            .with_context(|| format!("garbled {key}={value}, not a positive number"))?;
        ensure!(values.insert(key, number).is_none(), "{key} is given twice");
    }
    let [width, length] = ["w", "l"].map(|key| values.get(key).copied());
    let (Some(width), Some(length)) = (width, length) else {
        bail!("a MIM needs both W and L");
    };
    ensure!(
        !(values.contains_key("m") && values.contains_key("mult")),
        "both m and mult are given"
    );
    let count = values.get("m").or(values.get("mult")).copied().unwrap_or(1.0);
    Ok(passives.mim(corner, width, length)? * count)
}
