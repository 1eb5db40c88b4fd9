use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum Error {
    UnknownKit(String),
    MissingFile(PathBuf),
    Read(PathBuf, String),
    Parse(PathBuf, String),
    MissingRule(String),
    RuleOffGrid(String, f64),
    MissingLayer(String),
    NotRoutingLayer(String),
    OffGrid { what: String, nm: i64, grid: i64 },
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
            Error::RuleOffGrid(name, value) => write!(f, "rule {name} = {value} um is not a whole number of nm"),
            Error::MissingLayer(name) => write!(f, "layer {name} is not defined by the kit"),
            Error::NotRoutingLayer(name) => write!(f, "layer {name} is not a routing layer in the kit's map"),
            Error::OffGrid { what, nm, grid } => {
                write!(f, "{what} = {} um is off the {} um grid", *nm as f64 / 1000.0, *grid as f64 / 1000.0)
            }
            Error::BelowMinimum { what, value_um, rule, minimum_um } => {
                write!(f, "{what} = {value_um} um is below the kit's minimum {rule} = {minimum_um} um")
            }
            Error::Invalid(why) => write!(f, "{why}"),
            Error::Write(path, why) => write!(f, "cannot write {}: {why}", path.display()),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
