"""Characterisation of the slices on their extracted netlists, for the Liberty writer.

Each cell and corner is one ngspice run in its own folder. At every point of the grid the power-clock runs
a cycle for each legal state of the cell table, with the well fixture of the sign-off configuration around the
slice, and a data file is written only when every measurement is there and possible.
"""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import config as configuration
from jouleslice import spice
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

# An output is measured small-signal instead, at OUTPUT_BIAS_POINTS levels over its small swing. Every PFAL
# output sits on a DC path through its clamp NMOS, so a charge integrated over a ramp would be conduction.
OUTPUT_AC_HZ = 10e6
OUTPUT_BIAS_POINTS = 3

# the library's slew thresholds, as shares of the supply
SLEW_LOW = 0.1

# a full grid takes under a minute
TIMEOUT_BASE_S = 120
TIMEOUT_PER_POINT_S = 20

CONFIG = Path("signoff/jouleslice.toml")
DECK = "char.sp"
ARC_BENCH = "arcs.sp"
PIPELINE_BENCH = "pipeline.sp"
CAP_BENCH = "caps.sp"
MEASUREMENTS = "measurements.txt"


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


def check_grid(transitions_ns, loads_ff):
    """The asked points must lie on the fixed grid, each once."""
    for name, values, grid, unit in (("transition", transitions_ns, TRANSITIONS_NS, "ns"),
                                     ("load", loads_ff, LOADS_FF, "fF")):
        if not values:
            raise CharacteriseError(f"no {name} asked for")
        for value in values:
            if not any(math.isclose(value, point, rel_tol=1e-9) for point in grid):
                raise CharacteriseError(f"a {name} of {value:g} {unit} is not on the grid "
                                        f"({', '.join(f'{point:g}' for point in grid)} {unit})")
        if len(set(values)) != len(values):
            raise CharacteriseError(f"a {name} is asked for twice")


def check_netlist(path, cell):
    """The netlist must hold the cell's .subckt with exactly the ports that the slice has."""
    if not path.is_file():
        raise CharacteriseError(f"no netlist {path}")
    text = path.read_text()
    wanted = entry(cell).ports

    # a .subckt line may go on over '+' lines
    joined = re.sub(r"\n\+", " ", text)
    headers = [line.split() for line in joined.splitlines() if line.lower().startswith(".subckt")]
    found = [words[2:] for words in headers if len(words) > 1 and words[1] == cell]
    if not found:
        raise CharacteriseError(f"{path} holds no .subckt {cell}")
    if len(found) > 1:
        raise CharacteriseError(f"{path} holds {len(found)} .subckt {cell}")
    if tuple(found[0]) != wanted:
        raise CharacteriseError(f"the ports of {cell} in {path} are '{' '.join(found[0])}', "
                                f"expected '{' '.join(wanted)}'")
    return text


def read_fixture(config, cell):
    """The SPICE lines that the sign-off configuration places around the cell, empty when it has none."""
    try:
        return configuration.fixture(config, cell)
    except configuration.ConfigError as error:
        raise CharacteriseError(str(error)) from None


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


def point_lines(transition, load, cycles):
    """Control lines that set one grid point, run the transient over the cycles and form the PC power."""
    edge, hold, wait, period = cycle_times(transition)
    step = edge / STEPS_PER_EDGE
    return [f"* T = {transition:g} ns, C = {load:g} fF",
            f"alterparam te={edge:.6e}", f"alterparam th={hold:.6e}", f"alterparam tw={wait:.6e}",
            f"alterparam cl={load * 1e-15:.6e}", "reset",
            f"tran {step:.4e} {cycles * period:.6e} 0 {step:.4e}",
            "let ppc = -v(pc) * i(vpc)"]


