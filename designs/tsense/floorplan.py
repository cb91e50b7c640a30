"""The converter's placement table designs/tsense/floorplan.toml, checked against the cells' GDS, and the free met4
and met5 tracks across each cell, which the table's nets must fit.

All lengths are compared in integer nanometres, so that a box 1 nm short of the drawn cell fails."""

import dataclasses
import math
import tomllib
from pathlib import Path

import klayout.db as db

from fiemo import kit

# How far in nm a table box may exceed its drawn cell, and the converter box the union of the boxes, on each side.
MARGIN = 1000

ORIENTATIONS = {
    "R0": db.Trans.R0,
    "R90": db.Trans.R90,
    "R180": db.Trans.R180,
    "R270": db.Trans.R270,
    "MX": db.Trans.M0,
    "MY": db.Trans.M90,
}
SIDES = ("left", "right", "bottom", "top")

# wire width and spacing of each routing layer above the cells' own wiring
ROUTING = {
    "met4": ("m4.1", "m4.2"),
    "met5": ("m5.1", "m5.2"),
}

# The cells that each net of the converter joins, from the architecture's net table. None stands for every cell.
NETS = {
    "VDD": None,
    "VSS": None,
    "VPTAT": ("tsense_ptat", "tsense_vtoi"),
    "PBIAS": ("tsense_ptat", "tsense_vtoi", "tsense_cmp_hi", "tsense_cmp_lo", "tsense_ref"),
    "IOUT": ("tsense_ptat", "tsense_ref"),
    "REFH": ("tsense_ref", "tsense_cmp_hi"),
    "REFL": ("tsense_ref", "tsense_cmp_lo"),
    "CT": ("tsense_vtoi", "tsense_cap", "tsense_cmp_hi", "tsense_cmp_lo"),
    "SETB": ("tsense_cmp_hi", "tsense_latch"),
    "RESETB": ("tsense_cmp_lo", "tsense_latch"),
    "Q": ("tsense_latch", "tsense_vtoi"),
    "QB": ("tsense_latch", "tsense_vtoi"),
    "OUT": ("tsense_latch",),
}

TABLES = {"box", "cell", "net", "channel"}
CELL_KEYS = {"name", "origin", "orientation", "box"}
NET_KEYS = {"name", "layer", "leaves", "over"}
CHANNEL_KEYS = {"name", "box", "nets"}


class FloorplanError(ValueError):
    """A placement table that is garbled, does not hold the drawn cells, or whose nets do not fit."""


@dataclasses.dataclass(frozen=True)
class Placement:
    """A cell's origin and table box in nm, in converter coordinates."""
    name: str
    origin: tuple
    orientation: str
    box: db.Box

    @property
    def trans(self):
        return db.Trans(ORIENTATIONS[self.orientation], db.Vector(*self.origin))


@dataclasses.dataclass(frozen=True)
class Net:
    name: str
    layer: str
    leaves: dict
    over: tuple


@dataclasses.dataclass(frozen=True)
class Channel:
    name: str
    box: db.Box
    nets: tuple


@dataclasses.dataclass(frozen=True)
class Floorplan:
    path: Path
    box: db.Box
    cells: tuple
    nets: tuple
    channels: tuple


@dataclasses.dataclass(frozen=True)
class Tracks:
    """Free and total tracks of one layer across one cell, in the cell's own axes."""
    horizontal: int
    horizontal_total: int
    vertical: int
    vertical_total: int

    @property
    def free(self):
        return min(self.horizontal, self.vertical)


def um(value):
    """A length in nm as um, without trailing zeros."""
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def box_text(box):
    return f"[{um(box.left)}, {um(box.bottom)}, {um(box.right)}, {um(box.top)}]"


def area(box):
    """Area of a box in nm, in um2."""
    return box.width() * box.height() / 1e6


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FloorplanError(f"{where}: {value!r} is not a number in um")
    nanometres = round(value * 1000)
    if abs(value * 1000 - nanometres) > 1e-6:
        raise FloorplanError(f"{where}: {value!r} um is not a whole number of nm")
    return nanometres


def numbers(value, count, where):
    if not isinstance(value, list) or len(value) != count:
        raise FloorplanError(f"{where}: must be a list of {count} numbers in um, not {value!r}")
    return [number(item, where) for item in value]


def read_box(value, where):
    x0, y0, x1, y1 = numbers(value, 4, f"{where} box")
    if x1 <= x0 or y1 <= y0:
        raise FloorplanError(f"{where} box {value!r}: x1 must exceed x0 and y1 must exceed y0")
    return db.Box(x0, y0, x1, y1)


