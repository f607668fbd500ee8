"""Setup and hold of each input pair of a slice to PC rising, on the characteriser's pipeline bench.

A pair's operand arrives as a pulse of the phase before. For every corner, input pair and PC transition of
the constraint index, a bisection with a fixed count of runs finds the latest arrival and the earliest
withdrawal at which every judged cycle still evaluates: the true output high and the false output low through
the hold, and the enable delay no more than 10% over that of the nominal timing. The figures go into the
cell's data file under "constraints", for the Liberty writer.
"""

import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from jouleslice import characterise as bench
from jouleslice import spice
from jouleslice.characterise import CORNERS, CharacteriseError
from jouleslice.pipe import FREQUENCIES, transition_ns

# the ends of the characterisation grid and the PC transitions of the two operating frequencies, whose
# sinusoid has the raised-cosine edge of the characterisation over half a period
TRANSITIONS_NS = tuple(sorted({bench.TRANSITIONS_NS[0], bench.TRANSITIONS_NS[-1],
                               *(transition_ns(frequency) for _, frequency in FREQUENCIES)}))
LOAD_FF = 2.0
PUSHOUT = 0.10
HIGH, LOW = 0.9, 0.1

# Shifts in edges. A setup run delays the arrival and keeps the withdrawal two edges late, so the pulse
# stays whole; a hold run advances the withdrawal and brings the arrival one and a half edges early.
SETUP_RANGE = 2.0
HOLD_RANGE = 1.5

# The edges are drawn in 16 straight pieces, whose largest departure from the raised cosine is 0.25% of the
# swing. The searched shifts lie half a step off a grid of 1/64 edge: a shift of a whole number of pieces
# puts an input's breakpoints a rounding error away from PC's, where ngspice stops with 'timestep too small'.
SEGMENTS = 16
GRID = 64
BISECTIONS = 7

# a verdict needs no picosecond, so the bench runs at a looser tolerance than the arcs
RELTOL = 1e-4

DECK = "constraints.sp"
MEASUREMENTS = "constraints.txt"
TIMEOUT_PER_RUN_S = 30


@dataclass(frozen=True)
class Search:
    """One bisection: kind is setup or hold, pair the true rail of the pair (A), transition in ns."""
    kind: str
    pair: str
    transition_ns: float

    @property
    def steps(self):
        """The count of grid shifts in the search range."""
        return round((SETUP_RANGE if self.kind == "setup" else HOLD_RANGE) * GRID)

    def shifts(self, shift_edges):
        """The arrive and withdraw parameters of the searched pair for a shift, in edges."""
        return {"arrive": shift_edges if self.kind == "setup" else -HOLD_RANGE,
                "withdraw": -SETUP_RANGE if self.kind == "setup" else shift_edges}

    def figure_ns(self, shift_edges):
        """Setup: PC at 50% less the arrival at 50%; hold: the withdrawal at 50% less PC at 50%. At no shift
        the arrival is half an edge and the withdrawal one edge from PC's 50%."""
        nominal = 0.5 if self.kind == "setup" else 1.0
        return (nominal - shift_edges) * bench.edge_ns(self.transition_ns)


def shift(step):
    """The shift in edges of a grid step; step -1 is the nominal timing."""
    return 0.0 if step < 0 else (step + 0.5) / GRID


def searches(cell):
    described = bench.entry(cell)
    return [Search(kind, pair, transition) for kind in ("setup", "hold") for pair in described.inputs
            for transition in TRANSITIONS_NS]


