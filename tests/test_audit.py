import random
from pathlib import Path

import klayout.db as db
import pytest

from cases import kit_ring, ringed, shared_loop
from fiemo import audit, kit

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, drawn, *entries):
    """Audit a drawn (layout, cell) against a ring list of (cell, type, rail) entries."""
    _layout, cell = drawn
    gds = ringed.write(cell, tmp_path / "layout.gds")
    rings = ringed.rings_toml(tmp_path / "audit.toml", *entries)
    return audit.audit(gds, rings), gds, rings


def row(**options):
    layout = db.Layout()
    return layout, ringed.row(layout, "row", **options)


def rules(result):
    return [finding.rule for finding in result.failures]


def near(place, x, y):
    return abs(place[0] - x) < 0.01 and abs(place[1] - y) < 0.01


def test_clean_row_passes(tmp_path):
    result, gds, rings = run(tmp_path, row(), ("row", "ptap", "B"))
    assert result.ok, audit.report(result)
    assert result.longest == pytest.approx(0.34)
    assert result.worst_ring == "row"
    assert result.gates == 4

    report = tmp_path / "audit.txt"
    assert audit.main([str(gds), "--rings", str(rings), "--report", str(report)]) == 0
    assert report.read_text().splitlines()[0] == "AUDIT PASS"


def test_clean_pfet_row_in_nwell_passes(tmp_path):
    result, _, _ = run(tmp_path, row(polarity="p"), ("row", "nwell", "B"))
    assert result.ok, audit.report(result)


def test_placed_and_rotated_subcells_pass(tmp_path):
    layout = db.Layout()
    cell = ringed.row(layout, "row")
    block = layout.create_cell("block")
    block.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, db.Vector(10000, 5000))))
    block.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(20000, 0))))
    result, _, _ = run(tmp_path, (layout, block), ("row", "ptap", "B"))
    assert result.ok, audit.report(result)
    assert sorted(ring.origin for ring in result.rings) == [(10.0, 5.0), (20.0, 0.0)]


def test_ring_open_by_one_grid_step_fails(tmp_path):
    result, gds, rings = run(tmp_path, row(slot=True), ("row", "ptap", "B"))
    assert rules(result) == ["closed"]
    finding = result.failures[0]
    assert finding.ring == "row"
    assert near(finding.place, (ringed.ROW_X + 600 + ringed.RING_WIDTH / 2) / 1000, -0.2975)
    assert audit.main([str(gds), "--rings", str(rings)]) == 1


def test_innermost_of_nested_rings_is_checked(tmp_path):
    # the outer loop has no contacts, so only the ring next to the row passes
    layout, cell = row()
    outer = db.Region(db.Box(-3000, -3000, ringed.ROW_X + 3000, ringed.ROW_W + 3000))
    ringed.shapes(cell, "tap").insert(outer - outer.sized(-ringed.RING_WIDTH))
    ringed.shapes(cell, "psdm").insert(outer)
    result, _, _ = run(tmp_path, (layout, cell), ("row", "ptap", "B"))
    assert result.ok, audit.report(result)


def test_missing_ring_fails(tmp_path):
    layout, cell = row()
    cell.shapes(layout.layer(*kit.LAYERS["tap"])).clear()
    result, _, _ = run(tmp_path, (layout, cell), ("row", "ptap", "B"))
    assert rules(result) == ["closed"]


MAXIMUM = audit.MAX_STRETCH


@pytest.mark.parametrize("step, ok", [(MAXIMUM + 0.005, False), (MAXIMUM, True)])
def test_stretch_at_the_maximum(tmp_path, step, ok):
    result, gds, rings = run(tmp_path, row(top_step=step), ("row", "ptap", "B"))
    assert result.ok is ok, audit.report(result)
    assert result.longest == pytest.approx(step)
    if not ok:
        # three whole steps fit on the top side
        assert rules(result) == ["contacts"] * 3
        top = (ringed.ROW_W + 900 + ringed.RING_WIDTH / 2) / 1000
        assert all(finding.place[1] == pytest.approx(top) for finding in result.failures)
        assert f"stretch of {step:.3f} um without a contact" in result.failures[0].text
    assert audit.main([str(gds), "--rings", str(rings)]) == (0 if ok else 1)


