"""The array bench of the 8-stage demonstrator, and the figures it prints.

The deck runs array_demo on its four phases at 13.56 MHz through a warm-up word and WORDS judged words, each
input and operand word shaped as a slice output on the phase before the stage it feeds. Every stage is judged
at the crest of its own phase and through its wait quarter, both taken from the stage's index and never from
the array description, against the checksum of the applied words.
"""

import argparse
import os
import random
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jouleslice import array as arrays
from jouleslice import cells as cell_table
from jouleslice import config as configuration
from jouleslice import pipecheck, pipedeck, pipefigures
from jouleslice import spice
from jouleslice.pipecheck import Tolerance
from jouleslice.pipedeck import PHASES, POINT_LIMIT, number, seconds
from jouleslice.pipefigures import need, supply
from jouleslice.spice import CORNERS

COMMAND = "python3 -m jouleslice.arraybench write"
ARRAY = "array_demo"
DECK = Path("benches/array.sp")
CONFIG = pipedeck.CONFIG
SCHEMATIC = Path("build/netlist") / f"{ARRAY}.spice"
FREQUENCY = 13.56e6
BITS = arrays.BITS

# Judged words, their seed and the largest step of the transient, in steps per cycle. Both are cut from
# the pipe benches' 16 cycles and 400 steps to hold CI inside its hour on two cores, and the second
# simulation at half the step agrees with them.
WORDS = 4
SEED = 1356
STEPS = 200
# Every bit of a stage's A word is drawn at 0 and at 1 in at least EACH_LEVEL judged words, so that the
# stage's operand can meet both levels. A word that no draw of DRAWS fits stops the generator.
EACH_LEVEL = 2
DRAWS = 1000

# The schematic js_tap ties the substrate through the kit's ptap1, which needs the resistor models.
RESISTORS = {"tt": "res_typ", "ss": "res_wcs"}
TIMEOUT_S = 1800


class ArrayBenchError(pipedeck.PipeError):
    pass


# the words

@dataclass(frozen=True)
class Words:
    """The input word and each stage's operand word by word index; index 0 warms up, the others are judged."""

    inputs: tuple
    operands: tuple

    @property
    def judged(self):
        return range(1, len(self.inputs))

    def running(self, stage, word):
        """The word on the A pairs of a stage: the input word XORed with the operand of every stage before."""
        value = self.inputs[word]
        for operand in self.operands[:stage]:
            value ^= operand[word]
        return value

    def checksum(self, stage, word):
        """The word a stage puts out."""
        return self.running(stage + 1, word)

    def states(self, stage, bit):
        """The (A, B) states that one slice sees over the judged words."""
        return {(self.running(stage, word) >> bit & 1, self.operands[stage][word] >> bit & 1) for word in self.judged}


def bit_levels(words, bit):
    return [word >> bit & 1 for word in words]


def _both_levels(words, judged):
    return all(EACH_LEVEL <= sum(bit_levels([words[c] for c in judged], bit)) <= len(judged) - EACH_LEVEL
               for bit in range(BITS))


def _draw(rng, count, fits, what):
    for _ in range(DRAWS):
        words = [rng.randrange(1 << BITS) for _ in range(count)]
        if fits(words):
            return tuple(words)
    raise ArrayBenchError(f"no {what} in {DRAWS} draws meets its conditions")


def draw_words(stages=len(arrays.DEMO_STAGES), judged=WORDS, seed=SEED):
    """The words of the bench, from a fixed seed. Each operand word is drawn until every slice of its stage
    sees each of its four (A, B) states over the judged words, and the word it passes on has each bit at both
    levels often enough for the next stage's operand to do the same."""
    rng = random.Random(seed)
    count = judged + 1
    judged_words = range(1, count)
    inputs = _draw(rng, count, lambda words: _both_levels(words, judged_words), "input word")
    operands = []
    for stage in range(stages):
        before = Words(inputs, tuple(operands))

        def fits(words, stage=stage, before=before):
            if any(len(Words(inputs, (*before.operands, words)).states(stage, bit)) < 4 for bit in range(BITS)):
                return False
            passed = [before.running(stage, word) ^ words[word] for word in range(count)]
            return stage == stages - 1 or _both_levels(passed, judged_words)

        operands.append(_draw(rng, count, fits, f"operand word of stage {stage}"))
    found = Words(inputs, tuple(operands))
    for stage in range(stages):
        for bit in range(BITS):
            if len(found.states(stage, bit)) != 4:
                raise ArrayBenchError(f"bit {bit} of stage {stage} misses a state: {sorted(found.states(stage, bit))}")
    return found


