use crate::cell::{Cell, Param};
use std::fmt::Write;

/// The cell as one flat subcircuit of kit devices; this is the schematic for LVS.
pub fn subckt(cell: &Cell, source: &str) -> String {
    let mut out = super::banner("*", source);
    writeln!(out, ".subckt {} {}", cell.name, cell.port_names().join(" ")).unwrap();
    for device in &cell.devices {
        let params: Vec<String> = device
            .params
            .iter()
            .map(|(key, value)| match value {
                Param::Num(number) => format!("{key}={}", trim(*number)),
                Param::Text(text) => format!("{key}={text}"),
            })
            .collect();
        writeln!(out, "X{} {} {} {}", device.name, device.nets.join(" "), device.model, params.join(" ")).unwrap();
    }
    writeln!(out, ".ends {}", cell.name).unwrap();
    out
}

fn trim(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}
