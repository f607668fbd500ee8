"""Writes the small GDS cases of tests/test_wells.py into the folder given."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from layout.template import TEMPLATE, iso_boxes  # noqa: E402

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
NWELL, NBULAY, PWELL_BLOCK, BOUNDARY = (31, 0), (32, 0), (46, 21), (189, 0)

BOXES = iso_boxes(TEMPLATE)

# the NWell of js_ecrl_xor2's PMOS pair and its tie, which overlaps the ring's top side in the _iso slices
PMOS_NWELL = (2.42, 10.04, 5.38, 10.96)
NWELL_TIE = (4.24, 10.32, 4.90, 10.68)
PMOS_ACTIV = (2.61, 10.35, 3.93, 10.65)
PMOS_PSD = (2.43, 10.05, 4.11, 10.95)
PMOS_GATE = (2.90, 10.20, 3.03, 10.80)
VBN_TIE = (2.20, 2.84, 4.52, 3.14)
VBN_PSD = (2.17, 2.81, 4.55, 3.17)
NMOS_ACTIV = (2.10, 6.90, 4.44, 7.40)
NMOS_GATE = (2.60, 6.70, 2.73, 7.60)


def um(*values):
    return [round(value * 1000) for value in values]


def ring(outer, hole):
    polygon = db.Polygon(db.Box(*um(*outer)))
    polygon.insert_hole(db.Box(*um(*hole)))
    return polygon


def contacts(box, count=1):
    """Cont boxes 0.16 um square along the middle of an Activ box."""
    x0, y0, x1, y1 = box
    pitch = (x1 - x0) / count
    y = (y0 + y1) / 2
    return [(CONT, (x0 + pitch * (k + 0.5) - 0.08, y - 0.08, x0 + pitch * (k + 0.5) + 0.08, y + 0.08))
            for k in range(count)]


def write(folder, name, shapes, cell=None, reverse=False):
    """shapes: [(layer, box tuple in um or db.Polygon)]."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell or name)
    for layer, shape in reversed(shapes) if reverse else shapes:
        target = top.shapes(layout.layer(*layer))
        target.insert(shape if isinstance(shape, db.Polygon) else db.Box(*um(*shape)))
    layout.write(str(folder / f"{name}.gds"))


def rails():
    return [(BOUNDARY, (0, 0, 6.72, 12.60)), (ACTIV, (0.105, 0.105, 6.615, 0.405)), (PSD, (0, 0, 6.72, 0.435)),
            *contacts((0.105, 0.105, 6.615, 0.405), 13)]


def pmos(tie=True):
    shapes = [(NWELL, PMOS_NWELL), (ACTIV, PMOS_ACTIV), (PSD, PMOS_PSD), (GATPOLY, PMOS_GATE),
              *contacts((2.61, 10.35, 2.90, 10.65))]
    if tie:
        shapes += [(ACTIV, NWELL_TIE), *contacts(NWELL_TIE, 2)]
    return shapes


def isolated(nbulay=BOXES["nbulay"], ring_nwell=None, vbn_tie=True):
    shapes = [(NWELL, ring_nwell or ring(BOXES["ring_nwell"], BOXES["iso_pwell"])),
              (ACTIV, NMOS_ACTIV), (GATPOLY, NMOS_GATE), *contacts((2.10, 6.90, 2.60, 7.40))]
    if nbulay:
        shapes.append((NBULAY, nbulay))
    if vbn_tie:
        shapes += [(ACTIV, VBN_TIE), (PSD, VBN_PSD), *contacts(VBN_TIE, 4)]
    return shapes


def small_ring(side):
    """An isolated PWell of side x side um in a ring 0.85 um wide, with its tie and the ring's own tie."""
    hole = (2.0, 2.0, 2.0 + side, 2.0 + side)
    outer = (hole[0] - 1.25, hole[1] - 1.25, hole[2] + 1.25, hole[3] + 1.25)
    middle = ((hole[0] + hole[2]) / 2, (hole[1] + hole[3]) / 2)
    tie = (middle[0] - 0.15, middle[1] - 0.15, middle[0] + 0.15, middle[1] + 0.15)
    ring_tie = (outer[0] + 0.3, outer[1] + 0.3, outer[0] + 0.9, outer[1] + 0.66)
    return [(NWELL, ring(outer, hole)), (NBULAY, (outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)),
            (ACTIV, tie), (PSD, (tie[0] - 0.03, tie[1] - 0.03, tie[2] + 0.03, tie[3] + 0.03)), *contacts(tie),
            (ACTIV, ring_tie), *contacts(ring_tie)]


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # js_ecrl_xor2_iso as the template leaves room for it
    iso = rails() + pmos() + isolated()
    write(folder, "iso", iso, "js_ecrl_xor2_iso")
    write(folder, "iso_reversed", iso, "js_ecrl_xor2_iso", reverse=True)
    write(folder, "no_nbulay", rails() + pmos() + isolated(nbulay=None), "js_ecrl_xor2_iso")
    write(folder, "no_vbn_tie", rails() + pmos() + isolated(vbn_tie=False), "js_ecrl_xor2_iso")
    write(folder, "pwell_block", iso + [(PWELL_BLOCK, (0, 11.5, 1.0, 12.0))], "js_ecrl_xor2_iso")

    # the ring opened at its bottom side, and nBuLay under half of the PWell
    outer, hole = BOXES["ring_nwell"], BOXES["iso_pwell"]
    opened = (db.Region(ring(outer, hole)) - db.Region(db.Box(*um(3.0, outer[1], 3.5, hole[1])))).merged()
    write(folder, "open_ring", rails() + pmos() + isolated(ring_nwell=list(opened.each())[0]),
          "js_ecrl_xor2_iso")
    nbulay = BOXES["nbulay"]
    write(folder, "half_nbulay", rails() + pmos() + isolated(nbulay=(nbulay[0], nbulay[1], nbulay[2], 6.0)),
          "js_ecrl_xor2_iso")

    # two isolated PWells in one ring
    double = db.Polygon(db.Box(*um(*outer)))
    double.insert_hole(db.Box(*um(hole[0], hole[1], hole[2], 5.5)))
    double.insert_hole(db.Box(*um(hole[0], 6.5, hole[2], hole[3])))
    upper_tie = (2.20, 7.60, 4.50, 7.90)
    write(folder, "two_rings", rails() + pmos() + isolated(ring_nwell=double)
          + [(ACTIV, upper_tie), (PSD, (2.17, 7.57, 4.53, 7.93)), *contacts(upper_tie, 4)], "js_ecrl_xor2_iso")

    # plain slices: one NWell with its tie, one whose only Activ is the PMOS, and two NWells of unequal size
    write(folder, "plain", rails() + pmos(), "js_plain")
    write(folder, "no_nwell_tie", rails() + pmos(tie=False), "js_plain")
    second_tie = (0.80, 5.80, 1.40, 6.20)
    second = [(NWELL, (0.40, 5.00, 6.30, 7.00)), (ACTIV, second_tie), *contacts(second_tie)]
    write(folder, "two_wells", rails() + pmos() + second, "js_plain")
    write(folder, "two_wells_reversed", rails() + pmos() + second, "js_plain", reverse=True)
    write(folder, "no_wells", rails(), "js_tap")

    # the isolbox model needs an inner perimeter above 3 um: 2.96 um and 3.04 um
    write(folder, "hole_under", small_ring(0.74), "js_small_iso")
    write(folder, "hole_over", small_ring(0.76), "js_small_iso")

    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no GDS stream" * 4)


if __name__ == "__main__":
    main(sys.argv[1])
