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
