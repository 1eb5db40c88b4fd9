use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::cell::{check_name, Cell};
use crate::error::{Error, Result};
use crate::tech::Tech;
use crate::array::CentroidArray;
use crate::cascode::WideSwingCascode;
use crate::comparator::{ComparatorBank, CurrentComparator};
use crate::diffpair::DiffPair;
use crate::mirror::Mirror;
use crate::reference::CascodedReference;
use crate::regulated::RegulatedCascode;
use crate::signal_mirror::SignalMirror;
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
    CurrentComparator(CurrentComparator),
    CascodedReference(CascodedReference),
    ComparatorBank(ComparatorBank),
    SignalMirror(SignalMirror),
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
            Primitive::CurrentComparator(comparator) => comparator.build(name, tech),
            Primitive::CascodedReference(reference) => reference.build(name, tech),
            Primitive::SignalMirror(mirror) => mirror.build(name, tech),
            Primitive::ComparatorBank(bank) => {
                Err(Error::Invalid(format!("the bank {name} is built from its comparator {}, not alone", bank.comparator)))
            }
        }
    }

    /// Builds the primitive, taking a bank's comparator from the cells built before it. `banks`
    /// names every bank of the catalogue, which no bank may hold.
    pub fn build_with(&self, name: &str, tech: &Tech, built: &[Cell], banks: &[String]) -> Result<Cell> {
        match self {
            Primitive::ComparatorBank(bank) => {
                if banks.contains(&bank.comparator) {
                    return Err(Error::Invalid(format!(
                        "the comparator {} is a bank of comparators, not a current comparator",
                        bank.comparator
                    )));
                }
                let comparator = built
                    .iter()
                    .find(|c| c.name == bank.comparator)
                    .ok_or_else(|| Error::Invalid(format!("the comparator {} is not a built cell of the catalogue", bank.comparator)))?;
                bank.build(name, tech, comparator)
            }
            _ => self.build(name, tech),
        }
    }
}

