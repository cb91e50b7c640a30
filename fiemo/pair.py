"""Pair: two matched devices A and B with a common source, drawn as one row."""

import dataclasses
import json
import re
from pathlib import Path

import klayout.db as db

from . import kit
from .devices import Canvas, Ring, Row, nm, orient, plan_row, ring_inner

PATTERNS = ("ABBA", "ABAB", "AABB", "centroid")
PORTS = ("DA", "DB", "GA", "GB", "S", "B")
GRADIENT = 1.0  # mV/um


class PrimitiveError(ValueError):
    """Parameters that do not describe a drawable primitive."""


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
    ring: str = "ptap"
    name: str = "pair"

    def __post_init__(self):
        self.device = kit.device(self.dev)
        self.device.check(self.w, self.l)
        if not isinstance(self.nf, int) or isinstance(self.nf, bool) or self.nf < 1:
            raise PrimitiveError(f"nf must be a whole number of fingers of at least 1, not {self.nf!r}")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 0:
            raise PrimitiveError(f"dummies must be a whole number of at least 0, not {self.dummies!r}")
        units_a, units_b = parse_ratio(self.ratio)
        self.count_a, self.count_b = units_a * self.nf, units_b * self.nf
        self.order = sequence(self.pattern, self.count_a, self.count_b)
        if self.ring not in ("ptap", "nwell", "none"):
            raise PrimitiveError(f"ring must be ptap, nwell or none, not {self.ring!r}")
        if self.ring != "none" and self.ring != self.device.ring:
            raise PrimitiveError(f"{self.dev} sits in a {self.device.ring} ring, not {self.ring}")
        if self.ring == "none" and (self.dummies or self.device.polarity == "p"):
            raise PrimitiveError("ring none is only for nfets without dummies, which then have nothing to tie to and no well")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", self.name):
            raise PrimitiveError(f"name must be a plain cell name, not {self.name!r}")
        fingers = orient(list(self.order), "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"})
        self.plan = plan_row(fingers, nm(self.w), nm(self.l), self.dummies)

    # layout

    def place(self, cell):
        """Draw into cell and return each port's pins as (layer, klayout.db.Box) on metal."""
        canvas = Canvas(cell)
        row = Row(self.device, self.plan, below=["S", "DA", "DB"], above=["GB", "GA"])
        row.draw(canvas)
        pins = {}
        for net, (layer, x, y) in row.pins.items():
            canvas.label(layer, net, x, y)
        if self.ring != "none":
            inner = ring_inner(row.extent)
            Ring(self.ring, "B").draw(canvas, inner)
            row.reach(canvas, inner)
        for net in PORTS:
            pins[net] = [(layer, shape.bbox()) for layer, shape in self._net_shapes(cell, net)]
        return pins

    def _net_shapes(self, cell, net):
        layout = cell.layout()
        found = []
        for layer in ("met1", "met2"):
            index = layout.layer(*kit.LAYERS[layer])
            label = layout.layer(*kit.LABELS[layer])
            texts = [shape.text for shape in cell.shapes(label).each() if shape.is_text() and shape.text.string == net]
            for text in texts:
                point = db.Box(text.trans.disp, text.trans.disp)
                for shape in cell.shapes(index).each_touching(point):
                    found.append((layer, shape))
        return found

    def layout(self):
        layout = db.Layout()
        layout.dbu = kit.DBU
        cell = layout.create_cell(self.name)
        pins = self.place(cell)
        return layout, cell, pins

    # netlist

    def fragment(self):
        """One line a finger with nf=1 and the finger's own w and l, dummies shorted to the rail."""
        lines = [f"* {self.name}: netlist fragment written by fiemo's Pair",
                 f".subckt {self.name} {' '.join(PORTS)}"]
        counts = {}
        size = f"w={self.w:g} l={self.l:g} nf=1"
        for finger in self.plan.fingers:
            key = "D" if finger.dummy else finger.device
            counts[key] = counts.get(key, 0) + 1
            if finger.dummy:
                nets = "B B B B"
            else:
                drain = finger.left if finger.left != "S" else finger.right
                nets = f"{drain} {finger.gate} S B"
            lines.append(f"X{key}{counts[key]} {nets} {self.device.model} {size}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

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

    def write(self, folder, rings=None):
        """GDS, fragment, gradient figure and ring list under folder; the audit report is written by the caller."""
        folder = Path(folder)
        layout, cell, _pins = self.layout()
        folder.mkdir(parents=True, exist_ok=True)
        paths = {
            "gds": folder / f"{self.name}.gds",
            "spice": folder / f"{self.name}.spice",
            "gradient": folder / "gradient.json",
        }
        layout.write(str(paths["gds"]))
        paths["spice"].write_text(self.fragment())
        paths["gradient"].write_text(json.dumps(self.gradient(), indent=2) + "\n")
        return paths
