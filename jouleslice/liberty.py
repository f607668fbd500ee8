"""Liberty libraries of the slices, written from their characterisation, and read back.

The characteriser leaves one JSON file per cell and corner. The writer checks each file against the fixed grids
and the legal input states of the cell's function, and writes one library per corner. A slice is a flip-flop
clocked by PC whose outputs float while PC is low: on the true output of every legal state, PC rising is a
three-state enable arc, PC falling a disable arc, and the energy drawn from PC in each half of its cycle is
internal power, and every input rail has a setup and a hold to PC rising. The reader parses that form back
and nothing else.
"""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import constraints
from jouleslice.spice import CORNERS

COMMAND = "python3 -m jouleslice.liberty"
TRANSITIONS_NS = cell_table.characterisation().transitions_ns
LOADS_FF = cell_table.characterisation().loads_ff
GRID_TOLERANCE = 1e-9
DELAY_TEMPLATE = "pc_load"
ENERGY_TEMPLATE = "pc_energy"
CONSTRAINT_TEMPLATE = "pc_constraint"
CLOCK = "PC"
GROUND = "VSS"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
SETUP = "setup_rising"
HOLD = "hold_rising"
STATE = ("IQ", "IQN")


class LibertyError(Exception):
    pass


def corner_name(corner):
    """tt_1p20V_27C: the corner's process, supply and temperature."""
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner {corner!r}; the corners are {' '.join(CORNERS)}")
    _, vdd, temperature = CORNERS[corner]
    return f"{corner}_{vdd:.2f}V_{temperature:g}C".replace(".", "p")


def library_name(corner):
    return f"jouleslice_{corner_name(corner)}"


def figure(value):
    """A number as Liberty gets it: five significant digits."""
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


# the constraint index of the setup and hold search, each point as the library writes it
CONSTRAINT_TRANSITIONS_NS = tuple(float(figure(value)) for value in constraints.TRANSITIONS_NS)


def function(cell, output):
    """The Liberty function of an output as a sum of minterms, (A&!B)|(!A&B) for Y of XOR2."""
    want = 1 if output == cell.outputs[0] else 0
    terms = []
    count = len(cell.inputs)
    for code in reversed(range(2 ** count)):
        inputs = {name: (code >> (count - 1 - place)) & 1 for place, name in enumerate(cell.inputs)}
        if cell.value(inputs) == want:
            terms.append("&".join(name if level else f"!{name}" for name, level in inputs.items()))
    if not terms:
        raise LibertyError(f"{cell.function}: {output} is constant")
    return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)


# characterisation files

@dataclass
class Arcs:
    """The figures of one legal state, each a matrix over the transition and load grid."""

    enable_delay: tuple
    enable_transition: tuple
    disable_delay: tuple
    rise_energy: tuple
    fall_energy: tuple


@dataclass
class Characterisation:
    """setup and hold map each input rail to its figures along CONSTRAINT_TRANSITIONS_NS."""

    cell: str
    input_capacitance: dict[str, float]
    output_capacitance: dict[str, float] = field(default_factory=dict)
    states: dict[cell_table.State, Arcs] = field(default_factory=dict)
    setup: dict[str, tuple] = field(default_factory=dict)
    hold: dict[str, tuple] = field(default_factory=dict)


def _refuse_constant(name):
    raise LibertyError(f"{name} is not a number")


def _number(value, where, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} is not a finite number: {value!r}")
    if least == "positive" and not value > 0:
        raise LibertyError(f"{where} is {value!r}, and it must be positive")
    if least == "zero" and not value >= 0:
        raise LibertyError(f"{where} is {value!r}, and it must not be negative")
    return float(value)


def _key(data, key, kind, where):
    if key not in data:
        raise LibertyError(f"{where} has no {key!r}")
    if not isinstance(data[key], kind):
        raise LibertyError(f"{where}: {key!r} is a {type(data[key]).__name__}, not a {kind.__name__}")
    return data[key]


