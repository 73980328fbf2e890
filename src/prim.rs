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
                short_strap: None,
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

        let gates: Vec<&str> = islands
            .iter()
            .map(|(slot, _)| match slot {
                Slot::A => spec.a.gate.as_str(),
                Slot::B => spec.b.gate.as_str(),
                Slot::Dummy => spec.body.as_str(),
            })
            .collect();
        let wired: Vec<(&str, &Island)> = gates.into_iter().zip(islands.iter().map(|(_, island)| island)).collect();
        let row_tracks = wire_row(&mut cell, kit, &wired, &bottom_nets, &top_nets, diffs, diff_y);
        let row_extent = row_tracks.iter().map(|(_, r)| *r).fold(diffs, |a, b| a.union(&b));
        tracks.extend(row_tracks);
        row_y = row_extent.y1 + TRACK_PITCH;
    }

    // ring, clear of the rows' implants
    let (sides, outer) = ring_around(&mut cell, kit, spec.ring, &mut drawn);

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
            short_strap: None,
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

    let wired: Vec<(&str, &Island)> = islands.iter().map(|(nets, island)| (nets.gate.as_str(), island)).collect();
    let tracks = wire_row(&mut cell, kit, &wired, &bottom_nets, &top_nets, diffs, diff_y);

    // ring, clear of the row's implants
    let (sides, outer) = ring_around(&mut cell, kit, spec.ring, &mut drawn);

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

/// A closed tap ring around everything drawn so far, clear of its implants, with the n-well over it for an
/// n-tap ring. Returns the ring's sides and outer edge, and records both edges in `drawn`.
fn ring_around(cell: &mut Cell, kit: &Kit, kind: TapKind, drawn: &mut Drawn) -> ([Rect; 4], Rect) {
    let content = cell.drawn_bbox().unwrap();
    let inner = content.grow(kit.rule("implant.diff_enc") + 200);
    let (sides, outer) = device::tap_ring(cell, kit, inner, kind);
    drawn.ring = Some((inner, outer));
    if kind == TapKind::N {
        cell.add("nwell", outer.grow(kit.rule("nwell.tap_enc")));
    }
    (sides, outer)
}

/// Met2 tracks across one row of islands, the source and drain nets below and the gate nets above, with
/// every column and gate pad strapped on met1 to its net's track. Returns the tracks, the lower ones first.
fn wire_row(cell: &mut Cell, kit: &Kit, islands: &[(&str, &Island)], bottom_nets: &[String], top_nets: &[String], diffs: Rect, diff_y: Coord) -> Vec<(String, Rect)> {
    let strap = device::strap_width(kit);
    let (x0, x1) = (diffs.x0 - 200, diffs.x1 + 200);
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    for (index, net) in bottom_nets.iter().enumerate() {
        let y1 = diff_y - 300 - index as Coord * TRACK_PITCH;
        tracks.push((net.clone(), Rect::new(x0, y1 - TRACK_WIDTH, x1, y1)));
    }
    let gate_top = islands.iter().map(|(_, island)| island.gate.y1).max().unwrap();
    for (index, net) in top_nets.iter().enumerate() {
        let y0 = gate_top + 300 + index as Coord * TRACK_PITCH;
        tracks.push((net.clone(), Rect::new(x0, y0, x1, y0 + TRACK_WIDTH)));
    }
    let below = bottom_nets.len();
    let find = |net: &str, low: bool| -> Rect {
        let pool = if low { &tracks[..below] } else { &tracks[below..] };
        pool.iter().find(|(n, _)| n == net).map(|(_, r)| *r).unwrap()
    };
    for (gate, island) in islands {
        for (net, column) in &island.columns {
            let track = find(net, true);
            cell.add("met1", Rect::new(column.x0, track.y0, column.x1, column.y1));
            device::via_stack(cell, kit, Rect::new(column.x0, track.y0, column.x1, track.y1), "met1", "met2");
        }
        let track = find(gate, false);
        let cx = island.gate.cx();
        cell.add("met1", Rect::new(cx - strap / 2, island.gate.y0, cx + strap / 2, track.y1));
        device::via_stack(cell, kit, Rect::new(cx - strap / 2, track.y0, cx + strap / 2, track.y1), "met1", "met2");
    }
    for (_, track) in &tracks {
        cell.add("met2", *track);
    }
    tracks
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
    let units: Vec<[String; 2]> = (0..spec.units).map(|unit| series_nets(spec, unit)).collect();
    let [a, b] = &spec.ends;
    let end_a = if units[0][0] == *a { 0 } else { 1 };
    let end_b = if units[spec.units - 1][0] == *b { 0 } else { 1 };
    let terminals = [(a.clone(), 0, end_a), (b.clone(), spec.units - 1, end_b)];
    strip_rows(kit, name, spec.w, spec.body, &units, &spec.sub, &terminals, 1, false)
}

