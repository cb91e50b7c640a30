import math

import pytest

from fiemo import kit, spice, tempco
from fiemo.tempco import TempcoError

RESISTORS = "models_resistors.spice"


def high_po_segment(temp, l):
    """R of one 0.35 um res_high_po segment, from the kit's geometry, rsh 325, and tc1, tc2 about tnom 30 on the body."""
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    body = 325 * (l + 0.247) / weff
    head = 345.8312 / (weff + 0.1558)
    rise = temp - 30
    return body * (1 + 0.514e-3 * rise + 1.22e-6 * rise**2) + head


def test_high_po_string_passes_and_declares_the_hand_calculated_change(tmp_path):
    result = tempco.check("res_high_po", 0.35, 40, 68, folder=tmp_path)
    expected = high_po_segment(50, 40) / high_po_segment(0, 40) - 1
    assert result.declared_change == pytest.approx(expected, rel=1e-4)
    assert result.declared[0] == pytest.approx(68 * high_po_segment(0, 40), rel=1e-6)
    assert result.passed


def test_xhigh_po_declares_the_hand_calculated_change():
    def segment(temp):
        weff = 0.35 - 0.056
        body = 2000 * (20 - 0.0592) / (weff - 0.0672 * (0.69 - 0.35))
        head = 188.2 / (weff - 0.0672 * (0.69 - 0.35) + 1.41)
        rise = temp - 25
        return (body * (1 + (-1.47e-3 - 5e-7 * 2000) * rise + 2.7e-6 * rise**2)
                + 2 * head * (1 - 4.3e-4 * rise - 1.3e-5 * rise**2))

    model = tempco.declared("res_xhigh_po", 0.35, 20)
    assert model.change(0, 50) == pytest.approx(segment(50) / segment(0) - 1, rel=1e-4)


@pytest.mark.xfail(strict=True, reason="ngspice 45 drops tc1 and tc2 on res_xhigh_po, whose body is a "
                                       "voltage-dependent expression; only its heads change with temperature")
def test_xhigh_po_coefficients_are_applied(tmp_path):
    assert tempco.check("res_xhigh_po", 0.35, 20, 1, folder=tmp_path).passed


@pytest.mark.parametrize("declared_change", [0.025, -0.116])
@pytest.mark.parametrize("factor, passed", [(0.949, False), (0.951, True), (1.049, True), (1.051, False)])
def test_limit_is_the_tolerance_times_the_declared_change(declared_change, factor, passed):
    assert tempco.judge(declared_change, factor * declared_change) is passed


@pytest.mark.parametrize("declared_change, simulated_change", [(math.nan, 0.02), (0.02, math.inf), (0.02, None)])
def test_comparison_of_a_missing_figure_raises(declared_change, simulated_change):
    with pytest.raises(TempcoError):
        tempco.judge(declared_change, simulated_change)


@pytest.mark.parametrize("text, value", [("2*max(0.69-0.35, 0)", 0.68), ("1.5meg", 1.5e6),
                                         ("{2} + 3*agauss(0,1.0,1)", 2.0), ("2**3 - floor(2.7)", 6.0)])
def test_kit_arithmetic(text, value):
    assert tempco.evaluate(text, tempco.Scope({}, None, "test"), "test") == pytest.approx(value)


@pytest.mark.parametrize("text", ["3o", "(1", "sqrt(-1)", "1/0", "(-8)**0.5", "max(1)", "nokit(1)", "1 2", "width*2", ""])
def test_garbled_arithmetic_raises(text):
    with pytest.raises(TempcoError):
        tempco.evaluate(text, tempco.Scope({}, None, "test"), "test")


def linked_kit(tmp_path, monkeypatch, resistors):
    """The kit's combined folder rebuilt from links under tmp_path, with the resistor models given as text or left out."""
    real = kit.models().parent
    combined = tmp_path / kit.PROCESS / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    for entry in real.iterdir():
        if entry.name != "continuous":
            (combined / entry.name).symlink_to(entry)
    for entry in (real / "continuous").iterdir():
        if entry.name != RESISTORS:
            (combined / "continuous" / entry.name).symlink_to(entry)
    if resistors is not None:
        (combined / "continuous" / RESISTORS).write_text(resistors)
    monkeypatch.setattr(kit, "pdk_root", lambda: tmp_path)


