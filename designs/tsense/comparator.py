"""Sizing of the comparators tsense_cmp_hi and tsense_cmp_lo from IB as tsense_ptat's sizing predicts it: the tail
and decision currents as copies of IB, the decision stage's cross-coupled ratio for the hysteresis, and the input
pair's finger ratio that sets the active trip point ahead of the reference."""

import math
from pathlib import Path

from fiemo import kit

from .ekv import slope_factor, sweep
from .ptat import TARGETS, SizingError, targets_table, thermal_voltage

KINDS = ("hi", "lo")
# tsense_cmp_hi compares near 0.6 V with an nfet pair, tsense_cmp_lo near 0.3 V with a pfet pair. The pfet fingers
# are narrow and long so that their source-gate voltage lifts the tail high enough above the decision stage's diodes
# for the pair to stay out of triode at fs, 50 °C, where the pfet threshold is lowest.
INPUT = {"hi": {"dev": "nfet_01v8_lvt", "w": 1.0, "l": 1.0}, "lo": {"dev": "pfet_01v8_lvt", "w": 0.5, "l": 2.0}}
# Both decision stages are nfets. A pfet stage small enough to be fast either swings 0.8 V (regular threshold) or,
# with a low threshold, leaks enough at the fast-pfet corners to collapse the hysteresis. So tsense_cmp_hi copies
# its pair's currents through pfet loads into a stage of regular nfets, and tsense_cmp_lo's pfet pair drives a stage
# of low-threshold nfets as its load, whose diodes sit low enough to leave the pair its drain voltage.
DECISION = {"hi": {"dev": "nfet_01v8", "w": 0.42, "l": 0.35}, "lo": {"dev": "nfet_01v8_lvt", "w": 0.42, "l": 1.0}}
# tsense_cmp_hi's tail hangs from an nfet diode fed by a copy of IB at half a finger, two fingers of tsense_ptat's
# mirror unit in series, which leaves more of the budget to the decision stage. tsense_cmp_lo's tail hangs from PBIAS.
SINK = {"dev": "nfet_01v8_lvt", "w": 1.0, "l": 8.0}
SERIES = {"hi": 2, "lo": 1}
# tsense_cmp_hi's pfet loads and their copies into the decision stage, short and narrow, since their gates are most of
# the capacitance on the preamplifier's outputs.
LOAD = {"dev": "pfet_01v8_lvt", "w": 0.42, "l": 1.0}
# The buffer's mirror turns the decision current round onto the node O; its output is four times its diode, so that
# O swings fast with the buffer's static current only in the tripped state.
BUFFER = {"dev": "pfet_01v8_lvt", "w": 0.42, "l": 1.0, "copies": 4}
INVERTER = {"ndev": "nfet_01v8", "pdev": "pfet_01v8", "w": 0.42, "l": 0.15}
MOST_OTHER = 6              # fingers of the holding cross device
MOST_REFERENCE = 10         # fingers on the reference side of the pair
KEYS = {"hi": ("tail_nA", "decision_nA", "hysteresis_mV", "lead_mV"), "lo": ("tail_nA", "hysteresis_mV", "lead_mV")}


def read_targets(path=None):
    """The tables [comparator.hi] and [comparator.lo], in nA and mV at tt, 27 °C."""
    path = Path(path or TARGETS)
    table = targets_table(path, "comparator")
    unknown = sorted(set(table) - set(KINDS))
    if unknown:
        raise SizingError(f"{path}: [comparator] has unknown keys {', '.join(unknown)}")
    targets = {}
    for kind in KINDS:
        own = table.get(kind)
        if not isinstance(own, dict):
            raise SizingError(f"{path} has no [comparator.{kind}] table")
        targets[kind] = {}
        for key in KEYS[kind]:
            value = own.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizingError(f"{path}: [comparator.{kind}] {key} must be a number above 0, not {value!r}")
            targets[kind][key] = float(value)
        unknown = sorted(set(own) - set(targets[kind]))
        if unknown:
            raise SizingError(f"{path}: [comparator.{kind}] has unknown keys {', '.join(unknown)}")
    return targets


