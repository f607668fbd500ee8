"""Four-phase pipe benches of the XOR2 slices and of the kit's sg13g2_xor2_1, and the figures they print.

A pipe bench holds three slices of one kind on PC0, PC1 and PC2 and a fourth on PC3 as the third one's load.
PC0 to PC3 are sinusoids from 0 to vdd, each a quarter of a period behind the one before. Every operand pair
comes from the phase before its slice's own: a source on PC3 feeds the first slice, and the B pairs of the
others come from sources on PC0, PC1 and PC2, each shaped as a slice output is, the phase itself while the
bit is 1 and 0 otherwise. The A pair of each later slice is the output of the slice before. The middle slice,
on PC1, is the only load of its PC source, so its energy is that source's. Each slice sits in a wrapper with
the well junction lines of its [[cell]] fixture, which jouleslice.wells writes from the drawn layout.

The middle slice sees one warm-up cycle and then a closed sequence of 16 cycles in which each of the 16
ordered transitions of (A, B) comes once: a de Bruijn sequence of order 2 over the four states, whose last
state is the warm-up state. Both frequencies run in one deck, the second after alterparam and reset. The
deck prints, per judged cycle, each output rail at the middle slice's PC crest and its highest value over
the hold quarter around the crest, and the energy and the rising-half charge of its PC source.
`python3 -m jouleslice.pipe figures BENCH` reads that log and prints the figures of the locked rows.

kit_xor2 holds four extracted sg13g2_xor2_1 in the same chain with the same sequence and rates, the middle one
on its own supply. Its B arrives through an identical sg13g2_xor2_1 whose other input is low, so that A and
B reach it together; a second chain without that gate shows the glitch energy of unaligned inputs.

`python3 -m jouleslice.pipe write` writes the decks in benches/; tests/test_pipe.py holds them equal to it.
"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import config as configuration
from jouleslice import spice
from jouleslice.spice import CORNERS

COMMAND = "python3 -m jouleslice.pipe write"
CONFIG = Path("signoff/jouleslice.toml")
BENCHES = Path("benches")
KIT_CELL = "sg13g2_xor2_1"
KIT_BENCH = "kit_xor2"

# suffix of each figure and the power-clock frequency (Hz), in the order the deck runs them
FREQUENCIES = (("13m56", 13.56e6), ("100m", 100e6))
# pc_load_ff is taken at this frequency
LOAD_FREQUENCY = "13m56"

PHASES = 4
MIDDLE = 1
SLICES = 4
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
JUDGED = 16
CYCLES = JUDGED + 1

# the largest step of the transient, per cycle, and the most time points a transient may take
MAX_STEPS = 400
POINT_LIMIT = 10000
# a bit of an operand source changes over this share of a cycle, centred on its phase's trough
BIT_RAMP = 1 / 32
# the kit chain's data sources change at this share of each cycle, with a ramp of this many seconds
KIT_OFFSET = 0.25
KIT_RAMP_S = 100e-12


class PipeError(Exception):
    pass


def de_bruijn(symbols=4, order=2):
    """The lexicographically least de Bruijn sequence: each word of `order` symbols once, read cyclically."""
    found, word = [], [0] * (symbols * order)

    def extend(t, p):
        if t > order:
            if order % p == 0:
                found.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return found


def middle_states():
    """(A, B) of the middle slice in each cycle: the warm-up cycle, then the closed sequence of 16."""
    sequence = [STATES[index] for index in de_bruijn(len(STATES), 2)]
    return [sequence[-1]] + sequence


def other_bits(count=CYCLES):
    """The B of the first, third and fourth slices in each cycle."""
    return [cycle % 2 for cycle in range(count)]


@dataclass(frozen=True)
class Operands:
    """Bits of every slice's operands by cycle: a[i][c] and b[i][c] for slice i. Only slice 0 has an A source."""

    a: tuple
    b: tuple

    def output(self, index, cycle):
        return self.a[index][cycle] ^ self.b[index][cycle]


def operands():
    """The intended operands of the four slices: the first slice's A is chosen so that its output is the A
    that the middle slice is meant to see."""
    middle = middle_states()
    others = other_bits()
    a0 = [a ^ b for (a, _), b in zip(middle, others)]
    a = [a0]
    b = [others, [state[1] for state in middle], others, others]
    for index in range(1, SLICES):
        a.append([a[index - 1][c] ^ b[index - 1][c] for c in range(CYCLES)])
    return Operands(tuple(map(tuple, a)), tuple(map(tuple, b)))


def expected():
    """The expected output of the middle slice in each cycle: the XOR of its intended operands."""
    return [a ^ b for a, b in middle_states()]


# times in cycles of the power-clock

def trough(phase, cycle):
    """Start of a slice's cycle on `phase`: the trough of its PC before it evaluates."""
    return cycle + phase / PHASES


def crest(phase, cycle):
    return trough(phase, cycle) + 0.5


def hold(phase, cycle):
    """The hold quarter of a slice: a quarter of a period centred on its PC crest."""
    middle = crest(phase, cycle)
    return middle - 1 / (2 * PHASES), middle + 1 / (2 * PHASES)


def energy_window():
    """Trough to trough of the middle slice over the 16 judged cycles."""
    return trough(MIDDLE, 1), trough(MIDDLE, CYCLES)


def stop_cycles():
    return trough(MIDDLE, CYCLES)


def number(value):
    return f"{value:.6e}"


def seconds(cycles, frequency):
    return number(cycles / frequency)


# deck text

def header(title, generator_input):
    return [f"* {title}",
            f"* Generated by {COMMAND} from {generator_input}; do not edit.",
            "* signoff supplies the models, the temperature, the cells and .param vdd and vbn of each point."]


