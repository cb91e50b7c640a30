"""SKY130 layers, the design rules that fiemo's drawing uses, and the devices it draws."""

import dataclasses
import os
from pathlib import Path

KIT = "sky130"
PROCESS = "sky130A"
DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "lvid": (81, 60),
    "hvtp": (78, 44),
    "polyres": (66, 13),
    "rpm": (86, 20),
}

# text and pin purposes for the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Each value in um, under the rule's name in the kit's rule set.
RULES = {
    "difftap.3": 0.27,     # diff or tap spacing
    "difftap.10": 0.18,    # nwell enclosure of n-tap
    "poly.2": 0.21,        # poly spacing
    "poly.8": 0.13,        # poly extension beyond the gate
    "licon.1": 0.17,       # contact size
    "licon.2": 0.17,       # contact spacing
    "licon.5c": 0.06,      # diffusion enclosure of contact, one direction
    "licon.7": 0.12,       # tap enclosure of contact, one direction
    "licon.8": 0.05,       # poly enclosure of contact
    "licon.8a": 0.08,      # poly enclosure of contact, one direction
    "licon.11": 0.055,     # diffusion contact to gate
    "licon.15": 0.1,       # npc enclosure of poly contact
    "li.5": 0.08,          # li enclosure of contact, two adjacent sides
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.2": 0.14,          # met1 spacing
    "m1.5": 0.06,          # met1 enclosure of mcon, two adjacent sides
    "via.1a": 0.15,        # via size
    "via.4a": 0.055,       # met1 enclosure of via
    "nsd.5a": 0.125,       # implant enclosure of diffusion
    "lvtn.4b": 0.18,       # lvtn enclosure of gate
    "difftap.14": 0.29,    # diffusion width inside hvi
    "difftap.15a": 0.3,    # diffusion spacing inside hvi
    "difftap.22": 0.18,    # hvi enclosure of diff or tap
    "difftap.23": 0.18,    # hvi spacing to diff or tap outside it
    "hvi.1": 0.6,          # hvi width
    "hvi.2a": 0.7,         # hvi spacing
    "hvntm.1": 0.7,        # hvntm width
    "hvntm.2": 0.7,        # hvntm spacing
    "hvntm.3": 0.185,      # hvntm enclosure of n diffusion inside hvi
    "poly.13": 0.5,        # gate length inside hvi
    "lvid": 0.1,           # LVID enclosure of a native gate, as Magic writes it; the decks number no rule for it
    "m2.5": 0.085,         # met2 enclosure of via, two adjacent sides
    "via2.1a": 0.2,        # via2 size
    "via2.5": 0.085,       # met2 enclosure of via2, two adjacent sides
    "m3.2": 0.3,           # met3 spacing
    "m3.4": 0.065,         # met3 enclosure of via2
    "via3.1": 0.2,         # via3 size
    "via3.2": 0.2,         # via3 spacing
    "via3.5": 0.09,        # met3 enclosure of via3, two adjacent sides
    "m4.2": 0.3,           # met4 spacing
    "m4.3": 0.065,         # met4 enclosure of via3
    "m4.1": 0.3,           # met4 width
    "m5.1": 1.6,           # met5 width
    "m5.2": 1.6,           # met5 spacing
    "capm.1": 1.0,         # capm width
    "capm.2b": 1.2,        # spacing of bottom plates, each capm grown by capm.3
    "capm.3": 0.14,        # met3 enclosure of capm
    "capm.4": 0.14,        # capm enclosure of via3
    "capm.5": 0.14,        # capm to via3 outside it
    "capm.6": 20.0,        # capm length and width
    "capm.8": 0.1,         # capm to via2, in Magic's rules
    "li.3": 0.17,          # li spacing
    "poly.9": 0.48,        # poly resistor to other poly, diffusion or tap
    "licon.1b": 0.19,      # contact slot width in a precision resistor
    "licon.1c": 2.0,       # contact slot length in a precision resistor
    "licon.2c": 0.51,      # contact slot spacing, long edges facing
    "npc.2": 0.27,         # npc spacing
    "rpm.1a": 1.27,        # rpm width
    "rpm.1b": 0.35,        # precision resistor width, which Magic also asks of its length
    "rpm.3": 0.2,          # rpm enclosure of a precision resistor
    "rpm.4": 0.11,         # psdm enclosure of a precision resistor
    "rpm.5": 0.095,        # npc enclosure of a precision resistor
}

# Gaps that are wider than a single rule, because they are sums of rules in the drawing.
CONTACT_PITCH = RULES["licon.1"] + RULES["licon.2"]


class KitError(ValueError):
    """A device or size that the kit's models do not cover."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    polarity: str          # "n" or "p"
    threshold: str         # "lvt", "regular" or "native"
    w_min: float
    w_max: float
    l_min: float
    l_max: float
    oxide: str = "thin"    # "thin", or "thick" for the devices drawn inside hvi

    @property
    def thick(self):
        return self.oxide == "thick"

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def ring(self):
        return "ptap" if self.polarity == "n" else "nwell"

    def check(self, w, l):
        """Refuse a finger that no model bin covers."""
        for value, low, high, what in ((w, self.w_min, self.w_max, "w"), (l, self.l_min, self.l_max, "l")):
            if not isinstance(value, (int, float)) or value != value:
                raise KitError(f"{self.name}: {what} must be a number in um, not {value!r}")
            if not low <= value <= high:
                raise KitError(f"{self.name}: {what} = {value:g} um is outside the kit's models, "
                               f"which cover {low:g} to {high:g} um (ngspice would stop with 'could not find a valid modelname')")
            if abs(round(value / GRID) * GRID - value) > 1e-9:
                raise KitError(f"{self.name}: {what} = {value:g} um is not on the {GRID:g} um grid")


# Limits from the bins of the kit's combined models. W is the width of one finger; a longer L is a series stack.
# The native device's bins stop at L = 0.908 um, which is off the grid, so 0.905 um is the longest drawn.
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", "lvt", 0.42, 100.0, 0.15, 20.0),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", "lvt", 0.42, 100.0, 0.35, 20.0),
    "nfet_01v8": Device("nfet_01v8", "n", "regular", 0.42, 100.0, 0.15, 20.0),
    "pfet_01v8": Device("pfet_01v8", "p", "regular", 0.42, 100.0, 0.15, 20.0),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", "native", 0.42, 101.0, 0.5, 0.908, "thick"),
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", "n", "regular", 0.42, 1010.0, 0.5, 20.2, "thick"),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise KitError(f"unknown device {name!r}; fiemo draws {', '.join(DEVICES)}") from None


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", ""))
    if not os.environ.get("PDK_ROOT") or not (root / PROCESS).is_dir():
        raise KitError(f"PDK_ROOT must name the folder that holds {PROCESS}")
    return root


def models():
    """The kit's combined ngspice library, which loads several times faster than libs.tech/ngspice's."""
    path = pdk_root() / PROCESS / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"the kit has no {path.name} under {path.parent}")
    return path
