import sys
import tomllib
from pathlib import Path

import pytest

from fiemo import cli, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import cap, comparator, latch, reference, vtoi  # noqa: E402

VALUES = {"high_mV": "600", "low_mV": "300", "window_mV": "30", "share_C": "0.06", "bias_nA": "5"}
TARGETS = {"high_mV": 600.0, "low_mV": 300.0, "window_mV": 30.0, "share_C": 0.06, "bias_nA": 5.0}
TEMPS = (reference.ROOM, *reference.SWEEP)
share_module = reference.share_module()


def targets_text(**changes):
    """The [reference] table with some values changed, and those changed to None left out."""
    values = {**VALUES, **changes}
    return "[reference]\n" + "".join(f"{key} = {value}\n" for key, value in values.items() if value is not None)


def read(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return reference.read_targets(path)


# targets

def test_the_committed_targets_are_read():
    assert reference.read_targets() == TARGETS


def test_targets_are_read(tmp_path):
    assert read(tmp_path, targets_text()) == TARGETS


@pytest.mark.parametrize("key", reference.KEYS)
def test_a_missing_key_fails(tmp_path, key):
    with pytest.raises(reference.SizingError, match=key):
        read(tmp_path, targets_text(**{key: None}))


@pytest.mark.parametrize("key", reference.KEYS)
@pytest.mark.parametrize("garble", [
    lambda value: f"'{value}'",
    lambda value: "true",
    lambda value: "nan",
    lambda value: "0",
    lambda value: f"-{value}",
])
def test_a_garbled_value_fails(tmp_path, key, garble):
    with pytest.raises(reference.SizingError, match=key):
        read(tmp_path, targets_text(**{key: garble(VALUES[key])}))


@pytest.mark.parametrize("text", [
    "",
    "[latch]\nvdd_V = 1.0\n",
    targets_text() + "drift_ppm = 50\n",
    "[reference\nhigh_mV = 600\n",
])
def test_garbled_targets_fail(tmp_path, text):
    with pytest.raises(reference.SizingError):
        read(tmp_path, text)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(reference.SizingError, match="does not exist"):
        reference.read_targets(tmp_path / "absent.toml")


@pytest.mark.parametrize("high, low", [("600", "600"), ("300", "600")])
def test_a_low_level_not_below_the_high_fails(tmp_path, high, low):
    with pytest.raises(reference.SizingError, match="not below"):
        read(tmp_path, targets_text(high_mV=high, low_mV=low))


def test_a_low_level_just_below_the_high_is_read(tmp_path):
    assert read(tmp_path, targets_text(low_mV="599.999"))["low_mV"] == 599.999


# bias string

PTAT = {"predicted": {"ib_nA": 24.0, "ib_ratio": 1.1}, "mirror": {"nf": 2}}


def test_the_bias_string_worked_by_hand():
    # 24 nA over two mirror fingers is 12 nA a finger, and 12 / 4.2 = 2.86 rounds to three in series, 4 nA at
    # 27 °C. IB(T) runs linearly from IB(0) to 1.1 IB(0) at 50 °C, so IB(0) = 4 / (1 + 0.1 x 27 / 50) = 4 / 1.054
    # = 3.795066 nA and IB(50) = 1.1 x 3.795066 = 4.174573 nA.
    series, currents = reference.bias(PTAT, 4.2)
    assert series == 3
    assert set(currents) == set(TEMPS)
    assert currents[27] == pytest.approx(4.0, rel=1e-9)
    assert currents[0] == pytest.approx(3.795066, rel=1e-6)
    assert currents[50] == pytest.approx(4.174573, rel=1e-6)


@pytest.mark.parametrize("target, series, current", [(4.99, 3, 4.0), (5.01, 2, 6.0)])
def test_the_string_whose_current_comes_nearest_the_target_is_taken(target, series, current):
    # 12 nA a finger: two in series give 6 nA and three give 4 nA, so the choice turns at 5 nA
    found, currents = reference.bias(PTAT, target)
    assert found == series
    assert currents[27] == pytest.approx(current, rel=1e-9)


# choice of stacks

FAR = {"high": 0.7, "low": 0.1}
NOMINAL = {"high": 0.6, "low": 0.3}


def candidate(kind, volts, share=0.0):
    """Levels through volts at 27 °C, RefHigh falling or RefLow rising by b a degree, which over the other level
    held at its nominal value give the share asked for. A swing s0 - b T has the share 625 b / (s0 - 25 b), worked
    by hand in tests/test_reference_share.py; here s0 = 0.3 V + 27 b, which gives b = 0.3 V share / (625 - 2 share)."""
    fall = 0.3 * share / (625 - 2 * share)
    sign = -1 if kind == "high" else 1
    return {temp: volts + sign * fall * (temp - reference.ROOM) for temp in TEMPS}


def found_of(candidates):
    """found as size() gathers it: every stack far outside the window but those in candidates, each given as
    {corner: levels}."""
    found = {corner: {} for corner in reference.CORNERS}
    for kind in reference.KINDS:
        for count in reference.STACKS[kind]:
            for corner in reference.CORNERS:
                found[corner][kind, count] = candidate(kind, FAR[kind])
    for (kind, count), corners in candidates.items():
        for corner, levels in corners.items():
            found[corner][kind, count] = levels
    return found


def everywhere(levels):
    return {corner: levels for corner in reference.CORNERS}


HIGH, LOW = reference.STACKS["high"], reference.STACKS["low"]


def other(kind):
    return "low" if kind == "high" else "high"


def pair(kind, count, partner):
    return (count, partner) if kind == "high" else (partner, count)


@pytest.mark.parametrize("kind", reference.KINDS)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("inside_first", [True, False])
def test_a_stack_just_outside_the_window_is_passed_over(kind, side, inside_first):
    # the stack just outside would give the better share
    stacks = reference.STACKS[kind]
    inside, outside = (stacks[0], stacks[-1]) if inside_first else (stacks[-1], stacks[0])
    partner = reference.STACKS[other(kind)][2]
    found = found_of({
        (kind, inside): everywhere(candidate(kind, NOMINAL[kind] + side * 0.0299, share=0.02)),
        (kind, outside): everywhere(candidate(kind, NOMINAL[kind] + side * 0.0301)),
        (other(kind), partner): everywhere(candidate(other(kind), NOMINAL[other(kind)])),
    })
    chosen, _worst = reference.choose(found, TARGETS)
    assert chosen == pair(kind, inside, partner)


@pytest.mark.parametrize("kind", reference.KINDS)
@pytest.mark.parametrize("better_first", [True, False])
@pytest.mark.parametrize("bad_corner", reference.CORNERS)
def test_the_pair_of_least_worst_share_is_taken(kind, better_first, bad_corner):
    # The steady pair shares 0.03 °C at every corner, the other 0.01 °C but 0.04 °C at one corner.
    stacks = reference.STACKS[kind]
    better, worse = (stacks[0], stacks[-1]) if better_first else (stacks[-1], stacks[0])
    partner = reference.STACKS[other(kind)][2]
    uneven = {corner: candidate(kind, NOMINAL[kind], share=0.04 if corner == bad_corner else 0.01)
              for corner in reference.CORNERS}
    found = found_of({
        (kind, better): everywhere(candidate(kind, NOMINAL[kind], share=0.03)),
        (kind, worse): uneven,
        (other(kind), partner): everywhere(candidate(other(kind), NOMINAL[other(kind)])),
    })
    chosen, worst = reference.choose(found, TARGETS)
    assert chosen == pair(kind, better, partner)
    assert worst == pytest.approx(0.03, rel=1e-4)


@pytest.mark.parametrize("kind", reference.KINDS)
def test_a_candidates_share_is_the_modules(kind):
    levels = {kind: candidate(kind, NOMINAL[kind], share=0.0599),
              other(kind): candidate(other(kind), NOMINAL[other(kind)])}
    temps = list(reference.SWEEP)
    found = share_module.share(temps, [levels["high"][temp] for temp in temps], [levels["low"][temp] for temp in temps])
    assert found == pytest.approx(0.0599, rel=1e-5)


def shared(share):
    return found_of({("high", HIGH[3]): everywhere(candidate("high", 0.6)),
                     ("low", LOW[3]): everywhere(candidate("low", 0.3, share=share))})


def test_a_least_share_just_within_the_target_is_taken():
    chosen, worst = reference.choose(shared(0.0599), TARGETS)
    assert chosen == (HIGH[3], LOW[3])
    assert worst == pytest.approx(0.0599, rel=1e-4)


def test_a_least_share_just_past_the_target_fails():
    with pytest.raises(reference.SizingError, match=r"within 0.06 °C.*the least is 0.060"):
        reference.choose(shared(0.0601), TARGETS)


@pytest.mark.parametrize("kind", reference.KINDS)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("nearest_first", [True, False])
def test_no_stack_within_the_window_fails_naming_the_nearest_miss(kind, side, nearest_first):
    stacks = reference.STACKS[kind]
    misses = (0.0315, -0.040, 0.045) if nearest_first else (0.045, -0.040, 0.0315)
    candidates = {(kind, count): everywhere(candidate(kind, NOMINAL[kind] + side * miss))
                  for count, miss in zip((stacks[0], stacks[3], stacks[-1]), misses)}
    candidates[other(kind), reference.STACKS[other(kind)][2]] = everywhere(candidate(other(kind), NOMINAL[other(kind)]))
    with pytest.raises(reference.SizingError, match=rf"no {kind} stack .* the nearest misses by 31\.5 mV"):
        reference.choose(found_of(candidates), TARGETS)


# the drawn schematic

@pytest.fixture(scope="module")
def schematic(built, tmp_path_factory):
    """Both levels (V) of the built tsense_ref on the built tsense_ptat at tt, at 27 °C and over the sweep, from one
    run that steps the temperature."""
    cells = "\n".join((built / f"{cell}.spice").read_text() for cell in ("tsense_ptat", "tsense_ref"))
    lines = ["* tsense_ref on tsense_ptat's bias", cells, "vsupply vdd 0 1.0", "vout iout 0 0.4",
             "xptat vdd 0 vptat pbias iout tsense_ptat", "xref vdd 0 pbias refh refl tsense_ref", ".control",
             f"foreach celsius {' '.join(str(temp) for temp in TEMPS)}", "option temp=$celsius", "op",
             "echo high_$celsius = $&v(refh)", "echo low_$celsius = $&v(refl)", "end", ".endc", ".end"]
    names = [f"{kind}_{temp}" for kind in reference.KINDS for temp in TEMPS]
    found = spice.run("\n".join(lines), tmp_path_factory.mktemp("reference_schematic"), names)
    return {kind: {temp: found[f"{kind}_{temp}"] for temp in TEMPS} for kind in reference.KINDS}


# The sizing feeds each stack an ideal IB / 6 from tsense_ptat's predicted IB, 4.19 nA at 27 °C. The drawn string,
# fed from the schematic tsense_ptat, carries 4.68 nA, 12 % more, which moves the levels by 1.0 mV (high) and -2.4 mV
# (low) and their slopes of about -400 uV/K by 2 % and 1 %. 5 mV and 10 % leave room for that and still catch a
# slope of half, twice or the opposite sign of the prediction.
LEVEL_MV = 5.0
SLOPE = 0.10


@pytest.mark.parametrize("kind", reference.KINDS)
def test_the_schematics_level_at_27_C_is_the_predicted(schematic, sizes, kind):
    predicted = sizes["ref"]["predicted"]
    assert schematic[kind][reference.ROOM] * 1e3 == pytest.approx(predicted[f"{kind}_mV"], abs=LEVEL_MV)


@pytest.mark.parametrize("kind", reference.KINDS)
def test_the_schematics_slope_is_the_predicted(schematic, sizes, kind):
    levels = schematic[kind]
    first, last = reference.SWEEP[0], reference.SWEEP[-1]
    slope = (levels[last] - levels[first]) / (last - first) * 1e6
    assert slope == pytest.approx(sizes["ref"]["predicted"][f"{kind}_slope_uV_per_K"], rel=SLOPE)


def test_the_schematics_swing_share_is_within_the_row(schematic):
    rows = tomllib.loads((ROOT / "signoff/tsense.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "ref_share"]
    assert "tt" in row["corners"]
    temps = list(reference.SWEEP)
    share = share_module.share(temps, [schematic["high"][temp] for temp in temps],
                               [schematic["low"][temp] for temp in temps])
    assert share < row["max"]


# the build

@pytest.mark.parametrize("old, new, kind", [
    ("window_mV = 30", "window_mV = 0.5", "high"),
    ("low_mV = 300", "low_mV = 200", "low"),
])
def test_build_fails_when_no_stack_meets_the_window(tmp_path, monkeypatch, capsys, old, new, kind):
    # The cells sized between tsense_ptat and tsense_ref are given empty tables, since tsense_ref reads only
    # tsense_ptat's sizes; this leaves tsense_ptat's sizing and the candidates' runs, not the whole build.
    text = (ROOT / "designs/tsense/targets.toml").read_text()
    assert old in text
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(old, new))
    monkeypatch.setattr(reference, "TARGETS", path)
    for module in (vtoi, comparator, latch):
        monkeypatch.setattr(module, "size", lambda targets, sizes, folder: {})
    monkeypatch.setattr(cap, "size", lambda targets: {})
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["build", "tsense"]) != 0
    assert f"SizingError: no {kind} stack" in capsys.readouterr().err
