import math
import sys
from pathlib import Path

import numpy
import pytest

from fiemo import cli, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import comparator, ekv, ptat  # noqa: E402

TARGETS = ("[comparator.hi]\ntail_nA = 18.75\ndecision_nA = 37.5\nhysteresis_mV = 25\nlead_mV = 9.5\n"
           "[comparator.lo]\ntail_nA = 62.5\nhysteresis_mV = 25\nlead_mV = 10\n")
UT = ptat.thermal_voltage(27)


# targets

def test_targets_are_read(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text(TARGETS)
    assert comparator.read_targets(path) == {
        "hi": {"tail_nA": 18.75, "decision_nA": 37.5, "hysteresis_mV": 25.0, "lead_mV": 9.5},
        "lo": {"tail_nA": 62.5, "hysteresis_mV": 25.0, "lead_mV": 10.0}}


@pytest.mark.parametrize("text", [
    "",
    "[vtoi]\ncharge_nA = 20\n",
    TARGETS.split("[comparator.lo]")[0],
    "[comparator.lo]" + TARGETS.split("[comparator.lo]")[1],
    TARGETS.replace("lead_mV = 9.5\n", ""),
    TARGETS.replace("tail_nA = 18.75", "tail_nA = '18.75'"),
    TARGETS.replace("tail_nA = 62.5", "tail_nA = true"),
    TARGETS.replace("tail_nA = 62.5", "tail_nA = 0"),
    TARGETS.replace("decision_nA = 37.5", "decision_nA = -37.5"),
    TARGETS.replace("hysteresis_mV = 25\nlead_mV = 10", "hysteresis_mV = inf\nlead_mV = 10"),
    TARGETS.replace("lead_mV = 10", "lead_mV = nan"),
    TARGETS + "delay_us = 0.3\n",
    TARGETS.replace("[comparator.lo]", "[comparator.mid]\ntail_nA = 1\n[comparator.lo]"),
    "[comparator]\nhi = 3\nlo = 4\n",
    "[comparator.hi\ntail_nA = 12.5\n",
])
def test_garbled_targets_fail(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(comparator.SizingError):
        comparator.read_targets(path)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(comparator.SizingError, match="does not exist"):
        comparator.read_targets(tmp_path / "absent.toml")


def test_build_fails_on_garbled_comparator_targets(tmp_path, monkeypatch, capsys):
    text = (ROOT / "designs/tsense/targets.toml").read_text().replace("lead_mV = 10", "lead_mV = 'ten'")
    path = tmp_path / "targets.toml"
    path.write_text(text)
    monkeypatch.setattr(comparator, "TARGETS", path)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["build", "tsense"]) != 0
    assert "lead_mV" in capsys.readouterr().err


# hand cases of the weak-inversion forms

def test_hysteresis_of_a_holding_device_twice_the_diode():
    # n UT ln 2 at 27 °C with n = 1.3: 1.3 x 25.865 mV x 0.6931
    assert comparator.hysteresis(1.3, 27, 2) * 1e3 == pytest.approx(23.31, abs=0.01)


def test_lead_of_six_fingers_to_five():
    # n UT ln 1.2 at 27 °C with n = 1.3: 1.3 x 25.865 mV x 0.1823
    assert comparator.lead(1.3, 27, 6, 5) * 1e3 == pytest.approx(6.130, abs=0.005)


@pytest.mark.parametrize("nudge, other", [(-0.05e-3, 2), (0.05e-3, 3)])
def test_holding_device_is_picked_either_side_of_the_midpoint(nudge, other):
    middle = (comparator.hysteresis(1.3, 27, 2) + comparator.hysteresis(1.3, 27, 3)) / 2
    assert comparator.choose_other(1.3, 27, middle + nudge) == other


@pytest.mark.parametrize("nudge, fingers", [(-0.02e-3, (6, 5)), (0.02e-3, (5, 4))])
def test_pair_fingers_are_picked_either_side_of_the_midpoint(nudge, fingers):
    middle = (comparator.lead(1.3, 27, 6, 5) + comparator.lead(1.3, 27, 5, 4)) / 2
    assert comparator.choose_fingers(lambda reference: 1.3, 27, middle + nudge) == fingers


def test_a_hysteresis_target_past_the_widest_holding_device_takes_the_widest():
    assert comparator.choose_other(1.3, 27, 1.0) == comparator.MOST_OTHER


# local slope factor

def weak_curve(n=1.3, count=91):
    """A finger in weak inversion throughout: I = I0 exp((V - VT) / (n UT))."""
    gates = numpy.linspace(0.05, 0.95, count)
    return gates, 2e-7 * numpy.exp((gates - 0.45) / (n * UT))


def test_slope_factor_of_a_weak_inversion_curve():
    found = ekv.slope_factor(*weak_curve(), 1e-9, 27)
    assert found["n"] == pytest.approx(1.3, rel=1e-6)
    assert found["gate"] == pytest.approx(0.45 + 1.3 * UT * math.log(1e-9 / 2e-7), abs=1e-4)


@pytest.mark.parametrize("current", [1e-15, 10.0])
def test_slope_factor_outside_the_sweep_fails(current):
    with pytest.raises(ptat.SizingError, match="does not reach"):
        ekv.slope_factor(*weak_curve(), current, 27)


@pytest.mark.parametrize("edit", [
    lambda gates, currents: (gates[:2], currents[:2]),
    lambda gates, currents: (gates, currents[::-1]),
    lambda gates, currents: (gates, numpy.where(numpy.arange(len(currents)) == 40, -1e-9, currents)),
    lambda gates, currents: (gates[:-1], currents),
])
def test_a_garbled_sweep_fails(edit):
    with pytest.raises(ptat.SizingError):
        ekv.slope_factor(*edit(*weak_curve()), 1e-9, 27)


def test_pfet_finger_sweeps_like_an_nfet(tmp_path):
    gates, currents = ekv.sweep(tmp_path, comparator.INPUT["lo"])
    assert numpy.all(numpy.diff(currents) > 0)
    assert 1.2 < ekv.slope_factor(gates, currents, 1e-9, 27)["n"] < 2.2


# the sizes built

@pytest.mark.parametrize("kind", comparator.KINDS)
def test_currents_are_copies_of_ib(sizes, kind):
    sized, mirror = sizes[f"cmp_{kind}"], sizes["mirror"]
    bias = sized["bias"]
    finger = sizes["predicted"]["ib_nA"] / mirror["nf"] / bias["series"]
    assert (bias["dev"], bias["w"], bias["l"]) == (mirror["dev"], mirror["w"], mirror["l"])
    assert sized["predicted"]["tail_nA"] == pytest.approx(bias["fingers"] * finger, rel=1e-3)
    # tsense_cmp_hi's decision stage takes copies of its loads; tsense_cmp_lo's is the pair's load
    copies = sized["load"]["copies"] if kind == "hi" else 1
    assert sized["predicted"]["decision_nA"] == pytest.approx(sized["predicted"]["tail_nA"] * copies, rel=1e-3)


@pytest.mark.parametrize("kind", comparator.KINDS)
def test_active_trip_leads_the_reference_along_the_ramp(sizes, kind):
    sized = sizes[f"cmp_{kind}"]
    assert sized["input"]["ramp"] == sized["input"]["reference"] + 1
    assert math.copysign(1, sized["predicted"]["trip_mV"]) == (-1 if kind == "hi" else 1)


@pytest.mark.parametrize("kind", comparator.KINDS)
def test_devices_off_in_a_static_state_follow_the_leakage_rule(sizes, kind):
    sized = sizes[f"cmp_{kind}"]
    inverter = sized["inverter"]
    parts = [sized["decision"], sized["buffer"], {"dev": inverter["ndev"], "l": inverter["l"]},
             {"dev": inverter["pdev"], "l": inverter["l"]}, *([sized["load"]] if "load" in sized else [])]
    for part in parts:
        assert not part["dev"].endswith("_lvt") or part["l"] >= 1.0, part


# second simulation

def cells(built):
    return "\n".join((built / f"{name}.spice").read_text() for name in ("tsense_ptat", "tsense_cmp_hi", "tsense_cmp_lo"))


def test_tail_current_agrees_with_the_schematic_operating_point(built, sizes, tmp_path):
    # Close enough to catch a factor of 2; the sizing takes IB as tsense_ptat's sizing predicts it.
    tails = {"hi": ("xmn_tail", "nfet_01v8_lvt"), "lo": ("xmb", "pfet_01v8_lvt")}
    lines = ["* comparator tails", cells(built), "vsupply vdd 0 1.0", "vout iout 0 0.4",
             "xptat vdd 0 vptat pbias iout tsense_ptat", "xhigh vdd 0 high refhigh pbias outhigh tsense_cmp_hi",
             "xlow vdd 0 low reflow pbias outlow tsense_cmp_lo", "vrefhigh refhigh 0 0.6", "vhigh high 0 0.5",
             "vreflow reflow 0 0.3", "vlow low 0 0.4", ".control", "op"]
    for kind, (name, model) in tails.items():
        instance = "xhigh" if kind == "hi" else "xlow"
        terms = [f"abs(@m.{instance}.{name}_{finger + 1}.msky130_fd_pr__{model}[id])"
                 for finger in range(sizes[f"cmp_{kind}"]["bias"]["fingers"])]
        lines += [f"let {kind}_tail = ({' + '.join(terms)}) * 1e9", f"echo {kind}_tail = $&{kind}_tail"]
    lines += [".endc", ".end"]
    found = spice.run("\n".join(lines), tmp_path, ["hi_tail", "lo_tail"])
    for kind in comparator.KINDS:
        assert found[f"{kind}_tail"] == pytest.approx(sizes[f"cmp_{kind}"]["predicted"]["tail_nA"], rel=0.15)


def test_hysteresis_agrees_with_the_schematic_triangle(built, sizes, tmp_path):
    # The cell bench on the drawn schematics at tt and 27 °C. The weak-inversion form reads the hysteresis up to about
    # 45 % above the schematic's, since the holding device's drain sits lower than its diode's; a tolerance of 40 % of
    # the prediction still catches a factor of 2 either way.
    # The lag sweep prints its measures once a temperature, which fiemo's runner refuses; it is left out here.
    bench = (ROOT / "benches/tsense/comparator.sp").read_text().replace("{vdd}", "1.0")
    bench = bench.split("* Lag at the converter")[0] + ".endc\n.end\n"
    title, _newline, body = bench.partition("\n")
    found = spice.run(title + "\n" + cells(built) + "\n" + body, tmp_path,
                      ["hi_hysteresis", "lo_hysteresis", "hi_trip", "lo_trip"])
    for kind in comparator.KINDS:
        predicted = sizes[f"cmp_{kind}"]["predicted"]
        assert found[f"{kind}_hysteresis"] == pytest.approx(predicted["hysteresis_mV"], rel=0.4)
        assert math.copysign(1, found[f"{kind}_trip"]) == math.copysign(1, predicted["trip_mV"])
