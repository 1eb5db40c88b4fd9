use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::tech::Tech;
use crate::array::CentroidArray;
use crate::cascode::WideSwingCascode;
use crate::diffpair::DiffPair;
use crate::mirror::Mirror;
use crate::regulated::RegulatedCascode;
use crate::unit::UnitMos;
use crate::views;

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(tag = "primitive", rename_all = "snake_case")]
pub enum Primitive {
    UnitMos(UnitMos),
    Mirror(Mirror),
    DiffPair(DiffPair),
    CentroidArray(CentroidArray),
    WideSwingCascode(WideSwingCascode),
    RegulatedCascode(RegulatedCascode),
}

impl Primitive {
    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        match self {
            Primitive::UnitMos(unit) => unit.build(name, tech),
            Primitive::Mirror(mirror) => mirror.build(name, tech),
            Primitive::DiffPair(pair) => pair.build(name, tech),
            Primitive::CentroidArray(array) => array.build(name, tech),
            Primitive::WideSwingCascode(cascode) => cascode.build(name, tech),
            Primitive::RegulatedCascode(cascode) => cascode.build(name, tech),
        }
    }
}

pub fn read(dir: &Path) -> Result<Vec<(String, Primitive)>> {
    if !dir.is_dir() {
        return Err(Error::MissingFile(dir.to_path_buf()));
    }
    let entries = std::fs::read_dir(dir).map_err(|e| Error::Read(dir.to_path_buf(), e.to_string()))?;
    let mut files: Vec<PathBuf> = entries
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    files.sort();
    if files.is_empty() {
        return Err(Error::Invalid(format!("no cells in {}", dir.display())));
    }
    let mut cells = Vec::new();
    for file in files {
        let name = file.file_stem().and_then(|s| s.to_str()).unwrap_or("").to_string();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(Error::Invalid(format!("{}: a cell name takes letters, digits and _", file.display())));
        }
        let text = std::fs::read_to_string(&file).map_err(|e| Error::Read(file.clone(), e.to_string()))?;
        let primitive: Primitive = toml::from_str(&text).map_err(|e| Error::Parse(file.clone(), e.to_string()))?;
        cells.push((name, primitive));
    }
    Ok(cells)
}

/// Every view of one cell, by path under the output folder.
pub fn views(cell: &Cell, tech: &Tech) -> Result<Vec<(PathBuf, Vec<u8>)>> {
    let name = &cell.name;
    let metal = vec![
        ("Metal1".to_string(), tech.routing_layer("Metal1")?),
        ("Metal2".to_string(), tech.routing_layer("Metal2")?),
        ("Metal3".to_string(), tech.routing_layer("Metal3")?),
        ("Metal4".to_string(), tech.routing_layer("Metal4")?),
    ];
    Ok(vec![
        (PathBuf::from(format!("gds/{name}.gds")), views::gds::write(cell)?),
        (PathBuf::from(format!("spice/{name}.spice")), views::spice::write(cell).into_bytes()),
        (PathBuf::from(format!("lef/{name}.lef")), views::lef::write(cell, &metal)?.into_bytes()),
        (PathBuf::from(format!("place/{name}.csv")), views::place::write(cell).into_bytes()),
        (PathBuf::from(format!("cores/{name}.csv")), views::place::cores(cell).into_bytes()),
    ])
}

/// Builds every cell before writing any file, so that a refused cell leaves no view behind.
pub fn build(tech: &Tech, cells_dir: &Path, out: &Path) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    for (name, primitive) in read(cells_dir)? {
        let cell = primitive.build(&name, tech).map_err(|e| Error::Invalid(format!("cell {name}: {e}")))?;
        files.extend(views(&cell, tech)?);
    }
    let mut written = Vec::new();
    for (relative, bytes) in files {
        let path = out.join(&relative);
        let result = write_atomic(&path, &bytes);
        if let Err(e) = result {
            for done in &written {
                let _ = std::fs::remove_file(done);
            }
            return Err(e);
        }
        written.push(path);
    }
    Ok(written)
}

fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let fail = |e: std::io::Error| Error::Write(path.to_path_buf(), e.to_string());
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(fail)?;
    }
    let partial = path.with_extension("partial");
    std::fs::write(&partial, bytes).map_err(fail)?;
    std::fs::rename(&partial, path).map_err(|e| {
        let _ = std::fs::remove_file(&partial);
        fail(e)
    })
}
