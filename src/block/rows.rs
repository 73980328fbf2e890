//! The two steering rows and their trim units, drawn as one matched group in an n-tap ring to VDD.
//!
//! Each row unit pair is one island on its fold node, straight output on the left and the other output on
//! the right, with a gate head of its own over each finger. The units of both rows share four lines in a
//! checkerboard, and the bits are spread along the lines in a ruler order and mirrored through the centre,
//! so that both rows and every bit see the same gradient. The trim of each side has a line of its own.

use super::s2d::{self, GM_BITS, TRIM_BITS};
use crate::cell::{Cell, Port, Role};
use crate::device::{self, MosSpec, TapKind};
use crate::error::Error;
use crate::geom::{nm, Coord, Rect};
use crate::kit::Kit;
use crate::prim::Drawn;
use crate::sizes::Sizes;
use std::collections::BTreeMap;

const GAP: Coord = 400;
const TRACK_WIDTH: Coord = 300;
const TRACK_PITCH: Coord = 500;
const SPINE_WIDTH: Coord = 400;
const SPINE_PITCH: Coord = 800;
const SHORTEST_SPINE: Coord = 1300;
const ROW_LINES: usize = 4;
const DUMMY: &str = "VDD";

#[derive(Clone, Copy)]
struct Size<'a> {
    model: &'a str,
    w: Coord,
    l: Coord,
}

struct Unit<'a> {
    name: String,
    size: Size<'a>,
    sd: Vec<String>,
    gates: Vec<String>,
    dummy: bool,
}

impl<'a> Unit<'a> {
    fn live(name: String, size: Size<'a>, sd: [&str; 3], gates: [&str; 2]) -> Unit<'a> {
        Unit { name, size, sd: sd.iter().map(|n| n.to_string()).collect(), gates: gates.iter().map(|n| n.to_string()).collect(), dummy: false }
    }

    fn dummy(index: usize, size: Size<'a>) -> Unit<'a> {
        Unit { name: format!("DUMMY{index}"), size, sd: vec![DUMMY.into(); 3], gates: vec![DUMMY.into(); 2], dummy: true }
    }
}

/// One line of islands, with the nets of its source and drain tracks below and of its gate tracks above,
/// nearest first. An empty name leaves a free place.
struct Line<'a> {
    units: Vec<Unit<'a>>,
    below: Vec<String>,
    above: Vec<String>,
}

/// A dummy's met1 cover, and whether it ends its line on the left or right.
struct Tie {
    plate: Rect,
    left_end: bool,
    right_end: bool,
}

fn size<'a>(kit: &'a Kit, sizes: &Sizes, key: &str) -> Result<Size<'a>, Error> {
    let (mos, model) = super::fet(kit, sizes, "pfet", key)?;
    if mos.count != 1 {
        return Err(Error(format!("s2d_rows draws mos.{key} as single devices, not count = {}", mos.count)));
    }
    Ok(Size { model, w: nm(mos.w), l: nm(mos.l) })
}

/// Trailing zeros of a position, which pick its bit in a ruler order: every second place takes the top
/// bit, every fourth the next, and so on, so that each bit is spread evenly along the line.
fn ruler(position: usize) -> usize {
    position.trailing_zeros() as usize
}

/// The four lines of row units. Slot (column, line) belongs to row 1 when column + line is even, so each
/// row's place in the lower two lines is set by its column alone. Positions in ruler order go to columns
/// with the pairs of neighbouring columns swapped in a Thue-Morse pattern, which puts every bit of four or
/// more units equally on all four lines. Each unit has a twin mirrored through the centre of the block,
/// except bit 0, which sits in the middle with a dummy in its twin's place.
fn row_lines<'a>(unit: Size<'a>) -> Vec<Line<'a>> {
    let columns = 1usize << (GM_BITS - 1);
    let mut slots: Vec<Vec<Option<(usize, usize)>>> = vec![vec![None; columns]; ROW_LINES];
    for side in 0..2 {
        for position in 0..columns {
            let swap = (position >> 1).count_ones() as usize % 2;
            let column = ((position ^ swap) + columns / 2 - 1 + side) % columns;
            let line = (column + side) % 2;
            let twin = (columns - 1 - column, ROW_LINES - 1 - line);
            if position == 0 {
                slots[line][column] = Some((side, 0));
            } else {
                let bit = GM_BITS - 1 - ruler(position);
                slots[line][column] = Some((side, bit));
                slots[twin.1][twin.0] = Some((side, bit));
            }
        }
    }

    // Every other line swaps the order of the sides' tracks, so that F1 lies next to OUTN as often as F2
    // lies next to OUTP. The empty places are gaps that keep the fold nodes away from each other and the
    // outputs.
    let below = [["F1", "", "F2", "", "OUTP", "OUTN"], ["F2", "", "F1", "", "OUTN", "OUTP"]];
    let mut count = [[0usize; GM_BITS]; 2];
    let mut dummies = 0;
    let mut lines = Vec::new();
    for (index, row) in slots.into_iter().enumerate() {
        let mut units = vec![Unit::dummy(dummies, unit)];
        dummies += 1;
        for slot in row {
            let Some((side, bit)) = slot else {
                units.push(Unit::dummy(dummies, unit));
                dummies += 1;
                continue;
            };
            let (fold, straight, across) = if side == 0 { ("F1", "OUTP", "OUTN") } else { ("F2", "OUTN", "OUTP") };
            let (on, off) = (format!("G{bit}_ON"), format!("G{bit}_OFF"));
            let name = format!("ROW{}_B{bit}U{}", side + 1, count[side][bit]);
            count[side][bit] += 1;
            units.push(Unit::live(name, unit, [straight, fold, across], [&on, &off]));
        }
        units.push(Unit::dummy(dummies, unit));
        dummies += 1;
        lines.push(Line {
            units,
            below: below[index % 2].map(String::from).to_vec(),
            above: (0..GM_BITS).rev().flat_map(|bit| [format!("G{bit}_ON"), format!("G{bit}_OFF")]).collect(),
        });
    }
    lines
}

