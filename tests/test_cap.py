import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fiemo import audit, cli, kit, spice
from fiemo.caparray import check_unit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import cap, ptat  # noqa: E402

TARGETS = "[cap]\nct_fF = 800\n"
MODEL = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def model():
    return cap.Model()


def targets(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


# kit model

def test_unit_capacitance_matches_the_hand_calculation(model):
    # The kit declares 2 fF/um2 over the drawn side plus 0.15 um: 2 x 1.15^2 and 2 x 20.15^2.
    assert model(1.0) == pytest.approx(2.645, rel=1e-9)
    assert model(20.0) == pytest.approx(812.045, rel=1e-9)


@pytest.mark.parametrize("side", [0.995, 20.005, 4.3201])
def test_unit_off_the_kit_rules_or_the_grid_is_refused(model, side):
    with pytest.raises(kit.KitError):
        model(side)


# targets

def test_targets_are_read(tmp_path):
    assert cap.read_targets(targets(tmp_path, TARGETS)) == {"ct_fF": 800.0}


def test_project_targets_plan_800_fF():
    assert cap.read_targets() == {"ct_fF": 800.0}


@pytest.mark.parametrize("text", [
    "",
    "[ptat]\nvptat_mV = 70\n",
    "[cap]\n",
    TARGETS.replace("800", '"800"'),
    TARGETS.replace("800", "true"),
    TARGETS.replace("800", "0"),
    TARGETS.replace("800", "-800"),
    TARGETS.replace("800", "nan"),
    TARGETS.replace("800", "inf"),
    TARGETS.replace("800", "800 fF"),
    TARGETS + "temp = 27\n",
    "cap = 800\n",
])
def test_garbled_targets_fail(tmp_path, text):
    with pytest.raises(ptat.SizingError):
        cap.read_targets(targets(tmp_path, text))


def test_missing_targets_fail(tmp_path):
    with pytest.raises(ptat.SizingError, match="does not exist"):
        cap.read_targets(tmp_path / "targets.toml")


def test_build_fails_on_a_garbled_cap_table(tmp_path, monkeypatch, capsys):
    text = (ROOT / "designs/tsense/targets.toml").read_text().replace("ct_fF = 800", "ct_fF = -800")
    monkeypatch.setattr(cap, "TARGETS", targets(tmp_path, text))
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["build", "tsense"]) == 2
    assert "SizingError" in capsys.readouterr().err
    assert not (tmp_path / "build" / "tsense" / "tsense_cap.gds").exists()


# sizing

@pytest.mark.parametrize("target", [800, 150, 3000])
def test_sizing_meets_the_target_within_two_percent(target, model):
    table = cap.size({"ct_fF": target})["cap"]
    check_unit(table["unit"])
    assert table["predicted_fF"] == pytest.approx(table["units"] * model(table["unit"]), abs=1e-3)
    assert table["predicted_fF"] == pytest.approx(target / (1 + cap.WIRING), rel=0.02)
    assert table["node_fF"] == pytest.approx(target, rel=0.02)


@pytest.mark.parametrize("units_target, accepted", [
    # one unit of the least side gives 2.645 fF, which is 2 % above 2.5931 fF
    (2.594, True), (2.592, False),
    # 64 units of the greatest side give 51,970.9 fF, which is 2 % below 53,031.5 fF
    (53030, True), (53033, False),
])
def test_targets_just_inside_and_past_the_reach_of_the_sizing(units_target, accepted):
    target = units_target * (1 + cap.WIRING)
    if accepted:
        table = cap.size({"ct_fF": target})["cap"]
        assert abs(table["predicted_fF"] - units_target) <= 0.02 * units_target
    else:
        with pytest.raises(ptat.SizingError, match="comes within 2%"):
            cap.size({"ct_fF": target})


def test_every_candidate_is_on_the_grid_and_within_the_tolerance(model):
    found = cap.candidates(800, model)
    assert [each["units"] for each in found] == list(range(1, cap.MOST_UNITS + 1))
    for each in found:
        check_unit(each["unit"])
        assert abs(each["predicted_fF"] - 800) <= 16


def candidate(units, width, height):
    return {"unit": 5.0, "units": units, "predicted_fF": 800.0, "width_um": width, "height_um": height}


@pytest.mark.parametrize("first, second, chosen", [
    (candidate(20, 40, 40), candidate(15, 41, 40), 20),         # smaller area
    (candidate(20, 50, 32), candidate(15, 40, 40), 15),         # equal area, nearer square
    (candidate(20, 40, 40), candidate(15, 40, 40), 15),         # equal box, fewer units
])
def test_smallest_box_is_chosen_in_either_order(first, second, chosen):
    assert cap.smallest([first, second])["units"] == chosen
    assert cap.smallest([second, first])["units"] == chosen


