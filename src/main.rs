use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: rigpair build --kit KIT [--sizes FILE] --out DIR\n\
  Writes gds/, spice/ and lef/ views of every cell under DIR. The sizes default to designs/s2d/KIT.toml.";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("rigpair: {message}");
            ExitCode::from(2)
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let (command, rest) = args.split_first().ok_or(USAGE)?;
    if command != "build" {
        return Err(format!("unknown command '{command}'\n{USAGE}"));
    }
    let mut kit = None;
    let mut sizes = None;
    let mut out = None;
    let mut words = rest.iter();
    while let Some(flag) = words.next() {
        let value = words.next().ok_or_else(|| format!("{flag} needs a value\n{USAGE}"))?;
        match flag.as_str() {
            "--kit" => kit = Some(value.clone()),
            "--sizes" => sizes = Some(PathBuf::from(value)),
            "--out" => out = Some(PathBuf::from(value)),
            _ => return Err(format!("unknown option '{flag}'\n{USAGE}")),
        }
    }
    let kit = kit.ok_or(USAGE)?;
    let out = out.ok_or(USAGE)?;
    let sizes = sizes.unwrap_or_else(|| PathBuf::from(format!("designs/s2d/{kit}.toml")));
    let written = rigpair::build_views(&kit, &sizes, &out).map_err(|e| e.to_string())?;
    println!("rigpair: wrote {} to {}", written.join(", "), out.display());
    Ok(())
}