/// The trim line of one side: 15 places in ruler order, each with a half to OUTP and one to OUTN, then the
/// tap device beyond the right dummy.
fn trim_line<'a>(side: usize, half: Size<'a>, tap: Size<'a>) -> Line<'a> {
    let places = (1usize << TRIM_BITS) - 1;
    let node = format!("trim{side}_tap");
    let fold = format!("F{side}");
    let (straight, across) = if side == 1 { ("OUTP", "OUTN") } else { ("OUTN", "OUTP") };
    let mut count = vec![0usize; TRIM_BITS];
    let mut units = vec![Unit::dummy(0, half)];
    for position in 1..=places {
        let bit = TRIM_BITS - 1 - ruler(position);
        let outputs = if (position + side) % 2 == 0 { ["OUTP", "OUTN"] } else { ["OUTN", "OUTP"] };
        for output in outputs {
            let (keep, dump) = (format!("D{side}_{bit}"), format!("D{side}_{bit}_N"));
            let name = format!("TRIM{side}_B{bit}U{}{}", count[bit] / 2, &output[3..]);
            count[bit] += 1;
            units.push(Unit::live(name, half, [output, &node, "VSS"], [&keep, &dump]));
        }
    }
    units.push(Unit::dummy(1, half));
    units.push(Unit { name: format!("TRIM{side}_TAP"), size: tap, sd: vec![node.clone(), fold.clone()], gates: vec!["VSS".into()], dummy: false });
    Line {
        units,
        below: vec![node, fold, "VSS".into(), straight.into(), across.into()],
        above: (0..TRIM_BITS).flat_map(|bit| [format!("D{side}_{bit}"), format!("D{side}_{bit}_N")]).chain(["VSS".to_string()]).collect(),
    }
}

