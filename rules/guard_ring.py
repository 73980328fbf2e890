"""Guard-ring check of a rigpair GDS: every matched group needs a closed ring of its own."""

import argparse
import os
import sys
import tomllib

try:
    import klayout.db as db
except ImportError:
    print("FAIL  guard_ring: the klayout module is missing, so no ring was judged")
    sys.exit(1)

HERE = os.path.dirname(os.path.abspath(__file__))
KITS = os.path.join(HERE, "..", "kits")

# Cells whose PMOS sit in an n-well of their own, tied to the pair's tail. Every other PMOS group has its ring
# on VDD, so a cell that moves into or out of this list changes what the check asks of it.
OWN_WELL = {"s2d_boost_pair"}

SUPPLY = {"p": "VSS", "n": "VDD"}
TAP_NAME = {"p": "p-tap", "n": "n-tap"}

# Every spot of a ring must lie within this distance of a contact and of an mcon, in um.
CONTACT_REACH = 0.5

LAYERS = ["diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4",
          "via4", "met5", "nsdm", "psdm", "nwell", "dnwell", "polyres", "capm"]
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]


class Unreadable(Exception):
    pass


def kit_layers(kit):
    path = os.path.join(KITS, f"{kit}.toml")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"no kit data for '{kit}' ({error})")
    layers = data.get("layers", {})
    missing = [name for name in LAYERS if name not in layers]
    if missing:
        raise Unreadable(f"kit '{kit}' has no layer {', '.join(missing)}")
    return layers


