import json
import re

import klayout.db as db
import pytest

from fiemo import cli, kit
from fiemo.caparray import CapArray, arrange, gradient_figure, group_sizes, parse_split, shapes
from fiemo.primitive import PrimitiveError

README = dict(dev="cap_mim_m3_1", units=8, split="1:1", shield="met2", dummies=1)
MODEL = "sky130_fd_pr__cap_mim_m3_1"
NM = round(1 / kit.DBU)


def layer(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.LAYERS[name])))


def drawn(**change):
    """The array, its cell and its pins; the cell keeps its layout alive."""
    array = CapArray(**{**README, **change})
    layout, cell, pins = array.layout()
    cell.owner = layout
    return array, cell, pins


@pytest.mark.parametrize("text, groups", [("1", (1,)), ("1:1", (1, 1)), (" 1 : 3 ", (1, 3)), ("2:1", (2, 1))])
def test_split_gives_the_units_of_each_group(text, groups):
    assert parse_split(text) == groups


def test_split_sets_group_sizes():
    assert group_sizes(8, "1:1") == (4, 4)
    assert group_sizes(8, "1:3") == (2, 6)
    assert group_sizes(16, "1") == (16,)


@pytest.mark.parametrize("change, error, words", [
    ({"dev": "nokit"}, kit.KitError, "cap_mim_m3_1"),
    ({"unit": 0.995}, kit.KitError, "capm"),        # one grid step under capm.1
    ({"unit": 20.005}, kit.KitError, "capm"),       # one grid step over the 20 um side
    ({"unit": 5.0001}, kit.KitError, "grid"),
    ({"unit": "5"}, kit.KitError, "unit"),
    ({"split": "1:1:1"}, PrimitiveError, "two groups"),
    ({"split": "1-1"}, PrimitiveError, "split"),
    ({"split": "0:1"}, PrimitiveError, "split"),
    ({"split": "1:"}, PrimitiveError, "split"),
    ({"split": "1.5:1"}, PrimitiveError, "split"),
    ({"split": ""}, PrimitiveError, "split"),
    ({"units": 7}, PrimitiveError, "divide"),
    ({"units": 8, "split": "1:2"}, PrimitiveError, "divide"),
    ({"units": 6}, PrimitiveError, "centroid"),     # 3 and 3
    ({"units": 8, "split": "3:5"}, PrimitiveError, "centroid"),
    ({"units": 0}, PrimitiveError, "units"),
    ({"units": True}, PrimitiveError, "units"),
    ({"dummies": -1}, PrimitiveError, "dummies"),
    ({"shield": "met3"}, PrimitiveError, "collides"),
    ({"shield": "met4"}, PrimitiveError, "collides"),
    ({"shield": "poly"}, PrimitiveError, "shield"),
    ({"name": "cap array"}, PrimitiveError, "name"),
])
def test_bad_parameters_are_refused_and_write_nothing(tmp_path, change, error, words):
    folder = tmp_path / "caparray"
    with pytest.raises(error, match=words):
        CapArray(**{**README, **change}).write(folder)
    assert not folder.exists()
    assert list(tmp_path.iterdir()) == []


def test_units_at_the_capm_limits_are_drawn():
    for side in (1.0, 20.0):
        array, cell, _pins = drawn(unit=side, units=4, split="1")
        sides = {(shape.bbox().width(), shape.bbox().height()) for shape in layer(cell, "capm").each()}
        assert sides == {(round(side * NM), round(side * NM))}


def test_shapes_take_the_squarest_first():
    assert shapes(12) == [(3, 4), (2, 6), (1, 12)]
    assert shapes(16)[0] == (4, 4)
    assert shapes(7) == [(1, 7)]


def test_equal_groups_alternate_rows_so_a_half_turn_exchanges_them():
    for sizes in ((4, 4), (8, 8)):
        grid = arrange(sizes)
        rows, columns = len(grid), len(grid[0])
        for row in range(rows):
            for place in range(columns):
                assert grid[rows - 1 - row][columns - 1 - place] == 3 - grid[row][place]
    assert arrange((4, 4)) == [[1, 2, 2, 1], [2, 1, 1, 2]]


@pytest.mark.parametrize("units, split", [(8, "1:1"), (16, "1:1"), (4, "1:1"), (12, "1:1"), (8, "1:3"), (8, "3:1"),
                                          (12, "1:2"), (12, "2:1"), (9, "1:2"), (15, "2:3"), (10, "1:4"), (16, "1")])
def test_every_group_has_its_centroid_at_the_centre(units, split):
    grid = arrange(group_sizes(units, split))
    rows, columns = len(grid), len(grid[0])
    for group in {value for row in grid for value in row}:
        places = [(row, place) for row in range(rows) for place in range(columns) if grid[row][place] == group]
        assert sum(row for row, _ in places) * 2 == (rows - 1) * len(places)
        assert sum(place for _, place in places) * 2 == (columns - 1) * len(places)


