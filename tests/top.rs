// The converter's top cell: one subcircuit instance of each part on the nets of its placement, a pin for
// every port, and a label on every net that the benches probe.

use rigpair::block::s2d;
use rigpair::cell::{Cell, Device, Port, Role};
use rigpair::geom::{Rect, Transform};
use rigpair::kit::Kit;
use rigpair::sizes::Sizes;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::rc::Rc;
use std::sync::OnceLock;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The converter's SPICE and LEF as `build` renders them, built once for all tests.
fn views() -> &'static (String, String) {
    static VIEWS: OnceLock<(String, String)> = OnceLock::new();
    VIEWS.get_or_init(|| {
        let (_, views) = rigpair::render("sky130", &root().join("designs/s2d/sky130.toml")).unwrap();
        let top = views.into_iter().find(|view| view.cell.name == "s2d").expect("no s2d view");
        (top.spice, top.lef.expect("s2d has no LEF"))
    })
}

fn converter() -> Cell {
    let kit = Kit::load("sky130").unwrap();
    let sizes = Sizes::read(&root().join("designs/s2d/sky130.toml")).unwrap();
    let cells = rigpair::block::build(&kit, &sizes).unwrap();
    cells.into_iter().find(|cell| cell.name == "s2d").expect("no s2d cell")
}

/// Each subcircuit of a netlist: its ports, and its X lines as (instance, nets, cell).
fn subcircuits(text: &str) -> BTreeMap<String, (Vec<String>, Vec<(String, Vec<String>, String)>)> {
    let mut out: BTreeMap<String, (Vec<String>, Vec<(String, Vec<String>, String)>)> = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&".subckt") => {
                let name = words[1].to_string();
                assert!(!out.contains_key(&name), "subcircuit {name} is written twice");
                out.insert(name.clone(), (words[2..].iter().map(|w| w.to_string()).collect(), Vec::new()));
                current = Some(name);
            }
            Some(&".ends") => current = None,
            Some(word) if word.starts_with('X') => {
                let name = current.clone().expect("an X line outside a subcircuit");
                let cell = words.last().unwrap().to_string();
                if out.contains_key(&cell) {
                    let nets = words[1..words.len() - 1].iter().map(|w| w.to_string()).collect();
                    out.get_mut(&name).unwrap().1.push((word.to_string(), nets, cell));
                }
            }
            _ => {}
        }
    }
    out
}

#[test]
fn the_netlist_places_each_part_once_on_its_nets() {
    let (spice, _) = views();
    assert!(!spice.contains(" m="), "a multiplier in the converter's netlist");
    let subs = subcircuits(spice);
    let (ports, instances) = &subs["s2d"];
    let wanted: Vec<String> = s2d::ports().iter().map(|port| port.name.clone()).collect();
    assert_eq!(ports, &wanted);

    let placements = s2d::placements();
    assert_eq!(instances.len(), placements.len(), "{instances:?}");
    for placement in &placements {
        let found: Vec<&(String, Vec<String>, String)> = instances.iter().filter(|(name, _, _)| *name == format!("X{}", placement.instance)).collect();
        assert_eq!(found.len(), 1, "{}: {found:?}", placement.instance);
        let (_, nets, cell) = found[0];
        // every port of the part on the net that its placement gives it, and no other
        let order = &subs[cell].0;
        assert_eq!(nets.len(), order.len(), "{}", placement.instance);
        assert_eq!(placement.nets.len(), order.len(), "{}", placement.instance);
        for (port, net) in order.iter().zip(nets) {
            let given: Vec<&String> = placement.nets.iter().filter(|(p, _)| p == port).map(|(_, n)| n).collect();
            assert_eq!(given, [net], "{}: {port}", placement.instance);
        }
    }
    // every part's own subcircuit is in the file, before the converter
    let position = |name: &str| spice.find(&format!(".subckt {name} ")).unwrap_or_else(|| panic!("no subcircuit {name}"));
    for (_, _, cell) in instances {
        assert!(position(cell) < position("s2d"), "{cell} comes after s2d");
    }
}

#[test]
fn every_port_has_a_pin_and_the_lef_gives_its_role() {
    let top = converter();
    for port in s2d::ports() {
        assert!(top.pins.iter().any(|pin| pin.net == port.name), "port {} has no pin", port.name);
    }
    let (_, lef) = views();
    let path = root().join("target").join("top-tests");
    std::fs::create_dir_all(&path).unwrap();
    let file = path.join("s2d.lef");
    std::fs::write(&file, lef).unwrap();
    let library = lef21::LefLibrary::open(&file).unwrap();
    let pins = &library.macros[0].pins;
    for port in s2d::ports() {
        let pin = pins.iter().find(|pin| pin.name == port.name).unwrap_or_else(|| panic!("no LEF pin {}", port.name));
        let (direction, use_) = match port.role {
            Role::Power => (lef21::LefPinDirection::Inout, lef21::LefPinUse::Power),
            Role::Ground => (lef21::LefPinDirection::Inout, lef21::LefPinUse::Ground),
            Role::Code => (lef21::LefPinDirection::Input, lef21::LefPinUse::Signal),
            Role::Input => (lef21::LefPinDirection::Input, lef21::LefPinUse::Analog),
            Role::Output => (lef21::LefPinDirection::Output { tristate: false }, lef21::LefPinUse::Analog),
            Role::InOut => (lef21::LefPinDirection::Inout, lef21::LefPinUse::Analog),
        };
        assert_eq!(pin.direction, Some(direction), "{}", port.name);
        assert_eq!(pin.use_, Some(use_), "{}", port.name);
    }
}

