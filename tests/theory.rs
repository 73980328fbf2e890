use std::fmt::Debug;

use rigpair::error::Error;
use rigpair::kit::{Kit, ResistorData};
use rigpair::theory::{self, Complex, LeakPoint, Margin, NodeX1, OutputLoop, Outputs, RowBias, SinkPoint, Stack, Strip};

fn near(actual: f64, expected: f64, relative: f64) -> bool {
    (actual - expected).abs() <= relative * expected.abs()
}

fn check(actual: f64, expected: f64, relative: f64, what: &str) {
    assert!(near(actual, expected, relative), "{what}: {actual}, expected {expected} within {} %", relative * 100.0);
}

fn passed<T: Debug>(result: Result<T, Error>, what: &str) -> T {
    result.unwrap_or_else(|error| panic!("{what}: refused with '{error}'"))
}

fn refused<T: Debug>(result: Result<T, Error>, message: &str) {
    match result {
        Ok(value) => panic!("passed as {value:?}, expected a refusal naming '{message}'"),
        Err(Error(text)) => assert!(text.contains(message), "refused with '{text}', expected it to name '{message}'"),
    }
}

/// A refusal by the guard of one figure, whose message begins with the figure's name.
fn refused_by<T: Debug>(result: Result<T, Error>, what: &str) {
    match result {
        Ok(value) => panic!("{what}: passed as {value:?}"),
        Err(Error(text)) => assert!(text.starts_with(&format!("{what}: ")), "refused with '{text}', expected the guard of {what}"),
    }
}

/// A figure that must be above zero: a small value passes, and zero, a negative, an infinite or a NaN
/// value is refused by the guard of that name.
fn positive_guard<T: Debug>(what: &str, small: f64, run: impl Fn(f64) -> Result<T, Error>) {
    passed(run(small), &format!("{what} = {small}"));
    for value in [0.0, -0.0, -small, f64::INFINITY, f64::NAN] {
        refused_by(run(value), what);
    }
}

/// A figure that may be zero: zero passes, and a small negative, an infinite or a NaN value is refused by
/// the guard of that name.
fn zero_or_more_guard<T: Debug>(what: &str, small: f64, run: impl Fn(f64) -> Result<T, Error>) {
    passed(run(0.0), &format!("{what} = 0"));
    for value in [-small, f64::INFINITY, f64::NAN] {
        refused_by(run(value), what);
    }
}

// paper, section III

#[test]
fn paper_unboosted_source() {
    let vt = theory::thermal_voltage(27.0).unwrap();
    let ro1 = theory::bipolar_ro1(800e-6, 20.0, 125.0, vt).unwrap();
    check(ro1, 121.5e3, 0.01, "Ro1");
    check(theory::paper_dgm(1125.0, ro1).unwrap(), 0.93e-2, 0.01, "dgm/gm");
}

#[test]
fn paper_boosted_source() {
    // The paper prints 2.7 MOhm for beta ro, but beta = 100 and VA/I1 = 25 kOhm give 2.5 MOhm.
    let boosted = theory::bipolar_ro1_boosted(800e-6, 20.0, 100.0).unwrap();
    check(boosted, 2.5e6, 1e-9, "Ro1 boosted");
    let error = theory::paper_dgm(1125.0, boosted).unwrap();
    check(error, 0.045e-2, 1e-9, "dgm/gm boosted");
    assert!(error < 0.05e-2);
}

#[test]
fn bipolar_inputs_must_be_positive() {
    assert!(theory::bipolar_ro1(0.0, 20.0, 125.0, 0.0259).is_err());
    assert!(theory::bipolar_ro1(800e-6, -20.0, 125.0, 0.0259).is_err());
    assert!(theory::bipolar_ro1(800e-6, 20.0, -125.0, 0.0259).is_err());
    assert!(theory::bipolar_ro1(800e-6, 20.0, 125.0, 0.0).is_err());
    assert!(theory::bipolar_ro1_boosted(800e-6, 20.0, f64::NAN).is_err());
    assert!(theory::paper_dgm(0.0, 1e5).is_err());
    assert!(theory::paper_dgm(1125.0, -1e5).is_err());
    assert!(theory::thermal_voltage(-300.0).is_err());
}

#[test]
fn bipolar_guards_at_zero() {
    positive_guard("collector current", 1e-12, |current| theory::bipolar_ro1(current, 20.0, 125.0, 0.0259));
    positive_guard("Early voltage", 1e-6, |volts| theory::bipolar_ro1(800e-6, volts, 125.0, 0.0259));
    positive_guard("R12", 1e-6, |ohms| theory::bipolar_ro1(800e-6, 20.0, ohms, 0.0259));
    positive_guard("thermal voltage", 1e-9, |volts| theory::bipolar_ro1(800e-6, 20.0, 125.0, volts));
    positive_guard("beta", 1e-6, |beta| theory::bipolar_ro1_boosted(800e-6, 20.0, beta));
    positive_guard("collector current", 1e-12, |current| theory::bipolar_ro1_boosted(current, 20.0, 100.0));
    positive_guard("R", 1e-6, |ohms| theory::paper_dgm(ohms, 1e5));
    positive_guard("Ro1", 1e-6, |ohms| theory::paper_dgm(1125.0, ohms));
}

#[test]
fn thermal_voltage_at_absolute_zero() {
    // 0.01 K above absolute zero
    check(passed(theory::thermal_voltage(-273.14), "-273.14 C"), 8.617e-7, 0.001, "VT at 0.01 K");
    refused_by(theory::thermal_voltage(-273.15), "temperature in kelvin");
    refused_by(theory::thermal_voltage(-273.16), "temperature in kelvin");
    refused_by(theory::thermal_voltage(f64::NAN), "temperature");
    refused_by(theory::thermal_voltage(f64::INFINITY), "temperature");
}

// CMOS form

#[test]
fn code_fraction_over_the_range() {
    assert_eq!(theory::code_fraction(63).unwrap(), 1.0);
    assert_eq!(theory::code_fraction(0).unwrap(), -1.0);
    check(theory::code_fraction(41).unwrap(), 19.0 / 63.0, 1e-12, "f at 41");
    check(theory::code_fraction(32).unwrap(), 1.0 / 63.0, 1e-12, "f at 32");
    check(theory::code_fraction(31).unwrap(), -1.0 / 63.0, 1e-12, "f at 31");
    for code in [-1, 64, 1000] {
        assert!(theory::code_fraction(code).is_err(), "code {code}");
        assert!(theory::cmos_dgm_at_code(4e3, 1e6, code).is_err(), "code {code}");
    }
}

