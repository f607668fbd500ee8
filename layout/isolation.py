"""The isolated PWell of an _iso slice.

nBuLay lies under the NMOS, an unbroken ring of NWell over nBuLay surrounds them with N+ ties wired to the PC
bar, and a P+ tie joins the PWell to the VBN bar. Every box comes from the template's iso_boxes(), so a slice
only chooses where its ties sit.
"""

import math

import gdsfactory as gf
from ihp.tech import LAYER

from layout import template
from layout.devices import CNT_B, add_box, add_cut, snap
from layout.parts import STACK_HALF_HEIGHT, VIA_LANDING_HALF_Y
from layout.template import CNT_A, CNT_C, NMOSI_TIE_AREA, NW_E, PSD_C1

T = template.TEMPLATE
BOXES = template.iso_boxes(T)
WINDOW = tuple(round(value, 3) for value in BOXES["active_window"])

TIE_HEIGHT = CNT_A + 2 * CNT_C  # Activ of every tie
RING_TIE_LENGTH = 0.66       # two contacts
CONT_PITCH = CNT_A + CNT_B


def _tie_contacts(c, x0, x1, y):
    """As many contacts as fit along a tie Activ from x0 to x1, centred on it."""
    columns = max(1, math.floor((x1 - x0 - 2 * CNT_C - CNT_A) / CONT_PITCH) + 1)
    add_cut(c, "Cont", (x0 + x1) / 2, y, columns=columns)


def _landing(x, y_low, y_high):
    """Box of the Metal2 wire that joins a Via1 at y_low to a Via2 at y_high."""
    bottom = min(y_low - VIA_LANDING_HALF_Y, y_high - STACK_HALF_HEIGHT)
    top = max(y_low + VIA_LANDING_HALF_Y, y_high + STACK_HALF_HEIGHT)
    return (x - VIA_LANDING_HALF_Y, bottom, x + VIA_LANDING_HALF_Y, top)


def _rounded(box):
    return tuple(round(value, 3) for value in box)


def _via_stack(c, x, y_low, y_high):
    """Via1 at y_low and Via2 at y_high on one Metal2 wire, from a tie's Metal1 up to a Metal3 bar."""
    add_box(c, LAYER.Metal2drawing, *_landing(x, y_low, y_high))
    add_cut(c, "Via1", x, y_low)
    add_cut(c, "Via2", x, y_high)


