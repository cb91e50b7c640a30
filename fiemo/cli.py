"""fiemo's command line: the same calls as the Python classes."""

import argparse
import importlib
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from . import audit, kit
from .caparray import CapArray
from .mirror import Mirror
from .pair import Pair
from .primitive import PrimitiveError

DESIGNS = Path("designs")
BUILD = Path("build")
KINDS = {"pair": Pair, "mirror": Mirror, "caparray": CapArray}


def pair_arguments(parser):
    parser.add_argument("--dev", required=True, help="device, such as nfet_01v8_lvt")
    parser.add_argument("--w", type=float, required=True, help="finger width, um")
    parser.add_argument("--l", type=float, required=True, help="finger length, um")
    parser.add_argument("--nf", type=int, default=1, help="fingers of one unit")
    parser.add_argument("--ratio", default="1:1", help="units of A to units of B")
    parser.add_argument("--pattern", default="ABBA", help="ABBA, ABAB, AABB or centroid")
    parser.add_argument("--dummies", type=int, default=1, help="dummy fingers at each row end")
    parser.add_argument("--ring", default=None, help="ptap, nwell or none (default: the device's own)")
    parser.add_argument("--common", default="source",
                        help="the terminal that A and B share: source, or gate for a self-cascode (default source)")
    parser.add_argument("--rows", type=int, default=1, help="1, or 3 to fold a centroid into three rows (default 1)")
    common_arguments(parser, "pair")


def mirror_arguments(parser):
    parser.add_argument("--dev", required=True, help="device, such as pfet_01v8_lvt")
    parser.add_argument("--l", type=float, required=True, help="finger length, um")
    parser.add_argument("--w", type=float, default=1.0, help="finger width, um (default 1)")
    parser.add_argument("--nf", type=int, default=2, help="fingers of one unit (default 2)")
    parser.add_argument("--ratio", default="1:1", help="units of the reference and of each output, such as 1:1:4")
    parser.add_argument("--pattern", default="centroid", help="centroid or interdigitated")
    parser.add_argument("--rows", type=int, default=1, help="1 or 2")
    parser.add_argument("--dummies", type=int, default=1, help="dummy fingers at each row end")
    parser.add_argument("--ring", default=None, help="ptap, nwell or none (default: the device's own)")
    parser.add_argument("--no-diode", dest="diode", action="store_false",
                        help="leave the reference's gate on a port G of its own")
    common_arguments(parser, "mirror")


def caparray_arguments(parser):
    parser.add_argument("--dev", default="cap_mim_m3_1", help="capacitor device (default cap_mim_m3_1)")
    parser.add_argument("--units", type=int, default=8, help="active units (default 8)")
    parser.add_argument("--split", default="1:1", help="units of each group, such as 1, 1:1 or 1:3 (default 1:1)")
    parser.add_argument("--shield", default="met2",
                        help="layer of the plane under the array, met1 or met2 (default met2)")
    parser.add_argument("--unit", type=float, default=5.0, help="side of one square unit, um (default 5)")
    parser.add_argument("--dummies", type=int, default=1, help="rings of dummy units round the array (default 1)")
    common_arguments(parser, "caparray")


def common_arguments(parser, name):
    parser.add_argument("--name", default=name, help="cell name, and the folder under build/primitives")
    parser.add_argument("--out", type=Path, default=BUILD / "primitives", help="parent of the cell's folder")


def write_primitive(primitive, folder, audited=False):
    """Draw into a fresh folder beside the target and move it in place only when everything is written.

    With audited, the layout is also audited against the list of what the request asked for."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", dir=folder.parent))
    result = None
    try:
        paths = primitive.write(scratch)
        if audited:
            listed = None
            text = audit_list(primitive)
            if text:
                listed = scratch / "audit.toml"
                listed.write_text(text)
            result = audit.audit(paths["gds"], listed)
            audit.write_report(result, scratch / "audit.txt")
        if folder.exists():
            shutil.rmtree(folder)
        scratch.rename(folder)
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)
    return result


def audit_list(primitive):
    """What the audit must find in a primitive drawn on request, written beside it: its ring, or its dummy units."""
    if isinstance(primitive, CapArray):
        return (f"# {primitive.name}: the dummy units that the command drew\n\n"
                f"[[array]]\ncell = \"{primitive.name}\"\nrail = \"SHIELD\"\n")
    if primitive.ring == "none":
        return None
    return (f"# {primitive.name}: the ring that the command asked for\n\n"
            f"[[ring]]\ncell = \"{primitive.name}\"\ntype = \"{primitive.ring}\"\nrail = \"B\"\n")


def command_primitive(args):
    """Draw one primitive from the command line, with its audit report."""
    kind = KINDS[args.command]
    values = {key: value for key, value in vars(args).items() if key not in ("command", "out")}
    try:
        primitive = kind(**values)
    except (PrimitiveError, kit.KitError) as error:
        print(f"fiemo {args.command}: error: {error}", file=sys.stderr)
        return 2
    folder = args.out / args.name
    result = write_primitive(primitive, folder, audited=True)
    print(f"wrote {folder}: {args.name}.gds, {args.name}.spice, audit.txt, gradient.json")
    for line in summary(primitive.gradient()):
        print(f"gradient: {line}")
    print(("AUDIT PASS" if result.ok else "AUDIT FAIL") + f", report in {folder / 'audit.txt'}")
    return 0 if result.ok else 1


def summary(figure):
    """The gradient figure's main numbers, a line each."""
    if "split" in figure:
        if figure["offset_x_um"] is None:
            return [figure["note"]]
        return [f"centroid offset {figure['offset_x_um']} um in x and {figure['offset_y_um']} um in y, ratio error "
                f"{figure['ratio_error_x_pct']} % and {figure['ratio_error_y_pct']} % at "
                f"{figure['gradient_pct_per_um']:g} %/um"]
    if "outputs" in figure:
        return [f"{output} centroid offset {item['offset_x_um']} um in x and {item['offset_y_um']} um in y, "
                f"ratio error {item['ratio_error_x_pct']} % and {item['ratio_error_y_pct']} % at "
                f"{figure['gradient_mV_per_um']:g} mV/um" for output, item in figure["outputs"].items()]
    if figure.get("offset_y_um"):
        return [f"centroid offset {figure['offset_x_um']} um in x and {figure['offset_y_um']} um in y, "
                f"{figure['mismatch_x_mV']} mV and {figure['mismatch_y_mV']} mV at {figure['gradient_mV_per_um']:g} mV/um"]
    return [f"centroid offset {figure['offset_x_um']} um in x, {figure['mismatch_x_mV']} mV at "
            f"{figure['gradient_mV_per_um']:g} mV/um"]