def bit_pwl(levels, phase):
    """pwl() of time*freq for a bit on `phase`: levels[0] until the first change, each later level from the
    trough of its cycle's pulse on that phase (the phase before the slice's own). The first slice's phase is
    -1, PC3 a period early, whose pulse of cycle c starts a quarter before c."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = cycle + phase / PHASES
            points += [(at - BIT_RAMP / 2, levels[cycle - 1]), (at + BIT_RAMP / 2, levels[cycle])]
    points.append((CYCLES + 1.0, levels[-1]))
    return ", ".join(f"{time:.6g}, {level}" for time, level in points)


def operand_sources(node, bits, phase):
    """A dual-rail operand on node and node_n, driven as a slice output on `phase` would drive it."""
    pc = f"pc{phase % PHASES}"
    lines = []
    for rail, levels in ((node, bits), (f"{node}_n", [1 - bit for bit in bits])):
        lines.append(f"B{rail} {rail} 0 V = v({pc})*pwl(time*{{freq}}, {bit_pwl(levels, phase)})")
    return lines


def wrapper(cell, fixture):
    ports = cell_table.entry(cell).ports
    lines = [f".subckt {cell}_wells {' '.join(ports)}",
             f"X1 {' '.join(ports)} {cell}"]
    lines += [line.strip() for line in fixture.strip().splitlines() if line.strip()]
    return lines + [".ends"]


def slice_nodes(index):
    """Nodes of slice `index`: its A pair is the output of the slice before."""
    a = f"a{index}" if index == 0 else f"y{index - 1}"
    return {"A": a, "A_N": f"{a}_n", "B": f"b{index}", "B_N": f"b{index}_n", "Y": f"y{index}", "Y_N": f"y{index}_n",
            "PC": f"pc{index % PHASES}", "VBN": "vbn", "VSS": "0"}


def transient(frequency, steps=MAX_STEPS):
    period = 1 / frequency
    return f"tran {number(period / steps)} {seconds(stop_cycles(), frequency)} 0 {number(period / steps)}"


def pipe_measures(suffix, frequency):
    """The probes of the middle slice's outputs, then per judged cycle each rail at the crest, its highest
    value over the hold quarter and its level at the trough that ends the cycle, the energy of the 16 cycles
    and, at one frequency, the rising-half charges."""
    lines = ["let y_probe = v(y1)", "let yn_probe = v(y1_n)"]
    for cycle in range(1, CYCLES):
        at = crest(MIDDLE, cycle)
        start, end = hold(MIDDLE, cycle)
        for rail in ("y", "yn"):
            lines.append(f"meas tran {rail}_crest_{suffix}_{cycle:02d} find {rail}_probe at={seconds(at, frequency)}")
            lines.append(f"meas tran {rail}_hold_{suffix}_{cycle:02d} max {rail}_probe "
                         f"from={seconds(start, frequency)} to={seconds(end, frequency)}")
            lines.append(f"meas tran {rail}_trough_{suffix}_{cycle:02d} find {rail}_probe "
                         f"at={seconds(trough(MIDDLE, cycle + 1), frequency)}")
    start, end = energy_window()
    lines.append(f"meas tran work_{suffix} integ pc1_power from={seconds(start, frequency)} to={seconds(end, frequency)}")
    if suffix == LOAD_FREQUENCY:
        for cycle in range(1, CYCLES):
            lines.append(f"meas tran charge_{suffix}_{cycle:02d} integ pc1_current from={seconds(trough(MIDDLE, cycle), frequency)} "
                         f"to={seconds(crest(MIDDLE, cycle), frequency)}")
    return lines


def control(measures):
    """Both frequencies, the second after alterparam and reset, and the supply printed once.

    Each transient stops after POINT_LIMIT time points. Where the kit's models drive the time step down (the
    isolbox sidewall junction forward-biased at high temperature), ngspice would otherwise crawl for hours;
    the stop leaves the later measures failed and the figures unprinted."""
    lines = [".control", "set noaskquit"]
    for index, (suffix, frequency) in enumerate(FREQUENCIES):
        if index:
            lines += [f"alterparam freq={frequency:.6g}", "reset"]
        lines += ["delete all", f"stop after {POINT_LIMIT}", transient(frequency),
                  f"let points_{suffix} = length(time)", f"print points_{suffix}"]
        if not index:
            lines.append("meas tran supply_v find v(supply) at=0")
        lines += measures(suffix, frequency)
    return lines + [".endc"]


def pipe_circuit(cell, fixture):
    """The circuit of a pipe bench, with no analysis."""
    if cell_table.entry(cell).kind not in ("ecrl", "pfal"):
        raise PipeError(f"{cell} is no logic slice")
    ops = operands()
    lines = ["", f".param freq={FREQUENCIES[0][1]:.6g} vbn=0", ""]
    lines += ["* the slice with its well junctions on PC, as jouleslice.wells writes them"] + wrapper(cell, fixture) + [""]
    lines += ["* the power-clock: 0 to vdd, each phase a quarter of a period behind the one before;",
              "* only the middle slice is on VPC1, so its current is that slice's"]
    for phase in range(PHASES):
        lines.append(f"VPC{phase} pc{phase} 0 SIN({{vdd/2}} {{vdd/2}} {{freq}} 0 0 {(-90 - 90 * phase) % 360})")
    lines += ["Vsupply supply 0 {vdd}", "Vvbn vbn 0 {vbn}", ""]
    lines.append("* operands, each from the phase before its slice's own")
    lines += operand_sources("a0", ops.a[0], -1)
    for index in range(SLICES):
        lines += operand_sources(f"b{index}", ops.b[index], index - 1)
    lines += ["", "* the slices; the fourth is the third one's load"]
    ports = cell_table.entry(cell).ports
    for index in range(SLICES):
        nodes = slice_nodes(index)
        lines.append(f"X{index} {' '.join(nodes[port] for port in ports)} {cell}_wells")
    return lines + [""]


def pipe_deck(cell, fixture):
    """The pipe bench of one XOR2 slice kind."""
    lines = header(f"pipe_{cell[3:]}: four {cell} on PC0 to PC3, judged at the middle slice on PC1",
                   "cells/cells.toml and the fixture of signoff/jouleslice.toml")
    lines += pipe_circuit(cell, fixture)
    lines += ["* power and current drawn from the middle slice's PC source",
              "Bpc1_power pc1_power 0 V = -v(pc1)*i(VPC1)",
              "Bpc1_current pc1_current 0 V = -i(VPC1)", ""]
    lines += control(pipe_measures)
    return "\n".join(lines + [".end", ""])


# the kit chain's data sources change at this share of each cycle, with a ramp of this many seconds
KIT_OFFSET = 0.25
KIT_RAMP_S = 100e-12


class PipeError(Exception):
    pass


def de_bruijn(symbols=4, order=2):
    """The lexicographically least de Bruijn sequence: each word of `order` symbols once, read cyclically."""
    found, word = [], [0] * (symbols * order)

    def extend(t, p):
        if t > order:
            if order % p == 0:
                found.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return found


def middle_states():
    """(A, B) of the middle slice in each cycle: the warm-up cycle, then the closed sequence of 16."""
    sequence = [STATES[index] for index in de_bruijn(len(STATES), 2)]
    return [sequence[-1]] + sequence


def other_bits(count=CYCLES):
    """The B of the first, third and fourth slices in each cycle."""
    return [cycle % 2 for cycle in range(count)]


@dataclass(frozen=True)
class Operands:
    """Bits of every slice's operands by cycle: a[i][c] and b[i][c] for slice i. Only slice 0 has an A source."""

    a: tuple
    b: tuple

    def output(self, index, cycle):
        return self.a[index][cycle] ^ self.b[index][cycle]


