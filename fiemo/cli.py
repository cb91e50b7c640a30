"""fiemo's command line: the same calls as the Python classes."""

import argparse
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from . import audit, kit
from .pair import Pair, PrimitiveError

DESIGNS = Path("designs")
BUILD = Path("build")


def pair_arguments(parser):
    parser.add_argument("--dev", required=True, help="device, such as nfet_01v8_lvt")
    parser.add_argument("--w", type=float, required=True, help="finger width, um")
    parser.add_argument("--l", type=float, required=True, help="finger length, um")
    parser.add_argument("--nf", type=int, default=1, help="fingers of one unit")
    parser.add_argument("--ratio", default="1:1", help="units of A to units of B")
    parser.add_argument("--pattern", default="ABBA", help="ABBA, ABAB, AABB or centroid")
    parser.add_argument("--dummies", type=int, default=1, help="dummy fingers at each row end")
    parser.add_argument("--ring", default=None, help="ptap, nwell or none (default: the device's own)")
    parser.add_argument("--name", default="pair", help="cell name, and the folder under build/primitives")
    parser.add_argument("--out", type=Path, default=BUILD / "primitives", help="parent of the cell's folder")


def write_primitive(primitive, folder, audited=False):
    """Draw into a fresh folder beside the target and move it in place only when everything is written.

    With audited, the layout is also audited against the ring that the request asked for."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", dir=folder.parent))
    result = None
    try:
        paths = primitive.write(scratch)
        if audited:
            rings = None
            if primitive.ring != "none":
                rings = scratch / "rings.toml"
                rings.write_text(rings_for(primitive))
            result = audit.audit(paths["gds"], rings)
            audit.write_report(result, scratch / "audit.txt")
        if folder.exists():
            shutil.rmtree(folder)
        scratch.rename(folder)
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)
    return result


def rings_for(primitive):
    """The ring list that a command-line request asks for, written beside what it drew."""
    return (f"# {primitive.name}: the ring that the command asked for\n\n"
            f"[[ring]]\ncell = \"{primitive.name}\"\ntype = \"{primitive.ring}\"\nrail = \"B\"\n")


def command_pair(args):
    try:
        primitive = Pair(dev=args.dev, w=args.w, l=args.l, nf=args.nf, ratio=args.ratio, pattern=args.pattern,
                         dummies=args.dummies, ring=args.ring or kit.device(args.dev).ring, name=args.name)
    except (PrimitiveError, kit.KitError) as error:
        print(f"fiemo pair: error: {error}", file=sys.stderr)
        return 2
    folder = args.out / args.name
    result = write_primitive(primitive, folder, audited=True)
    figure = primitive.gradient()
    print(f"wrote {folder}: {args.name}.gds, {args.name}.spice, audit.txt, gradient.json")
    print(f"gradient: centroid offset {figure['offset_x_um']} um in x, {figure['mismatch_x_mV']} mV at 1 mV/um")
    print(("AUDIT PASS" if result.ok else "AUDIT FAIL") + f", report in {folder / 'audit.txt'}")
    return 0 if result.ok else 1


def cells(design):
    source = DESIGNS / design / "cells.toml"
    if not source.is_file():
        raise FileNotFoundError(f"{source} does not exist")
    return source, tomllib.loads(source.read_text())


def command_build(args):
    try:
        source, table = cells(args.design)
        primitives = [Pair(**entry) for entry in table.get("pair", [])]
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


def command_check(args):
    """The audit of every built cell against its ring list, then signoff on the whole configuration."""
    try:
        source, table = cells(args.design)
    except (OSError, ValueError) as error:
        print(f"fiemo check: error: {error}", file=sys.stderr)
        return 2
    names = [entry.get("name") for entry in table.get("pair", [])]
    failed = 0
    for name in names:
        gds = BUILD / args.design / name / f"{name}.gds"
        report = BUILD / args.design / name / "audit.txt"
        print(f"{name}:")
        failed += audit.main([str(gds), "--rings", str(source.parent / f"{name}.audit.toml"), "--report", str(report)]) != 0
    if failed or not names:
        print(f"fiemo check: the audit failed on {failed} of {len(names)} cells; signoff was not run", file=sys.stderr)
        return 1
    return subprocess.call(["signoff", "run", f"signoff/{args.design}.toml"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fiemo", description="Matched layout primitives for SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)
    pair_arguments(commands.add_parser("pair", help="draw a matched pair"))
    build = commands.add_parser("build", help="draw every cell of a design under build/; fiemo check audits them")
    build.add_argument("design", help="a folder under designs/, such as primitives")
    check = commands.add_parser("check", help="audit the built cells, then run signoff")
    check.add_argument("design")
    commands.add_parser("audit", help="check rings and gates on a GDS", add_help=False)
    args, rest = parser.parse_known_args(argv)
    if args.command == "audit":
        return audit.main(rest)
    if rest:
        parser.error(f"unrecognised arguments: {' '.join(rest)}")
    return {"pair": command_pair, "build": command_build, "check": command_check}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
