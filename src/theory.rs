//! Delta-gm, phase, headroom and temperature arithmetic of s2d, in SI units.

use crate::error::Error;
use crate::kit::ResistorData;

const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333_262e-5;
const ROOM_C: f64 = 27.0;

fn finite(what: &str, value: f64) -> Result<f64, Error> {
    if value.is_finite() { Ok(value) } else { Err(Error(format!("{what}: {value} is not a finite number"))) }
}

fn positive(what: &str, value: f64) -> Result<f64, Error> {
    if value.is_finite() && value > 0.0 { Ok(value) } else { Err(Error(format!("{what}: {value} must be a positive number"))) }
}

fn not_negative(what: &str, value: f64) -> Result<f64, Error> {
    if value.is_finite() && value >= 0.0 { Ok(value) } else { Err(Error(format!("{what}: {value} must be zero or more"))) }
}

/// kT/q at a temperature in degrees Celsius.
pub fn thermal_voltage(celsius: f64) -> Result<f64, Error> {
    let kelvin = positive("temperature in kelvin", finite("temperature", celsius)? + 273.15)?;
    Ok(BOLTZMANN_OVER_CHARGE * kelvin)
}

// Bipolar sources of the paper (Tunable Single-Ended Voltage to Differential Current Converter, section III)

/// Early resistance VA/I of a bipolar device.
pub fn early_resistance(current: f64, early_volts: f64) -> Result<f64, Error> {
    Ok(positive("Early voltage", early_volts)? / positive("collector current", current)?)
}

/// Ro1 of a degenerated bipolar source as the paper writes it, ro (1 + gm R12) with gm = I/VT.
/// The base current is left out, as in the paper. At beta = 100 it would take Ro1 down by about 3 %.
pub fn bipolar_ro1(current: f64, early_volts: f64, r12: f64, thermal_volts: f64) -> Result<f64, Error> {
    let ro = early_resistance(current, early_volts)?;
    let gm = current / positive("thermal voltage", thermal_volts)?;
    Ok(ro * (1.0 + gm * positive("R12", r12)?))
}

/// Ro1 of the boosted bipolar source as the paper writes it, beta times ro.
/// With an ideal boost the base current bounds it at (beta + 1) ro, which is the exact limit.
pub fn bipolar_ro1_boosted(current: f64, early_volts: f64, beta: f64) -> Result<f64, Error> {
    Ok(positive("beta", beta)? * early_resistance(current, early_volts)?)
}

/// |Delta gm / gm| of the paper's form, R/Ro1.
pub fn paper_dgm(r: f64, ro1: f64) -> Result<f64, Error> {
    Ok(positive("R", r)? / positive("Ro1", ro1)?)
}

// CMOS form

/// Differential fraction f = (2k - 63)/63 of gm code k.
pub fn code_fraction(code: i64) -> Result<f64, Error> {
    if !(0..=63).contains(&code) {
        return Err(Error(format!("gm code {code} is outside 0 to 63")));
    }
    Ok((2 * code - 63) as f64 / 63.0)
}

/// |Delta gm / gm| of our form, R/(Ro1 |f|). The leak is common mode and does not shrink with f.
pub fn cmos_dgm(r: f64, ro1: f64, fraction: f64) -> Result<f64, Error> {
    let fraction = finite("fraction f", fraction)?;
    if fraction == 0.0 {
        return Err(Error("fraction f is 0, where no differential current flows and Delta gm/gm is unbounded".into()));
    }
    if fraction.abs() > 1.0 {
        return Err(Error(format!("fraction f = {fraction} is outside -1 to 1")));
    }
    Ok(paper_dgm(r, ro1)? / fraction.abs())
}

/// |Delta gm / gm| at gm code k.
pub fn cmos_dgm_at_code(r: f64, ro1: f64, code: i64) -> Result<f64, Error> {
    cmos_dgm(r, ro1, code_fraction(code)?)
}

/// Operating point of the driven sink, as ngspice prints it, with its R12 and its boost amplifier's DC gain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SinkPoint {
    pub gm: f64,
    pub gds: f64,
    /// The sink's body is at VSS and its source sits on R12, so gmb counts. Zero leaves it out.
    pub gmb: f64,
    pub r12: f64,
    pub boost_gain: f64,
}

