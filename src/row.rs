use crate::bounds;
use crate::cell::{Cell, CoreDevice, Instance, PinShape};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{Column, MosCore, MosKind, Terminal};
use crate::ring::{GuardRing, RingDrawing, TapKind};
use crate::tech::Tech;

/// The serde default of the dummy counts.
pub(crate) fn one() -> u32 {
    1
}

pub(crate) struct Rules {
    pub cont_size: i64,
    pub cont_space: i64,
    pub cont_in_activ: i64,
    pub cont_in_poly: i64,
    pub cont_to_activ: i64,
    pub metal_over: i64,
    pub endcap: i64,
    pub metal_space: i64,
    pub metal_area: i64,
    pub poly_space: i64,
    pub via_size: i64,
    pub via_space: i64,
    pub via_endcap: i64,
    pub metal2_space: i64,
    /// Metal1 around a Via1 on the sides without endcap, which also covers the Metal2 enclosure
    pub via_side: i64,
    pub grid: i64,
}

impl Rules {
    pub fn read(tech: &Tech) -> Result<Rules> {
        Ok(Rules {
            cont_size: tech.rule("Cnt_a")?,
            cont_space: tech.rule("Cnt_b")?,
            cont_in_activ: tech.rule("Cnt_c")?,
            cont_in_poly: tech.rule("Cnt_d")?,
            cont_to_activ: tech.rule("Cnt_e")?,
            metal_over: tech.rule("M1_c")?,
            endcap: tech.rule("M1_c1")?.max(tech.rule("M1_c")?),
            metal_space: tech.rule("M1_b")?,
            metal_area: tech.area_rule("M1_d")?,
            poly_space: tech.rule("Gat_b")?,
            via_size: tech.rule("V1_a")?,
            via_space: tech.rule("V1_b1")?.max(tech.rule("V1_b")?),
            via_endcap: tech.rule("V1_c1")?.max(tech.rule("V1_c")?).max(tech.rule("Mn_c")?),
            metal2_space: tech.rule("Mn_b")?,
            via_side: tech.rule("V1_c")?.max(tech.rule("Mn_c")?),
            grid: tech.grid,
        })
    }

    /// A contacted pad of one contact, tall enough for the Metal1 area rule.
    pub fn contact_pad(&self, tech: &Tech, cx: i64, cont_y0: i64) -> (Rect, Rect) {
        let half = self.cont_size / 2;
        let contact = Rect::new(cx - half, cont_y0, cx - half + self.cont_size, cont_y0 + self.cont_size);
        let width = self.cont_size + 2 * self.endcap;
        let height = (self.cont_size + 2 * self.endcap).max(tech.snap_up((self.metal_area + width - 1) / width));
        let pad = Rect::new(contact.x0 - self.endcap, contact.y0 - self.endcap, contact.x1 + self.endcap, contact.y0 - self.endcap + height);
        (pad, contact)
    }

    /// A Via1 centred at (cx, cy) with its Metal1 landing, which also serves as the Metal2 enclosure.
    pub fn via(&self, cx: i64, cy: i64) -> (Rect, Rect) {
        let half = self.via_size / 2;
        let via = Rect::new(cx - half, cy - half, cx - half + self.via_size, cy - half + self.via_size);
        (via, via.grow(self.via_endcap))
    }

    /// A contacted pad with its endcaps above and below only, for a place between close columns.
    pub fn narrow_pad(&self, cx: i64, cont_y0: i64) -> (Rect, Rect) {
        let half = self.cont_size / 2;
        let contact = Rect::new(cx - half, cont_y0, cx - half + self.cont_size, cont_y0 + self.cont_size);
        let pad = Rect::new(contact.x0 - self.metal_over, contact.y0 - self.endcap, contact.x1 + self.metal_over, contact.y1 + self.endcap);
        (pad, contact)
    }

    /// A Via1 with its endcaps above and below only; the track over it covers the sides.
    pub fn narrow_via(&self, cx: i64, cy: i64) -> (Rect, Rect) {
        let (via, _) = self.via(cx, cy);
        (via, Rect::new(via.x0 - self.via_side, via.y0 - self.via_endcap, via.x1 + self.via_side, via.y1 + self.via_endcap))
    }

