//! The two-stage Miller amplifier, drawn for a size role: "ota" for the followers' OTAs, "boost" for the
//! sinks' boost amplifiers. The input pair sits on the left and its gate tracks end at the left edge, so the
//! INN input stays short. The nets between the groups run on met3 buses in a channel right of the pair, and
//! beyond the channel the NMOS row (mirror and second stage) and the PMOS row (tail and load) sit above the
//! nulling resistor and the Miller capacitor.

use super::place;
use crate::cell::{Cell, Port, Role};
use crate::device::{self, TapKind};
use crate::error::Error;
use crate::geom::{nm, Coord, Rect};
use crate::kit::Kit;
use crate::prim::{self, ArraySpec, Drawn, Joining, MosNets, RowSpec, Slot};
use crate::sizes::Sizes;

// Groups sit 1.4 um apart, which clears the 1.27 um between n-wells on different nets (nwell.2a) when the
// pair's well is on its tail.
const GROUP_GAP: Coord = 1400;
const CHANNEL_GAP: Coord = 600;
const BUS_WIDTH: Coord = 400;
const BUS_PITCH: Coord = 800;
const STRAP_WIDTH: Coord = 400;

/// Body of a PMOS input pair: its own well tied to the tail, or the n-well on VDD. The lvt pairs sit on
/// VDD, because the body effect then raises their threshold at a low input, where their drains at the
/// mirror's VGS would otherwise leave them in triode.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Well {
    Tail,
    Supply,
}

/// The follower OTA of the converter, placed twice (OTA1 and OTA2).
pub fn ota(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    two_stage(kit, sizes, "s2d_ota", "ota", Well::Supply)
}

pub fn ports() -> Vec<Port> {
    vec![
        Port::new("INP", Role::Input),
        Port::new("INN", Role::Input),
        Port::new("OUT", Role::Output),
        Port::new("VBP", Role::Input),
        Port::new("VDD", Role::Power),
        Port::new("VSS", Role::Ground),
    ]
}

fn nets(drain: &str, gate: &str, source: &str) -> MosNets {
    MosNets { drain: drain.into(), gate: gate.into(), source: source.into() }
}

