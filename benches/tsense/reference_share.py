"""The references' drifts and the swing's share of the converter's residual, from the levels that
benches/tsense/reference.sp prints.

The converter runs at f(T) = I / (2 CT s(T)) with I proportional to T + 273.15 and the swing s(T) = RefHigh - RefLow,
so the swing bends f(T) as it bends g(T) = (T + 273.15) / s(T). The share is the largest deviation of g(T) from its
line through 0 and 50 °C, in °C through that line's slope. Each reference's drift is the box method's, the spread of
its values over the sweep against their mean and the sweep's span, in ppm/°C. The mean is the plain average of every
point of the sweep, not the value at 25 °C nor the middle of the box. Run by signoff after each run of the bench, in
the project's root, with the run's folder in SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

FIRST, LAST, STEP = 0.0, 50.0, 5.0


class ShareError(ValueError):
    """A sweep of levels that is missing, garbled or too coarse."""


def drift(temps, values):
    """One reference's drift (ppm/°C) over the sweep, by the box method."""
    checked(temps, values)
    mean = sum(values) / len(values)
    if not mean > 0:
        raise ShareError(f"a reference's mean over the sweep is {mean:g} V, so it has no drift to read in ppm")
    return (max(values) - min(values)) / (mean * (temps[-1] - temps[0])) * 1e6


def deviations(temps, highs, lows):
    """Each point's deviation (°C) of g from its line through the first and last point."""
    checked(temps, highs, lows)
    swings = [high - low for high, low in zip(highs, lows)]
    narrow = [f"{celsius:g}" for celsius, swing in zip(temps, swings) if not swing > 0]
    if narrow:
        raise ShareError(f"the swing is zero or negative at {', '.join(narrow)} °C")
    values = [(celsius + 273.15) / swing for celsius, swing in zip(temps, swings)]
    slope = (values[-1] - values[0]) / (temps[-1] - temps[0])
    if not slope > 0:
        raise ShareError(f"g does not rise from {temps[0]:g} to {temps[-1]:g} °C, so it has no slope to read in °C")
    return [(value - values[0] - slope * (celsius - temps[0])) / slope for celsius, value in zip(temps, values)]


def share(temps, highs, lows):
    """The largest deviation (°C) of g from its line, as a magnitude."""
    return max(abs(deviation) for deviation in deviations(temps, highs, lows))


def checked(temps, *columns):
    if len(temps) < 3 or any(len(column) != len(temps) for column in columns):
        raise ShareError(f"a sweep needs at least three temperatures with a level each, not {len(temps)}")
    if not all(math.isfinite(value) for column in (temps, *columns) for value in column):
        raise ShareError("a sweep holds a temperature or level that is not a finite number")
    if temps[0] != FIRST or temps[-1] != LAST:
        raise ShareError(f"a sweep must run from {FIRST:g} to {LAST:g} °C, not from {temps[0]:g} to {temps[-1]:g} °C")
    steps = [high - low for low, high in zip(temps, temps[1:])]
    if not all(0 < step <= STEP for step in steps):
        raise ShareError(f"a sweep must rise in steps of at most {STEP:g} °C, not {', '.join(f'{step:g}' for step in steps)}")


def parse(text):
    """(temps, highs, lows) from the lines "level CELSIUS HIGH LOW" of a run's log.

    The points keep the log's order. The deck sweeps upward within one run, so a falling step marks a garbled log,
    which sorting would hide."""
    temps, highs, lows = [], [], []
    for line in text.splitlines():
        if not line.strip().startswith("level"):
            continue
        fields = line.split()
        try:
            if fields[0] != "level":
                raise ValueError
            celsius, high, low = (float(field) for field in fields[1:])
        except ValueError:
            raise ShareError(f"garbled level line: {line.strip()!r}") from None
        if celsius in temps:
            raise ShareError(f"two levels at {celsius:g} °C")
        temps.append(celsius)
        highs.append(high)
        lows.append(low)
    if not temps:
        raise ShareError("the log has no level lines")
    return temps, highs, lows


def main(argv=None):
    """With a log's path, the figures of that log. Without, those of the signoff run in SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            path = Path(argv[0])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise ShareError("no log was named and SIGNOFF_DIR is not set")
        temps, highs, lows = parse(path.read_text())

        # the signed deviation nearest the middle of the sweep
        points = zip(temps, deviations(temps, highs, lows))
        middle = min(points, key=lambda point: abs(point[0] - (FIRST + LAST) / 2))[1]

        lines = [
            f"high_drift = {drift(temps, highs):.6g}",
            f"low_drift = {drift(temps, lows):.6g}",
            f"share = {share(temps, highs, lows):.6g}",
            f"share_middle = {middle:.6g}",
        ]
    except (OSError, UnicodeDecodeError, ShareError) as error:
        print(f"reference_share: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
