use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::cell::{Cell, Device, Port};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{contact_positions, Mos, Terminal};
use crate::row::{self, Rules};
use crate::tech::Tech;

/// A diode and its outputs in one interdigitated row of units, with a shared source rail and a guard ring.
/// `ratios` counts units, the diode first. Each unit has an even finger count, so that it ends on
/// source columns and neighbouring units share them.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mirror {
    pub unit: Mos,
    pub ratios: Vec<u32>,
    #[serde(default = "one")]
    pub dummies: u32,
    pub dummy_l: Option<f64>,
    /// width in um of the source rail, drawn in Metal1 and Metal2
    pub rail_width: f64,
    pub ring_width: Option<f64>,
}

fn one() -> u32 {
    1
}

/// The unit sequence of the row, mirror-symmetric about its centre where the counts allow.
/// Each half interleaves the groups in proportion to their counts.
pub fn interdigitate(counts: &[u32]) -> Vec<usize> {
    let halves: Vec<u32> = counts.iter().map(|c| c / 2).collect();
    let total: u32 = halves.iter().sum();
    let mut placed = vec![0u32; counts.len()];
    let mut half = Vec::new();
    for step in 1..=total {
        // the group furthest behind its share at this step, the first of equals
        let mut best = None;
        let mut best_deficit = i64::MIN;
        for (group, &count) in halves.iter().enumerate() {
            if placed[group] >= count {
                continue;
            }
            let deficit = count as i64 * step as i64 - placed[group] as i64 * total as i64;
            if deficit > best_deficit {
                best_deficit = deficit;
                best = Some(group);
            }
        }
        if let Some(group) = best {
            placed[group] += 1;
            half.push(group);
        }
    }
    let middle: Vec<usize> = counts.iter().enumerate().filter(|(_, c)| *c % 2 == 1).map(|(g, _)| g).collect();
    let mut sequence = half.clone();
    sequence.extend(middle);
    sequence.extend(half.iter().rev());
    sequence
}

