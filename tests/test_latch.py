import sys
from pathlib import Path

import numpy
import pytest

from fiemo import cli, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs"))

from tsense import latch  # noqa: E402

TARGETS = "[latch]\nvdd_V = 1.0\nedge_ns = 10\nout_load_fF = 50\nwiring_fF = 3\n"
VOLTS = numpy.linspace(0.1, 0.9, latch.STEPS + 1)


# targets

def test_targets_are_read(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text(TARGETS)
    assert latch.read_targets(path) == {"vdd_V": 1.0, "edge_ns": 10.0, "out_load_fF": 50.0, "wiring_fF": 3.0}


@pytest.mark.parametrize("text", [
    "",
    "[vtoi]\ncharge_nA = 20\n",
    TARGETS.replace("edge_ns = 10\n", ""),
    TARGETS.replace("edge_ns = 10", "edge_ns = '10'"),
    TARGETS.replace("edge_ns = 10", "edge_ns = true"),
    TARGETS.replace("out_load_fF = 50", "out_load_fF = 0"),
    TARGETS.replace("wiring_fF = 3", "wiring_fF = -3"),
    TARGETS.replace("vdd_V = 1.0", "vdd_V = nan"),
    TARGETS + "delay_ns = 50\n",
    "[latch\nvdd_V = 1.0\n",
])
def test_garbled_targets_fail(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(latch.SizingError):
        latch.read_targets(path)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(latch.SizingError, match="does not exist"):
        latch.read_targets(tmp_path / "absent.toml")


def test_build_fails_on_garbled_latch_targets(tmp_path, monkeypatch, capsys):
    text = (ROOT / "designs/tsense/targets.toml").read_text().replace("edge_ns = 10", "edge_ns = 'ten'")
    path = tmp_path / "targets.toml"
    path.write_text(text)
    monkeypatch.setattr(latch, "TARGETS", path)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["build", "tsense"]) != 0
    assert "edge_ns" in capsys.readouterr().err


# the edge arithmetic by hand

def constant(ohm_um):
    return {width: ohm_um for width in latch.WIDTHS}


def test_a_constant_current_gives_the_swing_over_the_current():
    # 10 uA/um over 0.8 V of swing: 80 kohm um, so 50 fF on 1 um takes 4 ns
    assert latch.resistance(numpy.full(latch.STEPS + 1, 10e-6), 1.0) == pytest.approx(0.8 / 10e-6)
    assert latch.edge(50e-15, constant(0.8 / 10e-6), 1.0) == pytest.approx(4e-9)
    assert latch.edge(50e-15, constant(0.8 / 10e-6), 1.0, series=2) == pytest.approx(8e-9)


def test_a_current_falling_with_voltage_takes_longer_than_its_largest_value():
    currents = 10e-6 * VOLTS / 0.9
    assert latch.resistance(currents, 1.0) > 0.8 / 10e-6


@pytest.mark.parametrize("currents", [
    numpy.full(latch.STEPS, 10e-6), numpy.full(latch.STEPS + 2, 10e-6),
    numpy.concatenate([[0.0], numpy.full(latch.STEPS, 10e-6)]),
    numpy.concatenate([[-1e-6], numpy.full(latch.STEPS, 10e-6)]),
    numpy.concatenate([[numpy.nan], numpy.full(latch.STEPS, 10e-6)])])
def test_a_garbled_drive_sweep_fails(currents):
    with pytest.raises(latch.SizingError, match="drive sweep"):
        latch.resistance(currents, 1.0)


@pytest.mark.parametrize("needed, width", [(0.1, 0.42), (0.42, 0.42), (0.4201, 0.5), (0.93, 1.0), (2.99, 3.0)])
def test_the_least_listed_width_that_meets_the_edge_is_picked(needed, width):
    # a load and resistance that need exactly `needed` um for a 10 ns edge
    assert latch.width(needed * 1e-15, constant(1e7), 10e-9) == pytest.approx(width)


def test_a_load_past_the_widest_device_fails():
    with pytest.raises(latch.SizingError, match="no width up to 3"):
        latch.width(3.01e-15, constant(1e7), 10e-9)


def test_a_narrow_device_weaker_for_its_width_is_passed_over():
    # 0.5 um would do at the 0.42 um device's resistance, but at its own it needs 0.6 um
    drive = {**constant(1e7), 0.5: 1.25e7}
    assert latch.width(0.45e-15, drive, 10e-9) == pytest.approx(0.6)


def test_sizes_meet_the_edge_target_with_every_load_named():
    targets = {"vdd_V": 1.0, "edge_ns": 10.0, "out_load_fF": 50.0, "wiring_fF": 3.0}
    drive = {"n": constant(25e3), "p": constant(175e3)}
    gates = {"n": 1.0, "p": 0.9}
    sizes, loads, edges = latch.choose(targets, drive, gates, 10.0)
    assert loads["Q"] == loads["QB"] == pytest.approx(13.0)
    assert loads["OUT"] == pytest.approx(53.0)
    # 53 fF at 175 kohm um in 10 ns needs 0.9275 um of pfet, so the next listed width
    assert sizes["OUT"]["p"] == pytest.approx(1.0)
    assert sizes["OUT"]["n"] == pytest.approx(0.42)
    assert loads["Y"] == pytest.approx(sum(gates[kind] * sizes[node][kind] for node in ("Q", "OUT", "X")
                                           for kind in "np") + 3.0)
    assert loads["X"] == pytest.approx(sum(gates[kind] * sizes[node][kind] for node in ("QB", "Y")
                                           for kind in "np") + 3.0)
    assert max(edges.values()) <= 10.0
    assert edges["OUT_rise_ns"] == pytest.approx(53e-15 * 175e3 / 1.0 * 1e9, rel=1e-3)


def fake_run(worse):
    """A stand-in for spice.run whose drive sweeps give 10 uA/um everywhere but 5 uA/um for each (kind, corner)
    in worse, at 0 °C."""
    def run(deck, folder, names, corner="tt", temp=27):
        found = {}
        for name in names:
            _drive, kind, _width, _index = name.split("_")
            found[name] = 5e-6 if (kind, corner) in worse and temp == 0 else 10e-6
        return found
    return run


@pytest.mark.parametrize("slow_n, slow_p", [("ss", "sf"), ("sf", "ss")])
def test_the_slowest_corner_of_each_kind_is_picked_in_either_order(monkeypatch, tmp_path, slow_n, slow_p):
    monkeypatch.setattr(latch.spice, "run", fake_run({("n", slow_n), ("p", slow_p)}))
    worst = latch.drives(tmp_path, 1.0)
    for width in latch.WIDTHS:
        assert worst["n"][width] == (pytest.approx(0.8 / 5e-6), slow_n, 0)
        assert worst["p"][width] == (pytest.approx(0.8 / 5e-6), slow_p, 0)


def test_a_gate_that_takes_no_charge_fails(monkeypatch, tmp_path):
    def run(deck, folder, names, corner="tt", temp=27):
        return {name: (0.0 if name == "gate_switch_p" else 1.0) for name in names}
    monkeypatch.setattr(latch.spice, "run", run)
    with pytest.raises(latch.SizingError, match="switch_p"):
        latch.gate_loads(tmp_path, {"ndev": "nfet_01v8_lvt", "pdev": "pfet_01v8_lvt", "w": 1.0, "l": 1.0}, 1.0)


# the built cell

def test_every_device_is_regular_and_short(sizes):
    sized = sizes["latch"]
    assert (sized["ndev"], sized["pdev"]) == ("nfet_01v8", "pfet_01v8")
    assert sized["l"] == pytest.approx(latch.LENGTH)


def test_the_schematic_lists_fourteen_regular_devices(built):
    lines = [line for line in (built / "tsense_latch.spice").read_text().splitlines() if line.startswith("XM")]
    assert len(lines) == 14
    assert all(" sky130_fd_pr__nfet_01v8 " in line or " sky130_fd_pr__pfet_01v8 " in line for line in lines)


def inverter_deck(sizes, node):
    """One output inverter of the latch's sizes alone, its input stepped in 10 ps, into the load that the sizing
    reckons for its node, printing the output's 10 to 90 % edges in ns."""
    sized = sizes["latch"]
    part = sized[node.lower()]
    load = sized["predicted"][f"{node}_load_fF"]
    lines = ["* one inverter into its load", "vdd vdd 0 1.0", "vin in 0 pwl(0 0 100n 0 100.01n 1 300n 1 300.01n 0)",
             f"xp out in vdd vdd sky130_fd_pr__{sized['pdev']} w={part['p']} l={sized['l']} nf=1",
             f"xn out in 0 0 sky130_fd_pr__{sized['ndev']} w={part['n']} l={sized['l']} nf=1",
             f"cload out 0 {load}f", ".control", "tran 0.01n 500n 0 0.01n"]
    for edge, first, last in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        lines += [f"meas tran {edge}_from when v(out) = {first} {edge} = 1",
                  f"meas tran {edge}_to when v(out) = {last} {edge} = 1",
                  f"let {edge}_ns = ({edge}_to - {edge}_from) * 1e9", f"echo {edge}_ns = $&{edge}_ns"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


@pytest.mark.parametrize("node, edge", [(node, edge) for node in ("Q", "QB", "OUT") for edge in ("rise", "fall")])
def test_a_stepped_inverter_agrees_with_the_prediction_at_the_slowest_corner(sizes, tmp_path, node, edge):
    # The prediction is the edge of a step into the node's load. The inverter adds its own drains, a few per cent.
    predicted = sizes["latch"]["predicted"]
    corner, celsius, _unit = predicted[f"{node}_{edge}_at"].split()
    found = spice.run(inverter_deck(sizes, node), tmp_path, [f"{edge}_ns"], corner=corner, temp=float(celsius))
    assert found[f"{edge}_ns"] == pytest.approx(predicted[f"{node}_{edge}_ns"], rel=0.15)


def edge_deck(built, sizes):
    """The schematic latch set and then reset by 1 ns edges, OUT loaded by its 50 fF and each output by the wiring
    that the sizing allows, Q and QB also by the switches of tsense_vtoi, printing the 10 to 90 % edge of each output
    in ns."""
    switch = sizes["vtoi"]["switch"]
    lines = ["* latch edges", (built / "tsense_latch.spice").read_text(), "vdd vdd 0 1.0",
             "vset setb 0 pwl(0 1 100n 1 101n 0 200n 0 201n 1)",
             "vreset resetb 0 pwl(0 0 20n 0 21n 1 300n 1 301n 0 400n 0 401n 1)",
             "xlatch vdd 0 setb resetb q qb out tsense_latch",
             *(f"c{node} {node} 0 {sizes['latch']['targets']['wiring_fF'] + extra}f"
               for node, extra in (("q", 0), ("qb", 0), ("out", sizes["latch"]["targets"]["out_load_fF"]))),
             "vct ct 0 0.45", "vsource source 0 0.7", "vsink sink 0 0.2"]
    for gate, name in (("q", "charge"), ("qb", "dump")):
        lines += [f"xp_{name} ct {gate} source vdd sky130_fd_pr__{switch['pdev']} w={switch['w']} l={switch['l']} nf=1",
                  f"xn_{name} ct {gate} sink 0 sky130_fd_pr__{switch['ndev']} w={switch['w']} l={switch['l']} nf=1"]
    lines += [".control", "tran 0.01n 500n 0 0.01n"]
    for node in ("q", "qb", "out"):
        for edge, first, last in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
            lines += [f"meas tran {node}_{edge}_from when v({node}) = {first} {edge} = 1",
                      f"meas tran {node}_{edge}_to when v({node}) = {last} {edge} = 1",
                      f"let {node}_{edge}_ns = ({node}_{edge}_to - {node}_{edge}_from) * 1e9",
                      f"echo {node}_{edge}_ns = $&{node}_{edge}_ns"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


@pytest.mark.parametrize("corner, celsius", [("sf", 0), ("fs", 0), ("ss", 0)])
def test_the_schematics_edges_meet_the_target_at_the_slow_corners(built, sizes, tmp_path, corner, celsius):
    # Each output's inverter sees its input move in a few nanoseconds rather than a step, and the switches' gates
    # take less charge with their channels at working voltages than with them at a rail.
    names = [f"{node}_{edge}_ns" for node in ("q", "qb", "out") for edge in ("rise", "fall")]
    found = spice.run(edge_deck(built, sizes), tmp_path, names, corner=corner, temp=celsius)
    for name in names:
        assert 0 < found[name] <= sizes["latch"]["targets"]["edge_ns"], name
