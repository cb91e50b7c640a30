"""Pair: two matched devices A and B with a common source, drawn as one row."""

import dataclasses
import re

from . import kit
from .devices import Canvas, Row, nm, orient, plan_row, ringed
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

    def __post_init__(self):
        self.device = kit.device(self.dev)
        self.device.check(self.w, self.l)
        whole(self.nf, "nf", 1)
        whole(self.dummies, "dummies", 0)
        units_a, units_b = parse_ratio(self.ratio)
        self.count_a, self.count_b = units_a * self.nf, units_b * self.nf
        self.order = sequence(self.pattern, self.count_a, self.count_b)
        self.ring = ring_for(self.device, self.ring, self.dummies)
        cell_name(self.name)
        if self.common not in COMMONS:
            raise PrimitiveError(f"common must be source or gate, not {self.common!r}")
        drains = {"A": "DA", "B": "DB"}
        if self.common == "gate":
            self.ports, self.sources = GATE_PORTS, {"A": "SA", "B": "SB"}
            fingers = orient(list(self.order), self.sources, drains, {"A": "G", "B": "G"})
        else:
            self.ports, self.sources = PORTS, {"A": "S", "B": "S"}
            fingers = orient(list(self.order), "S", drains, {"A": "GA", "B": "GB"})
        self.plan = plan_row(fingers, nm(self.w), nm(self.l), self.dummies, device=self.device)

    # layout

    def place(self, cell):
        """Draw into cell and return each port's pins as (layer, klayout.db.Box) on metal."""
        canvas = Canvas(cell)
        if self.common == "gate":
            row = Row(self.device, self.plan, below=["SA", "SB", "DA", "DB"], above=["G"])
        else:
            row = Row(self.device, self.plan, below=["S", "DA", "DB"], above=["GB", "GA"])
        ringed(canvas, row, self.ring)
        return pins(cell, self.ports)

    def layout(self):
        layout, cell = new_layout(self.name)
        return layout, cell, self.place(cell)

    # netlist

    def fragment(self):
        """One line a finger with nf=1 and the finger's own w and l, dummies shorted to the rail."""
        size = f"w={self.w:g} l={self.l:g} nf=1"
        return row_fragment("Pair", self.name, self.ports, [self.plan.fingers], self.device.model, size,
                            sources=self.sources)

    # gradient

    def gradient(self):
        """Offset between the centroids of A and B, and the threshold mismatch that a 1 mV/um gradient gives."""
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

    # files

    def write(self, folder):
        """GDS, fragment and gradient figure under folder; the audit report is written by the caller."""
        return write_views(self, folder)
