"""Layouts of tsense_cmp_hi and tsense_cmp_lo: the input pair over two rows whose strip buses face each other
across a gap, with the output inverter's two cells beside them, so that the fast nodes join neighbouring rows over a
few micrometres of met2. In tsense_cmp_hi the rows are the load and buffer mirrors over the decision stage; in
tsense_cmp_lo they are the decision stage, which loads the pair, over the buffer mirror. The bias cells sit on top,
and the slow nets run on met3 tracks in a channel on the left."""

import itertools

import klayout.db as db

from fiemo import kit
from fiemo.devices import BUS, BUS_PITCH, Canvas
from fiemo.geometry import STEP, nm, rule
from fiemo.mirror import Mirror
from fiemo.pair import sequence
from fiemo.primitive import new_layout, whole

from fiemo.placement import (PAD, STUB_SPACE, TAP_GAP, TRACK, TRACK_PITCH, WELL_GAP, Fingers, Router, Strand,
                             centroid_or_interdigitated, corner)

PORTS = ("VDD", "VSS", "IN", "REF", "PBIAS", "OUTB")
VIA2 = rule("via2.1a")
WIRE = BUS                  # met2 between rows
COLUMN_MARGIN = nm(0.50)


def rail(dev):
    """The supply that a device's source and body sit on."""
    return "VDD" if kit.device(dev).polarity == "p" else "VSS"


def around(centre, others):
    """The fingers of others split either side of centre, the larger half first."""
    half = (len(others) + 1) // 2
    return [*others[:half], centre, *others[half:]]


class Placed:
    """A drawn transistor cell, its nets, and where it sits in the top cell."""

    def __init__(self, primitive, cell, found, nets):
        self.primitive = primitive
        self.cell = cell
        self.found = found
        self.nets = nets
        self.trans = db.Trans()

    @property
    def box(self):
        return self.cell.bbox().transformed(self.trans)

    @property
    def well(self):
        return self.primitive.device.polarity == "p"

    def metal(self, port, layer):
        boxes = [box.transformed(self.trans) for shape_layer, box in self.found[port] if shape_layer == layer]
        if not boxes:
            raise RuntimeError(f"port {port} of {self.cell.name} has no shape on {layer}")
        return max(boxes, key=lambda box: box.width())

    def ring_side(self, lowest):
        """The lowest or the highest side of the cell's ring on met1, each running the ring's whole width."""
        labelled = next(box for layer, box in self.found["B"] if layer == "met1" and box.width() > box.height())
        index = self.cell.layout().layer(*kit.LAYERS["met1"])
        sides = [shape.bbox().transformed(self.trans) for shape in self.cell.shapes(index).each()
                 if shape.bbox().left == labelled.left and shape.bbox().right == labelled.right]
        return min(sides, key=lambda box: box.bottom if lowest else -box.top)

    def buses(self, side):
        """(net, left, right, y) of the buses on one side of a Strand's row, below or above in its own frame."""
        tracks = self.primitive.lower if side == "below" else self.primitive.upper
        found = []
        for bus in (bus for track in tracks for bus in track):
            left, right, y = self.primitive.row.spans[bus]
            a, b = self.trans * db.Point(left, y), self.trans * db.Point(right, y)
            found.append((self.nets[bus], min(a.x, b.x), max(a.x, b.x), a.y))
        return found


def grid(value):
    return value // STEP * STEP


def spacing(lower, upper):
    return WELL_GAP if lower.well and upper.well else TAP_GAP


def clear(shapes):
    """Whether met2 boxes of different nets keep the stub spacing, shapes being (net, box)."""
    for (net, box), (other, other_box) in itertools.combinations(shapes, 2):
        if net != other and box.enlarged(STUB_SPACE, STUB_SPACE).overlaps(other_box):
            return False
    return True


