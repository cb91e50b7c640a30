import json
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cases import pair_one_row
from fiemo import audit, cli, kit
from fiemo.pair import COMMONS, GATE_PORTS, Pair, PrimitiveError, parse_ratio, sequence

README = dict(dev="nfet_01v8_lvt", w=1, l=4, nf=4, pattern="ABBA", dummies=1, ring="ptap")
README_ARGS = ["--dev", "nfet_01v8_lvt", "--w", "1", "--l", "4", "--nf", "4", "--pattern", "ABBA", "--dummies", "1",
               "--ring", "ptap"]


def test_patterns_order_fingers():
    assert sequence("ABBA", 4, 4) == "ABBAABBA"
    assert sequence("ABAB", 3, 3) == "ABABAB"
    assert sequence("AABB", 4, 4) == "AABBAABB"
    order = sequence("centroid", 2, 8)
    assert order == order[::-1] and order.count("A") == 2 and order.count("B") == 8
    order = sequence("centroid", 1, 4)
    assert order == order[::-1] and order[2] == "A"


@pytest.mark.parametrize("pattern, count_a, count_b", [
    ("ABBA", 1, 1),      # half a tile
    ("ABBA", 4, 2),      # unequal sides
    ("AABB", 3, 3),
    ("ABAB", 2, 4),
    ("centroid", 1, 3),  # both odd: no mirror-symmetric order exists
    ("spiral", 2, 2),
])
def test_pattern_that_does_not_fit_is_refused(pattern, count_a, count_b):
    with pytest.raises(PrimitiveError):
        sequence(pattern, count_a, count_b)


@pytest.mark.parametrize("text", ["1-1", "0:1", "1:0", "a:b", "1:1:1", "", "1.5:1"])
def test_malformed_ratio_is_refused(text):
    with pytest.raises(PrimitiveError):
        parse_ratio(text)


def test_ratio_sets_finger_counts():
    pair = Pair(dev="nfet_01v8_lvt", w=1, l=1, nf=2, ratio="1:3", pattern="centroid")
    assert (pair.count_a, pair.count_b) == (2, 6)


@pytest.mark.parametrize("change", [
    {"dev": "nokit"},
    {"w": 0.415},            # one grid step under the models' narrowest finger
    {"l": 20.005},           # one grid step over the longest
    {"dev": "pfet_01v8_lvt", "l": 0.345, "ring": "nwell"},
    {"w": 1.0001},           # off the grid
])
def test_size_outside_the_models_is_refused(change):
    with pytest.raises(kit.KitError):
        Pair(**{**README, **change})


def test_sizes_at_the_model_limits_are_drawn():
    Pair(**{**README, "w": 0.42, "l": 20})
    Pair(**{**README, "dev": "pfet_01v8_lvt", "l": 0.35, "ring": "nwell"})


@pytest.mark.parametrize("change", [
    {"ring": "nwell"},                 # nfet in an n-tap loop
    {"ring": "guard"},
    {"ring": "none"},                  # dummies need a rail to tie to
    {"nf": 0},
    {"dummies": -1},
    {"name": "pair one"},
])
def test_other_bad_parameters_are_refused(change):
    with pytest.raises(PrimitiveError):
        Pair(**{**README, **change})


def test_abba_row_shares_all_diffusion():
    pair = Pair(**README)
    # one island of fingers between the two dummy islands
    assert len(pair.plan.islands) == 3
    assert [f.device for f in pair.plan.fingers] == ["dummy"] + list("ABBAABBA") + ["dummy"]


def test_fragment_has_one_line_a_finger():
    text = Pair(**README).fragment()
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == ".subckt pair DA DB GA GB S B" and lines[-1] == ".ends"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 10
    assert all(line.endswith("sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1") for line in devices)
    assert sum(" DA GA S B " in line for line in devices) == 4
    assert sum(" DB GB S B " in line for line in devices) == 4
    assert sum(" B B B B " in line for line in devices) == 2
    assert not re.search(r"\bm\s*=", text)


def test_gradient_of_abba_is_zero():
    figure = Pair(**README).gradient()
    assert figure["offset_x_um"] == 0 and figure["offset_y_um"] == 0
    assert figure["mismatch_x_mV"] == 0 and figure["mismatch_y_mV"] == 0


def test_gradient_of_aabb_matches_hand_calculation():
    # AABBAABB at an even gate pitch p: A sits at 0, 1, 4, 5 and B at 2, 3, 6, 7 pitches, so A is 2 p left of B.
    # p is the gate length and one contact with its gate spacing on each side: 4 + 0.17 + 2 * 0.055 = 4.28 um.
    figure = Pair(**{**README, "pattern": "AABB"}).gradient()
    assert figure["offset_x_um"] == pytest.approx(-8.56, abs=1e-6)
    assert figure["mismatch_x_mV"] == pytest.approx(-8.56, abs=1e-6)
    assert figure["offset_y_um"] == 0


