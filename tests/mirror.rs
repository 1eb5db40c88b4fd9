mod common;

use gaugecells::mirror::{interdigitate, Mirror};

fn mirror(kind: &str, ratios: &str, fingers: u32, rail: f64) -> Mirror {
    toml::from_str(&format!(
        "ratios = {ratios}\nrail_width = {rail}\n[unit]\nkind = \"{kind}\"\nw = 2.0\nl = 1.0\nfingers = {fingers}\n"
    ))
    .unwrap()
}

fn counts(sequence: &[usize], groups: usize) -> Vec<u32> {
    (0..groups).map(|g| sequence.iter().filter(|&&s| s == g).count() as u32).collect()
}

#[test]
fn the_sequence_keeps_every_count_and_mirrors_about_the_centre() {
    for ratios in [vec![4, 2, 4, 8], vec![2, 2], vec![1, 1, 2, 4], vec![4, 4, 8, 15], vec![8, 2]] {
        let sequence = interdigitate(&ratios);
        assert_eq!(counts(&sequence, ratios.len()), ratios, "{ratios:?}");
        let odd = ratios.iter().filter(|c| *c % 2 == 1).count();
        if odd <= 1 {
            let reversed: Vec<usize> = sequence.iter().rev().copied().collect();
            assert_eq!(sequence, reversed, "{ratios:?} is not symmetric");
        }
    }
    assert_eq!(interdigitate(&[4, 2]), vec![0, 1, 0, 0, 1, 0]);
}

#[test]
fn each_half_interleaves_in_proportion() {
    let sequence = interdigitate(&[2, 2, 4, 8]);
    let half = &sequence[..sequence.len() / 2];
    // the largest group never runs three times in a row, the smaller ones are spread
    assert!(!half.windows(3).any(|w| w.iter().all(|&g| g == 3)), "{half:?}");
    assert_eq!(half.iter().filter(|&&g| g == 3).count(), 4);
}

#[test]
fn refusals_name_the_reason() {
    let tech = common::tech();
    let message = |m: Mirror| m.build("m", &tech).expect_err("must be refused").to_string();
    assert!(message(mirror("nmos", "[4]", 2, 1.0)).contains("at least one output"));
    assert!(message(mirror("nmos", "[4, 0, 2]", 2, 1.0)).contains("at least one output"));
    assert!(message(mirror("nmos", "[4, 2]", 2, 0.25)).contains("rail_width = 0.25 um cannot hold"));
    assert!(message(mirror("nmos", "[4, 2]", 2, 1.001)).contains("off the"));
}

#[test]
fn netlist_ports_and_device_table_follow_the_ratios() {
    let tech = common::tech();
    let cell = mirror("pmos", "[2, 1, 3]", 2, 1.0).build("m", &tech).unwrap();
    assert_eq!(
        gaugecells::views::spice::write(&cell),
        ".subckt m in out1 out2 s b\n\
         XMin in in s b sg13_lv_pmos w=2u l=1u ng=2 m=2\n\
         XMout1 out1 in s b sg13_lv_pmos w=2u l=1u ng=2 m=1\n\
         XMout2 out2 in s b sg13_lv_pmos w=2u l=1u ng=2 m=3\n\
         .ends\n"
    );
    let table = gaugecells::views::place::write(&cell);
    for (group, fingers) in [("in", 4), ("out1", 2), ("out2", 6), ("dummy", 2)] {
        let rows = table.lines().filter(|l| l.split(',').nth(1) == Some(group)).count();
        assert_eq!(rows, fingers, "{group}");
    }
    let layers: Vec<&str> = cell.port("in").unwrap().shapes.iter().map(|s| s.layer.as_str()).collect();
    assert_eq!(layers, ["Metal2", "Metal2", "Metal2"]);
    let rail: Vec<&str> = cell.port("s").unwrap().shapes.iter().map(|s| s.layer.as_str()).collect();
    assert_eq!(rail, ["Metal1", "Metal2"]);
}

#[test]
fn every_group_is_centred_on_the_row_when_its_count_is_even() {
    let tech = common::tech();
    let cell = mirror("nmos", "[4, 2, 4, 8]", 2, 2.0).build("m", &tech).unwrap();
    let centre = |group: &str| {
        let gates: Vec<_> = cell.devices.iter().filter(|d| d.group == group).flat_map(|d| d.gates.iter()).collect();
        gates.iter().map(|g| (g.x0 + g.x1) as f64 / 2.0).sum::<f64>() / gates.len() as f64
    };
    let row = centre("in");
    for group in ["out1", "out2", "out3", "dummy"] {
        assert!((centre(group) - row).abs() < 1.0, "{group}: {} against {row}", centre(group));
    }
}
