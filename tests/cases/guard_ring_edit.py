"""Damage a ring in a GDS of the generator, for the guard-ring check's tests: edit.py IN OUT STEP [ARG...]."""

import os
import sys
import tomllib

import klayout.db as db

with open(os.path.join(os.path.dirname(__file__), "..", "..", "kits", "sky130.toml"), "rb") as handle:
    KIT = tomllib.load(handle)
LAYERS = {name: tuple(spec["gds"]) for name, spec in KIT["layers"].items()}
LABELS = {name: tuple(spec["label"]) for name, spec in KIT["layers"].items() if "label" in spec}
RULES = KIT["rules"]


def nm(um):
    return int(round(um * 1000))


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def own(cell, layout, name):
    return db.Region(cell.shapes(layer(layout, name))).merged()


def replace(cell, layout, name, region):
    shapes = cell.shapes(layer(layout, name))
    shapes.clear()
    shapes.insert(region)


def ring(cell, layout):
    rings = [polygon for polygon in own(cell, layout, "tap").each() if polygon.holes() > 0]
    if not rings:
        sys.exit(f"edit: {cell.name} has no closed tap ring")
    return max(rings, key=lambda polygon: polygon.area())


def gap(layout, cell_name, width_um):
    """Cut the ring's bottom side in the middle, through tap, li1, met1 and their contacts."""
    cell = layout.cell(cell_name)
    band = ring(cell, layout)
    hole = db.Polygon(list(band.each_point_hole(0))).bbox()
    half = nm(float(width_um)) // 2
    slot = db.Region(db.Box(hole.center().x - half, band.bbox().bottom, hole.center().x - half + nm(float(width_um)), hole.bottom))
    for name in ["tap", "li1", "met1"]:
        replace(cell, layout, name, own(cell, layout, name) - slot)
    for name in ["licon", "mcon"]:
        replace(cell, layout, name, db.Region(cell.shapes(layer(layout, name))).not_interacting(slot))


def outside(layout, cell_name):
    """Move the rightmost island just past the ring's outer edge, one diffusion spacing away."""
    cell = layout.cell(cell_name)
    band = ring(cell, layout)
    diff = own(cell, layout, "diff")
    gates = own(cell, layout, "poly") & diff
    last = max(gates.each(), key=lambda gate: gate.bbox().right)
    island = diff.interacting(db.Region(last))
    shift = db.Trans(band.bbox().right + nm(RULES["tap.space_diff"]) - island.bbox().left, 0)
    implant = "nsdm" if not (island & own(cell, layout, "nsdm")).is_empty() else "psdm"

    poly_shapes = cell.shapes(layer(layout, "poly"))
    fingers = db.Region(poly_shapes).interacting(island)
    replace(cell, layout, "poly", db.Region(poly_shapes) - fingers + fingers.transformed(shift))
    replace(cell, layout, "diff", diff - island + island.transformed(shift))
    moved = island.transformed(shift).bbox().enlarged(nm(RULES["implant.diff_enc"]), nm(RULES["implant.diff_enc"]))
    cell.shapes(layer(layout, implant)).insert(moved)


def drop_ring(layout, cell_name):
    """Remove the cell's tap ring with its contacts and the li1 and met1 over it."""
    cell = layout.cell(cell_name)
    band = db.Region(ring(cell, layout))
    cell.shapes(layer(layout, "tap")).clear()
    for name in ["licon", "mcon"]:
        replace(cell, layout, name, db.Region(cell.shapes(layer(layout, name))).not_interacting(band))
    for name in ["li1", "met1"]:
        replace(cell, layout, name, own(cell, layout, name) - band)


def spread(layout, cell_name, cut_name, gap_um):
    """Leave one bare stretch of exactly gap_um between two cuts on the ring's bottom side."""
    cell = layout.cell(cell_name)
    band = ring(cell, layout)
    hole = db.Polygon(list(band.each_point_hole(0))).bbox()
    side = db.Box(band.bbox().left, band.bbox().bottom, band.bbox().right, hole.bottom)
    shapes = cell.shapes(layer(layout, cut_name))
    cuts = sorted((shape.box for shape in shapes.each() if side.contains(shape.box.center())), key=lambda box: box.left)
    if len(cuts) < 6:
        sys.exit(f"edit: {cell_name} has {len(cuts)} {cut_name} on the ring's bottom side")
    anchor = cuts[len(cuts) // 2 - 2]
    start = anchor.right + nm(float(gap_um))
    doomed = [shape for shape in shapes.each() if side.contains(shape.box.center()) and anchor.right < shape.box.right and shape.box.left < start + anchor.width()]
    for shape in doomed:
        shapes.erase(shape)
    shapes.insert(db.Box(start, anchor.bottom, start + anchor.width(), anchor.top))


def strip_implants(layout, cell_name):
    """Remove the cell's source and drain implants, which leaves its devices of no known type."""
    cell = layout.cell(cell_name)
    for name in ["nsdm", "psdm"]:
        cell.shapes(layer(layout, name)).clear()


def outer_ring(layout):
    """A contacted p-tap ring on VSS 2 um around everything in the top cell."""
    top = layout.top_cells()[0]
    width = nm(RULES["licon.size"]) + 2 * nm(RULES["licon.tap_enc_end"])
    inner = top.bbox().enlarged(2000, 2000)
    outer = inner.enlarged(width, width)
    band = db.Region(outer) - db.Region(inner)
    top.shapes(layer(layout, "tap")).insert(band)
    top.shapes(layer(layout, "psdm")).insert(band.sized(nm(RULES["implant.diff_enc"])))
    top.shapes(layer(layout, "li1")).insert(band.sized(-nm(RULES["licon.tap_enc_end"] - RULES["li.licon_enc_end"])))
    top.shapes(layer(layout, "met1")).insert(band.sized(-nm(RULES["met1.mcon_enc"])))

    # contacts down the middle of each side
    size = nm(RULES["licon.size"])
    for name, space in [("licon", nm(RULES["licon.space"])), ("mcon", nm(RULES["mcon.space"]))]:
        shapes = top.shapes(layer(layout, name))
        offset = (width - size) // 2
        for x in range(outer.left + offset, outer.right - offset - size, size + space):
            shapes.insert(db.Box(x, outer.bottom + offset, x + size, outer.bottom + offset + size))
            shapes.insert(db.Box(x, inner.top + offset, x + size, inner.top + offset + size))
        for y in range(inner.bottom + offset, inner.top - offset - size, size + space):
            shapes.insert(db.Box(outer.left + offset, y, outer.left + offset + size, y + size))
            shapes.insert(db.Box(inner.right + offset, y, inner.right + offset + size, y + size))
    label = layout.layer(*LABELS["met1"])
    top.shapes(label).insert(db.Text("VSS", db.Trans(outer.center().x, outer.bottom + width // 2)))


def main():
    source, target, step, *args = sys.argv[1:]
    if step == "garble":
        with open(source, "rb") as handle:
            data = handle.read()
        with open(target, "wb") as handle:
            handle.write(data[: len(data) // 2])
        return
    layout = db.Layout()
    layout.read(source)
    steps = {"gap": gap, "outside": outside, "drop-ring": drop_ring, "outer-ring": outer_ring, "strip-implants": strip_implants, "spread": spread}
    steps[step](layout, *args)
    layout.write(target)


if __name__ == "__main__":
    main()
