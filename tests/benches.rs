// The DC benches of benches/ run in ngspice on the stand-ins of tests/cases.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{bench_deck, figure, project, scratch, simulate, try_simulate_text};

const LSB: f64 = 4e-4;
const BOTTOM_FRACTION: f64 = 19.0 / 63.0;

fn single(output: &str, name: &str) -> f64 {
    let values = figure(output, name).unwrap_or_else(|error| panic!("{error}\n{output}"));
    assert_eq!(values.len(), 1, "{name} printed {} times", values.len());
    values[0]
}

fn assert_close(name: &str, measured: f64, expected: f64) {
    let tolerance = 1e-4 * expected.abs() + 1e-6;
    assert!(
        (measured - expected).abs() <= tolerance,
        "{name}: measured {measured}, expected {expected}"
    );
}

/// Runs a deck and returns its log, or the reason that the run failed.
fn attempt(
    name: &str,
    deck: &str,
    standin: &str,
    params: &[(&str, f64)],
) -> Result<String, String> {
    try_simulate_text(name, deck, standin, 27.0, params).map(|(_, log)| log)
}

/// A run that the deck itself ended, with an exit code and its message.
fn assert_refused(result: Result<String, String>, message: &str) {
    match result {
        Ok(log) => panic!("passed, expected '{message}'\n{log}"),
        Err(error) => {
            assert!(error.starts_with("ngspice failed"), "{error}");
            assert!(error.contains(message), "expected '{message}'\n{error}");
        }
    }
}

/// Runs gm.sp or dgm.sp on the signed stand-in. Each pair holds g+ and g- in
/// uS, as the slopes of the currents into OUTP and OUTN against IN, at code 41
/// and at code 63.
fn on_signed(
    name: &str,
    deck: &str,
    gm_end: f64,
    low: (f64, f64),
    high: (f64, f64),
) -> Result<String, String> {
    let params = [
        ("gm_end", gm_end),
        ("s2d_gplus_low", 1e-6 * low.0),
        ("s2d_gminus_low", 1e-6 * low.1),
        ("s2d_gplus_high", 1e-6 * high.0),
        ("s2d_gminus_high", 1e-6 * high.1),
    ];
    attempt(name, &bench_deck(deck), "s2d_signed.sp", &params)
}

const DEAD: [(f64, f64); 5] = [
    (0.0, 0.0),
    (0.0, -100.0),
    (100.0, 0.0),
    (0.99, -100.0),
    (100.0, -0.99),
];

const SAME_WAY: [(f64, f64); 4] = [
    (100.0, 120.0),
    (120.0, 100.0),
    (-100.0, -120.0),
    (-120.0, -100.0),
];

const OPPOSITE: [(f64, f64); 2] = [(-100.0, 120.0), (-120.0, 100.0)];

fn case_name(prefix: &str, gains: (f64, f64)) -> String {
    format!("{prefix}_{}_{}", gains.0, gains.1)
        .replace('.', "p")
        .replace('-', "m")
}

fn headroom(folder: &Path) -> Output {
    Command::new("python3")
        .arg(project().join("benches/headroom.py"))
        .env("SIGNOFF_DIR", folder)
        .output()
        .expect("python3 must be on the path")
}

/// The netlist beside a run's log, as the sign-off leaves it in the run folder.
fn with_cells(folder: &Path) {
    fs::copy(project().join("tests/cases/headroom/cells.spice"), folder.join("cells.spice")).unwrap();
}

fn headroom_on(case: Option<&str>, name: &str) -> (Output, PathBuf) {
    let folder = scratch(name);
    with_cells(&folder);
    if let Some(case) = case {
        fs::copy(
            project().join("tests/cases/headroom").join(case),
            folder.join("run.log"),
        )
        .unwrap();
    }
    (headroom(&folder), folder)
}

// parser

#[test]
fn parser_reads_plain_and_exponent_values() {
    let output =
        "Doing analysis at TEMP = 27.000000\nraw_pct = 0.048\nidd_ua = 4.1E+02\nidd_ua = 530\n";
    assert_eq!(figure(output, "raw_pct"), Ok(vec![0.048]));
    assert_eq!(figure(output, "idd_ua"), Ok(vec![410.0, 530.0]));
}

#[test]
fn parser_refuses_a_missing_line() {
    assert!(figure("raw_pct = 0.048\n", "trimmed_pct").is_err());
    assert!(figure("", "trimmed_pct").is_err());
}

#[test]
fn parser_refuses_nan() {
    assert!(figure("trimmed_pct = nan\n", "trimmed_pct").is_err());
    assert!(figure("trimmed_pct = -inf\n", "trimmed_pct").is_err());
}

