use rigpair::device::{self, TapKind};
use rigpair::geom::{nm, Rect};
use rigpair::kit::Kit;
use rigpair::prim::{self, ArraySpec, Joining, MosNets, PairSpec, Slot};
use std::collections::{BTreeMap, BTreeSet};

fn kit() -> Kit {
    Kit::load("sky130").unwrap()
}

fn pair_spec(units: usize) -> PairSpec {
    let nets = |d: &str, g: &str, s: &str| MosNets { drain: d.into(), gate: g.into(), source: s.into() };
    PairSpec {
        model: "sky130_fd_pr__nfet_01v8".into(),
        w: nm(4.0),
        l: nm(1.0),
        units,
        a: nets("D1", "G1", "S1"),
        b: nets("D2", "G2", "S2"),
        body: "VSS".into(),
        ring: TapKind::P,
    }
}

/// True when the tap shapes cover every point of a loop through the middle of the ring.
fn ring_closed(taps: &[Rect], inner: Rect, outer: Rect) -> bool {
    let half = (outer.x1 - inner.x1) / 2;
    let path = inner.grow(half);
    let covered = |x: i64, y: i64| taps.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1);
    let step = 5;
    let mut points = Vec::new();
    for x in (path.x0..=path.x1).step_by(step) {
        points.push((x, path.y0));
        points.push((x, path.y1));
    }
    for y in (path.y0..=path.y1).step_by(step) {
        points.push((path.x0, y));
        points.push((path.x1, y));
    }
    points.iter().all(|(x, y)| covered(*x, *y))
}

#[test]
fn row_pattern_is_abba_and_closes_with_ab() {
    use Slot::{A, B};
    assert_eq!(prim::row_pattern(1), vec![A, B]);
    assert_eq!(prim::row_pattern(2), vec![A, B, B, A]);
    assert_eq!(prim::row_pattern(3), vec![A, B, B, A, A, B]);
    assert_eq!(prim::row_pattern(4), vec![A, B, B, A, A, B, B, A]);
}

#[test]
fn centroid_pair_devices_share_one_centroid() {
    let kit = kit();
    for units in [2, 4, 6, 8] {
        let (_, drawn) = prim::centroid_pair(&kit, "pair", &pair_spec(units)).unwrap();
        let (ax, ay) = prim::centroid(&drawn.units, Slot::A);
        let (bx, by) = prim::centroid(&drawn.units, Slot::B);
        assert!((ax - bx).abs() < 1.0 && (ay - by).abs() < 1.0, "{units} units: A at ({ax}, {ay}), B at ({bx}, {by})");
    }
}

#[test]
fn centroid_pair_has_equal_fingers_and_dummies_at_both_ends() {
    let kit = kit();
    let (cell, drawn) = prim::centroid_pair(&kit, "pair", &pair_spec(4)).unwrap();
    let count = |slot| drawn.units.iter().filter(|(s, _)| *s == slot).count();
    assert_eq!((count(Slot::A), count(Slot::B), count(Slot::Dummy)), (4, 4, 4));

    let fingers = |drain: &str| cell.devices.iter().filter(|d| d.nets[0] == drain && !d.dummy).count();
    assert_eq!((fingers("D1"), fingers("D2")), (8, 8));
    assert_eq!(cell.devices.iter().filter(|d| d.dummy).count(), 8);
    assert!(cell.devices.iter().filter(|d| d.dummy).all(|d| d.nets.iter().all(|n| n == "VSS")));

    // each row starts and ends with a dummy
    let mut rows: BTreeMap<i64, Vec<(i64, Slot)>> = BTreeMap::new();
    for (slot, rect) in &drawn.units {
        rows.entry(rect.y0).or_default().push((rect.x0, *slot));
    }
    assert_eq!(rows.len(), 2);
    for row in rows.values_mut() {
        row.sort_by_key(|(x, _)| *x);
        assert_eq!(row.first().unwrap().1, Slot::Dummy);
        assert_eq!(row.last().unwrap().1, Slot::Dummy);
    }
}

#[test]
fn centroid_pair_refuses_an_odd_unit_count() {
    let error = prim::centroid_pair(&kit(), "pair", &pair_spec(3)).unwrap_err();
    assert!(error.0.contains("even number"), "{error}");
    assert!(prim::centroid_pair(&kit(), "pair", &pair_spec(0)).is_err());
}

