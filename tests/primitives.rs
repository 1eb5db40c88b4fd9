mod common;

use gaugecells::catalogue;
use gaugecells::geom::Rect;
use gaugecells::mos::{Mos, MosKind, Terminal};
use gaugecells::ring::{GuardRing, TapKind};
use gaugecells::unit::UnitMos;

fn unit(kind: &str, w: f64, l: f64, fingers: u32) -> UnitMos {
    toml::from_str(&format!("[mos]\nkind = \"{kind}\"\nw = {w}\nl = {l}\nfingers = {fingers}\n")).unwrap()
}

fn refusal(kind: &str, w: f64, l: f64, fingers: u32) -> String {
    unit(kind, w, l, fingers).build("unit", &common::tech()).expect_err("must be refused").to_string()
}

#[test]
fn a_width_just_below_the_kit_minimum_is_refused() {
    assert_eq!(refusal("nmos", 0.145, 0.13, 1), "finger width = 0.145 um is below the kit's minimum Act_a = 0.15 um");
    assert!(refusal("pmos", 0.29, 0.13, 2).contains("finger width = 0.145 um"));
    assert!(unit("nmos", 0.15, 0.13, 1).build("unit", &common::tech()).is_ok());
}

#[test]
fn a_length_just_below_the_kit_minimum_is_refused() {
    assert_eq!(refusal("nmos", 1.0, 0.125, 1), "l = 0.125 um is below the kit's minimum Gat_a = 0.13 um");
}

#[test]
fn off_grid_sizes_are_refused() {
    assert!(refusal("nmos", 5.002, 5.6, 1).contains("w = 5.002 um is off the 0.005 um grid"));
    assert!(refusal("pmos", 2.0, 4.001, 1).contains("l = 4.001 um is off the 0.005 um grid"));
    assert!(refusal("nmos", 1.005, 0.5, 2).contains("finger width w / 2"));
    assert!(refusal("nmos", 1.0, 0.5, 0).contains("fingers = 0"));
}

#[test]
fn a_refused_cell_leaves_no_view_behind() {
    let cells = tempfile::tempdir().unwrap();
    let out = tempfile::tempdir().unwrap();
    std::fs::write(cells.path().join("a_good.toml"), "primitive = \"unit_mos\"\n[mos]\nkind = \"nmos\"\nw = 1.0\nl = 0.5\n").unwrap();
    std::fs::write(cells.path().join("b_narrow.toml"), "primitive = \"unit_mos\"\n[mos]\nkind = \"nmos\"\nw = 0.1\nl = 0.5\n").unwrap();
    let error = catalogue::build(&common::tech(), cells.path(), out.path()).expect_err("must be refused");
    assert!(error.to_string().starts_with("cell b_narrow: finger width = 0.1 um"), "{error}");
    assert_eq!(std::fs::read_dir(out.path()).unwrap().count(), 0);
    std::fs::remove_file(cells.path().join("b_narrow.toml")).unwrap();
    let written = catalogue::build(&common::tech(), cells.path(), out.path()).unwrap();
    let names: Vec<String> = written.iter().map(|p| p.strip_prefix(out.path()).unwrap().display().to_string()).collect();
    assert_eq!(names, ["gds/a_good.gds", "spice/a_good.spice", "lef/a_good.lef", "place/a_good.csv", "cores/a_good.csv"]);
}

#[test]
fn a_garbled_or_unknown_description_is_refused() {
    let cells = tempfile::tempdir().unwrap();
    let out = tempfile::tempdir().unwrap();
    let file = cells.path().join("x.toml");
    for (text, says) in [
        ("primitive = \"unit_mos\"\n[mos\n", "cannot parse"),
        ("primitive = \"mirror_of_nothing\"\n", "unknown variant"),
        ("primitive = \"unit_mos\"\nfinger = 2\n[mos]\nkind = \"nmos\"\nw = 1.0\nl = 0.5\n", "unknown field"),
        ("primitive = \"unit_mos\"\n[mos]\nkind = \"nokit\"\nw = 1.0\nl = 0.5\n", "unknown variant"),
    ] {
        std::fs::write(&file, text).unwrap();
        let error = catalogue::build(&common::tech(), cells.path(), out.path()).expect_err(text).to_string();
        assert!(error.contains(says), "{text}: {error}");
    }
    assert!(catalogue::build(&common::tech(), &cells.path().join("none"), out.path()).is_err());
    assert_eq!(std::fs::read_dir(out.path()).unwrap().count(), 0);
}