#[test]
fn parser_refuses_a_word() {
    assert!(figure("trimmed_pct = undefined\n", "trimmed_pct").is_err());
    assert!(figure("trimmed_pct = \n", "trimmed_pct").is_err());
    // a garbled line under another name voids the whole output
    assert!(figure("raw_pct = 0.04.8\ntrimmed_pct = 0.01\n", "trimmed_pct").is_err());
}

// gm

#[test]
fn gm_against_hand_calculation() {
    // The cubic term adds cubic * (10 mV)^2 to each side's slope between the
    // two DC points, and the unequal sides average out.
    let gm = 300e-6;
    let cubic = 1e-3;
    let (_, log) = simulate(
        "gm",
        "gm.sp",
        "s2d_linear.sp",
        27.0,
        &[
            ("s2d_gm", gm),
            ("s2d_cubic", cubic),
            ("s2d_offset", 0.02),
            ("s2d_slope", 0.0),
            ("s2d_tempco", 0.0),
            ("s2d_lsb", LSB),
        ],
    );
    let low = 1e6 * (gm * BOTTOM_FRACTION + cubic * 1e-4); // 90.576 uS
    let high = 1e6 * (gm + cubic * 1e-4); // 300.1 uS
    assert_close("gm_low_us", single(&log, "gm_low_us"), low);
    assert_close("gm_high_us", single(&log, "gm_high_us"), high);
    assert_close("ratio", single(&log, "ratio"), high / low);

    // the offset of 2 % puts 1 % more on OUTP and 1 % less on OUTN
    let cube = 1e6 * cubic * 1e-4;
    let plus_low = 1e6 * gm * BOTTOM_FRACTION * 1.01 + cube;
    let minus_low = -(1e6 * gm * BOTTOM_FRACTION * 0.99 + cube);
    assert_close("gplus_low_us", single(&log, "gplus_low_us"), plus_low);
    assert_close("gminus_low_us", single(&log, "gminus_low_us"), minus_low);
    assert_close(
        "gplus_high_us",
        single(&log, "gplus_high_us"),
        1e6 * gm * 1.01 + cube,
    );
    assert_close(
        "gminus_high_us",
        single(&log, "gminus_high_us"),
        -(1e6 * gm * 0.99 + cube),
    );
}

#[test]
fn gm_reports_the_signs_of_unequal_sides() {
    for (low, high) in [
        ((120.0, -100.0), (240.0, -200.0)),
        ((100.0, -120.0), (200.0, -240.0)),
    ] {
        let name = case_name("gm_sense", low);
        let log =
            on_signed(&name, "gm.sp", 0.0, low, high).unwrap_or_else(|error| panic!("{error}"));
        assert_close("gplus_low_us", single(&log, "gplus_low_us"), low.0);
        assert_close("gminus_low_us", single(&log, "gminus_low_us"), low.1);
        assert_close("gplus_high_us", single(&log, "gplus_high_us"), high.0);
        assert_close("gminus_high_us", single(&log, "gminus_high_us"), high.1);
        assert_close("gm_low_us", single(&log, "gm_low_us"), 110.0);
        assert_close("gm_high_us", single(&log, "gm_high_us"), 220.0);
        assert_close("ratio", single(&log, "ratio"), 2.0);
    }
}

#[test]
fn gm_refuses_a_dead_converter() {
    for gains in DEAD {
        let name = case_name("gm_dead", gains);
        let result = on_signed(&name, "gm.sp", 0.0, gains, gains);
        assert_refused(result, "gm: too little gain at code 41");
    }
}

#[test]
fn gm_passes_just_over_the_floor() {
    for gains in [(1.01, -100.0), (100.0, -1.01)] {
        let name = case_name("gm_floor", gains);
        let log =
            on_signed(&name, "gm.sp", 0.0, gains, gains).unwrap_or_else(|error| panic!("{error}"));
        assert_close("gplus_low_us", single(&log, "gplus_low_us"), gains.0);
        assert_close("gminus_low_us", single(&log, "gminus_low_us"), gains.1);
        assert_close("gm_low_us", single(&log, "gm_low_us"), 50.505);
    }
}

#[test]
fn gm_refuses_no_gain_at_one_code() {
    // a dead bottom code ends the run before the ratio
    let result = on_signed("gm_dead_low", "gm.sp", 0.0, (0.0, 0.0), (120.0, -100.0));
    assert_refused(result.clone(), "gm: too little gain at code 41");
    assert!(!result.unwrap_err().contains("ratio ="));

    let result = on_signed("gm_dead_high", "gm.sp", 0.0, (120.0, -100.0), (0.0, 0.0));
    assert_refused(result, "gm: too little gain at code 63");
}

