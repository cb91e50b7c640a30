import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import ref_crossings  # noqa: E402

LEVELS = {"high": 600.0, "low": 300.0, "swing": 300.0, "idd": 9.0, "high_bias_vds": 200.0, "low_bias_vds": 500.0,
          "settling_high": 0.03, "settling_low": 0.02, "settling": 0.03}
SHARES = {"high_drift": 700.0, "low_drift": 1400.0, "share": 0.02, "share_middle": -0.01}
REFERENCE = {**LEVELS, **SHARES}
COMPARATOR = {f"{kind}_{name}": value for kind in ("hi", "lo") for name, value in
              (("delay", 0.3), ("trip", -9.0), ("hysteresis", 21.0), ("idd", 70.0), ("high_gap", 0.001),
               ("low_gap", 0.001))}
EXTRACTED = "Not a sign-off. Extracted netlists; runs in build/spec\n"
SCHEMATIC = "Not a sign-off. Schematic of tsense_ref; runs in build/spec\n"


def fake_signoff(monkeypatch, logs, post="", said=EXTRACTED):
    """signoff sim replaced by one that leaves the given run logs under its --out folder and keeps each command."""
    commands = []

    def run(command, **_options):
        commands.append(command)
        out = Path(command[command.index("--out") + 1])
        for number, text in enumerate(logs):
            place = out / "spec" / command[3] / f"run{number}"
            place.mkdir(parents=True)
            (place / "run.log").write_text(text)
            if post:
                (place / "post.log").write_text(post)
        return subprocess.CompletedProcess(command, 1, "reference ss temp=0.0: shortened and 8 more\n" + said, "")
    monkeypatch.setattr(ref_crossings.subprocess, "run", run)
    return commands


def log(figures):
    return "ngspice banner\nlevel 0 0.6 0.3\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def reference(folder, schematic=False):
    return ref_crossings.simulate(folder, "reference", "ss", {"temp": 0, "vdd": 1.0}, ref_crossings.REFERENCE_FIGURES,
                                  schematic)


# a run's figures

def test_figures_come_from_the_runs_log_and_post_log(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, [log(LEVELS)], post=log(SHARES))
    assert reference(tmp_path) == pytest.approx(REFERENCE)


def test_each_condition_has_its_own_at_and_schematic_is_asked_only_when_wanted(monkeypatch, tmp_path):
    commands = fake_signoff(monkeypatch, [log(REFERENCE)], said=SCHEMATIC)
    reference(tmp_path, schematic=True)
    assert commands[0][commands[0].index("--corner"):commands[0].index("--out")] == [
        "--corner", "ss", "--at", "temp=0", "--at", "vdd=1"]
    assert commands[0][-1] == "--schematic"
    commands = fake_signoff(monkeypatch, [log(REFERENCE)])
    reference(tmp_path / "extracted")
    assert "--schematic" not in commands[0]


@pytest.mark.parametrize("said", [SCHEMATIC, ""])
def test_a_run_not_on_the_extracted_netlists_fails_unless_schematic_was_asked(monkeypatch, tmp_path, said):
    fake_signoff(monkeypatch, [log(REFERENCE)], said=said)
    with pytest.raises(ref_crossings.StudyError, match="extracted netlists"):
        reference(tmp_path)


@pytest.mark.parametrize("logs", [[], [log(REFERENCE), log(REFERENCE)]])
def test_anything_but_one_run_fails(monkeypatch, tmp_path, logs):
    fake_signoff(monkeypatch, logs)
    with pytest.raises(ref_crossings.StudyError, match="runs, not one"):
        reference(tmp_path)


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("settling = 0.03\n", ""), "printed no settling"),
    (lambda text: text.replace("settling = 0.03", "settling = slow"), "printed settling as 'slow'"),
    (lambda text: text.replace("settling = 0.03", "settling = nan"), "printed settling as 'nan'"),
    (lambda text: text.replace("settling = 0.03", "settling ="), "printed no settling"),
    (lambda text: text + "settling = 0.04\n", "printed settling 2 times"),
])
def test_a_missing_garbled_or_repeated_figure_fails(monkeypatch, tmp_path, edit, reason):
    fake_signoff(monkeypatch, [edit(log(REFERENCE))])
    with pytest.raises(ref_crossings.StudyError, match=reason):
        reference(tmp_path)


def test_a_run_without_its_post_log_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, [log(LEVELS)])
    with pytest.raises(ref_crossings.StudyError, match="printed no high_drift"):
        reference(tmp_path)


# the row marks

CHECKS = ref_crossings.limits()
PAST = [("swing", 249.9, "ref_swing"), ("swing", 250.1, None), ("swing", 349.9, None), ("swing", 350.1, "ref_swing"),
        ("settling", 0.499, None), ("settling", 0.501, "ref_settling"),
        ("idd", 29.9, None), ("idd", 30.1, "ref_idd_corners"),
        ("share", 0.0999, None), ("share", 0.1001, "ref_share"),
        ("high_bias_vds", 99.9, "bias headroom"), ("high_bias_vds", 100.1, None),
        ("low_bias_vds", 99.9, "bias headroom"), ("low_bias_vds", 100.1, None)]
