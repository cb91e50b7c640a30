import klayout.db as db
import pytest

from cases import mim, ringed
from fiemo import audit, kit
from fiemo.caparray import CapArray

UNITS = mim.COLUMNS * mim.ROWS
DUMMIES = UNITS - len(mim.ACTIVE)


def run(tmp_path, drawn, arrays=(("caparray", "SHIELD"),), rings=(), top=None):
    """Audit a drawn (layout, cell) against a list of (cell, rail) arrays and (cell, type, rail) rings."""
    _layout, cell = drawn
    gds = mim.write(cell, tmp_path / "layout.gds")
    listed = mim.list_toml(tmp_path / "audit.toml", arrays, rings)
    return audit.audit(gds, listed, top=top), gds, listed


def drawn(**options):
    layout = db.Layout()
    return layout, mim.array(layout, **options)


def rules(result):
    return [finding.rule for finding in result.failures]


def near(place, xy):
    return abs(place[0] - xy[0]) < 0.001 and abs(place[1] - xy[1]) < 0.001


def test_clean_array_passes(tmp_path):
    result, gds, listed = run(tmp_path, drawn())
    assert result.ok, audit.report(result)
    [array] = result.arrays
    assert (array.units, array.dummies) == (UNITS, DUMMIES)

    report = tmp_path / "audit.txt"
    assert audit.main([str(gds), "--rings", str(listed), "--report", str(report)]) == 0
    lines = report.read_text().splitlines()
    assert lines[0] == "AUDIT PASS"
    assert f"array caparray (rail SHIELD) at (0.000, 0.000) um: pass, {UNITS} units, {DUMMIES} dummies" in lines


def test_via3_on_capm_does_not_join_the_plates_under_it(tmp_path):
    # Each active top plate reaches met4 through a via3 on its capm, with the bottom plate's met3 under both. Read
    # as joining met3, it would tie the plates together and count the unit as a dummy off the rail.
    active = {(column, row): f"{column}{row}" for column in range(mim.COLUMNS) for row in range(mim.ROWS)}
    result, _, _ = run(tmp_path, drawn(active=active))
    assert result.ok, audit.report(result)
    assert (result.arrays[0].units, result.arrays[0].dummies) == (UNITS, 0)


@pytest.mark.parametrize("part", ["capm via3", "met4"])
def test_dummy_with_its_top_plate_cut_loose_fails(tmp_path, part):
    result, gds, listed = run(tmp_path, drawn(omit={(3, 2): [part]}))
    assert rules(result) == ["plate"]
    finding = result.failures[0]
    assert near(finding.place, mim.centre(3, 2))
    assert finding.text == "the top plate of this unit reaches no labelled pin, while its bottom plate reaches SHIELD"
    assert finding.line() == ("FAIL plate array caparray at (13.600, 6.600) um: the top plate of this unit reaches "
                              "no labelled pin, while its bottom plate reaches SHIELD")
    assert result.arrays[0].dummies == DUMMIES - 1
    assert audit.main([str(gds), "--rings", str(listed)]) == 1


def test_dummy_with_its_bottom_plate_cut_loose_fails(tmp_path):
    result, _, _ = run(tmp_path, drawn(omit={(0, 1): ["plate via2"]}))
    assert rules(result) == ["plate"]
    assert near(result.failures[0].place, mim.centre(0, 1))
    assert result.failures[0].text == ("the bottom plate of this unit reaches no labelled pin, "
                                       "while its top plate reaches SHIELD")


def test_dummy_with_both_plates_cut_loose_fails_once_for_each(tmp_path):
    result, _, _ = run(tmp_path, drawn(omit={(0, 0): ["plate via2", "met4"]}))
    assert rules(result) == ["plate", "plate"]
    assert [finding.text for finding in result.failures] == ["the top plate of this unit reaches no labelled pin",
                                                             "the bottom plate of this unit reaches no labelled pin"]


