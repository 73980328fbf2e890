// The script that sums the extracted wiring capacitance on a net, against a netlist of known values.

use std::fs;
use std::path::Path;
use std::process::{Command, Output};

mod common;
use common::{figure, scratch};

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

fn assert_ff(output: &Output, name: &str, expected: f64) {
    let measured = read(output, name);
    assert!(
        (measured - expected).abs() <= 1e-9 * expected.abs(),
        "{name}: read {measured} fF, SPICE reads {expected} fF"
    );
}

const CELL: &str = "tests/cases/node_caps/cell.spice";

/// cell.spice with `lines` added before its end, in a file of its own.
fn cell_with(lines: &str, name: &str) -> String {
    let cell = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(CELL)).unwrap();
    let text = cell.replace(".ends cell", &format!("{lines}\n.ends cell"));
    assert_ne!(text, cell);
    let path = scratch(name).join("cell.spice");
    fs::write(&path, text).unwrap();
    path.to_str().unwrap().to_string()
}

#[test]
fn sums_each_net_in_either_order() {
    // A: 2 fF to VSS, 3 fF to B, 0.5 fF to the substrate; B: 3 fF to A, 1.5 fF to VDD, 7 fF to VSS
    for order in [["A", "B"], ["B", "A"]] {
        let output = node_caps(&[CELL, order[0], order[1]]);
        assert!(output.status.success());
        assert_ff(&output, "A_total_ff", 5.5);
        assert_ff(&output, "A_ground_ff", 2.5);
        assert_ff(&output, "B_total_ff", 11.5);
        assert_ff(&output, "B_ground_ff", 8.5);
    }
}

#[test]
fn reads_every_scale_suffix_as_spice_does() {
    // values in fF, as ngspice 45 reads the lines of suffixes.spice
    let expected = [
        ("atto", 2e-3),
        ("atto_upper", 2e-3),
        ("femto", 2.0),
        ("femto_upper", 2.0),
        ("femto_unit", 2.0),
        ("femto_word", 2.0),
        ("pico", 2e3),
        ("pico_upper", 3e3),
        ("nano", 2e6),
        ("nano_upper", 2e6),
        ("micro", 2e9),
        ("micro_upper", 2e9),
        // M is milli and meg is mega, in either case
        ("milli", 2e12),
        ("milli_upper", 2e12),
        ("milli_unit", 2e12),
        ("mega", 2e21),
        ("mega_upper", 2e21),
        ("mega_mixed", 2e21),
        ("mil", 5.08e10),
        ("mil_upper", 5.08e10),
        ("kilo", 2e18),
        ("kilo_upper", 2e18),
        ("giga", 2e24),
        ("giga_upper", 2e24),
        ("tera", 2e27),
        ("tera_upper", 2e27),
        ("farads", 2e15),
        ("exponent", 2.5),
        ("exponent_femto", 2e3),
        ("fraction", 0.5),
    ];
    let mut args = vec!["tests/cases/node_caps/suffixes.spice"];
    args.extend(expected.iter().map(|(net, _)| *net));
    let output = node_caps(&args);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    for (net, farads) in expected {
        assert_ff(&output, &format!("{net}_total_ff"), farads);
        assert_ff(&output, &format!("{net}_ground_ff"), farads);
    }
}

#[test]
fn reads_net_names_in_either_case() {
    let output = node_caps(&[CELL, "a", "b"]);
    assert!(output.status.success());
    assert_ff(&output, "a_total_ff", 5.5);
    assert_ff(&output, "b_ground_ff", 8.5);
}

#[test]
fn reads_a_continued_capacitor_line() {
    let netlist = cell_with("c9 A VSS\n+ 4f", "continued");
    let output = node_caps(&[&netlist, "A"]);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert_ff(&output, "A_total_ff", 9.5);
    assert_ff(&output, "A_ground_ff", 6.5);
}

#[test]
fn refuses_a_capacitor_line_that_does_not_parse() {
    let cases = [
        ("missing_value", "C9 A VSS"),
        ("missing_value_lower", "c9 A VSS"),
        ("word", "c9 A VSS two"),
        ("no_suffix", "C9 A VSS 2x"),
        ("two_points", "c9 A VSS 2.5.1f"),
        ("no_number", "C9 A VSS f"),
        ("negative", "c9 A VSS -2f"),
        ("infinite", "C9 A VSS 1e999"),
        ("one_node", "c9 A 2f"),
        ("extra_field", "C9 A VSS 2f m=2"),
        ("continued_field", "c9 A VSS 2f\n+ m=2"),
    ];
    for (case, line) in cases {
        let netlist = cell_with(line, &format!("refused_{case}"));
        let output = node_caps(&[&netlist, "A"]);
        assert!(!output.status.success(), "'{line}' passed");
        assert!(output.stdout.is_empty(), "'{line}' printed a figure");
        assert!(
            String::from_utf8_lossy(&output.stderr).contains("line 9:"),
            "'{line}' failed for another reason: {}",
            String::from_utf8_lossy(&output.stderr)
        );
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
        assert!(
            !String::from_utf8_lossy(&output.stdout).contains("_total_ff"),
            "{args:?} printed a figure"
        );
    }
}