#[test]
fn guard_ring_is_closed_on_tap_li1_and_met1() {
    let kit = kit();
    let (cell, drawn) = prim::centroid_pair(&kit, "pair", &pair_spec(4)).unwrap();
    let (inner, outer) = drawn.ring.unwrap();
    for layer in ["tap", "li1", "met1"] {
        let shapes: Vec<Rect> = cell.flat_on(layer).into_iter().filter(|r| outer.contains(r) && !inner.contains(r)).collect();
        assert!(ring_closed(&shapes, inner, outer), "{layer} ring is open");
    }
    // every device lies inside the ring
    for (_, unit) in &drawn.units {
        assert!(inner.contains(unit));
    }
}

#[test]
fn ring_test_sees_a_missing_side() {
    let kit = kit();
    let (cell, drawn) = prim::centroid_pair(&kit, "pair", &pair_spec(2)).unwrap();
    let (inner, outer) = drawn.ring.unwrap();
    let mut taps: Vec<Rect> = cell.flat_on("tap").into_iter().filter(|r| outer.contains(r) && !inner.contains(r)).collect();
    let left = taps.iter().position(|r| r.x1 == inner.x0).unwrap();
    taps.remove(left);
    assert!(!ring_closed(&taps, inner, outer));
}

fn array(units: usize, joining: Joining, ohms: f64) -> (rigpair::cell::Cell, prim::Drawn) {
    let kit = kit();
    let w = nm(2.85);
    let spec = ArraySpec {
        w,
        body: device::poly_length(&kit, w, ohms),
        units,
        joining,
        ends: ["A".into(), "B".into()],
        sub: "VSS".into(),
    };
    prim::resistor_array(&kit, "array", &spec).unwrap()
}

/// Resistance between two nets of a resistor netlist, by node elimination.
fn resistance(devices: &[(String, String, f64)], from: &str, to: &str) -> f64 {
    let mut nodes: BTreeSet<&str> = BTreeSet::new();
    for (a, b, _) in devices {
        nodes.insert(a);
        nodes.insert(b);
    }
    let index: BTreeMap<&str, usize> = nodes.iter().enumerate().map(|(i, n)| (*n, i)).collect();
    let n = nodes.len();
    let mut g = vec![vec![0.0; n]; n];
    for (a, b, ohms) in devices {
        let (i, j) = (index[a.as_str()], index[b.as_str()]);
        if i == j {
            continue;
        }
        g[i][i] += 1.0 / ohms;
        g[j][j] += 1.0 / ohms;
        g[i][j] -= 1.0 / ohms;
        g[j][i] -= 1.0 / ohms;
    }
    // ground `to`, drive 1 A into `from`, solve by Gaussian elimination
    let ground = index[to];
    let keep: Vec<usize> = (0..n).filter(|i| *i != ground).collect();
    let m = keep.len();
    let mut a: Vec<Vec<f64>> = keep.iter().map(|&i| keep.iter().map(|&j| g[i][j]).collect()).collect();
    let mut rhs: Vec<f64> = keep.iter().map(|&i| if i == index[from] { 1.0 } else { 0.0 }).collect();
    for col in 0..m {
        let pivot = (col..m).max_by(|x, y| a[*x][col].abs().total_cmp(&a[*y][col].abs())).unwrap();
        a.swap(col, pivot);
        rhs.swap(col, pivot);
        for row in col + 1..m {
            let factor = a[row][col] / a[col][col];
            for k in col..m {
                a[row][k] -= factor * a[col][k];
            }
            rhs[row] -= factor * rhs[col];
        }
    }
    let mut x = vec![0.0; m];
    for row in (0..m).rev() {
        let sum: f64 = (row + 1..m).map(|k| a[row][k] * x[k]).sum();
        x[row] = (rhs[row] - sum) / a[row][row];
    }
    x[keep.iter().position(|&i| i == index[from]).unwrap()]
}

