//! Primitives: centroid pairs, mirror rows, resistor arrays and guard rings.

use crate::cell::Cell;
use crate::device::{self, Island, MosSpec, TapKind};
use crate::geom::{Coord, Rect};
use crate::kit::Kit;
use crate::error::Error;

/// Nets of one MOS device.
#[derive(Clone, Debug)]
pub struct MosNets {
    pub drain: String,
    pub gate: String,
    pub source: String,
}

#[derive(Clone, Debug)]
pub struct PairSpec {
    pub model: String,
    pub w: Coord,
    pub l: Coord,
    /// Two-finger islands for each device, split evenly over the two rows.
    pub units: usize,
    pub a: MosNets,
    pub b: MosNets,
    pub body: String,
    pub ring: TapKind,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    A,
    B,
    Dummy,
}

/// What a primitive drew besides its cell, for the block and the tests.
#[derive(Clone, Debug, Default)]
pub struct Drawn {
    /// Terminals for the level above: net, layer, rect.
    pub terminals: Vec<(String, String, Rect)>,
    /// Diffusion or poly body of every unit with its slot.
    pub units: Vec<(Slot, Rect)>,
    /// The ring's inner and outer edges.
    pub ring: Option<(Rect, Rect)>,
}

/// Order of A and B in the first row: ABBA repeated, closed with AB when the count asks for it.
/// The second row is the complement, so both devices share one centroid.
pub fn row_pattern(units_per_row: usize) -> Vec<Slot> {
    let mut row = Vec::new();
    while row.len() + 4 <= 2 * units_per_row {
        row.extend([Slot::A, Slot::B, Slot::B, Slot::A]);
    }
    if row.len() < 2 * units_per_row {
        row.extend([Slot::A, Slot::B]);
    }
    row
}

fn complement(row: &[Slot]) -> Vec<Slot> {
    row.iter().map(|slot| match slot {
        Slot::A => Slot::B,
        Slot::B => Slot::A,
        Slot::Dummy => Slot::Dummy,
    }).collect()
}

const TRACK_WIDTH: Coord = 300;
const TRACK_PITCH: Coord = 500;
const JOIN_PITCH: Coord = 800;
const JOIN_WIDTH: Coord = 400;

