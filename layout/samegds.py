#!/usr/bin/env python3
"""Compares the layouts of the same name in two folders, cell by cell, shape by shape and instance by instance."""

import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb


def _load(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def _layers(layout):
    return {(info.layer, info.datatype): index
            for index, info in ((index, layout.get_info(index)) for index in layout.layer_indexes())}


def _texts(cell, index):
    return Counter((shape.text_string, shape.text_trans.to_s()) for shape in cell.shapes(index).each()
                   if shape.is_text())


def _instances(layout, cell):
    found = Counter()
    for instance in cell.each_inst():
        array = (instance.a.to_s(), instance.b.to_s(), instance.na, instance.nb) if instance.is_regular_array() else ()
        found[(layout.cell(instance.cell_index).name, instance.cplx_trans.to_s(), array)] += 1
    return found


def differences(before_path, after_path):
    """Every way the two GDS files differ, as lines of text; none when the layouts are the same."""
    before, after = _load(before_path), _load(after_path)
    found = []
    if before.dbu != after.dbu:
        found.append(f"database unit {before.dbu} against {after.dbu}")
        return found

    # cell names
    before_cells = {cell.name: cell for cell in before.each_cell()}
    after_cells = {cell.name: cell for cell in after.each_cell()}
    for name in sorted(before_cells.keys() - after_cells.keys()):
        found.append(f"cell {name} only before")
    for name in sorted(after_cells.keys() - before_cells.keys()):
        found.append(f"cell {name} only after")

    # instances and shapes of each shared cell
    before_layers, after_layers = _layers(before), _layers(after)
    for name in sorted(before_cells.keys() & after_cells.keys()):
        old, new = before_cells[name], after_cells[name]
        if _instances(before, old) != _instances(after, new):
            found.append(f"cell {name}: instances differ")
        for layer in sorted(before_layers.keys() | after_layers.keys()):
            old_region, new_region = kdb.Region(), kdb.Region()
            old_texts, new_texts = Counter(), Counter()
            if layer in before_layers:
                old_region = kdb.Region(old.shapes(before_layers[layer]))
                old_texts = _texts(old, before_layers[layer])
            if layer in after_layers:
                new_region = kdb.Region(new.shapes(after_layers[layer]))
                new_texts = _texts(new, after_layers[layer])
            xor = old_region ^ new_region
            if not xor.is_empty():
                found.append(f"cell {name}, layer {layer[0]}/{layer[1]}: {xor.count()} polygons of XOR, "
                             f"area {xor.area() * before.dbu ** 2:.6f} um2")
            if old_texts != new_texts:
                found.append(f"cell {name}, layer {layer[0]}/{layer[1]}: texts differ")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the GDS files of the same name in two folders.")
    parser.add_argument("before", type=Path, help="folder of the reference GDS files")
    parser.add_argument("after", type=Path, help="folder of the GDS files to compare")
    arguments = parser.parse_args(argv)

    names = sorted(path.name for path in arguments.before.glob("*.gds"))
    if not names:
        print(f"samegds.py: no GDS files in {arguments.before}", file=sys.stderr)
        return 2
    differ = False
    for name in names:
        target = arguments.after / name
        found = [f"{target} is missing"] if not target.exists() else differences(arguments.before / name, target)
        print(f"{name}: {'identical' if not found else 'DIFFERENT'}")
        for line in found:
            print(f"  {line}")
        differ = differ or bool(found)
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