def island(**options):
    """A square of diffusion in a ring whose centre line is a square of side 2.61 um from (-0.805, -0.805)."""
    layout = db.Layout()
    cell = layout.create_cell("island")
    ringed.shapes(cell, "diff").insert(db.Box(0, 0, 1000, 1000))
    ringed.ring(cell, db.Box(-600, -600, 1600, 1600), **options)
    return layout, cell


CORNERS = [((-805, -805), (1, 1)), ((1805, -805), (-1, 1)), ((1805, 1805), (-1, -1)), ((-805, 1805), (1, -1))]


@pytest.mark.parametrize("stretch, ok", [(MAXIMUM + 0.005, False), (MAXIMUM, True)])
@pytest.mark.parametrize("corner, inward", CORNERS)
def test_stretch_round_each_corner(tmp_path, stretch, ok, corner, inward):
    # one of the four corners is where the walk round the ring starts and ends
    corner = db.Point(*corner)
    along_x, along_y = db.Vector(inward[0], 0), db.Vector(0, inward[1])
    cleared = [corner + direction * distance for direction in (along_x, along_y) for distance in range(0, 900, 5)]
    layout, cell = island(omit=cleared)
    first = ringed.nm(MAXIMUM / 2)
    for place in (corner + along_x * first, corner + along_y * (ringed.nm(stretch) - first)):
        ringed.square(cell, "licon", place.x, place.y, ringed.CONTACT)

    result, _, _ = run(tmp_path, (layout, cell), ("island", "ptap", "B"))
    assert result.ok is ok, audit.report(result)
    assert result.longest == pytest.approx(stretch)
    if not ok:
        assert rules(result) == ["contacts"]
        assert near(result.failures[0].place, corner.x / 1000, corner.y / 1000)


def test_corners_without_contacts_as_the_kits_generator_leaves_them_pass(tmp_path):
    # each side's first and last contact sit 0.605 um from its corners, so 1.21 um round each corner has none
    layout = db.Layout()
    cell = layout.create_cell("clear")
    ringed.shapes(cell, "diff").insert(db.Box(600, 600, 3600, 3600))
    ringed.ring(cell, db.Box(0, 0, 4200, 4200), corner_gap=0.605)
    result, _, _ = run(tmp_path, (layout, cell), ("clear", "ptap", "B"))
    assert result.ok, audit.report(result)
    assert result.longest == pytest.approx(1.21)


def test_side_without_contacts_fails(tmp_path):
    left = [db.Point(-805, y) for y in range(-805, 1806, 5)]
    result, _, _ = run(tmp_path, island(omit=left), ("island", "ptap", "B"))
    assert rules(result) == ["contacts"]
    # the side's own 2.61 um, the bottom side's last step of 0.23 um and the top side's first of 0.34 um
    assert result.longest == pytest.approx(3.18)
    assert "from (-0.575, -0.805) to (-0.465, 1.805) um" in result.failures[0].text
    assert near(result.failures[0].place, -0.805, -0.805 + 1.59 - 0.23)


def test_ring_without_any_contact_fails(tmp_path):
    everywhere = [db.Point(x, y) for x in range(-805, 1806, 5) for y in (-805, 1805)]
    everywhere += [db.Point(x, y) for y in range(-805, 1806, 5) for x in (-805, 1805)]
    result, _, _ = run(tmp_path, island(omit=everywhere), ("island", "ptap", "B"))
    assert rules(result) == ["contacts", "rail"]
    assert result.longest == pytest.approx(4 * 2.61)
    assert "all round the ring" in result.failures[0].text


def test_ring_with_a_single_contact_fails_from_it_round_to_it(tmp_path):
    everywhere = [db.Point(x, y) for x in range(-805, 1806, 5) for y in (-805, 1805)]
    everywhere += [db.Point(x, y) for y in range(-805, 1806, 5) for x in (-805, 1805)]
    layout, cell = island(omit=everywhere)
    ringed.square(cell, "licon", 500, -805, ringed.CONTACT)
    result, _, _ = run(tmp_path, (layout, cell), ("island", "ptap", "B"))
    assert rules(result) == ["contacts"]
    assert result.longest == pytest.approx(4 * 2.61)
    assert "from (0.500, -0.805) to (0.500, -0.805) um" in result.failures[0].text


