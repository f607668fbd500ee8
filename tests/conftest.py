"""Fixtures that several test files share."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from jouleslice import array
from jouleslice import cells as cell_table

ROOT = Path(__file__).resolve().parents[1]
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
SLICES = tuple(cell_table.names())
ARRAYS = array.NAMES


@pytest.fixture(scope="session")
def built_layouts(tmp_path_factory):
    """A folder with every slice and array drawn from source by layout/build.py, once for the whole session.

    The tests run before the flow builds its own GDS, and one run of the layout environment takes about half
    a minute, most of it in loading gdsfactory.
    """
    assert VENV_PYTHON.exists(), f"{VENV_PYTHON} is missing; run make setup"
    folder = tmp_path_factory.mktemp("layouts")
    result = subprocess.run([str(VENV_PYTHON), "layout/build.py", "--out", str(folder), *SLICES, *ARRAYS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def fake_ngspice_on_path(folder, monkeypatch, script):
    """A shell script as ngspice in folder/bin, put first on the PATH, with PDK_ROOT set for the run folders."""
    bin_folder = Path(folder) / "bin"
    bin_folder.mkdir()
    path = bin_folder / "ngspice"
    path.write_text(script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def apply_fault(folder, name):
    """Applies tests/faults/NAME.patch to the copy of the project in folder, as signoff's faults check does."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    path = ROOT / "tests" / "faults" / f"{name}.patch"
    assert "deliberate test bug" in "".join(path.read_text().splitlines()[:3])
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(path)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
