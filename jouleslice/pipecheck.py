"""Every figure of pipe_ecrl_xor2 and kit_xor2 at one point against a second simulation of the same circuit.

The committed decks run as signoff runs them, with the kit's models, the point's temperature and parameters
and the extracted netlists of the cells they hold. The second simulation writes its waveforms out at a
quarter of the time step, and they are reduced here rather than by ngspice's measures. The pipe's energy is
also held against the characteriser's pipeline bench at the pipe's transition and load.
"""

import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import characterise
from jouleslice import config as configuration
from jouleslice import datafile
from jouleslice import spice
from jouleslice.cells import frequencies, transition_ns
from jouleslice.pipedeck import (BENCHES, CONFIG, CYCLES, JUDGED, KIT_BENCH, MAX_STEPS, MIDDLE, PipeError, crest,
                                 energy_window, expected, header, hold, kit_changes, kit_circuit, pipe_circuit,
                                 transient, trough)
from jouleslice.pipefigures import figures
from jouleslice.spice import CORNERS

CHECK_CELL = "js_ecrl_xor2"
CHECK_CORNER = "tt"
CHECK_TEMP = 27
CHECK_SUFFIX = "13m56"
WAVEFORMS = "waveforms.txt"
PIPE_WAVEFORMS = ("time", "v(pc1)", "i(vpc1)", "v(y1)", "v(y1_n)")
KIT_WAVEFORMS = ("time", "v(vddm)", "i(vddm)", "v(vddu)", "i(vddu)", "v(kx0)", "v(kb1m)", "v(kx1)")
SECOND_STEPS = 4 * MAX_STEPS
# figures that a bench prints once, not once for each frequency
SINGLE_FIGURES = ("pc_load_ff", "delay_ps")


# our own runs of a deck, as signoff runs it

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
             f".lib cornerMOSlv.lib {section}", f".lib cornerDIO.lib dio_{corner}",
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
    problems = spice.error_lines(run.log)
    if run.returncode or problems:
        raise PipeError(f"ngspice failed on {deck}: {(problems or ['exit status ' + str(run.returncode)])[0]}")
    return run.log


# the second simulation and its tolerances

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
# The characteriser loads the slice with a capacitor and the pipe with the next slice, and its hold and wait
# are longer. js_ecrl_xor2 reads 6% higher there; a PFAL slice draws much less behind a live slice, which
# returns charge to it, so it is not the slice compared.
LIBERTY_TOLERANCE = Tolerance(0.10, True)


def waveform_control(frequency, columns):
    return [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", transient(frequency, SECOND_STEPS),
            f"wrdata {WAVEFORMS} {' '.join(columns[1:])}", ".endc", ".end", ""]


def second_pipe_deck(cell, fixture):
    frequency = dict(frequencies())[CHECK_SUFFIX]
    lines = header(f"second simulation of pipe_{cell[3:]} at {CHECK_SUFFIX}, written out as waveforms",
                   "cells/cells.toml and the fixture of signoff/jouleslice.toml")
    return "\n".join(lines + pipe_circuit(cell, fixture) + waveform_control(frequency, PIPE_WAVEFORMS))


def second_kit_deck():
    frequency = dict(frequencies())[CHECK_SUFFIX]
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


def checked_name(name):
    """The bench figure that a checked figure is: its name at the check's frequency, unless only one is printed."""
    return name if name in SINGLE_FIGURES else f"{name}_{CHECK_SUFFIX}"


def characterised_load(char, cell=CHECK_CELL, corner=CHECK_CORNER):
    """The load of the pipe's middle slice in the characterised figures: the mean of the next slice's A and
    A_N capacitance, which its Y and Y_N drive."""
    path = datafile.path_of(char, cell, corner)
    try:
        pins = datafile.read(path, cell, corner)["input_capacitance_ff"]
        values = [float(pins[pin]["mean"]) for pin in cell_table.entry(cell).input_pairs[0]]
    except datafile.DataFileError as error:
        raise PipeError(str(error)) from None
    except (KeyError, TypeError, ValueError) as error:
        raise PipeError(f"{path} gives no capacitance of the first input pair ({type(error).__name__}: {error})") from None
    if not all(value > 0 for value in values):
        raise PipeError(f"{path} gives a capacitance that is not positive")
    return sum(values) / len(values)


