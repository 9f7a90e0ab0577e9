pub mod data;
pub mod deck;
pub mod run;
pub mod stamp;

use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mos {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Process {
    Tt,
    Ss,
    Ff,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PassiveCorner {
    Typ,
    Low,
    High,
}

pub const PROCESSES: [Process; 3] = [Process::Tt, Process::Ss, Process::Ff];
pub const PASSIVE_CORNERS: [PassiveCorner; 3] = [PassiveCorner::Typ, PassiveCorner::Low, PassiveCorner::High];
pub const TEMPERATURES: [i32; 3] = [-40, 27, 125];
pub const LENGTHS_UM: [f64; 11] = [0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0];
/// Finger widths: the kit's least width, the bin edges at 1 and 5 um, 2 um between them, and the
/// widest switch (sizing::switches::MAX_WIDTH_UM), which is drawn as one finger
pub const WIDTHS_UM: [f64; 5] = [0.42, 1.0, 2.0, 5.0, 100.0];
pub const BOLTZMANN: f64 = 1.380649e-23;

// PASSIVE TEST STRUCTURES
pub const RES_WIDTHS_UM: [f64; 4] = [0.35, 0.69, 1.41, 2.85];
pub const RES_LENGTHS_UM: [f64; 2] = [10.0, 40.0];
pub const MIM_SIDES_UM: [f64; 2] = [5.0, 20.0];

impl Mos {
    pub fn name(self) -> &'static str {
        match self {
            Mos::N => "nfet",
            Mos::P => "pfet",
        }
    }

    /// Bias labels in the order V_GS, V_DS, V_SB, as magnitudes for the pfet
    fn labels(self) -> [&'static str; 3] {
        match self {
            Mos::N => ["V_GS", "V_DS", "V_SB"],
            Mos::P => ["V_SG", "V_SD", "V_BS"],
        }
    }
}

impl Process {
    pub fn name(self) -> &'static str {
        match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
        }
    }
}

impl PassiveCorner {
    pub fn name(self) -> &'static str {
        match self {
            PassiveCorner::Typ => "typ",
            PassiveCorner::Low => "low",
            PassiveCorner::High => "high",
        }
    }

    /// Section of the kit's model library
    pub fn section(self) -> &'static str {
        match self {
            PassiveCorner::Typ => "tt",
            PassiveCorner::Low => "ll",
            PassiveCorner::High => "hh",
        }
    }
}

/// Deck and folder name of one process and temperature, such as `tt_27` or `ss_m40`
pub fn table_name(process: Process, temp_c: i32) -> String {
    if temp_c < 0 {
        format!("{}_m{}", process.name(), -temp_c)
    } else {
        format!("{}_{}", process.name(), temp_c)
    }
}

pub fn passives_name(corner: PassiveCorner) -> String {
    format!("passives_{}", corner.name())
}

