#!/usr/bin/env python3
# ------------------------------------------------------------------
# gds_shapes.py    fail unless a GDS top cell holds drawn shapes
# ------------------------------------------------------------------
# Magic writes a GDS even when a generator left its device cells
# empty, so the build counts the shapes under the top cell.

import sys

import klayout.db as db


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: gds_shapes.py FILE.gds TOPCELL")
    path, name = sys.argv[1:]
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(name):
        sys.exit(f"{path} has no cell {name}")
    top = layout.cell(name)
    shapes = 0
    for index in layout.layer_indexes():
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shapes += 1
            iterator.next()
    devices = sum(1 for index in top.each_child_cell()
                  if not layout.cell(index).is_empty())
    if shapes == 0 or devices == 0:
        sys.exit(f"{path}: {name} holds {shapes} shapes in {devices} filled subcells")
    print(f"{path}: {name} holds {shapes} shapes in {devices} filled subcells")


if __name__ == "__main__":
    main()
