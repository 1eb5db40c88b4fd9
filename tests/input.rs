mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use gaugecells::catalogue::{self, Primitive};
use gaugecells::tech::Tech;

fn refusal(path: &str) -> String {
    let text = std::fs::read_to_string(path).unwrap();
    let primitive: Primitive = toml::from_str(&text).unwrap();
    primitive.build("x", &common::tech()).expect_err(path).to_string()
}

/// The catalogue folder `cells` built into `out`, the error's text.
fn build_error(cells: &Path, out: &Path) -> String {
    catalogue::build(&common::tech(), cells, out).expect_err("must be refused").to_string()
}

/// Every file under `folder` with its bytes.
fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let mut stack = vec![folder.to_path_buf()];
    while let Some(dir) = stack.pop() {
        for entry in std::fs::read_dir(&dir).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                stack.push(path);
            } else {
                files.insert(path.strip_prefix(folder).unwrap().to_path_buf(), std::fs::read(&path).unwrap());
            }
        }
    }
    files
}

const GOOD: &str = "primitive = \"unit_mos\"\n[mos]\nkind = \"pmos\"\nw = 2.0\nl = 4.0\n";

/// A folder of descriptions, one file a cell.
fn folder(cells: &[(&str, &str)]) -> tempfile::TempDir {
    let dir = tempfile::tempdir().unwrap();
    for (name, text) in cells {
        std::fs::write(dir.path().join(format!("{name}.toml")), text).unwrap();
    }
    dir
}

// NAMES
#[test]
fn every_port_name_keeps_to_one_rule() {
    for (case, name) in [("port_with_space", "a b;*"), ("port_empty", ""), ("port_with_comma", "a,b"), ("port_ground", "0")] {
        let error = refusal(&format!("tests/cases/input/{case}.toml"));
        assert_eq!(error, format!("port '{name}' is not a name: a letter, then letters, digits and _"), "{case}");
    }
    let error = refusal("tests/cases/input/port_case.toml");
    assert_eq!(error, "the array has the port names iref and IREF, which SPICE takes as one");
}

#[test]
fn cells_whose_structures_share_a_name_are_both_named() {
    let out = tempfile::tempdir().unwrap();
    let error = build_error(Path::new("tests/cases/input/case_clash"), out.path());
    assert!(error.starts_with("cells Unit_A and unit_a write the structures Unit_A and unit_a, which differ only in case"), "{error}");
    let error = build_error(Path::new("tests/cases/input/core_clash"), out.path());
    assert!(error.starts_with("cells unit_nmos and unit_nmos_core both write a structure named unit_nmos_core"), "{error}");
    assert!(snapshot(out.path()).is_empty());
    let wrapper = folder(&[("unit_pcell", GOOD)]);
    assert!(build_error(wrapper.path(), out.path()).contains("kept for the PCell wrappers"));
}

// SIZES AND COUNTS
#[test]
fn sizes_and_counts_past_their_bounds_are_refused_before_drawing() {
    assert_eq!(refusal("tests/cases/input/huge_width.toml"), "fingers = 1000 is above the largest that gaugecells draws, 256");
    assert_eq!(refusal("tests/cases/input/huge_fingers.toml"), "fingers = 1000000 is above the largest that gaugecells draws, 256");
    assert_eq!(refusal("tests/cases/input/huge_ratios.toml"), "units = 8000000000 is above the largest that gaugecells draws, 4096");
    // just past each bound, and just inside it
    let unit = |w: f64, l: f64, fingers: u32| -> Result<(), String> {
        let text = format!("primitive = \"unit_mos\"\n[mos]\nkind = \"nmos\"\nw = {w}\nl = {l}\nfingers = {fingers}\n");
        let primitive: Primitive = toml::from_str(&text).unwrap();
        primitive.build("x", &common::tech()).map(|_| ()).map_err(|e| e.to_string())
    };
    assert_eq!(unit(100.005, 1.0, 1).unwrap_err(), "finger width = 100.005 um is above the largest that gaugecells draws, 100 um");
    assert!(unit(100.0, 1.0, 1).is_ok());
    assert_eq!(unit(1.0, 100.005, 1).unwrap_err(), "l = 100.005 um is above the largest that gaugecells draws, 100 um");
    assert!(unit(1.0, 100.0, 1).is_ok());
    assert!(unit(257.0, 1.0, 257).unwrap_err().contains("fingers = 257"));
    assert!(unit(256.0, 1.0, 256).is_ok());
    let mirror = |ratios: &str, w: f64| -> String {
        let text = format!("primitive = \"mirror\"\nratios = {ratios}\nrail_width = 1.0\n[unit]\nkind = \"nmos\"\nw = {w}\nl = 1.0\nfingers = 2\n");
        let primitive: Primitive = toml::from_str(&text).unwrap();
        primitive.build("x", &common::tech()).err().map(|e| e.to_string()).unwrap_or_default()
    };
    assert_eq!(mirror("[2048, 2049]", 1.0), "units = 4097 is above the largest that gaugecells draws, 4096");
    assert_eq!(mirror("[2000, 2001]", 5.0), "gate width = 20005 um is above the largest that gaugecells draws, 20000 um");
}

