"""Setup and hold of each input pair of a slice to PC rising, on the characteriser's pipeline bench.

A pair's operand arrives as a pulse of the phase before. For every corner, input pair and PC transition of
the constraint index, a bisection with a fixed count of runs finds the latest arrival and the earliest
withdrawal at which every cycle whose input moved still evaluates: the true output high and the false output
low through the hold, and the enable delay no more than 10% over that of the pipeline's own timing. The
figures go into the cell's data file under "constraints", for the Liberty writer.
"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jouleslice import benchnetlist as bench
from jouleslice import cells as cell_table
from jouleslice import characterise, datafile, measurement, spice
from jouleslice.benchnetlist import CharacteriseError
from jouleslice.cells import frequencies, transition_ns
from jouleslice.libertyreader import LibertyError
from jouleslice.numeric import finite
from jouleslice.spice import CORNERS

# the ends of the characterisation grid and the PC transitions of the two operating frequencies, whose
# sinusoid has the raised-cosine edge of the characterisation over half a period
TRANSITIONS_NS = tuple(sorted({bench.TRANSITIONS_NS[0], bench.TRANSITIONS_NS[-1],
                               *(transition_ns(frequency) for _, frequency in frequencies())}))
LOAD_FF = 2.0
PUSHOUT = 0.10
HIGH, LOW = 0.9, 0.1

# Shifts in edges. A setup run delays the arrival and keeps the withdrawal two edges late, so the pulse
# stays whole; a hold run advances the withdrawal and brings the arrival one and a half edges early.
SETUP_RANGE = 2.0
HOLD_RANGE = 1.5

# The bench's pulse falls over the first edge of PC's hold, but in a sinusoidal four-phase pipeline the phase
# before falls through 50% a quarter period (half an edge) after PC, so a hold run starts from there. Where
# a slice fails at that timing, as the ECRL slices do at ss at the 0.3 ns end of the grid, the search starts
# from the bench's own withdrawal instead and the data file names it under "late_holds".
HOLD_START = 0.5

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
    """One bisection: kind is setup or hold, pair the true rail of the pair (A), transition in ns. A late hold
    search starts from the bench's withdrawal and not from the pipeline's."""
    kind: str
    pair: str
    transition_ns: float
    late: bool = False

    @property
    def steps(self):
        """The count of grid shifts in the search range."""
        return round((SETUP_RANGE if self.kind == "setup" else HOLD_RANGE) * GRID)

    def shifts(self, shift_edges):
        """The arrive and withdraw parameters of the searched pair for a shift, in edges."""
        return {"arrive": shift_edges if self.kind == "setup" else -HOLD_RANGE,
                "withdraw": -SETUP_RANGE if self.kind == "setup" else self.start + shift_edges}

    @property
    def start(self):
        return 0.0 if self.late else HOLD_START

    def figure_ns(self, shift_edges):
        """Setup: PC at 50% less the arrival at 50%; hold: the withdrawal at 50% less PC at 50%. At no shift
        both are half an edge, a quarter of the period of a sinusoidal power clock, and a late hold one edge."""
        return (nominal_edges(self) - shift_edges) * bench.edge_ns(self.transition_ns)

    def later(self):
        return Search(self.kind, self.pair, self.transition_ns, late=True)


def nominal_edges(search):
    """A setup or hold at no shift, in edges: the arrival half an edge before PC's 50%, and the withdrawal
    the search's start before the bench's, one edge after it."""
    return 0.5 if search.kind == "setup" else 1.0 - search.start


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
             f"source {characterise.PIPELINE_BENCH}", f"option reltol={reltol:g}"]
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
            delay = measurement.number(enable)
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


def judged_cycles(cell, search):
    """The cycles whose input the search moves; the cycle after one inherits its residue and is not judged."""
    return bench.moved_cycles(bench.sequence(cell), search.pair)


def works(cycles, reference, supply, judged=None):
    """Whether every judged cycle evaluates: levels through the hold, and its delay within the pushout of the
    reference's, which is the same search at its nominal shift. judged is every cycle when None."""
    for cycle, (delay, true_min, false_max) in cycles.items():
        if judged is not None and cycle not in judged:
            continue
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
        raise CharacteriseError(f"ngspice ended with status {result.returncode}: "
                                f"{characterise.ngspice_errors(result.log)}")
    path = folder / MEASUREMENTS
    if not path.is_file():
        raise CharacteriseError(f"ngspice wrote no {path}: {characterise.ngspice_errors(result.log)}")
    return parse(path.read_text(), len(runs), cycles), result.cpu_s


