"""The figures of the locked rows from the log of a pipe or kit bench, which signoff's post prints."""

import math
import re

from jouleslice.cells import frequencies
from jouleslice.pipedeck import (CYCLES, JUDGED, KIT_BENCH, LOAD_FREQUENCY, POINT_LIMIT, PipeError, expected,
                                 kit_changes)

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
    for suffix, _ in frequencies():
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
    for suffix, _ in frequencies():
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
    for suffix, _ in frequencies():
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


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
