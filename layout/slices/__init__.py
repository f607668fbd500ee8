"""Slice layouts by cell name; each module draws one slice with a function of the same name."""

import importlib

NAMES = ("js_ecrl_xor2", "js_tap", "js_ecrl_xor2_iso", "js_pfal_xor2", "js_pfal_xor2_iso")


def build(name):
    """The slice's component, with the cell's own parameters at their defaults."""
    if name not in NAMES:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(NAMES)}")
    module = importlib.import_module(f"layout.slices.{name}")
    return getattr(module, name)()
