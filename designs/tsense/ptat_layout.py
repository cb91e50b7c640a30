"""Layout of tsense_ptat: the PTAT pair in a ring of its own, the other transistor cells in one shared ring of each
type above it, and RB beside them, routed on met2 stubs to met3 tracks over the right end of the column."""

import klayout.db as db

from fiemo.devices import Canvas
from fiemo.geometry import nm
from fiemo.mirror import Mirror
from fiemo.pair import Pair
from fiemo.placement import PAD, TRACK_PITCH, Fingers, Group, Router, corner, gap, metal, route_block
from fiemo.primitive import new_layout
from fiemo.resistor import Resistor

NAME = "tsense_ptat"
PORTS = ("VDD", "VSS", "VPTAT", "PBIAS", "IOUT")
# Tracks left to right over the column's right end. VSS and R stand beyond it, next to RB, so that RB's stubs cross
# no cell.
TRACKS = ("IOUT", "VDD", "N1", "G", "PBIAS", "VPTAT")
BESIDE = ("VSS", "R")
CHANNEL_GAP = nm(1.0)
SHARED = "shared"


def blocks(sizes):
    """Each transistor cell, or shared ring of them, with the net of each of its ports, bottom to top.

    The PTAT pair keeps a ring of its own, outside every shared one, because the ring_deleted fault removes it. The
    mirror is folded into two rows so that its width stays inside the pair's."""
    core, mirror, start = sizes["core"], sizes["mirror"], sizes["startup"]
    nfets = Group(f"{NAME}_nfets", [
        (Fingers(core["dev"], core["w"], core["l"], core["copy_units"], f"{NAME}_copy", ring=SHARED),
         {"D": "PBIAS", "G": "G", "S": "R"}),
        (Pair(dev=start["switch_dev"], w=start["switch_w"], l=start["switch_l"], ratio="1:1", pattern="ABAB",
              ring=SHARED, name=f"{NAME}_kick"),
         {"DA": "N1", "GA": "G", "DB": "PBIAS", "GB": "N1", "S": "VSS"}),
    ], "VSS")
    pfets = Group(f"{NAME}_pfets", [
        (Mirror(dev=mirror["dev"], w=mirror["w"], l=mirror["l"], nf=mirror["nf"], ratio=mirror["ratio"],
                pattern="centroid", rows=2, ring=SHARED, name=f"{NAME}_mirror"),
         {"IN": "PBIAS", "OUT1": "G", "OUT2": "IOUT", "S": "VDD"}),
        (Fingers(start["pull_up_dev"], start["pull_up_w"], start["pull_up_l"], 1, f"{NAME}_pull_up", ring=SHARED),
         {"D": "N1", "G": "G", "S": "VDD"}),
    ], "VDD")
    return [
        (Pair(dev=core["dev"], w=core["w"], l=core["l"], ratio=f"{core['lower_units']}:{core['upper_units']}",
              pattern="centroid", common="gate", ring="ptap", name=f"{NAME}_core"),
         {"DA": "VPTAT", "SA": "VSS", "DB": "G", "SB": "VPTAT", "G": "G", "B": "VSS"}),
        (nfets, nfets.nets),
        (pfets, pfets.nets),
    ]


def resistor(sizes):
    rb = sizes["rb"]
    return Resistor(dev=rb["dev"], w=rb["w"], length=rb["segment_l"], segments=rb["segments"], ring="ptap",
                    name=f"{NAME}_rb"), {"A": "R", "B": "VSS", "SUB": "VSS"}


def place(sizes):
    """The whole cell: transistor cells stacked on the left under their tracks, and RB on the right."""
    layout, top = new_layout(NAME)

    # transistor column
    placed, y, below = [], 0, None
    for primitive, nets in blocks(sizes):
        cell = layout.create_cell(primitive.name)
        found = primitive.place(cell)
        box = cell.bbox()
        well = primitive.device.polarity == "p"
        y += gap(below, {"well": well}) if below else 0
        trans = db.Trans(db.Vector(-box.left, y - box.bottom))
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.append((found, nets, trans, box.transformed(trans)))
        y += box.height()
        below = {"well": well}
    column_right = max(box.right for *_rest, box in placed)
    xs = {net: column_right - TRACK_PITCH * (len(TRACKS) - n) + TRACK_PITCH // 2 for n, net in enumerate(TRACKS)}
    xs.update({net: column_right + CHANNEL_GAP + TRACK_PITCH * n for n, net in enumerate(BESIDE)})
    channel_right = xs[BESIDE[-1]] + TRACK_PITCH

    # RB, raised until its stubs clear those of the transistor cells
    rb, rb_nets = resistor(sizes)
    rb_cell = layout.create_cell(rb.name)
    rb_found = rb.place(rb_cell)
    rb_box = rb_cell.bbox()
    for shift in range(0, y, nm(0.5)):
        router = Router()
        for found, nets, trans, _box in placed:
            route_block(router, found, nets, trans, xs)
        rb_trans = db.Trans(db.Vector(channel_right - rb_box.left, shift - rb_box.bottom))
        route_resistor(router, rb_found, rb_nets, rb_trans, xs)
        if not router.clashes():
            break
    else:
        raise RuntimeError("no height for RB keeps its stubs clear of the transistor cells' stubs")
    top.insert(db.CellInstArray(rb_cell.cell_index(), rb_trans))
    router.draw(Canvas(top), xs, PORTS)
    return layout, top


def route_resistor(router, found, nets, trans, xs):
    """A to its track, B to the resistor's own ring, and the ring to the ground track."""
    ring = metal(found["SUB"], "met1", trans)[0]
    end = metal(found["B"], "met1", trans)[0].center()
    router.jumper((end.x, end.y), (ring.right - ring.height() // 2, end.y))
    start = metal(found["A"], "met1", trans)[0].center()
    router.stub(nets["A"], "met1", start.x, start.y, xs[nets["A"]], PAD)
    x, y = corner(ring, "left")
    router.stub(nets["SUB"], "met1", x, y, xs[nets["SUB"]], PAD)
