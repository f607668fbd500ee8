"""Two stages of one slice kind on neighbouring phases, timed by OpenSTA with a committed library.

First stages on PC0 drive every input pair of a second stage on PC1, a quarter period later, as in the pipe
benches.
Each power clock is an OpenSTA clock whose edges are PC's 50% points and whose transition is that of the
sinusoid at the frequency. A path that arrives after its setup, or is withdrawn (by the disable arc of PC0
falling) before its hold, shows as a negative slack.
"""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice.cells import frequencies, transition_ns
from jouleslice.liberty import library_name
from jouleslice.spice import CORNERS

LIBRARIES = {corner: Path("lib") / f"{library_name(corner)}.lib" for corner in CORNERS}
TOP = "two_stages"
TIMEOUT_S = 120


class PathError(Exception):
    pass


def verilog(cell):
    """The second stage on PC1, each of whose input pairs a first stage on PC0 drives; the first stages take
    their operands from the ports."""
    described = cell_table.entry(cell)
    y, y_n = described.outputs[0], described.complement(described.outputs[0])
    pairs = described.input_pairs
    shared = [port.lower() for port in described.ports if port not in described.rails + (y, y_n, "PC")]

    def instance(name, pc, inputs, out, out_n):
        pins = {y: out, y_n: out_n, "PC": pc}
        for (rail, rail_n), (net, net_n) in zip(pairs, inputs):
            pins.update({rail: net, rail_n: net_n})
        pins.update({port: port.lower() for port in described.ports if port not in pins})
        return f"  {cell} {name} ({', '.join(f'.{port}({pins[port]})' for port in described.ports)});"

    firsts = [f"first_{rail.lower()}" for rail, _ in pairs]
    operands = {first: [(f"{first}_{rail.lower()}", f"{first}_{rail_n.lower()}") for rail, rail_n in pairs]
                for first in firsts}
    links = [(f"{first}_y", f"{first}_y_n") for first in firsts]
    inputs = ["pc0", "pc1"] + [net for first in firsts for pair in operands[first] for net in pair] + shared
    lines = [f"module {TOP} ({', '.join(inputs + ['y', 'y_n'])});",
             f"  input {', '.join(inputs)};",
             "  output y, y_n;",
             f"  wire {', '.join(net for pair in links for net in pair)};"]
    lines += [instance(first, "pc0", operands[first], *link) for first, link in zip(firsts, links)]
    lines += [instance("second", "pc1", links, "y", "y_n"), "endmodule", ""]
    return "\n".join(lines)


def constraints(frequency_hz):
    """Both power clocks as OpenSTA clocks in ns, PC1 a quarter period after PC0."""
    period = 1e9 / frequency_hz
    transition = transition_ns(frequency_hz)
    return "\n".join([
        f"create_clock -name pc0 -period {period:.6g} -waveform {{0 {period / 2:.6g}}} [get_ports pc0]",
        f"create_clock -name pc1 -period {period:.6g} -waveform {{{period / 4:.6g} {3 * period / 4:.6g}}} "
        "[get_ports pc1]",
        f"set_clock_transition {transition:g} [all_clocks]", ""])


def script(library, netlist, sdc):
    return "\n".join([
        f"read_liberty {library}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"read_sdc {sdc}",
        "report_checks -path_delay max -group_path_count 8 -to [get_pins second/*]",
        "report_checks -path_delay min -group_path_count 8 -to [get_pins second/*]",
        "puts \"worst setup [sta::format_time [sta::worst_slack_cmd max] 4]\"",
        "puts \"worst hold [sta::format_time [sta::worst_slack_cmd min] 4]\"",
        ""])


@dataclass(frozen=True)
class Slacks:
    setup_ns: float
    hold_ns: float

    def met(self):
        return self.setup_ns >= 0 and self.hold_ns >= 0


# The disable arcs carry no slew, because an ECRL output stalls near abs(Vtp) when PC falls, and OpenSTA
# warns of each on reading the library. Every other warning fails.
EXPECTED_WARNING = re.compile(r"Warning 1210: .* line \d+, missing fall_transition\.")


def parse(log):
    """The worst setup and hold slack in ns; a warning, an error, a missing or infinite slack fails."""
    problems = [line.strip() for line in log.splitlines() if re.match(r"\s*(Warning|Error)\b", line)
                and not EXPECTED_WARNING.fullmatch(line.strip())]
    if problems:
        raise PathError(f"OpenSTA complained: {problems[0]}")
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"worst (setup|hold) (\S+)", line.strip())
        if match:
            if match.group(1) in found:
                raise PathError(f"the worst {match.group(1)} slack is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise PathError(f"a worst {match.group(1)} slack that is not a number: {line.strip()!r}") from None
            if not math.isfinite(value) or abs(value) >= 1e20:
                raise PathError(f"no path is timed: the worst {match.group(1)} slack is {match.group(2)}")
            found[match.group(1)] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise PathError(f"OpenSTA printed no worst {kind} slack")
    return Slacks(found["setup"], found["hold"])


def time_path(cell, corner, frequency_hz, folder, libraries=LIBRARIES):
    """The slacks of the two stages of cell with the library of corner at the frequency."""
    library = Path(libraries[corner]).resolve()
    if not library.is_file():
        raise PathError(f"no library {library}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "two_stages.v").write_text(verilog(cell))
    (folder / "two_stages.sdc").write_text(constraints(frequency_hz))
    (folder / "time.tcl").write_text(script(library, "two_stages.v", "two_stages.sdc"))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "time.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise PathError("sta (OpenSTA) is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA took more than {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    if done.returncode != 0:
        raise PathError(f"OpenSTA ended with status {done.returncode}: {log.strip().splitlines()[-1:]}")
    return parse(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.stapath",
                                     description="Two stages of each logic slice timed by OpenSTA.")
    parser.add_argument("--out", type=Path, default=Path("build/stapath"))
    arguments = parser.parse_args(argv)
    failed = False
    print(f"{'cell':<18} {'corner':<6} {'frequency':<9} {'setup slack ns':>14} {'hold slack ns':>13}")
    for cell in cell_table.names("logic"):
        for corner in LIBRARIES:
            for name, frequency in frequencies():
                try:
                    slacks = time_path(cell, corner, frequency, arguments.out / f"{cell}_{corner}_{name}")
                except PathError as error:
                    print(f"stapath: {cell} {corner} {name}: {error}", file=sys.stderr)
                    failed = True
                    continue
                failed |= not slacks.met()
                print(f"{cell:<18} {corner:<6} {name:<9} {slacks.setup_ns:>14.4f} {slacks.hold_ns:>13.4f}"
                      f"{'' if slacks.met() else '  VIOLATED'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
