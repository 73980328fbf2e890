// The converter as `build` draws it, with each device told apart by the nets it touches, and the sizes that
// it refuses.

use rigpair::cell::{Cell, Device};
use rigpair::kit::Kit;
use rigpair::sizes::Sizes;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::OnceLock;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sizes_text() -> String {
    std::fs::read_to_string(root().join("designs/s2d/sky130.toml")).unwrap()
}

fn build(text: &str) -> Result<Vec<Cell>, rigpair::Error> {
    let kit = Kit::load("sky130")?;
    let sizes = Sizes::parse(text)?;
    rigpair::block::build(&kit, &sizes)
}

/// The converter's ports and its parts' devices, with each port net taken from the part's instance and each
/// inner net named after the instance.
struct Flat {
    ports: Vec<String>,
    devices: Vec<Device>,
}

fn flatten(top: &Cell) -> Flat {
    let mut devices = Vec::new();
    for instance in top.instances.iter().filter(|instance| instance.subcircuit) {
        assert!(instance.cell.instances.iter().all(|child| !child.subcircuit), "{} places subcircuits of its own", instance.name);
        let ports = instance.cell.port_names();
        for device in &instance.cell.devices {
            let mut device = device.clone();
            device.name = format!("{}_{}", instance.name, device.name);
            for net in device.nets.iter_mut() {
                *net = match ports.iter().position(|port| port == net) {
                    Some(at) => instance.nets[at].clone(),
                    None => format!("{}:{net}", instance.name),
                };
            }
            devices.push(device);
        }
    }
    Flat { ports: top.port_names().iter().map(|port| port.to_string()).collect(), devices }
}

/// The converter of the design's sizes, built once for all tests.
fn converter() -> &'static Flat {
    static FLAT: OnceLock<Flat> = OnceLock::new();
    FLAT.get_or_init(|| {
        let cells = build(&sizes_text()).unwrap_or_else(|error| panic!("{}", error.0));
        let top = cells.iter().find(|cell| cell.name == "s2d").expect("build writes s2d");
        assert!(top.devices.is_empty(), "the converter holds devices of its own");
        flatten(top)
    })
}

fn is_mos(device: &Device) -> bool {
    device.nets.len() == 4
}

fn live_mos(flat: &Flat) -> impl Iterator<Item = &Device> {
    flat.devices.iter().filter(|device| is_mos(device) && !device.dummy)
}

/// Whether a MOS device's channel joins the two nets, in either order.
fn joins(device: &Device, a: &str, b: &str) -> bool {
    (device.nets[0] == a && device.nets[2] == b) || (device.nets[0] == b && device.nets[2] == a)
}

/// The channel end of a MOS device that is not `net`, if the other end is `net`.
fn other_end<'a>(device: &'a Device, net: &str) -> Option<&'a str> {
    match (device.nets[0].as_str(), device.nets[2].as_str()) {
        (a, b) if a == net => Some(b),
        (a, b) if b == net => Some(a),
        _ => None,
    }
}

/// The gates of the devices whose channel reaches a net: the inputs of the gate of logic that drives it.
fn driver_inputs(flat: &Flat, net: &str) -> Vec<String> {
    let mut inputs: Vec<String> = live_mos(flat).filter(|device| other_end(device, net).is_some()).map(|device| device.nets[1].clone()).collect();
    inputs.sort();
    inputs.dedup();
    inputs
}

/// The one net that the logic drives from `input` alone.
fn driven_from(flat: &Flat, input: &str, among: &[String]) -> String {
    let found: Vec<&String> = among.iter().filter(|net| driver_inputs(flat, net) == [input.to_string()]).collect();
    assert_eq!(found.len(), 1, "nets driven from {input} alone: {found:?}");
    found[0].clone()
}

/// Devices counted by gate net.
fn by_gate<'a>(devices: impl Iterator<Item = &'a Device>) -> BTreeMap<String, usize> {
    let mut counts = BTreeMap::new();
    for device in devices {
        *counts.entry(device.nets[1].clone()).or_insert(0) += 1;
    }
    counts
}

#[test]
fn ports_follow_the_pin_table() {
    assert_eq!(converter().ports.join(" "), "VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN");
}

#[test]
fn every_device_is_a_kit_device_without_a_multiplier() {
    let flat = converter();
    assert!(!flat.devices.is_empty());
    for device in &flat.devices {
        assert!(device.model.starts_with("sky130_fd_pr__"), "{} is a {}", device.name, device.model);
        assert!(device.params.iter().all(|(key, _)| key != "m" && key != "mult"), "{} carries a multiplier", device.name);
    }
}

