# ----------------------------------------------------------------------------
# shipped.py    Reader for Liberty cells, when strings and functions
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty


class LibertyError(Exception):
    """A Liberty file, group or expression that cannot be read."""


# ============================================================================
# Boolean expressions
# ============================================================================

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w.\[\]]*)|([01])\b|(\(|\)|!|'|&|\*|\||\+|\^))")


@dataclass(frozen=True)
class Expr:
    """A parsed Liberty boolean expression."""
    text: str
    tree: tuple
    names: frozenset
    and_ops: frozenset

    def eval(self, env):
        return _evaluate(self.tree, env, self.text)

    def __str__(self):
        return self.text


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LibertyError(f"expression '{text}': cannot read at column {position + 1}")
        name, constant, operator = match.groups()
        if name is not None:
            tokens.append(("name", name))
        elif constant is not None:
            tokens.append(("const", int(constant)))
        else:
            tokens.append(("op", operator))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.names = set()
        self.and_ops = set()

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, what):
        raise LibertyError(f"expression '{self.text}': {what} at token {self.position + 1}")

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.parse_or()
        if self.position != len(self.tokens):
            self.fail("unexpected token")
        return tree

    def parse_or(self):
        terms = [self.parse_and()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("or", *terms)

    def parse_and(self):
        terms = [self.parse_xor()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.and_ops.add(value)
                self.take()
                terms.append(self.parse_xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                self.and_ops.add(" ")
                terms.append(self.parse_xor())
            else:
                break
        return terms[0] if len(terms) == 1 else ("and", *terms)

    def parse_xor(self):
        terms = [self.parse_unary()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.parse_unary())
        return terms[0] if len(terms) == 1 else ("xor", *terms)

    def parse_unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_unary())
        tree = self.parse_primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def parse_primary(self):
        kind, value = self.take()
        if kind == "name":
            self.names.add(value)
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            tree = self.parse_or()
            if self.take() != ("op", ")"):
                self.fail("missing ')'")
            return tree
        self.position -= 1
        self.fail("expected a name, a constant or '('")


def parse_expr(text):
    text = text.strip().strip('"').strip()
    parser = _Parser(text)
    tree = parser.parse()
    return Expr(text, tree, frozenset(parser.names), frozenset(parser.and_ops))


def _evaluate(tree, env, text):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in env:
            raise LibertyError(f"expression '{text}': unknown pin '{tree[1]}'")
        return 1 if env[tree[1]] else 0
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], env, text)
    values = [_evaluate(item, env, text) for item in tree[1:]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    if kind == "xor":
        return sum(values) % 2
    raise LibertyError(f"expression '{text}': unknown node {kind}")


# ============================================================================
# Cells
# ============================================================================

@dataclass
class Group:
    when: str
    value: float
    expr: Expr


# Pin attributes that carry logic only, kept for the written library
PIN_FLAGS = ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
             "clock_gate_out_pin", "internal_node")


@dataclass
class Pin:
    name: str
    direction: str
    function: Expr | None = None
    capacitance: float | None = None
    state_function: bool = False
    flags: dict = field(default_factory=dict)


@dataclass
class Storage:
    """The cell's ff, latch or statetable group, logic only."""
    kind: str
    variables: tuple
    attributes: dict = field(default_factory=dict)
    table: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    cell_leakage_power: float | None
    groups: list
    pins: dict
    storage: Storage | None
    leakage_power_unit: str
    source: Path
    clock_gating: str | None = None
    dont_use: bool = False

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


def text(value):
    if value is None:
        return None
    return str(value).strip().strip('"')


def numbers(value):
    """Floats of an index or values attribute, quoted and comma-separated as Liberty has them."""
    parts = value if isinstance(value, list) else [value]
    return [float(item) for part in parts
            for item in str(part).strip('"').replace(",", " ").split()]


