"""Geometric audit of a layout: tap rings, their contacts and rails, the plates of MIM arrays, and the ties of every
gate."""

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import kit

RING_KEYS = ("cell", "type", "rail")
RING_FLAGS = ("own",)
ARRAY_KEYS = ("cell", "rail")

# implant that must cover the ring's tap, and whether the tap lies in nwell
RING_TYPES = {
    "ptap": ("psdm", False),
    "nwell": ("nsdm", True),
}

# Conductors that each cut layer joins where it overlaps them. A via3 that lies on capm joins a MIM unit's top
# plate to met4 and never the met3 of the bottom plate under it, so via3 is split into two cuts by where it lands.
CUTS = {
    "licon": ("sd", "tap", "poly", "li"),
    "mcon": ("li", "met1"),
    "via": ("met1", "met2"),
    "via2": ("met2", "met3"),
    "via3": ("met3", "met4"),
    "via3 on capm": ("capm", "met4"),
}
CONDUCTORS = ("sd", "tap", "poly", "li", "met1", "met2", "met3", "capm", "met4")

# Longest stretch of a ring's centre line, corners included, that may lack a tap contact, in um. The reason for
# the value is given in doc/primitives.md under Audit.
MAX_STRETCH = 1.5


class AuditError(Exception):
    """An input that cannot be read, so that nothing could be checked."""


@dataclasses.dataclass
class Finding:
    """A failed check, with its place in um in the top cell."""
    ring: str
    cell: str
    rule: str
    place: tuple
    text: str
    array: str = ""

    def line(self):
        if self.ring:
            subject = f"ring {self.ring}"
        elif self.array:
            subject = f"array {self.array}"
        else:
            subject = f"cell {self.cell}"
        return f"FAIL {self.rule} {subject} at ({self.place[0]:.3f}, {self.place[1]:.3f}) um: {self.text}"


@dataclasses.dataclass
class RingResult:
    """One listed ring, checked at one placement of its cell."""
    cell: str
    type: str
    rail: str
    origin: tuple
    longest: float = None
    longest_place: tuple = None
    findings: list = dataclasses.field(default_factory=list)

    @property
    def ok(self):
        return not self.findings

    def line(self):
        stretch = "no stretch measured" if self.longest is None else f"longest stretch without a contact {self.longest:.3f} um"
        return f"ring {self.cell} ({self.type}, rail {self.rail}) at {verdict(self)}, {stretch}"


@dataclasses.dataclass
class ArrayResult:
    """One listed MIM array, checked at one placement of its cell."""
    cell: str
    rail: str
    origin: tuple
    units: int = 0
    dummies: int = 0
    findings: list = dataclasses.field(default_factory=list)

    @property
    def ok(self):
        return not self.findings

    def line(self):
        return (f"array {self.cell} (rail {self.rail}) at {verdict(self)}, {counted(self.units, 'unit')}, "
                f"{counted(self.dummies, 'dummy', 'dummies')}")


def verdict(checked):
    """Where a listed cell was checked, and whether it passed."""
    state = "pass" if checked.ok else f"{len(checked.findings)} failed"
    return f"({checked.origin[0]:.3f}, {checked.origin[1]:.3f}) um: {state}"


def counted(number, one, many=None):
    return f"{number} {one if number == 1 else many or one + 's'}"


@dataclasses.dataclass
class Result:
    """rings_required says that a list was given, which must then name a ring or an array."""
    gds: str
    top: str
    rings: list
    gates: int
    gate_findings: list
    rings_required: bool = True
    arrays: list = dataclasses.field(default_factory=list)

    @property
    def failures(self):
        return ([finding for ring in self.rings for finding in ring.findings]
                + [finding for array in self.arrays for finding in array.findings] + self.gate_findings)

    @property
    def worst(self):
        """The ring with the longest stretch without a contact; the first listed wins a tie."""
        measured = [ring for ring in self.rings if ring.longest is not None]
        return max(measured, key=lambda ring: ring.longest, default=None)

    @property
    def longest(self):
        return self.worst.longest if self.worst else None

    @property
    def worst_ring(self):
        return self.worst.cell if self.worst else None

    @property
    def ok(self):
        return (bool(self.rings) or bool(self.arrays) or not self.rings_required) and not self.failures


