import collections
import copy
import itertools
import random
import re
import sys
import tomllib
from pathlib import Path

import jinja2
import klayout.db as db
import pytest

from fiemo import audit, kit
from fiemo.geometry import nm, rule
from fiemo.kit import KitError
from fiemo.primitive import pins

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from fiemo import placement  # noqa: E402
from tsense import latch, latch_layout  # noqa: E402

RINGS = ROOT / "designs/tsense/tsense_latch.audit.toml"
CASE = tomllib.loads((ROOT / "tests/cases/latch_sizes.toml").read_text())
RANGE = tomllib.loads((ROOT / "tests/cases/latch_sizes_range.toml").read_text())
PARTS = ("nand_x", "nand_y", "q", "qb", "out")
INVERTERS = ("qb", "q", "out")


def changed(sizes, **values):
    """A copy of sizes with [latch] entries replaced, a part's entry given as {"p": w} or {"n": w}."""
    sizes = copy.deepcopy(sizes)
    for key, value in values.items():
        if isinstance(value, dict):
            sizes["latch"][key].update(value)
        else:
            sizes["latch"][key] = value
    return sizes


def widths(group):
    """The widths of latch.WIDTHS that a group of RANGE's [range] may take."""
    least, greatest = RANGE["range"][group]
    return [w for w in latch.WIDTHS if least <= w <= greatest]


def width_set(inverter_p, nand_p, nfet):
    """A copy of today's sizes with {part: w} for the inverters' pfets, the NAND pfets and every nfet."""
    sizes = copy.deepcopy(RANGE["today"])
    for part in PARTS:
        sizes["latch"][part] = {"p": (inverter_p if part in INVERTERS else nand_p)[part], "n": nfet[part]}
    return sizes


BREAKS = list(itertools.product((0, 1), repeat=len(latch_layout.PARTS) - 1))


def pattern(breaks):
    """{part: 0 or 1} for the pfets and for the nfets, in which the pfet width changes at the first and third
    place that breaks marks along the row order and the nfet width at the second and fourth."""
    order = latch_layout.PARTS
    p, n = {order[0]: 0}, {order[0]: 0}
    for number, (left, right) in enumerate(zip(order, order[1:])):
        p[right] = 1 - p[left] if breaks[number] and number % 2 == 0 else p[left]
        n[right] = 1 - n[left] if breaks[number] and number % 2 == 1 else n[left]
    return p, n


def spread():
    """(name, sizes) of width sets across the range: today's, every corner, every pattern of row breaks, and sets
    drawn at random with a fixed seed."""
    found = [("today", RANGE["today"])]
    ends = {group: (widths(group)[0], widths(group)[-1]) for group in RANGE["range"]}
    for inverter_p, nand_p, nfet in itertools.product((0, 1), repeat=3):
        found.append((f"corner_inverter_p{inverter_p}_nand_p{nand_p}_nfet{nfet}", width_set(
            {part: ends["inverter_p"][inverter_p] for part in INVERTERS},
            {part: ends["nand_p"][nand_p] for part in ("nand_x", "nand_y")},
            {part: ends["nfet"][nfet] for part in PARTS})))

    # Each break between neighbouring parts in the row order comes from the pfet and the nfet in turn. The pfets
    # take the ends of the NAND pfets' range, which lie in the inverters' range too.
    for breaks in BREAKS:
        p, n = pattern(breaks)
        found.append(("breaks_" + "".join(map(str, breaks)), width_set(
            {part: ends["nand_p"][p[part]] for part in INVERTERS},
            {part: ends["nand_p"][p[part]] for part in ("nand_x", "nand_y")},
            {part: ends["nfet"][n[part]] for part in PARTS})))

    pick = random.Random(20)
    for number in range(8):
        found.append((f"random_{number}", width_set(
            {part: pick.choice(widths("inverter_p")) for part in INVERTERS},
            {part: pick.choice(widths("nand_p")) for part in ("nand_x", "nand_y")},
            {part: pick.choice(widths("nfet")) for part in PARTS})))
    return found


SPREAD = spread()


def written(sizes, folder):
    layout, _top = latch_layout.place(sizes)
    path = Path(folder) / "tsense_latch.gds"
    layout.write(str(path))
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def drawn_gates(layout):
    """(w, l) in um of every gate of the cell, each where poly crosses diffusion."""
    cell = layout.cell(latch_layout.NAME)
    region = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))) for layer in ("poly", "diff")}
    gates = (region["poly"] & region["diff"]).merged()
    return collections.Counter((round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))
                               for box in (polygon.bbox() for polygon in gates.each()))