def test_smallest_of_nothing_fails():
    with pytest.raises(ptat.SizingError):
        cap.smallest([])


def test_drawing_only_the_boxes_that_can_win_chooses_as_drawing_all(model):
    found = cap.candidates(800, model)
    everything = [{**each, **dict(zip(("width_um", "height_um"), cap.drawn_box(cap.array(each["unit"],
                                                                                         each["units"]))))}
                  for each in found]
    assert len(cap.boxed(found)) < len(found)
    assert cap.smallest(cap.boxed(found)) == cap.smallest(everything)


def test_sizes_table_holds_the_array_as_drawn(built, sizes):
    table = sizes["cap"]
    assert (table["dev"], table["dummies"], table["shield"]) == ("cap_mim_m3_1", 1, "met2")
    assert table["node_fF"] == pytest.approx(sizes["cap"]["target_fF"], rel=0.02)
    assert table["dummy_units"] == (table["rows"] + 2) * (table["columns"] + 2) - table["units"]
    layout = db.Layout()
    layout.read(str(built / "tsense_cap.gds"))
    box = layout.cell("tsense_cap_array").bbox()
    assert (box.width() * kit.DBU, box.height() * kit.DBU) == pytest.approx((table["width_um"], table["height_um"]))


# second simulation

def ramp(netlist, folder):
    """CT of a netlist as the current that a 1 V/us ramp on TOP draws, with BOTTOM and SHIELD at 0 V, in fF."""
    deck = "\n".join([
        "* CT from a 1 V/us ramp on TOP",
        Path(netlist).read_text(),
        "vtop top 0 pwl(0 0 1u 1)",
        "vbottom bottom 0 0",
        "vshield shield 0 0",
        "xct top bottom shield tsense_cap",
        ".control",
        "tran 1n 1u",
        "meas tran i_bottom avg i(vbottom) from=0.2u to=0.8u",
        "meas tran i_shield avg i(vshield) from=0.2u to=0.8u",
        "let ct = i_bottom * 1e9",
        "let shield = i_shield * 1e9",
        "echo ct = $&ct",
        "echo shield = $&shield",
        ".endc",
        ".end",
    ])
    return spice.run(deck, folder, ["ct", "shield"])


def test_predicted_ct_agrees_with_the_schematic_netlist(built, sizes, tmp_path):
    found = ramp(built / "tsense_cap.spice", tmp_path)
    assert found["ct"] == pytest.approx(sizes["cap"]["predicted_fF"], rel=0.03)
    assert found["shield"] == pytest.approx(0, abs=1e-3)


# views

def test_netlist_lists_each_unit_and_dummy(built, sizes):
    table = sizes["cap"]
    text = (built / "tsense_cap.spice").read_text()
    assert text.startswith("* Generated from designs/tsense/tsense_cap.spice.j2")
    assert re.search(r"^\.subckt tsense_cap TOP BOTTOM SHIELD$", text, re.MULTILINE)
    size = f"w={table['unit']:g} l={table['unit']:g}"
    assert len(re.findall(rf"^XC\w+ TOP BOTTOM {MODEL} {size}$", text, re.MULTILINE)) == table["units"]
    assert len(re.findall(rf"^XD\w+ SHIELD SHIELD {MODEL} {size}$", text, re.MULTILINE)) == table["dummy_units"]
    assert not re.search(r"\bm\s*=", text)


def test_ports_are_labelled_on_metal_in_the_top_cell(built, sizes):
    layout = db.Layout()
    layout.read(str(built / "tsense_cap.gds"))
    top = layout.cell("tsense_cap")
    assert [layout.cell(index).name for index in top.each_child_cell()] == ["tsense_cap_array"]
    found = {}
    for name, layer in (("TOP", "met4"), ("BOTTOM", "met3"), ("SHIELD", sizes["cap"]["shield"])):
        for text in top.shapes(layout.layer(*kit.LABELS[layer])).each():
            if text.is_text() and text.text.string == name:
                point = db.Box(text.text.trans.disp, text.text.trans.disp)
                found[name] = any(True for _shape in top.shapes(layout.layer(*kit.LAYERS[layer])).each_touching(point))
    assert found == {"TOP": True, "BOTTOM": True, "SHIELD": True}


def test_built_cell_exists_and_passes_its_audit(built, sizes):
    assert (built / "tsense_cap.spice").is_file() and (built / "tsense_cap.gds").is_file()
    result = audit.audit(built / "tsense_cap.gds", ROOT / "designs/tsense/tsense_cap.audit.toml")
    assert result.ok, audit.report(result)
    [array] = result.arrays
    table = sizes["cap"]
    assert (array.units, array.dummies) == (table["units"] + table["dummy_units"], table["dummy_units"])
