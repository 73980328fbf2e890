// The AC, transient and noise benches of benches/ on stand-ins of tests/cases, against figures found another way.

use std::f64::consts::PI;
use std::fs;
use std::path::Path;
use std::process::{Command, Output};

mod common;
use common::{bench_deck, figure, project, scratch, simulate, simulate_text, try_simulate_text};

const BOLTZMANN: f64 = 1.380649e-23;

fn single(output: &str, name: &str) -> f64 {
    let values = figure(output, name).unwrap_or_else(|error| panic!("{error}\n{output}"));
    assert_eq!(values.len(), 1, "{name} printed {} times", values.len());
    values[0]
}

fn all(output: &str, name: &str, count: usize) -> Vec<f64> {
    let values = figure(output, name).unwrap_or_else(|error| panic!("{error}\n{output}"));
    assert_eq!(values.len(), count, "{name} printed {} times", values.len());
    values
}

fn assert_near(name: &str, measured: f64, expected: f64, tolerance: f64) {
    assert!(
        (measured - expected).abs() <= tolerance,
        "{name}: measured {measured}, expected {expected} within {tolerance}"
    );
}

/// The values of one figure of a run, as an error when the run fails or the output is unreadable.
fn readout(
    name: &str,
    deck: &str,
    standin: &str,
    params: &[(&str, f64)],
    wanted: &str,
) -> Result<Vec<f64>, String> {
    let (_, log) = try_simulate_text(name, &bench_deck(deck), standin, 27.0, params)?;
    figure(&log, wanted)
}

// phase

const PHASE_HERTZ: f64 = 20e6;

/// How one output reaches IN: directly, through an RC low-pass or through an RC high-pass of the time
/// constant given.
#[derive(Clone, Copy)]
enum Route {
    Direct,
    Lag(f64),
    Lead(f64),
    Dead,
}

impl Route {
    /// Phase at 20 MHz in degrees, positive for a lead.
    fn degrees(self) -> f64 {
        let omega = 2.0 * PI * PHASE_HERTZ;
        match self {
            Route::Direct | Route::Dead => 0.0,
            Route::Lag(tau) => -(omega * tau).atan().to_degrees(),
            Route::Lead(tau) => 90.0 - (omega * tau).atan().to_degrees(),
        }
    }

    /// Gain at 20 MHz of the route at a weight of one.
    fn magnitude(self) -> f64 {
        let omega = 2.0 * PI * PHASE_HERTZ;
        match self {
            Route::Direct => 1.0,
            Route::Dead => 0.0,
            Route::Lag(tau) => 1.0 / (omega * tau).hypot(1.0),
            Route::Lead(tau) => omega * tau / (omega * tau).hypot(1.0),
        }
    }

    fn params(self, side: &'static str, weight: f64) -> Vec<(String, f64)> {
        let (direct, lag, lead, tau) = match self {
            Route::Direct => (1.0, 0.0, 0.0, 1e-9),
            Route::Lag(tau) => (0.0, 1.0, 0.0, tau),
            Route::Lead(tau) => (0.0, 0.0, 1.0, tau),
            Route::Dead => (0.0, 0.0, 0.0, 1e-9),
        };
        vec![
            (format!("s2d_direct{side}"), weight * direct),
            (format!("s2d_lag{side}"), weight * lag),
            (format!("s2d_lead{side}"), weight * lead),
            (format!("s2d_tau{side}"), tau),
        ]
    }
}

/// The log of one phase run, each output through its route at its weight.
fn phase_log(name: &str, plus: (Route, f64), minus: (Route, f64)) -> Result<String, String> {
    let mut owned = plus.0.params("p", plus.1);
    owned.extend(minus.0.params("n", minus.1));
    owned.push(("gm_end".to_string(), 0.0));
    let params: Vec<(&str, f64)> = owned.iter().map(|(k, v)| (k.as_str(), *v)).collect();
    let (_, log) = try_simulate_text(name, &bench_deck("phase.sp"), "s2d_phase.sp", 27.0, &params)?;
    Ok(log)
}

fn phase_readout(name: &str, plus: Route, minus: Route) -> Result<Vec<f64>, String> {
    figure(&phase_log(name, (plus, 1.0), (minus, 1.0))?, "error_deg")
}

fn phase_case(name: &str, plus: Route, minus: Route) {
    let measured =
        phase_readout(name, plus, minus).unwrap_or_else(|error| panic!("{name}: {error}"));
    assert_eq!(measured.len(), 1);
    let expected = (plus.degrees() - minus.degrees()).abs();
    assert_near("error_deg", measured[0], expected, 0.01);
}

#[test]
fn phase_lag_on_outp() {
    phase_case("phase_lag_p", Route::Lag(0.7e-9), Route::Direct); // 5.03 deg
}

#[test]
fn phase_lag_on_outn() {
    phase_case("phase_lag_n", Route::Direct, Route::Lag(0.7e-9)); // 5.03 deg
}