def read_rings(path):
    """The ring list: each [[ring]] names a cell, its ring type and the rail the ring must reach, and may mark the
    ring as the cell's own, and each [[array]] names a MIM array cell and the rail its dummy units must sit on.
    Returns the rings and the arrays."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise AuditError(f"cannot read the ring list {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise AuditError(f"the ring list {path} is not valid TOML: {error}") from None

    extra = sorted(set(data) - {"ring", "array"})
    if extra:
        raise AuditError(f"the ring list {path} has unknown keys {', '.join(extra)}")
    for kind in ("ring", "array"):
        if kind in data and (not isinstance(data[kind], list) or not data[kind]):
            raise AuditError(f"the ring list {path} lists no [[{kind}]]")
    if "ring" not in data and "array" not in data:
        raise AuditError(f"the ring list {path} lists no [[ring]] and no [[array]]")

    def ring_type(where, entry):
        if entry["type"] not in RING_TYPES:
            raise AuditError(f"{where} has type {entry['type']!r}; the types are {', '.join(RING_TYPES)}")

    return (entries_of(path, data, "ring", RING_KEYS, ring_type, RING_FLAGS),
            entries_of(path, data, "array", ARRAY_KEYS))


def entries_of(path, data, kind, keys, check=None, flags=()):
    """The [[kind]] entries of a list, each a table of non-empty strings under keys and of booleans under any of
    the optional flags, each naming its own cell."""
    entries, cells = [], set()
    for number, entry in enumerate(data.get(kind, []), 1):
        where = f"{path}, {kind} {number}"
        if not isinstance(entry, dict):
            raise AuditError(f"{where} is not a table")
        unknown = sorted(set(entry) - set(keys) - set(flags))
        if unknown:
            raise AuditError(f"{where} has unknown keys {', '.join(unknown)}")
        for key in keys:
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise AuditError(f"{where} needs {key} as a non-empty string")
        for flag in flags:
            if flag in entry and not isinstance(entry[flag], bool):
                raise AuditError(f"{where} has {flag} = {entry[flag]!r}; it must be true or false")
        if check is not None:
            check(where, entry)
        if entry["cell"] in cells:
            raise AuditError(f"{where} lists cell {entry['cell']} a second time")
        cells.add(entry["cell"])
        entries.append(dict(entry))
    return entries


def read_layout(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise AuditError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AuditError(f"cannot read the GDS {path}: {error}") from None
    if layout.cells() == 0:
        raise AuditError(f"the GDS {path} holds no cells")

    if top is not None:
        if not layout.has_cell(top):
            raise AuditError(f"the GDS {path} has no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise AuditError(f"the GDS {path} has top cells {names}; name one with --top")
    return layout, tops[0]


class Flat:
    """The layout under the top cell flattened, with its conductors merged into nets on request."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.conductor = {name: self.region(name).merged()
                          for name in ("tap", "poly", "li", "met1", "met2", "met3", "capm", "met4")}
        self.diff = self.region("diff").merged()
        # Gates cut the diffusion into source and drain pieces, so a shared diffusion does not join them.
        self.conductor["sd"] = self.diff - self.conductor["poly"]
        self.cut = {name: self.region(name).merged() for name in CUTS if name in kit.LAYERS}
        via3 = self.cut["via3"]
        self.cut["via3 on capm"] = via3.overlapping(self.conductor["capm"])
        self.cut["via3"] = via3.not_overlapping(self.conductor["capm"])
        self.texts = {name: db.Texts() for name in kit.LABELS}
        for name in kit.LABELS:
            for spec in (kit.LABELS[name], kit.PINS[name]):
                index = layout.find_layer(*spec)
                if index is not None:
                    self.texts[name] += db.Texts(top.begin_shapes_rec(index))

    def index(self, name):
        return self.layout.find_layer(*kit.LAYERS[name])

    def region(self, name, cell=None):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region((self.top if cell is None else cell).begin_shapes_rec(index))

    def labels(self, net):
        found = set()
        for name, texts in self.texts.items():
            if not texts.is_empty() and name in net and not net[name].is_empty():
                found.update(text.string for text in texts.interacting(net[name]).each())
        return found

    def trace(self, layer, seed, enough):
        """Grow the net of the seed's conductor pieces through the cuts until enough(net) or no growth."""
        net = {name: db.Region() for name in CONDUCTORS}
        net[layer] = self.conductor[layer].interacting(seed)
        while not enough(net):
            grown = False
            for cut, joined in CUTS.items():
                reached = db.Region()
                for name in joined:
                    reached += net[name]
                cuts = self.cut[cut].overlapping(reached)
                for name in joined:
                    pieces = (net[name] + self.conductor[name].overlapping(cuts)).merged()
                    if pieces.count() > net[name].count():
                        net[name] = pieces
                        grown = True
            if not grown:
                break
        return net

    def um(self, point):
        return (round(point.x * self.dbu, 4), round(point.y * self.dbu, 4))

    def centre(self, region):
        """A point of the lowest, then leftmost piece, so that a report names the same piece every run.

        The centre of a piece's box is given when it lies on the piece, else the piece's lowest left corner."""
        pieces = sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        centre = pieces[0].bbox().center()
        if pieces[0].inside(centre):
            return self.um(centre)
        return self.um(min(pieces[0].each_point_hull(), key=lambda point: (point.y, point.x)))

    def owner(self, layer, box):
        """The cell whose own shape on layer covers box."""
        area = db.Region(box)
        iterator = self.top.begin_shapes_rec_touching(self.index(layer), box)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_polygon() or shape.is_box() or shape.is_path():
                if not (db.Region(shape.polygon.transformed(iterator.trans())) & area).is_empty():
                    return iterator.cell().name
            iterator.next()
        return self.top.name