def arc_control(cell, corner, transitions_ns, loads_ff):
    """Control lines that run every grid point of the arc bench and write one 'arc' line per state.

    Delays are measured with TRIG and TARG, because ngspice keeps a measured time to seven digits, which at
    two microseconds is a picosecond. The parser rejects a crossing that falls outside its own cycle.
    """
    _, supply, _ = CORNERS[corner]
    half, low, high = 0.5 * supply, SLEW_LOW * supply, (1 - SLEW_LOW) * supply
    states = sequence(cell)
    lines = [f"source {ARC_BENCH}"]
    for i, transition in enumerate(transitions_ns):
        edge, hold, wait, period = cycle_times(transition)
        for j, load in enumerate(loads_ff):
            lines += point_lines(transition, load, len(states))
            for cycle, state in enumerate(states[1:], start=1):
                start = cycle * period
                fall = start + edge + hold
                end = start + period
                output = state.output.lower()
                other = entry(cell).complement(state.output).lower()
                lines += [
                    f"meas tran en{cycle} trig v(pc) val={half:.6g} rise=1 td={start:.6e} "
                    f"targ v({output}) val={half:.6g} rise=1 td={start:.6e}",
                    f"meas tran tr{cycle} trig v({output}) val={low:.6g} rise=1 td={start:.6e} "
                    f"targ v({output}) val={high:.6g} rise=1 td={start:.6e}",
                    f"meas tran up{cycle} trig v({output}) val={half:.6g} rise=1 td={start:.6e} "
                    f"targ v({output}) val={high:.6g} rise=1 td={start:.6e}",
                    f"meas tran vs{cycle} find v({output}) at={start:.6e}",
                    f"meas tran dis{cycle} trig v(pc) val={half:.6g} fall=1 td={fall:.6e} "
                    f"targ v({output}) val={half:.6g} fall=1 td={fall:.6e}",
                    f"meas tran er{cycle} integ ppc from={start:.6e} to={fall:.6e}",
                    f"meas tran ef{cycle} integ ppc from={fall:.6e} to={end:.6e}",
                    f"meas tran vf{cycle} find v({other}) at={fall:.6e}",
                    f"let en{cycle} = en{cycle} * 1e9",
                    f"let tr{cycle} = tr{cycle} * 1e9",
                    f"let up{cycle} = up{cycle} * 1e9",
                    f"let dis{cycle} = dis{cycle} * 1e9",
                    f"let er{cycle} = er{cycle} * 1e15",
                    f"let ef{cycle} = ef{cycle} * 1e15",
                    f'echo "arc i={i} j={j} {state.label()} enable_ns=$&en{cycle} '
                    f'transition_ns=$&tr{cycle} upper_ns=$&up{cycle} start_v=$&vs{cycle} '
                    f'disable_ns=$&dis{cycle} rise_fj=$&er{cycle} fall_fj=$&ef{cycle} false_v=$&vf{cycle}" '
                    f'>> {MEASUREMENTS}',
                ]
    return lines


def energy_control(cell, corner, transitions_ns, loads_ff):
    """Control lines that run every grid point of the pipeline bench and write one 'energy' line per state,
    with the energy of the cycle that flips the true output and of the cycle that keeps it."""
    states = pipeline_sequence(cell)
    lines = [f"source {PIPELINE_BENCH}"]
    for i, transition in enumerate(transitions_ns):
        edge, hold, wait, period = cycle_times(transition)
        for j, load in enumerate(loads_ff):
            lines += point_lines(transition, load, len(states))
            for first in range(1, len(states), 2):
                state = states[first]
                output = state.output.lower()
                other = entry(cell).complement(state.output).lower()
                fields = []
                for cycle, name in ((first, ""), (first + 1, "_kept")):
                    start = cycle * period
                    fall = start + edge + hold
                    end = start + period
                    lines += [
                        f"meas tran pr{cycle} integ ppc from={start:.6e} to={fall:.6e}",
                        f"meas tran pf{cycle} integ ppc from={fall:.6e} to={end:.6e}",
                        f"meas tran pt{cycle} find v({output}) at={fall:.6e}",
                        f"meas tran po{cycle} find v({other}) at={fall:.6e}",
                        f"let pr{cycle} = pr{cycle} * 1e15",
                        f"let pf{cycle} = pf{cycle} * 1e15"]
                    fields.append(f"rise{name}_fj=$&pr{cycle} fall{name}_fj=$&pf{cycle} true{name}_v=$&pt{cycle} "
                                  f"false{name}_v=$&po{cycle}")
                lines.append(f'echo "energy i={i} j={j} {state.label()} {" ".join(fields)}" >> {MEASUREMENTS}')
    return lines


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


