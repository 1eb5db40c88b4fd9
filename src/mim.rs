use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{Device, DeviceKind};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::row::Rules;
use crate::tech::Tech;
use crate::unitrow::track_width;

pub const MODEL: &str = "cap_cmim";

// KIT VALUES
// The tech reader does not read the MIM and top metal rules, so we keep the kit's values here
// under its own names, in nm and um2.
const MIM_A: i64 = 1140;
const MIM_C: i64 = 600;
const MIM_D: i64 = 360;
const MIM_G_UM2: f64 = 5625.0;
const TV1_A: i64 = 420;
const TV1_C: i64 = 100;
const TV1_D: i64 = 420;
const TM1_A: i64 = 1640;
const TM1_B: i64 = 1640;
const MN_F: i64 = 600;
/// The cmim PCell's space between Vmim, wider than the TopVia1 rule
const VMIM_SPACE: i64 = 840;

/// A MIM capacitor as the kit's cmim PCell draws it, sides of the MIM layer in um.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mim {
    pub w: f64,
    pub l: f64,
}

/// The PCell's shapes with the MIM's lower left corner at the origin.
#[derive(Debug, Clone, PartialEq)]
pub struct MimDrawing {
    pub w: i64,
    pub l: i64,
    pub drawing: Drawing,
    pub mim: Rect,
    /// Metal5 under the MIM, the MINUS terminal
    pub bottom: Rect,
    /// TopMetal1 over the Vmim array, the PLUS terminal
    pub top: Rect,
}

/// Where the taps of both plates may stand: ranges of their centres along x and their one height.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct TapPlaces {
    pub plus: (i64, i64),
    pub minus: (i64, i64),
    /// the least distance between the two centres
    pub apart: i64,
    pub y: i64,
    /// the plates and taps together, wherever the taps stand
    pub extent: Rect,
}

/// Both plates brought down to Metal4 below the bottom plate, each at a Via4 with its landing.
#[derive(Debug, Clone, PartialEq)]
pub struct Taps {
    pub drawing: Drawing,
    pub plus: Rect,
    pub minus: Rect,
    /// the plates and taps together
    pub extent: Rect,
}

/// Low edges of the Vmim along one side, as the PCell centres its array and floors to the grid.
fn vias(tech: &Tech, side: i64) -> Vec<i64> {
    let pitch = TV1_A + VMIM_SPACE;
    let count = (side - 2 * MIM_D + VMIM_SPACE).div_euclid(pitch);
    let used = count * pitch - VMIM_SPACE + 2 * MIM_D;
    let offset = tech.snap_down((side - used).div_euclid(2));
    (0..count).map(|k| MIM_D + offset + k * pitch).collect()
}

impl Mim {
    /// The sides in nm, refused off the grid, below the kit's minimum, where the top plate would
    /// be narrower than TopMetal1 may be, and above the kit's area per device.
    pub fn resolve(&self, tech: &Tech) -> Result<(i64, i64)> {
        bounds::length("MIM w", self.w)?;
        bounds::length("MIM l", self.l)?;
        let w = tech.length("MIM w", self.w)?;
        let l = tech.length("MIM l", self.l)?;
        for (what, um, nm) in [("MIM w", self.w, w), ("MIM l", self.l, l)] {
            if nm < MIM_A {
                return Err(Error::BelowMinimum {
                    what: what.to_string(),
                    value_um: um,
                    rule: "Mim_a".to_string(),
                    minimum_um: MIM_A as f64 / 1000.0,
                });
            }
            // One Vmim along a side leaves the PCell's top plate 1.26 um wide there, under TM1.a.
            if vias(tech, nm).len() < 2 {
                let two = 2 * MIM_D + 2 * TV1_A + VMIM_SPACE;
                return Err(Error::Invalid(format!(
                    "{what} = {um} um holds one Vmim, and the PCell's top plate over it is narrower than TM1_a = {} um: we draw sides of {} um and more",
                    TM1_A as f64 / 1000.0,
                    two as f64 / 1000.0
                )));
            }
        }
        let area = self.w * self.l;
        if area > MIM_G_UM2 {
            return Err(Error::Invalid(format!("MIM area = {area} um2 is above the kit's maximum Mim_g = {MIM_G_UM2} um2 for one device")));
        }
        Ok((w, l))
    }

