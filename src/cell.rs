//! A drawn cell: shapes, labelled pins, placed children and the devices they hold.

use crate::error::Error;
use crate::geom::{Rect, Transform};
use std::rc::Rc;

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: String,
    pub rect: Rect,
}

/// What a port carries, which the LEF writes as its direction and use.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    /// analog signal driven from outside
    Input,
    /// analog signal that the cell drives
    Output,
    /// analog node shared both ways, such as a resistor end
    InOut,
    /// logic level, such as a gm code bit
    Code,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub role: Role,
}

impl Port {
    pub fn new(name: &str, role: Role) -> Port {
        Port { name: name.to_string(), role }
    }
}

/// A port's labelled piece of metal in this cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: String,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Param {
    Num(f64),
    Text(String),
}

/// One device instance of a kit model, on this cell's nets.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub nets: Vec<String>,
    pub params: Vec<(String, Param)>,
    pub dummy: bool,
}

/// A placed child. `nets` holds this cell's net on each of the child's ports, in the child's port order. A
/// subcircuit instance is written as one X line of the netlist; any other child had its devices copied into
/// this cell when it was placed.
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub at: Transform,
    pub nets: Vec<String>,
    pub subcircuit: bool,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// Names of inner nets, written on their metal so that they survive extraction; no port is made of them.
    pub labels: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub devices: Vec<Device>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: &str, rect: Rect) -> Rect {
        assert!(!rect.is_empty(), "empty {layer} shape in {}: {rect}", self.name);
        self.shapes.push(Shape { layer: layer.to_string(), rect });
        rect
    }

    pub fn pin(&mut self, net: &str, layer: &str, rect: Rect) {
        self.pins.push(Pin { net: net.to_string(), layer: layer.to_string(), rect });
    }

    pub fn label(&mut self, net: &str, layer: &str, rect: Rect) {
        self.labels.push(Pin { net: net.to_string(), layer: layer.to_string(), rect });
    }

    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|port| port.name.as_str()).collect()
    }

    pub fn device(&mut self, device: Device) {
        self.devices.push(device);
    }

    /// Place a child. Its devices join this cell's netlist under the instance's name; the child is drawn on
    /// this cell's net names, so no renaming is needed.
    pub fn place(&mut self, name: &str, child: Rc<Cell>, at: Transform) {
        for device in &child.devices {
            let mut device = device.clone();
            device.name = format!("{name}_{}", device.name);
            self.devices.push(device);
        }
        let nets = child.ports.iter().map(|port| port.name.clone()).collect();
        self.instances.push(Instance { name: name.to_string(), cell: child, at, nets, subcircuit: false });
    }

    /// Place a child whose ports carry other nets here. `nets` maps the child's ports to this cell's nets, and
    /// every other net of the child takes the instance's name as a prefix, so that two placements stay apart.
    pub fn place_on(&mut self, name: &str, child: Rc<Cell>, at: Transform, nets: &[(&str, &str)]) {
        for device in &child.devices {
            let mut device = device.clone();
            device.name = format!("{name}_{}", device.name);
            for net in device.nets.iter_mut() {
                *net = match nets.iter().find(|(port, _)| *port == net.as_str()) {
                    Some((_, outer)) => outer.to_string(),
                    None => format!("{}_{net}", name.to_lowercase()),
                };
            }
            self.devices.push(device);
        }
        let outer = |port: &str| nets.iter().find(|(known, _)| *known == port).map_or_else(|| format!("{}_{port}", name.to_lowercase()), |(_, net)| net.to_string());
        let nets = child.ports.iter().map(|port| outer(&port.name)).collect();
        self.instances.push(Instance { name: name.to_string(), cell: child, at, nets, subcircuit: false });
    }

    /// Place a child as a subcircuit of its own, with `nets` giving this cell's net on every one of the child's
    /// ports. Its devices stay in the child, and the netlist names the child once.
    pub fn instance(&mut self, name: &str, child: Rc<Cell>, at: Transform, nets: &[(&str, &str)]) -> Result<(), Error> {
        if self.instances.iter().any(|known| known.name == name) {
            return Err(Error(format!("{}: instance {name} is placed twice", self.name)));
        }
        for (port, _) in nets {
            if !child.ports.iter().any(|known| known.name == *port) {
                return Err(Error(format!("{}: {name} of {} has no port {port}", self.name, child.name)));
            }
        }
        let mut joined = Vec::new();
        for port in &child.ports {
            let found: Vec<&str> = nets.iter().filter(|(known, _)| *known == port.name).map(|(_, net)| *net).collect();
            match found.as_slice() {
                [net] if net.is_empty() => return Err(Error(format!("{}: port {} of {name} ({}) is given an empty net", self.name, port.name, child.name))),
                [net] => joined.push(net.to_string()),
                [] => return Err(Error(format!("{}: port {} of {name} ({}) is on no net", self.name, port.name, child.name))),
                _ => return Err(Error(format!("{}: port {} of {name} ({}) is given {} nets", self.name, port.name, child.name, found.len()))),
            }
        }
        self.instances.push(Instance { name: name.to_string(), cell: child, at, nets: joined, subcircuit: true });
        Ok(())
    }

    /// Every shape of the hierarchy in this cell's coordinates.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut out = self.shapes.clone();
        for instance in &self.instances {
            for shape in instance.cell.flat_shapes() {
                out.push(Shape { layer: shape.layer, rect: instance.at.apply(&shape.rect) });
            }
        }
        out
    }

    pub fn flat_on(&self, layer: &str) -> Vec<Rect> {
        self.flat_shapes().into_iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.flat_shapes().iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    /// A cell that is only a schematic so far has no shapes.
    pub fn is_drawn(&self) -> bool {
        !self.shapes.is_empty() || self.instances.iter().any(|instance| instance.cell.is_drawn())
    }

    /// Bounding box of the drawn layers, without the boundary marker.
    pub fn drawn_bbox(&self) -> Option<Rect> {
        self.flat_shapes().iter().filter(|s| s.layer != "boundary").map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    /// Every cell of the hierarchy once, children before parents.
    pub fn hierarchy(&self) -> Vec<&Cell> {
        let mut out: Vec<&Cell> = Vec::new();
        for instance in &self.instances {
            for cell in instance.cell.hierarchy() {
                if !out.iter().any(|known| known.name == cell.name) {
                    out.push(cell);
                }
            }
        }
        out.push(self);
        out
    }
}