def cap_control(cell, corner):
    """Control lines that run every ramp of the capacitance bench and write one 'cap' line each."""
    _, supply, _ = CORNERS[corner]
    edge = edge_ns(CAP_TRANSITION_NS) * 1e-9
    stop = 2 * edge + HOLD_EDGES * edge + SETTLE_NS * 1e-9
    step = edge / STEPS_PER_EDGE
    described = entry(cell)
    pins = [port for port in described.ports if port != GROUND]
    lines = [f"source {CAP_BENCH}"]
    for ramp in cap_ramps(cell):
        lines.append(f"* {ramp.pin}")
        for pin in pins:
            level = 0 if pin == ramp.pin else ramp.levels.get(pin, 0)
            lines.append(f"alterparam {param_name(pin, 'lo')}={level}")
            lines.append(f"alterparam {param_name(pin, 'hi')}={ramp.swing if pin == ramp.pin else level}")
        for pin in described.outputs:
            lines.append(f"alterparam r_{pin.lower()}={'1e-3' if pin == ramp.pin else '1e18'}")
        if ramp.pin in described.outputs:
            lines += output_lines(ramp)
            continue
        lines += ["reset",
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                  f"meas tran q integ i(v{ramp.pin.lower()}) from=0 to={stop:.6e}",
                  f"let c = -q / {ramp.swing * supply:.6g} * 1e15",
                  f'echo "cap pin={ramp.pin}{ramp.label()} ff=$&c" >> {MEASUREMENTS}']
    return lines


def output_lines(ramp):
    """The mean small-signal capacitance of an output over its swing, with PC low and the output held at
    each of OUTPUT_BIAS_POINTS levels by its source: the imaginary part of the admittance over 2 pi f. The
    real part is the conduction of the clamp and of the trees, and is left out."""
    pin = ramp.pin.lower()
    lines = []
    for k in range(OUTPUT_BIAS_POINTS):
        level = ramp.swing * k / (OUTPUT_BIAS_POINTS - 1)
        lines += [f"alterparam {param_name(ramp.pin, 'lo')}={level:.6g}",
                  f"alterparam {param_name(ramp.pin, 'hi')}={level:.6g}",
                  "reset",
                  f"ac lin 1 {OUTPUT_AC_HZ:g} {OUTPUT_AC_HZ:g}",
                  f"let c = -imag(i(v{pin})) / (2 * pi * {OUTPUT_AC_HZ:g}) * 1e15",
                  f"set c{k} = $&c"]
    # trapezoids over equal steps; each ac run makes a plot of its own, so the points wait in variables
    inner = " + ".join(f"$c{k}" for k in range(1, OUTPUT_BIAS_POINTS - 1)) or "0"
    lines += [f"let c = ($c0 / 2 + {inner} + $c{OUTPUT_BIAS_POINTS - 1} / 2) / {OUTPUT_BIAS_POINTS - 1}",
              f'echo "cap pin={ramp.pin}{ramp.label()} ff=$&c" >> {MEASUREMENTS}']
    return lines


