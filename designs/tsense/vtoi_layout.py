"""Layout of tsense_vtoi: fiemo's Pair, Mirror and rows of single devices, each a cell of its own with its ring,
packed in columns under met3 tracks by placement.place."""

from fiemo import kit
from fiemo.mirror import Mirror
from fiemo.pair import Pair

from fiemo import placement
from fiemo.placement import Devices, Fingers, centroid_or_interdigitated, pair_pattern

NAME = "tsense_vtoi"
PORTS = ("VDD", "VSS", "VPTAT", "PBIAS", "CT", "Q", "QB")
# A flat strip packs least area but gives the converter's floorplan no shape to use.
ASPECT = 5


def blocks(sizes):
    """Each transistor cell with the net of each of its ports."""
    v = sizes["vtoi"]
    bias, amp, sink, cascode = v["bias"], v["input"], v["sink"], v["cascode"]
    load, follower, stack, source, discharge, switch = (v[part] for part in
                                                        ("load", "follower", "stack", "source", "discharge", "switch"))
    branches = [bias[branch] for branch in ("tail", "sink", "cascode", "replica")]
    series, replica = stack["series"], stack["replica_series"]

    # Stack from VS down to ground, then the replica from ground up to VG, so that one row is one diffusion.
    # Strings of unequal width take a row each.
    chain = [(f"ST{n}", "VS" if n == 1 else f"S{n - 1}", "VG", "VSS" if n == series else f"S{n}")
             for n in range(1, series + 1)]
    replica_chain = [(f"RP{n}", "VG" if n == 1 else f"R{n - 1}", "VG", "VSS" if n == replica else f"R{n}")
                     for n in range(replica, 0, -1)]
    if stack["replica_w"] == stack["w"]:
        strings = [(stack["w"], chain + replica_chain)]
    else:
        strings = [(stack["w"], chain), (stack["replica_w"], replica_chain)]
    internal = [f"S{n}" for n in range(1, series)] + [f"R{n}" for n in range(1, replica)]

    def mirror(part, ratio, diode, name, nf=1):
        counts = [int(unit) * nf for unit in ratio.split(":")]
        return Mirror(dev=part["dev"], w=part["w"], l=part["l"], nf=nf, ratio=ratio, diode=diode,
                      pattern=centroid_or_interdigitated(counts), ring=kit.device(part["dev"]).ring,
                      name=f"{NAME}_{name}")

    return [
        (mirror(bias, ":".join(str(count) for count in branches), False, "bias"),
         {"IN": "TAIL", "G": "PBIAS", "OUT1": "NB", "OUT2": "NC", "OUT3": "VG", "S": "VDD", "B": "VDD"}),
        (Pair(dev=amp["dev"], w=amp["w"], l=amp["l"], nf=amp["nf"], ratio="1:1", pattern=pair_pattern(amp["nf"]),
              ring="nwell", name=f"{NAME}_input"),
         {"DA": "F1", "GA": "VPTAT", "DB": "F2", "GB": "VS", "S": "TAIL", "B": "VDD"}),
        (mirror(sink, "1:1:1", True, "sink", sink["nf"]),
         {"IN": "NB", "OUT1": "F1", "OUT2": "F2", "S": "VSS", "B": "VSS"}),
        (Pair(dev=cascode["dev"], w=cascode["w"], l=cascode["l"], nf=cascode["nf"], ratio="1:1",
              pattern=pair_pattern(cascode["nf"]), common="gate", ring="ptap", name=f"{NAME}_cascode"),
         {"DA": "O1", "SA": "F1", "DB": "OUT", "SB": "F2", "G": "NC", "B": "VSS"}),
        (Fingers(cascode["dev"], cascode["bias_w"], cascode["bias_l"], 1, f"{NAME}_cascode_bias"),
         {"D": "NC", "G": "NC", "S": "VSS", "B": "VSS"}),
        (mirror(load, "1:1", True, "load", load["nf"]),
         {"IN": "O1", "OUT1": "OUT", "S": "VDD", "B": "VDD"}),
        (Fingers(follower["dev"], follower["w"], follower["l"], 1, f"{NAME}_follower"),
         {"D": "CH", "G": "OUT", "S": "VS", "B": "VSS"}),
        (Devices(stack["dev"], stack["l"], strings, f"{NAME}_stack", internal),
         {"VS": "VS", "VSS": "VSS", "VG": "VG", "B": "VSS"}),
        (mirror(source, "1:1:1", False, "source"),
         {"IN": "XA", "G": "CH", "OUT1": "XB", "OUT2": "XC", "S": "VDD", "B": "VDD"}),
        (Devices(source["dev"], source["cascode_l"],
                 [(source["cascode_w"], [("DIODE", "CH", "CH", "XA"), ("OUT", "SRC", "CH", "XB"),
                                         ("COPY", "DN", "CH", "XC")])], f"{NAME}_source_cascode"),
         {"CH": "CH", "SRC": "SRC", "DN": "DN", "XA": "XA", "XB": "XB", "XC": "XC", "B": "VDD"}),
        (mirror(discharge, "1:1", False, "discharge"),
         {"IN": "YA", "G": "DN", "OUT1": "YB", "S": "VSS", "B": "VSS"}),
        (Devices(discharge["dev"], discharge["cascode_l"],
                 [(discharge["cascode_w"], [("DIODE", "DN", "DN", "YA"), ("OUT", "SNK", "DN", "YB")])],
                 f"{NAME}_discharge_cascode"),
         {"DN": "DN", "SNK": "SNK", "YA": "YA", "YB": "YB", "B": "VSS"}),
        (Pair(dev=switch["pdev"], w=switch["w"], l=switch["l"], ratio="1:1", pattern="ABAB", ring="nwell",
              name=f"{NAME}_charge"),
         {"DA": "CT", "GA": "Q", "DB": "VSS", "GB": "QB", "S": "SRC", "B": "VDD"}),
        (Pair(dev=switch["ndev"], w=switch["w"], l=switch["l"], ratio="1:1", pattern="ABAB", ring="ptap",
              name=f"{NAME}_discharge_switch"),
         {"DA": "CT", "GA": "Q", "DB": "VDD", "GB": "QB", "S": "SNK", "B": "VSS"}),
    ]


def place(sizes):
    return placement.place(NAME, PORTS, blocks(sizes), ASPECT)