def test_dummy_whose_plates_are_tied_but_float_fails(tmp_path):
    # the jumper still ties the top plate to the pad, but neither via2 reaches the shield
    result, _, _ = run(tmp_path, drawn(omit={(1, 0): ["plate via2", "pad via2"]}))
    assert rules(result) == ["plate", "plate"]
    assert "reaches no labelled pin" in result.failures[0].text

    # a met3 bridge from plate to pad makes the two plates one floating net
    layout, cell = drawn(omit={(1, 0): ["plate via2", "pad via2"]})
    x, y = mim.origin(1, 0)
    mim.shapes(cell, "met3").insert(db.Box(x + mim.SIDE + mim.TAB - 10, y + 1300, x + mim.SIDE + 1100, y + 1900))
    result, _, _ = run(tmp_path, (layout, cell))
    assert rules(result) == ["plate"]
    assert result.failures[0].text == "both plates of this dummy unit are on one net, which reaches no labelled pin"
    assert result.arrays[0].dummies == DUMMIES


def test_active_unit_whose_top_plate_reaches_no_label_fails(tmp_path):
    result, _, _ = run(tmp_path, drawn(omit={(1, 1): ["top label"]}))
    assert rules(result) == ["plate"]
    assert near(result.failures[0].place, mim.centre(1, 1))
    assert result.failures[0].text == ("the top plate of this unit reaches no labelled pin, "
                                       "while its bottom plate reaches BA")


def test_active_unit_whose_bottom_plate_reaches_no_label_fails(tmp_path):
    result, _, _ = run(tmp_path, drawn(omit={(2, 1): ["bottom label"]}))
    assert rules(result) == ["plate"]
    assert near(result.failures[0].place, mim.centre(2, 1))
    assert "the bottom plate of this unit reaches no labelled pin" in result.failures[0].text


def test_dummy_tied_to_another_net_fails(tmp_path):
    result, _, _ = run(tmp_path, drawn(island=(2, 0, "VSS")))
    assert rules(result) == ["rail"]
    finding = result.failures[0]
    assert near(finding.place, mim.centre(2, 0))
    assert finding.text == "both plates of this dummy unit are on one net, which carries VSS and not the rail SHIELD"
    assert result.arrays[0].dummies == DUMMIES


def test_array_listed_with_another_rail_fails_at_every_dummy(tmp_path):
    result, gds, listed = run(tmp_path, drawn(), arrays=[("caparray", "VSS")])
    assert rules(result) == ["rail"] * DUMMIES
    assert "carries SHIELD and not the rail VSS" in result.failures[0].text
    assert audit.main([str(gds), "--rings", str(listed)]) == 1


def test_unit_without_met3_under_its_capm_fails(tmp_path):
    result, _, _ = run(tmp_path, drawn(omit={(1, 1): ["met3"]}))
    assert rules(result) == ["unit"]
    assert near(result.failures[0].place, mim.centre(1, 1))
    assert "no met3 lies under the capm of this unit" in result.failures[0].text
    assert result.arrays[0].units == UNITS


@pytest.mark.parametrize("order", [1, -1])
def test_findings_run_from_the_lowest_row_and_the_leftmost_unit_however_drawn(tmp_path, order):
    result, _, _ = run(tmp_path, drawn(omit={(0, 2): ["met4"], (3, 0): ["met4"], (1, 0): ["met4"]}, order=order))
    places = [finding.place for finding in result.failures]
    assert len(places) == 3
    assert all(near(place, mim.centre(*unit)) for place, unit in zip(places, [(1, 0), (3, 0), (0, 2)]))


def block(omit=None):
    """The array placed twice, turned by 90 degrees at the origin and mirrored about x at (30, 10) um."""
    layout = db.Layout()
    cell = mim.array(layout, omit=omit)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, db.Vector(0, 0))))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(30000, 10000))))
    return layout, top


def test_array_placed_twice_and_turned_is_checked_at_each_placement(tmp_path):
    result, _, _ = run(tmp_path, block())
    assert result.ok, audit.report(result)
    assert sorted(array.origin for array in result.arrays) == [(0.0, 0.0), (30.0, 10.0)]
    assert all((array.units, array.dummies) == (UNITS, DUMMIES) for array in result.arrays)

    result, _, _ = run(tmp_path, block(omit={(3, 2): ["capm via3"]}))
    x, y = mim.centre(3, 2)
    places = sorted(finding.place for finding in result.failures)
    assert len(places) == 2 and near(places[0], (-y, x)) and near(places[1], (30 + x, 10 - y))
    assert rules(result) == ["plate", "plate"]