def cells(design):
    source = DESIGNS / design / "cells.toml"
    if not source.is_file():
        raise FileNotFoundError(f"{source} does not exist")
    table = tomllib.loads(source.read_text())
    unknown = sorted(set(table) - set(KINDS))
    if unknown:
        raise ValueError(f"{source} has tables {', '.join(unknown)}; the kinds are {', '.join(KINDS)}")
    return source, table


def command_build(args):
    if (DESIGNS / args.design / "build.py").is_file():
        return build_block(args.design)
    try:
        source, table = cells(args.design)
        primitives = [KINDS[kind](**entry) for kind in KINDS for entry in table.get(kind, [])]
    except (OSError, ValueError, TypeError) as error:
        print(f"fiemo build: error: {error}", file=sys.stderr)
        return 2
    if not primitives:
        print(f"fiemo build: error: {source} lists no cell", file=sys.stderr)
        return 2
    for primitive in primitives:
        write_primitive(primitive, BUILD / args.design / primitive.name)
        print(f"{primitive.name}: wrote {BUILD / args.design / primitive.name}")
    return 0


def block(design):
    """The build module of a block under designs/, such as designs/tsense/build.py."""
    folder = str(DESIGNS.resolve())
    if folder not in sys.path:
        sys.path.insert(0, folder)
    return importlib.import_module(f"{design}.build")


def build_block(design):
    """Sizes, schematic netlists and layouts of a block's cells, written under build/DESIGN only."""
    try:
        paths = block(design).build(BUILD / design)
    except Exception as error:  # the block's sizing, template and layout code, reported as one failed build
        print(f"fiemo build: error: {design}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for path in paths.values():
        print(f"wrote {path}")
    return 0


def audited(design):
    """(cell, GDS, ring list, report) of every cell that the design's audit checks."""
    if (DESIGNS / design / "build.py").is_file():
        return [(name, BUILD / design / f"{name}.gds", DESIGNS / design / f"{name}.audit.toml",
                 BUILD / design / f"{name}.audit.txt") for name in block(design).CELLS]
    source, table = cells(design)
    names = [entry.get("name") for kind in KINDS for entry in table.get(kind, [])]
    return [(name, BUILD / design / name / f"{name}.gds", source.parent / f"{name}.audit.toml",
             BUILD / design / name / "audit.txt") for name in names]


def command_check(args):
    """The audit of every built cell against its ring list, and signoff on the whole configuration whatever the
    audit found, so that every run leaves a whole sign-off report. Fails when either fails."""
    try:
        entries = audited(args.design)
    except (OSError, ValueError, ImportError) as error:
        print(f"fiemo check: error: {error}", file=sys.stderr)
        return 2
    failed = 0
    for name, gds, rings, report in entries:
        print(f"{name}:")
        failed += audit.main([str(gds), "--rings", str(rings), "--report", str(report)]) != 0
    if failed or not entries:
        print(f"fiemo check: the audit failed on {failed} of {len(entries)} cells", file=sys.stderr)
    status = subprocess.call(["signoff", "run", f"signoff/{args.design}.toml"])
    return 1 if failed or not entries or status else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fiemo", description="Matched layout primitives for SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)
    pair_arguments(commands.add_parser("pair", help="draw a matched pair"))
    mirror_arguments(commands.add_parser("mirror", help="draw a ratioed current mirror"))
    caparray_arguments(commands.add_parser("caparray", help="draw a MIM capacitor array"))
    build = commands.add_parser("build", help="size and draw every cell of a design under build/; fiemo check audits them")
    build.add_argument("design", help="a folder under designs/, such as primitives or tsense")
    check = commands.add_parser("check", help="audit the built cells and run signoff, failing when either fails")
    check.add_argument("design")
    commands.add_parser("audit", help="check rings, MIM array plates and gate ties on a GDS", add_help=False)
    args, rest = parser.parse_known_args(argv)
    if args.command == "audit":
        return audit.main(rest)
    if rest:
        parser.error(f"unrecognised arguments: {' '.join(rest)}")
    if args.command in KINDS:
        return command_primitive(args)
    return {"build": command_build, "check": command_check}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
