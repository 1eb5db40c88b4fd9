use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{Cell, Device, Port};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::mirror::interdigitate;
use crate::mos::Mos;
use crate::row::{self, Rules};
use crate::tech::Tech;
use crate::stack::stack;
use crate::unitrow::{build_row, RowSpec, Track};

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

impl WideSwingCascode {
    pub fn port_names(&self) -> Vec<String> {
        crate::mirror::branch_names(self.ratios.len())
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        if self.ratios.len() < 2 || self.ratios.contains(&0) || self.bias_units == 0 {
            return Err(Error::Invalid(
                "a cascode mirror needs an input, at least one output and a bias diode, each of one unit or more".to_string(),
            ));
        }
        bounds::count("dummies", self.dummies, bounds::MAX_DUMMIES)?;
        let mut mirror_units = self.ratios.clone();
        mirror_units.push(self.bias_units);
        bounds::units(&mirror_units, self.mirror.w)?;
        bounds::units(&self.ratios, self.cascode.w)?;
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
                end_dummies: self.dummies,
                rail_width: row::rail_width(tech, self.rail_width)?,
                link: true,
                ..RowSpec::new(&slots, &gate_nets, &drain_nets, mirror.l)
            },
        )?;

        // CASCODE ROW
        let cascode_slots: Vec<Option<usize>> = interdigitate(&self.ratios).into_iter().map(Some).collect();
        let upper = build_row(
            tech,
            &rules,
            &cascode,
            &RowSpec {
                source_nets: Some(&inner),
                ..RowSpec::new(&cascode_slots, &vec!["vbias".to_string(); groups], &names, cascode.l)
            },
        )?;

        // STACKING
        let mut nets: Vec<String> = vec!["vbias".to_string(), "in".to_string()];
        nets.extend(inner.iter().cloned());
        // the bias diode's drain track is linked to its gate track already
        let skip = |net: &str, key: &Track| net == "vbias" && matches!(key, Track::Drain(_));
        let stacked = stack(tech, &rules, &[(&bottom, &mirror), (&upper, &cascode)], &nets, &skip)?;
        let (shift, rise) = stacked.moves[1];
        let top = stacked.top.clone();

        // RING, PORTS AND DEVICES
        let row::Enclosed { mut cell, dx, dy, ring } = row::enclose_cores(tech, name, &stacked.placed, &top, self.ring_width)?;
        let shape = |layer: &str, r: &Rect| row::pin(tech, layer, r.moved(dx, dy));
        let mut ports = vec![Port { name: "in".to_string(), shapes: vec![shape("Metal3", &stacked.line("in")?)?] }];
        for name in names.iter().skip(1) {
            let track = upper
                .track(&Track::Drain(name.clone()))
                .ok_or_else(|| Error::Invalid(format!("no track for {name}")))?;
            ports.push(Port { name: name.clone(), shapes: vec![shape("Metal2", &track.moved(shift, rise))?] });
        }
        ports.push(Port { name: "vbias".to_string(), shapes: vec![shape("Metal3", &stacked.line("vbias")?)?] });
        let rail = bottom.rail.ok_or_else(|| Error::Invalid("a mirror row without its rail".to_string()))?;
        ports.push(Port { name: "s".to_string(), shapes: vec![shape("Metal1", &rail)?, shape("Metal2", &rail)?] });
        ports.push(Port { name: "b".to_string(), shapes: ring.metal.iter().map(|r| shape("Metal1", r)).collect::<Result<Vec<_>>>()? });
        cell.ports = ports;

        let at = |gates: &[Rect], x: i64, y: i64| gates.iter().map(|g| g.moved(x + dx, y + dy)).collect::<Vec<_>>();
        for k in 0..groups {
            cell.devices.push(mirror.device(&format!("M{}", names[k]), [&inner[k], "in", "s", "b"], self.ratios[k], &names[k], at(&bottom.gates[k], 0, 0)));
        }
        cell.devices.push(mirror.device("Mbias", ["vbias", "vbias", "s", "b"], self.bias_units, "vbias", at(&bottom.gates[groups], 0, 0)));
        for k in 0..groups {
            let group = format!("{}_cascode", names[k]);
            cell.devices.push(cascode.device(&format!("MC{}", names[k]), [&names[k], "vbias", &inner[k], "b"], self.ratios[k], &group, at(&upper.gates[k], shift, rise)));
        }
        for (index, gate) in bottom.dummy_gates.iter().enumerate() {
            cell.devices.push(Device::dummy(&format!("MD{}", index + 1), mirror.kind.model(), "s", mirror.finger_w, gate.width(), gate.moved(dx, dy)));
        }
        Ok(cell)
    }
}
