use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{contact_positions, MosCore, Terminal};
use crate::row::{self, Rules};
use crate::ring::TapKind;
use crate::tech::Tech;

/// One row of units sharing source columns. A slot holds a group, or `None` for a dummy unit,
/// whose drains and gates are tied to the source rail.
pub(crate) struct RowSpec<'a> {
    pub slots: &'a [Option<usize>],
    pub gate_nets: &'a [String],
    pub drain_nets: &'a [String],
    pub end_dummies: u32,
    pub dummy_l: i64,
    pub rail_width: i64,
    /// join each net's gate track to its drain track at the row's left end
    pub link: bool,
    /// a well or substrate tie along the bottom of the rail, where the source is also the bulk
    pub tap: Option<TapKind>,
    /// source net of each group for a row of isolated units, each on its diffusion, without rail
    pub source_nets: Option<&'a [String]>,
}

impl<'a> RowSpec<'a> {
    /// A row without dummies, rail, links or tap, to be filled in field by field.
    pub fn new(slots: &'a [Option<usize>], gate_nets: &'a [String], drain_nets: &'a [String], dummy_l: i64) -> RowSpec<'a> {
        RowSpec { slots, gate_nets, drain_nets, end_dummies: 0, dummy_l, rail_width: 0, link: false, tap: None, source_nets: None }
    }
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub(crate) enum Track {
    Gate(String),
    Drain(String),
}

pub(crate) struct RowLayout {
    pub top: Drawing,
    pub offsets: Vec<i64>,
    pub rail: Option<Rect>,
    pub tracks: Vec<(Track, Rect)>,
    pub links: Vec<(String, Rect)>,
    pub gates: Vec<Vec<Rect>>,
    pub dummy_gates: Vec<Rect>,
}

impl RowLayout {
    pub fn track(&self, key: &Track) -> Option<&Rect> {
        self.tracks.iter().find(|(k, _)| k == key).map(|(_, r)| r)
    }
}

struct Layers {
    poly: crate::tech::GdsLayer,
    cont: crate::tech::GdsLayer,
    metal1: crate::tech::GdsLayer,
    metal2: crate::tech::GdsLayer,
    via1: crate::tech::GdsLayer,
}

pub(crate) fn track_width(rules: &Rules) -> i64 {
    2 * rules.via_size
}

pub(crate) fn track_pitch(rules: &Rules) -> i64 {
    let landing = rules.via_size + 2 * rules.via_endcap;
    let width = track_width(rules);
    width + rules.metal2_space.max(rules.metal_space + landing - width)
}

/// Lays out one row with its core origins at `offsets`, the first at x = 0, the diffusion from y = 0.
pub(crate) fn build_row(tech: &Tech, rules: &Rules, core: &MosCore, spec: &RowSpec) -> Result<RowLayout> {
    if core.fingers % 2 != 0 {
        return Err(Error::Invalid(format!(
            "a row unit needs an even finger count so that it ends on source columns, not {}",
            core.fingers
        )));
    }
    if spec.slots.is_empty() {
        return Err(Error::Invalid("a row needs at least one unit".to_string()));
    }
    let layers = Layers {
        poly: tech.layer("GatPoly", "drawing")?,
        cont: tech.layer("Cont", "drawing")?,
        metal1: tech.layer("Metal1", "drawing")?,
        metal2: tech.layer("Metal2", "drawing")?,
        via1: tech.layer("Via1", "drawing")?,
    };
    let mut top = Drawing::default();
    let groups = spec.gate_nets.len();

    // UNITS
    let isolated = spec.source_nets.is_some();
    if isolated && (spec.end_dummies > 0 || spec.slots.iter().any(|s| s.is_none())) {
        return Err(Error::Invalid("a row of isolated units takes no dummies".to_string()));
    }
    let first = core.columns[0];
    let last = *core.columns.last().unwrap_or(&first);
    let pitch = if isolated {
        let gap = tech.rule("Act_b")?.max(rules.metal_space);
        tech.snap_up(core.diffusion.width() + gap)
    } else {
        last.metal.x0 - first.metal.x0
    };
    let offsets: Vec<i64> = (0..spec.slots.len() as i64).map(|i| i * pitch).collect();
    let mut drains: Vec<(Rect, String)> = Vec::new();
    let mut to_rail: Vec<Rect> = Vec::new();
    let mut gates: Vec<Vec<Rect>> = vec![Vec::new(); groups];
    let mut tied_gates: Vec<Rect> = Vec::new();
    for (unit, (slot, &x)) in spec.slots.iter().zip(&offsets).enumerate() {
        if let Some(group) = slot {
            if *group >= groups {
                return Err(Error::Invalid(format!("slot of group {group} beyond the {groups} groups")));
            }
        }
        for (index, column) in core.columns.iter().enumerate() {
            let metal = column.metal.moved(x, 0);
            match (column.terminal, slot, spec.source_nets) {
                (Terminal::Drain, Some(group), _) => drains.push((metal, spec.drain_nets[*group].clone())),
                (Terminal::Drain, None, _) => to_rail.push(metal),
                (Terminal::Source, Some(group), Some(sources)) => drains.push((metal, sources[*group].clone())),
                (Terminal::Source, _, _) if unit == 0 || index > 0 => to_rail.push(metal),
                (Terminal::Source, _, _) => {}
            }
        }
        let unit_gates = core.gates.iter().map(|g| g.moved(x, 0));
        match slot {
            Some(group) => gates[*group].extend(unit_gates),
            None => tied_gates.extend(unit_gates),
        }
    }
    let row_diffusion = core.diffusion.union(&core.diffusion.moved(*offsets.last().unwrap_or(&0), 0));

    // DUMMY FINGERS
    let diffusion = if isolated {
        row_diffusion
    } else {
        let mut edge_right = last;
        edge_right.metal = last.metal.moved(*offsets.last().unwrap_or(&0), 0);
        let mut dummies = row::dummy_fingers(rules, core, &first, spec.end_dummies, spec.dummy_l, false);
        dummies.extend(row::dummy_fingers(rules, core, &edge_right, spec.end_dummies, spec.dummy_l, true));
        let diffusion = row::draw_dummies(tech, rules, core, row_diffusion, &dummies, &mut top)?;
        to_rail.extend(dummies.iter().map(|d| d.column));
        tied_gates.extend(dummies.iter().map(|d| d.gate));
        diffusion
    };
    let columns = to_rail.iter().chain(drains.iter().map(|d| &d.0));
    let metal_bottom = columns.clone().map(|r| r.y0).min().unwrap_or(0);
    let metal_top = columns.map(|r| r.y1).max().unwrap_or(0);

    // SOURCE RAIL
    let rail = if isolated {
        None
    } else {
        let tie_y1 = (metal_bottom - rules.metal_space - rules.endcap).min(diffusion.y0.min(0) - rules.cont_to_activ);
        let tie_y0 = tie_y1 - rules.cont_size;
        let rail_y1 = tie_y1 + rules.endcap;
        let rail_y0 = rail_y1 - spec.rail_width;
        if rail_y0 > tie_y0 - rules.endcap {
            return Err(Error::Invalid(format!(
                "rail_width = {} um cannot hold the dummy gate contacts",
                spec.rail_width as f64 / 1000.0
            )));
        }
        let mut rail_x = (i64::MAX, i64::MIN);
        for column in &to_rail {
            top.rect(layers.metal1, Rect::new(column.x0, rail_y0, column.x1, column.y1));
            rail_x = (rail_x.0.min(column.x0), rail_x.1.max(column.x1));
        }
        for gate in &tied_gates {
            let (pad, contact) = row::gate_tie(rules, gate, tie_y0);
            top.rect(layers.poly, pad);
            top.rect(layers.poly, gate.union(&Rect::new(gate.x0, contact.y0, gate.x1, contact.y1)));
            top.rect(layers.cont, contact);
            rail_x = (rail_x.0.min(pad.x0), rail_x.1.max(pad.x1));
        }
        let rail = Rect::new(rail_x.0, rail_y0, rail_x.1, rail_y1);
        if let Some(kind) = spec.tap {
            // below the gate ties' poly pads by the poly-to-diffusion space
            let cont_in_activ = rules.cont_in_activ;
            let tap_y1 = tie_y0 - rules.cont_in_poly - tech.rule("Gat_d")?;
            let tap = Rect::new(rail.x0, tap_y1 - rules.cont_size - 2 * cont_in_activ, rail.x1, tap_y1);
            if tap.y0 < rail.y0 {
                return Err(Error::Invalid(format!(
                    "rail_width = {} um cannot hold the gate ties and a tap below them",
                    spec.rail_width as f64 / 1000.0
                )));
            }
            top.rect(tech.layer("Activ", "drawing")?, tap);
            if kind == TapKind::Ptap {
                top.rect(tech.layer("pSD", "drawing")?, tap.grow(tech.rule("pSD_c1")?));
            }
            let cy = tap.y0 + cont_in_activ;
            for x in contact_positions(tech, tap.width(), cont_in_activ, rules.cont_size, rules.cont_space) {
                top.rect(layers.cont, Rect::new(tap.x0 + x, cy, tap.x0 + x + rules.cont_size, cy + rules.cont_size));
            }
        }
        top.rect(layers.metal1, rail);
        top.rect(layers.metal2, rail);
        let inset = rules.via_endcap;
        let along = contact_positions(tech, rail.width(), inset, rules.via_size, rules.via_space);
        let across = contact_positions(tech, rail.height(), inset, rules.via_size, rules.via_space);
        for x in &along {
            for y in &across {
                top.rect(layers.via1, Rect::new(rail.x0 + x, rail.y0 + y, rail.x0 + x + rules.via_size, rail.y0 + y + rules.via_size));
            }
        }
        Some(rail)
    };

    // GATE STRAPS AND PADS
    // A strap joins each run of neighbouring units on one gate net. Its pads sit over the source
    // columns inside the run, or over the gate of a lone unit, where no drain column passes.
    let gate_top = core.gates.iter().map(|g| g.y1).max().unwrap_or(0);
    let pad_cont_y0 = (gate_top + rules.poly_space + rules.cont_in_poly).max(metal_top + rules.metal_space + rules.endcap);
    let mut pads: Vec<(Rect, String)> = Vec::new();
    let mut run_start = 0;
    while run_start < spec.slots.len() {
        let Some(group) = spec.slots[run_start] else {
            run_start += 1;
            continue;
        };
        let net = &spec.gate_nets[group];
        let mut run_end = run_start + 1;
        while run_end < spec.slots.len() && spec.slots[run_end].map(|g| &spec.gate_nets[g]) == Some(net) {
            run_end += 1;
        }
        let run_gates: Vec<Rect> =
            (run_start..run_end).flat_map(|u| { let x = offsets[u]; core.gates.iter().map(move |g| g.moved(x, 0)) }).collect();
        let strap = Rect::new(
            run_gates.iter().map(|g| g.x0).min().unwrap_or(0),
            pad_cont_y0 - rules.cont_in_poly,
            run_gates.iter().map(|g| g.x1).max().unwrap_or(0),
            pad_cont_y0 + rules.cont_size + rules.cont_in_poly,
        );
        top.rect(layers.poly, strap);
        for gate in &run_gates {
            top.rect(layers.poly, Rect::new(gate.x0, gate.y1, gate.x1, strap.y1));
        }
        let centres: Vec<i64> = if run_end - run_start > 1 && !isolated {
            (run_start + 1..run_end).map(|u| first.metal.moved(offsets[u], 0).centre().0).collect()
        } else {
            // over the first gate of each unit, between its columns
            let gate = run_gates[0];
            let clearance = (gate.width() / 2 + core.gate_to_cont) - (rules.cont_size / 2 + rules.endcap);
            if clearance < rules.metal_space {
                return Err(Error::Invalid(format!(
                    "a gate of {} um is too short for a gate pad between its columns",
                    gate.width() as f64 / 1000.0
                )));
            }
            (run_start..run_end).map(|u| gate.moved(offsets[u] - offsets[run_start], 0).centre().0).collect()
        };
        for cx in centres {
            let (pad, contact) = rules.contact_pad(tech, cx, pad_cont_y0);
            top.rect(layers.metal1, pad);
            top.rect(layers.cont, contact);
            pads.push((pad, net.clone()));
        }
        run_start = run_end;
    }
    let pad_top = pads.iter().map(|p| p.0.y1).max().unwrap_or(pad_cont_y0 + rules.cont_size + rules.cont_in_poly);

    // TRACKS
    // Each gate track comes first, followed by its drain track where the two are linked.
    let mut keys: Vec<Track> = Vec::new();
    for (_, net) in &pads {
        let key = Track::Gate(net.clone());
        if !keys.contains(&key) {
            keys.push(key);
            let drain = Track::Drain(net.clone());
            if spec.link && drains.iter().any(|d| &d.1 == net) {
                keys.push(drain);
            }
        }
    }
    for (_, net) in &drains {
        let key = Track::Drain(net.clone());
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    // drains are met in row order, so list them by group instead
    let mut ordered: Vec<Track> = keys.iter().filter(|k| matches!(k, Track::Gate(_))).cloned().collect();
    for net in spec.drain_nets.iter().chain(spec.source_nets.unwrap_or(&[])) {
        let key = Track::Drain(net.clone());
        if keys.contains(&key) && !ordered.contains(&key) {
            let after_gate = spec.link && ordered.contains(&Track::Gate(net.clone()));
            if after_gate {
                let at = ordered.iter().position(|k| k == &Track::Gate(net.clone())).unwrap_or(0) + 1;
                ordered.insert(at, key);
            } else {
                ordered.push(key);
            }
        }
    }
    let keys = ordered;
    let width = track_width(rules);
    let landing = rules.via_size + 2 * rules.via_endcap;
    let base = tech.snap_up(pad_top + rules.metal_space + landing / 2 - width / 2);
    let track_y = |t: usize| (base + t as i64 * track_pitch(rules), base + t as i64 * track_pitch(rules) + width);
    let mut reach: BTreeMap<usize, (i64, i64)> = BTreeMap::new();
    let mut land = |top: &mut Drawing, t: usize, cx: i64, from: Rect| {
        let (y0, y1) = track_y(t);
        let (via, pad) = rules.via(cx, (y0 + y1) / 2);
        top.rect(layers.metal1, Rect::new(from.x0, from.y0, from.x1, pad.y1));
        top.rect(layers.metal1, pad);
        top.rect(layers.via1, via);
        let span = reach.entry(t).or_insert((i64::MAX, i64::MIN));
        *span = (span.0.min(pad.x0), span.1.max(pad.x1));
    };
    for (pad, net) in &pads {
        let t = keys.iter().position(|k| k == &Track::Gate(net.clone())).unwrap_or(0);
        let (cx, _) = pad.centre();
        let stub = Rect::new(cx - rules.cont_size / 2, pad.y0, cx + rules.cont_size / 2, pad.y1);
        land(&mut top, t, cx, stub);
    }
    for (drain, net) in &drains {
        let t = keys.iter().position(|k| k == &Track::Drain(net.clone())).unwrap_or(0);
        land(&mut top, t, drain.centre().0, *drain);
    }
    let linked: Vec<String> = if spec.link {
        keys.iter()
            .filter_map(|k| match k {
                Track::Gate(net) if keys.contains(&Track::Drain(net.clone())) => Some(net.clone()),
                _ => None,
            })
            .collect()
    } else {
        Vec::new()
    };
    let left = reach.values().map(|s| s.0).min().unwrap_or(0);
    let mut tracks = Vec::new();
    let mut links = Vec::new();
    for (index, net) in linked.iter().enumerate() {
        let x0 = left - width - index as i64 * track_pitch(rules);
        let gate = keys.iter().position(|k| k == &Track::Gate(net.clone())).unwrap_or(0);
        let drain = keys.iter().position(|k| k == &Track::Drain(net.clone())).unwrap_or(0);
        let (lo, hi) = (gate.min(drain), gate.max(drain));
        if hi != lo + 1 && hi > lo {
            // a link may not cross another track
            return Err(Error::Invalid(format!("the gate and drain tracks of {net} are not neighbours")));
        }
        let link = Rect::new(x0, track_y(lo).0, x0 + width, track_y(hi).1);
        top.rect(layers.metal2, link);
        links.push((net.clone(), link));
        for t in [gate, drain] {
            if let Some(span) = reach.get_mut(&t) {
                span.0 = span.0.min(x0);
            }
        }
    }
    for (t, span) in &reach {
        let (y0, y1) = track_y(*t);
        let track = Rect::new(span.0, y0, span.1, y1);
        top.rect(layers.metal2, track);
        tracks.push((keys[*t].clone(), track));
    }
    Ok(RowLayout { top, offsets, rail, tracks, links, gates, dummy_gates: tied_gates })
}
