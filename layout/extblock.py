"""Add the EXTBlock marker (111/0) over every rppd body in a GDS written by Magic."""
import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def mark(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        sys.exit(f"{path_in}: no rppd body (layer {POLYRES[0]}/{POLYRES[1]}) found")
    salblock = layout.find_layer(*SALBLOCK)
    marker = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        if salblock is not None:
            body += db.Region(cell.shapes(salblock))
        cell.shapes(marker).insert(body.bbox())
        count += 1
    layout.write(path_out)
    print(f"EXTBlock added in {count} resistor cell(s)")


if __name__ == "__main__":
    mark(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else sys.argv[1])