def operands():
    """The intended operands of the four slices: the first slice's A is chosen so that its output is the A
    that the middle slice is meant to see."""
    middle = middle_states()
    others = other_bits()
    a0 = [a ^ b for (a, _), b in zip(middle, others)]
    a = [a0]
    b = [others, [state[1] for state in middle], others, others]
    for index in range(1, SLICES):
        a.append([a[index - 1][c] ^ b[index - 1][c] for c in range(CYCLES)])
    return Operands(tuple(map(tuple, a)), tuple(map(tuple, b)))


def expected():
    """The expected output of the middle slice in each cycle: the XOR of its intended operands."""
    return [a ^ b for a, b in middle_states()]


# times in cycles of the power-clock

def trough(phase, cycle):
    """Start of a slice's cycle on `phase`: the trough of its PC before it evaluates."""
    return cycle + phase / PHASES


def crest(phase, cycle):
    return trough(phase, cycle) + 0.5


def hold(phase, cycle):
    """The hold quarter of a slice: a quarter of a period centred on its PC crest."""
    middle = crest(phase, cycle)
    return middle - 1 / (2 * PHASES), middle + 1 / (2 * PHASES)


def energy_window():
    """Trough to trough of the middle slice over the 16 judged cycles."""
    return trough(MIDDLE, 1), trough(MIDDLE, CYCLES)


def stop_cycles():
    return trough(MIDDLE, CYCLES)


def number(value):
    return f"{value:.6e}"


def seconds(cycles, frequency):
    return number(cycles / frequency)


# deck text

def header(title, generator_input):
    return [f"* {title}",
            f"* Generated by {COMMAND} from {generator_input}; do not edit.",
            "* signoff supplies the models, the temperature, the cells and .param vdd and vbn of each point."]


