//! Devices drawn by our own code: MOS islands, poly resistor strips, MIM capacitors, taps, contacts and vias.

use crate::cell::{Cell, Device, Param};
use crate::geom::{um, Coord, Rect};
use crate::kit::Kit;

/// Cuts of one size and pitch, as many as fit, centred in a region.
pub fn cut_array(region: Rect, size: Coord, space: Coord) -> Vec<Rect> {
    rect_array(region, (size, size), (space, space))
}

/// Rectangles of one size and spacing in x and y, as many as fit (at least one), centred in a region.
fn rect_array(region: Rect, size: (Coord, Coord), space: (Coord, Coord)) -> Vec<Rect> {
    let count = |length: Coord, size: Coord, gap: Coord| ((length + gap) / (size + gap)).max(1);
    let (nx, ny) = (count(region.width(), size.0, space.0), count(region.height(), size.1, space.1));
    let x0 = centre_on_grid(region.x0, region.width(), nx * size.0 + (nx - 1) * space.0);
    let y0 = centre_on_grid(region.y0, region.height(), ny * size.1 + (ny - 1) * space.1);
    let mut out = Vec::new();
    for ix in 0..nx {
        for iy in 0..ny {
            let x = x0 + ix * (size.0 + space.0);
            let y = y0 + iy * (size.1 + space.1);
            out.push(Rect::new(x, y, x + size.0, y + size.1));
        }
    }
    out
}

/// Start of a span centred in a length, on the 5 nm grid.
fn centre_on_grid(start: Coord, length: Coord, span: Coord) -> Coord {
    start + (length - span) / 2 / 5 * 5
}

const METALS: &[&str] = &["li1", "met1", "met2", "met3", "met4"];
const CUTS: &[&str] = &["mcon", "via1", "via2", "via3"];

/// Size, spacing and the enclosures by the metal below and above, for the cut above a metal.
fn cut_rules(kit: &Kit, cut: &str) -> (Coord, Coord, Coord, Coord) {
    match cut {
        "mcon" => (kit.rule("mcon.size"), kit.rule("mcon.space"), 0, kit.rule("met1.mcon_enc_end")),
        "via1" => (kit.rule("via1.size"), kit.rule("via1.space"), kit.rule("via1.met1_enc_end"), kit.rule("via1.met2_enc_end")),
        "via2" => (kit.rule("via2.size"), kit.rule("via2.space"), kit.rule("via2.met2_enc_end"), kit.rule("via2.met3_enc")),
        _ => (kit.rule("via3.size"), kit.rule("via3.space"), kit.rule("via3.met3_enc_end"), kit.rule("via3.met4_enc")),
    }
}

pub fn metal_index(layer: &str) -> usize {
    METALS.iter().position(|m| *m == layer).unwrap_or_else(|| panic!("'{layer}' is not a routing metal"))
}

/// Cuts from one metal up to another inside `region`, with each metal drawn over them.
/// The region must hold at least one cut of every level with its enclosures.
pub fn via_stack(cell: &mut Cell, kit: &Kit, region: Rect, from: &str, to: &str) -> Rect {
    let (low, high) = (metal_index(from), metal_index(to));
    let mut top = region;
    for level in low..high {
        let (size, space, enc_low, enc_high) = cut_rules(kit, CUTS[level]);
        let inner = region.grow(-enc_low.max(enc_high));
        let cuts = cut_array(inner, size, space);
        let span = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        cell.add(METALS[level], span.grow(enc_low).union(&region_floor(kit, METALS[level], span.grow(enc_low))));
        top = cell.add(METALS[level + 1], span.grow(enc_high).union(&region_floor(kit, METALS[level + 1], span.grow(enc_high))));
        for cut in cuts {
            cell.add(CUTS[level], cut);
        }
    }
    top
}