def constrain(cell, corner, out, extracted=Path("build/extracted"), config=characterise.CONFIG):
    """Search setup and hold of every pair of cell at corner and add them to OUT/CORNER/CELL.json."""
    out, extracted = Path(out), Path(extracted)
    path = datafile.path_of(out, cell, corner)
    prefix = f"{cell} {corner}: "
    try:
        if corner not in CORNERS:
            raise CharacteriseError(f"no corner {corner} ({', '.join(CORNERS)})")
        if not bench.entry(cell).logic:
            raise CharacteriseError("the cell has no logic, so no setup or hold")
        try:
            data = datafile.read(path, cell, corner)
        except datafile.DataFileError as error:
            raise CharacteriseError(str(error)) from None
        text = characterise.check_netlist(extracted / f"{cell}.spice", cell)
        fixture = characterise.read_fixture(Path(config), cell)
        supply = CORNERS[corner][1]

        folder = spice.run_folder(out / corner / f"{cell}.constraints")
        (folder / f"{cell}.spice").write_text(text)
        (folder / characterise.PIPELINE_BENCH).write_text(bench.pipeline_netlist(cell, corner, fixture,
                                                                          bench.sequence(cell), SEGMENTS))
        cycles = len(bench.sequence(cell)) - 1
        start = time.monotonic()
        cpu = 0.0

        # the nominal timing and the far end of each range, and again from the bench's withdrawal for a hold
        # that fails at the pipeline's
        wanted = searches(cell)
        references, ends, runs_made = {}, {}, 0
        for attempt in range(2):
            runs = [(search, shift(-1)) for search in wanted] + [(search, shift(search.steps - 1))
                                                                 for search in wanted]
            measured, used = run_batch(cell, corner, folder, runs, cycles)
            cpu += used
            runs_made += len(runs)
            failed = []
            for index, search in enumerate(wanted):
                try:
                    check_reference(search, measured[index], supply)
                except CharacteriseError:
                    if search.kind == "setup" or search.late:
                        raise
                    failed.append(search)
                    continue
                references[search], ends[search] = measured[index], measured[len(wanted) + index]
            if not failed:
                break
            wanted = [search.later() for search in failed]
        wanted = list(references)
        brackets = {}
        for search in wanted:
            if works(ends[search], references[search], supply, judged_cycles(cell, search)):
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
                if works(measured[index], references[search], supply, judged_cycles(cell, search)):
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
    partial.write_text(characterise.dump(data))
    os.replace(partial, path)
    return characterise.Summary(cell, corner, runs_made, time.monotonic() - start, cpu)


def figures(cell, brackets):
    """The data file's constraints: each pair's figures on both its rails, from the last shift that worked."""
    described = bench.entry(cell)
    result = {"transition_ns": list(TRANSITIONS_NS), "load_ff": LOAD_FF, "setup_ns": {}, "hold_ns": {},
              "late_holds": []}
    for true, false in described.input_pairs:
        for kind in ("setup", "hold"):
            values = []
            for transition in TRANSITIONS_NS:
                search = Search(kind, true, transition)
                if search not in brackets:
                    search = search.later()
                    result["late_holds"].append(late_label(true, transition))
                values.append(characterise.significant(search.figure_ns(shift(brackets[search].low))))
            result[f"{kind}_ns"][true] = values
            result[f"{kind}_ns"][false] = list(values)
    return result


