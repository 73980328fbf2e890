//! The bias block: the IBIAS mirror, the VBP diode and the replica loop that makes VPR and V12.

use super::place;
use crate::cell::{Cell, Port, Role};
use crate::device::{self, TapKind};
use crate::error::Error;
use crate::geom::{nm, Coord, Rect};
use crate::kit::Kit;
use crate::prim::{self, Drawn, MosNets, RowSpec, Slot};
use crate::sizes::{Mos, Sizes};

const GROUP_GAP: Coord = 1400;
const DROP_OFFSET: Coord = 600;
const WIRE: Coord = 400;
const PITCH: Coord = 800;
const PIN_LENGTH: Coord = 1000;
const STRIP_ROWS: usize = 2;

/// Buses from the bottom of the channel up. The two nets that rise from the strips sit lowest, so that no
/// drop from above crosses a rise.
const BUSES: &[&str] = &["V12", "top", "mirror", "tail", "VPR", "VBP", "REF", "IBIAS", "VDD", "VSS"];

fn nets(drain: &str, gate: &str, source: &str) -> MosNets {
    MosNets { drain: drain.into(), gate: gate.into(), source: source.into() }
}

/// One row of MOS devices of one model and length, each size repeated `count` times.
fn row(kit: &Kit, fet: &str, devices: &[(&Mos, MosNets)], body: &str, ring: TapKind) -> Result<RowSpec, Error> {
    let first = devices[0].0;
    let model = kit.mos_model(fet, first.flavor.as_deref(), first.l)?.to_string();
    let mut list = Vec::new();
    for (size, nets) in devices {
        if nm(size.l) != nm(first.l) || size.flavor != first.flavor {
            return Err(Error(format!("s2d_bias: the devices of one row need one model and length, not L = {} and {}", first.l, size.l)));
        }
        for _ in 0..size.count {
            list.push((nm(size.w), nets.clone()));
        }
    }
    Ok(RowSpec { model, l: nm(first.l), devices: list, body: body.into(), ring })
}

/// The replica string as equal strips, with the ends of each: REF's replica of R from `top` to V12, then the
/// R12 replica as a series part down to `mid` and a parallel part to VSS. Units run up and down in turn.
fn replica_strips(kit: &Kit, sizes: &Sizes) -> Result<(Coord, Coord, Vec<[String; 2]>, Vec<(String, usize, usize)>), Error> {
    let sections = [("bias_rrep", "top", "V12"), ("bias_r12a", "V12", "mid"), ("bias_r12b", "mid", "VSS")];
    let mut unit_size: Option<(Coord, Coord)> = None;
    let mut units: Vec<[String; 2]> = Vec::new();
    let mut terminals = Vec::new();
    for (key, from, to) in sections {
        let strip = sizes.res(key)?;
        let w = nm(strip.w);
        let body = device::poly_length(kit, w, strip.ohms * strip.parallel as f64 / strip.units as f64);
        match unit_size {
            None => unit_size = Some((w, body)),
            Some(size) if size != (w, body) => {
                return Err(Error(format!("s2d_bias: res.{key} has units of another width or length, and the replica strips share one row")));
            }
            Some(_) => {}
        }
        if strip.parallel == 1 {
            // the series units continue the meander from where the last one ended
            let node = |k: usize| if k == 0 { from.to_string() } else if k == strip.units { to.to_string() } else { format!("{key}_n{k}") };
            for k in 0..strip.units {
                let ends = if units.len() % 2 == 0 { [node(k), node(k + 1)] } else { [node(k + 1), node(k)] };
                units.push(ends);
            }
        } else {
            if strip.units != 1 {
                return Err(Error(format!("s2d_bias: res.{key} is drawn as single units in parallel, not chains of {}", strip.units)));
            }
            let on_top = units.last().map_or(false, |last| last[1] == from);
            for _ in 0..strip.parallel {
                units.push(if on_top { [to.to_string(), from.to_string()] } else { [from.to_string(), to.to_string()] });
            }
        }
        if key == "bias_rrep" {
            let first = &units[0];
            terminals.push((from.to_string(), 0, if first[0] == from { 0 } else { 1 }));
            let last = units.len() - 1;
            terminals.push((to.to_string(), last, if units[last][0] == to { 0 } else { 1 }));
        }
    }
    let (w, body) = unit_size.unwrap();
    Ok((w, body, units, terminals))
}

fn ports() -> Vec<Port> {
    vec![
        Port::new("IBIAS", Role::Input),
        Port::new("REF", Role::Input),
        Port::new("VBP", Role::Output),
        Port::new("VPR", Role::Output),
        Port::new("V12", Role::Output),
        Port::new("VDD", Role::Power),
        Port::new("VSS", Role::Ground),
    ]
}