@pytest.mark.parametrize("top, bottom", [(1.2, 1.4), (1.4, 1.2)])
def test_longer_of_two_stretches_in_one_ring_is_reported_in_either_order(tmp_path, top, bottom):
    def step_of(start, end):
        if start.y == end.y:
            return top if start.y == 1805 else bottom
        return None

    result, _, _ = run(tmp_path, island(step_of=step_of), ("island", "ptap", "B"))
    assert result.ok, audit.report(result)
    assert result.longest == pytest.approx(1.4)
    assert result.worst.longest_place[1] == pytest.approx(1.805 if top > bottom else -0.805)


def test_rectilinear_ring_passes_and_needs_contacts_on_reentrant_sides(tmp_path):
    hole = db.Polygon([db.Point(*xy) for xy in [(0, 0), (4000, 0), (4000, 1500), (1500, 1500), (1500, 4000), (0, 4000)]])

    def draw(step_of=None):
        layout = db.Layout()
        cell = layout.create_cell("corner")
        ringed.shapes(cell, "diff").insert(db.Box(300, 300, 1200, 3700))
        ringed.shapes(cell, "diff").insert(db.Box(300, 300, 3700, 1200))
        ringed.ring(cell, hole, step_of=step_of)
        return layout, cell

    result, _, _ = run(tmp_path, draw(), ("corner", "ptap", "B"))
    assert result.ok, audit.report(result)
    assert result.longest == pytest.approx(0.34)

    # the reentrant side from (4.205, 1.705) to (1.705, 1.705) keeps only its two corner contacts
    def sparse(start, end):
        return 2.5 if start.y == end.y == 1705 else None

    result, _, _ = run(tmp_path, draw(sparse), ("corner", "ptap", "B"))
    assert rules(result) == ["contacts"]
    assert result.longest == pytest.approx(2.5)
    assert near(result.failures[0].place, 2.955, 1.705)


def test_floating_dummy_gate_fails(tmp_path):
    result, gds, rings = run(tmp_path, row(floating_dummy=True), ("row", "ptap", "B"))
    assert rules(result) == ["gate"]
    finding = result.failures[0]
    assert finding.cell == "row"
    last = ringed.STRIP + (ringed.FINGERS - 1) * ringed.PITCH + ringed.ROW_L // 2
    assert near(finding.place, last / 1000, ringed.ROW_W / 2000)
    assert audit.main([str(gds), "--rings", str(rings)]) == 1


def two_rings(tmp_path, steps, order):
    layout = db.Layout()
    block = layout.create_cell("block")
    for number, (name, step) in enumerate(steps.items()):
        cell = ringed.row(layout, name, step=step)
        block.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(number * 8000, 0))))
    return run(tmp_path, (layout, block), *[(name, "ptap", "B") for name in order])


@pytest.mark.parametrize("order", [("row_close", "row_wide"), ("row_wide", "row_close")])
def test_worse_of_two_passing_rings_is_reported_in_either_order(tmp_path, order):
    result, gds, rings = two_rings(tmp_path, {"row_close": 0.30, "row_wide": 0.34}, order)
    assert result.ok, audit.report(result)
    assert result.worst_ring == "row_wide"
    assert result.longest == pytest.approx(0.34)
    report = tmp_path / "audit.txt"
    audit.write_report(result, report)
    assert "longest stretch without a contact 0.340 um of at most 1.500 um, ring row_wide" in report.read_text()


@pytest.mark.parametrize("order", [("row_near", "row_far"), ("row_far", "row_near")])
def test_worse_of_two_failing_rings_is_reported_in_either_order(tmp_path, order):
    result, _, _ = two_rings(tmp_path, {"row_near": 1.6, "row_far": 1.8}, order)
    assert not result.ok
    assert result.worst_ring == "row_far"
    assert result.longest == pytest.approx(1.8)
    assert {finding.ring for finding in result.failures if finding.rule == "contacts"} == {"row_far", "row_near"}


def test_ring_not_reaching_its_rail_fails(tmp_path):
    result, _, _ = run(tmp_path, row(rail_on_ring=False), ("row", "ptap", "B"))
    assert rules(result) == ["rail"]


def test_rail_label_across_a_gate_is_not_reached(tmp_path):
    # the ring ties the dummies' outer diffusion, which shares one diffusion band with the labelled middle strip
    result, _, _ = run(tmp_path, row(rail_on_ring=False, middle_label="B"), ("row", "ptap", "B"))
    assert rules(result) == ["rail"]


def test_ring_labelled_with_another_rail_fails(tmp_path):
    result, _, _ = run(tmp_path, row(rail="VSS"), ("row", "ptap", "B"))
    assert rules(result) == ["rail"]
    assert "VSS" in result.failures[0].text


