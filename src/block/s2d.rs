//! The whole s2d converter as one flat schematic of kit devices. Every device name starts with its part
//! (BIAS, OTA1, MF1, SINK1, ROW1, DRV and so on), and so does every inner net, in lower case.

use super::parts::PartSpec;
use super::schematic::{Fet, Schematic};
use crate::cell::{Cell, Port, Role};
use crate::error::Error;
use crate::kit::Kit;
use crate::sizes::Sizes;

/// Body of a PMOS input pair: its own well tied to the tail, or the n-well on VDD. The lvt pairs sit on
/// VDD, because the body effect then raises their threshold at a low input, where their drains at the
/// mirror's VGS would otherwise leave them in triode.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Well {
    Tail,
    Supply,
}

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

pub fn schematic(kit: &Kit, sizes: &Sizes) -> Result<Cell, Error> {
    let mut s = Schematic::new(kit, sizes, "s2d", &ports());
    bias(&mut s)?;

    // the two sides, driven (IN) and grounded (REF)
    for (side, input) in [(1, "IN"), (2, "REF")] {
        let x = format!("X{side}");
        let fold = format!("F{side}");
        let gate = format!("ota{side}_out");
        let sink_gate = format!("boost{side}_out");
        let sink_source = format!("sink{side}_s");
        two_stage(&mut s, &format!("OTA{side}"), "ota", input, &x, &gate, Well::Supply)?;
        s.mos(Fet::N, &format!("MF{side}"), "follower", [&fold, &gate, &x, &x])?;
        s.fingers(Fet::N, &format!("SINK{side}"), sizes.sink().w, sizes.sink().l, 2 * sizes.sink().units, [&x, &sink_gate, &sink_source, "VSS"])?;
        s.res(&format!("R12_{side}"), "r12", [&sink_source, "VSS"], "VSS")?;
        two_stage(&mut s, &format!("BOOST{side}"), "boost", "bias_v12", &sink_source, &sink_gate, Well::Tail)?;
        s.fingers(Fet::P, &format!("FOLD{side}"), sizes.fold().w, sizes.fold().l, 2 * sizes.fold().units, [&fold, "bias_vpr", "VDD", "VDD"])?;
    }
    s.series("RDEG", sizes.rdeg().ohms, sizes.rdeg().w, sizes.rdeg().units, ["X1", "X2"], "VSS")?;

    code_drivers(&mut s)?;
    steering_rows(&mut s)?;
    trim_units(&mut s)?;
    output_stage(&mut s)?;
    s.finish()
}

/// The reference mirror, VBP for every PMOS tail, and the replica loop that makes the fold-source gate
/// and the sink reference V12 from REF across strips of R's own kind, so that both currents follow 1/R.
fn bias(s: &mut Schematic) -> Result<(), Error> {
    s.mos(Fet::N, "BIAS_REF", "bias_ref", ["IBIAS", "IBIAS", "VSS", "VSS"])?;
    s.mos(Fet::N, "BIAS_COPY", "bias_ref", ["bias_vbp", "IBIAS", "VSS", "VSS"])?;
    s.mos(Fet::P, "BIAS_DIODE", "bias_diode", ["bias_vbp", "bias_vbp", "VDD", "VDD"])?;

    // replica loop: REF is forced on the top of the replica string
    mirrored_pair(s, "BIAS", "bias", ["REF", "bias_top"], ["bias_vpr", "bias_mirror"], "bias_tail", Well::Supply)?;
    s.mos(Fet::P, "BIAS_REPLICA", "bias_replica", ["bias_top", "bias_vpr", "VDD", "VDD"])?;
    s.res("BIAS_RREP", "bias_rrep", ["bias_top", "bias_v12"], "VSS")?;
    s.res("BIAS_R12A", "bias_r12a", ["bias_v12", "bias_r12_mid"], "VSS")?;
    s.res("BIAS_R12B", "bias_r12b", ["bias_r12_mid", "VSS"], "VSS")?;
    s.cap("BIAS_C12", "bias_c12", ["bias_v12", "VSS"])
}

