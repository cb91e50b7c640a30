import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/tsense/comparator_share.py"
spec = importlib.util.spec_from_file_location("comparator_share", SCRIPT)
share_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(share_module)

TEMPS = [5.0 * step for step in range(11)]
LOG = ROOT / "tests/cases/comparator_lags.txt"


def by_hand(lag_at):
    """The three-point form of the share for a lag that is largest in its effect at 25 °C: f at 0, 25 and 50 °C
    written out, and the middle's distance from the chord in °C."""
    def f(celsius):
        slope = 25e3 * (celsius + 273.15) / 300.15
        return 1 / (2 * 0.3 / slope + lag_at(celsius))
    chord_slope = (f(50) - f(0)) / 50
    return (f(25) - (f(0) + f(50)) / 2) / chord_slope


def constant(seconds):
    return [seconds] * len(TEMPS)


# hand cases

def test_no_lag_gives_no_share():
    assert share_module.share(TEMPS, constant(0.0)) == pytest.approx(0.0, abs=1e-9)


def test_a_constant_half_microsecond_gives_0_043_with_the_middle_above_the_line():
    deviations = share_module.deviations(TEMPS, constant(0.5e-6))
    assert share_module.share(TEMPS, constant(0.5e-6)) == pytest.approx(0.043, abs=0.0015)
    assert deviations[5] > 0
    assert max(deviations, key=abs) == deviations[5]


def test_the_three_point_form_agrees():
    assert share_module.share(TEMPS, constant(1.2e-6)) == pytest.approx(by_hand(lambda celsius: 1.2e-6), rel=1e-6)


def lag_for(target):
    """The constant lag whose three-point share is target, by bisection on the form written out above."""
    low, high = 0.0, 5e-6
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if by_hand(lambda celsius: middle) < target else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("target, over", [(0.176, True), (0.174, False)])
def test_a_lag_just_past_the_rows_limit_reads_past_it(target, over):
    assert (share_module.share(TEMPS, constant(lag_for(target))) > 0.175) == over


# the worst of unequal deviations, in both orders

def bumped(early, late):
    lags = constant(0.0)
    lags[2], lags[8] = early, late
    return lags


@pytest.mark.parametrize("early, late, worst", [(0.3e-6, -0.1e-6, 2), (0.1e-6, -0.3e-6, 8)])
def test_the_share_is_the_larger_deviation_whichever_comes_first(early, late, worst):
    lags = bumped(early, late)
    deviations = share_module.deviations(TEMPS, lags)
    assert share_module.share(TEMPS, lags) == pytest.approx(abs(deviations[worst]))
    assert abs(deviations[worst]) > abs(deviations[10 - worst])
    # a late lag lowers f late, so the point bends below the line; an early lead raises it
    assert (deviations[worst] < 0) == (lags[worst] > 0)


# sweeps that must fail

@pytest.mark.parametrize("temps, lags", [
    ([0.0, 25.0, 50.0], [0.0, 0.0]),
    ([0.0, 50.0], [0.0, 0.0]),
    ([0.0, 10.0, 20.0, 30.0, 40.0, 50.0], [0.0] * 6),
    ([5.0 * step for step in range(1, 11)], [0.0] * 10),
    ([5.0 * step for step in range(10)], [0.0] * 10),
    (TEMPS, constant(0.0)[:-1] + [float("nan")]),
    ([0.0, 5.0, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0], [0.0] * 12),
])
def test_a_short_coarse_or_garbled_sweep_fails(temps, lags):
    with pytest.raises(share_module.ShareError):
        share_module.share(temps, lags)


def test_a_frequency_that_does_not_rise_fails():
    lags = [step * 3e-6 for step in range(11)]
    with pytest.raises(share_module.ShareError, match="does not rise"):
        share_module.share(TEMPS, lags)


# the run's log

def test_the_log_gives_both_sweeps():
    sweeps = share_module.parse(LOG.read_text())
    assert set(sweeps) == {"hi", "lo"}
    assert sweeps["hi"][0] == TEMPS


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("lag lo")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("lag hi 25 ")),
    lambda text: text.replace("lag hi 25 ", "lag hi 25 x"),
    lambda text: text.replace("lag hi 25 ", "lag mid 25 "),
    lambda text: text.replace("lag lo 30 ", "lag lo 30 0 "),
    lambda text: text + "\nlag hi 25 2e-07\n",
    lambda text: "",
])
def test_a_missing_or_garbled_log_fails(edit, tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(edit(LOG.read_text()))
    assert share_module.main([str(path)]) == 1
    assert "comparator_share:" in capsys.readouterr().err


def test_a_missing_log_fails(tmp_path):
    assert share_module.main([str(tmp_path / "absent.log")]) == 1


def post(folder, text, sweep):
    """The script as signoff runs it after a run of the bench."""
    (folder / "run.log").write_text(text)
    environment = {"SIGNOFF_DIR": str(folder)} | ({} if sweep is None else {"SIGNOFF_SHARE_SWEEP": sweep})
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def test_the_script_prints_both_shares_where_the_sweep_was_asked(tmp_path):
    done = post(tmp_path, LOG.read_text(), "1")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"hi_share", "hi_share_middle", "lo_share", "lo_share_middle"}
    assert float(figures["hi_share"]) >= abs(float(figures["hi_share_middle"]))


@pytest.mark.parametrize("sweep", [None, "0"])
def test_the_script_prints_nothing_where_no_sweep_was_asked(tmp_path, sweep):
    text = "\n".join(line for line in LOG.read_text().splitlines() if not line.startswith("lag"))
    done = post(tmp_path, text, sweep)
    assert (done.returncode, done.stdout) == (0, "")


@pytest.mark.parametrize("text, sweep", [
    ("hi_delay = 0.2\n", "1"),
    (LOG.read_text(), "0"),
    (LOG.read_text(), "yes"),
])
def test_the_script_fails_where_the_log_and_the_request_disagree(tmp_path, text, sweep):
    done = post(tmp_path, text, sweep)
    assert done.returncode == 1
    assert "comparator_share:" in done.stderr