def control(cell, corner, runs, reltol=None, steps_per_edge=bench.STEPS_PER_EDGE):
    """Control lines that run each (search, shift in edges) and write one 'con' line per judged cycle."""
    reltol = RELTOL if reltol is None else reltol
    _, supply, _ = CORNERS[corner]
    half = 0.5 * supply
    described = bench.entry(cell)
    states = bench.sequence(cell)
    lines = [f"* {cell} setup and hold at {corner}", "", ".control", "set num_threads=1",
             f"source {bench.PIPELINE_BENCH}", f"option reltol={reltol:g}"]
    for index, (search, shift) in enumerate(runs):
        edge, hold, wait, period = bench.cycle_times(search.transition_ns)
        step = edge / steps_per_edge
        lines += [f"* run {index}: {search.kind} of {search.pair} at {search.transition_ns:g} ns, shift {shift:g}",
                  f"alterparam te={edge:.6e}", f"alterparam th={hold:.6e}", f"alterparam tw={wait:.6e}",
                  f"alterparam cl={LOAD_FF * 1e-15:.6e}"]
        for pair in described.inputs:
            moved = search.shifts(shift) if pair == search.pair else {"arrive": 0.0, "withdraw": 0.0}
            for kind, edges in moved.items():
                lines.append(f"alterparam {bench.shift_name(kind, pair)}={edges * edge:.6e}")
        lines += ["reset", f"tran {step:.4e} {len(states) * period:.6e} 0 {step:.4e}"]
        for cycle, state in enumerate(states[1:], start=1):
            start = cycle * period
            top = start + edge
            fall = top + hold
            output = state.output.lower()
            other = described.complement(state.output).lower()
            lines += [f"meas tran en{cycle} trig v(pc) val={half:.6g} rise=1 td={start:.6e} "
                      f"targ v({output}) val={half:.6g} rise=1 td={start:.6e}",
                      f"meas tran lo{cycle} find v({output}) at={fall:.6e}",
                      f"meas tran hi{cycle} max v({other}) from={top:.6e} to={fall:.6e}",
                      f"let en{cycle} = en{cycle} * 1e9",
                      f'echo "con run={index} cycle={cycle} enable_ns=$&en{cycle} true_v=$&lo{cycle} '
                      f'false_max_v=$&hi{cycle}" >> {MEASUREMENTS}']
    return lines + [".endc", "", ".end", ""]


def parse(text, runs, cycles):
    """{run: {cycle: (enable_ns or None, true_min_v, false_max_v)}}; an enable delay whose measure failed is
    None, because the output then never rose through 50%. Anything else missing or garbled is an error."""
    found = {}
    lines = text.splitlines()
    if text and not text.endswith("\n"):
        raise CharacteriseError(f"the measurements are cut short at line {len(lines)}: {lines[-1].strip()!r}")
    for number_of_line, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        fields = dict(word.partition("=")[::2] for word in words[1:])
        try:
            if words[0] != "con":
                raise ValueError
            run, cycle = int(fields["run"]), int(fields["cycle"])
            levels = tuple(float(fields[name]) for name in ("true_v", "false_max_v"))
            enable = fields["enable_ns"]
        except (KeyError, ValueError, IndexError):
            raise CharacteriseError(f"line {number_of_line} is no constraint measurement: {line.strip()!r}") from None
        if not (0 <= run < runs and 1 <= cycle <= cycles):
            raise CharacteriseError(f"line {number_of_line} names run {run}, cycle {cycle}, which were not run")
        if not all(math.isfinite(level) for level in levels):
            raise CharacteriseError(f"line {number_of_line} has a level that is not a number: {line.strip()!r}")
        if enable == "":
            delay = None
        else:
            delay = bench.number(enable)
            if delay is None or delay <= 0:
                raise CharacteriseError(f"line {number_of_line} has an enable delay of {enable!r}")
        if cycle in found.setdefault(run, {}):
            raise CharacteriseError(f"run {run}, cycle {cycle} is measured twice (line {number_of_line})")
        found[run][cycle] = (delay, *levels)
    for run in range(runs):
        missing = [cycle for cycle in range(1, cycles + 1) if cycle not in found.get(run, {})]
        if missing:
            raise CharacteriseError(f"run {run} has no measurement of cycle {missing[0]}")
    return found


