use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{Cell, Device, Port};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{Mos, MosCore, Terminal};
use crate::row::{self, Rules};
use crate::tech::Tech;

/// A core with shorted dummy fingers at both ends, a gate strap and a guard ring.
/// Each dummy is tied, gate and far side, to the core terminal it borders, so it carries no current.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnitMos {
    pub mos: Mos,
    #[serde(default = "crate::row::one")]
    pub dummies: u32,
    /// dummy gate length in um, the core's length when absent
    pub dummy_l: Option<f64>,
    /// ring width in um, the narrowest contacted ring when absent
    pub ring_width: Option<f64>,
}

/// A unit without its ring: the core at the origin, its dummies, buses and gate pad.
pub(crate) struct BareUnit {
    pub core: MosCore,
    pub top: Drawing,
    pub drain: Rect,
    pub gate: Rect,
    pub source: Rect,
    /// each dummy's gate and the terminal it is tied to
    pub dummies: Vec<(Rect, Terminal)>,
    pub dummy_l: i64,
}

impl BareUnit {
    /// The unit reflected about the x axis, its source bus on top.
    pub fn flipped(&self, rules: &Rules) -> BareUnit {
        let mut core = self.core.clone();
        core.cont_rows = core.cont_rows.iter().map(|y| -(y + rules.cont_size)).collect();
        core.flipped = !core.flipped;
        core.diffusion = core.diffusion.flipped();
        core.gates = core.gates.iter().map(Rect::flipped).collect();
        for column in &mut core.columns {
            column.metal = column.metal.flipped();
        }
        BareUnit {
            core,
            top: self.top.flipped(),
            drain: self.drain.flipped(),
            gate: self.gate.flipped(),
            source: self.source.flipped(),
            dummies: self.dummies.iter().map(|(gate, terminal)| (gate.flipped(), *terminal)).collect(),
            dummy_l: self.dummy_l,
        }
    }

    /// Every shape of the unit, core included.
    pub fn drawing(&self) -> Drawing {
        let mut all = self.top.clone();
        all.extend(&self.core.placed_drawing());
        all
    }
}

impl UnitMos {
    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        let bare = self.bare(tech)?;
        let BareUnit { core, top, drain, gate, source, .. } = &bare;
        let row::Enclosed { mut cell, dx, dy, ring } = row::enclose(tech, name, core, &[0], top, self.ring_width)?;
        let port = |name: &str, rects: &[Rect]| -> Result<Port> {
            let shapes = rects.iter().map(|r| row::pin(tech, "Metal1", r.moved(dx, dy))).collect::<Result<Vec<_>>>()?;
            Ok(Port { name: name.to_string(), shapes })
        };
        cell.ports = vec![port("d", &[*drain])?, port("g", &[*gate])?, port("s", &[*source])?, port("b", &ring.metal)?];
        cell.devices = bare.devices(["d", "g", "s", "b"], dx, dy);
        Ok(cell)
    }

    pub(crate) fn bare(&self, tech: &Tech) -> Result<BareUnit> {
        bounds::count("dummies", self.dummies, bounds::MAX_DUMMIES)?;
        let core = self.mos.core(tech)?;
        let rules = Rules::read(tech)?;
        let poly = tech.layer("GatPoly", "drawing")?;
        let cont = tech.layer("Cont", "drawing")?;
        let metal1 = tech.layer("Metal1", "drawing")?;
        let dummy_l = row::dummy_length(tech, &core, self.dummy_l)?;
        let mut top = Drawing::default();

        // DUMMY FINGERS
        let (first, last) = match (core.columns.first(), core.columns.last()) {
            (Some(first), Some(last)) => (*first, *last),
            _ => return Err(Error::Invalid("a core without contact columns".to_string())),
        };
        let mut dummies = row::dummy_fingers(&rules, &core, &first, self.dummies, dummy_l, false);
        dummies.extend(row::dummy_fingers(&rules, &core, &last, self.dummies, dummy_l, true));
        let diffusion = row::draw_dummies(tech, &rules, &core, core.diffusion, &dummies, &mut top)?;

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
            let (pad, contact) = row::gate_tie(&rules, &dummy.gate, cont_y0);
            top.rect(poly, pad);
            top.rect(poly, dummy.gate.union(&Rect::new(dummy.gate.x0, contact.y0, dummy.gate.x1, contact.y1)));
            top.rect(cont, contact);
            let span = if dummy.net == Terminal::Source { &mut source_x } else { &mut drain_x };
            span.0 = span.0.min(pad.x0);
            span.1 = span.1.max(pad.x1);
        }
        // a bus holds at least one Via1 landing, for the blocks that route to it
        let least = rules.via_size + 2 * rules.via_endcap;
        let widen = |(x0, x1): (i64, i64)| {
            let short = (least - (x1 - x0)).max(0);
            let left = tech.snap_up(short / 2);
            (x0 - left, x1 + tech.snap_up(short - left))
        };
        let (source_x, drain_x) = (widen(source_x), widen(drain_x));
        let source_bus = Rect::new(source_x.0, source_bus_y.0, source_x.1, source_bus_y.1);
        let drain_bus = Rect::new(drain_x.0, drain_bus_y.0, drain_x.1, drain_bus_y.1);
        top.rect(metal1, source_bus);
        top.rect(metal1, drain_bus);
        let dummies = dummies.iter().map(|d| (d.gate, d.net)).collect();
        Ok(BareUnit { core, top, drain: drain_bus, gate: gate_pad, source: source_bus, dummies, dummy_l })
    }
}

impl BareUnit {
    /// The unit's device and its shorted dummies on the nets drain, gate, source and bulk, moved by (dx, dy).
    pub(crate) fn devices(&self, nets: [&str; 4], dx: i64, dy: i64) -> Vec<Device> {
        let moved = |r: &Rect| r.moved(dx, dy);
        let mut devices = vec![self.core.device("M1", nets, 1, nets[0], self.core.gates.iter().map(moved).collect())];
        for (index, (gate, terminal)) in self.dummies.iter().enumerate() {
            let net = if *terminal == Terminal::Source { nets[2] } else { nets[0] };
            let mut dummy = Device::dummy(&format!("MD{}", index + 1), self.core.kind.model(), net, self.core.finger_w, self.dummy_l, moved(gate));
            dummy.nets[3] = nets[3].to_string();
            devices.push(dummy);
        }
        devices
    }
}
