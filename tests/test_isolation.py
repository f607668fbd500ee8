import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jouleslice import cells as cell_table  # noqa: E402
from jouleslice.gds import read_cell as read  # noqa: E402
from layout.template import NMOSI_TIE_AREA  # noqa: E402

VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
GENERATOR = ROOT / "tests" / "cases" / "isolation" / "make_cases.py"
ISO_CELLS = tuple(name for name in cell_table.names("logic") if cell_table.entry(name).isolated)

ACTIV, PSD, CONT, NWELL, NBULAY = (1, 0), (14, 0), (6, 0), (31, 0), (32, 0)


def tie_violations(gds, cell):
    """Every isolated PWell of cell with fewer P+ ties than one for each 50 um2, one message each.

    The SG13G2 Layout Rules give this as note 4 of the nmosi rules, and no rule of the kit's DRC deck checks it.
    Isolated Activ is Activ over nBuLay outside NWell, and an isolated PWell is a hole in the ring of NWell over
    nBuLay, as the SG13G2 Layout Rules define them.
    """
    layout, top = read(gds, cell)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    activ, psd, cont, nwell, nbulay = (region(layer) for layer in (ACTIV, PSD, CONT, NWELL, NBULAY))
    isolated = (activ & nbulay) - nwell
    if isolated.is_empty():
        return [f"{cell} has no isolated Activ (Activ over nBuLay outside NWell)"]
    found = []

    # P+ ties with a contact, for each isolated PWell
    ties = (isolated & psd).interacting(cont)
    for pwell in ((nwell & nbulay).merged().holes() & nbulay).each():
        area = pwell.area() * dbu * dbu
        count = ties.interacting(kdb.Region(pwell)).count()
        if count == 0 or area / count > NMOSI_TIE_AREA + 1e-6:
            box = pwell.bbox()
            found.append(f"nmosi note 4: {count} PWell ties for {area:.3f} um2 of isolated PWell at "
                         f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}), more than {NMOSI_TIE_AREA} um2 each")
    return found


def joined(found):
    return " | ".join(found)


# the built slices

@pytest.fixture(scope="module")
def built(built_layouts):
    return built_layouts


@pytest.mark.parametrize("cell", ISO_CELLS)
def test_built_ties(built, cell):
    assert tie_violations(built / f"{cell}.gds", cell) == []


# the generators' own guards, run with the layout environment's Python

GUARDS = """
import sys
sys.path.insert(0, sys.argv[1])
from layout.isolation import isolated_pwell
cases = {
    "tie at the window's left edge": dict(pwell_tie_x0_um=1.99, pwell_tie_x1_um=3.0, pwell_tie_via_x_um=2.5),
    "tie just left of the window": dict(pwell_tie_x0_um=1.985, pwell_tie_x1_um=3.0, pwell_tie_via_x_um=2.5),
    "tie just right of the window": dict(pwell_tie_x0_um=3.0, pwell_tie_x1_um=4.735, pwell_tie_via_x_um=3.5),
    "via just off the tie": dict(pwell_tie_x0_um=3.0, pwell_tie_x1_um=4.0, pwell_tie_via_x_um=3.86),
    "ring tie at nBuLay's edge": dict(ring_tie_x_um=(1.08,)),
    "ring tie just past nBuLay's edge": dict(ring_tie_x_um=(1.075,)),
    "ring tie just past nBuLay's right edge": dict(ring_tie_x_um=(5.645,)),
}
for name, options in cases.items():
    try:
        isolated_pwell(**options)
        print(name, "| drawn")
    except ValueError as error:
        print(name, "|", error)

import gdsfactory as gf
from layout import devices, parts
contacts = {
    "A_N left of its pin": dict(a_n_contact_x_um=2.875),
    "B_N left of its pin": dict(b_n_contact_x_um=3.355),
    "A_N and B_N at Mn.b": dict(a_n_contact_x_um=3.19, b_n_contact_x_um=3.60),
    "A_N and B_N just under Mn.b": dict(a_n_contact_x_um=3.19, b_n_contact_x_um=3.595),
}
for name, options in contacts.items():
    try:
        parts.ecrl_xor2_nmos(gf.Component(), devices.nmos(width_um=0.3), **options)
        print(name, "| drawn")
    except ValueError as error:
        print(name, "|", error)
"""


def test_generator_guards():
    assert VENV_PYTHON.exists(), f"{VENV_PYTHON} is missing; run make setup"
    result = subprocess.run([str(VENV_PYTHON), "-c", GUARDS, str(ROOT)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    outcome = dict(line.split(" | ", 1) for line in result.stdout.splitlines() if " | " in line)
    assert outcome["tie at the window's left edge"] == "drawn"
    assert "leaves the active window" in outcome["tie just left of the window"]
    assert "leaves the active window" in outcome["tie just right of the window"]
    assert "is not over the tie" in outcome["via just off the tie"]
    assert outcome["ring tie at nBuLay's edge"] == "drawn"
    assert "does not lie on the ring" in outcome["ring tie just past nBuLay's edge"]
    assert "does not lie on the ring" in outcome["ring tie just past nBuLay's right edge"]
    assert "only move right" in outcome["A_N left of its pin"]
    assert "only move right" in outcome["B_N left of its pin"]
    assert outcome["A_N and B_N at Mn.b"] == "drawn"
    assert "would cross B_N's" in outcome["A_N and B_N just under Mn.b"]


# constructions just inside and just past each limit

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iso_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def check(cases, name):
    return tie_violations(cases / f"{name}.gds", name)


@pytest.mark.parametrize("name", ["good", "area_at_limit", "two_ties_at_limit"])
def test_case_holds(cases, name):
    assert check(cases, name) == []


@pytest.mark.parametrize("name, rule, text", [
    ("area_past", "nmosi note 4", "1 PWell ties for 50.010 um2"),
    ("no_tie", "nmosi note 4", "0 PWell ties"),
    ("two_ties_past", "nmosi note 4", "2 PWell ties for 100.010 um2"),
])
def test_case_past_limit(cases, name, rule, text):
    found = check(cases, name)
    assert len(found) == 1, joined(found)
    assert found[0].startswith(rule) and text in found[0], joined(found)


def test_case_without_isolation(cases):
    assert check(cases, "no_nbulay") == ["no_nbulay has no isolated Activ (Activ over nBuLay outside NWell)"]


# missing and garbled input

def test_missing_gds(tmp_path):
    with pytest.raises(ValueError, match="there is no GDS file"):
        tie_violations(tmp_path / "js_ecrl_xor2_iso.gds", "js_ecrl_xor2_iso")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "js_ecrl_xor2_iso.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream of records" * 8)
    with pytest.raises(ValueError, match="can.t be read as GDS"):
        tie_violations(gds, "js_ecrl_xor2_iso")


def test_missing_cell(cases):
    with pytest.raises(ValueError, match="holds no cell js_ecrl_xor2_iso"):
        tie_violations(cases / "good.gds", "js_ecrl_xor2_iso")
