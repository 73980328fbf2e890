// theory::phase_budget from figures on the command line, in SI units
use rigpair::theory::{NodeX1, Outputs, phase_budget};

fn main() {
    let args: Vec<f64> = std::env::args()
        .skip(1)
        .map(|word| word.parse().expect("every argument must be a number"))
        .collect();
    let [follower_source, follower_well, sink_drain, ota_gate, wiring, sink_ohms, capacitance, differential_ohms, cmfb_unity_hz, r, fraction, hertz] =
        args[..]
    else {
        eprintln!(
            "usage: phase_budget follower_source follower_well sink_drain ota_gate wiring sink_ohms \
             output_capacitance differential_ohms cmfb_unity_hz r fraction hertz"
        );
        std::process::exit(2);
    };

    let node = NodeX1 { follower_source, follower_well, sink_drain, ota_gate, wiring, sink_ohms };
    let outputs = Outputs { capacitance, differential_ohms, cmfb_unity_hz };
    let result = (|| -> Result<_, rigpair::error::Error> {
        Ok((
            node.capacitance()?,
            node.admittance(hertz)?,
            outputs.common_mode_ratio(hertz)?,
            phase_budget(&node, &outputs, r, fraction, hertz)?,
        ))
    })();
    match result {
        Ok((c_x1, y_x1, ratio, degrees)) => {
            println!("c_x1 {c_x1:e}\ny_x1 {y_x1:e}\ncm_ratio {ratio:e}\nerror_deg {degrees:e}");
        }
        Err(error) => {
            eprintln!("{error}");
            std::process::exit(1);
        }
    }
}
