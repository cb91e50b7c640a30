"""fiemo build tsense: the sizing table, then the schematic netlist and the layout of every cell built so far."""

from pathlib import Path

import jinja2

from . import ptat, ptat_layout

HERE = Path(__file__).parent
CELLS = ("tsense_ptat",)


def netlist(sizes, path):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    text = environment.get_template("tsense_ptat.spice.j2").render(**sizes)
    Path(path).write_text(text)
    return path


def build(out):
    """Write build/tsense/sizes.toml, tsense_ptat.spice and tsense_ptat.gds; return their paths."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = ptat.size(ptat.read_targets(), out / "sizing")
    paths = {"sizes": ptat.write(sizes, out / "sizes.toml")}
    paths["spice"] = netlist(sizes, out / "tsense_ptat.spice")
    layout, _top = ptat_layout.place(sizes)
    paths["gds"] = out / "tsense_ptat.gds"
    layout.write(str(paths["gds"]))
    return paths
