use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{Cell, Device, Instance, Port};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mirror::interdigitate;
use crate::mos::{contact_positions, Mos, MosKind};
use crate::row::{self, Rules};
use crate::stack::{row_spacing, stack, Stacked};
use crate::tech::Tech;
use crate::unitrow::{build_row, track_pitch, track_width, RowSpec, Track};

/// A regulated cascode mirror. Every branch, the input's too, has a mirror unit row, a cascode, and a
/// local amplifier: a common-source transistor that senses the mirror drain and drives the cascode
/// gate against a PMOS load. Both branches regulate their mirror drains to the same voltage, so the
/// input sees a single gate-source voltage. The NMOS devices sit in one guard ring, the loads and
/// their bias diode in an ntap ring beside it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RegulatedCascode {
    pub mirror: Mos,
    pub cascode: Mos,
    pub amplifier: Mos,
    pub load: Mos,
    pub ratios: Vec<u32>,
    #[serde(default = "crate::row::one")]
    pub dummies: u32,
    pub rail_width: f64,
    pub ring_width: Option<f64>,
}

/// A Metal3 line over the left end of every rail, stepping down to each by a column of Via2.
fn rail_line(tech: &Tech, rules: &Rules, top: &mut Drawing, rails: &[Rect]) -> Result<Rect> {
    let wide = track_width(rules);
    let x0 = rails.iter().map(|r| r.x0).max().unwrap_or(0);
    let line = Rect::new(x0, rails.iter().map(|r| r.y0).min().unwrap_or(0), x0 + wide, rails.iter().map(|r| r.y1).max().unwrap_or(0));
    top.rect(tech.layer("Metal3", "drawing")?, line);
    let via2 = tech.layer("Via2", "drawing")?;
    for rail in rails {
        if rail.x0 > x0 || rail.x1 < x0 + wide {
            return Err(Error::Invalid("the rails do not share a left end for their line".to_string()));
        }
        let half = rules.via_size / 2;
        let cx = x0 + wide / 2;
        for y in contact_positions(tech, rail.height(), rules.via_endcap, rules.via_size, rules.via_space) {
            top.rect(via2, Rect::new(cx - half, rail.y0 + y, cx - half + rules.via_size, rail.y0 + y + rules.via_size));
        }
    }
    Ok(line)
}

struct Block {
    cell: Cell,
    dx: i64,
    dy: i64,
    ring: crate::ring::RingDrawing,
}

fn enclose(tech: &Tech, name: &str, stacked: &Stacked, top: &Drawing, ring_width: Option<f64>) -> Result<Block> {
    let row::Enclosed { cell, dx, dy, ring } = row::enclose_cores(tech, name, &stacked.placed, top, ring_width)?;
    Ok(Block { cell, dx, dy, ring })
}