fn resistors(cell: &rigpair::cell::Cell) -> Vec<(String, String, f64)> {
    let kit = kit();
    cell.devices
        .iter()
        .filter(|d| !d.dummy)
        .map(|d| {
            let l = match d.params[0].1 {
                rigpair::cell::Param::Num(v) => v,
                _ => panic!("l is not a number"),
            };
            (d.nets[0].clone(), d.nets[1].clone(), device::poly_ohms(&kit, nm(2.85), nm(l)))
        })
        .collect()
}

#[test]
fn resistor_array_has_the_units_and_series_value_asked_for() {
    let (cell, drawn) = array(4, Joining::Series, 1000.0);
    assert_eq!(cell.devices.iter().filter(|d| !d.dummy).count(), 4);
    assert_eq!(cell.devices.iter().filter(|d| d.dummy).count(), 2);
    assert_eq!(drawn.units.iter().filter(|(s, _)| *s == Slot::Dummy).count(), 2);
    let total = resistance(&resistors(&cell), "A", "B");
    assert!((total - 4000.0).abs() < 4000.0 * 0.005, "series value {total} ohms");
}

#[test]
fn resistor_array_in_parallel_divides() {
    let (cell, _) = array(4, Joining::Parallel, 1000.0);
    let total = resistance(&resistors(&cell), "A", "B");
    assert!((total - 250.0).abs() < 250.0 * 0.005, "parallel value {total} ohms");
}

#[test]
fn resistor_array_dummies_sit_at_both_ends() {
    let (_, drawn) = array(3, Joining::Series, 1000.0);
    let mut strips = drawn.units.clone();
    strips.sort_by_key(|(_, r)| r.x0);
    assert_eq!(strips.first().unwrap().0, Slot::Dummy);
    assert_eq!(strips.last().unwrap().0, Slot::Dummy);
    assert!(strips[1..strips.len() - 1].iter().all(|(s, _)| *s != Slot::Dummy));
}

#[test]
fn resistor_legs_keep_their_own_nets_and_join_a_shared_end_on_li1() {
    let kit = kit();
    let w = nm(0.35);
    let legs: Vec<[String; 2]> = ["P", "N"].iter().map(|end| ["S".to_string(), end.to_string()]).collect();
    let (cell, drawn) = prim::resistor_legs(&kit, "legs", w, nm(20.0), &legs, "VSS").unwrap();
    let live: Vec<Vec<String>> = cell.devices.iter().filter(|d| !d.dummy).map(|d| d.nets.clone()).collect();
    assert_eq!(live, vec![vec!["S".to_string(), "P".to_string(), "VSS".to_string()], vec!["S".to_string(), "N".to_string(), "VSS".to_string()]]);
    assert_eq!(cell.devices.iter().filter(|d| d.dummy).count(), 2);
    let heads: Vec<Rect> = drawn.terminals.iter().filter(|(net, layer, _)| net == "S" && layer == "li1").map(|(_, _, r)| *r).collect();
    assert_eq!(heads.len(), 2);
    let joined = heads[0].union(&heads[1]);
    assert!(cell.flat_on("li1").iter().any(|r| r.contains(&joined)), "the shared heads are not joined");
    let head = |net: &str| drawn.terminals.iter().find(|(n, _, _)| n == net).unwrap().2;
    let (p, n) = (head("P"), head("N"));
    assert!(!cell.flat_on("li1").iter().any(|r| r.intersects(&p) && r.intersects(&n)), "the far ends are shorted");
}

#[test]
fn resistor_array_refuses_a_width_that_the_kit_lacks() {
    let kit = kit();
    let spec = ArraySpec { w: nm(2.0), body: nm(1.0), units: 2, joining: Joining::Series, ends: ["A".into(), "B".into()], sub: "VSS".into() };
    let error = prim::resistor_array(&kit, "array", &spec).unwrap_err();
    assert!(error.0.contains("not a width"), "{error}");
}

// Hand calculation from the res_high_po terms at w = 2.85 um and l = 7.51 um:
// weff = 2.85 - 0.001 = 2.849, one head = 345.8312 / (2.849 + 0.1558) = 115.09 ohms,
// body = 325 * (7.51 + 0.247) / 2.849 = 884.88 ohms, 999.97 ohms in all.
#[test]
fn strip_resistance_matches_the_hand_calculation() {
    let kit = kit();
    let ohms = device::poly_ohms(&kit, nm(2.85), nm(7.51));
    assert!((ohms - 999.97).abs() < 0.05, "{ohms}");
    assert_eq!(device::poly_length(&kit, nm(2.85), 1000.0), nm(7.51));
}

