import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import apply_fault
from jouleslice import wells
from jouleslice.wells import WellError, pc_load_farads, read_models, read_wells, spreading_ohm, tie_ohm
from layout.template import TEMPLATE, iso_boxes

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tests" / "cases" / "wells" / "make_cases.py"

# Kit parameters, from the isolbox model in the kit's ngspice library diodes.lib (xd = 0, no PWell:block):
#   subcircuit dpwdnw:   dincaparea  area=aw pj=pw-3   dincaparea_mod  cj=967.2e-18  cjsw=436e-18
#   subcircuit ddnwpsub: doutcaparea area=ab pj=pb     doutcaparea_mod cj=70.13e-18  cjsw=471.3008e-18
#                        doutcapcorner pj=14.4         doutcapcorner_mod             cjsw=389.8354e-18
# cj is per um2 and cjsw per um, because the model scales area and perimeter to um.
CJ_ISO, CJSW_ISO = 967.2e-18, 436e-18
CJ_SUB, CJSW_SUB = 70.13e-18, 471.3008e-18
CJSW_CORNER, CORNER_UM = 389.8354e-18, 14.4

# Boxes in um: the template's isolated PWell construction, and the NWell of js_ecrl_xor2's PMOS pair.
RING = (0.35, 1.20, 6.37, 10.09)
HOLE = (1.60, 2.45, 5.12, 9.24)
PMOS_NWELL = (2.42, 10.04, 5.38, 10.96)

# js_ecrl_xor2_iso, PC, VBN and VSS at 0 V. The PMOS NWell overlaps the ring's top side and adds
# 2.96 x (10.96 - 10.09) above it.
#   ab = 6.02 x 8.89 + 2.96 x 0.87       = 53.5178 + 2.5752 = 56.0930 um2
#   pb = 2 x (6.02 + 8.89) + 2 x 0.87    = 29.82 + 1.74     = 31.56 um
#   aw = 3.52 x 6.79                                        = 23.9008 um2
#   pw = 2 x (3.52 + 6.79)                                  = 20.62 um
#   C  = 56.0930 x 70.13 + 31.56 x 471.3008 + 14.4 x 389.8354   (aF, to the substrate)
#      + 23.9008 x 967.2 + (20.62 - 3) x 436                    (aF, to the isolated PWell)
#      = 3933.8 + 14874.3 + 5613.6 + 23116.9 + 7682.3 = 55220.9 aF = 55.22 fF
ISO_AB = 6.02 * 8.89 + 2.96 * 0.87
ISO_PB = 2 * (6.02 + 8.89) + 2 * 0.87
ISO_AW = 3.52 * 6.79
ISO_PW = 2 * (3.52 + 6.79)
ISO_HAND = (ISO_AB * CJ_SUB + ISO_PB * CJSW_SUB + CORNER_UM * CJSW_CORNER
            + ISO_AW * CJ_ISO + (ISO_PW - 3) * CJSW_ISO)

# js_ecrl_xor2: its one NWell, 2.96 x 0.92 um
#   C = 2.7232 x 70.13 + 7.76 x 471.3008 + 14.4 x 389.8354 = 191.0 + 3657.3 + 5613.6 aF = 9.46 fF
PLAIN_HAND = 2.96 * 0.92 * CJ_SUB + 2 * (2.96 + 0.92) * CJSW_SUB + CORNER_UM * CJSW_CORNER


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wells_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


@pytest.fixture(scope="module")
def built(built_layouts):
    """The library's own slices, built from source, since tests run before the flow builds them."""
    return built_layouts


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "jouleslice.wells", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# the hand calculations

def test_hand_calculation_boxes_are_the_template():
    boxes = iso_boxes(TEMPLATE)
    assert boxes["ring_nwell"] == pytest.approx(RING)
    assert boxes["iso_pwell"] == pytest.approx(HOLE)
    assert (RING[2] - RING[0], RING[3] - RING[1]) == pytest.approx((6.02, 8.89))
    assert (HOLE[2] - HOLE[0], HOLE[3] - HOLE[1]) == pytest.approx((3.52, 6.79))
    assert (PMOS_NWELL[2] - PMOS_NWELL[0], PMOS_NWELL[3] - RING[3]) == pytest.approx((2.96, 0.87))
    assert ISO_HAND == pytest.approx(55.221e-15, rel=1e-4)
    assert PLAIN_HAND == pytest.approx(9.462e-15, rel=1e-4)


