use std::path::{Path, PathBuf};

use gaugecells::tech::{KitFiles, Tech, KIT};

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits' folder for these tests"))
}

pub fn kit_files() -> KitFiles {
    KitFiles::under(&pdk_root(), KIT).unwrap()
}

pub fn tech() -> Tech {
    Tech::load(&kit_files()).unwrap()
}

/// The kit's files with one of them replaced by `text`.
pub fn kit_with(dir: &Path, which: &str, text: &str) -> KitFiles {
    let mut files = kit_files();
    let path = dir.join(which);
    std::fs::write(&path, text).unwrap();
    match which {
        "rules.json" => files.rules = path,
        "layers.lyp" => files.layers = path,
        "layers.map" => files.map = path,
        _ => panic!("no kit file {which}"),
    }
    files
}
