use lef21::{LefPinDirection, LefPinUse};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn lef_pins_carry_their_use_and_direction() {
    let out = root().join("target").join("view-tests");
    let _ = std::fs::remove_dir_all(&out);
    rigpair::build_views("sky130", &root().join("designs/s2d/sky130.toml"), &out).unwrap();
    let library = lef21::LefLibrary::open(out.join("lef/s2d_sink_pair.lef")).unwrap();
    let pins = &library.macros[0].pins;
    let pin = |name: &str| pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no pin {name}"));
    assert_eq!(pin("VSS").use_, Some(LefPinUse::Ground));
    assert_eq!(pin("G1").direction, Some(LefPinDirection::Input));
    assert_eq!(pin("D1").direction, Some(LefPinDirection::Output { tristate: false }));

    let library = lef21::LefLibrary::open(out.join("lef/s2d_fold_pair.lef")).unwrap();
    let vdd = library.macros[0].pins.iter().find(|p| p.name == "VDD").unwrap();
    assert_eq!(vdd.use_, Some(LefPinUse::Power));
}

/// The modules of the crate that one source file names with `crate::`.
fn imports(text: &str) -> BTreeSet<String> {
    let mut out = BTreeSet::new();
    for (index, _) in text.match_indices("crate::") {
        let rest = &text[index + "crate::".len()..];
        let name: String = rest.chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect();
        if name.is_empty() {
            // a group such as crate::{kit, geom} names items of lib.rs itself
            out.insert("lib".to_string());
        } else {
            out.insert(name);
        }
    }
    out
}

fn module_of(path: &Path, src: &Path) -> String {
    let relative = path.strip_prefix(src).unwrap();
    let first = relative.components().next().unwrap().as_os_str().to_string_lossy().to_string();
    first.trim_end_matches(".rs").to_string()
}

#[test]
fn module_imports_run_one_way() {
    let src = root().join("src");
    let modules = ["block", "cell", "device", "error", "geom", "kit", "prim", "sizes", "write"];
    let mut graph: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    let mut stack = vec![src.clone()];
    while let Some(dir) = stack.pop() {
        for entry in std::fs::read_dir(&dir).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                stack.push(path);
                continue;
            }
            let module = module_of(&path, &src);
            if module == "lib" || module == "main" {
                continue;
            }
            let text = std::fs::read_to_string(&path).unwrap();
            let named = imports(&text);
            for name in &named {
                assert!(name == "lib" || modules.contains(&name.as_str()), "{} names crate::{name}, which is not a module", path.display());
            }
            graph.entry(module).or_default().extend(named.into_iter().filter(|n| *n != module_of(&path, &src)));
        }
    }
    for (module, named) in &graph {
        assert!(!named.contains("lib"), "{module} imports from lib.rs");
    }
    // no cycle: repeatedly remove modules that import nothing left
    let mut left = graph.clone();
    while !left.is_empty() {
        let leaves: Vec<String> = left.iter().filter(|(_, named)| named.iter().all(|n| !left.contains_key(n))).map(|(m, _)| m.clone()).collect();
        assert!(!leaves.is_empty(), "these modules import each other in a cycle: {:?}", left.keys().collect::<Vec<_>>());
        for leaf in leaves {
            left.remove(&leaf);
        }
    }
}

#[test]
fn the_import_scan_sees_a_cycle_and_a_lib_import() {
    assert!(imports("use crate::{kit, geom};").contains("lib"));
    assert!(imports("use crate::Error;").contains("Error"));
    assert_eq!(imports("use crate::kit::Kit;\nlet x = crate::geom::nm(1.0);"), ["geom", "kit"].iter().map(|s| s.to_string()).collect());
}

const JUNCTIONS: [&str; 4] = ["ad", "as", "pd", "ps"];

/// The MOS lines of a SPICE view that lack a junction area or perimeter, each with what it lacks. A MOS
/// line is an instance whose model is a kit nfet or pfet.
fn mos_without_junctions(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    for line in text.lines().filter(|line| line.starts_with('X') || line.starts_with('x')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(model) = words.iter().position(|word| word.starts_with("sky130_fd_pr__nfet") || word.starts_with("sky130_fd_pr__pfet")) else {
            continue;
        };
        let keys: BTreeSet<&str> = words[model + 1..].iter().filter_map(|word| word.split_once('=')).map(|(key, _)| key).collect();
        let missing: Vec<&str> = JUNCTIONS.iter().copied().filter(|key| !keys.contains(key)).collect();
        if !missing.is_empty() {
            out.push(format!("{line} (no {})", missing.join(", ")));
        }
    }
    out
}

#[test]
fn every_mos_line_of_every_view_carries_its_junctions() {
    let out = root().join("target").join("view-tests-junctions");
    let _ = std::fs::remove_dir_all(&out);
    rigpair::build_views("sky130", &root().join("designs/s2d/sky130.toml"), &out).unwrap();
    let mut mos_lines = 0;
    for folder in [out.join("spice"), root().join("views/sky130/spice")] {
        let mut files = 0;
        for entry in std::fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap();
            let bare = mos_without_junctions(&text);
            assert!(bare.is_empty(), "{}: {} MOS lines without junctions, first {}", path.display(), bare.len(), bare[0]);
            mos_lines += text.lines().filter(|line| line.contains("sky130_fd_pr__nfet") || line.contains("sky130_fd_pr__pfet")).count();
            files += 1;
        }
        assert!(files >= 10, "{} holds {files} views", folder.display());
    }
    assert!(mos_lines > 1000, "only {mos_lines} MOS lines read");
}

#[test]
fn the_junction_scan_sees_a_bare_line_and_a_missing_perimeter() {
    let whole = "XM0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58\n";
    assert!(mos_without_junctions(whole).is_empty());
    let bare = "XM0 d g s b sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5\n";
    assert_eq!(mos_without_junctions(bare).len(), 1);
    let no_ps = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58\n";
    let found = mos_without_junctions(no_ps);
    assert_eq!(found.len(), 1);
    assert!(found[0].ends_with("(no ps)"), "{}", found[0]);
    // a resistor or capacitor line needs none
    assert!(mos_without_junctions("XR0 a b VSS sky130_fd_pr__res_high_po_2p85 l=7.51\n").is_empty());
    // a key that only ends in ad does not count
    let lookalike = "XM0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 load=1 as=1 pd=1 ps=1\n";
    assert_eq!(mos_without_junctions(lookalike).len(), 1);
}
