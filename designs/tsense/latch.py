"""Sizing of tsense_latch: two cross-coupled NAND2 gates and the inverters that drive Q, QB and OUT, each device
as narrow as its load and the edge target allow at the slowest corner."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from fiemo import kit, spice

from .ptat import TARGETS, SizingError, targets_table

# Every device is off in one of the two static states, so all are regular-threshold and of the least length.
DEVICES = {"n": "nfet_01v8", "p": "pfet_01v8"}
LENGTH = 0.15
# The kit's models give a narrow device far less current for each micrometre than a wide one (a pfet of 0.42 um
# half as much as one of 1 um at sf, 0 °C), so each width that may be drawn is characterised on its own.
WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.84, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0)
LEAST_WIDTH = WIDTHS[0]
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 50)
# an edge is timed from 10 to 90 % of the swing, in steps of 4 % of VDD
SWING = (0.1, 0.9)
STEPS = 20
KEYS = ("vdd_V", "edge_ns", "out_load_fF", "wiring_fF")
# The two NAND gates hold each other's inputs, so their widths are found by repeated passes.
PASSES = 6


def read_targets(path=None):
    """The table [latch]: supply (V), the longest edge of any node at the slowest corner (ns), the load at OUT and
    the wiring allowed on each node (fF)."""
    path = Path(path or TARGETS)
    table = targets_table(path, "latch")
    targets = {}
    for key in KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: [latch] {key} must be a number above 0, not {value!r}")
        targets[key] = float(value)
    unknown = sorted(set(table) - set(targets))
    if unknown:
        raise SizingError(f"{path}: [latch] has unknown keys {', '.join(unknown)}")
    return targets


def drive_deck(vdd):
    """A deck that sweeps a device of each kind and each of WIDTHS at full gate drive over the timed part of the
    swing, and prints each current per micrometre of width as drive_KIND_WIDTH_INDEX, WIDTH in nm.

    One dc analysis sweeps both kinds, the pfets' drains following VDD less the nfets' drain voltage. ngspice warns
    on stderr each time an analysis checks the models, and a warning printed after the first line of figures can
    land inside one of them."""
    low, high = SWING
    step = (high - low) * vdd / STEPS
    lines = [
        "* regular devices of each width at full gate drive",
        f"VN drain_n 0 {low * vdd:g}",
        f"VG gate_n 0 {vdd:g}",
        f"VS source_p 0 {vdd:g}",
        "EP drain_p 0 source_p drain_n 1",
    ]
    for width in WIDTHS:
        tag = round(width * 1000)
        lines += [f"VMN_{tag} drain_n drain_n_{tag} 0",
                  f"XN_{tag} drain_n_{tag} gate_n 0 0 {kit.device(DEVICES['n']).model} w={width:g} l={LENGTH:g} nf=1",
                  f"VMP_{tag} drain_p_{tag} drain_p 0",
                  f"XP_{tag} drain_p_{tag} 0 source_p source_p {kit.device(DEVICES['p']).model} w={width:g} "
                  f"l={LENGTH:g} nf=1"]
    lines += [".control", f"dc VN {low * vdd:g} {high * vdd:g} {step:g}"]
    for kind in DEVICES:
        for width in WIDTHS:
            tag = round(width * 1000)
            lines += [
                f"let current = abs(i(VM{kind.upper()}_{tag})) / {width:g}",
                "let index = 0",
                f"while index < {STEPS + 1}",
                "  let value = current[index]",
                f"  echo drive_{kind}_{tag}_$&index = $&value",
                "  let index = index + 1",
                "end",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def resistance(currents, vdd):
    """The integral of dV / I over the timed part of the swing (V / (A/um), so ohm um), from currents (A per um of
    width) at STEPS + 1 evenly spaced drain-source voltages; a current that is not above 0 is a SizingError."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (STEPS + 1,) or not numpy.all(numpy.isfinite(currents)) or not numpy.all(currents > 0):
        raise SizingError(f"a drive sweep needs {STEPS + 1} currents above 0, not {currents.tolist()!r}")
    low, high = SWING
    volts = numpy.linspace(low * vdd, high * vdd, STEPS + 1)
    return float(numpy.trapezoid(1.0 / currents, volts))