def holes_of(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def enclosing(shapes, devices):
    """The polygon of `shapes` whose holes hold the most of `devices`, with that count."""
    best, best_count = None, -1
    for polygon in shapes.each():
        if polygon.holes() == 0:
            continue
        count = devices.inside(holes_of(polygon)).count()
        if count > best_count:
            best, best_count = polygon, count
    return best, best_count


def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


class Layout:
    def __init__(self, path, layers):
        if not os.path.isfile(path):
            raise Unreadable("no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise Unreadable(str(error).splitlines()[0])
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{len(tops)} top cells, where one is needed")
        self.top = tops[0]
        self.index = {name: self.layout.find_layer(*spec["gds"]) for name, spec in layers.items() if name in LAYERS}
        self.labels = {name: self.layout.find_layer(*layers[name]["label"]) for name in METALS if "label" in layers[name]}

        # one flat copy for the connectivity and the wells
        self.flat_layout = self.layout.dup()
        flat_top = self.flat_layout.cell(self.top.name)
        flat_top.flatten(-1, True)
        self.flat_top = flat_top
        self.flat = {name: self.flat_region(name) for name in LAYERS}
        self.ptap = self.flat["tap"] & self.flat["psdm"]
        self.ntap = self.flat["tap"] & self.flat["nsdm"]
        self.all_devices = (self.flat["poly"] & self.flat["diff"]) + (self.flat["poly"] & self.flat["polyres"])
        self.connect()

    def flat_region(self, name):
        if self.index[name] is None:
            return db.Region()
        return db.Region(self.flat_top.begin_shapes_rec(self.index[name])).merged()

    def connect(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat_layout, self.flat_top, []))
        made = {}
        for name in LAYERS:
            index = self.index[name]
            made[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

        # Sources and drains stand apart from their gates, resistor heads from their bodies, and a via3 on a
        # MIM's top plate joins the plate, not the met3 under it.
        sd = made["diff"] - made["poly"]
        conductor_poly = made["poly"] - made["polyres"]
        via3_plate = made["via3"] & made["capm"]
        via3 = made["via3"] - made["capm"]
        for region, name in [(sd, "sd"), (conductor_poly, "conductor_poly"), (via3_plate, "via3_plate"), (via3, "via3_wire")]:
            l2n.register(region, name)
        chain = [(made["tap"], made["licon"]), (sd, made["licon"]), (conductor_poly, made["licon"]), (made["licon"], made["li1"]),
                 (made["li1"], made["mcon"]), (made["mcon"], made["met1"]), (made["met1"], made["via1"]), (made["via1"], made["met2"]),
                 (made["met2"], made["via2"]), (made["via2"], made["met3"]), (made["met3"], via3), (via3, made["met4"]),
                 (made["capm"], via3_plate), (via3_plate, made["met4"]), (made["met4"], made["via4"]), (made["via4"], made["met5"])]
        for layer in LAYERS + ["sd", "conductor_poly", "via3_plate", "via3_wire"]:
            l2n.connect(l2n.layer_by_name(layer))
        for lower, upper in chain:
            l2n.connect(lower, upper)
        for metal, index in self.labels.items():
            if index is None:
                continue
            text = l2n.make_text_layer(index, f"{metal}_label")
            l2n.connect(made[metal], text)
        l2n.extract_netlist()
        self.l2n = l2n
        self.made = made
        self.sd_flat = (self.flat["diff"] - self.flat["poly"]).merged()

    def net(self, layer, polygon):
        return self.l2n.probe_net(layer, inner_point(polygon))

    def placements(self):
        """Every placement of every cell, as (cell, transformation to the top)."""
        out = []

        def walk(cell, trans):
            out.append((cell, trans))
            for instance in cell.each_inst():
                child = instance.cell
                for member in instance.cell_inst.each_cplx_trans():
                    walk(child, trans * member)

        walk(self.top, db.ICplxTrans())
        return out

    def own(self, cell, name, trans):
        index = self.index[name]
        if index is None:
            return db.Region()
        return db.Region(cell.shapes(index)).transformed(trans).merged()


def names(net):
    if net is None:
        return set()
    return {part for part in net.name.split(",") if part} if net.name else set()


def describe(net):
    if net is None:
        return "no net"
    label = ",".join(sorted(names(net)))
    return label if label else f"an unlabelled net ({net.expanded_name()})"


def same(a, b):
    return a is not None and b is not None and a.cluster_id == b.cluster_id


def classify(layout, cell, trans):
    """Devices of a placed cell by kind, or the reason that they cannot be judged."""
    poly, diff = layout.own(cell, "poly", trans), layout.own(cell, "diff", trans)
    gates = poly & diff
    resistors = poly & layout.own(cell, "polyres", trans)
    kinds = {}
    for gate in gates.each():
        single = db.Region(gate)
        p_type = not (single & layout.flat["psdm"]).is_empty()
        n_type = not (single & layout.flat["nsdm"]).is_empty()
        if p_type == n_type:
            spot = gate.bbox().to_dtype(layout.layout.dbu).center()
            return None, f"cannot judge: a gate at ({spot.x:.3f}, {spot.y:.3f}) has {'both implants' if p_type else 'no implant'}"
        if n_type:
            kind = "nmos_isolated" if not single.inside(layout.flat["dnwell"]).is_empty() else "nmos"
        else:
            kind = "pmos"
        kinds.setdefault(kind, db.Region()).insert(gate)
    for body in resistors.each():
        single = db.Region(body)
        if not (single & layout.flat["nwell"]).is_empty():
            return None, "cannot judge: a resistor body over n-well"
        kinds.setdefault("resistor", db.Region()).insert(body)
    return kinds, None


def requirements(cell_name, kinds):
    """Ring type, net rule and devices for each ring the cell needs, or the reason it cannot be judged."""
    if cell_name in OWN_WELL and "pmos" not in kinds:
        return None, "cannot judge: listed as a PMOS pair in a well of its own, and it holds no PMOS"
    if "nmos_isolated" in kinds and ("nmos" in kinds or "resistor" in kinds):
        return None, "cannot judge: NMOS in an isolated p-well and on the substrate in one cell"
    out = []
    p_devices = db.Region()
    for kind in ["nmos", "resistor"]:
        if kind in kinds:
            p_devices += kinds[kind]
    if not p_devices.is_empty():
        label = "+".join(kind for kind in ["nmos", "resistor"] if kind in kinds)
        out.append(("p", "supply", p_devices, label))
    if "nmos_isolated" in kinds:
        out.append(("p", "body", kinds["nmos_isolated"], "nmos in isolated p-well"))
    if "pmos" in kinds:
        if cell_name in OWN_WELL:
            out.append(("n", "body", kinds["pmos"], "pmos in a well of its own"))
        else:
            out.append(("n", "supply", kinds["pmos"], "pmos"))
    return out, None


def judge_ring(layout, cell, trans, tap_type, rule, devices):
    """Problems of one ring, or an empty list and the ring's net."""
    dbu = layout.layout.dbu
    implant = layout.flat["psdm"] if tap_type == "p" else layout.flat["nsdm"]
    own_tap = (layout.own(cell, "tap", trans) & implant).merged()
    kind = TAP_NAME[tap_type]
    total = devices.count()
    further = enclosing(layout.ptap if tap_type == "p" else layout.ntap, devices)[1] == total
    note = f", and the {kind} ring further out does not count" if further else ""
    if own_tap.is_empty():
        return [f"no closed ring of its own (no {kind} in the cell{note})"], None
    ring, held = enclosing(own_tap, devices)
    if ring is None:
        return [f"no closed ring of its own (its {kind} is open{note})"], None
    if held < total:
        return [f"{total - held} of {total} devices outside its {kind} ring"], None
    problems = []
    holes = holes_of(ring)
    others = (layout.all_devices - devices).inside(holes)
    if not others.is_empty():
        problems.append(f"its ring also holds {others.count()} devices of other groups")

    band = db.Region(ring)
    for metal in ["li1", "met1"]:
        if enclosing((layout.flat[metal] & band).merged(), devices)[1] < total:
            problems.append(f"{metal} over the ring is not closed")
    reach = int(round(CONTACT_REACH / dbu))
    for cut in ["licon", "mcon"]:
        bare = band - (layout.flat[cut] & band).sized(reach)
        if not bare.is_empty():
            spot = bare.bbox().to_dtype(dbu).center()
            problems.append(f"no {cut} within {CONTACT_REACH} um of the ring near ({spot.x:.3f}, {spot.y:.3f})")

    net = layout.net(layout.made["tap"], ring)
    if net is None:
        problems.append("its ring is on no net")
        return problems, None
    if rule == "supply":
        if SUPPLY[tap_type] not in names(net):
            problems.append(f"ring on {describe(net)} instead of {SUPPLY[tap_type]}")
    else:
        if names(net) & set(SUPPLY.values()):
            problems.append(f"ring on {describe(net)} instead of the group's own body net")
        else:
            untied = 0
            sd_layer = layout.l2n.layer_by_name("sd")
            for gate in devices.each():
                terminals = [layout.net(sd_layer, sd) for sd in layout.sd_flat.interacting(db.Region(gate)).each()]
                if not any(same(net, other) for other in terminals):
                    untied += 1
            if untied:
                problems.append(f"ring on {describe(net)}, which {untied} of {total} devices do not touch")
    return problems, net


def judge_isolation(layout, devices):
    ring, held = enclosing(layout.ntap, devices)
    if ring is None or held < devices.count():
        return "not inside a closed n-tap ring"
    net = layout.net(layout.made["tap"], ring)
    if "VDD" not in names(net):
        return f"its well's n-tap ring is on {describe(net)} instead of VDD"
    return None


def check(path, layers):
    layout = Layout(path, layers)
    dbu = layout.layout.dbu
    lines, failures = [], 0
    for cell, trans in layout.placements():
        kinds, reason = classify(layout, cell, trans)
        if kinds is not None and not kinds:
            continue
        where = ""
        if kinds:
            box = db.Region()
            for region in kinds.values():
                box += region
            centre = box.bbox().to_dtype(dbu).center()
            where = f"({centre.x:.3f}, {centre.y:.3f})"
        if reason is None:
            needs, reason = requirements(cell.name, kinds)
        name = f"{cell.name} {where}".strip()
        if reason is not None:
            lines.append(f"FAIL  {name}: {reason}")
            failures += 1
            continue
        for tap_type, rule, devices, label in needs:
            problems, net = judge_ring(layout, cell, trans, tap_type, rule, devices)
            if not problems and label.startswith("nmos in isolated"):
                outer = judge_isolation(layout, devices)
                if outer:
                    problems.append(outer)
            if problems:
                lines.append(f"FAIL  {name} {label}: {'; '.join(problems)}")
                failures += 1
            else:
                lines.append(f"PASS  {name} {label}: {TAP_NAME[tap_type]} ring on {describe(net)}, {devices.count()} devices")
    if not lines:
        lines.append(f"FAIL  {os.path.basename(path)}: no device found, so no group to judge")
        failures += 1
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description="Guard rings of the matched groups in a GDS")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args()
    try:
        layers = kit_layers(args.kit)
    except Unreadable as error:
        print(f"FAIL  guard_ring: {error}")
        return 1
    failed = 0
    for path in args.gds:
        print(f"guard_ring: {path}")
        try:
            lines, failures = check(path, layers)
        except Unreadable as error:
            print(f"FAIL  {path}: cannot read ({error})")
            failed += 1
            continue
        for line in lines:
            print(line)
        groups = len(lines)
        print(f"guard_ring: {path}: {groups - failures} of {groups} groups pass")
        failed += failures
    print("guard_ring: PASS" if failed == 0 else f"guard_ring: FAIL ({failed})")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