#[test]
fn strip_model_name_follows_the_width() {
    let kit = kit();
    assert_eq!(device::poly_model(&kit, nm(2.85)), "sky130_fd_pr__res_high_po_2p85");
    assert_eq!(device::poly_model(&kit, nm(0.69)), "sky130_fd_pr__res_high_po_0p69");
}

#[test]
fn strips_sit_in_rpm_and_psdm_with_no_urpm() {
    let kit = kit();
    let (cell, drawn) = array(4, Joining::Series, 1000.0);
    let rpm = cell.flat_on("rpm");
    let psdm = cell.flat_on("psdm");
    for (_, strip) in &drawn.units {
        assert!(rpm.iter().any(|r| r.contains(&strip.grow(kit.rule("rpoly.rpm_enc")))), "strip {strip} is not in RPM");
        assert!(psdm.iter().any(|p| p.contains(&strip.grow(kit.rule("rpoly.implant_enc")))), "strip {strip} is not in PSDM");
    }
    assert_eq!(kit.layer("rpm").gds, (86, 20));
    assert!(!kit.layers.contains_key("urpm"));
}

#[test]
fn cut_array_stays_inside_and_on_grid() {
    let region = Rect::new(0, 0, 1003, 507);
    let cuts = device::cut_array(region, 170, 170);
    assert_eq!(cuts.len(), 3 * 1);
    for cut in cuts {
        assert!(region.contains(&cut));
        assert!(cut.x0 % 5 == 0 && cut.y0 % 5 == 0);
    }
}

#[test]
fn an_n_tap_ring_sits_in_nwell_with_its_implant() {
    let kit = kit();
    let mut spec = pair_spec(2);
    spec.model = "sky130_fd_pr__pfet_01v8".into();
    spec.body = "VDD".into();
    spec.ring = TapKind::N;
    let (cell, drawn) = prim::centroid_pair(&kit, "pmos_pair", &spec).unwrap();
    let (inner, outer) = drawn.ring.unwrap();
    let taps: Vec<Rect> = cell.flat_on("tap").into_iter().filter(|r| outer.contains(r) && !inner.contains(r)).collect();
    assert!(ring_closed(&taps, inner, outer));
    let nwell = cell.flat_on("nwell");
    let nsdm = cell.flat_on("nsdm");
    for tap in &taps {
        assert!(nwell.iter().any(|w| w.contains(&tap.grow(kit.rule("nwell.tap_enc")))), "tap {tap} not in nwell");
        assert!(nsdm.iter().any(|n| n.contains(tap)), "tap {tap} has no nsdm");
    }
    assert!(cell.flat_on("psdm").iter().all(|p| !taps.iter().any(|t| p.intersects(t))));

    // one well holds the ring and every device, so the ring is their body contact
    let well = outer.grow(kit.rule("nwell.tap_enc"));
    assert!(nwell.contains(&well));
    for (_, unit) in &drawn.units {
        assert!(well.contains(&unit.grow(kit.rule("nwell.diff_enc"))));
    }
}

#[test]
fn resistor_array_refuses_a_unit_just_shorter_than_the_extractor_accepts() {
    let kit = kit();
    let spec = |body: f64| ArraySpec { w: nm(2.85), body: nm(body), units: 2, joining: Joining::Series, ends: ["A".into(), "B".into()], sub: "VSS".into() };
    let error = prim::resistor_array(&kit, "array", &spec(0.505)).unwrap_err();
    assert!(error.0.contains("shorter than the 0.51 um"), "{error}");
    assert!(prim::resistor_array(&kit, "array", &spec(0.51)).is_ok());
}

fn row_spec(model: &str, devices: Vec<(&str, &str)>) -> prim::RowSpec {
    prim::RowSpec {
        model: model.into(),
        l: nm(0.5),
        devices: devices.into_iter().map(|(d, g)| (nm(4.0), MosNets { drain: d.into(), gate: g.into(), source: "VSS".into() })).collect(),
        body: "VSS".into(),
        ring: TapKind::P,
    }
}

