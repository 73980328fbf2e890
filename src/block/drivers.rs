//! The code drivers: a strip of our own CMOS gates, code inputs on the bottom edge and gate levels on the top.

use super::{s2d, top};
use crate::cell::{Cell, Port, Role};
use crate::device::{self, Island, MosSpec, TapKind};
use crate::error::Error;
use crate::geom::{nm, Coord, Rect, Transform};
use crate::kit::Kit;
use crate::prim::Drawn;
use crate::sizes::Sizes;
use std::collections::BTreeMap;

/// Island pitch along the strip; it leaves room for two met2 lines over every island.
const PITCH: Coord = 1000;
const LINE: Coord = 280;
const TRACK: Coord = 330;
const RING_CLEARANCE: Coord = 325;
const STUB: Coord = 400;

enum Kind {
    Inverter,
    Nor,
}

struct Gate {
    kind: Kind,
    name: String,
    inputs: Vec<String>,
    output: String,
}

fn inverter(name: &str, input: &str, output: &str) -> Gate {
    Gate { kind: Kind::Inverter, name: name.into(), inputs: vec![input.into()], output: output.into() }
}

fn nor(name: &str, inputs: [&str; 2], output: &str) -> Gate {
    Gate { kind: Kind::Nor, name: name.into(), inputs: inputs.iter().map(|net| net.to_string()).collect(), output: output.into() }
}

/// The gates from left to right, in the order of the code inputs.
fn gates() -> Vec<Gate> {
    let mut out = Vec::new();
    for bit in (0..s2d::GM_BITS).rev() {
        let on = format!("G{bit}_ON");
        out.push(inverter(&format!("G{bit}A"), &format!("G{bit}"), &on));
        out.push(inverter(&format!("G{bit}B"), &on, &format!("G{bit}_OFF")));
    }
    let sign = s2d::TRIM_BITS;
    let sign_low = format!("t{sign}_n");
    out.push(inverter(&format!("T{sign}"), &format!("T{sign}"), &sign_low));
    for bit in (0..s2d::TRIM_BITS).rev() {
        let low = format!("t{bit}_n");
        out.push(inverter(&format!("T{bit}"), &format!("T{bit}"), &low));
        for (side, sign) in [(1, format!("T{sign}")), (2, sign_low.clone())] {
            let dump = format!("D{side}_{bit}");
            out.push(nor(&dump, [&low, &sign], &dump));
            out.push(inverter(&format!("{dump}I"), &dump, &format!("{dump}_N")));
        }
    }
    out
}

#[derive(Clone, Copy, PartialEq)]
enum Row {
    N,
    P,
}

#[derive(Clone, Copy, PartialEq)]
enum Landing {
    /// over a gate pad, the met1 landing long across the strip
    Pad,
    /// over a source or drain strap
    Strap,
}

/// A met2 line up the strip at one x, with its via1 landings.
struct Line {
    net: String,
    x: Coord,
    vias: Vec<(Row, Coord, Landing)>,
    to_bottom: bool,
    to_top: bool,
}

struct Fet {
    model: String,
    w: Coord,
    l: Coord,
}

fn fet(kit: &Kit, sizes: &Sizes, key: &str, kind: &str) -> Result<Fet, Error> {
    let (mos, model) = super::fet(kit, sizes, kind, key)?;
    if mos.count != 1 {
        return Err(Error(format!("s2d_drivers draws one device for each of mos.{key}, not {}", mos.count)));
    }
    Ok(Fet { model: model.to_string(), w: nm(mos.w), l: nm(mos.l) })
}

fn island(cell: &mut Cell, kit: &Kit, x: Coord, y: Coord, fet: &Fet, sd: [&str; 2], gate: &str, body: &str, name: &str) -> Island {
    let spec = MosSpec { model: &fet.model, w: fet.w, l: fet.l, sd: sd.to_vec(), gate, body, dummy: false, short_strap: None };
    device::mos_island(cell, kit, x, y, &spec, name)
}

/// A via1 with its landings; a pad landing has its long met1 enclosure across the strip, so that it stays
/// clear of the strap below a wide PMOS.
fn via1(cell: &mut Cell, kit: &Kit, x: Coord, y: Coord, landing: Landing) {
    let size = kit.rule("via1.size");
    let cut = Rect::centred(x, y, size, size);
    cell.add("via1", cut);
    let (side, end) = (kit.rule("via1.met1_enc"), kit.rule("via1.met1_enc_end"));
    let met1 = if landing == Landing::Pad { cut.grow_xy(end, side) } else { cut.grow_xy(side, end) };
    cell.add("met1", met1);
    cell.add("met2", cut.grow_xy(kit.rule("via1.met2_enc"), kit.rule("via1.met2_enc_end")));
}

