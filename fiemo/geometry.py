"""Shapes on the kit's layers, in integer nanometres on the 5 nm grid."""

import klayout.db as db

from . import kit

STEP = round(kit.GRID / kit.DBU)


def nm(um):
    """A length in um as database units, refusing one off the grid."""
    value = round(um / kit.DBU)
    if value % STEP:
        raise ValueError(f"{um} um is not on the {kit.GRID} um grid")
    return value


def rule(name):
    return nm(kit.RULES[name])


def up(value, step=STEP):
    """Round database units up to the grid, or to a coarser step."""
    return -(-value // step) * step


def down(value, step=STEP):
    return value // step * step


class Canvas:
    """A klayout cell with the kit's layers, drawn in database units through an optional placement."""

    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or db.Trans()
        self.layout = cell.layout()
        if abs(self.layout.dbu - kit.DBU) > 1e-12:
            raise ValueError(f"the layout's database unit must be {kit.DBU} um, not {self.layout.dbu}")
        self.index = {name: self.layout.layer(*spec) for name, spec in kit.LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box {left} {bottom} {right} {top}")
        box = db.Box(left, bottom, right, top).transformed(self.trans)
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def label(self, layer, text, x, y):
        """Text on the layer's label purpose and a small pin box under it, as the kit's tools read ports."""
        label = self.layout.layer(*kit.LABELS[layer])
        pin = self.layout.layer(*kit.PINS[layer])
        point = self.trans * db.Point(x, y)
        x, y = point.x, point.y
        self.cell.shapes(label).insert(db.Text(text, db.Trans(x, y)))
        half = nm(0.07)
        self.cell.shapes(pin).insert(db.Box(x - half, y - half, x + half, y + half))
        return db.Text(text, db.Trans(x, y))


def column(low, high, size, space, margin):
    """Centres of as many cuts of size as fit between low and high with margin at each end."""
    room = high - low - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = down(low + (high - low - span) // 2)
    return [start + size // 2 + n * (size + space) for n in range(count)]
