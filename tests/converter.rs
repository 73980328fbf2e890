use rigpair::cell::{Cell, Device};
use rigpair::kit::Kit;
use rigpair::sizes::Sizes;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sizes_text() -> String {
    std::fs::read_to_string(root().join("designs/s2d/sky130.toml")).unwrap()
}

fn converter(text: &str) -> Result<Cell, rigpair::Error> {
    let kit = Kit::load("sky130")?;
    let sizes = Sizes::parse(text)?;
    rigpair::block::s2d::schematic(&kit, &sizes)
}

fn devices<'a>(cell: &'a Cell, prefix: &str) -> Vec<&'a Device> {
    cell.devices.iter().filter(|d| d.name.starts_with(prefix)).collect()
}

/// The net that drives a gate: the output of the inverter or NOR whose devices drain on it.
fn driver_inputs(cell: &Cell, net: &str) -> Vec<String> {
    let mut inputs: Vec<String> = cell.devices.iter().filter(|d| d.name.starts_with("DRV_") && d.nets[0] == net).map(|d| d.nets[1].clone()).collect();
    inputs.sort();
    inputs.dedup();
    inputs
}

#[test]
fn ports_follow_the_pin_table() {
    let cell = converter(&sizes_text()).unwrap();
    let names = cell.port_names().join(" ");
    assert_eq!(names, "VDD VSS IN REF VOCM IBIAS G5 G4 G3 G2 G1 G0 T4 T3 T2 T1 T0 OUTP OUTN");
}

#[test]
fn every_device_is_a_kit_device_without_a_multiplier() {
    let cell = converter(&sizes_text()).unwrap();
    for device in &cell.devices {
        assert!(device.model.starts_with("sky130_fd_pr__"), "{} is a {}", device.name, device.model);
        assert!(device.params.iter().all(|(key, _)| key != "m" && key != "mult"), "{} carries a multiplier", device.name);
    }
}

#[test]
fn each_gm_bit_steers_its_binary_weight_in_both_rows() {
    let cell = converter(&sizes_text()).unwrap();
    for bit in 0..6 {
        for (side, straight, across) in [(1, "OUTP", "OUTN"), (2, "OUTN", "OUTP")] {
            let units = devices(&cell, &format!("ROW{side}_B{bit}U"));
            assert_eq!(units.len(), 2 << bit, "row {side}, bit {bit}");
            let fold = format!("F{side}");
            assert!(units.iter().all(|d| d.nets[2] == fold));

            // the unit that is on for a set bit drains on the straight output, and its gate falls when the pin
            // rises: one inverter from the pin
            let on: Vec<_> = units.iter().filter(|d| d.nets[0] == straight).collect();
            let off: Vec<_> = units.iter().filter(|d| d.nets[0] == across).collect();
            assert_eq!((on.len(), off.len()), (1 << bit, 1 << bit));
            let on_gate = &on[0].nets[1];
            assert!(on.iter().all(|d| &d.nets[1] == on_gate));
            assert_eq!(driver_inputs(&cell, on_gate), vec![format!("G{bit}")], "row {side}, bit {bit}");
            let off_gate = &off[0].nets[1];
            assert_eq!(driver_inputs(&cell, off_gate), vec![on_gate.clone()], "row {side}, bit {bit}");
        }
    }
}

#[test]
fn trim_magnitude_bits_weigh_one_two_four_and_eight_halves_per_output() {
    let cell = converter(&sizes_text()).unwrap();
    for side in [1, 2] {
        for bit in 0..4 {
            for output in ["OUTP", "OUTN"] {
                let halves: Vec<_> = devices(&cell, &format!("TRIM{side}_B{bit}U")).into_iter().filter(|d| d.name.contains("_O_") && d.nets[0] == output).collect();
                assert_eq!(halves.len(), 1 << bit, "side {side}, bit {bit}, {output}");
            }
            let dumps = devices(&cell, &format!("TRIM{side}_B{bit}U")).into_iter().filter(|d| d.name.contains("_D_")).count();
            assert_eq!(dumps, 2 << bit);
        }
    }
}

