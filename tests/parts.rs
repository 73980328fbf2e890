// Each drawn part holds the devices that the flat converter schematic gives it.

use rigpair::block::parts::{cut, same_devices, PartSpec};
use rigpair::block::s2d;
use rigpair::cell::{Cell, Device, Param, Role};
use rigpair::kit::Kit;
use rigpair::sizes::Sizes;
use std::path::PathBuf;

fn setup() -> (Kit, Sizes) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::load("sky130").unwrap();
    let sizes = Sizes::read(&root.join("designs/s2d/sky130.toml")).unwrap();
    (kit, sizes)
}

fn flat() -> Cell {
    let (kit, sizes) = setup();
    s2d::schematic(&kit, &sizes).unwrap()
}

// The sink pair is drawn on its own and again inside the sinks, so it is left out of the cover.
const SUB_PARTS: &[&str] = &["s2d_sink_pair"];

#[test]
fn every_part_cuts_cleanly() {
    let flat = flat();
    for part in s2d::parts() {
        let cell = cut(&flat, &part).unwrap_or_else(|error| panic!("{}", error.0));
        assert!(!cell.devices.is_empty(), "{}", part.name);
    }
}

#[test]
fn the_parts_cover_every_device_once() {
    let flat = flat();
    let parts: Vec<PartSpec> = s2d::parts().into_iter().filter(|part| !SUB_PARTS.contains(&part.name.as_str())).collect();
    for device in &flat.devices {
        let owners: Vec<&str> = parts
            .iter()
            .filter(|part| part.prefixes.iter().any(|prefix| device.name.starts_with(prefix.as_str())))
            .map(|part| part.name.as_str())
            .collect();
        assert_eq!(owners.len(), 1, "{} belongs to {:?}", device.name, owners);
    }
}

#[test]
fn every_drawn_cell_holds_its_part() {
    let (kit, sizes) = setup();
    let flat = s2d::schematic(&kit, &sizes).unwrap();
    let cells = rigpair::block::build(&kit, &sizes).unwrap();
    let mut checked = 0;
    // the converter itself is checked whole in tests/top.rs
    for cell in cells.iter().filter(|cell| cell.is_drawn() && cell.name != "s2d") {
        let placements: Vec<PartSpec> = s2d::parts().into_iter().filter(|part| part.name == cell.name).collect();
        assert!(!placements.is_empty(), "{} is drawn but is no part of the converter", cell.name);
        for part in placements {
            same_devices(cell, &cut(&flat, &part).unwrap()).unwrap_or_else(|error| panic!("{}", error.0));
        }
        checked += 1;
    }
    assert!(checked >= 3, "only {checked} drawn cells");
}

// The follower OTA's code draws the sinks' boost amplifier too, with its pair's body on the tail.
#[test]
fn the_amplifier_drawn_as_a_boost_holds_a_boost() {
    use rigpair::block::{ota, s2d::Well};
    let (kit, sizes) = setup();
    let drawn = ota::two_stage(&kit, &sizes, "s2d_boost", "boost", Well::Tail).unwrap();
    let part = PartSpec::new(
        "s2d_boost",
        &["BOOST1_"],
        &[
            ("INP", Role::Input, "bias_v12"),
            ("INN", Role::Input, "sink1_s"),
            ("OUT", Role::Output, "boost1_out"),
            ("VBP", Role::Input, "bias_vbp"),
            ("VDD", Role::Power, "VDD"),
            ("VSS", Role::Ground, "VSS"),
        ],
    );
    same_devices(&drawn, &cut(&flat(), &part).unwrap()).unwrap_or_else(|error| panic!("{}", error.0));
}

// the checks themselves

fn mos(name: &str, nets: [&str; 4], w: f64) -> Device {
    Device {
        name: name.into(),
        model: "sky130_fd_pr__nfet_01v8".into(),
        nets: nets.iter().map(|net| net.to_string()).collect(),
        params: vec![("w".into(), Param::Num(w)), ("l".into(), Param::Num(0.5))],
        dummy: false,
    }
}

