mod common;

use gaugecells::catalogue::Primitive;
use gaugecells::cell::Cell;
use gaugecells::reference::CascodedReference;

const CATALOGUE: &str = "cells/reference15.toml";

fn description(text: &str) -> CascodedReference {
    match toml::from_str::<Primitive>(text).unwrap_or_else(|e| panic!("{e}")) {
        Primitive::CascodedReference(reference) => reference,
        other => panic!("not a reference: {other:?}"),
    }
}

fn catalogue_text() -> String {
    std::fs::read_to_string(CATALOGUE).unwrap()
}

fn reference() -> Cell {
    description(&catalogue_text()).build("reference15", &common::tech()).unwrap()
}

fn refusal(text: &str) -> String {
    assert_ne!(text, catalogue_text(), "the case changes nothing");
    description(text).build("reference15", &common::tech()).unwrap_err().to_string()
}

#[test]
fn the_reference_offers_its_levels_and_rails() {
    let cell = reference();
    let names: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    let mut expected = vec!["iref".to_string()];
    expected.extend((1..=15).map(|k| format!("lvl{k}")));
    expected.extend(["imin", "vdd", "vss"].map(String::from));
    assert_eq!(names, expected);
    for port in &cell.ports {
        assert!(port.shapes.iter().any(|s| s.layer == "Metal3"), "{} has no Metal3 pin", port.name);
    }
}

#[test]
fn every_output_leaves_through_a_cascode_sized_for_its_current() {
    let cell = reference();
    let main: Vec<_> = cell.devices.iter().filter(|d| !d.shorted).collect();
    // 18 array outputs, 17 cascodes, the nmos pair, the bias diode and the capacitor
    assert_eq!(main.len(), 18 + 17 + 4);
    for k in 1..=15 {
        let source = format!("source{k}");
        let units = main.iter().find(|d| d.nets[0] == source).unwrap();
        assert_eq!((units.multiplier, units.nets[1].as_str()), (k, "iref"));
        let cascode = main.iter().find(|d| d.nets[2] == source).unwrap();
        assert_eq!(cascode.nets, [format!("lvl{k}"), "cascode_gate".to_string(), source.clone(), "vdd".to_string()]);
        // 2 um for each uA, within one grid step a finger
        let width = cascode.w;
        assert!(width >= 2000 * k as i64 && width <= 2000 * k as i64 + 5 * cascode.fingers as i64, "level {k}: {width}");
        assert!(width / cascode.fingers as i64 <= 8000);
    }
    let diode = main.iter().find(|d| d.nets[2] == "source_ref").unwrap();
    assert_eq!(diode.nets[0], "iref");
    let bias: Vec<_> = main.iter().filter(|d| d.nets.contains(&"bias".to_string())).collect();
    assert_eq!(bias.len(), 3, "two array units feed the nmos diode and its copy");
}

#[test]
fn the_cascode_block_stands_on_the_array() {
    let cell = reference();
    let array = &cell.instances[0];
    let block = &cell.instances[1];
    assert_eq!((array.x, array.y), (0, 0));
    assert!(block.y >= array.cell.boundary.y1);
    assert_eq!(cell.flat().bbox().unwrap(), cell.boundary);
}

#[test]
fn a_part_of_the_wrong_kind_is_refused() {
    let text = catalogue_text().replacen("[cascode]\nkind = \"pmos\"", "[cascode]\nkind = \"nmos\"", 1);
    assert!(refusal(&text).contains("cascode must be pmos"));
    let text = catalogue_text().replacen("[bias_mirror]\nkind = \"nmos\"", "[bias_mirror]\nkind = \"pmos\"", 1);
    assert!(refusal(&text).contains("bias_mirror must be nmos"));
}

#[test]
fn an_array_without_a_gate_of_its_own_is_refused() {
    let text = catalogue_text().replacen("gate = \"iref\"\n", "", 1);
    assert!(refusal(&text).contains("gate port of its own"));
}

#[test]
fn every_output_but_the_bias_needs_its_cascode() {
    let text = catalogue_text().replacen("[[outputs]]\nsource = \"source_min\"\ndrain = \"imin\"\n", "", 1);
    assert!(refusal(&text).contains("source_min has no cascode"));
    let text = catalogue_text().replacen("source = \"source7\"", "source = \"source77\"", 1);
    assert!(refusal(&text).contains("source77 is not an output of the array"));
    let text = catalogue_text().replacen("source = \"source7\"", "source = \"bias\"", 1);
    assert!(refusal(&text).contains("cannot also take a cascode"));
    let text = catalogue_text().replacen("bias = \"bias\"", "bias = \"spare\"", 1);
    assert!(refusal(&text).contains("spare is not an output"));
}
