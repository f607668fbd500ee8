"""Write the LEF 5.8 CLASS BLOCK abstract of one GDS cell."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jouleslice.gds import GdsError, read_cell  # noqa: E402
from layout.rules import rule  # noqa: E402

# LEF names and GDS layers of the metals
METALS = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
DRAWN = 0
LABEL_DATATYPES = (25, 2)
BOUNDARY = (189, 0)
GRID_NM = round(rule("grid") * 1000)

# port directions, in port order
DEFAULTS = {
    "A": "INPUT",
    "A_N": "INPUT",
    "B": "INPUT",
    "B_N": "INPUT",
    "Y": "OUTPUT TRISTATE",
    "Y_N": "OUTPUT TRISTATE",
    "PC": "INPUT",
    "PC0": "INPUT",
    "PC1": "INPUT",
    "PC2": "INPUT",
    "PC3": "INPUT",
    "VBN": "INPUT",
    "VSS": "INOUT",
}
DIRECTIONS = {"INPUT": "INPUT", "OUTPUT": "OUTPUT", "TRISTATE": "OUTPUT TRISTATE", "OUTPUT_TRISTATE": "OUTPUT TRISTATE", "INOUT": "INOUT"}
USES = {"VSS": "GROUND"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")


class LefError(Exception):
    pass


def microns(value):
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 1000)
    return f"{sign}{whole}.{part:03d}".rstrip("0").rstrip(".") if part else f"{sign}{whole}"


def parse_ports(text):
    names = text.replace(",", " ").split()
    if not names:
        raise LefError("--ports is empty")
    if bad := [name for name in names if not NAME.fullmatch(name)]:
        raise LefError(f"--ports holds names that are no LEF pin names: {' '.join(bad)}")
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise LefError(f"--ports names {' '.join(twice)} more than once")
    return names


def parse_directions(text):
    found = {}
    for entry in text.replace(",", " ").split():
        name, equals, direction = entry.partition("=")
        if not equals or not NAME.fullmatch(name):
            raise LefError(f"--directions entry '{entry}' is not NAME=DIRECTION")
        if direction.upper() not in DIRECTIONS:
            raise LefError(f"--directions entry '{entry}': the direction must be one of {', '.join(DIRECTIONS)}")
        if name in found:
            raise LefError(f"--directions names {name} more than once")
        found[name] = DIRECTIONS[direction.upper()]
    if not found:
        raise LefError("--directions is empty")
    return found


def load(path, name):
    try:
        return read_cell(path, name)
    except GdsError as error:
        raise LefError(str(error)) from None


def region(layout, cell, number, datatype, scale):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()


def labels(layout, cell, scale):
    """{text: [(metal index, point in nm)]} of the top cell's texts on metal label layers."""
    found = {}
    for metal, (_, number) in enumerate(METALS):
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                point = scale * shape.text.trans.disp.to_p()
                found.setdefault(shape.text.string, []).append((metal, db.Point(round(point.x), round(point.y))))
    return found


def outline(layout, cell, scale):
    boundary = region(layout, cell, *BOUNDARY, scale)
    box = boundary.bbox() if not boundary.is_empty() else cell.bbox().transformed(scale)
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise LefError(f"{cell.name} is empty, so it has no size")
    if box.left != 0 or box.bottom != 0:
        what = "prBoundary" if not boundary.is_empty() else "bounding box"
        raise LefError(f"the {what} of {cell.name} starts at ({microns(box.left)}, {microns(box.bottom)}); "
                       "the abstract has ORIGIN 0 0, so it must start at the cell's origin")
    if box.right % GRID_NM or box.top % GRID_NM:
        raise LefError(f"SIZE {microns(box.right)} BY {microns(box.top)} is off the {GRID_NM} nm grid")
    return box


