"""Sizing of tsense_cap: the timing capacitor CT as one group of MIM units, from the kit's own capacitor model."""

import math
from pathlib import Path

from scipy.optimize import brentq

from fiemo import kit, tempco
from fiemo.caparray import CapArray, capacitor, check_unit

from .ptat import SizingError, targets_table

TARGETS = Path(__file__).with_name("targets.toml")
DEV = "cap_mim_m3_1"
SHIELD = "met2"
DUMMIES = 1
ARRAY = "tsense_cap_array"
TOLERANCE = 0.02
CORNER = "tt"
SIDES = (kit.RULES["capm.1"], kit.RULES["capm.6"])
# The search stops at 64 units, an 8 by 8 array. Past that, units for the planned CT are narrower than the channel
# between their rows, which only adds area.
MOST_UNITS = 64
# CT is the capacitance at the charge path's node. Besides the units it holds the array's own wiring, whose met4
# straps run over the met3 bottom-plate tracks, and the switches' drains in tsense_vtoi. On the extracted cells that
# came to 873.7 fF for 799.2 fF of units, so the units are sized for the target less that share.
WIRING = 0.093


def read_targets(path=None):
    path = Path(path or TARGETS)
    table = targets_table(path, "cap")
    value = table.get("ct_fF")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}: [cap] ct_fF must be a number, not {value!r}")
    unknown = sorted(set(table) - {"ct_fF"})
    if unknown:
        raise SizingError(f"{path}: [cap] has unknown keys {', '.join(unknown)}")
    if value <= 0:
        raise SizingError(f"{path}: ct_fF must be above 0, not {value:g}")
    return {"ct_fF": float(value)}


class Model:
    """The capacitance of one square unit in fF, as the kit's subcircuit for the device declares it at a corner.

    The subcircuit's capacitor lines are evaluated with the kit's own parameters, so an area term, an edge term
    and a width offset are all taken as the kit writes them. Monte Carlo terms give their mean."""

    def __init__(self, dev=DEV, corner=CORNER):
        self.model = capacitor(dev)
        try:
            self.library = tempco.load(corner)
            self.circuit = self.library.subcircuit(self.model)
        except tempco.TempcoError as error:
            raise SizingError(f"the kit's model of {dev} cannot be read: {error}") from None
        if len(self.circuit.ports) != 2:
            raise SizingError(f"{self.circuit.where} has {len(self.circuit.ports)} ports, not the two plates")
        self.values = []
        for head, pairs in self.circuit.elements:
            if head[0][0] != "c" or len(head) not in (3, 4) or set(head[1:3]) != set(self.circuit.ports):
                raise SizingError(f"{self.circuit.where}: {' '.join(head)} is not a capacitor across the plates")
            text = pairs.get("c", head[3] if len(head) == 4 else None)
            if text is None:
                raise SizingError(f"{self.circuit.where}: {head[0]} gives no value")
            self.values.append((head[0], text))
        if not self.values:
            raise SizingError(f"{self.circuit.where} holds no capacitor")

    def __call__(self, side):
        check_unit(side)
        return self.at(side)

    def at(self, side):
        """The same off the grid, for the search between grid sides."""
        try:
            scope = self.circuit.scope({"w": side, "l": side}, self.library.globals)
            farads = sum(tempco.evaluate(text, scope, f"{self.circuit.where}: {name}") for name, text in self.values)
        except tempco.TempcoError as error:
            raise SizingError(f"the kit's model of {self.model} cannot be evaluated: {error}") from None
        if not farads > 0:
            raise SizingError(f"{self.model} of {side:g} um comes to {farads:g} F")
        return farads * 1e15


def on_grid(side):
    return round(round(side / kit.GRID) * kit.GRID, 3)


