use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::MosCore;
use crate::row::Rules;
use crate::tech::Tech;
use crate::unitrow::{track_pitch, track_width, RowLayout, Track};

/// Rows stacked from the bottom, each centred on the first, with a Metal3 line for each named net
/// left of all rows, joined to that net's tracks in every row.
pub(crate) struct Stacked<'a> {
    pub top: Drawing,
    pub placed: Vec<(&'a MosCore, i64, i64)>,
    pub moves: Vec<(i64, i64)>,
    pub lines: Vec<(String, Rect)>,
}

impl Stacked<'_> {
    pub fn line(&self, net: &str) -> Result<Rect> {
        self.lines.iter().find(|l| l.0 == net).map(|l| l.1).ok_or_else(|| Error::Invalid(format!("no line for {net}")))
    }
}

/// Where a track meets a Metal3 line: the track runs on to the line and steps up by Via2.
pub(crate) fn tap_track(tech: &Tech, rules: &Rules, top: &mut Drawing, track: Rect, line_x0: i64) -> Result<Rect> {
    let wide = track_width(rules);
    let (via, landing) = rules.via(line_x0 + wide / 2, (track.y0 + track.y1) / 2);
    top.rect(tech.layer("Metal2", "drawing")?, track.union(&landing));
    top.rect(tech.layer("Via2", "drawing")?, via);
    top.rect(tech.layer("Metal3", "drawing")?, landing);
    Ok(landing)
}

pub(crate) fn row_spacing(tech: &Tech, rules: &Rules) -> Result<i64> {
    // rails are wide lines, so the wide-line spaces hold between rows
    Ok([rules.metal_space, rules.metal2_space, tech.rule("Act_b")?, tech.rule("M1_e")?, tech.rule("Mn_e")?]
        .into_iter()
        .max()
        .unwrap_or(0))
}

/// `skip` leaves out a track of a named net, such as a drain track already linked to its gate track.
pub(crate) fn stack<'a>(
    tech: &Tech,
    rules: &Rules,
    rows: &[(&RowLayout, &'a MosCore)],
    nets: &[String],
    skip: &dyn Fn(&str, &Track) -> bool,
) -> Result<Stacked<'a>> {
    let spacing = row_spacing(tech, rules)?;
    let mut top = Drawing::default();
    let mut placed = Vec::new();
    let mut moves = Vec::new();
    let mut taps: Vec<(Track, Rect)> = Vec::new();
    let mut below: Option<Rect> = None;
    let mut left = i64::MAX;
    for (layout, core) in rows {
        let mut all = layout.top.clone();
        for x in &layout.offsets {
            all.extend(&core.drawing.moved(*x, 0));
        }
        let extent = all.bbox().unwrap_or(core.diffusion);
        let (dx, dy) = match below {
            None => (0, 0),
            Some(low) => (
                tech.snap_down(((low.x0 + low.x1) - (extent.x0 + extent.x1)) / 2),
                tech.snap_up(low.y1 + spacing - extent.y0),
            ),
        };
        let moved = extent.moved(dx, dy);
        below = Some(below.map_or(moved, |b| b.union(&moved)));
        left = left.min(moved.x0);
        top.extend(&layout.top.moved(dx, dy));
        placed.extend(layout.offsets.iter().map(|x| (*core, x + dx, dy)));
        moves.push((dx, dy));
        taps.extend(layout.tracks.iter().map(|(key, r)| (key.clone(), r.moved(dx, dy))));
    }

    // METAL3 LINES
    let pitch = track_pitch(rules);
    let wide = track_width(rules);
    let start = left - nets.len() as i64 * pitch;
    let metal3 = tech.layer("Metal3", "drawing")?;
    let mut lines = Vec::new();
    for (k, net) in nets.iter().enumerate() {
        let x0 = start + k as i64 * pitch;
        let mut span = (i64::MAX, i64::MIN);
        for (key, track) in &taps {
            let on_net = match key {
                Track::Gate(n) | Track::Drain(n) => n == net,
            };
            if on_net && !skip(net, key) {
                let landing = tap_track(tech, rules, &mut top, Rect::new(x0, track.y0, track.x1, track.y1), x0)?;
                span = (span.0.min(landing.y0), span.1.max(landing.y1));
            }
        }
        if span.0 > span.1 {
            return Err(Error::Invalid(format!("net {net} has no track")));
        }
        let hi = span.1.max(span.0 + tech.snap_up((tech.area_rule("Mn_d")? + wide - 1) / wide));
        let line = Rect::new(x0, span.0, x0 + wide, hi);
        top.rect(metal3, line);
        lines.push((net.clone(), line));
    }
    Ok(Stacked { top, placed, moves, lines })
}
