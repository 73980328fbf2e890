//! The s2d converter's cells, built from the primitives with sizes from the design file.

mod bias;
mod cmfb;
mod drivers;
mod followers;
pub mod ota;
mod rows;
pub mod s2d;
mod sinks;
mod top;

use crate::cell::{Cell, Port, Role};
use crate::device::{self, TapKind};
use crate::geom::{nm, Coord, Rect, Transform};
use crate::kit::Kit;
use crate::prim::{self, ArraySpec, Drawn, Joining, MosNets, PairSpec};
use crate::sizes::{Mos, Sizes};
use crate::error::Error;
use std::rc::Rc;

/// Every cell that `build` writes, in order.
pub const CELLS: &[&str] = &["s2d_followers", "s2d_sink_pair", "s2d_sinks", "s2d_fold_pair", "s2d_rdeg", "s2d_rows", "s2d_drivers", "s2d_ota", "s2d_bias", "s2d_cmfb", "s2d"];

pub fn build(kit: &Kit, sizes: &Sizes) -> Result<Vec<Cell>, Error> {
    if sizes.kit != kit.name {
        return Err(Error(format!("the sizes are for kit '{}', not '{}'", sizes.kit, kit.name)));
    }
    sizes.forget_reads();
    let parts: Vec<Rc<Cell>> = vec![
        followers::followers(kit, sizes)?,
        sink_pair(kit, sizes)?,
        sinks::sinks(kit, sizes)?,
        fold_pair(kit, sizes)?,
        rdeg(kit, sizes)?,
        rows::rows(kit, sizes)?,
        drivers::drivers(kit, sizes)?,
        ota::ota(kit, sizes)?,
        bias::bias(kit, sizes)?,
        cmfb::cmfb(kit, sizes)?,
    ]
    .into_iter()
    .map(Rc::new)
    .collect();

    // a size that no drawn cell reads is likely a typo
    let unread = sizes.unread();
    if !unread.is_empty() {
        return Err(Error(format!("s2d: no device uses the sizes {}", unread.join(", "))));
    }
    let converter = top::converter(kit, &parts)?;
    let mut cells: Vec<Cell> = parts.iter().map(|part| part.as_ref().clone()).collect();
    cells.push(converter);
    Ok(cells)
}

/// The size `mos.NAME` and its kit model, with the size named when the kit refuses its flavor or length.
pub(crate) fn fet<'k, 's>(kit: &'k Kit, sizes: &'s Sizes, fet: &str, name: &str) -> Result<(&'s Mos, &'k str), Error> {
    let mos = sizes.mos(name)?;
    let model = kit.mos_model(fet, mos.flavor.as_deref(), mos.l).map_err(|e| Error(format!("mos.{name}: {}", e.0)))?;
    Ok((mos, model))
}

/// The two matched current sinks of the Π degeneration, one centroid pair in a p-tap ring to VSS.
pub fn sink_pair(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let nets = |d: &str, g: &str, s: &str| MosNets { drain: d.into(), gate: g.into(), source: s.into() };
    let sink = sizes.sink();
    let spec = PairSpec {
        model: kit.mos_model("nfet", None, sink.l).map_err(|e| Error(format!("sink: {}", e.0)))?.to_string(),
        w: nm(sink.w),
        l: nm(sink.l),
        units: sink.units,
        a: nets("D1", "G1", "S1"),
        b: nets("D2", "G2", "S2"),
        body: kit.substrate.clone(),
        ring: TapKind::P,
    };
    let (core, drawn) = prim::centroid_pair(kit, "s2d_sink_pair_core", &spec)?;
    let ports = [
        Port::new("D1", Role::Output),
        Port::new("D2", Role::Output),
        Port::new("G1", Role::Input),
        Port::new("G2", Role::Input),
        Port::new("S1", Role::InOut),
        Port::new("S2", Role::InOut),
        Port::new("VSS", Role::Ground),
    ];
    Ok(top("s2d_sink_pair", &ports, core, &drawn))
}

