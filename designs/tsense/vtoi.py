"""Sizing of tsense_vtoi: the scaling stack and its replica from VPTAT and IB as tsense_ptat's sizing predicts them,
the copies of IB that bias the amplifier, and the charge current that follows."""

import math
from pathlib import Path

from fiemo import kit

from .ekv import characterise, ekv, ekv_inverse
from .ptat import TARGETS, SizingError, targets_table, thermal_voltage

# The stack's unit finger. The study in doc/tsense_vtoi.md sets its inversion level: near weak inversion the
# charge current copies IB's straightness, and a 2/2 um finger gave the smallest residual at tt, ss and ff.
STACK = {"dev": "nfet_01v8_lvt", "w": 2.0, "l": 2.0}
MOST_FINGERS = 12           # per string
# Copies of IB are fingers of the PTAT generator's mirror unit, so a finger carries IB over that mirror's nf.
BIAS = {"dev": "pfet_01v8_lvt", "w": 2.0, "l": 8.0}
INPUT = {"dev": "pfet_01v8_lvt", "w": 1.0, "l": 4.0, "nf": 2}
SINK = {"dev": "nfet_01v8_lvt", "w": 1.0, "l": 8.0, "nf": 2}
# The cascode gate's diode is long and narrow, and the cascodes short and wide, so that the sinks under them keep
# about 120 mV at every corner.
CASCODE = {"dev": "nfet_01v8_lvt", "w": 2.0, "l": 1.0, "nf": 2, "bias_w": 0.42, "bias_l": 10.0}
LOAD = {"dev": "pfet_01v8_lvt", "w": 2.0, "l": 8.0, "nf": 1}
FOLLOWER = {"dev": "nfet_01v8_lvt", "w": 2.0, "l": 1.0}
# Charge source and discharge sink are self-cascodes. A single long device changed its current by 2 % (pfet) and
# 8 % (nfet) as VCT moved from 0.25 to 0.7 V, whatever its length; the wide cascode over a long device holds it to
# about 0.5 %, and the long device keeps at least 130 mV.
SOURCE = {"dev": "pfet_01v8_lvt", "w": 1.0, "l": 16.0, "cascode_w": 4.0, "cascode_l": 2.0}
DISCHARGE = {"dev": "nfet_01v8_lvt", "w": 0.5, "l": 16.0, "cascode_w": 4.0, "cascode_l": 2.0}
# Switches are off in one of the two states, so they follow the leakage rule: low threshold with L of 1 um.
SWITCH = {"pdev": "pfet_01v8_lvt", "ndev": "nfet_01v8_lvt", "w": 1.0, "l": 1.0}


def read_targets(path=None):
    """The [vtoi] table: the charge current and the amplifier tail current at tt, 27 °C, in nA."""
    path = Path(path or TARGETS)
    table = targets_table(path, "vtoi")
    targets = {}
    for key in ("charge_nA", "tail_nA"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: [vtoi] {key} must be a number above 0, not {value!r}")
        targets[key] = float(value)
    unknown = sorted(set(table) - set(targets))
    if unknown:
        raise SizingError(f"{path}: [vtoi] has unknown keys {', '.join(unknown)}")
    return targets


def strings(fit, ib, vptat, temp, series, replica_series, width_ratio=1.0):
    """Charge current (A) of a stack of series fingers against a replica of replica_series fingers carrying ib (A),
    with vptat (V) across the stack, and the replica's gate voltage, overdrive and inversion coefficient."""
    ut = thermal_voltage(temp)
    replica_is = fit["is"] / replica_series
    pinch = ekv_inverse(ib / replica_is)
    stack_is = fit["is"] * width_ratio / series
    current = stack_is * float(ekv(pinch) - ekv(pinch - vptat / ut))
    gate = fit["vt"] + fit["n"] * ut * pinch
    return {"current": current, "gate": gate, "overdrive": gate - fit["vt"], "inversion": ib / replica_is}


def choose(fit, ib, vptat, temp, target):
    """Series counts of stack and replica whose charge current comes nearest the target, the fewer fingers first."""
    best = None
    for series in range(1, MOST_FINGERS + 1):
        for replica_series in range(1, MOST_FINGERS + 1):
            found = strings(fit, ib, vptat, temp, series, replica_series)
            key = (round(abs(found["current"] / target - 1), 3), series + replica_series)
            if best is None or key < best[0]:
                best = (key, series, replica_series, found)
    return best[1:]


def size(targets, ptat_sizes, folder):
    """Every size of tsense_vtoi from the [vtoi] targets and tsense_ptat's sizes and predictions."""
    predicted, mirror = ptat_sizes["predicted"], ptat_sizes["mirror"]
    vptat, ib, temp = predicted["vptat_mV"] * 1e-3, predicted["ib_nA"] * 1e-9, ptat_sizes["targets"]["temp"]
    fit = characterise(Path(folder) / "stack_unit", STACK, temp=temp)
    series, replica_series, found = choose(fit, ib, vptat, temp, targets["charge_nA"] * 1e-9)

    # copies of IB
    if (BIAS["dev"], BIAS["w"], BIAS["l"]) != (mirror["dev"], mirror["w"], mirror["l"]):
        raise SizingError("the bias copies must be fingers of tsense_ptat's mirror unit")
    finger = ib / mirror["nf"]
    tail = max(1, round(targets["tail_nA"] * 1e-9 / finger))
    bias = {"tail": tail, "sink": tail, "cascode": max(1, tail // 2), "replica": mirror["nf"]}

    for part in (STACK, BIAS, INPUT, SINK, LOAD, FOLLOWER):
        kit.device(part["dev"]).check(part["w"], part["l"])
    kit.device(CASCODE["dev"]).check(CASCODE["bias_w"], CASCODE["bias_l"])
    for part in (SOURCE, DISCHARGE):
        kit.device(part["dev"]).check(part["w"], part["l"])
        kit.device(part["dev"]).check(part["cascode_w"], part["cascode_l"])
    for dev in (SWITCH["pdev"], SWITCH["ndev"]):
        kit.device(dev).check(SWITCH["w"], SWITCH["l"])
    return {"vtoi": {
        "targets": dict(targets),
        "bias": {**BIAS, **bias},
        "input": dict(INPUT),
        "sink": dict(SINK),
        "cascode": dict(CASCODE),
        "load": dict(LOAD),
        "follower": dict(FOLLOWER),
        "stack": {**STACK, "series": series, "replica_w": STACK["w"], "replica_series": replica_series},
        "source": dict(SOURCE),
        "discharge": dict(DISCHARGE),
        "switch": dict(SWITCH),
        "predicted": {
            "charge_nA": round(found["current"] * 1e9, 3),
            "tail_nA": round(tail * finger * 1e9, 3),
            "replica_nA": round(ib * 1e9, 3),
            "gate_mV": round(found["gate"] * 1e3, 2),
            "overdrive_mV": round(found["overdrive"] * 1e3, 2),
            "inversion": round(found["inversion"], 4),
            "unit_vt_mV": round(fit["vt"] * 1e3, 2),
            "unit_n": round(fit["n"], 4),
            "unit_is_nA": round(fit["is"] * 1e9, 3),
        },
    }}