/// Short decimal text for messages and decks, at most four decimals
pub fn decimal(value: f64) -> String {
    let text = format!("{value:.4}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

// GRID
/// Bias grid of a transistor deck, which holds one device per length and finger width. Sweeps start
/// at 0 V and include their stop value.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub lengths_um: Vec<f64>,
    pub widths_um: Vec<f64>,
    pub vgs_step: f64,
    pub vgs_stop: f64,
    pub vds_step: f64,
    pub vds_stop: f64,
    pub vsb: Vec<f64>,
    pub noise_vgs_step: f64,
    pub noise_vds: Vec<f64>,
}

pub const NOISE_FREQUENCIES_HZ: [f64; 2] = [1.0, 1001.0];

impl Grid {
    pub fn full() -> Grid {
        Grid {
            lengths_um: LENGTHS_UM.to_vec(),
            widths_um: WIDTHS_UM.to_vec(),
            vgs_step: 0.025,
            vgs_stop: 1.95,
            vds_step: 0.05,
            vds_stop: 1.95,
            vsb: vec![0.0, 0.3, 0.6, 0.9, 1.2],
            noise_vgs_step: 0.05,
            noise_vds: vec![0.3, 0.9],
        }
    }

    /// Reduced grid of the committed test tables: one length, three widths, two body biases, a
    /// coarse V_DS step
    pub fn slice() -> Grid {
        Grid {
            lengths_um: vec![0.5],
            widths_um: vec![1.0, 2.0, 5.0],
            vgs_step: 0.025,
            vgs_stop: 1.95,
            vds_step: 0.45,
            vds_stop: 1.8,
            vsb: vec![0.0, 0.3],
            noise_vgs_step: 0.05,
            noise_vds: vec![0.3, 0.9],
        }
    }

    pub fn vgs(&self) -> Vec<f64> {
        steps(self.vgs_step, self.vgs_stop)
    }

    pub fn vds(&self) -> Vec<f64> {
        steps(self.vds_step, self.vds_stop)
    }

    pub fn noise_vgs(&self) -> Vec<f64> {
        steps(self.noise_vgs_step, self.vgs_stop)
    }
}

fn steps(step: f64, stop: f64) -> Vec<f64> {
    let count = (stop / step + 1e-6).floor() as usize + 1;
    (0..count).map(|index| index as f64 * step).collect()
}

// OPERATING POINT
/// One bias point of one device, per um of width. P values are magnitudes (V_SG, V_SD, V_BS).
#[derive(Clone, Copy, Debug)]
pub struct Point {
    pub length_um: f64,
    pub width_um: f64, // of one finger
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    pub temp_c: f64,
    pub id: f64,  // A/um
    pub gm: f64,  // S/um
    pub gds: f64, // S/um
    pub gmb: f64, // S/um
    pub cgg: f64, // F/um, overlaps included
    pub cgd: f64, // F/um, overlaps included
    pub vth: f64,
    pub vdsat: f64,
    pub sth: f64, // thermal drain-current noise, A^2/Hz per um
    pub sfl: f64, // flicker drain-current noise at 1 Hz, A^2/Hz per um
    pub flicker_exponent: f64,
}

impl Point {
    pub fn gm_id(&self) -> f64 {
        self.gm / self.id
    }

    pub fn gm_gds(&self) -> f64 {
        self.gm / self.gds
    }

    pub fn ft(&self) -> f64 {
        self.gm / (2.0 * std::f64::consts::PI * self.cgg)
    }

    pub fn gamma(&self) -> f64 {
        self.sth / (4.0 * BOLTZMANN * (self.temp_c + 273.15) * self.gm)
    }

    pub fn flicker(&self, freq_hz: f64) -> f64 {
        self.sfl / freq_hz.powf(self.flicker_exponent)
    }
}

// INTERPOLATION
// Currents, conductances, noise densities and cgg are positive and close to power laws or
// exponentials of the bias and the length, so they are interpolated as ln of the value along
// every axis, which keeps the subthreshold current right between body-bias grid points. Voltages,
// cgd (which can change sign in triode) and the flicker exponent are interpolated as values.
// Length and finger-width steps are taken in ln L and ln W, and every quantity is per um of width.
// Where a neighbour is zero or negative the value is used as is.

/// Interpolated quantities of the DC tables, in this order
pub(crate) const DC_QUANTITIES: usize = 8;
pub(crate) const DC_LOG: [bool; DC_QUANTITIES] = [true, true, true, true, true, false, false, false];
pub(crate) const ID: usize = 0;
pub(crate) const GM: usize = 1;
pub(crate) const GDS: usize = 2;
pub(crate) const GMB: usize = 3;
pub(crate) const CGG: usize = 4;
pub(crate) const CGD: usize = 5;
pub(crate) const VTH: usize = 6;
pub(crate) const VDSAT: usize = 7;

pub(crate) const NOISE_QUANTITIES: usize = 3;
pub(crate) const NOISE_LOG: [bool; NOISE_QUANTITIES] = [true, true, false];
pub(crate) const STH: usize = 0;
pub(crate) const SFL: usize = 1;
pub(crate) const EXPONENT: usize = 2;

/// Weighted mean of values, geometric when `log` is set and every weighted value is positive
fn mean(pairs: &[(f64, f64)], log: bool) -> f64 {
    let weighted = pairs.iter().filter(|(weight, _)| *weight > 0.0);
    if log && weighted.clone().all(|(_, value)| *value > 0.0) {
        weighted.map(|(weight, value)| weight * value.ln()).sum::<f64>().exp()
    } else {
        weighted.map(|(weight, value)| weight * value).sum()
    }
}

/// Sorted grid values of one bias axis
#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Axis(pub Vec<f64>);

/// Grid values on either side of a bias and the fraction of the way from the lower one
#[derive(Clone, Copy, Debug)]
struct Cell {
    lower: usize,
    upper: usize,
    fraction: f64,
}

const AXIS_TOLERANCE: f64 = 1e-9;

impl Axis {
    fn first(&self) -> f64 {
        self.0[0]
    }

    fn last(&self) -> f64 {
        self.0[self.0.len() - 1]
    }

    fn contains(&self, value: f64) -> bool {
        value >= self.first() - AXIS_TOLERANCE && value <= self.last() + AXIS_TOLERANCE
    }

    fn clamp(&self, value: f64) -> f64 {
        value.clamp(self.first(), self.last())
    }

    /// Caller checks the range first
    fn cell(&self, value: f64) -> Cell {
        let values = &self.0;
        if values.len() == 1 {
            return Cell {
                lower: 0,
                upper: 0,
                fraction: 0.0,
            };
        }
        let value = self.clamp(value);
        let upper = values.partition_point(|grid| *grid < value).clamp(1, values.len() - 1);
        let lower = upper - 1;
        Cell {
            lower,
            upper,
            fraction: (value - values[lower]) / (values[upper] - values[lower]),
        }
    }

    fn range(&self) -> String {
        format!("{} to {}", decimal(self.first()), decimal(self.last()))
    }
}

/// Quantities on a V_GS by V_DS by V_SB grid, V_GS running fastest
#[derive(Clone, Debug)]
pub(crate) struct BiasGrid<const N: usize> {
    pub vgs: Axis,
    pub vds: Axis,
    pub vsb: Axis,
    pub values: Vec<[f64; N]>,
}

impl<const N: usize> BiasGrid<N> {
    /// A grid on its V_GS, V_DS and V_SB axes, with the values in the order of `index`
    pub(crate) fn on(axes: &[Vec<f64>; 3], values: Vec<[f64; N]>) -> BiasGrid<N> {
        BiasGrid {
            vgs: Axis(axes[0].clone()),
            vds: Axis(axes[1].clone()),
            vsb: Axis(axes[2].clone()),
            values,
        }
    }

    fn index(&self, vgs: usize, vds: usize, vsb: usize) -> usize {
        (vsb * self.vds.0.len() + vds) * self.vgs.0.len() + vgs
    }

    /// Trilinear interpolation; the caller keeps the bias inside the axes
    fn at(&self, vgs: f64, vds: f64, vsb: f64, log: &[bool; N]) -> [f64; N] {
        let cells = [self.vgs.cell(vgs), self.vds.cell(vds), self.vsb.cell(vsb)];
        let mut corners = Vec::with_capacity(8);
        for corner in 0..8 {
            let mut weight = 1.0;
            let mut index = [0; 3];
            for (axis, cell) in cells.iter().enumerate() {
                if corner >> axis & 1 == 1 {
                    weight *= cell.fraction;
                    index[axis] = cell.upper;
                } else {
                    weight *= 1.0 - cell.fraction;
                    index[axis] = cell.lower;
                }
            }
            corners.push((weight, self.index(index[0], index[1], index[2])));
        }
        let mut out = [0.0; N];
        for (quantity, value) in out.iter_mut().enumerate() {
            let pairs: Vec<(f64, f64)> = corners
                .iter()
                .map(|&(weight, index)| (weight, self.values[index][quantity]))
                .collect();
            *value = mean(&pairs, log[quantity]);
        }
        out
    }
}

/// Tables of one device type at one length and finger width
#[derive(Clone, Debug)]
pub(crate) struct Device {
    pub length_um: f64,
    pub width_um: f64,
    pub dc: BiasGrid<DC_QUANTITIES>,
    pub noise: BiasGrid<NOISE_QUANTITIES>,
}

/// Drawn width and length of one finger, in um
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Finger {
    pub width_um: f64,
    pub length_um: f64,
}

/// Grid values on either side of a value, as indices with the weight of each from the fraction of
/// the way in ln of the value; none outside the grid
fn bracket(values: &[f64], value: f64) -> Option<Vec<(usize, f64)>> {
    let tolerance = 1e-9;
    let (first, last) = (values[0], values[values.len() - 1]);
    if !value.is_finite() || value < first - tolerance || value > last + tolerance {
        return None;
    }
    if let Some(index) = values.iter().position(|grid| (grid - value).abs() <= tolerance) {
        return Some(vec![(index, 1.0)]);
    }
    let upper = values.partition_point(|grid| *grid < value);
    let lower = upper - 1;
    let fraction = (value / values[lower]).ln() / (values[upper] / values[lower]).ln();
    Some(vec![(lower, 1.0 - fraction), (upper, fraction)])
}

// TABLE EDGES
/// A length, bias or current beyond what a table holds. The sizing tells it from other errors, so
/// that a design whose bias leaves the tables is refused with the corners of the table named.
#[derive(Debug)]
pub struct OutsideTable {
    pub table: String,
    pub text: String,
}

impl std::fmt::Display for OutsideTable {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str(&self.text)
    }
}

