import pytest

from jouleslice.config import ConfigError, cell_entry, fixture, load


def write(tmp_path, text):
    path = tmp_path / "jouleslice.toml"
    path.write_text(text)
    return path


def test_fixture_of_a_cell(tmp_path):
    path = write(tmp_path, '[library]\nfixture = "Rlib PC w 1"\n[[cell]]\nname = "a"\nfixture = "Rown PC w 2"\n')
    assert fixture(path, "a") == "Rown PC w 2"


def test_fixture_falls_back_to_the_library(tmp_path):
    path = write(tmp_path, '[library]\ncells = ["b"]\nfixture = "Rlib PC w 1"\n[[cell]]\nname = "a"\n')
    assert fixture(path, "a") == "Rlib PC w 1"
    assert fixture(path, "b") == "Rlib PC w 1"


def test_no_fixture_is_empty(tmp_path):
    assert fixture(write(tmp_path, '[library]\ncells = ["a"]\n'), "a") == ""


def test_cell_listed_nowhere_fails(tmp_path):
    path = write(tmp_path, '[library]\ncells = ["a"]\n[[cell]]\nname = "b"\n')
    with pytest.raises(ConfigError, match="does not list c"):
        fixture(path, "c")
    assert cell_entry(load(path), "c") is None
    assert cell_entry(load(path), "a") == {}


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ConfigError, match="no configuration"):
        load(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(ConfigError, match="cannot read"):
        load(write(tmp_path, '[[cell]]\nname = "a\n'))
    binary = tmp_path / "binary.toml"
    binary.write_bytes(b"\xff\xfe\x00name")
    with pytest.raises(ConfigError, match="cannot read"):
        load(binary)
