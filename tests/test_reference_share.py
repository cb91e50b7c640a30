import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/tsense/reference_share.py"
spec = importlib.util.spec_from_file_location("reference_share", SCRIPT)
share_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(share_module)

TEMPS = [5.0 * step for step in range(11)]
FIGURES = {"high_drift", "low_drift", "share", "share_middle"}


def constant(volts):
    return [volts] * len(TEMPS)


def log(temps, highs, lows):
    return "".join(f"level {celsius:g} {high!r} {low!r}\n" for celsius, high, low in zip(temps, highs, lows))


def figures(tmp_path, capsys, highs, lows):
    """The figures that main() prints for a log of this sweep."""
    path = tmp_path / "run.log"
    path.write_text(log(TEMPS, highs, lows))
    assert share_module.main([str(path)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def falling(volts):
    """RefHigh falling linearly by volts from 0.60 V at 0 °C, over RefLow held at 0.30 V."""
    return [0.6 - volts * celsius / 50 for celsius in TEMPS], constant(0.3)


def fall_for(target):
    """The fall of the swing over 50 °C whose share is target. The 2 mV case below works the share out as
    625 b / (0.3 - 25 b) with b the fall per °C, and this solves that for b."""
    return target * 0.3 / (625 + 25 * target) * 50


# hand cases

def test_a_constant_swing_gives_no_share(tmp_path, capsys):
    printed = figures(tmp_path, capsys, constant(0.6), constant(0.3))
    assert printed["share"] == pytest.approx(0.0, abs=1e-9)
    assert printed["share_middle"] == pytest.approx(0.0, abs=1e-9)


def test_a_swing_falling_by_2_mV_gives_0_0836_with_the_middle_below_the_line(tmp_path, capsys):
    # With s(T) = s0 - b T, g(T) = (T + 273.15) / s(T) = A / s(T) - 1 / b with A = 273.15 + s0 / b.
    # Over 0 to L its chord has the slope A b / (s0 s(L)), and A / s(T) lies off that chord by
    # -A b² T (L - T) / (s0 s(L) s(T)), so the deviation in °C is -b T (L - T) / s(T).
    # s0 = 0.300 V falling by 2 mV over 50 °C is b = 40 µV/°C. At 25 °C that gives
    # -40e-6 × 25 × 25 / 0.299 = -0.025 / 0.299 = -0.083612 °C, and at 20 and 30 °C
    # -0.024 / 0.2992 = -0.080214 and -0.024 / 0.2988 = -0.080321 °C, so 25 °C is the largest.
    printed = figures(tmp_path, capsys, *falling(0.002))
    assert printed["share"] == pytest.approx(0.083612, abs=2e-6)
    assert printed["share_middle"] == pytest.approx(-0.083612, abs=2e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_box_method_worked_by_hand_whichever_extreme_comes_first(order):
    # 0.6015 V at 15 °C, 0.5994 V at 25 °C, 0.5991 V at 40 °C and 0.6000 V elsewhere. The offsets +1.5, -0.6 and
    # -0.9 mV sum to zero, so the mean is 0.6000 V and (0.6015 - 0.5991) / (0.6000 × 50) × 1e6 = 0.0024 / 30 × 1e6
    # = 80.000 ppm/°C. The value at 25 °C would give 80.080 and the middle of the box, 0.6003 V, 79.960.
    values = constant(0.6)
    values[3], values[5], values[8] = 0.6015, 0.5994, 0.5991
    assert share_module.drift(TEMPS, values[::order]) == pytest.approx(80.0, rel=1e-6)


# sweeps just past each limit

@pytest.mark.parametrize("target, over", [(0.0995, False), (0.1005, True)])
def test_a_share_just_past_the_rows_limit_reads_past_it(target, over, tmp_path, capsys):
    printed = figures(tmp_path, capsys, *falling(fall_for(target)))
    assert printed["share"] == pytest.approx(target, rel=1e-5)
    assert (printed["share"] > 0.10) == over


@pytest.mark.parametrize("figure", ["high_drift", "low_drift"])
@pytest.mark.parametrize("target, over", [(49.9, False), (50.1, True)])
def test_a_drift_just_past_the_rows_limit_reads_past_it(figure, target, over, tmp_path, capsys):
    # a line through its value v at 25 °C has v as its mean over the grid, and the box reads its slope over v
    highs, lows = constant(0.6), constant(0.3)
    moving = highs if figure == "high_drift" else lows
    level = moving[0]
    moving[:] = [level * (1 + target * 1e-6 * (celsius - 25)) for celsius in TEMPS]
    printed = figures(tmp_path, capsys, highs, lows)
    assert printed[figure] == pytest.approx(target, rel=1e-5)
    assert (printed[figure] > 50) == over
    assert printed["low_drift" if figure == "high_drift" else "high_drift"] == 0


# the worst of unequal deviations, in both orders

@pytest.mark.parametrize("early, late, worst", [
    (-2e-4, 1e-4, 2),
    (2e-4, -1e-4, 2),
    (-1e-4, 2e-4, 8),
    (1e-4, -2e-4, 8),
])
def test_the_share_is_the_larger_deviation_above_or_below_early_or_late(early, late, worst):
    highs, lows = constant(0.6), constant(0.3)
    highs[2] += early
    highs[8] += late
    offsets = {2: early, 8: late}
    deviations = share_module.deviations(TEMPS, highs, lows)
    assert share_module.share(TEMPS, highs, lows) == pytest.approx(abs(deviations[worst]))
    assert abs(deviations[worst]) > abs(deviations[10 - worst])
    # a narrower swing raises g above the line by (T + 273.15) (-offset) / (0.3 V + offset) in °C
    for index, offset in offsets.items():
        assert deviations[index] == pytest.approx(-(TEMPS[index] + 273.15) * offset / (0.3 + offset), rel=1e-6)
    assert (deviations[worst] > 0) == (offsets[worst] < 0)


# sweeps that must fail

@pytest.mark.parametrize("temps", [[], [0.0], [0.0, 50.0]])
def test_fewer_than_three_points_fail(temps):
    with pytest.raises(share_module.ShareError, match="three temperatures"):
        share_module.share(temps, [0.6] * len(temps), [0.3] * len(temps))
    with pytest.raises(share_module.ShareError, match="three temperatures"):
        share_module.drift(temps, [0.6] * len(temps))


@pytest.mark.parametrize("temps", [
    [0.0, 25.0, 50.0],
    [5.0 * step for step in range(1, 11)],
    [5.0 * step for step in range(10)],
    [0.0, 5.0, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0],
])
def test_a_short_coarse_or_shifted_sweep_fails(temps):
    with pytest.raises(share_module.ShareError):
        share_module.share(temps, [0.6] * len(temps), [0.3] * len(temps))
    with pytest.raises(share_module.ShareError):
        share_module.drift(temps, [0.6] * len(temps))


def test_levels_that_do_not_match_their_temperatures_fail():
    with pytest.raises(share_module.ShareError, match="three temperatures"):
        share_module.share(TEMPS, constant(0.6), constant(0.3)[:-1])


def test_a_g_that_does_not_rise_fails():
    highs = [0.6 + 0.06 * celsius / 50 for celsius in TEMPS]
    with pytest.raises(share_module.ShareError, match="does not rise"):
        share_module.share(TEMPS, highs, constant(0.3))


@pytest.mark.parametrize("volts", [0.0, -0.1])
def test_a_mean_that_is_not_positive_fails(volts):
    with pytest.raises(share_module.ShareError, match="mean"):
        share_module.drift(TEMPS, constant(volts))


# the run's log

LOG = log(TEMPS, constant(0.6), constant(0.3))


def edited(old, new):
    return lambda text: text.replace(old, new)


def dropped(start):
    return lambda text: "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


@pytest.mark.parametrize("edit, reason", [
    (lambda text: "", "no level lines"),
    (lambda text: "Circuit: reference bench\nNo. of Data Rows : 1\n", "no level lines"),
    (edited("level 25 0.6 0.3", "level 25 0.6"), "garbled"),
    (edited("level 25 0.6 0.3", "level 25 0.6 0.3 0.1"), "garbled"),
    (edited("level 25 0.6 0.3", "levels 25 0.6 0.3"), "garbled"),
    (edited("level 25 0.6 0.3", "level 25 0.6 x"), "garbled"),
    (edited("level 25 0.6 0.3", "level twenty-five 0.6 0.3"), "garbled"),
    (edited("level 25 0.6 0.3", "level 25 nan 0.3"), "finite"),
    (edited("level 25 0.6 0.3", "level 25 inf 0.3"), "finite"),
    (edited("level 25 0.6 0.3", "level 25 0.6 -inf"), "finite"),
    (lambda text: text + "level 25 0.6 0.3\n", "two levels at 25"),
    (dropped("level 0 "), "from 0 to 50"),
    (dropped("level 50 "), "from 0 to 50"),
    (dropped("level 25 "), "steps of at most 5"),
    (edited("level 15 0.6 0.3\nlevel 20 0.6 0.3", "level 20 0.6 0.3\nlevel 15 0.6 0.3"), "steps of at most 5"),
    (edited("level 25 0.6 0.3", "level 25 0.3 0.3"), "zero or negative at 25"),
    (edited("level 25 0.6 0.3", "level 25 0.29 0.3"), "zero or negative at 25"),
    (edited(" 0.3\n", " 0.0\n"), "mean"),
])
def test_a_garbled_log_fails_and_prints_no_figure(edit, reason, tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(edit(LOG))
    assert share_module.main([str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("reference_share:")
    assert reason in printed.err


def test_a_log_gives_the_four_figures(tmp_path, capsys):
    assert set(figures(tmp_path, capsys, constant(0.6), constant(0.3))) == FIGURES


def test_a_missing_log_fails(tmp_path, capsys):
    assert share_module.main([str(tmp_path / "absent.log")]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("reference_share:")


def post(environment):
    """The script as signoff runs it after a run of the bench."""
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_the_script_reads_the_log_in_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(log(TEMPS, *falling(0.002)))
    done = post({"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == FIGURES
    assert float(printed["share"]) == pytest.approx(0.083612, abs=2e-6)


@pytest.mark.parametrize("environment", [
    lambda folder: {},
    lambda folder: {"SIGNOFF_DIR": ""},
    lambda folder: {"SIGNOFF_DIR": str(folder)},
])
def test_the_script_fails_without_a_run_log(tmp_path, environment):
    done = post(environment(tmp_path))
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr.startswith("reference_share:")