def schematic_gates(sizes):
    """(w, l) of every device of the rendered schematic, and of two dummies at the ends of each row."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "designs/tsense"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template("tsense_latch.spice.j2").render(**sizes)
    found = collections.Counter((float(w), float(l))
                                for w, l in re.findall(r"^X.* w=(\S+) l=(\S+)", text, re.MULTILINE))
    c = sizes["latch"]
    for kind in ("p", "n"):
        for w, _fingers in latch_layout.rows(c, kind):
            found[(w, c["l"])] += 2
    return found


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    return written(CASE, tmp_path_factory.mktemp("latch_case"))


@pytest.fixture(params=["built", "case"])
def drawn(request, built, sizes, case):
    """(GDS, sizes) of the layout that fiemo build tsense wrote, and of the case with other widths."""
    if request.param == "built":
        return built / "tsense_latch.gds", sizes
    return case, CASE


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    gds, _sizes = drawn
    layout = read(gds)
    found = pins(layout.cell(latch_layout.NAME), latch_layout.PORTS, layers=tuple(kit.LABELS))
    assert all(found.values()), [port for port, shapes in found.items() if not shapes]


def test_layout_passes_its_audit(drawn):
    gds, _sizes = drawn
    result = audit.audit(gds, RINGS)
    assert result.ok, audit.report(result)


def test_audit_lists_a_ring_for_every_transistor_cell(drawn):
    gds, _sizes = drawn
    layout = read(gds)
    diff = layout.layer(*kit.LAYERS["diff"])
    cells = {cell.name for cell in layout.each_cell()
             if cell.name != latch_layout.NAME and not cell.shapes(diff).is_empty()}
    listed = {entry["cell"] for entry in audit.read_rings(RINGS)[0]}
    assert listed == cells


def test_a_ring_list_naming_a_cell_that_is_not_drawn_fails(built, tmp_path):
    extra = tmp_path / "rings.toml"
    extra.write_text(RINGS.read_text() + '\n[[ring]]\ncell = "tsense_latch_spare"\ntype = "ptap"\nrail = "B"\n')
    result = audit.audit(built / "tsense_latch.gds", extra)
    assert not result.ok
    assert [finding.rule for finding in result.failures] == ["placed"]


def test_each_device_is_drawn_at_the_width_and_length_of_its_sizes(drawn):
    gds, sizes = drawn
    assert drawn_gates(read(gds)) == schematic_gates(sizes)


def test_the_case_breaks_both_banks_into_rows_of_one_width_at_the_same_devices():
    c = CASE["latch"]
    found = {kind: latch_layout.rows(c, kind) for kind in ("p", "n")}
    assert [w for w, _devices in found["p"]] == [0.42, 0.5, 0.42, 1.2]
    assert [w for w, _devices in found["n"]] == [0.5, 0.42, 0.5, 0.5]
    assert ([[device[0] for device in devices] for _w, devices in found["p"]]
            == [[device[0] for device in devices] for _w, devices in found["n"]])


def parts_in_rows(sizes, kind):
    return [list(dict.fromkeys(device[1] for device in devices)) for _w, devices in latch_layout.rows(sizes, kind)]


@pytest.mark.parametrize("kind", ["p", "n"])
def test_a_width_that_changes_in_one_bank_only_breaks_the_rows_of_both(kind):
    sizes = changed(RANGE["today"], out={"p": 0.5})
    sizes = changed(sizes, out={kind: 0.7})
    for bank in ("p", "n"):
        assert parts_in_rows(sizes["latch"], bank)[-2:] == [["q"], ["out"]]


@pytest.mark.parametrize("kind", ["p", "n"])
def test_parts_of_equal_widths_in_both_banks_share_a_row(kind):
    sizes = changed(RANGE["today"], out={"p": 0.5})
    assert parts_in_rows(sizes["latch"], kind) == [["qb"], ["nand_x", "nand_y"], ["q", "out"]]


@pytest.mark.parametrize("breaks", BREAKS, ids=["".join(map(str, breaks)) for breaks in BREAKS])
def test_each_pattern_of_width_changes_gives_its_rows(breaks):
    _name, sizes = next(item for item in SPREAD if item[0] == "breaks_" + "".join(map(str, breaks)))
    assert len(latch_layout.rows(sizes["latch"], "p")) == 1 + sum(breaks)


@pytest.mark.parametrize("name, sizes", SPREAD, ids=[name for name, _sizes in SPREAD])
def test_each_device_stands_at_one_x_in_both_banks(name, sizes):
    found = latch_layout.banks(sizes)
    for p, n in zip(found["p"].plans, found["n"].plans, strict=True):
        assert [(finger.device, finger.edge) for finger in p.fingers] == [(finger.device, finger.edge)
                                                                          for finger in n.fingers]
        assert p.islands == n.islands


@pytest.mark.parametrize("name, sizes", SPREAD, ids=[name for name, _sizes in SPREAD])
def test_every_width_set_of_the_range_is_drawn_with_its_audit_clean(name, sizes, tmp_path):
    path = written(sizes, tmp_path)
    result = audit.audit(path, RINGS)
    assert result.ok, audit.report(result)
    layout = read(path)
    assert drawn_gates(layout) == schematic_gates(sizes)
    found = pins(layout.cell(latch_layout.NAME), latch_layout.PORTS, layers=tuple(kit.LABELS))
    assert all(found.values()), [port for port, shapes in found.items() if not shapes]


@pytest.mark.parametrize("name, sizes", SPREAD, ids=[name for name, _sizes in SPREAD])
def test_the_trunks_stand_in_order_a_spread_or_a_pitch_apart(name, sizes):
    _layout, _top, drawn = latch_layout.assembled(sizes)
    x = {trunk.net: trunk.x for trunk in drawn["trunks"]}
    assert x["X"] - x["SETB"] >= latch_layout.SPREAD
    assert x["Y"] - x["X"] >= latch_layout.TRUNK + rule("m3.2")
    assert x["RESETB"] - x["Y"] >= latch_layout.SPREAD


def bus(left, right):
    return latch_layout.Bus("", nm(left), nm(right), 0)


def trunk_places(setb, resetb):
    """The trunks' x (um) with X's pfet drain at 5 um, Y's at 8 um, and SETB's and RESETB's gates at the x given."""
    kinds = {kind: {"SETB": bus(setb - 0.25, setb + 0.25), "RESETB": bus(resetb - 0.25, resetb + 0.25),
                    "X": bus(4.84, 5.16), "Y": bus(7.84, 8.16), "X_gate": bus(3, 6), "Y_gate": bus(6, 10)}
             for kind in ("p", "n")}
    return {trunk.net: round(trunk.x * kit.DBU, 3) for trunk in latch_layout.trunks(kinds)}


