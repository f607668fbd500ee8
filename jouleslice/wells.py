"""Well junctions on PC, sized from a slice's drawn layout, as SPICE lines for a bench.

Every NWell of a slice sits on PC, and in the _iso slices so do the nBuLay and the ring that isolate the NMOS
PWell. Magic's extraction carries neither those junctions nor the well resistance, so each well is written as
the kit's own junction model (ddnwpsub, or isolbox around an isolated PWell) sized by the drawn area and
perimeter, behind the resistance from its junction to its ties. The PC load capacitance comes from the same
model parameters, read from the kit's diode library.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as db

from jouleslice import gds as gds_file

KIT = "ihp-sg13g2"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PWELL_BLOCK = (46, 21)

# SG13G2 Layout Rules, 6.5 nmosi, note 4: average sheet resistance of the isolated PWell
ISO_PWELL_SHEET_OHM = 3000.0

# The kit documents no NWell sheet resistance, so NWell and the nBuLay under it take the isolated PWell's
# figure. nBuLay lowers the real value, so the well resistance and its loss come out high rather than low.
NWELL_SHEET_OHM = 3000.0

# Magic's extraction rules in the kit, whose typical variant gives the PWell's figure in milliohms per square
MAGIC_EXTRACTION = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"
TYPICAL_VARIANT = "(),(lvs)"

# the kit's ntap1 and ptap1 symbols: R = 1 / (A / 9.8e-10 ohm m2 + P / 9.8e-4 ohm m)
TIE_AREA_OHM_UM2 = 980.0
TIE_PERIMETER_OHM_UM = 980.0

# the isolbox model subtracts 3 um from the inner perimeter of its PWell sidewall
ISO_PERIMETER_OFFSET_UM = 3.0
CORNER_PERIMETER_UM = 14.4

# grid cells of the resistance are at most 0.2 um on a side; 0.05 um moves js_ecrl_xor2_iso's by 1%
GRID_STEP_UM = 0.2
SOLVER_TOLERANCE = 1e-9

# capacitance lines of the kit's isolbox model that the figures below depend on
KIT_LINES = {
    "dpwdnw": ("dincaparea isosub NWell dincaparea_mod area=mf*aws pj=mf*pws-3",),
    "ddnwpsub": ("doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10 pj=mf*14.4",
                 "doutcaparea bn NWell doutcaparea_mod area=mf*abus pj=mf*pbs"),
}
CAPACITANCE_KEYS = ("cj", "cj0", "cjo", "cjsw", "cjp", "tt")


class WellError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    """Zero-bias capacitance and grading of one kit diode model, per um2 of area and per um of perimeter."""

    model: str
    area_farads: float
    grading: float
    potential: float
    perimeter_farads: float
    sidewall_grading: float
    sidewall_potential: float
    depletion: float = 0.5
    sidewall_depletion: float = 0.5

    def farads(self, area_um2, perimeter_um, volts):
        """Small-signal capacitance at a forward voltage, anode to cathode, as ngspice's level 1 diode gives it."""
        return (area_um2 * self.area_farads * _depletion(volts, self.potential, self.grading, self.depletion)
                + perimeter_um * self.perimeter_farads
                * _depletion(volts, self.sidewall_potential, self.sidewall_grading, self.sidewall_depletion))


@dataclass(frozen=True)
class Models:
    isolated: Junction      # dincaparea_mod, isolated PWell to NWell and nBuLay
    substrate: Junction     # doutcaparea_mod, NWell and nBuLay to the substrate
    corner: Junction        # doutcapcorner_mod


@dataclass(frozen=True)
class Well:
    """One NWell on PC with the nBuLay under it, and the isolated PWell it rings when it has one."""

    name: str
    area_um2: float
    perimeter_um: float
    ties: int
    pc_ohm: float
    iso_area_um2: float = 0.0
    iso_perimeter_um: float = 0.0
    iso_ties: int = 0
    vbn_ohm: float = 0.0

    @property
    def isolated(self):
        return self.iso_area_um2 > 0


def _depletion(volts, potential, grading, depletion):
    if volts < depletion * potential:
        return (1 - volts / potential) ** -grading
    # linear above FC * VJ, as SPICE continues the depletion capacitance
    return (1 - depletion * (1 + grading) + grading * volts / potential) / (1 - depletion) ** (1 + grading)


