import re
import sys
from pathlib import Path

import pytest

from fiemo import spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import latch_model  # noqa: E402
from tsense.latch_model import ModelError  # noqa: E402
CORE = latch_model.CORE_DELAY

# Round figures whose model works out by hand: thresholds at half the supply, so that no input offset enters.
FIGURES = {
    "supply": 1.0, "input_edge": 20.0, "release_edge": 80.0, "set_threshold": 500.0, "reset_threshold": 500.0,
    "set_delay": 10.0, "reset_delay": 9.0, "set_q_delay": 8.0, "set_qb_delay": 7.0,
    "reset_q_delay": 6.0, "reset_qb_delay": 11.0,
    "release_set_qb_delay": 20.0, "release_reset_q_delay": 21.0, "release_reset_out_delay": 22.0,
    "q_rise": 1.6, "q_fall": 0.8, "qb_rise": 2.4, "qb_fall": 1.2, "out_rise": 3.2, "out_fall": 4.0,
    "q_low_gap": 0.1, "q_high_gap": 0.2, "qb_low_gap": 0.3, "qb_high_gap": 0.4, "out_low_gap": 0.5,
    "out_high_gap": 0.6,
}


def text(figures):
    return "* figures\n" + "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


def model_values(model):
    """Every key=value of the committed model's .model lines, as {(model, key): float}."""
    found = {}
    for line in model.splitlines():
        match = re.match(r"^\.model (\S+) \w+\((.*)\)$", line)
        if match:
            for pair in match.group(2).split():
                key, value = pair.split("=")
                found[(match.group(1), key)] = float(value)
    return found


# the arithmetic, worked by hand

def test_the_inverters_carry_the_delay_less_the_gates_and_half_the_ramp():
    p = latch_model.parameters(FIGURES)
    # out rises on set through three gates; its ramp is 3.2 / 0.8 = 4 ns
    assert p["delays"][("out", "rise")] == pytest.approx((10.0 - 3 * CORE - 2.0) * 1e-9)
    assert p["delays"][("out", "fall")] == pytest.approx((9.0 - 2 * CORE - 2.5) * 1e-9)
    assert p["delays"][("q", "rise")] == pytest.approx((8.0 - 3 * CORE - 1.0) * 1e-9)
    assert p["delays"][("q", "fall")] == pytest.approx((6.0 - 2 * CORE - 0.5) * 1e-9)
    assert p["delays"][("qb", "fall")] == pytest.approx((7.0 - 2 * CORE - 0.75) * 1e-9)
    assert p["delays"][("qb", "rise")] == pytest.approx((11.0 - 3 * CORE - 1.5) * 1e-9)
    assert p["ramps"][("out", "fall")] == pytest.approx(5e-9)
    assert p["levels"]["qb"] == pytest.approx((0.3e-3, 1.0 - 0.4e-3))
    assert p["thresholds"] == pytest.approx({"set": 0.5, "reset": 0.5})


def test_each_inputs_bridge_takes_the_rest_of_its_release_delay():
    p = latch_model.parameters(FIGURES)
    qb_rise = 11.0 - 3 * CORE - 1.5
    out_rise = 10.0 - 3 * CORE - 2.0
    # released first, SETB reaches QB through its bridge, one gate and QB's inverter and half its 3 ns ramp
    assert p["bridges"]["set"] == pytest.approx((20.0 - CORE - qb_rise - 1.5) * 1e-9)
    assert p["bridges"]["reset"] == pytest.approx((22.0 - CORE - out_rise - 2.0) * 1e-9)


def test_a_high_threshold_is_crossed_late_on_a_rising_input():
    # 600 mV of a 1 V swing rising over 80 ns is crossed 8 ns after 500 mV, which the bridge gives back; the
    # release reaches OUT through its rising inverter, which set's threshold alone moves
    shifted = latch_model.parameters({**FIGURES, "reset_threshold": 600.0})
    plain = latch_model.parameters(FIGURES)
    assert shifted["bridges"]["reset"] - plain["bridges"]["reset"] == pytest.approx(-8e-9)
    assert shifted["delays"][("out", "rise")] == pytest.approx(plain["delays"][("out", "rise")])


@pytest.mark.parametrize("margin, fails", [(-0.001, True), (0.001, False)])
def test_a_bridge_delay_just_either_side_of_zero(margin, fails):
    qb_rise = 11.0 - 3 * CORE - 1.5
    figures = {**FIGURES, "release_set_qb_delay": CORE + qb_rise + 1.5 + margin}
    if fails:
        with pytest.raises(ModelError, match="set input's bridge"):
            latch_model.parameters(figures)
    else:
        assert latch_model.parameters(figures)["bridges"]["set"] == pytest.approx(margin * 1e-9)


