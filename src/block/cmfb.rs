//! The output loads and the two-path common-mode feedback, drawn as s2d_cmfb. The sense legs and the
//! slow path's input resistor stand in one array on the left, each folded into units that share one
//! centroid, with the sense node at the foot of the middle strips. Every net between groups runs on its own
//! met3 riser in a channel right of the array, and the groups stand right of the channel: the two bypass
//! capacitors at the bottom, next to the sense node, then the fast pair, the PMOS tails, the NMOS loads with
//! their mirrors, and the slow pair with the slow capacitor beside it. The slow mirror's long gates lie
//! across the top.

use super::{place, Placed};
use super::top;
use crate::cell::{Cell, Port, Role};
use crate::device::{self, Mim, TapKind};
use crate::error::Error;
use crate::geom::{nm, Coord, Rect};
use crate::kit::Kit;
use crate::prim::{self, Drawn, MosNets, RowSpec};
use crate::sizes::{Mos, Sizes};
use std::collections::BTreeMap;

// 2 um between groups clears the 1.27 um between n-wells on different nets (nwell.2a)
const GROUP_GAP: Coord = 2000;
const RISER_WIDTH: Coord = 400;
const RISER_PITCH: Coord = 1000;
const LINE_WIDTH: Coord = 300;
const STRAP_WIDTH: Coord = 600;
const TAB: Coord = 800;

// met2 tracks over a row of heads, four in the 2.16 um of a head
const HEAD_TRACK: Coord = 400;
const HEAD_PITCH: Coord = 500;
const HEAD_TRACKS: usize = 4;
const HEAD_GAP: Coord = 1000;

/// The three resistors, each named as its inner nets are, with the net at its far end.
const RESISTORS: [(&str, &str); 3] = [("rp", "OUTP"), ("rs", "slow_in"), ("rn", "OUTN")];

/// The units of the resistors from left to right, as (resistor, unit), with unit 0 on the sense node. With
/// three units all three resistors have their centroid on the middle strip, where the first units stand
/// together, and the first two units of each leg stand side by side, so that they join on li1.
fn slots(units: usize) -> Option<&'static [(&'static str, usize)]> {
    match units {
        1 => Some(&[("rp", 0), ("rs", 0), ("rn", 0)]),
        3 => Some(&[("rs", 1), ("rn", 2), ("rp", 1), ("rp", 0), ("rs", 0), ("rn", 0), ("rn", 1), ("rp", 2), ("rs", 2)]),
        _ => None,
    }
}

/// Node k of a resistor of `units` units, from the sense node at 0 to its far end.
fn node(resistor: &str, k: usize, units: usize) -> String {
    let far = RESISTORS.iter().find(|(known, _)| *known == resistor).expect("a known resistor").1;
    match k {
        0 => "sense".to_string(),
        k if k == units => far.to_string(),
        k => format!("{resistor}_{k}"),
    }
}

/// A met2 line over one row of heads: to its riser from the head at x0, or between two heads.
struct HeadLine {
    net: String,
    heads: Vec<Rect>,
    to_channel: bool,
}

/// Lines over one row of heads, each on the first track that is free along its length, with a via stack on
/// every head it joins. Returns the height of each net's line.
fn head_lines(core: &mut Cell, kit: &Kit, channel: &mut Channel, lines: &[HeadLine], name: &str) -> Result<Vec<(String, Coord)>, Error> {
    let head_y0 = lines[0].heads[0].y0;
    let mut tracks: Vec<Vec<(Coord, Coord)>> = vec![Vec::new(); HEAD_TRACKS];
    let mut heights = Vec::new();
    for line in lines {
        let x0 = line.heads.iter().map(|head| head.x0).min().unwrap();
        let x1 = if line.to_channel { Coord::MAX / 2 } else { line.heads.iter().map(|head| head.x1).max().unwrap() };
        let free = |track: &Vec<(Coord, Coord)>| track.iter().all(|(a, b)| x1 + HEAD_GAP < *a || *b + HEAD_GAP < x0);
        let Some(track) = tracks.iter().position(free) else {
            return Err(Error(format!("{name}: a row of the array's heads has room for {HEAD_TRACKS} lines, and {} needs another", line.net)));
        };
        tracks[track].push((x0, x1));
        let y = head_y0 + HEAD_TRACK + track as Coord * HEAD_PITCH;
        for head in &line.heads {
            device::via_stack(core, kit, Rect::new(head.x0, y - 160, head.x1, y + 160), "li1", "met2");
        }
        if line.to_channel {
            channel.reach(core, kit, &line.net, y, x0);
        } else {
            core.add("met2", Rect::new(x0, y - LINE_WIDTH / 2, x1, y + LINE_WIDTH / 2));
        }
        heights.push((line.net.clone(), y));
    }
    Ok(heights)
}

