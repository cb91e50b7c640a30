"""What the primitives share: their parameter error, their pins and their files."""

import json
import re
from pathlib import Path

import klayout.db as db

from . import kit


class PrimitiveError(ValueError):
    """Parameters that do not describe a drawable primitive."""


def whole(value, what, least):
    """A whole number of at least least, or PrimitiveError."""
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise PrimitiveError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def ring_for(device, ring, dummies):
    """The ring that a row of device takes: its own by default, none for an nfet row without dummies, or shared,
    where the block draws one ring round several primitives and runs their dummy ties out to it."""
    if ring is None:
        return device.ring
    if ring not in ("ptap", "nwell", "none", "shared"):
        raise PrimitiveError(f"ring must be ptap, nwell, none or shared, not {ring!r}")
    if ring == "shared":
        return ring
    if ring != "none" and ring != device.ring:
        raise PrimitiveError(f"{device.name} sits in a {device.ring} ring, not {ring}")
    if ring == "none" and (dummies or device.polarity == "p"):
        raise PrimitiveError("ring none is only for nfets without dummies, which then have nothing to tie to and no well")
    return ring


def cell_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise PrimitiveError(f"name must be a plain cell name, not {name!r}")
    return name


def pins(cell, ports, layers=("met1", "met2")):
    """The metal shapes under each port's label, as {port: [(layer, klayout.db.Box), ...]}."""
    layout = cell.layout()
    found = {port: [] for port in ports}
    for layer in layers:
        index = layout.layer(*kit.LAYERS[layer])
        label = layout.layer(*kit.LABELS[layer])
        for text in cell.shapes(label).each():
            if not text.is_text() or text.text.string not in found:
                continue
            point = db.Box(text.text.trans.disp, text.text.trans.disp)
            for shape in cell.shapes(index).each_touching(point):
                found[text.text.string].append((layer, shape.bbox()))
    return found


def row_fragment(kind, name, ports, rows, model, size, gate=None, sources=None):
    """A subcircuit with one line a finger of each planned row and nf=1, dummies shorted to B.

    Each finger's gate is its own unless gate names one net for all. sources gives each device's source net
    where it is not S."""
    sources = sources or {}
    lines = [f"* {name}: netlist fragment written by fiemo's {kind}", f".subckt {name} {' '.join(ports)}"]
    counts = {}
    for fingers in rows:
        for finger in fingers:
            key = "D" if finger.dummy else finger.device
            counts[key] = counts.get(key, 0) + 1
            if finger.dummy:
                nets = "B B B B"
            else:
                source = sources.get(finger.device, "S")
                drain = finger.left if finger.left != source else finger.right
                nets = f"{drain} {gate or finger.gate} {source} B"
            lines.append(f"X{key}_{counts[key]} {nets} {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def new_layout(name):
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout, layout.create_cell(name)


def write_views(primitive, folder):
    """GDS, fragment and gradient figure under folder; the audit report is written by the caller."""
    folder = Path(folder)
    layout, _cell, _pins = primitive.layout()
    folder.mkdir(parents=True, exist_ok=True)
    paths = {
        "gds": folder / f"{primitive.name}.gds",
        "spice": folder / f"{primitive.name}.spice",
        "gradient": folder / "gradient.json",
    }
    layout.write(str(paths["gds"]))
    paths["spice"].write_text(primitive.fragment())
    paths["gradient"].write_text(json.dumps(primitive.gradient(), indent=2) + "\n")
    return paths