/// Two matched MOS devices in two rows, ABBA and BAAB, with a dummy island at each end of each row and a
/// closed tap ring around them. Source, drain and gate leave on met2 tracks, and the tracks of the two rows
/// are joined on met3 outside the ring.
pub fn centroid_pair(kit: &Kit, name: &str, spec: &PairSpec) -> Result<(Cell, Drawn), Error> {
    if spec.units == 0 || spec.units % 2 != 0 {
        return Err(Error(format!("{name}: a centroid pair needs an even number of units per device, not {}", spec.units)));
    }
    let mut cell = Cell::new(name);
    let mut drawn = Drawn::default();
    let row1 = row_pattern(spec.units / 2);
    let row2 = complement(&row1);

    let island_w = device::island_width(kit, 2, spec.l);
    let gap = kit.rule("diff.space").max(400);
    let strap = device::strap_width(kit);
    let body = spec.body.as_str();

    // one track per net, so devices that share a gate or a source share its track
    let distinct = |nets: &[&str]| -> Vec<String> {
        let mut out: Vec<String> = Vec::new();
        for net in nets {
            if !out.iter().any(|known| known == net) {
                out.push(net.to_string());
            }
        }
        out
    };
    let bottom_nets = distinct(&[&spec.a.drain, &spec.a.source, &spec.b.drain, &spec.b.source, body]);
    let top_nets = distinct(&[&spec.a.gate, &spec.b.gate, body]);
    let mut tracks: Vec<(String, Rect)> = Vec::new();

    let mut row_y = 0;
    for row in [&row1, &row2] {
        let mut slots = vec![Slot::Dummy];
        slots.extend(row.iter().copied());
        slots.push(Slot::Dummy);
        let diff_y = row_y + 300 + TRACK_PITCH * bottom_nets.len() as Coord;
        let mut islands: Vec<(Slot, Island)> = Vec::new();
        for (index, slot) in slots.iter().enumerate() {
            let x = index as Coord * (island_w + gap);
            let nets = match slot {
                Slot::A => &spec.a,
                Slot::B => &spec.b,
                Slot::Dummy => &MosNets { drain: spec.body.clone(), gate: spec.body.clone(), source: spec.body.clone() },
            };
            let mos = MosSpec {
                model: &spec.model,
                w: spec.w,
                l: spec.l,
                sd: vec![&nets.source, &nets.drain, &nets.source],
                gate: &nets.gate,
                body,
                dummy: *slot == Slot::Dummy,
            };
            let unit_name = format!("M{}", drawn.units.len());
            let island = device::mos_island(&mut cell, kit, x, diff_y, &mos, &unit_name);
            drawn.units.push((*slot, island.diff));
            islands.push((*slot, island));
        }
        let diffs = islands.iter().map(|(_, i)| i.diff).reduce(|a, b| a.union(&b)).unwrap();
        let implant = if spec.ring == TapKind::P { "nsdm" } else { "psdm" };
        cell.add(implant, diffs.grow(kit.rule("implant.diff_enc")));
        device::vt_implant(&mut cell, kit, &spec.model, islands.iter().map(|(_, i)| i.extent).reduce(|a, b| a.union(&b)).unwrap());

        // met2 tracks below for sources and drains, above for gates
        let row_x0 = diffs.x0 - 200;
        let row_x1 = diffs.x1 + 200;
        let mut row_tracks: Vec<(String, Rect)> = Vec::new();
        for (index, net) in bottom_nets.iter().enumerate() {
            let y1 = diff_y - 300 - index as Coord * TRACK_PITCH;
            row_tracks.push((net.to_string(), Rect::new(row_x0, y1 - TRACK_WIDTH, row_x1, y1)));
        }
        let gate_top = islands.iter().map(|(_, i)| i.gate.y1).max().unwrap();
        for (index, net) in top_nets.iter().enumerate() {
            let y0 = gate_top + 300 + index as Coord * TRACK_PITCH;
            row_tracks.push((net.to_string(), Rect::new(row_x0, y0, row_x1, y0 + TRACK_WIDTH)));
        }
        let find = |net: &str, below: bool| -> Rect {
            let pool = if below { &row_tracks[..bottom_nets.len()] } else { &row_tracks[bottom_nets.len()..] };
            pool.iter().find(|(n, _)| n == net).map(|(_, r)| *r).unwrap()
        };
        for (slot, island) in &islands {
            for (net, column) in &island.columns {
                let track = find(net, true);
                let strap_rect = Rect::new(column.x0, track.y0, column.x1, column.y1);
                cell.add("met1", strap_rect);
                device::via_stack(&mut cell, kit, Rect::new(column.x0, track.y0, column.x1, track.y1), "met1", "met2");
            }
            let gate_net = match slot {
                Slot::A => &spec.a.gate,
                Slot::B => &spec.b.gate,
                Slot::Dummy => &spec.body,
            };
            let track = find(gate_net, false);
            let cx = island.gate.cx();
            cell.add("met1", Rect::new(cx - strap / 2, island.gate.y0, cx + strap / 2, track.y1));
            device::via_stack(&mut cell, kit, Rect::new(cx - strap / 2, track.y0, cx + strap / 2, track.y1), "met1", "met2");
        }
        for (_, track) in &row_tracks {
            cell.add("met2", *track);
        }
        let row_extent = row_tracks.iter().map(|(_, r)| *r).fold(diffs, |a, b| a.union(&b));
        tracks.extend(row_tracks);
        row_y = row_extent.y1 + TRACK_PITCH;
    }

    // ring, clear of the rows' implants
    let content = cell.drawn_bbox().unwrap();
    let inner = content.grow(kit.rule("implant.diff_enc") + 200);
    let (sides, outer) = device::tap_ring(&mut cell, kit, inner, spec.ring);
    drawn.ring = Some((inner, outer));
    if spec.ring == TapKind::N {
        cell.add("nwell", outer.grow(kit.rule("nwell.tap_enc")));
    }

    // body tracks land on the ring; the others run out to their met3 joins
    let mut join_x = outer.x1 + 600;
    let mut nets: Vec<String> = tracks.iter().map(|(n, _)| n.clone()).filter(|n| n != body).collect();
    nets.sort();
    nets.dedup();
    for (net, track) in &tracks {
        if net == body {
            let landing = Rect::new(sides[3].x0, track.y0, sides[3].x1, track.y1);
            cell.add("met2", Rect::new(track.x1 - 10, track.y0, landing.x1, track.y1));
            device::via_stack(&mut cell, kit, landing, "met1", "met2");
        }
    }
    for net in &nets {
        let mine: Vec<Rect> = tracks.iter().filter(|(n, _)| n == net).map(|(_, r)| *r).collect();
        let x0 = join_x;
        for track in &mine {
            cell.add("met2", Rect::new(track.x1 - 10, track.y0, x0 + JOIN_WIDTH, track.y1));
            device::via_stack(&mut cell, kit, Rect::new(x0, track.y0, x0 + JOIN_WIDTH, track.y1), "met2", "met3");
        }
        let y0 = mine.iter().map(|r| r.y0).min().unwrap();
        let y1 = mine.iter().map(|r| r.y1).max().unwrap();
        let join = cell.add("met3", Rect::new(x0, y0, x0 + JOIN_WIDTH, y1));
        drawn.terminals.push((net.clone(), "met3".into(), join));
        join_x += JOIN_PITCH;
    }
    drawn.terminals.push((spec.body.clone(), "met1".into(), sides[0]));
    Ok((cell, drawn))
}

