"""The arrays of jouleslice: one description each, from which the layout, the LVS netlist and the Verilog are
generated.

An array is a stack of rows placed in R0 on the slice template, bottom row first. Every row starts with
js_tap, whose phase Via3 joins the row's PC bar to the trunk of the row's phase, and the taps' trunks run
through the whole stack. A logic slice placed exactly on top of another takes its A pair from the Y pair
below; an operand word reaches B and B_N of a row on Metal5 buses. array_demo is an 8-stage, 4-bit datapath
that XORs the running word with one operand word a stage, and array_abut puts every cell beside every other
in both orders and above every other. Only the standard library and the template are used, so the flow's
Python 3.11 and the layout environment's Python 3.12 both read it.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice.sequence import de_bruijn
from layout.template import TEMPLATE

COMMAND = "python3 -m jouleslice.array"
BITS = 4
PHASES = 4
TAP = "js_tap"
TRUNKS = ("PC0", "PC1", "PC2", "PC3")
OPERAND_PORTS = ("B", "B_N")
# data pins by edge, and their x in a slice, from the template
BOTTOM_PINS = {"A": TEMPLATE.pin_a_x_um, "A_N": TEMPLATE.pin_a_n_x_um, "B": TEMPLATE.pin_b_x_um,
               "B_N": TEMPLATE.pin_b_n_x_um}
TOP_PINS = {"Y": TEMPLATE.pin_y_x_um, "Y_N": TEMPLATE.pin_y_n_x_um}
TRUNK_X = {"PC0": TEMPLATE.trunk_pc0_x_um, "PC1": TEMPLATE.trunk_pc1_x_um, "PC2": TEMPLATE.trunk_pc2_x_um,
           "PC3": TEMPLATE.trunk_pc3_x_um, "VBN": TEMPLATE.trunk_vbn_x_um}
SLICE_PORTS = ("A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "VBN", "VSS")
EPS = 1e-6
# names that SPICE, Verilog, LEF and GDS all read alike
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """One stage of a datapath: a row of `bits` slices of one cell on one phase, whose B pairs take the
    operand word's rails, B and B_N crossed in the bits listed in `crossed`."""

    cell: str
    phase: int
    operand: str
    crossed: tuple[int, ...] = ()


# array_demo: eight stages on PC0, PC1, PC2, PC3, PC0 and so on, cycling the four XOR2 kinds
DEMO_STAGES = (
    Stage("js_ecrl_xor2", phase=0, operand="K0"),
    Stage("js_ecrl_xor2_iso", phase=1, operand="K1"),
    Stage("js_pfal_xor2", phase=2, operand="K2"),
    Stage("js_pfal_xor2_iso", phase=3, operand="K3"),
    Stage("js_ecrl_xor2", phase=0, operand="K4"),
    Stage("js_ecrl_xor2_iso", phase=1, operand="K5"),
    Stage("js_pfal_xor2", phase=2, operand="K6"),
    Stage("js_pfal_xor2_iso", phase=3, operand="K7"),
)


@dataclass(frozen=True)
class Row:
    cells: tuple[str, ...]
    phase: int
    operand: str | None = None
    crossed: tuple[int, ...] = ()


@dataclass(frozen=True)
class Instance:
    """One placed cell: its instance name, row and column, x of its left edge in um, its port nets, and for a
    logic slice its bit, counted from the left among the row's slices."""

    name: str
    cell: str
    row: int
    column: int
    x_um: float
    nets: dict
    bit: int | None = None


@dataclass(frozen=True)
class Port:
    name: str
    direction: str   # input, output or inout
    kind: str        # data_in, data_out, operand, trunk or ground
    instance: str = ""
    pin: str = ""
    rail: int = 0    # an operand bus: 0 for the true rail, 1 for the complement


@dataclass(frozen=True)
class Array:
    name: str
    rows: tuple[Row, ...]
    instances: tuple[Instance, ...]
    ports: tuple[Port, ...]
    bits: int = 0

    @property
    def width_um(self):
        return max(instance.x_um + width(instance.cell) for instance in self.instances)

    @property
    def height_um(self):
        return len(self.rows) * TEMPLATE.slice_height_um

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise ArrayError(f"{self.name} has no instance {name}")

    def row_instances(self, row):
        return [instance for instance in self.instances if instance.row == row]

    def cells(self):
        """The cells the array places, in the cell table's order."""
        used = {instance.cell for instance in self.instances}
        return [name for name in cell_table.names() if name in used]

    def internal_nets(self):
        ports = {port.name for port in self.ports}
        return sorted({net for instance in self.instances for net in instance.nets.values()} - ports)


