"""The characteriser's data file of one cell at one corner (CORNER/CELL.json), read and checked once for every
module that takes figures from it.

A file is taken only when it is a JSON object of the asked cell and corner, with the corner's process, supply
and temperature, and with no number that is not finite. Each module then picks its own figures out of it.
"""

import json
from pathlib import Path

from jouleslice.numeric import finite
from jouleslice.spice import CORNERS


class DataFileError(Exception):
    pass


class _Refused:
    """A NaN, an Infinity or a number too large for a float, kept as written until its place is known."""

    def __init__(self, text):
        self.text = text


def _float(text):
    value = float(text)
    return value if finite(value) else _Refused(text)


def _refused(value, place=""):
    """The place and text of the first number in value that is not finite, or None."""
    if isinstance(value, _Refused):
        return place, value.text
    items = value.items() if isinstance(value, dict) else enumerate(value) if isinstance(value, list) else ()
    for name, item in items:
        found = _refused(item, f"{place}[{name}]" if isinstance(name, int) else f"{place}.{name}" if place else name)
        if found:
            return found
    return None


def path_of(char, cell, corner):
    return Path(char) / corner / f"{cell}.json"


def key(data, name, kind, where):
    """data[name], which must be a kind."""
    if name not in data:
        raise DataFileError(f"{where} has no {name!r}")
    if not isinstance(data[name], kind):
        raise DataFileError(f"{where}: {name!r} is a {type(data[name]).__name__}, not a {kind.__name__}")
    return data[name]


def read(path, cell, corner):
    """The data of the file at path, which must be the characterisation of cell at corner."""
    path = Path(path)
    if corner not in CORNERS:
        raise DataFileError(f"no corner {corner} ({', '.join(CORNERS)})")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataFileError(f"no data file {path}; characterise {cell} at {corner} first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataFileError(f"cannot read {path}: {error}") from None
    try:
        data = json.loads(text, parse_constant=_Refused, parse_float=_float)
    except json.JSONDecodeError as error:
        raise DataFileError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise DataFileError(f"{path} does not hold a JSON object")
    refused = _refused(data)
    if refused:
        raise DataFileError(f"{path}: {refused[1]} is not a number (at {refused[0]})")

    # cell and corner
    where = str(path)
    if key(data, "cell", str, where) != cell:
        raise DataFileError(f"{where} holds cell {data['cell']}, not {cell}")
    if key(data, "corner", str, where) != corner:
        raise DataFileError(f"{where} holds corner {data['corner']}, not {corner}")
    process, vdd, temperature = CORNERS[corner]
    if key(data, "process", str, where) not in (corner, process):
        raise DataFileError(f"{where}: process {data['process']} is not that of corner {corner} ({process})")
    for name, unit, value in (("vdd", "V", vdd), ("temp", "C", temperature)):
        if not finite(key(data, name, object, where)):
            raise DataFileError(f"{where}: {name} is not a finite number: {data[name]!r}")
        if abs(data[name] - value) > 1e-6:
            raise DataFileError(f"{where}: {name} {data[name]} {unit} is not the {value:g} {unit} of corner {corner}")
    return data
