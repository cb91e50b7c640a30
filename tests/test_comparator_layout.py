import copy
import re
import sys
import tomllib
from pathlib import Path

import jinja2
import klayout.db as db
import pytest

from fiemo import audit, kit
from fiemo.primitive import PrimitiveError, pins

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from fiemo import placement  # noqa: E402
from tsense import comparator_layout  # noqa: E402

SIZES = tomllib.loads((ROOT / "tests/cases/comparator_sizes.toml").read_text())
COMPARATORS = {"hi": comparator_layout.High, "lo": comparator_layout.Low}
KINDS = tuple(COMPARATORS)
LI_WIDTH = 170              # li.1, which the kit's rule table leaves out


def rings(kind):
    return ROOT / f"designs/tsense/tsense_cmp_{kind}.audit.toml"


def changed(kind, **parts):
    sizes = copy.deepcopy(SIZES)
    for part, values in parts.items():
        sizes[f"cmp_{kind}"][part].update(values)
    return sizes


def written(kind, sizes, folder):
    layout, _top = COMPARATORS[kind].place(sizes)
    path = Path(folder) / f"tsense_cmp_{kind}.gds"
    layout.write(str(path))
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def gates(layout, name):
    """Gates of one cell and its subcells, each where poly crosses diffusion."""
    cell = layout.cell(name)
    region = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))) for layer in ("poly", "diff")}
    return (region["poly"] & region["diff"]).merged().count()


def schematic_devices(kind, sizes):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "designs/tsense"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template(f"tsense_cmp_{kind}.spice.j2").render(**sizes)
    return len(re.findall(r"^X", text, re.MULTILINE))


@pytest.fixture(scope="module", params=KINDS)
def drawn(request, tmp_path_factory):
    return request.param, written(request.param, SIZES, tmp_path_factory.mktemp(request.param))


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    kind, gds = drawn
    layout = read(gds)
    top = layout.cell(COMPARATORS[kind].name)
    found = pins(top, comparator_layout.PORTS, layers=tuple(kit.LABELS))
    assert all(found.values()), [port for port, shapes in found.items() if not shapes]


def test_layout_passes_its_audit(drawn):
    kind, gds = drawn
    result = audit.audit(gds, rings(kind))
    assert result.ok, audit.report(result)


def test_audit_lists_a_ring_for_every_transistor_cell(drawn):
    kind, gds = drawn
    layout = read(gds)
    diff = layout.layer(*kit.LAYERS["diff"])
    cells = {cell.name for cell in layout.each_cell()
             if cell.name != COMPARATORS[kind].name and not cell.shapes(diff).is_empty()}
    listed = {entry["cell"] for entry in audit.read_rings(rings(kind))[0]}
    assert listed == cells


def test_a_ring_list_naming_a_cell_that_is_not_drawn_fails(drawn, tmp_path):
    kind, gds = drawn
    extra = tmp_path / "rings.toml"
    extra.write_text(rings(kind).read_text()
                     + f'\n[[ring]]\ncell = "tsense_cmp_{kind}_spare"\ntype = "ptap"\nrail = "B"\n')
    result = audit.audit(gds, extra)
    assert not result.ok
    assert [finding.rule for finding in result.failures] == ["placed"]


OTHER_COUNTS = {
    "hi": [{"bias": {"series": 3, "fingers": 2}, "input": {"ramp": 4, "reference": 5}, "load": {"copies": 3},
            "decision": {"other": 5}, "buffer": {"copies": 1}},
           {"bias": {"series": 1, "fingers": 4}, "input": {"ramp": 10, "reference": 11}, "load": {"copies": 1},
            "decision": {"other": 1}, "buffer": {"copies": 3}}],
    "lo": [{"bias": {"fingers": 2}, "input": {"ramp": 4, "reference": 3}, "decision": {"other": 5},
            "buffer": {"copies": 1}},
           {"bias": {"fingers": 1}, "input": {"ramp": 10, "reference": 11}, "decision": {"other": 1},
            "buffer": {"copies": 3}}],
}


