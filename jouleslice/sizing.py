"""Sizing sweep of a slice on its schematic netlist, js_ecrl_xor2 unless another netlist and deck are given.

Each point runs the sizing deck on a copy of the xschem netlist whose widths are parameters. The lowest true
and highest false rail are taken again from the deck's cycle measurements and must agree with its own summary.
"""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import spice
from jouleslice.spice import CORNERS

NETLIST_NAME = "js_ecrl_xor2_sized.spice"
NGSPICE_TIMEOUT_S = 600

FREQUENCIES_HZ = tuple(frequency for _, frequency in cell_table.frequencies())
NMOS_WIDTHS_UM = (0.3, 0.5, 0.8)
PMOS_WIDTHS_UM = (0.15, 0.3, 0.5)
FIGURES = ("energy_fJ", "true_min_V", "false_max_V", "vpc_V")
CYCLES = 9


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    frequency_hz: float
    nmos_um: float
    pmos_um: float
    wire_ff: float = 0.0
    temperature_c: float | None = None
    latch_um: float | None = None

    @property
    def temperature(self):
        return CORNERS[self.corner][2] if self.temperature_c is None else self.temperature_c

    @property
    def name(self):
        name = f"{self.corner}_{self.temperature:g}C_{self.frequency_hz / 1e6:g}MHz"
        name += f"_wn{self.nmos_um:g}_wp{self.pmos_um:g}"
        name += f"_wl{self.latch_um:g}" if self.latch_um is not None else ""
        return name + (f"_wire{self.wire_ff:g}fF" if self.wire_ff else "")


def sized_netlist(text, latch_devices=()):
    """The netlist with every sg13_lv_nmos width set to {wn} and every sg13_lv_pmos width to {wp}.

    NMOS named in latch_devices (as in the schematic, MN7 for the line XMN7) get {wl} instead.
    """
    counts = {"sg13_lv_nmos": 0, "sg13_lv_pmos": 0}
    latch = {name.upper() for name in latch_devices}
    found = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        model = next((word for word in words if word in counts), None)
        if model and line[:1].upper() == "X":
            width = "w={wn}" if model == "sg13_lv_nmos" else "w={wp}"
            if words[0][1:].upper() in latch:
                if model != "sg13_lv_nmos":
                    raise SizingError(f"latch device {words[0][1:]} is not an sg13_lv_nmos")
                width = "w={wl}"
                found.add(words[0][1:].upper())
            line, replaced = re.subn(r"(?<=\s)w=\S+", width, line)
            if replaced != 1:
                raise SizingError(f"no single width on the line: {line}")
            counts[model] += 1
        lines.append(line)
    missing = [model for model, count in counts.items() if count == 0]
    if missing:
        raise SizingError(f"the netlist holds no {' and no '.join(missing)} device")
    if latch - found:
        raise SizingError(f"the netlist holds no latch device {', '.join(sorted(latch - found))}")
    if counts["sg13_lv_nmos"] == len(found) and found:
        raise SizingError("every sg13_lv_nmos is a latch device, so none takes {wn}")
    return "\n".join(lines) + "\n"


def point_deck(deck, point, netlist_name=NETLIST_NAME):
    """The deck with the corner, temperature and parameter lines of one point."""
    section, supply, _ = CORNERS[point.corner]
    latch = f" wl={point.latch_um:g}u" if point.latch_um is not None else ""
    replacements = [
        (r"^\.lib cornerMOSlv\.lib \S+$", f".lib cornerMOSlv.lib {section}"),
        (r"^\.temp \S+$", f".temp {point.temperature:g}"),
        (r"^\.param vpc=.*$",
         f".param vpc={supply} fpc={point.frequency_hz:g} wn={point.nmos_um:g}u wp={point.pmos_um:g}u"
         f" cwire={point.wire_ff:g}f{latch}"),
        (r"^\.include \S+$", f".include {netlist_name}"),
    ]
    for pattern, line in replacements:
        deck, count = re.subn(pattern, line, deck, flags=re.MULTILINE)
        if count != 1:
            raise SizingError(f"the deck has {count} lines like {pattern!r}, not one")
    return deck