impl std::error::Error for OutsideTable {}

// TRANSISTOR TABLES
/// One process and temperature, both device types, each by finger width and then by length
#[derive(Clone, Debug)]
pub struct Table {
    pub(crate) name: String,
    pub(crate) process: Process,
    pub(crate) temp_c: i32,
    pub(crate) nfet: Vec<Vec<Device>>,
    pub(crate) pfet: Vec<Vec<Device>>,
    pub(crate) rows: usize,
}

/// Bisection steps of the solvers, enough for well under a microvolt over the sweep range
const BISECTION_STEPS: usize = 60;

impl Table {
    pub fn process(&self) -> Process {
        self.process
    }

    pub fn temp_c(&self) -> i32 {
        self.temp_c
    }

    pub fn name(&self) -> &str {
        &self.name
    }

    /// Data rows read from the deck's files
    pub fn rows(&self) -> usize {
        self.rows
    }

    /// Grid lengths of a device type, in um
    pub fn lengths_um(&self, mos: Mos) -> Vec<f64> {
        self.devices(mos)[0].iter().map(|device| device.length_um).collect()
    }

    /// Grid finger widths of a device type, in um
    pub fn widths_um(&self, mos: Mos) -> Vec<f64> {
        self.devices(mos).iter().map(|lengths| lengths[0].width_um).collect()
    }

    pub fn load(dir: &Path, process: Process, temp_c: i32, grid: &Grid) -> Result<Table> {
        data::load_table(dir, process, temp_c, grid)
    }

    fn devices(&self, mos: Mos) -> &[Vec<Device>] {
        match mos {
            Mos::N => &self.nfet,
            Mos::P => &self.pfet,
        }
    }

