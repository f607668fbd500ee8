"""Pieces that every slice draws the same way: the frame of rails, bars, pins and outline, contacts and vias
on gates and strips, and the cross-coupled PMOS pair under the PC bar."""

from ihp.tech import LAYER

from layout import devices, template
from layout.devices import add_box, add_cut, add_pin
from layout.template import GAT_B, M1_B, NW_C, NW_E

T = template.TEMPLATE

CONT_HALF = 0.08            # Cnt.a
POLY_PAD_HALF = 0.15        # Cnt.a and Cnt.d
POLY_BAR_HALF = 0.065       # Gat.a
PAD_HALF_X = 0.15           # Metal1 under a contact with a Via1 on it, M1.d
PAD_HALF_Y = 0.16
VIA_LANDING_HALF_X = 0.16   # Metal1 holding a Via1 on a source or drain, M1.d
VIA_LANDING_HALF_Y = 0.145  # V1.c1
WIRE_HALF = 0.10            # Mn.a
LINK_HEIGHT = 0.21          # Metal1 link holding a Via1, V1.c
STRAP_WIDTH = 0.30
OVERLAP = 0.01              # shapes that join overlap by this much


def device(component, cell, x, y):
    reference = component.add_ref(cell)
    reference.move((devices.snap(x), devices.snap(y)))
    return reference


def poly_pad(c, x, y, gates):
    """Poly pad for a contact at (x, y), widened onto any gate closer than Gat.b so that no notch is left."""
    left, right = x - POLY_PAD_HALF, x + POLY_PAD_HALF
    for gate in gates:
        if 0 < gate[0] - right < GAT_B:
            right = gate[1]
        if 0 < left - gate[1] < GAT_B:
            left = gate[0]
    add_box(c, LAYER.GatPolydrawing, left, y - POLY_PAD_HALF, right, y + POLY_PAD_HALF)


def gate_contact(c, x, y):
    """Contact on a poly pad with a Via1 on it, and the Metal1 between."""
    add_cut(c, "Cont", x, y)
    add_cut(c, "Via1", x, y)
    add_box(c, LAYER.Metal1drawing, x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)


def strip_via(c, x, y):
    """Via1 on a source or drain strip, with the Metal1 widened to hold it."""
    add_box(c, LAYER.Metal1drawing, x - VIA_LANDING_HALF_X, y - VIA_LANDING_HALF_Y, x + VIA_LANDING_HALF_X,
            y + VIA_LANDING_HALF_Y)
    add_cut(c, "Via1", x, y)


def pmos_pair(c, p, pi):
    """MP1 and MP2 on a shared PC source under the PC bar, cross-coupled, with the NWell tie beside them."""
    pitch = pi["pitch_um"]
    activ_height = pi["activ_y1_um"] - pi["activ_y0_um"]
    y3 = T.pc_bar_y_um - activ_height / 2 - pi["activ_y0_um"]
    x0 = T.pin_a_n_x_um - pi["source_x_um"]
    diffusion = [x0 + pi["source_x_um"] + k * pitch for k in range(3)]
    gate = [(x0 + k * pitch + pi["gate_x0_um"], x0 + k * pitch + pi["gate_x1_um"]) for k in range(2)]
    activ_bottom = y3 + pi["activ_y0_um"]
    activ_top = y3 + pi["activ_y1_um"]
    strip_bottom = y3 + pi["metal1_y0_um"]
    strip_top = y3 + pi["metal1_y1_um"]
    for k in range(2):
        device(c, p, x0 + k * pitch, y3)

    # MP2's gate (Y) below: link from the Y track over P0 to the gate contact
    link_top = activ_bottom - M1_B
    below = link_top - LINK_HEIGHT / 2
    add_box(c, LAYER.Metal1drawing, T.pin_y_x_um - VIA_LANDING_HALF_Y, link_top - LINK_HEIGHT,
            (gate[1][0] + gate[1][1]) / 2 + CONT_HALF + 0.05, link_top)
    add_box(c, LAYER.Metal1drawing, diffusion[0] - CONT_HALF, link_top - OVERLAP, diffusion[0] + CONT_HALF,
            strip_bottom + OVERLAP)
    add_cut(c, "Via1", T.pin_y_x_um, below)
    poly_contact(c, gate[1], below, y3 + pi["poly_y0_um"])

    # MP1's gate (Y_N) above: link from the Y_N track over P0 and P1 to P2
    link_bottom = activ_top + M1_B
    above = link_bottom + LINK_HEIGHT / 2
    add_box(c, LAYER.Metal1drawing, T.pin_y_n_x_um - VIA_LANDING_HALF_Y, link_bottom,
            diffusion[2] + CONT_HALF, link_bottom + LINK_HEIGHT)
    add_box(c, LAYER.Metal1drawing, diffusion[2] - CONT_HALF, strip_top - OVERLAP, diffusion[2] + CONT_HALF,
            link_bottom + OVERLAP)
    add_cut(c, "Via1", T.pin_y_n_x_um, above)
    poly_contact(c, gate[0], above, y3 + pi["poly_y1_um"])

    # PC source up to the bar, its Metal1 widened for M1.d
    strip_via(c, diffusion[1], T.pc_bar_y_um)
    add_box(c, LAYER.Metal1drawing, diffusion[1] - 0.155, activ_bottom, diffusion[1] + 0.155, activ_top)
    add_box(c, LAYER.Metal2drawing, diffusion[1] - VIA_LANDING_HALF_Y, T.pc_bar_y_um - 0.25,
            diffusion[1] + VIA_LANDING_HALF_Y, T.pc_bar_y_um + 0.25)
    add_cut(c, "Via2", diffusion[1], T.pc_bar_y_um)

    # NWell tie to PC, past the PMOS drain and its pSD (pSD.c 0.18, pSD.d1)
    tie_x0 = diffusion[2] + 0.15 + 0.18 + 0.13
    tie_x1 = tie_x0 + 0.66
    tie_x = (tie_x0 + tie_x1) / 2
    y = T.pc_bar_y_um
    add_box(c, LAYER.Activdrawing, tie_x0, y - 0.18, tie_x1, y + 0.18)
    add_cut(c, "Cont", tie_x, y, columns=2)
    add_box(c, LAYER.Metal1drawing, tie_x - 0.30, y - 0.15, tie_x + 0.30, y + 0.15)
    add_cut(c, "Via1", tie_x, y)
    add_cut(c, "Via2", tie_x, y)
    add_box(c, LAYER.Metal2drawing, tie_x - VIA_LANDING_HALF_Y, y - 0.25, tie_x + VIA_LANDING_HALF_Y, y + 0.25)

    # one NWell over the PMOS (NW.c) and the tie (NW.e), kept small because PC charges it every cycle
    add_box(c, LAYER.NWelldrawing, x0 - NW_C, min(activ_bottom - NW_C, y - 0.18 - NW_E),
            tie_x1 + NW_E, max(activ_top + NW_C, y + 0.18 + NW_E))