fn via2(cell: &mut Cell, kit: &Kit, x: Coord, y: Coord) -> Rect {
    let size = kit.rule("via2.size");
    let cut = Rect::centred(x, y, size, size);
    cell.add("via2", cut);
    cell.add("met3", cut.grow(kit.rule("via2.met3_enc")));
    cell.add("met2", cut.grow_xy(kit.rule("via2.met2_enc"), kit.rule("via2.met2_enc_end")))
}

/// Net tracks on met3, each as the x span it must cover, packed onto as few rows as they allow.
fn pack_tracks(spans: &[(String, Coord, Coord)], space: Coord) -> (BTreeMap<String, usize>, usize) {
    let mut order: Vec<&(String, Coord, Coord)> = spans.iter().collect();
    order.sort_by_key(|(_, x0, _)| *x0);
    let mut ends: Vec<Coord> = Vec::new();
    let mut row_of = BTreeMap::new();
    for (net, x0, x1) in order {
        let row = match ends.iter().position(|end| *end + space <= *x0) {
            Some(row) => row,
            None => {
                ends.push(Coord::MIN / 2);
                ends.len() - 1
            }
        };
        ends[row] = *x1;
        row_of.insert(net.clone(), row);
    }
    (row_of, ends.len())
}

/// The code inputs, then the levels, then the supplies.
fn ports() -> Vec<Port> {
    let mut ports: Vec<Port> = s2d::ports().into_iter().filter(|port| port.role == Role::Code).collect();
    ports.extend(s2d::levels().iter().map(|level| Port::new(level, Role::Code)));
    ports.push(Port::new("VDD", Role::Power));
    ports.push(Port::new("VSS", Role::Ground));
    ports
}