/// A two-stage Miller amplifier: PMOS input pair, NMOS mirror, NMOS second stage with a PMOS load, and a
/// capacitor with a nulling resistor from the output to the first stage. The output rises with `plus`.
fn two_stage(s: &mut Schematic, part: &str, kind: &str, plus: &str, minus: &str, out: &str, well: Well) -> Result<(), Error> {
    let net = |name: &str| format!("{}_{name}", part.to_lowercase());
    let (first, zero) = (net("first"), net("zero"));
    let size = |role: &str| format!("{kind}_{role}");
    mirrored_pair(s, part, kind, [plus, minus], [&first, &net("diode")], &net("tail"), well)?;
    s.mos(Fet::N, &format!("{part}_STAGE"), &size("stage"), [out, &first, "VSS", "VSS"])?;
    s.mos(Fet::P, &format!("{part}_LOAD"), &size("load"), [out, "bias_vbp", "VDD", "VDD"])?;
    s.cap(&format!("{part}_CC"), &size("cc"), [out, &zero])?;
    s.res(&format!("{part}_RZ"), &size("rz"), [&zero, &first], "VSS")
}

/// A PMOS pair fed from VBP and an NMOS mirror whose diode sits under the second input. The output, on the
/// drain of the first input, rises with the first input's gate.
fn mirrored_pair(s: &mut Schematic, part: &str, kind: &str, gates: [&str; 2], drains: [&str; 2], tail: &str, well: Well) -> Result<(), Error> {
    let size = |role: &str| format!("{kind}_{role}");
    let [out, diode] = drains;
    let body = match well {
        Well::Tail => tail,
        Well::Supply => "VDD",
    };
    s.mos(Fet::P, &format!("{part}_TAIL"), &size("tail"), [tail, "bias_vbp", "VDD", "VDD"])?;
    s.mos(Fet::P, &format!("{part}_INP"), &size("in"), [out, gates[0], tail, body])?;
    s.mos(Fet::P, &format!("{part}_INN"), &size("in"), [diode, gates[1], tail, body])?;
    s.mos(Fet::N, &format!("{part}_MA"), &size("mirror"), [out, diode, "VSS", "VSS"])?;
    s.mos(Fet::N, &format!("{part}_MB"), &size("mirror"), [diode, diode, "VSS", "VSS"])
}

/// An inverter of the code logic.
fn inverter(s: &mut Schematic, name: &str, input: &str, output: &str) -> Result<(), Error> {
    s.mos(Fet::N, &format!("DRV_{name}_N"), "drv_n", [output, input, "VSS", "VSS"])?;
    s.mos(Fet::P, &format!("DRV_{name}_P"), "drv_p", [output, input, "VDD", "VDD"])
}

/// A two-input NOR of the code logic.
fn nor(s: &mut Schematic, name: &str, inputs: [&str; 2], output: &str) -> Result<(), Error> {
    let middle = format!("drv_{}_mid", name.to_lowercase());
    s.mos(Fet::N, &format!("DRV_{name}_NA"), "drv_n", [output, inputs[0], "VSS", "VSS"])?;
    s.mos(Fet::N, &format!("DRV_{name}_NB"), "drv_n", [output, inputs[1], "VSS", "VSS"])?;
    s.mos(Fet::P, &format!("DRV_{name}_PA"), "drv_nor_p", [&middle, inputs[0], "VDD", "VDD"])?;
    s.mos(Fet::P, &format!("DRV_{name}_PB"), "drv_nor_p", [output, inputs[1], &middle, "VDD"])
}

