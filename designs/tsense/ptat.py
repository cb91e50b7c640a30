"""Sizing of tsense_ptat: the self-cascode ratio K from the Lambert-W solution, and RB from the kit's resistor model."""

import math
import tomllib
from pathlib import Path

from scipy.optimize import brentq
from scipy.special import lambertw

from fiemo import kit, spice, tempco

TARGETS = Path(__file__).with_name("targets.toml")
BOLTZMANN_OVER_CHARGE = 8.617333262e-5     # V/K
VPTAT_WINDOW = (60.0, 100.0)                # mV at 27 °C
SWEEP = (0, 27, 50)                         # °C

# One unit of the core. L of 4 um keeps drain-induced threshold shifts small between M2, whose drain sits at the
# gate, and M4, which runs in triode; W of 2 um holds M4 in weak inversion at 30 nA.
UNIT = {"dev": "nfet_01v8_lvt", "w": 2.0, "l": 4.0}
# Each branch of the bias mirror is two fingers. L is 8 um because the diode and the core side sit at different
# drain voltages, which lifts the copy of VPTAT across RB above VPTAT, by up to 3 mV at 50 °C.
MIRROR = {"dev": "pfet_01v8_lvt", "w": 2.0, "l": 8.0, "nf": 2}
# The start-up pull-up is a long regular pfet, whose current with the core running stays under 1 nA. The kit's
# pfet_01v8 bin for 0.42/20 um stops ngspice at ss (Pclm is not positive), so L is 10 um.
PULL_UP = {"dev": "pfet_01v8", "w": 0.42, "l": 10.0}
SWITCH = {"dev": "nfet_01v8", "w": 1.0, "l": 1.0}
RB = {"dev": "res_high_po", "w": 0.35, "segment": 40.0}


class SizingError(ValueError):
    """Targets that cannot be read or met."""


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def vptat_ut(ratio, n, beta=0.0):
    """VPTAT / UT of a self-cascode whose upper device M2 is ratio times the lower M4, with slope factor n and
    M2's threshold raised by beta VPTAT through the body effect.

    The thesis on a multi-modal CMOS sensor, section 4.1, equation 4.4, reads
    VPTAT (1 + beta) + n UT ln(1 - exp(-VPTAT / UT)) = n UT ln K. Its equation 4.5 is the Lambert-W solution
    with the logarithm taken to first order, which is a close start for K well above 1 and goes negative for K
    below 1. The start is therefore refined on equation 4.4 itself, whose left side rises monotonically from minus
    infinity, so there is one positive root for every K."""
    for value, what in ((ratio, "ratio"), (n, "n")):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{what} must be a positive number, not {value!r}")
    if not isinstance(beta, (int, float)) or not math.isfinite(beta) or beta < 0:
        raise SizingError(f"beta must be a number of at least 0, not {beta!r}")
    gain = 1.0 + beta
    start = n * math.log(ratio) / gain
    start += lambertw(n * math.exp(-start) / gain).real

    def equation(x):
        return x * gain + n * math.log1p(-math.exp(-x)) - n * math.log(ratio)

    high = max(start, 1.0)
    while equation(high) <= 0:
        high *= 2
    return brentq(equation, 1e-12, high, xtol=1e-12)


def lambert_start(ratio, n, beta=0.0):
    """Equation 4.5 alone, with beta: the first-order solution that vptat_ut starts from."""
    gain = 1.0 + beta
    start = n * math.log(ratio) / gain
    return start + lambertw(n * math.exp(-start) / gain).real


def ratio_for(x, n, beta=0.0):
    """The unit ratio K that gives VPTAT / UT = x, from equation 4.4."""
    return math.exp((x * (1.0 + beta) + n * math.log1p(-math.exp(-x))) / n)


def targets_table(path, name):
    """The table [name] of the targets file, or SizingError when the file or the table cannot be read."""
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"the targets file {path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"the targets file {path} cannot be read: {error}") from None
    table = data.get(name)
    if not isinstance(table, dict):
        raise SizingError(f"{path} has no [{name}] table")
    return table


