"""Characterisation of the slices on their extracted netlists, for the Liberty writer.

Each cell and corner is one ngspice run in its own folder. At every point of the grid the power-clock runs
a cycle for each legal state of the cell table, with the well fixture of the sign-off configuration around the
slice, and a data file is written only when every measurement is there and possible. The benches come from
jouleslice.benchnetlist, and jouleslice.measurement reads what the run measured.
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

from jouleslice import config as configuration
from jouleslice import spice
from jouleslice.benchnetlist import (CAP_TRANSITION_NS, GROUND, HOLD_EDGES, LOADS_FF, SETTLE_NS, STEPS_PER_EDGE,
                                     TRANSITIONS_NS, CharacteriseError, arc_netlist, cap_netlist, cap_ramps,
                                     cycle_times, edge_ns, entry, param_name, pipeline_netlist, pipeline_sequence,
                                     sequence, waveform, when)
from jouleslice.measurement import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, energy_point, parse_measurements
from jouleslice.spice import CORNERS

# An output is measured small-signal instead, at OUTPUT_BIAS_POINTS levels over its small swing. Every PFAL
# output sits on a DC path through its clamp NMOS, so a charge integrated over a ramp would be conduction.
OUTPUT_AC_HZ = 10e6
OUTPUT_BIAS_POINTS = 3

# a full grid takes under a minute
TIMEOUT_BASE_S = 120
TIMEOUT_PER_POINT_S = 20

CONFIG = Path("signoff/jouleslice.toml")
DECK = "char.sp"
ARC_BENCH = "arcs.sp"
PIPELINE_BENCH = "pipeline.sp"
CAP_BENCH = "caps.sp"
MEASUREMENTS = "measurements.txt"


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
    half, low, high = DELAY_THRESHOLD * supply, SLEW_LOW * supply, SLEW_HIGH * supply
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
    return energy_point(measurements.read_text(), cell, corner)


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
