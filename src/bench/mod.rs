// The ngspice benches that signoff runs, written from the sizing file and the spec file.

pub mod capacitors;
pub mod charge_check;
pub mod loop_bench;
pub mod noise_bench;
pub mod noise_deck;
pub mod offset;
pub mod run_log;
pub mod startup;
pub mod supply;
pub mod transfer;
pub mod transient;

use crate::circuit::{microns, on_grid_nm};
use crate::sizing::file::{SizingFile, SwitchEntry};
use anyhow::Result;

/// A pfet or nfet switch line of a bench, body at its rail
pub(crate) fn switch_line(name: &str, entry: &SwitchEntry, [drain, gate, source]: [&str; 3]) -> Result<String> {
    let (model, body) = crate::circuit::sheet::model(&entry.model)?;
    Ok(format!(
        "{name} {drain} {gate} {source} {body} {model} W={} L={}",
        microns(on_grid_nm(entry.width_um)),
        microns(on_grid_nm(entry.length_um))
    ))
}

/// A MIM line of a bench at a capacitor's drawn side, top plate first
pub(crate) fn mim_line(name: &str, sizing: &SizingFile, capacitor: &str, [top, bottom]: [&str; 2]) -> Result<String> {
    let side = microns(on_grid_nm(sizing.capacitor(capacitor)?.side_um));
    Ok(format!("{name} {top} {bottom} {} W={side} L={side}", crate::pdk::MIM))
}