def test_place_returns_pins_on_metal():
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("pair")
    pins = Pair(**README).place(cell)
    assert set(pins) == {"DA", "DB", "GA", "GB", "S", "B"}
    for net, shapes in pins.items():
        assert shapes, net
        assert all(layer in ("met1", "met2") for layer, _box in shapes)


def test_drawn_pair_passes_the_audit(tmp_path):
    paths = Pair(**README).write(tmp_path)
    rings = tmp_path / "rings.toml"
    rings.write_text('[[ring]]\ncell = "pair"\ntype = "ptap"\nrail = "B"\n')
    result = audit.audit(paths["gds"], rings)
    assert result.ok, audit.report(result)


def test_pair_without_ring_has_its_gates_audited(tmp_path):
    paths = Pair(**{**README, "ring": "none", "dummies": 0}).write(tmp_path)
    result = audit.audit(paths["gds"], None)
    assert result.ok and result.gates == 8


SELF_CASCODE = {"dev": "nfet_01v8_lvt", "w": 2, "l": 4, "ratio": "1:10", "pattern": "centroid", "common": "gate",
                "name": "cascode"}


def test_common_gate_pair_gives_each_device_its_source():
    pair = Pair(**SELF_CASCODE)
    lines = [line for line in pair.fragment().splitlines() if line.startswith("X")]
    assert pair.fragment().splitlines()[1] == ".subckt cascode DA DB SA SB G B"
    assert sum(" DA G SA B " in line for line in lines) == 1
    assert sum(" DB G SB B " in line for line in lines) == 10
    assert sum(" B B B B " in line for line in lines) == 2
    assert not any(" S " in line for line in lines)


def test_common_gate_row_shares_diffusion_only_within_a_device():
    pair = Pair(**SELF_CASCODE)
    assert pair.order == "BBBBBABBBBB"
    # dummies, five B, the lone A, five B, dummies
    assert len(pair.plan.islands) == 5
    for left, right in zip(pair.plan.fingers, pair.plan.fingers[1:]):
        if not left.dummy and not right.dummy and left.device != right.device:
            assert {left.right, right.left} == {"DB", "SA"} or {left.right, right.left} == {"DA", "SB"}


def test_common_gate_pair_passes_the_audit_and_has_its_pins(tmp_path):
    pair = Pair(**SELF_CASCODE)
    paths = pair.write(tmp_path)
    rings = tmp_path / "rings.toml"
    rings.write_text('[[ring]]\ncell = "cascode"\ntype = "ptap"\nrail = "B"\n')
    result = audit.audit(paths["gds"], rings)
    assert result.ok, audit.report(result)
    layout = db.Layout()
    layout.dbu = kit.DBU
    found = pair.place(layout.create_cell("cascode"))
    assert set(found) == {"DA", "DB", "SA", "SB", "G", "B"} and all(found.values())


def test_unknown_common_terminal_is_refused():
    with pytest.raises(PrimitiveError, match="common"):
        Pair(**{**SELF_CASCODE, "common": "drain"})


def test_command_takes_the_common_gate(tmp_path, capsys):
    args = ["--dev", "nfet_01v8_lvt", "--w", "2", "--l", "4", "--ratio", "1:10", "--pattern", "centroid",
            "--common", "gate", "--name", "cascode", "--out", str(tmp_path)]
    assert cli.main(["pair", *args]) == 0
    assert ".subckt cascode DA DB SA SB G B" in (tmp_path / "cascode" / "cascode.spice").read_text()


def test_command_writes_the_four_files(tmp_path, capsys):
    assert cli.main(["pair", *README_ARGS, "--out", str(tmp_path)]) == 0
    folder = tmp_path / "pair"
    assert sorted(path.name for path in folder.iterdir()) == ["audit.toml", "audit.txt", "gradient.json", "pair.gds",
                                                               "pair.spice"]
    assert (folder / "audit.txt").read_text().startswith("AUDIT PASS")
    assert json.loads((folder / "gradient.json").read_text())["offset_x_um"] == 0
    assert "AUDIT PASS" in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    ["--dev", "nokit"],
    ["--w", "0.3"],
    ["--l", "25"],
    ["--pattern", "ABBA", "--nf", "3"],
    ["--ratio", "1:x"],
])
def test_command_refuses_and_writes_nothing(tmp_path, capsys, change):
    args = README_ARGS + change
    assert cli.main(["pair", *args, "--out", str(tmp_path)]) != 0
    assert list(tmp_path.iterdir()) == []
    assert "error" in capsys.readouterr().err