def bit_pwl(levels, phase):
    """pwl() of time*freq for a bit on `phase`: levels[0] until the first change, each later level from the
    trough of its cycle's pulse on that phase (the phase before the slice's own). The first slice's phase is
    -1, PC3 a period early, whose pulse of cycle c starts a quarter before c."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = cycle + phase / PHASES
            points += [(at - BIT_RAMP / 2, levels[cycle - 1]), (at + BIT_RAMP / 2, levels[cycle])]
    points.append((CYCLES + 1.0, levels[-1]))
    return ", ".join(f"{time:.6g}, {level}" for time, level in points)


def operand_sources(node, bits, phase):
    """A dual-rail operand on node and node_n, driven as a slice output on `phase` would drive it."""
    pc = f"pc{phase % PHASES}"
    lines = []
    for rail, levels in ((node, bits), (f"{node}_n", [1 - bit for bit in bits])):
        lines.append(f"B{rail} {rail} 0 V = v({pc})*pwl(time*{{freq}}, {bit_pwl(levels, phase)})")
    return lines


def wrapper(cell, fixture):
    ports = cell_table.entry(cell).ports
    lines = [f".subckt {cell}_wells {' '.join(ports)}",
             f"X1 {' '.join(ports)} {cell}"]
    lines += [line.strip() for line in fixture.strip().splitlines() if line.strip()]
    return lines + [".ends"]


def slice_nodes(index):
    """Nodes of slice `index`: its A pair is the output of the slice before."""
    a = f"a{index}" if index == 0 else f"y{index - 1}"
    return {"A": a, "A_N": f"{a}_n", "B": f"b{index}", "B_N": f"b{index}_n", "Y": f"y{index}", "Y_N": f"y{index}_n",
            "PC": f"pc{index % PHASES}", "VBN": "vbn", "VSS": "0"}


def transient(frequency, steps=MAX_STEPS):
    period = 1 / frequency
    return f"tran {number(period / steps)} {seconds(stop_cycles(), frequency)} 0 {number(period / steps)}"


def pipe_measures(suffix, frequency):
    """The probes of the middle slice's outputs, then per judged cycle each rail at the crest, its highest
    value over the hold quarter and its level at the trough that ends the cycle, the energy of the 16 cycles
    and, at one frequency, the rising-half charges."""
    lines = ["let y_probe = v(y1)", "let yn_probe = v(y1_n)"]
    for cycle in range(1, CYCLES):
        at = crest(MIDDLE, cycle)
        start, end = hold(MIDDLE, cycle)
        for rail in ("y", "yn"):
            lines.append(f"meas tran {rail}_crest_{suffix}_{cycle:02d} find {rail}_probe at={seconds(at, frequency)}")
            lines.append(f"meas tran {rail}_hold_{suffix}_{cycle:02d} max {rail}_probe "
                         f"from={seconds(start, frequency)} to={seconds(end, frequency)}")
            lines.append(f"meas tran {rail}_trough_{suffix}_{cycle:02d} find {rail}_probe "
                         f"at={seconds(trough(MIDDLE, cycle + 1), frequency)}")
    start, end = energy_window()
    lines.append(f"meas tran work_{suffix} integ pc1_power from={seconds(start, frequency)} to={seconds(end, frequency)}")
    if suffix == LOAD_FREQUENCY:
        for cycle in range(1, CYCLES):
            lines.append(f"meas tran charge_{suffix}_{cycle:02d} integ pc1_current from={seconds(trough(MIDDLE, cycle), frequency)} "
                         f"to={seconds(crest(MIDDLE, cycle), frequency)}")
    return lines


def control(measures):
    """Both frequencies, the second after alterparam and reset, and the supply printed once.

    Each transient stops after POINT_LIMIT time points. Where the kit's models drive the time step down (the
    isolbox sidewall junction forward-biased at high temperature), ngspice would otherwise crawl for hours;
    the stop leaves the later measures failed and the figures unprinted."""
    lines = [".control", "set noaskquit"]
    for index, (suffix, frequency) in enumerate(FREQUENCIES):
        if index:
            lines += [f"alterparam freq={frequency:.6g}", "reset"]
        lines += ["delete all", f"stop after {POINT_LIMIT}", transient(frequency),
                  f"let points_{suffix} = length(time)", f"print points_{suffix}"]
        if not index:
            lines.append("meas tran supply_v find v(supply) at=0")
        lines += measures(suffix, frequency)
    return lines + [".endc"]


def pipe_deck(cell, fixture):
    """The pipe bench of one XOR2 slice kind."""
    if cell_table.entry(cell).kind not in ("ecrl", "pfal"):
        raise PipeError(f"{cell} is no logic slice")
    ops = operands()
    lines = header(f"pipe_{cell[3:]}: four {cell} on PC0 to PC3, judged at the middle slice on PC1",
                   "cells/cells.toml and the fixture of signoff/jouleslice.toml")
    lines += ["", f".param freq={FREQUENCIES[0][1]:.6g} vbn=0", ""]
    lines += ["* the slice with its well junctions on PC, as jouleslice.wells writes them"] + wrapper(cell, fixture) + [""]
    lines += ["* the power-clock: 0 to vdd, each phase a quarter of a period behind the one before;",
              "* only the middle slice is on VPC1, so its current is that slice's"]
    for phase in range(PHASES):
        lines.append(f"VPC{phase} pc{phase} 0 SIN({{vdd/2}} {{vdd/2}} {{freq}} 0 0 {(-90 - 90 * phase) % 360})")
    lines += ["Vsupply supply 0 {vdd}", "Vvbn vbn 0 {vbn}", ""]
    lines.append("* operands, each from the phase before its slice's own")
    lines += operand_sources("a0", ops.a[0], -1)
    for index in range(SLICES):
        lines += operand_sources(f"b{index}", ops.b[index], index - 1)
    lines += ["", "* the slices; the fourth is the third one's load"]
    for index in range(SLICES):
        nodes = slice_nodes(index)
        ports = cell_table.entry(cell).ports
        lines.append(f"X{index} {' '.join(nodes[port] for port in ports)} {cell}_wells")
    lines += ["", "* power and current drawn from the middle slice's PC source",
              "Bpc1_power pc1_power 0 V = -v(pc1)*i(VPC1)",
              "Bpc1_current pc1_current 0 V = -i(VPC1)", ""]
    lines += control(pipe_measures)
    return "\n".join(lines + [".end", ""])


# the kit chain

def kit_levels():
    """Bits of the kit chain's sources by cycle: first cell A and B, middle B, third B, fourth B."""
    ops = operands()
    return {"ka0": ops.a[0], "kb0": ops.b[0], "kb1": ops.b[1], "kb2": ops.b[2], "kb3": ops.b[3]}


