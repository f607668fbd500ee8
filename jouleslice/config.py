"""The sign-off configuration as the flow reads it: the entry of each cell and the lines placed around it."""

import tomllib
from pathlib import Path


class ConfigError(ValueError):
    pass


def load(path):
    """The configuration at path as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"cannot read {path}: {error}") from None


def cell_entry(data, cell):
    """The [[cell]] entry of cell, an empty one when only [library] lists it, None when neither does."""
    for entry in data.get("cell", []):
        if isinstance(entry, dict) and entry.get("name") == cell:
            return entry
    return {} if cell in data.get("library", {}).get("cells", []) else None


def fixture(path, cell):
    """The SPICE lines that the configuration places around the cell, empty when it has none.

    signoff simulates the cell with them (the well junctions on PC), so our benches carry them too.
    """
    data = load(path)
    entry = cell_entry(data, cell)
    if entry is None:
        raise ConfigError(f"{path} does not list {cell}")
    return entry.get("fixture", data.get("library", {}).get("fixture", ""))