#[test]
fn leak_grows_as_f_falls() {
    let top = theory::cmos_dgm_at_code(4e3, 1e6, 63).unwrap();
    let bottom = theory::cmos_dgm_at_code(4e3, 1e6, 41).unwrap();
    check(top, 0.4e-2, 1e-12, "top code");
    check(bottom, 0.4e-2 * 63.0 / 19.0, 1e-12, "bottom code");

    // codes either side of f = 0 are finite and equal
    let above = theory::cmos_dgm_at_code(4e3, 1e6, 32).unwrap();
    let below = theory::cmos_dgm_at_code(4e3, 1e6, 31).unwrap();
    check(above, 63.0 * top, 1e-12, "code 32");
    assert_eq!(above, below);
}

#[test]
fn garbled_leak_inputs_fail() {
    assert!(theory::cmos_dgm(4e3, 1e6, 0.0).is_err());
    assert!(theory::cmos_dgm(4e3, 1e6, -0.0).is_err());
    assert!(theory::cmos_dgm(4e3, 1e6, f64::NAN).is_err());
    assert!(theory::cmos_dgm(4e3, 1e6, 1.5).is_err());
    assert!(theory::cmos_dgm(-4e3, 1e6, 0.3).is_err());
    assert!(theory::cmos_dgm(0.0, 1e6, 0.3).is_err());
    assert!(theory::cmos_dgm(4e3, 0.0, 0.3).is_err());
}

#[test]
fn leak_at_the_ends_of_f() {
    for edge in [1.0, -1.0] {
        check(passed(theory::cmos_dgm(4e3, 1e6, edge), "f at an end"), 0.4e-2, 1e-12, "f = +/-1");
    }
    for outside in [1.0 + f64::EPSILON, 1.001, -1.0 - f64::EPSILON, -1.001] {
        refused(theory::cmos_dgm(4e3, 1e6, outside), "outside -1 to 1");
    }

    // either side of f = 0
    for small in [1e-9, -1e-9] {
        check(passed(theory::cmos_dgm(4e3, 1e6, small), "f near 0"), 4e6, 1e-12, "f = +/-1e-9");
    }
    refused(theory::cmos_dgm(4e3, 1e6, 0.0), "fraction f is 0");
    refused_by(theory::cmos_dgm(4e3, 1e6, f64::INFINITY), "fraction f");
    positive_guard("R", 1e-6, |ohms| theory::cmos_dgm(ohms, 1e6, 0.3));
    positive_guard("Ro1", 1e-6, |ohms| theory::cmos_dgm(4e3, ohms, 0.3));
}

fn sink(boost_gain: f64) -> SinkPoint {
    // doc/runs/sink_op.sp, tt, 27 C
    SinkPoint { gm: 1.14e-3, gds: 61e-6, gmb: 0.0, r12: 500.0, boost_gain }
}

#[test]
fn sink_ro1_from_the_operating_point() {
    let ro = 1.0 / 61e-6;
    check(theory::sink_ro1(&sink(0.0)).unwrap(), ro + 500.0 + ro * 500.0 * 1.14e-3, 1e-12, "unboosted");
    check(theory::sink_ro1(&sink(0.0)).unwrap(), 26.24e3, 0.001, "unboosted");
    check(theory::sink_ro1(&sink(100.0)).unwrap(), ro + 500.0 + ro * 500.0 * 1.14e-3 * 101.0, 1e-12, "A = 100");

    let gain = theory::boost_gain_for(1e6, &sink(0.0)).unwrap();
    check(gain, 104.2, 0.001, "gain for 1 MOhm");
    check(theory::sink_ro1(&sink(gain)).unwrap(), 1e6, 1e-9, "Ro1 at that gain");

    // body term raises Ro1
    let with_body = SinkPoint { gmb: 0.25e-3, ..sink(100.0) };
    let extra = theory::sink_ro1(&with_body).unwrap() - theory::sink_ro1(&sink(100.0)).unwrap();
    check(extra, ro * 500.0 * 0.25e-3, 1e-9, "gmb term");
}

#[test]
fn garbled_sink_fails() {
    for point in [
        SinkPoint { gds: 0.0, ..sink(100.0) },
        SinkPoint { gm: -1e-3, ..sink(100.0) },
        SinkPoint { r12: 0.0, ..sink(100.0) },
        SinkPoint { r12: -500.0, ..sink(100.0) },
        SinkPoint { boost_gain: -1.0, ..sink(100.0) },
        SinkPoint { gmb: f64::INFINITY, ..sink(100.0) },
    ] {
        assert!(theory::sink_ro1(&point).is_err(), "{point:?}");
    }
    assert!(theory::boost_gain_for(0.0, &sink(0.0)).is_err());
}

#[test]
fn sink_guards_at_zero() {
    positive_guard("sink gm", 1e-9, |gm| theory::sink_ro1(&SinkPoint { gm, ..sink(100.0) }));
    positive_guard("sink gds", 1e-12, |gds| theory::sink_ro1(&SinkPoint { gds, ..sink(100.0) }));
    positive_guard("R12", 1e-6, |r12| theory::sink_ro1(&SinkPoint { r12, ..sink(100.0) }));
    zero_or_more_guard("sink gmb", 1e-12, |gmb| theory::sink_ro1(&SinkPoint { gmb, ..sink(100.0) }));
    zero_or_more_guard("boost gain", 1e-9, |boost_gain| theory::sink_ro1(&sink(boost_gain)));
    for target in [0.0, -1e6, f64::INFINITY, f64::NAN] {
        refused_by(theory::boost_gain_for(target, &sink(0.0)), "target Ro1");
    }
}

#[test]
fn boost_gain_at_the_unboosted_sink() {
    // With ro = 16.39 kOhm the unboosted sink has ro + R12 + ro R12 gm = 26.238 kOhm, and each ohm above
    // that takes 1/(ro R12 gm) = 1/9344 of gain.
    let unboosted = theory::sink_ro1(&sink(0.0)).unwrap();
    check(unboosted, 26_237.7, 1e-5, "unboosted Ro1");
    assert_eq!(passed(theory::boost_gain_for(unboosted, &sink(0.0)), "unboosted Ro1"), 0.0);
    check(passed(theory::boost_gain_for(26.3e3, &sink(0.0)), "26.3 kOhm"), 62.3 / 9344.3, 0.001, "gain for 26.3 kOhm");

    // below it, A < 0 would mean a boost amplifier with its inputs swapped
    refused(theory::boost_gain_for(26.2e3, &sink(0.0)), "below");
    refused(theory::boost_gain_for(unboosted * (1.0 - 1e-9), &sink(0.0)), "below");

    // gmb raises the unboosted Ro1 by ro R12 gmb = 2.05 kOhm, past a 27 kOhm target
    let with_body = SinkPoint { gmb: 0.25e-3, ..sink(0.0) };
    check(passed(theory::boost_gain_for(27e3, &sink(0.0)), "27 kOhm"), 762.3 / 9344.3, 0.001, "gain for 27 kOhm");
    refused(theory::boost_gain_for(27e3, &with_body), "below");
}

