"""Every transistor of a slice's schematic and layout against the sizing in the cell table.

Each schematic device takes a role from what it connects (the PMOS pair, a tree, the latch or a clamp), and
its width, length, gates and multiplier must be the ones the sizing gives that role in the slice's kind. The
layout's transistors are measured from the drawn gates of the built GDS, and they must be exactly the sizes
that the schematic's roles ask for, as many of each as the schematic has.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from jouleslice import cells as cell_table
from jouleslice import gds as gds_file
from jouleslice.netlist import NetlistError, read_subckt

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TIE_MODELS = ("ptap1", "ntap1")

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
THICK_GATE_OXIDE = (44, 0)

SCALES = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)")


class SizeError(ValueError):
    pass


def nanometres(value_um):
    return round(value_um * 1000)


def microns(text, where):
    """A SPICE length such as 0.60u or 6e-7 in um."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise SizeError(f"{where}: {text!r} is no length")
    return float(match.group(1)) * SCALES[match.group(2)]


# schematic

def schematic_devices(text, cell):
    """(name, model, drain, gate, source, parameters) of every transistor of the cell's .subckt.

    The kit's substrate and well ties are passed over; any other device is an error.
    """
    try:
        _, _, lines = read_subckt(text, cell.name)
    except NetlistError as error:
        raise SizeError(f"{cell.name}: {error}") from None
    found = []
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if word in MODELS or word in TIE_MODELS), None)
        if model is None:
            raise SizeError(f"{cell.name}: no transistor or tie model of the kit on the line {line!r}")
        if model in TIE_MODELS:
            continue
        place = words.index(model)
        if place != 5:
            raise SizeError(f"{cell.name}: {words[0]} has {place - 1} terminals, not drain, gate, source and body")
        parameters = {}
        for word in words[place + 1:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise SizeError(f"{cell.name}: {words[0]} has a garbled parameter {word!r}")
            parameters[key.lower()] = value
        found.append((words[0], model, words[1], words[2], words[3], parameters))
    return found


def role(cell, model, drain, gate, source):
    """The role of one transistor of a logic slice; None when it takes none of them."""
    if MODELS[model] == "pmos":
        return "pmos"
    if gate in cell.outputs:
        return "latch"
    if gate in cell.rails:
        return "clamp" if cell.kind == "pfal" and "VSS" in (drain, source) else "tree"
    return None


def sized(name, parameters, wanted_um, length_um, where):
    """Messages for one schematic transistor whose width, length, gates or multiplier differ from the sizing."""
    found = []
    for key, wanted in (("w", wanted_um), ("l", length_um)):
        if key not in parameters:
            raise SizeError(f"{where}: {name} has no {key}")
        value = microns(parameters[key], f"{where}: {name} {key}")
        if nanometres(value) != nanometres(wanted):
            found.append(f"{where}: {name} has {key.upper()} = {value:g} um, the sizing gives {wanted:g} um")
    for key in ("ng", "m"):
        if parameters.get(key) != "1":
            found.append(f"{where}: {name} has {key} = {parameters.get(key, 'nothing')}, not 1")
    return found


def check_schematic(text, cell, sizing):
    """Messages for every transistor of the netlist text that the sizing does not give, and the sizes the
    layout must hold as a Counter of (model, width in nm, length in nm)."""
    devices = schematic_devices(text, cell)
    where = f"{cell.name} schematic"
    if not cell.logic:
        return [f"{where}: {name} is a transistor, and a {cell.kind} has none" for name, *_ in devices], Counter()
    if not devices:
        raise SizeError(f"{where}: the .subckt holds no transistor")

    found = []
    wanted = Counter()
    for name, model, drain, gate, source, parameters in devices:
        part = role(cell, model, drain, gate, source)
        if part is None:
            found.append(f"{where}: {name} is gated by {gate}, which is neither an input rail nor an output")
            continue
        try:
            width = sizing.width(cell.kind, part)
        except cell_table.CellTableError as error:
            found.append(f"{where}: {name} is a {part} device, but {error}")
            continue
        found += sized(name, parameters, width, sizing.length_um, where)
        wanted[(model, nanometres(width), nanometres(sizing.length_um))] += 1
    return found, wanted


# layout

def layout_devices(gds, name):
    """Counter of (model, width in nm, length in nm) of every drawn gate of a cell's GDS."""
    layout, top = gds_file.read_cell(gds, name)
    scale = round(layout.dbu * 1000, 9)

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    activ, poly, psd, thick = (region(layer) for layer in (ACTIV, GATPOLY, PSD, THICK_GATE_OXIDE))
    gates = (activ & poly).merged()
    diffusion = activ - poly
    found = Counter()
    for gate in gates.each():
        box = gate.bbox()
        shape = db.Region(gate)
        where = f"{name} layout: gate at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um"
        if not gate.is_box():
            raise SizeError(f"{where} is not a rectangle")
        if not (shape & thick).is_empty():
            raise SizeError(f"{where} is under ThickGateOx, and the sizing holds only thin-oxide devices")

        # the channel runs between the two sides that touch source and drain
        x, y = box.center().x, box.center().y
        left, right = touches(diffusion, box.left - 1, y), touches(diffusion, box.right, y)
        below, above = touches(diffusion, x, box.bottom - 1), touches(diffusion, x, box.top)
        if left and right and not (below or above):
            length, width = box.width(), box.height()
        elif below and above and not (left or right):
            length, width = box.height(), box.width()
        else:
            raise SizeError(f"{where} has no source and drain on two opposite sides")
        # a gate under pSD is a PMOS
        inside = shape.inside(psd)
        model = "sg13_lv_pmos" if not inside.is_empty() else "sg13_lv_nmos"
        if inside.is_empty() and not (shape & psd).is_empty():
            raise SizeError(f"{where} is only partly under pSD")
        found[(model, round(width * scale), round(length * scale))] += 1
    return found


def touches(region, x, y):
    return not region.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).is_empty()


def described(sizes):
    return ", ".join(f"{count} {model} of {width / 1000:g} x {length / 1000:g} um"
                     for (model, width, length), count in sorted(sizes.items()))


def check_layout(gds, cell, wanted):
    """Messages for every size the layout holds more or less often than the schematic's roles ask for."""
    drawn = layout_devices(gds, cell.name)
    if drawn == wanted:
        return []
    extra, missing = drawn - wanted, wanted - drawn
    found = []
    if extra:
        found.append(f"{cell.name} layout: {described(extra)} that the sizing does not ask for")
    if missing:
        found.append(f"{cell.name} layout: {described(missing)} missing")
    return found


def check(cell_name, netlist, gds, table=None):
    """Every message for one cell from its xschem netlist and its GDS; an empty list when both hold."""
    table = table or cell_table.table()
    cell = table.cell(cell_name)
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise SizeError(f"there is no netlist {netlist}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizeError(f"cannot read the netlist {netlist}: {error}") from None
    found, wanted = check_schematic(text, cell, table.sizing)
    return found + check_layout(gds, cell, wanted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.sizes",
                                     description="Hold every transistor of the cells to the cell table's sizing.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--netlists", type=Path, default=Path("build/netlist"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    arguments = parser.parse_args(argv)

    failed = 0
    for name in arguments.cells:
        try:
            found = check(name, arguments.netlists / f"{name}.spice", arguments.gds / f"{name}.gds")
        except (SizeError, cell_table.CellTableError, gds_file.GdsError) as error:
            found = [str(error)]
        for message in found:
            print(f"sizes: {message}", file=sys.stderr)
        if found:
            failed += 1
        else:
            print(f"sizes: {name}: every transistor as the sizing gives")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
