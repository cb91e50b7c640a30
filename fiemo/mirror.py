"""Mirror: a reference device and ratioed outputs with a common gate and source, in one row or two."""

import dataclasses
import math
import re
import string
from fractions import Fraction

import klayout.db as db

from . import kit
from .devices import BUS, M1_STRIP, VIA, Canvas, Finger, Row, enclosed, orient, plan_row
from .geometry import nm, rule
from .primitive import PrimitiveError, cell_name, new_layout, pins, ring_for, row_fragment, whole, write_views

PATTERNS = ("centroid", "interdigitated")
GRADIENT = 1.0              # mV/um
SLOPE_FACTOR = 1.3          # n of weak inversion
THERMAL_VOLTAGE = 25.865    # mV, kT/q at 300.15 K
LETTERS = "R" + string.ascii_uppercase.replace("R", "")

STRAP_GAP = nm(0.30)
STRAP_PITCH = M1_STRIP + rule("m1.2")
ROW_GAP = nm(0.30)


def parse_ratio(text):
    """Units of the reference and of each output, such as 1:1:4."""
    numbers = r"\s*[1-9][0-9]*\s*"
    if not re.fullmatch(f"{numbers}(:{numbers})+", str(text)):
        raise PrimitiveError(f"ratio must be whole numbers of units for the reference and each output, "
                             f"such as 1:1:4, not {text!r}")
    units = [int(part) for part in str(text).split(":")]
    if len(units) > len(LETTERS):
        raise PrimitiveError(f"a mirror has at most {len(LETTERS) - 1} outputs, not {len(units) - 1}")
    return units


def interleave(counts):
    """Device indices along a row, each device's fingers spread evenly: finger j of a device with count c
    sits at (j + 1/2) / c of the row, and the lower index goes first where two coincide."""
    slots = [(Fraction(2 * j + 1, 2 * count), device) for device, count in enumerate(counts) for j in range(count)]
    return [device for _, device in sorted(slots)]