def side_for(target, units, model):
    """The unit side on the grid that brings units of it nearest the target, within the kit's capm sides."""
    low, high = SIDES
    share = target / units
    if share <= model(low):
        return low
    if share >= model(high):
        return high
    exact = brentq(lambda side: model.at(side) - share, low, high, xtol=kit.GRID / 100)
    lower = max(low, math.floor(exact / kit.GRID) * kit.GRID)
    return min((on_grid(lower), on_grid(min(high, lower + kit.GRID))),
               key=lambda side: abs(units * model(side) - target))


def array(unit, units):
    return CapArray(dev=DEV, units=units, split="1", shield=SHIELD, unit=unit, dummies=DUMMIES, name=ARRAY)


def drawn_box(placed):
    """Width and height in um of the whole array as CapArray draws it, dummies and shield included."""
    _layout, cell, _pins = placed.layout()
    box = cell.bbox()
    return round(box.width() * kit.DBU, 3), round(box.height() * kit.DBU, 3)


def least_area(placed):
    """The area in um2 that the capm squares alone span, which no drawn box can be smaller than."""
    left, bottom, _right, _top = placed.box(0, 0)
    _left, _bottom, right, top = placed.box(len(placed.grid) - 1, len(placed.grid[0]) - 1)
    return (right - left) * (top - bottom) * kit.DBU ** 2


def candidates(target, model):
    """For each count of units, the side that meets the target best, kept when it is within the tolerance."""
    found = []
    for units in range(1, MOST_UNITS + 1):
        side = side_for(target, units, model)
        predicted = units * model(side)
        if abs(predicted - target) <= TOLERANCE * target:
            found.append({"unit": side, "units": units, "predicted_fF": predicted})
    return found


def boxed(found):
    """The candidates with their drawn boxes. Drawing takes most of the sizing's time, so the candidates are drawn
    in order of the area that their capm squares span, and those whose squares alone span more than the least
    drawn box so far are left out, as they cannot be chosen."""
    placed = sorted(((least_area(array(each["unit"], each["units"])), each) for each in found),
                    key=lambda pair: pair[0])
    drawn, best = [], math.inf
    for bound, each in placed:
        if bound > best:
            break
        width, height = drawn_box(array(each["unit"], each["units"]))
        drawn.append({**each, "width_um": width, "height_um": height})
        best = min(best, width * height)
    return drawn


def smallest(found):
    """The candidate of least drawn area; of equal areas, the one nearer square, then the one of fewer units."""
    if not found:
        raise SizingError("no candidate to choose from")
    return min(found, key=lambda each: (round(each["width_um"] * each["height_um"], 6),
                                        abs(each["width_um"] - each["height_um"]), each["units"]))


def size(targets):
    """The table of tsense_cap: unit side and count, dummies, shield, predicted CT and drawn box."""
    node = targets["ct_fF"]
    target = node / (1 + WIRING)
    model = Model()
    found = candidates(target, model)
    if not found:
        low, high = model(SIDES[0]), MOST_UNITS * model(SIDES[1])
        raise SizingError(f"no array of 1 to {MOST_UNITS} units of {SIDES[0]:g} to {SIDES[1]:g} um comes within "
                          f"{TOLERANCE:.0%} of {target:.6g} fF for ct_fF = {node:g}. One unit gives {low:.4g} fF and "
                          f"{MOST_UNITS} of the largest give {high:.6g} fF")
    chosen = smallest(boxed(found))
    placed = array(chosen["unit"], chosen["units"])
    return {"cap": {
        "dev": DEV, "unit": chosen["unit"], "units": chosen["units"], "dummies": DUMMIES, "shield": SHIELD,
        "rows": placed.rows, "columns": placed.columns, "dummy_units": len(placed.grid) * len(placed.grid[0]) -
        chosen["units"], "target_fF": node, "units_target_fF": round(target, 3), "unit_fF": round(model(chosen["unit"]), 4),
        "predicted_fF": round(chosen["predicted_fF"], 3), "node_fF": round(chosen["predicted_fF"] * (1 + WIRING), 3), "width_um": chosen["width_um"],
        "height_um": chosen["height_um"], "area_um2": round(chosen["width_um"] * chosen["height_um"], 1),
    }}