/// The two matched PMOS fold sources that feed IF into the folding nodes, with one gate from the bias
/// block, in an n-tap ring to VDD.
pub fn fold_pair(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let nets = |d: &str| MosNets { drain: d.into(), gate: "G".into(), source: "VDD".into() };
    let fold = sizes.fold();
    let spec = PairSpec {
        model: kit.mos_model("pfet", None, fold.l).map_err(|e| Error(format!("fold: {}", e.0)))?.to_string(),
        w: nm(fold.w),
        l: nm(fold.l),
        units: fold.units,
        a: nets("D1"),
        b: nets("D2"),
        body: "VDD".into(),
        ring: TapKind::N,
    };
    let (core, drawn) = prim::centroid_pair(kit, "s2d_fold_pair_core", &spec)?;
    let ports = [Port::new("D1", Role::Output), Port::new("D2", Role::Output), Port::new("G", Role::Input), Port::new("VDD", Role::Power)];
    Ok(top("s2d_fold_pair", &ports, core, &drawn))
}

/// The degeneration resistor R between X1 and X2, equal poly resistor units in series with dummies.
pub fn rdeg(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let rdeg = sizes.rdeg();
    let units = rdeg.units;
    if units == 0 {
        return Err(Error("rdeg.units must be at least 1".into()));
    }
    let w = nm(rdeg.w);
    let spec = ArraySpec {
        w,
        body: device::poly_length(kit, w, rdeg.ohms / units as f64),
        units,
        joining: Joining::Series,
        ends: ["X1".into(), "X2".into()],
        sub: kit.substrate.clone(),
    };
    let (core, drawn) = prim::resistor_array(kit, "s2d_rdeg_core", &spec)?;
    let ports = [Port::new("X1", Role::InOut), Port::new("X2", Role::InOut), Port::new("VSS", Role::Ground)];
    Ok(top("s2d_rdeg", &ports, core, &drawn))
}

/// A group placed in a parent cell: its drawn box, the inner and outer edges of its ring, and its terminals,
/// all in the parent's coordinates.
pub(crate) struct Placed {
    pub(crate) bbox: Rect,
    pub(crate) ring: (Rect, Rect),
    pub(crate) terminals: Vec<(String, String, Rect)>,
}

impl Placed {
    pub(crate) fn all(&self, net: &str, layer: &str) -> Vec<Rect> {
        self.terminals.iter().filter(|(n, l, _)| n == net && l == layer).map(|(_, _, r)| *r).collect()
    }

    pub(crate) fn one(&self, net: &str, layer: &str) -> Rect {
        self.all(net, layer)[0]
    }
}

/// Places a group with the lower-left corner of its drawn box at (x, y), upside down when `flip` is set.
pub(crate) fn place(core: &mut Cell, name: &str, group: (Cell, Drawn), x: Coord, y: Coord, flip: bool) -> Placed {
    let (mut cell, drawn) = group;
    // the terminals stay on the group as pins, so that a level above can find an inner net's metal
    for (net, layer, rect) in &drawn.terminals {
        cell.pin(net, layer, *rect);
    }
    let bbox = cell.drawn_bbox().unwrap();
    let at = if flip { Transform::mirrored(x - bbox.x0, y + bbox.y1) } else { Transform::shift(x - bbox.x0, y - bbox.y0) };
    core.place(name, Rc::new(cell), at);
    let (inner, outer) = drawn.ring.unwrap();
    Placed {
        bbox: at.apply(&bbox),
        ring: (at.apply(&inner), at.apply(&outer)),
        terminals: drawn.terminals.iter().map(|(net, layer, rect)| (net.clone(), layer.clone(), at.apply(rect))).collect(),
    }
}

/// A top cell around one primitive: the primitive placed at the origin, pins labelled here, and a boundary.
fn top(name: &str, ports: &[Port], core: Cell, drawn: &Drawn) -> Cell {
    let mut cell = Cell::new(name);
    let core = Rc::new(core);
    let bbox = core.drawn_bbox().unwrap();
    let shift = Transform::shift(-bbox.x0, -bbox.y0);
    cell.place("X0", core, shift);
    for port in ports {
        for (net, layer, rect) in drawn.terminals.iter().filter(|(net, _, _)| *net == port.name) {
            cell.pin(net, layer, shift.apply(rect));
        }
    }
    cell.ports = ports.to_vec();
    cell.add("boundary", Rect::new(0, 0, bbox.width(), bbox.height()));
    cell
}