#[test]
fn an_off_grid_size_is_quoted_as_given() {
    assert_eq!(refusal("tests/cases/input/width_as_given.toml"), "w = 2.0025 um is off the 0.005 um grid");
}

#[test]
fn a_huge_size_is_refused_as_too_large_and_quoted_with_its_exponent() {
    assert_eq!(refusal("tests/cases/input/width_huge.toml"), "finger width = 1e30 um is above the largest that gaugecells draws, 100 um");
    assert_eq!(gaugecells::bounds::quote(1e30), "1e30");
    assert_eq!(gaugecells::bounds::quote(-1e16), "-1e16");
    assert_eq!(gaugecells::bounds::quote(9999999999999998.0), "9999999999999998");
    assert_eq!(gaugecells::bounds::quote(1e-7), "1e-7");
    assert_eq!(gaugecells::bounds::quote(0.000001), "0.000001");
    assert_eq!(gaugecells::bounds::quote(0.0), "0");
}

// SEVERAL REFUSALS
#[test]
fn every_refused_cell_is_named() {
    let out = tempfile::tempdir().unwrap();
    let error = build_error(Path::new("tests/cases/input/two_bad"), out.path());
    let lines: Vec<&str> = error.lines().collect();
    assert_eq!(lines.len(), 3, "{error}");
    assert!(lines[0].starts_with("cell a_narrow: finger width = 0.1 um is below"), "{error}");
    assert!(lines[1].starts_with("cell b_short: l = 0.1 um is below"), "{error}");
    assert_eq!(lines[2], format!("nothing under {} was changed", out.path().display()));
}

#[test]
fn cells_that_name_a_file_is_no_folder() {
    let out = tempfile::tempdir().unwrap();
    let error = build_error(Path::new("tests/cases/input/width_as_given.toml"), out.path());
    assert!(error.starts_with("tests/cases/input/width_as_given.toml is not a folder"), "{error}");
}

// WRITES
#[test]
fn a_refusal_leaves_an_earlier_build_as_it_was() {
    let out = tempfile::tempdir().unwrap();
    let cells = folder(&[("unit_a", GOOD)]);
    catalogue::build(&common::tech(), cells.path(), out.path()).unwrap();
    let before = snapshot(out.path());
    assert_eq!(before.len(), 5);
    std::fs::write(cells.path().join("unit_a.toml"), GOOD.replace("l = 4.0", "l = 3.0")).unwrap();
    std::fs::write(cells.path().join("unit_b.toml"), GOOD.replace("w = 2.0", "w = 0.1")).unwrap();
    let error = build_error(cells.path(), out.path());
    assert!(error.ends_with(&format!("nothing under {} was changed", out.path().display())), "{error}");
    assert_eq!(snapshot(out.path()), before);
}

#[test]
fn a_failed_write_leaves_an_earlier_build_as_it_was() {
    let out = tempfile::tempdir().unwrap();
    let cells = folder(&[("unit_a", GOOD)]);
    catalogue::build(&common::tech(), cells.path(), out.path()).unwrap();
    std::fs::write(cells.path().join("unit_a.toml"), GOOD.replace("l = 4.0", "l = 3.0")).unwrap();
    // A name of 250 characters leaves room for its description but not for its SPICE view, so staging fails.
    let long = format!("unit_{}", "b".repeat(245));
    std::fs::write(cells.path().join(format!("{long}.toml")), GOOD).unwrap();
    let before = snapshot(out.path());
    let error = build_error(cells.path(), out.path());
    assert!(error.starts_with("cannot write"), "{error}");
    assert_eq!(snapshot(out.path()), before);
    std::fs::remove_file(cells.path().join(format!("{long}.toml"))).unwrap();
    // A folder that cannot be made, even by root, fails once earlier views have been moved aside.
    std::fs::remove_dir_all(out.path().join("place")).unwrap();
    std::fs::write(out.path().join("place"), "a file where the folder belongs").unwrap();
    let before = snapshot(out.path());
    let error = build_error(cells.path(), out.path());
    assert!(error.starts_with("cannot write"), "{error}");
    assert_eq!(snapshot(out.path()), before);
}

