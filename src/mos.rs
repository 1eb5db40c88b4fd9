use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{Device, DeviceKind};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::tech::Tech;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn model(&self) -> &'static str {
        match self {
            MosKind::Nmos => "sg13_lv_nmos",
            MosKind::Pmos => "sg13_lv_pmos",
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            MosKind::Nmos => "nmos",
            MosKind::Pmos => "pmos",
        }
    }
}

/// Widths and lengths in um as the kit's PCell takes them; `w` is the total over all fingers.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub kind: MosKind,
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub fingers: u32,
}

fn one() -> u32 {
    1
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Terminal {
    Source,
    Drain,
}

/// One source or drain contact column of the core.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Column {
    pub metal: Rect,
    pub terminal: Terminal,
}

#[derive(Debug, Clone)]
pub struct MosCore {
    pub kind: MosKind,
    pub finger_w: i64,
    pub l: i64,
    pub fingers: u32,
    pub drawing: Drawing,
    pub diffusion: Rect,
    pub gates: Vec<Rect>,
    pub columns: Vec<Column>,
    pub gate_to_cont: i64,
    pub cont_rows: Vec<i64>,
    /// reflected about the x axis where it is placed, its own drawing left as the PCell draws it
    pub flipped: bool,
}

/// Contact rows of the PCell's contactArray along one axis: the low edges, snapped down to the grid.
pub(crate) fn contact_positions(tech: &Tech, span: i64, overlap: i64, size: i64, space: i64) -> Vec<i64> {
    let count = (span - 2 * overlap + space).div_euclid(size + space);
    if count <= 0 {
        return Vec::new();
    }
    if count == 1 {
        return vec![tech.snap_down((span - size).div_euclid(2))];
    }
    let free = span - 2 * overlap - size * count;
    let gaps = count - 1;
    (0..count)
        .map(|j| {
            // exact position overlap + j * (size + free / gaps), floored to the grid
            let numerator = (overlap + j * size) * gaps + j * free;
            let grid = tech.grid;
            numerator.div_euclid(gaps * grid) * grid
        })
        .collect()
}

/// Refuses the first part whose kind is not the one its role needs, naming the role.
pub fn check_kinds(parts: &[(&Mos, MosKind, &str)]) -> Result<()> {
    for (mos, kind, what) in parts {
        if mos.kind != *kind {
            return Err(Error::Invalid(format!("{what} must be {}", kind.name())));
        }
    }
    Ok(())
}

impl MosCore {
    /// The core's shapes as placed, reflected when the core is flipped.
    pub fn placed_drawing(&self) -> Drawing {
        if self.flipped {
            self.drawing.flipped()
        } else {
            self.drawing.clone()
        }
    }

    /// The netlist device of `multiplier` copies of this core, nets in drain, gate, source, bulk order.
    pub fn device(&self, name: &str, nets: [&str; 4], multiplier: u32, group: &str, gates: Vec<Rect>) -> Device {
        Device {
            name: name.to_string(),
            model: self.kind.model().to_string(),
            kind: DeviceKind::Mos,
            nets: nets.map(String::from),
            w: self.finger_w * self.fingers as i64,
            l: self.l,
            fingers: self.fingers,
            multiplier,
            group: group.to_string(),
            gates,
            shorted: false,
        }
    }
}

impl Mos {
    pub fn resolve(&self, tech: &Tech) -> Result<(i64, i64)> {
        if self.fingers == 0 {
            return Err(Error::Invalid("fingers = 0: a device needs at least one finger".to_string()));
        }
        bounds::count("fingers", self.fingers, bounds::MAX_FINGERS)?;
        bounds::length("finger width", self.w / self.fingers as f64)?;
        bounds::length("l", self.l)?;
        let w = tech.length("w", self.w)?;
        let l = tech.length("l", self.l)?;
        if w % (self.fingers as i64 * tech.grid) != 0 {
            return Err(Error::OffGrid {
                what: format!("finger width w / {}", self.fingers),
                value_um: self.w / self.fingers as f64,
                grid: tech.grid,
            });
        }
        let finger_w = w / self.fingers as i64;
        let min_w = tech.rule("Act_a")?;
        if finger_w < min_w {
            return Err(Error::BelowMinimum {
                what: "finger width".to_string(),
                value_um: finger_w as f64 / 1000.0,
                rule: "Act_a".to_string(),
                minimum_um: min_w as f64 / 1000.0,
            });
        }
        // The PCell centres a finger narrower than a contact column on that column and floors the
        // half difference to the grid, so an odd number of grid steps leaves the contact span short
        // of one contact and the device without contacts. We refuse such a width.
        let column = 2 * tech.rule("Cnt_c")? + tech.rule("Cnt_a")?;
        if finger_w < column && (column - finger_w) % (2 * tech.grid) != 0 {
            return Err(Error::Invalid(format!(
                "finger width = {} um is narrower than a contact column (Cnt_a + 2 Cnt_c = {} um) by an odd number of {} um grid steps, which the kit's PCell draws without contacts",
                finger_w as f64 / 1000.0,
                column as f64 / 1000.0,
                tech.grid as f64 / 1000.0
            )));
        }
        let min_l = tech.rule("Gat_a")?;
        if l < min_l {
            return Err(Error::BelowMinimum {
                what: "l".to_string(),
                value_um: l as f64 / 1000.0,
                rule: "Gat_a".to_string(),
                minimum_um: min_l as f64 / 1000.0,
            });
        }
        Ok((finger_w, l))
    }