// phase budget

fn plan_node() -> NodeX1 {
    NodeX1 { follower_source: 20e-15, follower_well: 0.0, sink_drain: 20e-15, ota_gate: 10e-15, wiring: 10e-15, sink_ohms: 100e3 }
}

fn outputs(cmfb_unity_hz: f64) -> Outputs {
    Outputs { capacitance: 0.5e-12, differential_ohms: f64::INFINITY, cmfb_unity_hz }
}

#[test]
fn phase_example_of_the_plan() {
    let node = plan_node();
    check(node.capacitance().unwrap(), 60e-15, 1e-12, "C_X1");
    let admittance = node.admittance(20e6).unwrap();
    check(admittance, 12.5e-6, 0.01, "|Y_X1|");

    let open = theory::phase_budget(&node, &outputs(0.0), 4e3, 0.3, 20e6).unwrap();
    check(open, 9.5, 0.01, "no CMFB");

    // one-pole CMFB: |Z_cm/Z_dm| = 1/sqrt(1 + (fu/f)^2), 0.196 at 100 MHz
    let ratio = outputs(100e6).common_mode_ratio(20e6).unwrap();
    check(ratio, 1.0 / 26f64.sqrt(), 1e-12, "Z_cm/Z_dm");
    let closed = theory::phase_budget(&node, &outputs(100e6), 4e3, 0.3, 20e6).unwrap();
    check(closed, 1.876, 0.001, "100 MHz CMFB");
    assert!(near(closed, 2.0, 0.1));
}

#[test]
fn differential_load_and_sign_of_f() {
    // 1 MOhm between the outputs barely moves Z_dm at 20 MHz
    let loaded = Outputs { differential_ohms: 1e6, ..outputs(0.0) };
    check(loaded.common_mode_ratio(20e6).unwrap(), 1.0, 0.001, "1 MOhm load");
    let plus = theory::phase_error_deg(12.5e-6, 4e3, 0.3, 1.0).unwrap();
    let minus = theory::phase_error_deg(12.5e-6, 4e3, -0.3, 1.0).unwrap();
    assert_eq!(plus, minus);
}

#[test]
fn garbled_phase_inputs_fail() {
    assert!(theory::phase_error_deg(12.5e-6, 4e3, 0.0, 1.0).is_err());
    assert!(theory::phase_error_deg(12.5e-6, 0.0, 0.3, 1.0).is_err());
    assert!(theory::phase_error_deg(12.5e-6, -4e3, 0.3, 1.0).is_err());
    assert!(theory::phase_error_deg(-1e-6, 4e3, 0.3, 1.0).is_err());
    assert!(NodeX1 { sink_ohms: 0.0, ..plan_node() }.admittance(20e6).is_err());
    assert!(NodeX1 { wiring: -1e-15, ..plan_node() }.admittance(20e6).is_err());
    assert!(plan_node().admittance(0.0).is_err());
    assert!(Outputs { capacitance: 0.0, ..outputs(100e6) }.common_mode_ratio(20e6).is_err());
    assert!(outputs(-1.0).common_mode_ratio(20e6).is_err());
}

#[test]
fn phase_guards_at_zero() {
    zero_or_more_guard("X1 capacitance of the follower source", 1e-21, |farads| {
        NodeX1 { follower_source: farads, ..plan_node() }.admittance(20e6)
    });
    zero_or_more_guard("X1 capacitance of the follower well", 1e-21, |farads| {
        NodeX1 { follower_well: farads, ..plan_node() }.admittance(20e6)
    });
    zero_or_more_guard("X1 capacitance of the sink drain", 1e-21, |farads| {
        NodeX1 { sink_drain: farads, ..plan_node() }.admittance(20e6)
    });
    zero_or_more_guard("X1 capacitance of the OTA gate", 1e-21, |farads| {
        NodeX1 { ota_gate: farads, ..plan_node() }.admittance(20e6)
    });
    zero_or_more_guard("X1 capacitance of the wiring", 1e-21, |farads| NodeX1 { wiring: farads, ..plan_node() }.admittance(20e6));
    positive_guard("sink impedance", 1e-3, |ohms| NodeX1 { sink_ohms: ohms, ..plan_node() }.admittance(20e6));
    positive_guard("frequency", 1e-3, |hertz| plan_node().admittance(hertz));

    positive_guard("frequency", 1e-3, |hertz| outputs(100e6).common_mode_ratio(hertz));
    positive_guard("output capacitance", 1e-21, |farads| Outputs { capacitance: farads, ..outputs(100e6) }.common_mode_ratio(20e6));
    zero_or_more_guard("CMFB unity-gain frequency", 1e-3, |hertz| outputs(hertz).common_mode_ratio(20e6));

    // an infinite load between the outputs stands for none
    for ohms in [1e-3, f64::INFINITY] {
        passed(Outputs { differential_ohms: ohms, ..outputs(100e6) }.common_mode_ratio(20e6), "differential load");
    }
    for ohms in [0.0, -0.0, -1e-3, f64::NEG_INFINITY, f64::NAN] {
        refused_by(Outputs { differential_ohms: ohms, ..outputs(100e6) }.common_mode_ratio(20e6), "differential load");
    }

    zero_or_more_guard("X1 admittance", 1e-12, |siemens| theory::phase_error_deg(siemens, 4e3, 0.3, 1.0));
    positive_guard("R", 1e-6, |ohms| theory::phase_error_deg(12.5e-6, ohms, 0.3, 1.0));
    zero_or_more_guard("common-mode ratio", 1e-9, |ratio| theory::phase_error_deg(12.5e-6, 4e3, 0.3, ratio));
}

#[test]
fn phase_at_the_ends_of_f() {
    // 12.5 uS times 4 kOhm is 0.05 rad at |f| = 1
    for edge in [1.0, -1.0] {
        check(passed(theory::phase_error_deg(12.5e-6, 4e3, edge, 1.0), "f at an end"), 2.8648, 1e-4, "f = +/-1");
    }
    for outside in [1.0 + f64::EPSILON, 1.001, -1.0 - f64::EPSILON, -1.001] {
        refused(theory::phase_error_deg(12.5e-6, 4e3, outside, 1.0), "outside -1 to 1");
    }

    // either side of f = 0
    for small in [1e-9, -1e-9] {
        check(passed(theory::phase_error_deg(12.5e-6, 4e3, small, 1.0), "f near 0"), 2.8648e9, 1e-4, "f = +/-1e-9");
    }
    refused(theory::phase_error_deg(12.5e-6, 4e3, 0.0, 1.0), "fraction f is 0");
    refused_by(theory::phase_error_deg(12.5e-6, 4e3, f64::NAN, 1.0), "fraction f");
}

