"""Slice layouts by cell name, each drawn by the layout function of its entry in the cell table."""

import importlib

from jouleslice import cells as cell_table

NAMES = tuple(cell_table.names())


def build(name):
    """The slice's component, with the cell's own parameters at their defaults."""
    if name not in NAMES:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(NAMES)}")
    module, function = cell_table.entry(name).layout.split(":")
    return getattr(importlib.import_module(module), function)()