/// Draw one line with its lower edge at `y`. Tracks run only as far as their stubs and the net's spine.
/// Returns the tracks and the dummies' covers.
fn draw_line(cell: &mut Cell, kit: &Kit, y: Coord, line: &Line, prefix: &str, spines: &BTreeMap<String, Coord>) -> (Vec<(String, Rect)>, Vec<Tie>) {
    let strap = device::strap_width(kit);
    let diff_y = y + 300 + TRACK_PITCH * line.below.len() as Coord;

    // islands
    let mut islands = Vec::new();
    let mut x = 0;
    for unit in &line.units {
        let sd: Vec<&str> = unit.sd.iter().map(String::as_str).collect();
        let gates: Vec<&str> = unit.gates.iter().map(String::as_str).collect();
        let spec = MosSpec { model: unit.size.model, w: unit.size.w, l: unit.size.l, sd, gate: gates[0], body: "VDD", dummy: unit.dummy, short_strap: None };
        let island = device::split_island(cell, kit, x, diff_y, &spec, &gates, &format!("{prefix}{}", unit.name));
        x = island.diff.x1 + GAP;
        islands.push(island);
    }
    let diffs = islands.iter().map(|i| i.diff).reduce(|a, b| a.union(&b)).unwrap();
    cell.add("psdm", diffs.grow(kit.rule("implant.diff_enc")));

    // track heights
    let gate_top = islands.iter().flat_map(|i| i.gates.iter().map(|g| g.y1)).max().unwrap();
    let below_y = |index: usize| diff_y - 300 - index as Coord * TRACK_PITCH - TRACK_WIDTH;
    let above_y = |index: usize| gate_top + 300 + index as Coord * TRACK_PITCH;
    let track_y = |net: &str, below: bool| -> Coord {
        let (list, at): (&Vec<String>, &dyn Fn(usize) -> Coord) = if below { (&line.below, &below_y) } else { (&line.above, &above_y) };
        at(list.iter().position(|n| n == net).unwrap_or_else(|| panic!("{prefix}: no track for {net}")))
    };

    // stubs down to the source and drain tracks and up to the gate tracks
    let mut reach: BTreeMap<(String, bool), (Coord, Coord)> = BTreeMap::new();
    let mut extend = |net: &str, below: bool, x0: Coord, x1: Coord| {
        let entry = reach.entry((net.to_string(), below)).or_insert((x0, x1));
        *entry = (entry.0.min(x0), entry.1.max(x1));
    };
    let mut ties = Vec::new();
    for (index, (unit, island)) in line.units.iter().zip(&islands).enumerate() {
        if unit.dummy {
            let metal = island.columns.iter().map(|(_, r)| *r).chain(island.gates.iter().copied()).reduce(|a, b| a.union(&b)).unwrap();
            let plate = cell.add("met1", metal);
            ties.push(Tie { plate, left_end: index == 0, right_end: index == line.units.len() - 1 });
            continue;
        }
        for (net, column) in &island.columns {
            let y0 = track_y(net, true);
            cell.add("met1", Rect::new(column.x0, y0, column.x1, column.y1));
            device::via_stack(cell, kit, Rect::new(column.x0, y0, column.x1, y0 + TRACK_WIDTH), "met1", "met2");
            extend(net, true, column.x0, column.x1);
        }
        for (net, pad) in unit.gates.iter().zip(&island.gates) {
            let y0 = track_y(net, false);
            let cx = pad.cx();
            cell.add("met1", Rect::new(cx - strap / 2, pad.y0, cx + strap / 2, y0 + TRACK_WIDTH));
            device::via_stack(cell, kit, Rect::new(cx - strap / 2, y0, cx + strap / 2, y0 + TRACK_WIDTH), "met1", "met2");
            extend(net, false, cx - strap / 2, cx + strap / 2);
        }
    }

    // tracks
    let mut tracks = Vec::new();
    for ((net, below), (mut x0, mut x1)) in reach {
        if let Some(spine) = spines.get(&net) {
            x0 = x0.min(*spine);
            x1 = x1.max(spine + SPINE_WIDTH);
        }
        let y0 = track_y(&net, below);
        tracks.push((net, cell.add("met2", Rect::new(x0 - 100, y0, x1 + 100, y0 + TRACK_WIDTH))));
    }
    (tracks, ties)
}

/// Spine of each net that leaves the block: left to right the outputs, VSS, the gate levels and the trim
/// levels, whose two sides share a place because each side's trim line is at its own end of the block.
/// The fold nodes are placed over the tap devices at the right, which keeps their trim tracks short.
fn spine_places(tap_centre: Coord) -> BTreeMap<String, Coord> {
    let mut order: Vec<Vec<String>> = vec![vec!["OUTP".into()], vec!["OUTN".into()], vec!["VSS".into()]];
    for bit in (0..GM_BITS).rev() {
        order.push(vec![format!("G{bit}_ON")]);
        order.push(vec![format!("G{bit}_OFF")]);
    }
    for bit in 0..TRIM_BITS {
        order.push(vec![format!("D1_{bit}"), format!("D2_{bit}")]);
        order.push(vec![format!("D1_{bit}_N"), format!("D2_{bit}_N")]);
    }
    let mut places = BTreeMap::new();
    for (index, nets) in order.iter().enumerate() {
        for net in nets {
            places.insert(net.clone(), 500 + index as Coord * SPINE_PITCH);
        }
    }
    places.insert("F1".into(), tap_centre - SPINE_PITCH / 2 - SPINE_WIDTH / 2);
    places.insert("F2".into(), tap_centre + SPINE_PITCH / 2 - SPINE_WIDTH / 2);
    places
}

