use gaugecells::cell::{Cell, Device, DeviceKind, PinShape, Port};
use gaugecells::geom::Rect;
use gaugecells::tech::GdsLayer;
use gaugecells::views;

const METAL1: GdsLayer = GdsLayer { layer: 8, datatype: 0 };
const METAL1_PIN: GdsLayer = GdsLayer { layer: 8, datatype: 2 };
const METAL1_TEXT: GdsLayer = GdsLayer { layer: 8, datatype: 25 };
const ACTIV: GdsLayer = GdsLayer { layer: 1, datatype: 0 };

fn port(name: &str, rects: &[Rect]) -> Port {
    Port {
        name: name.to_string(),
        shapes: rects
            .iter()
            .map(|r| PinShape { layer: "Metal1".to_string(), pin: METAL1_PIN, text: METAL1_TEXT, rect: *r })
            .collect(),
    }
}

#[allow(clippy::too_many_arguments)]
fn device(name: &str, model: &str, nets: [&str; 4], w: i64, l: i64, fingers: u32, gates: &[Rect], shorted: bool) -> Device {
    Device {
        name: name.to_string(),
        model: model.to_string(),
        kind: DeviceKind::Mos,
        nets: nets.map(String::from),
        w,
        l,
        fingers,
        multiplier: 1,
        group: if shorted { "dummy".to_string() } else { nets[0].to_string() },
        gates: gates.to_vec(),
        shorted,
    }
}

fn pair() -> Cell {
    let mut cell = Cell::new("pair", Rect::new(0, 0, 4000, 3000));
    let a = Rect::new(100, 100, 500, 300);
    let g = Rect::new(1500, 2500, 2500, 2760);
    let b = [Rect::new(3500, 100, 3900, 300), Rect::new(3500, 2000, 3900, 2900)];
    cell.drawing.rect(METAL1, a);
    cell.drawing.rect(METAL1, Rect::new(100, 300, 260, 2000));
    cell.drawing.rect(METAL1, g);
    cell.drawing.rect(METAL1, b[0]);
    cell.drawing.rect(METAL1, b[1]);
    cell.drawing.rect(METAL1, Rect::new(1200, 600, 1360, 1800));
    cell.drawing.rect(ACTIV, Rect::new(300, 500, 1500, 1500));
    cell.ports = vec![port("a", &[a]), port("g", &[g]), port("b", &b)];
    cell.devices = vec![
        device("M1", "sg13_lv_nmos", ["a", "g", "b", "b"], 1000, 130, 1, &[Rect::new(1000, 320, 1130, 1680)], false),
        device(
            "M2",
            "sg13_lv_pmos",
            ["b", "g", "a", "a"],
            2000,
            260,
            2,
            &[Rect::new(2000, 570, 2260, 1930), Rect::new(2600, 570, 2860, 1930)],
            false,
        ),
        device("MD1", "sg13_lv_nmos", ["a", "a", "a", "b"], 1000, 130, 1, &[Rect::new(400, 320, 530, 1680)], true),
    ];
    cell
}

fn tokens(text: &str) -> Vec<String> {
    text.split_whitespace().map(String::from).collect()
}

#[test]
fn spice_of_two_devices_matches_the_hand_written_netlist() {
    let expected = std::fs::read_to_string("tests/cases/pair.spice").unwrap();
    assert_eq!(views::spice::write(&pair()), expected);
}

#[test]
fn lef_of_two_devices_matches_the_hand_written_abstract() {
    let expected = std::fs::read_to_string("tests/cases/pair.lef").unwrap();
    let written = views::lef::write(&pair(), &[("Metal1".to_string(), METAL1)]).unwrap();
    assert_eq!(tokens(&written), tokens(&expected), "written:\n{written}");
}

#[test]
fn device_table_of_two_devices_matches_the_hand_written_table() {
    let expected = std::fs::read_to_string("tests/cases/pair.csv").unwrap();
    assert_eq!(views::place::write(&pair()), expected);
}

#[test]
fn gds_of_two_devices_reads_back_shape_for_shape() {
    let bytes = views::gds::write(&pair()).unwrap();
    let library = gds21::GdsLibrary::from_bytes(&bytes).unwrap();
    assert_eq!(library.units, gds21::GdsUnits::new(1e-3, 1e-9));
    assert_eq!(library.structs.len(), 1);
    let top = &library.structs[0];
    assert_eq!(top.name, "pair");
    let mut boundaries = Vec::new();
    let mut texts = Vec::new();
    for element in &top.elems {
        match element {
            gds21::GdsElement::GdsBoundary(b) => {
                let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                assert_eq!(b.xy.first(), b.xy.last(), "a boundary must close");
                boundaries.push((b.layer, b.datatype, *xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()));
            }
            gds21::GdsElement::GdsTextElem(t) => texts.push((t.layer, t.texttype, t.string.clone(), t.xy.x, t.xy.y)),
            other => panic!("unexpected element {other:?}"),
        }
    }
    // seven drawn shapes and four pin shapes
    assert_eq!(boundaries.len(), 11);
    assert!(boundaries.contains(&(1, 0, 300, 500, 1500, 1500)));
    assert!(boundaries.contains(&(8, 2, 3500, 2000, 3900, 2900)));
    assert_eq!(
        texts,
        vec![
            (8, 25, "a".to_string(), 300, 200),
            (8, 25, "g".to_string(), 2000, 2630),
            (8, 25, "b".to_string(), 3700, 200),
        ]
    );
}

#[test]
fn gds_writer_refuses_an_empty_rectangle() {
    let mut cell = pair();
    cell.drawing.rect(METAL1, Rect::new(10, 10, 10, 50));
    assert!(views::gds::write(&cell).is_err());
}

#[test]
fn two_writes_of_a_cell_give_the_same_gds_bytes() {
    let first = views::gds::write(&pair()).unwrap();
    // the header's dates count seconds
    std::thread::sleep(std::time::Duration::from_millis(1100));
    assert_eq!(views::gds::write(&pair()).unwrap(), first);
}