#[test]
fn gm_refuses_outputs_moving_the_same_way() {
    for gains in SAME_WAY {
        let name = case_name("gm_same", gains);
        let result = on_signed(&name, "gm.sp", 0.0, gains, gains);
        assert_refused(
            result,
            "gm: both outputs move the same way with IN at code 41",
        );
    }
}

#[test]
fn gm_refuses_the_opposite_sense() {
    for gains in OPPOSITE {
        let name = case_name("gm_opposite", gains);
        let result = on_signed(&name, "gm.sp", 0.0, gains, gains);
        assert_refused(result, "gm: the current into OUTP falls with IN at code 41");
    }
    let result = on_signed(
        "gm_opposite_high",
        "gm.sp",
        0.0,
        (120.0, -100.0),
        (-120.0, 100.0),
    );
    assert_refused(result, "gm: the current into OUTP falls with IN at code 63");
}

#[test]
fn gm_refuses_a_third_dc_point() {
    let deck = bench_deck("gm.sp");
    let sweep = "dc vin 0.41 0.43 0.02";
    assert!(deck.contains(sweep));
    let deck = deck.replace(sweep, "dc vin 0.41 0.45 0.02");
    let params = [
        ("s2d_gplus_low", 120e-6),
        ("s2d_gminus_low", -100e-6),
        ("s2d_gplus_high", 120e-6),
        ("s2d_gminus_high", -100e-6),
    ];
    let result = attempt("gm_three_points", &deck, "s2d_signed.sp", &params);
    assert_refused(result, "gm: expected 2 DC points, got 3");
}

// Delta-gm arithmetic

fn dgm_on_gains(name: &str, gplus: f64, gminus: f64) {
    let (_, log) = simulate(
        name,
        "dgm.sp",
        "s2d_gains.sp",
        27.0,
        &[
            ("gm_end", 0.0),
            ("s2d_gplus", gplus),
            ("s2d_gminus", gminus),
        ],
    );
    let expected = 200.0 * (gplus - gminus).abs() / (gplus + gminus);
    assert_close("raw_pct", single(&log, "raw_pct"), expected);
    assert_close("trimmed_pct", single(&log, "trimmed_pct"), expected);

    // no code moves the error, so the search falls back to code 0; the top-code search is the top end's
    assert_eq!(single(&log, "trim_code"), 0.0);
    assert!(figure(&log, "top_code_lsb").is_err(), "the bottom end printed top_code_lsb\n{log}");

    // The stand-in drives OUTN from REF - IN, so a positive s2d_gminus is a
    // current into OUTN that falls with IN.
    for stage in ["raw", "trimmed"] {
        let plus = format!("gplus_{stage}_us");
        let minus = format!("gminus_{stage}_us");
        assert_close(&plus, single(&log, &plus), 1e6 * gplus);
        assert_close(&minus, single(&log, &minus), -1e6 * gminus);
    }
}

#[test]
fn dgm_with_gplus_larger() {
    dgm_on_gains("dgm_gplus_larger", 120e-6, 100e-6); // 18.18 %
}

#[test]
fn dgm_with_gminus_larger() {
    dgm_on_gains("dgm_gminus_larger", 100e-6, 120e-6); // 18.18 %
}

#[test]
fn dgm_refuses_a_dead_converter() {
    for gains in DEAD {
        let name = case_name("dgm_dead", gains);
        let result = on_signed(&name, "dgm.sp", 0.0, gains, gains);
        assert_refused(result, "dgm: too little gain at code 41");
    }
}

#[test]
fn dgm_passes_just_over_the_floor() {
    for gains in [(1.01, -100.0), (100.0, -1.01)] {
        let name = case_name("dgm_floor", gains);
        let log =
            on_signed(&name, "dgm.sp", 0.0, gains, gains).unwrap_or_else(|error| panic!("{error}"));
        assert_close("gplus_raw_us", single(&log, "gplus_raw_us"), gains.0);
        assert_close("gminus_raw_us", single(&log, "gminus_raw_us"), gains.1);
        assert_close("raw_pct", single(&log, "raw_pct"), 200.0 * 98.99 / 101.01);
        assert_close(
            "trimmed_pct",
            single(&log, "trimmed_pct"),
            200.0 * 98.99 / 101.01,
        );
    }
}

