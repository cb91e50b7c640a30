"""The reference bench on the extracted tsense_ptat, tsense_ref, tsense_cmp_hi and tsense_cmp_lo at the locked and
crossing corners, and the comparator bench with its references at the levels that tsense_ref gives at each skew
corner, 0 and 50 °C. Each point is marked with every row of signoff/tsense.toml that it misses.

Run as: python study/ref_crossings.py FOLDER REPORT [--schematic] after `fiemo build tsense`, outside CI. Every
point is one `signoff sim`, and a point that gives no figures fails the study. --schematic runs every cell's
schematic, for use until tsense_ref is drawn, and its report says so in its first line."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "tsense.toml"
# the locked corners at both ends of the range, then the crossings at 0.9 V where hot
ROWS = [(corner, temp, 1.0) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (0, 50)]
CROSSINGS = [("ss", 0, 1.0), ("fs", 0, 1.0), ("ff", 50, 0.9), ("sf", 50, 0.9)]
COMPARED = [(corner, temp, 1.0) for corner in ("ss", "fs", "ff", "sf") for temp in (0, 50)]
REFERENCE_FIGURES = ("high", "low", "swing", "idd", "high_bias_vds", "low_bias_vds", "settling_high", "settling_low",
                     "settling", "high_drift", "low_drift", "share", "share_middle")
KINDS = ("hi", "lo")
COMPARATOR_FIGURES = tuple(f"{kind}_{name}" for kind in KINDS
                           for name in ("delay", "trip", "hysteresis", "idd", "high_gap", "low_gap"))
REFERENCE_ROWS = {"swing": "ref_swing", "settling": "ref_settling", "idd": "ref_idd_corners", "share": "ref_share"}
COMPARATOR_ROWS = {"delay": "delay", "trip": "trip", "hysteresis": "hysteresis", "idd": "idd_corners",
                   "high_gap": "high_gap", "low_gap": "low_gap"}
# what the architecture asks across every current source, in mV
HEADROOM = 100
HEADROOM_MARK = "bias headroom"
WORKERS = 3
EXTRACTED = "Extracted netlists"


class StudyError(RuntimeError):
    """The study has no figure to give."""


def limits(config=CONFIG):
    """The limits that the study marks, as (mark, figure, least, greatest, unit), for the reference bench and for the
    comparator bench."""
    with open(config, "rb") as file:
        rows = {row.get("name"): row for row in tomllib.load(file).get("spec", [])}

    def limit(name, figure):
        row = rows.get(name)
        if row is None or ("min" not in row and "max" not in row):
            raise StudyError(f"{config} has no row {name} with a limit")
        return name, figure, row.get("min"), row.get("max"), row.get("unit", "")

    reference = [limit(name, figure) for figure, name in REFERENCE_ROWS.items()]
    reference += [(HEADROOM_MARK, figure, HEADROOM, None, "mV") for figure in ("high_bias_vds", "low_bias_vds")]
    comparator = [limit(f"cmp_{kind}_{name}", f"{kind}_{figure}")
                  for kind in KINDS for figure, name in COMPARATOR_ROWS.items()]
    return reference, comparator


def missed(figures, checks):
    """(mark, figure, value, limit) of every check that the figures miss, the limit in words."""
    misses = []
    for mark, figure, least, greatest, unit in checks:
        value = figures[figure]
        if least is not None and value < least:
            misses.append((mark, figure, value, f"at least {least:g} {unit}"))
        elif greatest is not None and value > greatest:
            misses.append((mark, figure, value, f"at most {greatest:g} {unit}"))
    return misses


def marks(figures, checks):
    return ", ".join(dict.fromkeys(miss[0] for miss in missed(figures, checks))) or "none"


def read(text, wanted, where):
    """Each wanted figure, printed once as "name = number" in a run's logs."""
    figures = {}
    for name in wanted:
        values = re.findall(rf"(?m)^{name} = (.*?)\s*$", text)
        if not values:
            raise StudyError(f"{where} printed no {name}")
        if len(values) > 1:
            raise StudyError(f"{where} printed {name} {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise StudyError(f"{where} printed {name} as {values[0]!r}") from None
        if not math.isfinite(figures[name]):
            raise StudyError(f"{where} printed {name} as {values[0]!r}")
    return figures


def simulate(folder, bench, corner, conditions, wanted, schematic=False, config=CONFIG):
    """The wanted figures of one run of bench, read from the run's own logs, since signoff sim shortens its line of
    figures."""
    folder.mkdir(parents=True, exist_ok=True)
    at = ", ".join(f"{name}={value:g}" for name, value in conditions.items())
    # one --at for each name, since commas within one make a sweep
    settings = [word for name, value in conditions.items() for word in ("--at", f"{name}={value:g}")]
    command = ["signoff", "sim", str(config), bench, "--corner", corner, *settings, "--out", str(folder / "signoff")]
    done = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    where = f"signoff sim of {bench} at {corner}, {at}"

    # Without --schematic, signoff sim still runs the schematic of a cell that has no layout, and says so.
    if not schematic and EXTRACTED not in done.stdout:
        raise StudyError(f"{where} did not run on the extracted netlists alone; see {folder / 'sim.log'}")

    # signoff sim judges each row at the point asked for and may set its exit status for a row held elsewhere, so
    # the study reads the run's logs and fails only when there is not exactly one run or a figure is missing.
    runs = sorted((folder / "signoff" / "spec" / bench).glob("*/run.log"))
    if len(runs) != 1:
        raise StudyError(f"{where} left {len(runs)} runs, not one; see {folder / 'sim.log'}")
    text = runs[0].read_text() + "\n".join(log.read_text() for log in runs[0].parent.glob("post.log"))
    return read(text, wanted, f"{where} ({runs[0].parent})")


def run(bench, points, folder, wanted, schematic=False):
    def one(point):
        corner, temp, vdd, parameters = (*point, {})[:4]
        conditions = {"temp": temp, "vdd": vdd, **parameters}
        return point, simulate(folder / f"{corner}_{temp}_{vdd:g}", bench, corner, conditions, wanted, schematic)

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, points))


