use std::fmt;
use std::path::PathBuf;

use crate::bounds::quote;

#[derive(Debug)]
pub enum Error {
    UnknownKit(String),
    MissingFile(PathBuf),
    Read(PathBuf, String),
    Parse(PathBuf, String),
    MissingRule(String),
    BadRule { name: String, value: String, why: String },
    MissingLayer(String),
    NotRoutingLayer(String),
    OffGrid { what: String, value_um: f64, grid: i64 },
    AboveMaximum { what: String, value: f64, unit: &'static str, maximum: f64 },
    NotAFolder(PathBuf),
    Refused(Vec<String>),
    BelowMinimum { what: String, value_um: f64, rule: String, minimum_um: f64 },
    Invalid(String),
    Write(PathBuf, String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::UnknownKit(kit) => write!(f, "unknown kit '{kit}': gaugecells draws for ihp-sg13g2 only"),
            Error::MissingFile(path) => write!(f, "missing file {}", path.display()),
            Error::Read(path, why) => write!(f, "cannot read {}: {why}", path.display()),
            Error::Parse(path, why) => write!(f, "cannot parse {}: {why}", path.display()),
            Error::MissingRule(name) => write!(f, "rule {name} is not in the kit's rule file"),
            Error::BadRule { name, value, why } => write!(f, "rule {name} = {value} in the kit's rule file {why}"),
            Error::MissingLayer(name) => write!(f, "layer {name} is not defined by the kit"),
            Error::NotRoutingLayer(name) => write!(f, "layer {name} is not a routing layer in the kit's map"),
            Error::OffGrid { what, value_um, grid } => {
                write!(f, "{what} = {} um is off the {} um grid", quote(*value_um), *grid as f64 / 1000.0)
            }
            Error::AboveMaximum { what, value, unit, maximum } => {
                write!(f, "{what} = {}{unit} is above the largest that gaugecells draws, {maximum}{unit}", quote(*value))
            }
            Error::NotAFolder(path) => write!(f, "{} is not a folder", path.display()),
            Error::Refused(lines) => write!(f, "{}", lines.join("\n")),
            Error::BelowMinimum { what, value_um, rule, minimum_um } => {
                write!(f, "{what} = {} um is below the kit's minimum {rule} = {minimum_um} um", quote(*value_um))
            }
            Error::Invalid(why) => write!(f, "{why}"),
            Error::Write(path, why) => write!(f, "cannot write {}: {why}", path.display()),
        }
    }
}

impl Error {
    /// The same refusal with the part of a description that it belongs to named first.
    pub fn of_part(self, part: &str) -> Error {
        match self {
            Error::OffGrid { what, value_um, grid } => Error::OffGrid { what: format!("{part} {what}"), value_um, grid },
            Error::AboveMaximum { what, value, unit, maximum } => {
                Error::AboveMaximum { what: format!("{part} {what}"), value, unit, maximum }
            }
            Error::BelowMinimum { what, value_um, rule, minimum_um } => {
                Error::BelowMinimum { what: format!("{part} {what}"), value_um, rule, minimum_um }
            }
            Error::Invalid(why) => Error::Invalid(format!("{part} {why}")),
            other => other,
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
