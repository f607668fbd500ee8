"""Cross-checks of the characterised figures of the logic slices against calculations and simulations of our own.

The energy per power-clock cycle of js_ecrl_xor2 is set against the RC circuit of Energy-Efficient Adiabatic
Circuits (Section II), with C summed from the extracted netlist and R taken at every bias from a DC table, and
its three-state output capacitance against the small-signal capacitance of Y with PC low. The delays of
js_ecrl_xor2 and js_pfal_xor2 at one point come from a second transient deck of our own.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import config as configuration
from jouleslice import datafile
from jouleslice import spice
from jouleslice.numeric import finite
from jouleslice.spice import CORNERS

CELL = "js_ecrl_xor2"
PORTS = cell_table.entry(CELL).ports
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the point of the energy check: state A=1 B=0, whose true output is Y
STATE = (1, 0)
OUTPUT = "Y"
TRANSITIONS_NS = (10.0, 25.0)
LOAD_FF = 5.0

EDGE_SHARE = cell_table.characterisation().edge_share
HOLD_EDGES = cell_table.characterisation().hold_edges
SETTLE_NS = cell_table.characterisation().settle_ns

# relative tolerances of the figures
TOLERANCES = {"rise": 0.15, "fall": 0.15, "cycle": 0.15, "slope": 0.20, "output_capacitance": 0.20,
              "delay": 0.10, "transition": 0.10}

# DC table and small-signal runs
DC_STEPS = 120
AC_POINTS = 13
AC_FREQUENCY_HZ = 10e6
# nodes of the slice within this share of the supply of Y at mid swing are charged with it
FOLLOW_SHARE = 0.02

# integration of the RC circuit, in steps per edge and per edge of hold
EDGE_STEPS = 2000
HOLD_STEPS_PER_EDGE = 100

DEVICE_CAPACITANCES = tuple(f"c{x}{y}" for x in "dgsb" for y in "dgsb") + ("cgdol", "cgsol", "cjd", "cjs")
# two-terminal parts of a device: terminals and op variable
EXTRINSIC = (("g", "d", "cgdol"), ("g", "s", "cgsol"), ("d", "b", "cjd"), ("s", "b", "cjs"))

# the delay point
DELAY_CELLS = ("js_ecrl_xor2", "js_pfal_xor2")
DELAY_STATE = (1, 0)
DELAY_PREVIOUS = (1, 1)
DELAY_TRANSITION_NS = 2.5
DELAY_LOAD_FF = 5.0

# The delay deck holds PC high and low longer than the characteriser, and steps the inputs with a short
# linear ramp in the middle of the wait.
DELAY_HOLD_EDGES = 6
DELAY_WAIT_EDGES = 3
DELAY_SETTLE_NS = 2.0
INPUT_RAMP_NS = 0.1
DELAY_STEPS_PER_EDGE = 400

CONFIG = Path("signoff/jouleslice.toml")
DECK = "crosscheck.sp"
DELAY_DECK = "delays.sp"
DC_TABLE = "dc.txt"
TIMEOUT_S = 300

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


class CrosscheckError(Exception):
    pass


# The legal states of the XOR2 slices as (A, B), in the order of the cell table, with their rails and true
# output. Every slice checked here has the ports and states of CELL.
_STATES = {tuple(state.level(name) for name in cell_table.entry(CELL).inputs): state
           for state in cell_table.entry(CELL).states()}
LEGAL_STATES = tuple(_STATES)


def levels(state):
    return dict(_STATES[state].levels)


def true_output(state):
    return _STATES[state].output


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


@dataclass
class Netlist:
    ports: tuple
    devices: list
    capacitors: list = field(default_factory=list)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise CrosscheckError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse_netlist(text, cell=CELL):
    """Ports, MOS devices and capacitors of the cell's .subckt; node names are kept as written."""
    joined = re.sub(r"\n\+", " ", text)
    ports, devices, capacitors = None, [], []
    inside = False
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise CrosscheckError(f"the netlist holds more than one .subckt {cell}")
            ports, inside = tuple(words[2:]), True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = next((word for word in words[1:] if word in MODELS), None)
            if model is None or words.index(model) != 5:
                raise CrosscheckError(f"not a four-terminal {' or '.join(MODELS)} device: {line.strip()}")
            devices.append(Device(words[0], *words[1:5], model))
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise CrosscheckError(f"a capacitor without a value: {line.strip()}")
            capacitors.append((words[1], words[2], spice_number(words[3])))
        elif inside and not keyword.startswith("."):
            raise CrosscheckError(f"an element the cross-check does not model: {line.strip()}")
    if ports is None:
        raise CrosscheckError(f"the netlist holds no .subckt {cell}")
    expected = cell_table.entry(cell).ports if cell in cell_table.names() else PORTS
    if ports != expected:
        raise CrosscheckError(f"the ports of {cell} are '{' '.join(ports)}', expected '{' '.join(expected)}'")
    if not devices:
        raise CrosscheckError(f"the .subckt {cell} holds no device")
    return Netlist(ports, devices, capacitors)


def read_fixture(config, cell=CELL):
    """The SPICE lines that the sign-off configuration places around the cell, empty when it has none."""
    try:
        return configuration.fixture(config, cell)
    except configuration.ConfigError as error:
        raise CrosscheckError(str(error)) from None