def test_iso_load_against_hand_calculation(cases):
    found = read_wells(cases / "iso.gds", "js_ecrl_xor2_iso")
    assert len(found) == 1
    well = found[0]
    assert (well.area_um2, well.perimeter_um) == pytest.approx((ISO_AB, ISO_PB), rel=1e-6)
    assert (well.iso_area_um2, well.iso_perimeter_um) == pytest.approx((ISO_AW, ISO_PW), rel=1e-6)
    assert (well.ties, well.iso_ties) == (1, 1)
    assert pc_load_farads(found) == pytest.approx(ISO_HAND, rel=0.01)


def test_built_ecrl_xor2_against_hand_calculation(built):
    found = read_wells(built / "js_ecrl_xor2.gds", "js_ecrl_xor2")
    assert len(found) == 1 and not found[0].isolated
    assert (found[0].area_um2, found[0].perimeter_um) == pytest.approx((2.96 * 0.92, 7.76), rel=1e-6)
    assert pc_load_farads(found) == pytest.approx(PLAIN_HAND, rel=0.01)


def test_built_ecrl_xor2_iso_against_hand_calculation(built):
    found = read_wells(built / "js_ecrl_xor2_iso.gds", "js_ecrl_xor2_iso")
    assert len(found) == 1 and found[0].isolated
    well = found[0]
    assert (well.area_um2, well.perimeter_um) == pytest.approx((ISO_AB, ISO_PB), rel=1e-6)
    assert (well.iso_area_um2, well.iso_perimeter_um) == pytest.approx((ISO_AW, ISO_PW), rel=1e-6)
    assert pc_load_farads(found) == pytest.approx(ISO_HAND, rel=0.01)


def test_kit_parameters_as_quoted():
    models = read_models()
    assert (models.isolated.area_farads, models.isolated.perimeter_farads) == pytest.approx((CJ_ISO, CJSW_ISO))
    assert (models.substrate.area_farads, models.substrate.perimeter_farads) == pytest.approx((CJ_SUB, CJSW_SUB))
    assert (models.corner.area_farads, models.corner.perimeter_farads) == pytest.approx((0, CJSW_CORNER))


# the same figure from ngspice

def test_ngspice_measures_the_same_load(cases, built, tmp_path):
    deck = tmp_path / "wells.sp"
    slices = {"case_wells": (cases / "iso.gds", "js_ecrl_xor2_iso"),
              "iso_wells": (built / "js_ecrl_xor2_iso.gds", "js_ecrl_xor2_iso"),
              "plain_wells": (built / "js_ecrl_xor2.gds", "js_ecrl_xor2")}
    for name, (gds, cell) in slices.items():
        result = run("--gds", gds, "--cell", cell, "--subckt", name, "--out", tmp_path / f"{name}.spice")
        assert result.returncode == 0, result.stderr

    # (PC, VBN) in V; 0.5 V forward on the isolated junction is past FC x VJ, where SPICE goes linear
    biases = [(0.0, 0.0), (1.2, 0.0), (0.0, -0.6), (0.0, 0.5)]
    lines = ["* well junctions of three slices: PC load capacitance by a small-signal analysis at 1 MHz",
             ".lib cornerDIO.lib dio_tt",
             *(f".include {name}.spice" for name in slices)]
    measures = []
    for k, (pc, vbn) in enumerate(biases):
        for name in slices:
            lines += [f"Vpc_{name}_{k} pc_{name}_{k} 0 DC {pc} AC 1",
                      f"Vbn_{name}_{k} vbn_{name}_{k} 0 DC {vbn}",
                      f"X{name}_{k} pc_{name}_{k} vbn_{name}_{k} 0 {name}"]
            measures.append(f"let c_{name}_{k} = -imag(i(vpc_{name}_{k})) / (2 * pi * 1e6)")
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6", *measures,
              "print " + " ".join(f"c_{name}_{k}" for k in range(len(biases)) for name in slices),
              ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    measured = {name: float(value) for name, value in re.findall(r"^(c_\w+) = (\S+)", log, re.MULTILINE)}
    assert len(measured) == len(slices) * len(biases), log

    for name, (gds, cell) in slices.items():
        found = read_wells(gds, cell)
        for k, (pc, vbn) in enumerate(biases):
            assert measured[f"c_{name}_{k}"] == pytest.approx(pc_load_farads(found, pc, vbn), rel=0.10), (name, k)