def name_of(entry, kind, index):
    if not isinstance(entry, dict):
        raise FloorplanError(f"{kind} entry {index + 1} must be a table, not {entry!r}")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise FloorplanError(f"{kind} entry {index + 1} has no name string")
    return name


def keys(entry, allowed, where):
    unknown = sorted(set(entry) - allowed)
    if unknown:
        raise FloorplanError(f"{where} has unknown keys {', '.join(unknown)}; the keys are {', '.join(sorted(allowed))}")
    missing = sorted(allowed - set(entry))
    if missing:
        raise FloorplanError(f"{where} lacks {', '.join(missing)}")


def entries(table, key, path):
    value = table.get(key, [])
    if not isinstance(value, list):
        raise FloorplanError(f"{path}: {key} must be a list of [[{key}]] tables")
    return value


def read_cells(table, cells, path):
    placed = []
    for index, entry in enumerate(entries(table, "cell", path)):
        name = name_of(entry, "cell", index)
        keys(entry, CELL_KEYS, f"cell {name}")
        if name not in cells:
            raise FloorplanError(f"cell {name} is not a cell of tsense; the cells are {', '.join(cells)}")
        if any(placement.name == name for placement in placed):
            raise FloorplanError(f"cell {name} is placed twice")
        origin = tuple(numbers(entry["origin"], 2, f"cell {name} origin"))
        step = round(kit.GRID / kit.DBU)
        if any(value % step for value in origin):
            raise FloorplanError(f"cell {name} origin {entry['origin']!r} is not on the {kit.GRID:g} um grid")
        orientation = entry["orientation"]
        if not isinstance(orientation, str) or orientation not in ORIENTATIONS:
            raise FloorplanError(f"cell {name} orientation {orientation!r} is not one of {', '.join(ORIENTATIONS)}")
        placed.append(Placement(name, origin, orientation, read_box(entry["box"], f"cell {name}")))
    missing = [name for name in cells if not any(placement.name == name for placement in placed)]
    if missing:
        raise FloorplanError(f"cell {missing[0]} is missing from {path}")
    return tuple(placed)


def read_nets(table, cells, path):
    nets = []
    for index, entry in enumerate(entries(table, "net", path)):
        name = name_of(entry, "net", index)
        keys(entry, NET_KEYS, f"net {name}")
        if name not in NETS:
            raise FloorplanError(f"net {name} is not a net of tsense; the nets are {', '.join(NETS)}")
        if any(net.name == name for net in nets):
            raise FloorplanError(f"net {name} is listed twice")
        layer = entry["layer"]
        if not isinstance(layer, str) or layer not in ROUTING:
            raise FloorplanError(f"net {name} layer {layer!r} is not one of {', '.join(ROUTING)}")
        leaves = entry["leaves"]
        if not isinstance(leaves, dict):
            raise FloorplanError(f"net {name} leaves must be an inline table of cell = side, not {leaves!r}")
        for cell, side in leaves.items():
            if cell not in cells:
                raise FloorplanError(f"net {name} leaves {cell}, which is not a cell of tsense")
            if not isinstance(side, str) or side not in SIDES:
                raise FloorplanError(f"net {name} leaves {cell} by side {side!r}, which is not one of {', '.join(SIDES)}")
        joined = cells if NETS[name] is None else NETS[name]
        for cell in joined:
            if cell not in leaves:
                raise FloorplanError(f"net {name} joins {cell}, which its leaves do not name")
        for cell in leaves:
            if cell not in joined:
                raise FloorplanError(f"net {name} leaves {cell}, which the net does not join")
        over = entry["over"]
        if not isinstance(over, list) or not all(isinstance(cell, str) for cell in over):
            raise FloorplanError(f"net {name} over must be a list of cell names, not {over!r}")
        for cell in over:
            if cell not in cells:
                raise FloorplanError(f"net {name} is over {cell}, which is not a cell of tsense")
            if over.count(cell) > 1:
                raise FloorplanError(f"net {name} names {cell} twice in over")
        nets.append(Net(name, layer, dict(leaves), tuple(over)))
    missing = [name for name in NETS if not any(net.name == name for net in nets)]
    if missing:
        raise FloorplanError(f"net {missing[0]} is missing from {path}")
    return tuple(nets)


