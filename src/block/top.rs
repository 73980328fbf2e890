//! The s2d converter drawn whole: every part placed once as its own subcircuit (the OTA twice) and routed
//! on met3 and met4, with met5 for the supplies.
//!
//! The parts stand in one stack on the right: the bias block, the sinks, the core (R under the followers,
//! an OTA on either side), the fold sources, the rows and, at the top edge, the code drivers. The CMFB stands
//! on the left, its top level with the top of the rows, and a channel of met3 columns between the two carries
//! the bias levels, the supplies of the bias block and the sinks, and IN, REF and IBIAS to the bottom edge.
//! The folding nodes run straight up from the followers through the fold sources into the rows.

use super::s2d;
use crate::cell::{Cell, Shape};
use crate::error::Error;
use crate::geom::{um, Coord, Rect, Transform};
use crate::kit::Kit;
use std::collections::BTreeMap;
use std::rc::Rc;

const GAP: Coord = 2000;
// the followers' deep n-well keeps 4.5 um to any other n-well (nwell.7) and stands 0.4 um inside the cell
const WELL_GAP: Coord = 5000;
const COLUMN_WIDTH: Coord = 400;
const COLUMN_PITCH: Coord = 1000;
const LINE: Coord = 400;
const CODE_LINE: Coord = 340;
const CODE_TRACK: Coord = 400;
const CODE_PITCH: Coord = 800;
const FINGER: Coord = 2000;
const SPINE: Coord = 3000;
// a lone landing of a via stack on met3 or met4 must meet the 0.24 um2 area rule (met3.6, met4.4a)
const LANDING: Coord = 500;

/// Channel columns from the CMFB side inwards.
const COLUMNS: &[&str] = &["VBP", "VPR", "V12", "VDD", "VSS", "IBIAS", "REF", "IN"];

/// The nets that the benches and the nodeset name inside a part, as the top cell's name, the instance and
/// the path and net of the child's own drawing where its metal is found.
const INNER: &[(&str, &str, &[&str], &str)] = &[
    ("boost1_out", "SINKS", &["X0", "SINK"], "G1"),
    ("boost2_out", "SINKS", &["X0", "SINK"], "G2"),
    ("sink1_s", "SINKS", &["X0", "SINK"], "S1"),
    ("sink2_s", "SINKS", &["X0", "SINK"], "S2"),
    ("cmfb_fast", "CMFB", &["X0"], "fast"),
    ("cmfb_slow", "CMFB", &["X0"], "slow"),
    ("cmfb_sense", "CMFB", &["X0"], "sense"),
    ("cmfb_ftail", "CMFB", &["X0"], "ftail"),
    ("cmfb_fdiode", "CMFB", &["X0"], "fdiode"),
    ("cmfb_sdiode", "CMFB", &["X0"], "sdiode"),
    ("cmfb_stail", "CMFB", &["X0"], "stail"),
    ("cmfb_slow_in", "CMFB", &["X0"], "slow_in"),
    ("ota1_first", "OTA1", &["X0"], "first"),
    ("ota1_diode", "OTA1", &["X0"], "diode"),
    ("ota1_tail", "OTA1", &["X0"], "tail"),
    ("ota2_first", "OTA2", &["X0"], "first"),
    ("ota2_diode", "OTA2", &["X0"], "diode"),
    ("ota2_tail", "OTA2", &["X0"], "tail"),
    ("bias_tail", "BIAS", &["X0"], "tail"),
    ("bias_mirror", "BIAS", &["X0"], "mirror"),
    ("bias_top", "BIAS", &["X0"], "top"),
];

/// A part placed in the top cell.
struct Part {
    instance: String,
    cell: Rc<Cell>,
    at: Transform,
    bbox: Rect,
    /// The top cell's net on each port.
    nets: Vec<(String, String)>,
}

impl Part {
    /// The part's labelled metal of one port, in the top cell's coordinates.
    fn pins(&self, net: &str) -> Vec<(String, Rect)> {
        self.cell.pins.iter().filter(|pin| pin.net == net).map(|pin| (pin.layer.clone(), self.at.apply(&pin.rect))).collect()
    }

    fn pin(&self, net: &str) -> Result<Rect, Error> {
        self.pins(net).first().map(|(_, rect)| *rect).ok_or_else(|| Error(format!("s2d: {} has no pin {net}", self.cell.name)))
    }

    /// Metal of an inner net of the part, from the terminals that its groups keep as pins.
    fn inner(&self, path: &[&str], net: &str) -> Vec<(String, Rect)> {
        let (mut cell, mut at) = (self.cell.as_ref(), self.at);
        for step in path {
            match cell.instances.iter().find(|instance| instance.name == *step) {
                Some(instance) => {
                    at = instance.at.then(&at);
                    cell = instance.cell.as_ref();
                }
                None => return Vec::new(),
            }
        }
        let mut out = Vec::new();
        collect(cell, &at, net, &mut out);
        out
    }
}

fn collect(cell: &Cell, at: &Transform, net: &str, out: &mut Vec<(String, Rect)>) {
    out.extend(cell.pins.iter().filter(|pin| pin.net == net).map(|pin| (pin.layer.clone(), at.apply(&pin.rect))));
    for instance in &cell.instances {
        collect(&instance.cell, &instance.at.then(at), net, out);
    }
}

/// The top cell while it is routed: every shape drawn here with its net, and the parts' metal to keep clear of.
struct Board<'a> {
    kit: &'a Kit,
    cell: Cell,
    parts: Vec<Part>,
    wires: Vec<(String, String, Rect)>,
    /// Every part's shapes in this cell's coordinates, by layer, with the part's index.
    flat: BTreeMap<String, Vec<(usize, Rect)>>,
}

fn spacing(kit: &Kit, layer: &str) -> Coord {
    match layer {
        "met1" => kit.rule("met1.space"),
        "met2" => kit.rule("met2.space"),
        "met3" => kit.rule("met3.space"),
        "met4" => kit.rule("met4.space"),
        "met5" => kit.rule("met5.space"),
        _ => 0,
    }
}

impl<'a> Board<'a> {
    fn part(&self, instance: &str) -> &Part {
        self.parts.iter().find(|part| part.instance == instance).unwrap_or_else(|| panic!("no part {instance}"))
    }

    fn add(&mut self, net: &str, layer: &str, rect: Rect) -> Rect {
        self.cell.add(layer, rect);
        self.wires.push((net.to_string(), layer.to_string(), rect));
        rect
    }

    /// A wire of `width` on `layer` from (xa, ya) to (xb, yb), which must share x or y; the ends reach half a
    /// width past the points, so that two wires meeting at a corner overlap.
    fn wire(&mut self, net: &str, layer: &str, width: Coord, a: (Coord, Coord), b: (Coord, Coord)) -> Rect {
        assert!(a.0 == b.0 || a.1 == b.1, "{net}: a {layer} wire from {a:?} to {b:?} is not straight");
        let half = width / 2;
        self.add(net, layer, Rect::new(a.0.min(b.0) - half, a.1.min(b.1) - half, a.0.max(b.0) - half + width, a.1.max(b.1) - half + width))
    }