#[test]
fn the_trim_sign_picks_the_side_that_dumps() {
    let cell = converter(&sizes_text()).unwrap();
    // side 1 dumps for a positive code (T4 low), side 2 for a negative one
    assert_eq!(driver_inputs(&cell, "drv_d1_0"), vec!["T4".to_string(), "drv_t0_n".to_string()]);
    assert_eq!(driver_inputs(&cell, "drv_d2_0"), vec!["drv_t0_n".to_string(), "drv_t4_n".to_string()]);
    assert_eq!(driver_inputs(&cell, "drv_t4_n"), vec!["T4".to_string()]);
}

#[test]
fn followers_carry_their_body_on_their_own_source() {
    let cell = converter(&sizes_text()).unwrap();
    for side in [1, 2] {
        let followers = devices(&cell, &format!("MF{side}_"));
        assert!(!followers.is_empty());
        let x = format!("X{side}");
        assert!(followers.iter().all(|d| d.nets[2] == x && d.nets[3] == x));
    }
}

#[test]
fn a_size_that_no_device_uses_is_refused() {
    let text = sizes_text() + "\n[mos.spare]\nw = 1.0\nl = 1.0\n";
    let error = converter(&text).unwrap_err();
    assert!(error.0.contains("no device uses the sizes mos.spare"), "{error}");
}

#[test]
fn a_missing_size_is_refused() {
    let text = sizes_text().replace("[mos.follower]", "[mos.follower_old]");
    let error = converter(&text).unwrap_err();
    assert!(error.0.contains("no [mos.follower]"), "{error}");
}

#[test]
fn a_resistor_too_short_for_the_extractor_is_refused() {
    let text = sizes_text().replacen("[res.ota_rz]\nohms = 7160.0", "[res.ota_rz]\nohms = 1000.0", 1);
    assert_ne!(text, sizes_text());
    let error = converter(&text).unwrap_err();
    assert!(error.0.contains("shorter than"), "{error}");
}

#[test]
fn an_lvt_size_picks_the_kit_lvt_model() {
    let cell = converter(&sizes_text()).unwrap();
    let pair = devices(&cell, "OTA1_INP_");
    assert!(!pair.is_empty());
    assert!(pair.iter().all(|d| d.model == "sky130_fd_pr__pfet_01v8_lvt"), "{}", pair[0].model);
    let tail = devices(&cell, "OTA1_TAIL_");
    assert!(tail.iter().all(|d| d.model == "sky130_fd_pr__pfet_01v8"), "{}", tail[0].model);
}

fn flavored(text: &str, size: &str, flavor: &str) -> String {
    let header = format!("[mos.{size}]\n");
    assert!(text.contains(&header), "the sizes have no {header}");
    text.replacen(&header, &format!("{header}flavor = \"{flavor}\"\n"), 1)
}

#[test]
fn an_unknown_flavor_is_refused() {
    let error = converter(&flavored(&sizes_text(), "ota_tail", "ulvt")).unwrap_err();
    assert!(error.0.contains("mos.ota_tail") && error.0.contains("'ulvt' is not a MOS flavor of kit sky130"), "{error}");
}

#[test]
fn an_lvt_nfet_is_refused_without_a_kit_model() {
    let error = converter(&flavored(&sizes_text(), "ota_mirror", "lvt")).unwrap_err();
    assert!(error.0.contains("mos.ota_mirror") && error.0.contains("kit sky130 has no nfet of flavor 'lvt'"), "{error}");
}

#[test]
fn an_lvt_gate_shorter_than_the_kit_bins_is_refused() {
    let error = converter(&flavored(&sizes_text(), "drv_p", "lvt")).unwrap_err();
    assert!(error.0.contains("below the 0.35 um minimum of sky130_fd_pr__pfet_01v8_lvt"), "{error}");
}