def read_channels(table, path):
    channels = []
    for index, entry in enumerate(entries(table, "channel", path)):
        name = name_of(entry, "channel", index)
        keys(entry, CHANNEL_KEYS, f"channel {name}")
        if any(channel.name == name for channel in channels):
            raise FloorplanError(f"channel {name} is listed twice")
        held = entry["nets"]
        if not isinstance(held, list) or not held:
            raise FloorplanError(f"channel {name} nets must be a list of the nets it holds, not {held!r}")
        for net in held:
            if not isinstance(net, str) or net not in NETS:
                raise FloorplanError(f"channel {name} holds {net!r}, which is not a net of tsense")
            if held.count(net) > 1:
                raise FloorplanError(f"channel {name} names net {net} twice")
        channels.append(Channel(name, read_box(entry["box"], f"channel {name}"), tuple(held)))
    return tuple(channels)


def overlap(first, second):
    """Whether two boxes share area; boxes that only touch do not."""
    return (max(first.left, second.left) < min(first.right, second.right)
            and max(first.bottom, second.bottom) < min(first.top, second.top))


def check_boxes(floorplan):
    """Every cell and channel box inside the converter box, none overlapping another, and the converter box within
    MARGIN of their union on every side."""
    boxes = [(f"cell {placement.name}", placement.box) for placement in floorplan.cells]
    boxes += [(f"channel {channel.name}", channel.box) for channel in floorplan.channels]
    for what, box in boxes:
        if not floorplan.box.contains(box.p1) or not floorplan.box.contains(box.p2):
            raise FloorplanError(f"{what} box {box_text(box)} reaches outside the converter box "
                                 f"{box_text(floorplan.box)}")
    for index, (first, first_box) in enumerate(boxes):
        for second, second_box in boxes[index + 1:]:
            if overlap(first_box, second_box):
                raise FloorplanError(f"{first} box {box_text(first_box)} overlaps {second} box {box_text(second_box)}")
    union = db.Box()
    for _what, box in boxes:
        union += box
    slack = [union.left - floorplan.box.left, union.bottom - floorplan.box.bottom,
             floorplan.box.right - union.right, floorplan.box.top - union.top]
    if max(slack) > MARGIN:
        raise FloorplanError(f"the converter box {box_text(floorplan.box)} exceeds the union of the boxes "
                             f"{box_text(union)} by more than {um(MARGIN)} um on a side")


def read(path, cells):
    """The placement table at path, checked on its own for the given cells."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise FloorplanError(f"cannot read the placement table {path}: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FloorplanError(f"{path} is not TOML: {error}") from None
    unknown = sorted(set(table) - TABLES)
    if unknown:
        raise FloorplanError(f"{path} has unknown keys {', '.join(unknown)}; the keys are {', '.join(sorted(TABLES))}")
    if "box" not in table:
        raise FloorplanError(f"{path} has no converter box")
    floorplan = Floorplan(path, read_box(table["box"], "converter"), read_cells(table, cells, path),
                          read_nets(table, cells, path), read_channels(table, path))
    check_boxes(floorplan)
    return floorplan


def load(folder, cell):
    """The layout of folder/CELL.gds and its cell of that name."""
    path = Path(folder) / f"{cell}.gds"
    if not path.is_file():
        raise FloorplanError(f"cell {cell}: {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"cell {cell}: cannot read {path}: {error}") from None
    if abs(layout.dbu - kit.DBU) > 1e-12:
        raise FloorplanError(f"cell {cell}: {path} has a database unit of {layout.dbu} um, not {kit.DBU}")
    top = layout.cell(cell)
    if top is None:
        raise FloorplanError(f"cell {cell}: {path} holds no cell named {cell}")
    if top.bbox().empty():
        raise FloorplanError(f"cell {cell}: {path} draws nothing")
    return layout, top


def placed(placement, folder):
    """The drawn bounding box of a cell, moved by its origin and orientation."""
    _layout, top = load(folder, placement.name)
    return top.bbox().transformed(placement.trans)


def check_drawn(floorplan, folder):
    """Each table box holds its drawn cell and lies within MARGIN of it on every side. Returns the drawn boxes."""
    drawn = {}
    for placement in floorplan.cells:
        box = placed(placement, folder)
        table = placement.box
        if not table.contains(box.p1) or not table.contains(box.p2):
            raise FloorplanError(f"cell {placement.name} as drawn, {box_text(box)} at {placement.orientation}, "
                                 f"does not fit its table box {box_text(table)}")
        slack = [box.left - table.left, box.bottom - table.bottom, table.right - box.right, table.top - box.top]
        if max(slack) > MARGIN:
            raise FloorplanError(f"cell {placement.name} table box {box_text(table)} exceeds the drawn cell "
                                 f"{box_text(box)} by more than {um(MARGIN)} um on a side")
        drawn[placement.name] = box
    return drawn


def spans(region, horizontal):
    """The y spans (horizontal tracks) or x spans (vertical tracks) of a layer's shapes. A band across the whole cell
    meets a polygon wherever it meets the polygon's span, so the spans of the bounding boxes are exact."""
    boxes = [polygon.bbox() for polygon in region.each()]
    return [(box.bottom, box.top) if horizontal else (box.left, box.right) for box in boxes]