#[test]
fn mirror_row_has_a_dummy_at_each_end_and_a_closed_ring() {
    let kit = kit();
    let spec = row_spec("sky130_fd_pr__nfet_01v8", vec![("OUT", "D"), ("D", "D"), ("OUT", "D")]);
    let (cell, drawn) = prim::mirror(&kit, "row", &spec).unwrap();
    let slots: Vec<Slot> = drawn.units.iter().map(|(slot, _)| *slot).collect();
    assert_eq!(slots, vec![Slot::Dummy, Slot::A, Slot::A, Slot::A, Slot::Dummy]);
    assert!(drawn.units.windows(2).all(|pair| pair[0].1.x1 < pair[1].1.x0 && pair[0].1.y0 == pair[1].1.y0));

    let live: Vec<&Vec<String>> = cell.devices.iter().filter(|d| !d.dummy).map(|d| &d.nets).collect();
    assert_eq!(live.len(), 3);
    assert_eq!(live[1], &vec!["D".to_string(), "D".into(), "VSS".into(), "VSS".into()]);
    assert!(cell.devices.iter().filter(|d| d.dummy).all(|d| d.nets.iter().all(|n| n == "VSS")));

    let (inner, outer) = drawn.ring.unwrap();
    let taps: Vec<Rect> = cell.flat_on("tap").into_iter().filter(|r| outer.contains(r) && !inner.contains(r)).collect();
    assert!(ring_closed(&taps, inner, outer));

    // one met2 track for each net on each side, all out through the ring
    let tracks: Vec<&(String, String, Rect)> = drawn.terminals.iter().filter(|(_, layer, _)| layer == "met2").collect();
    let names: BTreeSet<(&str, i64)> = tracks.iter().map(|(net, _, r)| (net.as_str(), (r.cy() > inner.cy()) as i64)).collect();
    assert_eq!(names.len(), tracks.len());
    assert!(names.contains(&("D", 0)) && names.contains(&("D", 1)) && names.contains(&("OUT", 0)));
    assert!(tracks.iter().all(|(_, _, r)| r.x0 < outer.x0 && r.x1 > outer.x1));
}

#[test]
fn lvt_rows_get_their_implant_and_others_none() {
    let kit = kit();
    let lvt = row_spec("sky130_fd_pr__pfet_01v8_lvt", vec![("A", "G")]);
    let (cell, drawn) = prim::mirror(&kit, "row", &lvt).unwrap();
    let implant = cell.flat_on("lvtn");
    assert_eq!(implant.len(), 1);
    let enclosure = kit.rule("lvtn.gate_enc");
    assert!(drawn.units.iter().all(|(_, diff)| implant[0].contains(&diff.grow(enclosure))));
    let (inner, _) = drawn.ring.unwrap();
    assert!(inner.contains(&implant[0]));

    let (cell, _) = prim::mirror(&kit, "row", &row_spec("sky130_fd_pr__pfet_01v8", vec![("A", "G")])).unwrap();
    assert!(cell.flat_on("lvtn").is_empty());
}

#[test]
fn mim_cap_lists_its_top_plate_first_and_keeps_its_enclosures() {
    let kit = kit();
    let mut cell = rigpair::cell::Cell::new("cap");
    let mim = device::mim_cap(&mut cell, &kit, 0, 0, nm(10.0), nm(10.0), ["TOP", "BOT"], "C0");
    assert_eq!(cell.devices[0].nets, vec!["TOP".to_string(), "BOT".into()]);
    assert_eq!(cell.devices[0].model, "sky130_fd_pr__cap_mim_m3_1");

    let capm = cell.flat_on("capm")[0];
    assert_eq!((capm.width(), capm.height()), (nm(10.0), nm(10.0)));
    assert!(mim.bottom.contains(&capm.grow(kit.rule("capm.met3_enc"))));
    let vias = cell.flat_on("via3");
    assert!(vias.len() > 100);
    let keep = capm.grow(-kit.rule("capm.via3_enc"));
    assert!(vias.iter().all(|via| keep.contains(via) && mim.top.contains(&via.grow(kit.rule("via3.met4_enc")))));
}

