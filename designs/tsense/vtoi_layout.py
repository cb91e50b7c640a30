"""Layout of tsense_vtoi: fiemo's Pair, Mirror and rows of single devices, each a cell of its own with its ring,
packed in columns under met3 tracks, one track a net in each column, with met4 jumpers between the columns."""

import klayout.db as db

from fiemo import devices, kit
from fiemo.devices import BUS, M1_STRIP, VIA, Canvas, Ring, orient, plan_row, ring_inner
from fiemo.geometry import nm, rule
from fiemo.mirror import ROW_GAP, STRAP_GAP, STRAP_PITCH, Mirror
from fiemo.pair import Pair
from fiemo.primitive import new_layout, pins

from .ptat_layout import PAD, TRACK, TRACK_PITCH, Fingers, Router, route_block

NAME = "tsense_vtoi"
PORTS = ("VDD", "VSS", "VPTAT", "PBIAS", "CT", "Q", "QB")
WELL_GAP = nm(1.30)         # past nwell.2a between the wells of two pfet cells
TAP_GAP = nm(0.50)          # beside an nfet cell, whose edge is the implant round its ring's tap
COLUMN_GAP = WELL_GAP
JUMPER = nm(0.50)
JUMPER_PITCH = nm(1.00)
JUMPER_SPACE = JUMPER_PITCH - JUMPER
HEIGHT_STEP = nm(0.50)
# A flat strip packs least area but gives the converter's floorplan no shape to use.
ASPECT = 5
VIA3 = rule("via3.1")
INTERNAL_PAD = nm(0.35)     # met1 over an internal strip's cuts, tall enough for m1.6 at the strip width