def test_unequal_groups_place_alike_in_both_orders():
    # The rarer group is the one spread first, whichever side of the split it is on.
    for sizes in ((2, 6), (4, 8)):
        forward, backward = arrange(sizes), arrange(sizes[::-1])
        assert backward == [[3 - group for group in row] for row in forward]
        counts = [sum(row.count(group) for row in forward) for group in (1, 2)]
        assert counts == list(sizes)


def test_fragment_has_one_line_a_unit_with_the_top_plate_first():
    text = CapArray(**README).fragment()
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == ".subckt caparray TOP1 BOTTOM1 TOP2 BOTTOM2 SHIELD" and lines[-1] == ".ends"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 24                    # 2 x 4 active in a 4 x 6 grid
    assert all(words[3:] == [MODEL, "w=5", "l=5"] for words in devices)
    assert sum(words[1:3] == ["TOP1", "BOTTOM1"] for words in devices) == 4
    assert sum(words[1:3] == ["TOP2", "BOTTOM2"] for words in devices) == 4
    assert sum(words[1:3] == ["SHIELD", "SHIELD"] for words in devices) == 16
    assert len({words[0] for words in devices}) == 24
    assert not re.search(r"\bm\s*=", text)


def test_fragment_of_one_group_without_dummies():
    array = CapArray(units=4, split="1", unit=2.5, dummies=0, name="timing")
    lines = array.fragment().splitlines()
    assert array.ports == ("TOP1", "BOTTOM1", "SHIELD")
    assert lines[1] == ".subckt timing TOP1 BOTTOM1 SHIELD"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [words[1:] for words in devices] == [["TOP1", "BOTTOM1", MODEL, "w=2.5", "l=2.5"]] * 4


@pytest.mark.parametrize("change, ports, shield", [
    ({}, ("TOP1", "BOTTOM1", "TOP2", "BOTTOM2", "SHIELD"), "met2"),
    ({"units": 9, "split": "1", "shield": "met1"}, ("TOP1", "BOTTOM1", "SHIELD"), "met1"),
    ({"dummies": 0}, ("TOP1", "BOTTOM1", "TOP2", "BOTTOM2", "SHIELD"), "met2"),
])
def test_place_returns_pins_on_metal(change, ports, shield):
    array, _cell, pins = drawn(**change)
    assert array.ports == ports and set(pins) == set(ports)
    expected = {"TOP": "met4", "BOTTOM": "met3", "SHIELD": shield}
    for port, found in pins.items():
        assert found, port
        assert {layer for layer, _box in found} == {expected[port.rstrip("12")]}, port