def project(folder, ring_type):
    design = folder / "designs" / "primitives"
    design.mkdir(parents=True)
    (design / "cells.toml").write_text('[[pair]]\nname = "pair_nfet"\ndev = "nfet_01v8_lvt"\nw = 1\nl = 4\nnf = 4\n')
    (design / "pair_nfet.audit.toml").write_text(f'[[ring]]\ncell = "pair_nfet"\ntype = "{ring_type}"\nrail = "B"\n')


def build_and_check(folder, monkeypatch, ring_type):
    project(folder, ring_type)
    monkeypatch.chdir(folder)
    calls = []
    monkeypatch.setattr(cli.subprocess, "call", lambda command: calls.append(command) or 0)
    return cli.main(["build", "primitives"]), cli.main(["check", "primitives"]), calls


def test_check_runs_signoff_after_a_clean_audit(tmp_path, monkeypatch):
    assert build_and_check(tmp_path, monkeypatch, "ptap") == (0, 0, [["signoff", "run", "signoff/primitives.toml"]])


def test_check_runs_signoff_after_a_failed_audit_and_fails(tmp_path, monkeypatch):
    assert build_and_check(tmp_path, monkeypatch, "nwell") == (0, 1, [["signoff", "run", "signoff/primitives.toml"]])


def test_check_fails_when_signoff_fails_after_a_clean_audit(tmp_path, monkeypatch):
    project(tmp_path, "ptap")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli.subprocess, "call", lambda command: 1)
    assert cli.main(["build", "primitives"]) == 0
    assert cli.main(["check", "primitives"]) == 1


def test_check_fails_when_nothing_was_built(tmp_path, monkeypatch):
    project(tmp_path, "ptap")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli.subprocess, "call", lambda command: 0)
    assert cli.main(["check", "primitives"]) != 0


def test_build_of_a_missing_design_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", "primitives"]) == 2


def test_build_of_a_design_with_an_unknown_kind_fails(tmp_path, monkeypatch, capsys):
    project(tmp_path, "ptap")
    with (tmp_path / "designs" / "primitives" / "cells.toml").open("a") as handle:
        handle.write('\n[[capacitor]]\nname = "c"\n')
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", "primitives"]) == 2
    assert "capacitor" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# three rows

FOLDED = {**SELF_CASCODE, "rows": 3}


def folded_rings(tmp_path, name):
    rings = tmp_path / "rings.toml"
    rings.write_text(f'[[ring]]\ncell = "{name}"\ntype = "ptap"\nrail = "B"\n')
    return rings


def test_one_to_ten_folds_into_a_two_dimensional_centroid():
    pair = Pair(**FOLDED)
    assert pair.orders == ["BBBB", "BAB", "BBBB"] and pair.order == "BBBB/BAB/BBBB"
    figure = pair.gradient()
    assert figure["rows"] == ["BBBB", "BAB", "BBBB"]
    assert figure["offset_x_um"] == pytest.approx(0, abs=1e-3) and figure["offset_y_um"] == pytest.approx(0, abs=1e-3)
    # the array's middle: half the bottom row's width, and the middle row's diffusion centre
    trans = pair.placements()[1]
    middle = [pair.plan.islands[-1][1] / 2 * kit.DBU, (trans.disp.y + pair.plans[1].w / 2) * kit.DBU]
    for name in ("centroid_a_um", "centroid_b_um"):
        assert figure[name] == pytest.approx(middle, abs=1e-3)


@pytest.mark.parametrize("ratio, rows", [
    ("1:4", ["BB", "A", "BB"]),
    ("2:6", ["BAB", "BB", "BAB"]),        # the even A count split between the outer rows
    ("1:2", ["B", "A", "B"]),             # outer rows exactly as wide as the middle one
    ("4:5", ["ABA", "BBB", "ABA"]),
    ("5:4", ["ABA", "BAB", "ABA"]),
])
def test_fold_keeps_every_row_symmetric_and_the_centroids_together(ratio, rows):
    for common in COMMONS:
        pair = Pair(**{**FOLDED, "ratio": ratio, "common": common})
        assert pair.orders == rows
        figure = pair.gradient()
        assert figure["offset_x_um"] == pytest.approx(0, abs=1e-3)
        assert figure["offset_y_um"] == pytest.approx(0, abs=1e-3)
        for plan in pair.plans:
            ends = plan.islands[0][0] + plan.islands[-1][1]
            edges = sorted(finger.edge for finger in plan.fingers)
            assert [ends - edge - plan.l for edge in reversed(edges)] == edges
        assert max(plan.islands[-1][1] for plan in pair.plans) == pair.plan.islands[-1][1]