    /// The device as the kit's SG13_dev PCell draws it, origin at the diffusion's lower left.
    pub fn core(&self, tech: &Tech) -> Result<MosCore> {
        let (w, l) = self.resolve(tech)?;
        let activ = tech.layer("Activ", "drawing")?;
        let poly = tech.layer("GatPoly", "drawing")?;
        let cont = tech.layer("Cont", "drawing")?;
        let metal1 = tech.layer("Metal1", "drawing")?;
        let heat = tech.layer("HeatTrans", "drawing")?;
        let text = tech.layer("TEXT", "drawing")?;

        let cont_size = tech.rule("Cnt_a")?;
        let cont_space = tech.rule("Cnt_b")?;
        let cont_in_activ = tech.rule("Cnt_c")?;
        let metal_over = tech.rule("M1_c")?;
        let endcap = tech.rule("M1_c1")?.max(metal_over);
        let poly_over = tech.rule("Gat_c")?;
        let contact_width_min = 2 * cont_in_activ + cont_size;
        let gate_to_cont = if w < contact_width_min {
            cont_in_activ + tech.rule("Gat_d")?
        } else {
            tech.rule("Cnt_f")?
        };
        let pitch = cont_size + cont_space;

        let offset = if w < contact_width_min { tech.snap_down((contact_width_min - w) / 2) } else { 0 };
        let count = match self.kind {
            MosKind::Nmos => (w - 2 * cont_in_activ + cont_space).div_euclid(pitch),
            MosKind::Pmos => (w - 2 * cont_in_activ + cont_space - 2 * endcap).div_euclid(pitch),
        }
        .max(1);
        let centring = (w - 2 * cont_in_activ - count * cont_size - (count - 1) * cont_space).div_euclid(2);
        let centring = centring.div_euclid(tech.grid) * tech.grid;
        let first_cont_y = cont_in_activ + offset + centring;
        let metal_y0 = (first_cont_y - endcap).min(offset);
        let metal_y1 = (first_cont_y + cont_size + (count - 1) * pitch + endcap).max(w + offset);
        let cont_rows = contact_positions(tech, w + 2 * offset, cont_in_activ, cont_size, cont_space);

        let mut drawing = Drawing::default();
        let mut columns = Vec::new();
        let mut gates = Vec::new();
        let mut column = |drawing: &mut Drawing, x: i64, terminal: Terminal| {
            let metal = Rect::new(x - metal_over, metal_y0, x + cont_size + metal_over, metal_y1);
            drawing.rect(metal1, metal);
            for y in &cont_rows {
                drawing.rect(cont, Rect::new(x, *y, x + cont_size, y + cont_size));
            }
            drawing.rect(activ, Rect::new(x - cont_in_activ, 0, x + cont_size + cont_in_activ, contact_width_min));
            columns.push(Column { metal, terminal });
        };

        let mut x = cont_in_activ;
        column(&mut drawing, x, Terminal::Source);
        for finger in 1..=self.fingers {
            let gate_x = x + cont_size + gate_to_cont;
            let gate = Rect::new(gate_x, offset - poly_over, gate_x + l, w + poly_over + offset);
            drawing.rect(poly, gate);
            drawing.rect(heat, gate);
            let (cx, cy) = gate.centre();
            if finger == 1 {
                drawing.label(text, self.kind.name(), cx, cy);
            }
            drawing.label(heat, self.kind.name(), cx, cy);
            gates.push(gate);
            x = gate.x1 + gate_to_cont;
            let terminal = if finger % 2 == 1 { Terminal::Drain } else { Terminal::Source };
            column(&mut drawing, x, terminal);
        }
        let last_x = x;
        let diffusion = Rect::new(0, offset, last_x + cont_size + cont_in_activ, w + offset);
        drawing.rect(activ, diffusion);

        if self.kind == MosKind::Pmos {
            let psd = tech.layer("pSD", "drawing")?;
            let nwell = tech.layer("NWell", "drawing")?;
            let substrate = tech.layer("Substrate", "drawing")?;
            let psd_over = tech.rule("pSD_c")?;
            let psd_gate = tech.rule("pSD_i")?;
            let nwell_over = tech.rule("NW_c")?;
            drawing.rect(
                psd,
                Rect::new(diffusion.x0 - psd_over, offset - psd_gate, diffusion.x1 + psd_over, w + psd_gate + offset),
            );
            let nwell_offset = (contact_width_min - w + tech.grid).div_euclid(2 * tech.grid).max(0) * tech.grid;
            drawing.rect(
                nwell,
                Rect::new(
                    diffusion.x0 - nwell_over,
                    offset - nwell_over - nwell_offset,
                    diffusion.x1 + nwell_over,
                    w + nwell_over + offset + nwell_offset,
                ),
            );
            drawing.rect(
                substrate,
                Rect::new(last_x - cont_in_activ, 0, last_x + cont_size + cont_in_activ, contact_width_min),
            );
        }

        Ok(MosCore {
            kind: self.kind,
            finger_w: w,
            l,
            fingers: self.fingers,
            drawing,
            diffusion,
            gates,
            columns,
            gate_to_cont,
            cont_rows,
            flipped: false,
        })
    }
}
