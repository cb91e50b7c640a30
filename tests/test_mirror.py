import json
import math
import re

import klayout.db as db
import pytest

from fiemo import audit, cli, kit, spice
from fiemo.mirror import Mirror, interleave, parse_ratio, ratio_error, sequence
from fiemo.primitive import PrimitiveError

README = dict(dev="pfet_01v8_lvt", l=2, ratio="1:1:4", pattern="centroid", ring="nwell")
README_ARGS = ["--dev", "pfet_01v8_lvt", "--l", "2", "--ratio", "1:1:4", "--pattern", "centroid", "--ring", "nwell"]


def test_readme_mirror_has_stated_defaults():
    mirror = Mirror(**README)
    assert (mirror.w, mirror.nf, mirror.rows, mirror.dummies, mirror.diode) == (1.0, 2, 1, 1, True)
    assert mirror.counts == [2, 2, 8]
    assert mirror.ports == ["IN", "OUT1", "OUT2", "S", "B"]


@pytest.mark.parametrize("text", ["1", "1:0", "0:1", "a:b", "1-1", "", "1.5:1", "1::1", "1:1:"])
def test_malformed_ratio_is_refused(text):
    with pytest.raises(PrimitiveError):
        parse_ratio(text)


def test_ratio_reads_reference_and_outputs():
    assert parse_ratio("1:1:4") == [1, 1, 4]
    assert parse_ratio(" 2 : 3 ") == [2, 3]


@pytest.mark.parametrize("counts, expected", [([1, 3], [1, 0, 1, 1]), ([3, 1], [0, 0, 1, 0]), ([2, 2], [0, 1, 0, 1])])
def test_interleave_spreads_each_device_evenly_in_either_order(counts, expected):
    assert interleave(counts) == expected


