use crate::error::{Error, Result};

/// The largest finger width, gate length, rail and ring width that gaugecells draws, in um.
pub const MAX_LENGTH_UM: f64 = 100.0;
pub const MAX_FINGERS: u32 = 256;
/// Units of one cell, over all its outputs and rows.
pub const MAX_UNITS: u64 = 4096;
/// Sites along either side of an array.
pub const MAX_SITES: u32 = 101;
/// Dummy fingers at a row's end, or rings of dummy units around an array.
pub const MAX_DUMMIES: u32 = 16;
/// Gate width of one cell in um, over all its units.
pub const MAX_GATE_WIDTH_UM: f64 = 20000.0;
/// A length rule of the kit that the crate reads, in um, and the square of it for an area rule.
/// The kit's own are below 1 um, and the bound keeps every length in nm far from overflow.
pub const MAX_RULE_UM: f64 = 100.0;

/// A value from a description as its writer would read it. Rust prints every digit of a large
/// float, so 1e30 would read as a number of 31 digits.
pub fn quote(value: f64) -> String {
    let size = value.abs();
    if size >= 1e16 || (size > 0.0 && size < 1e-6) {
        format!("{value:e}")
    } else {
        format!("{value}")
    }
}

/// A value that TOML reads as nan or inf is refused, quoted as TOML writes it, where Rust would
/// print NaN.
pub fn number(what: &str, value: f64) -> Result<()> {
    if value.is_nan() {
        return Err(Error::Invalid(format!("{what} = nan is not a number")));
    }
    if value.is_infinite() {
        return Err(Error::Invalid(format!("{what} = {value} is not a number")));
    }
    Ok(())
}

/// A length from a description, refused above the bound before anything is drawn.
pub fn length(what: &str, um: f64) -> Result<()> {
    if um > MAX_LENGTH_UM {
        return Err(Error::AboveMaximum { what: what.to_string(), value: um, unit: " um", maximum: MAX_LENGTH_UM });
    }
    Ok(())
}

pub fn count(what: &str, value: u32, maximum: u32) -> Result<()> {
    if value > maximum {
        return Err(Error::AboveMaximum { what: what.to_string(), value: value as f64, unit: "", maximum: maximum as f64 });
    }
    Ok(())
}

/// The units of a cell, each of `unit_width_um` of gate: their number and their gate width.
pub fn units(counts: &[u32], unit_width_um: f64) -> Result<()> {
    let total: u64 = counts.iter().map(|&c| c as u64).sum();
    if total > MAX_UNITS {
        return Err(Error::AboveMaximum { what: "units".to_string(), value: total as f64, unit: "", maximum: MAX_UNITS as f64 });
    }
    let width = total as f64 * unit_width_um;
    if width > MAX_GATE_WIDTH_UM {
        return Err(Error::AboveMaximum { what: "gate width".to_string(), value: width, unit: " um", maximum: MAX_GATE_WIDTH_UM });
    }
    Ok(())
}