// KIT RULES
/// The kit's rule file with the entries of an override in tests/cases/rules, each put in place of
/// the kit's value as the override writes it.
fn kit_with_rules(dir: &Path, case: &str) -> gaugecells::Result<Tech> {
    let mut kit = std::fs::read_to_string(common::kit_files().rules).unwrap();
    let text = std::fs::read_to_string(format!("tests/cases/rules/{case}.json")).unwrap();
    let changes: BTreeMap<String, Box<serde_json::value::RawValue>> = serde_json::from_str(&text).unwrap();
    let table = kit.find("\"drc_rules\"").expect("no drc_rules table in the kit");
    for (name, value) in &changes {
        let key = format!("\"{name}\":");
        let start = table + kit[table..].find(&key).unwrap_or_else(|| panic!("no rule {name} in the kit")) + key.len();
        let end = start + kit[start..].find([',', '\n', '}']).unwrap();
        kit.replace_range(start..end, &format!(" {}", value.get()));
    }
    Tech::load(&common::kit_with(dir, "rules.json", &kit))
}

#[test]
fn a_rule_that_is_not_a_positive_number_is_named_before_any_cell() {
    let dir = tempfile::tempdir().unwrap();
    let error = |case: &str| kit_with_rules(dir.path(), case).expect_err(case).to_string();
    assert_eq!(error("act_a_string"), "rule Act_a = \"0.15\" in the kit's rule file is not a number");
    assert_eq!(error("act_a_negative"), "rule Act_a = -0.15 in the kit's rule file is not a positive number");
    assert_eq!(error("gat_b_zero"), "rule Gat_b = 0 in the kit's rule file is not a positive number");
    assert_eq!(error("m1_c_negative"), "rule M1_c = -0.01 in the kit's rule file is negative");
    assert_eq!(error("cnt_a_off_nm"), "rule Cnt_a = 0.1601 in the kit's rule file is not a whole number of nm");
    assert_eq!(error("cnt_a_off_grid"), "rule Cnt_a = 0.162 in the kit's rule file is off the kit's own grid");
    // an enclosure may be zero, as the kit's own M1_c is
    assert!(kit_with_rules(dir.path(), "m1_c_zero").is_ok());
}

#[test]
fn a_rule_too_large_for_the_kit_is_quoted_as_given() {
    let dir = tempfile::tempdir().unwrap();
    let error = |case: &str| kit_with_rules(dir.path(), case).expect_err(case).to_string();
    assert_eq!(error("gat_b_huge"), "rule Gat_b = 1e300 in the kit's rule file is above 100 um, too large for a length of the kit");
    assert_eq!(error("gat_b_exponent"), "rule Gat_b = 1E+300 in the kit's rule file is above 100 um, too large for a length of the kit");
    assert_eq!(error("gat_b_past_float"), "rule Gat_b = 1e400 in the kit's rule file is above 100 um, too large for a length of the kit");
    // just past each bound, and just inside it
    assert_eq!(error("gat_b_above"), "rule Gat_b = 100.005 in the kit's rule file is above 100 um, too large for a length of the kit");
    assert!(kit_with_rules(dir.path(), "gat_b_largest").is_ok());
    assert_eq!(error("m1_d_above"), "rule M1_d = 10000.000001 in the kit's rule file is above 10000 um2, too large for an area of the kit");
    assert!(kit_with_rules(dir.path(), "m1_d_largest").is_ok());
}

#[test]
fn a_rule_is_quoted_as_the_file_writes_it() {
    let dir = tempfile::tempdir().unwrap();
    let error = |case: &str| kit_with_rules(dir.path(), case).expect_err(case).to_string();
    assert_eq!(error("cnt_a_off_grid_padded"), "rule Cnt_a = 0.1620 in the kit's rule file is off the kit's own grid");
    assert_eq!(error("cnt_a_null"), "rule Cnt_a = null in the kit's rule file is not a number");
}
