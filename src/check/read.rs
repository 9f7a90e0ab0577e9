use super::um;
use crate::layout::Rect;
use crate::pdk::{self, Layer};
use anyhow::{Result, anyhow, bail};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};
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
    let mut bytes = std::fs::read(path).map_err(|e| anyhow!("gds: cannot read {}: {e}", path.display()))?;
    clear_dates(&mut bytes);

    // gds21 0.2 panics on some malformed records (a string of length zero), so a panic is caught
    // and reported as an unreadable file.
    let library = std::panic::catch_unwind(move || GdsLibrary::from_bytes(bytes))
        .map_err(|_| anyhow!("gds: {} is not a readable GDS (malformed record)", path.display()))?
        .map_err(|e| {
            anyhow!(
                "gds: {} is not a readable GDS ({})",
                path.display(),
                shortened(&format!("{e:?}"))
            )
        })?;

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

fn shortened(text: &str) -> String {
    match text.char_indices().nth(160) {
        Some((end, _)) => format!("{}...", &text[..end]),
        None => text.to_string(),
    }
}

/// Overwrites the dates of every BGNLIB and BGNSTR record with 2000-01-01 00:00:00
///
/// gds21 0.2 panics on dates that chrono rejects, and some tools write all-zero dates. The check
/// never uses the dates. A walk that loses the record framing stops and leaves the rest to the parser.
fn clear_dates(bytes: &mut [u8]) {
    const BGNLIB: u8 = 0x01;
    const ENDLIB: u8 = 0x04;
    const BGNSTR: u8 = 0x05;
    const DATE: [u16; 6] = [2000, 1, 1, 0, 0, 0];
    let mut at = 0;
    while at + 4 <= bytes.len() {
        let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        if length < 4 || at + length > bytes.len() {
            return;
        }
        let record = bytes[at + 2];
        if record == ENDLIB {
            return;
        }
        if (record == BGNLIB || record == BGNSTR) && length == 28 {
            for (k, value) in DATE.iter().chain(DATE.iter()).enumerate() {
                let field = at + 4 + 2 * k;
                bytes[field..field + 2].copy_from_slice(&value.to_be_bytes());
            }
        }
        at += length;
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