def test_a_high_threshold_is_crossed_before_the_inputs_middle():
    # 600 mV of a 1 V swing falling over 20 ns is crossed 2 ns before 500 mV, which the inverter takes up
    shifted = latch_model.parameters({**FIGURES, "set_threshold": 600.0})
    plain = latch_model.parameters(FIGURES)
    assert shifted["delays"][("out", "rise")] - plain["delays"][("out", "rise")] == pytest.approx(2e-9)
    assert shifted["delays"][("out", "fall")] == pytest.approx(plain["delays"][("out", "fall")])


@pytest.mark.parametrize("margin, fails", [(-0.001, True), (0.001, False)])
def test_an_inverter_delay_just_either_side_of_zero(margin, fails):
    # the delay that leaves OUT's inverter exactly nothing on its rise
    edge = 3 * CORE + 2.0
    figures = {**FIGURES, "set_delay": edge + margin}
    if fails:
        with pytest.raises(ModelError, match="inverter of out"):
            latch_model.parameters(figures)
    else:
        assert latch_model.parameters(figures)["delays"][("out", "rise")] == pytest.approx(margin * 1e-9)


@pytest.mark.parametrize("name, value, words", [
    ("supply", 0.0, "supply"), ("input_edge", -1.0, "input edge"), ("release_edge", 0.0, "release edge"),
    ("set_threshold", 1000.0, "set threshold"),
    ("reset_threshold", 0.0, "reset threshold"), ("q_rise", 0.0, "rise of q"), ("out_high_gap", 1000.0, "levels"),
    ("qb_low_gap", -1.0, "levels")])
def test_a_figure_out_of_range_fails(name, value, words):
    with pytest.raises(ModelError, match=words):
        latch_model.parameters({**FIGURES, name: value})


# reading figures