/// The amplifier of a size role, with its input pair's body on VDD or on its own tail.
pub fn two_stage(kit: &Kit, sizes: &Sizes, name: &str, role: &str, well: Well) -> Result<Cell, Error> {
    let size = |part: &str, fet: &str| super::fet(kit, sizes, fet, &format!("{role}_{part}"));
    let ((tail, pfet), (input, pair_model), (mirror, nfet)) = (size("tail", "pfet")?, size("in", "pfet")?, size("mirror", "nfet")?);
    let ((stage, _), (load, _)) = (size("stage", "nfet")?, size("load", "pfet")?);
    if nm(tail.l) != nm(load.l) || tail.flavor != load.flavor {
        return Err(Error(format!("{name}: the tail and the load share one row and need one model and length")));
    }
    if nm(mirror.l) != nm(stage.l) || mirror.flavor != stage.flavor {
        return Err(Error(format!("{name}: the mirror and the second stage share one row and need one model and length")));
    }
    let body = match well {
        Well::Supply => "VDD",
        Well::Tail => "tail",
    };
    let mut core = Cell::new(&format!("{name}_core"));

    // NMOS mirror with the second stage split around it
    let mut devices = Vec::new();
    let stage_nets = || (nm(stage.w), nets("OUT", "first", "VSS"));
    for _ in 0..stage.count - stage.count / 2 {
        devices.push(stage_nets());
    }
    for _ in 0..mirror.count {
        devices.push((nm(mirror.w), nets("first", "diode", "VSS")));
        devices.push((nm(mirror.w), nets("diode", "diode", "VSS")));
    }
    for _ in 0..stage.count / 2 {
        devices.push(stage_nets());
    }
    let nrow = RowSpec {
        model: nfet.to_string(),
        l: nm(mirror.l),
        devices,
        body: "VSS".into(),
        ring: TapKind::P,
    };

    // PMOS tail with the load split around it
    let mut devices = Vec::new();
    for _ in 0..load.count - load.count / 2 {
        devices.push((nm(load.w), nets("OUT", "VBP", "VDD")));
    }
    for _ in 0..tail.count {
        devices.push((nm(tail.w), nets("tail", "VBP", "VDD")));
    }
    for _ in 0..load.count / 2 {
        devices.push((nm(load.w), nets("OUT", "VBP", "VDD")));
    }
    let prow = RowSpec { model: pfet.to_string(), l: nm(tail.l), devices, body: "VDD".into(), ring: TapKind::N };

    // input pair, ABBA where it has more than one device a side
    let devices = prim::row_pattern(input.count)
        .into_iter()
        .map(|slot| match slot {
            Slot::A => (nm(input.w), nets("first", "INP", "tail")),
            _ => (nm(input.w), nets("diode", "INN", "tail")),
        })
        .collect();
    let pair = RowSpec {
        model: pair_model.to_string(),
        l: nm(input.l),
        devices,
        body: body.into(),
        ring: TapKind::N,
    };

    let strip = sizes.res(&format!("{role}_rz"))?;
    if strip.parallel != 1 {
        return Err(Error(format!("{name}: the nulling resistor is drawn as one series chain, not {} in parallel", strip.parallel)));
    }
    let w = nm(strip.w);
    let rz = ArraySpec {
        w,
        body: device::poly_length(kit, w, strip.ohms / strip.units as f64),
        units: strip.units,
        joining: Joining::Series,
        ends: ["first".into(), "zero".into()],
        sub: "VSS".into(),
    };
    let cap = sizes.cap(&format!("{role}_cc"))?;
    if cap.count != 1 {
        return Err(Error(format!("{name}: the Miller capacitor is drawn as one MIM, not {}", cap.count)));
    }

    // the pair on the left, the channel, then the resistor and the capacitor with the two rows above them
    let buses = ["tail", "diode", "OUT", "first"];
    let pair = place(&mut core, "PAIR", prim::mirror(kit, &format!("{name}_pair"), &pair)?, 0, 0, false);
    let channel_x = pair.bbox.x1 + CHANNEL_GAP;
    let bus_x = |net: &str| channel_x + buses.iter().position(|bus| *bus == net).unwrap() as Coord * BUS_PITCH;
    let right_x = bus_x("first") + BUS_WIDTH + CHANNEL_GAP;
    let rz = place(&mut core, "RZ", prim::resistor_array(kit, &format!("{name}_rz"), &rz)?, right_x, 0, false);
    let enc = kit.rule("capm.met3_enc");
    let mim = device::mim_cap(&mut core, kit, rz.bbox.x1 + GROUP_GAP + enc, enc, nm(cap.w), nm(cap.l), ["OUT", "zero"], "CC");
    let above = rz.bbox.y1.max(mim.bottom.y1) + GROUP_GAP;
    let nrow = place(&mut core, "NROW", prim::mirror(kit, &format!("{name}_nrow"), &nrow)?, right_x, above, false);
    let prow = place(&mut core, "PROW", prim::mirror(kit, &format!("{name}_prow"), &prow)?, right_x, nrow.bbox.y1 + GROUP_GAP, false);

    // zero: resistor head over to the bottom plate
    let head = rz.one("zero", "met1");
    let pad = device::via_stack(&mut core, kit, head, "met1", "met3");
    core.add("met3", Rect::new(pad.x0, pad.cy() - STRAP_WIDTH / 2, mim.bottom.x0 + STRAP_WIDTH, pad.cy() + STRAP_WIDTH / 2));

    // every net between groups lands on its bus, from either side
    let mut spans: Vec<(&str, Coord, Coord)> = Vec::new();
    let mut land = |core: &mut Cell, net: &str, track: Rect| {
        let x = bus_x(net);
        let reach = if track.x1 <= x { Rect::new(track.x1 - 10, track.y0, x + BUS_WIDTH, track.y1) } else { Rect::new(x, track.y0, track.x0 + 10, track.y1) };
        core.add("met2", reach);
        device::via_stack(core, kit, Rect::new(x, track.y0, x + BUS_WIDTH, track.y1), "met2", "met3");
        spans.push((buses.iter().find(|bus| **bus == net).unwrap(), track.y0, track.y1));
    };
    for group in [&pair, &nrow, &prow] {
        for (net, layer, track) in &group.terminals {
            if layer == "met2" && buses.contains(&net.as_str()) {
                land(&mut core, net, *track);
            }
        }
    }

    // first: the other resistor head, on met2 to its bus
    let head = rz.one("first", "met1");
    let pad = device::via_stack(&mut core, kit, head, "met1", "met2");
    land(&mut core, "first", Rect::new(pad.x0, pad.cy() - 150, pad.x1, pad.cy() + 150));

    // OUT: met4 from its bus over to the top plate
    let y = mim.top.cy();
    let x = bus_x("OUT");
    device::via_stack(&mut core, kit, Rect::new(x, y - STRAP_WIDTH / 2, x + BUS_WIDTH, y + STRAP_WIDTH / 2), "met3", "met4");
    core.add("met4", Rect::new(x, y - STRAP_WIDTH / 2, mim.top.x0 + STRAP_WIDTH, y + STRAP_WIDTH / 2));
    spans.push(("OUT", y - STRAP_WIDTH / 2, y + STRAP_WIDTH / 2));

    let mut drawn = Drawn::default();
    for bus in buses {
        let y0 = spans.iter().filter(|(net, _, _)| *net == bus).map(|(_, y0, _)| *y0).min().unwrap();
        let y1 = spans.iter().filter(|(net, _, _)| *net == bus).map(|(_, _, y1)| *y1).max().unwrap();
        let x = bus_x(bus);
        let rect = core.add("met3", Rect::new(x, y0, x + BUS_WIDTH, y1));
        if bus == "OUT" {
            drawn.terminals.push(("OUT".into(), "met3".into(), rect));
        }
    }

    // rails: the resistor's ring up to the NMOS ring, the pair's ring across the channel to the PMOS ring
    let (rz_inner, rz_outer) = rz.ring;
    let vss = nrow.one("VSS", "met1");
    let x = rz_outer.x0.max(nrow.ring.1.x0) + 30;
    core.add("met1", Rect::new(x, rz_inner.y1 + 30, x + 2 * STRAP_WIDTH, vss.y1));
    if well == Well::Supply {
        let ((pair_inner, _), (prow_inner, _)) = (pair.ring, prow.ring);
        let y0 = pair_inner.y0.max(prow_inner.y0) + 100;
        if y0 + 2 * STRAP_WIDTH > pair_inner.y1.min(prow_inner.y1) {
            return Err(Error(format!("{name}: the pair's ring and the PMOS ring do not face each other")));
        }
        core.add("met1", Rect::new(pair_inner.x1 + 30, y0, prow_inner.x0 - 30, y0 + 2 * STRAP_WIDTH));
    }

    // pins: the inputs at the outer ends of their tracks, the rails on the bottom sides of their rings
    for (port, group) in [("INP", &pair), ("INN", &pair)] {
        let track = group.one(port, "met2");
        drawn.terminals.push((port.into(), "met2".into(), Rect::new(track.x0, track.y0, track.x0 + prim::TRACK_EXIT, track.y1)));
    }
    let track = prow.one("VBP", "met2");
    drawn.terminals.push(("VBP".into(), "met2".into(), Rect::new(track.x1 - prim::TRACK_EXIT, track.y0, track.x1, track.y1)));
    drawn.terminals.push(("VDD".into(), "met1".into(), prow.one("VDD", "met1")));
    drawn.terminals.push(("VSS".into(), "met1".into(), vss));
    Ok(super::top(name, &ports(), core, &drawn))
}