# kit models

def diode_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise WellError("PDK_ROOT is not set")
    return Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models" / "diodes.lib"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", " ".join(line.split())) for line in lines]


def _value(text, name):
    # expressions of the isolbox model depend on xd, the PWell:block width, which the slices never draw
    expression = text.strip("'\"")
    names = set(re.findall(r"[A-Za-z_]\w*", re.sub(r"\d\.?\d*[eE][-+]?\d+", "", expression)))
    if re.search(r"[^\w+\-*/(). ]", expression) or names - {"xds", "ln", "sqrt", "exp"}:
        raise WellError(f"cannot evaluate {name}={text} of the kit's diode library")
    try:
        return float(eval(expression, {"__builtins__": {}},
                          {"xds": 0.0, "ln": math.log, "sqrt": math.sqrt, "exp": math.exp}))
    except Exception as error:
        raise WellError(f"cannot evaluate {name}={text} of the kit's diode library: {error}") from None


def read_models(library=None):
    """Capacitance parameters of the isolbox junctions, read from the kit's diode library."""
    library = Path(library) if library else diode_library()
    if not library.is_file():
        raise WellError(f"no diode library {library}")

    models, lines, subckt = {}, {}, None
    for line in _logical_lines(library.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            subckt = words[1]
            lines[subckt] = []
        elif keyword == ".ends":
            subckt = None
        elif keyword == ".model" and len(words) > 2 and subckt:
            parameters = dict(word.split("=", 1) for word in words[3:] if "=" in word)
            models[words[1]] = (subckt, {key.lower(): value for key, value in parameters.items()})
        elif subckt:
            lines[subckt].append(line)

    for subckt, wanted in KIT_LINES.items():
        if subckt not in lines:
            raise WellError(f"{library} has no subcircuit {subckt}")
        for line in wanted:
            if line not in lines[subckt]:
                raise WellError(f"{subckt} in {library} no longer has the line '{line}'")
    used = {"dincaparea_mod", "doutcaparea_mod", "doutcapcorner_mod"}
    for name, (subckt, parameters) in models.items():
        if subckt in KIT_LINES and name not in used and any(key in parameters for key in CAPACITANCE_KEYS):
            raise WellError(f"model {name} in {library} has a capacitance that this module does not count")

    def junction(name):
        if name not in models:
            raise WellError(f"{library} has no model {name}")
        parameters = models[name][1]

        def get(keys, default):
            for key in keys:
                if key in parameters:
                    return _value(parameters[key], key)
            return default

        # ngspice's defaults for the level 1 diode
        return Junction(name, get(("cj", "cj0", "cjo"), 0.0), get(("mj", "m"), 0.5), get(("vj", "pb"), 1.0),
                        get(("cjsw", "cjp"), 0.0), get(("mjsw",), 0.33), get(("php",), 1.0),
                        get(("fc",), 0.5), get(("fcs",), 0.5))

    return Models(junction("dincaparea_mod"), junction("doutcaparea_mod"), junction("doutcapcorner_mod"))


@cache
def kit_models():
    return read_models()


def magic_extraction():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise WellError("PDK_ROOT is not set")
    return Path(pdk_root) / KIT / MAGIC_EXTRACTION


def kit_sheet_ohm(path=None):
    """Sheet resistance in ohm of each well type that the typical variant of the kit's Magic extraction
    rules gives ({'pwell': 3000.0} today); a missing file, variant or figure, or a garbled one, is an error."""
    path = Path(path) if path else magic_extraction()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WellError(f"no Magic extraction rules {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WellError(f"cannot read the Magic extraction rules {path}: {error}") from None

    variant, figures, seen = None, {}, False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            variant = "".join(words[1:])
            seen = seen or variant == TYPICAL_VARIANT
        elif words[0] == "end":
            variant = None
        elif words[0] == "resist" and variant == TYPICAL_VARIANT and re.search(r"/d?well", raw):
            if len(words) < 3 or not re.fullmatch(r"\(?[\w,]+\)?/d?well", words[1]):
                raise WellError(f"{path}, line {number}: garbled well resistance {raw.strip()!r}")
            try:
                milliohm = float(words[2])
            except ValueError:
                raise WellError(f"{path}, line {number}: {words[2]!r} is no resistance") from None
            if not math.isfinite(milliohm) or milliohm <= 0:
                raise WellError(f"{path}, line {number}: {words[2]!r} is no resistance")
            for well in words[1].split("/")[0].strip("()").split(","):
                if well in figures:
                    raise WellError(f"{path}, line {number}: a second resistance for {well}")
                figures[well] = milliohm / 1000
    if not seen:
        raise WellError(f"{path} has no variant {TYPICAL_VARIANT}")
    if "pwell" not in figures:
        raise WellError(f"{path} gives no pwell resistance in the variant {TYPICAL_VARIANT}")
    return figures


def sheet_errors(kit=None, iso_pwell_ohm=ISO_PWELL_SHEET_OHM, nwell_ohm=NWELL_SHEET_OHM):
    """Messages for each sheet resistance of this module that differs from the kit's figure for it.

    The NWell takes the kit's NWell figure where the kit gives one, and the PWell's until then.
    """
    kit = kit_sheet_ohm() if kit is None else kit
    if "pwell" not in kit:
        raise WellError("the kit's figures hold no pwell resistance")
    found = []
    if iso_pwell_ohm != kit["pwell"]:
        found.append(f"the isolated PWell is {iso_pwell_ohm:g} ohm per square, the kit gives {kit['pwell']:g}")
    well = "nwell" if "nwell" in kit else "pwell"
    if nwell_ohm != kit[well]:
        found.append(f"the NWell is {nwell_ohm:g} ohm per square, the kit's {well} figure is {kit[well]:g}")
    return found


def pc_load_farads(wells, pc_volts=0.0, vbn_volts=0.0, vss_volts=0.0, models=None):
    """Small-signal capacitance that the wells put on PC at a bias, from the kit's junction parameters."""
    models = models or kit_models()
    total = 0.0
    for well in wells:
        to_substrate = vss_volts - pc_volts
        total += models.substrate.farads(well.area_um2, well.perimeter_um, to_substrate)
        total += models.corner.farads(1e-10, CORNER_PERIMETER_UM, to_substrate)
        if well.isolated:
            total += models.isolated.farads(well.iso_area_um2, well.iso_perimeter_um - ISO_PERIMETER_OFFSET_UM,
                                            vbn_volts - pc_volts)
    return total


# layout

def read_cell(gds, cell):
    try:
        return gds_file.read_cell(gds, cell)
    except gds_file.GdsError as error:
        raise WellError(str(error)) from None


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _holes(region):
    found = db.Region()
    for polygon in region.each():
        for hole in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return found.merged()


def _where(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"


def tie_ohm(ties, dbu):
    """The kit's tap resistance of each tie, all ties in parallel."""
    conductance = sum(polygon.area() * dbu * dbu / TIE_AREA_OHM_UM2 + polygon.perimeter() * dbu / TIE_PERIMETER_OHM_UM
                      for polygon in ties.each())
    return 1 / conductance


def _grid(coordinates, step):
    lines = sorted(set(coordinates))
    grid = [lines[0]]
    for low, high in zip(lines, lines[1:]):
        parts = max(1, math.ceil((high - low) / step - 1e-9))
        grid.extend(low + (high - low) * k / parts for k in range(1, parts + 1))
    return grid


def spreading_ohm(conductor, ties, loads, sheet_ohm, dbu, step_um=None):
    """Resistance between the ties and a junction spread over a conductor, for edges slow against its RC.

    conductor is one polygon, ties a region inside it, and loads pairs of a region and the junction capacitance
    it carries per um2 of area and per um of edge. The conductor is cut into cells on a grid through every drawn
    corner, the ties are held at one potential, and the result is c'G^-1c / C^2 for the cell capacitances c and
    the sheet conductances G, which is the resistance that loses the same energy as the well on a slow ramp.
    """
    where = _where(conductor, dbu)
    if not conductor.is_rectilinear():
        raise WellError(f"well at {where} has edges that are neither horizontal nor vertical")
    outline = db.DPolygon(conductor)
    tie_shapes = [db.DPolygon(polygon) for polygon in ties.each()]
    load_shapes = [([db.DPolygon(polygon) for polygon in region.each()], area_farads, edge_farads)
                   for region, area_farads, edge_farads in loads]

    box = conductor.bbox()
    xs, ys = [box.left, box.right], [box.bottom, box.top]
    for shape in [outline, *tie_shapes, *(polygon for polygons, _, _ in load_shapes for polygon in polygons)]:
        for point in list(shape.each_point_hull()) + [point for hole in range(shape.holes())
                                                      for point in shape.each_point_hole(hole)]:
            if box.left <= point.x <= box.right and box.bottom <= point.y <= box.top:
                xs.append(point.x)
                ys.append(point.y)
    step = (step_um or GRID_STEP_UM) / dbu
    xs, ys = _grid(xs, step), _grid(ys, step)

    def centre(i, j):
        return db.DPoint((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2)

    # cells of the conductor: True for a tie
    tied = {}
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            if outline.inside(centre(i, j)):
                tied[i, j] = any(shape.inside(centre(i, j)) for shape in tie_shapes)
    if not any(tied.values()):
        raise WellError(f"well at {where} has no tie")

    # junction capacitance of each cell, by area and along the edges of each load
    charge = dict.fromkeys(tied, 0.0)
    for polygons, area_farads, edge_farads in load_shapes:
        inside = {cell for cell in tied if any(polygon.inside(centre(*cell)) for polygon in polygons)}
        for i, j in inside:
            width, height = (xs[i + 1] - xs[i]) * dbu, (ys[j + 1] - ys[j]) * dbu
            charge[i, j] += area_farads * width * height
            for neighbour, length in (((i - 1, j), height), ((i + 1, j), height),
                                      ((i, j - 1), width), ((i, j + 1), width)):
                if neighbour not in inside:
                    charge[i, j] += edge_farads * length
    total = sum(charge.values())
    if total <= 0:
        raise WellError(f"well at {where} carries no junction")

    # sheet conductance between neighbouring cells; a tie is one potential up to its edge
    free = [cell for cell, is_tie in tied.items() if not is_tie]
    index = {cell: n for n, cell in enumerate(free)}
    diagonal = [0.0] * len(free)
    links = []
    for (i, j), is_tie in tied.items():
        width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
        for other, across, own_half, other_half in (
                ((i + 1, j), height, width / 2, (xs[i + 2] - xs[i + 1]) / 2 if i + 2 < len(xs) else 0),
                ((i, j + 1), width, height / 2, (ys[j + 2] - ys[j + 1]) / 2 if j + 2 < len(ys) else 0)):
            if other not in tied or (is_tie and tied[other]):
                continue
            distance = (0 if is_tie else own_half) + (0 if tied[other] else other_half)
            conductance = across / distance / sheet_ohm
            for cell in ((i, j), other):
                if not tied[cell]:
                    diagonal[index[cell]] += conductance
            if not is_tie and not tied[other]:
                links.append((index[i, j], index[other], conductance))
    if not free:
        return 0.0
    load = [charge[cell] / total for cell in free]
    return sum(q * v for q, v in zip(load, _solve(diagonal, links, load, where)))


def _solve(diagonal, links, load, where):
    """Conjugate gradients with a diagonal preconditioner; links are (row, column, conductance), once each."""
    size = len(load)
    x = [0.0] * size
    residual = list(load)
    z = [r / d for r, d in zip(residual, diagonal)]
    direction = list(z)
    rz = sum(r * w for r, w in zip(residual, z))
    limit = SOLVER_TOLERANCE * math.sqrt(sum(r * r for r in load))
    for _ in range(10 * size + 100):
        product = [d * p for d, p in zip(diagonal, direction)]
        for n, m, g in links:
            product[n] -= g * direction[m]
            product[m] -= g * direction[n]
        step = rz / sum(p * q for p, q in zip(direction, product))
        x = [a + step * p for a, p in zip(x, direction)]
        residual = [r - step * q for r, q in zip(residual, product)]
        if math.sqrt(sum(r * r for r in residual)) < limit:
            return x
        z = [r / d for r, d in zip(residual, diagonal)]
        rz_next = sum(r * w for r, w in zip(residual, z))
        direction = [w + rz_next / rz * p for w, p in zip(z, direction)]
        rz = rz_next
    raise WellError(f"the resistance of the well at {where} did not converge")


def read_wells(gds, cell, nwell_sheet_ohm=NWELL_SHEET_OHM, models=None):
    """The wells of one slice, from its GDS. Every NWell is taken to be on PC, as the template ties it."""
    layout, top = read_cell(gds, cell)
    dbu = layout.dbu
    models = models or kit_models()

    def region(layer):
        return _region(layout, top, layer)

    nwell, nbulay = region(NWELL), region(NBULAY)
    if cell.endswith("_iso") and nbulay.is_empty():
        raise WellError(f"{cell} is an isolated slice but draws no nBuLay")
    if not nbulay.is_empty() and not region(PWELL_BLOCK).is_empty():
        raise WellError(f"{cell} draws PWell:block, which changes the kit's isolbox model (xd); "
                        "this module sizes it with none")

    # isolated PWell: a hole of the NWell ring with nBuLay under all of it
    isolated = db.Region()
    for hole in _holes(nwell).each():
        piece = db.Region(hole)
        if (piece - nbulay).is_empty():
            isolated.insert(hole)
        elif not (piece & nbulay).is_empty():
            raise WellError(f"the PWell ringed by NWell at {_where(hole, dbu)} lies only partly over nBuLay")
    if not nbulay.is_empty() and isolated.is_empty():
        raise WellError(f"{cell} draws nBuLay but no unbroken NWell ring around a PWell over it")

    activ, psd, poly, cont = region(ACTIV), region(PSD), region(GATPOLY), region(CONT)
    nwell_ties = ((activ & nwell) - psd - poly).interacting(cont)
    pwell_ties = ((activ & psd & isolated) - poly).interacting(cont)

    substrate, corner, inner_junction = models.substrate, models.corner, models.isolated
    wells = []
    body = (nwell + nbulay).merged()
    for number, polygon in enumerate(sorted(body.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)), 1):
        piece = db.Region(polygon)
        where = _where(polygon, dbu)
        area, perimeter = polygon.area() * dbu * dbu, polygon.perimeter() * dbu
        ties = nwell_ties & piece
        if ties.is_empty():
            raise WellError(f"NWell at {where} has no tie")

        # the fixed corner term of the substrate junction is spread along its edge
        edge_farads = substrate.perimeter_farads + corner.perimeter_farads * CORNER_PERIMETER_UM / perimeter
        loads = [(piece, substrate.area_farads, edge_farads)]
        rings = [hole for hole in isolated.each() if (db.Region(hole) - piece).is_empty()]
        if len(rings) > 1:
            raise WellError(f"NWell at {where} rings {len(rings)} isolated PWells; the kit's isolbox model has one")
        extra = {}
        if rings:
            ring = rings[0]
            inner = db.Region(ring)
            iso_area, iso_perimeter = ring.area() * dbu * dbu, ring.perimeter() * dbu
            if iso_perimeter <= ISO_PERIMETER_OFFSET_UM:
                raise WellError(f"the isolated PWell at {_where(ring, dbu)} has a perimeter of {iso_perimeter:.3f} um; "
                                f"the kit's isolbox model needs more than {ISO_PERIMETER_OFFSET_UM:g} um")
            iso_ties = pwell_ties & inner
            if iso_ties.is_empty():
                raise WellError(f"the isolated PWell at {_where(ring, dbu)} has no tie")
            iso_load = [(inner, inner_junction.area_farads, inner_junction.perimeter_farads)]
            loads += iso_load
            extra = dict(iso_area_um2=iso_area, iso_perimeter_um=iso_perimeter, iso_ties=iso_ties.count(),
                         vbn_ohm=spreading_ohm(ring, iso_ties, iso_load, ISO_PWELL_SHEET_OHM, dbu)
                         + tie_ohm(iso_ties, dbu))
        pc_ohm = spreading_ohm(polygon, ties, loads, nwell_sheet_ohm, dbu) + tie_ohm(ties, dbu)
        wells.append(Well(f"well{number}", area, perimeter, ties.count(), pc_ohm, **extra))
    return wells


# SPICE

def spice_lines(cell, wells, prefix="well", biases=(0.0, 1.2), models=None):
    """Lines for a bench beside the extracted slice, on the nodes PC, VBN and VSS."""
    models = models or kit_models()
    lines = [f"* well junctions of {cell} on PC, sized from its drawn layout by jouleslice.wells",
             "* they need the kit's diode library: .lib cornerDIO.lib dio_tt"]
    if not wells:
        lines.append(f"* {cell} draws no NWell, so no well junction loads PC")
        return lines

    loads = ", ".join(f"{pc_load_farads(wells, bias, models=models) * 1e15:.2f} fF at PC = {bias:g} V"
                      for bias in biases)
    lines.append(f"* PC load {loads}, with VBN and VSS at 0 V")
    for well in wells:
        name = well.name.replace("well", prefix, 1)
        summary = (f"* {name}: {'NWell and nBuLay' if well.isolated else 'NWell'} "
                   f"{well.area_um2:.3f} um2, {well.perimeter_um:.3f} um, "
                   f"{well.ties} tie{'s' * (well.ties != 1)}, {well.pc_ohm:.0f} ohm to PC")
        if well.isolated:
            summary += (f"; isolated PWell {well.iso_area_um2:.3f} um2, {well.iso_perimeter_um:.3f} um, "
                        f"{well.iso_ties} tie{'s' * (well.iso_ties != 1)}, {well.vbn_ohm:.0f} ohm to VBN")
        lines.append(summary)
        lines.append(f"R{name}_pc PC {name}_n {well.pc_ohm:.1f}")
        outer = f"ab={well.area_um2:.6g}p pb={well.perimeter_um:.6g}u"
        if well.isolated:
            lines.append(f"X{name} {name}_p {name}_n VSS isolbox "
                         f"aw={well.iso_area_um2:.6g}p pw={well.iso_perimeter_um:.6g}u {outer}")
            lines.append(f"R{name}_vbn VBN {name}_p {well.vbn_ohm:.1f}")
        else:
            lines.append(f"X{name} {name}_n VSS ddnwpsub {outer}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.wells",
                                     description="Write the well junctions on PC of one slice as SPICE lines.")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, help="file for the lines; standard output without it")
    parser.add_argument("--prefix", default="well", help="start of the instance and node names (default well)")
    parser.add_argument("--subckt", metavar="NAME", help="wrap the lines in .subckt NAME PC VBN VSS")
    parser.add_argument("--nwell-sheet", type=float, default=NWELL_SHEET_OHM, metavar="OHM",
                        help=f"NWell sheet resistance in ohm (default {NWELL_SHEET_OHM:g})")
    parser.add_argument("--bias", type=float, action="append", metavar="V",
                        help="PC voltage of a load figure in the comments, repeatable (default 0 and 1.2)")
    arguments = parser.parse_args(argv)

    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", arguments.prefix):
        parser.error(f"--prefix {arguments.prefix!r} is no SPICE name")
    if arguments.nwell_sheet <= 0 or not math.isfinite(arguments.nwell_sheet):
        parser.error("--nwell-sheet must be a positive number")
    biases = arguments.bias or [0.0, 1.2]
    try:
        wells = read_wells(arguments.gds, arguments.cell, arguments.nwell_sheet)
        lines = spice_lines(arguments.cell, wells, arguments.prefix, biases)
    except WellError as error:
        print(f"wells: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    if arguments.subckt:
        lines = [f".subckt {arguments.subckt} PC VBN VSS", *lines, f".ends {arguments.subckt}"]

    text = "\n".join(lines) + "\n"
    if arguments.out is None:
        sys.stdout.write(text)
        return 0
    try:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
    except OSError as error:
        print(f"wells: cannot write {arguments.out}: {error.strerror or error}", file=sys.stderr)
        return 1
    load = pc_load_farads(wells) * 1e15
    print(f"wells: {arguments.cell}: {len(wells)} well{'s' * (len(wells) != 1)}, PC load {load:.2f} fF at 0 V; "
          f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