def poly_contact(c, gate, y, poly_end):
    """Poly pad with a contact at height y on a PMOS gate, joined to the gate's end."""
    x = (gate[0] + gate[1]) / 2
    add_box(c, LAYER.GatPolydrawing, x - POLY_PAD_HALF, y - POLY_PAD_HALF, x + POLY_PAD_HALF, y + POLY_PAD_HALF)
    add_box(c, LAYER.GatPolydrawing, gate[0], min(y, poly_end) - OVERLAP, gate[1],
            max(y, poly_end) + OVERLAP)
    add_cut(c, "Cont", x, y)


def frame(c, width_um=T.bit_pitch_um, data_pins=True):
    """Rails with their substrate ties, the VSS strap, the bars, the data pins and the outline."""
    width = width_um
    height = T.slice_height_um
    rail = T.vss_rail_height_um

    # VSS half-rails and substrate ties
    tie_margin = T.tie_activ_margin_um
    for bottom, top in ((0, rail), (height - rail, height)):
        add_box(c, LAYER.Metal1drawing, 0, bottom, width, top)
        add_pin(c, "VSS", "Metal1", 0, bottom, width, top)
    for activ_bottom, psd_bottom, psd_top in (
            (tie_margin, 0, T.tie_psd_height_um),
            (height - tie_margin - T.tie_activ_height_um, height - T.tie_psd_height_um, height)):
        add_box(c, LAYER.Activdrawing, tie_margin, activ_bottom, width - tie_margin,
                activ_bottom + T.tie_activ_height_um)
        add_box(c, LAYER.pSDdrawing, 0, psd_bottom, width, psd_top)
        for k in range(1, round(width / T.x_grid_um)):
            add_cut(c, "Cont", k * T.x_grid_um, activ_bottom + T.tie_activ_height_um / 2)

    # the two rails joined inside the slice
    add_box(c, LAYER.Metal1drawing, T.metal1_margin_um, 0, T.metal1_margin_um + STRAP_WIDTH, height)

    # PC and VBN bars
    bars = (("PC", T.pc_bar_y_um, T.pc_bar_width_um), ("VBN", T.vbn_bar_y_um, T.vbn_bar_width_um))
    for name, y, bar_width in bars:
        add_box(c, LAYER.Metal3drawing, 0, y - bar_width / 2, width, y + bar_width / 2)
        add_pin(c, name, "Metal3", 0, y - bar_width / 2, width, y + bar_width / 2)

    # data pins at the bottom and top edges
    half = T.pin_width_um / 2
    if not data_pins:
        add_box(c, LAYER.prBoundarydrawing, 0, 0, width, height)
        return
    for name, x in (("A", T.pin_a_x_um), ("A_N", T.pin_a_n_x_um), ("B", T.pin_b_x_um), ("B_N", T.pin_b_n_x_um)):
        add_pin(c, name, "Metal2", x - half, 0, x + half, T.pin_length_um)
    for name, x in (("Y", T.pin_y_x_um), ("Y_N", T.pin_y_n_x_um)):
        add_pin(c, name, "Metal2", x - half, height - T.pin_length_um, x + half, height)

    add_box(c, LAYER.prBoundarydrawing, 0, 0, width, height)