def expected(words):
    """{(stage, bit, word): level of Y} over the judged words."""
    return {(stage, bit, word): words.checksum(stage, word) >> bit & 1
            for stage in range(len(words.operands)) for bit in range(BITS) for word in words.judged}


# times in cycles of the power-clock

def crest(stage, word):
    """The crest at which a stage holds its output for a word: stage k evaluates word c in the cycle of
    PC(k mod 4) whose trough is at c + k/4."""
    return pipedeck.crest(stage, word)


def wait(stage, word):
    """The wait quarter before a stage evaluates a word: a quarter of a period centred on that trough."""
    middle = pipedeck.trough(stage, word)
    return middle - 1 / (2 * PHASES), middle + 1 / (2 * PHASES)


def stop_cycles(stages, judged=WORDS):
    """The end of the last stage's hold quarter for the last word."""
    return pipedeck.hold(stages - 1, judged)[1]


# deck text

def node(port):
    return "0" if port == "VSS" else port.lower()


def probe(stage, bit, negated, stages):
    """The node of one output rail: an inner net of the array, or a port for the last stage."""
    name = f"y{bit}_n" if negated else f"y{bit}"
    return name if stage == stages - 1 else f"xarray.s{stage}_{name}"


def measure(stage, bit, negated, what, word):
    return f"s{stage}_y{bit}{'_n' if negated else ''}_{what}_{word:02d}"


def wells(cell, fixture):
    """The well junctions of a slice kind between PC, VBN and VSS, which the extracted array leaves out."""
    lines = [line.strip() for line in fixture.strip().splitlines() if line.strip()]
    if not lines:
        raise ArrayBenchError(f"the configuration gives {cell} no well fixture")
    return [f".subckt {cell}_wells PC VBN VSS", *lines, ".ends"]


def check_description(array, words):
    """The bench's naming must be the description's: the stages, the operand of each, and the output nets
    that the probes read. Phases are not compared, because the bench takes them from the stage index."""
    stages = len(words.operands)
    if array.bits != BITS or len(array.rows) != stages:
        raise ArrayBenchError(f"{array.name} has {len(array.rows)} stages of {array.bits} bits; "
                              f"the words are for {stages} of {BITS}")
    for stage, row in enumerate(array.rows):
        slices = [instance for instance in array.row_instances(stage) if cell_table.entry(instance.cell).logic]
        if len(slices) != BITS or row.operand is None:
            raise ArrayBenchError(f"stage {stage} of {array.name} is not {BITS} slices with an operand word")
        for bit, instance in enumerate(slices):
            rails = {f"{row.operand}_{bit}", f"{row.operand}_{bit}_N"}
            if {instance.nets["B"], instance.nets["B_N"]} != rails:
                raise ArrayBenchError(f"{instance.name} takes no rails of {row.operand} bit {bit} on its B pair")
            for port, negated in (("Y", False), ("Y_N", True)):
                net = instance.nets[port].lower()
                wanted = probe(stage, bit, negated, stages).removeprefix("xarray.")
                if net != wanted:
                    raise ArrayBenchError(f"{instance.name} drives {instance.nets[port]}, not the probed {wanted}")


def sources(array, words):
    """The input word from PC3, and each stage's operand word from the phase before the stage's own."""
    last = max(len(words.inputs) - 1 + (len(array.rows) - 2) / PHASES + pipedeck.BIT_RAMP / 2,
               stop_cycles(len(array.rows), len(words.inputs) - 1))
    if last >= pipedeck.CYCLES + 1:
        raise ArrayBenchError(f"{len(words.inputs)} words run past the end of pipe's bit waveform")
    lines = []
    for bit in range(BITS):
        lines += pipedeck.operand_sources(f"a{bit}", bit_levels(words.inputs, bit), -1)
    for stage, row in enumerate(array.rows):
        for bit in range(BITS):
            lines += pipedeck.operand_sources(f"{row.operand.lower()}_{bit}",
                                              bit_levels(words.operands[stage], bit), stage - 1)
    return lines


def array_lines(array, driven):
    """The array on the ports' nodes, and the well junctions of each logic slice on its row's phase."""
    ports = [port.name for port in array.ports]
    inputs = {node(port.name) for port in array.ports if port.kind in ("data_in", "operand")}
    if inputs != set(driven):
        raise ArrayBenchError(f"the sources drive {sorted(set(driven) ^ inputs)[0]}, which is no input of {array.name} "
                              "or is left undriven")
    lines = [f"Xarray {' '.join(node(port) for port in ports)} {array.name}"]
    for instance in array.instances:
        if cell_table.entry(instance.cell).logic:
            lines.append(f"X{instance.name}_wells {node(instance.nets['PC'])} vbn 0 {instance.cell}_wells")
    return lines


