use serde::{Deserialize, Serialize};

use crate::cell::{Cell, Device, Instance, Port};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{Mos, MosCore, MosKind, Terminal};
use crate::ring::{GuardRing, TapKind};
use crate::tech::Tech;

/// A core with shorted dummy fingers at both ends, a gate strap and a guard ring.
/// Each dummy is tied, gate and far side, to the core terminal it borders, so it carries no current.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnitMos {
    pub mos: Mos,
    #[serde(default = "one")]
    pub dummies: u32,
    /// dummy gate length in um, the core's length when absent
    pub dummy_l: Option<f64>,
    /// ring width in um, the narrowest contacted ring when absent
    pub ring_width: Option<f64>,
}

fn one() -> u32 {
    1
}

struct Rules {
    cont_size: i64,
    cont_space: i64,
    cont_in_poly: i64,
    cont_to_activ: i64,
    endcap: i64,
    metal_space: i64,
    poly_space: i64,
}

impl Rules {
    fn read(tech: &Tech) -> Result<Rules> {
        Ok(Rules {
            cont_size: tech.rule("Cnt_a")?,
            cont_space: tech.rule("Cnt_b")?,
            cont_in_poly: tech.rule("Cnt_d")?,
            cont_to_activ: tech.rule("Cnt_e")?,
            endcap: tech.rule("M1_c1")?.max(tech.rule("M1_c")?),
            metal_space: tech.rule("M1_b")?,
            poly_space: tech.rule("Gat_b")?,
        })
    }
}

/// Poly pad and contact that tie a dummy gate to a metal bus at height `cont_y0`.
fn gate_tie(rules: &Rules, gate: &Rect, cont_y0: i64) -> (Rect, Rect) {
    let half = rules.cont_size / 2;
    let cx = (gate.x0 + gate.x1) / 2;
    let contact = Rect::new(cx - half, cont_y0, cx - half + rules.cont_size, cont_y0 + rules.cont_size);
    let pad = Rect::new(
        gate.x0.min(contact.x0 - rules.cont_in_poly),
        contact.y0 - rules.cont_in_poly,
        gate.x1.max(contact.x1 + rules.cont_in_poly),
        contact.y1 + rules.cont_in_poly,
    );
    (pad, contact)
}

struct Dummy {
    gate: Rect,
    column: Rect,
    net: Terminal,
}

