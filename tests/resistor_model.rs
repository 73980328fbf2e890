//! The strip resistance that the generator sizes R with, against ngspice on the kit's own model.
//! The strip is driven with 10 mV, because the model's voltage coefficient lowers R by 3 % at 1 V.

use rigpair::device;
use rigpair::geom::nm;
use rigpair::kit::Kit;
use std::process::Command;

/// The value printed as `name = number` in ngspice's output; an error where it is missing or not a number.
fn printed(output: &str, name: &str) -> Result<f64, String> {
    let line = output
        .lines()
        .find(|line| line.trim_start().starts_with(&format!("{name} =")))
        .ok_or_else(|| format!("ngspice printed no '{name} ='"))?;
    let value = line.split('=').nth(1).unwrap().trim();
    value.parse::<f64>().map_err(|_| format!("'{value}' is not a number"))
}

fn simulate_strip(w: f64, l: f64) -> Result<f64, String> {
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let dir = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target").join("resistor-model");
    std::fs::create_dir_all(&dir).unwrap();
    let model = format!("sky130_fd_pr__res_xhigh_po_{}", format!("{w:.2}").replace('.', "p"));
    let deck = format!(
        "one xhigh-poly strip at 10 mV\n\
         .lib \"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n\
         .temp 27\n\
         v1 a 0 0.01\n\
         xr a 0 0 {model} l={l}\n\
         .control\n\
         op\n\
         let ohms = 0.01 / abs(i(v1))\n\
         print ohms\n\
         .endc\n\
         .end\n"
    );
    let path = dir.join("strip.sp");
    std::fs::write(&path, deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(&dir).output().map_err(|e| format!("ngspice: {e}"))?;
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    if !output.status.success() {
        return Err(format!("ngspice failed:\n{text}{}", String::from_utf8_lossy(&output.stderr)));
    }
    printed(&text, "ohms")
}

#[test]
fn strip_formula_agrees_with_the_kit_model() {
    let kit = Kit::load("sky130").unwrap();
    for (w, l) in [(2.85, 1.33), (1.41, 0.645), (0.35, 2.0)] {
        let simulated = simulate_strip(w, l).unwrap();
        let formula = device::xpoly_ohms(&kit, nm(w), nm(l));
        assert!((simulated - formula).abs() < 0.01 * simulated, "w = {w}, l = {l}: ngspice {simulated} ohms, formula {formula} ohms");
    }
}

#[test]
fn printed_value_is_read_and_garbled_output_fails() {
    assert_eq!(printed("Note: x\nohms = 9.991e+02\n", "ohms"), Ok(999.1));
    assert!(printed("ohms = nan-ish\n", "ohms").is_err());
    assert!(printed("Error: no such vector\n", "ohms").is_err());
    assert!(printed("", "ohms").is_err());
}
