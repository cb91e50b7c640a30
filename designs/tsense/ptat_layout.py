"""Layout of tsense_ptat: fiemo's Pair, Mirror, rows and resistor, each a cell of its own, routed on met2 and met3."""

import klayout.db as db

from fiemo import kit
from fiemo.devices import Canvas, Row, orient, plan_row, ringed
from fiemo.geometry import nm, rule
from fiemo.mirror import Mirror
from fiemo.pair import Pair
from fiemo.primitive import new_layout, pins
from fiemo.resistor import Resistor

NAME = "tsense_ptat"
PORTS = ("VDD", "VSS", "VPTAT", "PBIAS", "IOUT")
# Tracks left to right. R and VSS come last, next to RB, so that RB's stubs cross no other net's stub.
TRACKS = ("IOUT", "VDD", "N1", "G", "PBIAS", "VPTAT", "VSS", "R")
TRACK = nm(0.50)
TRACK_PITCH = nm(1.10)
PAD = nm(0.50)
BLOCK_GAP = nm(2.0)         # past nwell.2a between the two pfet cells
CHANNEL_GAP = nm(1.0)
STUB_SPACE = nm(0.20)


class Fingers:
    """Fingers of one device in a row with dummies and the device's own ring, for a device that no primitive
    pairs with another."""

    ports = ("D", "G", "S", "B")

    def __init__(self, dev, w, l, count, name, dummies=1):
        self.device = kit.device(dev)
        self.device.check(w, l)
        self.name = name
        fingers = orient(["M"] * count, "S", {"M": "D"}, {"M": "G"})
        self.plan = plan_row(fingers, nm(w), nm(l), dummies, device=self.device)

    def place(self, cell):
        ringed(Canvas(cell), Row(self.device, self.plan, below=["S", "D"], above=["G"]), self.device.ring)
        return pins(cell, self.ports)


def blocks(sizes):
    """Each transistor cell with the net of each of its ports, bottom to top."""
    core, mirror, start = sizes["core"], sizes["mirror"], sizes["startup"]
    return [
        (Pair(dev=core["dev"], w=core["w"], l=core["l"], ratio=f"{core['lower_units']}:{core['upper_units']}",
              pattern="centroid", common="gate", ring="ptap", name=f"{NAME}_core"),
         {"DA": "VPTAT", "SA": "VSS", "DB": "G", "SB": "VPTAT", "G": "G", "B": "VSS"}),
        (Fingers(core["dev"], core["w"], core["l"], core["copy_units"], f"{NAME}_copy"),
         {"D": "PBIAS", "G": "G", "S": "R", "B": "VSS"}),
        (Pair(dev=start["switch_dev"], w=start["switch_w"], l=start["switch_l"], ratio="1:1", pattern="ABAB",
              ring="ptap", name=f"{NAME}_kick"),
         {"DA": "N1", "GA": "G", "DB": "PBIAS", "GB": "N1", "S": "VSS", "B": "VSS"}),
        (Mirror(dev=mirror["dev"], w=mirror["w"], l=mirror["l"], nf=mirror["nf"], ratio=mirror["ratio"],
                pattern="centroid", ring="nwell", name=f"{NAME}_mirror"),
         {"IN": "PBIAS", "OUT1": "G", "OUT2": "IOUT", "S": "VDD", "B": "VDD"}),
        (Fingers(start["pull_up_dev"], start["pull_up_w"], start["pull_up_l"], 1, f"{NAME}_pull_up"),
         {"D": "N1", "G": "G", "S": "VDD", "B": "VDD"}),
    ]


def resistor(sizes):
    rb = sizes["rb"]
    return Resistor(dev=rb["dev"], w=rb["w"], length=rb["segment_l"], segments=rb["segments"], ring="ptap",
                    name=f"{NAME}_rb"), {"A": "R", "B": "VSS", "SUB": "VSS"}