def hysteresis(n, temp, other):
    """The hysteresis (V) of a decision stage whose holding cross device is other times its diode, and whose
    active cross device equals its diode, referred to a weak-inversion input pair of slope factor n."""
    return n * thermal_voltage(temp) * math.log(other)


def lead(n, temp, ramp, reference):
    """How far ahead of the reference (V) the active trip lies when the ramp's side of the pair has ramp fingers to
    the reference side's reference."""
    return n * thermal_voltage(temp) * math.log(ramp / reference)


def choose_other(n, temp, target):
    """The holding cross device's finger count, 2 to MOST_OTHER, whose hysteresis comes nearest target (V)."""
    return min(range(2, MOST_OTHER + 1), key=lambda other: abs(hysteresis(n, temp, other) - target))


def choose_fingers(slopes, temp, target):
    """Reference fingers k and ramp fingers k + 1 whose lead comes nearest target (V); slopes(k) is the input
    finger's slope factor at its share of the tail with k reference fingers."""
    reference = min(range(1, MOST_REFERENCE + 1),
                    key=lambda k: abs(lead(slopes(k), temp, k + 1, k) - target))
    return reference + 1, reference


def size_one(kind, targets, ptat_sizes, folder):
    predicted, mirror = ptat_sizes["predicted"], ptat_sizes["mirror"]
    temp = ptat_sizes["targets"]["temp"]
    # a copy of IB is a finger of tsense_ptat's mirror unit, or a string of them in series at a fraction of it
    finger = predicted["ib_nA"] * 1e-9 / mirror["nf"] / SERIES[kind]
    tail = max(1, round(targets["tail_nA"] * 1e-9 / finger))
    current = tail * finger

    gates, currents = sweep(Path(folder) / f"cmp_{kind}_input", INPUT[kind], temp=temp)

    def slopes(reference):
        return slope_factor(gates, currents, current / (2 * reference + 1), temp)["n"]

    ramp, reference = choose_fingers(slopes, temp, targets["lead_mV"] * 1e-3)
    trip = slope_factor(gates, currents, current / (ramp + reference), temp)
    other = choose_other(trip["n"], temp, targets["hysteresis_mV"] * 1e-3)

    for part in (INPUT[kind], SINK, LOAD, DECISION[kind], BUFFER):
        kit.device(part["dev"]).check(part["w"], part["l"])
    for dev in (INVERTER["ndev"], INVERTER["pdev"]):
        kit.device(dev).check(INVERTER["w"], INVERTER["l"])
    ahead = lead(trip["n"], temp, ramp, reference) * 1e3
    sizes = {
        "targets": dict(targets),
        "bias": {"dev": mirror["dev"], "w": mirror["w"], "l": mirror["l"], "series": SERIES[kind], "fingers": tail},
        "input": {**INPUT[kind], "ramp": ramp, "reference": reference},
        "decision": {**DECISION[kind], "other": other},
        "buffer": dict(BUFFER),
        "inverter": dict(INVERTER),
        "predicted": {
            "tail_nA": round(current * 1e9, 3),
            "decision_nA": round(current * 1e9, 3),
            "hysteresis_mV": round(hysteresis(trip["n"], temp, other) * 1e3, 3),
            "lead_mV": round(ahead, 3),
            # the active trip against the reference: below RefHigh on a rising ramp, above RefLow on a falling one
            "trip_mV": round(-ahead if kind == "hi" else ahead, 3),
            "input_n": round(trip["n"], 4),
            "input_vgs_mV": round(trip["gate"] * 1e3, 2),
        },
    }
    if kind == "hi":
        copies = max(1, round(targets["decision_nA"] * 1e-9 / current))
        sizes["sink"] = dict(SINK)
        sizes["load"] = {**LOAD, "copies": copies}
        sizes["predicted"]["decision_nA"] = round(current * copies * 1e9, 3)
    return sizes


def size(targets, ptat_sizes, folder):
    """Every size of tsense_cmp_hi and tsense_cmp_lo from the [comparator] targets and tsense_ptat's sizes."""
    return {f"cmp_{kind}": size_one(kind, targets[kind], ptat_sizes, folder) for kind in KINDS}