// headroom

/// The slow-corner column of the plan's headroom table, SKY130 at 1.62 V.
fn slow_stack() -> Stack {
    Stack {
        vdd: 1.62,
        x1_low: 0.22,
        x1_high: 0.62,
        sink_vdsat: 0.15,
        r12_drop: 0.05,
        follower_vgs: 0.78,
        // 40/1 at 150 uA, ss, 125 C
        follower_vdsat: 0.20,
        ota_load_vdsat: 0.17,
        // the table gives only VDD - VSG - Vdsat = 0.73 V, so any split with this sum will do
        ota_pair_vsg: 0.74,
        ota_tail_vdsat: 0.15,
        fold_low: 1.0,
        fold_high: 1.3,
        // doc/runs/fold_op.sp at ss, 125 C
        fold_vdsat: 0.22,
        steering_vdsat: 0.10,
        load_vdsat: 0.20,
        // VOCM +/- 0.12 V into the test load
        output_low: 0.43,
        output_high: 0.67,
    }
}

#[test]
fn slow_corner_table() {
    let result = theory::headroom(&slow_stack()).unwrap();
    let expected = [
        ("sink", 0.02),
        ("follower drain", 0.18),
        ("OTA output", 0.05),
        ("OTA input", 0.11),
        ("fold source", 0.10),
        ("steering", 0.23),
        ("output load", 0.23),
    ];
    assert_eq!(result.margins.len(), expected.len());
    for (margin, (name, volts)) in result.margins.iter().zip(expected) {
        assert_eq!(margin.name, name);
        assert!((margin.volts - volts).abs() < 1e-9, "{name}: {} V, expected {volts} V", margin.volts);
    }
    assert_eq!(result.worst.name, "sink");
    assert!((result.worst.volts - 0.02).abs() < 1e-9);
}

#[test]
fn worst_margin_moves_with_the_stack() {
    // a higher follower VGS makes the OTA output the worst, below zero
    let tall = Stack { follower_vgs: 0.86, ..slow_stack() };
    let result = theory::headroom(&tall).unwrap();
    assert_eq!(result.worst.name, "OTA output");
    assert!((result.worst.volts + 0.03).abs() < 1e-9);

    // and a lower X1 at the negative peak gives it back to the sink
    let low = Stack { x1_low: 0.12, ..tall };
    assert_eq!(theory::headroom(&low).unwrap().worst.name, "sink");
}

#[test]
fn worst_in_either_order() {
    let a = Margin { name: "a", volts: 0.05 };
    let b = Margin { name: "b", volts: 0.12 };
    let c = Margin { name: "c", volts: -0.01 };
    assert_eq!(theory::worst(&[a, b]).unwrap(), a);
    assert_eq!(theory::worst(&[b, a]).unwrap(), a);
    assert_eq!(theory::worst(&[a, b, c]).unwrap(), c);
    assert_eq!(theory::worst(&[c, b, a]).unwrap(), c);
    let tie = Margin { name: "tie", volts: 0.05 };
    assert_eq!(theory::worst(&[a, tie]).unwrap().name, "a");
    assert_eq!(theory::worst(&[tie, a]).unwrap().name, "tie");
    assert!(theory::worst(&[]).is_err());
    assert!(theory::worst(&[a, Margin { name: "nan", volts: f64::NAN }]).is_err());
}

#[test]
fn garbled_stack_fails() {
    for stack in [
        Stack { vdd: 0.0, ..slow_stack() },
        Stack { sink_vdsat: -0.15, ..slow_stack() },
        Stack { follower_vgs: f64::NAN, ..slow_stack() },
        Stack { x1_low: 0.7, ..slow_stack() },
        Stack { fold_low: 1.4, ..slow_stack() },
        Stack { output_low: 0.8, ..slow_stack() },
    ] {
        assert!(theory::headroom(&stack).is_err(), "{stack:?}");
    }
}

const STACK_FIGURES: [&str; 17] = [
    "vdd",
    "x1_low",
    "x1_high",
    "sink_vdsat",
    "r12_drop",
    "follower_vgs",
    "follower_vdsat",
    "ota_load_vdsat",
    "ota_pair_vsg",
    "ota_tail_vdsat",
    "fold_low",
    "fold_high",
    "fold_vdsat",
    "steering_vdsat",
    "load_vdsat",
    "output_low",
    "output_high",
];

const STACK_RANGES: [(&str, &str, &str); 3] =
    [("X1", "x1_low", "x1_high"), ("folding node", "fold_low", "fold_high"), ("output", "output_low", "output_high")];

fn stack_figure<'a>(stack: &'a mut Stack, name: &str) -> &'a mut f64 {
    match name {
        "vdd" => &mut stack.vdd,
        "x1_low" => &mut stack.x1_low,
        "x1_high" => &mut stack.x1_high,
        "sink_vdsat" => &mut stack.sink_vdsat,
        "r12_drop" => &mut stack.r12_drop,
        "follower_vgs" => &mut stack.follower_vgs,
        "follower_vdsat" => &mut stack.follower_vdsat,
        "ota_load_vdsat" => &mut stack.ota_load_vdsat,
        "ota_pair_vsg" => &mut stack.ota_pair_vsg,
        "ota_tail_vdsat" => &mut stack.ota_tail_vdsat,
        "fold_low" => &mut stack.fold_low,
        "fold_high" => &mut stack.fold_high,
        "fold_vdsat" => &mut stack.fold_vdsat,
        "steering_vdsat" => &mut stack.steering_vdsat,
        "load_vdsat" => &mut stack.load_vdsat,
        "output_low" => &mut stack.output_low,
        "output_high" => &mut stack.output_high,
        _ => panic!("no stack figure {name}"),
    }
}

#[test]
fn every_stack_figure_at_zero() {
    for name in STACK_FIGURES {
        for value in [0.0, -1e-9, f64::INFINITY, f64::NAN] {
            let mut stack = slow_stack();
            *stack_figure(&mut stack, name) = value;
            refused_by(theory::headroom(&stack), name);
        }

        // a high end just above zero takes its low end down with it
        let mut stack = slow_stack();
        *stack_figure(&mut stack, name) = 1e-9;
        for (_, low, high) in STACK_RANGES {
            if name == high {
                *stack_figure(&mut stack, low) = 1e-9;
            }
        }
        passed(theory::headroom(&stack), name);
    }
}

#[test]
fn stack_ranges_closed_and_crossed() {
    for (what, low, high) in STACK_RANGES {
        let mut stack = slow_stack();
        let top = *stack_figure(&mut stack, high);
        *stack_figure(&mut stack, low) = top;
        passed(theory::headroom(&stack), &format!("{what} range closed"));

        for past in [top.next_up(), top + 1e-3] {
            *stack_figure(&mut stack, low) = past;
            refused(theory::headroom(&stack), &format!("{what} range: low end"));
        }
    }
}