# layouts

def test_lines_of_an_isolated_slice(cases):
    result = run("--gds", cases / "iso.gds", "--cell", "js_ecrl_xor2_iso")
    assert result.returncode == 0, result.stderr
    devices = [line for line in result.stdout.splitlines() if not line.startswith("*")]
    assert devices[1] == "Xwell1 well1_p well1_n VSS isolbox aw=23.9008p pw=20.62u ab=56.093p pb=31.56u"
    assert re.fullmatch(r"Rwell1_pc PC well1_n \d+\.\d", devices[0])
    assert re.fullmatch(r"Rwell1_vbn VBN well1_p \d+\.\d", devices[2])
    assert "* PC load 55.22 fF at PC = 0 V" in result.stdout


def test_prefix_and_subckt(cases, tmp_path):
    result = run("--gds", cases / "plain.gds", "--cell", "js_plain", "--prefix", "x2well", "--subckt", "w2",
                 "--out", tmp_path / "w.spice")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "w.spice").read_text().splitlines()
    assert text[0] == ".subckt w2 PC VBN VSS" and text[-1] == ".ends w2"
    assert "Xx2well1 x2well1_n VSS ddnwpsub ab=2.7232p pb=7.76u" in text
    assert run("--gds", cases / "plain.gds", "--cell", "js_plain", "--prefix", "2 x").returncode != 0


def test_shape_order_does_not_matter(cases):
    for first, second, cell in (("iso", "iso_reversed", "js_ecrl_xor2_iso"),
                                ("two_wells", "two_wells_reversed", "js_plain")):
        one, other = run("--gds", cases / f"{first}.gds", "--cell", cell), run("--gds", cases / f"{second}.gds",
                                                                                 "--cell", cell)
        assert one.returncode == 0 and one.stdout == other.stdout


def test_two_wells_add_up(cases):
    found = read_wells(cases / "two_wells.gds", "js_plain")
    assert [(well.name, round(well.area_um2, 4)) for well in found] == [("well1", 11.8), ("well2", 2.7232)]
    assert pc_load_farads(found) == pytest.approx(pc_load_farads(found[:1]) + pc_load_farads(found[1:]))
    assert pc_load_farads(found) == pytest.approx(pc_load_farads(found[::-1]))


def test_slice_without_wells(cases):
    assert read_wells(cases / "no_wells.gds", "js_tap") == []
    result = run("--gds", cases / "no_wells.gds", "--cell", "js_tap")
    assert result.returncode == 0 and "js_tap draws no NWell" in result.stdout


def test_isolated_pwell_perimeter_limit(cases):
    assert read_wells(cases / "hole_over.gds", "js_small_iso")[0].iso_perimeter_um == pytest.approx(3.04)
    with pytest.raises(WellError, match="perimeter of 2.960 um.*more than 3 um"):
        read_wells(cases / "hole_under.gds", "js_small_iso")


@pytest.mark.parametrize("case, cell, message", [
    ("no_nbulay", "js_ecrl_xor2_iso", "isolated slice but draws no nBuLay"),
    ("open_ring", "js_ecrl_xor2_iso", "no unbroken NWell ring"),
    ("half_nbulay", "js_ecrl_xor2_iso", "only partly over nBuLay"),
    ("two_rings", "js_ecrl_xor2_iso", "rings 2 isolated PWells"),
    ("no_vbn_tie", "js_ecrl_xor2_iso", r"isolated PWell at \(1.600, 2.450\) has no tie"),
    ("no_nwell_tie", "js_plain", r"NWell at \(2.420, 10.040\) has no tie"),
    ("pwell_block", "js_ecrl_xor2_iso", "PWell:block"),
    ("garbled", "js_plain", "can.t be read as GDS"),
    ("iso", "js_nocell", "holds no cell js_nocell"),
    ("missing", "js_plain", "no GDS"),
])
def test_bad_layouts_fail(cases, case, cell, message):
    with pytest.raises(WellError, match=message):
        read_wells(cases / f"{case}.gds", cell)
    result = run("--gds", cases / f"{case}.gds", "--cell", cell)
    assert result.returncode == 1 and re.search(message, result.stderr) and not result.stdout


