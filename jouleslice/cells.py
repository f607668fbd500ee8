"""The cell table, cells/cells.toml, as the flow, the layout environment, the tests and make read it.

Each cell has one entry: its kind, ports, dual-rail pairs, legal input states, function and layout function.
The sizing gives every device's channel length and each logic kind's widths by role. Every list of cells,
rails or legal states elsewhere is derived here, and a missing or garbled entry stops the reader with a
message that names the entry and the key. Only the standard library is used, so that the
flow's Python 3.11, the layout environment's Python 3.12 and the Makefile can all load it.
"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from jouleslice.numeric import finite

TABLE = Path(__file__).resolve().parents[1] / "cells" / "cells.toml"

LOGIC_KINDS = ("ecrl", "pfal")
KINDS = (*LOGIC_KINDS, "tap")
CELL_KEYS = {"name", "kind", "isolated", "ports", "pairs", "outputs", "legal", "function", "layout"}
LOGIC_KEYS = {"pairs", "outputs", "legal", "function"}
CHARACTERISATION_KEYS = {"transitions_ns", "loads_ff", "edge_share", "hold_edges", "settle_ns", "frequencies_hz"}
ROLES = ("pmos", "tree", "latch", "clamp")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
EXPRESSION = re.compile(r"[A-Za-z0-9_\s^&|~()]+")
LAYOUT = re.compile(r"[A-Za-z_][\w.]*:[A-Za-z_]\w*")


class CellTableError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    """One legal input state: the level of every input rail, and the output that is true in it."""

    levels: tuple[tuple[str, int], ...]
    output: str

    def when(self):
        """The state as Liberty's when, !A&A_N&B&!B_N."""
        return "&".join(rail if level else f"!{rail}" for rail, level in self.levels)

    def label(self):
        """The true rails only, A=0 B=1."""
        return " ".join(f"{rail}={level}" for rail, level in self.levels if not rail.endswith("_N"))

    def level(self, rail):
        return dict(self.levels)[rail]


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    isolated: bool
    ports: tuple[str, ...]
    pairs: tuple[tuple[str, str], ...]
    outputs: tuple[str, ...]
    legal: str
    function: str
    layout: str

    @property
    def logic(self):
        return self.kind in LOGIC_KINDS

    @property
    def input_pairs(self):
        return tuple(pair for pair in self.pairs if not set(pair) & set(self.outputs))

    @property
    def inputs(self):
        """The true input rails, A and B of an XOR2."""
        return tuple(true for true, _ in self.input_pairs)

    @property
    def rails(self):
        """Every input rail, A A_N B B_N."""
        return tuple(rail for pair in self.input_pairs for rail in pair)

    @property
    def others(self):
        """The ports that are neither rails nor outputs: the power-clock, the bias and the ground."""
        return tuple(port for port in self.ports if port not in self.rails and port not in self.outputs)

    def complement(self, rail):
        for true, false in self.pairs:
            if rail == true:
                return false
            if rail == false:
                return true
        raise CellTableError(f"{self.name}: {rail} is in no pair")

    def value(self, inputs):
        """The first output's level for a mapping of the true input rails to 0 or 1."""
        return _evaluate(self.function, inputs, f"{self.name} function")

    def states(self):
        """Every legal input state, in Gray order of the true inputs: (0,0), (0,1), (1,1), (1,0) for two."""
        if not self.logic:
            return []
        return list(_states(self))


def _evaluate(expression, levels, where):
    # Verilog's ~ & | ^ on single bits give the same bit in Python once masked to one bit
    try:
        return eval(expression, {"__builtins__": {}}, dict(levels)) & 1
    except NameError as error:
        raise CellTableError(f"{where} {expression!r} names {error.name}, which is no input rail") from None
    except (SyntaxError, TypeError) as error:
        raise CellTableError(f"{where} {expression!r} is no expression: {error}") from None