def measures(stages, words):
    """Both rails of every slice and judged word at the crest and their highest value over the wait quarter."""
    lines = []
    for stage in range(stages):
        for bit in range(BITS):
            for word in words.judged:
                start, end = wait(stage, word)
                for negated in (False, True):
                    rail = f"v({probe(stage, bit, negated, stages)})"
                    lines.append(f"meas tran {measure(stage, bit, negated, 'crest', word)} find {rail} "
                                 f"at={seconds(crest(stage, word), FREQUENCY)}")
                    lines.append(f"meas tran {measure(stage, bit, negated, 'wait', word)} max {rail} "
                                 f"from={seconds(start, FREQUENCY)} to={seconds(end, FREQUENCY)}")
    return lines


def control(stages, words):
    """One transient that stops after POINT_LIMIT time points, as the pipe benches do."""
    step = number(1 / FREQUENCY / STEPS)
    return [".control", "set noaskquit", f"stop after {POINT_LIMIT}",
            f"tran {step} {seconds(stop_cycles(stages, len(words.inputs) - 1), FREQUENCY)} 0 {step}",
            "let points = length(time)", "print points", "meas tran supply_v find v(supply) at=0",
            *measures(stages, words), ".endc"]


def deck(array=None, config=CONFIG, words=None):
    """The array bench of a datapath description, array_demo by default."""
    array = array or arrays.get(ARRAY)
    words = words or draw_words(len(array.rows))
    check_description(array, words)
    stages = len(array.rows)
    title = f"array: {array.name}, {stages} stages of {BITS} bits, each judged at the crest of its own phase"
    lines = pipedeck.header(title, "the array description and the fixtures of signoff/jouleslice.toml", COMMAND)
    lines += ["", f".param freq={FREQUENCY:.6g} vbn=0", ""]
    lines += ["* well junctions on PC of each slice kind, as jouleslice.wells writes them, which the extracted",
              "* array leaves out"]
    for cell in array.cells():
        if cell_table.entry(cell).logic:
            lines += wells(cell, configuration.fixture(config, cell))
    lines += ["", "* the power-clock: 0 to vdd, each phase a quarter of a period behind the one before"]
    for phase in range(PHASES):
        lines.append(f"VPC{phase} pc{phase} 0 SIN({{vdd/2}} {{vdd/2}} {{freq}} 0 0 {(-90 - 90 * phase) % 360})")
    lines += ["Vvbn vbn 0 {vbn}", "Vsupply supply 0 {vdd}", ""]
    lines.append("* the input word from PC3, and each operand word from the phase before its stage's own")
    driven = sources(array, words)
    lines += driven
    lines += ["", "* the array, and the well junctions of every logic slice on its row's phase"]
    lines += array_lines(array, [line.split()[1] for line in driven])
    lines += [""] + control(stages, words)
    return "\n".join(lines + [".end", ""])


# our own runs: the deck with the lines that signoff puts around it, on a given netlist of the array

def own_deck(text, corner, netlist, temp=None, vbn=0.0):
    section, volts, default_temp = CORNERS[corner]
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ArrayBenchError(f"no netlist {netlist}")
    lines = [f"* {text.splitlines()[0].lstrip('* ')} at {corner}",
             f".lib cornerMOSlv.lib {section}", f".lib cornerDIO.lib dio_{corner}",
             f".lib cornerRES.lib {RESISTORS[corner]}",
             f".temp {default_temp if temp is None else f'{temp:g}'}",
             f".include {netlist.resolve()}"]
    body = text.split("\n", 1)[1]
    return "\n".join(lines) + "\n" + body.replace(".end\n", f".param vdd={volts} vbn={vbn}\n.end\n")


@dataclass(frozen=True)
class OwnRun:
    log: str
    wall_s: float
    cpu_s: float


def run_own(text, corner, folder, netlist=SCHEMATIC, temp=None, vbn=0.0, timeout_s=TIMEOUT_S):
    """Run the deck with ngspice on one thread at one point, keeping the log beside it in folder."""
    folder = spice.run_folder(Path(folder).resolve())
    path = folder / "bench.sp"
    path.write_text(own_deck(text, corner, netlist, temp, vbn))
    start = time.monotonic()
    try:
        run = spice.run(path, folder, timeout_s)
    except spice.SpiceError as error:
        raise ArrayBenchError(str(error)) from None
    wall = time.monotonic() - start
    problems = spice.error_lines(run.log)
    if run.returncode or problems:
        raise ArrayBenchError(f"ngspice failed on {path}: {(problems or ['exit status ' + str(run.returncode)])[0]}")
    return OwnRun(run.log, wall, run.cpu_s)


