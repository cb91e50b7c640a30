import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import cmp_crossings  # noqa: E402

FIGURES = {f"{kind}_{name}": value for kind in ("hi", "lo") for name, value in
           (("delay", 0.3), ("trip", -9.0), ("rise", -9.0), ("fall", -30.0), ("hysteresis", 21.0), ("idd", 70.0),
            ("high_gap", 0.001), ("low_gap", 0.001))}


def fake_signoff(monkeypatch, logs, post=""):
    """signoff sim replaced by one that leaves the given run logs under its --out folder."""
    def run(command, **_options):
        out = Path(command[command.index("--out") + 1])
        for number, text in enumerate(logs):
            place = out / "spec" / "comparator" / f"run{number}"
            place.mkdir(parents=True)
            (place / "run.log").write_text(text)
            if post:
                (place / "post.log").write_text(post)
        return subprocess.CompletedProcess(command, 0, "comparator tt temp=27.0: shortened and 8 more\n", "")
    monkeypatch.setattr(cmp_crossings.subprocess, "run", run)


def log(figures):
    return "ngspice banner\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_figures_come_from_the_runs_log(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, [log(FIGURES)])
    assert cmp_crossings.simulate(tmp_path, "tt", 27, 1.0) == pytest.approx(FIGURES)


@pytest.mark.parametrize("logs", [[], [log(FIGURES), log(FIGURES)]])
def test_anything_but_one_run_fails(monkeypatch, tmp_path, logs):
    fake_signoff(monkeypatch, logs)
    with pytest.raises(cmp_crossings.StudyError, match="runs, not one"):
        cmp_crossings.simulate(tmp_path, "tt", 27, 1.0)


@pytest.mark.parametrize("edit", [lambda text: text.replace("lo_delay = 0.3\n", ""),
                                  lambda text: text.replace("lo_delay = 0.3", "lo_delay = fast")])
def test_a_missing_or_garbled_figure_fails(monkeypatch, tmp_path, edit):
    fake_signoff(monkeypatch, [edit(log(FIGURES))])
    with pytest.raises(cmp_crossings.StudyError, match="lo_delay"):
        cmp_crossings.simulate(tmp_path, "tt", 27, 1.0)


def test_the_share_comes_from_the_post_log(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, [log({})], post="hi_share = 0.08\nlo_share = 0.05\n")
    found = cmp_crossings.simulate(tmp_path, "tt", 27, 1.0, {"share_sweep": 1})
    assert (found["hi_share"], found["lo_share"]) == (0.08, 0.05)


@pytest.mark.parametrize("first, second, slowest", [(0.5, 0.4, ("ss", 0, 1.0)), (0.4, 0.5, ("sf", 0, 1.0))])
def test_the_slowest_point_is_picked_in_either_order(first, second, slowest):
    results = [(("ss", 0, 1.0), {"hi_delay": first}), (("sf", 0, 1.0), {"hi_delay": second})]
    assert cmp_crossings.slowest(results, "hi") == slowest


def test_the_halved_bench_has_only_one_nanosecond_ramps(tmp_path):
    config = cmp_crossings.halved(tmp_path)
    deck = (tmp_path / "comparator.sp").read_text()
    assert deck.count("tran 1n ") == 2 and "tran 2n" not in deck
    text = config.read_text()
    assert str(tmp_path / "comparator.sp") in text and "[[fault]]" not in text
    assert f"python3 {ROOT}/benches/tsense/comparator_share.py" in text


def test_a_bench_without_its_two_ramps_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench"
    (bench / "benches" / "tsense").mkdir(parents=True)
    (bench / "benches" / "tsense" / "comparator.sp").write_text("* no ramps\n.end\n")
    monkeypatch.setattr(cmp_crossings, "ROOT", bench)
    with pytest.raises(cmp_crossings.StudyError, match="2 ns"):
        cmp_crossings.halved(tmp_path)
