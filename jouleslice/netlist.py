"""SPICE netlists of the cell schematics, made by xschem with the kit's xschemrc.

xschem writes each cell into a scratch folder, and the result is checked against the cell's symbol and its
expected port list before it is moved into place. A cell that fails leaves no netlist behind, so a later LVS
never reads a stale one.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from jouleslice import cells as cell_table

KIT = "ihp-sg13g2"
XSCHEM_TIMEOUT_S = 120


class NetlistError(Exception):
    pass


def symbol_pins(symbol):
    """Pin names of an xschem symbol, in the order xschem lists them in the .subckt line."""
    if not symbol.is_file():
        raise NetlistError(f"no symbol {symbol}")

    pins = []
    for match in re.finditer(r"^B 5 [^{]*\{([^}]*)\}", symbol.read_text(), re.MULTILINE):
        name = re.search(r"(?:^|\s)name=(\"[^\"]*\"|\S+)", match.group(1))
        if name:
            pins.append(name.group(1).strip('"'))
    if not pins:
        raise NetlistError(f"symbol {symbol} has no pins")
    return pins


def expected_ports(table, cell):
    """Port order of a cell in the cell table at table, or None when the table does not hold the cell."""
    try:
        found = cell_table.read(table)
    except cell_table.CellTableError as error:
        raise NetlistError(str(error)) from None
    return list(found.cells[cell].ports) if cell in found.cells else None


def check_ports(found, wanted, what):
    if found != wanted:
        raise NetlistError(f"{what} are '{' '.join(found)}', expected '{' '.join(wanted)}'")


def read_subckt(text, cell):
    """Ports, schematic pins (from *.PININFO) and device lines of the .subckt of one cell."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    ports = pins = None
    devices = []
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            ports = words[2:]
        elif not inside:
            continue
        elif keyword == ".ends":
            break
        elif keyword == "*.pininfo":
            pins = [word.split(":")[0] for word in words[1:]]
        elif not line.startswith("*") and not line.startswith("."):
            devices.append(line)

    if ports is None:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    return ports, pins, devices


def run_xschem(schematic, scratch):
    """Netlist one schematic into the scratch folder; returns xschem's exit code and its log."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc at {rcfile}")
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on the PATH")

    # xschem quits without a netlist when HOME has no .xschem folder, as in CI with an empty HOME
    home = Path(os.environ.get("HOME") or Path.home())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # the kit's xschemrc takes its models and menus from PDK, which may name another kit here
    env = dict(os.environ, PDK=KIT, HOME=str(home))
    log = scratch / "xschem.log"
    command = [
        xschem, "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "-l", str(log),
        "-o", str(scratch),
        str(schematic),
    ]
    try:
        result = subprocess.run(command, env=env, cwd=scratch, capture_output=True, text=True,
                                timeout=XSCHEM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem took more than {XSCHEM_TIMEOUT_S} s on {schematic}") from None

    output = result.stdout + result.stderr
    if log.is_file():
        output += log.read_text(errors="replace")
    return result.returncode, output


def xschem_complaints(output, count=6):
    lines = [line.strip() for line in output.splitlines()
             if line.lstrip().startswith(("Error", "Warning")) or "not found" in line or "malformed" in line]
    if not lines:
        return ""
    more = f" (and {len(lines) - count} more)" if len(lines) > count else ""
    return ": " + "; ".join(lines[:count]) + more


def netlist_cell(cell, cells_dir, out_dir, ports=None, table=None):
    """Write out_dir/CELL.spice from cells_dir/CELL/CELL.sch and return its path.

    The symbol must have the port order given by ports, or else by the cell's entry in the cell table.
    Any failure removes an old netlist of the cell.
    """
    out_dir = Path(out_dir)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    schematic = Path(cells_dir) / cell / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    if ports is None:
        if table is None:
            raise NetlistError(f"no port order given for {cell}")
        ports = expected_ports(Path(table), cell)
        if ports is None:
            raise NetlistError(f"{table} gives no ports for {cell}; list it there or give --ports")
    pins = symbol_pins(schematic.with_suffix(".sym"))
    check_ports(pins, list(ports), f"the symbol pins of {cell}")

    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{cell}.", dir=out_dir) as scratch:
        scratch = Path(scratch).resolve()
        code, output = run_xschem(schematic.resolve(), scratch)
        if code != 0:
            raise NetlistError(f"xschem failed on {schematic} (exit {code}){xschem_complaints(output)}")
        written = scratch / f"{cell}.spice"
        if not written.is_file():
            raise NetlistError(f"xschem wrote no netlist for {schematic}{xschem_complaints(output)}")

        found, schematic_pins, devices = read_subckt(written.read_text(), cell)
        check_ports(found, pins, f"the .subckt ports of {cell}")
        if schematic_pins is None:
            raise NetlistError(f"the netlist of {cell} has no *.PININFO line")
        check_ports(sorted(schematic_pins), sorted(pins), f"the schematic pins of {cell}, sorted,")
        if not devices:
            raise NetlistError(f"the .subckt {cell} holds no devices")

        os.replace(written, target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.netlist",
                                     description="Netlist cell schematics with xschem.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", type=Path, default=Path("build/netlist"))
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--table", type=Path, default=cell_table.TABLE, help="cell table that gives each cell's ports")
    parser.add_argument("--ports", help="port order, for a single cell that the configuration does not list")
    arguments = parser.parse_args(argv)

    if arguments.ports and len(arguments.cells) > 1:
        parser.error("--ports takes a single cell")

    failed = 0
    for cell in arguments.cells:
        ports = arguments.ports.split() if arguments.ports else None
        try:
            path = netlist_cell(cell, arguments.cells_dir, arguments.out, ports, arguments.table)
            print(f"netlist: {cell}: {path}")
        except NetlistError as error:
            (arguments.out / f"{cell}.spice").unlink(missing_ok=True)
            print(f"netlist: {cell}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
