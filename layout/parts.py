"""Pieces that every slice draws the same way."""

from ihp.tech import LAYER

from layout import devices, template
from layout.devices import V1_A, VN_A, add_box, add_cut, add_pin, snap_up
from layout.rules import rule
from layout.template import CNT_A, CNT_C, CNT_E, GAT_B, M1_B, MN_A, MN_B, NW_C, NW_E

T = template.TEMPLATE

# SG13G2 Layout Rules, um
CNT_D = rule("Cnt_d")       # GatPoly enclosure of Cont
GAT_A = rule("Gat_a")
M1_C1 = rule("M1_c1")       # Metal1 endcap enclosure of Cont
M1_D = rule("M1_d")         # Metal1 area, um2
MN_D = rule("Mn_d")         # Metal(n) area, um2
PSD_C = rule("pSD_c")       # pSD enclosure of P+Activ in NWell
V1_C = rule("V1_c")         # Metal1 enclosure of Via1
V1_C1 = rule("V1_c1")       # Metal1 endcap enclosure of Via1

CONT_HALF = CNT_A / 2
POLY_PAD_HALF = CNT_A / 2 + CNT_D
POLY_BAR_HALF = GAT_A / 2
WIRE_HALF = MN_A / 2
VIA3_HALF = VN_A / 2

# Metal1 pad of a gate contact with a Via1 on it, larger than M1.d asks
PAD_HALF_X = 0.15
PAD_HALF_Y = 0.16

# Metal1 landing of a Via1 on a source or drain, and the Metal2 of a Via1 and Via2 stack
VIA_LANDING_HALF_Y = V1_A / 2 + V1_C1
VIA_LANDING_HALF_X = snap_up(M1_D / (4 * VIA_LANDING_HALF_Y))
STACK_HALF_HEIGHT = snap_up(MN_D / (4 * VIA_LANDING_HALF_Y))

LINK_HEIGHT = V1_A + 2 * V1_C  # Metal1 link holding a Via1
STRAP_WIDTH = 0.30
OVERLAP = 0.01              # shapes that join overlap by this much
NWELL_TIE_SPACE = 0.13      # PMOS pSD to the NWell tie's Activ, well beyond pSD.d1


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

    # Y to P0 and MP2's gate
    link_top = activ_bottom - M1_B
    below = link_top - LINK_HEIGHT / 2
    add_box(c, LAYER.Metal1drawing, T.pin_y_x_um - VIA_LANDING_HALF_Y, link_top - LINK_HEIGHT,
            (gate[1][0] + gate[1][1]) / 2 + CONT_HALF + M1_C1, link_top)
    add_box(c, LAYER.Metal1drawing, diffusion[0] - CONT_HALF, link_top - OVERLAP, diffusion[0] + CONT_HALF,
            strip_bottom + OVERLAP)
    add_cut(c, "Via1", T.pin_y_x_um, below)
    poly_contact(c, gate[1], below, y3 + pi["poly_y0_um"])

    # Y_N to P2 and MP1's gate
    link_bottom = activ_top + M1_B
    above = link_bottom + LINK_HEIGHT / 2
    add_box(c, LAYER.Metal1drawing, T.pin_y_n_x_um - VIA_LANDING_HALF_Y, link_bottom,
            diffusion[2] + CONT_HALF, link_bottom + LINK_HEIGHT)
    add_box(c, LAYER.Metal1drawing, diffusion[2] - CONT_HALF, strip_top - OVERLAP, diffusion[2] + CONT_HALF,
            link_bottom + OVERLAP)
    add_cut(c, "Via1", T.pin_y_n_x_um, above)
    poly_contact(c, gate[0], above, y3 + pi["poly_y1_um"])

    # PC source to the bar
    strip_via(c, diffusion[1], T.pc_bar_y_um)
    add_box(c, LAYER.Metal1drawing, diffusion[1] - 0.155, activ_bottom, diffusion[1] + 0.155, activ_top)
    add_box(c, LAYER.Metal2drawing, diffusion[1] - VIA_LANDING_HALF_Y, T.pc_bar_y_um - STACK_HALF_HEIGHT,
            diffusion[1] + VIA_LANDING_HALF_Y, T.pc_bar_y_um + STACK_HALF_HEIGHT)
    add_cut(c, "Via2", diffusion[1], T.pc_bar_y_um)

    # NWell tie to PC
    tie_x0 = diffusion[2] + CONT_HALF + CNT_C + PSD_C + NWELL_TIE_SPACE
    tie_x1 = tie_x0 + 0.66
    tie_x = (tie_x0 + tie_x1) / 2
    y = T.pc_bar_y_um
    add_box(c, LAYER.Activdrawing, tie_x0, y - 0.18, tie_x1, y + 0.18)
    add_cut(c, "Cont", tie_x, y, columns=2)
    add_box(c, LAYER.Metal1drawing, tie_x - 0.30, y - 0.15, tie_x + 0.30, y + 0.15)
    add_cut(c, "Via1", tie_x, y)
    add_cut(c, "Via2", tie_x, y)
    add_box(c, LAYER.Metal2drawing, tie_x - VIA_LANDING_HALF_Y, y - STACK_HALF_HEIGHT, tie_x + VIA_LANDING_HALF_Y,
            y + STACK_HALF_HEIGHT)

    # The NWell keeps only NW.c around the PMOS and NW.e around the tie, because PC charges it every cycle.
    add_box(c, LAYER.NWelldrawing, x0 - NW_C, min(activ_bottom - NW_C, y - 0.18 - NW_E),
            tie_x1 + NW_E, max(activ_top + NW_C, y + 0.18 + NW_E))


