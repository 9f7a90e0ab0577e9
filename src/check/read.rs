use super::um;
use crate::layout::Rect;
use crate::pdk::{self, Layer};
use anyhow::{Result, anyhow, bail};
use gds21::{GdsElement, GdsError, GdsLibrary, GdsPoint, GdsRecord, GdsStrans, GdsStruct};
use std::collections::HashMap;
use std::path::Path;

const MAX_READ_PROBLEMS: usize = 20;

// READING
pub(super) struct Text {
    pub(super) layer: Layer,
    pub(super) x: i64,
    pub(super) y: i64,
    pub(super) string: String,
}

#[derive(Default)]
pub(super) struct Shapes {
    pub(super) rects: Vec<Rect>,
    pub(super) texts: Vec<Text>,
    problems: Vec<String>,
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Purpose {
    Drawing(Layer),
    Pin,
    Label(Layer),
    Ignored,
}

fn purpose(layer: i16, datatype: i16) -> Purpose {
    if let Some(drawn) = Layer::from_gds(layer, datatype) {
        return Purpose::Drawing(drawn);
    }
    for candidate in pdk::LAYERS {
        if let Some((pin, label)) = candidate.pin_label() {
            if candidate.drawing().0 == layer && datatype == pin {
                return Purpose::Pin;
            }
            if candidate.drawing().0 == layer && datatype == label {
                return Purpose::Label(candidate);
            }
        }
    }
    Purpose::Ignored
}

pub(super) fn read(path: &Path, cell: &str) -> Result<Shapes> {
    let mut stream = std::fs::read(path).map_err(|e| anyhow!("gds: cannot read {}: {e}", path.display()))?;
    let unreadable = |why: String| anyhow!("gds: {} is not a readable GDS ({why})", path.display());
    let records = frame(&stream).map_err(unreadable)?;
    clear_dates(&mut stream, &records);

    // gds21 0.2 panics on some malformed records that the framing does not catch, so a panic is
    // caught and reported as an unreadable file.
    let parsed = std::panic::catch_unwind(|| GdsLibrary::from_bytes(stream.clone()))
        .map_err(|_| unreadable("the reader stopped on a malformed record".to_string()))?;
    let library = parsed.map_err(|error| unreadable(refused(&error, &records, &stream)))?;

    let db_unit = library.units.db_unit();
    if (db_unit / 1e-9 - 1.0).abs() > 1e-6 {
        bail!(
            "gds: {} has a database unit of {db_unit:e} m, and the check reads 1 nm only",
            path.display()
        );
    }

    let structs: HashMap<&str, &GdsStruct> = library.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let Some(top) = structs.get(cell) else {
        bail!("gds: {} has no structure named {cell}", path.display());
    };
    let mut shapes = Shapes::default();
    let mut stack = vec![cell.to_string()];
    flatten(&structs, top, Transform::IDENTITY, &mut stack, &mut shapes);

    if !shapes.problems.is_empty() {
        let mut lines: Vec<String> = shapes.problems.iter().take(MAX_READ_PROBLEMS).cloned().collect();
        if shapes.problems.len() > MAX_READ_PROBLEMS {
            lines.push(format!(
                "gds: {} more elements cannot be read",
                shapes.problems.len() - MAX_READ_PROBLEMS
            ));
        }
        bail!("{}", lines.join("\n"));
    }
    Ok(shapes)
}

// STREAM RECORDS
const HEADER_START: [u8; 4] = [0, 6, 0, 2]; // length, type and data type of every HEADER record
const HEADER: u8 = 0x00;
const BGNLIB: u8 = 0x01;
const ENDLIB: u8 = 0x04;
const BGNSTR: u8 = 0x05;
const XY: u8 = 0x10;
const STRING_DATA: u8 = 6;
const UNSUPPORTED: [u8; 8] = [0x1f, 0x20, 0x22, 0x23, 0x36, 0x39, 0x3a, 0x3b]; // library records gds21 0.2 refuses

const RECORD_NAMES: &str = "HEADER BGNLIB LIBNAME UNITS ENDLIB BGNSTR STRNAME ENDSTR \
    BOUNDARY PATH SREF AREF TEXT LAYER DATATYPE WIDTH XY ENDEL SNAME COLROW TEXTNODE NODE TEXTTYPE \
    PRESENTATION SPACING STRING STRANS MAG ANGLE UINTEGER USTRING REFLIBS FONTS PATHTYPE GENERATIONS \
    ATTRTABLE STYPTABLE STRTYPE ELFLAGS ELKEY LINKTYPE LINKKEYS NODETYPE PROPATTR PROPVALUE BOX BOXTYPE \
    PLEX BGNEXTN ENDEXTN TAPENUM TAPECODE STRCLASS RESERVED FORMAT MASK ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR";

const DATA_NAMES: [&str; 7] = [
    "untyped",
    "bit array",
    "2-byte integer",
    "4-byte integer",
    "4-byte real",
    "8-byte real",
    "string",
];

#[derive(Clone, Copy, Debug)]
struct Record {
    offset: usize,
    kind: u8,
    data: u8,
    length: usize, // header included
}

impl Record {
    fn content<'a>(&self, stream: &'a [u8]) -> &'a [u8] {
        &stream[self.offset + 4..self.offset + self.length]
    }
}

