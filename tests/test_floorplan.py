import importlib.util
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cases import floorplan as case
from fiemo import kit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import build, floorplan  # noqa: E402
from tsense.floorplan import FloorplanError, Tracks  # noqa: E402

CELLS = case.CELLS


def read(tmp_path, table):
    return floorplan.read(case.write(table, tmp_path / "floorplan.toml"), CELLS)


def fails(tmp_path, table, *words):
    with pytest.raises(FloorplanError) as error:
        read(tmp_path, table)
    for word in words:
        assert word in str(error.value)
    return str(error.value)


def placed(tmp_path, table):
    """Check a table against the small cells of the case."""
    return floorplan.check_drawn(read(tmp_path, table), case.draw(tmp_path / "gds"))


def test_valid_table_passes(tmp_path):
    plan = read(tmp_path, case.valid())
    assert [placement.name for placement in plan.cells] == list(CELLS)
    assert plan.box == db.Box(0, 0, 95000, 11000)
    assert placed(tmp_path, case.valid())["tsense_ptat"] == db.Box(500, 500, 20500, 10500)


def test_builds_cells_are_the_case_cells():
    assert set(build.CELLS) == set(CELLS)


def test_cell_missing_fails(tmp_path):
    table = case.valid()
    table["cell"] = [entry for entry in table["cell"] if entry["name"] != "tsense_ref"]
    fails(tmp_path, case.fit(table), "cell tsense_ref is missing")


def test_cell_placed_twice_fails(tmp_path):
    table = case.valid()
    table["cell"].append(dict(table["cell"][2]))
    fails(tmp_path, table, "cell tsense_cap is placed twice")


def test_name_that_is_not_a_cell_fails(tmp_path):
    table = case.valid()
    table["cell"].append(dict(table["cell"][2], name="tsense_adc"))
    fails(tmp_path, table, "cell tsense_adc is not a cell of tsense")


def test_cell_box_outside_the_converter_box_fails(tmp_path):
    table = case.valid()
    table["box"][3] = 10.5
    fails(tmp_path, table, "cell tsense_ptat box", "outside the converter box")


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_boxes_fail_in_either_order(tmp_path, order):
    table = case.changed(case.valid(), "cell", "tsense_vtoi", box=[20.999, 0.0, 42.0, 9.0])
    table["cell"] = table["cell"][::order]
    message = fails(tmp_path, table, "overlaps")
    assert "cell tsense_ptat" in message and "cell tsense_vtoi" in message


def test_touching_boxes_pass(tmp_path):
    table = case.valid()
    assert table["cell"][0]["box"][2] == table["cell"][1]["box"][0]
    read(tmp_path, table)


@pytest.mark.parametrize("key, entry, words", [
    ("origin", "0.5, 0.5", "origin: must be a list of 2 numbers"),
    ("origin", [0.5, True], "is not a number"),
    ("origin", [0.5, 0.502], "not on the 0.005 um grid"),
    ("orientation", "R45", "orientation 'R45' is not one of"),
    ("orientation", "mx", "orientation 'mx' is not one of"),
    ("orientation", ["R0"], "orientation ['R0'] is not one of"),
    ("box", [21.0, 0.0, 21.0, 11.0], "x1 must exceed x0"),
    ("box", [21.0, 0.0, 20.0, 11.0], "x1 must exceed x0"),
    ("box", [0.0, 11.0, 21.0, 11.0], "y1 must exceed y0"),
    ("box", [0.0, 0.0, 21.0], "box: must be a list of 4 numbers"),
    ("box", [0.0, 0.0, 21.0, 11.0005], "not a whole number of nm"),
    ("colour", "red", "cell tsense_ptat has unknown keys colour"),
])
def test_garbled_cell_entry_fails(tmp_path, key, entry, words):
    fails(tmp_path, case.changed(case.valid(), "cell", "tsense_ptat", **{key: entry}), "tsense_ptat", words)


def test_cell_entry_without_a_key_fails(tmp_path):
    table = case.valid()
    del table["cell"][0]["orientation"]
    fails(tmp_path, table, "cell tsense_ptat lacks orientation")


def test_cell_entry_without_a_name_fails(tmp_path):
    table = case.valid()
    del table["cell"][3]["name"]
    fails(tmp_path, table, "cell entry 4 has no name")