@pytest.mark.parametrize("change, message", [
    ({"ratio": "2:2"}, "cannot fold"),      # A / BB / A: the outer rows narrower than the middle one
    ({"ratio": "2:4"}, "cannot fold"),      # BAB / nothing / BAB: no middle row
    ({"ratio": "1:3"}, "even finger count"),
    ({"pattern": "ABBA", "ratio": "1:1", "nf": 4}, "only in pattern centroid"),
    ({"rows": 2}, "rows must be 1 or 3"),
    ({"rows": "3"}, "rows must be 1 or 3"),
])
def test_fold_that_cannot_be_drawn_is_refused(change, message):
    with pytest.raises(PrimitiveError, match=message):
        Pair(**{**FOLDED, **change})


def test_fold_fragment_has_a_line_for_every_finger_of_every_row():
    lines = [line for line in Pair(**FOLDED).fragment().splitlines() if line.startswith("X")]
    assert len(lines) == 11 + 6
    assert sum(" DA G SA B " in line for line in lines) == 1
    assert sum(" DB G SB B " in line for line in lines) == 10
    assert sum(" B B B B " in line for line in lines) == 6


@pytest.mark.parametrize("common", COMMONS)
def test_drawn_fold_passes_the_audit(tmp_path, common):
    pair = Pair(**{**FOLDED, "common": common})
    paths = pair.write(tmp_path)
    result = audit.audit(paths["gds"], folded_rings(tmp_path, pair.name))
    assert result.ok, audit.report(result)
    assert result.gates == 11 + 6 and len(result.rings) == 1


def test_drawn_fold_has_each_port_labelled_once_and_every_bus_as_a_pin():
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("cascode")
    found = Pair(**FOLDED).place(cell)
    labels = []
    for layer in ("met1", "met2"):
        labels += [shape.text.string for shape in cell.shapes(layout.layer(*kit.LABELS[layer])).each()]
    assert sorted(labels) == sorted(GATE_PORTS)
    for port in ("DA", "DB", "SA", "SB", "G"):
        boxes = [box for layer, box in found[port] if layer == "met2"]
        assert len(boxes) == 3 and len({box.bottom for box in boxes}) == 3, port
    assert [layer for layer, _box in found["B"]] == ["met1"]


RULES = [("poly", 0.21), ("met1", 0.14), ("met2", 0.14), ("diff", 0.27)]


@pytest.mark.parametrize("change", [{}, {"common": "source"}, {"ratio": "2:6", "l": 0.5},
                                    {"dev": "pfet_01v8_lvt", "ring": "nwell", "ratio": "4:5"}])
def test_drawn_fold_keeps_its_spacings(change):
    layout, cell, _pins = Pair(**{**FOLDED, **change}).layout()
    for layer, space in RULES:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()
        assert region.space_check(round(space / kit.DBU)).is_empty(), layer


def spacing_errors(box_a, box_b, space):
    region = db.Region(db.Box(*box_a)) + db.Region(db.Box(*box_b))
    return region.merged().space_check(round(space / kit.DBU)).count()


def test_spacing_check_sees_a_gap_just_under_the_rule():
    assert spacing_errors((0, 0, 200, 200), (200 + 140, 0, 600, 200), 0.14) == 0
    assert spacing_errors((0, 0, 200, 200), (200 + 135, 0, 600, 200), 0.14) == 1


def lower_left(pair):
    """The bottom row's left dummy gate and the ring's outer corner, from the cell's lower-left corner."""
    layout, cell, _pins = pair.layout()
    corner = cell.bbox().p1
    gates = (db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"])))
             & db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"]))))
    gate = min((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.bottom, box.left))
    ring = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["tap"]))).bbox()
    return gate.p1 - corner, ring.p1 - corner


def test_fold_keeps_the_bottom_row_and_ring_where_one_row_has_them():
    one, three = Pair(**SELF_CASCODE), Pair(**FOLDED)
    assert three.plan.fingers[0].dummy and three.plan.fingers[0].edge == one.plan.fingers[0].edge
    assert lower_left(three) == lower_left(one)


ONE_ROW = tomllib.loads((Path(__file__).parent / "cases" / "pair_one_row.toml").read_text())["cell"]


@pytest.mark.parametrize("entry", ONE_ROW, ids=[entry["name"] for entry in ONE_ROW])
def test_one_row_pair_is_drawn_as_before(entry):
    parameters = {key: item for key, item in entry.items() if key != "digest"}
    assert pair_one_row.digest(Pair(**parameters)) == entry["digest"]
    assert pair_one_row.digest(Pair(**parameters, rows=1)) == entry["digest"]
