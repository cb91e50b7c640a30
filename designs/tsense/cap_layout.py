"""Layout of tsense_cap: fiemo's CapArray as a cell of its own, with the cell's ports labelled on metal above it."""

import klayout.db as db

from fiemo.caparray import CapArray
from fiemo.geometry import Canvas, down, nm
from fiemo.primitive import new_layout

NAME = "tsense_cap"
ARRAY = "tsense_cap_array"
# each port of the cell and the array's pin that it labels
PORTS = {"TOP": "TOP1", "BOTTOM": "BOTTOM1", "SHIELD": "SHIELD"}
PAD = nm(1.0)


def array(sizes):
    cap = sizes["cap"]
    return CapArray(dev=cap["dev"], units=cap["units"], split="1", shield=cap["shield"], unit=cap["unit"],
                    dummies=cap["dummies"], name=ARRAY)


def place(sizes):
    """The array at the origin, and a labelled pad of the top cell on each port's pin: at the middle of the top and
    bottom plates' straps, and just inside the shield's lower left corner."""
    layout, top = new_layout(NAME)
    primitive = array(sizes)
    cell = layout.create_cell(primitive.name)
    found = primitive.place(cell)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    # port pads
    canvas = Canvas(top)
    for port, pin in PORTS.items():
        if not found[pin]:
            raise RuntimeError(f"the array has no pin {pin} on metal")
        layer, box = found[pin][0]
        if port == "SHIELD":
            x, y = box.left + PAD, box.bottom + PAD
        else:
            x, y = down(box.center().x), down(box.center().y)
        canvas.centred(layer, x, y, min(PAD, box.width()), min(PAD, box.height()))
        canvas.label(layer, port, x, y)
    return layout, top

