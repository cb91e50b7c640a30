"""A check that ngspice applies the temperature coefficients that the kit declares for its poly resistors."""

import argparse
import dataclasses
import math
import os
import re
import sys
import traceback
from pathlib import Path

from . import kit, spice

DEVICES = ("res_high_po", "res_xhigh_po")
BUILD = Path("build") / "tempco"

# ngspice's own nominal temperature, which holds for a .model that gives no tnom. The kit sets no .option tnom.
DEFAULT_TNOM = 27.0

# The body of res_xhigh_po is a voltage-dependent expression that holds its declared value at zero bias,
# so the whole string is driven with 1 mV.
TEST_VOLTAGE = 1e-3

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<scale>[a-z]*)"
                   r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|[-+*/(),]))")
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?!=)")
MODEL_PARAMETERS = {"rsh", "tc1", "tc2", "tnom"}
RESISTOR_PARAMETERS = {"r", "w", "l", "tc1", "tc2"}


class TempcoError(ValueError):
    """A resistor that the kit does not declare, or a kit file or ngspice run that can't be read."""


def nominal(mean, *_spread):
    return mean


def logarithm(value):
    if value <= 0:
        raise ValueError(f"log of {value:g}")
    return math.log(value)


def root(value):
    if value < 0:
        raise ValueError(f"sqrt of {value:g}")
    return math.sqrt(value)


# Monte Carlo functions give their mean, which is what the kit's nominal corners use.
FUNCTIONS = {
    "max": (max, 2, None), "min": (min, 2, None), "floor": (math.floor, 1, 1), "sqrt": (root, 1, 1),
    "abs": (abs, 1, 1), "exp": (math.exp, 1, 1), "log": (logarithm, 1, 1), "tanh": (math.tanh, 1, 1),
    "gauss": (nominal, 1, 3), "agauss": (nominal, 1, 3),
}


class Expression:
    """The kit's parameter arithmetic, read by recursive descent, with names looked up in a scope."""

    def __init__(self, text, scope, where):
        self.where = where
        self.scope = scope
        self.tokens = []
        text = text.replace("{", "(").replace("}", ")").replace("'", " ")
        position = 0
        while text[position:].strip():
            match = TOKEN.match(text, position)
            if not match:
                self.fail(f"can't read {text[position:].strip()!r}")
            if match["number"] is not None:
                scale = match["scale"]
                if scale and scale not in SCALES:
                    self.fail(f"{match[0].strip()!r} is not a number")
                self.tokens.append(("number", float(match["number"]) * SCALES.get(scale, 1.0)))
            elif match["name"] is not None:
                self.tokens.append(("name", match["name"]))
            else:
                self.tokens.append(("operator", match["operator"]))
            position = match.end()
        self.position = 0

    def fail(self, problem):
        raise TempcoError(f"{self.where}: {problem}")

    def value(self):
        if not self.tokens:
            self.fail("the value is empty")
        result = self.sum()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.tokens[self.position][1]!r}")
        return result

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, operator):
        if self.peek() != ("operator", operator):
            found = self.peek()[1]
            self.fail(f"expected {operator!r} but found {'the end' if found is None else repr(found)}")
        self.position += 1

    def sum(self):
        result = self.product()
        while self.peek() in (("operator", "+"), ("operator", "-")):
            operator = self.peek()[1]
            self.position += 1
            operand = self.product()
            result = result + operand if operator == "+" else result - operand
        return result

    def product(self):
        result = self.unary()
        while self.peek() in (("operator", "*"), ("operator", "/")):
            operator = self.peek()[1]
            self.position += 1
            operand = self.unary()
            if operator == "*":
                result *= operand
            elif operand == 0:
                self.fail("division by zero")
            else:
                result /= operand
        return result

    def unary(self):
        if self.peek() in (("operator", "-"), ("operator", "+")):
            sign = -1.0 if self.peek()[1] == "-" else 1.0
            self.position += 1
            return sign * self.unary()
        return self.power()

    def power(self):
        base = self.atom()
        if self.peek() == ("operator", "**"):
            self.position += 1
            exponent = self.unary()
            try:
                return float(base ** exponent)
            except (OverflowError, ZeroDivisionError, TypeError) as error:
                self.fail(f"{base:g} ** {exponent:g}: {error}")
        return base

    def atom(self):
        kind, text = self.peek()
        if kind == "number":
            self.position += 1
            return text
        if kind == "operator" and text == "(":
            self.position += 1
            result = self.sum()
            self.take(")")
            return result
        if kind != "name":
            self.fail(f"expected a value but found {'the end' if text is None else repr(text)}")
        self.position += 1
        if self.peek() != ("operator", "("):
            return self.scope.value(text)
        if text == "v":
            return self.bias()
        return self.call(text)

    def bias(self):
        """A node voltage, which is zero at the bias where the declared resistance holds."""
        self.take("(")
        while self.peek()[0] in ("name", "number") or self.peek() == ("operator", ","):
            self.position += 1
        self.take(")")
        return 0.0

    def call(self, name):
        if name not in FUNCTIONS:
            self.fail(f"{name}() is not a function that fiemo.tempco reads")
        function, least, most = FUNCTIONS[name]
        self.take("(")
        arguments = [self.sum()]
        while self.peek() == ("operator", ","):
            self.position += 1
            arguments.append(self.sum())
        self.take(")")
        if len(arguments) < least or (most is not None and len(arguments) > most):
            wanted = f"at least {least}" if most is None else f"{least}" if least == most else f"{least} to {most}"
            self.fail(f"{name}() takes {wanted} arguments, not {len(arguments)}")
        try:
            return float(function(*arguments))
        except (ValueError, OverflowError) as error:
            self.fail(f"{name}(): {error}")


