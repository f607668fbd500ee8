"""Writes the small transistor layouts of tests/test_sizes.py into the folder given."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL, THICK_GATE_OXIDE = (1, 0), (5, 0), (14, 0), (31, 0), (44, 0)


def um(*values):
    return [round(value * 1000) for value in values]


def transistor(shapes, layout, x, width, length=0.13, across=False):
    """An Activ strip with one gate on it at x; across turns the channel from left-right to bottom-top."""
    if across:
        shapes(layout.layer(*ACTIV)).insert(db.Box(*um(x, 0, x + width, 1.0)))
        shapes(layout.layer(*GATPOLY)).insert(db.Box(*um(x - 0.18, 0.4, x + width + 0.18, 0.4 + length)))
    else:
        shapes(layout.layer(*ACTIV)).insert(db.Box(*um(x, 0, x + 0.9, width)))
        shapes(layout.layer(*GATPOLY)).insert(db.Box(*um(x + 0.4, -0.18, x + 0.4 + length, width + 0.18)))


def box(shapes, layout, layer, *corners):
    shapes(layout.layer(*layer)).insert(db.Box(*um(*corners)))


def write(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    draw(top.shapes, layout)
    layout.write(str(Path(folder) / f"{name}.gds"))


def pair(shapes, layout):
    # one NMOS of 0.60 um, one PMOS of 0.15 um in pSD and NWell
    transistor(shapes, layout, 0, 0.60)
    transistor(shapes, layout, 2, 0.15)
    box(shapes, layout, PSD, 1.8, -0.3, 3.1, 0.45)
    box(shapes, layout, NWELL, 1.7, -0.4, 3.2, 0.55)


def pair_wide(shapes, layout):
    # the pair with the NMOS 5 nm wider
    transistor(shapes, layout, 0, 0.605)
    transistor(shapes, layout, 2, 0.15)
    box(shapes, layout, PSD, 1.8, -0.3, 3.1, 0.45)
    box(shapes, layout, NWELL, 1.7, -0.4, 3.2, 0.55)


def across(shapes, layout):
    transistor(shapes, layout, 0, 0.60, across=True)


def bent(shapes, layout):
    box(shapes, layout, ACTIV, 0, 0, 0.9, 0.6)
    box(shapes, layout, GATPOLY, 0.4, -0.18, 0.53, 0.78)
    box(shapes, layout, GATPOLY, 0.4, 0.3, 0.7, 0.78)


def thick(shapes, layout):
    transistor(shapes, layout, 0, 0.60)
    box(shapes, layout, THICK_GATE_OXIDE, -0.3, -0.3, 1.2, 0.9)


def half_psd(shapes, layout):
    transistor(shapes, layout, 0, 0.60)
    box(shapes, layout, PSD, -0.3, -0.3, 1.2, 0.3)


def end_of_strip(shapes, layout):
    box(shapes, layout, ACTIV, 0, 0, 0.53, 0.6)
    box(shapes, layout, GATPOLY, 0.4, -0.18, 0.53, 0.78)


CASES = {"pair": pair, "pair_wide": pair_wide, "across": across, "bent": bent, "thick": thick, "half_psd": half_psd,
         "end_of_strip": end_of_strip}


if __name__ == "__main__":
    for name, draw in CASES.items():
        write(sys.argv[1], name, draw)