    /// The centre of a gate along x, on the grid; a gate of an odd number of grid steps has its true centre between two.
    pub fn gate_centre(&self, gate: &Rect) -> i64 {
        (gate.x0 + gate.x1).div_euclid(2 * self.grid) * self.grid
    }
}

/// Poly pad and contact that tie a dummy gate to a metal bus at height `cont_y0`.
pub(crate) fn gate_tie(rules: &Rules, gate: &Rect, cont_y0: i64) -> (Rect, Rect) {
    let half = rules.cont_size / 2;
    let cx = rules.gate_centre(gate);
    let contact = Rect::new(cx - half, cont_y0, cx - half + rules.cont_size, cont_y0 + rules.cont_size);
    let pad = Rect::new(
        gate.x0.min(contact.x0 - rules.cont_in_poly),
        contact.y0 - rules.cont_in_poly,
        gate.x1.max(contact.x1 + rules.cont_in_poly),
        contact.y1 + rules.cont_in_poly,
    );
    (pad, contact)
}

pub(crate) struct Dummy {
    pub gate: Rect,
    pub column: Rect,
    pub net: Terminal,
}

pub(crate) fn dummy_length(tech: &Tech, core: &MosCore, dummy_l: Option<f64>) -> Result<i64> {
    let Some(l) = dummy_l else { return Ok(core.l) };
    bounds::length("dummy_l", l)?;
    let nm = tech.length("dummy_l", l)?;
    let min_l = tech.rule("Gat_a")?;
    if nm < min_l {
        return Err(Error::BelowMinimum {
            what: "dummy_l".to_string(),
            value_um: l,
            rule: "Gat_a".to_string(),
            minimum_um: min_l as f64 / 1000.0,
        });
    }
    Ok(nm)
}

pub(crate) fn rail_width(tech: &Tech, um: f64) -> Result<i64> {
    bounds::length("rail_width", um)?;
    tech.length("rail_width", um)
}

/// Dummy fingers beyond an edge column of a row of cores, at the core's gate-to-contact spacing.
pub(crate) fn dummy_fingers(rules: &Rules, core: &MosCore, edge: &Column, count: u32, dummy_l: i64, right: bool) -> Vec<Dummy> {
    let (y0, y1) = (core.gates[0].y0, core.gates[0].y1);
    let mut dummies = Vec::new();
    let mut cont_x0 = edge.metal.x0 + rules.metal_over;
    for _ in 0..count {
        let gate = if right {
            let gx0 = cont_x0 + rules.cont_size + core.gate_to_cont;
            cont_x0 = gx0 + dummy_l + core.gate_to_cont;
            Rect::new(gx0, y0, gx0 + dummy_l, y1)
        } else {
            let gx1 = cont_x0 - core.gate_to_cont;
            cont_x0 = gx1 - dummy_l - core.gate_to_cont - rules.cont_size;
            Rect::new(gx1 - dummy_l, y0, gx1, y1)
        };
        let column = Rect::new(cont_x0 - rules.metal_over, edge.metal.y0, cont_x0 + rules.cont_size + rules.metal_over, edge.metal.y1);
        dummies.push(Dummy { gate, column, net: edge.terminal });
    }
    dummies
}

/// A contact column of the core's height with its contacts at `cont_x0`, and the square of diffusion
/// that the PCell draws under every column. Returns the column's metal.
pub(crate) fn draw_column(tech: &Tech, rules: &Rules, core: &MosCore, cont_x0: i64, top: &mut Drawing) -> Result<Rect> {
    let edge = core.columns.first().ok_or_else(|| Error::Invalid("a core without contact columns".to_string()))?;
    let metal = Rect::new(cont_x0 - rules.metal_over, edge.metal.y0, cont_x0 + rules.cont_size + rules.metal_over, edge.metal.y1);
    top.rect(tech.layer("Metal1", "drawing")?, metal);
    let cont = tech.layer("Cont", "drawing")?;
    for y in &core.cont_rows {
        top.rect(cont, Rect::new(cont_x0, *y, cont_x0 + rules.cont_size, y + rules.cont_size));
    }
    let square = 2 * rules.cont_in_activ + rules.cont_size;
    let x0 = cont_x0 - rules.cont_in_activ;
    top.rect(tech.layer("Activ", "drawing")?, Rect::new(x0, 0, x0 + square, square));
    Ok(metal)
}