impl Mirror {
    pub fn port_names(&self) -> Vec<String> {
        let mut names = vec!["in".to_string()];
        names.extend((1..self.ratios.len()).map(|k| format!("out{k}")));
        names
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        if self.ratios.len() < 2 || self.ratios.contains(&0) {
            return Err(Error::Invalid("a mirror needs a diode and at least one output, each of one unit or more".to_string()));
        }
        if self.unit.fingers % 2 != 0 {
            return Err(Error::Invalid(format!(
                "a mirror unit needs an even finger count so that it ends on source columns, not {}",
                self.unit.fingers
            )));
        }
        let core = self.unit.core(tech)?;
        let rules = Rules::read(tech)?;
        let poly = tech.layer("GatPoly", "drawing")?;
        let cont = tech.layer("Cont", "drawing")?;
        let metal1 = tech.layer("Metal1", "drawing")?;
        let metal2 = tech.layer("Metal2", "drawing")?;
        let via1 = tech.layer("Via1", "drawing")?;
        let rail_width = tech.length("rail_width", self.rail_width)?;
        let dummy_l = row::dummy_length(tech, &core, self.dummy_l)?;
        let names = self.port_names();
        let mut top = Drawing::default();

        // UNITS
        let first = core.columns[0];
        let last = *core.columns.last().unwrap_or(&first);
        let pitch = last.metal.x0 - first.metal.x0;
        let sequence = interdigitate(&self.ratios);
        let offsets: Vec<i64> = (0..sequence.len() as i64).map(|i| i * pitch).collect();
        let mut drains: Vec<(Rect, usize)> = Vec::new();
        let mut sources: Vec<Rect> = Vec::new();
        let mut gates: Vec<Vec<Rect>> = vec![Vec::new(); self.ratios.len()];
        for (unit, (&group, &x)) in sequence.iter().zip(&offsets).enumerate() {
            for (index, column) in core.columns.iter().enumerate() {
                let metal = column.metal.moved(x, 0);
                match column.terminal {
                    Terminal::Drain => drains.push((metal, group)),
                    Terminal::Source if unit == 0 || index > 0 => sources.push(metal),
                    Terminal::Source => {}
                }
            }
            gates[group].extend(core.gates.iter().map(|g| g.moved(x, 0)));
        }
        let row_diffusion = core.diffusion.union(&core.diffusion.moved(*offsets.last().unwrap_or(&0), 0));
        let all_gates: Vec<Rect> = gates.iter().flatten().copied().collect();

        // DUMMY FINGERS
        let mut edge_right = last;
        edge_right.metal = last.metal.moved(*offsets.last().unwrap_or(&0), 0);
        let mut dummies = row::dummy_fingers(&rules, &core, &first, self.dummies, dummy_l, false);
        dummies.extend(row::dummy_fingers(&rules, &core, &edge_right, self.dummies, dummy_l, true));
        let diffusion = row::draw_dummies(tech, &rules, &core, row_diffusion, &dummies, &mut top)?;
        sources.extend(dummies.iter().map(|d| d.column));
        let metal_bottom = sources.iter().chain(drains.iter().map(|d| &d.0)).map(|r| r.y0).min().unwrap_or(0);
        let metal_top = sources.iter().chain(drains.iter().map(|d| &d.0)).map(|r| r.y1).max().unwrap_or(0);

        // SOURCE RAIL
        let tie_y1 = (metal_bottom - rules.metal_space - rules.endcap).min(diffusion.y0.min(0) - rules.cont_to_activ);
        let tie_y0 = tie_y1 - rules.cont_size;
        let rail_y1 = tie_y1 + rules.endcap;
        let rail_y0 = rail_y1 - rail_width;
        if rail_y0 > tie_y0 - rules.endcap {
            return Err(Error::Invalid(format!("rail_width = {} um cannot hold the dummy gate contacts", self.rail_width)));
        }
        let mut rail_x = (i64::MAX, i64::MIN);
        for source in &sources {
            top.rect(metal1, Rect::new(source.x0, rail_y0, source.x1, source.y1));
            rail_x = (rail_x.0.min(source.x0), rail_x.1.max(source.x1));
        }
        for dummy in &dummies {
            let (pad, contact) = row::gate_tie(&rules, &dummy.gate, tie_y0);
            top.rect(poly, pad);
            top.rect(poly, dummy.gate.union(&Rect::new(dummy.gate.x0, contact.y0, dummy.gate.x1, contact.y1)));
            top.rect(cont, contact);
            rail_x = (rail_x.0.min(pad.x0), rail_x.1.max(pad.x1));
        }
        let rail = Rect::new(rail_x.0, rail_y0, rail_x.1, rail_y1);
        top.rect(metal1, rail);
        top.rect(metal2, rail);
        let inset = rules.via_endcap;
        let along = contact_positions(tech, rail.width(), inset, rules.via_size, rules.via_space);
        let across = contact_positions(tech, rail.height(), inset, rules.via_size, rules.via_space);
        for x in &along {
            for y in &across {
                top.rect(via1, Rect::new(rail.x0 + x, rail.y0 + y, rail.x0 + x + rules.via_size, rail.y0 + y + rules.via_size));
            }
        }

        // GATE STRAP AND PADS
        let gate_top = all_gates.iter().map(|g| g.y1).max().unwrap_or(0);
        let pad_cont_y0 = (gate_top + rules.poly_space + rules.cont_in_poly).max(metal_top + rules.metal_space + rules.endcap);
        let strap = Rect::new(
            all_gates.iter().map(|g| g.x0).min().unwrap_or(0),
            pad_cont_y0 - rules.cont_in_poly,
            all_gates.iter().map(|g| g.x1).max().unwrap_or(0),
            pad_cont_y0 + rules.cont_size + rules.cont_in_poly,
        );
        top.rect(poly, strap);
        for gate in &all_gates {
            top.rect(poly, Rect::new(gate.x0, gate.y1, gate.x1, strap.y1));
        }
        // a pad over every source column between two units, where no drain column passes
        let mut pads = Vec::new();
        for x in offsets.iter().skip(1) {
            let (cx, _) = first.metal.moved(*x, 0).centre();
            let (pad, contact) = rules.contact_pad(tech, cx, pad_cont_y0);
            top.rect(metal1, pad);
            top.rect(cont, contact);
            pads.push(pad);
        }
        let pad_top = pads.iter().map(|p| p.y1).max().unwrap_or(strap.y1);

        // TRACKS
        // Track 0 joins the gate pads and carries no current; track 1 carries the diode's current.
        // The two meet only at the row's left end, so that no drop along the diode's track reaches a gate.
        let track_width = 2 * rules.via_size;
        let landing = rules.via_size + 2 * rules.via_endcap;
        let track_pitch = track_width + rules.metal2_space.max(rules.metal_space + landing - track_width);
        let base = tech.snap_up(pad_top + rules.metal_space + landing / 2 - track_width / 2);
        let track_y = |t: usize| (base + t as i64 * track_pitch, base + t as i64 * track_pitch + track_width);
        let mut reach: BTreeMap<usize, (i64, i64)> = BTreeMap::new();
        let mut land = |top: &mut Drawing, t: usize, x: i64, from_y: i64, x0: i64, x1: i64| {
            let (y0, y1) = track_y(t);
            let cy = (y0 + y1) / 2;
            let (via, pad) = rules.via(x, cy);
            top.rect(metal1, Rect::new(x0, from_y, x1, pad.y1));
            top.rect(metal1, pad);
            top.rect(via1, via);
            let span = reach.entry(t).or_insert((i64::MAX, i64::MIN));
            *span = (span.0.min(pad.x0), span.1.max(pad.x1));
        };
        for pad in &pads {
            let (cx, _) = pad.centre();
            land(&mut top, 0, cx, pad.y0, cx - rules.cont_size / 2, cx + rules.cont_size / 2);
        }
        for (drain, group) in &drains {
            let (cx, _) = drain.centre();
            land(&mut top, group + 1, cx, drain.y0, drain.x0, drain.x1);
        }
        let left = reach.values().map(|s| s.0).min().unwrap_or(0);
        let link_x0 = left - track_width;
        let mut tracks = Vec::new();
        for (t, span) in &reach {
            let x0 = if *t <= 1 { link_x0 } else { span.0 };
            let (y0, y1) = track_y(*t);
            let track = Rect::new(x0, y0, span.1, y1);
            top.rect(metal2, track);
            tracks.push(track);
        }
        let link = Rect::new(link_x0, track_y(0).0, link_x0 + track_width, track_y(1).1);
        top.rect(metal2, link);

        // RING, PORTS AND DEVICES
        let row::Enclosed { mut cell, dx, dy, ring } = row::enclose(tech, name, &core, &offsets, &top, self.ring_width)?;
        let shape = |layer: &str, r: &Rect| row::pin(tech, layer, r.moved(dx, dy));
        let mut ports = vec![Port { name: "in".to_string(), shapes: vec![shape("Metal2", &tracks[1])?, shape("Metal2", &tracks[0])?, shape("Metal2", &link)?] }];
        for (k, name) in names.iter().enumerate().skip(1) {
            ports.push(Port { name: name.clone(), shapes: vec![shape("Metal2", &tracks[k + 1])?] });
        }
        ports.push(Port { name: "s".to_string(), shapes: vec![shape("Metal1", &rail)?, shape("Metal2", &rail)?] });
        ports.push(Port {
            name: "b".to_string(),
            shapes: ring.metal.iter().map(|r| shape("Metal1", r)).collect::<Result<Vec<_>>>()?,
        });
        cell.ports = ports;
        for (group, count) in self.ratios.iter().enumerate() {
            let drain = &names[group];
            let gate = &names[0];
            cell.devices.push(Device {
                name: format!("M{drain}"),
                model: core.kind.model().to_string(),
                nets: [drain.as_str(), gate.as_str(), "s", "b"].map(String::from),
                w: core.finger_w * core.fingers as i64,
                l: core.l,
                fingers: core.fingers,
                multiplier: *count,
                group: drain.clone(),
                gates: gates[group].iter().map(|g| g.moved(dx, dy)).collect(),
                shorted: false,
            });
        }
        for (index, dummy) in dummies.iter().enumerate() {
            cell.devices.push(Device::dummy(&format!("MD{}", index + 1), core.kind.model(), "s", core.finger_w, dummy_l, dummy.gate.moved(dx, dy)));
        }
        Ok(cell)
    }
}