    /// Grid devices around a finger and their weights, from the fractions of the way in ln W and ln L
    fn blend(&self, mos: Mos, finger: Finger) -> Result<Blend<'_>> {
        let families = self.devices(mos);
        let range = |values: &[f64], label: &str, value: f64| {
            self.outside(format!(
                "{} {}: {label} = {} um is outside the table ({} to {} um)",
                self.name,
                mos.name(),
                decimal(value),
                decimal(values[0]),
                decimal(values[values.len() - 1])
            ))
        };
        let lengths = self.lengths_um(mos);
        let Some(along_length) = bracket(&lengths, finger.length_um) else {
            return Err(range(&lengths, "L", finger.length_um));
        };
        let widths = self.widths_um(mos);
        let Some(along_width) = bracket(&widths, finger.width_um) else {
            return Err(range(&widths, "W", finger.width_um));
        };
        let mut devices = Vec::new();
        for &(width, width_weight) in &along_width {
            for &(length, length_weight) in &along_length {
                devices.push((&families[width][length], width_weight * length_weight));
            }
        }
        Ok(Blend { finger, devices })
    }

    fn outside(&self, text: String) -> anyhow::Error {
        OutsideTable {
            table: self.name.clone(),
            text,
        }
        .into()
    }

    fn context(&self, mos: Mos, finger: Finger) -> String {
        format!(
            "{} {} W = {} um, L = {} um",
            self.name,
            mos.name(),
            decimal(finger.width_um),
            decimal(finger.length_um)
        )
    }

    fn check_bias(&self, mos: Mos, blend: &Blend, vgs: Option<f64>, vds: f64, vsb: f64) -> Result<()> {
        let [vgs_label, vds_label, vsb_label] = mos.labels();
        for (device, _) in &blend.devices {
            let mut checks = vec![(vds_label, vds, &device.dc.vds), (vsb_label, vsb, &device.dc.vsb)];
            checks.push((vsb_label, vsb, &device.noise.vsb));
            if let Some(vgs) = vgs {
                checks.insert(0, (vgs_label, vgs, &device.dc.vgs));
                checks.push((vgs_label, vgs, &device.noise.vgs));
            }
            for (label, value, axis) in checks {
                if !value.is_finite() || !axis.contains(value) {
                    return Err(self.outside(format!(
                        "{}: {label} = {} V is outside the table ({} V)",
                        self.context(mos, blend.finger),
                        decimal(value),
                        axis.range()
                    )));
                }
            }
        }
        Ok(())
    }

    /// Operating point at a finger
    fn point_at(&self, blend: &Blend, vgs: f64, vds: f64, vsb: f64) -> Point {
        let dc = blend.dc(vgs, vds, vsb);
        let noise = blend.noise(vgs, vds, vsb);
        Point {
            length_um: blend.finger.length_um,
            width_um: blend.finger.width_um,
            vgs,
            vds,
            vsb,
            temp_c: self.temp_c as f64,
            id: dc[ID],
            gm: dc[GM],
            gds: dc[GDS],
            gmb: dc[GMB],
            cgg: dc[CGG],
            cgd: dc[CGD],
            vth: dc[VTH],
            vdsat: dc[VDSAT],
            sth: noise[STH],
            sfl: noise[SFL],
            flicker_exponent: noise[EXPONENT],
        }
    }

    /// Current and gm/ID at a finger along the V_GS grid at one V_DS and V_SB
    fn along_vgs(&self, blend: &Blend, vds: f64, vsb: f64) -> Vec<(f64, [f64; DC_QUANTITIES])> {
        blend
            .vgs_grid()
            .iter()
            .map(|&vgs| (vgs, blend.dc(vgs, vds, vsb)))
            .collect()
    }

    /// V_GS between two grid values where `quantity` of the interpolated tables equals `target`.
    /// The quantity must be at or above the target at `lower` and at or below it at `upper`,
    /// or the other way round.
    fn solve_vgs(
        &self,
        blend: &Blend,
        (lower, upper): (f64, f64),
        vds: f64,
        vsb: f64,
        target: f64,
        quantity: impl Fn(&[f64; DC_QUANTITIES]) -> f64,
    ) -> f64 {
        let value = |vgs: f64| quantity(&blend.dc(vgs, vds, vsb)) - target;
        let rising = value(upper) >= value(lower);
        let (mut low, mut high) = (lower, upper);
        for _ in 0..BISECTION_STEPS {
            let middle = 0.5 * (low + high);
            if (value(middle) < 0.0) == rising {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    }

    pub fn at_bias(&self, mos: Mos, finger: Finger, vgs: f64, vds: f64, vsb: f64) -> Result<Point> {
        let blend = self.blend(mos, finger)?;
        self.check_bias(mos, &blend, Some(vgs), vds, vsb)?;
        Ok(self.point_at(&blend, vgs, vds, vsb))
    }

    pub fn at_gm_id(&self, mos: Mos, finger: Finger, gm_id: f64, vds: f64, vsb: f64) -> Result<Point> {
        let [vgs_label, vds_label, vsb_label] = mos.labels();
        let blend = self.blend(mos, finger)?;
        self.check_bias(mos, &blend, None, vds, vsb)?;
        let curve: Vec<(f64, f64)> = self
            .along_vgs(&blend, vds, vsb)
            .into_iter()
            .map(|(vgs, values)| (vgs, ratio(&values)))
            .collect();
        let context = format!(
            "{}, {vds_label} = {} V, {vsb_label} = {} V",
            self.context(mos, finger),
            decimal(vds),
            decimal(vsb)
        );
        let peak = curve
            .iter()
            .enumerate()
            .filter(|(_, (_, value))| value.is_finite())
            .max_by(|a, b| a.1.1.total_cmp(&b.1.1))
            .map(|(index, _)| index)
            .ok_or_else(|| anyhow!("{context}: no V_GS with a drain current"))?;
        if !gm_id.is_finite() || gm_id > curve[peak].1 {
            bail!(
                "{context}: gm/ID = {} /V is above the peak of {} /V (at {vgs_label} = {} V)",
                decimal(gm_id),
                decimal(curve[peak].1),
                decimal(curve[peak].0)
            );
        }
        // Strong-inversion side of the peak, searched from the top of the sweep
        let segment = (peak..curve.len() - 1)
            .rev()
            .find(|&index| curve[index].1 >= gm_id && curve[index + 1].1 <= gm_id);
        let Some(index) = segment.or((curve[peak].1 == gm_id).then_some(peak)) else {
            bail!(
                "{context}: gm/ID = {} /V is below the table ({} /V at {vgs_label} = {} V)",
                decimal(gm_id),
                decimal(curve[curve.len() - 1].1),
                decimal(curve[curve.len() - 1].0)
            );
        };
        let vgs = if index + 1 == curve.len() {
            curve[index].0
        } else {
            self.solve_vgs(&blend, (curve[index].0, curve[index + 1].0), vds, vsb, gm_id, ratio)
        };
        Ok(self.point_at(&blend, vgs, vds, vsb))
    }

    pub fn at_current(&self, mos: Mos, finger: Finger, id_per_um: f64, vds: f64, vsb: f64) -> Result<Point> {
        let [_, vds_label, vsb_label] = mos.labels();
        let blend = self.blend(mos, finger)?;
        self.check_bias(mos, &blend, None, vds, vsb)?;
        let curve = self.along_vgs(&blend, vds, vsb);
        let context = format!(
            "{}, {vds_label} = {} V, {vsb_label} = {} V",
            self.context(mos, finger),
            decimal(vds),
            decimal(vsb)
        );
        let segment = (0..curve.len() - 1)
            .rev()
            .find(|&index| curve[index].1[ID] <= id_per_um && curve[index + 1].1[ID] >= id_per_um);
        let Some(index) = segment.filter(|_| id_per_um > 0.0) else {
            return Err(self.outside(format!(
                "{context}: I_D = {id_per_um:.4e} A/um is outside the table ({:.4e} to {:.4e} A/um)",
                curve[0].1[ID],
                curve[curve.len() - 1].1[ID]
            )));
        };
        let vgs = self.solve_vgs(
            &blend,
            (curve[index].0, curve[index + 1].0),
            vds,
            vsb,
            id_per_um,
            |values| values[ID],
        );
        Ok(self.point_at(&blend, vgs, vds, vsb))
    }

    /// Diode-connected device, V_DS = V_GS
    pub fn diode(&self, mos: Mos, finger: Finger, id_per_um: f64, vsb: f64) -> Result<Point> {
        let vsb_label = mos.labels()[2];
        let blend = self.blend(mos, finger)?;
        let first = blend.devices[0].0;
        let top = first.dc.vgs.last().min(first.dc.vds.last());
        self.check_bias(mos, &blend, Some(top), top, vsb)?;
        let current = |vgs: f64| blend.dc(vgs, vgs, vsb)[ID];
        let highest = current(top);
        if !(id_per_um > 0.0 && id_per_um <= highest) {
            return Err(self.outside(format!(
                "{}, {vsb_label} = {} V: diode current {id_per_um:.4e} A/um is outside the table (up to {highest:.4e} A/um)",
                self.context(mos, finger),
                decimal(vsb),
            )));
        }
        let (mut low, mut high) = (0.0, top);
        for _ in 0..BISECTION_STEPS {
            let middle = 0.5 * (low + high);
            if current(middle) < id_per_um {
                low = middle;
            } else {
                high = middle;
            }
        }
        let vgs = 0.5 * (low + high);
        Ok(self.point_at(&blend, vgs, vgs, vsb))
    }
}

/// The grid devices around a finger with their weights. The tables at the finger are their
/// weighted means at every bias, and every solve is made on those means, so that a point found
/// by gm/ID or by current is the point that the same finger gives at that V_GS.
struct Blend<'a> {
    finger: Finger,
    devices: Vec<(&'a Device, f64)>,
}

impl Blend<'_> {
    fn vgs_grid(&self) -> &[f64] {
        &self.devices[0].0.dc.vgs.0
    }

    fn dc(&self, vgs: f64, vds: f64, vsb: f64) -> [f64; DC_QUANTITIES] {
        self.mean(|device| device.dc.at(vgs, vds, vsb, &DC_LOG), &DC_LOG)
    }

    /// Noise is characterised at V_DS = 0.3 and 0.9 V only. In saturation it hardly depends on
    /// V_DS, so the nearest end of that range is used outside it.
    fn noise(&self, vgs: f64, vds: f64, vsb: f64) -> [f64; NOISE_QUANTITIES] {
        self.mean(
            |device| device.noise.at(vgs, device.noise.vds.clamp(vds), vsb, &NOISE_LOG),
            &NOISE_LOG,
        )
    }

    fn mean<const N: usize>(&self, at: impl Fn(&Device) -> [f64; N], log: &[bool; N]) -> [f64; N] {
        if let [(device, _)] = self.devices[..] {
            return at(device);
        }
        let each: Vec<([f64; N], f64)> = self.devices.iter().map(|(device, weight)| (at(device), *weight)).collect();
        let mut out = [0.0; N];
        for (quantity, value) in out.iter_mut().enumerate() {
            let pairs: Vec<(f64, f64)> = each.iter().map(|(values, weight)| (*weight, values[quantity])).collect();
            *value = mean(&pairs, log[quantity]);
        }
        out
    }
}

