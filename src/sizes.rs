//! Per-kit sizes of a block, read from designs/<block>/<kit>.toml.

use crate::error::Error;
use serde::Deserialize;
use std::cell::RefCell;
use std::collections::{BTreeMap, BTreeSet};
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

/// One MOS device of a drawn cell, repeated `count` times in the netlist.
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

/// The sizes of a block. The drawn cells take each table through its reader, which marks it read, so that a
/// build can refuse a table that no cell took.
#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Sizes {
    pub kit: String,
    sink: Pair,
    fold: Pair,
    rdeg: Rdeg,
    /// Devices by role.
    #[serde(default)]
    mos: BTreeMap<String, Mos>,
    #[serde(default)]
    res: BTreeMap<String, Strip>,
    #[serde(default)]
    cap: BTreeMap<String, Cap>,
    #[serde(skip)]
    read: RefCell<BTreeSet<String>>,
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

    fn mark(&self, key: &str) {
        self.read.borrow_mut().insert(key.to_string());
    }

    pub fn sink(&self) -> &Pair {
        self.mark("sink");
        &self.sink
    }

    pub fn fold(&self) -> &Pair {
        self.mark("fold");
        &self.fold
    }

    pub fn rdeg(&self) -> &Rdeg {
        self.mark("rdeg");
        &self.rdeg
    }

    pub fn mos(&self, name: &str) -> Result<&Mos, Error> {
        let mos = self.mos.get(name).ok_or_else(|| Error(format!("the sizes have no [mos.{name}]")))?;
        self.mark(&format!("mos.{name}"));
        Ok(mos)
    }

    pub fn res(&self, name: &str) -> Result<&Strip, Error> {
        let strip = self.res.get(name).ok_or_else(|| Error(format!("the sizes have no [res.{name}]")))?;
        self.mark(&format!("res.{name}"));
        Ok(strip)
    }

    pub fn cap(&self, name: &str) -> Result<&Cap, Error> {
        let cap = self.cap.get(name).ok_or_else(|| Error(format!("the sizes have no [cap.{name}]")))?;
        self.mark(&format!("cap.{name}"));
        Ok(cap)
    }

    /// Forgets every table read so far, before a build that must read them all.
    pub fn forget_reads(&self) {
        self.read.borrow_mut().clear();
    }

    /// The tables that no reader took since the last `forget_reads`, as sink, fold, rdeg, mos.NAME, res.NAME
    /// and cap.NAME, sorted.
    pub fn unread(&self) -> Vec<String> {
        let mut keys: Vec<String> = ["sink", "fold", "rdeg"].iter().map(|key| key.to_string()).collect();
        keys.extend(self.mos.keys().map(|name| format!("mos.{name}")));
        keys.extend(self.res.keys().map(|name| format!("res.{name}")));
        keys.extend(self.cap.keys().map(|name| format!("cap.{name}")));
        let read = self.read.borrow();
        let mut unread: Vec<String> = keys.into_iter().filter(|key| !read.contains(key)).collect();
        unread.sort();
        unread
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
