"""Reads one cell of a GDS file, with a plain message for each way that can fail."""

from pathlib import Path

import klayout.db as db


class GdsError(ValueError):
    pass


def read_cell(path, name):
    """The layout of the file at path and its cell called name."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"there is no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(" in Layout.read")[0]
        raise GdsError(f"{path} can't be read as GDS ({reason})") from None
    cell = layout.cell(name)
    if cell is None:
        tops = " ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise GdsError(f"{path} holds no cell {name} (its top cells: {tops})")
    return layout, cell