// R over temperature

fn kit() -> Kit {
    Kit::load("sky130").unwrap()
}

/// The res_xhigh_po strip that the plan's temperature figures were worked with, from the terms of
/// sky130_fd_pr__res_xhigh_po in models_resistors.spice: leff = l - 0.0592, weff = w - 0.056, rbody0 on
/// sw_sky130_fd_pr__res_xhigh_po_rs = 2000, rhead0 = 188.2 / (weff + 1.41) at each end (rend1 and rend2),
/// resbody tc1 = -1.47e-3 - 5e-7 * rs and tc2 = 2.7e-6, reshead tc1 = -4.3e-4 and tc2 = -1.3e-5, tnom = 25.
fn xhigh() -> ResistorData {
    ResistorData {
        widths: vec![0.35, 0.69, 1.41, 2.85, 5.73],
        sheet_ohms: 2000.0,
        dl_um: 0.0592,
        dw_um: 0.056,
        head_num: 188.2,
        head_w_um: 1.41,
        heads: 2,
        crowding: 0.0672,
        crowding_below_um: 0.69,
        head_len_um: 2.08,
        contact_len_um: 2.0,
        min_body_um: 0.51,
        body_tc1: -1.47e-3,
        body_tc1_per_sheet_ohm: -5e-7,
        body_tc2: 2.7e-6,
        head_tc1: -4.3e-4,
        head_tc2: -1.3e-5,
        tc_nominal_c: 25.0,
    }
}

#[test]
fn kit_carries_the_high_po_coefficients() {
    let data = kit().resistor;
    assert_eq!(data.heads, 1);
    assert_eq!(data.body_tc1, 0.514e-3);
    assert_eq!(data.body_tc1_per_sheet_ohm, 0.0);
    assert_eq!(data.body_tc2, 1.22e-6);
    assert_eq!((data.head_tc1, data.head_tc2), (0.0, 0.0));
    assert_eq!(data.tc_nominal_c, 30.0);
}

#[test]
fn high_po_unit_hot_and_cold() {
    let kit = kit();
    let data = &kit.resistor;
    let strip = theory::strip(data, 2.85, 7.51, 325.0, 1.0).unwrap();
    check(strip.body_ohms + strip.head_ohms, 998.6, 0.001, "unit at 27 C");
    check(strip.head_ohms, 115.09, 0.001, "one head");
    check(theory::resistor_ratio(data, 325.0, strip, 27.0).unwrap(), 1.0, 1e-12, "27 C");
    check(theory::resistor_ratio(data, 325.0, strip, 125.0).unwrap(), 1.0544, 0.0005, "125 C");
    check(theory::resistor_ratio(data, 325.0, strip, -40.0).unwrap(), 0.9748, 0.0005, "-40 C");
}

#[test]
fn high_po_low_corner_and_the_steering_row() {
    // res low: sheet 277, heads 0.875 of nominal; the least R is now the cold one
    let kit = kit();
    let data = &kit.resistor;
    let strip = theory::strip(data, 2.85, 7.51, 277.0, 0.875).unwrap();
    let room = 4.0 * (strip.body_ohms + strip.head_ohms);
    let cold = room * theory::resistor_ratio(data, 277.0, strip, -40.0).unwrap();
    let hot = room * theory::resistor_ratio(data, 277.0, strip, 125.0).unwrap();
    check(cold, 3.33e3, 0.005, "R cold, low corner");
    check(hot, 3.60e3, 0.005, "R hot, low corner");

    let fixed = theory::peak_load(0.2, cold, 4e3, 70e-6, RowBias::Fixed).unwrap();
    check(fixed.ratio, 0.86, 0.01, "fixed bias, cold");
    assert!(fixed.ratio < 1.0, "fixed bias: {fixed:?}");
}

#[test]
fn xhigh_unit_hot_and_cold() {
    let data = xhigh();
    let strip = theory::strip(&data, 2.85, 1.33, 2000.0, 1.0).unwrap();
    check(strip.head_ohms, 2.0 * 44.77 * 0.99909, 0.001, "two heads at 27 C");
    check(theory::resistor_ratio(&data, 2000.0, strip, 125.0).unwrap(), 0.788, 0.001, "125 C");
    check(theory::resistor_ratio(&data, 2000.0, strip, -40.0).unwrap(), 1.159, 0.001, "-40 C");

    // a higher sheet resistance has the steeper TC1
    let high = theory::resistor_ratio(&data, 2300.0, theory::strip(&data, 2.85, 1.33, 2300.0, 1.0).unwrap(), 125.0).unwrap();
    let low = theory::resistor_ratio(&data, 1700.0, theory::strip(&data, 2.85, 1.33, 1700.0, 1.0).unwrap(), 125.0).unwrap();
    assert!(high < low, "2300: {high}, 1700: {low}");
}

#[test]
fn xhigh_unit_as_ngspice_runs_it() {
    // ngspice drops the body's terms of res_xhigh_po, because that element is voltage dependent, and
    // keeps the heads'; doc/runs/strip_temp.sp gave 999.1 ohms at 27 C and 983.7 ohms at 125 C
    let data = ResistorData { body_tc1: 0.0, body_tc1_per_sheet_ohm: 0.0, body_tc2: 0.0, ..xhigh() };
    let strip = theory::strip(&data, 2.85, 1.33, 2000.0, 1.0).unwrap();
    let room = strip.body_ohms + strip.head_ohms;
    check(room, 999.1, 0.0002, "27 C");
    check(room * theory::resistor_ratio(&data, 2000.0, strip, 125.0).unwrap(), 983.7, 0.0002, "125 C");
}

#[test]
fn xhigh_hot_low_r_and_the_steering_row() {
    // res low: sheet 1700, heads 0.875 of nominal
    let data = xhigh();
    let strip = theory::strip(&data, 2.85, 1.33, 1700.0, 0.875).unwrap();
    let room = 4.0 * (strip.body_ohms + strip.head_ohms);
    let hot = room * theory::resistor_ratio(&data, 1700.0, strip, 125.0).unwrap();
    check(hot, 2.7e3, 0.02, "R hot, low corner");

    let fixed = theory::peak_load(0.2, hot, 4e3, 70e-6, RowBias::Fixed).unwrap();
    check(fixed.signal, 74e-6, 0.02, "peak signal");
    assert!(fixed.ratio > 1.0, "fixed bias: {fixed:?}");

    let replica = theory::peak_load(0.2, hot, 4e3, 70e-6, RowBias::Replica).unwrap();
    check(replica.ratio, 50.0 / 70.0, 1e-12, "replica bias");
    let nominal = theory::peak_load(0.2, 4e3, 4e3, 70e-6, RowBias::Fixed).unwrap();
    check(nominal.ratio, 50.0 / 70.0, 1e-12, "nominal R");
}