    /// One cut at (x, y) with the landings on the metals below and above it. The lower landing is longer
    /// along x, for a horizontal track.
    fn via(&mut self, net: &str, cut: &str, x: Coord, y: Coord) {
        let kit = self.kit;
        let (size, low, enc_low, high, enc_high) = match cut {
            "via1" => (kit.rule("via1.size"), "met1", (kit.rule("via1.met1_enc_end"), kit.rule("via1.met1_enc")), "met2", kit.rule("via1.met2_enc_end")),
            "via2" => (kit.rule("via2.size"), "met2", (kit.rule("via2.met2_enc_end"), kit.rule("via2.met2_enc")), "met3", kit.rule("via2.met3_enc")),
            "via3" => (kit.rule("via3.size"), "met3", (kit.rule("via3.met3_enc_end"), kit.rule("via3.met3_enc_end")), "met4", kit.rule("via3.met4_enc")),
            _ => (kit.rule("via4.size"), "met4", (kit.rule("via4.met4_enc"), kit.rule("via4.met4_enc")), "met5", kit.rule("via4.met5_enc")),
        };
        let cut_rect = Rect::centred(x, y, size, size);
        self.cell.add(cut, cut_rect);
        let lower = cut_rect.grow_xy(enc_low.0, enc_low.1);
        let lower = if low == "met1" || low == "met2" { lower } else { lower.union(&Rect::centred(x, y, kit.rule(&format!("{low}.width")), kit.rule(&format!("{low}.width")))) };
        self.add(net, low, lower);
        self.add(net, high, cut_rect.grow(enc_high));
    }

    /// Cuts from `from` up to `to` at one point, each metal between them landed with LANDING square.
    fn stack(&mut self, net: &str, x: Coord, y: Coord, from: &str, to: &str) {
        const METALS: &[&str] = &["met1", "met2", "met3", "met4", "met5"];
        const CUTS: &[&str] = &["via1", "via2", "via3", "via4"];
        let low = METALS.iter().position(|m| *m == from).unwrap();
        let high = METALS.iter().position(|m| *m == to).unwrap();
        for level in low..high {
            self.via(net, CUTS[level], x, y);
            if level + 1 < high && (METALS[level + 1] == "met3" || METALS[level + 1] == "met4") {
                self.add(net, METALS[level + 1], Rect::centred(x, y, LANDING, LANDING));
            }
        }
    }

    /// Takes the parts' shapes once every part is placed.
    fn index(&mut self) {
        self.flat.clear();
        for (index, part) in self.parts.iter().enumerate() {
            for Shape { layer, rect } in part.cell.flat_shapes() {
                self.flat.entry(layer).or_default().push((index, part.at.apply(&rect)));
            }
        }
    }

    /// Shapes of the parts on a layer, without the metal that reaches a pin of `net` on that layer.
    fn foreign(&self, net: &str, layer: &str) -> Vec<Rect> {
        let Some(shapes) = self.flat.get(layer) else { return Vec::new() };
        let mut own = vec![false; shapes.len()];
        let mut queue: Vec<usize> = Vec::new();
        for (index, part) in self.parts.iter().enumerate() {
            let ports = part.nets.iter().filter(|(_, outer)| outer == net).map(|(port, _)| port.as_str());
            for (_, pin) in ports.flat_map(|port| part.pins(port)).filter(|(l, _)| l == layer) {
                for (k, (owner, rect)) in shapes.iter().enumerate() {
                    if *owner == index && !own[k] && pin.grow(1).intersects(rect) {
                        own[k] = true;
                        queue.push(k);
                    }
                }
            }
        }
        // the rest of the pin's metal, touching shape by shape, found through buckets of 5 um
        const BUCKET: Coord = 5000;
        let mut buckets: BTreeMap<(Coord, Coord), Vec<usize>> = BTreeMap::new();
        for (k, (_, rect)) in shapes.iter().enumerate() {
            for bx in rect.x0.div_euclid(BUCKET)..=rect.x1.div_euclid(BUCKET) {
                for by in rect.y0.div_euclid(BUCKET)..=rect.y1.div_euclid(BUCKET) {
                    buckets.entry((bx, by)).or_default().push(k);
                }
            }
        }
        while let Some(k) = queue.pop() {
            let (owner, rect) = shapes[k];
            let grown = rect.grow(1);
            for bx in grown.x0.div_euclid(BUCKET)..=grown.x1.div_euclid(BUCKET) {
                for by in grown.y0.div_euclid(BUCKET)..=grown.y1.div_euclid(BUCKET) {
                    for &other in buckets.get(&(bx, by)).map(Vec::as_slice).unwrap_or(&[]) {
                        if !own[other] && shapes[other].0 == owner && grown.intersects(&shapes[other].1) {
                            own[other] = true;
                            queue.push(other);
                        }
                    }
                }
            }
        }
        shapes.iter().zip(own).filter(|(_, mine)| !mine).map(|((_, rect), _)| *rect).collect()
    }

    /// Whether a wire of `net` on `layer` keeps its spacing to every other net drawn so far.
    fn free(&self, net: &str, layer: &str, rect: &Rect, foreign: &[Rect]) -> bool {
        let halo = rect.grow(spacing(self.kit, layer));
        foreign.iter().all(|other| !halo.intersects(other)) && self.wires.iter().all(|(n, l, other)| n == net || l != layer || !halo.intersects(other))
    }

    /// The lowest y in [low, high] where a horizontal wire of `net` from xa to xb on `layer` is free.
    fn free_row(&self, net: &str, layer: &str, width: Coord, xa: Coord, xb: Coord, low: Coord, high: Coord) -> Option<Coord> {
        let foreign = self.foreign(net, layer);
        let mut y = low;
        while y <= high {
            let rect = Rect::new(xa.min(xb) - width / 2, y - width / 2, xa.max(xb) + width / 2, y + width / 2);
            if self.free(net, layer, &rect, &foreign) {
                return Some(y);
            }
            y += 50;
        }
        None
    }

    /// Every clash between a wire drawn here and another net, drawn here or in a part.
    fn clashes(&self) -> Vec<String> {
        let mut out = Vec::new();
        let mut foreign: BTreeMap<(String, String), Vec<Rect>> = BTreeMap::new();
        for (index, (net, layer, rect)) in self.wires.iter().enumerate() {
            let others = foreign.entry((net.clone(), layer.clone())).or_insert_with(|| self.foreign(net, layer));
            let halo = rect.grow(spacing(self.kit, layer));
            if let Some(other) = others.iter().find(|other| halo.intersects(other)) {
                out.push(format!("{net} on {layer} at {rect} comes near a part's shape at {other}"));
            }
            for (n, l, other) in &self.wires[index + 1..] {
                if n != net && l == layer && halo.intersects(other) {
                    out.push(format!("{net} on {layer} at {rect} comes near {n} at {other}"));
                }
            }
        }
        out
    }
}

/// The cells that `s2d` places, by name.
fn find<'c>(cells: &'c [Rc<Cell>], name: &str) -> Result<&'c Rc<Cell>, Error> {
    cells.iter().find(|cell| cell.name == name).ok_or_else(|| Error(format!("s2d: the part {name} was not built")))
}