def width(cell):
    """Width of a cell in um: the tap's width for a tap, one bit pitch for a slice."""
    return TEMPLATE.tap_width_um if cell_table.entry(cell).kind == "tap" else TEMPLATE.bit_pitch_um


def _known(cell, where):
    if cell not in cell_table.names():
        raise ArrayError(f"{where}: no cell {cell!r} in the cell table ({', '.join(cell_table.names())})")
    return cell_table.entry(cell)


def _phase(phase, where):
    if isinstance(phase, bool) or not isinstance(phase, int) or not 0 <= phase < PHASES:
        raise ArrayError(f"{where}: phase {phase!r} is unknown; the phases are 0 to {PHASES - 1} (PC0 to PC3)")
    return phase


def _bits(crossed, where):
    if not isinstance(crossed, (tuple, list)):
        raise ArrayError(f"{where}: crossed {crossed!r} is no list of bits")
    for bit in crossed:
        if isinstance(bit, bool) or not isinstance(bit, int):
            raise ArrayError(f"{where}: crossed bit {bit!r} is no whole number")
    return tuple(crossed)


def _name(name, what):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ArrayError(f"{what} {name!r} is no name of letters, digits and underscores that starts with a letter")
    return name


def _check_rows(name, rows):
    _name(name, "array")
    if name in cell_table.names():
        raise ArrayError(f"array {name!r} would take the name of a cell of the cell table")
    if not rows:
        raise ArrayError(f"{name} has no row")
    for number, row in enumerate(rows):
        where = f"{name} row {number}"
        if not row.cells or row.cells[0] != TAP:
            raise ArrayError(f"{where} does not start with {TAP}, which joins its PC bar to its phase trunk")
        for cell in row.cells:
            _known(cell, where)
        _phase(row.phase, where)
        if row.operand is not None:
            slices = [cell for cell in row.cells if cell_table.entry(cell).logic]
            if any(not set(OPERAND_PORTS) <= set(cell_table.entry(cell).ports) for cell in slices):
                raise ArrayError(f"{where}: operand {row.operand} needs a B pair in every slice of the row")
            if bad := [bit for bit in _bits(row.crossed, where) if not 0 <= bit < len(slices)]:
                raise ArrayError(f"{where}: crossed bit {bad[0]} is no bit of the row")


def _origins(row):
    found, x = [], 0.0
    for cell in row.cells:
        found.append(round(x, 6))
        x += width(cell)
    return found


def _spans(row):
    return [(x, x + width(cell), cell) for x, cell in zip(_origins(row), row.cells)]


def _check_overlaps(name, lower, upper, number):
    """Cells that overlap across a row boundary without sharing an origin must not touch by their pins."""
    for low_x0, low_x1, low_cell in _spans(lower):
        for up_x0, up_x1, up_cell in _spans(upper):
            if up_x0 >= low_x1 - EPS or low_x0 >= up_x1 - EPS or abs(up_x0 - low_x0) < EPS:
                continue
            low, up = cell_table.entry(low_cell), cell_table.entry(up_cell)
            if low.logic and up.logic:
                touching = [(top, bottom) for top, x in TOP_PINS.items() for bottom, y in BOTTOM_PINS.items()
                            if abs(low_x0 + x - up_x0 - y) < EPS]
            elif not low.logic and not up.logic:
                touching = [(trunk, other) for trunk, x in TRUNK_X.items() for other, y in TRUNK_X.items()
                            if abs(low_x0 + x - up_x0 - y) < EPS]
            else:
                touching = []
            if touching:
                raise ArrayError(f"{name}: {touching[0][0]} of {low_cell} in row {number - 1} at x = {low_x0:g} um "
                                 f"lands on {touching[0][1]} of {up_cell} in row {number} at x = {up_x0:g} um")


