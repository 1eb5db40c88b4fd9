use serde::{Deserialize, Serialize};

use crate::cell::{Cell, Device, Port};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mirror::interdigitate;
use crate::mos::{Mos, MosCore};
use crate::row::{self, Rules};
use crate::tech::Tech;
use crate::unitrow::{build_row, track_pitch, track_width, RowLayout, RowSpec, Track};

/// A wide-swing cascode mirror: the mirror row at the bottom, with the bias diode among its units,
/// and a row of isolated cascode units above it whose gates share the bias diode's voltage.
/// `ratios` counts units, the input first; each mirror unit has a cascode unit of its own.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct WideSwingCascode {
    pub mirror: Mos,
    pub cascode: Mos,
    pub ratios: Vec<u32>,
    /// mirror units in the diode that sets the cascode gates from the bias current
    pub bias_units: u32,
    #[serde(default = "crate::row::one")]
    pub dummies: u32,
    pub rail_width: f64,
    pub ring_width: Option<f64>,
}

/// Where a net's tracks meet its Metal3 line: each track runs on to the line and steps up by Via2.
pub(crate) fn tap_track(tech: &Tech, rules: &Rules, top: &mut Drawing, track: Rect, line_x0: i64) -> Result<Rect> {
    let wide = track_width(rules);
    let (via, landing) = rules.via(line_x0 + wide / 2, (track.y0 + track.y1) / 2);
    top.rect(tech.layer("Metal2", "drawing")?, track.union(&landing));
    top.rect(tech.layer("Via2", "drawing")?, via);
    top.rect(tech.layer("Metal3", "drawing")?, landing);
    Ok(landing)
}