def row_gates(kind, c):
    """The gates of each row cell, dummies included, that the schematic's counts call for."""
    decision = 5 + c["decision"]["other"] + 2
    pair = c["input"]["ramp"] + c["input"]["reference"] + 2
    if kind == "hi":
        # the loads of both sides and the buffer mirror share one row
        return {"bias": c["bias"]["series"] + 2, "sink": 1 + c["bias"]["fingers"] + 2, "input": pair,
                "mirrors": 2 * (c["load"]["copies"] + 1) + 1 + c["buffer"]["copies"] + 2, "decision": decision}
    return {"bias": c["bias"]["fingers"] + 2, "input": pair, "decision": decision,
            "buffer": 1 + c["buffer"]["copies"] + 2}


@pytest.mark.parametrize("kind, parts", [(kind, parts) for kind in KINDS for parts in OTHER_COUNTS[kind]],
                         ids=["hi_counts", "hi_other_counts", "lo_counts", "lo_other_counts"])
def test_other_counts_are_drawn_with_their_own_gates(kind, parts, tmp_path):
    sizes = changed(kind, **parts)
    path = written(kind, sizes, tmp_path)
    layout = read(path)
    name = COMPARATORS[kind].name
    for role, count in row_gates(kind, sizes[f"cmp_{kind}"]).items():
        assert gates(layout, f"{name}_{role}") == count, role
    # one dummy at each end of every row, and every cell one row
    rows = len(COMPARATORS[kind].blocks(sizes))
    assert gates(layout, name) == schematic_devices(kind, sizes) + 2 * rows
    result = audit.audit(path, rings(kind))
    assert result.ok, audit.report(result)


@pytest.mark.parametrize("series", [1, 2, 3])
def test_the_bias_string_joins_its_fingers_in_the_diffusion(series):
    row, nets = comparator_layout.High.blocks(changed("hi", bias={"series": series}))["bias"]
    assert len(row.plan.islands) == 3
    assert sorted(row.buses) == ["NB", "PBIAS"]
    assert nets["B"] == "VDD"


@pytest.mark.parametrize("copies", [1, 2, 3, 4])
def test_each_load_diode_sits_between_its_own_copies(copies):
    sizes = changed("hi", load={"copies": copies})
    row, _nets = comparator_layout.High.blocks(sizes)["mirrors"]
    names = [finger.device for finger in row.plan.fingers if not finger.dummy]
    for side in (1, 2):
        group = [n for n, name in enumerate(names) if name.startswith((f"COPY_{side}_", f"DIODE_{side}"))]
        assert group == list(range(group[0], group[0] + copies + 1))
        diode = names.index(f"DIODE_{side}") - group[0]
        assert abs(diode - (copies - diode)) <= 1


@pytest.mark.parametrize("kind, crossing", [("hi", ("D1", "D2", "E", "O")), ("lo", ("E", "O"))])
def test_the_fast_nets_run_in_the_order_of_the_signal(kind, crossing):
    """The nets that cross the gap between the two rows under the pair meet in the same order along both."""
    comparator = COMPARATORS[kind]
    blocks = comparator.blocks(SIZES)
    for role in comparator.rows:
        row, _nets = blocks[role]
        first = {}
        for strip in row.plan.strips:
            first.setdefault(strip.net, strip.x)
        assert sorted(crossing, key=first.get) == list(crossing)


@pytest.mark.parametrize("kind", KINDS)
def test_the_pair_drain_buses_keep_a_track_between_them(kind):
    row, _nets = COMPARATORS[kind].blocks(SIZES)["input"]
    assert row.lower == [["P1"], [], ["P2"]]
    assert row.upper[0] == ["TAIL"]


@pytest.mark.parametrize("kind", KINDS)
def test_the_pair_drains_meet_gate_buses_of_the_row_under_it(kind):
    comparator = COMPARATORS[kind]
    row, _nets = comparator.blocks(SIZES)[comparator.rows[0]]
    upper = [bus for track in row.upper for bus in track]
    assert {"P1", "P2"} <= set(upper)
    assert not {"P1", "P2"} & {bus for track in row.lower for bus in track}


