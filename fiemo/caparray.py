"""CapArray: square MIM units of one size in a common centroid, with rings of dummy units over a shield plane."""

import dataclasses
import math
import re

from . import kit
from .geometry import Canvas, column, down, nm, rule
from .pair import spread
from .primitive import PrimitiveError, cell_name, new_layout, pins, whole, write_views

CAPACITORS = {"cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}
SHIELDS = ("met1", "met2")
PLATES = {"met3": "the bottom plates", "met4": "the top plates' routing"}
UNIT = 5.0                 # um, side of the default unit
GRADIENT = 0.1             # %/um of oxide thickness

# plates and their spacing
PLATE = rule("capm.3")                        # met3 round each capm
CLEAR = PLATE + rule("capm.2b")               # capm to any other met3, also Magic's capm.11
GAP_X = 2 * PLATE + rule("capm.2b")           # capm to capm along a row
CUT = rule("via3.1")
CUT_SPACE = rule("via3.2")
VIA2 = rule("via2.1a")

# channels between rows, each with a met3 track and a met4 track over it for every group
TRACK = nm(0.50)
TRACK_SPACE = max(rule("m3.2"), rule("m4.2"))
STUB = nm(1.00)                               # width of a unit's reach into its track, at most the narrowest unit

# a dummy's tab beyond its capm, with a via2 down to the shield and a via3 up to the top plate's jumper
TAB_CLEAR = max(rule("capm.5"), rule("capm.8"))
TAB = TAB_CLEAR + max(CUT, VIA2) + max(rule("via3.5"), rule("m3.4"))
TAB_OFFSET = nm(0.25)                         # via2 and via3 either side of the unit's centre line
JUMPER = CUT + 2 * rule("m4.3")
LANDING = max(VIA2, rule("via.1a")) + 2 * max(rule("via2.5"), rule("m2.5"))
SHIELD_MARGIN = nm(0.50)
LABEL_INSET = nm(0.25)


def capacitor(dev):
    try:
        return CAPACITORS[dev]
    except (KeyError, TypeError):
        raise kit.KitError(f"unknown capacitor {dev!r}; fiemo draws {', '.join(CAPACITORS)}") from None


def check_unit(unit):
    """Refuse a unit side that the kit's capm rules do not allow or that is off the grid."""
    low, high = kit.RULES["capm.1"], kit.RULES["capm.6"]
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not math.isfinite(unit):
        raise kit.KitError(f"unit must be a side in um, not {unit!r}")
    if not low <= unit <= high:
        raise kit.KitError(f"unit = {unit:g} um is outside the kit's capm rules, which allow {low:g} to {high:g} um "
                           f"(capm.1 and capm.6)")
    if abs(round(unit / kit.GRID) * kit.GRID - unit) > 1e-9:
        raise kit.KitError(f"unit = {unit:g} um is not on the {kit.GRID:g} um grid")


def check_shield(shield):
    if shield in PLATES:
        raise PrimitiveError(f"shield {shield} collides with {PLATES[shield]}; use {' or '.join(SHIELDS)}")
    if shield not in SHIELDS:
        raise PrimitiveError(f"shield must be {' or '.join(SHIELDS)}, not {shield!r}")


def parse_split(text):
    """Units of each group: one group such as 1, or two such as 1:1 or 1:3."""
    parts = str(text).split(":")
    if not all(re.fullmatch(r"\s*[1-9][0-9]*\s*", part) for part in parts):
        raise PrimitiveError(f"split must be whole numbers of units such as 1, 1:1 or 1:3, not {text!r}")
    if len(parts) > 2:
        raise PrimitiveError(f"split gives at most two groups, not {len(parts)} in {text!r}")
    return tuple(int(part) for part in parts)


def group_sizes(units, split):
    """The unit count of each group, or PrimitiveError when the split does not divide the units."""
    parts = parse_split(split)
    if units % sum(parts):
        raise PrimitiveError(f"{units} units do not divide as {split}, which needs a multiple of {sum(parts)}")
    share = units // sum(parts)
    return tuple(part * share for part in parts)


def shapes(count):
    """Rows and columns that hold count units, never taller than wide, the squarest first."""
    pairs = [(rows, count // rows) for rows in range(1, count + 1) if count % rows == 0 and rows <= count // rows]
    return sorted(pairs, key=lambda pair: pair[1] - pair[0])


def arrange(sizes):
    """The group (1 or 2) of each active place, rows from the bottom, with every group's centroid at the centre.

    Two equal groups take alternate rows of 1221... and 2112... where a shape allows it, because then turning the
    array by half a turn exchanges the groups, and the routing, drawn with the same turn, loads both alike.
    Otherwise each group is symmetric about the centre on its own, which needs at most one odd group."""
    count = sum(sizes)
    if len(sizes) == 1:
        rows, columns = shapes(count)[0]
        return [[1] * columns for _ in range(rows)]
    first, second = sizes
    if first % 2 and second % 2:
        raise PrimitiveError(f"groups of {first} and {second} units cannot share a centroid: "
                             f"at most one group may have an odd count")
    if first == second:
        for rows, columns in shapes(count):
            if rows % 2 == 0 and columns % 4 == 0:
                return interleaved(rows, columns)
    rows, columns = shapes(count)[0]
    return mirrored(rows, columns, first, second)


def interleaved(rows, columns):
    row = [1, 2, 2, 1] * (columns // 4)
    return [row if number % 2 == 0 else [3 - group for group in row] for number in range(rows)]


def mirrored(rows, columns, first, second):
    """Each group symmetric about the centre: one half of the places is filled and turned onto the other."""
    count = rows * columns
    half = [divmod(index, columns) for index in range(count // 2)]
    by_row = [[place for place in half if place[0] == row] for row in range(rows)]
    order = [place for row, places in enumerate(by_row) for place in (places if row % 2 == 0 else places[::-1])]
    grid = [[0] * columns for _ in range(rows)]
    for (row, place), letter in zip(order, spread(first // 2, second // 2)):
        group = 1 if letter == "A" else 2
        grid[row][place] = group
        grid[rows - 1 - row][columns - 1 - place] = group
    if count % 2:
        grid[rows // 2][columns // 2] = 1 if first % 2 else 2
    return grid


def gradient_figure(places, slope=GRADIENT):
    """Centroids and ratio error of the groups under a linear oxide gradient, in x and in y.

    places maps each group to its units' centres in um from the array's centre. A unit at distance d along the
    gradient has its capacitance scaled by 1 - slope / 100 * d, so a group's sum scales by the same factor at its
    centroid, and the ratio error of group 1 over group 2 is the quotient of the two factors less one."""
    factor = slope / 100
    centroids = {group: [sum(centre[axis] for centre in centres) / len(centres) for axis in (0, 1)]
                 for group, centres in places.items()}
    figure = {"gradient_pct_per_um": slope}
    for group in sorted(centroids):
        figure[f"centroid_{group}_um"] = [round(value, 6) + 0.0 for value in centroids[group]]
    if len(centroids) < 2:
        figure.update(offset_x_um=None, offset_y_um=None, ratio_error_x_pct=None, ratio_error_y_pct=None,
                      note="one group is one capacitor, so there is no ratio for a gradient to move")
        return figure
    for axis, name in enumerate("xy"):
        first, second = centroids[1][axis], centroids[2][axis]
        figure[f"offset_{name}_um"] = round(first - second, 6) + 0.0
        error = ((1 - factor * first) / (1 - factor * second) - 1) * 100
        figure[f"ratio_error_{name}_pct"] = round(error, 9) + 0.0
    return figure


@dataclasses.dataclass
class CapArray:
    dev: str = "cap_mim_m3_1"
    units: int = 8
    split: str = "1:1"
    shield: str = "met2"
    unit: float = UNIT
    dummies: int = 1
    name: str = "caparray"

    def __post_init__(self):
        self.model = capacitor(self.dev)
        check_unit(self.unit)
        whole(self.units, "units", 1)
        whole(self.dummies, "dummies", 0)
        check_shield(self.shield)
        cell_name(self.name)
        self.sizes = group_sizes(self.units, self.split)
        self.groups = len(self.sizes)
        self.ports = tuple(f"{plate}{group}" for group in range(1, self.groups + 1) for plate in ("TOP", "BOTTOM"))
        self.ports += ("SHIELD",)
        self.pattern = arrange(self.sizes)
        self.rows, self.columns = len(self.pattern), len(self.pattern[0])

        # the whole grid, dummies as group 0
        ring = self.dummies
        self.grid = [[0] * (self.columns + 2 * ring) for _ in range(self.rows + 2 * ring)]
        for row, groups in enumerate(self.pattern):
            for place, group in enumerate(groups):
                self.grid[row + ring][place + ring] = group

        # pitch
        self.side = nm(self.unit)
        self.channel = 2 * CLEAR + self.groups * TRACK + (self.groups - 1) * TRACK_SPACE
        self.pitch = (self.side + GAP_X, self.side + self.channel)

    # places

    def box(self, row, place):
        """(left, bottom, right, top) of the capm at a place of the whole grid."""
        left, bottom = place * self.pitch[0], row * self.pitch[1]
        return left, bottom, left + self.side, bottom + self.side

    def places(self):
        for row, groups in enumerate(self.grid):
            for place, group in enumerate(groups):
                yield row, place, group

    def centres(self):
        """Each group's unit centres in um from the array's centre."""
        middle = ((len(self.grid[0]) - 1) / 2, (len(self.grid) - 1) / 2)
        found = {}
        for row, place, group in self.places():
            if group:
                found.setdefault(group, []).append(((place - middle[0]) * self.pitch[0] * kit.DBU,
                                                    (row - middle[1]) * self.pitch[1] * kit.DBU))
        return found

    # layout

    def place(self, cell):
        """Draw into cell and return each port's pins as (layer, klayout.db.Box) on metal."""
        canvas = Canvas(cell)
        reach = {1: {}, 2: {}}           # row: stub centres of the units that reach that row's track
        for row, place, group in self.places():
            x = self.unit_plates(canvas, row, place)
            if group:
                reach[group].setdefault(row, []).append(x)
            else:
                self.tie(canvas, row, place, x)
        for group, rows in reach.items():
            for row, xs in rows.items():
                self.stubs(canvas, row, xs, group)
        for group in range(1, self.groups + 1):
            self.strap(canvas, group, sorted(reach[group]))
        self.plane(canvas)
        return pins(cell, self.ports, layers=(self.shield, "met3", "met4"))

    def unit_plates(self, canvas, row, place):
        """A capm over its met3 plate, and via3 cuts up to a met4 pad; returns the unit's centre line."""
        left, bottom, right, top = self.box(row, place)
        canvas.box("capm", left, bottom, right, top)
        canvas.box("met3", left - PLATE, bottom - PLATE, right + PLATE, top + PLATE)
        xs = column(left, right, CUT, CUT_SPACE, rule("capm.4"))
        ys = column(bottom, top, CUT, CUT_SPACE, rule("capm.4"))
        for x in xs:
            for y in ys:
                canvas.centred("via3", x, y, CUT, CUT)
        grow = CUT // 2 + rule("m4.3")
        canvas.box("met4", xs[0] - grow, ys[0] - grow, xs[-1] + grow, ys[-1] + grow)
        return down(left + self.side // 2)

    def track(self, row, group):
        """(bottom, top) of a group's tracks in the channel that the row's units of that group reach:
        group 1 the channel below, group 2 the one above."""
        _left, bottom, _right, top = self.box(row, 0)
        if group == 1:
            return bottom - CLEAR - TRACK, bottom - CLEAR
        return top + CLEAR, top + CLEAR + TRACK

    def strap_x(self, group):
        """(left, right) of a group's strap: group 1 left of the whole grid, group 2 right of it."""
        if group == 1:
            return -CLEAR - TRACK, -CLEAR
        right = self.box(0, len(self.grid[0]) - 1)[2]
        return right + CLEAR, right + CLEAR + TRACK

    def stubs(self, canvas, row, xs, group):
        """The row's units of a group reach their track on both metals, and the track runs out to the strap."""
        low, high = self.track(row, group)
        _left, bottom, _right, top = self.box(row, 0)
        middle = bottom + self.side // 2
        plate_end, pad_end = (bottom, middle) if group == 1 else (top, middle)
        for x in xs:
            for layer, end in (("met3", plate_end), ("met4", pad_end)):
                canvas.box(layer, x - STUB // 2, min(low, end), x + STUB // 2, max(high, end))
        strap = self.strap_x(group)
        start, end = (strap[0], max(xs) + STUB // 2) if group == 1 else (min(xs) - STUB // 2, strap[1])
        for layer in ("met3", "met4"):
            canvas.box(layer, start, low, end, high)

    def strap(self, canvas, group, rows):
        """The vertical met3 and met4 straps that join a group's tracks, labelled at their middle."""
        left, right = self.strap_x(group)
        spans = [self.track(row, group) for row in rows]
        bottom, top = min(low for low, _high in spans), max(high for _low, high in spans)
        for layer in ("met3", "met4"):
            canvas.box(layer, left, bottom, right, top)
        x, y = (left + right) // 2, down((bottom + top) // 2)
        canvas.label("met3", f"BOTTOM{group}", x, y)
        canvas.label("met4", f"TOP{group}", x, y)

    def tie(self, canvas, row, place, x):
        """A dummy's tab beyond its capm, away from the array's middle row: a via2 takes the met3 plate down to the
        shield and a via3 takes the met4 pad, and with it the top plate, down to the tab. The vias change sides
        with the tab's direction, so that a half turn maps the dummies onto each other."""
        _left, bottom, _right, top = self.box(row, place)
        downward = row < len(self.grid) / 2
        sign = -1 if downward else 1
        edge = bottom if downward else top
        via_y = edge + sign * (TAB_CLEAR + max(CUT, VIA2) // 2)
        outer = edge + sign * TAB
        canvas.box("met3", x - STUB // 2, min(edge, outer), x + STUB // 2, max(edge, outer))
        down_x, up_x = x + sign * TAB_OFFSET, x - sign * TAB_OFFSET
        canvas.centred("via2", down_x, via_y, VIA2, VIA2)
        canvas.centred("via3", up_x, via_y, CUT, CUT)
        middle = bottom + self.side // 2
        jumper_end = via_y + sign * (JUMPER // 2)
        canvas.box("met4", up_x - JUMPER // 2, min(middle, jumper_end), up_x + JUMPER // 2, max(middle, jumper_end))
        if self.shield == "met1":
            canvas.centred("met2", down_x, via_y, LANDING, LANDING)
            canvas.centred("via", down_x, via_y, rule("via.1a"), rule("via.1a"))

    def plane(self, canvas):
        """The shield under everything drawn so far, labelled near its lower left corner."""
        extent = canvas.cell.bbox()
        left, bottom = extent.left - SHIELD_MARGIN, extent.bottom - SHIELD_MARGIN
        canvas.box(self.shield, left, bottom, extent.right + SHIELD_MARGIN, extent.top + SHIELD_MARGIN)
        canvas.label(self.shield, "SHIELD", left + LABEL_INSET, bottom + LABEL_INSET)

    def layout(self):
        layout, cell = new_layout(self.name)
        return layout, cell, self.place(cell)

    # netlist

    def fragment(self):
        """One line a unit, top plate first, in the grid's order from the bottom row; dummies shorted on SHIELD."""
        size = f"w={self.unit:g} l={self.unit:g}"
        lines = [f"* {self.name}: netlist fragment written by fiemo's CapArray",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        counts = {}
        for _row, _place, group in self.places():
            counts[group] = counts.get(group, 0) + 1
            if group:
                lines.append(f"XC{group}_{counts[group]} TOP{group} BOTTOM{group} {self.model} {size}")
            else:
                lines.append(f"XD{counts[group]} SHIELD SHIELD {self.model} {size}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    # gradient

    def gradient(self):
        """Centroids, their offsets and the ratio error that a gradient of 0.1 %/um in x or in y gives."""
        figure = {
            "split": self.split,
            "units": list(self.sizes),
            "rows": self.rows,
            "columns": self.columns,
            "pitch_um": [round(self.pitch[0] * kit.DBU, 3), round(self.pitch[1] * kit.DBU, 3)],
            "pattern": ["".join(str(group) for group in row) for row in reversed(self.pattern)],
        }
        figure.update(gradient_figure(self.centres()))
        return figure

    # files

    def write(self, folder):
        """GDS, fragment and gradient figure under folder."""
        return write_views(self, folder)