@pytest.mark.parametrize("setb, expected", [(4.0, 3.0), (2.0, 2.0)], ids=["gate_nearer", "gate_farther"])
def test_the_setb_trunk_stands_at_its_gate_or_a_spread_left_of_x_whichever_is_further_left(setb, expected):
    assert trunk_places(setb, 12.0)["SETB"] == expected


@pytest.mark.parametrize("resetb, expected", [(9.0, 10.0), (12.0, 12.0)], ids=["gate_nearer", "gate_farther"])
def test_the_resetb_trunk_stands_at_its_gate_or_a_spread_right_of_y_whichever_is_further_right(resetb, expected):
    assert trunk_places(1.0, resetb)["RESETB"] == expected


def test_another_length_is_drawn_at_that_length(tmp_path):
    sizes = changed(CASE, l=0.5)
    path = written(sizes, tmp_path)
    assert drawn_gates(read(path)) == schematic_gates(sizes)
    result = audit.audit(path, RINGS)
    assert result.ok, audit.report(result)


@pytest.mark.parametrize("values, message", [
    ({"q": {"p": 0.41}}, "outside the kit's models"),
    ({"q": {"n": 0.41}}, "outside the kit's models"),
    ({"out": {"p": "wide"}}, "must be a number"),
    ({"nand_y": {"n": None}}, "must be a number"),
    ({"l": 0.145}, "outside the kit's models"),
], ids=["pfet_width_just_under_the_least", "nfet_width_just_under_the_least", "garbled_pfet_width",
        "missing_nfet_width", "length_just_under_the_least"])
def test_a_size_that_the_kit_does_not_model_fails(values, message):
    with pytest.raises(KitError, match=message):
        latch_layout.place(changed(CASE, **values))


@pytest.mark.parametrize("part", PARTS)
def test_a_missing_part_of_the_sizes_fails(part):
    sizes = copy.deepcopy(CASE)
    del sizes["latch"][part]
    with pytest.raises(KeyError, match=part):
        latch_layout.place(sizes)


def test_a_missing_sizes_table_fails():
    with pytest.raises(KeyError, match="latch"):
        latch_layout.place({})


@pytest.mark.parametrize("order", [1, -1], ids=["stack_first", "stack_last"])
def test_a_nand_stack_broken_apart_in_its_row_fails(order):
    fingers = [("X_INPUT", "NX", "SETB", "VSS"), ("QB", "QB", "X", "VSS"), ("X_HOLD", "X", "Y", "NX")][::order]
    row = placement.Strand("nfet_01v8", 0.42, 0.15, fingers, "broken", rail="VSS", internal=latch_layout.INTERNAL)
    with pytest.raises(ValueError, match="broken: NX must be one strip between its two fingers"):
        latch_layout.shared(row.name, row.plan)


def test_a_nand_stack_in_one_piece_passes():
    fingers = [("X_INPUT", "NX", "SETB", "VSS"), ("X_HOLD", "X", "Y", "NX")]
    row = placement.Strand("nfet_01v8", 0.42, 0.15, fingers, "whole", rail="VSS", internal=latch_layout.INTERNAL)
    latch_layout.shared(row.name, row.plan)
