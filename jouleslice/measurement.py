"""The measurements of a characterisation run, parsed and checked against what a working slice can do."""

import math

from jouleslice.benchnetlist import CharacteriseError, cap_ramps, cycle_times, entry
from jouleslice.spice import CORNERS

# the library's delay and slew thresholds, as shares of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.1
SLEW_HIGH = 1 - SLEW_LOW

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


def energy_point(text, cell, corner):
    """The energy per PC cycle of the pipeline bench at its one point: the mean over the states of the flipping
    and the keeping cycle, in fJ. Every line must be an energy measurement of a state, each state once."""
    supply = CORNERS[corner][1]
    states = {state.label(): state for state in entry(cell).states()}
    energies = {}
    for line in text.splitlines():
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