/// Grow a small metal patch to the layer's minimum width.
fn region_floor(kit: &Kit, layer: &str, rect: Rect) -> Rect {
    let min = match layer {
        "li1" => kit.rule("li.width"),
        "met1" => kit.rule("met1.width"),
        "met2" => kit.rule("met2.width"),
        "met3" => kit.rule("met3.width"),
        _ => kit.rule("met4.width"),
    };
    let dx = ((min - rect.width()).max(0) + 1) / 2;
    let dy = ((min - rect.height()).max(0) + 1) / 2;
    rect.grow_xy(dx, dy)
}

/// Where a MOS island leaves its nets for the caller to route.
#[derive(Clone, Debug)]
pub struct Island {
    pub diff: Rect,
    /// Met1 strap over each source or drain column, with its net.
    pub columns: Vec<(String, Rect)>,
    /// Met1 pad over the gate contacts.
    pub gate: Rect,
    /// The pad of each head, one for each finger when the gates are split.
    pub gates: Vec<Rect>,
    /// Everything drawn, for spacing.
    pub extent: Rect,
}

pub struct MosSpec<'a> {
    pub model: &'a str,
    pub w: Coord,
    pub l: Coord,
    /// Source and drain nets from left to right, one more than the fingers.
    pub sd: Vec<&'a str>,
    pub gate: &'a str,
    pub body: &'a str,
    pub dummy: bool,
    /// A net whose columns carry met1 only over this length at the bottom and run on li1 above it, which
    /// keeps their coupling to the neighbouring columns low. None straps every column over its whole length.
    pub short_strap: Option<(&'a str, Coord)>,
}

/// Width of the outer and inner source or drain regions of a contacted island.
pub fn sd_widths(kit: &Kit) -> (Coord, Coord) {
    let outer = kit.rule("licon.gate_space") + kit.rule("licon.size") + kit.rule("licon.diff_enc_end");
    let inner = 2 * kit.rule("licon.gate_space") + kit.rule("licon.size");
    (outer, inner)
}

/// A finger's width, length and the junctions of an outer contacted source or drain, so that a run on a
/// part's netlist sees about the junction capacitance of the drawn device.
pub fn mos_params(kit: &Kit, w: Coord, l: Coord) -> Vec<(String, Param)> {
    let (outer, _) = sd_widths(kit);
    let (area, perimeter) = (um(w) * um(outer), 2.0 * (um(w) + um(outer)));
    let mut params = vec![("w".into(), Param::Num(um(w))), ("l".into(), Param::Num(um(l)))];
    for key in ["ad", "as"] {
        params.push((key.into(), Param::Num(area)));
    }
    for key in ["pd", "ps"] {
        params.push((key.into(), Param::Num(perimeter)));
    }
    params
}

pub fn island_width(kit: &Kit, fingers: usize, l: Coord) -> Coord {
    let (outer, inner) = sd_widths(kit);
    2 * outer + fingers as Coord * l + (fingers as Coord - 1) * inner
}

/// Met1 strap width over a source or drain column, wide enough for a via1 landing.
pub fn strap_width(kit: &Kit) -> Coord {
    kit.rule("via1.size") + 2 * kit.rule("via1.met1_enc")
}

/// One diffusion island with its fingers side by side, the lower-left corner of the diffusion at (x, y).
/// The gates of all fingers are joined by a poly head above the diffusion and contacted there.
pub fn mos_island(cell: &mut Cell, kit: &Kit, x: Coord, y: Coord, spec: &MosSpec, name: &str) -> Island {
    island(cell, kit, x, y, spec, None, name)
}

/// An island whose fingers each have a gate net of their own, such as a steering pair on one source. Every
/// finger gets its own poly head and contact above the diffusion; `spec.gate` is not used.
pub fn split_island(cell: &mut Cell, kit: &Kit, x: Coord, y: Coord, spec: &MosSpec, gates: &[&str], name: &str) -> Island {
    assert_eq!(gates.len() + 1, spec.sd.len(), "{name}: one gate net for each finger");
    assert!(spec.l >= kit.rule("licon.size") + 2 * kit.rule("licon.poly_enc_end"), "{name}: a gate too short for a contact on its own head");
    island(cell, kit, x, y, spec, Some(gates), name)
}

