import sys
from pathlib import Path

import klayout.db as db
import pytest

from fiemo import kit
from fiemo.devices import Canvas, Row, orient, plan_row, ringed
from fiemo.geometry import nm, rule
from fiemo.primitive import new_layout

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from fiemo.placement import Devices  # noqa: E402

NOMINAL = {"nfet_03v3_nvt": (0.42, 0.9), "nfet_g5v0d10v5": (0.8, 15.0)}
# each limit of the model bins, a value on it or just inside, and the next grid value outside
LIMITS = [
    ("nfet_03v3_nvt", "w", 0.42, 0.415),
    ("nfet_03v3_nvt", "w", 101.0, 101.005),
    ("nfet_03v3_nvt", "l", 0.5, 0.495),
    ("nfet_03v3_nvt", "l", 0.905, 0.91),
    ("nfet_g5v0d10v5", "w", 0.42, 0.415),
    ("nfet_g5v0d10v5", "w", 1010.0, 1010.005),
    ("nfet_g5v0d10v5", "l", 0.5, 0.495),
    ("nfet_g5v0d10v5", "l", 20.2, 20.205),
]


def sized(dev, what, value):
    w, l = NOMINAL[dev]
    return (value, l) if what == "w" else (w, value)


@pytest.mark.parametrize("dev, what, inside, outside", LIMITS)
def test_thick_model_range_limits(dev, what, inside, outside):
    device = kit.device(dev)
    device.check(*sized(dev, what, inside))
    with pytest.raises(kit.KitError, match="outside the kit's models"):
        device.check(*sized(dev, what, outside))


def test_native_longest_bin_end_is_off_the_grid():
    with pytest.raises(kit.KitError, match="grid"):
        kit.device("nfet_03v3_nvt").check(0.42, 0.908)


def layers(cell):
    """Each layer's shapes, merged now, because a region made from a shape iterator reads the layout only when
    first used, and the layout is gone by then."""
    layout = cell.layout()
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged() for name, spec in kit.LAYERS.items()}


def ringed_row(dev, count):
    device = kit.device(dev)
    w, l = NOMINAL[dev]
    fingers = orient(["M"] * count, "S", {"M": "D"}, {"M": "G"})
    plan = plan_row(fingers, nm(w), nm(l), 1, device=device)
    _layout, cell = new_layout("row")
    ringed(Canvas(cell), Row(device, plan, below=["S", "D"], above=["G"]), "ptap")
    return layers(cell)


def assert_thick(shapes):
    hvi, diff, tap = shapes["hvi"], shapes["diff"], shapes["tap"]
    assert not hvi.is_empty()
    assert (diff - hvi).is_empty()
    assert hvi.enclosing_check(diff, rule("difftap.22")).is_empty()
    assert hvi.separation_check(tap, rule("difftap.23")).is_empty()
    assert (shapes["poly"] - hvi).is_empty()
    assert hvi.width_check(rule("hvi.1")).is_empty()
    assert diff.width_check(rule("difftap.14")).is_empty()
    assert diff.space_check(rule("difftap.15a")).is_empty()
    assert (diff - shapes["hvntm"]).is_empty()
    assert shapes["hvntm"].enclosing_check(diff, rule("hvntm.3")).is_empty()
    assert shapes["hvntm"].width_check(rule("hvntm.1")).is_empty()


def test_ringed_native_row_has_thick_oxide_and_native_markers():
    shapes = ringed_row("nfet_03v3_nvt", 4)
    assert_thick(shapes)
    gates = shapes["poly"] & shapes["diff"]
    assert gates.count() == 6
    for marker, margin in (("lvtn", "lvtn.4b"), ("lvid", "lvid")):
        assert (gates - shapes[marker]).is_empty()
        assert shapes[marker].enclosing_check(gates, rule(margin)).is_empty()


def test_ringed_thick_row_has_thick_oxide_marker_only():
    shapes = ringed_row("nfet_g5v0d10v5", 1)
    assert_thick(shapes)
    assert shapes["lvtn"].is_empty() and shapes["lvid"].is_empty()


def test_thin_row_has_no_thick_oxide_markers():
    fingers = orient(["M"] * 2, "S", {"M": "D"}, {"M": "G"})
    device = kit.device("nfet_01v8_lvt")
    _layout, cell = new_layout("row")
    ringed(Canvas(cell), Row(device, plan_row(fingers, nm(0.42), nm(0.5), 1, device=device), ["S", "D"], ["G"]),
           "ptap")
    shapes = layers(cell)
    assert all(shapes[marker].is_empty() for marker in ("hvi", "hvntm", "lvid"))


def test_folded_native_stack_keeps_marker_spacing_between_rows():
    nodes = ["D", *(f"N{n}" for n in range(1, 8)), "S"]
    fingers = [(f"N{n + 1}", nodes[n], "G", nodes[n + 1]) for n in range(8)]
    inner = [finger[3] for row in (fingers[:4], fingers[4:]) for finger in row[:-1]]
    stack = Devices("nfet_03v3_nvt", 0.9, [(0.42, fingers[:4]), (0.42, fingers[4:])], "stack", inner)
    _layout, cell = new_layout("stack")
    stack.place(cell)
    shapes = layers(cell)
    assert_thick(shapes)
    assert shapes["hvi"].count() == 2
    assert shapes["hvi"].space_check(rule("hvi.2a")).is_empty()
    assert shapes["hvntm"].space_check(rule("hvntm.2")).is_empty()


def test_thick_row_planned_at_thin_spacing_is_refused():
    device = kit.device("nfet_03v3_nvt")
    fingers = orient(["M"], "S", {"M": "D"}, {"M": "G"})
    plan = plan_row(fingers, nm(0.42), nm(0.9), 1)
    _layout, cell = new_layout("row")
    with pytest.raises(ValueError, match="difftap.15a"):
        Row(device, plan, ["S", "D"], ["G"]).draw(Canvas(cell))
