//! The two source followers MF1 and MF2, each in its own isolated p-well with its body on its source.

use super::top;
use crate::cell::{Cell, Port, Role};
use crate::device::{self, MosSpec, TapKind};
use crate::error::Error;
use crate::geom::{nm, Coord, Rect, Transform};
use crate::kit::Kit;
use crate::prim::{self, Drawn};
use crate::sizes::Sizes;
use std::rc::Rc;

/// One follower in its p-tap ring, drawn with its island at the origin.
struct Half {
    cell: Cell,
    /// The isolated p-well: the ring's outer edge with the p-tap's spacing to the n-well around it.
    well: Rect,
    terminals: Vec<(String, String, Rect)>,
}

/// MF1 on the left and MF2 mirrored on the right, in one deep n-well with n-well between the two p-wells,
/// inside one n-tap ring to VDD.
pub fn followers(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let (mos, model) = super::fet(kit, sizes, "nfet", "follower")?;
    if mos.count == 0 {
        return Err(Error("mos.follower.count must be at least 1".into()));
    }
    let (w, l) = (nm(mos.w), nm(mos.l));
    let left = half(kit, model, w, l, mos.count, 1);
    let right = half(kit, model, w, l, mos.count, 2);

    // The strip between the wells is the narrowest n-well that holds a tap bar and keeps the two p-tap rings
    // far enough apart that Magic does not join their p-wells across it.
    let apart = kit.rule("pwell.merge_space") + kit.grid_nm - 2 * kit.rule("tap.space_nwell");
    let middle = crate::geom::snap_up(kit.rule("nwell.width").max(device::tap_width(kit) + 2 * kit.rule("nwell.tap_enc")).max(apart), 2 * kit.grid_nm);
    let twice_axis = 2 * left.well.x1 + middle;
    let mirror = |r: &Rect| Rect::new(twice_axis - r.x1, r.y0, twice_axis - r.x0, r.y1);

    // Each follower stays a cell of its own, so that the guard-ring check finds its ring with it. The right
    // one is drawn mirrored rather than placed mirrored, because a placement can only flip about the x axis.
    let mut core = Cell::new("s2d_followers_core");
    let mut drawn = Drawn::default();
    let mut mirrored = Cell::new(&right.cell.name);
    for shape in &right.cell.shapes {
        mirrored.add(&shape.layer, mirror(&shape.rect));
    }
    for device in left.cell.devices.iter().chain(&right.cell.devices) {
        core.device(device.clone());
    }
    for (name, half) in [("MF1", &left.cell), ("MF2", &mirrored)] {
        let mut shapes_only = Cell::new(&half.name);
        shapes_only.shapes = half.shapes.clone();
        core.place(name, Rc::new(shapes_only), Transform::shift(0, 0));
    }
    drawn.terminals.extend(left.terminals);
    drawn.terminals.extend(right.terminals.iter().map(|(net, layer, rect)| (net.clone(), layer.clone(), mirror(rect))));

    let (sides, _) = prim::isolated_wells(&mut core, kit, &[left.well, mirror(&right.well)])?;
    drawn.terminals.push(("VDD".into(), "met1".into(), sides[0]));

    // VDD reaches no device, only the deep n-well and its ring
    let ports = [
        Port::new("D1", Role::Output),
        Port::new("D2", Role::Output),
        Port::new("G1", Role::Input),
        Port::new("G2", Role::Input),
        Port::new("S1", Role::InOut),
        Port::new("S2", Role::InOut),
        Port::new("VDD", Role::Power),
    ];
    Ok(top("s2d_followers", &ports, core, &drawn))
}

/// Follower `side`: one island of `fingers` fingers with the sources at the outer end and the drains
/// towards the middle, in a closed p-tap ring on its source. The sources drop straight onto the ring, the
/// drains join on a short met2 bar across the bottom of the island, and the gate leaves on met2 over its head.
fn half(kit: &Kit, model: &str, w: Coord, l: Coord, fingers: usize, side: usize) -> Half {
    let (drain, gate, source) = (format!("D{side}"), format!("G{side}"), format!("S{side}"));
    let mut cell = Cell::new(&format!("s2d_followers_{side}"));
    let sd: Vec<&str> = (0..=fingers).map(|k| if k % 2 == 0 { source.as_str() } else { drain.as_str() }).collect();
    let landing = 2 * kit.rule("mcon.size") + kit.rule("mcon.space");
    let spec = MosSpec { model, w, l, sd, gate: &gate, body: &source, dummy: false, short_strap: Some((&drain, landing)) };
    let island = device::mos_island(&mut cell, kit, 0, 0, &spec, &format!("MF{side}"));

    // ring, with the island's implant reaching the ring's own
    let gap = kit.rule("tap.space_diff");
    let inner = Rect::new(island.diff.x0 - gap, island.diff.y0 - gap, island.diff.x1 + gap, island.extent.y1 + gap);
    cell.add("nsdm", inner.grow(-kit.rule("implant.diff_enc")));
    let (sides, outer) = device::tap_ring(&mut cell, kit, inner, TapKind::P);
    let well = outer.grow(kit.rule("tap.space_nwell"));

    // sources onto the ring
    for (_, column) in island.columns.iter().filter(|(net, _)| *net == source) {
        cell.add("met1", Rect::new(column.x0, sides[0].y0, column.x1, column.y1));
    }

    // drains joined on met2
    let via = kit.rule("via1.size");
    let mut bar: Option<Rect> = None;
    for (_, column) in island.columns.iter().filter(|(net, _)| *net == drain) {
        let y0 = column.y0 + kit.rule("via1.met1_enc_end");
        let cut = cell.add("via1", Rect::new(column.cx() - via / 2, y0, column.cx() - via / 2 + via, y0 + via));
        bar = Some(bar.map_or(cut, |known| known.union(&cut)));
    }
    let bar = bar.expect("a follower has at least one drain column");
    let bar = cell.add("met2", bar.grow_xy(kit.rule("via1.met2_enc_end"), kit.rule("via1.met2_enc")));

    // gate up to met2
    let pad = island.gate;
    let row = Rect::new(pad.x0 + kit.rule("via1.met1_enc_end"), pad.cy() - via / 2, pad.x1 - kit.rule("via1.met1_enc_end"), pad.cy() - via / 2 + via);
    let cuts = device::cut_array(row, via, kit.rule("via1.space"));
    let span = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    for cut in cuts {
        cell.add("via1", cut);
    }
    let gate_pad = cell.add("met2", span.grow_xy(kit.rule("via1.met2_enc_end"), kit.rule("via1.met2_enc")));

    let terminals = vec![(drain.clone(), "met2".into(), bar), (gate.clone(), "met2".into(), gate_pad), (source.clone(), "met1".into(), sides[0])];
    Half { cell, well, terminals }
}
