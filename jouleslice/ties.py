"""The substrate-tie contacts under the VSS rails of a built cell against the template.

The template puts a P+ tie in pSD under each VSS half-rail, from the tie margin to the same margin short of
the far edge, and a contact on every point of the x grid where one fits with its Activ enclosure and keeps
its spacing to the last. A rail whose tie holds another count, or a contact off those points, fails.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from jouleslice import cells as cell_table
from jouleslice import gds as gds_file
from layout.rules import rule
from layout.template import CNT_A, CNT_C, TEMPLATE

# SG13G2 Layout Rules, um
CNT_B = rule("Cnt_b")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 0)


class TieError(ValueError):
    pass


def contact_columns(width_um, template=TEMPLATE):
    """x of each tie contact under a rail of a cell width_um wide, in nm."""
    half = CNT_A / 2 + CNT_C
    if template.tie_activ_height_um + 1e-9 < 2 * half:
        raise TieError(f"the template's tie Activ of {template.tie_activ_height_um:g} um holds no contact "
                       f"({CNT_A:g} um with {CNT_C:g} um of Activ on each side)")
    step = template.x_grid_um * math.ceil((CNT_A + CNT_B) / template.x_grid_um - 1e-9)
    low = template.tie_activ_margin_um + half
    high = width_um - template.tie_activ_margin_um - half
    first = math.ceil(low / template.x_grid_um - 1e-9) * template.x_grid_um
    columns = []
    x = first
    while x <= high + 1e-9:
        columns.append(round(x * 1000))
        x += step
    if not columns:
        raise TieError(f"a cell {width_um:g} um wide has no grid point where a tie contact fits")
    return columns


def rail_rows(height_um, template=TEMPLATE):
    """The two rails as (name, y of their contacts in nm, y range of their pSD in nm)."""
    margin, tie, psd = template.tie_activ_margin_um, template.tie_activ_height_um, template.tie_psd_height_um
    return (("bottom", round((margin + tie / 2) * 1000), (0, round(psd * 1000))),
            ("top", round((height_um - margin - tie / 2) * 1000),
             (round((height_um - psd) * 1000), round(height_um * 1000))))


def tie_errors(gds, cell, template=TEMPLATE):
    """One message for each rail of the cell whose tie contacts differ from the template's."""
    layout, top = gds_file.read_cell(gds, cell)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise TieError(f"{gds} has a database unit of {layout.dbu} um, not 0.001")

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    boundary = region(BOUNDARY)
    if boundary.is_empty():
        raise TieError(f"{cell} has no prBoundary, so its width is unknown")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise TieError(f"{cell}'s prBoundary starts at ({outline.left}, {outline.bottom}) nm, not at the origin")
    if outline.height() != round(template.slice_height_um * 1000):
        raise TieError(f"{cell} is {outline.height() / 1000:g} um high, not the template's "
                       f"{template.slice_height_um:g} um")
    columns = contact_columns(outline.width() / 1000, template)

    ties = (region(ACTIV) & region(PSD)) - region(NWELL)
    contacts = region(CONT)
    found = []
    for name, y, (psd_bottom, psd_top) in rail_rows(template.slice_height_um, template):
        band = db.Region(db.Box(outline.left, psd_bottom, outline.right, psd_top))
        placed = contacts.inside(ties & band)
        centres = sorted((polygon.bbox().center().x, polygon.bbox().center().y) for polygon in placed.each())
        wanted = [(x, y) for x in columns]
        if centres == wanted:
            continue
        missing = sorted(set(wanted) - set(centres))
        extra = sorted(set(centres) - set(wanted))
        text = f"{cell}: the {name} rail's tie holds {len(centres)} contacts, the template places {len(wanted)}"
        if missing:
            text += "; none at x = " + ", ".join(f"{x / 1000:g}" for x, _ in missing) + " um"
        if extra:
            text += "; others at " + ", ".join(f"({x / 1000:g}, {y / 1000:g})" for x, y in extra) + " um"
        found.append(text)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.ties",
                                     description="Count the substrate-tie contacts under the VSS rails.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    arguments = parser.parse_args(argv)

    failed = 0
    for name in arguments.cells:
        try:
            cell_table.entry(name)
            found = tie_errors(arguments.gds / f"{name}.gds", name)
        except (TieError, cell_table.CellTableError, gds_file.GdsError) as error:
            found = [str(error)]
        for message in found:
            print(f"ties: {message}", file=sys.stderr)
        if found:
            failed += 1
        else:
            print(f"ties: {name}: both rails hold the template's contacts")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
