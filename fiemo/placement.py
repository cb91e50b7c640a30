"""Placement and routing of a block's transistor cells: rows of single devices beside fiemo's Pair and Mirror, each
a cell of its own with its ring or in a ring shared with its neighbours, packed in columns under met3 tracks, one
track a net in each column, with stubs on met2 from every pin to its track and met4 jumpers between the columns."""

import klayout.db as db

from . import devices, kit
from .devices import (BUS, BUS_PITCH, CONTACT, GATE_CONTACT_GAP, M1_STRIP, MCON, RING, RING_CLEARANCE, VIA, Canvas,
                      Ring, Row, orient, plan_row, ring_inner, ringed, shared_well)
from .geometry import column, nm, rule, up
from .mirror import ROW_GAP, STRAP_GAP, STRAP_PITCH
from .primitive import new_layout, pins, ring_for

TRACK = nm(0.50)
TRACK_PITCH = nm(1.10)
PAD = nm(0.50)
STUB_SPACE = nm(0.20)
WELL_GAP = nm(1.30)         # past nwell.2a between the wells of two pfet cells
TAP_GAP = nm(0.50)          # beside an nfet cell, whose edge is the implant round its ring's tap
COLUMN_GAP = WELL_GAP
JUMPER = nm(0.50)
JUMPER_PITCH = nm(1.00)
JUMPER_SPACE = JUMPER_PITCH - JUMPER
HEIGHT_STEP = nm(0.50)
VIA3 = rule("via3.1")
PAD_HALF = nm(0.25)         # half the met2 of a bus beyond its end contacts
INTERNAL_PAD = nm(0.35)     # met1 over an internal strip's cuts, tall enough for m1.6 at the strip width
BUS_SPACE = nm(0.28)        # between the ends of two buses that share a track
FIRST_BUS = nm(0.75)        # from the diffusion's edge to the axis of the nearest bus below, as in a Row
# Between two primitives stacked in a shared ring: past the implant, lvtn and npc spacings of the shapes that face
# each other across it.
GROUP_GAP = nm(0.40)


