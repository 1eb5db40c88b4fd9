//! Typed layout primitives for IHP SG13G2 1.2 V CMOS: each writes its SPICE, GDS, LEF and device table.

pub mod array;
pub mod bounds;
pub mod cascode;
pub mod catalogue;
pub mod comparator;
pub mod cell;
pub mod composite;
pub mod diffpair;
pub mod error;
pub mod geom;
pub mod mim;
pub mod mirror;
pub mod mos;
pub mod reference;
pub mod regulated;
pub mod ring;
pub mod row;
pub mod signal_mirror;
pub mod stack;
pub mod tech;
pub mod unit;
pub mod unitrow;
pub mod views;

pub use error::{Error, Result};