/// The nets that the benches probe by name, the bias levels and the levels between the drivers and the rows.
fn probed() -> Vec<String> {
    let mut out: Vec<String> =
        ["X1", "X2", "F1", "F2", "ota1_out", "ota2_out", "bias_vpr", "bias_vbp", "bias_v12", "boost1_out", "boost2_out", "cmfb_fast", "cmfb_slow"]
            .iter()
            .map(|net| net.to_string())
            .collect();
    out.extend(s2d::levels().iter().map(|level| s2d::level_net(level)));
    out
}

/// The labels of the top cell that sit on metal of their layer.
fn on_metal(top: &Cell) -> Vec<String> {
    let shapes = top.flat_shapes();
    top.labels
        .iter()
        .filter(|label| {
            let (x, y) = (label.rect.cx(), label.rect.cy());
            shapes.iter().any(|shape| shape.layer == label.layer && Rect::new(x, y, x + 1, y + 1).intersects(&shape.rect))
        })
        .map(|label| label.net.clone())
        .collect()
}

#[test]
fn every_probed_net_is_labelled_on_metal() {
    let top = converter();
    let labelled = on_metal(&top);
    let probed = probed();
    assert_eq!(probed.len(), 13 + 28);
    for net in probed {
        assert!(labelled.contains(&net), "{net} is not labelled on metal");
    }
}

#[test]
fn a_label_beside_its_metal_is_not_counted() {
    let mut top = converter();
    let label = top.labels.iter_mut().find(|label| label.net == "boost1_out").expect("no boost1_out label");
    label.rect = label.rect.translate(0, -1_000_000);
    assert!(!on_metal(&top).contains(&"boost1_out".to_string()));
}

fn child(name: &str, ports: &[&str]) -> Rc<Cell> {
    let mut cell = Cell::new(name);
    cell.ports = ports.iter().map(|port| Port::new(port, Role::InOut)).collect();
    cell.device(Device { name: "R0".into(), model: "res".into(), nets: vec!["A".into(), "B".into(), "VSS".into()], params: Vec::new(), dummy: false });
    Rc::new(cell)
}

#[test]
fn a_part_placed_twice_is_written_once_before_its_instances() {
    let part = child("half", &["A", "B", "VSS"]);
    let mut top = Cell::new("whole");
    top.ports = ["IN", "OUT", "VSS"].iter().map(|port| Port::new(port, Role::InOut)).collect();
    top.instance("H1", part.clone(), Transform::default(), &[("A", "IN"), ("B", "mid"), ("VSS", "VSS")]).unwrap();
    top.instance("H2", part, Transform::default(), &[("B", "OUT"), ("A", "mid"), ("VSS", "VSS")]).unwrap();
    let text = rigpair::write::spice::subckt(&top, "test");
    let body: Vec<&str> = text.lines().skip(1).collect();
    assert_eq!(
        body,
        [".subckt half A B VSS", "XR0 A B VSS res ", ".ends half", ".subckt whole IN OUT VSS", "XH1 IN mid VSS half", "XH2 mid OUT VSS half", ".ends whole"]
    );
}

#[test]
fn an_instance_must_name_a_net_for_every_port_once() {
    let part = child("half", &["A", "B", "VSS"]);
    let mut top = Cell::new("whole");
    let at = Transform::default();
    let open = top.instance("H1", part.clone(), at, &[("A", "IN"), ("VSS", "VSS")]);
    assert!(open.unwrap_err().0.contains("port B of H1"));
    let twice = top.instance("H1", part.clone(), at, &[("A", "IN"), ("B", "OUT"), ("B", "mid"), ("VSS", "VSS")]);
    assert!(twice.unwrap_err().0.contains("given 2 nets"));
    let unknown = top.instance("H1", part.clone(), at, &[("A", "IN"), ("B", "OUT"), ("C", "mid"), ("VSS", "VSS")]);
    assert!(unknown.unwrap_err().0.contains("no port C"));
    let empty = top.instance("H1", part.clone(), at, &[("A", ""), ("B", "OUT"), ("VSS", "VSS")]);
    assert!(empty.unwrap_err().0.contains("empty net"));
    top.instance("H1", part.clone(), at, &[("A", "IN"), ("B", "OUT"), ("VSS", "VSS")]).unwrap();
    let again = top.instance("H1", part, at, &[("A", "IN"), ("B", "OUT"), ("VSS", "VSS")]);
    assert!(again.unwrap_err().0.contains("placed twice"));
    assert_eq!(top.instances.len(), 1);
}