# figures from a log

def read_values(text):
    """The values of a log whose transient ran to its end and whose measures all succeeded."""
    values, failed = pipefigures.read_log(text)
    if need(values, "points") >= POINT_LIMIT:
        raise ArrayBenchError(f"the transient stopped at its limit of {POINT_LIMIT} time points")
    if failed:
        raise ArrayBenchError(f"{len(failed)} measurements failed, the first: {failed[0]}")
    return values


@dataclass(frozen=True)
class Reading:
    """One judged output pair: the level its Y should have, both rails at the crest and the higher rail over
    the wait quarter, and whether it passes each check at the supply `volts`."""

    stage: int
    bit: int
    word: int
    level: int
    y: float
    y_n: float
    wait: float
    volts: float

    @property
    def true(self):
        return self.y if self.level else self.y_n

    @property
    def false(self):
        return self.y_n if self.level else self.y

    @property
    def crest_wrong(self):
        return self.true <= self.volts / 2 or self.false >= self.volts / 2

    @property
    def wait_wrong(self):
        return self.wait >= self.volts / 2


def readings(values, wanted):
    """The readings of the (stage, bit, word) triples of `wanted`, each mapped to the level of its Y."""
    if not wanted:
        raise ArrayBenchError("nothing to judge")
    volts = supply(values)
    found = []
    for (stage, bit, word), level in wanted.items():
        y, y_n = (need(values, measure(stage, bit, negated, "crest", word)) for negated in (False, True))
        high = max(need(values, measure(stage, bit, negated, "wait", word)) for negated in (False, True))
        found.append(Reading(stage, bit, word, level, y, y_n, high, volts))
    return found


def judge(values, wanted):
    """The bench's figures. A triple is wrong at the crest when its true rail is at or below half the supply
    or its false rail at or above it, and wrong in the wait when either rail reaches half the supply."""
    found = readings(values, wanted)
    volts = found[0].volts
    crest_wrong = sum(reading.crest_wrong for reading in found)
    wait_wrong = sum(reading.wait_wrong for reading in found)
    return {"errors": sum(reading.crest_wrong or reading.wait_wrong for reading in found),
            "crest_errors": crest_wrong, "wait_errors": wait_wrong,
            "true_rail_pct": 100 * min(reading.true for reading in found) / volts,
            "false_rail_pct": 100 * max(reading.false for reading in found) / volts,
            "wait_pct": 100 * max(reading.wait for reading in found) / volts}


def figures(text, words=None):
    return judge(read_values(text), expected(words or draw_words()))


# Every figure of the array bench at one point against a second simulation of the same circuit with half
# of the time step, whose waveforms are written out and reduced here rather than by ngspice's measures.

CHECK_CORNER = "tt"
CHECK_TEMP = 27
SECOND_STEP_DIVISOR = 2
TOLERANCES = {"errors": Tolerance(0), "crest_errors": Tolerance(0), "wait_errors": Tolerance(0),
              "true_rail_pct": Tolerance(2.0), "false_rail_pct": Tolerance(2.0), "wait_pct": Tolerance(2.0)}


def columns(stages):
    """The wrdata columns of the second simulation: time, then both rails of every slice."""
    return ("time", *(f"v({probe(stage, bit, negated, stages)})"
                      for stage in range(stages) for bit in range(BITS) for negated in (False, True)))


def second_deck(array=None, config=CONFIG, words=None):
    """The bench's circuit, run with half of its largest step and written out as waveforms."""
    array = array or arrays.get(ARRAY)
    words = words or draw_words(len(array.rows))
    text = deck(array, config, words)
    circuit = text[:text.index(".control")]
    step = number(1 / FREQUENCY / (SECOND_STEP_DIVISOR * STEPS))
    stop = seconds(stop_cycles(len(array.rows), len(words.inputs) - 1), FREQUENCY)
    return circuit + "\n".join([".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                                 f"tran {step} {stop} 0 {step}",
                                 f"wrdata {pipecheck.WAVEFORMS} {' '.join(columns(len(array.rows))[1:])}",
                                 ".endc", ".end", ""])


