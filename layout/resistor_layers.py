# ------------------------------------------------------------------
# resistor_layers.py  EXTBlock and nSD on Magic's poly resistors
# ------------------------------------------------------------------
# $PYTHON_EXE layout/resistor_layers.py build/gds/fskd_delay.gds
#
# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD.
# EXTBlock is drawn around the resistor's poly, and rhigh's nSD equals its
# pSD. The guard ring's own implant is left out, because EXTBlock over its
# contacts breaks the SalBlock-to-contact rules.

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 200  # nm of EXTBlock around the body, 0.18 um at least


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)

    count = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
        if body.is_empty():
            sys.exit(f"resistor_layers: {cell.name} has no poly")
        cell.shapes(extblock).insert(body.sized(ENCLOSURE))
        if kind == "rhigh":
            implant = db.Region(cell.shapes(psd)).interacting(body)
            cell.shapes(nsd).clear()
            cell.shapes(nsd).insert(implant)
        count += 1

    if count == 0:
        sys.exit(f"resistor_layers: no rppd or rhigh cell in {path}")
    layout.write(path)
    print(f"resistor_layers: {count} resistor cells marked in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: resistor_layers.py GDS")
    main(sys.argv[1])
