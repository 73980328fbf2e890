//! Per-kit sizes of a block, read from designs/<block>/<kit>.toml.

use crate::error::Error;
use serde::Deserialize;
use std::collections::BTreeMap;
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

/// One MOS device of the converter's schematic, repeated `count` times in the netlist.
#[derive(Debug, Deserialize, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub count: usize,
    /// A device flavor of the kit, such as "lvt"; none is the standard device.
    #[serde(default)]
    pub flavor: Option<String>,
}

/// A resistor of equal poly resistor units of width `w`: `parallel` chains of `units` in series, `ohms` in all.
#[derive(Debug, Deserialize, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Strip {
    pub ohms: f64,
    pub w: f64,
    #[serde(default = "one")]
    pub units: usize,
    #[serde(default = "one")]
    pub parallel: usize,
}

/// A MIM capacitor of `w` by `l` um, repeated `count` times.
#[derive(Debug, Deserialize, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cap {
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub count: usize,
}

fn one() -> usize {
    1
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Sizes {
    pub kit: String,
    pub sink: Pair,
    pub fold: Pair,
    pub rdeg: Rdeg,
    /// Devices of the converter's schematic that no drawn cell holds yet, by role.
    #[serde(default)]
    pub mos: BTreeMap<String, Mos>,
    #[serde(default)]
    pub res: BTreeMap<String, Strip>,
    #[serde(default)]
    pub cap: BTreeMap<String, Cap>,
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
            positive(what, value)?;
        }
        for (name, mos) in &sizes.mos {
            positive(&format!("mos.{name}.w"), mos.w)?;
            positive(&format!("mos.{name}.l"), mos.l)?;
            counted(&format!("mos.{name}.count"), mos.count)?;
        }
        for (name, strip) in &sizes.res {
            positive(&format!("res.{name}.ohms"), strip.ohms)?;
            positive(&format!("res.{name}.w"), strip.w)?;
            counted(&format!("res.{name}.units"), strip.units)?;
            counted(&format!("res.{name}.parallel"), strip.parallel)?;
        }
        for (name, cap) in &sizes.cap {
            positive(&format!("cap.{name}.w"), cap.w)?;
            positive(&format!("cap.{name}.l"), cap.l)?;
            counted(&format!("cap.{name}.count"), cap.count)?;
        }
        Ok(sizes)
    }
}

fn positive(what: &str, value: f64) -> Result<(), Error> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(Error(format!("{what} must be a positive number, not {value}")))
    }
}

fn counted(what: &str, value: usize) -> Result<(), Error> {
    if value > 0 { Ok(()) } else { Err(Error(format!("{what} must be at least 1"))) }
}
