// The CMFB cell's resistor array, folded into interleaved units, and the groups beside it.

use rigpair::block;
use rigpair::cell::{Cell, Device};
use rigpair::error::Error;
use rigpair::geom::{Coord, Rect};
use rigpair::kit::Kit;
use rigpair::sizes::Sizes;
use std::path::PathBuf;
use std::rc::Rc;

fn setup() -> (Kit, Sizes) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    (Kit::load("sky130").unwrap(), Sizes::read(&root.join("designs/s2d/sky130.toml")).unwrap())
}

fn with_units(sense: usize, isolation: usize) -> Sizes {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let mut text = std::fs::read_to_string(root.join("designs/s2d/sky130.toml")).unwrap();
    for (key, units) in [("cmfb_sense", sense), ("cmfb_isolation", isolation)] {
        let table = format!("[res.{key}]\nohms = 217660.0\nw = 0.35\nunits = 3\n");
        assert!(text.contains(&table), "the sizes have no {table:?}");
        text = text.replacen(&table, &table.replace("units = 3", &format!("units = {units}")), 1);
    }
    Sizes::parse(&text).unwrap()
}

fn cmfb(sizes: &Sizes) -> Result<Cell, Error> {
    let (kit, _) = setup();
    let cells = block::build(&kit, sizes)?;
    Ok(cells.into_iter().find(|cell| cell.name == "s2d_cmfb").expect("build writes s2d_cmfb"))
}

/// The groups of the core by instance name, each with its drawn box in the core's coordinates.
fn groups(cell: &Cell) -> Vec<(String, Rc<Cell>, Rect)> {
    let core = &cell.instances[0].cell;
    core.instances
        .iter()
        .map(|instance| (instance.name.clone(), instance.cell.clone(), instance.at.apply(&instance.cell.drawn_bbox().unwrap())))
        .collect()
}

/// The bottom plate of each MIM capacitor in the core, which encloses its top plate.
fn capacitors(cell: &Cell) -> Vec<Rect> {
    let core = &cell.instances[0].cell;
    let on = |layer: &str| core.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect::<Vec<Rect>>();
    let plates = on("capm");
    assert!(!plates.is_empty());
    plates.iter().map(|plate| *on("met3").iter().find(|bottom| bottom.contains(plate)).expect("a bottom plate")).collect()
}

fn group(cell: &Cell, name: &str) -> (Rc<Cell>, Rect) {
    let (_, child, bbox) = groups(cell).into_iter().find(|(known, _, _)| known == name).unwrap_or_else(|| panic!("no group {name}"));
    (child, bbox)
}

/// The live strips of the array with the centre x of each. poly_strip draws one resistor marker for each
/// device it adds, in the same order, so the two lists pair up.
fn strips(legs: &Cell) -> Vec<(Device, Coord)> {
    let markers: Vec<Rect> = legs.shapes.iter().filter(|shape| shape.layer == "polyres").map(|shape| shape.rect).collect();
    assert_eq!(markers.len(), legs.devices.len());
    legs.devices.iter().zip(markers).filter(|(device, _)| !device.dummy).map(|(device, marker)| (device.clone(), marker.cx())).collect()
}

/// The strips of the string from `far` to the sense node, in order.
fn string(strips: &[(Device, Coord)], far: &str) -> Vec<(Device, Coord)> {
    let mut net = far.to_string();
    let mut taken: Vec<(Device, Coord)> = Vec::new();
    while net != "sense" {
        let next = strips
            .iter()
            .find(|(device, _)| device.nets[..2].contains(&net) && !taken.iter().any(|(known, _)| known.name == device.name))
            .unwrap_or_else(|| panic!("the string from {far} stops at {net}"));
        net = if next.0.nets[0] == net { next.0.nets[1].clone() } else { next.0.nets[0].clone() };
        taken.push(next.clone());
    }
    taken
}

fn centroid(string: &[(Device, Coord)]) -> f64 {
    string.iter().map(|(_, x)| *x as f64).sum::<f64>() / string.len() as f64
}