/// Equal poly resistor strips in `rows` rows, each live unit on its own (bottom, top) nets, with a dummy strip
/// at each end of every row, inside one closed p-tap ring on `sub`. Heads of one net side by side are joined on
/// li1, so a series string runs up and down a row. The rows take the units in turn, every other row from the
/// right and drawn upside down, so that a string turns from the end of one row into the next across the gap
/// between them; a short last row is filled out with dummies. Each terminal (net, unit, end) gets a
/// met1 pad over that head, and with `heads` every live head is also left as an li1 terminal for the
/// caller to reach on its own.
#[allow(clippy::too_many_arguments)]
pub fn strip_rows(
    kit: &Kit,
    name: &str,
    w: Coord,
    body: Coord,
    units: &[[String; 2]],
    sub: &str,
    terminals: &[(String, usize, usize)],
    rows: usize,
    heads: bool,
) -> Result<(Cell, Drawn), Error> {
    if units.is_empty() || rows == 0 {
        return Err(Error(format!("{name}: a resistor array needs at least one unit and one row")));
    }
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
    let mut cell = Cell::new(name);
    let mut drawn = Drawn::default();
    let gap = (kit.rule("npc.space") + 2 * kit.rule("rpoly.npc_enc")).max(kit.rule("rpoly.space"));
    let pitch = w + kit.snap(gap);
    let per_row = units.len().div_ceil(rows);
    let count = per_row + 2;
    let head = crate::geom::nm(kit.resistor.head_len_um);
    let row_pitch = 2 * head + body + kit.snap(gap);

    // slot of every unit, and whether its row is drawn upside down
    let mut flipped = vec![false; rows];
    for row in 1..rows {
        let (last, first) = (row * per_row - 1, row * per_row);
        if first >= units.len() {
            break;
        }
        let turn = units[last].iter().find(|net| units[first].contains(net));
        let Some(turn) = turn else {
            return Err(Error(format!("{name}: units {last} and {first} share no net, so the string cannot turn between rows")));
        };
        let at = |unit: usize, flip: bool| (units[unit].iter().position(|net| net == turn).unwrap() == 1) != flip;
        flipped[row] = at(first, false);
        if !at(last, flipped[row - 1]) {
            return Err(Error(format!("{name}: unit {last} ends its row with {turn} at the bottom; give each row an odd number of units")));
        }
    }
    let place = |unit: usize| -> (usize, usize) {
        let (row, index) = (unit / per_row, unit % per_row);
        (row, if row % 2 == 0 { index + 1 } else { per_row - index })
    };

    let mut pads: Vec<Vec<([String; 2], [Rect; 2])>> = Vec::new();
    let mut live = vec![vec![None; count]; rows];
    for (unit, _) in units.iter().enumerate() {
        let (row, slot) = place(unit);
        live[row][slot] = Some(unit);
    }
    for row in 0..rows {
        let mut row_pads = Vec::new();
        for index in 0..count {
            let x = index as Coord * pitch;
            let y = row as Coord * row_pitch;
            let (ends, device_name, dummy) = match live[row][index] {
                Some(unit) => {
                    let [a, b] = units[unit].clone();
                    (if flipped[row] { [b, a] } else { [a, b] }, format!("R{unit}"), false)
                }
                None => ([sub.to_string(), sub.to_string()], format!("D{}", row * count + index), true),
            };
            let (poly, heads) = device::poly_strip(&mut cell, kit, x, y, w, body, [&ends[0], &ends[1]], sub, &device_name, dummy);
            drawn.units.push((if dummy { Slot::Dummy } else { Slot::A }, poly));
            row_pads.push((ends, heads));
        }
        pads.push(row_pads);
    }
    let strips = drawn.units.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b)).unwrap();
    cell.add("rpm", strips.grow(kit.rule("rpoly.rpm_enc")));

    // li1 joins between heads of one net, and the turns between rows
    for row_pads in &pads {
        for index in 0..count - 1 {
            for end in 0..2 {
                let (nets_a, heads_a) = &row_pads[index];
                let (nets_b, heads_b) = &row_pads[index + 1];
                if nets_a[end] == nets_b[end] {
                    cell.add("li1", heads_a[end].union(&heads_b[end]));
                }
            }
        }
    }
    for row in 1..rows {
        if row * per_row < units.len() {
            let (below, slot) = place(row * per_row - 1);
            cell.add("li1", pads[below][slot].1[1].union(&pads[row][slot].1[0]));
        }
    }

    // the implant fills the ring, so that it meets the ring's own with no narrow gap
    let inner = strips.grow(kit.rule("rpoly.space_diff") + 20);
    cell.add("psdm", inner);
    let (sides, outer) = device::tap_ring(&mut cell, kit, inner, TapKind::P);
    drawn.ring = Some((inner, outer));

    // dummies tie to the ring on li1
    let ring_li = |side: Rect| side.grow(-kit.rule("licon.tap_enc_end") / 2);
    for row_pads in &pads {
        for (index, side) in [(0usize, sides[2]), (count - 1, sides[3])] {
            for head in row_pads[index].1 {
                let li = ring_li(side);
                cell.add("li1", head.union(&Rect::new(li.x0, head.y0, li.x1, head.y1)));
            }
        }
    }

    // terminals on met1 over their heads
    for (net, unit, end) in terminals {
        if *unit >= units.len() || units[*unit][*end] != *net {
            return Err(Error(format!("{name}: unit {unit} has no {net} at that end")));
        }
        let (row, slot) = place(*unit);
        let end = if flipped[row] { 1 - end } else { *end };
        let pad = device::via_stack(&mut cell, kit, pads[row][slot].1[end], "li1", "met1");
        drawn.terminals.push((net.clone(), "met1".into(), pad));
    }
    if heads {
        for row_pads in &pads {
            for (nets, ends) in &row_pads[1..count - 1] {
                if nets[0] != sub || nets[1] != sub {
                    for end in 0..2 {
                        drawn.terminals.push((nets[end].clone(), "li1".into(), ends[end]));
                    }
                }
            }
        }
    }
    drawn.terminals.push((sub.to_string(), "met1".into(), sides[0]));
    Ok((cell, drawn))
}

