import klayout.db as db
import pytest

from fiemo import audit, kit
from fiemo.mirror import Mirror
from fiemo.pair import Pair
from fiemo.placement import GROUP_GAP, Fingers, Group, unwelled
from fiemo.primitive import PrimitiveError, new_layout


def nfets(ring="shared"):
    return [
        (Fingers("nfet_01v8_lvt", 1.0, 1.0, 3, "copy", ring=ring), {"D": "X", "G": "G", "S": "VSS"}),
        (Pair(dev="nfet_01v8", w=0.42, l=0.5, nf=2, pattern="ABBA", ring=ring, name="pair"),
         {"DA": "Y", "DB": "Z", "GA": "G", "GB": "G", "S": "VSS"}),
    ]


def pfets():
    return [
        (Mirror(dev="pfet_01v8_lvt", w=1.0, l=2.0, nf=2, ratio="1:1:1", rows=2, ring="shared", name="mirror"),
         {"IN": "A", "OUT1": "B", "OUT2": "C", "S": "VDD"}),
        (Fingers("pfet_01v8", 0.42, 2.0, 1, "pull_up", ring="shared"), {"D": "N", "G": "G", "S": "VDD"}),
    ]


def drawn(group, tmp_path):
    layout, top = new_layout("top")
    cell = layout.create_cell(group.name)
    found = group.place(cell)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    path = tmp_path / "group.gds"
    layout.write(str(path))
    return layout, cell, found, path


def ring_list(path, entries):
    path.write_text("".join(f'[[ring]]\ncell = "{cell}"\ntype = "{kind}"\nrail = "{rail}"\n\n'
                            for cell, kind, rail in entries))
    return path


@pytest.mark.parametrize("members, kind, rail", [(nfets, "ptap", "VSS"), (pfets, "nwell", "VDD")],
                         ids=["ptap", "nwell"])
def test_group_passes_the_audit_for_every_member(tmp_path, members, kind, rail):
    group = Group("group", members(), rail)
    _layout, _cell, _found, gds = drawn(group, tmp_path)
    names = [primitive.name for primitive, _nets in group.members]
    result = audit.audit(gds, ring_list(tmp_path / "audit.toml", [(name, kind, rail) for name in names]))
    assert result.ok, audit.report(result)
    assert len(result.rings) == 2
    assert result.gates > 0


def test_group_without_its_ring_fails_for_every_member(tmp_path):
    group = Group("group", nfets(), "VSS")
    layout, cell, _found, gds = drawn(group, tmp_path)
    cell.shapes(layout.layer(*kit.LAYERS["tap"])).clear()
    layout.write(str(gds))
    result = audit.audit(gds, ring_list(tmp_path / "audit.toml", [("copy", "ptap", "VSS"), ("pair", "ptap", "VSS")]))
    assert not result.ok
    assert {finding.cell for finding in result.failures if finding.rule == "closed"} == {"copy", "pair"}


def test_group_names_its_ports_by_member_and_the_ring_as_B(tmp_path):
    group = Group("group", nfets(), "VSS")
    _layout, _cell, found, _gds = drawn(group, tmp_path)
    assert group.nets == {"0.D": "X", "0.G": "G", "0.S": "VSS", "1.DA": "Y", "1.DB": "Z", "1.GA": "G", "1.GB": "G",
                          "1.S": "VSS", "B": "VSS"}
    assert set(found) == set(group.nets)
    assert all(shapes for shapes in found.values())
    assert all(layer == "met1" for layer, _box in found["B"])


def test_members_stack_the_gap_apart_whatever_their_wells(tmp_path):
    group = Group("group", pfets(), "VDD")
    layout, cell, _found, _gds = drawn(group, tmp_path)
    boxes = [unwelled(instance.cell).transformed(instance.trans) for instance in cell.each_inst()]
    lower, upper = sorted(boxes, key=lambda box: box.bottom)
    assert upper.bottom - lower.top == GROUP_GAP


def test_unwelled_leaves_the_well_out():
    layout, cell = new_layout("well")
    cell.shapes(layout.layer(*kit.LAYERS["nwell"])).insert(db.Box(-1000, -1000, 5000, 5000))
    cell.shapes(layout.layer(*kit.LAYERS["diff"])).insert(db.Box(0, 0, 2000, 420))
    assert unwelled(cell) == db.Box(0, 0, 2000, 420)
    assert cell.bbox() == db.Box(-1000, -1000, 5000, 5000)


def test_group_refuses_mixed_ring_types():
    with pytest.raises(ValueError, match="mixes ring types nwell, ptap"):
        Group("group", nfets() + pfets(), "VSS")


def test_group_refuses_a_primitive_with_a_ring_of_its_own():
    with pytest.raises(ValueError, match="rings of their own: copy, pair"):
        Group("group", nfets(ring=None), "VSS")


def test_ring_names_are_checked():
    with pytest.raises(PrimitiveError, match="ptap, nwell, none or shared"):
        Fingers("nfet_01v8", 1.0, 1.0, 1, "bad", ring="common")
