mod common;

use gaugecells::catalogue::Primitive;
use gaugecells::cell::{Cell, DeviceKind};
use gaugecells::geom::Rect;
use gaugecells::mim::Mim;
use gaugecells::views;

const CATALOGUE: &str = "cells/sigmirror15.toml";

fn layer(name: &str) -> gaugecells::tech::GdsLayer {
    common::tech().layer(name, "drawing").unwrap()
}

fn mirror(text: &str) -> gaugecells::Result<Cell> {
    match toml::from_str::<Primitive>(text).unwrap_or_else(|e| panic!("{e}")) {
        Primitive::SignalMirror(mirror) => mirror.build("sigmirror15", &common::tech()),
        other => panic!("not a signal mirror: {other:?}"),
    }
}

fn with_capacitors(capacitors: &str) -> String {
    let text = std::fs::read_to_string(CATALOGUE).unwrap();
    let head = text.split("[[capacitors]]").next().unwrap();
    format!("{head}{capacitors}")
}

fn capacitor(name: &str, plus: &str, minus: &str) -> String {
    format!("[[capacitors]]\nname = \"{name}\"\nw = 10.0\nl = 10.0\nplus = \"{plus}\"\nminus = \"{minus}\"\n")
}

#[test]
fn a_mim_draws_its_plates_where_it_says() {
    let mim = Mim { w: 20.0, l: 20.0 }.draw(&common::tech()).unwrap();
    assert_eq!(mim.mim, Rect::new(0, 0, 20000, 20000));
    assert_eq!(mim.bottom, Rect::new(-600, -600, 20600, 20600));
    // 15 Vmim a side, 0.42 um at a 1.26 um pitch, centred with 0.61 um to spare
    assert_eq!(mim.top, Rect::new(550, 550, 19450, 19450));
    assert_eq!(mim.drawing.on(layer("Vmim")).count(), 225);
    assert_eq!(mim.drawing.on(layer("Metal5")).collect::<Vec<_>>(), [&mim.bottom]);
    assert_eq!(mim.drawing.on(layer("TopMetal1")).collect::<Vec<_>>(), [&mim.top]);
    assert_eq!(mim.drawing.on(layer("MIM")).collect::<Vec<_>>(), [&mim.mim]);
    let device = mim.device("C1", "a", "b");
    assert_eq!((device.kind, device.w, device.l, device.model.as_str()), (DeviceKind::Mim, 20000, 20000, "cap_cmim"));
}

#[test]
fn sizes_below_the_minimum_or_off_the_grid_are_refused() {
    let refusal = |w: f64, l: f64| Mim { w, l }.draw(&common::tech()).unwrap_err().to_string();
    assert_eq!(refusal(1.0, 5.0), "MIM w = 1 um is below the kit's minimum Mim_a = 1.14 um");
    assert!(refusal(5.0, 2.0).contains("MIM l = 2 um holds one Vmim"));
    assert!(refusal(5.0, 5.002).contains("MIM l = 5.002 um is off the 0.005 um grid"));
    assert!(refusal(80.0, 75.0).contains("above the kit's maximum Mim_g"));
    assert!(Mim { w: 2.4, l: 2.4 }.draw(&common::tech()).is_ok());
}

#[test]
fn the_mirror_places_its_capacitor_over_the_cell() {
    let cell = mirror(&with_capacitors(&capacitor("CT", "iin", "vss"))).unwrap();
    let placed = cell.instances.iter().find(|i| i.cell.name == "sigmirror15_mim_CT").unwrap();
    let plate = placed.cell.drawing.on(layer("Metal5")).next().unwrap().moved(placed.x, placed.y);
    assert_eq!(cell.boundary.union(&plate), cell.boundary);
    let netlist = views::spice::write(&cell);
    assert!(netlist.contains("\nXCT iin vss cap_cmim w=10u l=10u m=1\n"), "{netlist}");
    // both plates reach Metal4, each by one Via4
    assert_eq!(cell.drawing.on(layer("Via4")).count(), 2);
    assert_eq!(cell.drawing.on(layer("TopVia1")).count(), 1);
}

#[test]
fn a_capacitor_on_a_missing_net_is_refused() {
    let error = mirror(&with_capacitors(&capacitor("CT", "iin", "nowhere"))).unwrap_err().to_string();
    assert_eq!(error, "the capacitor CT takes nowhere, which is no net of the cell");
}

#[test]
fn two_capacitors_of_one_name_are_refused() {
    let text = with_capacitors(&format!("{}\n{}", capacitor("CT", "iin", "vss"), capacitor("ct", "gate", "vss")));
    assert_eq!(mirror(&text).unwrap_err().to_string(), "the capacitor name ct is taken");
    // the array's input device
    let text = with_capacitors(&capacitor("Miin", "iin", "vss"));
    assert_eq!(mirror(&text).unwrap_err().to_string(), "the capacitor name Miin is taken");
}

#[test]
fn plates_that_overlap_are_refused() {
    let first = capacitor("CA", "iin", "vss") + "at = [57.0, 20.0]\n";
    let second = capacitor("CB", "iin", "vss") + "at = [62.0, 25.0]\n";
    assert!(mirror(&with_capacitors(&first)).is_ok());
    let error = mirror(&with_capacitors(&format!("{first}\n{second}"))).unwrap_err().to_string();
    assert_eq!(error, "the capacitors CA and CB overlap or stand closer than 1.64 um");
}

#[test]
fn the_capacitor_stands_over_the_array_with_its_legs_clear() {
    let cell = mirror(&std::fs::read_to_string(CATALOGUE).unwrap()).unwrap();
    let array = &cell.instances[0];
    let placed = cell.instances.iter().find(|i| i.cell.name == "sigmirror15_mim_CT").unwrap();
    let plate = placed.cell.boundary.moved(placed.x, placed.y);
    let under = array.cell.boundary.moved(array.x, array.y);
    assert!(2 * (under.x1.min(plate.x1) - plate.x0) > plate.width(), "{plate:?} stands mostly beside the array {under:?}");
    assert!(plate.y0 >= under.y0 && plate.y1 <= under.y1);
    // the legs are the Metal4 that reaches a Via4, and every other Metal4 keeps the wide-line space from them
    let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let metal4: Vec<Rect> = cell.drawing.on(layer("Metal4")).copied().collect();
    let mut legs: Vec<Rect> = cell.drawing.on(layer("Via4")).copied().collect();
    loop {
        let more: Vec<Rect> = metal4.iter().filter(|m| !legs.contains(m) && legs.iter().any(|l| touch(m, l))).copied().collect();
        if more.is_empty() {
            break;
        }
        legs.extend(more);
    }
    // two Via4, their landings and their legs, so that no other Metal4 touches a leg
    assert_eq!(legs.len(), 6, "{legs:?}");
    let space = common::tech().rule("Mn_e").unwrap();
    for other in metal4.iter().filter(|m| !legs.contains(m)) {
        for leg in &legs {
            let apart = leg.x1 + space <= other.x0 || other.x1 + space <= leg.x0 || leg.y1 + space <= other.y0 || other.y1 + space <= leg.y0;
            assert!(apart, "a leg {leg:?} comes near {other:?}");
        }
    }
}