def quarter_period_problems(library):
    """Each setup and hold of a library's logic cells at the PC transition of an operating frequency that
    exceeds a quarter of its period, where the phase before has already moved on."""
    # the Liberty writer reads this module
    from jouleslice.liberty import figure

    problems = []
    for cell in library.cells.values():
        if cell.name not in cell_table.names("logic"):
            continue
        for rail in bench.entry(cell.name).rails:
            timings = {timing.timing_type: timing for timing in cell.pins[rail].timings} if rail in cell.pins else {}
            for kind in ("setup_rising", "hold_rising"):
                if kind not in timings or len(timings[kind].tables) != 1:
                    problems.append(f"{cell.name} {rail} has no {kind} table")
                    continue
                table, = timings[kind].tables.values()
                for name, frequency in frequencies():
                    quarter = 1e9 / frequency / 4
                    try:
                        value = table.at(float(figure(transition_ns(frequency))))
                    except LibertyError as error:
                        problems.append(f"{cell.name} {rail} {kind}: {error}")
                        continue
                    if value > quarter:
                        problems.append(f"{cell.name} {rail} {kind} at {name} is {value:g} ns, over the quarter "
                                        f"period of {quarter:.4g} ns")
    return problems


# One setup and one hold of the data files, and each kind's largest constraint, against a second simulation:
# the bench drawn in 32 pieces an edge, at the characterisation's tolerance and a quarter of its step. The
# slice must work MARGIN edges inside each figure and fail MARGIN edges past it.
CHECK_CELL = "js_pfal_xor2"
CHECK_CORNER = "tt"
CHECK_PAIR = "B"
CHECK_TRANSITION_NS = TRANSITIONS_NS[2]
MARGIN = 3 / GRID
SECOND_STEPS_PER_EDGE = 4 * bench.STEPS_PER_EDGE


@dataclass(frozen=True)
class Point:
    """A figure of a data file to simulate again."""
    cell: str
    corner: str
    search: Search
    figure_ns: float


def read_constraints(path, cell, corner):
    """The constraints of the data file of cell at corner."""
    try:
        data = datafile.read(path, cell, corner)
    except datafile.DataFileError as error:
        raise CharacteriseError(str(error)) from None
    if not isinstance(data.get("constraints"), dict):
        raise CharacteriseError(f"{path} gives no constraints")
    return data["constraints"]


def figure_of(found, path, kind, pair, transition):
    try:
        column = found["transition_ns"].index(transition)
        value = found[f"{kind}_ns"][pair][column]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path} gives no {kind} of {pair} at {transition:g} ns "
                                f"({type(error).__name__}: {error})") from None
    if not finite(value):
        raise CharacteriseError(f"{path}: the {kind} of {pair} at {transition:g} ns is {value!r}")
    return float(value)


def late_label(pair, transition):
    """How the data file names a late hold under "late_holds"."""
    return f"{pair} at {transition:g} ns"


def search_of(found, kind, pair, transition):
    """The search of a figure, late where the data file names it a late hold."""
    search = Search(kind, pair, transition)
    late = kind == "hold" and late_label(pair, transition) in found.get("late_holds", [])
    return search.later() if late else search


def checked_figures(path, cell=CHECK_CELL, corner=CHECK_CORNER):
    """{kind: figure in ns} of the check's pair and transition in a data file."""
    found = read_constraints(path, cell, corner)
    return {kind: figure_of(found, path, kind, CHECK_PAIR, CHECK_TRANSITION_NS) for kind in ("setup", "hold")}


def largest(cell, paths):
    """The largest setup or hold of a cell over {corner: data file}, every true rail and every transition
    of the index; the first found wins a tie."""
    best = None
    for corner, path in paths.items():
        found = read_constraints(path, cell, corner)
        for kind in ("setup", "hold"):
            for pair in bench.entry(cell).inputs:
                for transition in TRANSITIONS_NS:
                    value = figure_of(found, path, kind, pair, transition)
                    if best is None or value > best.figure_ns:
                        best = Point(cell, corner, search_of(found, kind, pair, transition), value)
    if best is None:
        raise CharacteriseError(f"{cell} has no data file to take its largest constraint from")
    return best


