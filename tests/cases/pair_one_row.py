"""Digests of one-row pairs: the six that signoff/primitives.toml signs off and the PTAT core. Run from the project's
root as `python tests/cases/pair_one_row.py` to write pair_one_row.toml beside this file."""

import hashlib
import json
import tomllib
from pathlib import Path

from fiemo.pair import Pair

ROOT = Path(__file__).resolve().parents[2]
CORE = {"name": "tsense_ptat_core", "dev": "nfet_01v8_lvt", "w": 2.0, "l": 4.0, "ratio": "1:10", "pattern": "centroid",
        "common": "gate", "ring": "ptap"}


def digest(pair):
    """SHA-256 of every shape and label of the drawn cell, layer by layer in sorted order, then of the fragment
    and the gradient figure. Empty layers are left out, so that a layer added to the kit's table changes nothing."""
    layout, cell, _pins = pair.layout()
    lines = []
    for index in sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer,
                                                                   layout.get_info(index).datatype)):
        if cell.shapes(index).is_empty():
            continue
        info = layout.get_info(index)
        lines.append(f"layer {info.layer}/{info.datatype}")
        lines += sorted(shape.to_s() for shape in cell.shapes(index).each())
    lines.append(pair.fragment())
    lines.append(json.dumps(pair.gradient(), sort_keys=True))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def value(item):
    return json.dumps(item) if isinstance(item, str) else repr(item)


def main():
    cells = tomllib.loads((ROOT / "designs/primitives/cells.toml").read_text())["pair"] + [CORE]
    text = ["# Written by tests/cases/pair_one_row.py: each one-row pair's parameters and its drawing's digest.", ""]
    for entry in cells:
        text.append("[[cell]]")
        text += [f"{key} = {value(item)}" for key, item in entry.items()]
        text += [f"digest = \"{digest(Pair(**entry))}\"", ""]
    (Path(__file__).parent / "pair_one_row.toml").write_text("\n".join(text))


if __name__ == "__main__":
    main()
