"""Small pairs drawn by fiemo, placed side by side in one cell, and a ptap loop that several of them share."""

import klayout.db as db

from fiemo import kit
from fiemo.devices import Ring, ring_inner
from fiemo.geometry import Canvas, nm
from fiemo.pair import Pair

# Leave room between neighbouring pairs for a shared loop, its clearance and its implant.
GAP = nm(4.0)


def pair(layout, name, ring=True):
    """A pair in its own ptap ring, or with the ring's tap cleared as the ring_deleted fault leaves it."""
    cell = layout.create_cell(name)
    Pair(dev="nfet_01v8", w=0.42, l=0.15, nf=2, pattern="ABBA", dummies=1, ring="ptap", name=name).place(cell)
    if not ring:
        cell.shapes(layout.layer(*kit.LAYERS["tap"])).clear()
    return cell


def block(names, bare=(), shared=()):
    """A top cell block with one pair for each name, left to right in that order.

    The pairs named in bare lose their ring's tap, and one ptap loop drawn in block goes round the pairs named in
    shared, which must be neighbours."""
    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell("block")
    boxes, x = {}, 0
    for name in names:
        cell = pair(layout, name, ring=name not in bare)
        box = cell.bbox()
        trans = db.Trans(db.Vector(x - box.left, -box.bottom))
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        boxes[name] = box.transformed(trans)
        x += box.width() + GAP
    if shared:
        loop(top, [boxes[name] for name in shared])
    return layout, top


def loop(top, boxes):
    """A ptap loop on rail B round all the boxes, drawn in top as fiemo draws a pair's ring."""
    around = db.Box()
    for box in boxes:
        around += box
    inner = ring_inner((around.left, around.bottom, around.right, around.top))
    Ring("ptap", "B").draw(Canvas(top), inner)
    return inner


def rings_toml(path, *entries):
    """Ring list with one ptap [[ring]] on rail B for each (cell, own), own as TOML text or None to leave it out."""
    lines = []
    for cell, own in entries:
        lines += ["[[ring]]", f'cell = "{cell}"', 'type = "ptap"', 'rail = "B"']
        if own is not None:
            lines.append(f"own = {own}")
        lines.append("")
    path.write_text("\n".join(lines))
    return path
