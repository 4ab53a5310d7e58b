#!/usr/bin/env python3
"""Resistor marker fix"""

import sys
from pathlib import Path

import klayout.db as db

SALICIDE_BLOCK = (28, 0)
EXTRACTION_BLOCK = (111, 0)


def mark(source, target):
    layout = db.Layout()
    layout.read(str(source))
    salicide = layout.find_layer(*SALICIDE_BLOCK)
    block = layout.layer(*EXTRACTION_BLOCK)
    count = 0

    # Copy each salicide block onto the extraction block layer
    # Magic writes rppd and rhigh without 111/0, and LVS then finds no resistor.
    for cell in layout.each_cell():
        if salicide is None:
            break
        region = db.Region(cell.shapes(salicide))
        existing = db.Region(cell.shapes(block))
        missing = region - existing
        cell.shapes(block).insert(missing)
        count += missing.count()

    layout.write(str(target))
    print(f"mark_resistors: {target}, {count} shapes added on 111/0")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: mark_resistors.py SOURCE.gds TARGET.gds")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"mark_resistors: {source} is missing")
    mark(source, target)


if __name__ == "__main__":
    main()