#[test]
fn dgm_refuses_no_gain_at_the_other_code() {
    // the top end also searches at the bottom code at 27 C, and the bottom end stays at its own code
    let result = on_signed("dgm_dead_high", "dgm.sp", 1.0, (120.0, -100.0), (0.0, 0.0));
    assert_refused(result, "dgm: too little gain at code 63");
    let result = on_signed("dgm_dead_high_unvisited", "dgm.sp", 0.0, (120.0, -100.0), (0.0, 0.0));
    assert!(result.is_ok(), "the bottom end visited code 63: {result:?}");
    let result = on_signed("dgm_dead_low", "dgm.sp", 1.0, (0.0, 0.0), (120.0, -100.0));
    assert_refused(result, "dgm: too little gain at code 41");
}

#[test]
fn dgm_refuses_outputs_moving_the_same_way() {
    for gains in SAME_WAY {
        let name = case_name("dgm_same", gains);
        let result = on_signed(&name, "dgm.sp", 0.0, gains, gains);
        assert_refused(
            result,
            "dgm: both outputs move the same way with IN at code 41",
        );
    }
}

#[test]
fn dgm_refuses_the_opposite_sense() {
    for gains in OPPOSITE {
        let name = case_name("dgm_opposite", gains);
        let result = on_signed(&name, "dgm.sp", 1.0, gains, gains);
        assert_refused(
            result,
            "dgm: the current into OUTP falls with IN at code 41",
        );
    }
    let result = on_signed(
        "dgm_opposite_high",
        "dgm.sp",
        1.0,
        (120.0, -100.0),
        (-120.0, 100.0),
    );
    assert_refused(
        result,
        "dgm: the current into OUTP falls with IN at code 63",
    );
}

#[test]
fn dgm_refuses_a_third_dc_point() {
    let deck = bench_deck("dgm.sp");
    let sweep = "dc vin 0.41 0.43 0.02";
    assert_eq!(deck.matches(sweep).count(), 2);
    let deck = deck.replace(sweep, "dc vin 0.41 0.45 0.02");
    let params = [
        ("gm_end", 0.0),
        ("s2d_gplus_low", 120e-6),
        ("s2d_gminus_low", -100e-6),
        ("s2d_gplus_high", 120e-6),
        ("s2d_gminus_high", -100e-6),
    ];
    let result = attempt("dgm_three_points", &deck, "s2d_signed.sp", &params);
    assert_refused(result, "dgm: expected 2 DC points, got 3");
}

// trim search

/// A stand-in whose Delta-gm crosses zero at the codes `bottom_zero` and
/// `top_zero` at 27 C, and whose crossing moves down by `drift` LSB from 27 C
/// to 125 C.
struct Trim {
    bottom_zero: f64,
    top_zero: f64,
    drift: f64,
}

impl Trim {
    fn tempco(&self) -> f64 {
        self.drift * LSB / 98.0
    }

    fn params(&self, gm_end: f64) -> Vec<(&'static str, f64)> {
        let slope = -(self.top_zero - self.bottom_zero) * LSB / (1.0 - BOTTOM_FRACTION);
        let offset = -self.bottom_zero * LSB - slope * BOTTOM_FRACTION;
        vec![
            ("gm_end", gm_end),
            ("s2d_gm", 300e-6),
            ("s2d_cubic", 0.0),
            ("s2d_offset", offset),
            ("s2d_slope", slope),
            ("s2d_tempco", self.tempco()),
            ("s2d_lsb", LSB),
        ]
    }

    /// |dgm/gm| in % at trim `code`, at the end `gm_end` and at `temp`.
    fn pct(&self, code: f64, gm_end: f64, temp: f64) -> f64 {
        let zero = if gm_end == 0.0 {
            self.bottom_zero
        } else {
            self.top_zero
        };
        100.0 * (LSB * (code - zero) + self.tempco() * (temp - 27.0)).abs()
    }
}

fn trim_search(name: &str, trim: &Trim, gm_end: f64, temp: f64, held: f64, top: f64) {
    let (_, log) = simulate(name, "dgm.sp", "s2d_linear.sp", temp, &trim.params(gm_end));
    assert_eq!(single(&log, "trim_code"), held, "held code\n{log}");
    if gm_end == 1.0 {
        assert_eq!(
            single(&log, "top_code_lsb"),
            (top - held).abs(),
            "top code\n{log}"
        );
    } else {
        assert!(figure(&log, "top_code_lsb").is_err(), "the bottom end printed top_code_lsb\n{log}");
    }
    assert_close(
        "raw_pct",
        single(&log, "raw_pct"),
        trim.pct(0.0, gm_end, temp),
    );
    assert_close(
        "trimmed_pct",
        single(&log, "trimmed_pct"),
        trim.pct(held, gm_end, temp),
    );
}