def test_net_missing_fails(tmp_path):
    table = case.valid()
    table["net"] = [net for net in table["net"] if net["name"] != "QB"]
    fails(tmp_path, table, "net QB is missing")


def test_net_twice_fails(tmp_path):
    table = case.valid()
    table["net"].append(dict(table["net"][4]))
    fails(tmp_path, table, "net IOUT is listed twice")


@pytest.mark.parametrize("values, words", [
    ({"name": "VREF"}, "net VREF is not a net of tsense"),
    ({"layer": "met3"}, "net VPTAT layer 'met3' is not one of met4, met5"),
    ({"layer": ["met4"]}, "net VPTAT layer ['met4'] is not one of met4, met5"),
    ({"leaves": {"tsense_ptat": "top", "tsense_vtoi": "up"}}, "net VPTAT leaves tsense_vtoi by side 'up'"),
    ({"leaves": {"tsense_ptat": "top", "tsense_adc": "top"}}, "net VPTAT leaves tsense_adc, which is not a cell"),
    ({"leaves": {"tsense_ptat": "top"}}, "net VPTAT joins tsense_vtoi, which its leaves do not name"),
    ({"leaves": {"tsense_ptat": "top", "tsense_vtoi": "top", "tsense_cap": "top"}},
     "net VPTAT leaves tsense_cap, which the net does not join"),
    ({"leaves": ["tsense_ptat", "tsense_vtoi"]}, "net VPTAT leaves must be an inline table"),
    ({"over": ["tsense_adc"]}, "net VPTAT is over tsense_adc, which is not a cell"),
    ({"over": ["tsense_cap", "tsense_cap"]}, "net VPTAT names tsense_cap twice"),
    ({"over": "tsense_cap"}, "net VPTAT over must be a list"),
    ({"via": "via4"}, "net VPTAT has unknown keys via"),
])
def test_garbled_net_fails(tmp_path, values, words):
    fails(tmp_path, case.changed(case.valid(), "net", "VPTAT", **values), words)


def test_supply_must_leave_every_cell(tmp_path):
    table = case.valid()
    del table["net"][0]["leaves"]["tsense_latch"]
    fails(tmp_path, table, "net VDD joins tsense_latch")


def test_unknown_table_and_missing_converter_box_fail(tmp_path):
    table = case.valid()
    table["title"] = "tsense"
    fails(tmp_path, table, "unknown keys title")
    table = case.valid()
    del table["box"]
    fails(tmp_path, table, "has no converter box")


@pytest.mark.parametrize("side", range(4))
def test_converter_box_one_um_beyond_the_union_passes_and_one_nm_more_fails(tmp_path, side):
    table = case.valid()
    outward = -1 if side < 2 else 1
    table["box"][side] += outward * 1.0
    read(tmp_path, table)
    table["box"][side] += outward * 0.001
    fails(tmp_path, table, "converter box", "exceeds the union of the boxes")


def test_missing_and_garbled_table_fails(tmp_path):
    with pytest.raises(FloorplanError, match="cannot read the placement table"):
        floorplan.read(tmp_path / "none.toml", CELLS)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(case.write(case.valid(), tmp_path / "valid.toml").read_text() + "\n[[cell]\n")
    with pytest.raises(FloorplanError, match="is not TOML"):
        floorplan.read(garbled, CELLS)
    binary = tmp_path / "binary.toml"
    binary.write_bytes(b"box = [0, 0, 1, 1]\n\xff\xfe\n")
    with pytest.raises(FloorplanError, match="is not TOML"):
        floorplan.read(binary, CELLS)
    entry = tmp_path / "entry.toml"
    entry.write_text('box = [0, 0, 1, 1]\ncell = [1, 2]\n')
    with pytest.raises(FloorplanError, match="cell entry 1 must be a table"):
        floorplan.read(entry, CELLS)


@pytest.mark.parametrize("side", range(4))
def test_table_box_at_the_drawn_cell_passes_and_one_nm_inside_fails(tmp_path, side):
    table = case.valid()
    box = table["cell"][0]["box"]
    box[:] = [0.5, 0.5, 20.5, 10.5]
    placed(tmp_path, table)
    box[side] += 0.001 if side < 2 else -0.001
    with pytest.raises(FloorplanError, match="cell tsense_ptat as drawn.*does not fit its table box"):
        placed(tmp_path, table)