def test_the_low_decision_stage_has_one_bus_a_net_above_with_p2_outermost():
    row, _nets = comparator_layout.Low.blocks(SIZES)["decision"]
    assert row.upper == [["P1"], [], ["P2"]]
    assert "P1_gate" not in row.buses and "P2_gate" not in row.buses


def test_a_buffer_of_another_size_than_the_loads_fails():
    with pytest.raises(ValueError, match="shares the loads' row"):
        comparator_layout.High.place(changed("hi", buffer={"l": 2.0}))


@pytest.mark.parametrize("kind, part, key, value", [
    ("hi", "load", "copies", 0),
    ("hi", "bias", "series", 0),
    ("hi", "decision", "other", 0),
    ("lo", "decision", "other", 0),
    ("hi", "buffer", "copies", -1),
    ("lo", "buffer", "copies", -1),
    ("hi", "bias", "fingers", 1.5),
    ("lo", "bias", "fingers", 1.5),
    ("hi", "input", "ramp", "six"),
    ("lo", "input", "ramp", "six"),
    ("hi", "input", "reference", True),
    ("lo", "input", "reference", True),
])
def test_a_count_that_is_not_a_whole_number_of_at_least_one_fails(kind, part, key, value):
    sizes = changed(kind, **{part: {key: value}})
    with pytest.raises(PrimitiveError, match=rf"cmp_{kind}\.{part}\.{key} must be a whole number"):
        COMPARATORS[kind].place(sizes)


@pytest.mark.parametrize("kind", KINDS)
def test_a_missing_sizes_table_fails(kind):
    sizes = copy.deepcopy(SIZES)
    del sizes[f"cmp_{kind}"]["decision"]
    with pytest.raises(KeyError, match="decision"):
        COMPARATORS[kind].place(sizes)


@pytest.mark.parametrize("kind", KINDS)
def test_an_input_pair_with_an_odd_count_on_both_sides_fails(kind):
    with pytest.raises(PrimitiveError, match="centroid"):
        COMPARATORS[kind].place(changed(kind, input={"ramp": 5, "reference": 3}))


@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
def test_tracks_shared_with_the_nearest_column_lie_at_the_edge_toward_it(order):
    pitch, width = placement.TRACK_PITCH, 10 * placement.TRACK_PITCH
    holders = {"LEFT_NEAR": (1, 2), "LEFT_FAR": (0, 2), "OWN": (2,), "BOTH": (1, 2, 3), "RIGHT_NEAR": (2, 3),
               "RIGHT_FAR": (2, 4)}
    nets = list(holders)[::order]
    column_nets = [[net for net in nets if number in holders[net]] for number in range(5)]
    xs = placement.toward_neighbours(column_nets, 2, 0, width)
    assert xs["LEFT_NEAR"] == pitch // 2
    assert xs["LEFT_FAR"] == pitch // 2 + pitch
    assert {xs["OWN"], xs["BOTH"]} == {pitch // 2 + 2 * pitch, pitch // 2 + 3 * pitch}
    assert xs["RIGHT_NEAR"] == width - pitch // 2
    assert xs["RIGHT_FAR"] == width - pitch // 2 - pitch


@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
@pytest.mark.parametrize("gap, tracks", [(placement.BUS_SPACE, 1), (placement.BUS_SPACE - 5, 2)], ids=["room", "too_close"])
def test_buses_share_a_track_only_with_room_between_them(order, gap, tracks):
    spans = dict(list({"D1": (0, 1000), "D2": (1000 + gap, 3000)}.items())[::order])
    found = placement.shared_tracks(spans)
    assert len(found) == tracks
    assert found[0][0] == "D1"


def test_a_bus_between_two_others_takes_the_first_track_with_room():
    spans = {"A": (0, 1000), "B": (500, 4000), "C": (1500, 2000), "D": (4500, 5000)}
    assert placement.shared_tracks(spans) == [["A", "C", "D"], ["B"]]


@pytest.mark.parametrize("order", [1, -1], ids=["diode_first", "diode_second"])
@pytest.mark.parametrize("l, fits", [(0.23, True), (0.22, False)])
def test_a_diode_tie_needs_a_gate_long_enough_for_li_spacing_to_the_next_gate(l, fits, order):
    fingers = [("DIODE", "X", "X", "VSS"), ("OTHER", "X", "G", "VSS")][::order]
    row = placement.Strand("nfet_01v8", 0.42, l, fingers, "tied", rail="VSS")
    layout = db.Layout()
    layout.dbu = kit.DBU
    if fits:
        row.place(layout.create_cell("tied"))
    else:
        with pytest.raises(ValueError, match="too short"):
            row.place(layout.create_cell("tied"))


@pytest.mark.parametrize("order", [1, -1], ids=["diode_first", "diode_second"])
@pytest.mark.parametrize("l", [0.23, 0.35, 0.40, 1.0])
def test_a_diode_tie_keeps_li_width_and_spacing(l, order):
    """Past the lean at short gates and without it at long ones, the li of the row keeps li.1 and li.3."""
    fingers = [("DIODE", "X", "X", "VSS"), ("OTHER", "X", "G", "VSS")][::order]
    row = placement.Strand("nfet_01v8", 0.42, l, fingers, "tied", rail="VSS")
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("tied")
    row.place(cell)
    li = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["li"]))).merged()
    assert li.space_check(placement.rule("li.3")).is_empty()
    assert li.width_check(LI_WIDTH).is_empty()


