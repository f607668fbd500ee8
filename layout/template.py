"""The slice template: every number that slices, the tap and the array generator share.

Each margin is kept against a rule of the SG13G2 Layout Rules, whose value is read by name from the kit's
technology file, and the checks below report every rule that a set of template values or a floorplan breaks.
The module is plain Python, so the flow's Python 3.11 and the tests import it without gdsfactory.
"""

import math
from collections.abc import Mapping
from dataclasses import asdict, dataclass, fields

from layout.rules import rule

# SG13G2 Layout Rules, um
NW_B = rule("NW_b")            # NWell space or notch (same net)
NW_B1 = rule("NW_b1")          # PWell width between NWell regions (different net)
NW_C = rule("NW_c")            # NWell enclosure of P+Activ
NW_D = rule("NW_d")            # NWell space to external N+Activ
NW_E = rule("NW_e")            # NWell enclosure of NWell tie
NW_F = rule("NW_f")            # NWell space to substrate tie
NBL_B = rule("NBL_b")          # nBuLay space (same net)
NBL_C = rule("NBL_c")          # PWell width between nBuLay regions (different net)
NBL_D = rule("NBL_d")          # PWell width between nBuLay and NWell (different net)
NBL_E = rule("NBL_e")          # nBuLay space to unrelated N+Activ
NBL_F = rule("NBL_f")          # nBuLay space to unrelated P+Activ
NMOSI_B = rule("nmosi_b")      # nBuLay enclosure of Iso-PWell-Activ
NMOSI_C = rule("nmosi_c")      # NWell space to Iso-PWell-Activ
NMOSI_D = rule("nmosi_d")      # NWell-nBuLay ring width
ACT_B = rule("Act_b")
GAT_B = rule("Gat_b")
CNT_A = rule("Cnt_a")
CNT_C = rule("Cnt_c")          # Activ enclosure of Cont
CNT_E = rule("Cnt_e")          # Cont on GatPoly space to Activ
M1_B = rule("M1_b")
M1_E = rule("M1_e")            # Metal1 space next to a wide line
MN_A = rule("Mn_a")
MN_B = rule("Mn_b")
MN_E = rule("Mn_e")            # Metal(n) space next to a wide line
PSD_B = rule("pSD_b")
PSD_C1 = rule("pSD_c1")        # pSD enclosure of P+Activ in PWell
PSD_D = rule("pSD_d")          # pSD space to unrelated N+Activ in PWell
PSD_J = rule("pSD_j")          # pSD space to NFET gate
GRID = rule("grid")            # shape grid

# SG13G2 Layout Rules, limits that the technology file does not hold
NMOSI_TIE_AREA = 50.0  # nmosi note 4, isolated PWell area for each PWell tie, um2
NBULAY_NWELL = 3.0     # Layout Rules 4.2, NWell this wide gets nBuLay

# The kit's DRC deck grows nBuLay from NWell shrunk by 1.495 um per side, so NWell lower than this gets none.
NBULAY_NWELL_LIMIT = 2.99

# comparisons allow for float rounding, far below the 5 nm grid
EPS = 1e-9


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

    # VSS half-rails and the substrate ties under them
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

    # wells; the NWell of the PMOS stays inside the zone and inside the side margin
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

    # half spaces kept from every edge by shapes that do not continue into the neighbour
    activ_margin_um: float = 0.105
    poly_margin_um: float = 0.09
    metal1_margin_um: float = 0.11
    metal_margin_um: float = 0.12      # Metal2 to Metal4

    # isolated PWell
    iso_ring_width_um: float = 0.85
    iso_nwell_overhang_um: float = 0.40


TEMPLATE = Template()
FIELDS = tuple(field.name for field in fields(Template))


@dataclass(frozen=True)
class Row:
    """One row of a floorplan: a device strip or a tie, its active box in um."""

    name: str
    devices: str
    kind: str          # "n+", "p+", "n+ tie", "p+ tie"
    isolated: bool     # in the isolated PWell
    x0: float
    y0: float
    x1: float
    y1: float


