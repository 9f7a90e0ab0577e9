use anyhow::Result;
use brusize::gmid::data::WrData;
use brusize::gmid::deck::{self, Deck};
use brusize::gmid::run::{run_decks, run_tables};
use brusize::gmid::stamp::STAMP_FILE;
use brusize::gmid::{Finger, Grid, Mos, PassiveCorner, Passives, Point, Process, Table, Tables};
use std::path::{Path, PathBuf};

fn slice_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gmid_slice")
}

fn slice() -> Table {
    Table::load(&slice_dir(), Process::Tt, 27, &Grid::slice()).unwrap()
}

/// A finger of the slice's one length
fn finger(width_um: f64) -> Finger {
    Finger {
        width_um,
        length_um: 0.5,
    }
}

/// The swept width that most tests read
const WIDTH: f64 = 2.0;

fn kit() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
    Path::new(&root).join("sky130A")
}

/// A folder of its own for every test, removed when the test ends
struct Scratch(PathBuf);

impl Scratch {
    fn new(test: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("gmid-test-{}-{test}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        Scratch(dir)
    }

    /// Copy of the slice's tt_27 tables, with one file rewritten
    fn edited(test: &str, file: &str, edit: impl Fn(&str) -> String) -> Scratch {
        let scratch = Scratch::new(test);
        let folder = scratch.0.join("tt_27");
        std::fs::create_dir_all(&folder).unwrap();
        for name in [deck::DC_FILE, deck::NOISE_FILE, STAMP_FILE] {
            let text = std::fs::read_to_string(slice_dir().join("tt_27").join(name)).unwrap();
            let text = if name == file { edit(&text) } else { text };
            std::fs::write(folder.join(name), text).unwrap();
        }
        scratch
    }

    fn load(&self) -> Result<Table> {
        Table::load(&self.0, Process::Tt, 27, &Grid::slice())
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn failure<T>(result: Result<T>) -> String {
    match result {
        Ok(_) => panic!("succeeded but should fail"),
        Err(error) => format!("{error:#}"),
    }
}

fn close(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * a.abs().max(b.abs()) + 1e-30
}

// GRID POINTS
/// Raw row of the slice's DC file at one bias
fn stored_row(vgs: f64, vds: f64, vsb: f64) -> (WrData, usize) {
    let data = WrData::read(&slice_dir().join("tt_27").join(deck::DC_FILE)).unwrap();
    let (g, d, b) = (
        data.column("g").unwrap(),
        data.column("d").unwrap(),
        data.column("b").unwrap(),
    );
    let row = (0..data.rows())
        .find(|&row| {
            (data.get(row, g) - vgs).abs() < 1e-6
                && (data.get(row, d) - vds).abs() < 1e-6
                && (data.get(row, b) + vsb).abs() < 1e-6
        })
        .unwrap();
    (data, row)
}

#[test]
fn a_grid_point_returns_the_stored_row_at_every_width() {
    let table = slice();
    for width in Grid::slice().widths_um {
        for mos in [Mos::N, Mos::P] {
            let point = table.at_bias(mos, finger(width), 0.7, 0.9, 0.3).unwrap();
            let (data, row) = stored_row(0.7, 0.9, 0.3);
            let column = |parameter: &str| data.column(&deck::dc_vector(mos, finger(width), parameter)).unwrap();
            let raw = |parameter: &str| data.get(row, column(parameter));
            let expected = [
                (point.id, raw("id") / width),
                (point.gm, raw("gm") / width),
                (point.gds, raw("gds") / width),
                (point.gmb, raw("gmbs") / width),
                (
                    point.cgg,
                    (raw("cgg") + raw("cgso") + raw("cgdo") + raw("cgbo")) / width,
                ),
                (point.cgd, (raw("cgdo") - raw("cgd")) / width),
                (point.vth, raw("vth")),
                (point.vdsat, raw("vdsat")),
            ];
            for (index, (found, stored)) in expected.iter().enumerate() {
                assert!(
                    close(*found, *stored, 1e-12),
                    "{mos:?} W = {width} quantity {index}: {found} != {stored}"
                );
            }

            let noise = WrData::read(&slice_dir().join("tt_27").join(deck::NOISE_FILE)).unwrap();
            let column = |name: &str| noise.column(name).unwrap();
            let row_at = |frequency: f64| {
                (0..noise.rows())
                    .find(|&row| {
                        (noise.get(row, column("frequency")) - frequency).abs() < 1e-6
                            && (noise.get(row, column("bias_vgs")) - 0.7).abs() < 1e-6
                            && (noise.get(row, column("bias_vds")) - 0.9).abs() < 1e-6
                            && (noise.get(row, column("bias_vsb")) - 0.3).abs() < 1e-6
                    })
                    .unwrap()
            };
            let thermal = noise.get(row_at(1001.0), column(&deck::noise_vector(mos, finger(width), "id")));
            let flicker = noise.get(row_at(1.0), column(&deck::noise_vector(mos, finger(width), "1overf")));
            assert!(close(point.sth, thermal * thermal / width, 1e-12));
            assert!(close(point.sfl, flicker * flicker / width, 1e-12));
            assert!(close(point.flicker(1.0), point.sfl, 1e-12));
            assert!(point.flicker_exponent > 0.5 && point.flicker_exponent < 1.5);
            assert_eq!(point.width_um, width);
        }
    }
}

/// Linear quantities are the arithmetic mean of their neighbours, the log-interpolated ones the
/// geometric mean
fn assert_midway(middle: &Point, low: &Point, high: &Point, dc: bool, noise: bool) {
    let arithmetic = |a: f64, b: f64| 0.5 * (a + b);
    let geometric = |a: f64, b: f64| (a * b).sqrt();
    let mut pairs = Vec::new();
    if dc {
        pairs.extend([
            ("id", middle.id, geometric(low.id, high.id)),
            ("gm", middle.gm, geometric(low.gm, high.gm)),
            ("gds", middle.gds, geometric(low.gds, high.gds)),
            ("gmb", middle.gmb, geometric(low.gmb, high.gmb)),
            ("cgg", middle.cgg, geometric(low.cgg, high.cgg)),
            ("cgd", middle.cgd, arithmetic(low.cgd, high.cgd)),
            ("vth", middle.vth, arithmetic(low.vth, high.vth)),
            ("vdsat", middle.vdsat, arithmetic(low.vdsat, high.vdsat)),
        ]);
    }
    if noise {
        pairs.push(("sth", middle.sth, geometric(low.sth, high.sth)));
        pairs.push(("sfl", middle.sfl, geometric(low.sfl, high.sfl)));
        pairs.push((
            "flicker_exponent",
            middle.flicker_exponent,
            arithmetic(low.flicker_exponent, high.flicker_exponent),
        ));
    }
    for (name, found, expected) in pairs {
        assert!(close(found, expected, 1e-9), "{name}: {found} != {expected}");
    }
}

#[test]
fn midway_points_are_the_mean_of_their_neighbours() {
    let table = slice();
    // Middle and neighbours as (V_GS, V_DS, V_SB), and whether the DC and the noise grids see a midway point
    let cases = [
        ([0.7125, 0.9, 0.3], [0.7, 0.9, 0.3], [0.725, 0.9, 0.3], true, false),
        ([0.725, 0.9, 0.3], [0.7, 0.9, 0.3], [0.75, 0.9, 0.3], false, true),
        ([0.7, 0.675, 0.3], [0.7, 0.45, 0.3], [0.7, 0.9, 0.3], true, false),
        ([0.7, 0.6, 0.3], [0.7, 0.3, 0.3], [0.7, 0.9, 0.3], false, true),
        ([0.7, 0.9, 0.15], [0.7, 0.9, 0.0], [0.7, 0.9, 0.3], true, true),
    ];
    for mos in [Mos::N, Mos::P] {
        let at = |[vgs, vds, vsb]: [f64; 3]| table.at_bias(mos, finger(WIDTH), vgs, vds, vsb).unwrap();
        for (middle, low, high, dc, noise) in cases {
            assert_midway(&at(middle), &at(low), &at(high), dc, noise);
        }
    }
}

#[test]
fn a_width_midway_in_ln_w_is_the_mean_of_the_swept_widths() {
    let table = slice();
    for mos in [Mos::N, Mos::P] {
        for (vgs, vds, vsb) in [(0.7, 0.9, 0.3), (1.2, 0.45, 0.0), (0.45, 1.8, 0.0)] {
            let at = |width: f64| table.at_bias(mos, finger(width), vgs, vds, vsb).unwrap();
            for (low, high) in [(1.0, 2.0), (2.0, 5.0)] {
                let middle = at(f64::sqrt(low * high));
                assert_midway(&middle, &at(low), &at(high), true, true);
            }
        }
        // A third of the way in ln W gives two thirds of the weight to the narrower width
        let at = |width: f64| table.at_bias(mos, finger(width), 0.7, 0.9, 0.3).unwrap();
        let (low, high, third) = (at(1.0), at(2.0), at(2f64.powf(1.0 / 3.0)));
        assert!(close(third.id, low.id.powf(2.0 / 3.0) * high.id.powf(1.0 / 3.0), 1e-9));
        assert!(close(third.vth, (2.0 * low.vth + high.vth) / 3.0, 1e-9));
        // and the width moves the current per um by more than the tests' tolerance
        assert!((low.id / high.id - 1.0).abs() > 1e-3, "{mos:?}: {} and {}", low.id, high.id);
    }
}

#[test]
fn noise_holds_outside_its_drain_range() {
    let table = slice();
    let saturated = table.at_bias(Mos::N, finger(WIDTH), 0.8, 1.5, 0.0).unwrap();
    let edge = table.at_bias(Mos::N, finger(WIDTH), 0.8, 0.9, 0.0).unwrap();
    assert_eq!(saturated.sth, edge.sth);
    assert_eq!(saturated.sfl, edge.sfl);
    assert!(saturated.gm != edge.gm);
}

#[test]
fn gm_id_round_trips_to_the_bias() {
    let table = slice();
    for (mos, width) in [(Mos::N, 5.0), (Mos::P, 5.0), (Mos::N, WIDTH), (Mos::N, 3.0), (Mos::P, 1.3)] {
        for (vgs, vsb) in [(0.7, 0.3), (0.85, 0.0), (1.2, 0.15), (0.7125, 0.3)] {
            let point = table.at_bias(mos, finger(width), vgs, 0.9, vsb).unwrap();
            let found = table.at_gm_id(mos, finger(width), point.gm_id(), 0.9, vsb).unwrap();
            assert!((found.vgs - vgs).abs() < 0.002, "{mos:?}: {} V for {vgs} V", found.vgs);
            assert!(close(found.gm_id(), point.gm_id(), 1e-6));
            let by_current = table.at_current(mos, finger(width), point.id, 0.9, vsb).unwrap();
            assert!(
                (by_current.vgs - vgs).abs() < 0.002,
                "{mos:?}: {} V for {vgs} V",
                by_current.vgs
            );
        }
    }
}

/// The 2 um pfet's gm/ID rises again a little near V_SG = 0.85 V, so the gm/ID that it has there
/// is reached twice on the strong-inversion side of the peak, and the higher V_SG is returned
#[test]
fn a_gm_id_reached_twice_is_found_at_the_higher_gate_voltage() {
    let table = slice();
    let at = |vgs: f64| table.at_bias(Mos::P, finger(WIDTH), vgs, 0.9, 0.0).unwrap();
    assert!(at(0.875).gm_id() > at(0.85).gm_id() && at(0.85).gm_id() > at(0.825).gm_id());
    let found = table.at_gm_id(Mos::P, finger(WIDTH), at(0.85).gm_id(), 0.9, 0.0).unwrap();
    assert!(found.vgs > 0.875 && found.vgs < 0.925, "{} V", found.vgs);
    assert!(close(found.gm_id(), at(0.85).gm_id(), 1e-6));
}

#[test]
fn a_diode_has_equal_gate_and_drain_voltages() {
    let table = slice();
    let point = table.diode(Mos::N, finger(WIDTH), 10e-6, 0.0).unwrap();
    assert!(close(point.id, 10e-6, 1e-6));
    assert_eq!(point.vgs, point.vds);
    assert!(point.vgs > point.vth);
    assert!(table.diode(Mos::N, finger(WIDTH), 1.0, 0.0).is_err());
}

// LIMITS
#[test]
fn biases_just_outside_the_grid_fail() {
    let table = slice();
    let unit = finger(WIDTH);
    let error = failure(table.at_bias(Mos::N, unit, 0.7, 0.9, 0.31));
    assert_eq!(
        error,
        "tt_27 nfet W = 2 um, L = 0.5 um: V_SB = 0.31 V is outside the table (0 to 0.3 V)"
    );
    let error = failure(table.at_bias(Mos::P, unit, 0.7, 1.801, 0.0));
    assert_eq!(
        error,
        "tt_27 pfet W = 2 um, L = 0.5 um: V_SD = 1.801 V is outside the table (0 to 1.8 V)"
    );
    assert!(failure(table.at_bias(Mos::N, unit, 0.7, -0.001, 0.0)).contains("V_DS = -0.001 V"));
    assert!(failure(table.at_bias(Mos::N, unit, 0.7, 0.9, -0.001)).contains("V_SB = -0.001 V"));
    assert!(failure(table.at_bias(Mos::N, unit, 1.96, 0.9, 0.0)).contains("V_GS = 1.96 V"));
    assert!(failure(table.at_gm_id(Mos::N, unit, 10.0, 0.9, 0.301)).contains("V_SB = 0.301 V"));
    let shorter = Finger {
        length_um: 0.49,
        ..unit
    };
    assert!(failure(table.at_bias(Mos::N, shorter, 0.7, 0.9, 0.0)).contains("tt_27 nfet: L = 0.49 um is outside"));
    let longer = Finger {
        length_um: 0.51,
        ..unit
    };
    assert!(failure(table.at_bias(Mos::P, longer, 0.7, 0.9, 0.0)).contains("L = 0.51 um"));

    for (vds, vsb) in [(1.799, 0.299), (0.0, 0.0), (1.8, 0.3)] {
        table.at_bias(Mos::N, unit, 0.7, vds, vsb).unwrap();
        table.at_bias(Mos::P, unit, 1.95, vds, vsb).unwrap();
    }
}

#[test]
fn finger_widths_just_outside_the_swept_ones_fail() {
    let table = slice();
    for mos in [Mos::N, Mos::P] {
        let name = mos.name();
        let narrow = table.at_bias(mos, finger(0.999), 0.7, 0.9, 0.0).unwrap_err();
        assert!(narrow.downcast_ref::<brusize::gmid::OutsideTable>().is_some());
        assert_eq!(
            format!("{narrow:#}"),
            format!("tt_27 {name}: W = 0.999 um is outside the table (1 to 5 um)")
        );
        let wide = failure(table.at_gm_id(mos, finger(5.001), 15.0, 0.9, 0.0));
        assert_eq!(wide, format!("tt_27 {name}: W = 5.001 um is outside the table (1 to 5 um)"));
        assert!(failure(table.at_current(mos, finger(f64::NAN), 1e-6, 0.9, 0.0)).contains("W = NaN um"));
        assert!(failure(table.diode(mos, finger(-2.0), 1e-6, 0.0)).contains("W = -2 um"));
        table.at_bias(mos, finger(1.0), 0.7, 0.9, 0.0).unwrap();
        table.at_bias(mos, finger(5.0), 0.7, 0.9, 0.0).unwrap();
    }
}

#[test]
fn gm_id_above_the_peak_fails() {
    let table = slice();
    for mos in [Mos::N, Mos::P] {
        let peak = Grid::slice()
            .vgs()
            .into_iter()
            .map(|vgs| table.at_bias(mos, finger(WIDTH), vgs, 0.9, 0.15).unwrap().gm_id())
            .filter(|value| value.is_finite())
            .fold(0.0, f64::max);
        assert!(peak > 20.0 && peak < 40.0, "{mos:?} peak {peak}");
        let error = failure(table.at_gm_id(mos, finger(WIDTH), peak * 1.001, 0.9, 0.15));
        assert!(error.contains("is above the peak of"), "{error}");
        let point = table.at_gm_id(mos, finger(WIDTH), peak * 0.999, 0.9, 0.15).unwrap();
        assert!(close(point.gm_id(), peak * 0.999, 1e-6));
    }
}

// DAMAGED FILES
/// The step that makes the tables, which every message of a missing or stale table names
const MEND: &str = "run `brusize tables";

#[test]
fn a_missing_file_is_named() {
    let scratch = Scratch::new("missing");
    let absent = scratch.0.join("absent");
    let error = failure(Tables::load(&absent));
    assert!(
        error.starts_with(&format!("{}: no gm/ID tables folder; ", absent.display())),
        "{error}"
    );
    assert!(error.contains(MEND), "{error}");

    let error = failure(scratch.load());
    assert!(
        error.starts_with(&format!("{}: missing deck folder; ", scratch.0.join("tt_27").display())),
        "{error}"
    );
    assert!(error.contains(MEND), "{error}");
    let error = failure(Tables::load(&slice_dir()));
    assert!(
        error.contains("gmid_slice: missing deck folders tt_m40, tt_125, ss_m40, "),
        "{error}"
    );
    assert!(error.contains(MEND), "{error}");
    let error = failure(Passives::load(&scratch.0));
    let folders = format!(
        "{}: missing deck folders passives_typ, passives_low, passives_high; ",
        scratch.0.display()
    );
    assert!(error.starts_with(&folders), "{error}");
    assert!(error.contains(MEND), "{error}");

    let scratch = Scratch::edited("missing_table", deck::DC_FILE, str::to_string);
    std::fs::remove_file(scratch.0.join("tt_27").join(deck::DC_FILE)).unwrap();
    let error = failure(scratch.load());
    let path = scratch.0.join("tt_27").join(deck::DC_FILE);
    assert!(
        error.starts_with(&format!("{}: missing table file; ", path.display())),
        "{error}"
    );
    assert!(error.contains(MEND), "{error}");
}

#[test]
fn a_table_of_another_grid_is_refused() {
    let error = failure(Table::load(&slice_dir(), Process::Tt, 27, &Grid::full()));
    assert!(
        error.contains("the tables of tt_27 come from the slice grid, where the reader needs the full grid"),
        "{error}"
    );
    assert!(error.contains(MEND), "{error}");
}

#[test]
fn a_table_of_other_widths_is_refused() {
    let scratch = Scratch::edited("widths", STAMP_FILE, |text| {
        text.replace("\nwidths_um 1 2 5\n", "\nwidths_um 1 2 4\n")
    });
    let error = failure(scratch.load());
    let found = "the tables of tt_27 come from a grid this brusize does not know ('widths_um 1 2 4')";
    assert!(error.contains(&format!("{found}, where the reader needs the slice grid")), "{error}");
    assert!(error.contains(MEND), "{error}");
}

#[test]
fn a_table_without_a_stamp_is_refused() {
    let scratch = Scratch::edited("unstamped", deck::DC_FILE, str::to_string);
    let stamp = scratch.0.join("tt_27").join(STAMP_FILE);
    std::fs::remove_file(&stamp).unwrap();
    let error = failure(scratch.load());
    assert!(
        error.starts_with(&format!("{}: no grid stamp, ", stamp.display())),
        "{error}"
    );
    assert!(error.contains("older brusize"), "{error}");
    assert!(error.contains(MEND), "{error}");
}

#[test]
fn a_garbled_number_is_named_with_its_line() {
    let scratch = Scratch::edited("garbled", deck::DC_FILE, |text| {
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        lines[99] = lines[99].replacen("e-", "x-", 1);
        lines.join("\n")
    });
    let error = failure(scratch.load());
    assert!(error.contains("tt_27/dc.txt:100: "), "{error}");
    assert!(error.contains("is not a finite number"), "{error}");
}

#[test]
fn a_truncated_file_is_named() {
    let scratch = Scratch::edited("cut", deck::DC_FILE, |text| text[..text.len() / 2].to_string());
    let error = failure(scratch.load());
    assert!(error.contains("tt_27/dc.txt"), "{error}");

    let scratch = Scratch::edited("short", deck::NOISE_FILE, |text| {
        let lines: Vec<&str> = text.lines().collect();
        lines[..lines.len() - 2].join("\n")
    });
    let error = failure(scratch.load());
    assert!(error.contains("tt_27/noise.txt: incomplete table"), "{error}");
}

#[test]
fn a_missing_column_is_named() {
    let column = deck::dc_vector(Mos::P, finger(WIDTH), "gds");
    let scratch = Scratch::edited("column", deck::DC_FILE, |text| {
        let header: Vec<&str> = text.lines().next().unwrap().split_whitespace().collect();
        let drop = header.iter().position(|name| *name == column).unwrap();
        text.lines()
            .map(|line| {
                let fields: Vec<&str> = line.split_whitespace().collect();
                [&fields[..drop], &fields[drop + 1..]].concat().join(" ")
            })
            .collect::<Vec<_>>()
            .join("\n")
    });
    let error = failure(scratch.load());
    assert!(error.contains(&format!("tt_27/dc.txt: no column {column}")), "{error}");

    let scratch = Scratch::edited("short_row", deck::NOISE_FILE, |text| {
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        let fields: Vec<&str> = lines[5].split_whitespace().collect();
        lines[5] = fields[..fields.len() - 1].join(" ");
        lines.join("\n")
    });
    let error = failure(scratch.load());
    assert!(
        error.contains("tt_27/noise.txt:6: 90 values where the header names 91"),
        "{error}"
    );
}

// PASSIVES
#[test]
fn passives_reproduce_the_simulated_structures() {
    let passives = Passives::load(&slice_dir()).unwrap();
    let res = WrData::read(&slice_dir().join("passives_typ").join(deck::RES_FILE)).unwrap();
    let temperature = res.column("temperature").unwrap();
    let row = (0..res.rows()).find(|&row| res.get(row, temperature) == 27.0).unwrap();
    for width in [0.35, 1.41] {
        for length in [10.0, 40.0] {
            let stored = res.get(row, res.column(&deck::res_vector(width, length)).unwrap());
            let found = passives.res_high_po(PassiveCorner::Typ, 27, width, length).unwrap();
            assert!(close(found, stored, 1e-9), "{found} != {stored}");
        }
    }
    let typ = passives.res_high_po(PassiveCorner::Typ, 27, 0.69, 20.0).unwrap();
    assert!(passives.res_high_po(PassiveCorner::Low, 27, 0.69, 20.0).unwrap() < typ);
    assert!(passives.res_high_po(PassiveCorner::High, 27, 0.69, 20.0).unwrap() > typ);
    assert!(passives.res_high_po(PassiveCorner::Typ, 125, 0.69, 20.0).unwrap() > typ);
    assert!(failure(passives.res_high_po(PassiveCorner::Typ, 27, 0.5, 20.0)).contains("W = 0.5 um"));
    assert!(failure(passives.res_high_po(PassiveCorner::Typ, 85, 0.69, 20.0)).contains("85 C"));

    let mim = WrData::read(&slice_dir().join("passives_typ").join(deck::MIM_FILE)).unwrap();
    let stored = mim.get(0, mim.column(&deck::mim_vector(20.0)).unwrap());
    let found = passives.mim(PassiveCorner::Typ, 20.0, 20.0).unwrap();
    assert!(close(found, stored, 1e-9), "{found} != {stored}");
    let per_area = passives.mim(PassiveCorner::Typ, 100.0, 100.0).unwrap() / 1e4;
    assert!(per_area > 1.5e-15 && per_area < 2.5e-15, "{per_area}");
    assert!(passives.mim(PassiveCorner::Low, 20.0, 20.0).unwrap() < found);
    assert!(passives.mim(PassiveCorner::High, 20.0, 20.0).unwrap() > found);
}

// AGAINST NGSPICE
/// Drain current and gm per um of one device of a finger width, simulated at a bias
fn simulate(test: &str, mos: Mos, point: &Point) -> (f64, f64) {
    let scratch = Scratch::new(test);
    let model = deck::model(mos);
    let sign = match mos {
        Mos::N => 1.0,
        Mos::P => -1.0,
    };
    let text = format!(
        "* single {name}\n.lib {library} tt\n.temp 27\n\
         vg g 0 {vg}\nvd d 0 {vd}\nvb b 0 {vb}\n\
         x1 d g 0 b {model} W={width} L=0.5 nf=1\n\
         .control\nop\nlet drain = abs(i(vd))\nlet gm = @m.x1.m{model}[gm]\n\
         set wr_vecnames\nwrdata op.txt drain gm\n.endc\n.end\n",
        name = mos.name(),
        library = kit().join(deck::LIBRARY).display(),
        vg = sign * point.vgs,
        vd = sign * point.vds,
        vb = -sign * point.vsb,
        width = point.width_um,
    );
    let deck = Deck {
        name: "op".to_string(),
        text,
        outputs: vec!["op.txt"],
    };
    run_decks(&[deck], &scratch.0, 1).unwrap();
    let data = WrData::read(&scratch.0.join("op/op.txt")).unwrap();
    let value = |name: &str| data.get(0, data.column(name).unwrap()) / point.width_um;
    (value("drain"), value("gm"))
}

/// A point looked up at a swept finger width holds within 5 % of ngspice, and one between two
/// swept widths within 10 %, which covers the narrow-width effect that ln W leaves out
#[test]
fn a_looked_up_point_matches_ngspice() {
    let table = slice();
    for (mos, width, limit) in [(Mos::N, 2.0, 0.05), (Mos::P, 2.0, 0.05), (Mos::N, 3.0, 0.1), (Mos::P, 1.4, 0.1)] {
        let point = table.at_gm_id(mos, finger(width), 15.0, 0.9, 0.15).unwrap();
        let (id, gm) = simulate(&format!("op_{}_{width}", mos.name()), mos, &point);
        let id_error = point.id / id - 1.0;
        let gm_error = point.gm / gm - 1.0;
        println!(
            "{mos:?} W = {width} um: V_GS = {:.4} V, I_D = {:.4e} A/um (simulated {id:.4e}, {:+.2} %), gm {:+.2} %",
            point.vgs,
            point.id,
            100.0 * id_error,
            100.0 * gm_error
        );
        assert!(id_error.abs() < limit && gm_error.abs() < limit);
    }
}

/// Thermal drain-current noise per um of one device of a finger width at a bias, from ngspice's own
/// noise analysis of the drain current, A^2/Hz per um
fn simulate_noise(test: &str, mos: Mos, point: &Point) -> f64 {
    let scratch = Scratch::new(test);
    let model = deck::model(mos);
    let sign = match mos {
        Mos::N => 1.0,
        Mos::P => -1.0,
    };
    let text = format!(
        "* thermal noise of a single {name}\n.lib {library} tt\n.temp 27\n\
         vg g 0 {vg} ac 1\nvd d 0 {vd}\nvb b 0 {vb}\nvs s 0 0\n\
         x1 d g sense b {model} W={width} L=0.5 nf=1\nvsense sense s 0\nhout out 0 vsense 1\n\
         .control\nnoise v(out) vg lin 1 1e6 1e6 1\nsetplot noise1\n\
         set wr_vecnames\nwrdata noise.txt onoise.m.x1.m{model}.id\n.endc\n.end\n",
        name = mos.name(),
        library = kit().join(deck::LIBRARY).display(),
        vg = sign * point.vgs,
        vd = sign * point.vds,
        vb = -sign * point.vsb,
        width = point.width_um,
    );
    let deck = Deck {
        name: "noise".to_string(),
        text,
        outputs: vec!["noise.txt"],
    };
    run_decks(&[deck], &scratch.0, 1).unwrap();
    let data = WrData::read(&scratch.0.join("noise/noise.txt")).unwrap();
    let column = data.column(&format!("onoise.m.x1.m{model}.id")).unwrap();
    data.get(0, column).powi(2) / point.width_um
}

// The noise tables were taken with a sweep of many devices summed into one output; this takes one
// device alone at a bias between the noise grid's points, at a swept width and between two
#[test]
fn looked_up_thermal_noise_matches_ngspice() {
    let table = slice();
    for (mos, width) in [(Mos::N, 2.0), (Mos::P, 2.0), (Mos::N, 3.0), (Mos::P, 1.4)] {
        let point = table.at_gm_id(mos, finger(width), 15.0, 0.6, 0.15).unwrap();
        let simulated = simulate_noise(&format!("noise_{}_{width}", mos.name()), mos, &point);
        let error = point.sth / simulated - 1.0;
        println!(
            "{mos:?} W = {width} um: thermal noise {:.4e} A^2/Hz per um (simulated {simulated:.4e}, {:+.2} %), \
             gamma {:.2}",
            point.sth,
            100.0 * error,
            point.gamma()
        );
        assert!(error.abs() < 0.1);
    }
}

#[test]
fn a_rejected_deck_is_reported() {
    let scratch = Scratch::new("nokit");
    let bad = deck::transistor_deck(Path::new("nokit"), Process::Tt, 27, &Grid::slice());
    let error = failure(run_decks(&[bad], &scratch.0, 1));
    assert!(error.contains("deck tt_27: ngspice exited with"), "{error}");
    assert!(error.contains("ngspice.log"), "{error}");
    assert!(error.contains("nokit/libs.tech/combined/sky130.lib.spice"), "{error}");
}

#[test]
fn a_kit_without_models_stops_the_run() {
    let scratch = Scratch::new("nokit_tables");
    let error = failure(run_tables(Path::new("nokit"), &scratch.0, 1));
    assert!(error.starts_with("nokit: no SKY130 model library"), "{error}");
}

