//! Each part of the converter as a schematic of its own, cut from the flat s2d schematic, and the check
//! that a drawn part holds the same devices.
//!
//! A drawn part writes its own netlist from what it draws, and LVS holds the layout to that netlist. This
//! module links that netlist back to the converter: the part's devices, dummies left out, must be exactly
//! the devices of the flat schematic whose names start with the part's prefixes, with the same models,
//! sizes and port nets. The two sides name their inner nets differently, so an inner net is compared by
//! what it touches.

use crate::cell::{Cell, Device, Param, Port, Role};
use crate::error::Error;
use std::collections::{BTreeMap, BTreeSet};

/// A part: the cell's name, the device-name prefixes it takes from the flat schematic, and its ports,
/// each with the flat net that it carries.
#[derive(Clone, Debug)]
pub struct PartSpec {
    pub name: String,
    pub prefixes: Vec<String>,
    pub ports: Vec<(Port, String)>,
}

impl PartSpec {
    /// Ports given as (port, role, flat net).
    pub fn new(name: &str, prefixes: &[&str], ports: &[(&str, Role, &str)]) -> PartSpec {
        PartSpec {
            name: name.to_string(),
            prefixes: prefixes.iter().map(|prefix| prefix.to_string()).collect(),
            ports: ports.iter().map(|(port, role, net)| (Port::new(port, *role), net.to_string())).collect(),
        }
    }

    fn takes(&self, device: &Device) -> bool {
        self.prefixes.iter().any(|prefix| device.name.starts_with(prefix.as_str()))
    }
}

/// The part's devices from the flat schematic, with the port nets renamed to the ports and every other
/// net prefixed with the part's name. A device that reaches a net of another part through no port is an
/// error, since the part would then be cut in the wrong place.
pub fn cut(flat: &Cell, spec: &PartSpec) -> Result<Cell, Error> {
    let taken: Vec<&Device> = flat
        .devices
        .iter()
        .filter(|device| spec.takes(device))
        .collect();
    if taken.is_empty() {
        return Err(Error(format!("{}: no device of the flat schematic starts with {:?}", spec.name, spec.prefixes)));
    }

    let to_port: BTreeMap<&str, &str> = spec.ports.iter().map(|(port, net)| (net.as_str(), port.name.as_str())).collect();
    let outside: BTreeSet<&str> = flat
        .devices
        .iter()
        .filter(|device| !spec.takes(device))
        .flat_map(|device| device.nets.iter().map(String::as_str))
        .chain(flat.ports.iter().map(|port| port.name.as_str()))
        .collect();

    let mut cell = Cell::new(&spec.name);
    cell.ports = spec.ports.iter().map(|(port, _)| port.clone()).collect();
    for device in taken {
        let mut device = device.clone();
        for net in device.nets.iter_mut() {
            if let Some(port) = to_port.get(net.as_str()) {
                *net = port.to_string();
            } else if outside.contains(net.as_str()) {
                return Err(Error(format!("{}: {} reaches {net}, which is outside the part and not a port", spec.name, device.name)));
            } else {
                *net = format!("{}:{net}", spec.name);
            }
        }
        cell.device(device);
    }
    for (port, net) in &spec.ports {
        if !cell.devices.iter().any(|device| device.nets.contains(&port.name)) {
            return Err(Error(format!("{}: port {} (net {net}) reaches no device of the part", spec.name, port.name)));
        }
    }
    Ok(cell)
}

const JUNCTION: &[&str] = &["ad", "as", "pd", "ps"];

/// A device's model and its parameters, without the junction areas and perimeters, which follow from the
/// drawing and which the extractor finds there.
fn kind(device: &Device) -> String {
    let params: Vec<String> = device
        .params
        .iter()
        .filter(|(key, _)| !JUNCTION.contains(&key.as_str()))
        .map(|(key, value)| match value {
            Param::Num(number) => format!("{key}={number:.4}"),
            Param::Text(text) => format!("{key}={text}"),
        })
        .collect();
    format!("{} {}", device.model, params.join(" "))
}

