//! The two current sinks with their R12 resistors and boost amplifiers, in one row above a channel of met2
//! tracks.

use super::ota::{self, Well};
use crate::cell::{Cell, Port, Role};
use crate::device;
use crate::error::Error;
use crate::geom::{nm, Coord, Rect, Transform};
use crate::kit::Kit;
use crate::prim::{self, Drawn, MatchedArraySpec};
use crate::sizes::Sizes;
use std::rc::Rc;

const LINE: Coord = 400;
const PITCH: Coord = 800;
const RAIL: Coord = 800;
const CLEAR: Coord = 1000;

/// Channel tracks from the top down. VBP comes first so that the boosts reach it on met2 without crossing
/// another track. K1 and K2 are the sink sources again, as sense lines.
const TRACKS: &[&str] = &["VBP", "VDD", "VSS", "V12", "K1", "K2", "G1", "G2", "S1", "S2"];

/// A vertical line from a group to a channel track.
struct Drop {
    net: &'static str,
    layer: &'static str,
    rect: Rect,
}

/// A child's pin rectangles of one net, in the parent's coordinates.
fn pins(cell: &Cell, at: &Transform, net: &str) -> Vec<Rect> {
    cell.pins.iter().filter(|pin| pin.net == net).map(|pin| at.apply(&pin.rect)).collect()
}

/// The highest met1 shape of a cell that spans the whole width of `side`, which for a ring's bottom side is
/// the ring's top side.
fn ring_top(cell: &Cell, side: &Rect) -> Rect {
    cell.flat_on("met1")
        .into_iter()
        .filter(|rect| rect.x0 <= side.x0 && rect.x1 >= side.x1)
        .max_by_key(|rect| rect.y1)
        .unwrap()
}

/// The corner of a boost left of its buses and above its input pair, as the x where the buses begin and the
/// depth of the free region below the top edge.
fn free_corner(boost: &Cell) -> (Coord, Coord) {
    let shapes: Vec<Rect> = boost.flat_shapes().into_iter().filter(|shape| shape.layer != "boundary").map(|shape| shape.rect).collect();
    let buses = boost.flat_on("met3").iter().map(|rect| rect.x0).min().unwrap();
    let below = shapes.iter().filter(|rect| rect.x0 < buses).map(|rect| rect.y1).max().unwrap();
    let top = shapes.iter().map(|rect| rect.y1).max().unwrap();
    (buses, top - below)
}

fn ports() -> Vec<Port> {
    vec![
        Port::new("X1", Role::InOut),
        Port::new("X2", Role::InOut),
        Port::new("V12", Role::Input),
        Port::new("VBP", Role::Input),
        Port::new("VDD", Role::Power),
        Port::new("VSS", Role::Ground),
    ]
}

