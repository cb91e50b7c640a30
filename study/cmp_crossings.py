"""The comparator bench on the extracted tsense_ptat, tsense_cmp_hi and tsense_cmp_lo at the crossing corners, the
delay and trip points with each reference 50 mV either side of its level at the corner of each comparator's longest
delay, and the share at tt with the bench's time step halved.

Run as: python study/cmp_crossings.py FOLDER REPORT after `fiemo build tsense`, outside CI. Every point is one
`signoff sim` of the comparator bench; a point that gives no figures fails the study."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "tsense.toml"
# the locked corners at both ends of the range, then the crossings at 0.9 V where hot
ROWS = [(corner, temp, 1.0) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (0, 50)]
CROSSINGS = [("ss", 0, 1.0), ("fs", 0, 1.0), ("ff", 50, 0.9), ("sf", 50, 0.9)]
SHIFT = 0.05                # V either side of each reference
LEVELS = {"hi": ("high_reference", 0.6), "lo": ("low_reference", 0.3)}
FIGURES = ("delay", "trip", "rise", "fall", "hysteresis", "idd", "high_gap", "low_gap")
WORKERS = 3
FIGURE = re.compile(r"(?m)^(\w+) = (-?[0-9.eE+-]+)\s*$")


class StudyError(RuntimeError):
    """The study has no figure to give."""


def halved(folder):
    """signoff/tsense.toml with absolute paths and the comparator bench's 2 ns steps halved."""
    deck = (ROOT / "benches/tsense/comparator.sp").read_text()
    if deck.count("tran 2n ") != 2:
        raise StudyError("the comparator bench no longer has its two ramps at a 2 ns step")
    (folder / "comparator.sp").write_text(deck.replace("tran 2n ", "tran 1n ").replace(" 0 2n", " 0 1n"))
    text = CONFIG.read_text()
    text = re.sub(r'"((?:build|signoff|benches|tests)/[^"]*)"', lambda match: f'"{ROOT / match[1]}"', text)
    text = text.replace(f'"{ROOT}/benches/tsense/comparator.sp"', f'"{folder / "comparator.sp"}"')
    text = text.replace("python3 benches/", f"python3 {ROOT}/benches/").split("\n[[fault]]")[0]
    (folder / "halved.toml").write_text(text)
    return folder / "halved.toml"


def simulate(folder, corner, temp, vdd, references=None, config=CONFIG):
    """Every figure of one run of the comparator bench, read from the run's own logs, since signoff sim shortens
    its line of figures."""
    folder.mkdir(parents=True, exist_ok=True)
    conditions = {"temp": temp, "vdd": vdd, "share_sweep": 0, **(references or {})}
    at = ", ".join(f"{name}={value:g}" for name, value in conditions.items())
    # one --at for each name, since commas within one make a sweep
    settings = [word for name, value in conditions.items() for word in ("--at", f"{name}={value:g}")]
    done = subprocess.run(["signoff", "sim", str(config), "comparator", "--corner", corner, *settings,
                           "--out", str(folder / "signoff")], cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    # signoff sim judges each row at the point asked for and may set its exit status for a row held elsewhere, so
    # the study reads the run's logs and fails only when there is not exactly one run or a figure is missing.
    runs = sorted((folder / "signoff" / "spec" / "comparator").glob("*/run.log"))
    if len(runs) != 1:
        raise StudyError(f"signoff sim at {corner}, {at} left {len(runs)} runs, not one; see {folder / 'sim.log'}")
    text = runs[0].read_text() + "\n".join(log.read_text() for log in runs[0].parent.glob("post.log"))
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    wanted = ("share",) if conditions["share_sweep"] else FIGURES
    missing = [f"{kind}_{name}" for kind in LEVELS for name in wanted if f"{kind}_{name}" not in figures]
    if missing:
        raise StudyError(f"signoff sim at {corner}, {at} printed no {', '.join(missing)}; see {runs[0]}")
    return figures


def run(points, folder):
    def one(point):
        corner, temp, vdd, references = (*point, None)[:4]
        name = f"{corner}_{temp}_{vdd:g}" + "".join(f"_{key}{value:g}" for key, value in (references or {}).items())
        return point, simulate(folder / name, corner, temp, vdd, references)

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, points))


def slowest(results, kind):
    return max(results, key=lambda result: result[1][f"{kind}_delay"])[0]


def table(results, kinds=("hi", "lo"), label=lambda point: f"{point[0]}, {point[1]} °C, {point[2]:g} V"):
    lines = ["| Point | Comparator | Delay (µs) | Trip (mV) | Hysteresis (mV) | Supply (nA) | Gap high (mV) | "
             "Gap low (mV) |", "|---|---|---|---|---|---|---|---|"]
    for point, figures in results:
        for kind in kinds:
            lines.append(f"| {label(point)} | {kind} | {figures[f'{kind}_delay']:.3f} | {figures[f'{kind}_trip']:+.1f} | "
                         f"{figures[f'{kind}_hysteresis']:.1f} | {figures[f'{kind}_idd']:.1f} | "
                         f"{figures[f'{kind}_high_gap']:.3g} | {figures[f'{kind}_low_gap']:.3g} |")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python study/cmp_crossings.py FOLDER REPORT", file=sys.stderr)
        return 2
    folder, path = Path(argv[0]).resolve(), Path(argv[1])
    try:
        rows = run(ROWS, folder / "rows")
        crossings = run(CROSSINGS, folder / "crossings")
        shifted_points = []
        for kind, (parameter, level) in LEVELS.items():
            corner, temp, vdd = slowest(rows + crossings, kind)
            shifted_points += [(corner, temp, vdd, {parameter: round(level + sign * SHIFT, 3)}) for sign in (-1, 1)]
        shifted = run(shifted_points, folder / "shifted")
        steps = {}
        for name, config in (("2 ns", CONFIG), ("1 ns", None)):
            place = folder / "steps" / name.replace(" ", "")
            place.mkdir(parents=True, exist_ok=True)
            steps[name] = simulate(place, "tt", 27, 1.0, {"share_sweep": 1}, config or halved(place))
    except (OSError, StudyError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    lines = ["# Generated by study/cmp_crossings.py; figures from signoff sim of the comparator bench on the extracted "
             "cells.", "", "## Locked corners", ""]
    lines += table(rows)
    lines += ["", "## Crossings", ""]
    lines += table(crossings)
    lines += ["", "## References 50 mV either side, at each comparator's slowest point"]
    for kind, (parameter, _level) in LEVELS.items():
        own = [result for result in shifted if parameter in result[0][3]]
        lines += ["", f"### tsense_cmp_{kind}", ""]
        lines += table(own, (kind,), lambda point: f"{point[0]}, {point[1]} °C, {point[2]:g} V, "
                                                   f"{point[3][parameter]:g} V reference")
    lines += ["", "## Share at tt with the time step halved", "",
              "| Step | hi share (°C) | lo share (°C) |", "|---|---|---|"]
    lines += [f"| {name} | {figures['hi_share']:.4f} | {figures['lo_share']:.4f} |" for name, figures in steps.items()]
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