#[test]
fn trim_search_in_the_middle() {
    // 3.2 at 27 C gives code 3; a search at 125 C would see 1.2 and pick 1
    let trim = Trim {
        bottom_zero: 3.2,
        top_zero: 4.3,
        drift: 2.0,
    };
    trim_search("trim_middle_bottom", &trim, 0.0, 125.0, 3.0, 4.0); // 0.072 %
    trim_search("trim_middle_top", &trim, 1.0, 125.0, 3.0, 4.0); // 0.028 %
}

#[test]
fn trim_search_at_the_low_end() {
    // -14.7 gives -15; at -40 C the crossing is -13.33, so a search there picks -13
    let trim = Trim {
        bottom_zero: -14.7,
        top_zero: -14.4,
        drift: 2.0,
    };
    trim_search("trim_low", &trim, 0.0, -40.0, -15.0, -14.0);
    trim_search("trim_low_top", &trim, 1.0, -40.0, -15.0, -14.0);
}

#[test]
fn trim_search_at_the_high_end() {
    // 15.4 lies past the range, so the search must stop at 15; at 125 C it would pick 13
    let trim = Trim {
        bottom_zero: 15.4,
        top_zero: 14.8,
        drift: 2.0,
    };
    trim_search("trim_high", &trim, 0.0, 125.0, 15.0, 15.0);
    trim_search("trim_high_top", &trim, 1.0, 125.0, 15.0, 15.0);
}

// common mode and supply current

/// Runs cm.sp on its stand-in, whose sources move OUTP by `gain_plus` and OUTN
/// by minus `gain_minus` times IN - REF.
fn cm_on(name: &str, gain_plus: f64, gain_minus: f64) -> Result<String, String> {
    let params = [
        ("s2d_offset", 7e-3),
        ("s2d_gainp", gain_plus),
        ("s2d_gainn", gain_minus),
        ("s2d_idd", 400e-6),
        ("s2d_idd_slope", 1e-4),
        ("s2d_idd_curve", 2.5e-3),
    ];
    attempt(name, &bench_deck("cm.sp"), "s2d_cm.sp", &params)
}

/// The change of v(OUTP) - v(OUTN) in mV from IN = REF - 0.2 V to REF + 0.2 V.
/// The 1 kOhm output resistances and the 5 kOhm load leave 5/7 of the sources'
/// difference across the load.
fn cm_swing(gain_plus: f64, gain_minus: f64) -> f64 {
    1e3 * 5.0 / 7.0 * (gain_plus + gain_minus) * 0.4
}

#[test]
fn cm_against_hand_calculation() {
    // OUTP falls against OUTN as IN rises, as on the converter
    let offset = 7e-3;
    let (gain_plus, gain_minus) = (-0.6, -0.5);
    let (idd, slope, curve) = (400e-6, 1e-4, 2.5e-3);
    let log = cm_on("cm", gain_plus, gain_minus).unwrap_or_else(|error| panic!("{error}"));

    // The divider is symmetric, so the output common mode is that of the two sources.
    let levels = [0.0, 0.2, -0.2];
    let error: Vec<f64> = levels
        .iter()
        .map(|x| 1e3 * (offset + (gain_plus - gain_minus) / 2.0 * x).abs())
        .collect(); // 7, 3, 17 mV
    let supply: Vec<f64> = levels
        .iter()
        .map(|x| 1e6 * (idd + slope * x + curve * x * x) + 10.0)
        .collect(); // 410, 530, 490 uA

    let measured_error = figure(&log, "error_mv").unwrap();
    let measured_supply = figure(&log, "idd_ua").unwrap();
    assert_eq!(measured_error.len(), 3);
    assert_eq!(measured_supply.len(), 3);
    for k in 0..3 {
        assert_close("error_mv", measured_error[k], error[k]);
        assert_close("idd_ua", measured_supply[k], supply[k]);
    }
    assert_close(
        "swing_mv",
        single(&log, "swing_mv"),
        cm_swing(gain_plus, gain_minus),
    ); // -314 mV
}

#[test]
fn cm_refuses_a_dead_converter() {
    // -0.173 on each side gives a swing of -98.9 mV
    for (name, gains) in [("cm_dead", (0.0, 0.0)), ("cm_under", (-0.173, -0.173))] {
        assert_refused(cm_on(name, gains.0, gains.1), "cm: too little gain");
    }
}

#[test]
fn cm_passes_just_over_the_floor() {
    // unequal sides in both orders, -101.1 mV each
    for (name, gains) in [
        ("cm_over_plus", (-0.254, -0.1)),
        ("cm_over_minus", (-0.1, -0.254)),
    ] {
        let log = cm_on(name, gains.0, gains.1).unwrap_or_else(|error| panic!("{error}"));
        assert_close(
            "swing_mv",
            single(&log, "swing_mv"),
            cm_swing(gains.0, gains.1),
        );
    }
}

