"""Verilog models of the cells with the specify paths and limits of the logic slices, from the typical Liberty
library."""

import math
import sys
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import verilog
from jouleslice.cells import frequencies, transition_ns
from jouleslice.liberty import DISABLE, ENABLE, HOLD, SETUP, figure, library_name
from jouleslice.libertyreader import LibertyError, read_library
from jouleslice.verilog import EDGES, Arc, SetupHold

COMMAND = "python3 -m jouleslice.specify"

CORNER = "tt"
SOURCE = "PC"
EDGE_ARCS = {"posedge": (ENABLE, "cell_rise"), "negedge": (DISABLE, "cell_fall")}

# The delays are those of the 100 MHz power-clock, whose 2.5 ns quarter period leaves the least room for them.
# Its edge (about 2.95 ns, 10% to 90%) and the output net of a slice that drives the next (about 4 fF) fall
# between grid points, and the nearest points, 2.5 ns and 5 fF, make every delay an entry of its table, which
# therefore lies within the table's range.
TRANSITION_NS = 2.5
LOAD_FF = 5.0

# The setup and hold limits are those of the same power-clock, whose transition is a point of the constraint
# index.
CONSTRAINT_TRANSITION_NS = float(figure(transition_ns(dict(frequencies())["100m"])))
LIMIT_TABLES = {SETUP: "rise_constraint", HOLD: "fall_constraint"}


class SpecifyError(Exception):
    pass


def picoseconds(value, table):
    """A delay on the 1 ps precision of the models, rounded to the nearest ps that lies within its table's
    range."""
    low, high = table.range()
    rounded = round(value, 3)
    if rounded < low:
        rounded = math.ceil(value * 1000) / 1000
    elif rounded > high:
        rounded = math.floor(value * 1000) / 1000
    if not low <= rounded <= high:
        raise SpecifyError(f"no whole ps lies within the table's range {low:g} to {high:g} ns")
    return rounded


def _rounded(value, table, where):
    try:
        return picoseconds(value, table)
    except SpecifyError as error:
        raise SpecifyError(f"{where}: {error}") from None


def _table(cell, pin, kind, name, when=None):
    """The one table name of the one arc of kind between PC and a pin, in a state when one is given."""
    found = [timing for timing in pin.timings if timing.related_pin == SOURCE and timing.timing_type == kind
             and (when is None or timing.when == when)]
    where = f"{cell}: {pin.name}"
    condition = f" when {when}" if when else ""
    if len(found) != 1:
        raise SpecifyError(f"{where} has {len(found)} {kind} arcs {'from' if when else 'to'} {SOURCE}{condition}, "
                           "not one")
    if name not in found[0].tables:
        raise SpecifyError(f"{where}: the {kind} arc{condition} has no {name} table")
    return found[0].tables[name]


def _delay(cell, pin, state, edge):
    kind, name = EDGE_ARCS[edge]
    table = _table(cell, pin, kind, name, state.when())
    try:
        return table.at(TRANSITION_NS, LOAD_FF), table
    except LibertyError as error:
        raise SpecifyError(f"{cell}: {pin.name}: {name} when {state.when()}: {error}") from None


def cell_arcs(library, cell):
    """For every legal state a conditional path from each PC edge to the state's true output, then for every
    output an ifnone path with the largest delays of its states."""
    if cell not in library.cells:
        raise SpecifyError(f"{library.name} has no cell {cell}")
    pins = library.cells[cell].pins
    entry = cell_table.entry(cell)
    arcs, worst = [], {}
    for state in entry.states():
        if state.output not in pins:
            raise SpecifyError(f"{cell} has no pin {state.output} in {library.name}")
        for edge in EDGES:
            value, table = _delay(cell, pins[state.output], state, edge)
            delay = _rounded(value, table, f"{cell}: {edge} {SOURCE} to {state.output} when {state.when()}")
            arcs.append(Arc(edge, SOURCE, state.output, (delay,), dict(state.levels)))
            if (state.output, edge) not in worst or value > worst[state.output, edge][0]:
                worst[state.output, edge] = (value, table)

    # Icarus Verilog drops an ifnone path that names an edge, so the default path of each output names none.
    # Of its six delays (0-1, 1-0, 0-z, z-1, 1-z, z-0), those to z are PC falling and the rest PC rising.
    for output in entry.outputs:
        if (output, "posedge") not in worst:
            raise SpecifyError(f"{cell}: {output} is the true output of no legal state")
        rise = _rounded(*worst[output, "posedge"], f"{cell}: {SOURCE} rising to {output} if none")
        fall = _rounded(*worst[output, "negedge"], f"{cell}: {SOURCE} falling to {output} if none")
        arcs.append(Arc("", SOURCE, output, (rise, rise, fall, rise, fall, rise), ifnone=True))
    return arcs


def _limit(cell, pin, kind):
    name = LIMIT_TABLES[kind]
    table = _table(cell, pin, kind, name)
    where = f"{cell}: {pin.name}"
    try:
        value = table.at(CONSTRAINT_TRANSITION_NS)
    except LibertyError as error:
        raise SpecifyError(f"{where}: {kind} {name}: {error}") from None
    return _rounded(value, table, f"{where}: {kind}")


def cell_limits(library, cell):
    """The setup and hold of every input rail to PC rising."""
    if cell not in library.cells:
        raise SpecifyError(f"{library.name} has no cell {cell}")
    pins = library.cells[cell].pins
    limits = []
    for rail in cell_table.entry(cell).rails:
        if rail not in pins:
            raise SpecifyError(f"{cell} has no pin {rail} in {library.name}")
        limits.append(SetupHold("posedge", SOURCE, rail, _limit(cell, pins[rail], SETUP),
                                _limit(cell, pins[rail], HOLD)))
    return limits


def typical_library(path):
    try:
        library = read_library(path)
    except LibertyError as error:
        raise SpecifyError(str(error)) from None
    if library.name != library_name(CORNER):
        raise SpecifyError(f"{path} holds library {library.name}; the delays come from {library_name(CORNER)}")
    return library


def library_arcs(path, cells):
    """The arcs of each of the cells from the typical library at path."""
    library = typical_library(path)
    return {cell: cell_arcs(library, cell) for cell in cells}


def library_limits(path, cells):
    """The setup and hold limits of each of the cells from the typical library at path."""
    library = typical_library(path)
    return {cell: cell_limits(library, cell) for cell in cells}


def main(argv=None):
    """Writes or checks the Verilog models, the logic slices' with the delays of the library given."""
    parser = verilog.arguments_parser(COMMAND, "Write the Verilog model of each cell with the delays of the "
                                               "typical Liberty library.")
    parser.add_argument("--lib", type=Path, metavar="LIBERTY", required=True, help="the typical Liberty library")
    arguments = parser.parse_args(argv)
    cells = arguments.cells or cell_table.names()
    if verilog.unknown(cells):
        return 2
    logic = [cell for cell in cells if cell_table.entry(cell).logic]
    try:
        library = typical_library(arguments.lib)
        arcs = {cell: cell_arcs(library, cell) for cell in logic}
        limits = {cell: cell_limits(library, cell) for cell in logic}
    except SpecifyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    command = f"{COMMAND} --lib {arguments.lib}"
    return 1 if verilog.write(cells, arguments.cells_dir, arcs, arguments.check, command, limits) else 0


if __name__ == "__main__":
    sys.exit(main())
