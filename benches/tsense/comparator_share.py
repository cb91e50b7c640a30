"""Each comparator's share of the converter's residual, from the lags that benches/tsense/comparator.sp prints.

A converter with one real comparator and an ideal other one reads f(T) = 1 / (2 h(T) + e(T)), where the ramp takes
h(T) = 300 mV / s(T) from one reference to the other and s(T) = 25 mV/us (T + 273.15) / 300.15 follows the charge
current. The share is the largest deviation of f(T) from its line through 0 and 50 °C, in °C through that line's
slope. Run by signoff after each run of the bench, in the project's root, with the run's folder in SIGNOFF_DIR and
SIGNOFF_SHARE_SWEEP set to 1 where the row asked the bench for its lag sweep."""

import math
import os
import re
import sys
from pathlib import Path

SLOPE = 25e3                # V/s at 27 °C
SWING = 0.3                 # V between the references
ROOM = 300.15               # K
KINDS = ("hi", "lo")
FIRST, LAST, STEP = 0.0, 50.0, 5.0
LINE = re.compile(r"lag\s+(\S+)\s+(\S+)\s+(\S+)")


class ShareError(ValueError):
    """A sweep of lags that is missing, garbled or too coarse."""


def frequency(celsius, lag):
    """f (Hz) of the converter with this comparator's lag (s) at celsius."""
    slope = SLOPE * (celsius + 273.15) / ROOM
    return 1.0 / (2 * SWING / slope + lag)


def deviations(temps, lags):
    """Each point's deviation (°C) of f from its line through the first and last point."""
    checked(temps, lags)
    values = [frequency(celsius, lag) for celsius, lag in zip(temps, lags)]
    slope = (values[-1] - values[0]) / (temps[-1] - temps[0])
    if not slope > 0:
        raise ShareError(f"f does not rise from {temps[0]:g} to {temps[-1]:g} °C, so it has no slope to read in °C")
    return [(value - values[0] - slope * (celsius - temps[0])) / slope for celsius, value in zip(temps, values)]


def share(temps, lags):
    """The largest deviation (°C) of f from its line, as a magnitude."""
    return max(abs(deviation) for deviation in deviations(temps, lags))


def checked(temps, lags):
    if len(temps) != len(lags) or len(temps) < 3:
        raise ShareError(f"a sweep needs at least three temperatures with a lag each, not {len(temps)} and {len(lags)}")
    if not all(math.isfinite(value) for value in [*temps, *lags]):
        raise ShareError("a sweep holds a temperature or lag that is not a finite number")
    if temps[0] != FIRST or temps[-1] != LAST:
        raise ShareError(f"a sweep must run from {FIRST:g} to {LAST:g} °C, not from {temps[0]:g} to {temps[-1]:g} °C")
    steps = [high - low for low, high in zip(temps, temps[1:])]
    if not all(0 < step <= STEP for step in steps):
        raise ShareError(f"a sweep must rise in steps of at most {STEP:g} °C, not {', '.join(f'{step:g}' for step in steps)}")


def parse(text):
    """{kind: (temps, lags)} from the lines "lag KIND CELSIUS SECONDS" of a run's log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("lag"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match or match[1] not in KINDS:
            raise ShareError(f"garbled lag line: {line.strip()!r}")
        try:
            celsius, lag = float(match[2]), float(match[3])
        except ValueError:
            raise ShareError(f"garbled lag line: {line.strip()!r}") from None
        points = found.setdefault(match[1], {})
        if celsius in points:
            raise ShareError(f"two lags of {match[1]} at {celsius:g} °C")
        points[celsius] = lag
    missing = [kind for kind in KINDS if kind not in found]
    if missing:
        raise ShareError(f"the log has no lags of {', '.join(missing)}")
    return {kind: (sorted(points), [points[celsius] for celsius in sorted(points)]) for kind, points in found.items()}


def asked(value):
    """Whether the run's share_sweep parameter, as signoff passes it, asked for the sweep."""
    try:
        return float(value) > 0.5
    except (TypeError, ValueError):
        raise ShareError(f"SIGNOFF_SHARE_SWEEP is {value!r}, not a number") from None


def main(argv=None):
    """With a log's path, the shares of that log. Without, those of the signoff run in SIGNOFF_DIR, or nothing where
    the run did not ask for the sweep."""
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = path.read_text()
        if not argv and not asked(os.environ.get("SIGNOFF_SHARE_SWEEP", "0")):
            if re.search(r"(?m)^lag\b", text):
                raise ShareError("the run printed lags that its share_sweep parameter did not ask for")
            return 0
        sweeps = parse(text)
        lines = []
        for kind in KINDS:
            temps, lags = sweeps[kind]
            # the signed deviation nearest the middle of the sweep
            middle = min(zip(temps, deviations(temps, lags)), key=lambda point: abs(point[0] - (FIRST + LAST) / 2))[1]
            lines += [f"{kind}_share = {share(temps, lags):.6g}", f"{kind}_share_middle = {middle:.6g}"]
    except (OSError, UnicodeDecodeError, ShareError) as error:
        print(f"comparator_share: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
