import copy
import re
import sys
import tomllib
from pathlib import Path

import jinja2
import klayout.db as db
import pytest

from fiemo import audit, kit
from fiemo.primitive import pins

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import vtoi_layout  # noqa: E402

RINGS = ROOT / "designs/tsense/tsense_vtoi.audit.toml"
SIZES = tomllib.loads((ROOT / "tests/cases/vtoi_sizes.toml").read_text())


def changed(**parts):
    sizes = copy.deepcopy(SIZES)
    for part, values in parts.items():
        sizes["vtoi"][part].update(values)
    return sizes


def written(sizes, folder):
    layout, _top = vtoi_layout.place(sizes)
    path = Path(folder) / "tsense_vtoi.gds"
    layout.write(str(path))
    return path


def gates(layout, name):
    """Gates of one cell and its subcells, each where poly crosses diffusion."""
    cell = layout.cell(name)
    region = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))) for layer in ("poly", "diff")}
    return (region["poly"] & region["diff"]).merged().count()


def schematic_devices(sizes):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "designs/tsense"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template("tsense_vtoi.spice.j2").render(**sizes)
    return len(re.findall(r"^X", text, re.MULTILINE))


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return written(SIZES, tmp_path_factory.mktemp("vtoi"))


def test_every_port_is_labelled_on_metal_in_the_top_cell(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(vtoi_layout.NAME)
    found = pins(top, vtoi_layout.PORTS, layers=tuple(kit.LABELS))
    assert all(found.values()), [port for port, shapes in found.items() if not shapes]


def test_layout_passes_its_audit(gds):
    result = audit.audit(gds, RINGS)
    assert result.ok, audit.report(result)


def test_audit_lists_a_ring_for_every_transistor_cell(gds):
    layout = db.Layout()
    layout.read(str(gds))
    diff = layout.layer(*kit.LAYERS["diff"])
    cells = {cell.name for cell in layout.each_cell()
             if cell.name != vtoi_layout.NAME and not cell.shapes(diff).is_empty()}
    listed = {entry["cell"] for entry in audit.read_rings(RINGS)[0]}
    assert listed == cells


@pytest.mark.parametrize("parts", [
    {"stack": {"series": 5, "replica_series": 4}, "bias": {"cascode": 2}},
    {"stack": {"series": 3, "replica_series": 9, "replica_w": 1.0}, "bias": {"tail": 1, "sink": 3},
     "input": {"nf": 3}, "sink": {"nf": 1}, "cascode": {"nf": 1}, "load": {"nf": 2}},
], ids=["counts", "counts_and_replica_width"])
def test_other_counts_are_drawn_with_their_own_gates(parts, tmp_path):
    sizes = changed(**parts)
    path = written(sizes, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    stack, bias = sizes["vtoi"]["stack"], sizes["vtoi"]["bias"]
    rows = 1 if stack["replica_w"] == stack["w"] else 2
    assert gates(layout, "tsense_vtoi_stack") == stack["series"] + stack["replica_series"] + 2 * rows
    branches = sum(bias[branch] for branch in ("tail", "sink", "cascode", "replica"))
    assert gates(layout, "tsense_vtoi_bias") == branches + 2
    # one dummy at each end of every row
    assert gates(layout, vtoi_layout.NAME) == schematic_devices(sizes) + 2 * (len(vtoi_layout.blocks(sizes)) + rows - 1)
    result = audit.audit(path, RINGS)
    assert result.ok, audit.report(result)