def kit_pwl(levels):
    """PWL points of a data source: each change a ramp of KIT_RAMP_S at KIT_OFFSET into its cycle."""
    high = {0: "0", 1: "{vdd}"}
    points = [("0", high[levels[0]])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = cycle + KIT_OFFSET
            points += [(f"{{{at:g}/freq-{KIT_RAMP_S / 2:g}}}", high[levels[cycle - 1]]),
                       (f"{{{at:g}/freq+{KIT_RAMP_S / 2:g}}}", high[levels[cycle]])]
    points.append((f"{{{CYCLES + 1}/freq}}", high[levels[-1]]))
    return " ".join(f"{time} {level}" for time, level in points)


def kit_changes():
    """Cycles of the judged sequence in which the middle cell's output changes, and the input that moves it."""
    ops = operands()
    found = []
    for cycle in range(1, CYCLES):
        a_moves = ops.a[1][cycle] != ops.a[1][cycle - 1]
        b_moves = ops.b[1][cycle] != ops.b[1][cycle - 1]
        if a_moves != b_moves:
            found.append((cycle, "kx0" if a_moves else "kb1m"))
    return found


def kit_measures(suffix, frequency):
    start, end = 1, CYCLES
    lines = [f"meas tran work_{suffix} integ vddm_power from={seconds(start, frequency)} to={seconds(end, frequency)}",
             f"meas tran work_unaligned_{suffix} integ vddu_power from={seconds(start, frequency)} "
             f"to={seconds(end, frequency)}"]
    if suffix == FREQUENCIES[0][0]:
        lines.append("let half = supply_v/2")
        for cycle, source in kit_changes():
            at = seconds(cycle, frequency)
            lines.append(f"meas tran delay_{cycle:02d} trig v({source}) val=$&half td={at} cross=1 "
                         f"targ v(kx1) val=$&half td={at} cross=1")
    return lines


def kit_circuit():
    lines = ["", f".param freq={FREQUENCIES[0][1]:.6g}", "",
             "Vdd vdd 0 {vdd}", "Vddm vddm 0 {vdd}", "Vddu vddu 0 {vdd}", "Vsupply supply 0 {vdd}", ""]
    lines.append("* data sources, a new word each cycle")
    for node, levels in kit_levels().items():
        lines.append(f"V{node} {node} 0 PWL({kit_pwl(levels)})")
    return lines + ["",
                    "* aligned chain: the middle cell (on vddm) takes its B through an identical cell, as its A",
                    f"XK0 kx0 ka0 kb0 vdd 0 {KIT_CELL}",
                    f"XKB kb1m kb1 0 vdd 0 {KIT_CELL}",
                    f"XK1 kx1 kx0 kb1m vddm 0 {KIT_CELL}",
                    f"XK2 kx2 kx1 kb2 vdd 0 {KIT_CELL}",
                    f"XK3 kx3 kx2 kb3 vdd 0 {KIT_CELL}",
                    "",
                    "* unaligned chain: the middle cell (on vddu) takes its B straight from the source",
                    f"XU0 ux0 ka0 kb0 vdd 0 {KIT_CELL}",
                    f"XU1 ux1 ux0 kb1 vddu 0 {KIT_CELL}",
                    f"XU2 ux2 ux1 kb2 vdd 0 {KIT_CELL}",
                    f"XU3 ux3 ux2 kb3 vdd 0 {KIT_CELL}",
                    ""]


def kit_deck():
    lines = header(f"{KIT_BENCH}: four {KIT_CELL} in the pipe chain, judged at the middle cell",
                   "the sequence of the pipe benches")
    lines += kit_circuit()
    lines += ["* power drawn by the two middle cells",
              "Bvddm_power vddm_power 0 V = -v(vddm)*i(Vddm)",
              "Bvddu_power vddu_power 0 V = -v(vddu)*i(Vddu)",
              ""]
    lines += control(kit_measures)
    return "\n".join(lines + [".end", ""])


def decks(config=CONFIG):
    """{file name: text} of every bench deck."""
    found = {}
    for cell in cell_table.names("logic"):
        entry = cell_table.entry(cell)
        if entry.function != "A ^ B":
            continue
        found[f"pipe_{cell[3:]}.sp"] = pipe_deck(cell, configuration.fixture(config, cell))
    found[f"{KIT_BENCH}.sp"] = kit_deck()
    return found


# our own runs of a deck, as signoff runs it: the kit's models, the point's temperature and parameters, and
# the extracted netlists of the cells it holds

DIODE_SECTIONS = {"tt": "dio_tt", "ss": "dio_ss"}


def deck_cells(text):
    """The extracted cells that a deck instantiates: ours and the kit's."""
    names = set(re.findall(r"(?im)^X\S*\s.*?\s(js_\w+|sg13g2_\w+)\s*$", text))
    return sorted(name for name in names if not name.endswith("_wells"))


def own_deck(text, corner, temp=None, vbn=0.0, netlists=Path("build/extracted")):
    """The deck with the lines that signoff puts around it at one point."""
    section, volts, default_temp = CORNERS[corner]
    files = [Path(netlists) / f"{cell}.spice" for cell in deck_cells(text)]
    for path in files:
        if not path.is_file():
            raise PipeError(f"no extracted netlist {path}")
    body = text.split("\n", 1)[1]
    lines = [f"* {text.splitlines()[0].lstrip('* ')} at {corner}",
             f".lib cornerMOSlv.lib {section}", f".lib cornerDIO.lib {DIODE_SECTIONS[corner]}",
             f".temp {default_temp if temp is None else temp}"]
    lines += [f".include {path.resolve()}" for path in files]
    return "\n".join(lines) + "\n" + body.replace(".end\n", f".param vdd={volts} vbn={vbn}\n.end\n")


def run_own(text, corner, folder, temp=None, vbn=0.0, netlists=Path("build/extracted"), timeout_s=600):
    """Run a bench deck with ngspice on one thread at one point; the log's text."""
    folder = spice.run_folder(Path(folder).resolve())
    deck = folder / "bench.sp"
    deck.write_text(own_deck(text, corner, temp, vbn, netlists))
    try:
        run = spice.run(deck, folder, timeout_s)
    except spice.SpiceError as error:
        raise PipeError(str(error)) from None
    problems = [line for line in run.log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if run.returncode or problems:
        raise PipeError(f"ngspice failed on {deck}: {(problems or ['exit status ' + str(run.returncode)])[0]}")
    return run.log


# figures from a log

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_log(text):
    """{name: value} of the 'name = number' lines of a log, and the measures that ngspice marked as failed.
    A name printed twice or with no finite number fails."""
    found, failed = {}, []
    for line in text.splitlines():
        if re.match(r"^\s*\.?meas\w*\s", line, re.I) and "failed" in line.lower():
            failed.append(line.strip())
            continue
        match = _LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            raise PipeError(f"{name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise PipeError(f"{name} is not finite: {line.strip()}")
        if name in found:
            raise PipeError(f"{name} is printed twice")
        found[name] = value
    return found, failed


def read_values(text):
    """The values of a log whose transients all ran to their end and whose measures all succeeded."""
    values, failed = read_log(text)
    for suffix, _ in FREQUENCIES:
        points = need(values, f"points_{suffix}")
        if points >= POINT_LIMIT:
            raise PipeError(f"the {suffix} transient stopped at its limit of {POINT_LIMIT} time points")
    if failed:
        raise PipeError(f"{len(failed)} measurements failed, the first: {failed[0]}")
    return values


def need(values, name):
    if name not in values:
        raise PipeError(f"the log has no {name}")
    return values[name]


def supply(values):
    volts = need(values, "supply_v")
    if not 0.5 <= volts <= 2.0:
        raise PipeError(f"supply_v is {volts:g} V, outside 0.5 to 2 V")
    return volts


def pipe_figures(values):
    """The figures of a pipe bench's locked rows, from its measured values."""
    volts = supply(values)
    wanted = expected()
    figures = {}
    for suffix, _ in FREQUENCIES:
        errors, true_low, false_high, leftover = 0, math.inf, -math.inf, -math.inf
        for cycle in range(1, CYCLES):
            rails = {rail: (need(values, f"{rail}_crest_{suffix}_{cycle:02d}"), need(values, f"{rail}_hold_{suffix}_{cycle:02d}"))
                     for rail in ("y", "yn")}
            leftover = max(leftover, *(need(values, f"{rail}_trough_{suffix}_{cycle:02d}") for rail in ("y", "yn")))
            true, false = ("y", "yn") if wanted[cycle] else ("yn", "y")
            true_crest, false_crest = rails[true][0], rails[false][0]
            if true_crest <= volts / 2 or false_crest >= volts / 2:
                errors += 1
            true_low = min(true_low, true_crest)
            false_high = max(false_high, rails[false][1])
        figures[f"errors_{suffix}"] = errors
        figures[f"true_rail_pct_{suffix}"] = 100 * true_low / volts
        figures[f"false_rail_pct_{suffix}"] = 100 * false_high / volts
        figures[f"leftover_pct_{suffix}"] = 100 * leftover / volts
        work = need(values, f"work_{suffix}")
        figures[f"energy_fj_{suffix}"] = work / JUDGED * 1e15
    charges = [need(values, f"charge_{LOAD_FREQUENCY}_{cycle:02d}") for cycle in range(1, CYCLES)]
    figures["pc_load_ff"] = sum(charges) / len(charges) / volts * 1e15
    return figures


def kit_figures(values):
    supply(values)
    figures = {}
    for suffix, _ in FREQUENCIES:
        aligned = need(values, f"work_{suffix}") / JUDGED * 1e15
        unaligned = need(values, f"work_unaligned_{suffix}") / JUDGED * 1e15
        figures[f"energy_fj_{suffix}"] = aligned
        figures[f"glitch_fj_{suffix}"] = unaligned - aligned
    delays = [need(values, f"delay_{cycle:02d}") for cycle, _ in kit_changes()]
    if any(delay <= 0 for delay in delays):
        raise PipeError("a delay of the middle cell is not positive")
    figures["delay_ps"] = sum(delays) / len(delays) * 1e12
    return figures


def figures(bench, text):
    values = read_values(text)
    if bench == KIT_BENCH:
        return kit_figures(values)
    if not re.fullmatch(r"pipe_\w+", bench):
        raise PipeError(f"{bench} is no pipe or kit bench")
    return pipe_figures(values)


# Every figure of pipe_ecrl_xor2 and kit_xor2 at one point against a second simulation of the same circuit
# with a quarter of the time step, whose waveforms are written out and reduced here rather than by ngspice's
# measures.

CHECK_CELL = "js_ecrl_xor2"
CHECK_CORNER = "tt"
CHECK_TEMP = 27
CHECK_SUFFIX = "13m56"
WAVEFORMS = "waveforms.txt"
PIPE_WAVEFORMS = ("time", "v(pc1)", "i(vpc1)", "v(y1)", "v(y1_n)")
KIT_WAVEFORMS = ("time", "v(vddm)", "i(vddm)", "v(vddu)", "i(vddu)", "v(kx0)", "v(kb1m)", "v(kx1)")
SECOND_STEPS = 4 * MAX_STEPS


@dataclass(frozen=True)
class Tolerance:
    """Largest difference allowed between the bench and the second simulation: a share of the second's
    value, or an amount in the figure's own unit."""

    amount: float
    relative: bool = False

    def within(self, first, other):
        if self.relative:
            return other > 0 and abs(first - other) <= self.amount * other
        return abs(first - other) <= self.amount

    def text(self):
        return f"{100 * self.amount:g}%" if self.relative else f"{self.amount:g}"


PIPE_TOLERANCES = {"errors": Tolerance(0), "true_rail_pct": Tolerance(2.0), "false_rail_pct": Tolerance(2.0),
                   "leftover_pct": Tolerance(2.0), "energy_fj": Tolerance(0.10, True),
                   "pc_load_ff": Tolerance(0.10, True)}
KIT_TOLERANCES = {"energy_fj": Tolerance(0.10, True), "glitch_fj": Tolerance(0.20, True),
                  "delay_ps": Tolerance(0.10, True)}


def waveform_control(frequency, columns):
    return [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", transient(frequency, SECOND_STEPS),
            f"wrdata {WAVEFORMS} {' '.join(columns[1:])}", ".endc", ".end", ""]


def second_pipe_deck(cell, fixture):
    frequency = dict(FREQUENCIES)[CHECK_SUFFIX]
    lines = header(f"second simulation of pipe_{cell[3:]} at {CHECK_SUFFIX}, written out as waveforms",
                   "cells/cells.toml and the fixture of signoff/jouleslice.toml")
    return "\n".join(lines + pipe_circuit(cell, fixture) + waveform_control(frequency, PIPE_WAVEFORMS))


def second_kit_deck():
    frequency = dict(FREQUENCIES)[CHECK_SUFFIX]
    lines = header(f"second simulation of {KIT_BENCH} at {CHECK_SUFFIX}, written out as waveforms",
                   "the sequence of the pipe benches")
    return "\n".join(lines + kit_circuit() + waveform_control(frequency, KIT_WAVEFORMS))


def read_waveforms(text, columns):
    """{column: [values]} of a wrdata file with one time column and the given columns."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise PipeError("the waveform file is empty")
    names = [name.lower() for name in lines[0]]
    if names != list(columns):
        raise PipeError(f"the waveform file has the columns {' '.join(names)}, not {' '.join(columns)}")
    rows = []
    for number_, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PipeError(f"line {number_} of the waveform file is not numbers") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise PipeError(f"line {number_} of the waveform file has not {len(names)} finite numbers")
        rows.append(row)
    times = [row[0] for row in rows]
    if len(rows) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PipeError("the waveform file has fewer than two rows or a time that does not rise")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def interpolate(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise PipeError(f"{at:.4e} s is outside the waveform ({times[0]:.4e} to {times[-1]:.4e} s)")
    for index in range(1, len(times)):
        if times[index] >= at:
            share = (at - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window(times, values, start, end):
    """The samples from start to end, with the values at both ends interpolated."""
    inner = [(time, value) for time, value in zip(times, values) if start < time < end]
    return [(start, interpolate(times, values, start))] + inner + [(end, interpolate(times, values, end))]


def integral(times, values, start, end):
    points = window(times, values, start, end)
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def crossing(times, values, level, after):
    """The first time after `after` at which values cross level, by linear interpolation."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        v0, v1 = values[index - 1], values[index]
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return times[index - 1] + (level - v0) / (v1 - v0) * (times[index] - times[index - 1])
    raise PipeError(f"nothing crosses {level:g} V after {after:.4e} s")


def pipe_waveform_figures(waves, frequency, volts):
    """The figures of the pipe rows at one frequency, and pc_load_ff, from the middle slice's waveforms."""
    times = waves["time"]
    power = [-v * i for v, i in zip(waves["v(pc1)"], waves["i(vpc1)"])]
    current = [-i for i in waves["i(vpc1)"]]
    start, end = energy_window()
    wanted = expected()
    errors, true_low, false_high, leftover, charge = 0, math.inf, -math.inf, -math.inf, 0.0
    for cycle in range(1, CYCLES):
        true, false = ("v(y1)", "v(y1_n)") if wanted[cycle] else ("v(y1_n)", "v(y1)")
        at = crest(MIDDLE, cycle) / frequency
        true_crest, false_crest = interpolate(times, waves[true], at), interpolate(times, waves[false], at)
        errors += true_crest <= volts / 2 or false_crest >= volts / 2
        true_low = min(true_low, true_crest)
        first, last = hold(MIDDLE, cycle)
        false_high = max(false_high, max(value for _, value in window(times, waves[false], first / frequency, last / frequency)))
        after = trough(MIDDLE, cycle + 1) / frequency
        leftover = max(leftover, interpolate(times, waves["v(y1)"], after), interpolate(times, waves["v(y1_n)"], after))
        charge += integral(times, current, trough(MIDDLE, cycle) / frequency, crest(MIDDLE, cycle) / frequency)
    return {"errors": errors, "true_rail_pct": 100 * true_low / volts, "false_rail_pct": 100 * false_high / volts,
            "leftover_pct": 100 * leftover / volts,
            "energy_fj": integral(times, power, start / frequency, end / frequency) / JUDGED * 1e15,
            "pc_load_ff": charge / JUDGED / volts * 1e15}


def kit_waveform_figures(waves, frequency, volts):
    """Energy of the aligned middle cell, the glitch energy of the unaligned one and the mean delay."""
    times = waves["time"]
    energies = {}
    for supply in ("vddm", "vddu"):
        power = [-v * i for v, i in zip(waves[f"v({supply})"], waves[f"i({supply})"])]
        energies[supply] = integral(times, power, 1 / frequency, CYCLES / frequency) / JUDGED * 1e15
    delays = []
    for cycle, source in kit_changes():
        start = cycle / frequency
        delays.append(crossing(times, waves["v(kx1)"], volts / 2, start) - crossing(times, waves[f"v({source})"], volts / 2, start))
    return {"energy_fj": energies["vddm"], "glitch_fj": energies["vddu"] - energies["vddm"],
            "delay_ps": sum(delays) / len(delays) * 1e12}


def compare_check(bench, second, tolerances):
    """Rows (figure, bench value, second value, tolerance text, within) for each figure of the check."""
    rows = []
    for name, tolerance in tolerances.items():
        if name not in bench or name not in second:
            raise PipeError(f"the check has no {name} from {'the bench' if name not in bench else 'the second simulation'}")
        rows.append((name, bench[name], second[name], tolerance.text(), tolerance.within(bench[name], second[name])))
    return rows


def second_run(text, folder, columns, netlists):
    run_own(text, CHECK_CORNER, folder, temp=CHECK_TEMP, netlists=netlists)
    path = Path(folder) / WAVEFORMS
    if not path.is_file():
        raise PipeError(f"the second simulation wrote no {path}")
    return read_waveforms(path.read_text(), columns)


def check(out, netlists=Path("build/extracted"), config=CONFIG):
    """Both benches and their second simulations at the check's point; {bench: compared rows}."""
    out, frequency, volts = Path(out), dict(FREQUENCIES)[CHECK_SUFFIX], CORNERS[CHECK_CORNER][1]
    pipe_bench = f"pipe_{CHECK_CELL[3:]}"
    found = figures(pipe_bench, run_own((BENCHES / f"{pipe_bench}.sp").read_text(), CHECK_CORNER, out / "pipe",
                                        temp=CHECK_TEMP, netlists=netlists))
    bench = {name: found[name if name == "pc_load_ff" else f"{name}_{CHECK_SUFFIX}"] for name in PIPE_TOLERANCES}
    waves = second_run(second_pipe_deck(CHECK_CELL, configuration.fixture(config, CHECK_CELL)), out / "pipe_second",
                       PIPE_WAVEFORMS, netlists)
    rows = {pipe_bench: compare_check(bench, pipe_waveform_figures(waves, frequency, volts), PIPE_TOLERANCES)}

    found = figures(KIT_BENCH, run_own((BENCHES / f"{KIT_BENCH}.sp").read_text(), CHECK_CORNER, out / "kit",
                                       temp=CHECK_TEMP, netlists=netlists))
    bench = {name: found[name if name == "delay_ps" else f"{name}_{CHECK_SUFFIX}"] for name in KIT_TOLERANCES}
    waves = second_run(second_kit_deck(), out / "kit_second", KIT_WAVEFORMS, netlists)
    rows[KIT_BENCH] = compare_check(bench, kit_waveform_figures(waves, frequency, volts), KIT_TOLERANCES)
    return rows


def check_report(rows):
    lines = []
    for bench, compared in rows.items():
        lines += [f"{bench} at {CHECK_CORNER}, {CHECK_TEMP} C, {CHECK_SUFFIX}: bench against a second simulation",
                  f"{'figure':16} {'bench':>10} {'second':>10} {'tolerance':>10}  verdict"]
        lines += [f"{name:16} {first:10.4g} {other:10.4g} {text:>10}  {'within' if within else 'OUTSIDE'}"
                  for name, first, other, text, within in compared]
        lines.append("")
    return "\n".join(lines)


# the results table of a sign-off run

LIMITS = Path("signoff/jouleslice.limits.toml")
RESULTS = Path("doc/pipe_results.rst")
_POINT = re.compile(r"(tt|ss)_temp_(-?\d+(?:\.\d+)?)(?:_vbn_(-?\d+(?:\.\d+)?))?")
PIPE_COLUMNS = ("errors", "true_rail_pct", "false_rail_pct", "leftover_pct", "energy_fj")
KIT_COLUMNS = ("energy_fj_13m56", "energy_fj_100m", "glitch_fj_13m56", "glitch_fj_100m", "delay_ps")


def limits(path=LIMITS):
    """{figure: (min, max)} of the locked spec rows."""
    data = configuration.load(path)
    return {row["figure"]: (row.get("min"), row.get("max")) for row in data.get("spec", [])}


def run_points(run, bench):
    """{(corner, temp, vbn): figures} of every point of a bench in a sign-off run folder, None for a point
    whose run printed no figures."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PipeError(f"the run {run} has no folder spec/{bench}")
    found = {}
    for point in sorted(folder.iterdir()):
        match = _POINT.fullmatch(point.name)
        if not match:
            raise PipeError(f"{point} is no point of the form CORNER_temp_T or CORNER_temp_T_vbn_V")
        if not (point / "run.log").is_file():
            raise PipeError(f"{point} has no run.log")
        key = (match[1], float(match[2]), float(match[3] or 0.0))
        log = point / "post.log"
        found[key] = read_log(log.read_text(errors="replace"))[0] if log.is_file() else None
    if not found:
        raise PipeError(f"{folder} holds no point")
    return found


def cell_text(value, bounds):
    low, high = bounds
    text = f"{value:.0f}" if float(value).is_integer() and abs(value) < 1000 else f"{value:.3g}"
    broken = (low is not None and value < low) or (high is not None and value > high)
    return f"**{text}**" if broken else text


def results_table(run, commit, date, limits_path=LIMITS):
    bounds = limits(limits_path)
    lines = [".. Generated by python3 -m jouleslice.pipe table from the sign-off run folder; do not edit.", "",
             f"The figures below come from ``signoff run signoff/jouleslice.toml`` on commit {commit}, {date}. "
             "Bold values break their spec row.", ""]
    for cell in cell_table.names("logic"):
        bench = f"pipe_{cell[3:]}"
        if not (Path(run) / "spec" / bench).is_dir():
            continue
        points = run_points(run, bench)
        lines += [bench, "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
        heads = ["Corner", "T (C)", "VBN (V)"] + [f"{name.replace('_pct', ' %').replace('_fj', ' fJ').replace('_', ' ')} {suffix}"
                                                 for suffix, _ in FREQUENCIES for name in PIPE_COLUMNS] + ["pc load fF"]
        lines += [f"   * - {heads[0]}"] + [f"     - {head}" for head in heads[1:]]
        for (corner, temp, vbn), values in points.items():
            cells = [corner, f"{temp:g}", f"{vbn:g}"]
            if values is None:
                cells += ["no figure"] * (len(heads) - 3)
            else:
                for suffix, _ in FREQUENCIES:
                    for name in PIPE_COLUMNS:
                        figure = f"{name}_{suffix}"
                        cells.append(cell_text(need(values, figure), bounds.get(f"{bench}.{figure}", (None, None))))
                cells.append(cell_text(need(values, "pc_load_ff"), (None, None)))
            lines += [f"   * - {cells[0]}"] + [f"     - {text}" for text in cells[1:]]
        lines.append("")
    points = run_points(run, KIT_BENCH)
    lines += [KIT_BENCH, "~" * len(KIT_BENCH), "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - T (C)"] + [f"     - {name.replace('_fj', ' fJ').replace('_ps', ' ps').replace('_', ' ')}"
                                                 for name in KIT_COLUMNS]
    for (corner, temp, _), values in points.items():
        if values is None:
            raise PipeError(f"the {KIT_BENCH} run at {corner}, {temp:g} C printed no figures")
        lines += [f"   * - {corner}", f"     - {temp:g}"] + [f"     - {need(values, name):.3g}" for name in KIT_COLUMNS]
    return "\n".join(lines + [""])


def run_commit(output):
    """The commit of the working tree, which must hold no change but the table itself."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                                 check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PipeError(f"git cannot name the commit: {error}") from None
    others = [line[3:] for line in changed if line[3:] != str(output)]
    if others:
        raise PipeError(f"the working tree has changes ({', '.join(others)}), so no commit names the run")
    return commit


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.pipe", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the bench decks")
    write.add_argument("--out", type=Path, default=BENCHES)
    write.add_argument("--config", type=Path, default=CONFIG)
    read = commands.add_parser("figures", help="print a bench's figures from its ngspice log")
    read.add_argument("bench")
    read.add_argument("--log", type=Path, help="default: run.log in $SIGNOFF_DIR")
    second = commands.add_parser("check", help="compare pipe_ecrl_xor2 and kit_xor2 at one point with second simulations")
    second.add_argument("--out", type=Path, default=Path("build/pipe"))
    second.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    table = commands.add_parser("table", help="write the results table of a sign-off run")
    table.add_argument("--run", type=Path, default=Path("build/signoff/jouleslice"))
    table.add_argument("--out", type=Path, default=RESULTS)
    table.add_argument("--commit", help="the commit that the run judged, where it is not the working tree's")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            report = args.run / "report.json"
            if not report.is_file():
                raise PipeError(f"no {report}")
            date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
            commit = args.commit or run_commit(args.out)
            args.out.write_text(results_table(args.run, commit, date))
            return 0
        if args.command == "write":
            args.out.mkdir(parents=True, exist_ok=True)
            for name, text in decks(args.config).items():
                (args.out / name).write_text(text)
            return 0
        if args.command == "check":
            rows = check(args.out, args.netlists)
            print(check_report(rows), end="")
            return 0 if all(row[-1] for compared in rows.values() for row in compared) else 1
        log = args.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise PipeError("give --log, or run as signoff's post with SIGNOFF_DIR set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not log.is_file():
            raise PipeError(f"no log {log}")
        print_figures(figures(args.bench, log.read_text(errors="replace")))
        return 0
    except (PipeError, configuration.ConfigError, cell_table.CellTableError) as error:
        print(f"jouleslice.pipe: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