PAST += [(f"{kind}_{figure}", value, None if row is None else f"cmp_{kind}_{row}") for kind in ("hi", "lo")
         for figure, value, row in [
             ("delay", -0.601, "delay"), ("delay", -0.599, None), ("delay", 0.599, None), ("delay", 0.601, "delay"),
             ("trip", -20.1, "trip"), ("trip", -19.9, None), ("trip", 19.9, None), ("trip", 20.1, "trip"),
             ("hysteresis", 9.9, "hysteresis"), ("hysteresis", 10.1, None), ("hysteresis", 39.9, None),
             ("hysteresis", 40.1, "hysteresis"), ("idd", 119.9, None), ("idd", 120.1, "idd_corners"),
             ("high_gap", 49.9, None), ("high_gap", 50.1, "high_gap"),
             ("low_gap", 49.9, None), ("low_gap", 50.1, "low_gap")]]


@pytest.mark.parametrize("figure, value, mark", PAST)
def test_a_figure_just_either_side_of_its_limit(figure, value, mark):
    bench, checks = (COMPARATOR, CHECKS[1]) if figure in COMPARATOR else (REFERENCE, CHECKS[0])
    assert not ref_crossings.missed(bench, checks)
    found = ref_crossings.missed({**bench, figure: value}, checks)
    assert [(miss[0], miss[1], miss[2]) for miss in found] == ([] if mark is None else [(mark, figure, value)])


@pytest.mark.parametrize("figure, value", [("swing", 250.0), ("swing", 350.0), ("settling", 0.5), ("idd", 30.0),
                                           ("share", 0.1), ("high_bias_vds", 100.0), ("lo_delay", -0.6)])
def test_a_figure_at_its_limit_meets_it(figure, value):
    bench, checks = (COMPARATOR, CHECKS[1]) if figure in COMPARATOR else (REFERENCE, CHECKS[0])
    assert ref_crossings.missed({**bench, figure: value}, checks) == []


def test_both_bias_strings_short_mark_the_point_once_and_list_both():
    figures = {**REFERENCE, "high_bias_vds": 80.0, "low_bias_vds": 90.0, "share": 0.2}
    assert ref_crossings.marks(figures, CHECKS[0]) == "ref_share, bias headroom"
    table = ref_crossings.misses_table([("reference", [(("fs", 50, 1.0), figures)], CHECKS[0])])
    assert [line.split(" | ")[3] for line in table[2:]] == ["share", "high_bias_vds", "low_bias_vds"]


def test_a_point_that_meets_every_row_is_marked_none():
    assert ref_crossings.marks(REFERENCE, CHECKS[0]) == "none"
    assert ref_crossings.misses_table([("reference", [(("tt", 0, 1.0), REFERENCE)], CHECKS[0])]) == [
        "No point misses a row."]


@pytest.mark.parametrize("edit", [lambda text: text.replace('name = "ref_share"', 'name = "ref_share_old"'),
                                  lambda text: text.replace("max = 0.10\n", "")])
def test_a_row_missing_from_the_configuration_or_without_a_limit_fails(tmp_path, edit):
    config = tmp_path / "tsense.toml"
    config.write_text(edit(ref_crossings.CONFIG.read_text()))
    with pytest.raises(ref_crossings.StudyError, match="no row ref_share"):
        ref_crossings.limits(config)


# the comparators' references

@pytest.mark.parametrize("order", [1, -1])
def test_each_point_takes_its_own_levels_in_either_order(order):
    rows = [(("ss", 50, 1.0), {"high": 549.3, "low": 226.2}), (("ss", 0, 1.0), {"high": 569.1, "low": 245.0})]
    corner, temp, vdd, parameters = ref_crossings.levels(rows[::order], ("ss", 50, 1.0))
    assert (corner, temp, vdd) == ("ss", 50, 1.0)
    assert parameters == {"share_sweep": 0, "high_reference": 0.5493, "low_reference": 0.2262}


# the whole study

def fake_simulate(monkeypatch, failing=None):
    def simulate(folder, bench, corner, conditions, wanted, schematic=False, config=None):
        if (bench, corner, conditions["temp"]) == failing:
            raise ref_crossings.StudyError(f"signoff sim of {bench} at {corner} left 0 runs, not one")
        return REFERENCE if bench == "reference" else COMPARATOR
    monkeypatch.setattr(ref_crossings, "simulate", simulate)


def test_a_point_without_figures_fails_the_study_and_writes_no_report(monkeypatch, tmp_path, capsys):
    fake_simulate(monkeypatch, failing=("comparator", "fs", 50))
    report = tmp_path / "report.txt"
    assert ref_crossings.main([str(tmp_path / "runs"), str(report)]) == 1
    assert not report.exists()
    assert "study failed: signoff sim of comparator at fs left 0 runs" in capsys.readouterr().err


@pytest.mark.parametrize("switch, netlists", [([], "on the extracted cells"), (["--schematic"], "--schematic")])
def test_the_report_says_it_is_generated_and_on_which_netlists(monkeypatch, tmp_path, switch, netlists):
    fake_simulate(monkeypatch)
    report = tmp_path / "report.txt"
    assert ref_crossings.main([str(tmp_path / "runs"), str(report), *switch]) == 0
    first = report.read_text().splitlines()[0]
    assert first.startswith("# Generated by study/ref_crossings.py") and netlists in first
    assert "| fs, 50 °C, 1 V | lo | 300.0 |" in report.read_text()
