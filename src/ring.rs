use serde::{Deserialize, Serialize};

use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::contact_positions;
use crate::tech::Tech;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum TapKind {
    Ptap,
    Ntap,
}

/// A closed ring of tap diffusion around `inner`, the ring's inner diffusion edge.
/// An ntap ring also fills the whole ring and its inside with NWell.
#[derive(Debug, Clone, PartialEq)]
pub struct GuardRing {
    pub kind: TapKind,
    pub inner: Rect,
    pub width: i64,
}

pub struct RingDrawing {
    pub drawing: Drawing,
    pub metal: Vec<Rect>,
    pub outer: Rect,
}

fn frame(inner: Rect, outer: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

impl GuardRing {
    pub fn min_width(tech: &Tech) -> Result<i64> {
        Ok(tech.rule("Cnt_a")? + 2 * tech.rule("Cnt_c")?)
    }

    pub fn draw(&self, tech: &Tech) -> Result<RingDrawing> {
        let min_width = GuardRing::min_width(tech)?;
        tech.check_grid("ring width", self.width)?;
        if self.width < min_width {
            return Err(Error::BelowMinimum {
                what: "ring width".to_string(),
                value_um: self.width as f64 / 1000.0,
                rule: "Cnt_a + 2 Cnt_c".to_string(),
                minimum_um: min_width as f64 / 1000.0,
            });
        }
        for (what, v) in [("x0", self.inner.x0), ("y0", self.inner.y0), ("x1", self.inner.x1), ("y1", self.inner.y1)] {
            tech.check_grid(&format!("ring inner {what}"), v)?;
        }
        let activ = tech.layer("Activ", "drawing")?;
        let cont = tech.layer("Cont", "drawing")?;
        let metal1 = tech.layer("Metal1", "drawing")?;
        let cont_size = tech.rule("Cnt_a")?;
        let cont_space = tech.rule("Cnt_b")?;
        let cont_in_activ = tech.rule("Cnt_c")?;

        let inner = self.inner;
        let outer = inner.grow(self.width);
        let mut drawing = Drawing::default();
        let sides = frame(inner, outer);
        for side in &sides {
            drawing.rect(activ, *side);
            drawing.rect(metal1, *side);
        }

        // CONTACTS
        let across = tech.snap_down((self.width - cont_size) / 2);
        let along_x = contact_positions(tech, outer.width(), cont_in_activ, cont_size, cont_space);
        for y in [outer.y0 + across, inner.y1 + across] {
            for x in &along_x {
                drawing.rect(cont, Rect::new(outer.x0 + x, y, outer.x0 + x + cont_size, y + cont_size));
            }
        }
        let low = outer.y0 + across + cont_size + cont_space;
        let high = inner.y1 + across - cont_space;
        if high > low {
            let along_y = contact_positions(tech, high - low, 0, cont_size, cont_space);
            for x in [outer.x0 + across, inner.x1 + across] {
                for y in &along_y {
                    drawing.rect(cont, Rect::new(x, low + y, x + cont_size, low + y + cont_size));
                }
            }
        }

        // IMPLANT AND WELL
        match self.kind {
            TapKind::Ptap => {
                let psd = tech.layer("pSD", "drawing")?;
                let over = tech.rule("pSD_c1")?;
                for side in frame(inner.grow(-over), outer.grow(over)) {
                    drawing.rect(psd, side);
                }
            }
            TapKind::Ntap => {
                let nwell = tech.layer("NWell", "drawing")?;
                drawing.rect(nwell, outer.grow(tech.rule("NW_e")?));
            }
        }
        Ok(RingDrawing { drawing, metal: sides.to_vec(), outer })
    }
}
