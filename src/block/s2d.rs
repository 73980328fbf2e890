//! The s2d converter's ports, and the parts that its top cell places, each with the converter's net on every
//! one of its ports.

use crate::cell::{Port, Role};

/// Bits of the gm code and of the trim magnitude; the trim sign is one more bit.
pub const GM_BITS: usize = 6;
pub const TRIM_BITS: usize = 4;

pub fn ports() -> Vec<Port> {
    let mut ports = vec![
        Port::new("VDD", Role::Power),
        Port::new("VSS", Role::Ground),
        Port::new("IN", Role::Input),
        Port::new("REF", Role::Input),
        Port::new("VOCM", Role::Input),
        Port::new("IBIAS", Role::Input),
    ];
    for bit in (0..GM_BITS).rev() {
        ports.push(Port::new(&format!("G{bit}"), Role::Code));
    }
    for bit in (0..=TRIM_BITS).rev() {
        ports.push(Port::new(&format!("T{bit}"), Role::Code));
    }
    ports.push(Port::new("OUTP", Role::Output));
    ports.push(Port::new("OUTN", Role::Output));
    ports
}

/// The gate levels from the code drivers to the rows, as the port names of both cells in their order. GK_ON
/// is low when gm bit K is set and GK_OFF is its complement. DS_K is high when side S dumps trim bit K, and
/// DS_K_N is its complement.
pub fn levels() -> Vec<String> {
    let mut out = Vec::new();
    for bit in 0..GM_BITS {
        out.push(format!("G{bit}_ON"));
        out.push(format!("G{bit}_OFF"));
    }
    for side in [1, 2] {
        for bit in 0..TRIM_BITS {
            out.push(format!("D{side}_{bit}"));
            out.push(format!("D{side}_{bit}_N"));
        }
    }
    out
}

/// The converter's net on a level port, such as drv_g0_on on G0_ON.
pub fn level_net(port: &str) -> String {
    format!("drv_{}", port.to_lowercase())
}

/// One part placed in the converter: its instance, and the converter's net on each port of the part.
pub struct Placement {
    pub instance: &'static str,
    pub nets: Vec<(String, String)>,
}

fn placement(instance: &'static str, nets: &[(&str, &str)]) -> Placement {
    Placement { instance, nets: nets.iter().map(|(port, net)| (port.to_string(), net.to_string())).collect() }
}

/// Every part of the converter once, the OTA twice, in the order of the netlist.
pub fn placements() -> Vec<Placement> {
    let mut out = vec![
        placement("FOLLOWERS", &[("D1", "F1"), ("D2", "F2"), ("G1", "ota1_out"), ("G2", "ota2_out"), ("S1", "X1"), ("S2", "X2"), ("VDD", "VDD")]),
        placement("SINKS", &[("X1", "X1"), ("X2", "X2"), ("V12", "bias_v12"), ("VBP", "bias_vbp"), ("VDD", "VDD"), ("VSS", "VSS")]),
        placement("FOLD_PAIR", &[("D1", "F1"), ("D2", "F2"), ("G", "bias_vpr"), ("VDD", "VDD")]),
        placement("RDEG", &[("X1", "X1"), ("X2", "X2"), ("VSS", "VSS")]),
        placement("OTA1", &[("INP", "IN"), ("INN", "X1"), ("OUT", "ota1_out"), ("VBP", "bias_vbp"), ("VDD", "VDD"), ("VSS", "VSS")]),
        placement("OTA2", &[("INP", "REF"), ("INN", "X2"), ("OUT", "ota2_out"), ("VBP", "bias_vbp"), ("VDD", "VDD"), ("VSS", "VSS")]),
        placement("CMFB", &[("OUTP", "OUTP"), ("OUTN", "OUTN"), ("VOCM", "VOCM"), ("VBP", "bias_vbp"), ("VDD", "VDD"), ("VSS", "VSS")]),
        placement("BIAS", &[("IBIAS", "IBIAS"), ("REF", "REF"), ("VBP", "bias_vbp"), ("VPR", "bias_vpr"), ("V12", "bias_v12"), ("VDD", "VDD"), ("VSS", "VSS")]),
    ];

    // the rows and the drivers share the levels
    let same = |net: &str| (net.to_string(), net.to_string());
    let mut rows: Vec<(String, String)> = ["F1", "F2", "OUTP", "OUTN"].into_iter().map(same).collect();
    let mut drivers: Vec<(String, String)> = ports().iter().filter(|port| port.role == Role::Code).map(|port| same(&port.name)).collect();
    for nets in [&mut rows, &mut drivers] {
        nets.extend(levels().into_iter().map(|level| (level.clone(), level_net(&level))));
        nets.extend(["VDD", "VSS"].into_iter().map(same));
    }
    out.push(Placement { instance: "ROWS", nets: rows });
    out.push(Placement { instance: "DRIVERS", nets: drivers });
    out
}
