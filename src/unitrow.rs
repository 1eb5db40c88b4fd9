use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{contact_positions, Column, MosCore, MosKind, Terminal};
use crate::row::{self, Rules};
use crate::ring::TapKind;
use crate::tech::Tech;

/// A row's tap takes a contact at every tenth place of the minimum pitch. It carries only the
/// well's leakage, and Magic's resistance extraction of an array whose taps are contacted at
/// the minimum pitch takes tens of minutes, since every contact is a tile of the supply net.
pub const TAP_CONTACT_STRIDE: usize = 10;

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
    /// the tie along the rail, where the source is also the bulk
    pub tap: Option<(TapKind, Rect)>,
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

/// Space between the diffusions of neighbouring units that cannot share a column. Isolated units
/// raise both their columns, so where a gate pad does not fit between a gate's columns the space
/// grows to hold it.
fn unit_gap(tech: &Tech, rules: &Rules, core: &MosCore, isolated: bool) -> Result<i64> {
    let gap = tech.rule("Act_b")?.max(rules.metal_space);
    if !isolated || core.columns.len() < 2 {
        return Ok(gap);
    }
    let pad = 2 * narrow_reach(rules) + 2 * rules.metal_space;
    if core.columns[1].metal.x0 - core.columns[0].metal.x1 >= pad {
        return Ok(gap);
    }
    let column_inset = rules.cont_in_activ - rules.metal_over;
    Ok(gap.max(pad - 2 * column_inset))
}

/// Half the width of a wide gate pad with its Via1 landing above it.
fn wide_reach(rules: &Rules) -> i64 {
    (rules.cont_size / 2 + rules.endcap).max(rules.via_size / 2 + rules.via_endcap)
}

/// Half the width of a narrow gate pad with its Via1 landing above it.
fn narrow_reach(rules: &Rules) -> i64 {
    (rules.cont_size / 2 + rules.metal_over).max(rules.via_size / 2 + rules.via_side)
}

/// A gate pad: its metal, its contact on the strap, and whether it and its landing are narrow.
struct GatePad {
    metal: Rect,
    contact: Rect,
    narrow: bool,
    net: String,
}

impl GatePad {
    fn reach(&self, rules: &Rules) -> (i64, i64) {
        let half = if self.narrow { narrow_reach(rules) } else { wide_reach(rules) };
        let cx = (self.contact.x0 + self.contact.x1) / 2;
        (cx - half, cx + half)
    }
}

fn apart(a: (i64, i64), b: (i64, i64), space: i64) -> bool {
    a.1 + space <= b.0 || b.1 + space <= a.0
}

/// The place for a lone unit's gate pad nearest the centre of `gate`: a wide pad over the gate where
/// it fits, else a narrow one where its metal and landing clear every rising column and every other
/// pad, and the strap that reaches it keeps the poly space to the other runs' straps.
fn lone_pad(rules: &Rules, gate: &Rect, search: i64, rising: &[Rect], pads: &[GatePad], straps: &[Rect], run: usize) -> Option<(i64, bool)> {
    let target = rules.gate_centre(gate);
    let fits = |cx: i64, narrow: bool| {
        let half = if narrow { narrow_reach(rules) } else { wide_reach(rules) };
        let reach = (cx - half, cx + half);
        let metal_clear = rising.iter().all(|c| apart(reach, (c.x0, c.x1), rules.metal_space))
            && pads.iter().all(|p| apart(reach, p.reach(rules), rules.metal_space));
        let poly = rules.cont_size / 2 + rules.cont_in_poly;
        let strap = (straps[run].x0.min(cx - poly), straps[run].x1.max(cx + poly));
        let poly_clear = straps.iter().enumerate().all(|(j, s)| j == run || apart(strap, (s.x0, s.x1), rules.poly_space));
        metal_clear && poly_clear
    };
    if fits(target, false) {
        return Some((target, false));
    }
    (0..=search / rules.grid)
        .flat_map(|step| [target - step * rules.grid, target + step * rules.grid])
        .find(|&cx| fits(cx, true))
        .map(|cx| (cx, true))
}

