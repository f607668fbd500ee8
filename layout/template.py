"""The slice template: every number that slices, the tap and the array generator share.

Each margin keeps a rule of the SG13G2 Layout Rules against a neighbour, and doc/template.rst names the rule.
signoff's drc judges the margins on the abutment array, which puts every cell beside and above every other.
The module is plain Python, so the flow's Python 3.11 and the tests import it without gdsfactory.
"""

import math
from collections.abc import Mapping
from dataclasses import asdict, dataclass, fields

from layout.rules import rule

# SG13G2 Layout Rules, um
NW_C = rule("NW_c")            # NWell enclosure of P+Activ
NW_E = rule("NW_e")            # NWell enclosure of NWell tie
NMOSI_B = rule("nmosi_b")      # nBuLay enclosure of Iso-PWell-Activ
NMOSI_C = rule("nmosi_c")      # NWell space to Iso-PWell-Activ
GAT_B = rule("Gat_b")
CNT_A = rule("Cnt_a")
CNT_C = rule("Cnt_c")          # Activ enclosure of Cont
CNT_E = rule("Cnt_e")          # Cont on GatPoly space to Activ
M1_B = rule("M1_b")
MN_A = rule("Mn_a")
MN_B = rule("Mn_b")
PSD_C1 = rule("pSD_c1")        # pSD enclosure of P+Activ in PWell
PSD_D = rule("pSD_d")          # pSD space to unrelated N+Activ in PWell
PSD_J = rule("pSD_j")          # pSD space to NFET gate
GRID = rule("grid")            # shape grid

# SG13G2 Layout Rules, a limit that the technology file does not hold
NMOSI_TIE_AREA = 50.0  # nmosi note 4, isolated PWell area for each PWell tie, um2


@dataclass(frozen=True)
class Template:
    """Template values in um. Edge margins count from the slice's outline inwards."""

    # grid and size
    x_grid_um: float = 0.48
    y_grid_um: float = 0.42
    shape_grid_um: float = GRID
    bit_pitch_um: float = 6.72
    slice_height_um: float = 12.60
    tap_width_um: float = 4.80

    # VSS half-rails and substrate ties
    vss_rail_height_um: float = 0.36
    tie_activ_margin_um: float = 0.105
    tie_activ_height_um: float = 0.30
    tie_psd_height_um: float = 0.435

    # Metal3 bars, by centre line
    pc_bar_y_um: float = 10.50
    pc_bar_width_um: float = 0.60
    vbn_bar_y_um: float = 2.94
    vbn_bar_width_um: float = 0.40

    # Metal4 trunks of js_tap, by centre line
    trunk_width_um: float = 0.60
    trunk_pc0_x_um: float = 0.48
    trunk_pc1_x_um: float = 1.44
    trunk_pc2_x_um: float = 2.40
    trunk_pc3_x_um: float = 3.36
    trunk_vbn_x_um: float = 4.32

    # Metal2 data pins, by centre line
    pin_width_um: float = 0.20
    pin_length_um: float = 0.42
    pin_a_x_um: float = 1.92
    pin_a_n_x_um: float = 2.88
    pin_b_x_um: float = 2.40
    pin_b_n_x_um: float = 3.36
    pin_y_x_um: float = 1.92
    pin_y_n_x_um: float = 2.88

    # wells
    # The PMOS NWell must stay inside the NWell zone and inside the side margin.
    nwell_zone_bottom_um: float = 9.24
    nwell_zone_top_um: float = 11.70
    nwell_edge_margin_um: float = 0.90
    nwell_side_margin_um: float = 0.31
    nbulay_edge_margin_um: float = 1.60
    nbulay_side_margin_um: float = 0.75
    nplus_side_margin_um: float = 0.25
    nplus_edge_margin_um: float = 0.615
    nfet_gate_edge_margin_um: float = 0.735
    psd_side_margin_um: float = 0.155

    # half spaces from every edge
    # Only shapes that stop at the edge keep them. The rails and bars continue into the neighbour.
    activ_margin_um: float = 0.105
    poly_margin_um: float = 0.09
    metal1_margin_um: float = 0.11
    metal_margin_um: float = 0.12      # Metal2 to Metal4

    # isolated PWell
    iso_ring_width_um: float = 0.85
    iso_nwell_overhang_um: float = 0.40


TEMPLATE = Template()
FIELDS = tuple(field.name for field in fields(Template))


def _as_template(values):
    if isinstance(values, Template):
        given = asdict(values)
    elif isinstance(values, Mapping):
        missing = [name for name in FIELDS if name not in values]
        unknown = [name for name in values if name not in FIELDS]
        if missing:
            raise ValueError(f"template values missing: {', '.join(missing)}")
        if unknown:
            raise ValueError(f"unknown template values: {', '.join(unknown)}")
        given = dict(values)
    else:
        raise TypeError(f"template values must be a Template or a mapping, not {type(values).__name__}")

    for name, value in given.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"template value {name} is not a number: {value!r}")
        if value < 0:
            raise ValueError(f"template value {name} is negative: {value}")
    return Template(**given)


def iso_boxes(values=TEMPLATE):
    """Boxes (x0, y0, x1, y1) of the isolated PWell construction that the template leaves room for."""
    t = _as_template(values)
    width = t.bit_pitch_um
    nbulay_x0 = t.nbulay_side_margin_um
    nbulay_y0 = t.nbulay_edge_margin_um
    hole = (nbulay_x0 + t.iso_ring_width_um, nbulay_y0 + t.iso_ring_width_um,
            width - nbulay_x0 - t.iso_ring_width_um, t.nwell_zone_bottom_um)

    # active window
    window = (max(nbulay_x0 + NMOSI_B, hole[0] + NMOSI_C), max(nbulay_y0 + NMOSI_B, hole[1] + NMOSI_C),
              min(width - nbulay_x0 - NMOSI_B, hole[2] - NMOSI_C), hole[3] - NMOSI_C)
    nbulay = (nbulay_x0, nbulay_y0, width - nbulay_x0, window[3] + NMOSI_B)
    ring = (nbulay_x0 - t.iso_nwell_overhang_um, nbulay_y0 - t.iso_nwell_overhang_um,
            width - nbulay_x0 + t.iso_nwell_overhang_um, nbulay[3])
    return {"nbulay": nbulay, "ring_nwell": ring, "iso_pwell": hole, "active_window": window}
