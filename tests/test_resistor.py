import json
import re

import klayout.db as db
import pytest

from cases import chains
from fiemo import kit
from fiemo.primitive import PrimitiveError
from fiemo.resistor import LENGTH_MIN, PORTS, Resistor, chain

README = dict(dev="res_high_po", w=0.35, length=40.0, segments=4, ring="ptap")
NM = round(1 / kit.DBU)
HEAD = 2.08                     # poly past the marker at each end, as in the models' l + 2 * 2.08
SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}      # rpm.1g to rpm.1k


def nm(um):
    return round(um * NM)


def layer(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.LAYERS[name])))


def drawn(**change):
    """The resistor, its cell and its pins; the cell keeps its layout alive."""
    resistor = Resistor(**{**README, **change})
    layout, cell, pins = resistor.layout()
    cell.owner = layout
    return resistor, cell, pins


def boxes(cell, name):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in layer(cell, name).merged().each()))


def own(cell, name):
    """The pieces of a layer that touch the resistor's poly, leaving out the ring's."""
    return layer(cell, name).merged().interacting(layer(cell, "poly"))


@pytest.mark.parametrize("change, error, words", [
    ({"dev": "nokit"}, kit.KitError, "res_high_po"),
    ({"dev": "nfet_01v8"}, PrimitiveError, "transistor"),
    ({"w": 0.3}, PrimitiveError, "width"),
    ({"w": 0.34}, PrimitiveError, "width"),
    ({"w": 0.36}, PrimitiveError, "width"),
    ({"w": 0.5}, PrimitiveError, "width"),
    ({"w": 0.7}, PrimitiveError, "width"),
    ({"w": 1.4}, PrimitiveError, "width"),
    ({"w": 2.0}, PrimitiveError, "width"),
    ({"w": 2.86}, PrimitiveError, "width"),
    ({"w": 5.72}, PrimitiveError, "width"),
    ({"w": 10.0}, PrimitiveError, "width"),
    ({"w": "0.35"}, PrimitiveError, "w must"),
    ({"length": 0.505}, PrimitiveError, "least length"),      # one grid step under the least length
    ({"length": 40.001}, PrimitiveError, "grid"),
    ({"length": float("nan")}, PrimitiveError, "length"),
    ({"length": "40"}, PrimitiveError, "length"),
    ({"segments": 0}, PrimitiveError, "segments"),
    ({"segments": -1}, PrimitiveError, "segments"),
    ({"segments": 2.0}, PrimitiveError, "segments"),
    ({"segments": True}, PrimitiveError, "segments"),
    ({"ring": "nwell"}, PrimitiveError, "ring"),
    ({"ring": None}, PrimitiveError, "ring"),
    ({"name": "bias resistor"}, PrimitiveError, "name"),
])
def test_bad_parameters_are_refused_and_write_nothing(tmp_path, change, error, words):
    folder = tmp_path / "resistor"
    with pytest.raises(error, match=words):
        Resistor(**{**README, **change}).write(folder)
    assert not folder.exists()


def test_least_length_is_the_body_rule_and_two_terminal_ends():
    assert LENGTH_MIN == pytest.approx(kit.RULES["rpm.1b"] + 2 * 0.08)
    resistor, cell, _pins = drawn(length=LENGTH_MIN, segments=2)
    assert {box[3] - box[1] for box in boxes(cell, "polyres")} == {nm(0.51)}


@pytest.mark.parametrize("w, suffix", [(0.35, "0p35"), (0.69, "0p69"), (1.41, "1p41"), (2.85, "2p85"), (5.73, "5p73")])
def test_each_width_takes_its_own_model(w, suffix):
    resistor = Resistor(**{**README, "w": w})
    assert resistor.model == f"sky130_fd_pr__res_high_po_{suffix}"
    assert (resistor.w, resistor.length, resistor.segments) == (w, 40.0, 4)


def test_fragment_lists_the_segments_in_series_from_a_to_b():
    lines = Resistor(**README, name="rb").fragment().splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == [
        ".subckt rb A B SUB",
        "XR1 A n1 SUB sky130_fd_pr__res_high_po_0p35 l=40",
        "XR2 n1 n2 SUB sky130_fd_pr__res_high_po_0p35 l=40",
        "XR3 n2 n3 SUB sky130_fd_pr__res_high_po_0p35 l=40",
        "XR4 n3 B SUB sky130_fd_pr__res_high_po_0p35 l=40",
        ".ends",
    ]


