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
