use anyhow::Result;
use brusize::check::check_layout;
use brusize::layout::{Cell, Rect, input_pair};
use brusize::pdk::Layer;
use brusize::spec::InputPairSpec;
use gds21::{GdsArrayRef, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use std::path::PathBuf;

/// A folder of its own for every test, removed when the test ends
struct Scratch(PathBuf);

impl Scratch {
    fn new(test: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("brusize-check-{}-{test}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        Scratch(dir)
    }

    fn file(&self, name: &str) -> PathBuf {
        self.0.join(name)
    }

    fn check(&self, cell: &Cell) -> Result<String> {
        let path = self.file(&format!("{}.gds", cell.name));
        cell.write_gds(&path)?;
        check_layout(&path, &cell.name)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn failure(result: Result<String>) -> String {
    match result {
        Ok(report) => panic!("check passed but should fail:\n{report}"),
        Err(error) => format!("{error:#}"),
    }
}

// SYNTHETIC PAIR
// Two rows, DABBAD over DBAABD, so each device has four fingers of 200 nm by 1 um.
const ROLES: [&str; 2] = ["DABBAD", "DBAABD"];
const ROW_Y0: [i64; 2] = [1000, 4000];
const WIDTH: i64 = 1000;
const LENGTH: i64 = 200;
const PITCH: i64 = 700;
const DIFF_X1: i64 = 4500;
const A_FINGER: usize = 1; // first A finger of the lower row
const B_FINGER: usize = 2;

#[derive(Clone, Copy, Default, PartialEq)]
enum Ring {
    #[default]
    Closed,
    NoRight,
    Gap,
    Missing,
    NoPsdm,
    LowerOnly,
    CornerOnly,
}

#[derive(Clone, Copy, Default)]
struct Pair {
    moved: Option<(usize, i64, i64)>, // finger of the lower row and its shift
    without: Option<usize>,           // finger of the lower row left out
    untied: bool,                     // the lower row's left dummy has no contact
    shorted: bool,                    // the lower row's gate_b bar also carries gate_a
    open: bool,                       // the gate_a bars of the two rows are not joined
    ring: Ring,
}

impl Pair {
    fn cell(&self) -> Cell {
        let mut cell = Cell::new("pair");
        for (row, (roles, y0)) in ROLES.iter().zip(ROW_Y0).enumerate() {
            let y1 = y0 + WIDTH;
            let mut diff = vec![Rect::new(Layer::Diff, 0, y0, DIFF_X1, y1)];
            let span = |role: char| {
                let x: Vec<i64> = roles.match_indices(role).map(|(i, _)| 400 + i as i64 * PITCH).collect();
                (x[0], x[x.len() - 1] + LENGTH)
            };
            let (a0, a1) = span('A');
            let (b0, b1) = span('B');

            for (i, role) in roles.chars().enumerate() {
                if row == 0 && self.without == Some(i) {
                    continue;
                }
                let (dx, dy) = match self.moved {
                    Some((finger, dx, dy)) if row == 0 && finger == i => (dx, dy),
                    _ => (0, 0),
                };
                let x0 = 400 + i as i64 * PITCH + dx;
                let (bottom, top) = match role {
                    'A' => (y0 - 150, y1 + 600),
                    'B' => (y0 - 600, y1 + 150),
                    _ => (y0 - 150, y1 + 600),
                };
                cell.add(Rect::new(Layer::Poly, x0, bottom, x0 + LENGTH, top));

                // A shift in y moves the diffusion under this finger only.
                if dy != 0 {
                    diff = vec![
                        Rect::new(Layer::Diff, 0, y0, x0, y1),
                        Rect::new(Layer::Diff, x0, y0 + dy, x0 + LENGTH, y1 + dy),
                        Rect::new(Layer::Diff, x0 + LENGTH, y0, DIFF_X1, y1),
                    ];
                }
                if role == 'D' && !(row == 0 && i == 0 && self.untied) {
                    cell.add(Rect::new(Layer::Licon, x0 + 15, y1 + 400, x0 + 185, y1 + 570));
                    let pad = Rect::new(Layer::Li, x0, y1 + 350, x0 + LENGTH, y1 + 600);
                    cell.add(pad);
                    cell.label("vss", pad);
                }
            }
            cell.extend(diff);

            for (net, x0, x1, bar_y0) in [("gate_a", a0, a1, y1 + 300), ("gate_b", b0, b1, y0 - 600)] {
                let bar = Rect::new(Layer::Poly, x0, bar_y0, x1, bar_y0 + 300);
                cell.add(bar);
                cell.add(Rect::new(Layer::Licon, x0 + 15, bar_y0 + 65, x0 + 185, bar_y0 + 235));
                cell.add(bar.on(Layer::Li));
                cell.label(net, bar.on(Layer::Li));
                if self.shorted && row == 0 && net == "gate_b" {
                    cell.label("gate_a", bar.on(Layer::Li));
                }
            }
        }
        self.join_rows(&mut cell);
        self.draw_ring(&mut cell);
        cell
    }

    /// Metal 1 straps that join each gate net's bars in the two rows, A on the left and B on the right
    fn join_rows(&self, cell: &mut Cell) {
        let a_bars = [ROW_Y0[0] + WIDTH + 300, ROW_Y0[1] + WIDTH + 300];
        let b_bars = [ROW_Y0[0] - 600, ROW_Y0[1] - 600];
        let first_a = |row: usize| 400 + ROLES[row].find('A').unwrap() as i64 * PITCH;
        let last_b = |row: usize| 400 + ROLES[row].rfind('B').unwrap() as i64 * PITCH + LENGTH - 200;
        let a_ends = [first_a(0), first_a(1)];
        let b_ends = [last_b(0), last_b(1)];
        for (bars, strap_x0, ends) in [(a_bars, -300, a_ends), (b_bars, 4600, b_ends)] {
            if self.open && strap_x0 < 0 {
                continue;
            }
            cell.add(Rect::new(Layer::Met1, strap_x0, bars[0], strap_x0 + 200, bars[1] + 300));
            for (bar_y0, bar_x) in bars.into_iter().zip(ends) {
                cell.add(Rect::new(
                    Layer::Met1,
                    strap_x0.min(bar_x),
                    bar_y0,
                    strap_x0.max(bar_x) + 200,
                    bar_y0 + 300,
                ));
                cell.add(Rect::new(
                    Layer::Mcon,
                    bar_x + 15,
                    bar_y0 + 65,
                    bar_x + 185,
                    bar_y0 + 235,
                ));
            }
        }
    }

    fn draw_ring(&self, cell: &mut Cell) {
        let (x0, y0, x1) = (-700, -300, 5200);
        let y1 = if self.ring == Ring::LowerOnly { 3200 } else { 6300 };
        let mut sides = vec![
            Rect::new(Layer::Tap, x0, y0, x1, y0 + 300),
            Rect::new(Layer::Tap, x0, y0, x0 + 300, y1),
            Rect::new(Layer::Tap, x1 - 300, y0, x1, y1),
        ];
        match self.ring {
            Ring::Gap => sides.extend([
                Rect::new(Layer::Tap, x0, y1 - 300, 2000, y1),
                Rect::new(Layer::Tap, 2005, y1 - 300, x1, y1),
            ]),
            Ring::CornerOnly => sides.extend([
                Rect::new(Layer::Tap, x0, y1 - 300, 2000, y1),
                Rect::new(Layer::Tap, 2000, y1 - 600, x1, y1 - 300),
            ]),
            _ => sides.push(Rect::new(Layer::Tap, x0, y1 - 300, x1, y1)),
        }
        if self.ring == Ring::Missing {
            return;
        }
        if self.ring == Ring::NoRight {
            sides.remove(2);
        }
        for side in sides {
            cell.add(side);
            if self.ring != Ring::NoPsdm {
                cell.add(side.grown(125).on(Layer::Psdm));
            }
        }
    }
}

fn check_pair(test: &str, pair: Pair) -> Result<String> {
    Scratch::new(test).check(&pair.cell())
}

// GENERATED CELL
#[test]
fn generated_pair_passes() {
    let scratch = Scratch::new("generated");
    for fingers in [4, 8, 16] {
        let cell = input_pair::layout(&InputPairSpec {
            finger_width_nm: 2000,
            length_nm: 500,
            fingers,
        })
        .unwrap();
        let report = scratch
            .check(&cell)
            .unwrap_or_else(|e| panic!("{fingers} fingers: {e:#}"));
        assert!(
            report.contains(&format!("{fingers} A, {fingers} B, 4 dummy")),
            "{report}"
        );
    }
}

// Hand sums for the 8-finger cell: the array spans x = 2.91 to 11.1 um (ring 0.41, clearance 0.5,
// three trunks and their spaces 1.8, less one space 0.3, zone 0.5, then ten fingers at a 0.79 um pitch
// and one 0.29 um region) and y = 2.14 to 7.15 um (ring 0.41, clearance 0.5, channel 1.23, two 2 um
// rows and a 1.01 um channel), so both centroids must sit at its middle.
#[test]
fn generated_centroids_sit_at_the_array_middle() {
    let cell = input_pair::layout(&InputPairSpec {
        finger_width_nm: 2000,
        length_nm: 500,
        fingers: 8,
    })
    .unwrap();
    let report = Scratch::new("middle").check(&cell).unwrap();
    assert!(
        report.contains("A at (7.005, 4.645) um, B at (7.005, 4.645) um"),
        "{report}"
    );
}

#[test]
fn synthetic_pair_passes() {
    let report = check_pair("synthetic", Pair::default()).unwrap();
    assert!(report.contains("4 A, 4 B, 4 dummy"), "{report}");
}

#[test]
fn rotated_and_reflected_instance_passes() {
    let scratch = Scratch::new("instance");
    let cell = input_pair::layout(&InputPairSpec {
        finger_width_nm: 2000,
        length_nm: 500,
        fingers: 8,
    })
    .unwrap();
    let mut library = cell.to_gds().unwrap();
    let mut top = GdsStruct::new("top");
    top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "input_pair".to_string(),
        xy: GdsPoint::new(1000, -5000),
        strans: Some(GdsStrans {
            reflected: true,
            angle: Some(270.0),
            ..Default::default()
        }),
        ..Default::default()
    }));
    library.structs.push(top);
    let path = scratch.file("top.gds");
    library.save(&path).unwrap();
    let report = check_layout(&path, "top").unwrap();
    assert!(report.contains("row at x = "), "{report}");
}

// CENTROIDS
#[test]
fn centroid_tolerance_is_one_grid_step() {
    // Moving one of four fingers by 4 x 5 nm moves its device's centroid by exactly 5 nm.
    for finger in [A_FINGER, B_FINGER] {
        for (dx, dy) in [(1, 0), (0, 1)] {
            let one = Pair {
                moved: Some((finger, 20 * dx, 20 * dy)),
                ..Default::default()
            };
            let two = Pair {
                moved: Some((finger, 40 * dx, 40 * dy)),
                ..Default::default()
            };
            let case = format!("finger {finger}, shift ({dx}, {dy})");
            check_pair("centroid-one", one).unwrap_or_else(|e| panic!("{case}: {e:#}"));
            let message = failure(check_pair("centroid-two", two));
            let axis = if dx == 1 { "apart in x" } else { "apart in y" };
            assert!(
                message.starts_with("centroid: ") && message.contains(axis),
                "{case}: {message}"
            );
        }
    }
}

#[test]
fn open_gate_net_fails() {
    let message = failure(check_pair(
        "open",
        Pair {
            open: true,
            ..Default::default()
        },
    ));
    assert!(message.contains("gates: gate_a labels 2 unconnected nets"), "{message}");
}

#[test]
fn short_between_gate_nets_fails() {
    let message = failure(check_pair(
        "short",
        Pair {
            shorted: true,
            ..Default::default()
        },
    ));
    assert!(
        message.contains("gates: labels gate_a, gate_b are on one net"),
        "{message}"
    );
}

// DUMMIES
#[test]
fn missing_dummies_fail() {
    let message = failure(check_pair(
        "left",
        Pair {
            without: Some(0),
            ..Default::default()
        },
    ));
    assert!(
        message.contains("dummies: row at y = 1.5 um has no dummy at its left end"),
        "{message}"
    );
    let message = failure(check_pair(
        "right",
        Pair {
            without: Some(5),
            ..Default::default()
        },
    ));
    assert!(
        message.contains("dummies: row at y = 1.5 um has no dummy at its right end"),
        "{message}"
    );
}

#[test]
fn untied_dummy_fails() {
    let message = failure(check_pair(
        "untied",
        Pair {
            untied: true,
            ..Default::default()
        },
    ));
    assert!(
        message.contains("dummies: dummy gate at x = 0.5 um in row at y = 1.5 um is on an unlabelled net"),
        "{message}"
    );
}

// GUARD RING
#[test]
fn open_or_missing_rings_fail() {
    let cases = [
        (Ring::NoRight, "guard ring: no closed p+ ring"),
        (Ring::Gap, "guard ring: no closed p+ ring"),
        (Ring::Missing, "guard ring: no p+ ring around the pair, there is no tap"),
        (
            Ring::NoPsdm,
            "guard ring: no p+ ring around the pair, no tap is under psdm",
        ),
        (
            Ring::LowerOnly,
            "guard ring: no closed p+ ring around the pair's diffusion (row at y = 4.5 um open",
        ),
        (Ring::CornerOnly, "guard ring: no closed p+ ring"),
    ];
    for (ring, expected) in cases {
        let message = failure(check_pair(
            "ring",
            Pair {
                ring,
                ..Default::default()
            },
        ));
        assert!(message.contains(expected), "{message}");
    }
}

// UNREADABLE INPUT
#[test]
fn unreadable_files_fail() {
    let scratch = Scratch::new("unreadable");
    let missing = scratch.file("missing.gds");
    assert!(failure(check_layout(&missing, "pair")).contains("missing.gds"));

    let garbled = scratch.file("garbled.gds");
    let bytes: Vec<u8> = (0..4096u32)
        .map(|k| (k.wrapping_mul(2_654_435_761) >> 13) as u8)
        .collect();
    std::fs::write(&garbled, bytes).unwrap();
    assert!(failure(check_layout(&garbled, "pair")).starts_with("gds: "));

    // A zero-length LIBNAME makes gds21 0.2 panic, which must come back as an error.
    let malformed = scratch.file("malformed.gds");
    let mut bytes = vec![0, 6, 0, 2, 0, 3, 0, 28, 1, 2];
    bytes.extend([0; 24]);
    bytes.extend([0, 4, 2, 6]);
    std::fs::write(&malformed, bytes).unwrap();
    assert!(failure(check_layout(&malformed, "pair")).starts_with("gds: "));

    let other = scratch.file("other.gds");
    Pair::default().cell().write_gds(&other).unwrap();
    let message = failure(check_layout(&other, "input_pair"));
    assert!(
        message.contains("other.gds") && message.contains("no structure named input_pair"),
        "{message}"
    );
}

#[test]
fn zero_dates_are_read() {
    let scratch = Scratch::new("dates");
    let path = scratch.file("pair.gds");
    Pair::default().cell().write_gds(&path).unwrap();
    let mut bytes = std::fs::read(&path).unwrap();
    assert_eq!(bytes[6..10], [0, 28, 1, 2]);
    bytes[10..34].fill(0);
    std::fs::write(&path, bytes).unwrap();
    check_layout(&path, "pair").unwrap();
}

#[test]
fn uninterpreted_elements_fail() {
    let scratch = Scratch::new("elements");
    let mut library = Pair::default().cell().to_gds().unwrap();
    let pair = &mut library.structs[0];
    pair.elems.push(GdsElement::GdsPath(GdsPath {
        layer: 68,
        datatype: 20,
        xy: GdsPoint::vec(&[(0, 0), (1000, 0)]),
        width: Some(140),
        ..Default::default()
    }));
    pair.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
        name: "pair".to_string(),
        cols: 2,
        rows: 1,
        ..Default::default()
    }));
    pair.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "absent".to_string(),
        ..Default::default()
    }));
    let path = scratch.file("elements.gds");
    library.save(&path).unwrap();
    assert!(GdsLibrary::load(&path).is_ok());
    let message = failure(check_layout(&path, "pair"));
    for expected in [
        "path on 68/20",
        "array reference to pair",
        "reference to missing cell absent",
    ] {
        assert!(message.contains(expected), "{message}");
    }
}

#[test]
fn binary_exits_non_zero_on_a_missing_file() {
    let scratch = Scratch::new("binary");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_brusize"))
        .arg("check-layout")
        .arg(scratch.file("missing.gds"))
        .arg("input_pair")
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("gds: cannot read"));
}