#[test]
fn garbled_temperature_inputs_fail() {
    let kit = kit();
    let strip = theory::strip(&kit.resistor, 2.85, 7.51, 325.0, 1.0).unwrap();
    assert!(theory::resistor_ratio(&kit.resistor, 0.0, strip, 125.0).is_err());
    assert!(theory::resistor_ratio(&kit.resistor, 325.0, Strip { body_ohms: -1.0, ..strip }, 125.0).is_err());
    assert!(theory::resistor_ratio(&kit.resistor, 325.0, Strip { body_ohms: 0.0, ..strip }, 125.0).is_err());
    assert!(theory::resistor_ratio(&kit.resistor, 325.0, strip, 400.0).is_err());
    assert!(theory::resistor_ratio(&kit.resistor, 325.0, strip, f64::NAN).is_err());
    assert!(theory::strip(&kit.resistor, 0.0, 7.51, 325.0, 1.0).is_err());
    assert!(theory::strip(&kit.resistor, 2.85, -0.3, 325.0, 1.0).is_err());
    assert!(theory::strip(&kit.resistor, 2.85, f64::NAN, 325.0, 1.0).is_err());
    assert!(theory::strip(&kit.resistor, 2.85, 7.51, 0.0, 1.0).is_err());
    assert!(theory::strip(&kit.resistor, 2.85, 7.51, 325.0, -1.0).is_err());
    assert!(theory::peak_load(0.2, 0.0, 4e3, 70e-6, RowBias::Fixed).is_err());
    assert!(theory::peak_load(0.2, -2.7e3, 4e3, 70e-6, RowBias::Replica).is_err());
    assert!(theory::peak_load(0.2, 2.7e3, 4e3, 0.0, RowBias::Fixed).is_err());
}

#[test]
fn temperature_at_the_ends_of_the_models() {
    // body 883.5 of 998.6 Ohm, with 1 + 0.514e-3 (T - 30) + 1.22e-6 (T - 30)^2 against 0.99847 at 27 C
    let kit = kit();
    let data = &kit.resistor;
    let strip = theory::strip(data, 2.85, 7.51, 325.0, 1.0).unwrap();
    check(passed(theory::resistor_ratio(data, 325.0, strip, 175.0), "175 C"), 1.0901, 1e-4, "175 C");
    check(passed(theory::resistor_ratio(data, 325.0, strip, -60.0), "-60 C"), 0.9691, 1e-4, "-60 C");
    for outside in [175.1, 175f64.next_up(), -60.1, (-60f64).next_down()] {
        refused(theory::resistor_ratio(data, 325.0, strip, outside), "outside the models' range");
    }
    for value in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        refused_by(theory::resistor_ratio(data, 325.0, strip, value), "temperature");
    }
}

#[test]
fn strip_guards_at_their_limits() {
    let kit = kit();
    let data = &kit.resistor;
    for width in [0.0, -2.85, f64::INFINITY, f64::NAN] {
        refused_by(theory::strip(data, width, 7.51, 325.0, 1.0), "strip width");
    }

    // weff = 1.0672 w - 0.0474 um below 0.69 um, zero at w = 0.04439 um
    passed(theory::strip(data, 0.0444, 7.51, 325.0, 1.0), "w = 0.0444 um");
    refused_by(theory::strip(data, 0.0443, 7.51, 325.0, 1.0), "effective strip width");

    // res_high_po has leff = l + 0.247 um, so only the drawn length's own guard refuses a short negative one
    passed(theory::strip(data, 2.85, 1e-6, 325.0, 1.0), "l = 1e-6 um");
    for length in [0.0, -0.1, f64::INFINITY, f64::NAN] {
        refused_by(theory::strip(data, 2.85, length, 325.0, 1.0), "strip length");
    }

    // res_xhigh_po has leff = l - 0.0592 um
    passed(theory::strip(&xhigh(), 2.85, 0.0593, 2000.0, 1.0), "l = 0.0593 um");
    refused_by(theory::strip(&xhigh(), 2.85, 0.0592, 2000.0, 1.0), "effective strip length");
    refused_by(theory::strip(&xhigh(), 2.85, 0.0591, 2000.0, 1.0), "effective strip length");

    positive_guard("sheet resistance", 1e-3, |sheet| theory::strip(data, 2.85, 7.51, sheet, 1.0));
    zero_or_more_guard("head factor", 1e-9, |factor| theory::strip(data, 2.85, 7.51, 325.0, factor));

    let strip = theory::strip(data, 2.85, 7.51, 325.0, 1.0).unwrap();
    positive_guard("sheet resistance", 1e-3, |sheet| theory::resistor_ratio(data, sheet, strip, 125.0));
    positive_guard("strip body", 1e-6, |ohms| theory::resistor_ratio(data, 325.0, Strip { body_ohms: ohms, ..strip }, 125.0));
    zero_or_more_guard("strip heads", 1e-6, |ohms| theory::resistor_ratio(data, 325.0, Strip { head_ohms: ohms, ..strip }, 125.0));
}

#[test]
fn peak_load_guards_at_zero() {
    for bias in [RowBias::Fixed, RowBias::Replica] {
        positive_guard("peak input", 1e-6, |volts| theory::peak_load(volts, 2.7e3, 4e3, 70e-6, bias));
        positive_guard("R", 1e-3, |ohms| theory::peak_load(0.2, ohms, 4e3, 70e-6, bias));
        positive_guard("nominal R", 1e-3, |ohms| theory::peak_load(0.2, 2.7e3, ohms, 70e-6, bias));
        positive_guard("row current", 1e-12, |amperes| theory::peak_load(0.2, 2.7e3, 4e3, amperes, bias));
    }
}

// phase budget with phases kept

fn loop_outputs(cmfb_loop: Complex) -> OutputLoop {
    OutputLoop {
        capacitance: 0.5e-12,
        conductance: 0.0,
        bypass_capacitance: 0.0,
        leg_ohms: f64::INFINITY,
        differential_ohms: f64::INFINITY,
        cmfb_loop,
    }
}

