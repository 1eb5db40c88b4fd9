use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{Cell, Device, Port};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::mos::Mos;
use crate::row::{self, Rules};
use crate::tech::Tech;
use crate::unitrow::{build_row, RowSpec, Track};

/// A diode and its outputs in one interdigitated row of units, with a shared source rail and a guard ring.
/// `ratios` counts units, the diode first. Units of an even finger count share their end source
/// columns; units of an odd count each sit on a diffusion of their own.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mirror {
    pub unit: Mos,
    pub ratios: Vec<u32>,
    #[serde(default = "crate::row::one")]
    pub dummies: u32,
    pub dummy_l: Option<f64>,
    /// width in um of the source rail, drawn in Metal1 and Metal2
    pub rail_width: f64,
    pub ring_width: Option<f64>,
}

/// Groups dealt out one at a time, each step to the group furthest behind its share, the first of equals.
pub(crate) fn deal(needs: &[u32]) -> Vec<usize> {
    let total: u32 = needs.iter().sum();
    let mut dealt = vec![0u32; needs.len()];
    let mut order = Vec::new();
    for step in 1..=total {
        let behind = (0..needs.len())
            .filter(|&g| dealt[g] < needs[g])
            .max_by_key(|&g| (needs[g] as i64 * step as i64 - dealt[g] as i64 * total as i64, std::cmp::Reverse(g)));
        if let Some(group) = behind {
            dealt[group] += 1;
            order.push(group);
        }
    }
    order
}

/// The unit sequence of the row, mirror-symmetric about its centre where the counts allow.
/// Each half interleaves the groups in proportion to their counts.
pub fn interdigitate(counts: &[u32]) -> Vec<usize> {
    let half = deal(&counts.iter().map(|c| c / 2).collect::<Vec<u32>>());
    let middle: Vec<usize> = counts.iter().enumerate().filter(|(_, c)| *c % 2 == 1).map(|(g, _)| g).collect();
    let mut sequence = half.clone();
    sequence.extend(middle);
    sequence.extend(half.iter().rev());
    sequence
}

/// in, out1, out2 and so on, for a diode or input and its outputs.
pub fn branch_names(branches: usize) -> Vec<String> {
    let mut names = vec!["in".to_string()];
    names.extend((1..branches).map(|k| format!("out{k}")));
    names
}

impl Mirror {
    pub fn port_names(&self) -> Vec<String> {
        branch_names(self.ratios.len())
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        if self.ratios.len() < 2 || self.ratios.contains(&0) {
            return Err(Error::Invalid("a mirror needs a diode and at least one output, each of one unit or more".to_string()));
        }
        bounds::count("dummies", self.dummies, bounds::MAX_DUMMIES)?;
        bounds::units(&self.ratios, self.unit.w)?;
        let core = self.unit.core(tech)?;
        let rules = Rules::read(tech)?;
        let names = self.port_names();
        let slots: Vec<Option<usize>> = interdigitate(&self.ratios).into_iter().map(Some).collect();
        let gate_nets = vec![names[0].clone(); names.len()];
        let dummy_l = row::dummy_length(tech, &core, self.dummy_l)?;
        let layout = build_row(
            tech,
            &rules,
            &core,
            &RowSpec {
                end_dummies: self.dummies,
                rail_width: row::rail_width(tech, self.rail_width)?,
                link: true,
                ..RowSpec::new(&slots, &gate_nets, &names, dummy_l)
            },
        )?;
        let top = layout.top.clone();
        let offsets = layout.offsets.clone();
        let rail = layout.rail.ok_or_else(|| Error::Invalid("a mirror without its rail".to_string()))?;
        let track = |key: Track| layout.track(&key).copied().ok_or_else(|| Error::Invalid(format!("no track {key:?}")));
        let gate_track = track(Track::Gate(names[0].clone()))?;
        let mut drain_tracks = Vec::new();
        for name in &names {
            drain_tracks.push(track(Track::Drain(name.clone()))?);
        }
        let link = layout.links.first().map(|l| l.1).ok_or_else(|| Error::Invalid("no link".to_string()))?;
        let gates = layout.gates.clone();
        let dummies = layout.dummy_gates.clone();

        // RING, PORTS AND DEVICES
        let row::Enclosed { mut cell, dx, dy, ring } = row::enclose(tech, name, &core, &offsets, &top, self.ring_width)?;
        let shape = |layer: &str, r: &Rect| row::pin(tech, layer, r.moved(dx, dy));
        let mut ports = vec![Port {
            name: "in".to_string(),
            shapes: vec![shape("Metal2", &drain_tracks[0])?, shape("Metal2", &gate_track)?, shape("Metal2", &link)?],
        }];
        for (k, name) in names.iter().enumerate().skip(1) {
            ports.push(Port { name: name.clone(), shapes: vec![shape("Metal2", &drain_tracks[k])?] });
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
            let moved = gates[group].iter().map(|g| g.moved(dx, dy)).collect();
            cell.devices.push(core.device(&format!("M{drain}"), [drain, gate, "s", "b"], *count, drain, moved));
        }
        for (index, gate) in dummies.iter().enumerate() {
            cell.devices.push(Device::dummy(&format!("MD{}", index + 1), core.kind.model(), "s", core.finger_w, gate.width(), gate.moved(dx, dy)));
        }
        Ok(cell)
    }
}
