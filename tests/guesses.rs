// benches/guesses.py fails a bench run whose starting guesses name a net that the netlist lacks, or whose
// operating point came from ngspice's transient fallback.

use std::fs;
use std::path::Path;
use std::process::{Command, Output};

mod common;
use common::{project, run_ngspice, scratch};

fn guesses(folder: &Path) -> Output {
    Command::new("python3")
        .arg(project().join("benches/guesses.py"))
        .env("SIGNOFF_DIR", folder)
        .output()
        .expect("python3 must be on the path")
}

fn assert_refused(run: &Output, case: &str, reason: &str) {
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "{case} passed");
    assert!(stderr.contains(reason), "{case} failed for another reason: {stderr}");
}

/// A divider in a subcircuit with guesses on the named nets, run in ngspice the way a bench runs.
fn run_with_guesses(name: &str, nets: &[&str]) -> std::path::PathBuf {
    let folder = scratch(name);
    let mut deck = String::from("* guesses on a divider\nv1 a 0 1\nxdut a div\n.subckt div top\nr1 top mid 1k\nr2 mid 0 1k\n.ends div\n");
    for net in nets {
        deck += &format!(".nodeset v({net})=0.5\n");
    }
    deck += ".control\nop\nprint v(xdut.mid)\n.endc\n.end\n";
    fs::write(folder.join("run.sp"), deck).unwrap();
    let log = run_ngspice(&folder, "run.sp").unwrap();
    fs::write(folder.join("run.log"), log).unwrap();
    folder
}

#[test]
fn passes_guesses_on_nets_that_exist() {
    let run = guesses(&run_with_guesses("guesses_present", &["xdut.mid"]));
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert!(run.stdout.is_empty());
}

#[test]
fn refuses_a_guess_on_a_net_that_the_netlist_lacks() {
    // ngspice itself goes on and exits 0
    let folder = run_with_guesses("guesses_missing", &["xdut.mid", "xdut.gone"]);
    assert!(fs::read_to_string(folder.join("run.log")).unwrap().contains("v(xdut.mid) = 5"));
    assert_refused(&guesses(&folder), "a guess on xdut.gone", "xdut.gone");
}

#[test]
fn refuses_a_missing_an_empty_and_a_foreign_log() {
    let folder = scratch("guesses_no_log");
    assert_refused(&guesses(&folder), "no log", "cannot read");
    fs::write(folder.join("run.log"), "").unwrap();
    assert_refused(&guesses(&folder), "an empty log", "holds no ngspice run");
    fs::write(folder.join("run.log"), "headroom level low\n").unwrap();
    assert_refused(&guesses(&folder), "a log of no run", "holds no ngspice run");
    let run = Command::new("python3").arg(project().join("benches/guesses.py")).env_remove("SIGNOFF_DIR").output().unwrap();
    assert!(!run.status.success());
}

#[test]
fn refuses_an_operating_point_from_the_transient_fallback() {
    // ngspice prints these two lines when gmin and source stepping fail and the fallback takes over
    let folder = run_with_guesses("guesses_fallback", &["xdut.mid"]);
    let log = fs::read_to_string(folder.join("run.log")).unwrap();
    let fallback = log.replacen("Circuit:", "Transient op started\nTransient op finished successfully\nCircuit:", 1);
    assert_ne!(fallback, log);
    fs::write(folder.join("run.log"), fallback).unwrap();
    assert_refused(&guesses(&folder), "a transient fallback", "transient fallback");
}