def check_points(char=Path("build/char"), cells=None):
    """The present point's setup and hold, then the largest constraint of each logic cell."""
    char = Path(char)
    path = datafile.path_of(char, CHECK_CELL, CHECK_CORNER)
    found = read_constraints(path, CHECK_CELL, CHECK_CORNER)
    points = [Point(CHECK_CELL, CHECK_CORNER, search_of(found, kind, CHECK_PAIR, CHECK_TRANSITION_NS),
                    figure_of(found, path, kind, CHECK_PAIR, CHECK_TRANSITION_NS)) for kind in ("setup", "hold")]
    cells = cell_table.names("logic") if cells is None else cells
    for cell in cells:
        points.append(largest(cell, {corner: datafile.path_of(char, cell, corner) for corner in CORNERS}))
    return points


def shift_of(search, figure_ns):
    """The shift in edges at which a search's figure lies."""
    return nominal_edges(search) - figure_ns / bench.edge_ns(search.transition_ns)


def check_batch(cell, corner, points, out, extracted, config):
    """Rows (point, works inside, fails past) of the points of one cell and corner, in one ngspice run."""
    text = characterise.check_netlist(Path(extracted) / f"{cell}.spice", cell)
    fixture = characterise.read_fixture(Path(config), cell)
    folder = spice.run_folder(Path(out) / f"{cell}_{corner}")
    (folder / f"{cell}.spice").write_text(text)
    (folder / characterise.PIPELINE_BENCH).write_text(bench.pipeline_netlist(cell, corner, fixture,
                                                                             bench.sequence(cell)))
    runs = []
    for point in points:
        at = shift_of(point.search, point.figure_ns)
        runs += [(point.search, 0.0), (point.search, at - MARGIN), (point.search, at + MARGIN)]
    cycles = len(bench.sequence(cell)) - 1
    try:
        measured, _ = run_batch(cell, corner, folder, runs, cycles, reltol=bench.RELTOL,
                                steps_per_edge=SECOND_STEPS_PER_EDGE)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{cell} {corner}: {error}") from None
    supply = CORNERS[corner][1]
    rows = []
    for index, point in enumerate(points):
        reference, inside, past = (measured[3 * index + offset] for offset in range(3))
        check_reference(point.search, reference, supply)
        judged = judged_cycles(cell, point.search)
        rows.append((point, works(inside, reference, supply, judged), not works(past, reference, supply, judged)))
    return rows


def second_check(char=Path("build/char"), out=Path("build/char/check"), extracted=Path("build/extracted"),
                 config=characterise.CONFIG, workers=1):
    """Rows (point, works inside, fails past) of every point of check_points, one batch a cell and corner."""
    points = check_points(char)
    batches = {}
    for point in points:
        batches.setdefault((point.cell, point.corner), []).append(point)
    found = {}
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(batches)))) as pool:
        futures = {key: pool.submit(check_batch, *key, batch, out, extracted, config)
                   for key, batch in batches.items()}
        for future in futures.values():
            found.update({point: (inside, past) for point, inside, past in future.result()})
    return [(point, *found[point]) for point in points]


def check_report(rows):
    lines = [f"setup and hold against a second simulation {MARGIN * GRID:g}/{GRID} edge inside and past each "
             f"figure, {SECOND_STEPS_PER_EDGE} steps an edge",
             f"{'cell':<18} {'corner':<6} {'kind':<6} {'pair':<4} {'PC ns':>8} {'figure ns':>10}  works inside  "
             "fails past"]
    for point, inside, past in rows:
        search = point.search
        lines.append(f"{point.cell:<18} {point.corner:<6} {search.kind:<6} {search.pair:<4} "
                     f"{search.transition_ns:>8g} {point.figure_ns:>10.4g}  {'yes' if inside else 'NO':<12}  "
                     f"{'yes' if past else 'NO'}")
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
    parser.add_argument("--config", type=Path, default=characterise.CONFIG)
    arguments = parser.parse_args(argv)

    if arguments.check:
        try:
            rows = second_check(arguments.out, arguments.out / "check", arguments.extracted, arguments.config,
                                arguments.workers)
        except CharacteriseError as error:
            print(f"constraints: {error}", file=sys.stderr)
            return 1
        print(check_report(rows), end="")
        return 0 if all(inside and past for _, inside, past in rows) else 1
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
    summaries, failures = characterise.run_jobs(constrain, jobs, min(arguments.workers, len(jobs)), arguments.out,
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