/// Risers from the array outwards, with an empty slot. VSS runs the whole length between the two outputs,
/// so that they do not couple to each other, and each output has the same quiet space on its far side. The
/// sense riser is the last, next to the bypass capacitors.
const RISERS: &[&str] = &["OUTP", "VSS", "OUTN", "", "slow_in", "VDD", "VBP", "VOCM", "sdiode", "stail", "slow", "ftail", "fdiode", "fast", "sense"];

fn nets(drain: &str, gate: &str, source: &str) -> MosNets {
    MosNets { drain: drain.into(), gate: gate.into(), source: source.into() }
}

fn size<'a>(kit: &Kit, sizes: &'a Sizes, fet: &str, key: &str) -> Result<&'a Mos, Error> {
    super::fet(kit, sizes, fet, key).map(|(mos, _)| mos)
}

/// A group placed in the core, with its terminals in the core's coordinates.
/// Place a group with the lower-left corner of its drawing at (x, y), upside down if `flip`.
/// The met3 risers of the channel and the met2 lines that reach them.
struct Channel {
    x0: Coord,
    spans: BTreeMap<String, (Coord, Coord)>,
}

impl Channel {
    fn centre(&self, net: &str) -> Coord {
        let index = RISERS.iter().position(|known| *known == net && !net.is_empty()).unwrap_or_else(|| panic!("no riser for {net}"));
        self.x0 + index as Coord * RISER_PITCH + RISER_WIDTH / 2
    }

    fn extend(&mut self, net: &str, y0: Coord, y1: Coord) {
        let span = self.spans.entry(net.to_string()).or_insert((y0, y1));
        *span = (span.0.min(y0), span.1.max(y1));
    }

    /// A met2 line at height y from the riser of `net` to x, with a via2 onto the riser.
    fn reach(&mut self, core: &mut Cell, kit: &Kit, net: &str, y: Coord, x: Coord) {
        let centre = self.centre(net);
        let size = kit.rule("via2.size");
        let cut = Rect::centred(centre, y, size, size);
        core.add("via2", cut);
        let pad = core.add("met2", cut.grow_xy(kit.rule("via2.met2_enc_end"), kit.rule("via2.met2_enc")));
        core.add("met3", cut.grow(kit.rule("via2.met3_enc")));
        core.add("met2", Rect::new(x.min(pad.x0), y - LINE_WIDTH / 2, x.max(pad.x1), y + LINE_WIDTH / 2));
        self.extend(net, y - RISER_WIDTH / 2, y + RISER_WIDTH / 2);
    }

    /// Every track of a group that ends on its left side lands on its riser.
    fn land(&mut self, core: &mut Cell, kit: &Kit, group: &Placed) {
        for (net, layer, track) in &group.terminals {
            if layer == "met2" {
                self.reach(core, kit, net, track.cy(), track.x0 + 10);
            }
        }
    }

