mod common;

use gaugecells::array::place;
use gaugecells::catalogue::Primitive;
use gaugecells::cell::{Cell, Instance};
use gaugecells::geom::Rect;
use gaugecells::ring::GuardRing;
use gaugecells::signal_mirror::SignalMirror;

const CATALOGUE: &str = "cells/sigmirror15.toml";

fn description(text: &str) -> SignalMirror {
    match toml::from_str::<Primitive>(text).unwrap_or_else(|e| panic!("{e}")) {
        Primitive::SignalMirror(mirror) => mirror,
        other => panic!("not a signal mirror: {other:?}"),
    }
}

fn catalogue_text() -> String {
    std::fs::read_to_string(CATALOGUE).unwrap()
}

fn mirror() -> Cell {
    description(&catalogue_text()).build("sigmirror15", &common::tech()).unwrap()
}

fn refusal(text: &str) -> String {
    assert_ne!(text, catalogue_text(), "the case changes nothing");
    description(text).build("sigmirror15", &common::tech()).unwrap_err().to_string()
}

#[test]
fn the_mirror_offers_its_copies_and_rails() {
    let cell = mirror();
    let names: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    let mut expected = vec!["iin".to_string()];
    expected.extend((1..=15).map(|k| format!("cp{k}")));
    expected.extend(["vx", "vss", "vdd"].map(String::from));
    assert_eq!(names, expected);
    for port in &cell.ports {
        assert!(port.shapes.iter().any(|s| s.layer == "Metal3"), "{} has no Metal3 pin", port.name);
    }
}

#[test]
fn every_copy_takes_two_units_on_the_gate_line() {
    let cell = mirror();
    for output in std::iter::once("iin".to_string()).chain((1..=15).map(|k| format!("cp{k}"))) {
        let device = cell.devices.iter().find(|d| d.name == format!("M{output}")).unwrap();
        assert_eq!(device.nets, [output.as_str(), "gate", "vss", "vss"].map(String::from));
        assert_eq!((device.multiplier, device.w, device.l), (2, 2600, 6500));
    }
}

fn blocks(cell: &Cell) -> Vec<&Instance> {
    cell.instances.iter().filter(|i| i.cell.name.starts_with("sigmirror15_amplifier")).collect()
}

#[test]
fn the_amplifier_blocks_stand_beside_the_array() {
    let cell = mirror();
    let array = &cell.instances[0];
    assert_eq!(array.x, 0);
    let ring = GuardRing::min_width(&common::tech()).unwrap();
    assert!(cell.boundary.height() <= array.cell.boundary.height() + ring, "the cell is {} nm tall", cell.boundary.height());
    let blocks = blocks(&cell);
    assert_eq!(blocks.len(), 6);
    let (bottom, top) = (array.y, array.y + array.cell.boundary.height());
    for block in &blocks {
        assert!(block.x >= array.cell.boundary.x1, "{} overlaps the array", block.cell.name);
        assert!(block.y >= bottom && block.y + block.cell.boundary.height() <= top, "{} reaches past the array", block.cell.name);
    }
    // in the order of their numbers from the bottom
    for pair in blocks.windows(2) {
        assert!(pair[0].y + pair[0].cell.boundary.height() < pair[1].y, "{} and {} overlap", pair[0].cell.name, pair[1].cell.name);
    }
    assert_eq!(cell.flat().bbox().unwrap(), cell.boundary);
}

#[test]
fn every_track_of_a_shared_net_takes_a_via_up() {
    let cell = mirror();
    let via3 = common::tech().layer("Via3", "drawing").unwrap();
    let blocks = blocks(&cell);
    for block in &blocks {
        for port in &block.cell.ports {
            let elsewhere = blocks.iter().filter(|b| b.cell.port(&port.name).is_some()).count() > 1;
            if !elsewhere && cell.instances[0].cell.port(&port.name).is_none() {
                continue;
            }
            for track in port.shapes.iter().filter(|s| s.layer == "Metal3").map(|s| s.rect.moved(block.x, block.y)) {
                let inside = |v: &&Rect| v.x0 >= track.x0 && v.x1 <= track.x1 && v.y0 >= track.y0 && v.y1 <= track.y1;
                assert!(cell.drawing.on(via3).any(|v| inside(&v)), "the track of {} in {} is joined to nothing", port.name, block.cell.name);
            }
        }
    }
}

#[test]
fn blocks_count_from_one_without_a_gap() {
    let text = catalogue_text().replacen("block = 1\n", "block = 0\n", 1);
    assert!(refusal(&text).contains("the amplifier's blocks count from 1"));
    let text = catalogue_text().replace("block = 3\n", "block = 7\n");
    assert!(refusal(&text).contains("block 3 of the amplifier holds no slot"));
}

#[test]
fn a_part_of_the_wrong_kind_is_refused() {
    let text = catalogue_text().replacen("name = \"MA\", kind = \"pmos\"", "name = \"MA\", kind = \"nmos\"", 1);
    assert!(refusal(&text).contains("the upper part MA must be pmos"));
    let text = catalogue_text().replacen("name = \"M1\", kind = \"nmos\"", "name = \"M1\", kind = \"pmos\"", 1);
    assert!(refusal(&text).contains("the lower part M1 must be nmos"));
}

#[test]
fn a_part_size_refusal_names_the_part() {
    let text = std::fs::read_to_string("tests/cases/input/sigmirror/part_narrow.toml").unwrap();
    assert_eq!(refusal(&text), "the lower part MS3 finger width = 0.1 um is below the kit's minimum Act_a = 0.15 um");
}

#[test]
fn an_array_without_a_gate_of_its_own_is_refused() {
    let text = catalogue_text().replacen("gate = \"gate\"\n", "", 1);
    assert!(refusal(&text).contains("gate port of its own"));
}

#[test]
fn an_amplifier_that_leaves_a_port_open_is_refused() {
    let text = catalogue_text();
    let (head, slots) = text.split_at(text.find("[[slots]]").unwrap());
    let text = format!("{head}{}", slots.replace("\"vx\"", "\"vref\""));
    assert!(refusal(&text).contains("the amplifier leaves vx unconnected"));
    let text = format!("{head}{}", slots.replace("\"gate\"", "\"out\""));
    assert!(refusal(&text).contains("the amplifier leaves gate unconnected"));
}

#[test]
fn a_part_on_a_copy_is_refused() {
    let text = catalogue_text().replacen("drain = \"term\", gate = \"bias_n\"", "drain = \"cp3\", gate = \"bias_n\"", 1);
    assert!(refusal(&text).contains("the part MT0 takes cp3, an output of the array"));
}

#[test]
fn every_copy_sums_to_the_centre_of_the_even_grid() {
    assert_eq!(place(4, 8, &[2; 16]).unwrap().len(), 32);
    let cell = mirror();
    let centre = |name: &str| {
        let gates = &cell.devices.iter().find(|d| d.name == name).unwrap().gates;
        let sum = gates.iter().fold((0, 0), |s, g| (s.0 + g.x0 + g.x1, s.1 + g.y0 + g.y1));
        (sum.0 / gates.len() as i64, sum.1 / gates.len() as i64)
    };
    let input = centre("Miin");
    for k in 1..=15 {
        assert_eq!(centre(&format!("Mcp{k}")), input, "cp{k} is off centre");
    }
}
