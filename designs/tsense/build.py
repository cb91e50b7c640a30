"""fiemo build tsense: the sizing table, then the schematic netlist and the layout of every cell built so far."""

from pathlib import Path

import jinja2

from . import (cap, cap_layout, comparator, comparator_layout, floorplan, latch, latch_layout, ptat, ptat_layout,
               reference, reference_layout, vtoi, vtoi_layout)

HERE = Path(__file__).parent
CELLS = ("tsense_ptat", "tsense_vtoi", "tsense_cap", "tsense_cmp_hi", "tsense_cmp_lo", "tsense_latch", "tsense_ref")
# the layout script of each cell; its schematic template is CELL.spice.j2
LAYOUTS = {"tsense_ptat": ptat_layout, "tsense_vtoi": vtoi_layout, "tsense_cap": cap_layout,
           "tsense_cmp_hi": comparator_layout.High, "tsense_cmp_lo": comparator_layout.Low,
           "tsense_latch": latch_layout, "tsense_ref": reference_layout}


def netlist(sizes, path, cell):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    text = environment.get_template(f"{cell}.spice.j2").render(**sizes)
    Path(path).write_text(text)
    return path


def build(out):
    """Write build/tsense/sizes.toml, each cell's CELL.spice and CELL.gds, and the blockages of the cells that the
    placement table is checked against; return their paths."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = ptat.size(ptat.read_targets(), out / "sizing")
    sizes.update(vtoi.size(vtoi.read_targets(), sizes, out / "sizing"))
    sizes.update(cap.size(cap.read_targets()))
    sizes.update(comparator.size(comparator.read_targets(), sizes, out / "sizing"))
    sizes.update(latch.size(latch.read_targets(), sizes, out / "sizing"))
    sizes.update(reference.size(reference.read_targets(), sizes, out / "sizing"))
    paths = {"sizes": ptat.write(sizes, out / "sizes.toml")}
    for cell in CELLS:
        paths[f"{cell}.spice"] = netlist(sizes, out / f"{cell}.spice", cell)
        layout, _top = LAYOUTS[cell].place(sizes)
        paths[f"{cell}.gds"] = out / f"{cell}.gds"
        layout.write(str(paths[f"{cell}.gds"]))

    # the placement table against the cells just drawn
    paths["blockages"] = floorplan.check(HERE / "floorplan.toml", out, out / "blockages.toml", CELLS)
    return paths