def works(cycles, reference, supply):
    """Whether every judged cycle evaluates: levels through the hold, and its delay within the pushout of the
    reference's, which is the same search at its nominal shift."""
    for cycle, (delay, true_min, false_max) in cycles.items():
        if delay is None or true_min < HIGH * supply or false_max > LOW * supply:
            return False
        if delay > (1 + PUSHOUT) * reference[cycle][0]:
            return False
    return True


def check_reference(search, cycles, supply):
    for cycle, (delay, true_min, false_max) in cycles.items():
        if delay is None or true_min < HIGH * supply or false_max > LOW * supply:
            raise CharacteriseError(f"{search.kind} of {search.pair} at {search.transition_ns:g} ns: cycle {cycle} "
                                    f"fails at the nominal pipeline timing (true output down to {true_min:.3g} V, "
                                    f"false output up to {false_max:.3g} V)")


@dataclass
class Bracket:
    """The grid steps that are known to work (low) and to fail (high)."""
    low: int
    high: int


def run_batch(cell, corner, folder, runs, cycles, **options):
    lines = control(cell, corner, runs, **options)
    (folder / DECK).write_text("\n".join(lines))
    (folder / MEASUREMENTS).unlink(missing_ok=True)
    result = spice.run(DECK, folder, TIMEOUT_PER_RUN_S * len(runs) + 60)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice ended with status {result.returncode}: {bench.ngspice_errors(result.log)}")
    path = folder / MEASUREMENTS
    if not path.is_file():
        raise CharacteriseError(f"ngspice wrote no {path}: {bench.ngspice_errors(result.log)}")
    return parse(path.read_text(), len(runs), cycles), result.cpu_s