#[test]
fn an_lvt_centroid_pair_gets_one_implant_a_row() {
    let kit = kit();
    let mut spec = pair_spec(2);
    spec.model = "sky130_fd_pr__pfet_01v8_lvt".into();
    spec.ring = TapKind::N;
    let (cell, drawn) = prim::centroid_pair(&kit, "pair", &spec).unwrap();
    let implant = cell.flat_on("lvtn");
    assert_eq!(implant.len(), 2);
    assert!(drawn.units.iter().all(|(_, diff)| implant.iter().any(|r| r.contains(diff))));
    assert!(implant[0].y1 + kit.rule("lvtn.space") <= implant[1].y0 || implant[1].y1 + kit.rule("lvtn.space") <= implant[0].y0);
}

#[test]
fn isolated_wells_sit_in_deep_nwell_with_nwell_everywhere_else() {
    let kit = kit();
    let mut cell = rigpair::cell::Cell::new("wells");
    let holes = [Rect::new(0, 0, 4000, 12000), Rect::new(4900, 0, 8900, 12000)];
    let (sides, outer) = prim::isolated_wells(&mut cell, &kit, &holes).unwrap();

    let dnwell = cell.flat_on("dnwell");
    assert_eq!(dnwell.len(), 1);
    for hole in &holes {
        assert!(dnwell[0].contains(&hole.grow(kit.rule("dnwell.hole_enc"))));
    }
    assert!(outer.contains(&dnwell[0].grow(kit.rule("dnwell.nwell_enc"))));

    // n-well on every point of the frame and on none of a well
    let nwell = cell.flat_on("nwell");
    let step = 100;
    for x in (outer.x0 + 1..outer.x1).step_by(step) {
        for y in (outer.y0 + 1..outer.y1).step_by(step) {
            let in_hole = holes.iter().any(|h| h.x0 < x && x < h.x1 && h.y0 < y && y < h.y1);
            let covered = nwell.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1);
            assert_eq!(covered, !in_hole, "n-well at ({x}, {y})");
        }
    }

    // a tap bar down the strip between the wells, joined to the ring's met1
    let bar = cell.flat_on("tap").into_iter().find(|t| t.x0 > holes[0].x1 && t.x1 < holes[1].x0).expect("no tap bar");
    assert!(bar.height() >= holes[0].height());
    assert!(cell.flat_on("met1").iter().any(|m| m.x0 >= bar.x0 && m.x1 <= bar.x1 && m.y0 < sides[0].y1 && m.y1 > sides[1].y0));
}

#[test]
fn isolated_wells_refuse_too_narrow_a_strip() {
    let kit = kit();
    let mut cell = rigpair::cell::Cell::new("wells");
    let holes = [Rect::new(0, 0, 4000, 12000), Rect::new(4500, 0, 8500, 12000)];
    assert!(prim::isolated_wells(&mut cell, &kit, &holes).is_err());
}

#[test]
fn follower_rings_stay_apart_across_the_nwell() {
    let kit = kit();
    let sizes = rigpair::sizes::Sizes::read(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("designs/s2d/sky130.toml")).unwrap();
    let cells = rigpair::block::build(&kit, &sizes).unwrap();
    let cell = cells.iter().find(|c| c.name == "s2d_followers").unwrap();

    // p-taps are the taps under psdm, and none of them is in n-well
    let psdm = cell.flat_on("psdm");
    let nwell = cell.flat_on("nwell");
    let ptaps: Vec<Rect> = cell.flat_on("tap").into_iter().filter(|t| psdm.iter().any(|p| p.contains(t))).collect();
    assert!(!ptaps.is_empty());
    for tap in &ptaps {
        assert!(nwell.iter().all(|w| !w.intersects(&tap.grow(kit.rule("tap.space_nwell") - 1))), "p-tap {tap} too near n-well");
    }

    // the two rings, left and right of the middle, further apart than Magic's p-well closing reaches
    let mid = cell.bbox().unwrap().cx();
    let left = ptaps.iter().filter(|t| t.x1 <= mid).map(|t| t.x1).max().unwrap();
    let right = ptaps.iter().filter(|t| t.x0 >= mid).map(|t| t.x0).min().unwrap();
    assert!(right - left > kit.rule("pwell.merge_space"), "rings {} um apart", right - left);
    assert_eq!(cell.devices.len(), 10);
}

