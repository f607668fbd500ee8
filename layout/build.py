#!/usr/bin/env python3
"""Writes the layout of each named slice or array to FOLDER/CELL.gds, with the top cell named CELL."""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jouleslice.array import NAMES as ARRAYS  # noqa: E402
from jouleslice.array import ArrayError  # noqa: E402
from jouleslice.cells import CellTableError  # noqa: E402


def fail(message, code=1):
    print(f"build.py: {message}", file=sys.stderr)
    sys.exit(code)


def main(argv=None):
    try:
        from layout.slices import NAMES as SLICES
    except CellTableError as error:
        fail(str(error), code=2)
    NAMES = (*SLICES, *ARRAYS)

    parser = argparse.ArgumentParser(description="Write slice and array layouts as GDS.")
    parser.add_argument("--out", required=True, type=Path, help="folder for CELL.gds")
    parser.add_argument("cells", nargs="+", metavar="CELL", help=f"one of {', '.join(NAMES)}")
    arguments = parser.parse_args(argv)

    # The names and the folder are checked first, because loading gdsfactory takes most of a minute.
    unknown = [name for name in arguments.cells if name not in NAMES]
    if unknown:
        fail(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(NAMES)}", code=2)
    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=arguments.out):
            pass
    except OSError as error:
        fail(f"cannot write to {arguments.out}: {error.strerror or error}")

    from layout import arrays, slices

    for name in arguments.cells:
        try:
            component = arrays.array(name) if name in ARRAYS else slices.build(name)
            path = arguments.out / f"{name}.gds"
            component.write_gds(path, with_metadata=False)
        except (OSError, RuntimeError, ArrayError, CellTableError) as error:
            fail(f"{name}: {error}")
        print(f"build.py: wrote {path}")


if __name__ == "__main__":
    main()
