"""Writes the small GDS cases of tests/test_lef.py into the folder given."""

import sys
from pathlib import Path

import klayout.db as db

METAL1, METAL2, METAL3, METAL4 = (8, 0), (10, 0), (30, 0), (50, 0)
METAL1_TEXT, METAL2_TEXT = (8, 25), (10, 25)
METAL2_PIN = (10, 2)
BOUNDARY = (189, 0)


def um(*values):
    return [round(value * 1000) for value in values]


def write(folder, name, shapes, labels=(), inner=(), reverse=False):
    """shapes: [(layer, box tuple or point list in um)]; labels: [(layer, text, x, y)]; inner: shapes of a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if inner:
        child = layout.create_cell(f"{name}_inner")
        for layer, corners in inner:
            child.shapes(layout.layer(*layer)).insert(db.Box(*um(*corners)))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(*um(0.5, 0.5)))))
    for layer, corners in reversed(shapes) if reverse else shapes:
        target = top.shapes(layout.layer(*layer))
        if isinstance(corners, tuple):
            target.insert(db.Box(*um(*corners)))
        else:
            target.insert(db.Polygon([db.Point(*um(x, y)) for x, y in corners]))
    for layer, text, x, y in reversed(labels) if reverse else labels:
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Vector(*um(x, y)))))
    layout.write(str(folder / f"{name}.gds"))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # good: A on an L of Metal2, VSS on two half-rails, unlabelled metal on three layers
    good = [
        (BOUNDARY, (0, 0, 4.8, 3.78)),
        (METAL1, (0, 0, 4.8, 0.3)),
        (METAL1, (0, 3.48, 4.8, 3.78)),
        (METAL2, (1.0, 0, 1.2, 2.0)),
        (METAL2, (1.0, 1.8, 2.0, 2.0)),
        (METAL2_PIN, (1.0, 0, 1.2, 0.3)),
        (METAL3, (0, 2.5, 4.8, 2.8)),
        (METAL4, [(3.0, 0.5), (4.0, 0.5), (4.0, 1.0), (3.5, 1.0)]),
    ]
    good_labels = [
        (METAL2_TEXT, "A", 1.1, 0.1),
        (METAL1_TEXT, "VSS", 2.4, 0.15),
        (METAL1_TEXT, "VSS", 4.0, 0.15),
        (METAL1_TEXT, "VSS", 2.4, 3.63),
    ]
    obstruction = [(METAL1, (2.5, 0.5, 3.0, 1.0))]
    write(folder, "good", good, good_labels, obstruction)
    write(folder, "good_reversed", good, good_labels, obstruction, reverse=True)

    # size from the bounding box
    write(folder, "unbounded", [(METAL1, (0, 0, 1.0, 0.3)), (METAL2, (0.2, 0, 0.4, 1.2))],
          [(METAL1_TEXT, "VSS", 0.5, 0.15), (METAL2_TEXT, "A", 0.3, 1.0)])

    # a label on the metal's edge, and one 5 nm beyond it
    bar = [(BOUNDARY, (0, 0, 2.4, 1.26)), (METAL2, (1.0, 0, 1.2, 1.0))]
    write(folder, "edge", bar, [(METAL2_TEXT, "A", 1.2, 0.5)])
    write(folder, "beyond", bar, [(METAL2_TEXT, "A", 1.205, 0.5)])

    # a Metal2 label over Metal1 only
    write(folder, "wrong_layer", [(BOUNDARY, (0, 0, 2.4, 1.26)), (METAL1, (1.0, 0, 1.2, 1.0))],
          [(METAL2_TEXT, "A", 1.1, 0.5)])

    # a name that the library does not know
    write(folder, "extra", bar, [(METAL2_TEXT, "EN", 1.1, 0.5)])

    # a label on the pin purpose, and a text that is no pin name
    write(folder, "pin_text", bar, [(METAL2_PIN, "A", 1.1, 0.5)])
    write(folder, "bad_name", bar, [(METAL2_TEXT, "net 1", 1.1, 0.5)])

    # two ports on one shape
    write(folder, "shorted", bar, [(METAL2_TEXT, "A", 1.1, 0.2), (METAL2_TEXT, "B", 1.1, 0.8)])

    # a corner 2 nm off the grid
    write(folder, "off_grid", [(BOUNDARY, (0, 0, 2.4, 1.26)), (METAL2, (1.0, 0, 1.2, 1.0)), (METAL1, (0.3, 0.3, 0.502, 0.5))],
          [(METAL2_TEXT, "A", 1.1, 0.5)])

    # a boundary that starts one grid step right of the origin
    write(folder, "off_origin", [(BOUNDARY, (0.48, 0, 2.88, 1.26)), (METAL2, (1.0, 0, 1.2, 1.0))],
          [(METAL2_TEXT, "A", 1.1, 0.5)])

    # not GDS at all
    (folder / "garbled.gds").write_text("this is no stream file\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