/// Strips in one row that each join their own two nets, with a dummy at each end, in one p-tap ring. Every
/// head is left as an li1 terminal.
pub fn resistor_legs(kit: &Kit, name: &str, w: Coord, body: Coord, legs: &[[String; 2]], sub: &str) -> Result<(Cell, Drawn), Error> {
    strip_rows(kit, name, w, body, legs, sub, &[], 1, true)
}

/// Two matched resistors of equal parallel units, interleaved ABBA in one row with a dummy strip at each end.
#[derive(Clone, Debug)]
pub struct MatchedArraySpec {
    pub w: Coord,
    /// Marker length of one unit, which is the model's l.
    pub body: Coord,
    /// Units of each resistor, in parallel.
    pub units: usize,
    /// Nets on the bottom heads of A's and of B's units. Every top head is on `sub`.
    pub a: String,
    pub b: String,
    pub sub: String,
}

/// Two resistors to the substrate net, side by side in one row of strips so that they share one centroid, in a
/// closed p-tap ring. The top heads are joined on met1 to the ring's top side. A's bottom heads are joined on
/// met3 and B's, which sit together in the middle, on met2; each leaves below the ring on its own layer, A at
/// every unit and B once in the middle.
pub fn resistor_pair(kit: &Kit, name: &str, spec: &MatchedArraySpec) -> Result<(Cell, Drawn), Error> {
    let pattern = row_pattern(spec.units);
    let b_slots: Vec<usize> = pattern.iter().enumerate().filter(|(_, slot)| **slot == Slot::B).map(|(index, _)| index).collect();
    if spec.units == 0 || b_slots.last().unwrap() - b_slots[0] + 1 != b_slots.len() {
        return Err(Error(format!("{name}: an interleaved pair needs one or two units a side, not {}", spec.units)));
    }
    if !kit.resistor.widths.iter().any(|w| crate::geom::nm(*w) == spec.w) {
        return Err(Error(format!("{name}: {} um is not a width of {}", crate::geom::um(spec.w), kit.model("res"))));
    }
    if spec.body < crate::geom::nm(kit.resistor.min_body_um) {
        return Err(Error(format!("{name}: a unit of {} um is shorter than the extractor accepts", crate::geom::um(spec.body))));
    }
    let mut cell = Cell::new(name);
    let mut drawn = Drawn::default();
    let gap = (kit.rule("npc.space") + 2 * kit.rule("rpoly.npc_enc")).max(kit.rule("rpoly.space"));
    let pitch = spec.w + kit.snap(gap);
    let sub = spec.sub.as_str();
    let mut slots = vec![Slot::Dummy];
    slots.extend(pattern);
    slots.push(Slot::Dummy);

    let mut heads = Vec::new();
    let mut counts = (0, 0);
    for (index, slot) in slots.iter().enumerate() {
        let (bottom, device_name) = match slot {
            Slot::A => {
                counts.0 += 1;
                (spec.a.as_str(), format!("RA{}", counts.0 - 1))
            }
            Slot::B => {
                counts.1 += 1;
                (spec.b.as_str(), format!("RB{}", counts.1 - 1))
            }
            Slot::Dummy => (sub, format!("D{index}")),
        };
        let x = index as Coord * pitch;
        let (poly, pads) = device::poly_strip(&mut cell, kit, x, 0, spec.w, spec.body, [bottom, sub], sub, &device_name, *slot == Slot::Dummy);
        drawn.units.push((*slot, poly));
        heads.push(pads);
    }
    let strips = drawn.units.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b)).unwrap();
    cell.add("rpm", strips.grow(kit.rule("rpoly.rpm_enc")));
    let inner = strips.grow(kit.rule("rpoly.space_diff") + 20);
    cell.add("psdm", inner);
    let (sides, outer) = device::tap_ring(&mut cell, kit, inner, TapKind::P);
    drawn.ring = Some((inner, outer));

    // top heads to the ring
    let top_row = heads.iter().map(|pads| pads[1]).reduce(|a, b| a.union(&b)).unwrap();
    cell.add("li1", top_row);
    for pads in &heads {
        device::via_stack(&mut cell, kit, pads[1], "li1", "met1");
    }
    cell.add("met1", Rect::new(sides[2].x0, top_row.y0, sides[3].x1, sides[1].y1));

    // dummy bottoms to the ring on li1
    let ring_li = |side: Rect| side.grow(-kit.rule("licon.tap_enc_end") / 2);
    for (index, side) in [(0usize, sides[2]), (slots.len() - 1, sides[3])] {
        let head = heads[index][0];
        let li = ring_li(side);
        cell.add("li1", head.union(&Rect::new(li.x0, head.y0, li.x1, head.y1)));
    }

    // A's bottoms on met3, each with its own exit
    let exit = outer.y0 - TRACK_EXIT;
    let mut a_pads = Vec::new();
    for index in (0..slots.len()).filter(|index| slots[*index] == Slot::A) {
        let pad = device::via_stack(&mut cell, kit, heads[index][0], "li1", "met3");
        let drop = cell.add("met3", Rect::new(pad.cx() - JOIN_WIDTH / 2, exit, pad.cx() + JOIN_WIDTH / 2, pad.y1));
        drawn.terminals.push((spec.a.clone(), "met3".into(), Rect::new(drop.x0, exit, drop.x1, outer.y0)));
        a_pads.push(pad);
    }
    cell.add("met3", a_pads.iter().copied().reduce(|a, b| a.union(&b)).unwrap());

    // B's bottoms on li1 and met2, leaving once from the middle
    let b_row = b_slots.iter().map(|index| heads[index + 1][0]).reduce(|a, b| a.union(&b)).unwrap();
    cell.add("li1", b_row);
    let mut b_pads = Vec::new();
    for index in &b_slots {
        b_pads.push(device::via_stack(&mut cell, kit, heads[index + 1][0], "li1", "met2"));
    }
    let b_bar = cell.add("met2", b_pads.iter().copied().reduce(|a, b| a.union(&b)).unwrap());
    cell.add("met2", Rect::new(b_row.cx() - JOIN_WIDTH / 2, exit, b_row.cx() + JOIN_WIDTH / 2, b_bar.y1));
    drawn.terminals.push((spec.b.clone(), "met2".into(), Rect::new(b_row.cx() - JOIN_WIDTH / 2, exit, b_row.cx() + JOIN_WIDTH / 2, outer.y0)));
    drawn.terminals.push((spec.sub.clone(), "met1".into(), sides[0]));
    drawn.terminals.push((spec.sub.clone(), "met1".into(), sides[1]));
    Ok((cell, drawn))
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