@cache
def _states(cell):
    count = len(cell.inputs)
    found = []
    for step in range(2 ** count):
        code = step ^ (step >> 1)
        inputs = {name: (code >> (count - 1 - place)) & 1 for place, name in enumerate(cell.inputs)}
        levels = tuple((rail, inputs[rail] if rail in inputs else 1 - inputs[cell.complement(rail)])
                       for rail in cell.rails)
        if _evaluate(cell.legal, levels, f"{cell.name} legal"):
            output = cell.outputs[0] if cell.value(inputs) else cell.complement(cell.outputs[0])
            found.append(State(levels, output))
    if not found:
        raise CellTableError(f"{cell.name}: legal {cell.legal!r} admits no state in which every pair is complementary")

    # a legal state must drive every pair complementary, or the slice reads a rail it cannot resolve
    for code in range(2 ** len(cell.rails)):
        levels = tuple((rail, (code >> (len(cell.rails) - 1 - place)) & 1) for place, rail in enumerate(cell.rails))
        if (_evaluate(cell.legal, levels, f"{cell.name} legal")
                and any(dict(levels)[true] == dict(levels)[false] for true, false in cell.input_pairs)):
            shown = " ".join(f"{rail}={level}" for rail, level in levels)
            raise CellTableError(f"{cell.name}: legal {cell.legal!r} admits {shown}, where a pair is not complementary")
    return tuple(found)


@dataclass(frozen=True)
class Characterisation:
    """The power-clock edge and hold of the characterisation, the grid of its tables, and the operating
    frequencies as (figure suffix, Hz) in the order the pipe benches run them."""

    transitions_ns: tuple[float, ...]
    loads_ff: tuple[float, ...]
    edge_share: float
    hold_edges: int
    settle_ns: float
    frequencies_hz: tuple[tuple[str, float], ...]

    def transition_ns(self, frequency):
        """The 10-90 transition of a sinusoidal PC, whose half period is the raised-cosine edge of the library."""
        return round(self.edge_share / (2 * frequency) * 1e9, 4)


@dataclass(frozen=True)
class Sizing:
    """Channel length of every device, and the width of each role in each logic kind, in um."""

    length_um: float
    widths_um: dict

    def width(self, kind, role):
        roles = self.widths_um.get(kind)
        if roles is None:
            raise CellTableError(f"the sizing gives no widths for kind {kind}")
        if role not in roles:
            raise CellTableError(f"the sizing of kind {kind} has no {role} (it gives {', '.join(roles)})")
        return roles[role]


@dataclass(frozen=True)
class Table:
    cells: dict
    characterisation: Characterisation
    sizing: Sizing

    def names(self, kind=None):
        """Cell names in table order; kind is one kind, or 'logic' for every logic slice."""
        if kind is None:
            return [cell.name for cell in self.cells.values()]
        if kind != "logic" and kind not in KINDS:
            raise CellTableError(f"no kind {kind!r}; the kinds are logic, {', '.join(KINDS)}")
        return [cell.name for cell in self.cells.values()
                if cell.kind == kind or (kind == "logic" and cell.logic)]

    def cell(self, name):
        if name not in self.cells:
            raise CellTableError(f"no cell {name} in the cell table ({', '.join(self.cells)})")
        return self.cells[name]


def _text(entry, key, where, pattern=None):
    value = entry.get(key)
    if not isinstance(value, str) or not value.strip():
        raise CellTableError(f"{where}: {key} is missing or not a string")
    if pattern and not pattern.fullmatch(value):
        raise CellTableError(f"{where}: {key} {value!r} is garbled")
    return value


def _names(value, where, key):
    if not isinstance(value, list) or not all(isinstance(name, str) and NAME.fullmatch(name) for name in value):
        raise CellTableError(f"{where}: {key} is not a list of port names")
    return tuple(value)


