//! Process data, read from kits/*.toml and built into the binary.

use crate::geom::{nm, Coord};
use crate::error::Error;
use serde::Deserialize;
use std::collections::BTreeMap;

const KITS: &[(&str, &str)] = &[("sky130", include_str!("../kits/sky130.toml"))];

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct LayerSpec {
    pub gds: (i16, i16),
    #[serde(default)]
    pub label: Option<(i16, i16)>,
    #[serde(default)]
    pub pin: Option<(i16, i16)>,
    #[serde(default)]
    pub lef: Option<String>,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct ResistorData {
    pub widths: Vec<f64>,
    pub sheet_ohms: f64,
    pub dl_um: f64,
    pub dw_um: f64,
    pub head_num: f64,
    pub head_w_um: f64,
    pub heads: u32,
    pub crowding: f64,
    pub crowding_below_um: f64,
    pub head_len_um: f64,
    pub contact_len_um: f64,
    pub min_body_um: f64,
    pub body_tc1: f64,
    pub body_tc1_per_sheet_ohm: f64,
    pub body_tc2: f64,
    pub head_tc1: f64,
    pub head_tc2: f64,
    pub tc_nominal_c: f64,
}

impl ResistorData {
    /// Width of the model's body at a drawn width, with the narrowing of a strip below the crowding width.
    pub fn effective_width_um(&self, w_um: f64) -> f64 {
        w_um - self.dw_um - self.crowding * (self.crowding_below_um - w_um).max(0.0)
    }

    /// All head resistors of one strip together.
    pub fn head_ohms(&self, w_um: f64) -> f64 {
        self.heads as f64 * self.head_num / (self.effective_width_um(w_um) + self.head_w_um)
    }

    /// Body of one strip with a marker of length `l_um` on a given sheet resistance.
    pub fn body_ohms(&self, w_um: f64, l_um: f64, sheet_ohms: f64) -> f64 {
        sheet_ohms * (l_um - self.dl_um) / self.effective_width_um(w_um)
    }
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
    pub grid_nm: Coord,
    pub substrate: String,
    pub layers: BTreeMap<String, LayerSpec>,
    pub models: BTreeMap<String, String>,
    /// Shortest drawn gate of each MOS model key, in um.
    #[serde(default)]
    pub mos_min_l: BTreeMap<String, f64>,
    /// Threshold implant layer over the gates of a MOS model key, such as LVTN for the lvt pfet.
    #[serde(default)]
    pub vt_implants: BTreeMap<String, String>,
    pub resistor: ResistorData,
    rules: BTreeMap<String, f64>,
}

/// Layers and models that the drawing code reads; a kit file must give all of them.
const NEEDED_LAYERS: &[&str] = &[
    "nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "nsdm", "psdm",
    "npc", "rpm", "polyres", "boundary", "via3", "met4", "capm",
];
const NEEDED_MODELS: &[&str] = &["nfet", "pfet", "res", "mim"];

/// Rules that the device code and the primitives read; a kit file must give all of them.
const NEEDED_RULES: &[&str] = &[
    "diff.width", "diff.space", "poly.width", "poly.space", "poly.endcap", "licon.size", "licon.space",
    "licon.diff_enc", "licon.diff_enc_end", "licon.tap_enc_end", "licon.poly_enc", "licon.poly_enc_end",
    "licon.gate_space", "licon.poly_space_diff", "npc.licon_enc", "npc.space_gate", "li.width", "li.space",
    "li.licon_enc_end", "mcon.size", "mcon.space", "met1.width", "met1.space", "met1.mcon_enc", "met1.mcon_enc_end",
    "via1.size", "via1.space", "via1.met1_enc", "via1.met1_enc_end", "via1.met2_enc", "via1.met2_enc_end",
    "met2.width", "met2.space", "via2.size", "via2.space", "via2.met2_enc", "via2.met2_enc_end", "via2.met3_enc",
    "met3.width", "met3.space", "implant.diff_enc", "implant.width", "nwell.tap_enc", "nwell.space_ptap",
    "rpoly.space_diff", "rpoly.space", "rpoly.implant_enc", "rpoly.npc_enc", "rpoly.rpm_enc", "rpoly.slot_border", "rpoly.slot_width",
    "rpoly.slot_space", "rpoly.slot_space_long", "npc.space", "via3.size", "via3.space", "via3.met3_enc",
    "via3.met3_enc_end", "via3.met4_enc", "met4.width", "met4.space", "capm.width", "capm.space", "capm.met3_enc",
    "capm.via3_enc", "capm.space_via3", "capm.space_via2", "capm.space_met3", "lvtn.width", "lvtn.space",
    "lvtn.gate_enc", "lvtn.space_fet",
];

impl Kit {
    pub fn names() -> Vec<&'static str> {
        KITS.iter().map(|(name, _)| *name).collect()
    }

    pub fn load(name: &str) -> Result<Kit, Error> {
        let text = KITS
            .iter()
            .find(|(known, _)| *known == name)
            .map(|(_, text)| *text)
            .ok_or_else(|| Error(format!("unknown kit '{name}' (known: {})", Kit::names().join(", "))))?;
        Kit::parse(text)
    }

    pub fn parse(text: &str) -> Result<Kit, Error> {
        let kit: Kit = toml::from_str(text).map_err(|e| Error(format!("kit data: {e}")))?;
        for layer in NEEDED_LAYERS {
            if !kit.layers.contains_key(*layer) {
                return Err(Error(format!("kit {}: layer '{layer}' is missing", kit.name)));
            }
        }
        for model in NEEDED_MODELS {
            if !kit.models.contains_key(*model) {
                return Err(Error(format!("kit {}: model '{model}' is missing", kit.name)));
            }
        }
        for (key, layer) in &kit.vt_implants {
            if !kit.models.contains_key(key) || !kit.layers.contains_key(layer) {
                return Err(Error(format!("kit {}: threshold implant {key} = '{layer}' names no model or no layer", kit.name)));
            }
        }
        for rule in NEEDED_RULES {
            if !kit.rules.contains_key(*rule) {
                return Err(Error(format!("kit {}: rule '{rule}' is missing", kit.name)));
            }
        }
        Ok(kit)
    }

    /// A design rule in nanometres. Names come from the NEEDED_RULES list, which load() checks.
    pub fn rule(&self, name: &str) -> Coord {
        match self.rules.get(name) {
            Some(value) => nm(*value),
            None => panic!("rule '{name}' is read but not in NEEDED_RULES"),
        }
    }

    /// An area rule in square micrometres.
    pub fn area_rule(&self, name: &str) -> f64 {
        self.rules[name]
    }

    pub fn layer(&self, name: &str) -> &LayerSpec {
        match self.layers.get(name) {
            Some(spec) => spec,
            None => panic!("layer '{name}' is drawn but not in NEEDED_LAYERS"),
        }
    }

    pub fn model(&self, key: &str) -> &str {
        &self.models[key]
    }

    /// The threshold implant layer that a MOS model's gates need, if any.
    pub fn vt_implant(&self, model: &str) -> Option<&str> {
        let key = self.models.iter().find(|(_, name)| name.as_str() == model).map(|(key, _)| key)?;
        self.vt_implants.get(key).map(String::as_str)
    }

    /// Model key of an `nfet` or `pfet` of a flavor such as "lvt"; no flavor is the kit's standard device.
    pub fn mos_key(&self, fet: &str, flavor: Option<&str>) -> Result<String, Error> {
        let Some(flavor) = flavor else { return Ok(fet.to_string()) };
        let key = format!("{fet}_{flavor}");
        if self.models.contains_key(&key) {
            return Ok(key);
        }
        let flavored: Vec<&str> = self
            .models
            .keys()
            .filter(|known| known.starts_with("nfet_") || known.starts_with("pfet_"))
            .map(|known| known.as_str())
            .collect();
        let known = if flavored.is_empty() { "none".to_string() } else { flavored.join(", ") };
        if flavored.iter().any(|known| known.split_once('_').map(|(_, other)| other) == Some(flavor)) {
            Err(Error(format!("kit {} has no {fet} of flavor '{flavor}' (flavored models: {known})", self.name)))
        } else {
            Err(Error(format!("'{flavor}' is not a MOS flavor of kit {} (flavored models: {known})", self.name)))
        }
    }

    /// Model of a MOS device, checked against the shortest gate that the kit's model bins cover.
    pub fn mos_model(&self, fet: &str, flavor: Option<&str>, l_um: f64) -> Result<&str, Error> {
        let key = self.mos_key(fet, flavor)?;
        let model = self.model(&key);
        if let Some(shortest) = self.mos_min_l.get(&key) {
            if nm(l_um) < nm(*shortest) {
                return Err(Error(format!("L of {l_um} um is below the {shortest} um minimum of {model}")));
            }
        }
        Ok(model)
    }

    pub fn snap(&self, value: Coord) -> Coord {
        crate::geom::snap_up(value, self.grid_nm)
    }
}
