import pytest

from fiemo import kit, spice
from fiemo.pair import Pair

MODEL = kit.device("nfet_01v8_lvt").model

# At 0.5 V on the gate a w=1 l=4 lvt nfet has gm/Id of about 19 per volt, which is moderate inversion.
GATE = 0.5
DRAIN = 0.5


def bench(title, devices, prints):
    return f"""* {title}
vgate gate 0 {GATE}
{devices}
.control
op
{prints}
.endc
.end
"""


def test_four_fingers_match_single_fingers(tmp_path):
    pair = Pair(dev="nfet_01v8_lvt", w=1, l=4, nf=4, pattern="ABBA", dummies=1, ring="ptap")
    devices = f"""{pair.fragment()}
vda da 0 {DRAIN}
vdb db 0 {DRAIN}
vsingle single 0 {DRAIN}
xpair da db gate gate 0 0 {pair.name}
xsingle single gate 0 0 {MODEL} w=1 l=4 nf=1"""
    prints = "let ia = -i(vda)\nlet ib = -i(vdb)\nlet isingle = -i(vsingle)\nprint ia ib isingle"
    found = spice.run(bench("four-finger fragment against one finger", devices, prints), tmp_path,
                      ["ia", "ib", "isingle"], corner="tt", temp=27)

    ia, ib, single = found["ia"], found["ib"], found["isingle"]
    ratio = ia / (4 * single)
    assert abs(ratio - 1) < 0.01, (f"side A draws {ia * 1e9:.3f} nA, {ratio:.5f} times four single fingers "
                                   f"of {single * 1e9:.3f} nA")
    assert abs(ib / ia - 1) < 0.01, f"side B draws {ib * 1e9:.3f} nA, {ib / ia:.5f} times side A's {ia * 1e9:.3f} nA"


def test_one_line_of_four_fingers_stops_ngspice_without_wnflag(tmp_path):
    # Run ngspice directly, because spice.run always sets wnflag=1.
    devices = f"vdrain drain 0 {DRAIN}\nxfour drain gate 0 0 {MODEL} w=4 l=4 nf=4"
    deck = bench("one line of four fingers", devices, "let id = -i(vdrain)\nprint id")
    title, _newline, body = deck.partition("\n")
    path = tmp_path / "deck.spice"
    path.write_text(f"{title}\n.lib {kit.models()} tt\n.temp 27\n{body}")

    status, output = spice.ngspice(path)
    stops = [line.strip() for line in output.splitlines() if "Vsat" in line and "is not positive" in line]
    assert status != 0 and stops, f"ngspice exited with status {status} and did not stop on Vsat"


def test_size_outside_models_raises(tmp_path):
    devices = f"vdrain drain 0 {DRAIN}\nxsmall drain gate 0 0 {MODEL} w=0.3 l=4 nf=1"
    deck = bench("a width below the models", devices, "let id = -i(vdrain)\nprint id")
    with pytest.raises(spice.SpiceError, match="could not find a valid modelname") as caught:
        spice.run(deck, tmp_path, ["id"])
    assert caught.value.folder == tmp_path


def test_figure_not_printed_raises(tmp_path):
    deck = bench("prints the gate but not the current", "rload gate 0 1k", "print v(gate)")
    with pytest.raises(spice.SpiceError, match="printed no id"):
        spice.run(deck, tmp_path, ["id"])


def test_error_line_raises_though_ngspice_exits_cleanly(tmp_path):
    # ngspice exits with status 0 after an error in the control section, and still prints the other figures.
    deck = bench("a current through a source that is not there", "rload gate 0 1k",
                 "print v(gate)\nlet id = -i(vnothere)\nprint id")
    with pytest.raises(spice.SpiceError, match="status 0: Error"):
        spice.run(deck, tmp_path, ["v(gate)"])


def test_garbled_deck_raises(tmp_path):
    deck = bench("garbled", "rload gate\nq9 what is this", "print v(gate)")
    with pytest.raises(spice.SpiceError, match="exited with status"):
        spice.run(deck, tmp_path, ["v(gate)"])


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    deck = bench("no simulator", "rload gate 0 1k", "print v(gate)")
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(deck, tmp_path / "run", ["v(gate)"])


def test_cpu_limit_raises(tmp_path):
    deck = bench("stopped while loading the models", "rload gate 0 1k", "print v(gate)")
    with pytest.raises(spice.SpiceError, match="limit of 1 s of CPU time"):
        spice.run(deck, tmp_path, ["v(gate)"], cpu_limit=1)


@pytest.mark.parametrize("change, reason", [
    ({"corner": "typical"}, "not a section"),
    ({"temp": "hot"}, "temp must be a number"),
    ({"deck": "* a title and nothing else\n"}, "nothing else"),
])
def test_bad_arguments_raise(tmp_path, change, reason):
    arguments = {"deck": bench("resistor", "rload gate 0 1k", "print v(gate)"), "folder": tmp_path,
                 "figures": ["v(gate)"], **change}
    with pytest.raises(spice.SpiceError, match=reason):
        spice.run(**arguments)


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.run(bench("resistor", "rload gate 0 1k", "print v(gate)"), tmp_path, ["v(gate)"])


def test_parse_reads_figures_only():
    output = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nia = 6.806492e-07\nv(gate) = 5.0e-01\n"
    assert spice.parse(output) == {"ia": 6.806492e-07, "v(gate)": 0.5}


@pytest.mark.parametrize("output, reason", [
    ("ia = nan\n", "not a finite number"),
    ("ia = 1.0e-07A\n", "not a finite number"),
    ("ia = 1.0e-07\nia = 2.0e-07\n", "printed twice"),
    ("ia = 2.0e-07\nia = 1.0e-07\n", "printed twice"),
])
def test_parse_refuses_bad_figures(output, reason):
    with pytest.raises(ValueError, match=reason):
        spice.parse(output)