fn island(cell: &mut Cell, kit: &Kit, x: Coord, y: Coord, spec: &MosSpec, split: Option<&[&str]>, name: &str) -> Island {
    let fingers = spec.sd.len() - 1;
    let (outer, inner) = sd_widths(kit);
    let width = island_width(kit, fingers, spec.l);
    let diff = cell.add("diff", Rect::new(x, y, x + width, y + spec.w));

    // gate geometry
    let licon = kit.rule("licon.size");
    let head_y0 = y + spec.w + kit.rule("npc.space_gate") + kit.rule("npc.licon_enc") - kit.rule("licon.poly_enc_end");
    let head_y0 = head_y0.max(y + spec.w + kit.rule("licon.poly_space_diff") - kit.rule("licon.poly_enc_end"));
    let contact_y0 = head_y0 + kit.rule("licon.poly_enc_end");
    let head_y1 = contact_y0 + licon + kit.rule("licon.poly_enc_end");
    let mut gate_x = Vec::new();
    let mut sd_x = Vec::new();
    let mut cursor = x;
    for finger in 0..=fingers {
        let region = if finger == 0 || finger == fingers { outer } else { inner };
        // the contact column sits a gate spacing away from its gate
        let centre = if finger == 0 {
            cursor + kit.rule("licon.diff_enc_end") + licon / 2
        } else {
            cursor + kit.rule("licon.gate_space") + licon / 2
        };
        sd_x.push(centre);
        cursor += region;
        if finger < fingers {
            gate_x.push(cursor);
            cell.add("poly", Rect::new(cursor, y - kit.rule("poly.endcap"), cursor + spec.l, head_y1));
            cursor += spec.l;
        }
    }
    let heads: Vec<Rect> = match split {
        None => {
            // A single short finger is narrower than its contact, so its head is widened, on the 5 nm grid, to enclose one.
            let head = Rect::new(gate_x[0], head_y0, gate_x[fingers - 1] + spec.l, head_y1);
            let shortfall = (licon + 2 * kit.rule("licon.poly_enc_end") - head.width()).max(0);
            vec![head.grow_xy((shortfall + 9) / 10 * 5, 0)]
        }
        Some(_) => gate_x.iter().map(|gx| Rect::new(*gx, head_y0, gx + spec.l, head_y1)).collect(),
    };
    let pad_half = strap_width(kit) / 2;
    let mut gates = Vec::new();
    for head in &heads {
        cell.add("poly", *head);

        // gate contacts, on the head only
        let contact_row = Rect::new(
            head.x0 + kit.rule("licon.poly_enc_end"),
            contact_y0,
            head.x1 - kit.rule("licon.poly_enc_end"),
            contact_y0 + licon,
        );
        let cuts = cut_array(contact_row, licon, kit.rule("licon.space"));
        let span = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        for cut in &cuts {
            cell.add("licon", *cut);
        }
        cell.add("npc", span.grow(kit.rule("npc.licon_enc")));
        let gate_li = cell.add("li1", span.grow_xy(kit.rule("li.licon_enc_end"), 0));
        // a single contact leaves the li1 at its minimum area, so it is lengthened upwards
        if split.is_some() && cuts.len() == 1 {
            cell.add("li1", Rect::new(gate_li.x0, gate_li.y0, gate_li.x1, gate_li.y1 + kit.rule("li.licon_enc_end")));
        }
        let mcons = cut_array(gate_li, kit.rule("mcon.size"), kit.rule("mcon.space"));
        let mspan = mcons.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        for cut in mcons {
            cell.add("mcon", cut);
        }
        gates.push(cell.add(
            "met1",
            Rect::new(mspan.x0 - kit.rule("met1.mcon_enc_end"), mspan.cy() - pad_half, mspan.x1 + kit.rule("met1.mcon_enc_end"), mspan.cy() + pad_half),
        ));
    }
    let head = heads.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    let gate = gates[0];

    // source and drain columns
    let mut columns = Vec::new();
    let column_y = Rect::new(0, y + kit.rule("licon.diff_enc_end"), 0, y + spec.w - kit.rule("licon.diff_enc_end"));
    for (index, net) in spec.sd.iter().enumerate() {
        let cx = sd_x[index];
        let region = Rect::new(cx - licon / 2, column_y.y0, cx + licon / 2, column_y.y1);
        let cuts = cut_array(region, licon, kit.rule("licon.space"));
        let span = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        for cut in cuts {
            cell.add("licon", cut);
        }
        let li = cell.add("li1", span.grow_xy(0, kit.rule("li.licon_enc_end")));
        let reach = match spec.short_strap {
            Some((short, length)) if short == *net => Rect::new(li.x0, li.y0, li.x1, (li.y0 + length).min(li.y1)),
            _ => li,
        };
        let mcons = cut_array(reach, kit.rule("mcon.size"), kit.rule("mcon.space"));
        let mspan = mcons.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        for cut in mcons {
            cell.add("mcon", cut);
        }
        let strap = cell.add(
            "met1",
            Rect::new(cx - pad_half, mspan.y0 - kit.rule("met1.mcon_enc_end"), cx + pad_half, mspan.y1 + kit.rule("met1.mcon_enc_end")),
        );
        columns.push((net.to_string(), strap));
    }

    // one device per finger
    for finger in 0..fingers {
        let (left, right) = (spec.sd[finger], spec.sd[finger + 1]);
        let (drain, source) = if finger % 2 == 0 { (right, left) } else { (left, right) };
        let gate_net = split.map_or(spec.gate, |nets| nets[finger]);
        cell.device(Device {
            name: format!("{name}_{finger}"),
            model: spec.model.to_string(),
            nets: vec![drain.to_string(), gate_net.to_string(), source.to_string(), spec.body.to_string()],
            params: mos_params(kit, spec.w, spec.l),
            dummy: spec.dummy,
        });
    }

    let extent = diff.union(&head).union(&Rect::new(diff.x0, y - kit.rule("poly.endcap"), diff.x1, diff.y1));
    Island { diff, columns, gate, gates, extent }
}