# js_pfal_xor2_iso as drawn: tree NMOS MN1 to MN6 from PC, clamps MN9 and MN10 and latch NMOS MN7 and MN8
# to VSS, all in one isolated PWell
PFAL_XOR2_ISO_ROWS = (
    Row("VBN tie", "ptap", "p+ tie", True, 3.90, 2.84, 4.70, 3.14),
    Row("tree top", "MN9, MN5, MN6, MN10, m1, PC and m2 shared", "n+", True, 2.22, 3.52, 4.56, 3.82),
    Row("tree", "MN3, MN2, MN1, MN4, m1 and m2 shared", "n+", True, 2.22, 5.235, 4.56, 5.535),
    Row("latch", "MN7, MN8, VSS source shared", "n+", True, 3.24, 6.555, 4.56, 6.855),
    Row("ring tie left", "ntap to PC", "n+ tie", False, 0.77, 9.515, 1.43, 9.815),
    Row("ring tie right", "ntap to PC", "n+ tie", False, 5.27, 9.515, 5.93, 9.815),
    Row("PMOS", "MP1, MP2, PC source shared", "p+", False, 2.73, 10.35, 4.05, 10.65),
    Row("NWell tie", "ntap to PC", "n+ tie", False, 4.36, 10.32, 5.02, 10.68),
)
PFAL_XOR2_ISO_PWELL_TIES = 1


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


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def iso_boxes(values=TEMPLATE):
    """Boxes (x0, y0, x1, y1) of the isolated PWell construction that the template leaves room for."""
    t = _as_template(values)
    width = t.bit_pitch_um
    nbulay_x0 = t.nbulay_side_margin_um
    nbulay_y0 = t.nbulay_edge_margin_um
    hole = (nbulay_x0 + t.iso_ring_width_um, nbulay_y0 + t.iso_ring_width_um,
            width - nbulay_x0 - t.iso_ring_width_um, t.nwell_zone_bottom_um)

    # the active window is bounded by nmosi.b from nBuLay and by nmosi.c from the NWell hole
    window = (max(nbulay_x0 + NMOSI_B, hole[0] + NMOSI_C), max(nbulay_y0 + NMOSI_B, hole[1] + NMOSI_C),
              min(width - nbulay_x0 - NMOSI_B, hole[2] - NMOSI_C), hole[3] - NMOSI_C)
    nbulay = (nbulay_x0, nbulay_y0, width - nbulay_x0, window[3] + NMOSI_B)
    ring = (nbulay_x0 - t.iso_nwell_overhang_um, nbulay_y0 - t.iso_nwell_overhang_um,
            width - nbulay_x0 + t.iso_nwell_overhang_um, nbulay[3])
    return {"nbulay": nbulay, "ring_nwell": ring, "iso_pwell": hole, "active_window": window}