#[test]
fn cm_refuses_the_opposite_sense() {
    for (name, gains) in [
        ("cm_opposite_plus", (0.6, 0.5)),
        ("cm_opposite_minus", (0.5, 0.6)),
    ] {
        assert_refused(
            cm_on(name, gains.0, gains.1),
            "cm: OUTP rises against OUTN with IN",
        );
    }
}

// headroom

#[test]
fn headroom_deck_and_script() {
    let (folder, _) = simulate("headroom", "headroom.sp", "s2d_mos.sp", 27.0, &[]);
    fs::copy(project().join("tests/cases/s2d_mos.sp"), folder.join("cells.spice")).unwrap();
    let run = headroom(&folder);
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );

    // low: the sink at VDS 0.5 V, Vdsat 0.4 V; high: the fold source at VSD 0.7 V, Vdsat 0.5 V
    let worst = figure(&stdout, "worst_mv").unwrap();
    assert_eq!(worst.len(), 2);
    assert_close("worst_mv low", worst[0], 100.0);
    assert_close("worst_mv high", worst[1], 200.0);

    let report = fs::read_to_string(folder.join("headroom.txt")).unwrap();
    for level in ["low", "high"] {
        let lines: Vec<&str> = report
            .lines()
            .filter(|line| line.starts_with(level))
            .collect();
        assert_eq!(
            lines.len(),
            5,
            "four devices and a summary at {level}\n{report}"
        );
        assert!(
            lines
                .iter()
                .any(|line| line.contains(" logic ") && line.contains("mxdrv_m3"))
        );
        assert!(
            lines
                .iter()
                .any(|line| line.contains(" off ") && line.contains("mxrow1_m4"))
        );
    }
}

#[test]
fn headroom_limits() {
    let (run, folder) = headroom_on(Some("edges.txt"), "headroom_edges");
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );

    // low: a sink 1 mV out of saturation, and a PMOS in raw polarity at 510 mV
    // high: the sink at 300 mV, so that 1.1 nA judged at 2 mV is the worst
    // both: 0.9 nA is off even at -200 mV
    let worst = figure(&String::from_utf8_lossy(&run.stdout), "worst_mv").unwrap();
    assert_eq!(worst.len(), 2);
    assert_close("worst_mv low", worst[0], -1.0);
    assert_close("worst_mv high", worst[1], 2.0);

    let report = fs::read_to_string(folder.join("headroom.txt")).unwrap();
    let status = |level: &str, device: &str| {
        let line = report
            .lines()
            .find(|line| line.starts_with(level) && line.contains(device))
            .unwrap();
        line.split_whitespace().nth(1).unwrap().to_string()
    };
    for level in ["low ", "high"] {
        assert_eq!(status(level, "xrow1_xm5"), "off");
        assert_eq!(status(level, "xrow1_xm6"), "judged");
        assert_eq!(status(level, "xdrv_xm4"), "logic");
    }
    assert!(report.contains("510.0 mV"), "{report}");
}

#[test]
fn headroom_refuses_a_missing_log() {
    let (run, _) = headroom_on(None, "headroom_missing");
    assert!(!run.status.success());
    assert!(run.stdout.is_empty());
}

#[test]
fn headroom_refuses_a_garbled_log() {
    for case in ["garbled.txt", "truncated.txt"] {
        let (run, _) = headroom_on(Some(case), &format!("headroom_{}", case.replace('.', "_")));
        assert!(!run.status.success(), "{case} passed");
        assert!(run.stdout.is_empty(), "{case} printed a figure");
    }
}

#[test]
fn headroom_refuses_a_log_without_devices() {
    let (run, _) = headroom_on(Some("no_devices.txt"), "headroom_no_devices");
    assert!(!run.status.success());
    assert!(run.stdout.is_empty());
}

fn headroom_on_text(text: &str, name: &str) -> (Output, PathBuf) {
    let folder = scratch(name);
    with_cells(&folder);
    fs::write(folder.join("run.log"), text).unwrap();
    (headroom(&folder), folder)
}

fn headroom_edges() -> String {
    fs::read_to_string(project().join("tests/cases/headroom/edges.txt")).unwrap()
}

/// edges.txt with `from` replaced `count` times, where it stands exactly that often.
fn edges_edited(from: &str, to: &str, count: usize) -> String {
    let text = headroom_edges();
    assert_eq!(text.matches(from).count(), count, "'{from}' in edges.txt");
    text.replace(from, to)
}

/// A failed run that printed no figure and gave `reason` on stderr.
fn assert_script_refused(run: &Output, case: &str, reason: &str) {
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(
        !run.status.success(),
        "{case} passed\n{}",
        String::from_utf8_lossy(&run.stdout)
    );
    assert!(run.stdout.is_empty(), "{case} printed a figure");
    assert!(
        stderr.contains(reason),
        "{case} failed for another reason: {stderr}"
    );
}