fn size(cell: &Cell) -> (Coord, Coord) {
    let bbox = cell.bbox().unwrap();
    (bbox.width(), bbox.height())
}

pub fn converter(kit: &Kit, cells: &[Rc<Cell>]) -> Result<Cell, Error> {
    let get = |name: &str| find(cells, name).map(Rc::clone);
    let (cmfb, bias, sinks, rdeg, followers) = (get("s2d_cmfb")?, get("s2d_bias")?, get("s2d_sinks")?, get("s2d_rdeg")?, get("s2d_followers")?);
    let (ota, fold, rows, drivers) = (get("s2d_ota")?, get("s2d_fold_pair")?, get("s2d_rows")?, get("s2d_drivers")?);
    let pin = |cell: &Cell, net: &str| -> Result<Rect, Error> {
        cell.pins.iter().find(|pin| pin.net == net).map(|pin| pin.rect).ok_or_else(|| Error(format!("s2d: {} has no pin {net}", cell.name)))
    };

    // placement, from the parts' sizes and pins
    let (cmfb_w, cmfb_h) = size(&cmfb);
    let (_, bias_h) = size(&bias);
    let (_, sinks_h) = size(&sinks);
    let (rdeg_w, rdeg_h) = size(&rdeg);
    let (followers_w, followers_h) = size(&followers);
    let (ota_w, ota_h) = size(&ota);
    let (_, fold_h) = size(&fold);
    let (_, rows_h) = size(&rows);

    let channel_x = cmfb_w + GAP;
    let stack_x = channel_x + COLUMNS.len() as Coord * COLUMN_PITCH + GAP;
    let sinks_y = bias_h + GAP;
    let sinks_top = sinks_y + sinks_h;
    let (x1, x2) = (pin(&sinks, "X1")?, pin(&sinks, "X2")?);
    let middle = stack_x + (x1.x0 + x2.x1) / 2;
    let rdeg_at = (middle - rdeg_w / 2, sinks_top + GAP);
    let followers_at = (middle - followers_w / 2, rdeg_at.1 + rdeg_h + WELL_GAP);
    let ota1_at = (rdeg_at.0 - GAP - ota_w, sinks_top + GAP);
    let ota2_at = (rdeg_at.0 + rdeg_w + GAP, sinks_top + GAP);
    let fold_y = (followers_at.1 + followers_h + WELL_GAP).max(ota1_at.1 + ota_h + 3 * GAP);
    // the folding nodes: the fold sources' drains right under the rows' F stripes, halfway over the followers
    let (row_f1, row_f2) = (pin(&rows, "F1")?, pin(&rows, "F2")?);
    let (fold_d1, fold_d2) = (pin(&fold, "D1")?, pin(&fold, "D2")?);
    if row_f2.x0 - row_f1.x0 != fold_d2.x0 - fold_d1.x0 {
        return Err(Error("s2d: the rows' F stripes and the fold sources' drains do not share one pitch".into()));
    }
    let rows_x = middle - (row_f1.x0 + row_f2.x1) / 2;
    let fold_x = rows_x + row_f1.x0 - fold_d1.x0;
    let rows_y = fold_y + fold_h + GAP;
    let rows_top = rows_y + rows_h;
    let cmfb_y = (rows_top - cmfb_h).max(0);

    let mut cell = Cell::new("s2d");
    cell.ports = s2d::ports();
    let mut board = Board { kit, cell: Cell::new("s2d"), parts: Vec::new(), wires: Vec::new(), flat: BTreeMap::new() };
    let place = |board: &mut Board, instance: &str, part: &Rc<Cell>, x: Coord, y: Coord, flip: bool| {
        let (_, height) = size(part);
        let at = if flip { Transform::mirrored(x, y + height) } else { Transform::shift(x, y) };
        let bbox = at.apply(&part.bbox().unwrap());
        board.parts.push(Part { instance: instance.to_string(), cell: part.clone(), at, bbox, nets: Vec::new() });
    };
    place(&mut board, "CMFB", &cmfb, 0, cmfb_y, false);
    place(&mut board, "BIAS", &bias, stack_x, 0, false);
    place(&mut board, "SINKS", &sinks, stack_x, sinks_y, false);
    place(&mut board, "RDEG", &rdeg, rdeg_at.0, rdeg_at.1, false);
    place(&mut board, "FOLLOWERS", &followers, followers_at.0, followers_at.1, false);
    place(&mut board, "OTA1", &ota, ota1_at.0, ota1_at.1, false);
    place(&mut board, "OTA2", &ota, ota2_at.0, ota2_at.1, false);
    place(&mut board, "FOLD_PAIR", &fold, fold_x, fold_y, false);
    place(&mut board, "ROWS", &rows, rows_x, rows_y, false);

    // code lines: the drivers upside down above the rows, with a channel between them
    let plan = code_plan(&board, &drivers)?;
    let drivers_y = rows_top + plan.height;
    place(&mut board, "DRIVERS", &drivers, plan.drivers_x, drivers_y, true);

    // one instance of each part, on the nets that its placement gives its ports
    for placement in s2d::placements() {
        let instance = placement.instance;
        let part = board.parts.iter_mut().find(|part| part.instance == instance).ok_or_else(|| Error(format!("s2d: {instance} is not placed")))?;
        let nets: Vec<(&str, &str)> = placement.nets.iter().map(|(port, net)| (port.as_str(), net.as_str())).collect();
        cell.instance(instance, part.cell.clone(), part.at, &nets)?;
        part.nets = placement.nets;
    }

    board.index();
    route_core(&mut board)?;
    let columns = route_channel(&mut board)?;
    route_code(&mut board, &plan)?;
    route_supplies(&mut board, &columns)?;
    route_outputs(&mut board)?;
    labels(&mut board)?;

    let clashes = board.clashes();
    if !clashes.is_empty() {
        return Err(Error(format!("s2d: {} clashes in the routing:\n{}", clashes.len(), clashes.join("\n"))));
    }

    cell.shapes = board.cell.shapes;
    cell.pins = board.cell.pins;
    cell.labels = board.cell.labels;
    let bbox = cell.bbox().unwrap();
    cell.add("boundary", bbox);
    println!("s2d: {:.3} x {:.3} um, {:.0} um2", um(bbox.width()), um(bbox.height()), um(bbox.width()) * um(bbox.height()));
    Ok(cell)
}