def read_targets(path=None):
    path = Path(path or TARGETS)
    table = targets_table(path, "ptat")
    targets = {}
    for key in ("vptat_mV", "ib_nA", "temp"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: [ptat] {key} must be a number, not {value!r}")
        targets[key] = float(value)
    unknown = sorted(set(table) - set(targets))
    if unknown:
        raise SizingError(f"{path}: [ptat] has unknown keys {', '.join(unknown)}")
    low, high = VPTAT_WINDOW
    if not low <= targets["vptat_mV"] <= high:
        raise SizingError(f"{path}: vptat_mV = {targets['vptat_mV']:g} is outside the {low:g} to {high:g} mV window")
    if targets["ib_nA"] <= 0:
        raise SizingError(f"{path}: ib_nA must be above 0, not {targets['ib_nA']:g}")
    return targets


def characterise(currents, folder, corner="tt", source=0.075):
    """Slope factor n and body factor beta of one core unit in saturation at each current (nA) and each sweep
    temperature, from one ngspice run that steps the temperature.

    n comes from the gate voltage over a 10 % step of current, and beta from the gate-source voltage that the
    same current needs with the source raised by source volts. Returns {(current index, temp): (n, beta)}."""
    model = kit.device(UNIT["dev"]).model
    size = f"w={UNIT['w']:g} l={UNIT['l']:g} nf=1"
    lines = ["* core unit slope and body factors"]
    for index, current in enumerate(currents):
        lines += [
            f"I{index}a 0 a{index} {current:.6g}n",
            f"I{index}b 0 b{index} {current * 1.1:.6g}n",
            f"I{index}c 0 c{index} {current:.6g}n",
            f"XM{index}a a{index} a{index} 0 0 {model} {size}",
            f"XM{index}b b{index} b{index} 0 0 {model} {size}",
            f"XM{index}c c{index} c{index} s 0 {model} {size}",
        ]
    lines += [f"VS s 0 {source:g}", ".control"]
    names = []
    for temp in SWEEP:
        lines += [f"option temp={temp}", "op"]
        for index in range(len(currents)):
            n, beta = f"n_{index}_{temp}", f"beta_{index}_{temp}"
            lines += [
                f"let {n} = (v(b{index}) - v(a{index})) / ({thermal_voltage(temp):.9g} * ln(1.1))",
                f"let {beta} = (v(c{index}) - {source:g} - v(a{index})) / {source:g}",
                f"echo {n} = ${n}".replace("$", "$&"),
                f"echo {beta} = ${beta}".replace("$", "$&"),
            ]
            names += [n, beta]
    lines += [".endc", ".end"]
    found = spice.run("\n".join(lines), folder, names, corner=corner)
    return {(index, temp): (found[f"n_{index}_{temp}"], found[f"beta_{index}_{temp}"])
            for index in range(len(currents)) for temp in SWEEP}


def slope_factors(ratio, ib, folder):
    """n and beta at each sweep temperature. The equation takes one n for both devices, which run at current
    densities ratio apart, so n is the mean of the factors of M2 and of M4, and beta is M2's."""
    found = characterise([ib / ratio, ib], folder)
    return {temp: ((found[0, temp][0] + found[1, temp][0]) / 2, found[0, temp][1]) for temp in SWEEP}


def resistor(segments, temp):
    """RB's resistance as the kit's model declares it at temp, heads included."""
    return tempco.declared(RB["dev"], RB["w"], RB["segment"], segments).resistance(temp)


def size(targets, folder):
    """Every size of tsense_ptat, with the figures that the sizing model predicts for them."""
    vptat, ib, temp = targets["vptat_mV"] * 1e-3, targets["ib_nA"], targets["temp"]

    # unit ratio
    guess = 10
    for _attempt in range(3):
        factors = slope_factors(guess, ib, Path(folder) / f"units_{guess}")
        n, beta = factors[27]
        exact = ratio_for(vptat / thermal_voltage(temp), n, beta)
        ratio = max(2, 2 * round(exact / 2))
        if ratio == guess:
            break
        guess = ratio
    else:
        raise SizingError(f"the unit ratio does not settle: the last two passes gave {guess} and {ratio}")

    # predicted core
    predicted = {t: vptat_ut(ratio, *factors[t]) * thermal_voltage(t) for t in SWEEP}
    slope = (predicted[50] - predicted[0]) / 50

    # bias resistor
    segment = resistor(1, temp)
    segments = round(predicted[27] / (ib * 1e-9) / segment)
    if segments < 1:
        raise SizingError(f"RB of {predicted[27] / (ib * 1e-9):.4g} ohm is under one segment")
    rb = {t: resistor(segments, t) for t in (0, 27, 50)}
    ib_predicted = predicted[27] / rb[27] * 1e9
    ib_ratio = (predicted[50] / rb[50]) / (predicted[0] / rb[0])

    for part in (UNIT, MIRROR, PULL_UP, SWITCH):
        kit.device(part["dev"]).check(part["w"], part["l"])
    return {
        "targets": {"vptat_mV": targets["vptat_mV"], "ib_nA": ib, "temp": temp},
        "core": {"dev": UNIT["dev"], "w": UNIT["w"], "l": UNIT["l"], "ratio": ratio, "ratio_exact": round(exact, 4),
                 "upper_units": ratio, "lower_units": 1, "copy_units": ratio,
                 "n": round(n, 4), "beta": round(beta, 4)},
        "mirror": {"dev": MIRROR["dev"], "w": MIRROR["w"], "l": MIRROR["l"], "nf": MIRROR["nf"], "ratio": "1:1:1"},
        "startup": {"pull_up_dev": PULL_UP["dev"], "pull_up_w": PULL_UP["w"], "pull_up_l": PULL_UP["l"],
                    "switch_dev": SWITCH["dev"], "switch_w": SWITCH["w"], "switch_l": SWITCH["l"]},
        "rb": {"dev": RB["dev"], "w": RB["w"], "segment_l": RB["segment"], "segments": segments,
               "length_um": segments * RB["segment"], "ohms": round(rb[27])},
        "predicted": {"vptat_mV": round(predicted[27] * 1e3, 3), "vptat_0_mV": round(predicted[0] * 1e3, 3),
                      "vptat_50_mV": round(predicted[50] * 1e3, 3), "slope_mV_per_K": round(slope * 1e3, 5),
                      "ib_nA": round(ib_predicted, 3), "ib_ratio": round(ib_ratio, 5)},
    }


def write(sizes, path):
    """sizes.toml, which the schematic template and the layout script read."""
    lines = ["# Generated by designs/tsense/build.py on every build from designs/tsense/targets.toml; not committed."]

    def table(name, values):
        lines.extend(["", f"[{name}]"])
        for key, value in values.items():
            if not isinstance(value, dict):
                text = f'"{value}"' if isinstance(value, str) else repr(value)
                lines.append(f"{key} = {text}")
        for key, value in values.items():
            if isinstance(value, dict):
                table(f"{name}.{key}", value)

    for name, values in sizes.items():
        table(name, values)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