def placements(layout, top, cell):
    """Transformations of every placement of cell under top, into the top cell."""
    if cell.cell_index() == top.cell_index():
        return [db.ICplxTrans()]
    found = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.targets = [cell.cell_index()]
    while not iterator.at_end():
        found.append(iterator.trans() * iterator.inst_trans())
        iterator.next()
    return found


def check_ring(flat, entry, cell, trans, others=None):
    """others gives the diffusion of each other listed cell by name, which an own ring's loop must not hold."""
    name = entry["cell"]
    result = RingResult(name, entry["type"], entry["rail"], flat.um(trans.disp))

    def fail(rule, place, text):
        result.findings.append(Finding(name, name, rule, place, text))

    diff = flat.region("diff", cell).transformed(trans).merged()
    if diff.is_empty():
        fail("encloses", result.origin, f"cell {name} has no diffusion for its ring to enclose")
        return result

    # closed loop around the cell's diffusion
    ring, hole = enclosing_loop(flat, diff)
    if ring is None:
        place, text = open_loop(flat, cell, trans, diff)
        fail("closed", place, f"no closed tap loop encloses the diffusion of cell {name}{text}")
        return result

    outside = diff - db.Region(hole)
    if not outside.is_empty():
        fail("encloses", flat.centre(outside),
             f"{outside.count()} piece(s) of the cell's diffusion lie outside the ring")

    # no other listed cell inside an own ring
    if entry.get("own"):
        shared = shared_cells(diff, hole, others or {})
        if shared:
            held = db.Region()
            for region in shared.values():
                held += region
            names = sorted(shared)
            fail("own", flat.centre(held.merged()),
                 f"the ring's loop also holds diffusion of {'cell' if len(names) == 1 else 'cells'} "
                 f"{', '.join(names)}, so it is not the ring of cell {name} alone")

    # implant and well of the ring's type
    tap = db.Region(ring)
    implant, in_nwell = RING_TYPES[entry["type"]]
    bare = tap - flat.region(implant)
    if not bare.is_empty():
        fail("type", flat.centre(bare), f"{entry['type']} ring tap is not covered by {implant}")
    nwell = flat.region("nwell")
    wrong = (tap - nwell) if in_nwell else (tap & nwell)
    if not wrong.is_empty():
        where = "outside" if in_nwell else "inside"
        fail("type", flat.centre(wrong), f"{entry['type']} ring tap lies {where} nwell")

    # contacts all along the centre line
    found = stretches(flat, ring, hole)
    if found is None:
        fail("contacts", flat.um(ring.bbox().p1), "the ring's centre line cannot be followed, because its hole is not rectilinear")
    else:
        def um(point):
            return (round(point.x * flat.dbu / 2, 4), round(point.y * flat.dbu / 2, 4))

        limit = 2 * round(MAX_STRETCH / flat.dbu)
        for length, start, middle, end in found:
            if length > limit:
                if start is None:
                    where = "all round the ring, which has no contact on its tap"
                else:
                    a, b = um(start), um(end)
                    where = f"from ({a[0]:.3f}, {a[1]:.3f}) to ({b[0]:.3f}, {b[1]:.3f}) um"
                fail("contacts", um(middle), f"a stretch of {length * flat.dbu / 2:.3f} um without a contact {where} "
                                             f"exceeds the maximum {MAX_STRETCH:.3f} um")
        length, _, middle, _ = max(found, key=lambda stretch: stretch[0])
        result.longest, result.longest_place = round(length * flat.dbu / 2, 4), um(middle)

    # rail pin on the ring's net
    rail = entry["rail"]
    net = flat.trace("tap", tap, lambda net: rail in flat.labels(net))
    labels = flat.labels(net)
    if rail not in labels:
        others = f"; its net carries {', '.join(sorted(labels))}" if labels else "; its net carries no label"
        fail("rail", flat.um(ring.bbox().p1), f"the ring does not reach a label {rail}{others}")
    return result


