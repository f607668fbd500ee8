"""signoff/jouleslice.toml against the cell table and the array descriptions: the same cells, ports, legal
states and vectors."""

import tomllib
from pathlib import Path

import pytest

from jouleslice import array
from jouleslice import cells as cell_table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "jouleslice.toml"


def configured(path=CONFIG):
    """Every cell of the configuration with the values that signoff takes for it: its own, or the library's."""
    data = tomllib.loads(Path(path).read_text())
    library = data.get("library", {})
    own = {entry["name"]: entry for entry in data.get("cell", [])}
    shared = {key: value for key, value in library.items() if key != "cells"}
    return {name: {**shared, **own.get(name, {})} for name in library.get("cells", [])}


def differences(found):
    """What the configuration says otherwise than the cell table; empty when the two agree."""
    problems = []
    wanted = cell_table.names() + list(array.NAMES)
    if list(found) != wanted:
        problems.append(f"the configuration lists {' '.join(found)}, the table and the arrays {' '.join(wanted)}")
    for name, entry in found.items():
        if name in array.NAMES:
            ports = " ".join(port.name for port in array.get(name).ports)
            if entry.get("ports") != ports:
                problems.append(f"{name}: ports {entry.get('ports')!r}, the description {ports!r}")
            if "bench" not in entry:
                problems.append(f"{name} has no bench to stand in for its logic")
            continue
        if name not in cell_table.names():
            continue
        cell = cell_table.entry(name)
        if entry.get("ports", "").split() != list(cell.ports):
            problems.append(f"{name}: ports {entry.get('ports')!r}, the table {' '.join(cell.ports)!r}")
        if not cell.logic:
            if "bench" not in entry:
                problems.append(f"{name} has no logic and no bench to stand in for it")
            continue
        if entry.get("legal") != cell.legal:
            problems.append(f"{name}: legal {entry.get('legal')!r}, the table {cell.legal!r}")
        if entry.get("vectors") != cell_table.vectors(cell):
            problems.append(f"{name}: the vectors are not those of the table's legal states")
    return problems


def test_configuration_is_the_tables():
    assert differences(configured()) == []


def test_shared_values_are_written_once():
    data = tomllib.loads(CONFIG.read_text())
    for key in ("legal", "step_ns", "bias", "vectors"):
        assert key in data["library"]
        assert [entry["name"] for entry in data["cell"] if key in entry] == []


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"js_pfal_xor2_iso", "js_tap",', '"js_tap",'), "the configuration lists"),
    (lambda text: text.replace('"array_demo", "array_abut"]', '"array_demo"]'), "the configuration lists"),
    (lambda text: text.replace('ports = "PC0 PC1 PC2 PC3 VBN VSS"', 'ports = "PC0 PC1 PC2 PC3 VSS VBN"'),
     "array_abut: ports"),
    (lambda text: text.replace('bench = "abut_isolation"\n', ""), "array_abut has no bench"),
    (lambda text: text.replace('ports = "A A_N B B_N Y Y_N PC VBN VSS"', 'ports = "A A_N B B_N Y_N Y PC VBN VSS"', 1),
     "js_ecrl_xor2: ports"),
    (lambda text: text.replace('legal = "(A ^ A_N) & (B ^ B_N)"', 'legal = "(A ^ A_N)"'), "js_ecrl_xor2: legal"),
    (lambda text: text.replace('"? PC=0 A=1 A_N=0 B=1 B_N=0", "PC=1",\n', ""), "vectors are not those"),
    (lambda text: text.replace('bench = "tap_isolation"\n', ""), "js_tap has no logic and no bench"),
])
def test_a_changed_configuration_differs(tmp_path, edit, message):
    text = CONFIG.read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "jouleslice.toml"
    path.write_text(changed)
    assert any(message in problem for problem in differences(configured(path)))
