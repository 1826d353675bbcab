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
    unmarked = []
    for cell in layout.each_cell():
        if cell.name.startswith(("rppd_", "rhigh_")):
            cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)))
        elif not cell.shapes(salblock).is_empty():
            unmarked.append(cell.name)
        if cell.name.startswith("rhigh_"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
    # a salicide block outside a generated resistor cell is a resistor this step cannot mark
    if unmarked:
        sys.exit(f"{source}: SalBlock outside a resistor cell in {', '.join(unmarked)}")
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