@pytest.mark.parametrize("side", range(4))
def test_table_box_one_um_beyond_the_drawn_cell_passes_and_one_nm_more_fails(tmp_path, side):
    # tsense_ref moved 2 um clear of tsense_latch, so that its box can grow on every side
    table = case.changed(case.valid(), "cell", "tsense_ref", origin=[86.5, 0.5])
    box = table["cell"][-1]["box"]
    box[:] = [86.5, 0.5, 96.5, 6.5]
    box[side] += -1.0 if side < 2 else 1.0
    placed(tmp_path, case.fit(table))
    box[side] += -0.001 if side < 2 else 0.001
    with pytest.raises(FloorplanError, match="cell tsense_ref table box.*exceeds the drawn cell"):
        placed(tmp_path, case.fit(table))


@pytest.mark.parametrize("orientation, origin, box, other", [
    ("R90", [82.5, 0.5], [79.0, 0.0, 83.0, 5.0], "R270"),
    ("R180", [83.5, 3.5], [79.0, 0.0, 84.0, 4.0], "MX"),
    ("R270", [79.5, 4.5], [79.0, 0.0, 83.0, 5.0], "R90"),
    ("MX", [79.5, 3.5], [79.0, 0.0, 84.0, 4.0], "R180"),
    ("MY", [83.5, 0.5], [79.0, 0.0, 84.0, 4.0], "R0"),
])
def test_orientation_moves_the_drawn_cell(tmp_path, orientation, origin, box, other):
    # a latch of 4 by 3 um, so that each orientation lands it in a place of its own
    folder = case.draw(tmp_path / "gds", dict(case.SIZES, tsense_latch=(4, 3)))
    table = case.changed(case.valid(), "cell", "tsense_latch", orientation=orientation, origin=origin, box=box)
    floorplan.check_drawn(read(tmp_path, case.fit(table)), folder)
    table = case.changed(table, "cell", "tsense_latch", orientation=other)
    with pytest.raises(FloorplanError, match="cell tsense_latch as drawn"):
        floorplan.check_drawn(read(tmp_path, case.fit(table)), folder)


def test_missing_or_foreign_gds_fails(tmp_path):
    plan = read(tmp_path, case.valid())
    folder = case.draw(tmp_path / "gds")
    (folder / "tsense_cap.gds").unlink()
    with pytest.raises(FloorplanError, match="cell tsense_cap: .*tsense_cap.gds does not exist"):
        floorplan.check_drawn(plan, folder)
    case.draw(folder, {"tsense_adc": (10, 10)})
    (folder / "tsense_adc.gds").rename(folder / "tsense_cap.gds")
    with pytest.raises(FloorplanError, match="holds no cell named tsense_cap"):
        floorplan.check_drawn(plan, folder)
    (folder / "tsense_cap.gds").write_text("not a layout\n")
    with pytest.raises(FloorplanError, match="cannot read"):
        floorplan.check_drawn(plan, folder)


def wire(layer, box, purpose=None):
    def draw(cell, _name):
        spec = kit.PINS[layer] if purpose == "pin" else kit.LAYERS[layer]
        cell.shapes(cell.layout().layer(*spec)).insert(db.Box(*(case.nm(value) for value in box)))
    return draw


def tracks(tmp_path, shapes=None, layer="met4"):
    """Tracks of a 10 by 5 um cell."""
    folder = case.draw(tmp_path / "gds", {"tsense_ptat": (10, 5)}, shapes)
    return floorplan.blockages(folder, ["tsense_ptat"])["tsense_ptat"][layer]


def test_cell_without_met4_has_every_track_free(tmp_path):
    assert tracks(tmp_path) == Tracks(7, 7, 16, 16)
    assert tracks(tmp_path, layer="met5") == Tracks(1, 1, 2, 2)


def test_horizontal_met4_wire_blocks_its_tracks_and_every_vertical_one(tmp_path):
    assert tracks(tmp_path, wire("met4", (0, 2.0, 10, 2.3))) == Tracks(5, 7, 0, 16)


def test_vertical_met4_wire_blocks_its_tracks_and_every_horizontal_one(tmp_path):
    assert tracks(tmp_path, wire("met4", (3.0, 0, 3.3, 5))) == Tracks(0, 7, 14, 16)


