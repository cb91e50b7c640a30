"""Layout of tsense_latch: its pfets in one cell above its nfets in another, each cell a bank of rows side by side
with dummies at both ends of every row and one ring round the bank. Both banks break their rows and their diffusion
at the same devices, so that each device's gate and strips lie at one x in both, and each net keeps one track in
every row. QB, Q and OUT cross the gap between the cells on met2 straight from drain to drain, and X, Y, SETB and
RESETB each run on one met3 trunk over both cells at a place that the track plan leaves free."""

import dataclasses

import klayout.db as db

from fiemo import kit
from fiemo.devices import (BREAK, BUS, CONTACT, M1_STRIP, RING, VIA, Canvas, Finger, Ring, Row, RowPlan, plan_row,
                           ring_inner)
from fiemo.geometry import nm, rule
from fiemo.primitive import new_layout, pins

from fiemo.placement import PAD_HALF, TAP_GAP, ShortRow

NAME = "tsense_latch"
PORTS = ("VDD", "VSS", "SETB", "RESETB", "Q", "QB", "OUT")
RAILS = {"p": "VDD", "n": "VSS"}
CELLS = {"p": f"{NAME}_pfet", "n": f"{NAME}_nfet"}
PARTS = ("qb", "nand_x", "nand_y", "q", "out")

# Each device as (role, part of the sizes, left strip, gate, right strip), in its order along a row; a device's
# partner has the same role in the other bank. The gates of X and Y alternate with those of SETB and RESETB, so
# that in each row the gate bus of X spans the drain strip of X, and that of Y the drain strip of Y.
DEVICES = {
    "p": (("QB", "qb", "QB", "X", "VDD"), ("X_INPUT", "nand_x", "VDD", "SETB", "X"),
          ("X_HOLD", "nand_x", "X", "Y", "VDD"), ("Y_HOLD", "nand_y", "VDD", "X", "Y"),
          ("Y_INPUT", "nand_y", "Y", "RESETB", "VDD"), ("Q", "q", "VDD", "Y", "Q"), ("OUT", "out", "VDD", "Y", "OUT")),
    "n": (("QB", "qb", "QB", "X", "VSS"), ("X_INPUT", "nand_x", "VSS", "SETB", "NX"),
          ("X_HOLD", "nand_x", "NX", "Y", "X"), ("Y_HOLD", "nand_y", "Y", "X", "NY"),
          ("Y_INPUT", "nand_y", "NY", "RESETB", "VSS"), ("Q", "q", "VSS", "Y", "Q"), ("OUT", "out", "VSS", "Y", "OUT")),
}
# The diffusion breaks after these devices in both banks. The nfets need both breaks; the pfets could share their
# diffusion after X_HOLD, but breaking it there too keeps their strips over those of the nfets.
ISLAND_ENDS = ("X_HOLD", "Q")
# the strips inside each NAND gate's nfet stack, which the diffusion alone carries
INTERNAL = ("NX", "NY")

# Tracks of each bank, nearest the rows first: the drains below the rows, toward the gap, and the gates above. Every
# row has every track, so that a net lies at one height along the whole bank.
DRAINS = [["QB", "X", "Y", "Q", "OUT"]]
GATES = [["Y_gate"], ["X_gate"], ["SETB", "RESETB"]]
GATE_BUSES = {"X": "X_gate", "Y": "Y_gate", "SETB": "SETB", "RESETB": "RESETB"}

# In the nfet bank the drains of X and Y stand either side of the break between the two NAND stacks, a strip and a
# break apart, so each drain bus ends at its via's enclosure beyond its contact and the two share one track.
DRAIN_HALF = VIA // 2 + rule("m2.5")
ROW_GAP = BREAK                             # between the dummies of two rows of one bank
WIRE = BUS                                  # met2 across the gap
VIA2 = rule("via2.1a")
LANDING = VIA2 + 2 * rule("via2.5")         # met2 under a trunk's via2, along the bus
TRUNK = nm(0.34)                            # met3 of a trunk, over the via2 enclosure m3.4 asks
TRUNK_END = nm(0.17)
# The trunks of SETB and RESETB stand this far beyond those of X and Y. At the met3 pitch each such pair couples
# about half a femtofarad more over the height of both banks, and beyond 2 um the coupling falls no further.
SPREAD = nm(2.0)


@dataclasses.dataclass
class Bus:
    """A horizontal met2 piece of one net in the top cell."""
    net: str
    left: int
    right: int
    y: int

    @property
    def centre(self):
        return (self.left + self.right) // 2