def _matrix(entry, key, where, least=None):
    where = f"{where} {key}"
    if key not in entry:
        raise LibertyError(f"{where} is missing")
    value = entry[key]
    shape = f"{len(TRANSITIONS_NS)} rows of {len(LOADS_FF)}"
    if not isinstance(value, list) or len(value) != len(TRANSITIONS_NS):
        raise LibertyError(f"{where} is not a matrix of {shape} (transition by load)")
    rows = []
    for number, row in enumerate(value):
        if not isinstance(row, list) or len(row) != len(LOADS_FF):
            raise LibertyError(f"{where}, row {number} does not hold {len(LOADS_FF)} values (a matrix of {shape})")
        rows.append(tuple(_number(item, f"{where}[{number}][{column}]", least) for column, item in enumerate(row)))
    return tuple(rows)


def _grid(data, key, grid, where):
    values = [_number(item, f"{where}: {key}") for item in _key(data, key, list, where)]
    if len(values) != len(grid) or any(abs(a - b) > GRID_TOLERANCE * max(1.0, b) for a, b in zip(values, grid)):
        raise LibertyError(f"{where}: {key} is {values}, not the fixed grid {list(grid)}")


def _constraints(data, rails, where):
    """Setup and hold of each input rail along the constraint index, each a map of rail to figures."""
    constraints = _key(data, "constraints", dict, where)
    place = f"{where}: constraints"
    index = [_number(item, f"{place} transition_ns") for item in _key(constraints, "transition_ns", list, place)]
    if [figure(value) for value in index] != [figure(value) for value in CONSTRAINT_TRANSITIONS_NS]:
        raise LibertyError(f"{place} transition_ns is {index}, not the constraint index "
                           f"{list(CONSTRAINT_TRANSITIONS_NS)}")
    found = []
    for key in ("setup_ns", "hold_ns"):
        figures = _key(constraints, key, dict, place)
        unknown = sorted(set(figures) - set(rails))
        if unknown:
            raise LibertyError(f"{place} {key} names {', '.join(unknown)}, which are no input rails "
                               f"({' '.join(rails)})")
        rows = {}
        for rail in rails:
            values = _key(figures, rail, list, f"{place} {key}")
            if len(values) != len(CONSTRAINT_TRANSITIONS_NS):
                raise LibertyError(f"{place} {key} {rail} holds {len(values)} values, not one for each of the "
                                   f"{len(CONSTRAINT_TRANSITIONS_NS)} points of the constraint index")
            rows[rail] = tuple(_number(item, f"{place} {key} {rail}[{number}]") for number, item in enumerate(values))
        found.append(rows)
    return tuple(found)


def _by_state(data, key, states, where):
    """The entries of one list of the file, one for each legal state, on that state's true output."""
    found = {}
    rails = [rail for rail, _ in states[0].levels]
    for number, entry in enumerate(_key(data, key, list, where)):
        place = f"{where}: {key}[{number}]"
        if not isinstance(entry, dict):
            raise LibertyError(f"{place} is not an object")
        when = _key(entry, "when", dict, place)
        if sorted(when) != sorted(rails) or any(isinstance(level, bool) or level not in (0, 1)
                                                for level in when.values()):
            raise LibertyError(f"{place}: when is {when}, not a level 0 or 1 for each of {' '.join(rails)}")
        state = next((state for state in states if dict(state.levels) == when), None)
        if state is None:
            raise LibertyError(f"{place}: when {when} is not a legal state")
        if state in found:
            raise LibertyError(f"{place}: a second entry for {state.label()}")
        output = _key(entry, "output", str, place)
        if output != state.output:
            raise LibertyError(f"{place}: output {output} is not the true output of {state.label()}, "
                               f"which is {state.output}")
        found[state] = (entry, f"{where}: {key} {state.label()}")
    missing = [state.label() for state in states if state not in found]
    if missing:
        raise LibertyError(f"{where}: {key} has no entry for {', '.join(missing)}")
    return found