@gf.cell
def isolated_pwell(pwell_tie_x0_um: float = WINDOW[0], pwell_tie_x1_um: float = WINDOW[2],
                   pwell_tie_via_x_um: float = 4.43,
                   ring_tie_x_um: tuple[float, ...] = (1.10, 5.60)) -> gf.Component:
    """nBuLay, the NWell ring tied to PC, and the VBN tie of the isolated PWell, in slice coordinates.

    Place every NMOS with its Activ inside info["active_window_um"] (x0, y0, x1, y1), which keeps nmosi.b
    from nBuLay and nmosi.c from the ring. The VBN tie takes the bottom of that window under the VBN bar.
    Its P+ Activ runs from pwell_tie_x0_um to pwell_tie_x1_um and is info["pwell_tie_um"], its Metal1 has the
    same box, its pSD reaches info["pwell_tie_psd_top_um"], and a Metal2 landing of info["pwell_tie_metal2_um"]
    at pwell_tie_via_x_um carries Via1 and Via2 up to the bar. Above the tie, keep N+Activ pSD.d and NFET
    gates pSD.j from that pSD, Metal1 M1.b from the tie's Metal1 and Metal2 Mn.b from its landing.

    Each ring tie is an N+ Activ of RING_TIE_LENGTH centred at one x of ring_tie_x_um on the ring's top
    side, with a Metal2 wire of info["ring_tie_metal2_um"] at that x straight up to Via2 on the PC bar.
    Give () to leave the ring tied through the PMOS NWell alone.
    """
    c = gf.Component()
    nbulay, ring, hole = BOXES["nbulay"], BOXES["ring_nwell"], BOXES["iso_pwell"]
    window = WINDOW

    # nBuLay and ring NWell
    add_box(c, LAYER.nBuLaydrawing, *nbulay)
    ring_x0, ring_y0, ring_x1, ring_y1 = (snap(value) for value in ring)
    hole_x0, hole_y0, hole_x1, hole_y1 = (snap(value) for value in hole)
    add_box(c, LAYER.NWelldrawing, ring_x0, ring_y0, ring_x1, hole_y0)
    add_box(c, LAYER.NWelldrawing, ring_x0, hole_y1, ring_x1, ring_y1)
    add_box(c, LAYER.NWelldrawing, ring_x0, hole_y0, hole_x0, hole_y1)
    add_box(c, LAYER.NWelldrawing, hole_x1, hole_y0, ring_x1, hole_y1)

    # PWell tie to VBN
    x0, x1 = pwell_tie_x0_um, pwell_tie_x1_um
    y0 = window[1]
    y1 = y0 + TIE_HEIGHT
    tie_y = (y0 + y1) / 2
    if not (window[0] - 1e-9 <= x0 < x1 <= window[2] + 1e-9):
        raise ValueError(f"the VBN tie from x = {x0} to {x1} um leaves the active window "
                         f"{window[0]} to {window[2]} um")
    if not x0 + VIA_LANDING_HALF_Y <= pwell_tie_via_x_um <= x1 - VIA_LANDING_HALF_Y:
        raise ValueError(f"the VBN via at x = {pwell_tie_via_x_um} um is not over the tie from {x0} to {x1} um")
    add_box(c, LAYER.Activdrawing, x0, y0, x1, y1)
    add_box(c, LAYER.pSDdrawing, x0 - PSD_C1, y0 - PSD_C1, x1 + PSD_C1, y1 + PSD_C1)
    _tie_contacts(c, x0, x1, tie_y)
    add_box(c, LAYER.Metal1drawing, x0, y0, x1, y1)
    _via_stack(c, pwell_tie_via_x_um, tie_y, tie_y)

    # PWell area per tie
    pwell_area = (hole[2] - hole[0]) * (hole[3] - hole[1])
    if pwell_area > NMOSI_TIE_AREA:
        raise ValueError(f"{pwell_area:.1f} um2 of isolated PWell needs more than one VBN tie")

    # ring ties to PC
    ring_tie_y = (hole[3] + nbulay[3]) / 2
    for x in ring_tie_x_um:
        left, right = x - RING_TIE_LENGTH / 2, x + RING_TIE_LENGTH / 2
        if left < max(ring[0] + NW_E, nbulay[0]) - 1e-9 or right > min(ring[2] - NW_E, nbulay[2]) + 1e-9:
            raise ValueError(f"the ring tie at x = {x} um does not lie on the ring over nBuLay")
        add_box(c, LAYER.Activdrawing, left, ring_tie_y - TIE_HEIGHT / 2, right, ring_tie_y + TIE_HEIGHT / 2)
        add_cut(c, "Cont", x, ring_tie_y, columns=2)
        add_box(c, LAYER.Metal1drawing, x - 0.30, ring_tie_y - TIE_HEIGHT / 2, x + 0.30,
                ring_tie_y + TIE_HEIGHT / 2)
        _via_stack(c, x, ring_tie_y, T.pc_bar_y_um)

    # figures for benches and tests
    c.info["active_window_um"] = _rounded(window)
    c.info["pwell_tie_um"] = _rounded((x0, y0, x1, y1))
    c.info["pwell_tie_psd_top_um"] = round(y1 + PSD_C1, 3)
    c.info["pwell_tie_metal1_top_um"] = round(y1, 3)
    c.info["pwell_tie_metal2_um"] = _rounded(_landing(pwell_tie_via_x_um, tie_y, tie_y))
    c.info["ring_tie_metal2_um"] = tuple(_rounded(_landing(x, ring_tie_y, T.pc_bar_y_um)) for x in ring_tie_x_um)
    c.info["iso_pwell_area_um2"] = round(pwell_area, 3)
    c.info["nbulay_area_um2"] = round((nbulay[2] - nbulay[0]) * (nbulay[3] - nbulay[1]), 3)
    c.info["ring_nwell_area_um2"] = round((ring[2] - ring[0]) * (ring[3] - ring[1]) - pwell_area, 3)
    return c