@lru_cache(maxsize=16)
def _parse_file(path, stamp):
    try:
        return parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except Exception as error:
        raise LibertyError(f"{path}: cannot be parsed ({type(error).__name__}: "
                           f"{str(error).splitlines()[0] if str(error) else ''})") from None


def read_library(path):
    path = Path(path).resolve()
    try:
        status = path.stat()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    return _parse_file(str(path), (status.st_mtime_ns, status.st_size))


def library_unit(library, path):
    unit = text(library["leakage_power_unit"])
    if not unit:
        raise LibertyError(f"{path}: no leakage_power_unit")
    return unit


_UNIT = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0,
         "10pW": 1e-11, "100pW": 1e-10, "10nW": 1e-8, "100nW": 1e-7}


def unit_watts(unit):
    if unit not in _UNIT:
        raise LibertyError(f"unknown leakage_power_unit '{unit}'")
    return _UNIT[unit]


def cell_names(path):
    return [str(group.args[0]).strip('"') for group in read_library(path).get_groups("cell")]


def read_cell(path, name):
    library = read_library(path)
    unit = library_unit(library, path)
    try:
        group = library.get_group("cell", name)
    except Exception:
        group = None
    if group is None:
        raise LibertyError(f"{path}: no cell '{name}'")
    pins = {}
    for pin_group in group.get_groups("pin"):
        pin_name = str(pin_group.args[0]).strip('"')
        direction = text(pin_group["direction"]) or ""
        state_function = text(pin_group["state_function"])
        function = text(pin_group["function"]) or state_function
        capacitance = pin_group["capacitance"]
        flags = {key: text(pin_group[key]) for key in PIN_FLAGS if pin_group[key] is not None}
        pins[pin_name] = Pin(pin_name, direction,
                             parse_expr(function) if function else None,
                             float(capacitance) if capacitance is not None else None,
                             state_function is not None and not text(pin_group["function"]),
                             flags)
    groups = []
    for leakage in group.get_groups("leakage_power"):
        when = text(leakage["when"])
        value = leakage["value"]
        if value is None:
            raise LibertyError(f"{path}: cell {name} has a leakage_power group without value")
        if when is None:
            raise LibertyError(f"{path}: cell {name} has a leakage_power group without when")
        groups.append(Group(when, float(value), parse_expr(when)))
    figure = group["cell_leakage_power"]
    area = group["area"]
    return Cell(
        name=name,
        area=float(area) if area is not None else 0.0,
        cell_leakage_power=float(figure) if figure is not None else None,
        groups=groups,
        pins=pins,
        storage=_storage(group, path, name),
        leakage_power_unit=unit,
        source=Path(path),
        clock_gating=text(group["clock_gating_integrated_cell"]),
        dont_use=text(group["dont_use"]) == "true",
    )


def _storage(group, path, name):
    for kind in ("ff", "latch"):
        found = group.get_groups(kind)
        if found:
            item = found[0]
            attributes = {}
            for key in ("clocked_on", "next_state", "clear", "preset", "enable", "data_in",
                        "clear_preset_var1", "clear_preset_var2"):
                value = text(item[key])
                if value is not None:
                    attributes[key] = value if key.startswith("clear_preset") else parse_expr(value)
            variables = tuple(str(arg).strip('"') for arg in item.args)
            return Storage(kind, variables, attributes)
    found = group.get_groups("statetable")
    if found:
        item = found[0]
        inputs, internal = (str(arg).strip('"').split() for arg in item.args[:2])
        rows = []
        table = text(item["table"])
        if table is None:
            raise LibertyError(f"{path}: cell {name} has a statetable without table")
        for row in table.replace("\\", "").split(","):
            row = row.strip()
            if not row:
                continue
            parts = row.split(":")
            if len(parts) != 3:
                raise LibertyError(f"{path}: cell {name}: statetable row '{row}' does not parse")
            rows.append(tuple(part.split() for part in parts))
        return Storage("statetable", (tuple(inputs), tuple(internal)), {}, rows)
    return None
