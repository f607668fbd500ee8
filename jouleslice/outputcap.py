"""The three-state output capacitance of the logic slices, held against the extracted output net.

The characteriser measures an output small-signal with PC low. Here each characterised figure must lie
between half and twice the capacitance of its net in the extracted netlist: the extracted capacitors on the
net and the capacitances of the device terminals on it, at the operating point with every pin at 0 V. One
PFAL output is also measured again by a transient of our own, a triangle of the small swing whose rising and
falling halves draw the same conduction and opposite charge.
"""

import argparse
import math
import sys
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import benchnetlist as bench
from jouleslice import characterise
from jouleslice import crosscheck
from jouleslice import datafile
from jouleslice import spice
from jouleslice.numeric import finite
from jouleslice.spice import CORNERS

LOW_RATIO, HIGH_RATIO = 0.5, 2.0

# the second simulation
CHECK_CELL = "js_pfal_xor2"
CHECK_CORNER = "tt"
CHECK_OUTPUT = "Y"
RAMP_NS = 0.2
START_NS = 1.0
STEPS_PER_RAMP = 400
TOLERANCE = 0.10

OP_DECK = "net.sp"
TRIANGLE_DECK = "triangle.sp"
TIMEOUT_S = 120


class OutputCapError(Exception):
    pass


def op_deck(cell, corner, netlist, netlist_name, fixture=""):
    """Every pin at 0 V, and the op capacitances of every device printed."""
    described = cell_table.entry(cell)
    lines = crosscheck.header("output-net capacitance", cell, corner, netlist_name, described.ports)
    lines += [f"V{port.lower()} {port.lower()} 0 0" for port in described.ports if port != bench.GROUND]
    if fixture.strip():
        lines += ["", "* fixture of the sign-off configuration"] + fixture.strip().splitlines()
    lines += ["", ".control", "set num_threads=1", "op", "print all"] + crosscheck.device_print_lines(netlist)
    return "\n".join(lines + [".endc", "", ".end", ""])


def device_capacitances(netlist, log):
    """The op capacitances of every device in a log, re-oriented to the netlist's terminals."""
    try:
        voltages, found = crosscheck.operating_point(netlist, crosscheck.printed_values(log))
    except crosscheck.CrosscheckError as error:
        raise OutputCapError(str(error)) from None
    return {device.name: crosscheck.external_capacitances(device, found[device.name], voltages)
            for device in netlist.devices}


def net_ff(netlist, capacitances, pin):
    """Capacitance of the net of pin alone (fF): its extracted capacitors and its device terminals."""
    wiring, devices = crosscheck.net_capacitance(netlist, capacitances, {pin}, {pin})
    return (wiring + devices) * 1e15


def extracted_nets(cell, corner, folder, extracted=Path("build/extracted"), config=characterise.CONFIG):
    """{output: fF} of a cell at a corner, from one operating point."""
    fixture = characterise.read_fixture(Path(config), cell)
    try:
        netlist, _, log = crosscheck.run_deck(Path(extracted) / f"{cell}.spice", cell, folder, OP_DECK,
                                              lambda netlist, name: op_deck(cell, corner, netlist, name, fixture))
    except crosscheck.CrosscheckError as error:
        raise OutputCapError(f"{cell} {corner}: {error}") from None
    capacitances = device_capacitances(netlist, log)
    return {pin: net_ff(netlist, capacitances, pin) for pin in cell_table.entry(cell).outputs}


def characterised(path, cell, corner):
    """{output: fF} of a data file, which must be of cell at corner and give every output."""
    try:
        data = datafile.read(path, cell, corner)
    except datafile.DataFileError as error:
        raise OutputCapError(str(error)) from None
    found = data.get("output_capacitance_ff")
    outputs = cell_table.entry(cell).outputs
    if not isinstance(found, dict) or set(found) != set(outputs):
        raise OutputCapError(f"{path} gives no output capacitance of each of {', '.join(outputs)}")
    values = {}
    for pin in outputs:
        value = found[pin]
        if not finite(value) or value <= 0:
            raise OutputCapError(f"{path}: the output capacitance of {pin} is {value!r}")
        values[pin] = float(value)
    return values


def within_bound(value_ff, net_value_ff):
    """Whether a characterised figure lies within LOW_RATIO to HIGH_RATIO times its net."""
    if not net_value_ff > 0:
        raise OutputCapError(f"an extracted net of {net_value_ff!r} fF")
    return LOW_RATIO <= value_ff / net_value_ff <= HIGH_RATIO


def bound_rows(cells, corners, char=Path("build/char"), out=Path("build/char/outputcap"),
               extracted=Path("build/extracted"), config=characterise.CONFIG):
    """Rows (cell, corner, pin, characterised fF, net fF, inside) of every output."""
    rows = []
    for corner in corners:
        for cell in cells:
            values = characterised(datafile.path_of(char, cell, corner), cell, corner)
            nets = extracted_nets(cell, corner, Path(out) / corner / cell, extracted, config)
            for pin in cell_table.entry(cell).outputs:
                rows.append((cell, corner, pin, values[pin], nets[pin], within_bound(values[pin], nets[pin])))
    return rows


# second simulation