pub fn rows(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let unit = size(kit, sizes, "row_unit")?;
    let half = size(kit, sizes, "trim_half")?;
    let tap = size(kit, sizes, "trim_tap")?;

    // bottom to top: trim of side 1, the row lines, trim of side 2
    let mut lines = vec![("T1_", trim_line(1, half, tap))];
    for (index, line) in row_lines(unit).into_iter().enumerate() {
        lines.push((["L0_", "L1_", "L2_", "L3_"][index], line));
    }
    lines.push(("T2_", trim_line(2, half, tap)));

    // the tap device is the last island of a trim line
    let pitch = |s: Size| device::island_width(kit, 2, s.l) + GAP;
    let trim_units = lines[0].1.units.len() as Coord - 1;
    let tap_centre = trim_units * pitch(half) + device::island_width(kit, 1, tap.l) / 2;
    let spines = spine_places(tap_centre);

    let mut core = Cell::new("s2d_rows_core");
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    let mut ties = Vec::new();
    let mut straps = Vec::new();
    let mut y = 0;
    for (index, (prefix, line)) in lines.iter().enumerate() {
        let (line_tracks, line_ties) = draw_line(&mut core, kit, y, line, prefix, &spines);
        y = line_tracks.iter().map(|(_, r)| r.y1).max().unwrap() + TRACK_PITCH;
        if index + 1 < lines.len() {
            straps.push(y - 250);
            y += device::tap_width(kit);
        }
        tracks.extend(line_tracks);
        ties.extend(line_ties);
    }

    // spines on met3, joining each net's tracks
    let mut drawn = Drawn::default();
    for (net, x0) in &spines {
        let mine: Vec<Rect> = tracks.iter().filter(|(n, _)| n == net).map(|(_, r)| *r).collect();
        if mine.is_empty() {
            return Err(Error(format!("s2d_rows: no track for the spine of {net}")));
        }
        for track in &mine {
            device::via_stack(&mut core, kit, Rect::new(*x0, track.y0, x0 + SPINE_WIDTH, track.y1), "met2", "met3");
        }
        // a spine over one track is lengthened to a pin of a useful size
        let y0 = mine.iter().map(|r| r.y0).min().unwrap();
        let y1 = mine.iter().map(|r| r.y1).max().unwrap();
        let (y0, y1) = if y1 - y0 < SHORTEST_SPINE { (y0 - (SHORTEST_SPINE - TRACK_WIDTH) / 2, y1 + (SHORTEST_SPINE - TRACK_WIDTH) / 2) } else { (y0, y1) };
        let spine = core.add("met3", Rect::new(*x0, y0, x0 + SPINE_WIDTH, y1));
        drawn.terminals.push((net.clone(), "met3".into(), spine));
    }

    // ring
    let content = core.drawn_bbox().unwrap();
    let inner = content.grow(kit.rule("implant.diff_enc") + 200);
    let (sides, outer) = device::tap_ring(&mut core, kit, inner, TapKind::N);
    core.add("nwell", outer.grow(kit.rule("nwell.tap_enc")));
    drawn.ring = Some((inner, outer));

    // n-tap strips to VDD between the lines, for the latch-up distance, joined to the ring at both ends
    for strap in &straps {
        let tap = Rect::new(inner.x0, *strap, inner.x1, strap + device::tap_width(kit));
        let enc = kit.rule("licon.tap_enc_end");
        let contacts = Rect::new(tap.x0 + enc, tap.y0 + enc, tap.x1 - enc, tap.y1 - enc);
        let metal = device::tap_strip(&mut core, kit, tap, TapKind::N, contacts);
        let li = contacts.grow(kit.rule("li.licon_enc_end"));
        core.add("li1", Rect::new(sides[2].x0, li.y0, sides[3].x1, li.y1));
        core.add("met1", Rect::new(sides[2].x0, metal.y0, sides[3].x1, metal.y1));
    }

    // Dummies at the ends of a line reach the ring on met1. The others sit among live units, so they go up
    // or down on met3 to the nearer side of the ring, clear of the spines.
    let middle = inner.cy();
    for tie in &ties {
        if tie.left_end {
            core.add("met1", Rect::new(sides[2].x0, tie.plate.y0, tie.plate.x1, tie.plate.y1));
        } else if tie.right_end {
            core.add("met1", Rect::new(tie.plate.x0, tie.plate.y0, sides[3].x1, tie.plate.y1));
        } else {
            let (cx, cy) = (tie.plate.cx() / 5 * 5, tie.plate.cy() / 5 * 5);
            let landing = Rect::new(cx - SPINE_WIDTH / 2, cy - SPINE_WIDTH / 2, cx + SPINE_WIDTH / 2, cy + SPINE_WIDTH / 2);
            device::via_stack(&mut core, kit, landing, "met1", "met3");
            let side = if tie.plate.cy() > middle { sides[1] } else { sides[0] };
            let ring = Rect::new(landing.x0, side.y0, landing.x1, side.y1);
            device::via_stack(&mut core, kit, ring, "met1", "met3");
            core.add("met3", landing.union(&ring));
        }
    }
    drawn.terminals.push(("VDD".into(), "met1".into(), sides[0]));

    Ok(super::top("s2d_rows", &ports(), core, &drawn))
}

fn ports() -> Vec<Port> {
    let mut ports = vec![Port::new("F1", Role::Input), Port::new("F2", Role::Input), Port::new("OUTP", Role::Output), Port::new("OUTN", Role::Output)];
    ports.extend(s2d::levels().iter().map(|level| Port::new(level, Role::Code)));
    ports.push(Port::new("VDD", Role::Power));
    ports.push(Port::new("VSS", Role::Ground));
    ports
}