def test_array_and_ring_in_one_list(tmp_path):
    layout = db.Layout()
    array = mim.array(layout)
    row = ringed.row(layout, "row")
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Vector(0, 0))))
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Vector(0, -10000))))
    result, gds, listed = run(tmp_path, (layout, top), rings=[("row", "ptap", "B")])
    assert result.ok, audit.report(result)
    assert (len(result.rings), len(result.arrays)) == (1, 1)
    assert result.gates == 4
    text = audit.report(result)
    assert "ring row (ptap, rail B)" in text and "array caparray (rail SHIELD)" in text


def test_listed_array_without_capm_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("caparray")
    mim.shapes(cell, "met3").insert(db.Box(0, 0, 2000, 2000))
    result, gds, listed = run(tmp_path, (layout, cell))
    assert rules(result) == ["unit"]
    assert "has no MIM unit" in result.failures[0].text
    assert result.arrays[0].units == 0
    assert audit.main([str(gds), "--rings", str(listed)]) == 1


def test_listed_array_missing_from_the_gds_fails(tmp_path):
    result, _, _ = run(tmp_path, drawn(), arrays=[("caparray", "SHIELD"), ("capbank", "SHIELD")])
    assert rules(result) == ["placed"]
    assert result.failures[0].line() == "FAIL placed array capbank at (0.000, 0.000) um: the GDS has no cell capbank"


def test_listed_array_that_is_not_placed_fails(tmp_path):
    layout, top = block()
    mim.array(layout, name="spare")
    result, _, _ = run(tmp_path, (layout, top), arrays=[("spare", "SHIELD")], top="block")
    assert rules(result) == ["placed"]
    assert "cell spare is not placed under block" in result.failures[0].text


