"""The characteriser's bench netlists: the arc bench, the pipeline bench and the capacitance bench of a slice.

Each bench places the extracted slice with its fixture on nodes named as its ports, and draws the power-clock
and every input with raised-cosine edges in PWL points, whose times are parameters that the control of a run
alters for each point of the grid.
"""

import math
from dataclasses import dataclass

from jouleslice import cells as cell_table
from jouleslice.spice import CORNERS

GRID = cell_table.characterisation()
TRANSITIONS_NS = GRID.transitions_ns
LOADS_FF = GRID.loads_ff
EDGE_SHARE = GRID.edge_share
WAVEFORM_SEGMENTS = 32
VBN_V = 0.0
GROUND = "VSS"

# The arc bench holds PC high for hold_edges edges and settle_ns. Within an edge the time step is set by the
# breakpoints of its PWL points and by reltol. At a 25-ns transition an enable delay is about 0.15 ns,
# which ngspice's default tolerances put 20% short.
HOLD_EDGES = GRID.hold_edges
SETTLE_NS = GRID.settle_ns
STEPS_PER_EDGE = 2
RELTOL = 1e-6

# the capacitance bench ramps one pin with this 10-90 time and integrates until the end of the hold
CAP_TRANSITION_NS = 1.2
SMALL_SWING = 0.1


class CharacteriseError(Exception):
    pass


def waveform(segments=WAVEFORM_SEGMENTS):
    """The power-clock edge as [time, share of swing] pairs, time in units of the 10-90 transition time."""
    return [[round(k / segments / EDGE_SHARE, 6), round(0.5 * (1 - math.cos(math.pi * k / segments)), 6)]
            for k in range(segments + 1)]


def edge_ns(transition_ns):
    return transition_ns / EDGE_SHARE


def entry(cell):
    """The table's entry of a cell, or an error that names the cells there are."""
    if cell not in cell_table.names():
        raise CharacteriseError(f"no cell {cell} to characterise ({', '.join(cell_table.names())})")
    return cell_table.entry(cell)


def sequence(cell):
    """The warm-up state, then every legal state of the cell.

    In the Gray order of the table every state flips the true output of the one before it, as in a pipeline:
    each evaluation starts with the charge that the cycle before left, which the tree of the new false output
    takes to VSS when the inputs change. The first cycle only warms up.
    """
    states = entry(cell).states()
    return [states[-1], *states]


def when(state):
    return dict(state.levels)


def pwl_lines(name, plus, minus, points, per_line=6):
    words = [f"{t} {v}" for t, v in points]
    lines = [f"{name} {plus} {minus} PWL("]
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    lines[-1] += ")"
    return lines


def edge_points(start, low, high, segments=WAVEFORM_SEGMENTS):
    """A raised-cosine edge from low to high that starts at the time expression start, in units of {te}."""
    shares = waveform(segments)
    return [(f"{{{start}+{k / segments:.6f}*te}}", f"{{{low}+({high}-{low})*{share:.6f}}}")
            for k, (_, share) in enumerate(shares)]


def cycle_times(transition_ns):
    """Edge, hold, wait and period of one power-clock cycle, in s."""
    edge = edge_ns(transition_ns) * 1e-9
    hold = HOLD_EDGES * edge + SETTLE_NS * 1e-9
    wait = 2 * edge + SETTLE_NS * 1e-9
    return edge, hold, wait, 2 * edge + hold + wait


def bench_header(title, cell, corner, params, fixture):
    """Models, options, the cell on nodes named as its ports, VSS at 0 V and the cell's fixture."""
    section, supply, temperature = CORNERS[corner]
    ports = entry(cell).ports
    lines = [f"* {cell} {title} at {corner} ({supply:.2f} V, {temperature} C)",
             "",
             f".lib cornerMOSlv.lib {section}",
             f".lib cornerDIO.lib dio_{corner}",
             f".temp {temperature}",
             f".options reltol={RELTOL:g}",
             f".param vdd={supply} " + params,
             f".include {cell}.spice",
             "",
             f"X1 {' '.join(port.lower() for port in ports)} {cell}",
             "Vvss vss 0 0"]
    if fixture.strip():
        lines += ["", "* fixture of the sign-off configuration"] + fixture.strip().splitlines()
    return lines + [""]