def test_fragment_of_one_segment_and_of_a_fractional_length():
    text = Resistor(w=1.41, length=10.25, segments=1).fragment()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == ["XR1 A B SUB sky130_fd_pr__res_high_po_1p41 l=10.25"]
    assert not re.search(r"\b(m|mult)\s*=", text)


@pytest.mark.parametrize("change, layers", [
    ({}, {"poly", "polyres", "rpm", "psdm", "npc", "licon", "li", "mcon", "met1", "tap"}),
    ({"ring": "none"}, {"poly", "polyres", "rpm", "psdm", "npc", "licon", "li", "mcon", "met1"}),
])
def test_layout_draws_the_device_layers(change, layers):
    _resistor, cell, _pins = drawn(**change)
    found = {name for name in kit.LAYERS if not layer(cell, name).is_empty()}
    assert found == layers


def test_body_head_and_markers_of_each_segment():
    resistor, cell, _pins = drawn()
    w, length = nm(0.35), nm(40.0)
    pitch = resistor.pitch
    polys = boxes(cell, "poly")
    markers = boxes(cell, "polyres")
    assert polys == [(n * pitch, -nm(HEAD), n * pitch + w, length + nm(HEAD)) for n in range(4)]
    assert markers == [(n * pitch, 0, n * pitch + w, length) for n in range(4)]

    # implants and rpm round all the poly, each by its own rule
    extent = (0, -nm(HEAD), 3 * pitch + w, length + nm(HEAD))
    for name, rule in (("rpm", "rpm.3"), ("psdm", "rpm.4"), ("npc", "rpm.5")):
        grow = nm(kit.RULES[rule])
        expected = (extent[0] - grow, extent[1] - grow, extent[2] + grow, extent[3] + grow)
        box = own(cell, name).bbox()
        assert (box.left, box.bottom, box.right, box.top) == expected, name


def test_rpm_of_one_narrow_segment_is_grown_to_its_least_width():
    _resistor, cell, _pins = drawn(segments=1)
    (left, bottom, right, top), = boxes(cell, "rpm")
    assert right - left == nm(kit.RULES["rpm.1a"])
    assert (left + right) == nm(0.35)          # centred on the poly
    _resistor, cell, _pins = drawn(segments=3)
    (left, _bottom, right, _top), = boxes(cell, "rpm")
    assert right - left > nm(kit.RULES["rpm.1a"])


@pytest.mark.parametrize("w", list(SLOTS))
def test_heads_hold_the_kit_count_of_contact_slots(w):
    _resistor, cell, _pins = drawn(w=w, length=10.0, segments=2)
    slots = [polygon.bbox() for polygon in layer(cell, "licon").each()
             if polygon.bbox().width() != nm(kit.RULES["licon.1"])]
    assert {(box.width(), box.height()) for box in slots} == {(nm(0.19), nm(2.0))}
    assert len(slots) == 2 * 2 * SLOTS[w]
    bottom = sorted(box.left for box in slots if box.top == 0)
    gaps = [b - a - nm(0.19) for a, b in zip(bottom, bottom[1:])]
    assert min(gaps) >= nm(kit.RULES["licon.2c"])
    # each slot starts at the marker's edge and ends 0.08 um inside the poly's end
    assert {box.bottom for box in slots if box.top == 0} == {-nm(2.0)}
    assert {box.top for box in slots if box.bottom > 0} == {nm(10.0) + nm(2.0)}


@pytest.mark.parametrize("w, pitch", [
    (0.35, 0.35 + 0.51 - 2 * 0.08),    # slots of two heads: licon.2c less each slot's licon.8a border
    (0.69, 0.69 + 0.21),               # poly.2
    (1.41, 1.41 + 0.21),
    (2.85, 2.85 + 0.21),
    (5.73, 5.73 + 0.21),
])
def test_pitch_of_segments_is_the_rule_sum(w, pitch):
    resistor, cell, _pins = drawn(w=w, length=5.0, segments=3)
    lefts = [box[0] for box in boxes(cell, "poly")]
    assert [b - a for a, b in zip(lefts, lefts[1:])] == [nm(pitch)] * 2
    assert resistor.pitch == nm(pitch)