pub fn bias(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let ports = ports();
    let name = "s2d_bias";
    let mos = |fet: &str, key: &str| super::fet(kit, sizes, fet, key).map(|(mos, _)| mos);
    let (reference, diode, tail) = (mos("nfet", "bias_ref")?, mos("pfet", "bias_diode")?, mos("pfet", "bias_tail")?);
    let (input, mirror, replica) = (mos("pfet", "bias_in")?, mos("nfet", "bias_mirror")?, mos("pfet", "bias_replica")?);

    // groups
    let nref = row(kit, "nfet", &[(reference, nets("IBIAS", "IBIAS", "VSS")), (reference, nets("VBP", "IBIAS", "VSS"))], "VSS", TapKind::P)?;
    let prow = row(
        kit,
        "pfet",
        &[(tail, nets("tail", "VBP", "VDD")), (diode, nets("VBP", "VBP", "VDD")), (replica, nets("top", "VPR", "VDD"))],
        "VDD",
        TapKind::N,
    )?;
    let nmirror = row(kit, "nfet", &[(mirror, nets("VPR", "mirror", "VSS")), (mirror, nets("mirror", "mirror", "VSS"))], "VSS", TapKind::P)?;
    let pair_devices: Vec<MosNets> = prim::row_pattern(input.count)
        .into_iter()
        .map(|slot| if slot == Slot::A { nets("VPR", "REF", "tail") } else { nets("mirror", "top", "tail") })
        .collect();
    let pair = RowSpec {
        model: kit.mos_model("pfet", input.flavor.as_deref(), input.l)?.to_string(),
        l: nm(input.l),
        devices: pair_devices.into_iter().map(|nets| (nm(input.w), nets)).collect(),
        body: "VDD".into(),
        ring: TapKind::N,
    };
    let cap = sizes.cap("bias_c12")?;
    if cap.count != 1 {
        return Err(Error(format!("{name}: the V12 capacitor is drawn as one MIM, not {}", cap.count)));
    }

    // The replica strips fill the bottom, with a channel of met2 buses above them and the MOS groups and the
    // capacitor in one row above that. Each group's tracks leave its ring on the right and drop to their
    // buses on met3.
    let mut core = Cell::new(&format!("{name}_core"));
    let (w, body, units, terminals) = replica_strips(kit, sizes)?;
    let strips = place(&mut core, "RREP", prim::strip_rows(kit, &format!("{name}_rrep"), w, body, &units, &kit.substrate, &terminals, STRIP_ROWS, false)?, 0, 0, false);
    let channel_y0 = strips.bbox.y1 + GROUP_GAP;
    let bus_y = |net: &str| channel_y0 + BUSES.iter().position(|bus| *bus == net).unwrap_or_else(|| panic!("no bus for {net}")) as Coord * PITCH;
    let row_y = bus_y(BUSES[BUSES.len() - 1]) + WIRE + GROUP_GAP;

    let mut spans: Vec<(String, Coord, Coord)> = Vec::new();
    let mut x = 0;
    let mut groups = Vec::new();
    for (label, spec) in [("NREF", &nref), ("PROW", &prow), ("PAIR", &pair), ("NMIRROR", &nmirror)] {
        let group = place(&mut core, label, prim::mirror(kit, &format!("{name}_{}", label.to_lowercase()), spec)?, x, row_y, false);
        let mut drop_x = group.ring.1.x1 + DROP_OFFSET;
        for (net, layer, track) in &group.terminals {
            if layer != "met2" || *net == spec.body {
                continue;
            }
            core.add("met2", Rect::new(track.x1 - 10, track.y0, drop_x + WIRE, track.y1));
            drop(&mut core, kit, Rect::new(drop_x, track.y0, drop_x + WIRE, track.y1), bus_y(net));
            spans.push((net.clone(), drop_x, drop_x + WIRE));
            drop_x += PITCH;
        }

        // the ring's bottom side down to its rail
        let rail = group.terminals.iter().find(|(net, layer, _)| *net == spec.body && layer == "met1").map(|(_, _, rect)| *rect).unwrap();
        let strap_x = rail.x0 + PITCH;
        let y = bus_y(&spec.body);
        core.add("met1", Rect::new(strap_x, y, strap_x + WIRE, rail.y1));
        device::via_stack(&mut core, kit, Rect::new(strap_x, y, strap_x + WIRE, y + WIRE), "met1", "met2");
        spans.push((spec.body.clone(), strap_x, strap_x + WIRE));
        x = drop_x - PITCH + WIRE + GROUP_GAP;
        groups.push(group);
    }

    // the capacitor right of the groups, V12 on its top plate and VSS on its bottom plate
    let enc = kit.rule("capm.met3_enc");
    let v12_x = x;
    let capm_x = v12_x + WIRE + kit.rule("capm.space_met3");
    let mim = device::mim_cap(&mut core, kit, capm_x, row_y + enc, nm(cap.w), nm(cap.l), ["V12", "VSS"], "C12");
    let y = mim.top.cy();
    let landing = device::via_stack(&mut core, kit, Rect::new(v12_x, y - WIRE / 2, v12_x + WIRE, y + WIRE / 2), "met3", "met4");
    core.add("met4", Rect::new(v12_x, landing.y0, mim.top.x0 + WIRE, landing.y1));
    let bus = Rect::new(v12_x, bus_y("V12"), v12_x + WIRE, bus_y("V12") + WIRE);
    device::via_stack(&mut core, kit, bus, "met2", "met3");
    core.add("met3", Rect::new(v12_x, bus.y0, v12_x + WIRE, y + WIRE / 2));
    spans.push(("V12".into(), v12_x, v12_x + WIRE));
    let vss_x = mim.bottom.cx();
    let bus = Rect::new(vss_x, bus_y("VSS"), vss_x + WIRE, bus_y("VSS") + WIRE);
    device::via_stack(&mut core, kit, bus, "met2", "met3");
    core.add("met3", Rect::new(vss_x, bus.y0, vss_x + WIRE, mim.bottom.y0 + 10));
    spans.push(("VSS".into(), vss_x, vss_x + WIRE));

    // the string's two taps rise to their buses, and its ring's top side to VSS
    for net in ["top", "V12"] {
        let pad = strips.terminals.iter().find(|(n, _, _)| n == net).map(|(_, _, rect)| *rect).unwrap();
        let region = Rect::new(pad.cx() - WIRE / 2, pad.y0, pad.cx() + WIRE / 2, pad.y1);
        let landing = device::via_stack(&mut core, kit, region, "met1", "met3");
        let y = bus_y(net);
        core.add("met3", Rect::new(landing.x0, landing.y0, landing.x1, y + WIRE));
        device::via_stack(&mut core, kit, Rect::new(landing.x0, y, landing.x1, y + WIRE), "met2", "met3");
        spans.push((net.to_string(), landing.x0, landing.x1));
    }
    let (inner, outer) = strips.ring;
    let strap_x = outer.x1 - PITCH - WIRE;
    let y = bus_y("VSS");
    core.add("met1", Rect::new(strap_x, inner.y1 + 100, strap_x + WIRE, y + WIRE));
    device::via_stack(&mut core, kit, Rect::new(strap_x, y, strap_x + WIRE, y + WIRE), "met1", "met2");
    spans.push(("VSS".into(), strap_x, strap_x + WIRE));

    // buses, the ports' from the left edge where their pins sit
    let left = strips.bbox.x0.min(groups[0].bbox.x0);
    let mut drawn = Drawn::default();
    for bus in BUSES {
        let mine: Vec<&(String, Coord, Coord)> = spans.iter().filter(|(net, _, _)| net == bus).collect();
        let is_port = ports.iter().any(|port| port.name == *bus);
        if mine.len() < 2 && !is_port {
            return Err(Error(format!("{name}: the bus of {bus} joins nothing")));
        }
        let x0 = if is_port { left } else { mine.iter().map(|(_, x0, _)| *x0).min().unwrap() };
        let x1 = mine.iter().map(|(_, _, x1)| *x1).max().unwrap();
        let y = bus_y(bus);
        core.add("met2", Rect::new(x0, y, x1, y + WIRE));
        if is_port {
            drawn.terminals.push((bus.to_string(), "met2".into(), Rect::new(left, y, left + PIN_LENGTH, y + WIRE)));
        }
    }
    for port in &ports {
        if !drawn.terminals.iter().any(|(net, _, _)| *net == port.name) {
            return Err(Error(format!("{name}: port {} has no bus", port.name)));
        }
    }
    Ok(super::top(name, &ports, core, &drawn))
}

/// A met3 drop from a track's met2 landing down to its bus, with a via2 at each end.
fn drop(core: &mut Cell, kit: &Kit, landing: Rect, bus_y: Coord) {
    device::via_stack(core, kit, landing, "met2", "met3");
    let bus = Rect::new(landing.x0, bus_y, landing.x1, bus_y + WIRE);
    device::via_stack(core, kit, bus, "met2", "met3");
    core.add("met3", landing.union(&bus));
}