#[test]
fn sense_legs_are_three_units_about_one_centroid() {
    let cell = cmfb(&setup().1).unwrap();
    let strips = strips(&group(&cell, "LEGS").0);
    assert_eq!(strips.len(), 9);
    let (outp, outn, isolation) = (string(&strips, "OUTP"), string(&strips, "OUTN"), string(&strips, "slow_in"));
    for leg in [&outp, &outn, &isolation] {
        assert_eq!(leg.len(), 3);
    }
    assert!((centroid(&outp) - centroid(&outn)).abs() < 1.0, "OUTP leg at {} nm, OUTN leg at {} nm", centroid(&outp), centroid(&outn));
    assert!((centroid(&outp) - centroid(&isolation)).abs() < 1.0, "the isolation resistor at {} nm", centroid(&isolation));
}

#[test]
fn sense_node_meets_the_first_unit_of_each_resistor_side_by_side() {
    for units in [1, 3] {
        let cell = cmfb(&with_units(units, units)).unwrap();
        let mut strips = strips(&group(&cell, "LEGS").0);
        strips.sort_by_key(|(_, x)| *x);
        let on_sense: Vec<usize> = strips.iter().enumerate().filter(|(_, (device, _))| device.nets.iter().any(|net| net == "sense")).map(|(index, _)| index).collect();
        assert_eq!(on_sense.len(), 3, "{units} units");
        assert_eq!(on_sense[2] - on_sense[0], 2, "{units} units: the sense heads at strips {on_sense:?}");
        for far in ["OUTP", "OUTN", "slow_in"] {
            let leg = string(&strips, far);
            assert!(leg.last().unwrap().0.nets.iter().any(|net| net == "sense"), "{far}");
            assert_eq!(leg.iter().filter(|(device, _)| device.nets.iter().any(|net| net == "sense")).count(), 1, "{far}");
        }
    }
}

#[test]
fn the_groups_beside_the_array_set_the_height() {
    let cell = cmfb(&setup().1).unwrap();
    let (_, legs) = group(&cell, "LEGS");
    let (_, slow) = group(&cell, "SLOWPAIR");
    // the slow capacitor stands beside the slow pair and may be the taller of the two
    let beside = capacitors(&cell).into_iter().filter(|plate| plate.y0 >= slow.y0).map(|plate| plate.y1).chain([slow.y1]).max().unwrap();
    assert!(legs.y1 < beside, "the array reaches {} um, the slow pair and its capacitor {} um", legs.y1 as f64 / 1000.0, beside as f64 / 1000.0);
}

#[test]
fn the_slow_mirror_lies_above_the_tallest_of_the_array_and_the_groups() {
    // one unit makes the array the tallest, three leave it below the groups
    for (units, array_tallest) in [(1, true), (3, false)] {
        let cell = cmfb(&with_units(units, units)).unwrap();
        let mut boxes: Vec<(String, Rect)> = groups(&cell).into_iter().map(|(name, _, bbox)| (name, bbox)).collect();
        boxes.extend(capacitors(&cell).into_iter().enumerate().map(|(index, plate)| (format!("capacitor {index}"), plate)));
        let (_, mirror) = group(&cell, "SLOWMIRROR");
        let (_, legs) = group(&cell, "LEGS");
        let below = boxes.iter().filter(|(name, _)| name != "SLOWMIRROR").map(|(_, bbox)| bbox.y1).max().unwrap();
        assert_eq!(mirror.y0, below + 2000, "{units} units");
        assert_eq!(legs.y1 == below, array_tallest, "{units} units");
        for (index, (a, first)) in boxes.iter().enumerate() {
            for (b, second) in &boxes[index + 1..] {
                assert!(!first.intersects(second), "{units} units: {a} overlaps {b}");
            }
        }
    }
}

#[test]
fn units_without_a_plan_are_refused() {
    for units in [2, 4] {
        let error = cmfb(&with_units(units, units)).unwrap_err();
        assert!(error.0.contains("one or three units"), "{units} units: {error}");
    }
}

#[test]
fn legs_and_isolation_of_unequal_units_are_refused() {
    for (sense, isolation) in [(3, 1), (1, 3)] {
        let error = cmfb(&with_units(sense, isolation)).unwrap_err();
        assert!(error.0.contains("share one array"), "{sense} and {isolation} units: {error}");
    }
}
