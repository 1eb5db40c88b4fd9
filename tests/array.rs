mod common;

use gaugecells::array::{place, CentroidArray};
use gaugecells::diffpair::abba;

fn sums(columns: u32, rows: u32, sites: &[Option<usize>], groups: usize) -> Vec<(i64, i64, u32)> {
    let (half_x, half_y) = (columns as i64 / 2, rows as i64 / 2);
    let mut sums = vec![(0, 0, 0); groups];
    for (index, site) in sites.iter().enumerate() {
        if let Some(group) = site {
            let x = index as i64 % columns as i64 - half_x;
            let y = index as i64 / columns as i64 - half_y;
            sums[*group].0 += x;
            sums[*group].1 += y;
            sums[*group].2 += 1;
        }
    }
    sums
}

#[test]
fn every_output_of_the_reference_levels_sums_to_the_centre() {
    // the diode of 8 units, levels 1 to 15 of k + 2 units, I_MIN, the pedestal and the cascode bias branch of reference15
    let mut counts = vec![8];
    counts.extend(3..=17);
    counts.extend([4, 2, 2]);
    let sites = place(13, 13, &counts).unwrap();
    assert_eq!(sites.len(), 169);
    for (group, (sx, sy, n)) in sums(13, 13, &sites, counts.len()).into_iter().enumerate() {
        assert_eq!(n, counts[group], "group {group}");
        assert_eq!((sx, sy), (0, 0), "group {group} is off centre");
    }
    // level 1 holds the centre site, and the mirror image of level 15's triple is spare
    assert_eq!(sites[169 / 2], Some(1));
    let spare: Vec<usize> = (0..169).filter(|&i| sites[i].is_none()).collect();
    assert_eq!(spare.len(), 169 - 166);
    let (x, y) = spare.iter().fold((0, 0), |(x, y), &i| (x + i as i64 % 13 - 6, y + i as i64 / 13 - 6));
    assert_eq!((x, y), (0, 0));
    // the 166 units do not fit the 143 sites of 11 x 13
    let error = place(11, 13, &counts).expect_err("must be refused").to_string();
    assert_eq!(error, "166 units do not fit 11 x 13 sites");
}

#[test]
fn odd_outputs_share_triples_and_even_grids_take_even_counts() {
    let counts = [3, 5, 7, 2];
    let sites = place(5, 5, &counts).unwrap();
    for (group, (sx, sy, n)) in sums(5, 5, &sites, counts.len()).into_iter().enumerate() {
        assert_eq!((sx, sy, n), (0, 0, counts[group]));
    }
    assert!(place(4, 4, &[8, 8]).is_ok());
}

#[test]
fn impossible_grids_are_refused() {
    let message = |r: gaugecells::Result<Vec<Option<usize>>>| r.expect_err("must be refused").to_string();
    assert!(message(place(4, 5, &[3, 2])).contains("no centre site"));
    assert!(message(place(3, 3, &[5, 5])).contains("do not fit"));
    assert!(message(place(5, 5, &[1, 1])).contains("cannot both be centred"));
    // a lone triple leaves its mirror image spare, so 48 units no longer fit 49 sites
    assert!(message(place(7, 7, &[1, 3, 44])).contains("21 pairs are left on the grid, 22 are needed"));
    assert!(place(7, 7, &[1, 48]).is_ok());
}

#[test]
fn the_differential_pair_alternates_abba() {
    assert_eq!(abba(2), vec![0, 1, 1, 0]);
    assert_eq!(abba(4), vec![0, 1, 1, 0, 0, 1, 1, 0]);
}

#[test]
fn an_array_needs_one_diode() {
    let tech = common::tech();
    let text = "columns = 3\nrows = 3\nrail_width = 0.8\n[unit]\nkind = \"pmos\"\nw = 2.0\nl = 4.0\nfingers = 2\n\
                [[outputs]]\nname = \"a\"\nunits = 1\n[[outputs]]\nname = \"b\"\nunits = 2\n";
    let array: CentroidArray = toml::from_str(text).unwrap();
    assert!(array.build("x", &tech).unwrap_err().to_string().contains("exactly one diode"));
    let array: CentroidArray = toml::from_str(&text.replacen("units = 1\n", "units = 1\ndiode = true\n", 1)).unwrap();
    assert!(array.build("x", &tech).unwrap_err().to_string().contains("port names b and b"));
    let array: CentroidArray = toml::from_str(&text.replacen("units = 1\n", "units = 1\ndiode = true\n", 1).replace("\"b\"", "\"c\"")).unwrap();
    let cell = array.build("x", &tech).unwrap();
    let ports: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(ports, ["a", "c", "s", "b"]);
}

#[test]
fn a_gate_of_its_own_keeps_the_diode_line_apart() {
    let tech = common::tech();
    let text = "columns = 3\nrows = 3\nrail_width = 0.8\ngate = \"g\"\n[unit]\nkind = \"pmos\"\nw = 2.0\nl = 4.0\nfingers = 2\n\
                [[outputs]]\nname = \"a\"\nunits = 1\ndiode = true\n[[outputs]]\nname = \"c\"\nunits = 2\n";
    let array: CentroidArray = toml::from_str(text).unwrap();
    let cell = array.build("x", &tech).unwrap();
    let ports: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(ports, ["g", "a", "c", "s", "b"]);
    // one line each, and every unit's gate on g
    assert_eq!(cell.port("g").unwrap().shapes.len(), 1);
    assert_eq!(cell.port("a").unwrap().shapes.len(), 1);
    assert!(cell.devices.iter().filter(|d| !d.shorted).all(|d| d.nets[1] == "g"));
    assert_ne!(cell.port("g").unwrap().shapes[0].rect, cell.port("a").unwrap().shapes[0].rect);
    // a gate named as an output is refused, in either case
    for gate in ["c", "C"] {
        let array: CentroidArray = toml::from_str(&text.replace("gate = \"g\"", &format!("gate = \"{gate}\""))).unwrap();
        assert!(array.build("x", &tech).unwrap_err().to_string().contains("which SPICE takes as one"), "{gate}");
    }
}