/// Words for a record, such as "the XY record at byte 960"
fn record_at(kind: u8, offset: usize) -> String {
    match RECORD_NAMES.split_whitespace().nth(kind as usize) {
        Some(name) => format!("the {name} record at byte {offset}"),
        None => format!("the record of unknown type 0x{kind:02X} at byte {offset}"),
    }
}

/// Headers of the records up to ENDLIB, or why the stream cannot be split into records
fn frame(stream: &[u8]) -> Result<Vec<Record>, String> {
    if stream.is_empty() {
        return Err("empty file".to_string());
    }
    let start = stream.len().min(HEADER_START.len());
    if stream[..start] != HEADER_START[..start] {
        return Err("not a GDS stream, the first record is not a HEADER record".to_string());
    }

    let mut records = Vec::new();
    let mut offset = 0;
    loop {
        if offset + 4 > stream.len() {
            return Err(truncated(stream, offset));
        }
        let record = Record {
            offset,
            kind: stream[offset + 2],
            data: stream[offset + 3],
            length: u16::from_be_bytes([stream[offset], stream[offset + 1]]) as usize,
        };
        if record.length < 4 || record.length % 2 == 1 {
            return Err(format!(
                "{} has a length of {} bytes, and a record length must be even and at least 4",
                record_at(record.kind, offset),
                record.length
            ));
        }
        if offset + record.length > stream.len() {
            return Err(truncated(stream, offset));
        }
        // gds21 0.2 panics on a string record without characters, so it is refused here.
        if record.data == STRING_DATA && record.length == 4 {
            return Err(format!(
                "cannot parse {}, which holds an empty string",
                record_at(record.kind, offset)
            ));
        }
        records.push(record);
        if record.kind == ENDLIB {
            return Ok(records);
        }
        offset += record.length;
    }
}

/// Where a stream that ends before ENDLIB stops, given the offset of the record it stops in
fn truncated(stream: &[u8], offset: usize) -> String {
    let end = stream.len();
    if offset == end {
        return format!("truncated at byte {end}, before ENDLIB");
    }
    let kind = if offset == 0 {
        Some(HEADER)
    } else {
        stream.get(offset + 2).copied()
    };
    match kind {
        Some(kind) => format!("truncated at byte {end}, inside {}", record_at(kind, offset)),
        None => format!("truncated at byte {end}, inside the record at byte {offset}"),
    }
}