@pytest.mark.parametrize("polarity, listed", [("n", "nwell"), ("p", "ptap")])
def test_ring_of_the_wrong_type_fails(tmp_path, polarity, listed):
    result, gds, rings = run(tmp_path, row(polarity=polarity), ("row", listed, "B"))
    assert rules(result) == ["type", "type"]
    assert audit.main([str(gds), "--rings", str(rings)]) == 1


def test_diffusion_outside_the_ring_fails(tmp_path):
    result, _, _ = run(tmp_path, row(stray_diff=True), ("row", "ptap", "B"))
    assert rules(result) == ["encloses"]
    assert near(result.failures[0].place, (ringed.ROW_X + 1750) / 1000, 0.25)


def test_listed_cell_missing_from_the_gds_fails(tmp_path):
    result, gds, rings = run(tmp_path, row(), ("row", "ptap", "B"), ("mirror", "ptap", "B"))
    assert rules(result) == ["placed"]
    assert audit.main([str(gds), "--rings", str(rings)]) == 1


@pytest.fixture
def clean(tmp_path):
    _layout, cell = row()
    gds = ringed.write(cell, tmp_path / "layout.gds")
    rings = ringed.rings_toml(tmp_path / "audit.toml", ("row", "ptap", "B"))
    return gds, rings


def garble(path):
    path.write_bytes(random.Random(11).randbytes(4096))
    return path


@pytest.mark.parametrize("broken", ["missing gds", "garbled gds", "missing rings", "garbled rings", "broken toml"])
def test_unreadable_input_exits_2(tmp_path, clean, broken):
    gds, rings = clean
    if broken == "missing gds":
        gds.unlink()
    elif broken == "garbled gds":
        garble(gds)
    elif broken == "missing rings":
        rings.unlink()
    elif broken == "garbled rings":
        garble(rings)
    else:
        rings.write_text('[[ring]]\ncell = "row"\ntype = "ptap\n')
    report = tmp_path / "audit.txt"
    assert audit.main([str(gds), "--rings", str(rings), "--report", str(report)]) == 2
    assert report.read_text().splitlines()[0] == "AUDIT FAIL"
    with pytest.raises(audit.AuditError):
        audit.audit(gds, rings)


@pytest.mark.parametrize("text", [
    "",
    "ring = []\n",
    '[[ring]]\ncell = "row"\ntype = "ptap"\nrail = "B"\nwidth = 0.41\n',
    '[[ring]]\ncell = "row"\ntype = "ntap"\nrail = "B"\n',
    '[[ring]]\ncell = "row"\ntype = "ptap"\n',
    '[[ring]]\ncell = "row"\ntype = "ptap"\nrail = "B"\n[extra]\n',
    '[[ring]]\ncell = "row"\ntype = "ptap"\nrail = "B"\n[[ring]]\ncell = "row"\ntype = "ptap"\nrail = "B"\n',
])
def test_ring_list_that_names_no_usable_ring_exits_2(tmp_path, clean, text):
    gds, rings = clean
    rings.write_text(text)
    assert audit.main([str(gds), "--rings", str(rings)]) == 2


def test_top_cell_must_be_single_or_named(tmp_path):
    layout = db.Layout()
    ringed.row(layout, "row")
    ringed.row(layout, "spare")
    gds = tmp_path / "layout.gds"
    layout.write(str(gds))
    rings = ringed.rings_toml(tmp_path / "audit.toml", ("row", "ptap", "B"))
    assert audit.main([str(gds), "--rings", str(rings)]) == 2
    assert audit.main([str(gds), "--rings", str(rings), "--top", "absent"]) == 2
    assert audit.main([str(gds), "--rings", str(rings), "--top", "row"]) == 0


def drawn_pair():
    from fiemo.pair import Pair

    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("pair_nfet")
    Pair(dev="nfet_01v8_lvt", w=1, l=4, nf=4, pattern="ABBA", dummies=1, ring="ptap").place(cell)
    return layout, cell


def test_drawn_pair_passes(tmp_path):
    result, _, _ = run(tmp_path, drawn_pair(), ("pair_nfet", "ptap", "B"))
    assert result.ok, audit.report(result)
    # fiemo keeps its own contacts at the contact pitch, corner to corner
    assert result.longest == pytest.approx(kit.CONTACT_PITCH)


