//! The strip resistance that the generator sizes R with, and its temperature ratio, against ngspice on the kit's own model.

use rigpair::device;
use rigpair::geom::{nm, um};
use rigpair::kit::Kit;
use rigpair::theory;

mod common;
use common::{figure, run_ngspice};

/// Resistance of one strip at 10 mV and tt, at each temperature in turn.
fn simulate_strip(kit: &Kit, w: f64, l: f64, temperatures: &[i32]) -> Result<Vec<f64>, String> {
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let dir = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target").join("resistor-model");
    std::fs::create_dir_all(&dir).unwrap();
    let model = device::poly_model(kit, nm(w));
    let list: Vec<String> = temperatures.iter().map(|t| t.to_string()).collect();
    let deck = format!(
        "one poly resistor strip at 10 mV\n\
         .lib \"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n\
         v1 a 0 0.01\n\
         xr a 0 0 {model} l={l}\n\
         .control\n\
         set num_threads=1\n\
         foreach t {}\n\
         set temp = $t\n\
         op\n\
         let ohms = 0.01 / abs(i(v1))\n\
         echo \"ohms = $&ohms\"\n\
         end\n\
         .endc\n\
         .end\n",
        list.join(" ")
    );
    // tests run in parallel, so every deck gets its own file
    let name = format!("{model}_l{}_t{}.sp", format!("{l}").replace('.', "p"), list.join("_"));
    std::fs::write(dir.join(&name), deck).unwrap();
    let text = run_ngspice(&dir, &name)?;
    let ohms = figure(&text, "ohms")?;
    if ohms.len() != temperatures.len() {
        return Err(format!("{} values of ohms for {} temperatures", ohms.len(), temperatures.len()));
    }
    Ok(ohms)
}

#[test]
fn strip_formula_agrees_with_the_kit_model() {
    let kit = Kit::load("sky130").unwrap();
    for (w, l) in [(2.85, 7.51), (1.41, 3.5), (0.35, 2.0)] {
        let simulated = simulate_strip(&kit, w, l, &[27]).unwrap()[0];

        // the generator sizes at the model's reference temperature (30 C), 0.15 % above 27 C
        let formula = device::poly_ohms(&kit, nm(w), nm(l));
        assert!((simulated - formula).abs() < 0.005 * simulated, "w = {w}, l = {l}: ngspice {simulated} ohms, formula {formula} ohms");

        let strip = theory::strip(&kit.resistor, w, l, kit.resistor.sheet_ohms, 1.0).unwrap();
        let room = strip.body_ohms + strip.head_ohms;
        assert!((simulated - room).abs() < 2e-4 * simulated, "w = {w}, l = {l}: ngspice {simulated} ohms, theory {room} ohms at 27 C");
    }
}

// One 1 kOhm unit of R. ngspice keeps the body's TC1 and TC2, so its ratios are the theory's.
#[test]
fn hot_and_cold_unit_agrees_with_the_kit_model() {
    let kit = Kit::load("sky130").unwrap();
    let l = um(device::poly_length(&kit, nm(2.85), 1000.0));
    let simulated = simulate_strip(&kit, 2.85, l, &[-40, 27, 125]).unwrap();
    let strip = theory::strip(&kit.resistor, 2.85, l, kit.resistor.sheet_ohms, 1.0).unwrap();
    for (celsius, ohms, figure) in [(125.0, simulated[2], 1.0544), (-40.0, simulated[0], 0.9748)] {
        let ratio = theory::resistor_ratio(&kit.resistor, kit.resistor.sheet_ohms, strip, celsius).unwrap();
        let measured = ohms / simulated[1];
        assert!((ratio - measured).abs() < 1e-4, "{celsius} C: theory {ratio}, ngspice {measured}");
        assert!((ratio - figure).abs() < 5e-4, "{celsius} C: theory {ratio}, documented {figure}");
    }
}

#[test]
fn printed_value_is_read_and_garbled_output_fails() {
    assert_eq!(figure("Note: x\nohms = 9.991e+02\n", "ohms"), Ok(vec![999.1]));
    assert!(figure("ohms = nan-ish\n", "ohms").is_err());
    assert!(figure("Error: no such vector\n", "ohms").is_err());
    assert!(figure("", "ohms").is_err());
}