/// The record that gds21 refused and why, found among the framed records because its errors
/// carry no byte offset
fn refused(error: &GdsError, records: &[Record], stream: &[u8]) -> String {
    let (record, why) = match error {
        GdsError::RecordDecode(kind, data, length) => (
            records
                .iter()
                .find(|r| r.kind == *kind as u8 && r.data == *data as u8 && r.length == *length as usize + 4),
            format!("which holds {length} bytes of {} data", DATA_NAMES[*data as usize]),
        ),
        GdsError::InvalidRecordType(kind) => (
            records.iter().find(|r| r.kind == *kind),
            "which is a record type the reader does not accept".to_string(),
        ),
        GdsError::InvalidDataType(data) => (
            records.iter().find(|r| r.data == *data),
            format!("which has the unknown data type {data}"),
        ),
        GdsError::Unsupported(..) => (
            records.iter().find(|r| UNSUPPORTED.contains(&r.kind)),
            "which the reader does not support".to_string(),
        ),
        // The parser reads one record ahead, except once it holds ENDLIB.
        GdsError::Parse { record, recordnum, .. } => {
            let index = match record {
                GdsRecord::EndLib => records.len() - 1,
                _ => recordnum.saturating_sub(2),
            };
            (records.get(index), "which is out of place or malformed".to_string())
        }
        GdsError::Str(text) if text.contains("coordinate") => (
            records.iter().find(|r| r.kind == XY && (r.length - 4) % 8 != 0),
            "which holds half a point".to_string(),
        ),
        GdsError::Boxed(_) => (
            records
                .iter()
                .find(|r| r.data == STRING_DATA && std::str::from_utf8(trimmed(r.content(stream))).is_err()),
            "which is not an ASCII string".to_string(),
        ),
        _ => (None, String::new()),
    };

    match (record, error) {
        (Some(record), _) => format!("cannot parse {}, {why}", record_at(record.kind, record.offset)),
        (None, GdsError::Str(text)) => format!("the reader refused it with \"{text}\""),
        (None, GdsError::Boxed(inner)) => format!("the reader refused it with \"{inner}\""),
        (None, _) => "the reader stopped on a malformed record".to_string(),
    }
}

/// A string record's characters without the NUL that pads them to an even length
fn trimmed(content: &[u8]) -> &[u8] {
    content.strip_suffix(&[0]).unwrap_or(content)
}

/// Overwrites the dates of every BGNLIB and BGNSTR record with 2000-01-01 00:00:00
///
/// gds21 0.2 panics on dates that chrono rejects, and some tools write all-zero dates. The check
/// never uses the dates.
fn clear_dates(stream: &mut [u8], records: &[Record]) {
    const DATE: [u16; 6] = [2000, 1, 1, 0, 0, 0];
    for record in records {
        if (record.kind == BGNLIB || record.kind == BGNSTR) && record.length == 28 {
            for (k, value) in DATE.iter().chain(DATE.iter()).enumerate() {
                let field = record.offset + 4 + 2 * k;
                stream[field..field + 2].copy_from_slice(&value.to_be_bytes());
            }
        }
    }
}

/// An integer placement: rotation by quarter turns, reflection, translation
#[derive(Clone, Copy)]
struct Transform {
    xx: i64,
    xy: i64,
    yx: i64,
    yy: i64,
    dx: i64,
    dy: i64,
}

impl Transform {
    const IDENTITY: Transform = Transform {
        xx: 1,
        xy: 0,
        yx: 0,
        yy: 1,
        dx: 0,
        dy: 0,
    };

    fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        (self.xx * x + self.xy * y + self.dx, self.yx * x + self.yy * y + self.dy)
    }

    /// This placement applied after `inner`
    fn after(&self, inner: &Transform) -> Transform {
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Transform {
            xx: self.xx * inner.xx + self.xy * inner.yx,
            xy: self.xx * inner.xy + self.xy * inner.yy,
            yx: self.yx * inner.xx + self.yy * inner.yx,
            yy: self.yx * inner.xy + self.yy * inner.yy,
            dx,
            dy,
        }
    }

    fn rect(&self, layer: Layer, (x0, y0, x1, y1): (i64, i64, i64, i64)) -> Rect {
        let (ax, ay) = self.apply(x0, y0);
        let (bx, by) = self.apply(x1, y1);
        Rect::new(layer, ax, ay, bx, by)
    }
}

