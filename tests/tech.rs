mod common;

use std::path::Path;

use gaugecells::tech::{GdsLayer, KitFiles, Tech};

fn message<T: std::fmt::Debug>(result: gaugecells::Result<T>) -> String {
    result.expect_err("must fail").to_string()
}

#[test]
fn rules_and_layers_come_from_the_kit() {
    let tech = common::tech();
    assert_eq!(tech.grid, 5);
    assert_eq!(tech.rule("Cnt_a").unwrap(), 160);
    assert_eq!(tech.rule("M1_c1").unwrap(), 50);
    assert_eq!(tech.layer("Metal1", "drawing").unwrap(), GdsLayer { layer: 8, datatype: 0 });
    assert_eq!(tech.layer("Metal1", "text").unwrap(), GdsLayer { layer: 8, datatype: 25 });
    assert_eq!(tech.layer("prBoundary", "boundary").unwrap(), GdsLayer { layer: 189, datatype: 4 });
    assert_eq!(tech.routing_layer("Metal2").unwrap(), GdsLayer { layer: 10, datatype: 0 });
}

#[test]
fn the_kit_nokit_is_refused_by_name() {
    let text = message(KitFiles::under(&common::pdk_root(), "nokit").map(|_| ()));
    assert!(text.contains("unknown kit 'nokit'"), "{text}");
}

#[test]
fn a_missing_rule_file_is_named() {
    let mut files = common::kit_files();
    files.rules = Path::new("/nonexistent/sg13g2_tech_default.json").to_path_buf();
    let text = message(Tech::load(&files));
    assert_eq!(text, "missing file /nonexistent/sg13g2_tech_default.json");
}

#[test]
fn a_garbled_rule_file_is_named() {
    let mut files = common::kit_files();
    files.rules = Path::new("tests/cases/garbled_rules.json").to_path_buf();
    let text = message(Tech::load(&files));
    assert!(text.starts_with("cannot parse tests/cases/garbled_rules.json"), "{text}");
}

#[test]
fn a_rule_file_without_its_table_is_refused() {
    let dir = tempfile::tempdir().unwrap();
    let files = common::kit_with(dir.path(), "rules.json", "{\"rules\": {\"grid\": 0.005}}");
    assert!(message(Tech::load(&files)).contains("no drc_rules table"));
}

#[test]
fn a_missing_rule_name_is_named_before_any_cell() {
    let kit = std::fs::read_to_string(common::kit_files().rules).unwrap();
    let without: String = kit.lines().filter(|l| !l.trim_start().starts_with("\"Cnt_e\"")).collect::<Vec<_>>().join("\n");
    assert_ne!(kit.lines().count(), without.lines().count());
    let dir = tempfile::tempdir().unwrap();
    assert_eq!(message(Tech::load(&common::kit_with(dir.path(), "rules.json", &without))), "rule Cnt_e is not in the kit's rule file");
}

#[test]
fn every_rule_the_crate_reads_is_checked_when_the_kit_is_loaded() {
    let tech = common::tech();
    let mut read = 0;
    for file in std::fs::read_dir("src").unwrap().chain(std::fs::read_dir("src/views").unwrap()) {
        let path = file.unwrap().path();
        if path.extension().is_none_or(|x| x != "rs") {
            continue;
        }
        let text = std::fs::read_to_string(&path).unwrap();
        for (call, area) in [(".rule(\"", false), (".area_rule(\"", true)] {
            for piece in text.split(call).skip(1) {
                let name = piece.split('"').next().unwrap();
                let found = if area { tech.area_rule(name).is_ok() } else { tech.rule(name).is_ok() };
                assert!(found, "{}: rule {name} is read but not checked at load", path.display());
                read += 1;
            }
        }
    }
    assert!(read > 30, "only {read} reads of a rule found");
    assert!(message(tech.rule("LBE_h")).contains("not among the rules gaugecells reads"));
    assert!(message(tech.rule("M1_d")).contains("is an area"));
}

#[test]
fn a_layer_missing_from_the_properties_is_named() {
    let kit = std::fs::read_to_string(common::kit_files().layers).unwrap();
    let without = kit.replace("<name>HeatTrans.drawing</name>", "<name>HeatTrans.renamed</name>");
    assert_ne!(kit, without);
    let dir = tempfile::tempdir().unwrap();
    let error = message(Tech::load(&common::kit_with(dir.path(), "layers.lyp", &without)));
    assert_eq!(error, "layer HeatTrans.drawing is not defined by the kit");
}

#[test]
fn a_garbled_layer_source_is_refused() {
    let kit = std::fs::read_to_string(common::kit_files().layers).unwrap();
    let garbled = kit.replacen("<source>8/0</source>", "<source>eight</source>", 1);
    let dir = tempfile::tempdir().unwrap();
    assert!(message(Tech::load(&common::kit_with(dir.path(), "layers.lyp", &garbled))).contains("eight"));
    let files = common::kit_with(dir.path(), "layers.lyp", "<html></html>");
    assert!(message(Tech::load(&files)).contains("no <layer-properties>"));
}