impl WideSwingCascode {
    pub fn port_names(&self) -> Vec<String> {
        let mut names = vec!["in".to_string()];
        names.extend((1..self.ratios.len()).map(|k| format!("out{k}")));
        names
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        if self.ratios.len() < 2 || self.ratios.contains(&0) || self.bias_units == 0 {
            return Err(Error::Invalid(
                "a cascode mirror needs an input, at least one output and a bias diode, each of one unit or more".to_string(),
            ));
        }
        if self.mirror.kind != self.cascode.kind {
            return Err(Error::Invalid("the mirror and cascode units must be of one kind".to_string()));
        }
        let rules = Rules::read(tech)?;
        let mirror = self.mirror.core(tech)?;
        let cascode = self.cascode.core(tech)?;
        let names = self.port_names();
        let inner: Vec<String> = (0..names.len()).map(|k| format!("x{k}")).collect();
        let groups = names.len();

        // MIRROR ROW
        let mut counts = self.ratios.clone();
        counts.push(self.bias_units);
        let slots: Vec<Option<usize>> = interdigitate(&counts).into_iter().map(Some).collect();
        let mut gate_nets = vec!["in".to_string(); groups];
        gate_nets.push("vbias".to_string());
        let mut drain_nets = inner.clone();
        drain_nets.push("vbias".to_string());
        let bottom = build_row(
            tech,
            &rules,
            &mirror,
            &RowSpec {
                slots: &slots,
                gate_nets: &gate_nets,
                drain_nets: &drain_nets,
                end_dummies: self.dummies,
                dummy_l: mirror.l,
                rail_width: tech.length("rail_width", self.rail_width)?,
                link: true,
                tap: None,
                source_nets: None,
            },
        )?;

        // CASCODE ROW
        let cascode_slots: Vec<Option<usize>> = interdigitate(&self.ratios).into_iter().map(Some).collect();
        let upper = build_row(
            tech,
            &rules,
            &cascode,
            &RowSpec {
                slots: &cascode_slots,
                gate_nets: &vec!["vbias".to_string(); groups],
                drain_nets: &names,
                end_dummies: 0,
                dummy_l: cascode.l,
                rail_width: 0,
                link: false,
                tap: None,
                source_nets: Some(&inner),
            },
        )?;

        // STACKING
        // The cascode row sits above the mirror row's tracks, centred on it.
        let spacing = [rules.metal_space, rules.metal2_space, tech.rule("Act_b")?, tech.rule("M1_e")?, tech.rule("Mn_e")?]
            .into_iter()
            .max()
            .unwrap_or(0);
        let extent = |layout: &RowLayout, core: &MosCore| {
            let mut all = layout.top.clone();
            for x in &layout.offsets {
                all.extend(&core.drawing.moved(*x, 0));
            }
            all.bbox().unwrap_or(core.diffusion)
        };
        let low = extent(&bottom, &mirror);
        let high = extent(&upper, &cascode);
        let rise = tech.snap_up(low.y1 + spacing - high.y0);
        let shift = tech.snap_down(((low.x0 + low.x1) - (high.x0 + high.x1)) / 2);
        let mut top = bottom.top.clone();
        top.extend(&upper.top.moved(shift, rise));

        // METAL3 LINES
        // One line a net that both rows use, left of both rows.
        let pitch = track_pitch(&rules);
        let wide = track_width(&rules);
        let mut nets: Vec<String> = vec!["vbias".to_string(), "in".to_string()];
        nets.extend(inner.iter().cloned());
        let left = low.x0.min(high.x0 + shift) - nets.len() as i64 * pitch;
        let metal3 = tech.layer("Metal3", "drawing")?;
        let mut lines: Vec<(String, Rect)> = Vec::new();
        for (k, net) in nets.iter().enumerate() {
            let x0 = left + k as i64 * pitch;
            let mut span = (i64::MAX, i64::MIN);
            let taps = bottom
                .tracks
                .iter()
                .map(|(key, r)| (key, *r))
                .chain(upper.tracks.iter().map(|(key, r)| (key, r.moved(shift, rise))));
            for (key, track) in taps {
                let on_net = match key {
                    Track::Gate(n) | Track::Drain(n) => n == net,
                };
                // the bias diode's drain track is linked to its gate track already
                if on_net && !(net == "vbias" && matches!(key, Track::Drain(_))) {
                    let landing = tap_track(tech, &rules, &mut top, Rect::new(x0, track.y0, track.x1, track.y1), x0)?;
                    span = (span.0.min(landing.y0), span.1.max(landing.y1));
                }
            }
            if span.0 > span.1 {
                return Err(Error::Invalid(format!("net {net} has no track")));
            }
            let line = Rect::new(x0, span.0, x0 + wide, span.1);
            top.rect(metal3, line);
            lines.push((net.clone(), line));
        }

        // RING, PORTS AND DEVICES
        let mut placed: Vec<(&MosCore, i64, i64)> = bottom.offsets.iter().map(|x| (&mirror, *x, 0)).collect();
        placed.extend(upper.offsets.iter().map(|x| (&cascode, x + shift, rise)));
        let row::Enclosed { mut cell, dx, dy, ring } = row::enclose_cores(tech, name, &placed, &top, self.ring_width)?;
        let shape = |layer: &str, r: &Rect| row::pin(tech, layer, r.moved(dx, dy));
        let line = |net: &str| lines.iter().find(|l| l.0 == net).map(|l| l.1).ok_or_else(|| Error::Invalid(format!("no line {net}")));
        let mut ports = vec![Port { name: "in".to_string(), shapes: vec![shape("Metal3", &line("in")?)?] }];
        for name in names.iter().skip(1) {
            let track = upper
                .track(&Track::Drain(name.clone()))
                .ok_or_else(|| Error::Invalid(format!("no track for {name}")))?;
            ports.push(Port { name: name.clone(), shapes: vec![shape("Metal2", &track.moved(shift, rise))?] });
        }
        ports.push(Port { name: "vbias".to_string(), shapes: vec![shape("Metal3", &line("vbias")?)?] });
        let rail = bottom.rail.ok_or_else(|| Error::Invalid("a mirror row without its rail".to_string()))?;
        ports.push(Port { name: "s".to_string(), shapes: vec![shape("Metal1", &rail)?, shape("Metal2", &rail)?] });
        ports.push(Port { name: "b".to_string(), shapes: ring.metal.iter().map(|r| shape("Metal1", r)).collect::<Result<Vec<_>>>()? });
        cell.ports = ports;

        let device = |name: String, core: &MosCore, nets: [&str; 4], m: u32, group: &str, gates: &[Rect], x: i64, y: i64| Device {
            name,
            model: core.kind.model().to_string(),
            nets: nets.map(String::from),
            w: core.finger_w * core.fingers as i64,
            l: core.l,
            fingers: core.fingers,
            multiplier: m,
            group: group.to_string(),
            gates: gates.iter().map(|g| g.moved(x + dx, y + dy)).collect(),
            shorted: false,
        };
        for k in 0..groups {
            cell.devices.push(device(format!("M{}", names[k]), &mirror, [&inner[k], "in", "s", "b"], self.ratios[k], &names[k], &bottom.gates[k], 0, 0));
        }
        cell.devices.push(device("Mbias".to_string(), &mirror, ["vbias", "vbias", "s", "b"], self.bias_units, "vbias", &bottom.gates[groups], 0, 0));
        for k in 0..groups {
            let group = format!("{}_cascode", names[k]);
            cell.devices.push(device(format!("MC{}", names[k]), &cascode, [&names[k], "vbias", &inner[k], "b"], self.ratios[k], &group, &upper.gates[k], shift, rise));
        }
        for (index, gate) in bottom.dummy_gates.iter().enumerate() {
            cell.devices.push(Device::dummy(&format!("MD{}", index + 1), mirror.kind.model(), "s", mirror.finger_w, gate.width(), gate.moved(dx, dy)));
        }
        Ok(cell)
    }
}