def waveform_values(waves, stages, words, volts):
    """The bench's measures, by the bench's names, taken from the written waveforms."""
    times = waves["time"]
    values = {"supply_v": volts}
    for stage in range(stages):
        for bit in range(BITS):
            for negated in (False, True):
                rail = waves[f"v({probe(stage, bit, negated, stages)})"]
                for word in words.judged:
                    start, end = (at / FREQUENCY for at in wait(stage, word))
                    values[measure(stage, bit, negated, "crest", word)] = pipecheck.interpolate(
                        times, rail, crest(stage, word) / FREQUENCY)
                    values[measure(stage, bit, negated, "wait", word)] = max(
                        value for _, value in pipecheck.window(times, rail, start, end))
    return values


def check(out, netlist=Path("build/extracted") / f"{ARRAY}.spice", config=CONFIG):
    """The bench and its second simulation at the check's point, as compared rows."""
    out = Path(out)
    array = arrays.get(ARRAY)
    words = draw_words(len(array.rows))
    # the two runs, one thread each, side by side
    with ProcessPoolExecutor(max_workers=2) as pool:
        first = pool.submit(run_own, DECK.read_text(), CHECK_CORNER, out / "bench", netlist, CHECK_TEMP)
        second = pool.submit(run_own, second_deck(array, config, words), CHECK_CORNER, out / "second", netlist,
                             CHECK_TEMP)
        bench = figures(first.result().log, words)
        second.result()
    path = out / "second" / pipecheck.WAVEFORMS
    if not path.is_file():
        raise ArrayBenchError(f"the second simulation wrote no {path}")
    waves = pipecheck.read_waveforms(path.read_text(), columns(len(array.rows)))
    volts = CORNERS[CHECK_CORNER][1]
    found = judge(waveform_values(waves, len(array.rows), words, volts), expected(words))
    return pipecheck.compare_check(bench, found, TOLERANCES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.arraybench", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the array bench deck")
    write.add_argument("--out", type=Path, default=DECK)
    write.add_argument("--config", type=Path, default=CONFIG)
    read = commands.add_parser("figures", help="print the bench's figures from its ngspice log")
    read.add_argument("--log", type=Path, help="default: run.log in $SIGNOFF_DIR")
    own = commands.add_parser("run", help="run the deck on a netlist of the array at one point")
    own.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    own.add_argument("--temp", type=float, help="default: the corner's")
    own.add_argument("--netlist", type=Path, default=SCHEMATIC)
    own.add_argument("--deck", type=Path, default=DECK)
    own.add_argument("--out", type=Path, default=Path("build/arraybench/run"))
    own.add_argument("--wrong", action="store_true", help="also list every wrong (stage, bit, word)")
    second = commands.add_parser("check", help="compare the bench at one point with a second simulation")
    second.add_argument("--netlist", type=Path, default=Path("build/extracted") / f"{ARRAY}.spice")
    second.add_argument("--out", type=Path, default=Path("build/arraybench/check"))
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(deck(config=args.config))
            return 0
        if args.command == "check":
            rows = check(args.out, args.netlist)
            title = f"array at {CHECK_CORNER}, {CHECK_TEMP} C: bench against a second simulation"
            print(pipecheck.check_report({title: rows}))
            return 0 if all(row[-1] for row in rows) else 1
        if args.command == "run":
            if not args.deck.is_file():
                raise ArrayBenchError(f"no deck {args.deck}")
            run = run_own(args.deck.read_text(), args.corner, args.out, args.netlist, args.temp)
            pipefigures.print_figures(figures(run.log))
            if args.wrong:
                for reading in readings(read_values(run.log), expected(draw_words())):
                    if reading.crest_wrong or reading.wait_wrong:
                        print(f"# stage {reading.stage} bit {reading.bit} word {reading.word}: Y should be "
                              f"{reading.level}; at the crest Y {reading.y:.3f} V and Y_N {reading.y_n:.3f} V, "
                              f"{reading.wait:.3f} V at most over the wait")
            print(f"# ngspice: {run.wall_s:.1f} s wall, {run.cpu_s:.1f} s CPU", file=sys.stderr)
            return 0
        log = args.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ArrayBenchError("give --log, or run as signoff's post with SIGNOFF_DIR set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not log.is_file():
            raise ArrayBenchError(f"no log {log}")
        pipefigures.print_figures(figures(log.read_text(errors="replace")))
        return 0
    except (pipedeck.PipeError, configuration.ConfigError, arrays.ArrayError, cell_table.CellTableError) as error:
        print(f"jouleslice.arraybench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