    fn draw(&self, core: &mut Cell) -> BTreeMap<String, Rect> {
        let mut risers = BTreeMap::new();
        for (net, (y0, y1)) in &self.spans {
            let x = self.centre(net) - RISER_WIDTH / 2;
            // a riser with one landing still meets the met3 area rule
            let (y0, y1) = if y1 - y0 < 1000 { ((y0 + y1) / 2 - 500, (y0 + y1) / 2 + 500) } else { (*y0, *y1) };
            risers.insert(net.clone(), core.add("met3", Rect::new(x, y0, x + RISER_WIDTH, y1)));
        }
        risers
    }
}

/// A met3 tab below a bottom plate's left corner, `depth` deep, and the y of the via2 near its foot.
fn plate_tab(core: &mut Cell, kit: &Kit, mim: &Mim, depth: Coord) -> (Coord, Coord) {
    let tab = core.add("met3", Rect::new(mim.bottom.x0, mim.bottom.y0 - depth, mim.bottom.x0 + TAB, mim.bottom.y0 + 10));
    let y = tab.y0 + kit.rule("via2.size") / 2 + kit.rule("via2.met3_enc") + 100;
    (tab.cx(), y)
}

/// A via2 at (x, y) with its landings, for a tab to its met2 line.
fn tab_via(core: &mut Cell, kit: &Kit, x: Coord, y: Coord) {
    let size = kit.rule("via2.size");
    let cut = Rect::centred(x, y, size, size);
    core.add("via2", cut);
    core.add("met2", cut.grow_xy(kit.rule("via2.met2_enc_end"), kit.rule("via2.met2_enc")));
}

fn ports() -> Vec<Port> {
    vec![
        Port::new("OUTP", Role::InOut),
        Port::new("OUTN", Role::InOut),
        Port::new("VOCM", Role::Input),
        Port::new("VBP", Role::Input),
        Port::new("VDD", Role::Power),
        Port::new("VSS", Role::Ground),
    ]
}

