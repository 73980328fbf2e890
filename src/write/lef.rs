use crate::cell::{Cell, Role};
use crate::geom::{um, Rect};
use crate::kit::Kit;
use crate::error::Error;
use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape};
use std::collections::BTreeMap;

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(decimal(r.x0), decimal(r.y0)), LefPoint::new(decimal(r.x1), decimal(r.y1))))
}

/// An abstract of the cell: CLASS BLOCK, its boundary as SIZE, each port's labelled metal as a pin, and all
/// other metal as obstruction.
pub fn abstract_view(kit: &Kit, cell: &Cell, source: &str) -> Result<String, Error> {
    let bounds = cell.bbox().ok_or_else(|| Error(format!("{} is empty", cell.name)))?;
    let mut mac = LefMacro::new(&cell.name);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    mac.size = Some((decimal(bounds.width()), decimal(bounds.height())));

    for port in &cell.ports {
        let mut layers: BTreeMap<String, Vec<LefGeometry>> = BTreeMap::new();
        for pin in cell.pins.iter().filter(|p| p.net == port.name) {
            let name = kit.layer(&pin.layer).lef.clone().ok_or_else(|| Error(format!("layer {} has no LEF name", pin.layer)))?;
            layers.entry(name).or_default().push(rect(&pin.rect));
        }
        if layers.is_empty() {
            return Err(Error(format!("{}: port {} has no pin shape", cell.name, port.name)));
        }
        let mut pin = LefPin::default();
        pin.name = port.name.clone();
        let (direction, use_) = match port.role {
            Role::Input => (LefPinDirection::Input, LefPinUse::Analog),
            Role::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
            Role::InOut => (LefPinDirection::Inout, LefPinUse::Analog),
            Role::Code => (LefPinDirection::Input, LefPinUse::Signal),
            Role::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Role::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        pin.direction = Some(direction);
        pin.use_ = Some(use_);
        pin.ports = vec![LefPort {
            class: None,
            layers: layers.into_iter().map(|(layer_name, geometries)| LefLayerGeometries { layer_name, geometries, ..Default::default() }).collect(),
        }];
        mac.pins.push(pin);
    }

    let pin_rects: Vec<(&str, Rect)> = cell.pins.iter().map(|p| (p.layer.as_str(), p.rect)).collect();
    let mut obstruction: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for shape in cell.flat_shapes() {
        let Some(name) = kit.layer(&shape.layer).lef.clone() else { continue };
        if pin_rects.iter().any(|(layer, r)| *layer == shape.layer && r.contains(&shape.rect)) {
            continue;
        }
        obstruction.entry(name).or_default().push(shape.rect);
    }
    for (layer_name, mut rects) in obstruction {
        rects.sort();
        rects.dedup();
        mac.obs.push(LefLayerGeometries { layer_name, geometries: rects.iter().map(rect).collect(), ..Default::default() });
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    let text = lib.to_string().map_err(|e| Error(format!("LEF of {}: {e:?}", cell.name)))?;

    // lef21 writes a semicolon after the macro name, which LEF does not allow and lef21's own reader
    // refuses, so it is dropped here
    let written = format!("MACRO {} ; \n", cell.name);
    if !text.contains(&written) {
        return Err(Error(format!("LEF of {}: no line '{}' to mend", cell.name, written.trim_end())));
    }
    let text = text.replacen(&written, &format!("MACRO {}\n", cell.name), 1);
    Ok(super::banner("#", source) + &text)
}

pub fn size_um(cell: &Cell) -> (f64, f64) {
    let b = cell.bbox().unwrap();
    (um(b.width()), um(b.height()))
}