impl SinkPoint {
    fn checked(&self) -> Result<(f64, f64, f64, f64, f64), Error> {
        Ok((
            positive("sink gm", self.gm)?,
            positive("sink gds", self.gds)?,
            not_negative("sink gmb", self.gmb)?,
            positive("R12", self.r12)?,
            not_negative("boost gain", self.boost_gain)?,
        ))
    }
}

/// Low-frequency output resistance of the boosted, degenerated MOS sink.
/// This is the exact small-signal result, ro + R12 + ro R12 (gm (1 + A) + gmb). The gate draws no
/// current, so nothing like the bipolar beta limit applies and the gain A alone sets the boost.
pub fn sink_ro1(point: &SinkPoint) -> Result<f64, Error> {
    let (gm, gds, gmb, r12, gain) = point.checked()?;
    let ro = 1.0 / gds;
    Ok(ro + r12 + ro * r12 * (gm * (1.0 + gain) + gmb))
}

/// Boost gain that gives the sink a target Ro1 (the boost_gain field of the point is not read).
/// A target below the unboosted Ro1 is refused, since it would take A < 0, a boost amplifier with its inputs
/// swapped. No boost at all would give more Ro1 than was asked for, not the target.
pub fn boost_gain_for(target_ro1: f64, point: &SinkPoint) -> Result<f64, Error> {
    let (gm, gds, _, r12, _) = point.checked()?;
    let target_ro1 = positive("target Ro1", target_ro1)?;
    let unboosted = sink_ro1(&SinkPoint { boost_gain: 0.0, ..*point })?;
    if target_ro1 < unboosted {
        return Err(Error(format!(
            "target Ro1 {target_ro1} Ohm is below the {unboosted} Ohm of the unboosted sink, which only a negative boost gain could give"
        )));
    }
    Ok((target_ro1 - unboosted) * gds / (r12 * gm))
}

// Phase budget

/// Capacitances on X1 and the driven sink's impedance at the frequency of interest, where its boost
/// loop no longer acts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NodeX1 {
    pub follower_source: f64,
    pub follower_well: f64,
    pub sink_drain: f64,
    pub ota_gate: f64,
    pub wiring: f64,
    pub sink_ohms: f64,
}

impl NodeX1 {
    pub fn capacitance(&self) -> Result<f64, Error> {
        let parts = [
            ("follower source", self.follower_source),
            ("follower well", self.follower_well),
            ("sink drain", self.sink_drain),
            ("OTA gate", self.ota_gate),
            ("wiring", self.wiring),
        ];
        let mut total = 0.0;
        for (name, farads) in parts {
            total += not_negative(&format!("X1 capacitance of the {name}"), farads)?;
        }
        Ok(total)
    }

    /// |Y_X1| = |j 2 pi f C + 1/Z_sink|, with the sink taken as resistive.
    pub fn admittance(&self, hertz: f64) -> Result<f64, Error> {
        let susceptance = 2.0 * std::f64::consts::PI * positive("frequency", hertz)? * self.capacitance()?;
        Ok(susceptance.hypot(1.0 / positive("sink impedance", self.sink_ohms)?))
    }
}

/// Capacitance on each output, the resistive load between the outputs (infinite for none) and the
/// CMFB's unity-gain frequency (zero for no CMFB).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Outputs {
    pub capacitance: f64,
    pub differential_ohms: f64,
    pub cmfb_unity_hz: f64,
}

impl Outputs {
    /// |Z_cm / Z_dm| of one output node.
    /// The CMFB is one pole, a conductance 2 pi fu C seen by the common mode only, so that its loop
    /// gain falls to one at fu. Half the differential load is seen by the differential mode only.
    pub fn common_mode_ratio(&self, hertz: f64) -> Result<f64, Error> {
        let omega = 2.0 * std::f64::consts::PI * positive("frequency", hertz)?;
        let capacitance = positive("output capacitance", self.capacitance)?;
        let load = self.differential_ohms;
        if load.is_nan() || load <= 0.0 {
            return Err(Error(format!("differential load: {load} must be a positive number or infinite")));
        }
        let cmfb = 2.0 * std::f64::consts::PI * not_negative("CMFB unity-gain frequency", self.cmfb_unity_hz)? * capacitance;
        let common = (omega * capacitance).hypot(cmfb);
        let differential = (omega * capacitance).hypot(2.0 / load);
        Ok(differential / common)
    }
}

