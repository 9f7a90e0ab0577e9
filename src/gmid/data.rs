use super::deck::{
    DC_FILE, MIM_FILE, NOISE_FILE, RES_FILE, dc_vector, grid_devices, mim_vector, noise_vector, res_vector,
};
use super::stamp;
use super::{
    BiasGrid, CGD, CGG, DC_QUANTITIES, Device, EXPONENT, Finger, GDS, GM, GMB, Grid, ID, MIM_SIDES_UM, Mim, Mos,
    NOISE_FREQUENCIES_HZ, NOISE_QUANTITIES, PASSIVE_CORNERS, PassiveSet, Passives, Process, RES_LENGTHS_UM,
    RES_WIDTHS_UM, Resistor, SFL, STH, TEMPERATURES, Table, VDSAT, VTH, decimal, passives_name, table_name,
};
use anyhow::{Context, Result, bail};
use std::collections::HashMap;
use std::io::BufRead;
use std::path::{Path, PathBuf};

/// Output of `wrdata` with `wr_vecnames` and `wr_singlescale`: one header line, then rows
#[derive(Debug)]
pub struct WrData {
    pub path: PathBuf,
    pub names: Vec<String>,
    pub values: Vec<f64>, // row after row
    columns: HashMap<String, usize>,
}

impl WrData {
    /// Reads a file line by line, so that a table of some 300 MB is never held as text; a name ending in
    /// .gz is read through gzip
    pub fn read(path: &Path) -> Result<WrData> {
        let file = std::fs::File::open(path).with_context(|| format!("reading {}", path.display()))?;
        let reader: Box<dyn BufRead> = if path.extension().is_some_and(|ext| ext == "gz") {
            Box::new(std::io::BufReader::new(flate2::read::GzDecoder::new(file)))
        } else {
            Box::new(std::io::BufReader::new(file))
        };
        let mut failure = None;
        let lines = reader
            .lines()
            .map_while(|line| line.map_err(|error| failure = Some(error)).ok());
        let data = WrData::from_lines(path, lines);
        match failure {
            Some(error) => Err(error).with_context(|| format!("reading {}", path.display())),
            None => data,
        }
    }

    pub fn parse(path: &Path, text: &str) -> Result<WrData> {
        WrData::from_lines(path, text.lines())
    }

    fn from_lines<S: AsRef<str>>(path: &Path, lines: impl Iterator<Item = S>) -> Result<WrData> {
        let mut lines = lines.enumerate().filter(|(_, line)| !line.as_ref().trim().is_empty());
        let Some((_, header)) = lines.next() else {
            bail!("{}: empty file", path.display());
        };
        let header = header.as_ref();
        let names: Vec<String> = header.split_ascii_whitespace().map(str::to_string).collect();
        if names.iter().any(|name| name.parse::<f64>().is_ok()) {
            bail!("{}:1: no header line of vector names", path.display());
        }
        let mut columns = HashMap::new();
        for (index, name) in names.iter().enumerate() {
            columns.entry(name.clone()).or_insert(index);
        }
        let mut values = Vec::new();
        for (number, line) in lines {
            let fields: Vec<&str> = line.as_ref().split_ascii_whitespace().collect();
            if fields.len() != names.len() {
                bail!(
                    "{}:{}: {} values where the header names {}",
                    path.display(),
                    number + 1,
                    fields.len(),
                    names.len()
                );
            }
            for (field, name) in fields.iter().zip(&names) {
                match field.parse::<f64>() {
                    Ok(value) if value.is_finite() => values.push(value),
                    _ => bail!(
                        "{}:{}: '{field}' in column {name} is not a finite number",
                        path.display(),
                        number + 1
                    ),
                }
            }
        }
        if values.is_empty() {
            bail!("{}: no data rows", path.display());
        }
        Ok(WrData {
            path: path.to_path_buf(),
            names,
            values,
            columns,
        })
    }

    pub fn rows(&self) -> usize {
        self.values.len() / self.names.len()
    }

    pub fn column(&self, name: &str) -> Result<usize> {
        self.columns
            .get(name)
            .copied()
            .with_context(|| format!("{}: no column {name}", self.path.display()))
    }

    pub fn get(&self, row: usize, column: usize) -> f64 {
        self.values[row * self.names.len() + column]
    }

    /// Line of the file that holds a row, counting the header as line 1
    fn line(&self, row: usize) -> String {
        format!("{}:{}", self.path.display(), row + 2)
    }
}

/// Position of a bias on a grid axis, allowing for the rounding of ngspice's sweep values
fn position(axis: &[f64], value: f64) -> Option<usize> {
    axis.iter().position(|grid| (grid - value).abs() < 1e-5)
}

