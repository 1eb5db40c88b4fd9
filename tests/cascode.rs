mod common;

use gaugecells::cascode::WideSwingCascode;
use gaugecells::regulated::RegulatedCascode;

const MIRROR: &str = "[mirror]\nkind = \"nmos\"\nw = 5.0\nl = 5.6\nfingers = 2\n";
const CASCODE: &str = "[cascode]\nkind = \"nmos\"\nw = 20.0\nl = 1.0\nfingers = 2\n";
const AMPLIFIER: &str = "[amplifier]\nkind = \"nmos\"\nw = 2.0\nl = 1.0\nfingers = 2\n";
const LOAD: &str = "[load]\nkind = \"pmos\"\nw = 2.0\nl = 4.0\nfingers = 2\n";

fn wide(head: &str) -> WideSwingCascode {
    toml::from_str(&format!("{head}rail_width = 1.0\n{MIRROR}{CASCODE}")).unwrap()
}

fn regulated(head: &str, load: &str) -> RegulatedCascode {
    toml::from_str(&format!("{head}rail_width = 1.0\n{MIRROR}{CASCODE}{AMPLIFIER}{load}")).unwrap()
}

#[test]
fn the_wide_swing_netlist_follows_the_ratios() {
    let cell = wide("ratios = [2, 1, 3]\nbias_units = 1\n").build("w", &common::tech()).unwrap();
    assert_eq!(
        gaugecells::views::spice::write(&cell),
        ".subckt w in out1 out2 vbias s b\n\
         XMin x0 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=2\n\
         XMout1 x1 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=1\n\
         XMout2 x2 in s b sg13_lv_nmos w=5u l=5.6u ng=2 m=3\n\
         XMbias vbias vbias s b sg13_lv_nmos w=5u l=5.6u ng=2 m=1\n\
         XMCin in vbias x0 b sg13_lv_nmos w=20u l=1u ng=2 m=2\n\
         XMCout1 out1 vbias x1 b sg13_lv_nmos w=20u l=1u ng=2 m=1\n\
         XMCout2 out2 vbias x2 b sg13_lv_nmos w=20u l=1u ng=2 m=3\n\
         .ends\n"
    );
    let cores: Vec<&str> = cell.cores().iter().map(|c| c.0).collect();
    assert_eq!(cores, ["w_core", "w_core2"]);
}

#[test]
fn the_regulated_netlist_has_an_amplifier_and_load_a_branch() {
    let cell = regulated("ratios = [2, 2]\n", LOAD).build("r", &common::tech()).unwrap();
    let netlist = gaugecells::views::spice::write(&cell);
    assert!(netlist.starts_with(".subckt r in out1 vbp vdd s b\n"));
    for line in [
        "XMAin g0 x0 s b sg13_lv_nmos w=2u l=1u ng=2 m=1",
        "XMCout1 out1 g1 x1 b sg13_lv_nmos w=20u l=1u ng=2 m=2",
        "XMPbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1",
        "XMPout1 g1 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1",
    ] {
        assert!(netlist.contains(line), "{line}");
    }
    let cores: Vec<&str> = cell.cores().iter().map(|c| c.0).collect();
    assert_eq!(cores, ["r_n_core", "r_n_core2", "r_n_core3", "r_p_core"]);
}

#[test]
fn refusals_name_the_reason() {
    let tech = common::tech();
    let wide_message = |m: WideSwingCascode| m.build("w", &tech).expect_err("must be refused").to_string();
    assert!(wide_message(wide("ratios = [2]\nbias_units = 1\n")).contains("at least one output"));
    assert!(wide_message(wide("ratios = [2, 2]\nbias_units = 0\n")).contains("bias diode"));
    let pmos_cascode: WideSwingCascode = toml::from_str(&format!(
        "ratios = [2, 2]\nbias_units = 1\nrail_width = 1.0\n{MIRROR}{}",
        CASCODE.replace("nmos", "pmos")
    ))
    .unwrap();
    assert!(wide_message(pmos_cascode).contains("of one kind"));
    let nmos_load = regulated("ratios = [2, 2]\n", &LOAD.replace("pmos", "nmos"));
    assert!(nmos_load.build("r", &tech).unwrap_err().to_string().contains("pmos load"));
    let short_gate: RegulatedCascode = toml::from_str(&format!(
        "ratios = [2, 2]\nrail_width = 1.0\n{MIRROR}{}{AMPLIFIER}{LOAD}",
        CASCODE.replace("l = 1.0", "l = 0.13")
    ))
    .unwrap();
    assert!(short_gate.build("r", &tech).is_ok(), "a cascode of the kit's shortest gate builds");
}