def cycle_values(log, name):
    values = []
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                values.append(float(words[2]))
            except ValueError:
                raise SizingError(f"{name} is not a number: {words[2]!r}") from None
    if len(values) != CYCLES:
        raise SizingError(f"{len(values)} measurements of {name} in the ngspice output, not {CYCLES}")
    return values


def read_figures(log):
    """Figures of one run; a missing, garbled or failed measurement is an error.

    The lowest true rail and the highest false rail are taken here from the deck's measurement of every
    cycle, and the deck's own pick on its 'sizing:' line must agree with them.
    """
    failed = [line.strip() for line in log.splitlines() if "failed!" in line or line.startswith("Error")]
    if failed:
        raise SizingError("ngspice: " + "; ".join(failed[:4]))
    lines = [line for line in log.splitlines() if line.startswith("sizing:")]
    if len(lines) != 1:
        raise SizingError(f"{len(lines)} 'sizing:' lines in the ngspice output, not one")

    figures = {}
    for word in lines[0].split()[1:]:
        key, _, value = word.partition("=")
        try:
            figures[key] = float(value)
        except ValueError:
            raise SizingError(f"{key} is not a number: {value!r}") from None
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise SizingError(f"the 'sizing:' line lacks {', '.join(missing)}")

    for key, value in (("true_min_V", min(cycle_values(log, "vtrue"))),
                       ("false_max_V", max(cycle_values(log, "vfalse")))):
        # the 'sizing:' line carries six significant digits
        if abs(figures[key] - value) > 1e-5 * max(abs(value), 1e-3):
            raise SizingError(f"{key} is {figures[key]:g} on the 'sizing:' line but {value:g} over the cycles")
        figures[key] = value
    return figures


def run_point(point, deck, netlist, out_dir, netlist_name=NETLIST_NAME):
    try:
        run_dir = spice.run_folder(out_dir / point.name)
        (run_dir / "sizing.sp").write_text(point_deck(deck, point, netlist_name))
        (run_dir / netlist_name).write_text(netlist)
        log = spice.run("sizing.sp", run_dir, NGSPICE_TIMEOUT_S).log
        return read_figures(log)
    except (spice.SpiceError, SizingError) as error:
        raise SizingError(f"{point.name}: {error}") from None


def size_pair(text):
    """NMOS:PMOS, or NMOS:PMOS:LATCH with the latch NMOS width, in um."""
    words = text.split(":")
    try:
        if len(words) not in (2, 3):
            raise ValueError
        return tuple(float(word) for word in words)
    except ValueError:
        raise SizingError(f"a size is NMOS:PMOS or NMOS:PMOS:LATCH in um, not {text!r}") from None


def check_latch_widths(sizes, latch_devices):
    """Every size carries a latch width when latch devices are named, and none does otherwise."""
    for size in sizes:
        if latch_devices and len(size) != 3:
            raise SizingError(f"latch devices {' '.join(latch_devices)} are named, but the size "
                              f"{':'.join(f'{width:g}' for width in size)} gives no latch width")
        if not latch_devices and len(size) != 2:
            raise SizingError(f"the size {':'.join(f'{width:g}' for width in size)} gives a latch width, "
                              "but no latch device is named (--latch)")