def trunk_via(c, x, y):
    """Via3 at (x, y) from a Metal3 bar to the Metal4 trunk that crosses it."""
    add_box(c, LAYER.Via3drawing, x - VIA3_HALF, y - VIA3_HALF, x + VIA3_HALF, y + VIA3_HALF)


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

    # data pins
    half = T.pin_width_um / 2
    if not data_pins:
        add_box(c, LAYER.prBoundarydrawing, 0, 0, width, height)
        return
    for name, x in (("A", T.pin_a_x_um), ("A_N", T.pin_a_n_x_um), ("B", T.pin_b_x_um), ("B_N", T.pin_b_n_x_um)):
        add_pin(c, name, "Metal2", x - half, 0, x + half, T.pin_length_um)
    for name, x in (("Y", T.pin_y_x_um), ("Y_N", T.pin_y_n_x_um)):
        add_pin(c, name, "Metal2", x - half, height - T.pin_length_um, x + half, height)

    add_box(c, LAYER.prBoundarydrawing, 0, 0, width, height)


def ecrl_xor2_nmos(c, n, x_um=None, floor_y_um=T.vss_rail_height_um,
                   activ_floor_um=max(T.nplus_edge_margin_um, T.nfet_gate_edge_margin_um),
                   a_n_contact_x_um=T.pin_a_n_x_um, b_n_contact_x_um=T.pin_b_n_x_um):
    """The six NMOS of an ECRL XOR2 in two strips of shared diffusion, wired to the data pins and outputs.

    MN5 and MN6 share a VSS source in the lower strip, and MN2, MN3, MN4 and MN1 sit above as Y_N, n1, Y,
    n2, Y_N. x_um places the strips' first device (default: the Y diffusion under the A_N pin), and
    floor_y_um is the top of the Metal1 below the B and B_N gate contacts. The A_N and B_N contacts may move
    right of their pins, which their Metal2 reaches by a jog just above the bottom edge. The VSS source drops
    on Metal1 to the bottom rail.
    """
    ni = n.info
    height = T.slice_height_um

    # strip positions
    pitch = ni["pitch_um"]
    x0 = T.pin_a_n_x_um - 2 * pitch - ni["source_x_um"] if x_um is None else x_um
    d = [x0 + ni["source_x_um"] + k * pitch for k in range(5)]
    g = [(x0 + k * pitch + ni["gate_x0_um"], x0 + k * pitch + ni["gate_x1_um"]) for k in range(4)]

    # rows, bridges and links
    pad_y = floor_y_um + M1_B + PAD_HALF_Y
    y1 = max(pad_y + PAD_HALF_Y + M1_B - ni["metal1_y0_um"], pad_y + CONT_HALF + CNT_E - ni["activ_y0_um"],
             activ_floor_um)
    bridge_an_y = y1 + ni["poly_y1_um"] + GAT_B + POLY_PAD_HALF
    y2 = bridge_an_y + POLY_PAD_HALF + GAT_B - ni["poly_y0_um"]
    bridge_a_y = y2 + ni["poly_y1_um"] + GAT_B + POLY_PAD_HALF
    link_yn_y = bridge_a_y + PAD_HALF_Y + MN_B
    branch_y_y = link_yn_y + 2 * WIRE_HALF + MN_B + VIA_LANDING_HALF_Y
    strip_bottom = ni["metal1_y0_um"]
    strip_top = ni["metal1_y1_um"]
    strip_middle = (strip_bottom + strip_top) / 2

    # Metal2 jogs of A_N and B_N
    b_n_jog_y = T.pin_length_um
    a_n_jog_y = b_n_jog_y + 2 * WIRE_HALF + MN_B
    if a_n_contact_x_um < T.pin_a_n_x_um or b_n_contact_x_um < T.pin_b_n_x_um:
        raise ValueError("the A_N and B_N contacts may only move right of their pins")
    if a_n_contact_x_um != T.pin_a_n_x_um and b_n_contact_x_um - a_n_contact_x_um < 2 * WIRE_HALF + MN_B:
        raise ValueError(f"A_N's Metal2 at x = {a_n_contact_x_um} um would cross B_N's at {b_n_contact_x_um} um")

    # NMOS: MN5 and MN6 below, MN2 MN3 MN4 MN1 above
    for k in (1, 2):
        device(c, n, x0 + k * pitch, y1)
    for k in range(4):
        device(c, n, x0 + k * pitch, y2)

    # B and B_N: poly from each lower gate out to a contact, under the pin or right of it
    for gate, pin_x, contact_x in ((g[1], T.pin_b_x_um, T.pin_b_x_um),
                                   (g[2], T.pin_b_n_x_um, b_n_contact_x_um)):
        left = min(contact_x - POLY_PAD_HALF, gate[0])
        right = max(contact_x + POLY_PAD_HALF, gate[1])
        add_box(c, LAYER.GatPolydrawing, left, pad_y - POLY_PAD_HALF, right, pad_y + POLY_PAD_HALF)
        add_box(c, LAYER.GatPolydrawing, gate[0], pad_y, gate[1], y1 + ni["poly_y0_um"] + OVERLAP)
        gate_contact(c, contact_x, pad_y)
        _pin_wire(c, pin_x, contact_x, b_n_jog_y, pad_y + PAD_HALF_Y)

    # A_N bridge between the strips
    add_box(c, LAYER.GatPolydrawing, g[0][0], bridge_an_y - POLY_BAR_HALF, g[2][1], bridge_an_y + POLY_BAR_HALF)
    poly_pad(c, a_n_contact_x_um, bridge_an_y, g)
    for gate in (g[0], g[2]):
        add_box(c, LAYER.GatPolydrawing, gate[0], bridge_an_y, gate[1], y2 + ni["poly_y0_um"] + OVERLAP)
    gate_contact(c, a_n_contact_x_um, bridge_an_y)
    _pin_wire(c, T.pin_a_n_x_um, a_n_contact_x_um, a_n_jog_y, bridge_an_y + PAD_HALF_Y)

    # A bridge above the strips
    add_box(c, LAYER.GatPolydrawing, min(T.pin_a_x_um - POLY_PAD_HALF, g[1][0]), bridge_a_y - POLY_BAR_HALF,
            g[3][1], bridge_a_y + POLY_BAR_HALF)
    poly_pad(c, T.pin_a_x_um, bridge_a_y, g)
    for gate in (g[1], g[3]):
        add_box(c, LAYER.GatPolydrawing, gate[0], y2 + ni["poly_y1_um"] - OVERLAP, gate[1], bridge_a_y)
    gate_contact(c, T.pin_a_x_um, bridge_a_y)
    add_box(c, LAYER.Metal2drawing, T.pin_a_x_um - WIRE_HALF, 0, T.pin_a_x_um + WIRE_HALF,
            bridge_a_y + PAD_HALF_Y)

    # VSS source, n1 and n2
    add_box(c, LAYER.Metal1drawing, d[2] - CONT_HALF, T.vss_rail_height_um / 2, d[2] + CONT_HALF,
            y1 + strip_bottom + OVERLAP)
    for k in (1, 3):
        add_box(c, LAYER.Metal1drawing, d[k] - CONT_HALF, y1 + strip_top - OVERLAP, d[k] + CONT_HALF,
                y2 + strip_bottom + OVERLAP)

    # Y_N to the top edge
    # Its left end rises 0.62 um left of the A track, because A's own Metal2 passes over that end.
    left_x = T.pin_a_x_um - 0.62
    add_box(c, LAYER.Metal1drawing, left_x - VIA_LANDING_HALF_X, y2 + strip_middle - VIA_LANDING_HALF_Y,
            d[0], y2 + strip_middle + VIA_LANDING_HALF_Y)
    for x in (left_x, d[4]):
        strip_via(c, x, y2 + strip_middle)
        add_box(c, LAYER.Metal2drawing, x - WIRE_HALF, y2 + strip_middle - VIA_LANDING_HALF_Y,
                x + WIRE_HALF, link_yn_y + 2 * WIRE_HALF)
    add_box(c, LAYER.Metal2drawing, left_x - WIRE_HALF, link_yn_y, d[4] + WIRE_HALF, link_yn_y + 2 * WIRE_HALF)
    add_box(c, LAYER.Metal2drawing, T.pin_y_n_x_um - WIRE_HALF, link_yn_y, T.pin_y_n_x_um + WIRE_HALF, height)

    # Y to the top edge
    add_box(c, LAYER.Metal1drawing, d[2] - CONT_HALF, y2 + strip_top - OVERLAP, d[2] + CONT_HALF,
            branch_y_y + LINK_HEIGHT / 2)
    add_box(c, LAYER.Metal1drawing, T.pin_y_x_um - VIA_LANDING_HALF_Y, branch_y_y - LINK_HEIGHT / 2,
            d[2] + CONT_HALF, branch_y_y + LINK_HEIGHT / 2)
    add_cut(c, "Via1", T.pin_y_x_um, branch_y_y)
    add_box(c, LAYER.Metal2drawing, T.pin_y_x_um - WIRE_HALF, branch_y_y - VIA_LANDING_HALF_Y,
            T.pin_y_x_um + WIRE_HALF, height)


def _pin_wire(c, pin_x, contact_x, jog_y, top):
    """Metal2 from a bottom pin up to a gate contact, with a jog at jog_y when the contact lies right of it."""
    if contact_x == pin_x:
        add_box(c, LAYER.Metal2drawing, pin_x - WIRE_HALF, 0, pin_x + WIRE_HALF, top)
        return
    add_box(c, LAYER.Metal2drawing, pin_x - WIRE_HALF, 0, pin_x + WIRE_HALF, jog_y + 2 * WIRE_HALF)
    add_box(c, LAYER.Metal2drawing, pin_x - WIRE_HALF, jog_y, contact_x + WIRE_HALF, jog_y + 2 * WIRE_HALF)
    add_box(c, LAYER.Metal2drawing, contact_x - WIRE_HALF, jog_y, contact_x + WIRE_HALF, top)