/// X1 and X2 from the sinks through R to the followers' sources and the OTAs' inverting inputs, the OTA
/// outputs to the followers' gates, and the folding nodes from the followers' drains up to the rows.
fn route_core(board: &mut Board) -> Result<(), Error> {
    let kit = board.kit;
    let (sinks, rdeg, followers) = (board.part("SINKS"), board.part("RDEG"), board.part("FOLLOWERS"));
    let (ota1, ota2, fold, rows) = (board.part("OTA1"), board.part("OTA2"), board.part("FOLD_PAIR"), board.part("ROWS"));
    let sinks_top = sinks.bbox.y1;

    struct Side {
        x: &'static str,
        s: &'static str,
        d: &'static str,
        g: &'static str,
        out: &'static str,
        f: &'static str,
        ota: &'static str,
        sign: Coord,
    }
    let sides = [
        Side { x: "X1", s: "S1", d: "D1", g: "G1", out: "ota1_out", f: "F1", ota: "OTA1", sign: -1 },
        Side { x: "X2", s: "S2", d: "D2", g: "G2", out: "ota2_out", f: "F2", ota: "OTA2", sign: 1 },
    ];
    let via2_reach = kit.rule("via2.size") / 2 + kit.rule("via2.met2_enc_end");
    let mut plans = Vec::new();
    for side in &sides {
        let ota = if side.ota == "OTA1" { ota1 } else { ota2 };
        let sink_pin = sinks.pin(side.x)?;
        let pad = rdeg.pin(side.x)?;
        let source = followers.pin(side.s)?;
        let drain = followers.pin(side.d)?;
        let gate = followers.pin(side.g)?;
        let inn = ota.pin("INN")?;
        let out = ota.pin("OUT")?;
        let fold_drain = fold.pin(&format!("D{}", &side.f[1..]))?;
        let row_f = rows.pin(side.f)?;
        plans.push((side, sink_pin, pad, source, drain, gate, inn, out, fold_drain, row_f));
    }

    for (side, sink_pin, pad, source, drain, gate, inn, out, fold_drain, row_f) in plans {
        let sign = side.sign;
        let outer = |rect: &Rect| if sign < 0 { rect.x0 } else { rect.x1 };
        let inner = |rect: &Rect| if sign < 0 { rect.x1 } else { rect.x0 };

        // X: the source's outer end, clear of the drain's landing
        let x = outer(&source) - sign * 400;
        let source_y = source.cy();
        board.via(side.x, "via1", x, source_y);
        board.via(side.x, "via2", x, source_y);
        let jog_y = sinks_top + 600;
        let top_y = inn.cy() + 1100;
        board.wire(side.x, "met3", LINE, (x, jog_y), (x, top_y));
        let pin_x = sink_pin.cx();
        board.add(side.x, "met3", Rect::new(sink_pin.x0, sink_pin.y1 - 400, sink_pin.x1, jog_y + LINE / 2));
        board.wire(side.x, "met3", LINE, (x, jog_y), (pin_x, jog_y));
        // R's end: a via onto its pad next to the line
        let pad_x = (inner(&pad) + sign * 250).max(pad.x0 + 250).min(pad.x1 - 250);
        board.via(side.x, "via1", pad_x, pad.cy());
        board.via(side.x, "via2", pad_x, pad.cy());
        board.wire(side.x, "met3", LINE, (pad_x, pad.cy()), (x, pad.cy()));
        // the OTA's inverting input, over the top of the OTA and down at its pin
        let inn_x = inn.x0 + via2_reach + 50;
        board.via(side.x, "via2", inn_x, inn.cy());
        board.wire(side.x, "met3", LINE, (x, top_y), (inn_x, top_y));
        board.wire(side.x, "met3", LINE, (inn_x, top_y), (inn_x, inn.cy()));

        // F: the fold source's drain stripe up into the rows' stripe, and down over the followers to the drain
        let trunk = Rect::new(fold_drain.x0, drain.cy() - LINE / 2, fold_drain.x1, fold_drain.y0 + 10);
        board.add(side.f, "met3", trunk);
        board.add(side.f, "met3", Rect::new(fold_drain.x0, fold_drain.y1 - 10, fold_drain.x1, row_f.y0 + 10));
        let drain_x = drain.cx();
        board.via(side.f, "via2", drain_x, drain.cy());
        board.wire(side.f, "met3", LINE, (drain_x, drain.cy()), (trunk.cx(), drain.cy()));

        // the OTA's output to the follower's gate: met4 on the left, where X runs on met3 over the OTA, and
        // met3 on the right, where REF comes down on met4
        let gate_y = gate.cy();
        let gate_x = gate.cx();
        let net = side.out;
        // On the right the line crosses X on met4 instead where the gate sits below X's turn to the OTA,
        // which happens when a shorter R brings the followers down.
        let crosses_x = sign > 0 && gate_y < top_y + LINE + kit.rule("met3.space");
        if crosses_x {
            board.add(net, "met3", Rect::new(out.x0, out.y1 - 10, out.x1, gate_y + LINE / 2));
            board.stack(net, out.cx(), gate_y, "met3", "met4");
            board.wire(net, "met4", LINE, (out.cx(), gate_y), (gate_x, gate_y));
            board.stack(net, gate_x, gate_y, "met2", "met4");
        } else if sign < 0 {
            let foot = out.y1 - 300;
            board.via(net, "via3", out.cx(), foot);
            board.wire(net, "met4", LINE, (out.cx(), foot), (out.cx(), gate_y));
            board.wire(net, "met4", LINE, (out.cx(), gate_y), (gate_x, gate_y));
            board.stack(net, gate_x, gate_y, "met2", "met4");
        } else {
            board.via(net, "via2", gate_x, gate_y);
            board.add(net, "met3", Rect::new(out.x0, out.y1 - 10, out.x1, gate_y + LINE / 2));
            board.wire(net, "met3", LINE, (out.cx(), gate_y), (gate_x, gate_y));
        }
    }
    Ok(())
}

/// Where the code drivers go and how their 28 lines reach the rows.
struct CodePlan {
    drivers_x: Coord,
    height: Coord,
    /// Net, x at the drivers, x over the rows, and the track, counted from the top; None runs straight.
    lines: Vec<(String, Coord, Coord, Option<usize>)>,
    tracks: usize,
}

/// The level nets between the drivers and the rows, in the drivers' pin order.
fn levels(drivers: &Cell) -> Vec<String> {
    let inputs: Vec<String> = s2d::ports().iter().map(|port| port.name.clone()).collect();
    drivers.ports.iter().filter(|port| !inputs.contains(&port.name)).map(|port| port.name.clone()).collect()
}

/// The x of each level over the rows: the G stripes and the D2 stripes straight down to their upper ends,
/// and the D1 lines on columns east of them, each of which jogs west over the rows onto its stripe.
fn row_columns(rows: &Part, names: &[String]) -> Result<Vec<(String, Coord)>, Error> {
    let mut stripes: Vec<(String, Rect)> = Vec::new();
    for name in names {
        stripes.push((name.clone(), rows.pin(name)?));
    }
    let d2: Vec<&(String, Rect)> = stripes.iter().filter(|(n, _)| n.starts_with("D2")).collect();
    let east = d2.iter().map(|(_, r)| r.cx()).max().unwrap_or(rows.bbox.x0) + CODE_PITCH;
    let mut d1: Vec<&(String, Rect)> = stripes.iter().filter(|(n, _)| n.starts_with("D1")).collect();
    d1.sort_by_key(|(_, r)| r.x0);
    let mut out = Vec::new();
    for (name, rect) in &stripes {
        if !name.starts_with("D1") {
            out.push((name.clone(), rect.cx()));
        }
    }
    for (index, (name, _)) in d1.iter().enumerate() {
        out.push((name.clone(), east + index as Coord * CODE_PITCH));
    }
    Ok(out)
}