# well resistance

def box(*corners):
    return db.Box(*[round(value * 1000) for value in corners])


def test_strip_tied_at_one_end():
    # a strip 10 x 1 um tied over its first 0.2 um: R = Rs (L / W) / 3 over the 9.8 um, weighted by 9.8 / 10 squared
    strip = db.Polygon(box(0, 0, 10, 1))
    expected = 1000 * 9.8 ** 3 / 3 / 10 ** 2
    for tie in (box(0, 0, 0.2, 1), box(9.8, 0, 10, 1)):
        ohm = spreading_ohm(strip, db.Region(tie), [(db.Region(strip), 1e-15, 0.0)], 1000.0, 0.001)
        assert ohm == pytest.approx(expected, rel=0.01)


def test_strip_tied_at_both_ends():
    strip = db.Polygon(box(0, 0, 10, 1))
    ties = db.Region([box(0, 0, 0.2, 1), box(9.8, 0, 10, 1)])
    expected = 2 * 1000 * 4.8 ** 3 / 3 / 10 ** 2
    assert spreading_ohm(strip, ties, [(db.Region(strip), 1e-15, 0.0)], 1000.0, 0.001) == pytest.approx(
        expected, rel=0.01)


def test_well_without_tie_or_load():
    strip = db.Polygon(box(0, 0, 10, 1))
    with pytest.raises(WellError, match="has no tie"):
        spreading_ohm(strip, db.Region(), [(db.Region(strip), 1e-15, 0.0)], 1000.0, 0.001)
    with pytest.raises(WellError, match="carries no junction"):
        spreading_ohm(strip, db.Region(box(0, 0, 0.2, 1)), [], 1000.0, 0.001)
    slanted = db.Polygon([db.Point(0, 0), db.Point(10000, 0), db.Point(9000, 1000), db.Point(0, 1000)])
    with pytest.raises(WellError, match="neither horizontal nor vertical"):
        spreading_ohm(slanted, db.Region(box(0, 0, 0.2, 1)), [(db.Region(slanted), 1e-15, 0.0)], 1000.0, 0.001)


def test_tie_resistance_of_the_kit():
    # ntap1: R = 1 / (A / 9.8e-10 + P / 9.8e-4) in SI; 0.66 x 0.36 um gives 980 / (0.2376 + 2.04) ohm
    assert tie_ohm(db.Region(box(0, 0, 0.66, 0.36)), 0.001) == pytest.approx(430.27, abs=0.01)
    two = db.Region([box(0, 0, 0.66, 0.36), box(2, 0, 2.66, 0.36)])
    assert tie_ohm(two, 0.001) == pytest.approx(430.27 / 2, abs=0.01)


# bias

def test_load_falls_with_reverse_bias(cases):
    found = read_wells(cases / "iso.gds", "js_ecrl_xor2_iso")
    assert pc_load_farads(found, 1.2) < pc_load_farads(found, 0.6) < pc_load_farads(found)
    assert pc_load_farads(found, 0.0, -0.6) < pc_load_farads(found) < pc_load_farads(found, 0.0, 0.3)


def test_depletion_is_continuous_at_the_linear_branch():
    junction = read_models().isolated
    edge = junction.depletion * junction.potential
    below, above = junction.farads(1.0, 0.0, edge - 1e-9), junction.farads(1.0, 0.0, edge + 1e-9)
    assert above == pytest.approx(below, rel=1e-6)
    assert junction.farads(1.0, 0.0, edge + 0.1) > above


# the kit's library

def test_changed_kit_library_fails(tmp_path):
    text = wells.diode_library().read_text()
    changed = tmp_path / "diodes.lib"
    changed.write_text(text.replace("pj=mf*pws-3", "pj=mf*pws-2"))
    with pytest.raises(WellError, match="no longer has the line"):
        read_models(changed)
    changed.write_text(text.replace("+is=1.5e-19", "+is=1.5e-19\n+cj=1e-15"))
    with pytest.raises(WellError, match="dinner_mod .* capacitance that this module does not count"):
        read_models(changed)
    changed.write_text(text.replace("+cj=967.2e-18", "+cj=__import__('os')"))
    with pytest.raises(WellError, match="cannot evaluate cj"):
        read_models(changed)
    with pytest.raises(WellError, match="no diode library"):
        read_models(tmp_path / "none.lib")


