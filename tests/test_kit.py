import pytest

from fiemo import kit, spice

HOLE = ("pfet_01v8", 0.42, 20.0)


def test_kit_bin_of_the_hole_stops_ngspice_at_ss(tmp_path):
    dev, w, l = HOLE
    deck = "\n".join(["* one pfet_01v8 of 0.42/20 um", "vsupply vdd 0 1.0", "vdrain d 0 0.5",
                      f"xm d d vdd vdd {kit.device(dev).model} w={w:g} l={l:g} nf=1",
                      ".control", "op", "let i = i(vdrain) * 1e9", "echo i = $&i", ".endc", ".end"])
    assert spice.run(deck, tmp_path / "tt", ["i"], corner="tt")["i"] > 0
    with pytest.raises(spice.SpiceError, match="Pclm"):
        spice.run(deck, tmp_path / "ss", ["i"], corner="ss")


@pytest.mark.xfail(strict=True, reason="kit.Device.check holds sizes to the bins' outer limits only, and the kit's "
                                       "pfet_01v8 bin for 0.42/20 um has a negative Pclm at ss, which stops ngspice")
def test_device_check_refuses_a_size_that_stops_ngspice_at_a_corner():
    dev, w, l = HOLE
    with pytest.raises(kit.KitError):
        kit.device(dev).check(w, l)