def enclosing_loop(flat, diff):
    """The tap polygon and hole that hold most of the diffusion, the smallest hole when several hold it all."""
    best, best_key = (None, None), None
    bound = diff.bbox()
    for polygon in flat.conductor["tap"].each():
        if polygon.holes() == 0 or not polygon.bbox().overlaps(bound):
            continue
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            held = (diff & db.Region(hole)).area()
            if held == 0:
                continue
            key = (held, -hole.area())
            if best_key is None or key > best_key:
                best, best_key = (polygon, hole), key
    return best


def shared_cells(diff, hole, others):
    """The diffusion of each other cell that lies in the hole, by cell name.

    The cell's own diffusion is taken away first, so that a listed cell which places this one does not count."""
    inside = db.Region(hole)
    found = {}
    for name, region in others.items():
        held = (region - diff) & inside
        if not held.is_empty():
            found[name] = held
    return found


def listed_diffusion(flat, entries):
    """Diffusion of every placement under the top cell of each listed cell that the GDS holds, by cell name."""
    found = {}
    for entry in entries:
        if not flat.layout.has_cell(entry["cell"]):
            continue
        cell = flat.layout.cell(entry["cell"])
        own = flat.region("diff", cell)
        region = db.Region()
        for trans in placements(flat.layout, flat.top, cell):
            region += own.transformed(trans)
        found[entry["cell"]] = region.merged()
    return found


def open_loop(flat, cell, trans, diff):
    """Where the tap near the cell would close around its diffusion, for the report."""
    reach = round(kit.RULES["difftap.3"] / 2 / flat.dbu)
    near = flat.conductor["tap"].interacting(db.Region(cell.bbox().transformed(trans)))
    closed = near.sized(reach).sized(-reach)
    for polygon in closed.each():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            if (diff & db.Region(hole)).is_empty():
                continue
            gaps = db.Region(polygon) - near
            if not gaps.is_empty():
                widest = max(gaps.each(), key=lambda piece: piece.area())
                return flat.um(widest.bbox().center()), "; the tap loop is open here"
    return flat.um(diff.bbox().center()), ""