def _place(name, rows, renamed=None):
    """Instances of the rows with the nets of every port. renamed maps generic net names to port names."""
    _check_rows(name, rows)
    renamed = renamed or {}
    instances = []
    below = {}
    for number, row in enumerate(rows):
        if number:
            _check_overlaps(name, rows[number - 1], row, number)
        here = {}
        bit = 0
        for column, (x, cell) in enumerate(zip(_origins(row), row.cells)):
            entry = cell_table.entry(cell)
            instance = f"R{number}C{column}"
            lower = below.get(x)
            slice_bit = None
            if entry.logic:
                slice_bit = bit
                nets = {port: f"S{number}_{port}{column - 1}" if not port.endswith("_N")
                        else f"S{number}_{port[:-2]}{column - 1}_N" for port in entry.ports}
                if lower and lower[0].logic:
                    nets["A"], nets["A_N"] = lower[1]["Y"], lower[1]["Y_N"]
                if row.operand is not None:
                    rails = (f"{row.operand}_{bit}", f"{row.operand}_{bit}_N")
                    if bit in row.crossed:
                        rails = rails[::-1]
                    nets["B"], nets["B_N"] = rails
                bit += 1
            else:
                nets = {port: f"S{number}_T{column}_{port}" for port in entry.ports}
                if column == 0:
                    nets.update({trunk: trunk for trunk in TRUNKS})
                elif lower and not lower[0].logic:
                    nets.update({trunk: lower[1][trunk] for trunk in TRUNKS})
            nets.update({"PC": f"PC{row.phase}", "VBN": "VBN", "VSS": "VSS"})
            nets = {port: renamed.get(net, net) for port, net in nets.items()}
            instances.append(Instance(instance, cell, number, column, x, nets, slice_bit))
            here[x] = (entry, nets)
        below = here
    return tuple(instances)


GLOBAL_PORTS = (*(Port(trunk, "input", "trunk") for trunk in TRUNKS), Port("VBN", "input", "trunk"),
                Port("VSS", "inout", "ground"))


def datapath(name, stages, bits=BITS):
    """A datapath of stages stacked bottom to top: its input word enters at the bottom of the first stage and
    its checksum leaves at the top of the last; stage k takes the operand word named in it on Metal5."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits != BITS:
        raise ArrayError(f"{name}: {bits!r} bits; a jouleslice pipeline is {BITS} bits wide")
    if not stages:
        raise ArrayError(f"{name} has no stage")
    rows = []
    for number, stage in enumerate(stages):
        where = f"{name} stage {number}"
        entry = _known(stage.cell, where)
        if not entry.logic or tuple(entry.ports) != SLICE_PORTS:
            raise ArrayError(f"{where}: {stage.cell} is no two-input logic slice with ports {' '.join(SLICE_PORTS)}")
        _phase(stage.phase, where)
        _name(stage.operand, f"{where}: operand")
        rows.append(Row((TAP, *[stage.cell] * bits), stage.phase, stage.operand, _bits(stage.crossed, where)))

    # SPICE reads K2 and k2 as one net
    first = {}
    for number, stage in enumerate(stages):
        earlier = first.setdefault(stage.operand.lower(), number)
        if earlier != number:
            raise ArrayError(f"{name}: operand {stage.operand} of stage {number} is the operand "
                             f"{stages[earlier].operand} of stage {earlier}, as SPICE reads names; "
                             f"stages {earlier} and {number} would share one word")

    last = len(stages) - 1
    renamed = {}
    for bit in range(bits):
        renamed |= {f"S0_A{bit}": f"A{bit}", f"S0_A{bit}_N": f"A{bit}_N",
                    f"S{last}_Y{bit}": f"Y{bit}", f"S{last}_Y{bit}_N": f"Y{bit}_N"}
    instances = _place(name, tuple(rows), renamed)
    ports = []
    for bit in range(bits):
        ports += [Port(f"A{bit}", "input", "data_in", f"R0C{bit + 1}", "A"),
                  Port(f"A{bit}_N", "input", "data_in", f"R0C{bit + 1}", "A_N")]
    for number, stage in enumerate(stages):
        for bit in range(bits):
            ports += [Port(f"{stage.operand}_{bit}", "input", "operand", f"R{number}C{bit + 1}", rail=0),
                      Port(f"{stage.operand}_{bit}_N", "input", "operand", f"R{number}C{bit + 1}", rail=1)]
    for bit in range(bits):
        ports += [Port(f"Y{bit}", "output", "data_out", f"R{last}C{bit + 1}", "Y"),
                  Port(f"Y{bit}_N", "output", "data_out", f"R{last}C{bit + 1}", "Y_N")]
    return Array(name, tuple(rows), instances, tuple(ports) + GLOBAL_PORTS, bits)


def abutment(name, cells):
    """Every cell beside every other in both orders and above every other.

    A column of rows, each the tap and one cell, stacks the cells in an order that holds each ordered pair
    once, and a last row on top holds the same order side by side. Row k is on phase k mod 4.
    """
    if not cells:
        raise ArrayError(f"{name} has no cell")
    cells = tuple(cells)
    for cell in cells:
        _known(cell, name)
    order = [cells[index] for index in de_bruijn(len(cells), 2)]
    order.append(order[0])
    rows = [Row((TAP, cell), number % PHASES) for number, cell in enumerate(order)]
    rows.append(Row((TAP, *order), len(order) % PHASES))
    return Array(name, tuple(rows), _place(name, tuple(rows)), GLOBAL_PORTS)


def arrays():
    """Every array of the library, by name."""
    return {"array_demo": datapath("array_demo", DEMO_STAGES),
            "array_abut": abutment("array_abut", cell_table.names())}


NAMES = ("array_demo", "array_abut")


def get(name):
    if name not in NAMES:
        raise ArrayError(f"no array {name!r}; the arrays are {', '.join(NAMES)}")
    return arrays()[name]


# netlist and Verilog

def _subckt(netlist, cell):
    """The .subckt of cell in an xschem netlist, without xschem's comment lines."""
    if not Path(netlist).is_file():
        raise ArrayError(f"no schematic netlist {netlist} of {cell}")
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        if inside and not line.startswith("**"):
            lines.append(line)
        if inside and words[:1] == [".ends"]:
            break
    if not lines or lines[-1].split()[:1] != [".ends"]:
        raise ArrayError(f"{netlist} holds no whole .subckt {cell}")
    if lines[0].split()[2:] != list(cell_table.entry(cell).ports):
        raise ArrayError(f"{netlist}: the ports of {cell} are not those of the cell table")
    return lines