/// Gate levels for the rows: drv_gK_on is low when bit K is set, drv_gK_off is its complement. For the
/// trim, drv_dS_K is high when side S dumps magnitude bit K, and drv_dS_K_n is its complement.
fn code_drivers(s: &mut Schematic) -> Result<(), Error> {
    for bit in 0..GM_BITS {
        let (on, off) = (format!("drv_g{bit}_on"), format!("drv_g{bit}_off"));
        inverter(s, &format!("G{bit}A"), &format!("G{bit}"), &on)?;
        inverter(s, &format!("G{bit}B"), &on, &off)?;
    }
    inverter(s, "T4", "T4", "drv_t4_n")?;
    for bit in 0..TRIM_BITS {
        let low = format!("drv_t{bit}_n");
        inverter(s, &format!("T{bit}"), &format!("T{bit}"), &low)?;
        // side 1 dumps for a positive code, side 2 for a negative one
        for (side, sign) in [(1, "T4"), (2, "drv_t4_n")] {
            let dump = format!("drv_d{side}_{bit}");
            nor(s, &format!("D{side}_{bit}"), [&low, sign], &dump)?;
            inverter(s, &format!("D{side}_{bit}"), &dump, &format!("{dump}_n"))?;
        }
    }
    Ok(())
}

/// Two rows of steering units. Bit K has 2^K unit pairs in each row; a set bit steers side 1 to OUTP and
/// side 2 to OUTN.
fn steering_rows(s: &mut Schematic) -> Result<(), Error> {
    for (side, straight, across) in [(1, "OUTP", "OUTN"), (2, "OUTN", "OUTP")] {
        let fold = format!("F{side}");
        for bit in 0..GM_BITS {
            let (on, off) = (format!("drv_g{bit}_on"), format!("drv_g{bit}_off"));
            for unit in 0..1usize << bit {
                let name = format!("ROW{side}_B{bit}U{unit}");
                s.mos(Fet::P, &format!("{name}_S"), "row_unit", [straight, &on, &fold, "VDD"])?;
                s.mos(Fet::P, &format!("{name}_A"), "row_unit", [across, &off, &fold, "VDD"])?;
            }
        }
    }
    Ok(())
}

/// Trim dump units. A small tap device takes a fixed share of the row current into its own node, which
/// feeds 2 x 15 equal halves; one LSB is a half towards each output, and a half either reaches its output or
/// goes to VSS. The tap keeps the long devices that such a small share needs off the folding node.
fn trim_units(s: &mut Schematic) -> Result<(), Error> {
    for side in [1, 2] {
        let tap = format!("trim{side}_tap");
        s.mos(Fet::P, &format!("TRIM{side}_TAP"), "trim_tap", [&tap, "VSS", &format!("F{side}"), "VDD"])?;
        for bit in 0..TRIM_BITS {
            let (dump, keep) = (format!("drv_d{side}_{bit}_n"), format!("drv_d{side}_{bit}"));
            for unit in 0..1usize << bit {
                for output in ["OUTP", "OUTN"] {
                    let name = format!("TRIM{side}_B{bit}U{unit}{}", &output[3..]);
                    s.mos(Fet::P, &format!("{name}_O"), "trim_half", [output, &keep, &tap, "VDD"])?;
                    s.mos(Fet::P, &format!("{name}_D"), "trim_half", ["VSS", &dump, &tap, "VDD"])?;
                }
            }
        }
    }
    Ok(())
}