#[derive(Clone, Debug)]
pub struct RowSpec {
    pub model: String,
    pub l: Coord,
    /// Devices from left to right, each one finger of its own width.
    pub devices: Vec<(Coord, MosNets)>,
    pub body: String,
    pub ring: TapKind,
}

/// How far a mirror row's met2 tracks reach past its ring on either side.
pub const TRACK_EXIT: Coord = 500;

/// A current mirror, or any group of MOS devices of one model and length, as one row of single-finger
/// islands with a dummy at each end and a closed tap ring around it. Sources and drains leave on met2 tracks
/// below the row and gates on met2 tracks above it, one track for each net. Every track reaches TRACK_EXIT
/// past the ring on both sides and is returned as a terminal, so a net with several tracks (a diode's gate
/// and drain) is joined by the caller. The body's tracks also land on the ring, whose bottom and top sides
/// are returned too.
pub fn mirror(kit: &Kit, name: &str, spec: &RowSpec) -> Result<(Cell, Drawn), Error> {
    if spec.devices.is_empty() {
        return Err(Error(format!("{name}: a mirror row needs at least one device")));
    }
    let mut cell = Cell::new(name);
    let mut drawn = Drawn::default();
    let body = spec.body.as_str();
    let gap = kit.rule("diff.space").max(400);
    let strap = device::strap_width(kit);
    let tie = MosNets { drain: spec.body.clone(), gate: spec.body.clone(), source: spec.body.clone() };

    // dummies take the width of their neighbours
    let mut slots: Vec<(Slot, Coord, &MosNets)> = Vec::new();
    slots.push((Slot::Dummy, spec.devices[0].0, &tie));
    slots.extend(spec.devices.iter().map(|(w, nets)| (Slot::A, *w, nets)));
    slots.push((Slot::Dummy, spec.devices[spec.devices.len() - 1].0, &tie));

    let mut bottom_nets: Vec<String> = Vec::new();
    let mut top_nets: Vec<String> = Vec::new();
    let add = |list: &mut Vec<String>, net: &String| {
        if !list.contains(net) {
            list.push(net.clone());
        }
    };
    for (_, _, nets) in &slots {
        add(&mut bottom_nets, &nets.source);
        add(&mut bottom_nets, &nets.drain);
        add(&mut top_nets, &nets.gate);
    }

    // islands
    let diff_y = 300 + TRACK_PITCH * bottom_nets.len() as Coord;
    let mut x = 0;
    let mut islands: Vec<(&MosNets, Island)> = Vec::new();
    for (index, (slot, w, nets)) in slots.iter().enumerate() {
        let mos = MosSpec {
            model: &spec.model,
            w: *w,
            l: spec.l,
            sd: vec![&nets.source, &nets.drain],
            gate: &nets.gate,
            body,
            dummy: *slot == Slot::Dummy,
        };
        let unit_name = if *slot == Slot::Dummy { format!("D{index}") } else { format!("M{}", index - 1) };
        let island = device::mos_island(&mut cell, kit, x, diff_y, &mos, &unit_name);
        x = island.extent.x1.max(island.diff.x1) + gap;
        drawn.units.push((*slot, island.diff));
        islands.push((nets, island));
    }
    let diffs = islands.iter().map(|(_, i)| i.diff).reduce(|a, b| a.union(&b)).unwrap();
    let extents = islands.iter().map(|(_, i)| i.extent).reduce(|a, b| a.union(&b)).unwrap();
    let implant = if spec.ring == TapKind::P { "nsdm" } else { "psdm" };
    cell.add(implant, diffs.grow(kit.rule("implant.diff_enc")));
    device::vt_implant(&mut cell, kit, &spec.model, extents);

    // met2 tracks below for sources and drains, above for gates
    let (x0, x1) = (diffs.x0 - 200, diffs.x1 + 200);
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    for (index, net) in bottom_nets.iter().enumerate() {
        let y1 = diff_y - 300 - index as Coord * TRACK_PITCH;
        tracks.push((net.clone(), Rect::new(x0, y1 - TRACK_WIDTH, x1, y1)));
    }
    let gate_top = islands.iter().map(|(_, i)| i.gate.y1).max().unwrap();
    for (index, net) in top_nets.iter().enumerate() {
        let y0 = gate_top + 300 + index as Coord * TRACK_PITCH;
        tracks.push((net.clone(), Rect::new(x0, y0, x1, y0 + TRACK_WIDTH)));
    }
    let below = bottom_nets.len();
    let find = |net: &str, low: bool| -> Rect {
        let pool = if low { &tracks[..below] } else { &tracks[below..] };
        pool.iter().find(|(n, _)| n == net).map(|(_, r)| *r).unwrap()
    };
    for (nets, island) in &islands {
        for (net, column) in &island.columns {
            let track = find(net, true);
            cell.add("met1", Rect::new(column.x0, track.y0, column.x1, column.y1));
            device::via_stack(&mut cell, kit, Rect::new(column.x0, track.y0, column.x1, track.y1), "met1", "met2");
        }
        let track = find(&nets.gate, false);
        let cx = island.gate.cx();
        cell.add("met1", Rect::new(cx - strap / 2, island.gate.y0, cx + strap / 2, track.y1));
        device::via_stack(&mut cell, kit, Rect::new(cx - strap / 2, track.y0, cx + strap / 2, track.y1), "met1", "met2");
    }
    for (_, track) in &tracks {
        cell.add("met2", *track);
    }

    // ring, clear of the row's implants
    let content = cell.drawn_bbox().unwrap();
    let inner = content.grow(kit.rule("implant.diff_enc") + 200);
    let (sides, outer) = device::tap_ring(&mut cell, kit, inner, spec.ring);
    drawn.ring = Some((inner, outer));
    if spec.ring == TapKind::N {
        cell.add("nwell", outer.grow(kit.rule("nwell.tap_enc")));
    }

    // tracks out through the ring; the body's also land on it
    for (net, track) in &tracks {
        let out = cell.add("met2", Rect::new(outer.x0 - TRACK_EXIT, track.y0, outer.x1 + TRACK_EXIT, track.y1));
        if net == body {
            device::via_stack(&mut cell, kit, Rect::new(sides[3].x0, track.y0, sides[3].x1, track.y1), "met1", "met2");
        }
        drawn.terminals.push((net.clone(), "met2".into(), out));
    }
    drawn.terminals.push((spec.body.clone(), "met1".into(), sides[0]));
    drawn.terminals.push((spec.body.clone(), "met1".into(), sides[1]));
    Ok((cell, drawn))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Joining {
    Series,
    Parallel,
}

#[derive(Clone, Debug)]
pub struct ArraySpec {
    pub w: Coord,
    /// Marker length of one unit, which is the model's l.
    pub body: Coord,
    pub units: usize,
    pub joining: Joining,
    pub ends: [String; 2],
    pub sub: String,
}

/// Equal poly resistor strips side by side with a dummy strip at each end, joined in series or parallel, inside
/// a closed p-tap ring on the substrate net.
pub fn resistor_array(kit: &Kit, name: &str, spec: &ArraySpec) -> Result<(Cell, Drawn), Error> {
    if spec.units == 0 {
        return Err(Error(format!("{name}: a resistor array needs at least one unit")));
    }
    check_strip(kit, name, spec.w, spec.body)?;
    let nets: Vec<[String; 2]> = (0..spec.units).map(|unit| series_nets(spec, unit)).collect();
    let (mut cell, mut drawn, pads) = strip_array(kit, name, spec.w, spec.body, &nets, &spec.sub);

    // terminals on met1 over the end heads
    for (net, heads, end) in terminal_heads(spec, &pads) {
        let pad = device::via_stack(&mut cell, kit, heads[end], "li1", "met1");
        drawn.terminals.push((net, "met1".into(), pad));
    }
    Ok((cell, drawn))
}

/// Resistor strips that each join their own two nets, side by side in one array with a dummy at each end,
/// inside a p-tap ring on the substrate net. Heads of one net next to each other are joined on li1. Every
/// head is returned as an li1 terminal, for the caller to contact where it suits the routing.
pub fn resistor_legs(kit: &Kit, name: &str, w: Coord, body: Coord, legs: &[[String; 2]], sub: &str) -> Result<(Cell, Drawn), Error> {
    if legs.is_empty() {
        return Err(Error(format!("{name}: a resistor array needs at least one unit")));
    }
    check_strip(kit, name, w, body)?;
    let (cell, mut drawn, pads) = strip_array(kit, name, w, body, legs, sub);
    for (nets, heads) in &pads[1..pads.len() - 1] {
        for end in 0..2 {
            drawn.terminals.push((nets[end].clone(), "li1".into(), heads[end]));
        }
    }
    Ok((cell, drawn))
}

fn check_strip(kit: &Kit, name: &str, w: Coord, body: Coord) -> Result<(), Error> {
    if !kit.resistor.widths.iter().any(|known| crate::geom::nm(*known) == w) {
        return Err(Error(format!("{name}: {} um is not a width of {}", crate::geom::um(w), kit.model("res"))));
    }
    let shortest = crate::geom::nm(kit.resistor.min_body_um);
    if body < shortest {
        return Err(Error(format!(
            "{name}: a unit of {} um is shorter than the {} um that the extractor accepts; use a wider strip or fewer units",
            crate::geom::um(body),
            crate::geom::um(shortest)
        )));
    }
    Ok(())
}

/// A strip's nets and li1 heads, bottom end first.
type StripEnds = ([String; 2], [Rect; 2]);

/// The strips of an array with their dummies, implants and ring; the ring's bottom side is the substrate's
/// terminal. Returns the nets and li1 heads of every strip, dummies included.
fn strip_array(kit: &Kit, name: &str, w: Coord, body: Coord, nets: &[[String; 2]], sub: &str) -> (Cell, Drawn, Vec<StripEnds>) {
    let mut cell = Cell::new(name);
    let mut drawn = Drawn::default();
    let gap = (kit.rule("npc.space") + 2 * kit.rule("rpoly.npc_enc")).max(kit.rule("rpoly.space"));
    let pitch = w + kit.snap(gap);
    let count = nets.len() + 2;
    let mut pads = Vec::new();
    for index in 0..count {
        let x = index as Coord * pitch;
        let dummy = index == 0 || index == count - 1;
        let unit = index.wrapping_sub(1);
        let ends = if dummy {
            [sub.to_string(), sub.to_string()]
        } else {
            nets[unit].clone()
        };
        let device_name = if dummy { format!("D{index}") } else { format!("R{unit}") };
        let (poly, heads) = device::poly_strip(&mut cell, kit, x, 0, w, body, [&ends[0], &ends[1]], sub, &device_name, dummy);
        drawn.units.push((if dummy { Slot::Dummy } else { Slot::A }, poly));
        pads.push((ends, heads));
    }
    let strips = drawn.units.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b)).unwrap();
    cell.add("rpm", strips.grow(kit.rule("rpoly.rpm_enc")));

    // li1 joins between heads of one net
    for index in 0..count - 1 {
        for end in 0..2 {
            let (nets_a, heads_a) = &pads[index];
            let (nets_b, heads_b) = &pads[index + 1];
            if nets_a[end] == nets_b[end] {
                cell.add("li1", heads_a[end].union(&heads_b[end]));
            }
        }
    }

    // the implant fills the ring, so that it meets the ring's own with no narrow gap
    let inner = strips.grow(kit.rule("rpoly.space_diff") + 20);
    cell.add("psdm", inner);
    let (sides, outer) = device::tap_ring(&mut cell, kit, inner, TapKind::P);
    drawn.ring = Some((inner, outer));

    // dummies tie to the ring on li1
    let ring_li = |side: Rect| side.grow(-kit.rule("licon.tap_enc_end") / 2);
    for (index, side) in [(0usize, sides[2]), (count - 1, sides[3])] {
        for head in pads[index].1 {
            let li = ring_li(side);
            cell.add("li1", head.union(&Rect::new(li.x0, head.y0, li.x1, head.y1)));
        }
    }

    drawn.terminals.push((sub.to_string(), "met1".into(), sides[0]));
    (cell, drawn, pads)
}