impl UnitMos {
    fn dummy_side(&self, core: &MosCore, cont_size: i64, metal_over: i64, dummy_l: i64, right: bool) -> Vec<Dummy> {
        let (y0, y1) = (core.gates[0].y0, core.gates[0].y1);
        let (metal_y0, metal_y1) = (core.columns[0].metal.y0, core.columns[0].metal.y1);
        let mut dummies = Vec::new();
        let edge = if right { core.columns.last() } else { core.columns.first() };
        let Some(edge) = edge else { return dummies };
        let net = edge.terminal;
        let mut cont_x0 = edge.metal.x0 + metal_over;
        for _ in 0..self.dummies {
            let (gate, next) = if right {
                let gx0 = cont_x0 + cont_size + core.gate_to_cont;
                (Rect::new(gx0, y0, gx0 + dummy_l, y1), gx0 + dummy_l + core.gate_to_cont)
            } else {
                let gx1 = cont_x0 - core.gate_to_cont;
                (Rect::new(gx1 - dummy_l, y0, gx1, y1), gx1 - dummy_l - core.gate_to_cont - cont_size)
            };
            cont_x0 = next;
            let column = Rect::new(cont_x0 - metal_over, metal_y0, cont_x0 + cont_size + metal_over, metal_y1);
            dummies.push(Dummy { gate, column, net });
        }
        dummies
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        let core = self.mos.core(tech)?;
        let rules = Rules::read(tech)?;
        let activ = tech.layer("Activ", "drawing")?;
        let poly = tech.layer("GatPoly", "drawing")?;
        let cont = tech.layer("Cont", "drawing")?;
        let metal1 = tech.layer("Metal1", "drawing")?;
        let cont_in_activ = tech.rule("Cnt_c")?;
        let dummy_l = match self.dummy_l {
            Some(l) => {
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
                nm
            }
            None => core.l,
        };

        let mut top = Drawing::default();

        // DUMMY FINGERS
        let metal_over = tech.rule("M1_c")?;
        let mut dummies = self.dummy_side(&core, rules.cont_size, metal_over, dummy_l, false);
        dummies.extend(self.dummy_side(&core, rules.cont_size, metal_over, dummy_l, true));
        let square = 2 * cont_in_activ + rules.cont_size;
        for dummy in &dummies {
            top.rect(poly, dummy.gate);
            top.rect(metal1, dummy.column);
            for y in &core.cont_rows {
                top.rect(cont, Rect::new(dummy.column.x0, *y, dummy.column.x0 + rules.cont_size, y + rules.cont_size));
            }
            top.rect(activ, Rect::new(dummy.column.x0 - cont_in_activ, 0, dummy.column.x0 - cont_in_activ + square, square));
        }
        let diffusion = dummies
            .iter()
            .map(|d| Rect::new(d.column.x0 - cont_in_activ, core.diffusion.y0, d.column.x1 + cont_in_activ, core.diffusion.y1))
            .fold(core.diffusion, |a, b| a.union(&b));
        if diffusion != core.diffusion {
            top.rect(activ, diffusion);
        }
        if core.kind == MosKind::Pmos {
            let psd = tech.layer("pSD", "drawing")?;
            let over = tech.rule("pSD_c")?;
            let gate_over = tech.rule("pSD_i")?;
            top.rect(
                psd,
                Rect::new(diffusion.x0 - over, diffusion.y0 - gate_over, diffusion.x1 + over, diffusion.y1 + gate_over),
            );
        }

        let columns: Vec<(Rect, Terminal)> = core
            .columns
            .iter()
            .map(|c| (c.metal, c.terminal))
            .chain(dummies.iter().map(|d| (d.column, d.net)))
            .collect();
        let metal_bottom = columns.iter().map(|c| c.0.y0).min().unwrap_or(0);
        let metal_top = columns.iter().map(|c| c.0.y1).max().unwrap_or(0);
        let activ_bottom = diffusion.y0.min(0);

        // SOURCE BUS
        let source_cont_y1 = (metal_bottom - rules.metal_space - rules.endcap).min(activ_bottom - rules.cont_to_activ);
        let source_cont_y0 = source_cont_y1 - rules.cont_size;
        let source_bus_y = (source_cont_y0 - rules.endcap, source_cont_y1 + rules.endcap);

        // GATE STRAP
        let gate_top = core.gates.iter().map(|g| g.y1).max().unwrap_or(0);
        let gate_cont_y0 = (gate_top + rules.poly_space + rules.cont_in_poly).max(metal_top + rules.metal_space + rules.endcap);
        let strap_y = (gate_cont_y0 - rules.cont_in_poly, gate_cont_y0 + rules.cont_size + rules.cont_in_poly);
        let gate_pad_y = (gate_cont_y0 - rules.endcap, gate_cont_y0 + rules.cont_size + rules.endcap);
        let first_drain = core
            .columns
            .iter()
            .find(|c| c.terminal == Terminal::Drain)
            .ok_or_else(|| Error::Invalid("a core without a drain column".to_string()))?;
        let pad_x1 = first_drain.metal.x0 - rules.metal_space;
        let pad_x0 = pad_x1 - (2 * rules.cont_size + rules.cont_space + 2 * rules.endcap);
        let gate_pad = Rect::new(pad_x0, gate_pad_y.0, pad_x1, gate_pad_y.1);
        top.rect(metal1, gate_pad);
        let pad_contacts = crate::mos::contact_positions(tech, gate_pad.width(), rules.endcap, rules.cont_size, rules.cont_space);
        for x in &pad_contacts {
            top.rect(cont, Rect::new(pad_x0 + x, gate_cont_y0, pad_x0 + x + rules.cont_size, gate_cont_y0 + rules.cont_size));
        }
        let strap_x0 = (pad_x0 + rules.endcap - rules.cont_in_poly).min(core.gates[0].x0);
        let strap_x1 = core.gates.iter().map(|g| g.x1).max().unwrap_or(0);
        top.rect(poly, Rect::new(strap_x0, strap_y.0, strap_x1, strap_y.1));
        for gate in &core.gates {
            top.rect(poly, Rect::new(gate.x0, gate.y1, gate.x1, strap_y.1));
        }

        // DRAIN BUS
        let drain_bus_y0 = gate_pad_y.1 + rules.metal_space;
        let drain_bus_y = (drain_bus_y0, drain_bus_y0 + rules.cont_size + 2 * rules.endcap);

        // TIES TO THE BUSES
        let mut source_x = (i64::MAX, i64::MIN);
        let mut drain_x = (i64::MAX, i64::MIN);
        for (metal, terminal) in &columns {
            let (span, reach) = match terminal {
                Terminal::Source => (&mut source_x, Rect::new(metal.x0, source_bus_y.0, metal.x1, metal.y1)),
                Terminal::Drain => (&mut drain_x, Rect::new(metal.x0, metal.y0, metal.x1, drain_bus_y.1)),
            };
            span.0 = span.0.min(metal.x0);
            span.1 = span.1.max(metal.x1);
            top.rect(metal1, reach);
        }
        for dummy in &dummies {
            let cont_y0 = match dummy.net {
                Terminal::Source => source_cont_y0,
                Terminal::Drain => drain_bus_y.0 + rules.endcap,
            };
            let (pad, contact) = gate_tie(&rules, &dummy.gate, cont_y0);
            top.rect(poly, pad);
            top.rect(poly, dummy.gate.union(&Rect::new(dummy.gate.x0, contact.y0, dummy.gate.x1, contact.y1)));
            top.rect(cont, contact);
            let span = if dummy.net == Terminal::Source { &mut source_x } else { &mut drain_x };
            span.0 = span.0.min(pad.x0);
            span.1 = span.1.max(pad.x1);
        }
        let source_bus = Rect::new(source_x.0, source_bus_y.0, source_x.1, source_bus_y.1);
        let drain_bus = Rect::new(drain_x.0, drain_bus_y.0, drain_x.1, drain_bus_y.1);
        top.rect(metal1, source_bus);
        top.rect(metal1, drain_bus);

        // GUARD RING
        let mut device = core.drawing.clone();
        device.extend(&top);
        let mut inside = vec![activ, poly, cont, metal1];
        if core.kind == MosKind::Pmos {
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
        let width = match self.ring_width {
            Some(w) => tech.length("ring_width", w)?,
            None => GuardRing::min_width(tech)?,
        };
        let kind = match core.kind {
            MosKind::Nmos => TapKind::Ptap,
            MosKind::Pmos => TapKind::Ntap,
        };
        let ring = GuardRing { kind, inner, width }.draw(tech)?;
        top.extend(&ring.drawing);

        // BOUNDARY AND PLACEMENT
        device.extend(&ring.drawing);
        let extent = device.bbox().ok_or_else(|| Error::Invalid("empty cell".to_string()))?;
        let (dx, dy) = (-extent.x0, -extent.y0);
        let boundary = extent.moved(dx, dy);
        let mut cell = Cell::new(name, boundary);
        cell.drawing = top.moved(dx, dy);
        cell.drawing.rect(tech.layer("prBoundary", "boundary")?, boundary);
        let core_cell = Cell {
            name: format!("{name}_core"),
            drawing: core.drawing.clone(),
            instances: Vec::new(),
            ports: Vec::new(),
            devices: Vec::new(),
            boundary: core.drawing.bbox().unwrap_or(core.diffusion),
        };
        cell.instances.push(Instance { cell: core_cell, x: dx, y: dy });

        // PORTS
        let pin = tech.layer("Metal1", "pin")?;
        let text = tech.layer("Metal1", "text")?;
        tech.routing_layer("Metal1")?;
        let port = |name: &str, rects: Vec<Rect>| Port {
            name: name.to_string(),
            layer: "Metal1".to_string(),
            pin,
            text,
            rects: rects.iter().map(|r| r.moved(dx, dy)).collect(),
        };
        cell.ports = vec![
            port("d", vec![drain_bus]),
            port("g", vec![gate_pad]),
            port("s", vec![source_bus]),
            port("b", ring.metal.clone()),
        ];

        let fingers = core.fingers;
        cell.devices.push(Device {
            name: "M1".to_string(),
            model: core.kind.model().to_string(),
            nets: ["d", "g", "s", "b"].map(String::from),
            w: core.finger_w * fingers as i64,
            l: core.l,
            fingers,
            group: "d".to_string(),
            gates: core.gates.iter().map(|g| g.moved(dx, dy)).collect(),
            shorted: false,
        });
        for (index, dummy) in dummies.iter().enumerate() {
            let net = if dummy.net == Terminal::Source { "s" } else { "d" };
            cell.devices.push(Device {
                name: format!("MD{}", index + 1),
                model: core.kind.model().to_string(),
                nets: [net, net, net, "b"].map(String::from),
                w: core.finger_w,
                l: dummy_l,
                fingers: 1,
                group: "dummy".to_string(),
                gates: vec![dummy.gate.moved(dx, dy)],
                shorted: true,
            });
        }
        Ok(cell)
    }
}