#[test]
fn a_layer_outside_the_map_is_no_routing_layer() {
    let tech = common::tech();
    assert_eq!(message(tech.routing_layer("Activ")), "layer Activ is not a routing layer in the kit's map");
    let dir = tempfile::tempdir().unwrap();
    let map = "Metal1 NET,SPNET,PIN,LEFPIN,VIA 8 0\nMetal2 NET,SPNET 10\n";
    assert!(message(Tech::load(&common::kit_with(dir.path(), "layers.map", map))).contains("line 2 has 3 fields"));
    let map = "Metal1 NET 8 7\n";
    assert!(message(Tech::load(&common::kit_with(dir.path(), "layers.map", map))).contains("8/7 in the map but 8/0"));
}

// LAYER PROPERTIES FILE
fn kit_layers() -> String {
    std::fs::read_to_string(common::kit_files().layers).unwrap()
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset].matches('\n').count() + 1
}

#[test]
fn the_kit_layer_file_written_whole_loads() {
    let dir = tempfile::tempdir().unwrap();
    assert!(Tech::load(&common::kit_with(dir.path(), "layers.lyp", &kit_layers())).is_ok());
    // an editor may write a byte order mark first
    assert!(Tech::load(&common::kit_with(dir.path(), "layers.lyp", &format!("\u{feff}{}", kit_layers()))).is_ok());
}

#[test]
fn a_layer_file_cut_short_is_named_as_cut() {
    let kit = kit_layers();
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("layers.lyp");
    let half = &kit[..kit.len() / 2];
    let error = message(Tech::load(&common::kit_with(dir.path(), "layers.lyp", half)));
    let line = line_of(half, half.rfind('<').unwrap());
    assert_eq!(error, format!("cannot parse {}: the file ends inside a tag on line {line}, so it is cut", path.display()));
    // cut just before the closing root element, and just after it
    let body = kit.trim_end().strip_suffix("</layer-properties>").unwrap();
    let error = message(Tech::load(&common::kit_with(dir.path(), "layers.lyp", body)));
    let line = line_of(&kit, kit.find("<layer-properties>").unwrap());
    assert_eq!(error, format!("cannot parse {}: the file ends inside <layer-properties> of line {line}, so it is cut", path.display()));
    assert!(Tech::load(&common::kit_with(dir.path(), "layers.lyp", &format!("{body}</layer-properties>"))).is_ok());
}

#[test]
fn a_layer_file_that_is_not_whole_xml_is_named() {
    let kit = kit_layers();
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("layers.lyp");
    let error = |text: &str| message(Tech::load(&common::kit_with(dir.path(), "layers.lyp", text)));
    let first = kit.find("</name>").unwrap();
    let opened = line_of(&kit, kit[..first].rfind("<name>").unwrap());
    assert_eq!(
        error(&kit.replacen("</name>", "</nmae>", 1)),
        format!("cannot parse {}: line {} closes </nmae> inside <name> of line {opened}, so the file is not whole XML", path.display(), line_of(&kit, first))
    );
    let extra = format!("{kit}junk\n");
    assert_eq!(
        error(&extra),
        format!("cannot parse {}: line {} has text outside the root element, so the file is not whole XML", path.display(), line_of(&extra, extra.rfind("junk").unwrap()))
    );
    assert_eq!(error(""), format!("cannot parse {}: the file is empty", path.display()));
    let short = |text: &str| error(text).strip_prefix(&format!("cannot parse {}: ", path.display())).unwrap().to_string();
    assert_eq!(short("<a>\n<!-- open"), "the file ends inside a comment on line 2, so it is cut");
    assert_eq!(short("<a>\n<b></b>\n"), "the file ends inside <a> of line 1, so it is cut");
    assert_eq!(short("<a></a>\n<b></b>"), "line 2 opens <b> after the root element has closed, so the file is not whole XML");
    assert_eq!(short("</a>"), "line 1 closes </a>, which is not open, so the file is not whole XML");
    assert_eq!(short("<a>\n< b></a>"), "line 2 has a tag without a name, so the file is not whole XML");
    // a quoted "/>" neither closes the tag nor the element
    assert_eq!(short("<a b=\"/>\"></a>"), "no <layer-properties> element");
    assert_eq!(error("<!-- a comment only -->\n"), format!("cannot parse {}: the file has no root element", path.display()));
    std::fs::write(&path, b"<layer-properties>\xff</layer-properties>").unwrap();
    let mut files = common::kit_files();
    files.layers = path.clone();
    assert_eq!(message(Tech::load(&files)), format!("cannot read {}: stream did not contain valid UTF-8", path.display()));
}

// PDK_ROOT
/// The built command's exit code and error text for a catalogue build under the given PDK_ROOT.
fn build_under(pdk_root: Option<&str>) -> (Option<i32>, String) {
    let out = tempfile::tempdir().unwrap();
    let views = out.path().join("views");
    let mut command = std::process::Command::new(env!("CARGO_BIN_EXE_gaugecells"));
    command.args(["build", "--cells", "cells", "--out"]).arg(&views);
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    let run = command.output().unwrap();
    assert!(!views.exists(), "views written under PDK_ROOT {pdk_root:?}");
    (run.status.code(), String::from_utf8(run.stderr).unwrap())
}

#[test]
fn an_empty_or_unset_pdk_root_is_named() {
    assert_eq!(build_under(Some("")), (Some(1), "gaugecells: PDK_ROOT is set but empty\n".to_string()));
    assert_eq!(build_under(None), (Some(1), "gaugecells: PDK_ROOT is not set\n".to_string()));
    let missing = "gaugecells: missing file /nonexistent/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json\n";
    assert_eq!(build_under(Some("/nonexistent")), (Some(1), missing.to_string()));
}