def sequence(pattern, counts, rows):
    """The device index of each finger, along the first row; the second row, if any, is derived from it."""
    if pattern not in PATTERNS:
        raise PrimitiveError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    if rows not in (1, 2):
        raise PrimitiveError(f"rows must be 1 or 2, not {rows!r}")
    odd = [device for device, count in enumerate(counts) if count % 2]
    if rows == 2:
        if odd:
            raise PrimitiveError(f"two rows need an even finger count for every device, not {counts_text(counts)}")
        return interleave([count // 2 for count in counts])
    if pattern == "interdigitated":
        return interleave(counts)
    if len(odd) > 1:
        raise PrimitiveError(f"pattern centroid in one row needs an even finger count for all devices but one, "
                             f"not {counts_text(counts)}")
    half = interleave([count // 2 for count in counts])
    return half + odd + half[::-1]


def mirrored(devices, drains, gates):
    """Fingers of a palindromic row oriented as mirror images about its middle, so that the gates lie
    symmetric as well as the devices. A middle finger stands alone, with a diffusion break on each side.
    Returns the fingers and the indices of those that stand alone."""
    count = len(devices)
    half = orient(devices[:count // 2], "S", drains, gates)
    right = [Finger(finger.device, finger.gate, finger.right, finger.left) for finger in reversed(half)]
    if not count % 2:
        return half + right, ()
    device = devices[count // 2]
    return half + [Finger(device, gates[device], "S", drains[device])] + right, (len(half),)


def counts_text(counts):
    return ", ".join(f"{count} {LETTERS[device]}" for device, count in enumerate(counts))


@dataclasses.dataclass
class Mirror:
    dev: str
    l: float
    w: float = 1.0
    nf: int = 2
    ratio: str = "1:1"
    pattern: str = "centroid"
    rows: int = 1
    dummies: int = 1
    ring: str = None
    diode: bool = True
    name: str = "mirror"

    def __post_init__(self):
        self.device = kit.device(self.dev)
        self.device.check(self.w, self.l)
        whole(self.nf, "nf", 1)
        whole(self.dummies, "dummies", 0)
        if not isinstance(self.diode, bool):
            raise PrimitiveError(f"diode must be true or false, not {self.diode!r}")
        units = parse_ratio(self.ratio)
        self.outputs = [f"OUT{number}" for number in range(1, len(units))]
        self.devices = ["REF", *self.outputs]
        self.counts = [unit * self.nf for unit in units]
        self.order = sequence(self.pattern, self.counts, self.rows)
        self.ring = ring_for(self.device, self.ring, self.dummies)
        cell_name(self.name)
        drains = {"REF": "IN", **{output: output for output in self.outputs}}
        gates = {device: "G" for device in self.devices}
        names = [self.devices[index] for index in self.order]
        if self.pattern == "centroid" and self.rows == 1:
            fingers, apart = mirrored(names, drains, gates)
        else:
            fingers, apart = orient(names, "S", drains, gates), ()
        self.plan = plan_row(fingers, nm(self.w), nm(self.l), self.dummies, apart, self.device)

    @property
    def ports(self):
        return ["IN", *([] if self.diode else ["G"]), *self.outputs, "S", "B"]

    def net(self, bus):
        """The port that a bus of the row belongs to: a diode-connected mirror's gate bus is IN."""
        return "IN" if bus == "G" and self.diode else bus

    def placements(self):
        """Where the drawn row goes: once, or twice with the second row above the first.

        A centroid's second row is the first turned through 180 degrees, so that every device's fingers are
        point-symmetric about the array's middle. An interdigitated second row repeats the first."""
        left, bottom, right, top = self.row().extent
        found = [db.Trans()]
        if self.rows == 2 and self.pattern == "centroid":
            found.append(db.Trans(db.Trans.R180, db.Vector(left + right, 2 * top + ROW_GAP)))
        elif self.rows == 2:
            found.append(db.Trans(db.Vector(0, top - bottom + ROW_GAP)))
        return found

    def row(self):
        return Row(self.device, self.plan, below=["S", "IN", *self.outputs], above=["G"])

    # layout

    def place(self, cell):
        """Draw into cell and return each port's pins as (layer, klayout.db.Box) on metal."""
        canvas = Canvas(cell)
        drawn = []
        for trans in self.placements():
            row = self.row()
            row.draw(Canvas(cell, trans))
            drawn.append((trans, row))

        # buses of one net joined by met1 straps beyond the row's left end
        first = drawn[0][1]
        buses = {}
        for trans, row in drawn:
            for bus in row.below + row.above:
                y = (trans * db.Point(0, row.bus_y(bus))).y
                buses.setdefault(self.net(bus), []).append(y)
        left = first.plan.islands[0][0]
        strap_left = left
        for number, (net, ys) in enumerate(item for item in buses.items() if len(item[1]) > 1):
            x = left - STRAP_GAP - M1_STRIP // 2 - number * STRAP_PITCH
            strap_left = x - M1_STRIP // 2
            canvas.box("met1", strap_left, min(ys) - BUS // 2, strap_left + M1_STRIP, max(ys) + BUS // 2)
            for y in ys:
                canvas.box("met2", strap_left, y - BUS // 2, left, y + BUS - BUS // 2)
                canvas.centred("via", x, y, VIA, VIA)

        for bus, (layer, x, y) in first.pins.items():
            if self.net(bus) == bus:
                canvas.label(layer, bus, x, y)

        self.placed_rows = drawn
        boxes = [db.Box(*row.extent).transformed(trans) for trans, row in drawn]
        extent = (strap_left, min(box.bottom for box in boxes), max(box.right for box in boxes),
                  max(box.top for box in boxes))
        enclosed(canvas, self.device, drawn, extent, self.ring)
        return pins(cell, self.ports)

    def layout(self):
        layout, cell = new_layout(self.name)
        return layout, cell, self.place(cell)

    # netlist

    def fragment(self):
        """One line a finger with nf=1 and the finger's own w and l, dummies shorted to the rail."""
        size = f"w={self.w:g} l={self.l:g} nf=1"
        return row_fragment("Mirror", self.name, self.ports, [self.plan.fingers] * self.rows, self.device.model, size,
                            self.net("G"))

    # gradient

    def centroids(self):
        """Each device's centroid in um, over its fingers in every placement of the row."""
        half_l, half_w = self.plan.l // 2, self.plan.w // 2
        points = {device: [] for device in self.devices}
        for trans in self.placements():
            for finger in self.plan.fingers:
                if not finger.dummy:
                    point = trans * db.Point(finger.edge + half_l, half_w)
                    points[finger.device].append((point.x * kit.DBU, point.y * kit.DBU))
        return {device: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
                for device, found in points.items()}

    def gradient(self):
        """Each output's centroid offset from the reference's, and its ratio error in weak inversion under a
        threshold gradient of 1 mV/um in x or in y."""
        centre = self.centroids()
        reference = centre["REF"]
        rows = [self.order]
        if self.rows == 2:
            rows.append(self.order[::-1] if self.pattern == "centroid" else self.order)
        outputs = {}
        for number, output in enumerate(self.outputs, 1):
            offset = [centre[output][axis] - reference[axis] for axis in (0, 1)]
            shift = [value * GRADIENT for value in offset]
            outputs[output] = {
                "units": self.counts[number] // self.nf,
                "offset_x_um": figure(offset[0]),
                "offset_y_um": figure(offset[1]),
                "mismatch_x_mV": figure(shift[0]),
                "mismatch_y_mV": figure(shift[1]),
                "ratio_error_x_pct": figure(ratio_error(shift[0])),
                "ratio_error_y_pct": figure(ratio_error(shift[1])),
            }
        return {
            "pattern": self.pattern,
            "rows": ["".join(LETTERS[index] for index in row) for row in rows],
            "gradient_mV_per_um": GRADIENT,
            "slope_factor": SLOPE_FACTOR,
            "thermal_voltage_mV": THERMAL_VOLTAGE,
            "centroids_um": {device: [figure(x), figure(y)] for device, (x, y) in centre.items()},
            "outputs": outputs,
        }

    # files

    def write(self, folder):
        """GDS, fragment and gradient figure under folder; the audit report is written by the caller."""
        return write_views(self, folder)


def ratio_error(shift_mV):
    """Error in % of an output's current against its ratio when its threshold lies shift_mV above the
    reference's, in weak inversion."""
    return 100 * (math.exp(-shift_mV / (SLOPE_FACTOR * THERMAL_VOLTAGE)) - 1)


def figure(value):
    """A figure to 0.1 nm or 0.1 uV, with no negative zero."""
    return round(value, 4) + 0.0