def test_a_figures_file_reads_back(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text(text(FIGURES))
    assert latch_model.read_figures(path) == FIGURES


@pytest.mark.parametrize("line, words", [
    ("set_delay 10", "not a `name = number`"), ("set_delay = ten", "not a number"),
    ("set_delay = nan", "not finite"), ("set_delay = 10\nset_delay = 11", "twice"),
    ("set_delay = 10\nextra_figure = 1", "unknown figures")])
def test_a_garbled_figures_file_fails(tmp_path, line, words):
    figures = dict(FIGURES)
    del figures["set_delay"]
    path = tmp_path / "figures.txt"
    path.write_text(text(figures) + line + "\n")
    with pytest.raises(ModelError, match=words):
        latch_model.read_figures(path)


@pytest.mark.parametrize("name", list(FIGURES))
def test_each_missing_figure_fails(tmp_path, name):
    figures = dict(FIGURES)
    del figures[name]
    path = tmp_path / "figures.txt"
    path.write_text(text(figures))
    with pytest.raises(ModelError, match=f"lacks {name}"):
        latch_model.read_figures(path)


def test_a_missing_figures_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        latch_model.read_figures(tmp_path / "none.txt")


def test_figures_are_kept_from_a_log_in_order():
    log = "Doing analysis\n" + "\n".join(f"{name} = {value}" for name, value in reversed(FIGURES.items()))
    log += "\nset_at              =  1.0125e-06\nidd_set = 0.02\n"
    assert list(latch_model.figures_from_log(log, "run.log")) == list(latch_model.NAMES)


def test_a_log_missing_a_figure_or_printing_one_twice_fails():
    log = "\n".join(f"{name} = {value}" for name, value in FIGURES.items())
    with pytest.raises(ModelError, match="prints no set_delay"):
        latch_model.figures_from_log(log.replace("set_delay = 10.0\n", ""), "run.log")
    with pytest.raises(ModelError, match="prints set_delay twice"):
        latch_model.figures_from_log(log + "\nset_delay = 11", "run.log")


def test_the_generator_fails_on_a_missing_figure_and_writes_nothing(tmp_path):
    figures = dict(FIGURES)
    del figures["out_fall"]
    source = tmp_path / "figures.txt"
    source.write_text(text(figures))
    assert latch_model.main(["model", str(source), str(tmp_path / "model.spice")]) == 1
    assert not (tmp_path / "model.spice").exists()


# the committed model against the committed figures

def test_the_committed_model_is_the_generators_output_of_the_committed_figures():
    figures = latch_model.read_figures(latch_model.FIGURES)
    assert latch_model.MODEL.read_text() == latch_model.render(latch_model.parameters(figures), latch_model.FIGURES)


def test_the_committed_models_parameters_follow_the_figures():
    f = latch_model.read_figures(latch_model.FIGURES)
    values = model_values(latch_model.MODEL.read_text())
    name = latch_model.NAME
    assert values[(f"{name}_set", "in_low")] == pytest.approx(f["set_threshold"] * 1e-3, rel=1e-3)
    assert values[(f"{name}_reset", "in_high")] == pytest.approx(f["reset_threshold"] * 1e-3, rel=1e-3)
    offset = f["input_edge"] * (0.5 - f["set_threshold"] * 1e-3 / f["supply"])
    out_rise = f["set_delay"] - offset - 3 * CORE - f["out_rise"] / 0.8 / 2
    assert values[(f"{name}_out", "rise_delay")] == pytest.approx(out_rise * 1e-9, rel=1e-3)
    assert values[(f"{name}_out_level", "t_fall")] == pytest.approx(f["out_fall"] / 0.8 * 1e-9, rel=1e-3)
    assert values[(f"{name}_q_level", "out_high")] == pytest.approx(f["supply"] - f["q_high_gap"] * 1e-3, rel=1e-3)
    assert values[(f"{name}_qb_level", "out_low")] == pytest.approx(f["qb_low_gap"] * 1e-3, rel=1e-3, abs=1e-12)


def test_the_committed_model_says_it_is_generated():
    first = latch_model.MODEL.read_text().splitlines()[0]
    assert first.startswith("* Generated by designs/tsense/latch_model.py from tsense_latch_figures.txt")
    assert latch_model.FIGURES.read_text().startswith("* Generated by designs/tsense/latch_model.py")


def test_the_model_reproduces_the_benchs_delays_in_ngspice(tmp_path):
    """A second simulation of the arithmetic: the model alone, driven by the latch bench's edges, must give the
    bench's delays from set and from reset to OUT, Q and QB, and from each input released first from both
    asserted."""
    f = latch_model.read_figures(latch_model.FIGURES)
    fall, rise, high = f["input_edge"], f["release_edge"], f["supply"]

    def pwl(start, changes):
        points, level = [f"0 {start}"], start
        for when in changes:
            new = 0 if level else high
            points += [f"{when}n {level}", f"{when + (fall if new == 0 else rise)}n {new}"]
            level = new
        return " ".join(points)

    deck = "\n".join([
        "* the latch model alone",
        latch_model.MODEL.read_text(),
        f"vset setb 0 pwl({pwl(high, [300, 500, 1300, 1800, 2400, 3200])})",
        f"vreset resetb 0 pwl({pwl(0, [50, 800, 1000, 1500, 2100, 2600, 2900])})",
        f"xmodel vdd 0 setb resetb q qb out {latch_model.NAME}",
        "vdd vdd 0 1",
        ".control",
        "tran 0.01n 3500n",
        f"let half = {high / 2}",
        "meas tran set_at when v(setb) = half fall = 1",
        "meas tran reset_at when v(resetb) = half fall = 1",
        "meas tran release_set_at when v(setb) = half rise = 2",
        "meas tran release_reset_at when v(resetb) = half rise = 4",
        "meas tran out_up when v(out) = half rise = 1",
        "meas tran out_down when v(out) = half fall = 1",
        "meas tran q_up when v(q) = half rise = 1",
        "meas tran qb_down when v(qb) = half fall = 1",
        "meas tran q_down when v(q) = half fall = 1",
        "meas tran qb_up when v(qb) = half rise = 1",
        "meas tran qb_released when v(qb) = half rise = 2",
        "meas tran q_released when v(q) = half rise = 4",
        "meas tran out_released when v(out) = half rise = 4",
        *(f"let {name} = ({edge_at} - {input_at}) * 1e9\necho {name} = $&{name}" for name, edge_at, input_at in (
            ("set_delay", "out_up", "set_at"), ("reset_delay", "out_down", "reset_at"),
            ("set_q_delay", "q_up", "set_at"), ("set_qb_delay", "qb_down", "set_at"),
            ("reset_q_delay", "q_down", "reset_at"), ("reset_qb_delay", "qb_up", "reset_at"),
            ("release_set_qb_delay", "qb_released", "release_set_at"),
            ("release_reset_out_delay", "out_released", "release_reset_at"),
            ("release_reset_q_delay", "q_released", "release_reset_at"))),
        ".endc",
        ".end",
    ])
    names = ["set_delay", "reset_delay", "set_q_delay", "set_qb_delay", "reset_q_delay", "reset_qb_delay",
             "release_set_qb_delay", "release_reset_out_delay"]
    found = spice.run(deck, tmp_path, names + ["release_reset_q_delay"])
    for name in names:
        assert found[name] == pytest.approx(f[name], abs=0.05), name
    # Q shares OUT's bridge on its release, so it lands within the two outputs' difference
    gap = abs((f["release_reset_q_delay"] - f["set_q_delay"]) - (f["release_reset_out_delay"] - f["set_delay"]))
    assert found["release_reset_q_delay"] == pytest.approx(f["release_reset_q_delay"], abs=gap + 0.05)
