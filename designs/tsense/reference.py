"""Sizing of tsense_ref: RefHigh and RefLow, each a self-cascode of a native follower stack over one device of
higher threshold, biased by a string of tsense_ptat's mirror unit from PBIAS. The follower's source is the level,
and its threshold, raised by the body effect at that level, sets the level's drift against the lower device's."""

import importlib.util
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fiemo import kit, spice

from .ptat import TARGETS, SizingError, targets_table

ROOT = Path(__file__).resolve().parents[2]
KINDS = ("high", "low")
# The native finger is as narrow as the kit allows and as long as its model reaches, and a stack of them in series
# makes the follower weak enough. Near zero gate-source voltage the native model bends by 2 to 4 mV over 0 to
# 50 °C, so the stacks are long enough to hold the follower above about 0.12 V at ff, 50 °C.
NATIVE = {"dev": "nfet_03v3_nvt", "w": 0.42, "l": 0.9}
# RefHigh needs a lower device whose gate-source voltage exceeds 0.6 V with the follower's on top, which only the
# thick-oxide device gives below the supply. RefLow's lower device is a regular nfet of short length, whose
# threshold sits about 0.1 V above a long one's.
LOWER = {"high": {"dev": "nfet_g5v0d10v5", "w": 0.8, "l": 15.0}, "low": {"dev": "nfet_01v8", "w": 1.0, "l": 0.25}}
STACKS = {"high": tuple(range(14, 29, 2)), "low": tuple(range(48, 97, 8))}
# The stacks are chosen at the three corners at which the specification states the residual.
CORNERS = ("tt", "ss", "ff")
SWEEP = tuple(range(0, 55, 5))
ROOM = 27
KEYS = ("high_mV", "low_mV", "bias_nA", "window_mV", "share_C")


def share_module():
    """benches/tsense/reference_share.py, whose arithmetic the bench's rows read too."""
    path = ROOT / "benches/tsense/reference_share.py"
    spec = importlib.util.spec_from_file_location("reference_share", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_targets(path=None):
    """The table [reference]: each level at tt and 27 °C and how far the chosen stacks may leave it (mV), and the
    bias of each level (nA)."""
    path = Path(path or TARGETS)
    table = targets_table(path, "reference")
    targets = {}
    for key in KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: [reference] {key} must be a number above 0, not {value!r}")
        targets[key] = float(value)
    unknown = sorted(set(table) - set(targets))
    if unknown:
        raise SizingError(f"{path}: [reference] has unknown keys {', '.join(unknown)}")
    if targets["low_mV"] >= targets["high_mV"]:
        raise SizingError(f"{path}: [reference] low_mV = {targets['low_mV']:g} is not below high_mV = {targets['high_mV']:g}")
    return targets


def bias(ptat_sizes, target_nA):
    """The string of tsense_ptat's mirror unit in series whose current comes nearest target_nA, and that current
    at 0, 27 and 50 °C as tsense_ptat's sizing predicts IB."""
    predicted, mirror = ptat_sizes["predicted"], ptat_sizes["mirror"]
    finger = predicted["ib_nA"] / mirror["nf"]
    series = min(range(1, math.ceil(finger / target_nA) + 1), key=lambda count: abs(finger / count - target_nA))
    room = finger / series
    # IB(50) / IB(0) as predicted, spread linearly through its value at 27 °C
    ratio = predicted["ib_ratio"]
    cold = room / (1 + (ratio - 1) * ROOM / 50)
    return series, {temp: cold * (1 + (ratio - 1) * temp / 50) for temp in (*SWEEP, ROOM)}


def stack_deck(currents):
    """A deck with one candidate of each level for every stack length, each fed by a current source that follows
    currents (nA by °C), printing level_KIND_COUNT_TEMP at 27 °C and at each sweep temperature."""
    lines = ["* reference candidates", "VVDD vdd 0 1.0", "VIB ib 0 1"]
    names = []
    for kind in KINDS:
        lower = LOWER[kind]
        for count in STACKS[kind]:
            node = f"{kind}_{count}"
            lines.append(f"G{node} vdd g_{node} ib 0 1e-9")
            inner = [f"g_{node}"] + [f"n_{node}_{k}" for k in range(1, count)] + [f"x_{node}"]
            for k in range(count):
                lines.append(f"XN_{node}_{k} {inner[k]} g_{node} {inner[k + 1]} 0 {kit.device(NATIVE['dev']).model} "
                             f"w={NATIVE['w']:g} l={NATIVE['l']:g} nf=1")
            lines.append(f"XL_{node} x_{node} g_{node} 0 0 {kit.device(lower['dev']).model} "
                         f"w={lower['w']:g} l={lower['l']:g} nf=1")
    lines.append(".control")
    for temp in (ROOM, *SWEEP):
        lines += [f"option temp={temp}", f"alter VIB dc={currents[temp]:.6g}", "op"]
        for kind in KINDS:
            for count in STACKS[kind]:
                name = f"level_{kind}_{count}_{temp}"
                lines.append(f"echo {name} = $&v(x_{kind}_{count})")
                names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines), names