def fixture_elements(fixture):
    """Elements of the fixture as (name, nodes, rest); R, C and D take two nodes, X all but its last word."""
    elements = []
    for line in re.sub(r"\n\+", " ", fixture).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind in "rcd" and len(words) >= 4:
            elements.append((words[0], words[1:3], words[3:]))
        elif kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise CrosscheckError(f"a fixture instance without nodes and subcircuit: {line.strip()}")
            elements.append((words[0], positional[:-1],
                             positional[-1:] + [word for word in words[1:] if "=" in word]))
        else:
            raise CrosscheckError(f"a fixture element the cross-check does not model: {line.strip()}")
    return elements


def well_resistance(fixture):
    """The one resistor of the fixture from PC to the well junctions (ohm)."""
    resistors = [element for element in fixture_elements(fixture)
                 if element[0][0].lower() == "r" and "pc" in (node.lower() for node in element[1])]
    if len(resistors) != 1:
        raise CrosscheckError(f"the fixture has {len(resistors)} resistors on PC, not one")
    return spice_number(resistors[0][2][0])


def fixture_copy(fixture):
    """The fixture again on a node of its own (well_pc), so that its capacitance can be measured alone."""
    lines = []
    for name, nodes, rest in fixture_elements(fixture):
        renamed = ["well_pc" if node.lower() == "pc" else node if node.lower() in ("vss", "vbn", "0")
                   else f"{node}_copy" for node in nodes]
        lines.append(" ".join([f"{name}_copy"] + renamed + rest))
    return lines


# the one ngspice run


def instance(device):
    return f"n.x1.{device.name.lower()}.n{device.model}"


def top_node(node, ports):
    """The name ngspice gives a node of the cell instance X1 in the deck."""
    if node in ports:
        return node.lower()
    return f"x1.{node.lower()}"


def header(title, cell, corner, netlist_name, ports):
    """Title, the kit's models of the corner, the cell on nodes named as its ports, and VSS at 0 V."""
    section, supply, temperature = CORNERS[corner]
    return [f"* {cell} {title} at {corner} ({supply:.2f} V, {temperature} C)",
            "",
            f".lib cornerMOSlv.lib {section}",
            f".lib cornerDIO.lib dio_{corner}",
            f".temp {temperature}",
            f".include {netlist_name}",
            "",
            f"X1 {' '.join(port.lower() for port in ports)} {cell}",
            "Vvss vss 0 0"]


def ac_sweep(source, supply, label):
    """Control lines that set a source to AC_POINTS levels from 0 V to the supply and echo the small-signal
    capacitance that it drives at each, on a 'crosscheck: LABEL v=... c=...' line."""
    lines = []
    for k in range(AC_POINTS):
        bias = supply * k / (AC_POINTS - 1)
        lines += [f"alter {source} dc={bias:.6g}",
                  f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
                  f"let cap = -imag(i({source})) / (2 * pi * {AC_FREQUENCY_HZ:g})",
                  f'echo "crosscheck: {label} v={bias:.6g} c=$&cap"']
    return lines


def deck(netlist, corner, netlist_name, fixture=""):
    """Operating point at mid swing, DC table of Y against PC, and output capacitance of Y with PC low.

    The fixture sits on PC as in the characterisation, and a copy of it on well_pc gives its capacitance.
    """
    supply = CORNERS[corner][1]
    middle = supply / 2
    inputs = levels(STATE)
    step = supply / DC_STEPS
    lines = header("cross-check", CELL, corner, netlist_name, PORTS)
    lines += [f"Vpc pc 0 {middle:g}", f"Vy y 0 {middle:g} ac 1", "Vvbn vbn 0 0"]
    lines += [f"V{pin.lower()} {pin.lower()} 0 {level * supply:g}" for pin, level in inputs.items()]
    if fixture.strip():
        lines += ["", "* fixture of the sign-off configuration, and its copy"]
        lines += [line.strip() for line in fixture.strip().splitlines()]
        lines += fixture_copy(fixture) + ["Vwell well_pc 0 0 ac 1"]
    lines += ["", ".control", "set num_threads=1", "",
              "* operating point with PC and Y at mid swing",
              "op",
              "print all"] + device_print_lines(netlist)

    lines += ["", "* current of Y and of PC with both forced",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vy 0 {supply:g} {step:.6g} vpc 0 {supply:g} {step:.6g}",
              f"wrdata {DC_TABLE} v(pc) v(y) i(vy) i(vpc)",
              "", "* small-signal capacitance of Y with PC low, in every legal state",
              "alter vpc dc=0"]
    for state in LEGAL_STATES:
        for pin, level in levels(state).items():
            lines.append(f"alter v{pin.lower()} dc={level * supply:g}")
        lines += ac_sweep("vy", supply, f"cout A={state[0]} B={state[1]}")
    if fixture.strip():
        lines += ["", "* small-signal capacitance of the fixture from PC"]
        lines += ac_sweep("vwell", supply, "well")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


@dataclass
class Run:
    voltages: dict
    device_capacitances: dict
    table: "DcTable"
    output_capacitance: dict
    well_capacitance: list = field(default_factory=list)
    well_ohm: float = 0.0


def device_print_lines(netlist):
    """Control lines that print the op capacitances of every device, for operating_point to read."""
    return ["print " + " ".join(f"@{instance(device)}[{name}]" for name in DEVICE_CAPACITANCES)
            for device in netlist.devices]