/// gm/ID of interpolated values; not finite where the table has no current
fn ratio(values: &[f64; DC_QUANTITIES]) -> f64 {
    if values[ID] > 0.0 {
        values[GM] / values[ID]
    } else {
        f64::NAN
    }
}

// PASSIVES
/// High-resistance poly of one width, R = head + per_um * L
#[derive(Clone, Copy, Debug, PartialEq)]
pub(crate) struct Resistor {
    pub head: f64,
    pub per_um: f64,
}

/// MIM capacitor, C = ca * (w + dw) * (l + dw)
#[derive(Clone, Copy, Debug, PartialEq)]
pub(crate) struct Mim {
    pub ca: f64, // F/um^2
    pub dw: f64, // um
}

#[derive(Clone, Debug)]
pub(crate) struct PassiveSet {
    pub resistors: Vec<(i32, [Resistor; 4])>, // per temperature, in the order of RES_WIDTHS_UM
    pub mim: Mim,
    pub rows: usize,
}

#[derive(Clone, Debug)]
pub struct Passives {
    pub(crate) corners: [PassiveSet; 3], // in the order of PASSIVE_CORNERS
}

impl Passives {
    pub fn load(dir: &Path) -> Result<Passives> {
        data::load_passives(dir)
    }

    fn corner(&self, corner: PassiveCorner) -> &PassiveSet {
        &self.corners[PASSIVE_CORNERS.iter().position(|c| *c == corner).unwrap()]
    }

