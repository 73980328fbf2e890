use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A fresh output folder under target/, removed before the run.
fn scratch(name: &str) -> PathBuf {
    let dir = root().join("target").join("cli-tests").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn rigpair(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_rigpair")).args(args).current_dir(root()).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn build(kit: &str, sizes: Option<&str>, out: &Path) -> (bool, String) {
    let out = out.to_str().unwrap();
    let mut args = vec!["build", "--kit", kit, "--out", out];
    if let Some(sizes) = sizes {
        args.extend(["--sizes", sizes]);
    }
    rigpair(&args)
}

#[test]
fn builds_every_view_of_every_cell() {
    let out = scratch("good");
    let (ok, stderr) = build("sky130", None, &out);
    assert!(ok, "{stderr}");
    let exists = |path: PathBuf| path.metadata().map(|m| m.len() > 0).unwrap_or(false);
    for cell in rigpair::block::CELLS {
        assert!(exists(out.join("spice").join(format!("{cell}.spice"))), "{cell}: no SPICE view");
        for (sub, ext) in [("gds", "gds"), ("lef", "lef")] {
            let path = out.join(sub).join(format!("{cell}.{ext}"));
            assert!(exists(path.clone()), "{}", path.display());
        }
    }
}

#[test]
fn an_unknown_kit_fails_and_writes_nothing() {
    let out = scratch("nokit");
    let (ok, stderr) = build("nokit", Some("designs/s2d/sky130.toml"), &out);
    assert!(!ok);
    assert!(stderr.contains("unknown kit 'nokit'"), "{stderr}");
    assert!(!out.exists());
}

#[test]
fn a_missing_sizes_file_fails_and_writes_nothing() {
    let out = scratch("missing");
    let (ok, stderr) = build("sky130", Some("tests/cases/no_such_sizes.toml"), &out);
    assert!(!ok);
    assert!(stderr.contains("no_such_sizes.toml"), "{stderr}");
    assert!(!out.exists());
}

#[test]
fn a_garbled_sizes_file_fails_and_writes_nothing() {
    for (case, says) in [
        ("garbled_sizes.toml", "garbled_sizes.toml"),
        ("zero_ohms_sizes.toml", "rdeg.ohms must be a positive number"),
        ("unknown_key_sizes.toml", "fingers"),
    ] {
        let out = scratch(case);
        let (ok, stderr) = build("sky130", Some(&format!("tests/cases/{case}")), &out);
        assert!(!ok, "{case} was accepted");
        assert!(stderr.contains(says), "{case}: {stderr}");
        assert!(!out.exists(), "{case} left output behind");
    }
}

#[test]
fn sizes_of_another_kit_are_refused() {
    let kit = rigpair::kit::Kit::load("sky130").unwrap();
    let mut sizes = rigpair::sizes::Sizes::read(&root().join("designs/s2d/sky130.toml")).unwrap();
    sizes.kit = "nokit".into();
    let error = rigpair::block::build(&kit, &sizes).err().unwrap();
    assert!(error.0.contains("'nokit'"), "{error}");
}

#[test]
fn a_bad_command_line_fails() {
    assert!(!rigpair(&[]).0);
    assert!(!rigpair(&["draw", "--kit", "sky130"]).0);
    assert!(!rigpair(&["build", "--kit"]).0);
    assert!(!rigpair(&["build", "--kit", "sky130", "--colour", "red"]).0);
}