pub fn read(dir: &Path) -> Result<Vec<(String, Primitive)>> {
    if !dir.exists() {
        return Err(Error::MissingFile(dir.to_path_buf()));
    }
    if !dir.is_dir() {
        return Err(Error::NotAFolder(dir.to_path_buf()));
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
    let mut refused = Vec::new();
    for file in files {
        let name = file.file_stem().and_then(|s| s.to_str()).unwrap_or("").to_string();
        let read = || -> Result<Primitive> {
            check_name("cell", &name)?;
            if name.ends_with(PCELL_SUFFIX) {
                return Err(Error::Invalid(format!("cell names ending in {PCELL_SUFFIX} are kept for the PCell wrappers")));
            }
            let text = std::fs::read_to_string(&file).map_err(|e| Error::Read(file.clone(), e.to_string()))?;
            toml::from_str(&text).map_err(|e| Error::Parse(file.clone(), e.to_string()))
        };
        match read() {
            Ok(primitive) => cells.push((name, primitive)),
            Err(e) => refused.push(format!("{}: {e}", file.display())),
        }
    }
    if !refused.is_empty() {
        return Err(Error::Refused(refused));
    }
    Ok(cells)
}

/// The wrappers that the PCell check writes take the cell's name with this suffix.
pub const PCELL_SUFFIX: &str = "_pcell";

/// Every view of one cell, by path under the output folder.
pub fn views(cell: &Cell, tech: &Tech) -> Result<Vec<(PathBuf, Vec<u8>)>> {
    let name = &cell.name;
    let metal = vec![
        ("Metal1".to_string(), tech.routing_layer("Metal1")?),
        ("Metal2".to_string(), tech.routing_layer("Metal2")?),
        ("Metal3".to_string(), tech.routing_layer("Metal3")?),
        ("Metal4".to_string(), tech.routing_layer("Metal4")?),
        ("Metal5".to_string(), tech.routing_layer("Metal5")?),
        ("TopMetal1".to_string(), tech.routing_layer("TopMetal1")?),
    ];
    Ok(vec![
        (PathBuf::from(format!("gds/{name}.gds")), views::gds::write(cell)?),
        (PathBuf::from(format!("spice/{name}.spice")), views::spice::write(cell).into_bytes()),
        (PathBuf::from(format!("lef/{name}.lef")), views::lef::write(cell, &metal)?.into_bytes()),
        (PathBuf::from(format!("place/{name}.csv")), views::place::write(cell).into_bytes()),
        (PathBuf::from(format!("cores/{name}.csv")), views::place::cores(cell).into_bytes()),
    ])
}

/// Names of the cell and of every cell below it, each once, leaving out the catalogue cells that it
/// places unchanged, which are theirs.
fn structures(cell: &Cell, others: &[&Cell], found: &mut Vec<String>) {
    if !found.contains(&cell.name) {
        found.push(cell.name.clone());
    }
    for instance in &cell.instances {
        if !others.iter().any(|other| **other == instance.cell) {
            structures(&instance.cell, others, found);
        }
    }
}

/// Two cells that write GDS structures or subcircuits of one name, compared without case as
/// SPICE and netgen compare them.
fn collisions(cells: &[Cell]) -> Vec<String> {
    let mut owners: BTreeMap<String, (String, String)> = BTreeMap::new();
    let mut found = Vec::new();
    for cell in cells {
        let others: Vec<&Cell> = cells.iter().filter(|other| other.name != cell.name).collect();
        let mut names = Vec::new();
        structures(cell, &others, &mut names);
        for structure in names {
            let key = structure.to_ascii_lowercase();
            match owners.get(&key) {
                Some((owner, theirs)) if owner != &cell.name && theirs == &structure => {
                    found.push(format!("cells {owner} and {} both write a structure named {structure}", cell.name))
                }
                Some((owner, theirs)) if owner != &cell.name => {
                    found.push(format!("cells {owner} and {} write the structures {theirs} and {structure}, which differ only in case", cell.name))
                }
                Some(_) => {}
                None => {
                    owners.insert(key, (cell.name.clone(), structure));
                }
            }
        }
    }
    found
}

/// Every described cell that builds, banks after the cells they hold, and a line for each refusal.
fn build_each(tech: &Tech, descriptions: Vec<(String, Primitive)>) -> (Vec<Cell>, Vec<String>) {
    let mut cells = Vec::new();
    let mut refused = Vec::new();
    let (banks, rest): (Vec<_>, Vec<_>) = descriptions.into_iter().partition(|(_, p)| matches!(p, Primitive::ComparatorBank(_)));
    let bank_names: Vec<String> = banks.iter().map(|(name, _)| name.clone()).collect();
    let mut refused_names = Vec::new();
    for (name, primitive) in rest.into_iter().chain(banks) {
        if let Primitive::ComparatorBank(bank) = &primitive {
            if refused_names.contains(&bank.comparator) {
                refused.push(format!("cell {name}: its comparator {} is refused above", bank.comparator));
                continue;
            }
        }
        match primitive.build_with(&name, tech, &cells, &bank_names) {
            Ok(cell) => cells.push(cell),
            Err(e) => {
                refused.push(format!("cell {name}: {e}"));
                refused_names.push(name);
            }
        }
    }
    (cells, refused)
}

/// Every cell of a catalogue folder, built as `build` builds them, without writing views.
pub fn cells(tech: &Tech, cells_dir: &Path) -> Result<Vec<Cell>> {
    let (cells, refused) = build_each(tech, read(cells_dir)?);
    if refused.is_empty() {
        Ok(cells)
    } else {
        Err(Error::Refused(refused))
    }
}

/// Builds every cell before writing any file. A refused cell, a clash of names or a failed write
/// leaves the output folder as it was, and the error says so.
pub fn build(tech: &Tech, cells_dir: &Path, out: &Path) -> Result<Vec<PathBuf>> {
    let unchanged = format!("nothing under {} was changed", out.display());
    let refuse = |mut lines: Vec<String>| {
        lines.push(unchanged.clone());
        Error::Refused(lines)
    };
    let descriptions = read(cells_dir).map_err(|e| refuse(vec![e.to_string()]))?;
    let (cells, mut refused) = build_each(tech, descriptions);
    refused.extend(collisions(&cells));
    if !refused.is_empty() {
        return Err(refuse(refused));
    }
    let mut files = Vec::new();
    for cell in &cells {
        files.extend(views(cell, tech).map_err(|e| refuse(vec![format!("cell {}: {e}", cell.name)]))?);
    }
    commit(out, &files).map_err(|e| refuse(vec![e.to_string()]))
}

/// A file moved into place, and where the file it replaced waits until all are in.
struct Moved {
    target: PathBuf,
    replaced: Option<PathBuf>,
}

/// Writes every view into a staging folder inside `out`, then moves them into place one by one,
/// keeping each file it replaces until the last is in. On any failure it moves everything back.
fn commit(out: &Path, files: &[(PathBuf, Vec<u8>)]) -> Result<Vec<PathBuf>> {
    let fail = |path: &Path, e: std::io::Error| Error::Write(path.to_path_buf(), e.to_string());
    let out_existed = out.exists();
    std::fs::create_dir_all(out).map_err(|e| fail(out, e))?;
    let staging = out.join(format!(".staging-{}", std::process::id()));
    let (new, old) = (staging.join("new"), staging.join("old"));
    let mut created: Vec<PathBuf> = Vec::new();
    let result = (|| -> Result<Vec<PathBuf>> {
        // STAGE
        for (relative, bytes) in files {
            let path = new.join(relative);
            if let Some(parent) = path.parent() {
                std::fs::create_dir_all(parent).map_err(|e| fail(parent, e))?;
            }
            std::fs::write(&path, bytes).map_err(|e| fail(&path, e))?;
        }
        // MOVE INTO PLACE
        let mut moved: Vec<Moved> = Vec::new();
        for (relative, _) in files {
            let target = out.join(relative);
            let step = (|| -> Result<Moved> {
                if let Some(parent) = target.parent() {
                    if !parent.exists() {
                        std::fs::create_dir_all(parent).map_err(|e| fail(parent, e))?;
                        created.push(parent.to_path_buf());
                    }
                }
                let replaced = if target.exists() {
                    let keep = old.join(relative);
                    if let Some(parent) = keep.parent() {
                        std::fs::create_dir_all(parent).map_err(|e| fail(parent, e))?;
                    }
                    std::fs::rename(&target, &keep).map_err(|e| fail(&target, e))?;
                    Some(keep)
                } else {
                    None
                };
                if let Err(e) = std::fs::rename(new.join(relative), &target) {
                    if let Some(keep) = &replaced {
                        let _ = std::fs::rename(keep, &target);
                    }
                    return Err(fail(&target, e));
                }
                Ok(Moved { target: target.clone(), replaced })
            })();
            match step {
                Ok(done) => moved.push(done),
                Err(e) => {
                    for done in moved.iter().rev() {
                        let _ = std::fs::remove_file(&done.target);
                        if let Some(keep) = &done.replaced {
                            let _ = std::fs::rename(keep, &done.target);
                        }
                    }
                    return Err(e);
                }
            }
        }
        Ok(moved.into_iter().map(|m| m.target).collect())
    })();
    let _ = std::fs::remove_dir_all(&staging);
    if result.is_err() {
        for folder in created.iter().rev() {
            let _ = std::fs::remove_dir(folder);
        }
        if !out_existed {
            let _ = std::fs::remove_dir(out);
        }
    }
    result
}