def printed_values(log):
    """Every 'name = number' line of an ngspice log, by lower-case name."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def operating_point(netlist, values, nodes=()):
    """The voltage of every device node and of nodes, and the op capacitances of every device as PSP reports
    them, from the printed values of an operating point."""
    voltages = {}
    for node in {node for device in netlist.devices for node in device.terminals().values()} | set(nodes):
        key = top_node(node, netlist.ports)
        if key == "0":
            voltages[node] = 0.0
        elif key in values:
            voltages[node] = values[key]
        else:
            raise CrosscheckError(f"ngspice printed no operating point of node {node}")

    capacitances = {}
    for device in netlist.devices:
        found = {}
        for name in DEVICE_CAPACITANCES:
            key = f"@{instance(device)}[{name}]"
            if key not in values or not math.isfinite(values[key]):
                raise CrosscheckError(f"ngspice printed no {name} of {device.name}")
            found[name] = values[key]
        capacitances[device.name] = found
    return voltages, capacitances


def parse_log(log, netlist, supply, fixture=False):
    """Node voltages, device capacitances, and the small-signal capacitances of Y and of the fixture."""
    voltages, capacitances = operating_point(netlist, printed_values(log), PORTS)

    output, well = {}, []
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["crosscheck:"] or len(words) < 2 or words[1] not in ("cout", "well"):
            continue
        fields = dict(word.partition("=")[::2] for word in words[2:])
        try:
            point = (float(fields["v"]), float(fields["c"]))
            if words[1] == "cout":
                output.setdefault((int(fields["A"]), int(fields["B"])), []).append(point)
            else:
                well.append(point)
        except (KeyError, ValueError):
            raise CrosscheckError(f"a garbled capacitance line: {line.strip()!r}") from None
    for state in LEGAL_STATES:
        points = output.get(state, [])
        if len(points) != AC_POINTS:
            raise CrosscheckError(f"{len(points)} capacitances of Y at A={state[0]} B={state[1]}, "
                                  f"not {AC_POINTS}")
    if len(well) != (AC_POINTS if fixture else 0):
        raise CrosscheckError(f"{len(well)} capacitances of the fixture, not {AC_POINTS if fixture else 0}")
    return voltages, capacitances, output, well


class DcTable:
    """Currents into Y from the slice and out of the PC source, on a square grid of V(PC) and V(Y)."""

    def __init__(self, step, output_currents, supply_currents):
        self.step = step
        self.size = len(output_currents)
        self.output_currents = output_currents
        self.supply_currents = supply_currents

    @classmethod
    def parse(cls, text, supply):
        rows = []
        for line in text.splitlines()[1:]:
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words[1:5]])
            except ValueError:
                raise CrosscheckError(f"a garbled line of the DC table: {line.strip()!r}") from None
        size = DC_STEPS + 1
        if len(rows) != size * size or any(len(row) != 4 for row in rows):
            raise CrosscheckError(f"the DC table has {len(rows)} rows, not {size * size}")
        step = supply / DC_STEPS
        output, drawn = [], []
        for i in range(size):
            block = rows[i * size:(i + 1) * size]
            for j, (pc, y, _, _) in enumerate(block):
                if abs(pc - i * step) > 1e-6 or abs(y - j * step) > 1e-6:
                    raise CrosscheckError(f"the DC table is out of order at V(PC) = {pc:g} V, V(Y) = {y:g} V")
            # a source's current counts into its positive node, so Y takes i(vy) and PC gives -i(vpc)
            output.append([row[2] for row in block])
            drawn.append([-row[3] for row in block])
        return cls(step, output, drawn)

    def _lookup(self, table, pc, y):
        top = self.size - 1
        u = min(max(pc / self.step, 0.0), top - 1e-9)
        v = min(max(y / self.step, 0.0), top - 1e-9)
        i, j = int(u), int(v)
        du, dv = u - i, v - j
        return ((1 - du) * (1 - dv) * table[i][j] + du * (1 - dv) * table[i + 1][j]
                + (1 - du) * dv * table[i][j + 1] + du * dv * table[i + 1][j + 1])

    def output(self, pc, y):
        return self._lookup(self.output_currents, pc, y)

    def drawn(self, pc, y):
        return self._lookup(self.supply_currents, pc, y)

    def resistance(self, supply):
        """On-resistance of the charging path with PC at the supply and Y one step below it."""
        top = self.size - 1
        current = self.output_currents[top][top - 1]
        if current <= 0:
            raise CrosscheckError("no current into Y with PC high, so the charging path is open")
        return self.step / current


def run_deck(netlist_path, cell, folder, name, write):
    """ngspice on the deck that write(netlist, netlist file name) gives, in a fresh run folder beside a copy of
    the netlist; returns the parsed netlist, the folder and the log, or fails on any ngspice error."""
    text = netlist_path.read_text()
    netlist = parse_netlist(text, cell)
    folder = spice.run_folder(folder)
    (folder / f"{cell}.spice").write_text(text)
    (folder / name).write_text(write(netlist, f"{cell}.spice"))
    result = spice.run(name, folder, TIMEOUT_S)
    errors = spice.error_lines(result.log)
    if result.returncode != 0 or errors:
        raise CrosscheckError(f"ngspice failed in {folder}: " + ("; ".join(errors[:3]) or
                                                                f"status {result.returncode}"))
    return netlist, folder, result.log


def run_simulation(netlist_path, corner, folder, fixture=""):
    supply = CORNERS[corner][1]
    well_ohm = well_resistance(fixture) if fixture.strip() else 0.0
    netlist, folder, log = run_deck(netlist_path, CELL, folder, DECK,
                                    lambda netlist, name: deck(netlist, corner, name, fixture))
    voltages, capacitances, output, well = parse_log(log, netlist, supply, bool(fixture.strip()))
    table_path = folder / DC_TABLE
    if not table_path.is_file():
        raise CrosscheckError(f"ngspice wrote no {table_path}")
    table = DcTable.parse(table_path.read_text(), supply)
    return netlist, Run(voltages, capacitances, table, output, well, well_ohm)


# hand calculation

def output_net(netlist, voltages, supply):
    """Y and the nodes of the slice that follow it at mid swing (an inner node of the tree behind an on device)."""
    middle = voltages[OUTPUT]
    inner = {node for device in netlist.devices for node in device.terminals().values()} - set(netlist.ports)
    return {OUTPUT} | {node for node in inner if abs(voltages[node] - middle) <= FOLLOW_SHARE * supply}


def external_capacitances(device, values, voltages):
    """The op capacitances of a device on its terminals as the netlist names them.

    PSP reports them in its own orientation, whose drain is the higher terminal of an NMOS and the lower one
    of a PMOS, so d and s trade places when the device sits the other way round.
    """
    drain, source = voltages[device.drain], voltages[device.source]
    if not (drain < source if device.model == "sg13_lv_nmos" else drain > source):
        return values
    swap = {"d": "s", "s": "d", "g": "g", "b": "b"}
    swapped = {f"c{x}{y}": values[f"c{swap[x]}{swap[y]}"] for x in "dgsb" for y in "dgsb"}
    swapped.update(cgdol=values["cgsol"], cgsol=values["cgdol"], cjd=values["cjs"], cjs=values["cjd"])
    return swapped


def net_capacitance(netlist, device_capacitances, net, moving):
    """Wiring and device capacitance of net (F), when every node of moving, which holds net, moves with it.

    A capacitor counts when one end is in net and the other does not move. A device counts with the charge
    that its terminals in net take when all its moving terminals move together, and with its overlap and
    junction capacitances that join net to a node that does not move.
    """
    wiring = sum(value for first, second, value in netlist.capacitors
                 if (first in net and second not in moving) or (second in net and first not in moving))
    devices = 0.0
    for device in netlist.devices:
        terminals = device.terminals()
        values = device_capacitances[device.name]
        for x in "dgsb":
            if terminals[x] not in net:
                continue
            # off-diagonal op variables are minus the derivatives of the charges
            devices += values[f"c{x}{x}"] - sum(values[f"c{x}{y}"] for y in "dgsb"
                                                 if y != x and terminals[y] in moving)
        for first, second, name in EXTRINSIC:
            a, b = terminals[first], terminals[second]
            if (a in net and b not in moving) or (b in net and a not in moving):
                devices += values[name]
    return wiring, devices


def edge_voltage(share, supply):
    return supply * 0.5 * (1 - math.cos(math.pi * share))


def cycle_energy(table, output_c, supply_c, supply, transition_ns):
    """Energy drawn from PC in the rising half (rise and hold) and in the falling half of one cycle (J).

    Y is the capacitor output_c, charged by the slice's current from the DC table in backward Euler steps from
    0 V, where the tree of the previous state left it. supply_c is charged by PC directly. The wait after the
    fall draws nothing, because PC is then at 0 V.
    """
    edge = transition_ns / EDGE_SHARE * 1e-9
    hold = HOLD_EDGES * edge + SETTLE_NS * 1e-9
    phases = (("rise", edge, EDGE_STEPS, lambda share: edge_voltage(share, supply)),
              ("rise", hold, HOLD_STEPS_PER_EDGE * HOLD_EDGES, lambda share: supply),
              ("fall", edge, EDGE_STEPS, lambda share: supply - edge_voltage(share, supply)))
    energy = {"rise": 0.0, "fall": 0.0}
    y, pc, power = 0.0, 0.0, 0.0
    for half, duration, steps, shape in phases:
        h = duration / steps
        for k in range(1, steps + 1):
            pc_next = shape(k / steps)
            y_next = y
            for _ in range(50):
                residual = output_c * (y_next - y) / h - table.output(pc_next, y_next)
                derivative = output_c / h - (table.output(pc_next, y_next + 1e-4)
                                             - table.output(pc_next, y_next - 1e-4)) / 2e-4
                change = residual / derivative
                y_next -= change
                if abs(change) < 1e-9:
                    break
            else:
                raise CrosscheckError("the RC circuit did not converge")
            power_next = pc_next * table.drawn(pc_next, y_next)
            energy[half] += 0.5 * (power + power_next) * h + supply_c * (pc_next ** 2 - pc ** 2) / 2
            y, pc, power = y_next, pc_next, power_next
    return energy["rise"], energy["fall"]


def equation_one(resistance, capacitance, supply, ramp_s):
    """Switching energy per cycle of Energy-Efficient Adiabatic Circuits, equation 1 (J)."""
    return 2 * resistance * capacitance / ramp_s * capacitance * supply ** 2


def raised_cosine_loss(resistance, capacitance, supply, edge_s):
    """Loss of one raised-cosine edge into R and C for edge_s >> RC (J).

    Equation 1 counts two linear ramps of t_r, and a raised cosine of the same duration has a mean square
    slope pi^2/8 times that of the ramp.
    """
    return equation_one(resistance, capacitance, supply, edge_s) / 2 * math.pi ** 2 / 8


def stored_energy(points):
    """Energy taken by a capacitance given at bias points when it is charged from 0 V to the last point (J)."""
    points = sorted(points)
    return sum((v1 - v0) * (v0 * c0 + v1 * c1) / 2 for (v0, c0), (v1, c1) in zip(points, points[1:]))


def slope(energies):
    """Slope of cycle energy against 1/T between the two transition times (fJ ns), from {T: fJ}."""
    short, long = sorted(energies)
    return (energies[short] - energies[long]) / (1 / short - 1 / long)


def mean_capacitance(points, supply):
    """Charge over swing of a capacitance given at bias points from 0 to the supply (trapezoids)."""
    points = sorted(points)
    if points[0][0] > 1e-9 or abs(points[-1][0] - supply) > 1e-6:
        raise CrosscheckError("the capacitance of Y is not given from 0 V to the supply")
    charge = sum((v1 - v0) * (c0 + c1) / 2 for (v0, c0), (v1, c1) in zip(points, points[1:]))
    return charge / supply


@dataclass
class Hand:
    """Hand figures: energies in fJ by transition time, output capacitance in fF by state.

    The other fields are the parts of the calculation, for the report: capacitances in fF, R in ohm.
    """
    rise: dict
    fall: dict
    cycle: dict
    slope: float
    output_capacitance: dict
    wiring_ff: float = 0.0
    devices_ff: float = 0.0
    output_c_ff: float = 0.0
    supply_c_ff: float = 0.0
    resistance: float = 0.0
    equation_one: dict = field(default_factory=dict)
    net: tuple = ()
    well_c_ff: float = 0.0
    well_ohm: float = 0.0
    well_stored_fj: float = 0.0


def hand_calculation(netlist, run, corner):
    supply = CORNERS[corner][1]
    net = output_net(netlist, run.voltages, supply)
    moving = net | {"PC"}
    capacitances = {device.name: external_capacitances(device, run.device_capacitances[device.name], run.voltages)
                    for device in netlist.devices}
    wiring, devices = net_capacitance(netlist, capacitances, net, moving)
    supply_wiring, supply_devices = net_capacitance(netlist, capacitances, {"PC"}, moving)
    output_c = LOAD_FF * 1e-15 + wiring + devices
    supply_c = supply_wiring + supply_devices
    resistance = run.table.resistance(supply)

    # the fixture's well junctions are charged from PC through the well resistance
    well_c = mean_capacitance(run.well_capacitance, supply) if run.well_capacitance else 0.0
    well_stored = stored_energy(run.well_capacitance) if run.well_capacitance else 0.0

    rise, fall, cycle, reference = {}, {}, {}, {}
    for transition in TRANSITIONS_NS:
        edge = transition / EDGE_SHARE * 1e-9
        well_loss = raised_cosine_loss(run.well_ohm, well_c, supply, edge)
        up, down = cycle_energy(run.table, output_c, supply_c, supply, transition)
        up, down = up + well_stored + well_loss, down - well_stored + well_loss
        rise[transition], fall[transition], cycle[transition] = up * 1e15, down * 1e15, (up + down) * 1e15
        reference[transition] = equation_one(resistance, output_c, supply, edge) * 1e15
    output = {state: mean_capacitance(points, supply) * 1e15 for state, points in run.output_capacitance.items()}
    return Hand(rise, fall, cycle, slope(cycle), output, wiring_ff=wiring * 1e15, devices_ff=devices * 1e15,
                output_c_ff=output_c * 1e15, supply_c_ff=supply_c * 1e15, resistance=resistance,
                equation_one=reference, net=tuple(sorted(net)), well_c_ff=well_c * 1e15, well_ohm=run.well_ohm,
                well_stored_fj=well_stored * 1e15)


# characterised figures

class DataFile:
    """The figures of a characterisation data file of one cell and corner, read by jouleslice.datafile.

    item and number take a value out of it or fail with a message that names the file.
    """

    def __init__(self, path, cell, corner):
        self.path = path
        try:
            self.data = datafile.read(path, cell, corner)
        except datafile.DataFileError as error:
            raise CrosscheckError(str(error)) from None

    def item(self, container, key, kind, where):
        if not isinstance(container, dict) or key not in container:
            raise CrosscheckError(f"{self.path}: no {where}")
        if not isinstance(container[key], kind):
            raise CrosscheckError(f"{self.path}: {where} is not a {kind.__name__}")
        return container[key]

    def number(self, value, where):
        if not finite(value):
            raise CrosscheckError(f"{self.path}: {where} is not a number: {value!r}")
        return float(value)

    def grid(self):
        transitions = [self.number(value, "a transition_ns")
                       for value in self.item(self.data, "transition_ns", list, "transition_ns")]
        loads = [self.number(value, "a load_ff") for value in self.item(self.data, "load_ff", list, "load_ff")]
        return transitions, loads

    def place(self, transition, load):
        """Row and column of a grid point, which the file must hold once."""
        transitions, loads = self.grid()
        rows = [i for i, value in enumerate(transitions) if math.isclose(value, transition, rel_tol=1e-9)]
        if len(rows) != 1:
            raise CrosscheckError(f"{self.path}: transition_ns holds {transition:g} ns {len(rows)} times, not once")
        columns = [j for j, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-9)]
        if len(columns) != 1:
            raise CrosscheckError(f"{self.path}: load_ff holds {load:g} fF {len(columns)} times, not once")
        return rows[0], columns[0]

    def entry(self, key, state, output):
        """The one entry of a list (enable, disable or energy) for a state, which must be on output."""
        name = f"{key} entry for A={state[0]} B={state[1]}"
        entries = [entry for entry in self.item(self.data, key, list, key)
                   if isinstance(entry, dict) and entry.get("when") == levels(state)]
        if len(entries) != 1:
            raise CrosscheckError(f"{self.path}: {len(entries)} {name}s, not one")
        if entries[0].get("output") != output:
            raise CrosscheckError(f"{self.path}: the {name} has output {entries[0].get('output')!r}, not {output}")
        return entries[0], name

    def matrix(self, entry, key, name):
        transitions, loads = self.grid()
        matrix = self.item(entry, key, list, f"{key} in the {name}")
        if len(matrix) != len(transitions) or any(not isinstance(row, list) or len(row) != len(loads)
                                                 for row in matrix):
            raise CrosscheckError(f"{self.path}: {key} in the {name} is not {len(transitions)} by {len(loads)}")
        return matrix


def read_characterised(path, corner):
    """Energies of the checked point and the output capacitance of Y from a characterisation data file.

    Energies are {"rise", "fall", "cycle": {T: fJ}}, and "output_capacitance" is in fF. They come from the
    "energy" list of the held-input bench, whose circuit the hand calculation models, and not from the
    "pipeline_energy" list that the Liberty takes.
    """
    file = DataFile(path, CELL, corner)
    rows = [file.place(transition, LOAD_FF)[0] for transition in TRANSITIONS_NS]
    column = file.place(TRANSITIONS_NS[0], LOAD_FF)[1]
    entry, name = file.entry("energy", STATE, OUTPUT)

    figures = {}
    for key in ("rise", "fall", "cycle"):
        matrix = file.matrix(entry, f"{key}_fj", name)
        figures[key] = {transition: file.number(matrix[i][column], f"{key}_fj at {transition:g} ns and "
                                                                   f"{LOAD_FF:g} fF")
                        for transition, i in zip(TRANSITIONS_NS, rows)}
    for transition in TRANSITIONS_NS:
        rise, fall, cycle = (figures[key][transition] for key in ("rise", "fall", "cycle"))
        if abs(rise + fall - cycle) > 1e-4 * (abs(rise) + abs(fall)) + 1e-6:
            raise CrosscheckError(f"{path}: at {transition:g} ns the cycle energy {cycle:g} fJ is not the rise "
                                  f"{rise:g} fJ plus the fall {fall:g} fJ")
    capacitances = file.item(file.data, "output_capacitance_ff", dict, "output_capacitance_ff")
    if OUTPUT not in capacitances:
        raise CrosscheckError(f"{path}: no output_capacitance_ff of {OUTPUT}")
    figures["output_capacitance"] = file.number(capacitances[OUTPUT], f"output_capacitance_ff of {OUTPUT}")
    return figures


# comparison

@dataclass(frozen=True)
class Row:
    figure: str
    unit: str
    hand: str
    characterised: float
    ratio: float
    tolerance: float
    passed: bool


def within(value, reference, tolerance):
    return reference != 0 and abs(value / reference - 1) <= tolerance


def compare(hand, characterised, tolerances=TOLERANCES):
    rows = []
    for key, label in (("rise", "rising half"), ("fall", "falling half"), ("cycle", "cycle")):
        for transition in TRANSITIONS_NS:
            reference, value = getattr(hand, key)[transition], characterised[key][transition]
            rows.append(Row(f"energy, {label}, {transition:g} ns", "fJ", f"{reference:.3f}", value,
                            value / reference, tolerances[key], within(value, reference, tolerances[key])))
    short, long = sorted(TRANSITIONS_NS)
    value = slope(characterised["cycle"])
    rows.append(Row(f"slope of cycle energy against 1/T, {short:g} to {long:g} ns", "fJ ns",
                    f"{hand.slope:.3f}", value, value / hand.slope, tolerances["slope"],
                    within(value, hand.slope, tolerances["slope"])))

    # the characteriser may keep any legal state, so the figure must lie in the band of all of them
    least, greatest = min(hand.output_capacitance.values()), max(hand.output_capacitance.values())
    value, tolerance = characterised["output_capacitance"], tolerances["output_capacitance"]
    ratio = value / least if value < least else value / greatest if value > greatest else 1.0
    rows.append(Row(f"output capacitance of {OUTPUT}, PC low", "fF", f"{least:.3f} to {greatest:.3f}", value,
                    ratio, tolerance, least * (1 - tolerance) <= value <= greatest * (1 + tolerance)))
    return rows


def report(rows, hand, corner):
    _, supply, temperature = CORNERS[corner]
    lines = [f"{CELL} at {corner} ({supply:.2f} V, {temperature} C), A={STATE[0]} B={STATE[1]}, "
             f"output {OUTPUT}, load {LOAD_FF:g} fF",
             f"  C of {OUTPUT}: {hand.output_c_ff:.3f} fF = load {LOAD_FF:g} + wiring {hand.wiring_ff:.3f} "
             f"+ devices {hand.devices_ff:.3f} (net {', '.join(hand.net)}); PC directly {hand.supply_c_ff:.3f} fF",
             f"  R on with PC high: {hand.resistance / 1e3:.2f} kohm; equation 1 with it: " +
             ", ".join(f"{value:.4f} fJ at {transition:g} ns" for transition, value in hand.equation_one.items()),
             f"  fixture on PC: {hand.well_c_ff:.3f} fF mean through {hand.well_ohm:.1f} ohm, "
             f"storing {hand.well_stored_fj:.3f} fJ at the supply",
             "  output capacitance of Y with PC low: " +
             ", ".join(f"A={state[0]} B={state[1]} {value:.3f} fF"
                       for state, value in sorted(hand.output_capacitance.items())),
             ""]
    return "\n".join(lines + table(rows))


# delays from a second simulation


def delay_times(corner):
    """Edge, hold, wait and period of the delay deck's power-clock, in s."""
    edge = DELAY_TRANSITION_NS / EDGE_SHARE * 1e-9
    hold = DELAY_HOLD_EDGES * edge + DELAY_SETTLE_NS * 1e-9
    wait = DELAY_WAIT_EDGES * edge + DELAY_SETTLE_NS * 1e-9
    return edge, hold, wait, 2 * edge + hold + wait