def test_centroid_row_is_a_palindrome_with_the_odd_device_in_the_middle():
    order = sequence("centroid", [1, 2, 4], 1)
    assert order == order[::-1] and order[len(order) // 2] == 0
    assert [order.count(device) for device in range(3)] == [1, 2, 4]


@pytest.mark.parametrize("pattern, counts, rows", [
    ("centroid", [1, 1, 4], 1),       # two odd counts: no palindrome holds them
    ("centroid", [2, 3], 2),          # an odd count cannot be split between two rows
    ("interdigitated", [1, 2], 2),
    ("spiral", [2, 2], 1),
    ("centroid", [2, 2], 3),
])
def test_pattern_that_cannot_hold_the_ratio_is_refused(pattern, counts, rows):
    with pytest.raises(PrimitiveError):
        sequence(pattern, counts, rows)


@pytest.mark.parametrize("change", [
    {"dev": "nokit"},
    {"w": 0.415},
    {"l": 20.005},
    {"l": 0.345},            # one grid step under pfet_01v8_lvt's shortest gate
    {"w": 1.0001},
])
def test_size_outside_the_models_is_refused(change):
    with pytest.raises(kit.KitError):
        Mirror(**{**README, **change})


@pytest.mark.parametrize("change", [
    {"nf": 0}, {"nf": 1}, {"dummies": -1}, {"rows": 2, "nf": 1}, {"diode": "yes"}, {"ring": "ptap"},
    {"ring": "none"}, {"name": "a b"}, {"pattern": "ABBA"}, {"ratio": "4"},
])
def test_other_bad_parameters_are_refused(change):
    with pytest.raises(PrimitiveError):
        Mirror(**{**README, **change})


def test_fragment_has_one_line_a_finger_with_the_gate_on_the_reference_drain():
    text = Mirror(**README).fragment()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 12 + 2
    assert all(line.endswith("sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1") for line in devices)
    assert sum(line.split()[1:5] == ["IN", "IN", "S", "B"] for line in devices) == 2
    assert sum(line.split()[1:5] == ["OUT1", "IN", "S", "B"] for line in devices) == 2
    assert sum(line.split()[1:5] == ["OUT2", "IN", "S", "B"] for line in devices) == 8
    assert sum(line.split()[1:5] == ["B"] * 4 for line in devices) == 2
    assert ".subckt mirror IN OUT1 OUT2 S B" in text
    assert not re.search(r"\bm\s*=", text)


def test_fragment_of_a_separate_gate_and_two_rows():
    mirror = Mirror(dev="pfet_01v8_lvt", l=1, ratio="1:2", pattern="interdigitated", rows=2, diode=False)
    text = mirror.fragment()
    devices = [line.split()[1:5] for line in text.splitlines() if line.startswith("X")]
    assert mirror.ports == ["IN", "G", "OUT1", "S", "B"]
    assert devices.count(["IN", "G", "S", "B"]) == 2 and devices.count(["OUT1", "G", "S", "B"]) == 4
    assert devices.count(["B"] * 4) == 4


def test_fragment_mirrors_its_ratio_in_ngspice(tmp_path):
    mirror = Mirror(dev="nfet_01v8_lvt", l=2, ratio="1:1:4", name="sink")
    deck = f"""* fragment of a 1:1:4 sink at 20 nA
{mirror.fragment()}
vsupply vdd 0 1.0
iref vdd in 20n
eone xone 0 in 0 1
efour xfour 0 in 0 1
vone xone one 0
vfour xfour four 0
xsink in one four 0 0 sink
.control
op
let ione = i(vone)
let ifour = i(vfour)
print ione ifour
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["ione", "ifour"], corner="tt", temp=27)
    assert found["ione"] == pytest.approx(20e-9, rel=0.01)
    assert found["ifour"] == pytest.approx(80e-9, rel=0.01)


def test_gradient_of_the_centroid_is_zero_in_one_row_and_in_two():
    for change in ({}, {"rows": 2}, {"dev": "nfet_01v8_lvt", "ring": "ptap", "ratio": "1:1:1"},
                   {"ratio": "1:2", "nf": 1}):
        figure = Mirror(**{**README, **change}).gradient()
        for item in figure["outputs"].values():
            assert [item[key] for key in ("offset_x_um", "offset_y_um", "ratio_error_x_pct", "ratio_error_y_pct")] == [0] * 4


def test_two_row_centroid_turns_the_second_row_round():
    figure = Mirror(**{**README, "rows": 2}).gradient()
    first, second = figure["rows"]
    assert second == first[::-1]
    assert len(set(figure["centroids_um"][device][1] for device in ("REF", "OUT1", "OUT2"))) == 1


def test_gradient_of_interdigitated_pair_matches_hand_calculation():
    # R A on one island, at a gate pitch of l plus one contact with its gate spacing on each side:
    # 2 + 0.17 + 2 * 0.055 = 2.28 um, so OUT1 sits 2.28 um right of the reference. In weak inversion its current
    # is exp(-2.28 mV / (1.3 * 25.865 mV)) = 0.93444 of the reference's, an error of -6.556 %.
    figure = Mirror(dev="nfet_01v8_lvt", l=2, nf=1, ratio="1:1", pattern="interdigitated").gradient()
    item = figure["outputs"]["OUT1"]
    assert figure["rows"] == ["RA"]
    assert item["offset_x_um"] == pytest.approx(2.28, abs=1e-6)
    assert item["mismatch_x_mV"] == pytest.approx(2.28, abs=1e-6)
    assert item["ratio_error_x_pct"] == pytest.approx(-6.556, abs=1e-3)
    assert item["offset_y_um"] == 0 and item["ratio_error_y_pct"] == 0


def test_ratio_error_sense():
    assert ratio_error(0) == 0
    assert ratio_error(1.0) < 0 < ratio_error(-1.0)
    assert ratio_error(-1.0) == pytest.approx(100 * (math.exp(1 / (1.3 * 25.865)) - 1))


def test_place_returns_pins_on_metal():
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("mirror")
    pins = Mirror(**README, diode=False).place(cell)
    assert set(pins) == {"IN", "G", "OUT1", "OUT2", "S", "B"}
    for net, shapes in pins.items():
        assert shapes, net
        assert all(layer in ("met1", "met2") for layer, _box in shapes)


@pytest.mark.parametrize("change", [{}, {"rows": 2}, {"diode": False, "rows": 2, "pattern": "interdigitated"},
                                    {"dev": "nfet_01v8_lvt", "ring": "ptap", "ratio": "1:1:1", "dummies": 2}])
def test_drawn_mirror_passes_the_audit(tmp_path, change):
    mirror = Mirror(**{**README, **change})
    paths = mirror.write(tmp_path)
    rings = tmp_path / "rings.toml"
    rings.write_text(f'[[ring]]\ncell = "mirror"\ntype = "{mirror.ring}"\nrail = "B"\n')
    result = audit.audit(paths["gds"], rings)
    assert result.ok, audit.report(result)
    assert result.gates == sum(mirror.counts) + 2 * mirror.dummies * mirror.rows


def test_mirror_without_ring_has_its_gates_audited(tmp_path):
    paths = Mirror(dev="nfet_01v8_lvt", l=2, ratio="1:1:4", ring="none", dummies=0).write(tmp_path)
    result = audit.audit(paths["gds"], None)
    assert result.ok and result.gates == 12


def test_command_writes_the_five_files(tmp_path, capsys):
    assert cli.main(["mirror", *README_ARGS, "--out", str(tmp_path)]) == 0
    folder = tmp_path / "mirror"
    assert sorted(path.name for path in folder.iterdir()) == ["audit.toml", "audit.txt", "gradient.json", "mirror.gds",
                                                               "mirror.spice"]
    assert (folder / "audit.txt").read_text().startswith("AUDIT PASS")
    assert json.loads((folder / "gradient.json").read_text())["outputs"]["OUT2"]["offset_x_um"] == 0
    assert "AUDIT PASS" in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    ["--dev", "nokit"],
    ["--w", "0.3"],
    ["--l", "25"],
    ["--nf", "1"],
    ["--ratio", "1:x"],
    ["--rows", "3"],
])
def test_command_refuses_and_writes_nothing(tmp_path, capsys, change):
    assert cli.main(["mirror", *README_ARGS, *change, "--out", str(tmp_path)]) != 0
    assert list(tmp_path.iterdir()) == []
    assert "error" in capsys.readouterr().err