def _cell(entry, where):
    if not isinstance(entry, dict):
        raise CellTableError(f"{where} is not a table")
    unknown = sorted(set(entry) - CELL_KEYS)
    if unknown:
        raise CellTableError(f"{where}: unknown key {', '.join(unknown)}")
    name = _text(entry, "name", where, NAME)
    where = f"{where} ({name})"
    kind = _text(entry, "kind", where)
    if kind not in KINDS:
        raise CellTableError(f"{where}: kind {kind!r} is none of {', '.join(KINDS)}")
    ports = tuple(_text(entry, "ports", where).split())
    if len(set(ports)) != len(ports) or not all(NAME.fullmatch(port) for port in ports):
        raise CellTableError(f"{where}: ports {' '.join(ports)!r} repeat a name or hold one that is garbled")
    layout = _text(entry, "layout", where, LAYOUT)
    isolated = entry.get("isolated", False)
    if not isinstance(isolated, bool):
        raise CellTableError(f"{where}: isolated is not true or false")

    if kind not in LOGIC_KINDS:
        given = sorted(LOGIC_KEYS & set(entry))
        if given:
            raise CellTableError(f"{where}: a {kind} has no logic, so it takes no {', '.join(given)}")
        return Cell(name, kind, isolated, ports, (), (), "", "", layout)

    missing = sorted(LOGIC_KEYS - set(entry))
    if missing:
        raise CellTableError(f"{where}: a logic slice needs {', '.join(missing)}")
    pairs = entry["pairs"]
    if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
        raise CellTableError(f"{where}: pairs is not a list of [true, complement] pairs")
    pairs = tuple(tuple(_names(pair, where, "pairs")) for pair in pairs)
    rails = [rail for pair in pairs for rail in pair]
    if len(set(rails)) != len(rails) or not set(rails) <= set(ports):
        raise CellTableError(f"{where}: pairs repeat a rail or name one that is no port")
    outputs = _names(entry["outputs"], where, "outputs")
    if not outputs or not set(outputs) <= set(ports) or not any(set(outputs) == set(pair) for pair in pairs):
        raise CellTableError(f"{where}: outputs {' '.join(outputs)} are not one pair of ports")
    legal = _text(entry, "legal", where, EXPRESSION)
    function = _text(entry, "function", where, EXPRESSION)
    cell = Cell(name, kind, isolated, ports, pairs, outputs, legal, function, layout)
    if not cell.input_pairs:
        raise CellTableError(f"{where}: no input pair")
    words = set(re.findall(r"[A-Za-z_]\w*", function))
    if not words <= set(cell.inputs):
        raise CellTableError(f"{where}: function {function!r} reads {', '.join(sorted(words - set(cell.inputs)))}, "
                             f"which are no true input rails ({' '.join(cell.inputs)})")
    cell.states()
    return cell


def _characterisation(data, path):
    where = f"{path} [characterisation]"
    if not isinstance(data, dict):
        raise CellTableError(f"{path} has no [characterisation] table")
    missing, unknown = sorted(CHARACTERISATION_KEYS - set(data)), sorted(set(data) - CHARACTERISATION_KEYS)
    if missing or unknown:
        raise CellTableError(f"{where}: " + "; ".join(
            text for text in (missing and f"missing {', '.join(missing)}", unknown and f"unknown {', '.join(unknown)}")
            if text))

    def positive(value, key):
        if not finite(value) or value <= 0:
            raise CellTableError(f"{where}: {key} holds {value!r}, which is no positive number")
        return float(value)

    grids = {}
    for key in ("transitions_ns", "loads_ff"):
        values = data[key]
        if not isinstance(values, list) or len(values) < 2:
            raise CellTableError(f"{where}: {key} is not a list of at least two numbers")
        grids[key] = tuple(positive(value, key) for value in values)
        if list(grids[key]) != sorted(set(grids[key])):
            raise CellTableError(f"{where}: {key} is not strictly rising")
    share = positive(data["edge_share"], "edge_share")
    if share >= 1:
        raise CellTableError(f"{where}: edge_share {share} is not below 1")
    edges = data["hold_edges"]
    if isinstance(edges, bool) or not isinstance(edges, int) or edges < 1:
        raise CellTableError(f"{where}: hold_edges {edges!r} is not a whole number of at least 1")
    frequencies = data["frequencies_hz"]
    if not isinstance(frequencies, dict) or not frequencies:
        raise CellTableError(f"{where}: frequencies_hz is not a table of figure suffixes and frequencies")
    for name in frequencies:
        if not NAME.fullmatch(f"_{name}"):
            raise CellTableError(f"{where}: frequencies_hz names {name!r}, which is no figure suffix")
    return Characterisation(grids["transitions_ns"], grids["loads_ff"], share, edges,
                            positive(data["settle_ns"], "settle_ns"),
                            tuple((name, positive(value, f"frequencies_hz.{name}"))
                                  for name, value in frequencies.items()))