fn code_plan(board: &Board, drivers: &Cell) -> Result<CodePlan, Error> {
    let rows = board.part("ROWS");
    let names = levels(drivers);
    let columns = row_columns(rows, &names)?;
    let tops: Vec<(String, Coord)> = names
        .iter()
        .map(|name| drivers.pins.iter().find(|pin| pin.net == *name).map(|pin| (name.clone(), pin.rect.cx())).ok_or_else(|| Error(format!("s2d: the drivers have no pin {name}"))))
        .collect::<Result<_, _>>()?;
    let clear = CODE_LINE + board.kit.rule("met4.space");
    let mut best: Option<CodePlan> = None;
    let first = columns.iter().map(|(_, x)| *x).min().unwrap();
    for step in -40..=40 {
        let drivers_x = first - tops[0].1 + step * 100;
        let lines: Vec<(String, Coord, Coord)> =
            tops.iter().map(|(name, x)| (name.clone(), drivers_x + x, columns.iter().find(|(n, _)| n == name).unwrap().1)).collect();
        let Some((tracks, count)) = assign_tracks(&lines, clear) else { continue };
        if best.as_ref().map_or(true, |plan| count < plan.tracks) {
            let height = (count as Coord + 1) * CODE_PITCH + 2 * GAP;
            let lines = lines.into_iter().zip(tracks).map(|((name, top, bottom), track)| (name, top, bottom, track)).collect();
            best = Some(CodePlan { drivers_x, height, lines, tracks: count });
        }
    }
    best.ok_or_else(|| Error("s2d: no placement of the code drivers lets the code lines cross without a dogleg".into()))
}

/// Channel tracks for lines from `top` x to `bottom` x: met4 verticals, met3 tracks. A line whose top
/// vertical comes within `clear` of another's bottom vertical takes a higher track; lines on one track keep
/// apart. Gives each line's track (None for a straight one) and the count, or None for a cycle.
fn assign_tracks(lines: &[(String, Coord, Coord)], clear: Coord) -> Option<(Vec<Option<usize>>, usize)> {
    let n = lines.len();
    let straight: Vec<bool> = lines.iter().map(|(_, top, bottom)| top == bottom).collect();
    // a straight line's vertical runs the whole height and must keep clear of every other vertical
    for i in 0..n {
        for j in 0..n {
            if i != j && straight[i] && ((lines[j].1 - lines[i].1).abs() < clear || (lines[j].2 - lines[i].1).abs() < clear) {
                return None;
            }
        }
    }
    let above: Vec<Vec<usize>> = (0..n)
        .map(|j| (0..n).filter(|&i| i != j && !straight[i] && !straight[j] && (lines[i].1 - lines[j].2).abs() < clear).collect())
        .collect();
    let span = |i: usize| (lines[i].1.min(lines[i].2) - CODE_TRACK, lines[i].1.max(lines[i].2) + CODE_TRACK);
    let mut track: Vec<Option<usize>> = vec![None; n];
    let mut placed: Vec<bool> = straight.clone();
    let mut count = 0;
    while placed.iter().any(|p| !p) {
        let mut ready: Vec<usize> = (0..n).filter(|&j| !placed[j] && above[j].iter().all(|&i| placed[i] && track[i].is_some_and(|t| t < count) || straight[i])).collect();
        if ready.is_empty() {
            return None;
        }
        ready.sort_by_key(|&j| span(j).0);
        let mut end = Coord::MIN;
        for j in ready {
            let (x0, x1) = span(j);
            if x0 > end {
                track[j] = Some(count);
                placed[j] = true;
                end = x1;
            }
        }
        count += 1;
    }
    Some((track, count))
}

fn route_code(board: &mut Board, plan: &CodePlan) -> Result<(), Error> {
    let rows = board.part("ROWS");
    let drivers = board.part("DRIVERS");
    let rows_top = rows.bbox.y1;
    let channel_top = drivers.bbox.y0 - GAP - CODE_PITCH / 2;
    let track_y = move |track: usize| channel_top - track as Coord * CODE_PITCH;
    let mut stripes = Vec::new();
    for (name, _, _, _) in &plan.lines {
        stripes.push((rows.pin(name)?, drivers.pin(name)?));
    }
    let d1: Vec<(String, Rect)> = {
        let mut list: Vec<(String, Rect)> = plan.lines.iter().zip(&stripes).filter(|((n, _, _, _), _)| n.starts_with("D1")).map(|((n, _, _, _), (r, _))| (n.clone(), *r)).collect();
        list.sort_by_key(|(_, r)| r.x0);
        list
    };
    let d2_low = plan.lines.iter().zip(&stripes).filter(|((n, _, _, _), _)| n.starts_with("D2")).map(|(_, (r, _))| r.y0).min().unwrap_or(rows_top);
    for ((name, top, bottom, track), (stripe, pin)) in plan.lines.iter().zip(&stripes) {
        let net = s2d::level_net(name);
        // the driver's output pin up to met4
        let pin_y = pin.cy();
        board.stack(&net, *top, pin_y, "met2", "met4");
        let knee = match track {
            Some(track) => {
                let y = track_y(*track);
                board.wire(&net, "met4", CODE_LINE, (*top, pin_y), (*top, y));
                board.via(&net, "via3", *top, y);
                board.wire(&net, "met3", CODE_TRACK, (*top, y), (*bottom, y));
                board.via(&net, "via3", *bottom, y);
                // two verticals of one line closer than the met4 spacing are joined on met4 as well
                if (top - bottom).abs() < CODE_LINE + board.kit.rule("met4.space") {
                    board.wire(&net, "met4", CODE_LINE, (*top, y), (*bottom, y));
                }
                y
            }
            None => pin_y,
        };
        let end_y = stripe.y1 - 250;
        if name.starts_with("D1") {
            // down east of the D2 stripes, then west under them onto the stripe; the westmost jogs highest, so
            // that no jog crosses another line
            let rank = d1.iter().position(|(n, _)| n == name).unwrap() as Coord;
            let jog_y = d2_low - GAP - rank * CODE_PITCH;
            board.wire(&net, "met4", CODE_LINE, (*bottom, knee), (*bottom, jog_y));
            board.wire(&net, "met4", CODE_LINE, (*bottom, jog_y), (stripe.cx(), jog_y));
            board.wire(&net, "met4", CODE_LINE, (stripe.cx(), jog_y), (stripe.cx(), end_y));
        } else {
            board.wire(&net, "met4", CODE_LINE, (*bottom, knee), (*bottom, end_y));
        }
        board.via(&net, "via3", stripe.cx(), end_y);
    }
    Ok(())
}

