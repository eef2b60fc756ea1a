"""Threshold mismatch of one device instance, evaluated from the kit's own model files."""

import dataclasses
import functools
import math
import pathlib
import re

from finch import FinchError
from finch import pdk

LIBRARY = "libs.tech/combined/sky130.lib.spice"
SECTION = "tt_mm"
PREFIX = "sky130_fd_pr__"

SUFFIXES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<suffix>[a-z]\w*)?"
                    r"|(?P<name>[a-z_]\w*)|(?P<symbol>\*\*|[-+*/(),]))", re.IGNORECASE)
_WORD = re.compile(r"[^\s={']+")
_NAME = re.compile(r"[a-z_]\w*", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Definition:
    text: str | None
    origin: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    origin: str
    definitions: dict
    elements: list


@dataclasses.dataclass
class SpiceFile:
    statements: list
    subcircuits: dict
    sections: dict


@dataclasses.dataclass
class Kit:
    definitions: dict
    subcircuits: dict


# reading the files

def _statements(path):
    statements = []
    for line in path.read_text(errors="replace").splitlines():
        line = re.sub(r";.*|\s\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statements:
                statements[-1] += " " + line[1:]
            continue
        statements.append(line)
    return statements


def _keyword(statement):
    return statement.split(None, 1)[0].lower()


@functools.lru_cache(maxsize=None)
def _read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FinchError(f"model file not found: {path}")
    top, subcircuits, sections = [], {}, {}
    open_subcircuits = []
    section = None
    for statement in _statements(path):
        keyword = _keyword(statement)
        if keyword == ".subckt":
            words = _words(statement)[1:]
            origin = f"{path.name}, {words[0] if words else ''}"
            positional, assignments = _split(words, origin)
            if not positional:
                raise FinchError(f"{path}: .subckt without a name")
            subcircuit = Subcircuit(positional[0].lower(), origin, dict(assignments), [])
            if subcircuit.name in subcircuits:
                raise FinchError(f"{path}: subcircuit {subcircuit.name} is defined twice")
            subcircuits[subcircuit.name] = subcircuit
            open_subcircuits.append(subcircuit)
        elif keyword == ".ends":
            if open_subcircuits:
                open_subcircuits.pop()
        elif open_subcircuits:
            subcircuit = open_subcircuits[-1]
            if keyword == ".param":
                subcircuit.definitions.update(_split(_words(statement)[1:], subcircuit.origin)[1])
            else:
                subcircuit.elements.append(statement)
        elif keyword == ".lib" and len(statement.split()) == 2:
            section = statement.split()[1].lower()
            sections[section] = []
        elif keyword == ".endl":
            section = None
        elif section is not None:
            sections[section].append(statement)
        else:
            top.append(statement)
    return SpiceFile(top, subcircuits, sections)


def _words(statement):
    words = []
    index = 0
    while index < len(statement):
        char = statement[index]
        if char.isspace():
            index += 1
        elif char == "=":
            words.append("=")
            index += 1
        elif char in "{'":
            end = _closing(statement, index)
            if end < 0:
                words.append(statement[index:])
                break
            words.append(statement[index:end + 1])
            index = end + 1
        else:
            match = _WORD.match(statement, index)
            words.append(match.group())
            index = match.end()
    return words


def _closing(text, start):
    if text[start] == "'":
        return text.find("'", start + 1)
    depth = 0
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return index
    return -1


def _is_assignment(words, index):
    return index + 1 < len(words) and words[index + 1] == "=" and _NAME.fullmatch(words[index]) is not None


def _split(words, origin):
    """Positional words, then name = value pairs. A value followed by stray text cannot be read."""
    index = 0
    while index < len(words) and not _is_assignment(words, index):
        index += 1
    positional = words[:index]
    assignments = []
    while index < len(words):
        if not _is_assignment(words, index):
            break
        name = words[index].lower()
        value = words[index + 2] if index + 2 < len(words) else ""
        index += 3
        if value[:1] in ("{", "'"):
            closed = len(value) > 1 and value[-1] == {"{": "}", "'": "'"}[value[0]]
            text = value[1:-1] if closed else None
        else:
            text = value if value and value != "=" else None
        if index < len(words) and not _is_assignment(words, index):
            text = None
        assignments.append((name, Definition(text, origin)))
        if text is None:
            break
    return positional, assignments


@functools.lru_cache(maxsize=None)
def _kit(library):
    """Parameters and subcircuits in the scope that the library's mismatch section builds, in its order."""
    library = pathlib.Path(library)
    statements = _read(library).sections.get(SECTION)
    if statements is None:
        raise FinchError(f"{library} has no section {SECTION}")
    kit = Kit({}, {})
    _take(kit, statements, library, set())
    return kit


def _take(kit, statements, path, visited):
    for statement in statements:
        keyword = _keyword(statement)
        if keyword == ".param":
            kit.definitions.update(_split(_words(statement)[1:], path.name)[1])
        elif keyword in (".include", ".inc"):
            parts = statement.split(None, 1)
            if len(parts) < 2:
                raise FinchError(f"{path}: {parts[0]} without a file")
            included = (path.parent / parts[1].strip().strip("\"'")).resolve()
            if included in visited:
                continue
            visited.add(included)
            spice_file = _read(included)
            for name, subcircuit in spice_file.subcircuits.items():
                if name in kit.subcircuits:
                    raise FinchError(f"subcircuit {name} is defined in {kit.subcircuits[name].origin} "
                                     f"and again in {included.name}")
                kit.subcircuits[name] = subcircuit
            _take(kit, spice_file.statements, included, visited)


# expressions

class Scope:
    """Parameter values of one evaluation, each worked out once and only when asked for."""

    def __init__(self, definitions, parent, draw):
        self.definitions = definitions
        self.parent = parent
        self.draw = draw
        self.draws = 0
        self.values = {}
        self.pending = set()

    def value(self, name, context):
        name = name.lower()
        scope = self
        while scope is not None and name not in scope.definitions:
            scope = scope.parent
        if scope is None:
            raise FinchError(f"{context}: parameter {name} is not defined in the kit")
        if name not in scope.values:
            if name in scope.pending:
                raise FinchError(f"{name} ({scope.definitions[name].origin}): the value refers to itself")
            scope.pending.add(name)
            try:
                scope.values[name] = scope.evaluate(name, scope.definitions[name])
            finally:
                scope.pending.discard(name)
        return scope.values[name]

    def evaluate(self, name, definition):
        context = f"{name} ({definition.origin})"
        if definition.text is None:
            raise FinchError(f"{context}: the value cannot be read")
        return Expression(definition.text, self, context).value()

    def agauss(self, nominal, variation, sigma):
        scope = self
        while scope.parent is not None:
            scope = scope.parent
        scope.draws += 1
        return nominal + variation / sigma * self.draw


FUNCTIONS = {"sqrt": (1, math.sqrt), "exp": (1, math.exp), "abs": (1, abs),
             "min": (2, min), "max": (2, max), "pow": (2, math.pow)}


class Expression:
    """Recursive descent over + - * / ** with SPICE numbers, parameter names and a few functions."""

    def __init__(self, text, scope, context):
        self.text = text
        self.scope = scope
        self.context = context
        self.tokens = self._tokens()
        self.position = 0

    def _tokens(self):
        tokens = []
        index = 0
        while self.text[index:].strip():
            match = _TOKEN.match(self.text, index)
            if match is None:
                raise FinchError(f"{self.context}: cannot read {self.text[index:].strip()[:24]!r}")
            if match.group("number") is not None:
                tokens.append(("number", self._number(match)))
            elif match.group("name") is not None:
                tokens.append(("name", match.group("name").lower()))
            else:
                tokens.append(("symbol", match.group("symbol")))
            index = match.end()
        return tokens

    def _number(self, match):
        value = float(match.group("number"))
        suffix = (match.group("suffix") or "").lower()
        if not suffix:
            return value
        if suffix.startswith("meg"):
            return value * 1e6
        if suffix.startswith("mil"):
            return value * 25.4e-6
        if suffix[0] in SUFFIXES:
            return value * SUFFIXES[suffix[0]]
        raise FinchError(f"{self.context}: unknown number suffix in {match.group().strip()!r}")

    def value(self):
        result = self._sum()
        if self.position < len(self.tokens):
            raise FinchError(f"{self.context}: cannot read {self.tokens[self.position][1]!r} "
                             f"after a complete expression")
        return result

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", None)

    def _next(self):
        token = self._peek()
        if token[0] == "end":
            raise FinchError(f"{self.context}: the expression ends early")
        self.position += 1
        return token

    def _expect(self, symbol):
        token = self._next()
        if token != ("symbol", symbol):
            raise FinchError(f"{self.context}: expected {symbol!r}, found {token[1]!r}")

    def _sum(self):
        result = self._product()
        while self._peek() in (("symbol", "+"), ("symbol", "-")):
            operator = self._next()[1]
            operand = self._product()
            result = result + operand if operator == "+" else result - operand
        return result

    def _product(self):
        result = self._unary()
        while self._peek() in (("symbol", "*"), ("symbol", "/")):
            operator = self._next()[1]
            operand = self._unary()
            if operator == "*":
                result *= operand
            elif operand == 0:
                raise FinchError(f"{self.context}: division by zero")
            else:
                result /= operand
        return result

    def _unary(self):
        if self._peek() in (("symbol", "+"), ("symbol", "-")):
            sign = -1.0 if self._next()[1] == "-" else 1.0
            return sign * self._unary()
        return self._power()

    def _power(self):
        base = self._atom()
        if self._peek() == ("symbol", "**"):
            self._next()
            exponent = self._unary()
            try:
                return math.pow(base, exponent)
            except (OverflowError, ValueError):
                raise FinchError(f"{self.context}: {base} ** {exponent} has no real value") from None
        return base

    def _atom(self):
        kind, token = self._next()
        if kind == "number":
            return token
        if kind == "symbol":
            if token != "(":
                raise FinchError(f"{self.context}: unexpected {token!r}")
            result = self._sum()
            self._expect(")")
            return result
        if self._peek() == ("symbol", "("):
            return self._call(token)
        return self.scope.value(token, self.context)

    def _call(self, name):
        self._expect("(")
        arguments = [self._sum()]
        while self._peek() == ("symbol", ","):
            self._next()
            arguments.append(self._sum())
        self._expect(")")
        if name == "agauss":
            if len(arguments) != 3 or arguments[2] == 0:
                raise FinchError(f"{self.context}: agauss() takes a nominal value, a variation and a nonzero sigma")
            return self.scope.agauss(*arguments)
        if name not in FUNCTIONS:
            raise FinchError(f"{self.context}: unknown function {name}()")
        count, function = FUNCTIONS[name]
        if len(arguments) != count:
            raise FinchError(f"{self.context}: {name}() takes {count} argument{'s' if count > 1 else ''}")
        try:
            return function(*arguments)
        except (OverflowError, ValueError):
            raise FinchError(f"{self.context}: {name}{tuple(arguments)} has no real value") from None


# threshold mismatch

def _delvto(kit, subcircuit, delvto, width, length, draw):
    definitions = dict(subcircuit.definitions)
    instance = f"instance of {subcircuit.name}"
    definitions.update(w=Definition(repr(width), instance), l=Definition(repr(length), instance),
                       mult=Definition("1", instance))
    root = Scope(kit.definitions, None, draw)
    shift = Scope(definitions, root, draw).evaluate("delvto", delvto)
    if root.draws != 1:
        raise FinchError(f"{subcircuit.origin}: delvto holds {root.draws} mismatch draws, not one")
    return shift


def _delvto_definition(subcircuit):
    found = []
    for element in subcircuit.elements:
        if element[0].lower() != "m":
            continue
        assignments = dict(_split(_words(element), subcircuit.origin)[1])
        if "delvto" in assignments:
            found.append(assignments["delvto"])
    if len(found) != 1:
        raise FinchError(f"{subcircuit.origin}: {len(found)} MOSFET lines with a delvto, not one")
    return found[0]


def threshold_sigma(device_name, width_um, length_um, kit_root=None):
    """Standard deviation in volts of the delvto of one instance with mult=1.

    The kit's delvto of the device is evaluated in the scope of the library's tt_mm section (its own
    parameters, then every file it includes), with the AGAUSS draw at 0 and at 1. Width and length are
    in micrometres, the unit the kit's scale option gives its instance parameters.
    """
    root = pathlib.Path(kit_root) if kit_root is not None else pdk.kit_root()
    library = root / LIBRARY
    kit = _kit(library)
    name = (PREFIX + device_name).lower()
    subcircuit = kit.subcircuits.get(name)
    if subcircuit is None:
        raise FinchError(f"no subcircuit {name} in the {SECTION} section of {library}")
    sizes = []
    for label, value in (("width", width_um), ("length", length_um)):
        try:
            size = float(value)
        except (TypeError, ValueError):
            size = math.nan
        if not (math.isfinite(size) and size > 0):
            raise FinchError(f"{device_name}: {label} must be a positive number of micrometres, not {value!r}")
        sizes.append(size)

    delvto = _delvto_definition(subcircuit)
    shifts = {draw: _delvto(kit, subcircuit, delvto, *sizes, draw) for draw in (-1.0, 0.0, 1.0)}
    slope = shifts[1.0] - shifts[0.0]

    # a draw that entered delvto other than linearly would make the two-point slope wrong
    if not math.isclose(slope, shifts[0.0] - shifts[-1.0], rel_tol=1e-6, abs_tol=1e-15):
        raise FinchError(f"{subcircuit.origin}: delvto is not linear in its mismatch draw")
    if slope == 0:
        raise FinchError(f"{subcircuit.origin}: the mismatch draw leaves delvto unchanged")
    return abs(slope)