def constrain(cell, corner, out, extracted=Path("build/extracted"), config=bench.CONFIG):
    """Search setup and hold of every pair of cell at corner and add them to OUT/CORNER/CELL.json."""
    out, extracted = Path(out), Path(extracted)
    path = out / corner / f"{cell}.json"
    prefix = f"{cell} {corner}: "
    try:
        if corner not in CORNERS:
            raise CharacteriseError(f"no corner {corner} ({', '.join(CORNERS)})")
        if not bench.entry(cell).logic:
            raise CharacteriseError("the cell has no logic, so no setup or hold")
        if not path.is_file():
            raise CharacteriseError(f"no data file {path}; characterise the cell first")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CharacteriseError(f"{path} is no JSON: {error}") from None
        if data.get("cell") != cell or data.get("corner") != corner:
            raise CharacteriseError(f"{path} holds {data.get('cell')} at {data.get('corner')}")
        text = bench.check_netlist(extracted / f"{cell}.spice", cell)
        fixture = bench.read_fixture(Path(config), cell)
        supply = CORNERS[corner][1]

        folder = spice.run_folder(out / corner / f"{cell}.constraints")
        (folder / f"{cell}.spice").write_text(text)
        (folder / bench.PIPELINE_BENCH).write_text(bench.pipeline_netlist(cell, corner, fixture,
                                                                          bench.sequence(cell), SEGMENTS))
        cycles = len(bench.sequence(cell)) - 1
        start = time.monotonic()
        cpu = 0.0

        # the nominal timing and the far end of each range
        wanted = searches(cell)
        runs = [(search, shift(-1)) for search in wanted] + [(search, shift(search.steps - 1)) for search in wanted]
        measured, used = run_batch(cell, corner, folder, runs, cycles)
        cpu += used
        runs_made = len(runs)
        references = {search: measured[index] for index, search in enumerate(wanted)}
        brackets = {}
        for index, search in enumerate(wanted):
            check_reference(search, references[search], supply)
            if works(measured[len(wanted) + index], references[search], supply):
                raise CharacteriseError(f"{search.kind} of {search.pair} at {search.transition_ns:g} ns: the slice "
                                        f"still works {shift(search.steps - 1):g} edges off its nominal timing, "
                                        "the end of the search range")
            brackets[search] = Bracket(-1, search.steps - 1)

        # bisection over the grid, every open search one run a batch
        for _ in range(BISECTIONS):
            runs = [(search, (brackets[search].low + brackets[search].high) // 2) for search in wanted
                    if brackets[search].high - brackets[search].low > 1]
            if not runs:
                break
            measured, used = run_batch(cell, corner, folder, [(search, shift(step)) for search, step in runs],
                                       cycles)
            cpu += used
            runs_made += len(runs)
            for index, (search, step) in enumerate(runs):
                if works(measured[index], references[search], supply):
                    brackets[search].low = step
                else:
                    brackets[search].high = step
        open_searches = [search for search in wanted if brackets[search].high - brackets[search].low > 1]
        if open_searches:
            raise CharacteriseError(f"{len(open_searches)} searches are still open after {BISECTIONS} bisections")

        data["constraints"] = figures(cell, brackets)
    except spice.SpiceError as error:
        raise CharacteriseError(prefix + str(error)) from None
    except CharacteriseError as error:
        message = str(error)
        raise CharacteriseError(message if message.startswith(prefix) else prefix + message) from None

    partial = path.with_name(f".{cell}.json.partial")
    partial.write_text(bench.dump(data))
    os.replace(partial, path)
    return bench.Summary(cell, corner, runs_made, time.monotonic() - start, cpu)


def figures(cell, brackets):
    """The data file's constraints: each pair's figures on both its rails, from the last shift that worked."""
    described = bench.entry(cell)
    result = {"transition_ns": list(TRANSITIONS_NS), "load_ff": LOAD_FF, "setup_ns": {}, "hold_ns": {}}
    for true, false in described.input_pairs:
        for kind in ("setup", "hold"):
            values = [bench.significant(search.figure_ns(shift(brackets[search].low)))
                      for transition in TRANSITIONS_NS
                      for search in [Search(kind, true, transition)]]
            result[f"{kind}_ns"][true] = values
            result[f"{kind}_ns"][false] = list(values)
    return result


# One setup and one hold of the data files against a second simulation: the bench drawn in 32 pieces an edge,
# at the characterisation's tolerance and a quarter of its step. The slice must work MARGIN edges inside
# each figure and fail MARGIN edges past it.
CHECK_CELL = "js_pfal_xor2"
CHECK_CORNER = "tt"
CHECK_PAIR = "B"
CHECK_TRANSITION_NS = TRANSITIONS_NS[2]
MARGIN = 3 / GRID
SECOND_STEPS_PER_EDGE = 4 * bench.STEPS_PER_EDGE


def checked_figures(path):
    """{kind: figure in ns} of the check's pair and transition in a data file."""
    try:
        found = json.loads(Path(path).read_text())["constraints"]
        column = found["transition_ns"].index(CHECK_TRANSITION_NS)
        return {kind: float(found[f"{kind}_ns"][CHECK_PAIR][column]) for kind in ("setup", "hold")}
    except FileNotFoundError:
        raise CharacteriseError(f"no data file {path}") from None
    except (json.JSONDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path} gives no setup and hold of {CHECK_PAIR} at {CHECK_TRANSITION_NS:g} ns "
                                f"({type(error).__name__}: {error})") from None


def shift_of(search, figure_ns):
    """The shift in edges at which a search's figure lies."""
    nominal = 0.5 if search.kind == "setup" else 1.0
    return nominal - figure_ns / bench.edge_ns(search.transition_ns)