pub fn cmfb(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let ports = ports();
    let name = "s2d_cmfb";
    let mut core = Cell::new("s2d_cmfb_core");

    // sizes
    let (load_fast, load_slow) = (size(kit, sizes, "nfet", "load_fast")?, size(kit, sizes, "nfet", "load_slow")?);
    let (fast_diode, fast_out) = (size(kit, sizes, "nfet", "cmfb_fast_diode")?, size(kit, sizes, "nfet", "cmfb_fast_out")?);
    let fast_tail = size(kit, sizes, "pfet", "cmfb_fast_tail")?;
    let (fast_bias, slow_tail) = (size(kit, sizes, "pfet", "cmfb_fast_bias")?, size(kit, sizes, "pfet", "cmfb_slow_tail")?);
    let (fast_in, slow_in) = (size(kit, sizes, "pfet", "cmfb_fast_in")?, size(kit, sizes, "pfet", "cmfb_slow_in")?);
    let slow_mirror = size(kit, sizes, "nfet", "cmfb_slow_mirror")?;
    let one_row = |group: &str, devices: &[&Mos]| -> Result<(), Error> {
        if devices.iter().any(|mos| nm(mos.l) != nm(devices[0].l) || mos.flavor != devices[0].flavor) {
            return Err(Error(format!("{name}: the {group} share one row and need one model and length")));
        }
        Ok(())
    };
    one_row("loads and fast-path NMOS", &[load_fast, load_slow, fast_diode, fast_out])?;
    one_row("PMOS tails", &[fast_tail, fast_bias, slow_tail])?;
    for (key, mos) in [("cmfb_fast_diode", fast_diode), ("cmfb_fast_out", fast_out), ("cmfb_fast_bias", fast_bias), ("cmfb_slow_tail", slow_tail), ("cmfb_fast_in", fast_in), ("cmfb_slow_in", slow_in), ("cmfb_slow_mirror", slow_mirror)] {
        if mos.count != 1 {
            return Err(Error(format!("{name}: mos.{key} is drawn as one device, not {}", mos.count)));
        }
    }
    let model = |fet: &str, mos: &Mos| kit.mos_model(fet, mos.flavor.as_deref(), mos.l).map(str::to_string);

    // loads and fast-path NMOS: the diode, the output diode and the mirror in the middle, and the
    // loads of the two outputs mirrored about them with P and N swapped
    let unit = |nets: MosNets| (nm(load_fast.w), nets);
    let half = [("OUTN", "fast"), ("OUTP", "fast"), ("OUTN", "fast"), ("OUTP", "fast"), ("OUTP", "slow"), ("OUTN", "slow"), ("OUTP", "fast")];
    let swap = |output: &str| if output == "OUTP" { "OUTN" } else { "OUTP" };
    if load_fast.count != 5 || load_slow.count != 2 {
        return Err(Error(format!("{name}: the load row is planned for 5 fast and 2 slow loads an output, not {} and {}", load_fast.count, load_slow.count)));
    }
    let mut devices: Vec<(Coord, MosNets)> = half.iter().map(|(output, gate)| unit(nets(output, gate, "VSS"))).collect();
    devices.push((nm(fast_diode.w), nets("fdiode", "fdiode", "VSS")));
    devices.push((nm(fast_out.w), nets("fast", "fast", "VSS")));
    devices.push((nm(fast_diode.w), nets("fast", "fdiode", "VSS")));
    devices.extend(half.iter().rev().map(|(output, gate)| unit(nets(swap(output), gate, "VSS"))));
    let loads = RowSpec { model: model("nfet", load_fast)?, l: nm(load_fast.l), devices, body: "VSS".into(), ring: TapKind::P };

    // PMOS tails on VBP
    let mut devices = Vec::new();
    for index in 0..fast_tail.count {
        devices.push((nm(fast_tail.w), nets("ftail", "VBP", "VDD")));
        if index == 0 {
            devices.push((nm(fast_bias.w), nets("fast", "VBP", "VDD")));
        }
    }
    devices.push((nm(slow_tail.w), nets("stail", "VBP", "VDD")));
    let tails = RowSpec { model: model("pfet", fast_tail)?, l: nm(fast_tail.l), devices, body: "VDD".into(), ring: TapKind::N };

    // The reference side comes first, so that the sense gate's track is the outermost one and the sense
    // riser reaches it without crossing another track.
    let fast_pair = RowSpec {
        model: model("pfet", fast_in)?,
        l: nm(fast_in.l),
        devices: vec![(nm(fast_in.w), nets("fast", "VOCM", "ftail")), (nm(fast_in.w), nets("fdiode", "sense", "ftail"))],
        body: "VDD".into(),
        ring: TapKind::N,
    };
    let slow_pair = RowSpec {
        model: model("pfet", slow_in)?,
        l: nm(slow_in.l),
        devices: vec![(nm(slow_in.w), nets("slow", "VOCM", "stail")), (nm(slow_in.w), nets("sdiode", "slow_in", "stail"))],
        body: "VDD".into(),
        ring: TapKind::N,
    };
    let slow_loads = RowSpec {
        model: model("nfet", slow_mirror)?,
        l: nm(slow_mirror.l),
        devices: vec![(nm(slow_mirror.w), nets("slow", "sdiode", "VSS")), (nm(slow_mirror.w), nets("sdiode", "sdiode", "VSS"))],
        body: "VSS".into(),
        ring: TapKind::P,
    };

    // resistors: the two legs and the slow path's input, in series units about one centroid
    let strip = |key: &str| -> Result<(Coord, Coord, usize), Error> {
        let strip = sizes.res(key)?;
        if strip.parallel != 1 {
            return Err(Error(format!("{name}: res.{key} is drawn as one string of units, not {} in parallel", strip.parallel)));
        }
        if slots(strip.units).is_none() {
            return Err(Error(format!("{name}: res.{key} has {} units, and the array is planned for one or three units a resistor", strip.units)));
        }
        let w = nm(strip.w);
        Ok((w, device::poly_length(kit, w, strip.ohms / strip.units as f64), strip.units))
    };
    let (sense_strip, isolation_strip) = (strip("cmfb_sense")?, strip("cmfb_isolation")?);
    if sense_strip != isolation_strip {
        return Err(Error(format!("{name}: the sense legs and the isolation resistor share one array and need one strip and one number of units")));
    }
    let (strip_w, strip_l, units) = sense_strip;
    let order = slots(units).unwrap();
    let legs: Vec<[String; 2]> = order
        .iter()
        .map(|(resistor, k)| {
            let (near, far) = (node(resistor, *k, units), node(resistor, k + 1, units));
            if k % 2 == 0 { [near, far] } else { [far, near] }
        })
        .collect();
    let cap = |key: &str| -> Result<(Coord, Coord), Error> {
        let cap = sizes.cap(key)?;
        if cap.count != 1 {
            return Err(Error(format!("{name}: cap.{key} is drawn as one MIM, not {}", cap.count)));
        }
        Ok((nm(cap.w), nm(cap.l)))
    };
    let (bypass, integrator) = (cap("cmfb_bypass")?, cap("cmfb_slow")?);

    // array and channel
    let array = prim::resistor_legs(kit, &format!("{name}_legs"), strip_w, strip_l, &legs, "VSS")?;
    let array = place(&mut core, "LEGS", array, 0, 0, false);
    let mut channel = Channel { x0: array.bbox.x1 + RISER_PITCH, spans: BTreeMap::new() };
    let sense_x = channel.centre("sense");
    let enc = kit.rule("capm.met3_enc");
    let capm_x = sense_x + RISER_WIDTH / 2 + kit.rule("capm.space_met3") + 200;
    let group_x = capm_x - enc;

    // Lines over the heads: the sense node from the right end of its heads and each far end to their risers,
    // and the turns between units that do not stand side by side.
    let middle = array.bbox.cy();
    let mut rows: [Vec<HeadLine>; 2] = [Vec::new(), Vec::new()];
    let rightmost = array.all("sense", "li1").into_iter().max_by_key(|head| head.x0).unwrap();
    rows[0].push(HeadLine { net: "sense".into(), heads: vec![rightmost], to_channel: true });
    for (_, far) in RESISTORS {
        rows[1].push(HeadLine { net: far.into(), heads: array.all(far, "li1"), to_channel: true });
    }
    for (resistor, _) in RESISTORS {
        for k in 1..units {
            let at = |unit: usize| order.iter().position(|slot| *slot == (resistor, unit)).unwrap();
            if at(k - 1).abs_diff(at(k)) > 1 {
                let net = node(resistor, k, units);
                let heads = array.all(&net, "li1");
                rows[usize::from(heads[0].cy() > middle)].push(HeadLine { net, heads, to_channel: false });
            }
        }
    }
    let mut line_y = BTreeMap::new();
    for lines in &rows {
        line_y.extend(head_lines(&mut core, kit, &mut channel, lines, name)?);
    }
    let sense_y = line_y["sense"];
    let far_y0 = rows[1][0].heads[0].y0;

    // bypass capacitors, top plates on the sense node
    let plate_y = sense_y + 2400;
    let (bw, bl) = bypass;
    let cp = device::mim_cap(&mut core, kit, capm_x, plate_y + enc, bw, bl, ["sense", "OUTP"], "CP");
    let cn_x = cp.bottom.x1 + GROUP_GAP + enc;
    let cn = device::mim_cap(&mut core, kit, cn_x, plate_y + enc, bw, bl, ["sense", "OUTN"], "CN");
    let (x, y) = plate_tab(&mut core, kit, &cp, 1000);
    tab_via(&mut core, kit, x, y);
    channel.reach(&mut core, kit, "OUTP", y, x);
    let (x, y) = plate_tab(&mut core, kit, &cn, 1800);
    tab_via(&mut core, kit, x, y);
    channel.reach(&mut core, kit, "OUTN", y, x);
    let strap_y = cp.top.cy();
    let strap = Rect::new(sense_x - RISER_WIDTH / 2, strap_y - STRAP_WIDTH / 2, cn.top.cx(), strap_y + STRAP_WIDTH / 2);
    device::via_stack(&mut core, kit, Rect::new(strap.x0, strap.y0, strap.x0 + RISER_WIDTH, strap.y1), "met3", "met4");
    core.add("met4", strap);
    channel.extend("sense", strap.y0, strap.y1);

    // the groups above them
    let fast = place(&mut core, "FAST", prim::mirror(kit, &format!("{name}_fast"), &fast_pair)?, group_x, cp.bottom.y1 + GROUP_GAP, true);
    let tails = place(&mut core, "TAILS", prim::mirror(kit, &format!("{name}_tails"), &tails)?, group_x, fast.bbox.y1 + GROUP_GAP, false);
    let loads = place(&mut core, "LOADS", prim::mirror(kit, &format!("{name}_loads"), &loads)?, group_x, tails.bbox.y1 + GROUP_GAP, false);

    // The slow pair and its capacitor stand side by side above the loads. The VSS line from the capacitor's
    // tab passes under the pair, so both stand clear of the loads by the tab's depth.
    let (iw, il) = integrator;
    let slow_y = loads.bbox.y1 + GROUP_GAP + TAB + 1000;
    let slow = place(&mut core, "SLOWPAIR", prim::mirror(kit, &format!("{name}_slow_pair"), &slow_pair)?, group_x, slow_y, false);
    let cs = device::mim_cap(&mut core, kit, slow.bbox.x1 + GROUP_GAP + enc, slow_y + enc, iw, il, ["slow", "VSS"], "CS");
    let mirror_y = array.bbox.y1.max(slow.bbox.y1).max(cs.bottom.y1) + GROUP_GAP;
    let mirror = place(&mut core, "SLOWMIRROR", prim::mirror(kit, &format!("{name}_slow_mirror"), &slow_loads)?, 0, mirror_y, false);
    for group in [&fast, &tails, &loads, &mirror, &slow] {
        channel.land(&mut core, kit, group);
    }

    // the integrating capacitor: top plate on met4 to its riser, bottom plate on a tab to VSS
    let y = cs.top.cy();
    let x = channel.centre("slow") - RISER_WIDTH / 2;
    device::via_stack(&mut core, kit, Rect::new(x, y - STRAP_WIDTH / 2, x + RISER_WIDTH, y + STRAP_WIDTH / 2), "met3", "met4");
    core.add("met4", Rect::new(x, y - STRAP_WIDTH / 2, cs.top.x0 + STRAP_WIDTH, y + STRAP_WIDTH / 2));
    channel.extend("slow", y - STRAP_WIDTH / 2, y + STRAP_WIDTH / 2);
    let (x, y) = plate_tab(&mut core, kit, &cs, TAB + 600);
    tab_via(&mut core, kit, x, y);
    channel.reach(&mut core, kit, "VSS", y, x);

    // the array's ring to VSS from its right side, below the far heads
    let inset = kit.rule("licon.tap_enc_end") - kit.rule("met1.mcon_enc_end") - kit.rule("met1.mcon_enc");
    let side = Rect::new(array.ring.1.x1 - device::tap_width(kit) + inset, far_y0 - 1500, array.ring.1.x1 - inset, far_y0 - 1000);
    device::via_stack(&mut core, kit, side, "met1", "met2");
    channel.reach(&mut core, kit, "VSS", side.cy(), side.x0);

    let outputs = (channel.spans["OUTP"].0.min(channel.spans["OUTN"].0), channel.spans["OUTP"].1.max(channel.spans["OUTN"].1));
    channel.extend("VSS", outputs.0, outputs.1);
    let risers = channel.draw(&mut core);
    let mut drawn = Drawn::default();
    for port in &ports {
        let riser = risers.get(&port.name).ok_or_else(|| Error(format!("{name}: port {} has no riser", port.name)))?;
        drawn.terminals.push((port.name.clone(), "met3".into(), *riser));
    }
    Ok(top(name, &ports, core, &drawn))
}
