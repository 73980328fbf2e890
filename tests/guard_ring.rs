use rigpair::cell::Cell;
use rigpair::device::TapKind;
use rigpair::geom::{nm, Transform};
use rigpair::kit::Kit;
use rigpair::prim::{self, MosNets, RowSpec};
use rigpair::sizes::Sizes;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::rc::Rc;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::load("sky130").unwrap()
}

fn sizes() -> Sizes {
    Sizes::read(&root().join("designs/s2d/sky130.toml")).unwrap()
}

/// An empty folder for one case.
fn scratch(case: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("guard_ring").join(case);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The GDS of one of the converter's cells, as `make views` writes it.
fn converter_cell(name: &str, dir: &Path) -> PathBuf {
    let kit = kit();
    let cells = rigpair::block::build(&kit, &sizes()).unwrap();
    let cell = cells.iter().find(|cell| cell.name == name).unwrap_or_else(|| panic!("no cell {name}"));
    let path = dir.join(format!("{name}.gds"));
    rigpair::write::gds::save(&kit, cell, &path).unwrap();
    path
}

fn edit(source: &Path, target: &Path, step: &[&str]) {
    let output = Command::new("python3")
        .arg(root().join("tests/cases/guard_ring_edit.py"))
        .arg(source)
        .arg(target)
        .args(step)
        .output()
        .expect("python3 must be on the path");
    assert!(output.status.success(), "edit {step:?}: {}", String::from_utf8_lossy(&output.stderr));
}

struct Verdict {
    passed: bool,
    text: String,
}

impl Verdict {
    fn line(&self, start: &str) -> &str {
        self.text.lines().find(|line| line.starts_with(start)).unwrap_or_else(|| panic!("no line starts with '{start}':\n{}", self.text))
    }
}

fn check(args: &[&Path]) -> Verdict {
    let output = Command::new("python3").arg(root().join("rules/guard_ring.py")).args(args).output().expect("python3 must be on the path");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    Verdict { passed: output.status.success(), text }
}

fn passes(verdict: &Verdict) {
    assert!(verdict.passed, "the check failed:\n{}", verdict.text);
    assert!(!verdict.text.contains("FAIL"), "a FAIL line with a passing exit:\n{}", verdict.text);
}

fn fails(verdict: &Verdict, says: &str) {
    assert!(!verdict.passed, "the check passed:\n{}", verdict.text);
    assert!(verdict.text.contains(says), "the check failed without '{says}':\n{}", verdict.text);
}

#[test]
fn a_clean_ring_passes() {
    let dir = scratch("clean");
    let gds = converter_cell("s2d_sink_pair", &dir);
    let verdict = check(&[&gds]);
    passes(&verdict);
    assert!(verdict.line("PASS  s2d_sink_pair_core").contains("p-tap ring on VSS"), "{}", verdict.text);
}

#[test]
fn every_group_of_the_converter_has_its_ring() {
    let dir = scratch("converter");
    let verdict = check(&[&converter_cell("s2d", &dir)]);
    passes(&verdict);
    for (cell, ring) in [
        ("s2d_followers_1", "p-tap ring on X1"),
        ("s2d_followers_2", "p-tap ring on X2"),
        ("s2d_cmfb_slow_pair", "n-tap ring on VDD"),
        ("s2d_rows_core", "n-tap ring on VDD"),
        ("s2d_fold_pair_core", "n-tap ring on VDD"),
        ("s2d_rdeg_core", "p-tap ring on VSS"),
    ] {
        assert!(verdict.line(&format!("PASS  {cell} ")).contains(ring), "{cell}:\n{}", verdict.text);
    }
}

#[test]
fn a_gap_just_wider_than_the_tap_fails() {
    let kit = kit();
    let dir = scratch("gap");
    let gds = converter_cell("s2d_sink_pair", &dir);
    let width = format!("{}", (kit.rule("diff.width") + kit.grid_nm) as f64 / 1000.0);
    let cut = dir.join("cut.gds");
    edit(&gds, &cut, &["gap", "s2d_sink_pair_core", &width]);
    let verdict = check(&[&cut]);
    fails(&verdict, "no closed ring of its own (its p-tap is open)");
}

#[test]
fn contacts_must_stand_within_reach_of_every_spot_of_the_ring() {
    // The check wants a licon and an mcon within 0.5 um of every spot, so two cuts may stand 1 um apart.
    let dir = scratch("reach");
    let gds = converter_cell("s2d_sink_pair", &dir);
    for cut in ["licon", "mcon"] {
        let inside = dir.join(format!("{cut}_inside.gds"));
        edit(&gds, &inside, &["spread", "s2d_sink_pair_core", cut, "0.995"]);
        passes(&check(&[&inside]));
        let past = dir.join(format!("{cut}_past.gds"));
        edit(&gds, &past, &["spread", "s2d_sink_pair_core", cut, "1.005"]);
        fails(&check(&[&past]), &format!("no {cut} within 0.5 um of the ring"));
    }
}

#[test]
fn a_device_just_outside_its_ring_fails() {
    let dir = scratch("outside");
    let gds = converter_cell("s2d_sink_pair", &dir);
    let moved = dir.join("moved.gds");
    edit(&gds, &moved, &["outside", "s2d_sink_pair_core"]);
    let verdict = check(&[&moved]);
    fails(&verdict, "2 of 32 devices outside its p-tap ring");
}

#[test]
fn a_ring_further_out_does_not_stand_for_a_removed_inner_ring() {
    let dir = scratch("nested");
    let gds = converter_cell("s2d_sink_pair", &dir);
    let wrapped = dir.join("wrapped.gds");
    edit(&gds, &wrapped, &["outer-ring"]);
    passes(&check(&[&wrapped]));

    let bare = dir.join("bare.gds");
    edit(&wrapped, &bare, &["drop-ring", "s2d_sink_pair_core"]);
    let verdict = check(&[&bare]);
    fails(&verdict, "no closed ring of its own (no p-tap in the cell, and the p-tap ring further out does not count)");
}

#[test]
fn one_follower_without_its_ring_fails_while_the_other_passes() {
    let dir = scratch("follower");
    let gds = converter_cell("s2d_followers", &dir);
    let bare = dir.join("bare.gds");
    edit(&gds, &bare, &["drop-ring", "s2d_followers_1"]);
    let verdict = check(&[&bare]);
    assert!(!verdict.passed, "{}", verdict.text);
    assert!(verdict.line("FAIL  s2d_followers_1 ").contains("no closed ring of its own (no p-tap in the cell)"), "{}", verdict.text);
    assert!(verdict.line("PASS  s2d_followers_2 ").contains("p-tap ring on S2"), "{}", verdict.text);
}

/// A PMOS pair drawn as cmfb.rs draws the CMFB's slow pair, under a cell name and size of the converter,
/// with its well on `body` and its nets labelled.
fn pair(name: &str, size: &str, body: &str, dir: &Path) -> PathBuf {
    let kit = kit();
    let sizes = sizes();
    let mos = sizes.mos(size).unwrap();
    let nets = |drain: &str, gate: &str, source: &str| MosNets { drain: drain.into(), gate: gate.into(), source: source.into() };
    let spec = RowSpec {
        model: kit.mos_model("pfet", mos.flavor.as_deref(), mos.l).unwrap().to_string(),
        l: nm(mos.l),
        devices: vec![(nm(mos.w), nets("slow", "VOCM", "stail")), (nm(mos.w), nets("sdiode", "slow_in", "stail"))],
        body: body.into(),
        ring: TapKind::N,
    };
    let (pair, drawn) = prim::mirror(&kit, name, &spec).unwrap();
    let mut top = Cell::new("pair_on_its_own");
    top.place("PAIR", Rc::new(pair), Transform::shift(0, 0));
    for (net, layer, rect) in &drawn.terminals {
        top.pin(net, layer, *rect);
    }
    let path = dir.join(format!("{name}_{body}.gds"));
    rigpair::write::gds::save(&kit, &top, &path).unwrap();
    path
}

#[test]
fn the_slow_pair_ring_must_be_on_vdd() {
    let dir = scratch("slow_pair");
    let verdict = check(&[&pair("s2d_cmfb_slow_pair", "cmfb_slow_in", "VDD", &dir)]);
    passes(&verdict);
    assert!(verdict.line("PASS  s2d_cmfb_slow_pair ").contains("n-tap ring on VDD"), "{}", verdict.text);

    let verdict = check(&[&pair("s2d_cmfb_slow_pair", "cmfb_slow_in", "stail", &dir)]);
    fails(&verdict, "ring on stail instead of VDD");
}

#[test]
fn the_boost_pair_ring_must_be_on_its_tail() {
    let dir = scratch("boost_pair");
    let verdict = check(&[&pair("s2d_boost_pair", "boost_in", "stail", &dir)]);
    passes(&verdict);
    assert!(verdict.line("PASS  s2d_boost_pair ").contains("n-tap ring on stail"), "{}", verdict.text);

    let verdict = check(&[&pair("s2d_boost_pair", "boost_in", "VDD", &dir)]);
    fails(&verdict, "ring on VDD instead of the group's own body net");
}

#[test]
fn a_missing_file_fails() {
    let dir = scratch("missing");
    let verdict = check(&[&dir.join("absent.gds")]);
    fails(&verdict, "cannot read (no such file)");
}

#[test]
fn a_garbled_file_fails() {
    let dir = scratch("garbled");
    let gds = converter_cell("s2d_sink_pair", &dir);
    let half = dir.join("half.gds");
    edit(&gds, &half, &["garble"]);
    let verdict = check(&[&half]);
    fails(&verdict, "cannot read");
}

#[test]
fn a_device_of_no_known_type_cannot_be_judged() {
    let dir = scratch("unknown");
    let gds = converter_cell("s2d_sink_pair", &dir);
    let bare = dir.join("no_implant.gds");
    edit(&gds, &bare, &["strip-implants", "s2d_sink_pair_core"]);
    let verdict = check(&[&bare]);
    fails(&verdict, "cannot judge");
}

#[test]
fn an_unknown_kit_fails() {
    let dir = scratch("nokit");
    let gds = converter_cell("s2d_sink_pair", &dir);
    let verdict = check(&[Path::new("--kit"), Path::new("nokit"), &gds]);
    fails(&verdict, "no kit data for 'nokit'");
}