def nets(cell):
    """Connectivity of the drawn array, with via3 on capm joining the top plate and elsewhere the met3."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_polygon_layer(layout.layer(*kit.LAYERS[name]), name)
               for name in ("met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")}
    top_cut = regions["via3"] & regions["capm"]
    plate_cut = regions["via3"] - regions["capm"]
    l2n.register(top_cut, "top_cut")
    l2n.register(plate_cut, "plate_cut")
    for name in regions:
        if name not in ("via3",):
            l2n.connect(regions[name])
    for lower, cut, upper in (("met1", "via", "met2"), ("met2", "via2", "met3")):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.connect(top_cut)
    l2n.connect(plate_cut)
    l2n.connect(regions["capm"], top_cut)
    l2n.connect(top_cut, regions["met4"])
    l2n.connect(regions["met3"], plate_cut)
    l2n.connect(plate_cut, regions["met4"])
    l2n.extract_netlist()

    def probe(name, x, y):
        net = l2n.probe_net(regions[name], db.Point(x, y))
        assert net is not None, f"nothing on {name} at {x} {y}"
        return net.cluster_id

    return probe


@pytest.mark.parametrize("change", [{}, {"units": 16, "split": "1", "dummies": 2, "shield": "met1"},
                                    {"units": 8, "split": "1:3", "unit": 1.0}])
def test_every_plate_reaches_its_port_and_every_dummy_the_shield(change):
    array, cell, pins = drawn(**change)
    probe = nets(cell)
    ports = {port: probe(layer, box.center().x, box.center().y) for port, [(layer, box), *_] in pins.items()}
    assert len(set(ports.values())) == len(ports), "two ports share a net"
    dummies = 0
    for row, place, group in array.places():
        left, bottom, right, top = array.box(row, place)
        x, y = (left + right) // 2, (bottom + top) // 2
        top_plate = probe("capm", x, y)
        bottom_plate = probe("met3", left - 70, y)     # in the plate's margin round the capm
        if group:
            assert (top_plate, bottom_plate) == (ports[f"TOP{group}"], ports[f"BOTTOM{group}"]), (row, place)
        else:
            dummies += 1
            assert top_plate == bottom_plate == ports["SHIELD"], (row, place)
    assert dummies == len(array.fragment().split("SHIELD SHIELD")) - 1


def test_half_turn_maps_the_readme_array_onto_itself():
    _array, cell, _pins = drawn()
    capm = layer(cell, "capm").bbox()
    turn = db.Trans(2, False, capm.left + capm.right, capm.bottom + capm.top)
    for name in ("capm", "met2", "via2", "met3", "via3", "met4"):
        shapes_on = layer(cell, name)
        assert (shapes_on.transformed(turn) ^ shapes_on).is_empty(), name


def test_shield_lies_under_the_whole_array():
    for change in ({}, {"shield": "met1", "dummies": 2}):
        _array, cell, _pins = drawn(**change)
        plane = layer(cell, change.get("shield", "met2")).merged()
        assert plane.count() == 1
        for name in ("capm", "met3", "met4"):
            assert (layer(cell, name) - plane).is_empty(), name


def test_gradient_of_the_readme_array_is_zero():
    figure = CapArray(**README).gradient()
    assert figure["pattern"] == ["2112", "1221"]
    assert figure["centroid_1_um"] == [0, 0] and figure["centroid_2_um"] == [0, 0]
    for key in ("offset_x_um", "offset_y_um", "ratio_error_x_pct", "ratio_error_y_pct"):
        assert figure[key] == 0, key


def test_gradient_of_one_group_gives_no_ratio():
    figure = CapArray(units=16, split="1").gradient()
    assert figure["ratio_error_x_pct"] is None and figure["ratio_error_y_pct"] is None
    assert "one group" in figure["note"]


def test_gradient_matches_hand_calculation_off_the_centroid():
    # Group 1 at x = -3 um scales by 1 + 0.001 * 3, group 2 at x = +3 um by 1 - 0.001 * 3, so C1 / C2 errs by
    # 1.003 / 0.997 - 1 = 0.6018054 %. In y, group 1 sits at 0.5 um and group 2 at -1 um:
    # 0.9995 / 1.001 - 1 = -0.1498501 %.
    places = {1: [(-3.0, 0.0), (-3.0, 1.0)], 2: [(3.0, -1.0), (3.0, -1.0), (3.0, -1.0)]}
    figure = gradient_figure(places)
    assert figure["centroid_1_um"] == [-3.0, 0.5] and figure["centroid_2_um"] == [3.0, -1.0]
    assert figure["offset_x_um"] == pytest.approx(-6.0) and figure["offset_y_um"] == pytest.approx(1.5)
    assert figure["ratio_error_x_pct"] == pytest.approx(0.6018054, abs=1e-7)
    assert figure["ratio_error_y_pct"] == pytest.approx(-0.1498501, abs=1e-7)


def test_gradient_errs_the_other_way_when_the_groups_change_places():
    places = {1: [(2.0, 0.0)], 2: [(-2.0, 0.0)]}
    swapped = {1: places[2], 2: places[1]}
    assert gradient_figure(places)["ratio_error_x_pct"] == pytest.approx(-0.3992016, abs=1e-7)
    assert gradient_figure(swapped)["ratio_error_x_pct"] == pytest.approx(0.4008016, abs=1e-7)


def test_write_gives_the_three_files(tmp_path):
    paths = CapArray(**README).write(tmp_path)
    assert set(paths) == {"gds", "spice", "gradient"}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["caparray.gds", "caparray.spice", "gradient.json"]
    assert json.loads(paths["gradient"].read_text())["ratio_error_x_pct"] == 0
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    assert layout.top_cell().name == "caparray"


README_ARGS = ["--dev", "cap_mim_m3_1", "--units", "8", "--split", "1:1", "--shield", "met2"]


def test_command_writes_the_five_files(tmp_path, capsys):
    assert cli.main(["caparray", *README_ARGS, "--out", str(tmp_path)]) == 0
    folder = tmp_path / "caparray"
    assert sorted(path.name for path in folder.iterdir()) == ["audit.toml", "audit.txt", "caparray.gds", "caparray.spice",
                                                               "gradient.json"]
    assert (folder / "audit.txt").read_text().startswith("AUDIT PASS")
    assert json.loads((folder / "gradient.json").read_text())["ratio_error_y_pct"] == 0
    assert "AUDIT PASS" in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    ["--dev", "nokit"],
    ["--units", "7"],
    ["--split", "1:1:1"],
    ["--shield", "met3"],
    ["--unit", "0.5"],
])
def test_command_refuses_and_writes_nothing(tmp_path, capsys, change):
    assert cli.main(["caparray", *README_ARGS, *change, "--out", str(tmp_path)]) != 0
    assert list(tmp_path.iterdir()) == []
    assert "error" in capsys.readouterr().err
