"""Small arrays of MIM units for the audit tests, drawn in database units (nm) with klayout.db.

Each unit is a capm square over a met3 bottom plate. A via3 on the capm reaches the unit's met4, and the plate
extends to the right of the capm, where a dummy's via2 lands. A dummy's met4 runs on to a met3 pad of its own, whose
via3 and via2 take the top plate down to the met2 shield under the array, so that each plate of a dummy reaches the
shield by its own path. An active unit carries a met4 label on its top plate and a met3 label on its bottom plate.
"""

import klayout.db as db

from fiemo import kit

SIDE = 2000            # capm square
ENCLOSURE = 140        # met3 plate round the capm
TAB = 700              # plate beyond the capm's right edge, where the plate's via2 lands
VIA = 200
PITCH_X = 4200
PITCH_Y = 2800
COLUMNS = 4
ROWS = 3
ACTIVE = {(1, 1): "A", (2, 1): "B"}
MARGIN = 1000          # shield beyond the units

# parts of a unit that a test may leave out
PARTS = ("met3", "capm via3", "met4", "pad via3", "pad via2", "plate via2", "top label", "bottom label")


def shapes(cell, layer):
    return cell.shapes(cell.layout().layer(*kit.LAYERS[layer]))


def square(cell, layer, x, y, size=VIA):
    shapes(cell, layer).insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def text(cell, spec, string, x, y):
    cell.shapes(cell.layout().layer(*spec)).insert(db.Text(string, db.Trans(x, y)))


def origin(column, row):
    """Lower left corner of the unit's capm."""
    return column * PITCH_X, row * PITCH_Y


def centre(column, row):
    """The centre of the unit's capm in the array cell, in um."""
    x, y = origin(column, row)
    return (x + SIDE / 2) / 1000, (y + SIDE / 2) / 1000


def unit(cell, column, row, name=None, omit=()):
    """One unit, a dummy when name is None, else an active unit whose plates are labelled T and B before name."""
    x, y = origin(column, row)
    strap = y + SIDE - 400
    if "met3" not in omit:
        shapes(cell, "met3").insert(db.Box(x - ENCLOSURE, y - ENCLOSURE, x + SIDE + TAB, y + SIDE + ENCLOSURE))
    shapes(cell, "capm").insert(db.Box(x, y, x + SIDE, y + SIDE))
    if "capm via3" not in omit:
        square(cell, "via3", x + SIDE // 2, strap)

    pad = x + SIDE + 1300
    if name is None:
        if "met4" not in omit:
            shapes(cell, "met4").insert(db.Box(x + SIDE // 2 - 300, strap - 300, pad + 300, strap + 300))
        shapes(cell, "met3").insert(db.Box(pad - 300, strap - 300, pad + 300, strap + 300))
        if "pad via3" not in omit:
            square(cell, "via3", pad, strap)
        if "pad via2" not in omit:
            square(cell, "via2", pad, strap)
        if "plate via2" not in omit:
            square(cell, "via2", x + SIDE + TAB // 2, y + 400)
        return

    if "met4" not in omit:
        shapes(cell, "met4").insert(db.Box(x + SIDE // 2 - 300, strap - 300, x + SIDE // 2 + 300, strap + 300))
    if "top label" not in omit:
        text(cell, kit.LABELS["met4"], "T" + name, x + SIDE // 2, strap)
    if "bottom label" not in omit:
        text(cell, kit.LABELS["met3"], "B" + name, x + SIDE + TAB // 2, y + 400)


def array(layout, name="caparray", columns=COLUMNS, rows=ROWS, active=None, omit=None, rail="SHIELD",
          island=None, order=1):
    """An array of units on a met2 shield labelled rail, with dummies in every place that active does not name.

    omit maps a unit's (column, row) to the PARTS it lacks. island (column, row, label) draws that unit's shield as
    a met2 island of its own under another label. order -1 draws the units in reverse."""
    cell = layout.create_cell(name)
    active = ACTIVE if active is None else active
    omit = omit or {}
    places = [(column, row) for row in range(rows) for column in range(columns)][::order]
    for place in places:
        unit(cell, *place, name=active.get(place), omit=omit.get(place, ()))

    width, height = (columns - 1) * PITCH_X + SIDE + 1600, (rows - 1) * PITCH_Y + SIDE
    shield = db.Region(db.Box(-MARGIN, -MARGIN, width + MARGIN, height + MARGIN))
    if island is not None:
        column, row, label = island
        x, y = origin(column, row)
        piece = db.Box(x - ENCLOSURE, y - ENCLOSURE, x + SIDE + 1600, y + SIDE + ENCLOSURE)
        shield -= db.Region(piece.enlarged(300, 300))
        shield += db.Region(piece)
        text(cell, kit.LABELS["met2"], label, x + SIDE + TAB // 2, y + 400)
    shapes(cell, "met2").insert(shield)
    text(cell, kit.LABELS["met2"], rail, -MARGIN // 2, -MARGIN // 2)
    return cell


def stack(cell, x, y, omit=()):
    """A column of contacts and metal from li up to a met4 square at (x, y), each layer 300 nm square."""
    for layer in ("mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"):
        if layer not in omit:
            square(cell, layer, x, y, 170 if layer == "mcon" else 300 if layer.startswith("met") else VIA)


def write(cell, path):
    cell.layout().write(str(path))
    return path


def list_toml(path, arrays=(), rings=()):
    """A list with one [[array]] for each (cell, rail) and one [[ring]] for each (cell, type, rail)."""
    lines = []
    for cell, rail in arrays:
        lines += ["[[array]]", f'cell = "{cell}"', f'rail = "{rail}"', ""]
    for cell, kind, rail in rings:
        lines += ["[[ring]]", f'cell = "{cell}"', f'type = "{kind}"', f'rail = "{rail}"', ""]
    path.write_text("\n".join(lines))
    return path