def power_clock_lines(cycles, segments=WAVEFORM_SEGMENTS):
    """The power-clock source over the given number of cycles."""
    points = []
    for cycle in range(cycles):
        points += edge_points(f"{cycle}*per", 0, "vdd", segments)
        points += edge_points(f"{cycle}*per+te+th", "vdd", 0, segments)
    return pwl_lines("Vpc", "pc", "0", points)


def cycle_bench_lines(title, cell, corner, fixture, cycles, params="", segments=WAVEFORM_SEGMENTS):
    """The head of a bench of power-clock cycles: the cell, VBN, a load on each output and PC."""
    edge, hold, wait, _ = cycle_times(TRANSITIONS_NS[0])
    params = f"vbn={VBN_V} te={edge:.6e} th={hold:.6e} tw={wait:.6e} cl=0.5f per={{2*te+th+tw}} {params}".rstrip()
    lines = bench_header(title, cell, corner, params, fixture)
    lines += ["Vvbn vbn 0 {vbn}",
              "Cy y 0 {cl}",
              "Cy_n y_n 0 {cl}",
              ""]
    return lines + power_clock_lines(cycles, segments) + [""]


def arc_netlist(cell, corner, fixture=""):
    """The arc bench: the power-clock runs five cycles while the inputs step through the states."""
    states = sequence(cell)
    lines = cycle_bench_lines("arcs and energy", cell, corner, fixture, len(states))

    # inputs, changed in the middle of each wait
    for pin in entry(cell).rails:
        node = pin.lower()
        levels = [when(state)[pin] for state in states]
        points = [("0", f"{{{levels[0]}*vdd}}")]
        for cycle in range(len(states) - 1):
            if levels[cycle + 1] != levels[cycle]:
                low, high = (f"{levels[cycle]}*vdd", f"{levels[cycle + 1]}*vdd")
                points += edge_points(f"{cycle}*per+2.5*te+th", low, high)
        lines += pwl_lines(f"V{node}", node, "0", points)
    lines += ["", ".save v(pc) v(y) v(y_n) i(vpc)", ".end", ""]
    return "\n".join(lines)


def shift_name(kind, rail):
    """The parameter that moves the arrival or the withdrawal of a rail's pair, arrive_a for A and A_N."""
    return f"{kind}_{rail.removesuffix('_N').lower()}"


def pipeline_sequence(cell):
    """The warm-up state, then every legal state twice: entered from the state before it, which flips the
    true output, and entered again from itself, which keeps it. Random operands do each half the time."""
    states = entry(cell).states()
    return [states[-1], *(state for state in states for _ in range(2))]


def pulse_points(cycle, offset, shift, low, high, segments):
    """A raised-cosine edge of an input that starts offset edges after the start of the cycle, moved by the
    time parameter shift. Where it overlaps an edge of PC at no shift, its breakpoints are written as PC's,
    so ngspice sees the same times and not two a rounding error apart."""
    shares = waveform(segments)
    return [(f"{{{cycle}*per{offset + k / segments:+.6f}*te{shift}}}", f"{{{low}+({high}-{low})*{share:.6f}}}")
            for k, (_, share) in enumerate(shares)]


def moved_cycles(states, rail):
    """The cycles in which the pair of rail takes a new value; the constraint runs move its edges there only."""
    pair = rail.removesuffix("_N")
    levels = [when(state)[pair] for state in states]
    return [cycle for cycle in range(1, len(states)) if levels[cycle] != levels[cycle - 1]]