impl RegulatedCascode {
    pub fn port_names(&self) -> Vec<String> {
        crate::mirror::branch_names(self.ratios.len())
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        if self.ratios.len() < 2 || self.ratios.contains(&0) {
            return Err(Error::Invalid("a cascode mirror needs an input and at least one output, each of one unit or more".to_string()));
        }
        bounds::count("dummies", self.dummies, bounds::MAX_DUMMIES)?;
        bounds::units(&self.ratios, self.mirror.w)?;
        bounds::units(&self.ratios, self.cascode.w)?;
        bounds::units(&[self.ratios.len() as u32], self.amplifier.w)?;
        bounds::units(&[self.ratios.len() as u32 + 1], self.load.w)?;
        let kinds = [self.mirror.kind, self.cascode.kind, self.amplifier.kind];
        if kinds.iter().any(|k| *k != MosKind::Nmos) || self.load.kind != MosKind::Pmos {
            return Err(Error::Invalid("the regulated cascode takes nmos mirror, cascode and amplifier units and a pmos load".to_string()));
        }
        let rules = Rules::read(tech)?;
        let mirror = self.mirror.core(tech)?;
        let cascode = self.cascode.core(tech)?;
        let amplifier = self.amplifier.core(tech)?;
        let load = self.load.core(tech)?;
        let rail_width = row::rail_width(tech, self.rail_width)?;
        let names = self.port_names();
        let branches = names.len();
        let inner: Vec<String> = (0..branches).map(|k| format!("x{k}")).collect();
        let gates: Vec<String> = (0..branches).map(|k| format!("g{k}")).collect();

        // NMOS ROWS
        let unit_slots: Vec<Option<usize>> = interdigitate(&self.ratios).into_iter().map(Some).collect();
        let branch_slots: Vec<Option<usize>> = (0..branches).map(Some).collect();
        let in_nets = vec!["in".to_string(); branches];
        let mirror_row = build_row(tech, &rules, &mirror, &RowSpec {
            end_dummies: self.dummies,
            rail_width,
            ..RowSpec::new(&unit_slots, &in_nets, &inner, mirror.l)
        })?;
        let cascode_row = build_row(tech, &rules, &cascode, &RowSpec {
            source_nets: Some(&inner),
            ..RowSpec::new(&unit_slots, &gates, &names, cascode.l)
        })?;
        let amplifier_row = build_row(tech, &rules, &amplifier, &RowSpec {
            end_dummies: self.dummies,
            rail_width,
            ..RowSpec::new(&branch_slots, &inner, &gates, amplifier.l)
        })?;
        let mut nmos_nets = vec!["in".to_string()];
        nmos_nets.extend(inner.iter().cloned());
        nmos_nets.extend(gates.iter().cloned());
        let nmos = stack(
            tech,
            &rules,
            &[(&mirror_row, &mirror), (&cascode_row, &cascode), (&amplifier_row, &amplifier)],
            &nmos_nets,
            &|_, _| false,
        )?;
        let mut nmos_top = nmos.top.clone();
        let rails: Vec<Rect> = [(&mirror_row, nmos.moves[0]), (&amplifier_row, nmos.moves[2])]
            .iter()
            .map(|(row, (dx, dy))| row.rail.map(|r| r.moved(*dx, *dy)).ok_or_else(|| Error::Invalid("a row without its rail".to_string())))
            .collect::<Result<Vec<_>>>()?;
        let source_line = rail_line(tech, &rules, &mut nmos_top, &rails)?;
        let n = enclose(tech, &format!("{name}_n"), &nmos, &nmos_top, self.ring_width)?;

        // PMOS ROW
        let mut load_counts = vec![1u32; branches];
        load_counts.insert(0, 1);
        let load_slots: Vec<Option<usize>> = interdigitate(&load_counts).into_iter().map(Some).collect();
        let vbp = vec!["vbp".to_string(); branches + 1];
        let mut load_drains = vec!["vbp".to_string()];
        load_drains.extend(gates.iter().cloned());
        let load_row = build_row(tech, &rules, &load, &RowSpec {
            end_dummies: self.dummies,
            rail_width,
            link: true,
            ..RowSpec::new(&load_slots, &vbp, &load_drains, load.l)
        })?;
        let mut pmos_nets = vec!["vbp".to_string()];
        pmos_nets.extend(gates.iter().cloned());
        let skip = |net: &str, key: &Track| net == "vbp" && matches!(key, Track::Drain(_));
        let pmos = stack(tech, &rules, &[(&load_row, &load)], &pmos_nets, &skip)?;
        let mut p = enclose(tech, &format!("{name}_p"), &pmos, &pmos.top, self.ring_width)?;
        let load_rail = load_row.rail.ok_or_else(|| Error::Invalid("a load row without its rail".to_string()))?;
        row::tie_rails(tech, &mut p.cell, &[load_rail], &[], &p.ring, p.dx, p.dy)?;

        // PLACEMENT
        let gap = tech.snap_up(tech.rule("NW_d")? + tech.rule("NW_f")? + tech.rule("pSD_c1")?);
        let p_x = n.cell.boundary.x1 + gap;
        let n_at = |r: &Rect| r.moved(n.dx, n.dy);
        let p_at = |r: &Rect| r.moved(p.dx + p_x, p.dy);

        // GATE CONNECTIONS
        // Each cascode gate line runs up out of both rings to a Metal4 strap of its own.
        let metal3 = tech.layer("Metal3", "drawing")?;
        let metal4 = tech.layer("Metal4", "drawing")?;
        let via3 = tech.layer("Via3", "drawing")?;
        let pitch = track_pitch(&rules);
        let wide = track_width(&rules);
        let above = n.cell.boundary.y1.max(p.cell.boundary.y1) + row_spacing(tech, &rules)?;
        let mut top = Drawing::default();
        for (k, gate) in gates.iter().enumerate() {
            let cy = above + k as i64 * pitch + wide / 2;
            let mut ends = Vec::new();
            for line in [n_at(&nmos.line(gate)?), p_at(&pmos.line(gate)?)] {
                let (via, landing) = rules.via(line.x0 + wide / 2, cy);
                top.rect(metal3, Rect::new(line.x0, line.y1 - wide, line.x1, landing.y1));
                top.rect(via3, via);
                top.rect(metal4, landing);
                ends.push(landing);
            }
            top.rect(metal4, ends[0].union(&ends[1]));
        }

        // TOP CELL
        let extent = top.bbox().map_or(n.cell.boundary, |b| b.union(&n.cell.boundary)).union(&p.cell.boundary.moved(p_x, 0));
        if extent.x0 < 0 || extent.y0 < 0 {
            return Err(Error::Invalid("the gate straps reach below the blocks".to_string()));
        }
        let boundary = Rect::new(0, 0, extent.x1, extent.y1);
        let mut cell = Cell::new(name, boundary);
        cell.drawing = top;
        cell.drawing.rect(tech.layer("prBoundary", "boundary")?, boundary);
        cell.instances.push(Instance { cell: n.cell.clone(), x: 0, y: 0, flipped: false });
        cell.instances.push(Instance { cell: p.cell.clone(), x: p_x, y: 0, flipped: false });

        // PORTS
        let shape = |layer: &str, r: Rect| row::pin(tech, layer, r);
        let (cx, cy) = nmos.moves[1];
        let mut ports = vec![Port { name: "in".to_string(), shapes: vec![shape("Metal3", n_at(&nmos.line("in")?))?] }];
        for name in names.iter().skip(1) {
            let track = cascode_row.track(&Track::Drain(name.clone())).ok_or_else(|| Error::Invalid(format!("no track for {name}")))?;
            ports.push(Port { name: name.clone(), shapes: vec![shape("Metal2", n_at(&track.moved(cx, cy)))?] });
        }
        ports.push(Port { name: "vbp".to_string(), shapes: vec![shape("Metal3", p_at(&pmos.line("vbp")?))?] });
        let mut vdd = vec![shape("Metal1", p_at(&load_rail))?];
        vdd.extend(p.ring.metal.iter().map(|r| shape("Metal1", p_at(r))).collect::<Result<Vec<_>>>()?);
        ports.push(Port { name: "vdd".to_string(), shapes: vdd });
        ports.push(Port { name: "s".to_string(), shapes: vec![shape("Metal3", n_at(&source_line))?] });
        ports.push(Port { name: "b".to_string(), shapes: n.ring.metal.iter().map(|r| shape("Metal1", n_at(r))).collect::<Result<Vec<_>>>()? });
        cell.ports = ports;

        // DEVICES
        let moved = |gates: &[Rect], (dx, dy): (i64, i64)| gates.iter().map(|g| n_at(&g.moved(dx, dy))).collect::<Vec<_>>();
        for k in 0..branches {
            let (m, c, a) = (&names[k], &inner[k], &gates[k]);
            cell.devices.push(mirror.device(&format!("M{m}"), [c, "in", "s", "b"], self.ratios[k], m, moved(&mirror_row.gates[k], nmos.moves[0])));
            cell.devices.push(cascode.device(&format!("MC{m}"), [m, a, c, "b"], self.ratios[k], &format!("{m}_cascode"), moved(&cascode_row.gates[k], nmos.moves[1])));
            cell.devices.push(amplifier.device(&format!("MA{m}"), [a, c, "s", "b"], 1, &format!("{m}_amplifier"), moved(&amplifier_row.gates[k], nmos.moves[2])));
        }
        let p_gates = |group: usize| load_row.gates[group].iter().map(|g| p_at(g)).collect::<Vec<_>>();
        cell.devices.push(load.device("MPbias", ["vbp", "vbp", "vdd", "vdd"], 1, "vbp", p_gates(0)));
        for k in 0..branches {
            cell.devices.push(load.device(&format!("MP{}", names[k]), [&gates[k], "vbp", "vdd", "vdd"], 1, &format!("{}_load", names[k]), p_gates(k + 1)));
        }
        let mut index = 0;
        for (row, core, at) in [(&mirror_row, &mirror, nmos.moves[0]), (&amplifier_row, &amplifier, nmos.moves[2])] {
            for gate in &row.dummy_gates {
                index += 1;
                cell.devices.push(Device::dummy(&format!("MD{index}"), core.kind.model(), "s", core.finger_w, gate.width(), n_at(&gate.moved(at.0, at.1))));
            }
        }
        for gate in &load_row.dummy_gates {
            index += 1;
            let mut dummy = Device::dummy(&format!("MD{index}"), load.kind.model(), "vdd", load.finger_w, gate.width(), p_at(gate));
            dummy.nets[3] = "vdd".to_string();
            cell.devices.push(dummy);
        }
        Ok(cell)
    }
}