def label(point):
    return f"{point[0]}, {point[1]} °C, {point[2]:g} V"


def reference_table(results, checks):
    lines = ["| Point | High (mV) | Low (mV) | Swing (mV) | Supply (nA) | High bias VDS (mV) | Low bias VDS (mV) | "
             "Settling high (ms) | Settling low (ms) | Settling (ms) | High drift (ppm/°C) | Low drift (ppm/°C) | "
             "Share (°C) | Share at 25 °C (°C) | Misses |", "|" + "---|" * 15]
    for point, figures in results:
        lines.append(f"| {label(point)} | {figures['high']:.1f} | {figures['low']:.1f} | {figures['swing']:.1f} | "
                     f"{figures['idd']:.2f} | {figures['high_bias_vds']:.1f} | {figures['low_bias_vds']:.1f} | "
                     f"{figures['settling_high']:.4f} | {figures['settling_low']:.4f} | {figures['settling']:.4f} | "
                     f"{figures['high_drift']:.0f} | {figures['low_drift']:.0f} | {figures['share']:.4f} | "
                     f"{figures['share_middle']:+.4f} | {marks(figures, checks)} |")
    return lines


def comparator_table(results, checks):
    lines = ["| Point | Comparator | Reference (mV) | Delay (µs) | Trip (mV) | Hysteresis (mV) | Supply (nA) | "
             "Gap high (mV) | Gap low (mV) | Misses |", "|---|---|---|---|---|---|---|---|---|---|"]
    for point, figures in results:
        for kind, parameter in zip(KINDS, ("high_reference", "low_reference")):
            own = [check for check in checks if check[1].startswith(f"{kind}_")]
            lines.append(f"| {label(point)} | {kind} | {point[3][parameter] * 1e3:.1f} | "
                         f"{figures[f'{kind}_delay']:.3f} | {figures[f'{kind}_trip']:+.1f} | "
                         f"{figures[f'{kind}_hysteresis']:.1f} | {figures[f'{kind}_idd']:.1f} | "
                         f"{figures[f'{kind}_high_gap']:.3g} | {figures[f'{kind}_low_gap']:.3g} | "
                         f"{marks(figures, own)} |")
    return lines


def misses_table(sections):
    lines = ["| Bench | Point | Row | Figure | Value | Limit |", "|---|---|---|---|---|---|"]
    for bench, results, checks in sections:
        for point, figures in results:
            lines += [f"| {bench} | {label(point)} | {mark} | {figure} | {value:.4g} | {limit} |"
                      for mark, figure, value, limit in missed(figures, checks)]
    return lines if len(lines) > 2 else ["No point misses a row."]


def levels(rows, point):
    """The comparator bench's references at point, from the reference bench's levels there."""
    figures = dict(rows)[point]
    # without share_sweep = 0 the share rows would add a run of their own
    return (*point, {"share_sweep": 0, "high_reference": round(figures["high"] * 1e-3, 6),
                     "low_reference": round(figures["low"] * 1e-3, 6)})


def main(argv):
    parser = argparse.ArgumentParser(prog="python study/ref_crossings.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("report", type=Path)
    parser.add_argument("--schematic", action="store_true", help="run every cell's schematic, not its layout")
    arguments = parser.parse_args(argv)
    folder, schematic = arguments.folder.resolve(), arguments.schematic
    try:
        reference_checks, comparator_checks = limits()
        rows = run("reference", ROWS, folder / "rows", REFERENCE_FIGURES, schematic)
        crossings = run("reference", CROSSINGS, folder / "crossings", REFERENCE_FIGURES, schematic)
        compared = run("comparator", [levels(rows, point) for point in COMPARED], folder / "comparators",
                       COMPARATOR_FIGURES, schematic)
    except (OSError, tomllib.TOMLDecodeError, StudyError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1

    place = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    netlists = "the schematic of every cell (--schematic), not the layout" if schematic else "the extracted cells"
    lines = [f"# Generated by study/ref_crossings.py from signoff sim of the reference and comparator benches on "
             f"{netlists}.", "",
             f"Each point's run is in {place}/TABLE/CORNER_TEMP_VDD, TABLE being rows, crossings or comparators. "
             "The last column of each table names every row of signoff/tsense.toml that the point misses, each "
             "row's limit applied at every point whatever corners and temperatures the row itself names. Bias "
             f"headroom marks a bias string that keeps less than {HEADROOM} mV across it, which the architecture "
             "asks of every current source. Drift and share come from the sweep of 0 to 50 °C inside each run, so "
             "they follow the corner and supply and not the point's temperature.", "",
             "## Reference at the locked corners", ""]
    lines += reference_table(rows, reference_checks)
    lines += ["", "## Reference at the crossings", ""]
    lines += reference_table(crossings, reference_checks)
    lines += ["", "## Comparators at the references' levels", "",
              "Each comparator's reference is the level that the reference bench gave at the same corner and "
              "temperature at 1.0 V, in the first table.", ""]
    lines += comparator_table(compared, comparator_checks)
    lines += ["", "## Rows missed", ""]
    lines += misses_table([("reference", rows + crossings, reference_checks),
                           ("comparator", compared, comparator_checks)])
    arguments.report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