/// Placement of an SREF, which GDS defines as reflection about x, then rotation, then translation
fn placement(strans: Option<&GdsStrans>, origin: &GdsPoint) -> Result<Transform, String> {
    let mut transform = Transform {
        dx: origin.x as i64,
        dy: origin.y as i64,
        ..Transform::IDENTITY
    };
    let Some(strans) = strans else {
        return Ok(transform);
    };
    if strans.abs_mag || strans.abs_angle {
        return Err("uses an absolute magnification or angle".to_string());
    }
    if let Some(mag) = strans.mag.filter(|mag| (mag - 1.0).abs() > 1e-9) {
        return Err(format!("is magnified by {mag}"));
    }
    let angle = strans.angle.unwrap_or(0.0);
    let quarters = angle / 90.0;
    if (quarters - quarters.round()).abs() > 1e-9 {
        return Err(format!("is rotated by {angle} degrees"));
    }
    let (cos, sin) = match (quarters.round() as i64).rem_euclid(4) {
        0 => (1, 0),
        1 => (0, 1),
        2 => (-1, 0),
        _ => (0, -1),
    };
    let flip = if strans.reflected { -1 } else { 1 };
    transform.xx = cos;
    transform.xy = -sin * flip;
    transform.yx = sin;
    transform.yy = cos * flip;
    Ok(transform)
}

fn flatten(
    structs: &HashMap<&str, &GdsStruct>,
    structure: &GdsStruct,
    place: Transform,
    stack: &mut Vec<String>,
    shapes: &mut Shapes,
) {
    let name = &structure.name;
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let kind = purpose(boundary.layer, boundary.datatype);
                if kind == Purpose::Ignored {
                    continue;
                }
                match rectangle(&boundary.xy) {
                    Ok(corners) => {
                        if let Purpose::Drawing(layer) = kind {
                            shapes.rects.push(place.rect(layer, corners));
                        }
                    }
                    Err(why) => shapes.problems.push(format!(
                        "gds: {name}: boundary on {}/{} at {} {why}",
                        boundary.layer,
                        boundary.datatype,
                        at(&boundary.xy)
                    )),
                }
            }
            GdsElement::GdsPath(path) => {
                if purpose(path.layer, path.datatype) != Purpose::Ignored {
                    shapes.problems.push(format!(
                        "gds: {name}: path on {}/{} at {} cannot be read (draw it as rectangles)",
                        path.layer,
                        path.datatype,
                        at(&path.xy)
                    ));
                }
            }
            GdsElement::GdsBox(shape) => {
                if purpose(shape.layer, shape.boxtype) != Purpose::Ignored {
                    shapes.problems.push(format!(
                        "gds: {name}: box element on {}/{} cannot be read",
                        shape.layer, shape.boxtype
                    ));
                }
            }
            GdsElement::GdsNode(node) => {
                if purpose(node.layer, node.nodetype) != Purpose::Ignored {
                    shapes.problems.push(format!(
                        "gds: {name}: node element on {}/{} cannot be read",
                        node.layer, node.nodetype
                    ));
                }
            }
            GdsElement::GdsArrayRef(array) => {
                shapes
                    .problems
                    .push(format!("gds: {name}: array reference to {} cannot be read", array.name));
            }
            GdsElement::GdsTextElem(text) => {
                if let Purpose::Label(layer) = purpose(text.layer, text.texttype) {
                    let (x, y) = place.apply(text.xy.x as i64, text.xy.y as i64);
                    shapes.texts.push(Text {
                        layer,
                        x,
                        y,
                        string: text.string.clone(),
                    });
                }
            }
            GdsElement::GdsStructRef(reference) => {
                let Some(child) = structs.get(reference.name.as_str()) else {
                    shapes
                        .problems
                        .push(format!("gds: {name}: reference to missing cell {}", reference.name));
                    continue;
                };
                if stack.contains(&reference.name) {
                    shapes
                        .problems
                        .push(format!("gds: {name}: reference to {} closes a cycle", reference.name));
                    continue;
                }
                let local = match placement(reference.strans.as_ref(), &reference.xy) {
                    Ok(local) => local,
                    Err(why) => {
                        shapes
                            .problems
                            .push(format!("gds: {name}: reference to {} {why}", reference.name));
                        continue;
                    }
                };
                stack.push(reference.name.clone());
                flatten(structs, child, place.after(&local), stack, shapes);
                stack.pop();
            }
        }
    }
}

fn at(points: &[GdsPoint]) -> String {
    match points.first() {
        Some(p) => format!("({}, {}) um", um(p.x as i128, 1), um(p.y as i128, 1)),
        None => "no point".to_string(),
    }
}

