"""Writes the small isolated PWell constructions of tests/test_isolation.py into the folder given."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, CONT, NWELL, NBULAY = (1, 0), (14, 0), (6, 0), (31, 0), (32, 0)

# left, bottom, right, top
RING = (0.85, 0.85, 0.85, 0.85)
SPACE = (0.39, 0.39, 0.39, 0.39)
OVERHANG = (0.40, 0.40, 0.40, 0.40)
HOLE = (4.0, 6.0)
TIE_GAP = 0.50


CASES = {
    "good": {},
    "area_at_limit": {"hole": (5.0, 10.0)},
    "area_past": {"hole": (5.001, 10.0)},
    "no_tie": {"ties": 0},
    "two_ties_at_limit": {"hole": (10.0, 10.0), "ties": 2},
    "two_ties_past": {"hole": (10.001, 10.0), "ties": 2},
    "no_nbulay": {"nbulay": False},
}


def um(*values):
    return [round(value * 1000) for value in values]


def box(shapes, layout, layer, x0, y0, x1, y1):
    shapes(layout.layer(*layer)).insert(db.Box(*um(x0, y0, x1, y1)))


def write(folder, name, ring=RING, space=SPACE, overhang=OVERHANG, hole=HOLE, ties=1, nbulay=True):
    """An isolated PWell of hole (width, height) over nBuLay, its ring and its P+ ties; sides run left, bottom,
    right, top. The ties fill the hole but for space, so they are its only isolated Activ."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    shapes = top.shapes

    hole_box = (ring[0], ring[1], ring[0] + hole[0], ring[1] + hole[1])
    nbulay_box = (0, 0, hole_box[2] + ring[2], hole_box[3] + ring[3])
    outer = (-overhang[0], -overhang[1], nbulay_box[2] + overhang[2], nbulay_box[3] + overhang[3])
    if nbulay:
        box(shapes, layout, NBULAY, *nbulay_box)

    # ring NWell
    box(shapes, layout, NWELL, outer[0], outer[1], outer[2], hole_box[1])
    box(shapes, layout, NWELL, outer[0], hole_box[1], hole_box[0], hole_box[3])
    box(shapes, layout, NWELL, hole_box[2], hole_box[1], outer[2], hole_box[3])
    box(shapes, layout, NWELL, outer[0], hole_box[3], outer[2], outer[3])

    # Activ inside the hole, split into P+ ties with a contact each; none leaves it N+
    x0, y0 = hole_box[0] + space[0], hole_box[1] + space[1]
    x1, y1 = hole_box[2] - space[2], hole_box[3] - space[3]
    count = max(ties, 1)
    width = (x1 - x0 - (count - 1) * TIE_GAP) / count
    for k in range(count):
        left = x0 + k * (width + TIE_GAP)
        box(shapes, layout, ACTIV, left, y0, left + width, y1)
        if ties:
            box(shapes, layout, PSD, left - 0.03, y0 - 0.03, left + width + 0.03, y1 + 0.03)
            middle_x, middle_y = left + width / 2, (y0 + y1) / 2
            box(shapes, layout, CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)
    layout.write(str(folder / f"{name}.gds"))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, options in CASES.items():
        write(folder, name, **options)


if __name__ == "__main__":
    main(sys.argv[1])