/// Row of each grid point among `rows`, V_GS running fastest; every point must appear exactly once
fn place(
    data: &WrData,
    rows: &[usize],
    axes: [&[f64]; 3],
    bias: impl Fn(usize) -> [f64; 3],
    labels: [&str; 3],
) -> Result<Vec<usize>> {
    let size = axes.iter().map(|axis| axis.len()).product();
    let mut placed = vec![usize::MAX; size];
    for &row in rows {
        let values = bias(row);
        let mut index = [0; 3];
        for axis in 0..3 {
            index[axis] = position(axes[axis], values[axis]).with_context(|| {
                format!(
                    "{}: {} = {} V is not on the grid",
                    data.line(row),
                    labels[axis],
                    decimal(values[axis])
                )
            })?;
        }
        let slot = (index[2] * axes[1].len() + index[1]) * axes[0].len() + index[0];
        if placed[slot] != usize::MAX {
            bail!("{}: repeats the bias of line {}", data.line(row), placed[slot] + 2);
        }
        placed[slot] = row;
    }
    if let Some(slot) = placed.iter().position(|row| *row == usize::MAX) {
        let vgs = slot % axes[0].len();
        let vds = slot / axes[0].len() % axes[1].len();
        let vsb = slot / axes[0].len() / axes[1].len();
        bail!(
            "{}: incomplete table, no row for {} = {} V, {} = {} V, {} = {} V",
            data.path.display(),
            labels[0],
            decimal(axes[0][vgs]),
            labels[1],
            decimal(axes[1][vds]),
            labels[2],
            decimal(axes[2][vsb])
        );
    }
    Ok(placed)
}

// TRANSISTOR TABLES
fn dc_grids(data: &WrData, grid: &Grid) -> Result<Vec<(Mos, Finger, BiasGrid<DC_QUANTITIES>)>> {
    let (g, d, b) = (data.column("g")?, data.column("d")?, data.column("b")?);
    let axes = [grid.vgs(), grid.vds(), grid.vsb.clone()];
    let all: Vec<usize> = (0..data.rows()).collect();
    let rows = place(
        data,
        &all,
        [&axes[0], &axes[1], &axes[2]],
        |row| [data.get(row, g), data.get(row, d), -data.get(row, b)],
        ["V_GS", "V_DS", "V_SB"],
    )?;
    let mut out = Vec::new();
    for (mos, finger) in grid_devices(grid) {
        let column = |parameter: &str| data.column(&dc_vector(mos, finger, parameter));
        let [id, gm, gds, gmbs, vth, vdsat, cgg, cgd, cgso, cgdo, cgbo] = [
            column("id")?,
            column("gm")?,
            column("gds")?,
            column("gmbs")?,
            column("vth")?,
            column("vdsat")?,
            column("cgg")?,
            column("cgd")?,
            column("cgso")?,
            column("cgdo")?,
            column("cgbo")?,
        ];
        let mut values = Vec::with_capacity(rows.len());
        for &row in &rows {
            let raw = |column: usize| data.get(row, column);
            let mut point = [0.0; DC_QUANTITIES];
            point[ID] = raw(id);
            point[GM] = raw(gm);
            point[GDS] = raw(gds);
            point[GMB] = raw(gmbs);
            point[CGG] = raw(cgg) + raw(cgso) + raw(cgdo) + raw(cgbo);
            point[CGD] = raw(cgdo) - raw(cgd);
            for quantity in [ID, GM, GDS, GMB, CGG, CGD] {
                point[quantity] /= finger.width_um;
            }
            point[VTH] = raw(vth);
            point[VDSAT] = raw(vdsat);
            values.push(point);
        }
        out.push((mos, finger, BiasGrid::on(&axes, values)));
    }
    Ok(out)
}