def spice(array, netlists):
    """The array's SPICE netlist for LVS: the slices' schematics and the array's instances."""
    lines = [f"* {array.name}", f"* Generated by {COMMAND} netlist from the array description and the slices' "
             "schematics; do not edit.", ""]
    for cell in array.cells():
        lines += _subckt(Path(netlists) / f"{cell}.spice", cell) + [""]
    lines.append(f".subckt {array.name} {' '.join(port.name for port in array.ports)}")
    for instance in array.instances:
        nets = [instance.nets[port] for port in cell_table.entry(instance.cell).ports]
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")
    return "\n".join(lines + [".ends", ""])


def verilog(array):
    """The array's structural Verilog of the slice models."""
    ports = [port.name for port in array.ports]
    lines = [f"// Generated by {COMMAND} verilog from the array description; do not edit.",
             "`timescale 1ns/1ps", f"module {array.name} ({', '.join(ports)});", ""]
    for direction in ("input", "output", "inout"):
        names = [port.name for port in array.ports if port.direction == direction]
        if names:
            lines.append(f"\t{direction} {', '.join(names)};")
    internal = array.internal_nets()
    if internal:
        lines += ["", f"\twire {', '.join(internal)};"]
    lines += ["", "\t// Stages"]
    for instance in array.instances:
        ports = cell_table.entry(instance.cell).ports
        connections = ", ".join(f".{port}({instance.nets[port]})" for port in ports)
        lines.append(f"\t{instance.cell} {instance.name} ({connections});")
    return "\n".join(lines + ["", "endmodule", ""])


LEF_DIRECTIONS = {"input": "INPUT", "output": "TRISTATE", "inout": "INOUT"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the views of an array from its description.")
    parser.add_argument("what", choices=("netlist", "verilog", "ports", "directions", "names"))
    parser.add_argument("array", nargs="?", help=f"one of {', '.join(NAMES)}")
    parser.add_argument("--netlists", type=Path, default=Path("build/netlist"), help="the slices' netlists")
    parser.add_argument("--out", type=Path, help="file to write; default: standard output")
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "names":
            text = " ".join(NAMES) + "\n"
        else:
            if arguments.array is None:
                raise ArrayError(f"{arguments.what} needs an array name")
            array = get(arguments.array)
            if arguments.what == "netlist":
                text = spice(array, arguments.netlists)
            elif arguments.what == "verilog":
                text = verilog(array)
            elif arguments.what == "ports":
                text = " ".join(port.name for port in array.ports) + "\n"
            else:
                text = " ".join(f"{port.name}={LEF_DIRECTIONS[port.direction]}" for port in array.ports) + "\n"
    except (ArrayError, cell_table.CellTableError) as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    if arguments.out is None:
        sys.stdout.write(text)
    else:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