class ChainRow(devices.Row):
    """A row whose internal strips are contacted on met1 but rise to no bus, because the diffusion already joins
    the two fingers beside each of them."""

    def __init__(self, device, plan, below, above, internal):
        super().__init__(device, plan, below, above)
        self.internal = internal

    def riser(self, canvas, x, end, net, downward=False):
        if net in self.internal:
            canvas.box("met1", x - M1_STRIP // 2, min(-nm(0.10), end - INTERNAL_PAD), x + M1_STRIP - M1_STRIP // 2, end)
        else:
            super().riser(canvas, x, end, net, downward)


class Devices:
    """Single fingers, each with its own drain, gate and source, in one row or in rows one above the other, with
    dummies at both ends of each row and one ring round them all.

    rows lists (w, fingers) bottom to top, and fingers lists (device, drain, gate, source) along the row. A net in
    internal is a strip between two fingers of one row and gets no bus. The buses of one net, in different rows or
    a gate bus and a strip bus of one row (a diode), are strapped together beyond the rows' left end, as in a
    Mirror, and only the first of them is labelled."""

    def __init__(self, dev, l, rows, name, internal=(), dummies=1):
        self.device = kit.device(dev)
        self.name = name
        self.internal = set(internal)
        self.rows = []          # (plan, below, above, net of each bus)
        ports = []
        for w, fingers in rows:
            self.device.check(w, l)
            strips, gates = [], []
            for _device, drain, gate, source in fingers:
                strips += [net for net in (drain, source) if net not in strips and net not in self.internal]
                gates += [gate] if gate not in gates else []
            gate_bus = {net: f"{net}_gate" if net in strips else net for net in gates}
            planned = orient([finger[0] for finger in fingers], {finger[0]: finger[3] for finger in fingers},
                             {finger[0]: finger[1] for finger in fingers},
                             {finger[0]: gate_bus[finger[2]] for finger in fingers})
            nets = {**{net: net for net in strips}, **{bus: net for net, bus in gate_bus.items()}}
            self.rows.append((plan_row(planned, nm(w), nm(l), dummies), strips, list(gate_bus.values()), nets))
            ports += [net for net in strips + gates if net not in ports]
        self.ports = (*ports, "B")

    def place(self, cell):
        canvas = Canvas(cell)
        drawn, top = [], None
        for plan, below, above, nets in self.rows:
            row = ChainRow(self.device, plan, below, above, self.internal)
            _left, bottom, _right, row_top = row.extent
            trans = db.Trans() if top is None else db.Trans(db.Vector(0, top + ROW_GAP - bottom))
            row.draw(Canvas(cell, trans))
            drawn.append((trans, row, nets))
            top = (trans * db.Point(0, row_top)).y

        # buses of one net joined by met1 straps beyond the rows' left end
        buses = {}
        for trans, row, nets in drawn:
            for bus in row.below + row.above:
                _layer, x, y = row.pins[bus]
                buses.setdefault(nets[bus], []).append(trans * db.Point(x, y))
        left = min(row.plan.islands[0][0] for _trans, row, _nets in drawn)
        strap_left = left
        for number, (net, points) in enumerate(item for item in buses.items() if len(item[1]) > 1):
            x = left - STRAP_GAP - M1_STRIP // 2 - number * STRAP_PITCH
            strap_left = x - M1_STRIP // 2
            ys = [point.y for point in points]
            canvas.box("met1", strap_left, min(ys) - BUS // 2, strap_left + M1_STRIP, max(ys) + BUS // 2)
            for y in ys:
                canvas.box("met2", strap_left, y - BUS // 2, left, y + BUS - BUS // 2)
                canvas.centred("via", x, y, VIA, VIA)
        for net, points in buses.items():
            canvas.label("met2", net, points[0].x, points[0].y)

        boxes = [db.Box(*row.extent).transformed(trans) for trans, row, _nets in drawn]
        inner = ring_inner((strap_left, min(box.bottom for box in boxes), max(box.right for box in boxes),
                            max(box.top for box in boxes)))
        Ring(self.device.ring, "B").draw(canvas, inner)
        for trans, row, _nets in drawn:
            row.reach(canvas, inner, trans)
        return pins(cell, self.ports)


def centroid_or_interdigitated(counts):
    """A one-row centroid needs an even count for every device but one."""
    return "centroid" if sum(count % 2 for count in counts) <= 1 else "interdigitated"


def pair_pattern(nf):
    return "ABBA" if nf % 2 == 0 else "ABAB"


def blocks(sizes):
    """Each transistor cell with the net of each of its ports."""
    v = sizes["vtoi"]
    bias, amp, sink, cascode = v["bias"], v["input"], v["sink"], v["cascode"]
    load, follower, stack, source, discharge, switch = (v[part] for part in
                                                        ("load", "follower", "stack", "source", "discharge", "switch"))
    branches = [bias[branch] for branch in ("tail", "sink", "cascode", "replica")]
    series, replica = stack["series"], stack["replica_series"]

    # Stack from VS down to ground, then the replica from ground up to VG, so that one row is one diffusion.
    # Strings of unequal width take a row each.
    chain = [(f"ST{n}", "VS" if n == 1 else f"S{n - 1}", "VG", "VSS" if n == series else f"S{n}")
             for n in range(1, series + 1)]
    replica_chain = [(f"RP{n}", "VG" if n == 1 else f"R{n - 1}", "VG", "VSS" if n == replica else f"R{n}")
                     for n in range(replica, 0, -1)]
    if stack["replica_w"] == stack["w"]:
        strings = [(stack["w"], chain + replica_chain)]
    else:
        strings = [(stack["w"], chain), (stack["replica_w"], replica_chain)]
    internal = [f"S{n}" for n in range(1, series)] + [f"R{n}" for n in range(1, replica)]

    def mirror(part, ratio, diode, name, nf=1):
        counts = [int(unit) * nf for unit in ratio.split(":")]
        return Mirror(dev=part["dev"], w=part["w"], l=part["l"], nf=nf, ratio=ratio, diode=diode,
                      pattern=centroid_or_interdigitated(counts), ring=kit.device(part["dev"]).ring,
                      name=f"{NAME}_{name}")

    return [
        (mirror(bias, ":".join(str(count) for count in branches), False, "bias"),
         {"IN": "TAIL", "G": "PBIAS", "OUT1": "NB", "OUT2": "NC", "OUT3": "VG", "S": "VDD", "B": "VDD"}),
        (Pair(dev=amp["dev"], w=amp["w"], l=amp["l"], nf=amp["nf"], ratio="1:1", pattern=pair_pattern(amp["nf"]),
              ring="nwell", name=f"{NAME}_input"),
         {"DA": "F1", "GA": "VPTAT", "DB": "F2", "GB": "VS", "S": "TAIL", "B": "VDD"}),
        (mirror(sink, "1:1:1", True, "sink", sink["nf"]),
         {"IN": "NB", "OUT1": "F1", "OUT2": "F2", "S": "VSS", "B": "VSS"}),
        (Pair(dev=cascode["dev"], w=cascode["w"], l=cascode["l"], nf=cascode["nf"], ratio="1:1",
              pattern=pair_pattern(cascode["nf"]), common="gate", ring="ptap", name=f"{NAME}_cascode"),
         {"DA": "O1", "SA": "F1", "DB": "OUT", "SB": "F2", "G": "NC", "B": "VSS"}),
        (Fingers(cascode["dev"], cascode["bias_w"], cascode["bias_l"], 1, f"{NAME}_cascode_bias"),
         {"D": "NC", "G": "NC", "S": "VSS", "B": "VSS"}),
        (mirror(load, "1:1", True, "load", load["nf"]),
         {"IN": "O1", "OUT1": "OUT", "S": "VDD", "B": "VDD"}),
        (Fingers(follower["dev"], follower["w"], follower["l"], 1, f"{NAME}_follower"),
         {"D": "CH", "G": "OUT", "S": "VS", "B": "VSS"}),
        (Devices(stack["dev"], stack["l"], strings, f"{NAME}_stack", internal),
         {"VS": "VS", "VSS": "VSS", "VG": "VG", "B": "VSS"}),
        (mirror(source, "1:1:1", False, "source"),
         {"IN": "XA", "G": "CH", "OUT1": "XB", "OUT2": "XC", "S": "VDD", "B": "VDD"}),
        (Devices(source["dev"], source["cascode_l"],
                 [(source["cascode_w"], [("DIODE", "CH", "CH", "XA"), ("OUT", "SRC", "CH", "XB"),
                                         ("COPY", "DN", "CH", "XC")])], f"{NAME}_source_cascode"),
         {"CH": "CH", "SRC": "SRC", "DN": "DN", "XA": "XA", "XB": "XB", "XC": "XC", "B": "VDD"}),
        (mirror(discharge, "1:1", False, "discharge"),
         {"IN": "YA", "G": "DN", "OUT1": "YB", "S": "VSS", "B": "VSS"}),
        (Devices(discharge["dev"], discharge["cascode_l"],
                 [(discharge["cascode_w"], [("DIODE", "DN", "DN", "YA"), ("OUT", "SNK", "DN", "YB")])],
                 f"{NAME}_discharge_cascode"),
         {"DN": "DN", "SNK": "SNK", "YA": "YA", "YB": "YB", "B": "VSS"}),
        (Pair(dev=switch["pdev"], w=switch["w"], l=switch["l"], ratio="1:1", pattern="ABAB", ring="nwell",
              name=f"{NAME}_charge"),
         {"DA": "CT", "GA": "Q", "DB": "VSS", "GB": "QB", "S": "SRC", "B": "VDD"}),
        (Pair(dev=switch["ndev"], w=switch["w"], l=switch["l"], ratio="1:1", pattern="ABAB", ring="ptap",
              name=f"{NAME}_discharge_switch"),
         {"DA": "CT", "GA": "Q", "DB": "VDD", "GB": "QB", "S": "SNK", "B": "VSS"}),
    ]


def track_count(group):
    return len({net for block in group for net in block["nets"].values()})


def column_width(group):
    return max(max(block["box"].width() for block in group), track_count(group) * TRACK_PITCH)


def ordered(group):
    """A column's cells bottom to top: the pfet cells, widest first, then the nfet cells, so that the column has
    at most one junction between the two kinds."""
    return sorted(group, key=lambda block: (not block["well"], -block["box"].width()))


def gap(lower, upper):
    return WELL_GAP if lower["well"] and upper["well"] else TAP_GAP


def stack_height(group):
    group = ordered(group)
    return (sum(block["box"].height() for block in group)
            + sum(gap(lower, upper) for lower, upper in zip(group, group[1:])))


def columns_for(drawn, height):
    """Cells widest first into columns no taller than height, each cell in the first column with room."""
    columns = []
    for block in sorted(drawn, key=lambda block: (-block["box"].width(), -block["box"].height())):
        for group in columns:
            if stack_height(group + [block]) <= height:
                group.append(block)
                break
        else:
            columns.append([block])
    return columns


def width(columns):
    return sum(column_width(group) for group in columns) + COLUMN_GAP * (len(columns) - 1)


def area(columns):
    return width(columns) * max(stack_height(group) for group in columns)


def arrangement(drawn):
    """The columns of least area, no wider than ASPECT times their height, over column heights from the tallest
    cell to all cells in one column."""
    low = max(block["box"].height() for block in drawn)
    high = stack_height(drawn)
    best = None
    for height in range(low, high + HEIGHT_STEP, HEIGHT_STEP):
        columns = columns_for(drawn, height)
        if width(columns) <= ASPECT * max(stack_height(group) for group in columns):
            if best is None or area(columns) < area(best):
                best = columns
    return best


def place(sizes):
    """The whole cell: the cells packed in columns, each column routed under its own tracks."""
    layout, top = new_layout(NAME)
    drawn = []
    for primitive, nets in blocks(sizes):
        cell = layout.create_cell(primitive.name)
        found = primitive.place(cell)
        drawn.append({"cell": cell, "found": found, "nets": nets, "box": cell.bbox(),
                      "well": primitive.device.polarity == "p"})

    # columns left to right, cells bottom to top, each column's tracks over its cells
    canvas = Canvas(top)
    columns = arrangement(drawn)
    tracks = {}                 # (net, column): [x, bottom, top]
    x = 0
    for number, group in enumerate(columns):
        nets = []
        for block in ordered(group):
            nets += [net for net in block["nets"].values() if net not in nets]
        xs = {net: x + TRACK_PITCH // 2 + TRACK_PITCH * n for n, net in enumerate(nets)}
        router, y, below = Router(), 0, None
        for block in ordered(group):
            box = block["box"]
            y += gap(below, block) if below else 0
            trans = db.Trans(db.Vector(x - box.left, y - box.bottom))
            top.insert(db.CellInstArray(block["cell"].cell_index(), trans))
            route_block(router, block["found"], block["nets"], trans, xs)
            y += box.height()
            below = block
        clashes = router.clashes()
        if clashes:
            raise RuntimeError(f"stubs of different nets too close in column {number + 1}: {clashes}")
        for layer, box in router.shapes:
            canvas.box(layer, box.left, box.bottom, box.right, box.top)
        tracks.update({(net, number): [xs[net], *router.reach[net]] for net in nets})
        x += column_width(group) + COLUMN_GAP
    jumpers(canvas, tracks, max(stack_height(group) for group in columns))

    # tracks, and each port labelled on its leftmost track
    labelled = set()
    for (net, _number), (track_x, bottom, top_y) in sorted(tracks.items(), key=lambda item: item[0][1]):
        canvas.box("met3", track_x - TRACK // 2, bottom - PAD // 2, track_x + TRACK - TRACK // 2, top_y + PAD // 2)
        if net in PORTS and net not in labelled:
            canvas.label("met3", net, track_x, (bottom + top_y) // 2)
            labelled.add(net)
    missing = set(PORTS) - labelled
    if missing:
        raise RuntimeError(f"no cell of {NAME} reaches the ports {', '.join(sorted(missing))}")
    return layout, top


def jumpers(canvas, tracks, height):
    """Met4 between the tracks of one net in different columns, as near as it can lie to the middle of the
    height that the tracks share, and the tracks stretched to it. Jumpers that overlap along x keep a pitch apart,
    and those that find no room beside the cells go above them."""
    spread = {}
    for (net, _number), track in tracks.items():
        spread.setdefault(net, []).append(track)
    spread = {net: ends for net, ends in sorted(spread.items()) if len(ends) > 1}
    slots = range(JUMPER_PITCH // 2, height + JUMPER_PITCH * len(spread), JUMPER_PITCH)
    taken = []                  # (y, left, right)
    for net, ends in spread.items():
        left, right = min(end[0] for end in ends) - PAD // 2, max(end[0] for end in ends) + PAD // 2
        wanted = (max(end[1] for end in ends) + min(end[2] for end in ends)) // 2
        y = min((y for y in slots if not any(abs(y - other) < JUMPER_PITCH and left < other_right + JUMPER_SPACE
                                             and other_left < right + JUMPER_SPACE
                                             for other, other_left, other_right in taken)),
                key=lambda y: abs(y - wanted))
        taken.append((y, left, right))
        canvas.box("met4", left, y - JUMPER // 2, right, y + JUMPER - JUMPER // 2)
        for end in ends:
            canvas.centred("via3", end[0], y, VIA3, VIA3)
            end[1], end[2] = min(end[1], y), max(end[2], y)