pub fn drivers(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let ports = ports();
    let is_port = |net: &str| ports.iter().any(|port| port.name == net);
    let is_input = |net: &str| is_port(net) && (net.starts_with('G') || net.starts_with('T')) && !net.contains('_');
    let nfet = fet(kit, sizes, "drv_n", "nfet")?;
    let pfet = fet(kit, sizes, "drv_p", "pfet")?;
    let nor_pfet = fet(kit, sizes, "drv_nor_p", "pfet")?;

    // The NMOS row is drawn in place with its gate heads up. The PMOS row is drawn apart with its diffusions
    // ending at y = 0 and is mirrored in later, so that both rows face their gates across the middle.
    let mut core = Cell::new("s2d_drivers_core");
    let mut prow = Cell::new("s2d_drivers_prow");
    let mut lines: Vec<Line> = Vec::new();
    let mut rails: Vec<(Row, Rect)> = Vec::new();
    let mut n_diffs = Vec::new();
    let mut p_diffs = Vec::new();
    let strap_y = |island: &Island, index: usize| island.columns[index].1.cy();
    let column_x = |island: &Island, index: usize| island.columns[index].1.cx();
    let mut column: Coord = 0;

    for gate in gates() {
        let x = column * PITCH;
        let out = gate.output.as_str();
        match gate.kind {
            Kind::Inverter => {
                let input = gate.inputs[0].as_str();
                let n = island(&mut core, kit, x, 0, &nfet, ["VSS", out], input, "VSS", &format!("{}_N", gate.name));
                let p = island(&mut prow, kit, x, -pfet.w, &pfet, ["VDD", out], input, "VDD", &format!("{}_P", gate.name));
                lines.push(Line {
                    net: input.into(),
                    x: column_x(&n, 0),
                    vias: vec![(Row::N, n.gate.cy(), Landing::Pad), (Row::P, p.gate.cy(), Landing::Pad)],
                    to_bottom: is_input(input),
                    to_top: false,
                });
                lines.push(Line {
                    net: out.into(),
                    x: column_x(&n, 1),
                    vias: vec![(Row::N, strap_y(&n, 1), Landing::Strap), (Row::P, strap_y(&p, 1), Landing::Strap)],
                    to_bottom: false,
                    to_top: is_port(out),
                });
                rails.push((Row::N, n.columns[0].1));
                rails.push((Row::P, p.columns[0].1));
                n_diffs.push(n.diff);
                p_diffs.push(p.diff);
                column += 1;
            }
            Kind::Nor => {
                // NMOS in parallel with the output between them; PMOS in series, A from VDD, the middle between them
                let (a, b) = (gate.inputs[0].as_str(), gate.inputs[1].as_str());
                let middle = format!("{}_mid", gate.name.to_lowercase());
                let x2 = x + PITCH;
                let na = island(&mut core, kit, x, 0, &nfet, ["VSS", out], a, "VSS", &format!("{}_NA", gate.name));
                let nb = island(&mut core, kit, x2, 0, &nfet, [out, "VSS"], b, "VSS", &format!("{}_NB", gate.name));
                let pa = island(&mut prow, kit, x, -nor_pfet.w, &nor_pfet, ["VDD", &middle], a, "VDD", &format!("{}_PA", gate.name));
                let pb = island(&mut prow, kit, x2, -nor_pfet.w, &nor_pfet, [&middle, out], b, "VDD", &format!("{}_PB", gate.name));
                core.add("met1", na.columns[1].1.union(&nb.columns[0].1));
                prow.add("met1", pa.columns[1].1.union(&pb.columns[0].1));
                for (net, x, n_pad, p_pad) in [(a, column_x(&na, 0), na.gate.cy(), pa.gate.cy()), (b, column_x(&nb, 0), nb.gate.cy(), pb.gate.cy())] {
                    lines.push(Line {
                        net: net.into(),
                        x,
                        vias: vec![(Row::N, n_pad, Landing::Pad), (Row::P, p_pad, Landing::Pad)],
                        to_bottom: false,
                        to_top: false,
                    });
                }
                // the output leaves the NMOS over A and the PMOS over B, and a met3 track joins them
                lines.push(Line { net: out.into(), x: column_x(&na, 1), vias: vec![(Row::N, strap_y(&na, 1), Landing::Strap)], to_bottom: false, to_top: false });
                lines.push(Line { net: out.into(), x: column_x(&pb, 1), vias: vec![(Row::P, strap_y(&pb, 1), Landing::Strap)], to_bottom: false, to_top: is_port(out) });
                rails.push((Row::N, na.columns[0].1));
                rails.push((Row::N, nb.columns[1].1));
                rails.push((Row::P, pa.columns[0].1));
                n_diffs.extend([na.diff, nb.diff]);
                p_diffs.extend([pa.diff, pb.diff]);
                column += 2;
            }
        }
    }

    // met3 tracks for every net on more than one line
    let land = kit.rule("via2.size") / 2 + kit.rule("via2.met3_enc");
    let mut spans: BTreeMap<String, (Coord, Coord, usize)> = BTreeMap::new();
    for line in &lines {
        let span = spans.entry(line.net.clone()).or_insert((Coord::MAX, Coord::MIN, 0));
        span.0 = span.0.min(line.x - land);
        span.1 = span.1.max(line.x + land);
        span.2 += 1;
    }
    let joined: Vec<(String, Coord, Coord)> = spans.into_iter().filter(|(_, span)| span.2 > 1).map(|(net, span)| (net, span.0, span.1)).collect();
    let (track_of, track_count) = pack_tracks(&joined, kit.rule("met3.space"));
    let track_pitch = TRACK + kit.rule("met3.space");

    // rows, tracks and rings from the bottom up
    let n_content = core.drawn_bbox().unwrap();
    let p_local = prow.drawn_bbox().unwrap();
    let n_pad = lines.iter().flat_map(|line| &line.vias).filter(|(row, _, landing)| *row == Row::N && *landing == Landing::Pad).map(|(_, y, _)| *y).max().unwrap();
    let p_pad = lines.iter().flat_map(|line| &line.vias).filter(|(row, _, landing)| *row == Row::P && *landing == Landing::Pad).map(|(_, y, _)| *y).max().unwrap();
    let first_track = n_pad + 200;
    let last_track = first_track + (track_count.max(1) as Coord - 1) * track_pitch;
    let ring_width = device::tap_width(kit);
    let p_outer_top = n_content.y1 + RING_CLEARANCE + ring_width;
    let well_edge = kit.rule("nwell.tap_enc");
    let base = (last_track + 200 + p_pad).max(p_outer_top + kit.rule("tap.space_nwell") + well_edge + ring_width + RING_CLEARANCE + p_local.y1);
    let base = kit.snap(base);
    let mirror = Transform::mirrored(0, base);
    let p_content = mirror.apply(&p_local);
    for shape in &prow.shapes {
        core.add(&shape.layer, mirror.apply(&shape.rect));
    }
    for device in &prow.devices {
        core.device(device.clone());
    }

    let implant = kit.rule("implant.diff_enc");
    let union = |rects: &[Rect]| rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    core.add("nsdm", union(&n_diffs).grow(implant));
    let p_diffs: Vec<Rect> = p_diffs.iter().map(|diff| mirror.apply(diff)).collect();
    core.add("psdm", union(&p_diffs).grow(implant));

    let x0 = n_content.x0.min(p_content.x0) - RING_CLEARANCE;
    let x1 = n_content.x1.max(p_content.x1) + RING_CLEARANCE;
    let (p_sides, p_outer) = device::tap_ring(&mut core, kit, Rect::new(x0, n_content.y0 - RING_CLEARANCE, x1, n_content.y1 + RING_CLEARANCE), TapKind::P);
    let (n_sides, n_outer) = device::tap_ring(&mut core, kit, Rect::new(x0, p_content.y0 - RING_CLEARANCE, x1, p_content.y1 + RING_CLEARANCE), TapKind::N);
    core.add("nwell", n_outer.grow(well_edge));

    // sources to the rings
    for (row, strap) in &rails {
        match row {
            Row::N => core.add("met1", Rect::new(strap.x0, p_sides[0].cy(), strap.x1, strap.y1)),
            Row::P => {
                let strap = mirror.apply(strap);
                core.add("met1", Rect::new(strap.x0, strap.y0, strap.x1, n_sides[1].cy()))
            }
        };
    }

    // met2 lines with their vias, met3 tracks, and pins at the two edges
    let bottom = p_outer.y0 - STUB;
    let top_edge = n_outer.y1 + well_edge + STUB;
    let track_y = |net: &str| track_of.get(net).map(|row| first_track + *row as Coord * track_pitch);
    let mut drawn = Drawn::default();
    let mut track_ends: BTreeMap<String, (Coord, Coord)> = BTreeMap::new();
    for line in &lines {
        let mut extent: Option<Rect> = None;
        let mut grow = |rect: Rect| extent = Some(extent.map_or(rect, |known: Rect| known.union(&rect)));
        for (row, y, landing) in &line.vias {
            let y = if *row == Row::N { *y } else { base - *y };
            via1(&mut core, kit, line.x, y, *landing);
            grow(Rect::centred(line.x, y, LINE, 2 * kit.rule("via1.met2_enc_end") + kit.rule("via1.size")));
        }
        if let Some(y) = track_y(&line.net) {
            grow(via2(&mut core, kit, line.x, y));
            let ends = track_ends.entry(line.net.clone()).or_insert((Coord::MAX, Coord::MIN));
            *ends = (ends.0.min(line.x), ends.1.max(line.x));
        }
        let mut extent = extent.unwrap();
        extent = Rect::new(line.x - LINE / 2, extent.y0, line.x + LINE / 2, extent.y1);
        if line.to_bottom {
            extent = Rect::new(extent.x0, bottom, extent.x1, extent.y1);
            drawn.terminals.push((line.net.clone(), "met2".into(), Rect::new(extent.x0, bottom, extent.x1, p_outer.y0)));
        }
        if line.to_top {
            extent = Rect::new(extent.x0, extent.y0, extent.x1, top_edge);
            drawn.terminals.push((line.net.clone(), "met2".into(), Rect::new(extent.x0, n_outer.y1 + well_edge, extent.x1, top_edge)));
        }
        core.add("met2", extent);
    }
    for (net, (xa, xb)) in &track_ends {
        let y = track_y(net).unwrap();
        core.add("met3", Rect::new(xa - TRACK / 2, y - TRACK / 2, xb + TRACK / 2, y + TRACK / 2));
    }
    drawn.terminals.push(("VSS".into(), "met1".into(), p_sides[0]));
    drawn.terminals.push(("VDD".into(), "met1".into(), n_sides[1]));
    for port in &ports {
        if !drawn.terminals.iter().any(|(net, _, _)| *net == port.name) {
            return Err(Error(format!("s2d_drivers: port {} reaches no edge", port.name)));
        }
    }
    Ok(top("s2d_drivers", &ports, core, &drawn))
}