/// Deep n-well under a row of isolated p-wells (`holes`, of one height, left to right), with the n-well over
/// everything else: a ring over the deep n-well's edge and a strip between each two wells. An n-tap ring runs
/// in the outer n-well and a tap bar down each strip. Returns the n-tap ring's four met1 sides (bottom, top,
/// left, right) and the n-well's outer edge.
pub fn isolated_wells(cell: &mut Cell, kit: &Kit, holes: &[Rect]) -> Result<([Rect; 4], Rect), Error> {
    let Some(first) = holes.first() else {
        return Err(Error("isolated wells need at least one well".into()));
    };
    let span = holes.iter().fold(*first, |a, b| a.union(b));
    for pair in holes.windows(2) {
        if pair[0].y0 != pair[1].y0 || pair[0].y1 != pair[1].y1 {
            return Err(Error("isolated wells in a row must have one height".into()));
        }
        if pair[1].x0 - pair[0].x1 < kit.rule("nwell.width") {
            return Err(Error(format!("isolated wells {} and {} leave too narrow an n-well between them", pair[0], pair[1])));
        }
    }

    let dnwell = cell.add("dnwell", span.grow(kit.rule("dnwell.hole_enc")));
    if dnwell.width().min(dnwell.height()) < kit.rule("dnwell.width") {
        return Err(Error(format!("deep n-well {dnwell} is narrower than dnwell.width")));
    }
    let outer = dnwell.grow(kit.rule("dnwell.nwell_enc"));
    cell.add("nwell", Rect::new(outer.x0, outer.y0, outer.x1, span.y0));
    cell.add("nwell", Rect::new(outer.x0, span.y1, outer.x1, outer.y1));
    let mut x = outer.x0;
    for hole in holes {
        cell.add("nwell", Rect::new(x, span.y0, hole.x0, span.y1));
        x = hole.x1;
    }
    cell.add("nwell", Rect::new(x, span.y0, outer.x1, span.y1));

    let inner = outer.grow(-kit.rule("nwell.tap_enc") - device::tap_width(kit));
    let (sides, _) = device::tap_ring(cell, kit, inner, TapKind::N);
    for pair in holes.windows(2) {
        let cx = (pair[0].x1 + pair[1].x0) / 2 / kit.grid_nm * kit.grid_nm;
        device::tap_bar(cell, kit, inner, cx, TapKind::N);
    }
    Ok((sides, outer))
}