#[test]
fn phase_lead_on_outp() {
    // the ratio passes 180 deg, so the angle wraps to -175.4 deg
    phase_case("phase_lead_p", Route::Lead(100e-9), Route::Direct); // 4.55 deg
}

#[test]
fn phase_unequal_lags() {
    // 7.16 and 2.88 deg, either way round
    phase_case("phase_lags_pn", Route::Lag(1e-9), Route::Lag(0.4e-9));
    phase_case("phase_lags_np", Route::Lag(0.4e-9), Route::Lag(1e-9));
}

#[test]
fn phase_refuses_a_dead_outn() {
    let measured = phase_readout("phase_dead_n", Route::Direct, Route::Dead);
    assert!(measured.is_err(), "a dead OUTN reads {measured:?} deg");
}

#[test]
fn phase_refuses_a_dead_outp() {
    // A dead output must read as a failure, never as a good phase: either no figure or one far
    // past the 10 deg limit.
    if let Ok(values) = phase_readout("phase_dead_p", Route::Dead, Route::Direct) {
        assert!(
            values.iter().all(|value| *value >= 90.0),
            "a dead OUTP reads {values:?} deg"
        );
    }
}

#[test]
fn phase_refuses_two_dead_outputs() {
    // a refused run and a guarded 180 both fail the row
    match phase_log("phase_dead_pn", (Route::Dead, 1.0), (Route::Dead, 1.0)) {
        Err(_) => {}
        Ok(log) => {
            assert_eq!(figure(&log, "error_deg"), Ok(vec![180.0]), "{log}");
            assert!(log.contains(WEAK_OUTP), "{log}");
        }
    }
}

/// One output at `ratio` of the other's gain at 20 MHz through a 0.7 ns lag, the other direct.
fn weak_output_log(name: &str, weak_outp: bool, ratio: f64) -> String {
    let lag = Route::Lag(0.7e-9);
    let weak = (lag, ratio / lag.magnitude());
    let strong = (Route::Direct, 1.0);
    let (plus, minus) = if weak_outp { (weak, strong) } else { (strong, weak) };
    phase_log(name, plus, minus).unwrap_or_else(|error| panic!("{name}: {error}"))
}

const WEAK_OUTP: &str = "OUTP gain is below 0.1 of OUTN gain";
const WEAK_OUTN: &str = "OUTN gain is below 0.1 of OUTP gain";

#[test]
fn phase_judges_outputs_just_above_a_tenth() {
    for (name, weak_outp) in [("phase_weak_p_0.11", true), ("phase_weak_n_0.11", false)] {
        let log = weak_output_log(name, weak_outp, 0.11);
        assert_near(name, single(&log, "error_deg"), Route::Lag(0.7e-9).degrees().abs(), 0.01);
        assert!(!log.contains(WEAK_OUTP) && !log.contains(WEAK_OUTN), "{name}: the guard fired\n{log}");
    }
}

#[test]
fn phase_refuses_outputs_just_below_a_tenth() {
    for (name, weak_outp, message) in [("phase_weak_p_0.09", true, WEAK_OUTP), ("phase_weak_n_0.09", false, WEAK_OUTN)] {
        let log = weak_output_log(name, weak_outp, 0.09);
        assert_eq!(single(&log, "error_deg"), 180.0, "{name}");
        assert!(log.contains(message), "{name}: no '{message}' in\n{log}");
    }
}

// THD

const AMPLITUDE: f64 = 0.2;

/// Polynomial of the differential output in IN - REF, with Chebyshev terms in units of the amplitude.
#[derive(Default)]
struct Polynomial {
    linear: f64,
    square: f64,
    cube: f64,
    ninth: f64,
    tenth: f64,
}

impl Polynomial {
    fn params(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("gm_end", 0.0),
            ("s2d_amplitude", AMPLITUDE),
            ("s2d_linear", self.linear),
            ("s2d_square", self.square),
            ("s2d_cube", self.cube),
            ("s2d_ninth", self.ninth),
            ("s2d_tenth", self.tenth),
        ]
    }

    /// Fundamental and THD in %, from sin^2 x = (1 - cos 2x) / 2, sin^3 x = (3 sin x - sin 3x) / 4 and
    /// T9(sin x) = sin 9x. The tenth harmonic lies past the ninth, the last one counted.
    fn expected(&self) -> (f64, f64) {
        let fundamental = self.linear * AMPLITUDE + 0.75 * self.cube * AMPLITUDE.powi(3);
        let second = 0.5 * self.square * AMPLITUDE.powi(2);
        let third = 0.25 * self.cube * AMPLITUDE.powi(3);
        let ninth = self.ninth * AMPLITUDE;
        let distortion = (second * second + third * third + ninth * ninth).sqrt();
        (fundamental, 100.0 * distortion / fundamental.abs())
    }
}