class Router:
    """Stubs on met2 from each pin to its net's met3 track, the vias at both ends, and the tracks themselves.

    Shapes are collected first and drawn once the stubs are known to clear each other."""

    def __init__(self):
        self.shapes = []            # (layer, db.Box)
        self.stubs = []             # (net, db.Box) on met2
        self.reach = {}             # net: [bottom, top] of its track

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def square(self, layer, x, y, size):
        self.add(layer, db.Box(x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2))

    def up_from_met1(self, x, y):
        self.square("via", x, y, rule("via.1a"))
        self.square("met1", x, y, PAD)
        self.square("met2", x, y, PAD)

    def stub(self, net, layer, x, y, track_x, height):
        """Met2 from (x, y) to the track, with a via up from met1 at x where the pin is on met1."""
        if layer == "met1":
            self.up_from_met1(x, y)
        low, high = sorted((x, track_x))
        box = db.Box(low - PAD // 2, y - height // 2, high + PAD // 2, y + height - height // 2)
        self.add("met2", box)
        self.square("via2", track_x, y, rule("via2.1a"))
        self.square("met2", track_x, y, PAD)
        self.stubs.append((net, box))
        span = self.reach.setdefault(net, [y, y])
        span[0], span[1] = min(span[0], y), max(span[1], y)

    def jumper(self, start, end):
        """Met2 between two met1 points on one level, with a via at each end."""
        (x1, y), (x2, _y) = start, end
        self.up_from_met1(x1, y)
        self.up_from_met1(x2, y)
        low, high = sorted((x1, x2))
        self.add("met2", db.Box(low - PAD // 2, y - PAD // 2, high + PAD // 2, y + PAD // 2))

    def clashes(self):
        """Pairs of stubs of different nets closer than the met2 spacing with margin."""
        found = []
        for n, (net, box) in enumerate(self.stubs):
            for other, other_box in self.stubs[n + 1:]:
                if net != other and box.enlarged(STUB_SPACE, STUB_SPACE).overlaps(other_box):
                    found.append((net, other))
        return found

    def draw(self, canvas, xs):
        for layer, box in self.shapes:
            canvas.box(layer, box.left, box.bottom, box.right, box.top)
        for net, x in xs.items():
            bottom, top = self.reach[net]
            canvas.box("met3", x - TRACK // 2, bottom - PAD // 2, x + TRACK - TRACK // 2, top + PAD // 2)
            if net in PORTS:
                canvas.label("met3", net, x, (bottom + top) // 2)


def corner(box, side):
    """The centre of a ring's corner at one end (left or right) of its labelled bottom strip."""
    half = box.height() // 2
    x = box.right - half if side == "right" else box.left + half
    return x, box.bottom + half


def place(sizes):
    """The whole cell: transistor cells stacked on the left, the channel of tracks, and RB on the right."""
    layout, top = new_layout(NAME)

    # transistor column
    placed, y = [], 0
    for primitive, nets in blocks(sizes):
        cell = layout.create_cell(primitive.name)
        found = primitive.place(cell)
        box = cell.bbox()
        trans = db.Trans(db.Vector(-box.left, y - box.bottom))
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.append((found, nets, trans, box.transformed(trans)))
        y += box.height() + BLOCK_GAP
    column_right = max(box.right for *_rest, box in placed)
    xs = {net: column_right + CHANNEL_GAP + TRACK_PITCH * n for n, net in enumerate(TRACKS)}
    channel_right = xs[TRACKS[-1]] + TRACK_PITCH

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
    router.draw(Canvas(top), xs)
    return layout, top


def metal(shapes, layer, trans):
    found = [box.transformed(trans) for shape_layer, box in shapes if shape_layer == layer]
    if not found:
        raise RuntimeError(f"a pin has no shape on {layer}")
    return found


def route_block(router, found, nets, trans, xs):
    for port, net in nets.items():
        if port == "B":
            x, y = corner(metal(found[port], "met1", trans)[0], "right")
            router.stub(net, "met1", x, y, xs[net], PAD)
            continue
        box = max(metal(found[port], "met2", trans), key=lambda box: box.right)
        router.stub(net, "met2", box.right, box.center().y, xs[net], box.height())


def route_resistor(router, found, nets, trans, xs):
    """A to its track, B to the resistor's own ring, and the ring to the ground track."""
    ring = metal(found["SUB"], "met1", trans)[0]
    end = metal(found["B"], "met1", trans)[0].center()
    router.jumper((end.x, end.y), (ring.right - ring.height() // 2, end.y))
    start = metal(found["A"], "met1", trans)[0].center()
    router.stub(nets["A"], "met1", start.x, start.y, xs[nets["A"]], PAD)
    x, y = corner(ring, "left")
    router.stub(nets["SUB"], "met1", x, y, xs[nets["SUB"]], PAD)