/// Phase error in degrees, |Y_X1| R / |f| times |Z_cm/Z_dm|, in the small-angle form.
pub fn phase_error_deg(admittance: f64, r: f64, fraction: f64, common_mode_ratio: f64) -> Result<f64, Error> {
    let fraction = finite("fraction f", fraction)?;
    if fraction == 0.0 {
        return Err(Error("fraction f is 0, where the phase of a zero differential current is undefined".into()));
    }
    if fraction.abs() > 1.0 {
        return Err(Error(format!("fraction f = {fraction} is outside -1 to 1")));
    }
    let radians = not_negative("X1 admittance", admittance)? * positive("R", r)? / fraction.abs()
        * not_negative("common-mode ratio", common_mode_ratio)?;
    Ok(radians.to_degrees())
}

/// Phase budget at one frequency, from the X1 node and the outputs.
pub fn phase_budget(node: &NodeX1, outputs: &Outputs, r: f64, fraction: f64, hertz: f64) -> Result<f64, Error> {
    phase_error_deg(node.admittance(hertz)?, r, fraction, outputs.common_mode_ratio(hertz)?)
}

// Phase budget with phases kept

/// A complex figure at one frequency, such as an admittance, an impedance or a loop gain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Self {
        Complex { re, im }
    }

    /// From a magnitude and a phase in degrees.
    pub fn polar(magnitude: f64, degrees: f64) -> Self {
        let radians = degrees.to_radians();
        Complex { re: magnitude * radians.cos(), im: magnitude * radians.sin() }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }

    pub fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }

    pub fn scale(self, factor: f64) -> Complex {
        Complex::new(self.re * factor, self.im * factor)
    }

    /// 1/z; zero has none.
    pub fn inverse(self, what: &str) -> Result<Complex, Error> {
        let norm = self.re * self.re + self.im * self.im;
        if !norm.is_finite() || norm == 0.0 {
            return Err(Error(format!("{what}: {} + j{} has no finite inverse", self.re, self.im)));
        }
        Ok(Complex::new(self.re / norm, -self.im / norm))
    }

    fn checked(self, what: &str) -> Result<Complex, Error> {
        finite(what, self.re)?;
        finite(what, self.im)?;
        Ok(self)
    }
}

/// Impedance of the driven sink with its boost amplifier's gain at the frequency, ro + R12 + ro R12 (gm (1 + A) + gmb).
/// At 20 MHz the gain is a few units with well over 90 degrees of lag, so the sink is far from its DC Ro1
/// but still far from unboosted. The boost_gain field of the point is not read.
pub fn sink_impedance(point: &SinkPoint, boost_gain: Complex) -> Result<Complex, Error> {
    let (gm, gds, gmb, r12, _) = SinkPoint { boost_gain: 0.0, ..*point }.checked()?;
    let gain = boost_gain.checked("boost gain at the frequency")?;
    let ro = 1.0 / gds;
    let loop_term = Complex::new(gm * (1.0 + gain.re) + gmb, gm * gain.im).scale(ro * r12);
    Ok(loop_term.add(Complex::new(ro + r12, 0.0)))
}

/// Admittance of X1: the sink's impedance in parallel with the capacitance to AC-quiet nodes.
pub fn x1_admittance(capacitance: f64, sink: Complex, hertz: f64) -> Result<Complex, Error> {
    let omega = 2.0 * std::f64::consts::PI * positive("frequency", hertz)?;
    let capacitance = not_negative("X1 capacitance", capacitance)?;
    Ok(sink.checked("sink impedance")?.inverse("sink impedance")?.add(Complex::new(0.0, omega * capacitance)))
}

/// Each output node, its CMFB loop and what sits between the outputs.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OutputLoop {
    /// Each output to the rails, bench load included.
    pub capacitance: f64,
    /// Each output's own conductance to the rails.
    pub conductance: f64,
    /// Bypass capacitor across each sense leg, seen by the differential mode only.
    pub bypass_capacitance: f64,
    /// Each sense leg, infinite for none.
    pub leg_ohms: f64,
    /// Load between the outputs, infinite for none.
    pub differential_ohms: f64,
    /// CMFB return ratio at the frequency, with the loop cut at the sense node; positive for negative feedback.
    pub cmfb_loop: Complex,
}