/// Lays out one row with its core origins at `offsets`, the first at x = 0, the diffusion from y = 0.
pub(crate) fn build_row(tech: &Tech, rules: &Rules, core: &MosCore, spec: &RowSpec) -> Result<RowLayout> {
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
    // A unit of an odd finger count ends on its drain, so it cannot share a source column with the
    // next one. Such units each get a diffusion of their own, as isolated units do.
    let isolated = spec.source_nets.is_some();
    if isolated && (spec.end_dummies > 0 || spec.slots.iter().any(|s| s.is_none())) {
        return Err(Error::Invalid("a row of isolated units takes no dummies".to_string()));
    }
    let separate = isolated || core.fingers % 2 == 1;
    let first = core.columns[0];
    let last = *core.columns.last().unwrap_or(&first);
    let gap = unit_gap(tech, rules, core, isolated)?;
    let pitch = if separate { tech.snap_up(core.diffusion.width() + gap) } else { last.metal.x0 - first.metal.x0 };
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
                (Terminal::Source, _, _) if separate || unit == 0 || index > 0 => to_rail.push(metal),
                (Terminal::Source, _, _) => {}
            }
        }
        let unit_gates = core.gates.iter().map(|g| g.moved(x, 0));
        match slot {
            Some(group) => gates[*group].extend(unit_gates),
            None => tied_gates.extend(unit_gates),
        }
    }
    let last_offset = *offsets.last().unwrap_or(&0);
    let row_diffusion = core.diffusion.union(&core.diffusion.moved(last_offset, 0));

    // DUMMY FINGERS
    // Separate units get their dummies on a diffusion of their own at each end, one unit gap away,
    // so that the end units see the same neighbours as the others.
    let diffusion = if isolated {
        row_diffusion
    } else if separate {
        let mut span = row_diffusion;
        if spec.end_dummies > 0 {
            let space = pitch - core.diffusion.width();
            let left_x = core.diffusion.x0 - space - rules.cont_in_activ - rules.cont_size;
            let right_x = last_offset + core.diffusion.x1 + space + rules.cont_in_activ;
            for (cont_x0, right) in [(left_x, false), (right_x, true)] {
                let metal = row::draw_column(tech, rules, core, cont_x0, &mut top)?;
                let edge = Column { metal, terminal: Terminal::Source };
                let dummies = row::dummy_fingers(rules, core, &edge, spec.end_dummies, spec.dummy_l, right);
                let square = Rect::new(cont_x0 - rules.cont_in_activ, core.diffusion.y0, cont_x0 + rules.cont_size + rules.cont_in_activ, core.diffusion.y1);
                let piece = row::draw_dummies(tech, rules, core, square, &dummies, &mut top)?;
                span = span.union(&piece);
                to_rail.push(metal);
                to_rail.extend(dummies.iter().map(|d| d.column));
                tied_gates.extend(dummies.iter().map(|d| d.gate));
            }
        }
        span
    } else {
        let mut edge_right = last;
        edge_right.metal = last.metal.moved(last_offset, 0);
        let mut dummies = row::dummy_fingers(rules, core, &first, spec.end_dummies, spec.dummy_l, false);
        dummies.extend(row::dummy_fingers(rules, core, &edge_right, spec.end_dummies, spec.dummy_l, true));
        let diffusion = row::draw_dummies(tech, rules, core, row_diffusion, &dummies, &mut top)?;
        to_rail.extend(dummies.iter().map(|d| d.column));
        tied_gates.extend(dummies.iter().map(|d| d.gate));
        diffusion
    };
    if separate && core.kind == MosKind::Pmos {
        // one implant over the whole row, so that no sliver of space is left between the units' own
        let over = tech.rule("pSD_c")?;
        let gate_over = tech.rule("pSD_i")?;
        top.rect(
            tech.layer("pSD", "drawing")?,
            Rect::new(diffusion.x0 - over, diffusion.y0 - gate_over, diffusion.x1 + over, diffusion.y1 + gate_over),
        );
    }
    let columns = to_rail.iter().chain(drains.iter().map(|d| &d.0));
    let metal_bottom = columns.clone().map(|r| r.y0).min().unwrap_or(0);
    let metal_top = columns.map(|r| r.y1).max().unwrap_or(0);

    // SOURCE RAIL
    let mut tap_rect = None;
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
            let positions = contact_positions(tech, tap.width(), cont_in_activ, rules.cont_size, rules.cont_space);
            for x in positions.iter().step_by(TAP_CONTACT_STRIDE) {
                top.rect(layers.cont, Rect::new(tap.x0 + x, cy, tap.x0 + x + rules.cont_size, cy + rules.cont_size));
            }
            tap_rect = Some((kind, tap));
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
    // columns inside the run, which no drain column passes. A lone unit, or each unit of an isolated
    // row, has its pad placed by `lone_pad`, and its strap reaches out to the pad.
    let gate_top = core.gates.iter().map(|g| g.y1).max().unwrap_or(0);
    let pad_cont_y0 = (gate_top + rules.poly_space + rules.cont_in_poly).max(metal_top + rules.metal_space + rules.endcap);
    let mut runs: Vec<(usize, usize)> = Vec::new();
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
        runs.push((run_start, run_end));
        run_start = run_end;
    }
    let run_gates = |(start, end): (usize, usize)| -> Vec<Rect> {
        (start..end).flat_map(|u| { let x = offsets[u]; core.gates.iter().map(move |g| g.moved(x, 0)) }).collect()
    };
    let mut straps: Vec<Rect> = runs
        .iter()
        .map(|&run| {
            let gates = run_gates(run);
            Rect::new(
                gates.iter().map(|g| g.x0).min().unwrap_or(0),
                pad_cont_y0 - rules.cont_in_poly,
                gates.iter().map(|g| g.x1).max().unwrap_or(0),
                pad_cont_y0 + rules.cont_size + rules.cont_in_poly,
            )
        })
        .collect();
    let rising: Vec<Rect> = drains.iter().map(|d| d.0).collect();
    let search = 2 * pitch;
    let mut pads: Vec<GatePad> = Vec::new();
    for (index, &(start, end)) in runs.iter().enumerate() {
        let net = spec.slots[start].map(|g| spec.gate_nets[g].clone()).unwrap_or_default();
        if end - start > 1 && !isolated {
            for u in start + 1..end {
                let cx = first.metal.moved(offsets[u], 0).centre().0;
                let (metal, contact) = rules.contact_pad(tech, cx, pad_cont_y0);
                pads.push(GatePad { metal, contact, narrow: false, net: net.clone() });
            }
            continue;
        }
        for u in start..end {
            let gate = core.gates[0].moved(offsets[u], 0);
            let Some((cx, narrow)) = lone_pad(rules, &gate, search, &rising, &pads, &straps, index) else {
                return Err(Error::Invalid(format!(
                    "no place for the gate pad of unit {} in its row, for a gate of {} um",
                    u + 1,
                    gate.width() as f64 / 1000.0
                )));
            };
            let (metal, contact) = if narrow { rules.narrow_pad(cx, pad_cont_y0) } else { rules.contact_pad(tech, cx, pad_cont_y0) };
            let poly = contact.grow(rules.cont_in_poly);
            straps[index] = Rect::new(straps[index].x0.min(poly.x0), straps[index].y0, straps[index].x1.max(poly.x1), straps[index].y1);
            pads.push(GatePad { metal, contact, narrow, net: net.clone() });
        }
    }
    for (&run, strap) in runs.iter().zip(&straps) {
        top.rect(layers.poly, *strap);
        for gate in run_gates(run) {
            top.rect(layers.poly, Rect::new(gate.x0, gate.y1, gate.x1, strap.y1));
        }
    }
    for pad in &pads {
        top.rect(layers.metal1, pad.metal);
        top.rect(layers.cont, pad.contact);
    }
    let pad_top = pads.iter().map(|p| p.metal.y1).max().unwrap_or(pad_cont_y0 + rules.cont_size + rules.cont_in_poly);

    // TRACKS
    // Each gate track comes first, followed by its drain track where the two are linked.
    let mut keys: Vec<Track> = Vec::new();
    for pad in &pads {
        let key = Track::Gate(pad.net.clone());
        if !keys.contains(&key) {
            keys.push(key);
            let drain = Track::Drain(pad.net.clone());
            if spec.link && drains.iter().any(|d| d.1 == pad.net) {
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
    let mut land = |top: &mut Drawing, t: usize, cx: i64, from: Rect, narrow: bool| {
        let (y0, y1) = track_y(t);
        let cy = (y0 + y1) / 2;
        let (via, pad) = if narrow { rules.narrow_via(cx, cy) } else { rules.via(cx, cy) };
        top.rect(layers.metal1, Rect::new(from.x0, from.y0, from.x1, pad.y1));
        top.rect(layers.metal1, pad);
        top.rect(layers.via1, via);
        let span = reach.entry(t).or_insert((i64::MAX, i64::MIN));
        *span = (span.0.min(pad.x0), span.1.max(pad.x1));
    };
    for pad in &pads {
        let t = keys.iter().position(|k| k == &Track::Gate(pad.net.clone())).unwrap_or(0);
        let (cx, _) = pad.contact.centre();
        let stub = Rect::new(cx - rules.cont_size / 2, pad.metal.y0, cx + rules.cont_size / 2, pad.metal.y1);
        land(&mut top, t, cx, stub, pad.narrow);
    }
    for (drain, net) in &drains {
        let t = keys.iter().position(|k| k == &Track::Drain(net.clone())).unwrap_or(0);
        land(&mut top, t, drain.centre().0, *drain, false);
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
    // A track with a single landing is lengthened to the Metal2 minimum area, towards the links
    // and lines at the left that most tracks run on to.
    let least = tech.snap_up((tech.area_rule("Mn_d")? + width - 1) / width);
    for (t, span) in &reach {
        let (y0, y1) = track_y(*t);
        let track = Rect::new(span.0.min(span.1 - least), y0, span.1, y1);
        top.rect(layers.metal2, track);
        tracks.push((keys[*t].clone(), track));
    }
    Ok(RowLayout { top, offsets, rail, tap: tap_rect, tracks, links, gates, dummy_gates: tied_gates })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::KIT;

    fn rules() -> Rules {
        Rules::read(&Tech::from_env(KIT).expect("PDK_ROOT must name the kits' folder")).unwrap()
    }

    const GATE: Rect = Rect { x0: 0, y0: 0, x1: 130, y1: 1000 };
    const STRAP: Rect = Rect { x0: 0, y0: 1200, x1: 130, y1: 1500 };

    #[test]
    fn a_lone_pad_takes_the_nearer_free_side() {
        let rules = rules();
        let right = [Rect::new(240, 0, 400, 1000)];
        let (cx, narrow) = lone_pad(&rules, &GATE, 2000, &right, &[], &[STRAP], 0).unwrap();
        assert!(narrow && cx < 65, "{cx}");
        let left = [Rect::new(-270, 0, -110, 1000)];
        let (cx, narrow) = lone_pad(&rules, &GATE, 2000, &left, &[], &[STRAP], 0).unwrap();
        assert!(narrow && cx > 65, "{cx}");
        // the nearest free place on each side, and not a step closer
        let reach = narrow_reach(&rules) + rules.metal_space;
        assert_eq!(cx, -110 + reach);
    }

    #[test]
    fn a_long_gate_keeps_a_wide_pad_on_its_centre() {
        let rules = rules();
        let gate = Rect::new(0, 0, 1000, 1000);
        let columns = [Rect::new(-270, 0, -110, 1000), Rect::new(1110, 0, 1270, 1000)];
        assert_eq!(lone_pad(&rules, &gate, 2000, &columns, &[], &[Rect::new(0, 1200, 1000, 1500)], 0), Some((500, false)));
        // a gate one step shorter than a wide pad with its landing needs
        let least = 2 * (wide_reach(&rules) + rules.metal_space) - 2 * 110;
        let fits = Rect::new(0, 0, least, 1000);
        let fits_columns = [Rect::new(-270, 0, -110, 1000), Rect::new(least + 110, 0, least + 270, 1000)];
        assert_eq!(lone_pad(&rules, &fits, 2000, &fits_columns, &[], &[STRAP], 0).map(|p| p.1), Some(false));
        let short = Rect::new(0, 0, least - 10, 1000);
        let short_columns = [Rect::new(-270, 0, -110, 1000), Rect::new(least + 100, 0, least + 260, 1000)];
        assert_eq!(lone_pad(&rules, &short, 2000, &short_columns, &[], &[STRAP], 0).map(|p| p.1), Some(true));
    }

    #[test]
    fn a_neighbouring_strap_keeps_the_pad_away() {
        let rules = rules();
        let right = [Rect::new(240, 0, 400, 1000)];
        let free = lone_pad(&rules, &GATE, 2000, &right, &[], &[STRAP], 0).unwrap().0;
        assert!(free < 0, "{free}");
        // a strap close on the left sends the pad past the drain column on the right
        let neighbour = Rect::new(-400, 1200, -180, 1500);
        let kept = lone_pad(&rules, &GATE, 2000, &right, &[], &[STRAP, neighbour], 0).unwrap().0;
        let poly = rules.cont_size / 2 + rules.cont_in_poly;
        assert!(kept - narrow_reach(&rules) >= 400 + rules.metal_space && kept - poly >= neighbour.x1 + rules.poly_space, "{kept}");
        // boxed in by columns on both sides within the search
        let boxed = [Rect::new(-270, 0, -110, 1000), Rect::new(240, 0, 400, 1000)];
        assert_eq!(lone_pad(&rules, &GATE, 200, &boxed, &[], &[STRAP], 0), None);
    }
}