const SINK_HEADER: &str = "m.xdut.xsink1_xm2.msky130_fd_pr__nfet_01v8:";
const SINK_MODEL: &str = "    model              = xdut.xsink1_xm2:nshort_model.21\n";

/// The sink's block at the low level, header to last line.
fn sink_block(edges: &str) -> &str {
    let start = edges.find(SINK_HEADER).unwrap();
    let end = start + edges[start..].find("\nm.xdut.").unwrap() + 1;
    &edges[start..end]
}

#[test]
fn headroom_refuses_a_device_header_that_does_not_parse() {
    let spaced = SINK_HEADER.replace(':', " :");
    let cases = [
        (
            "spaced_low",
            headroom_edges().replacen(SINK_HEADER, &spaced, 1),
            "is not a device header",
        ),
        // at both levels the two lists still match, so only the header itself can fail
        (
            "spaced_both",
            edges_edited(SINK_HEADER, &spaced, 2),
            "is not a device header",
        ),
        (
            "no_colon",
            edges_edited(SINK_HEADER, &SINK_HEADER.replace(':', ""), 2),
            "stands outside a device block",
        ),
        (
            "indented",
            edges_edited(SINK_HEADER, &format!(" {SINK_HEADER}"), 2),
            "is not a model or parameter line",
        ),
    ];
    for (case, text, reason) in cases {
        let (run, _) = headroom_on_text(&text, &format!("headroom_header_{case}"));
        assert_script_refused(&run, case, reason);
    }
}

#[test]
fn headroom_refuses_levels_that_list_different_devices() {
    // a log cut at a device boundary, two devices at the low level and one at the high
    let (run, _) = headroom_on(Some("cut.txt"), "headroom_cut");
    assert_script_refused(&run, "cut.txt", "the high level lacks");

    // edges.txt cut after each device of the high level
    let edges = headroom_edges();
    let high = edges.find("headroom level high").unwrap();
    let boundaries: Vec<usize> = edges[high..]
        .match_indices("\nm.xdut.")
        .map(|(at, _)| high + at + 1)
        .skip(1)
        .collect();
    assert_eq!(boundaries.len(), 5);
    for (kept, at) in boundaries.iter().enumerate() {
        let (run, _) = headroom_on_text(&edges[..*at], &format!("headroom_cut_{}", kept + 1));
        assert_script_refused(
            &run,
            &format!("high level cut after {} devices", kept + 1),
            "the high level lacks",
        );
    }

    // the sink gone from the low level only, and one name changed at the high level
    let lacking_low = edges.replacen(sink_block(&edges), "", 1);
    assert_eq!(lacking_low.matches(SINK_HEADER).count(), 1);
    let renamed_high = {
        let at = edges.rfind(SINK_HEADER).unwrap();
        format!(
            "{}{}",
            &edges[..at],
            edges[at..].replacen("xsink1_xm2", "xsink1_xm7", 1)
        )
    };
    for (case, text) in [("lacking_low", lacking_low), ("renamed_high", renamed_high)] {
        let (run, _) = headroom_on_text(&text, &format!("headroom_{case}"));
        assert_script_refused(&run, case, "the low level lacks");
    }
}

#[test]
fn headroom_refuses_a_device_listed_twice() {
    // twice at the low level, where the names still make the same set as at the high level
    let edges = headroom_edges();
    let block = sink_block(&edges);
    let twice = edges.replace(block, &block.repeat(2));
    assert_eq!(twice.matches(SINK_HEADER).count(), 3);
    let (run, _) = headroom_on_text(&twice, "headroom_twice");
    assert_script_refused(
        &run,
        "sink listed twice",
        "is listed twice at the low level",
    );
}

#[test]
fn headroom_refuses_a_device_line_it_does_not_read() {
    let vds = "        vds                 0.401\n";
    assert_eq!(headroom_edges().matches(vds).count(), 2);
    let after_vds = |to: &str| headroom_edges().replacen(vds, to, 1);
    let cases = [
        (
            "unknown",
            after_vds(&format!("{vds}         gm             1.0e-04\n")),
            "is not a model or parameter line",
        ),
        (
            "repeated",
            after_vds(&format!("{vds}        vds                 0.100\n")),
            "gives vds twice",
        ),
        (
            "unit",
            after_vds("        vds                 0.401 V\n"),
            "is not a model or parameter line",
        ),
        ("no_model", edges_edited(SINK_MODEL, "", 2), "lacks model"),
    ];
    for (case, text, reason) in cases {
        let (run, _) = headroom_on_text(&text, &format!("headroom_line_{case}"));
        assert_script_refused(&run, case, reason);
    }
}