@pytest.mark.parametrize("omit, floating", [((), []), (("via3",), ["GA"])])
def test_gate_tied_only_to_a_met4_pin_through_the_whole_stack(tmp_path, omit, floating):
    # the row's li labels give way to met4 pins at the top of a stack over each active gate's contact
    layout = db.Layout()
    cell = ringed.row(layout, "row")
    cell.shapes(layout.layer(*kit.LABELS["li"])).clear()
    for finger, name in ((1, "GA"), (2, "GB")):
        x, y = ringed.STRIP + finger * ringed.PITCH + ringed.ROW_L // 2, ringed.ROW_W + 385
        mim.stack(cell, x, y, omit if name == "GA" else ())
        mim.text(cell, kit.PINS["met4"], name, x, y)
    result, _, _ = run(tmp_path, (layout, cell), arrays=(), rings=[("row", "ptap", "B")])
    assert rules(result) == ["gate"] * len(floating)
    if floating:
        assert abs(result.failures[0].place[0] - (ringed.STRIP + ringed.PITCH + ringed.ROW_L // 2) / 1000) < 0.001


@pytest.mark.parametrize("text", [
    '[[array]]\ncell = "caparray"\n',
    '[[array]]\ncell = "caparray"\nrail = "SHIELD"\npitch = 4.2\n',
    '[[array]]\ncell = "caparray"\nrail = ""\n',
    '[[array]]\ncell = "caparray"\nrail = "SHIELD"\n[[array]]\ncell = "caparray"\nrail = "VSS"\n',
    'array = []\n',
    '[array]\ncell = "caparray"\nrail = "SHIELD"\n',
    'ring = []\n[[array]]\ncell = "caparray"\nrail = "SHIELD"\n',
    '[[array]]\ncell = "caparray"\nrail = "SHIELD"\n[[ring]]\ncell = "row"\ntype = "ntap"\nrail = "B"\n',
])
def test_list_with_an_unusable_array_exits_2(tmp_path, text):
    _layout, cell = drawn()
    gds = mim.write(cell, tmp_path / "layout.gds")
    listed = tmp_path / "audit.toml"
    listed.write_text(text)
    with pytest.raises(audit.AuditError):
        audit.read_rings(listed)
    report = tmp_path / "audit.txt"
    assert audit.main([str(gds), "--rings", str(listed), "--report", str(report)]) == 2
    assert report.read_text().splitlines()[0] == "AUDIT FAIL"


def test_list_errors_name_the_entry(tmp_path):
    listed = tmp_path / "audit.toml"
    listed.write_text('[[array]]\ncell = "caparray"\n')
    with pytest.raises(audit.AuditError, match=r"array 1 needs rail as a non-empty string"):
        audit.read_rings(listed)
    listed.write_text('[[array]]\ncell = "caparray"\nrail = "SHIELD"\npitch = 4.2\n')
    with pytest.raises(audit.AuditError, match=r"array 1 has unknown keys pitch"):
        audit.read_rings(listed)
    listed.write_text('[[array]]\ncell = "c"\nrail = "S"\n[[array]]\ncell = "c"\nrail = "S"\n')
    with pytest.raises(audit.AuditError, match=r"array 2 lists cell c a second time"):
        audit.read_rings(listed)


def test_array_only_list_is_read(tmp_path):
    listed = mim.list_toml(tmp_path / "audit.toml", [("caparray", "SHIELD"), ("capbank", "VSS")])
    rings, arrays = audit.read_rings(listed)
    assert rings == []
    assert arrays == [{"cell": "caparray", "rail": "SHIELD"}, {"cell": "capbank", "rail": "VSS"}]


def test_list_without_a_ring_or_an_array_exits_2(tmp_path):
    _layout, cell = drawn()
    gds = mim.write(cell, tmp_path / "layout.gds")
    listed = tmp_path / "audit.toml"
    listed.write_text("# nothing listed\n")
    assert audit.main([str(gds), "--rings", str(listed)]) == 2


# the README array, as doc/primitives.md draws it under CapArray
README_ARRAY = dict(dev="cap_mim_m3_1", units=8, split="1:1", shield="met2")


def written_caparray(folder):
    gds = CapArray(**README_ARRAY).write(folder)["gds"]
    listed = mim.list_toml(folder / "audit.toml", [("caparray", "SHIELD")])
    return gds, listed


def test_caparray_of_the_readme_passes(tmp_path):
    gds, listed = written_caparray(tmp_path)
    result = audit.audit(gds, listed)
    assert result.ok, audit.report(result)
    [array] = result.arrays
    assert (array.units, array.dummies) == (24, 16)


@pytest.mark.parametrize("part", ["via3", "met4"])
@pytest.mark.parametrize("end", ["lowest", "highest"])
def test_caparray_dummy_without_its_top_plate_tie_fails(tmp_path, part, end):
    # the tie is the via3 off capm on the dummy's tab, or the met4 jumper that reaches it from the top plate
    gds, listed = written_caparray(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("caparray")
    capm = db.Region(cell.shapes(layout.layer(*kit.LAYERS["capm"])))
    via3 = cell.shapes(layout.layer(*kit.LAYERS["via3"]))
    ties = [shape for shape in via3.each() if db.Region(shape.bbox()).overlapping(capm).is_empty()]
    assert len(ties) == 16
    tie = min(ties, key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
    if end == "highest":
        tie = max(ties, key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
    unit = min(capm.each(), key=lambda polygon: polygon.bbox().center().distance(tie.bbox().center()))

    if part == "via3":
        via3.erase(tie)
    else:
        met4 = cell.shapes(layout.layer(*kit.LAYERS["met4"]))
        [jumper] = [shape for shape in met4.each() if shape.bbox().overlaps(tie.bbox())]
        met4.erase(jumper)
    layout.write(str(gds))

    result = audit.audit(gds, listed)
    assert rules(result) == ["plate"]
    finding = result.failures[0]
    centre = unit.bbox().center()
    assert near(finding.place, (centre.x / 1000, centre.y / 1000))
    assert finding.text == "the top plate of this unit reaches no labelled pin, while its bottom plate reaches SHIELD"
    assert result.arrays[0].dummies == 15