pub fn sinks(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let ports = ports();
    let mut core = Cell::new("s2d_sinks_core");

    // groups
    let pair = Rc::new(super::sink_pair(kit, sizes)?);
    let boost = Rc::new(ota::two_stage(kit, sizes, "s2d_boost", "boost", Well::Tail)?);
    let strip = sizes.res("r12")?;
    if strip.units != 1 {
        return Err(Error(format!("s2d_sinks: R12 is drawn as single units in parallel, not chains of {}", strip.units)));
    }
    let w = nm(strip.w);
    let spec = MatchedArraySpec {
        w,
        body: device::poly_length(kit, w, strip.ohms * strip.parallel as f64),
        units: strip.parallel,
        a: "S1".into(),
        b: "S2".into(),
        sub: kit.substrate.clone(),
    };
    let (r12, r12_drawn) = prim::resistor_pair(kit, "s2d_sinks_r12", &spec)?;
    let r12_box = r12.drawn_bbox().unwrap();
    let boost_box = boost.drawn_bbox().unwrap();
    let pair_box = pair.drawn_bbox().unwrap();

    // The boosts are flipped so that their pins face the channel below them. R12 sits in the corner that each
    // boost leaves free left of its buses, and the sink pair sits between the boosts at the top edge, flipped
    // too, so that its drains end there.
    let boost1_x = 2 * PITCH + 2 * CLEAR;
    let pair_x = boost1_x + boost_box.width() + CLEAR;
    let boost2_x = pair_x + pair_box.width() + 2 * CLEAR + 2 * PITCH;
    let channel_top = (TRACKS.len() as Coord - 1) * PITCH + LINE;
    let boost_y = channel_top + CLEAR;
    let top_edge = boost_y + boost_box.height();
    let track = |net: &str| {
        let index = TRACKS.iter().position(|known| *known == net).unwrap() as Coord;
        Rect::new(0, channel_top - index * PITCH - LINE, 0, channel_top - index * PITCH)
    };

    let (corner_x, corner_depth) = free_corner(&boost);
    // R12 holds no met3 near its edges, so it may come close to the buses and to the boost's input lines
    let r12_x1 = boost1_x + corner_x - 300;
    if r12_box.height() + CLEAR > corner_depth || r12_x1 - r12_box.width() < boost1_x - CLEAR - PITCH + LINE + 200 {
        return Err(Error(format!("s2d_sinks: R12 ({} by {} nm) does not fit beside the boost's buses", r12_box.width(), r12_box.height())));
    }

    let mut drops: Vec<Drop> = Vec::new();
    for (side, x) in [(1, boost1_x), (2, boost2_x)] {
        let (gate, source, sense) = if side == 1 { ("G1", "S1", "K1") } else { ("G2", "S2", "K2") };
        let at = Transform::mirrored(x - boost_box.x0, top_edge + boost_box.y0);
        let nets = [("INP", "V12"), ("INN", source), ("OUT", gate), ("VBP", "VBP"), ("VDD", "VDD"), ("VSS", "VSS")];
        core.place_on(&format!("BOOST{side}"), boost.clone(), at, &nets);

        // inputs from the left
        for (port, net, column) in [("INP", "V12", x - CLEAR - 2 * PITCH), ("INN", sense, x - CLEAR - PITCH)] {
            let pin = pins(&boost, &at, port)[0];
            core.add("met2", Rect::new(column, pin.y0, pin.x1, pin.y1));
            let end = Rect::new(column, pin.y0, column + LINE, pin.y1);
            device::via_stack(&mut core, kit, end, "met2", "met3");
            drops.push(Drop { net, layer: "met3", rect: end });
        }

        // output bus down to the sink's gate track
        let out = pins(&boost, &at, "OUT")[0];
        drops.push(Drop { net: gate, layer: "met3", rect: out });

        // VBP on met2 straight down from the end of its track
        let vbp = pins(&boost, &at, "VBP")[0];
        drops.push(Drop { net: "VBP", layer: "met2", rect: vbp });

        // rails from the far sides of the PMOS and NMOS rings, which face the channel
        let vdd = at.apply(&ring_top(&boost, &boost.pins.iter().find(|pin| pin.net == "VDD").unwrap().rect));
        drops.push(Drop { net: "VDD", layer: "met1", rect: Rect::new(vdd.x0 + CLEAR, vdd.y0, vdd.x0 + CLEAR + RAIL, vdd.y1) });
        let vss = at.apply(&ring_top(&boost, &boost.pins.iter().find(|pin| pin.net == "VSS").unwrap().rect));
        drops.push(Drop { net: "VSS", layer: "met1", rect: Rect::new(vss.x1 - 2 * CLEAR - RAIL, vss.y0, vss.x1 - 2 * CLEAR, vss.y1) });
    }

    let r12_at = Transform::shift(r12_x1 - r12_box.x1, boost_y - r12_box.y0);
    let pair_at = Transform::mirrored(pair_x - pair_box.x0, top_edge + pair_box.y0);
    core.place("R12", Rc::new(r12), r12_at);
    let nets = [("D1", "X1"), ("D2", "X2"), ("G1", "G1"), ("G2", "G2"), ("S1", "S1"), ("S2", "S2"), ("VSS", "VSS")];
    core.place_on("SINK", pair.clone(), pair_at, &nets);

    for net in ["G1", "G2", "S1", "S2"] {
        let bar = pins(&pair, &pair_at, net)[0];
        drops.push(Drop { net, layer: "met3", rect: bar });
    }
    // Each boost senses its source at R12 on a sense line of its own, so that the drop along the source track
    // from the sink stays outside the loop and out of the sink current.
    for (net, layer, rect) in &r12_drawn.terminals {
        let rect = r12_at.apply(rect);
        match (net.as_str(), layer.as_str()) {
            ("S1", "met3") => {
                drops.push(Drop { net: "S1", layer: "met3", rect });
                drops.push(Drop { net: "K1", layer: "met3", rect });
            }
            ("S2", "met2") => {
                let end = Rect::new(rect.x0, rect.y0, rect.x1, rect.y0 + LINE);
                device::via_stack(&mut core, kit, end, "met2", "met3");
                drops.push(Drop { net: "S2", layer: "met3", rect: end });
                drops.push(Drop { net: "K2", layer: "met3", rect: end });
            }
            _ => {}
        }
    }
    let r12_ring = r12_at.apply(&r12_drawn.terminals.iter().find(|(net, layer, _)| net == "VSS" && layer == "met1").unwrap().2);
    drops.push(Drop { net: "VSS", layer: "met1", rect: Rect::new(r12_ring.x0 + CLEAR, r12_ring.y0, r12_ring.x0 + CLEAR + RAIL, r12_ring.y1) });
    let pair_ring = pair_at.apply(&ring_top(&pair, &pair.pins.iter().find(|pin| pin.net == "VSS").unwrap().rect));
    drops.push(Drop { net: "VSS", layer: "met1", rect: Rect::new(pair_ring.x0 + CLEAR, pair_ring.y0, pair_ring.x0 + CLEAR + RAIL, pair_ring.y1) });

    // drains straight up to the top edge
    let mut drawn = Drawn::default();
    for (port, net) in [("D1", "X1"), ("D2", "X2")] {
        let bar = pins(&pair, &pair_at, port)[0];
        core.add("met3", Rect::new(bar.x0, bar.y0, bar.x1, top_edge));
        drawn.terminals.push((net.into(), "met3".into(), Rect::new(bar.x0, top_edge - 2 * LINE, bar.x1, top_edge)));
    }

    // lines to their tracks, and the tracks from end to end
    let mut spans: Vec<(&str, Coord, Coord)> = Vec::new();
    for drop in &drops {
        let line = track(drop.net);
        let reach = Rect::new(drop.rect.x0, line.y0.min(drop.rect.y0), drop.rect.x1, line.y1.max(drop.rect.y1));
        core.add(drop.layer, reach);
        let landing = Rect::new(drop.rect.x0, line.y0, drop.rect.x1, line.y1);
        match drop.layer {
            "met1" => {
                device::via_stack(&mut core, kit, landing, "met1", "met2");
            }
            "met3" => {
                device::via_stack(&mut core, kit, landing, "met2", "met3");
            }
            _ => {}
        }
        spans.push((drop.net, drop.rect.x0, drop.rect.x1));
    }
    for net in TRACKS {
        let line = track(net);
        let mut x0 = spans.iter().filter(|(n, _, _)| n == net).map(|(_, x0, _)| *x0).min().unwrap();
        let x1 = spans.iter().filter(|(n, _, _)| n == net).map(|(_, _, x1)| *x1).max().unwrap();
        if ports.iter().any(|port| port.name == *net) {
            x0 = 0;
            drawn.terminals.push((net.to_string(), "met2".into(), Rect::new(0, line.y0, 2 * LINE, line.y1)));
        }
        core.add("met2", Rect::new(x0, line.y0, x1, line.y1));
    }
    Ok(super::top("s2d_sinks", &ports, core, &drawn))
}
