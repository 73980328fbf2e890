use crate::cell::{Cell, Param};
use std::fmt::Write;

/// The cell's netlist for LVS. A cell of kit devices is one flat subcircuit. A cell that places parts as
/// subcircuits has one X line for each, and every part's own subcircuit comes first, so that the file stands
/// alone.
pub fn subckt(cell: &Cell, source: &str) -> String {
    let mut out = super::banner("*", source);
    let mut written: Vec<String> = Vec::new();
    for part in parts(cell) {
        if !written.contains(&part.name) {
            body(&mut out, part);
            written.push(part.name.clone());
        }
    }
    body(&mut out, cell);
    out
}

/// Every cell below this one that a netlist names as a subcircuit, children before parents.
fn parts(cell: &Cell) -> Vec<&Cell> {
    let mut out = Vec::new();
    for instance in cell.instances.iter().filter(|instance| instance.subcircuit) {
        out.extend(parts(&instance.cell));
        out.push(instance.cell.as_ref());
    }
    out
}

fn body(out: &mut String, cell: &Cell) {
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
    for instance in cell.instances.iter().filter(|instance| instance.subcircuit) {
        writeln!(out, "X{} {} {}", instance.name, instance.nets.join(" "), instance.cell.name).unwrap();
    }
    writeln!(out, ".ends {}", cell.name).unwrap();
}

fn trim(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}