fn meander(units: usize) -> Vec<[String; 2]> {
    let node = |k: usize| format!("n{k}");
    (0..units).map(|k| if k % 2 == 0 { [node(k), node(k + 1)] } else { [node(k + 1), node(k)] }).collect()
}

#[test]
fn strip_rows_turn_a_string_into_the_next_row() {
    let kit = kit();
    let (w, body) = (nm(2.85), nm(7.51));
    let terminals = [("n0".to_string(), 0, 0), ("n5".to_string(), 4, 1)];
    let (cell, drawn) = prim::strip_rows(&kit, "rows", w, body, &meander(5), "VSS", &terminals, 2, false).unwrap();
    assert_eq!(cell.devices.iter().filter(|d| !d.dummy).count(), 5);

    // three units and two dummies below, two units and three dummies above
    let mut rows: BTreeMap<i64, Vec<(i64, Slot)>> = BTreeMap::new();
    for (slot, rect) in &drawn.units {
        rows.entry(rect.y0).or_default().push((rect.x0, *slot));
    }
    assert_eq!(rows.len(), 2);
    for strips in rows.values_mut() {
        strips.sort_by_key(|(x, _)| *x);
        assert_eq!(strips.first().unwrap().1, Slot::Dummy);
        assert_eq!(strips.last().unwrap().1, Slot::Dummy);
    }
    let dummies: Vec<usize> = rows.values().map(|strips| strips.iter().filter(|(_, s)| *s == Slot::Dummy).count()).collect();
    assert_eq!(dummies, vec![2, 3]);

    // the turn is one li1 shape across the gap between the rows, over the last column of units
    let (low, high) = (*rows.keys().next().unwrap(), *rows.keys().last().unwrap());
    let top_of_low = drawn.units.iter().filter(|(_, r)| r.y0 == low).map(|(_, r)| r.y1).max().unwrap();
    let turn = cell.shapes.iter().filter(|s| s.layer == "li1").find(|s| s.rect.y0 < top_of_low && s.rect.y1 > high);
    let column = rows[&low][3].0;
    assert!(turn.is_some_and(|s| s.rect.x0 >= column && s.rect.x1 <= column + w), "no turn between the rows");
}

#[test]
fn strip_rows_refuse_a_row_that_ends_at_the_bottom() {
    let kit = kit();
    let error = prim::strip_rows(&kit, "rows", nm(2.85), nm(7.51), &meander(4), "VSS", &[], 2, false).unwrap_err();
    assert!(error.0.contains("odd number"), "{error}");
}

fn matched_array(units: usize) -> Result<(rigpair::cell::Cell, prim::Drawn), rigpair::error::Error> {
    let kit = kit();
    let w = nm(2.85);
    let spec = prim::MatchedArraySpec { w, body: device::poly_length(&kit, w, 1000.0), units, a: "S1".into(), b: "S2".into(), sub: "VSS".into() };
    prim::resistor_pair(&kit, "r12", &spec)
}

#[test]
fn matched_resistors_share_one_centroid_between_dummies() {
    for units in [1, 2] {
        let (cell, drawn) = matched_array(units).unwrap();
        let (ax, ay) = prim::centroid(&drawn.units, Slot::A);
        let (bx, by) = prim::centroid(&drawn.units, Slot::B);
        if units == 2 {
            assert!((ax - bx).abs() < 1.0 && (ay - by).abs() < 1.0, "A at ({ax}, {ay}), B at ({bx}, {by})");
        }
        let mut strips = drawn.units.clone();
        strips.sort_by_key(|(_, r)| r.x0);
        assert_eq!(strips.first().unwrap().0, Slot::Dummy);
        assert_eq!(strips.last().unwrap().0, Slot::Dummy);
        for net in ["S1", "S2"] {
            let live: Vec<_> = cell.devices.iter().filter(|d| !d.dummy && d.nets[0] == net).collect();
            assert_eq!(live.len(), units, "{net}");
            assert!(live.iter().all(|d| d.nets[1] == "VSS" && d.nets[2] == "VSS"));
        }
    }
}

#[test]
fn matched_resistors_refuse_a_split_b() {
    assert!(matched_array(3).is_err());
}