class Fingers:
    """Fingers of one device in a row with dummies and the device's own ring, for a device that no primitive
    pairs with another."""

    ports = ("D", "G", "S", "B")

    def __init__(self, dev, w, l, count, name, dummies=1, ring=None):
        self.device = kit.device(dev)
        self.device.check(w, l)
        self.name = name
        self.ring = ring_for(self.device, ring, dummies)
        fingers = orient(["M"] * count, "S", {"M": "D"}, {"M": "G"})
        self.plan = plan_row(fingers, nm(w), nm(l), dummies, device=self.device)

    def place(self, cell):
        row = Row(self.device, self.plan, below=["S", "D"], above=["G"])
        self.placed_rows = [(db.Trans(), ringed(Canvas(cell), row, self.ring))]
        return pins(cell, self.ports)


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

    def draw(self, canvas, xs, ports):
        """The shapes, each net's track at its x, and a label on the track of each of ports."""
        for layer, box in self.shapes:
            canvas.box(layer, box.left, box.bottom, box.right, box.top)
        for net, x in xs.items():
            bottom, top = self.reach[net]
            canvas.box("met3", x - TRACK // 2, bottom - PAD // 2, x + TRACK - TRACK // 2, top + PAD // 2)
            if net in ports:
                canvas.label("met3", net, x, (bottom + top) // 2)


def corner(box, side):
    """The centre of a ring's corner at one end (left or right) of its labelled bottom strip."""
    half = box.height() // 2
    x = box.right - half if side == "right" else box.left + half
    return x, box.bottom + half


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

    def __init__(self, dev, l, rows, name, internal=(), dummies=1, ring=None):
        self.device = kit.device(dev)
        self.name = name
        self.ring = ring_for(self.device, ring, dummies)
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
            self.rows.append((plan_row(planned, nm(w), nm(l), dummies, device=self.device), strips,
                              list(gate_bus.values()), nets))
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
        extent = (strap_left, min(box.bottom for box in boxes), max(box.right for box in boxes),
                  max(box.top for box in boxes))
        self.placed_rows = [(trans, row) for trans, row, _nets in drawn]
        if self.ring == "shared":
            shared_well(canvas, self.device, extent)
            return pins(cell, self.ports)
        inner = ring_inner(extent)
        Ring(self.device.ring, "B").draw(canvas, inner)
        for trans, row, _nets in drawn:
            row.reach(canvas, inner, trans)
        return pins(cell, self.ports)


class Group:
    """Primitives of one ring type stacked bottom to top inside one ring round them all, each a cell of its own drawn
    with ring shared, and the dummy ties of every row run out to that ring. The ring list names the ring for each
    primitive, with the group's rail.

    members lists (primitive, net of each of its ports), and the group's ports are those of member n as n.PORT,
    with B for the ring."""

    def __init__(self, name, members, rail, gap=GROUP_GAP):
        kinds = {primitive.device.ring for primitive, _nets in members}
        if len(kinds) != 1:
            raise ValueError(f"group {name} mixes ring types {', '.join(sorted(kinds))}")
        shared = [primitive.name for primitive, _nets in members if primitive.ring != "shared"]
        if shared:
            raise ValueError(f"group {name} holds primitives with rings of their own: {', '.join(shared)}")
        self.name = name
        self.members = members
        self.rail = rail
        self.gap = gap
        self.kind = kinds.pop()
        self.device = members[0][0].device
        self.nets = {f"{number}.{port}": net for number, (_primitive, nets) in enumerate(members)
                     for port, net in nets.items() if port != "B"}
        self.nets["B"] = rail
        self.ports = tuple(self.nets)

    def place(self, cell):
        layout, canvas = cell.layout(), Canvas(cell)
        placed, y = [], 0
        for primitive, _nets in self.members:
            member = layout.create_cell(primitive.name)
            found = primitive.place(member)
            box = unwelled(member)
            trans = db.Trans(db.Vector(-box.left, y - box.bottom))
            cell.insert(db.CellInstArray(member.cell_index(), trans))
            placed.append((primitive, found, trans))
            y += box.height() + self.gap

        extent = unwelled(cell)
        inner = ring_inner((extent.left, extent.bottom, extent.right, extent.top))
        Ring(self.kind, self.rail).draw(canvas, inner)
        found = {}
        for number, (primitive, shapes, trans) in enumerate(placed):
            for row_trans, row in primitive.placed_rows:
                row.reach(canvas, inner, trans * row_trans)
            for port, boxes in shapes.items():
                if port == "B":
                    continue
                found[f"{number}.{port}"] = [(layer, box.transformed(trans)) for layer, box in boxes]
        found["B"] = pins(cell, [self.rail])[self.rail]
        return found


def unwelled(cell):
    """The cell's bounding box on every layer but nwell. The wells of a shared ring's members overlap their
    neighbours' and merge with the ring's, so they take no room of their own."""
    layout, box = cell.layout(), db.Box()
    well = layout.find_layer(*kit.LAYERS["nwell"])
    for index in layout.layer_indexes():
        if index != well:
            box += cell.bbox_per_layer(index)
    return box


class ShortRow(devices.Row):
    """A row whose buses run only between their own contacts, so that buses whose spans leave room between them
    share a track.

    lower and upper list the tracks below and above the row, nearest first, each a list of bus names (an empty
    track leaves a gap). The strips of rail run straight down to the ring, those of an internal net get only
    met1 over their cuts, and those of a raised net rise to a bus above the row past the gate contacts. A
    diode's drain strip is joined to its gate on li."""

    def __init__(self, device, plan, lower, upper, rail=None, internal=(), raised=()):
        super().__init__(device, plan, below=[], above=[])
        self.lower = lower
        self.upper = upper
        self.rail = rail
        self.internal = set(internal)
        self.raised = set(raised)
        self.spans = {}         # bus: (left, right, y)

    def track(self, bus):
        for tracks, side in ((self.lower, -1), (self.upper, 1)):
            for number, names in enumerate(tracks):
                if bus in names:
                    return side, number
        raise KeyError(f"bus {bus} has no track")

    def bus_y(self, net):
        side, number = self.track(net)
        if side < 0:
            return -FIRST_BUS - BUS_PITCH * number
        return self.plan.w + nm(1.10) + BUS_PITCH * number

    @property
    def extent(self):
        left, right = self.plan.islands[0][0], self.plan.islands[-1][1]
        bottom = -FIRST_BUS - BUS_PITCH * (len(self.lower) - 1) - BUS // 2 if self.lower else -nm(0.45)
        top = self.plan.w + nm(1.10) + BUS_PITCH * (len(self.upper) - 1) + BUS // 2 if self.upper else 0
        return self.kept(left, min(bottom, -nm(0.45)), right, max(top, self.plan.w + nm(0.56)))

    def strip_li(self):
        """Bottom and top of the li over a strip's contacts, as Row.draw places them."""
        w = self.plan.w
        ys = column(0, w, CONTACT, rule("licon.2"), rule("licon.5c"))
        return (min(ys[0] - CONTACT // 2 - rule("li.5"), w // 2 - nm(0.175)),
                max(ys[-1] + CONTACT // 2 + rule("li.5"), w // 2 + nm(0.175)))

    def strip_cuts(self):
        """Bottom and top of the met1 over a strip's cuts, as Row.draw places them."""
        bottom, top = self.strip_li()
        cuts = column(bottom, top, MCON, rule("ct.2"), 0)
        return cuts[0] - MCON // 2 - rule("m1.5"), cuts[-1] + MCON // 2 + rule("m1.5"), top

    def riser(self, canvas, x, end, net, downward=False):
        if downward and net == self.rail:
            ring = self.extent[1] - RING_CLEARANCE - RING // 2
            canvas.box("met1", x - M1_STRIP // 2, ring, x + M1_STRIP - M1_STRIP // 2, end)
            return
        if downward and net in self.internal:
            canvas.box("met1", x - M1_STRIP // 2, min(-nm(0.10), end - INTERNAL_PAD), x + M1_STRIP - M1_STRIP // 2,
                       end)
            return
        if downward and net in self.raised:
            near = min(abs(finger.centre(self.plan.l) - x) for finger in self.plan.fingers)
            if near - M1_STRIP < rule("m1.2"):
                raise ValueError(f"a strip of {net} cannot rise past the gate contacts beside it; the gate length "
                                 f"{self.plan.l / 1000:g} um is too short for it")
            bottom, _top, _li = self.strip_cuts()
            canvas.box("met1", x - M1_STRIP // 2, bottom, x + M1_STRIP - M1_STRIP // 2, self.bus_y(net) + BUS // 2)
            canvas.centred("via", x, self.bus_y(net), VIA, VIA)
        else:
            super().riser(canvas, x, end, net, downward)
        left, right, y = self.spans.get(net, (x, x, self.bus_y(net)))
        self.spans[net] = (min(left, x), max(right, x), y)

    def draw(self, canvas):
        super().draw(canvas)
        for bus, (left, right, y) in self.spans.items():
            canvas.box("met2", left - PAD_HALF, y - BUS // 2, right + PAD_HALF, y + BUS - BUS // 2)
            self.pins[bus] = ("met2", (left + right) // 2, y)
            self.spans[bus] = (left - PAD_HALF, right + PAD_HALF, y)
        self.diodes_tied(canvas)

    def diodes_tied(self, canvas):
        """Li from each diode's drain strip up to its gate contact, where the strip does not rise to the gate's
        bus."""
        plan, w, l = self.plan, self.plan.w, self.plan.l
        li_bottom, li_top = self.strip_li()
        head_bottom = w + GATE_CONTACT_GAP - nm(0.09)
        head_top = w + GATE_CONTACT_GAP + CONTACT + nm(0.09)
        for finger in plan.fingers:
            if finger.dummy or finger.gate.removesuffix("_gate") not in (finger.left, finger.right):
                continue
            if finger.gate in self.raised:
                continue
            net = finger.gate.removesuffix("_gate")
            on_left = finger.left == net
            strip = next(strip for strip in plan.strips
                         if (strip.right == finger.edge if on_left else strip.left == finger.edge + l))
            gate = finger.centre(l)
            near = min(abs(other.centre(l) - strip.x) for other in plan.fingers if other is not finger)
            # Beside a short gate the tie leans off the strip's axis toward its own gate, far enough to keep li
            # spacing to the next gate contact, and then covers the strip's whole li, so that the two make one
            # wide rectangle with no notch. Half the strip's li must still lie under it.
            lean = up(max(0, CONTACT + rule("li.3") - near))
            if lean > CONTACT // 2:
                raise ValueError(f"{finger.device}'s diode tie would come within li spacing of the next gate contact; "
                                 f"the gate length {l / 1000:g} um is too short for it")
            x = strip.x + (lean if gate > strip.x else -lean)
            bottom = li_bottom if lean else li_top - nm(0.10)
            canvas.box("li", x - CONTACT // 2, bottom, x + CONTACT - CONTACT // 2, head_top)
            low, high = sorted((x, gate))
            canvas.box("li", low - CONTACT // 2, head_bottom, high + CONTACT - CONTACT // 2, head_top)


class Strand:
    """Single fingers of one device in one row, each with its own drain, gate and source, in the order given,
    with dummies at both ends and the device's ring, drawn for short wiring: see ShortRow.

    fingers lists (device, drain, gate, source) along the row. A net that is both a strip and a gate has a strip
    bus under its name and a gate bus under its name with _gate after it, and a diode among its fingers joins
    the two; a raised net that is also a gate has one bus above the row for both. tracks, where given, names the
    buses of each track below and above, and a side given as None is packed; otherwise the strip buses go below
    and the gate and raised buses above, each on the nearest track that has room for it. The fingers whose
    indices are in apart stand on islands of their own."""

    def __init__(self, dev, w, l, fingers, name, rail=None, internal=(), raised=(), tracks=None, apart=(),
                 dummies=1):
        self.device = kit.device(dev)
        self.device.check(w, l)
        self.name = name
        self.rail = rail
        self.internal = set(internal)
        self.raised = set(raised)
        strips, gates = [], []
        for _device, drain, gate, source in fingers:
            strips += [net for net in (drain, source) if net not in strips and net not in self.internal | {rail}]
            gates += [gate] if gate not in gates else []
        gate_bus = {net: f"{net}_gate" if net in strips and net not in self.raised else net for net in gates}
        self.buses = {net: net for net in strips} | {bus: net for net, bus in gate_bus.items()}
        planned = orient([finger[0] for finger in fingers], {finger[0]: finger[3] for finger in fingers},
                         {finger[0]: finger[1] for finger in fingers},
                         {finger[0]: gate_bus[finger[2]] for finger in fingers})
        self.plan = plan_row(planned, nm(w), nm(l), dummies, apart, self.device)
        lower, upper = tracks or (None, None)
        if lower is None:
            lower = self.packed([net for net in strips if net not in self.raised])
        if upper is None:
            upper = self.packed(list(dict.fromkeys([net for net in strips if net in self.raised]
                                                   + list(gate_bus.values()))))
        self.lower, self.upper = lower, upper
        named = [bus for track in lower + upper for bus in track]
        if sorted(named) != sorted(self.buses):
            raise ValueError(f"the tracks of {name} name the buses {sorted(named)}, not {sorted(self.buses)}")
        self.ports = (*self.buses, "B")
        self.row = None

    def contacts(self, bus):
        """The x of every contact that rises to bus."""
        l = self.plan.l
        xs = [strip.x for strip in self.plan.strips if not strip.dummy and strip.net == bus]
        return xs + [finger.centre(l) for finger in self.plan.fingers if not finger.dummy and finger.gate == bus]

    def packed(self, buses):
        return shared_tracks({bus: (min(self.contacts(bus)) - PAD_HALF, max(self.contacts(bus)) + PAD_HALF)
                              for bus in buses})

    def place(self, cell):
        canvas = Canvas(cell)
        self.row = ShortRow(self.device, self.plan, self.lower, self.upper, self.rail, self.internal, self.raised)
        self.row.draw(canvas)
        for bus, (layer, x, y) in self.row.pins.items():
            canvas.label(layer, bus, x, y)
        inner = ring_inner(self.row.extent)
        Ring(self.device.ring, "B").draw(canvas, inner)
        self.row.reach(canvas, inner)
        return pins(cell, self.ports)


def shared_tracks(spans):
    """Buses, given as {bus: (left, right)}, on tracks nearest first: each bus, from the leftmost, on the first
    track where it keeps BUS_SPACE from every bus already there."""
    tracks = []
    for bus, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for track in tracks:
            if all(right + BUS_SPACE <= spans[other][0] or spans[other][1] + BUS_SPACE <= left for other in track):
                track.append(bus)
                break
        else:
            tracks.append([bus])
    return tracks


def centroid_or_interdigitated(counts):
    """A one-row centroid needs an even count for every device but one."""
    return "centroid" if sum(count % 2 for count in counts) <= 1 else "interdigitated"


def pair_pattern(nf):
    return "ABBA" if nf % 2 == 0 else "ABAB"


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
    return height_of(ordered(group))


def height_of(stack):
    """The height of cells stacked bottom to top in the order given."""
    return (sum(block["box"].height() for block in stack)
            + sum(gap(lower, upper) for lower, upper in zip(stack, stack[1:])))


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


def arrangement(drawn, aspect):
    """The columns of least area, no wider than aspect times their height, over column heights from the tallest
    cell to all cells in one column."""
    low = max(block["box"].height() for block in drawn)
    high = stack_height(drawn)
    best = None
    for height in range(low, high + HEIGHT_STEP, HEIGHT_STEP):
        columns = columns_for(drawn, height)
        if width(columns) <= aspect * max(stack_height(group) for group in columns):
            if best is None or area(columns) < area(best):
                best = columns
    return best


def chosen(drawn, columns):
    """The drawn cells in the columns that name them, each cell named once."""
    if not columns or not all(columns):
        raise ValueError("the column list has an empty column or none at all")
    by_name = {block["cell"].name: block for block in drawn}
    named = [cell for column in columns for cell in column]
    unknown = sorted(set(named) - set(by_name))
    twice = sorted({cell for cell in named if named.count(cell) > 1})
    left_out = sorted(set(by_name) - set(named))
    for cells, what in ((unknown, "names no drawn cell"), (twice, "names a cell twice"),
                        (left_out, "leaves out cells")):
        if cells:
            raise ValueError(f"the column list {what}: {', '.join(cells)}")
    return [[by_name[cell] for cell in column] for column in columns]


def nets_of(stack):
    nets = []
    for block in stack:
        nets += [net for net in block["nets"].values() if net not in nets]
    return nets


def toward_neighbours(column_nets, number, left, width):
    """The track of each net of one column that spans left to left + width: first those that it shares only with
    columns on its left, the nearest column's at the left edge, then its own and those shared on both sides, and
    at the right edge those that it shares only with columns on its right, the nearest column's at the edge."""
    def side(net):
        holders = [n for n, nets in enumerate(column_nets) if net in nets]
        if min(holders) < number == max(holders):
            return 0, -min(holders)
        if min(holders) == number < max(holders):
            return 2, -max(holders)
        return 1, 0

    nets = sorted(column_nets[number], key=side)
    rightward = [net for net in nets if side(net)[0] == 2]
    xs = {net: left + TRACK_PITCH // 2 + TRACK_PITCH * n for n, net in enumerate(nets) if net not in rightward}
    end = left + width - TRACK_PITCH // 2 - TRACK_PITCH * (len(rightward) - 1)
    xs.update({net: end + TRACK_PITCH * n for n, net in enumerate(rightward)})
    return xs


def place(name, ports, blocks, aspect, columns=None):
    """The whole cell name from blocks, a list of (primitive, net of each of its ports): the cells packed in
    columns no wider in all than aspect times their height, each column routed under its own tracks, and each of
    ports labelled on its leftmost track.

    columns, where given, names the cells of each column bottom to top in place of that packing, and aspect is
    not used. Each column's tracks then run from the nets that it shares with columns on its left to those that
    it shares with columns on its right, so that the jumpers between neighbouring columns stay short."""
    layout, top = new_layout(name)
    drawn = []
    for primitive, nets in blocks:
        cell = layout.create_cell(primitive.name)
        found = primitive.place(cell)
        drawn.append({"cell": cell, "found": found, "nets": nets, "box": cell.bbox(),
                      "well": primitive.device.polarity == "p"})

    # columns left to right, cells bottom to top, each column's tracks over its cells
    canvas = Canvas(top)
    stacks = [ordered(group) for group in arrangement(drawn, aspect)] if columns is None else chosen(drawn, columns)
    column_nets = [nets_of(stack) for stack in stacks]
    tracks = {}                 # (net, column): [x, bottom, top]
    x = 0
    for number, stack in enumerate(stacks):
        nets = column_nets[number]
        if columns is None:
            xs = {net: x + TRACK_PITCH // 2 + TRACK_PITCH * n for n, net in enumerate(nets)}
        else:
            xs = toward_neighbours(column_nets, number, x, column_width(stack))
        router, y, below = Router(), 0, None
        for block in stack:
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
        x += column_width(stack) + COLUMN_GAP
    jumpers(canvas, tracks, max(height_of(stack) for stack in stacks))

    # tracks, and each port labelled on its leftmost track
    labelled = set()
    for (net, _number), (track_x, bottom, top_y) in sorted(tracks.items(), key=lambda item: item[0][1]):
        canvas.box("met3", track_x - TRACK // 2, bottom - PAD // 2, track_x + TRACK - TRACK // 2, top_y + PAD // 2)
        if net in ports and net not in labelled:
            canvas.label("met3", net, track_x, (bottom + top_y) // 2)
            labelled.add(net)
    missing = set(ports) - labelled
    if missing:
        raise RuntimeError(f"no cell of {name} reaches the ports {', '.join(sorted(missing))}")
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