def pieces(polygon, layer):
    """(sort key, RECT or POLYGON line) of one merged polygon, cut into horizontal trapezoids, as LEF has no holes."""
    lines = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
        points = [(point.x, point.y) for point in piece.each_point()]
        if off := [point for point in points if point[0] % GRID_NM or point[1] % GRID_NM]:
            raise LefError(f"a {layer} corner at ({microns(off[0][0])}, {microns(off[0][1])}) is off the {GRID_NM} nm grid")
        if piece.is_box():
            box = piece.bbox()
            lines.append(((box.bottom, box.left, 0, box.top, box.right),
                          f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"))
        else:
            key = (min(y for _, y in points), min(x for x, _ in points), 1, *sum(points, ()))
            lines.append((key, "POLYGON " + " ".join(f"{microns(x)} {microns(y)}" for x, y in points) + " ;"))
    return lines


def abstract(gds, name, ports=None, directions=None):
    layout, cell = load(gds, name)
    scale = db.ICplxTrans(layout.dbu / 0.001)
    box = outline(layout, cell, scale)
    metal = [region(layout, cell, number, DRAWN, scale) for _, number in METALS]
    texts = labels(layout, cell, scale)

    # ports and their directions
    if ports is None:
        known = [port for port in DEFAULTS if port in texts]
        ports = known + sorted(text for text in texts if text not in DEFAULTS)
        if not ports:
            raise LefError(f"{name} has no text on a metal label layer, so it has no pin")
        if bad := [port for port in ports if not NAME.fullmatch(port)]:
            raise LefError(f"{name} has labels that are no LEF pin names: {', '.join(map(repr, bad))}")
    directions = directions or {}
    if stray := [port for port in directions if port not in ports]:
        raise LefError(f"--directions names {' '.join(stray)}, which is no port")
    if missing := [port for port in ports if port not in texts]:
        raise LefError(f"{name} has no label for the port {' '.join(missing)} (texts on the label layers of Metal1 to TopMetal2 are read)")
    if unknown := [port for port in ports if port not in directions and port not in DEFAULTS]:
        raise LefError(f"no direction for {' '.join(unknown)}: give it in --directions")

    # A pin takes the whole merged metal under its label.
    owner, pins = {}, {}
    for port in ports:
        shapes = set()
        for index, point in texts[port]:
            under = [polygon for polygon in metal[index].each() if polygon.inside(point)]
            if not under:
                raise LefError(f"the label {port} at ({microns(point.x)}, {microns(point.y)}) sits on no drawn {METALS[index][0]} "
                               f"({METALS[index][1]}/{DRAWN})")
            for polygon in under:
                if owner.setdefault((index, polygon), port) != port:
                    raise LefError(f"the labels {owner[index, polygon]} and {port} sit on one {METALS[index][0]} shape "
                                   f"at {polygon.bbox().to_dtype(0.001)}")
                shapes.add((index, polygon))
        pins[port] = sorted((index, sorted(pieces(polygon, METALS[index][0]))) for index, polygon in shapes)

    # macro
    lines = [
        "# Generated by layout/lef.py from the layout; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {microns(box.width())} BY {microns(box.height())} ;",
    ]
    for port in ports:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {directions.get(port) or DEFAULTS[port]} ;",
                  f"    USE {USES.get(port, 'SIGNAL')} ;"]
        for index, shapes in pins[port]:
            lines += ["    PORT", f"      LAYER {METALS[index][0]} ;", *(f"        {line}" for _, line in shapes), "    END"]
        lines.append(f"  END {port}")

    # obstructions
    covered = []
    for index, (layer, _) in enumerate(METALS):
        rest = sorted(piece for polygon in metal[index].each() if (index, polygon) not in owner for piece in pieces(polygon, layer))
        if rest:
            covered += [f"    LAYER {layer} ;", *(f"      {line}" for _, line in rest)]
    if covered:
        lines += ["  OBS", *covered, "  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True, help="GDS file")
    parser.add_argument("--cell", required=True, help="cell to abstract; also the macro's name")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--ports", help='pins in order, as "A A_N B"; default: every labelled name')
    parser.add_argument("--directions", help='directions beside the defaults, as "A=INPUT Y=TRISTATE" (INPUT, OUTPUT, TRISTATE, INOUT)')
    args = parser.parse_args(argv)
    try:
        ports = parse_ports(args.ports) if args.ports is not None else None
        directions = parse_directions(args.directions) if args.directions is not None else None
        text = abstract(args.gds, args.cell, ports, directions)
    except LefError as error:
        print(f"lef.py: {args.cell}: {error}; no LEF written", file=sys.stderr)
        return 1

    # write whole or not at all
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.part")
    temporary.write_text(text, newline="\n")
    os.replace(temporary, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