/// The model's threshold implant, if it has one, over a group of its islands. One shape covers the whole
/// group, because separate shapes around neighbouring islands would sit closer than the implant's spacing.
pub fn vt_implant(cell: &mut Cell, kit: &Kit, model: &str, islands: Rect) {
    if let Some(layer) = kit.vt_implant(model) {
        let region = islands.grow(kit.rule("lvtn.gate_enc"));
        let dx = ((kit.rule("lvtn.width") - region.width()).max(0) + 9) / 10 * 5;
        let dy = ((kit.rule("lvtn.width") - region.height()).max(0) + 9) / 10 * 5;
        cell.add(layer, region.grow_xy(dx, dy));
    }
}

/// Where a MIM capacitor leaves its plates.
#[derive(Clone, Copy, Debug)]
pub struct Mim {
    /// Met4 over the top plate's via3 contacts.
    pub top: Rect,
    /// Met3 bottom plate.
    pub bottom: Rect,
}

/// A MIM capacitor of the kit's mim model, capm of w by l over a met3 bottom plate, its lower-left capm corner
/// at (x, y). The top plate is contacted by a full via3 array to met4. `plates` are the top and the bottom
/// plate nets, in the order that the netlist and the extractor give them.
pub fn mim_cap(cell: &mut Cell, kit: &Kit, x: Coord, y: Coord, w: Coord, l: Coord, plates: [&str; 2], name: &str) -> Mim {
    let capm = cell.add("capm", Rect::new(x, y, x + w, y + l));
    let bottom = cell.add("met3", capm.grow(kit.rule("capm.met3_enc")));
    let cuts = cut_array(capm.grow(-kit.rule("capm.via3_enc")), kit.rule("via3.size"), kit.rule("via3.space"));
    let span = cuts.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    for cut in cuts {
        cell.add("via3", cut);
    }
    let top = cell.add("met4", span.grow(kit.rule("via3.met4_enc")));
    cell.device(Device {
        name: name.to_string(),
        model: kit.model("mim").to_string(),
        nets: vec![plates[0].to_string(), plates[1].to_string()],
        params: vec![("w".into(), Param::Num(um(w))), ("l".into(), Param::Num(um(l)))],
        dummy: false,
    });
    Mim { top, bottom }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap in the substrate or a p-well
    P,
    /// n+ tap in an n-well
    N,
}

