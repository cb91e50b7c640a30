"""A small valid placement table for the floorplan tests, and cells drawn for it as plain met1 boxes."""

import copy

import klayout.db as db

from fiemo import kit

# width and height in um of each drawn cell, whose drawn box runs from its origin
SIZES = {
    "tsense_ptat": (20, 10),
    "tsense_vtoi": (20, 8),
    "tsense_cap": (10, 10),
    "tsense_cmp_hi": (12, 6),
    "tsense_cmp_lo": (12, 5),
    "tsense_latch": (4, 4),
    "tsense_ref": (10, 6),
}
CELLS = tuple(SIZES)
GAP = 0.5      # between a drawn cell and its table box on every side

# the cells that each net leaves in the table below
LEAVES = {
    "VDD": CELLS,
    "VSS": CELLS,
    "VPTAT": ("tsense_ptat", "tsense_vtoi"),
    "PBIAS": ("tsense_ptat", "tsense_vtoi", "tsense_cmp_hi", "tsense_cmp_lo", "tsense_ref"),
    "IOUT": ("tsense_ptat", "tsense_ref"),
    "REFH": ("tsense_ref", "tsense_cmp_hi"),
    "REFL": ("tsense_ref", "tsense_cmp_lo"),
    "CT": ("tsense_vtoi", "tsense_cap", "tsense_cmp_hi", "tsense_cmp_lo"),
    "SETB": ("tsense_cmp_hi", "tsense_latch"),
    "RESETB": ("tsense_cmp_lo", "tsense_latch"),
    "Q": ("tsense_latch", "tsense_vtoi"),
    "QB": ("tsense_latch", "tsense_vtoi"),
    "OUT": ("tsense_latch",),
}


def nm(um):
    return round(um / kit.DBU)


def draw(folder, sizes=SIZES, shapes=None):
    """folder/CELL.gds for each cell: a met1 box of its size from its origin, and shapes(cell, name) if given."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, (width, height) in sizes.items():
        layout = db.Layout()
        layout.dbu = kit.DBU
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*kit.LAYERS["met1"])).insert(db.Box(0, 0, nm(width), nm(height)))
        if shapes:
            shapes(cell, name)
        layout.write(str(folder / f"{name}.gds"))
    return folder


def fit(table):
    """Set the converter box of a table to the union of its cell and channel boxes."""
    boxes = [entry["box"] for entry in table["cell"] + table.get("channel", [])]
    table["box"] = [min(box[0] for box in boxes), min(box[1] for box in boxes),
                    max(box[2] for box in boxes), max(box[3] for box in boxes)]
    return table


def valid():
    """The cells side by side in one row, each table box GAP beyond its drawn cell, neighbouring boxes touching."""
    cells = []
    x = 0.0
    for name, (width, height) in SIZES.items():
        cells.append({"name": name, "origin": [x + GAP, GAP], "orientation": "R0",
                      "box": [x, 0.0, x + width + 2 * GAP, height + 2 * GAP]})
        x += width + 2 * GAP
    nets = [{"name": name, "layer": "met5" if name in ("VDD", "VSS") else "met4",
             "leaves": {cell: "top" for cell in cells_of}, "over": []} for name, cells_of in LEAVES.items()]
    return fit({"cell": cells, "net": nets})


def changed(table, kind, which, **values):
    """A copy of table with entries of the named [[cell]], [[net]] or [[channel]] replaced."""
    table = copy.deepcopy(table)
    entry = next(entry for entry in table[kind] if entry["name"] == which)
    entry.update(values)
    return table


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, list):
        return "[" + ", ".join(value(element) for element in item) + "]"
    if isinstance(item, dict):
        return "{ " + ", ".join(f"{key} = {value(element)}" for key, element in item.items()) + " }"
    return repr(item)


def write(table, path):
    """The table as TOML, its keys in the order given."""
    lines = [f"{key} = {value(item)}" for key, item in table.items() if not isinstance(item, list)
             or not all(isinstance(element, dict) for element in item) or not item]
    for key, item in table.items():
        if isinstance(item, list) and item and all(isinstance(element, dict) for element in item):
            for element in item:
                lines += ["", f"[[{key}]]", *(f"{field} = {value(entry)}" for field, entry in element.items())]
    path.write_text("\n".join(lines) + "\n")
    return path