/// The NMOS output loads and the two-path common-mode feedback. Both paths sense the outputs through one
/// pair of resistor legs. The fast path drives most of each load from a diode that a fixed source biases,
/// and its pair adds the difference of its two drain currents there, the sense side through a 1:1 mirror.
/// A change of the tail current therefore cancels, which matters at ss and -40 C, where the tail leaves
/// saturation. The slow path is a mirror-loaded pair that integrates on a capacitor and drives the rest;
/// its input hangs behind a resistor so that its large gate stays off the sense node.
fn output_stage(s: &mut Schematic) -> Result<(), Error> {
    for output in ["OUTP", "OUTN"] {
        let side = &output[3..];
        s.mos(Fet::N, &format!("LOAD{side}_FAST"), "load_fast", [output, "cmfb_fast", "VSS", "VSS"])?;
        s.mos(Fet::N, &format!("LOAD{side}_SLOW"), "load_slow", [output, "cmfb_slow", "VSS", "VSS"])?;
        s.res(&format!("CMFB_R{side}"), "cmfb_sense", [output, "cmfb_sense"], "VSS")?;
        // the top plate, with next to no capacitance to the substrate, is on the sense node
        s.cap(&format!("CMFB_C{side}"), "cmfb_bypass", ["cmfb_sense", output])?;
    }

    // fast path
    s.mos(Fet::P, "CMFB_FTAIL", "cmfb_fast_tail", ["cmfb_ftail", "bias_vbp", "VDD", "VDD"])?;
    s.mos(Fet::P, "CMFB_FSENSE", "cmfb_fast_in", ["cmfb_fdiode", "cmfb_sense", "cmfb_ftail", "VDD"])?;
    s.mos(Fet::P, "CMFB_FREF", "cmfb_fast_in", ["cmfb_fast", "VOCM", "cmfb_ftail", "VDD"])?;
    s.mos(Fet::N, "CMFB_FDIODE", "cmfb_fast_diode", ["cmfb_fdiode", "cmfb_fdiode", "VSS", "VSS"])?;
    s.mos(Fet::N, "CMFB_FMIRROR", "cmfb_fast_diode", ["cmfb_fast", "cmfb_fdiode", "VSS", "VSS"])?;
    s.mos(Fet::P, "CMFB_FBIAS", "cmfb_fast_bias", ["cmfb_fast", "bias_vbp", "VDD", "VDD"])?;
    s.mos(Fet::N, "CMFB_FOUT", "cmfb_fast_out", ["cmfb_fast", "cmfb_fast", "VSS", "VSS"])?;

    // slow path
    s.res("CMFB_RS", "cmfb_isolation", ["cmfb_sense", "cmfb_slow_in"], "VSS")?;
    mirrored_pair(s, "CMFB_SLOW", "cmfb_slow", ["VOCM", "cmfb_slow_in"], ["cmfb_slow", "cmfb_sdiode"], "cmfb_stail", Well::Tail)?;
    s.cap("CMFB_CSLOW", "cmfb_slow", ["cmfb_slow", "VSS"])
}