/// Corners of a boundary that is an axis-aligned rectangle of positive area
fn rectangle(xy: &[GdsPoint]) -> Result<(i64, i64, i64, i64), String> {
    let mut points: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    let count = points.len();
    if count < 3 {
        return Err(format!("has only {count} vertices"));
    }
    let edges: Vec<((i64, i64), (i64, i64))> = (0..count).map(|k| (points[k], points[(k + 1) % count])).collect();
    if edges.iter().any(|(a, b)| a.0 != b.0 && a.1 != b.1) {
        return Err("is not Manhattan".to_string());
    }
    let alternating = edges
        .iter()
        .zip(edges.iter().cycle().skip(1))
        .all(|((a, b), (c, d))| (a.1 == b.1) != (c.1 == d.1));
    if count != 4 || !alternating {
        return Err(format!("is not a rectangle ({count} vertices)"));
    }
    let (x0, x1) = (points.iter().map(|p| p.0).min(), points.iter().map(|p| p.0).max());
    let (y0, y1) = (points.iter().map(|p| p.1).min(), points.iter().map(|p| p.1).max());
    match (x0, y0, x1, y1) {
        (Some(x0), Some(y0), Some(x1), Some(y1)) if x1 > x0 && y1 > y0 => Ok((x0, y0, x1, y1)),
        _ => Err("has no area".to_string()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn points(corners: &[(i32, i32)]) -> Vec<GdsPoint> {
        GdsPoint::vec(corners)
    }

    #[test]
    fn rectangles_are_read_and_other_boundaries_refused() {
        assert_eq!(
            rectangle(&points(&[(0, 0), (10, 0), (10, 5), (0, 5), (0, 0)])),
            Ok((0, 0, 10, 5))
        );
        assert_eq!(
            rectangle(&points(&[(0, 0), (0, 5), (10, 5), (10, 0)])),
            Ok((0, 0, 10, 5))
        );
        assert!(
            rectangle(&points(&[(0, 0), (10, 0), (5, 5), (0, 0)]))
                .unwrap_err()
                .contains("Manhattan")
        );
        let ell = [(0, 0), (10, 0), (10, 5), (5, 5), (5, 10), (0, 10), (0, 0)];
        assert!(rectangle(&points(&ell)).unwrap_err().contains("not a rectangle"));
        assert!(rectangle(&points(&[(0, 0), (10, 0), (10, 0), (0, 0), (0, 0)])).is_err());
    }

    #[test]
    fn records_are_framed_up_to_endlib() {
        let mut stream = vec![0, 6, 0, 2, 0, 3, 0, 4, ENDLIB, 0];
        stream.extend([0; 6]);
        let records = frame(&stream).unwrap();
        let offsets: Vec<(usize, u8)> = records.iter().map(|r| (r.offset, r.kind)).collect();
        assert_eq!(offsets, [(0, HEADER), (6, ENDLIB)]);

        assert_eq!(
            frame(&stream[..2]).unwrap_err(),
            "truncated at byte 2, inside the HEADER record at byte 0"
        );
        assert_eq!(
            frame(&stream[..9]).unwrap_err(),
            "truncated at byte 9, inside the ENDLIB record at byte 6"
        );
        assert_eq!(frame(&stream[..6]).unwrap_err(), "truncated at byte 6, before ENDLIB");
        assert!(frame(b"GDS").unwrap_err().starts_with("not a GDS stream"));
        assert_eq!(record_at(0x3b, 8), "the LIBSECUR record at byte 8");
        assert_eq!(record_at(0x3c, 8), "the record of unknown type 0x3C at byte 8");
    }

    #[test]
    fn placements_compose() {
        let turn = GdsStrans {
            angle: Some(90.0),
            reflected: true,
            ..Default::default()
        };
        let place = placement(Some(&turn), &GdsPoint::new(100, 0)).unwrap();
        assert_eq!(place.apply(10, 20), (120, 10));
        assert_eq!(place.after(&place).apply(10, 20), (110, 120));
        let skew = GdsStrans {
            angle: Some(45.0),
            ..Default::default()
        };
        assert!(placement(Some(&skew), &GdsPoint::new(0, 0)).is_err());
    }
}
