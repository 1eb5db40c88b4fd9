mod common;

use gaugecells::catalogue::{self, Primitive};
use gaugecells::cell::Cell;
use gaugecells::comparator::{ComparatorBank, CurrentComparator};
use gaugecells::composite::{self, Part, Plan, Slot};
use gaugecells::mos::{Mos, MosKind};
use gaugecells::tech::Tech;

const CATALOGUE: &str = "cells/currentcomp.toml";

fn description(text: &str) -> CurrentComparator {
    match toml::from_str::<Primitive>(text).unwrap_or_else(|e| panic!("{e}")) {
        Primitive::CurrentComparator(comparator) => comparator,
        other => panic!("not a comparator: {other:?}"),
    }
}

fn catalogue_text() -> String {
    std::fs::read_to_string(CATALOGUE).unwrap()
}

fn comparator(tech: &Tech) -> Cell {
    description(&catalogue_text()).build("currentcomp", tech).unwrap()
}

fn metal3(cell: &Cell, port: &str) -> gaugecells::geom::Rect {
    let port = cell.port(port).unwrap_or_else(|| panic!("no port {port}"));
    port.shapes.iter().find(|s| s.layer == "Metal3").unwrap_or_else(|| panic!("no Metal3 pin on {}", port.name)).rect
}

// COMPARATOR
#[test]
fn the_comparator_offers_its_ports_on_metal3_tracks() {
    let tech = common::tech();
    let cell = comparator(&tech);
    let names: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["iin", "en_latch", "out", "vdd", "vss"]);
    assert_eq!((cell.boundary.x0, cell.boundary.y0), (0, 0));
    for port in ["en_latch", "vdd", "vss"] {
        let track = metal3(&cell, port);
        assert_eq!((track.x0, track.x1), (0, cell.boundary.width()), "{port} crosses the cell");
    }
    for port in ["iin", "out"] {
        let track = metal3(&cell, port);
        assert!(track.x0 >= 0 && track.x1 <= cell.boundary.width() && track.width() < cell.boundary.width());
    }
}

