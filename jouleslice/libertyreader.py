"""A Liberty library of the writer's form, parsed into its groups and tables; anything else fails with the line
at which it stopped."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'(?P<space>[ \t\r\n]+|\\\r?\n)|(?P<comment>/\*.*?\*/)|(?P<string>"[^"\n]*")'
                   r"|(?P<mark>[{}():;,])|(?P<word>[A-Za-z0-9_.+\-!&|]+)", re.S)


@dataclass
class Group:
    kind: str
    arguments: list[str]
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(text, path):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match and text[position] == '"' and not re.search(r'["\n]', text[position + 1:]):
            raise LibertyError(f'{path}, line {line}: the file ends where the closing " of a string belongs')
        if not match:
            raise LibertyError(f"{path}, line {line}: cannot read {text[position:position + 20]!r}")
        if match.lastgroup == "string":
            tokens.append(("string", match[0][1:-1], line))
        elif match.lastgroup in ("mark", "word"):
            tokens.append((match.lastgroup if match.lastgroup == "word" else match[0], match[0], line))
        line += match[0].count("\n")
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, tokens, path):
        self.tokens, self.path, self.place = tokens, path, 0

    def fail(self, message):
        line = self.tokens[min(self.place, len(self.tokens) - 1)][2] if self.tokens else 1
        raise LibertyError(f"{self.path}, line {line}: {message}")

    def take(self, *kinds):
        if self.place >= len(self.tokens):
            self.fail(f"the file ends where {' or '.join(kinds)} belongs")
        kind, text, _ = self.tokens[self.place]
        if kind not in kinds:
            self.fail(f"{text!r} where {' or '.join(kinds)} belongs")
        self.place += 1
        return kind, text

    def statement(self, parent):
        _, name = self.take("word")
        line = self.tokens[self.place - 1][2]
        mark, _ = self.take(":", "(")
        if mark == ":":
            _, value = self.take("word", "string")
            self.take(";")
            if name in parent.attributes:
                self.fail(f"{name} is given twice in {parent.kind}")
            parent.attributes[name] = value
            return

        arguments = []
        if self.place < len(self.tokens) and self.tokens[self.place][0] == ")":
            self.place += 1
        else:
            while True:
                arguments.append(self.take("word", "string")[1])
                if self.take(",", ")")[0] == ")":
                    break
        mark, _ = self.take("{", ";")
        if mark == ";":
            if name in parent.complex:
                self.fail(f"{name} is given twice in {parent.kind}")
            parent.complex[name] = arguments
            return
        group = Group(name, arguments, line)
        while self.place < len(self.tokens) and self.tokens[self.place][0] != "}":
            self.statement(group)
        self.take("}")
        parent.groups.append(group)

    def library(self):
        top = Group("", [], 1)
        self.statement(top)
        if self.place != len(self.tokens):
            self.fail("text after the library group")
        if not top.groups or top.groups[0].kind != "library":
            self.fail("the file holds no library group")
        return top.groups[0]


def _place(index, value):
    return next((number for number, point in enumerate(index) if abs(point - value) <= 1e-9), None)


@dataclass
class Table:
    """A table over one index or two; one over index_1 alone has an empty index_2 and one row of values."""

    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def at(self, transition, load=None):
        """The entry at a grid point of both indices, or at a point of the index of a table of one."""
        row = _place(self.index_1, transition)
        if not self.index_2:
            if load is not None:
                raise LibertyError(f"a table of one index takes no load, and {load:g} fF was given")
            if row is None:
                raise LibertyError(f"{transition:g} ns is not a point of the index {list(self.index_1)}")
            return self.values[0][row]
        if load is None:
            raise LibertyError(f"a table of two indices takes a load with the transition {transition:g} ns")
        column = _place(self.index_2, load)
        if row is None or column is None:
            raise LibertyError(f"{transition:g} ns, {load:g} fF is not a point of the grid "
                               f"{list(self.index_1)} by {list(self.index_2)}")
        return self.values[row][column]

    def range(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float
    function: str | None = None
    three_state: str | None = None
    clock: bool = False
    timings: list[Timing] = field(default_factory=list)
    powers: list[Timing] = field(default_factory=list)


@dataclass
class Storage:
    """An ff or statetable group: its names and its attributes."""

    kind: str
    names: tuple[str, ...]
    attributes: dict[str, str]


@dataclass
class Cell:
    name: str
    area: float
    pins: dict[str, Pin]
    storage: list[Storage] = field(default_factory=list)


@dataclass
class Library:
    name: str
    cells: dict[str, Cell]


TABLE_KINDS = {"timing": ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                          "fall_constraint"),
               "internal_power": ("rise_power", "fall_power")}
CONSTRAINT_KINDS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
STORAGE_KINDS = ("ff", "statetable")


def _numbers(text, where):
    try:
        values = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{where}: {text!r} holds a value that is not finite")
    return values


def _single(group, name, where, required=True):
    value = group.attributes.get(name)
    if value is None and required:
        raise LibertyError(f"{where} has no {name}")
    return value


def _indices(group, where):
    """index_1 and index_2 of a template, the second empty for a template of one variable."""
    indices = []
    for name in ("index_1", "index_2"):
        arguments = group.complex.get(name)
        if name == "index_2" and arguments is None and "variable_2" not in group.attributes:
            indices.append(())
            continue
        if not arguments or len(arguments) != 1:
            raise LibertyError(f"{where} has no single {name}")
        indices.append(_numbers(arguments[0], f"{where} {name}"))
    return indices


def _read_table(group, templates, where):
    if len(group.arguments) != 1 or group.arguments[0] not in templates:
        raise LibertyError(f"{where}: {group.kind} names no template of the library ({' '.join(templates)})")
    index_1, index_2 = templates[group.arguments[0]]
    rows = group.complex.get("values")
    if not rows:
        raise LibertyError(f"{where}: {group.kind} has no values")
    values = tuple(_numbers(row, f"{where} {group.kind}") for row in rows)
    if not index_2:
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise LibertyError(f"{where}: {group.kind} is not one row of {len(index_1)} values")
    elif len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: {group.kind} is not {len(index_1)} rows of {len(index_2)} values")
    return Table(index_1, index_2, values)


def _read_arc(group, templates, where):
    known = TABLE_KINDS[group.kind]
    tables = {}
    for table in group.groups:
        if table.kind not in known:
            raise LibertyError(f"{where}: {group.kind} holds a {table.kind} group")
        if table.kind in tables:
            raise LibertyError(f"{where}: {group.kind} holds two {table.kind} tables")
        tables[table.kind] = _read_table(table, templates, where)
    related = _single(group, "related_pin", where)
    if group.kind == "internal_power":
        return Timing(related, "", "", _single(group, "when", where, False) or "", tables)
    kind = _single(group, "timing_type", where)
    return Timing(related, kind, _single(group, "timing_sense", where, kind not in CONSTRAINT_KINDS) or "",
                  _single(group, "when", where, False) or "", tables)


def _number_attribute(group, name, where):
    value = _single(group, name, where)
    try:
        number = float(value)
    except ValueError:
        raise LibertyError(f"{where}: {name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: {name} {value!r} is not finite")
    return number


def read_library(path):
    """A library of the writer's form, parsed; anything else fails with the line it stopped at."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    top = _Parser(_tokens(text, path), path).library()
    if len(top.arguments) != 1:
        raise LibertyError(f"{path}: the library group has no single name")

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in top.children(kind):
            templates[group.arguments[0] if group.arguments else ""] = _indices(group, f"{path}: {kind}")

    cells = {}
    for group in top.children("cell"):
        if len(group.arguments) != 1:
            raise LibertyError(f"{path}, line {group.line}: a cell group has no single name")
        name = group.arguments[0]
        where = f"{path}: cell {name}"
        pins, storage = {}, []
        for block in group.groups:
            if block.kind in STORAGE_KINDS:
                if block.groups:
                    raise LibertyError(f"{where}, line {block.line}: {block.kind} holds a {block.groups[0].kind} group")
                storage.append(Storage(block.kind, tuple(block.arguments), dict(block.attributes)))
                continue
            if block.kind != "pin" or len(block.arguments) != 1:
                raise LibertyError(f"{where}, line {block.line}: {block.kind} is not a pin group of one name")
            place = f"{where} pin {block.arguments[0]}"
            clock = _single(block, "clock", place, False)
            if clock not in (None, "true", "false"):
                raise LibertyError(f"{place}: clock {clock!r} is neither true nor false")
            pin = Pin(block.arguments[0], _single(block, "direction", place),
                      _number_attribute(block, "capacitance", place),
                      _single(block, "function", place, False), _single(block, "three_state", place, False),
                      clock == "true")
            for arc in block.groups:
                if arc.kind not in TABLE_KINDS:
                    raise LibertyError(f"{place}, line {arc.line}: a {arc.kind} group")
                (pin.timings if arc.kind == "timing" else pin.powers).append(_read_arc(arc, templates, place))
            pins[pin.name] = pin
        cells[name] = Cell(name, _number_attribute(group, "area", where), pins, storage)
    if not cells:
        raise LibertyError(f"{path} holds no cell")
    return Library(top.arguments[0], cells)