/// Width of a contacted tap strip.
pub fn tap_width(kit: &Kit) -> Coord {
    kit.rule("licon.size") + 2 * kit.rule("licon.tap_enc_end")
}

/// A contacted tap strip with li1, mcon and met1 over it. Returns the met1.
pub fn tap_strip(cell: &mut Cell, kit: &Kit, tap: Rect, kind: TapKind, contacts: Rect) -> Rect {
    cell.add("tap", tap);
    let implant = if kind == TapKind::P { "psdm" } else { "nsdm" };
    cell.add(implant, tap.grow(kit.rule("implant.diff_enc")));
    if kind == TapKind::N {
        cell.add("nwell", tap.grow(kit.rule("nwell.tap_enc")));
    }
    for cut in cut_array(contacts, kit.rule("licon.size"), kit.rule("licon.space")) {
        cell.add("licon", cut);
    }
    cell.add("li1", contacts.grow(kit.rule("li.licon_enc_end")));
    let (_, m1_inset) = strip_insets(kit);
    for cut in cut_array(contacts, kit.rule("mcon.size"), kit.rule("mcon.space")) {
        cell.add("mcon", cut);
    }
    cell.add("met1", tap.grow(-m1_inset))
}

/// How far li1 and met1 stay inside a contacted tap strip.
fn strip_insets(kit: &Kit) -> (Coord, Coord) {
    let li = kit.rule("licon.tap_enc_end") - kit.rule("li.licon_enc_end");
    let m1 = kit.rule("licon.tap_enc_end") - kit.rule("met1.mcon_enc_end") - kit.rule("met1.mcon_enc");
    (li, m1.max(0))
}

/// A closed ring of tap around `inner`, with contacts, li1 and met1 all the way round.
/// Returns the four met1 sides (bottom, top, left, right) and the ring's outer edge.
pub fn tap_ring(cell: &mut Cell, kit: &Kit, inner: Rect, kind: TapKind) -> ([Rect; 4], Rect) {
    let width = tap_width(kit);
    let outer = inner.grow(width);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    let enc = kit.rule("licon.tap_enc_end");
    let corner_gap = kit.rule("licon.space").max(kit.rule("mcon.space"));
    let mut metal = [Rect::new(0, 0, 1, 1); 4];
    for (index, side) in sides.iter().enumerate() {
        // left and right contacts stop short of the corners, which the bottom and top strips fill
        let contacts = if index < 2 {
            side.grow(-enc)
        } else {
            Rect::new(side.x0 + enc, side.y0 + corner_gap, side.x1 - enc, side.y1 - corner_gap)
        };
        metal[index] = tap_strip(cell, kit, *side, kind, contacts);
    }
    // close li1 and met1 over the corners
    let (li_inset, m1_inset) = strip_insets(kit);
    for (layer, inset) in [("li1", li_inset), ("met1", m1_inset)] {
        cell.add(layer, Rect::new(outer.x0 + inset, outer.y0 + inset, inner.x0 - inset, outer.y1 - inset));
        cell.add(layer, Rect::new(inner.x1 + inset, outer.y0 + inset, outer.x1 - inset, outer.y1 - inset));
    }
    (metal, outer)
}

/// A vertical tap strip across a tap ring with inner edge `inner`, centred at `cx`, that joins the ring's
/// bottom and top sides on tap, li1 and met1. Returns its met1.
pub fn tap_bar(cell: &mut Cell, kit: &Kit, inner: Rect, cx: Coord, kind: TapKind) -> Rect {
    let width = tap_width(kit);
    let tap = Rect::new(cx - width / 2, inner.y0, cx - width / 2 + width, inner.y1);
    let enc = kit.rule("licon.tap_enc_end");
    let corner_gap = kit.rule("licon.space").max(kit.rule("mcon.space"));
    let contacts = Rect::new(tap.x0 + enc, tap.y0 + corner_gap, tap.x1 - enc, tap.y1 - corner_gap);
    let metal = tap_strip(cell, kit, tap, kind, contacts);

    // li1 and met1 run on into the ring's sides, with no notch where they meet
    let (li_inset, m1_inset) = strip_insets(kit);
    for (layer, inset) in [("li1", li_inset), ("met1", m1_inset)] {
        cell.add(layer, Rect::new(tap.x0 + inset, inner.y0 - width + inset, tap.x1 - inset, inner.y1 + width - inset));
    }
    metal
}