fn toy_flat() -> Cell {
    let mut flat = Cell::new("toy");
    flat.ports = vec![rigpair::cell::Port::new("VSS", Role::Ground)];
    flat.device(mos("A_0", ["out", "in", "mid", "VSS"], 2.0));
    flat.device(mos("A_1", ["mid", "in", "VSS", "VSS"], 2.0));
    flat.device(mos("B_0", ["in", "in", "VSS", "VSS"], 1.0));
    flat
}

fn toy_spec() -> PartSpec {
    PartSpec::new("toy_a", &["A_"], &[("OUT", Role::Output, "out"), ("IN", Role::Input, "in"), ("VSS", Role::Ground, "VSS")])
}

fn toy_drawn(devices: Vec<Device>) -> Cell {
    let mut drawn = Cell::new("toy_a");
    drawn.ports = toy_spec().ports.into_iter().map(|(port, _)| port).collect();
    for device in devices {
        drawn.device(device);
    }
    drawn
}

#[test]
fn drawn_devices_with_other_inner_names_and_a_dummy_match() {
    let part = cut(&toy_flat(), &toy_spec()).unwrap();
    let mut dummy = mos("D", ["VSS", "VSS", "VSS", "VSS"], 2.0);
    dummy.dummy = true;
    // drain and source swapped on one device, the inner net renamed
    let drawn = toy_drawn(vec![mos("M0", ["n7", "IN", "OUT", "VSS"], 2.0), mos("M1", ["n7", "IN", "VSS", "VSS"], 2.0), dummy]);
    same_devices(&drawn, &part).unwrap();
}

#[test]
fn a_changed_width_fails() {
    let part = cut(&toy_flat(), &toy_spec()).unwrap();
    let drawn = toy_drawn(vec![mos("M0", ["OUT", "IN", "n7", "VSS"], 2.0), mos("M1", ["n7", "IN", "VSS", "VSS"], 2.1)]);
    assert!(same_devices(&drawn, &part).is_err());
}

#[test]
fn a_missing_device_fails_either_way() {
    let part = cut(&toy_flat(), &toy_spec()).unwrap();
    let fewer = toy_drawn(vec![mos("M0", ["OUT", "IN", "n7", "VSS"], 2.0)]);
    assert!(same_devices(&fewer, &part).is_err());
    let more = toy_drawn(vec![
        mos("M0", ["OUT", "IN", "n7", "VSS"], 2.0),
        mos("M1", ["n7", "IN", "VSS", "VSS"], 2.0),
        mos("M2", ["n7", "IN", "VSS", "VSS"], 2.0),
    ]);
    assert!(same_devices(&more, &part).is_err());
}

#[test]
fn a_device_on_the_wrong_port_fails() {
    let part = cut(&toy_flat(), &toy_spec()).unwrap();
    let drawn = toy_drawn(vec![mos("M0", ["OUT", "OUT", "n7", "VSS"], 2.0), mos("M1", ["n7", "IN", "VSS", "VSS"], 2.0)]);
    assert!(same_devices(&drawn, &part).is_err());
}

#[test]
fn an_extra_inner_net_fails() {
    let part = cut(&toy_flat(), &toy_spec()).unwrap();
    let drawn = toy_drawn(vec![mos("M0", ["OUT", "IN", "n7", "VSS"], 2.0), mos("M1", ["n8", "IN", "VSS", "VSS"], 2.0)]);
    assert!(same_devices(&drawn, &part).is_err());
}

#[test]
fn a_drawn_cell_without_a_port_fails() {
    let part = cut(&toy_flat(), &toy_spec()).unwrap();
    let mut drawn = toy_drawn(vec![mos("M0", ["OUT", "IN", "n7", "VSS"], 2.0), mos("M1", ["n7", "IN", "VSS", "VSS"], 2.0)]);
    drawn.ports.retain(|port| port.name != "IN");
    assert!(same_devices(&drawn, &part).is_err());
}