/// The role of each terminal: a MOS device's drain and source are one role, and so are a resistor's ends.
/// A capacitor keeps its plates apart.
fn roles(device: &Device) -> Vec<&'static str> {
    match device.nets.len() {
        4 => vec!["ds", "g", "ds", "b"],
        3 => vec!["end", "end", "sub"],
        2 => vec!["top", "bottom"],
        count => vec!["pin"; count],
    }
}

/// Every inner net named by what it touches: the kinds and roles of all terminals on it, sorted. Two
/// netlists that differ only in how they name their inner nets give the same names here, while a miswired
/// inner net shows up as a name that the other side lacks.
fn inner_names(devices: &[&Device], ports: &BTreeSet<&str>) -> BTreeMap<String, String> {
    let mut touches: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for device in devices {
        for (net, role) in device.nets.iter().zip(roles(device)) {
            if !ports.contains(net.as_str()) {
                touches.entry(net.clone()).or_default().push(format!("{}/{role}", kind(device)));
            }
        }
    }
    touches
        .into_iter()
        .map(|(net, mut list)| {
            list.sort();
            (net, format!("[{}]", list.join(", ")))
        })
        .collect()
}

/// How a device is compared: its kind and its nets, the inner ones by what they touch. The two ends of a
/// resistor and the drain and source of a MOS device are taken in either order.
fn signature(device: &Device, ports: &BTreeSet<&str>, inner: &BTreeMap<String, String>) -> String {
    let name = |net: &String| if ports.contains(net.as_str()) { net.clone() } else { inner[net].clone() };
    let mut nets: Vec<String> = device.nets.iter().map(name).collect();
    if nets.len() == 4 {
        if nets[0] > nets[2] {
            nets.swap(0, 2);
        }
    } else if nets.len() == 3 && nets[0] > nets[1] {
        nets.swap(0, 1);
    }
    format!("{} {}", kind(device), nets.join(" "))
}

fn census(devices: &[&Device], ports: &BTreeSet<&str>) -> BTreeMap<String, usize> {
    let inner = inner_names(devices, ports);
    let mut counts = BTreeMap::new();
    for device in devices {
        *counts.entry(signature(device, ports, &inner)).or_insert(0) += 1;
    }
    counts
}

fn inner_nets(devices: &[&Device], ports: &BTreeSet<&str>) -> usize {
    inner_names(devices, ports).len()
}

/// Whether a drawn part holds the devices of its cut from the flat schematic. The drawn cell's dummies
/// are left out; every port of the cut must be a port of the drawn cell.
pub fn same_devices(drawn: &Cell, cut: &Cell) -> Result<(), Error> {
    let ports: BTreeSet<&str> = cut.ports.iter().map(|port| port.name.as_str()).collect();
    for port in &ports {
        if !drawn.ports.iter().any(|known| known.name == *port) {
            return Err(Error(format!("{}: the drawn cell has no port {port}", drawn.name)));
        }
    }
    let live: Vec<&Device> = drawn.devices.iter().filter(|device| !device.dummy).collect();
    let wanted: Vec<&Device> = cut.devices.iter().collect();
    let (have, want) = (census(&live, &ports), census(&wanted, &ports));
    if have != want {
        let mut lines = Vec::new();
        for key in have.keys().chain(want.keys()).collect::<BTreeSet<_>>() {
            let (h, w) = (have.get(key).copied().unwrap_or(0), want.get(key).copied().unwrap_or(0));
            if h != w {
                lines.push(format!("  {key}: drawn {h}, schematic {w}"));
            }
        }
        return Err(Error(format!("{}: the drawn devices differ from the schematic's\n{}", drawn.name, lines.join("\n"))));
    }
    let (drawn_inner, cut_inner) = (inner_nets(&live, &ports), inner_nets(&wanted, &ports));
    if drawn_inner != cut_inner {
        return Err(Error(format!("{}: {drawn_inner} inner nets drawn, {cut_inner} in the schematic", drawn.name)));
    }
    Ok(())
}
