//! The one reader of `name = number` lines that every test of a simulation uses.

#![allow(dead_code)]

/// Every `name = number` line of a run, in order. The value is the first word
/// after the `=`, as the sign-off reads it, since a meas line goes on with
/// `at=` or `from=`. A line of that shape whose value is not a finite number
/// makes the whole output unreadable.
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
        let value = value.split_whitespace().next().unwrap_or("");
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
    let log =
        String::from_utf8_lossy(&run.stdout).to_string() + &String::from_utf8_lossy(&run.stderr);
    if !run.status.success() {
        return Err(format!("ngspice failed on {deck}\n{log}"));
    }
    if log.contains("Error") {
        return Err(format!("ngspice reported an error on {deck}\n{log}"));
    }
    Ok(log)
}

// One ngspice run at a time within each test binary keeps the tests within the machine's share.
static SIMULATOR: std::sync::Mutex<()> = std::sync::Mutex::new(());

pub fn project() -> &'static std::path::Path {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// An empty folder of its own for one run, under the folder of the test binary.
pub fn scratch(name: &str) -> std::path::PathBuf {
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join(env!("CARGO_CRATE_NAME"))
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The text of a deck of benches/.
pub fn bench_deck(deck: &str) -> String {
    std::fs::read_to_string(project().join("benches").join(deck)).unwrap()
}

/// Runs a deck of benches/ on a stand-in of tests/cases the way the sign-off does: a header with the
/// supply, the bench parameters, the bench form and the temperature, then the cell, then the deck without
/// its title line. A `short_form` parameter takes the place of the full form's file. Returns the run folder and the log.
pub fn simulate(
    name: &str,
    deck: &str,
    standin: &str,
    temp: f64,
    params: &[(&str, f64)],
) -> (std::path::PathBuf, String) {
    simulate_text(name, &bench_deck(deck), standin, temp, params)
}

/// As `simulate`, on the text of a deck.
pub fn simulate_text(
    name: &str,
    deck: &str,
    standin: &str,
    temp: f64,
    params: &[(&str, f64)],
) -> (std::path::PathBuf, String) {
    try_simulate_text(name, deck, standin, temp, params)
        .unwrap_or_else(|message| panic!("{name}: {message}"))
}

/// As `simulate_text`, with a failed run as an error.
pub fn try_simulate_text(
    name: &str,
    deck: &str,
    standin: &str,
    temp: f64,
    params: &[(&str, f64)],
) -> Result<(std::path::PathBuf, String), String> {
    let folder = scratch(name);
    let mut text = format!("* {name} at {temp} C\n.param vdd=1.8\n");
    for (param, value) in params {
        text += &format!(".param {param}={value:e}\n");
    }

    // the sign-off includes one of the bench forms; the full one unless the test names its own
    if !params.iter().any(|(param, _)| *param == "short_form") {
        text += &format!(".include {}\n", project().join("benches/form_full.spice").display());
    }
    text += &format!(".temp {temp}\n");
    text += &format!(
        ".include {}\n",
        project().join("tests/cases").join(standin).display()
    );
    text += deck.split_once('\n').unwrap().1;
    std::fs::write(folder.join("run.sp"), text).unwrap();

    let log = {
        let _turn = SIMULATOR
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        run_ngspice(&folder, "run.sp")
    }?;
    std::fs::write(folder.join("run.log"), &log).unwrap();
    Ok((folder, log))
}
