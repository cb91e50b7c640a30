"""MOS rows and tap rings drawn with klayout.db from fiemo's own shapes."""

import dataclasses

import klayout.db as db

from . import kit
from .geometry import STEP, Canvas, column, down, nm, rule, up

CONTACT = rule("licon.1")
MCON = rule("ct.1")
VIA = rule("via.1a")
M1_STRIP = up(VIA + 2 * rule("via.4a"))            # carries a via on its axis
GATE_PAD = up(CONTACT + 2 * rule("licon.8"))
MIN_PITCH = max(GATE_PAD + rule("poly.2"), M1_STRIP + rule("m1.2"))
# Strip widths are whole multiples of two grid steps, so that a contact centred in a strip is on the grid.
INNER = up(CONTACT + 2 * rule("licon.11"), 2 * STEP)
OUTER = up(rule("licon.11") + CONTACT + rule("licon.5c"), 2 * STEP)
BREAK = rule("difftap.3")
THICK_BREAK = rule("difftap.15a")
# The thick-oxide marker also covers the tip implant, which encloses n diffusion by more than difftap.22 asks.
THICK_MARGIN = max(rule("difftap.22"), rule("hvntm.3"))
THICK_KEEP = up(rule("hvi.2a") // 2)
GATE_CONTACT_GAP = nm(0.30)                         # diffusion edge to poly contact, past licon.14 and the implant
BUS = nm(0.40)
BUS_PITCH = nm(0.68)
RING = up(CONTACT + 2 * rule("licon.7"))
RING_CLEARANCE = nm(0.60)


@dataclasses.dataclass
class Finger:
    """One gate of a row and the nets of the diffusion on each side of it."""
    device: str
    gate: str
    left: str
    right: str
    edge: int = 0       # gate's left edge, database units

    def centre(self, l):
        """The gate's centre on the grid, where its contact sits."""
        return down(self.edge + l // 2)

    @property
    def dummy(self):
        return self.device == "dummy"


@dataclasses.dataclass
class Strip:
    """A contacted stretch of diffusion between gates or at an island's end."""
    net: str
    left: int
    right: int
    dummy: bool

    @property
    def x(self):
        return (self.left + self.right) // 2


@dataclasses.dataclass
class RowPlan:
    fingers: list
    strips: list
    islands: list        # (left, right) of each diffusion island
    w: int
    l: int


def orient(devices, source, drains, gates):
    """Give each finger its left and right net so that neighbours share diffusion where the nets allow.

    source is one net for every device, or a dict that gives each device its own. A strip is shared by two
    neighbours that have its net in common. Both starting orientations are tried and the one with fewer
    diffusion breaks is kept."""
    sources = source if isinstance(source, dict) else {name: source for name in drains}
    best = None
    for first_left_is_source in (True, False):
        fingers, breaks, previous = [], 0, None
        for name in devices:
            drain, own = drains[name], sources[name]
            if previous is None:
                left = own if first_left_is_source else drain
            elif previous in (own, drain):
                left = previous
            else:
                breaks, left = breaks + 1, own
            right = drain if left == own else own
            fingers.append(Finger(name, gates[name], left, right))
            previous = right
        if best is None or breaks < best[0]:
            best = (breaks, fingers)
    return best[1]


def island_space(device):
    """Diffusion spacing between the islands of a row of device, or of a thin-oxide row when device is None."""
    return THICK_BREAK if device is not None and device.thick else BREAK


def plan_row(fingers, w, l, dummies, apart=(), device=None):
    """Place the fingers and the dummy groups at each end along x. Dummies are islands of their own, and so is
    each finger whose index is in apart. A thick-oxide device must be given, for its wider island spacing."""
    if device is not None and device.thick and l < rule("poly.13"):
        raise ValueError(f"{device.name} needs a gate of at least {kit.RULES['poly.13']:g} um, not {l / 1000:g} um")
    inner = max(INNER, up(MIN_PITCH - l, 2 * STEP))
    space = island_space(device)
    rail = "dummy"
    placed, strips, islands = [], [], []

    def island(group, x):
        start = x
        strips.append(Strip(group[0].left, x, x + OUTER, group[0].dummy))
        x += OUTER
        for n, finger in enumerate(group):
            finger.edge = x
            placed.append(finger)
            x += l
            last = n == len(group) - 1
            width = OUTER if last else inner
            strips.append(Strip(finger.right, x, x + width, finger.dummy))
            x += width
        islands.append((start, x))
        return x + space

    groups, current = [], []
    for number, finger in enumerate(fingers):
        if current and (finger.left != current[-1].right or number in apart or number - 1 in apart):
            groups.append(current)
            current = []
        current.append(finger)
    if current:
        groups.append(current)
    dummy_group = [Finger("dummy", rail, rail, rail) for _ in range(dummies)]

    x = 0
    if dummies:
        x = island([dataclasses.replace(f) for f in dummy_group], x)
    for group in groups:
        x = island(group, x)
    if dummies:
        x = island([dataclasses.replace(f) for f in dummy_group], x)
    return RowPlan(placed, strips, islands, w, l)


class Row:
    """Draws a planned row: diffusion, gates, contacts to met1, and met2 buses for every net but the rail."""

    def __init__(self, device, plan, below, above):
        self.device = device
        self.plan = plan
        self.below = below          # nets of the buses under the row, nearest first
        self.above = above          # nets of the buses over the gate contacts, nearest first
        self.pins = {}
        self.ties = []

    def bus_y(self, net):
        w = self.plan.w
        if net in self.below:
            return -nm(0.75) - BUS_PITCH * self.below.index(net)
        return w + nm(1.10) + BUS_PITCH * self.above.index(net)

    @property
    def extent(self):
        """(left, bottom, right, top) of everything that the ring must enclose."""
        left, right = self.plan.islands[0][0], self.plan.islands[-1][1]
        bottom = min([self.bus_y(net) - BUS // 2 for net in self.below] + [-nm(0.45)])
        top = max([self.bus_y(net) + BUS // 2 for net in self.above] + [self.plan.w + nm(0.56)])
        return self.kept(left, bottom, right, top)

    def kept(self, left, bottom, right, top):
        """The extent grown, for a thick-oxide row, to half the hvi spacing above and below its marker.

        Rows of one cell are stacked a small gap apart, so each row keeps that half inside its own extent and
        two markers never come closer than hvi.2a. Sideways the ring's clearance already leaves difftap.23."""
        if not self.device.thick:
            return left, bottom, right, top
        _left, marker_bottom, _right, marker_top = self.thick_marker()
        return left, min(bottom, marker_bottom - THICK_KEEP), right, max(top, marker_top + THICK_KEEP)

    def gate_top(self):
        """Top of the poly pads over the gate contacts."""
        return self.plan.w + GATE_CONTACT_GAP + CONTACT + rule("licon.8a")

    def thick_marker(self):
        """The hvi box: round every island and, since poly must not cross its edge, over every gate and pad."""
        left, right = self.plan.islands[0][0], self.plan.islands[-1][1]
        return left - THICK_MARGIN, -THICK_MARGIN, right + THICK_MARGIN, self.gate_top() + THICK_MARGIN

    def draw(self, canvas):
        plan, w, l = self.plan, self.plan.w, self.plan.l
        polarity = self.device.polarity

        # diffusion, implant and threshold marker
        for left, right in plan.islands:
            canvas.box("diff", left, 0, right, w)
        left, right = plan.islands[0][0], plan.islands[-1][1]
        enclosure = rule("nsd.5a")
        canvas.box("nsdm" if polarity == "n" else "psdm", left - enclosure, -enclosure, right + enclosure, w + enclosure)
        if self.device.threshold in ("lvt", "native"):
            margin = rule("lvtn.4b")
            canvas.box("lvtn", left - margin, -margin, right + margin, w + margin)
        if self.device.thick:
            self.thick_markers(canvas)

        # gates and their contacts
        contact_bottom = w + GATE_CONTACT_GAP
        contact_y = contact_bottom + CONTACT // 2
        pad_width = max(l, GATE_PAD)
        pad_bottom = contact_bottom - rule("licon.8a")
        pad_top = self.gate_top()
        li_bottom, li_top = contact_bottom - nm(0.09), contact_bottom + CONTACT + nm(0.09)
        for finger in plan.fingers:
            x = finger.centre(l)
            canvas.box("poly", finger.edge, -rule("poly.8"), finger.edge + l, pad_top)
            if pad_width > l:
                canvas.box("poly", x - pad_width // 2, pad_bottom, x + pad_width - pad_width // 2, pad_top)
            canvas.centred("licon", x, contact_y, CONTACT, CONTACT)
            canvas.box("li", x - CONTACT // 2, li_bottom, x + CONTACT - CONTACT // 2, li_top)
            if not finger.dummy:
                canvas.centred("mcon", x, contact_y, MCON, MCON)
                self.riser(canvas, x, contact_y - MCON // 2 - rule("m1.5"), finger.gate)
        npc = rule("licon.15")
        xs = [finger.centre(l) for finger in plan.fingers]
        canvas.box("npc", min(xs) - CONTACT // 2 - npc, contact_bottom - npc, max(xs) + CONTACT // 2 + npc, contact_bottom + CONTACT + npc)

        # source and drain strips
        margin = rule("licon.5c")
        for strip in plan.strips:
            ys = column(0, w, CONTACT, rule("licon.2"), margin)
            for y in ys:
                canvas.centred("licon", strip.x, y, CONTACT, CONTACT)
            bottom = min(ys[0] - CONTACT // 2 - rule("li.5"), w // 2 - nm(0.175))
            top = max(ys[-1] + CONTACT // 2 + rule("li.5"), w // 2 + nm(0.175))
            if strip.dummy:
                bottom = -nm(0.45)
            canvas.box("li", strip.x - CONTACT // 2, bottom, strip.x + CONTACT - CONTACT // 2, top)
            if strip.dummy:
                continue
            cuts = column(bottom, top, MCON, rule("ct.2"), 0)
            for y in cuts:
                canvas.centred("mcon", strip.x, y, MCON, MCON)
            self.riser(canvas, strip.x, cuts[-1] + MCON // 2 + rule("m1.5"), strip.net, downward=True)

        # dummy tie-offs on li, out to the ring
        for n, (start, end) in enumerate(plan.islands):
            group = [strip for strip in plan.strips if start <= strip.x <= end]
            if group and group[0].dummy:
                gates = [finger.centre(l) for finger in plan.fingers if finger.dummy and start <= finger.edge <= end]
                outward = -1 if n == 0 else 1
                self.tie(canvas, start, end, gates, li_bottom, li_top, outward)

        # buses
        for net in self.below + self.above:
            y = self.bus_y(net)
            canvas.box("met2", left, y - BUS // 2, right, y + BUS - BUS // 2)
            self.pins[net] = ("met2", (left + right) // 2, y)

    def thick_markers(self, canvas):
        """hvi over the row, hvntm over n diffusion, and for a native device LVID round every gate."""
        plan, w, l = self.plan, self.plan.w, self.plan.l
        gaps = [after[0] - before[1] for before, after in zip(plan.islands, plan.islands[1:])]
        if any(gap < THICK_BREAK for gap in gaps):
            raise ValueError(f"the islands of a {self.device.name} row stand closer than difftap.15a; "
                             f"plan the row with its device")
        canvas.box("hvi", *self.thick_marker())
        if self.device.polarity == "n":
            margin = rule("hvntm.3")
            canvas.box("hvntm", plan.islands[0][0] - margin, -margin, plan.islands[-1][1] + margin, w + margin)
        if self.device.threshold == "native":
            margin = rule("lvid")
            for finger in plan.fingers:
                canvas.box("lvid", finger.edge - margin, -margin, finger.edge + l + margin, w + margin)

    def riser(self, canvas, x, end, net, downward=False):
        """A met1 strip from a contact to its net's bus, with a via there."""
        y = self.bus_y(net)
        half = BUS // 2
        if downward:
            canvas.box("met1", x - M1_STRIP // 2, y - half, x + M1_STRIP - M1_STRIP // 2, end)
        else:
            canvas.box("met1", x - M1_STRIP // 2, end, x + M1_STRIP - M1_STRIP // 2, y + half)
        canvas.centred("via", x, y, VIA, VIA)

    def tie(self, canvas, start, end, gates, li_bottom, li_top, outward):
        """Li straps joining a dummy island's strips and gates; reach() runs them out to the ring."""
        strips = (start, -nm(0.45), end, -nm(0.28))
        heads = (min(gates) - CONTACT // 2, li_bottom, max(gates) + CONTACT - CONTACT // 2, li_top)
        for strap in (strips, heads):
            canvas.box("li", *strap)
            self.ties.append((strap, outward))

    def reach(self, canvas, inner, trans=None):
        """Run each dummy strap out into the ring's li, whose hole is inner, for the row drawn through trans."""
        trans = trans or db.Trans()
        for strap, outward in self.ties:
            box = db.Box(*strap).transformed(trans)
            if trans.angle == 2:
                outward = -outward
            if outward < 0:
                canvas.box("li", inner[0] - RING // 2, box.bottom, box.left, box.top)
            else:
                canvas.box("li", box.right, box.bottom, inner[2] + RING // 2, box.top)


class Ring:
    """A closed loop of tap with contacts all along it, li and met1 over it, and the rail label on met1."""

    def __init__(self, kind, rail):
        if kind not in ("ptap", "nwell"):
            raise ValueError(f"ring must be ptap, nwell or none, not {kind!r}")
        self.kind = kind
        self.rail = rail

    def draw(self, canvas, inner):
        left, bottom, right, top = inner
        outer = (left - RING, bottom - RING, right + RING, top + RING)
        sides = [
            (outer[0], outer[1], outer[2], bottom),      # bottom, corners included
            (outer[0], top, outer[2], outer[3]),         # top, corners included
            (outer[0], bottom, left, top),               # left
            (right, bottom, outer[2], top),              # right
        ]
        for layer in ("tap", "li", "met1"):
            for side in sides:
                canvas.box(layer, *side)

        implant = "psdm" if self.kind == "ptap" else "nsdm"
        for x1, y1, x2, y2 in self.loop(outer, inner, rule("nsd.5a")):
            canvas.box(implant, x1, y1, x2, y2)
        if self.kind == "nwell":
            margin = rule("difftap.10")
            canvas.box("nwell", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)

        # tap contacts at the contact pitch, corner to corner
        half = RING // 2
        centre = (outer[0] + half, outer[1] + half, outer[2] - half, outer[3] - half)
        pitch = nm(kit.CONTACT_PITCH)
        for x in range(centre[0], centre[2] + 1, pitch):
            canvas.centred("licon", x, centre[1], CONTACT, CONTACT)
            canvas.centred("licon", x, centre[3], CONTACT, CONTACT)
        for y in range(centre[1] + pitch, centre[3], pitch):
            canvas.centred("licon", centre[0], y, CONTACT, CONTACT)
            canvas.centred("licon", centre[2], y, CONTACT, CONTACT)

        # mcon along the ring
        space = rule("ct.2")
        for x in column(centre[0] - MCON // 2, centre[2] + MCON - MCON // 2, MCON, space, 0):
            canvas.centred("mcon", x, centre[1], MCON, MCON)
            canvas.centred("mcon", x, centre[3], MCON, MCON)
        for y in column(centre[1] + MCON // 2 + space, centre[3] - MCON // 2 - space, MCON, space, 0):
            canvas.centred("mcon", centre[0], y, MCON, MCON)
            canvas.centred("mcon", centre[2], y, MCON, MCON)
        canvas.label("met1", self.rail, (outer[0] + outer[2]) // 2, centre[1])

    @staticmethod
    def loop(outer, inner, grow):
        a = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        b = (inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow)
        return [(a[0], a[1], a[2], b[1]), (a[0], b[3], a[2], a[3]), (a[0], b[1], b[0], b[3]), (b[2], b[1], a[2], b[3])]


def ring_inner(extent):
    """The ring's hole around extent, grown so that each side's centre line is a whole number of contact pitches."""
    left, bottom, right, top = extent
    left, bottom, right, top = left - RING_CLEARANCE, bottom - RING_CLEARANCE, right + RING_CLEARANCE, top + RING_CLEARANCE
    pitch = nm(kit.CONTACT_PITCH)
    right += -(right - left + RING) % pitch
    top += -(top - bottom + RING) % pitch
    return left, bottom, right, top


def ringed(canvas, row, ring):
    """Draw a row with its bus labels and, unless ring is none or shared, its ring with the dummy straps run into
    it. Returns the row."""
    row.draw(canvas)
    for net, (layer, x, y) in row.pins.items():
        canvas.label(layer, net, x, y)
    if ring == "shared":
        shared_well(canvas, row.device, row.extent)
    elif ring != "none":
        inner = ring_inner(row.extent)
        Ring(ring, "B").draw(canvas, inner)
        row.reach(canvas, inner)
    return row


def enclosed(canvas, device, drawn, extent, ring):
    """The ring round rows drawn through their placements, given as (trans, row), with every dummy strap run into
    it, or for a shared ring a pfet's well alone. extent is what the ring must enclose."""
    if ring == "shared":
        shared_well(canvas, device, extent)
    elif ring != "none":
        inner = ring_inner(extent)
        Ring(ring, "B").draw(canvas, inner)
        for trans, row in drawn:
            row.reach(canvas, inner, trans)


def shared_well(canvas, device, extent):
    """The nwell of a pfet row inside a shared ring, drawn with the row so that every device's body is in its own
    cell's well; the ring's well round the whole group joins it."""
    if device.polarity == "p":
        left, bottom, right, top = extent
        canvas.box("nwell", left - RING_CLEARANCE, bottom - RING_CLEARANCE, right + RING_CLEARANCE,
                   top + RING_CLEARANCE)