def pipeline_netlist(cell, corner, fixture="", states=None, segments=WAVEFORM_SEGMENTS):
    """The pipeline bench: the inputs of a cycle arrive from the phase before, 90 degrees ahead of PC in a
    sinusoidal four-phase supply, so each true rail rises during the edge centred on the start of PC's rise.
    It falls during the first edge of the hold, as the phase before recovers. arrive_X delays the rise of
    pair X and withdraw_X advances its fall, in the cycles where the pair takes a new value."""
    states = pipeline_sequence(cell) if states is None else states
    described = entry(cell)
    shifts = " ".join(f"{shift_name(kind, rail)}=0" for rail in described.inputs for kind in ("arrive", "withdraw"))
    lines = cycle_bench_lines("energy and constraints with pipeline inputs", cell, corner, fixture, len(states),
                              shifts, segments)

    # inputs, one pulse of the phase before for each true rail of a cycle
    for pin in described.rails:
        node = pin.lower()
        arrive, withdraw = shift_name("arrive", pin), shift_name("withdraw", pin)
        levels = [when(state)[pin] for state in states]
        moved = moved_cycles(states, pin)
        points = [("0", f"{{{levels[0]}*vdd}}")]
        if levels[0]:
            points += pulse_points("0", 1.0, "", "vdd", 0, segments)
        for cycle in range(1, len(states)):
            if levels[cycle]:
                late, early = (f"+{arrive}", f"-{withdraw}") if cycle in moved else ("", "")
                points += pulse_points(cycle, -0.5, late, 0, "vdd", segments)
                points += pulse_points(cycle, 1.0, early, "vdd", 0, segments)
        lines += pwl_lines(f"V{node}", node, "0", points)
    lines += ["", ".save v(pc) v(y) v(y_n) i(vpc)", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Ramp:
    """One run of the capacitance bench: pin ramps from 0 to swing * vdd, every other pin holds its level."""
    pin: str
    levels: dict
    state: cell_table.State | None = None
    swing: float = 1.0

    def label(self):
        return f" {self.state.label()}" if self.state else ""


def cap_ramps(cell):
    """The capacitance runs of a cell, each with the pin it measures and the state it keeps.

    VBN and the outputs ramp over a tenth of the supply only. Over the whole supply VBN forward-biases
    the NMOS junctions of an isolated slice, and an output with PC low turns on its PMOS into PC and the
    drain junction to the NWell, so the charge would be conduction and not capacitance. An output's
    "ramp" is a set of small-signal runs over that swing (output_lines).
    """
    described = entry(cell)
    if not described.logic:
        pins = [port for port in described.ports if port != GROUND]
        return [Ramp(pin, {other: 0 for other in pins if other != pin}, swing=SMALL_SWING if pin == "VBN" else 1.0)
                for pin in pins]

    states = described.states()
    ramps = []
    for pin in described.rails:
        # the ramp ends in a legal state, with the other rails at it and PC low
        for state in states:
            if when(state)[pin] == 1:
                levels = {other: level for other, level in when(state).items() if other != pin}
                ramps.append(Ramp(pin, dict(levels, PC=0, VBN=0), state))
    for state in states:
        ramps.append(Ramp("VBN", dict(when(state), PC=0), state, SMALL_SWING))
    for state in states:
        ramps.append(Ramp("PC", dict(when(state), VBN=0), state))
    for pin in described.outputs:
        for state in states:
            ramps.append(Ramp(pin, dict(when(state), PC=0, VBN=0), state, SMALL_SWING))
    return ramps


def param_name(pin, end):
    return f"{end}_{pin.lower()}"


def cap_netlist(cell, corner, fixture=""):
    """The capacitance bench: a raised-cosine source on every pin, outputs behind a switch resistor."""
    edge = edge_ns(CAP_TRANSITION_NS) * 1e-9
    described = entry(cell)
    outputs = list(described.outputs)
    driven = [port for port in described.ports if port not in outputs and port != GROUND]
    params = f"te={edge:.6e} " + " ".join(f"{param_name(pin, end)}=0" for pin in driven + outputs
                                          for end in ("lo", "hi"))
    params += "".join(f" r_{pin.lower()}=1e18" for pin in outputs)
    lines = bench_header("pin capacitances", cell, corner, params, fixture)
    for pin in driven + outputs:
        node = pin.lower() if pin in driven else f"{pin.lower()}_source"
        low, high = f"{param_name(pin, 'lo')}*vdd", f"{param_name(pin, 'hi')}*vdd"
        lines += pwl_lines(f"V{pin.lower()}", node, "0", [("0", f"{{{low}}}")] + edge_points("te", low, high))
        if pin in outputs:
            lines[-1] += " ac 1"

    # an output is left free behind 1e18 ohm, and driven through 1 milliohm when it is measured
    for pin in outputs:
        lines.append(f"R{pin.lower()} {pin.lower()}_source {pin.lower()} {{r_{pin.lower()}}}")
    lines += ["", ".end", ""]
    return "\n".join(lines)