@pytest.mark.parametrize("segments", [1, 2, 3, 4, 5])
def test_met1_joins_the_segments_alternately_at_top_and_bottom(segments):
    resistor, cell, pins = drawn(segments=segments, ring="none")
    pieces = boxes(cell, "met1")
    assert len(pieces) == segments + 1                # every head, less one for each join
    pitch, w, length = resistor.pitch, nm(0.35), nm(40.0)
    joins = {left // pitch: (left, bottom, right) for left, bottom, right, _top in pieces if right - left > w}
    assert sorted(joins) == list(range(segments - 1))
    for number, (left, bottom, right) in joins.items():
        assert (left, right) == (number * pitch, (number + 1) * pitch + w)
        assert (bottom > 0) == (number % 2 == 0)                  # segment 0 joins segment 1 at the top
    a, = pins["A"]
    b, = pins["B"]
    assert a[0] == "met1" and (a[1].left, a[1].bottom) == (0, -nm(HEAD))
    last = (segments - 1) * pitch
    assert b[0] == "met1" and b[1].right == last + w
    assert (b[1].bottom > length // 2) == (segments % 2 == 1)   # B at the top after an odd count
    assert pins["SUB"] == []


def test_place_returns_pins_on_met1_with_the_ring_as_sub():
    _resistor, _cell, pins = drawn()
    assert set(pins) == set(PORTS)
    for port, found in pins.items():
        assert found and {name for name, _box in found} == {"met1"}, port
    ring, = pins["SUB"]
    assert ring[1].bottom < -nm(HEAD)


@pytest.mark.parametrize("change", [{}, {"w": 1.41, "length": 10.0, "segments": 3}, {"segments": 1}])
def test_ring_is_closed_and_encloses_the_resistor(change):
    _resistor, cell, _pins = drawn(**change)
    tap = layer(cell, "tap").merged()
    assert tap.count() == 1
    loop = next(tap.each())
    assert loop.holes() == 1
    hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    for name in ("poly", "rpm", "psdm", "npc", "li"):
        assert (own(cell, name) - hole).is_empty(), name
    # poly.9 between the resistor and the tap, and the two psdm either apart by psd.2 or merged
    assert layer(cell, "poly").separation_check(tap, nm(kit.RULES["poly.9"])).is_empty()
    assert layer(cell, "psdm").merged().space_check(nm(0.38)).is_empty()
    assert layer(cell, "rpm").separation_check(tap, nm(0.6)).is_empty()


def test_write_gives_gds_fragment_and_gradient(tmp_path):
    resistor = Resistor(**README, name="rb")
    paths = resistor.write(tmp_path / "rb")
    assert sorted(path.name for path in paths.values()) == ["gradient.json", "rb.gds", "rb.spice"]
    assert paths["spice"].read_text() == resistor.fragment()
    figure = json.loads(paths["gradient"].read_text())
    assert figure["segments"] == 4 and figure["pitch_um"] == 0.7
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    assert [cell.name for cell in layout.top_cells()] == ["rb"]


def test_fragment_keeps_every_grid_step_of_a_long_length():
    text = Resistor(length=1234.565, segments=1).fragment()
    assert "l=1234.565" in text


@pytest.mark.parametrize("w", list(SLOTS))
def test_one_npc_covers_all_segments_whose_own_boxes_would_break_npc_2(w):
    resistor, cell, _pins = drawn(w=w, length=5.0, segments=3)
    gap = resistor.pitch - nm(w) - 2 * nm(kit.RULES["rpm.5"])
    assert 0 < gap < nm(kit.RULES["npc.2"])
    assert own(cell, "npc").count() == 1


# segment chains


def test_chain_reads_a_string_from_its_end_in_order():
    assert chain(chains.STRING, "VSS") == [(chains.MODEL, 20.0), (chains.MODEL, 40.0), (chains.MODEL, 40.0)]


def test_chain_of_an_extraction_equals_the_schematic_one_for_one():
    assert chain(chains.EXTRACTED, "VSS") == chain(chains.STRING, "VSS")


def test_chain_tells_the_order_of_unequal_segments():
    swapped = chains.STRING.replace("l=20", "l=x").replace("XRB_1 R RB1 VSS", "XRB_1 R RB1 VSS").replace(
        f"XRB_2 RB1 RB2 VSS {chains.MODEL} l=40", f"XRB_2 RB1 RB2 VSS {chains.MODEL} l=20").replace("l=x", "l=40")
    assert chain(swapped, "VSS") != chain(chains.STRING, "VSS")
    assert sorted(chain(swapped, "VSS")) == sorted(chain(chains.STRING, "VSS"))


@pytest.mark.parametrize("text, end, words", [
    (chains.BRANCHED, "VSS", "not one string"),
    (chains.UNREAD, "VSS", "no length"),
    (chains.APART, "VSS", "not on the string"),
    (chains.STRING, "VDD", "no resistor segment"),
    ("", "VSS", "no resistor segment"),
])
def test_chain_refuses_what_is_not_one_string(text, end, words):
    with pytest.raises(PrimitiveError, match=words):
        chain(text, end)