/// The parts of the converter that are drawn as cells of their own, each cut from this schematic by its
/// device prefixes, with its ports and the nets of this schematic that they carry. A cell placed twice (the
/// OTA) has one entry for each placement.
pub fn parts() -> Vec<PartSpec> {
    use Role::{Ground, InOut, Input, Output, Power};
    let mut parts = vec![
        PartSpec::new(
            "s2d_followers",
            &["MF1_", "MF2_"],
            &[("D1", Output, "F1"), ("D2", Output, "F2"), ("G1", Input, "ota1_out"), ("G2", Input, "ota2_out"), ("S1", InOut, "X1"), ("S2", InOut, "X2")],
        ),
        PartSpec::new(
            "s2d_sink_pair",
            &["SINK1_", "SINK2_"],
            &[("D1", Output, "X1"), ("D2", Output, "X2"), ("G1", Input, "boost1_out"), ("G2", Input, "boost2_out"), ("S1", InOut, "sink1_s"), ("S2", InOut, "sink2_s"), ("VSS", Ground, "VSS")],
        ),
        PartSpec::new(
            "s2d_sinks",
            &["SINK1_", "SINK2_", "R12_", "BOOST1_", "BOOST2_"],
            &[("X1", InOut, "X1"), ("X2", InOut, "X2"), ("V12", Input, "bias_v12"), ("VBP", Input, "bias_vbp"), ("VDD", Power, "VDD"), ("VSS", Ground, "VSS")],
        ),
        PartSpec::new("s2d_fold_pair", &["FOLD1_", "FOLD2_"], &[("D1", Output, "F1"), ("D2", Output, "F2"), ("G", Input, "bias_vpr"), ("VDD", Power, "VDD")]),
        PartSpec::new("s2d_rdeg", &["RDEG_"], &[("X1", InOut, "X1"), ("X2", InOut, "X2"), ("VSS", Ground, "VSS")]),
        PartSpec::new(
            "s2d_ota",
            &["OTA1_"],
            &[("INP", Input, "IN"), ("INN", Input, "X1"), ("OUT", Output, "ota1_out"), ("VBP", Input, "bias_vbp"), ("VDD", Power, "VDD"), ("VSS", Ground, "VSS")],
        ),
        PartSpec::new(
            "s2d_ota",
            &["OTA2_"],
            &[("INP", Input, "REF"), ("INN", Input, "X2"), ("OUT", Output, "ota2_out"), ("VBP", Input, "bias_vbp"), ("VDD", Power, "VDD"), ("VSS", Ground, "VSS")],
        ),
        PartSpec::new(
            "s2d_cmfb",
            &["LOADP_", "LOADN_", "CMFB_"],
            &[("OUTP", InOut, "OUTP"), ("OUTN", InOut, "OUTN"), ("VOCM", Input, "VOCM"), ("VBP", Input, "bias_vbp"), ("VDD", Power, "VDD"), ("VSS", Ground, "VSS")],
        ),
        PartSpec::new(
            "s2d_bias",
            &["BIAS_"],
            &[
                ("IBIAS", Input, "IBIAS"),
                ("REF", Input, "REF"),
                ("VBP", Output, "bias_vbp"),
                ("VPR", Output, "bias_vpr"),
                ("V12", Output, "bias_v12"),
                ("VDD", Power, "VDD"),
                ("VSS", Ground, "VSS"),
            ],
        ),
    ];

    // the rows and the drivers share the gate levels of the code
    let mut levels: Vec<(String, String)> = Vec::new();
    for bit in 0..GM_BITS {
        for level in ["on", "off"] {
            levels.push((format!("G{bit}_{}", level.to_uppercase()), format!("drv_g{bit}_{level}")));
        }
    }
    for side in [1, 2] {
        for bit in 0..TRIM_BITS {
            levels.push((format!("D{side}_{bit}"), format!("drv_d{side}_{bit}")));
            levels.push((format!("D{side}_{bit}_N"), format!("drv_d{side}_{bit}_n")));
        }
    }
    let mut rows = vec![
        ("F1".to_string(), Input, "F1".to_string()),
        ("F2".to_string(), Input, "F2".to_string()),
        ("OUTP".to_string(), Output, "OUTP".to_string()),
        ("OUTN".to_string(), Output, "OUTN".to_string()),
    ];
    let mut drivers = Vec::new();
    for bit in (0..GM_BITS).rev() {
        drivers.push((format!("G{bit}"), Role::Code, format!("G{bit}")));
    }
    for bit in (0..=TRIM_BITS).rev() {
        drivers.push((format!("T{bit}"), Role::Code, format!("T{bit}")));
    }
    for (port, net) in &levels {
        rows.push((port.clone(), Role::Code, net.clone()));
        drivers.push((port.clone(), Role::Code, net.clone()));
    }
    for rail in [("VDD", Power), ("VSS", Ground)] {
        rows.push((rail.0.to_string(), rail.1, rail.0.to_string()));
        drivers.push((rail.0.to_string(), rail.1, rail.0.to_string()));
    }
    let owned = |list: &[(String, Role, String)]| list.iter().map(|(port, role, net)| (Port::new(port, *role), net.clone())).collect();
    parts.push(PartSpec { name: "s2d_rows".into(), prefixes: vec!["ROW1_".into(), "ROW2_".into(), "TRIM1_".into(), "TRIM2_".into()], ports: owned(&rows) });
    parts.push(PartSpec { name: "s2d_drivers".into(), prefixes: vec!["DRV_".into()], ports: owned(&drivers) });
    parts
}