#[test]
fn sink_impedance_with_a_lagging_boost() {
    // ro = 100 kOhm, R12 = 500 Ohm, A = -j2: ro R12 gm (1 + A) = 5e7 (1e-3 - j2e-3) = 50 k - j100 k
    let point = SinkPoint { gm: 1e-3, gds: 1e-5, gmb: 0.0, r12: 500.0, boost_gain: 7.0 };
    let z = passed(theory::sink_impedance(&point, Complex::polar(2.0, -90.0)), "sink");
    check(z.re, 150_500.0, 1e-9, "Re Z");
    check(z.im, -100_000.0, 1e-9, "Im Z");

    // a real gain gives the DC formula, whatever the point's own gain says
    let real = passed(theory::sink_impedance(&point, Complex::new(100.0, 0.0)), "real gain");
    check(real.re, theory::sink_ro1(&SinkPoint { boost_gain: 100.0, ..point }).unwrap(), 1e-12, "A = 100");
    assert_eq!(real.im, 0.0);

    // gmb adds ro R12 gmb to the real part only
    let body = passed(theory::sink_impedance(&SinkPoint { gmb: 2e-4, ..point }, Complex::polar(2.0, -90.0)), "gmb");
    check(body.re - z.re, 1e4, 1e-9, "gmb term");
    check(body.im, z.im, 1e-12, "gmb leaves Im Z");
}

#[test]
fn garbled_sink_impedance_fails() {
    let point = SinkPoint { gm: 1e-3, gds: 1e-5, gmb: 0.0, r12: 500.0, boost_gain: 0.0 };
    for gain in [Complex::new(f64::NAN, 0.0), Complex::new(1.0, f64::INFINITY)] {
        refused_by(theory::sink_impedance(&point, gain), "boost gain at the frequency");
    }
    positive_guard("sink gds", 1e-12, |gds| theory::sink_impedance(&SinkPoint { gds, ..point }, Complex::new(2.0, -1.0)));
    positive_guard("R12", 1e-6, |r12| theory::sink_impedance(&SinkPoint { r12, ..point }, Complex::new(2.0, -1.0)));
    // a garbled DC gain on the point is not read
    passed(theory::sink_impedance(&SinkPoint { boost_gain: f64::NAN, ..point }, Complex::new(2.0, -1.0)), "DC gain unread");
}

#[test]
fn x1_admittance_by_hand() {
    // 100 kOhm and 79.58 fF are 10 uS each at 20 MHz
    let farads = 1.0 / (2.0 * std::f64::consts::PI * 20e6 * 1e5);
    let y = passed(theory::x1_admittance(farads, Complex::new(1e5, 0.0), 20e6), "X1");
    check(y.re, 10e-6, 1e-12, "G");
    check(y.im, 10e-6, 1e-12, "B");
    zero_or_more_guard("X1 capacitance", 1e-21, |c| theory::x1_admittance(c, Complex::new(1e5, 0.0), 20e6));
    positive_guard("frequency", 1e-3, |hertz| theory::x1_admittance(farads, Complex::new(1e5, 0.0), hertz));
    refused_by(theory::x1_admittance(farads, Complex::new(0.0, 0.0), 20e6), "sink impedance");
    refused_by(theory::x1_admittance(farads, Complex::new(f64::NAN, 0.0), 20e6), "sink impedance");
}

#[test]
fn common_mode_ratio_by_hand() {
    let open = passed(loop_outputs(Complex::new(0.0, 0.0)).common_mode_ratio(20e6), "no loop");
    check(open.re, 1.0, 1e-12, "no loop");
    assert!(open.im.abs() < 1e-12);

    // T = 4 takes the common mode down five times
    let real = passed(loop_outputs(Complex::new(4.0, 0.0)).common_mode_ratio(20e6), "T = 4");
    check(real.re, 0.2, 1e-12, "T = 4");

    // T = -j4: 1/(1 - j4) = (1 + j4)/17, a lead that a swapped sign would turn into a lag
    let lagging = passed(loop_outputs(Complex::new(0.0, -4.0)).common_mode_ratio(20e6), "T = -j4");
    check(lagging.re, 1.0 / 17.0, 1e-12, "Re");
    check(lagging.im, 4.0 / 17.0, 1e-12, "Im");

    // a bypass equal to the output capacitance doubles the differential admittance
    let bypassed = OutputLoop { bypass_capacitance: 0.5e-12, ..loop_outputs(Complex::new(0.0, 0.0)) };
    check(passed(bypassed.common_mode_ratio(20e6), "bypass").re, 2.0, 1e-12, "bypass");

    // legs and the load conduct in the differential mode only: 2/R of the load and 1/R of a leg
    let omega_c = 2.0 * std::f64::consts::PI * 20e6 * 0.5e-12;
    let loaded = OutputLoop { leg_ohms: 1.0 / omega_c, differential_ohms: 2.0 / omega_c, ..loop_outputs(Complex::new(0.0, 0.0)) };
    let ratio = passed(loaded.common_mode_ratio(20e6), "legs");
    check(ratio.re, 1.0, 1e-12, "Re with legs");
    check(ratio.im, -2.0, 1e-12, "Im with legs");
}

#[test]
fn garbled_output_loop_fails() {
    let base = loop_outputs(Complex::new(4.0, -1.0));
    positive_guard("output capacitance", 1e-21, |capacitance| OutputLoop { capacitance, ..base }.common_mode_ratio(20e6));
    zero_or_more_guard("output conductance", 1e-12, |conductance| OutputLoop { conductance, ..base }.common_mode_ratio(20e6));
    zero_or_more_guard("bypass capacitance", 1e-21, |bypass_capacitance| OutputLoop { bypass_capacitance, ..base }.common_mode_ratio(20e6));
    positive_guard("frequency", 1e-3, |hertz| base.common_mode_ratio(hertz));
    for ohms in [0.0, -1.0, f64::NAN] {
        refused_by(OutputLoop { leg_ohms: ohms, ..base }.common_mode_ratio(20e6), "sense leg");
        refused_by(OutputLoop { differential_ohms: ohms, ..base }.common_mode_ratio(20e6), "differential load");
    }
    passed(OutputLoop { leg_ohms: 1e-3, ..base }.common_mode_ratio(20e6), "small leg");
    refused_by(OutputLoop { cmfb_loop: Complex::new(f64::NAN, 0.0), ..base }.common_mode_ratio(20e6), "CMFB loop gain");
    // T = -1 leaves the common mode without any admittance
    refused_by(OutputLoop { cmfb_loop: Complex::new(-1.0, 0.0), ..base }.common_mode_ratio(20e6), "common-mode admittance");
}

