import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/tsense/latch_compare.py"
spec = importlib.util.spec_from_file_location("latch_compare", SCRIPT)
compare_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_module)

STEP = 0.1e-9
EDGE = 2e-9


def waveform(changes, start, time):
    """Level 0 or 1 from start, switching at each time in changes with a linear edge of EDGE."""
    value = numpy.full_like(time, float(start))
    level = start
    for when in sorted(changes):
        level = 1 - level
        part = numpy.clip((time - when) / EDGE, 0.0, 1.0)
        value = numpy.where(time >= when, part if level else 1.0 - part, value)
    return value


def sequence(model_shift=0.0, latch_shift=0.0, model_extra=(), drop_model_edge=False):
    """A set at 100 ns and a reset at 300 ns, each released 100 ns later. The latch's outputs switch 10 ns after
    each input plus latch_shift and the model's plus model_shift; model_extra adds edges to the model's OUT, and
    drop_model_edge leaves its OUT high after the set."""
    time = numpy.arange(0.0, 500e-9 + STEP / 2, STEP)
    data = {"time": time, "v(vddlatch)": numpy.ones_like(time)}
    data["v(setb)"] = waveform([100e-9, 200e-9], 1, time)
    data["v(resetb)"] = waveform([300e-9, 400e-9], 1, time)
    own = [110e-9 + latch_shift, 310e-9 + latch_shift]
    data["v(q)"] = waveform(own, 0, time)
    data["v(out)"] = waveform(own, 0, time)
    data["v(qb)"] = waveform(own, 1, time)
    shifted = [110e-9 + model_shift, 310e-9 + model_shift]
    data["v(q_model)"] = waveform(shifted, 0, time)
    data["v(out_model)"] = waveform(shifted[:1] if drop_model_edge else [*shifted, *model_extra], 0, time)
    data["v(qb_model)"] = waveform(shifted, 1, time)
    return data


def powerup(q_model=0.0):
    time = numpy.arange(0.0, 12e-6 + 1e-9, 10e-9)
    supply = numpy.clip(time / 10e-6, 0, 1)
    zero = numpy.zeros_like(time)
    return {"time": time, "v(vddlatch)": supply, "v(setb)": supply, "v(resetb)": zero, "v(q)": zero,
            "v(qb)": supply, "v(out)": zero, "v(q_model)": zero + q_model, "v(qb_model)": supply,
            "v(out_model)": zero}


def write(path, data):
    names = compare_module.COLUMNS
    rows = numpy.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


# cases worked out in full

def test_identical_waveforms_give_no_difference():
    differing, largest, read_count, matched = compare_module.compare(powerup(), sequence())
    assert differing == 0
    assert largest == pytest.approx(0.0, abs=1e-12)
    # three outputs at the end of the power-up, and before each of four events and at the end
    assert read_count == 3 + 3 * 5
    assert matched == 6


def test_a_shifted_model_gives_the_shift():
    assert compare_module.compare(powerup(), sequence(model_shift=7e-9))[1] == pytest.approx(7e-9, abs=1e-11)


@pytest.mark.parametrize("model_shift, latch_shift", [(19.5e-9, 0), (20.5e-9, 0), (0, 19.5e-9), (0, 20.5e-9)])
def test_a_difference_either_side_of_the_rows_limit_and_either_way_reads_so(model_shift, latch_shift):
    largest = compare_module.compare(powerup(), sequence(model_shift=model_shift, latch_shift=latch_shift))[1]
    assert largest == pytest.approx(model_shift + latch_shift, abs=1e-11)
    assert (largest * 1e9 > 20) == (model_shift + latch_shift > 20e-9)


@pytest.mark.parametrize("first, second", [(3e-9, 9e-9), (9e-9, 3e-9)])
def test_the_largest_of_unequal_edge_differences_in_both_orders(first, second):
    data = sequence()
    time = data["time"]
    data["v(q_model)"] = waveform([110e-9 + first, 310e-9 + second], 0, time)
    assert compare_module.compare(powerup(), data)[1] == pytest.approx(max(first, second), abs=1e-11)


def test_a_model_stuck_in_one_state_counts_each_differing_state_and_window():
    data = sequence(drop_model_edge=True)
    differing, _largest, _read, _matched = compare_module.compare(powerup(), data)
    # OUT of the model stays high after the reset: the reading before the release and at the end differ, and
    # the reset's window has one edge on one side only
    assert differing == 3


def test_a_glitch_in_the_model_counts_once():
    differing = compare_module.compare(powerup(), sequence(model_extra=(150e-9, 160e-9)))[0]
    assert differing == 1


def test_a_model_that_comes_up_in_the_other_state_differs():
    assert compare_module.compare(powerup(q_model=1.0), sequence())[0] == 1


def test_inputs_asserted_together_are_one_event():
    data = sequence()
    time = data["time"]
    data["v(resetb)"] = waveform([100e-9, 400e-9], 1, time)
    assert len(compare_module.events(data)) == 3


# the script on files

def test_the_script_prints_its_four_figures(tmp_path):
    write(tmp_path / compare_module.POWERUP, powerup())
    write(tmp_path / compare_module.SEQUENCE, sequence(model_shift=4e-9))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["model_differing_states"]) == 0
    assert float(printed["model_edge_difference"]) == pytest.approx(4.0, abs=1e-3)
    assert set(printed) == {"model_differing_states", "model_edge_difference", "model_states_read",
                            "model_edges_matched"}


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "header":
        lines[0] = lines[0].replace("v(out_model)", "v(out_other)")
    elif how == "word":
        lines[5] = lines[5].replace(lines[5].split()[3], "high")
    elif how == "nan":
        lines[5] = lines[5].replace(lines[5].split()[3], "nan")
    elif how == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif how == "time":
        lines[5], lines[6] = lines[6], lines[5]
    elif how == "rows":
        lines = lines[:2]
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n" if lines else "")


@pytest.mark.parametrize("how", ["header", "word", "nan", "short", "time", "rows", "empty"])
@pytest.mark.parametrize("name", [compare_module.POWERUP, compare_module.SEQUENCE])
def test_a_garbled_file_fails(tmp_path, name, how):
    write(tmp_path / compare_module.POWERUP, powerup())
    write(tmp_path / compare_module.SEQUENCE, sequence())
    garble(tmp_path / name, how)
    done = run(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "latch_compare: error" in done.stderr


@pytest.mark.parametrize("name", [compare_module.POWERUP, compare_module.SEQUENCE])
def test_a_missing_file_fails(tmp_path, name):
    write(tmp_path / compare_module.POWERUP, powerup())
    write(tmp_path / compare_module.SEQUENCE, sequence())
    (tmp_path / name).unlink()
    done = run(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_a_sequence_without_events_fails(tmp_path):
    data = sequence()
    data["v(setb)"] = numpy.ones_like(data["time"])
    data["v(resetb)"] = numpy.ones_like(data["time"])
    with pytest.raises(compare_module.CompareError, match="input events"):
        compare_module.compare(powerup(), data)


def test_a_sequence_where_no_output_switches_fails():
    data = sequence()
    for name in compare_module.OUTPUTS:
        for column in (f"v({name})", f"v({name}_model)"):
            data[column] = numpy.zeros_like(data["time"])
    with pytest.raises(compare_module.CompareError, match="no output edge"):
        compare_module.compare(powerup(), data)


def test_without_signoff_dir_the_script_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"PATH": ""}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr
