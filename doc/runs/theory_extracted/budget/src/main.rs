// theory::phase_budget_complex and theory::leak_over_temperature from NAME=VALUE figures, in SI units
use rigpair::theory::{self, Complex, LeakPoint, OutputLoop, SinkPoint};
use std::collections::HashMap;

fn main() {
    let mut args: Vec<String> = std::env::args().skip(1).collect();
    if args.is_empty() {
        eprintln!("usage: theory_budget phase|leak NAME=VALUE ...");
        std::process::exit(2);
    }
    let kind = args.remove(0);
    let figures: HashMap<String, f64> = args
        .iter()
        .map(|arg| {
            let (name, value) = arg.split_once('=').expect("every figure is NAME=VALUE");
            (name.to_string(), value.parse().expect("every value must be a number"))
        })
        .collect();
    let get = |name: &str| *figures.get(name).unwrap_or_else(|| panic!("missing figure {name}"));
    let sink = |suffix: &str| SinkPoint {
        gm: get(&format!("gm{suffix}")),
        gds: get(&format!("gds{suffix}")),
        gmb: get(&format!("gmb{suffix}")),
        r12: get(&format!("r{suffix}")) / 8.0,
        boost_gain: figures.get(&format!("boost{suffix}")).copied().unwrap_or(0.0),
    };

    let result = match kind.as_str() {
        "phase" => {
            let outputs = OutputLoop {
                capacitance: get("c_out"),
                conductance: get("g_out"),
                bypass_capacitance: get("c_bypass"),
                leg_ohms: get("r_leg"),
                differential_ohms: get("r_load"),
                cmfb_loop: Complex::new(get("t_re"), get("t_im")),
            };
            let gain = Complex::new(get("a_re"), get("a_im"));
            (|| -> Result<String, rigpair::error::Error> {
                let z = theory::sink_impedance(&sink(""), gain)?;
                let y = theory::x1_admittance(get("c_x1"), z, get("hertz"))?;
                let ratio = outputs.common_mode_ratio(get("hertz"))?;
                let degrees = theory::phase_budget_complex(&sink(""), gain, get("c_x1"), &outputs, get("r"), get("fraction"), get("hertz"))?;
                Ok(format!(
                    "y_x1_re {:e}\ny_x1_im {:e}\nratio_re {:e}\nratio_im {:e}\nerror_deg {degrees:e}",
                    y.re, y.im, ratio.re, ratio.im
                ))
            })()
        }
        "leak" => {
            let points: Vec<LeakPoint> = ["_cold", "_room", "_hot"]
                .iter()
                .map(|suffix| LeakPoint { celsius: get(&format!("t{suffix}")), sink: sink(suffix), r: get(&format!("r{suffix}")) })
                .collect();
            theory::leak_over_temperature(&points, 41).map(|report| {
                let mut text: Vec<String> = report.leaks.iter().map(|(celsius, leak)| format!("leak_pct_at {celsius} {:e}", 100.0 * leak)).collect();
                text.push(format!("drift_pct {:e}", 100.0 * report.drift));
                text.join("\n")
            })
        }
        other => Err(rigpair::error::Error(format!("unknown kind {other}"))),
    };
    match result {
        Ok(text) => println!("{text}"),
        Err(error) => {
            eprintln!("{error}");
            std::process::exit(1);
        }
    }
}
