pub mod data;
pub mod deck;
pub mod run;
pub mod stamp;

use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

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
pub const TABLE_WIDTH_UM: f64 = 5.0;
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
/// Bias grid of a transistor deck. Sweeps start at 0 V and include their stop value.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub lengths_um: Vec<f64>,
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
            vgs_step: 0.025,
            vgs_stop: 1.95,
            vds_step: 0.05,
            vds_stop: 1.95,
            vsb: vec![0.0, 0.3, 0.6, 0.9, 1.2],
            noise_vgs_step: 0.05,
            noise_vds: vec![0.3, 0.9],
        }
    }

    /// Reduced grid of the committed test tables: one length, two body biases, a coarse V_DS step
    pub fn slice() -> Grid {
        Grid {
            lengths_um: vec![0.5],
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
// Length steps are taken in ln L. Where a neighbour is zero or negative the value is used as is.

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

/// Tables of one device type at one length
#[derive(Clone, Debug)]
pub(crate) struct Device {
    pub length_um: f64,
    pub dc: BiasGrid<DC_QUANTITIES>,
    pub noise: BiasGrid<NOISE_QUANTITIES>,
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
/// One process and temperature, both device types
#[derive(Clone, Debug)]
pub struct Table {
    pub(crate) name: String,
    pub(crate) process: Process,
    pub(crate) temp_c: i32,
    pub(crate) nfet: Vec<Device>,
    pub(crate) pfet: Vec<Device>,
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
        self.devices(mos).iter().map(|device| device.length_um).collect()
    }

    pub fn load(dir: &Path, process: Process, temp_c: i32, grid: &Grid) -> Result<Table> {
        data::load_table(dir, process, temp_c, grid)
    }

    fn devices(&self, mos: Mos) -> &[Device] {
        match mos {
            Mos::N => &self.nfet,
            Mos::P => &self.pfet,
        }
    }

    /// Grid lengths on either side of a length, with the fraction of the way in ln L
    fn neighbours(&self, mos: Mos, length_um: f64) -> Result<Vec<(&Device, f64)>> {
        let devices = self.devices(mos);
        let first = devices[0].length_um;
        let last = devices[devices.len() - 1].length_um;
        let tolerance = 1e-9;
        if !length_um.is_finite() || length_um < first - tolerance || length_um > last + tolerance {
            return Err(self.outside(format!(
                "{} {}: L = {} um is outside the table ({} to {} um)",
                self.name,
                mos.name(),
                decimal(length_um),
                decimal(first),
                decimal(last)
            )));
        }
        if let Some(device) = devices
            .iter()
            .find(|device| (device.length_um - length_um).abs() <= tolerance)
        {
            return Ok(vec![(device, 1.0)]);
        }
        let upper = devices.partition_point(|device| device.length_um < length_um);
        let (lower, upper) = (&devices[upper - 1], &devices[upper]);
        let fraction = (length_um / lower.length_um).ln() / (upper.length_um / lower.length_um).ln();
        Ok(vec![(lower, 1.0 - fraction), (upper, fraction)])
    }

    fn outside(&self, text: String) -> anyhow::Error {
        OutsideTable {
            table: self.name.clone(),
            text,
        }
        .into()
    }

    fn context(&self, mos: Mos, device: &Device) -> String {
        format!("{} {} L = {} um", self.name, mos.name(), decimal(device.length_um))
    }

    fn check_bias(&self, mos: Mos, device: &Device, vgs: Option<f64>, vds: f64, vsb: f64) -> Result<()> {
        let [vgs_label, vds_label, vsb_label] = mos.labels();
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
                    self.context(mos, device),
                    decimal(value),
                    axis.range()
                )));
            }
        }
        Ok(())
    }

    /// Operating point at a grid length
    fn point_at(&self, device: &Device, vgs: f64, vds: f64, vsb: f64) -> Point {
        let dc = device.dc.at(vgs, vds, vsb, &DC_LOG);
        // Noise is characterised at V_DS = 0.3 and 0.9 V only. In saturation it hardly depends on
        // V_DS, so the nearest end of that range is used outside it.
        let noise_vds = device.noise.vds.clamp(vds);
        let noise = device.noise.at(vgs, noise_vds, vsb, &NOISE_LOG);
        Point {
            length_um: device.length_um,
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

    /// Current and gm/ID along the V_GS grid at one length, V_DS and V_SB
    fn along_vgs(&self, device: &Device, vds: f64, vsb: f64) -> Vec<(f64, [f64; DC_QUANTITIES])> {
        device
            .dc
            .vgs
            .0
            .iter()
            .map(|&vgs| (vgs, device.dc.at(vgs, vds, vsb, &DC_LOG)))
            .collect()
    }

    /// V_GS between two grid values where `quantity` of the interpolated tables equals `target`.
    /// The quantity must be at or above the target at `lower` and at or below it at `upper`,
    /// or the other way round.
    fn solve_vgs(
        &self,
        device: &Device,
        (lower, upper): (f64, f64),
        vds: f64,
        vsb: f64,
        target: f64,
        quantity: impl Fn(&[f64; DC_QUANTITIES]) -> f64,
    ) -> f64 {
        let value = |vgs: f64| quantity(&device.dc.at(vgs, vds, vsb, &DC_LOG)) - target;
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

    /// Blends the points found at the neighbouring grid lengths
    fn blend(&self, length_um: f64, points: &[(Point, f64)]) -> Point {
        let field = |get: fn(&Point) -> f64, log: bool| {
            let pairs: Vec<(f64, f64)> = points.iter().map(|(point, weight)| (*weight, get(point))).collect();
            mean(&pairs, log)
        };
        let first = points[0].0;
        Point {
            length_um,
            vgs: field(|p| p.vgs, false),
            vds: first.vds,
            vsb: first.vsb,
            temp_c: first.temp_c,
            id: field(|p| p.id, true),
            gm: field(|p| p.gm, true),
            gds: field(|p| p.gds, true),
            gmb: field(|p| p.gmb, true),
            cgg: field(|p| p.cgg, true),
            cgd: field(|p| p.cgd, false),
            vth: field(|p| p.vth, false),
            vdsat: field(|p| p.vdsat, false),
            sth: field(|p| p.sth, true),
            sfl: field(|p| p.sfl, true),
            flicker_exponent: field(|p| p.flicker_exponent, false),
        }
    }

    fn each_length(&self, mos: Mos, length_um: f64, find: impl Fn(&Device) -> Result<Point>) -> Result<Point> {
        let mut points = Vec::new();
        for (device, weight) in self.neighbours(mos, length_um)? {
            points.push((find(device)?, weight));
        }
        Ok(self.blend(length_um, &points))
    }

    pub fn at_bias(&self, mos: Mos, length_um: f64, vgs: f64, vds: f64, vsb: f64) -> Result<Point> {
        self.each_length(mos, length_um, |device| {
            self.check_bias(mos, device, Some(vgs), vds, vsb)?;
            Ok(self.point_at(device, vgs, vds, vsb))
        })
    }

    pub fn at_gm_id(&self, mos: Mos, length_um: f64, gm_id: f64, vds: f64, vsb: f64) -> Result<Point> {
        let [vgs_label, vds_label, vsb_label] = mos.labels();
        self.each_length(mos, length_um, |device| {
            self.check_bias(mos, device, None, vds, vsb)?;
            let curve: Vec<(f64, f64)> = self
                .along_vgs(device, vds, vsb)
                .into_iter()
                .map(|(vgs, values)| (vgs, ratio(&values)))
                .collect();
            let context = format!(
                "{}, {vds_label} = {} V, {vsb_label} = {} V",
                self.context(mos, device),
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
                self.solve_vgs(device, (curve[index].0, curve[index + 1].0), vds, vsb, gm_id, ratio)
            };
            Ok(self.point_at(device, vgs, vds, vsb))
        })
    }

    pub fn at_current(&self, mos: Mos, length_um: f64, id_per_um: f64, vds: f64, vsb: f64) -> Result<Point> {
        let [_, vds_label, vsb_label] = mos.labels();
        self.each_length(mos, length_um, |device| {
            self.check_bias(mos, device, None, vds, vsb)?;
            let curve = self.along_vgs(device, vds, vsb);
            let context = format!(
                "{}, {vds_label} = {} V, {vsb_label} = {} V",
                self.context(mos, device),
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
                device,
                (curve[index].0, curve[index + 1].0),
                vds,
                vsb,
                id_per_um,
                |values| values[ID],
            );
            Ok(self.point_at(device, vgs, vds, vsb))
        })
    }

    /// Diode-connected device, V_DS = V_GS
    pub fn diode(&self, mos: Mos, length_um: f64, id_per_um: f64, vsb: f64) -> Result<Point> {
        let vsb_label = mos.labels()[2];
        self.each_length(mos, length_um, |device| {
            let top = device.dc.vgs.last().min(device.dc.vds.last());
            self.check_bias(mos, device, Some(top), top, vsb)?;
            let current = |vgs: f64| device.dc.at(vgs, vgs, vsb, &DC_LOG)[ID];
            let highest = current(top);
            if !(id_per_um > 0.0 && id_per_um <= highest) {
                return Err(self.outside(format!(
                    "{}, {vsb_label} = {} V: diode current {id_per_um:.4e} A/um is outside the table (up to {highest:.4e} A/um)",
                    self.context(mos, device),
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
            Ok(self.point_at(device, vgs, vgs, vsb))
        })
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

        let grid = &grid;
        let loaded: Vec<Result<Table>> = std::thread::scope(|scope| {
            let handles: Vec<_> = names
                .iter()
                .map(|&(process, temp_c)| scope.spawn(move || Table::load(dir, process, temp_c, grid)))
                .collect();
            handles
                .into_iter()
                .map(|handle| handle.join().unwrap_or_else(|_| Err(anyhow!("table reader panicked"))))
                .collect()
        });
        let tables = loaded.into_iter().collect::<Result<Vec<Table>>>()?;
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

    /// EKV-shaped current per um of a device of length L, and its gm
    fn ekv(length_um: f64, vgs: f64) -> (f64, f64) {
        let half = 0.5 * (vgs - THRESHOLD) / SLOPE;
        let soft = half.exp().ln_1p();
        let sigmoid = 1.0 / (1.0 + (-half).exp());
        let scale = 1e-6 / length_um;
        (scale * soft * soft, scale * soft * sigmoid / SLOPE)
    }

    fn synthetic() -> Table {
        let vgs = steps(0.025, 1.95);
        let devices = LENGTHS_UM
            .iter()
            .map(|&length_um| {
                let mut values = Vec::new();
                for vsb in [0.0, 0.9] {
                    for vds in [0.0, 1.95] {
                        for &v in &vgs {
                            let (id, gm) = ekv(length_um, v - 0.1 * vsb);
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
                let noise = BiasGrid {
                    vgs: Axis(noise_vgs.clone()),
                    vds: Axis(vec![0.3, 0.9]),
                    vsb: Axis(vec![0.0, 0.9]),
                    values: vec![[1e-24, 1e-18 / length_um, 1.0]; noise_vgs.len() * 4],
                };
                Device {
                    length_um,
                    dc: BiasGrid {
                        vgs: Axis(vgs.clone()),
                        vds: Axis(vec![0.0, 1.95]),
                        vsb: Axis(vec![0.0, 0.9]),
                        values,
                    },
                    noise,
                }
            })
            .collect::<Vec<_>>();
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
    fn lengths_interpolate_in_ln_l() {
        let table = synthetic();
        for length in [0.16, 0.6, 1.2, 3.5] {
            let point = table.at_bias(Mos::N, length, 0.725, 1.95, 0.0).unwrap();
            let (id, gm) = ekv(length, 0.725);
            assert!(close(point.id, id, 1e-9), "L = {length}: {} != {id}", point.id);
            assert!(close(point.gm, gm, 1e-9));
            assert!(close(point.cgg, 1e-15 * length, 1e-9));
            assert!(close(point.vth, THRESHOLD, 1e-12));
            assert!(close(point.sfl, 1e-18 / length, 1e-9));
            assert_eq!(point.length_um, length);
        }
    }

    #[test]
    fn lengths_outside_the_table_fail() {
        let table = synthetic();
        let error = table.at_bias(Mos::N, 0.149, 0.7, 1.0, 0.0).unwrap_err().to_string();
        assert_eq!(error, "tt_27 nfet: L = 0.149 um is outside the table (0.15 to 4 um)");
        let error = table.at_gm_id(Mos::P, 4.01, 10.0, 1.0, 0.0).unwrap_err().to_string();
        assert_eq!(error, "tt_27 pfet: L = 4.01 um is outside the table (0.15 to 4 um)");
        table.at_bias(Mos::N, 0.15, 0.7, 1.0, 0.0).unwrap();
        table.at_bias(Mos::N, 4.0, 0.7, 1.0, 0.0).unwrap();
        assert!(table.at_bias(Mos::N, f64::NAN, 0.7, 1.0, 0.0).is_err());
    }

    #[test]
    fn gm_id_holds_between_lengths() {
        let table = synthetic();
        for target in [5.0, 12.0, 20.0] {
            let point = table.at_gm_id(Mos::N, 0.6, target, 1.95, 0.0).unwrap();
            assert!(close(point.gm_id(), target, 1e-6), "{} != {target}", point.gm_id());
            let (id, gm) = ekv(0.6, point.vgs);
            assert!(close(point.id, id, 1e-2), "{} != {id}", point.id);
            assert!(close(point.gm, gm, 1e-2));
        }
        let error = table.at_gm_id(Mos::N, 0.6, 26.0, 1.95, 0.0).unwrap_err().to_string();
        assert!(error.contains("tt_27 nfet L = 0.5 um, V_DS = 1.95 V, V_SB = 0 V: gm/ID = 26 /V is above the peak"));
    }

    #[test]
    fn current_and_diode_solve_for_the_gate() {
        let table = synthetic();
        let point = table.at_current(Mos::N, 1.0, 2e-7, 1.95, 0.0).unwrap();
        assert!(close(point.id, 2e-7, 1e-6));
        let (id, _) = ekv(1.0, point.vgs);
        assert!(close(id, 2e-7, 1e-2), "{id}");
        let shifted = table.at_current(Mos::N, 1.0, 2e-7, 1.95, 0.45).unwrap();
        assert!(shifted.vgs > point.vgs);
        let error = table.at_current(Mos::N, 1.0, 1.0, 1.95, 0.0).unwrap_err().to_string();
        assert!(error.contains("I_D = 1.0000e0 A/um is outside the table"), "{error}");
        let diode = table.diode(Mos::P, 1.0, 2e-7, 0.0).unwrap();
        assert!(close(diode.id, 2e-7, 1e-6));
        assert_eq!(diode.vgs, diode.vds);
    }

    #[test]
    fn point_figures_of_merit() {
        let point = Point {
            length_um: 1.0,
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