    /// Ohms of a `sky130_fd_pr__res_high_po` of a characterised width
    pub fn res_high_po(&self, corner: PassiveCorner, temp_c: i32, width_um: f64, length_um: f64) -> Result<f64> {
        let set = self.corner(corner);
        let Some(width) = RES_WIDTHS_UM.iter().position(|w| (w - width_um).abs() < 1e-6) else {
            bail!(
                "res_high_po: W = {} um is not characterised (0.35, 0.69, 1.41 or 2.85 um)",
                decimal(width_um)
            );
        };
        let Some((_, resistors)) = set.resistors.iter().find(|(t, _)| *t == temp_c) else {
            bail!("res_high_po: {temp_c} C is not characterised (-40, 27 or 125 C)");
        };
        if !(length_um.is_finite() && length_um > 0.0) {
            bail!("res_high_po: L = {} um must be positive", decimal(length_um));
        }
        let resistor = resistors[width];
        Ok(resistor.head + resistor.per_um * length_um)
    }

    /// Farads of a `sky130_fd_pr__cap_mim_m3_1`. The kit's MIM model has no temperature term.
    pub fn mim(&self, corner: PassiveCorner, width_um: f64, length_um: f64) -> Result<f64> {
        if !(width_um.is_finite() && width_um > 0.0 && length_um.is_finite() && length_um > 0.0) {
            bail!(
                "cap_mim_m3_1: W = {} um and L = {} um must be positive",
                decimal(width_um),
                decimal(length_um)
            );
        }
        let mim = self.corner(corner).mim;
        Ok(mim.ca * (width_um + mim.dw) * (length_um + mim.dw))
    }

    pub(crate) fn rows(&self, corner: PassiveCorner) -> usize {
        self.corner(corner).rows
    }
}

// ALL TABLES
pub struct Tables {
    tables: Vec<Table>,
    passives: Passives,
}

impl Tables {
    pub fn load(dir: &Path) -> Result<Tables> {
        let grid = Grid::full();
        let mut names = Vec::new();
        for process in PROCESSES {
            for temp_c in TEMPERATURES {
                names.push((process, temp_c));
            }
        }
        let mut expected: Vec<(String, String)> = names
            .iter()
            .map(|&(process, temp_c)| (table_name(process, temp_c), stamp::grid_stamp(&grid)))
            .collect();
        expected.extend(PASSIVE_CORNERS.map(|corner| (passives_name(corner), stamp::passives_stamp())));
        stamp::check(dir, &expected, &stamp::mend(dir, &grid))?;

        // Each table is read whole before it is sorted into devices, so no more are read at once
        // than there are cores, which bounds the memory at a few hundred MB per core
        let grid = &grid;
        let readers = std::thread::available_parallelism().map_or(1, |n| n.get()).min(names.len());
        let next = AtomicUsize::new(0);
        let slots: Vec<Mutex<Option<Result<Table>>>> = names.iter().map(|_| Mutex::new(None)).collect();
        std::thread::scope(|scope| {
            for _ in 0..readers {
                scope.spawn(|| {
                    loop {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        let Some(&(process, temp_c)) = names.get(index) else { break };
                        *slots[index].lock().unwrap() = Some(Table::load(dir, process, temp_c, grid));
                    }
                });
            }
        });
        let tables = slots
            .into_iter()
            .map(|slot| {
                slot.into_inner()
                    .unwrap_or_else(|_| Some(Err(anyhow!("table reader panicked"))))
                    .unwrap_or_else(|| Err(anyhow!("table reader panicked")))
            })
            .collect::<Result<Vec<Table>>>()?;
        let passives = Passives::load(dir).with_context(|| format!("loading passives from {}", dir.display()))?;
        Ok(Tables { tables, passives })
    }

    pub fn get(&self, process: Process, temp_c: i32) -> Result<&Table> {
        self.tables
            .iter()
            .find(|table| table.process == process && table.temp_c == temp_c)
            .ok_or_else(|| anyhow!("no table for {}", table_name(process, temp_c)))
    }

    pub fn passives(&self) -> &Passives {
        &self.passives
    }