fn ohms_or_none(what: &str, ohms: f64) -> Result<f64, Error> {
    if ohms.is_nan() || ohms <= 0.0 {
        return Err(Error(format!("{what}: {ohms} must be a positive number or infinite")));
    }
    Ok(1.0 / ohms)
}

impl OutputLoop {
    /// Z_cm/Z_dm of one output at the frequency, as a complex ratio.
    /// The sense node is a virtual ground for the differential mode, so each leg and its bypass load that mode
    /// only, while the common mode sees the output's own admittance times 1 + T.
    pub fn common_mode_ratio(&self, hertz: f64) -> Result<Complex, Error> {
        let omega = 2.0 * std::f64::consts::PI * positive("frequency", hertz)?;
        let own = Complex::new(
            not_negative("output conductance", self.conductance)?,
            omega * positive("output capacitance", self.capacitance)?,
        );
        let legs = Complex::new(
            ohms_or_none("sense leg", self.leg_ohms)? + 2.0 * ohms_or_none("differential load", self.differential_ohms)?,
            omega * not_negative("bypass capacitance", self.bypass_capacitance)?,
        );
        let closed = own.mul(self.cmfb_loop.checked("CMFB loop gain")?.add(Complex::new(1.0, 0.0)));
        Ok(own.add(legs).mul(closed.inverse("common-mode admittance")?))
    }
}

/// Phase error in degrees from the quadrature part of Y_X1 R/|f| Z_cm/Z_dm, as the bench reads it
/// (180 less |phase(OUTP/OUTN)|, which has no sign). The in-phase part only scales the outputs alike.
pub fn phase_quadrature_deg(admittance: Complex, r: f64, fraction: f64, common_mode_ratio: Complex) -> Result<f64, Error> {
    let fraction = finite("fraction f", fraction)?;
    if fraction == 0.0 {
        return Err(Error("fraction f is 0, where the phase of a zero differential current is undefined".into()));
    }
    if fraction.abs() > 1.0 {
        return Err(Error(format!("fraction f = {fraction} is outside -1 to 1")));
    }
    let product = admittance.checked("X1 admittance")?.mul(common_mode_ratio.checked("common-mode ratio")?);
    Ok((product.im * positive("R", r)? / fraction.abs()).abs().to_degrees())
}

/// Phase budget with phases kept: the sink with its complex boost gain, the capacitance on X1, and the CMFB
/// loop with the outputs' conductance and the bypasses.
pub fn phase_budget_complex(
    sink: &SinkPoint,
    boost_gain: Complex,
    x1_capacitance: f64,
    outputs: &OutputLoop,
    r: f64,
    fraction: f64,
    hertz: f64,
) -> Result<f64, Error> {
    let admittance = x1_admittance(x1_capacitance, sink_impedance(sink, boost_gain)?, hertz)?;
    phase_quadrature_deg(admittance, r, fraction, outputs.common_mode_ratio(hertz)?)
}

// Leak over temperature

/// The driven sink and R at one temperature.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LeakPoint {
    pub celsius: f64,
    pub sink: SinkPoint,
    pub r: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LeakReport {
    /// Temperature and |Delta gm/gm|, in the order given.
    pub leaks: Vec<(f64, f64)>,
    /// The largest move from the leak at 27 C, where the trim is found.
    pub drift: f64,
}

impl LeakReport {
    /// The trim found at 27 C holds only while the leak moves less than the limit.
    pub fn check_drift(&self, limit: f64) -> Result<(), Error> {
        if self.drift > positive("drift limit", limit)? {
            return Err(Error(format!("the leak moves by {} from its value at 27 C, more than {limit}", self.drift)));
        }
        Ok(())
    }
}