/// The channel: every left-edge pin of the bias block and the sinks on met2 to its column, the columns, and
/// the lines that leave them for the OTAs, the fold sources and the CMFB.
fn route_channel(board: &mut Board) -> Result<BTreeMap<String, Rect>, Error> {
    let column_x = |net: &str| {
        let index = COLUMNS.iter().position(|known| *known == net).unwrap() as Coord;
        board.part("CMFB").bbox.x1 + GAP + index * COLUMN_PITCH + COLUMN_WIDTH / 2
    };
    let columns: BTreeMap<&str, Coord> = COLUMNS.iter().map(|net| (*net, column_x(net))).collect();
    let mut spans: BTreeMap<&str, (Coord, Coord)> = BTreeMap::new();
    let reach = |spans: &mut BTreeMap<&str, (Coord, Coord)>, net: &'static str, y: Coord| {
        let span = spans.entry(net).or_insert((y, y));
        *span = (span.0.min(y), span.1.max(y));
    };

    // left-edge pins, bias block and sinks
    fn top_net(net: &str) -> &str {
        match net {
            "VBP" => "bias_vbp",
            "VPR" => "bias_vpr",
            "V12" => "bias_v12",
            other => other,
        }
    }
    for instance in ["BIAS", "SINKS"] {
        let part = board.part(instance);
        let mut list = Vec::new();
        for net in COLUMNS {
            for (layer, rect) in part.pins(net) {
                if layer == "met2" {
                    list.push((*net, rect));
                }
            }
        }
        for (net, rect) in list {
            let x = columns[net];
            let y = rect.cy();
            board.add(top_net(net), "met2", Rect::new(x - 200, rect.y0, rect.x0 + 500, rect.y1));
            board.via(top_net(net), "via2", x, y);
            reach(&mut spans, net, y);
        }
    }

    let (ota1, ota2, cmfb, fold) = (board.part("OTA1"), board.part("OTA2"), board.part("CMFB"), board.part("FOLD_PAIR"));
    let (inp1, inp2) = (ota1.pin("INP")?, ota2.pin("INP")?);
    let (vbp1, vbp2, cmfb_vbp, fold_g) = (ota1.pin("VBP")?, ota2.pin("VBP")?, cmfb.pin("VBP")?, fold.pin("G")?);
    let cmfb_vdd = cmfb.pin("VDD")?;
    let corridor = ota1.bbox.y1.max(ota2.bbox.y1) + 1300;
    let (ref_y, vbp_y) = (corridor, corridor + 1200);
    let input_x = |inp: &Rect| inp.x0 + 1150;

    // inputs: a stack onto the pin's track, beside the inverting input's landing
    for (net, inp) in [("IN", inp1), ("REF", inp2)] {
        board.via(net, "via2", input_x(&inp), inp.cy());
        board.add(net, "met3", Rect::centred(input_x(&inp), inp.cy(), LANDING, LANDING));
        board.via(net, "via3", input_x(&inp), inp.cy());
    }
    let in_x = columns["IN"];
    board.wire("IN", "met4", LINE, (input_x(&inp1), inp1.cy()), (in_x, inp1.cy()));
    board.via("IN", "via3", in_x, inp1.cy());
    reach(&mut spans, "IN", inp1.cy());
    reach(&mut spans, "IN", 0);

    // REF across the corridor above the OTAs and down onto OTA2's input
    let ref_x = columns["REF"];
    board.via("REF", "via3", ref_x, ref_y);
    board.wire("REF", "met4", LINE, (ref_x, ref_y), (input_x(&inp2), ref_y));
    board.wire("REF", "met4", LINE, (input_x(&inp2), ref_y), (input_x(&inp2), inp2.cy()));
    reach(&mut spans, "REF", ref_y);
    reach(&mut spans, "REF", 0);
    reach(&mut spans, "IBIAS", 0);

    // VBP above REF to both OTAs, coming down on met3 so that it does not cross REF
    let vbp_x = columns["VBP"];
    board.via("bias_vbp", "via3", vbp_x, vbp_y);
    board.wire("bias_vbp", "met4", LINE, (vbp_x, vbp_y), (vbp2.cx(), vbp_y));
    for pin in [vbp1, vbp2] {
        board.via("bias_vbp", "via3", pin.cx(), vbp_y);
        board.wire("bias_vbp", "met3", LINE, (pin.cx(), vbp_y), (pin.cx(), pin.cy()));
        board.via("bias_vbp", "via2", pin.cx(), pin.cy());
    }
    reach(&mut spans, "VBP", vbp_y);
    // and west to the CMFB's riser
    let y = cmfb_vbp.cy();
    board.via("bias_vbp", "via3", vbp_x, y);
    board.wire("bias_vbp", "met4", LINE, (vbp_x, y), (cmfb_vbp.cx(), y));
    board.via("bias_vbp", "via3", cmfb_vbp.cx(), y);
    reach(&mut spans, "VBP", y);

    // VPR over the fold sources onto their gate stripe
    let vpr_x = columns["VPR"];
    let y = fold_g.cy();
    board.via("bias_vpr", "via3", vpr_x, y);
    board.wire("bias_vpr", "met4", LINE, (vpr_x, y), (fold_g.cx(), y));
    board.via("bias_vpr", "via3", fold_g.cx(), y);
    reach(&mut spans, "VPR", y);

    // The supplies meet the CMFB's risers on met5 somewhere along its VDD riser (see supplies), so both
    // supply columns run up to the riser's top wherever the CMFB stands.
    reach(&mut spans, "VDD", cmfb_vdd.y1 - 1000);
    reach(&mut spans, "VSS", cmfb_vdd.y1 - 1000);

    // the columns, and the port pins of the inputs at the bottom edge
    let mut drawn = BTreeMap::new();
    for (net, (y0, y1)) in &spans {
        let x = columns[net];
        let bottom = if *y0 == 0 { 0 } else { *y0 - 300 };
        let rect = board.add(top_net(net), "met3", Rect::new(x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, (*y1 + 300).max(bottom + 1000)));
        if ["IN", "REF", "IBIAS"].contains(net) {
            board.cell.pin(net, "met3", Rect::new(rect.x0, rect.y0, rect.x1, rect.y0 + 1000));
        }
        drawn.insert(net.to_string(), rect);
    }
    Ok(drawn)
}

/// OUTP and OUTN from the rows' output stripes west across the channel to the CMFB's risers, on met4 where
/// the CMFB leaves it free.
fn route_outputs(board: &mut Board) -> Result<(), Error> {
    let (rows, cmfb) = (board.part("ROWS"), board.part("CMFB"));
    let mut ends = Vec::new();
    for net in ["OUTP", "OUTN"] {
        ends.push((net, rows.pin(net)?, cmfb.pin(net)?));
    }
    let low = ends.iter().map(|(_, a, b)| a.y0.max(b.y0)).max().unwrap() + 400;
    let high = ends.iter().map(|(_, a, b)| a.y1.min(b.y1)).min().unwrap() - 400;
    let mut y = low;
    for (net, stripe, riser) in ends {
        let found = board
            .free_row(net, "met4", LINE, riser.cx(), stripe.cx(), y, high)
            .ok_or_else(|| Error(format!("s2d: no free met4 row for {net} between the rows and the CMFB")))?;
        board.via(net, "via3", stripe.cx(), found);
        board.wire(net, "met4", LINE, (stripe.cx(), found), (riser.cx(), found));
        board.via(net, "via3", riser.cx(), found);
        board.cell.pin(net, "met4", Rect::new(riser.cx() + 1000, found - LINE / 2, stripe.cx() - 1000, found + LINE / 2));
        y = found + 2 * LINE;
    }
    Ok(())
}