#[test]
fn each_gm_bit_steers_its_binary_weight_in_both_rows() {
    let flat = converter();
    for (side, straight, across) in [(1, "OUTP", "OUTN"), (2, "OUTN", "OUTP")] {
        let fold = format!("F{side}");
        let units: Vec<&Device> = live_mos(flat).filter(|device| joins(device, &fold, "OUTP") || joins(device, &fold, "OUTN")).collect();
        let gates: Vec<String> = by_gate(units.iter().copied()).into_keys().collect();
        let mut counted = 0;
        for bit in 0..6 {
            // the unit that is on for a set bit drains on the straight output, and its gate falls when the pin
            // rises: one inverter from the pin
            let on = driven_from(flat, &format!("G{bit}"), &gates);
            let off = driven_from(flat, &on, &gates);
            for (gate, output) in [(&on, straight), (&off, across)] {
                let group: Vec<&&Device> = units.iter().filter(|device| device.nets[1] == *gate).collect();
                assert_eq!(group.len(), 1 << bit, "row {side}, bit {bit}, gate {gate}");
                assert!(group.iter().all(|device| joins(device, &fold, output)), "row {side}, bit {bit}: a unit on {gate} misses {output}");
                counted += group.len();
            }
        }
        assert_eq!(counted, units.len(), "row {side} has units of no bit");
    }
}

/// The trim halves of a side: the tap that takes its share of the fold node, then the halves towards an
/// output and the dumping halves, each by gate.
fn trim(flat: &Flat, side: usize) -> (BTreeMap<String, usize>, BTreeMap<String, usize>, BTreeMap<String, usize>) {
    let fold = format!("F{side}");
    let taps: Vec<&Device> = live_mos(flat).filter(|device| device.nets[1] == "VSS" && other_end(device, &fold).is_some()).collect();
    assert_eq!(taps.len(), 1, "side {side} has {} trim taps", taps.len());
    let tap = other_end(taps[0], &fold).unwrap();
    let halves: Vec<&Device> = live_mos(flat).filter(|device| other_end(device, tap).is_some_and(|end| end != fold)).collect();
    let ending = |net: &str| by_gate(halves.iter().copied().filter(|device| other_end(device, tap) == Some(net)));
    let (outp, outn, dumps) = (ending("OUTP"), ending("OUTN"), ending("VSS"));
    let count = |map: &BTreeMap<String, usize>| map.values().sum::<usize>();
    assert_eq!(halves.len(), count(&outp) + count(&outn) + count(&dumps), "side {side}: a half ends elsewhere");
    (outp, outn, dumps)
}

/// The level that keeps bit `bit` of side `side`'s trim on its outputs.
fn keep_level(flat: &Flat, side: usize, bit: usize) -> String {
    let (outp, _, _) = trim(flat, side);
    let found: Vec<&String> = outp.iter().filter(|(_, count)| **count == 1 << bit).map(|(gate, _)| gate).collect();
    assert_eq!(found.len(), 1, "side {side}, bit {bit}: {outp:?}");
    found[0].clone()
}

#[test]
fn trim_magnitude_bits_weigh_one_two_four_and_eight_halves_per_output() {
    let flat = converter();
    for side in [1, 2] {
        let (outp, outn, dumps) = trim(flat, side);
        assert_eq!(outp, outn, "side {side}");
        let mut weights: Vec<usize> = outp.values().copied().collect();
        weights.sort();
        assert_eq!(weights, [1, 2, 4, 8], "side {side}");
        // a half either reaches its output or goes to VSS, under the complement of its level
        for (keep, count) in &outp {
            let dump = driven_from(flat, keep, &dumps.keys().cloned().collect::<Vec<_>>());
            assert_eq!(dumps[&dump], 2 * count, "side {side}, level {keep}");
        }
        assert_eq!(dumps.len(), 4);
    }
}

#[test]
fn the_trim_sign_picks_the_side_that_dumps() {
    let flat = converter();
    let mut logic: Vec<String> = live_mos(flat).flat_map(|device| [device.nets[0].clone(), device.nets[2].clone()]).collect();
    logic.sort();
    logic.dedup();
    let t0_n = driven_from(flat, "T0", &logic);
    let t4_n = driven_from(flat, "T4", &logic);
    // side 1 dumps for a positive code (T4 low), side 2 for a negative one
    let sorted = |mut list: Vec<String>| {
        list.sort();
        list
    };
    assert_eq!(driver_inputs(flat, &keep_level(flat, 1, 0)), sorted(vec!["T4".to_string(), t0_n.clone()]));
    assert_eq!(driver_inputs(flat, &keep_level(flat, 2, 0)), sorted(vec![t0_n, t4_n]));
}

#[test]
fn followers_carry_their_body_on_their_own_source() {
    let flat = converter();
    for side in [1, 2] {
        let (fold, x) = (format!("F{side}"), format!("X{side}"));
        let followers: Vec<&Device> = live_mos(flat).filter(|device| joins(device, &fold, &x)).collect();
        assert!(!followers.is_empty(), "side {side}");
        assert!(followers.iter().all(|device| device.nets[2] == x && device.nets[3] == x), "side {side}");
    }
}