    pub fn tables(&self) -> &[Table] {
        &self.tables
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLOPE: f64 = 0.04; // n kT/q
    const THRESHOLD: f64 = 0.5;
    /// Power of the finger width in the current per um, so that ln W interpolation is exact
    const WIDTH_POWER: f64 = -0.1;

    fn finger(width_um: f64, length_um: f64) -> Finger {
        Finger { width_um, length_um }
    }

    /// EKV-shaped current per um of a device of a finger width and length, and its gm
    fn ekv(finger: Finger, vgs: f64) -> (f64, f64) {
        let half = 0.5 * (vgs - THRESHOLD) / SLOPE;
        let soft = half.exp().ln_1p();
        let sigmoid = 1.0 / (1.0 + (-half).exp());
        let scale = 1e-6 / finger.length_um * finger.width_um.powf(WIDTH_POWER);
        (scale * soft * soft, scale * soft * sigmoid / SLOPE)
    }

    fn synthetic_device(width_um: f64, length_um: f64) -> Device {
        let vgs = steps(0.025, 1.95);
        let mut values = Vec::new();
        for vsb in [0.0, 0.9] {
            for vds in [0.0, 1.95] {
                for &v in &vgs {
                    let (id, gm) = ekv(finger(width_um, length_um), v - 0.1 * vsb);
                    let scale = if vds > 0.0 { 1.0 } else { 0.5 };
                    values.push([
                        id * scale,
                        gm * scale,
                        id / 10.0,
                        gm / 5.0,
                        1e-15 * length_um,
                        2e-16,
                        THRESHOLD + 0.1 * vsb,
                        0.1 + v / 2.0,
                    ]);
                }
            }
        }
        let noise_vgs = steps(0.05, 1.95);
        let flicker = 1e-18 / length_um * width_um.powf(WIDTH_POWER);
        let noise = BiasGrid {
            vgs: Axis(noise_vgs.clone()),
            vds: Axis(vec![0.3, 0.9]),
            vsb: Axis(vec![0.0, 0.9]),
            values: vec![[1e-24, flicker, 1.0]; noise_vgs.len() * 4],
        };
        Device {
            length_um,
            width_um,
            dc: BiasGrid {
                vgs: Axis(vgs),
                vds: Axis(vec![0.0, 1.95]),
                vsb: Axis(vec![0.0, 0.9]),
                values,
            },
            noise,
        }
    }

    fn synthetic() -> Table {
        let devices: Vec<Vec<Device>> = WIDTHS_UM
            .iter()
            .map(|&width| LENGTHS_UM.iter().map(|&length| synthetic_device(width, length)).collect())
            .collect();
        Table {
            name: "tt_27".to_string(),
            process: Process::Tt,
            temp_c: 27,
            nfet: devices.clone(),
            pfet: devices,
            rows: 0,
        }
    }

    fn close(a: f64, b: f64, relative: f64) -> bool {
        (a - b).abs() <= relative * a.abs().max(b.abs())
    }

    #[test]
    fn steps_include_the_stop_value() {
        assert_eq!(steps(0.025, 1.95).len(), 79);
        assert_eq!(steps(0.05, 1.95).len(), 40);
        assert_eq!(steps(0.45, 1.8), vec![0.0, 0.45, 0.9, 1.35, 1.8]);
        assert_eq!(Grid::full().vds().len(), 40);
    }

    #[test]
    fn decimals_are_trimmed() {
        assert_eq!(decimal(0.5), "0.5");
        assert_eq!(decimal(1.0), "1");
        assert_eq!(decimal(0.15000000000000002), "0.15");
        assert_eq!(decimal(-0.00001), "0");
        assert_eq!(table_name(Process::Tt, -40), "tt_m40");
    }

    #[test]
    fn lengths_and_widths_interpolate_in_ln() {
        let table = synthetic();
        for width in [0.42, 0.7, 3.37, 5.0, 9.0] {
            for length in [0.16, 0.6, 1.2, 3.5] {
                let point = table.at_bias(Mos::N, finger(width, length), 0.725, 1.95, 0.0).unwrap();
                let (id, gm) = ekv(finger(width, length), 0.725);
                assert!(close(point.id, id, 1e-9), "{width}/{length}: {} != {id}", point.id);
                assert!(close(point.gm, gm, 1e-9));
                assert!(close(point.cgg, 1e-15 * length, 1e-9));
                assert!(close(point.vth, THRESHOLD, 1e-12));
                assert!(close(point.sfl, 1e-18 / length * width.powf(WIDTH_POWER), 1e-9));
                assert_eq!((point.width_um, point.length_um), (width, length));
            }
        }
    }

    #[test]
    fn the_ln_bracket_weighs_both_neighbours() {
        let grid = [1.0, 2.0, 5.0];
        assert_eq!(bracket(&grid, 2.0), Some(vec![(1, 1.0)]));
        let [(lower, low), (upper, high)] = bracket(&grid, 2f64.sqrt()).unwrap()[..] else {
            panic!("two neighbours expected")
        };
        assert_eq!((lower, upper), (0, 1));
        assert!((low - 0.5).abs() < 1e-12 && (high - 0.5).abs() < 1e-12);
        assert_eq!(bracket(&grid, 5.0), Some(vec![(2, 1.0)]));
        assert_eq!(bracket(&grid, 5.001), None);
        assert_eq!(bracket(&grid, 0.999), None);
        assert_eq!(bracket(&grid, f64::NAN), None);
    }

    #[test]
    fn lengths_outside_the_table_fail() {
        let table = synthetic();
        let error = table.at_bias(Mos::N, finger(1.0, 0.149), 0.7, 1.0, 0.0).unwrap_err().to_string();
        assert_eq!(error, "tt_27 nfet: L = 0.149 um is outside the table (0.15 to 4 um)");
        let error = table.at_gm_id(Mos::P, finger(1.0, 4.01), 10.0, 1.0, 0.0).unwrap_err().to_string();
        assert_eq!(error, "tt_27 pfet: L = 4.01 um is outside the table (0.15 to 4 um)");
        table.at_bias(Mos::N, finger(1.0, 0.15), 0.7, 1.0, 0.0).unwrap();
        table.at_bias(Mos::N, finger(1.0, 4.0), 0.7, 1.0, 0.0).unwrap();
        assert!(table.at_bias(Mos::N, finger(1.0, f64::NAN), 0.7, 1.0, 0.0).is_err());
    }

    #[test]
    fn widths_outside_the_table_fail() {
        let table = synthetic();
        let error = table.at_bias(Mos::N, finger(0.419, 0.5), 0.7, 1.0, 0.0).unwrap_err();
        assert!(error.downcast_ref::<OutsideTable>().is_some());
        assert_eq!(error.to_string(), "tt_27 nfet: W = 0.419 um is outside the table (0.42 to 100 um)");
        let error = table.at_current(Mos::P, finger(100.01, 0.5), 1e-7, 1.0, 0.0).unwrap_err().to_string();
        assert_eq!(error, "tt_27 pfet: W = 100.01 um is outside the table (0.42 to 100 um)");
        table.at_bias(Mos::N, finger(0.42, 0.5), 0.7, 1.0, 0.0).unwrap();
        table.at_bias(Mos::P, finger(100.0, 0.5), 0.7, 1.0, 0.0).unwrap();
        assert!(table.diode(Mos::N, finger(f64::NAN, 0.5), 1e-7, 0.0).is_err());
    }

    #[test]
    fn gm_id_holds_between_lengths_and_widths() {
        let table = synthetic();
        for target in [5.0, 12.0, 20.0] {
            let point = table.at_gm_id(Mos::N, finger(1.5, 0.6), target, 1.95, 0.0).unwrap();
            assert!(close(point.gm_id(), target, 1e-6), "{} != {target}", point.gm_id());
            let (id, gm) = ekv(finger(1.5, 0.6), point.vgs);
            assert!(close(point.id, id, 1e-2), "{} != {id}", point.id);
            assert!(close(point.gm, gm, 1e-2));
        }
        let error = table.at_gm_id(Mos::N, finger(1.0, 0.6), 26.0, 1.95, 0.0).unwrap_err().to_string();
        let context = "tt_27 nfet W = 1 um, L = 0.6 um, V_DS = 1.95 V, V_SB = 0 V";
        assert!(error.contains(&format!("{context}: gm/ID = 26 /V is above the peak")), "{error}");
    }

    #[test]
    fn current_and_diode_solve_for_the_gate() {
        let table = synthetic();
        let unit = finger(2.0, 1.0);
        let point = table.at_current(Mos::N, unit, 2e-7, 1.95, 0.0).unwrap();
        assert!(close(point.id, 2e-7, 1e-6));
        let (id, _) = ekv(unit, point.vgs);
        assert!(close(id, 2e-7, 1e-2), "{id}");
        let shifted = table.at_current(Mos::N, unit, 2e-7, 1.95, 0.45).unwrap();
        assert!(shifted.vgs > point.vgs);
        let narrow = table.at_current(Mos::N, finger(0.42, 1.0), 2e-7, 1.95, 0.0).unwrap();
        assert!(narrow.vgs < point.vgs, "a narrower finger carries more per um");
        let error = table.at_current(Mos::N, unit, 1.0, 1.95, 0.0).unwrap_err().to_string();
        assert!(error.contains("I_D = 1.0000e0 A/um is outside the table"), "{error}");
        let diode = table.diode(Mos::P, unit, 2e-7, 0.0).unwrap();
        assert!(close(diode.id, 2e-7, 1e-6));
        assert_eq!(diode.vgs, diode.vds);
    }

    #[test]
    fn point_figures_of_merit() {
        let point = Point {
            length_um: 1.0,
            width_um: 2.0,
            vgs: 0.7,
            vds: 0.9,
            vsb: 0.0,
            temp_c: 26.85,
            id: 1e-6,
            gm: 2e-5,
            gds: 1e-7,
            gmb: 4e-6,
            cgg: 1e-15,
            cgd: 1e-16,
            vth: 0.5,
            vdsat: 0.1,
            sth: 4.0 * BOLTZMANN * 300.0 * 2e-5 * 0.8,
            sfl: 1e-20,
            flicker_exponent: 1.0,
        };
        assert!(close(point.gm_id(), 20.0, 1e-12));
        assert!(close(point.gm_gds(), 200.0, 1e-12));
        assert!(close(point.ft(), 2e-5 / (2.0 * std::f64::consts::PI * 1e-15), 1e-12));
        assert!(close(point.gamma(), 0.8, 1e-12));
        assert!(close(point.flicker(100.0), 1e-22, 1e-12));
    }
}
