mod common;

use std::path::Path;

use gaugecells::catalogue::{self, Primitive};
use gaugecells::cell::Cell;
use gaugecells::geom::Rect;
use gaugecells::mos::{Mos, MosKind};
use gaugecells::tech::Tech;

fn case(path: &str) -> Primitive {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{path}: {e}"));
    toml::from_str(&text).unwrap_or_else(|e| panic!("{path}: {e}"))
}

fn built(path: &str) -> Cell {
    let name = Path::new(path).file_stem().unwrap().to_str().unwrap().to_string();
    case(path).build(&name, &common::tech()).unwrap_or_else(|e| panic!("{path}: {e}"))
}

fn refusal(kind: MosKind, w: f64, fingers: u32) -> Option<String> {
    Mos { kind, w, l: 0.13, fingers }.core(&common::tech()).err().map(|e| e.to_string())
}

fn top_shapes(cell: &Cell, tech: &Tech, layer: &str) -> Vec<Rect> {
    cell.drawing.on(tech.layer(layer, "drawing").unwrap()).copied().collect()
}

// REFUSED SIZES
#[test]
fn a_narrow_finger_of_an_odd_number_of_grid_steps_is_refused() {
    let error = case("tests/cases/refused/unit_narrow_finger.toml").build("unit_narrow_finger", &common::tech()).unwrap_err();
    assert_eq!(
        error.to_string(),
        "finger width = 0.295 um is narrower than a contact column (Cnt_a + 2 Cnt_c = 0.3 um) by an odd number of 0.005 um grid steps, which the kit's PCell draws without contacts"
    );
    // each side of the limit, and the odd steps further down
    for (w, fingers, refused) in [(0.3, 1, false), (0.29, 1, false), (0.285, 1, true), (0.15, 1, false), (0.155, 1, true), (0.59, 2, true), (0.58, 2, false)] {
        for kind in [MosKind::Nmos, MosKind::Pmos] {
            assert_eq!(refusal(kind, w, fingers).is_some(), refused, "{kind:?} w {w} in {fingers}");
        }
    }
}

// EDGE SIZES
#[test]
fn every_edge_size_builds_on_the_grid() {
    let tech = common::tech();
    let cells = catalogue::read(Path::new("tests/cases/sizes")).unwrap();
    assert!(cells.len() >= 12, "only {} edge sizes", cells.len());
    for (name, primitive) in cells {
        let cell = primitive.build(&name, &tech).unwrap_or_else(|e| panic!("{name}: {e}"));
        let on_grid = |r: &Rect| [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % tech.grid == 0);
        assert!(cell.flat().shapes.iter().all(|(_, r)| on_grid(r)), "{name}");
        assert_eq!(cell.flat().bbox().unwrap(), cell.boundary, "{name}");
    }
}

#[test]
fn units_of_odd_fingers_each_sit_on_a_diffusion_of_their_own() {
    let tech = common::tech();
    let space = tech.rule("Act_b").unwrap();
    let cell = built("tests/cases/sizes/mirror_one_finger.toml");
    let core = Mos { kind: MosKind::Nmos, w: 2.0, l: 1.0, fingers: 1 }.core(&tech).unwrap();
    let xs: Vec<i64> = cell.instances.iter().map(|i| i.x).collect();
    assert_eq!(xs.len(), 3);
    assert!(xs.windows(2).all(|p| p[1] - p[0] >= core.diffusion.width() + space), "{xs:?}");
    // the end dummies sit a unit gap beyond the first and last units
    let dummies: Vec<&Rect> = cell.devices.iter().filter(|d| d.shorted).flat_map(|d| d.gates.iter()).collect();
    assert_eq!(dummies.len(), 2);
    let first = xs[0] + core.diffusion.x0;
    let last = xs[2] + core.diffusion.x1;
    assert!(dummies.iter().all(|g| g.x1 + space <= first || g.x0 >= last + space), "{dummies:?}");
    // two fingers still share a source column between units
    let even = built("tests/cases/sizes/array_nmos_bulk.toml");
    let two = Mos { kind: MosKind::Nmos, w: 2.0, l: 1.0, fingers: 2 }.core(&tech).unwrap();
    let mut row: Vec<i64> = even.instances.iter().filter(|i| i.y == even.instances[0].y).map(|i| i.x).collect();
    row.sort();
    assert!(row.windows(2).all(|p| p[1] - p[0] < two.diffusion.width()), "{row:?}");
}

