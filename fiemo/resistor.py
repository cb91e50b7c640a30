"""Resistor: straight res_high_po segments of one width side by side, joined in series by met1."""

import dataclasses
import math

from . import kit
from .devices import Ring, ring_inner
from .geometry import STEP, Canvas, column, nm, rule, up
from .primitive import PrimitiveError, cell_name, new_layout, pins, whole, write_views

RESISTORS = {"res_high_po": "sky130_fd_pr__res_high_po"}
PORTS = ("A", "B", "SUB")

# Each width is a model of its own.
WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# Magic reads the first 0.08 um of the body at each end as part of the terminal, and adds the two back to the
# length that it extracts. Its width rule on the body (rpm.1b) holds along the body too, so the least length is
# 0.51 um. The kit's own device generator allows 0.5 um, which Magic's DRC flags.
TERMINAL = nm(0.08)
LENGTH_MIN = round(kit.RULES["rpm.1b"] + 2 * TERMINAL * kit.DBU, 3)

# heads and their contacts
SLOT = (rule("licon.1b"), rule("licon.1c"))
SLOT_BORDER = rule("licon.8a")
HEAD = SLOT[1] + SLOT_BORDER                    # poly past the marker, as the models' l + 2 * 2.08
MCON = rule("ct.1")


def resistor(dev):
    if isinstance(dev, str) and dev in RESISTORS:
        return RESISTORS[dev]
    if isinstance(dev, str) and dev in kit.DEVICES:
        raise PrimitiveError(f"{dev} is a transistor; a Resistor is drawn as {', '.join(RESISTORS)}")
    raise kit.KitError(f"unknown resistor {dev!r}; fiemo draws {', '.join(RESISTORS)}")


def check_width(w):
    if isinstance(w, bool) or not isinstance(w, (int, float)):
        raise PrimitiveError(f"w must be a width in um, not {w!r}")
    for width in WIDTHS:
        if abs(w - width) < 1e-9:
            return width
    widths = ", ".join(f"{width:g}" for width in WIDTHS)
    raise PrimitiveError(f"w = {w:g} um is not a width of res_high_po, which comes in {widths} um")


def check_length(length):
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
        raise PrimitiveError(f"length must be a number in um, not {length!r}")
    if length < LENGTH_MIN - 1e-9:
        raise PrimitiveError(f"length = {length:g} um is under the least length of {LENGTH_MIN:g} um")
    if abs(round(length / kit.GRID) * kit.GRID - length) > 1e-9:
        raise PrimitiveError(f"length = {length:g} um is not on the {kit.GRID:g} um grid")


def slots(width):
    """Centres across a head of its contact slots, from the left edge of the poly. At the licon.2c spacing each
    width holds the count of slots that rpm.1g to rpm.1k allow."""
    return column(0, width, SLOT[0], rule("licon.2c"), SLOT_BORDER)


def spacing(width):
    """Poly to poly between neighbouring segments: the greatest of the rules that their heads meet side by side."""
    edge = slots(width)[0] - SLOT[0] // 2
    return max(
        rule("poly.2"),
        rule("licon.2c") - 2 * edge,       # slots of two heads
        rule("li.3"),                      # li as wide as the head
        rule("m1.2"),                      # met1 as wide as the head
    )


