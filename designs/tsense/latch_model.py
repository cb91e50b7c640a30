"""The XSPICE model of tsense_latch, written from the latch bench's figures at tt and 27 °C.

    python -m designs.tsense.latch_model figures RUN_LOG FIGURES   keep the model's figures from a bench run's log
    python -m designs.tsense.latch_model model FIGURES MODEL       write the model from those figures
"""

import argparse
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).parent
FIGURES = HERE / "tsense_latch_figures.txt"
MODEL = HERE / "tsense_latch_model.spice"
NAME = "tsense_latch_model"
OUTPUTS = ("q", "qb", "out")
# Units as the bench prints them: V, ns and mV.
NAMES = ("supply", "input_edge", "release_edge", "set_threshold", "reset_threshold",
         "set_delay", "reset_delay", "set_q_delay", "set_qb_delay", "reset_q_delay", "reset_qb_delay",
         "release_set_qb_delay", "release_reset_q_delay", "release_reset_out_delay",
         *(f"{output}_{edge}" for output in OUTPUTS for edge in ("rise", "fall")),
         *(f"{output}_{side}_gap" for output in OUTPUTS for side in ("low", "high")))
# The input bridges and the NAND gates switch in this time (ns); each output's inverter carries the rest of its
# measured delay.
CORE_DELAY = 0.1
LINE = re.compile(r"^([a-z_]+) = (\S+)$")


class ModelError(Exception):
    pass


def parse(text, source):
    """Every `name = number` line of text as a dict; lines starting with * are comments. A line of another form, a
    name given twice or a number that is not finite is a ModelError."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise ModelError(f"{source}:{number}: not a `name = number` line: {line!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ModelError(f"{source}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}:{number}: {name} is not finite: {value!r}")
        if name in found:
            raise ModelError(f"{source}:{number}: {name} is given twice")
        found[name] = value
    return found


def read_figures(path):
    """The model's figures from a figures file, which must hold each of NAMES and nothing else."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"the figures file {path} cannot be read: {error}") from None
    found = parse(text, path)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    unknown = sorted(set(found) - set(NAMES))
    if unknown:
        raise ModelError(f"{path} has unknown figures {', '.join(unknown)}")
    return found


def figures_from_log(log, source):
    """The model's figures from a latch bench run's log, in NAMES order; any figure missing or printed twice is a
    ModelError."""
    lines = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in NAMES:
            if match.group(1) in lines:
                raise ModelError(f"{source} prints {match.group(1)} twice")
            lines[match.group(1)] = line.strip()
    missing = [name for name in NAMES if name not in lines]
    if missing:
        raise ModelError(f"{source} prints no {', '.join(missing)}")
    return parse("\n".join(lines[name] for name in NAMES), source)


def parameters(figures):
    """The model's parameters from the bench's figures: thresholds and levels in V, delays and ramps in s.

    An input crosses its threshold input_edge * (1/2 - threshold / supply) after its own 50 % point as it falls, and
    release_edge * (threshold / supply - 1/2) after it as it rises. An output's bridge ramps linearly between its
    levels over its 10 to 90 % edge / 0.8, so its 50 % point comes half that ramp after its inverter switches. Set
    reaches QB through the input's bridge and one NAND gate and Q and OUT through two gates; reset reaches Q and OUT
    through one and QB through two. Each inverter's delay is the measured delay less these parts. A slowly rising
    input moves its gate later than a falling one, so each input's bridge takes the rest of the delay measured where
    that input is released first from both asserted, SETB's from QB and RESETB's from OUT. Every delay must come
    out above 0."""
    f = figures
    supply = f["supply"]
    if not supply > 0:
        raise ModelError(f"the supply must be above 0 V, not {supply!r}")
    for name in ("input_edge", "release_edge"):
        if not f[name] > 0:
            raise ModelError(f"the {name.replace('_', ' ')} must be above 0 ns, not {f[name]!r}")
    thresholds = {}
    for side in ("set", "reset"):
        threshold = f[f"{side}_threshold"] * 1e-3
        if not 0 < threshold < supply:
            raise ModelError(f"the {side} threshold {threshold:g} V lies outside 0 to {supply:g} V")
        thresholds[side] = threshold
    ramps = {}
    for output in OUTPUTS:
        for edge in ("rise", "fall"):
            value = f[f"{output}_{edge}"]
            if not value > 0:
                raise ModelError(f"the {edge} of {output} must be above 0 ns, not {value!r}")
            ramps[(output, edge)] = value / 0.8
    offset = {side: f["input_edge"] * (0.5 - thresholds[side] / supply) for side in ("set", "reset")}
    rising = {side: f["release_edge"] * (thresholds[side] / supply - 0.5) for side in ("set", "reset")}

    # (measured delay, input, gates before the inverter) of each inverter's edge
    paths = {
        ("q", "rise"): (f["set_q_delay"], "set", 3),
        ("qb", "fall"): (f["set_qb_delay"], "set", 2),
        ("out", "rise"): (f["set_delay"], "set", 3),
        ("q", "fall"): (f["reset_q_delay"], "reset", 2),
        ("qb", "rise"): (f["reset_qb_delay"], "reset", 3),
        ("out", "fall"): (f["reset_delay"], "reset", 2),
    }
    delays = {}
    for (output, edge), (measured, side, gates) in paths.items():
        value = measured - offset[side] - gates * CORE_DELAY - ramps[(output, edge)] / 2
        if not value > 0:
            raise ModelError(f"the inverter of {output} comes out at {value:.4g} ns on its {edge}, from a "
                             f"{side} delay of {measured:g} ns")
        delays[(output, edge)] = value

    # (measured delay, the output it is read on) with that input released first
    releases = {"set": (f["release_set_qb_delay"], "qb"), "reset": (f["release_reset_out_delay"], "out")}
    bridges = {}
    for side, (measured, output) in releases.items():
        value = (measured - rising[side] - CORE_DELAY - delays[(output, "rise")]
                 - ramps[(output, "rise")] / 2)
        if not value > 0:
            raise ModelError(f"the {side} input's bridge comes out at {value:.4g} ns as it rises, from a "
                             f"release delay of {measured:g} ns")
        bridges[side] = value

    levels = {}
    for output in OUTPUTS:
        low, high = f[f"{output}_low_gap"] * 1e-3, supply - f[f"{output}_high_gap"] * 1e-3
        if not 0 <= low < high <= supply:
            raise ModelError(f"the levels of {output} are out of order: {low:g} V and {high:g} V")
        levels[output] = (low, high)
    return {
        "supply": supply,
        "thresholds": thresholds,
        "core": CORE_DELAY * 1e-9,
        "bridges": {side: value * 1e-9 for side, value in bridges.items()},
        "delays": {key: value * 1e-9 for key, value in delays.items()},
        "ramps": {key: value * 1e-9 for key, value in ramps.items()},
        "levels": levels,
    }