#[test]
fn quadrature_phase_by_hand() {
    // (10 + j10) uS times (0.1 + j0.2) is (-1 + j3) uS; 3 uS x 4 kOhm / 0.3 = 0.04 rad
    let y = Complex::new(10e-6, 10e-6);
    let degrees = passed(theory::phase_quadrature_deg(y, 4e3, 0.3, Complex::new(0.1, 0.2)), "phase");
    check(degrees, 0.04f64.to_degrees(), 1e-12, "quadrature");
    // the conjugate ratio gives (3 - j1) uS, a third of it
    let conjugate = passed(theory::phase_quadrature_deg(y, 4e3, 0.3, Complex::new(0.1, -0.2)), "conjugate");
    check(conjugate, (0.04f64 / 3.0).to_degrees(), 1e-12, "conjugate");
    // the sign of f does not matter, and f at its ends passes
    check(passed(theory::phase_quadrature_deg(y, 4e3, -0.3, Complex::new(0.1, 0.2)), "f < 0"), degrees, 1e-12, "f < 0");
    for edge in [1.0, -1.0] {
        passed(theory::phase_quadrature_deg(y, 4e3, edge, Complex::new(0.1, 0.2)), "f at an end");
    }
    for outside in [1.0 + f64::EPSILON, -1.0 - f64::EPSILON] {
        refused(theory::phase_quadrature_deg(y, 4e3, outside, Complex::new(0.1, 0.2)), "outside -1 to 1");
    }
    refused(theory::phase_quadrature_deg(y, 4e3, 0.0, Complex::new(0.1, 0.2)), "fraction f is 0");
    refused_by(theory::phase_quadrature_deg(y, 4e3, f64::NAN, Complex::new(0.1, 0.2)), "fraction f");
    positive_guard("R", 1e-6, |ohms| theory::phase_quadrature_deg(y, ohms, 0.3, Complex::new(0.1, 0.2)));
    refused_by(theory::phase_quadrature_deg(Complex::new(f64::NAN, 0.0), 4e3, 0.3, Complex::new(0.1, 0.2)), "X1 admittance");
    refused_by(theory::phase_quadrature_deg(y, 4e3, 0.3, Complex::new(0.1, f64::INFINITY)), "common-mode ratio");
}

#[test]
fn complex_budget_matches_its_parts() {
    let point = SinkPoint { gm: 1.571e-3, gds: 19.12e-6, gmb: 0.335e-3, r12: 499.3, boost_gain: 0.0 };
    let gain = Complex::polar(2.2, -145.0);
    let outputs = OutputLoop { conductance: 18e-6, bypass_capacitance: 215e-15, leg_ohms: 218e3, differential_ohms: 1e6, ..loop_outputs(Complex::polar(4.3, -89.0)) };
    let whole = passed(theory::phase_budget_complex(&point, gain, 70e-15, &outputs, 3994.5, 19.0 / 63.0, 20e6), "budget");
    let y = theory::x1_admittance(70e-15, theory::sink_impedance(&point, gain).unwrap(), 20e6).unwrap();
    let parts = theory::phase_quadrature_deg(y, 3994.5, 19.0 / 63.0, outputs.common_mode_ratio(20e6).unwrap()).unwrap();
    check(whole, parts, 1e-12, "budget against its parts");
    assert!((1.0..5.0).contains(&whole), "{whole} deg");
}

// leak over temperature

fn leak_point(celsius: f64, boost_gain: f64) -> LeakPoint {
    LeakPoint { celsius, sink: sink(boost_gain), r: 4e3 }
}

#[test]
fn leak_at_three_temperatures_by_hand() {
    // A = 100: Ro1 = 16.393 k + 500 + 16.393 k x 500 x 1.14e-3 x 101 = 960.66 kOhm, and at code 63 the leak is R/Ro1
    let report = passed(theory::leak_over_temperature(&[leak_point(27.0, 100.0)], 63), "one point");
    check(report.leaks[0].1, 4e3 / 960_663.0, 1e-5, "leak at A = 100");
    assert_eq!(report.drift, 0.0);

    // at code 41 it is 63/19 times more
    let bottom = passed(theory::leak_over_temperature(&[leak_point(27.0, 100.0)], 41), "code 41");
    check(bottom.leaks[0].1, 4e3 / 960_663.0 * 63.0 / 19.0, 1e-5, "leak at code 41");

    // the largest move from 27 C, whichever side and order it comes in
    let hot = leak_point(125.0, 50.0);
    let cold = leak_point(-40.0, 120.0);
    let room = leak_point(27.0, 100.0);
    let leak = |point: LeakPoint| theory::cmos_dgm_at_code(4e3, theory::sink_ro1(&point.sink).unwrap(), 63).unwrap();
    let expected = (leak(hot) - leak(room)).abs().max((leak(cold) - leak(room)).abs());
    check(expected, leak(hot) - leak(room), 1e-12, "the hot point moves most");
    for order in [[cold, room, hot], [hot, room, cold], [room, hot, cold]] {
        let report = passed(theory::leak_over_temperature(&order, 63), "three points");
        check(report.drift, expected, 1e-12, "drift");
        assert_eq!(report.leaks.iter().map(|(celsius, _)| *celsius).collect::<Vec<_>>(), order.iter().map(|p| p.celsius).collect::<Vec<_>>());
    }
    let swapped = [leak_point(-40.0, 50.0), room, leak_point(125.0, 120.0)];
    check(passed(theory::leak_over_temperature(&swapped, 63), "swapped").drift, expected, 1e-12, "drift with the cold point worst");

    // the drift limit, either side of the figure
    let report = theory::leak_over_temperature(&[cold, room, hot], 63).unwrap();
    passed(report.check_drift(report.drift * (1.0 + 1e-9)), "just above the drift");
    passed(report.check_drift(report.drift), "at the drift");
    refused(report.check_drift(report.drift * (1.0 - 1e-9)), "more than");
    positive_guard("drift limit", 1.0, |limit| report.check_drift(limit));
}

#[test]
fn garbled_leak_points_fail() {
    let room = leak_point(27.0, 100.0);
    refused(theory::leak_over_temperature(&[leak_point(125.0, 50.0)], 41), "needs a point at 27 C");
    refused(theory::leak_over_temperature(&[], 41), "needs a point at 27 C");
    refused(theory::leak_over_temperature(&[room, leak_point(27.0, 90.0)], 41), "given twice");
    passed(theory::leak_over_temperature(&[room, leak_point(175.0, 50.0), leak_point(-60.0, 120.0)], 41), "ends of the models");
    for outside in [175.0 + 1e-9, -60.0 - 1e-9] {
        refused(theory::leak_over_temperature(&[room, leak_point(outside, 50.0)], 41), "outside the models' range");
    }
    refused_by(theory::leak_over_temperature(&[room, leak_point(f64::NAN, 50.0)], 41), "temperature");
    refused_by(theory::leak_over_temperature(&[LeakPoint { r: 0.0, ..room }], 41), "R");
    refused_by(theory::leak_over_temperature(&[LeakPoint { r: -4e3, ..room }], 41), "R");
    refused_by(theory::leak_over_temperature(&[LeakPoint { sink: SinkPoint { gds: 0.0, ..sink(100.0) }, ..room }], 41), "sink gds");
    refused_by(theory::leak_over_temperature(&[LeakPoint { sink: sink(f64::NAN), ..room }], 41), "boost gain");
    refused(theory::leak_over_temperature(&[room], 64), "outside 0 to 63");
}