/// A p+ poly resistor strip of the kit's resistor kind, bottom-left corner of its poly at (x, y), running up.
/// `body` is the length of the resistor marker, which is the model's l. Returns the poly and the li1 over
/// the bottom and top heads. The caller draws the implants that the strips share (RPM and PSDM).
pub fn poly_strip(cell: &mut Cell, kit: &Kit, x: Coord, y: Coord, w: Coord, body: Coord, ends: [&str; 2], sub: &str, name: &str, dummy: bool) -> (Rect, [Rect; 2]) {
    let head = crate::geom::nm(kit.resistor.head_len_um);
    let poly = cell.add("poly", Rect::new(x, y, x + w, y + 2 * head + body));
    cell.add("polyres", Rect::new(x, y + head, x + w, y + head + body));
    cell.add("npc", poly.grow(kit.rule("rpoly.npc_enc")));

    let border = kit.rule("rpoly.slot_border");
    let slot_w = kit.rule("rpoly.slot_width");
    let slot_l = crate::geom::nm(kit.resistor.contact_len_um);
    let mut pads = [Rect::new(0, 0, 1, 1); 2];
    for (end, head_y) in [(0usize, y), (1usize, y + head + body)] {
        // the head region as the extractor sees it reaches slot_border into the marker
        let region = if end == 0 {
            Rect::new(x, head_y, x + w, head_y + head + border)
        } else {
            Rect::new(x, head_y - border, x + w, head_y + head)
        };
        let slots = slot_array(region.grow(-border), slot_w, slot_l, kit.rule("rpoly.slot_space"), kit.rule("rpoly.slot_space_long"));
        let span = slots.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        for slot in slots {
            cell.add("licon", slot);
        }
        pads[end] = cell.add("li1", span.grow(kit.rule("li.licon_enc_end")));
    }
    cell.device(Device {
        name: name.to_string(),
        model: poly_model(kit, w),
        nets: vec![ends[0].to_string(), ends[1].to_string(), sub.to_string()],
        params: vec![("l".into(), Param::Num(um(body)))],
        dummy,
    });
    (poly, pads)
}

/// Contact slots in a head: long across the strip where the head is wide enough, else along it.
fn slot_array(region: Rect, slot_w: Coord, slot_l: Coord, space: Coord, space_long: Coord) -> Vec<Rect> {
    if region.width() >= slot_l && region.height() >= slot_l {
        rect_array(region, (slot_l, slot_w), (space_long, space))
    } else {
        rect_array(region, (slot_w, slot_l), (space, space_long))
    }
}

/// The kit's fixed-width subcircuit for a strip of this width.
pub fn poly_model(kit: &Kit, w: Coord) -> String {
    let text = format!("{:.2}", um(w)).replace('.', "p");
    format!("{}_{text}", kit.model("res"))
}

/// Nominal resistance of one strip, at the temperature its model is referred to.
pub fn poly_ohms(kit: &Kit, w: Coord, body: Coord) -> f64 {
    let data = &kit.resistor;
    data.body_ohms(um(w), um(body), data.sheet_ohms) + data.head_ohms(um(w))
}

/// Marker length that gives a strip of this width the asked resistance, on the 5 nm grid.
pub fn poly_length(kit: &Kit, w: Coord, ohms: f64) -> Coord {
    let data = &kit.resistor;
    let weff = data.effective_width_um(um(w));
    crate::geom::nm((ohms - data.head_ohms(um(w))) * weff / data.sheet_ohms + data.dl_um)
}
