// The script that sums the extracted wiring capacitance on a net, against a netlist of known values.

use std::path::Path;
use std::process::{Command, Output};

mod common;
use common::figure;

fn node_caps(args: &[&str]) -> Output {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    Command::new("python3")
        .arg(root.join("benches/node_caps.py"))
        .args(args)
        .current_dir(root)
        .output()
        .expect("python3 must be on the path")
}

fn read(output: &Output, name: &str) -> f64 {
    let text = String::from_utf8_lossy(&output.stdout);
    let values = figure(&text, name).unwrap_or_else(|error| panic!("{error}\n{text}"));
    assert_eq!(values.len(), 1);
    values[0]
}

const CELL: &str = "tests/cases/node_caps/cell.spice";

#[test]
fn sums_each_net_in_either_order() {
    // A: 2 fF to VSS, 3 fF to B, 0.5 fF to the substrate; B: 3 fF to A, 1.5 fF to VDD, 7 fF to VSS
    for order in [["A", "B"], ["B", "A"]] {
        let output = node_caps(&[CELL, order[0], order[1]]);
        assert!(output.status.success());
        assert!((read(&output, "A_total_ff") - 5.5).abs() < 1e-9);
        assert!((read(&output, "A_ground_ff") - 2.5).abs() < 1e-9);
        assert!((read(&output, "B_total_ff") - 11.5).abs() < 1e-9);
        assert!((read(&output, "B_ground_ff") - 8.5).abs() < 1e-9);
    }
}

#[test]
fn refuses_a_net_without_capacitance_a_missing_file_and_a_garbled_line() {
    for args in [
        vec![CELL, "A", "X1"],
        vec!["tests/cases/node_caps/none.spice", "A"],
        vec!["tests/cases/node_caps/garbled.spice", "A"],
        vec![CELL],
    ] {
        let output = node_caps(&args);
        assert!(!output.status.success(), "{args:?} passed");
        assert!(!String::from_utf8_lossy(&output.stdout).contains("_total_ff"), "{args:?} printed a figure");
    }
}
