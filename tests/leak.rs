//! The theory's Delta-gm of the driven sink against the converter's netlist in ngspice, at tt and the bottom
//! code. One run of the kit's models on the whole converter, about half a minute.

use rigpair::cell::{Cell, Device};
use rigpair::sizes::Sizes;
use rigpair::theory::{self, SinkPoint};
use std::path::PathBuf;

mod common;
use common::{figure, run_ngspice};

const BOTTOM_CODE: i64 = 41;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The driven sink as it sits in the converter's netlist: the part's instance, the fingers, and the part's own
/// names of the boost amplifier's output and of the R12 side.
struct Sink {
    instance: String,
    fingers: Vec<String>,
    gate: String,
    source: String,
}

/// The fingers of the driven sink, told apart by the nets they touch: the drain on X1, the gate on the output
/// of an amplifier (a net that a PMOS from VDD and an NMOS from VSS both drive), and the source on a net that
/// a resistor joins to VSS.
fn driven_sink(top: &Cell) -> Sink {
    let mut found: Vec<Sink> = Vec::new();
    for instance in top.instances.iter().filter(|instance| instance.subcircuit) {
        let ports = instance.cell.port_names();
        let outer = |net: &str| ports.iter().position(|port| *port == net).map(|at| instance.nets[at].as_str());
        let live: Vec<&Device> = instance.cell.devices.iter().filter(|device| !device.dummy).collect();
        let mos = |device: &&&Device| device.nets.len() == 4;
        let reaches = |device: &Device, net: &str, rail: &str| {
            (device.nets[0] == net && outer(&device.nets[2]) == Some(rail)) || (device.nets[2] == net && outer(&device.nets[0]) == Some(rail))
        };
        let amplifier_output = |net: &str| {
            outer(net).is_none()
                && live.iter().filter(mos).any(|device| device.model.contains("pfet") && reaches(device, net, "VDD"))
                && live.iter().filter(mos).any(|device| device.model.contains("nfet") && reaches(device, net, "VSS"))
        };
        let resistor_to_vss = |net: &str| {
            outer(net).is_none() && live.iter().filter(|device| device.nets.len() == 3).any(|device| {
                (device.nets[0] == net && outer(&device.nets[1]) == Some("VSS")) || (device.nets[1] == net && outer(&device.nets[0]) == Some("VSS"))
            })
        };
        let fingers: Vec<&&Device> = live
            .iter()
            .filter(mos)
            .filter(|device| device.model.contains("nfet") && outer(&device.nets[0]) == Some("X1"))
            .filter(|device| amplifier_output(&device.nets[1]) && resistor_to_vss(&device.nets[2]))
            .collect();
        if fingers.is_empty() {
            continue;
        }
        let (gate, source) = (fingers[0].nets[1].clone(), fingers[0].nets[2].clone());
        assert!(fingers.iter().all(|device| device.nets[1] == gate && device.nets[2] == source), "{}: the sink's fingers disagree on their gate or source", instance.name);
        found.push(Sink { instance: instance.name.clone(), fingers: fingers.iter().map(|device| device.name.clone()).collect(), gate, source });
    }
    assert_eq!(found.len(), 1, "the driven sink is in {} parts: {:?}", found.len(), found.iter().map(|sink| &sink.instance).collect::<Vec<_>>());
    found.remove(0)
}

/// The deck: the converter with its outputs held at VOCM, the sink's operating point finger by finger, then a
/// 1 Hz small-signal run with IN as the source.
fn deck(netlist: &str, sink: &Sink) -> String {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
    let mut deck = String::from("* s2d leak of the driven sink at the bottom code, tt\n");
    deck += &format!(".lib \"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 27\n.param vdd=1.8\n");
    deck += netlist;
    deck += "
xdut vdd 0 in ref vocm ibias g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 outp outn s2d
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref ref 0 0.42
vin in 0 dc 0.42 ac 1
vvocm vocm 0 0.55
vp outp 0 0.55
vn outn 0 0.55
vg5 g5 0 {vdd}
vg4 g4 0 0
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
.control
op
";
    for (kind, name) in [("gm", "gm"), ("gds", "gds"), ("gmbs", "gmb")] {
        let terms: Vec<String> =
            sink.fingers.iter().map(|finger| format!("@m.xdut.x{}.x{}.msky130_fd_pr__nfet_01v8[{kind}]", sink.instance, finger).to_lowercase()).collect();
        deck += &format!("let sink_{name} = {}\necho \"sink_{name} = $&sink_{name}\"\n", terms.join(" + "));
    }
    let node = |net: &str| format!("xdut.x{}.{net}", sink.instance).to_lowercase();
    let (gate, source) = (node(&sink.gate), node(&sink.source));
    deck += &format!("ac lin 1 1 1\nlet boost_gain = abs(v({gate}) / v({source}))\nlet x1_per_volt = abs(v(xdut.x1))\nlet s1_per_volt = abs(v({source}))\n");
    deck += "let gplus = abs(i(vp))
let gminus = abs(i(vn))
let raw_pct = 200 * abs(gplus - gminus) / (gplus + gminus)
echo \"boost_gain = $&boost_gain\"
echo \"x1_per_volt = $&x1_per_volt\"
echo \"s1_per_volt = $&s1_per_volt\"
echo \"raw_pct = $&raw_pct\"
.endc
.end
";
    deck
}

#[test]
fn theory_leak_agrees_with_the_schematic_at_the_bottom_code() {
    let path = root().join("designs/s2d/sky130.toml");
    let sizes = Sizes::read(&path).unwrap();
    let (_, views) = rigpair::render("sky130", &path).unwrap();
    let top = views.iter().find(|view| view.cell.name == "s2d").expect("no s2d view");
    let sink = driven_sink(&top.cell);
    assert_eq!(sink.fingers.len(), 2 * sizes.sink().units);

    let folder = root().join("target").join("leak-test");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("leak.sp"), deck(&top.spice, &sink)).unwrap();
    let text = run_ngspice(&folder, "leak.sp").unwrap_or_else(|message| panic!("{message}"));
    let one = |name: &str| -> f64 {
        let values = figure(&text, name).unwrap_or_else(|e| panic!("{e}\n{text}"));
        assert_eq!(values.len(), 1, "{name} printed {} times", values.len());
        values[0]
    };

    // the sink's output resistance two ways: from its operating point by the theory, and from the run, where
    // the sink's current is the current in R12
    let r12 = sizes.res("r12").unwrap().ohms;
    let point = SinkPoint { gm: one("sink_gm"), gds: one("sink_gds"), gmb: one("sink_gmb"), r12, boost_gain: one("boost_gain") };
    let ro1_theory = theory::sink_ro1(&point).unwrap();
    let ro1_run = one("x1_per_volt") / (one("s1_per_volt") / r12);
    let ratio = ro1_theory / ro1_run;
    assert!((1.0 / 1.5..=1.5).contains(&ratio), "Ro1 {ro1_theory:.4e} ohms by theory, {ro1_run:.4e} ohms in the run");

    // Delta gm at the bottom code
    let predicted = 100.0 * theory::cmos_dgm_at_code(sizes.rdeg().ohms, ro1_theory, BOTTOM_CODE).unwrap();
    let simulated = one("raw_pct");
    let ratio = predicted / simulated;
    println!("Ro1 {ro1_theory:.4e} by theory, {ro1_run:.4e} in the run; Delta gm {predicted:.3e} % by theory, {simulated:.3e} % in the run");
    assert!((1.0 / 1.5..=1.5).contains(&ratio), "Delta gm {predicted:.3e} % by theory, {simulated:.3e} % in the run");
}