def triangle_deck(cell, corner, output, netlist_name, fixture=""):
    """The output driven by a triangle from 0 V to the small swing and back, with PC low; the other output
    is free. Each legal state is one run, and each writes a 'tri' line with the charge of either half."""
    described = cell_table.entry(cell)
    supply = CORNERS[corner][1]
    swing = bench.SMALL_SWING * supply
    start, ramp = START_NS * 1e-9, RAMP_NS * 1e-9
    other = described.complement(output)
    lines = crosscheck.header("output capacitance by triangle", cell, corner, netlist_name, described.ports)
    for port in described.ports:
        if port in (bench.GROUND, output, other):
            continue
        lines.append(f"V{port.lower()} {port.lower()} 0 0")
    lines += [f"V{output.lower()} {output.lower()} 0 PWL(0 0 {start:.6e} 0 {start + ramp:.6e} {swing:.6g} "
              f"{start + 2 * ramp:.6e} 0)",
              f"R{other.lower()} {other.lower()} 0 1e18"]
    if fixture.strip():
        lines += ["", "* fixture of the sign-off configuration"] + fixture.strip().splitlines()
    step = ramp / STEPS_PER_RAMP
    lines += ["", ".control", "set num_threads=1", f"option reltol={bench.RELTOL:g}"]
    for state in described.states():
        for pin, level in bench.when(state).items():
            lines.append(f"alter v{pin.lower()} dc={level * supply:g}")
        lines += [f"tran {step:.4e} {start + 2 * ramp:.6e} 0 {step:.4e}",
                  f"meas tran qrise integ i(v{output.lower()}) from={start:.6e} to={start + ramp:.6e}",
                  f"meas tran qfall integ i(v{output.lower()}) from={start + ramp:.6e} to={start + 2 * ramp:.6e}",
                  f'echo "tri {state.label()} qrise=$&qrise qfall=$&qfall"']
    return "\n".join(lines + [".endc", "", ".end", ""])


def triangle_capacitances(log, cell, swing):
    """{state label: fF} from the 'tri' lines. A source's current is positive into its plus node, so the
    charge into the net is minus its integral: C = (Q rise - Q fall) / 2 / swing."""
    labels = [state.label() for state in cell_table.entry(cell).states()]
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["tri"]:
            continue
        label = " ".join(word for word in words[1:] if not word.startswith("q"))
        fields = dict(word.partition("=")[::2] for word in words[1:] if word.startswith("q"))
        try:
            rise, fall = float(fields["qrise"]), float(fields["qfall"])
        except (KeyError, ValueError):
            raise OutputCapError(f"a garbled triangle line: {line.strip()!r}") from None
        if label not in labels or label in found:
            raise OutputCapError(f"a triangle line of no state or of one twice: {line.strip()!r}")
        if not (math.isfinite(rise) and math.isfinite(fall)):
            raise OutputCapError(f"a triangle charge that is not a number: {line.strip()!r}")
        found[label] = (-rise + fall) / 2 / swing * 1e15
    missing = [label for label in labels if label not in found]
    if missing:
        raise OutputCapError(f"no triangle run of {missing[0]}")
    return found


def second_simulation(char=Path("build/char"), out=Path("build/char/outputcap/check"),
                      extracted=Path("build/extracted"), config=characterise.CONFIG):
    """(characterised fF, least fF of the triangle runs, {state: fF}) of the check's output."""
    value = characterised(datafile.path_of(char, CHECK_CELL, CHECK_CORNER), CHECK_CELL, CHECK_CORNER)[CHECK_OUTPUT]
    fixture = characterise.read_fixture(Path(config), CHECK_CELL)
    try:
        _, _, log = crosscheck.run_deck(Path(extracted) / f"{CHECK_CELL}.spice", CHECK_CELL, out, TRIANGLE_DECK,
                                        lambda netlist, name: triangle_deck(CHECK_CELL, CHECK_CORNER, CHECK_OUTPUT,
                                                                            name, fixture))
    except crosscheck.CrosscheckError as error:
        raise OutputCapError(str(error)) from None
    states = triangle_capacitances(log, CHECK_CELL, bench.SMALL_SWING * CORNERS[CHECK_CORNER][1])
    return value, min(states.values()), states


def agrees(value, reference):
    return abs(value - reference) <= TOLERANCE * reference


def report(rows, check):
    lines = [f"output capacitance against the extracted output net (bound {LOW_RATIO:g} to {HIGH_RATIO:g} times)",
             f"{'cell':<18} {'corner':<6} {'pin':<4} {'liberty fF':>10} {'net fF':>8} {'ratio':>6}  verdict"]
    for cell, corner, pin, value, net, inside in rows:
        lines.append(f"{cell:<18} {corner:<6} {pin:<4} {value:>10.4g} {net:>8.4g} {value / net:>6.3f}  "
                     f"{'within' if inside else 'OUTSIDE'}")
    value, least, states = check
    lines += ["", f"{CHECK_CELL} {CHECK_OUTPUT} at {CHECK_CORNER} against a second simulation (triangle of "
                  f"{RAMP_NS:g} ns halves, least over the states, tolerance {TOLERANCE:.0%})"]
    lines += [f"  {label}: {ff:.4g} fF" for label, ff in states.items()]
    lines.append(f"  characterised {value:.4g} fF, second simulation {least:.4g} fF: "
                 f"{'within' if agrees(value, least) else 'OUTSIDE'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.outputcap",
                                     description="Output capacitances of the data files against the extracted nets.")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--char", type=Path, default=Path("build/char"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--config", type=Path, default=characterise.CONFIG)
    arguments = parser.parse_args(argv)
    corners = arguments.corner or sorted(CORNERS, reverse=True)
    try:
        rows = bound_rows(cell_table.names("logic"), corners, arguments.char, arguments.char / "outputcap", arguments.extracted,
                          arguments.config)
        check = second_simulation(arguments.char, arguments.char / "outputcap" / "check", arguments.extracted,
                                  arguments.config)
    except (OutputCapError, bench.CharacteriseError, spice.SpiceError) as error:
        print(f"outputcap: {error}", file=sys.stderr)
        return 1
    print(report(rows, check), end="")
    return 0 if all(row[-1] for row in rows) and agrees(check[0], check[1]) else 1


if __name__ == "__main__":
    sys.exit(main())
