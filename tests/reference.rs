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
    expected.extend(["imin", "iped", "vdd", "vss"].map(String::from));
    assert_eq!(names, expected);
    for port in &cell.ports {
        assert!(port.shapes.iter().any(|s| s.layer == "Metal3"), "{} has no Metal3 pin", port.name);
    }
}

#[test]
fn every_output_leaves_through_a_cascode_sized_for_its_current() {
    let cell = reference();
    let main: Vec<_> = cell.devices.iter().filter(|d| !d.shorted).collect();
    // 19 array outputs, 18 cascodes, the nmos pair, the bias diode and the capacitor
    assert_eq!(main.len(), 19 + 18 + 4);
    // 2 um for each unit, within one grid step a finger, and no finger over 8 um
    let cascode = |source: &str, drain: &str, units: u32| {
        let array = main.iter().find(|d| d.nets[0] == source).unwrap();
        assert_eq!((array.multiplier, array.nets[1].as_str()), (units, "iref"), "{source}");
        let cascode = main.iter().find(|d| d.nets[2] == source).unwrap();
        assert_eq!(cascode.nets, [drain.to_string(), "cascode_gate".to_string(), source.to_string(), "vdd".to_string()]);
        let width = cascode.w;
        assert!(width >= 2000 * units as i64 && width <= 2000 * units as i64 + 5 * cascode.fingers as i64, "{source}: {width}");
        assert!(width / cascode.fingers as i64 <= 8000, "{source}");
    };
    // level k carries the two units of the pedestal on top of its own
    for k in 1..=15 {
        cascode(&format!("source{k}"), &format!("lvl{k}"), k + 2);
    }
    cascode("source_ref", "iref", 8);
    cascode("source_min", "imin", 4);
    cascode("source_ped", "iped", 2);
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

// BAD INPUT
const CASES: &str = "tests/cases/input/reference";

fn case_text(case: &str) -> String {
    std::fs::read_to_string(format!("{CASES}/{case}.toml")).unwrap_or_else(|e| panic!("{case}: {e}"))
}

fn case_refusal(case: &str) -> String {
    description(&case_text(case)).build("reference15", &common::tech()).map(|_| ()).expect_err(case).to_string()
}

fn case_builds(case: &str) {
    if let Err(e) = description(&case_text(case)).build("reference15", &common::tech()) {
        panic!("{case}: {e}");
    }
}

#[test]
fn the_cases_start_from_the_catalogue_cell() {
    assert_eq!(description(&case_text("reference15")), description(&catalogue_text()));
}

#[test]
fn finger_width_is_a_number_on_the_grid_within_its_bounds() {
    assert_eq!(case_refusal("finger_width_zero"), "finger_width = 0 um is below the kit's minimum Act_a = 0.15 um");
    assert_eq!(case_refusal("finger_width_negative"), "finger_width = -8 um is below the kit's minimum Act_a = 0.15 um");
    assert_eq!(case_refusal("finger_width_nan"), "finger_width = nan is not a number");
    assert_eq!(case_refusal("finger_width_inf"), "finger_width = inf is not a number");
    assert_eq!(
        case_refusal("finger_width_huge"),
        "finger_width = 1e30 um is above the largest that gaugecells draws, 100 um"
    );
    assert_eq!(case_refusal("finger_width_tiny"), "finger_width = 0.001 um is off the 0.005 um grid");
    assert_eq!(case_refusal("finger_width_off_grid"), "finger_width = 8.0025 um is off the 0.005 um grid");
    // just past each bound
    assert_eq!(case_refusal("finger_width_past_largest"), "finger_width = 100.005 um is above the largest that gaugecells draws, 100 um");
    assert_eq!(case_refusal("finger_width_past_least"), "finger_width = 0.145 um is below the kit's minimum Act_a = 0.15 um");
}

#[test]
fn a_missing_or_garbled_finger_width_is_not_read() {
    let error = |case: &str| toml::from_str::<Primitive>(&case_text(case)).expect_err(case).to_string();
    assert!(error("finger_width_missing").contains("missing field `finger_width`"), "{}", error("finger_width_missing"));
    assert!(error("finger_width_text").contains("invalid type: string \"8.0\", expected f64"), "{}", error("finger_width_text"));
}

#[test]
fn a_cascode_size_is_refused_by_its_own_key() {
    let fingers = "cascode w = 1000000 um is above the largest that gaugecells draws, 120.47 um, for the 17 units of source15 in 256 fingers of finger_width = 8 um";
    assert_eq!(case_refusal("cascode_w_huge"), fingers);
    // the output of most units is named whether it comes before or after the next largest
    assert_eq!(case_refusal("cascode_w_huge_widest_first"), fingers);
    assert_eq!(case_refusal("cascode_w_off_grid"), "cascode w = 2.0025 um is off the 0.005 um grid");
    assert_eq!(case_refusal("cascode_w_nan"), "cascode w = nan is not a number");
    // just past each bound
    assert_eq!(
        case_refusal("cascode_w_past_fingers"),
        "cascode w = 120.475 um is above the largest that gaugecells draws, 120.47 um, for the 17 units of source15 in 256 fingers of finger_width = 8 um"
    );
    assert_eq!(
        case_refusal("cascode_w_past_gate_width"),
        "cascode w = 121.955 um is above the largest that gaugecells draws, 121.95 um, for the 164 cascoded units in a gate width of 20000 um"
    );
    assert_eq!(case_refusal("cascode_w_past_least"), "cascode w = 0.145 um is below the kit's minimum Act_a = 0.15 um");
    assert_eq!(case_refusal("cascode_l_past_least"), "cascode l = 0.125 um is below the kit's minimum Gat_a = 0.13 um");
    assert_eq!(case_refusal("cascode_l_past_largest"), "cascode l = 100.005 um is above the largest that gaugecells draws, 100 um");
}

#[test]
fn sizes_just_inside_their_bounds_build() {
    // finger_width and the cascode w at their least, and at the largest finger width and gate width of a cell
    case_builds("least_fingers");
    case_builds("largest_fingers");
    // the output of most units in the most fingers of a core
    case_builds("most_fingers");
    case_builds("least_cascode_l");
    case_builds("largest_cascode_l");
}

#[test]
fn a_cascode_finger_below_the_kit_minimum_names_both_keys() {
    // At cascode w = 2 um the fingers of every output of two units or more round up to 0.15 um, so
    // the case halves w and source_ped takes the 2 um that split into 14 fingers of 0.145 um.
    assert_eq!(
        case_refusal("finger_width_narrows_a_cascode"),
        "the cascode of source_ped from cascode w = 1 um and finger_width = 0.15 um: finger width = 0.145 um is below the kit's minimum Act_a = 0.15 um"
    );
}

#[test]
fn the_cascode_takes_its_fingers_from_finger_width_alone() {
    let refused = |fingers: u32| format!("cascode fingers = {fingers} cannot be given, since each cascode takes the fewest fingers no wider than finger_width");
    assert_eq!(case_refusal("cascode_fingers"), refused(3));
    assert_eq!(case_refusal("cascode_fingers_one"), refused(1));
}

#[test]
fn two_ports_on_one_net_are_refused() {
    assert_eq!(case_refusal("drain_twice"), "outputs drain = \"lvl3\" of source4 is the drain lvl3 of source3");
    assert_eq!(
        case_refusal("drain_case"),
        "outputs drain = \"LVL3\" of source4 and the drain lvl3 of source3 differ only in case, which SPICE takes as one"
    );
    assert_eq!(case_refusal("drain_supply"), "outputs drain = \"vdd\" of source3 is the supply vdd");
    assert_eq!(case_refusal("drain_ground"), "outputs drain = \"vss\" of source3 is the ground vss");
    assert_eq!(case_refusal("ground_supply"), "ground = \"vdd\" is the supply vdd");
    assert_eq!(case_refusal("ground_case"), "ground = \"VDD\" and the supply vdd differ only in case, which SPICE takes as one");
}

#[test]
fn a_port_on_a_net_inside_the_cell_is_refused() {
    assert_eq!(
        case_refusal("drain_cascode_gate"),
        "outputs drain = \"cascode_gate\" of source3 is the cascode gate line cascode_gate, a net inside the cell"
    );
    assert_eq!(case_refusal("drain_gate"), "outputs drain = \"iref\" of source3 is the array's gate iref, which only the diode's cascode takes");
    assert_eq!(case_refusal("drain_array_output"), "outputs drain = \"source5\" of source3 is the array output source5, a net inside the cell");
    assert_eq!(case_refusal("drain_bias"), "outputs drain = \"bias\" of source3 is the array output bias, a net inside the cell");
    assert_eq!(
        case_refusal("output_renamed_cascode_gate"),
        "array outputs name = \"cascode_gate\" is the cascode gate line cascode_gate, a net inside the cell"
    );
    assert_eq!(case_refusal("output_renamed_level"), "outputs drain = \"lvl4\" of source4 is the array output lvl4, a net inside the cell");
    assert_eq!(case_refusal("output_renamed_ground"), "array outputs name = \"vss\" is the ground vss");
}

#[test]
fn the_diode_and_the_bias_keep_their_places() {
    assert_eq!(case_refusal("one_output_two_cascodes"), "outputs source = \"source3\" has two cascodes, to lvl3 and lvl4");
    assert_eq!(case_refusal("diode_drain_apart"), "outputs drain = \"iin\" of the diode source_ref must be the array's gate iref");
    assert_eq!(case_refusal("diode_drain_case"), "outputs drain = \"IREF\" of the diode source_ref must be the array's gate iref");
    assert_eq!(
        case_refusal("bias_on_diode"),
        "bias = \"source_ref\" is the array's diode, whose drain must reach the gate iref through its cascode"
    );
}

#[test]
fn the_array_and_the_bias_parts_are_refused_by_their_tables() {
    assert_eq!(case_refusal("nmos_array"), "array unit kind = \"nmos\" must be \"pmos\", as the cascodes above the array are pmos");
    assert_eq!(case_refusal("array_bulk_apart"), "array bulk = \"nw\" must be the array's source vdd, the supply of the cascode block");
    assert_eq!(case_refusal("array_unit_off_grid"), "array unit w = 2.0025 um is off the 0.005 um grid");
    assert_eq!(case_refusal("bias_diode_short"), "bias_diode l = 0.1 um is below the kit's minimum Gat_a = 0.13 um");
}

#[test]
fn a_cascode_block_narrower_than_the_array_is_refused() {
    assert_eq!(
        case_refusal("narrow_block"),
        "the cascode block, 112.77 um wide, is narrower than the array, 133.58 um wide, so the supply track does not reach over the array's source lines"
    );
}

#[test]
fn a_refused_case_writes_no_view() {
    let cells = tempfile::tempdir().unwrap();
    let out = tempfile::tempdir().unwrap();
    std::fs::write(cells.path().join("reference15.toml"), case_text("drain_twice")).unwrap();
    let error = gaugecells::catalogue::build(&common::tech(), cells.path(), out.path()).expect_err("refused").to_string();
    assert!(error.starts_with("cell reference15: outputs drain = \"lvl3\" of source4 is the drain lvl3 of source3\n"), "{error}");
    assert_eq!(std::fs::read_dir(out.path()).unwrap().count(), 0);
}