def render(p, source):
    """The model's subcircuit, with the same ports as tsense_latch."""
    core = f"rise_delay={p['core']:.4g} fall_delay={p['core']:.4g}"
    lines = [
        f"* Generated by designs/tsense/latch_model.py from {Path(source).name}, the latch bench's figures at tt and 27 C.",
        f"* {NAME}: tsense_latch as cross-coupled XSPICE NAND gates between bridges, with the same ports; VDD and",
        "* VSS are not connected.",
        f".subckt {NAME} VDD VSS SETB RESETB Q QB OUT",
    ]
    for side, port in (("set", "SETB"), ("reset", "RESETB")):
        threshold = p["thresholds"][side]
        lines += [f"a{side} [{port}] [{side}_n] {NAME}_{side}",
                  f".model {NAME}_{side} adc_bridge(in_low={threshold:.4g} in_high={threshold:.4g} "
                  f"rise_delay={p['bridges'][side]:.4g} fall_delay={p['core']:.4g})"]
    lines += [f"anand_x [set_n y] x {NAME}_nand",
              f"anand_y [reset_n x] y {NAME}_nand",
              f".model {NAME}_nand d_nand({core})"]
    for output, node in (("q", "y"), ("qb", "x"), ("out", "y")):
        rise, fall = p["delays"][(output, "rise")], p["delays"][(output, "fall")]
        low, high = p["levels"][output]
        lines += [
            f"a{output} {node} {output}_logic {NAME}_{output}",
            f".model {NAME}_{output} d_inverter(rise_delay={rise:.4g} fall_delay={fall:.4g})",
            f"a{output}_level [{output}_logic] [{output.upper()}] {NAME}_{output}_level",
            f".model {NAME}_{output}_level dac_bridge(out_low={low:.4g} out_high={high:.4g} "
            f"out_undef={p['supply'] / 2:.4g} t_rise={p['ramps'][(output, 'rise')]:.4g} "
            f"t_fall={p['ramps'][(output, 'fall')]:.4g})",
        ]
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m designs.tsense.latch_model", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    keep = commands.add_parser("figures", help="keep the model's figures from a latch bench run's log")
    keep.add_argument("log", type=Path)
    keep.add_argument("figures", type=Path)
    write = commands.add_parser("model", help="write the model from a figures file")
    write.add_argument("figures", type=Path)
    write.add_argument("model", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "figures":
            try:
                log = args.log.read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise ModelError(f"the run's log {args.log} cannot be read: {error}") from None
            found = figures_from_log(log, args.log)
            text = ["* Generated by designs/tsense/latch_model.py from the latch bench run at tt and 27 C "
                    "(make latch-model)."]
            text += [f"{name} = {found[name]:.6g}" for name in NAMES]
            args.figures.write_text("\n".join(text) + "\n")
        else:
            args.model.write_text(render(parameters(read_figures(args.figures)), args.figures))
    except ModelError as error:
        print(f"latch_model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