#[test]
fn core_columns_alternate_source_and_drain() {
    let tech = common::tech();
    let core = Mos { kind: MosKind::Nmos, w: 3.0, l: 1.0, fingers: 3 }.core(&tech).unwrap();
    let terminals: Vec<Terminal> = core.columns.iter().map(|c| c.terminal).collect();
    use Terminal::{Drain, Source};
    assert_eq!(terminals, [Source, Drain, Source, Drain]);
    assert_eq!(core.gates.len(), 3);
    assert!(core.gates.iter().all(|g| g.width() == 1000 && g.height() == 1000 + 2 * 180));
}

#[test]
fn every_catalogue_coordinate_is_on_the_grid() {
    let tech = common::tech();
    for cell in catalogue::cells(&tech, std::path::Path::new("cells")).unwrap() {
        let name = cell.name.clone();
        let flat = cell.flat();
        let on_grid = |r: &Rect| [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % tech.grid == 0);
        assert!(flat.shapes.iter().all(|(_, r)| on_grid(r)), "{name}");
        assert!(cell.ports.iter().flat_map(|p| p.shapes.iter()).all(|s| on_grid(&s.rect)), "{name}");
        assert_eq!((cell.boundary.x0, cell.boundary.y0), (0, 0));
        let extent = flat.bbox().unwrap();
        assert_eq!(extent, cell.boundary, "{name}: the boundary holds every shape");
    }
}

#[test]
fn unit_ports_and_netlist() {
    let tech = common::tech();
    let cell = unit("pmos", 2.0, 4.0, 1).build("unit_pmos", &tech).unwrap();
    let names: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["d", "g", "s", "b"]);
    assert_eq!(
        gaugecells::views::spice::write(&cell),
        ".subckt unit_pmos d g s b\nXM1 d g s b sg13_lv_pmos w=2u l=4u ng=1 m=1\n.ends\n"
    );
    let dummies: Vec<_> = cell.devices.iter().filter(|d| d.shorted).collect();
    assert_eq!(dummies.len(), 2);
    // one finger ends on a drain, so the right dummy is tied to the drain
    assert_eq!(dummies[0].nets, ["s", "s", "s", "b"].map(String::from));
    assert_eq!(dummies[1].nets, ["d", "d", "d", "b"].map(String::from));
    let two = unit("nmos", 2.0, 1.0, 2).build("two", &tech).unwrap();
    assert!(two.devices.iter().filter(|d| d.shorted).all(|d| d.nets[0] == "s"));
}

#[test]
fn the_ring_is_closed_and_wide_enough() {
    let tech = common::tech();
    let inner = Rect::new(0, 0, 4000, 3000);
    let ring = GuardRing { kind: TapKind::Ptap, inner, width: 300 }.draw(&tech).unwrap();
    assert_eq!(ring.outer, Rect::new(-300, -300, 4300, 3300));
    // the four sides cover the frame and leave the inside open
    let covered = |x: i64, y: i64| ring.metal.iter().any(|r| r.x0 <= x && x < r.x1 && r.y0 <= y && y < r.y1);
    for x in (-300..4300).step_by(50) {
        assert!(covered(x, -300) && covered(x, 3299));
    }
    for y in (-300..3300).step_by(50) {
        assert!(covered(-300, y) && covered(4299, y));
    }
    assert!(!covered(0, 0) && !covered(3999, 2999));
    let narrow = GuardRing { kind: TapKind::Ntap, inner, width: 295 }.draw(&tech);
    assert!(narrow.err().unwrap().to_string().contains("ring width = 0.295 um is below"));
    let off = GuardRing { kind: TapKind::Ntap, inner: Rect::new(1, 0, 4000, 3000), width: 300 }.draw(&tech);
    assert!(off.err().unwrap().to_string().contains("off the"));
    let ntap = GuardRing { kind: TapKind::Ntap, inner, width: 300 }.draw(&tech).unwrap();
    let nwell = tech.layer("NWell", "drawing").unwrap();
    assert_eq!(ntap.drawing.on(nwell).copied().collect::<Vec<_>>(), [Rect::new(-540, -540, 4540, 3540)]);
}