/// Dummy gates, their contact columns and the diffusion (with pSD for pmos) that carries them to the row.
pub(crate) fn draw_dummies(tech: &Tech, rules: &Rules, core: &MosCore, row: Rect, dummies: &[Dummy], top: &mut Drawing) -> Result<Rect> {
    let activ = tech.layer("Activ", "drawing")?;
    let poly = tech.layer("GatPoly", "drawing")?;
    for dummy in dummies {
        top.rect(poly, dummy.gate);
        draw_column(tech, rules, core, dummy.column.x0 + rules.metal_over, top)?;
    }
    let diffusion = dummies
        .iter()
        .map(|d| Rect::new(d.column.x0 + rules.metal_over - rules.cont_in_activ, row.y0, d.column.x1 - rules.metal_over + rules.cont_in_activ, row.y1))
        .fold(row, |a, b| a.union(&b));
    if diffusion != row {
        top.rect(activ, diffusion);
    }
    if core.kind == MosKind::Pmos {
        let over = tech.rule("pSD_c")?;
        let gate_over = tech.rule("pSD_i")?;
        top.rect(
            tech.layer("pSD", "drawing")?,
            Rect::new(diffusion.x0 - over, diffusion.y0 - gate_over, diffusion.x1 + over, diffusion.y1 + gate_over),
        );
    }
    Ok(diffusion)
}

pub(crate) struct Enclosed {
    pub cell: Cell,
    pub dx: i64,
    pub dy: i64,
    pub ring: RingDrawing,
}

/// Rings the cores at `offsets` along x and the shapes of `top`, then moves the whole to the origin.
pub(crate) fn enclose(tech: &Tech, name: &str, core: &MosCore, offsets: &[i64], top: &Drawing, ring_width: Option<f64>) -> Result<Enclosed> {
    let placed: Vec<(i64, i64)> = offsets.iter().map(|x| (*x, 0)).collect();
    enclose_at(tech, name, core, &placed, top, ring_width)
}

pub(crate) fn enclose_at(tech: &Tech, name: &str, core: &MosCore, offsets: &[(i64, i64)], top: &Drawing, ring_width: Option<f64>) -> Result<Enclosed> {
    let placed: Vec<(&MosCore, i64, i64)> = offsets.iter().map(|(x, y)| (core, *x, *y)).collect();
    enclose_cores(tech, name, &placed, top, ring_width)
}