def delay_deck(netlist, cell, corner, netlist_name):
    """Two power-clock cycles, the second of which is measured.

    PC is a B-source that draws raised-cosine edges from the time itself. Each input source is a PWL that
    steps from the state before DELAY_STATE to it while PC is low.
    """
    section, supply, temperature = CORNERS[corner]
    edge, hold, wait, period = delay_times(corner)
    half = supply / 2
    output = true_output(DELAY_STATE).lower()
    change = 2 * edge + hold + wait / 2
    ramp = INPUT_RAMP_NS * 1e-9

    phase = "(time-per*floor(time/per))"
    shape = (f"{phase} < te ? 0.5*(1-cos(pi*{phase}/te)) : {phase} < te+th ? 1 : "
             f"{phase} < 2*te+th ? 0.5*(1+cos(pi*({phase}-te-th)/te)) : 0")
    lines = [f"* {cell} delays cross-check at {corner} ({supply:.2f} V, {temperature} C)",
             "",
             f".lib cornerMOSlv.lib {section}",
             f".temp {temperature}",
             ".options method=gear reltol=1e-5",
             f".param vdd={supply:g} te={edge:.6e} th={hold:.6e} per={period:.6e}",
             f".include {netlist_name}",
             "",
             f"X1 {' '.join(port.lower() for port in netlist.ports)} {cell}",
             "Vvss vss 0 0",
             "Vvbn vbn 0 0",
             f"Bpc pc 0 v = vdd * ({shape})"]
    before, after = levels(DELAY_PREVIOUS), levels(DELAY_STATE)
    for pin in before:
        first, second = before[pin] * supply, after[pin] * supply
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 {first:g} {change:.6e} {first:g} "
                     f"{change + ramp:.6e} {second:g})")
    lines += [f"Cload_y y 0 {DELAY_LOAD_FF:g}f", f"Cload_y_n y_n 0 {DELAY_LOAD_FF:g}f"]

    # the second cycle evaluates DELAY_STATE
    lines += ["",
              f".meas tran pc_rise when v(pc)={half:g} rise=2",
              f".meas tran out_rise when v({output})={half:g} rise=1 td={period:.6e}",
              f".meas tran out_low when v({output})={0.1 * supply:g} rise=1 td={period:.6e}",
              f".meas tran out_high when v({output})={0.9 * supply:g} rise=1 td={period:.6e}",
              f".meas tran pc_fall when v(pc)={half:g} fall=2",
              f".meas tran out_fall when v({output})={half:g} fall=1 td={period + edge + hold:.6e}",
              ".meas tran enable_delay param='out_rise-pc_rise'",
              ".meas tran rise_transition param='out_high-out_low'",
              ".meas tran disable_delay param='out_fall-pc_fall'"]

    step = edge / DELAY_STEPS_PER_EDGE
    lines += ["", ".control", "set num_threads=1",
              "", "* two cycles, the first with the state before",
              'echo "crosscheck: delay"',
              f"tran {step:.4e} {2 * period:.6e} 0 {step:.4e}",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


DELAY_MEASURES = {"enable": "enable_delay", "transition": "rise_transition", "disable": "disable_delay"}


def parse_delays(log):
    """Enable delay, rise transition and disable delay (ns) from the .meas lines after the delay marker."""
    measured = None
    for line in log.splitlines():
        if line.strip() == "crosscheck: delay":
            measured = {}
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if measured is not None and match:
            try:
                measured[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    if measured is None:
        raise CrosscheckError("ngspice ran no transient for the delays")
    delays = {}
    for key, name in DELAY_MEASURES.items():
        if name not in measured or not math.isfinite(measured[name]):
            failed = [line.strip() for line in log.splitlines() if "failed" in line or "out of interval" in line]
            raise CrosscheckError(f"ngspice measured no {name}" + (": " + "; ".join(failed[:3]) if failed else ""))
        delays[key] = measured[name] * 1e9
    return delays


def run_delays(netlist_path, cell, corner, folder):
    _, _, log = run_deck(netlist_path, cell, folder, DELAY_DECK,
                         lambda netlist, name: delay_deck(netlist, cell, corner, name))
    return parse_delays(log)


def read_delays(path, cell, corner):
    """Enable delay, rise transition and disable delay of the checked point, in ns."""
    file = DataFile(path, cell, corner)
    row, column = file.place(DELAY_TRANSITION_NS, DELAY_LOAD_FF)
    output = true_output(DELAY_STATE)
    figures = {}
    for key, group, field_name in (("enable", "enable", "delay_ns"), ("transition", "enable", "transition_ns"),
                                   ("disable", "disable", "delay_ns")):
        entry, name = file.entry(group, DELAY_STATE, output)
        matrix = file.matrix(entry, field_name, name)
        figures[key] = file.number(matrix[row][column], f"{field_name} in the {name} at "
                                                        f"{DELAY_TRANSITION_NS:g} ns and {DELAY_LOAD_FF:g} fF")
    return figures


DELAY_LABELS = {"enable": "enable delay", "transition": "rise transition", "disable": "disable delay"}


def compare_delays(cell, simulated, characterised, tolerances=TOLERANCES):
    rows = []
    for key, label in DELAY_LABELS.items():
        reference, value = simulated[key], characterised[key]
        tolerance = tolerances["transition" if key == "transition" else "delay"]
        rows.append(Row(f"{cell} {label}, A={DELAY_STATE[0]} B={DELAY_STATE[1]}", "ns", f"{reference:.4f}",
                        value, value / reference, tolerance, within(value, reference, tolerance)))
    return rows


def table(rows, reference="Hand"):
    header = ("Figure", "Unit", reference, "Characterised", "Ratio", "Tolerance", "Result")
    cells = [header] + [(row.figure, row.unit, row.hand, f"{row.characterised:.6g}", f"{row.ratio:.3f}",
                         f"{100 * row.tolerance:.0f}%", "pass" if row.passed else "FAIL") for row in rows]
    widths = [max(len(cell[column]) for cell in cells) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(cell, widths)).rstrip() for cell in cells]


def delay_report(rows, corner):
    _, supply, temperature = CORNERS[corner]
    lines = [f"delays at {corner} ({supply:.2f} V, {temperature} C) from a second simulation, "
             f"A={DELAY_STATE[0]} B={DELAY_STATE[1]} after A={DELAY_PREVIOUS[0]} B={DELAY_PREVIOUS[1]}, "
             f"output {true_output(DELAY_STATE)}, PC transition {DELAY_TRANSITION_NS:g} ns, "
             f"load {DELAY_LOAD_FF:g} fF", ""]
    return "\n".join(lines + table(rows, "Second run"))


def energy_check(arguments):
    """Rows and report of the energy and output capacitance of CELL."""
    characterised = read_characterised(datafile.path_of(arguments.char, CELL, arguments.corner), arguments.corner)
    netlist_path = arguments.extracted / f"{CELL}.spice"
    if not netlist_path.is_file():
        raise CrosscheckError(f"no extracted netlist {netlist_path}")
    fixture = read_fixture(arguments.config)
    netlist, run = run_simulation(netlist_path, arguments.corner, arguments.out / arguments.corner / "energy",
                                  fixture)
    hand = hand_calculation(netlist, run, arguments.corner)
    rows = compare(hand, characterised)
    return rows, report(rows, hand, arguments.corner)


def delay_check(cell, arguments):
    """The delay rows of a cell against the second simulation."""
    corner = arguments.corner
    characterised = read_delays(datafile.path_of(arguments.char, cell, corner), cell, corner)
    netlist_path = arguments.extracted / f"{cell}.spice"
    if not netlist_path.is_file():
        raise CrosscheckError(f"no extracted netlist {netlist_path}")
    simulated = run_delays(netlist_path, cell, corner, arguments.out / corner / cell)
    return compare_delays(cell, simulated, characterised)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.crosscheck",
                                     description=f"Cross-check the characterised energy and output capacitance "
                                                 f"of {CELL} and the delays of {' and '.join(DELAY_CELLS)}.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--char", type=Path, default=Path("build/char"),
                        help="folder of the characterisation data files, CORNER/CELL.json")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="sign-off configuration whose fixtures the characterisation used")
    parser.add_argument("--out", type=Path, default=Path("build/crosscheck"))
    arguments = parser.parse_args(argv)

    reports, rows, errors = [], [], []
    try:
        energy_rows, text = energy_check(arguments)
        rows += energy_rows
        reports.append(text)
    except (CrosscheckError, spice.SpiceError) as error:
        errors.append(str(error))

    delay_rows = []
    for cell in DELAY_CELLS:
        try:
            delay_rows += delay_check(cell, arguments)
        except (CrosscheckError, spice.SpiceError) as error:
            errors.append(f"{cell}: {error}")
    if delay_rows:
        rows += delay_rows
        reports.append(delay_report(delay_rows, arguments.corner))

    print("\n\n".join(reports))
    for error in errors:
        print(f"crosscheck: {error}", file=sys.stderr)
    failed = [row for row in rows if not row.passed]
    for row in failed:
        print(f"crosscheck: {row.figure} is {row.characterised:.6g} {row.unit} against {row.hand} {row.unit}, "
              f"a ratio of {row.ratio:.3f}, outside {100 * row.tolerance:.0f}%", file=sys.stderr)
    if failed:
        print(f"crosscheck: {len(failed)} of {len(rows)} figures outside their tolerance", file=sys.stderr)
    if errors:
        print(f"crosscheck: {len(errors)} check{'s' * (len(errors) != 1)} could not run", file=sys.stderr)
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main())