@dataclasses.dataclass
class Trunk:
    """Met3 at x from the lowest to the highest bus that it lands on, with a via2 on each."""
    net: str
    x: int
    lands: list

    @property
    def bottom(self):
        return min(bus.y for bus in self.lands) - TRUNK_END

    @property
    def top(self):
        return max(bus.y for bus in self.lands) + TRUNK_END

    def landings(self):
        """The met2 under each via2, joined to its bus where the via2 lies beyond the bus's end."""
        half = LANDING // 2
        return [db.Box(min(self.x - half, bus.right), bus.y - BUS // 2, max(self.x + half, bus.left),
                       bus.y + BUS - BUS // 2) for bus in self.lands]


class BankRow(ShortRow):
    """A ShortRow that stands beside others in one ring, its diffusion's top level with theirs: its drain tracks
    lie drop further below it, level with those of the widest row, and its rail strips run down to floor, in its
    own frame. The dummy straps at a closed end, which another row faces, drop on li to the ring's bottom side
    over the dummy's outer strip instead of running along the row to the ring's side."""

    floor = None
    drop = 0
    closed = ()                 # the ends, -1 left and 1 right, that face another row

    def bus_y(self, net):
        side, _number = self.track(net)
        return super().bus_y(net) - (self.drop if side < 0 else 0)

    @property
    def extent(self):
        left, bottom, right, top = super().extent
        return left, bottom - self.drop, right, top

    def draw(self, canvas):
        # ShortRow.draw with drain buses of DRAIN_HALF beyond their contacts
        Row.draw(self, canvas)
        for bus, (left, right, y) in self.spans.items():
            half = DRAIN_HALF if self.track(bus)[0] < 0 else PAD_HALF
            canvas.box("met2", left - half, y - BUS // 2, right + half, y + BUS - BUS // 2)
            self.pins[bus] = ("met2", (left + right) // 2, y)
            self.spans[bus] = (left - half, right + half, y)
        self.diodes_tied(canvas)

    def riser(self, canvas, x, end, net, downward=False):
        if downward and net == self.rail and self.floor is not None:
            canvas.box("met1", x - M1_STRIP // 2, self.floor, x + M1_STRIP - M1_STRIP // 2, end)
            return
        super().riser(canvas, x, end, net, downward)

    def reach(self, canvas, inner, trans=None):
        trans = trans or db.Trans()
        ties = self.ties
        self.ties = [(strap, outward) for strap, outward in ties if outward not in self.closed]
        super().reach(canvas, inner, trans)
        self.ties = ties
        for side in self.closed:
            strip = self.plan.strips[0] if side < 0 else self.plan.strips[-1]
            # Row.tie records each dummy island's strap over its strips, then the one over its gate contacts.
            heads = [strap for strap, outward in ties if outward == side][1]
            bar = db.Box(strip.x - CONTACT // 2, self.floor, strip.x + CONTACT - CONTACT // 2, heads[3])
            straps = [bar, db.Box(min(heads[0], bar.left), heads[1], max(heads[2], bar.right), heads[3])]
            for box in straps:
                box = box.transformed(trans)
                canvas.box("li", box.left, box.bottom, box.right, box.top)


class Bank:
    """Single fingers of one kind, in rows of one width each side by side, with dummies at both ends of every row
    and one ring round them all. rows lists (w, devices) left to right, each device as in DEVICES. The drain
    buses face the ring's bottom side and the rail strips run down to it; the gate buses of one net in
    neighbouring rows are joined along their track."""

    def __init__(self, kind, c, rows):
        self.kind = kind
        self.device = kit.device(c[f"{kind}dev"])
        self.name = CELLS[kind]
        self.rail = RAILS[kind]
        self.plans = [planned(islands(devices), nm(w), nm(c["l"])) for w, devices in rows]
        self.buses = {}         # bus: Bus in the bank's frame once placed

    def place(self, cell):
        """Draw the bank into cell, each row ROW_GAP right of the last, and return its pins."""
        canvas = Canvas(cell)
        top = max(plan.w for plan in self.plans)
        placed, right = [], None
        for number, plan in enumerate(self.plans):
            row = BankRow(self.device, plan, DRAINS, GATES, self.rail, INTERNAL)
            shared(self.name, plan)
            row.drop = top - plan.w
            row.closed = tuple(side for side, inside in ((-1, number > 0), (1, number < len(self.plans) - 1))
                               if inside)
            left, _bottom, row_right, _top = row.extent
            x = -left if right is None else right + ROW_GAP - left
            placed.append((db.Trans(db.Vector(x, top - plan.w)), row))
            right = x + row_right
        boxes = [db.Box(*row.extent).transformed(trans) for trans, row in placed]
        inner = ring_inner((boxes[0].left, min(box.bottom for box in boxes), boxes[-1].right,
                            max(box.top for box in boxes)))
        for trans, row in placed:
            row.floor = inner[1] - RING // 2 - trans.disp.y
            row_canvas = Canvas(cell, trans)
            row.draw(row_canvas)
            for bus, (layer, x, y) in row.pins.items():
                row_canvas.label(layer, bus, x, y)

        # One implant over the diffusion of every row, since the gaps between rows are narrower than the
        # implant's own spacing and width.
        enclosure = rule("nsd.5a")
        diffusion = [db.Box(row.plan.islands[0][0], 0, row.plan.islands[-1][1], row.plan.w).transformed(trans)
                     for trans, row in placed]
        canvas.box("nsdm" if self.device.polarity == "n" else "psdm", diffusion[0].left - enclosure,
                   min(box.bottom for box in diffusion) - enclosure, diffusion[-1].right + enclosure,
                   max(box.top for box in diffusion) + enclosure)
        Ring(self.device.ring, "B").draw(canvas, inner)
        for trans, row in placed:
            row.reach(canvas, inner, trans)

        # each bus as one piece, those of a gate net in several rows joined along its track
        pieces = {}
        for trans, row in placed:
            for bus, (left, right, y) in row.spans.items():
                pieces.setdefault(bus, []).append((left + trans.disp.x, right + trans.disp.x, y + trans.disp.y))
        for bus, found in pieces.items():
            left, right = min(piece[0] for piece in found), max(piece[1] for piece in found)
            self.buses[bus] = Bus(bus.removesuffix("_gate"), left, right, found[0][2])
            for (_left, end, y), (start, _right, _y) in zip(found, found[1:]):
                canvas.box("met2", end, y - BUS // 2, start, y + BUS - BUS // 2)
        return pins(cell, ("B",))

    def placed_buses(self, trans):
        """Every bus of the bank, {bus: Bus}, in the frame that trans gives."""
        found = {}
        for name, bus in self.buses.items():
            a, b = trans * db.Point(bus.left, bus.y), trans * db.Point(bus.right, bus.y)
            found[name] = Bus(bus.net, min(a.x, b.x), max(a.x, b.x), a.y)
        return found


def shared(name, plan):
    """Refuse a row in which a strip of a NAND gate's stack does not join two fingers in the diffusion."""
    for net in INTERNAL:
        strips = [strip for strip in plan.strips if strip.net == net]
        fingers = [finger for finger in plan.fingers if net in (finger.left, finger.right)]
        if fingers and (len(strips) != 1 or len(fingers) != 2):
            raise ValueError(f"{name}: {net} must be one strip between its two fingers")


def checked(c):
    """Refuse a width or length that the kit does not model, before any is drawn."""
    for kind in ("p", "n"):
        device = kit.device(c[f"{kind}dev"])
        for part in PARTS:
            device.check(c[part][kind], c["l"])


def rows(c, kind):
    """(w, devices) of each row of one bank, left to right. A row ends wherever the pfet or the nfet width changes,
    so that both banks break their rows at the same devices."""
    found, last = [], None
    for part in PARTS:
        widths = (c[part]["p"], c[part]["n"])
        if widths != last:
            found.append((c[part][kind], []))
            last = widths
        found[-1][1].extend(device for device in DEVICES[kind] if device[1] == part)
    return found


def islands(devices):
    """The fingers of a row's devices, in lists that each share one island of diffusion."""
    found = [[]]
    for role, _part, left, gate, right in devices:
        found[-1].append(Finger(role, GATE_BUSES[gate], left, right))
        if role in ISLAND_ENDS:
            found.append([])
    return [island for island in found if island]


def planned(groups, w, l):
    """The plan of a row of the islands in groups, with a dummy island at each end, BREAK apart as plan_row
    places them. plan_row breaks the diffusion only where the nets of two neighbours differ, so it plans each
    island on its own."""
    fingers, strips, spans = [], [], []
    x = 0
    for group in ([Finger("dummy", "dummy", "dummy", "dummy")], *groups, [Finger("dummy", "dummy", "dummy", "dummy")]):
        part = plan_row(group, w, l, 0)
        for finger in part.fingers:
            finger.edge += x
        for strip in part.strips:
            strip.left += x
            strip.right += x
        fingers += part.fingers
        strips += part.strips
        spans += [(left + x, right + x) for left, right in part.islands]
        x = spans[-1][1] + BREAK
    return RowPlan(fingers, strips, spans, w, l)


def banks(sizes):
    c = sizes["latch"]
    checked(c)
    return {kind: Bank(kind, c, rows(c, kind)) for kind in ("p", "n")}


def trunks(buses):
    """The met3 trunks, from {kind: {bus: Bus}} in the top cell. The trunks of X and Y stand on their pfet drains,
    over the spans of their gate buses, and the nfet drain bus of each stretches along the drain track to meet
    its trunk. SETB's trunk stands SPREAD left of X's and RESETB's SPREAD right of Y's, their gate buses
    stretched along the track that the two share with nothing else."""
    p, n = buses["p"], buses["n"]
    places = {"X": p["X"].centre, "Y": p["Y"].centre}
    places["SETB"] = min(p["SETB"].centre, places["X"] - SPREAD)
    places["RESETB"] = max(p["RESETB"].centre, places["Y"] + SPREAD)
    lands = {"SETB": [p["SETB"], n["SETB"]], "X": [p["X_gate"], p["X"], n["X"], n["X_gate"]],
             "Y": [p["Y_gate"], p["Y"], n["Y"], n["Y_gate"]], "RESETB": [p["RESETB"], n["RESETB"]]}
    return [Trunk(net, places[net], lands[net]) for net in ("SETB", "X", "Y", "RESETB")]


def wires(buses):
    """Met2 across the gap from each pfet drain of QB, Q and OUT to the nfet drain under it."""
    found = []
    for net in ("QB", "Q", "OUT"):
        upper, lower = buses["p"][net], buses["n"][net]
        x = upper.centre
        found.append((net, db.Box(x - WIRE // 2, lower.y, x + WIRE - WIRE // 2, upper.y)))
    return found


def place(sizes):
    """The whole cell: the pfet bank over the nfet bank, the drains of QB, Q and OUT joined across the gap between
    them, the trunks, and each port labelled on metal."""
    layout, top, _drawn = assembled(sizes)
    return layout, top


def assembled(sizes):
    """The layout and top cell that place draws, with the placements, wires and trunks drawn in it."""
    layout, top = new_layout(NAME)
    found = banks(sizes)
    cells, found_pins = {}, {}
    for kind in ("n", "p"):
        cells[kind] = layout.create_cell(found[kind].name)
        found_pins[kind] = found[kind].place(cells[kind])

    # the nfet bank turned over under the pfet bank, at the same x
    n_trans = db.Trans(db.Trans.M0, db.Vector(0, cells["n"].bbox().top))
    p_trans = db.Trans(db.Vector(0, cells["n"].bbox().height() + TAP_GAP - cells["p"].bbox().bottom))
    trans = {"p": p_trans, "n": n_trans}
    buses = {kind: bank.placed_buses(trans[kind]) for kind, bank in found.items()}
    drawn = {"trans": trans, "wires": wires(buses), "trunks": trunks(buses)}

    canvas = Canvas(top)
    for kind, cell in cells.items():
        top.insert(db.CellInstArray(cell.cell_index(), trans[kind]))
    for _net, box in drawn["wires"]:
        canvas.box("met2", box.left, box.bottom, box.right, box.top)
    for trunk in drawn["trunks"]:
        for landing in trunk.landings():
            canvas.box("met2", landing.left, landing.bottom, landing.right, landing.top)
        for bus in trunk.lands:
            canvas.centred("via2", trunk.x, bus.y, VIA2, VIA2)
        canvas.box("met3", trunk.x - TRUNK // 2, trunk.bottom, trunk.x + TRUNK - TRUNK // 2, trunk.top)
    labelled(canvas, drawn, found_pins)
    return layout, top, drawn


def labelled(canvas, drawn, found_pins):
    """Each signal port on the middle of its trunk or of its wire across the gap, and each rail on a met1 pad over
    its ring's labelled side."""
    for trunk in drawn["trunks"]:
        if trunk.net in PORTS:
            canvas.label("met3", trunk.net, trunk.x, (trunk.bottom + trunk.top) // 2)
    for net, box in drawn["wires"]:
        canvas.label("met2", net, box.center().x, box.center().y)
    for kind, rail in RAILS.items():
        side = max((box for layer, box in found_pins[kind]["B"] if layer == "met1"),
                   key=lambda box: box.width()).transformed(drawn["trans"][kind])
        x, y = side.left + side.height() // 2, side.center().y
        canvas.centred("met1", x, y, side.height(), side.height())
        canvas.label("met1", rail, x, y)