#[test]
fn a_cut_through_another_part_fails() {
    // in is also B's net, so a part without a port on it is cut in the wrong place
    let spec = PartSpec::new("toy_a", &["A_"], &[("OUT", Role::Output, "out"), ("VSS", Role::Ground, "VSS")]);
    assert!(cut(&toy_flat(), &spec).is_err());
}

#[test]
fn a_port_on_no_device_and_an_unknown_prefix_fail() {
    let spec = PartSpec::new("toy_a", &["A_"], &[("OUT", Role::Output, "out"), ("IN", Role::Input, "in"), ("VDD", Role::Power, "VDD"), ("VSS", Role::Ground, "VSS")]);
    assert!(cut(&toy_flat(), &spec).is_err());
    let spec = PartSpec::new("toy_c", &["C_"], &[("VSS", Role::Ground, "VSS")]);
    assert!(cut(&toy_flat(), &spec).is_err());
}

#[test]
fn a_miswired_inner_net_fails() {
    // A mirror with the same devices and the same count of inner nets, but the diode moved from one
    // device to the other: only the names by what each inner net touches tell them apart.
    let mut flat = Cell::new("mirror");
    flat.ports = vec![rigpair::cell::Port::new("VSS", Role::Ground)];
    flat.device(mos("A_0", ["out", "in", "m1", "VSS"], 2.0));
    flat.device(mos("A_1", ["m1", "m2", "VSS", "VSS"], 2.0));
    flat.device(mos("A_2", ["m2", "m2", "VSS", "VSS"], 2.0));
    flat.device(mos("B_0", ["in", "in", "VSS", "VSS"], 1.0));
    let part = cut(&flat, &toy_spec()).unwrap();

    let right = toy_drawn(vec![
        mos("M0", ["OUT", "IN", "a", "VSS"], 2.0),
        mos("M1", ["a", "b", "VSS", "VSS"], 2.0),
        mos("M2", ["b", "b", "VSS", "VSS"], 2.0),
    ]);
    same_devices(&right, &part).unwrap();

    let wrong = toy_drawn(vec![
        mos("M0", ["OUT", "IN", "a", "VSS"], 2.0),
        mos("M1", ["a", "a", "VSS", "VSS"], 2.0),
        mos("M2", ["b", "a", "VSS", "VSS"], 2.0),
    ]);
    assert!(same_devices(&wrong, &part).is_err());
}

// Listed miss: each boost amplifier sensing the other sink's source keeps every device's census, so the
// part check cannot see it. `make misses` runs it until the LVS of the whole converter covers it.
#[test]
#[ignore = "listed miss rigpair:miss:crossed_halves"]
fn crossed_boost_senses_are_refused() {
    let part = s2d::parts().into_iter().find(|part| part.name == "s2d_sinks").unwrap();
    let expected = cut(&flat(), &part).unwrap();

    let mut crossed = expected.clone();
    let mut swapped = [0, 0];
    for device in crossed.devices.iter_mut() {
        let (side, from, to) = if device.name.starts_with("BOOST1_") {
            (0, "s2d_sinks:sink1_s", "s2d_sinks:sink2_s")
        } else if device.name.starts_with("BOOST2_") {
            (1, "s2d_sinks:sink2_s", "s2d_sinks:sink1_s")
        } else {
            continue;
        };
        for net in device.nets.iter_mut().filter(|net| net.as_str() == from) {
            *net = to.to_string();
            swapped[side] += 1;
        }
    }
    assert!(swapped[0] > 0 && swapped[0] == swapped[1], "sense gates swapped {swapped:?}");
    assert!(same_devices(&crossed, &expected).is_err(), "the crossed senses pass the part check");
}