def violations(values=TEMPLATE):
    """Every rule that the template values break, as one message each; empty when all hold."""
    t = _as_template(values)
    width = t.bit_pitch_um
    height = t.slice_height_um
    found = []

    def need(ok, message):
        if not ok:
            found.append(message)

    # grid
    for name in FIELDS:
        value = getattr(t, name)
        need(_on_grid(value, t.shape_grid_um), f"grid: {name} = {value} um is not on the shape grid")
    need(_on_grid(width, t.x_grid_um), f"grid: bit pitch {width} um is not a whole number of x steps")
    need(_on_grid(t.tap_width_um, t.x_grid_um),
         f"grid: tap width {t.tap_width_um} um is not a whole number of x steps")
    need(_on_grid(height, t.y_grid_um), f"grid: slice height {height} um is not a whole number of y steps")
    pins = {"A": t.pin_a_x_um, "A_N": t.pin_a_n_x_um, "B": t.pin_b_x_um, "B_N": t.pin_b_n_x_um,
            "Y": t.pin_y_x_um, "Y_N": t.pin_y_n_x_um}
    trunks = {"PC0": t.trunk_pc0_x_um, "PC1": t.trunk_pc1_x_um, "PC2": t.trunk_pc2_x_um,
              "PC3": t.trunk_pc3_x_um, "VBN": t.trunk_vbn_x_um}
    for name, x in {**pins, **trunks}.items():
        need(_on_grid(x, t.x_grid_um), f"grid: {name} at x = {x} um is not on the x grid")
    for name, y in (("PC", t.pc_bar_y_um), ("VBN", t.vbn_bar_y_um)):
        need(_on_grid(y, t.y_grid_um), f"grid: {name} bar at y = {y} um is not on the y grid")

    # wells between rows
    need(2 * t.nwell_edge_margin_um >= NW_B1 - EPS,
         f"NW.b1: NWell {t.nwell_edge_margin_um} um from the top and bottom edges leaves "
         f"{2 * t.nwell_edge_margin_um:.3f} um between rows of different phase, below {NW_B1} um")
    need(t.nwell_zone_bottom_um >= t.nwell_edge_margin_um - EPS
         and t.nwell_zone_top_um <= height - t.nwell_edge_margin_um + EPS,
         f"NW.b1: the NWell zone {t.nwell_zone_bottom_um} to {t.nwell_zone_top_um} um comes closer than "
         f"{t.nwell_edge_margin_um} um to the top or bottom edge")
    need(t.nwell_zone_top_um - t.nwell_zone_bottom_um < NBULAY_NWELL_LIMIT - EPS,
         f"Layout Rules 4.2: the NWell zone is {t.nwell_zone_top_um - t.nwell_zone_bottom_um:.3f} um high, so "
         f"NWell in it can reach {NBULAY_NWELL} um and generate nBuLay under the PMOS")
    tie_top = t.tie_activ_margin_um + t.tie_activ_height_um
    need(t.nwell_edge_margin_um - tie_top >= NW_F - EPS,
         f"NW.f: NWell {t.nwell_edge_margin_um} um from the edge is {t.nwell_edge_margin_um - tie_top:.3f} um "
         f"from the substrate ties, below {NW_F} um")
    need(2 * t.nbulay_edge_margin_um >= NBL_C - EPS,
         f"NBL.c: nBuLay {t.nbulay_edge_margin_um} um from the top and bottom edges leaves "
         f"{2 * t.nbulay_edge_margin_um:.3f} um between rows, below {NBL_C} um")
    need(t.nbulay_edge_margin_um + t.nwell_edge_margin_um >= NBL_D - EPS,
         f"NBL.d: nBuLay at {t.nbulay_edge_margin_um} um and NWell at {t.nwell_edge_margin_um} um from the edge "
         f"leave {t.nbulay_edge_margin_um + t.nwell_edge_margin_um:.3f} um between rows, below {NBL_D} um")
    need(t.nbulay_edge_margin_um + t.nplus_edge_margin_um >= NBL_E - EPS,
         f"NBL.e: nBuLay {t.nbulay_edge_margin_um} um and N+Activ {t.nplus_edge_margin_um} um from the edge "
         f"leave {t.nbulay_edge_margin_um + t.nplus_edge_margin_um:.3f} um between rows, below {NBL_E} um")
    need(t.nwell_edge_margin_um + t.nplus_edge_margin_um >= NW_D - EPS,
         f"NW.d: NWell {t.nwell_edge_margin_um} um and N+Activ {t.nplus_edge_margin_um} um from the edge "
         f"are closer than {NW_D} um between rows")

    # wells between neighbours of one row
    need(2 * t.nbulay_side_margin_um >= NBL_B - EPS,
         f"NBL.b: nBuLay {t.nbulay_side_margin_um} um inside the side edges leaves "
         f"{2 * t.nbulay_side_margin_um:.3f} um between neighbours, below {NBL_B} um")
    need(t.nbulay_side_margin_um + t.nplus_side_margin_um >= NBL_E - EPS,
         f"NBL.e: nBuLay {t.nbulay_side_margin_um} um and N+Activ {t.nplus_side_margin_um} um inside the side "
         f"edges leave {t.nbulay_side_margin_um + t.nplus_side_margin_um:.3f} um, below {NBL_E} um")
    need(t.nbulay_side_margin_um >= NBL_F - EPS and t.nbulay_edge_margin_um >= NBL_F - EPS,
         f"NBL.f: nBuLay comes within {NBL_F} um of an edge, where a neighbour's P+Activ may lie")
    need(2 * t.nwell_side_margin_um >= NW_B - EPS,
         f"NW.b: NWell {t.nwell_side_margin_um} um inside the side edges leaves "
         f"{2 * t.nwell_side_margin_um:.3f} um between neighbours, below {NW_B} um")
    need(t.nwell_side_margin_um + t.nplus_side_margin_um >= NW_D - EPS,
         f"NW.d: NWell {t.nwell_side_margin_um} um and N+Activ {t.nplus_side_margin_um} um inside the side "
         f"edges leave {t.nwell_side_margin_um + t.nplus_side_margin_um:.3f} um, below {NW_D} um")

    # implants, rails and ties
    need(t.psd_side_margin_um * 2 >= PSD_B - EPS,
         f"pSD.b: pSD {t.psd_side_margin_um} um inside the side edges leaves "
         f"{2 * t.psd_side_margin_um:.3f} um between neighbours, below {PSD_B} um")
    need(t.psd_side_margin_um + t.nplus_side_margin_um >= PSD_D - EPS,
         f"pSD.d: pSD {t.psd_side_margin_um} um and N+Activ {t.nplus_side_margin_um} um inside the side edges "
         f"are closer than {PSD_D} um")
    need(t.nplus_edge_margin_um >= t.tie_psd_height_um + PSD_D - EPS,
         f"pSD.d: N+Activ {t.nplus_edge_margin_um} um from the edge is "
         f"{t.nplus_edge_margin_um - t.tie_psd_height_um:.3f} um from the rail pSD, below {PSD_D} um")
    need(t.nfet_gate_edge_margin_um >= t.tie_psd_height_um + PSD_J - EPS,
         f"pSD.j: NFET gates {t.nfet_gate_edge_margin_um} um from the edge are "
         f"{t.nfet_gate_edge_margin_um - t.tie_psd_height_um:.3f} um from the rail pSD, below {PSD_J} um")
    need(t.tie_psd_height_um >= tie_top + PSD_C1 - EPS,
         f"pSD.c1: the rail pSD ends {t.tie_psd_height_um - tie_top:.3f} um past the tie Activ, below {PSD_C1} um")
    need(t.tie_activ_height_um >= CNT_A + 2 * CNT_C - EPS,
         f"Cnt.c: a tie Activ {t.tie_activ_height_um} um high cannot enclose a contact by {CNT_C} um")
    need(t.vss_rail_height_um >= t.tie_activ_margin_um + CNT_C + CNT_A - EPS,
         f"Cnt.h: the VSS half-rail {t.vss_rail_height_um} um high does not cover the tie contacts")
    need(t.tie_activ_margin_um >= ACT_B / 2 - EPS,
         f"Act.b: the tie Activ {t.tie_activ_margin_um} um from the edges comes within {ACT_B} um of the next tie")

    # half spaces
    for name, value, rule, space in (
            ("Activ", t.activ_margin_um, "Act.b", ACT_B), ("N+Activ", t.nplus_side_margin_um, "Act.b", ACT_B),
            ("GatPoly", t.poly_margin_um, "Gat.b", GAT_B), ("Metal1", t.metal1_margin_um, "M1.e", M1_E),
            ("Metal2 to Metal4", t.metal_margin_um, "Mn.e", MN_E)):
        need(2 * value >= space - EPS,
             f"{rule}: {name} {value} um inside the edges leaves {2 * value:.3f} um to a neighbour, below {space} um")

    # Metal3 bars
    bars = sorted(((t.pc_bar_y_um, t.pc_bar_width_um, "PC"), (t.vbn_bar_y_um, t.vbn_bar_width_um, "VBN")))
    for y, bar_width, name in bars:
        need(bar_width >= MN_A - EPS, f"Mn.a: the {name} bar is {bar_width} um wide, below {MN_A} um")
        need(y - bar_width / 2 >= t.metal_margin_um - EPS
             and y + bar_width / 2 <= height - t.metal_margin_um + EPS,
             f"Mn.e: the {name} bar comes closer than {t.metal_margin_um} um to the top or bottom edge")
    (low_y, low_width, low), (high_y, high_width, high) = bars
    gap = (high_y - high_width / 2) - (low_y + low_width / 2)
    need(gap >= MN_E - EPS, f"Mn.e: the {low} and {high} bars are {gap:.3f} um apart, below {MN_E} um")

    # Metal4 trunks
    ordered = sorted((x, name) for name, x in trunks.items())
    need(t.trunk_width_um >= MN_A - EPS, f"Mn.a: trunks {t.trunk_width_um} um wide are below {MN_A} um")
    for (x_left, left), (x_right, right) in zip(ordered, ordered[1:]):
        gap = x_right - x_left - t.trunk_width_um
        need(gap >= MN_E - EPS, f"Mn.e: trunks {left} and {right} are {gap:.3f} um apart, below {MN_E} um")
    need(ordered[0][0] - t.trunk_width_um / 2 >= t.metal_margin_um - EPS
         and ordered[-1][0] + t.trunk_width_um / 2 <= t.tap_width_um - t.metal_margin_um + EPS,
         f"Mn.e: a trunk comes closer than {t.metal_margin_um} um to a side edge of js_tap")

    # Metal2 pins
    need(t.pin_y_x_um == t.pin_a_x_um, "pins: Y must leave at the x of A, where the slice above takes A")
    need(t.pin_y_n_x_um == t.pin_a_n_x_um, "pins: Y_N must leave at the x of A_N")
    need(t.pin_width_um >= MN_A - EPS, f"Mn.a: pins {t.pin_width_um} um wide are below {MN_A} um")
    entering = sorted((x, name) for name, x in pins.items() if name in ("A", "A_N", "B", "B_N"))
    for (x_left, left), (x_right, right) in zip(entering, entering[1:]):
        gap = x_right - x_left - t.pin_width_um
        need(gap >= MN_B - EPS, f"Mn.b: pins {left} and {right} are {gap:.3f} um apart, below {MN_B} um")
    for name, x in pins.items():
        need(x - t.pin_width_um / 2 >= t.metal_margin_um - EPS
             and x + t.pin_width_um / 2 <= width - t.metal_margin_um + EPS,
             f"Mn.e: pin {name} comes closer than {t.metal_margin_um} um to a side edge")

    # isolated PWell
    boxes = iso_boxes(t)
    nbulay, ring, window = boxes["nbulay"], boxes["ring_nwell"], boxes["active_window"]
    need(t.iso_ring_width_um >= NMOSI_D - EPS,
         f"nmosi.d: the NWell and nBuLay ring is {t.iso_ring_width_um} um wide, below {NMOSI_D} um")
    need(nbulay[3] <= height - t.nbulay_edge_margin_um + EPS,
         f"NBL.c: nBuLay over the isolated PWell reaches {nbulay[3]:.3f} um, closer than "
         f"{t.nbulay_edge_margin_um} um to the top edge")
    need(ring[0] >= t.nwell_side_margin_um - EPS,
         f"NW.b: the ring NWell comes {ring[0]:.3f} um from the side edge, below {t.nwell_side_margin_um} um")
    need(ring[1] >= t.nwell_edge_margin_um - EPS,
         f"NW.b1: the ring NWell comes {ring[1]:.3f} um from the bottom edge, below {t.nwell_edge_margin_um} um")
    need(window[2] > window[0] and window[3] > window[1],
         "nmosi.b: the template leaves no room for an isolated active between its keep-outs")
    return found