/// The supplies: a met5 comb, VDD from a spine on the west edge and VSS from one on the east edge, with a
/// finger over every rail contact.
fn route_supplies(board: &mut Board, columns: &BTreeMap<String, Rect>) -> Result<(), Error> {
    let kit = board.kit;
    let mut contacts: Vec<(&'static str, Coord, Coord)> = Vec::new();

    // rails on met1 led out of their part's side and stacked up to met5
    let lead = |board: &mut Board, instance: &str, net: &'static str, west: bool, contacts: &mut Vec<(&'static str, Coord, Coord)>| -> Result<(), Error> {
        let part = board.part(instance);
        let rail = part.pins(net).into_iter().find(|(layer, _)| layer == "met1").map(|(_, r)| r).ok_or_else(|| Error(format!("s2d: {instance} has no {net} rail")))?;
        let bbox = part.bbox;
        let (x, strap) = if west {
            (bbox.x0 - 1300, Rect::new(bbox.x0 - 1700, rail.y0, rail.x0 + 400, rail.y1))
        } else {
            (bbox.x1 + 1300, Rect::new(rail.x1 - 400, rail.y0, bbox.x1 + 1700, rail.y1))
        };
        board.add(net, "met1", strap);
        board.stack(net, x, rail.cy(), "met1", "met5");
        contacts.push((net, x, rail.cy()));
        Ok(())
    };
    // R's VSS leaves east, so that its finger from the east spine stops short of the followers' VDD finger
    // from the west, whatever the heights of the two rails
    lead(board, "RDEG", "VSS", false, &mut contacts)?;
    lead(board, "FOLD_PAIR", "VDD", true, &mut contacts)?;
    lead(board, "ROWS", "VDD", true, &mut contacts)?;
    lead(board, "DRIVERS", "VDD", false, &mut contacts)?;
    lead(board, "DRIVERS", "VSS", false, &mut contacts)?;
    for ota in ["OTA1", "OTA2"] {
        lead(board, ota, "VDD", false, &mut contacts)?;
        lead(board, ota, "VSS", false, &mut contacts)?;
    }

    // The followers sit between the OTAs, whose VSS fingers cross the middle from the east, so their VDD
    // contact climbs on met4 to the nearest height that keeps a finger's pitch from every VSS contact.
    let followers = board.part("FOLLOWERS");
    let rail = followers.pins("VDD").into_iter().find(|(layer, _)| layer == "met1").map(|(_, r)| r).ok_or_else(|| Error("s2d: FOLLOWERS has no VDD rail".into()))?;
    let x = followers.bbox.x0 - 1300;
    let pitch = FINGER + kit.rule("met5.space");
    let y = (0..=60)
        .flat_map(|step: Coord| [rail.cy() + step * 100, rail.cy() - step * 100])
        .find(|y| contacts.iter().all(|(net, _, other)| *net == "VDD" || (y - other).abs() >= pitch))
        .ok_or_else(|| Error("s2d: no clear height within 6 um for the followers' VDD finger".into()))?;
    board.add("VDD", "met1", Rect::new(followers.bbox.x0 - 1700, rail.y0, rail.x0 + 400, rail.y1));
    board.stack("VDD", x, rail.cy(), "met1", "met4");
    board.wire("VDD", "met4", LINE, (x, rail.cy()), (x, y));
    board.stack("VDD", x, y, "met4", "met5");
    contacts.push(("VDD", x, y));

    // rails on met3: the rows' VSS stripe, the CMFB's risers and the channel's columns
    let on_met3 = |board: &mut Board, net: &'static str, x: Coord, y: Coord, contacts: &mut Vec<(&'static str, Coord, Coord)>| {
        board.stack(net, x, y, "met3", "met5");
        contacts.push((net, x, y));
    };
    let rows_vss = board.part("ROWS").pins("VSS").into_iter().find(|(l, _)| l == "met3").map(|(_, r)| r).ok_or_else(|| Error("s2d: the rows have no VSS stripe".into()))?;
    on_met3(board, "VSS", rows_vss.cx(), rows_vss.y0 + 5000, &mut contacts);
    let cmfb = board.part("CMFB");
    let (cmfb_vdd, cmfb_vss) = (cmfb.pin("VDD")?, cmfb.pin("VSS")?);
    let column = |net: &str| columns.get(net).copied().ok_or_else(|| Error(format!("s2d: no {net} column")));
    let (vdd_column, vss_column) = (column("VDD")?, column("VSS")?);
    // the lowest pair of finger heights on the riser that keeps clear of every finger placed so far
    let pitch = 2 * FINGER + kit.rule("met5.space");
    let clear = |y: Coord| contacts.iter().all(|(_, _, other)| (y - other).abs() >= pitch);
    // the stacks' met4 landings also keep clear of the lines that cross the channel on met4
    let (vdd_met4, vss_met4) = (board.foreign("VDD", "met4"), board.foreign("VSS", "met4"));
    let pad = (kit.rule("via4.size") + 2 * kit.rule("via4.met4_enc")).max(LANDING);
    let landed = |net: &str, foreign: &[Rect], x: Coord, y: Coord| board.free(net, "met4", &Rect::centred(x, y, pad, pad), foreign);
    let landings_clear = |y: Coord| {
        landed("VDD", &vdd_met4, vdd_column.cx(), y)
            && landed("VDD", &vdd_met4, cmfb_vdd.cx(), y)
            && landed("VSS", &vss_met4, vss_column.cx(), y + pitch)
            && landed("VSS", &vss_met4, cmfb_vss.cx(), y + pitch)
    };
    let lowest = (cmfb_vdd.y0 + 1000).max(vdd_column.y0 + 300).max(vss_column.y0 + 300 - pitch);
    let highest = (cmfb_vdd.y1 - 1000).min(vdd_column.y1 - 300).min(vss_column.y1 - 300 - pitch);
    let vdd_y = (0..)
        .map(|step| lowest + step * 100)
        .take_while(|y| *y <= highest)
        .find(|y| clear(*y) && clear(y + pitch) && landings_clear(*y))
        .ok_or_else(|| Error("s2d: no room on the CMFB's VDD riser for the supply fingers".into()))?;
    let vss_y = vdd_y + pitch;
    on_met3(board, "VDD", vdd_column.cx(), vdd_y, &mut contacts);
    on_met3(board, "VDD", cmfb_vdd.cx(), vdd_y, &mut contacts);
    on_met3(board, "VSS", vss_column.cx(), vss_y, &mut contacts);
    on_met3(board, "VSS", cmfb_vss.cx(), vss_y, &mut contacts);
    if vss_y > vss_column.y1 - 300 || vss_y < vss_column.y0 + 300 || vdd_y > vdd_column.y1 - 300 || vdd_y < vdd_column.y0 + 300 {
        return Err(Error("s2d: the supply contacts miss their channel columns".into()));
    }

    // the comb
    let bbox = board.parts.iter().map(|part| part.bbox).reduce(|a, b| a.union(&b)).unwrap();
    let (west, east) = (bbox.x0, bbox.x1 + 2000);
    let mut fingers: Vec<(&'static str, Coord, Coord, Coord, Coord)> = Vec::new();
    let half = FINGER / 2;
    for (net, x, y) in &contacts {
        match fingers.iter_mut().find(|(n, y0, y1, _, _)| n == net && *y >= *y0 - half && *y <= *y1 + half) {
            Some(finger) => {
                finger.1 = finger.1.min(*y);
                finger.2 = finger.2.max(*y);
                finger.3 = finger.3.min(*x);
                finger.4 = finger.4.max(*x);
            }
            None => fingers.push((net, *y, *y, *x, *x)),
        }
    }
    for (index, a) in fingers.iter().enumerate() {
        for b in &fingers[index + 1..] {
            // a VDD finger runs from the west spine to its last contact and a VSS finger from its first
            // contact to the east spine, so two of them clash only where both their heights and their
            // lengths meet
            let (vdd, vss) = if a.0 == "VDD" { (a, b) } else { (b, a) };
            let lengths_meet = vdd.4 + half + kit.rule("met5.space") > vss.3 - half;
            if a.0 != b.0 && lengths_meet && a.1 - half < b.2 + half + kit.rule("met5.space") && b.1 - half < a.2 + half + kit.rule("met5.space") {
                return Err(Error(format!("s2d: the {} finger at {:.3} um and the {} finger at {:.3} um overlap", a.0, um(a.1), b.0, um(b.1))));
            }
        }
    }
    let (mut low, mut high) = (BTreeMap::new(), BTreeMap::new());
    for (net, y0, y1, x0, x1) in &fingers {
        let rect = if *net == "VDD" { Rect::new(west, y0 - half, x1 + half, y1 + half) } else { Rect::new(x0 - half, y0 - half, east, y1 + half) };
        board.add(net, "met5", rect);
        let entry_low = low.entry(*net).or_insert(rect.y0);
        *entry_low = (*entry_low).min(rect.y0);
        let entry_high = high.entry(*net).or_insert(rect.y1);
        *entry_high = (*entry_high).max(rect.y1);
    }
    for (net, _, _, x0, x1) in &fingers {
        if (*net == "VDD" && x1 + half > east - SPINE - kit.rule("met5.space")) || (*net == "VSS" && x0 - half < west + SPINE + kit.rule("met5.space")) {
            return Err(Error(format!("s2d: a {net} finger reaches the other supply's spine")));
        }
    }
    for net in ["VDD", "VSS"] {
        let (y0, y1) = (low[net], high[net]);
        let rect = if net == "VDD" { Rect::new(west, y0, west + SPINE, y1) } else { Rect::new(east - SPINE, y0, east, y1) };
        board.add(net, "met5", rect);
        board.cell.pin(net, "met5", rect);
    }
    Ok(())
}

