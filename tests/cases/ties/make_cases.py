"""Writes the rail ties of tests/test_ties.py into the folder given: the template's rails and ties with a
contact on each grid point that holds one, and each case's change to them."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from layout.template import TEMPLATE as T  # noqa: E402

ACTIV, CONT, PSD, NWELL, BOUNDARY = (1, 0), (6, 0), (14, 0), (31, 0), (189, 0)
CONTACT = 0.16


def um(*values):
    return [round(value * 1000) for value in values]


def write(folder, name, width=T.bit_pitch_um, height=T.slice_height_um, left_out=(), moved=(), added=(),
          nwell=False, boundary=True, origin=(0.0, 0.0)):
    """left_out and moved name (rail, column) pairs, rail 0 at the bottom; moved contacts go 5 nm right, and
    added is a list of contact centres (x, y) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.Box(*um(x0, y0, x1, y1)))

    def contact(x, y):
        box(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    margin, tie, psd = T.tie_activ_margin_um, T.tie_activ_height_um, T.tie_psd_height_um
    for rail, (activ_bottom, psd_bottom) in enumerate(((margin, 0.0), (height - margin - tie, height - psd))):
        box(ACTIV, margin, activ_bottom, width - margin, activ_bottom + tie)
        box(PSD, 0, psd_bottom, width, psd_bottom + psd)
        for column in range(1, round(width / T.x_grid_um)):
            if (rail, column) in left_out:
                continue
            shift = 0.005 if (rail, column) in moved else 0.0
            contact(column * T.x_grid_um + shift, activ_bottom + tie / 2)
    for x, y in added:
        contact(x, y)
    if nwell:
        box(NWELL, 0, height - 1.0, width, height)
    if boundary:
        box(BOUNDARY, origin[0], origin[1], width, height)
    layout.write(str(Path(folder) / f"{name}.gds"))


CASES = {
    "good": {},
    "tap": {"width": T.tap_width_um},
    "left_out": {"left_out": {(0, 7)}},
    "moved": {"moved": {(0, 7)}},
    "added": {"added": [(3.60, T.slice_height_um - T.tie_activ_margin_um - T.tie_activ_height_um / 2)]},
    "under_nwell": {"nwell": True},
    "no_boundary": {"boundary": False},
    "short": {"height": T.slice_height_um - T.y_grid_um},
    "shifted_boundary": {"origin": (0.0, -0.42)},
}


if __name__ == "__main__":
    for name, options in CASES.items():
        write(sys.argv[1], name, **options)