/// |Delta gm/gm| at gm code k at each temperature, R/(Ro1 |f|), and its largest move from 27 C.
pub fn leak_over_temperature(points: &[LeakPoint], code: i64) -> Result<LeakReport, Error> {
    let mut leaks = Vec::with_capacity(points.len());
    for point in points {
        let celsius = finite("temperature", point.celsius)?;
        if !(-60.0..=175.0).contains(&celsius) {
            return Err(Error(format!("temperature {celsius} C is outside the models' range")));
        }
        if leaks.iter().any(|(seen, _)| *seen == celsius) {
            return Err(Error(format!("temperature {celsius} C is given twice")));
        }
        leaks.push((celsius, cmos_dgm_at_code(point.r, sink_ro1(&point.sink)?, code)?));
    }
    let room = leaks
        .iter()
        .find(|(celsius, _)| *celsius == ROOM_C)
        .map(|(_, leak)| *leak)
        .ok_or_else(|| Error("the leak needs a point at 27 C, where the trim is found".into()))?;
    let drift = leaks.iter().map(|(_, leak)| (leak - room).abs()).fold(0.0, f64::max);
    Ok(LeakReport { leaks, drift })
}

// Headroom

/// Node voltages and device figures of one corner at the input peaks, in volts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stack {
    pub vdd: f64,
    pub x1_low: f64,
    pub x1_high: f64,
    pub sink_vdsat: f64,
    pub r12_drop: f64,
    pub follower_vgs: f64,
    pub follower_vdsat: f64,
    pub ota_load_vdsat: f64,
    pub ota_pair_vsg: f64,
    pub ota_tail_vdsat: f64,
    pub fold_low: f64,
    pub fold_high: f64,
    pub fold_vdsat: f64,
    pub steering_vdsat: f64,
    pub load_vdsat: f64,
    pub output_low: f64,
    pub output_high: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Margin {
    pub name: &'static str,
    pub volts: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Headroom {
    pub margins: Vec<Margin>,
    pub worst: Margin,
}

/// The least margin; the first one wins a tie.
pub fn worst(margins: &[Margin]) -> Result<Margin, Error> {
    let mut least: Option<Margin> = None;
    for margin in margins {
        finite(margin.name, margin.volts)?;
        if least.is_none_or(|held| margin.volts < held.volts) {
            least = Some(*margin);
        }
    }
    least.ok_or_else(|| Error("no margins to compare".into()))
}

/// Every saturation and swing margin of the stack, with the worst one.
pub fn headroom(stack: &Stack) -> Result<Headroom, Error> {
    let figures = [
        ("vdd", stack.vdd),
        ("x1_low", stack.x1_low),
        ("x1_high", stack.x1_high),
        ("sink_vdsat", stack.sink_vdsat),
        ("r12_drop", stack.r12_drop),
        ("follower_vgs", stack.follower_vgs),
        ("follower_vdsat", stack.follower_vdsat),
        ("ota_load_vdsat", stack.ota_load_vdsat),
        ("ota_pair_vsg", stack.ota_pair_vsg),
        ("ota_tail_vdsat", stack.ota_tail_vdsat),
        ("fold_low", stack.fold_low),
        ("fold_high", stack.fold_high),
        ("fold_vdsat", stack.fold_vdsat),
        ("steering_vdsat", stack.steering_vdsat),
        ("load_vdsat", stack.load_vdsat),
        ("output_low", stack.output_low),
        ("output_high", stack.output_high),
    ];
    for (name, volts) in figures {
        positive(name, volts)?;
    }
    for (low, high, what) in [
        (stack.x1_low, stack.x1_high, "X1"),
        (stack.fold_low, stack.fold_high, "folding node"),
        (stack.output_low, stack.output_high, "output"),
    ] {
        if low > high {
            return Err(Error(format!("{what} range: low end {low} V is above high end {high} V")));
        }
    }

    let s = stack;
    let margins = vec![
        Margin { name: "sink", volts: s.x1_low - s.sink_vdsat - s.r12_drop },
        Margin { name: "follower drain", volts: s.fold_low - s.x1_high - s.follower_vdsat },
        Margin { name: "OTA output", volts: s.vdd - s.ota_load_vdsat - (s.x1_high + s.follower_vgs) },
        Margin { name: "OTA input", volts: s.vdd - s.ota_pair_vsg - s.ota_tail_vdsat - s.x1_high },
        Margin { name: "fold source", volts: s.vdd - s.fold_high - s.fold_vdsat },
        Margin { name: "steering", volts: s.fold_low - s.output_high - s.steering_vdsat },
        Margin { name: "output load", volts: s.output_low - s.load_vdsat },
    ];
    let worst = worst(&margins)?;
    Ok(Headroom { margins, worst })
}

// R over temperature

/// TC1 + TC2 factor of one model, relative to its value at the model's own reference temperature.
fn tc_factor(tc1: f64, tc2: f64, nominal_c: f64, celsius: f64) -> f64 {
    1.0 + tc1 * (celsius - nominal_c) + tc2 * (celsius - nominal_c).powi(2)
}

/// TC1 + TC2 term of one model, relative to its own value at 27 C.
fn tc_ratio(tc1: f64, tc2: f64, nominal_c: f64, celsius: f64) -> f64 {
    tc_factor(tc1, tc2, nominal_c, celsius) / tc_factor(tc1, tc2, nominal_c, ROOM_C)
}

/// Body and head resistance of one poly resistor strip, as the kit's subcircuit splits it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Strip {
    pub body_ohms: f64,
    pub head_ohms: f64,
}