/// For each gate of `group`, the nearest of the top-level contacts in the lowest row above it, the gate pads.
fn pad_contacts(cell: &Cell, group: &str) -> Vec<(Rect, Rect)> {
    let tech = common::tech();
    let all: Vec<Rect> = cell.devices.iter().flat_map(|d| d.gates.iter().copied()).collect();
    let (left, right) = (all.iter().map(|g| g.x0).min().unwrap(), all.iter().map(|g| g.x1).max().unwrap());
    // inside the row, so not the ring's
    let contacts: Vec<Rect> = top_shapes(cell, &tech, "Cont").into_iter().filter(|c| c.x0 > left && c.x1 < right).collect();
    let gates: Vec<Rect> = cell.devices.iter().filter(|d| d.group == group).flat_map(|d| d.gates.iter().copied()).collect();
    gates
        .iter()
        .map(|g| {
            let row = contacts.iter().filter(|c| c.y0 > g.y1).map(|c| c.y0).min().unwrap();
            let pads = contacts.iter().filter(|c| c.y0 == row);
            let nearest = pads.min_by_key(|c| (c.x0 + c.x1 - g.x0 - g.x1).abs()).copied().unwrap();
            (*g, nearest)
        })
        .collect()
}

#[test]
fn a_lone_gate_pad_sits_over_its_gate_where_it_fits_and_moves_towards_the_source_where_it_does_not() {
    // the catalogue's pair has 1 um gates, two fingers a unit, and pads over the first gate of each A unit
    let catalogue = built("cells/diffpair_nmos.toml");
    let pads = pad_contacts(&catalogue, "da");
    let firsts = [pads[0], pads[pads.len() - 2]];
    for (gate, contact) in firsts {
        assert_eq!(contact.centre().0, gate.centre().0);
    }
    let short = built("tests/cases/sizes/diffpair_short_gate.toml");
    let pads = pad_contacts(&short, "da");
    assert_eq!(pads.len(), 2);
    // a unit's source column is on its left, and no drain column rises there
    for (gate, contact) in &pads {
        assert!(contact.centre().0 < gate.centre().0, "the pad of a 0.13 um gate at {gate:?} is not moved towards its source: {contact:?}");
    }
}

#[test]
fn a_track_of_one_landing_is_lengthened_to_the_metal2_area() {
    let tech = common::tech();
    let area = tech.area_rule("Mn_d").unwrap();
    // out1 is one unit of one finger, so its track has a single landing
    let cell = built("tests/cases/sizes/mirror_one_finger.toml");
    let track = cell.port("out1").unwrap().shapes[0].rect;
    assert!(track.width() * track.height() >= area, "{track:?}");
    assert!(track.width() * track.height() < area + tech.grid * track.height(), "lengthened by more than a grid step");
}

#[test]
fn a_tap_on_the_rail_runs_into_the_ring() {
    let tech = common::tech();
    let cell = built("tests/cases/sizes/array_nmos_bulk.toml");
    let ring = cell.port("vss").unwrap().shapes.iter().filter(|s| s.layer == "Metal1").map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
    let activ = top_shapes(&cell, &tech, "Activ");
    let joins: Vec<&Rect> = activ.iter().filter(|r| r.x0 == ring.x0 || r.x1 == ring.x1).filter(|r| r.width() < ring.width() / 2 && r.height() < ring.height() / 2).collect();
    // one join at each end of each of the five rows, dummy rows included
    assert_eq!(joins.len(), 10, "{joins:?}");
    let psd = top_shapes(&cell, &tech, "pSD");
    let over = tech.rule("pSD_c1").unwrap();
    for join in joins {
        assert!(psd.iter().any(|p| p.x0 <= join.x0 && p.x1 >= join.x1 && p.y0 == join.y0 - over && p.y1 == join.y1 + over), "{join:?}");
    }
}
