//! The one reader of `name = number` lines that every test of a simulation uses.

#![allow(dead_code)]

/// Every `name = number` line of a run, in order. A line of that shape whose
/// value is not a finite number makes the whole output unreadable.
pub fn parse_figures(output: &str) -> Result<Vec<(String, f64)>, String> {
    let mut figures = Vec::new();
    for line in output.lines() {
        let Some((name, value)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        let is_name = name.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_')
            && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !is_name {
            continue;
        }
        let value = value.trim();
        match value.parse::<f64>() {
            Ok(number) if number.is_finite() => figures.push((name.to_string(), number)),
            _ => return Err(format!("{name} = '{value}' is not a number")),
        }
    }
    Ok(figures)
}

/// The values printed under one name, which must be there at least once.
pub fn figure(output: &str, name: &str) -> Result<Vec<f64>, String> {
    let values: Vec<f64> = parse_figures(output)?
        .into_iter()
        .filter(|(found, _)| found == name)
        .map(|(_, value)| value)
        .collect();
    if values.is_empty() {
        return Err(format!("no line prints {name}"));
    }
    Ok(values)
}

/// Runs one deck in its folder on one thread and returns stdout and stderr. A failed run or an `Error`
/// anywhere in the output is an error, since either voids the figures; ngspice sometimes prints its errors
/// in the middle of another line.
pub fn run_ngspice(folder: &std::path::Path, deck: &str) -> Result<String, String> {
    let run = std::process::Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("ngspice: {e}"))?;
    let log = String::from_utf8_lossy(&run.stdout).to_string() + &String::from_utf8_lossy(&run.stderr);
    if !run.status.success() {
        return Err(format!("ngspice failed on {deck}\n{log}"));
    }
    if log.contains("Error") {
        return Err(format!("ngspice reported an error on {deck}\n{log}"));
    }
    Ok(log)
}