/// Rings placed cores of one kind or more and the shapes of `top`, then moves the whole to the origin.
/// The first core becomes the subcell NAME_core, a second one NAME_core2, and so on.
pub(crate) fn enclose_cores(tech: &Tech, name: &str, placed: &[(&MosCore, i64, i64)], top: &Drawing, ring_width: Option<f64>) -> Result<Enclosed> {
    let first = placed.first().ok_or_else(|| Error::Invalid("nothing to enclose".to_string()))?.0;
    let mut device = top.clone();
    for (core, x, y) in placed {
        if core.kind != first.kind {
            return Err(Error::Invalid("one guard ring holds cores of one kind".to_string()));
        }
        device.extend(&core.placed_drawing().moved(*x, *y));
    }
    let mut inside = vec![
        tech.layer("Activ", "drawing")?,
        tech.layer("GatPoly", "drawing")?,
        tech.layer("Cont", "drawing")?,
        tech.layer("Metal1", "drawing")?,
        tech.layer("Metal2", "drawing")?,
        tech.layer("Metal3", "drawing")?,
    ];
    if first.kind == MosKind::Pmos {
        inside.push(tech.layer("pSD", "drawing")?);
    }
    let extent = device.bbox_of(&inside).ok_or_else(|| Error::Invalid("empty device".to_string()))?;
    let gap = [
        tech.rule("Act_b")?,
        tech.rule("M1_b")?,
        tech.rule("M1_e")?,
        tech.rule("Gat_d")?,
        tech.rule("pSD_d")? + tech.rule("pSD_c1")?,
    ]
    .into_iter()
    .max()
    .unwrap_or(0);
    let inner = Rect::new(
        tech.snap_down(extent.x0 - gap),
        tech.snap_down(extent.y0 - gap),
        tech.snap_up(extent.x1 + gap),
        tech.snap_up(extent.y1 + gap),
    );
    let width = match ring_width {
        Some(w) => {
            bounds::length("ring_width", w)?;
            tech.length("ring_width", w)?
        }
        None => GuardRing::min_width(tech)?,
    };
    let kind = match first.kind {
        MosKind::Nmos => TapKind::Ptap,
        MosKind::Pmos => TapKind::Ntap,
    };
    let ring = GuardRing { kind, inner, width }.draw(tech)?;
    device.extend(&ring.drawing);
    let extent = device.bbox().ok_or_else(|| Error::Invalid("empty cell".to_string()))?;
    let (dx, dy) = (-extent.x0, -extent.y0);
    let boundary = extent.moved(dx, dy);
    let mut cell = Cell::new(name, boundary);
    let mut drawing = top.clone();
    drawing.extend(&ring.drawing);
    cell.drawing = drawing.moved(dx, dy);
    cell.drawing.rect(tech.layer("prBoundary", "boundary")?, boundary);
    let mut cores: Vec<(*const MosCore, Cell)> = Vec::new();
    for (core, x, y) in placed {
        let key = *core as *const MosCore;
        if !cores.iter().any(|(k, _)| *k == key) {
            let suffix = if cores.is_empty() { String::new() } else { (cores.len() + 1).to_string() };
            let subcell = Cell {
                name: format!("{name}_core{suffix}"),
                core: Some(CoreDevice {
                    model: core.kind.model(),
                    kind: core.kind.name(),
                    w: core.finger_w * core.fingers as i64,
                    l: core.l,
                    fingers: core.fingers,
                }),
                drawing: core.drawing.clone(),
                instances: Vec::new(),
                ports: Vec::new(),
                devices: Vec::new(),
                calls: Vec::new(),
                boundary: core.drawing.bbox().unwrap_or(core.diffusion),
            };
            cores.push((key, subcell));
        }
        let subcell = cores.iter().find(|(k, _)| *k == key).map(|(_, c)| c.clone()).unwrap_or_else(|| Cell::new(name, boundary));
        cell.instances.push(Instance { cell: subcell, x: x + dx, y: y + dy, flipped: core.flipped });
    }
    Ok(Enclosed { cell, dx, dy, ring })
}

/// Metal1 from each rail's ends to the guard ring, where the source is also the bulk, and the
/// rail's tap on into the ring's diffusion, so that its implant joins the ring's.
pub(crate) fn tie_rails(tech: &Tech, cell: &mut Cell, rails: &[Rect], taps: &[(TapKind, Rect)], ring: &RingDrawing, dx: i64, dy: i64) -> Result<()> {
    let metal1 = tech.layer("Metal1", "drawing")?;
    for rail in rails {
        cell.drawing.rect(metal1, Rect::new(ring.outer.x0, rail.y0, rail.x0, rail.y1).moved(dx, dy));
        cell.drawing.rect(metal1, Rect::new(rail.x1, rail.y0, ring.outer.x1, rail.y1).moved(dx, dy));
    }
    let activ = tech.layer("Activ", "drawing")?;
    let psd = tech.layer("pSD", "drawing")?;
    let over = tech.rule("pSD_c1")?;
    for (kind, tap) in taps {
        for side in [Rect::new(ring.outer.x0, tap.y0, tap.x0, tap.y1), Rect::new(tap.x1, tap.y0, ring.outer.x1, tap.y1)] {
            cell.drawing.rect(activ, side.moved(dx, dy));
            if *kind == TapKind::Ptap {
                cell.drawing.rect(psd, Rect::new(side.x0, side.y0 - over, side.x1, side.y1 + over).moved(dx, dy));
            }
        }
    }
    Ok(())
}

pub(crate) fn pin(tech: &Tech, layer: &str, rect: Rect) -> Result<PinShape> {
    tech.routing_layer(layer)?;
    Ok(PinShape { layer: layer.to_string(), pin: tech.layer(layer, "pin")?, text: tech.layer(layer, "text")?, rect })
}
