"""Slice layouts by cell name, each drawn by the layout function of its entry in the cell table."""

import importlib
from functools import cache

from jouleslice import cells as cell_table

NAMES = tuple(cell_table.names())


@cache
def build(name):
    """The slice's component, named as the cell, with the cell's own parameters at their defaults.

    gdsfactory names a cell after its parameters, and a slice placed in an array must keep the cell's name.
    """
    if name not in NAMES:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(NAMES)}")
    module, function = cell_table.entry(name).layout.split(":")
    component = getattr(importlib.import_module(module), function)()
    return component if component.name == name else component.dup(new_name=name)