def test_drawn_pair_without_its_ring_fails(tmp_path):
    layout, cell = drawn_pair()
    cell.shapes(layout.layer(*kit.LAYERS["tap"])).clear()
    result, _, _ = run(tmp_path, (layout, cell), ("pair_nfet", "ptap", "B"))
    assert "closed" in rules(result)


def test_drawn_pair_with_a_floating_dummy_gate_fails(tmp_path):
    layout, cell = drawn_pair()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"]))).merged()
    first = min(poly.each(), key=lambda polygon: polygon.bbox().left)
    contacts = cell.shapes(layout.layer(*kit.LAYERS["licon"]))
    for shape in list(contacts.each()):
        if not (db.Region(shape.polygon) & db.Region(first)).is_empty():
            contacts.erase(shape)
    result, _, _ = run(tmp_path, (layout, cell), ("pair_nfet", "ptap", "B"))
    assert rules(result) == ["gate"]
    gate = result.failures[0].place
    assert first.bbox().left / 1000 < gate[0] < first.bbox().right / 1000


KIT_SIZES = [("nfet_01v8_lvt", 1, 4, 4), ("nfet_01v8", 0.42, 0.15, 1), ("pfet_01v8_lvt", 1, 4, 4)]


def test_rings_of_the_kits_generator_pass_and_fail_without_a_side(tmp_path):
    drawn = kit_ring.draw(tmp_path / "magic", KIT_SIZES)
    for cell, gds, rings in drawn:
        result = audit.audit(gds, rings)
        assert result.ok, audit.report(result)
        assert len(result.rings) == 1 and result.gates >= 1
        assert kit.CONTACT_PITCH < result.longest <= MAXIMUM

    # the same ring with the contacts of its left side taken out
    cell, gds, rings = drawn[0]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    contacts = top.shapes(layout.layer(*kit.LAYERS["licon"]))
    left = min(shape.bbox().left for shape in contacts.each())
    for shape in list(contacts.each()):
        if shape.bbox().left == left:
            contacts.erase(shape)
    layout.write(str(gds))
    result = audit.audit(gds, rings)
    assert rules(result) == ["contacts"]
    assert result.longest > MAXIMUM


def run_shared(tmp_path, drawn, *entries):
    """Audit a drawn (layout, cell) against a list of ptap rings on rail B given as (cell, own)."""
    _layout, cell = drawn
    gds = ringed.write(cell, tmp_path / "layout.gds")
    rings = shared_loop.rings_toml(tmp_path / "audit.toml", *entries)
    return audit.audit(gds, rings), gds, rings


def findings_of(result, cell):
    return [finding for ring in result.rings if ring.cell == cell for finding in ring.findings]


@pytest.mark.parametrize("own", ["true", "false", None])
def test_pair_without_its_ring_in_a_loop_shared_with_a_neighbour(tmp_path, own):
    drawn = shared_loop.block(["pair", "other"], bare=["pair"], shared=["pair", "other"])
    result, gds, rings = run_shared(tmp_path, drawn, ("pair", own), ("other", None))
    if own != "true":
        # unmarked, the shared loop stands in for the lost ring
        assert result.ok, audit.report(result)
        return
    assert rules(result) == ["own"]
    [finding] = result.failures
    assert finding.ring == "pair"
    assert finding.text == ("the ring's loop also holds diffusion of cell other, "
                            "so it is not the ring of cell pair alone")
    other = drawn[1].layout().cell("other")
    [trans] = audit.placements(drawn[0], drawn[1], other)
    # the finding points at the diffusion that should not be in the loop
    assert other.bbox().transformed(trans).contains(db.Point(*(ringed.nm(um) for um in finding.place)))
    assert "FAIL own ring pair at" in audit.report(result)
    assert audit.main([str(gds), "--rings", str(rings)]) == 1


@pytest.mark.parametrize("marked, named", [("pair", None), ("left", "right"), ("right", "left")])
def test_own_mark_fails_only_where_the_loop_is_shared(tmp_path, marked, named):
    # pair keeps its ring, and left and right lose theirs to one loop round both
    drawn = shared_loop.block(["pair", "left", "right"], bare=["left", "right"], shared=["left", "right"])
    entries = [(name, "true" if name == marked else None) for name in ("pair", "left", "right")]
    result, _, _ = run_shared(tmp_path, drawn, *entries)
    if named is None:
        assert result.ok, audit.report(result)
        return
    assert rules(result) == ["own"]
    [finding] = result.failures
    assert finding.ring == marked
    assert f"holds diffusion of cell {named}, so it is not the ring of cell {marked} alone" in finding.text


