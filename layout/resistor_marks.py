"""Add the resistor marks that Magic leaves out of its GDS.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so the
kit's LVS deck finds no resistor there. The kit's own PCells draw EXTBlock over the SalBlock
area and nSD over the pSD area of a single-stripe resistor; the same shapes are copied here.
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    salblock = layout.layer(*SALBLOCK)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    marked = 0
    for cell in layout.each_cell():
        if cell.name.startswith(("rppd_", "rhigh_")):
            cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)))
            marked += 1
        if cell.name.startswith("rhigh_"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
    if marked == 0:
        sys.exit(f"{source}: no rppd or rhigh cell found")
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
