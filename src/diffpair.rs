use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{Cell, Device, Port};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::mos::Mos;
use crate::row::{self, Rules};
use crate::tech::Tech;
use crate::unitrow::{build_row, RowSpec, Track};

/// Two matched halves in one ABBA row with a common source rail. `units` counts the units of each half.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DiffPair {
    pub unit: Mos,
    pub units: u32,
    #[serde(default = "crate::row::one")]
    pub dummies: u32,
    pub dummy_l: Option<f64>,
    pub rail_width: f64,
    pub ring_width: Option<f64>,
}

/// A B B A repeated; both halves share the row centre when `units` is even.
pub fn abba(units: u32) -> Vec<usize> {
    (0..2 * units as usize).map(|i| [0, 1, 1, 0][i % 4]).collect()
}

impl DiffPair {
    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        if self.units == 0 {
            return Err(Error::Invalid("a differential pair needs at least one unit a side".to_string()));
        }
        bounds::count("dummies", self.dummies, bounds::MAX_DUMMIES)?;
        bounds::units(&[self.units, self.units], self.unit.w)?;
        let core = self.unit.core(tech)?;
        let rules = Rules::read(tech)?;
        let slots: Vec<Option<usize>> = abba(self.units).into_iter().map(Some).collect();
        let gate_nets = ["ga".to_string(), "gb".to_string()];
        let drain_nets = ["da".to_string(), "db".to_string()];
        let dummy_l = row::dummy_length(tech, &core, self.dummy_l)?;
        let layout = build_row(
            tech,
            &rules,
            &core,
            &RowSpec {
                end_dummies: self.dummies,
                rail_width: row::rail_width(tech, self.rail_width)?,
                ..RowSpec::new(&slots, &gate_nets, &drain_nets, dummy_l)
            },
        )?;
        let mut top = layout.top.clone();

        // SYMMETRIC TRACKS
        // Every track spans the same length, so both halves see the same wiring.
        let metal2 = tech.layer("Metal2", "drawing")?;
        let x0 = layout.tracks.iter().map(|t| t.1.x0).min().unwrap_or(0);
        let x1 = layout.tracks.iter().map(|t| t.1.x1).max().unwrap_or(0);
        let mut tracks = Vec::new();
        for net in ["da", "db", "ga", "gb"] {
            let key = if net.starts_with('d') { Track::Drain(net.to_string()) } else { Track::Gate(net.to_string()) };
            let track = layout.track(&key).ok_or_else(|| Error::Invalid(format!("no track for {net}")))?;
            let full = Rect::new(x0, track.y0, x1, track.y1);
            top.rect(metal2, full);
            tracks.push((net, full));
        }

        let rail = layout.rail.ok_or_else(|| Error::Invalid("a pair without its rail".to_string()))?;
        let row::Enclosed { mut cell, dx, dy, ring } = row::enclose(tech, name, &core, &layout.offsets, &top, self.ring_width)?;
        let shape = |layer: &str, r: &Rect| row::pin(tech, layer, r.moved(dx, dy));
        let mut ports = Vec::new();
        for (net, track) in &tracks {
            ports.push(Port { name: net.to_string(), shapes: vec![shape("Metal2", track)?] });
        }
        ports.push(Port { name: "s".to_string(), shapes: vec![shape("Metal1", &rail)?, shape("Metal2", &rail)?] });
        ports.push(Port { name: "b".to_string(), shapes: ring.metal.iter().map(|r| shape("Metal1", r)).collect::<Result<Vec<_>>>()? });
        cell.ports = ports;
        for (group, (drain, gate)) in [("da", "ga"), ("db", "gb")].iter().enumerate() {
            let gates = layout.gates[group].iter().map(|g| g.moved(dx, dy)).collect();
            cell.devices.push(core.device(&format!("M{}", &drain[1..]), [drain, gate, "s", "b"], self.units, drain, gates));
        }
        for (index, gate) in layout.dummy_gates.iter().enumerate() {
            cell.devices.push(Device::dummy(&format!("MD{}", index + 1), core.kind.model(), "s", core.finger_w, gate.width(), gate.moved(dx, dy)));
        }
        Ok(cell)
    }
}
