"""Compares tsense_latch with its XSPICE model from the waveforms that benches/tsense/latch_model.sp writes into
$SIGNOFF_DIR, and prints the count of differing output states and the largest difference between matching output
edges (ns)."""

import math
import os
import sys
from pathlib import Path

import numpy

POWERUP = "latch_powerup.txt"
SEQUENCE = "latch_sequence.txt"
SUPPLY, SET, RESET = "v(vddlatch)", "v(setb)", "v(resetb)"
OUTPUTS = ("q", "qb", "out")
COLUMNS = ("time", SUPPLY, SET, RESET, *(f"v({name})" for name in OUTPUTS), *(f"v({name}_model)" for name in OUTPUTS))
# Input crossings closer than this are one event, so that both inputs asserted at once count once.
TOGETHER = 5e-9
# Each state is read this long before the next event's input crossing, once the outputs have settled.
SETTLED = 20e-9
LEAST_EVENTS = 4


class CompareError(Exception):
    pass


def read(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path} cannot be read: {error}") from None
    if not lines:
        raise CompareError(f"{path} is empty")
    names = lines[0].split()
    if tuple(names) != COLUMNS:
        raise CompareError(f"{path} has the columns {' '.join(names)}, not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CompareError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise CompareError(f"{path}:{number}: needs {len(COLUMNS)} finite numbers: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise CompareError(f"{path} has {len(rows)} rows")
    data = numpy.array(rows)
    if not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise CompareError(f"{path}: time does not rise from row to row")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, value, level):
    """Times at which value crosses level, either way, by linear interpolation."""
    above = value > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, value, when):
    return float(numpy.interp(when, time, value))


def events(data):
    """The times at which either input crosses half the supply, with crossings closer than TOGETHER taken once."""
    time = data["time"]
    found = []
    for name in (SET, RESET):
        found += list(crossings(time, data[name] - data[SUPPLY] / 2, 0.0))
    merged = []
    for when in sorted(found):
        if not merged or when - merged[-1] > TOGETHER:
            merged.append(when)
    return merged


def states(data, when):
    """Whether each output of the latch and of the model is above half the supply at when."""
    half = at(data["time"], data[SUPPLY], when) / 2
    return {name: (at(data["time"], data[f"v({name})"], when) > half,
                   at(data["time"], data[f"v({name}_model)"], when) > half) for name in OUTPUTS}


def compare(powerup, sequence):
    """(differing states, largest edge difference in s, states read, edges matched).

    The power-up run is read at its end only, since the outputs follow the supply as it ramps. The sequence run is
    read just before each event and at its end, and between events each output's edges are matched in order. An
    output that switches a different number of times in the latch and in the model between two events counts as one
    more differing state."""
    differing = 0
    read_count = 0
    for transistor, model in states(powerup, powerup["time"][-1]).values():
        differing += transistor != model
        read_count += 1

    time = sequence["time"]
    found = events(sequence)
    if len(found) < LEAST_EVENTS:
        raise CompareError(f"the sequence has {len(found)} input events, fewer than {LEAST_EVENTS}")
    bounds = [time[0], *found, time[-1] + SETTLED]
    largest = 0.0
    matched = 0
    for start, end in zip(bounds, bounds[1:]):
        for transistor, model in states(sequence, end - SETTLED).values():
            differing += transistor != model
            read_count += 1
        for name in OUTPUTS:
            edges = []
            for column in (f"v({name})", f"v({name}_model)"):
                every = crossings(time, sequence[column] - sequence[SUPPLY] / 2, 0.0)
                edges.append(every[(every > start) & (every <= end)])
            if len(edges[0]) != len(edges[1]):
                differing += 1
                continue
            for one, other in zip(*edges):
                largest = max(largest, abs(one - other))
                matched += 1
    if matched == 0:
        raise CompareError("no output edge of the latch has a partner in the model")
    return differing, largest, read_count, matched


def main(folder):
    folder = Path(folder)
    try:
        differing, largest, read_count, matched = compare(read(folder / POWERUP), read(folder / SEQUENCE))
    except CompareError as error:
        print(f"latch_compare: error: {error}", file=sys.stderr)
        return 1
    print(f"model_differing_states = {differing}")
    print(f"model_edge_difference = {largest * 1e9:.4f}")
    print(f"model_states_read = {read_count}")
    print(f"model_edges_matched = {matched}")
    return 0


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("latch_compare: error: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(1)
    sys.exit(main(folder))