/// One strip of drawn width and marker length at 27 C, on a corner's sheet resistance and with the heads
/// scaled by the corner's head factor.
pub fn strip(data: &ResistorData, w_um: f64, l_um: f64, sheet_ohms: f64, head_factor: f64) -> Result<Strip, Error> {
    let w_um = positive("strip width", w_um)?;
    let weff = positive("effective strip width", data.effective_width_um(w_um))?;
    let leff = positive("effective strip length", positive("strip length", l_um)? - data.dl_um)?;
    let sheet_ohms = positive("sheet resistance", sheet_ohms)?;
    let body_tc1 = data.body_tc1 + data.body_tc1_per_sheet_ohm * sheet_ohms;
    Ok(Strip {
        body_ohms: sheet_ohms * leff / weff * tc_factor(body_tc1, data.body_tc2, data.tc_nominal_c, ROOM_C),
        head_ohms: not_negative("head factor", head_factor)?
            * data.head_ohms(w_um)
            * tc_factor(data.head_tc1, data.head_tc2, data.tc_nominal_c, ROOM_C),
    })
}

/// R(T)/R(27 C) of a strip, its body and heads given at 27 C, from the temperature terms of their models.
/// ngspice keeps both for res_high_po, which the generator draws, so a run at temperature agrees with this.
/// The body's TC1 may depend on the corner's sheet resistance, as res_xhigh_po's does.
pub fn resistor_ratio(data: &ResistorData, sheet_ohms: f64, strip: Strip, celsius: f64) -> Result<f64, Error> {
    let celsius = finite("temperature", celsius)?;
    if !(-60.0..=175.0).contains(&celsius) {
        return Err(Error(format!("temperature {celsius} C is outside the models' range")));
    }
    let body = positive("strip body", strip.body_ohms)?;
    let head = not_negative("strip heads", strip.head_ohms)?;
    let body_tc1 = data.body_tc1 + data.body_tc1_per_sheet_ohm * positive("sheet resistance", sheet_ohms)?;
    let body_ratio = tc_ratio(body_tc1, data.body_tc2, data.tc_nominal_c, celsius);
    let head_ratio = tc_ratio(data.head_tc1, data.head_tc2, data.tc_nominal_c, celsius);
    Ok((body * body_ratio + head * head_ratio) / (body + head))
}

/// How the sink and fold currents are biased.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RowBias {
    /// I0 and IF from a replica of R, so both follow 1/R.
    Replica,
    /// I0 and IF held at their nominal values.
    Fixed,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PeakLoad {
    pub signal: f64,
    pub row: f64,
    /// Peak signal over row current; one or more cuts the row off at the peak.
    pub ratio: f64,
}

/// Peak signal current against the steering row's current, at an actual R.
pub fn peak_load(peak_volts: f64, r: f64, nominal_r: f64, nominal_row: f64, bias: RowBias) -> Result<PeakLoad, Error> {
    let signal = positive("peak input", peak_volts)? / positive("R", r)?;
    let nominal_r = positive("nominal R", nominal_r)?;
    let nominal_row = positive("row current", nominal_row)?;
    let row = match bias {
        RowBias::Replica => nominal_row * nominal_r / r,
        RowBias::Fixed => nominal_row,
    };
    Ok(PeakLoad { signal, row, ratio: signal / row })
}