#[test]
fn the_comparator_holds_its_transistors_on_their_nets() {
    let cell = comparator(&common::tech());
    let main: Vec<_> = cell.devices.iter().filter(|d| !d.shorted).collect();
    assert_eq!(main.len(), 24);
    let nets = |name: &str| -> Vec<String> { main.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no {name}")).nets.to_vec() };
    assert_eq!(nets("MF1"), ["iin", "amp", "vdd", "vss"]);
    assert_eq!(nets("MF2"), ["iin", "amp", "vss", "vdd"]);
    assert_eq!(nets("MA1"), ["amp", "iin", "vss", "vss"]);
    assert_eq!(nets("MA2"), ["amp", "iin", "vdd", "vdd"]);
    assert_eq!(nets("MG1"), ["iin", "en_latch", "amp", "vss"]);
    assert_eq!(nets("MG2"), ["iin", "en_b", "amp", "vdd"]);
    assert_eq!(nets("MQ2"), ["out", "decide", "vdd", "vdd"]);
    // every dummy sits on one net of its own part
    for dummy in cell.devices.iter().filter(|d| d.shorted) {
        let part = dummy.name.split('_').next().unwrap();
        let own = nets(part);
        assert!(own.contains(&dummy.nets[0]), "{} on {}", dummy.name, dummy.nets[0]);
    }
}

#[test]
fn a_part_of_the_wrong_kind_is_refused() {
    let text = catalogue_text().replacen("[follower_n]\nkind = \"nmos\"", "[follower_n]\nkind = \"pmos\"", 1);
    assert_ne!(text, catalogue_text());
    let error = description(&text).build("currentcomp", &common::tech()).unwrap_err().to_string();
    assert!(error.contains("follower_n must be nmos"), "{error}");
}

#[test]
fn a_description_with_a_part_it_does_not_have_is_refused() {
    let text = format!("{}\n[feedback]\nkind = \"nmos\"\nw = 0.15\nl = 3.84\n", catalogue_text());
    let error = toml::from_str::<Primitive>(&text).unwrap_err().to_string();
    assert!(error.contains("feedback"), "{error}");
}

/// The catalogue's comparator with `key = value` in the table of `part`.
fn with_part(part: &str, key: &str, value: &str) -> String {
    let text = catalogue_text();
    let start = text.find(&format!("[{part}]\n")).unwrap_or_else(|| panic!("no part {part}"));
    let end = text[start..].find("\n\n").map_or(text.len(), |k| start + k);
    let mut table: Vec<String> = text[start..end].lines().filter(|l| !l.starts_with(&format!("{key} ="))).map(String::from).collect();
    table.push(format!("{key} = {value}"));
    format!("{}{}{}", &text[..start], table.join("\n"), &text[end..])
}

fn sized(part: &str, key: &str, value: &str) -> Result<(), String> {
    description(&with_part(part, key, value)).build("currentcomp", &common::tech()).map(|_| ()).map_err(|e| e.to_string())
}

#[test]
fn a_size_refusal_names_the_part() {
    let text = std::fs::read_to_string("tests/cases/input/comparator_narrow.toml").unwrap();
    let error = description(&text).build("currentcomp", &common::tech()).unwrap_err().to_string();
    assert_eq!(error, "amplifier_n finger width = 0.1 um is below the kit's minimum Act_a = 0.15 um");
    // just past each bound, and just inside it
    assert_eq!(sized("amplifier_n", "w", "0.145").unwrap_err(), "amplifier_n finger width = 0.145 um is below the kit's minimum Act_a = 0.15 um");
    assert_eq!(sized("amplifier_n", "w", "0.15"), Ok(()));
    assert_eq!(sized("amplifier_p", "l", "0.125").unwrap_err(), "amplifier_p l = 0.125 um is below the kit's minimum Gat_a = 0.13 um");
    assert_eq!(sized("amplifier_p", "l", "0.13"), Ok(()));
    assert_eq!(sized("logic_p", "l", "100.005").unwrap_err(), "logic_p l = 100.005 um is above the largest that gaugecells draws, 100 um");
    assert_eq!(sized("logic_p", "l", "100.0"), Ok(()));
    assert_eq!(sized("buffer_n", "fingers", "257").unwrap_err(), "buffer_n fingers = 257 is above the largest that gaugecells draws, 256");
    assert_eq!(sized("buffer_n", "fingers", "0").unwrap_err(), "buffer_n fingers = 0: a device needs at least one finger");
    assert_eq!(sized("second_p", "w", "0.1925").unwrap_err(), "second_p w = 0.1925 um is off the 0.005 um grid");
    assert_eq!(sized("follower_n", "w", "2.865").unwrap_err(), "follower_n finger width w / 2 = 1.4325 um is off the 0.005 um grid");
}

// COMPOSITE
fn small() -> Mos {
    Mos { kind: MosKind::Nmos, w: 0.3, l: 0.13, fingers: 1 }
}

fn small_p() -> Mos {
    Mos { kind: MosKind::Pmos, w: 0.6, l: 0.13, fingers: 1 }
}

fn inverter_plan<'a>(ports: &'a [&'a str]) -> Plan<'a> {
    Plan { ports, supply: "vdd", ground: "vss", through: &["vdd", "vss"], order: &["a", "y"] }
}

#[test]
fn an_inverter_of_two_parts_builds() {
    let slots = [Slot::pair(Part::new("MN", &small(), ["y", "a", "vss"]), Part::new("MP", &small_p(), ["y", "a", "vdd"]))];
    let cell = composite::build(&common::tech(), "inverter", &slots, &inverter_plan(&["a", "y", "vdd", "vss"])).unwrap();
    assert_eq!(cell.devices.iter().filter(|d| !d.shorted).count(), 2);
    assert_eq!(cell.instances.len(), 2);
}

#[test]
fn a_pmos_part_in_the_lower_row_is_refused() {
    let slots = [Slot::lower(Part::new("MP", &small_p(), ["y", "a", "vdd"]))];
    let error = composite::build(&common::tech(), "inverter", &slots, &inverter_plan(&["a", "y", "vdd", "vss"])).unwrap_err().to_string();
    assert!(error.contains("nmos part below and a pmos part above"), "{error}");
    let slots = [Slot::upper(Part::new("MN", &small(), ["y", "a", "vss"]))];
    assert!(composite::build(&common::tech(), "inverter", &slots, &inverter_plan(&["a", "y", "vdd", "vss"])).is_err());
}

#[test]
fn a_port_on_no_part_is_refused() {
    let slots = [Slot::pair(Part::new("MN", &small(), ["y", "a", "vss"]), Part::new("MP", &small_p(), ["y", "a", "vdd"]))];
    let error = composite::build(&common::tech(), "inverter", &slots, &inverter_plan(&["a", "y", "z", "vdd", "vss"])).unwrap_err().to_string();
    assert!(error.contains("port z is on no part"), "{error}");
}

// BANK
#[test]
fn the_bank_numbers_its_ports_and_calls_from_the_left() {
    let tech = common::tech();
    let one = comparator(&tech);
    let bank = ComparatorBank { comparator: "currentcomp".to_string(), count: 15 }.build("cmpbank15", &tech, &one).unwrap();
    let names: Vec<&str> = bank.ports.iter().map(|p| p.name.as_str()).collect();
    let mut expected: Vec<String> = (1..=15).map(|k| format!("n{k}")).collect();
    expected.push("en_latch".into());
    expected.extend((1..=15).map(|k| format!("t{k}")));
    expected.extend(["vdd".to_string(), "vss".to_string()]);
    assert_eq!(names, expected);
    assert_eq!(bank.calls.len(), 15);
    let pitch = bank.instances[1].x - bank.instances[0].x;
    assert!(pitch > one.boundary.width());
    for (k, call) in bank.calls.iter().enumerate() {
        let n = k + 1;
        assert_eq!(call.nets, [format!("n{n}"), "en_latch".into(), format!("t{n}"), "vdd".into(), "vss".into()]);
        // each input pin lies over its own comparator
        let pin = metal3(&bank, &format!("n{n}"));
        assert_eq!(pin, metal3(&one, "iin").moved(k as i64 * pitch, 0));
        assert_eq!(bank.instances[k].x, k as i64 * pitch);
    }
    for port in ["en_latch", "vdd", "vss"] {
        let line = metal3(&bank, port);
        assert_eq!((line.x0, line.x1), (0, bank.boundary.width()));
    }
}

#[test]
fn a_bank_of_none_or_too_many_is_refused() {
    let tech = common::tech();
    let one = comparator(&tech);
    let bank = |count: u32| ComparatorBank { comparator: "currentcomp".to_string(), count }.build("bank", &tech, &one).map(|_| ()).map_err(|e| e.to_string());
    assert_eq!(bank(0).unwrap_err(), "count = 0: a bank needs at least one comparator");
    assert_eq!(bank(1), Ok(()));
    assert_eq!(bank(65).unwrap_err(), "count = 65 is above the largest that gaugecells draws, 64");
    assert_eq!(bank(64), Ok(()));
}

#[test]
fn a_bank_whose_comparator_is_a_bank_is_refused() {
    let out = tempfile::tempdir().unwrap();
    let error = catalogue::build(&common::tech(), std::path::Path::new("tests/cases/input/bank_of_banks"), out.path()).unwrap_err().to_string();
    // a_bank comes before cmpbank15 and z_bank after it
    let lines: Vec<&str> = error.lines().collect();
    assert_eq!(
        lines,
        [
            "cell a_bank: the comparator cmpbank15 is a bank of comparators, not a current comparator",
            "cell self_bank: the comparator self_bank is a bank of comparators, not a current comparator",
            "cell z_bank: the comparator cmpbank15 is a bank of comparators, not a current comparator",
            &format!("nothing under {} was changed", out.path().display()),
        ]
    );
    assert_eq!(std::fs::read_dir(out.path()).unwrap().count(), 0);
}

#[test]
fn a_bank_whose_comparator_is_refused_says_so() {
    let out = tempfile::tempdir().unwrap();
    let cells = std::path::Path::new("tests/cases/input/bank_of_refused");
    let error = catalogue::build(&common::tech(), cells, out.path()).unwrap_err().to_string();
    let lines: Vec<&str> = error.lines().collect();
    assert_eq!(lines.len(), 3, "{error}");
    assert!(lines[0].starts_with("cell currentcomp: amplifier_n "), "{error}");
    assert_eq!(lines[1], "cell cmpbank15: its comparator currentcomp is refused above");
}

#[test]
fn a_bank_of_a_cell_that_is_no_comparator_is_refused() {
    let tech = common::tech();
    let text = std::fs::read_to_string("cells/unit_nmos.toml").unwrap();
    let unit = toml::from_str::<Primitive>(&text).unwrap().build("unit_nmos", &tech).unwrap();
    let error = ComparatorBank { comparator: "unit_nmos".to_string(), count: 2 }.build("bank", &tech, &unit).unwrap_err().to_string();
    assert!(error.contains("not those of a current comparator"), "{error}");
}

#[test]
fn a_bank_whose_comparator_is_not_in_the_catalogue_is_refused() {
    let cells = tempfile::tempdir().unwrap();
    std::fs::write(cells.path().join("bank.toml"), "primitive = \"comparator_bank\"\ncomparator = \"missing_comparator\"\ncount = 2\n").unwrap();
    let out = tempfile::tempdir().unwrap();
    let error = catalogue::build(&common::tech(), cells.path(), out.path()).unwrap_err().to_string();
    assert!(error.contains("cell bank: the comparator missing_comparator is not a built cell of the catalogue"), "{error}");
    assert!(error.contains("was changed"), "{error}");
}

#[test]
fn the_pmos_cores_keep_the_pcell_drawing_and_are_placed_reflected() {
    let tech = common::tech();
    let cell = comparator(&tech);
    let rows: Vec<_> = cell.instances.iter().collect();
    assert_eq!(rows.len(), 2);
    let cores = |row: &gaugecells::cell::Instance| row.cell.instances.iter().map(|i| (i.flipped, i.cell.core.unwrap().kind)).collect::<Vec<_>>();
    assert!(cores(rows[0]).iter().all(|&(flipped, kind)| !flipped && kind == "nmos"));
    assert!(cores(rows[1]).iter().all(|&(flipped, kind)| flipped && kind == "pmos"));
    // a reflected core's own drawing is the one an unreflected core of that size has
    let core = &rows[1].cell.instances[0].cell;
    let device = core.core.unwrap();
    let mos = Mos { kind: MosKind::Pmos, w: device.w as f64 / 1000.0, l: device.l as f64 / 1000.0, fingers: device.fingers };
    let plain = mos.core(&tech).unwrap();
    assert_eq!(core.drawing, plain.drawing);
    assert!(!plain.flipped);
}

#[test]
fn a_reflected_instance_lands_mirrored_in_the_flat_drawing() {
    let tech = common::tech();
    let cell = comparator(&tech);
    let upper = &cell.instances[1];
    let placed = upper.cell.instances.iter().find(|i| i.flipped).unwrap();
    let expected = placed.cell.flat().flipped().moved(placed.x, placed.y);
    let flat = upper.cell.flat();
    for (layer, rect) in &expected.shapes {
        assert!(flat.shapes.contains(&(*layer, *rect)), "{rect:?} is not in the flat drawing");
    }
}
