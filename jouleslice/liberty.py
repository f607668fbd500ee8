"""Liberty libraries of the slices, written from their characterisation.

The characteriser leaves one JSON file per cell and corner. The writer checks each file against the fixed grids
and the legal input states of the cell's function, and writes one library per corner. A slice is a flip-flop
clocked by PC whose outputs float while PC is low: on the true output of every legal state, PC rising is a
three-state enable arc, PC falling a disable arc, and the energy drawn from PC in each half of its cycle is
internal power, and every input rail has a setup and a hold to PC rising. jouleslice.libertyreader parses
that form back.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import constraints
from jouleslice import datafile
from jouleslice.libertyreader import LibertyError
from jouleslice.measurement import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW
from jouleslice.numeric import finite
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


def _number(value, where, least=None):
    if not finite(value):
        raise LibertyError(f"{where} is not a finite number: {value!r}")
    if least == "positive" and not value > 0:
        raise LibertyError(f"{where} is {value!r}, and it must be positive")
    if least == "zero" and not value >= 0:
        raise LibertyError(f"{where} is {value!r}, and it must not be negative")
    return float(value)


def _key(data, key, kind, where):
    try:
        return datafile.key(data, key, kind, where)
    except datafile.DataFileError as error:
        raise LibertyError(str(error)) from None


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
    try:
        data = datafile.read(path, cell, corner)
    except datafile.DataFileError as error:
        raise LibertyError(str(error)) from None
    where = str(path)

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
        lines += [f"  input_threshold_pct_{edge} : {figure(100 * DELAY_THRESHOLD)};",
                  f"  output_threshold_pct_{edge} : {figure(100 * DELAY_THRESHOLD)};"]
    for edge in ("rise", "fall"):
        lines += [f"  slew_lower_threshold_pct_{edge} : {figure(100 * SLEW_LOW)};",
                  f"  slew_upper_threshold_pct_{edge} : {figure(100 * SLEW_HIGH)};"]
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
        lines += ["      timing () {", f'        related_pin : "{CLOCK}";', "        timing_sense : positive_unate;",
                  f"        timing_type : {ENABLE};", when,
                  *_table("cell_rise", DELAY_TEMPLATE, arcs.enable_delay, 8),
                  *_table("rise_transition", DELAY_TEMPLATE, arcs.enable_transition, 8), "      }"]
        # The output stalls near abs(Vtp) as PC falls and reaches no 10% level, so the disable arc has no
        # fall_transition.
        lines += ["      timing () {", f'        related_pin : "{CLOCK}";', "        timing_sense : negative_unate;",
                  f"        timing_type : {DISABLE};", when,
                  *_table("cell_fall", DELAY_TEMPLATE, arcs.disable_delay, 8), "      }"]
        lines += ["      internal_power () {", f'        related_pin : "{CLOCK}";', when,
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
            figures = read_characterisation(datafile.path_of(arguments.char, cell, arguments.corner), cell,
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