def test_own_ring_inside_a_shared_loop_passes(tmp_path):
    # the audit takes the innermost loop that holds all the pair's diffusion, which is the pair's own ring
    drawn = shared_loop.block(["pair", "other"], shared=["pair", "other"])
    result, _, _ = run_shared(tmp_path, drawn, ("pair", "true"), ("other", "true"))
    assert result.ok, audit.report(result)


@pytest.mark.parametrize("order", [("zeta", "alpha"), ("alpha", "zeta")])
def test_other_cells_in_an_own_ring_are_named_in_order_of_name(tmp_path, order):
    drawn = shared_loop.block(["pair", "zeta", "alpha"], bare=["pair"], shared=["pair", "zeta", "alpha"])
    result, _, _ = run_shared(tmp_path, drawn, ("pair", "true"), *[(name, None) for name in order])
    assert rules(result) == ["own"]
    assert result.failures[0].text == ("the ring's loop also holds diffusion of cells alpha, zeta, "
                                       "so it is not the ring of cell pair alone")


@pytest.mark.parametrize("line", ['own = "yes"', "own = 1", "own = 0", 'own = "true"', "own = [true]", "owned = true"])
def test_garbled_own_mark_fails_when_the_list_is_read(tmp_path, clean, line):
    gds, rings = clean
    rings.write_text(f'[[ring]]\ncell = "row"\ntype = "ptap"\nrail = "B"\n{line}\n')
    assert audit.main([str(gds), "--rings", str(rings)]) == 2
    with pytest.raises(audit.AuditError, match="own"):
        audit.read_rings(rings)


@pytest.mark.parametrize("own", ["true", "false"])
def test_own_mark_reads_as_a_boolean(tmp_path, clean, own):
    gds, rings = clean
    rings.write_text(f'[[ring]]\ncell = "row"\ntype = "ptap"\nrail = "B"\nown = {own}\n')
    [entry], _ = audit.read_rings(rings)
    assert entry["own"] is (own == "true")
    assert audit.main([str(gds), "--rings", str(rings)]) == 0


PTAT = ROOT / "build/tsense/tsense_ptat.gds"
PTAT_RINGS = ROOT / "designs/tsense/tsense_ptat.audit.toml"


def ptat_without_the_core_ring():
    """The built tsense_ptat with the tap of its PTAT pair's ring cleared, as the ring_deleted fault leaves it."""
    assert PTAT.is_file(), f"no {PTAT}; make build draws it"
    layout = db.Layout()
    layout.read(str(PTAT))
    layout.cell("tsense_ptat_core").shapes(layout.layer(*kit.LAYERS["tap"])).clear()
    return layout, layout.cell("tsense_ptat")


def test_ptat_core_without_its_ring_fails_as_not_closed(tmp_path):
    _layout, top = ptat_without_the_core_ring()
    result = audit.audit(ringed.write(top, tmp_path / "tsense_ptat.gds"), PTAT_RINGS)
    assert "FAIL closed ring tsense_ptat_core" in audit.report(result)


def test_ptat_core_in_a_loop_shared_with_its_copy_fails_as_not_its_own(tmp_path):
    layout, top = ptat_without_the_core_ring()
    # Every other ring is cleared too, since the copy's own shared ring would otherwise cut the drawn loop in two.
    tap = layout.layer(*kit.LAYERS["tap"])
    for cell in layout.each_cell():
        cell.shapes(tap).clear()
    boxes = []
    for name in ("tsense_ptat_core", "tsense_ptat_copy"):
        cell = layout.cell(name)
        placed = audit.placements(layout, top, cell)
        assert placed, f"{name} is not placed in tsense_ptat"
        boxes += [cell.bbox().transformed(trans) for trans in placed]
    shared_loop.loop(top, boxes)

    result = audit.audit(ringed.write(top, tmp_path / "tsense_ptat.gds"), PTAT_RINGS)
    core = findings_of(result, "tsense_ptat_core")
    assert "own" in [finding.rule for finding in core], audit.report(result)
    assert "closed" not in [finding.rule for finding in core]
    assert "tsense_ptat_copy" in next(finding.text for finding in core if finding.rule == "own")
    assert "FAIL own ring tsense_ptat_core" in audit.report(result)