    /// The shapes of the kit's cmim PCell for this size.
    pub fn draw(&self, tech: &Tech) -> Result<MimDrawing> {
        let (w, l) = self.resolve(tech)?;
        let mim_layer = tech.layer("MIM", "drawing")?;
        let metal5 = tech.layer("Metal5", "drawing")?;
        let top_metal = tech.layer("TopMetal1", "drawing")?;
        let vmim = tech.layer("Vmim", "drawing")?;

        let mut drawing = Drawing::default();
        let (xs, ys) = (vias(tech, w), vias(tech, l));
        for y in &ys {
            for x in &xs {
                drawing.rect(vmim, Rect::new(*x, *y, x + TV1_A, y + TV1_A));
            }
        }
        let mim = Rect::new(0, 0, w, l);
        let bottom = mim.grow(MIM_C);
        let (first, last) = ((xs[0], ys[0]), (xs[xs.len() - 1], ys[ys.len() - 1]));
        let top = Rect::new(first.0 - TV1_D, first.1 - TV1_D, last.0 + TV1_A + TV1_D, last.1 + TV1_A + TV1_D);
        drawing.rect(mim_layer, mim);
        drawing.rect(metal5, bottom);
        drawing.rect(top_metal, top);
        Ok(MimDrawing { w, l, drawing, mim, bottom, top })
    }
}

impl MimDrawing {
    /// The netlist line of this capacitor, its top plate on `plus`.
    pub fn device(&self, name: &str, plus: &str, minus: &str) -> Device {
        Device {
            name: name.to_string(),
            model: MODEL.to_string(),
            kind: DeviceKind::Mim,
            nets: [plus, minus, "", ""].map(String::from),
            w: self.w,
            l: self.l,
            fingers: 1,
            multiplier: 1,
            group: name.to_string(),
            gates: Vec::new(),
            shorted: false,
        }
    }

    /// The taps stand below the bottom plate, the top plate's TopVia1 island the wide metal space
    /// from it. The bottom plate's own Via4 sits on a Metal5 tab as low, since the kit's Magic
    /// rules keep a Via4 0.81 um from the MIM.
    pub fn tap_places(&self, tech: &Tech) -> Result<TapPlaces> {
        let rules = Rules::read(tech)?;
        let island = TV1_A / 2 + TV1_C;
        let tab = track_width(&rules) / 2;
        let strap = TM1_A / 2;
        let y = self.bottom.y0 - MN_F - island;
        Ok(TapPlaces {
            plus: (self.top.x0 + strap, self.top.x1 - strap),
            minus: (self.bottom.x0 + tab, self.bottom.x1 - tab),
            apart: island + MN_F + tab,
            y,
            extent: self.bottom.union(&Rect::new(self.bottom.x0, y - strap.max(TV1_A / 2 + TV1_D), self.bottom.x1, self.bottom.y0)),
        })
    }

    /// Both plates down to Metal4 at the given centres, the top plate by a TopMetal1 strap,
    /// TopVia1 and a Metal5 island, the bottom plate by a Metal5 tab. Each ends in a Via4.
    pub fn taps(&self, tech: &Tech, plus_x: i64, minus_x: i64) -> Result<Taps> {
        let places = self.tap_places(tech)?;
        let inside = |x: i64, (lo, hi): (i64, i64)| lo <= x && x <= hi;
        if !inside(plus_x, places.plus) || !inside(minus_x, places.minus) || (plus_x - minus_x).abs() < places.apart {
            return Err(Error::Invalid(format!("MIM taps at x = {plus_x} and {minus_x} nm do not fit the plates")));
        }
        let rules = Rules::read(tech)?;
        let metal4 = tech.layer("Metal4", "drawing")?;
        let via4 = tech.layer("Via4", "drawing")?;
        let metal5 = tech.layer("Metal5", "drawing")?;
        let top_via = tech.layer("TopVia1", "drawing")?;
        let top_metal = tech.layer("TopMetal1", "drawing")?;
        let y = places.y;
        let mut drawing = Drawing::default();

        // TOP PLATE
        let half = TV1_A / 2;
        let cut = Rect::new(plus_x - half, y - half, plus_x + half, y + half);
        let island = cut.grow(TV1_C);
        let strap_half = TM1_A / 2;
        let strap = Rect::new(plus_x - strap_half, y - strap_half.max(half + TV1_D), plus_x + strap_half, self.top.y0 + strap_half);
        drawing.rect(top_metal, strap);
        drawing.rect(top_via, cut);
        drawing.rect(metal5, island);
        let (via, plus) = rules.via(plus_x, y);
        drawing.rect(via4, via);
        drawing.rect(metal4, plus);

        // BOTTOM PLATE
        let (via, minus) = rules.via(minus_x, y);
        let tab_half = track_width(&rules) / 2;
        let tab = Rect::new(minus_x - tab_half, minus.y0, minus_x + tab_half, self.bottom.y0 + tab_half);
        drawing.rect(metal5, tab);
        drawing.rect(via4, via);
        drawing.rect(metal4, minus);

        Ok(Taps { drawing, plus, minus, extent: places.extent })
    }
}

/// The space between two capacitors' extents, the widest that any of their layers needs.
pub fn space() -> i64 {
    TM1_B
}