def floorplan_violations(rows=PFAL_XOR2_ISO_ROWS, pwell_ties=PFAL_XOR2_ISO_PWELL_TIES, values=TEMPLATE):
    """Every rule that a floorplan's rows break inside the template; empty when they fit."""
    t = _as_template(values)
    boxes = iso_boxes(t)
    nbulay, hole = boxes["nbulay"], boxes["iso_pwell"]
    found = []

    for row in rows:
        if not (row.x0 < row.x1 and row.y0 < row.y1):
            raise ValueError(f"row {row.name!r} has an empty box")
        if row.isolated:
            margins = (row.x0 - nbulay[0], row.y0 - nbulay[1], nbulay[2] - row.x1, nbulay[3] - row.y1)
            if min(margins) < NMOSI_B - EPS:
                found.append(f"nmosi.b: row {row.name} is {min(margins):.3f} um inside nBuLay, below {NMOSI_B} um")
            spaces = (row.x0 - hole[0], row.y0 - hole[1], hole[2] - row.x1, hole[3] - row.y1)
            if min(spaces) < NMOSI_C - EPS:
                found.append(f"nmosi.c: row {row.name} is {min(spaces):.3f} um from the ring NWell, "
                             f"below {NMOSI_C} um")
        else:
            inside = (row.x0 - t.nwell_side_margin_um, row.y0 - t.nwell_zone_bottom_um,
                      t.bit_pitch_um - t.nwell_side_margin_um - row.x1, t.nwell_zone_top_um - row.y1)
            enclosure = NW_C if row.kind == "p+" else NW_E
            rule = "NW.c" if row.kind == "p+" else "NW.e"
            if min(inside) < enclosure - EPS:
                found.append(f"{rule}: row {row.name} is {min(inside):.3f} um inside the NWell zone, "
                             f"below {enclosure} um")
        if row.kind.startswith("n+") and (row.x0 < t.nplus_side_margin_um - EPS
                                          or row.x1 > t.bit_pitch_um - t.nplus_side_margin_um + EPS):
            found.append(f"NBL.e: N+ row {row.name} comes closer than {t.nplus_side_margin_um} um to a side edge")

    area = (hole[2] - hole[0]) * (hole[3] - hole[1])
    if pwell_ties < 1 or area / pwell_ties > NMOSI_TIE_AREA + EPS:
        found.append(f"nmosi note 4: {pwell_ties} PWell ties for {area:.1f} um2 of isolated PWell, "
                     f"more than {NMOSI_TIE_AREA} um2 each")
    return found