#[test]
fn headroom_tells_the_logic_by_its_nets_not_its_name() {
    // the driver renamed as extraction would name it, and a steering switch given the driver's old name
    let netlist = fs::read_to_string(project().join("tests/cases/headroom/cells.spice")).unwrap();
    let renamed = netlist.replace("xdrv_xm4 ", "x17 ").replace("xrow1_xm6 ", "xdrv_xm6 ");
    let log = headroom_edges().replace("xdrv_xm4", "x17").replace("xrow1_xm6", "xdrv_xm6");
    let folder = scratch("headroom_renamed");
    fs::write(folder.join("cells.spice"), renamed).unwrap();
    fs::write(folder.join("run.log"), log).unwrap();
    let run = headroom(&folder);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let report = fs::read_to_string(folder.join("headroom.txt")).unwrap();
    let status = |device: &str| {
        let line = report.lines().find(|line| line.ends_with(device)).unwrap_or_else(|| panic!("{device}\n{report}"));
        line.split_whitespace().nth(1).unwrap().to_string()
    };
    assert_eq!(status("m.xdut.x17.msky130_fd_pr__nfet_01v8"), "logic");
    assert_eq!(status("m.xdut.xdrv_xm6.msky130_fd_pr__pfet_01v8"), "judged");
}

#[test]
fn headroom_refuses_a_missing_netlist_and_a_device_it_lacks() {
    let folder = scratch("headroom_no_cells");
    fs::write(folder.join("run.log"), headroom_edges()).unwrap();
    assert_script_refused(&headroom(&folder), "no cells.spice", "cannot read");

    let netlist = fs::read_to_string(project().join("tests/cases/headroom/cells.spice")).unwrap();
    let lacking: String = netlist.lines().filter(|line| !line.starts_with("xsink1_xm2")).map(|line| format!("{line}\n")).collect();
    fs::write(folder.join("cells.spice"), lacking).unwrap();
    assert_script_refused(&headroom(&folder), "sink not in cells.spice", "is not a device of cells.spice");

    fs::write(folder.join("cells.spice"), netlist.replace(".ends s2d\n", "")).unwrap();
    assert_script_refused(&headroom(&folder), "unclosed subcircuit", "ends inside a subcircuit");
}


#[test]
fn the_logic_by_its_nets_is_exactly_the_code_drivers_of_the_converter() {
    // On the committed view of the converter, the devices that benches/netlist.py finds by their nets must
    // be the devices of the code drivers' instance.
    let script = "import sys; sys.path.insert(0, sys.argv[1]); import netlist\n\
        devices = netlist.flatten(netlist.subcircuits(open(sys.argv[2]).read()))\n\
        logic = netlist.logic_devices(devices)\n\
        drivers = {path for path, model, nets in devices if path.startswith('xdut.xdrivers.') and 'fet' in model}\n\
        print(len(devices), len(logic), len(drivers), len(logic ^ drivers))";
    let run = Command::new("python3")
        .args(["-c", script])
        .arg(project().join("benches"))
        .arg(project().join("views/sky130/spice/s2d.spice"))
        .output()
        .unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let counts: Vec<usize> = String::from_utf8_lossy(&run.stdout).split_whitespace().map(|word| word.parse().unwrap()).collect();
    assert!(counts[0] > 600, "{counts:?}");
    assert_eq!(counts[1], 82, "{counts:?}");
    assert_eq!(counts[2], 82, "{counts:?}");
    assert_eq!(counts[3], 0, "{counts:?}");
}

#[test]
fn headroom_judges_a_channel_named_backwards_by_its_size() {
    // The sink and the fold source dumped with drain and source swapped, as extraction may name them: the
    // sink reads VDS -0.199 V against 0.200 V of Vdsat and the fold source 0.700 V against 0.190 V, so the
    // margins stay -1 mV and 510 mV.
    let edges = headroom_edges();
    let backwards = edges_edited("        vds                 0.199\n", "        vds                -0.199\n", 1);
    let backwards = backwards.replacen("        vds                -0.700\n", "        vds                 0.700\n", 1);
    assert_ne!(backwards, edges);
    let (run, folder) = headroom_on_text(&backwards, "headroom_backwards");
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let worst = figure(&String::from_utf8_lossy(&run.stdout), "worst_mv").unwrap();
    assert_close("worst_mv low", worst[0], -1.0);
    let report = fs::read_to_string(folder.join("headroom.txt")).unwrap();
    assert!(report.contains("510.0 mV"), "{report}");
}

