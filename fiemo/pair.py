"""Pair: two matched devices A and B with a common source or gate, drawn as one row or folded into three."""

import dataclasses
import re

import klayout.db as db

from . import kit
from .devices import BUS, M1_STRIP, VIA, Canvas, Finger, Row, enclosed, orient, plan_row, ringed
from .geometry import down, nm
from .mirror import ROW_GAP, STRAP_GAP, STRAP_PITCH, figure
from .primitive import PrimitiveError, cell_name, new_layout, pins, ring_for, row_fragment, whole, write_views

PATTERNS = ("ABBA", "ABAB", "AABB", "centroid")
PORTS = ("DA", "DB", "GA", "GB", "S", "B")
# A self-cascode joins the gates and gives each device a source of its own.
GATE_PORTS = ("DA", "DB", "SA", "SB", "G", "B")
COMMONS = ("source", "gate")
GRADIENT = 1.0  # mV/um


def parse_ratio(text):
    match = re.fullmatch(r"\s*([1-9][0-9]*)\s*:\s*([1-9][0-9]*)\s*", str(text))
    if not match:
        raise PrimitiveError(f"ratio must be two whole numbers of units such as 1:1 or 1:8, not {text!r}")
    return int(match[1]), int(match[2])


def sequence(pattern, count_a, count_b):
    """The order of A and B fingers along the row."""
    if pattern in ("ABBA", "ABAB", "AABB"):
        tile = {"ABBA": "ABBA", "ABAB": "AB", "AABB": "AABB"}[pattern]
        per_tile = tile.count("A")
        if count_a != count_b or count_a % per_tile:
            raise PrimitiveError(f"pattern {pattern} needs equal finger counts in multiples of {per_tile}, "
                                 f"not {count_a} A and {count_b} B")
        return tile * (count_a // per_tile)
    if pattern == "centroid":
        if count_a % 2 and count_b % 2:
            raise PrimitiveError(f"pattern centroid needs an even finger count on at least one side, not {count_a} A and {count_b} B")
        middle = "A" if count_a % 2 else "B" if count_b % 2 else ""
        half_a, half_b = count_a // 2, count_b // 2
        half = spread(half_a, half_b)
        return half + middle + half[::-1]
    raise PrimitiveError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")


def spread(count_a, count_b):
    """A and B mixed as evenly as the counts allow, the rarer one starting at the row's outer end."""
    rare, common = ("A", "B") if count_a <= count_b else ("B", "A")
    few, many = sorted((count_a, count_b))
    out = []
    for n in range(few + many):
        placed = out.count(rare)
        out.append(rare if placed < few and (placed + 0.5) * (few + many) / few <= n + 1 else common)
    return "".join(out)


def folds(count_a, count_b):
    """Three-row arrangements of a centroid as (outer row, middle row) orders, fewest outer fingers first.

    The middle row holds the A finger that is left over when A's count is odd, the two outer rows share the other
    A fingers equally, and B fills the rest so that every row reads the same from either end and the bottom and
    top rows are alike. A and B then both have their centroid at the array's middle in x and in y."""
    middle_a, outer_a = count_a % 2, count_a // 2
    for outer_b in range(count_b // 2 + 1):
        middle_b = count_b - 2 * outer_b
        if outer_a % 2 and outer_b % 2 or middle_a and middle_b % 2:
            continue
        if outer_a + outer_b and middle_a + middle_b:
            yield sequence("centroid", outer_a, outer_b), sequence("centroid", middle_a, middle_b)


def width(plan):
    return plan.islands[-1][1] - plan.islands[0][0]


def symmetric(plan):
    """Whether the row's islands lie mirrored about its middle, and so its fingers too."""
    ends = plan.islands[0][0] + plan.islands[-1][1]
    return all(left + right == ends for (left, _), (_, right) in zip(plan.islands, reversed(plan.islands)))


@dataclasses.dataclass
class Pair:
    dev: str
    w: float
    l: float
    nf: int = 1
    ratio: str = "1:1"
    pattern: str = "ABBA"
    dummies: int = 1
    ring: str = None
    name: str = "pair"
    common: str = "source"
    rows: int = 1

    def __post_init__(self):
        self.device = kit.device(self.dev)
        self.device.check(self.w, self.l)
        whole(self.nf, "nf", 1)
        whole(self.dummies, "dummies", 0)
        units_a, units_b = parse_ratio(self.ratio)
        self.count_a, self.count_b = units_a * self.nf, units_b * self.nf
        if self.rows not in (1, 3):
            raise PrimitiveError(f"rows must be 1 or 3, not {self.rows!r}")
        if self.rows == 3 and self.pattern != "centroid":
            raise PrimitiveError(f"three rows are drawn only in pattern centroid, not {self.pattern!r}")
        self.order = sequence(self.pattern, self.count_a, self.count_b)
        self.ring = ring_for(self.device, self.ring, self.dummies)
        cell_name(self.name)
        if self.common not in COMMONS:
            raise PrimitiveError(f"common must be source or gate, not {self.common!r}")
        self.drains = {"A": "DA", "B": "DB"}
        if self.common == "gate":
            self.ports, self.sources, self.gates = GATE_PORTS, {"A": "SA", "B": "SB"}, {"A": "G", "B": "G"}
        else:
            self.ports, self.sources, self.gates = PORTS, {"A": "S", "B": "S"}, {"A": "GA", "B": "GB"}
        if self.rows == 1:
            self.orders = [self.order]
            fingers = orient(list(self.order), self.sources, self.drains, self.gates)
            self.plans = [plan_row(fingers, nm(self.w), nm(self.l), self.dummies, device=self.device)]
        else:
            self.orders, self.plans = self.fold()
            self.order = "/".join(self.orders)
        self.plan = self.plans[0]

    def fold(self):
        """The orders and plans of the bottom, middle and top rows: the first of folds() whose outer rows are at
        least as wide as the middle one, so that the bottom row sets the array's left end as a one-row pair's
        row does."""
        for outer, middle in folds(self.count_a, self.count_b):
            plans = [self.row_plan(order) for order in (outer, middle, outer)]
            if width(plans[0]) >= width(plans[1]):
                return [outer, middle, outer], plans
        raise PrimitiveError(f"pattern centroid cannot fold {self.count_a} A and {self.count_b} B fingers into "
                             f"three rows that each read the same from either end, with the odd A finger in the "
                             f"middle row and the outer rows at least as wide as the middle one")

    def row_plan(self, order):
        """One row of a fold, symmetric about its middle: its fingers oriented for the fewest diffusion breaks where
        those fall symmetrically, else as mirror images with a middle finger standing alone."""
        w, l = nm(self.w), nm(self.l)
        fingers = orient(list(order), self.sources, self.drains, self.gates)
        plan = plan_row(fingers, w, l, self.dummies, device=self.device)
        if symmetric(plan):
            return plan
        count = len(order)
        half = orient(list(order[:count // 2]), self.sources, self.drains, self.gates)
        right = [Finger(finger.device, finger.gate, finger.right, finger.left) for finger in reversed(half)]
        if not count % 2:
            return plan_row(half + right, w, l, self.dummies, device=self.device)
        name = order[count // 2]
        middle = Finger(name, self.gates[name], self.sources[name], self.drains[name])
        return plan_row(half + [middle] + right, w, l, self.dummies, (len(half),), self.device)

    def row(self, plan):
        if self.common == "gate":
            return Row(self.device, plan, below=["SA", "SB", "DA", "DB"], above=["G"])
        return Row(self.device, plan, below=["S", "DA", "DB"], above=["GB", "GA"])

    def placements(self):
        """Where each planned row goes, bottom to top: a row's height and ROW_GAP apart, each centred on the
        bottom row. A middle row whose width differs from the outer rows' by an odd number of grid steps sits half
        a step left of the middle, which the gradient figure then shows."""
        _left, bottom, _right, top = self.row(self.plan).extent
        return [db.Trans(db.Vector(down((width(self.plan) - width(plan)) // 2), number * (top - bottom + ROW_GAP)))
                for number, plan in enumerate(self.plans)]

    # layout

    def place(self, cell):
        """Draw into cell and return each port's pins as (layer, klayout.db.Box) on metal."""
        canvas = Canvas(cell)
        if self.rows == 1:
            self.placed_rows = [(db.Trans(), ringed(canvas, self.row(self.plan), self.ring))]
            return pins(cell, self.ports)
        drawn = []
        for plan, trans in zip(self.plans, self.placements()):
            row = self.row(plan)
            row.draw(Canvas(cell, trans))
            drawn.append((trans, row))

        # buses of one net joined by met1 straps beyond the rows' right end
        first = drawn[0][1]
        ends = [(trans * db.Point(row.plan.islands[-1][1], 0)).x for trans, row in drawn]
        right = max(ends)
        strap_right = right
        for number, net in enumerate(first.below + first.above):
            x = right + STRAP_GAP + M1_STRIP // 2 + number * STRAP_PITCH
            strap_right = x - M1_STRIP // 2 + M1_STRIP
            ys = [(trans * db.Point(0, row.bus_y(net))).y for trans, row in drawn]
            canvas.box("met1", strap_right - M1_STRIP, min(ys) - BUS // 2, strap_right, max(ys) + BUS // 2)
            for end, y in zip(ends, ys):
                canvas.box("met2", end, y - BUS // 2, strap_right, y + BUS - BUS // 2)
                canvas.centred("via", x, y, VIA, VIA)

        trans = drawn[0][0]
        for bus, (layer, x, y) in first.pins.items():
            point = trans * db.Point(x, y)
            canvas.label(layer, bus, point.x, point.y)

        self.placed_rows = drawn
        boxes = [db.Box(*row.extent).transformed(trans) for trans, row in drawn]
        extent = (min(box.left for box in boxes), min(box.bottom for box in boxes), strap_right,
                  max(box.top for box in boxes))
        enclosed(canvas, self.device, drawn, extent, self.ring)

        # the buses of the rows above the labelled one
        found = pins(cell, self.ports)
        for trans, row in drawn[1:]:
            left, right = row.plan.islands[0][0], row.plan.islands[-1][1]
            for bus in row.below + row.above:
                y = row.bus_y(bus)
                found[bus].append(("met2", db.Box(left, y - BUS // 2, right, y + BUS - BUS // 2).transformed(trans)))
        return found

    def layout(self):
        layout, cell = new_layout(self.name)
        return layout, cell, self.place(cell)

    # netlist

    def fragment(self):
        """One line a finger with nf=1 and the finger's own w and l, dummies shorted to the rail."""
        size = f"w={self.w:g} l={self.l:g} nf=1"
        return row_fragment("Pair", self.name, self.ports, [plan.fingers for plan in self.plans], self.device.model,
                            size, sources=self.sources)

    # gradient

    def centroids(self):
        """The centroids of A and of B in um over their fingers in every row, y at the middle of each row's
        diffusion."""
        points = {"A": [], "B": []}
        for plan, trans in zip(self.plans, self.placements()):
            for finger in plan.fingers:
                if not finger.dummy:
                    points[finger.device].append(((trans.disp.x + finger.edge + plan.l / 2) * kit.DBU,
                                                  (trans.disp.y + plan.w / 2) * kit.DBU))
        return {name: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
                for name, found in points.items()}

    def gradient(self):
        """Offset between the centroids of A and B, and the threshold mismatch that a 1 mV/um gradient gives."""
        if self.rows == 3:
            return self.folded_gradient()
        half = self.plan.l / 2
        xs = {name: [(f.edge + half) * kit.DBU for f in self.plan.fingers if f.device == name] for name in "AB"}
        centre = {name: sum(values) / len(values) for name, values in xs.items()}
        offset_x = centre["A"] - centre["B"]
        offset_y = 0.0  # one row
        return {
            "pattern": self.pattern,
            "order": self.order,
            "gradient_mV_per_um": GRADIENT,
            "centroid_a_um": [round(centre["A"], 4), 0.0],
            "centroid_b_um": [round(centre["B"], 4), 0.0],
            "offset_x_um": round(offset_x, 4),
            "offset_y_um": offset_y,
            "mismatch_x_mV": round(offset_x * GRADIENT, 4),
            "mismatch_y_mV": round(offset_y * GRADIENT, 4),
        }

    def folded_gradient(self):
        centre = self.centroids()
        offset = [centre["A"][axis] - centre["B"][axis] for axis in (0, 1)]
        return {
            "pattern": self.pattern,
            "order": self.order,
            "rows": self.orders,
            "gradient_mV_per_um": GRADIENT,
            "centroid_a_um": [figure(value) for value in centre["A"]],
            "centroid_b_um": [figure(value) for value in centre["B"]],
            "offset_x_um": figure(offset[0]),
            "offset_y_um": figure(offset[1]),
            "mismatch_x_mV": figure(offset[0] * GRADIENT),
            "mismatch_y_mV": figure(offset[1] * GRADIENT),
        }

    # files

    def write(self, folder):
        """GDS, fragment and gradient figure under folder; the audit report is written by the caller."""
        return write_views(self, folder)
