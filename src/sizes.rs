//! Per-kit sizes of a block, read from designs/<block>/<kit>.toml.

use crate::error::Error;
use serde::Deserialize;
use std::path::Path;

/// A matched MOS pair drawn as two-finger islands of width `w`, `units` islands per device.
#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Pair {
    pub w: f64,
    pub l: f64,
    pub units: usize,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Rdeg {
    pub ohms: f64,
    pub units: usize,
    pub w: f64,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Sizes {
    pub kit: String,
    pub sink: Pair,
    pub fold: Pair,
    pub rdeg: Rdeg,
}

impl Sizes {
    pub fn read(path: &Path) -> Result<Sizes, Error> {
        let text = std::fs::read_to_string(path).map_err(|e| Error(format!("sizes file {}: {e}", path.display())))?;
        Sizes::parse(&text).map_err(|e| Error(format!("sizes file {}: {}", path.display(), e.0)))
    }

    pub fn parse(text: &str) -> Result<Sizes, Error> {
        let sizes: Sizes = toml::from_str(text).map_err(|e| Error(e.to_string().trim_end().to_string()))?;
        for (what, value) in [
            ("sink.w", sizes.sink.w),
            ("sink.l", sizes.sink.l),
            ("fold.w", sizes.fold.w),
            ("fold.l", sizes.fold.l),
            ("rdeg.ohms", sizes.rdeg.ohms),
            ("rdeg.w", sizes.rdeg.w),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(Error(format!("{what} must be a positive number, not {value}")));
            }
        }
        Ok(sizes)
    }
}