fn noise_grids(data: &WrData, grid: &Grid) -> Result<Vec<(Mos, Finger, BiasGrid<NOISE_QUANTITIES>)>> {
    let frequency = data.column("frequency")?;
    let bias = [
        data.column("bias_vgs")?,
        data.column("bias_vds")?,
        data.column("bias_vsb")?,
    ];
    let axes = [grid.noise_vgs(), grid.noise_vds.clone(), grid.vsb.clone()];
    let labels = ["V_GS", "V_DS", "V_SB"];
    let mut placed = Vec::new();
    for target in NOISE_FREQUENCIES_HZ {
        let rows: Vec<usize> = (0..data.rows())
            .filter(|row| ((data.get(*row, frequency) - target) / target).abs() < 1e-6)
            .collect();
        if rows.is_empty() {
            bail!("{}: no rows at {} Hz", data.path.display(), decimal(target));
        }
        let bias = |row: usize| bias.map(|column| data.get(row, column));
        placed.push(place(data, &rows, [&axes[0], &axes[1], &axes[2]], bias, labels)?);
    }
    if placed.iter().map(Vec::len).sum::<usize>() != data.rows() {
        bail!(
            "{}: rows at frequencies other than {} and {} Hz",
            data.path.display(),
            decimal(NOISE_FREQUENCIES_HZ[0]),
            decimal(NOISE_FREQUENCIES_HZ[1])
        );
    }
    let octaves = (NOISE_FREQUENCIES_HZ[1] / NOISE_FREQUENCIES_HZ[0]).ln();
    let mut out = Vec::new();
    for (mos, finger) in grid_devices(grid) {
        let thermal_name = noise_vector(mos, finger, "id");
        let flicker_name = noise_vector(mos, finger, "1overf");
        let (thermal, flicker) = (data.column(&thermal_name)?, data.column(&flicker_name)?);
        let mut values = Vec::with_capacity(placed[0].len());
        for (&row_low, &row_high) in placed[0].iter().zip(&placed[1]) {
            // ngspice gives V/sqrt(Hz) at the 1 ohm sum, so the square is A^2/Hz
            let sth = data.get(row_high, thermal).powi(2);
            let flicker_low = data.get(row_low, flicker).powi(2);
            let flicker_high = data.get(row_high, flicker).powi(2);
            let exponent = if flicker_low > 0.0 && flicker_high > 0.0 {
                (flicker_low / flicker_high).ln() / octaves
            } else if flicker_low == 0.0 && flicker_high == 0.0 {
                1.0
            } else {
                bail!("{}: {flicker_name} is zero at one frequency only", data.line(row_low));
            };
            let sfl = flicker_low * NOISE_FREQUENCIES_HZ[0].powf(exponent);
            let mut point = [0.0; NOISE_QUANTITIES];
            point[STH] = sth / finger.width_um;
            point[SFL] = sfl / finger.width_um;
            point[EXPONENT] = exponent;
            values.push(point);
        }
        out.push((mos, finger, BiasGrid::on(&axes, values)));
    }
    Ok(out)
}

/// A table file of a stamped deck folder, plain or as its gzip file, which a failed or interrupted run
/// can leave out
pub fn read_table(path: &Path, mend: &str) -> Result<WrData> {
    let compressed = super::run::compressed_path(path);
    match (path.is_file(), compressed.is_file()) {
        (true, true) => bail!(
            "{} and {} are both there, so the folder holds two runs; {mend}",
            path.display(),
            compressed.display()
        ),
        (true, false) => WrData::read(path),
        (false, true) => WrData::read(&compressed),
        (false, false) => bail!("{}: missing table file; {mend}", path.display()),
    }
}

pub fn load_table(dir: &Path, process: Process, temp_c: i32, grid: &Grid) -> Result<Table> {
    let name = table_name(process, temp_c);
    let mend = stamp::mend(dir, grid);
    stamp::check(dir, &[(name.clone(), stamp::grid_stamp(grid))], &mend)?;
    let folder = dir.join(&name);
    let dc = read_table(&folder.join(DC_FILE), &mend)?;
    let noise = read_table(&folder.join(NOISE_FILE), &mend)?;
    let rows = dc.rows() + noise.rows();
    let dc_grids = dc_grids(&dc, grid)?;
    let noise_grids = noise_grids(&noise, grid)?;
    drop((dc, noise));
    if grid.lengths_um.is_empty() || grid.widths_um.is_empty() {
        bail!("{}: the grid has no lengths or no widths", folder.display());
    }
    let family = || -> Vec<Vec<Device>> { grid.widths_um.iter().map(|_| Vec::new()).collect() };
    let (mut nfet, mut pfet) = (family(), family());
    for ((mos, finger, dc), (_, _, noise)) in dc_grids.into_iter().zip(noise_grids) {
        let device = Device {
            length_um: finger.length_um,
            width_um: finger.width_um,
            dc,
            noise,
        };
        let width = grid.widths_um.iter().position(|w| *w == finger.width_um).unwrap();
        match mos {
            Mos::N => nfet[width].push(device),
            Mos::P => pfet[width].push(device),
        }
    }
    Ok(Table {
        name,
        process,
        temp_c,
        nfet,
        pfet,
        rows,
    })
}

// PASSIVES
/// Row of each temperature, every one exactly once
fn temperature_rows(data: &WrData) -> Result<Vec<usize>> {
    let column = data.column("temperature")?;
    let mut rows = Vec::new();
    for temp_c in TEMPERATURES {
        let found: Vec<usize> = (0..data.rows())
            .filter(|row| (data.get(*row, column) - temp_c as f64).abs() < 1e-6)
            .collect();
        if found.len() != 1 {
            bail!(
                "{}: {} rows at {temp_c} C, expected one",
                data.path.display(),
                found.len()
            );
        }
        rows.push(found[0]);
    }
    if data.rows() != TEMPERATURES.len() {
        bail!(
            "{}: {} rows, expected one for each of -40, 27 and 125 C",
            data.path.display(),
            data.rows()
        );
    }
    Ok(rows)
}