def levels(currents, corner, folder):
    """{(kind, count): {temp: level in V}} of every candidate at corner."""
    deck, names = stack_deck(currents)
    found = spice.run(deck, Path(folder) / f"reference_{corner}", names, corner=corner)
    return {(kind, count): {temp: found[f"level_{kind}_{count}_{temp}"] for temp in (ROOM, *SWEEP)}
            for kind in KINDS for count in STACKS[kind]}


def drift(values):
    """Box-method drift (ppm/°C) and slope (uV/K) of one level over the sweep."""
    arithmetic = share_module()
    sweep = [values[temp] for temp in SWEEP]
    return arithmetic.drift(list(SWEEP), sweep), (values[SWEEP[-1]] - values[SWEEP[0]]) / (SWEEP[-1] - SWEEP[0]) * 1e6


def choose(found, targets):
    """The stack lengths (high, low) whose swing's worst share over CORNERS is least, among those whose levels at
    tt and 27 °C lie within the targets' window. That least share must stay within the target."""
    arithmetic = share_module()
    window = targets["window_mV"] * 1e-3
    near = {kind: [count for count in STACKS[kind]
                   if abs(found["tt"][kind, count][ROOM] - targets[f"{kind}_mV"] * 1e-3) <= window] for kind in KINDS}
    for kind in KINDS:
        if not near[kind]:
            closest = min(abs(found["tt"][kind, count][ROOM] * 1e3 - targets[f"{kind}_mV"]) for count in STACKS[kind])
            raise SizingError(f"no {kind} stack of {STACKS[kind][0]} to {STACKS[kind][-1]} native fingers comes "
                              f"within {targets['window_mV']:g} mV of {targets[f'{kind}_mV']:g} mV at tt, 27 °C; "
                              f"the nearest misses by {closest:.1f} mV")

    def worst(pair):
        shares = []
        for corner in CORNERS:
            highs = [found[corner]["high", pair[0]][temp] for temp in SWEEP]
            lows = [found[corner]["low", pair[1]][temp] for temp in SWEEP]
            shares.append(arithmetic.share(list(SWEEP), highs, lows))
        return max(shares)

    pairs = [(high, low) for high in near["high"] for low in near["low"]]
    best = min(pairs, key=worst)
    if worst(best) > targets["share_C"]:
        raise SizingError(f"no pair of stacks within the window keeps the swing's share within "
                          f"{targets['share_C']:g} °C at {', '.join(CORNERS)}; the least is {worst(best):.3f} °C")
    return best, worst(best)


def size(targets, ptat_sizes, folder):
    """Every size of tsense_ref, with the levels and drifts that the candidates' run predicts at tt."""
    series, currents = bias(ptat_sizes, targets["bias_nA"])
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        found = dict(zip(CORNERS, pool.map(lambda corner: levels(currents, corner, folder), CORNERS)))
    (high, low), worst = choose(found, targets)

    for part in (NATIVE, *LOWER.values()):
        kit.device(part["dev"]).check(part["w"], part["l"])
    mirror = ptat_sizes["mirror"]
    predicted = {"bias_nA": round(currents[ROOM], 3), "share_C": round(worst, 4)}
    for kind, count in (("high", high), ("low", low)):
        values = found["tt"][kind, count]
        box, slope = drift(values)
        predicted.update({f"{kind}_mV": round(values[ROOM] * 1e3, 3), f"{kind}_0_mV": round(values[0] * 1e3, 3),
                          f"{kind}_50_mV": round(values[50] * 1e3, 3), f"{kind}_drift_ppm": round(box, 2),
                          f"{kind}_slope_uV_per_K": round(slope, 3)})
    return {"ref": {
        "targets": dict(targets),
        "bias": {"dev": mirror["dev"], "w": mirror["w"], "l": mirror["l"], "series": series},
        "native": dict(NATIVE),
        "high": {"stack": high, **{f"lower_{key}": value for key, value in LOWER["high"].items()}},
        "low": {"stack": low, **{f"lower_{key}": value for key, value in LOWER["low"].items()}},
        "predicted": predicted,
    }}
