//! A block described as kit devices on named nets, with each device's size looked up by its role.

use crate::cell::{Cell, Device, Param, Port};
use crate::device;
use crate::error::Error;
use crate::geom::{nm, um};
use crate::kit::Kit;
use crate::sizes::Sizes;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Fet {
    N,
    P,
}

impl Fet {
    fn key(self) -> &'static str {
        match self {
            Fet::N => "nfet",
            Fet::P => "pfet",
        }
    }
}

pub struct Schematic<'a> {
    kit: &'a Kit,
    sizes: &'a Sizes,
    cell: Cell,
}

impl<'a> Schematic<'a> {
    pub fn new(kit: &'a Kit, sizes: &'a Sizes, name: &str, ports: &[Port]) -> Schematic<'a> {
        let mut cell = Cell::new(name);
        cell.ports = ports.to_vec();
        Schematic { kit, sizes, cell }
    }

    fn push(&mut self, name: String, model: String, nets: &[&str], params: Vec<(String, Param)>) -> Result<(), Error> {
        if self.cell.devices.iter().any(|known| known.name == name) {
            return Err(Error(format!("{}: two devices are named {name}", self.cell.name)));
        }
        let nets = nets.iter().map(|net| net.to_string()).collect();
        self.cell.device(Device { name, model, nets, params, dummy: false });
        Ok(())
    }

    /// `count` equal MOS devices in parallel, named NAME_0, NAME_1 and so on, sized by `mos.SIZE`.
    /// The nets are drain, gate, source and body.
    pub fn mos(&mut self, fet: Fet, name: &str, size: &str, nets: [&str; 4]) -> Result<(), Error> {
        let mos = self.sizes.mos(size)?.clone();
        let model = self.kit.mos_model(fet.key(), mos.flavor.as_deref(), mos.l).map_err(|e| Error(format!("mos.{size} of {name}: {}", e.0)))?;
        self.parallel(model.to_string(), name, mos.w, mos.l, mos.count, nets)
    }

    /// Parallel MOS devices of a size given here, for parts whose sizes a drawn cell shares.
    pub fn fingers(&mut self, fet: Fet, name: &str, w: f64, l: f64, count: usize, nets: [&str; 4]) -> Result<(), Error> {
        let model = self.kit.mos_model(fet.key(), None, l).map_err(|e| Error(format!("{name}: {}", e.0)))?;
        self.parallel(model.to_string(), name, w, l, count, nets)
    }

    fn parallel(&mut self, model: String, name: &str, w: f64, l: f64, count: usize, nets: [&str; 4]) -> Result<(), Error> {
        // Each finger gets the junctions of an outer contacted source or drain. Besides the capacitance, the
        // junction diodes keep the DC solver off false states where a resistor's voltage coefficient lets a
        // node float far above the supply.
        for index in 0..count {
            self.push(format!("{name}_{index}"), model.clone(), &nets, device::mos_params(self.kit, nm(w), nm(l)))?;
        }
        Ok(())
    }

    /// A resistor of `res.SIZE` between two nets: equal poly resistor units in series, their bodies on `sub`.
    pub fn res(&mut self, name: &str, size: &str, ends: [&str; 2], sub: &str) -> Result<(), Error> {
        let strip = self.sizes.res(size)?.clone();
        if strip.parallel == 1 {
            return self.series(name, strip.ohms, strip.w, strip.units, ends, sub);
        }
        for chain in 0..strip.parallel {
            self.series(&format!("{name}_{chain}"), strip.ohms * strip.parallel as f64, strip.w, strip.units, ends, sub)?;
        }
        Ok(())
    }

    /// Equal poly resistor units in series, `ohms` in all; the inner nodes are named NAME_n1, NAME_n2 and so on.
    pub fn series(&mut self, name: &str, ohms: f64, w: f64, units: usize, ends: [&str; 2], sub: &str) -> Result<(), Error> {
        let width = nm(w);
        if !self.kit.resistor.widths.iter().any(|known| nm(*known) == width) {
            return Err(Error(format!("{name}: {w} um is not a width of {}", self.kit.model("res"))));
        }
        let length = device::poly_length(self.kit, width, ohms / units as f64);
        if length < nm(self.kit.resistor.min_body_um) {
            return Err(Error(format!("{name}: a unit of {} um is shorter than the {} um that the extractor accepts", um(length), self.kit.resistor.min_body_um)));
        }
        let node = |k: usize| if k == 0 { ends[0].to_string() } else if k == units { ends[1].to_string() } else { format!("{}_n{k}", name.to_lowercase()) };
        for unit in 0..units {
            let (a, b) = (node(unit), node(unit + 1));
            let params = vec![("l".into(), Param::Num(um(length)))];
            self.push(format!("{name}_{unit}"), device::poly_model(self.kit, width), &[&a, &b, sub], params)?;
        }
        Ok(())
    }

    /// `cap.SIZE` MIM capacitors between a top and a bottom plate net, in that order, which is the order
    /// that netgen takes from the extracted layout.
    pub fn cap(&mut self, name: &str, size: &str, plates: [&str; 2]) -> Result<(), Error> {
        let cap = self.sizes.cap(size)?.clone();
        let model = self.kit.model("mim").to_string();
        for index in 0..cap.count {
            let params = vec![("w".into(), Param::Num(um(nm(cap.w)))), ("l".into(), Param::Num(um(nm(cap.l))))];
            self.push(format!("{name}_{index}"), model.clone(), &plates, params)?;
        }
        Ok(())
    }

    pub fn finish(self) -> Result<Cell, Error> {
        Ok(self.cell)
    }
}