@dataclasses.dataclass
class Resistor:
    dev: str = "res_high_po"
    w: float = 0.35
    length: float = 40.0
    segments: int = 4
    ring: str = "ptap"
    name: str = "resistor"

    def __post_init__(self):
        base = resistor(self.dev)
        width = check_width(self.w)
        check_length(self.length)
        whole(self.segments, "segments", 1)
        if self.ring not in ("ptap", "none"):
            raise PrimitiveError(f"ring must be ptap or none, not {self.ring!r}")
        cell_name(self.name)
        self.model = f"{base}_{WIDTHS[width]}"
        self.width = nm(width)
        self.body = nm(self.length)
        self.cuts = slots(self.width)
        self.pitch = self.width + spacing(self.width)

    # places

    def left(self, segment):
        return segment * self.pitch

    def heads(self):
        """(bottom, top) of the li and met1 over each head: the head's poly and the terminal's reach over the body."""
        return (-HEAD, TERMINAL), (self.body - TERMINAL, self.body + HEAD)

    def joined(self, segment):
        """The end, 0 for the bottom and 1 for the top, where a segment meets the next one."""
        return 1 if segment % 2 == 0 else 0

    def ends(self):
        """(segment, end) of A and of B."""
        last = self.segments - 1
        return (0, 0), (last, 1 - self.joined(last - 1) if last else 1)

    def extent(self):
        """(left, bottom, right, top) of the poly."""
        return 0, -HEAD, self.left(self.segments - 1) + self.width, self.body + HEAD

    def markers(self):
        """rpm round all the segments, at least rpm.1a wide each way."""
        left, bottom, right, top = self.extent()
        grow = rule("rpm.3")
        box = [left - grow, bottom - grow, right + grow, top + grow]
        least = rule("rpm.1a")
        for low, high in ((0, 2), (1, 3)):
            short = box[high] - box[low]
            if short < least:
                extra = up(least - short, 2 * STEP) // 2
                box[low] -= extra
                box[high] += extra
        return tuple(box)

    # layout

    def place(self, cell):
        """Draw into cell and return each port's pins as (layer, klayout.db.Box) on metal."""
        canvas = Canvas(cell)
        heads = self.heads()
        for segment in range(self.segments):
            self.segment(canvas, self.left(segment), heads)

        # met1 from each segment to the next
        for segment in range(self.segments - 1):
            bottom, top = heads[self.joined(segment)]
            canvas.box("met1", self.left(segment), bottom, self.left(segment + 1) + self.width, top)

        # One box of each implant and marker covers every segment, because npc boxes of their own would be closer
        # than npc.2.
        left, bottom, right, top = self.extent()
        for layer, grow in (("npc", rule("rpm.5")), ("psdm", rule("rpm.4"))):
            canvas.box(layer, left - grow, bottom - grow, right + grow, top + grow)
        canvas.box("rpm", *self.markers())

        # ends
        for port, (segment, end) in zip(("A", "B"), self.ends()):
            low, high = heads[end]
            canvas.label("met1", port, self.left(segment) + self.width // 2, (low + high) // 2)

        if self.ring == "ptap":
            Ring("ptap", "SUB").draw(canvas, ring_inner(self.markers()))
        return pins(cell, PORTS)

    def segment(self, canvas, x, heads):
        """Poly with a head at each end, the marker over the body, and slots, li, mcon and met1 on each head."""
        canvas.box("poly", x, -HEAD, x + self.width, self.body + HEAD)
        canvas.box("polyres", x, 0, x + self.width, self.body)
        for centre in self.cuts:
            canvas.box("licon", x + centre - SLOT[0] // 2, -SLOT[1], x + centre + SLOT[0] // 2, 0)
            canvas.box("licon", x + centre - SLOT[0] // 2, self.body, x + centre + SLOT[0] // 2, self.body + SLOT[1])
        margin = rule("m1.5")
        for bottom, top in heads:
            canvas.box("li", x, bottom, x + self.width, top)
            canvas.box("met1", x, bottom, x + self.width, top)
            for cx in column(x, x + self.width, MCON, rule("ct.2"), margin):
                for cy in column(bottom, top, MCON, rule("ct.2"), margin):
                    canvas.centred("mcon", cx, cy, MCON, MCON)

    def layout(self):
        layout, cell = new_layout(self.name)
        return layout, cell, self.place(cell)

    # netlist

    def fragment(self):
        """One line a segment, in series from A to B, each with the drawn length between its heads."""
        nets = ["A"] + [f"n{number}" for number in range(1, self.segments)] + ["B"]
        lines = [f"* {self.name}: netlist fragment written by fiemo's Resistor",
                 f".subckt {self.name} {' '.join(PORTS)}"]
        length = f"{self.length:.3f}".rstrip("0").rstrip(".")
        for number in range(self.segments):
            lines.append(f"XR{number + 1} {nets[number]} {nets[number + 1]} SUB {self.model} l={length}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    # gradient

    def gradient(self):
        """The segments' centroid and pitch; one resistor has no ratio for a gradient to move."""
        centre = (self.left(self.segments - 1) + self.width) / 2 * kit.DBU
        return {
            "segments": self.segments,
            "pitch_um": round(self.pitch * kit.DBU, 3),
            "centroid_um": [round(centre, 4), round(self.body / 2 * kit.DBU, 4)],
            "note": "one resistor, so there is no ratio for a gradient to move",
        }

    # files

    def write(self, folder):
        """GDS, fragment and gradient figure under folder."""
        return write_views(self, folder)


def chain(netlist, end):
    """The resistor segments of a netlist in series from the net end, each as (model, l), nearest first.

    signoff's LVS merges series resistors before netgen compares them, so a change in the count of segments at the
    same total length passes it. Two chains read by this function are compared one for one instead. A netlist in
    which the segments do not form one unbranched string from end fails."""
    segments = []
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split()
        if not words or not words[0][:1] in "Xx" or not any(word.startswith(tuple(RESISTORS.values())) for word in words):
            continue
        model = next(word for word in words if word.startswith(tuple(RESISTORS.values())))
        lengths = [word[2:] for word in words if word.lower().startswith("l=")]
        try:
            length = float(lengths[0])
        except (IndexError, ValueError):
            raise PrimitiveError(f"line {number} gives {model} no length it can read: {line.strip()}") from None
        segments.append((words[1], words[2], model, length))
    found, net = [], end
    while True:
        touching = [segment for segment in segments if net in segment[:2]]
        if not touching:
            break
        if len(touching) > 1:
            raise PrimitiveError(f"{len(touching)} segments meet on net {net}, so the resistors are not one string")
        segment = touching[0]
        segments.remove(segment)
        found.append((segment[2], segment[3]))
        net = segment[1] if segment[0] == net else segment[0]
    if not found:
        raise PrimitiveError(f"no resistor segment reaches net {end}")
    if segments:
        raise PrimitiveError(f"{len(segments)} segments are not on the string from {end}")
    return found
