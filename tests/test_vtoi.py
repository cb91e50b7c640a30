import math
import sys
from pathlib import Path

import numpy
import pytest

from fiemo import cli, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import ekv, ptat, vtoi  # noqa: E402

TARGETS = "[vtoi]\ncharge_nA = 20\ntail_nA = 25\n"
UT = ptat.thermal_voltage(27)
# A finger whose specific current is far above the currents here runs in weak inversion.
WEAK = {"vt": 0.45, "n": 1.3, "is": 1.0}


# targets

def test_targets_are_read(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text(TARGETS)
    assert vtoi.read_targets(path) == {"charge_nA": 20.0, "tail_nA": 25.0}


@pytest.mark.parametrize("text", [
    "",
    "[ptat]\nvptat_mV = 70\n",
    "[vtoi]\ncharge_nA = 20\n",
    "[vtoi]\ncharge_nA = '20'\ntail_nA = 25\n",
    "[vtoi]\ncharge_nA = true\ntail_nA = 25\n",
    "[vtoi]\ncharge_nA = 0\ntail_nA = 25\n",
    "[vtoi]\ncharge_nA = -20\ntail_nA = 25\n",
    "[vtoi]\ncharge_nA = inf\ntail_nA = 25\n",
    "[vtoi]\ncharge_nA = nan\ntail_nA = 25\n",
    "[vtoi]\ncharge_nA = 20\ntail_nA = 25\nreplica_nA = 5\n",
    "[vtoi\ncharge_nA = 20\n",
    "vtoi = 3\n",
])
def test_garbled_targets_fail(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(vtoi.SizingError):
        vtoi.read_targets(path)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(vtoi.SizingError, match="does not exist"):
        vtoi.read_targets(tmp_path / "absent.toml")


def test_build_fails_on_garbled_vtoi_targets(tmp_path, monkeypatch, capsys):
    text = (ROOT / "designs/tsense/targets.toml").read_text().replace("charge_nA = 20", "charge_nA = 'twenty'")
    path = tmp_path / "targets.toml"
    path.write_text(text)
    monkeypatch.setattr(ptat, "TARGETS", path)
    monkeypatch.setattr(vtoi, "TARGETS", path)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["build", "tsense"]) != 0
    assert "charge_nA" in capsys.readouterr().err


# EKV model

@pytest.mark.parametrize("x", [-12.0, -3.0, 0.0, 2.5, 20.0])
def test_ekv_inverse_undoes_ekv(x):
    assert ekv.ekv_inverse(float(ekv.ekv(x))) == pytest.approx(x, abs=1e-9)


def test_ekv_meets_its_weak_and_strong_asymptotes():
    assert float(ekv.ekv(-20)) == pytest.approx(math.exp(-20), rel=1e-3)
    assert float(ekv.ekv(60)) == pytest.approx(60 ** 2 / 4, rel=1e-9)


@pytest.mark.parametrize("current", [0.0, -1.0, math.nan])
def test_ekv_inverse_refuses_a_current_that_is_not_positive(current):
    with pytest.raises(vtoi.SizingError):
        ekv.ekv_inverse(current)


def test_weak_inversion_stack_copies_ib_times_the_drain_factor():
    # By hand: 25 nA x 6/7 x (1 - exp(-73 mV / UT)) with UT = 25.87 mV is 25 x 0.85714 x 0.94047 = 20.152 nA.
    found = vtoi.strings(WEAK, 25e-9, 0.073, 27, series=7, replica_series=6)
    assert found["current"] == pytest.approx(25e-9 * 6 / 7 * (1 - math.exp(-0.073 / UT)), rel=1e-4)
    assert found["current"] == pytest.approx(20.152e-9, rel=1e-3)
    assert found["inversion"] < 1e-3


def test_a_wider_stack_passes_proportionally_more():
    narrow = vtoi.strings(WEAK, 25e-9, 0.073, 27, 7, 6)["current"]
    wide = vtoi.strings(WEAK, 25e-9, 0.073, 27, 7, 6, width_ratio=4)["current"]
    assert wide == pytest.approx(4 * narrow, rel=1e-9)


def test_strong_inversion_stack_passes_less_than_weak_for_the_same_strings():
    strong = {"vt": 0.45, "n": 1.3, "is": 2e-9}
    assert vtoi.strings(strong, 25e-9, 0.073, 27, 7, 6)["current"] < vtoi.strings(WEAK, 25e-9, 0.073, 27, 7, 6)["current"]
    assert vtoi.strings(strong, 25e-9, 0.073, 27, 7, 6)["overdrive"] > 0


# series counts

@pytest.mark.parametrize("series, replica_series", [(4, 3), (3, 4), (5, 2), (2, 5)])
def test_choose_finds_the_exact_ratio_in_either_order(series, replica_series):
    target = vtoi.strings(WEAK, 25e-9, 0.073, 27, series, replica_series)["current"]
    assert vtoi.choose(WEAK, 25e-9, 0.073, 27, target)[:2] == (series, replica_series)


def test_choose_takes_the_fewer_fingers_where_two_ratios_tie():
    target = vtoi.strings(WEAK, 25e-9, 0.073, 27, 8, 6)["current"]
    assert vtoi.choose(WEAK, 25e-9, 0.073, 27, target)[:2] == (4, 3)


def test_choose_stays_within_the_finger_limit():
    series, replica_series, _found = vtoi.choose(WEAK, 25e-9, 0.073, 27, 1e-12)
    assert series <= vtoi.MOST_FINGERS and replica_series <= vtoi.MOST_FINGERS


# characterisation and sizes

def model_curve(count=91):
    gates = numpy.linspace(0.05, 0.95, count)
    return gates, 4.8e-7 * ekv.ekv((gates - 0.45) / (1.24 * UT))


def test_fit_recovers_a_curve_drawn_from_the_model():
    fit = ekv.fit_ekv(*model_curve(), 27)
    assert fit["vt"] == pytest.approx(0.45, abs=1e-4)
    assert fit["n"] == pytest.approx(1.24, rel=1e-4)
    assert fit["is"] == pytest.approx(4.8e-7, rel=1e-3)


@pytest.mark.parametrize("miss, accepted", [(0.22, True), (0.28, False)])
def test_fit_refuses_a_point_just_past_its_error_limit(miss, accepted):
    gates, currents = model_curve()
    currents[60] *= math.exp(miss)
    if accepted:
        assert ekv.fit_ekv(gates, currents, 27)["fit_error"] <= ekv.FIT_ERROR
    else:
        with pytest.raises(vtoi.SizingError, match="misses a point"):
            ekv.fit_ekv(gates, currents, 27)


@pytest.mark.parametrize("above, accepted", [(10, True), (9, False)])
def test_fit_needs_ten_points_over_ten_picoamperes(above, accepted):
    gates, currents = model_curve()
    currents[:-above] = 1e-12
    if accepted:
        assert ekv.fit_ekv(gates, currents, 27)["fit_error"] <= ekv.FIT_ERROR
    else:
        with pytest.raises(vtoi.SizingError, match="only 9"):
            ekv.fit_ekv(gates, currents, 27)


def test_stack_finger_fits_the_ekv_model(tmp_path):
    fit = ekv.characterise(tmp_path, vtoi.STACK)
    assert 0.3 < fit["vt"] < 0.6
    assert 1.1 < fit["n"] < 1.6
    assert fit["fit_error"] < 0.25


def test_charge_current_is_near_its_target(sizes):
    predicted = sizes["vtoi"]["predicted"]
    assert predicted["charge_nA"] == pytest.approx(sizes["vtoi"]["targets"]["charge_nA"], rel=0.03)


def test_stack_and_replica_share_their_finger(sizes):
    stack = sizes["vtoi"]["stack"]
    assert stack["w"] == stack["replica_w"] == vtoi.STACK["w"]
    assert stack["l"] == vtoi.STACK["l"]


def test_bias_copies_are_fingers_of_the_ptat_mirror(sizes):
    bias, mirror = sizes["vtoi"]["bias"], sizes["mirror"]
    assert (bias["dev"], bias["w"], bias["l"]) == (mirror["dev"], mirror["w"], mirror["l"])
    assert bias["replica"] == mirror["nf"]


# second simulation

def test_sizing_agrees_with_the_schematic_operating_point(built, sizes, tmp_path):
    # The drawn schematic of all three cells, run through the cell bench at tt and 27 °C. Close enough to catch a
    # factor of 2; the sizing model takes IB and VPTAT as tsense_ptat's sizing predicts them.
    cells = "\n".join((built / f"{name}.spice").read_text() for name in ("tsense_ptat", "tsense_vtoi", "tsense_cap"))
    bench = (ROOT / "benches/tsense/vtoi.sp").read_text().replace("{vdd}", "1.0")
    title, _newline, body = bench.partition("\n")
    found = spice.run(title + "\n" + cells + "\n" + body, tmp_path, ["charge", "discharge", "residual"])
    assert found["charge"] == pytest.approx(sizes["vtoi"]["predicted"]["charge_nA"], rel=0.15)
    assert found["discharge"] == pytest.approx(found["charge"], rel=0.05)
