"""The EKV model of one finger, fitted to an ngspice sweep of that finger diode-connected."""

import math

import numpy
from scipy.optimize import least_squares

from fiemo import kit, spice

from .ptat import SizingError, thermal_voltage

SWEEP = (0.05, 0.95, 0.01)  # V, gate-source voltage of the characterised finger
LEAST_POINTS = 10
FIT_ERROR = 0.25            # in the natural logarithm of the current, about 28 %


def ekv(x):
    """The EKV interpolation F(x) = ln^2(1 + exp(x / 2)), weak inversion below x = 0 and strong above."""
    return numpy.logaddexp(0.0, numpy.asarray(x, dtype=float) / 2) ** 2


def ekv_inverse(i):
    """x with F(x) = i."""
    if not i > 0:
        raise SizingError(f"a normalised current must be above 0, not {i!r}")
    root = math.sqrt(i)
    return 2 * (root + math.log(-math.expm1(-root)))


def characterise(folder, unit, corner="tt", temp=27):
    """Threshold, slope factor and specific current of one finger {"dev", "w", "l"}, fitted to the EKV model on
    the diode-connected finger's current from one ngspice sweep. Returns {"vt": V, "n": -, "is": A}."""
    return fit_ekv(*sweep(folder, unit, corner, temp), temp)


def sweep(folder, unit, corner="tt", temp=27):
    """Gate-source voltages (V) and currents (A) of one diode-connected finger {"dev", "w", "l"}."""
    device = kit.device(unit["dev"])
    # A pfet sits with source and well at ground and its gate and drain below, so both kinds sweep the same way.
    sign = -1 if device.polarity == "p" else 1
    start, stop, step = SWEEP
    deck = "\n".join([
        f"* {unit['dev']} finger, diode-connected",
        f"VG g 0 {sign * 0.5}",
        f"XM g g 0 0 {device.model} w={unit['w']:g} l={unit['l']:g} nf=1",
        ".control",
        f"dc VG {sign * start} {sign * stop} {sign * step}",
        f"let current = {-sign} * i(VG)",
        "let count = length(current)",
        "echo points = $&count",
        "let index = 0",
        "while index < count",
        "  let value = current[index]",
        "  echo point_$&index = $&value",
        "  let index = index + 1",
        "end",
        ".endc",
        ".end",
    ])
    count = int(round((stop - start) / step)) + 1
    found = spice.run(deck, folder, [f"point_{index}" for index in range(count)], corner=corner, temp=temp)
    gates = numpy.linspace(start, stop, count)
    currents = numpy.array([found[f"point_{index}"] for index in range(count)])
    return gates, currents


def fit_ekv(gates, currents, temp):
    """Threshold, slope factor and specific current that fit the EKV model to a diode-connected finger's currents
    (A) at its gate voltages (V), or SizingError when fewer than LEAST_POINTS pass 10 pA or a point misses by more
    than FIT_ERROR in the logarithm."""
    gates, currents = numpy.asarray(gates, dtype=float), numpy.asarray(currents, dtype=float)
    # fit from 10 pA up, where the model is in its subthreshold and moderate ranges
    used = currents > 1e-11
    if used.sum() < LEAST_POINTS:
        raise SizingError(f"the finger passes over 10 pA at only {used.sum()} gate voltages")
    ut = thermal_voltage(temp)

    def residuals(p):
        vt, n, log_is = p
        return numpy.log(numpy.exp(log_is) * ekv((gates[used] - vt) / (n * ut))) - numpy.log(currents[used])

    fit = least_squares(residuals, [0.4, 1.3, math.log(1e-7)], bounds=([-0.5, 1.0, -40], [1.5, 3.0, 0]))
    vt, n, log_is = fit.x
    worst = float(numpy.max(numpy.abs(fit.fun)))
    if worst > FIT_ERROR:
        raise SizingError(f"the EKV fit of the finger misses a point by {100 * math.expm1(worst):.0f} %")
    return {"vt": float(vt), "n": float(n), "is": float(math.exp(log_is)), "fit_error": worst}


def slope_factor(gates, currents, current, temp):
    """The local slope factor n = dV / d(ln I) / UT of a diode-connected finger at current (A), and its gate-source
    voltage there, from a sweep that must bracket that current with rising currents."""
    gates, currents = numpy.asarray(gates, dtype=float), numpy.asarray(currents, dtype=float)
    if len(gates) != len(currents) or len(gates) < 3 or not numpy.all(currents > 0) or not numpy.all(numpy.diff(currents) > 0):
        raise SizingError("a slope factor needs a sweep of at least three rising, positive currents")
    logs = numpy.log(currents)
    if not logs[0] < math.log(current) < logs[-1]:
        raise SizingError(f"the sweep from {currents[0]:.3g} to {currents[-1]:.3g} A does not reach {current:.3g} A")
    index = min(max(int(numpy.searchsorted(logs, math.log(current))), 1), len(logs) - 2)
    slope = (gates[index + 1] - gates[index - 1]) / (logs[index + 1] - logs[index - 1])
    gate = float(numpy.interp(math.log(current), logs, gates))
    return {"n": float(slope / thermal_voltage(temp)), "gate": gate}