fn positive(data: &WrData, row: usize, name: &str) -> Result<f64> {
    let value = data.get(row, data.column(name)?);
    if value <= 0.0 {
        bail!("{}: {name} = {value:e} must be positive", data.line(row));
    }
    Ok(value)
}

fn passive_set(dir: &Path, mend: &str) -> Result<PassiveSet> {
    let res = read_table(&dir.join(RES_FILE), mend)?;
    let mim = read_table(&dir.join(MIM_FILE), mend)?;
    let mut resistors = Vec::new();
    for (temp_c, row) in TEMPERATURES.into_iter().zip(temperature_rows(&res)?) {
        let mut widths = [Resistor { head: 0.0, per_um: 0.0 }; 4];
        for (resistor, width) in widths.iter_mut().zip(RES_WIDTHS_UM) {
            let [short, long] = RES_LENGTHS_UM;
            let r_short = positive(&res, row, &res_vector(width, short))?;
            let r_long = positive(&res, row, &res_vector(width, long))?;
            let per_um = (r_long - r_short) / (long - short);
            *resistor = Resistor {
                head: r_short - per_um * short,
                per_um,
            };
        }
        resistors.push((temp_c, widths));
    }
    let rows = temperature_rows(&mim)?;
    let nominal = rows[TEMPERATURES.iter().position(|t| *t == 27).unwrap()];
    let [small, large] = MIM_SIDES_UM;
    let root_small = positive(&mim, nominal, &mim_vector(small))?.sqrt();
    let root_large = positive(&mim, nominal, &mim_vector(large))?.sqrt();
    let root_ca = (root_large - root_small) / (large - small);
    if root_ca <= 0.0 {
        bail!(
            "{}: the larger MIM square has the smaller capacitance",
            mim.path.display()
        );
    }
    Ok(PassiveSet {
        resistors,
        mim: Mim {
            ca: root_ca * root_ca,
            dw: root_small / root_ca - small,
        },
        rows: res.rows() + mim.rows(),
    })
}

pub fn load_passives(dir: &Path) -> Result<Passives> {
    let mend = stamp::mend(dir, &Grid::full());
    let expected = PASSIVE_CORNERS.map(|corner| (passives_name(corner), stamp::passives_stamp()));
    stamp::check(dir, &expected, &mend)?;
    let [typ, low, high] = PASSIVE_CORNERS.map(|corner| passive_set(&dir.join(passives_name(corner)), &mend));
    Ok(Passives {
        corners: [typ?, low?, high?],
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::run::{compress, compressed_path};

    const TEXT: &str = " v-sweep  @m.x[id]  @m.x[gm]\n 0.0  1.5e-6  2.0e-5\n 0.1  3.5e-6  4.0e-5\n";

    fn scratch(test: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("brusize-tables-{}-{test}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn a_compressed_table_reads_as_the_plain_one() {
        let dir = scratch("compressed");
        let path = dir.join("dc.txt");
        std::fs::write(&path, TEXT).unwrap();
        let plain = read_table(&path, "mend").unwrap();
        compress(&path).unwrap();
        assert!(!path.exists() && compressed_path(&path).is_file());
        let unpacked = read_table(&path, "mend").unwrap();
        assert_eq!(unpacked.names, plain.names);
        assert_eq!(unpacked.values, plain.values);
        assert_eq!(unpacked.values, [0.0, 1.5e-6, 2.0e-5, 0.1, 3.5e-6, 4.0e-5]);
    }

    #[test]
    fn two_copies_a_garbled_gzip_or_none_fail() {
        let dir = scratch("refused");
        let path = dir.join("dc.txt");
        std::fs::write(&path, TEXT).unwrap();
        std::fs::write(compressed_path(&path), b"not gzip at all").unwrap();
        let both = format!("{:#}", read_table(&path, "mend").unwrap_err());
        assert!(both.contains("are both there") && both.ends_with("mend"), "{both}");

        std::fs::remove_file(&path).unwrap();
        let garbled = format!("{:#}", read_table(&path, "mend").unwrap_err());
        assert!(garbled.contains("dc.txt.gz"), "{garbled}");

        std::fs::remove_file(compressed_path(&path)).unwrap();
        let missing = format!("{:#}", read_table(&path, "mend").unwrap_err());
        assert!(missing.contains("missing table file; mend"), "{missing}");
    }
}