def table(rows):
    header = ("Corner", "Temp (C)", "PC (MHz)", "NMOS (um)", "PMOS (um)", "Wire (fF)", "Energy (fJ)", "True rail (%)",
              "False rail (%)")
    cells = [header] + [
        (point.corner, f"{point.temperature:g}", f"{point.frequency_hz / 1e6:g}", f"{point.nmos_um:.2f}", f"{point.pmos_um:.2f}",
         f"{point.wire_ff:g}",
         f"{figures['energy_fJ']:.3f}", f"{100 * figures['true_min_V'] / figures['vpc_V']:.1f}",
         f"{100 * figures['false_max_V'] / figures['vpc_V']:.2f}")
        for point, figures in rows
    ]

    # with latch widths the NMOS column holds the tree, and the latch gets a column of its own
    if any(point.latch_um is not None for point, _ in rows):
        cells = [("Corner", "Temp (C)", "PC (MHz)", "Tree (um)", "Latch (um)") + header[4:]] + [
            row[:4] + ("" if point.latch_um is None else f"{point.latch_um:.2f}",) + row[4:]
            for row, (point, _) in zip(cells[1:], rows)]
        header = cells[0]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for row in cells[1:]:
        text.append("  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.sizing",
                                     description="Sizing sweep of a slice on its schematic netlist.")
    parser.add_argument("--netlist", type=Path, default=Path("build/netlist/js_ecrl_xor2.spice"))
    parser.add_argument("--deck", type=Path, default=Path("benches/sizing_ecrl_xor2.sp"))
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=list(CORNERS))
    parser.add_argument("--frequencies-mhz", nargs="+", type=float,
                        default=[frequency / 1e6 for frequency in FREQUENCIES_HZ])
    parser.add_argument("--nmos-um", nargs="+", type=float, default=list(NMOS_WIDTHS_UM))
    parser.add_argument("--pmos-um", nargs="+", type=float, default=list(PMOS_WIDTHS_UM))
    parser.add_argument("--sizes", nargs="+", metavar="NMOS:PMOS[:LATCH]",
                        help="widths in um, in place of every pair of --nmos-um and --pmos-um; the latch "
                             "width is given exactly when --latch is")
    parser.add_argument("--latch", nargs="+", default=[], metavar="DEVICE",
                        help="NMOS of the schematic, such as MN7, whose width is {wl} and not {wn}")
    parser.add_argument("--latch-um", nargs="+", type=float,
                        help="latch NMOS widths swept with every pair of --nmos-um and --pmos-um")
    parser.add_argument("--wire-ff", type=float, default=0.0,
                        help="capacitance added on each output of the slice under test")
    parser.add_argument("--temperature-c", type=float, help="in place of the corner's own temperature")
    arguments = parser.parse_args(argv)

    try:
        for path in (arguments.netlist, arguments.deck):
            if not path.is_file():
                raise SizingError(f"no file {path}")
        deck = arguments.deck.read_text()
        netlist = sized_netlist(arguments.netlist.read_text(), arguments.latch)
        netlist_name = f"{arguments.netlist.stem}_sized.spice"
        if arguments.sizes:
            sizes = [size_pair(text) for text in arguments.sizes]
        else:
            latch_widths = arguments.latch_um or [None]
            sizes = [(nmos, pmos) if latch is None else (nmos, pmos, latch) for nmos in arguments.nmos_um
                     for pmos in arguments.pmos_um for latch in latch_widths]
        check_latch_widths(sizes, arguments.latch)
        points = [Point(corner, frequency_mhz * 1e6, size[0], size[1], arguments.wire_ff, arguments.temperature_c,
                        size[2] if len(size) == 3 else None)
                  for corner in arguments.corners for frequency_mhz in arguments.frequencies_mhz
                  for size in sizes]
        for point in points:
            point_deck(deck, point, netlist_name)

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda point: run_point(point, deck, netlist, arguments.out, netlist_name),
                                    points))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    rows = list(zip(points, results))
    latch = ("latch_um",) if arguments.latch else ()
    with open(arguments.out / "sizing.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "temperature_c", "frequency_hz", "nmos_um", "pmos_um", "wire_ff") + latch
                        + FIGURES)
        for point, figures in rows:
            writer.writerow((point.corner, point.temperature, point.frequency_hz, point.nmos_um, point.pmos_um,
                             point.wire_ff) + ((point.latch_um,) if latch else ())
                            + tuple(figures[key] for key in FIGURES))
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
