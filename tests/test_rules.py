import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.rules import TECH_FILE, RuleError, rule  # noqa: E402


def kit_with(tmp_path, text):
    """A PDK_ROOT whose ihp-sg13g2 technology file holds text."""
    path = tmp_path / "ihp-sg13g2" / TECH_FILE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_known_rules():
    assert rule("NW_b") == 0.62
    assert rule("Cnt_a") == 0.16
    assert rule("grid") == 0.005


def test_unknown_rule():
    with pytest.raises(RuleError, match="has no rule 'NW_z'"):
        rule("NW_z")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        rule("NW_b")


def test_missing_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuleError, match="sg13g2_tech.json is missing"):
        rule("NW_b")


@pytest.mark.parametrize("text, message", [
    ('{"techParams": {"NW_b": 0.62', "not valid JSON"),
    ("", "not valid JSON"),
    ('{"Layers": {}}', "no techParams table"),
    ('{"techParams": [0.62]}', "no techParams table"),
])
def test_garbled_file(monkeypatch, tmp_path, text, message):
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path, text)))
    with pytest.raises(RuleError, match=message):
        rule("NW_b")


@pytest.mark.parametrize("value", ["0.62", None, True, float("nan")])
def test_value_not_a_number(monkeypatch, tmp_path, value):
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path, json.dumps({"techParams": {"NW_b": value}}))))
    with pytest.raises(RuleError, match="'NW_b' .* is not a number"):
        rule("NW_b")