fn thd_script(folder: &Path, with_folder: bool) -> Output {
    let mut command = Command::new("python3");
    command.arg(project().join("benches/thd.py"));
    if with_folder {
        command.env("SIGNOFF_DIR", folder);
    } else {
        command.env_remove("SIGNOFF_DIR");
    }
    command.output().expect("python3 must be on the path")
}

/// THD and fundamental of ngspice's own `fourier` on the same waveform.
fn fourier(log: &str) -> (f64, f64) {
    let thd = log
        .lines()
        .find_map(|line| line.split_once("THD:"))
        .and_then(|(_, rest)| rest.split('%').next())
        .and_then(|number| number.trim().parse::<f64>().ok())
        .unwrap_or_else(|| panic!("no THD from fourier\n{log}"));
    let fundamental = log
        .lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .find(|fields| fields.len() >= 3 && fields[0] == "1" && fields[1] == "1e+06")
        .and_then(|fields| fields[2].parse::<f64>().ok())
        .unwrap_or_else(|| panic!("no fundamental from fourier\n{log}"));
    (fundamental, thd)
}

fn thd_case(name: &str, polynomial: &Polynomial) {
    thd_case_in_form(name, polynomial, &[]);
}

fn thd_case_in_form(name: &str, polynomial: &Polynomial, form: &[(&'static str, f64)]) {
    let deck = bench_deck("thd.sp");
    assert_eq!(deck.matches("\n.endc").count(), 1);
    let deck = deck.replace("\n.endc", "\nfourier 1meg differential\n.endc");
    let params = [polynomial.params(), form.to_vec()].concat();
    let (folder, log) = simulate_text(name, &deck, "s2d_poly.sp", 27.0, &params);
    let short = form.contains(&("short_form", 1.0));
    assert_eq!(single(&log, "settle_periods"), if short { 1.0 } else { 3.0 });

    let run = thd_script(&folder, true);
    let stdout = String::from_utf8_lossy(&run.stdout).to_string();
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    let fundamental = single(&stdout, "fundamental_v");
    let thd = single(&stdout, "diff_pct");

    let (fundamental_expected, thd_expected) = polynomial.expected();
    assert_near(
        "fundamental_v",
        fundamental,
        fundamental_expected,
        1e-3 * fundamental_expected,
    );
    assert_near("diff_pct", thd, thd_expected, 3e-3 * thd_expected);

    let (fundamental_fourier, thd_fourier) = fourier(&log);
    assert_near(
        "fundamental_v against fourier",
        fundamental,
        fundamental_fourier,
        1e-4 * fundamental_fourier,
    );
    assert_near(
        "diff_pct against fourier",
        thd,
        thd_fourier,
        1e-4 * thd_fourier,
    );
}

#[test]
fn thd_of_a_cube() {
    let cube = Polynomial {
        linear: 1.0,
        cube: 1.0,
        ..Default::default()
    };
    thd_case("thd_cube", &cube); // 0.971 %
}

#[test]
fn thd_of_a_cube_in_the_short_form() {
    let cube = Polynomial {
        linear: 1.0,
        cube: 1.0,
        ..Default::default()
    };
    thd_case_in_form("thd_cube_short", &cube, &[("short_form", 1.0)]);
}

#[test]
fn thd_of_a_square_and_a_cube() {
    let both = Polynomial {
        linear: 1.0,
        square: 0.5,
        cube: -2.0,
        ..Default::default()
    };
    thd_case("thd_square", &both); // 5.73 %
}

#[test]
fn thd_counts_the_ninth_harmonic_and_not_the_tenth() {
    let high = Polynomial {
        linear: 1.0,
        ninth: 0.01,
        tenth: 0.02,
        ..Default::default()
    };
    thd_case("thd_ninth", &high); // 1.00 %
}

/// Lines of a wave of 0.2 V at 1 MHz with 2 mV of third harmonic, every 1 ns from `first` to `last` ns.
fn wave_lines(first: usize, last: usize) -> Vec<String> {
    (first..=last)
        .map(|step| {
            let time = step as f64 * 1e-9;
            let phase = 2.0 * PI * 1e6 * time;
            let value = 0.2 * phase.sin() + 2e-3 * (3.0 * phase).sin();
            format!(" {time:.8e}  {value:.8e} ")
        })
        .collect()
}

/// The full form's wave, 3 settling and 2 analysed periods.
fn full_wave() -> Vec<String> {
    wave_lines(0, 5000)
}

/// Runs thd.py on a wave and a log that holds `log` as the deck's printed lines.
fn thd_on_files(name: &str, lines: Option<Vec<String>>, log: Option<&str>) -> Output {
    let folder = scratch(name);
    if let Some(lines) = lines {
        fs::write(folder.join("thd_wave.txt"), lines.join("\n")).unwrap();
    }
    if let Some(log) = log {
        fs::write(folder.join("run.log"), log).unwrap();
    }
    thd_script(&folder, true)
}

fn thd_on_file(name: &str, lines: Option<Vec<String>>) -> Output {
    thd_on_files(name, lines, Some("Circuit: thd\nsettle_periods = 3\n"))
}

fn assert_refused(name: &str, run: &Output) {
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(!run.status.success(), "{name} passed: {stdout}");
    assert!(!stdout.contains("diff_pct"), "{name} printed {stdout}");
    assert!(!run.stderr.is_empty(), "{name} gave no reason");
}

fn assert_one_percent(run: &Output) {
    let stdout = String::from_utf8_lossy(&run.stdout).to_string();
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    assert_near("fundamental_v", single(&stdout, "fundamental_v"), 0.2, 1e-5);
    assert_near("diff_pct", single(&stdout, "diff_pct"), 1.0, 1e-4);
}

#[test]
fn thd_script_on_a_wave_just_long_enough() {
    // 3 settling and 2 analysed periods exactly
    assert_one_percent(&thd_on_file("thd_long_enough", Some(full_wave())));
}

#[test]
fn thd_script_refuses_a_wave_just_too_short() {
    let run = thd_on_file("thd_too_short", Some(wave_lines(1, 5000)));
    assert_refused("a wave 1 ns short", &run);
}

#[test]
fn thd_script_on_the_short_form() {
    // 1 settling and 2 analysed periods, as the short form runs them
    let log = Some("settle_periods = 1\n");
    assert_one_percent(&thd_on_files("thd_short_form", Some(wave_lines(0, 3000)), log));
    assert_refused(
        "a short-form wave 1 ns short",
        &thd_on_files("thd_short_form_short", Some(wave_lines(1, 3000)), log),
    );
    assert_refused(
        "a short-form wave under a full-form log",
        &thd_on_file("thd_short_under_full", Some(wave_lines(0, 3000))),
    );
}

#[test]
fn thd_script_refuses_a_missing_or_garbled_settle_count() {
    let cases = [
        ("no_log", None),
        ("no_line", Some("Circuit: thd\n")),
        ("twice", Some("settle_periods = 3\nsettle_periods = 3\n")),
        ("garbled", Some("settle_periods = 3x\n")),
        ("zero", Some("settle_periods = 0\n")),
        ("fraction", Some("settle_periods = 1.5\n")),
        ("nan", Some("settle_periods = nan\n")),
    ];
    for (case, log) in cases {
        let run = thd_on_files(&format!("thd_settle_{case}"), Some(full_wave()), log);
        assert_refused(case, &run);
    }
}

#[test]
fn thd_script_refuses_a_missing_wave() {
    assert_refused("no file", &thd_on_file("thd_missing", None));
    assert_refused("no folder", &thd_script(&scratch("thd_no_folder"), false));
}

#[test]
fn thd_script_refuses_an_empty_wave() {
    assert_refused("an empty file", &thd_on_file("thd_empty", Some(Vec::new())));
}

#[test]
fn thd_script_refuses_a_garbled_wave() {
    let cases: [(&str, fn(&mut Vec<String>)); 5] = [
        ("garbled", |lines| {
            lines[2500] = " 2.50000000e-06  1.2x3e-02 ".into()
        }),
        ("three_columns", |lines| lines[2500] += " 1.0e-03"),
        ("one_column", |lines| {
            lines[2500] = " 2.50000000e-06 ".into()
        }),
        ("time_falls", |lines| lines.swap(2500, 2501)),
        ("nan", |lines| lines[2500] = " 2.50000000e-06  nan ".into()),
    ];
    for (case, garble) in cases {
        let mut lines = full_wave();
        garble(&mut lines);
        assert_refused(case, &thd_on_file(&format!("thd_{case}"), Some(lines)));
    }
}

#[test]
fn thd_script_refuses_a_repeated_time() {
    let mut lines = full_wave();
    lines[2501] = lines[2500].clone();
    assert_refused("a repeated time", &thd_on_file("thd_repeated", Some(lines)));
}

// step

const NATURAL_HERTZ: f64 = 50e6;
const EDGE_SECONDS: f64 = 1e-9;

/// Overshoot in % of a second-order low-pass, of damping below 1, to the bench's 1 ns linear edge. The
/// response to a unit ramp is r(t) = t - 2 zeta / wn + exp(-a t) (2 zeta / wn cos wd t + (2 zeta^2 - 1) / wd sin wd t),
/// and the edge gives (r(t) - r(t - Tr)) / Tr.
fn overshoot_pct(zeta: f64) -> f64 {
    if zeta >= 1.0 {
        return 0.0;
    }
    let natural = 2.0 * PI * NATURAL_HERTZ;
    let decay = zeta * natural;
    let damped = natural * (1.0 - zeta * zeta).sqrt();
    let ramp = |t: f64| {
        if t <= 0.0 {
            return 0.0;
        }
        t - 2.0 * zeta / natural
            + (-decay * t).exp()
                * (2.0 * zeta / natural * (damped * t).cos()
                    + (2.0 * zeta * zeta - 1.0) / damped * (damped * t).sin())
    };
    let first_peak = EDGE_SECONDS + PI / damped;
    let peak = (0..=(2.0 * first_peak / 1e-12) as usize)
        .map(|step| {
            let t = step as f64 * 1e-12;
            (ramp(t) - ramp(t - EDGE_SECONDS)) / EDGE_SECONDS
        })
        .fold(f64::MIN, f64::max);
    100.0 * (peak - 1.0)
}

/// Runs the step deck with the dampings of the differential rising and falling edges and of the
/// common-mode rising and falling edges, and checks the four lines in that order.
fn step_case(name: &str, dampings: [f64; 4]) {
    step_case_in_form(name, dampings, &[]);
}

fn step_case_in_form(name: &str, dampings: [f64; 4], form: &[(&'static str, f64)]) {
    let params = [
        ("gm_end", 0.0),
        ("s2d_natural", NATURAL_HERTZ),
        ("s2d_gain", 2.0),
        ("s2d_zeta_rise", dampings[0]),
        ("s2d_zeta_fall", dampings[1]),
        ("s2d_zeta_cm_rise", dampings[2]),
        ("s2d_zeta_cm_fall", dampings[3]),
        ("s2d_kick", 0.0),
        ("s2d_ring", 0.0),
    ];
    let params = [params.to_vec(), form.to_vec()].concat();
    let (_, log) = simulate(name, "step.sp", "s2d_rlc.sp", 27.0, &params);
    let measured = all(&log, "overshoot_pct", 4);

    // The deck's 1 ns time step moves a 50 MHz ring by up to 0.45 points from the exact figure.
    for (edge, zeta) in dampings.iter().enumerate() {
        let expected = overshoot_pct(*zeta);
        assert_near(
            &format!("overshoot_pct of edge {edge}"),
            measured[edge],
            expected,
            0.5,
        );
    }
}

#[test]
fn step_overshoot_of_each_edge() {
    step_case("step_falling_larger", [0.5, 0.4, 0.3, 0.2]); // 16.2, 25.3, 37.1, 52.4 %
}

#[test]
fn step_overshoot_of_each_edge_reversed() {
    step_case("step_rising_larger", [0.2, 0.3, 0.4, 0.5]); // 52.4, 37.1, 25.3, 16.2 %
}

#[test]
fn step_overshoot_of_each_edge_in_the_short_form() {
    let short = [("short_form", 1.0)];
    step_case_in_form("step_short_falling_larger", [0.5, 0.4, 0.3, 0.2], &short);
    step_case_in_form("step_short_rising_larger", [0.2, 0.3, 0.4, 0.5], &short);
}

#[test]
fn step_overshoot_when_overdamped() {
    let (_, log) = simulate(
        "step_overdamped",
        "step.sp",
        "s2d_rlc.sp",
        27.0,
        &[
            ("gm_end", 0.0),
            ("s2d_natural", NATURAL_HERTZ),
            ("s2d_gain", 2.0),
            ("s2d_zeta_rise", 1.5),
            ("s2d_zeta_fall", 2.0),
            ("s2d_zeta_cm_rise", 2.0),
            ("s2d_zeta_cm_fall", 1.5),
            ("s2d_kick", 0.0),
            ("s2d_ring", 0.0),
        ],
    );
    for (edge, value) in all(&log, "overshoot_pct", 4).iter().enumerate() {
        assert_near(&format!("overshoot_pct of edge {edge}"), *value, 0.0, 0.05);
    }
}

fn settle_case(name: &str, kick: f64, ring: f64) -> Vec<f64> {
    settle_case_in_form(name, kick, ring, &[])
}

fn settle_case_in_form(name: &str, kick: f64, ring: f64, form: &[(&'static str, f64)]) -> Vec<f64> {
    let params = [
        ("gm_end", 0.0),
        ("s2d_natural", NATURAL_HERTZ),
        ("s2d_gain", 2.0),
        ("s2d_zeta_rise", 0.5),
        ("s2d_zeta_fall", 0.5),
        ("s2d_zeta_cm_rise", 0.5),
        ("s2d_zeta_cm_fall", 0.5),
        ("s2d_kick", kick),
        ("s2d_ring", ring),
    ];
    let params = [params.to_vec(), form.to_vec()].concat();
    let (_, log) = simulate(name, "step.sp", "s2d_rlc.sp", 27.0, &params);
    all(&log, "settle_pct", 4)
}

#[test]
fn step_settle_sees_a_ring_that_never_dies() {
    // 1 mV of ring is 2 mV peak to peak on the 50 mV VOCM step, so 4 %, and nothing differential
    let settle = settle_case("step_ring", 0.0, 1e-3);
    assert_near("settle_pct of the IN rise", settle[0], 0.0, 0.05);
    assert_near("settle_pct of the IN fall", settle[1], 0.0, 0.05);
    assert_near("settle_pct of the VOCM rise", settle[2], 4.0, 0.05);
    assert_near("settle_pct of the VOCM fall", settle[3], 4.0, 0.05);
}

#[test]
fn step_settle_sees_a_ring_in_the_short_form() {
    let settle = settle_case_in_form("step_short_ring", 0.0, 1e-3, &[("short_form", 1.0)]);
    assert_near("settle_pct of the IN rise", settle[0], 0.0, 0.05);
    assert_near("settle_pct of the IN fall", settle[1], 0.0, 0.05);
    assert_near("settle_pct of the VOCM rise", settle[2], 4.0, 0.05);
    assert_near("settle_pct of the VOCM fall", settle[3], 4.0, 0.05);
}

#[test]
fn step_settle_sees_a_start_the_wrong_way() {
    // A kick of 0.2 of the 10 ns high-pass reaches 0.2 x 0.38 V against each 0.8 V differential step, so at
    // most 9.5 %; the 50 MHz stage has moved by at most 0.04 V of it by then, so at least 4.6 %.
    for (edge, value) in settle_case("step_kick", 0.2, 0.0).iter().enumerate() {
        if edge < 2 {
            assert!((4.6..=9.6).contains(value), "settle_pct of IN edge {edge}: {value}");
        } else {
            assert_near(&format!("settle_pct of VOCM edge {edge}"), *value, 0.0, 0.05);
        }
    }
    for value in settle_case("step_no_kick", 0.0, 0.0) {
        assert_near("settle_pct without a kick", value, 0.0, 0.05);
    }
}

#[test]
fn step_refuses_a_dead_differential_output() {
    let measured = readout(
        "step_dead",
        "step.sp",
        "s2d_rlc.sp",
        &[
            ("gm_end", 0.0),
            ("s2d_natural", NATURAL_HERTZ),
            ("s2d_gain", 0.0),
            ("s2d_zeta_rise", 0.5),
            ("s2d_zeta_fall", 0.5),
            ("s2d_zeta_cm_rise", 0.5),
            ("s2d_zeta_cm_fall", 0.5),
            ("s2d_kick", 0.0),
            ("s2d_ring", 0.0),
        ],
        "overshoot_pct",
    );
    assert!(measured.is_err(), "a dead output reads {measured:?} %");
}

// startup

/// Offsets of the output common mode in V, after the ramp alone and after a release from VDD, and
/// the drift through the window: a plateau just before it (28.1 us to 29.7 us in the full form), then
/// a tenth and a half of the way through it (31 us and 35 us) and at its end (40 us). `wrong` moves
/// X1 off IN once the stand-in has latched, which only the state check sees.
struct Startup {
    follow: f64,
    offset: f64,
    latched: f64,
    drift: [f64; 4],
    wrong: f64,
}

/// The bench's error window, 30 us to 40 us in the full form and 17 us to 20 us in the short one.
#[derive(Clone, Copy)]
enum Form {
    Full,
    Short,
}

impl Form {
    fn window(self) -> (f64, f64) {
        match self {
            Form::Full => (30e-6, 40e-6),
            Form::Short => (17e-6, 20e-6),
        }
    }
}

/// error_mv of the three starts: the ramp, the release from VDD and the late reference current.
fn startup_case(name: &str, startup: &Startup) -> Vec<f64> {
    startup_run(name, startup, Form::Full).0
}

/// error_mv and state_mv of the three starts.
fn startup_run(name: &str, startup: &Startup, form: Form) -> (Vec<f64>, Vec<f64>) {
    let (open, close) = form.window();
    let mut params = vec![
        ("s2d_follow", startup.follow),
        ("s2d_offset", startup.offset),
        ("s2d_latched", startup.latched),
        ("s2d_before", startup.drift[0]),
        ("s2d_first", startup.drift[1]),
        ("s2d_second", startup.drift[2]),
        ("s2d_last", startup.drift[3]),
        ("s2d_wrong", startup.wrong),
        ("s2d_open", open),
        ("s2d_close", close),
    ];
    if let Form::Short = form {
        params.push(("short_form", 1.0));
    }
    let (_, log) = simulate(name, "startup.sp", "s2d_startup.sp", 27.0, &params);
    (all(&log, "error_mv", 3), all(&log, "state_mv", 3))
}

// The 1 kOhm outputs into 0.5 pF trail a drift of 6 mV/us by 3 uV.
const STARTUP_TOLERANCE_MV: f64 = 0.01;

#[test]
fn startup_offsets_after_ramp_and_release() {
    let startup = Startup {
        follow: 1.0,
        offset: 3e-3,
        latched: -8e-3,
        drift: [0.0; 4],
        wrong: 0.0,
    };
    let measured = startup_case("startup_latch_larger", &startup);
    assert_near("error_mv after a late reference current", measured[2], 3.0, STARTUP_TOLERANCE_MV);
    assert_near(
        "error_mv after the ramp",
        measured[0],
        3.0,
        STARTUP_TOLERANCE_MV,
    );
    assert_near(
        "error_mv after the release",
        measured[1],
        8.0,
        STARTUP_TOLERANCE_MV,
    );
}

#[test]
fn startup_offsets_after_ramp_and_release_reversed() {
    let startup = Startup {
        follow: 1.0,
        offset: -8e-3,
        latched: 3e-3,
        drift: [0.0; 4],
        wrong: 0.0,
    };
    let measured = startup_case("startup_ramp_larger", &startup);
    assert_near("error_mv after a late reference current", measured[2], 8.0, STARTUP_TOLERANCE_MV);
    assert_near(
        "error_mv after the ramp",
        measured[0],
        8.0,
        STARTUP_TOLERANCE_MV,
    );
    assert_near(
        "error_mv after the release",
        measured[1],
        3.0,
        STARTUP_TOLERANCE_MV,
    );
}

/// error_mv of every start under a drift through the window, in both forms.
fn assert_worst_drift(name: &str, drift: [f64; 4], worst_mv: f64) {
    let startup = Startup {
        follow: 1.0,
        offset: 0.0,
        latched: 0.0,
        drift,
        wrong: 0.0,
    };
    for (form, label) in [(Form::Full, "full"), (Form::Short, "short")] {
        for value in startup_run(&format!("{name}_{label}"), &startup, form).0 {
            assert_near(&format!("error_mv, {label} form"), value, worst_mv, STARTUP_TOLERANCE_MV);
        }
    }
}

#[test]
fn startup_reports_the_worst_of_a_drift_below() {
    // 20 mV ends before the window, and -6 mV a tenth of the way in (31 us in the full form) beats +4 mV
    // half way and -1 mV at the end
    assert_worst_drift("startup_drift_below", [20e-3, -6e-3, 4e-3, -1e-3], 6.0);
}

#[test]
fn startup_reports_the_worst_of_a_drift_above() {
    // -20 mV ends before the window, and +7 mV a tenth of the way in beats -4 mV half way and +2 mV at the end
    assert_worst_drift("startup_drift_above", [-20e-3, 7e-3, -4e-3, 2e-3], 7.0);
}

#[test]
fn startup_of_dead_outputs_reads_as_a_failure() {
    let startup = Startup {
        follow: 0.0,
        offset: 0.0,
        latched: 0.0,
        drift: [0.0; 4],
        wrong: 0.0,
    };
    for value in startup_case("startup_dead", &startup) {
        assert_near("error_mv", value, 550.0, STARTUP_TOLERANCE_MV);
    }
}

#[test]
fn startup_state_sees_a_wrong_node_with_the_right_common_mode() {
    // X1 ends 100 mV off IN after the release, while the common mode settles as before
    let startup = Startup {
        follow: 1.0,
        offset: 3e-3,
        latched: 3e-3,
        drift: [0.0; 4],
        wrong: 0.1,
    };
    let (errors, states) = startup_run("startup_wrong_state", &startup, Form::Full);
    for error in errors {
        assert_near("error_mv", error, 3.0, STARTUP_TOLERANCE_MV);
    }
    assert_near("state_mv after the ramp", states[0], 0.0, STARTUP_TOLERANCE_MV);
    assert_near("state_mv after the release", states[1], 100.0, STARTUP_TOLERANCE_MV);
    assert_near("state_mv after a late reference current", states[2], 0.0, STARTUP_TOLERANCE_MV);
}

#[test]
fn startup_state_against_the_operating_point() {
    // The operating point has the ramp's offset and no drift. The state is the mean over 38 to 40 us,
    // where the drift runs from 0 at 35 us to 2 mV at 40 us and so averages 1.6 mV; the release adds
    // its 8 - 3 mV.
    let startup = Startup {
        follow: 1.0,
        offset: 3e-3,
        latched: 8e-3,
        drift: [0.0, 0.0, 0.0, 2e-3],
        wrong: 0.0,
    };
    let (_, states) = startup_run("startup_state_outputs", &startup, Form::Full);
    assert_near("state_mv after the ramp", states[0], 1.6, STARTUP_TOLERANCE_MV);
    assert_near("state_mv after the release", states[1], 6.6, STARTUP_TOLERANCE_MV);
    assert_near("state_mv after a late reference current", states[2], 1.6, STARTUP_TOLERANCE_MV);

    // In the short form the drift starts at 18.5 us, so the mean over 18 to 20 us is 1.5/2 of its
    // 1 mV mean.
    let (_, states) = startup_run("startup_state_outputs_short", &startup, Form::Short);
    assert_near("short state_mv after the ramp", states[0], 0.75, STARTUP_TOLERANCE_MV);
    assert_near("short state_mv after the release", states[1], 5.75, STARTUP_TOLERANCE_MV);
    assert_near("short state_mv after a late reference current", states[2], 0.75, STARTUP_TOLERANCE_MV);
}

// noise

const LOAD_OHMS: f64 = 5e3;
const NOISE_LOW_HERTZ: f64 = 1e3;
const NOISE_HIGH_HERTZ: f64 = 20e6;
const BOTTOM_FRACTION: f64 = 19.0 / 63.0;

/// Noise of the stand-in: a flat resistor across the outputs, a resistor and a series capacitor across
/// the outputs, and the same pair in a loop of its own whose current is copied into the outputs.
struct Noise {
    gm: f64,
    flat: f64,
    rising: (f64, f64),
    copied: (f64, f64),
    celsius: f64,
}

// 1 TOhm leaves a branch out
const OPEN: (f64, f64) = (1e12, 1e-12);

impl Noise {
    /// Input-referred noise in uVrms over the deck's band at the fraction of the full gm. Every noise
    /// current enters the port of the signal current gm vin, so the impedance of the port cancels.
    fn input_uvrms(&self, fraction: f64) -> f64 {
        let four_kt = 4.0 * BOLTZMANN * (self.celsius + 273.15);
        let (low, high) = (NOISE_LOW_HERTZ, NOISE_HIGH_HERTZ);

        // 4kT/R (f/fc)^2 / (1 + (f/fc)^2) integrates to 4kT/R (f - fc atan(f/fc))
        let rising = |(ohms, farads): (f64, f64)| {
            let corner = 1.0 / (2.0 * PI * ohms * farads);
            four_kt / ohms
                * ((high - low) - corner * ((high / corner).atan() - (low / corner).atan()))
        };
        let flat = four_kt * (1.0 / self.flat + 1.0 / LOAD_OHMS) * (high - low);
        let power = flat + rising(self.rising) + rising(self.copied);
        1e6 * power.sqrt() / (self.gm * fraction)
    }

    fn params(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("s2d_gm", self.gm),
            ("s2d_flat", self.flat),
            ("s2d_rising", self.rising.0),
            ("s2d_crising", self.rising.1),
            ("s2d_copied", self.copied.0),
            ("s2d_ccopied", self.copied.1),
        ]
    }
}

fn noise_case(name: &str, noise: &Noise) {
    let (_, log) = simulate(
        name,
        "noise.sp",
        "s2d_noise.sp",
        noise.celsius,
        &noise.params(),
    );
    let measured = all(&log, "input_uvrms", 2);
    for (print, fraction) in [BOTTOM_FRACTION, 1.0].iter().enumerate() {
        let expected = noise.input_uvrms(*fraction);
        assert_near(
            &format!("input_uvrms of print {print}"),
            measured[print],
            expected,
            0.01 * expected,
        );
    }
}

#[test]
fn noise_of_flat_resistors() {
    let noise = Noise {
        gm: 300e-6,
        flat: 20e3,
        rising: OPEN,
        copied: OPEN,
        celsius: 27.0,
    };
    noise_case("noise_flat", &noise); // 100.6, 30.35 uVrms
}

// A 50 Ohm branch with its corner at 200 MHz adds a third to the power in the band, and nearly twice
// that if the band ran on to 25 MHz.
const RISING: (f64, f64) = (50.0, 1.0 / (2.0 * PI * 50.0 * 200e6));

#[test]
fn noise_rising_past_the_band() {
    let noise = Noise {
        gm: 300e-6,
        flat: 1e12,
        rising: OPEN,
        copied: RISING,
        celsius: 125.0,
    };
    noise_case("noise_rising", &noise); // 119.6, 36.08 uVrms
}

#[test]
fn noise_rising_past_the_band_into_a_loaded_port() {
    // The branch across the outputs also takes the port's impedance from 1.4 kOhm down to 0.45 kOhm
    // over the band.
    let noise = Noise {
        gm: 300e-6,
        flat: 1e12,
        rising: RISING,
        copied: OPEN,
        celsius: 125.0,
    };
    noise_case("noise_rising_loaded", &noise); // 119.6, 36.08 uVrms
}

#[test]
fn noise_of_a_dead_gm_reads_as_a_failure() {
    let noise = Noise {
        gm: 0.0,
        flat: 20e3,
        rising: OPEN,
        copied: OPEN,
        celsius: 27.0,
    };
    if let Ok(values) = readout(
        "noise_dead",
        "noise.sp",
        "s2d_noise.sp",
        &noise.params(),
        "input_uvrms",
    ) {
        assert!(
            values.iter().all(|value| *value > 1e6),
            "a dead gm reads {values:?} uVrms"
        );
    }
}