def test_missing_model_file_raises(tmp_path, monkeypatch):
    linked_kit(tmp_path, monkeypatch, None)
    with pytest.raises(TempcoError, match=RESISTORS):
        tempco.declared("res_high_po", 0.35, 20)


def test_missing_library_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "pdk_root", lambda: tmp_path)
    with pytest.raises(TempcoError):
        tempco.declared("res_high_po", 0.35, 20)


@pytest.mark.parametrize("old, new", [
    (None, None),
    ("tnom = 30", "tnom = 3o"),
    ("tc1 = {tc1sky130_fd_pr__res_generic_pobody}", "tc1 = {tc1sky130_fd_pr__res_generic_pobody"),
    ("tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2", "tc1 = {tc1sky130_fd_pr__res_generic_pobody}, tc2"),
    (".model rbody_model r", ".model rbody_model"),
    (".model rbody_model r", ".model nokit_model r"),
    (".param   tc1sky130_fd_pr__res_generic_pobody= 0.514e-3", ""),
])
def test_garbled_model_text_raises(tmp_path, monkeypatch, old, new):
    text = (kit.models().parent / "continuous" / RESISTORS).read_text()
    expected = tempco.declared("res_high_po", 0.35, 20).change(0, 50)
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    linked_kit(tmp_path, monkeypatch, text)
    if old is None:
        assert tempco.declared("res_high_po", 0.35, 20).change(0, 50) == expected
    else:
        with pytest.raises(TempcoError):
            tempco.declared("res_high_po", 0.35, 20)


@pytest.mark.parametrize("dev, w, l, segments", [("nokit", 0.35, 20, 1), ("res_high_po", 0.5, 20, 1),
                                                  ("res_xhigh_po", 0.35, -20, 1), ("res_high_po", 0.35, 20, 0)])
def test_device_outside_the_kit_raises(tmp_path, dev, w, l, segments):
    with pytest.raises(TempcoError):
        tempco.declared(dev, w, l, segments)
    with pytest.raises(TempcoError):
        tempco.simulated(dev, w, l, segments, (0, 50), tmp_path)
    assert not (tmp_path / spice.DECK).exists()


@pytest.mark.parametrize("status, output", [(0, "no figures here\n"), (1, "Error: no such vector\n")])
def test_failed_simulation_raises(tmp_path, monkeypatch, status, output):
    monkeypatch.setattr(spice, "ngspice", lambda path, cpu_limit: (status, output))
    with pytest.raises(TempcoError):
        tempco.check("res_high_po", 0.35, 20, 1, folder=tmp_path)


@pytest.mark.parametrize("passed, status", [(True, 0), (False, 1)])
def test_command_line_prints_both_changes_and_the_verdict(monkeypatch, capsys, passed, status):
    simulated_change = 0.025 if passed else 0.0
    result = tempco.Check("res_high_po", 0.35, 40.0, 68, "tt", 0, 50, 0.05, (1.0, 1.025),
                          (1.0, 1.0 + simulated_change), 0.025, simulated_change, passed)
    monkeypatch.setattr(tempco, "check", lambda *args: result)
    arguments = ["--dev", "res_high_po", "--w", "0.35", "--l", "40", "--segments", "68"]
    assert tempco.main(arguments) == status
    lines = capsys.readouterr().out.splitlines()
    assert "+25000 ppm" in lines[1]
    assert f"{simulated_change * 1e6:+.0f} ppm" in lines[2]
    assert lines[-1] == ("PASS" if passed else "FAIL")


def test_command_line_error_exits_with_two(capsys):
    assert tempco.main(["--dev", "nokit", "--w", "0.35", "--l", "20"]) == 2
    assert "nokit" in capsys.readouterr().err