def test_kit_not_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(WellError, match="PDK_ROOT is not set"):
        read_models()


# sheet resistances against the kit's Magic extraction rules

EXTRACTION = """extract
 style ngspice variants (),(lvs),(hrhc)
variants (),(lvs)
 # TBD values for nwell, dnwell
 resist (pwell,digisub)/well  3000000
 resist (allm1)/metal1           110
variants (hrhc)
 resist (pwell,digisub)/well  3600000
variants *
end
"""


def extraction(tmp_path, text):
    path = tmp_path / "extract.tech"
    path.write_text(text)
    return path


def test_kit_gives_the_pwell_figure_only():
    figures = wells.kit_sheet_ohm()
    assert figures["pwell"] == 3000.0
    assert not {"nwell", "dnwell"} & set(figures)


def test_sheet_resistances_are_the_kits():
    assert wells.sheet_errors() == []


def test_typical_variant_is_read(tmp_path):
    assert wells.kit_sheet_ohm(extraction(tmp_path, EXTRACTION)) == {"pwell": 3000.0, "digisub": 3000.0}


def test_deep_nwell_figure_is_read(tmp_path):
    text = EXTRACTION.replace(" resist (allm1)", " resist dnwell/dwell  1500000\n resist (allm1)")
    assert wells.kit_sheet_ohm(extraction(tmp_path, text)) == {"pwell": 3000.0, "digisub": 3000.0, "dnwell": 1500.0}


@pytest.mark.parametrize("kit, iso, nwell, found", [
    ({"pwell": 3000.001}, 3000.0, 3000.0, 2),
    ({"pwell": 3000.0}, 2999.999, 3000.0, 1),
    ({"pwell": 3000.0}, 3000.0, 3000.001, 1),
    ({"pwell": 3000.0, "nwell": 1000.0}, 3000.0, 3000.0, 1),
    ({"pwell": 3000.0, "nwell": 1000.0}, 3000.0, 1000.0, 0),
])
def test_sheet_resistance_just_off_the_kit(kit, iso, nwell, found):
    assert len(wells.sheet_errors(kit, iso, nwell)) == found


def test_nwell_against_the_kits_own_figure():
    assert wells.sheet_errors({"pwell": 3000.0, "nwell": 1000.0}) == [
        "the NWell is 3000 ohm per square, the kit's nwell figure is 1000"]


@pytest.mark.parametrize("change, message", [
    (("\nvariants (),(lvs)\n", "\nvariants (lvs)\n"), "has no variant \\(\\),\\(lvs\\)"),
    (("(pwell,digisub)/well  3000000", "(digisub)/well  3000000"), "gives no pwell resistance"),
    (("3000000", "3e6x"), "'3e6x' is no resistance"),
    (("3000000", "0"), "'0' is no resistance"),
    (("(pwell,digisub)/well  3000000", "(pwell,digisub)/wells 3000000"), "garbled well resistance"),
    (("(pwell,digisub)/well  3000000", "(pwell,digisub)/well"), "garbled well resistance"),
    ((" resist (allm1)", " resist pwell/well 3000000\n resist (allm1)"), "a second resistance for pwell"),
])
def test_garbled_extraction_rules_fail(tmp_path, change, message):
    assert change[0] in EXTRACTION
    with pytest.raises(WellError, match=message):
        wells.kit_sheet_ohm(extraction(tmp_path, EXTRACTION.replace(*change, 1)))


def test_missing_extraction_rules_fail(tmp_path, monkeypatch):
    with pytest.raises(WellError, match="no Magic extraction rules"):
        wells.kit_sheet_ohm(tmp_path / "none.tech")
    with pytest.raises(WellError, match="hold no pwell resistance"):
        wells.sheet_errors({"nwell": 3000.0})
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(WellError, match="PDK_ROOT is not set"):
        wells.sheet_errors()


def test_halved_nwell_is_caught(tmp_path):
    (tmp_path / "jouleslice").mkdir()
    shutil.copy(ROOT / "jouleslice" / "wells.py", tmp_path / "jouleslice")
    apply_fault(tmp_path, "halved_nwell")
    spec = importlib.util.spec_from_file_location("wells_halved_nwell", tmp_path / "jouleslice" / "wells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.sheet_errors() == ["the NWell is 1500 ohm per square, the kit's pwell figure is 3000"]