def count(low, high, blocked, band, pitch):
    """Free and total bands of the given height, stepped by pitch from low while they fit below high. A shape that
    only reaches a band's edge is one spacing from the wire and leaves the band free."""
    free = total = 0
    start = low
    while start + band <= high:
        total += 1
        if not any(bottom < start + band and top > start for bottom, top in blocked):
            free += 1
        start += pitch
    return free, total


def tracks(top, layer):
    """Free tracks of a routing layer across a cell. A horizontal track is a band of one wire width with the
    spacing on each side, across the cell's whole width; vertical tracks likewise across its height."""
    layout = top.layout()
    width, space = (round(kit.RULES[rule] / kit.DBU) for rule in ROUTING[layer])
    region = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[layer])))
    if layer in kit.PINS:
        region += db.Region(top.begin_shapes_rec(layout.layer(*kit.PINS[layer])))
    bounds = top.bbox()
    band, pitch = width + 2 * space, width + space
    horizontal = count(bounds.bottom, bounds.top, spans(region, True), band, pitch)
    vertical = count(bounds.left, bounds.right, spans(region, False), band, pitch)
    return Tracks(horizontal[0], horizontal[1], vertical[0], vertical[1])


def blockages(folder, cells):
    """Free tracks of each routing layer across each cell's GDS in folder."""
    found = {}
    for cell in cells:
        _layout, top = load(folder, cell)
        found[cell] = {layer: tracks(top, layer) for layer in ROUTING}
    return found


def write_blockages(found, path):
    lines = ["# Generated by designs/tsense/floorplan.py in `fiemo build tsense` from each cell's GDS. Free tracks of "
             "one wire width with the spacing on each side, across each cell in its own axes, counted at the "
             "track pitch from its bottom and left edges.",
             "# " + ", ".join(f"{layer} width {kit.RULES[width]:g} um, spacing {kit.RULES[space]:g} um"
                              for layer, (width, space) in ROUTING.items()) + "."]
    for cell, layers in found.items():
        for layer, counted in layers.items():
            lines += ["", f"[{cell}.{layer}]", f"horizontal = {counted.horizontal}",
                      f"horizontal_total = {counted.horizontal_total}", f"vertical = {counted.vertical}",
                      f"vertical_total = {counted.vertical_total}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def check_fit(floorplan, found):
    """The nets over each cell on each layer, leaving out those that a channel holds, are at most the smaller of the
    cell's free horizontal and vertical track counts on that layer."""
    held = {net for channel in floorplan.channels for net in channel.nets}
    for placement in floorplan.cells:
        for layer in ROUTING:
            over = [net.name for net in floorplan.nets
                    if net.layer == layer and placement.name in net.over and net.name not in held]
            if not over:
                continue
            counted = found[placement.name][layer]
            if counted.horizontal == counted.vertical == 0:
                raise FloorplanError(f"net {over[0]} on {layer} is over cell {placement.name}, which has no free "
                                     f"{layer} track, and no channel holds it")
            if len(over) > counted.free:
                nets = f"net {over[0]} on {layer} is" if len(over) == 1 else f"nets {', '.join(over)} on {layer} are"
                raise FloorplanError(f"{nets} over cell {placement.name}, which has {counted.free} free {layer} tracks "
                                     f"({counted.horizontal} horizontal, {counted.vertical} vertical), and no channel "
                                     f"holds {'it' if len(over) == 1 else 'them'}")


def check(path, folder, report, cells):
    """Write the blockage report of the cells' GDS in folder, then check the placement table at path and its nets
    against the free tracks. Returns the report's path.

    The table is not held to the drawn cells here, because the build runs this and a planted fault that widens a
    device must still build for its row to catch it. check_drawn does that in the tests and the study."""
    found = blockages(folder, cells)
    write_blockages(found, report)
    floorplan = read(path, cells)
    check_fit(floorplan, found)
    return Path(report)