def test_shape_at_a_bands_edge_leaves_it_free_and_one_nm_inside_blocks_it(tmp_path):
    assert tracks(tmp_path, wire("met4", (4, 0.9, 4.3, 1.2))).horizontal == 6
    assert tracks(tmp_path, wire("met4", (4, 0.899, 4.3, 1.2))).horizontal == 5


def test_met4_pin_and_subcell_shapes_block(tmp_path):
    assert tracks(tmp_path, wire("met4", (0, 2.0, 10, 2.3), "pin")) == Tracks(5, 7, 0, 16)

    def inside(cell, _name):
        layout = cell.layout()
        child = layout.create_cell("strap")
        child.shapes(layout.layer(*kit.LAYERS["met4"])).insert(db.Box(0, 0, 5000, 300))
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, db.Vector(3300, 0))))
    assert tracks(tmp_path, inside) == Tracks(0, 7, 14, 16)


def test_met5_wire_blocks_met5_tracks_only(tmp_path):
    assert tracks(tmp_path, wire("met5", (0, 0, 1.6, 5)), "met5") == Tracks(0, 1, 1, 2)
    assert tracks(tmp_path, wire("met5", (0, 0, 1.6, 5)), "met4") == Tracks(7, 7, 16, 16)


def free(horizontal, vertical):
    """Blockages with every cell wide open but tsense_cmp_hi's met4."""
    found = {cell: {layer: Tracks(50, 50, 50, 50) for layer in floorplan.ROUTING} for cell in CELLS}
    found["tsense_cmp_hi"]["met4"] = Tracks(horizontal, 60, vertical, 60)
    return found


def over(table, count, cell="tsense_cmp_hi"):
    """The table with its first count met4 nets over cell."""
    nets = [net for net in table["net"] if net["layer"] == "met4"]
    for net in nets[:count]:
        net["over"] = [cell]
    return table


@pytest.mark.parametrize("horizontal, vertical", [(2, 3), (3, 2)])
def test_nets_at_the_smaller_track_count_fit_and_one_more_fails(tmp_path, horizontal, vertical):
    floorplan.check_fit(read(tmp_path, over(case.valid(), 2)), free(horizontal, vertical))
    with pytest.raises(FloorplanError) as error:
        floorplan.check_fit(read(tmp_path, over(case.valid(), 3)), free(horizontal, vertical))
    assert "nets VPTAT, PBIAS, IOUT on met4 are over cell tsense_cmp_hi, which has 2 free met4 tracks" in str(error.value)


def test_met4_net_over_a_cell_without_a_free_met4_track_fails(tmp_path):
    with pytest.raises(FloorplanError, match="net VPTAT on met4 is over cell tsense_cmp_hi, which has no free met4"):
        floorplan.check_fit(read(tmp_path, over(case.valid(), 1)), free(0, 0))
    with pytest.raises(FloorplanError, match="net VPTAT on met4 is over cell tsense_cmp_hi, which has 0 free met4 tracks"):
        floorplan.check_fit(read(tmp_path, over(case.valid(), 1)), free(4, 0))


def test_met5_nets_do_not_count_against_met4_tracks(tmp_path):
    table = case.valid()
    for net in table["net"]:
        net["over"] = ["tsense_cmp_hi"] if net["layer"] == "met5" else []
    floorplan.check_fit(read(tmp_path, table), free(0, 0))


def channel(table, box, nets):
    table.setdefault("channel", []).append({"name": "east", "box": box, "nets": nets})
    return case.fit(table)


def test_channel_holds_the_nets_that_do_not_fit(tmp_path):
    table = channel(over(case.valid(), 3), [95.0, 0.0, 97.0, 11.0], ["IOUT"])
    floorplan.check_fit(read(tmp_path, table), free(2, 2))
    table = channel(over(case.valid(), 3), [95.0, 0.0, 97.0, 11.0], ["REFH"])
    with pytest.raises(FloorplanError, match="nets VPTAT, PBIAS, IOUT"):
        floorplan.check_fit(read(tmp_path, table), free(2, 2))


def test_channel_counts_in_the_converter_box(tmp_path):
    table = channel(case.valid(), [95.0, 0.0, 97.0, 11.0], ["CT"])
    assert read(tmp_path, table).box == db.Box(0, 0, 97000, 11000)
    table["box"] = [0.0, 0.0, 95.0, 11.0]
    fails(tmp_path, table, "channel east box", "outside the converter box")