def band(pins, top, bottom):
    """Met2 between the buses that face each other across a gap between rows, or None if they do not fit.

    pins lists (net, left, right, y) of the buses above the gap, whose axes are at top or higher, and below it,
    at bottom or lower. A net whose buses all overlap along x gets one straight wire; any other gets a wire
    along the gap on a level of its own, with a drop from each bus, and the levels are tried in every order."""
    half = WIRE // 2
    nets = {}
    for net, left, right, y in pins:
        nets.setdefault(net, []).append((left, right, y))
    nets = {net: found for net, found in nets.items() if len(found) > 1}
    fixed = [(net, db.Box(left, y - half, right, y + half)) for net, left, right, y in pins]
    drops, levelled = {}, []
    for net, found in nets.items():
        low, high = max(left for left, _right, _y in found) + half, min(right for _left, right, _y in found) - half
        if low <= high:
            x = grid((low + high) // 2)
            drops[net] = [(x, y) for _left, _right, y in found]
            continue
        centres = sorted((left + right) // 2 for left, right, _y in found)
        target = grid(centres[len(centres) // 2])
        drops[net] = [(min(max(target, left + half), right - half), y) for left, right, y in found]
        levelled.append(net)
    straight = [(net, db.Box(min(x for x, _y in drops[net]) - half, min(y for _x, y in drops[net]),
                             max(x for x, _y in drops[net]) + half, max(y for _x, y in drops[net])))
                for net in nets if net not in levelled]
    levels = list(range(top - BUS_PITCH, bottom + BUS_PITCH - 1, -BUS_PITCH))
    for chosen in itertools.permutations(levels, len(levelled)):
        wires = list(straight)
        for net, level in zip(levelled, chosen):
            xs = [x for x, _y in drops[net]]
            wires.append((net, db.Box(min(xs) - half, level - half, max(xs) + half, level + half)))
            wires += [(net, db.Box(x - half, min(y, level) - half, x + half, max(y, level) + half))
                      for x, y in drops[net]]
        if clear(fixed + wires):
            return wires
    return None


class Comparator:
    """One comparator, of kind hi or lo. rows names the row under the input pair, whose gate buses meet the pair's
    drain buses, and the row under it, turned over so that the strip buses of the two face each other across a
    gap. slow lists the nets that run on tracks in the channel on the left."""

    rows = ()
    beside = ""
    slow = ()
    counts = ()

    def __init__(self, kind):
        self.kind = kind
        self.name = f"tsense_cmp_{kind}"

    def blocks(self, sizes):
        """Each transistor cell with the net of each of its ports, by its role in the layout."""
        c = sizes[f"cmp_{self.kind}"]
        for part, key in self.counts:
            whole(c[part][key], f"cmp_{self.kind}.{part}.{key}", 1)
        return self.cells(c) | self.output(c)

    def input(self, c):
        """The pair in a common-centroid row. Its drain buses lie below the row a track apart, and the tail's
        strips rise past the gate contacts to a bus above it, so that P1 and P2 run beside no other net."""
        part = c["input"]
        fingers, counts = [], {"A": 0, "B": 0}
        for side in sequence("centroid", part["ramp"], part["reference"]):
            counts[side] += 1
            drain, gate, name = ("P1", "IN", "RAMP") if side == "A" else ("P2", "REF", "REFERENCE")
            fingers.append((f"{name}_{counts[side]}", drain, gate, "TAIL"))
        row = Strand(part["dev"], part["w"], part["l"], fingers, f"{self.name}_input", raised=["TAIL"],
                     tracks=([["P1"], [], ["P2"]], [["TAIL"], ["IN"], ["REF"]]))
        return row, {"P1": "P1", "P2": "P2", "TAIL": "TAIL", "IN": "IN", "REF": "REF", "B": rail(part["dev"])}

    @staticmethod
    def cross(part, first, second, supply):
        """The cross-coupled stage on the nets first and second, and the buffer's two inputs, in the order in which
        their drains meet the row below: first's diode beside the resting finger, the holding fingers either side
        of second's diode, and the inputs of E and O."""
        holding = [(f"TRIPPED_{n}", second, first, supply) for n in range(1, part["other"] + 1)]
        return [("REST", first, second, supply), ("DIODE_1", first, first, supply),
                *around(("DIODE_2", second, second, supply), holding), ("UP", "E", first, supply),
                ("DOWN", "O", second, supply)]

    def output(self, c):
        """The output inverter, its pfet in one cell and its nfet in another, the cell of the same kind as the row
        under the pair beside that row and the other beside the row under it."""
        part = c["inverter"]
        upper = kit.device(c[self.beside]["dev"]).polarity
        found = {}
        for dev, kind in ((part["pdev"], "pfet"), (part["ndev"], "nfet")):
            supply = rail(dev)
            row = Strand(dev, part["w"], part["l"], [("INVERTER", "OUTB", "O", supply)],
                         f"{self.name}_inverter_{kind}", rail=supply)
            found["upper" if kit.device(dev).polarity == upper else "lower"] = (row, {**row.buses, "B": supply})
        return found

    def place(self, sizes):
        layout, top = new_layout(self.name)
        cells = {}
        for role, (primitive, nets) in self.blocks(sizes).items():
            cell = layout.create_cell(primitive.name)
            cells[role] = Placed(primitive, cell, primitive.place(cell), nets)
        channel = len(self.slow) * TRACK_PITCH
        wires = self.arrange(cells, channel)
        canvas = Canvas(top)
        for placed in cells.values():
            top.insert(db.CellInstArray(placed.cell.cell_index(), placed.trans))
        for _net, box in wires:
            canvas.box("met2", box.left, box.bottom, box.right, box.top)
        self.rows_joined(canvas, cells)
        self.supplies_joined(canvas, cells)
        self.output_routed(canvas, cells)
        self.slow_routed(canvas, cells, {net: TRACK_PITCH // 2 + TRACK_PITCH * n for n, net in enumerate(self.slow)})
        return layout, top

    def arrange(self, cells, channel):
        """Place every cell, and return the met2 across the gap between the two rows under the pair, widened a
        level at a time until the wires fit."""
        first, second = (cells[role] for role in self.rows)
        fast = [first, second, cells["input"]]
        origin = channel + COLUMN_MARGIN - min(placed.cell.bbox().left for placed in fast)
        upper, lower = cells["upper"], cells["lower"]
        second.trans = db.Trans(db.Trans.M0, db.Vector(origin + self.shift(first, second), second.cell.bbox().top))
        side = max(second.box.right, first.cell.bbox().right + origin)
        inverter_x = (side + max(spacing(first, upper), spacing(second, lower))
                      - min(placed.cell.bbox().left for placed in (upper, lower)))
        lower.trans = db.Trans(db.Vector(inverter_x, second.box.top - lower.cell.bbox().top))
        for gap in range(spacing(second, first), spacing(second, first) + 8 * BUS_PITCH, BUS_PITCH // 2):
            first.trans = db.Trans(db.Vector(origin, second.box.top + gap - first.cell.bbox().bottom))
            upper.trans = db.Trans(db.Trans.M0, db.Vector(inverter_x, first.box.bottom + upper.cell.bbox().top))
            above = first.buses("below") + upper.buses("above")
            below = second.buses("below") + lower.buses("above")
            wires = band(above + below, min(pin[3] for pin in above), max(pin[3] for pin in below))
            if wires is not None:
                break
        else:
            raise RuntimeError(f"{self.name}: the fast nets do not fit between the rows under the input pair")

        # the input pair, then the bias cells, each above the last
        stack, below = [cells["input"]], first
        stack += [cells[role] for role in ("sink", "bias") if role in cells]
        for placed in stack:
            x = origin if placed is cells["input"] else -placed.cell.bbox().left
            y = max(below.box.top, upper.box.top) if placed is cells["input"] else below.box.top
            placed.trans = db.Trans(db.Vector(x, y + spacing(below, placed) - placed.cell.bbox().bottom))
            below = placed
        boxes = list(cells.values())
        for one, other in itertools.combinations(boxes, 2):
            if one.box.enlarged(spacing(one, other) - 1, spacing(one, other) - 1).overlaps(other.box):
                raise RuntimeError(f"{self.name}: cells {one.cell.name} and {other.cell.name} overlap")
        return wires

    @staticmethod
    def shift(first, second):
        """How far right of the first row under the pair the second starts, so that the wires along the gap
        between them are shortest in all. Both cells are taken as they were drawn, before placement."""
        upper = first.buses("below")
        lower = second.buses("below")
        room = first.cell.bbox().width() - second.cell.bbox().width()

        def length(shift):
            total = 0
            for net in {bus[0] for bus in upper} & {bus[0] for bus in lower}:
                spans = [(left, right) for name, left, right, _y in upper if name == net]
                spans += [(left + shift, right + shift) for name, left, right, _y in lower if name == net]
                total += max(0, max(left for left, _right in spans) - min(right for _left, right in spans))
            return total

        return min(range(0, max(room, 0) + 1, STEP), key=length)

    def rows_joined(self, canvas, cells):
        """P2 on met2 straight down from the pair's outer drain bus to its bus in the row under the pair, and P1
        on met3 over it, from the pair's inner drain bus."""
        pair = {net: (left, right, y) for net, left, right, y in cells["input"].buses("below")}
        gates = {net: (left, right, y) for net, left, right, y in cells[self.rows[0]].buses("above")}
        half = WIRE // 2
        for net in ("P1", "P2"):
            (left, right, high), (other_left, other_right, low) = pair[net], gates[net]
            start, end = max(left, other_left) + TRACK // 2, min(right, other_right) - TRACK // 2
            if start > end:
                raise RuntimeError(f"{self.name}: {net}'s buses in the pair and in the row under it do not overlap")
            x = grid((start + end) // 2)
            if net == "P2":
                canvas.box("met2", x - half, low - half, x + half, high + half)
                continue
            for y in (low, high):
                canvas.centred("via2", x, y, VIA2, VIA2)
            canvas.box("met3", x - TRACK // 2, low - PAD // 2, x + TRACK // 2, high + PAD // 2)

    def supplies_joined(self, canvas, cells):
        """Each inverter cell's ring joined on met1 to the ring of the row beside it, which sits on the same
        rail."""
        for role, neighbour in zip(("upper", "lower"), self.rows):
            ring, other = cells[role].metal("B", "met1"), cells[neighbour].metal("B", "met1")
            inner, outer = cells[neighbour].box, cells[role].box
            bottom, top = max(inner.bottom, outer.bottom), min(inner.top, outer.top)
            y = grid((bottom + top) // 2)
            canvas.box("met1", other.right - ring.height(), y - ring.height() // 2, ring.left + ring.height(),
                       y + ring.height() // 2)

    def output_routed(self, canvas, cells):
        """OUTB from both inverter cells to a met3 track beyond them."""
        upper, lower = cells["upper"], cells["lower"]
        drains = [bus for bus in upper.buses("below") + lower.buses("below") if bus[0] == "OUTB"]
        x = max(upper.box.right, lower.box.right) + TRACK_PITCH // 2
        router = Router()
        for _net, _left, right, y in drains:
            router.stub("OUTB", "met2", right, y, x, WIRE)
        for layer, box in router.shapes:
            canvas.box(layer, box.left, box.bottom, box.right, box.top)
        bottom, top = router.reach["OUTB"]
        canvas.box("met3", x - TRACK // 2, bottom - PAD // 2, x + TRACK // 2, top + PAD // 2)
        canvas.label("met3", "OUTB", x, (bottom + top) // 2)

    def slow_routed(self, canvas, cells, xs):
        """Met2 stubs from the slow nets' buses and the rings' corners to their met3 tracks in the channel on
        the left, and each port labelled on its track."""
        router = Router()
        for role, placed in cells.items():
            if role in ("upper", "lower"):
                continue
            for port, net in placed.nets.items():
                if net not in xs:
                    continue
                if port == "B":
                    # The rings of the two rows under the pair are reached on their sides away from the gap
                    # between them, which the fast nets cross.
                    if role in self.rows:
                        ring = placed.ring_side(lowest=role != self.rows[0])
                    else:
                        ring = placed.metal("B", "met1")
                    x, y = corner(ring, "left")
                    router.stub(net, "met1", x, y, xs[net], PAD)
                else:
                    box = placed.metal(port, "met2")
                    router.stub(net, "met2", box.left, box.center().y, xs[net], box.height())
        clashes = router.clashes()
        if clashes:
            raise RuntimeError(f"{self.name}: stubs of different nets too close: {clashes}")
        for layer, box in router.shapes:
            canvas.box(layer, box.left, box.bottom, box.right, box.top)
        for net, x in xs.items():
            bottom, top = router.reach[net]
            canvas.box("met3", x - TRACK // 2, bottom - PAD // 2, x + TRACK // 2, top + PAD // 2)
            if net in PORTS:
                canvas.label("met3", net, x, (bottom + top) // 2)


class HighComparator(Comparator):
    """tsense_cmp_hi: an nfet pair with a tail from an nfet sink, pfet loads whose copies feed the decision stage,
    and the buffer mirror in the loads' row."""

    rows = ("mirrors", "decision")
    beside = "load"
    slow = ("VDD", "VSS", "TAIL", "IN", "REF", "PBIAS", "NB")
    counts = (("bias", "series"), ("bias", "fingers"), ("input", "ramp"), ("input", "reference"),
              ("load", "copies"), ("decision", "other"), ("buffer", "copies"))

    def cells(self, c):
        load, buffer = c["load"], c["buffer"]
        if (load["dev"], load["w"], load["l"]) != (buffer["dev"], buffer["w"], buffer["l"]):
            raise ValueError(f"cmp_{self.kind}: the buffer mirror shares the loads' row, so it needs their device "
                             f"and size, not {buffer['dev']} w={buffer['w']} l={buffer['l']}")
        return {**self.front(c), "input": self.input(c), "mirrors": self.mirrors(c), "decision": self.decision(c)}

    def front(self, c):
        """The string of fingers in series that copies IB from PBIAS into NB, and the sink's mirror from NB to
        the tail."""
        bias, sink = c["bias"], c["sink"]
        series = bias["series"]
        string = [(f"SERIES_{n}", "NB" if n == series else f"NB{n}", "PBIAS", "VDD" if n == 1 else f"NB{n - 1}")
                  for n in range(1, series + 1)]
        row = Strand(bias["dev"], bias["w"], bias["l"], string, f"{self.name}_bias", rail=rail(bias["dev"]),
                     internal=[f"NB{n}" for n in range(1, series)])
        counts = [1, bias["fingers"]]
        mirror = Mirror(dev=sink["dev"], w=sink["w"], l=sink["l"], nf=1, ratio=f"1:{bias['fingers']}", diode=True,
                        pattern=centroid_or_interdigitated(counts), ring=kit.device(sink["dev"]).ring,
                        name=f"{self.name}_sink")
        return {"bias": (row, {**row.buses, "B": rail(bias["dev"])}),
                "sink": (mirror, {"IN": "NB", "OUT1": "TAIL", "S": rail(sink["dev"]), "B": rail(sink["dev"])})}

    def mirrors(self, c):
        """The loads of P1 and of P2, each diode between its own copies, then the buffer mirror, its diode at the
        end nearest the loads. The copies' drains face the decision stage below, and the gates face the pair."""
        load, buffer = c["load"], c["buffer"]
        supply = rail(load["dev"])
        first = around(("DIODE_1", "P1", "P1", supply),
                       [(f"COPY_1_{n}", "D1", "P1", supply) for n in range(1, load["copies"] + 1)])
        second = around(("DIODE_2", "P2", "P2", supply),
                        [(f"COPY_2_{n}", "D2", "P2", supply) for n in range(1, load["copies"] + 1)])
        third = [("BUFFER_DIODE", "E", "E", supply),
                 *((f"BUFFER_{n}", "O", "E", supply) for n in range(1, buffer["copies"] + 1))]
        row = Strand(load["dev"], load["w"], load["l"], first + second + third, f"{self.name}_mirrors",
                     rail=supply, internal=["P1", "P2"])
        return row, {**row.buses, "B": supply}

    def decision(self, c):
        part = c["decision"]
        supply = rail(part["dev"])
        row = Strand(part["dev"], part["w"], part["l"], self.cross(part, "D1", "D2", supply),
                     f"{self.name}_decision", rail=supply)
        return row, {**row.buses, "B": supply}


class LowComparator(Comparator):
    """tsense_cmp_lo: a pfet pair with its tail from PBIAS, loaded by the decision stage, and the buffer mirror
    in a row of its own under the stage."""

    rows = ("decision", "buffer")
    beside = "decision"
    slow = ("VDD", "VSS", "TAIL", "IN", "REF", "PBIAS")
    counts = (("bias", "fingers"), ("input", "ramp"), ("input", "reference"), ("decision", "other"),
              ("buffer", "copies"))

    def cells(self, c):
        bias = c["bias"]
        fingers = Fingers(bias["dev"], bias["w"], bias["l"], bias["fingers"], f"{self.name}_bias")
        return {"bias": (fingers, {"D": "TAIL", "G": "PBIAS", "S": "VDD", "B": "VDD"}), "input": self.input(c),
                "decision": self.decision(c), "buffer": self.buffer(c)}

    def decision(self, c):
        """The stage's strips of P1 and P2 rise past the gate contacts to the buses of its gates, the outer of
        them P2's, so that the pair's drain buses reach both straight down, and a track apart, so that they run
        beside no other net."""
        part = c["decision"]
        supply = rail(part["dev"])
        row = Strand(part["dev"], part["w"], part["l"], self.cross(part, "P1", "P2", supply),
                     f"{self.name}_decision", rail=supply, raised=["P1", "P2"],
                     tracks=(None, [["P1"], [], ["P2"]]))
        return row, {**row.buses, "B": supply}

    def buffer(self, c):
        """The buffer mirror, its diode at the end that meets E's input in the decision stage."""
        part = c["buffer"]
        supply = rail(part["dev"])
        fingers = [("DIODE", "E", "E", supply),
                   *((f"OUT_{n}", "O", "E", supply) for n in range(1, part["copies"] + 1))]
        row = Strand(part["dev"], part["w"], part["l"], fingers, f"{self.name}_buffer", rail=supply)
        return row, {**row.buses, "B": supply}


High = HighComparator("hi")
Low = LowComparator("lo")