def deck(cell, corner, transitions_ns, loads_ff):
    """The control deck of one run: the capacitance bench first, then the arc bench of a logic cell."""
    _, supply, temperature = CORNERS[corner]
    lines = [f"* {cell} characterisation at {corner} ({supply:.2f} V, {temperature} C)",
             "",
             ".control",
             "set num_threads=1"]
    lines += cap_control(cell, corner)
    if entry(cell).logic:
        lines += arc_control(cell, corner, transitions_ns, loads_ff)
        lines += energy_control(cell, corner, transitions_ns, loads_ff)
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


ARC_KEYS = ("enable_ns", "transition_ns", "upper_ns", "start_v", "disable_ns", "rise_fj", "fall_fj", "false_v")
ENERGY_KEYS = ("rise_fj", "fall_fj", "true_v", "false_v", "rise_kept_fj", "fall_kept_fj", "true_kept_v",
               "false_kept_v")


def number(text):
    """The value of a measurement, or None when ngspice printed no finite number."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def arc_problems(values, state, other, transition_ns, supply):
    """What is impossible about the figures of one arc point: the output must rise and fall in its cycle.

    other is the output that must stay low in the state.
    """
    edge, hold, wait, _ = (time * 1e9 for time in cycle_times(transition_ns))
    output = state.output
    problems = []
    for name, latest, crossing in (("enable_ns", edge / 2 + hold, f"{output} rose through 50% after PC"),
                                   ("transition_ns", edge + hold, f"{output} rose from 10% to 90%"),
                                   ("disable_ns", edge / 2 + wait, f"{output} fell through 50% after PC")):
        if values[name] <= 0:
            problems.append(f"{name} is {values[name]:g}, which cannot be")
        elif values[name] > latest:
            problems.append(f"{name} is {values[name]:g}, so {crossing} only in a later cycle, if at all")
    if values["false_v"] >= 0.5 * supply:
        problems.append(f"the false output {other} is at {values['false_v']:.3g} V at the end of the hold, "
                        "so the slice did not evaluate")
    return problems


def energy_problems(values, state, other, supply):
    """What is impossible about an energy point of the pipeline bench: the slice must have evaluated in both
    cycles of the state."""
    problems = []
    for name, cycle in (("", "flipped"), ("_kept", "kept")):
        if values[f"true{name}_v"] <= 0.5 * supply:
            problems.append(f"the true output {state.output} is at {values[f'true{name}_v']:.3g} V at the end of "
                            f"the hold in the cycle that {cycle} it")
        if values[f"false{name}_v"] >= 0.5 * supply:
            problems.append(f"the false output {other} is at {values[f'false{name}_v']:.3g} V at the end of the "
                            f"hold in the cycle that {cycle} the true output")
    if problems:
        problems[-1] += ", so the slice did not evaluate with pipeline inputs"
    return problems


def read_line(line):
    """The key and fields of one measurement line, or None for a line that is no measurement.

    The state is the label of the legal state, the fields named as input rails (A=0 B=1), or "" for none.
    """
    words = line.split()
    fields = dict(word.partition("=")[::2] for word in words[1:])
    try:
        state = " ".join(f"{rail}={fields.pop(rail)}" for rail in [key for key in fields if key[:1].isupper()])
        if words[0] in ("arc", "energy"):
            return (words[0], int(fields.pop("i")), int(fields.pop("j")), state), fields
        if words[0] == "cap":
            return ("cap", fields.pop("pin"), state), fields
    except (KeyError, ValueError):
        pass
    return None, fields


def parse_measurements(text, cell, corner, transitions_ns, loads_ff):
    """Arc and capacitance figures of one run; a missing, garbled or impossible figure is an error.

    Returns arcs keyed (i, j, state) and capacitances keyed (pin, state). The error names every point that
    failed, and how.
    """
    supply = CORNERS[corner][1]
    described = entry(cell)
    states = {state.label(): state for state in described.states()}
    wanted = {}
    for i, transition in enumerate(transitions_ns):
        for j, load in enumerate(loads_ff):
            for label in states:
                wanted["arc", i, j, label] = f"T={transition:g} ns C={load:g} fF {label}"
                wanted["energy", i, j, label] = f"T={transition:g} ns C={load:g} fF {label} with pipeline inputs"
    for ramp in cap_ramps(cell):
        wanted["cap", ramp.pin, ramp.label().strip()] = f"capacitance of {ramp.pin}{ramp.label()}"

    found, problems, stray = {}, {}, []
    lines = text.splitlines()
    if text and not text.endswith("\n"):
        stray.append(f"line {len(lines)} is cut short, so the file is truncated: {lines[-1].strip()!r}")
        lines.pop()
    for number_of_line, line in enumerate(lines, 1):
        if not line.strip():
            continue
        key, fields = read_line(line)
        if key not in wanted:
            stray.append(f"line {number_of_line} is no measurement of this run: {line.strip()!r}")
            continue
        if key in found or key in problems:
            problems.setdefault(key, []).append(f"measured twice (line {number_of_line})")
            found.pop(key, None)
            continue

        names = {"arc": ARC_KEYS, "energy": ENERGY_KEYS}.get(key[0], ("ff",))
        # An output that a coupled input has lifted above the lower slew threshold before PC rises never
        # rises through it, so its transition is taken as twice the time from 50% to 90%, as for a
        # raised-cosine edge. A real output departs from that shape either way.
        lifted = key[0] == "arc" and number(fields.get("start_v", "")) is not None \
            and number(fields["start_v"]) >= SLEW_LOW * supply
        if lifted:
            names = tuple(name for name in names if name != "transition_ns")
        values, bad = {}, []
        for name in names:
            if name not in fields:
                bad.append(f"no {name}")
            elif fields[name] == "":
                bad.append(f"{name} has no value, because its measurement failed")
            elif number(fields[name]) is None:
                bad.append(f"{name} is not a number: {fields[name]!r}")
            else:
                values[name] = number(fields[name])
        if key[0] == "arc" and "enable_ns" not in values and "enable_ns" in fields:
            bad.append(f"the true output {states[key[3]].output} never rose through 50% after PC")
        if not bad and lifted:
            values["transition_ns"] = 2 * values["upper_ns"]
        if not bad and key[0] == "arc":
            state = states[key[3]]
            bad = arc_problems(values, state, described.complement(state.output), transitions_ns[key[1]], supply)
        if not bad and key[0] == "energy":
            state = states[key[3]]
            bad = energy_problems(values, state, described.complement(state.output), supply)
        if not bad and key[0] == "cap" and values["ff"] <= 0:
            bad = [f"ff is {values['ff']:g}, which cannot be"]
        if bad:
            problems[key] = bad
        else:
            found[key] = values

    for key in wanted:
        if key not in found and key not in problems:
            problems[key] = ["no measurement line"]
    if problems or stray:
        counts = []
        for kind, name in (("arc", "arc points"), ("energy", "pipeline energy points"), ("cap", "capacitance runs")):
            keys = [key for key in wanted if key[0] == kind]
            if keys:
                counts.append(f"{sum(key in problems for key in keys)} of {len(keys)} {name}")
        report = [f"{cell} {corner}: {', '.join(counts[:-1])} and {counts[-1]} failed" if len(counts) > 1
                  else f"{cell} {corner}: {counts[0]} failed"]
        report += [f"{wanted[key]}: {'; '.join(problems[key])}" for key in wanted if key in problems]
        raise CharacteriseError("\n  ".join(report + stray))

    arcs = {(i, j, states[label]): values for (kind, i, j, label), values in
            ((key, values) for key, values in found.items() if key[0] == "arc")}
    for (kind, i, j, label), values in [(key, values) for key, values in found.items() if key[0] == "energy"]:
        arcs[i, j, states[label]].update(pipeline_rise_fj=(values["rise_fj"] + values["rise_kept_fj"]) / 2,
                                         pipeline_fall_fj=(values["fall_fj"] + values["fall_kept_fj"]) / 2)
    caps = {(pin, states.get(label)): values for (kind, pin, label), values in
            ((key, values) for key, values in found.items() if key[0] == "cap")}
    return arcs, caps


def significant(value):
    return float(f"{value:.6g}")


def figures(cell, corner, transitions_ns, loads_ff, arcs, caps, netlist):
    """The data file of one cell and corner, from parsed measurements."""
    _, supply, temperature = CORNERS[corner]
    data = {"cell": cell, "corner": corner, "process": corner, "vdd": supply, "temp": temperature,
            "netlist": str(netlist), "transition_ns": [float(value) for value in transitions_ns],
            "load_ff": [float(value) for value in loads_ff]}

    def spread(pin):
        values = [value["ff"] for (name, _), value in caps.items() if name == pin]
        return {"min": significant(min(values)), "max": significant(max(values)),
                "mean": significant(sum(values) / len(values))}

    described = entry(cell)
    data["input_capacitance_ff"] = {pin: spread(pin) for pin in described.ports
                                    if pin not in described.outputs and pin != GROUND}
    # in the other states a tree or PC holds the output, so it is no three-state output there
    data["output_capacitance_ff"] = {pin: spread(pin)["min"] for pin in described.outputs}

    def table(state, key):
        return [[significant(arcs[i, j, state][key]) for j in range(len(loads_ff))]
                for i in range(len(transitions_ns))]

    data["enable"], data["disable"], data["energy"] = [], [], []
    for state in described.states():
        output = state.output
        data["enable"].append({"output": output, "when": when(state), "delay_ns": table(state, "enable_ns"),
                               "transition_ns": table(state, "transition_ns")})
        data["disable"].append({"output": output, "when": when(state), "delay_ns": table(state, "disable_ns")})
        rise, fall = table(state, "rise_fj"), table(state, "fall_fj")
        cycle = [[significant(a + b) for a, b in zip(row_rise, row_fall)] for row_rise, row_fall in zip(rise, fall)]
        data["energy"].append({"when": when(state), "output": output, "cycle_fj": cycle, "rise_fj": rise,
                               "fall_fj": fall})
    data["pipeline_energy"] = []
    for state in described.states():
        rise, fall = table(state, "pipeline_rise_fj"), table(state, "pipeline_fall_fj")
        cycle = [[significant(a + b) for a, b in zip(row_rise, row_fall)] for row_rise, row_fall in zip(rise, fall)]
        data["pipeline_energy"].append({"when": when(state), "output": state.output, "cycle_fj": cycle,
                                        "rise_fj": rise, "fall_fj": fall})
    data["transitions_from_upper_half"] = sum(
        1 for values in arcs.values() if values.get("start_v", 0) >= SLEW_LOW * supply)
    data["waveform"] = waveform()
    return data


def dump(data):
    """The data file as JSON, one line for each key and each arc, so that it reads well in a diff."""
    lines = []
    for key, value in data.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            items = ",\n".join(f"  {json.dumps(item)}" for item in value)
            lines.append(f" {json.dumps(key)}: [\n{items}\n ]")
        else:
            lines.append(f" {json.dumps(key)}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


@dataclass(frozen=True)
class Summary:
    cell: str
    corner: str
    points: int
    wall_s: float
    cpu_s: float


def ngspice_errors(log):
    lines = [line for line in spice.error_lines(log) if "no such vector" not in line]
    return "; ".join(lines[:3])


def characterise(cell, corner, out, transitions_ns=TRANSITIONS_NS, loads_ff=LOADS_FF,
                 extracted=Path("build/extracted"), config=CONFIG):
    """Characterise one cell at one corner into OUT/CORNER/CELL.json.

    An older data file is removed first, and none is written when anything fails.
    """
    out, extracted = Path(out), Path(extracted)
    result_path = out / corner / f"{cell}.json"
    result_path.unlink(missing_ok=True)
    try:
        logic = entry(cell).logic
        if corner not in CORNERS:
            raise CharacteriseError(f"no corner {corner} ({', '.join(CORNERS)})")
        check_grid(transitions_ns, loads_ff)
        netlist = extracted / f"{cell}.spice"
        text = check_netlist(netlist, cell)
        fixture = read_fixture(Path(config), cell)

        folder = spice.run_folder(out / corner / cell)
        (folder / f"{cell}.spice").write_text(text)
        (folder / CAP_BENCH).write_text(cap_netlist(cell, corner, fixture))
        if logic:
            (folder / ARC_BENCH).write_text(arc_netlist(cell, corner, fixture))
            (folder / PIPELINE_BENCH).write_text(pipeline_netlist(cell, corner, fixture))
        (folder / DECK).write_text(deck(cell, corner, transitions_ns, loads_ff))

        points = len(transitions_ns) * len(loads_ff) if logic else 0
        timeout_s = TIMEOUT_BASE_S + TIMEOUT_PER_POINT_S * points
        start = time.monotonic()
        run = spice.run(DECK, folder, timeout_s)
        wall_s = time.monotonic() - start
        if run.returncode != 0:
            raise CharacteriseError(f"ngspice ended with status {run.returncode}: {ngspice_errors(run.log)}")
        measurements = folder / MEASUREMENTS
        if not measurements.is_file():
            raise CharacteriseError(f"ngspice wrote no {measurements}: {ngspice_errors(run.log)}")
        try:
            arcs, caps = parse_measurements(measurements.read_text(), cell, corner, transitions_ns, loads_ff)
        except CharacteriseError as error:
            errors = ngspice_errors(run.log)
            raise CharacteriseError(str(error) + (f"\n  ngspice: {errors}" if errors else "")) from None
        data = figures(cell, corner, transitions_ns, loads_ff, arcs, caps, netlist)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{cell} {corner}: {error}") from None
    except CharacteriseError as error:
        message = str(error)
        prefix = f"{cell} {corner}: "
        raise CharacteriseError(message if message.startswith(prefix) else prefix + message) from None

    partial = result_path.with_name(f".{cell}.json.partial")
    partial.write_text(dump(data))
    os.replace(partial, result_path)
    return Summary(cell, corner, points, wall_s, run.cpu_s)


def pipeline_energy_point(cell, corner, transition_ns, load_ff, folder, extracted=Path("build/extracted"),
                          config=CONFIG):
    """Energy per PC cycle of the pipeline bench at one point, which need not be on the grid: the mean over
    the states of the flipping and the keeping cycle, in fJ."""
    extracted = Path(extracted)
    try:
        if not entry(cell).logic:
            raise CharacteriseError(f"{cell} has no logic")
        text = check_netlist(extracted / f"{cell}.spice", cell)
        fixture = read_fixture(Path(config), cell)
        folder = spice.run_folder(folder)
        (folder / f"{cell}.spice").write_text(text)
        (folder / PIPELINE_BENCH).write_text(pipeline_netlist(cell, corner, fixture))
        lines = [f"* {cell} energy at {corner}, {transition_ns:g} ns, {load_ff:g} fF", "", ".control",
                 "set num_threads=1", *energy_control(cell, corner, [transition_ns], [load_ff]), ".endc", "",
                 ".end", ""]
        (folder / DECK).write_text("\n".join(lines))
        run = spice.run(DECK, folder, TIMEOUT_BASE_S)
        if run.returncode != 0:
            raise CharacteriseError(f"ngspice ended with status {run.returncode}: {ngspice_errors(run.log)}")
        measurements = folder / MEASUREMENTS
        if not measurements.is_file():
            raise CharacteriseError(f"ngspice wrote no {measurements}: {ngspice_errors(run.log)}")
    except spice.SpiceError as error:
        raise CharacteriseError(f"{cell} {corner}: {error}") from None

    supply = CORNERS[corner][1]
    states = {state.label(): state for state in entry(cell).states()}
    energies = {}
    for line in measurements.read_text().splitlines():
        key, fields = read_line(line)
        if key is None or key[0] != "energy" or key[3] not in states:
            raise CharacteriseError(f"{cell} {corner}: {line.strip()!r} is no energy measurement")
        values = {name: number(fields.get(name, "")) for name in ENERGY_KEYS}
        if any(value is None for value in values.values()):
            raise CharacteriseError(f"{cell} {corner}: a measurement failed or is garbled in {line.strip()!r}")
        state = states[key[3]]
        problems = energy_problems(values, state, entry(cell).complement(state.output), supply)
        if problems:
            raise CharacteriseError(f"{cell} {corner} {key[3]}: {'; '.join(problems)}")
        if key[3] in energies:
            raise CharacteriseError(f"{cell} {corner}: {key[3]} is measured twice")
        energies[key[3]] = sum(values[name] for name in ("rise_fj", "fall_fj", "rise_kept_fj", "fall_kept_fj")) / 2
    if set(energies) != set(states):
        missing = sorted(set(states) - set(energies))
        raise CharacteriseError(f"{cell} {corner}: no energy measurement of {missing[0]}")
    return sum(energies.values()) / len(energies)


def run_jobs(task, jobs, workers, *arguments):
    """task(cell, corner, *arguments) for each (cell, corner) of jobs on a pool of workers; the summaries of
    the runs that ended and the messages of those that failed."""
    summaries, failures = [], []
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(task, cell, corner, *arguments) for cell, corner in jobs]
        for (cell, corner), future in zip(jobs, futures):
            try:
                summaries.append(future.result())
            except CharacteriseError as error:
                failures.append(str(error))
            except Exception as error:
                failures.append(f"{cell} {corner}: {type(error).__name__}: {error}")
    return summaries, failures


def numbers(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.characterise",
                                     description="Characterise slices on their extracted netlists.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", action="append", required=True, choices=sorted(CORNERS),
                        help="a corner; given again for each further corner")
    parser.add_argument("--out", type=Path, default=Path("build/char"))
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"),
                        help="folder of the netlists written by signoff extract")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="sign-off configuration whose fixture of a cell goes into its benches")
    parser.add_argument("--transitions-ns", type=numbers, default=list(TRANSITIONS_NS), metavar="T,T,...",
                        help="a part of the grid's PC transitions, such as 0.3,2.5")
    parser.add_argument("--loads-ff", type=numbers, default=list(LOADS_FF), metavar="C,C,...",
                        help="a part of the grid's loads, such as 0.5,5")
    arguments = parser.parse_args(argv)

    try:
        for cell in arguments.cells:
            entry(cell)
        check_grid(arguments.transitions_ns, arguments.loads_ff)
        if arguments.workers < 1:
            raise CharacteriseError(f"--workers must be at least 1, not {arguments.workers}")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    jobs = [(cell, corner) for corner in dict.fromkeys(arguments.corner) for cell in dict.fromkeys(arguments.cells)]
    workers = min(arguments.workers, len(jobs))
    start = time.monotonic()
    summaries, failures = run_jobs(characterise, jobs, workers, arguments.out, arguments.transitions_ns,
                                   arguments.loads_ff, arguments.extracted, arguments.config)

    for summary in summaries:
        print(f"{summary.cell:<18} {summary.corner:<3} {summary.points:>3} points  wall {summary.wall_s:7.1f} s"
              f"  CPU {summary.cpu_s:7.1f} s  {arguments.out / summary.corner / summary.cell}.json")
    print(f"{len(summaries)} of {len(jobs)} runs done on {workers} workers in {time.monotonic() - start:.1f} s, "
          f"CPU {sum(summary.cpu_s for summary in summaries):.1f} s")
    for failure in failures:
        print(f"characterise: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