def check_title(bench):
    return f"{bench} at {CHECK_CORNER}, {CHECK_TEMP} C, {CHECK_SUFFIX}: bench against a second simulation"


def check(out, netlists=Path("build/extracted"), config=CONFIG, char=Path("build/char")):
    """Both benches and their second simulations at the check's point, and the pipe's energy against the
    characteriser's pipeline bench at the pipe's transition and load; {title: compared rows}."""
    out, frequency, volts = Path(out), dict(frequencies())[CHECK_SUFFIX], CORNERS[CHECK_CORNER][1]
    pipe_bench = f"pipe_{CHECK_CELL[3:]}"
    transition, load = transition_ns(frequency), characterised_load(char)
    fixture = configuration.fixture(config, CHECK_CELL)

    # the five runs, one thread each, two at a time
    with ProcessPoolExecutor(max_workers=2) as pool:
        runs = {
            "pipe": pool.submit(run_own, (BENCHES / f"{pipe_bench}.sp").read_text(), CHECK_CORNER, out / "pipe",
                                temp=CHECK_TEMP, netlists=netlists),
            "pipe_second": pool.submit(second_run, second_pipe_deck(CHECK_CELL, fixture), out / "pipe_second",
                                       PIPE_WAVEFORMS, netlists),
            "characterised": pool.submit(characterise.pipeline_energy_point, CHECK_CELL, CHECK_CORNER, transition, load,
                                         out / "characterised", netlists, config),
            "kit": pool.submit(run_own, (BENCHES / f"{KIT_BENCH}.sp").read_text(), CHECK_CORNER, out / "kit",
                               temp=CHECK_TEMP, netlists=netlists),
            "kit_second": pool.submit(second_run, second_kit_deck(), out / "kit_second", KIT_WAVEFORMS, netlists),
        }
        try:
            done = {name: run.result() for name, run in runs.items()}
        except characterise.CharacteriseError as error:
            raise PipeError(str(error)) from None

    found = figures(pipe_bench, done["pipe"])
    bench = {name: found[checked_name(name)] for name in PIPE_TOLERANCES}
    second = pipe_waveform_figures(done["pipe_second"], frequency, volts)
    rows = {check_title(pipe_bench): compare_check(bench, second, PIPE_TOLERANCES)}
    title = (f"{pipe_bench} at {CHECK_CORNER}, {CHECK_TEMP} C, {CHECK_SUFFIX}: bench against the characteriser's "
             f"pipeline bench at {transition:g} ns and {load:.3g} fF")
    rows[title] = compare_check({"energy_fj": bench["energy_fj"]}, {"energy_fj": done["characterised"]},
                                {"energy_fj": LIBERTY_TOLERANCE})

    found = figures(KIT_BENCH, done["kit"])
    bench = {name: found[checked_name(name)] for name in KIT_TOLERANCES}
    rows[check_title(KIT_BENCH)] = compare_check(bench, kit_waveform_figures(done["kit_second"], frequency, volts),
                                                 KIT_TOLERANCES)
    return rows


def check_report(rows):
    lines = []
    for title, compared in rows.items():
        lines += [title, f"{'figure':16} {'bench':>10} {'second':>10} {'tolerance':>10}  verdict"]
        lines += [f"{name:16} {first:10.4g} {other:10.4g} {text:>10}  {'within' if within else 'OUTSIDE'}"
                  for name, first, other, text, within in compared]
        lines.append("")
    return "\n".join(lines)