def second_check(char=Path("build/char"), out=Path("build/char/check"), extracted=Path("build/extracted"),
                 config=bench.CONFIG):
    """Rows (kind, figure ns, works inside, fails past) of the check's setup and hold."""
    figures_ns = checked_figures(Path(char) / CHECK_CORNER / f"{CHECK_CELL}.json")
    text = bench.check_netlist(Path(extracted) / f"{CHECK_CELL}.spice", CHECK_CELL)
    fixture = bench.read_fixture(Path(config), CHECK_CELL)
    folder = spice.run_folder(Path(out))
    (folder / f"{CHECK_CELL}.spice").write_text(text)
    (folder / bench.PIPELINE_BENCH).write_text(bench.pipeline_netlist(CHECK_CELL, CHECK_CORNER, fixture,
                                                                      bench.sequence(CHECK_CELL)))
    searched = {kind: Search(kind, CHECK_PAIR, CHECK_TRANSITION_NS) for kind in ("setup", "hold")}
    runs = []
    for kind, search in searched.items():
        at = shift_of(search, figures_ns[kind])
        runs += [(search, 0.0), (search, at - MARGIN), (search, at + MARGIN)]
    cycles = len(bench.sequence(CHECK_CELL)) - 1
    try:
        measured, _ = run_batch(CHECK_CELL, CHECK_CORNER, folder, runs, cycles, reltol=bench.RELTOL,
                                steps_per_edge=SECOND_STEPS_PER_EDGE)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    supply = CORNERS[CHECK_CORNER][1]
    rows = []
    for index, (kind, search) in enumerate(searched.items()):
        reference, inside, past = (measured[3 * index + offset] for offset in range(3))
        check_reference(search, reference, supply)
        rows.append((kind, figures_ns[kind], works(inside, reference, supply), not works(past, reference, supply)))
    return rows


def check_report(rows):
    lines = [f"{CHECK_CELL} at {CHECK_CORNER}, pair {CHECK_PAIR}, PC transition {CHECK_TRANSITION_NS:g} ns: "
             f"a second simulation {MARGIN * GRID:g}/{GRID} edge inside and past each figure"]
    for kind, figure, inside, past in rows:
        lines.append(f"{kind:6} {figure:9.4g} ns  works inside: {'yes' if inside else 'NO'}  "
                     f"fails past: {'yes' if past else 'NO'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.constraints",
                                     description="Setup and hold of the slices' input pairs to PC rising.")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="a corner; given again for each further corner")
    parser.add_argument("--check", action="store_true",
                        help=f"check one setup and hold of {CHECK_CELL} against a second simulation instead")
    parser.add_argument("--out", type=Path, default=Path("build/char"), help="folder of the data files")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--config", type=Path, default=bench.CONFIG)
    arguments = parser.parse_args(argv)

    if arguments.check:
        try:
            rows = second_check(arguments.out, arguments.out / "check", arguments.extracted, arguments.config)
        except CharacteriseError as error:
            print(f"constraints: {error}", file=sys.stderr)
            return 1
        print(check_report(rows), end="")
        return 0 if all(inside and past for _, _, inside, past in rows) else 1
    if not arguments.cells or not arguments.corner:
        parser.error("give the cells and at least one --corner, or --check")

    try:
        cells = [cell for cell in dict.fromkeys(arguments.cells) if bench.entry(cell).logic]
        for cell in dict.fromkeys(arguments.cells):
            if cell not in cells:
                print(f"{cell:<18} has no logic, so no setup or hold")
        if arguments.workers < 1:
            raise CharacteriseError(f"--workers must be at least 1, not {arguments.workers}")
    except CharacteriseError as error:
        print(f"constraints: {error}", file=sys.stderr)
        return 1

    jobs = [(cell, corner) for corner in dict.fromkeys(arguments.corner) for cell in cells]
    start = time.monotonic()
    summaries, failures = bench.run_jobs(constrain, jobs, min(arguments.workers, len(jobs)), arguments.out,
                                         arguments.extracted, arguments.config)
    for summary in summaries:
        print(f"{summary.cell:<18} {summary.corner:<3} {summary.points:>3} runs  wall {summary.wall_s:7.1f} s"
              f"  CPU {summary.cpu_s:7.1f} s")
    print(f"{len(summaries)} of {len(jobs)} searches done in {time.monotonic() - start:.1f} s, "
          f"CPU {sum(summary.cpu_s for summary in summaries):.1f} s")
    for failure in failures:
        print(f"constraints: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