def _sizing(data, path, kinds):
    where = f"{path} [sizing]"
    if not isinstance(data, dict):
        raise CellTableError(f"{path} has no [sizing] table")

    def width(value, key):
        if not finite(value) or value <= 0:
            raise CellTableError(f"{where}: {key} holds {value!r}, which is no positive number")
        return float(value)

    unknown = sorted(key for key in data if key != "length_um" and key not in LOGIC_KINDS)
    if unknown:
        raise CellTableError(f"{where}: unknown key {', '.join(unknown)}")
    if "length_um" not in data:
        raise CellTableError(f"{where}: length_um is missing")
    widths = {}
    for kind in LOGIC_KINDS:
        if kind not in data:
            continue
        roles = data[kind]
        if not isinstance(roles, dict) or not roles:
            raise CellTableError(f"{where}: {kind} is not a table of widths by role")
        unknown = sorted(set(roles) - set(ROLES))
        if unknown:
            raise CellTableError(f"{where}: {kind} has an unknown role {', '.join(unknown)}; the roles are "
                                 f"{', '.join(ROLES)}")
        widths[kind] = {role: width(value, f"{kind}.{role}") for role, value in roles.items()}
    missing = sorted(set(kinds) - set(widths))
    if missing:
        raise CellTableError(f"{where}: no widths for kind {', '.join(missing)}, which a cell has")
    return Sizing(width(data["length_um"], "length_um"), widths)


def read(path=TABLE):
    """The table at path; a missing file, a garbled entry or a repeated name is an error."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellTableError(f"no cell table {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellTableError(f"cannot read the cell table {path}: {error}") from None
    unknown = sorted(set(data) - {"cell", "characterisation", "sizing"})
    if unknown:
        raise CellTableError(f"{path}: unknown table {', '.join(unknown)}")
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise CellTableError(f"{path} holds no [[cell]] entry")
    cells = {}
    for number, entry in enumerate(entries, 1):
        cell = _cell(entry, f"{path} cell {number}")
        if cell.name in cells:
            raise CellTableError(f"{path}: {cell.name} has two entries")
        cells[cell.name] = cell
    kinds = {cell.kind for cell in cells.values() if cell.logic}
    return Table(cells, _characterisation(data.get("characterisation"), path),
                 _sizing(data.get("sizing"), path, kinds))


@cache
def table():
    """The library's own table, read once."""
    return read(TABLE)


def entry(name):
    """The library's entry of one cell."""
    return table().cell(name)


def names(kind=None):
    """The library's cell names in table order; kind is one kind, or 'logic' for every logic slice."""
    return table().names(kind)


def characterisation():
    return table().characterisation


def sizing():
    return table().sizing


def frequencies():
    """The operating frequencies as (figure suffix, Hz), in the order of the cell table."""
    return characterisation().frequencies_hz


def transition_ns(frequency):
    return characterisation().transition_ns(frequency)


def vectors(cell):
    """signoff's logic vectors of a slice: each legal state set with PC low and not judged, then PC raised.

    The walk visits every legal state and returns to the first, so every output flips between evaluations
    of the XOR2 slices.
    """
    states = cell.states()
    found = []
    for state in [*states, states[0]]:
        levels = " ".join(f"{rail}={level}" for rail, level in state.levels)
        found += [f"? PC=0 {levels}", "PC=1"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.cells", description="Read the cell table.")
    parser.add_argument("what", choices=("names",), help="names: the cells, in table order, on one line")
    parser.add_argument("--kind", help="only cells of this kind, or logic for every logic slice")
    parser.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)
    try:
        print(" ".join(read(arguments.table).names(arguments.kind)))
    except CellTableError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
