#!/usr/bin/env python3
"""Size and area of one drawn cell in a GDS, from the bounding box of its shapes.

The bounding box is what a floorplan places, so it counts the cell's own gaps and the
half-rules at its edges. Prints width_um, height_um and column_um2 (width times height).
"""
import sys

import klayout.db as db


def cell_size(path, name):
    """(width, height) in um of the cell called name in the GDS at path."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: no cell {name}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{path}: cell {name} has no shapes")
    return box.width(), box.height()


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: column_area.py LAYOUT.gds CELL")
    width, height = cell_size(sys.argv[1], sys.argv[2])
    print(f"width_um = {width:.3f}")
    print(f"height_um = {height:.3f}")
    print(f"column_um2 = {width * height:.1f}")


if __name__ == "__main__":
    main()