def drives(folder, vdd):
    """The largest resistance integral of each kind and width over CORNERS and TEMPS, with the corner and
    temperature that give it: {"n": {width: (ohm um, corner, celsius)}, "p": ...}.

    Each corner and temperature runs in a folder of its own."""
    names = [f"drive_{kind}_{round(width * 1000)}_{index}" for kind in DEVICES for width in WIDTHS
             for index in range(STEPS + 1)]
    points = [(corner, celsius) for corner in CORNERS for celsius in TEMPS]

    def one(point):
        corner, celsius = point
        return spice.run(drive_deck(vdd), Path(folder) / f"latch_drive_{corner}_{celsius}", names, corner=corner,
                         temp=celsius)

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        runs = dict(zip(points, pool.map(one, points)))
    worst = {kind: {} for kind in DEVICES}
    for (corner, celsius), found in runs.items():
        for kind in DEVICES:
            for width in WIDTHS:
                tag = f"{kind}_{round(width * 1000)}"
                value = resistance([found[f"drive_{tag}_{index}"] for index in range(STEPS + 1)], vdd)
                if width not in worst[kind] or value > worst[kind][width][0]:
                    worst[kind][width] = (value, corner, celsius)
    return worst


def gate_deck(devices, vdd):
    """A deck that ramps the gate of each device {"name": (dev, w, l)} from 0 to VDD with its source, drain and
    well at its own rail, and prints the charge taken over VDD as gate_NAME in fF."""
    lines = ["* gate charge of each device over a full swing", f"VG gate 0 pwl(0 0 10n {vdd:g} 20n {vdd:g})",
             f"VS supply 0 {vdd:g}"]
    for name, (dev, w, l) in devices.items():
        device = kit.device(dev)
        rail = "supply" if device.polarity == "p" else "0"
        lines += [f"V{name} gate_{name} gate 0",
                  f"X{name} {rail} gate_{name} {rail} {rail} {device.model} w={w:g} l={l:g} nf=1"]
    lines += [".control", "tran 0.1n 20n 0 0.1n"]
    for name in devices:
        lines += [f"meas tran charge_{name} integ i(V{name}) from = 0 to = 20n",
                  f"let gate_{name} = abs(charge_{name}) / {vdd:g} * 1e15",
                  f"echo gate_{name} = $&gate_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def gate_loads(folder, switch, vdd):
    """Gate capacitance (fF) for each micrometre of width of each regular device, drawn at LEAST_WIDTH and LENGTH as
    most of the latch's gates are, and of each switch of tsense_vtoi at its own size, at tt and 27 °C."""
    devices = {"n": (DEVICES["n"], LEAST_WIDTH, LENGTH), "p": (DEVICES["p"], LEAST_WIDTH, LENGTH),
               "switch_n": (switch["ndev"], switch["w"], switch["l"]),
               "switch_p": (switch["pdev"], switch["w"], switch["l"])}
    found = spice.run(gate_deck(devices, vdd), Path(folder) / "latch_gates", [f"gate_{name}" for name in devices])
    loads = {name: found[f"gate_{name}"] for name in devices}
    for name, value in loads.items():
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"the gate of {name} takes {value!r} fF over a full swing")
    return {**loads, "n": loads["n"] / LEAST_WIDTH, "p": loads["p"] / LEAST_WIDTH}


def width(load, drive, edge, series=1):
    """The least of WIDTHS (um) that gives an edge of at most edge (s) into load (F), for devices whose resistance
    integral at each width is drive {width: ohm um}, with series of them in the path; SizingError when none does."""
    for candidate in WIDTHS:
        if load * drive[candidate] * series / candidate <= edge * (1 + 1e-9):
            return candidate
    raise SizingError(f"no width up to {WIDTHS[-1]} um pulls {load * 1e15:.3g} fF through {series} device(s) in "
                      f"{edge * 1e9:.3g} ns")


