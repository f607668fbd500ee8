"""The substrate-tie contacts under the VSS rails of the built cells against the template."""

import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import VENV_PYTHON, apply_fault
from jouleslice import cells as cell_table
from jouleslice.gds import GdsError
from jouleslice.ties import TieError, contact_columns, tie_errors
from layout.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tests" / "cases" / "ties" / "make_cases.py"
SLICE_COLUMNS = [480 * k for k in range(1, 14)]


# contact positions from the template

def test_columns_of_a_slice_and_the_tap():
    assert contact_columns(6.72) == SLICE_COLUMNS
    assert contact_columns(4.80) == [480 * k for k in range(1, 10)]


def test_tie_margin_at_and_past_the_enclosure():
    # the first contact at 0.48 um keeps Cnt.c to the tie's end exactly when the margin is 0.33 um
    assert contact_columns(6.72, dataclasses.replace(TEMPLATE, tie_activ_margin_um=0.33)) == SLICE_COLUMNS
    assert contact_columns(6.72, dataclasses.replace(TEMPLATE, tie_activ_margin_um=0.335)) == SLICE_COLUMNS[1:-1]


def test_tie_height_at_and_past_the_enclosure():
    assert contact_columns(6.72, dataclasses.replace(TEMPLATE, tie_activ_height_um=0.30)) == SLICE_COLUMNS
    with pytest.raises(TieError, match="holds no contact"):
        contact_columns(6.72, dataclasses.replace(TEMPLATE, tie_activ_height_um=0.295))


def test_contacts_keep_their_spacing_on_a_finer_grid():
    # on a 0.30 um grid a contact fits on every other point only, because of Cnt.b
    assert contact_columns(6.72, dataclasses.replace(TEMPLATE, x_grid_um=0.30)) == [300 + 600 * k for k in range(11)]


def test_cell_too_narrow_for_a_contact():
    with pytest.raises(TieError, match="no grid point where a tie contact fits"):
        contact_columns(0.48)


# small layouts

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ties_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def check(cases, name):
    return tie_errors(cases / f"{name}.gds", name)


@pytest.mark.parametrize("name", ["good", "tap"])
def test_case_holds(cases, name):
    assert check(cases, name) == []


@pytest.mark.parametrize("name, message", [
    ("left_out", "left_out: the bottom rail's tie holds 12 contacts, the template places 13; none at x = 3.36 um"),
    ("moved", "moved: the bottom rail's tie holds 13 contacts, the template places 13; none at x = 3.36 um; "
              "others at (3.365, 0.255) um"),
    ("added", "added: the top rail's tie holds 14 contacts, the template places 13; others at (3.6, 12.345) um"),
])
def test_case_differs_from_the_template(cases, name, message):
    assert check(cases, name) == [message]


def test_tie_under_nwell_is_no_substrate_tie(cases):
    found = check(cases, "under_nwell")
    assert len(found) == 1
    assert found[0].startswith("under_nwell: the top rail's tie holds 0 contacts, the template places 13")


@pytest.mark.parametrize("name, message", [
    ("no_boundary", "has no prBoundary"),
    ("short", "is 12.18 um high, not the template's 12.6 um"),
    ("shifted_boundary", "prBoundary starts at \\(0, -420\\) nm"),
])
def test_outline_that_cannot_be_judged(cases, name, message):
    with pytest.raises(TieError, match=message):
        check(cases, name)


def test_missing_and_garbled_gds_fail(cases, tmp_path):
    with pytest.raises(GdsError, match="there is no GDS file"):
        tie_errors(tmp_path / "good.gds", "good")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream of records" * 8)
    with pytest.raises(GdsError, match="can.t be read as GDS"):
        tie_errors(garbled, "garbled")
    with pytest.raises(GdsError, match="holds no cell js_tap"):
        tie_errors(cases / "good.gds", "js_tap")


def test_command_fails_on_a_missing_layout(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jouleslice.ties", "--gds", str(tmp_path), "js_tap"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "ties: there is no GDS file" in result.stderr


# the library

@pytest.mark.parametrize("name", cell_table.names())
def test_library_cell_holds_the_template(built_layouts, name):
    assert tie_errors(built_layouts / f"{name}.gds", name) == []


# the deliberate test bug missing_tie

def test_missing_tie_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("cells", "jouleslice", "layout"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    apply_fault(copy, "missing_tie")
    built = subprocess.run([str(VENV_PYTHON), "layout/build.py", "--out", str(tmp_path / "gds"), "js_pfal_xor2"],
                           cwd=copy, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert tie_errors(tmp_path / "gds" / "js_pfal_xor2.gds", "js_pfal_xor2") == [
        "js_pfal_xor2: the bottom rail's tie holds 12 contacts, the template places 13; none at x = 3.36 um"]