def evaluate(text, scope, where):
    result = Expression(text, scope, where).value()
    if not math.isfinite(result):
        raise TempcoError(f"{where}: {text.strip()} is {result}")
    return result


class Scope:
    """Parameter values of one level of the netlist, each read on first use, with the level above behind it."""

    def __init__(self, definitions, parent, where):
        self.definitions = definitions
        self.parent = parent
        self.where = where
        self.values = {}
        self.pending = set()

    def value(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            if self.parent is None:
                raise TempcoError(f"{name} is not defined in {self.where}")
            return self.parent.value(name)
        found = self.definitions[name]
        if isinstance(found, float):
            value = found
        else:
            if len({text for text, _where in found}) > 1:
                places = ", ".join(where for _text, where in found)
                raise TempcoError(f"{name} is defined {len(found)} times with different values, in {places}")
            if name in self.pending:
                raise TempcoError(f"{name} depends on itself in {found[0][1]}")
            self.pending.add(name)
            try:
                value = evaluate(found[0][0], self, f"{found[0][1]}: {name}")
            finally:
                self.pending.discard(name)
        self.values[name] = value
        return value


def logical_lines(text):
    """The statements of a SPICE file in lower case, with comments dropped and + continuations joined."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TempcoError(f"a continuation line opens the text: {raw.strip()!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def assignments(line, where):
    """The words of a statement before its first name = value, and its name = value pairs in order."""
    depth = []
    level = 0
    quoted = False
    for character in line:
        if character == "'":
            quoted = not quoted
        elif not quoted and character in "({":
            level += 1
        elif not quoted and character in ")}":
            level -= 1
            if level < 0:
                raise TempcoError(f"{where}: unbalanced {character!r} in {line!r}")
        depth.append(level or quoted)
    if level or quoted:
        raise TempcoError(f"{where}: unbalanced brackets or quotes in {line!r}")

    starts = [match for match in ASSIGNMENT.finditer(line)
              if not depth[match.start()] and (match.start() == 0 or line[match.start() - 1].isspace())]
    head = (line[:starts[0].start()] if starts else line).split()
    pairs = {}
    for match, after in zip(starts, starts[1:] + [None]):
        value = line[match.end():after.start() if after else len(line)].strip()
        if not value:
            raise TempcoError(f"{where}: {match[1]} has no value in {line!r}")
        if match[1] in pairs:
            raise TempcoError(f"{where}: {match[1]} is given twice in {line!r}")
        pairs[match[1]] = value
    return head, pairs


@dataclasses.dataclass
class Library:
    path: Path
    corner: str
    parameters: dict
    models: dict
    blocks: dict

    def __post_init__(self):
        self.globals = Scope(self.parameters, None, f"section {self.corner} of {self.path}")

    def subcircuit(self, name):
        found = self.blocks.get(name)
        if not found:
            raise TempcoError(f"section {self.corner} of {self.path} defines no subcircuit {name}")
        if len(found) > 1:
            raise TempcoError(f"subcircuit {name} is defined {len(found)} times, in "
                              f"{', '.join(where for _lines, where in found)}")
        return Subcircuit.read(*found[0])

    def model(self, name):
        """A .model of the library's top level as type and settings, or None."""
        found = self.models.get(name)
        if not found:
            return None
        if len(found) > 1:
            raise TempcoError(f".model {name} is defined {len(found)} times, in "
                              f"{', '.join(where for _line, where in found)}")
        line, where = found[0]
        head, pairs = assignments(line, where)
        if len(head) != 3:
            raise TempcoError(f"{where}: can't read {line!r}")
        return head[2], pairs


def load(corner):
    """The global parameters, models and subcircuits that the corner's section of the kit's library loads."""
    try:
        path = kit.models()
    except kit.KitError as error:
        raise TempcoError(str(error)) from None
    text = read(path)
    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\b", text,
                        re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if section is None:
        raise TempcoError(f"{path} has no section {corner!r}")
    library = Library(path, corner, {}, {}, {})
    gather(library, path, section[1], os.path.normpath(path.parent), [])
    return library


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise TempcoError(f"can't read {path}: {error.strerror}") from None


def gather(library, path, text, top, chain):
    """Add the statements of one file to the library, and those of every file that it includes.

    Includes that lead out of the kit's combined folder hold the legacy transistor and diode models only,
    and are not read, which saves reading each of them for every check.
    """
    where = os.path.relpath(path, top)
    name, lines, depth = None, [], 0
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            depth += 1
            if depth == 1:
                if len(line.split()) < 2:
                    raise TempcoError(f"{where}: a .subckt line without a name")
                name, lines = line.split()[1], [line]
                continue
        elif word == ".ends":
            depth -= 1
            if depth < 0:
                raise TempcoError(f"{where}: .ends without .subckt")
            if depth == 0:
                library.blocks.setdefault(name, []).append((lines, f"{where}: .subckt {name}"))
                continue
        if depth:
            lines.append(line)
        elif word == ".param":
            _head, pairs = assignments(line, where)
            for key, value in pairs.items():
                library.parameters.setdefault(key, []).append((value, where))
        elif word == ".model":
            words = line.split()
            if len(words) < 3:
                raise TempcoError(f"{where}: can't read {line!r}")
            library.models.setdefault(words[1], []).append((line, where))
        elif word in (".include", ".inc"):
            included = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not included:
                raise TempcoError(f"{where}: {word} names no file")
            target = os.path.normpath(os.path.join(os.path.dirname(path), included))
            if not target.startswith(top + os.sep):
                continue
            if not os.path.isfile(target):
                raise TempcoError(f"{where} includes {included}, which is missing")
            if target in chain:
                raise TempcoError(f"{where} includes {included}, which includes it in turn")
            gather(library, target, read(target), top, chain + [target])
        elif word == ".lib":
            raise TempcoError(f"{where}: a .lib call inside a section is not read: {line!r}")
    if depth:
        raise TempcoError(f"{where}: .subckt {name} has no .ends")


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    parameters: dict
    elements: list
    models: dict
    where: str

    @classmethod
    def read(cls, lines, where):
        head, defaults = assignments(lines[0], where)
        ports = [word for word in head[2:] if word != "params:"]
        circuit = cls(head[1], ports, {key: [(value, where)] for key, value in defaults.items()}, {}, [], {}, where)
        for line in lines[1:]:
            head, pairs = assignments(line, where)
            if not head:
                raise TempcoError(f"{where}: can't read {line!r}")
            if head[0] == ".param":
                for key, value in pairs.items():
                    if key in circuit.parameters or key in circuit.defaults:
                        raise TempcoError(f"{where}: {key} is given twice")
                    circuit.parameters[key] = [(value, where)]
            elif head[0] == ".model":
                if len(head) != 3:
                    raise TempcoError(f"{where}: can't read {line!r}")
                circuit.models[head[1]] = (head[2], pairs)
            elif head[0].startswith("."):
                raise TempcoError(f"{where}: {head[0]} is not read by fiemo.tempco")
            else:
                circuit.elements.append((head, pairs))
        return circuit

    def scope(self, values, parent):
        unknown = sorted(set(values) - set(self.defaults))
        if unknown:
            raise TempcoError(f"{self.where} takes no {', '.join(unknown)}")
        definitions = {**self.defaults, **{key: float(value) for key, value in values.items()}, **self.parameters}
        return Scope(definitions, parent, self.where)


@dataclasses.dataclass(frozen=True)
class Part:
    """One resistor of a segment, with the coefficients of its .model about that model's tnom."""

    name: str
    resistance: float
    tc1: float
    tc2: float
    tnom: float

    def at(self, temp):
        rise = temp - self.tnom
        return self.resistance * (1 + self.tc1 * rise + self.tc2 * rise * rise)


@dataclasses.dataclass(frozen=True)
class Declared:
    """The resistance that the kit's model declares for a string of equal segments in series."""

    dev: str
    w: float
    l: float
    segments: int
    corner: str
    parts: tuple

    def resistance(self, temp):
        return self.segments * sum(part.at(temp) for part in self.parts)

    __call__ = resistance

    def change(self, low, high):
        return self.resistance(high) / self.resistance(low) - 1


def open_at_dc(library, name, seen=()):
    """Whether a subcircuit holds capacitors only, such as the kit's parasitic poly-to-substrate capacitance."""
    if name in seen:
        raise TempcoError(f"subcircuit {name} calls itself")
    for head, _pairs in library.subcircuit(name).elements:
        if head[0][0] == "x":
            if not open_at_dc(library, head[-1], seen + (name,)):
                return False
        elif head[0][0] != "c":
            return False
    return True


def flatten(library, name, nodes, values, path, parent):
    """The resistors of one instance of a subcircuit, as (node, node, Part), with its ports on the given nodes."""
    circuit = library.subcircuit(name)
    if len(nodes) != len(circuit.ports):
        raise TempcoError(f"{path} gives {len(nodes)} nodes to {name}, which has {len(circuit.ports)} ports")
    scope = circuit.scope(values, parent)
    ports = dict(zip(circuit.ports, nodes))

    def node(word):
        return "0" if word in ("0", "gnd") else ports.get(word, f"{path}.{word}")

    found = []
    for head, pairs in circuit.elements:
        element = f"{path}.{head[0]}"
        if head[0][0] == "c":
            continue
        if head[0][0] == "r":
            if len(head) not in (3, 4):
                raise TempcoError(f"{circuit.where}: can't read resistor {head[0]}")
            found.append((node(head[1]), node(head[2]), resistor(library, circuit, scope, head, pairs, element)))
        elif head[0][0] == "x":
            if len(head) < 2:
                raise TempcoError(f"{circuit.where}: {head[0]} names no subcircuit")
            if open_at_dc(library, head[-1]):
                continue
            given = {key: evaluate(text, scope, f"{circuit.where}: {head[0]} {key}") for key, text in pairs.items()}
            found += flatten(library, head[-1], [node(word) for word in head[1:-1]], given, element,
                             library.globals)
        else:
            raise TempcoError(f"{circuit.where}: {head[0]} is an element that fiemo.tempco does not read")
    return found


def resistor(library, circuit, scope, head, pairs, element):
    """A resistor's value at its model's tnom, from r or from the model's rsh, with the coefficients it carries."""
    unknown = sorted(set(pairs) - RESISTOR_PARAMETERS)
    if unknown:
        raise TempcoError(f"{circuit.where}: {head[0]} has {', '.join(unknown)}, which fiemo.tempco does not read")
    value = pairs.get("r")
    model = None
    model_scope = scope
    if len(head) == 4:
        if head[3] in circuit.models:
            model = circuit.models[head[3]]
        elif library.model(head[3]) is not None:
            model = library.model(head[3])
            model_scope = library.globals
        elif re.fullmatch(r"[a-z_]\w*", head[3]):
            raise TempcoError(f"{circuit.where}: {head[0]} names .model {head[3]}, which is not defined")
        elif value is None:
            value = head[3]
        else:
            raise TempcoError(f"{circuit.where}: {head[0]} gives both a value and r")

    def number(text, what, within=scope):
        return evaluate(text, within, f"{circuit.where}: {what}")

    coefficients = {"tc1": 0.0, "tc2": 0.0, "tnom": DEFAULT_TNOM}
    rsh = None
    if model is not None:
        kind, settings = model
        if kind != "r":
            raise TempcoError(f"{circuit.where}: .model {head[3]} is of type {kind}, not r")
        unknown = sorted(set(settings) - MODEL_PARAMETERS)
        if unknown:
            raise TempcoError(f"{circuit.where}: .model {head[3]} has {', '.join(unknown)}, "
                              "which fiemo.tempco does not read")
        for key, text in settings.items():
            if key == "rsh":
                rsh = number(text, f".model {head[3]} rsh", model_scope)
            else:
                coefficients[key] = number(text, f".model {head[3]} {key}", model_scope)
    for key in ("tc1", "tc2"):
        if key in pairs:
            coefficients[key] = number(pairs[key], f"{head[0]} {key}")

    if value is not None:
        resistance = number(value, f"{head[0]} r")
    elif rsh is not None and "w" in pairs and "l" in pairs:
        resistance = rsh * number(pairs["l"], f"{head[0]} l") / number(pairs["w"], f"{head[0]} w")
    else:
        raise TempcoError(f"{circuit.where}: {head[0]} gives neither r nor a model's rsh with w and l")
    if not resistance > 0:
        raise TempcoError(f"{circuit.where}: {head[0]} comes to {resistance:g} Ohm at zero bias")
    return Part(element, resistance, coefficients["tc1"], coefficients["tc2"], coefficients["tnom"])


def series(found, start, end, where):
    """The parts in order from start to end, provided that they make a single string."""
    left = list(found)
    order = []
    node = start
    while node != end:
        touching = [entry for entry in left if node in entry[:2]]
        if len(touching) != 1:
            raise TempcoError(f"{where} is not a single series string of resistors: node {node} meets "
                              f"{len(touching)} more of them")
        entry = touching[0]
        left.remove(entry)
        order.append(entry[2])
        node = entry[1] if entry[0] == node else entry[0]
    if left:
        raise TempcoError(f"{where} is not a single series string of resistors: "
                          f"{', '.join(entry[2].name for entry in left)} lie off it")
    return tuple(order)


def check_device(dev, w, l, segments):
    if dev not in DEVICES:
        raise TempcoError(f"unknown device {dev!r}; fiemo.tempco reads {', '.join(DEVICES)}")
    for value, what in ((w, "w"), (l, "l")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TempcoError(f"{dev}: {what} must be a positive number in um, not {value!r}")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise TempcoError(f"{dev}: segments must be a whole number of at least 1, not {segments!r}")


def fixed_widths(library, dev):
    """The kit's fixed-width subcircuits of a device by width in um, such as 0.35 for sky130_fd_pr__res_high_po_0p35."""
    core = f"sky130_fd_pr__{dev}"
    library.subcircuit(core)
    found = {}
    for name in sorted(library.blocks):
        if not name.startswith(core + "_"):
            continue
        circuit = library.subcircuit(name)
        if len(circuit.elements) != 1:
            continue
        head, pairs = circuit.elements[0]
        if head[0][0] == "x" and head[-1] == core and "w" in pairs:
            found[evaluate(pairs["w"], circuit.scope({}, library.globals), f"{circuit.where}: w")] = name
    if not found:
        raise TempcoError(f"{library.path} has no fixed-width subcircuit of {core}")
    return found


def fixed_width(library, dev, w):
    widths = fixed_widths(library, dev)
    for width, name in widths.items():
        if abs(width - w) < 1e-9:
            return name
    raise TempcoError(f"{dev}: w = {w:g} um is not one of the kit's fixed widths, "
                      f"{', '.join(f'{width:g}' for width in sorted(widths))} um")


def widths(dev, corner="tt"):
    check_device(dev, 1, 1, 1)
    return sorted(fixed_widths(load(corner), dev))


def declared(dev, w, l, segments=1, corner="tt"):
    """The resistance that the kit's model declares for a string of fixed-width segments, as a function of T in C.

    Each segment is read from the kit's files at zero bias with the Monte Carlo switches off. Every part
    carries the tc1, tc2 and tnom of its own .model.
    """
    check_device(dev, w, l, segments)
    library = load(corner)
    for switch in ("mc_mm_switch", "mc_pr_switch"):
        if library.globals.value(switch) != 0:
            raise TempcoError(f"section {corner} sets {switch} = {library.globals.value(switch):g}; "
                              "fiemo.tempco compares nominal values only")
    name = fixed_width(library, dev, w)
    found = flatten(library, name, ["start", "end", "0"], {"l": float(l)}, "x1", library.globals)
    parts = series(found, "start", "end", f"{name} l={l:g}")
    return Declared(dev, float(w), float(l), segments, corner, parts)


def simulated(dev, w, l, segments, temps, folder, corner="tt"):
    """The resistance of the string at each temperature in C, from one ngspice run that steps through them."""
    check_device(dev, w, l, segments)
    temps = list(temps)
    if not temps or any(isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp)
                        for temp in temps):
        raise TempcoError(f"temps must be numbers in degrees C, not {temps!r}")
    if len(set(temps)) != len(temps):
        raise TempcoError(f"temps are given twice in {temps!r}")
    name = fixed_width(load(corner), dev, w)

    # deck
    lines = [f"fiemo.tempco {dev} {w:g} x {l:g} um, {segments} in series",
             f"vtest n0 0 {TEST_VOLTAGE:g}"]
    for index in range(1, segments + 1):
        end = "0" if index == segments else f"n{index}"
        lines.append(f"x{index} n{index - 1} {end} 0 {name} l={l:.12g}")
    lines += [".control", "set numdgt=12"]
    figures = []

    # ngspice evaluates the models again at each op after option temp, which gives the same figures as one
    # run per temperature in a third of the time.
    for index, temp in enumerate(temps, 1):
        figure = f"resistance{index}"
        figures.append(figure)
        lines += [f"option temp={temp:.12g}", "op", f"let {figure} = {TEST_VOLTAGE:g} / (-i(vtest))", f"print {figure}"]
    lines += [".endc", ".end", ""]

    try:
        found = spice.run("\n".join(lines), folder, figures, corner, temps[0])
    except spice.SpiceError as error:
        raise TempcoError(str(error)) from error
    result = {temp: found[figure] for temp, figure in zip(temps, figures)}
    for temp, resistance in result.items():
        if not resistance > 0:
            raise TempcoError(f"ngspice run in {folder}: the string comes to {resistance:g} Ohm at {temp:g} C")
    return result


def judge(declared_change, simulated_change, tolerance=0.05):
    """Whether the simulated change lies within tolerance times the size of the declared change of it."""
    for value, what in ((declared_change, "declared change"), (simulated_change, "simulated change"),
                        (tolerance, "tolerance")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TempcoError(f"the {what} must be a finite number, not {value!r}")
    if tolerance <= 0:
        raise TempcoError(f"the tolerance must be above zero, not {tolerance:g}")
    return abs(simulated_change - declared_change) <= tolerance * abs(declared_change)


@dataclasses.dataclass(frozen=True)
class Check:
    dev: str
    w: float
    l: float
    segments: int
    corner: str
    low: float
    high: float
    tolerance: float
    declared: tuple
    simulated: tuple
    declared_change: float
    simulated_change: float
    passed: bool

    def lines(self):
        limit = self.tolerance * abs(self.declared_change)
        rows = [("declared", self.declared, self.declared_change), ("simulated", self.simulated, self.simulated_change)]
        return [f"{self.dev} {self.w:g} x {self.l:g} um, {self.segments} in series, corner {self.corner}, "
                f"{self.low:g} C to {self.high:g} C",
                *(f"{what:<10} R = {resistances[0]:.6g} Ohm to {resistances[1]:.6g} Ohm, "
                  f"change {change * 1e6:+.0f} ppm" for what, resistances, change in rows),
                f"limit      {limit * 1e6:.0f} ppm ({self.tolerance:g} of the declared change)",
                "PASS" if self.passed else "FAIL"]


def check(dev, w, l, segments, low=0, high=50, tolerance=0.05, folder=None, corner="tt"):
    """Compare the change of the string's resistance from low to high in ngspice with the one the kit declares."""
    for value, what in ((low, "low"), (high, "high")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TempcoError(f"{what} must be a temperature in C, not {value!r}")
    if not low < high:
        raise TempcoError(f"low must be below high, not {low:g} C and {high:g} C")
    if folder is None:
        folder = BUILD / f"{dev}_{w:g}x{l:g}_{segments}_{corner}"
    model = declared(dev, w, l, segments, corner)
    resistances = simulated(dev, w, l, segments, (low, high), folder, corner)
    declared_change = model.change(low, high)
    simulated_change = resistances[high] / resistances[low] - 1
    return Check(dev, float(w), float(l), segments, corner, low, high, tolerance,
                 (model(low), model(high)), (resistances[low], resistances[high]),
                 declared_change, simulated_change, judge(declared_change, simulated_change, tolerance))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fiemo.tempco",
                                     description="Check that ngspice applies a poly resistor's declared "
                                                 "temperature coefficients.")
    parser.add_argument("--dev", required=True, help=f"device, one of {', '.join(DEVICES)}")
    parser.add_argument("--w", type=float, required=True, help="one of the kit's fixed widths, um")
    parser.add_argument("--l", type=float, required=True, help="length of one segment, um")
    parser.add_argument("--segments", type=int, default=1, help="segments in series (default 1)")
    parser.add_argument("--low", type=float, default=0.0, help="low temperature, C (default 0)")
    parser.add_argument("--high", type=float, default=50.0, help="high temperature, C (default 50)")
    parser.add_argument("--tolerance", type=float, default=0.05,
                        help="allowed error as a fraction of the declared change (default 0.05)")
    parser.add_argument("--corner", default="tt", help="section of the kit's library (default tt)")
    parser.add_argument("--folder", type=Path, default=None, help="run folder (default under build/tempco)")
    args = parser.parse_args(argv)
    try:
        result = check(args.dev, args.w, args.l, args.segments, args.low, args.high, args.tolerance,
                       args.folder, args.corner)
    except TempcoError as error:
        print(f"fiemo.tempco: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # A crash must not read as FAIL, which is exit status 1.
        traceback.print_exc()
        return 2
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
