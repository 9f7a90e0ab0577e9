use brusize::check::check_layout;
use brusize::layout::input_pair;
use brusize::spec::InputPairSpec;
use std::path::PathBuf;
use std::process::{Command, Output};

// Record types of the GDSII stream format
const HEADER: u8 = 0x00;
const LIBNAME: u8 = 0x02;
const UNITS: u8 = 0x03;
const ENDLIB: u8 = 0x04;
const STRNAME: u8 = 0x06;
const ENDSTR: u8 = 0x07;
const XY: u8 = 0x10;
const ENDEL: u8 = 0x11;
const SPACING: u8 = 0x18; // discontinued, which gds21 refuses
const GENERATIONS: u8 = 0x22; // valid, which gds21 does not support

const DEBUG_SHAPES: [&str; 11] = [
    "Error {",
    "Utf8Error",
    "Str(",
    "RecordLen(",
    "Boxed(",
    "RecordDecode(",
    "InvalidRecordType(",
    "InvalidDataType(",
    "Unsupported(",
    "Parse {",
    "kind: ",
];

/// A folder of its own for every test, removed when the test ends
struct Scratch(PathBuf);

impl Scratch {
    fn new(test: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("brusize-input-{}-{test}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        Scratch(dir)
    }

    fn write(&self, name: &str, stream: &[u8]) -> PathBuf {
        let path = self.0.join(name);
        std::fs::write(&path, stream).unwrap();
        path
    }

    /// The 8-finger input pair as the layout command writes it
    fn good_stream(&self) -> Vec<u8> {
        let path = self.0.join("good.gds");
        let spec = InputPairSpec {
            finger_width_nm: 2000,
            length_nm: 500,
            fingers: 8,
        };
        input_pair::layout(&spec).unwrap().write_gds(&path).unwrap();
        std::fs::read(&path).unwrap()
    }

    /// Checks `stream` saved as `name` and returns the message it fails with
    fn refusal(&self, name: &str, stream: &[u8]) -> String {
        let path = self.write(name, stream);
        let message = match check_layout(&path, "input_pair") {
            Ok(report) => panic!("{name} passes but should fail:\n{report}"),
            Err(error) => format!("{error:#}"),
        };
        assert_plain(&message, name);
        message
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn assert_plain(message: &str, name: &str) {
    assert!(message.contains(name), "the message does not name {name}: {message}");
    for shape in DEBUG_SHAPES {
        assert!(!message.contains(shape), "debug text `{shape}` in: {message}");
    }
}

fn expect(message: &str, reason: &str) {
    assert!(message.contains(reason), "expected `{reason}` in: {message}");
}

/// Offsets and types of the records up to ENDLIB
fn records(stream: &[u8]) -> Vec<(usize, u8)> {
    let mut found = Vec::new();
    let mut at = 0;
    while at + 4 <= stream.len() {
        let kind = stream[at + 2];
        found.push((at, kind));
        if kind == ENDLIB {
            break;
        }
        at += u16::from_be_bytes([stream[at], stream[at + 1]]) as usize;
    }
    found
}

fn first(stream: &[u8], kind: u8) -> usize {
    records(stream).iter().find(|r| r.1 == kind).unwrap().0
}

fn last(stream: &[u8], kind: u8) -> usize {
    records(stream).iter().rfind(|r| r.1 == kind).unwrap().0
}

fn record_length(stream: &[u8], at: usize) -> usize {
    u16::from_be_bytes([stream[at], stream[at + 1]]) as usize
}

/// `stream` with the record at `at` replaced by `record`
fn replaced(stream: &[u8], at: usize, record: &[u8]) -> Vec<u8> {
    let end = at + record_length(stream, at);
    [&stream[..at], record, &stream[end..]].concat()
}

fn check_layout_command(path: &std::path::Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_brusize"))
        .arg("check-layout")
        .arg(path)
        .arg("input_pair")
        .output()
        .unwrap()
}

// NOT A STREAM
#[test]
fn empty_file_is_named() {
    let scratch = Scratch::new("empty");
    expect(&scratch.refusal("empty.gds", b""), "empty file");
}

#[test]
fn text_file_is_not_a_stream() {
    let scratch = Scratch::new("text");
    let message = scratch.refusal("notes.gds", b"input_pair: 8 fingers of 2 um by 0.5 um\n");
    expect(&message, "not a GDS stream");
    let message = scratch.refusal("short.gds", b"ok");
    expect(&message, "not a GDS stream");
}

// CUT SHORT
#[test]
fn cut_streams_name_the_byte() {
    let scratch = Scratch::new("cut");
    let good = scratch.good_stream();
    assert_eq!(first(&good, HEADER), 0);
    let xy = first(&good, XY);
    let endlib = last(&good, ENDLIB);
    let middle = records(&good)[records(&good).len() / 2].0;
    let cases = [
        (3, "truncated at byte 3, inside the HEADER record at byte 0".to_string()),
        (5, "truncated at byte 5, inside the HEADER record at byte 0".to_string()),
        (
            xy + 6,
            format!("truncated at byte {}, inside the XY record at byte {xy}", xy + 6),
        ),
        (middle, format!("truncated at byte {middle}, before ENDLIB")),
        (endlib, format!("truncated at byte {endlib}, before ENDLIB")),
        (
            endlib + 2,
            format!("truncated at byte {}, inside the record at byte {endlib}", endlib + 2),
        ),
        (
            endlib + 3,
            format!(
                "truncated at byte {}, inside the ENDLIB record at byte {endlib}",
                endlib + 3
            ),
        ),
    ];
    for (end, reason) in cases {
        let message = scratch.refusal(&format!("cut{end}.gds"), &good[..end]);
        expect(&message, &reason);
    }
}

#[test]
fn padding_after_endlib_is_ignored() {
    let scratch = Scratch::new("padding");
    let mut stream = scratch.good_stream();
    stream.resize(stream.len().div_ceil(2048) * 2048 + 2048, 0);
    let path = scratch.write("padded.gds", &stream);
    check_layout(&path, "input_pair").unwrap();
}

// GARBLED RECORDS
#[test]
fn garbled_record_lengths_are_located() {
    let scratch = Scratch::new("length");
    let good = scratch.good_stream();
    let xy = last(&good, XY);
    for length in [0u16, 2, 7] {
        let mut stream = good.clone();
        stream[xy..xy + 2].copy_from_slice(&length.to_be_bytes());
        let message = scratch.refusal(&format!("length{length}.gds"), &stream);
        expect(
            &message,
            &format!("the XY record at byte {xy} has a length of {length} bytes"),
        );
    }

    // A length that runs past the end of the file cannot be told from a cut stream.
    let mut stream = good.clone();
    stream[xy..xy + 2].copy_from_slice(&0xfffe_u16.to_be_bytes());
    let message = scratch.refusal("overlong.gds", &stream);
    expect(
        &message,
        &format!("truncated at byte {}, inside the XY record at byte {xy}", good.len()),
    );

    // A shorter even length reframes the rest of the stream, which then fails somewhere after it.
    let mut stream = good.clone();
    let shorter = record_length(&good, xy) as u16 - 8;
    stream[xy..xy + 2].copy_from_slice(&shorter.to_be_bytes());
    let message = scratch.refusal("reframed.gds", &stream);
    expect(&message, " record at byte ");
}

#[test]
fn unparsable_records_are_located() {
    let scratch = Scratch::new("records");
    let good = scratch.good_stream();
    let units = first(&good, UNITS);
    let endel = first(&good, ENDEL);

    let mut stream = good.clone();
    stream[units + 3] = 3;
    let message = scratch.refusal("units.gds", &stream);
    expect(&message, &format!("cannot parse the UNITS record at byte {units}"));

    let mut stream = good.clone();
    stream[endel + 2] = ENDSTR;
    let message = scratch.refusal("endstr.gds", &stream);
    expect(&message, &format!("cannot parse the ENDSTR record at byte {endel}"));

    let mut stream = good.clone();
    stream[endel + 2] = SPACING;
    let message = scratch.refusal("spacing.gds", &stream);
    expect(&message, &format!("cannot parse the SPACING record at byte {endel}"));

    let mut stream = good.clone();
    stream[endel + 2] = 0x6c;
    let message = scratch.refusal("unknown.gds", &stream);
    expect(
        &message,
        &format!("cannot parse the record of unknown type 0x6C at byte {endel}"),
    );

    let mut stream = good.clone();
    stream[endel + 3] = 9;
    let message = scratch.refusal("datatype.gds", &stream);
    expect(&message, &format!("cannot parse the ENDEL record at byte {endel}"));

    let libname = first(&good, LIBNAME);
    let message = scratch.refusal("libname.gds", &replaced(&good, libname, &[0, 4, LIBNAME, 6]));
    expect(&message, &format!("cannot parse the LIBNAME record at byte {libname}"));

    let strname = first(&good, STRNAME);
    let mut stream = good.clone();
    let length = record_length(&good, strname);
    stream[strname + 4..strname + length].fill(0xff);
    let message = scratch.refusal("strname.gds", &stream);
    expect(&message, &format!("cannot parse the STRNAME record at byte {strname}"));

    let xy = first(&good, XY);
    let length = record_length(&good, xy);
    let mut shorter = good[xy..xy + length - 4].to_vec();
    shorter[..2].copy_from_slice(&(length as u16 - 4).to_be_bytes());
    let message = scratch.refusal("half.gds", &replaced(&good, xy, &shorter));
    expect(
        &message,
        &format!("cannot parse the XY record at byte {xy}, which holds half a point"),
    );

    let stream = replaced(&good, last(&good, ENDSTR), &[]);
    let message = scratch.refusal("endlib.gds", &stream);
    let endlib = last(&stream, ENDLIB);
    expect(&message, &format!("cannot parse the ENDLIB record at byte {endlib}"));

    // A missing record is named by the reader alone, without an offset.
    let message = scratch.refusal("nounits.gds", &replaced(&good, units, &[]));
    expect(&message, "units");

    let generations = [0, 6, GENERATIONS, 2, 0, 3];
    let stream = [&good[..units], &generations, &good[units..]].concat();
    let message = scratch.refusal("generations.gds", &stream);
    expect(
        &message,
        &format!("cannot parse the GENERATIONS record at byte {units}"),
    );
}

// THROUGH THE BINARY
#[test]
fn binary_fails_with_the_file_and_the_reason() {
    let scratch = Scratch::new("binary");
    let good = scratch.good_stream();
    let endlib = last(&good, ENDLIB);
    let cases = [
        ("empty.gds", Vec::new(), "empty file".to_string()),
        (
            "text.gds",
            b"vss gate_a gate_b\n".to_vec(),
            "not a GDS stream".to_string(),
        ),
        (
            "cut.gds",
            good[..endlib].to_vec(),
            format!("truncated at byte {endlib}, before ENDLIB"),
        ),
    ];
    for (name, stream, reason) in cases {
        let output = check_layout_command(&scratch.write(name, &stream));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{name}: {stderr}");
        assert!(output.stdout.is_empty(), "{name}");
        assert_plain(&stderr, name);
        expect(&stderr, &reason);
    }
}

#[test]
fn binary_report_on_a_good_stream_is_unchanged() {
    let scratch = Scratch::new("report");
    scratch.good_stream();
    let path = scratch.0.join("good.gds");
    let output = check_layout_command(&path);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let expected = format!(
        "input_pair in {}: common-centroid pair passes\n\
         gates: 8 A, 8 B, 4 dummy\n\
         row at y = 3.14 um: DBBAAAABBD\n\
         row at y = 6.15 um: DAABBBBAAD\n\
         centroid: A at (7.005, 4.645) um, B at (7.005, 4.645) um\n\
         guard ring: closed p+ ring around 2 pair rows\n",
        path.display()
    );
    assert_eq!(String::from_utf8_lossy(&output.stdout), expected);
}