def read_characterisation(path, cell, corner):
    """The figures of one cell at one corner from the characteriser's JSON file, checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path} does not exist; characterise {cell} at {corner} first") from None
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror or error}") from None
    try:
        data = json.loads(text, parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path} is not JSON: {error}") from None
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    where = str(path)
    if not isinstance(data, dict):
        raise LibertyError(f"{path} does not hold a JSON object")

    # cell and corner
    if _key(data, "cell", str, where) != cell:
        raise LibertyError(f"{where} holds cell {data['cell']}, not {cell}")
    if _key(data, "corner", str, where) != corner:
        raise LibertyError(f"{where} holds corner {data['corner']}, not {corner}")
    process, vdd, temperature = CORNERS[corner]
    if _key(data, "process", str, where) not in (corner, process):
        raise LibertyError(f"{where}: process {data['process']} is not that of corner {corner} ({process})")
    if abs(_number(_key(data, "vdd", object, where), f"{where}: vdd") - vdd) > 1e-6:
        raise LibertyError(f"{where}: vdd {data['vdd']} V is not the {vdd:g} V of corner {corner}")
    if abs(_number(_key(data, "temp", object, where), f"{where}: temp") - temperature) > 1e-6:
        raise LibertyError(f"{where}: temp {data['temp']} C is not the {temperature:g} C of corner {corner}")

    # pin capacitances
    entry = cell_table.entry(cell)
    pins = [pin for pin in entry.ports if pin not in entry.outputs and pin != GROUND]
    capacitances = _key(data, "input_capacitance_ff", dict, where)
    inputs = {}
    for pin in pins:
        figures = _key(capacitances, pin, dict, f"{where}: input_capacitance_ff")
        for key in ("min", "max", "mean"):
            _number(_key(figures, key, object, f"{where}: input_capacitance_ff {pin}"),
                    f"{where}: input_capacitance_ff {pin} {key}", "zero")
        if not figures["min"] <= figures["mean"] <= figures["max"]:
            raise LibertyError(f"{where}: input_capacitance_ff {pin} has a mean outside min to max: {figures}")
        inputs[pin] = float(figures["mean"])
    if not entry.logic:
        return Characterisation(cell, inputs)

    # grid and arcs
    _grid(data, "transition_ns", TRANSITIONS_NS, where)
    _grid(data, "load_ff", LOADS_FF, where)
    outputs = _key(data, "output_capacitance_ff", dict, where)
    result = Characterisation(cell, inputs, {
        pin: _number(_key(outputs, pin, object, f"{where}: output_capacitance_ff"),
                     f"{where}: output_capacitance_ff {pin}", "zero") for pin in entry.outputs})

    # The library takes its internal power from pipeline_energy. The energy list, measured with the inputs
    # changed while PC is low, stays in the file for the cross-check and is checked as well.
    states = entry.states()
    enable = _by_state(data, "enable", states, where)
    disable = _by_state(data, "disable", states, where)
    energies = {key: _by_state(data, key, states, where) for key in ("energy", "pipeline_energy")}
    for state in states:
        for found in energies.values():
            for name in ("cycle_fj", "rise_fj", "fall_fj"):
                _matrix(found[state][0], name, found[state][1])
        (rise, place), (fall, fall_place) = enable[state], disable[state]
        drawn, drawn_place = energies["pipeline_energy"][state]
        result.states[state] = Arcs(
            _matrix(rise, "delay_ns", place, "positive"),
            _matrix(rise, "transition_ns", place, "positive"),
            _matrix(fall, "delay_ns", fall_place, "positive"),
            _matrix(drawn, "rise_fj", drawn_place),
            _matrix(drawn, "fall_fj", drawn_place))

    # constraints
    result.setup, result.hold = _constraints(data, entry.rails, where)
    return result


def lef_area(folder, cell):
    """Width times height of the cell's committed LEF, in um2."""
    path = Path(folder) / f"{cell}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path} does not exist, so {cell} has no area") from None
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise LibertyError(f"{path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise LibertyError(f"{path}: MACRO {cell} has SIZE {size[1]} BY {size[2]}, which is no pair of numbers") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise LibertyError(f"{path}: MACRO {cell} has SIZE {size[1]} BY {size[2]}")
    return width * height


# writer

def _row(values):
    return ", ".join(figure(value) for value in values)


def _table(kind, template, matrix, indent):
    pad = " " * indent
    rows = [f'{pad}    "{_row(row)}"' for row in matrix]
    return [f"{pad}{kind} ({template}) {{", f"{pad}  values ( \\",
            *[f"{row}, \\" for row in rows[:-1]], f"{rows[-1]} \\", f"{pad}  );", f"{pad}}}"]


def _template(kind, name, indices):
    """A table template of one or two (variable, index) pairs."""
    lines = [f"  {kind} ({name}) {{"]
    lines += [f"    variable_{number} : {variable};" for number, (variable, _) in enumerate(indices, 1)]
    lines += [f'    index_{number} ("{_row(index)}");' for number, (_, index) in enumerate(indices, 1)]
    return [*lines, "  }"]


def _header(corner):
    _, vdd, temperature = CORNERS[corner]
    conditions = corner_name(corner)
    lines = [f"/* Generated by {COMMAND} from the characterisation of each cell; do not edit. */",
             "", f"library ({library_name(corner)}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, ff);",
             "  nom_process : 1;",
             f"  nom_temperature : {figure(temperature)};",
             f"  nom_voltage : {figure(vdd)};",
             f"  operating_conditions ({conditions}) {{",
             "    process : 1;",
             f"    temperature : {figure(temperature)};",
             f"    voltage : {figure(vdd)};",
             "  }",
             f"  default_operating_conditions : {conditions};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;"]
    for edge in ("rise", "fall"):
        lines += [f"  slew_lower_threshold_pct_{edge} : 10;", f"  slew_upper_threshold_pct_{edge} : 90;"]
    lines += _template("lu_table_template", DELAY_TEMPLATE, (("input_net_transition", TRANSITIONS_NS),
                                                             ("total_output_net_capacitance", LOADS_FF)))
    lines += ["  /* Internal power is the energy of one PC cycle, drawn as PC rises and as it falls, with the inputs",
              "     arriving with the phase before and withdrawn during the slice's hold. */"]
    lines += _template("power_lut_template", ENERGY_TEMPLATE, (("input_transition_time", TRANSITIONS_NS),
                                                               ("total_output_net_capacitance", LOADS_FF)))
    # An input rail changes with the PC of the phase before, so its edge has the transition of PC itself.
    lines += _template("lu_table_template", CONSTRAINT_TEMPLATE,
                       (("related_pin_transition", CONSTRAINT_TRANSITIONS_NS),))
    return lines


def _constraint(kind, table, values):
    return ["      timing () {", f'        related_pin : "{CLOCK}";', f"        timing_type : {kind};",
            f"        {table} ({CONSTRAINT_TEMPLATE}) {{", f'          values ("{_row(values)}");', "        }",
            "      }"]


def _input(pin, capacitance, figures=None):
    lines = [f"    pin ({pin}) {{", "      direction : input;"]
    if figures and pin == CLOCK:
        lines.append("      clock : true;")
    lines.append(f"      capacitance : {figure(capacitance)};")
    if figures and pin in figures.setup:
        lines += _constraint(SETUP, "rise_constraint", figures.setup[pin])
        lines += _constraint(HOLD, "fall_constraint", figures.hold[pin])
    return [*lines, "    }"]


def _output(cell, pin, figures):
    state = STATE[0] if pin == cell.outputs[0] else STATE[1]
    lines = [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{state}";',
             f'      three_state : "!{CLOCK}";', f"      capacitance : {figure(figures.output_capacitance[pin])};"]
    for state, arcs in figures.states.items():
        if state.output != pin:
            continue
        when = f'        when : "{state.when()}";'
        lines += ["      timing () {", '        related_pin : "PC";', "        timing_sense : positive_unate;",
                  f"        timing_type : {ENABLE};", when,
                  *_table("cell_rise", DELAY_TEMPLATE, arcs.enable_delay, 8),
                  *_table("rise_transition", DELAY_TEMPLATE, arcs.enable_transition, 8), "      }"]
        # The output stalls near abs(Vtp) as PC falls and reaches no 10% level, so the disable arc has no
        # fall_transition.
        lines += ["      timing () {", '        related_pin : "PC";', "        timing_sense : negative_unate;",
                  f"        timing_type : {DISABLE};", when,
                  *_table("cell_fall", DELAY_TEMPLATE, arcs.disable_delay, 8), "      }"]
        lines += ["      internal_power () {", '        related_pin : "PC";', when,
                  *_table("rise_power", ENERGY_TEMPLATE, arcs.rise_energy, 8),
                  *_table("fall_power", ENERGY_TEMPLATE, arcs.fall_energy, 8), "      }"]
    return [*lines, "    }"]


def cell_text(figures, area):
    lines = [f"  cell ({figures.cell}) {{", f"    area : {figure(area)};"]
    cell = cell_table.entry(figures.cell)
    for pin in cell.ports:
        if pin in cell.outputs:
            lines += _output(cell, pin, figures)
        else:
            lines += _input(pin, 0.0 if pin == GROUND else figures.input_capacitance[pin],
                            figures if cell.logic else None)
    if cell.logic:
        lines += [f"    ff ({', '.join(STATE)}) {{", f'      clocked_on : "{CLOCK}";',
                  f'      next_state : "{function(cell, cell.outputs[0])}";', "    }"]
    return [*lines, "  }"]


def library_text(corner, cells):
    """The library of one corner; cells is a list of (Characterisation, area in um2)."""
    lines = _header(corner)
    for figures, area in cells:
        lines += cell_text(figures, area)
    return "\n".join([*lines, "}", ""])


# reader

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


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the Liberty library of one corner from the "
                                     "characterisation files of its cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells of the library (default: every cell)")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--char", type=Path, default=Path("build/char"),
                        help="folder with a folder of CELL.json files for each corner (default: build/char)")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the committed LEF (default: lef)")
    parser.add_argument("--out", type=Path, required=True, help="the library file to write")
    arguments = parser.parse_args(argv)

    known = cell_table.names()
    cells = arguments.cells or known
    unknown = [cell for cell in cells if cell not in known]
    if unknown:
        print(f"liberty: unknown cell {' '.join(unknown)}; the table holds {' '.join(known)}", file=sys.stderr)
        return 2
    if len(set(cells)) != len(cells):
        print(f"liberty: a cell is named twice: {' '.join(cells)}", file=sys.stderr)
        return 2

    found, failed = [], False
    for cell in cells:
        try:
            figures = read_characterisation(arguments.char / arguments.corner / f"{cell}.json", cell,
                                            arguments.corner)
            found.append((figures, lef_area(arguments.lef, cell)))
        except LibertyError as error:
            print(f"liberty: {cell}: {error}", file=sys.stderr)
            failed = True
    if failed:
        print(f"liberty: wrote nothing to {arguments.out}", file=sys.stderr)
        return 1

    text = library_text(arguments.corner, found)
    staged = arguments.out.with_name(arguments.out.name + ".partial")
    try:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        staged.write_text(text)
        os.replace(staged, arguments.out)
    except OSError as error:
        staged.unlink(missing_ok=True)
        print(f"liberty: cannot write {arguments.out}: {error.strerror or error}", file=sys.stderr)
        return 1
    print(f"liberty: wrote {arguments.out} ({library_name(arguments.corner)}, {len(found)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