@pytest.mark.parametrize("l, fits", [(0.52, True), (0.51, False)])
def test_a_raised_strip_needs_a_gate_long_enough_for_met1_spacing_to_the_gate_contacts(l, fits):
    row = placement.Strand("nfet_01v8", 1.0, l, [("A", "X", "G", "S"), ("B", "Y", "G", "S")], "raised", raised=["S"])
    layout = db.Layout()
    layout.dbu = kit.DBU
    if fits:
        row.place(layout.create_cell("raised"))
    else:
        with pytest.raises(ValueError, match="cannot rise"):
            row.place(layout.create_cell("raised"))


def test_tracks_that_leave_out_a_bus_fail():
    with pytest.raises(ValueError, match="name the buses"):
        placement.Strand("nfet_01v8", 0.42, 0.5, [("M", "D", "G", "VSS")], "left_out", rail="VSS",
                       tracks=([["D"]], []))


def pin(net, left, right, y):
    return net, left, right, y


@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
def test_wires_across_a_gap_take_the_levels_that_keep_them_apart(order):
    """A and B both move left going down, and B's wire along the gap passes over A's drop unless A's level is
    the higher."""
    pitch = comparator_layout.BUS_PITCH
    top, bottom = 0, -4 * pitch
    pins = [pin("A", 2000, 2500, top), pin("A", 0, 500, bottom), pin("B", 5000, 5500, top),
            pin("B", 1500, 2000, bottom)][::order]
    wires = comparator_layout.band(pins, top, bottom)
    assert wires is not None
    assert comparator_layout.clear(wires)
    level = {net: min((box for name, box in wires if name == net and box.height() == comparator_layout.WIRE),
                      key=lambda box: -box.width()).center().y for net in "AB"}
    assert level["A"] > level["B"]


def test_wires_across_a_gap_with_no_level_free_fail():
    pitch = comparator_layout.BUS_PITCH
    pins = [pin("A", 2000, 2500, 0), pin("A", 0, 500, -2 * pitch), pin("B", 5000, 5500, 0),
            pin("B", 1500, 2000, -2 * pitch)]
    assert comparator_layout.band(pins[:2], 0, -2 * pitch) is not None
    assert comparator_layout.band(pins, 0, -2 * pitch) is None


def test_overlapping_buses_across_a_gap_are_joined_straight():
    wires = comparator_layout.band([pin("A", 0, 2000, 0), pin("A", 1500, 4000, -3000)], 0, -3000)
    assert len(wires) == 1
    assert wires[0][1].width() == comparator_layout.WIRE