@pytest.mark.parametrize("values, words", [
    ({"box": [94.999, 0.0, 97.0, 11.0]}, "overlaps"),
    ({"nets": ["VREF"]}, "channel east holds 'VREF', which is not a net"),
    ({"nets": [["CT"]]}, "channel east holds ['CT'], which is not a net"),
    ({"nets": []}, "channel east nets must be a list"),
    ({"nets": ["CT", "CT"]}, "channel east names net CT twice"),
    ({"width": 2.0}, "channel east has unknown keys width"),
])
def test_garbled_or_overlapping_channel_fails(tmp_path, values, words):
    table = channel(case.valid(), [95.0, 0.0, 97.0, 11.0], ["CT"])
    table["channel"][0].update(values)
    fails(tmp_path, case.fit(table), words)


def test_check_writes_the_blockages_then_fails_on_a_bad_table(tmp_path):
    folder = case.draw(tmp_path / "gds")
    report = tmp_path / "blockages.toml"
    path = case.write(case.valid(), tmp_path / "floorplan.toml")
    assert floorplan.check(path, folder, report, CELLS) == report
    lines = report.read_text().splitlines()
    assert lines[0].startswith("# Generated by designs/tsense/floorplan.py")
    assert tomllib.loads(report.read_text())["tsense_ptat"]["met4"] == {
        "horizontal": 16, "horizontal_total": 16, "vertical": 32, "vertical_total": 32}
    case.write(case.changed(case.valid(), "cell", "tsense_ptat", name="tsense_nothing"), path)
    report.unlink()
    with pytest.raises(FloorplanError, match="tsense_nothing"):
        floorplan.check(path, folder, report, CELLS)
    assert report.is_file()


def test_check_leaves_the_drawn_cells_to_check_drawn(tmp_path):
    # a planted fault that widens a device must still build
    folder = case.draw(tmp_path / "gds")
    path = case.write(case.changed(case.valid(), "cell", "tsense_ptat", orientation="R90"), tmp_path / "floorplan.toml")
    floorplan.check(path, folder, tmp_path / "blockages.toml", CELLS)
    with pytest.raises(FloorplanError, match="cell tsense_ptat"):
        floorplan.check_drawn(floorplan.read(path, CELLS), folder)


def test_committed_table_holds_the_drawn_cells(built, tmp_path):
    table = ROOT / "designs/tsense/floorplan.toml"
    report = floorplan.check(table, built, tmp_path / "blockages.toml", build.CELLS)
    assert set(tomllib.loads(report.read_text())) == set(build.CELLS)
    floorplan.check_drawn(floorplan.read(table, build.CELLS), built)


def study():
    spec = importlib.util.spec_from_file_location("floorplan_study", ROOT / "study/floorplan.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_study_lists_the_drawn_and_table_areas(tmp_path):
    folder = case.draw(tmp_path / "gds")
    table = case.write(case.valid(), tmp_path / "floorplan.toml")
    picture = tmp_path / "doc/floorplan.png"
    picture.parent.mkdir()
    assert study().main([str(tmp_path / "study"), str(picture), "--cells", str(folder), "--table", str(table)]) == 0
    assert picture.stat().st_size > 0 and (tmp_path / "study/floorplan.gds").is_file()
    lines = picture.with_suffix(".txt").read_text().splitlines()
    assert lines[0].startswith("Generated by study/floorplan.py")
    assert "| tsense_ptat | R0 | 200.0 | 231.0 | [0, 0, 21, 11] |" in lines
    assert "| tsense_latch | R0 | 16.0 | 25.0 | [79, 0, 84, 5] |" in lines
    assert "| all cells | | 668.0 | 812.0 | |" in lines
    assert lines[-1] == "The converter box is [0, 0, 95, 11] um, 95 by 11 um, 1,045.0 um2."


def test_study_without_a_cells_gds_fails(tmp_path, capsys):
    folder = case.draw(tmp_path / "gds")
    (folder / "tsense_cmp_lo.gds").unlink()
    table = case.write(case.valid(), tmp_path / "floorplan.toml")
    picture = tmp_path / "floorplan.png"
    assert study().main([str(tmp_path / "study"), str(picture), "--cells", str(folder), "--table", str(table)]) == 1
    assert "tsense_cmp_lo.gds does not exist" in capsys.readouterr().err
    assert not picture.exists() and not picture.with_suffix(".txt").exists()