/// Names on metal: the inner nets that the benches probe or the nodeset names, and the code inputs.
fn labels(board: &mut Board) -> Result<(), Error> {
    // code inputs on the drivers' own pins at the top edge
    let drivers = board.part("DRIVERS");
    let mut pins = Vec::new();
    for port in s2d::ports() {
        for (layer, rect) in drivers.pins(&port.name) {
            pins.push((port.name.clone(), layer, rect));
        }
    }
    for (net, layer, rect) in pins {
        board.cell.pin(&net, &layer, rect);
    }
    let cmfb = board.part("CMFB");
    let vocm = cmfb.pin("VOCM")?;
    board.cell.pin("VOCM", "met3", vocm);

    // nets routed here: the longest wire of each
    let mut routed: BTreeMap<String, Rect> = BTreeMap::new();
    let mut layers: BTreeMap<String, String> = BTreeMap::new();
    for (net, layer, rect) in &board.wires {
        if layer == "met5" || layer == "met1" {
            continue;
        }
        let longer = routed.get(net).map_or(true, |known| rect.width().max(rect.height()) > known.width().max(known.height()));
        if longer {
            routed.insert(net.clone(), *rect);
            layers.insert(net.clone(), layer.clone());
        }
    }
    let ports: Vec<String> = s2d::ports().iter().map(|port| port.name.clone()).collect();
    for (net, rect) in &routed {
        if !ports.contains(net) {
            board.cell.label(net, &layers[net], *rect);
        }
    }
    // ota outputs on their own stripes
    for (net, instance) in [("ota1_out", "OTA1"), ("ota2_out", "OTA2")] {
        let out = board.part(instance).pin("OUT")?;
        board.cell.label(net, "met3", out);
    }
    for (net, instance, path, inner) in INNER {
        let found = board.part(instance).inner(path, inner);
        let (layer, rect) = found.first().cloned().ok_or_else(|| Error(format!("s2d: {instance} shows no metal of {inner} for {net}")))?;
        board.cell.label(net, &layer, rect);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn board(kit: &Kit) -> Board<'_> {
        Board { kit, cell: Cell::new("test"), parts: Vec::new(), wires: Vec::new(), flat: BTreeMap::new() }
    }

    #[test]
    fn two_nets_are_a_clash_only_inside_the_spacing() {
        let kit = Kit::load("sky130").unwrap();
        for (gap, clash) in [(295, true), (300, false)] {
            let mut board = board(&kit);
            board.add("A", "met3", Rect::new(0, 0, 400, 5000));
            board.add("B", "met3", Rect::new(400 + gap, 0, 800 + gap, 5000));
            board.add("A", "met4", Rect::new(400, 0, 800, 5000));
            assert_eq!(!board.clashes().is_empty(), clash, "gap {gap}");
        }
        // one net may come as close as it likes
        let mut board = board(&kit);
        board.add("A", "met3", Rect::new(0, 0, 400, 5000));
        board.add("A", "met3", Rect::new(500, 0, 900, 5000));
        assert!(board.clashes().is_empty());
    }

    #[test]
    fn a_line_above_another_takes_a_higher_track() {
        let lines = |a: (Coord, Coord), b: (Coord, Coord)| vec![("a".to_string(), a.0, a.1), ("b".to_string(), b.0, b.1)];
        // b's bottom sits under a's top: a above b, whichever comes first
        for (first, second) in [((1000, 5000), (3000, 1200)), ((3000, 1200), (1000, 5000))] {
            let list = lines(first, second);
            let (tracks, count) = assign_tracks(&list, 640).unwrap();
            let (upper, lower) = if list[0].1 == 1000 { (0, 1) } else { (1, 0) };
            assert!(tracks[upper].unwrap() < tracks[lower].unwrap());
            assert_eq!(count, 2);
        }
        // b starts further left and goes first, unless its bottom comes within the clearance of a's top
        for (bottom, a_first) in [(1639, true), (1640, false)] {
            let (tracks, _) = assign_tracks(&lines((1000, 3000), (200, bottom)), 640).unwrap();
            assert_eq!(tracks[0] < tracks[1], a_first, "b's bottom at {bottom}");
        }
        // each under the other's top: no order without a dogleg
        assert!(assign_tracks(&lines((1000, 3000), (3000, 1000)), 640).is_none());
    }
}
