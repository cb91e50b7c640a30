"""Layout of tsense_ref: the two bias strings in one pfet cell, both native follower stacks folded into rows of one
ringed cell, and each level's lower device in a cell of its own, packed in columns under met3 tracks by
placement.place."""

import math

from fiemo import placement
from fiemo.placement import Devices, Fingers

NAME = "tsense_ref"
PORTS = ("VDD", "VSS", "PBIAS", "REFH", "REFL")
ASPECT = 4
# A stack longer than this many fingers is folded into rows of about equal length, each row's last node joining
# the next row's first through their buses.
ROW_FINGERS = 24
LEVELS = (("high", "H", "REFH", "GH"), ("low", "L", "REFL", "GL"))


def chain(tag, top, bottom, count, gate):
    """count fingers in series from top to bottom, each as (device, drain, gate, source)."""
    nodes = [top, *(f"{tag}{n}" for n in range(1, count)), bottom]
    return [(f"{tag}{n + 1}", nodes[n], gate, nodes[n + 1]) for n in range(count)]


def folded(fingers):
    """fingers in rows of about equal length, none longer than ROW_FINGERS."""
    rows = math.ceil(len(fingers) / ROW_FINGERS)
    size = math.ceil(len(fingers) / rows)
    return [fingers[start:start + size] for start in range(0, len(fingers), size)]


def blocks(sizes):
    """Each transistor cell with the net of each of its ports."""
    ref = sizes["ref"]
    bias, native = ref["bias"], ref["native"]

    strings, strung = [], []
    stacks, inner = [], []
    for kind, tag, level, gate in LEVELS:
        strings.append((bias["w"], chain(f"P{tag}", gate, "VDD", bias["series"], "PBIAS")))
        strung += [f"P{tag}{n}" for n in range(1, bias["series"])]
        rows = folded(chain(f"N{tag}", gate, level, ref[kind]["stack"], gate))
        stacks += [(native["w"], row) for row in rows]
        # the nodes inside a row ride on diffusion alone; those where a row ends rise to buses
        inner += [finger[3] for row in rows for finger in row[:-1]]

    lower = ref["high"], ref["low"]
    return [
        (Devices(bias["dev"], bias["l"], strings, f"{NAME}_bias", strung),
         {"GH": "GH", "GL": "GL", "VDD": "VDD", "PBIAS": "PBIAS", "B": "VDD"}),
        (Devices(native["dev"], native["l"], stacks, f"{NAME}_native", inner),
         {**{net: net for net in ("GH", "GL", "REFH", "REFL")},
          **{row[-1][3]: row[-1][3] for _w, row in stacks if row[-1][3] not in ("REFH", "REFL")}, "B": "VSS"}),
        (Fingers(lower[0]["lower_dev"], lower[0]["lower_w"], lower[0]["lower_l"], 1, f"{NAME}_lower_high"),
         {"D": "REFH", "G": "GH", "S": "VSS", "B": "VSS"}),
        (Fingers(lower[1]["lower_dev"], lower[1]["lower_w"], lower[1]["lower_l"], 1, f"{NAME}_lower_low"),
         {"D": "REFL", "G": "GL", "S": "VSS", "B": "VSS"}),
    ]


def place(sizes):
    return placement.place(NAME, PORTS, blocks(sizes), ASPECT)