#[test]
fn an_lvt_size_picks_the_kit_lvt_model() {
    let flat = converter();
    let pair: Vec<&Device> = live_mos(flat).filter(|device| device.nets[1] == "IN").collect();
    assert!(!pair.is_empty());
    assert!(pair.iter().all(|device| device.model == "sky130_fd_pr__pfet_01v8_lvt"), "{}", pair[0].model);
    let reaches_pair = |device: &Device| other_end(device, &pair[0].nets[0]).is_some() || other_end(device, &pair[0].nets[2]).is_some();
    let tail: Vec<&Device> = live_mos(flat).filter(|device| device.nets[1] == "bias_vbp" && reaches_pair(device)).collect();
    assert_eq!(tail.len(), 1, "OTA1 has {} tails", tail.len());
    assert_eq!(tail[0].model, "sky130_fd_pr__pfet_01v8");
}

#[test]
fn a_size_that_no_device_uses_is_refused() {
    let text = sizes_text() + "\n[mos.spare]\nw = 1.0\nl = 1.0\n";
    let error = build(&text).unwrap_err();
    assert!(error.0.contains("no device uses the sizes mos.spare"), "{error}");
}

#[test]
fn every_kind_of_unused_size_is_named() {
    let text = sizes_text() + "\n[mos.spare]\nw = 1.0\nl = 1.0\n\n[res.spare]\nohms = 2000.0\nw = 0.35\n\n[cap.spare]\nw = 5.0\nl = 5.0\n";
    let error = build(&text).unwrap_err();
    assert!(error.0.contains("no device uses the sizes cap.spare, mos.spare, res.spare"), "{error}");
}

#[test]
fn a_size_counts_as_read_only_once_it_is_read() {
    let sizes = Sizes::parse(&sizes_text()).unwrap();
    let unread = sizes.unread();
    for key in ["sink", "fold", "rdeg", "mos.follower", "res.r12", "cap.ota_cc"] {
        assert!(unread.iter().any(|known| known == key), "{key} is not listed unread: {unread:?}");
    }
    let _ = (sizes.sink(), sizes.fold(), sizes.mos("follower").unwrap(), sizes.res("r12").unwrap(), sizes.cap("ota_cc").unwrap());
    let unread = sizes.unread();
    assert!(unread.iter().any(|known| known == "rdeg"));
    for key in ["sink", "fold", "mos.follower", "res.r12", "cap.ota_cc"] {
        assert!(!unread.iter().any(|known| known == key), "{key} is still listed unread");
    }

    // a new reading starts from nothing
    sizes.forget_reads();
    assert!(sizes.unread().iter().any(|known| known == "mos.follower"));
}

#[test]
fn a_missing_size_is_refused() {
    let text = sizes_text().replace("[mos.follower]", "[mos.follower_old]");
    let error = build(&text).unwrap_err();
    assert!(error.0.contains("no [mos.follower]"), "{error}");
    let sizes = Sizes::parse(&sizes_text()).unwrap();
    assert!(sizes.res("follower").unwrap_err().0.contains("no [res.follower]"));
}

#[test]
fn a_resistor_too_short_for_the_extractor_is_refused() {
    let text = sizes_text().replacen("[res.ota_rz]\nohms = 7160.0", "[res.ota_rz]\nohms = 1000.0", 1);
    assert_ne!(text, sizes_text());
    let error = build(&text).unwrap_err();
    assert!(error.0.contains("shorter than"), "{error}");
}

fn flavored(text: &str, size: &str, flavor: &str) -> String {
    let header = format!("[mos.{size}]\n");
    assert!(text.contains(&header), "the sizes have no {header}");
    text.replacen(&header, &format!("{header}flavor = \"{flavor}\"\n"), 1)
}

#[test]
fn an_unknown_flavor_is_refused() {
    let error = build(&flavored(&sizes_text(), "ota_tail", "ulvt")).unwrap_err();
    assert!(error.0.contains("mos.ota_tail") && error.0.contains("'ulvt' is not a MOS flavor of kit sky130"), "{error}");
}

#[test]
fn an_lvt_nfet_is_refused_without_a_kit_model() {
    let error = build(&flavored(&sizes_text(), "ota_mirror", "lvt")).unwrap_err();
    assert!(error.0.contains("mos.ota_mirror") && error.0.contains("kit sky130 has no nfet of flavor 'lvt'"), "{error}");
}

#[test]
fn an_lvt_gate_shorter_than_the_kit_bins_is_refused() {
    let error = build(&flavored(&sizes_text(), "drv_p", "lvt")).unwrap_err();
    assert!(error.0.contains("mos.drv_p") && error.0.contains("below the 0.35 um minimum of sky130_fd_pr__pfet_01v8_lvt"), "{error}");
}

#[test]
fn a_sink_or_fold_gate_just_below_the_kit_bins_is_refused() {
    for (table, header, model) in [("sink", "[sink]\nw = 4.0\nl = 0.5", "nfet_01v8"), ("fold", "[fold]\nw = 8.0\nl = 1.0", "pfet_01v8")] {
        let (w, _) = header.split_once("\nl").unwrap();
        let text = sizes_text().replacen(header, &format!("{w}\nl = 0.145"), 1);
        assert_ne!(text, sizes_text(), "the sizes have no {header:?}");
        let error = build(&text).unwrap_err();
        assert!(error.0.contains(&format!("{table}: L of 0.145 um is below the 0.15 um minimum of sky130_fd_pr__{model}")), "{error}");
    }
}
