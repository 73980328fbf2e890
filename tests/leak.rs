//! The theory's Delta-gm of the driven sink against the converter's schematic in ngspice, at tt and the bottom
//! code. One run of the kit's models on the whole converter, about half a minute.

use rigpair::kit::Kit;
use rigpair::sizes::Sizes;
use rigpair::theory::{self, SinkPoint};
use std::path::PathBuf;

mod common;
use common::{figure, run_ngspice};

const BOTTOM_CODE: i64 = 41;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The deck: the converter with its outputs held at VOCM, the sink's operating point finger by finger, then a
/// 1 Hz small-signal run with IN as the source.
fn deck(netlist: &str, fingers: &[String]) -> String {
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
        let terms: Vec<String> = fingers.iter().map(|f| format!("@m.xdut.x{}.msky130_fd_pr__nfet_01v8[{kind}]", f.to_lowercase())).collect();
        deck += &format!("let sink_{name} = {}\necho \"sink_{name} = $&sink_{name}\"\n", terms.join(" + "));
    }
    deck += "ac lin 1 1 1
let boost_gain = abs(v(xdut.boost1_out) / v(xdut.sink1_s))
let x1_per_volt = abs(v(xdut.x1))
let s1_per_volt = abs(v(xdut.sink1_s))
let gplus = abs(i(vp))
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
    let kit = Kit::load("sky130").unwrap();
    let sizes = Sizes::read(&root().join("designs/s2d/sky130.toml")).unwrap();
    let cell = rigpair::block::s2d::schematic(&kit, &sizes).unwrap();
    let netlist = rigpair::write::spice::subckt(&cell, "designs/s2d/sky130.toml");
    let fingers: Vec<String> = cell.devices.iter().filter(|d| d.name.starts_with("SINK1_")).map(|d| d.name.clone()).collect();
    assert_eq!(fingers.len(), 2 * sizes.sink().units);

    let folder = root().join("target").join("leak-test");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("leak.sp"), deck(&netlist, &fingers)).unwrap();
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