def stretches(flat, ring, hole):
    """Every stretch of the ring's centre line between neighbouring contacts, corners included.

    Work in half database units, so that contact centres stay integers. The centre line keeps half the tap's
    depth from each straight edge of the hole, and each contact counts at the nearest point of that line. Each
    stretch is (length, start, middle, end), with the points in half database units, and a ring without contacts
    has one stretch whose start and end are None. None when the hole is not rectilinear."""
    double = db.ICplxTrans(2.0)
    tap = ring.transformed(double)
    points = [point * 2 for point in hole.each_point_hull()]
    count = len(points)

    # offset of each hole edge to the centre line
    lines = []
    for number in range(count):
        start, end = points[number], points[(number + 1) % count]
        if start.x != end.x and start.y != end.y:
            return None
        length = abs(end.x - start.x) + abs(end.y - start.y)
        along = db.Vector((end.x - start.x) // length, (end.y - start.y) // length)
        normal = db.Vector(-along.y, along.x)
        middle = db.Point((start.x + end.x) // 2, (start.y + end.y) // 2)
        if not tap.inside(middle + normal):
            normal = -normal
        lines.append((start, along, start + normal * (width(tap, middle, normal) // 2)))

    # corners where neighbouring centre lines meet
    corners = []
    for number in range(count):
        (_, along, on), (_, _, next_on) = lines[number - 1], lines[number]
        corners.append(db.Point(next_on.x, on.y) if along.x else db.Point(on.x, next_on.y))
    # straight pieces of the centre line, each with its start position along the loop
    segments, position = [], 0
    for number, corner in enumerate(corners):
        end = corners[(number + 1) % count]
        length = abs(end.x - corner.x) + abs(end.y - corner.y)
        if length:
            along = db.Vector((end.x - corner.x) // length, (end.y - corner.y) // length)
            segments.append((corner, along, position, length))
            position += length
    loop = position

    positions = sorted({nearest(segments, centre) for centre in contacts(flat, ring, tap)})
    if not positions:
        return [(loop, None, point_at(segments, loop // 2, loop), None)]
    found = []
    for number, low in enumerate(positions):
        high = positions[number + 1] if number + 1 < len(positions) else positions[0] + loop
        found.append((high - low, *(point_at(segments, at, loop) for at in (low, (low + high) // 2, high))))
    return found


def contacts(flat, ring, tap):
    """Centres of the contacts that lie on the ring's tap, in half database units."""
    found = set()
    if flat.index("licon") is None:
        return found
    # Shapes are read one by one, because merging would join overlapping contacts into one.
    iterator = flat.top.begin_shapes_rec_touching(flat.index("licon"), ring.bbox())
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            contact = shape.bbox().transformed(iterator.trans())
            centre = db.Point(contact.left + contact.right, contact.bottom + contact.top)
            if tap.inside(centre):
                found.add(centre)
        iterator.next()
    return found


def nearest(segments, point):
    """Position along the centre line of its point nearest to point; the first segment wins a tie."""
    best = None
    for start, along, position, length in segments:
        offset = min(max(dot(point - start, along), 0), length)
        foot = start + along * offset
        key = ((point.x - foot.x) ** 2 + (point.y - foot.y) ** 2, position + offset)
        if best is None or key[0] < best[0]:
            best = key
    return best[1]


def point_at(segments, position, loop):
    position %= loop
    for start, along, first, length in segments:
        if first <= position <= first + length:
            return start + along * (position - first)
    return segments[0][0]


def width(tap, middle, normal):
    """Depth of the tap behind a hole edge, measured from the edge's middle along the normal."""
    reach = max(tap.bbox().width(), tap.bbox().height())
    tip = middle + normal * reach
    probe = db.Box(db.Point(min(middle.x, tip.x) - 1, min(middle.y, tip.y) - 1),
                   db.Point(max(middle.x, tip.x) + 1, max(middle.y, tip.y) + 1))
    for piece in (db.Region(tap) & db.Region(probe)).each():
        if piece.inside(middle + normal):
            box = piece.bbox()
            return box.width() if normal.x else box.height()
    return 0


def dot(a, b):
    return a.x * b.x + a.y * b.y


def check_gates(flat):
    """Each gate's poly must reach a diffusion or tap contact or a labelled pin."""
    gates = (flat.conductor["poly"] & flat.diff).merged()
    tied, floating, findings = set(), set(), []

    def enough(net):
        return not net["sd"].is_empty() or not net["tap"].is_empty() or bool(flat.labels(net))

    for gate in sorted(gates.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        poly = flat.conductor["poly"].interacting(db.Region(gate))
        key = next(poly.each()).to_s()
        if key not in tied and key not in floating:
            net = flat.trace("poly", poly, enough)
            verdict = tied if enough(net) else floating
            verdict.update(piece.to_s() for piece in net["poly"].each())
        if key in floating:
            box = gate.bbox()
            cell = flat.owner("poly", box)
            findings.append(Finding("", cell, "gate", flat.um(box.center()),
                                    "gate poly is on a net of its own, with no diffusion or tap contact and no labelled pin"))
    return gates.count(), findings


class Nets:
    """Whole nets of the flattened layout, each traced once from the first conductor piece asked about."""

    def __init__(self, flat):
        self.flat = flat
        self.traced = []
        self.labelled = []
        self.owner = {}

    def of(self, layer, piece):
        """The number of the net that holds the conductor piece on layer."""
        key = (layer, piece.to_s())
        if key not in self.owner:
            seed = db.Region(piece)
            for number, net in enumerate(self.traced):
                if not net[layer].overlapping(seed).is_empty():
                    self.owner[key] = number
                    return number
            net = self.flat.trace(layer, seed, lambda net: False)
            number = len(self.traced)
            self.traced.append(net)
            self.labelled.append(self.flat.labels(net))
            for name, region in net.items():
                for each in region.each():
                    self.owner[(name, each.to_s())] = number
            self.owner.setdefault(key, number)
        return self.owner[key]

    def labels(self, number):
        return self.labelled[number]


def check_array(flat, nets, entry, cell, trans):
    name, rail = entry["cell"], entry["rail"]
    result = ArrayResult(name, rail, flat.um(trans.disp))

    def fail(rule, place, text):
        result.findings.append(Finding("", name, rule, place, text, name))

    units = flat.region("capm", cell).transformed(trans).merged()
    if units.is_empty():
        fail("unit", result.origin, f"cell {name} has no MIM unit, as no capm lies under it")
        return result

    for unit in sorted(units.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        result.units += 1
        place = flat.um(unit.bbox().center())
        area = db.Region(unit)
        top = nets.of("capm", next(flat.conductor["capm"].overlapping(area).each()))
        bottoms = [nets.of("met3", piece) for piece in flat.conductor["met3"].overlapping(area).each()]

        # plates and the pins they reach
        top_labels = nets.labels(top)
        bottom_labels = set().union(*(nets.labels(bottom) for bottom in bottoms))
        if not bottoms:
            fail("unit", place, "no met3 lies under the capm of this unit, so it has no bottom plate")
        elif all(bottom == top for bottom in bottoms):
            result.dummies += 1
            if not top_labels:
                fail("plate", place, "both plates of this dummy unit are on one net, which reaches no labelled pin")
            elif rail not in top_labels:
                fail("rail", place, f"both plates of this dummy unit are on one net, which carries "
                                    f"{', '.join(sorted(top_labels))} and not the rail {rail}")
            continue
        if not top_labels:
            fail("plate", place, f"the top plate of this unit reaches no labelled pin{beside('bottom', bottom_labels)}")
        if bottoms and not all(nets.labels(bottom) for bottom in bottoms):
            fail("plate", place, f"the bottom plate of this unit reaches no labelled pin{beside('top', top_labels)}")
    return result


def beside(plate, labels):
    """What the unit's other plate reaches, for a finding on one plate."""
    return f", while its {plate} plate reaches {', '.join(sorted(labels))}" if labels else ""


def placed(layout, top, name):
    """Placements of the named cell under top, or a text that says why there are none."""
    if not layout.has_cell(name):
        return None, [], f"the GDS has no cell {name}"
    cell = layout.cell(name)
    found = placements(layout, top, cell)
    if not found:
        return cell, [], f"cell {name} is not placed under {top.name}"
    return cell, found, None


def audit(gds_path, rings_path, top=None):
    """Check the listed rings and every gate of the layout; raises AuditError on input it cannot read.

    rings_path None says that no ring is required, as for a pair drawn with ring none; only gates are checked."""
    ring_entries, array_entries = read_rings(rings_path) if rings_path is not None else ([], [])
    layout, top_cell = read_layout(gds_path, top)
    flat = Flat(layout, top_cell)

    rings = []
    listed = listed_diffusion(flat, ring_entries) if any(entry.get("own") for entry in ring_entries) else {}
    for entry in ring_entries:
        cell, found, missing = placed(layout, top_cell, entry["cell"])
        if missing:
            ring = RingResult(entry["cell"], entry["type"], entry["rail"], (0.0, 0.0))
            ring.findings.append(Finding(entry["cell"], entry["cell"], "placed", (0.0, 0.0), missing))
            rings.append(ring)
        others = {name: region for name, region in listed.items() if name != entry["cell"]}
        rings.extend(check_ring(flat, entry, cell, trans, others) for trans in found)

    arrays, nets = [], Nets(flat)
    for entry in array_entries:
        cell, found, missing = placed(layout, top_cell, entry["cell"])
        if missing:
            array = ArrayResult(entry["cell"], entry["rail"], (0.0, 0.0))
            array.findings.append(Finding("", entry["cell"], "placed", (0.0, 0.0), missing, entry["cell"]))
            arrays.append(array)
        arrays.extend(check_array(flat, nets, entry, cell, trans) for trans in found)

    gates, gate_findings = check_gates(flat)
    return Result(str(gds_path), top_cell.name, rings, gates, gate_findings, rings_path is not None, arrays)


def report(result):
    lines = ["AUDIT PASS" if result.ok else "AUDIT FAIL"]
    if not result.rings_required:
        lines.append("rings: none required")
    for checked in result.rings + result.arrays:
        lines.append(checked.line())
        lines.extend(finding.line() for finding in checked.findings)
    lines.extend(finding.line() for finding in result.gate_findings)
    lines.append(f"gates: {result.gates} checked, {len(result.gate_findings)} on a net of their own")
    if result.worst is not None:
        place = result.worst.longest_place
        lines.append(f"longest stretch without a contact {result.longest:.3f} um of at most {MAX_STRETCH:.3f} um, "
                     f"ring {result.worst_ring} at ({place[0]:.3f}, {place[1]:.3f}) um")
    return "\n".join(lines) + "\n"


def write_report(result, path):
    Path(path).write_text(report(result))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fiemo audit",
                                     description="Check tap rings, MIM array plates and gate ties on a GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--rings", required=True,
                        help="TOML list of the rings and MIM arrays that the layout must have")
    parser.add_argument("--top", help="top cell, when the GDS has more than one")
    parser.add_argument("--report", help="file for the plain-text report")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    try:
        result = audit(args.gds, args.rings, top=args.top)
    except AuditError as error:
        text = f"AUDIT FAIL\nerror: {error}\n"
        print(text, end="", file=sys.stderr)
        save(args.report, text)
        return 2

    text = report(result)
    print(text, end="")
    if not save(args.report, text):
        return 2
    return 0 if result.ok else 1


def save(path, text):
    """Write the report where one was asked for; False when it cannot be written."""
    if not path:
        return True
    try:
        Path(path).write_text(text)
    except OSError as error:
        print(f"error: cannot write the report {path}: {error.strerror or error}", file=sys.stderr)
        return False
    return True