/// Nets at the bottom and top head of unit `index`.
fn series_nets(spec: &ArraySpec, index: usize) -> [String; 2] {
    let [a, b] = &spec.ends;
    if spec.joining == Joining::Parallel {
        return [a.clone(), b.clone()];
    }
    let node = |k: usize| -> String {
        if k == 0 {
            a.clone()
        } else if k == spec.units {
            b.clone()
        } else {
            format!("n{k}")
        }
    };
    // unit 0 runs up from A, unit 1 back down, and so on
    if index % 2 == 0 { [node(index), node(index + 1)] } else { [node(index + 1), node(index)] }
}

fn terminal_heads<'a>(spec: &ArraySpec, pads: &'a [([String; 2], [Rect; 2])]) -> Vec<(String, &'a [Rect; 2], usize)> {
    let [a, b] = &spec.ends;
    let first = &pads[1];
    let last = &pads[spec.units];
    let end_a = if first.0[0] == *a { 0 } else { 1 };
    let end_b = if last.0[0] == *b { 0 } else { 1 };
    vec![(a.clone(), &first.1, end_a), (b.clone(), &last.1, end_b)]
}

/// Centroid of the units in one slot, weighted by area, in nm.
pub fn centroid(units: &[(Slot, Rect)], slot: Slot) -> (f64, f64) {
    let mut sum = (0.0, 0.0, 0.0);
    for (_, rect) in units.iter().filter(|(s, _)| *s == slot) {
        let area = (rect.width() * rect.height()) as f64;
        sum.0 += area * (rect.x0 + rect.x1) as f64 / 2.0;
        sum.1 += area * (rect.y0 + rect.y1) as f64 / 2.0;
        sum.2 += area;
    }
    (sum.0 / sum.2, sum.1 / sum.2)
}
