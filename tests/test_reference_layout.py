import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fiemo import audit, kit
from fiemo.primitive import pins

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import reference_layout  # noqa: E402

RINGS = ROOT / "designs/tsense/tsense_ref.audit.toml"


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def gates(layout, name):
    """(w, l) in um of every gate drawn in cell name, dummies included."""
    cell = layout.cell(name)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"])))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
    found = []
    for gate in (poly & diff).merged().each():
        box = gate.bbox()
        found.append((box.height() / 1000, box.width() / 1000))
    return found


# folding of the stacks

@pytest.mark.parametrize("count, lengths", [
    (1, [1]), (22, [22]), (24, [24]), (25, [13, 12]), (48, [24, 24]), (49, [17, 17, 15]), (80, [20, 20, 20, 20]),
])
def test_a_stack_folds_into_rows_of_about_equal_length(count, lengths):
    rows = reference_layout.folded(list(range(count)))
    assert [len(row) for row in rows] == lengths
    assert [finger for row in rows for finger in row] == list(range(count))


@pytest.mark.parametrize("count", range(1, 100))
def test_no_row_is_longer_than_the_limit_and_the_rows_are_fewest(count):
    rows = reference_layout.folded(list(range(count)))
    assert max(len(row) for row in rows) <= reference_layout.ROW_FINGERS
    assert len(rows) == math.ceil(count / reference_layout.ROW_FINGERS)


def test_a_chain_runs_from_its_top_to_its_bottom_through_each_finger_once():
    fingers = reference_layout.chain("NL", "GL", "REFL", 4, "GL")
    assert fingers == [("NL1", "GL", "GL", "NL1"), ("NL2", "NL1", "GL", "NL2"), ("NL3", "NL2", "GL", "NL3"),
                       ("NL4", "NL3", "GL", "REFL")]


def test_only_the_nodes_where_a_row_ends_rise_to_buses(sizes):
    native = next(primitive for primitive, _nets in reference_layout.blocks(sizes)
                  if primitive.name == "tsense_ref_native")
    stacks = sizes["ref"]["high"]["stack"], sizes["ref"]["low"]["stack"]
    rows = [len(reference_layout.folded(list(range(count)))) for count in stacks]
    ports = set(native.ports) - {"GH", "GL", "REFH", "REFL", "B"}
    assert len(ports) == sum(rows) - 2


# the drawn cell

def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    layout = read(built / "tsense_ref.gds")
    found = pins(layout.cell(reference_layout.NAME), reference_layout.PORTS, layers=tuple(kit.LABELS))
    assert all(found.values()), [port for port, shapes in found.items() if not shapes]


def test_layout_passes_its_audit(built):
    result = audit.audit(built / "tsense_ref.gds", RINGS)
    assert result.ok, audit.report(result)


def test_audit_lists_a_ring_for_every_transistor_cell(built):
    layout = read(built / "tsense_ref.gds")
    diff = layout.layer(*kit.LAYERS["diff"])
    cells = {cell.name for cell in layout.each_cell()
             if cell.name != reference_layout.NAME and not cell.shapes(diff).is_empty()}
    assert {entry["cell"] for entry in audit.read_rings(RINGS)[0]} == cells


def test_each_stack_and_string_is_drawn_at_its_sizes_with_a_dummy_at_each_row_end(built, sizes):
    ref = sizes["ref"]
    layout = read(built / "tsense_ref.gds")
    stacks = ref["high"]["stack"], ref["low"]["stack"]
    rows = sum(len(reference_layout.folded(list(range(count)))) for count in stacks)
    native = (ref["native"]["w"], ref["native"]["l"])
    assert sorted(gates(layout, "tsense_ref_native")) == [native] * (sum(stacks) + 2 * rows)
    bias = (ref["bias"]["w"], ref["bias"]["l"])
    assert sorted(gates(layout, "tsense_ref_bias")) == [bias] * (2 * ref["bias"]["series"] + 4)
    for kind in ("high", "low"):
        lower = (ref[kind]["lower_w"], ref[kind]["lower_l"])
        assert gates(layout, f"tsense_ref_lower_{kind}") == [lower] * 3


def test_the_native_cell_carries_the_thick_oxide_and_native_markers(built):
    layout = read(built / "tsense_ref.gds")
    cell = layout.cell("tsense_ref_native")
    for name in ("hvi", "lvid", "lvtn", "hvntm"):
        assert not cell.shapes(layout.layer(*kit.LAYERS[name])).is_empty(), name
