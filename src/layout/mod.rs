// Rectangles on the 5 nm grid, and their GDS view.

pub mod input_pair;
pub mod primitives;

use crate::pdk::{self, Layer};
use anyhow::{Context, Result, bail};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub layer: Layer,
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            layer,
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// Centred on (xc, yc) as nearly as the grid allows; the lower left corner snaps down
    pub fn centred(layer: Layer, xc: i64, yc: i64, width: i64, height: i64) -> Rect {
        let x0 = (xc - width / 2).div_euclid(pdk::GRID) * pdk::GRID;
        let y0 = (yc - height / 2).div_euclid(pdk::GRID) * pdk::GRID;
        Rect::new(layer, x0, y0, x0 + width, y0 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.layer, self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn on(&self, layer: Layer) -> Rect {
        Rect { layer, ..*self }
    }
}

/// A port label: a pin rectangle on the layer's pin purpose and its text
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub rects: Vec<Rect>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, rect: Rect) {
        self.rects.push(rect);
    }

    pub fn extend(&mut self, rects: impl IntoIterator<Item = Rect>) {
        self.rects.extend(rects);
    }

    pub fn label(&mut self, text: &str, rect: Rect) {
        self.labels.push(Label {
            text: text.to_string(),
            rect,
        });
    }

    pub fn bbox(&self) -> Option<(i64, i64, i64, i64)> {
        let mut rects = self.rects.iter();
        let first = rects.next()?;
        Some(rects.fold((first.x0, first.y0, first.x1, first.y1), |b, r| {
            (b.0.min(r.x0), b.1.min(r.y0), b.2.max(r.x1), b.3.max(r.y1))
        }))
    }

    /// Every coordinate on the grid and every rectangle of positive size
    pub fn validate(&self) -> Result<()> {
        for r in self.rects.iter().chain(self.labels.iter().map(|l| &l.rect)) {
            if ![r.x0, r.y0, r.x1, r.y1].iter().all(|v| pdk::on_grid(*v)) {
                bail!(
                    "{}: {} rectangle {:?} is off the {} nm grid",
                    self.name,
                    r.layer.name(),
                    r,
                    pdk::GRID
                );
            }
            if r.width() <= 0 || r.height() <= 0 {
                bail!("{}: {} rectangle {:?} has no area", self.name, r.layer.name(), r);
            }
        }
        Ok(())
    }

    pub fn to_gds(&self) -> Result<GdsLibrary> {
        self.validate()?;
        let mut structure = GdsStruct::new(&self.name);
        for r in &self.rects {
            let (layer, datatype) = r.layer.drawing();
            structure.elems.push(boundary(layer, datatype, r)?);
        }
        for label in &self.labels {
            let Some((pin, text)) = label.rect.layer.pin_label() else {
                bail!(
                    "{}: label {} is on {}, which carries no pins",
                    self.name,
                    label.text,
                    label.rect.layer.name()
                );
            };
            let (layer, _) = label.rect.layer.drawing();
            structure.elems.push(boundary(layer, pin, &label.rect)?);
            let centre = GdsPoint::new(
                to_i32((label.rect.x0 + label.rect.x1) / 2)?,
                to_i32((label.rect.y0 + label.rect.y1) / 2)?,
            );
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer,
                texttype: text,
                xy: centre,
                ..Default::default()
            }));
        }
        let mut library = GdsLibrary::new(&self.name);
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.structs.push(structure);
        Ok(library)
    }

    /// Writes through a temporary file, so that a failed step leaves no half-written GDS
    pub fn write_gds(&self, path: &Path) -> Result<()> {
        let mut bytes = Vec::new();
        self.to_gds()?
            .write(&mut bytes)
            .map_err(|e| anyhow::anyhow!("encoding the GDS of {}: {e}", self.name))?;
        crate::write_all_atomic(&[(path, &bytes)])
    }
}

fn to_i32(v: i64) -> Result<i32> {
    i32::try_from(v).with_context(|| format!("coordinate {v} nm does not fit a GDS record"))
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> Result<GdsElement> {
    let (x0, y0, x1, y1) = (to_i32(r.x0)?, to_i32(r.y0)?, to_i32(r.x1)?, to_i32(r.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![
            GdsPoint::new(x0, y0),
            GdsPoint::new(x1, y0),
            GdsPoint::new(x1, y1),
            GdsPoint::new(x0, y1),
            GdsPoint::new(x0, y0),
        ],
        ..Default::default()
    }))
}