def edge(load, drive, width, series=1):
    """The edge (s) of a node of load (F) pulled by series devices of width (um), from their resistance integral
    drive {width: ohm um}."""
    return load * drive[width] * series / width


def choose(targets, drive, gates, switch_load):
    """Widths of every device and the predicted edge of every node, from the targets, the worst resistance integral
    of each kind at each width {"n": {width: ohm um}, "p": ...}, the gate loads per um {"n": fF, "p": fF} and the
    load of one switch drive (fF)."""
    target = targets["edge_ns"] * 1e-9
    wiring = targets["wiring_fF"]
    loads = {"Q": switch_load + wiring, "QB": switch_load + wiring, "OUT": targets["out_load_fF"] + wiring}
    sizes = {node: {"p": width(loads[node] * 1e-15, drive["p"], target),
                    "n": width(loads[node] * 1e-15, drive["n"], target)} for node in loads}

    # The NAND gate of X drives QB's inverter and one input of the other gate, which drives Q's and OUT's.
    def gate(node):
        return gates["n"] * sizes[node]["n"] + gates["p"] * sizes[node]["p"]

    sizes["X"] = {"p": LEAST_WIDTH, "n": LEAST_WIDTH}
    sizes["Y"] = {"p": LEAST_WIDTH, "n": LEAST_WIDTH}
    for _ in range(PASSES):
        loads["X"] = gate("QB") + gate("Y") + wiring
        loads["Y"] = gate("Q") + gate("OUT") + gate("X") + wiring
        for node in ("X", "Y"):
            sizes[node] = {"p": width(loads[node] * 1e-15, drive["p"], target),
                           "n": width(loads[node] * 1e-15, drive["n"], target, series=2)}
    edges = {}
    for node, load in loads.items():
        series = 2 if node in ("X", "Y") else 1
        edges[f"{node}_rise_ns"] = round(edge(load * 1e-15, drive["p"], sizes[node]["p"]) * 1e9, 3)
        edges[f"{node}_fall_ns"] = round(edge(load * 1e-15, drive["n"], sizes[node]["n"], series) * 1e9, 3)
    return sizes, {node: round(load, 3) for node, load in loads.items()}, edges


def size(targets, vtoi_sizes, folder):
    """Every size of tsense_latch from the [latch] targets and tsense_vtoi's switches, whose gates Q and QB drive."""
    switch = vtoi_sizes["vtoi"]["switch"]
    for dev in DEVICES.values():
        for candidate in WIDTHS:
            kit.device(dev).check(candidate, LENGTH)
    with ThreadPoolExecutor(max_workers=1) as pool:
        charges = pool.submit(gate_loads, folder, switch, targets["vdd_V"])
        worst = drives(folder, targets["vdd_V"])
        gates = charges.result()
    drive = {kind: {width: found[0] for width, found in worst[kind].items()} for kind in DEVICES}
    sizes, loads, edges = choose(targets, drive, gates, gates["switch_n"] + gates["switch_p"])
    # the corner and temperature at which each node's pulling device is slowest
    slowest = {f"{node}_{edge}_at": "{1} {2} C".format(*worst[kind][sizes[node][kind]])
               for node in sizes for edge, kind in (("rise", "p"), ("fall", "n"))}
    return {"latch": {
        "targets": dict(targets),
        "ndev": DEVICES["n"],
        "pdev": DEVICES["p"],
        "l": LENGTH,
        "nand_x": sizes["X"],
        "nand_y": sizes["Y"],
        "q": sizes["Q"],
        "qb": sizes["QB"],
        "out": sizes["OUT"],
        "predicted": {
            **edges,
            **slowest,
            **{f"{node}_load_fF": load for node, load in loads.items()},
            "gate_n_fF_per_um": round(gates["n"], 4),
            "gate_p_fF_per_um": round(gates["p"], 4),
            "switch_gate_fF": round(gates["switch_n"] + gates["switch_p"], 4),
        },
    }}
